"""Types out a table of results from a sign-off run's values.csv and its configuration."""

import argparse
import csv
import re
import tomllib
from collections import defaultdict
from pathlib import Path


def load(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    if "include" in config:
        included = load(config["include"])
        for key in ("spec", "corner"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


# command benches: what each one simulates or reads
COMMAND_VIEWS = {
    "model": "model, extracted",
    "logic": "RTL, gate-level",
    "flow": "routed",
    "trim": "extracted",
    "trim_glitch": "extracted",
}


def views(config):
    """What each bench simulates: the drawn amplifier where the deck instantiates it."""
    drawn = any(cell.get("layout") for cell in config.get("cell", []))
    result = {}
    for bench in config.get("bench", []):
        if "command" in bench:
            result[bench["name"]] = COMMAND_VIEWS.get(bench["name"], "")
            continue
        deck = Path(bench["deck"]).read_text()
        cells = set(re.findall(r"^x\S*\s.*\bstrumdac_(\w+)\s*$", deck, re.M))
        if not drawn or not cells & {"amp", "core", "strumdac", "selector", "string", "gain"}:
            result[bench["name"]] = "schematic"
        elif cells & {"ota", "bias"}:
            result[bench["name"]] = "amplifier schematic, gain network extracted"
        else:
            result[bench["name"]] = "extracted"
    return result


def table(config, values):
    corners = [corner["name"] for corner in config["corner"]]
    view_of = views(config)
    bounds = {}
    for spec in config.get("spec", []):
        if "max" in spec and "min" in spec:
            bound = f"{spec['min']} to {spec['max']}"
        else:
            bound = f"max {spec['max']}" if "max" in spec else f"min {spec['min']}"
        bounds[spec["name"]] = (bound, spec.get("unit", ""), "max" in spec, spec.get("stretch", False),
                                spec["figure"].split(".")[0])
    worst = defaultdict(dict)
    spread = defaultdict(dict)
    with open(values) as handle:
        for record in csv.DictReader(handle):
            name, where = record["row"], record["where"]
            if name not in bounds:
                continue
            corner = where.split()[0]
            value = float(record["value"])
            is_max = bounds[name][2]
            previous = worst[name].get(corner)
            if previous is None or (value > previous if is_max else value < previous):
                worst[name][corner] = value
            low, high = spread[name].get(corner, (value, value))
            spread[name][corner] = (min(low, value), max(high, value))
    header = ["row", "limit", *corners, "unit", "netlist"]
    rows = []
    for name, (bound, unit, _, stretch, bench) in bounds.items():
        if " to " in bound:
            cells = [f"{spread[name][c][0]:.3g} to {spread[name][c][1]:.3g}" if c in spread[name] else ""
                     for c in corners]
        else:
            cells = [f"{worst[name][c]:.3g}" if c in worst[name] else "" for c in corners]
        view = view_of.get(bench, "layout" if bench == "strumdac_amp" else "")
        if not any(cells):
            cells = ["not built"] + [""] * (len(corners) - 1)
            view = ""
        rows.append([f"{name} (stretch)" if stretch else name, bound, *cells, unit, view])
    return header, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/strumdac.toml")
    parser.add_argument("--rst", action="store_true")
    parser.add_argument("values", nargs="?", default="build/signoff/strumdac/spec/values.csv")
    args = parser.parse_args()
    header, rows = table(load(args.config), args.values)
    if args.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for row in [header] + rows:
            print("\n".join(f"   {'*' if k == 0 else ' '} - {cell}".rstrip() for k, cell in enumerate(row)))
        return
    print("| " + " | ".join(header) + " |")
    print("|---" * len(header) + "|")
    for row in rows:
        print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()
