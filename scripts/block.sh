#!/usr/bin/env bash
set -euo pipefail

library=${1:?usage: scripts/block.sh fr272|fr238 [variant], from the repository root}
variant=${2:-base}
root=$(pwd)
results=build/orfs/results/$library/ripple/$variant
times=build/block_${library}_$variant.times

scripts/platform.sh "$library"
rm -rf build/orfs/{results,logs,reports,objects}/$library/ripple/$variant
rm -f "$times"

# ORFS's own rules race under an outer make's -j, so its make runs alone
unset MAKEFLAGS MFLAGS MAKELEVEL

stage() {
    /usr/bin/time -f "$1 %e s" -a -o "$times" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/blocks/ripple/$library/config.mk" \
            PLATFORM_DIR="$root/build/platforms/$library" WORK_HOME="$root/build/orfs" \
            FLOW_VARIANT="$variant" NUM_CORES=3 "$1" > "build/orfs/$library.$variant.$1.log" 2>&1
}

mkdir -p build/orfs
stage synth
stage floorplan
stage place

# CTS stops with RSZ-0110 while the library has no buffer, and the adder has no clock, so the
# placed database stands in for the CTS result.
cp "$results/3_place.odb" "$results/4_1_cts.odb"
cp "$results/3_place.odb" "$results/4_cts.odb"
cp "$results/3_place.sdc" "$results/4_cts.sdc"

stage route
stage finish

# the worst path at tt_025C_0v40 through our Liberty and the routed parasitics
LIBRARY=$library RESULTS=$results sta -exit blocks/ripple/timing.tcl > "build/orfs/$library.timing.txt" 2>&1
grep -m 1 -B2 -A0 'data arrival time' "build/orfs/$library.timing.txt" || {
    echo "block.sh: no path in build/orfs/$library.timing.txt" >&2
    exit 1
}
cat "$times"
