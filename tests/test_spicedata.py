import numpy as np
import pytest

from frontend.spicedata import SpiceDataError, read_table, report


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_real_and_complex_columns(tmp_path):
    path = write(tmp_path, " frequency v(b) v(b) i(v1)\n 1e8 0.5 -0.25 2\n 2e8 0.1 0.3 4\n")
    table = read_table(path)
    assert np.allclose(table["frequency"], [1e8, 2e8])
    assert np.allclose(table["v(b)"], [0.5 - 0.25j, 0.1 + 0.3j])
    assert np.allclose(table["i(v1)"], [2, 4])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceDataError):
        read_table(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(SpiceDataError):
        read_table(write(tmp_path, " time v(a)\n 0 1\n 1e-9 nan\n"))
    with pytest.raises(SpiceDataError):
        read_table(write(tmp_path, " time v(a)\n 0 1\n 1e-9\n"))
    with pytest.raises(SpiceDataError):
        read_table(write(tmp_path, " time v(a)\n 0 x\n"))


def test_report_refuses_nan(capsys):
    report("gain_db", 12.5)
    assert capsys.readouterr().out.strip() == "gain_db = 12.5"
    with pytest.raises(SpiceDataError):
        report("gain_db", float("nan"))
