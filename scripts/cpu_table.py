"""CPU time of a sign-off run: each configuration's from GNU time, each bench's from its run folders.

A run folder holds the files of one single-threaded simulation, so the span of their
modification times is that run's time. Summed over a bench's folders it estimates the bench's
CPU time; runs that waited for a core make it an overestimate.
"""

import re
import sys
from pathlib import Path

TIME_FIELDS = {"user": r"User time \(seconds\): ([0-9.]+)$", "system": r"System time \(seconds\): ([0-9.]+)$",
               "wall": r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([0-9:.]+)$"}


class TableError(Exception):
    """A run folder or a time record is missing or unreadable."""


def read_time(path):
    """User plus system CPU seconds and wall seconds from a GNU time -v record."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no time record")
    text = path.read_text()
    values = {}
    for name, pattern in TIME_FIELDS.items():
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise TableError(f"{path}: no {name} time")
        values[name] = match.group(1)
    wall = 0.0
    for part in values["wall"].split(":"):
        wall = wall * 60 + float(part)
    return float(values["user"]) + float(values["system"]), wall


def span(folder):
    """Seconds between the oldest and the newest file under folder."""
    times = [item.stat().st_mtime for item in folder.rglob("*") if item.is_file()]
    return max(times) - min(times) if times else 0.0


def run_spans(root):
    """{(kind, name): (runs, seconds)} over the run folders under one configuration's folder.

    Every folder under spec/BENCH is one run, of a deck or of a command bench. A fault's runs
    are the deck runs under faults/NAME.
    """
    root = Path(root)
    if not root.is_dir():
        raise TableError(f"{root}: no sign-off folder")
    spans = {}

    def add(key, seconds):
        runs, total = spans.get(key, (0, 0.0))
        spans[key] = (runs + 1, total + seconds)

    for bench in sorted((root / "spec").glob("*/")):
        for run in sorted(item for item in bench.iterdir() if item.is_dir()):
            add(("bench", bench.name), span(run))
    for command in sorted((root / "faults").rglob("run.log.cmd")):
        add(("fault", command.relative_to(root / "faults").parts[0]), span(command.parent))
    return spans


def table(signoff_root, logs):
    """Markdown rows of every configuration, bench and fault, and the measured totals."""
    signoff_root, logs = Path(signoff_root), Path(logs)
    records = sorted(logs.glob("*.time"))
    if not records:
        raise TableError(f"{logs}: no time records")
    lines = ["| configuration | bench or fault | runs | CPU-minutes |", "|---|---|---|---|"]
    totals = []
    for record in records:
        name = record.stem
        cpu, wall = read_time(record)
        for (kind, item), (runs, seconds) in sorted(run_spans(signoff_root / name).items()):
            label = item if kind == "bench" else f"fault {item}"
            lines.append(f"| {name} | {label} | {runs} | {seconds / 60:.1f} |")
        totals.append(f"| {name} | whole configuration, measured | | {cpu / 60:.1f} ({wall / 60:.1f} wall) |")
    return lines + totals


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py SIGNOFF_FOLDER LOG_FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(table(*argv)))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
