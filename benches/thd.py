#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py  Coherent-FFT THD of a transient record
# ---------------------------------------------------------------------------
"""Print thd_dbc for the last whole periods of a two-column wrdata record.

The record is resampled on a uniform grid of whole periods, so the FFT is
coherent and needs no window. Harmonics 2 to 9 are summed.
"""

import argparse
import math
import os
import sys

import numpy as np

from wrdata import read_columns

POINTS_PER_PERIOD = 1024
HARMONICS = range(2, 10)


def read_record(path):
    """Return (time, value) from an ngspice wrdata file with one vector."""
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


def thd_dbc(time, value, f0, periods):
    span = periods / f0
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-12 * span:
        raise ValueError(f"record covers {time[-1] - time[0]:.4g} s, fewer than {periods} periods")

    # Whole periods only, with the end point left out
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * span / (periods * POINTS_PER_PERIOD)
    inside = time >= start - span / POINTS_PER_PERIOD
    if np.count_nonzero(inside) < 8 * periods:
        raise ValueError("too few samples in the analysed periods")
    samples = np.interp(grid, time, value)

    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / len(samples)
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental")
    harmonic_power = sum(spectrum[k * periods] ** 2 for k in HARMONICS if k * periods < len(spectrum))
    return 10 * math.log10(max(harmonic_power, 1e-300) / fundamental ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        if args.f0 <= 0 or args.periods < 1:
            raise ValueError("f0 and periods must be positive")
        time, value = read_record(path)
        result = thd_dbc(time, value, args.f0, args.periods)
    except (OSError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
