#!/bin/sh
# petac_sar: the logic's power at tt, 1.2 V, at the activity of a 5 MS/s run
#
# Run from the project's root. It works in $SIGNOFF_DIR, or build/power/,
# builds everything it uses there and prints the figures only when every
# step ran and the report was read.

set -eu

ROOT=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
: "${PDK_ROOT:?must name the folder of the kits}"
KIT=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB=$KIT/lib/sg13g2_stdcell_typ_1p20V_25C.lib
HITS=24

if [ ! -f "$ROOT/rtl/petac_sar.sv" ] || [ ! -f "$ROOT/flow/power_tb.sv" ]; then
    echo "logic_power.sh: run it from the project's root" >&2
    exit 1
fi

DIR=${SIGNOFF_DIR:-$ROOT/build/power}
case $DIR in /*) ;; *) DIR=$ROOT/$DIR ;; esac
mkdir -p "$DIR/home"
rm -f "$DIR"/synth.v "$DIR"/placed.v "$DIR"/placed.odb "$DIR"/activity.vcd \
      "$DIR"/power.rpt "$DIR"/state.lib "$DIR"/power_tb.vvp

# The tools may write under HOME; keep them inside the run folder
HOME=$DIR/home
export HOME

fail() {
    echo "logic_power.sh: $1" >&2
    [ -n "${2:-}" ] && tail -n 20 "$2" >&2
    exit 1
}

export POWER_DIR=$DIR TECH_LEF=$KIT/lef/sg13g2_tech.lef CELL_LEF=$KIT/lef/sg13g2_stdcell.lef
export POWER_RC=$FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl

# Synthesis on the kit's cells at the typical corner; the RTL takes the
# kit's clock gates and CMP's mux by name under SG13G2_CELLS
yosys -q -l "$DIR/synth.log" -p "
    read_liberty -lib $LIB
    read_slang -D SG13G2_CELLS $ROOT/rtl/petac_sar.sv --top petac_sar
    synth -top petac_sar -flatten
    dfflibmap -liberty $LIB
    abc -liberty $LIB -D 6250
    hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge
    write_verilog -noattr -noexpr $DIR/synth.v" \
    > /dev/null 2>&1 || fail "synthesis stopped" "$DIR/synth.log"

# Placement and clock tree
POWER_LIB=$LIB openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/power_place.tcl" \
    > "$DIR/place.log" 2>&1 || fail "placement stopped" "$DIR/place.log"

# Activity: the placed netlist on the kit's cell models
iverilog -g2012 -s power_tb -o "$DIR/power_tb.vvp" "$ROOT/flow/power_tb.sv" "$DIR/placed.v" \
    "$KIT/verilog/sg13g2_udp.v" "$KIT/verilog/sg13g2_stdcell.v" \
    > "$DIR/iverilog.log" 2>&1 || fail "the stimulus did not compile" "$DIR/iverilog.log"
vvp -n "$DIR/power_tb.vvp" +vcd="$DIR/activity.vcd" > "$DIR/sim.log" 2>&1 \
    || fail "the stimulus stopped" "$DIR/sim.log"
conversions=$(sed -n "s/^power_tb: $HITS hits, \([0-9]*\) conversions.*/\1/p" "$DIR/sim.log")
[ -n "$conversions" ] || fail "the stimulus gave no count" "$DIR/sim.log"

# Power, with each input pin's internal power counted once per state
python3 "$ROOT/flow/power_lib.py" "$LIB" "$DIR/state.lib" > "$DIR/state_lib.log" 2>&1 \
    || fail "the Liberty copy failed" "$DIR/state_lib.log"
POWER_LIB=$DIR/state.lib openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/power.tcl" \
    > "$DIR/power.log" 2>&1 || fail "report_power stopped" "$DIR/power.log"

python3 "$ROOT/flow/power_report.py" "$DIR/power.rpt" "$conversions" "$HITS" \
    || fail "the power report could not be read"
