#!/usr/bin/env bash
# Search logic through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

# The build folder is signoff's run folder, or build/flow by hand
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

# An outer make's flags and variables stay out of the flow's own make
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2)
design=sky130hd/zvs_search/base

# flow
start=$(date +%s)
if ! "${orfs[@]}" > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# final timing, one corner a session
for corner in slow fast; do
    if ! TIMING_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_timing.tcl" \
            RUN_LOG_NAME_STEM="7_timing_$corner" > "timing_$corner.log" 2>&1; then
        tail -n 20 "timing_$corner.log"
        echo "timing at $corner failed, log in $work/timing_$corner.log" >&2
        exit 1
    fi
done
elapsed=$(( $(date +%s) - start ))

echo "note: flow and timing took $((elapsed / 60)) min $((elapsed % 60)) s in $work"
cd "$root"
python3 -m reclatch.flow \
    "slow=$work/reports/$design/7_timing_slow.rpt" \
    "fast=$work/reports/$design/7_timing_fast.rpt" \
    --route "$work/logs/$design/5_2_route.json" \
    --final "$work/logs/$design/6_report.json"
