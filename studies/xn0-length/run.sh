#!/usr/bin/env bash
# Run the XN0 length study at five corners
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
kit=$PDK_ROOT/ihp-sg13g2
work=$(mktemp -d)
echo "xn0-length: running ngspice in $work"

# extract the cell and make the doubled copy
awk '/^.subckt sg13g2_dfrbp_1 /,/^.ends/' "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/kit.sp"
sed 's/^\(XN0 Db D net10 VSS sg13_lv_nmos w=420.00n\) l=130.00n /\1 l=260.00n /' "$work/kit.sp" > "$work/doubled.sp"
changed=$(diff "$work/kit.sp" "$work/doubled.sp" | grep -c '^>' || true)
if [ "$changed" -ne 1 ]; then
  echo "xn0-length: expected one changed line in the doubled netlist, got $changed" >&2
  exit 1
fi

# corner, model section, supply (V), temperature (C)
corners="slow:mos_ss:1.08:110 typical:mos_tt:1.08:110 fast:mos_ff:1.32:-40 burnin:mos_ff:1.80:110 nominal:mos_tt:1.20:25"

# fill one deck per corner, netlist and direction, each in its own folder
for entry in $corners; do
  IFS=: read -r corner section supply temp <<< "$entry"
  for netlist in kit doubled; do
    for direction in up down; do
      if [ "$direction" = up ]; then
        start=0 stop=$supply step=1m net6=$supply net4=0
        last=$(awk -v s="$supply" 'BEGIN { printf "%.4f", s - 0.0005 }')
      else
        start=$supply stop=0 step=-1m net6=0 net4=$supply last=0.0005
      fi
      run=$work/$corner-$netlist-$direction
      mkdir "$run"
      cp "$kit/libs.tech/ngspice/.spiceinit" "$run/"
      cp "$work/$netlist.sp" "$run/cell.sp"
      sed -e "s/@CORNER@/$corner/; s/@NETLIST@/$netlist/; s/@DIRECTION@/$direction/" \
          -e "s/@SECTION@/$section/; s/@TEMP@/$temp/; s/@SUPPLY@/$supply/g" \
          -e "s/@NET6@/$net6/g; s/@NET4@/$net4/g; s/@START@/$start/g; s/@STOP@/$stop/" \
          -e "s/@STEP@/$step/; s/@LAST@/$last/" "$here/deck.sp" > "$run/deck.sp"
      echo "$run $corner $netlist $direction $supply" >> "$work/runs"
    done
  done
done

# run one deck and print its line
simulate() {
  local run=$1 corner=$2 netlist=$3 direction=$4 supply=$5
  (cd "$run" && PDK=ihp-sg13g2 ngspice -b deck.sp > ngspice.log 2>&1) || true
  awk -v corner="$corner" -v netlist="$netlist" -v direction="$direction" -v supply="$supply" '
    $2 != "=" || $3 !~ /^-?[0-9.]/ { next }
    $1 == "first_db" { threshold = $3 }
    $1 == "gmin_db" { gain = $3 }
    $1 == "q_first" { q = $3 }
    END {
      name = (direction == "up") ? "VIL" : "VIH"
      if (threshold == "" || gain == "" || q == "") {
        printf "%-8s %-8s %-5s %s measurement failed\n", corner, netlist, direction, name
        exit
      }
      state = (q > 0.9 * supply) ? "held" : "lost"
      printf "%-8s %-8s %-5s %s %7.1f mV  gain min %7.2f  Q %.3f V %s\n", corner, netlist, direction, name, threshold * 1000, gain, q, state
    }' "$run/ngspice.log" | tee "$run/result"
}
export -f simulate

# keep to two single-threaded runs at a time
xargs -P 2 -L 1 bash -c 'simulate "$@"' _ < "$work/runs"

# compare the thresholds per corner
echo
printf "%-8s %10s %10s %9s %10s %10s %9s\n" corner "VIL kit" "VIL 2xL" "shift" "VIH kit" "VIH 2xL" "shift"
status=0
for entry in $corners; do
  corner=${entry%%:*}
  line=$(cat "$work/$corner"-{kit,doubled}-{up,down}/result | awk '
    $4 ~ /^VI[LH]$/ && $6 == "mV" { value[$2 "-" $3] = $5 }
    END {
      if (length(value) != 4) { print "failed"; exit }
      low = value["doubled-up"] - value["kit-up"]
      high = value["doubled-down"] - value["kit-down"]
      flag = (low * low <= 100 || high * high <= 100) ? "  within 10 mV" : ""
      printf "%10.1f %10.1f %+9.1f %10.1f %10.1f %+9.1f%s\n", value["kit-up"], value["doubled-up"], low, value["kit-down"], value["doubled-down"], high, flag
    }')
  printf "%-8s %s\n" "$corner" "$line"
  case $line in *failed*|*within*) status=1 ;; esac
done
if grep -q lost "$work"/*/result; then
  status=1
fi
exit $status
