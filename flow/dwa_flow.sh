#!/usr/bin/env bash
# ==============================================================================
# dwa_flow.sh  DWA logic through the stock OpenROAD flow
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
logs=$work/logs/ihp-sg13g2/dwa/base
reports=$work/reports/ihp-sg13g2/dwa/base

fail() {
    echo "dwa_flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || fail "no flow Makefile in $FLOW_HOME"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# A fresh work folder every run, so that no report of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
status=0
# Run clear of the flags of a calling make, which would reach the flow's own.
timeout 30m env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/dwa/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || status=$?
end=$(date +%s)
echo "flow_wall_s = $((end - start))" > "$work/wall.txt"

if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    fail "flow stopped with status $status (log in $work/flow.log)"
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The final report times the routed design with both corners loaded, so its
# worst slack is the worst of slow and fast. Both corners must have been read.
for corner in slow fast; do
    grep -q "read_liberty -corner $corner " "$logs/6_report.log" \
        || fail "6_report.log read no $corner Liberty"
done

metric() {
    local file=$1 key=$2 value
    test -f "$file" || fail "missing $file"
    value=$(jq -e --arg key "$key" '.[$key] | numbers' "$file") \
        || fail "no number for $key in $file"
    awk -v v="$value" 'BEGIN { exit !(v > -1e30 && v < 1e30) }' \
        || fail "$key in $file is $value, so nothing was timed"
    echo "$value"
}

setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)

# The router's own DRC list must agree with its count.
test -f "$reports/5_route_drc.rpt" || fail "missing 5_route_drc.rpt"
listed=$(grep -c "^[[:space:]]*violation type:" "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] \
    || fail "5_route_drc.rpt lists $listed violations against a count of $violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "flow wall time $((end - start)) s" >&2
