# ----------------------------------------------------------------------------
# figures.tcl - worst slack and cell count of the routed sequencer
# ----------------------------------------------------------------------------

# The least of the corners' slacks. A slack that is not a number, or the
# huge value OpenSTA gives when no path is timed, stops the report.
proc worst_slack {slacks} {
    if {[llength $slacks] == 0} { error "no slack given" }
    set worst {}
    foreach {corner slack} $slacks {
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no path is timed at the $corner corner"
        }
        if {$worst eq {} || $slack < $worst} { set worst $slack }
    }
    return $worst
}

# Fill, tap and end cells are left out of the count.
proc counted_cells {types} {
    set cells 0
    foreach type $types {
        if {$type ni {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} { incr cells }
    }
    if {$cells == 0} { error "the design holds no standard cells" }
    return $cells
}
