#!/usr/bin/env bash
# Control logic simulation
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
netlist=${SIGNOFF_NETLIST:-spice/ocarect_gate.spice}
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl=(rtl/ocarect_ctrl.sv rtl/ocarect_gate.sv rtl/ocarect_seq.sv)
mkdir -p "$out"

for tool in iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "logic-sim: $tool is not installed"; exit 1; }
done
[ -f "$models/sg13g2_stdcell.v" ] || { echo "logic-sim: no kit cell models in $models"; exit 1; }

# Run one bench on one view of the gating and keep its log
run_bench() {
    local top=$1 view=$2 log=$out/$1_$2.log
    shift 2
    echo "logic-sim: compiling $top on the $view"
    iverilog -g2012 -o "$out/$top.vvp" -s "$top" "$@" "logic/$top.sv" 2>"$out/${top}_$view.compile.log" \
        || { cat "$out/${top}_$view.compile.log"; echo "logic-sim: $top does not compile"; exit 1; }
    echo "logic-sim: running $top on the $view"
    if ! timeout 600 vvp -n "$out/$top.vvp" >"$log" 2>&1; then
        cat "$log"
        echo "logic-sim: $top failed or timed out"
        exit 1
    fi
    grep -v " = " "$log" || true
}

# Pick one count from a log, and stop if it is missing
count() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log" | tail -1)
    [ -n "$value" ] || { echo "logic-sim: $log has no $name" >&2; exit 1; }
    echo "$value"
}

# Convert the kit-cell gating netlist for the gate-level runs
echo "logic-sim: reading ocarect_gate from $netlist"
python3 logic/gate_verilog.py "$netlist" "$out/ocarect_gate.v"
gates=(rtl/ocarect_ctrl.sv rtl/ocarect_seq.sv "$out/ocarect_gate.v" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v")

run_bench tb_ocarect_ctrl rtl "${rtl[@]}"
run_bench tb_ocarect_reset rtl "${rtl[@]}"
run_bench tb_ocarect_ctrl gates "${gates[@]}"
run_bench tb_ocarect_reset gates "${gates[@]}"

failures_rtl=$(count failures "$out/tb_ocarect_ctrl_rtl.log")
failures_gates=$(count failures "$out/tb_ocarect_ctrl_gates.log")
unknown_rtl=$(count unknown_after_reset "$out/tb_ocarect_reset_rtl.log")
unknown_gates=$(count unknown_after_reset "$out/tb_ocarect_reset_gates.log")
echo "logic-sim: failures $failures_rtl on the RTL, $failures_gates on the kit-cell gating"
echo "logic-sim: unknown bits after reset $unknown_rtl on the RTL, $unknown_gates on the kit-cell gating"
echo "failures = $((failures_rtl + failures_gates))"
echo "unknown_after_reset = $((unknown_rtl + unknown_gates))"
