tx_level - TX high level against VPIX - 0.525 V, with the row line and its spread
* ----------------------------------------------------------------------------
* tx_level.sp - TX high level, row line and spread
* ----------------------------------------------------------------------------

* photodiode reset 0.02-1.02 us, transfer 5.98-6.48 us, and a pulse of 5 us
* from 8 us whose end gives the line's settled level
.param edge = 1n
* least room from the row line's level to a transfer-window edge, mV
.csparam room = 82

* ---------------------------------------------------------------- supply and bias
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Ibias   vpix    ibias 4u

* ---------------------------------------------------------------- TX line
.include $ROOT/benches/models/line_drivers.sp
Vd      d       0 PWL(0 0 20n 0 {20n+edge} {vpix} 1.02u {vpix} {1.02u+edge} 0
+                     5.98u 0 {5.98u+edge} {vpix} 6.48u {vpix} {6.48u+edge} 0
+                     8u 0 {8u+edge} {vpix} 13u {vpix} {13u+edge} 0)
Xline   d tx vtxh ibias vpix 0 tx_line

* ---------------------------------------------------------------- TX threshold probe
* A copy of the pixel's TX with its gate at the law's level, PD at the
* pinning level and FD near full scale. A shift of its threshold moves the
* TX channel exactly as an error of VTXH does.
Vgprobe gprobe  0 {vpix - 0.525}
Vdprobe dprobe  0 1.0
Vsprobe sprobe  0 0.3
XMprobe dprobe gprobe sprobe 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0 pd=1.42 ps=0

.control
set num_threads=1
save v(vtxh) v(tx) v(vpix) i(vpix)

op
let vth_drawn = @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
set vth_drawn_text = "$&vth_drawn"

tran 0.5n 13.2u 0 5n

* ---------------------------------------------------------------- static level
meas tran vtxh_static avg v(vtxh) from=5.5u to=5.97u
meas tran vpix_static avg v(vpix) from=5.5u to=5.97u
meas tran ipix_static avg i(vpix) from=5.5u to=5.97u
let vtxh_v     = vtxh_static
let error_mv   = (vtxh_static - vpix_static + 0.525)*1e3
let current_ua = -ipix_static*1e6

* ---------------------------------------------------------------- transfer pulse
meas tran vtxh_lowest min v(vtxh) from=5.98u to=6.48u
meas tran line_end find v(tx) at=6.48u
meas tran line_settled find v(tx) at=13u
let droop_mv      = (vtxh_static - vtxh_lowest)*1e3
let line_error_mv = (line_end - line_settled)*1e3
let line_offset_mv = (line_settled - vtxh_static)*1e3
let line_law_mv    = (line_settled - vpix_static + 0.525)*1e3

* ---------------------------------------------------------------- row driver supply
* Charge above tx_level's static current over each pulse and the line's
* fall. A frame has one photodiode reset and one transfer, at 243.8 frames
* per second, and one row driver stands for each column of the array.
meas tran q_reset    integ i(vpix) from=0.02u to=1.5u
meas tran q_transfer integ i(vpix) from=5.98u to=6.9u
meas tran ipix_peak  min i(vpix) from=5.98u to=6.9u
let pulse_charge_pc = -(q_reset + q_transfer - ipix_static*(1.48u + 0.92u))*1e12
let row_driver_uw   = pulse_charge_pc*1e-12*vpix_static*243.8*1e6
let array_peak_ma   = -(ipix_peak - ipix_static)*1024*1e3

* The recovery rises above the static level only if the loop rings.
meas tran vtxh_highest max v(vtxh) from=6.05u to=6.48u
let overshoot_mv = (vtxh_highest - vtxh_static)*1e3

echo "vtxh_v = $&vtxh_v"
echo "error_mv = $&error_mv"
echo "droop_mv = $&droop_mv"
echo "line_error_mv = $&line_error_mv"
echo "line_offset_mv = $&line_offset_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "current_ua = $&current_ua"
echo "pulse_charge_pc = $&pulse_charge_pc"
echo "row_driver_uw = $&row_driver_uw"
echo "array_peak_ma = $&array_peak_ma"

* ---------------------------------------------------------------- TX channel offset
* The probe's nominal threshold is read from a second operating point with
* the kit's mismatch switched off. That one comes last, so every figure above
* is taken on the drawn devices. The row line's settled level carries the
* driver's offset as well as the divider's.
set error_text = "$&line_law_mv"
alterparam MC_MM_SWITCH = 0
reset
op
let vth_nominal  = @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
let tx_shift_mv  = ($vth_drawn_text - vth_nominal)*1e3
let channel_mv   = $error_text - tx_shift_mv
let room_left_mv = room - abs(channel_mv)
echo "tx_shift_mv = $&tx_shift_mv"
echo "channel_offset_mv = $&channel_mv"
echo "room_left_mv = $&room_left_mv"
.endc
.end
