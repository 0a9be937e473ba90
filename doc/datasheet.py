#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  Datasheet of the macro from sign-off runs
# ---------------------------------------------------------------------------
"""Write doc/datasheet.md and its plots from the last sign-off runs."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import thd  # noqa: E402
import wake_plot  # noqa: E402
from wrdata import read_columns  # noqa: E402

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

THD_F0       = 2000
THD_PERIODS  = 2
CLOCK_HZ     = 2e6
BAND_HZ      = 8e3
NOISE_FILE   = "gm1_noise_density.txt"
LAYOUT_PLOT  = "doc/integ1_layout.png"
PLOT_LIMIT   = 100_000

# EN edge of macro a, which writes wake.txt (benches/wake.py)
WAKE_RELEASE = 1e-6

PLOTS = {
    "thd":   "datasheet_gm1_thd.png",
    "noise": "datasheet_gm1_noise.png",
    "wake":  "datasheet_wake_slow.png",
    "model": "datasheet_model_spectrum.png",
}

# Benches that simulate no cells, and what their figures come from
COMMAND_SOURCES = {
    "seq_tb":   "RTL and gates in Icarus",
    "seq_flow": "OpenROAD flow",
}
MODEL_BENCH = "model"
MODEL_BITS = "bits_sine.txt"

# Rows shown in section 4 rather than section 3
WAKE_BENCHES = ("wake", "sleep", "droop")

CORNER_WORDS = {"typ": "typical"}


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Project at a commit
# ---------------------------------------------------------------------------
class Project:
    def __init__(self, folder, revision):
        self.folder = folder
        self.commit = self.git("rev-parse", "--verify", f"{revision}^{{commit}}").strip()
        self.short = self.commit[:7]

    def git(self, *arguments, binary=False):
        result = subprocess.run(["git", "-C", self.folder, *arguments], capture_output=True)
        if result.returncode != 0:
            message = result.stderr.decode(errors="replace").strip()
            raise DatasheetError(f"git {' '.join(arguments)}: {message}")
        return result.stdout if binary else result.stdout.decode()

    def has(self, path):
        result = subprocess.run(["git", "-C", self.folder, "cat-file", "-e", f"{self.commit}:{path}"],
                                capture_output=True)
        return result.returncode == 0

    def read(self, path, binary=False):
        if not self.has(path):
            raise DatasheetError(f"{path} is not in commit {self.short}")
        return self.git("show", f"{self.commit}:{path}", binary=binary)

    def check_inputs(self, report, label):
        """Refuse a run whose tracked inputs differ from the commit."""
        differ = []
        # Build products and kit files are not in git, so only the project's
        # own files can be compared.
        for path, digest in sorted(report.get("inputs", {}).items()):
            path = os.path.normpath(path)
            if os.path.isabs(path) or path.split(os.sep)[0] in ("build", ".."):
                continue
            if not self.has(path) or hashlib.sha256(self.read(path, binary=True)).hexdigest() != digest:
                differ.append(path)
        if differ:
            shown = ", ".join(differ[:5]) + (f" and {len(differ) - 5} more" if len(differ) > 5 else "")
            raise DatasheetError(
                f"{label}: {len(differ)} input(s) of the run differ from commit {self.short} ({shown}); "
                "name the run's commit with --commit or run signoff again")


def load_config(project, path):
    """Return the rows, goals and faults of a sign-off configuration and its includes."""
    rows, goals, faults = {}, [], []
    try:
        top = tomllib.loads(project.read(path))
        included = [tomllib.loads(project.read(name)) for name in _as_list(top.get("include"))]
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for origin, config in [("specification", part) for part in included] + [("project", top)]:
        for spec in config.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{path}: a [[spec]] has no name or figure")
            rows[spec["name"]] = dict(spec, origin=origin)
        goals += config.get("goal", [])
        faults += config.get("fault", [])
    return rows, goals, faults


def _as_list(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


def load_pending(project):
    return parse_pending(project.read("signoff/pending"))


def parse_pending(text):
    pending = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending.append((key, reason.strip()))
    return pending


def project_items(pending):
    """Pending rows under keys with no colon: the project's own open items."""
    return [(key, reason) for key, reason in pending if ":" not in key]


def shown_path(path):
    """A run's path from its build/signoff folder on, as a clone of the project holds it."""
    parts = os.path.normpath(path).split(os.sep)
    for index in range(len(parts) - 1):
        if parts[index:index + 2] == ["build", "signoff"]:
            return os.path.join(*parts[index:])
    return path


def pending_reason(pending, name, row):
    for key, reason in pending:
        if fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
            return reason
    return None


def readme_section(text, number):
    """Body of the README's section NUMBER, or the lead text for None."""
    parts = re.split(r"^## ", text, flags=re.MULTILINE)
    if number is None:
        lead = parts[0].split("\n", 1)
        body = lead[1] if len(lead) > 1 else ""
    else:
        found = [part for part in parts[1:] if part.startswith(f"{number}. ")]
        if len(found) != 1:
            raise DatasheetError(f"README.md has no single section {number}")
        body = found[0].split("\n", 1)[1]
    body = body.strip()
    if not body:
        raise DatasheetError(f"README.md section {number} is empty")
    return body


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    if not isinstance(report["checks"], dict) or "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def read_table(folder):
    path = os.path.join(folder, "spec", "table.md")
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or _cells(lines[0]) != TABLE_HEADER or not set(lines[1]) <= set("|-: "):
        raise DatasheetError(f"{path}: not a sign-off table (header {lines[0] if lines else 'missing'})")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        row = dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells))
        row["about"] = row["about"].replace("\\|", "|")
        for key in ("worst", "least", "greatest"):
            if row[key] and not _is_number(row[key]):
                raise DatasheetError(f"{path}:{number}: {key} '{row[key]}' is not a number")
        measured = not row["status"].startswith("not measured")
        if measured and not (row["worst"] and row["where"]):
            raise DatasheetError(f"{path}:{number}: status '{row['status']}' without a figure")
        if not measured and row["worst"]:
            raise DatasheetError(f"{path}:{number}: a figure on a row that is not measured")
        rows.append(row)
    return rows


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = record
        if not row or not where or not _is_number(value):
            raise DatasheetError(f"{path}:{number}: garbled line {','.join(record)}")
        values.append({"row": row, "where": where, "value": float(value), "unit": unit, "netlist": netlist})
    return values


def run_folder(folder, bench, where):
    return os.path.join(folder, "spec", bench, re.sub(r"[ =]", "_", where))


def netlist_source(folder, bench, where):
    """Tell from a run's cells.spice whether it simulated extracted cells."""
    if bench == MODEL_BENCH:
        return "model"
    path = os.path.join(run_folder(folder, bench, where), "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    extracted = set(re.findall(r"^\* (\S+), extracted by ", text, flags=re.MULTILINE))
    cells = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))
    if not cells:
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        raise DatasheetError(f"{path}: no cells, and bench {bench} has no known source")
    if not extracted:
        return "schematic"
    drawn = ", ".join(sorted(extracted))
    if cells <= extracted:
        return f"extracted {drawn}"
    return f"extracted {drawn}, other blocks schematic"


def unmeasured_source(folder, bench):
    """Netlist of a bench that ran but gave the row no figure."""
    if bench == MODEL_BENCH:
        return "model"
    runs = os.path.join(folder, "spec", bench)
    corners = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    if not corners:
        return "no run"
    return netlist_source(folder, bench, corners[0])


def match_rows(table, config_rows, path):
    by_about = {}
    for name, spec in config_rows.items():
        by_about.setdefault(spec.get("about", name), []).append(name)
    for row in table:
        names = by_about.get(row["about"], [])
        if len(names) != 1:
            raise DatasheetError(f"{path}: row '{row['about']}' matches {len(names)} rows of the configuration")
        row["name"] = names[0]
        row["spec"] = config_rows[names[0]]
        row["bench"] = row["spec"]["figure"].split(".")[0]


def check_worst(table, values, path):
    """Every figure in table.md must be one of values.csv's at its place."""
    names = {row["name"] for row in table}
    for value in values:
        if value["row"] not in names:
            raise DatasheetError(f"{path}: row {value['row']} is not in table.md")
    for row in table:
        if not row["worst"]:
            continue
        worst = float(row["worst"])
        found = [value["value"] for value in values
                 if value["row"] == row["name"] and value["where"] == row["where"]]
        if not any(math.isclose(value, worst, rel_tol=5e-4, abs_tol=1e-9) for value in found):
            raise DatasheetError(f"{path}: no value of {row['name']} at {row['where']} agrees with "
                                 f"table.md's {row['worst']}")


def load_run(folder, project, pending):
    report = read_report(folder)
    name = report["name"]
    config_path = f"signoff/{name}.toml"
    config_rows, goals, faults = load_config(project, config_path)
    table = read_table(folder)
    values = read_values(folder)
    match_rows(table, config_rows, os.path.join(folder, "spec", "table.md"))
    check_worst(table, values, os.path.join(folder, "spec", "values.csv"))
    project.check_inputs(report, folder)
    items = {item.get("name"): item for item in report["checks"]["spec"].get("items", [])}
    for row in table:
        row["measured"] = bool(row["worst"])
        if row["measured"]:
            row["source"] = netlist_source(folder, row["bench"], row["where"])
        else:
            row["source"] = unmeasured_source(folder, row["bench"])
        row["pending"] = pending_reason(pending, name, row["name"])
        row["report"] = items.get(row["name"], {}).get("text", "")
    return {"folder": folder, "report": report, "name": name, "config": config_path,
            "table": table, "values": values, "goals": goals, "faults": faults}


def value_at(run, row, where):
    found = [value["value"] for value in run["values"] if value["row"] == row and value["where"] == where]
    return found[0] if found else None


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(figure, path):
    plt = _pyplot()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    _check_size(path)


def _check_size(path):
    size = os.path.getsize(path)
    if size >= PLOT_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_LIMIT}")


def _read(path, columns, label):
    try:
        return read_columns(path, columns)
    except OSError as error:
        raise DatasheetError(f"cannot read {label} {path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"{label}: {error}") from None


def plot_thd(run, output):
    path = os.path.join(run_folder(run["folder"], "gm1_thd", "typ"), "gm1_thd.txt")
    data = _read(path, 2, "THD record")
    time, value = data[:, 0], data[:, 1]
    try:
        result = thd.thd_dbc(time, value, THD_F0, THD_PERIODS)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    recorded = value_at(run, "gm1_thd", "typ")
    if recorded is not None and abs(recorded - result) > 0.1:
        raise DatasheetError(f"{path} gives {result:.2f} dBc, the run recorded {recorded}")

    # Coherent grid of whole periods, as in benches/thd.py
    span = THD_PERIODS / THD_F0
    points = THD_PERIODS * thd.POINTS_PER_PERIOD
    grid = time[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    orders = np.arange(1, 21)
    levels = 20 * np.log10(np.maximum(spectrum[orders * THD_PERIODS], 1e-30) / spectrum[THD_PERIODS])
    levels = np.maximum(levels, -160)

    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    axis.vlines(orders * THD_F0 / 1e3, -160, levels, linewidth=2)
    axis.plot(orders * THD_F0 / 1e3, levels, "o", markersize=3)
    axis.axhline(-62, color="grey", linewidth=0.8, linestyle="--")
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Gm1 output current, 400 mVppd at 2 kHz, typical, THD {result:.2f} dBc", fontsize=9)
    axis.grid(alpha=0.3)
    _save(figure, output)
    return result


def plot_noise(run, output):
    folder = run_folder(run["folder"], "gm1_noise", "typ")
    path = os.path.join(folder, NOISE_FILE)
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: the run predates the density record in "
                             "benches/gm1_noise.sp, so gm1_noise must run again")
    data = _read(path, 2, "noise density")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: negative density or frequency not rising")
    total = math.sqrt(float(np.sum(np.diff(frequency) * (density[1:] ** 2 + density[:-1] ** 2) / 2)))
    # ngspice integrates each segment as a power law, so the trapezoid sum
    # differs by a few tenths of a percent; 5 % only catches a wrong record.
    recorded = value_at(run, "gm1_noise", "typ")
    if recorded is not None and abs(total * 1e6 - recorded) > 0.05 * recorded:
        raise DatasheetError(f"{path} integrates to {total * 1e6:.2f} uVrms, the run recorded {recorded}")

    plt = _pyplot()
    from matplotlib import ticker
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    axis.loglog(frequency, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/sqrt(Hz)")
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axis.set_title(f"Gm1 input-referred noise density, typical, {total * 1e6:.1f} uVrms in band",
                   fontsize=9)
    axis.grid(alpha=0.3, which="both")
    _save(figure, output)
    return total


def plot_wake(run, output):
    path = os.path.join(run_folder(run["folder"], "wake", "slow"), "wake.txt")
    try:
        time, traces = wake_plot.read_wake(path)
    except OSError as error:
        raise DatasheetError(f"cannot read wake record {path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"wake record: {error}") from None
    if time[-1] <= WAKE_RELEASE:
        raise DatasheetError(f"{path} ends before the release at {WAKE_RELEASE * 1e6:g} us")
    wake_plot.plot(time, traces, WAKE_RELEASE, output)
    _check_size(output)


def read_bits(path):
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise DatasheetError(f"cannot read model bitstream {path}: {error.strerror}") from None
    try:
        bits = np.array([float(field) for field in fields])
    except ValueError:
        raise DatasheetError(f"{path}: the model bitstream holds something other than +1 and -1") from None
    if len(bits) < 1024 or not np.all(np.abs(bits) == 1):
        raise DatasheetError(f"{path}: need at least 1024 bits, each +1 or -1")
    return bits


def plot_model(path, output):
    bits = read_bits(path)
    window = np.hanning(len(bits))
    spectrum = np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2)
    frequency = np.fft.rfftfreq(len(bits), 1 / CLOCK_HZ)
    level = 20 * np.log10(np.maximum(spectrum[1:], 1e-12))

    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    axis.semilogx(frequency[1:], level, linewidth=0.6)
    axis.axvline(BAND_HZ, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model bitstream, -6 dBFS at 2 kHz, typical, {len(bits)} bits, Hann window",
                   fontsize=9)
    axis.grid(alpha=0.3, which="both")
    _save(figure, output)
    return len(bits)


def layout_size(folder):
    import gdstk

    path = os.path.join(folder, "cells", "integ1", "flat.gds")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise DatasheetError(f"{path}: {error}") from None
    tops = library.top_level()
    box = tops[0].bounding_box() if len(tops) == 1 else None
    if box is None:
        raise DatasheetError(f"{path}: no single top cell with shapes")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    return (right - left) * scale, (top - bottom) * scale


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------
def limit_text(limit):
    low = re.fullmatch(r"at least (\S+)", limit)
    high = re.fullmatch(r"at most (\S+)", limit)
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    if both:
        return f"{both.group(1)} to {both.group(2)}"
    if low:
        return f"≥ {low.group(1)}"
    if high:
        return f"≤ {high.group(1)}"
    raise DatasheetError(f"table.md: limit '{limit}' is not understood")


def where_text(where):
    words = []
    tokens = where.split()
    for index, token in enumerate(tokens):
        if index == 0:
            words.append(CORNER_WORDS.get(token, token))
        elif token.startswith("temp="):
            words.append(f"{token[5:]} C")
        elif token.startswith("vdd="):
            words.append(f"{token[4:]} V")
        elif token == "sample" and index + 1 < len(tokens):
            words.append(f"sample {tokens[index + 1]}")
        elif index > 0 and tokens[index - 1] == "sample":
            continue
        else:
            words.append(token)
    return ", ".join(words)


def status_text(row):
    status = row["status"]
    if status.startswith("met"):
        return "met"
    if status.startswith("not measured"):
        return "**not measured**" + (" (stretch)" if "stretch" in status else "")
    return f"**{status}**"


def row_line(row):
    about = row["about"] + (" (project)" if row["spec"]["origin"] == "project" else "")
    if row["measured"]:
        spread = row["least"] if row["least"] == row["greatest"] else f"{row['least']} to {row['greatest']}"
        figures = [row["worst"], spread, where_text(row["where"])]
    else:
        figures = ["no figure", "", ""]
    cells = [about.replace("|", "\\|"), limit_text(row["limit"]), figures[0], figures[1], row["unit"],
             figures[2], row["source"], status_text(row)]
    return "| " + " | ".join(cells) + " |"


ROW_HEADER = ("| Parameter | Limit | Worst | Range | Unit | Worst at | Netlist | Status |\n"
              "|---|---|---|---|---|---|---|---|")


def corner_table(project, config):
    top = tomllib.loads(project.read(config))
    corners = []
    for name in _as_list(top.get("include")):
        corners += tomllib.loads(project.read(name)).get("corner", [])
    corners += top.get("corner", [])
    if not corners:
        raise DatasheetError(f"{config}: no corners")
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors, capacitors, HBT |",
             "|---|---|---|---|---|"]
    for corner in corners:
        extra = ", ".join(str(corner[key]) for key in ("res", "cap", "hbt") if key in corner) or "typical"
        lines.append(f"| {CORNER_WORDS.get(corner['name'], corner['name'])} | {corner['process']} | "
                     f"{corner['vdd']} | {corner['temp']} | {extra} |")
    return "\n".join(lines)


def open_rows(run):
    lines = []
    for row in run["table"]:
        if row["status"].startswith("met"):
            continue
        if row["pending"]:
            reason = f"Pending: {row['pending']}"
        elif row["spec"].get("stretch"):
            reason = "A stretch row, which gates nothing."
        else:
            reason = "Not on the pending list."
            if row["report"]:
                reason += f" The run reports: {row['report']}"
        lines.append(f"| {row['name']} | {status_text(row)} | {reason.replace('|', '/')} |")
    return lines


def checks_table(report):
    lines = ["| Check | Status | Items passed |", "|---|---|---|"]
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        lines.append(f"| {name} | {check.get('status', '?')} | "
                     f"{f'{passed} of {len(items)}' if items else 'no items'} |")
    return "\n".join(lines)


def fault_lines(run):
    items = {item.get("name"): item for item in run["report"]["checks"].get("faults", {}).get("items", [])}
    lines = []
    for fault in run["faults"]:
        item = items.get(fault["name"])
        status = item["status"] if item else "not run"
        lines.append(f"| {fault['name']} | {run['name']} | {fault.get('fails', '')} | {status} |")
    return lines


def goal_lines(run):
    lines = []
    figures = run["report"].get("figures", {})
    for goal in run["goals"]:
        name = goal["figure"]
        if name not in figures:
            raise DatasheetError(f"{run['folder']}/report.json: no figure for goal {name}")
        bound = " and ".join(f"{'≤' if key == 'max' else '≥'} {goal[key]}" for key in ("min", "max") if key in goal)
        lines.append(f"| {name} | `{goal['value']}` | {bound} | {figures[name]:.4g} |")
    return lines


def verdict_words(check):
    status = check.get("status", "not run")
    return {"pass": "passes", "fail": "fails"}.get(status, f"ends as {status}")


def command(run):
    return f"signoff run {run['config']}"


def write_datasheet(path, project, wisp, integ1, readme, plots, model_bits, model_pending, figures,
                    open_items=(), run_label=None):
    out = []
    add = out.append

    def relative(target):
        return os.path.relpath(target, os.path.dirname(os.path.abspath(path)))


    # Title and description
    add(f"<!-- Generated by doc/datasheet.py from the sign-off runs of commit {project.short}. "
        "Do not edit by hand: run make datasheet. -->")
    add("# wisp-telemetry")
    add("")
    add("Second-order continuous-time Gm-C delta-sigma modulator, hard macro for IHP SG13G2")
    add("")
    add("## 1. Description")
    add("")
    add(readme_section(readme, None))
    add("")
    add(readme_section(readme, 1))
    add("")
    made_in = f", in {run_label}" if run_label else ""
    add(f"Every figure in this edition comes from `{command(wisp)}` and `{command(integ1)}` at commit "
        f"{project.short}{made_in}. Section 7 gives both runs and their verdicts.")
    add("")

    # Ports
    add("## 2. Ports")
    add("")
    ports = readme_section(readme, 3)
    if "| Port |" not in ports:
        raise DatasheetError("README.md section 3 holds no port table")
    add(ports)
    add("")

    # Electrical characteristics
    add("## 3. Electrical characteristics")
    add("")
    add("Every row is judged at each of the corners below unless the row names fewer.")
    add("")
    add(corner_table(project, wisp["config"]))
    add("")
    add("The netlist column tells what was simulated: the behavioural model, the schematic, or the "
        "extracted layout of the drawn first integrator (integ1), which every bench that holds integ1 "
        "simulates while the other blocks stay schematic. Rows marked (project) are the project's own; "
        "the others are the specification's. The worst figure is the one nearest its limit, and the "
        f"range covers every corner and sample of the row. The table below gives the figures of "
        f"`{command(wisp)}` at commit {project.short}.")
    add("")
    add(ROW_HEADER)
    for row in wisp["table"]:
        if row["bench"] not in WAKE_BENCHES:
            add(row_line(row))
    add("")
    goals = goal_lines(wisp)
    if goals:
        add("The project's goals combine figures of the rows above, as follows.")
        add("")
        add("| Goal | Figure | Bound | Value |")
        add("|---|---|---|---|")
        out.extend(goals)
        add("")

    # Wake-up and sleep
    add("## 4. Wake-up and sleep")
    add("")
    add("The macro sleeps between readings. When EN rises, the sequencer starts the bias and the "
        "integrators, sets the held gate charge and then switches the input plates to the inputs, as "
        "the port table in section 2 describes. The rows below give the state 10 us after release, the "
        "power while running and asleep, and the droop of the held charge, from the same run. The wake "
        "figures are for the wake bench's release phases with +200 mV. The CMFB-controlled loads, the "
        "worst bias line, carry a current that follows the modulator's activity, so the figure 10 us "
        "after release changes with the release phase and the input, and at other release phases it "
        "lies nearer the 2 % limit, still within it. The sleep current is the settled current with EN "
        "low since power-up. After a reading the current is higher at first, above the 0.5 uA limit at "
        "fast, 85 C, while the held gates charge to their sleep level.")
    add("")
    add(ROW_HEADER)
    for row in wisp["table"]:
        if row["bench"] in WAKE_BENCHES:
            add(row_line(row))
    add("")

    # Plots
    add("## 5. Typical performance plots")
    add("")
    add(f"The spectrum of the first Gm cell's output current at typical is shown below, with the "
        f"-62 dBc limit dashed (`gm1_thd` at typical, {figures['thd']:.2f} dBc).")
    add("")
    add(f"![Gm1 THD spectrum at typical]({relative(plots['thd'])})")
    add("")
    add(f"The input-referred noise density of the first Gm cell with its attenuator at typical is shown "
        f"below (`gm1_noise` at typical, .noise). It integrates to {figures['noise'] * 1e6:.1f} uVrms from "
        f"100 Hz to 8 kHz.")
    add("")
    add(f"![Gm1 input-referred noise density at typical]({relative(plots['noise'])})")
    add("")
    add("The wake-up waveforms at slow are shown below, from the wake bench's macro with its logic as "
        "transistors: X1's common mode against VCM, the first integrator's fixed and controlled load "
        "currents, and VCTRL. The grey line marks 10 us after release.")
    add("")
    add(f"![Wake-up at slow]({relative(plots['wake'])})")
    add("")
    add("### 5.1 Model bitstream spectrum")
    add("")
    if model_bits is None:
        missing = ("The spectrum of the behavioural model's bitstream at -6 dBFS and typical is not in "
                   "this edition, because no model bitstream was given to the generator.")
        if model_pending:
            missing += f" The model stands in signoff/pending ({model_pending})."
        add(missing)
    else:
        add(f"The spectrum of the behavioural model's bitstream at -6 dBFS, 2 kHz and typical is shown "
            f"below, from {figures['model']} bits at 2 MHz in `{shown_path(model_bits)}`. The dashed line marks the "
            f"8 kHz band edge. " + (
                "It is the model bench's bitstream at typical in the sign-off run, on parameters from "
                "its block runs with the extracted integ1." if model_bits.endswith(
                    os.path.join(MODEL_BENCH, "typ", MODEL_BITS)) else
                "This file is not part of either sign-off run."))
        add("")
        add(f"![Model bitstream spectrum]({relative(plots['model'])})")
    add("")

    # Layout
    add("## 6. Layout")
    add("")
    width, height = figures["layout"]
    lvs = integ1["report"]["checks"].get("lvs", {})
    lvs_text = "; ".join(item.get("text", "") for item in lvs.get("items", []))
    drc = integ1["report"]["checks"].get("drc", {})
    add(f"The first integrator (integ1) is drawn and measures {width:.0f} x {height:.0f} um. In "
        f"`{command(integ1)}` at commit {project.short}, DRC with the kit's KLayout deck "
        f"{verdict_words(drc)} and LVS {verdict_words(lvs)} ({lvs_text or 'no item'}). The other "
        "analog blocks are simulated from their schematics.")
    add("")
    add(f"![integ1 layout]({relative(os.path.join(project.folder, LAYOUT_PLOT))})")
    add("")
    add("The row below is judged on the extracted integ1 alone, in its own configuration.")
    add("")
    add(ROW_HEADER)
    for row in integ1["table"]:
        add(row_line(row))
    add("")

    # Verification status
    add("## 7. Verification status")
    add("")
    add("This edition is built from the two sign-off runs below. Only a run whose verdict is PASS is "
        "signed off, and OPEN means that everything that failed is on the pending list.")
    add("")
    add("| Run | Configuration | Command | Commit | Verdict |")
    add("|---|---|---|---|---|")
    for run in (wisp, integ1):
        add(f"| {shown_path(run['folder'])} | {run['config']} | `{command(run)}` | {project.commit} | "
            f"{run['report']['verdict']} |")
    add("")
    for run in (wisp, integ1):
        if run["report"].get("not_run"):
            add(f"The run of {run['config']} left out: {', '.join(run['report']['not_run'])}.")
            add("")
    add("The checks of each run are listed below.")
    add("")
    for run in (wisp, integ1):
        add(f"**{run['config']}**")
        add("")
        add(checks_table(run["report"]))
        add("")
    faults = fault_lines(wisp) + fault_lines(integ1)
    if faults:
        add("Each planted fault below must be caught by the check that it names.")
        add("")
        add("| Fault | Configuration | Caught by | Status |")
        add("|---|---|---|---|")
        out.extend(faults)
        add("")
    opened = open_rows(wisp) + open_rows(integ1)
    if opened:
        add("The rows that are not met are listed below with their reasons.")
        add("")
        add("| Row | Status | Reason |")
        add("|---|---|---|")
        out.extend(opened)
    else:
        add("Every row is met.")
    add("")
    if open_items:
        add("The project's own open items, which no row of these runs judges, stood in signoff/pending "
            "as below when this edition was written.")
        add("")
        add("| Item | Reason |")
        add("|---|---|")
        for key, reason in open_items:
            add(f"| {key} | {reason.replace('|', '/')} |")
        add("")

    with open(path, "w") as handle:
        handle.write("\n".join(out))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def build(args):
    project = Project(args.project, args.commit)
    pending = load_pending(project)
    wisp = load_run(args.run, project, pending)
    integ1 = load_run(args.layout_run, project, pending)
    readme = project.read("README.md")
    layout_plot = os.path.join(project.folder, LAYOUT_PLOT)
    if not os.path.exists(layout_plot):
        raise DatasheetError(f"{layout_plot} is missing (layout/plot.py writes it)")

    os.makedirs(args.plots, exist_ok=True)
    plots = {key: os.path.join(args.plots, name) for key, name in PLOTS.items()}
    figures = {
        "thd": plot_thd(wisp, plots["thd"]),
        "noise": plot_noise(wisp, plots["noise"]),
        "layout": layout_size(args.layout_run),
    }
    plot_wake(wisp, plots["wake"])
    model_bits = args.model_bits
    if model_bits is None:
        # the model bench's own bitstream at typical, when the run has it
        candidate = os.path.join(run_folder(args.run, MODEL_BENCH, "typ"), MODEL_BITS)
        if os.path.exists(candidate):
            model_bits = candidate
    if model_bits:
        figures["model"] = plot_model(model_bits, plots["model"])
    elif os.path.exists(plots["model"]):
        os.remove(plots["model"])

    output_folder = os.path.dirname(os.path.abspath(args.output))
    os.makedirs(output_folder, exist_ok=True)
    model_pending = dict(pending).get(MODEL_BENCH)
    # the open items as the edition is written, from the work tree, which may
    # be ahead of the run's commit in documents alone
    pending_file = os.path.join(project.folder, "signoff", "pending")
    if not os.path.exists(pending_file):
        raise DatasheetError(f"{pending_file} is missing")
    with open(pending_file) as handle:
        open_items = project_items(parse_pending(handle.read()))
    write_datasheet(args.output, project, wisp, integ1, readme, plots, model_bits, model_pending, figures,
                    open_items, args.run_label)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/wisp", help="folder of signoff run signoff/wisp.toml")
    parser.add_argument("--layout-run", default="build/signoff/integ1",
                        help="folder of signoff run signoff/integ1.toml")
    parser.add_argument("--commit", default="HEAD", help="commit that the runs were made at")
    parser.add_argument("--project", default=ROOT, help="git work tree of the project")
    parser.add_argument("--model-bits", metavar="FILE",
                        help="the model's bitstream at -6 dBFS, 2 kHz and typical, one +1 or -1 a line at 2 MHz "
                             "(default: the model bench's own at typical in the run, when it has one)")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--run-label", help="what made the runs, for section 1 (for example the CI run)")
    parser.add_argument("--plots", default="doc", help="folder for the PNG plots")
    args = parser.parse_args(argv)
    try:
        build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
