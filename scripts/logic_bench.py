#!/usr/bin/env python3
"""Run the logic testbench and reset test in Icarus on the RTL and the synthesised netlist."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.logic import bench_failures, reset_unknowns  # noqa: E402
from measure.records import MeasureError  # noqa: E402

RTL = ROOT / "rtl" / "strumdac_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "strumdac_ctrl.v"
VIEWS = {"rtl": RTL, "netlist": NETLIST}
RUNS = {
    "bench": (ROOT / "tb" / "strumdac_ctrl_tb.sv", bench_failures),
    "reset": (ROOT / "tb" / "strumdac_ctrl_reset_tb.sv", reset_unknowns),
}


def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def simulate(work, view, run):
    source = VIEWS[view]
    bench, reader = RUNS[run]
    stem = f"{run}_{view}"
    sources = kit_models() + [source, bench]
    for path in sources:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    image = work / f"{stem}.vvp"
    # the kit's functional models, with a unit delay in the flip-flops
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image)]
    compiled = subprocess.run(compile_command + [str(path) for path in sources],
                              capture_output=True, text=True)
    (work / f"{stem}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"{stem}: iverilog failed\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{stem}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"{stem}: vvp exited with {ran.returncode}")
    return reader(ran.stdout, stem)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not NETLIST.is_file():
            raise MeasureError(f"{NETLIST}: no netlist (make ctrl)")
        if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
            raise MeasureError(f"{NETLIST} is older than {RTL} (make ctrl)")
        figures = {"failures": 0, "unknown_outputs": 0}
        for view in VIEWS:
            failures = simulate(work, view, "bench")
            unknowns = simulate(work, view, "reset")
            print(f"{view}: failures {failures}, unknown outputs {unknowns}")
            figures["failures"] += failures
            figures["unknown_outputs"] += unknowns
    except (MeasureError, OSError) as error:
        print(f"logic error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
