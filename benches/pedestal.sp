pedestal - dark pedestal and gain against the exposure setting
* ----------------------------------------------------------------------------
* pedestal.sp - dark pedestal and gain against the exposure setting
* ----------------------------------------------------------------------------

* The sequencer's photodiode release, global phase and first two row reads,
* on its 20 ns ticks, at settings of 0, 1, 2, 256 and 65535 row slots. The
* exposure runs from TX falling at the release to TX rising at the transfer,
* N x 4 us at setting N and 3.00 us at setting 0. Pixels 00 and 01 stay dark
* and pixel 10 is lit, so that A2 and the chain gain come from the two reads
* of column 0. The pedestal is (COL - VREF)/A2 when AZ opens, as in the
* frame bench, and the gain is taken over the FD volts that light adds, as
* in the gain bench.

.param t_exp=3.00u edge=2n q_lit=0.20f
.param t_rel=1.04u t_g={t_rel + t_exp - 2.98u} t_row0={t_g + 4.60u}
.param t_free={t_g - 10n} t_fdr={t_g + 0.51u} t_rsam={t_g + 2.70u} t_ssam={t_g + 4.52u}
.param t_az0={t_row0 + 2.06u} t_az1={t_row0 + 6.06u}
.csparam t_stop={t_row0 + 7.5u}

* ---------------------------------------------------------------- supplies
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Vclamp  vcl_s   0 1.40
Rclamp  vcl_s   vcl 10
Vdda    vdda_s  0 {vdd}
Rdda    vdda_s  vdda 0.5
Vcm     vcm_s   0 1.25
Rcm     vcm_s   vcm 100
Iota0   vdda    ibota0 5u
Iota1   vdda    ibota1 5u
Isink0  vpix    ibias0 2u
Isink1  vpix    ibias1 2u

* ---------------------------------------------------------------- line shapes
* photodiode reset, released by RST falling and TX two ticks later
Vs_rst  s_rst  0 PWL(0 0 20n 0 {20n+edge} 1 1.00u 1 {1.00u+edge} 0
+                       {t_g} 0 {t_g+edge} 1 {t_g+0.50u} 1 {t_g+0.50u+edge} 0)
Vs_tx   s_tx   0 PWL(0 0 20n 0 {20n+edge} 1 {t_rel} 1 {t_rel+edge} 0
+                       {t_g+2.98u} 0 {t_g+2.98u+edge} 1 {t_g+3.48u} 1 {t_g+3.48u+edge} 0)
Vs_dr   s_dr   0 PWL(0 1 {t_g+0.52u} 1 {t_g+0.52u+edge} 0 {t_g+0.72u} 0 {t_g+0.72u+edge} 1
+                       {t_g+2.74u} 1 {t_g+2.74u+edge} 0 {t_g+2.96u} 0 {t_g+2.96u+edge} 1)
Vs_sam  s_sam  0 PWL(0 0 {t_g+0.52u} 0 {t_g+0.52u+edge} 1 {t_g+2.94u} 1 {t_g+2.94u+edge} 0
+                       {t_g+3.50u} 0 {t_g+3.50u+edge} 1 {t_g+4.54u} 1 {t_g+4.54u+edge} 0)
Vs_calb s_calb 0 PWL(0 1 {t_g+0.52u} 1 {t_g+0.52u+edge} 0 {t_g+2.72u} 0 {t_g+2.72u+edge} 1)
Vs_sel0 s_sel0 0 PWL(0 0 {t_row0+0.06u} 0 {t_row0+0.06u+edge} 1 {t_row0+3.94u} 1 {t_row0+3.94u+edge} 0)
Vs_sel1 s_sel1 0 PWL(0 0 {t_row0+4.06u} 0 {t_row0+4.06u+edge} 1 {t_row0+7.94u} 1 {t_row0+7.94u+edge} 0)

* read instants, one step each
* At 262 ms a time substituted into a measure keeps too few digits, so each
* read is taken where this staircase crosses its next half step.
Vread   read   0 PWL(0 0 1.045u 0 {1.045u+1n} 1 {t_free} 1 {t_free+1n} 2 {t_fdr} 2 {t_fdr+1n} 3
+                       {t_rsam} 3 {t_rsam+1n} 4 {t_ssam} 4 {t_ssam+1n} 5 {t_az0} 5 {t_az0+1n} 6
+                       {t_az1} 6 {t_az1+1n} 7)

* ---------------------------------------------------------------- line drivers
* from VSS to VPIX behind 1 kohm, TX through its row driver
Brst    rst_d  0 V = v(vpix)*v(s_rst)
Btx     tx_d   0 V = v(vpix)*v(s_tx)
Bdr     dr_d   0 V = v(vpix)*v(s_dr)
Bsam    sam_d  0 V = v(vpix)*v(s_sam)
Bcalb   calb_d 0 V = v(vpix)*v(s_calb)
Bsel0   sel0_d 0 V = v(vpix)*v(s_sel0)
Bsel1   sel1_d 0 V = v(vpix)*v(s_sel1)
Rrst    rst_d  rst    1k
Rdr     dr_d   drain  1k
Rsam    sam_d  sample 1k
Rcalb   calb_d calb   1k
Rsel0   sel0_d sel0   1k
Rsel1   sel1_d sel1   1k

.include $ROOT/benches/models/line_drivers.sp
Vpixtx  vpixtx  0 {vpix}
Ibtx    vpixtx  ibtx 4u
Xtxline tx_d tx vtxh ibtx vpixtx 0 tx_line

* ---------------------------------------------------------------- photodiodes
* Light falls inside the shortest exposure.
.include $ROOT/benches/models/ppd.sp
.include $ROOT/benches/models/charge_scale.sp
Xpd00 pd00 tx 0 ppd q=0 ton=1.3u toff=3.6u
Xpd01 pd01 tx 0 ppd q=0 ton=1.3u toff=3.6u
Xpd10 pd10 tx 0 ppd q={q_lit*qscale} ton=1.3u toff=3.6u
Xpd11 pd11 tx 0 ppd q=0 ton=1.3u toff=3.6u

* ---------------------------------------------------------------- tile and column slices
Xtile pd00 pd01 pd10 pd11 rst tx drain sample calb vcl sel0 sel1 col0 col1 vpix 0 pixel_tile
Xsink0 col0 vref0 vcl ibias0 vpix 0 column_sinks
Xsink1 col1 vref1 vcl ibias1 vpix 0 column_sinks
Ccol0 col0 0 1.5p
Ccol1 col1 0 1.5p

* amplifiers held in their sampling phase
.include $ROOT/cells/column_amp.sp
Xamp0 col0 vref0 vcm vdda vdda 0 aout0 ibota0 vdda 0 column_amp
Xamp1 col1 vref1 vcm vdda vdda 0 aout1 ibota1 vdda 0 column_amp

* ---------------------------------------------------------------- tolerances
* The default gmin of 1 pS across FD's two junctions drains 2.6 pA at 1.3 V,
* and in this bench at typical it pulled FD down by 0.46 V in 1 ms. The
* junctions' own leakage at 1.3 V is 1.3 fA at typical and 0.6 pA at
* fast_hot, so gmin is set far below both. The photodiode model moves charge
* as picoampere currents, and the default reltol moved the gain by 0.24%.
.options abstol=1e-15 chgtol=1e-17 reltol=1e-4 gmin=1e-18

.control
set num_threads=1
save v(col0) v(col1) v(vref0) v(vref1) v(xtile.x00.y) v(xtile.x10.y) v(xtile.x00.fd) v(xtile.x10.fd) v(read)

* The long exposures need a TMAX of 10 us. The first pass runs the shortest
* exposure without it, and the second with it, so that its effect is shown.
set pass = 0
foreach setting 0 0 1 2 256 65535
  let exposure = 4u*$setting
  if exposure < 3.00u
    let exposure = 3.00u
  end
  alterparam t_exp = $&exposure
  reset
  if $pass = 0
    tran 5n $&t_stop
  else
    tran 5n $&t_stop 0 10u
  end

  * ---------------------------------------------------------------- reads
  meas tran fd_release  find v(xtile.x00.fd) when v(read)=0.5
  meas tran fd_free     find v(xtile.x00.fd) when v(read)=1.5
  meas tran fd_reset    find v(xtile.x00.fd) when v(read)=2.5
  meas tran fd_dark_rst find v(xtile.x00.fd) when v(read)=3.5
  meas tran fd_lit_rst  find v(xtile.x10.fd) when v(read)=3.5
  meas tran fd_dark_sig find v(xtile.x00.fd) when v(read)=4.5
  meas tran fd_lit_sig  find v(xtile.x10.fd) when v(read)=4.5
  meas tran col_dark    find v(col0) when v(read)=5.5
  meas tran col_dark1   find v(col1) when v(read)=5.5
  meas tran ref0        find v(vref0) when v(read)=5.5
  meas tran ref1        find v(vref1) when v(read)=5.5
  meas tran y_dark      find v(xtile.x00.y) when v(read)=5.5
  meas tran col_lit     find v(col0) when v(read)=6.5
  meas tran y_lit       find v(xtile.x10.y) when v(read)=6.5

  * ---------------------------------------------------------------- figures
  let follower   = (col_dark - col_lit)/(y_dark - y_lit)
  let pedestal00 = 1000*(col_dark - ref0)/follower
  let pedestal01 = 1000*(col_dark1 - ref1)/follower
  let gain       = (col_dark - col_lit)/((fd_lit_rst - fd_lit_sig) - (fd_dark_rst - fd_dark_sig))
  let fd_reset_v = fd_reset
  let drift_mv   = 1000*(fd_free - fd_release)
  let dark_fd_mv = 1000*(fd_dark_sig - fd_dark_rst)

  if $pass = 0
    set check_pedestal = "$&pedestal00"
    set check_gain = "$&gain"
    set check_fd = "$&fd_reset"
  end
  if $pass = 1
    let tmax_pedestal_mv = pedestal00 - $check_pedestal
    let tmax_gain_pct    = 100*(gain/$check_gain - 1)
    let tmax_fd_mv       = 1000*(fd_reset - $check_fd)
    print tmax_pedestal_mv tmax_gain_pct tmax_fd_mv
    set shortest_gain = "$&gain"
  end
  if $pass > 1
    let gain_change_pct = 100*(gain/$shortest_gain - 1)
    print gain_change_pct
  end
  if $pass > 0
    let pedestal_mv = pedestal00
    print pedestal_mv
    let pedestal_mv = pedestal01
    print pedestal_mv
    print fd_reset_v gain drift_mv dark_fd_mv
    echo "setting = $setting"
  end

  let next = $pass + 1
  set pass = "$&next"
end
.endc
.end
