# ----------------------------------------------------------------------------
# column_amp_network.tcl - gain-of-four capacitor array and switches
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes, um
set unit_w      3.28     ;# every capacitor unit, dummies included
set unit_l      8.96
set gap         1.49     ;# capm to capm across two bottom plates
set rim         0.14     ;# metal3 beyond each capm
set edge        0.435    ;# capm to the cell side
set array_y     7.85     ;# bottom of the lowest capm
set width       28.0
set strap       0.40     ;# INN metal4 straps

# Units by row, bottom row first: D dummy, S Cs, F Cf. Cs is 16 units and
# Cf 4, all of one size.
set plan {
    {D D D D D D}
    {D S S S S D}
    {D S S S S D}
    {D F F F F D}
    {D S S S S D}
    {D S S S S D}
    {D D D D D D}
}

# ---------------------------------------------------------------- switch strip, um
# control lines and rails on metal1 across the whole slice
set lines {
    VSS    0.00 0.48
    INCOL  0.78 1.08
    INREF  1.38 1.68
    AZ     1.98 2.28
    VDDA   5.50 5.98
}
set azb_y       {2.53 2.81}
set channel_y   3.00     ;# bottom edge of every channel

# kind, w, l and channel centre x of each device
set devices {
    ncol {nfet_01v8_lvt 1.00 0.15  8.73}
    nref {nfet_01v8_lvt 1.00 0.15  9.73}
    ninv {nfet_01v8     0.42 0.15 12.00}
    prst {pfet_01v8_lvt 2.00 0.35 14.32}
    pinv {pfet_01v8     0.84 0.15 20.00}
}

# vertical nets, x of their centre lines
set left_x      9.23     ;# under the gap of columns 1 and 2
set inn_x      14.00     ;# gap of columns 2 and 3
set out_x      18.77     ;# gap of columns 3 and 4
set inn_top     6.45     ;# INN metal3 stays 1.34 um clear of capm
set well        {13.20 2.50 21.00 6.20}

# ---------------------------------------------------------------- helpers
proc f {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc cut {draw x y size} {
    set half [expr {$size / 2}]
    box values [f [expr {$x - $half}]]um [f [expr {$y - $half}]]um \
        [f [expr {$x + $half}]]um [f [expr {$y + $half}]]um
    sky130::${draw}_draw
}

proc mcon {x y} { cut mcon $x $y 0.17 }
proc via1 {x y} { cut via1 $x $y 0.26 }
proc via2 {x y} { cut via2 $x $y 0.28 }
proc via3 {x y} { cut via3 $x $y 0.32 }

proc pin {name layer x1 y1 x2 y2 index} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc bbox_of {type} {
    box values -30um -30um 30um 30um
    select area $type
    set found [select bbox]
    select clear
    lmap value $found {expr {$value / 200.0}}
}

# ---------------------------------------------------------------- device cells
# Each device is drawn by the kit's generator with its gate contact below
# the channel and no metal, and is placed by its channel centre.
foreach {name spec} $devices {
    lassign $spec kind w l x
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l \
        nf 1 m 1 guard 0 topc 0 botc 1 full_metal 0 viasrc 0 viadrn 0 viagate 0]
    load $cell -silent
    set type [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $kind]
    lassign [bbox_of $type] x1 y1 x2 y2
    set device($name) [list $cell [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $w $l $x]
}

# ---------------------------------------------------------------- unit capacitor
# The generator's bottom-plate contact goes, and the bottom plate shrinks to
# the 0.14 um rim, so that units on different plates fit at the 1.49 um gap.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
load $unit -silent
lassign [bbox_of mimcap] cap_x1 cap_y1 cap_x2 cap_y2
box values [f $cap_x2]um -30um 30um 30um
erase m4
erase via3
box values -30um -30um 30um 30um
erase m3
rect m3 [expr {$cap_x1 - $rim}] [expr {$cap_y1 - $rim}] [expr {$cap_x2 + $rim}] [expr {$cap_y2 + $rim}]
property FIXED_BBOX ""

# ---------------------------------------------------------------- top cell
load column_amp_network -silent
box values 0 0 0 0

set pitch_x [expr {$unit_w + $gap}]
set pitch_y [expr {$unit_l + $gap}]
set top_plate [expr {$rim + 0.055}]   ;# capm edge to its metal4

proc cap_x {column} { expr {$::edge + $column * $::pitch_x} }
proc cap_y {row}    { expr {$::array_y + $row * $::pitch_y} }
proc centre_x {column} { expr {[cap_x $column] + $::unit_w / 2} }
proc centre_y {row}    { expr {[cap_y $row] + $::unit_l / 2} }

set row 0
foreach units $plan {
    set column 0
    foreach kind $units {
        set x [f [expr {[cap_x $column] - $cap_x1}]]
        set y [f [expr {[cap_y $row] - $cap_y1}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $unit child 0 0
        identify C$kind$row$column
        incr column
    }
    incr row
}

set rows    [llength $plan]
set columns [llength [lindex $plan 0]]
set array_top [expr {[cap_y [expr {$rows - 1}]] + $unit_l}]

# ---------------------------------------------------------------- bottom plates
# Cs rows on LEFT and the Cf row on OUT, each one strip; the dummy ring on
# VSS reaches both sides, so that slices side by side merge it.
set hole [expr {$gap - $rim}]
set ring_bottom [expr {$array_y - $rim}]
set ring_top    [expr {$array_top + $rim}]
rect m3 0 $ring_bottom $width $ring_top
box values [f [expr {[cap_x 1] - $hole}]]um [f [expr {[cap_y 1] - $hole}]]um \
    [f [expr {[cap_x 4] + $unit_w + $hole}]]um [f [expr {[cap_y 5] + $unit_l + $hole}]]um
erase m3

set active_x1 [expr {[cap_x 1] - $rim}]
set active_x2 [expr {[cap_x [expr {$columns - 2}]] + $unit_w + $rim}]
foreach row {1 2 3 4 5} {
    rect m3 $active_x1 [expr {[cap_y $row] - $rim}] $active_x2 [expr {[cap_y $row] + $unit_l + $rim}]
}

# ---------------------------------------------------------------- INN on metal4
# Top plates are joined down each column, where the straps cross only the
# open gaps between strips, and along row 1, over LEFT.
set half [expr {$strap / 2}]
foreach column {1 2 3 4} {
    set x [centre_x $column]
    foreach row {1 2 3 4} {
        rect m4 [expr {$x - $half}] [expr {[cap_y $row] + $unit_l - $top_plate - 0.1}] \
            [expr {$x + $half}] [expr {[cap_y [expr {$row + 1}]] + $top_plate + 0.1}]
    }
}
set join_y [expr {[cap_y 1] + 0.6}]
foreach column {1 2 3} {
    rect m4 [expr {[cap_x $column] + $unit_w - $top_plate - 0.1}] $join_y \
        [expr {[cap_x [expr {$column + 1}]] + $top_plate + 0.1}] [expr {$join_y + $strap}]
}

# down the dummy gap to the strip, with VSS plates on both sides
rect m4 [expr {$inn_x - $half}] [expr {$inn_top - 0.45}] [expr {$inn_x + $half}] [expr {$join_y + $strap}]
via3 $inn_x [expr {$inn_top - 0.25}]

# ---------------------------------------------------------------- dummy top plates
# Neighbouring dummies share a metal4 bridge with a via3 to the ring, except
# across the gap that INN takes.
proc bridge {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    via3 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}
foreach row [list 0 [expr {$rows - 1}]] {
    set y [centre_y $row]
    for {set column 0} {$column < $columns - 1} {incr column} {
        if {$row == 0 && $column == 2} continue
        bridge [expr {[cap_x $column] + $unit_w - $top_plate - 0.1}] [expr {$y - 0.4}] \
            [expr {[cap_x [expr {$column + 1}]] + $top_plate + 0.1}] [expr {$y + 0.4}]
    }
}
foreach column [list 0 [expr {$columns - 1}]] {
    set x [centre_x $column]
    for {set row 0} {$row < $rows - 1} {incr row} {
        bridge [expr {$x - 0.4}] [expr {[cap_y $row] + $unit_l - $top_plate - 0.1}] \
            [expr {$x + 0.4}] [expr {[cap_y [expr {$row + 1}]] + $top_plate + 0.1}]
    }
}

# ---------------------------------------------------------------- LEFT and OUT on metal2
# Both run under plate metal3 or through the gap crossings, which INN never
# crosses, so neither faces INN.
foreach row {1 2 4 5} {
    via2 $left_x [centre_y $row]
}
via2 $out_x [centre_y 3]
rect m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] [expr {[centre_y 3] + 0.19}]

# ---------------------------------------------------------------- lines and rails
foreach {net y1 y2} $lines {
    set line($net) [list $y1 $y2]
    rect m1 0 $y1 $width $y2
}
proc line_y {net} { expr {([lindex $::line($net) 0] + [lindex $::line($net) 1]) / 2} }

# ---------------------------------------------------------------- devices
foreach name {ncol nref ninv prst pinv} {
    lassign $device($name) cell cx cy w l x
    set y [expr {$channel_y + $w / 2}]
    set at($name) $x
    set box_x [f [expr {$x - $cx}]]
    set box_y [f [expr {$y - $cy}]]
    box values ${box_x}um ${box_y}um ${box_x}um ${box_y}um
    getcell $cell child 0 0
    identify X$name
}

proc contact_x {name side} {
    lassign $::device($name) cell cx cy w l x
    expr {$x + $side * ($l / 2 + 0.145)}
}
proc gate_y {name} {
    lassign $::device($name) cell cx cy w l x
    set reach [expr {[string match p* $name] ? 0.32 : 0.275}]
    expr {$::channel_y - $reach}
}
proc mid_y {name} {
    lassign $::device($name) cell cx cy w l x
    expr {$::channel_y + $w / 2}
}

# A gate reaches its line through a li strip under the lines above it.
proc drop {name net} {
    set x $::at($name)
    set y [line_y $net]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {[gate_y $name] + 0.085}]
    mcon $x $y
}
drop ncol INCOL
drop nref INREF
drop ninv AZ
drop pinv AZ

# ---------------------------------------------------------------- COL, VREF and LEFT
# The two input switches face each other across a shared LEFT contact pair.
set sd_y [mid_y ncol]
foreach {name side net} {ncol -1 COL nref 1 VREF} {
    set x [contact_x $name $side]
    mcon $x $sd_y
    via1 $x $sd_y
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$sd_y + 0.13}]
    set port_x($net) $x
}
rect li [contact_x ncol 1] [expr {$sd_y - 0.085}] [contact_x nref -1] [expr {$sd_y + 0.085}]
mcon $left_x $sd_y
via1 $left_x $sd_y
rect m2 [expr {$left_x - 0.15}] [expr {$sd_y - 0.13}] [expr {$left_x + 0.15}] [expr {[centre_y 5] + 0.19}]

# ---------------------------------------------------------------- AZ inverter
# NMOS source to the VSS rail on metal2, clear of the drain, and both
# drains down to the AZB line
set inv_y [mid_y ninv]
set x [expr {[contact_x ninv -1] - 0.45}]
rect li $x [expr {$inv_y - 0.085}] [contact_x ninv -1] [expr {$inv_y + 0.085}]
mcon $x $inv_y
via1 $x $inv_y
rect m2 [expr {$x - 0.15}] [line_y VSS] [expr {$x + 0.15}] $inv_y
via1 $x [line_y VSS]

lassign $azb_y azb_y1 azb_y2
set azb_x1 [expr {[contact_x ninv 1] - 0.115}]
set azb_x2 [expr {[contact_x pinv -1] + 0.115}]
rect m1 $azb_x1 $azb_y1 $azb_x2 $azb_y2
foreach {name side} {ninv 1 pinv -1} {
    set x [contact_x $name $side]
    set y [mid_y $name]
    mcon $x $y
    rect m1 [expr {$x - 0.115}] $azb_y1 [expr {$x + 0.115}] [expr {$y + 0.1}]
}
mcon $at(prst) [gate_y prst]

# PMOS source up to VDDA
set x [contact_x pinv 1]
set y [mid_y pinv]
mcon $x $y
rect m1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [lindex $line(VDDA) 0]

# ---------------------------------------------------------------- reset switch
# INN comes down on metal3 over a VSS metal2 shield, which covers every line
# it crosses, and lands on the switch through via2 and via1.
set prst_y [mid_y prst]
set inn_y  [expr {$prst_y - 0.4}]
mcon $inn_x $inn_y
via1 $inn_x $inn_y
via2 $inn_x $inn_y
rect m3 [expr {$inn_x - 0.2}] 0 [expr {$inn_x + 0.2}] $inn_top
rect m2 [expr {$inn_x - 0.4}] 0 [expr {$inn_x + 0.4}] [expr {$inn_y - 0.4}]
via1 $inn_x [line_y VSS]

set out_y [expr {$prst_y + 0.5}]
set x [contact_x prst 1]
mcon $x $out_y
rect m1 [expr {$x - 0.13}] [expr {$out_y - 0.13}] [expr {$out_x + 0.18}] [expr {$out_y + 0.13}]
via1 $out_x $out_y

# ---------------------------------------------------------------- wells and taps
lassign $well wx1 wy1 wx2 wy2
rect nwell $wx1 $wy1 $wx2 $wy2
set tap_y [line_y VDDA]
box values [f [expr {$wx1 + 1.5}]]um [f [expr {$tap_y - 0.085}]]um [f [expr {$wx2 - 0.6}]]um [f [expr {$tap_y + 0.085}]]um
paint nsc
rect li [expr {$wx1 + 1.42}] [expr {$tap_y - 0.085}] [expr {$wx2 - 0.52}] [expr {$tap_y + 0.085}]
rect nsd [expr {$wx1 + 1.38}] [expr {$tap_y - 0.205}] [expr {$wx2 - 0.48}] [expr {$tap_y + 0.205}]
for {set x [expr {$wx1 + 1.7}]} {$x < $wx2 - 0.7} {set x [expr {$x + 1.0}]} {
    mcon $x $tap_y
}

set tap_y [line_y VSS]
box values 0.6um [f [expr {$tap_y - 0.085}]]um [f [expr {$width - 0.6}]]um [f [expr {$tap_y + 0.085}]]um
sky130::subconn_draw
for {set x 0.8} {$x < $width - 0.6} {set x [expr {$x + 1.0}]} {
    mcon $x $tap_y
}

# ---------------------------------------------------------------- VSS ring legs
# The dummy ring comes down both sides on metal3 to the VSS rail.
foreach {x1 x2} [list 0 0.9 [expr {$width - 0.9}] $width] {
    rect m3 $x1 0 $x2 $ring_bottom
    set x [expr {($x1 + $x2) / 2}]
    via2 $x [line_y VSS]
    via1 $x [line_y VSS]
}

# ---------------------------------------------------------------- ports
set port 1
foreach net {COL VREF} {
    set x $port_x($net)
    pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3 $port
    incr port
}
foreach net {AZ INCOL INREF} {
    lassign $line($net) y1 y2
    pin $net m1 0 $y1 0.5 $y2 $port
    incr port
}
pin OUT m2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] 0.3 6
pin INN m3 [expr {$inn_x - 0.2}] 0 [expr {$inn_x + 0.2}] 0.3 7
lassign $line(VDDA) y1 y2
pin VDDA m1 0 $y1 0.5 $y2 8
lassign $line(VSS) y1 y2
pin VSS m1 0 $y1 0.5 $y2 9

# internal nets that benches probe
pin LEFT m2 [expr {$left_x - 0.15}] 6.5 [expr {$left_x + 0.15}] 6.8 0
pin AZB m1 [expr {$azb_x2 - 1.0}] $azb_y1 [expr {$azb_x2 - 0.5}] $azb_y2 0

select top cell
gds write column_amp_network
quit -noprompt
