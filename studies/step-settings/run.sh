#!/usr/bin/env bash
# Step settings of the timing decks
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
tool=${OCCN_TOOL:-$root/target/release/occornernoise}
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
kit=$PDK_ROOT/ihp-sg13g2
work=$(mktemp -d)
started=$(date +%s)
echo "step-settings: tool $tool"
echo "step-settings: running ngspice in $work"
if [ ! -x "$tool" ]; then
  echo "step-settings: $tool is missing, run cargo build --release or set OCCN_TOOL" >&2
  exit 1
fi
echo "step-settings: $(ngspice -v 2>&1 | grep -m 1 'ngspice-')"

# name, slew (ns), load (pF) and reference step (s) of each point
points="light 0.0186 0.001 5.000000e-13
middle 0.3294 0.0234 1.000000e-12
heavy 2.5074 0.3 4.000000e-12"

# variant name, then the new .option reltol line and .tran line, "-" to keep the deck's own.
# In the new lines @ stands for the deck's own charge tolerance or stop time, H for the
# reference step and HALF for half of it.
variants="chosen|-|-
trtol-0.5-q1e-16|.option reltol=1e-3 trtol=0.5 chgtol=1e-16|-
trtol-0.2-q1e-16|.option reltol=1e-3 trtol=0.2 chgtol=1e-16|-
trtol-0.2-qdefault|.option reltol=1e-3 trtol=0.2|-
trtol-1-qscaled|.option reltol=1e-3 trtol=1 chgtol=@|-
cap-200ps|-|.tran 1.000000e-12 @ 0 2.000000e-10
reference-h|-|.tran H @ 0 H
reference-h2|-|.tran HALF @ 0 HALF"

# extract the cell beside the decks
awk '/^\.subckt sg13g2_dfrbp_1 /,/^\.ends/' "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/cell.sp"
if [ ! -s "$work/cell.sp" ]; then
  echo "step-settings: sg13g2_dfrbp_1 is not in the kit's SPICE netlist" >&2
  exit 1
fi

# write the edited decks, one folder for each point, variant and deck
: > "$work/runs"
while read -r point slew load step; do
  half=$(awk -v step="$step" 'BEGIN { printf "%.6e", step / 2 }')
  "$tool" deck --corner nominal --slew "$slew" --load "$load" > "$work/$point.sp"

  # split the two decks at their title lines
  awk -v dir="$work" -v point="$point" '
    /^\* sg13g2_dfrbp_1 timing at nominal: / { file = dir "/" point "-" (/CLK rise$/ ? "clk" : /RESET_B fall$/ ? "reset" : "other") ".sp"; decks++ }
    { print > file }
    END { if (decks != 2) exit 1 }' "$work/$point.sp" || {
    echo "step-settings: the tool did not print two decks at the $point point" >&2
    exit 1
  }
  for deck in clk reset; do
    if [ ! -s "$work/$point-$deck.sp" ]; then
      echo "step-settings: no $deck deck at the $point point" >&2
      exit 1
    fi
  done
  echo "step-settings: $point point, slew $slew ns, load $load pF, reference step $step s"

  while IFS='|' read -r variant options tran; do
    for deck in clk reset; do
      run=$work/$point-$variant-$deck
      mkdir "$run"
      cp "$kit/libs.tech/ngspice/.spiceinit" "$work/cell.sp" "$run/"
      original=$work/$point-$deck.sp

      # The patterns hold the chosen settings, so a deck printed with other settings stops the study.
      awk -v options="$options" -v tran="$tran" -v step="$step" -v half="$half" '
        /^\.option reltol=1e-3 trtol=0\.2 chgtol=[^ ]+$/ {
          found_options++
          if (options != "-") { line = options; sub(/@/, substr($4, 8), line); $0 = line }
          print
          print ".option acct"
          next
        }
        /^\.tran 1\.000000e-12 [^ ]+ 0 5\.000000e-11$/ {
          found_tran++
          if (tran != "-") { line = tran; sub(/@/, $3, line); gsub(/HALF/, half, line); gsub(/H/, step, line); $0 = line }
        }
        { print }
        END { if (found_options != 1 || found_tran != 1) exit 1 }' "$original" > "$run/deck.sp" || {
        echo "step-settings: $original does not hold exactly one .option reltol line and one .tran line of the chosen settings" >&2
        exit 1
      }

      # count the changed lines: the acct line and each edited line
      expected=1
      [ "$options" != "-" ] && expected=$((expected + 1))
      [ "$tran" != "-" ] && expected=$((expected + 1))
      added=$(diff "$original" "$run/deck.sp" | grep -c '^>' || true)
      removed=$(diff "$original" "$run/deck.sp" | grep -c '^<' || true)
      if [ "$added" -ne "$expected" ] || [ "$removed" -ne $((expected - 1)) ]; then
        echo "step-settings: $run/deck.sp changes $added lines for $removed, expected $expected for $((expected - 1))" >&2
        exit 1
      fi
      echo "$run $point $variant $deck" >> "$work/runs"
    done
  done <<< "$variants"
done <<< "$points"

# run one deck and keep its figures and its iteration count
simulate() {
  local run=$1 point=$2 variant=$3 deck=$4 start status=0
  start=$(date +%s)
  (cd "$run" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1) || status=$?
  awk '
    NR == FNR { if ($1 == ".meas") measures[$3] = 1; next }
    ($1 in measures) && $2 == "=" && $3 ~ /^-?[0-9]/ { print $1, $3 }' "$run/deck.sp" "$run/ngspice.log" > "$run/values"
  awk '$1 == "Transient" && $2 == "iterations" && $3 == "=" { print $4 }' "$run/ngspice.log" > "$run/iterations"
  echo "step-settings: $point $variant $deck: $(wc -l < "$run/values") of $(grep -c '^\.meas ' "$run/deck.sp") values," \
    "$(cat "$run/iterations") iterations, exit $status, $(( $(date +%s) - start )) s"
}
export -f simulate

# keep to two single-threaded runs at a time
echo "step-settings: $(wc -l < "$work/runs") runs, two at a time"
xargs -P 2 -L 1 bash -c 'simulate "$@"' _ < "$work/runs"

# gather the figures, a run with a missing value or iteration count fails the study
status=0
: > "$work/figures"
while read -r run point variant deck; do
  expected=$(grep -c '^\.meas ' "$run/deck.sp")
  got=$(wc -l < "$run/values")
  if [ "$got" -lt "$expected" ] || [ "$(wc -l < "$run/iterations")" -ne 1 ]; then
    echo "step-settings: $run gave $got of $expected values and $(wc -l < "$run/iterations") iteration counts" >&2
    status=1
    continue
  fi

  # name each figure by its deck, edge, output and kind
  awk -v point="$point" -v variant="$variant" -v deck="$deck" '
    FILENAME ~ /deck\.sp$/ && $1 ~ /^cload_/ { instance = substr($1, 7); output = $2; sub(/_e[0-9]+_[0-9]+$/, "", output); pin[instance] = toupper(output); next }
    FILENAME ~ /iterations$/ { print point, variant, deck, "iterations", $1; next }
    FILENAME ~ /values$/ && $1 ~ /^(dly|slw)_e[0-9]+_[0-9]+$/ {
      instance = substr($1, 5)
      edge = instance; sub(/_[0-9]+$/, "", edge)
      print point, variant, deck, (deck == "clk" ? "CLK" : "RESET_B") "/" edge "/" pin[instance] "/" (substr($1, 1, 3) == "dly" ? "delay" : "transition"), $2
    }' "$run/deck.sp" "$run/iterations" "$run/values" >> "$work/figures"
done < "$work/runs"

# compare each variant with the reference at h
echo
printf "%-7s %-19s %9s %8s %6s %-26s %-17s %-17s %10s\n" point variant "error ps" "error %" share "worst figure" "delays %" "transitions %" iterations
awk -v variants="$(cut -d '|' -f 1 <<< "$variants" | tr '\n' ' ')" -v points="light middle heavy" '
  $4 == "iterations" { iterations[$1, $2] += $5; next }
  { value[$1, $2, $4] = $5; figures[$1, $4] = 1 }
  END {
    split(points, point, " ")
    count = split(variants, variant, " ")
    bad = 0
    for (p = 1; p <= 3; p++) {
      change = 0; change_at = "-"
      for (v = 1; v <= count; v++) {
        worst_ps = -1; worst_percent = 0; worst_share = 0; where = "-"
        split("", low); split("", high)
        for (key in figures) {
          split(key, part, SUBSEP)
          if (part[1] != point[p]) continue
          reference = value[point[p], "reference-h", part[2]]
          if (!((point[p], variant[v], part[2]) in value) || reference == "") continue
          error = value[point[p], variant[v], part[2]] - reference

          # signed range of each kind
          kind = (part[2] ~ /delay$/) ? "delay" : "transition"
          signed = error / reference * 100
          if (!(kind in low) || signed < low[kind]) low[kind] = signed
          if (!(kind in high) || signed > high[kind]) high[kind] = signed

          if (error < 0) error = -error
          error_ps = error * 1e12
          percent = error / reference * 100
          bound = 0.005 * reference * 1e12
          if (bound < 0.5) bound = 0.5
          share = error_ps / bound
          if (error_ps > worst_ps) worst_ps = error_ps
          if (percent > worst_percent) worst_percent = percent
          if (share > worst_share) { worst_share = share; where = part[2] }
          if (variant[v] == "reference-h2" && error_ps > change) { change = error_ps; change_at = part[2] }
        }
        if (worst_ps < 0) { printf "%-7s %-19s no figures\n", point[p], variant[v]; bad = 1; continue }
        delays = sprintf("%+.3f to %+.3f", low["delay"], high["delay"])
        transitions = sprintf("%+.3f to %+.3f", low["transition"], high["transition"])
        printf "%-7s %-19s %9.3f %8.3f %6.2f %-26s %-17s %-17s %10d\n", point[p], variant[v], worst_ps, worst_percent, worst_share, where, delays, transitions, iterations[point[p], variant[v]]
        if (variant[v] == "chosen" && worst_share > 1) { print "step-settings: the chosen settings miss the bound at the " point[p] " point" > "/dev/stderr"; bad = 1 }
      }
      summary[p] = sprintf("step-settings: %s point, largest change from the reference at h to h/2 %.4f ps (%s)", point[p], change, change_at)
      if (change > 0.05) { summary[p] = summary[p] ", over 0.05 ps"; bad = 1 }
    }
    print ""
    for (p = 1; p <= 3; p++) print summary[p]
    exit bad
  }' "$work/figures" || status=1

echo "step-settings: done in $(( $(date +%s) - started )) s, exit $status"
exit $status
