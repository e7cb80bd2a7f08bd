reset_step - pixel output shift for a step in FD reset level
* ----------------------------------------------------------------------------
* reset_step.sp - pixel output shift for a step in FD reset level
* ----------------------------------------------------------------------------

* The FD reset level is stepped through RST's own rail with VPIX held, since
* a step on VPIX would reach the column line through SEL and SF2 and hide the
* CDS residue. Pixel 00 stays dark and pixel 10, on the same column, sits at
* about half swing. Each output shift is scaled to exactly 20 mV at its own
* FD, and the worse of the two is the figure.

.param q00=0 q01=0 q10=0.24f q11=0 drst=0 rip=0 rphase=0 t_again=1 t_pdr=1
.include $ROOT/benches/models/pixel_phase.sp

* The shift is a few hundred uV between two runs with their own time steps.
* At the default tolerances it moves by 0.1 to 0.2 mV, so they are tightened.
.options reltol=1e-5 vntol=1e-8 abstol=1e-15 chgtol=1e-17

.control
save v(xtile.x00.fd) v(xtile.x10.fd) v(col0)

* ---------------------------------------------------------------- reference
alterparam drst=0
reset
tran 5n 15.6u
meas tran fd_dark_ref  find v(xtile.x00.fd) at=5.70u
meas tran fd_lit_ref   find v(xtile.x10.fd) at=5.70u
meas tran out_dark_ref find v(col0) at=11.40u
meas tran out_lit_ref  find v(col0) at=15.40u
set ref = $curplot

* ---------------------------------------------------------------- stepped rail
* The soft reset leaves FD below the gate by a threshold and a little more,
* so 25 mV on the rail gives close to 20 mV at FD.
alterparam drst=25m
reset
tran 5n 15.6u
meas tran fd_dark_step  find v(xtile.x00.fd) at=5.70u
meas tran fd_lit_step   find v(xtile.x10.fd) at=5.70u
meas tran out_dark_step find v(col0) at=11.40u
meas tran out_lit_step  find v(col0) at=15.40u

* ---------------------------------------------------------------- shifts, mV
let fd_shift_dark_mv  = 1000*(fd_dark_step - {$ref}.fd_dark_ref)
let fd_shift_lit_mv   = 1000*(fd_lit_step - {$ref}.fd_lit_ref)
let out_shift_dark_mv = 1000*(out_dark_step - {$ref}.out_dark_ref)
let out_shift_lit_mv  = 1000*(out_lit_step - {$ref}.out_lit_ref)
let scaled_dark_mv    = abs(out_shift_dark_mv*20/fd_shift_dark_mv)
let scaled_lit_mv     = abs(out_shift_lit_mv*20/fd_shift_lit_mv)
let shift_mv = 0.5*(scaled_dark_mv + scaled_lit_mv) + 0.5*abs(scaled_dark_mv - scaled_lit_mv)
print fd_shift_dark_mv fd_shift_lit_mv out_shift_dark_mv out_shift_lit_mv
print scaled_dark_mv scaled_lit_mv
print shift_mv
.endc
.end
