#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_transfer.py - pixel output against charge to a PNG
# ----------------------------------------------------------------------------

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tools.linearity import fit_line, is_monotonic, linear_swing
from tools.runlog import read_figures

RUN       = os.path.join(ROOT, "build/signoff/readout/spec/swing/typical")
TARGET    = os.path.join(ROOT, "doc/transfer.png")
LEVELS    = 12
TOLERANCE = 0.01


def read_levels(path):
    """Charge (C) and settled column level (V) of each swing level, by charge."""
    names = [f"charge_{k:02d}" for k in range(LEVELS)] + [f"out_{k:02d}" for k in range(LEVELS)]
    figures = read_figures(path, names)
    charge = np.array([figures[f"charge_{k:02d}"] for k in range(LEVELS)])
    output = np.array([figures[f"out_{k:02d}"] for k in range(LEVELS)])
    order = np.argsort(charge, kind="stable")
    return charge[order], output[order]


def linear_range(charge, output, tolerance=TOLERANCE):
    """Last point of the linear range, its fit (slope, intercept) and swing.

    The swing comes from the sign-off's own definition, and the range ends at
    the level whose distance from dark equals it.
    """
    if not is_monotonic(output):
        raise ValueError("output folds back, so it has no linear range")
    swing = linear_swing(charge, output, tolerance)
    if swing <= 0:
        raise ValueError("no linear range of three or more levels")
    span = np.abs(output - output[0])
    end = int(np.argmin(np.abs(span - swing)))
    if not np.isclose(span[end], swing, rtol=1e-9, atol=0):
        raise ValueError("linear swing matches no level")
    slope, intercept = fit_line(charge[:end + 1], output[:end + 1])
    return end, slope, intercept, swing


def main(folder, target):
    charge, output = read_levels(os.path.join(folder, "run.log"))
    end, slope, intercept, swing = linear_range(charge, output)

    femto = charge * 1e15
    fit = slope * charge + intercept
    residual = (output - fit) * 1e3
    limit = TOLERANCE * swing * 1e3
    inside = np.arange(len(charge)) <= end

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # levels and fit
    upper.plot(femto, fit, color="tab:gray", linewidth=0.8, linestyle="--",
               label=f"fit, {slope * 1e-15 * 1e3:.0f} mV/fC")
    upper.plot(femto[inside], output[inside], "o", color="tab:blue", markersize=4,
               label=f"linear, {swing * 1e3:.0f} mV")
    upper.plot(femto[~inside], output[~inside], "o", color="tab:red", markersize=4,
               fillstyle="none", label="beyond")
    upper.set_ylabel("pixel output (V)", fontsize=8)
    upper.legend(fontsize=7, loc="upper right")
    upper.set_title(f"Pixel output against charge, linear within {TOLERANCE:.0%} over "
                    f"{swing * 1e3:.0f} mV", fontsize=9)

    # residual, with levels off the scale drawn at its edge
    scale = 4 * limit
    clipped = np.clip(residual, -scale, scale)
    off = np.abs(residual) > scale
    lower.axhspan(-limit, limit, color="tab:green", alpha=0.25, label=f"+/-{limit:.1f} mV")
    lower.axvline(femto[end], color="tab:gray", linewidth=0.8)
    lower.plot(femto[inside], residual[inside], "o", color="tab:blue", markersize=4)
    lower.plot(femto[~inside & ~off], residual[~inside & ~off], "o", color="tab:red",
               markersize=4, fillstyle="none")
    lower.plot(femto[off & (residual > 0)], clipped[off & (residual > 0)], "^",
               color="tab:red", markersize=5, fillstyle="none", label="off scale")
    lower.plot(femto[off & (residual < 0)], clipped[off & (residual < 0)], "v",
               color="tab:red", markersize=5, fillstyle="none")
    lower.set_ylim(-1.1 * scale, 1.1 * scale)
    lower.set_ylabel("residual (mV)", fontsize=8)
    lower.set_xlabel("collected charge (fC)", fontsize=8)
    lower.legend(fontsize=7, loc="lower left")

    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)
    return slope, intercept, swing


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Transfer curve of the swing bench.")
    parser.add_argument("folder", nargs="?", default=RUN, help="run folder with run.log")
    parser.add_argument("png", nargs="?", default=TARGET)
    arguments = parser.parse_args()
    try:
        main(arguments.folder, arguments.png)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_transfer.py: {error}")
