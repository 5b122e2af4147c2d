"""Wake time: from the edge that turns the macro on until out stays within 0.5 LSB."""

import sys
from pathlib import Path

import numpy as np

from .dac import LSB
from .records import MeasureError, one, read_records, run_main
from .settle import NOT_SETTLED, settle_time
from .waves import read_wrdata

SETTLED_WINDOW = 2e-6
DRIFT_LIMIT = 0.1 * LSB
STATE_LIMIT = 2 * LSB
OFF_LIMIT = 0.01


def wake(path):
    """Figures of the wake bench; 999 us where out has not settled, or settled in a wrong state."""
    records = read_records(path)
    edge = one(records, "edge", path)
    expected = one(records, "expected", path)
    wave = read_wrdata(Path(path).with_suffix(".dat"), 2)
    time, volts = wave[:, 0], wave[:, 1]
    if not 0 < edge < time[-1] - 2 * SETTLED_WINDOW:
        raise MeasureError(f"{path}: the edge leaves no settled window")
    before = time < edge
    if before.sum() < 2:
        raise MeasureError(f"{path}: no samples before the edge")
    if np.max(np.abs(volts[before])) > OFF_LIMIT:
        raise MeasureError(f"{path}: out is not at vss before the edge, so the macro was not off")

    # the last window gives the settled value, the one before it shows whether out still drifts
    last = time >= time[-1] - SETTLED_WINDOW
    previous = (time >= time[-1] - 2 * SETTLED_WINDOW) & ~last
    settled = float(np.mean(volts[last]))
    drift = abs(settled - float(np.mean(volts[previous])))
    state_error = abs(settled - expected)
    seconds = settle_time(time, volts, edge, time[-1], settled)
    good = drift <= DRIFT_LIMIT and state_error <= STATE_LIMIT and seconds != NOT_SETTLED
    return {
        "wake_us": seconds * 1e6 if good else NOT_SETTLED,
        "settled_v": settled,
        "drift_lsb": drift / LSB,
        "state_error_lsb": state_error / LSB,
    }


if __name__ == "__main__":
    sys.exit(run_main(wake, "wake.txt"))
