#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# amp_linearity_post.py - amplifier output against a straight line
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.linearity import fit_line, max_deviation
from tools.runlog import read_figures, run_log

LEVELS = 9


def main():
    names = [f"col_{k}" for k in range(LEVELS)] + [f"aout_{k}" for k in range(LEVELS)]
    figures = read_figures(run_log(), names)
    column = [figures[f"col_{k}"] for k in range(LEVELS)]
    output = [figures[f"aout_{k}"] for k in range(LEVELS)]

    slope, _ = fit_line(column, output)
    deviation = max_deviation(column, output)
    print(f"amp_slope = {slope:.5f}")
    print(f"amp_linearity_mv = {1000 * abs(deviation):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"amp_linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
