#!/usr/bin/env bash
# SAR controller testbench and reset test in Icarus, figures for signoff
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -o "$out/sar_ctrl_tb.vvp" "$root/rtl/sar_ctrl.sv" "$root/rtl/sar_ctrl_tb.sv"
vvp -n "$out/sar_ctrl_tb.vvp" > "$out/vvp.log" 2>&1

failures=$(awk '$1 == "failures" {print $2}' "$out/vvp.log")
unknown=$(awk '$1 == "unknown_outputs" {print $2}' "$out/vvp.log")
if [ -z "$failures" ] || [ -z "$unknown" ] || ! grep -q '\$finish' "$out/vvp.log"; then
  echo "logic bench: the testbench did not finish with its counts, see $out/vvp.log" >&2
  exit 1
fi
grep '^FAIL' "$out/vvp.log" | head -20 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
