#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_bench.py - read-noise estimate at the pixel output
# ----------------------------------------------------------------------------

"""Read noise by Eq. 11 to 13 of De Wit and Geurts, "A Low Noise Low Power
Global Shutter CMOS Pixel Having Single Readout Capability And Good Shutter
Efficiency", section 4. ngspice has no periodic noise analysis and its
devices are silent in transient, so the sampled terms are kT/C terms on
simulated capacitances and the follower terms come from .noise."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.noise import BOLTZMANN, ZERO_CELSIUS, ktc_terms, read_noise
from tools.noise_spectrum import read_ascii_raw, sampled_difference_rms, summed_density
from tools.runlog import print_figures, read_figures, run_deck, signoff_environment

# ---------------------------------------------------------------- read conditions
VCLAMP         = 1.40      # V, Y dark level
X_DARK         = 0.50      # V, X during the read
VCS            = 1.20      # V, far plate of Cs
SINK_BIAS      = 2e-6      # A into IBIAS
COLUMN_LOAD    = 1.5e-12   # F, the array's column line
CS_SIDE        = 22.2      # um, 1 pF cap_mim_m3_1
BAND           = (10, 10e9)
MEASURE_FREQ   = 1e3

# ---------------------------------------------------------------- sampling conditions
SAMPLE_TIME    = 2e-6      # s, t1 of the reset sample
CDS_INTERVAL   = 1.82e-6   # s, end of reset sample to end of signal sample
SLOPE_FACTOR   = 1.3       # subthreshold slope of SF1, sets its end-of-sample current
FD_SETTLE      = 0.7e-6    # s, FD read after a 0.5 us soft reset

ELECTRON_CHARGE = 1.602176634e-19
DRIVER = "1k"


def pixel_node(netlist, pixel, net):
    """Name of a pixel's inner net in the tile instance Xtile.

    The schematic keeps pixels as subcircuits (xtile.x00.y); the extracted
    tile is flat, with the net names joined by an underscore (xtile.x00_y).
    """
    text = Path(netlist).read_text().lower()
    if re.search(r"^\s*\.subckt\s+pixel\s", text, re.MULTILINE):
        return f"xtile.{pixel}.{net}"
    match = re.search(r"^\s*\.subckt\s+pixel_tile\s.*?^\s*\.ends", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{netlist}: no subcircuit pixel_tile")
    flat = f"{pixel}_{net}"
    if not re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", match.group(0)):
        raise ValueError(f"{netlist}: net {flat} not found in pixel_tile")
    return f"xtile.{flat}"


def header_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def tile_supplies():
    return (
        "Vpix   vpix 0 {vpix}\n"
        f"Vcl    vcl  0 {VCLAMP}\n"
        "Vpd    pd   0 0.4\n"
    )


def line_drivers(levels):
    """Each tile line at its level behind the 1 kohm driver resistance."""
    text = ""
    for line, level in levels.items():
        text += f"V{line}  {line}_d 0 {level}\nR{line}  {line}_d {line} {DRIVER}\n"
    return text


TILE = ("Xtile pd pd pd pd rst tx drain sample calb vcl sel0 sel1 "
        "col0 col1 vpix 0 pixel_tile\n")


# ---------------------------------------------------------------- decks

def fd_deck(header, netlist, nodes):
    """Soft reset of FD, then FD floating at its reset level."""
    return (
        "* FD reset level\n"
        + header_lines(header, netlist) + tile_supplies()
        + "Vrst  rst_d 0 PWL(0 0 0.1u 0 0.102u {vpix} 0.6u {vpix} 0.602u 0)\n"
        + f"Rrst  rst_d rst {DRIVER}\n"
        + line_drivers({"tx": 0, "drain": "{vpix}", "sample": 0, "calb": "{vpix}",
                        "sel0": 0, "sel1": 0})
        + "Vc0   col0 0 0.7\nVc1   col1 0 0.7\n"
        + TILE
        + f".control\nset num_threads=1\nsave v({nodes['fd']})\n"
        + "tran 2n 0.7u\n"
        + f"meas tran fd_reset find v({nodes['fd']}) at={FD_SETTLE}\n"
        + ".endc\n.end\n"
    )


def read_deck(header, netlist, nodes):
    """Read of pixel 00: capacitances and A2 by AC, then .noise at COL0."""
    y, x = nodes["y"], nodes["x"]
    return (
        "* read noise at the column line\n"
        + header_lines(header, netlist)
        + tile_supplies()
        + f"Vcs    vcs  0 {VCS}\n"
        + f"Iib0   vpix ibias0 {SINK_BIAS}\nIib1   vpix ibias1 {SINK_BIAS}\n"
        + line_drivers({"rst": 0, "tx": 0, "drain": "{vpix}", "sample": 0,
                        "calb": "{vpix}", "sel0": "{vpix}", "sel1": 0})
        + TILE
        + "Xsink0 col0 vref0 vcl ibias0 vpix 0 column_sinks\n"
        + "Xsink1 col1 vref1 vcl ibias1 vpix 0 column_sinks\n"
        + f"Ccol0 col0 0 {COLUMN_LOAD}\nCcol1 col1 0 {COLUMN_LOAD}\n"
        + f"Xcs0  vcs col0 sky130_fd_pr__cap_mim_m3_1 w={CS_SIDE} l={CS_SIDE}\n"
        + f"Xcs1  vcs col1 sky130_fd_pr__cap_mim_m3_1 w={CS_SIDE} l={CS_SIDE}\n"
        + "\n* Y and X hold their levels through resistors that add no noise\n"
        + f"Vyd   yd 0 {VCLAMP} ac 1\n"
        + f"Ry    yd {y} 1e12 noisy=0\n"
        + f"Vxd   xd 0 {X_DARK} ac 0\n"
        + f"Rx    xd {x} 1e9 noisy=0\n"
        + ".control\nset num_threads=1\n"
        + "\n* Y, then X, driven with the other held for the capacitances and A2\n"
        + "alter ry resistance=1e-3\nalter rx resistance=1e-3\n"
        + f"let omega = 2*pi*{MEASURE_FREQ}\n"
        + f"ac lin 1 {MEASURE_FREQ} {MEASURE_FREQ}\n"
        + "let c_on_y = -imag(i(vyd))/omega\n"
        + "let c_y_to_x = imag(i(vxd))/omega\n"
        + f"let gain_y_col = real(v(col0)/v({y}))\n"
        + "print c_on_y c_y_to_x gain_y_col\n"
        + "alter vyd acmag=0\nalter vxd acmag=1\n"
        + f"ac lin 1 {MEASURE_FREQ} {MEASURE_FREQ}\n"
        + "let c_on_x = -imag(i(vxd))/omega\n"
        + "print c_on_x\n"
        + "\n* Y and X floating in band for .noise\n"
        + "alter vyd acmag=1\nalter vxd acmag=0\n"
        + "alter ry resistance=1e12\nalter rx resistance=1e9\n"
        + f"noise v(col0) vyd dec 50 {BAND[0]} {BAND[1]}\n"
        + "let sf2_total = onoise_total\nprint sf2_total\n"
        + ".endc\n.end\n"
    )


def sample_deck(header, netlist, nodes, fd_level, current):
    """SF1 at the end of the reset sample, X sunk by its charging current."""
    return (
        "* SF1 at its sampling bias\n"
        + header_lines(header, netlist) + tile_supplies()
        + line_drivers({"rst": 0, "tx": 0, "drain": "{vpix}", "sample": "{vpix}",
                        "calb": 0, "sel0": 0, "sel1": 0})
        + "Vc0   col0 0 0.7\nVc1   col1 0 0.7\n"
        + TILE
        + f"Vfd   fdd 0 {fd_level} ac 1\n"
        + f"Rfd   fdd {nodes['fd']} 1e9 noisy=0\n"
        + f"Iend  {nodes['x']} 0 {current}\n"
        + ".control\nset num_threads=1\n"
        + "alter rfd resistance=1e-3\n"
        + f"ac lin 1 {MEASURE_FREQ} {MEASURE_FREQ}\n"
        + f"let gain_fd_x = real(v({nodes['x']})/v({nodes['fd']}))\n"
        + "print gain_fd_x\n"
        + "alter rfd resistance=1e9\n"
        + f"noise v({nodes['x']}) vfd dec 50 {BAND[0]} {BAND[1]} 1\n"
        + "setplot noise1\nset filetype=ascii\nwrite sample_noise.raw\n"
        + ".endc\n.end\n"
    )


# ---------------------------------------------------------------- main

def main():
    env = signoff_environment(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    temp_c = float(env["SIGNOFF_TEMP"])
    nodes = {net: pixel_node(netlist, "x00", net) for net in ("fd", "x", "y")}

    # capacitances, A2 and SF2 noise during the read
    log = run_deck(folder, "read", read_deck(header, netlist, nodes))
    read = read_figures(log, ["c_on_y", "c_y_to_x", "c_on_x", "gain_y_col", "sf2_total"])
    c2 = read["c_y_to_x"]
    cp = read["c_on_y"] - c2
    c1 = read["c_on_x"] - c2
    a2 = read["gain_y_col"]
    sf2 = read["sf2_total"]

    # SF1 flicker through the CDS interval
    log = run_deck(folder, "fd_reset", fd_deck(header, netlist, nodes))
    fd_level = read_figures(log, ["fd_reset"])["fd_reset"]
    thermal_voltage = BOLTZMANN * (temp_c + ZERO_CELSIUS) / ELECTRON_CHARGE
    current = (c1 + c2) * SLOPE_FACTOR * thermal_voltage / SAMPLE_TIME
    log = run_deck(folder, "sample", sample_deck(header, netlist, nodes, fd_level, current))
    a1 = read_figures(log, ["gain_fd_x"])["gain_fd_x"]
    spectra = read_ascii_raw(folder / "sample_noise.raw")
    flicker = summed_density(spectra, "1overf")
    sf1_at_x = sampled_difference_rms(spectra["frequency"], flicker, CDS_INTERVAL)
    sf1 = sf1_at_x * c2 / (c2 + cp) * a2

    on_y, on_x = ktc_terms(c1, c2, cp, a2, temp_c)
    total = read_noise([on_y, on_x, sf1, sf2])

    print("note: an estimate, since ngspice has no periodic noise analysis and its "
          "devices are silent in transient. The kT/C terms use the upper bound of "
          "Eq. 11 and Eq. 12 on C1, C2, Cp and A2 read from the simulated tile, SF2 comes from .noise "
          "at the column line and SF1 flicker from .noise through the CDS interval.")
    rows = [
        ("c1_ff",          c1 * 1e15,       "{:.2f}"),
        ("c2_ff",          c2 * 1e15,       "{:.2f}"),
        ("cp_ff",          cp * 1e15,       "{:.3f}"),
        ("a1",             a1,              "{:.4f}"),
        ("a2",             a2,              "{:.4f}"),
        ("fd_reset_v",     fd_level,        "{:.4f}"),
        ("ktc_y_uv",       on_y * 1e6,      "{:.1f}"),
        ("ktc_x_uv",       on_x * 1e6,      "{:.1f}"),
        ("ktc_uv",         read_noise([on_y, on_x]) * 1e6, "{:.1f}"),
        ("sf1_noise_uv",   sf1 * 1e6,       "{:.1f}"),
        ("sf2_noise_uv",   sf2 * 1e6,       "{:.1f}"),
        ("read_noise_uv",  total * 1e6,     "{:.1f}"),
    ]
    print_figures(rows)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
