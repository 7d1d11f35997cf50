#!/usr/bin/env bash
# Control logic simulation
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
rtl=${LOGIC_RTL:-rtl/ocarect_ctrl.sv}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic-sim: $tool is not installed"; exit 1; }
done

# Run one bench and keep its log
run_bench() {
    local top=$1 log=$out/$1.log
    echo "logic-sim: compiling $top"
    iverilog -g2012 -o "$out/$top.vvp" -s "$top" "$rtl" "logic/$top.sv"
    echo "logic-sim: running $top"
    if ! timeout 600 vvp -n "$out/$top.vvp" >"$log" 2>&1; then
        cat "$log"
        echo "logic-sim: $top failed or timed out"
        exit 1
    fi
    grep -v " = " "$log" || true
}

# Pick one figure from a log, and stop if it is missing
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log" | tail -1)
    [ -n "$value" ] || { echo "logic-sim: $log has no $name"; exit 1; }
    echo "$value"
}

run_bench tb_ocarect_ctrl
run_bench tb_ocarect_reset

failures=$(figure failures "$out/tb_ocarect_ctrl.log")
unknown=$(figure unknown_after_reset "$out/tb_ocarect_reset.log")
echo "failures = $failures"
echo "unknown_after_reset = $unknown"
