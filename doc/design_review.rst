.. --------------------------------------------------------------------------
.. design_review.rst - design review findings and their coverage
.. --------------------------------------------------------------------------

=============================
suite-shutter design review
=============================

1 Findings
==========

The architecture was reviewed by reading and hand calculation before any
circuit was drawn, from three sides: ordinary operation, limits and mode
changes, and the budgets. No requirement was eased. The table lists each
finding with its failing case, its severity, the fix taken into the design,
and the test or run that covers it. A cover marked "not run yet" stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - SF1 precharges X only while FD is above its threshold. At slow_cold
       full scale FD is near that threshold and the falling DRAIN edge pulls
       it lower, so bright pixels are not precharged and over-exposed pixels
       read dark.
     - blocks linear_swing
     - DRAIN goes low before the transfer and returns high after it, so X is
       precharged while FD is still at its reset level. SF1 overlap kept
       under 8% of the FD capacitance (L = 0.5 um).
     - swing bench, twelve levels to three times full scale, monotonic,
       every corner
   * - D2
     - The amplifier window cannot hold 250 mV times four, and the dark
       level differs from VREF by the SF1 pedestal, injection and SF2
       mismatch. A clipped lit frame would still pass the 2 to 4 V/V window.
     - degrades margin
     - VCM = 1.20 V, signal sample time t2 from the capacitance ratio
       (equal C/t), dark-offset budget, 200 mV design swing.
     - frame bench, lit level at 95% of 200 mV, prints the lowest and
       highest held S/H level (sh_low_v, sh_high_v)
   * - D3
     - With both plates floating in hold, the held node sees only its
       parasitics and the top-switch injection becomes signal dependent.
     - degrades margin
     - First fixed by closing SHB again for the hold. That fix was itself
       faulty (D12) and was replaced by the inverting bottom-plate S/H.
     - sh_linearity bench (see D12)
   * - D4
     - An "all low" integration step holds every clamp on (CALB is active
       low) during a pipelined read, so every row reads VREF.
     - breaks the main function
     - Idle levels CALB high, SAMPLE low, DRAIN high; the next frame's
       photodiode reset and integration run under the read with RST and TX
       edges only in row gaps.
     - frame bench, lit frame integrated under the dark frame's read
   * - D5
     - FD follows X through the SF1 gate capacitance, so the chain gain
       depends on when FD is read by up to 15%.
     - verification gap
     - FD volts are the FD difference between the ends of the reset and the
       signal sample, in every bench.
     - gain and frame benches; tests of the gain computation
   * - D6
     - One figure carries both min 2.0 and max 4.0; printing only the lowest
       or only the highest pixel gain hides a pixel beyond the other limit.
     - verification gap
     - The frame bench prints the gain of the pixel with the least margin to
       either limit.
     - tests of the least-margin selection with the worst pixel first and
       last, below and above the window
   * - D7
     - With the clamp n-well on VPIX, VCLAMP reached before VPIX forward
       biases every clamp diffusion.
     - reliability gap
     - The clamp PMOS n-well is tied to VCLAMP, its source side.
     - power-up bench in each ramp order, run outside CI by make power_up
       (design notes, section 7)
   * - D8
     - The ripple row had no budget; SEL with a VPIX-powered gate and low
       overdrive passes part of the ripple at slow_cold.
     - blocks supply_ripple
     - Ripple budget, SEL widened to W = 2 um for a hand-estimated Vds under
       5 mV at slow_cold,
       C1 top plate on VSS, well on VCLAMP.
     - ripple bench, four phases, worst
   * - D9
     - Two 70 fF MIMs do not fit a 12 um pitch.
     - blocks the tile's DRC
     - 14 um pitch, C1 and C2 as two top plates on one shared X plate.
     - the tile's DRC in its analog configuration (not drawn yet)
   * - D10
     - The noise budget used nominal capacitors and left the column load
       unstated.
     - degrades margin
     - Budget at fast_hot; the noise bench loads COL with 1.5 pF and Cs;
       the row uses the upper bound of the Y term.
     - noise bench at 85 C at every corner; tests of the kT/C sum
   * - D11
     - A reset step made by raising VPIX measures SEL rather than CDS.
     - verification gap
     - The reset_step bench moves RST's high level from its own rail with
       VPIX fixed, and scales to 20 mV measured at FD.
     - reset_step bench

2 Second round
==============

The plan was reviewed again after the first transistor cut. Two cases came
from reading the plan and the specification, three from the first cut's own
waveforms and a scratch droop bench, and two from a further reading of the
revised plan. No requirement was eased. The table lists each finding in the
same form as above.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D12
     - Closing SHB again for the hold keeps only the top-plate charge, so the
       top switch's signal-dependent injection reaches the output, about
       1 mV per fC, above the amplifier's 0.8 mV settling band.
     - degrades margin
     - Inverting bottom-plate S/H: SHB opens first, then SHT, then SHH ties
       the input plate to VRH. The output is the bottom plate. Next stage
       50 fF.
     - sh_linearity bench at every corner, row sh_linearity. The bench also
       runs the old sequence, which stays inside the 0.3 mV bound (see the
       design notes, section 3)
   * - D13
     - With overlapped frames the photodiode reset was scheduled from an
       early row gap, so the exposure did not follow the integration
       setting, and the sequencer had no input for it.
     - breaks a function users expect
     - Integration input in row slots. The photodiode reset is scheduled
       backwards from the transfer into the row gap that leaves less than
       one slot of the setting, and the global phase waits out the rest, so
       an exposure longer than the read delays it.
     - sequencer testbench: settings of 0, 1, 5, 8 and 12 slots on 8 rows,
       first and two overlapped frames each, rows exposure_first_frame and
       exposure_overlapped
   * - D14
     - The droop bench measured the column S/H, which holds for one row. The
       signal that waits 5 ms is the pixel's own on Y and X.
     - verification gap
     - The droop bench reads a dark and a half-swing pixel at once and again
       after 5 ms at 85 C, with a photodiode reset inside the hold.
     - droop bench at every corner; attempts in the design notes, section 6
   * - D15
     - Y ended 40 to 55 mV above VCLAMP in the dark, so the held dark level
       clipped at slow_cold and fast_hot and the frame gain fell to 2.46 in
       one mismatch sample, inside the 2.0 to 4.0 window.
     - degrades margin
     - Pedestal parts measured and cancelled (design notes, section 1).
       Dark and full-scale amplifier levels held within 0.25 to 1.41 V.
     - frame bench rows dark_pedestal, dark_level, full_scale_level and
       their mismatch rows
   * - D16
     - FD rose 60 to 200 mV between the ends of the two samples in a dark
       pixel, a negative signal that the pixel reported faithfully.
     - degrades margin
     - Cause found in the TX cycle and the photodiode model's PD node; the
       photodiode reset now ends as the transfer does, and the model pins
       PD (design notes, section 1).
     - frame bench prints fd_dark_mv of every pixel, start-up frame first
   * - D17
     - SF2 takes 0.4 to 0.5 fC from Y when SEL rises, 10 to 17 mV, and the
       sample switch's turn-off adds about -3 mV. The always-on replica sees
       neither.
     - degrades margin
     - The pedestal is defined at the instant AZ opens. The replica
       follower is longer than SF2 (L = 0.8 um against 0.5 um), which
       lowers VREF by the same amount at every corner.
     - frame bench row dark_pedestal at every corner
   * - D18
     - The lit charges are fixed, so at a low-gain corner the top pixel's
       printed level hides a pixel whose 200 mV level is below the floor.
     - verification gap
     - The full-scale level is computed per pixel from its own measured
       amplifier gain.
     - frame bench rows full_scale_level and full_scale_level_mismatch;
       test of the computation in tests/test_frame_post.py


3 Third round
=============

The signed-off design was reviewed again by reading its netlists, benches
and layout scripts and by three simulations at typical and slow_cold. The
table lists the findings that bear on the present design. No requirement
was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D19
     - The reset-step residue grows with the signal, about 0.45% of it per
       20 mV, so a pixel near 200 mV moved 0.88 to 0.99 mV at typical while
       the bench stopped at half swing (0.58 mV).
     - blocks reset_rejection
     - The bench measures dark, half swing and a full-scale pixel of at
       least 200 mV at the column line, and prints the worst. Three front
       end changes were recorded (design notes, 1.13). None meets 0.6 mV
       once the photodiode is pinned both ways.
     - reset_step bench at every corner, extracted; the row stands in
       signoff/pending with its best figure
   * - D20
     - The dark pedestal held only at the frame bench's two row slots of
       exposure (+14.7 mV at one slot, fast_hot), because PD floated up
       after TX fell and relaxed over microseconds.
     - blocks an own row at legal settings
     - The photodiode model pins PD both ways while TX is off and counts
       charge into its well only around TX pulses. The replica follower
       is 0.6 um long, which centres the pedestal.
     - pedestal bench at 0, 1 and 2 row slots, row dark_pedestal_exposure
       at every corner; frame bench row dark_pedestal
   * - D21
     - The amplifier's COL switch opened on AZ and the Cf reset switch one
       inverter delay later, so the COL switch's charge reached the floating
       summing node.
     - degrades margin
     - Separate INCOL and INREF controls. The reset switch opens one tick
       before INCOL, and INREF closes one tick after INCOL opens.
     - amp_linearity bench, row amp_linearity at every corner; sequencer
       testbench order checks
   * - D22
     - The single-read dark level spread about 40 mV rms at the amplifier
       over 8 samples, so a full-scale pixel at the tail reaches the 0.25 V
       floor near 3.6 sigma, which every-sample rows on 8 samples cannot
       show.
     - verification gap
     - 16 samples, dark and full-scale levels judged at three standard
       deviations about the mean, and 4.5 standard deviations given in
       the datasheet from the same values.
     - rows dark_level_mismatch and full_scale_level_mismatch (statistic
       3sigma); tools/sigma_tail.py with tests/test_sigma_tail.py
   * - D23
     - The tile drew the pinned photodiode as a contacted n+ diffusion with
       a metal pad, and the bench model assumed none.
     - verification gap
     - The mcon and the metal1 pad are gone. The generator's diffusion
       contact stays, because the LVS reader cannot type a label on bare
       diffusion (design notes, 8.3), and the model's pin holds PD.
     - pixel_tile LVS and extraction; pedestal bench; the uncontacted
       drawing stands in signoff/pending as a tool row
   * - D26
     - With columns read at the top and bottom edges, the top slices had no
       VREF, since the replica sat in the bottom block.
     - breaks single read for half the columns
     - Every slice carries its own sink, replica and bias branch.
       column_sinks is one column, 23.2 um wide, and every leaf of the
       slice is at most 28.0 um wide.
     - frame bench with one slice per column; each leaf's own
       configuration with DRC, LVS and its row on the extracted netlist

4 Fourth round
==============

The design with its column slice drawn was reviewed by reading its netlists,
benches and extracted layouts and by simulations of the reset_step,
pedestal, frame and droop benches on the extracted tile, some with the
netlist or timing edited in a scratch copy, and the repair plan was read by
hand calculation. The table lists the findings taken into the design here.
D33 and D36, the assembled slice and over-exposure, are not built yet. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D29
     - The transfer ran under the precharge, so SF1's channel held FD about
       0.4 V below its reset level while TX was high, TX conducted in its
       linear region, and a 20 mV reset step moved a dark pixel by 0.60 to
       0.83 mV.
     - blocks reset_rejection
     - X is precharged with FD at its reset level, SAMPLE opens, DRAIN
       returns high, and TX pulses to VTXH with SF1's source floating
       (design notes, 1.16).
     - reset_step dark pixel at every corner, extracted; sequencer
       testbench order checks
   * - D30
     - The PD port's diffusion contact charged to FD's level through the
       linear TX channel, while the pending row said it moved no charge.
     - a pending reason that is not true
     - The pending row states what the junction does under both transfers.
       With TX saturated it no longer follows FD, and its fixed charge at
       each transfer is centred by the replica (design notes, 1.18).
     - the pd_uncontacted row; reset_step dark pixel; frame and pedestal
       benches
   * - D31
     - With the new transfer the full-scale residue was still 0.66 to
       1.09 mV, from FD's C(V), SF1's gain and, at the hot corners, a sample
       switch still conducting when the reset sample ended.
     - blocks reset_rejection
     - An nfet_01v8_lvt sample switch and a 1 x 1 um MIM on FD, chosen
       against SF1 and TX variants (design notes, 1.17).
     - reset_step full-scale and half-scale pixels at every corner and at
       the two supply crossings
   * - D32
     - The photodiode model's transfer term conducted with TX off, so the
       well drained with a 60 us time constant and the dark pedestal grew
       with the exposure.
     - breaks a function users expect, in the bench model
     - The transfer term is gated by TX, with a short test that the well
       keeps its charge over 1 ms and that a TX pulse empties it.
     - tests/test_ppd_hold.py; pedestal bench at 0, 1, 2, 256 and 65535
       slots, rows dark_pedestal_exposure and gain_exposure, every corner
   * - D34
     - .ci/run installed its Python packages into the first python3 on
       PATH, which an externally managed interpreter refuses.
     - breaks set-up on a fresh machine
     - A virtual environment under build/, first on PATH for the run.
     - .ci/run on a fresh clone with the system interpreter first on PATH
   * - D35
     - No fixed TX rail keeps TX saturated at full scale at every corner,
       while VPIX less 0.525 V fits every window of the tile.
     - blocks reset_rejection
     - tx_level, a divider of VPIX buffered onto 101 pF, within 27 mV of
       that law, and the windows mapped again after the front end change
       (design notes, 1.19).
     - tx_level bench, rows tx_level_error, the three window rows,
       tx_line_settled and tx_channel_mismatch; crossings and power-up runs
   * - D37
     - FD drifted by about 1 mV per microsecond while it floated through the
       exposure, and the soft reset's end followed it.
     - degrades a function
     - The drift was the simulator's gmin, which the pedestal bench lowers.
       The reset's end still moves by up to 25 mV with the exposure at
       fast_hot, with the pedestal and gain held (design notes, 1.20).
     - pedestal bench prints FD at the reset and the gain at every
       setting; the remaining shift stands in signoff/pending
   * - D38
     - With FD capacitance added and the bench charges only doubled, the
       full-scale reset_step pixel fell below 200 mV at slow_cold, so its
       residue would be judged low.
     - verification gap
     - Every bench's charges scale by (C_FD + C_added)/C_FD at the corner.
     - reset_step prints each pixel's signal, 226 to 227 mV at full scale
   * - D39
     - The transfer pulses the array's 1024 TX rows, 6.4 nF, at once, but
       tx_level's rail fed one 2 pF line, and no charge moved.
     - blocks the transfer
     - One tx_driver follower per row, charging from VPIX.
     - tx_array bench, row tx_charge_moved
   * - D40
     - The amplifier's settling and phase-margin benches hold the S/H in
       track and drive VREF from a source, unlike the sequence.
     - documentation gap
     - The datasheet and README say so beside the figures.
     - reading datasheet section 6 and README section 2
