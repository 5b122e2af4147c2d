"""Join the parallel fingers of an extracted netlist into one kit device each.

A finger group becomes one instance of the summed width with nf fingers, so the kit's
mismatch term, which is sized by l x w x mult of the instance, gives it one draw for its
whole area. Copies under m= would share the draw of a single finger.

ngspice picks the model bin by the total width unless wnflag is set, which the hsa behaviour
that signoff runs under does; without it a joined finger of 3 um took the bin for 9 um and
20 % more current. The kit's corner shift of the threshold still reads the total width, which
moved the amplifier's output by 0.15 mV at the slow corner, so only the selector, too large to
run finger by finger, is joined.
"""

import argparse
import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(ValueError):
    pass


def parse_device(line, number):
    words = line.split()
    if not any(DEVICE.match(word) for word in words):
        return None
    if len(words) < 6 or not DEVICE.match(words[5]) or any("=" in word for word in words[1:6]):
        raise NetlistError(f"line {number}: not d g s b model: {line.strip()}")
    values = {}
    for param in words[6:]:
        name, equals, text = param.partition("=")
        name = name.lower()
        if not equals:
            raise NetlistError(f"line {number}: bad parameter {param}")
        if name in ("m", "nf", "mult"):
            raise NetlistError(f"line {number}: already merged ({name}=): {line.strip()}")
        try:
            values[name] = float(text)
        except ValueError:
            raise NetlistError(f"line {number}: bad value {param}") from None
    missing = [name for name in GEOMETRY if name not in values]
    if missing:
        raise NetlistError(f"line {number}: no {', '.join(missing)}: {line.strip()}")
    drain, gate, source, bulk, model = words[1:6]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": model, "values": values}


def group_key(device):
    values = device["values"]
    return (device["model"], device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])), values["w"], values["l"])


def join(fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    area = {"ad": 0.0, "as": 0.0}
    perimeter = {"pd": 0.0, "ps": 0.0}
    for finger in fingers:
        values = finger["values"]
        flipped = drain != source and finger["drain"] != drain
        area["as" if flipped else "ad"] += values["ad"]
        area["ad" if flipped else "as"] += values["as"]
        perimeter["ps" if flipped else "pd"] += values["pd"]
        perimeter["pd" if flipped else "ps"] += values["ps"]
    count = len(fingers)
    width = first["values"]["w"] * count
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']}"
            f" ad={area['ad']:.6g} pd={perimeter['pd']:.6g} as={area['as']:.6g}"
            f" ps={perimeter['ps']:.6g} w={width:.6g} l={first['values']['l']:.6g} nf={count}\n")


def merge(lines):
    groups = OrderedDict()
    slots = []
    device = None
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if device is not None:
                raise NetlistError(f"line {number}: a device continues on a second line")
            slots.append(line)
            continue
        device = parse_device(line, number) if line[:1] in "Xx" else None
        if device is None:
            slots.append(line)
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append((device, line))
    merged = []
    for slot in slots:
        if isinstance(slot, str):
            merged.append(slot)
            continue
        members = groups[slot]
        if len(members) == 1:
            merged.append(members[0][1])
        else:
            merged.append(join([device for device, _ in members]))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", help="default: rewrite the netlist in place")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; fail on a kit mosfet under m=, nf= or mult=")
    args = parser.parse_args(argv)

    with open(args.netlist) as handle:
        lines = handle.readlines()
    try:
        merged = merge(lines)
    except NetlistError as error:
        sys.exit(f"{args.netlist}: {error}")

    if args.check:
        count = sum(1 for line in lines
                    if line[:1] in "Xx" and any(DEVICE.match(word) for word in line.split()))
        print(f"{args.netlist}: {count} kit mosfets, none under m=, nf= or mult=")
        return

    with open(args.output or args.netlist, "w") as handle:
        handle.writelines(merged)
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in merged if line[:1] in "Xx")
    print(f"{args.netlist}: {before} instances, {after} after joining fingers")


if __name__ == "__main__":
    main()
