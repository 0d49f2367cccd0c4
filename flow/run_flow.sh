#!/usr/bin/env bash
# ew_cal through the stock OpenROAD flow on sky130hd, then timing, area and power one corner at a time
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
for tool in make openroad yosys python3 timeout iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

work=$root/build/flow
logs=${SIGNOFF_DIR:-$work}
results=$work/results/sky130hd/ew_cal/base
reports=$work/reports/sky130hd/ew_cal/base
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Fresh run
# make would keep results newer than their inputs, so the old tree goes first
rm -rf "$work"
mkdir -p "$work" "$logs"

# Yosys and KLayout keep state under HOME, which may be empty here
export HOME=$work/home
mkdir -p "$HOME"

# Flow
# Everything lands under WORK_HOME, so the flow's own tree is only read
start=$SECONDS
if ! timeout --kill-after=30 1800 make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$logs/flow.log" 2>&1; then
    tail -n 30 "$logs/flow.log" >&2
    fail "the flow failed or timed out, see $logs/flow.log"
fi
echo "run_flow: flow finished in $((SECONDS - start)) s" >&2
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "no $results/$file"
done

# Corner sessions
# Each corner gets its own session with only its Liberty, so no corner's delays leak into another's
declare -A corner_lib=(
    [slow]=sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib
    [typical]=sky130_fd_sc_hd__tt_025C_1v80.lib
)
for corner in slow fast typical; do
    rm -f "$logs/report_$corner.txt"
    if ! REPORT_LIBERTY="$liberty_dir/${corner_lib[$corner]}" REPORT_RESULTS="$results" \
            REPORT_FILE="$logs/report_$corner.txt" \
            timeout --kill-after=10 300 openroad -no_init -exit -threads 1 "$root/flow/corner_report.tcl" \
            > "$logs/sta_$corner.log" 2>&1; then
        tail -n 20 "$logs/sta_$corner.log" >&2
        fail "the $corner session failed or timed out, see $logs/sta_$corner.log"
    fi
done

# Synchronisers
if ! REPORT_LIBERTY="$liberty_dir/${corner_lib[typical]}" REPORT_RESULTS="$results" \
        timeout --kill-after=10 300 openroad -no_init -exit -threads 1 "$root/flow/sampled_inputs.tcl" \
        > "$logs/sampled_inputs.log" 2>&1; then
    tail -n 20 "$logs/sampled_inputs.log" >&2
    fail "an asynchronous input reaches more than its first flop, or the check failed, see $logs/sampled_inputs.log"
fi

# Figures
# Power is taken at the typical corner with the timer's default switching activity
python3 "$root/flow/read_reports.py" \
    --slow "$logs/report_slow.txt" \
    --fast "$logs/report_fast.txt" \
    --typical "$logs/report_typical.txt" \
    --route-log "$work/logs/sky130hd/ew_cal/base/5_2_route.json" \
    --drc-report "$reports/5_route_drc.rpt"

# Reset test on the routed netlist
# The same testbench as the RTL's, on the kit's functional cell models with unit delays
python3 "$root/flow/gate_reset.py" --netlist "$results/6_final.v" --folder "$logs/gate_reset"
