# ----------------------------------------------------------------------------
# test_wrdata.py - tests of the wrdata reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tools.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_ngspice_ramp():
    # 1 V/us ramp into 1 kohm and 1 pF, as written by ngspice
    data = read_wrdata(CASES / "wrdata_ramp.txt", ["v(a)", "v(b)"])
    assert set(data) == {"time", "v(a)", "v(b)"}
    assert len(data["time"]) == 5
    np.testing.assert_allclose(data["v(a)"], data["time"] * 1e6, rtol=1e-6, atol=1e-12)
    assert data["v(b)"][2] == pytest.approx(2.64462810e-05)


def test_columns_by_name(tmp_path):
    path = write(tmp_path, " time  v(x)  v(y)\n 0 1 -2\n 1e-9 3 -4\n")
    data = read_wrdata(path, ["v(y)", "v(x)"])
    np.testing.assert_array_equal(data["v(x)"], [1, 3])
    np.testing.assert_array_equal(data["v(y)"], [-2, -4])
    np.testing.assert_array_equal(data["time"], [0, 1e-9])


def test_inner_net_of_a_drawn_block(tmp_path):
    path = write(tmp_path, " time  v(xtile.x00_fd)  v(xtile.x01.fd)\n 0 1 2\n 1e-9 3 4\n")
    data = read_wrdata(path, ["v(xtile.x00.fd)", "v(xtile.x01.fd)"])
    np.testing.assert_array_equal(data["v(xtile.x00.fd)"], [1, 3])
    np.testing.assert_array_equal(data["v(xtile.x01.fd)"], [2, 4])


def test_top_level_name_is_not_flattened(tmp_path):
    path = write(tmp_path, " time  v(x_fd)\n 0 1\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(x.fd)"])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(x)"])


def test_missing_name(tmp_path):
    path = write(tmp_path, " time  v(x)\n 0 1\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(y)"])


def test_non_numeric_field(tmp_path):
    path = write(tmp_path, " time  v(x)\n 0 1\n 1e-9 abc\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(x)"])


def test_ragged_row(tmp_path):
    path = write(tmp_path, " time  v(x)  v(y)\n 0 1 2\n 1e-9 3\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(x)"])


def test_header_only(tmp_path):
    path = write(tmp_path, " time  v(x)\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(x)"])


def test_no_header(tmp_path):
    path = write(tmp_path, " 0 1\n 1e-9 2\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(x)"])
