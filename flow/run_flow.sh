#!/bin/bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run_flow.sh DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/elmcal_cal/config.mk" WORK_HOME="$work")
results=$work/results/sky130hd/elmcal_cal/base
start=$SECONDS

# STOCK FLOW
# Make would keep the results of an earlier run, so they are removed and every run starts from synthesis.
# The flow runs from DIR because its extraction step writes a scratch file into the working directory.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! (cd "$work" && "${flow[@]}") > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING AT EACH CORNER
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(cd "$work" && "${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    SLACK_LIBERTY=$liberty \
    SLACK_ODB=$results/6_final.odb \
    SLACK_SPEF=$results/6_final.spef \
    SLACK_SDC=$root/flow/elmcal_cal/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 || {
        tail -n 20 "$work/slack_$corner.log" >&2
        echo "run_flow: timing at the $corner corner failed, see $work/slack_$corner.log" >&2
        exit 1
    }
    setup=$(sed -n 's/^setup_slack_ns = //p' "$work/slack_$corner.log")
    hold=$(sed -n 's/^hold_slack_ns = //p' "$work/slack_$corner.log")
    echo "$corner corner, $(basename "$liberty"): setup slack $setup ns, hold slack $hold ns"
done

echo "flow and timing took $((SECONDS - start)) s, results in $work"
