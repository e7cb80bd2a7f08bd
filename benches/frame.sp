frame - whole readout chain over three frames
* ----------------------------------------------------------------------------
* frame.sp - whole readout chain over three frames
* ----------------------------------------------------------------------------

* A start-up frame and a dark frame, then a lit frame whose photodiode reset
* and exposure run under the dark frame's read. The sequencer is set to two
* row slots of exposure. The four pixels get 25, 50, 75 and 95% of the 200 mV
* design swing. Light falls between 29.0 and 36.0 us, inside the lit frame's
* exposure (TX falls at 28.43 us and rises for the transfer at 36.44 us) and
* clear of the dark frame's (14.79 to 22.80 us). Each column has its own
* slice: sink, VREF replica, amplifier and S/H.

.param q25=0.096f q50=0.192f q75=0.288f q95=0.365f

* ---------------------------------------------------------------- supplies
Vdda    vdda_s  0 {vdd}
Rdda    vdda_s  vdda 0.5
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Vdrvp   vdrvp   0 {vpix}
Vdrva   vdrva   0 {vdd}
Vclamp  vcl_s   0 1.40
Rclamp  vcl_s   vcl 10
Vcm     vcm_s   0 1.25
Rcm     vcm_s   vcm 100
Vcmsh   vcmsh_s 0 0.50
Rcmsh   vcmsh_s vcmsh 100
Vrh     vrh_s   0 1.30
Rrh     vrh_s   vrh 100

* bench bias currents, drawn from the analog supplies
Isink0  vpix  ibsink0 2u
Isink1  vpix  ibsink1 2u
Iota0   vdda  ibota0 5u
Iota1   vdda  ibota1 5u

* ---------------------------------------------------------------- sequencer and drivers
.include $ROOT/benches/models/sequencer_cosim.sp
Vpixtx  vpixtx  0 {vpix}
Ibtx    vpixtx  ibtx 4u
Xseq rst tx drain sample calb sel0 sel1 az incol inref sht shb shh done vdrvp vdrva vtxh ibtx vpixtx 0
+    sequencer_lines

* ---------------------------------------------------------------- photodiodes
.include $ROOT/benches/models/ppd.sp
.include $ROOT/benches/models/charge_scale.sp
Xpd00 pd00 tx 0 ppd q={q25*qscale} ton=29.0u toff=36.0u
Xpd01 pd01 tx 0 ppd q={q50*qscale} ton=29.0u toff=36.0u
Xpd10 pd10 tx 0 ppd q={q75*qscale} ton=29.0u toff=36.0u
Xpd11 pd11 tx 0 ppd q={q95*qscale} ton=29.0u toff=36.0u

* ---------------------------------------------------------------- pixel tile, one column slice per column
Xtile pd00 pd01 pd10 pd11 rst tx drain sample calb vcl sel0 sel1 col0 col1 vpix 0 pixel_tile
Xsink0 col0 vref0 vcl ibsink0 vpix 0 column_sinks
Xsink1 col1 vref1 vcl ibsink1 vpix 0 column_sinks
Ccol0 col0 0 1.5p
Ccol1 col1 0 1.5p

* ---------------------------------------------------------------- column amplifiers and sample-and-holds
.include $ROOT/cells/column_amp.sp
Xamp0 col0 vref0 vcm az incol inref aout0 ibota0 vdda 0 column_amp
Xamp1 col1 vref1 vcm az incol inref aout1 ibota1 vdda 0 column_amp
Xsh0  aout0 shout0 vcmsh vrh sht shb shh vdda 0 column_sh
Xsh1  aout1 shout1 vcmsh vrh sht shb shh vdda 0 column_sh

* next stage, a converter input
Cadc0 shout0 0 50f
Cadc1 shout1 0 50f

* The photodiode model moves its charge as currents of a few picoamperes,
* near the default abstol, which left FD's charge off by up to 0.1 fC.
.options abstol=1e-15 chgtol=1e-17

.control
* The Icarus shim cannot step back in time, so the step is kept at 1 ns
* to avoid rejected analog steps across the sequencer edges.
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5n 46.4u 0 1n

* analog power over the lit frame
meas tran idda_avg avg i(Vdda) from=33.45u to=45.95u
meas tran ipix_avg avg i(Vpix) from=33.45u to=45.95u
let column_power = -(1.0*idda_avg*v(vdda_s)[0] + ipix_avg*v(vpix_s)[0]) / 2 * 1e6
echo "column_power_uw = $&column_power"

wrdata frame.data v(rst) v(tx) v(drain) v(calb) v(sample) v(sel0) v(sel1) v(az) v(incol) v(inref) v(sht) v(shb) v(shh) v(vref0) v(vref1) v(col0) v(col1) v(aout0) v(aout1) v(shout0) v(shout1) v(xtile.x00.fd) v(xtile.x01.fd) v(xtile.x10.fd) v(xtile.x11.fd) v(xtile.x00.y) v(xtile.x01.y) v(xtile.x10.y) v(xtile.x11.y)
.endc
.end
