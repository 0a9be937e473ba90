# ---------------------------------------------------------------------------
# test_model.py  Tests of the behavioural model and its parameter file
# ---------------------------------------------------------------------------
import json

import numpy as np
import pytest

from model import modulator, parameters, run, spectrum

RATE = 2e6
BAND = 8e3
SINE_HZ = 2e3
CLOCKS = 2 ** 16
AMPLITUDE = 0.2          # -6 dBFS of 400 mV
SNDR_FLOOR = 58


def ideal_sndr(values, clocks=CLOCKS):
    result = modulator.simulate(values, clocks, amplitude=AMPLITUDE, frequency=SINE_HZ, noise=False)
    return spectrum.sndr_db(result.bits, RATE, BAND, SINE_HZ), result


# ---------------------------------------------------------------------------
# Ideal loop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("dc", [0.0, 0.12, -0.2, 0.27])
def test_ideal_loop_has_the_second_order_ntf(dc):
    values = parameters.ideal()
    result = modulator.simulate(values, 4096, dc=dc, noise=False)
    u = dc / values["full_scale"]

    # Comparator input in units of the loop with k2 = 1/T
    unit = values["gm2_coefficients"][1] * (values["id1"] * values["period"] / values["c1"]) \
        * values["period"] / values["c2"]
    v = result.bits.astype(float)
    error = v - result.x2[:-1] / unit

    # V = U + (1 - z^-1)^2 E, sample by sample
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    assert np.max(np.abs(v[2:] - u - shaped)) < 1e-9


def test_ideal_sqnr_agrees_with_pydsm():
    from pydsm import delsig
    model_db, _ = ideal_sndr(parameters.ideal())

    u = AMPLITUDE / 0.4 * np.sin(2 * np.pi * SINE_HZ * np.arange(CLOCKS) / RATE)
    ntf = (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1.0)
    bits, *_ = delsig.simulateDSM(u, ntf)
    reference_db = spectrum.sndr_db(bits, RATE, BAND, SINE_HZ)

    assert reference_db > 75
    assert model_db == pytest.approx(reference_db, abs=2)


def test_ideal_states_and_dc_mean():
    _, result = ideal_sndr(parameters.ideal())
    assert 2 < result.x1_peak / result.unit1 < 3
    assert result.x2_peak / result.unit2 < 4

    values = parameters.ideal()
    result = modulator.simulate(values, 4096, dc=0.2, noise=False)
    mean, _, _ = run.corrected_mean(result.bits, result.x1)
    assert mean == pytest.approx(0.5, abs=1e-3)


# ---------------------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------------------

def test_swapped_dac_sign_is_caught():
    values = parameters.ideal()
    values["id1"] = -values["id1"]
    sndr, result = ideal_sndr(values, 2 ** 14)
    assert sndr < SNDR_FLOOR
    assert abs(result.x1_peak / result.unit1) > 5


def test_doubled_gm1_is_caught():
    good, _ = ideal_sndr(parameters.ideal(), 2 ** 14)
    values = parameters.ideal()
    values["gm1_coefficients"] = [2 * value for value in values["gm1_coefficients"]]
    sndr, result = ideal_sndr(values, 2 ** 14)
    assert good > 75
    assert sndr < SNDR_FLOOR
    assert result.x2_peak / result.unit2 > 10


def test_noise_lowers_sndr_to_the_expected_level():
    values = parameters.ideal()
    values["vn_rms"] = 100e-6
    result = modulator.simulate(values, CLOCKS, amplitude=AMPLITUDE, frequency=SINE_HZ, seed=3)
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / values["vn_rms"] ** 2 * (8000 - 100) / BAND)
    assert spectrum.sndr_db(result.bits, RATE, BAND, SINE_HZ) == pytest.approx(expected, abs=1.5)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def write_file(path, values):
    table = {name: {"value": value, "unit": parameters.REQUIRED[name][0], "simulation": "test"}
             for name, value in values.items()}
    path.write_text(json.dumps({"corner": "typ", "parameters": table}))
    return path


def test_parameter_file_round_trip(tmp_path):
    path = write_file(tmp_path / "params.json", parameters.ideal())
    assert parameters.load(path) == parameters.ideal()


def test_missing_parameter_file(tmp_path, capsys):
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(tmp_path / "absent.json")
    assert run.main(["--params", str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_garbled_parameter_file(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text('{"parameters": {"id1": ')
    with pytest.raises(parameters.ParameterError, match="not a JSON parameter file"):
        parameters.load(path)
    assert run.main(["--params", str(path), "--out", str(tmp_path)]) == 1
    assert "not a JSON parameter file" in capsys.readouterr().err


@pytest.mark.parametrize("name, value, message", [
    ("id1", None, "missing parameter id1"),
    ("c2", "9.8p", "not a finite number"),
    ("gm1_coefficients", [1e-5], "at least two numbers"),
    ("gm2_coefficients", [0, float("nan")], "not a finite number"),
    ("c1", -23e-12, "must be positive"),
    ("comparator_delay", 600e-9, "not shorter than the period"),
])
def test_bad_parameter_is_refused(tmp_path, name, value, message):
    values = parameters.ideal()
    if value is None:
        del values[name]
    else:
        values[name] = value
    path = write_file(tmp_path / "params.json", values)
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(path)


def test_wrong_unit_is_refused(tmp_path):
    path = write_file(tmp_path / "params.json", parameters.ideal())
    document = json.loads(path.read_text())
    document["parameters"]["c1"]["unit"] = "pF"
    path.write_text(json.dumps(document))
    with pytest.raises(parameters.ParameterError, match="c1 is in 'pF'"):
        parameters.load(path)


# ---------------------------------------------------------------------------
# SNDR measurement
# ---------------------------------------------------------------------------

def sine_with_noise(amplitude, sigma, count=CLOCKS, seed=7):
    rng = np.random.default_rng(seed)
    time_points = np.arange(count) / RATE
    return amplitude * np.sin(2 * np.pi * SINE_HZ * time_points + 0.3) + rng.normal(0, sigma, count)


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (1.0, 1e-2), (0.1, 3e-5)])
def test_sndr_known_answer(amplitude, sigma):
    expected = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * BAND / (RATE / 2)))
    measured = spectrum.sndr_db(sine_with_noise(amplitude, sigma), RATE, BAND, SINE_HZ)
    assert measured == pytest.approx(expected, abs=1)


def test_sndr_catches_a_factor_of_two_in_amplitude():
    amplitude, sigma = 0.5, 1e-3
    expected = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * BAND / (RATE / 2)))
    doubled = spectrum.sndr_db(sine_with_noise(2 * amplitude, sigma), RATE, BAND, SINE_HZ)
    assert abs(doubled - expected) > 5


def test_sndr_finds_the_signal_without_a_frequency():
    samples = sine_with_noise(0.5, 1e-3)
    assert spectrum.sndr_db(samples, RATE, BAND) == pytest.approx(
        spectrum.sndr_db(samples, RATE, BAND, SINE_HZ), abs=1e-9)


def test_sndr_refuses_a_band_too_narrow():
    with pytest.raises(ValueError, match="band"):
        spectrum.sndr_db(np.ones(1024), RATE, 10e3)
