#!/usr/bin/env bash
# Loop decks against separate decks
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
tool=${OCCN_TOOL:-$root/target/release/occornernoise}
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
kit=$PDK_ROOT/ihp-sg13g2
work=$(mktemp -d)
repeats=${REPEATS:-2}
echo "loop-decks: tool $tool"
echo "loop-decks: running ngspice in $work, one process at a time"
if [ ! -x "$tool" ]; then
  echo "loop-decks: $tool is missing, run cargo build --release or set OCCN_TOOL" >&2
  exit 1
fi
echo "loop-decks: $(ngspice -v 2>&1 | grep -m 1 'ngspice-'), load $(cut -d' ' -f1-3 /proc/loadavg)"

# extract the cell beside the decks
awk '/^\.subckt sg13g2_dfrbp_1 /,/^\.ends/' "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/cell.sp"
if [ ! -s "$work/cell.sp" ]; then
  echo "loop-decks: sg13g2_dfrbp_1 is not in the kit's SPICE netlist" >&2
  exit 1
fi

# print the CLK rise deck of every point
points="loads 0.3294 0.001
loads 0.3294 0.0234
loads 0.3294 0.039
loads 0.3294 0.0648
loads 0.3294 0.108
loads 0.3294 0.18
loads 0.3294 0.3
slews 0.0966 0.039
slews 0.3294 0.039
slews 1.263 0.039"
while read -r loop slew load; do
  "$tool" deck --corner nominal --slew "$slew" --load "$load" |
    awk '/^\* sg13g2_dfrbp_1 timing at nominal: /{keep = /CLK rise$/} keep' > "$work/s${slew}_c${load}.sp"
  if [ ! -s "$work/s${slew}_c${load}.sp" ]; then
    echo "loop-decks: no CLK rise deck at slew $slew ns, load $load pF" >&2
    exit 1
  fi
done <<< "$points"

# The loop decks must hold the printed netlist of the middle point without its .tran line.
for loop in loads slews; do
  if ! diff <(sed -n '2,$p' "$work/s0.3294_c0.039.sp" | grep -v '^\.tran ' | sed '/^\.end$/d') \
            <(sed -n '2,/^\.control$/p' "$here/loop_$loop.sp" | sed '$d' | sed '$d') > "$work/netlist-$loop.diff"; then
    echo "loop-decks: loop_$loop.sp no longer matches the printed deck, see $work/netlist-$loop.diff" >&2
    exit 1
  fi
done

# run one deck in its own folder, stdout and stderr merged in order
simulate() {
  local deck=$1 run=$2
  mkdir -p "$run"
  cp "$deck" "$run/deck.sp"
  cp "$kit/libs.tech/ngspice/.spiceinit" "$work/cell.sp" "$run/"
  (cd "$run" && /usr/bin/time -f '%U+%S' -o cpu.txt stdbuf -oL -eL ngspice -b deck.sp > output.txt 2>&1)
  awk -F+ '{ printf "%.2f", $1 + $2 }' "$run/cpu.txt"
}

# time the separate decks and the loop decks
for repeat in $(seq "$repeats"); do
  for loop in loads slews; do
    total=0
    while read -r group slew load; do
      [ "$group" = "$loop" ] || continue
      cpu=$(simulate "$work/s${slew}_c${load}.sp" "$work/run$repeat/s${slew}_c${load}")
      total=$(awk -v a="$total" -v b="$cpu" 'BEGIN { printf "%.2f", a + b }')
    done <<< "$points"
    cpu=$(simulate "$here/loop_$loop.sp" "$work/run$repeat/loop_$loop")
    echo "loop-decks: run $repeat, $loop: separate decks ${total} s CPU, loop deck ${cpu} s CPU, load $(cut -d' ' -f1 /proc/loadavg)"
  done
done

# compare every delay and transition, point by point
echo "loop-decks: largest difference, loop against separate"
for loop in loads slews; do
  number=0
  while read -r group slew load; do
    [ "$group" = "$loop" ] || continue
    number=$((number + 1))
    awk -v point="occn-point $number" '
      $0 == point { inside = 1; next }
      /^occn-/ { inside = 0 }
      inside && /^(dly|slw)_/ { print $1, $3 }' "$work/run1/loop_$loop/output.txt" > "$work/loop-$loop-$number.txt"
    awk '/^(dly|slw)_/ { print $1, $3 }' "$work/run1/s${slew}_c${load}/output.txt" > "$work/separate-$loop-$number.txt"
    if [ "$(wc -l < "$work/separate-$loop-$number.txt")" -ne 8 ]; then
      echo "loop-decks: the separate deck at slew $slew ns, load $load pF printed no 8 delays and transitions" >&2
      exit 1
    fi
    join "$work/loop-$loop-$number.txt" "$work/separate-$loop-$number.txt" |
      awk -v slew="$slew" -v load="$load" '
        { d = $2 - $3; if (d < 0) d = -d; kind = substr($1, 1, 3); if (d > worst[kind]) worst[kind] = d; n++ }
        END { printf "  slew %s ns, load %s pF: %d values, delay %.3g ps, transition %.3g ps\n", slew, load, n, worst["dly"] * 1e12, worst["slw"] * 1e12
              if (n != 8) exit 1 }' || {
      echo "loop-decks: point $number of loop_$loop.sp lacks values" >&2
      exit 1
    }
  done <<< "$points"
done
echo "loop-decks: outputs kept in $work"
