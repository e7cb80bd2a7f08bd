#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ripple_post.py - worst rms output ripple from the ripple bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.ripple import read_run, rms_difference, worst
from tools.runlog import run_folder

PHASES = [0, 90, 180, 270]

# SEL rises at 7.66 and 11.66 us. The first 340 ns are left for the column
# line to settle, and both windows close 50 ns before SEL falls.
WINDOWS = [(8.0e-6, 11.49e-6), (12.0e-6, 15.49e-6)]


def main():
    folder = run_folder()

    time_ref, columns_ref = read_run(os.path.join(folder, "ripple_ref.txt"))
    figures = {}
    for phase in PHASES:
        time, columns = read_run(os.path.join(folder, f"ripple_{phase:03d}.txt"))
        for column, (trace, trace_ref) in enumerate(zip(columns, columns_ref)):
            rms = rms_difference(time, trace, time_ref, trace_ref, WINDOWS)
            figures[f"rms_{phase:03d}_col{column}_mv"] = 1000 * rms

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    _, value = worst(figures)
    print(f"output_mv_rms = {value:.4f}")


if __name__ == "__main__":
    main()
