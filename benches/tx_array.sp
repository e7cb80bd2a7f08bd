tx_array - photodiode charge moved by TX with the array's TX lines
* ----------------------------------------------------------------------------
* tx_array.sp - photodiode charge moved by TX with the array's TX lines
* ----------------------------------------------------------------------------

* The tile sits at the far end of one TX row of a 1024 x 1024 array, and
* every other row pulses with it. Each pixel is lit, and the share of its
* well charge that has left the photodiode just before TX falls is taken
* from the photodiode model's well. The run stops after the transfer.

.param q00=0.12f q01=0.24f q10=0.36f q11=0.50f drst=0 rip=0 rphase=0 t_again=1 t_pdr=1
.csparam t_before=5.97u
.csparam t_end=6.47u
.include $ROOT/benches/models/pixel_phase.sp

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
