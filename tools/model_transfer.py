#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_transfer.py - column model transfer curve, table and plot
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tools.linearity import fit_line, linear_swing
from tools.model_params import read_parameters
from tools.model_run import run_model
from tools.runlog import print_figures

LEVELS      = 81      # dark and 80 steps
SPAN        = 2.0     # last level, in charges of full scale
FULL_SCALE  = 0.2     # V at the column line
MARGIN      = 1e-3    # V, an amplifier output this close to a limit counts as clipped
TOLERANCE   = 0.01
ERROR_SCALE = 1e-4    # V, half height of the error plot


def full_scale_charge(parameters):
    """Charge that moves the column line by FULL_SCALE, from the chain gain."""
    gain = parameters["ky"] * parameters["a1"] * parameters["a2"]
    if gain <= 0:
        raise ValueError(f"chain gain {gain} is not positive")
    return FULL_SCALE / gain * parameters["c_fd"]


def unclipped(aout, parameters):
    """Levels whose amplifier output lies inside its range."""
    aout = np.asarray(aout, dtype=float)
    return (aout > parameters["aout_min"] + MARGIN) & (aout < parameters["aout_max"] - MARGIN)


def residual(x, y, inside):
    """Distance from the straight line fitted to the inside points, for every point."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than 3 unclipped levels to fit")
    slope, intercept = fit_line(x[inside], y[inside])
    return y - (slope * x + intercept), slope


def write_table(path, columns):
    names = list(columns)
    lines = [",".join(names)]
    for values in zip(*columns.values()):
        lines.append(",".join(f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def plot(path, fd, col, shout, col_error, shout_error, inside):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    edge = fd[inside][-1]

    # levels
    upper.plot(fd, shout, ".-", color="tab:blue", markersize=3, linewidth=0.8, label="S/H output")
    upper.plot(fd, col, ".-", color="tab:orange", markersize=3, linewidth=0.8, label="column line")
    upper.axvline(edge, color="tab:gray", linewidth=0.8, linestyle="--")
    upper.set_ylabel("level (V)", fontsize=8)
    upper.legend(fontsize=7, loc="center right")
    upper.set_title("Column model at typical, levels against FD volts", fontsize=9)

    # linearity error, within the fitted range
    lower.plot(fd[inside], shout_error[inside] * 1e3, ".", color="tab:blue", markersize=3,
               label="S/H output")
    lower.plot(fd[inside], col_error[inside] * 1e3, ".", color="tab:orange", markersize=3,
               label="column line")
    lower.axvline(edge, color="tab:gray", linewidth=0.8, linestyle="--")
    lower.set_xlabel("FD volts (V)", fontsize=8)
    lower.set_ylabel("error from line (mV)", fontsize=8)
    lower.legend(fontsize=7, loc="lower left")
    lower.set_ylim(-ERROR_SCALE * 1e3, ERROR_SCALE * 1e3)

    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Column model transfer curve")
    parser.add_argument("parameters", help="model_parameters.json written by the model bench")
    parser.add_argument("table", help="CSV table to write; the model runs in its folder")
    parser.add_argument("png", help="plot to write")
    args = parser.parse_args()

    parameters = read_parameters(args.parameters)
    charges = np.linspace(0, SPAN * full_scale_charge(parameters), LEVELS)
    rows = run_model(Path(args.table).resolve().parent, list(charges), parameters, "transfer")

    fd = np.array([row["fd_volts"] for row in rows])
    col = np.array([row["col"] for row in rows])
    aout = np.array([row["aout"] for row in rows])
    shout = np.array([row["shout"] for row in rows])
    inside = unclipped(aout, parameters)
    if not inside[0]:
        raise ValueError("the dark level is clipped at the amplifier")
    col_error, col_slope = residual(fd, col, inside)
    shout_error, shout_slope = residual(fd, shout, inside)

    write_table(args.table, {
        "charge_fc": charges * 1e15, "fd_volts_v": fd, "col_v": col, "aout_v": aout,
        "shout_v": shout, "col_error_mv": col_error * 1e3, "shout_error_mv": shout_error * 1e3,
        "unclipped": inside.astype(float),
    })
    plot(args.png, fd, col, shout, col_error, shout_error, inside)

    figures = [
        ("levels",             LEVELS,                                        "{:d}"),
        ("fd_volts_max_v",     fd[-1],                                        "{:.4f}"),
        ("col_gain",           -col_slope,                                    "{:.4f}"),
        ("sh_gain_per_fd",     shout_slope,                                   "{:.4f}"),
        ("unclipped_fd_v",     fd[inside][-1],                                "{:.4f}"),
        ("col_error_max_mv",   np.max(np.abs(col_error[inside])) * 1e3,       "{:.4f}"),
        ("sh_error_max_mv",    np.max(np.abs(shout_error[inside])) * 1e3,     "{:.4f}"),
        ("sh_linear_swing_v",  linear_swing(fd, shout, TOLERANCE),            "{:.4f}"),
        ("sh_dark_v",          shout[0],                                      "{:.4f}"),
        ("sh_last_v",          shout[-1],                                     "{:.4f}"),
    ]
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model_transfer: {error}", file=sys.stderr)
        sys.exit(1)
