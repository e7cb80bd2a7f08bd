# ----------------------------------------------------------------------------
# ota.tcl - folded-cascode OTA layout
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- floorplan, um
set width        28.0
set middle       14.0
set tap_left     0.6
set tap_right    [expr {$width - 0.6}]
set bus_w        0.40    ;# metal2 channel buses
set bus_pitch    0.70
set trunk_w      0.40    ;# metal3 trunks

# Metal3 trunk of each net that leaves its row
set trunk_x {
    VSS   9.6   FOLDA 10.4  MIRA  11.2  VBP   12.0  TAIL  12.8  IBIAS 13.6
    VCN  14.4   VCP   15.2  VDDA  16.0  OUT   16.8  FOLDB 17.6
}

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

# metal1 up to a trunk
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc trunk {net} { dict get $::trunk_x $net }

# ---------------------------------------------------------------- device cells
# Each generator call is made once. The cell's channel box (all fingers)
# is measured so that rows are placed by their channels.
proc device {name kind w l nf side} {
    global geometry
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {1 - $top}] full_metal 1]
    load $cell -silent
    box values -50um -50um 50um 50um
    select area [dict get {nfet_01v8 nfet pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $kind]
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

proc gate_x {d i} {
    expr {[dict get $d x] + $i * ([dict get $d l] + 0.29)}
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

# metal1 bar over the gate contacts of fingers first to last, stretched
# to cover the points in reach
proc gate_bar {d first last {reach {}}} {
    set x1 [gate_x $d $first]
    set x2 [expr {[gate_x $d $last] + [dict get $d l]}]
    foreach x $reach {
        set x1 [expr {min($x1, $x - 0.18)}]
        set x2 [expr {max($x2, $x + 0.18)}]
    }
    set y [pad_y $d]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Tie a gate contact to the strip beside it (dummies and diodes).
proc gate_to_strip {d finger j} {
    set x [strip_x $d $j]
    set y [pad_y $d]
    set gx [expr {[gate_x $d $finger] + [dict get $d l] / 2}]
    if {[dict get $d side] eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $d top] - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {[dict get $d y] + 0.3}]
    }
    rect m1 [expr {min($x, $gx) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $gx) + 0.115}] [expr {$y + 0.115}]
}

# via1 onto a bus, which then reaches at least this far
proc bus_via {x y} {
    via1 $x $y
    dict lappend ::bus_reach [f $y] $x
}

# Strip j down (or up) to its bus, with a via1 there.
proc strip_to {d j bus_y} {
    set x [strip_x $d $j]
    if {$bus_y < [dict get $d y]} {
        rect m1 [expr {$x - 0.115}] [expr {$bus_y - 0.18}] [expr {$x + 0.115}] [dict get $d y]
    } elseif {$bus_y > [dict get $d top]} {
        rect m1 [expr {$x - 0.115}] [dict get $d top] [expr {$x + 0.115}] [expr {$bus_y + 0.18}]
    }
    bus_via $x $bus_y
}

# Strips by net: each net in nets names strip 0, 1, ...; "-" is left open.
proc strips {d nets buses} {
    set j 0
    foreach net $nets {
        if {$net ne "-"} {
            strip_to $d $j [dict get $buses $net]
        }
        incr j
    }
}

# Buses are metal2, each on its trunk where it has one, and drawn last
# from their outermost vias only, to keep their capacitance down.
set bus_reach [dict create]
proc buses {buses} {
    foreach {net y} $buses {
        dict set ::bus_reach [f $y] {}
        if {[dict exists $::trunk_x $net]} {
            via2 [trunk $net] $y
            dict lappend ::bus_reach [f $y] [trunk $net]
        }
    }
}

proc draw_buses {} {
    dict for {y reach} $::bus_reach {
        set x1 [expr {[tcl::mathfunc::min {*}$reach] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach] + 0.2}]
        rect m2 $x1 [expr {$y - $::bus_w / 2}] $x2 [expr {$y + $::bus_w / 2}]
    }
}

proc channel {nets bottom} {
    set buses {}
    set y [expr {$bottom + $::bus_pitch / 2}]
    foreach net $nets {
        lappend buses $net $y
        set y [expr {$y + $::bus_pitch}]
    }
    return $buses
}

proc channel_top {bottom nets} {
    expr {$bottom + [llength $nets] * $::bus_pitch}
}

proc ptap {x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    sky130::subconn_draw
    rect mcon $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

proc ntap {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    rect nsc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

# ---------------------------------------------------------------- devices
# name kind w l fingers gate-side
device bias     nfet_01v8     1    2   8  bottom
device bias_dm  nfet_01v8     1    2   1  bottom
device tail     nfet_01v8     1    2   6  top
device tail_dm  nfet_01v8     1    2   1  top
device vcn      nfet_01v8     0.42 4   1  top
device mirror   nfet_01v8     2    2  10  bottom
device pcp      pfet_01v8_lvt 0.42 1.5 1  top
device pcasc    pfet_01v8_lvt 8    2   3  top
device bpcn     pfet_01v8     8    2   2  top
device psrc_dm  pfet_01v8     8    2   1  top
device psrc     pfet_01v8     8    2  10  top
device pair     nfet_01v8     2.5  1   8  top
device pair_dm  nfet_01v8     2.5  1   1  top

load ota -silent
box values 0 0 0 0

proc span {name} {
    global geometry
    set g $geometry($name)
    set nf [dict get $g nf]
    expr {$nf * [dict get $g l] + ($nf - 1) * 0.29}
}

# a row of devices centred on x, each followed by its gap
proc row {items y} {
    set total 0
    foreach {name gap} $items {
        set total [expr {$total + [span $name] + 0.58 + $gap}]
    }
    set x [expr {$::middle - $total / 2 + 0.29}]
    set placed {}
    foreach {name gap} $items {
        lappend placed [place $name $x $y]
        set x [expr {$x + [span $name] + 0.58 + $gap}]
    }
    return $placed
}

# ---------------------------------------------------------------- bottom tap
set y 0.30
ptap $tap_left $y $tap_right [expr {$y + 0.17}]
stack [trunk VSS] [expr {$y + 0.085}]
set trunk_bottom $y

# ---------------------------------------------------------------- bias rows
# XMNREF (I), XMNTAIL (T), XMNBP and XMNCP interleaved on IBIAS gates,
# sources shared; both rows feed one channel between them.
set r1_y [expr {$y + 0.17 + 1.1}]
lassign [row {bias_dm 0.27 bias 0.27 bias_dm 0} $r1_y] r1_dl r1 r1_dr
set ch12_nets {VSS TAIL IBIAS VBP VCP VCN}
set ch12_bottom [expr {[dict get $r1 top] + 0.25}]
set ch12 [channel $ch12_nets $ch12_bottom]
set r2_y [expr {[channel_top $ch12_bottom $ch12_nets] + 0.25}]
lassign [row {tail_dm 0.27 tail 0.27 vcn 0} $r2_y] r2_dl r2 r2_cn
buses $ch12

strips $r1 {VBP VSS TAIL VSS IBIAS VSS TAIL VSS VCP} $ch12
foreach d [list $r1_dl $r1_dr $r2_dl] {
    strips $d {VSS VSS} $ch12
    gate_to_strip $d 0 0
}
gate_bar $r1 0 7 [list [trunk IBIAS]]
stack [trunk IBIAS] [pad_y $r1]

strips $r2 {TAIL VSS IBIAS VSS TAIL VSS VSS} $ch12
gate_bar $r2 0 4 [list [trunk IBIAS]]
stack [trunk IBIAS] [pad_y $r2]
gate_to_strip $r2 5 6

# XMNCN, diode on VCN, its source bridged to the dummy's strip because a
# via of its own would crowd the row below
strips $r2_cn {- VCN} $ch12
set x1 [expr {[strip_x $r2 6] - 0.115}]
set x2 [expr {[strip_x $r2_cn 0] + 0.115}]
rect m1 $x1 [expr {$r2_y - 0.4}] $x2 [expr {$r2_y - 0.17}]
rect m1 [expr {$x2 - 0.23}] [expr {$r2_y - 0.4}] $x2 $r2_y
gate_to_strip $r2_cn 0 1

# ---------------------------------------------------------------- NMOS mirror and cascodes
# XMNMA (A) and XMNMB (B) as A A B B B B A A between dummies. The NMOS
# cascodes lie turned above them, each one finger of the full width,
# because narrow fingers cost a decibel of gain in the kit's width bins.
set r3_y [expr {[dict get $r2 top] + 1.35}]
lassign [row {mirror 0} $r3_y] r3
set ch34_nets {VSS SINKA SINKB}
set ch34_bottom [expr {[dict get $r3 top] + 0.25}]
set ch34 [channel $ch34_nets $ch34_bottom]
buses $ch34

strips $r3 {VSS VSS SINKA VSS SINKB VSS SINKB VSS SINKA VSS VSS} $ch34
gate_to_strip $r3 0 0
gate_to_strip $r3 9 10
gate_bar $r3 1 8 [list [trunk MIRA]]
stack [trunk MIRA] [pad_y $r3]

# Turned clockwise, XMNCA has its channel from -4.155 to 3.845 about the
# origin and its gate contact on the right; XMNCB is its mirror image.
set ncasc_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 8 l 1 nf 1 m 1 \
    guard 0 topc 1 botc 0 full_metal 1]
set r4_c [expr {[channel_top $ch34_bottom $ch34_nets] + 0.25 + 0.79}]
set r4_top [expr {$r4_c + 0.79}]
foreach {orient origin} [list 90 [expr {$middle - 0.9 - 3.845}] 270 [expr {$middle + 0.9 + 3.845}]] {
    box values [f $origin]um [f $r4_c]um [f $origin]um [f $r4_c]um
    getcell $ncasc_cell $orient child 0 0
}
set pad_a [expr {$middle - 0.9 + 0.275}]
set pad_b [expr {$middle + 0.9 - 0.275}]
rect m1 [expr {$pad_a - 0.115}] [expr {$r4_c - 0.115}] [expr {$pad_b + 0.115}] [expr {$r4_c + 0.115}]
stack [trunk VCN] $r4_c

# sources down to the channel, drains up to their trunks
set low  [expr {$r4_c - 0.645}]
set high [expr {$r4_c + 0.645}]
foreach {net x} [list SINKA [expr {$middle - 7.5}] SINKB [expr {$middle + 7.5}]] {
    set y [dict get $ch34 $net]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.18}] [expr {$x + 0.115}] $low
    bus_via $x $y
}
stack [trunk MIRA] $high
stack [trunk OUT] $high

# ---------------------------------------------------------------- well boundary
set tap_y [expr {$r4_top + 0.4}]
ptap $tap_left $tap_y $tap_right [expr {$tap_y + 0.17}]
stack [trunk VSS] [expr {$tap_y + 0.085}]

# n-well from here to the top tap
set well_bottom [expr {$tap_y + 0.17 + 0.6}]
set ntap_y [expr {$well_bottom + 0.45}]

# XMPCP at the left end, a diode on VCP, carried to its trunk on metal2;
# its source joins the n-well tap.
set pcp [place pcp 1.39 [expr {$ntap_y - 0.2}]]
set pcp_mid [expr {$ntap_y + 0.01}]
gate_to_strip $pcp 0 0
via1 [strip_x $pcp 0] $pcp_mid
rect m2 [expr {[strip_x $pcp 0] - 0.13}] [expr {$pcp_mid - 0.2}] [trunk VCP] [expr {$pcp_mid + 0.2}]
via2 [trunk VCP] $pcp_mid
set ntap_x [expr {[strip_x $pcp 1] + 0.6}]
ntap $ntap_x $ntap_y 27.2 [expr {$ntap_y + 0.17}]
rect m1 [expr {[strip_x $pcp 1] - 0.115}] [expr {$ntap_y - 0.03}] $ntap_x [expr {$ntap_y + 0.2}]
stack [trunk VDDA] [expr {$ntap_y + 0.085}]

# ---------------------------------------------------------------- PMOS cascodes, XMPBP and XMPCN
set r5_y [expr {$ntap_y + 1.2}]
lassign [row {pcasc 0.8 psrc_dm 0.27 bpcn 0.27 psrc_dm 0.8 pcasc 0} $r5_y] r5a r5dl r5m r5dr r5b
set r5_nets {VDDA FOLDA MIRA VBP VCN OUT FOLDB}
set r5_buses [channel $r5_nets [expr {$r5_y + 0.6}]]
buses $r5_buses

strips $r5a {FOLDA MIRA FOLDA MIRA} $r5_buses
strips $r5b {OUT FOLDB OUT FOLDB} $r5_buses
strips $r5m {VBP VDDA VCN} $r5_buses
gate_to_strip $r5m 0 0
gate_bar $r5m 0 1
foreach d [list $r5dl $r5dr] {
    strips $d {VDDA VDDA} $r5_buses
    gate_to_strip $d 0 0
}

# cascode gates joined over the middle on metal2
gate_bar $r5a 0 2
gate_bar $r5b 0 2
set x1 [expr {[gate_x $r5a 2] + 1}]
set x2 [expr {[gate_x $r5b 0] + 1}]
via1 $x1 [pad_y $r5a]
via1 $x2 [pad_y $r5b]
rect m2 [expr {$x1 - 0.13}] [expr {[pad_y $r5a] - 0.2}] [expr {$x2 + 0.13}] [expr {[pad_y $r5a] + 0.2}]
via2 [trunk VCP] [pad_y $r5a]

# ---------------------------------------------------------------- PMOS current sources
# XMPSA (A) and XMPSB (B) units in two rows, A A B B B B A A over
# B B A A A A B B, each pair of fingers around its own drain.
set ps_nets {VDDA FOLDA FOLDB}
set r6_y [expr {[dict get $r5a top] + 1.0}]
lassign [row {psrc 0} $r6_y] r6
set r6_buses [channel $ps_nets [expr {$r6_y + 0.6}]]
buses $r6_buses
strips $r6 {VDDA VDDA FOLDB VDDA FOLDA VDDA FOLDA VDDA FOLDB VDDA VDDA} $r6_buses

set r7_y [expr {[dict get $r6 top] + 1.0}]
lassign [row {psrc 0} $r7_y] r7
set r7_buses [channel $ps_nets [expr {$r7_y + 0.6}]]
buses $r7_buses
strips $r7 {VDDA VDDA FOLDA VDDA FOLDB VDDA FOLDB VDDA FOLDA VDDA VDDA} $r7_buses

foreach d [list $r6 $r7] {
    gate_to_strip $d 0 0
    gate_to_strip $d 9 10
    gate_bar $d 1 8 [list [trunk VBP]]
    stack [trunk VBP] [pad_y $d]
}

set ntap2_y [expr {[pad_y $r7] + 0.8}]
ntap 0.8 $ntap2_y 27.2 [expr {$ntap2_y + 0.17}]
stack [trunk VDDA] [expr {$ntap2_y + 0.085}]
set well_top [expr {$ntap2_y + 0.17 + 0.45}]
rect nwell 0.3 $well_bottom 27.7 $well_top

# ---------------------------------------------------------------- input pair
# XMNINP (A) and XMNINN (B) as A A B B B B A A, drains FOLDA and FOLDB
# between shared TAIL strips, with a dummy on VSS at each end.
set pair_nets {VSS TAIL FOLDA FOLDB}
set pair_bottom [expr {$well_top + 0.4}]
set pair_buses [channel $pair_nets $pair_bottom]
set r8_y [expr {[channel_top $pair_bottom $pair_nets] + 0.25}]
lassign [row {pair_dm 0.27 pair 0.27 pair_dm 0} $r8_y] r8_dl r8 r8_dr
buses $pair_buses
strips $r8 {TAIL FOLDA TAIL FOLDB TAIL FOLDB TAIL FOLDA TAIL} $pair_buses
foreach d [list $r8_dl $r8_dr] {
    strips $d {VSS VSS} $pair_buses
    gate_to_strip $d 0 0
}

# side taps for the pair
foreach x {0.8 26.9} {
    ptap $x [expr {$pair_bottom + 0.2}] [expr {$x + 0.3}] [expr {[dict get $r8 top] + 0.2}]
    bus_via [expr {$x + 0.15}] [dict get $pair_buses VSS]
}

# INN on the inner fingers, INP on the outer ones joined over them
gate_bar $r8 2 5
gate_bar $r8 0 1
gate_bar $r8 6 7
set inp_y [expr {[pad_y $r8] + 0.6}]
foreach finger {1 6} {
    set x [expr {[gate_x $r8 $finger] + 0.5}]
    rect m1 [expr {$x - 0.13}] [pad_y $r8] [expr {$x + 0.13}] [expr {$inp_y + 0.13}]
    via1 $x $inp_y
}
set inp_x1 [expr {[gate_x $r8 1] + 0.5 - 0.13}]
set inp_x2 [expr {[gate_x $r8 6] + 0.5 + 0.13}]
rect m2 $inp_x1 [expr {$inp_y - 0.2}] $inp_x2 [expr {$inp_y + 0.2}]
set inn_x [expr {[gate_x $r8 3] + 1.145}]
set top_y [expr {$inp_y + 1.0}]
rect m1 [expr {$inn_x - 0.2}] [pad_y $r8] [expr {$inn_x + 0.2}] $top_y
rect m2 $inp_x1 $inp_y [expr {$inp_x1 + 0.4}] $top_y

# ---------------------------------------------------------------- trunks
set reach [dict create \
    VSS   [list [expr {$trunk_bottom - 0.1}]        $top_y] \
    FOLDA [list [dict get $r5_buses FOLDA]        [dict get $pair_buses FOLDA]] \
    MIRA  [list [pad_y $r3]                       [dict get $r5_buses MIRA]] \
    VBP   [list [dict get $ch12 VBP]              [pad_y $r7]] \
    TAIL  [list [dict get $ch12 TAIL]             [dict get $pair_buses TAIL]] \
    IBIAS [list [pad_y $r1]                       $top_y] \
    VCN   [list [dict get $ch12 VCN]              [dict get $r5_buses VCN]] \
    VCP   [list [dict get $ch12 VCP]              [pad_y $r5a]] \
    VDDA  [list $ntap_y                           $top_y] \
    OUT   [list $high                             $top_y] \
    FOLDB [list [dict get $r5_buses FOLDB]        [dict get $pair_buses FOLDB]] \
]
foreach {net x} $trunk_x {
    lassign [dict get $reach $net] y1 y2
    set y2 [expr {min($y2 + 0.2, $top_y)}]
    rect m3 [expr {$x - $trunk_w / 2}] [expr {$y1 - 0.2}] [expr {$x + $trunk_w / 2}] $y2
}

draw_buses

# ---------------------------------------------------------------- ports
proc pin {name layer x1 y1 x2 y2 index} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $index
}
pin INP  m2 $inp_x1 [expr {$top_y - 0.4}] [expr {$inp_x1 + 0.4}] $top_y 1
pin INN  m1 [expr {$inn_x - 0.2}] [expr {$top_y - 0.4}] [expr {$inn_x + 0.2}] $top_y 2
foreach {net index} {OUT 3 IBIAS 4 VDDA 5 VSS 6} {
    set x [trunk $net]
    pin $net m3 [expr {$x - 0.2}] [expr {$top_y - 0.4}] [expr {$x + 0.2}] $top_y $index
}

select top cell
gds write ota
quit -noprompt
