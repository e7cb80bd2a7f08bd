#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_step.py - column amplifier step response to a PNG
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

from tools.wrdata import read_wrdata

RUN    = os.path.join(ROOT, "build/signoff/readout/spec/settle/typical")
TARGET = os.path.join(ROOT, "doc/amp_step.png")
BAND   = 0.8e-3
BEFORE = 0.3e-6
AFTER  = 1.5e-6


def rising_edge(time, level, threshold):
    """First time level rises through threshold, interpolated."""
    above = level >= threshold
    starts = np.flatnonzero(~above[:-1] & above[1:])
    if len(starts) == 0:
        raise ValueError("INREF never rises through its midpoint")
    k = starts[0]
    return float(np.interp(threshold, level[k:k + 2], time[k:k + 2]))


def settling(time, out, edge, band=BAND):
    """Final level and the time after edge at which out last leaves the band.

    The final level is the last sample, as the bench takes its held level at
    the end of the run.
    """
    final = out[-1]
    error = np.abs(out - final)
    after = time >= edge
    outside = np.flatnonzero(after & (error > band))
    if len(outside) == 0:
        raise ValueError(f"output never leaves the {band * 1e3:g} mV band after AMP")
    k = outside[-1]
    if k + 1 >= len(time):
        raise ValueError("output is still outside the band at the end of the run")
    crossing = np.interp(band, error[k:k + 2][::-1], time[k:k + 2][::-1])
    return float(final), float(crossing - edge)


def main(folder, target):
    data = read_wrdata(os.path.join(folder, "settle.data"), ["v(out)", "v(inref)"])
    time = data["time"]
    out = data["v(out)"]
    inref = data["v(inref)"]

    midpoint = (inref.min() + inref.max()) / 2
    edge = rising_edge(time, inref, midpoint)
    final, settle = settling(time, out, edge)

    # window around the INREF edge, in ns from the edge
    shown = (time >= edge - BEFORE) & (time <= edge + AFTER)
    if np.count_nonzero(shown) < 2:
        raise ValueError("no samples around the INREF edge")
    delay = (time[shown] - edge) * 1e9
    settle_ns = settle * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # output and AMP
    upper.plot(delay, out[shown], linewidth=1.0, label="OUT")
    upper.plot(delay, inref[shown], linewidth=0.8, linestyle="--", label="INREF")
    upper.axvline(settle_ns, color="tab:red", linewidth=0.8)
    upper.set_ylabel("voltage (V)", fontsize=8)
    upper.legend(fontsize=7, loc="center right")
    upper.set_title(f"Column amplifier step, settled to {BAND * 1e3:g} mV in {settle_ns:.0f} ns",
                    fontsize=9)

    # error against the final level
    lower.plot(delay, (out[shown] - final) * 1e3, linewidth=1.0)
    lower.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.25,
                  label=f"+/-{BAND * 1e3:g} mV")
    lower.axvline(settle_ns, color="tab:red", linewidth=0.8, label=f"{settle_ns:.0f} ns")
    lower.set_ylim(-8 * BAND * 1e3, 8 * BAND * 1e3)
    lower.set_ylabel("OUT error (mV)", fontsize=8)
    lower.set_xlabel("time from the AMP edge (ns)", fontsize=8)
    lower.legend(fontsize=7, loc="upper right")

    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)
    return settle


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Step response of the settle bench.")
    parser.add_argument("folder", nargs="?", default=RUN, help="run folder with settle.data")
    parser.add_argument("png", nargs="?", default=TARGET)
    arguments = parser.parse_args()
    try:
        main(arguments.folder, arguments.png)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_step.py: {error}")
