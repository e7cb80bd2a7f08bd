.. --------------------------------------------------------------------------
.. datasheet.rst - suite-shutter pixel and column readout datasheet
.. --------------------------------------------------------------------------

======================================================
suite-shutter global-shutter pixel and column readout
======================================================

1 Description
=============

suite-shutter is a global-shutter pixel and column readout for a SKY130
machine-vision image sensor, built on the sky130A 1.8 V devices and
cap_mim_m3_1. Each pixel performs correlated double sampling in a single
read. The first source follower (SF1) samples the reset level of the floating
diffusion (FD) onto the storage capacitor C1 while the far plate (Y) of the
series capacitor C2 is clamped to VCLAMP. SF1's drain is pulsed low before
each sample to precharge C1, so SF1 needs no bias current. After the
transfer SF1 samples the signal level with Y floating, so Y moves by the
signal alone and carries neither the reset kT/C noise of FD nor SF1's
threshold (De Wit and Geurts, A Low Noise Low Power Global Shutter CMOS Pixel
Having Single Readout Capability And Good Shutter Efficiency, section 4). The
second follower (SF2) drives Y onto the column line during the row read.

Each column has a cascoded current sink, a gain-of-four switched-capacitor
amplifier on a single-ended folded-cascode OTA and an inverting bottom-plate
sample-and-hold. A SystemVerilog row sequencer runs the global reset,
transfer and row-by-row read, and a row decoder turns its row address into
the SEL lines. One column of the signal path is shown below.

::

   PPD --TX-- FD --SF1--SAMPLE-- X ==C2== Y --SF2--SEL-- COL --+--[Cs]--+--OTA--+-- AOUT --[S/H]-- SHOUT
   (bench)    |     |            |        |                    |        |       |
             RST  DRAIN          C1    clamp PMOS            sink     [Cf]-----+
              |                  |    (n-well on VCLAMP)   column_sinks, with the VREF replica
             VPIX               VSS       VCLAMP

The chain gain from FD to the column line follows from charge conservation
on Y, G = C2/(C2 + Cp) x A1 x A2, where Cp is every other capacitance on Y,
A1 the gain of SF1 near cut-off and A2 that of SF2 into the column line.
The amplifier output is VCM + 4 (COL - VREF), and the S/H output is
VCMSH + (VRH - AOUT) Csh/(Csh + Cb), so the held level rises with light.

2 Pins
======

The analog blocks and their ports are listed in the next table. Every block
is one hand-written SPICE subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Block
     - Ports, in order
     - Contents
   * - pixel
     - PD RST TX DRAIN SAMPLE CALB VCLAMP SEL COL VPIX VSS
     - TX, RST, SF1, 1 x 1 um MIM on FD, lvt sample switch, C1, C2, clamp
       PMOS, SF2, SEL
   * - pixel_tile
     - PD00 PD01 PD10 PD11 RST TX DRAIN SAMPLE CALB VCLAMP SEL0 SEL1 COL0
       COL1 VPIX VSS
     - four pixels at a 14 um pitch, row r on SELr, column c on COLc
   * - column_sinks
     - COL VREF VCLAMP IBIAS VPIX VSS
     - one column's cascoded 5 uA sink, its bias from IBIAS, a replica SF2
       with its own sink for VREF
   * - ota
     - INP INN OUT IBIAS VDDA VSS
     - folded cascode, NMOS input pair, 5 uA reference into IBIAS
   * - column_amp_network
     - COL VREF AZ INCOL INREF OUT INN VDDA VSS
     - Cs = 1 pF and Cf = 0.25 pF as 16 and 4 units of 62.5 fF, the COL
       (INCOL), reference (INREF) and Cf reset (AZ) switches
   * - column_amp
     - COL VREF VCM AZ INCOL INREF OUT IBIAS VDDA VSS
     - column_amp_network and one ota
   * - column_sh
     - IN OUT VCMSH VRH SHT SHB SHH VDDA VSS
     - Csh = 1 pF, top (SHT), bottom-plate (SHB) and hold (SHH) switches
   * - tx_level
     - VTXH IBIAS VPIX VSS
     - one per array, VTXH from a tap of a poly divider of VPIX, buffered
       onto 101 pF of MIM
   * - tx_driver
     - D TX VTXH VPIX VSS
     - one per row, a follower that copies VTXH onto the row's TX line
       while D is high and charges it from VPIX, and a pull-down to VSS

The supplies and references are given in the next table. VPIX and VDDA
follow the corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Level
     - Use
   * - VPIX
     - 1.71 to 1.89 V
     - pixel supply, reset drain, DRAIN high level, SF2 drain, tx_level,
       the TX row drivers and the other pixel line drivers
   * - VDDA
     - 1.71 to 1.89 V
     - column amplifier, S/H and their line drivers
   * - VCLAMP
     - 1.40 V
     - clamp level of Y and the clamp PMOS n-well
   * - VCM
     - 1.25 V
     - OTA common mode, the amplifier's dark level
   * - VCMSH, VRH
     - 0.50 V, 1.30 V
     - S/H bottom-plate level and hold level of the input plate
   * - IBIAS (sinks)
     - 2 uA in
     - sink and replica reference, one per column
   * - IBIAS (OTA)
     - 5 uA in
     - OTA reference, one per column
   * - VTXH
     - 1.21 to 1.34 V, out
     - from tx_level, TX's high level, to the tx_driver of every row
   * - IBIAS (tx_level)
     - 4 uA in
     - tx_level reference, one per array

The row sequencer (row_sequencer) and the row decoder (row_decoder) are
synthesisable SystemVerilog. Their ports are listed below. Outputs are
registered and change on the rising clock edge.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 50 MHz clock, one tick is 20 ns
   * - rst_n
     - in
     - asynchronous reset, active low, puts every line at its idle level
   * - start
     - in
     - runs frames while high, the current frame ends after its read
   * - integration[15:0]
     - in
     - exposure in row slots of 4 us, taken while idle and as each read starts
   * - rst, tx, sample
     - out
     - pixel RST, TX and SAMPLE lines, active high
   * - drain_low
     - out
     - high pulls the DRAIN line low (DRAIN idles high)
   * - calb
     - out
     - clamp line, the clamp is closed while it is low
   * - row[ROW_BITS-1:0], sel_en
     - out
     - row address and select enable, decoded to SEL lines by row_decoder
   * - az
     - out
     - Cf reset switch, closed in the auto-zero phase
   * - incol, inref
     - out
     - amplifier input switches from COL and from VREF; incol opens one tick
       after az, and inref closes one tick after incol opens
   * - sht, shb, shh
     - out
     - S/H top, bottom-plate and hold switches (SHH idles closed)
   * - done
     - out
     - one-tick pulse at the end of each frame's read

3 Operation and timing
======================

Every edge falls on the 20 ns grid, and switches that must not overlap are
separated by at least one tick. Outside their own steps RST, TX, SAMPLE and
SEL idle low, CALB idles high (clamp open) and DRAIN idles high. The next
table lists one frame in order.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Step
     - Signals
     - Duration
   * - Photodiode reset
     - RST and TX high, released as RST low, then TX low two ticks later,
       with DRAIN high
     - 1 us idle, one row slot under a read
   * - Exposure
     - idle levels, from TX falling after the photodiode reset to TX rising at
       the transfer
     - integration x 4 us
   * - FD reset
     - RST high
     - 0.5 us
   * - Reset sample
     - CALB low and SAMPLE high, DRAIN low for 0.2 us, then SF1 charges X for
       t1, CALB high at the end
     - 0.2 us + 2.0 us
   * - Precharge
     - DRAIN low with SAMPLE still high and FD at its reset level
     - 0.2 us
   * - Isolate
     - SAMPLE low, so X holds the precharge, then DRAIN high
     - 2 ticks
   * - Transfer
     - TX high to VTXH with SF1's source floating, then TX low
     - 0.5 us + 1 tick
   * - Signal sample
     - SAMPLE high while SF1 charges X for t2, then SAMPLE low
     - 1.04 us
   * - Row read, each row
     - SEL high, AZ and INCOL for 2 us, AZ opens, INCOL opens a tick later,
       INREF closes a tick after that, SHH opens, SHT and SHB close, SHB
       opens (the sampling instant), SHT opens, SHH closes, INREF opens,
       SEL low
     - 4 us

t2 makes the charged capacitance per unit time of the two samples equal,
t2 = t1 (C1 + C2 Cp/(C2 + Cp))/(C1 + C2), so that SF1's logarithmic settling
leaves the same offset on X in both. The global phase takes 230 ticks
(4.60 us). A read of 1024 rows takes 4.096 ms.

X is precharged while FD still sits at its reset level, because SF1 pulls
X down to the low DRAIN only while FD is above its threshold, and TX pulses
with X isolated and DRAIN high. TX's high level VTXH comes from tx_level,
a tap near 17/24 of VPIX that stays within 27 mV of VPIX - 0.525 V from
1.71 to 1.89 V, and each row's tx_driver copies it onto the row's TX
line. TX then stays saturated at FD's side through the whole swing and
still empties the photodiode, so the TX channel's charge does not follow
FD's reset level.

The next frame's photodiode reset runs under the current read, with its RST
and TX edges in the row gaps (SEL low, no amplifier or S/H edge). It is
scheduled backwards from the next transfer. For a setting of n slots the
reset rises as slot 1024 - n starts (slot 0 for a setting longer than the
read) and is released at the end of that slot, and the global phase then
waits until the exposure equals the setting. A setting longer than the read
therefore delays the next global phase, and a setting of zero gives the
shortest exposure, 150 ticks (3.00 us), with the reset after the read. The
first frame after start has no read to wait for and gets the same exposure.
The table gives the frame period at 1024 rows, from ``make sequencer_frame``
(the sequencer testbench at 1024 rows, three frames at each setting).

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Setting, slots
     - Exposure
     - Frame period
     - Frame rate
   * - 0
     - 3.00 us
     - 4.1017 ms
     - 243.8 /s
   * - 1
     - 4.00 us
     - 4.1016 ms
     - 243.8 /s
   * - 1021 and 1024
     - 4.084 and 4.096 ms
     - 4.1016 ms
     - 243.8 /s
   * - 1028 (longer than the read)
     - 4.112 ms
     - 4.1176 ms
     - 242.9 /s

The waveforms below are from the frame bench at typical in the readout
configuration (the CI run of ``signoff run``). They show a start-up frame, a
dark frame and a lit frame whose photodiode reset and exposure run under the
dark frame's read, with the sequencer in d_cosim at two slots of exposure,
four pixels at 25, 50, 75 and 95% of the 200 mV design swing, and the kit's
standard cells as line drivers.

.. image:: frame_typical.png
   :width: 560

3.1 TX level and row drivers

The transfer pulses the TX line of every row at once. One tx_level serves
an array of 1024 rows by 1024 columns, each row with its own tx_driver.
The tile's TX capacitance is 20.4 to 24.5 fF (tx_load bench, extracted
tile, 1 MHz), so a row of 1024 pixels carries 6.26 pF and the array
6.4 nF. The benches drive one row as 6.5 pF on eight sections of metal1,
0.3 um wide and 14.3 mm long, with the tile at the far end, and copy the
current that the other 1023 rows' drivers draw from VTXH.

tx_level sets VTXH. A tap of a divider of 24 equal res_high_po units
(w = 0.69 um, l = 50 um, 24.1 kohm each, with a short 2.1 kohm unit that
cancels the buffer's systematic offset) is copied onto VTXH by an error
amplifier. Its input pair is nfet_01v8_lvt 20/2 um in weak inversion on
an 8 uA tail, its loads are pfet_01v8_lvt 4/2 um diodes, and its output
stage is ten pfet_01v8_lvt source units against ten nfet_01v8 sink units,
40 uA standing. 28 stacked pairs of cap_mim_m3_1 and cap_mim_m3_2 plates,
101 pF in all, hold VTXH against the drivers' input gates. The block
draws about 59 uA from VPIX with its 4 uA reference, shared by every
column of the array, so the column power row leaves it out. A ratio
tracks VPIX at every process corner, while a fixed drop made from a bench
current would follow the poly sheet resistance by about 73 mV.

tx_driver copies VTXH onto its row's TX line while D is high. It is a
follower whose nfet_01v8_lvt input pair (4/0.5 um) steers a 4.1 kohm
res_high_po tail of 70 to 127 uA, switched by D, into a pfet_01v8_lvt
mirror (40/1 um) that charges the line from VPIX. While D is low a PMOS
switch turns the mirror off and an nfet_01v8 (4/0.15 um) holds the line
at VSS. The line's charge comes from VPIX through the drivers, and VTXH
sees only their gates. D is a 0 to VPIX control.

The table gives VTXH against VPIX - 0.525 V, the TX line at the far pixel
as the transfer ends, and TX's window, the levels where the full-scale
reset residue stays within 0.2 mV of its least and the signal within 1%
of its plateau (design notes, 1.19). The levels are from the tx_level and
tx_array benches in the readout configuration at the corners and in the
crossings configuration at the crossings (``make crossings``). Every lit
photodiode gives up 99.9999% or more of its charge before TX falls (row
tx_charge_moved, at least 99.9%).

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 14 28

   * - Condition
     - VTXH
     - Against the law
     - TX at the pixel
     - Window
   * - typical (1.80 V, 27 C)
     - 1.275 V
     - +0.01 mV
     - 1.271 V
     - 1.10 to 1.45 V
   * - slow_cold (1.71 V, -20 C)
     - 1.211 V
     - +26.5 mV
     - 1.204 V
     - 1.12 to 1.35 V
   * - fast_hot (1.89 V, 85 C)
     - 1.338 V
     - -26.6 mV
     - 1.339 V
     - 1.14 to 1.54 V
   * - ff, 1.71 V, 85 C
     - 1.211 V
     - +25.9 mV
     - 1.211 V
     - 1.11 to 1.41 V
   * - ss, 1.89 V, -20 C
     - 1.339 V
     - -26.1 mV
     - 1.332 V
     - 1.19 to 1.49 V

The driver ends 8.0 mV below VTXH at slow_cold, 4.1 mV below at typical
and 0.7 mV above at fast_hot, and the nearest window edge is 84 mV below
the line at slow_cold. Over 16 mismatch samples at typical the line's
error against the law less TX's threshold shift lies within -62.6 to
+42.3 mV at three standard deviations (row tx_channel_mismatch, within
82 mV). As the 1024 drivers turn on, their input gates dip VTXH by 33 to
48 mV for about 200 ns, and the line ends the 0.5 us pulse within 0.13 mV
of its level after 5 us. A driver alone on its row line, with VTXH held on
101 pF, settles within 2 mV in 236 to 296 ns (tx_driver configuration,
extracted), where VPIX carries 70 to 127 uA of tail current once the line
has settled. VTXH comes within 1% of its level 30 to 35 ns after VPIX's
ramp ends, in every ramp order, and rises at most 0.13 mV above it
(``make power_up``, with one tx_driver, its row line and the other 1023
rows' gate current). tx_level's loop has a unity-gain frequency of 1.2 to
1.3 MHz with 76 to 78 degrees of phase margin, from scratch runs with the
loop opened at the feedback gate, which no bench keeps.

The array's drivers draw 175 to 258 mA from VPIX at TX's rising edge
(tx_level bench) and 71 to 130 mA while TX stays high, so VPIX must be
sized for that current. tx_level should take VPIX from a branch of its
own, because its level follows VPIX by 0.7. Per frame a driver draws 122 to 199 pC
above tx_level's standing current, for its photodiode reset and transfer
pulses, which is 0.05 to 0.09 uW at 243.8 frames per second. With one
driver per column of a square array, that adds 0.07 uW to a column at
typical, outside the column power row, which leaves out the line drivers.

4 Electrical characteristics
============================

The conditions are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V,
-20 C, resistors and capacitors high) and fast_hot (ff, 1.89 V, 85 C, low).
Rows stated at 85 C run at 85 C at every corner, and mismatch runs draw 8
fixed-seed samples at typical for the frame gain and 16 for the dark and
full-scale levels and for TX's channel offset, whose rows hold the mean and
three standard deviations. Every figure in the tables below comes from
the last CI run of ``signoff run`` on the configuration named in the
table's title, and the netlist column says whether it was simulated on the
model, the schematic, the extracted layout or the routed logic. Where a row
has several values at one corner (one per pixel), the least and the
greatest are given. The table is written by tools/characteristics.py from the
run's values.

.. include:: characteristics.rst

The read noise is an estimate from .noise and kT/C terms, because ngspice
has no periodic noise analysis and its devices are silent in transient
(section 5). The droop stretch row is missed. The leakage of the two minimum
junctions on X and Y at 85 C is 20 to 30 times what 1 mV in 5 ms allows, and
three recorded attempts reached 13.7 mV at best (design notes, section 6).
Analog power counts VDDA and VPIX with the bench bias currents, and leaves
out the logic and the line drivers.

The frame bench runs the sequencer at two row slots of exposure, and the
pedestal bench runs the release, the global phase and two reads at the
shortest exposure (a setting of 0, 3.00 us) and at 1, 2, 256 and 65535
slots (262 ms). Both hold the dark pedestal within 10 mV at every corner
(rows dark_pedestal and dark_pedestal_exposure), and the lit pixel's chain
gain stays within 0.11% of its shortest-exposure figure (row gain_exposure,
within 1%). The FD reset's end still moves by up to 25 mV with the
exposure at fast_hot, because a soft reset that starts near its end
continues from the photodiode reset, which signoff/pending lists (design
notes, 1.20).

Under mismatch the amplifier's dark and full-scale levels of one pixel are
held at three standard deviations about their mean over 16 fixed-seed
samples. A megapixel array needs about 4.5, which tools/sigma_tail.py
computes from the same samples (``make tails``). The table gives both from
the readout run of CI on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Level at the amplifier
     - Mean
     - 3 sigma
     - 4.5 sigma
   * - Dark
     - 1.258 V
     - 1.143 to 1.372 V
     - 1.085 to 1.430 V
   * - Full scale, 200 mV at the column
     - 0.457 V
     - 0.342 to 0.572 V
     - 0.285 to 0.630 V

The standard deviation is 38 mV, mostly SF2 against its replica. At 4.5
sigma the full-scale end stays inside the amplifier's 0.25 to 1.41 V range
by 35 mV, while the dark end passes 1.41 V by 20 mV. The range's ends lie
4.0 standard deviations above the mean dark level and 5.4 below the mean
full-scale level, so in single read about 3e-5 of the pixels would clip in
the dark, for a Gaussian spread. Sixteen samples set the standard deviation
only to about 18%. Another 16 samples of the same design (signoff sim,
frame bench, typical, --seed 2) gave 35.4 mV about a mean of 1.230 V, which
puts 1.41 V 5.1 standard deviations above the mean, and the design before
the TX row drivers gave 30 mV in its CI run and 34.0 mV with --seed 2. The
row drivers' devices change every sample's draw, so each of these is a
separate set of samples.

A 20 mV step in FD's reset level moves the output by at most 0.42 mV
(slow_cold, full scale), against 0.6 mV. The transfer runs with TX
saturated at FD's side, the sample switch is an nfet_01v8_lvt that passes
X's reset level at every corner, and a 1 x 1 um MIM on FD dilutes FD's
C(V) (design notes, 1.16 and 1.17). The reset_step bench reads a dark pixel,
one near half swing and one at full scale, 226 to 227 mV at the column at
every corner, and at the two supply crossings it reads 0.22 and 0.36 mV
(design notes, 7).

5 Noise
=======

The read noise is worked from Eq. 11 to 13 of De Wit and Geurts (section 4),
referred to the pixel output at 85 C (kT = 4.94e-21 J). Reset kT/C noise of
FD cancels. The term on Y uses the upper bound of Eq. 11,
sqrt(kT/(C1 C2/(C1 + C2) + Cp)) x A2, and the term on X is
sqrt(kT/(C1 + C2 Cp/(C2 + Cp))) x C2/(C2 + Cp) x A2. The hand budget takes
C1 = C2 = 60 fF (70 fF drawn, capacitors low), Cp = 3 fF and A2 = 0.85. The
noise bench takes C1, C2, Cp and A2 from AC runs on the extracted tile, SF2,
SEL and the sink from .noise at the column line with 1.5 pF and Cs on it, and
SF1 flicker from .noise at its sampling bias through the CDS interval. The
table compares the two at fast_hot, the worst corner (the readout run of CI
on a fresh clone, noise bench, extracted tile and sinks).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - Hand budget
     - Bench, fast_hot
     - Bench, typical
   * - C1, C2, Cp
     - 60, 60, 3 fF
     - 73.95, 64.64, 4.16 fF
     - 83.68, 74.34, 4.19 fF
   * - A2
     - 0.85
     - 0.8746
     - 0.8694
   * - kT/C on Y, upper bound
     - 328 uV
     - 312.8 uV
     - 292.9 uV
   * - kT/C on X
     - 226 uV
     - 207.1 uV
     - 195.5 uV
   * - SF1 flicker through the CDS interval
     - 50 uV
     - 4.6 uV
     - 4.7 uV
   * - SF2, SEL and sink
     - 200 uV
     - 101.5 uV
     - 100.8 uV
   * - Total, root sum of squares
     - 449 uV
     - 388.7 uV
     - 366.3 uV

The bench's capacitances are larger than the hand budget's because C1 also
sees the sample switch and the wiring, and C2 its fringe. The follower
terms came out well below the hand budget, so the kT/C terms dominate. A
charge-conservation analysis of the read, with the charge frozen on Y and X
and seen through C2 + Cp, would lower the term on Y by about a third, which
neither figure takes.

5.1 Figures in electrons and decibels

The conversion gain at FD is q/C_FD, with C_FD the charge that a known
photodiode charge moves FD by, from the model bench on the extracted tile
at each corner. At the pixel output it is that times the chain gain of the
same run. The read noise in electrons is the read-noise row (at 85 C) over
the pixel-output conversion gain of the same corner, and the dynamic range
is the linear-swing row, or the amplifier's 200 mV input range, over the
read noise. The table gives the figures of the readout run of CI on a fresh
clone. The frame rate is from ``make sequencer_frame`` (1024 rows, every
setting up to the read's length).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - C_FD (extracted, with its MIM)
     - 4.58 fF
     - 5.52 fF
     - 3.83 fF
   * - Conversion gain at FD
     - 35.0 uV/e-
     - 29.0 uV/e-
     - 41.8 uV/e-
   * - Conversion gain at the pixel output
     - 25.8 uV/e-
     - 21.3 uV/e-
     - 30.9 uV/e-
   * - Read noise at 85 C
     - 14.2 e- (366.3 uV)
     - 16.2 e- (344.4 uV)
     - 12.6 e- (388.7 uV)
   * - Charge at 200 mV of pixel output
     - 7740 e-
     - 9400 e-
     - 6480 e-
   * - Linear swing
     - 14000 e- (361 mV)
     - 12800 e- (271 mV)
     - 11700 e- (362 mV)
   * - Dynamic range at the pixel output
     - 59.9 dB
     - 57.9 dB
     - 59.4 dB
   * - Dynamic range at the amplifier's 200 mV
     - 54.7 dB
     - 55.3 dB
     - 54.2 dB
   * - Frame rate, 1024 rows, single read
     - 243.8 /s
     -
     -

The conversion gain is taken at each corner's own temperature, while the
noise row runs at 85 C, so the electron figures at typical and slow_cold
carry that difference. FD carries a 1 x 1 um MIM beside its junctions,
SF1's gate and its wiring, which dilutes FD's C(V) for reset rejection
(section 4) and takes the conversion gain from 76 to about 26 uV/e- at
typical. Every row of the specification is in volts, so none of them moves,
while the read noise and the full scale in electrons grow about threefold.
The reset_step bench's full-scale pixel, 9017 e- at typical, gives
25.2 uV/e- at the column, 2% below the small-signal figure above because
the chain is measured there at 227 mV.

6 Column amplifier
==================

The amplifier drives Csh = 1 pF plus Cf (1 - beta) and wiring, about
1.3 pF, with the S/H in track and a 50 fF next stage. The step response
below is the settle bench at typical, with the OTA, the network and the S/H
extracted (the readout run of CI on a fresh clone). The output settles to
within 0.8 mV of a 0.8 V step in 686 ns. The bench drives VREF from a
source through 10 kohm and holds the S/H in track from the start. In the
chip VREF comes from the column's replica follower and the S/H joins the
output just after INREF closes, and both lengthen the settling.

.. image:: amp_step.png
   :width: 480

The loop gain is taken with the loop broken at the OTA output, by voltage
and current injection, in the reset phase (beta = 1) and the amplify phase.
The plot is the amp_loop bench at typical in the same run. The loop's DC
gain is 69.9 dB, and the unity-gain frequencies are 8.16 MHz in reset and
2.05 MHz in amplify, with 98.2 degrees of phase margin in the worse phase.
The bench holds the S/H in track in both phases. In the reset phase as
sequenced the S/H is in hold and off the amplifier output, so the loop
crosses unity at a higher frequency with less phase margin than these
figures.
The drawn OTA alone gives 71.3 to 73.9 dB and 9.0 to 10.8 MHz into 1.3 pF
over the corners (ota configuration, extracted).

.. image:: amp_loop.png
   :width: 480

7 Transfer curve and linearity
==============================

The swing bench reads the pixel output for twelve charge levels up to three
times full scale on the extracted tile and sinks. The linear swing is the
widest range from dark that stays within 1% of its straight-line fit, and
the output must stay monotonic. The plot is the swing bench at typical.

.. image:: transfer.png
   :width: 480

The column model gives the transfer curve over 81 levels, from dark to twice
the charge that moves the column line by 200 mV, on the parameters that the
model bench extracted at typical (``make model_transfer``, run after the
CI run on the same sources). The amplifier clips at 0.400 V of FD, where
the S/H reaches 1.677 V from a dark level of 0.560 V. Below the clip the
model is linear, and its S/H output spans 1.11 V within 1%.

.. image:: model_transfer.png
   :width: 480

The S/H's held level against a straight-line fit over its 0.4 to 1.3 V input
is the sh_linearity row of section 4.

8 Layout
========

Columns are read out alternately at the top and bottom edges of the array,
so each column's readout lies in a slice 28 um wide, two pixel pitches. The
slice holds the column's sink with its own VREF replica and bias branch, the
amplifier's capacitor network, its OTA and the S/H, stacked in that order
from the array edge. The pixel tile and the four leaves of the slice are
drawn by Magic Tcl scripts from the kit's device generators, and so is the
TX row driver, one pixel row (14.0 um) high, with its VSS rail on the bottom
edge and VPIX on the top edge for rows placed flipped one above the next.
No abutment of two driver rows has been run. Each block is clean in
KLayout's DRC deck and in Magic's full rules and matches LVS in its own
configuration, and each one's own row runs on its extracted netlist. The
table gives their sizes, read from the GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Size
     - Matching
   * - pixel_tile, 2 x 2 pixels
     - 28.0 x 28.0 um
     - four identical pixels
   * - column_sinks, one column
     - 23.2 x 13.8 um
     - sink, replica sink and bias as interleaved 0.5 um units with dummies
   * - column_amp_network
     - 28.0 x 79.7 um
     - 16 Cs and 4 Cf units of 62.5 fF in one array, Cf in the centre row,
       a ring of dummy units, INN on metal4 over VSS
   * - ota
     - 27.4 x 54.2 um
     - input pair and both mirrors interdigitated (A A B B B B A A) with
       dummies
   * - column_sh
     - 28.0 x 33.4 um
     - one 1 pF plate, OUT kept about 9 um from SHT and SHB
   * - column slice, the four leaves stacked
     - 28.0 x 181.0 um
     - 5069 um2
   * - tx_driver, one per row
     - 34.1 x 14.0 um
     - input pair interdigitated (A A B B B B A A) and mirror in two-finger
       units (A B B A A B B A), each with dummies

Each pixel has C2 (Y) and C1 (VSS) as two top plates on one shared metal3
plate (X), the row lines on metal1 under the plate with a VSS shield on
metal2 between, and the column line on metal5. FD's own 1 x 1 um MIM sits
right of the photodiode window, 1.34 um below the X plate (rule capm.11),
with FD on its metal3 bottom plate and its top plate on VSS through metal4.
PD is the TX source, with its generator contact and a label on local
interconnect, and no metal1. tx_level is not drawn yet, so every readout
row simulates it from its schematic.
The sinks are rows of identical 0.5 um fingers, so that their narrow-width
threshold shifts match.

.. image:: layout_pixel_tile.png
   :width: 360

.. image:: layout_column_sinks.png
   :width: 360

.. image:: layout_column_amp_network.png
   :width: 360

.. image:: layout_ota.png
   :width: 360

.. image:: layout_column_sh.png
   :width: 360

.. image:: layout_tx_driver.png
   :width: 360

9 Real-number model
===================

The column model is a real-number SystemVerilog description of one column,
one module for each block: the pixel with its in-pixel CDS, the column line
with SF2, the column amplifier and the S/H. It is event driven and written
as the equations of section 1, with charge conservation on Y, the two
follower gains, Cs/Cf, the S/H's charge sharing, the output range limits and
the dark pedestal. Its equations and parameters are set out on its own page
(Column model, sections 2 and 3).

At each corner the model bench simulates the pixel, the column line, the
amplifier and the S/H through the run's netlists to set the parameters, runs
the model in Icarus and the transistor chain on the same FD step of about
100 mV, and prints the distance between the two chain gains. The table gives
the figures (the readout run of CI on a fresh clone, model bench).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Model chain gain (V/V)
     - 0.7380
     - 0.7311
     - 0.7364
   * - Transistor chain gain (V/V)
     - 0.7393
     - 0.7322
     - 0.7378
   * - Model error (%), at most 3
     - 0.174
     - 0.152
     - 0.189
   * - A1, KY, A2
     - 0.8866, 0.9381, 0.8873
     - 0.8763, 0.9455, 0.8823
     - 0.8926, 0.9328, 0.8845
   * - AMP_GAIN, SH_GAIN
     - 3.994, 0.9436
     - 3.994, 0.9493
     - 3.993, 0.9369

10 Sequencer
============

The sequencer testbench runs the sequencer, the row decoder and the column
model at 8 rows in Icarus and checks itself. It sets 0, 1, 5, 8 and 12 row
slots of exposure in turn, and runs the first frame after start and two
overlapped frames at each, with a photocurrent in each row that steps from
dark to 80% of full scale. The table lists what it checks and how often
(the readout run of CI on a fresh clone, sequencer bench).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Check
     - Count
     - Failed
   * - Edge order and length of every global step and row read
     - 2190
     - 0
   * - Switches that must not be on together, and global edges in row gaps,
       on every tick
     - 34687
     - 0
   * - Each row read once per frame, in order, and done after the last row
     - 135
     - 0
   * - Exposure within one row slot of the setting, first frames and
       overlapped frames
     - 5 and 10
     - 0
   * - Exposure equal to the setting to the tick, or to the 150-tick
       minimum, every frame
     - 30
     - 0
   * - Held S/H level against the light and exposure the row was given,
       within 2 mV
     - 120
     - 0

The worst exposure error is 3.00 us, at a setting of zero. The reset test
asserts rst_n from the first instant and again in the middle of a read, off
the clock edge, and looks at every output bit each nanosecond. It found no
unknown output in 64109 looks, and every line sat at its idle level while
reset was held.

The sequencer goes through the kit's stock OpenROAD flow for 1024 rows at
50 MHz on sky130hd, with placement, the clock tree and routing repaired at
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and
a 5% derate. The table gives the result (the readout run of CI on a fresh
clone, sequencer_flow bench).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells, fill and tap cells left out
     - 959
   * - Core area
     - 19526.2 um2
   * - Routing violations
     - 0
   * - Worst setup slack, both corners
     - +1.268 ns
   * - Worst hold slack, both corners
     - +0.126 ns

11 Verification
===============

CI runs the unit tests and ``signoff run`` on every configuration. The
planted faults in the table below are each patched into a copy of the
project, which must then fail the named row.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Fault
     - Slip
     - Caught by
   * - sf1_drain_on_vpix
     - SF1's drain on VPIX instead of DRAIN, schematic and layout
     - chain_gain
   * - clamp_well_on_vpix
     - clamp n-well on VPIX in the layout only
     - LVS of pixel_tile
   * - c2_top_plate_on_vss
     - C2 drawn as a copy of C1, top plate on VSS, schematic and layout
     - chain_gain, and model_chain_gain
   * - sht_opens_before_shb
     - the S/H top switch opening one tick before the bottom-plate switch
     - sequencer_bench

The stretch row droop stays missed after three recorded attempts, with a
best figure of 13.7 mV against 1 mV (15.9 mV at fast_hot in the last run).

``make crossings`` and ``make power_up`` ran once outside CI on the sources
of the last CI run. Every row is met at the five crossings, and the front
end's rows at the two supply crossings (design notes, section 7). The
photodiode bench model has its own test, which checks that a dark well keeps
a preset charge behind an off TX for 1 ms and that a TX pulse empties it.
