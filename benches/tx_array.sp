tx_array - photodiode charge moved by TX with the array's TX lines
* ----------------------------------------------------------------------------
* tx_array.sp - photodiode charge moved by TX with the array's TX lines
* ----------------------------------------------------------------------------

* The tile sits at the far end of one TX row of a 1024 x 1024 array, and
* every other row pulses with it. Each pixel is lit, and the share of its
* well charge that has left the photodiode just before TX falls is taken
* from the photodiode model's well. The run stops after the transfer.

.param q00=0.12f q01=0.24f q10=0.36f q11=0.50f
.param edge=2n
.csparam t_before=5.97u
.csparam t_end=6.47u

* ---------------------------------------------------------------- supplies
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Vclamp  vcl_s   0 1.40
Rclamp  vcl_s   vcl 10
Iibias0 vpix    ibias0 2u
Iibias1 vpix    ibias1 2u

* ---------------------------------------------------------------- line shapes
* photodiode reset 0.02-1.02 us, light 1.2-2.9, FD reset 3.0-3.5, reset
* sample 3.52-5.72, precharge 5.74-5.96, SAMPLE open 5.94-6.50 around the
* transfer (TX 5.98-6.48)
Vs_rst  s_rst  0 PWL(0 0 20n 0 {20n+edge} 1 0.90u 1 {0.90u+edge} 0 3.0u 0 {3.0u+edge} 1 3.5u 1 {3.5u+edge} 0)
Vs_tx   s_tx   0 PWL(0 0 20n 0 {20n+edge} 1 1.02u 1 {1.02u+edge} 0 5.98u 0 {5.98u+edge} 1 6.48u 1 {6.48u+edge} 0)
Vs_dr   s_dr   0 PWL(0 1 3.52u 1 {3.52u+edge} 0 3.72u 0 {3.72u+edge} 1 5.74u 1 {5.74u+edge} 0 5.96u 0 {5.96u+edge} 1)
Vs_sam  s_sam  0 PWL(0 0 3.52u 0 {3.52u+edge} 1 5.94u 1 {5.94u+edge} 0 6.50u 0 {6.50u+edge} 1)
Vs_calb s_calb 0 PWL(0 1 3.52u 1 {3.52u+edge} 0 5.72u 0 {5.72u+edge} 1)

* ---------------------------------------------------------------- line drivers
Brst    rst_d  0 V = v(vpix)*v(s_rst)
Btx     tx_d   0 V = v(vpix)*v(s_tx)
Bdr     dr_d   0 V = v(vpix)*v(s_dr)
Bsam    sam_d  0 V = v(vpix)*v(s_sam)
Bcalb   calb_d 0 V = v(vpix)*v(s_calb)
Rrst    rst_d  rst    1k
Rdr     dr_d   drain  1k
Rsam    sam_d  sample 1k
Rcalb   calb_d calb   1k

.include $ROOT/benches/models/line_drivers.sp
Vpixtx  vpixtx_s 0 {vpix}
Rpixtx  vpixtx_s vpixtx 0.5
Ibtx    vpixtx ibtx 4u
Xtxline tx_d tx vtxh ibtx vpixtx 0 tx_array_line

* ---------------------------------------------------------------- photodiodes
.include $ROOT/benches/models/ppd.sp
.include $ROOT/benches/models/charge_scale.sp
.options abstol=1e-15 chgtol=1e-17
Xpd00 pd00 tx 0 ppd q={q00*qscale} ton=1.2u toff=2.9u
Xpd01 pd01 tx 0 ppd q={q01*qscale} ton=1.2u toff=2.9u
Xpd10 pd10 tx 0 ppd q={q10*qscale} ton=1.2u toff=2.9u
Xpd11 pd11 tx 0 ppd q={q11*qscale} ton=1.2u toff=2.9u

* ---------------------------------------------------------------- tile and column
Xtile pd00 pd01 pd10 pd11 rst tx drain sample calb vcl 0 0 col0 col1 vpix 0 pixel_tile
Xsink0 col0 vref0 vcl ibias0 vpix 0 column_sinks
Xsink1 col1 vref1 vcl ibias1 vpix 0 column_sinks

.control
set num_threads=1
save v(tx) v(vtxh) v(xpd00.well) v(xpd01.well) v(xpd10.well) v(xpd11.well)
tran 5n 6.6u

* ---------------------------------------------------------------- charge moved, %
meas tran well_before_00 find v(xpd00.well) at=$&t_before
meas tran well_before_01 find v(xpd01.well) at=$&t_before
meas tran well_before_10 find v(xpd10.well) at=$&t_before
meas tran well_before_11 find v(xpd11.well) at=$&t_before
meas tran well_end_00    find v(xpd00.well) at=$&t_end
meas tran well_end_01    find v(xpd01.well) at=$&t_end
meas tran well_end_10    find v(xpd10.well) at=$&t_end
meas tran well_end_11    find v(xpd11.well) at=$&t_end
let moved_00_pct = 100*(1 - well_end_00/well_before_00)
let moved_01_pct = 100*(1 - well_end_01/well_before_01)
let moved_10_pct = 100*(1 - well_end_10/well_before_10)
let moved_11_pct = 100*(1 - well_end_11/well_before_11)
let least_0  = 0.5*(moved_00_pct + moved_01_pct) - 0.5*abs(moved_00_pct - moved_01_pct)
let least_1  = 0.5*(moved_10_pct + moved_11_pct) - 0.5*abs(moved_10_pct - moved_11_pct)
let moved_pct = 0.5*(least_0 + least_1) - 0.5*abs(least_0 - least_1)
echo "moved_pct = $&moved_pct"

* ---------------------------------------------------------------- TX at the pixel
meas tran tx_v        find v(tx) at=$&t_end
meas tran vtxh_static find v(vtxh) at=$&t_before
meas tran vtxh_lowest min v(vtxh) from=5.98u to=6.48u
let rail_drop_mv = (vtxh_static - vtxh_lowest)*1e3
echo "rail_drop_mv = $&rail_drop_mv"
.endc
.end
