#!/bin/bash
# Place and route zh_sinc3 with the stock flow and print its slack and route figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
threads=${FLOW_THREADS:-2}
limit=${FLOW_TIMEOUT:-1200}

platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/zh_sinc3/base
logs=$work/logs/ihp-sg13g2/zh_sinc3/base

# Old results must never stand in for a failed run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

status=0
timeout --kill-after=30 "$limit" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" finish >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log"
    [ "$status" -eq 124 ] && echo "flow: time-out after $limit s" >&2
    echo "flow: failed with status $status" >&2
    exit 1
fi

# sign-off timing, one corner at a time
for corner in slow fast; do
    ZH_CORNER=$corner ZH_ODB=$results/6_final.odb ZH_SPEF=$results/6_final.spef \
    ZH_SDC_FILE=$root/flow/constraint.sdc \
    SLOW_LIB_FILES=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    FAST_LIB_FILES=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        timeout "$limit" openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
        >"$work/timing_$corner.log" 2>&1 || { cat "$work/timing_$corner.log"; exit 1; }
done

python3 "$root/tools/flow_report.py" --timing "$work/timing_slow.log" "$work/timing_fast.log" \
    --route "$logs/5_2_route.json"
