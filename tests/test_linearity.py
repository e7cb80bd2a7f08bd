# ----------------------------------------------------------------------------
# test_linearity.py - tests of the line fit and linear swing
# ----------------------------------------------------------------------------

import math

import pytest

from tools.linearity import fit_line, is_monotonic, linear_swing, max_deviation


def test_fit_line_known():
    slope, intercept = fit_line([0, 1, 2, 3], [1.2, 0.8, 0.4, 0.0])
    assert slope == pytest.approx(-0.4)
    assert intercept == pytest.approx(1.2)


def test_fit_line_least_squares():
    # residuals -e/3, 2e/3, -e/3 around slope 1, intercept e/3
    slope, intercept = fit_line([0, 1, 2], [0, 1.3, 2])
    assert slope == pytest.approx(1.0)
    assert intercept == pytest.approx(0.1)


# ---------------------------------------------------------------- linear swing

def test_swing_stops_at_clipping():
    charge = [0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30]
    output = [1.20, 1.00, 0.80, 0.60, 0.40, 0.30, 0.28]
    assert linear_swing(charge, output) == pytest.approx(0.80)


def test_swing_tolerance_edge():
    # the middle point lies 2e/3 off the fit against a 2 V span
    assert linear_swing([0, 1, 2], [0, 1.029, 2]) == pytest.approx(2.0)
    assert linear_swing([0, 1, 2], [0, 1.031, 2]) == 0.0


def test_swing_tolerance_argument():
    assert linear_swing([0, 1, 2], [0, 1.05, 2], tolerance=0.05) == pytest.approx(2.0)
    assert linear_swing([0, 1, 2], [0, 1.05, 2]) == 0.0


def test_swing_dark_first():
    # a bent dark end gives no linear range, although the bright end is straight
    charge = [0, 1, 2, 3, 4]
    output = [1.2, 1.1, 0.8, 0.5, 0.2]
    assert linear_swing(charge, output) == 0.0
    assert linear_swing(charge[::-1], output[::-1]) == pytest.approx(0.9)


@pytest.mark.parametrize("x, y", [
    ([0, 1], [0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, math.nan, 2]),
    ([0, math.nan, 2], [0, 1, 2]),
])
def test_swing_bad_input(x, y):
    with pytest.raises(ValueError):
        linear_swing(x, y)
    with pytest.raises(ValueError):
        fit_line(x, y)


# ---------------------------------------------------------------- monotonic

def test_monotonic_falling_and_rising():
    assert is_monotonic([1.2, 1.0, 0.7, 0.5])
    assert is_monotonic([0.5, 0.7, 1.0, 1.2])


def test_monotonic_reversal():
    assert not is_monotonic([1.2, 1.0, 1.05, 0.5])
    assert not is_monotonic([0.5, 0.7, 0.6, 1.2])


def test_monotonic_flat_step():
    assert not is_monotonic([1.2, 1.0, 1.0, 0.5])


@pytest.mark.parametrize("y", [[1.0, 0.5], [1.0, math.nan, 0.5]])
def test_monotonic_bad_input(y):
    with pytest.raises(ValueError):
        is_monotonic(y)


# ---------------------------------------------------------------- largest deviation

def test_deviation_known():
    # residuals -e/3, 2e/3, -e/3 with e = 0.3 around the least-squares line
    assert max_deviation([0, 1, 2], [0, 1.3, 2]) == pytest.approx(0.2)


def test_deviation_sign_follows_the_point():
    assert max_deviation([0, 1, 2], [0, 0.7, 2]) == pytest.approx(-0.2)


def test_deviation_of_a_line_is_zero():
    assert max_deviation([0.63, 0.53, 0.43], [1.2, 0.8, 0.4]) == pytest.approx(0.0, abs=1e-12)


def test_deviation_picks_the_largest_in_either_order():
    x = [0, 1, 2, 3, 4]
    bent = [0, 1.1, 2, 3, 4]
    later = [0, 1, 2, 3.3, 4]
    assert abs(max_deviation(x, bent)) < abs(max_deviation(x, later))
    assert abs(max_deviation(x[::-1], later[::-1])) > abs(max_deviation(x[::-1], bent[::-1]))


def test_deviation_rejects_bad_input():
    with pytest.raises(ValueError):
        max_deviation([0, 1], [0, 1])
    with pytest.raises(ValueError):
        max_deviation([0, 1, 2], [0, math.nan, 2])
    with pytest.raises(ValueError):
        max_deviation([1, 1, 1], [0, 1, 2])
