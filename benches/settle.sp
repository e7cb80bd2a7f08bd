settle - column amplifier settling after a 0.8 V output step
* ----------------------------------------------------------------------------
* settle.sp - column amplifier settling after a 0.8 V step
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/column_amp.sp

.param vref_level = 0.60
.param vsignal    = 0.20
.param tedge      = 0.5u
.param taz        = 2.0u
.param tincol     = 2.02u
.param tinref     = 2.04u
.csparam vhalf    = {vdd/2}

* ---------------------------------------------------------------- supplies
Vdda    vdda_amp  0         {vdd}
Vddsh   vdda_sh   0         {vdd}
Vddlog  vdda_log  0         {vdd}
Ibias   vdda_amp  ibias     5u

* ---------------------------------------------------------------- references
Vref    vref_src  0         {vref_level}
Rref    vref_src  vref      10k
Cref    vref      0         2p
Vcm     vcm_src   0         1.25
Rcm     vcm_src   vcm       10k
Ccm     vcm       0         2p
Vcmsh   vcmsh_src 0         0.50
Rcmsh   vcmsh_src vcmsh     1k
Ccmsh   vcmsh     0         2p
Vrh     vrh_src   0         1.30
Rrh     vrh_src   vrh       1k
Crh     vrh       0         2p

* ---------------------------------------------------------------- column line
* pixel output impedance and the array's line capacitance
Vpix    col_src   0         PWL(0 {vref_level} {tedge} {vref_level} {tedge+20n} {vref_level-vsignal})
Rpix    col_src   col       20k
Ccol    col       0         1.5p

* ---------------------------------------------------------------- switch drive
* sequencer outputs into kit buffers on VDDA
Vaz     az_src    0         PWL(0 {vdd} {taz} {vdd} {taz+1n} 0)
Raz     az_src    az_in     1k
Vincol  incol_src 0         PWL(0 {vdd} {tincol} {vdd} {tincol+1n} 0)
Rincol  incol_src incol_in  1k
Vinref  inref_src 0         PWL(0 0 {tinref} 0 {tinref+1n} {vdd})
Rinref  inref_src inref_in  1k
Xbaz    az_in  0 0 vdda_log vdda_log az  sky130_fd_sc_hd__buf_2
Xbincol incol_in 0 0 vdda_log vdda_log incol sky130_fd_sc_hd__buf_2
Xbinref inref_in 0 0 vdda_log vdda_log inref sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- amplifier and load
* S/H held in track (SHT and SHB closed, SHH open), next stage on its output
Xamp    col vref vcm az incol inref out ibias vdda_amp 0 column_amp
Xsh     out shout vcmsh vrh vdda_sh vdda_sh 0 vdda_sh 0 column_sh
Cnext   shout     0         50f

.control
set num_threads=1
save v(out) v(inref) vdda#branch
tran 0.5n 4.02u 0 1n

* INREF edge and the value held at the end of a 2 us INREF phase
meas tran t_amp    when v(inref)=vhalf rise=1
meas tran out_dark find v(out) at=1.99u
meas tran out_held find v(out) at=2.038u
meas tran out_end  find v(out) at=4.019u

* last exit from the 0.8 mV band
let settle_error = abs(v(out) - out_end)
meas tran t_settled when settle_error=0.8m fall=last
let settle_ns   = (t_settled - t_amp) * 1e9
let step_mv     = (out_dark - out_end) * 1e3
let pedestal_mv = (out_held - out_dark) * 1e3

* OTA, bias branches and bench bias current
meas tran amp_supply avg vdda#branch from=0.2u to=4.02u
let ota_ua = -amp_supply * 1e6

echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "ota_ua = $&ota_ua"

set wr_singlescale
set wr_vecnames
wrdata settle.data v(out) v(inref)
.endc
.end
