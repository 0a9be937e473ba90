# ---------------------------------------------------------------------------
# test_wake_plot.py  Tests of the wake waveform plot
# ---------------------------------------------------------------------------
import pytest

from benches import wake_plot


def write_record(path, rows, shift=0.0):
    lines = []
    for index in range(rows):
        time = index * 1e-6
        values = [0.45, 0.45, 9.7e-6, 4e-6, 0.39]
        fields = []
        for column, value in enumerate(values):
            fields += [time + (shift if column == 3 else 0.0), value + index * 1e-3]
        lines.append(" ".join(f"{field:.6e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def test_reads_and_plots(tmp_path):
    record = tmp_path / "wake.txt"
    write_record(record, 20)
    time, traces = wake_plot.read_wake(record)
    assert traces["control"][0] == pytest.approx(4e-6 + 0.0) and traces["vctrl"][1] == pytest.approx(0.391)
    assert wake_plot.main([str(record), "--png", str(tmp_path / "wake.png")]) == 0
    assert (tmp_path / "wake.png").stat().st_size > 1000


def test_unequal_time_columns_fail(tmp_path):
    record = tmp_path / "wake.txt"
    write_record(record, 20, shift=1e-9)
    with pytest.raises(ValueError):
        wake_plot.read_wake(record)


def test_missing_and_garbled_records_fail(tmp_path):
    assert wake_plot.main([str(tmp_path / "absent.txt"), "--png", str(tmp_path / "a.png")]) == 1
    record = tmp_path / "wake.txt"
    record.write_text("0 1 0 2\n")
    assert wake_plot.main([str(record), "--png", str(tmp_path / "b.png")]) == 1
