#!/bin/sh
set -e
cd "$(dirname "$0")/../.."

work=${CTRL_WORK:-build/ctrl}
mkdir -p "$work"

iverilog -g2012 -I tests/ctrl -o "$work/agave_ctrl_tb.vvp" rtl/agave_ctrl.sv tests/ctrl/agave_ctrl_tb.sv
vvp -n "$work/agave_ctrl_tb.vvp" | tee "$work/agave_ctrl_tb.log"

grep -q '^failures = 0$' "$work/agave_ctrl_tb.log"
