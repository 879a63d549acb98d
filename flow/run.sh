#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, timed at the kit's slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
export NUM_CORES=${NUM_CORES:-2}
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for tool in make openroad yosys klayout python3; do
    command -v $tool >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work"
design=ihp-sg13g2/sequencer/base

# place and route
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow stopped, see $work/flow.log" >&2
    exit 1
fi
ln -s "logs/$design" "$work/logs_final"

# timing at each corner
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    name=${corner%%_*}
    CORNER=$name LIBERTY=$kit_lib/sg13g2_stdcell_$corner.lib RESULTS=$work/results/$design \
        SDC=$root/flow/sequencer.sdc REPORT=$work/timing_$name.txt \
        openroad -no_init -exit flow/timing.tcl > "$work/timing_$name.log" 2>&1 \
        || { echo "error: timing at $name failed, see $work/timing_$name.log" >&2; exit 1; }
done

# cells before and after placement and routing
for stage in synth:1_synth.odb final:6_final.odb; do
    RESULTS=$work/results/$design ODB=${stage#*:} CELLS=$work/${stage%%:*}.cells \
        openroad -no_init -exit flow/cells.tcl > "$work/${stage%%:*}_cells.log" 2>&1 \
        || { echo "error: no cell list of ${stage#*:}, see $work/${stage%%:*}_cells.log" >&2; exit 1; }
done

python3 scripts/flow_report.py "$work"
