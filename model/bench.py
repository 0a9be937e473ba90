#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py  The model bench: parameters, model runs and whole-macro DC runs
# ---------------------------------------------------------------------------
"""Model and agreement benches of signoff/wisp.toml, each run once at each corner.

Both extract the model's parameters from the block decks through signoff's
header and netlist (the extracted integ1 among them); benches share no
results, so each makes its own block runs.

model runs the model for 2^16 clocks with a -6 dBFS 2 kHz sine and prints its
SNDR and largest states. It carries the sndr rows and the planted Rdeg fault,
so it stays short.

agreement runs the whole macro, its switched logic event-driven, at -200, 0
and +200 mV DC beside the block decks. The model runs the same three inputs,
and both bitstream means are state-corrected over the same window: 64 clocks
from the first edge after VALID, which is VALID_ON - RESET_RELEASE clocks
after the integrators are released (rtl/seq_switched.sv). Nothing is fitted
to the whole-macro runs.
"""

import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

from benches.cputime import cpu_seconds  # noqa: E402
from benches.bitmean import corrected_mean, read_record, window  # noqa: E402
from benches.wake import FAILED, inline, spiceinit  # noqa: E402
from model import extract, modulator, parameters, spectrum  # noqa: E402

INPUTS = {"m200": -0.2, "zero": 0.0, "p200": 0.2}
WINDOW = 64
SINE_DBFS = -6.0
SINE_HZ = 2e3
CLOCKS = 2 ** 16
BAND = 8e3
SEED = 1
DC_DECK = os.path.join(ROOT, "benches", "mod_dc.sp")
SEQUENCER = os.path.join(ROOT, "rtl", "seq_switched.sv")


def release_to_valid(path=SEQUENCER):
    """Clocks from the integrators' release to VALID, from the RTL's constants."""
    text = open(path).read()
    values = {}
    for name in ("RESET_RELEASE", "VALID_ON"):
        match = re.search(rf"localparam\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ValueError(f"{path}: no localparam {name}")
        values[name] = int(match.group(1))
    clocks = values["VALID_ON"] - values["RESET_RELEASE"]
    if clocks <= 0:
        raise ValueError(f"{path}: VALID_ON is not after RESET_RELEASE")
    return clocks


def dc_deck(vin, header, netlist):
    """benches/mod_dc.sp with the corner's header and netlist and its input set."""
    lines = inline(DC_DECK, ROOT).splitlines()
    body, found = [], 0
    for line in lines[1:]:
        if re.match(r"\s*\.param\s+vin_dc\s*=", line, re.IGNORECASE):
            line, found = f".param vin_dc   = {vin}", found + 1
        body.append(line)
    if found != 1:
        raise ValueError(f"{DC_DECK}: {found} lines set vin_dc, not one")
    title = f"* model bench: whole macro at {vin * 1e3:+.0f} mV DC, written by model/bench.py"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def start_dc_runs(folder, header, netlist):
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    runs = {}
    for name, vin in INPUTS.items():
        run_folder = os.path.join(folder, f"dc_{name}")
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, "deck.sp"), "w") as handle:
            handle.write(dc_deck(vin, header, netlist))
        with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")))
        log = open(os.path.join(run_folder, "run.log"), "w")
        environment_here = dict(environment, SPICE_USERINIT_DIR=run_folder)
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_folder, env=environment_here,
                                   stdout=log, stderr=subprocess.STDOUT)
        runs[name] = (process, log, run_folder)
    return runs


def finish_dc_runs(runs, threshold):
    """Transistor state-corrected means, refusing a run that failed."""
    means, cpu = {}, 0.0
    for name, (process, log, run_folder) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        log.close()
        cpu += usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            raise RuntimeError(f"dc_{name}: ngspice ended with {code}; see {log.name}")
        for line in open(log.name).read().splitlines():
            if FAILED.search(line):
                raise RuntimeError(f"dc_{name}: {line.strip()}; see {log.name}")
        bits, states = window(read_record(os.path.join(run_folder, "bits.txt")), WINDOW, 10e-9, threshold)
        means[name] = corrected_mean(bits, states)[0]
    return means, cpu


def sine_figures(values):
    """SNDR and largest states of the -6 dBFS sine run, and its bitstream."""
    amplitude = values["full_scale"] * 10 ** (SINE_DBFS / 20)
    sine = modulator.simulate(values, CLOCKS, amplitude=amplitude, frequency=SINE_HZ, seed=SEED)
    figures = {
        "sndr_db": spectrum.sndr_db(sine.bits, 1 / values["period"], BAND, SINE_HZ),
        "x1_max_units": sine.x1_peak / sine.unit1,
        "x2_max_units": sine.x2_peak / sine.unit2,
        "x1_max_mv": sine.x1_peak * 1e3,
        "x2_max_mv": sine.x2_peak * 1e3,
    }
    return figures, sine.bits


def model_means(values, start):
    """State-corrected mean of each DC input over the transistors' window."""
    means = {}
    for name, vin in INPUTS.items():
        result = modulator.simulate(values, start + WINDOW, dc=vin, seed=SEED)
        means[name] = corrected_mean(result.bits[start:], result.x1[start:])[0]
    return means


def worst_error(model_means, transistor_means):
    """The input with the largest |model - transistors| mean, and that error."""
    if set(model_means) != set(transistor_means) or not model_means:
        raise ValueError("the model and the transistors ran different inputs")
    errors = {name: abs(model_means[name] - transistor_means[name]) for name in model_means}
    name = max(errors, key=errors.get)
    return name, errors[name]


def extract_parameters(folder):
    # One block run at a time, because sign-off runs the other corners'
    # benches on the same cores.
    status = extract.main(["--folder", os.path.join(folder, "extract"), "--jobs", "1"])
    if status != 0:
        raise RuntimeError("the parameter extraction failed")
    return parameters.load(os.path.join(folder, "extract", "params.json"))


def run_model(folder):
    values = extract_parameters(folder)
    figures, bits = sine_figures(values)
    with open(os.path.join(folder, "bits_sine.txt"), "w") as handle:
        handle.writelines(f"{int(bit):+d}\n" for bit in bits)
    return [(name, f"{value:.4f}") for name, value in figures.items()]


def run_agreement(folder, header, netlist, vdd):
    start = release_to_valid()
    runs = start_dc_runs(folder, header, netlist)
    try:
        values = extract_parameters(folder)
    finally:
        means, dc_cpu = finish_dc_runs(runs, vdd / 2)
    predicted = model_means(values, start)
    worst, worst_err = worst_error(predicted, means)
    lines = []
    for name in INPUTS:
        lines.append((f"mean_tr_{name}", f"{means[name]:.5f}"))
        lines.append((f"mean_model_{name}", f"{predicted[name]:.5f}"))
    lines.append(("mean_err_max", f"{worst_err:.5f}"))
    lines.append(("dc_runs_cpu_s", f"{dc_cpu:.0f}"))
    print(f"worst input: {worst}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "agreement"):
        print("usage: bench.py model|agreement", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"{argv[0]} bench: {missing} is not set; run the bench with signoff", file=sys.stderr)
        return 1
    started = time.time()
    try:
        if argv[0] == "model":
            lines = run_model(folder)
        else:
            lines = run_agreement(folder, header, netlist, vdd)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"{argv[0]} bench: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"bench_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
