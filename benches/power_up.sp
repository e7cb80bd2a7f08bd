power_up - supply ramps in each of the six orders, junction and supply currents, VTXH start-up
* ----------------------------------------------------------------------------
* power_up.sp - supply ramps in every order
* ----------------------------------------------------------------------------

* VPIX, VDDA and VCLAMP each ramp from 0 V in 10 us, one after the other.
* Order 1 to 6: PDC, PCD, DPC, DCP, CPD, CDP (P = VPIX, D = VDDA, C = VCLAMP).

* the kit's standard cells and the TX row line, as the other benches have them
.include $ROOT/benches/models/line_drivers.sp

.param order    = 1
.param vclamp   = 1.40
.param t_first  = 2u
.param ramp     = 10u
.param slot_pix = {order < 3 ? 0 : (order == 3 || order == 5) ? 1 : 2}
.param slot_dda = {order == 3 || order == 4 ? 0 : (order == 1 || order == 6) ? 1 : 2}
.param slot_cl  = {order > 4 ? 0 : (order == 2 || order == 4) ? 1 : 2}
.param t_pix    = {t_first + slot_pix*ramp}
.param t_dda    = {t_first + slot_dda*ramp}
.param t_cl     = {t_first + slot_cl*ramp}
.csparam ramp_cs = {ramp}
.csparam t_pix_cs = {t_pix}
.csparam t_dda_cs = {t_dda}
.csparam t_cl_cs  = {t_cl}

* ---------------------------------------------------------------- supplies
* The line drivers and tx_level get their own sources with the same ramps, so
* the three measured supplies carry the tile and the column alone.
Vpix    vpix_s  0 PWL(0 0 {t_pix} 0 {t_pix+ramp} {vpix})
Rpix    vpix_s  vpix 0.5
Vdda    vdda_s  0 PWL(0 0 {t_dda} 0 {t_dda+ramp} {vdd})
Rdda    vdda_s  vdda 0.5
Vclamp  vcl_s   0 PWL(0 0 {t_cl} 0 {t_cl+ramp} {vclamp})
Rclamp  vcl_s   vcl 10
Vdrvp   vdrvp   0 PWL(0 0 {t_pix} 0 {t_pix+ramp} {vpix})
Vdrva   vdrva   0 PWL(0 0 {t_dda} 0 {t_dda+ramp} {vdd})
Vtxp    vtxp_s  0 PWL(0 0 {t_pix} 0 {t_pix+ramp} {vpix})
Rtxp    vtxp_s  vtxp 0.5

* ---------------------------------------------------------------- references and bias currents
* The references are buffered from VDDA and the bias currents need 0.2 V of
* headroom on their own supply, so no source drives the IP while its supply
* is still down.
Bcm     vcm_s   0 V = min(1.25, v(vdda))
Rcm     vcm_s   vcm 100
Bcmsh   vcmsh_s 0 V = min(0.50, v(vdda))
Rcmsh   vcmsh_s vcmsh 100
Brh     vrh_s   0 V = min(1.30, v(vdda))
Rrh     vrh_s   vrh 100
Bsink   vpix    ibsink I = 2u*tanh(max(v(vpix, ibsink), 0)/0.1)
Bsink1  vpix    ibsink1 I = 2u*tanh(max(v(vpix, ibsink1), 0)/0.1)
Bota    vdda    ibota  I = 5u*tanh(max(v(vdda, ibota), 0)/0.1)
Btxl    vtxp    ibtxl  I = 4u*tanh(max(v(vtxp, ibtxl), 0)/0.1)

* ---------------------------------------------------------------- control lines at idle
* kit buffers on the line supplies, inputs tied to their idle level
Xrst    0     0 0 vdrvp vdrvp rst    sky130_fd_sc_hd__buf_4
Xdrain  vdrvp 0 0 vdrvp vdrvp drain  sky130_fd_sc_hd__buf_4
Xsample 0     0 0 vdrvp vdrvp sample sky130_fd_sc_hd__buf_4
Xcalb   vdrvp 0 0 vdrvp vdrvp calb   sky130_fd_sc_hd__buf_4
Xsel0   0     0 0 vdrvp vdrvp sel0   sky130_fd_sc_hd__buf_4
Xsel1   0     0 0 vdrvp vdrvp sel1   sky130_fd_sc_hd__buf_4
Xaz     0     0 0 vdrva vdrva az     sky130_fd_sc_hd__buf_4
Xincol  0     0 0 vdrva vdrva incol  sky130_fd_sc_hd__buf_4
Xinref  0     0 0 vdrva vdrva inref  sky130_fd_sc_hd__buf_4
Xsht    0     0 0 vdrva vdrva sht    sky130_fd_sc_hd__buf_4
Xshb    0     0 0 vdrva vdrva shb    sky130_fd_sc_hd__buf_4
Xshh    vdrva 0 0 vdrva vdrva shh    sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- TX level and row
* tx_level, one row driver and its row line, with the other 1023 rows' gate
* current drawn from VTXH
Xtx     0     tx vtxh ibtxl vtxp 0 tx_line

* ---------------------------------------------------------------- photodiodes, dark
.include $ROOT/benches/models/ppd.sp
Xpd00 pd00 tx 0 ppd q=0
Xpd01 pd01 tx 0 ppd q=0
Xpd10 pd10 tx 0 ppd q=0
Xpd11 pd11 tx 0 ppd q=0

* ---------------------------------------------------------------- pixel tile and column sinks
Xtile pd00 pd01 pd10 pd11 rst tx drain sample calb vcl sel0 sel1 col0 col1 vpix 0 pixel_tile
Xsink0 col0 vref vcl ibsink vpix 0 column_sinks
Xsink1 col1 vref1 vcl ibsink1 vpix 0 column_sinks
Ccol0 col0 0 1.5p
Ccol1 col1 0 1.5p

* ---------------------------------------------------------------- column amplifier and sample-and-hold
.include $ROOT/cells/column_amp.sp
Xamp0 col0 vref vcm az incol inref aout0 ibota vdda 0 column_amp
Xsh0  aout0 shout0 vcmsh vrh sht shb shh vdda 0 column_sh
Cadc0 shout0 0 50f

.control
set num_threads=1

set devices = ( xmtx.msky130_fd_pr__nfet_01v8 xmrst.msky130_fd_pr__nfet_01v8_lvt xmsf1.msky130_fd_pr__nfet_01v8_lvt xmsam.msky130_fd_pr__nfet_01v8_lvt xmcl.msky130_fd_pr__pfet_01v8 xmsf2.msky130_fd_pr__nfet_01v8_lvt xmsel.msky130_fd_pr__nfet_01v8_lvt )

let junction_worst = -1
let vpix_overshoot  = -1
let vpix_returned_worst = -1
let vdda_returned_worst = -1
let cl_returned_worst   = -1
let vdda_overshoot  = -1
let cl_overshoot    = -1
let vtxh_settle_worst    = -1
let vtxh_excursion_worst = -1

foreach number 1 2 3 4 5 6
  alterparam order = $number
  reset

  * Saves go after the reset, which drops them. An unsaved @ name still
  * reads the device's last value, so each length is checked as well.
  save i(vpix) i(vdda) i(vclamp) v(vtxh)
  foreach pixel x00 x01 x10 x11
    foreach device $devices
      save @m.xtile.{$pixel}.{$device}[ibd] @m.xtile.{$pixel}.{$device}[ibs]
    end
  end
  tran 10n 40u 0 50n

  let pix_start = t_pix_cs*1e6
  let dda_start = t_dda_cs*1e6
  let cl_start  = t_cl_cs*1e6
  echo "order $number ramps start, us: VPIX $&pix_start, VDDA $&dda_start, VCLAMP $&cl_start"

  * largest forward junction current, forward positive for either type
  let junction = -1
  foreach pixel x00 x01 x10 x11
    foreach device $devices
      foreach side ibd ibs
        let samples = length(@m.xtile.{$pixel}.{$device}[$side])
        if samples < length(time)
          echo "Error: {$pixel}.{$device} $side was not saved"
          quit 1
        end
        let peak = vecmax(@m.xtile.{$pixel}.{$device}[$side])
        if peak > junction
          let junction = peak
          set junction_at = "{$pixel}.{$device} $side"
        end
      end
    end
  end
  let junction_pa = junction*1e12
  echo "junction_pa_order$number = $&junction_pa"
  echo "order $number largest junction current in $junction_at"
  if junction_pa > junction_worst
    let junction_worst = junction_pa
  end

  * Each supply is judged only while it stands still (at 0 V before its ramp,
  * and from 2 us after its ramp ends), so its own charging current is left
  * out. The rest of the run is filled with -1 A, which never wins.
  let pix_flat = (time lt t_pix_cs) + (time gt t_pix_cs + ramp_cs + 2u)
  let dda_flat = (time lt t_dda_cs) + (time gt t_dda_cs + ramp_cs + 2u)
  let cl_flat  = (time lt t_cl_cs)  + (time gt t_cl_cs  + ramp_cs + 2u)
  let last     = length(time) - 1

  * current returned into each supply
  let vpix_returned = vecmax(i(vpix)*pix_flat - (1 - pix_flat))*1e6
  let vdda_returned = vecmax(i(vdda)*dda_flat - (1 - dda_flat))*1e6
  let cl_returned   = vecmax(i(vclamp)*cl_flat - (1 - cl_flat))*1e6
  echo "order $number returned into the supplies, uA: VPIX $&vpix_returned, VDDA $&vdda_returned, VCLAMP $&cl_returned"

  * current drawn above the settled level at the end of the run
  let vpix_drawn = vecmax((i(vpix)[last] - i(vpix))*pix_flat - (1 - pix_flat))*1e6
  let vdda_drawn = vecmax((i(vdda)[last] - i(vdda))*dda_flat - (1 - dda_flat))*1e6
  let cl_drawn   = vecmax((i(vclamp)[last] - i(vclamp))*cl_flat - (1 - cl_flat))*1e6
  echo "order $number drawn above settled, uA: VPIX $&vpix_drawn, VDDA $&vdda_drawn, VCLAMP $&cl_drawn"

  * peak drawn during each supply's own ramp, charging included
  let vpix_ramp = vecmax(-i(vpix)*(1 - pix_flat))*1e6
  let vdda_ramp = vecmax(-i(vdda)*(1 - dda_flat))*1e6
  let cl_ramp   = vecmax(-i(vclamp)*(1 - cl_flat))*1e6
  echo "order $number peak during own ramp, uA: VPIX $&vpix_ramp, VDDA $&vdda_ramp, VCLAMP $&cl_ramp"

  * settled currents, all three supplies up
  let vpix_settled = -i(vpix)[last]*1e6
  let vdda_settled = -i(vdda)[last]*1e6
  let cl_settled   = -i(vclamp)[last]*1e6
  echo "order $number settled, uA: VPIX $&vpix_settled, VDDA $&vdda_settled, VCLAMP $&cl_settled"

  * VTXH start-up, from the end of VPIX's ramp to the last time VTXH is
  * outside 1% of its level, and its highest point above that level
  let vtxh_level     = v(vtxh)[last]
  let vtxh_outside   = abs(v(vtxh) - vtxh_level) gt 0.01*vtxh_level
  let vtxh_settle    = (vecmax(time*vtxh_outside) - t_pix_cs - ramp_cs)*1e6
  let vtxh_excursion = (vecmax(v(vtxh)) - vtxh_level)*1e3
  echo "order $number VTXH: $&vtxh_level V, within 1% $&vtxh_settle us after the VPIX ramp, $&vtxh_excursion mV above"

  if vpix_returned > vpix_returned_worst
    let vpix_returned_worst = vpix_returned
  end
  if vdda_returned > vdda_returned_worst
    let vdda_returned_worst = vdda_returned
  end
  if cl_returned > cl_returned_worst
    let cl_returned_worst = cl_returned
  end
  if vpix_drawn > vpix_overshoot
    let vpix_overshoot = vpix_drawn
  end
  if vdda_drawn > vdda_overshoot
    let vdda_overshoot = vdda_drawn
  end
  if cl_drawn > cl_overshoot
    let cl_overshoot = cl_drawn
  end
  if vtxh_settle > vtxh_settle_worst
    let vtxh_settle_worst = vtxh_settle
  end
  if vtxh_excursion > vtxh_excursion_worst
    let vtxh_excursion_worst = vtxh_excursion
  end
end

echo "junction_pa_worst = $&junction_worst"
echo "vpix_overshoot_ua_worst = $&vpix_overshoot"
echo "vdda_overshoot_ua_worst = $&vdda_overshoot"
echo "vclamp_overshoot_ua_worst = $&cl_overshoot"
echo "vpix_returned_ua_worst = $&vpix_returned_worst"
echo "vdda_returned_ua_worst = $&vdda_returned_worst"
echo "vclamp_returned_ua_worst = $&cl_returned_worst"
echo "vtxh_settle_us_worst = $&vtxh_settle_worst"
echo "vtxh_excursion_mv_worst = $&vtxh_excursion_worst"
.endc
.end
