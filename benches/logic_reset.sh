#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?must be set by signoff}"
image="$SIGNOFF_DIR/elmcal_cal_reset_tb.vvp"
log="$SIGNOFF_DIR/elmcal_cal_reset_tb.log"

iverilog -g2012 -o "$image" tests/logic/elmcal_cal_reset_tb.sv rtl/elmcal_cal.sv

vvp -n "$image" | tee "$log"

if [ "$(grep -cE '^unknowns = [0-9]+$' "$log")" -ne 1 ]; then
    echo "logic_reset: the test did not print one unknowns line" >&2
    exit 1
fi
