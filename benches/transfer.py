#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transfer.py  Large-signal error of a transconductor's transfer
# ---------------------------------------------------------------------------
"""Print the Gm1 transfer error at both ends of full scale.

The record is an ngspice wrdata file of two vectors, the differential input
and the differential output current, both against time. The small-signal
slope is fitted over |v| <= --small, and the error at +full and -full scale
is the output's departure from that line, as a share of the line's value.
Samples before --after are left out, so that the fit sees no start-up.
"""

import argparse
import os
import sys

import numpy as np

from wrdata import read_columns


def read_record(path, until=None, after=None):
    data = read_columns(path, 4, minimum=8)
    if after is not None and until is not None and after >= until:
        raise ValueError(f"window from {after} s to {until} s is empty")
    if after is not None:
        data = data[data[:, 0] >= after]
    if until is not None:
        data = data[data[:, 0] <= until]
    if len(data) < 8:
        raise ValueError(f"{path}: fewer than 8 samples between {after} s and {until} s")
    return data[:, 1], data[:, 3]


def full_scale_errors(vin, iout, full, small):
    """Return the percentage errors at +full and -full scale."""
    inner = np.abs(vin) <= small
    if np.count_nonzero(inner) < 4:
        raise ValueError("too few samples in the small-signal range")
    slope, offset = np.polyfit(vin[inner], iout[inner], 1)
    if slope == 0:
        raise ValueError("zero small-signal slope")
    errors = []
    for end in (full, -full):
        near = np.abs(vin - end) <= 0.005 * full
        if not np.any(near):
            raise ValueError(f"the record never reaches {end:+.3f} V")
        departure = iout[near] - offset - slope * vin[near]
        errors.append(100 * np.mean(departure) / (slope * end))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--full", type=float, default=0.4, help="full-scale differential input, V")
    parser.add_argument("--small", type=float, default=0.1, help="small-signal range, V")
    parser.add_argument("--after", type=float, help="use the record from this time on, s")
    parser.add_argument("--until", type=float, help="use the record up to this time, s")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        vin, iout = read_record(path, args.until, args.after)
        errors = full_scale_errors(vin, iout, args.full, args.small)
    except (OSError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    for value in errors:
        print(f"gm1_fs_err_pct = {abs(value):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
