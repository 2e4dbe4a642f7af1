#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# run NAME FIGURE SOURCES...: compiles and runs one testbench, then prints its figure line.
run() {
    name=$1
    figure=$2
    shift 2
    iverilog -g2012 -I tests/ctrl -o "$work/$name.vvp" "$@"
    vvp -n "$work/$name.vvp" > "$work/$name.log"
    grep -E '^(FAIL|UNKNOWN) ' "$work/$name.log" | head -n 20 >&2 || true
    line=$(grep -E "^$figure = [0-9]+\$" "$work/$name.log") || {
        echo "logic: $name printed no $figure" >&2
        exit 1
    }
    echo "$line"
}

run agave_system_tb failures rtl/agave_ctrl.sv model/agave_model.sv tests/ctrl/agave_system_tb.sv
run agave_reset_tb unknown_outputs rtl/agave_ctrl.sv tests/ctrl/agave_reset_tb.sv
