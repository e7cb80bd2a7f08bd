tx_driver_step - TX row line level and settling behind the row driver
* ----------------------------------------------------------------------------
* tx_driver_step.sp - row driver pulse onto one TX row line
* ----------------------------------------------------------------------------

.param edge=1n

* ---------------------------------------------------------------- supplies
* VTXH is held as tx_level holds it, at its level through 1 kohm onto 101 pF
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Vtxh    vtxh_s  0 {vpix - 0.525}
Rtxh    vtxh_s  vtxh 1k
Ctxh    vtxh    0 101p

* ---------------------------------------------------------------- row
* D rises at 0.1 us and falls 0.5 us later
Vd      d       0 PWL(0 0 100n 0 {100n+edge} {vpix} {600n+edge} {vpix} {600n+2*edge} 0)

.include $ROOT/benches/models/line_drivers.sp
Xdrv    d near vtxh vpix 0 tx_driver
Xline   near far 0 tx_row_line

.control
set num_threads=1
save v(far) v(vtxh) i(vpix)
tran 0.2n 800n 0 1n

* ---------------------------------------------------------------- level
meas tran far_end  find v(far)  at=601n
meas tran vtxh_end find v(vtxh) at=601n
let error_mv = (far_end - vtxh_end)*1e3

* ---------------------------------------------------------------- tail
* The line is settled by then, so VPIX carries the tail alone.
meas tran ipix_high avg i(vpix) from=500n to=600n
let tail_ua = -ipix_high*1e6

* ---------------------------------------------------------------- settling
* The last sample outside the 2 mV band before the falling edge ends the
* settling time.
let outside   = (abs(v(far) - far_end) gt 2e-3) * (time lt 601e-9)
let settle_ns = (vecmax(time*outside) - 100e-9)*1e9

echo "error_mv = $&error_mv"
echo "settle_ns = $&settle_ns"
echo "tail_ua = $&tail_ua"
.endc
.end
