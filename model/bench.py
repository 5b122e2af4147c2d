"""Model bench: fit the Verilog-A model at one corner and compare it with the transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.model import compare
from measure.records import MeasureError, print_figures

from . import fit

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "strumdac.osdi"
DECKS = Path(__file__).resolve().parent / "decks"

# the drawn blocks come from the signoff netlist, so their own levels are not included
DRAWN_LEVELS = ("strumdac_ota.spice", "strumdac_bias.spice", "strumdac_amp.spice", "strumdac_gain.spice")
CORE_LINE = re.compile(r"^xcore .* strumdac_core$", re.MULTILINE)
MODEL_LINE = "ncore vrefh vrefl vcm out s0 s1 s2 s3 s4 s5 mode vdd 0 strumdac_fit"
FAILURE = re.compile(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small|no such vector",
                     re.MULTILINE | re.IGNORECASE)


class SimulationError(MeasureError):
    """An ngspice run failed or left no record."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return tuple(Path(os.environ[name]) for name in names)


def render(template, **fields):
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"deck fields not filled: {', '.join(sorted(set(left)))}")
    return text


def title_and_body(text):
    title, _, body = text.partition("\n")
    return title, body


def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def without_drawn(text, netlist):
    """The deck without its includes of project netlists whose subcircuits the signoff netlist holds."""
    # ngspice keeps the first of two definitions and only warns, so a drawn block's
    # schematic is left out rather than trusted to come second
    drawn = subcircuits(Path(netlist).read_text())
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include (\S+)$", line)
        if match:
            path = Path(match.group(1))
            path = path if path.is_absolute() else ROOT / path
            if path.parent == ROOT / "spice" and subcircuits(path.read_text()) <= drawn:
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def transistor_deck(text, header, netlist):
    """A project bench deck with the drawn blocks from the signoff netlist and absolute includes."""
    title, body = title_and_body(text)
    lines = []
    for line in body.splitlines():
        match = re.match(r"^\.include spice/(\S+)$", line)
        if match and match.group(1) in DRAWN_LEVELS:
            continue
        if match:
            line = f".include {ROOT / 'spice' / match.group(1)}"
        lines.append(line)
    deck = "\n".join([title, f".include {header}", f".include {netlist}"] + lines) + "\n"
    return without_drawn(deck, netlist)


def model_deck(text, header, card, records):
    """A project bench deck with strumdac_core replaced by the fitted model."""
    title, body = title_and_body(text)
    if len(CORE_LINE.findall(body)) != 1:
        raise SimulationError("the bench deck must instantiate strumdac_core exactly once")
    body = CORE_LINE.sub(MODEL_LINE, body)
    body = re.sub(r"^\.include spice/\S+\n", "", body, flags=re.MULTILINE)
    if ".control\n" not in body:
        raise SimulationError("the bench deck has no control block")
    body = body.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    for old, new in records.items():
        body = body.replace(old, new)
    return "\n".join([title, f".include {header}", f".include {card}", body])


def run(deck, folder, name):
    """Run one ngspice deck in folder; any error voids the run."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise SimulationError(f"{path}: {failure.group(0).strip()!r} in {log}")


def main():
    try:
        folder, header, netlist = environment()
        if not OSDI.is_file():
            raise SimulationError(f"{OSDI}: no compiled model (make model)")

        fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
        run(without_drawn(render((DECKS / "blocks.sp").read_text(), **fields), netlist), folder, "blocks")
        gain = fit.block_values(folder)
        amp_fields = dict(fields, RIN=f"{0.5 * (gain['rin_fast'] + gain['rin_lp']):.6g}",
                          RF_FAST=f"{gain['rf_fast']:.6g}", RF_LP=f"{gain['rf_lp']:.6g}")
        run(render((DECKS / "amp.sp").read_text(), **amp_fields), folder, "amp")
        parameters, report = fit.fit(folder)
        fit.write(folder, parameters, report)
        card = folder / "strumdac_model.inc"

        linearity = (ROOT / "benches" / "linearity.sp").read_text()
        settling = (ROOT / "benches" / "settling.sp").read_text()
        run(model_deck(linearity, header, card, {"linearity.txt": "model_linearity.txt"}),
            folder, "model_linearity")
        run(model_deck(settling, header, card, {"settle.txt": "model_settle.txt",
                                                "settle.dat": "model_settle.dat"}),
            folder, "model_settling")
        run(transistor_deck(linearity, header, netlist), folder, "linearity")

        figures = compare(folder)
    except (MeasureError, OSError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        return 1
    print_figures({key: value for key, value in report.items() if not key.startswith("csum")})
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
