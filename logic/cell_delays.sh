#!/usr/bin/env bash
# Kit cell delays at tt
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/logic/cell_delays
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
mkdir -p "$out"
command -v ngspice >/dev/null || { echo "cell-delays: ngspice is not installed"; exit 1; }

# Load the PSP models at start-up
for model in "$kit"/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $model"; done >"$out/.spiceinit"

# Put the typical models and the kit's cells under the deck
{
    head -1 logic/cell_delays.sp
    echo ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    echo ".temp 27"
    tail -n +2 logic/cell_delays.sp
} >"$out/deck.sp"

echo "cell-delays: running ngspice at tt, 1.2 V, 27 C"
SPICE_USERINIT_DIR=$out ngspice -b "$out/deck.sp" >"$out/deck.log" 2>&1 || { tail -20 "$out/deck.log"; exit 1; }
grep -E "^(clk_q|buf)_[a-z_]*_ps *=" "$out/deck.log" | sed 's/  */ /g'
