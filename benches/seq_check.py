#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_check.py  Sequencer power-up and release checks
# ---------------------------------------------------------------------------
"""Count sequencer failures in a seq_power transient record.

A failure is a control that leaves its sleep value before its cycle or misses
its value after it, a switched flop that is not cleared while VDDL is up and
the synchroniser's second stage is low, or a synchroniser that releases after
the wrong number of gated edges. Each is counted once for each control and
release. The VDDL ramp and its droop at the switched clock's edges are
printed too.
"""

import argparse
import os
import sys

import numpy as np

from wrdata import read_columns

SWITCHED = ("load_start_done", "vb_start_done", "hold_open", "plate_cm_open", "plate_in_closed",
            "reset_released", "valid_on", "valid_off") + tuple(f"cycle_{bit}" for bit in range(11))
VECTORS = ("vdd", "en", "vddl", "clkc", "clk_switched", "clear_n", "bias_on", "fast_load", "fast_vb",
           "hold", "plate_cm", "plate_in", "reset", "valid") + SWITCHED

# Control: value asleep, value once awake before its cycle ("en" for EN), value after it, cycle
CONTROLS = {
    "bias_on":   (0, 1, None, None),
    "fast_load": (0, 1, 0,    6),
    "fast_vb":   (0, 1, 0,    7),
    "hold":      (1, 1, 0,    8),
    "plate_cm":  (1, 1, 0,    9),
    "plate_in":  (0, 0, 1,    10),
    "reset":     (1, 1, 0,    11),
    "valid":     (0, 0, 1,    43),
}

HIGH = 0.8
LOW = 0.2


def read_record(path):
    """Return a dict of time and every vector, each normalised to VDD's final value."""
    data = read_columns(path, 2 * len(VECTORS), minimum=4)
    for index in range(1, len(VECTORS)):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise ValueError(f"{path}: vector {VECTORS[index]} has its own time scale")
    supply = data[:, 1].max()
    if supply <= 0:
        raise ValueError(f"{path}: VDD never rises")
    record = {"time": data[:, 0], "supply": supply}
    for index, name in enumerate(VECTORS):
        record[name] = data[:, 2 * index + 1] / supply
    return record


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[indices], time[indices + 1]
    v0, v1 = value[indices], value[indices + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, stop=np.inf):
    inside = times[(times > start) & (times < stop)]
    return inside[0] if len(inside) else None


def holds(record, name, value, start, stop):
    """True when the vector sits at a logic value at every sample in [start, stop)."""
    time = record["time"]
    window = (time >= start) & (time < stop)
    samples = record[name][window]
    if value:
        return bool(np.all(samples > HIGH))
    return bool(np.all(samples < LOW))


def releases(record, start):
    """(rise, fall) times of EN after start; fall is the record's end if EN stays high."""
    time = record["time"]
    rises = crossings(time, record["en"], 0.5)
    falls = crossings(time, record["en"], 0.5, rising=False)
    pairs = []
    for rise in rises[rises > start]:
        fall = first_after(falls, rise)
        pairs.append((rise, fall if fall is not None else time[-1]))
    return pairs


def check(record, settle=20e-9, period=500e-9, release=True):
    """Return (failure messages, worst VDDL ramp in s or None, worst droop in V).

    A record with release False is a power-up with EN low throughout.
    """
    time = record["time"]
    end = time[-1]
    failures = []
    up = crossings(time, record["vdd"], 0.95)
    if record["vdd"][0] > 0.95:
        powered = time[0]
    elif len(up):
        powered = up[0]
    else:
        raise ValueError("VDD never reaches 95 % of its final value")
    if record["en"][time <= powered].max() > LOW:
        raise ValueError("EN is not low while VDD ramps")

    edges = crossings(time, record["clkc"], 0.5)
    clears = crossings(time, record["clear_n"], 0.5)
    vddl_up = crossings(time, record["vddl"], 0.9)
    vddl_ready = crossings(time, record["vddl"], 0.95)
    pairs = releases(record, powered)
    if not pairs and release:
        raise ValueError("EN never rises after power-up")

    # Asleep: from power-up and after each fall, until the next release
    sleeps = [(powered, pairs[0][0] if pairs else end)]
    sleeps += [(fall, pairs[index + 1][0] if index + 1 < len(pairs) else end)
               for index, (_, fall) in enumerate(pairs)]
    for number, (start, stop) in enumerate(sleeps):
        begin = start + settle if number else start
        for name, (asleep, _, _, _) in CONTROLS.items():
            if not holds(record, name, asleep, begin, stop):
                failures.append(f"asleep {number}: {name} leaves {asleep}")
        if not holds(record, "clkc", 0, start + period / 2 + settle if number else start, stop):
            failures.append(f"asleep {number}: clkc runs")

    ramps = []
    for number, (rise, fall) in enumerate(pairs, 1):
        where = f"release {number}"
        clear = first_after(clears, rise, fall)
        gated = edges[(edges > rise) & (edges < fall)]
        cycle_zero = None
        if clear is not None:
            count = int(np.sum(gated <= clear))
            if count not in (2, 3):
                failures.append(f"{where}: clear_n released after {count} gated edges")
            if count:
                cycle_zero = int(np.nonzero(gated <= clear)[0][-1])
        elif fall - rise > 3 * period:
            failures.append(f"{where}: clear_n never released")

        # Controls against their cycles
        for name, (_, awake, after, cycle) in CONTROLS.items():
            action = fall
            if cycle is not None and cycle_zero is not None and cycle_zero + cycle < len(gated):
                action = gated[cycle_zero + cycle]
            if not holds(record, name, awake, rise + settle, action):
                failures.append(f"{where}: {name} leaves {awake} before cycle {cycle}")
            if action < fall and not holds(record, name, after, action + settle, fall):
                failures.append(f"{where}: {name} not {after} after cycle {cycle}")

        # Switched flops cleared once VDDL is up, which it may still be from
        # a short sleep
        ready = rise if np.interp(rise, time, record["vddl"]) > 0.9 else first_after(vddl_up, rise, fall)
        if ready is None and clear is not None:
            failures.append(f"{where}: clear_n released before VDDL is up")
        if ready is not None:
            stop = clear if clear is not None else fall
            for name in SWITCHED:
                if ready < stop and not holds(record, name, 0, ready, stop):
                    failures.append(f"{where}: switched flop {name} not cleared")
        full = first_after(vddl_ready, rise, fall)
        if full is not None:
            ramps.append(full - rise)

    # Droop at every switched clock edge once VDDL is up
    droops = [0.0]
    for rising in (True, False):
        for edge in crossings(time, record["clk_switched"], 0.5, rising):
            before = time < edge - 2e-9
            if not np.any(before):
                continue
            base = record["vddl"][before][-1]
            window = (time >= edge - 2e-9) & (time <= edge + 50e-9)
            if base > 0.9 and np.any(window):
                droops.append(base - record["vddl"][window].min())
    ramp = max(ramps) if ramps else None
    return failures, ramp, max(droops) * record["supply"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--power-up", help="record of VDD ramping with EN low, checked asleep throughout")
    parser.add_argument("--settle", type=float, default=20e-9, help="time allowed after an edge, s")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        failures, ramp, droop = check(read_record(os.path.join(folder, args.record)), args.settle)
        if args.power_up:
            record = read_record(os.path.join(folder, args.power_up))
            if not record["vdd"][0] < 0.05:
                raise ValueError(f"{args.power_up}: VDD does not ramp from 0")
            if len(releases(record, record["time"][0])):
                raise ValueError(f"{args.power_up}: EN rises during the power-up")
            failures += [f"power-up: {message}" for message in check(record, args.settle, release=False)[0]]
    except (OSError, ValueError) as error:
        print(f"seq_check: {error}", file=sys.stderr)
        return 1
    for message in failures:
        print(f"seq_check: {message}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    if ramp is None:
        print("seq_check: VDDL never reached 95 % during a release", file=sys.stderr)
    else:
        print(f"vddl_ramp_ns = {ramp * 1e9:.1f}")
    print(f"vddl_droop_mv = {droop * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
