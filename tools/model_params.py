# ----------------------------------------------------------------------------
# model_params.py - column model parameters from block simulations
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

from tools.gain import chain_gain, fd_volts
from tools.linearity import fit_line

# Every parameter of the column model, in SI units, by its plusarg name.
NAMES = [
    "vclamp", "fd_reset", "c_fd", "a1", "x_dark", "ky", "pedestal",
    "vref", "a2", "col_offset",
    "vcm", "amp_gain", "amp_offset", "aout_min", "aout_max",
    "vcmsh", "vrh", "sh_gain", "sh_offset", "shout_max",
]


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    return value


def _figure(figures, name):
    if name not in figures:
        raise ValueError(f"no figure {name}")
    return _number(name, figures[name])


def _ratio(name, rise, run):
    rise = _number(f"{name} rise", rise)
    run = _number(f"{name} run", run)
    if run == 0:
        raise ValueError(f"{name}: no step to divide by")
    return rise / run


# ---------------------------------------------------------------- pixel

def pixel_parameters(figures, charge):
    """FD capacitance, A1, dark X and pedestal from a dark and a lit pixel.

    FD volts are read at the ends of the two samples and X and Y once
    SAMPLE has fallen, so A1 holds in the state the chain gain is defined in.
    """
    charge = _number("charge", charge)
    if charge <= 0:
        raise ValueError(f"charge {charge} C is not positive")
    dark = fd_volts(_figure(figures, "fd_rst_dark"), _figure(figures, "fd_sig_dark"))
    lit = fd_volts(_figure(figures, "fd_rst_lit"), _figure(figures, "fd_sig_lit"))
    step = lit - dark
    if step <= 0:
        raise ValueError(f"FD volts difference {step} V is not positive")

    x_fall_dark = _figure(figures, "x_rst_dark") - _figure(figures, "x_end_dark")
    x_fall_lit = _figure(figures, "x_rst_lit") - _figure(figures, "x_end_lit")
    return {
        "fd_reset": _figure(figures, "fd_rst_dark"),
        "c_fd":     charge / step,
        "a1":       (x_fall_lit - x_fall_dark) / step,
        "x_dark":   _figure(figures, "x_rst_dark"),
        "pedestal": _figure(figures, "y_end_dark") - _figure(figures, "vclamp"),
        "vclamp":   _figure(figures, "vclamp"),
        "fd_step":  step,
    }


def coupling_ratio(x_before, x_after, y_before, y_after):
    """C2/(C2+Cp), the move of floating Y over a step on X."""
    return _ratio("coupling", _number("y_after", y_after) - _number("y_before", y_before),
                  _number("x_after", x_after) - _number("x_before", x_before))


# ---------------------------------------------------------------- column line

def column_parameters(y_high, y_low, col_high, col_low, vref, col_dark, pedestal):
    """A2 as the chord over the signal range, and the dark column offset.

    The offset is what the dark read shows at the column beyond A2 times the
    pedestal, which takes in SF2's channel charge as SEL rises.
    """
    a2 = _ratio("A2", _number("col_high", col_high) - _number("col_low", col_low),
                _number("y_high", y_high) - _number("y_low", y_low))
    vref = _number("vref", vref)
    offset = _number("col_dark", col_dark) - vref - a2 * _number("pedestal", pedestal)
    return {"a2": a2, "vref": vref, "col_offset": offset}


# ---------------------------------------------------------------- amplifier and S/H

def amplifier_parameters(levels, outputs, vcm, clip_high, clip_low):
    """Cs/Cf in effect and the offset from a line fit, and the output limits.

    levels are COL - VREF in the linear range and outputs the amplifier
    output at the end of AMP. clip_high and clip_low are the outputs for a
    level far beyond each end, which must lie past the linear outputs.
    """
    slope, intercept = fit_line(levels, outputs)
    vcm = _number("vcm", vcm)
    high = _number("clip_high", clip_high)
    low = _number("clip_low", clip_low)
    if not high > max(outputs) or not low < min(outputs):
        raise ValueError(f"limits {low} and {high} V do not enclose the linear outputs")
    return {"vcm": vcm, "amp_gain": slope, "amp_offset": intercept - vcm,
            "aout_min": low, "aout_max": high}


def sample_hold_parameters(inputs, held, vcmsh, vrh):
    """Gain and offset of held = VCMSH + (VRH - input) gain + offset."""
    slope, intercept = fit_line(inputs, held)
    vcmsh = _number("vcmsh", vcmsh)
    vrh = _number("vrh", vrh)
    gain = -slope
    if gain <= 0:
        raise ValueError(f"S/H gain {gain} is not positive, so the hold does not invert")
    return {"vcmsh": vcmsh, "vrh": vrh, "sh_gain": gain,
            "sh_offset": intercept - vcmsh - gain * vrh}


# ---------------------------------------------------------------- agreement

def gain_error_pct(model, transistor):
    """Distance of the model's chain gain from the transistor chain's, in %."""
    model = _number("model gain", model)
    transistor = _number("transistor gain", transistor)
    if transistor <= 0:
        raise ValueError(f"transistor gain {transistor} is not positive")
    return 100.0 * abs(model - transistor) / transistor


def read_model_rows(text, rows):
    """Rows printed by the column testbench, as a list of dicts by row."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "row":
            continue
        if len(fields) != 14:
            raise ValueError(f"garbled model line: {line.strip()}")
        row = int(fields[1])
        if row in found:
            raise ValueError(f"model printed row {row} twice")
        values = {}
        for key, value in zip(fields[2::2], fields[3::2]):
            values[key] = _number(key, value)
        if set(values) != {"light", "fd_volts", "col", "aout", "shout", "vref"}:
            raise ValueError(f"garbled model line: {line.strip()}")
        found[row] = values
    missing = [row for row in range(rows) if row not in found]
    if missing:
        raise ValueError(f"model printed no line for rows {missing}")
    return [found[row] for row in range(rows)]


def model_chain_gain(dark, lit):
    """Column fall over FD volts between a dark and a lit model row."""
    return chain_gain(dark["col"], lit["col"], dark["fd_volts"], lit["fd_volts"])


# ---------------------------------------------------------------- files

def plusargs(parameters):
    """Icarus plusargs for every model parameter."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return [f"+{name}={_number(name, parameters[name]):.9e}" for name in NAMES]


def write_parameters(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    values = {name: _number(name, parameters[name]) for name in NAMES}
    Path(path).write_text(json.dumps(values, indent=2) + "\n")


def read_parameters(path):
    values = json.loads(Path(path).read_text())
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return {name: _number(name, values[name]) for name in NAMES}
