# ---------------------------------------------------------------------------
# test_bitmean.py  Tests of the state-corrected bitstream mean
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import bitmean

PERIOD = 500e-9
UNIT = 0.08


def first_order_loop(u, count, state=0.1):
    """Bits and states of an ideal first-order loop: x += (u - y) V_unit."""
    bits, states = [], [state]
    for _ in range(count):
        bit = 1.0 if state > 0 else -1.0
        state += (u - bit) * UNIT
        bits.append(bit)
        states.append(state)
    return np.array(bits), np.array(states)


@pytest.mark.parametrize("u", [0.5, 0.3, -0.45])
def test_known_answer(u):
    bits, states = first_order_loop(u, 64)
    mean, unit, raw = bitmean.corrected_mean(bits, states)
    assert mean == pytest.approx(u, abs=1e-9)
    assert unit == pytest.approx(UNIT, rel=1e-9)


def test_correction_matters_and_has_the_right_sign():
    bits, states = first_order_loop(0.37, 64, state=0.07)
    mean, _, raw = bitmean.corrected_mean(bits, states)
    assert abs(raw - 0.37) > 1e-3
    wrong_sign = (bits.sum() - (states[-1] - states[0]) / UNIT) / len(bits)
    assert abs(wrong_sign - 0.37) > 1e-3
    assert mean == pytest.approx(0.37, abs=1e-9)


@pytest.mark.parametrize("bit", [1.0, -1.0])
def test_constant_bitstream_reads_its_bit(bit):
    mean, unit, raw = bitmean.corrected_mean(np.full(8, bit), np.linspace(0, 1, 9))
    assert mean == bit and raw == bit
    assert np.isnan(unit)


def test_bits_other_than_plus_minus_one_fail():
    with pytest.raises(ValueError):
        bitmean.corrected_mean(np.array([1.0, 0.0, -1.0]), np.zeros(4))


def write_record(path, u, vdd=1.2, valid_at=3.2e-6, cycles=80):
    """A wrdata record of DOUT, X1, VALID and CLK for an ideal first-order loop."""
    bits, states = first_order_loop(u, cycles + 10)
    time = np.arange(0, (cycles + 10) * PERIOD, 5e-9)
    cycle = np.floor((time - 100e-9) / PERIOD).astype(int)
    phase = (time - 100e-9) - cycle * PERIOD
    clock = np.where((phase >= 0) & (phase < PERIOD / 2), vdd, 0.0)
    index = np.clip(cycle, 0, len(bits) - 1)

    # The bit of cycle n appears just after its edge; X1 ramps through the cycle
    dout = np.where(bits[index] > 0, vdd, 0.0)
    x1 = states[index] + (u - bits[index]) * UNIT * phase / PERIOD
    valid = np.where(time > valid_at, vdd, 0.0)
    columns = []
    for vector in (dout, x1, valid, clock):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("u", [0.5, -0.25])
def test_record_known_answer(tmp_path, capsys, u):
    record = tmp_path / "bits.txt"
    write_record(record, u)
    assert bitmean.main([str(record), "--threshold", "0.6", "--count", "64"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["mean"]) == pytest.approx(u, abs=2e-3)
    # Sampling 10 ns before each edge takes a little of the previous bit into each step
    assert float(figures["v_unit_mv"]) == pytest.approx(UNIT * 1e3, rel=0.06)


def test_missing_file_fails(tmp_path):
    assert bitmean.main([str(tmp_path / "absent.txt"), "--threshold", "0.6"]) == 1


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5)
    with open(record, "a") as handle:
        handle.write("1e-5 0 1e-5 0.1\n")
    assert bitmean.main([str(record), "--threshold", "0.6"]) == 1


def test_no_valid_fails(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5, valid_at=1.0)
    assert bitmean.main([str(record), "--threshold", "0.6"]) == 1


def test_too_few_clocks_fails(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5, cycles=40)
    assert bitmean.main([str(record), "--threshold", "0.6", "--count", "64"]) == 1


def test_no_threshold_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    record = tmp_path / "bits.txt"
    write_record(record, 0.5)
    assert bitmean.main([str(record)]) == 1


def test_bits_file(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5)
    out = tmp_path / "stream.txt"
    assert bitmean.main([str(record), "--threshold", "0.6", "--count", "64", "--bits", str(out)]) == 0
    bits = [int(line) for line in out.read_text().split()]
    assert len(bits) == 64 and set(bits) <= {1, -1}
    assert sum(bits) / 64 == pytest.approx(0.5, abs=0.05)
