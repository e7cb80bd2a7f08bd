droop - sample-and-hold droop over a 5 ms hold
* ----------------------------------------------------------------------------
* droop.sp - sample-and-hold droop over a 5 ms hold
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The default gmin of 1 pS across every junction leaks 1.2 pA at 1.2 V, more
* than the junction leakage being measured, so it is lowered for this bench.
.option gmin=1e-15

* ---------------------------------------------------------------- supplies
Vdda    vdda_src 0     {vdd}
Rdda    vdda_src vdda  1
Cdda    vdda     0     100p
Vcmsh   vcm_src  0     0.50
Rcmsh   vcm_src  vcmsh 1k
Ccmsh   vcmsh    0     20p

* ---------------------------------------------------------------- amplifier outputs
* PWL source behind the amplifier's closed-loop output impedance. Each input
* settles to the level it holds, then moves to the other end of its range.
Vina    ina_src 0 PWL(0 1.20 100n 1.20 300n 0.40 1.6u 0.40 1.8u 1.20)
Rina    ina_src ina 5k
Vinb    inb_src 0 PWL(0 0.40 100n 0.40 300n 1.20 1.6u 1.20 1.8u 0.40)
Rinb    inb_src inb 5k

* ---------------------------------------------------------------- switch drive
* sequencer outputs into kit buffers on VDDA
* SHB opens one 20 ns tick before SHT and closes again one tick after it, so
* the hold is made with the bottom plate back on VCMSH.
Vsht    sht_src 0 PWL(0 {vdd} 1.32u {vdd} 1.321u 0)
Rsht    sht_src sht_in 1k
Vshb    shb_src 0 PWL(0 {vdd} 1.3u {vdd} 1.301u 0 1.34u 0 1.341u {vdd})
Rshb    shb_src shb_in 1k
Xbsht   sht_in 0 0 vdda vdda sht sky130_fd_sc_hd__buf_2
Xbshb   shb_in 0 0 vdda vdda shb sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- sample-and-hold pair
* held low with the input high, and held high with the input low
Xlow    ina outa vcmsh sht shb vdda 0 column_sh
Xhigh   inb outb vcmsh sht shb vdda 0 column_sh

* next-stage input
Cloada  outa 0 20f
Cloadb  outb 0 20f

.control
set num_threads=1
save v(ina) v(inb) v(outa) v(outb)
tran 2n 5.0016m 0 20u

* tracking and pedestal
meas tran cross_low  when v(outa)=0.4008 fall=1
meas tran cross_high when v(outb)=1.1992 rise=1
meas tran ina_track  find v(ina)  at=1.29u
meas tran outa_track find v(outa) at=1.29u
meas tran inb_track  find v(inb)  at=1.29u
meas tran outb_track find v(outb) at=1.29u
meas tran outa_start find v(outa) at=1.5u
meas tran outb_start find v(outb) at=1.5u

* end of hold
meas tran outa_end find v(outa) at=5.0015m
meas tran outb_end find v(outb) at=5.0015m

let settle_ns = 1e9 * (cross_low - 300n)
if cross_high > cross_low
  let settle_ns = 1e9 * (cross_high - 300n)
end
let track_low_mv     = 1000 * (outa_track - ina_track)
let track_high_mv    = 1000 * (outb_track - inb_track)
let pedestal_low_mv  = 1000 * (outa_start - ina_track)
let pedestal_high_mv = 1000 * (outb_start - inb_track)
let droop_low_mv     = 1000 * (outa_end - outa_start)
let droop_high_mv    = 1000 * (outb_end - outb_start)
let droop = abs(droop_low_mv)
if abs(droop_high_mv) > droop
  let droop = abs(droop_high_mv)
end

echo "track_settle_ns = $&settle_ns"
echo "track_low_mv = $&track_low_mv"
echo "track_high_mv = $&track_high_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "droop_low_mv = $&droop_low_mv"
echo "droop_high_mv = $&droop_high_mv"
echo "droop_mv = $&droop"
.endc

.end
