pedestal - dark pedestal at exposures of 0, 1 and 2 row slots
* ----------------------------------------------------------------------------
* pedestal.sp - dark pedestal against the exposure setting
* ----------------------------------------------------------------------------

* The sequencer's photodiode release, global phase and first two row reads,
* on its 20 ns ticks, with the exposure (TX falling at the release to TX
* rising at the transfer) set to the shortest the sequencer gives (2.88 us,
* a setting of 0) and to one and two 4 us row slots. Pixels 00 and 01 stay
* dark and pixel 10 is lit, so that A2 comes from the two reads of column 0.
* The pedestal is (COL - VREF)/A2 when AZ opens, as in the frame bench.

.param t_exp=2.88u edge=2n q_lit=0.20f
.param t_rel={1.04u} t_g={t_rel + t_exp - 2.84u} t_row0={t_g + 4.54u}
.csparam t_az0={t_row0 + 2.06u}
.csparam t_az1={t_row0 + 6.06u}
.csparam t_stop={t_row0 + 6.2u}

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
* photodiode reset, then the release: RST falls, DRAIN low, TX falls, DRAIN high
Vs_rst  s_rst  0 PWL(0 0 20n 0 {20n+edge} 1 1.00u 1 {1.00u+edge} 0
+                       {t_g} 0 {t_g+edge} 1 {t_g+0.5u} 1 {t_g+0.5u+edge} 0)
Vs_tx   s_tx   0 PWL(0 0 20n 0 {20n+edge} 1 {t_rel} 1 {t_rel+edge} 0
+                       {t_g+2.84u} 0 {t_g+2.84u+edge} 1 {t_g+3.34u} 1 {t_g+3.34u+edge} 0)
Vs_dr   s_dr   0 PWL(0 1 1.02u 1 {1.02u+edge} 0 1.06u 0 {1.06u+edge} 1
+                       {t_g+0.52u} 1 {t_g+0.52u+edge} 0 {t_g+0.72u} 0 {t_g+0.72u+edge} 1
+                       {t_g+2.74u} 1 {t_g+2.74u+edge} 0 {t_g+3.44u} 0 {t_g+3.44u+edge} 1)
Vs_sam  s_sam  0 PWL(0 0 {t_g+0.52u} 0 {t_g+0.52u+edge} 1 {t_g+4.48u} 1 {t_g+4.48u+edge} 0)
Vs_calb s_calb 0 PWL(0 1 {t_g+0.52u} 1 {t_g+0.52u+edge} 0 {t_g+2.72u} 0 {t_g+2.72u+edge} 1)
Vs_sel0 s_sel0 0 PWL(0 0 {t_row0+0.06u} 0 {t_row0+0.06u+edge} 1 {t_row0+3.94u} 1 {t_row0+3.94u+edge} 0)
Vs_sel1 s_sel1 0 PWL(0 0 {t_row0+4.06u} 0 {t_row0+4.06u+edge} 1 {t_row0+7.94u} 1 {t_row0+7.94u+edge} 0)

* ---------------------------------------------------------------- line drivers
* from VSS to VPIX behind 1 kohm
Brst    rst_d  0 V = v(vpix)*v(s_rst)
Btx     tx_d   0 V = v(vpix)*v(s_tx)
Bdr     dr_d   0 V = v(vpix)*v(s_dr)
Bsam    sam_d  0 V = v(vpix)*v(s_sam)
Bcalb   calb_d 0 V = v(vpix)*v(s_calb)
Bsel0   sel0_d 0 V = v(vpix)*v(s_sel0)
Bsel1   sel1_d 0 V = v(vpix)*v(s_sel1)
Rrst    rst_d  rst    1k
Rtx     tx_d   tx     1k
Rdr     dr_d   drain  1k
Rsam    sam_d  sample 1k
Rcalb   calb_d calb   1k
Rsel0   sel0_d sel0   1k
Rsel1   sel1_d sel1   1k

* ---------------------------------------------------------------- photodiodes
* Light falls inside the shortest exposure.
.include $ROOT/benches/models/ppd.sp
.options abstol=1e-15 chgtol=1e-17
Xpd00 pd00 tx 0 ppd q=0 ton=1.3u toff=3.6u
Xpd01 pd01 tx 0 ppd q=0 ton=1.3u toff=3.6u
Xpd10 pd10 tx 0 ppd q={q_lit} ton=1.3u toff=3.6u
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

.control
set num_threads=1
save v(col0) v(col1) v(vref0) v(vref1) v(xtile.x00.y) v(xtile.x10.y) v(xtile.x01.y)

foreach exposure 2.88u 4u 8u
  alterparam t_exp = $exposure
  reset
  tran 5n $&t_stop

  meas tran col_dark   find v(col0) at=$&t_az0
  meas tran col_lit    find v(col0) at=$&t_az1
  meas tran col_dark1  find v(col1) at=$&t_az0
  meas tran ref0       find v(vref0) at=$&t_az0
  meas tran ref1       find v(vref1) at=$&t_az0
  meas tran y_dark     find v(xtile.x00.y) at=$&t_az0
  meas tran y_lit      find v(xtile.x10.y) at=$&t_az1
  let follower = (col_dark - col_lit)/(y_dark - y_lit)
  let pedestal_mv = 1000*(col_dark - ref0)/follower
  print pedestal_mv
  let pedestal_mv = 1000*(col_dark1 - ref1)/follower
  print pedestal_mv
  echo "exposure_us = $exposure"
end
.endc
.end
