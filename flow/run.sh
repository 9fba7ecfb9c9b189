#!/usr/bin/env bash
# nicaf_ctrl through the stock OpenROAD flow, then its slack and violations
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
: "${FLOW_HOME:?FLOW_HOME is not set}"

orfs() {
    make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$@" >>"$log" 2>&1
}

fail() {
    echo "flow: $1, see $log" >&2
    grep -E '^(\[ERROR|Error)' "$log" | tail -5 >&2 || true
    exit 1
}

# ORFS skips steps whose results are newer than their inputs, so every run
# starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs finish || fail "the flow stopped"
orfs run RUN_SCRIPT="$root/flow/report.tcl" || fail "timing or violation report failed"

test "$(grep -c ' = ' figures.txt)" -eq 3 || fail "figures.txt is incomplete"
cat figures.txt
