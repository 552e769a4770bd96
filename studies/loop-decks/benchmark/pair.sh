#!/bin/sh
# Run the binaries named in $FORMS (files occn-<form> in $BINARIES, by default this folder) one
# after the other at the nominal corner, each from an empty build folder, with the CPU of every
# ngspice process logged
set -e
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
work=${WORK:-/tmp/occn-loop-benchmark}
binaries=${BINARIES:-$here}
mkdir -p "$work"
for form in ${FORMS:?name the binaries, for example FORMS="7a4785a loop"}; do
  rm -rf "$work/build-$form"
  export OCCN_CPU_LOG="$work/cpu-$form.log"
  rm -f "$OCCN_CPU_LOG"
  echo "$form start $(date -u +%H:%M:%S) load $(cut -d' ' -f1-3 /proc/loadavg)"
  /usr/bin/time -v "$binaries/occn-$form" --corner nominal --workers 2 --build "$work/build-$form" \
    --ngspice "$here/ngspice-wrap" > "$work/run-$form.log" 2>&1
  echo "$form end $(date -u +%H:%M:%S) load $(cut -d' ' -f1-3 /proc/loadavg)"
done
python3 "$here/sum.py" "$work" $FORMS
