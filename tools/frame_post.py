#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frame_post.py - per-pixel chain gain from the frame bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from tools.gain import chain_gain, fd_volts
from tools.selection import least_margin
from tools.wrdata import read_wrdata
from tools.runlog import run_folder

GAIN_LOW = 2.0
GAIN_HIGH = 4.0
FRAMES = 2
ROWS = 2
COLUMNS = 2

# FD is read 20 ns before the edge that ends a sample, the held S/H level
# 40 ns after SEL falls (the bottom plate is back on VCMSH by then).
BEFORE_EDGE = 20e-9
AFTER_SELECT = 40e-9


def edges(time, signal, rising):
    """Times where signal crosses half its swing in the given direction."""
    level = 0.5 * (np.max(signal) + np.min(signal))
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    return [np.interp(level, signal[[i, i + 1]] if rising else signal[[i + 1, i]],
                      time[[i, i + 1]] if rising else time[[i + 1, i]]) for i in index]


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:.3e} s is outside the run")
    return float(np.interp(instant, time, signal))


def frame_figures(data):
    time = data["time"]
    reset_ends = edges(time, data["v(calb)"], rising=True)
    signal_ends = edges(time, data["v(sample)"], rising=False)
    row_ends = [edges(time, data[f"v(sel{row})"], rising=False) for row in range(ROWS)]
    for name, found in [("CALB rise", reset_ends), ("SAMPLE fall", signal_ends)] + [
            (f"SEL{row} fall", row_ends[row]) for row in range(ROWS)]:
        if len(found) < FRAMES:
            raise ValueError(f"{len(found)} {name} edges, {FRAMES} frames expected")

    gains = {}
    held = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            fd = data[f"v(xtile.x{row}{column}.fd)"]
            out = data[f"v(shout{column})"]
            volts = [fd_volts(value_at(time, fd, reset_ends[k] - BEFORE_EDGE),
                              value_at(time, fd, signal_ends[k] - BEFORE_EDGE)) for k in range(FRAMES)]
            levels = [value_at(time, out, row_ends[row][k] + AFTER_SELECT) for k in range(FRAMES)]
            held.extend(levels)
            gains[f"{row}{column}"] = chain_gain(levels[0], levels[1], volts[0], volts[1])
    return gains, held


def main():
    folder = run_folder()
    names = ["v(calb)", "v(sample)", "v(sel0)", "v(sel1)", "v(shout0)", "v(shout1)",
             "v(aout0)", "v(aout1)"] + [f"v(xtile.x{r}{c}.fd)" for r in range(ROWS) for c in range(COLUMNS)]
    data = read_wrdata(os.path.join(folder, "frame.data"), names)

    gains, held = frame_figures(data)
    for pixel, gain in gains.items():
        print(f"gain_{pixel} = {gain:.4f}")
    print(f"sh_low_v = {min(held):.4f}")
    print(f"sh_high_v = {max(held):.4f}")
    index, worst = least_margin(list(gains.values()), GAIN_LOW, GAIN_HIGH)
    print(f"worst_pixel = {list(gains)[index]}")
    print(f"worst_gain = {worst:.4f}")


if __name__ == "__main__":
    main()
