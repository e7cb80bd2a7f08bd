#!/bin/sh
# ----------------------------------------------------------------------------
# run_flow.sh - stock OpenROAD flow on the row sequencer
# ----------------------------------------------------------------------------

set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
project_dir=$(cd "$flow_dir/../.." && pwd)
work_dir=${SIGNOFF_DIR:-$project_dir/build/flow}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_dir" "$@"
}

# ---------------------------------------------------------------- flow
mkdir -p "$work_dir"
work_dir=$(cd "$work_dir" && pwd)
cd "$work_dir"
rm -rf logs objects reports results figures.txt

if ! orfs finish >flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "run_flow: the flow failed, see $work_dir/flow.log" >&2
    exit 1
fi

# ---------------------------------------------------------------- figures
# The report writes figures.txt only once every figure has been found.
if ! orfs run RUN_SCRIPT="$flow_dir/report.tcl" >report.log 2>&1 || [ ! -s figures.txt ]; then
    tail -n 20 report.log >&2
    echo "run_flow: the final report failed, see $work_dir/report.log" >&2
    exit 1
fi

for name in route_violations setup_slack_ns hold_slack_ns cell_count core_area_um2; do
    if ! grep -Eq "^$name += -?[0-9]+(\.[0-9]+)?$" figures.txt; then
        echo "run_flow: $name is missing from figures.txt" >&2
        exit 1
    fi
done

cat figures.txt
