# ---------------------------------------------------------------------------
# test_wrdata.py  Tests of the wrdata reader
# ---------------------------------------------------------------------------
import pytest

from benches.wrdata import read_columns


def test_reads_rows(tmp_path):
    record = tmp_path / "r.txt"
    record.write_text("0 1 0 2\n\n1e-9 3 1e-9 4\n")
    data = read_columns(record, 4)
    assert data.shape == (2, 4) and data[1, 3] == 4


@pytest.mark.parametrize("text", ["0 1\n1 2 3\n", "0 1\n1 x\n", "0 1\n1 nan\n", "1 1\n0 2\n", "0 1\n"])
def test_garbled_records_fail(tmp_path, text):
    record = tmp_path / "r.txt"
    record.write_text(text)
    with pytest.raises(ValueError):
        read_columns(record, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.txt", 2)
