#!/usr/bin/env bash
# Loop decks of the other deck kinds against their flow decks
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
kit=$PDK_ROOT/ihp-sg13g2
work=${WORK:-$(mktemp -d)}
repeats=${REPEATS:-2}

# list each group's loop deck and its flow decks in the loop's order
groups="immunity8_rounds loop_immunity8_rounds.sp immunity8_1 immunity8_2 immunity8_3
immunity1_rounds loop_immunity1_rounds.sp immunity1_1 immunity1_2 immunity1_3
immunity8_split loop_immunity8_split.sp immunity8_2
ramp loop_ramp.sp ramp_1 ramp_2 ramp_3
sweep loop_sweep.sp sweep_1 sweep_2 sweep_3 sweep_4
capacitance loop_capacitance.sp capacitance_1 capacitance_2 capacitance_3 capacitance_4 capacitance_5 capacitance_6
ramp_two loop_ramp_two.sp ramp_two_1 ramp_two_2 ramp_two_3
immunity8_single loop_immunity8_split.sp single/immunity8_2_glitch0 single/immunity8_2_glitch1 single/immunity8_2_glitch2 single/immunity8_2_glitch3 single/immunity8_2_glitch4 single/immunity8_2_glitch5 single/immunity8_2_glitch6 single/immunity8_2_glitch7"
if [ $# -gt 0 ]; then
  groups=$(echo "$groups" | grep -E "^($(echo "$@" | tr ' ' '|')) ")
fi
mkdir -p "$work"
echo "other-decks: running ngspice in $work, one process at a time"
echo "other-decks: $(ngspice -v 2>&1 | grep -m 1 'ngspice-'), $(nproc) cores, load $(cut -d' ' -f1-3 /proc/loadavg)"

# extract the cell beside the decks
awk '/^\.subckt sg13g2_dfrbp_1 /,/^\.ends/' "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/cell.sp"
if [ ! -s "$work/cell.sp" ]; then
  echo "other-decks: sg13g2_dfrbp_1 is not in the kit's SPICE netlist" >&2
  exit 1
fi

# derive the ramps with only their before and after levels, to separate the cost of the samples
mkdir -p "$work/derived"
for number in 1 2 3; do
  grep -v '^\.meas tran s' "$here/original/ramp_$number.sp" > "$work/derived/ramp_two_$number.sp"
done
grep -v '^meas tran s' "$here/loop_ramp.sp" > "$work/derived/loop_ramp_two.sp"

# find a deck among the committed and the derived ones
deck_file() {
  if [ -f "$work/derived/$1" ]; then echo "$work/derived/$1"; elif [ -f "$here/$1" ]; then echo "$here/$1"; else echo "$here/original/$1"; fi
}

# run one deck in its own folder and print its user+sys CPU
simulate() {
  local deck=$1 run=$2
  mkdir -p "$run"
  cp "$deck" "$run/deck.sp"
  cp "$kit/libs.tech/ngspice/.spiceinit" "$work/cell.sp" "$run/"
  if ! (cd "$run" && /usr/bin/time -f '%U+%S' -o cpu.txt stdbuf -oL -eL ngspice -b deck.sp > output.txt 2>&1); then
    echo "other-decks: ngspice failed on $deck, see $run/output.txt" >&2
  fi
  tail -n 1 "$run/cpu.txt" | awk -F+ '{ printf "%.2f", $1 + $2 }'
}

# print "point name value" for every measured value, the point taken from the loop markers
values() {
  awk -v fixed="${2:-}" 'BEGIN { RS = "[\r\n]+"; point = fixed }
    /^occn-point / { point = $2; next }
    /^occn-end/ { point = "" }
    /^[a-z][a-z0-9_]* += / { print point, $1, $3 }' "$1"
}

# time the flow decks and the loop deck of every group
for repeat in $(seq "$repeats"); do
  while read -r group loop decks; do
    total=0
    for deck in $decks; do
      cpu=$(simulate "$(deck_file "$deck.sp")" "$work/run$repeat/$deck")
      total=$(awk -v a="$total" -v b="$cpu" 'BEGIN { printf "%.2f", a + b }')
    done
    cpu=$(simulate "$(deck_file "$loop")" "$work/run$repeat/$group")
    echo "other-decks: run $repeat, $group: $(echo $decks | wc -w) flow decks ${total} s CPU, loop deck ${cpu} s CPU, load $(cut -d' ' -f1 /proc/loadavg)"
  done <<< "$groups"
done

# compare every value of the loop with its flow deck, and the flow decks with their recorded outputs
echo "other-decks: largest difference of each group"
while read -r group loop decks; do
  point=0
  : > "$work/$group.flow"
  : > "$work/$group.recorded"
  for deck in $decks; do
    point=$((point + 1))
    values "$work/run1/$deck/output.txt" "$point" >> "$work/$group.flow"
    if [ -f "$here/original/$deck.out" ]; then
      values "$here/original/$deck.out" "$point" >> "$work/$group.recorded"
    fi
  done
  values "$work/run1/$group/output.txt" > "$work/$group.loop"

  # Values named once in the group are matched by name alone, because a split loop runs its points
  # in the order of their held states.
  if [ -z "$(awk '{ print $2 }' "$work/$group.flow" | sort | uniq -d)" ]; then
    for file in flow recorded loop; do
      awk '{ print 1, $2, $3 }' "$work/$group.$file" > "$work/$group.$file.tmp"
      mv "$work/$group.$file.tmp" "$work/$group.$file"
    done
  fi
  for pair in "loop flow" "flow recorded"; do
    set -- $pair
    [ -s "$work/$group.$2" ] || continue
    awk -v group="$group" -v pair="$1 against $2" '
      FNR == NR { want[$1 " " $2] = $3; next }
      { key = $1 " " $2; if (!(key in want)) { extra++; next }
        got[key] = 1
        if ($3 == want[key]) { same++; next }
        d = $3 - want[key]; if (d < 0) d = -d
        if ($2 ~ /^end[0-9]/ && d > 0.6) flipped++
        if (d > worst) { worst = d; where = key " " want[key] " " $3 } }
      END { for (key in want) if (!(key in got)) missing++
            printf "  %s, %s: %d values, %d identical, largest difference %.3g (%s), %d missing, %d extra",
              group, pair, length(want), same, worst, where == "" ? "none" : where, missing, extra
            if (group ~ /^immunity/) printf ", %d glitch outcomes differ", flipped
            printf "\n" }' \
      "$work/$group.$2" "$work/$group.$1"
  done
done <<< "$groups"
# time the circuit load and the reset of three netlists, without an analysis
echo "other-decks: load and reset, no analysis"
for netlist in "one instance:loop_immunity8_split.sp" "eight instances:original/immunity8_2.sp" "kit netlist, one instance:loop_ramp.sp"; do
  label=${netlist%%:*}
  source=$here/${netlist#*:}
  for resets in 0 10; do
    deck=$work/derived/load_${label//[ ,]/_}_$resets.sp
    { sed '/^\.control/,$d' "$source" | grep -v '^\.tran \|^\.meas \|^\.end$'
      echo .control
      for count in $(seq "$resets"); do echo reset; done
      echo quit
      echo .endc
      echo .end; } > "$deck"
    cpu[$resets]=$(simulate "$deck" "$work/load/${label//[ ,]/_}_$resets")
  done
  awk -v label="$label" -v load="${cpu[0]}" -v ten="${cpu[10]}" \
    'BEGIN { printf "  %s: start and load %.2f s CPU, each reset %.3f s CPU\n", label, load, (ten - load) / 10 }'
done
echo "other-decks: outputs kept in $work"
