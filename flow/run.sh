#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

run=$(cd "$SIGNOFF_DIR" && pwd)
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"

export PROJECT_ROOT=$root
export WORK_HOME=$work
export FLOW_VARIANT=base
export NUM_CORES=2
export DESIGN_CONFIG=$root/flow/config.mk

results=$work/results/sky130hd/decimator/base
logs=$work/logs/sky130hd/decimator/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# STOCK FLOW
# make runs from the run folder because some steps write into the current directory.
start=$(date +%s)
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" finish) > "$run/flow.log" 2>&1; then
    tail -30 "$run/flow.log" >&2
    echo "flow: the stock flow failed, see $run/flow.log" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# ROUTING VIOLATIONS
# The last count the detailed router prints is the one left in the layout.
route_log=$logs/5_2_route.log
violations=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -1 | grep -o '[0-9]*$' || true)
[ -n "$violations" ] || { echo "flow: no violation count in $route_log" >&2; exit 1; }

# DERATE
# Read back from the SDC that the flow wrote last, so the figure is the derate in force.
derate=$(awk '
    $1 == "set_timing_derate" {
        for (i = 2; i <= NF; i++) {
            if ($i == "-early") kind = "early"
            if ($i == "-late") kind = "late"
            if ($i ~ /^[0-9.]+$/) value = $i
        }
        pct = (kind == "early") ? (1 - value) * 100 : (value - 1) * 100
        if (kind == "early") early = 1
        if (kind == "late") late = 1
        if (least == "" || pct < least) least = pct
    }
    END { if (early && late) printf "%g\n", least }' "$results/6_final.sdc")
[ -n "$derate" ] || { echo "flow: no early and late derate in $results/6_final.sdc" >&2; exit 1; }

# SLACK, ONE CORNER AT A TIME
figures=$run/slack.txt
: > "$figures"
for corner in slow fast; do
    if [ $corner = slow ]; then lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib; else lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib; fi
    if ! CORNER=$corner CORNER_LIBERTY=$lib RESULTS_DIR=$results \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" > "$run/slack_$corner.log" 2>&1; then
        tail -20 "$run/slack_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
    grep -E '^(setup|hold)_slack_[a-z]+_ns = -?[0-9.]+$' "$run/slack_$corner.log" >> "$figures" || true
done

echo "route_violations = $violations"
echo "derate_pct = $derate"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
    line=$(grep "^$name = " "$figures" || true)
    [ -n "$line" ] || { echo "flow: $name was not reported" >&2; exit 1; }
    echo "$line"
done
