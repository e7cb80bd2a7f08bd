#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_frame.py - frame bench waveforms to a small PNG
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tools.wrdata import read_wrdata

# control lines, top to bottom, drawn as logic levels
CONTROLS = ["rst", "tx", "drain", "sample", "calb", "sel0", "sel1",
            "az", "incol", "inref", "sht", "shb", "shh"]

TRACES = [
    ("FD", ["v(xtile.x00.fd)", "v(xtile.x01.fd)", "v(xtile.x10.fd)", "v(xtile.x11.fd)"]),
    ("column line", ["v(col0)", "v(col1)", "v(vref0)", "v(vref1)"]),
    ("amplifier out", ["v(aout0)", "v(aout1)"]),
    ("S/H out", ["v(shout0)", "v(shout1)"]),
]


def main(source, target):
    controls = [f"v({name})" for name in CONTROLS]
    names = controls + [name for _, group in TRACES for name in group]
    data = read_wrdata(source, names)
    time = data["time"] * 1e6

    figure, axes = plt.subplots(len(TRACES) + 1, 1, figsize=(7, 9), sharex=True,
                                gridspec_kw={"height_ratios": [2.2] + [1] * len(TRACES)})

    # each line scaled to its own swing and stacked
    lines = axes[0]
    for index, name in enumerate(controls):
        signal = data[name]
        swing = max(signal.max() - signal.min(), 1e-9)
        offset = len(controls) - 1 - index
        lines.plot(time, offset + 0.8 * (signal - signal.min()) / swing, linewidth=0.7)
    lines.set_yticks(range(len(controls)))
    lines.set_yticklabels([name.upper() for name in reversed(CONTROLS)], fontsize=7)
    lines.set_ylim(-0.3, len(controls))
    lines.grid(alpha=0.3, axis="x")

    for axis, (title, group) in zip(axes[1:], TRACES):
        for name in group:
            axis.plot(time, data[name], linewidth=0.8, label=name[2:-1])
        axis.set_ylabel(f"{title} (V)", fontsize=8)
        axis.legend(fontsize=6, loc="upper right", ncol=2)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frame.py FRAME_DATA PNG")
    main(sys.argv[1], sys.argv[2])
