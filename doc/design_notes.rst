.. --------------------------------------------------------------------------
.. design_notes.rst - design failures met, with cause and fix
.. --------------------------------------------------------------------------

=============================
suite-shutter design notes
=============================

1 Pixel and photodiode model
============================

Each entry gives the failure seen in simulation, its cause and the fix.

1.1 Photodiode charge moved wrongly by a ddt() source
   A nonlinear well capacitance written as ``I = ddt(q(v))`` in a B source
   returned 69 fC for a 4 fC step. ngspice integrates ddt() in a B source
   poorly at sharp edges. The first fix mirrored the current of a linear
   helper capacitor, which returned 4.02 fC.

1.2 Dark pedestal from TX channel charge landing in the well
   With the well as a node of the circuit, half of the TX channel charge
   fell into the well at the falling TX edge, and FD rose 48 mV in the dark
   frame. A real pinned photodiode returns no electrons to its well. The
   model now keeps the well charge on a 1 fF integrator outside the circuit
   and lets it flow into PD only while an open TX lifts PD above 0.5 V, so
   no electron flows back and no floating node remains at PD.

1.3 Floating photodiode node at hundreds of volts
   Intermediate models with an attoFarad node above pinning drifted to
   289 V through diode leakage and gmin, and the transfer then injected
   charge into FD. The integrator model of 1.2 removed the node.

1.4 Swing response not monotonic at slow_cold
   With the diode well model the transfer at slow_cold stopped part-way,
   because the TX-limited PD level left too little forward voltage across
   a diode of 1e-18 A. The integrator model of 1.2 gates on the PD level
   instead and transfers completely (swing bench, slow_cold, 374 mV linear).

1.5 Pixel benches refused for an unused supply
   The sign-off tool requires every deck to use {vdd}. The pixel benches
   had only VPIX. They now load the column line with the real column
   amplifiers held in their sampling phase, which is the next stage.

1.6 Reset-step figure moved with the solver tolerance
   At the default tolerances the reset_step figure changed from 0.29 to
   0.09 mV when only reltol was tightened. The deck tightens the tolerances,
   and the figure then holds near 0.20 mV, also with a 2 ns step.

1.7 Ripple times not strictly rising
   wrdata printed times with 8 digits, so points 2 ns after a breakpoint
   repeated. The ripple deck sets numdgt to 12, and the reader still
   refuses repeated times.

1.8 FD moving between the two sample ends in the dark
   In the first cut a dark pixel's FD rose 60 mV at typical, 120 mV at
   slow_cold and 200 mV at fast_hot between the end of the reset sample
   and the end of the signal sample, and the pixel reported the rise as a
   negative signal. Waveforms of the frame bench at fast_hot showed where
   it came from. FD entered the transfer at 0.84 V, pulled down through
   SF1's channel by the low DRAIN, and left it 107 mV higher. The TX
   channel charge split at turn-off, and the part that went to PD was lost
   from FD. PD itself had no capacitance in the bench model, so the TX gate
   dragged it from 0.21 V before the transfer to -0.24 V after it, and TX
   then leaked FD's charge into PD for the rest of the integration. SF1's
   bootstrap on FD roughly doubled the error by the end of the signal
   sample. SF1's gate charge under the DRAIN edges was not a cause, since
   it returns when DRAIN does.

   Two changes stop it at the cause. The photodiode reset now ends as the
   transfer does (RST falls, DRAIN goes low, TX falls, DRAIN returns
   high), so the charge TX leaves on PD is the same before and after every
   transfer. The photodiode model pins PD at 0.3 V, as a pinned
   photodiode's well does, and moves electrons that pull PD below that
   into its well, from where the next TX pulse carries them to FD. With
   both, a dark pixel's FD falls 9 to 16 mV between the sample ends
   (readout configuration, frame bench, extracted tile, fd_dark_mv at the
   three corners), against a rise of 60 to 200 mV before. The rest comes
   from the TX channel charge left on PD, which is not exactly the same at
   the photodiode reset and at the transfer, because FD sits at slightly
   different levels when TX falls. Cutting TX to L = 0.15 um was tried
   first. It halved the rise but cost the linear swing at slow_cold (213 mV
   against 370 mV on the schematic), so TX stays at L = 0.5 um.

1.9 FD's charge set by the solver tolerance
   After 1.8 the frame bench gave a dark FD change of -18 mV with the
   column sinks' schematic and -38 mV with their extraction at fast_hot,
   although the sinks do not touch FD. The photodiode model moves charge as
   currents of a few picoamperes, close to the default abstol of 1 pA. The
   frame bench and the pixel benches now set abstol to 1e-15 and chgtol to
   1e-17, and FD then moves 5 to 7 mV with either netlist. The frame bench
   takes about 105 s a run.

1.10 Dark pedestal parts
   The dark pedestal is (COL - VREF)/A2 at the instant AZ opens. Its parts
   were read on Y of the dark pixel 00 in the dark frame (readout
   configuration, frame bench, extracted tile), and the table lists them.

   ======================  =========  =========  =========
   Part, mV on Y           typical    slow_cold  fast_hot
   ======================  =========  =========  =========
   clamp release           +6.5       +5.0       +8.6
   signal sample           -18.1      -13.0      -21.6
   sample switch off       +1.6       +1.0       +2.1
   SEL rise to AZ open     -9.1       -7.6       -9.0
   Y less VCLAMP at AZ     -19.1      -14.6      -19.9
   ======================  =========  =========  =========

   The signal-sample part holds FD's residual fall of 1.8 and the
   log-settling residue. The always-on replica sees none of these parts,
   so its follower was lengthened from L = 0.5 um to 0.8 um, which lowers
   VREF by about the same amount at every corner, since both follow SF2's
   subthreshold slope. On the schematic tile L = 0.6 um moved the fast_hot
   pedestal from -23.5 to -16.7 mV and L = 0.8 um to -0.9 mV. On the
   extracted tile the row dark_pedestal reads -8.0 to +4.7 mV over the
   three corners and the four pixels. Y sits 15 to 20 mV below VCLAMP
   during the hold, so the clamp junction of a dark pixel is reverse
   biased.

1.11 Reset rejection margin lost
   reset_step read 0.20 mV at typical in the first cut and 0.58 mV now,
   against 0.6 mV, on the extracted tile. The change was traced on the
   schematic at typical by restoring one change at a time: removing the
   pixel's wire loads took it from 0.20 to 0.42 mV, the pinned photodiode
   model to 0.62 mV and the new end of the photodiode reset to 0.78 mV. The
   dark pixel moves 0.26 mV and the half-swing pixel 0.58 mV, so the
   residue grows with the signal. The row is met, with 3% margin.

1.12 Dark pedestal at one row slot of exposure
   With the sequencer's integration input, the frame bench was first set
   to one row slot, which puts the lit frame's photodiode reset under the
   dark frame's last row and starts the next global phase 1.16 us after its
   release. The dark pedestal at fast_hot then read +5.7 to +14.7 mV,
   outside the 10 mV row, where the earlier sequencer, with about 4 us
   between the release and the global phase, had read -4.2 to +4.7 mV.
   Scratch runs of the frame bench at fast_hot with two and four slots read
   -5.2 to +3.8 and -2.2 to +5.9 mV. The dark FD movement between the ends
   of the two samples is 3.5 mV at one slot and 13 to 17 mV at two and four.
   The photodiode well holds the same charge before each transfer (80 and
   81 aC), and FD starts the global FD reset at the same 1.689 V. FD ends
   that reset 6 mV higher at one slot, and its step at the transfer is
   13.6 mV smaller. SF1's source node, discharged by the release's DRAIN
   pulse and still recharging through SF1 when the global phase starts,
   is the likely path into FD, but this is not shown yet. Two more scratch
   runs at one slot and fast_hot were made. Without the release's DRAIN
   pulse FD moved -228 mV in the dark, so that pulse stays (1.8). A 1 us FD
   reset, which starts the global phase 0.66 us after the release, read
   +7.2 to +16.3 mV, worse. The dark FD movement rises with the time from
   the release to the FD reset (1 mV at 0.66 us, 3.5 mV at 1.16 us, 13 to
   17 mV beyond 5 us), so a fixed settling time before the FD reset would
   hold the pedestal, but it would raise the shortest exposure above one
   row slot, and a setting of zero would miss the exposure rows. That
   trade is not made yet. The frame bench runs at two slots, whose exposure
   spans the dark frame's whole read, and the one-slot figure stayed in
   signoff/pending as a listed miss.

   The cause was the photodiode model. It pinned PD only from below, so
   after TX fell PD floated up from 0.288 V to 0.356 V and relaxed over
   microseconds, and the charge exchanged at the next TX pulse followed
   that time. The model now holds PD both ways while TX is off (1.14). The
   replica follower was then shortened from 0.8 to 0.6 um, which moved the
   pedestal down by about 13 mV at every corner. The pedestal bench runs
   the sequencer's release, global phase and first two reads at the
   shortest exposure (2.88 us, a setting of 0) and at one and two row
   slots. Before the replica change it read +9.9 to +18.8 mV over the
   three corners. After it, it reads -1.7 to +4.4 mV (scratch runs with
   signoff sim, pedestal bench, typical, slow_cold and fast_hot).

1.13 Reset rejection over the whole swing
   The reset_step bench now reads a dark pixel, one near half swing and
   one beyond the 200 mV of the linear swing at the column line (211 to
   247 mV), and prints the worst residue, each scaled to 20 mV at its own
   FD. With the photodiode pinned both ways (1.14) the figure is missed at
   every corner, as the table shows (the readout run of CI on a fresh
   clone, reset_step bench, extracted tile and slice; the FD swing column
   is from a scratch run of the same bench with signoff sim).

   =========  ========  =========  ==========  ====================
   Corner     Dark      Half       Full scale  FD swing per charge
   =========  ========  =========  ==========  ====================
   typical    0.63 mV   0.92 mV    1.32 mV     +0.57%
   slow_cold  0.83 mV   1.04 mV    1.52 mV     +0.67%
   fast_hot   0.60 mV   0.52 mV    0.85 mV     +0.46%
   =========  ========  =========  ==========  ====================

   The parts were measured on the full-scale pixel. FD's swing for a fixed
   charge grows by 0.46 to 0.67% per 20 mV of reset level, and SF1's gain
   changes by -0.06 to +0.12%. The dark pixel's residue was traced in the
   waveforms at typical. The TX channel charge left on the photodiode side
   at the release and at the transfer differ by 1.55 aC between the two
   runs in each case, so they cancel. FD's dark movement between the two
   sample ends still differs by 1.4 mV at FD between the two runs, and that
   part is not traced to one device yet. During the transfer FD sits near
   0.92 V, pulled down through SF1's channel by the low DRAIN, so TX
   conducts in its linear region and its channel charge follows FD's
   level. Before the model was corrected the dark pixel read 0.27 mV,
   since PD could float and give charge back. Three changes were tried,
   each on the extracted tile with the corrected model, and none met the
   row.

   ===  ==========================================  ======================
   No.  Change                                      Worst over the corners
   ===  ==========================================  ======================
   1    1.4 fF of linear capacitance added on FD,   2.24 mV (slow_cold,
        charges doubled                             dark)
   2    3.0 fF added on FD, charges tripled         1.85 mV (slow_cold,
                                                    dark)
   3    TX falling in 180 ns instead of 2 ns        2.61 mV (slow_cold,
                                                    full scale)
   ===  ==========================================  ======================

   More FD capacitance cuts the signal-dependent part (full scale 1.08 mV
   at typical with 3 fF) but raises the dark part, because FD's step at the
   transfer, and so TX's charge, grows towards the full 20 mV. A slow TX
   edge returns more of the channel to FD. The row stays in signoff/pending
   with the best figure, 1.52 mV, from the unchanged front end. Not tried
   yet: a TX high level below VPIX, so that TX stays saturated at FD's
   side during the transfer, and a smaller SF1, whose channel pulls FD down
   by about 0.4 V when DRAIN goes low.

1.14 Photodiode pinned in both directions
   The model now holds PD at 0.3 V from below at every time and from above
   while TX is below 0.5 V. Electrons that pull PD below the pin enter the
   well only while TX is on or up to 30 ns after it falls, so the channel
   charge at turn-off reaches the well and line coupling does not. A
   first version that let the pin count charge at any time filled the well
   from the drawn diffusion's leakage and from DRAIN coupling (52 aC before
   the transfer in a dark pixel). A version that counted only while TX was
   above 0.5 V lost the channel charge of a 2 ns edge. The split of the
   channel charge follows the TX edge: with 0.1 ns edges the pedestal
   bench read +13 to +19 mV at typical, against -1.7 to +3.5 mV with 2 ns
   edges. The frame bench's pixel-line drivers therefore drive the tile
   through 1 kohm and 2 pF of array line, a 2 ns edge, where the bare kit
   buffer had given 0.1 ns and a dark pedestal of +45 to +50 mV.

1.15 Swing levels scattered by the solver
   With the pinned photodiode model the swing bench's levels for equal
   charge steps alternated between 22.5 and 24.9 mV, and the linear swing
   at typical fell from 275 to 211 mV (readout run, swing bench). The
   scatter was the solver's, since the same steps read 23.3 to 23.7 mV
   with reltol = 1e-5 and vntol = 1e-8. The bench now runs at those
   tolerances, as reset_step does.

1.16 Transfer with TX saturated
   Under the old order the transfer ran under the precharge, so SF1's
   channel held FD about 0.4 V below its reset level while TX was high and
   TX conducted in its linear region. The transfer now runs with X isolated
   and DRAIN high: X is precharged while FD sits at its reset level, SAMPLE
   opens, DRAIN returns high, and TX pulses to VTXH, VPIX less about
   0.525 V, which keeps TX saturated at FD's side. With the front end
   unchanged the new order read 0.03 mV for the dark pixel at typical, but
   the full-scale pixel still moved 0.89, 1.09 and 0.66 mV at typical,
   slow_cold and fast_hot (scratch runs with signoff sim, reset_step bench,
   extracted tile, TX driven at VPIX - 0.525 V). FD's swing per unit charge
   rose by 0.26% per 20 mV of reset level and SF1's gain by 0.10%.

1.17 Front end designed as one
   Each change was run on the reset_step bench with the extracted tile at
   the three corners and, for the last, at the two supply crossings (scratch
   runs with signoff sim and ngspice on the deck it wrote). The table gives
   the worst of the dark, half and full-scale pixels at each corner.

   ===  ==========================================  =======  =========  ========
   No.  Change                                      typical  slow_cold  fast_hot
   ===  ==========================================  =======  =========  ========
   4    New transfer order, front end unchanged      0.89     1.09       0.66
   5    No. 4 and an nfet_01v8_lvt sample switch,    0.49     0.58       0.35
        FD's via stack without the MIM
   6    No. 5 and a 1 x 1 um MIM on FD               0.32     0.41       0.19
   7    No. 6 with SF1 at W = 1.0 um                 0.32     0.42       0.20
   8    No. 6 with SF1 at L = 0.35 um                0.33     0.42       0.18
   9    No. 6 with TX at W = 0.84 um                 0.34     0.42       0.23
   ===  ==========================================  =======  =========  ========

   The lvt switch passes X's reset level, which reaches 1.2 V at fast_hot,
   where the nfet_01v8 was still conducting X's charge when the reset sample
   ended. The MIM, the kit's smallest, dilutes FD's C(V): FD's swing per
   unit charge now changes by 0.08 to 0.11% per 20 mV of reset level
   against 0.26% before. SF1's geometry and a wider TX changed nothing
   worth their cost, so No. 6 was taken. At the crossings it reads 0.20 mV
   (ff, 1.71 V, 85 C) and 0.36 mV (ss, 1.89 V, -20 C). Every bench's charges
   grow by (C_FD + C_added)/C_FD (benches/models/charge_scale.sp), so the
   full-scale pixel of the reset_step bench reads 226 to 227 mV at the
   column at every corner. The conversion gain falls from 76 to about
   25 uV/e- at typical.

1.18 Dark pedestal from the photodiode contact's junction
   With No. 6 of 1.17 the frame bench read a dark pedestal of -25.5 to
   -19.5 mV at typical (scratch run with signoff sim, frame bench). In a
   dark pixel FD fell 16.4 mV between the two sample ends. The PD port's
   diffusion contact, which LVS needs (8.3), rises to TX's channel
   potential, about 0.83 V, while TX is high and gives its charge to FD
   through the channel. After TX falls the model's pin refills it from
   ground, so each transfer moves about 0.05 fC into FD. With the
   junction's area zeroed in the extracted netlist FD fell 1.8 mV, and the
   column read 10.3 mV below VREF against 21.1 mV (scratch copy of the gain
   bench, typical). The rest of the offset is the lvt sample switch's larger
   channel charge. The replica follower was lengthened from 0.6 to 0.95 um,
   which centres the extracted frame's pedestal at -2.8 to +3.3 mV at
   typical, and column_sinks grew from 13.45 to 13.8 um in height. At
   0.9 um fast_hot read -9.4 mV. A tile without the junction would read
   about 12 mV higher.

1.19 Transfer windows after the front end change
   The MIM raised FD's reset level by 80 to 90 mV, so TX's windows were
   mapped again on the reset_step bench (extracted tile, scratch runs), as
   the levels where the full-scale residue stays within 0.2 mV of its least
   and the signal within 1% of its plateau. The table lists them with
   tx_level's divider level.

   ==========================  ================  ==============
   Condition                   Window            VTXH (divider)
   ==========================  ================  ==============
   slow_cold (1.71 V, -20 C)   1.12 to 1.35 V    1.212 V
   typical (1.80 V, 27 C)      1.10 to 1.45 V    1.275 V
   fast_hot (1.89 V, 85 C)     1.14 to 1.54 V    1.338 V
   ff, 1.71 V, 85 C            1.11 to 1.41 V    1.211 V
   ss, 1.89 V, -20 C           1.19 to 1.49 V    1.339 V
   ==========================  ================  ==============

   The edges printed as 1.10, 1.11, 1.14, 1.41, 1.49 and 1.54 V are the
   last levels run, not the edges themselves. The nearest edge is 91 mV
   below the divider's level at slow_cold, where TX's own threshold spread
   is 15 to 19 mV rms.

1.20 FD's drift through the exposure
   In the old pedestal bench FD fell by about 1 mV per microsecond while it
   floated through the exposure. The cause was the simulator's default
   gmin of 1 pS across FD's two junctions, 1.3 pA each at 1.3 V. FD fell
   from 1.323 to 0.866 V in 1 ms at typical with it. The junctions' own
   leakage at 1.3 V is 1.3 fA at typical and 0.58 pA at fast_hot, TX's off
   channel 3.4 aA and 0.72 fA, and the kit's models have no gate leakage.
   The pedestal bench sets gmin to 1e-18, since 1e-15 still doubles the
   junction leakage at 27 C. The photodiode model's transfer term leaked
   3.4e-4 of full behind an off gate and drained the well with a 60 us time
   constant, so it is now gated by TX as the pin is, and its DC path is
   1e18 ohm, which loses 3e-4 of the charge in 262 ms where 1e15 ohm lost a
   fifth. The FD reset's end still moves with the exposure, because a soft
   reset that starts near its end continues from the photodiode reset at
   short exposures, while after 262 ms at 85 C the junctions have pulled FD
   down to 0.2 V. It moves by up to 25 mV at fast_hot, which shifts the
   pedestal by at most 0.3 mV and the gain by at most 0.1%. A 2.5 us FD
   reset cut the shift to 6 mV but raised FD's reset level to 1.67 V at
   fast_hot, and no order of the existing lines starts every reset from the
   same state, so the shift is listed in signoff/pending.

1.21 Pedestal bench reads at 262 ms
   A time substituted into a measure keeps six digits, so at 262 ms the
   reads fell past the end of the run. The bench takes each read where a
   staircase source crosses its next half step. The default reltol moved
   the gain by 0.24%, and TMAX against no TMAX by 0.17%, so the bench runs
   at reltol = 1e-4, and rows pedestal_step_limit and gain_step_limit hold
   the difference that TMAX makes at the shortest exposure.

1.22 TX lines of the whole array
   Every bench drove TX from a kit buf_4 on tx_level's rail into 2 pF,
   while the transfer pulses every TX row of the array at once. The tile's
   TX is 20.4 to 24.5 fF (tx_load bench), so a row of 1024 pixels carries
   6.26 pF and a 1024 x 1024 array 6.4 nF, about 8 nC at each rising edge
   against tx_level's 101 pF and 80 uA. The buffer also pulls up through a
   PMOS whose gate drive is VTXH itself. With the array's 1024 rows on the
   rail, each behind its own buf_4, VTXH fell by 0.41 to 0.96 V, TX at the
   far pixel stayed below 20 mV and no photodiode charge moved at any
   corner (tx_array bench, signoff sim at the three corners, before the
   fix). Each row now has a tx_driver, a follower of VTXH that draws the
   line's charge from VPIX, and tx_level sets the level alone. A tail
   current mirrored from tx_level's reference diode was tried first
   (scratch runs): the 1024 tails' drain coupling kicked that shared gate
   line, which recovered over tens of microseconds through one 4 uA diode,
   and the line ended the pulse 8 mV low at typical. A res_high_po tail in
   each driver removed the shared line. The followers' input gates still
   take their channel charge from VTXH as they turn on, which dips VTXH by
   37 to 58 mV for about 200 ns, so the input pair stays at 4/0.5 um, where
   8/0.5 um nearly doubled the dip.

2 Column amplifier and OTA
==========================

2.1 PMOS mirror current 45% low
   A 2/2 diode feeding 16/2 sources gave 5.4 uA instead of 10 uA, because
   the kit's width bins differ in current density. Every mirror leg is now
   built from repeated unit devices.

2.2 Open-loop gain of 58 dB
   pfet_01v8_lvt cascodes at L = 0.5 um had gm/gds near 38. The cascodes
   are now 24/2, the mirror 8/2, and the gain is 69 to 70 dB.

2.3 Top swing lost at slow_cold
   A VCP diode of L = 3 um left 0.32 V across the PMOS sources at 1.71 V.
   Shortening it to L = 1.5 um gives 0.19 to 0.21 V at every corner.

2.4 Loop bench read half the unity-gain frequency
   Both phase copies shared one 5 uA bias source. Each copy now has its own.

2.5 Loop gain read 6 dB low
   The injection capacitor worked against an equal capacitor to ground. The
   DC-hold capacitor now sits behind a resistor.

2.6 Settle measures failed
   ``{param}`` expressions are not evaluated inside ``.control``. The deck
   uses ``.csparam`` and the source's branch current.

2.7 Open-loop gain against the closed-loop gain error
   The drawn OTA gives 71.3 to 73.9 dB of DC gain with OUT at 0.8 V and a
   1.3 pF load (ota configuration, extracted), and about 65 dB at the
   0.4 V end of the swing on the schematic. Holding 1/(A beta) within 0.1%
   at beta = 0.19 would need 74.4 dB, so the gain error is 0.10 to 0.14%
   at 0.8 V. It scales every column alike and does not enter the settling
   row, which is judged against the final value. The ota row holds the DC
   gain at 68.4 dB or more, a 0.2% gain error.

2.8 Full-scale level under mismatch below the floor
   Judged at three standard deviations over 16 samples, pixel 00's
   full-scale level at the amplifier reached 0.244 V, below the 0.25 V
   floor, while its dark level reached only 1.326 V against 1.41 V (readout
   run, frame bench, VCM = 1.20 V). The spread is 47 mV, mostly SF2 against
   its replica, and the window of 1.16 V holds the 0.8 V signal and six
   standard deviations with about 80 mV to spare. VCM was raised to 1.25 V,
   which centres that spare, and the two levels now read 1.094 to 1.375 V
   and 0.294 to 0.575 V.

3 Sample-and-hold
=================

3.1 Droop of 4.7 mV dominated by the simulator
   ngspice's default gmin of 1 pS across every junction leaks 1.2 pA at
   1.2 V, more than the real leakage. The droop deck sets gmin to 1e-15.

3.2 Top-plate sampling in the first S/H
   The first S/H closed SHB again for the hold, so only top-plate charge
   was conserved and SHT's injection reached the output. It was rebuilt as
   an inverting bottom-plate S/H with a hold switch SHH that ties the input
   plate to VRH (1.30 V) while the output, the bottom plate, floats on
   VCMSH (0.50 V) charge. The held level runs from 0.50 V at 1.3 V in to
   1.35 V at 0.4 V in. The old sequence, kept in the sh_linearity bench,
   still passes the 0.3 mV bound (0.07 to 0.17 mV), because its injection
   is nearly proportional to the input and the straight-line fit takes it
   into the gain. Its offset from the input, 0.8 to 1.7 mV over the range,
   is printed as reclosed_injection_mv. The bench does not show the old
   sequence failing the row, and that case stays a listed miss.

3.3 Bench figures missing
   ngspice read ``v(xrecl$k.xsh.top)`` as the variable ``k.xsh``, since a
   dot may be part of a variable name. The measure lines are written out
   one per level.

3.4 Figure refused as lacking a unit prefix
   The linearity error of 0.003 mV against a 0.3 mV bound looked to the
   sign-off like a missing prefix. The value is right, and the bench lists
   it in as_printed.

3.5 First track after power-up
   SHB idles open, so the operating point leaves the output plate near
   0 V, and the first SHB closure lifts the input plate to about 1.8 V
   before it relaxes. The sh_linearity bench starts in track. In the
   frame bench this touches only the first row after power-up, which is
   the start-up frame.

3.6 SHB width
   At W = 1.0 um the linearity error was 0.0077 mV against 0.0031 mV at
   the minimum 0.42 um, so SHB stays at the minimum, which also keeps the
   smallest junction on the held node.

4 Sequencer and co-simulation
=============================

4.1 Outputs unknown before the first clock
   A variable initialised to 0 gives no falling reset edge at time 0. The
   reset test must drive rst_n high, then low.

4.2 CALB and SHB wrong at the operating point
   d_cosim starts every output low and the registers reset on the first
   clock, so the clamp was closed and the S/H bottom plate open. The
   harness holds CALB and SHB at their idle level while rst_n is low.

4.3 Clock edge on the reset release
   A d_osc phase of 180 degrees put a rising edge on the 100 ns release. A
   phase of 0 places the edges half a period away.

4.4 Time reversal in the Icarus shim
   The frame bench voided every run with "time reversal" errors, because
   the analog solver rejected steps that the Verilog side had already
   passed. A maximum step of 1 ns removed every rejection (frame bench,
   typical, 52 s).

4.5 Exposure set by the read, not by the setting
   The first sequencer started the next frame's photodiode reset in an
   early row gap and had no integration input, so with 1024 rows the
   exposure was the read time (about 4 ms) whatever was wanted, while the
   first frame got the short count. The sequencer now takes the setting in
   row slots, starts the reset in slot ROWS - setting (slot 0 for a setting
   longer than the read) and releases it at the end of that slot, which
   leaves the exposure less than one slot short. An open count then holds
   the global phase back by the rest. Every exposure equals the setting to
   the tick, except a setting of zero, which gives the 3.00 us minimum
   (2.88 us before the transfer order of 1.16).

4.6 Held-level checks that never ran
   The testbench first judged the held S/H level in a second process on
   the same clock edge as the trace, and the two did not agree on the tick
   count, so no level was ever judged while the count of checks still
   read zero. The check now runs inside the trace process, and the bench
   prints the number of level checks, so a check that stops running shows.

4.7 Frame gain read from the wrong sample
   With the new order SAMPLE opens twice a frame, before the transfer and
   at the end of the signal sample. The frame post script took one falling
   SAMPLE edge per frame, so it read FD volts across the wrong instants and
   gave a frame gain of 0.22 to 0.79 at typical. It now takes the second
   edge of each pair, and the gain reads 2.75.

4.8 Model agreement after the charge scale
   Once the bench charges were scaled for the MIM on FD, the model bench's
   own pixel deck and the model still used the unscaled 0.15 fC while its
   transistor chain ran on the scaled one, and the agreement fell from
   0.09% to 0.82% at typical. The pixel deck now prints the scale and the
   model runs on the same charge (0.17% at typical, scratch run with signoff
   sim, model bench).

5 Project
=========

5.1 Build output committed
   A first sign-off run was committed with its build folder. build/ is now
   ignored.

6 Stored-signal droop
=====================

The droop bench reads a dark pixel (00) and a half-swing pixel (01) right
after the global sample and again 5 ms later at 85 C, with a photodiode
reset inside the hold, and takes the larger change at the column line. Y
floats on about 39 fF, so 1 mV in 5 ms allows 8 fA of net leakage. The
table lists the attempts on the stretch row, each run at typical (85 C,
tile schematic unless stated).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Attempt
     - Dark, mV
     - Half swing, mV
     - Finding
   * - First cut (scratch bench, first cells)
     - -44
     - +13
     - Y 40 mV above VCLAMP forward biased the clamp junction.
   * - 1, the pedestal fix of 1.8 and 1.10
     - -11.2
     - +16.4
     - The dark pixel's clamp junction is at about zero bias. X loses
       charge through the sample switch's n+ junction (about 0.24 pA), and
       a lit pixel's Y gains it through the reverse-biased clamp junction
       (about 0.15 pA).
   * - 2, RST held high through the hold, so S1 stays above X
     - -11.9
     - +16.4
     - No change, so the sample switch's channel is not the path.
   * - 3, C1 and C2 raised to 85 fF (6.37 um plates, scratch copy)
     - -10.2
     - +13.7
     - Scales with the capacitance only.

After three attempts the best figure is 13.7 mV. The leakage of the two
minimum junctions on X and Y at 85 C is 20 to 30 times the 8 fA that the
row allows, and no size in this topology reaches it. The readout
configuration reads 11.8 to 16.4 mV over the three corners on the extracted
tile. The row is a stretch row, printed as missed.

7 Crossings and power-up
========================

``make crossings`` runs each block's shortest bench once at slow_cold, at
fast_hot with both supplies at 1.71 V, at slow_cold with both at 1.89 V,
with ss transistors against low passives (1.71 V, -20 C) and with ff
transistors against high passives (1.89 V, 85 C). The tile and every leaf
of the column slice and the TX row driver are extracted, and tx_level is a
schematic. Every row limit is met at every crossing. The table gives the
figures of the last run, made after the TX row drivers of 1.22.

=====================  ==========  ============  ============  ============  ============  ========
Figure                 slow_cold   ff, 1.71 V,   ss, 1.89 V,   ss, low       ff, high      Limit
                                   85 C          -20 C         passives      passives
=====================  ==========  ============  ============  ============  ============  ========
chain_gain, V/V        0.7326      0.7277        0.7432        0.7239        0.7466        >= 0.50
settle_ns              748.9       650.3         725.6         594.4         815.3         <= 1000
phase_margin_deg       102.8       93.9          100.2         98.6          97.0          >= 60
sh linearity, mV       0.0032      0.0028        0.0032        0.0039        0.0021        <= 0.3
sink at 0.30 V, uA     4.844       4.810         4.844         4.844         4.810         >= 4.75
=====================  ==========  ============  ============  ============  ============  ========

The front end's benches run at the two supply crossings, which the
readout corners do not reach, against the rows of the crossings
configuration, as the next table shows.

============================  ==============  ==============  ===============
Figure                        ff, 1.71 V,     ss, 1.89 V,     Limit
                              85 C            -20 C
============================  ==============  ==============  ===============
reset_rejection, mV           0.218           0.364           <= 0.6
full-scale signal, mV         222.8           230.7           >= 210
dark pedestal, 5 settings     +0.7 to +2.6    -5.5 to -4.3    -10 to +10
gain change, %                -0.03 to 0.00   -0.05 to 0.00   -1 to +1
VTXH, V                       1.2109          1.3388
VTXH against the law, mV      +25.9           -26.1           -27 to +27
VTXH dip at a TX edge, mV     44.8            34.3
TX at the far pixel, V        1.2106          1.3317          1.11 to 1.41,
                                                              1.19 to 1.49
charge moved, %               100.0           100.0           >= 99.9
============================  ==============  ==============  ===============

``make power_up`` ramps VPIX, VDDA and VCLAMP from 0 V in 10 us each, in
all six orders, on the tile, two sinks, one amplifier, one S/H and
tx_level with one tx_driver and its row line, at typical, fast_hot and the
two supply crossings. The figure is the largest forward current of any of the 56 pixel
junctions, read from the kit devices' ibd and ibs (gmin included). It is
0.013 pA at typical, 0.27 pA at fast_hot, 0.26 pA at ff, 1.71 V, 85 C and
0.014 pA at ss, 1.89 V, -20 C, in the clamp drain, and no pixel node falls
below ground. VTXH comes within 1% of its level 30 to 35 ns after VPIX's
ramp ends and rises at most 0.13 mV above it. With the clamp well on VPIX (a scratch
copy) the same bench showed 496 uA per clamp junction, which is finding D7.

8 Layout
========

8.1 Sink current 12% high
   Single W = 1 and W = 2.5 um devices gave 5.58 uA in place of 5 uA,
   because their narrow-width threshold shifts differ. Every sink stack is
   now a row of identical 0.5 um fingers in the schematic and the layout,
   which gives 4.98 uA.

8.2 LVS refused the wire loads
   The schematics' wire-load capacitors are ideal elements that LVS does
   not accept. They were removed from the drawn blocks, whose extraction
   now gives the wiring.

8.3 PD label lost
   Magic writes a label on diffusion as a layer that it reads back as
   mvpdiff, which left PD open in LVS. PD first kept a contact on the TX
   source with a metal1 pad. The pad and its mcon are now gone and the
   label sits on the generator's local interconnect. A drawing with the
   source contact removed as well, labelled on the diffusion or on a
   diffusion patch of the source's size, failed LVS in the same way (four
   unmatched source/drain nets), so it stands in signoff/pending as a tool
   row.

8.5 The column slice
   Every leaf of a column's slice is drawn at most 28.0 um wide and passes
   DRC and LVS in its own configuration. Three leaves needed a change to
   their schematic. The wire loads of the OTA, the network and the S/H
   went before their first LVS, since LVS refuses ideal elements. Four
   250 fF units and a dummy ring do not fit 28 um, so Cs is 16 and Cf 4
   units of 62.5 fF (3.28 x 8.96 um), equal at typical to within 0.003%.
   Magic counts each unit's metal4 top-plate strap over its metal3 plate as
   about 3.2 fF of wiring, so the extracted Cs and Cf read about 5% above
   the model while their ratio holds within 0.03% of 4.

8.4 DRC on the first tile
   The clamp drain took the wrong contact (viadrn in place of viasrc), the
   SEL source shorted to the VPIX row through a full-width contact, the Y
   metal4 run came 0.345 um from C1's plate (0.4 um needed), SF1's gate
   contact sat too close to the TX and RST diffusion, and the PD pad was
   below the metal1 minimum area. Each was moved or resized, and the tile
   is clean in KLayout's deck and Magic's full rules.

9 Column model
==============

9.1 Model gain 1.8% low
   A2 was first taken from a DC sweep of Y, and the model's chain gain came
   out 1.8% below the transistors, then 1.2% with Y moved by a step on X
   held by a source. The charge that SEL's rising edge takes from Y grows
   with the signal by about 1.7%, because SF2's source cannot follow Y down
   while SEL is low. The column deck now moves X through the real sample
   switch, lets X float and reads both rows 4 us apart, as the frame does,
   and the error is below 0.1% at every corner.

9.2 Testbench schedule that ran backwards
   When the column model's testbench moved to the new transfer order, the
   end of its light was placed before the FD reset in the code but after it
   in time, so every later wait asked for a time already passed. The tests
   still passed under Icarus 13, since the model's equations act at once on
   each edge. The light now ends in its place, after the precharge
   starts, and a wait for a past time stops the testbench. The model bench's
   figures did not change (scratch runs with signoff sim, model bench, three
   corners). Under the older Icarus 12 in /usr/bin three of the model's
   tests fail, before and after this change, for a reason not traced. The
   project runs the Icarus 13 that PATH gives.

10 TX level
===========

10.1 Systematic offset of the first cut
   The first tx_level sat 1.6 to 2.3 mV below its divider tap, which put
   fast_hot 28.6 mV from VPIX - 0.525 V, outside the 27 mV row. Channel
   length modulation unbalanced the mirrors by about 4%: the source units
   sat at 0.53 V against 0.74 V on their diode, the copy device at 0.99 V
   and the sink units at 1.27 V against 0.81 V. A short divider unit of
   2.1 kohm raises the tap by 1.95 mV and centres the corner errors at
   -26.6 to +26.5 mV (scratch runs with signoff sim, tx_level bench).

10.2 Power-up bench refused the pixel
   The power-up bench names each pixel device's model to read its junction
   currents, and still named the sample switch nfet_01v8 once it became an
   nfet_01v8_lvt, so the run failed. The list follows the pixel schematic.

