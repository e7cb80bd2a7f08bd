* ----------------------------------------------------------------------------
* pixel_phase.sp - tile, sinks and one global phase with two row reads
* ----------------------------------------------------------------------------

* Each deck sets q00 q01 q10 q11 (charge per pixel, before the scale of
* charge_scale.sp), drst (RST rail above VPIX), rip and rphase (VPIX
* ripple), t_again (start of a second read of row 0) and t_pdr (start of a
* photodiode reset during the hold) before including this file. A time of
* 1 s keeps that event out of the run.

* ---------------------------------------------------------------- timing, us
* photodiode reset 0.02-1.02 (RST falls at 0.90, TX at 1.02, DRAIN high),
* light 1.2-2.9, FD reset 3.0-3.5, reset sample 3.52-5.72 with DRAIN low to
* 3.72, precharge with DRAIN low 5.74-5.96, SAMPLE open 5.94-6.50 around
* the transfer (TX 5.98-6.48), signal sample to 7.54, row 0 read 7.66-11.54,
* row 1 read 11.66-15.54
.param edge=2n
.csparam t_fdr=5.70u
.csparam t_sig=7.52u
.csparam t_row0=11.46u
.csparam t_row1=15.46u
.csparam t_stop=15.66u

* ---------------------------------------------------------------- supplies
Vpix    vpix_s  0 SIN({vpix} {rip} 1meg 0 0 {rphase})
Rpix    vpix_s  vpix 0.5
Vclamp  vcl_s   0 1.40
Rclamp  vcl_s   vcl 10
Vdda    vdda_s  0 {vdd}
Rdda    vdda_s  vdda 0.5
Vcm     vcm_s   0 1.25
Rcm     vcm_s   vcm 100
Iota0   vdda    ibota0 5u
Iota1   vdda    ibota1 5u
Vrstr   rstrail 0 {vpix+drst}
Iibias0 vpix    ibias0 2u
Iibias1 vpix    ibias1 2u

* ---------------------------------------------------------------- line shapes
* The photodiode reset ends as the transfer does, TX falling with DRAIN high
* and SAMPLE open, so the TX channel charge left on PD is the same before and
* after the transfer and FD keeps its charge between the two samples.
Vs_rst  s_rst  0 PWL(0 0 20n 0 {20n+edge} 1 0.90u 1 {0.90u+edge} 0 3.0u 0 {3.0u+edge} 1 3.5u 1 {3.5u+edge} 0
+                       {t_pdr} 0 {t_pdr+edge} 1 {t_pdr+0.88u} 1 {t_pdr+0.88u+edge} 0)
Vs_tx   s_tx   0 PWL(0 0 20n 0 {20n+edge} 1 1.02u 1 {1.02u+edge} 0 5.98u 0 {5.98u+edge} 1 6.48u 1 {6.48u+edge} 0
+                       {t_pdr} 0 {t_pdr+edge} 1 {t_pdr+1u} 1 {t_pdr+1u+edge} 0)
Vs_dr   s_dr   0 PWL(0 1 3.52u 1 {3.52u+edge} 0 3.72u 0 {3.72u+edge} 1 5.74u 1 {5.74u+edge} 0 5.96u 0 {5.96u+edge} 1)
Vs_sam  s_sam  0 PWL(0 0 3.52u 0 {3.52u+edge} 1 5.94u 1 {5.94u+edge} 0 6.50u 0 {6.50u+edge} 1 7.54u 1 {7.54u+edge} 0)
Vs_calb s_calb 0 PWL(0 1 3.52u 1 {3.52u+edge} 0 5.72u 0 {5.72u+edge} 1)
Vs_sel0 s_sel0 0 PWL(0 0 7.66u 0 {7.66u+edge} 1 11.54u 1 {11.54u+edge} 0
+                       {t_again} 0 {t_again+edge} 1 {t_again+3.88u} 1 {t_again+3.88u+edge} 0)
Vs_sel1 s_sel1 0 PWL(0 0 11.66u 0 {11.66u+edge} 1 15.54u 1 {15.54u+edge} 0)

* ---------------------------------------------------------------- line drivers
* Drivers swing from VSS to their rail (VPIX, ripple included) behind 1 kohm,
* TX through its row driver.
Brst    rst_d  0 V = v(rstrail)*v(s_rst)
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

* TX through tx_level and one row driver on an array row, which have their
* own VPIX source with the same ripple
.include $ROOT/benches/models/line_drivers.sp
Vpixtx  vpixtx_s 0 SIN({vpix} {rip} 1meg 0 0 {rphase})
Rpixtx  vpixtx_s vpixtx 0.5
Ibtx    vpixtx ibtx 4u
Xtxline tx_d tx vtxh ibtx vpixtx 0 tx_line

* ---------------------------------------------------------------- photodiodes
* The model moves its charge as currents of a few picoamperes, near the
* default abstol, so the tolerances are tightened for FD's charge.
.include $ROOT/benches/models/ppd.sp
.include $ROOT/benches/models/charge_scale.sp
.options abstol=1e-15 chgtol=1e-17
Xpd00 pd00 tx 0 ppd q={q00*qscale} ton=1.2u toff=2.9u
Xpd01 pd01 tx 0 ppd q={q01*qscale} ton=1.2u toff=2.9u
Xpd10 pd10 tx 0 ppd q={q10*qscale} ton=1.2u toff=2.9u
Xpd11 pd11 tx 0 ppd q={q11*qscale} ton=1.2u toff=2.9u

* ---------------------------------------------------------------- tile and column
Xtile pd00 pd01 pd10 pd11 rst tx drain sample calb vcl sel0 sel1 col0 col1 vpix 0 pixel_tile
Xsink0 col0 vref0 vcl ibias0 vpix 0 column_sinks
Xsink1 col1 vref1 vcl ibias1 vpix 0 column_sinks

* array column line, and the amplifiers held in their sampling phase
.include $ROOT/cells/column_amp.sp
Ccol0 col0 0 1.5p
Ccol1 col1 0 1.5p
Xamp0 col0 vref0 vcm vdda vdda 0 aout0 ibota0 vdda 0 column_amp
Xamp1 col1 vref1 vcm vdda vdda 0 aout1 ibota1 vdda 0 column_amp
