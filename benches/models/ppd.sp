* ----------------------------------------------------------------------------
* ppd.sp - pinned photodiode bench model
* ----------------------------------------------------------------------------

* The well charge is kept as a voltage on a 1 fF integrator (1 V per fC),
* so the model has no physical capacitance at PD. While the transfer gate
* is on and lifts PD above the emptied-well potential, the well discharges
* into PD with a 20 ns time constant, and the same current leaves the
* integrator, so a transfer moves exactly the charge collected and leaves
* no kTC noise. Behind an off gate the well keeps its charge for the
* longest exposure. Light is a trapezoid of current that carries exactly
* q coulombs between ton and toff.
*
* The well also pins PD, in both directions while TX is off. Electrons that
* pull PD below vpin, such as TX channel charge at turn-off, fall into the
* well, and the next TX pulse moves them on to FD with the rest. Above vpin
* the pin only restores the potential, since a depleted well has no charge
* to give. Without the pin PD is a node of a few attofarads that the TX gate
* drags below ground, or that floats up after TX falls so that the charge
* exchanged at the next TX pulse depends on how long PD had to relax.

.subckt ppd PD TX VSS q=0 ton=1u toff=2u
.param qfull=6f tau=20n vopen=0.5 edge=10n vpin=0.3 gpin=10n vtxoff=0.5
.param iph={q/(toff-ton-edge)}

* well charge, fC on node WELL
* Rwell is only the node's DC path. At 1e18 ohm it loses 3e-4 of the charge
* in 262 ms (65535 row slots), where 1e15 ohm lost a fifth.
Cwell  WELL VSS 1f
Rwell  WELL VSS 1e18

* light, nA on node LT, fading as the well fills
Vlt    LT   VSS PWL(0 0 {ton} 0 {ton+edge} {iph*1e9} {toff-edge} {iph*1e9} {toff} 0)
Bph    VSS  WELL I = 1e-9*v(LT,VSS)*(1 - exp(-max(qfull*1e15 - v(WELL,VSS), 0)/0.02))

* pinning, 10 ns against the TX overlap on PD
* The pin holds PD from below at every time and from above only once the TX
* gate is below vtxoff, since while TX conducts an upward pin would draw FD's
* charge. Electrons that pull PD down fill the well only while TX is on or
* has just fallen (TXSLOW, 30 ns behind TX), which takes in TX's channel
* charge at turn-off. With TX off, line coupling and the drawn diffusion's
* leakage move PD's potential, never the well's charge. The split of the
* channel charge follows the TX edge, so TX must fall in a few nanoseconds
* or more, as an array's line does.
Rtx    TX   TXSLOW 30meg
Ctx    TXSLOW VSS  1f
Bpin   VSS  PD   I = gpin*(vpin - v(PD,VSS))*(0.5*(1 + tanh((vpin - v(PD,VSS))/0.01))
+                  + 0.5*(1 - tanh((vpin - v(PD,VSS))/0.01))*0.5*(1 - tanh((v(TX,VSS) - vtxoff)/0.05)))
Bfill  VSS  WELL I = gpin*(vpin - v(PD,VSS))*0.5*(1 + tanh((vpin - v(PD,VSS))/0.01))
+                  * 0.5*(1 + tanh((v(TXSLOW,VSS) - vtxoff)/0.05))

* transfer, gated by TX and by the PD potential that an open TX sets
* The PD term alone still passes 3.4e-4 of full at vpin, which drained the
* well with a 60 us time constant behind an off gate, so the term is also
* gated by TX against vtxoff as the pin is (2e-9 of full at TX = 0).
Bout   PD   VSS  I = 1e-15*max(v(WELL,VSS), 0)/tau * 0.5*(1 + tanh((v(PD,VSS) - vopen)/0.05))
+                  * 0.5*(1 + tanh((v(TX,VSS) - vtxoff)/0.05))
Bempty WELL VSS  I = 1e-15*max(v(WELL,VSS), 0)/tau * 0.5*(1 + tanh((v(PD,VSS) - vopen)/0.05))
+                  * 0.5*(1 + tanh((v(TX,VSS) - vtxoff)/0.05))
.ends ppd
