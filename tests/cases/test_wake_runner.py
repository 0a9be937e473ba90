# ---------------------------------------------------------------------------
# test_wake_runner.py  Tests of the wake bench's runner
# ---------------------------------------------------------------------------
import pytest

from benches import wake


def log(name="a", bias=11, extra="", transistors=None):
    lines = ["Circuit: wake", "cm10 = 9.0e-01", "cm_err_mv = 0.74", "hold_err_mv = -15.8"]
    lines += [f"bias_err_pct = {0.1 * index}" for index in range(bias)]
    if transistors is None:
        transistors = name == "a"
    if transistors:
        lines += ["active_uw = 64.7", "vddl_ramp_ns = 52.6", "vddl_droop_mv = 12.4"]
    else:
        lines += ["active_events_uw = 63.3"]
    return "\n".join(lines) + "\n" + extra


def test_figures_of_both_macros():
    found = wake.figures(log("a"), "a", "typ")
    assert ("cm_err_mv", "0.74") in found and ("active_uw", "64.7") in found
    assert ("cm10", "9.0e-01") not in found
    assert len([name for name, _ in found if name == "bias_err_pct"]) == 11
    assert ("active_events_uw", "63.3") in wake.figures(log("b"), "b", "typ")


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_macro_a_is_event_driven_away_from_typical(corner):
    found = wake.figures(log("a", transistors=False), "a", corner)
    assert ("active_events_uw", "63.3") in found
    assert "active_uw" not in [name for name, _ in found]
    with pytest.raises(ValueError):
        wake.figures(log("a", transistors=True).replace("active_events_uw", "x"), "a", corner)


@pytest.mark.parametrize("text", [
    log("a", extra="doAnalyses: TRAN:  Timestep too small; time = 3.36e-05\n"),
    log("a", extra="Error: measure  tvalid  (WHEN) : out of interval\n"),
    log("a", bias=10),
    log("b"),
    log("a").replace("active_uw = 64.7", "active_uw = nan0x"),
    "",
])
def test_failed_or_short_runs_are_refused(text):
    with pytest.raises(ValueError):
        wake.figures(text, "a", "typ")


def test_inline_replaces_includes_and_root(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text(".model m d_cosim (sim_args=[\"$ROOT/x\"])\n")
    (tmp_path / "top.spice").write_text("* top\n.include sub/inner.spice\nR1 a 0 1k\n")
    text = wake.inline(str(tmp_path / "top.spice"), "/project")
    assert text == "* top\n.model m d_cosim (sim_args=[\"/project/x\"])\nR1 a 0 1k\n"
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(ValueError):
        wake.inline(str(tmp_path / "loop.spice"), "/project")
    with pytest.raises(OSError):
        wake.inline(str(tmp_path / "missing.spice"), "/project")


def test_decks_differ_in_macro_and_release():
    deck_a = wake.deck("a", "/h.spice", "/n.spice", "typ")
    deck_b = wake.deck("b", "/h.spice", "/n.spice", "typ")
    assert " wisp\n" in deck_a and "logic_transistors = 1" in deck_a and "t_en = 1u" in deck_a
    assert "waveforms = 1" in deck_a and "waveforms = 0" in deck_b
    assert " wisp_events\n" in deck_b and "logic_transistors = 0" in deck_b and "t_en = 1.125u" in deck_b


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_both_macros_event_driven_away_from_typical(corner):
    for name in ("a", "b"):
        text = wake.deck(name, "/h.spice", "/n.spice", corner)
        assert " wisp_events\n" in text and "logic_transistors = 0" in text
    assert "t_en = 1u" in wake.deck("a", "/h.spice", "/n.spice", corner)


def test_missing_kit_model_fails(tmp_path):
    with pytest.raises(ValueError):
        wake.spiceinit(str(tmp_path / "nokit"))
