#!/usr/bin/env bash
# flow/run.sh: phase_logic through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2), then its sign-off figures.
#
# What it does: runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (the stock flow, from the project's
# gate netlist build/rtl/phase_logic.v to a routed, filled, extracted block) with WORK_HOME in the run's folder
# ($SIGNOFF_DIR under signoff, else build/flow; never the repository, never /opt), then reads the routed block back
# (flow/sta.tcl) and prints, from reports of the run that completed:
#   route_violations = N   detailed-route violations (the router's final count, as its report lists them)
#   slack_slow_ns    = X   worst setup or hold slack, slow Liberty (1.08 V, 125 C), one corner loaded, 5% derate
#   slack_fast_ns    = X   likewise at the fast Liberty (1.32 V, -40 C)
#   kept_cells_missing = N the netlist's cells (rtl/phase_logic.sv keeps each) not in the routed block
# Constraints: flow/constraint.sdc. Threads: 2 (flow/config.mk). Run time: 41-45 s (signoff sim flow, 2026-12-26).
# It exits non-zero, printing no figure, when any step fails or a report is missing.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in make openroad yosys; do command -v $tool >/dev/null || { echo "flow: $tool is not installed" >&2; exit 2; }; done
netlist=$root/build/rtl/phase_logic.v
[ -f "$netlist" ] || { echo "flow: missing $netlist (run make logic)" >&2; exit 2; }
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: missing $FLOW_HOME/Makefile" >&2; exit 2; }
work=${SIGNOFF_DIR:-$root/build/flow}
work=$work/orfs
rm -rf "$work"; mkdir -p "$work"
cp "$netlist" "$work/phase_logic.v"     # the run's copy: the flow reads nothing from the repository's build/ later
export LOGIC_NETLIST=$work/phase_logic.v FLOW_SRC=$root/flow
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$FLOW_HOME" > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed (log: $work/flow.log)" >&2
    exit 1
fi
echo "flow: stock flow done in $(( $(date +%s) - start )) s (log: $work/flow.log)"
res=$work/results/ihp-sg13g2/phase_logic/base
rep=$work/reports/ihp-sg13g2/phase_logic/base
for f in "$res/6_final.odb" "$res/6_final.sdc" "$rep/5_route_drc.rpt"; do
    [ -f "$f" ] || { echo "flow: missing $f" >&2; exit 1; }
done
spef=$res/6_final.spef
[ -f "$spef" ] || { echo "flow: missing $spef (the flow's extraction)" >&2; exit 1; }
# the router's violations after its last iteration (metric detailedroute__route__drc_errors of 5_2_route.json),
# checked against its report 5_route_drc.rpt, which lists each remaining violation as a 'violation type' entry
log=$work/logs/ihp-sg13g2/phase_logic/base
viol=$(python3 -c "import json,sys; print(int(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors']))" \
       "$log/5_2_route.json") || { echo "flow: no route violation count in $log/5_2_route.json" >&2; exit 1; }
listed=$(grep -c 'violation type' "$rep/5_route_drc.rpt" || true)
[ "$viol" = "$listed" ] || { echo "flow: the router counts $viol violations, its report lists $listed" >&2; exit 1; }
for corner in slow fast; do
    out=$work/sta_$corner.log
    CORNER=$corner LIB_DIR=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib ODB=$res/6_final.odb SDC=$res/6_final.sdc \
        SPEF=$spef NETLIST=$netlist openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$out" 2>&1 \
        || { tail -20 "$out" >&2; echo "flow: STA on the routed block failed (log: $out)" >&2; exit 1; }
    grep -q '^sta: done' "$out" || { echo "flow: STA did not finish (log: $out)" >&2; exit 1; }
    grep -q '^sta: switch_outputs = 8$' "$out" || { echo "flow: the routed block lacks its 8 switch outputs ($out)" >&2; exit 1; }
    grep '^sta:' "$out" | grep -v '^sta: done'
done
slow=$(sed -n 's/^sta: slack_slow_ns = //p' "$work/sta_slow.log")
fast=$(sed -n 's/^sta: slack_fast_ns = //p' "$work/sta_fast.log")
miss=$(sed -n 's/^sta: kept_cells_missing = //p' "$work/sta_slow.log")
for v in "$slow" "$fast" "$miss"; do
    [[ "$v" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "flow: unread figure in $work/sta_*.log" >&2; exit 1; }
done
echo "route_violations = $viol"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "kept_cells_missing = $miss"
[ "$miss" = 0 ] || { echo "flow: the flow removed or changed kept cells" >&2; exit 1; }
