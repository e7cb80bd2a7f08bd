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

3 Sample-and-hold
=================

3.1 Droop of 4.7 mV dominated by the simulator
   ngspice's default gmin of 1 pS across every junction leaks 1.2 pA at
   1.2 V, more than the real leakage. The droop deck sets gmin to 1e-15.

3.2 Droop of 1.9 mV from the top-switch junction
   The 0.84 um NMOS drain junction on the held node leaked 0.47 pA at
   85 C. The NMOS was cut to 0.42 um. The droop is now 0.94 to 1.20 mV
   in the readout configuration's droop bench at 85 C, which misses the
   stretch row at typical and fast_hot.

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

5 Project
=========

5.1 Build output committed
   A first sign-off run was committed with its build folder. build/ is now
   ignored.
