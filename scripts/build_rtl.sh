#!/usr/bin/env bash
# Compile the SAR controller for d_cosim (ivlng) and its testbench for vvp
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"

# d_cosim loads the design through libvvp, so it gets the design alone with no testbench as a second root
iverilog -g2012 -o "$root/build/sar_ctrl.vvp" "$root/rtl/sar_ctrl.sv"

iverilog -g2012 -o "$root/build/sar_ctrl_tb.vvp" "$root/rtl/sar_ctrl.sv" "$root/rtl/sar_ctrl_tb.sv"
