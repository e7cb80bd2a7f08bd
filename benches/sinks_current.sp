sinks_current - column sink current at the 0.30 V headroom limit
* ----------------------------------------------------------------------------
* sinks_current.sp - column sink current at the headroom limit
* ----------------------------------------------------------------------------

* COL starts at the dark level and steps to 0.30 V, the lowest level the
* column line reaches at full scale.

* ---------------------------------------------------------------- supplies
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Vclamp  vcl_s   0 1.40
Rclamp  vcl_s   vcl 10
Isink   vpix    ibias 2u

* ---------------------------------------------------------------- column line
* The line is held through 1 kohm, so the sink sees about 5 mV less than
* its source and the figure errs low.
Vcol    col_s   0 PWL(0 0.72 1u 0.72 1.02u 0.30)
Rcol    col_s   col 1k
Ccol    col     0 1.5p

* VREF feeds the input capacitors of the column amplifier
Cvref   vref    0 1p

Xsink col vref vcl ibias vpix 0 column_sinks

.control
set num_threads=1
tran 5n 4u

meas tran i_dark avg i(vcol) from=0.8u to=1.0u
meas tran i_low  avg i(vcol) from=3.8u to=4.0u
meas tran v_low  avg v(col)  from=3.8u to=4.0u
meas tran v_ref  avg v(vref) from=3.8u to=4.0u

let col_dark_ua = -i_dark*1e6
let col_ua      = -i_low*1e6
let col_v       = v_low
let vref_v      = v_ref
print col_dark_ua col_ua col_v vref_v
.endc
.end
