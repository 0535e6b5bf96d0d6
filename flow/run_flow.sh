#!/bin/sh
# petac_sar through the stock OpenROAD flow, then its routed timing at slow and fast
#
# Run from the project's root. Everything it writes goes to build/flow/. It
# prints the figures only when every step ran and every report was read.

set -eu

ROOT=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
WORK=$ROOT/build/flow
DESIGN=ihp-sg13g2/petac_sar/base

if [ ! -f "$ROOT/rtl/petac_sar.sv" ] || [ ! -f "$ROOT/flow/config.mk" ]; then
    echo "run_flow.sh: run it from the project's root" >&2
    exit 1
fi

rm -rf "$WORK"
mkdir -p "$WORK/home" "$WORK/timing"

# The tools may write under HOME; keep them inside the run folder
HOME=$WORK/home
export HOME

fail() {
    echo "run_flow.sh: $1" >&2
    [ -n "${2:-}" ] && tail -n 30 "$2" >&2
    exit 1
}

# Synthesis to detailed route, one thread
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$WORK" \
    PETAC_ROOT="$ROOT" \
    PETAC_FLOW="$ROOT/flow" \
    NUM_CORES=1 \
    route > "$WORK/flow.log" 2>&1 || fail "the flow stopped (build/flow/flow.log)" "$WORK/flow.log"

# Sign-off timing of the routed design, one corner a session
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.1 ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.9 ;;
    esac
    mkdir -p "$WORK/timing/$corner"
    PETAC_ODB=$WORK/results/$DESIGN/5_route.odb \
    PETAC_SDC=$ROOT/flow/petac_sar.sdc \
    PETAC_LIB=$PLATFORM_DIR/lib/$lib \
    PETAC_RCX_RULES=$PLATFORM_DIR/rcx_patterns.rules \
    PETAC_RC_SCALE=$rc \
    PETAC_TIMING_DIR=$WORK/timing/$corner \
        openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/timing.tcl" \
        > "$WORK/timing/$corner.log" 2>&1 || fail "timing at $corner stopped" "$WORK/timing/$corner.log"
done

python3 "$ROOT/flow/flow_report.py" "$WORK" || fail "the reports could not be read"
