* ----------------------------------------------------------------------------
* ppd.sp - pinned photodiode bench model
* ----------------------------------------------------------------------------

* The well charge is kept as a voltage on a 1 fF integrator (1 V per fC),
* so the model has no physical capacitance at PD. While the transfer gate
* lifts PD above the emptied-well potential, the well discharges into PD
* with a 20 ns time constant, and the same current leaves the integrator,
* so a transfer moves exactly the charge collected and leaves no kTC
* noise. Light is a trapezoid of current that carries exactly q coulombs
* between ton and toff.
*
* The well also pins PD: electrons that pull PD below vpin, such as TX
* channel charge at turn-off, fall into the well, and the next TX pulse
* moves them on to FD with the rest. Without the pin PD is a node of a few
* attofarads that the TX gate drags below ground, and TX then leaks FD's
* charge into it for the whole integration.

.subckt ppd PD VSS q=0 ton=1u toff=2u
.param qfull=6f tau=20n vopen=0.5 edge=10n vpin=0.3 gpin=10n
.param iph={q/(toff-ton-edge)}

* well charge, fC on node WELL
Cwell  WELL VSS 1f
Rwell  WELL VSS 1e15

* light, nA on node LT, fading as the well fills
Vlt    LT   VSS PWL(0 0 {ton} 0 {ton+edge} {iph*1e9} {toff-edge} {iph*1e9} {toff} 0)
Bph    VSS  WELL I = 1e-9*v(LT,VSS)*(1 - exp(-max(qfull*1e15 - v(WELL,VSS), 0)/0.02))

* pinning, 10 ns against the TX overlap on PD
Bpin   VSS  PD   I = gpin*(vpin - v(PD,VSS))*0.5*(1 + tanh((vpin - v(PD,VSS))/0.01))
Bfill  VSS  WELL I = gpin*(vpin - v(PD,VSS))*0.5*(1 + tanh((vpin - v(PD,VSS))/0.01))

* transfer, gated by the PD potential that an open TX sets
Bout   PD   VSS  I = 1e-15*max(v(WELL,VSS), 0)/tau * 0.5*(1 + tanh((v(PD,VSS) - vopen)/0.05))
Bempty WELL VSS  I = 1e-15*max(v(WELL,VSS), 0)/tau * 0.5*(1 + tanh((v(PD,VSS) - vopen)/0.05))
.ends ppd
