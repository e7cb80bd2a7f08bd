reset_step - pixel output shift for a step in FD reset level
* ----------------------------------------------------------------------------
* reset_step.sp - pixel output shift for a step in FD reset level
* ----------------------------------------------------------------------------

* The FD reset level is stepped through RST's own rail with VPIX held, since
* a step on VPIX would reach the column line through SEL and SF2 and hide the
* CDS residue. Pixel 00 stays dark, pixel 10 sits near half swing and pixel
* 01 at the full 200 mV of the linear swing, at least 210 mV at the column
* at every corner. Each output shift is scaled to exactly 20 mV at its own
* FD, and the worst of the three is the figure.

.param q00=0 q01=0.50f q10=0.24f q11=0 drst=0 rip=0 rphase=0 t_again=1 t_pdr=1
.csparam q_full={q01}
.include $ROOT/benches/models/pixel_phase.sp

* The shift is a few hundred uV between two runs with their own time steps.
* At the default tolerances it moves by 0.1 to 0.2 mV, so they are tightened.
.options reltol=1e-5 vntol=1e-8 abstol=1e-15 chgtol=1e-17

.control
save v(xtile.x00.fd) v(xtile.x10.fd) v(xtile.x01.fd) v(xtile.x00.x) v(xtile.x10.x) v(xtile.x01.x) v(col0) v(col1)

* ---------------------------------------------------------------- reference
alterparam drst=0
reset
tran 5n $&t_stop
meas tran fd_dark_ref  find v(xtile.x00.fd) at=$&t_fdr
meas tran fd_half_ref  find v(xtile.x10.fd) at=$&t_fdr
meas tran fd_full_ref  find v(xtile.x01.fd) at=$&t_fdr
meas tran fds_half_ref find v(xtile.x10.fd) at=$&t_sig
meas tran fds_full_ref find v(xtile.x01.fd) at=$&t_sig
meas tran xr_full_ref  find v(xtile.x01.x) at=$&t_fdr
meas tran xs_full_ref  find v(xtile.x01.x) at=$&t_sig
meas tran out_dark_ref find v(col0) at=$&t_row0
meas tran out_half_ref find v(col0) at=$&t_row1
meas tran out_full_ref find v(col1) at=$&t_row0
meas tran out_fdark_ref find v(col1) at=$&t_row1
set ref = $curplot

* ---------------------------------------------------------------- stepped rail
* The soft reset leaves FD below the gate by a threshold and a little more,
* so 25 mV on the rail gives close to 20 mV at FD.
alterparam drst=25m
reset
tran 5n $&t_stop
meas tran fd_dark_step  find v(xtile.x00.fd) at=$&t_fdr
meas tran fd_half_step  find v(xtile.x10.fd) at=$&t_fdr
meas tran fd_full_step  find v(xtile.x01.fd) at=$&t_fdr
meas tran fds_half_step find v(xtile.x10.fd) at=$&t_sig
meas tran fds_full_step find v(xtile.x01.fd) at=$&t_sig
meas tran xr_full_step  find v(xtile.x01.x) at=$&t_fdr
meas tran xs_full_step  find v(xtile.x01.x) at=$&t_sig
meas tran out_dark_step find v(col0) at=$&t_row0
meas tran out_half_step find v(col0) at=$&t_row1
meas tran out_full_step find v(col1) at=$&t_row0

* ---------------------------------------------------------------- shifts, mV
let fd_shift_dark_mv  = 1000*(fd_dark_step - {$ref}.fd_dark_ref)
let fd_shift_half_mv  = 1000*(fd_half_step - {$ref}.fd_half_ref)
let fd_shift_full_mv  = 1000*(fd_full_step - {$ref}.fd_full_ref)
let out_shift_dark_mv = 1000*(out_dark_step - {$ref}.out_dark_ref)
let out_shift_half_mv = 1000*(out_half_step - {$ref}.out_half_ref)
let out_shift_full_mv = 1000*(out_full_step - {$ref}.out_full_ref)
let scaled_dark_mv    = abs(out_shift_dark_mv*20/fd_shift_dark_mv)
let scaled_half_mv    = abs(out_shift_half_mv*20/fd_shift_half_mv)
let scaled_full_mv    = abs(out_shift_full_mv*20/fd_shift_full_mv)
let worst_two         = 0.5*(scaled_dark_mv + scaled_half_mv) + 0.5*abs(scaled_dark_mv - scaled_half_mv)
let shift_mv          = 0.5*(worst_two + scaled_full_mv) + 0.5*abs(worst_two - scaled_full_mv)
let signal_half_mv    = 1000*({$ref}.out_dark_ref - {$ref}.out_half_ref)
let signal_full_mv    = 1000*({$ref}.out_fdark_ref - {$ref}.out_full_ref)
let charge_full_e     = q_full*qscale/1.602177e-19
let conversion_gain_uv_per_e = 1000*signal_full_mv/charge_full_e

* shares of the full-scale residue: FD swing per unit charge, SF1's gain
let fd_swing_ref_mv   = 1000*({$ref}.fd_full_ref - {$ref}.fds_full_ref)
let fd_swing_step_mv  = 1000*(fd_full_step - fds_full_step)
let x_swing_ref_mv    = 1000*({$ref}.xr_full_ref - {$ref}.xs_full_ref)
let x_swing_step_mv   = 1000*(xr_full_step - xs_full_step)
let fd_swing_change_pct = 100*(fd_swing_step_mv/fd_swing_ref_mv - 1)
let sf1_gain_change_pct = 100*((x_swing_step_mv/fd_swing_step_mv)/(x_swing_ref_mv/fd_swing_ref_mv) - 1)
print fd_shift_dark_mv fd_shift_half_mv fd_shift_full_mv
print out_shift_dark_mv out_shift_half_mv out_shift_full_mv
print signal_half_mv signal_full_mv charge_full_e conversion_gain_uv_per_e
print fd_swing_ref_mv fd_swing_change_pct sf1_gain_change_pct
print scaled_dark_mv scaled_half_mv scaled_full_mv
print shift_mv
.endc
.end
