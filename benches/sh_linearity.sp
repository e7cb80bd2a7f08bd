sh_linearity - sample-and-hold held level against a straight line over its input
* ----------------------------------------------------------------------------
* sh_linearity.sp - S/H linearity, bottom-plate and re-closed holds
* ----------------------------------------------------------------------------

* Ten S/Hs start in track and sample 0.4 to 1.3 V with the sequencer's edge
* order on its 20 ns ticks. Ten more run the first-cut hold, in which SHB
* closes again one tick after SHT opens and SHH stays open, so their signal is
* held on TOP. Their figures are printed for the record.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcmsh_level = 0.50
.param vrh_level   = 1.30
.param tick        = 20n
.param t_sample    = {50*tick}
.param t_release   = {t_sample + tick}
.param t_hold      = {t_release + tick}
.param t_read      = {t_hold + 4*tick}
.csparam t_read_cs = {t_read}
.csparam t_stop_cs = {t_read + 5*tick}

* The amplifier's closed-loop output looks like 60 kohm from 10 kHz to
* 10 MHz (1/(beta gm)) and falls to 7 kohm at 100 MHz on Cf and wiring.
.param rsource = 60k
.param csource = 0.22p

* ---------------------------------------------------------------- one column
.subckt sh_column SHT_IN SHB_IN SHH_IN VCMSH VRH VDDA VDDL OUT level=0.4
Vlevel  source 0    {level}
Rsource source in   {rsource}
Csource in     0    {csource}
Xbsht   SHT_IN 0 0 VDDL VDDL sht sky130_fd_sc_hd__buf_2
Xbshb   SHB_IN 0 0 VDDL VDDL shb sky130_fd_sc_hd__buf_2
Xbshh   SHH_IN 0 0 VDDL VDDL shh sky130_fd_sc_hd__buf_2
Xsh     in OUT VCMSH VRH sht shb shh VDDA 0 column_sh
Cnext   OUT    0    50f
.ends sh_column

* ---------------------------------------------------------------- supplies and references
Vdda    vdda_s    0        {vdd}
Rdda    vdda_s    vdda     0.5
Vddl    vddl      0        {vdd}
Vcmsh   vcmsh_s   0        {vcmsh_level}
Rcmsh   vcmsh_s   vcmsh    100
Vrh     vrh_s     0        {vrh_level}
Rrh     vrh_s     vrh      100

* ---------------------------------------------------------------- switch drive
* sequencer edges into kit buffers on VDDA
Vsht    sht_s     0 PWL(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
Rsht    sht_s     sht_in   1k
Vshb    shb_s     0 PWL(0 {vdd} {t_sample} {vdd} {t_sample+1n} 0)
Rshb    shb_s     shb_in   1k
Vshh    shh_s     0 PWL(0 0 {t_hold} 0 {t_hold+1n} {vdd})
Rshh    shh_s     shh_in   1k

* first-cut hold
Vshbr   shbr_s    0 PWL(0 {vdd} {t_sample} {vdd} {t_sample+1n} 0 {t_hold} 0 {t_hold+1n} {vdd})
Rshbr   shbr_s    shbr_in  1k
Vshhr   shhr_s    0 0
Rshhr   shhr_s    shhr_in  1k

* ---------------------------------------------------------------- bottom-plate hold
Xheld0  sht_in shb_in shh_in vcmsh vrh vdda vddl held0 sh_column level=0.4
Xheld1  sht_in shb_in shh_in vcmsh vrh vdda vddl held1 sh_column level=0.5
Xheld2  sht_in shb_in shh_in vcmsh vrh vdda vddl held2 sh_column level=0.6
Xheld3  sht_in shb_in shh_in vcmsh vrh vdda vddl held3 sh_column level=0.7
Xheld4  sht_in shb_in shh_in vcmsh vrh vdda vddl held4 sh_column level=0.8
Xheld5  sht_in shb_in shh_in vcmsh vrh vdda vddl held5 sh_column level=0.9
Xheld6  sht_in shb_in shh_in vcmsh vrh vdda vddl held6 sh_column level=1.0
Xheld7  sht_in shb_in shh_in vcmsh vrh vdda vddl held7 sh_column level=1.1
Xheld8  sht_in shb_in shh_in vcmsh vrh vdda vddl held8 sh_column level=1.2
Xheld9  sht_in shb_in shh_in vcmsh vrh vdda vddl held9 sh_column level=1.3

* ---------------------------------------------------------------- re-closed hold
Xrecl0  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl0 sh_column level=0.4
Xrecl1  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl1 sh_column level=0.5
Xrecl2  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl2 sh_column level=0.6
Xrecl3  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl3 sh_column level=0.7
Xrecl4  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl4 sh_column level=0.8
Xrecl5  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl5 sh_column level=0.9
Xrecl6  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl6 sh_column level=1.0
Xrecl7  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl7 sh_column level=1.1
Xrecl8  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl8 sh_column level=1.2
Xrecl9  sht_in shbr_in shhr_in vcmsh vrh vdda vddl recl9 sh_column level=1.3

.control
set num_threads=1

* The residuals are a few microvolts, so the step control is tightened. A run
* at 1e-4 or 1e-6 moves the figure by under 0.3 uV.
option reltol=1e-5
save held0 held1 held2 held3 held4 held5 held6 held7 held8 held9
+ xrecl0.xsh.top xrecl1.xsh.top xrecl2.xsh.top xrecl3.xsh.top xrecl4.xsh.top
+ xrecl5.xsh.top xrecl6.xsh.top xrecl7.xsh.top xrecl8.xsh.top xrecl9.xsh.top
tran 0.1n $&t_stop_cs 0 0.5n

* held levels, read when the frame's post script reads the S/H
let levels   = vector(10)*0.1 + 0.4
let held     = 0*levels
let reclosed = 0*levels
meas tran held_0     find v(held0)          at=$&t_read_cs
meas tran held_1     find v(held1)          at=$&t_read_cs
meas tran held_2     find v(held2)          at=$&t_read_cs
meas tran held_3     find v(held3)          at=$&t_read_cs
meas tran held_4     find v(held4)          at=$&t_read_cs
meas tran held_5     find v(held5)          at=$&t_read_cs
meas tran held_6     find v(held6)          at=$&t_read_cs
meas tran held_7     find v(held7)          at=$&t_read_cs
meas tran held_8     find v(held8)          at=$&t_read_cs
meas tran held_9     find v(held9)          at=$&t_read_cs
meas tran reclosed_0 find v(xrecl0.xsh.top) at=$&t_read_cs
meas tran reclosed_1 find v(xrecl1.xsh.top) at=$&t_read_cs
meas tran reclosed_2 find v(xrecl2.xsh.top) at=$&t_read_cs
meas tran reclosed_3 find v(xrecl3.xsh.top) at=$&t_read_cs
meas tran reclosed_4 find v(xrecl4.xsh.top) at=$&t_read_cs
meas tran reclosed_5 find v(xrecl5.xsh.top) at=$&t_read_cs
meas tran reclosed_6 find v(xrecl6.xsh.top) at=$&t_read_cs
meas tran reclosed_7 find v(xrecl7.xsh.top) at=$&t_read_cs
meas tran reclosed_8 find v(xrecl8.xsh.top) at=$&t_read_cs
meas tran reclosed_9 find v(xrecl9.xsh.top) at=$&t_read_cs
foreach k 0 1 2 3 4 5 6 7 8 9
  let held[$k]     = held_$k
  let reclosed[$k] = reclosed_$k
end

* least-squares lines and the largest residuals
let level_mean    = mean(levels)
let level_spread  = mean((levels - level_mean)^2)
let held_gain     = mean((levels - level_mean)*(held - mean(held)))/level_spread
let held_fit      = mean(held) + held_gain*(levels - level_mean)
let held_error    = vecmax(abs(held - held_fit))*1e3
let recl_gain     = mean((levels - level_mean)*(reclosed - mean(reclosed)))/level_spread
let recl_fit      = mean(reclosed) + recl_gain*(levels - level_mean)
let recl_error    = vecmax(abs(reclosed - recl_fit))*1e3

* The first-cut hold would give exactly the input without injection, so its
* injection is the held level less the input.
let recl_shift     = reclosed - levels
let recl_injection = (vecmax(recl_shift) - vecmin(recl_shift))*1e3

* held level at the dark and full-scale inputs
let dark_v         = held[8]
let bright_v       = held[0]

echo "linearity_error_mv = $&held_error"
echo "gain = $&held_gain"
echo "reclosed_error_mv = $&recl_error"
echo "reclosed_gain = $&recl_gain"
echo "reclosed_injection_mv = $&recl_injection"
echo "held_dark_v = $&dark_v"
echo "held_bright_v = $&bright_v"
.endc
.end
