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
sky130A 1.8 V devices and cap_mim_m3_1.

## 1 Block diagram

One column of the signal path is shown below.

```
 PPD --TX-- FD --SF1--SAMPLE-- X ==C2== Y --SF2--SEL-- COL --+--[Cs]--+--OTA--+-- AOUT --[S/H]-- SHOUT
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
| Bottom-plate sample-and-hold | cells/column_sh.sp | IN OUT VCMSH SHT SHB VDDA VSS |
| Row sequencer | logic/row_sequencer.sv | clk rst_n start, rst tx drain_low sample calb sel az amp sht shb done |
| Photodiode bench model | benches/models/ppd.sp | PD VSS |

## 2 Results

Every figure below comes from `signoff run signoff/readout.toml` (configuration
readout, kind models) on the schematic netlists, with junction areas and
estimated wire loads. No block is drawn yet, so no figure is from an extracted
layout. The corners are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V,
-20 C, passives high) and fast_hot (ff, 1.89 V, 85 C, passives low). Rows
stated at 85 C run at 85 C at every corner. The read noise is an estimate from
.noise and kT/C terms, because ngspice has no periodic noise analysis.

| Row | Bench | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| chain_gain (V/V) | gain | at least 0.50 | 0.754 | 0.742 | 0.751 | met |
| reset_rejection (mV) | reset_step | at most 0.6 | 0.198 | 0.285 | 0.052 | met |
| supply_ripple (mV rms) | ripple | at most 2.0 | 0.371 | 0.652 | 0.345 | met |
| linear_swing (mV) | swing | at least 200 | 404 | 374 | 429 | met |
| read_noise at 85 C (uV rms) | noise | at most 550 | 400 | 372 | 429 | met |
| amp_settling (ns) | settle | at most 1000 | 637 | 679 | 611 | met |
| amp_phase_margin (deg) | amp_loop | at least 60 | 95.7 | 99.3 | 90.0 | met |
| column_power (uW) | frame | at most 180 | 64.1 | | | met |
| frame_typical (V/V) | frame | 2.0 to 4.0 | 3.05 | | | met |
| frame (V/V) | frame | 2.0 to 4.0 | 3.05 | 2.79 | 2.65 | met |
| frame_mismatch, 8 samples (V/V) | frame | 2.0 to 4.0 | 2.46 (worst) | | | met |
| read_noise_stretch (uV rms) | noise | at most 400 | 400 | 372 | 429 | missed at fast_hot (stretch) |
| droop at 85 C (mV) | droop | at most 1.0 | 1.05 | 0.94 | 1.20 | missed at typical and fast_hot (stretch) |

The real-number model, the sequencer's own testbench and its OpenROAD flow
are not built yet, so their rows stand open in signoff/pending together with
the layouts and the datasheet.

## 3 Use

Two commands serve a fresh machine, from the repository root:

```
make        # whole chain at typical, writes doc/frame_typical.png
make test   # unit tests, signoff run on every configuration in signoff/, pending list
```

The project needs ngspice 45 with d_cosim and the Icarus ivlng shim, Icarus
Verilog, the sky130A PDK under $PDK_ROOT, Python 3 with numpy, matplotlib and
pytest, and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. While rows or parts stand in
signoff/pending, the verdict is `SIGNOFF OPEN`. `.ci/run` installs the Python
packages and calls `make test`.

One bench at one corner runs with
`signoff sim signoff/readout.toml BENCH --corner typical --samples 0`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice testbenches, the photodiode model and the sequencer harness |
| logic/ | the row sequencer |
| tools/ | Python measurement code run after the benches |
| signoff/ | readout.toml, the locked readout.limits.toml and the pending list |
| tests/ | pytest tests, cases/ and faults/ |
| doc/ | design review table, design notes and plots |
