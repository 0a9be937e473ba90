# ---------------------------------------------------------------------------
# test_model_extract.py  Tests of the parameter extraction's arithmetic
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model import extract

PERIOD = 500e-9
VDD = 1.2


def test_transfer_fit_recovers_a_polynomial():
    x = np.linspace(-0.45, 0.45, 901)
    truth = [2e-9, 1e-5, 0, -4e-7, 0, -2e-7]
    y = np.polynomial.polynomial.polyval(x, truth)
    coefficients, residual = extract.transfer_fit(x, y, 5, 0.4)
    assert coefficients == pytest.approx(truth, abs=1e-12)
    assert residual < 1e-15


def test_clock_slopes_of_a_triangle():
    t = np.arange(0, 20e-6, 2e-9)
    phase = (t / PERIOD) % 2
    value = np.where(phase < 1, phase, 2 - phase) * 0.08 - 0.01 * t / 20e-6
    rising, falling = extract.clock_slopes(t, value, 0)
    drift = -0.01 / 20e-6
    assert rising == pytest.approx(0.08 / PERIOD + drift, rel=1e-6)
    assert falling == pytest.approx(-0.08 / PERIOD + drift, rel=1e-6)
    assert (rising - falling) / 2 == pytest.approx(0.08 / PERIOD, rel=1e-6)


def comparator_record(path, offset, delay):
    """wrdata record of an ideal comparator with this offset and delay."""
    edges = 100e-9 + PERIOD * np.arange(433)
    t = np.sort(np.concatenate([np.arange(0, 216.5e-6, 5e-9), edges, edges + 1e-9, edges + delay,
                                edges + delay + 0.1e-9]))
    ramp = np.interp(t, [0, 2e-6, 102e-6, 202e-6, 210e-6], [-4e-3, -4e-3, 4e-3, -4e-3, -4e-3])
    late = t >= 210.35e-6
    square = np.where(((t - 210.35e-6) // PERIOD) % 2 == 0, 50e-3, -50e-3)
    vd = np.where(late, square, ramp)
    phase = (t - 100e-9) % PERIOD
    clock = VDD * np.where(phase < 250e-9, np.clip(phase / 1e-9, 0, 1), np.clip(1 - (phase - 250e-9) / 1e-9, 0, 1))
    clock[t < 100e-9] = 0.0

    # decision of the last edge, shown from the edge plus the delay; the clock
    # crosses VDD/2 0.5 ns after the edge and YP 0.05 ns after the delay
    yp = np.zeros_like(t)
    for index, edge in enumerate(edges):
        decided = VDD if np.interp(edge, t, vd) > offset else 0.0
        end = edges[index + 1] + delay if index + 1 < len(edges) else t[-1] + 1
        yp[(t >= edge + delay + 0.1e-9) & (t < end + 0.1e-9)] = decided
    yn = VDD - yp
    columns = np.column_stack([t, vd, t, clock, t, yp, t, yn])
    np.savetxt(path, columns)


def test_comparator_offset_and_delay(tmp_path):
    path = tmp_path / "comparator.txt"
    comparator_record(path, 0.5e-3, 1.3e-9)
    offset, chatter, delay, spread = extract.comparator_figures(str(path), VDD)
    assert offset == pytest.approx(0.5e-3, abs=50e-6)
    assert chatter <= 41e-6
    assert delay == pytest.approx(1.3e-9 - 0.45e-9, abs=0.02e-9)


def test_comparator_polarity_is_checked(tmp_path):
    path = tmp_path / "comparator.txt"
    comparator_record(path, 0.0, 1.3e-9)
    data = np.loadtxt(path)
    data[:, [5, 7]] = data[:, [7, 5]]
    np.savetxt(path, data)
    with pytest.raises(ValueError, match="polarity"):
        extract.comparator_figures(str(path), VDD)


def test_deck_takes_the_corner_files(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* bench.sp  title\n.include ../cells/integ1.spice\n.include $ROOT/benches/clock.spice\nR1 a 0 1\n.end\n")
    text = extract.deck_text(str(source), "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["* bench.sp  title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "../cells/integ1.spice" not in text
    assert f".include {extract.ROOT}/benches/clock.spice" in lines


def test_deck_sets_parameters_and_resolves_its_own_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    source = tmp_path / "benches" / "bench.sp"
    source.write_text("* title\n.include iref_source.spice\n.include /abs/x.spice\nR1 a 0 1\n.end\n")
    lines = extract.deck_text(str(source), "/h.spice", "/c.spice", {"vcm": 0.4153}).splitlines()
    assert lines[3] == ".param vcm = 0.4153"
    assert f".include {tmp_path}/benches/iref_source.spice" in lines
    assert ".include /abs/x.spice" in lines


@pytest.mark.parametrize("printed", [{}, {"integ1_transfer": {}}, {"integ1_transfer": {"vcm": 1.1}},
                                     {"integ1_transfer": {"vcm": 0.0}}])
def test_vcm_for_the_comparator_must_be_printed_and_plausible(printed):
    with pytest.raises(ValueError, match="vcm"):
        extract.vcm_of(printed)


@pytest.mark.parametrize("value", [0.39, 0.53])
def test_vcm_for_the_comparator_passes_through(value):
    assert extract.vcm_of({"integ1_transfer": {"vcm": value}}) == value


def test_header_of_each_corner(tmp_path):
    for name, section in (("typ", "mos_tt"), ("slow", "mos_ss"), ("fast", "mos_ff")):
        path = tmp_path / f"{name}.spice"
        extract.write_header(str(path), extract.corner_table(name), "/kit")
        text = path.read_text()
        assert f"cornerMOSlv.lib {section}" in text
        assert ".param vdd=" in text
    assert "cap_wcs" in (tmp_path / "slow.spice").read_text()
    with pytest.raises(ValueError, match="no corner nokit"):
        extract.corner_table("nokit")
