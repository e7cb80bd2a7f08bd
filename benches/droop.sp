droop - stored pixel signal over a 5 ms hold
* ----------------------------------------------------------------------------
* droop.sp - stored pixel signal over a 5 ms hold
* ----------------------------------------------------------------------------

* Row 0 holds a dark pixel (00, column 0) and a half-swing pixel (01,
* column 1). It is read at once after the global sample and again 5 ms
* later, with the next frame's photodiode reset in the hold, as the last
* row of a 1024-row read is.

.param q00=0 q01=0.24f q10=0 q11=0 drst=0 rip=0 rphase=0
.param t_pdr=2.5m t_again=5.00756m
.include $ROOT/benches/models/pixel_phase.sp

* The default gmin of 1 pS across every junction leaks 1.2 pA at 1.2 V, far
* more than the junction leakage of Y and X being measured.
.option gmin=1e-15

.control
set num_threads=1
save v(col0) v(col1) v(xtile.x00.y) v(xtile.x01.y) v(xtile.x00.x) v(xtile.x01.x)
tran 1u 5.0118m

* ---------------------------------------------------------------- first and second read
meas tran dark_first  find v(col0) at=$&t_row0
meas tran lit_first   find v(col1) at=$&t_row0
meas tran dark_second find v(col0) at=5.01136m
meas tran lit_second  find v(col1) at=5.01136m
meas tran y_dark_first  find v(xtile.x00.y) at=7.56u
meas tran y_lit_first   find v(xtile.x01.y) at=7.56u
meas tran y_dark_second find v(xtile.x00.y) at=5.00750m
meas tran y_lit_second  find v(xtile.x01.y) at=5.00750m

* ---------------------------------------------------------------- changes, mV
let droop_dark_mv = 1000*(dark_second - dark_first)
let droop_lit_mv  = 1000*(lit_second - lit_first)
let y_dark_mv     = 1000*(y_dark_second - y_dark_first)
let y_lit_mv      = 1000*(y_lit_second - y_lit_first)
let droop = abs(droop_dark_mv)
if abs(droop_lit_mv) > droop
  let droop = abs(droop_lit_mv)
end

echo "droop_dark_mv = $&droop_dark_mv"
echo "droop_lit_mv = $&droop_lit_mv"
echo "y_dark_mv = $&y_dark_mv"
echo "y_lit_mv = $&y_lit_mv"
echo "droop_mv = $&droop"
.endc
.end
