#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_shares.py  Each device's share of the input-referred noise
# ---------------------------------------------------------------------------
"""Report the devices that carry most of the input-referred noise power.

The input is ngspice's `print all` of a noise2 plot made with a summary point,
with lines `inoise_total_<element> = value`. A device's total stands on the
line whose name ends in its model (MOS) or in nr1 (kit resistor); the lines
of its parts are skipped.
"""

import argparse
import os
import re
import sys

TOTAL = re.compile(r"^inoise_total\s*=\s*(\S+)\s*$")
ELEMENT = re.compile(r"^inoise_total_n\.(\S+)\.(nsg13_lv_[np]mos|nr1)\s*=\s*(\S+)\s*$")


def read_shares(path):
    """Return the total and a dict of device to noise power share (0 to 1)."""
    total = None
    powers = {}
    with open(path) as handle:
        for line in handle:
            match = TOTAL.match(line)
            if match:
                total = float(match.group(1))
                continue
            match = ELEMENT.match(line)
            if match:
                powers[match.group(1)] = float(match.group(3)) ** 2
    if total is None or total <= 0:
        raise ValueError(f"{path}: no positive inoise_total")
    if not powers:
        raise ValueError(f"{path}: no device contributions; run noise with a summary point")
    return total, {device: power / total ** 2 for device, power in powers.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="print-all output, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--top", type=int, default=10)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        total, shares = read_shares(path)
    except (OSError, ValueError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    print(f"input-referred noise {total * 1e6:.2f} uVrms; largest shares of its power:")
    for device, share in sorted(shares.items(), key=lambda item: -item[1])[: args.top]:
        print(f"  {device:32s} {100 * share:6.2f} %")
    print(f"  {'all devices listed':32s} {100 * sum(shares.values()):6.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
