"""Loop gain by double injection, phase margin, and the end-of-range rule."""

import sys
from pathlib import Path

import numpy as np

from .records import MeasureError, read_records, run_main, table
from .waves import read_wrdata

END_MARGIN = 0.03


def return_ratio(v_amp, v_load, i_amp):
    """Loop gain from a 1 V series injection (v_amp, v_load) and a 1 A shunt injection (i_amp).

    The voltage source sits between the amplifier side and the load side of the break,
    positive toward the load; i_amp is the current that the shunt injection sends into
    the amplifier side.
    """
    t_v = -v_amp / v_load
    t_i = i_amp / (1.0 - i_amp)
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def phase_margin(freq, gain):
    """Phase margin in degrees, and the crossover frequency (0 where |T| never reaches 1).

    A loop whose gain is below 1 from the lowest frequency has no margin to give: a dead or
    starved amplifier scores 0 degrees rather than passing.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if gain.real[0] <= 0:
        return 0.0, float(freq[0])
    magnitude = np.abs(gain)
    if magnitude[0] < 1.0:
        return 0.0, 0.0
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = magnitude < 1.0
    crossings = np.nonzero(~below[:-1] & below[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain stays above 1 over the whole sweep")
    worst = None
    for k in crossings:
        m0, m1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = m0 / (m0 - m1)
        f_cross = 10 ** (np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k])))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(f_cross))
    return worst


def range_margin(volts, low, high):
    """Distance of an amplifier output from the nearer end of its range."""
    if not low < high:
        raise MeasureError(f"range ends out of order: {low} {high}")
    return min(volts - low, high - volts)


def output_range(vin, vout, share=0.5):
    """Output span over which the incremental gain stays above share of its peak."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size < 5 or np.any(np.diff(vin) <= 0):
        raise MeasureError("a range sweep needs five rising input points or more")
    gain = np.abs(np.gradient(vout, vin))
    inside = gain >= share * gain.max()
    return float(vout[inside].min()), float(vout[inside].max())


def loop_range(records, folder, name, path):
    """(output level, low end, high end) of one loop's amplifier."""
    if f"range_{name}" in records:
        return table(records, f"range_{name}", 3, path)[0]
    (volts, sweep), = table(records, f"level_{name}", 2, path)
    wave = read_wrdata(Path(folder) / f"sweep{int(sweep)}.dat", 2)
    low, high = output_range(wave[:, 0], wave[:, 1])
    return volts, low, high


def read_loop(folder, name):
    """Loop gain of one loop from its two injection runs."""
    folder = Path(folder)
    voltage_run = read_wrdata(folder / f"{name}_v.dat", 6)
    current_run = read_wrdata(folder / f"{name}_i.dat", 3)
    if voltage_run.shape[0] != current_run.shape[0] or not np.allclose(voltage_run[:, 0], current_run[:, 0]):
        raise MeasureError(f"{name}: the two injection runs have different frequencies")
    v_amp = voltage_run[:, 1] + 1j * voltage_run[:, 2]
    v_load = voltage_run[:, 4] + 1j * voltage_run[:, 5]
    i_amp = current_run[:, 1] + 1j * current_run[:, 2]
    return voltage_run[:, 0], return_ratio(v_amp, v_load, i_amp)


def loops(path):
    """Figures of a loop bench: worst pm_deg, and each loop's margin and crossover."""
    records = read_records(path)
    names = sorted(key.split("_", 1)[1] for key in records if key.startswith(("range_", "level_")))
    if not names:
        raise MeasureError(f"{path}: no loop named")
    figures = {}
    worst = None
    for name in names:
        volts, low, high = loop_range(records, Path(path).parent, name, path)
        freq, gain = read_loop(Path(path).parent, name)
        margin, f_cross = phase_margin(freq, gain)
        headroom = range_margin(volts, low, high)
        if headroom < END_MARGIN:
            margin = 0.0
        figures[f"pm_{name}_deg"] = margin
        figures[f"crossover_{name}_hz"] = f_cross
        figures[f"dc_gain_{name}"] = float(abs(gain[0]))
        figures[f"headroom_{name}_mv"] = headroom * 1e3
        figures[f"range_{name}_low_v"] = low
        figures[f"range_{name}_high_v"] = high
        worst = margin if worst is None else min(worst, margin)
    return {"pm_deg": worst, **figures}


if __name__ == "__main__":
    sys.exit(run_main(loops, "loop.txt"))
