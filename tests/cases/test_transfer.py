# ---------------------------------------------------------------------------
# test_transfer.py  Tests of the full-scale transfer error
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import transfer


def triangle(points=4001):
    time = np.linspace(0, 1e-3, points)
    vin = 0.4 * np.interp(time, [0, 0.25e-3, 0.75e-3, 1e-3], [0, 1, -1, 0])
    return time, vin


def cubic(vin, k3, k2=0.0, gm=10e-6):
    # i = gm (v + k2 v^2 + k3 v^3): the error at +-0.4 V is (k3 0.16 +- k2 0.4) x 100 %
    return gm * (vin + k2 * vin ** 2 + k3 * vin ** 3)


def test_known_answer():
    _, vin = triangle()
    errors = transfer.full_scale_errors(vin, cubic(vin, k3=-0.125), 0.4, 0.1)
    # The fit over +-0.1 V absorbs a little of the cubic: slope 1 - 0.125 x 0.006,
    # so the error is -0.125 (0.064 - 0.0024) / 0.3997 = -1.93 %
    assert errors[0] == pytest.approx(-1.926, abs=0.02)
    assert errors[1] == pytest.approx(errors[0], abs=0.01)


def test_both_ends_printed_in_order(tmp_path, capsys):
    # An even term raises one end and lowers the other: +2 % and -2 % of the line
    time, vin = triangle()
    iout = cubic(vin, k3=0.0, k2=0.05)
    errors = transfer.full_scale_errors(vin, iout, 0.4, 0.1)
    assert errors[0] == pytest.approx(2.0, abs=0.1)
    assert errors[1] == pytest.approx(-2.0, abs=0.1)

    record = tmp_path / "range.txt"
    np.savetxt(record, np.column_stack([time, vin, time, iout]))
    assert transfer.main([str(record)]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()]
    assert values == pytest.approx([abs(errors[0]), abs(errors[1])], abs=1e-3)


def test_sign_of_gain_does_not_matter():
    _, vin = triangle()
    plus = transfer.full_scale_errors(vin, cubic(vin, k3=-0.125), 0.4, 0.1)
    minus = transfer.full_scale_errors(vin, -cubic(vin, k3=-0.125), 0.4, 0.1)
    assert minus == pytest.approx(plus, abs=1e-9)


def test_short_sweep_fails():
    _, vin = triangle()
    with pytest.raises(ValueError):
        transfer.full_scale_errors(0.5 * vin, cubic(0.5 * vin, k3=0), 0.4, 0.1)


def test_missing_file_fails(tmp_path):
    assert transfer.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "range.txt"
    record.write_text("0 0.1 0 2e-6\n0 x 0 1\n")
    assert transfer.main([str(record)]) == 1


def test_until_drops_the_tail(tmp_path, capsys):
    time, vin = triangle()
    iout = cubic(vin, k3=-0.125)
    tail_time = time[-1] + np.linspace(1e-6, 1e-4, 50)
    record = tmp_path / "range.txt"
    rows = np.column_stack([np.r_[time, tail_time], np.r_[vin, np.zeros(50)],
                            np.r_[time, tail_time], np.r_[iout, np.full(50, 3e-6)]])
    np.savetxt(record, rows)
    assert transfer.main([str(record), "--until", str(time[-1])]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()]
    assert values == pytest.approx([1.926, 1.926], abs=0.02)


def write_with_start(path, step):
    # 6 us of start-up at zero input, then the triangle; step is the start-up current
    time, vin = triangle()
    start = np.linspace(0, 6e-6, 400)
    start_current = np.where(start < 1e-6, step, 0.0)
    rows = np.column_stack([np.r_[start, time + 6e-6], np.r_[np.zeros(400), vin],
                            np.r_[start, time + 6e-6], np.r_[start_current, cubic(vin, k3=-0.125)]])
    np.savetxt(path, rows)


def test_after_excludes_a_start_up_step(tmp_path, capsys):
    record = tmp_path / "range.txt"
    write_with_start(record, 20e-6)

    assert transfer.main([str(record)]) == 0
    polluted = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()]
    assert min(polluted) > 5

    assert transfer.main([str(record), "--after", "6e-6"]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()]
    assert values == pytest.approx([1.926, 1.926], abs=0.02)


def test_after_and_until_together(tmp_path, capsys):
    record = tmp_path / "range.txt"
    write_with_start(record, 20e-6)
    assert transfer.main([str(record), "--after", "6e-6", "--until", "1.006e-3"]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()]
    assert values == pytest.approx([1.926, 1.926], abs=0.02)


def test_empty_window_fails(tmp_path):
    record = tmp_path / "range.txt"
    write_with_start(record, 0.0)
    assert transfer.main([str(record), "--after", "5e-4", "--until", "4e-4"]) == 1
    assert transfer.main([str(record), "--after", "2e-3"]) == 1


def test_after_past_full_scale_fails(tmp_path):
    # From 0.9 ms the triangle never returns to -0.4 V
    record = tmp_path / "range.txt"
    write_with_start(record, 0.0)
    assert transfer.main([str(record), "--after", "0.9e-3"]) == 1


def test_garbled_after_fails(tmp_path):
    record = tmp_path / "range.txt"
    write_with_start(record, 0.0)
    with pytest.raises(SystemExit):
        transfer.main([str(record), "--after", "six"])


def test_missing_file_with_after_fails(tmp_path):
    assert transfer.main([str(tmp_path / "absent.txt"), "--after", "6e-6"]) == 1
