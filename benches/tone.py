#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tone.py  Fitted input tone of a whole-macro bitstream
# ---------------------------------------------------------------------------
"""Print the applied tone's amplitude in a bitstream against the applied one.

The record is the wrdata file of the whole-macro decks (DOUT, X1, VALID and
the clock). The bits of a whole number of tone periods after VALID are fitted
by least squares with a sine and a cosine at the tone's frequency, whose phase
is zero where the input sine starts, and an offset. tone_gain is the in-phase
amplitude over the applied amplitude in full-scale units, so 1 is ideal and a
swapped sign reads -1.
"""

import argparse
import os
import sys

import numpy as np

from bitmean import instants_after_valid, read_record, rising_edges


def fit_tone(times, bits, frequency, start):
    """In-phase amplitude, quadrature amplitude and offset of bits at times."""
    angle = 2 * np.pi * frequency * (np.asarray(times) - start)
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(design, np.asarray(bits, dtype=float), rcond=None)
    return in_phase, quadrature, offset


def tone_window(record, frequency, clock_hz, before, threshold):
    """Bits and their instants over the whole tone periods after VALID."""
    per_period = clock_hz / frequency
    if abs(per_period - round(per_period)) > 1e-9 or per_period < 4:
        raise ValueError(f"{clock_hz:g} Hz is not a whole multiple of {frequency:g} Hz")
    per_period = int(round(per_period))
    valid_edges = rising_edges(record["time"], record["valid"], threshold)
    if len(valid_edges) == 0:
        raise ValueError("VALID never rises")
    clock_edges = rising_edges(record["time"], record["clock"], threshold)
    periods = (np.sum(clock_edges > valid_edges[0]) - 1) // per_period
    if periods < 1:
        raise ValueError(f"less than one tone period of {per_period} clocks after VALID")
    instants = instants_after_valid(record, periods * per_period, before, threshold)
    dout = np.interp(instants[1:], record["time"], record["dout"])
    return instants[1:], np.where(dout > threshold, 1.0, -1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--hz", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--amplitude", type=float, required=True, help="applied differential peak, V")
    parser.add_argument("--full", type=float, default=0.4, help="full scale, V differential")
    parser.add_argument("--start", type=float, required=True, help="time at which the input sine starts, s")
    parser.add_argument("--clock", type=float, default=2e6, help="clock frequency, Hz")
    parser.add_argument("--before", type=float, default=10e-9, help="sampling time before each edge, s")
    parser.add_argument("--threshold", type=float, help="logic threshold, V (default SIGNOFF_VDD / 2)")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        threshold = args.threshold
        if threshold is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise ValueError("no --threshold and no SIGNOFF_VDD")
            threshold = float(os.environ["SIGNOFF_VDD"]) / 2
        if args.amplitude <= 0 or args.full <= 0:
            raise ValueError("amplitude and full scale must be positive")
        times, bits = tone_window(read_record(path), args.hz, args.clock, args.before, threshold)
        in_phase, quadrature, offset = fit_tone(times, bits, args.hz, args.start)
    except (OSError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    expected = args.amplitude / args.full
    print(f"tone_clocks = {len(bits)}")
    print(f"tone_amplitude = {np.hypot(in_phase, quadrature):.5f}")
    print(f"tone_gain = {in_phase / expected:.5f}")
    print(f"tone_phase_deg = {np.degrees(np.arctan2(quadrature, in_phase)):.3f}")
    print(f"tone_offset = {offset:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
