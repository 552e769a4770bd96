#!/usr/bin/env bash
# Glitch step study
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
corners=${OCCN_CORNERS:-nominal burnin fast slow typical}
build=${OCCN_STUDY_BUILD:-$(mktemp -d)}
target=${CARGO_TARGET_DIR:-$root/target}
started=$(date +%s)

echo "glitch-step: corners $corners"
echo "glitch-step: tool at $(git -C "$root" rev-parse --short HEAD), $(date -u '+%Y-%m-%d %H:%M UTC')"
echo "glitch-step: $(nproc) cores, load $(cut -d ' ' -f 1-3 /proc/loadavg)"

# build the example
(cd "$root" && cargo build --release --example glitch_step)

# log the CPU of every ngspice process through the wrapper
mkdir -p "$build"
export OCCN_CPU_LOG="$build/cpu.log"
rm -f "$OCCN_CPU_LOG"

# run every corner in order, the CSV being rewritten after each
arguments=()
for corner in $corners; do
  arguments+=(--corner "$corner")
done
status=0
"$target/release/examples/glitch_step" --build "$build" --csv "$here/results.csv" \
  --ngspice "$root/studies/loop-decks/benchmark/ngspice-wrap" "${arguments[@]}" || status=$?

if [ -f "$here/results.csv" ]; then
  echo "glitch-step: $(($(wc -l < "$here/results.csv") - 1)) rows in $here/results.csv"
fi
echo "glitch-step: load $(cut -d ' ' -f 1-3 /proc/loadavg)"
echo "glitch-step: run folders, cache and CPU log in $build"
echo "glitch-step: done in $(($(date +%s) - started)) s, exit $status"
exit $status
