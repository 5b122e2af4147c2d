"""INL yield of the model over string-mismatch draws at the slow corner."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.dac import inl_dnl
from measure.records import MeasureError
from measure.waves import read_wrdata

from .bench import OSDI, run
from .fit import UNITS, model_card
from .settling import ROOT, run_folder, simulate

CORNER = "slow"
DRAWS = 1000
BATCH = 250
SEED = 1
MODES = {1: "fast", 0: "low-power"}
OUT = ROOT / "build" / "model" / "yield.txt"
WORK = ROOT / "build" / "model" / "yield"
KIT_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
BODY_KEY = "sw_mm_sky130_fd_pr__res_high_po"
HEAD_KEY = "sw_mm_sky130_fd_pr__res_generic_po_head"


def kit_coefficient(text, key):
    match = re.search(rf"^\+?\s*{key}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{key} not found in the kit's global parameters")
    return float(match.group(1))


def string_strip():
    """Strips per unit, strip width and length, read from the string netlist's first unit."""
    lines = [line.split() for line in (ROOT / "spice" / "strumdac_string.spice").read_text().splitlines()
             if line.startswith("xu1_")]
    if not lines:
        raise MeasureError("no strips of unit 1 in the string netlist")
    model = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d)p(\d+)", lines[0][4])
    length = re.fullmatch(r"l=([0-9.]+)", lines[0][5])
    if not model or not length:
        raise MeasureError(f"unexpected string unit line: {' '.join(lines[0])}")
    return len(lines), float(f"{model.group(1)}.{model.group(2)}"), float(length.group(1))


def head_share(header, width, length, folder):
    """Share of a strip's resistance in its contact heads at the corner of header."""
    deck = f"""strumdac model yield: head and body of one string strip
.include {header}
va a 0 1
xs a 0 0 sky130_fd_pr__res_high_po_{str(width).replace('.', 'p')} l={length}
.control
set num_threads=1
op
echo "rb $&v(xs.x0.rb)" > strip.txt
.endc
.end
"""
    run(deck, folder, "strip")
    words = (folder / "strip.txt").read_text().split()
    if len(words) != 2 or words[0] != "rb":
        raise MeasureError(f"{folder / 'strip.txt'}: unreadable")
    share = 1.0 - float(words[1])
    if not 0 < share < 1:
        raise MeasureError(f"head share {share} out of range")
    return share


def unit_sigma(header, folder):
    """Relative sigma of one string unit from the kit's mismatch parameters."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (pdk / KIT_GLOBAL).read_text()
    body, head = kit_coefficient(text, BODY_KEY), kit_coefficient(text, HEAD_KEY)
    strips, width, length = string_strip()
    share = head_share(header, width, length, folder)
    strip = math.hypot(share * head / math.sqrt(width), (1 - share) * body / math.sqrt(width * length))
    return strip / math.sqrt(strips), {"strips": strips, "width_um": width, "length_um": length,
                                       "head_share": share, "body_coefficient": body,
                                       "head_coefficient": head}


def batch_deck(header, cards, mode):
    count = len(cards)
    lines = ["strumdac model yield: string-mismatch draws of the fitted model",
             f".include {header}"]
    lines += cards
    lines += ["vsup vdd 0 {vdd}", "vrefh_src drefh 0 1.0", "vrefl_src drefl 0 0.2", "vcm vcm 0 0.6",
              f"vmode mode 0 {{{mode} * vdd}}", "vcode code 0 dc 0"]
    for bit in range(6):
        lines.append(f"bs{bit} s{bit} 0 v = {{vdd}} * (floor(v(code) / {2**bit} + 1e-3)"
                     f" - 2 * floor(v(code) / {2**(bit + 1)} + 1e-3))")
    for k in range(count):
        lines += [f"rrefh{k} drefh vrefh{k} 100", f"rrefl{k} drefl vrefl{k} 100",
                  f"n{k} vrefh{k} vrefl{k} vcm out{k} s0 s1 s2 s3 s4 s5 mode vdd 0 fit{k}"]
    outputs = " ".join(f"v(out{k})" for k in range(count))
    lines += [".control", "set num_threads=1", f"pre_osdi {OSDI}", "dc vcode 0 63 1",
              f"wrdata draws.dat {outputs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def draw_inl(folder, header, parameters, mode, factors):
    """|INL| of each draw, in LSB with the end-point checks."""
    results = []
    for start in range(0, len(factors), BATCH):
        chunk = factors[start:start + BATCH]
        cards = []
        for k, row in enumerate(chunk):
            drawn = dict(parameters)
            for unit in range(UNITS):
                drawn[f"r{unit + 1}"] = parameters[f"r{unit + 1}"] * row[unit]
            cards.append(model_card(drawn, f"fit{k}"))
        run(batch_deck(header, cards, mode), folder, "draws")
        data = read_wrdata(folder / "draws.dat", 2 * len(chunk))
        if data.shape[0] != UNITS or not np.allclose(data[:, 0], np.arange(UNITS)):
            raise MeasureError(f"{folder / 'draws.dat'}: expected codes 0 to 63")
        for k in range(len(chunk)):
            outputs = {code: float(data[code, 2 * k + 1]) for code in range(UNITS)}
            results.append(inl_dnl(outputs)[0])
    return np.array(results)


def main():
    try:
        simulate("model", CORNER)
        lines = []
        for mode, name in MODES.items():
            source = run_folder("model", CORNER, mode)
            parameters = json.loads((source / "strumdac_model.json").read_text())["parameters"]
            header = source / "header.spice"
            folder = WORK / f"fast_{mode}"
            folder.mkdir(parents=True, exist_ok=True)
            sigma, strip = unit_sigma(header, folder)
            factors = 1 + sigma * np.random.default_rng(SEED).standard_normal((DRAWS, UNITS))
            nominal = draw_inl(folder, header, parameters, mode, np.ones((1, UNITS)))[0]
            inl = draw_inl(folder, header, parameters, mode, factors)
            failures = int(np.count_nonzero(inl > 1.0))
            if not lines:
                lines += [
                    f"corner {CORNER}, {DRAWS} draws a mode, seed {SEED}, model parameters from {source.parent}",
                    f"unit sigma {sigma * 100:.3f} % from the kit's mismatch parameters ({BODY_KEY} "
                    f"{strip['body_coefficient']}, {HEAD_KEY} {strip['head_coefficient']}), "
                    f"{strip['strips']} strips of {strip['width_um']} x {strip['length_um']} um, "
                    f"head share {strip['head_share']:.3f} at {CORNER}",
                    "",
                    f"{'mode':<10} {'yield':>7} {'failures':>9} {'worst_inl_lsb':>14} {'nominal_inl_lsb':>16}",
                ]
            lines.append(f"{name:<10} {1 - failures / DRAWS:>7.3f} {failures:>9d} {inl.max():>14.3f} {nominal:>16.3f}")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model yield error: {error}", file=sys.stderr)
        return 1
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
