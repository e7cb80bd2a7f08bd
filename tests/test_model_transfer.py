# ----------------------------------------------------------------------------
# test_model_transfer.py - tests of the model transfer curve's fit
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools.model_transfer import full_scale_charge, residual, unclipped

LIMITS = {"aout_min": 0.05, "aout_max": 1.65}


def test_full_scale_charge_known():
    parameters = {"ky": 0.9, "a1": 0.8, "a2": 0.5, "c_fd": 1.8e-15}
    # 0.2 V over a chain gain of 0.36 is 0.556 V at FD
    assert full_scale_charge(parameters) == pytest.approx(1.0e-15)


def test_full_scale_charge_bad_gain():
    with pytest.raises(ValueError):
        full_scale_charge({"ky": 0.9, "a1": -0.8, "a2": 0.5, "c_fd": 1.8e-15})


@pytest.mark.parametrize("order", [1, -1])
def test_unclipped_both_orders(order):
    aout = np.array([1.66, 1.2, 0.6, 0.0505, 0.05])[::order]
    assert list(unclipped(aout, LIMITS)) == [False, True, True, False, False][::order]


def test_residual_known():
    x = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    y = 0.6 - 0.7 * x
    y[4] = 0.2                        # clipped level, outside the fit
    inside = np.array([True, True, True, True, False])
    error, slope = residual(x, y, inside)
    assert slope == pytest.approx(-0.7)
    assert error[:4] == pytest.approx([0, 0, 0, 0], abs=1e-12)
    assert error[4] == pytest.approx(0.2 - 0.32)


def test_residual_too_few_levels():
    with pytest.raises(ValueError):
        residual([0.0, 0.1, 0.2], [0.6, 0.5, 0.4], np.array([True, True, False]))


def test_residual_nan():
    with pytest.raises(ValueError):
        residual([0.0, 0.1, 0.2, 0.3], [0.6, math.nan, 0.4, 0.3], np.array([True] * 4))
