# ----------------------------------------------------------------------------
# test_ripple.py - tests of the rms output difference
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools.ripple import read_run, rms_difference, window_grid, worst

WINDOWS = [(1e-6, 4e-6), (6e-6, 9e-6)]


def sine(time, amplitude, frequency=1e6, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


# ---------------------------------------------------------------- known answers

def test_sine_against_zero():
    time = np.linspace(0, 10e-6, 10001)
    rms = rms_difference(time, sine(time, 0.025), time, np.zeros_like(time), WINDOWS)
    assert rms == pytest.approx(0.025 / math.sqrt(2), rel=1e-3)


def test_constant_offset():
    time = np.linspace(0, 10e-6, 101)
    rms = rms_difference(time, np.full_like(time, 0.7003), time, np.full_like(time, 0.7), WINDOWS)
    assert rms == pytest.approx(3e-4, rel=1e-6)


def test_identical_runs():
    time = np.linspace(0, 10e-6, 2001)
    trace = 0.6 + sine(time, 0.01)
    assert rms_difference(time, trace, time, trace, WINDOWS) == pytest.approx(0, abs=1e-12)


def test_different_time_points():
    # A ramp is exact under linear interpolation, whatever the points.
    time_a = np.linspace(0, 10e-6, 1001)
    time_b = np.sort(np.concatenate([[0, 10e-6], np.random.default_rng(7).uniform(0, 10e-6, 500)]))
    a = 0.5 + 2e3 * time_a
    b = 0.5 + 2e3 * time_b - 0.002
    assert rms_difference(time_a, a, time_b, b, WINDOWS) == pytest.approx(0.002, rel=1e-6)


def test_outside_windows_ignored():
    time = np.linspace(0, 10e-6, 10001)
    a = np.where((time > 4.5e-6) & (time < 5.5e-6), 1.0, 0.0)
    assert rms_difference(time, a, time, np.zeros_like(time), WINDOWS) == 0.0


def test_grid_is_uniform():
    grid = window_grid([(1e-6, 2e-6)], step=1e-9)
    assert len(grid) == 1001
    np.testing.assert_allclose(np.diff(grid), 1e-9, rtol=1e-9)


# ---------------------------------------------------------------- worst case

def test_worst_in_both_orders():
    assert worst({"rms_000_col0_mv": 0.4, "rms_180_col0_mv": 0.7}) == ("rms_180_col0_mv", 0.7)
    assert worst({"rms_180_col0_mv": 0.7, "rms_000_col0_mv": 0.4}) == ("rms_180_col0_mv", 0.7)


def test_worst_empty():
    with pytest.raises(ValueError):
        worst({})


def test_worst_nan():
    with pytest.raises(ValueError):
        worst({"rms_000_col0_mv": math.nan, "rms_090_col0_mv": 0.3})


# ---------------------------------------------------------------- bad input

def test_window_past_run():
    time = np.linspace(0, 5e-6, 101)
    with pytest.raises(ValueError):
        rms_difference(time, np.zeros_like(time), time, np.zeros_like(time), WINDOWS)


def test_empty_window():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        rms_difference(time, np.zeros_like(time), time, np.zeros_like(time), [(3e-6, 3e-6)])


def test_time_not_rising():
    time = np.linspace(0, 10e-6, 101)
    time[50] = time[49]
    with pytest.raises(ValueError):
        rms_difference(time, np.zeros_like(time), time, np.zeros_like(time), WINDOWS)


def test_nan_sample():
    time = np.linspace(0, 10e-6, 101)
    a = np.zeros_like(time)
    a[30] = math.nan
    with pytest.raises(ValueError):
        rms_difference(time, a, time, np.zeros_like(time), WINDOWS)


def test_length_mismatch():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        rms_difference(time, np.zeros(100), time, np.zeros_like(time), WINDOWS)


def test_missing_run_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_run(tmp_path / "ripple_090.txt")


def test_garbled_run_file(tmp_path):
    path = tmp_path / "ripple_090.txt"
    path.write_text(" time  v(col0)  v(col1)\n 0 0.6 0.6\n 5e-9 0.6 garbled\n")
    with pytest.raises(ValueError):
        read_run(path)


def test_run_file_without_column(tmp_path):
    path = tmp_path / "ripple_090.txt"
    path.write_text(" time  v(col0)\n 0 0.6\n 5e-9 0.6\n")
    with pytest.raises(ValueError):
        read_run(path)


def test_run_file_read(tmp_path):
    path = tmp_path / "ripple_ref.txt"
    path.write_text(" time  v(col0)  v(col1)\n 0 0.61 0.52\n 5e-9 0.62 0.53\n")
    time, columns = read_run(path)
    np.testing.assert_array_equal(time, [0, 5e-9])
    np.testing.assert_array_equal(columns[0], [0.61, 0.62])
    np.testing.assert_array_equal(columns[1], [0.52, 0.53])
