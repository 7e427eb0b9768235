#!/bin/bash
# sinc3_dec through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/decimator_flow}" && cd "${SIGNOFF_DIR:-$root/build/decimator_flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sinc3_dec/base
logs=$work/logs/ihp-sg13g2/sinc3_dec/base
reports=$work/reports/ihp-sg13g2/sinc3_dec/base

fail() { echo "decimator_flow: $*" >&2; exit 1; }

# run synthesis to final report
echo "flow: stock flow in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/decimator.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 ||
  { tail -30 "$work/flow.log" >&2; fail "flow stopped, see $work/flow.log"; }

for file in 6_final.odb 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || fail "missing $results/$file"
done

# read each corner alone with the derate
for corner in slow fast; do
  case $corner in
    slow) lib=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner corner"
  CORNER_LIB=$lib RESULTS_DIR=$results CORNER_REPORT=$reports/signoff_$corner \
    openroad -no_init -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1 ||
    { tail -20 "$work/sta_$corner.log" >&2; fail "STA stopped at the $corner corner"; }
  grep -q "\[ERROR" "$work/sta_$corner.log" && { grep "\[ERROR" "$work/sta_$corner.log" >&2; fail "STA error at the $corner corner"; }
  for kind in setup hold; do
    case $kind in setup) path=max ;; hold) path=min ;; esac
    value=$(sed -nE "s/^worst slack $path (-?[0-9]+\.[0-9]+)$/\1/p" "$work/sta_$corner.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $kind slack in $work/sta_$corner.log"
    printf '%s_slack_%s_ns = %s\n' "$kind" "$corner" "$value"
  done
done

# count detailed-route violations
drc=$reports/5_route_drc.rpt
test -f "$drc" || fail "missing $drc"
count=$(grep -c "violation type" "$drc" || true)
line=$(grep -E "Number of violations = [0-9]+" "$logs/5_2_route.log" | tail -1) ||
  fail "no violation count in $logs/5_2_route.log"
routed=$(sed -nE 's/.*Number of violations = ([0-9]+)\.$/\1/p' <<< "$line")
[[ $routed =~ ^[0-9]+$ ]] || fail "unparsed violation count: $line"
[[ $count -eq $routed ]] || fail "route report holds $count violations, the route log $routed"
echo "route_violations = $routed"
