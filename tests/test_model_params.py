# ----------------------------------------------------------------------------
# test_model_params.py - tests of the column model's parameter fits
# ----------------------------------------------------------------------------

import math

import pytest

from tools.model_params import (
    NAMES, amplifier_parameters, column_parameters, coupling_ratio, gain_error_pct,
    model_chain_gain, pixel_parameters, plusargs, read_model_rows, read_parameters,
    sample_hold_parameters, write_parameters,
)

# a dark pixel whose FD drifts 20 mV and a lit pixel 100 mV beyond it, A1 = 0.9
PIXEL = {
    "fd_rst_dark": 1.30, "fd_sig_dark": 1.28, "fd_rst_lit": 1.31, "fd_sig_lit": 1.19,
    "x_rst_dark": 0.86, "x_end_dark": 0.842, "x_rst_lit": 0.87, "x_end_lit": 0.762,
    "y_end_dark": 1.375, "vclamp": 1.40,
}


# ---------------------------------------------------------------- pixel

def test_pixel_known():
    found = pixel_parameters(PIXEL, 0.15e-15)
    assert found["fd_step"] == pytest.approx(0.10)
    assert found["c_fd"] == pytest.approx(1.5e-15)
    assert found["a1"] == pytest.approx(0.9)
    assert found["x_dark"] == pytest.approx(0.86)
    assert found["fd_reset"] == pytest.approx(1.30)
    assert found["pedestal"] == pytest.approx(-0.025)


def test_pixel_swapped_pixels():
    swapped = dict(PIXEL)
    for name in ("fd_rst", "fd_sig", "x_rst", "x_end"):
        swapped[f"{name}_dark"], swapped[f"{name}_lit"] = PIXEL[f"{name}_lit"], PIXEL[f"{name}_dark"]
    with pytest.raises(ValueError):
        pixel_parameters(swapped, 0.15e-15)


@pytest.mark.parametrize("name, value", [
    ("fd_sig_lit", None), ("x_end_lit", math.nan), ("y_end_dark", "1.3x"),
])
def test_pixel_bad_figure(name, value):
    figures = dict(PIXEL)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ValueError):
        pixel_parameters(figures, 0.15e-15)


@pytest.mark.parametrize("charge", [0.0, -0.15e-15, math.inf])
def test_pixel_bad_charge(charge):
    with pytest.raises(ValueError):
        pixel_parameters(PIXEL, charge)


# ---------------------------------------------------------------- coupling and column line

def test_coupling_known():
    assert coupling_ratio(0.86, 0.76, 1.40, 1.306) == pytest.approx(0.94)
    assert coupling_ratio(0.76, 0.86, 1.306, 1.40) == pytest.approx(0.94)


def test_coupling_no_step():
    with pytest.raises(ValueError):
        coupling_ratio(0.86, 0.86, 1.40, 1.30)


def test_column_known():
    found = column_parameters(1.37, 1.29, 0.620, 0.548, 0.636, 0.627, -0.02)
    assert found["a2"] == pytest.approx(0.9)
    assert found["vref"] == pytest.approx(0.636)
    # 0.627 - 0.636 less 0.9 x -20 mV
    assert found["col_offset"] == pytest.approx(0.009)


def test_column_bad_input():
    with pytest.raises(ValueError):
        column_parameters(1.37, 1.37, 0.62, 0.55, 0.636, 0.627, -0.02)
    with pytest.raises(ValueError):
        column_parameters(1.37, 1.29, math.nan, 0.55, 0.636, 0.627, -0.02)


# ---------------------------------------------------------------- amplifier and S/H

LEVELS = [0.0, -0.05, -0.10, -0.15]
OUTPUTS = [1.19 + 4.0 * level for level in LEVELS]


@pytest.mark.parametrize("order", [1, -1])
def test_amplifier_known(order):
    found = amplifier_parameters(LEVELS[::order], OUTPUTS[::order], 1.20, 1.65, 0.05)
    assert found["amp_gain"] == pytest.approx(4.0)
    assert found["amp_offset"] == pytest.approx(-0.010)
    assert found["aout_max"] == pytest.approx(1.65)
    assert found["aout_min"] == pytest.approx(0.05)


@pytest.mark.parametrize("high, low", [(1.10, 0.05), (1.65, 0.60), (0.05, 1.65)])
def test_amplifier_limits_not_outside(high, low):
    with pytest.raises(ValueError):
        amplifier_parameters(LEVELS, OUTPUTS, 1.20, high, low)


def test_amplifier_bad_output():
    with pytest.raises(ValueError):
        amplifier_parameters(LEVELS, OUTPUTS[:3] + [math.nan], 1.20, 1.65, 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_sample_hold_known(order):
    inputs = [0.6, 0.8, 1.0, 1.2]
    held = [0.5 + (1.3 - level) * 0.94 + 0.002 for level in inputs]
    found = sample_hold_parameters(inputs[::order], held[::order], 0.5, 1.3)
    assert found["sh_gain"] == pytest.approx(0.94)
    assert found["sh_offset"] == pytest.approx(0.002)


def test_sample_hold_not_inverting():
    inputs = [0.6, 0.8, 1.0, 1.2]
    with pytest.raises(ValueError):
        sample_hold_parameters(inputs, [level - 0.1 for level in inputs], 0.5, 1.3)


# ---------------------------------------------------------------- agreement

def test_gain_error_both_orders():
    assert gain_error_pct(0.76, 0.74) == pytest.approx(100 * 0.02 / 0.74)
    assert gain_error_pct(0.72, 0.74) == pytest.approx(100 * 0.02 / 0.74)
    assert gain_error_pct(0.74, 0.72) == pytest.approx(100 * 0.02 / 0.72)


@pytest.mark.parametrize("model, transistor", [
    (0.74, 0.0), (0.74, -0.74), (math.nan, 0.74), (0.74, math.inf), ("x", 0.74),
])
def test_gain_error_bad(model, transistor):
    with pytest.raises(ValueError):
        gain_error_pct(model, transistor)


MODEL_TEXT = (
    "row 0 light 0 fd_volts 0 col 0.62 aout 1.19 shout 0.60 vref 0.636\n"
    "row 1 light 3.1e-11 fd_volts 0.1 col 0.546 aout 0.894 shout 0.88 vref 0.636\n"
    "model/readout_column_tb.sv:120: $finish called at 15460000 (1ps)\n"
)


def test_model_rows_and_gain():
    rows = read_model_rows(MODEL_TEXT, 2)
    assert rows[1]["col"] == pytest.approx(0.546)
    assert model_chain_gain(rows[0], rows[1]) == pytest.approx(0.74)


@pytest.mark.parametrize("text", [
    MODEL_TEXT.replace("col 0.546", "col nan"),
    MODEL_TEXT.replace("col 0.546", "col 0.546 extra"),
    MODEL_TEXT.replace("aout 0.894", "amp 0.894"),
    MODEL_TEXT.replace("row 1", "row 0"),
    MODEL_TEXT.splitlines()[0],
    "",
])
def test_model_rows_bad(text):
    with pytest.raises(ValueError):
        read_model_rows(text, 2)


# ---------------------------------------------------------------- files

def test_parameters_round_trip(tmp_path):
    values = {name: 0.5 + index for index, name in enumerate(NAMES)}
    write_parameters(tmp_path / "p.json", values)
    assert read_parameters(tmp_path / "p.json") == pytest.approx(values)
    assert f"+a1={values['a1']:.9e}" in plusargs(values)


def test_parameters_missing(tmp_path):
    values = {name: 1.0 for name in NAMES if name != "ky"}
    with pytest.raises(ValueError):
        plusargs(values)
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "p.json", values)
    (tmp_path / "q.json").write_text('{"a1": 0.9}')
    with pytest.raises(ValueError):
        read_parameters(tmp_path / "q.json")
