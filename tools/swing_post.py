#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# swing_post.py - linear swing from the swing bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.linearity import is_monotonic, linear_swing
from tools.runlog import read_figures, run_log

LEVELS = 12


def main():
    names = [f"charge_{k:02d}" for k in range(LEVELS)] + [f"out_{k:02d}" for k in range(LEVELS)]
    figures = read_figures(run_log(), names)
    charge = [figures[f"charge_{k:02d}"] for k in range(LEVELS)]
    output = [figures[f"out_{k:02d}"] for k in range(LEVELS)]

    order = sorted(range(LEVELS), key=lambda k: charge[k])
    charge = [charge[k] for k in order]
    output = [output[k] for k in order]

    # A response that folds back is not linear at any width.
    monotonic = is_monotonic(output)
    swing = linear_swing(charge, output) if monotonic else 0.0
    print(f"monotonic = {int(monotonic)}")
    print(f"full_range_mv = {1000 * abs(output[-1] - output[0]):.2f}")
    print(f"linear_mv = {1000 * swing:.2f}")


if __name__ == "__main__":
    main()
