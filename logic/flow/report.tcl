# ----------------------------------------------------------------------------
# report.tcl - figures of the routed row sequencer
# ----------------------------------------------------------------------------

package require json
source [file join [file dirname $::env(SEQUENCER_SDC)] figures.tcl]

set results $::env(RESULTS_DIR)
set figures {}

proc figure {name value} {
    lappend ::figures $name $value
    puts "$name = $value"
}

# ---------------------------------------------------------------- routing
set metrics_file $::env(LOG_DIR)/5_2_route.json
set channel [open $metrics_file]
set metrics [json::json2dict [read $channel]]
close $channel
set key detailedroute__route__drc_errors
if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
    error "$metrics_file has no integer $key"
}
figure route_violations [dict get $metrics $key]

# ---------------------------------------------------------------- design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $results/6_final.odb

# The flow extracts one set of parasitics, which serves both corners.
proc read_parasitics {} {
    foreach corner $::env(CORNERS) {
        read_spef -corner $corner $::results/6_final.spef
    }
}
read_parasitics

# The constraints place the port delays against the built tree, and a load
# set by them is only timed right once the SPEF is read again.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_parasitics

# ---------------------------------------------------------------- timing
foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
    set slacks {}
    foreach corner $::env(CORNERS) {
        set slack [sta::worst_slack $side -corner $corner]
        puts "$corner $side slack $slack ns"
        lappend slacks $corner $slack
    }
    figure $name [format %.3f [worst_slack $slacks]]
}

# ---------------------------------------------------------------- cells
set block [ord::get_db_block]
set types {}
foreach instance [$block getInsts] {
    lappend types [[$instance getMaster] getType]
}
figure cell_count [counted_cells $types]

set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]
if {$area <= 0} { error "6_final.odb has no core area" }
figure core_area_um2 [format %.1f $area]

# ---------------------------------------------------------------- output
set channel [open figures.txt w]
foreach {name value} $figures { puts $channel "$name = $value" }
close $channel
