#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain_post.py - chain gain from the gain bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.gain import chain_gain, fd_volts
from tools.runlog import read_figures, run_log

NAMES = ["fd_rst_dark", "fd_sig_dark", "fd_rst_lit", "fd_sig_lit", "out_dark", "out_lit"]


def main():
    figures = read_figures(run_log(), NAMES)
    dark = fd_volts(figures["fd_rst_dark"], figures["fd_sig_dark"])
    lit = fd_volts(figures["fd_rst_lit"], figures["fd_sig_lit"])
    gain = chain_gain(figures["out_dark"], figures["out_lit"], dark, lit)
    print(f"fd_step_mv = {1000 * (lit - dark):.2f}")
    print(f"chain_gain = {gain:.4f}")


if __name__ == "__main__":
    main()
