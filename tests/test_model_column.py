# ----------------------------------------------------------------------------
# test_model_column.py - column model in Icarus against hand numbers
# ----------------------------------------------------------------------------

import pytest

from tools.model_run import run_model

PARAMETERS = {
    "vclamp": 1.40, "fd_reset": 1.30, "c_fd": 1.6e-15, "a1": 0.8, "x_dark": 0.75,
    "ky": 0.9, "pedestal": -0.02,
    "vref": 0.64, "a2": 0.85, "col_offset": 0.005,
    "vcm": 1.20, "amp_gain": 4.0, "amp_offset": -0.010, "aout_min": 0.30, "aout_max": 1.45,
    "vcmsh": 0.50, "vrh": 1.30, "sh_gain": 0.95, "sh_offset": 0.003, "shout_max": 1.80,
}

# Each level by hand from the model's equations and PARAMETERS.
DARK = {"fd_volts": 0.0, "col": 0.628, "aout": 1.142, "shout": 0.6531}
LIT = {"fd_volts": 0.1, "col": 0.5668, "aout": 0.8972, "shout": 0.88566}
CLIPPED = {"fd_volts": 0.375, "col": 0.3985, "aout": 0.30, "shout": 1.453}
# full well past the FD floor of 0.3 V, and X held at the precharge level
SATURATED = {"fd_volts": 1.0, "col": 0.05425, "aout": 0.30, "shout": 1.453}


def check(row, expected):
    for name, value in expected.items():
        assert row[name] == pytest.approx(value, abs=1e-6), name


def test_dark_and_lit(tmp_path):
    dark, lit = run_model(tmp_path, [0.0, 0.16e-15], PARAMETERS)
    check(dark, DARK)
    check(lit, LIT)
    assert dark["vref"] == pytest.approx(0.64)


def test_rows_in_other_order(tmp_path):
    lit, dark = run_model(tmp_path, [0.16e-15, 0.0], PARAMETERS)
    check(lit, LIT)
    check(dark, DARK)


def test_clipping(tmp_path):
    clipped, saturated = run_model(tmp_path, [0.6e-15, 20e-15], PARAMETERS)
    check(clipped, CLIPPED)
    check(saturated, SATURATED)


def test_missing_parameter(tmp_path):
    values = dict(PARAMETERS)
    del values["sh_gain"]
    with pytest.raises(ValueError):
        run_model(tmp_path, [0.0, 0.16e-15], values)
