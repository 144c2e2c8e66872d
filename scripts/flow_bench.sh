#!/usr/bin/env bash
# Slack and routing figures of the SAR controller's flow run, for signoff
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow_bench}
mkdir -p "$out"

results=$root/build/flow/results/ihp-sg13g2/sar_ctrl/base
logs=$root/build/flow/logs/ihp-sg13g2/sar_ctrl/base
sdc=$root/flow/sar_ctrl/constraint.sdc
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow bench: $*" >&2
  exit 1
}

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/6_report.log" "$logs/5_2_route.json" \
  "$sdc" "$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  [ -s "$file" ] || fail "$file is missing or empty, run make flow first"
done
grep -qx 'set_timing_derate -early 0.95' "$sdc" && grep -qx 'set_timing_derate -late 1.05' "$sdc" \
  || fail "the 5% early and late derates are not in $sdc"

# worst slack at one corner: corner name, Liberty file, max or min
worst_slack() {
  local log=$out/sta_$1.log
  FLOW_RESULTS=$results CORNER_LIB=$2 FLOW_SDC=$sdc PATH_DELAY=$3 \
    openroad -no_init -no_splash -exit "$root/scripts/flow_sta.tcl" > "$log" 2>&1 \
    || fail "openroad stopped at the $1 corner, see $log"
  grep -q '^\[ERROR' "$log" && fail "openroad reported an error at the $1 corner, see $log"
  local slack
  slack=$(awk '$1 == "worst_slack" {print $2}' "$log")
  [[ $slack =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no worst slack at the $1 corner, see $log"
  echo "$slack"
}

setup=$(worst_slack slow "$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" max)
hold=$(worst_slack fast "$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" min)

# detailed router's count after its last iteration
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json" 2>/dev/null) || fail "no DRC count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable DRC count '$violations' in $logs/5_2_route.json"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
