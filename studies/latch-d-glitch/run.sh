#!/usr/bin/env bash
# Run the latch D-glitch deck at nominal in a scratch folder
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
cp "$here/deck.sp" "$work/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
awk '/^.subckt sg13g2_dlhq_1 /,/^.ends/' "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/cell.sp"
cd "$work"
echo "latch-d-glitch: running ngspice in $work"
PDK=ihp-sg13g2 ngspice -b deck.sp 2>&1 | grep -E "_(peak|start|end) "
