# ---------------------------------------------------------------------------
# test_thd.py  Tests of the coherent-FFT THD script
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import thd


def write_record(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def tone(time, harmonics):
    return sum(amplitude * np.sin(2 * np.pi * 2000 * order * time + 0.3 * order)
               for order, amplitude in harmonics.items())


@pytest.fixture
def uneven_time():
    # Uneven steps, as a simulator gives, over 1.5 periods of settling and 2 measured
    steps = np.random.default_rng(7).uniform(0.2e-6, 0.6e-6, 20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 1.75e-3]


def test_known_answer(tmp_path, uneven_time, capsys):
    # -50 dBc second and -60 dBc third: THD = 10 log10(1e-5 + 1e-6) = -49.59 dB
    record = tmp_path / "gm1_thd.txt"
    write_record(record, uneven_time, 5e-6 * tone(uneven_time, {1: 1.0, 2: 10 ** -2.5, 3: 1e-3}))
    assert thd.main([str(record), "--f0", "2000", "--periods", "2"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("thd_dbc = ")
    assert float(printed.split("=")[1]) == pytest.approx(10 * math.log10(1.1e-5), abs=0.05)


def test_doubled_harmonic_reads_6_db_higher(tmp_path, uneven_time):
    base = thd.thd_dbc(uneven_time, tone(uneven_time, {1: 1.0, 3: 1e-3}), 2000, 2)
    double = thd.thd_dbc(uneven_time, tone(uneven_time, {1: 1.0, 3: 2e-3}), 2000, 2)
    assert double - base == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sign_of_signal_does_not_matter(uneven_time):
    signal = tone(uneven_time, {1: 1.0, 2: 3e-3})
    assert thd.thd_dbc(uneven_time, -signal, 2000, 2) == pytest.approx(
        thd.thd_dbc(uneven_time, signal, 2000, 2), abs=1e-6)


def test_missing_file_fails(tmp_path):
    assert thd.main([str(tmp_path / "absent.txt"), "--f0", "2000", "--periods", "2"]) == 1


def test_garbled_line_fails(tmp_path, uneven_time):
    record = tmp_path / "gm1_thd.txt"
    write_record(record, uneven_time, tone(uneven_time, {1: 1.0}))
    with open(record, "a") as handle:
        handle.write("1.8e-3 nan-ish\n")
    assert thd.main([str(record), "--f0", "2000", "--periods", "2"]) == 1


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 0.6e-3, 3000)
    record = tmp_path / "gm1_thd.txt"
    write_record(record, time, tone(time, {1: 1.0}))
    assert thd.main([str(record), "--f0", "2000", "--periods", "2"]) == 1
