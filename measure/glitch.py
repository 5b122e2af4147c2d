"""Peak excursion and recovery of the output after a step of the mode pin or the supply."""

import sys
from pathlib import Path

import numpy as np

from .records import MeasureError, read_records, run_main, table
from .settle import NOT_SETTLED, settle_time
from .waves import read_wrdata

# averaging windows for the level before an edge and the settled level before the next one
BEFORE = 1e-6
SETTLED = 1e-6
DIRECTIONS = {1: "rise", 0: "fall"}


def level_before(time, volts, t_edge):
    """Mean of volts over the BEFORE span that ends at t_edge; None with fewer than two samples."""
    before = volts[(time >= t_edge - BEFORE) & (time < t_edge)]
    return float(before.mean()) if before.size >= 2 else None


def excursion(time, volts, t_edge, t_next):
    """Peak distance from the level before t_edge, and the recovery time in seconds.

    The interval stops short of t_next, whose own edge may already show in the sample there.
    """
    window = (time >= t_edge) & (time < t_next)
    before = level_before(time, volts, t_edge)
    settled = volts[window & (time > t_next - SETTLED)]
    if before is None or settled.size < 2:
        raise MeasureError(f"too few samples around the edge at {t_edge}")
    peak = float(np.max(np.abs(volts[window] - before)))
    t_stop = float(time[window][-1])
    return peak, settle_time(time, volts, t_edge, t_stop, float(settled.mean()))


def excursions(path):
    """Figures of a step bench: the worst edge and each direction, in mV and us."""
    records = read_records(path)
    edges = sorted(table(records, "edge", 2, path))
    wave = read_wrdata(Path(path).with_suffix(".dat"), 2)
    time, volts = wave[:, 0], wave[:, 1]
    figures = {}
    for index, (t_edge, direction) in enumerate(edges):
        name = DIRECTIONS.get(direction)
        if name is None or f"peak_{name}_mv" in figures:
            raise MeasureError(f"{path}: edge direction {direction} is unknown or repeated")
        t_next = edges[index + 1][0] if index + 1 < len(edges) else np.nextafter(time[-1], np.inf)
        if t_edge < time[0] + BEFORE or t_next <= t_edge + SETTLED:
            raise MeasureError(f"{path}: the waveform does not cover the edge at {t_edge}")
        peak, recovery = excursion(time, volts, t_edge, t_next)
        figures[f"peak_{name}_mv"] = peak * 1e3
        figures[f"recover_{name}_us"] = NOT_SETTLED if recovery == NOT_SETTLED else float(recovery) * 1e6
    if set(figures) != {f"{kind}_{name}_{unit}" for kind, unit in (("peak", "mv"), ("recover", "us"))
                        for name in DIRECTIONS.values()}:
        raise MeasureError(f"{path}: a rising and a falling edge are both needed")
    return {
        "peak_mv": max(figures["peak_rise_mv"], figures["peak_fall_mv"]),
        "recover_us": max(figures["recover_rise_us"], figures["recover_fall_us"]),
        **figures,
    }


if __name__ == "__main__":
    sys.exit(run_main(excursions, "glitch.txt"))
