#!/bin/sh
# Stock ORFS flow on cal_sequencer, then routed timing at each corner
# usage: flow/run_flow.sh WORK [CHANNELS]
set -eu

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 WORK [CHANNELS]" >&2
    exit 2
fi
channels=${2:-1}
case $channels in
    [1-9]) ;;
    *) echo "CHANNELS must be a number from 1 to 9, not $channels" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
if [ -n "$(ls -A "$work")" ]; then
    echo "$work is not empty; the flow starts only in an empty folder" >&2
    exit 2
fi

# The flow reads a copy of the RTL, so a run can be matched to the source it was made from.
mkdir "$work/src"
cp "$flow_dir/../rtl/cal_sequencer.sv" "$work/src/"

# Two threads keep the flow inside its share of the machine.
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    VERILOG_FILES="$work/src/cal_sequencer.sv" VERILOG_TOP_PARAMS="CHANNELS $channels" \
    NUM_CORES="${FLOW_THREADS:-2}" finish \
    > "$work/flow.log" 2>&1 || {
    echo "the ORFS flow failed, see $work/flow.log" >&2
    exit 1
}

results="$work/results/ihp-sg13g2/cal_sequencer/base"
libraries="$FLOW_HOME/platforms/ihp-sg13g2/lib"
export FINAL_RESULTS="$results" FINAL_SDC="$flow_dir/cal_sequencer.sdc" FINAL_OUT="$work"

# sign-off timing, one Liberty at a time
for corner in slow fast; do
    case $corner in
        slow) liberty="$libraries/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    FINAL_CORNER=$corner FINAL_LIBERTY=$liberty \
        openroad -no_init -no_splash -threads 1 -exit "$flow_dir/final_timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 || {
        echo "timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    }
done

FINAL_LIBERTY="$libraries/sg13g2_stdcell_slow_1p08V_125C.lib" \
    openroad -no_init -no_splash -threads 1 -exit "$flow_dir/final_checks.tcl" \
    > "$work/checks.log" 2>&1 || {
    echo "the final checks failed, see $work/checks.log" >&2
    exit 1
}
