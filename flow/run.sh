#!/bin/sh
# Controller flow on sky130hd
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
design=sky130hd/invar_twin_ctrl/base
logs=$work/logs/$design
results=$work/results/$design
reports=$work/reports/$design
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Take the comparator's decision budget from its row
DECISION_BUDGET_NS=$(python3 scripts/interface_budget.py decision) || {
    echo "flow: no decision budget in signoff/invar_twin.toml" >&2
    exit 1
}
export DECISION_BUDGET_NS
echo "flow: comparator decisions due T/2 + t_sd + $DECISION_BUDGET_NS ns"

# Take t_logic from the locked corners and the route load from the port model
LOGIC_DELAY_SLOW_NS=$(python3 scripts/interface_budget.py t_logic ss_cold) &&
    LOGIC_DELAY_FAST_NS=$(python3 scripts/interface_budget.py t_logic ff_cold) || {
    echo "flow: no t_logic in signoff/corners.limits.toml" >&2
    exit 1
}
PORT_ROUTE_LOAD_PF=$(python3 scripts/interface_budget.py route_load) || {
    echo "flow: no route load in benches/controller_port.spice" >&2
    exit 1
}
export LOGIC_DELAY_SLOW_NS LOGIC_DELAY_FAST_NS PORT_ROUTE_LOAD_PF
echo "flow: outputs due within $LOGIC_DELAY_SLOW_NS ns (slow) and $LOGIC_DELAY_FAST_NS ns (fast) of the clock edge, into $PORT_ROUTE_LOAD_PF pF"

# Place and route
# The flow repairs both corners against the slow corner's constraints, whose comparator
# input delay is the later one.
echo "flow: OpenROAD-flow-scripts into $work"
rm -rf "$work"
mkdir -p "$work"
FLOW_CORNER=slow make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" "$logs/6_report.log" > "$work/make.log" 2>&1 || {
    tail -n 40 "$work/make.log"
    echo "flow: OpenROAD-flow-scripts failed, log in $work/make.log" >&2
    exit 1
}
sed -n '/^Cell type report/,/^ *Total/p' "$logs/6_report.log"

# Count route and antenna violations
drc_report=$reports/5_route_drc.rpt
if [ ! -f "$drc_report" ]; then
    echo "flow: no detailed-route report $drc_report" >&2
    exit 1
fi
drc=$(grep -c '^violation type' "$drc_report" || true)
echo "flow: $drc detailed-route violations in $drc_report"
FLOW_RESULTS=$results openroad -no_splash -threads 1 -exit flow/antennas.tcl > "$work/antennas.log" 2>&1 || {
    cat "$work/antennas.log"
    echo "flow: antenna check failed" >&2
    exit 1
}
antennas=$(sed -n 's/^antenna_nets = \([0-9][0-9]*\)$/\1/p' "$work/antennas.log")
if [ -z "$antennas" ]; then
    echo "flow: no antenna count in $work/antennas.log" >&2
    exit 1
fi
echo "flow: $antennas nets with antenna violations"

# Time each corner alone
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: OpenSTA at the $corner corner, report in $work/timing_$corner.log"
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
        sta -no_splash -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log"
        echo "flow: OpenSTA failed at the $corner corner" >&2
        exit 1
    }
    grep '^flow: clock to output' "$work/timing_$corner.log"
    for figure in setup hold; do
        if ! grep -q "^${figure}_slack_${corner}_ns = " "$work/timing_$corner.log"; then
            echo "flow: no $figure slack in $work/timing_$corner.log" >&2
            exit 1
        fi
    done
    grep "_slack_${corner}_ns = " "$work/timing_$corner.log" > "$work/slack_$corner.txt"
done

# Figures
echo "route_violations = $((drc + antennas))"
grep -h "^setup" "$work/slack_slow.txt"
grep -h "^hold" "$work/slack_slow.txt"
grep -h "^setup" "$work/slack_fast.txt"
grep -h "^hold" "$work/slack_fast.txt"
