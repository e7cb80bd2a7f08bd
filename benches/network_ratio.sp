network_ratio - Cs/Cf of the amplifier network from two charge steps
* ----------------------------------------------------------------------------
* network_ratio.sp - Cs/Cf from charge steps into a held INN
* ----------------------------------------------------------------------------

* INN is held at VCM, as the OTA holds it, by a source whose current is
* integrated. COL steps with INCOL closed, then OUT steps with COL held. AZ
* stays low, so the reset switch is open throughout.

.param vcm_level = 1.25
.param col_level = 0.60
.param vstep     = 0.20
.param tcol      = 1u
.param tout      = 4u
.param tedge     = 100n

* ---------------------------------------------------------------- supply
Vdda    vdda      0         {vdd}

* ---------------------------------------------------------------- controls
* static levels through a driver's output resistance
Vincol  incol_src 0         {vdd}
Rincol  incol_src incol     1k
Vinref  inref_src 0         0
Rinref  inref_src inref     1k
Vaz     az_src    0         0
Raz     az_src    az        1k

* ---------------------------------------------------------------- held nodes
Vref    vref_src  0         {col_level}
Rref    vref_src  vref      10k
Cref    vref      0         2p
Vinn    inn_src   0         {vcm_level}
Rinn    inn_src   inn       1k

* ---------------------------------------------------------------- steps
* pixel output impedance and line capacitance on COL, OTA output on OUT
Vcol    col_src   0         PWL(0 {col_level} {tcol} {col_level} {tcol+tedge} {col_level-vstep})
Rcol    col_src   col       20k
Ccol    col       0         1.5p
Vout    out_src   0         PWL(0 {vcm_level} {tout} {vcm_level} {tout+tedge} {vcm_level-vstep})
Rout    out_src   out       1k

Xdut    col vref az incol inref out inn vdda 0 column_amp_network

.control
set num_threads=1
save i(vinn) v(xdut.left) v(out)
tran 1n 7u 0 1n

* charge into INN over each step, with 3 us to settle
meas tran q_col     integ i(vinn) from=0.5u to=3.9u
meas tran q_out     integ i(vinn) from=3.9u to=6.9u
meas tran left_high find v(xdut.left) at=0.5u
meas tran left_low  find v(xdut.left) at=3.9u
meas tran out_high  find v(out) at=3.9u
meas tran out_low   find v(out) at=6.9u

let cs_ff      = q_col / (left_low - left_high) * 1e15
let cf_ff      = q_out / (out_low - out_high) * 1e15
let cs_over_cf = cs_ff / cf_ff

echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "cs_over_cf = $&cs_over_cf"
.endc
.end
