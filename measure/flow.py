"""Figures and the pin timing table of the routed control logic from the stock flow's reports."""

import re
import sys
from pathlib import Path

from .records import MeasureError

DESIGN = "strumdac_ctrl"
INPUTS = ("code", "fast", "en", "trim", "load")
OUTPUTS = ("s", "s_b", "mode", "mode_b", "on", "on_b", "tr", "tr_b", "trf", "trf_b", "root_p", "root_p_b")
END = "end"

# the kit cells that the RTL instantiates by name
KEPT = {"load_gate": "sky130_fd_sc_hd__dlclkp_1",
        "mode_drive": "sky130_fd_sc_hd__buf_2",
        "mode_b_drive": "sky130_fd_sc_hd__inv_2",
        "power_drive": "sky130_fd_sc_hd__buf_4",
        "power_b_drive": "sky130_fd_sc_hd__inv_4",
        "root_drive": "sky130_fd_sc_hd__and2_4",
        "root_b_drive": "sky130_fd_sc_hd__and2b_4",
        "root_p_drive": "sky130_fd_sc_hd__nand2_4",
        "root_p_b_drive": "sky130_fd_sc_hd__nand2b_4"}
for _index in range(5):
    KEPT[f"select_drive[{_index}].true_drive"] = "sky130_fd_sc_hd__buf_8"
    KEPT[f"select_drive[{_index}].complement_drive"] = "sky130_fd_sc_hd__inv_8"
for _index in range(6):
    KEPT[f"trim_drive[{_index}].true_drive"] = "sky130_fd_sc_hd__buf_1"
    KEPT[f"trim_drive[{_index}].complement_drive"] = "sky130_fd_sc_hd__inv_1"
    KEPT[f"trim_drive[{_index}].fast_true_drive"] = "sky130_fd_sc_hd__buf_1"
    KEPT[f"trim_drive[{_index}].fast_complement_drive"] = "sky130_fd_sc_hd__inv_1"

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"{where}: unreadable number {word!r}") from None


def read_figures(path):
    """The report that flow/report.tcl writes, as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    report = {"library": {}, "cell": {}, "slack": {}, "input": {}, "output": {}}
    ended = False
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise MeasureError(f"{where}: text after the end line")
        key, values = words[0], words[1:]
        if key == END and not values:
            ended = True
        elif key == "library" and len(values) == 2:
            report["library"][values[0]] = values[1]
        elif key == "cell" and len(values) == 2:
            report["cell"][values[0].replace("\\", "")] = values[1]
        elif key in ("period", "antenna_violations") and len(values) == 1:
            report[key] = number(values[0], where)
        elif key == "slack" and len(values) == 3 and values[1] in ("setup", "hold"):
            report["slack"][(values[0], values[1])] = number(values[2], where)
        elif key in ("input", "output") and len(values) == 4:
            report[key][(values[0], values[1])] = (number(values[2], where), number(values[3], where))
        else:
            raise MeasureError(f"{where}: unreadable line {line!r}")
    if not ended:
        raise MeasureError(f"{path}: the report stops before its end line")
    for key in ("period", "antenna_violations"):
        if key not in report:
            raise MeasureError(f"{path}: no {key}")
    corners = list(report["library"])
    if not corners:
        raise MeasureError(f"{path}: no corner")
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in report["slack"]:
                raise MeasureError(f"{path}: no {check} slack at {corner}")
        for kind, names in (("input", INPUTS), ("output", OUTPUTS)):
            for name in names:
                if (corner, name) not in report[kind]:
                    raise MeasureError(f"{path}: no {kind} {name} at {corner}")
    if report["cell"] != KEPT:
        changed = sorted(set(KEPT.items()) ^ set(report["cell"].items()))
        raise MeasureError(f"{path}: the RTL's kit cells differ after the flow: {changed}")
    report["corners"] = corners
    return report


def route_drc(report_path, log_path):
    """Detailed-route DRC count, from the DRC report and the router's last count, which must agree."""
    report_path, log_path = Path(report_path), Path(log_path)
    for path in (report_path, log_path):
        if not path.is_file():
            raise MeasureError(f"{path}: no such report")
    listed = sum(1 for line in report_path.read_text().splitlines()
                 if line.strip().startswith("violation type:"))
    counts = DRT_COUNT.findall(log_path.read_text())
    if not counts:
        raise MeasureError(f"{log_path}: no count of violations from the detailed router")
    if int(counts[-1]) != listed:
        raise MeasureError(f"{log_path}: the router counts {counts[-1]} violations, its report lists {listed}")
    return listed


def flow_figures(report, drc):
    slacks = report["slack"]
    return {
        "setup_slack_ns": min(value for (_, check), value in slacks.items() if check == "setup"),
        "hold_slack_ns": min(value for (_, check), value in slacks.items() if check == "hold"),
        "route_violations": int(drc + report["antenna_violations"]),
    }


def pin_timing(report):
    """Rows (corner, library, pin, first, second) of setup and hold, then of clock to output min and max."""
    period = report["period"]
    inputs, outputs = [], []
    for corner in report["corners"]:
        library = report["library"][corner]
        for name in INPUTS:
            setup_slack, hold_slack = report["input"][(corner, name)]
            inputs.append((corner, library, name, period - setup_slack, -hold_slack))
        for name in OUTPUTS:
            max_slack, min_slack = report["output"][(corner, name)]
            outputs.append((corner, library, name, min_slack, period - max_slack))
    return inputs, outputs


def timing_table(report):
    inputs, outputs = pin_timing(report)
    lines = [
        "generated by measure/flow.py (flow/run.sh) from the routed strumdac_ctrl",
        "",
        "Times in ns at the macro's pins, against the rising edge of clk. The clock gate and the",
        "clock tree inside the macro are included, with wires extracted from the routed layout and",
        "the 5 % derate (early 0.95, late 1.05). The outputs carry their routed wires alone.",
        "A negative hold time means that the input may change before the edge.",
        "",
        "Setup and hold of the inputs",
        "",
        f"{'corner':8}{'library':34}{'input':8}{'setup':>8}{'hold':>8}",
    ]
    lines += [f"{corner:8}{library:34}{name:8}{setup:8.3f}{hold:8.3f}"
              for corner, library, name, setup, hold in inputs]
    lines += ["", "Clock to output", "",
              f"{'corner':8}{'library':34}{'output':8}{'min':>8}{'max':>8}"]
    lines += [f"{corner:8}{library:34}{name:8}{low:8.3f}{high:8.3f}"
              for corner, library, name, low, high in outputs]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.flow WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(argv[0])
    run = f"sky130hd/{DESIGN}/base"
    reports, logs, results = work / "reports" / run, work / "logs" / run, work / "results" / run
    netlist = Path(__file__).resolve().parent.parent / "build" / "ctrl" / f"{DESIGN}.v"
    try:
        routed_from = results / "1_2_yosys.v"
        if not routed_from.is_file() or not netlist.is_file():
            raise MeasureError(f"{routed_from} or {netlist} is missing")
        if routed_from.read_bytes() != netlist.read_bytes():
            raise MeasureError(f"the flow did not start from {netlist}")
        report = read_figures(reports / "strumdac_figures.txt")
        drc = route_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        figures = flow_figures(report, drc)
        (work / "timing.txt").write_text(timing_table(report))
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4g}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4g}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
