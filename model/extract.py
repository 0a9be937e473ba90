#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# extract.py  Model parameters from block simulations at one corner
# ---------------------------------------------------------------------------
"""Run the block decks at one corner and write the model's parameter file."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from wake import FAILED, spiceinit  # noqa: E402
from wrdata import read_columns  # noqa: E402

CELLS = ("bias", "integ1", "integ2", "comparator")
LIMITS = os.path.join(ROOT, "signoff", "wisp.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "wisp.toml")
NOISE_BENCH = os.path.join(ROOT, "benches", "gm1_noise.sp")

PERIOD = 500e-9
FULL_SCALE = 0.4
NOISE_BAND = (100.0, 8000.0)
GM1_ORDER = 5
GM2_ORDER = 5
GM2_RANGE = 0.3
X1_SWING = 0.25
X2_SWING = 0.2

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
KIT_LIBRARIES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
                 ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"),
                 ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{process}"))


# ---------------------------------------------------------------------------
# Corner header and netlist
# ---------------------------------------------------------------------------

def corner_table(name):
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in corners)
    raise ValueError(f"no corner {name} in {LIMITS} (known: {known})")


def write_header(path, corner, kit):
    """Header as signoff writes it for a command bench, for runs outside signoff."""
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    fields = {"process": corner["process"], "res": corner.get("res", "typ"),
              "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    lines = [f"* {corner['name']}"]
    for library, section in KIT_LIBRARIES:
        lines.append(f".lib {os.path.join(models, library)} {section.format(**fields)}")
    lines += [f".include {os.path.join(models, 'sg13g2_bondpad.lib')}",
              f".option seed=1 {options}".rstrip(),
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_netlist(path):
    with open(path, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as source:
                handle.write(source.read() + "\n")


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def deck_text(source, header, netlist, params=None):
    """A deck with the corner's header and netlist in place of its own
    includes of cells, its other relative includes made absolute, and the
    given parameters set."""
    with open(source) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\S*cells/", line, re.IGNORECASE):
            continue
        match = re.match(r"(\s*\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(3)):
            line = match.group(1) + os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(source)),
                                                                  match.group(3)))
        body.append(line)
    settings = [f".param {name} = {value:.6g}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + settings + body) + "\n"


def vcm_of(printed):
    """The bias block's VCM as integ1_transfer printed it."""
    value = printed.get("integ1_transfer", {}).get("vcm")
    if value is None or not 0.2 < value < 0.8:
        raise ValueError(f"integ1_transfer printed no usable vcm ({value})")
    return value


def decks():
    names = ("integ1_transfer", "integ1_step", "integ2_transfer", "integ2_step", "comparator")
    table = {name: os.path.join(HERE, "decks", f"{name}.sp") for name in names}
    table["gm1_noise"] = NOISE_BENCH
    return table


def run_deck(name, source, folder, header, netlist, params=None):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(source, header, netlist, params))
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise RuntimeError(f"{name}: ngspice ended with {code}; see {name}.log")
    return read_log(name, folder), seconds


def read_log(name, folder):
    """Figures printed in a run's log, refusing a run that failed."""
    text = open(os.path.join(folder, f"{name}.log")).read()
    for line in text.splitlines():
        if FAILED.search(line):
            raise RuntimeError(f"{name}: {line.strip()}; see {name}.log")
    printed = {}
    for match in map(FIGURE.match, text.splitlines()):
        if match:
            try:
                printed[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return printed


# ---------------------------------------------------------------------------
# Figures from the records
# ---------------------------------------------------------------------------

def transfer_fit(x, y, order, span):
    """Polynomial coefficients, lowest order first, of y(x) over |x| <= span,
    and the worst residual."""
    inside = np.abs(x) <= span
    if np.count_nonzero(inside) < 4 * (order + 1):
        raise ValueError("too few transfer samples for the fit")
    coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], order)
    residual = y[inside] - np.polynomial.polynomial.polyval(x[inside], coefficients)
    return coefficients, float(np.max(np.abs(residual)))


def clock_slopes(time_points, value, start):
    """Slope in the middle of each clock from start on, with the sign of each."""
    slopes = []
    edge = start
    while edge + PERIOD <= time_points[-1]:
        inside = (time_points >= edge + 0.2 * PERIOD) & (time_points <= edge + 0.8 * PERIOD)
        if np.count_nonzero(inside) >= 4:
            slopes.append(np.polyfit(time_points[inside], value[inside], 1)[0])
        edge += PERIOD
    slopes = np.array(slopes)
    rising, falling = slopes[slopes > 0], slopes[slopes < 0]
    if len(rising) < 4 or len(falling) < 4:
        raise ValueError("the unit step record does not alternate")
    return float(np.mean(rising)), float(np.mean(falling))


def crossings(time_points, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1)."""
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if direction > 0 else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time_points[index], time_points[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def comparator_figures(path, vdd):
    data = read_columns(path, 8, minimum=100)
    t, vd, clock, yp, yn = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    edges = crossings(t, clock, vdd / 2, +1)

    # decision of each edge, read just before the next edge
    inputs = np.interp(edges[:-1], t, vd)
    decisions = np.interp(edges[:-1] + 0.9 * PERIOD, t, yp) > vdd / 2
    if np.all(decisions) or not np.any(decisions):
        raise ValueError("the comparator never changes its decision")
    ramp = (edges[:-1] > 2e-6) & (edges[:-1] < 202e-6)
    up = ramp & (edges[:-1] < 102e-6)
    down = ramp & (edges[:-1] >= 102e-6)
    thresholds, widths = [], []
    for window in (up, down):
        seen, decided = inputs[window], decisions[window]
        final = decided[-1]
        if decided[0] == final:
            raise ValueError("a ramp does not change the decision")

        # The decisions chatter within a few tens of uV, so the threshold is
        # the middle of the span from the input before the first new decision
        # to the input after the last old one.
        first_new = np.nonzero(decided == final)[0][0]
        last_old = np.nonzero(decided != final)[0][-1]
        edge_low, edge_high = seen[max(first_new - 1, 0)], seen[last_old + 1]
        thresholds.append(float((edge_low + edge_high) / 2))
        widths.append(float(abs(edge_high - edge_low)))
    if decisions[up][-1] != 1:
        raise ValueError("YP is low for a positive X2; the comparator's polarity is inverted")

    # delay from the clock edge to the DAC drivers, each edge of each side
    late = edges[edges > 210.3e-6][:-1]
    delays = []
    for signal in (yp, yn):
        for direction in (+1, -1):
            for moment in crossings(t, signal, vdd / 2, direction):
                before = late[late < moment]
                if len(before) and moment - before[-1] < 0.5 * PERIOD:
                    delays.append(moment - before[-1])
    if len(delays) < 8:
        raise ValueError(f"only {len(delays)} driver edges after the delay section's clocks")
    return (float(np.mean(thresholds)), float(max(widths)),
            float(np.mean(delays)), float(np.max(delays) - np.min(delays)))


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def parameters(folder, printed, vdd):
    table = {}

    def put(name, value, unit, simulation, about):
        table[name] = {"value": value, "unit": unit, "simulation": simulation, "about": about}

    # integ1
    run = "model/decks/integ1_transfer.sp"
    record = read_columns(os.path.join(folder, "integ1_transfer.txt"), 4, minimum=100)
    window = record[:, 0] <= 408e-6
    gm1, gm1_residual = transfer_fit(record[window, 1], record[window, 3], GM1_ORDER, FULL_SCALE)
    figures = printed["integ1_transfer"]
    id1 = figures["i_mid"] - gm1[0]
    g1 = -(figures["i_high"] - figures["i_low"]) / (2 * X1_SWING)
    put("gm1_coefficients", [float(c) for c in gm1], "A/V^k", run,
        "Gm1 differential output current against differential input, lowest order first, RESET on")
    put("gm1_range", FULL_SCALE, "V", run, "input span of the Gm1 fit")
    put("gm1_fit_residual", gm1_residual, "A", run, "worst departure of the record from the Gm1 fit")
    put("id1", id1, "A", run, "DAC1 differential current, X1 held at zero, less the Gm1 offset current")
    put("g1", g1, "S", run, "integ1 differential output conductance from X1 at +-250 mV")

    run = "model/decks/integ1_step.sp"
    record = read_columns(os.path.join(folder, "integ1_step.txt"), 2, minimum=100)
    rising, falling = clock_slopes(record[:, 0], record[:, 1], 18e-6)
    c1 = id1 / ((rising - falling) / 2)
    put("c1", c1, "F", run, "X1 differential integrating capacitance, DAC1 step over its slope, integ2 as load")

    # integ2
    run = "model/decks/integ2_transfer.sp"
    figures = printed["integ2_transfer"]
    record = read_columns(os.path.join(folder, "integ2_transfer.txt"), 4, minimum=100)
    window = (record[:, 0] >= 30e-6) & (record[:, 0] <= 230e-6)
    id2 = (figures["i_yn"] - figures["i_yp"]) / 2
    gm2, gm2_residual = transfer_fit(record[window, 1], record[window, 3] - id2, GM2_ORDER, GM2_RANGE)
    g2 = -(figures["i_high"] - figures["i_low"]) / (2 * X2_SWING)
    put("gm2_coefficients", [float(c) for c in gm2], "A/V^k", run,
        "Gm2 differential output current against X1 differential, lowest order first, DAC2 removed")
    put("gm2_range", GM2_RANGE, "V", run, "X1 span of the Gm2 fit")
    put("gm2_fit_residual", gm2_residual, "A", run, "worst departure of the record from the Gm2 fit")
    put("id2", id2, "A", run, "DAC2 differential current, half the step between YP and YN")
    put("g2", g2, "S", run, "integ2 differential output conductance from X2 at +-200 mV")

    run = "model/decks/integ2_step.sp"
    record = read_columns(os.path.join(folder, "integ2_step.txt"), 2, minimum=100)
    rising, falling = clock_slopes(record[:, 0], record[:, 1], 18.5e-6)
    put("c2", id2 / ((rising - falling) / 2), "F", run,
        "X2 differential integrating capacitance, DAC2 step over its slope, comparator input as load")

    # comparator
    run = "model/decks/comparator.sp"
    offset, width, delay, spread = comparator_figures(os.path.join(folder, "comparator.txt"), vdd)
    put("comparator_offset", offset, "V", run, "X2 differential at which the decision changes, mean of both ramps")
    put("comparator_chatter", width, "V", run, "span of X2 over which the decision changes back and forth on a ramp")
    put("comparator_delay", delay, "s", run, "rising CLK edge to YP and YN at VDD/2, X2 at +-50 mV")
    put("comparator_delay_spread", spread, "s", run, "spread of that delay over the edges")

    # noise
    run = "benches/gm1_noise.sp"
    put("vn_rms", printed["gm1_noise"]["vn_uvrms"] * 1e-6, "V", run,
        "Gm1 input-referred noise from 100 Hz to 8 kHz, .noise")
    put("noise_band", list(NOISE_BAND), "Hz", run, "band of vn_rms")

    put("period", PERIOD, "s", "none, a design value", "clock period, 2 MHz")
    put("full_scale", FULL_SCALE, "V", "none, a design value", "differential input at a bitstream mean of 1")
    put("vdd", vdd, "V", "corner header", "supply of the corner, the differential limit of X1 and X2")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of signoff/wisp.limits.toml (default SIGNOFF_CORNER)")
    parser.add_argument("--output", help="parameter file (default params.json in the run folder)")
    parser.add_argument("--folder", help="run folder (default SIGNOFF_DIR, else build/model/extract_CORNER)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--records", action="store_true", help="read the records already in the run folder")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        corner_name = args.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner_name:
            raise ValueError("no --corner and no SIGNOFF_CORNER")
        folder = args.folder or os.environ.get("SIGNOFF_DIR") or \
            os.path.join(ROOT, "build", "model", f"extract_{corner_name}")
        folder = os.path.abspath(folder)
        os.makedirs(folder, exist_ok=True)
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

        # signoff's header and netlist when run as a command bench
        if "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ.get("SIGNOFF_VDD") or corner_table(corner_name)["vdd"])
        else:
            corner = corner_table(corner_name)
            header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
            write_header(header, corner, kit)
            write_netlist(netlist)
            vdd = float(corner["vdd"])
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(kit))

        printed, cpu = {}, {}
        if args.records:
            printed = {name: read_log(name, folder) for name in decks()}
        else:
            # The comparator deck runs last, with X2's common mode at the VCM
            # that the bias block gave integ1_transfer at this corner.
            table_of_decks = decks()
            comparator = table_of_decks.pop("comparator")
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                jobs = {name: pool.submit(run_deck, name, source, folder, header, netlist)
                        for name, source in table_of_decks.items()}
                for name, job in jobs.items():
                    printed[name], cpu[name] = job.result()
            printed["comparator"], cpu["comparator"] = run_deck(
                "comparator", comparator, folder, header, netlist, {"vcm": vcm_of(printed)})
        table = parameters(folder, printed, vdd)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    output = args.output or os.path.join(folder, "params.json")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    document = {"corner": corner_name, "header": header, "netlist": netlist,
                "cpu_s": {name: round(seconds, 1) for name, seconds in cpu.items()}, "parameters": table}
    with open(output, "w") as handle:
        json.dump(document, handle, indent=2)
        handle.write("\n")

    for name in ("id1", "c1", "g1", "id2", "c2", "g2", "comparator_offset", "comparator_delay", "vn_rms"):
        print(f"{name} = {table[name]['value']:.6g}")
    print(f"gm1_us = {table['gm1_coefficients']['value'][1] * 1e6:.6g}")
    print(f"gm2_us = {table['gm2_coefficients']['value'][1] * 1e6:.6g}")
    print(f"extract_s = {time.time() - started:.1f}")
    print(f"extract_cpu_s = {sum(cpu.values()):.1f}")
    print(f"parameters: {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
