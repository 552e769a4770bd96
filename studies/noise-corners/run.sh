#!/usr/bin/env bash
# Copy the worst-corner section of a run's report into worst-corners.md
set -euo pipefail
report="${1:-../../build/report/report.md}"
[ -f "$report" ] || { echo "run.sh: $report not found; run 'cargo run --release' first" >&2; exit 1; }
grep -q '^## Worst corners$' "$report" || { echo "run.sh: $report has no section 'Worst corners'" >&2; exit 1; }

# Keep the run line and the section, up to the next heading
{
    echo "<!-- Written by studies/noise-corners/run.sh from $(basename "$report"); rerun the script to update it -->"
    echo
    grep -m1 '^Run: ' "$report"
    echo
    awk '/^## Worst corners$/ { keep = 1 } /^## / && !/^## Worst corners$/ { keep = 0 } keep' "$report"
} > worst-corners.md
echo "run.sh: wrote worst-corners.md"
