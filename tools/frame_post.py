#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frame_post.py - per-pixel gains and levels from the frame bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from tools.gain import chain_gain, fd_volts
from tools.runlog import run_folder
from tools.selection import least_margin
from tools.wrdata import read_wrdata

GAIN_LOW = 2.0
GAIN_HIGH = 4.0
ROWS = 2
COLUMNS = 2
FULL_SCALE = 0.200

# frames in the run: start-up, dark, lit
FRAMES = 3
DARK = 1
LIT = 2

# FD and the amplifier are read 20 ns before the edge that ends their phase,
# the held S/H level 40 ns after SEL falls.
BEFORE_EDGE = 20e-9
AFTER_SELECT = 40e-9

PIXELS = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
SPREAD_PIXEL = "00"


def vector_names():
    names = ["v(calb)", "v(sample)", "v(az)", "v(inref)"]
    names += [f"v(sel{row})" for row in range(ROWS)]
    for column in range(COLUMNS):
        names += [f"v(col{column})", f"v(vref{column})", f"v(aout{column})", f"v(shout{column})"]
    for row, column in PIXELS:
        names += [f"v(xtile.x{row}{column}.fd)", f"v(xtile.x{row}{column}.y)"]
    return names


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


def checked_edges(time, data, name, rising, count):
    found = edges(time, data[name], rising)
    if len(found) < count:
        raise ValueError(f"{len(found)} {name} {'rising' if rising else 'falling'} "
                         f"edges, {count} expected")
    return found


def frame_figures(data):
    """Per-pixel figures of the dark and lit frames, keyed by 'rc'.

    gain: magnitude of S/H volts per FD volt between the two frames
    fd_dark: FD volts of the dark frame
    dark_level: amplifier output of the dark frame
    full_scale: dark level less 200 mV at the column times the amplifier gain
    pedestal: (COL - VREF)/A2 of the dark frame when AZ opens, A2 taken from
        the column and Y swings between the two frames at that instant
    """
    time = data["time"]
    reset_ends = checked_edges(time, data, "v(calb)", True, FRAMES)
    # SAMPLE opens twice a frame, before the transfer and at the signal
    # sample's end, which is the second of each pair.
    signal_ends = checked_edges(time, data, "v(sample)", False, 2 * FRAMES)[1::2]
    select_ends = [checked_edges(time, data, f"v(sel{row})", False, FRAMES)
                   for row in range(ROWS)]
    az_ends = checked_edges(time, data, "v(az)", False, FRAMES * ROWS)
    amp_ends = checked_edges(time, data, "v(inref)", False, FRAMES * ROWS)

    def at(signal, instant):
        return value_at(time, signal, instant)

    figures = {}
    for row, column in PIXELS:
        pixel = f"{row}{column}"
        fd = data[f"v(xtile.x{pixel}.fd)"]
        y = data[f"v(xtile.x{pixel}.y)"]
        col = data[f"v(col{column})"]
        aout = data[f"v(aout{column})"]
        held = data[f"v(shout{column})"]

        volts, held_level, amp_level, amp_col, az_col, az_y, az_ref = {}, {}, {}, {}, {}, {}, {}
        for frame in (DARK, LIT):
            read = frame * ROWS + row
            volts[frame] = fd_volts(at(fd, reset_ends[frame] - BEFORE_EDGE),
                                    at(fd, signal_ends[frame] - BEFORE_EDGE))
            held_level[frame] = at(held, select_ends[row][frame] + AFTER_SELECT)
            amp_level[frame] = at(aout, amp_ends[read] - BEFORE_EDGE)
            amp_col[frame] = at(col, amp_ends[read] - BEFORE_EDGE)
            az_col[frame] = at(col, az_ends[read] - BEFORE_EDGE)
            az_y[frame] = at(y, az_ends[read] - BEFORE_EDGE)
            az_ref[frame] = at(data[f"v(vref{column})"], az_ends[read] - BEFORE_EDGE)

        column_step = amp_col[DARK] - amp_col[LIT]
        y_step = az_y[DARK] - az_y[LIT]
        if column_step <= 0 or y_step <= 0:
            raise ValueError(f"pixel {pixel}: column or Y does not fall with light")
        amplifier_gain = (amp_level[DARK] - amp_level[LIT]) / column_step
        follower_gain = (az_col[DARK] - az_col[LIT]) / y_step

        figures[pixel] = {
            "gain": abs(chain_gain(held_level[DARK], held_level[LIT], volts[DARK], volts[LIT])),
            "fd_dark": volts[DARK],
            "dark_level": amp_level[DARK],
            "full_scale": amp_level[DARK] - FULL_SCALE * amplifier_gain,
            "pedestal": (az_col[DARK] - az_ref[DARK]) / follower_gain,
            "held_dark": held_level[DARK],
            "held_lit": held_level[LIT],
        }
    return figures


def main():
    folder = run_folder()
    data = read_wrdata(os.path.join(folder, "frame.data"), vector_names())
    figures = frame_figures(data)

    for pixel, values in figures.items():
        print(f"gain_{pixel} = {values['gain']:.4f}")
        print(f"fd_dark_mv_{pixel} = {1000 * values['fd_dark']:.2f}")
        print(f"held_dark_v_{pixel} = {values['held_dark']:.4f}")
        print(f"held_lit_v_{pixel} = {values['held_lit']:.4f}")
    for name, key, scale in [("dark_level_v", "dark_level", 1), ("full_scale_v", "full_scale", 1),
                             ("pedestal_mv", "pedestal", 1000)]:
        for values in figures.values():
            print(f"{name} = {scale * values[key]:.4f}")

    # one pixel's levels, one value a mismatch sample, for the spread rows
    print(f"pixel_dark_level_v = {figures[SPREAD_PIXEL]['dark_level']:.4f}")
    print(f"pixel_full_scale_v = {figures[SPREAD_PIXEL]['full_scale']:.4f}")

    pixels = list(figures)
    index, worst = least_margin([figures[pixel]["gain"] for pixel in pixels], GAIN_LOW, GAIN_HIGH)
    print(f"worst_pixel = {pixels[index]}")
    print(f"worst_gain = {worst:.4f}")


if __name__ == "__main__":
    main()
