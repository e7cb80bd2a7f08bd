#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_loop.py - column amplifier loop gain and phase to a PNG
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tools.wrdata import read_wrdata

RUN    = os.path.join(ROOT, "build/signoff/readout/spec/amp_loop/typical")
TARGET = os.path.join(ROOT, "doc/amp_loop.png")
PHASES = [("reset", "reset", "tab:blue"), ("amp", "amplify", "tab:orange")]
FLOOR  = 100


def read_ac(path, names):
    """Frequency and the named vectors of an AC wrdata table.

    The reader takes only a time scale, so the table is copied with its
    first header name changed and read from the copy, which keeps all of the
    reader's checks.
    """
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such wrdata file")
    with open(path) as handle:
        text = handle.read()
    fields = text.split(None, 1)
    if not fields or fields[0].lower() != "frequency":
        raise ValueError(f"{path}: header does not start with frequency")

    with tempfile.TemporaryDirectory() as folder:
        copy = os.path.join(folder, os.path.basename(path))
        with open(copy, "w") as handle:
            handle.write(text.replace(fields[0], "time", 1))
        data = read_wrdata(copy, names)
    data["frequency"] = data.pop("time")
    if np.any(data["frequency"] <= 0) or np.any(np.diff(data["frequency"]) <= 0):
        raise ValueError(f"{path}: frequency is not positive and rising")
    return data


def unity_gain(frequency, gain_db, phase_deg):
    """First 0 dB fall of the loop gain and the phase margin there."""
    above = gain_db > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        raise ValueError("loop gain never falls through 0 dB")
    k = falls[0]
    log_f = np.log10(frequency[k:k + 2])
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    crossing = log_f[0] + share * (log_f[1] - log_f[0])
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return float(10 ** crossing), float(180 + phase)


def main(folder, target):
    names = [f"{kind}_{phase}" for phase, _, _ in PHASES for kind in ("gain", "phase")]
    data = read_ac(os.path.join(folder, "amp_loop.data"), names)
    frequency = data["frequency"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    margins = {}
    for phase, title, color in PHASES:
        gain = data[f"gain_{phase}"]
        angle = data[f"phase_{phase}"]
        crossing, margin = unity_gain(frequency, gain, angle)
        margins[phase] = (crossing, margin)
        label = f"{title}: {crossing / 1e6:.2f} MHz, PM {margin:.1f} deg"

        upper.semilogx(frequency, gain, color=color, linewidth=1.0, label=label)
        lower.semilogx(frequency, angle, color=color, linewidth=1.0)
        upper.plot(crossing, 0, "o", color=color, markersize=4)
        lower.vlines(crossing, -180, margin - 180, color=color, linewidth=2.0, alpha=0.6)
        lower.plot(crossing, margin - 180, "o", color=color, markersize=4)

    # The amplify phase's DC hold path rings below FLOOR, which is a bench
    # artefact and not the amplifier, so the axis starts there.
    upper.set_xlim(FLOOR, frequency[-1])
    upper.axhline(0, color="black", linewidth=0.6)
    lower.axhline(-180, color="black", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)", fontsize=8)
    lower.set_ylabel("loop phase (deg)", fontsize=8)
    lower.set_xlabel("frequency (Hz)", fontsize=8)
    upper.legend(fontsize=7, loc="lower left")
    upper.set_title("Column amplifier loop gain, reset and amplify phases", fontsize=9)
    for axis in (upper, lower):
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)
    return margins


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Loop gain of the amp_loop bench.")
    parser.add_argument("folder", nargs="?", default=RUN, help="run folder with amp_loop.data")
    parser.add_argument("png", nargs="?", default=TARGET)
    arguments = parser.parse_args()
    try:
        main(arguments.folder, arguments.png)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_loop.py: {error}")
