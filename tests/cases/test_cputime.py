# ---------------------------------------------------------------------------
# test_cputime.py  Tests of the command benches' CPU time
# ---------------------------------------------------------------------------
import subprocess
import sys

import pytest

from benches import cputime

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"


def run(*argv):
    return subprocess.run([sys.executable, "benches/cputime.py", *argv], capture_output=True, text=True)


def cpu_of(output):
    lines = [line for line in output.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("seconds", [0.3, 0.6])
def test_a_child_burning_known_cpu(seconds):
    result = run(sys.executable, "-c", BURN.format(seconds=seconds))
    assert result.returncode == 0
    assert seconds * 0.9 < cpu_of(result.stdout) < seconds + 0.4


def test_the_command_output_comes_first_and_its_code_passes_through():
    result = run(sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)")
    assert result.returncode == 3
    assert result.stdout.splitlines()[0] == "failures = 0"
    assert result.stdout.splitlines()[-1].startswith("cpu_s = ")


def test_a_missing_command_fails():
    result = run("no-such-command-here")
    assert result.returncode == 127 and "cpu_s" not in result.stdout
    assert cputime.main([]) == 2


def test_cpu_seconds_grows_with_a_waited_child():
    before = cputime.cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=0.3)], check=True)
    assert cputime.cpu_seconds() - before > 0.25
