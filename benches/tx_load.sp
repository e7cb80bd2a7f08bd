tx_load - TX line capacitance of the tile and of one array row
* ----------------------------------------------------------------------------
* tx_load.sp - TX line capacitance of the tile and of one array row
* ----------------------------------------------------------------------------

* Every line idles, PD sits at its pinning level and the columns at a dark
* level. A row of 1024 pixels holds 512 tiles, each with one of its two rows
* on the line, so the row carries 256 tiles' worth of TX capacitance. The
* larger of the two gate levels is the figure.

.param vtx=0
.csparam tiles_per_row=256

Vpix    vpix    0 {vpix}
Vtx     tx      0 dc {vtx} ac 1
Vpd     pd      0 0.3
Vclamp  vcl     0 1.40
Vcol0   col0    0 0.6
Vcol1   col1    0 0.6
Xtile   pd pd pd pd 0 tx vpix 0 vpix vcl 0 0 col0 col1 vpix 0 pixel_tile

.control
set num_threads=1

alterparam vtx=0
reset
ac lin 1 1meg 1meg
let tile_off_ff = -imag(i(vtx))/(2*pi*1e6)*1e15
set tile_off_text = "$&tile_off_ff"
echo "tile_off_ff = $&tile_off_ff"

alterparam vtx=1.2
reset
ac lin 1 1meg 1meg
let tile_on_ff = -imag(i(vtx))/(2*pi*1e6)*1e15

let tile_off_ff = $tile_off_text
let tile_ff     = 0.5*(tile_on_ff + tile_off_ff) + 0.5*abs(tile_on_ff - tile_off_ff)
let row_pf      = tile_ff*tiles_per_row*1e-3
echo "tile_on_ff = $&tile_on_ff"
echo "row_pf = $&row_pf"
.endc
.end
