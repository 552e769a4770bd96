#!/usr/bin/env bash
# Writes reset_b_q0_d0.sp with occornernoise and reset_b_q0_d0.out with ngspice
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
top=$(cd "$here/../../.." && pwd)
work=$(mktemp -d)
echo "threshold case: RESET_B swept down in clk1_q0 with D held at 0, nominal corner"
"$top/target/release/occornernoise" --corner nominal threshold-deck --pin RESET_B --state clk1_q0 --level D=0 > "$here/reset_b_q0_d0.sp"
cp "$here/reset_b_q0_d0.sp" "$work/deck.sp"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
awk '/^.subckt sg13g2_dfrbp_1 /,/^.ends/' "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/cell.sp"
(cd "$work" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > "$here/reset_b_q0_d0.out" 2>&1)
echo "threshold case: wrote $here/reset_b_q0_d0.sp and reset_b_q0_d0.out"
