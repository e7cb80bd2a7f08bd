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
transfer and row-by-row read. Every block is hand-written SPICE on the
sky130A 1.8 V devices and cap_mim_m3_1. The pixel tile and the column sinks
are drawn in Magic Tcl from the kit's device generators.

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
| Column sinks and VREF replica | cells/column_sinks.sp | COL0 COL1 VREF VCLAMP IBIAS VPIX VSS |
| Folded-cascode OTA | cells/ota.sp | INP INN OUT IBIAS VDDA VSS |
| Column amplifier, gain 4 | cells/column_amp.sp | COL VREF VCM AZ AMP OUT IBIAS VDDA VSS |
| Inverting bottom-plate sample-and-hold | cells/column_sh.sp | IN OUT VCMSH VRH SHT SHB SHH VDDA VSS |
| Row sequencer | logic/row_sequencer.sv | clk rst_n start integration[15:0], rst tx drain_low sample calb row sel_en az amp sht shb shh done |
| Row decoder | logic/row_decoder.sv | row sel_en, sel |
| Column model | model/readout_column.sv and one file per block | the control lines, light per row, col aout shout |
| Photodiode bench model | benches/models/ppd.sp | PD VSS |

The [datasheet](doc/datasheet.rst) gives the pins, the timing, every figure
at every corner and mismatch sample, the noise budget, the curves, the
layouts, the model's agreement and the sequencer's timing and area.

## 2 Results

Every figure below comes from `signoff run signoff/readout.toml`
(configuration readout, kind models). The pixel tile and the column sinks are
simulated from their extracted layouts, and the OTA, the column amplifier and
the S/H from their schematics with junction areas and estimated wire loads.
The corners are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V, -20 C,
passives high) and fast_hot (ff, 1.89 V, 85 C, passives low). Rows stated at
85 C run at 85 C at every corner. The read noise is an estimate from .noise
and kT/C terms, because ngspice has no periodic noise analysis. The margin is
the worst figure's distance to its limit, as a share of the limit.

| Row | Bench | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|---|
| chain_gain (V/V) | gain | at least 0.50 | 0.737 | 0.730 | 0.733 | 46% |
| reset_rejection (mV) | reset_step | at most 0.6 | 0.580 | 0.478 | 0.233 | 3% |
| supply_ripple (mV rms) | ripple | at most 2.0 | 0.727 | 0.899 | 0.730 | 55% |
| linear_swing (mV) | swing | at least 200 | 287 | 261 | 306 | 30% |
| read_noise at 85 C (uV rms) | noise | at most 550 | 366.5 | 344.5 | 389.0 | 29% |
| amp_settling (ns) | settle | at most 1000 | 643 | 695 | 613 | 30% |
| amp_phase_margin (deg) | amp_loop | at least 60 | 97.6 | 102.7 | 91.6 | 53% |
| column_power (uW) | frame | at most 180 | 62.8 | | | 65% |
| frame_typical (V/V) | frame | 2.0 to 4.0 | 2.739 | | | 32% |
| frame (V/V) | frame | 2.0 to 4.0 | 2.739 | 2.737 | 2.605 | 30% |
| frame_mismatch, 8 samples (V/V) | frame | 2.0 to 4.0 | 2.714 to 2.742 | | | 31% |
| model_agreement (%) | model | at most 3 | 0.087 | 0.048 | 0.074 | 97% |
| sequencer_bench, failed checks | sequencer | 0 | 0 | | | met |
| sequencer_reset, unknown outputs | sequencer | 0 | 0 | | | met |
| sequencer_routed, violations | sequencer_flow | 0 | 0 | | | met |
| sequencer_setup (ns) | sequencer_flow | at least 0 | +1.017 | | | met |
| sequencer_hold (ns) | sequencer_flow | at least 0 | +0.193 | | | met |
| model_chain_gain, own (V/V) | model | at least 0.50 | 0.736 | 0.729 | 0.733 | 46% |
| exposure_first_frame, own (us) | sequencer | at most 4.0 | 2.88 | | | 28% |
| exposure_overlapped, own (us) | sequencer | at most 4.0 | 2.88 | | | 28% |
| dark_level, own (V) | frame | 0.25 to 1.41 | 1.179 to 1.203 | 1.163 to 1.184 | 1.172 to 1.203 | 15% |
| dark_level_mismatch, own (V) | frame | 0.25 to 1.41 | 1.113 to 1.274 | | | 10% |
| full_scale_level, own (V) | frame | 0.25 to 1.41 | 0.380 to 0.403 | 0.364 to 0.385 | 0.371 to 0.402 | 45% |
| full_scale_level_mismatch, own (V) | frame | 0.25 to 1.41 | 0.313 to 0.475 | | | 25% |
| dark_pedestal, own (mV) | frame | -10 to +10 | -3.7 to +3.0 | -9.4 to -3.1 | -5.2 to +3.8 | 6% |
| sh_linearity, own (mV) | sh_linearity | at most 0.3 | 0.0031 | 0.0032 | 0.0029 | 99% |
| read_noise_stretch (uV rms) | noise | at most 400 | 366.5 | 344.5 | 389.0 | met (stretch) |
| droop at 85 C (mV) | droop | at most 1.0 | 14.1 | 11.8 | 16.4 | missed (stretch) |

The model, sequencer and flow figures are from the column model, the RTL
with the model in Icarus, and the routed sequencer at 1024 rows (1033 cells,
20364.5 um2 core, timed at the ss 100 C and ff -40 C Liberty corners with a
5% derate). The frame bench runs the sequencer at two row slots of exposure.

The drawn blocks have their own configurations, signoff/pixel_tile.toml and
signoff/column_sinks.toml (kind analog). Both pass DRC in KLayout's deck and
Magic's full rules and match LVS, and their own rows are met on the extracted
netlist at the three corners, as the next table shows.

| Row | Configuration | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| column_dark, column level with the clamp closed (V) | pixel_tile | at least 0.55 | 0.650 | 0.601 | 0.700 |
| sink_headroom, sink current at 0.30 V (uA) | column_sinks | at least 4.75 | 4.837 | 4.844 | 4.810 |

The tile is 28 x 28 um (784 um2) and the sinks 28.8 x 14.3 um (411 um2).
Their layouts are in doc/layout_pixel_tile.png and doc/layout_column_sinks.png,
and a typical frame is in doc/frame_typical.png (readout, frame bench,
typical). The design failures met, the dark pedestal's parts, the droop
attempts and the crossing table are in the design notes, and the review
findings with their covering runs in the design review, both under doc/.

The droop stretch row is missed after three recorded attempts (best 13.7 mV),
because the junction leakage of Y and X at 85 C is 20 to 30 times what 1 mV
in 5 ms allows. The S/H bench also runs the old sequence that closes SHB again
for the hold, and that sequence stays inside the 0.3 mV bound (0.07 to
0.17 mV), so the bench does not show it failing. Both are written up in the
design notes.

At one row slot of exposure the frame bench's dark pedestal at fast_hot
reads +5.7 to +14.7 mV, outside its 10 mV row, and its cause is not found
yet. It stands in signoff/pending as a listed miss, with the droop stretch
row and the S/H case above.

## 3 Use

The make targets below serve a fresh machine, from the repository root.

```
make                 # whole chain at typical, writes doc/frame_typical.png
make test            # unit tests, signoff run on every configuration, datasheet scripts, pending list
make layout          # pixel_tile and column_sinks GDS under build/layout/
make layout_png      # the layout pictures in doc/
make sequencer       # sequencer testbench and reset test at 8 rows
make sequencer_frame # the same at 1024 rows, a whole frame's timing, outside CI
make model_transfer  # the column model's transfer curve over 81 levels, outside CI
make plots           # datasheet curves in doc/ from the last sign-off run
make characteristics # the datasheet's characteristics table from the last sign-off run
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
and calls `make test`.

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
