# ---------------------------------------------------------------------------
# test_noise_shares.py  Tests of the noise share report
# ---------------------------------------------------------------------------
import pytest

from benches import noise_shares

RECORD = """\
inoise_total = 5.0e-05
inoise_total_n.xdut.xm1.nsg13_lv_pmos = 3.0e-05
inoise_total_n.xdut.xm1.nsg13_lv_pmos_flicker = 2.9e-05
inoise_total_n.xdut.xmt.nsg13_lv_pmos = 4.0e-05
inoise_total_n.xdut.xrdeg.nr1 = 1.0e-06
inoise_total_n.xdut.xrdeg.nr1_body thermal noise = 1.0e-06
vn_uvrms = 5.0e+01
"""


def test_known_answer(tmp_path):
    record = tmp_path / "shares.txt"
    record.write_text(RECORD)
    total, shares = noise_shares.read_shares(record)
    assert total == 5e-5
    # 3^2 / 5^2 and 4^2 / 5^2; parts are not counted twice
    assert shares["xdut.xm1"] == pytest.approx(0.36)
    assert shares["xdut.xmt"] == pytest.approx(0.64)
    assert shares["xdut.xrdeg"] == pytest.approx(4e-4)
    assert set(shares) == {"xdut.xm1", "xdut.xmt", "xdut.xrdeg"}


def test_report_orders_largest_first(tmp_path, capsys):
    record = tmp_path / "shares.txt"
    record.write_text(RECORD)
    assert noise_shares.main([str(record)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[0] == "xdut.xmt" and lines[2].split()[0] == "xdut.xm1"


def test_missing_total_fails(tmp_path):
    record = tmp_path / "shares.txt"
    record.write_text(RECORD.replace("inoise_total = 5.0e-05\n", ""))
    assert noise_shares.main([str(record)]) == 1


def test_no_contributions_fails(tmp_path):
    record = tmp_path / "shares.txt"
    record.write_text("inoise_total = 5.0e-05\n")
    assert noise_shares.main([str(record)]) == 1


def test_missing_file_fails(tmp_path):
    assert noise_shares.main([str(tmp_path / "absent.txt")]) == 1
