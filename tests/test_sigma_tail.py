# ----------------------------------------------------------------------------
# test_sigma_tail.py - tests of the mismatch tail
# ----------------------------------------------------------------------------

import pytest

from tools.sigma_tail import main, sample_values, tail_range


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_tail_known():
    # mean 2, sample standard deviation 1
    mean, low, high = tail_range([1.0, 2.0, 3.0], 4.5)
    assert mean == pytest.approx(2.0)
    assert low == pytest.approx(2.0 - 4.5)
    assert high == pytest.approx(2.0 + 4.5)


def test_tail_uses_the_sample_deviation():
    # ddof 1: two values 0 and 2 give 1.414, not 1
    _, low, high = tail_range([0.0, 2.0], 1.0)
    assert high - low == pytest.approx(2 * 2 ** 0.5)


def test_tail_rejects_bad_input():
    with pytest.raises(ValueError):
        tail_range([1.0], 3)
    with pytest.raises(ValueError):
        tail_range([1.0, float("nan")], 3)
    with pytest.raises(ValueError):
        tail_range([1.0, 2.0], 0)


def test_sample_values_keep_only_samples(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "dark_level_mismatch,typical sample 1,1.20,V,extracted",
        "dark_level_mismatch,typical sample 1,1.24,V,extracted",
        "dark_level_mismatch,typical sample 2,1.10,V,extracted",
        "dark_level_mismatch,typical,1.50,V,extracted",
        "full_scale_level_mismatch,typical sample 1,0.40,V,extracted",
    ])
    values, samples = sample_values(path, "dark_level_mismatch")
    assert sorted(values) == [1.10, 1.20, 1.24]
    assert samples == 2


def test_missing_row_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["dark_level,typical,1.2,V,extracted"])
    with pytest.raises(ValueError, match="no sample values"):
        sample_values(path, "dark_level_mismatch")


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["dark_level_mismatch,typical sample 1,abc,V,x"])
    with pytest.raises(ValueError, match="unparsed"):
        sample_values(path, "dark_level_mismatch")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        main([str(tmp_path / "none.csv"), "dark_level_mismatch"])


def test_main_prints_the_band(tmp_path, capsys):
    path = write_values(tmp_path / "values.csv", [
        "dark_level_mismatch,typical sample 1,1.0,V,x",
        "dark_level_mismatch,typical sample 2,2.0,V,x",
        "dark_level_mismatch,typical sample 3,3.0,V,x",
    ])
    main([str(path), "dark_level_mismatch", "--sigmas", "3"])
    assert "3 sigma -1.0000 to 5.0000" in capsys.readouterr().out
