"""Supply, reference and well levels of the macro once it is off."""

import sys
from pathlib import Path

import numpy as np

from .records import MeasureError, one, read_records, run_main, table
from .waves import read_wrdata

COLUMNS = ("isup", "irefh", "irefl", "out", "vddi", "vbn", "vbp", "vsn", "vsp", "t64", "tap", "vrefl", "sum")

# below this the macro was not running before the edge, so the edge or the bench is wrong
RUNNING_CURRENT = 1e-6
# the running current is averaged over time in this span before the edge, where the wake has
# settled; a plain mean of the samples would follow the dense time steps around the wake
RUNNING_SPAN = 1e-6


def powerdown(path):
    """Figures of the powerdown bench: the worst of each quantity over the window after the edge."""
    records = read_records(path)
    edge = one(records, "edge", path)
    (t0, t1), = table(records, "window", 2, path)
    data = read_wrdata(Path(path).with_suffix(".dat"), 2 * len(COLUMNS))
    time = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    if not 0 < edge < t0 < t1 <= time[-1]:
        raise MeasureError(f"{path}: edge and window out of order")

    before = (time >= edge - RUNNING_SPAN) & (time < edge)
    window = (time >= t0) & (time <= t1)
    if before.sum() < 2 or window.sum() < 2:
        raise MeasureError(f"{path}: no samples before the edge or in the window")
    span = time[before]
    running = -float(np.trapezoid(wave["isup"][before], span) / (span[-1] - span[0]))
    if running < RUNNING_CURRENT:
        raise MeasureError(f"{path}: {running:.3g} A before the edge, so the macro was not on")

    def worst(values):
        return float(np.max(values[window]))

    # the p-well (vbn, vsn) forward-biases the lowest n+ node in it, the n-well (vbp, vsp) is
    # forward-biased by the highest p+ node. The OTA's inner nodes are not named in the extracted
    # amplifier, so its cells are judged by their rails, out and sum
    cell_low = np.minimum.reduce([np.zeros_like(time), wave["out"], wave["sum"]])
    cell_high = np.maximum.reduce([wave["vddi"], wave["out"], wave["sum"]])
    tree_low = np.minimum.reduce([wave["vrefl"], wave["t64"], wave["tap"]])
    tree_high = np.maximum.reduce([wave["vrefl"], wave["t64"], wave["tap"]])
    forward = {
        "forward_vbn_v": worst(wave["vbn"] - cell_low),
        "forward_vbp_v": worst(cell_high - wave["vbp"]),
        "forward_vsn_v": worst(wave["vsn"] - tree_low),
        "forward_vsp_v": worst(tree_high - wave["vsp"]),
    }
    irefh = worst(np.abs(wave["irefh"]))
    irefl = worst(np.abs(wave["irefl"]))
    return {
        "idd_na": worst(np.abs(wave["isup"])) * 1e9,
        "ref_na": max(irefh, irefl) * 1e9,
        "irefh_na": irefh * 1e9,
        "irefl_na": irefl * 1e9,
        "out_mv": worst(np.abs(wave["out"])) * 1e3,
        "forward_v": max(forward.values()),
        **forward,
        "idd_on_ua": running * 1e6,
    }


if __name__ == "__main__":
    sys.exit(run_main(powerdown, "powerdown.txt"))
