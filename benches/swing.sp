swing - linear swing at the pixel output
* ----------------------------------------------------------------------------
* swing.sp - linear swing at the pixel output
* ----------------------------------------------------------------------------

* Twelve charge levels from dark to about three times full scale, all on
* pixel 10 so that one pixel's offsets stay put. Each level prints its
* charge and the settled column level.

.param q00=0 q01=0 q10=0 q11=0 drst=0 rip=0 rphase=0 t_again=1 t_pdr=1
.include $ROOT/benches/models/pixel_phase.sp

* At the default tolerances the levels of neighbouring charges scattered by
* about 1 mV with the pinned photodiode model, more than 1% of the small
* spans near dark allows, so the tolerances are tightened.
.options reltol=1e-5 vntol=1e-8

.control
alterparam q10=0f
reset
tran 5n $&t_stop
meas tran out_00 find v(col0) at=$&t_row1
let charge_00 = 0e-15*qscale
print charge_00

alterparam q10=0.05f
reset
tran 5n $&t_stop
meas tran out_01 find v(col0) at=$&t_row1
let charge_01 = 0.05e-15*qscale
print charge_01

alterparam q10=0.1f
reset
tran 5n $&t_stop
meas tran out_02 find v(col0) at=$&t_row1
let charge_02 = 0.1e-15*qscale
print charge_02

alterparam q10=0.15f
reset
tran 5n $&t_stop
meas tran out_03 find v(col0) at=$&t_row1
let charge_03 = 0.15e-15*qscale
print charge_03

alterparam q10=0.2f
reset
tran 5n $&t_stop
meas tran out_04 find v(col0) at=$&t_row1
let charge_04 = 0.2e-15*qscale
print charge_04

alterparam q10=0.28f
reset
tran 5n $&t_stop
meas tran out_05 find v(col0) at=$&t_row1
let charge_05 = 0.28e-15*qscale
print charge_05

alterparam q10=0.36f
reset
tran 5n $&t_stop
meas tran out_06 find v(col0) at=$&t_row1
let charge_06 = 0.36e-15*qscale
print charge_06

alterparam q10=0.45f
reset
tran 5n $&t_stop
meas tran out_07 find v(col0) at=$&t_row1
let charge_07 = 0.45e-15*qscale
print charge_07

alterparam q10=0.6f
reset
tran 5n $&t_stop
meas tran out_08 find v(col0) at=$&t_row1
let charge_08 = 0.6e-15*qscale
print charge_08

alterparam q10=0.8f
reset
tran 5n $&t_stop
meas tran out_09 find v(col0) at=$&t_row1
let charge_09 = 0.8e-15*qscale
print charge_09

alterparam q10=1.1f
reset
tran 5n $&t_stop
meas tran out_10 find v(col0) at=$&t_row1
let charge_10 = 1.1e-15*qscale
print charge_10

alterparam q10=1.45f
reset
tran 5n $&t_stop
meas tran out_11 find v(col0) at=$&t_row1
let charge_11 = 1.45e-15*qscale
print charge_11

.endc
.end
