# ----------------------------------------------------------------------------
# tx_driver.tcl - TX row line driver layout
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- floorplan, um
set height       14.0    ;# one pixel row
set vss_top      1.0     ;# rails at the edges, shared with the flipped rows
set vpix_bottom  12.8
set n_bottom     3.35    ;# NMOS channels, gate contacts above
set p_bottom     6.67    ;# PMOS channels, gate contacts below
set well_bottom  6.0
set res_y        2.4     ;# tail resistor, turned to lie along x
set res_left     0.7     ;# end of its poly
set en_left      14.4    ;# first enable diffusion, clear of the resistor

# metal2 tracks below the NMOS row, between the rows and over the mirror
set track_y {
    TX    1.65  MIR   2.4   DB    2.4   TAIL  3.0
    VTXH  5.2   D     5.8
    PMIR  7.3   PDB   7.3   PTX   10.0
}
set track_w    {TX 0.8 PTX 1.0}    ;# others 0.4
set tx_trunk_w 1.0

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

proc via1 {x y} { cut via1 $x $y 0.26 0.26 }
proc via2 {x y} { cut via2 $x $y 0.28 0.28 }

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc track {net} { dict get $::track_y $net }

# A track is drawn last, from its outermost points only.
set reach [dict create]
proc reach {net x} { dict lappend ::reach $net $x }

proc draw_tracks {} {
    dict for {net xs} $::reach {
        set y [track $net]
        set w [expr {[dict exists $::track_w $net] ? [dict get $::track_w $net] : 0.4}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- device cells
# Each generator call is made once, and its channel box (all fingers) is
# measured so that devices are placed by their channels.
proc device {name kind w l nf side} {
    global geometry
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {1 - $top}] full_metal 1]
    load $cell -silent
    box values -50um -50um 50um 50um
    select area [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $kind]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set pad [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set geometry($name) [dict create cell $cell l $l nf $nf side $side pad $pad \
        x1 [expr {$x1 / 200.0}] y1 [expr {$y1 / 200.0}] y2 [expr {$y2 / 200.0}]]
}

# Place a device with its channel's lower-left corner at x y, and return
# the geometry of that instance.
proc place {name x y} {
    global geometry
    set g $geometry($name)
    set ox [f [expr {$x - [dict get $g x1]}]]
    set oy [f [expr {$y - [dict get $g y1]}]]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell [dict get $g cell] child 0 0
    set height [expr {[dict get $g y2] - [dict get $g y1]}]
    dict merge $g [dict create x $x y $y top [expr {$y + $height}]]
}

proc span {name} {
    global geometry
    set g $geometry($name)
    set nf [dict get $g nf]
    expr {$nf * [dict get $g l] + ($nf - 1) * 0.29}
}

proc gate_x {d i} {
    expr {[dict get $d x] + $i * ([dict get $d l] + 0.29)}
}
proc gate_mid {d i} {
    expr {[gate_x $d $i] + [dict get $d l] / 2.0}
}
proc strip_x {d j} {
    expr {[gate_x $d $j] - 0.145}
}
proc pad_y {d} {
    if {[dict get $d side] eq "top"} {
        return [expr {[dict get $d top] + [dict get $d pad]}]
    }
    expr {[dict get $d y] - [dict get $d pad]}
}

# metal1 bar over the gate contacts of fingers first to last
proc gate_bar {d first last} {
    set x1 [gate_x $d $first]
    set x2 [expr {[gate_x $d $last] + [dict get $d l]}]
    set y [pad_y $d]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# metal1 bar over the gate contacts of single-finger devices
proc pad_bar {devices} {
    set first [lindex $devices 0]
    set last  [lindex $devices end]
    set y [pad_y $first]
    rect m1 [expr {[gate_mid $first 0] - 0.145}] [expr {$y - 0.115}] \
        [expr {[gate_mid $last 0] + 0.145}] [expr {$y + 0.115}]
}

# Tie a gate contact to the strip beside it (dummies).
proc gate_to_strip {d finger j} {
    set x [strip_x $d $j]
    set y [pad_y $d]
    set gx [gate_mid $d $finger]
    if {[dict get $d side] eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $d top] - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {[dict get $d y] + 0.3}]
    }
    rect m1 [expr {min($x, $gx) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $gx) + 0.115}] [expr {$y + 0.115}]
}

# Strip j out of the row to a track (with a via) or to a rail (without).
proc strip_to {d j net} {
    set x [strip_x $d $j]
    switch $net {
        VSS  { rect m1 [expr {$x - 0.115}] [expr {$::vss_top - 0.1}] [expr {$x + 0.115}] [dict get $d y] }
        VPIX { rect m1 [expr {$x - 0.115}] [dict get $d top] [expr {$x + 0.115}] [expr {$::vpix_bottom + 0.1}] }
        -    {}
        default {
            set y [track $net]
            if {$y < [dict get $d y]} {
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.115}] [dict get $d y]
            }
            via1 $x $y
            reach $net $x
        }
    }
}

proc strips {d nets} {
    set j 0
    foreach net $nets {
        strip_to $d $j $net
        incr j
    }
}

# ---------------------------------------------------------------- devices
# name kind w l fingers gate-side
device en      nfet_01v8     1    0.15 1  top
device pair    nfet_01v8_lvt 1    0.5  8  top
device pair_dm nfet_01v8_lvt 1    0.5  1  top
device pd      nfet_01v8     1    0.15 1  top
device invn    nfet_01v8     0.5  0.15 1  top
device mirror  pfet_01v8_lvt 5    1    18 bottom
device switch  pfet_01v8     1    0.15 1  bottom

set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 8.5 m 1 nx 1 guard 0]

load tx_driver -silent
box values 0 0 0 0

# a row of devices from x, each followed by its gap between diffusions
proc row {items x y} {
    set x [expr {$x + 0.29}]
    set placed {}
    foreach {name gap} $items {
        lappend placed [place $name $x $y]
        set x [expr {$x + [span $name] + 0.58 + $gap}]
    }
    return $placed
}

# ---------------------------------------------------------------- NMOS row
# XMen and XMpd are four single fingers each, because the generator
# staggers the gate contacts of 0.15 um fingers above and below the row.
set items {}
foreach i {1 2 3 4} { lappend items en 0.27 }
lappend items pair_dm 0.27 pair 0.27 pair_dm 0.4
foreach i {1 2 3 4} { lappend items pd 0.27 }
lset items end 0.37
lappend items invn 0
set placed [row $items $en_left $n_bottom]
set en_row   [lrange $placed 0 3]
lassign [lrange $placed 4 6] dummy_left pair dummy_right
set pd_row   [lrange $placed 7 10]
set invn     [lindex $placed 11]

# ---------------------------------------------------------------- enable and tail
# XMen's sources reach the resistor on a metal1 bar below the TAIL track.
set tails_y [expr {$res_y - 0.15}]
foreach d $en_row {
    strips $d {- TAIL}
    set x [strip_x $d 0]
    rect m1 [expr {$x - 0.115}] $tails_y [expr {$x + 0.115}] [dict get $d y]
}
# Turned, the resistor's poly ends 6.33 um either side of its centre and
# each head's metal1 runs from 4.195 to 6.3 um.
set res_x [expr {$res_left + 6.33}]
box values [f $res_x]um [f $res_y]um [f $res_x]um [f $res_y]um
getcell $resistor 90 child 0 0
rect m1 [expr {$res_x + 4.195}] $tails_y [expr {[strip_x [lindex $en_row 3] 0] + 0.115}] [expr {$tails_y + 0.3}]
rect m1 [expr {$res_x - 6.3}] [expr {$vss_top - 0.1}] [expr {$res_x - 4.195}] [expr {$res_y + 0.295}]

pad_bar $en_row
set d_x [gate_mid [lindex $en_row 1] 0]
rect m1 [expr {$d_x - 0.145}] [pad_y [lindex $en_row 1]] [expr {$d_x + 0.145}] [expr {[track D] + 0.13}]
via1 $d_x [track D]
reach D 0.2

# ---------------------------------------------------------------- input pair
# XMinr (A) and XMinf (B) as A A B B B B A A, drains MIR and TX between
# shared TAIL strips, with a dummy on VSS at each end.
strips $pair {TAIL MIR TAIL TX TAIL TX TAIL MIR TAIL}
foreach d [list $dummy_left $dummy_right] {
    strips $d {VSS VSS}
    gate_to_strip $d 0 0
}

# XMinf's gate (TX) on the inner fingers, VTXH on the outer ones joined
# on metal2 between the rows
gate_bar $pair 0 1
gate_bar $pair 2 5
gate_bar $pair 6 7
foreach finger {1 6} {
    set x [gate_mid $pair $finger]
    rect m1 [expr {$x - 0.145}] [pad_y $pair] [expr {$x + 0.145}] [expr {[track VTXH] + 0.13}]
    via1 $x [track VTXH]
    reach VTXH $x
}

# trunks on metal3: MIR over XMinr's left drain, TX over the middle of
# the pair, VTXH over XMinr's right drain and through the whole height
set mir_x  [strip_x $pair 1]
set tx_x   [strip_x $pair 4]
set vtxh_x [strip_x $pair 7]
stack $tx_x [pad_y $pair]

# ---------------------------------------------------------------- pull-down and inverter
foreach d $pd_row {
    strips $d {VSS TX}
}
pad_bar $pd_row
set last [lindex $pd_row end]
dict set track_y GDB [pad_y $last]
via1 [gate_mid $last 0] [track GDB]
reach GDB [gate_mid $last 0]

strips $invn {VSS DB}
set inv_x  [gate_mid $invn 0]
set db_x   [expr {[strip_x $invn 1] + 0.7}]
set width  [expr {$db_x + 0.6}]

# ---------------------------------------------------------------- PMOS row
# XMinvp sits over XMinvn, XMkill left of it, and the mirror ends next to
# XMkill. Gates of both switches and of XMinvn join on one metal1 riser.
set invp_x [expr {$inv_x - 0.075}]
set invp [place switch $invp_x $p_bottom]
set kill [place switch [expr {$invp_x - 1.0}] $p_bottom]
set mirror_x [expr {$invp_x - 1.0 - 0.97 - [span mirror]}]
set mirror [place mirror $mirror_x $p_bottom]

strips $kill {PMIR VPIX}
strips $invp {VPIX PDB}
pad_bar [list $kill $invp]
rect m1 [expr {$inv_x - 0.145}] [pad_y $invn] [expr {$inv_x + 0.145}] [pad_y $invp]
via1 $inv_x [track D]
reach D $inv_x

# ---------------------------------------------------------------- mirror
# XMmd (A) and XMmo (B) units of two fingers around their drain, as
# A B B A A B B A, between dummy fingers on VPIX.
strips $mirror {VPIX VPIX PMIR VPIX PTX VPIX PTX VPIX PMIR VPIX PMIR VPIX PTX VPIX PTX VPIX PMIR VPIX VPIX}
gate_to_strip $mirror 0 0
gate_to_strip $mirror 17 18
gate_bar $mirror 1 16
stack $mir_x [pad_y $mirror]

# three vias on each output drain, their metal1 widened as one
foreach j {4 6 12 14} {
    set x [strip_x $mirror $j]
    set y [track PTX]
    via1 $x [expr {$y - 0.35}]
    via1 $x [expr {$y + 0.35}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.48}] [expr {$x + 0.18}] [expr {$y + 0.48}]
}

# ---------------------------------------------------------------- trunks
foreach {net x} [list MIR $mir_x PMIR $mir_x VTXH $vtxh_x DB $db_x PDB $db_x GDB $db_x] {
    via2 $x [track $net]
    reach $net $x
}
foreach net {TX PTX} {
    foreach offset {-0.3 0.3} {
        via2 [expr {$tx_x + $offset}] [track $net]
        reach $net [expr {$tx_x + $offset}]
    }
}
rect m3 [expr {$mir_x - 0.2}] [expr {[track MIR] - 0.2}] [expr {$mir_x + 0.2}] [expr {[track PMIR] + 0.2}]
rect m3 [expr {$tx_x - $tx_trunk_w / 2}] [expr {[track TX] - 0.4}] [expr {$tx_x + $tx_trunk_w / 2}] [expr {[track PTX] + 0.5}]
rect m3 [expr {$vtxh_x - 0.2}] 0 [expr {$vtxh_x + 0.2}] $height
rect m3 [expr {$db_x - 0.2}] [expr {[track DB] - 0.2}] [expr {$db_x + 0.2}] [expr {[track PDB] + 0.2}]
reach PTX [expr {$width - 0.2}]    ;# output bus out to the right edge

draw_tracks

# ---------------------------------------------------------------- rails, taps and well
rect m1 0 0 $width $vss_top
rect m1 0 $vpix_bottom $width $height

box values [f 0.5]um [f 0.42]um [f [expr {$width - 0.5}]]um [f 0.59]um
sky130::subconn_draw
rect mcon 0.5 0.42 [expr {$width - 0.5}] 0.59

set well_left [expr {$mirror_x - 0.29 - 0.6}]
set ntap_y    [expr {$height - 0.6}]
rect nwell $well_left $well_bottom $width $height
rect nsd [expr {$well_left + 0.475}] [expr {$ntap_y - 0.125}] [expr {$width - 0.475}] [expr {$ntap_y + 0.295}]
rect nsc [expr {$well_left + 0.6}] $ntap_y [expr {$width - 0.6}] [expr {$ntap_y + 0.17}]
rect li  [expr {$well_left + 0.52}] $ntap_y [expr {$width - 0.52}] [expr {$ntap_y + 0.17}]
rect mcon [expr {$well_left + 0.6}] $ntap_y [expr {$width - 0.6}] [expr {$ntap_y + 0.17}]

# ---------------------------------------------------------------- ports
set tx_half [expr {[dict get $track_w PTX] / 2}]
pin D    m2 0 [expr {[track D] - 0.2}] 0.4 [expr {[track D] + 0.2}] 1
pin TX   m2 [expr {$width - 0.6}] [expr {[track PTX] - $tx_half}] $width [expr {[track PTX] + $tx_half}] 2
pin VTXH m3 [expr {$vtxh_x - 0.2}] [expr {$height - 0.4}] [expr {$vtxh_x + 0.2}] $height 3
pin VPIX m1 0 $vpix_bottom 0.6 $height 4
pin VSS  m1 0 0 0.6 $vss_top 5

select top cell
gds write tx_driver
quit -noprompt
