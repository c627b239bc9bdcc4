#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Test sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/ihp-sg13g2/test_sequencer/base
logs=$work/logs/ihp-sg13g2/test_sequencer/base

fail() {
  echo "error: $1" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Synthesis to detailed routing
# ----------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
export SEQUENCER_ROOT=$root FLOW_HOME=$flow_home FLOW_RESULTS=$results
export NUM_CORES=${NUM_CORES:-2}

start=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" route \
  > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "the flow stopped, see build/flow/flow.log"; }
[ -s "$results/5_route.odb" ] || fail "the flow wrote no routed design"

# ----------------------------------------------------------------------------
# Route violations and slack
# ----------------------------------------------------------------------------

violations=$(grep -h "Number of violations = " "$logs/5_2_route.log" | tail -n 1 | sed 's/.*= *\([0-9]*\).*/\1/')
[ -n "$violations" ] || fail "the detailed router reported no violation count"

openroad -exit -no_init "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -n 20 "$work/report.log" >&2; fail "the timing report stopped, see build/flow/report.log"; }
! grep -q "^\[ERROR" "$work/report.log" || fail "the timing report has errors, see build/flow/report.log"

figure() {
  local value
  value=$(grep "^slack $1 $2 " "$work/report.log" | awk '{print $4}')
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 slack at the $1 corner"
  echo "$value"
}
setup_slow=$(figure slow setup) || exit 1
hold_slow=$(figure slow hold) || exit 1
setup_fast=$(figure fast setup) || exit 1
hold_fast=$(figure fast hold) || exit 1

# CPU time of the flow's tools, from the shell's record of its children
times > "$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{ total = 0
  for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
  printf "%.0f", total }')
echo "flow time: CPU $cpu s, wall $(( $(date +%s) - start )) s"

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
