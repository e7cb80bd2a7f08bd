#!/bin/sh
# ----------------------------------------------------------------------------
# sequencer_bench.sh - sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/sequencer}
rows=${SEQUENCER_ROWS:-8}
mkdir -p "$folder"
cd "$folder"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "sequencer_bench.sh: $tool not found" >&2
        exit 1
    fi
done

logic="$root/logic/row_sequencer.sv $root/logic/row_decoder.sv"
model=$(ls "$root"/model/*.sv)

# compile and run
iverilog -g2012 -o sequencer_tb.vvp -s sequencer_tb -Psequencer_tb.ROWS="$rows" \
    "$root/logic/sequencer_tb.sv" $logic $model
vvp -n sequencer_tb.vvp >sequencer_tb.log
iverilog -g2012 -o reset_tb.vvp -s reset_tb "$root/logic/reset_tb.sv" $logic
vvp -n reset_tb.vvp >reset_tb.log

# A figure missing from either log means the bench did not finish.
figure() {
    value=$(sed -n "s/^$2 *= *\([0-9][0-9]*\)\$/\1/p" "$1" | tail -n 1)
    if [ -z "$value" ]; then
        echo "sequencer_bench.sh: no $2 in $1" >&2
        exit 1
    fi
    echo "$value"
}

grep '^FAIL\|^unknown output\|^lines not idle' sequencer_tb.log reset_tb.log || true

failures=$(figure sequencer_tb.log failures)
idle_errors=$(figure reset_tb.log idle_errors)
unknown=$(figure reset_tb.log unknown_outputs)
looks=$(figure reset_tb.log looks)
for name in order_checks overlap_checks row_checks exposure_checks first_exposures \
            later_exposures level_checks; do
    count=$(figure sequencer_tb.log "$name")
    echo "$name = $count"
done
for name in first_exposure_error_us later_exposure_error_us; do
    value=$(sed -n "s/^$name *= *\([0-9.][0-9.]*\)\$/\1/p" sequencer_tb.log | tail -n 1)
    if [ -z "$value" ]; then
        echo "sequencer_bench.sh: no $name in sequencer_tb.log" >&2
        exit 1
    fi
    echo "$name = $value"
done
echo "reset_looks = $looks"
echo "idle_errors = $idle_errors"
echo "failures = $((failures + idle_errors))"
echo "unknown_outputs = $unknown"
