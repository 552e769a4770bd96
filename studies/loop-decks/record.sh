#!/usr/bin/env bash
# Record the loop-deck outputs of the parser tests
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cases=$root/tests/cases/loop_output
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
kit=$PDK_ROOT/ihp-sg13g2
out=${1:-$(mktemp -d)}
mkdir -p "$out"
echo "record: decks from $cases, outputs to $out"

# extract the cell beside the decks
awk '/^\.subckt sg13g2_dfrbp_1 /,/^\.ends/' "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$out/cell.sp"

# run every deck in its own folder, one at a time
for deck in "$cases"/*.sp; do
  name=$(basename "$deck" .sp)
  run=$out/run-$name
  mkdir -p "$run"
  cp "$deck" "$run/deck.sp"
  cp "$kit/libs.tech/ngspice/.spiceinit" "$out/cell.sp" "$run/"
  (cd "$run" && stdbuf -oL -eL ngspice -b deck.sp > "$out/$name.out" 2>&1) || echo "record: $name ended with $?"
  echo "record: $name.out, $(wc -c < "$out/$name.out") bytes"
done

# the same aborted deck with ngspice's own log, which merges both streams
(cd "$out/run-abort_middle" && ngspice -b -o "$out/abort_middle_o.out" deck.sp > banner.txt 2>&1)
echo "record: abort_middle_o.out, $(wc -c < "$out/abort_middle_o.out") bytes"

# Compare with the committed outputs, leaving out times, memory figures and progress lines.
# ngspice prints progress by the clock, so the number of steps on a line varies from run to run.
strip() {
  grep -v -E '^( Reference value :|Total (elapsed|analysis) time|Total DRAM|DRAM currently|Maximum ngspice|Current ngspice|Shared ngspice|Text \(code\)|Library pages)' "$1"
}
for file in "$out"/*.out; do
  name=$(basename "$file")
  if diff -q <(strip "$file") <(strip "$cases/$name") > /dev/null; then
    echo "record: $name matches the committed output"
  else
    echo "record: $name differs from the committed output"
  fi
done
