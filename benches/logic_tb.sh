#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?must be set by signoff}"
cases=tests/cases/logic_cases.txt
image="$SIGNOFF_DIR/elmcal_cal_tb.vvp"
log="$SIGNOFF_DIR/elmcal_cal_tb.log"

iverilog -g2012 -o "$image" tests/logic/elmcal_cal_tb.sv rtl/elmcal_cal.sv

# vvp's status is kept through the pipe by pipefail, so a $fatal stops the script here
vvp -n "$image" +cases="$cases" | tee "$log"

if [ "$(grep -cE '^failures = [0-9]+$' "$log")" -ne 1 ] || ! grep -qE '^cases = [1-9][0-9]*$' "$log"; then
    echo "logic_tb: the bench did not print one failures line and a case count" >&2
    exit 1
fi
