#!/bin/bash
set -uo pipefail

work=$SIGNOFF_DIR/flow
route_log=$work/logs/sky130hd/elmcal_cal/base/5_2_route.log

fail() {
    echo "logic_flow: $1" >&2
    exit 1
}

# FLOW
if ! bash flow/run_flow.sh "$work" > "$SIGNOFF_DIR/run_flow.log" 2>&1; then
    tail -n 40 "$SIGNOFF_DIR/run_flow.log" >&2
    fail "the flow failed, see $SIGNOFF_DIR/run_flow.log"
fi

# ROUTING
# The router prints a count after every iteration, and the last one is what it left.
grep -q 'DRT-0198' "$route_log" 2>/dev/null || fail "detailed routing did not complete in $route_log"
violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"

# TIMING
read_slack() {
    local values
    values=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p" "$work/slack_slow.log" "$work/slack_fast.log" 2>/dev/null)
    [ "$(echo "$values" | grep -c .)" -eq 2 ] || fail "$1 is not read once from each corner's log"
    echo "$values" | sort -g | head -n 1
}
setup=$(read_slack setup_slack_ns) || exit 1
hold=$(read_slack hold_slack_ns) || exit 1

grep -h '^[a-z]* corner, ' "$SIGNOFF_DIR/run_flow.log"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
