#!/bin/sh
# ----------------------------------------------------------------------------
# build_cosim.sh - compile the frame harness for d_cosim
# ----------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
sources="$root/logic/row_sequencer.sv $root/logic/row_decoder.sv $root/benches/models/frame_harness.sv"
output_dir="$root/build/cosim"
image="$output_dir/frame_harness.vvp"

# tools
for tool in iverilog ngspice; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "build_cosim.sh: $tool not found" >&2
        exit 1
    fi
done

# The ivlng shim loads libvvp at run time, so the Icarus that compiles the
# image must be the one that ngspice was built against.
library_dir=$(dirname "$(command -v ngspice)")/../lib/ngspice
if [ ! -f "$library_dir/ivlng.so" ] || [ ! -f "$library_dir/ivlng.vpi" ]; then
    echo "build_cosim.sh: ngspice has no ivlng shim in $library_dir" >&2
    exit 1
fi

# image
mkdir -p "$output_dir"
iverilog -g2012 -o "$image.tmp" -s frame_harness $sources
mv "$image.tmp" "$image"
echo "build_cosim.sh: wrote build/cosim/frame_harness.vvp"
