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
     - SHB closes again after SHT opens, so the hold is made with the bottom
       plate back on VCMSH.
     - droop bench prints the pedestal at 0.40 V and 1.20 V; frame bench
       reads the held level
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
     - power-up bench in each ramp order (not run yet)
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
