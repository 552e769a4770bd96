#!/usr/bin/env bash
# Run the maximum-step study at nominal and 0.3 pF
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
tool=$root/target/release/occornernoise
kit=$PDK_ROOT/ihp-sg13g2
work=$(mktemp -d)
echo "max-step: running ngspice in $work"
if [ ! -x "$tool" ]; then
  echo "max-step: $tool is missing, run cargo build --release first" >&2
  exit 1
fi

slews="0.0186 0.3294 2.5074"
load=0.3
reference=1.000000e-12
steps="5.000000e-13 $reference 2.000000e-11 5.000000e-11"

# extract the cell beside the decks
awk '/^.subckt sg13g2_dfrbp_1 /,/^.ends/' "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/cell.sp"

# write one deck per slew and step, each in its own folder
: > "$work/runs"
for slew in $slews; do
  "$tool" deck --corner nominal --slew "$slew" --load "$load" > "$work/deck-$slew.sp"
  own=$(awk '$1 == ".tran" { print $2 }' "$work/deck-$slew.sp")
  if [ -z "$own" ]; then
    echo "max-step: the deck at slew $slew has no .tran line" >&2
    exit 1
  fi
  echo "max-step: slew $slew ns, load $load pF, the deck's own maximum step is $own s"
  echo "$own" > "$work/own"
  for step in $(echo $steps $own | tr ' ' '\n' | sort -u -g); do
    run=$work/s$slew-$step
    mkdir "$run"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$work/cell.sp" "$run/"
    awk -v step="$step" '$1 == ".tran" { $2 = step } { print }' "$work/deck-$slew.sp" > "$run/deck.sp"
    changed=$(diff "$work/deck-$slew.sp" "$run/deck.sp" | grep -c '^>' || true)
    if [ "$step" != "$own" ] && [ "$changed" -ne 1 ]; then
      echo "max-step: expected one changed line in $run/deck.sp, got $changed" >&2
      exit 1
    fi
    echo "$run $slew $step" >> "$work/runs"
  done
done

# run one deck and keep its delays and transitions
simulate() {
  local run=$1 slew=$2 step=$3 start
  start=$(date +%s)
  (cd "$run" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1) || true
  awk '$1 ~ /^(dly|slw)_[0-9]+_[0-9]+$/ && $2 == "=" && $3 ~ /^-?[0-9.]/ { print $1, $3 }' "$run/ngspice.log" > "$run/values"
  echo "max-step: slew $slew ns, step $step s: $(wc -l < "$run/values") values in $(( $(date +%s) - start )) s"
}
export -f simulate

# keep to two single-threaded runs at a time
xargs -P 2 -L 1 bash -c 'simulate "$@"' _ < "$work/runs"

# compare every value with the reference step
own=$(cat "$work/own")
status=0
echo
printf "%-7s %-9s %-13s %12s %12s %9s\n" slew name step "value (ps)" "ref (ps)" "error %"
for slew in $slews; do
  base=$work/s$slew-$reference/values
  expected=$(grep -cE '^\.meas tran (dly|slw)_' "$work/deck-$slew.sp")
  if [ "$(wc -l < "$base")" -ne "$expected" ]; then
    echo "max-step: the reference run at slew $slew gave $(wc -l < "$base") of $expected values" >&2
    status=1
    continue
  fi
  for step in $(echo $steps $own | tr ' ' '\n' | sort -u -g); do
    [ "$step" = "$reference" ] && continue
    values=$work/s$slew-$step/values
    if [ "$(wc -l < "$values")" -ne "$expected" ]; then
      echo "max-step: the run at slew $slew and step $step gave $(wc -l < "$values") of $expected values" >&2
      status=1
      continue
    fi
    awk -v slew="$slew" -v step="$step" -v own="$own" '
      NR == FNR { ref[$1] = $2; next }
      {
        error = ($2 - ref[$1]) / ref[$1] * 100
        flag = (step == own && (error > 0.5 || error < -0.5)) ? "  over 0.5 %" : ""
        printf "%-7s %-9s %-13s %12.2f %12.2f %+9.3f%s\n", slew, $1, step, $2 * 1e12, ref[$1] * 1e12, error, flag
      }' "$base" "$values" | tee -a "$work/table"
  done
done
if grep -q "over 0.5" "$work/table"; then
  status=1
fi

# largest error of each kind per step
echo
awk '{
    kind = (substr($2, 1, 3) == "dly") ? "delay" : "transition"
    error = ($6 < 0) ? -$6 : $6
    key = $3 " " kind
    if (!(key in worst) || error > worst[key]) { worst[key] = error; where[key] = $2 " at slew " $1 " ns" }
  }
  END { for (key in worst) { split(key, part, " "); printf "max-step: step %s s, largest %s error %.3f %% (%s)\n", part[1], part[2], worst[key], where[key] } }' "$work/table" | sort -g -k3
exit $status
