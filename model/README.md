# Column model

## 1 Design

The column model is a real-number SystemVerilog description of one readout
column: ROWS pixels with their in-pixel CDS on one column line, SF2 and its
VREF replica, the gain-of-four column amplifier and the inverting
bottom-plate S/H. Each block is one module and one file, and the top module
readout_column joins them. The model is event driven. Every level changes
only on an edge of a control line or on a change of a photocurrent, so it runs
under Icarus Verilog (`iverilog -g2012`) as fast as the sequencer around it.

| Module | File | Block |
|---|---|---|
| readout_pixel | readout_pixel.sv | photodiode, FD, SF1 onto X, C2 and the clamp onto Y |
| readout_column_line | readout_column_line.sv | SF2 and SEL of the selected row, the sink and the VREF replica |
| readout_column_amp | readout_column_amp.sv | Cs, Cf and the OTA in their AZ, INCOL and INREF phases |
| readout_sample_hold | readout_sample_hold.sv | Csh, SHT, SHB and SHH |
| readout_column | readout_column.sv | the column, with ROWS pixels |

The ports of readout_column are listed below. Control lines are high when the
switch they drive is closed, except CALB, whose clamp is closed when it is low.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| rst, tx, drain_low, sample, calb | in | logic | global pixel lines (drain_low high pulls DRAIN low) |
| sel | in | logic [ROWS-1:0] | one SEL per row |
| az, incol, inref, sht, shb, shh | in | logic | amplifier and S/H switches |
| light | in | real [ROWS] | photocurrent of each row's pixel (A) |
| col, aout, shout | out | real | column line, amplifier output, held output (V) |
| fd, y | out | real [ROWS] | each pixel's FD and storage node Y (V) |
| vref | out | real | replica level (V) |

## 2 Equations

The equations follow the gain budget of the architecture, in which the chain
gain is C2/(C2+Cp) x A1 x A2 by charge conservation on Y (De Wit and Geurts,
A Low Noise Low Power Global Shutter CMOS Pixel Having Single Readout
Capability And Good Shutter Efficiency, section 4).

Pixel. The photodiode collects the photocurrent as charge Q up to Q_FULL
whenever RST and TX are not both high, and RST with TX empties it. While RST
is high FD sits at FD_RESET. While TX is high and RST low the charge moves to
FD, which falls by Q/C_FD and stops at FD_MIN. While SAMPLE is high and DRAIN
low, X is precharged to X_LOW. While SAMPLE is high and DRAIN high, SF1
raises X to its follower level X = X_DARK + A1 (FD - FD_RESET) and never
lowers it, because SF1 has no bias current. X holds while SAMPLE is low. The
global phase precharges X twice with FD at its reset level, once at the start
of the reset sample and once after it, and SAMPLE opens before DRAIN returns
high, so X holds X_LOW through the transfer and the signal sample starts
after TX has fallen. While CALB is low Y equals VCLAMP. When CALB rises Y
takes VCLAMP + PEDESTAL and from then on moves as dY = KY dX.

Column line. With row r selected, COL = VREF + A2 (Y_r - VCLAMP) + COL_OFFSET.
Where several rows are selected the highest Y takes the line, and with none
the sink pulls it to ground.

Column amplifier. While AZ is high AOUT equals VCM and COL is tracked. When AZ
falls COL is held as COL_AZ. Cs is then driven by COL while INCOL stays high
and by VREF while INREF is high, and
AOUT = VCM + AMP_GAIN (COL_AZ - V_IN) + AMP_OFFSET, with V_IN the level that
drives Cs, clipped to AOUT_MIN and AOUT_MAX. AOUT holds when every input
switch is open.

S/H. While SHT is closed and SHH open the input plate follows AOUT. While SHB
is closed SHOUT equals VCMSH and the input level is tracked, and SHB opening
freezes it as VIN. While SHH is closed with SHB open,
SHOUT = VCMSH + SH_GAIN (VRH - VIN) + SH_OFFSET, clipped to SHOUT_MIN and
SHOUT_MAX. The output holds until SHB closes for the next track.

## 3 Parameters

Every parameter is a module parameter of readout_column with the plan's design
value as its default, and every module also reads it at time zero from a
plusarg of the lower-case name (for example `+a1=0.8828`), which overrides
the default. All values are in SI units. The table lists them.

| Parameter | Plusarg | Unit | Default | Meaning | Source in the model bench |
|---|---|---|---|---|---|
| VCLAMP | vclamp | V | 1.40 | clamp level of Y | the bench rail, read at the tile |
| FD_RESET | fd_reset | V | 1.17 | FD at the end of the reset sample | pixel deck, dark pixel |
| FD_MIN | fd_min | V | 0.30 | lowest FD, the photodiode pinning level | design value |
| C_FD | c_fd | F | 1.5e-15 | FD capacitance in the CDS sense | pixel deck, the lit charge over its FD volts |
| Q_FULL | q_full | C | 6.0e-15 | photodiode full well | bench photodiode model |
| A1 | a1 | V/V | 0.87 | SF1 gain from FD volts to X | pixel deck, dark against lit |
| X_DARK | x_dark | V | 0.60 | X at the end of the reset sample | pixel deck, dark pixel |
| X_LOW | x_low | V | 0.0 | DRAIN low level | design value |
| KY | ky | V/V | 0.959 | C2/(C2+Cp) | column deck, step on X with Y floating |
| PEDESTAL | pedestal | V | 0.0 | Y - VCLAMP of a dark pixel after the signal sample | pixel deck, dark pixel |
| VREF | vref | V | 0.72 | replica level | column deck |
| A2 | a2 | V/V | 0.85 | SF2 gain from Y before SEL to COL | column deck, chord over the signal |
| COL_OFFSET | col_offset | V | 0.0 | dark COL - VREF beyond A2 x PEDESTAL | pixel deck, dark read |
| VCM | vcm | V | 1.25 | OTA common mode | the bench rail |
| AMP_GAIN | amp_gain | V/V | 4.0 | Cs/Cf in effect | amplifier deck, line fit |
| AMP_OFFSET | amp_offset | V | 0.0 | AOUT - VCM at COL = VREF | amplifier deck, line fit |
| AOUT_MIN | aout_min | V | 0.25 | lowest amplifier output | amplifier deck, COL 350 mV below VREF |
| AOUT_MAX | aout_max | V | 1.41 | highest amplifier output | amplifier deck, COL 150 mV above VREF |
| VCMSH | vcmsh | V | 0.50 | S/H bottom-plate level | the bench rail |
| VRH | vrh | V | 1.30 | S/H hold level of the input plate | the bench rail |
| SH_GAIN | sh_gain | V/V | 0.985 | Csh/(Csh + Cb) | amplifier deck, line fit |
| SH_OFFSET | sh_offset | V | 0.0 | held error beyond the line | amplifier deck, line fit |
| SHOUT_MIN | shout_min | V | 0.0 | lowest held output | design value |
| SHOUT_MAX | shout_max | V | 1.80 | highest held output | VDDA of the corner |

Note that AOUT_MIN and AOUT_MAX are the levels the amplifier settles to when
it is driven far beyond either end, where its loop gain has collapsed. The
linear range is narrower.

## 4 Extraction and agreement

The model bench (tools/model_bench.py, bench `model` of the readout
configuration) extracts the parameters at each corner from four short decks on
the extracted tile and sinks and the schematic amplifier and S/H, then runs the
model and the transistor chain on the same FD step of about 100 mV and prints
gain_error_pct, the distance of the model's chain gain from the transistor
chain's. The OTA and tx_level come from the run's netlist, so the bench's
cell list must hold pixel_tile, column_sinks, ota and tx_level. The decks are
listed below.

| Deck | Circuit | Stimulus | Parameters |
|---|---|---|---|
| pixel | tile, sinks, 1.5 pF column lines, photodiode models, TX driven from tx_level | the pixel phase of the gain bench with 0 and 0.15 fC times the bench charge scale, then the dark row read | FD_RESET, C_FD, A1, X_DARK, PEDESTAL, COL_OFFSET |
| column | tile, sinks, 1.5 pF column lines | Y clamped and released, SF1's source stepped through the sample switch by each pixel's X fall, SAMPLE opened, both rows read 4 us apart | KY, A2, VREF |
| amplifier | six column amplifiers with their S/Hs | one row slot of the sequencer at COL - VREF from +150 to -350 mV | AMP_GAIN, AMP_OFFSET, AOUT_MIN, AOUT_MAX, SH_GAIN, SH_OFFSET |
| chain | tile, sinks, amplifiers in AZ | the gain bench's stimulus | transistor chain gain |

FD volts are read at the ends of the two samples and X after SAMPLE has
fallen, so A1 holds in the state the chain gain is defined in. KY and A2 must
be taken with X floating and with SF2's source left where the frame leaves it.
SEL rising then takes a charge from Y that grows with the signal, about 1.7%
of it, because SF2's source cannot follow Y down while SEL is low. A2 is
therefore taken from Y before SEL to COL during the read. With X held by a
source, or with a DC sweep of Y, the model's gain came out 1.2% and 1.8%
below the transistor chain.

The extracted parameters and the agreement at the three corners are given in
the table below (readout configuration with the model bench, one run per
corner).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| C_FD (fF) | 4.588 | 5.509 | 3.838 |
| FD_RESET (V) | 1.368 | 1.135 | 1.635 |
| A1 | 0.8866 | 0.8763 | 0.8926 |
| X_DARK (V) | 0.914 | 0.634 | 1.235 |
| KY | 0.9381 | 0.9455 | 0.9328 |
| PEDESTAL (mV) | -19.4 | -12.0 | -29.2 |
| A2 | 0.8873 | 0.8823 | 0.8845 |
| VREF (V) | 0.627 | 0.585 | 0.670 |
| COL_OFFSET (mV) | 15.7 | 9.8 | 22.8 |
| AMP_GAIN | 3.994 | 3.994 | 3.993 |
| AMP_OFFSET (mV) | -8.5 | -5.5 | -12.7 |
| AOUT_MIN, AOUT_MAX (V) | 0.052, 1.707 | 0.043, 1.649 | 0.063, 1.717 |
| SH_GAIN | 0.9436 | 0.9493 | 0.9369 |
| SH_OFFSET (mV) | -0.30 | -0.25 | -0.37 |
| model chain gain (V/V) | 0.7380 | 0.7311 | 0.7364 |
| transistor chain gain (V/V) | 0.7393 | 0.7322 | 0.7378 |
| gain_error_pct (%) | 0.174 | 0.152 | 0.189 |

C_FD includes the pixel's 1 x 1 um MIM. The figures are from the readout
run of CI on a fresh clone, model bench.

## 5 Use

The testbench bench/readout_column_tb.sv runs one frame with the timing of the
transistor benches' pixel phase and the sequencer's row slot. It reads one
photocurrent per row from the file named by `+lights=FILE` and prints one line
per row with the FD volts and the column, amplifier and held levels.
tools/model_run.py compiles and runs it, and the model bench writes the
parameters of each corner to model_parameters.json in its run folder.

`make model_transfer` runs the model bench at typical and then the model over
81 charges from dark to twice the charge of 200 mV at the column line, and
writes build/model/transfer.csv and doc/model_transfer.png. At typical the
amplifier clips above 0.400 V of FD volts, and below it the column and held
levels lie on their straight lines to within a microvolt, since the model is
linear until it clips. `MODEL_PARAMETERS=PATH` takes the parameters of an
earlier bench run instead.
