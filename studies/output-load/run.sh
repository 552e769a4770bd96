#!/usr/bin/env bash
# Output-load study for sg13g2_dfrbp_1 at nominal
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
project_lib=${1:-$repo/build/lib/occn_nominal.lib}
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
work=$(mktemp -d)

# Set up the run folder
cp "$here/deck.sp" "$work/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
awk '/^.subckt sg13g2_dfrbp_1 /,/^.ends/' "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$work/cell.sp"

# Run the deck
echo "output-load: running ngspice in $work"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b deck.sp > ngspice.log 2>&1)
grep -E "^(ck|rh|rl)[a-z0-9_]* +=" "$work/ngspice.log" | awk '{print $1, $3}' > "$work/measures.txt"

# Compare with both Liberty files
echo "output-load: reading $project_lib and $kit_lib"
python3 - "$project_lib" "$kit_lib" "$work/measures.txt" "$here/results.csv" <<'PYTHON'
import re
import sys

project_path, kit_path, measures_path, results_path = sys.argv[1:]
slew, load = 0.0186, 0.039


def parse(text):
    # Nested groups as (name, argument, attributes, children)
    tokens = re.finditer(r'([A-Za-z_][\w]*)\s*\(([^)]*)\)\s*\{|\}|([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^;]*);|'
                         r'([A-Za-z_]\w*)\s*\(((?:[^()"]|"[^"]*")*)\)\s*;', text)
    root = ("root", "", {}, [])
    stack = [root]
    for token in tokens:
        if token.group(1):
            group = (token.group(1), token.group(2).strip().strip('"'), {}, [])
            stack[-1][3].append(group)
            stack.append(group)
        elif token.group(0) == "}":
            stack.pop()
        elif token.group(3):
            stack[-1][2][token.group(3)] = token.group(4).strip().strip('"')
        else:
            stack[-1][2][token.group(5)] = token.group(6)
    return root


def numbers(text):
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", text.replace("\\", " "))]


def table_value(path, pin, related, kind, when):
    text = re.sub(r"/\*.*?\*/", "", open(path).read(), flags=re.S)
    root = parse(text)
    library = root[3][0]
    cell = next(group for group in library[3] if group[0] == "cell" and group[1] == "sg13g2_dfrbp_1")
    pin_group = next(group for group in cell[3] if group[0] == "pin" and group[1] == pin)
    for timing in pin_group[3]:
        if timing[0] != "timing" or timing[2].get("related_pin") != related:
            continue
        if when is not None and timing[2].get("when", when) != when:
            continue
        for table in timing[3]:
            if table[0] == kind:
                slews = numbers(table[2]["index_1"])
                loads = numbers(table[2]["index_2"])
                values = numbers(table[2]["values"])
                return values[slews.index(slew) * len(loads) + loads.index(load)] * 1000.0
    raise SystemExit(f"no {kind} table for {pin} from {related} when {when} in {path}")


arcs = [
    ("CLK rise to Q rise (D = 1)", "ck1_q", "Q", "CLK", "cell_rise", None),
    ("CLK rise to Q_N fall (D = 1)", "ck1_qn", "Q_N", "CLK", "cell_fall", None),
    ("CLK rise to Q fall (D = 0)", "ck0_q", "Q", "CLK", "cell_fall", None),
    ("CLK rise to Q_N rise (D = 0)", "ck0_qn", "Q_N", "CLK", "cell_rise", None),
    ("RESET_B fall to Q fall (CLK)", "rh_q", "Q", "RESET_B", "cell_fall", "CLK"),
    ("RESET_B fall to Q_N rise (CLK)", "rh_qn", "Q_N", "RESET_B", "cell_rise", "CLK"),
    ("RESET_B fall to Q fall (!CLK)", "rl_q", "Q", "RESET_B", "cell_fall", "!CLK"),
    ("RESET_B fall to Q_N rise (!CLK)", "rl_qn", "Q_N", "RESET_B", "cell_rise", "!CLK"),
]

measures = {}
for line in open(measures_path):
    name, value = line.split()
    measures[name] = float(value)

# Check the held states
for name, value in measures.items():
    if name.endswith("_start") and 0.12 < value < 1.08:
        raise SystemExit(f"{name} is {value:.3f} V at the start of the ramp")

rows = ["arc,project_ps,other_unloaded_ps,other_loaded_ps,kit_ps"]
print(f"{'arc':34} {'project':>8} {'unloaded':>9} {'loaded':>8} {'kit':>8}")
for label, key, pin, related, kind, when in arcs:
    project = table_value(project_path, pin, related, kind, when)
    kit = table_value(kit_path, pin, related, kind, None)
    alone = measures[f"{key}_alone"] * 1e12
    both = measures[f"{key}_both"] * 1e12
    rows.append(f"{label},{project:.1f},{alone:.1f},{both:.1f},{kit:.1f}")
    print(f"{label:34} {project:8.1f} {alone:9.1f} {both:8.1f} {kit:8.1f}")

with open(results_path, "w") as results:
    results.write("\n".join(rows) + "\n")
print(f"output-load: wrote {results_path}")
PYTHON
