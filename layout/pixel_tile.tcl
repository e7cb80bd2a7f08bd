# ----------------------------------------------------------------------------
# pixel_tile.tcl - 2x2 global-shutter pixel tile layout
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes, um
# kind, w and l of each device, as in the pixel schematic
set devices {
    tx  {nfet_01v8     0.42 0.50}
    rst {nfet_01v8_lvt 0.42 0.15}
    sf1 {nfet_01v8_lvt 0.50 0.50}
    sam {nfet_01v8_lvt 0.42 0.15}
    cl  {pfet_01v8     0.42 0.15}
    sf2 {nfet_01v8_lvt 1.00 0.50}
    sel {nfet_01v8_lvt 2.00 0.15}
}
set cap_w        5.77    ;# C1 and C2 alike
set cap_l        5.77
set fd_cap       1.0     ;# FD's own MIM, the kit's smallest
set pitch        14.0
set window       7.2     ;# metal-free square from the pixel origin

# ---------------------------------------------------------------- floorplan, um
# Row lines run under the X plate on metal1, top to bottom, with the VSS
# shield on metal2 between them and the plate.
set rows         {VCLAMP SEL CALB SAMPLE RST TX DRAIN VPIX}
set row_top      13.50
set row_pitch    0.60
set row_width    0.30

set cap_top      13.77   ;# both plates; the bottom follows from cap_l
set cap_left     0.84
set cap_gap      0.84
set plate_bottom 7.30
set shield_top   13.95
set fd_y         6.75    ;# TX and RST channel centres
set d1_bottom    7.75    ;# channel bottom of the devices under the plate
set cl_x         6.50
set col_x        12.10   ;# column line on metal5, over C1
set vss_x        13.15   ;# C1 top plate down to the shield
set fd_cap_x     7.90    ;# FD MIM plate corner, right of the window
set fd_cap_y     4.50    ;# 1.34 um below the X plate's metal3 (capm.11)
set fd_via_y     6.25    ;# FD stack, 1.34 um below the C1 and C2 plates (capm.11)

# ---------------------------------------------------------------- helpers
proc f {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc cut {draw x y w h} {
    box values [f [expr {$x - $w / 2}]]um [f [expr {$y - $h / 2}]]um \
        [f [expr {$x + $w / 2}]]um [f [expr {$y + $h / 2}]]um
    sky130::${draw}_draw
}

proc mcon {x y} { cut mcon $x $y 0.17 0.17 }
proc via1 {x y} { cut via1 $x $y 0.26 0.26 }
proc via2 {x y} { cut via2 $x $y 0.28 0.28 }
proc via3 {x y} { cut via3 $x $y 0.32 0.32 }
proc via4 {x y} { cut via4 $x $y 1.18 1.18 }

# A label needs its layer in the labelling cell, so a small patch goes
# under it, on the same net's shape in the pixel.
proc label_at {text layer x y} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $text c $layer
}

# ---------------------------------------------------------------- device geometry
# Each device is drawn by the kit's generator in a cell of its own. Poly
# runs vertically, the contacts sit 0.145 um off the gate edges, and the
# gate contact is 0.275 um (pfet 0.32 um) beyond the channel.
foreach {name spec} $devices {
    lassign $spec kind w l
    set dev_w($name) $w
    set dev_l($name) $l
    set dev_kind($name) $kind
}

proc gate_reach {name} {
    expr {$::dev_w($name) / 2 + ($::dev_kind($name) eq "pfet_01v8" ? 0.32 : 0.275)}
}
proc sd_x {name side} {
    expr {$::at($name,x) + $side * ($::dev_l($name) / 2 + 0.145)}
}
proc diff_edge {name side} {
    expr {$::at($name,x) + $side * ($::dev_l($name) / 2 + 0.29)}
}
proc gate_y {name side} {
    expr {$::at($name,y) + $side * [gate_reach $name]}
}
proc pad_half {name} {
    expr {max($::dev_l($name) / 2, 0.165)}
}

proc device {name params} {
    global channel dev_kind dev_w dev_l
    load pixel_$name -silent
    box values 0 0 0 0
    set generator sky130::sky130_fd_pr__$dev_kind($name)
    ${generator}_draw [dict merge [${generator}_defaults] \
        [list w $dev_w($name) l $dev_l($name) nf 1 guard 0 viasrc 0 viadrn 0 viagate 0] $params]
    box values -10um -10um 10um 10um
    select area [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet} $dev_kind($name)]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set channel($name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

proc put {name} {
    global channel at
    lassign $channel($name) cx cy
    set x [f [expr {$at($name,x) - $cx}]]
    set y [f [expr {$at($name,y) - $cy}]]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell pixel_$name child 0 0
}

snap internal

# ---------------------------------------------------------------- placement
# TX sits on the window's edge with its source, the photodiode, towards it.
# RST shares the FD side, SF1 hangs below with its gate between the two FD
# contacts, and the sample switch follows SF1.
set at(tx,x)  [expr {$window + $dev_l(tx) / 2 + 0.29}]
set at(tx,y)  $fd_y
set at(rst,x) [expr {$at(tx,x) + $dev_l(tx) / 2 + 0.88 + $dev_l(rst) / 2}]
set at(rst,y) $fd_y
set at(sf1,x) [expr {([sd_x tx 1] + [sd_x rst -1]) / 2}]
set at(sf1,y) [expr {$fd_y - $dev_w(tx) / 2 - 0.34 - [gate_reach sf1] - 0.165}]
set at(sam,x) [expr {[diff_edge sf1 1] + 0.69 + $dev_l(sam) / 2}]
set at(sam,y) $at(sf1,y)
set at(cl,x)  $cl_x
set at(cl,y)  [expr {$d1_bottom + $dev_w(cl) / 2}]
set drain_x   [expr {[sd_x sam 1] + 0.34}]
set at(sf2,x) [expr {max(10.70, $drain_x + 0.485 + $dev_l(sf2) / 2)}]
set at(sf2,y) [expr {$d1_bottom + $dev_w(sf2) / 2}]
set at(sel,x) [expr {[diff_edge sf2 1] + 0.59 + $dev_l(sel) / 2}]
set at(sel,y) [expr {$d1_bottom + $dev_w(sel) / 2}]

device tx  {topc 1 botc 0}
device rst {topc 1 botc 0}
device sf1 {topc 1 botc 0}
device sam {topc 1 botc 0}
device cl  {topc 1 botc 0 viasrc 100}
device sf2 {topc 0 botc 1 viagate 100}
device sel {topc 1 botc 0}

# ---------------------------------------------------------------- MIM cells
# Each MIM keeps only its top-plate contact: X leaves C1 and C2 downwards,
# and FD reaches its own MIM's bottom plate from below, with the top plate
# on VSS through metal4. The offset places the plate's lower left corner.
proc mim_cell {cell w l} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    box values -20um -20um 20um 20um
    select area mimcap
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values [f [expr {$x2 / 200.0 + 0.2}]]um -20um 20um 20um
    erase m3
    erase m4
    erase via3
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}

set mim_offset    [mim_cell pixel_mim $cap_w $cap_l]
set fd_cap_offset [mim_cell pixel_fdcap $fd_cap $fd_cap]

# ---------------------------------------------------------------- pixel
load pixel -silent
foreach name {tx rst sf1 sam cl sf2 sel} {
    put $name
}

# C2 (Y) left and C1 (VSS) right on one X plate
set cap_bottom [expr {$cap_top - $cap_l}]
set c2_left    $cap_left
set c1_left    [expr {$cap_left + $cap_w + $cap_gap}]
set c1_right   [expr {$c1_left + $cap_w}]
foreach x [list $c2_left $c1_left] {
    set ox [f [expr {$x - [lindex $mim_offset 0]}]]
    set oy [f [expr {$cap_bottom - [lindex $mim_offset 1]}]]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell pixel_mim child 0 0
}
rect m3 [expr {$c2_left - 0.2}] $plate_bottom [expr {$c1_right + 0.2}] [expr {$cap_top + 0.2}]
set c2_m4_right  [expr {$c2_left + $cap_w - 0.195}]
set m4_bottom    [expr {$cap_bottom + 0.195}]

# FD MIM, with the stack from the FD patch and the VSS strap on metal4
set ox [f [expr {$fd_cap_x - [lindex $fd_cap_offset 0]}]]
set oy [f [expr {$fd_cap_y - [lindex $fd_cap_offset 1]}]]
box values ${ox}um ${oy}um ${ox}um ${oy}um
getcell pixel_fdcap child 0 0
set fd_via_x [expr {$fd_cap_x + $fd_cap / 2 + 0.03}]
mcon $fd_via_x $fd_via_y
rect m1 [expr {$fd_via_x - 0.2}] [expr {$fd_via_y - 0.2}] [expr {$fd_via_x + 0.2}] [expr {$fd_via_y + 0.2}]
via1 $fd_via_x $fd_via_y
rect m2 [expr {$fd_via_x - 0.2}] [expr {$fd_via_y - 0.2}] [expr {$fd_via_x + 0.2}] [expr {$fd_via_y + 0.2}]
via2 $fd_via_x $fd_via_y
rect m3 [expr {$fd_via_x - 0.3}] [expr {$fd_cap_y + $fd_cap}] [expr {$fd_via_x + 0.3}] [expr {$fd_via_y + 0.3}]
rect m4 [expr {$fd_cap_x + $fd_cap / 2}] [expr {$fd_cap_y + 0.75}] [expr {$vss_x + 0.2}] [expr {$fd_cap_y + 1.15}]

# ---------------------------------------------------------------- row lines
set index 0
foreach row $rows {
    set y [expr {$row_top - $index * $row_pitch}]
    set row_y($row) $y
    rect m1 0 [expr {$y - $row_width / 2}] $pitch [expr {$y + $row_width / 2}]
    incr index
}

# ---------------------------------------------------------------- row drops
# A gate or terminal reaches its row through a li strip that passes under
# the rows below, and an mcon at the row.
proc drop {row x bottom} {
    global row_y
    set y $row_y($row)
    rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

drop TX     $at(tx,x)  [gate_y tx 1]
drop RST    $at(rst,x) [gate_y rst 1]
drop SAMPLE $at(sam,x) [gate_y sam 1]
drop CALB   $at(cl,x)  [gate_y cl 1]
drop SEL    $at(sel,x) [gate_y sel 1]

# VPIX comes down beside the RST gate contact and steps onto its drain.
set vpix_x [expr {$at(rst,x) + [pad_half rst] + 0.255}]
drop VPIX $vpix_x $fd_y
rect li [sd_x rst 1] [expr {$fd_y - 0.1}] $vpix_x [expr {$fd_y + $dev_w(rst) / 2 + 0.02}]

# SF2 drain on the VPIX row through a metal1 stub
set sf2_top [expr {min($at(sf2,y) + $dev_w(sf2) / 2 - 0.1, $row_y(VPIX))}]
mcon [sd_x sf2 -1] $sf2_top
rect m1 [expr {[sd_x sf2 -1] - 0.115}] [expr {$sf2_top - 0.1}] [expr {[sd_x sf2 -1] + 0.115}] $row_y(VPIX)

# ---------------------------------------------------------------- front end
# FD: TX drain, RST source and the SF1 gate contact in one li patch
set fd_low  [expr {[gate_y sf1 1] - 0.085}]
rect li [sd_x tx 1] [expr {$fd_y - 0.1}] [sd_x rst -1] [expr {$fd_y + 0.1}]
rect li [expr {$at(sf1,x) - $dev_l(sf1) / 2}] $fd_low [expr {$at(sf1,x) + $dev_l(sf1) / 2}] [expr {$fd_y + 0.1}]

# S1: SF1 source to the sample switch
rect li [expr {[sd_x sf1 1] - 0.085}] [expr {$at(sf1,y) - 0.1}] [expr {[sd_x sam -1] + 0.085}] [expr {$at(sf1,y) + 0.1}]

# DRAIN under SF1 and the sample switch to the SF1 drain
set drain_y [expr {$at(sf1,y) - $dev_w(sf1) / 2 - 0.47}]
drop DRAIN $drain_x [expr {$drain_y - 0.1}]
rect li [expr {[sd_x sf1 -1] - 0.085}] [expr {$drain_y - 0.1}] [expr {$drain_x + 0.085}] [expr {$drain_y + 0.1}]
rect li [expr {[sd_x sf1 -1] - 0.085}] [expr {$drain_y - 0.1}] [expr {[sd_x sf1 -1] + 0.085}] $at(sf1,y)

# ---------------------------------------------------------------- X
# sample switch source up through an opening in the shield to the plate
set x_x   [expr {[sd_x sam 1] + 0.06}]
set x_top [expr {$cap_bottom - 0.4}]
mcon [sd_x sam 1] $at(sam,y)
rect m1 [expr {$x_x - 0.18}] [expr {$at(sam,y) - 0.17}] [expr {$x_x + 0.18}] [expr {$at(sam,y) + 0.33}]
via1 $x_x [expr {$at(sam,y) + 0.08}]
rect m2 [expr {$x_x - 0.15}] [expr {$at(sam,y) - 0.07}] [expr {$x_x + 0.15}] [expr {$x_top + 0.15}]
via2 $x_x $x_top

# VSS shield over the rows, open around the X riser
rect m2 0 $plate_bottom [expr {$x_x - 0.45}] $shield_top
rect m2 [expr {$x_x + 0.45}] $plate_bottom $pitch $shield_top
rect m2 [expr {$x_x - 0.45}] [expr {$x_top + 0.55}] [expr {$x_x + 0.45}] $shield_top

# ---------------------------------------------------------------- clamp
# n-well on VCLAMP through its own tap, left of the clamp source
set tap_x [expr {[diff_edge cl -1] - 0.49}]
set cl_bottom $d1_bottom
set cl_top [expr {$d1_bottom + $dev_w(cl)}]
rect nwell [expr {$tap_x - 0.385}] [expr {$cl_bottom - 0.2}] [expr {[diff_edge cl 1] + 0.185}] [expr {[gate_y cl 1] + 0.27}]
rect nsd [expr {$tap_x - 0.205}] [expr {$cl_bottom - 0.01}] [expr {$tap_x + 0.205}] [expr {$cl_top + 0.01}]
box values [f [expr {$tap_x - 0.085}]]um [f [expr {$cl_bottom + 0.05}]]um [f [expr {$tap_x + 0.085}]]um [f [expr {$cl_top - 0.05}]]um
paint nsc
rect li [expr {$tap_x - 0.085}] [expr {$cl_bottom - 0.03}] [expr {$tap_x + 0.085}] [expr {$cl_top + 0.03}]
rect li $tap_x [expr {$at(cl,y) - 0.1}] [sd_x cl -1] [expr {$at(cl,y) + 0.1}]
drop VCLAMP $tap_x $cl_top

# ---------------------------------------------------------------- Y
# C2 top plate, along the plate's lower margin to a stack outside the X
# plate, then on metal1 to the clamp drain and the SF2 gate
set y_x [expr {max(10.40, $x_x + 0.65)}]
rect m4 6.0 $plate_bottom [expr {$c2_m4_right - 0.01}] [expr {$m4_bottom + 0.1}]
rect m4 6.0 $plate_bottom [expr {$y_x + 0.2}] [expr {$m4_bottom - 0.45}]
rect m4 [expr {$y_x - 0.2}] 6.05 [expr {$y_x + 0.2}] [expr {$m4_bottom - 0.45}]
via3 $y_x 6.30
rect m3 [expr {$y_x - 0.3}] 5.35 [expr {$y_x + 0.3}] 6.55
via2 $y_x 5.60
rect m2 [expr {$y_x - 0.2}] 5.40 [expr {$y_x + 0.2}] 7.00
via1 $y_x 6.75
rect m1 [expr {$y_x - 0.13}] 6.60 [expr {$y_x + 0.15}] 7.55
rect m1 [expr {[sd_x cl 1] - 0.115}] 7.30 [expr {$at(sf2,x) + 0.25}] 7.55
rect m1 [expr {[sd_x cl 1] - 0.115}] 7.30 [expr {[sd_x cl 1] + 0.115}] [expr {$cl_bottom + 0.15}]

# ---------------------------------------------------------------- SF2 and SEL
# S2 under the rows; the SEL source goes down to the column stack.
rect li [expr {[sd_x sf2 1] - 0.085}] [expr {$d1_bottom + 0.25}] [expr {[sd_x sel -1] + 0.085}] [expr {$d1_bottom + 0.45}]
mcon [sd_x sel 1] [expr {$d1_bottom + 0.15}]
rect m1 [expr {[sd_x sel 1] - 0.115}] 6.40 [expr {[sd_x sel 1] + 0.115}] [expr {$d1_bottom + 0.3}]
set col_via1 [expr {[sd_x sel 1] - 0.095}]
set col_via2 [expr {$col_x + 0.2}]
via1 $col_via1 6.55
rect m2 [expr {min($col_via1, $col_via2) - 0.14}] 5.10 [expr {max($col_via1, $col_via2) + 0.14}] 6.75
via2 $col_via2 5.35
rect m3 [expr {$col_x - 0.6}] 4.30 [expr {$col_x + 0.45}] 5.60
via3 [expr {$col_x - 0.2}] 4.60
rect m4 [expr {$col_x - 0.6}] 2.75 [expr {$col_x + 0.6}] 4.90
via4 $col_x 3.40

# ---------------------------------------------------------------- VSS
# C1 top plate down to the shield, and the substrate taps
rect m4 [expr {$vss_x - 0.2}] [expr {$fd_cap_y + 0.75}] [expr {$vss_x + 0.2}] [expr {$m4_bottom + 0.4}]
via3 $vss_x 6.30
rect m3 [expr {$vss_x - 0.25}] 5.35 [expr {$vss_x + 0.25}] 6.55
via2 $vss_x 5.60
rect m2 [expr {$vss_x - 0.2}] 3.70 [expr {$vss_x + 0.2}] [expr {$plate_bottom + 0.05}]
set tap_y [expr {$drain_y - 0.6}]
foreach {x y} [list $vss_x 4.00 [expr {$at(sf1,x) + 0.2}] $tap_y] {
    box values [f [expr {$x - 0.3}]]um [f [expr {$y - 0.085}]]um [f [expr {$x + 0.3}]]um [f [expr {$y + 0.085}]]um
    sky130::subconn_draw
    mcon $x $y
    via1 $x $y
}
rect m2 [expr {$at(sf1,x) - 0.1}] [expr {$tap_y - 0.15}] [expr {$vss_x + 0.2}] [expr {$tap_y + 0.15}]

# ---------------------------------------------------------------- tile
# Four identical pixels; row r is on SELr, column c on COLc.
load pixel_tile -silent
foreach {id x y} [list X00 0 0 X01 $pitch 0 X10 0 $pitch X11 $pitch $pitch] {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell pixel child 0 0
    identify $id
}

# column lines on metal5, over the VSS plate of C1
foreach column {0 1} {
    set x0 [expr {$column * $pitch}]
    rect m5 [expr {$x0 + $col_x - 0.8}] 0 [expr {$x0 + $col_x + 0.8}] [expr {2 * $pitch}]
}

# ---------------------------------------------------------------- labels
# Ports, and the FD, X and Y nets that benches probe, named as the flat
# extracted netlist names them (X00/FD becomes X00_FD).
foreach line {0 1} {
    set y0 [expr {$line * $pitch}]
    foreach row $rows {
        set name $row
        if {$row eq "SEL"} { set name SEL$line }
        label_at $name m1 0.3 [expr {$y0 + $row_y($row)}]
    }
    label_at VSS m2 0.3 [expr {$y0 + $plate_bottom + 0.3}]
    foreach column {0 1} {
        set x0 [expr {$column * $pitch}]
        set pixel X$line$column
        label_at PD$line$column li [expr {$x0 + [sd_x tx -1]}] [expr {$y0 + $fd_y}]
        label_at ${pixel}_FD li [expr {$x0 + $at(sf1,x)}] [expr {$y0 + $fd_y}]
        label_at ${pixel}_X m3 [expr {$x0 + 3.0}] [expr {$y0 + $plate_bottom + 0.3}]
        label_at ${pixel}_Y m4 [expr {$x0 + 3.7}] [expr {$y0 + $cap_top - $cap_l / 2}]
    }
}
foreach column {0 1} {
    label_at COL$column m5 [expr {$column * $pitch + $col_x}] [expr {2 * $pitch - 0.5}]
}

select top cell
gds write pixel_tile
quit -noprompt
