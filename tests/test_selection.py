# ----------------------------------------------------------------------------
# test_selection.py - tests of the least-margin selection
# ----------------------------------------------------------------------------

import math

import pytest

from tools.selection import least_margin


def test_above_high_limit_first_and_last():
    assert least_margin([4.2, 3.0, 2.5, 3.1], 2.0, 4.0) == (0, pytest.approx(4.2))
    assert least_margin([3.0, 2.5, 3.1, 4.2], 2.0, 4.0) == (3, pytest.approx(4.2))


def test_below_low_limit_first_and_last():
    assert least_margin([1.9, 3.0, 3.5, 2.2], 2.0, 4.0) == (0, pytest.approx(1.9))
    assert least_margin([3.0, 3.5, 2.2, 1.9], 2.0, 4.0) == (3, pytest.approx(1.9))


def test_high_side_beats_lowest_value():
    # the lowest value is not the worst here
    assert least_margin([2.1, 3.95], 2.0, 4.0) == (1, pytest.approx(3.95))
    assert least_margin([3.95, 2.1], 2.0, 4.0) == (0, pytest.approx(3.95))


def test_low_side_beats_highest_value():
    assert least_margin([3.9, 2.02], 2.0, 4.0) == (1, pytest.approx(2.02))
    assert least_margin([2.02, 3.9], 2.0, 4.0) == (0, pytest.approx(2.02))


def test_both_limits_broken():
    assert least_margin([1.95, 4.2], 2.0, 4.0) == (1, pytest.approx(4.2))
    assert least_margin([4.02, 1.7], 2.0, 4.0) == (1, pytest.approx(1.7))


@pytest.mark.parametrize("values", [[], [3.0, math.nan]])
def test_bad_input(values):
    with pytest.raises(ValueError):
        least_margin(values, 2.0, 4.0)
