"""Mode change of a trimmed part: both codes by search, then the logic's own loads from reset."""

import os
import sys
from pathlib import Path

from .glitch import excursions, level_before
from .records import MeasureError, print_or_fail, read_records, table
from .trim import FAILED, HIGHEST, LOWEST, SimulationError, Session, search_codes, two_complement
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_glitch.sp"
CTRL = ROOT / "build" / "ctrl" / "strumdac_ctrl.spice"
# the logic's kit cells, which a command bench's netlist does not carry
LOGIC_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RECORD = "trim_glitch.txt"
LSB_MV = 12.5

# the deck's loads: first entry into low-power mode, then fast mode again
EDGES = ((12e-6, 0), (20e-6, 1))
STOP = 26e-6
START = 10e-6
# the tap at vrefh, code 0, where the untrimmed change is largest
TAP_CODE_ZERO = 1.0


class Bench:
    """The reduced core behind the logic, its lines set through the 0 V sources while in reset."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.codes = {"tr": 0, "trf": 0}
        self.lines = "tr"
        self.fast = 0

    def overrides(self):
        # reset holds mode, on and every trim line low and their complements high
        high = self.vdd
        lines = [f"alter vx_on dc = {high}", f"alter vx_on_b dc = {-high}",
                 f"alter vx_mode dc = {high * self.fast}", f"alter vx_mode_b dc = {-high * self.fast}"]
        for prefix, code in self.codes.items():
            for bit, value in enumerate(two_complement(code)):
                lines += [f"alter vx_{prefix}{bit} dc = {high * value}",
                          f"alter vx_{prefix}_b{bit} dc = {-high * value}"]
        return lines

    def release(self):
        """Lines that give the logic its core back: every 0 V source at 0 V again."""
        names = ["on", "on_b", "mode", "mode_b"]
        names += [f"{prefix}{bit}" for prefix in self.codes for bit in range(6)]
        names += [f"{prefix}_b{bit}" for prefix in self.codes for bit in range(6)]
        return [f"alter vx_{name} dc = 0" for name in names]

    def mode(self, fast):
        # the overrides of every operating point carry the mode
        self.fast = fast
        return []

    def offset(self, code):
        """Offset v(sum) - v(vcm) at a code of the block in self.lines, as a one-figure tuple."""
        self.codes[self.lines] = code
        return tuple(self.session.values(self.overrides() + [
            "op", "let offset = v(sum) - v(vcm)", "echo @@value $&offset"], 1))


def figures(path):
    """Figures of one run: the codes, and each direction's peak and recovery, 999 without a code."""
    records = read_records(path)
    rows = table(records, "codes", 2, path)
    if len(rows) != 1:
        raise MeasureError(f"{path}: expected one 'codes' row")
    low_power, fast = rows[0]
    result = {"code_lp": low_power, "code_fast": fast}
    if FAILED in (low_power, fast):
        result.update({name: FAILED for name in ("code_difference", "peak_mv", "recover_us", "peak_rise_mv",
                                                 "recover_rise_us", "peak_fall_mv", "recover_fall_us",
                                                 "shift_mv", "shift_lsb")})
        return result
    for code in (low_power, fast):
        if code != int(code) or not LOWEST <= code <= HIGHEST:
            raise MeasureError(f"{path}: {code:g} is no trim code")
    result["code_difference"] = abs(fast - low_power)
    result.update(excursions(path))
    result.update(shift(path))
    return result


def shift(path):
    """Settled out in fast mode less that in low-power mode, each from the second before its edge."""
    levels = {}
    wave = read_wrdata(Path(path).with_suffix(".dat"), 2)
    for t_edge, direction in table(read_records(path), "edge", 2, path):
        # an edge into fast mode (1) leaves low-power mode, and the other way round
        before = level_before(wave[:, 0], wave[:, 1], t_edge)
        if before is None:
            raise MeasureError(f"{path}: too few samples before the edge at {t_edge}")
        levels["lp" if direction == 1 else "fast"] = before
    millivolts = (levels["fast"] - levels["lp"]) * 1e3
    return {"shift_mv": millivolts, "shift_lsb": abs(millivolts) / LSB_MV}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    if not CTRL.is_file():
        raise SimulationError(f"{CTRL} is not built")
    cells = Path(os.environ["PDK_ROOT"]) / LOGIC_CELLS
    if not cells.is_file():
        raise SimulationError(f"no logic cells at {cells}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            cells, float(os.environ["SIGNOFF_VDD"]))


def measure_run(folder, header, netlist, cells, vdd):
    """Search both codes of one sample, then run the loads; writes the record that figures() reads."""
    deck = DECK.read_text()
    for key, value in {"HEADER": header, "NETLIST": netlist, "CELLS": cells, "CTRL": CTRL, "VDD": vdd}.items():
        deck = deck.replace(f"@{key}@", str(value))
    session = Session(folder, deck, "trim_glitch")
    try:
        bench = Bench(session, vdd)
        low_power, fast, _, _ = search_codes(bench, session, 1)
        fast = fast if low_power is not None else None
        codes = [FAILED if code is None else code for code in (low_power, fast)]
        lines = [f"codes {codes[0]:g} {codes[1]:g}"]
        if FAILED not in codes:
            parameters = [f"lp{bit}={value}" for bit, value in enumerate(two_complement(low_power))]
            parameters += [f"f{bit}={value}" for bit, value in enumerate(two_complement(fast))]
            session.send(bench.release() + [f"alterparam {item}" for item in parameters] + [
                f"alterparam tapv={TAP_CODE_ZERO}", "reset", "save out", f"tran 50n {STOP:g} {START:g}",
                f"wrdata {Path(RECORD).with_suffix('.dat')} v(out)"])
            lines += [f"edge {time:g} {direction}" for time, direction in EDGES]
    finally:
        session.close()
    (folder / RECORD).write_text("".join(line + "\n" for line in lines))
    return folder / RECORD


if __name__ == "__main__":
    sys.exit(print_or_fail("trim_glitch", lambda: figures(measure_run(*environment()))))
