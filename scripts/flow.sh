#!/usr/bin/env bash
# SAR controller through the stock OpenROAD flow, from RTL to the routed and reported layout
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME is not set, the OpenROAD flow scripts are needed}"
: "${PDK_ROOT:?PDK_ROOT is not set, the IHP SG13G2 kit is needed}"

# yosys-abc can hang with a long TMPDIR
export TMPDIR=/tmp

# Every run starts afresh, because the flow's make rules do not follow changes to config.mk or the SDC.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/sar_ctrl/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish 2>&1 | tee "$work/flow.log"
echo "flow: finished in $(( $(date +%s) - start )) s, results in $work"
