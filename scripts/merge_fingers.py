"""Parallel fingers of an extracted netlist merged into one device each."""

import argparse
import re
import sys
from pathlib import Path

AREAS = {"ad": "d", "as": "s", "pd": "d", "ps": "s"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    """The netlist cannot be read."""


def value(text):
    match = NUMBER.match(text)
    if not match or match[2].lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def merge(lines):
    """The subcircuit with each group of equal MOS fingers on the same nets as one device."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    # group the MOS fingers by model, gate, bulk, length, finger width and the set of their other nets
    groups, order, kept = {}, [], []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "xX" or not fields[5:6] or not fields[5].startswith("sg13_"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "w" not in params or "l" not in params:
            raise NetlistError(f"device without w and l: {line.strip()}")
        key = (model, gate, bulk, params["l"], params["w"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append((key, len(kept)))
            kept.append(None)
        groups[key].append((drain, source, params))

    # sum the widths and each terminal's junction areas
    merged = []
    for number, (key, _) in enumerate(order):
        model, gate, bulk, length, width, _ = key
        fingers = groups[key]
        drain, source = fingers[0][0], fingers[0][1]
        totals = {name: 0.0 for name in AREAS}
        for one_drain, one_source, params in fingers:
            nets = {"d": one_drain, "s": one_source}
            for name, side in AREAS.items():
                if name not in params:
                    continue
                share = value(params[name])
                if drain == source:
                    totals[name[0] + "d"] += share / 2
                    totals[name[0] + "s"] += share / 2
                else:
                    totals[name[0] + ("d" if nets[side] == drain else "s")] += share
        count = len(fingers)
        extra = " ".join(f"{name}={totals[name]:.6g}" for name in AREAS if any(name in one[2] for one in fingers))
        merged.append(f"XM{number} {drain} {gate} {source} {bulk} {model} w={value(width) * count:.6g} l={length} "
                      f"ng={count} {extra} pre_layout=0\n")
    slots = iter(merged)
    return [line if line is not None else next(slots) for line in kept], sum(map(len, groups.values())), len(groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise NetlistError(f"no netlist at {path}")
        lines, fingers, devices = merge(path.read_text().splitlines(keepends=True))
    except (NetlistError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(f"* merged by scripts/merge_fingers.py from {path.name}\n" + "".join(lines))
    print(f"merge_fingers: {fingers} fingers into {devices} devices, written to {args.output}")


if __name__ == "__main__":
    main()
