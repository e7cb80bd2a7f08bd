* photodiode well behind an off and a pulsed transfer gate
* ----------------------------------------------------------------------------
* ppd_hold.sp - photodiode well hold and transfer
* ----------------------------------------------------------------------------

* Both wells start in the dark with 0.5 fC. One gate stays off for 1 ms,
* the other opens for 0.5 us at 100 us onto a 2 fF floating diffusion, so
* that FD falls by 0.25 V when the transfer is complete.

.include benches/models/ppd.sp

* ---------------------------------------------------------------- gates
Vtxh   txh  0 0
Vtxm   txm  0 PWL(0 0 100u 0 100.002u 1.3 100.5u 1.3 100.502u 0)

* ---------------------------------------------------------------- photodiodes
Xhold  pdh  txh 0 ppd q=0
Xmove  pdm  txm 0 ppd q=0

* TX channel, 10 uS when on
Bchh   fdh  pdh I = 1e-5*0.5*(1 + tanh((v(txh) - 0.9)/0.05))*(v(fdh) - v(pdh))
Bchm   fdm  pdm I = 1e-5*0.5*(1 + tanh((v(txm) - 0.9)/0.05))*(v(fdm) - v(pdm))

* floating diffusions
Cfdh   fdh  0 2f
Cfdm   fdm  0 2f
Rfdh   fdh  0 1e18
Rfdm   fdm  0 1e18

.ic v(xhold.well)=0.5 v(xmove.well)=0.5 v(fdh)=1.2 v(fdm)=1.2

.control
set num_threads=1
save v(xhold.well) v(xmove.well) v(fdh) v(fdm)
tran 10n 1m 0 1u
meas tran hold_start_fc find v(xhold.well) at=1u
meas tran hold_end_fc   find v(xhold.well) at=1m
meas tran move_start_fc find v(xmove.well) at=99u
meas tran move_end_fc   find v(xmove.well) at=1m
meas tran fd_start_v    find v(fdm) at=99u
meas tran fd_end_v      find v(fdm) at=1m
.endc
.end
