# ----------------------------------------------------------------------------
# column_sinks.tcl - column sink, bias and VREF replica layout
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes, um
set unit_w       0.5     ;# every sink finger
set cascode_l    1.0
set mirror_l     4.0
set follower_w   1.0     ;# replica SF2
set follower_l   0.95
set select_w     2.0     ;# replica SEL
set select_l     0.15
set pitch        1.4     ;# unit to unit, set by poly spacing

# Unit order along the row: D dummy, B bias, S column sink, R replica
# sink. Every group has its centroid on the middle unit, which is a dummy
# because two groups of five cannot both be mirrored about one unit.
set order {D S B R R S R D S R S S B R D}

# drain track (outside the row) and middle-node track (over the mirror
# gates) of each group, as offsets from the cascode gate
set drain_track  {B -1.5 S -2.3 R -3.1}
set node_track   {B 1.4 S 2.3 R 3.2}
set vss_x        {5.45 6.05}
set ring_bottom  -1.3
set ring_right   5.75
set select_x     -4.2    ;# replica SEL, next to the VREF track
set replica_unit 7       ;# replica centred on this unit

# COL and VREF leave on metal3 at these units for the top edge
set riser_unit   {S 3 R 11}

# ---------------------------------------------------------------- generator geometry
# With only the top gate contact, the generator centres each cell on its
# poly, which puts the channel 0.155 um below the cell origin.
set channel_y    -0.155
set contact_x    0.145   ;# gate edge to diffusion contact centre
set metal_half   0.115   ;# half width of a contact's metal1

proc channel {w} {
    list [expr {$::channel_y - $w / 2}] [expr {$::channel_y + $w / 2}]
}

proc gate_metal {w} {
    set bottom [expr {$::channel_y + $w / 2 + 0.16}]
    list $bottom [expr {$bottom + 0.23}]
}

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- device cells
set common {nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1}
set cascode  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $unit_w l $cascode_l {*}$common]
set mirror   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $unit_w l $mirror_l {*}$common]
set follower [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $follower_w l $follower_l {*}$common]
set select   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $select_w l $select_l {*}$common]

load column_sinks -silent
box values 0 0 0 0

# The cascode's source contact lands exactly on the mirror's drain contact,
# so the two fingers of a unit share one diffusion and one contact.
set drain_x  [expr {-$cascode_l / 2 - $contact_x}]
set node_x   [expr {-$drain_x}]
set mirror_x [expr {$node_x + $mirror_l / 2 + $contact_x}]
set source_x [expr {$mirror_x + $mirror_l / 2 + $contact_x}]
set gate_end [expr {$mirror_x + $mirror_l / 2 - 0.02}]
lassign [channel $unit_w] low high
lassign [gate_metal $unit_w] gate_low gate_high
set vss_left [lindex $vss_x 0]
set bias_x   [dict get $drain_track B]

# ---------------------------------------------------------------- sink row
set top_y [expr {([llength $order] - 1) * $pitch}]
set index 0
foreach group $order {
    set y [expr {$index * $pitch}]
    incr index
    place $cascode 0 $y
    place $mirror $mirror_x $y
    set y_low  [expr {$y + $low}]
    set y_high [expr {$y + $high}]
    set y_mid  [expr {$y + $channel_y}]

    # source to the VSS strap
    rect metal1 [expr {$source_x - $metal_half}] $y_low $vss_left $y_high

    if {$group eq "D"} {
        # dummy: drain, middle node and both gates on VSS
        rect metal1 [expr {$drain_x - $metal_half}] $y_low $vss_left $y_high
        rect metal1 [expr {-$cascode_l / 2 + 0.02}] [expr {$y + $gate_low}] $vss_left [expr {$y + $gate_high}]
        continue
    }

    # gates to IBIAS
    rect metal1 [expr {$bias_x - 0.18}] [expr {$y + $gate_low}] $gate_end [expr {$y + $gate_high}]
    via1 $bias_x [expr {$y + $gate_low + 0.145}]

    # drain to its track
    set track [dict get $drain_track $group]
    rect metal1 [expr {$track - 0.18}] $y_low [expr {$drain_x + $metal_half}] $y_high
    via1 $track $y_mid

    # middle node to its track
    set track [dict get $node_track $group]
    rect metal1 [expr {$node_x - $metal_half}] $y_low [expr {$track + 0.18}] $y_high
    via1 $track $y_mid
}

# ---------------------------------------------------------------- tracks
set ring_top  [expr {$top_y + 1.3}]
set track_top [expr {$ring_top + 0.8}]
set row_top   [expr {$top_y + $high}]
foreach {group x} $drain_track {
    set end [expr {$group eq "B" ? $track_top : $row_top}]
    rect metal2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $end
}
foreach {group x} $node_track {
    rect metal2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $row_top
}
rect metal1 {*}[lindex $vss_x 0] [expr {$ring_bottom - 0.085}] [lindex $vss_x 1] $track_top

# ---------------------------------------------------------------- replica SF2 and SEL
# The follower is placed from SEL outwards, so a new follower length moves
# only the follower and the ring edge behind it.
set follower_x      [expr {$select_x - $select_l / 2 - 2 * $contact_x - 0.835 - $follower_l / 2}]
set replica_y       [expr {$replica_unit * $pitch}]
place $follower $follower_x $replica_y
place $select $select_x $replica_y
set follower_source [expr {$follower_x + $follower_l / 2 + $contact_x}]
set follower_drain  [expr {$follower_x - $follower_l / 2 - $contact_x}]
set select_drain    [expr {$select_x - $select_l / 2 - $contact_x}]
set select_source   [expr {$select_x + $select_l / 2 + $contact_x}]
set replica_mid     [expr {$replica_y + $channel_y}]
set ring_left       [expr {$follower_drain - 0.855}]

# follower source to select drain, select source to VREF
rect metal1 [expr {$follower_source - $metal_half}] [expr {$replica_mid - 0.25}] \
    [expr {$select_drain + $metal_half}] [expr {$replica_mid + 0.25}]
set vref_x [dict get $drain_track R]
rect metal1 [expr {$select_source - $metal_half}] [expr {$replica_mid - 0.25}] \
    [expr {$vref_x + 0.18}] [expr {$replica_mid + 0.25}]
via1 $vref_x $replica_mid

# VPIX on metal2 from the follower drain, low on its contact to clear the
# gate contact, over to a pad above the select gate
set select_gate [expr {$replica_y + [lindex [gate_metal $select_w] 0]}]
set vpix_y      [expr {$select_gate + 0.9}]
via1 $follower_drain [expr {$replica_mid - 0.115}]
rect metal1 [expr {$select_x - 0.145}] $select_gate [expr {$select_x + 0.145}] [expr {$select_gate + 0.76}]
via1 $select_x [expr {$select_gate + 0.58}]
rect metal2 [expr {$follower_drain - 0.2}] [expr {$replica_mid - 0.295}] [expr {$follower_drain + 0.2}] [expr {$vpix_y + 0.4}]
rect metal2 [expr {$follower_drain - 0.2}] $vpix_y [expr {$select_x + 0.2}] [expr {$vpix_y + 0.4}]
rect metal2 [expr {$select_x - 0.2}] [expr {$select_gate + 0.4}] [expr {$select_x + 0.2}] [expr {$vpix_y + 0.4}]

# VCLAMP on the follower gate contact, carried up clear of the drain
set follower_gate [expr {$replica_y + [lindex [gate_metal $follower_w] 0]}]
rect metal1 [expr {$follower_x - 0.23}] $follower_gate [expr {$follower_x + 0.23}] [expr {$follower_gate + 1.0}]

# ---------------------------------------------------------------- substrate ring on VSS
box values ${ring_left}um ${ring_bottom}um ${ring_right}um ${ring_top}um
sky130::subconn_guard_draw
rect mcon [expr {$ring_right - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$ring_right + 0.085}] [expr {$ring_top - 0.3}]

# ---------------------------------------------------------------- COL and VREF risers
# metal3 from the drain tracks across the replica to the outer edge
set edge_x [expr {$ring_left - 0.4}]
foreach {group unit} $riser_unit {
    set x [dict get $drain_track $group]
    set y [expr {$unit * $pitch + $channel_y}]
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
    rect metal3 $edge_x [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    set riser_y($group) $y
}

# ---------------------------------------------------------------- ports
set port 1
foreach net {COL VREF} group {S R} {
    set y $riser_y($group)
    pin $net metal3 $edge_x [expr {$y - 0.2}] [expr {$edge_x + 0.5}] [expr {$y + 0.2}] $port
    incr port
}
set port_y [expr {$track_top - 0.5}]
pin VCLAMP metal1 [expr {$follower_x - 0.23}] [expr {$follower_gate + 0.5}] [expr {$follower_x + 0.23}] [expr {$follower_gate + 1.0}] 3
pin IBIAS metal2 [expr {$bias_x - 0.25}] $port_y [expr {$bias_x + 0.25}] $track_top 4
pin VPIX metal2 [expr {$follower_drain - 0.2}] $vpix_y [expr {$follower_drain + 0.2}] [expr {$vpix_y + 0.4}] 5
pin VSS metal1 {*}[lindex $vss_x 0] $port_y [lindex $vss_x 1] $track_top 6

# ---------------------------------------------------------------- row along x
# The row is drawn upright and turned, so the column line and VREF leave
# at the top edge, where the line comes down and the amplifier sits.
select top cell
select area
rotate 90
box values {*}[select bbox]
move to 0 0
select clear

gds write column_sinks
quit -noprompt
