#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  Model runs with a sine and a DC input at one corner
# ---------------------------------------------------------------------------
"""Run the behavioural model and print SNDR, states and the bitstream mean."""

import argparse
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from benches.bitmean import corrected_mean  # noqa: E402
from model import modulator, parameters, spectrum  # noqa: E402

BAND = 8e3


def sine_run(values, args):
    full_scale = values["full_scale"]
    amplitude = full_scale * 10 ** (args.sine / 20)
    result = modulator.simulate(values, args.clocks, amplitude=amplitude, frequency=args.frequency,
                                seed=args.seed, noise=not args.no_noise)
    rate = 1 / values["period"]
    figures = {
        "sndr_db": spectrum.sndr_db(result.bits, rate, BAND, args.frequency),
        "sine_mean": float(result.bits.mean()),
        "x1_max_units": result.x1_peak / result.unit1,
        "x2_max_units": result.x2_peak / result.unit2,
        "x1_max_mv": result.x1_peak * 1e3,
        "x2_max_mv": result.x2_peak * 1e3,
    }
    return result, figures


def dc_run(values, args):
    result = modulator.simulate(values, args.clocks, dc=args.dc, seed=args.seed, noise=not args.no_noise)
    mean, _, raw = corrected_mean(result.bits, result.x1)
    figures = {
        "mean": float(mean),
        "raw_mean": float(raw),
        "ideal_mean": args.dc / values["full_scale"],
        "dc_x1_max_units": result.x1_peak / result.unit1,
        "dc_x2_max_units": result.x2_peak / result.unit2,
    }
    return result, figures


def write_bits(path, bits):
    with open(path, "w") as handle:
        handle.writelines(f"{int(bit):+d}\n" for bit in bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", help="corner whose parameter file is used")
    parser.add_argument("--params", help="parameter file (default build/model/params_CORNER.json)")
    parser.add_argument("--sine", type=float, default=-6.0, help="sine amplitude, dBFS")
    parser.add_argument("--frequency", type=float, default=2e3, help="sine frequency, Hz")
    parser.add_argument("--dc", type=float, help="also a run with this differential DC input, V")
    parser.add_argument("--clocks", type=int, default=2 ** 16)
    parser.add_argument("--seed", type=int, default=1, help="seed of the input noise")
    parser.add_argument("--no-noise", action="store_true", help="leave the input noise out")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model"), help="folder for the bitstreams")
    args = parser.parse_args(argv)

    path = args.params or os.path.join(ROOT, "build", "model", f"params_{args.corner}.json")
    try:
        values = parameters.load(path)
        if args.clocks < 1024:
            raise ValueError("clocks must be 1024 or more")
        os.makedirs(args.out, exist_ok=True)

        start = time.process_time()
        result, figures = sine_run(values, args)
        write_bits(os.path.join(args.out, f"bits_sine_{args.corner}.txt"), result.bits)
        if args.dc is not None:
            result, more = dc_run(values, args)
            figures.update(more)
            write_bits(os.path.join(args.out, f"bits_dc_{args.corner}.txt"), result.bits)
        figures["model_cpu_s"] = time.process_time() - start
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"corner = {args.corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"bitstreams: {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
