amp_loop - column amplifier loop gain in the reset and amplify phases
* ----------------------------------------------------------------------------
* amp_loop.sp - column amplifier loop gain, both phases
* ----------------------------------------------------------------------------

.include $ROOT/cells/column_amp.sp

.param vref_level = 0.60
.param out_low    = 0.40

* The loop is opened at the OTA output by a probe (Vp, Iz) and measured twice,
* by voltage and by current injection. Their combination (Tian) is exact,
* whereas either one alone is loaded by the high OTA output impedance.

* ---------------------------------------------------------------- shared sources
Vdda    vdda      0         {vdd}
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

* ---------------------------------------------------------------- reset phase
Ibias1  vdda      ibias1    5u
Vpix1   col1_src  0         {vref_level}
Rpix1   col1_src  col1      20k
Ccol1   col1      0         1.5p
Vaz1    az1_src   0         {vdd}
Raz1    az1_src   az1       1k
Vinref1  inref1_src  0         0
Rinref1  inref1_src  inref1      1k
Xota1   vcm inn1 ota1 ibias1 vdda 0 ota
Vp1     ota1      out1      dc 0 ac 1
Iz1     0         ota1      dc 0 ac 0
Xnet1   col1 vref az1 az1 inref1 out1 inn1 vdda 0 column_amp_network
Xsh1    out1 shout1 vcmsh vrh vdda vdda 0 vdda 0 column_sh
Cnext1  shout1    0         50f

* ---------------------------------------------------------------- amplify phase
* Summing node floats, so a DC-only path holds the output at its settled low
* level for the operating point.
Ibias2  vdda      ibias2    5u
Vpix2   col2_src  0         {vref_level}
Rpix2   col2_src  col2      20k
Ccol2   col2      0         1.5p
Vaz2    az2_src   0         0
Raz2    az2_src   az2       1k
Vinref2  inref2_src  0         {vdd}
Rinref2  inref2_src  inref2      1k
Xota2   vcm inn2 ota2 ibias2 vdda 0 ota
Vp2     ota2      out2      dc 0 ac 1
Iz2     0         ota2      dc 0 ac 0
Xnet2   col2 vref az2 az2 inref2 out2 inn2 vdda 0 column_amp_network
Xsh2    out2 shout2 vcmsh vrh vdda vdda 0 vdda 0 column_sh
Cnext2  shout2    0         50f
Lhold   out2      hold      1e9
Vhold   inn2      hold      {1.20-out_low}

.control
set num_threads=1
op

* voltage injection
ac dec 40 1 1g
* current injection
alter @vp1[acmag]=0
alter @vp2[acmag]=0
alter @iz1[acmag]=1
alter @iz2[acmag]=1
ac dec 40 1 1g

let tv_reset = -ac1.v(ota1)/ac1.v(out1)
let tv_amp   = -ac1.v(ota2)/ac1.v(out2)
let ti_reset = (1 - ac2.i(vp1))/ac2.i(vp1)
let ti_amp   = (1 - ac2.i(vp2))/ac2.i(vp2)
let t_reset  = (tv_reset*ti_reset - 1)/(tv_reset + ti_reset + 2)
let t_amp    = (tv_amp*ti_amp - 1)/(tv_amp + ti_amp + 2)
let gain_reset  = db(t_reset)
let gain_amp    = db(t_amp)
let phase_reset = 180/pi*cph(t_reset)
let phase_amp   = 180/pi*cph(t_amp)

meas ac f_reset   when gain_reset=0 fall=1
meas ac f_amp     when gain_amp=0 fall=1
meas ac ph_reset  find phase_reset at=f_reset
meas ac ph_amp    find phase_amp at=f_amp
meas ac gain_low  find gain_reset at=1

* reset phase has beta = 1 at DC, so its low-frequency gain is the OTA's own
let pm_reset_deg  = 180 + ph_reset
let pm_amp_deg    = 180 + ph_amp
let ugf_reset_mhz = f_reset / 1e6
let ugf_amp_mhz   = f_amp / 1e6
let dc_gain_db    = gain_low
let out_reset     = op1.v(out1)
let out_amp       = op1.v(out2)
let phase_margin_deg = pm_reset_deg
if pm_amp_deg < pm_reset_deg
  let phase_margin_deg = pm_amp_deg
end

echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_amp_deg = $&pm_amp_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "ugf_amp_mhz = $&ugf_amp_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "out_reset = $&out_reset"
echo "out_amp = $&out_amp"

set wr_singlescale
set wr_vecnames
wrdata amp_loop.data gain_reset phase_reset gain_amp phase_amp
.endc
.end
