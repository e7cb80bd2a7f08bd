sinks_current - column sink current at the 0.30 V headroom limit
* ----------------------------------------------------------------------------
* sinks_current.sp - column sink current at the headroom limit
* ----------------------------------------------------------------------------

* COL0 starts at the dark level and steps to 0.30 V, the lowest level the
* column line reaches at full scale. COL1 stays at the dark level.

* ---------------------------------------------------------------- supplies
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Vclamp  vcl_s   0 1.40
Rclamp  vcl_s   vcl 10
Isink   vpix    ibias 2u

* ---------------------------------------------------------------- column lines
* Each line is held through 1 kohm, so the sink sees about 5 mV less than
* its source and the figure errs low.
Vcol0   col0_s  0 PWL(0 0.72 1u 0.72 1.02u 0.30)
Rcol0   col0_s  col0 1k
Ccol0   col0    0 1.5p
Vcol1   col1_s  0 0.72
Rcol1   col1_s  col1 1k
Ccol1   col1    0 1.5p

* VREF feeds the input capacitors of two column amplifiers
Cvref   vref    0 2p

Xsink col0 col1 vref vcl ibias vpix 0 column_sinks

.control
tran 5n 4u

meas tran i_dark avg i(vcol0) from=0.8u to=1.0u
meas tran i_low  avg i(vcol0) from=3.8u to=4.0u
meas tran i_ref  avg i(vcol1) from=3.8u to=4.0u
meas tran v_low  avg v(col0)  from=3.8u to=4.0u
meas tran v_ref  avg v(vref)  from=3.8u to=4.0u

let col0_dark_ua = -i_dark*1e6
let col0_ua      = -i_low*1e6
let col1_ua      = -i_ref*1e6
let col0_v       = v_low
let vref_v       = v_ref
print col0_dark_ua col0_ua col1_ua col0_v vref_v
.endc
.end
