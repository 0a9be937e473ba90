# ---------------------------------------------------------------------------
# test_tran_profile.py  Tests of the transient profiler
# ---------------------------------------------------------------------------
import pytest

from benches import tran_profile

DECK = """* test
.control
tran 0.5n 4u 0 1n
wrdata up.txt v(a)
tran 0.5n 33u 0 1n
.endc
.end""".splitlines()


def test_stops_and_marks_around_each_tran():
    lines = tran_profile.profile_deck(DECK, [["0.2u", "2.2u"], []])
    assert lines[:3] == ["* test", ".control", "echo profile-mark 0 start"]
    assert lines.index("stop when time > 0.2u") < lines.index("tran 0.5n 4u 0 1n")
    assert lines.count("tran 0.5n 4u 0 1n") == 1
    assert lines.count("resume") == 2
    assert lines.count("delete all") == 2
    assert "echo profile-mark 0 4u" in lines
    assert lines.index("echo profile-mark 0 4u") < lines.index("wrdata up.txt v(a)")
    second = lines.index("tran 0.5n 33u 0 1n")
    assert lines[second - 2] == "echo profile-mark 1 start"
    assert lines[second + 1] == "echo profile-mark 1 33u"


def test_missing_cuts_are_refused():
    with pytest.raises(ValueError):
        tran_profile.profile_deck(DECK, [["1u"]])


def counters(accepted, rejected, iterations, cpu, load):
    return (f"Accepted timepoints = {accepted}\nRejected timepoints = {rejected}\n"
            f"Transient iterations = {iterations}\nTransient analysis time = {cpu}\n"
            f"Transient load time = {load}\n")


def test_table_takes_differences_per_span():
    log = ("profile-mark 0 start\n" + counters(0, 0, 0, 0, 0)
           + "profile-mark 0 1u\n" + counters(100, 10, 300, 2.2, 2.0)
           + "profile-mark 0 4u\n" + counters(400, 30, 1000, 8.8, 8.0)
           + "profile-mark 1 start\n" + counters(0, 0, 0, 0, 0)
           + "profile-mark 1 33u\n" + counters(50, 0, 100, 1.0, 0.9))
    rows = tran_profile.table(tran_profile.read_marks(log)).splitlines()
    assert rows[1].split() == ["1", "0-1u", "100", "10", "300", "2.2", "2.0", "20.00"]
    assert rows[2].split() == ["1", "1u-4u", "300", "20", "700", "6.6", "6.0", "20.63"]
    assert rows[3].split() == ["2", "0-33u", "50", "0", "100", "1.0", "0.9", "20.00"]
