"""Figures of the Icarus runs of the control logic."""

import re

from .records import MeasureError

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")


def read_log(text, figure, count, marker, name="log"):
    """The figure printed by a run that reached its end marker.

    count names the figure that says how much the run looked at (checks, samples),
    which must be positive.
    """
    lines = [line.strip() for line in text.splitlines()]
    if marker not in lines:
        raise MeasureError(f"{name}: the run stopped before '{marker}'")
    if lines.count(marker) != 1:
        raise MeasureError(f"{name}: '{marker}' printed more than once")
    values = {}
    for line in lines[:lines.index(marker)]:
        match = FIGURE.match(line)
        if not match:
            continue
        if match.group(1) in values:
            raise MeasureError(f"{name}: {match.group(1)} printed twice")
        values[match.group(1)] = int(match.group(2))
    for key in (count, figure):
        if key not in values:
            raise MeasureError(f"{name}: no '{key} = N' line before '{marker}'")
    if values[count] <= 0:
        raise MeasureError(f"{name}: {count} is {values[count]}, the run judged nothing")
    return values[figure]


def bench_failures(text, name="bench"):
    """Failed checks of the self-checking testbench, cross-checked with its fail lines."""
    failures = read_log(text, "failures", "checks", "end of logic bench", name)
    listed = sum(1 for line in text.splitlines() if line.startswith("fail "))
    if listed != failures:
        raise MeasureError(f"{name}: failures = {failures}, but {listed} fail lines")
    return failures


def reset_unknowns(text, name="reset"):
    """Output bits left unknown after reset."""
    return read_log(text, "unknown_outputs", "samples", "end of reset test", name)
