amp_linearity - column amplifier output against a straight line
* ----------------------------------------------------------------------------
* amp_linearity.sp - column amplifier output over its input range
* ----------------------------------------------------------------------------

* Nine amplifiers, each with its S/H tracking, take one row slot on the
* sequencer's ticks with COL held from the reference level down to 200 mV
* below it. The output is read when SHB would open.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/column_amp.sp

.param vref_level = 0.63
.param t_az_on    = 0.08u
.param t_az_off   = 2.08u
.param t_incol    = 2.10u
.param t_inref    = 2.12u
.csparam t_read   = 3.86u

* ---------------------------------------------------------------- supplies and references
Vdda    vdda      0         {vdd}
Vddlog  vdda_log  0         {vdd}
Vref    vref_src  0         {vref_level}
Rref    vref_src  vref      10k
Cref    vref      0         2p
Vcm     vcm_src   0         1.25
Rcm     vcm_src   vcm       10k
Ccm     vcm       0         2p
Vcmsh   vcmsh_src 0         0.50
Rcmsh   vcmsh_src vcmsh     1k
Vrh     vrh_src   0         1.30
Rrh     vrh_src   vrh       1k

* ---------------------------------------------------------------- switch drive
Vaz     az_src    0         PWL(0 0 {t_az_on} 0 {t_az_on+1n} {vdd} {t_az_off} {vdd} {t_az_off+1n} 0)
Raz     az_src    az_in     1k
Vincol  incol_src 0         PWL(0 0 {t_az_on} 0 {t_az_on+1n} {vdd} {t_incol} {vdd} {t_incol+1n} 0)
Rincol  incol_src incol_in  1k
Vinref  inref_src 0         PWL(0 0 {t_inref} 0 {t_inref+1n} {vdd})
Rinref  inref_src inref_in  1k
Xbaz    az_in    0 0 vdda_log vdda_log az    sky130_fd_sc_hd__buf_2
Xbincol incol_in 0 0 vdda_log vdda_log incol sky130_fd_sc_hd__buf_2
Xbinref inref_in 0 0 vdda_log vdda_log inref sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- one column
* pixel output impedance and the array's line, amplifier, S/H in track
.subckt amp_column VREF VCM AZ INCOL INREF VCMSH VRH VDDA level=0
Ipix    VDDA      ibias     5u
Vpix    col_src   0         {vref_level + level}
Rpix    col_src   col       20k
Ccol    col       0         1.5p
Xamp    col VREF VCM AZ INCOL INREF out ibias VDDA 0 column_amp
Xsh     out shout VCMSH VRH VDDA VDDA 0 VDDA 0 column_sh
Cnext   shout     0         50f
.ends amp_column

Xc0 vref vcm az incol inref vcmsh vrh vdda amp_column level=0
Xc1 vref vcm az incol inref vcmsh vrh vdda amp_column level=-25m
Xc2 vref vcm az incol inref vcmsh vrh vdda amp_column level=-50m
Xc3 vref vcm az incol inref vcmsh vrh vdda amp_column level=-75m
Xc4 vref vcm az incol inref vcmsh vrh vdda amp_column level=-100m
Xc5 vref vcm az incol inref vcmsh vrh vdda amp_column level=-125m
Xc6 vref vcm az incol inref vcmsh vrh vdda amp_column level=-150m
Xc7 vref vcm az incol inref vcmsh vrh vdda amp_column level=-175m
Xc8 vref vcm az incol inref vcmsh vrh vdda amp_column level=-200m

.control
set num_threads=1
save v(xc0.col) v(xc1.col) v(xc2.col) v(xc3.col) v(xc4.col) v(xc5.col) v(xc6.col) v(xc7.col) v(xc8.col)
+ v(xc0.out) v(xc1.out) v(xc2.out) v(xc3.out) v(xc4.out) v(xc5.out) v(xc6.out) v(xc7.out) v(xc8.out) v(vref)
tran 1n 3.9u 0 2n
meas tran col_0  find v(xc0.col) at=2.0u
meas tran col_1  find v(xc1.col) at=2.0u
meas tran col_2  find v(xc2.col) at=2.0u
meas tran col_3  find v(xc3.col) at=2.0u
meas tran col_4  find v(xc4.col) at=2.0u
meas tran col_5  find v(xc5.col) at=2.0u
meas tran col_6  find v(xc6.col) at=2.0u
meas tran col_7  find v(xc7.col) at=2.0u
meas tran col_8  find v(xc8.col) at=2.0u
meas tran aout_0 find v(xc0.out) at=$&t_read
meas tran aout_1 find v(xc1.out) at=$&t_read
meas tran aout_2 find v(xc2.out) at=$&t_read
meas tran aout_3 find v(xc3.out) at=$&t_read
meas tran aout_4 find v(xc4.out) at=$&t_read
meas tran aout_5 find v(xc5.out) at=$&t_read
meas tran aout_6 find v(xc6.out) at=$&t_read
meas tran aout_7 find v(xc7.out) at=$&t_read
meas tran aout_8 find v(xc8.out) at=$&t_read
.endc
.end
