# ----------------------------------------------------------------------------
# test_sigma_tail.py - tests of the mismatch tail
# ----------------------------------------------------------------------------

import pytest

from tools.sigma_tail import main, sample_values, tail_range


def write_samples(folder, levels, name="pixel_dark_level_v"):
    for sample, level in enumerate(levels, start=1):
        run = folder / f"typical_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"gain_00 = 2.7\n{name} = {level}\n")
    (folder / "typical").mkdir()
    (folder / "typical" / "post.log").write_text(f"{name} = 9.9\n")
    return folder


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


def test_samples_in_order_without_the_corner_run(tmp_path):
    levels = [1.2, 1.1, 1.3, 1.0, 1.25, 1.15, 1.05, 1.35, 1.22, 1.18, 1.12]
    write_samples(tmp_path, levels)
    found = sample_values(tmp_path, ["pixel_dark_level_v"])
    assert found["pixel_dark_level_v"] == levels


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [1.2, 1.1], name="dark_level_v")
    with pytest.raises(ValueError, match="pixel_dark_level_v"):
        sample_values(tmp_path, ["pixel_dark_level_v"])


def test_garbled_value_fails(tmp_path):
    write_samples(tmp_path, ["abc", 1.1])
    with pytest.raises(ValueError, match="unparsed"):
        sample_values(tmp_path, ["pixel_dark_level_v"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample folders"):
        sample_values(tmp_path, ["pixel_dark_level_v"])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(OSError):
        main([str(tmp_path / "none"), "pixel_dark_level_v"])


def test_main_prints_the_band(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    main([str(tmp_path), "pixel_dark_level_v", "--sigmas", "3"])
    assert "3 sigma -1.0000 to 5.0000" in capsys.readouterr().out
