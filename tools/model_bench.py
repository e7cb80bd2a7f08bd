#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py - column model against the transistor chain
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.gain import chain_gain, fd_volts
from tools.model_params import (
    amplifier_parameters, column_parameters, coupling_ratio, gain_error_pct,
    model_chain_gain, pixel_parameters, sample_hold_parameters, write_parameters,
)
from tools.model_run import ROOT, run_model
from tools.noise_bench import pixel_node
from tools.runlog import print_figures, read_figures, run_deck, signoff_environment

# ---------------------------------------------------------------- conditions
CHARGE       = 0.15e-15    # C before the bench charge scale, about 100 mV at FD, as the gain bench
VCLAMP       = 1.40        # V
VCM          = 1.25        # V
VCMSH        = 0.50        # V
VRH          = 1.30        # V
SINK_BIAS    = 2e-6        # A into IBIAS
OTA_BIAS     = 5e-6        # A into each OTA
COLUMN_LOAD  = 1.5e-12     # F, the array's column line
SH_LOAD      = 50e-15      # F, next stage on the S/H output
DRIVER       = "1k"

# COL - VREF at the amplifier, V: the linear levels, then one beyond each end
AMP_LEVELS   = [0.0, -0.05, -0.10, -0.15]
AMP_HIGH     = 0.15
AMP_LOW      = -0.35

# row slot from the sequencer, 20 ns ticks
TICK = 20e-9
SLOT = {"az_on": 4, "az_off": 104, "incol_off": 105, "inref_on": 106, "shh_off": 107,
        "track_on": 108, "shb_off": 193, "sht_off": 194, "shh_on": 195, "inref_off": 196}


def header_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n.options reltol=1e-4\n"


def pwl(name, node, points):
    """Line driven through the driver resistance by a PWL of (time, level)."""
    text = " ".join(f"{time:.6g} {level}" for time, level in points)
    return f"V{name} {node}_d 0 PWL({text})\nR{name} {node}_d {node} {DRIVER}\n"


def pulse(on, off, level="{vpix}", edge=2e-9):
    return [(0, 0), (on, 0), (on + edge, level), (off, level), (off + edge, 0)]


def step_down(off, level="{vpix}", edge=2e-9):
    return [(0, level), (off, level), (off + edge, 0)]


def supplies():
    return (
        "Vpix   vpix_s 0 {vpix}\nRpix   vpix_s vpix 0.5\n"
        f"Vclamp vcl_s 0 {VCLAMP}\nRclamp vcl_s vcl 10\n"
        f"Iibias0 vpix ibias0 {SINK_BIAS}\nIibias1 vpix ibias1 {SINK_BIAS}\n"
    )


TILE = ("Xtile pd00 pd01 pd10 pd11 rst tx drain sample calb vcl sel0 sel1 "
        "col0 col1 vpix 0 pixel_tile\n"
        "Xsink0 col0 vref vcl ibias0 vpix 0 column_sinks\n"
        "Xsink1 col1 vref1 vcl ibias1 vpix 0 column_sinks\n"
        f"Ccol0 col0 0 {COLUMN_LOAD}\nCcol1 col1 0 {COLUMN_LOAD}\n")


# ---------------------------------------------------------------- decks

def pixel_deck(header, netlist, nodes):
    """Global phase of a dark and a lit pixel as in the pixel phase, then a dark read."""
    fd0, x0, y0 = nodes["x00"]["fd"], nodes["x00"]["x"], nodes["x00"]["y"]
    fd1, x1, y1 = nodes["x10"]["fd"], nodes["x10"]["x"], nodes["x10"]["y"]
    edge = 2e-9
    return (
        "* pixel phase of a dark and a lit pixel, dark read\n"
        + header_lines(header, netlist) + supplies()
        + pwl("rst", "rst", [(0, 0), (20e-9, 0), (20e-9 + edge, "{vpix}"), (0.90e-6, "{vpix}"),
                             (0.90e-6 + edge, 0), (3.0e-6, 0), (3.0e-6 + edge, "{vpix}"),
                             (3.5e-6, "{vpix}"), (3.5e-6 + edge, 0)])
        + "Vtx tx_d 0 PWL(0 0 20n 0 22n {vpix} 1.02u {vpix} 1.022u 0 5.98u 0 5.982u {vpix}"
        + " 6.48u {vpix} 6.482u 0)\n"
        + "\n* TX from the row driver and tx_level, with their own VPIX source\n"
        + ".include $ROOT/benches/models/line_drivers.sp\n"
        + "Vpixtx vpixtx 0 {vpix}\nIbtx vpixtx ibtx 4u\n"
        + "Xtxline tx_d tx vtxh ibtx vpixtx 0 tx_line\n"
        + pwl("dr", "drain", [(0, "{vpix}"), (3.52e-6, "{vpix}"), (3.52e-6 + edge, 0),
                              (3.72e-6, 0), (3.72e-6 + edge, "{vpix}"), (5.74e-6, "{vpix}"),
                              (5.74e-6 + edge, 0), (5.96e-6, 0), (5.96e-6 + edge, "{vpix}")])
        + pwl("sam", "sample", [(0, 0), (3.52e-6, 0), (3.52e-6 + edge, "{vpix}"),
                                (5.94e-6, "{vpix}"), (5.94e-6 + edge, 0), (6.50e-6, 0),
                                (6.50e-6 + edge, "{vpix}"), (7.54e-6, "{vpix}"), (7.54e-6 + edge, 0)])
        + pwl("calb", "calb", [(0, "{vpix}"), (3.52e-6, "{vpix}"), (3.52e-6 + edge, 0),
                               (5.72e-6, 0), (5.72e-6 + edge, "{vpix}")])
        + pwl("sel0", "sel0", pulse(7.66e-6, 9.6e-6))
        + pwl("sel1", "sel1", [(0, 0)])
        + "\n* photodiodes, with the tolerances of the pixel phase\n"
        + ".include $ROOT/benches/models/ppd.sp\n"
        + ".include $ROOT/benches/models/charge_scale.sp\n"
        + ".options abstol=1e-15 chgtol=1e-17\n"
        + "Xpd00 pd00 tx 0 ppd q=0 ton=1.2u toff=2.9u\n"
        + "Xpd01 pd01 tx 0 ppd q=0 ton=1.2u toff=2.9u\n"
        + f"Xpd10 pd10 tx 0 ppd q={{{CHARGE:.4e}*qscale}} ton=1.2u toff=2.9u\n"
        + "Xpd11 pd11 tx 0 ppd q=0 ton=1.2u toff=2.9u\n"
        + TILE
        + ".control\nset num_threads=1\n"
        + "tran 5n 9.55u\n"
        + f"meas tran fd_rst_dark find v({fd0}) at=5.70u\n"
        + f"meas tran fd_sig_dark find v({fd0}) at=7.52u\n"
        + f"meas tran fd_rst_lit  find v({fd1}) at=5.70u\n"
        + f"meas tran fd_sig_lit  find v({fd1}) at=7.52u\n"
        + f"meas tran x_rst_dark  find v({x0}) at=5.70u\n"
        + f"meas tran x_rst_lit   find v({x1}) at=5.70u\n"
        + f"meas tran x_end_dark  find v({x0}) at=7.58u\n"
        + f"meas tran x_end_lit   find v({x1}) at=7.58u\n"
        + f"meas tran y_end_dark  find v({y0}) at=7.58u\n"
        + f"meas tran y_end_lit   find v({y1}) at=7.58u\n"
        + "meas tran vclamp      find v(vcl) at=7.58u\n"
        + "meas tran col_dark    find v(col0) at=9.50u\n"
        + "meas tran vref_dark   find v(vref) at=9.50u\n"
        + "print qscale\n"
        + ".endc\n.end\n"
    )


def column_deck(header, netlist, nodes, x_start, x_falls):
    """Y released, X moved through the sample switch as in each pixel's signal sample, then both rows read.

    SF2 must see the history it has in a frame: its source is charged while
    Y sits at the clamp level and cannot follow Y down while SEL is low, so
    the charge SF2 takes from Y as SEL rises grows with the signal. X must
    float during the read, because that charge divides between C2 in series
    with C1 and Cp. FD is held at ground through TX, so SF1 stays off and the
    bench drives SF1's source instead.
    """
    edge = 2e-9
    text = (
        "* Y following a step on X, then the column line\n"
        + header_lines(header, netlist) + supplies()
        + "Vpd pd 0 0\nRpd00 pd pd00 1\nRpd01 pd pd01 1\nRpd10 pd pd10 1\nRpd11 pd pd11 1\n"
        + pwl("rst", "rst", [(0, 0)])
        + pwl("tx", "tx", [(0, "{vpix}")])
        + pwl("dr", "drain", [(0, "{vpix}")])
        + pwl("sam", "sample", step_down(1.48e-6))
        + pwl("calb", "calb", [(0, 0), (0.5e-6, 0), (0.5e-6 + edge, "{vpix}")])
        + pwl("sel0", "sel0", pulse(1.60e-6, 5.48e-6))
        + pwl("sel1", "sel1", pulse(5.60e-6, 9.48e-6))
    )
    for pixel, fall in zip(("x00", "x10"), x_falls):
        text += (f"Vs{pixel} s{pixel}_d 0 PWL(0 {x_start:.6f} 1.0u {x_start:.6f} "
                 f"1.02u {x_start - fall:.6f})\n"
                 f"Rs{pixel} s{pixel}_d {nodes[pixel]['s1']} 100\n")
    text += TILE + ".control\nset num_threads=1\ntran 5n 9.45u\n"
    for index, (pixel, read) in enumerate([("x00", "5.40u"), ("x10", "9.40u")]):
        text += (f"meas tran x_{index} find v({nodes[pixel]['x']}) at=1.52u\n"
                 f"meas tran y_{index} find v({nodes[pixel]['y']}) at=1.52u\n"
                 f"meas tran col_{index} find v(col0) at={read}\n")
    text += "meas tran vref_level find v(vref) at=5.40u\n.endc\n.end\n"
    return text


def amplifier_deck(header, netlist, vref):
    """One row slot of the amplifier and S/H at each COL level."""
    levels = AMP_LEVELS + [AMP_HIGH, AMP_LOW]
    edge = 2e-9
    at = {key: ticks * TICK for key, ticks in SLOT.items()}
    text = (
        "* column amplifier and S/H over one row slot\n"
        + header_lines(header, netlist)
        + ".include $ROOT/cells/column_amp.sp\n"
        + "Vdda   vdda_s 0 {vdd}\nRdda   vdda_s vdda 0.5\n"
        + f"Vcm    vcm_s 0 {VCM}\nRcm    vcm_s vcm 100\n"
        + f"Vcmsh  vcmsh_s 0 {VCMSH}\nRcmsh  vcmsh_s vcmsh 100\n"
        + f"Vrh    vrh_s 0 {VRH}\nRrh    vrh_s vrh 100\n"
        + f"Vref   vref_s 0 {vref:.6f}\nRref   vref_s vref 100\n"
        + pwl("az", "az", pulse(at["az_on"], at["az_off"], "{vdd}", edge))
        + pwl("incol", "incol", pulse(at["az_on"], at["incol_off"], "{vdd}", edge))
        + pwl("inref", "inref", pulse(at["inref_on"], at["inref_off"], "{vdd}", edge))
        + pwl("sht", "sht", pulse(at["track_on"], at["sht_off"], "{vdd}", edge))
        + pwl("shb", "shb", pulse(at["track_on"], at["shb_off"], "{vdd}", edge))
        + pwl("shh", "shh", [(0, "{vdd}"), (at["shh_off"], "{vdd}"), (at["shh_off"] + edge, 0),
                             (at["shh_on"], 0), (at["shh_on"] + edge, "{vdd}")])
    )
    for index, level in enumerate(levels):
        text += (
            f"\n* COL - VREF = {level * 1000:.0f} mV\n"
            f"Vcol{index} cols{index} 0 {vref + level:.6f}\n"
            f"Rcol{index} cols{index} col{index} 10k\n"
            f"Ccol{index} col{index} 0 {COLUMN_LOAD}\n"
            f"Ibias{index} vdda ib{index} {OTA_BIAS}\n"
            f"Xamp{index} col{index} vref vcm az incol inref aout{index} ib{index} vdda 0 column_amp\n"
            f"Xsh{index} aout{index} shout{index} vcmsh vrh sht shb shh vdda 0 column_sh\n"
            f"Cnext{index} shout{index} 0 {SH_LOAD}\n"
        )
    sample = at["shb_off"] - 1e-9
    hold = at["inref_off"] + 2 * TICK
    text += ".control\nset num_threads=1\n"
    text += f"tran 2n {hold + 10e-9:.4g}\n"
    for index in range(len(levels)):
        text += f"meas tran aout_{index} find v(aout{index}) at={sample:.4g}\n"
        text += f"meas tran shout_{index} find v(shout{index}) at={hold:.4g}\n"
    text += ".endc\n.end\n"
    return text, levels


def chain_deck(header, netlist, nodes):
    """The gain bench's stimulus on the tile, sinks and amplifiers."""
    fd0, fd1 = nodes["x00"]["fd"], nodes["x10"]["fd"]
    return (
        "* chain gain, floating diffusion to pixel output\n"
        + header_lines(header, netlist)
        + f".param q00=0 q01=0 q10={CHARGE:.4e} q11=0 drst=0 rip=0 rphase=0 t_again=1 t_pdr=1\n"
        + ".include $ROOT/benches/models/pixel_phase.sp\n"
        + ".control\nset num_threads=1\n"
        + "tran 5n $&t_stop\n"
        + f"meas tran fd_rst_dark find v({fd0}) at=$&t_fdr\n"
        + f"meas tran fd_sig_dark find v({fd0}) at=$&t_sig\n"
        + f"meas tran fd_rst_lit  find v({fd1}) at=$&t_fdr\n"
        + f"meas tran fd_sig_lit  find v({fd1}) at=$&t_sig\n"
        + "meas tran out_dark    find v(col0) at=$&t_row0\n"
        + "meas tran out_lit     find v(col0) at=$&t_row1\n"
        + ".endc\n.end\n"
    )


# ---------------------------------------------------------------- main

def check_netlist(netlist):
    """The decks take every leaf cell from the netlist."""
    text = netlist.read_text().lower()
    for cell in ("pixel_tile", "column_sinks", "ota", "column_amp_network", "column_sh", "tx_level",
                 "tx_driver"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE):
            raise RuntimeError(f"{netlist}: no subcircuit {cell}; the bench's cell list must hold it")


def main():
    env = signoff_environment(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    check_netlist(netlist)
    os.environ["ROOT"] = str(ROOT)
    nodes = {pixel: {net: pixel_node(netlist, pixel, net) for net in ("fd", "s1", "x", "y")}
             for pixel in ("x00", "x10")}

    # pixel
    log = run_deck(folder, "pixel", pixel_deck(header, netlist, nodes))
    figures = read_figures(log, ["fd_rst_dark", "fd_sig_dark", "fd_rst_lit", "fd_sig_lit",
                                 "x_rst_dark", "x_rst_lit", "x_end_dark", "x_end_lit",
                                 "y_end_dark", "y_end_lit", "vclamp",
                                 "col_dark", "vref_dark", "qscale"])
    charge = CHARGE * figures["qscale"]
    parameters = pixel_parameters(figures, charge)
    y_swing = figures["y_end_dark"] - figures["y_end_lit"]
    x_swing = ((figures["x_rst_lit"] - figures["x_end_lit"])
               - (figures["x_rst_dark"] - figures["x_end_dark"]))

    # C2/(C2+Cp) and the column line
    falls = [figures["x_rst_dark"] - figures["x_end_dark"], figures["x_rst_lit"] - figures["x_end_lit"]]
    log = run_deck(folder, "column",
                   column_deck(header, netlist, nodes, parameters["x_dark"], falls))
    line = read_figures(log, ["x_0", "y_0", "col_0", "x_1", "y_1", "col_1", "vref_level"])
    parameters["ky"] = coupling_ratio(line["x_0"], line["x_1"], line["y_0"], line["y_1"])
    parameters.update(column_parameters(line["y_0"], line["y_1"], line["col_0"], line["col_1"],
                                        line["vref_level"], figures["col_dark"],
                                        parameters["pedestal"]))

    # amplifier and S/H
    text, levels = amplifier_deck(header, netlist, parameters["vref"])
    log = run_deck(folder, "amplifier", text)
    names = [f"{kind}_{index}" for index in range(len(levels)) for kind in ("aout", "shout")]
    held = read_figures(log, names)
    count = len(AMP_LEVELS)
    aout = [held[f"aout_{index}"] for index in range(len(levels))]
    shout = [held[f"shout_{index}"] for index in range(len(levels))]
    parameters.update(amplifier_parameters(AMP_LEVELS, aout[:count], VCM,
                                           aout[count], aout[count + 1]))
    parameters.update(sample_hold_parameters(aout[:count], shout[:count], VCMSH, VRH))
    parameters["shout_max"] = float(env["SIGNOFF_VDD"])
    write_parameters(folder / "model_parameters.json", parameters)

    # model
    rows = run_model(folder, [0.0, charge], parameters)
    model_gain = model_chain_gain(rows[0], rows[1])

    # transistor chain
    log = run_deck(folder, "chain", chain_deck(header, netlist, nodes))
    chain = read_figures(log, ["fd_rst_dark", "fd_sig_dark", "fd_rst_lit", "fd_sig_lit",
                               "out_dark", "out_lit"])
    dark = fd_volts(chain["fd_rst_dark"], chain["fd_sig_dark"])
    lit = fd_volts(chain["fd_rst_lit"], chain["fd_sig_lit"])
    transistor_gain = chain_gain(chain["out_dark"], chain["out_lit"], dark, lit)

    rows_out = [
        ("gain_error_pct",   gain_error_pct(model_gain, transistor_gain), "{:.3f}"),
        ("chain_gain",       model_gain,                          "{:.4f}"),
        ("transistor_gain",  transistor_gain,                     "{:.4f}"),
        ("fd_step_mv",       1000 * parameters["fd_step"],        "{:.2f}"),
        ("model_fd_step_mv", 1000 * (rows[1]["fd_volts"] - rows[0]["fd_volts"]), "{:.2f}"),
        ("c_fd_ff",          1e15 * parameters["c_fd"],           "{:.4f}"),
        ("fd_reset_v",       parameters["fd_reset"],              "{:.4f}"),
        ("a1",               parameters["a1"],                    "{:.4f}"),
        ("x_dark_v",         parameters["x_dark"],                "{:.4f}"),
        ("ky",               parameters["ky"],                    "{:.4f}"),
        ("ky_in_phase",      y_swing / x_swing,                   "{:.4f}"),
        ("pedestal_mv",      1000 * parameters["pedestal"],       "{:.2f}"),
        ("a2",               parameters["a2"],                    "{:.4f}"),
        ("vref_v",           parameters["vref"],                  "{:.4f}"),
        ("col_offset_mv",    1000 * parameters["col_offset"],     "{:.2f}"),
        ("amp_gain",         parameters["amp_gain"],              "{:.4f}"),
        ("amp_offset_mv",    1000 * parameters["amp_offset"],     "{:.2f}"),
        ("aout_min_v",       parameters["aout_min"],              "{:.4f}"),
        ("aout_max_v",       parameters["aout_max"],              "{:.4f}"),
        ("sh_gain",          parameters["sh_gain"],               "{:.4f}"),
        ("sh_offset_mv",     1000 * parameters["sh_offset"],      "{:.2f}"),
        ("model_dark_col_v", rows[0]["col"],                      "{:.4f}"),
        ("dark_col_v",       figures["col_dark"],                 "{:.4f}"),
    ]
    print_figures(rows_out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
