#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bitmean.py  State-corrected bitstream mean of a transient record
# ---------------------------------------------------------------------------
"""Print the bitstream mean over a window of clocks after VALID.

The record is an ngspice wrdata file of four vectors: DOUT, the first
integrator's differential output, VALID and the clock. Each cycle's bit and
integrator state are sampled just before the next rising clock edge. The
integrator moves by (u - y) V_unit in a cycle, so a regression of the state
steps on the bits gives V_unit, and the mean is (sum(y) + dV / V_unit) / N.
A bitstream that never toggles has the mean of its bit.
"""

import argparse
import os
import sys

import numpy as np

from wrdata import read_columns

VECTORS = ("dout", "x1", "valid", "clock")


def read_record(path):
    """Return a dict of time and the four vectors from a wrdata file."""
    data = read_columns(path, 2 * len(VECTORS), minimum=4)
    record = {"time": data[:, 0]}
    for index, name in enumerate(VECTORS):
        record[name] = data[:, 2 * index + 1]
    return record


def rising_edges(time, value, threshold):
    above = value > threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def corrected_mean(bits, states):
    """Mean of bits (+1/-1) corrected by the state change over the window.

    states has one more sample than bits: states[n] is taken at the start of
    cycle n and states[n + 1] at its end.
    """
    bits = np.asarray(bits, dtype=float)
    states = np.asarray(states, dtype=float)
    if len(states) != len(bits) + 1:
        raise ValueError("need one more state sample than bits")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits must be +1 or -1")

    # A loop that has run away gives a constant bitstream, whose mean is its
    # bit; with no toggle there is no V_unit and no correction.
    if np.all(bits == bits[0]):
        return bits[0], float("nan"), bits[0]

    # steps = u V_unit - V_unit y, fitted by least squares
    steps = np.diff(states)
    design = np.column_stack([np.ones_like(bits), -bits])
    (offset, unit), *_ = np.linalg.lstsq(design, steps, rcond=None)
    if unit <= 0:
        raise ValueError(f"V_unit from the regression is {unit:.3g}, not positive")
    mean = (bits.sum() + (states[-1] - states[0]) / unit) / len(bits)
    return mean, unit, bits.mean()


def instants_after_valid(record, count, before, threshold):
    """Sampling instants, `before` ahead of the first count + 1 clock edges
    after VALID rises."""
    valid_edges = rising_edges(record["time"], record["valid"], threshold)
    if len(valid_edges) == 0:
        raise ValueError("VALID never rises")
    clock_edges = rising_edges(record["time"], record["clock"], threshold)
    clock_edges = clock_edges[clock_edges > valid_edges[0]]
    if len(clock_edges) < count + 1:
        raise ValueError(f"only {len(clock_edges)} clock edges after VALID, {count + 1} needed")
    return clock_edges[: count + 1] - before


def window(record, count, before, threshold):
    instants = instants_after_valid(record, count, before, threshold)
    dout = np.interp(instants, record["time"], record["dout"])
    states = np.interp(instants, record["time"], record["x1"])
    bits = np.where(dout[1:] > threshold, 1.0, -1.0)
    return bits, states


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--count", type=int, default=64, help="clocks in the window")
    parser.add_argument("--before", type=float, default=10e-9, help="sampling time before each edge, s")
    parser.add_argument("--threshold", type=float, help="logic threshold, V (default SIGNOFF_VDD / 2)")
    parser.add_argument("--bits", help="also write the window's bits, one +1 or -1 a line, to this file")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        threshold = args.threshold
        if threshold is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise ValueError("no --threshold and no SIGNOFF_VDD")
            threshold = float(os.environ["SIGNOFF_VDD"]) / 2
        if args.count < 2:
            raise ValueError("count must be 2 or more")
        bits, states = window(read_record(path), args.count, args.before, threshold)
        mean, unit, raw = corrected_mean(bits, states)
        if args.bits:
            with open(args.bits, "w") as handle:
                handle.writelines(f"{int(bit):+d}\n" for bit in bits)
    except (OSError, ValueError) as error:
        print(f"bitmean: {error}", file=sys.stderr)
        return 1
    print(f"mean = {mean:.5f}")
    print(f"raw_mean = {raw:.5f}")
    if np.isnan(unit):
        print("bitmean: the bitstream does not toggle; the mean is uncorrected", file=sys.stderr)
    else:
        print(f"v_unit_mv = {unit * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
