"""Offset trim: each sample's code by search, and the trim's step, range, drift and current."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .records import MeasureError, print_or_fail, read_records, table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
RECORD = "trim.txt"

FAILED = 999.0
LOWEST = -32
HIGHEST = 31
STEPS = (16, 8, 4, 2, 1)
# the outer boundaries lose most to the string's own resistance, the inner ones least
BOUNDARIES = [(-25, -24), (-9, -8), (7, 8), (23, 24)]
COLD = 0.0
HOT = 70.0
HIGH_SUPPLY = 1.32

# an operating point that ngspice finds only by a transient can leave the loops anywhere, so it
# voids the run like an error
FAILURE = re.compile(r"^\s*Error\b|\berror:|simulation\(s\) aborted|Timestep too small|singular matrix"
                     r"|no such vector|not available or has zero length|no such command|unknown subckt"
                     r"|could not find|iteration limit reached"
                     r"|interrupted due to error|too few parameters|too many parameters"
                     r"|stepping failed|transient op", re.MULTILINE | re.IGNORECASE)
MARK = "@@done"


class SimulationError(MeasureError):
    """An ngspice run failed or gave no value."""


def search(offset_at):
    """Code with the offset nearest zero at the sign change, and that offset.

    offset_at(code) gives the offset (positive means the code is too high). The search moves
    from code 0 by the offset's sign in halving steps. Halving stops at -31 and +31, so the
    neighbour -32 takes one more measurement. None when the offset does not change sign.
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = offset_at(code)
        return seen[code]

    code = 0
    for step in STEPS:
        code += -step if at(code) > 0 else step
    other = code - 1 if at(code) > 0 else code + 1
    if not LOWEST <= other <= HIGHEST:
        return None
    if (at(other) > 0) == (at(code) > 0):
        return None
    return min((code, other), key=lambda candidate: abs(at(candidate)))


def two_complement(code):
    """Register lines trim[5:0] of a code from -32 to 31, bit 0 first."""
    if not LOWEST <= code <= HIGHEST:
        raise ValueError(f"trim code {code} out of range")
    return [(code & 0x3F) >> bit & 1 for bit in range(6)]


def offsets(records, path=""):
    """{code: (offset, vcm pin current)} from the 'offset CODE VOLTS AMPS' rows."""
    curve = {}
    for code, volts, amps in table(records, "offset", 3, path):
        if code != int(code) or not LOWEST <= code <= HIGHEST:
            raise MeasureError(f"{path}: no trim code {code:g}")
        if int(code) in curve:
            raise MeasureError(f"{path}: code {int(code)} recorded twice")
        curve[int(code)] = (volts, amps)
    return curve


def single(records, key, path):
    rows = table(records, key, 1, path)
    if len(rows) != 1:
        raise MeasureError(f"{path}: expected one {key!r} row")
    return rows[0][0]


def figures(path):
    """Figures of one trim run, from its record; the search is replayed on the recorded offsets."""
    records = read_records(path)
    curve = offsets(records, path)

    def recorded(code):
        if code not in curve:
            raise MeasureError(f"{path}: the search needs code {code}, which is not recorded")
        return curve[code][0]

    code = search(recorded)
    result = {"code": FAILED if code is None else float(code)}
    if code is None:
        result.update(residual_mv=FAILED, residual_signed_mv=FAILED, drift_mv=FAILED,
                      residual_cold_mv=FAILED, residual_hot_mv=FAILED, residual_high_supply_mv=FAILED)
    else:
        drift = {key: abs(single(records, key, path)) * 1e3 for key in ("cold", "hot", "high_supply")}
        result.update(residual_mv=abs(curve[code][0]) * 1e3, residual_signed_mv=curve[code][0] * 1e3,
                      drift_mv=max(drift.values()), residual_cold_mv=drift["cold"],
                      residual_hot_mv=drift["hot"], residual_high_supply_mv=drift["high_supply"])

    steps = [(recorded(high) - recorded(low)) * 1e3 for low, high in BOUNDARIES]
    on, off = table(records, "supply", 2, path)[0]
    result.update(
        untrimmed_mv=single(records, "untrimmed", path) * 1e3,
        low_power_code=single(records, "low_power_code", path),
        step_mv=(recorded(HIGHEST) - recorded(LOWEST)) * 1e3 / (HIGHEST - LOWEST),
        step_min_mv=min(steps),
        step_max_mv=max(steps),
        range_down_mv=(recorded(0) - recorded(LOWEST)) * 1e3,
        range_up_mv=(recorded(HIGHEST) - recorded(0)) * 1e3,
        current_ua=(off - on) * 1e6,
        pin_na=max(abs(amps) for _, amps in curve.values()) * 1e9,
    )
    result["range_mv"] = min(result["range_down_mv"], result["range_up_mv"])
    return result


class Session:
    """One ngspice process in pipe mode; the sample's mismatch holds for every command."""

    def __init__(self, folder, deck, name="trim"):
        self.folder = folder
        self.name = name
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.send([])

    def send(self, commands):
        """Run commands and return their output lines; any ngspice error voids the run."""
        for command in commands + [f"echo {MARK}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            raise SimulationError(f"ngspice ended early, see {self.folder / (self.name + '.log')}")
        text = "".join(lines)
        failure = FAILURE.search(text)
        if failure:
            raise SimulationError(f"{failure.group(0).strip()!r}, see {self.folder / (self.name + '.log')}")
        return lines

    def values(self, commands, count):
        """The numbers that an 'echo @@value ...' line among the commands prints."""
        for line in self.send(commands):
            if line.startswith("@@value "):
                words = line.split()[1:]
                if len(words) != count:
                    break
                try:
                    return [float(word) for word in words]
                except ValueError:
                    break
        raise SimulationError(f"no value printed, see {self.folder / (self.name + '.log')}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


class Bench:
    """The amplifier in its gain network with both trim blocks, driven by alter.

    The low-power block's lines are tr and tr_b, the fast block's trf and trf_b. The fast mode
    sees the mean of both blocks' trims, so its code is searched with the low-power code held.
    """

    def __init__(self, session, vdd, fast):
        self.session = session
        self.vdd = vdd
        self.fast = fast
        self.codes = {"tr": 0, "trf": 0}
        self.lines = "trf" if fast else "tr"

    def levels(self):
        high = self.vdd
        lines = []
        for prefix, code in self.codes.items():
            bits = two_complement(code)
            lines += [f"alter v{prefix}{bit} dc = {high * value}" for bit, value in enumerate(bits)]
            lines += [f"alter v{prefix}_b{bit} dc = {high * (1 - value)}" for bit, value in enumerate(bits)]
        return lines

    def mode(self, fast):
        self.fast = fast
        return [f"alter vmode dc = {self.vdd * fast}", f"alter vmode_b dc = {self.vdd * (1 - fast)}"]

    def supply(self, vdd):
        self.vdd = vdd
        lines = [f"alter vsup dc = {vdd}", f"alter von dc = {vdd}", f"alter vtrim_on dc = {vdd}"]
        return lines + self.mode(self.fast) + self.levels()

    def offset(self, code):
        """Offset v(sum) - v(vcm), the vcm pin's current and the supply current at a code of the
        block that the mode uses."""
        self.codes[self.lines] = code
        return self.session.values(self.levels() + [
            "op", "let offset = v(sum) - v(vcm)", "let pin = i(vcm_src)", "let supply = i(vsup)",
            "echo @@value $&offset $&pin $&supply"], 3)

    def string_off(self):
        """Supply current with both trim strings switched off; they are switched back on.

        Only at code 0, where the bench calls it, does each trim output stay where it was when
        its string opens, so only there does the difference from the strings on leave the
        amplifier's own current out.
        """
        supply = self.session.values(self.levels() + [
            "alter vtrim_on dc = 0", f"alter vtrim_on_b dc = {self.vdd}", "op",
            "let supply = i(vsup)", "echo @@value $&supply"], 1)[0]
        self.session.send([f"alter vtrim_on dc = {self.vdd}", "alter vtrim_on_b dc = 0"])
        return supply


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_FAST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    fast = float(os.environ["SIGNOFF_FAST"])
    if fast not in (0.0, 1.0):
        raise SimulationError(f"SIGNOFF_FAST is {fast:g}, not 0 or 1")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), fast)


def search_codes(bench, session, fast):
    """Search the low-power code, then in fast mode the fast code with the low-power code held.

    Returns the low-power code, the code of the run's own mode (None without a sign change) and
    the offsets {code: (volts, amps, supply)} that its own search recorded.
    """
    def searched():
        curve = {}

        def offset_at(code):
            if code not in curve:
                curve[code] = bench.offset(code)
            return curve[code][0]

        return search(offset_at), curve, offset_at

    if not fast:
        code, curve, offset_at = searched()
        return code, code, curve, offset_at

    session.send(bench.mode(0))
    bench.lines = "tr"
    low_power, _, _ = searched()
    bench.codes["tr"] = 0 if low_power is None else low_power
    session.send(bench.mode(1))
    bench.lines = "trf"
    code, curve, offset_at = searched()
    return low_power, code, curve, offset_at


def measure_run(folder, header, netlist, vdd, temp, fast):
    """Simulate one sample and mode, writing the record that figures() reads."""
    deck = DECK.read_text()
    fields = {"HEADER": header, "NETLIST": netlist, "VDD": vdd, "MODE": vdd * fast, "MODE_B": vdd * (1 - fast)}
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", str(value))
    session = Session(folder, deck)
    try:
        bench = Bench(session, vdd, fast)
        untrimmed, _, on = bench.offset(0)
        off = bench.string_off()
        low_power, code, curve, offset_at = search_codes(bench, session, fast)
        for low, high in [(LOWEST, HIGHEST)] + BOUNDARIES:
            offset_at(low)
            offset_at(high)
        lines = [f"offset {key} {volts:.9e} {amps:.6e}" for key, (volts, amps, _) in sorted(curve.items())]
        lines.append(f"low_power_code {FAILED if low_power is None else low_power:g}")
        lines.append(f"untrimmed {untrimmed:.9e}")
        lines.append(f"supply {on:.9e} {off:.9e}")

        if code is not None:
            for key, condition in (("cold", f"option temp = {COLD}"), ("hot", f"option temp = {HOT}")):
                session.send([condition])
                lines.append(f"{key} {bench.offset(code)[0]:.9e}")
            session.send([f"option temp = {temp}"])
            session.send(bench.supply(HIGH_SUPPLY))
            lines.append(f"high_supply {bench.offset(code)[0]:.9e}")
    finally:
        session.close()
    (folder / RECORD).write_text("".join(line + "\n" for line in lines))
    return folder / RECORD


if __name__ == "__main__":
    sys.exit(print_or_fail("trim", lambda: figures(measure_run(*environment()))))
