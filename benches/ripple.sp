ripple - pixel output under 1 MHz ripple on VPIX
* ----------------------------------------------------------------------------
* ripple.sp - pixel output under 1 MHz ripple on VPIX
* ----------------------------------------------------------------------------

* 50 mVpp on VPIX, and so on every VPIX-powered line driver, for the whole
* frame at four phases, with one ripple-free reference. Pixels 01 and 10 sit
* at about half swing, so each column reads one dark and one lit pixel. Each
* run writes its column lines for the post script, which takes the difference
* from the reference over the two read windows.

.param q00=0 q01=0.24f q10=0.24f q11=0 drst=0 rip=0 rphase=0 t_again=1 t_pdr=1
.include $ROOT/benches/models/pixel_phase.sp

* The runs have their own time steps and are compared point by point, so
* the step is capped and the tolerances are tightened to keep the numerical
* error of a column level well below 0.1 mV.
.options reltol=1e-5 vntol=1e-8 abstol=1e-15 chgtol=1e-17

.control
set wr_singlescale
set wr_vecnames

* Edges 2 ns after a breakpoint print as one time at the default eight
* decimals, which the reader refuses, so more digits are written.
set numdgt=12
save v(col0) v(col1)

* ---------------------------------------------------------------- reference
alterparam rip=0
alterparam rphase=0
reset
tran 5n $&t_stop 0 5n
wrdata ripple_ref.txt v(col0) v(col1)

* ---------------------------------------------------------------- ripple phases
alterparam rip=0.025
alterparam rphase=0
reset
tran 5n $&t_stop 0 5n
wrdata ripple_000.txt v(col0) v(col1)

alterparam rphase=90
reset
tran 5n $&t_stop 0 5n
wrdata ripple_090.txt v(col0) v(col1)

alterparam rphase=180
reset
tran 5n $&t_stop 0 5n
wrdata ripple_180.txt v(col0) v(col1)

alterparam rphase=270
reset
tran 5n $&t_stop 0 5n
wrdata ripple_270.txt v(col0) v(col1)
.endc
.end
