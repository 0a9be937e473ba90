# ---------------------------------------------------------------------------
# test_datasheet.py  Tests of the datasheet generator
# ---------------------------------------------------------------------------
import hashlib
import importlib.util
import json
import os
import subprocess

import numpy as np
import pytest

import thd

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "doc", "datasheet.py")

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

THD_ABOUT = "THD of the first Gm cell, 400 mVppd at 2 kHz"
WAKE_ABOUT = "X1 common mode against its target, 10 us after release"
DRAWN_ABOUT = "THD of the drawn first Gm cell, extracted"
WAKE_REASON = "the fast wake run stops at 33.6 us"

README = """# wisp-telemetry

A small test macro that sleeps between readings.

## 1. Block diagram

Two integrators and a comparator.

## 2. Results

Left out.

## 3. Ports

The macro has the following ports.

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DOUT | out | Bitstream |
"""

CORNERS = """
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
"""

WISP_LIMITS = CORNERS + f"""
[[spec]]
name = "gm1_thd"
figure = "gm1_thd.thd_dbc"
max = -62
unit = "dBc"
about = "{THD_ABOUT}"

[[spec]]
name = "wake_cm"
figure = "wake.cm_err_mv"
max = 10
unit = "mV"
about = "{WAKE_ABOUT}"
"""

INTEG1_LIMITS = CORNERS + f"""
[[spec]]
name = "gm1_thd"
figure = "gm1_thd.thd_dbc"
max = -62
unit = "dBc"
about = "{DRAWN_ABOUT}"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

EXTRACTED_CELLS = "* The cells of bench {bench}\n* integ1, extracted by the project\n.subckt integ1 A B\n.ends\n"


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_project(folder):
    write(folder / "README.md", README)
    write(folder / "signoff" / "wisp.toml", 'include = "signoff/wisp.limits.toml"\n')
    write(folder / "signoff" / "wisp.limits.toml", WISP_LIMITS)
    write(folder / "signoff" / "integ1.toml", 'include = "signoff/integ1.limits.toml"\n')
    write(folder / "signoff" / "integ1.limits.toml", INTEG1_LIMITS)
    write(folder / "signoff" / "pending", f"wisp:spec:wake_cm   {WAKE_REASON}\n")
    write(folder / "doc" / "integ1_layout.png", "placeholder")
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "fixture")


def thd_record():
    time = np.linspace(0, 1.5e-3, 3001)
    value = 5e-6 * (np.sin(2 * np.pi * 2000 * time) + 10 ** -3.5 * np.sin(2 * np.pi * 6000 * time))
    return time, value


def make_wisp_run(folder, project):
    digest = hashlib.sha256((project / "signoff" / "wisp.toml").read_bytes()).hexdigest()
    report = {"name": "wisp", "verdict": "OPEN", "not_run": [], "figures": {},
              "inputs": {"signoff/wisp.toml": digest, "build/layout/integ1.gds": "0" * 64},
              "checks": {"spec": {"status": "pass", "items": [
                  {"name": "gm1_thd", "status": "pass", "text": "-64.62 dBc at fast"},
                  {"name": "wake_cm", "status": "error", "text": "1 of 3 runs gave no value",
                   "pending": WAKE_REASON}]}}}
    write(folder / "report.json", json.dumps(report))

    time, value = thd_record()
    typical = thd.thd_dbc(time, value, 2000, 2)
    write(folder / "spec" / "table.md", HEADER
          + f"| {THD_ABOUT} | at most -62 | -64.62 | dBc | fast | -70.19 | -64.62 | met |\n"
          + f"| {WAKE_ABOUT} | at most 10 |  | mV |  |  |  | not measured |\n")
    write(folder / "spec" / "values.csv", "row,where,value,unit,netlist\n"
          + f"gm1_thd,typ,{typical:.2f},dBc,configured\n"
          + "gm1_thd,slow,-70.19,dBc,configured\ngm1_thd,fast,-64.62,dBc,configured\n")

    for corner in ("typ", "slow", "fast"):
        write(folder / "spec" / "gm1_thd" / corner / "cells.spice", EXTRACTED_CELLS.format(bench="gm1_thd"))
    np.savetxt(folder / "spec" / "gm1_thd" / "typ" / "gm1_thd.txt", np.column_stack([time, value]))

    frequency = np.logspace(2, np.log10(8e3), 40)
    density = 3e-7 * np.sqrt(1 + 2000 / frequency)
    noise = folder / "spec" / "gm1_noise" / "typ"
    noise.mkdir(parents=True)
    np.savetxt(noise / "gm1_noise_density.txt", np.column_stack([frequency, density]))

    wake = folder / "spec" / "wake" / "slow"
    write(wake / "cells.spice", "* The cells of bench wake\n* integ1, extracted by the project\n"
          ".subckt integ1 A B\n.ends\n.subckt bias A B\n.ends\n")
    rows = []
    for index in range(40):
        moment = index * 0.5e-6
        rows.append([moment, 0.45, moment, 0.45, moment, 9.7e-6, moment, 4e-6, moment, 0.39])
    np.savetxt(wake / "wake.txt", np.array(rows))


def make_integ1_run(folder):
    import gdstk

    report = {"name": "integ1", "verdict": "PASS", "not_run": [], "figures": {}, "inputs": {},
              "checks": {"drc": {"status": "pass", "items": [{"name": "integ1", "status": "pass"}]},
                         "lvs": {"status": "pass", "items": [
                             {"name": "integ1", "status": "pass", "text": "161 devices and 20 ports match"}]},
                         "spec": {"status": "pass", "items": []}}}
    write(folder / "report.json", json.dumps(report))
    write(folder / "spec" / "table.md", HEADER
          + f"| {DRAWN_ABOUT} | at most -62 | -64.61 | dBc | fast | -70.2 | -64.61 | met |\n")
    write(folder / "spec" / "values.csv", "row,where,value,unit,netlist\n"
          + "gm1_thd,typ,-67.27,dBc,layout\ngm1_thd,fast,-64.61,dBc,layout\n")
    write(folder / "spec" / "gm1_thd" / "fast" / "cells.spice", "* integ1, extracted by Magic\n.subckt integ1 A\n.ends\n")

    library = gdstk.Library(unit=1e-6)
    cell = library.new_cell("flat")
    cell.add(gdstk.rectangle((0, 0), (643, 628)))
    (folder / "cells" / "integ1").mkdir(parents=True)
    library.write_gds(folder / "cells" / "integ1" / "flat.gds")


@pytest.fixture
def setup(tmp_path):
    project = tmp_path / "project"
    make_project(project)
    make_wisp_run(tmp_path / "run" / "wisp", project)
    make_integ1_run(tmp_path / "run" / "integ1")
    output = tmp_path / "sheet" / "datasheet.md"
    arguments = ["--project", str(project), "--run", str(tmp_path / "run" / "wisp"),
                 "--layout-run", str(tmp_path / "run" / "integ1"),
                 "--output", str(output), "--plots", str(tmp_path / "sheet")]
    return tmp_path, project, output, arguments


def test_rows_figures_and_sources(setup):
    tmp_path, project, output, arguments = setup
    assert datasheet.main(arguments) == 0
    text = output.read_text()
    commit = subprocess.run(["git", "-C", str(project), "rev-parse", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()

    assert text.splitlines()[0].startswith("<!-- Generated by doc/datasheet.py")
    assert "Do not edit by hand" in text.splitlines()[0]
    assert f"signoff run signoff/wisp.toml` at commit {commit[:7]}" in text and commit in text

    thd_line = next(line for line in text.splitlines() if line.startswith(f"| {THD_ABOUT} |"))
    assert "| -64.62 |" in thd_line and "| fast |" in thd_line and "extracted integ1 |" in thd_line
    assert "| ≤ -62 |" in thd_line and "| met |" in thd_line

    wake_line = next(line for line in text.splitlines() if line.startswith(f"| {WAKE_ABOUT} |"))
    assert "no figure" in wake_line and "**not measured**" in wake_line
    assert "extracted integ1, other blocks schematic" in wake_line
    assert f"| wake_cm | **not measured** | Pending: {WAKE_REASON} |" in text

    assert f"| {DRAWN_ABOUT} |" in text and "643 x 628 um" in text
    assert "| DOUT | out | Bitstream |" in text
    assert "model's bitstream at -6 dBFS and typical is not in this edition" in text
    for name in ("datasheet_gm1_thd.png", "datasheet_gm1_noise.png", "datasheet_wake_slow.png"):
        size = (tmp_path / "sheet" / name).stat().st_size
        assert 1000 < size < 100_000
        assert f"]({name})" in text


def test_model_bits_are_plotted(setup):
    tmp_path, project, output, arguments = setup
    bits = tmp_path / "bits.txt"
    rng = np.random.default_rng(3)
    np.savetxt(bits, np.where(rng.random(4096) > 0.5, 1, -1), fmt="%d")
    assert datasheet.main(arguments + ["--model-bits", str(bits)]) == 0
    assert (tmp_path / "sheet" / "datasheet_model_spectrum.png").exists()
    assert "not in this edition" not in output.read_text()


def test_model_bench_bits_of_the_run_are_plotted(setup):
    tmp_path, project, output, arguments = setup
    folder = tmp_path / "run" / "wisp" / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    rng = np.random.default_rng(4)
    np.savetxt(folder / "bits_sine.txt", np.where(rng.random(4096) > 0.5, 1, -1), fmt="%+d")
    assert datasheet.main(arguments) == 0
    text = output.read_text()
    assert (tmp_path / "sheet" / "datasheet_model_spectrum.png").exists()
    assert "model bench's bitstream at typical in the sign-off run" in text


def test_garbled_model_bench_bits_fail(setup, capsys):
    tmp_path, project, output, arguments = setup
    folder = tmp_path / "run" / "wisp" / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "bits_sine.txt").write_text("+1\n-1\n0.5\n" * 500)
    assert datasheet.main(arguments) != 0
    assert "bits_sine.txt" in capsys.readouterr().err


def test_missing_table_fails(setup, capsys):
    tmp_path, project, output, arguments = setup
    (tmp_path / "run" / "wisp" / "spec" / "table.md").unlink()
    assert datasheet.main(arguments) == 1
    assert "table.md" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_values_fail(setup, capsys):
    tmp_path, project, output, arguments = setup
    values = tmp_path / "run" / "wisp" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("-70.19", "n/a"))
    assert datasheet.main(arguments) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not output.exists()


def test_worst_missing_from_values_fails(setup, capsys):
    tmp_path, project, output, arguments = setup
    values = tmp_path / "run" / "wisp" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gm1_thd,fast,-64.62", "gm1_thd,fast,-63.00"))
    assert datasheet.main(arguments) == 1
    assert "agrees with" in capsys.readouterr().err


def test_missing_noise_density_fails(setup, capsys):
    tmp_path, project, output, arguments = setup
    (tmp_path / "run" / "wisp" / "spec" / "gm1_noise" / "typ" / "gm1_noise_density.txt").unlink()
    assert datasheet.main(arguments) == 1
    assert "gm1_noise_density.txt is missing" in capsys.readouterr().err


def test_run_from_another_commit_fails(setup, capsys):
    tmp_path, project, output, arguments = setup
    with open(project / "signoff" / "wisp.toml", "a") as handle:
        handle.write("# changed\n")
    git(project, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-am", "change")
    assert datasheet.main(arguments) == 1
    assert "differ from commit" in capsys.readouterr().err
    assert datasheet.main(arguments + ["--commit", "HEAD~1"]) == 0


def test_open_items_of_the_work_tree_are_listed(setup):
    # Keys with a colon are sign-off rows and stay with their rows; the others
    # are the project's own items, read from the work tree as the sheet is written.
    tmp_path, project, output, arguments = setup
    write(project / "signoff" / "pending",
          f"wisp:spec:wake_cm   {WAKE_REASON}\nci_time   CI took 72 min against 30\n")
    assert datasheet.main(arguments + ["--run-label", "the CI run"]) == 0
    text = output.read_text()
    assert "| ci_time | CI took 72 min against 30 |" in text
    assert "| wisp:spec:wake_cm |" not in text
    assert "at commit" in text and ", in the CI run. Section 7" in text


def test_missing_pending_file_fails(setup, capsys):
    tmp_path, project, output, arguments = setup
    (project / "signoff" / "pending").unlink()
    assert datasheet.main(arguments) != 0
    assert "pending" in capsys.readouterr().err


def test_run_folders_are_shown_from_build_signoff():
    assert datasheet.shown_path("/tmp/clone/build/signoff/wisp") == "build/signoff/wisp"
    assert datasheet.shown_path("/tmp/clone/build/signoff/wisp/spec/model/typ/bits_sine.txt") == \
        "build/signoff/wisp/spec/model/typ/bits_sine.txt"
    assert datasheet.shown_path("/data/run/wisp") == "/data/run/wisp"
