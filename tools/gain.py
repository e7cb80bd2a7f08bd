# ----------------------------------------------------------------------------
# gain.py - floating-diffusion volts and chain gain
# ----------------------------------------------------------------------------

import math


def _number(name, value):
    value = float(value)
    if math.isnan(value) or math.isinf(value):
        raise ValueError(f"{name} is not a finite number")
    return value


def fd_volts(fd_end_reset_sample, fd_end_signal_sample):
    """FD at the end of the reset sample less FD at the end of the signal sample."""
    reset = _number("fd_end_reset_sample", fd_end_reset_sample)
    signal = _number("fd_end_signal_sample", fd_end_signal_sample)
    return reset - signal


def chain_gain(out_dark, out_lit, fd_volts_dark, fd_volts_lit):
    """Output fall over the FD volts added by light, positive for a working chain."""
    dark = _number("out_dark", out_dark)
    lit = _number("out_lit", out_lit)
    step = _number("fd_volts_lit", fd_volts_lit) - _number("fd_volts_dark", fd_volts_dark)
    if step <= 0:
        raise ValueError(f"FD volts difference {step} V is not positive")
    return (dark - lit) / step
