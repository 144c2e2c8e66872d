#!/usr/bin/env bash
# SAR controller testbench and reset test in Icarus, on the RTL and on the routed netlist, figures for signoff
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

rtl=$root/rtl/sar_ctrl.sv
bench=$root/rtl/sar_ctrl_tb.sv
netlist=$root/build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.v
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "logic bench: $*" >&2
  exit 1
}

[ -s "$netlist" ] || fail "no routed netlist at $netlist, run make flow first"
[ "$netlist" -nt "$rtl" ] || fail "the routed netlist is older than $rtl, run make flow again"
for file in "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"; do
  [ -s "$file" ] || fail "the kit's cell model $file is missing"
done

total_failures=0
total_unknown=0

# one testbench run: its name, then the sources
simulate() {
  local run=$1
  shift
  local log=$out/$run.log
  iverilog -g2012 -o "$out/$run.vvp" "$@" > "$out/${run}_compile.log" 2>&1 \
    || fail "the $run testbench did not compile, see $out/${run}_compile.log"
  timeout 600 vvp -n "$out/$run.vvp" > "$log" 2>&1 || fail "the $run simulation stopped or timed out, see $log"

  local failures unknown
  failures=$(awk '$1 == "failures" {print $2}' "$log")
  unknown=$(awk '$1 == "unknown_outputs" {print $2}' "$log")
  if ! [[ $failures =~ ^[0-9]+$ && $unknown =~ ^[0-9]+$ ]] || ! grep -q '\$finish' "$log"; then
    fail "the $run testbench did not finish with its counts, see $log"
  fi
  grep '^FAIL' "$log" | head -20 | sed "s/^/$run: /" || true
  echo "$run: $failures failures, $unknown unknown outputs"
  total_failures=$((total_failures + failures))
  total_unknown=$((total_unknown + unknown))
}

simulate rtl "$rtl" "$bench"

# The kit's models carry zero-delay specify blocks, and Icarus only warns about their ifnone edge paths.
# The netlist has no timescale of its own, so it follows the testbench's.
simulate gate "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$bench" "$netlist"

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
