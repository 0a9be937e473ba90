# ---------------------------------------------------------------------------
# test_seq_check.py  Tests of the sequencer power-up checks
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import seq_check

VDD = 1.2
PERIOD = 500e-9
STEP = 1e-9
CYCLES = {"fast_load": 6, "fast_vb": 7, "hold": 8, "plate_cm": 9, "plate_in": 10, "reset": 11, "valid": 43}


def ideal(releases, stop, droops=None, delay=0.0):
    """Vectors of an ideal sequencer.

    releases holds (EN rise, EN fall, VDDL ramp) in seconds; droops maps a
    switched clock edge's index to a dip of VDDL in volts; delay holds the
    gated clocks and the flops back from the CLK edge, in seconds.
    """
    time = np.arange(0, stop, STEP)
    v = {name: np.zeros_like(time) for name in seq_check.VECTORS}
    v["vdd"] = np.clip(time / 1e-6, 0, 1)
    v["hold"][:] = v["plate_cm"][:] = v["reset"][:] = 1
    v["vddl"][:] = 0.1
    clock = 100e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    switched_edges = []
    for rise, fall, ramp in releases:
        awake = (time >= rise) & (time < fall)
        v["en"][awake] = v["bias_on"][awake] = v["fast_load"][awake] = v["fast_vb"][awake] = 1
        v["vddl"][awake] = np.clip(0.1 + (time[awake] - rise) / ramp, 0, 1)
        gated = clock[(clock > rise) & (clock < fall)]
        for index, edge in enumerate(gated + delay):
            v["clkc"][(time >= edge) & (time < edge + PERIOD / 2)] = 1
            cycle = index - 1
            after = (time >= edge + STEP) & (time < fall)
            if cycle == 0:
                v["clear_n"][after] = 1
            if cycle >= 1:
                v["clk_switched"][(time >= edge) & (time < edge + PERIOD / 2)] = 1
                switched_edges.append(edge)
                for bit in range(11):
                    v[f"cycle_{bit}"][after] = (cycle >> bit) & 1
            for name, action in CYCLES.items():
                if cycle == action:
                    v[name][after] = 1 - v[name][after]
    for index, dip in (droops or {}).items():
        edge = switched_edges[index]
        window = (time >= edge) & (time < edge + 10e-9)
        v["vddl"][window] -= dip / VDD
    for name in seq_check.VECTORS:
        v[name] = v[name] * VDD
    return time, v


def write(path, time, vectors):
    columns = []
    for name in seq_check.VECTORS:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run(tmp_path, capsys, releases, stop=9e-6, droops=None, change=None, delay=0.0):
    time, vectors = ideal(releases, stop, droops, delay)
    if change:
        change(time, vectors)
    write(tmp_path / "record.txt", time, vectors)
    code = seq_check.main([str(tmp_path / "record.txt")])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


def test_clean_sequence(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)])
    assert code == 0, err
    assert figures["failures"] == 0, err
    assert figures["vddl_ramp_ns"] == pytest.approx(150 * 0.85, abs=3)
    assert figures["vddl_droop_mv"] == pytest.approx(0, abs=0.01)


def test_plate_in_before_hold_is_caught(tmp_path, capsys):
    def early(time, vectors):
        edge = 1.6e-6 + 8 * PERIOD
        vectors["plate_in"][(time > edge) & (time < edge + PERIOD)] = VDD

    code, figures, err = run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)], change=early)
    assert code == 0
    assert figures["failures"] == 1
    assert "plate_in leaves 0 before cycle 10" in err


def test_uncleared_flop_is_caught(tmp_path, capsys):
    def stuck(time, vectors):
        vectors["cycle_3"][(time > 1.5e-6) & (time < 2.0e-6)] = VDD

    code, figures, err = run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)], change=stuck)
    assert figures["failures"] == 1
    assert "cycle_3 not cleared" in err


def test_rail_still_up_from_a_short_sleep(tmp_path, capsys):
    def held(time, vectors):
        vectors["vddl"][(time > 8.3e-6) & (time < 9.22e-6)] = VDD

    releases = [(1.22e-6, 8.3e-6, 150e-9), (9.22e-6, 16.3e-6, 150e-9)]
    code, figures, err = run(tmp_path, capsys, releases, stop=17e-6, change=held)
    assert figures["failures"] == 0, err

    def stuck(time, vectors):
        held(time, vectors)
        vectors["valid_off"][(time > 9.3e-6) & (time < 9.4e-6)] = VDD

    code, figures, err = run(tmp_path, capsys, releases, stop=17e-6, change=stuck)
    assert figures["failures"] == 1
    assert "release 2: switched flop valid_off not cleared" in err


def test_sleep_value_while_asleep(tmp_path, capsys):
    def low(time, vectors):
        vectors["reset"][(time > 1.0e-6) & (time < 1.1e-6)] = 0

    code, figures, err = run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)], change=low)
    assert figures["failures"] == 1
    assert "asleep 0: reset" in err


def test_early_synchroniser_is_caught(tmp_path, capsys):
    def early(time, vectors):
        vectors["clear_n"][(time > 1.61e-6) & (time < 2.2e-6)] = VDD

    code, figures, err = run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)], change=early)
    assert "clear_n released after 1 gated edges" in err
    assert figures["failures"] >= 1


@pytest.mark.parametrize("ramps", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_slowest_ramp_in_either_order(tmp_path, capsys, ramps):
    releases = [(1.22e-6, 8.3e-6, ramps[0]), (9.22e-6, 16.3e-6, ramps[1])]
    code, figures, err = run(tmp_path, capsys, releases, stop=17e-6)
    assert figures["failures"] == 0, err
    assert figures["vddl_ramp_ns"] == pytest.approx(300 * 0.85, abs=3)


@pytest.mark.parametrize("dips", [(0.005, 0.012), (0.012, 0.005)])
def test_worst_droop_in_either_order(tmp_path, capsys, dips):
    code, figures, err = run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)], droops={2: dips[0], 5: dips[1]})
    assert figures["vddl_droop_mv"] == pytest.approx(12, abs=0.05)


def test_missing_record_fails(tmp_path, capsys):
    assert seq_check.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_record_fails(tmp_path, capsys):
    time, vectors = ideal([(1.22e-6, 8.3e-6, 150e-9)], 9e-6)
    write(tmp_path / "record.txt", time, vectors)
    lines = (tmp_path / "record.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[5], "nan?", 1)
    (tmp_path / "record.txt").write_text("\n".join(lines))
    assert seq_check.main([str(tmp_path / "record.txt")]) == 1


def test_missing_vector_fails(tmp_path, capsys):
    time, vectors = ideal([(1.22e-6, 8.3e-6, 150e-9)], 9e-6)
    columns = []
    for name in seq_check.VECTORS[:-1]:
        columns += [time, vectors[name]]
    np.savetxt(tmp_path / "record.txt", np.column_stack(columns))
    assert seq_check.main([str(tmp_path / "record.txt")]) == 1


def test_no_release_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, [], stop=3e-6)[0] == 1


def test_power_up_record(tmp_path, capsys):
    time, vectors = ideal([], 3e-6)
    vectors["valid"][(time > 2.0e-6) & (time < 2.1e-6)] = VDD
    write(tmp_path / "up.txt", time, vectors)
    code, figures, err = run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)])
    assert figures["failures"] == 0
    assert seq_check.main([str(tmp_path / "record.txt"), "--power-up", str(tmp_path / "up.txt")]) == 0
    output = capsys.readouterr()
    assert "failures = 1" in output.out
    assert "power-up: asleep 0: valid leaves 0" in output.err


def test_power_up_without_ramp_fails(tmp_path, capsys):
    time, vectors = ideal([], 3e-6)
    vectors["vdd"][:] = VDD
    write(tmp_path / "up.txt", time, vectors)
    run(tmp_path, capsys, [(1.22e-6, 8.3e-6, 150e-9)])
    assert seq_check.main([str(tmp_path / "record.txt"), "--power-up", str(tmp_path / "up.txt")]) == 1


def deck_schedule(path="benches/seq_power.sp"):
    """EN's event times and each transient's stop time in the seq_power deck, s."""
    scale = {"u": "e-6", "n": "e-9"}
    events, stops = {}, []
    with open(path) as handle:
        for line in handle:
            line = re.sub(r"(\d)([un])\b", lambda match: match.group(1) + scale[match.group(2)], line.strip())
            param = re.fullmatch(r"\.param\s+(t_\w+)\s*=\s*\{?([^}]*)\}?", line)
            if param:
                events[param.group(1)] = eval(param.group(2), {"__builtins__": {}}, dict(events))
            elif line.startswith("tran "):
                stops.append(float(line.split()[2]))
    return events, stops


def test_deck_keeps_every_case(tmp_path, capsys):
    events, stops = deck_schedule()
    names = ("release", "early", "brief", "again")
    rises = {name: events[f"t_{name}"] for name in names}
    falls = {name: events[f"t_{name}_fall"] for name in names}
    clock = 100e-9 + PERIOD * np.arange(int(stops[-1] / PERIOD) + 1)

    def phase(time):
        return np.min(np.abs(clock - time))

    # EN at two phases against the clock, one within 1 ns of an edge
    assert phase(rises["early"]) < 1e-9
    assert phase(rises["release"]) > 50e-9

    # a fall before VDDL is up and before any gated edge, and a release 1 us after it
    assert falls["brief"] - rises["brief"] < 60e-9
    assert not np.any((clock > rises["brief"]) & (clock < falls["brief"]))
    assert rises["again"] - falls["brief"] == pytest.approx(1e-6, abs=1e-9)

    # every full release passes RESET's cycle 11, even when cycle 0 is the third gated edge
    for name in ("release", "early", "again"):
        edges = clock[clock > rises[name]]
        assert edges[2 + 11] + 100e-9 < falls[name]

    # each sleep holds at least one clock edge, and the record ends asleep
    order = sorted(names, key=rises.get)
    for before, after in zip(order, order[1:]):
        assert np.any((clock > falls[before]) & (clock < rises[after]))
    assert stops[-1] > max(falls.values()) + PERIOD

    # The clock gate's delay keeps the early release's first gated edge after EN on the 1 ns grid.
    releases = [(rises[name], falls[name], 150e-9) for name in order]
    code, figures, err = run(tmp_path, capsys, releases, stop=stops[-1], delay=STEP)
    assert code == 0, err
    assert figures["failures"] == 0, err
