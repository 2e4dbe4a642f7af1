#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$root/build/flow
results=$work/results/ihp-sg13g2/agave_ctrl/base
figures=$work/figures.txt

# FLOW
# Every run starts clean, so that nothing of an older RTL or SDC is reused. The flow's own
# 'make lvs' fails as installed, so the flow stops at the routed, filled database and its GDS.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING
# One session a corner: slow Liberty at 1.08 V and 125 C with maximum RC, fast Liberty at
# 1.32 V and -40 C with minimum RC. The 5% derates are in the SDC.
for corner in slow fast; do
    case $corner in
        slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.11 ;;
        fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.89 ;;
    esac
    if ! CORNER=$corner LIB_FILES=$libs RC_FACTOR=$rc RESULTS=$results SDC=$root/flow/agave_ctrl.sdc \
            RCX_RULES=$platform/rcx_patterns.rules FIGURES=$figures \
            openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1; then
        tail -n 30 "$work/sta_$corner.log" >&2
        echo "flow: timing at $corner failed, see $work/sta_$corner.log" >&2
        exit 1
    fi
done

cat "$figures"
