#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wake_plot.py  Wake-up waveforms of the first integrator
# ---------------------------------------------------------------------------
"""Plot X1's common mode, the load currents and VCTRL from the wake bench."""

import argparse
import os
import sys

import numpy as np

from wrdata import read_columns

# wrdata writes a time column before each of the five vectors
VECTORS = ("x1_cm", "vcm", "fixed", "control", "vctrl")


def read_wake(path):
    data = read_columns(path, 2 * len(VECTORS))
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: time columns differ")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


def plot(time, traces, release, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    after = (time - release) * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(5.5, 5.0), dpi=90)
    axes[0].plot(after, traces["x1_cm"], label="X1 common mode")
    axes[0].plot(after, traces["vcm"], "--", label="VCM")
    axes[0].set_ylabel("V")
    axes[1].plot(after, traces["fixed"] * 1e6, label="fixed loads")
    axes[1].plot(after, traces["control"] * 1e6, label="controlled loads")
    axes[1].set_ylabel("uA")
    axes[2].plot(after, traces["vctrl"], label="VCTRL")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time after release (us)")
    for axis in axes:
        axis.axvline(10, color="grey", linewidth=0.8)
        axis.legend(loc="lower right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_xlim(0, after[-1])
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="wake.txt from the wake bench, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--release", type=float, default=1e-6, help="EN rising edge in s")
    parser.add_argument("--png", required=True, help="relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, traces = read_wake(os.path.join(folder, args.record))
    except (OSError, ValueError) as error:
        print(f"wake_plot: {error}", file=sys.stderr)
        return 1
    plot(time, traces, args.release, os.path.join(folder, args.png))
    return 0


if __name__ == "__main__":
    sys.exit(main())
