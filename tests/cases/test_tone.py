# ---------------------------------------------------------------------------
# test_tone.py  Tests of the fitted input tone (benches/tone.py)
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import tone

PERIOD = 500e-9
HZ = 20e3
START = 1e-6


def second_order_bits(amplitude, count, first_edge):
    """Bits of an ideal second-order loop whose input sine starts at START."""
    x1 = x2 = 0.0
    bits = []
    for n in range(count):
        u = amplitude * np.sin(2 * np.pi * HZ * (first_edge + n * PERIOD - START))
        bit = 1.0 if x2 > 0 else -1.0
        x1 += u - bit
        x2 += x1 - 1.5 * bit
        bits.append(bit)
    return np.array(bits)


def write_record(path, amplitude, vdd=1.2, valid_at=3.2e-6, cycles=330):
    """DOUT, X1, VALID and CLK; the bit of cycle n appears just after edge n."""
    bits = second_order_bits(amplitude, cycles, 100e-9 + PERIOD)
    # no sample falls on an edge, so each edge and bit is resolved exactly
    time = (np.arange(cycles * 20) + 0.5) * 25e-9
    cycle = np.floor((time - 100e-9) / PERIOD).astype(int)
    phase = (time - 100e-9) - cycle * PERIOD
    clock = np.where((phase >= 0) & (phase < PERIOD / 2), vdd, 0.0)
    # the bit decided at edge n + 1 is sampled just before edge n + 2
    dout = np.where(bits[np.clip(cycle - 1, 0, cycles - 1)] > 0, vdd, 0.0)
    valid = np.where(time > valid_at, vdd, 0.0)
    columns = []
    for vector in (dout, np.zeros_like(time), valid, clock):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


ARGS = ["--hz", str(HZ), "--amplitude", "0.2", "--start", str(START), "--threshold", "0.6"]


@pytest.mark.parametrize("amplitude, gain", [(0.5, 1.0), (0.25, 0.5), (-0.5, -1.0)])
def test_known_tone(tmp_path, capsys, amplitude, gain):
    record = tmp_path / "bits.txt"
    write_record(record, amplitude)
    assert tone.main([str(record)] + ARGS) == 0
    found = figures(capsys)
    assert found["tone_clocks"] == 300
    assert found["tone_gain"] == pytest.approx(gain, abs=0.03)
    assert found["tone_amplitude"] == pytest.approx(abs(amplitude), abs=0.015)


def test_fit_of_an_exact_sine():
    times = np.arange(400) * PERIOD
    bits = 0.3 * np.sin(2 * np.pi * HZ * (times - START)) + 0.1
    in_phase, quadrature, offset = tone.fit_tone(times, bits, HZ, START)
    assert (in_phase, quadrature, offset) == pytest.approx((0.3, 0.0, 0.1), abs=1e-9)


def test_missing_file_fails(tmp_path):
    assert tone.main([str(tmp_path / "absent.txt")] + ARGS) == 1


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5)
    with open(record, "a") as handle:
        handle.write("1 0 1 x\n")
    assert tone.main([str(record)] + ARGS) == 1


def test_no_valid_fails(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5, valid_at=1.0)
    assert tone.main([str(record)] + ARGS) == 1


def test_less_than_a_period_fails(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5, cycles=90)
    assert tone.main([str(record)] + ARGS) == 1


def test_a_tone_off_the_clock_grid_fails(tmp_path):
    record = tmp_path / "bits.txt"
    write_record(record, 0.5)
    assert tone.main([str(record), "--hz", "3e3", "--amplitude", "0.2", "--start", "1e-6",
                      "--threshold", "0.6"]) == 1
