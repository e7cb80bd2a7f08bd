# ----------------------------------------------------------------------------
# test_gain.py - tests of FD volts and chain gain
# ----------------------------------------------------------------------------

import math

import pytest

from tools.gain import chain_gain, fd_volts


def test_fd_volts_sign():
    assert fd_volts(1.10, 0.95) == pytest.approx(0.15)
    assert fd_volts(0.95, 1.10) == pytest.approx(-0.15)


def test_chain_gain_known():
    assert chain_gain(1.20, 0.90, 0.01, 0.11) == pytest.approx(3.0)


def test_chain_gain_from_fd_samples():
    dark = fd_volts(1.17, 1.16)
    lit = fd_volts(1.17, 0.96)
    assert chain_gain(0.72, 0.58, dark, lit) == pytest.approx(0.70)


def test_chain_gain_output_rising_is_negative():
    assert chain_gain(0.90, 1.20, 0.01, 0.11) == pytest.approx(-3.0)


@pytest.mark.parametrize("dark, lit", [(0.11, 0.01), (0.05, 0.05)])
def test_chain_gain_fd_not_rising(dark, lit):
    with pytest.raises(ValueError):
        chain_gain(1.20, 0.90, dark, lit)


def test_chain_gain_nan():
    with pytest.raises(ValueError):
        chain_gain(math.nan, 0.90, 0.01, 0.11)
