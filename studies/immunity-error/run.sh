#!/usr/bin/env bash
# Measured error of the immunity tables
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
input=${1:?give the folder that holds lib/ and noise/ of the run to study}
corners=${OCCN_CORNERS:-nominal burnin fast slow typical}
build=${OCCN_STUDY_BUILD:-$(mktemp -d)}
target=${CARGO_TARGET_DIR:-$root/target}
started=$(date +%s)

# check the input files
for corner in $corners; do
  for file in "lib/occn_$corner.lib" "noise/$corner.csv" "noise/$corner.widths.csv"; do
    if [ ! -s "$input/$file" ]; then
      echo "immunity-error: $input/$file is missing" >&2
      exit 1
    fi
  done
done
echo "immunity-error: input $input, corners $corners"
echo "immunity-error: tool at $(git -C "$root" rev-parse --short HEAD), $(date -u '+%Y-%m-%d %H:%M UTC')"
echo "immunity-error: $(nproc) cores, load $(cut -d ' ' -f 1-3 /proc/loadavg)"

# build the example
(cd "$root" && cargo build --release --example immunity_error)

# run every corner in order, the CSV being rewritten after each
arguments=()
for corner in $corners; do
  arguments+=(--corner "$corner")
done
status=0
"$target/release/examples/immunity_error" --input "$input" --build "$build" --csv "$here/errors.csv" "${arguments[@]}" || status=$?

if [ -f "$here/errors.csv" ]; then
  echo "immunity-error: $(($(wc -l < "$here/errors.csv") - 1)) rows in $here/errors.csv"
fi
echo "immunity-error: run folders and cache in $build"
echo "immunity-error: done in $(($(date +%s) - started)) s, exit $status"
exit $status
