# ---------------------------------------------------------------------------
# test_model_bench.py  Tests of the model bench's own steps (model/bench.py)
# ---------------------------------------------------------------------------
import pytest

from model import bench, parameters


def test_release_to_valid_reads_the_rtl():
    # VALID_ON 43 less RESET_RELEASE 11
    assert bench.release_to_valid() == 32


def test_release_to_valid_refuses_a_garbled_rtl(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text("localparam int unsigned RESET_RELEASE = 11;\nlocalparam VALID_ON = 43;\n")
    with pytest.raises(ValueError, match="VALID_ON"):
        bench.release_to_valid(str(path))
    path.write_text("localparam int unsigned RESET_RELEASE = 43;\nlocalparam int unsigned VALID_ON = 11;\n")
    with pytest.raises(ValueError, match="not after"):
        bench.release_to_valid(str(path))


@pytest.mark.parametrize("vin", [-0.2, 0.0, 0.2])
def test_dc_deck_sets_the_input_once(vin):
    text = bench.dc_deck(vin, "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert [line for line in lines if "vin_dc" in line and line.startswith(".param")] == \
        [f".param vin_dc   = {vin}"]
    # includes are inlined, as signoff does for a deck
    assert not any(line.lower().startswith(".include ../") for line in lines)


def test_dc_deck_refuses_a_deck_without_its_input(tmp_path, monkeypatch):
    deck = tmp_path / "mod_dc.sp"
    deck.write_text("* title\n.param sine_amp = 0\n.end\n")
    monkeypatch.setattr(bench, "DC_DECK", str(deck))
    with pytest.raises(ValueError, match="0 lines set vin_dc"):
        bench.dc_deck(0.2, "/h.spice", "/n.spice")


def test_model_means_of_ideal_blocks_follow_the_input():
    # Ideal blocks: the mean is vin / 400 mV, within the window's last state.
    means = bench.model_means(parameters.ideal(), 32)
    assert means["p200"] == pytest.approx(0.5, abs=0.01)
    assert means["m200"] == pytest.approx(-0.5, abs=0.01)
    assert means["zero"] == pytest.approx(0.0, abs=0.01)


def test_sine_figures_of_ideal_blocks():
    figures, bits = bench.sine_figures(parameters.ideal())
    assert figures["sndr_db"] > 75
    assert 2 < figures["x1_max_units"] < 3
    assert len(bits) == bench.CLOCKS


def test_worst_error_in_both_orders():
    transistors = {"m200": -0.50, "zero": 0.00, "p200": 0.49}
    assert bench.worst_error({"m200": -0.503, "zero": 0.001, "p200": 0.497}, transistors) == \
        ("p200", pytest.approx(0.007))
    assert bench.worst_error({"m200": -0.507, "zero": 0.001, "p200": 0.493}, transistors) == \
        ("m200", pytest.approx(0.007))


def test_worst_error_refuses_unequal_inputs():
    with pytest.raises(ValueError, match="different inputs"):
        bench.worst_error({"p200": 0.5}, {"p200": 0.5, "zero": 0.0})


@pytest.mark.parametrize("mode", ["model", "agreement"])
def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys, mode):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([mode]) == 1
    assert "run the bench with signoff" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["sndr"], ["model", "agreement"]])
def test_bench_refuses_an_unknown_mode(capsys, argv):
    assert bench.main(argv) == 2
    assert "usage" in capsys.readouterr().err
