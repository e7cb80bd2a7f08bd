# ----------------------------------------------------------------------------
# column_sh.tcl - column sample-and-hold layout
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes, um
# kind, w, l, centre x, and the nets of its left diffusion, right
# diffusion and gate, as in the S/H schematic
set devices {
    bn  {nfet_01v8     0.42 0.15  2.2 VCMSH OUT  SHB}
    hin {nfet_01v8     0.42 0.15  5.0 VSS   SHHB SHH}
    tin {nfet_01v8     0.42 0.15  7.8 VSS   SHTB SHT}
    tn  {nfet_01v8_lvt 0.42 0.15 10.6 IN    TOP  SHT}
    tp  {pfet_01v8_lvt 1.00 0.35 15.6 IN    TOP  SHTB}
    tip {pfet_01v8     0.84 0.15 18.6 VDDA  SHTB SHT}
    hip {pfet_01v8     0.84 0.15 21.6 VDDA  SHHB SHH}
    hp  {pfet_01v8_lvt 0.42 0.35 24.6 VRH   TOP  SHHB}
}
set cap_w        22.2
set cap_l        22.2
set width        28.0

# ---------------------------------------------------------------- floorplan, um
# Lines run the width of the slice on metal2, the switch lines lowest and
# furthest from the plate. IN, SHTB and SHHB are local.
set tracks {
    SHH   0.45
    SHB   1.05
    SHT   1.65
    VRH   2.25
    VCMSH 2.85
    VDDA  3.45
    VSS   4.05
    SHHB  4.65
    SHTB  5.25
    IN    5.85
}
set global       {SHH SHB SHT VRH VCMSH VDDA VSS}
set track_w      0.30
set ring_bottom  6.40
set jog_y        6.90    ;# gate li runs to its drop column here
set row_y        8.15    ;# channel centres
set ring_top     9.25
set strap_y      9.30    ;# TOP strap on metal2
set plate_bottom 10.80   ;# metal3 bottom plate, OUT
set gate_offset  1.0     ;# gate drop column right of the gate
set nmos_ring    {0.6 12.2}
set pmos_ring    {13.6 26.6}
set in_x         13.0    ;# IN riser on metal3 from the bottom edge
set top_x        17.0    ;# TOP riser to the metal4 plate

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

proc place {cell x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $cell child 0 0
}

proc bbox_of {cell types} {
    load $cell -silent
    box values -20um -20um 20um 20um
    select area $types
    set bbox [select bbox]
    select clear
    lmap value $bbox {expr {$value / 200.0}}
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc line {net x1 x2} {
    set y $::track($net)
    rect m2 $x1 [expr {$y - $::track_w / 2}] $x2 [expr {$y + $::track_w / 2}]
}

# A drop runs on metal1 from a device down to its line.
proc drop {net x top w} {
    set y $::track($net)
    rect m1 [expr {$x - $w / 2}] [expr {$y - 0.13}] [expr {$x + $w / 2}] $top
    via1 $x $y
    lappend ::drops($net) $x
}

# ---------------------------------------------------------------- device cells
# Gate contacts sit below the channel on li alone, so the diffusion drops
# on metal1 pass over them.
set common {nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1 viagate 0}
set channel_types {
    nfet_01v8     nfet
    nfet_01v8_lvt nfetlvt
    pfet_01v8     pfet
    pfet_01v8_lvt pfetlvt
}
foreach {name spec} $devices {
    lassign $spec kind w l x left right gate
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l {*}$common]
    lassign [bbox_of $cell($name) [dict get $channel_types $kind]] x1 y1 x2 y2
    set offset($name) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    set half($name) [expr {($y2 - $y1) / 2}]
    lassign [bbox_of $cell($name) polycont] x1 y1 x2 y2
    set pad($name) [expr {$y1 - [lindex $offset($name) 1]}]
}
set plate [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
lassign [bbox_of $plate m3] x1 y1 x2 y2
set plate_half_h [expr {($y2 - $y1) / 2}]
lassign [bbox_of $plate mimcc] x1 y1 x2 y2
set contact_bottom $y1
lassign [bbox_of $plate via3] x1 y1 x2 y2
set strip_offset [expr {($x1 + $x2) / 2}]

load column_sh -silent
box values 0 0 0 0
snap internal

# ---------------------------------------------------------------- lines
foreach {net y} $tracks {
    set track($net) $y
}
foreach net $global {
    line $net 0 $width
}

# ---------------------------------------------------------------- devices
foreach {name spec} $devices {
    lassign $spec kind w l x left right gate
    lassign $offset($name) ox oy
    place $cell($name) [expr {$x - $ox}] [expr {$row_y - $oy}]
    set bottom [expr {$row_y - $half($name)}]
    set top    [expr {$row_y + $half($name)}]

    # diffusions
    foreach side {-1 1} net [list $left $right] {
        set sd_x($name,$side) [expr {$x + $side * ($l / 2 + 0.145)}]
        if {$net in {TOP OUT}} {
            rect m1 [expr {$sd_x($name,$side) - 0.115}] $top [expr {$sd_x($name,$side) + 0.115}] [expr {$strap_y + 0.13}]
            via1 $sd_x($name,$side) $strap_y
            set up($name) $sd_x($name,$side)
        } else {
            drop $net $sd_x($name,$side) [expr {$bottom + 0.1}] 0.23
        }
    }

    # gate down to the jog, across to its drop column
    set gate_x [expr {$x + $gate_offset}]
    set pad_y  [expr {$row_y + $pad($name)}]
    rect li [expr {$x - 0.085}] [expr {$jog_y - 0.085}] [expr {$x + 0.085}] [expr {$pad_y + 0.05}]
    rect li [expr {$x - 0.085}] [expr {$jog_y - 0.085}] [expr {$gate_x + 0.085}] [expr {$jog_y + 0.085}]
    mcon $gate_x $jog_y
    drop $gate $gate_x [expr {$jog_y + 0.115}] 0.29
}

# ---------------------------------------------------------------- local lines
foreach net {IN SHTB SHHB} {
    set xs [lsort -real $drops($net)]
    line $net [expr {[lindex $xs 0] - 0.18}] [expr {[lindex $xs end] + 0.18}]
}
rect m3 [expr {$in_x - 0.2}] 0 [expr {$in_x + 0.2}] [expr {$track(IN) + 0.19}]
via2 $in_x $track(IN)

# ---------------------------------------------------------------- substrate and well
# p-tap ring round the NMOS row on VSS, n-well with its n-tap ring round
# the PMOS row on VDDA, each dropped to its line at its outer side
set tap_y [expr {$ring_bottom + 0.6}]
lassign $nmos_ring left right
box values [f $left]um [f $ring_bottom]um [f $right]um [f $ring_top]um
sky130::subconn_guard_draw
mcon $left $tap_y
drop VSS $left [expr {$tap_y + 0.1}] 0.29

lassign $pmos_ring left right
box values [f $left]um [f $ring_bottom]um [f $right]um [f $ring_top]um
sky130::nwell_draw
mcon $right $tap_y
drop VDDA $right [expr {$tap_y + 0.1}] 0.29

# ---------------------------------------------------------------- hold capacitor
set plate_x [expr {$width / 2}]
set plate_y [expr {$plate_bottom + $plate_half_h}]
place $plate $plate_x $plate_y

# OUT: metal3 tab off the plate down to the bottom-plate switch
set out_x $up(bn)
rect m3 [expr {$out_x - 0.25}] [expr {$strap_y + 0.3}] [expr {$out_x + 0.25}] [expr {$plate_bottom + 0.1}]
rect m2 [expr {$out_x - 0.15}] [expr {$strap_y - 0.18}] [expr {$out_x + 0.15}] [expr {$strap_y + 0.69}]
via2 $out_x [expr {$strap_y + 0.5}]

# TOP: strap over the three switches, up to a metal4 tab off the top plate.
# The strap runs low because its metal3 pad must keep 1.2 um from the
# bottom plate and 1.34 um from the MIM layer.
rect m2 [expr {$up(tn) - 0.18}] [expr {$strap_y - 0.15}] [expr {$up(hp) + 0.18}] [expr {$strap_y + 0.15}]
via2 $top_x $strap_y
set via3_x [expr {$top_x + 0.6}]
rect m3 [expr {$top_x - 0.19}] [expr {$strap_y - 0.22}] [expr {$via3_x + 0.22}] [expr {$strap_y + 0.22}]
via3 $via3_x $strap_y
set m4_top [expr {$plate_y + $contact_bottom + 0.3}]
rect m4 [expr {$via3_x - 0.3}] [expr {$strap_y - 0.25}] [expr {$via3_x + 0.3}] $m4_top

# ---------------------------------------------------------------- ports
# OUT is labelled on the generator's bottom-plate strip, right of the plate.
set strip_x [expr {$plate_x + $strip_offset}]
pin IN  m3 [expr {$in_x - 0.2}] 0 [expr {$in_x + 0.2}] 0.4 1
pin OUT m4 [expr {$strip_x - 0.2}] [expr {$plate_y + 10.0}] [expr {$strip_x + 0.2}] [expr {$plate_y + 10.6}] 2
set index 3
foreach net {VCMSH VRH SHT SHB SHH VDDA VSS} {
    set y $track($net)
    pin $net m2 0 [expr {$y - $track_w / 2}] 0.6 [expr {$y + $track_w / 2}] $index
    incr index
}

# top plate, probed by the linearity bench
rect m4 [expr {$via3_x - 0.3}] [expr {$strap_y - 0.25}] [expr {$via3_x + 0.3}] [expr {$strap_y + 0.35}]
label TOP c m4

select top cell
gds write column_sh
quit -noprompt
