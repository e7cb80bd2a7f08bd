#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_bench.py - read-noise estimate at the pixel output
# ----------------------------------------------------------------------------

"""Read noise by Eq. 11 to 13 of De Wit and Geurts, "A Low Noise Low Power
Global Shutter CMOS Pixel Having Single Readout Capability And Good Shutter
Efficiency", section 4. ngspice has no periodic noise analysis and its
devices are silent in transient, so the sampled terms are kT/C terms on
simulated capacitances and the follower terms come from .noise."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.noise import BOLTZMANN, ZERO_CELSIUS, ktc_terms, read_noise
from tools.noise_spectrum import read_ascii_raw, sampled_difference_rms, summed_density
from tools.runlog import read_figures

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
CDS_INTERVAL   = 1.76e-6   # s, end of reset sample to end of signal sample
SLOPE_FACTOR   = 1.3       # subthreshold slope of SF1, sets its end-of-sample current
FD_SETTLE      = 0.7e-6    # s, FD read after a 0.5 us soft reset

ELECTRON_CHARGE = 1.602176634e-19
DRIVER = "1k"
ERROR = re.compile(r"error|abort|fail|singular|too small|not found|no such", re.IGNORECASE)
CAPACITOR = re.compile(
    r"^\s*XC([12])\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.IGNORECASE)


def mim_sizes(netlist):
    """Return {1: (w, l), 2: (w, l)} of C1 and C2 inside subcircuit pixel."""
    inside = False
    sizes = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1].lower() == "pixel"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside:
            match = CAPACITOR.match(line)
            if match:
                params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(2)))
                try:
                    sizes[int(match.group(1))] = (float(params["w"]), float(params["l"]))
                except (KeyError, ValueError):
                    raise ValueError(f"no w or l on '{line.strip()}'") from None
    if sorted(sizes) != [1, 2]:
        raise ValueError(f"{netlist}: C1 and C2 of pixel not found")
    return sizes


def run_deck(folder, name, text):
    """Run one deck in batch mode and return its log, failing on any error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}")
    bad = [line for line in log.read_text().splitlines() if ERROR.search(line)]
    if bad:
        raise RuntimeError(f"{log}: {bad[0].strip()}")
    return log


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

def fd_deck(header, netlist):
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
        + ".control\nset num_threads=1\nsave v(xtile.x00.fd)\n"
        + "tran 2n 0.7u\n"
        + f"meas tran fd_reset find v(xtile.x00.fd) at={FD_SETTLE}\n"
        + ".endc\n.end\n"
    )


def read_deck(header, netlist, root, sizes):
    """Read of pixel 00: capacitances and A2 by AC, then .noise at COL0."""
    mims = "".join(
        f"Xm{index} mtop m{index}b sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n"
        f"Vm{index} m{index}b 0 0\n"
        for index, (w, l) in sorted(sizes.items()))
    return (
        "* read noise at the column line\n"
        + header_lines(header, netlist)
        + f".include {root}/cells/column_sinks.sp\n"
        + tile_supplies()
        + f"Vcs    vcs  0 {VCS}\n"
        + f"Iib    vpix ibias {SINK_BIAS}\n"
        + line_drivers({"rst": 0, "tx": 0, "drain": "{vpix}", "sample": 0,
                        "calb": "{vpix}", "sel0": "{vpix}", "sel1": 0})
        + TILE
        + "Xsink col0 col1 vref vcl ibias vpix 0 column_sinks\n"
        + f"Ccol0 col0 0 {COLUMN_LOAD}\nCcol1 col1 0 {COLUMN_LOAD}\n"
        + f"Xcs0  vcs col0 sky130_fd_pr__cap_mim_m3_1 w={CS_SIDE} l={CS_SIDE}\n"
        + f"Xcs1  vcs col1 sky130_fd_pr__cap_mim_m3_1 w={CS_SIDE} l={CS_SIDE}\n"
        + "\n* Y and X hold their levels through resistors that add no noise\n"
        + f"Vyd   yd 0 {VCLAMP} ac 1\n"
        + "Ry    yd xtile.x00.y 1e12 noisy=0\n"
        + f"Vxd   xd 0 {X_DARK}\n"
        + "Rx    xd xtile.x00.x 1e9 noisy=0\n"
        + "\n* drawn C1 and C2 alone, top plates driven\n"
        + "Vmt   mtop 0 0 ac 1\n" + mims
        + ".control\nset num_threads=1\n"
        + "\n* Y and X driven for the capacitances and A2\n"
        + "alter ry resistance=1e-3\nalter rx resistance=1e-3\n"
        + f"ac lin 1 {MEASURE_FREQ} {MEASURE_FREQ}\n"
        + f"let omega = 2*pi*{MEASURE_FREQ}\n"
        + "let c1_drawn = imag(i(vm1))/omega\n"
        + "let c2_drawn = imag(i(vm2))/omega\n"
        + "let c_on_y = -imag(i(vyd))/omega\n"
        + "let c_y_to_x = imag(i(vxd))/omega\n"
        + "let gain_y_col = real(v(col0)/v(xtile.x00.y))\n"
        + "print c1_drawn c2_drawn c_on_y c_y_to_x gain_y_col\n"
        + "\n* Y and X floating in band for .noise\n"
        + "alter ry resistance=1e12\nalter rx resistance=1e9\n"
        + f"noise v(col0) vyd dec 50 {BAND[0]} {BAND[1]}\n"
        + "setplot noise2\nlet sf2_total = onoise_total\nprint sf2_total\n"
        + ".endc\n.end\n"
    )


def sample_deck(header, netlist, fd_level, current):
    """SF1 at the end of the reset sample, X sunk by its charging current."""
    return (
        "* SF1 at its sampling bias\n"
        + header_lines(header, netlist) + tile_supplies()
        + line_drivers({"rst": 0, "tx": 0, "drain": "{vpix}", "sample": "{vpix}",
                        "calb": 0, "sel0": 0, "sel1": 0})
        + "Vc0   col0 0 0.7\nVc1   col1 0 0.7\n"
        + TILE
        + f"Vfd   fdd 0 {fd_level} ac 1\n"
        + "Rfd   fdd xtile.x00.fd 1e9 noisy=0\n"
        + f"Iend  xtile.x00.x 0 {current}\n"
        + ".control\nset num_threads=1\n"
        + "alter rfd resistance=1e-3\n"
        + f"ac lin 1 {MEASURE_FREQ} {MEASURE_FREQ}\n"
        + "let gain_fd_x = real(v(xtile.x00.x)/v(xtile.x00.fd))\n"
        + "print gain_fd_x\n"
        + "alter rfd resistance=1e9\n"
        + f"noise v(xtile.x00.x) vfd dec 50 {BAND[0]} {BAND[1]} 1\n"
        + "setplot noise1\nset filetype=ascii\nwrite sample_noise.raw\n"
        + ".endc\n.end\n"
    )


# ---------------------------------------------------------------- main

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    temp_c = float(env["SIGNOFF_TEMP"])
    root = Path.cwd().resolve()
    sizes = mim_sizes(netlist)

    # capacitances, A2 and SF2 noise during the read
    log = run_deck(folder, "read", read_deck(header, netlist, root, sizes))
    read = read_figures(log, ["c1_drawn", "c2_drawn", "c_on_y", "c_y_to_x",
                              "gain_y_col", "sf2_total"])
    c1 = read["c1_drawn"]
    c2 = read["c2_drawn"]
    cp = read["c_on_y"] - read["c_y_to_x"]
    a2 = read["gain_y_col"]
    sf2 = read["sf2_total"]
    if not abs(read["c_y_to_x"] / c2 - 1) < 0.10:
        raise ValueError(f"C2 in the tile ({read['c_y_to_x']:.4g} F) and drawn "
                         f"({c2:.4g} F) disagree")

    # SF1 flicker through the CDS interval
    log = run_deck(folder, "fd_reset", fd_deck(header, netlist))
    fd_level = read_figures(log, ["fd_reset"])["fd_reset"]
    thermal_voltage = BOLTZMANN * (temp_c + ZERO_CELSIUS) / ELECTRON_CHARGE
    current = (c1 + c2) * SLOPE_FACTOR * thermal_voltage / SAMPLE_TIME
    log = run_deck(folder, "sample", sample_deck(header, netlist, fd_level, current))
    a1 = read_figures(log, ["gain_fd_x"])["gain_fd_x"]
    spectra = read_ascii_raw(folder / "sample_noise.raw")
    flicker = summed_density(spectra, "1overf")
    sf1_at_x = sampled_difference_rms(spectra["frequency"], flicker, CDS_INTERVAL)
    sf1 = sf1_at_x * c2 / (c2 + cp) * a2

    on_y, on_x = ktc_terms(c1, c2, cp, a2, temp_c)
    total = read_noise([on_y, on_x, sf1, sf2])

    print("note: an estimate, since ngspice has no periodic noise analysis and its "
          "devices are silent in transient. The kT/C terms use the upper bound of "
          "Eq. 11 and Eq. 12 on simulated C1, C2, Cp and A2, SF2 comes from .noise "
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
    for name, value, form in rows:
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name:<15} = {form.format(value)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
