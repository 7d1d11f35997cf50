#!/usr/bin/env bash
# Control logic through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work=$root/build/orfs
results=$work/results/ihp-sg13g2/ocarect_ctrl/base
logs=$work/logs/ihp-sg13g2/ocarect_ctrl/base
reports=$work/reports/ihp-sg13g2/ocarect_ctrl/base
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
export TMPDIR=/tmp

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "logic-flow: $tool is not installed"; exit 1; }
done
[ -d "$platform" ] || { echo "logic-flow: no ihp-sg13g2 platform under $FLOW_HOME"; exit 1; }

# Run the flow afresh to a routed design
echo "logic-flow: running the stock flow in build/orfs"
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "logic-flow: the flow failed, see build/orfs/flow.log"
    exit 1
fi
echo "logic-flow: flow done in $((SECONDS - start)) s"
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || { echo "logic-flow: the flow wrote no $file"; exit 1; }
done

# Count the violations of the last detailed-route iteration
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || { echo "logic-flow: 5_2_route.log gives no violation count"; exit 1; }
[ -f "$reports/5_route_drc.rpt" ] || { echo "logic-flow: no 5_route_drc.rpt"; exit 1; }
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
if [ "$listed" != "$violations" ]; then
    echo "logic-flow: the route log counts $violations violations and its report lists $listed"
    exit 1
fi

# Time the routed design at each corner alone
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "logic-flow: timing the routed design at the $corner corner"
    LOGIC_RESULTS=$results LOGIC_CORNER=$corner LOGIC_LIBERTY=$liberty LOGIC_SDC=$root/logic/ocarect_ctrl.sdc \
        openroad -no_init -exit -threads 2 logic/slack.tcl >"$work/slack_$corner.log" 2>&1 \
        || { tail -20 "$work/slack_$corner.log"; echo "logic-flow: timing at $corner failed"; exit 1; }
    grep "^logic-flow:" "$work/slack_$corner.log"
done

# Write the gating netlist of the routed design; [[rebuilt]] holds spice/ocarect_gate.spice to it
built=${SIGNOFF_DIR:-build/logic}
mkdir -p "$built"
python3 logic/gate_netlist.py "$results/6_final.v" "$built/ocarect_gate.spice"

# Count the kit cells of the gating that the decks simulate
netlist=${SIGNOFF_NETLIST:-spice/ocarect_gate.spice}
[ -f "$netlist" ] || { echo "logic-flow: no gating netlist $netlist"; exit 1; }
cells=$(awk '/^\.subckt ocarect_gate /{inside=1; next} /^\.ends/{inside=0} inside && /^x/' "$netlist" | wc -l)
[ "$cells" -gt 0 ] || { echo "logic-flow: $netlist holds no ocarect_gate cells"; exit 1; }

slow=$(sed -n 's/^slack_slow_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/slack_slow.log")
fast=$(sed -n 's/^slack_fast_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/slack_fast.log")
[ -n "$slow" ] && [ -n "$fast" ] || { echo "logic-flow: a slack could not be read"; exit 1; }

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "gate_cells = $cells"
