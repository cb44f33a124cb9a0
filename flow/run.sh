#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
results=$work/results/sky130hd/controller/base
reports=$work/reports/sky130hd/controller/base
logs=$work/logs/sky130hd/controller/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=${NUM_CORES:-$(nproc)}

# Slow and fast Liberty for the routed timing
# The controller runs from 1.45 V at reset release up to 1.91 V, from -40 C to
# 65 C. ff_n40C_1v95 gave a smaller hold slack than ff_100C_1v95 (0.243 ns
# against 0.255 ns in the run given in README.md).
slow_liberty=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v44.lib
fast_liberty=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
command -v openroad > /dev/null || fail "openroad is not on the PATH"
command -v yosys > /dev/null || fail "yosys is not on the PATH"
for liberty in "$slow_liberty" "$fast_liberty"; do
    [ -f "$liberty" ] || fail "no Liberty file $liberty"
done

# Run the stock flow from a clean work folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: running the stock flow on $cores cores, log in build/flow/flow.log" >&2
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" OR_SEED=1 > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the stock flow stopped, see build/flow/flow.log"
fi

# Time the routed result one corner at a time
time_corner() {
    local corner=$1 liberty=$2
    echo "flow: timing the routed controller with $(basename "$liberty")" >&2
    if ! RESULTS_DIR="$results" TIMING_LIBERTY="$liberty" TIMING_REPORT="$work/timing_$corner.rpt" \
            openroad -exit -no_init -threads "$cores" "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "timing at the $corner corner failed, see build/flow/timing_$corner.log"
    fi
}
time_corner slow "$slow_liberty"
time_corner fast "$fast_liberty"

# Print the figures
python3 python/flow_figures.py --route "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --setup "$work/timing_slow.rpt" --hold "$work/timing_fast.rpt"
