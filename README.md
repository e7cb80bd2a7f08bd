# suite-shutter

suite-shutter is a global-shutter pixel and column readout IP for a SKY130
machine-vision image sensor. Each pixel performs correlated double sampling
in a single read. The first source follower samples the floating diffusion
(FD) onto a storage capacitor while the far plate of a series capacitor is
clamped, its drain being pulsed low to precharge the storage node, so the
second follower drives a column line free of reset kTC noise and of the first
follower's threshold. Each column has a cascoded current sink, a gain-of-four
switched-capacitor amplifier on a folded-cascode OTA and a bottom-plate
sample-and-hold. A SystemVerilog row sequencer runs the global reset,
transfer and row-by-row read. The transfer gate's high level VTXH comes
from tx_level, one per array, which follows VPIX so that TX stays saturated
at the floating diffusion's side through the whole swing. Each TX row line
has its own tx_driver, a follower of VTXH that charges the line from VPIX,
so every row of a 1024 x 1024 array reaches VTXH within the 0.5 us
transfer. Every block is hand-written SPICE on the sky130A 1.8 V devices
and cap_mim_m3_1. The pixel tile, the TX row driver and every leaf of a
column's 28 um readout slice (sink with its VREF replica, capacitor network,
OTA and S/H) are drawn in Magic Tcl from the kit's device generators.

## 1 Block diagram

One column of the signal path is shown below.

```
 PPD --TX-- FD --SF1--SAMPLE-- X ==C2== Y --SF2--SEL-- COL --+--[Cs]--+--OTA--+-- AOUT --[S/H, inverting]-- SHOUT
 (bench)    |     |            |        |                    |        |       |
           RST  DRAIN          C1    clamp PMOS            sink     [Cf]-----+
            |                  |    (n-well on VCLAMP)   column_sinks, with the VREF replica
           VPIX               VSS       VCLAMP
```

The blocks and their files are listed in the table below.

| Block | File | Ports |
|---|---|---|
| Pixel | cells/pixel.sp | PD RST TX DRAIN SAMPLE CALB VCLAMP SEL COL VPIX VSS |
| 2x2 tile, 14 um pitch | cells/pixel_tile.sp | PD00 PD01 PD10 PD11 RST TX DRAIN SAMPLE CALB VCLAMP SEL0 SEL1 COL0 COL1 VPIX VSS |
| Column sink, bias and VREF replica | cells/column_sinks.sp | COL VREF VCLAMP IBIAS VPIX VSS |
| Folded-cascode OTA | cells/ota.sp | INP INN OUT IBIAS VDDA VSS |
| Amplifier capacitor network and switches | cells/column_amp_network.sp | COL VREF AZ INCOL INREF OUT INN VDDA VSS |
| Column amplifier, gain 4 (network and OTA) | cells/column_amp.sp | COL VREF VCM AZ INCOL INREF OUT IBIAS VDDA VSS |
| Inverting bottom-plate sample-and-hold | cells/column_sh.sp | IN OUT VCMSH VRH SHT SHB SHH VDDA VSS |
| TX high level, one per array | cells/tx_level.sp | VTXH IBIAS VPIX VSS |
| TX row line driver, one per row | cells/tx_driver.sp | D TX VTXH VPIX VSS |
| Row sequencer | logic/row_sequencer.sv | clk rst_n start integration[15:0], rst tx drain_low sample calb row sel_en az incol inref sht shb shh done |
| Row decoder | logic/row_decoder.sv | row sel_en, sel |
| Column model | model/readout_column.sv and one file per block | the control lines, light per row, col aout shout |
| Photodiode bench model | benches/models/ppd.sp | PD TX VSS |

The [datasheet](doc/datasheet.rst) gives the pins, the timing, every figure
at every corner and mismatch sample, the noise budget, the curves, the
layouts, the model's agreement and the sequencer's timing and area.

## 2 Results

Every figure below comes from the CI run of `.ci/run` on a fresh clone, of
`signoff run signoff/readout.toml` (configuration readout, kind models). The
pixel tile, the TX row driver and every leaf of the column slice
(column_sinks, column_amp_network, ota, column_sh) are simulated from their
extracted layouts. The kit's standard cells that drive the other control
lines and tx_level, which is not drawn yet, stay schematic, which is why
signoff prints some rows as met on the schematic. The corners are typical (tt,
1.80 V, 27 C), slow_cold (ss, 1.71 V, -20 C, passives high) and fast_hot
(ff, 1.89 V, 85 C, passives low). Rows stated at 85 C run at 85 C at every
corner. The read noise is an estimate from .noise and kT/C terms, because
ngspice has no periodic noise analysis. The margin is the worst figure's
distance to its limit, as a share of the limit.

| Row | Bench | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|---|
| chain_gain (V/V) | gain | at least 0.50 | 0.739 | 0.733 | 0.738 | 47% |
| reset_rejection (mV) | reset_step | at most 0.6 | 0.324 | 0.421 | 0.199 | 30% |
| supply_ripple (mV rms) | ripple | at most 2.0 | 0.449 | 0.470 | 0.468 | 76% |
| linear_swing (mV) | swing | at least 200 | 361 | 272 | 362 | 36% |
| read_noise at 85 C (uV rms) | noise | at most 550 | 366.3 | 344.4 | 388.7 | 29% |
| amp_settling (ns) | settle | at most 1000 | 686 | 749 | 646 | 25% |
| amp_phase_margin (deg) | amp_loop | at least 60 | 98.2 | 102.8 | 92.7 | 55% |
| column_power (uW) | frame | at most 180 | 69.0 | | | 62% |
| frame_typical (V/V) | frame | 2.0 to 4.0 | 2.749 | | | 31% |
| frame (V/V) | frame | 2.0 to 4.0 | 2.749 | 2.744 | 2.723 | 31% |
| frame_mismatch, 8 samples (V/V) | frame | 2.0 to 4.0 | 2.745 to 2.753 | | | 31% |
| model_agreement (%) | model | at most 3 | 0.175 | 0.145 | 0.190 | 94% |
| sequencer_bench, failed checks | sequencer | 0 | 0 | | | met |
| sequencer_reset, unknown outputs | sequencer | 0 | 0 | | | met |
| sequencer_routed, violations | sequencer_flow | 0 | 0 | | | met |
| sequencer_setup (ns) | sequencer_flow | at least 0 | +1.268 | | | met |
| sequencer_hold (ns) | sequencer_flow | at least 0 | +0.126 | | | met |
| model_chain_gain, own (V/V) | model | at least 0.50 | 0.738 | 0.731 | 0.736 | 46% |
| exposure_first_frame, own (us) | sequencer | at most 4.0 | 3.00 | | | 25% |
| exposure_overlapped, own (us) | sequencer | at most 4.0 | 3.00 | | | 25% |
| dark_level, own (V) | frame | 0.25 to 1.41 | 1.225 to 1.246 | 1.241 to 1.258 | 1.208 to 1.234 | 11% |
| dark_level_mismatch, own, 16 samples, 3 sigma (V) | frame | 0.25 to 1.41 | 1.143 to 1.372 | | | 3% |
| full_scale_level, own (V) | frame | 0.25 to 1.41 | 0.425 to 0.446 | 0.441 to 0.458 | 0.408 to 0.434 | 63% |
| full_scale_level_mismatch, own, 16 samples, 3 sigma (V) | frame | 0.25 to 1.41 | 0.342 to 0.572 | | | 37% |
| dark_pedestal, own (mV) | frame | -10 to +10 | -5.0 to +1.0 | -1.2 to +3.8 | -8.9 to -1.3 | 11% |
| dark_pedestal_exposure, own, 0 to 65535 slots (mV) | pedestal | -10 to +10 | -2.9 to -1.4 | +0.1 to +1.3 | -5.2 to -3.2 | 48% |
| gain_exposure, own, against 0 slots (%) | pedestal | -1 to +1 | -0.10 to 0.00 | -0.04 to 0.00 | -0.03 to 0.00 | 90% |
| pedestal_step_limit, own, TMAX against none (mV) | pedestal | -0.5 to +0.5 | -0.14 | -0.08 | -0.38 | 23% |
| gain_step_limit, own, TMAX against none (%) | pedestal | -0.2 to +0.2 | +0.001 | -0.005 | -0.001 | 98% |
| amp_linearity, own (mV) | amp_linearity | at most 0.4 | 0.015 | 0.035 | 0.032 | 91% |
| sh_linearity, own (mV) | sh_linearity | at most 0.3 | 0.0030 | 0.0032 | 0.0027 | 99% |
| tx_level_error, own (mV) | tx_level | -27 to +27 | +0.01 | +26.50 | -26.57 | 2% |
| tx_level_window_*, own, one row a corner (V) | tx_level | 1.10 to 1.45, 1.12 to 1.35, 1.14 to 1.54 | 1.275 | 1.211 | 1.338 | 8% |
| tx_line_settled, own, end of pulse against 5 us (mV) | tx_level | -1 to +1 | +0.06 | +0.13 | +0.01 | 87% |
| tx_channel_mismatch, own, 16 samples, 3 sigma (mV) | tx_level | -82 to +82 | -62.6 to +42.3 | | | 24% |
| tx_row_load, own, one row of 1024 pixels (pF) | tx_load | at most 6.5 | 6.26 | 6.24 | 6.26 | 4% |
| tx_charge_moved, own, 1024 x 1024 array's TX lines (%) | tx_array | at least 99.9 | 100.0000 | 99.9999 | 100.0000 | 0.1% |
| tx_array_window_*, own, TX at the far pixel (V) | tx_array | 1.10 to 1.45, 1.12 to 1.35, 1.14 to 1.54 | 1.271 | 1.204 | 1.339 | 7% |
| read_noise_stretch (uV rms) | noise | at most 400 | 366.3 | 344.4 | 388.7 | met (stretch) |
| droop at 85 C (mV) | droop | at most 1.0 | 13.9 | 11.9 | 15.9 | missed (stretch) |

The model, sequencer and flow figures are from the column model, the RTL
with the model in Icarus, and the routed sequencer at 1024 rows (959 cells,
19526.2 um2 core, timed at the ss 100 C and ff -40 C Liberty corners with a
5% derate). The frame bench runs the sequencer at two row slots of exposure,
with one column slice per column. The pedestal bench runs the release, the
global phase and two reads at the shortest exposure (3.00 us) and at 1, 2,
256 and 65535 slots. The reset_step bench's full-scale pixel reads 226 to
227 mV at the column. tx_level's error against VPIX - 0.525 V is set by its
divider, which tracks VPIX by a ratio, and its level lies inside TX's window
at every corner and crossing. Every bench drives TX as one row of a
1024 x 1024 array: tx_level, one tx_driver and 6.5 pF of row line with the
tile at its far end, while the other 1023 rows pulse with it. The array's
drivers draw 175 to 258 mA from VPIX at TX's rising edge (tx_level bench),
and a driver's share of a column's power is 0.07 uW at typical, outside the
column power row. amp_settling and amp_phase_margin come from benches that
hold the S/H in track throughout and drive VREF from a bench source, so the
amplifier as sequenced settles later and has less phase margin than these
figures and margins give. The 4.5 sigma mismatch levels, the figures in
electrons and decibels and the noise budget are in the datasheet.

A sensor designer compares the figures in the next table, from the same run
(model bench for C_FD and the chain gain, noise and swing benches) and from
`make sequencer_frame` for the frame rate. The read noise in electrons is
the 85 C noise over the corner's conversion gain.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Conversion gain at the pixel output (uV/e-) | 25.8 | 21.3 | 30.9 |
| Read noise at 85 C (e-) | 14.2 | 16.2 | 12.6 |
| Charge at 200 mV of pixel output (e-) | 7740 | 9400 | 6480 |
| Dynamic range at the pixel output (dB) | 59.9 | 57.9 | 59.4 |
| Dynamic range at the amplifier's 200 mV (dB) | 54.7 | 55.3 | 54.2 |
| Frame rate, 1024 rows (frames/s) | 243.8 | | |

The 1 x 1 um MIM on FD that meets reset rejection takes the conversion gain
from 76 to about 26 uV/e- at typical. Every row is in volts, so none moves,
while the noise and the full scale in electrons grow about threefold.

Every drawn block has its own configuration (kind analog), with DRC in
KLayout's deck and Magic's full rules, LVS, and its own row on the extracted
netlist at the three corners, as the next table shows. Each ends SIGNOFF
PASS in the same CI run.

| Row | Configuration | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| column_dark, column level with the clamp closed (V) | pixel_tile | at least 0.55 | 0.650 | 0.601 | 0.700 |
| sink_headroom, sink current at 0.30 V (uA) | column_sinks | at least 4.75 | 4.837 | 4.844 | 4.810 |
| ota_dc_gain, open loop into 1.3 pF (dB) | ota | at least 68.4 | 72.6 | 73.9 | 71.3 |
| ota_ugf, into 1.3 pF (MHz) | ota | at least 8.4 | 9.91 | 10.76 | 9.01 |
| gain_ratio, Cs/Cf from a charge measurement | column_amp_network | 3.98 to 4.02 | 3.999 | 3.999 | 3.999 |
| sh_linearity, S/H alone (mV) | column_sh | at most 0.3 | 0.0031 | 0.0033 | 0.0026 |
| tx_driver_error, row line less VTXH after 0.5 us (mV) | tx_driver | -15 to +15 | -4.07 | -7.00 | -0.47 |

The tile is 28.0 x 28.0 um. A column's slice is 28.0 um wide and 181.0 um
tall (5069 um2): column_sinks 23.2 x 13.8 um, column_amp_network 28.0 x
79.7 um, ota 27.4 x 54.2 um and column_sh 28.0 x 33.4 um, stacked from the
array edge. tx_driver is 34.1 x 14.0 um, one pixel row high, so a row
driver sits beside every row. Their layouts are in doc/layout_*.png, and a typical frame is in
doc/frame_typical.png (the same run, frame bench, typical). The design
failures met, the reset-rejection and droop attempts and the crossing table
are in the design notes, and the review findings with their covering runs in
the design review, both under doc/.

Four items stand in signoff/pending, which CI prints. No row of the
specification is among them, so `signoff run signoff/readout.toml` ends
SIGNOFF PASS.

- The droop stretch row is missed after three recorded attempts (best
  13.7 mV, 15.9 mV in the last run), because the junction leakage of Y and
  X at 85 C is 20 to 30 times what 1 mV in 5 ms allows.
- The S/H bench also runs the old sequence that closes SHB again for the
  hold, and that sequence stays inside the 0.3 mV bound (0.07 to 0.17 mV),
  so the bench does not show it failing. It is a listed miss.
- PD is still drawn with the generator's diffusion contact, because signoff's
  LVS cannot read a port label on bare diffusion. That is a tool row. The
  contact's junction gives FD about 0.05 fC at each transfer, which the
  replica is centred on, so a tile without it would read a dark pedestal
  about 12 mV higher.
- The FD reset's end still moves with the exposure, by up to 25 mV at
  fast_hot, while the dark pedestal and the gain stay within 0.35 mV and
  0.11%. No timing of the present pixel starts every reset from the same
  state (design notes, 1.20).

## 3 Use

The make targets below serve a fresh machine, from the repository root.

```
make                 # whole chain at typical, writes doc/frame_typical.png
make test            # unit tests, signoff run on every configuration, datasheet scripts, pending list
make layout          # the pixel tile, the TX row driver and the slice's leaves as GDS under build/layout/
make layout_png      # the layout pictures in doc/
make sequencer       # sequencer testbench and reset test at 8 rows
make sequencer_frame # the same at 1024 rows, a whole frame's timing, outside CI
make model_transfer  # the column model's transfer curve over 81 levels, outside CI
make plots           # datasheet curves in doc/ from the last sign-off run
make characteristics # the datasheet's characteristics table from the last sign-off run
make tails           # 4.5 sigma mismatch levels from the last sign-off run
make crossings       # shortest bench of each block at the crossings, outside CI
make power_up        # supply ramps in all six orders, outside CI
```

The project needs ngspice 45 with d_cosim and the Icarus ivlng shim, Icarus
Verilog, Magic, Netgen, KLayout with its Python module, OpenROAD and Yosys with
OpenROAD-flow-scripts under $FLOW_HOME, the sky130A PDK under $PDK_ROOT,
Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. While rows or parts stand in signoff/pending, the verdict is
`SIGNOFF OPEN`. `.ci/run` checks for the tools, installs the Python packages
into a virtual environment under build/venv, puts it first on PATH and calls
`make test`.

One bench at one corner runs with
`signoff sim signoff/readout.toml BENCH --corner typical --samples 0`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice testbenches, the photodiode model and the sequencer harness |
| logic/ | the row sequencer and decoder, their testbench and reset test, and the OpenROAD flow script in logic/flow/ |
| model/ | the real-number column model, one module per block, and its page |
| layout/ | one Magic Tcl script per drawn block |
| tools/ | Python measurement code run after the benches |
| signoff/ | readout.toml, the locked readout.limits.toml, one analog configuration per drawn block, the crossings configuration and the pending list |
| tests/ | pytest tests, cases/ and faults/ |
| doc/ | the [datasheet](doc/datasheet.rst), design review table, design notes and plots |
