"""Reading the record files that the benches write."""

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """A record is missing, garbled or cannot give a figure."""


def read_records(path):
    """Read 'key value value ...' lines into {key: [[values], ...]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line: {line!r}") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: no finite value: {line!r}")
        records.setdefault(words[0], []).append(values)
    if not records:
        raise MeasureError(f"{path}: empty record")
    return records


def one(records, key, path=""):
    """The single value recorded under key."""
    rows = records.get(key)
    if not rows or len(rows) != 1 or len(rows[0]) != 1:
        raise MeasureError(f"{path}: expected one value for {key!r}")
    return rows[0][0]


def table(records, key, width, path=""):
    """All rows recorded under key, each with exactly width values."""
    rows = records.get(key)
    if not rows:
        raise MeasureError(f"{path}: no rows for {key!r}")
    for row in rows:
        if len(row) != width:
            raise MeasureError(f"{path}: a {key!r} row has {len(row)} values, not {width}")
    return rows


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_main(measure, record, argv=None):
    """Print the figures of measure(path) for a command line, failing loudly.

    The record is the one named on the command line, else the named record in the
    bench's run folder ($SIGNOFF_DIR).
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m measure.MODULE [RECORD]", file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], record)
    else:
        print("measure error: no record named and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    return print_or_fail("measure", lambda: measure(path))


def print_or_fail(name, figures):
    """Print figures() for a command line, or its MeasureError on stderr with exit code 1."""
    try:
        result = figures()
    except MeasureError as error:
        print(f"{name} error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0
