tile_column - column line level of the tile with the clamp closed
* ----------------------------------------------------------------------------
* tile_column.sp - column line level of the tile with the clamp closed
* ----------------------------------------------------------------------------

* The clamp holds every Y at VCLAMP, the dark level a read starts from.
* Each column line is pulled by a 5 uA bench sink with a finite output
* resistance, as the column sinks are. Row 1 is selected one 20 ns tick
* after row 0 lets go, since the bench sink would pull an open line below
* ground. Each of the four pixels prints its column level under one name.

.param edge=2n

* ---------------------------------------------------------------- supplies
Vpix    vpix_s  0 {vpix}
Rpix    vpix_s  vpix 0.5
Vclamp  vcl_s   0 1.40
Rclamp  vcl_s   vcl 10

* ---------------------------------------------------------------- row lines
* Idle levels (RST, TX, SAMPLE low, DRAIN high) with the clamp closed
* (CALB low), each line behind 1 kohm from its driver.
Vrst    rst_d   0 0
Vtx     tx_d    0 0
Vsam    sam_d   0 0
Vdr     dr_d    0 {vpix}
Vcalb   calb_d  0 0
Vsel0   sel0_d  0 PWL(0 {vpix} 4u {vpix} {4u+edge} 0)
Vsel1   sel1_d  0 PWL(0 0 4.02u 0 {4.02u+edge} {vpix})
Rrst    rst_d   rst    1k
Rtx     tx_d    tx     1k
Rsam    sam_d   sample 1k
Rdr     dr_d    drain  1k
Rcalb   calb_d  calb   1k
Rsel0   sel0_d  sel0   1k
Rsel1   sel1_d  sel1   1k

* ---------------------------------------------------------------- photodiodes
.include $ROOT/benches/models/ppd.sp
Xpd00 pd00 tx 0 ppd q=0
Xpd01 pd01 tx 0 ppd q=0
Xpd10 pd10 tx 0 ppd q=0
Xpd11 pd11 tx 0 ppd q=0

* ---------------------------------------------------------------- tile and columns
Xtile pd00 pd01 pd10 pd11 rst tx drain sample calb vcl sel0 sel1 col0 col1 vpix 0 pixel_tile

* The array's 1.5 pF line, and a sink of 5 uA with 20 Mohm, about the
* output resistance of the cascoded column sink.
Ccol0   col0    0 1.5p
Ccol1   col1    0 1.5p
Isink0  col0    0 5u
Isink1  col1    0 5u
Rsink0  col0    0 20meg
Rsink1  col1    0 20meg

.control
save v(col0) v(col1)
tran 5n 8u

meas tran col_00 find v(col0) at=3.9u
meas tran col_01 find v(col1) at=3.9u
meas tran col_10 find v(col0) at=7.9u
meas tran col_11 find v(col1) at=7.9u

let column_dark_v = col_00
print column_dark_v
let column_dark_v = col_01
print column_dark_v
let column_dark_v = col_10
print column_dark_v
let column_dark_v = col_11
print column_dark_v
.endc
.end
