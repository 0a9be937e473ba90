#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------
"""Magic writes every finger of a MOS as its own device. Fingers with the same
nets and the same sizes and junctions become one device with m, and dummies
with all four terminals on one net are dropped. Both steps leave the circuit
electrically as it was, and every other line is copied unchanged. A merged
device draws one mismatch sample, whose spread the kit scales by m."""
import argparse
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def oriented(drain, source, params):
    """Drain and source in name order, each junction kept with its own node."""
    if drain <= source:
        return drain, source, params
    swapped = []
    for word in params:
        key, value = word.split("=", 1)
        swapped.append(f"{SWAPPED.get(key.lower(), key)}={value}")
    return source, drain, swapped


def merge(lines):
    devices = OrderedDict()
    out, dropped = [], 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Xx" or not any(m in words for m in MOS_MODELS):
            out.append(line)
            continue
        if len(words) < 6 or words[5] not in MOS_MODELS:
            raise ValueError(f"line {number}: a MOS line must read NAME D G S B MODEL ...: {line.strip()}")
        name, drain, gate, source, bulk, model = words[:6]
        params = words[6:]
        if any("=" not in word for word in params):
            raise ValueError(f"line {number}: unnamed parameter in {line.strip()}")
        if any(word.lower().startswith("m=") for word in params):
            raise ValueError(f"line {number}: a device with m already set: {line.strip()}")
        if drain == gate == source == bulk:
            dropped += 1
            continue
        first, second, junctions = oriented(drain, source, params)
        key = (model, first, second, gate, bulk, tuple(sorted(junctions)))
        if key in devices:
            devices[key][1] += 1
        else:
            devices[key] = [(name, drain, gate, source, bulk, model, params), 1]
            out.append(key)
    text = []
    for item in out:
        if isinstance(item, tuple):
            (name, drain, gate, source, bulk, model, params), count = devices[item]
            extra = [f"m={count}"] if count > 1 else []
            text.append(" ".join([name, drain, gate, source, bulk, model] + params + extra) + "\n")
        else:
            text.append(item)
    return text, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        lines = open(args.netlist).readlines()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if any(line.startswith("+") for line in lines):
        print("merge_fingers: continuation lines are not read", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge_fingers: no subcircuit in {args.netlist}", file=sys.stderr)
        return 1
    try:
        text, dropped = merge(lines)
    except ValueError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if any(m in line.split() for m in MOS_MODELS))
    after = sum(1 for line in text if any(m in line.split() for m in MOS_MODELS))
    with open(args.output, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {args.netlist}\n")
        handle.writelines(text)
    print(f"merge_fingers: {before} MOS to {after}, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
