# Loop decks of the other deck kinds

This study asks whether the immunity, threshold and capacitance decks of the flow save CPU time in
the loop form that the timing decks use (see `../README.md`). It compares decks written by the
flow with loop decks that run the same points in one ngspice process. The flow decks were copied
from a nominal run of `sg13g2_dfrbp_1` together with their outputs, and every loop deck was derived
from them.

## Decks

The flow decks are kept in `original/`, each with the output that the flow recorded (`.out`). The
folder `single/` holds the eight glitches of `immunity8_2.sp`, each cut into a deck of its own with
the step settings that the flow gives a deck of one glitch.

| Group | Flow decks | Loop deck | Flow form | Loop form |
|-------|------------|-----------|-----------|-----------|
| `immunity8_rounds` | `immunity8_1` to `immunity8_3`, three bisection rounds of the same eight glitches | `loop_immunity8_rounds.sp` | 3 processes of 8 instances, 3 transients | 1 process of 8 instances, 3 transients |
| `immunity1_rounds` | `immunity1_1` to `immunity1_3`, three bisection rounds of one RESET_B glitch of 1.4142 ns | `loop_immunity1_rounds.sp` | 3 processes of 1 instance, 3 transients | 1 process of 1 instance, 3 transients |
| `immunity8_split` | `immunity8_2`, one round of eight glitches of four held states | `loop_immunity8_split.sp` | 1 process of 8 instances, 1 transient | 1 process of 1 instance, 3 resets, 8 transients |
| `immunity8_single` | `single/immunity8_2_glitch0` to `glitch7` | `loop_immunity8_split.sp` | 8 processes of 1 instance, 8 transients | as above |
| `ramp` | `ramp_1` to `ramp_3`, threshold reference ramps of CLK, D and RESET_B | `loop_ramp.sp` | 3 processes of 1 instance, 3 transients | 1 process of 1 instance, 3 transients |
| `ramp_two` | the same ramps with only their `before` and `after` levels | derived from `loop_ramp.sp` | as `ramp` | as `ramp` |
| `sweep` | `sweep_1` to `sweep_4`, threshold sweeps of CLK in its four held states | `loop_sweep.sp` | 4 processes of 2 instances, 4 DC sweeps | 1 process of 2 instances, 3 resets, 4 DC sweeps |
| `capacitance` | `capacitance_1` to `capacitance_6`, rise and fall of CLK, D and RESET_B | `loop_capacitance.sp` | 6 processes of 2 instances, 6 transients | 1 process of 2 instances, 4 resets, 6 transients |

The loop decks were generated from the flow decks by `make.py`, run as `python3 make.py <kind> <title> <loop deck> <flow decks>` (kind `split` for `loop_immunity8_split.sp`, any other word for the rest). A loop deck holds the netlist of the first flow deck of its group without the analysis line and
the `.meas` lines. Its `.control` section writes, for every point, the marker, the values that
differ from one point to the next, the flow deck's own analysis line and that deck's measures as
`meas` commands under their flow names. In the ramps, the sweeps swept downward and the split
glitches the measure times differ from deck to deck, and the other groups follow the same rule. A source
that is a ramp in any point is a PWL in every point, and a level is then written as two points.
A source that is a level in every point is changed with `alter @<name>[dc]`.

The held states are set by `.ic` (immunity, capacitance) or `.nodeset` (sweeps), and `alter` cannot
change either. Where the held state changes, the loop deck writes every held value as a parameter
(`held_0`, `held_1` and so on), and a point with another state sets them with `alterparam` and then
calls `reset`. Because `reset` re-loads the circuit, the sources are altered after it. The rounds of
one immunity group share their held states and need no reset.

The split loop places glitch k of `immunity8_2.sp` on the one instance `x0`, with its own stop
(its judgement time plus 1 ps) and its own largest step (a tenth of its width, at most 50 ps), as the
flow writes a deck of that glitch alone. Its runs are ordered by held state, so the four states of
the eight glitches cost three resets.

## Running the comparison

You set `PDK_ROOT` and run the script, optionally with the groups you want:

```
PDK_ROOT=/opt/pdk studies/loop-decks/other-decks/run.sh
PDK_ROOT=/opt/pdk studies/loop-decks/other-decks/run.sh immunity8_split capacitance
```

The ramp decks include the kit's netlist by its path under `/opt/pdk`, as the flow wrote them. The
script cuts `sg13g2_dfrbp_1` from the kit's netlist, runs every deck in its own folder beside the
kit's `.spiceinit`, one single-threaded ngspice process at a time, and prints the user plus system
CPU time of each group. `REPEATS` sets the number of passes (2 by default) and `WORK` the scratch
folder. It then compares every measured value of the loop with the flow deck of its point, and the
flow decks rerun now with the outputs recorded by the flow. For the immunity groups it counts the
glitches whose end level differs by more than half the supply. Last, it times the load and the
`reset` of three netlists with no analysis.

## Results

The runs were made on an 8-core Intel Xeon with 23 GB of memory and ngspice-45, while a CI run and
another flow used the other cores. The load average is the one-minute figure after each group.

| Group | Pass | Flow decks (s) | Loop deck (s) | Change | Load |
|-------|------|----------------|---------------|--------|------|
| `immunity8_rounds` | 1 | 6.45 | 5.32 | -18 % | 6.0 |
| `immunity8_rounds` | 2 | 6.94 | 5.28 | -24 % | 9.0 |
| `immunity1_rounds` | 1 | 0.88 | 0.48 | -45 % | 5.9 |
| `immunity1_rounds` | 2 | 0.84 | 0.50 | -40 % | 8.7 |
| `immunity8_split` | 1 | 2.19 | 1.23 | -44 % | 5.9 |
| `immunity8_split` | 2 | 2.16 | 1.27 | -41 % | 8.7 |
| `immunity8_single` | 1 | 2.19 | 1.22 | -44 % | 9.1 |
| `immunity8_single` | 2 | 2.49 | 1.27 | -49 % | 8.7 |
| `ramp` | 1 | 3.39 | 4.12 | +22 % | 6.3 |
| `ramp` | 2 | 3.40 | 4.49 | +32 % | 8.4 |
| `ramp_two` | 1 | 3.32 | 2.86 | -14 % | 8.8 |
| `ramp_two` | 2 | 3.36 | 3.00 | -11 % | 8.7 |
| `sweep` | 1 | 5.69 | 5.09 | -11 % | 7.5 |
| `sweep` | 2 | 5.58 | 5.32 | -5 % | 8.1 |
| `capacitance` | 1 | 2.67 | 2.06 | -23 % | 8.4 |
| `capacitance` | 2 | 3.00 | 2.18 | -27 % | 7.9 |

Every flow deck rerun here printed exactly the values that the flow had recorded. The loop decks
agree with the flow decks as follows.

| Group | Values | Identical | Largest difference |
|-------|--------|-----------|--------------------|
| `immunity8_rounds` | 168 | 168 | 0 |
| `immunity1_rounds` | 21 | 21 | 0 |
| `immunity8_split` | 56 | 31 | 1.2 V, two of the eight glitch outcomes differ |
| `immunity8_single` | 56 | 48 | 0.1 pV, no outcome differs |
| `ramp`, `ramp_two` | 3011, 6 | all | 0 |
| `sweep` | 28 | 20 | the last printed digit of `first0` and `last0` |
| `capacitance` | 90 | 78 | 0.1 pV on levels at a rail, every charge identical |

In the sweeps the difference is one of printing only. A `.meas` line prints a `when` result with six
digits and a `meas` command with seven (5.29465e-01 against 5.294649e-01).

| Netlist, no analysis | Start and load (s) | Each reset (s) |
|----------------------|--------------------|----------------|
| one instance | 0.21 | 0.069 |
| eight instances | 0.71 | 0.553 |
| kit netlist included, one instance | 0.23 | 0.076 |

A process costs about 0.14 s plus 0.07 s for each cell instance. A `reset` pays the instances again
and saves only the 0.14 s, so a loop that resets at every point is little cheaper than separate
processes.

## Immunity decks

Rounds of one search cannot share a batch process, because each round's heights depend on the
outcomes of the round before. Merging rounds would save 18 to 24 % with eight glitches and 40 to 45 %
with one glitch, but only with a process that stays alive between rounds (ngspice in pipe or shared
library mode). The saving is the start and the load of the instances, which a round of eight glitches
pays again for every deck.

The loop that places the glitches of a round on one instance applies in batch and cost 41 to 44 %
less than the deck of eight. The eight separate one-glitch decks cost about as much as the deck of
eight (2.19 and 2.49 s against 2.19 and 2.16 s), although they pay seven more starts. Eight instances in one transient share its time steps,
and the largest step is set by the narrowest glitch, so every instance is solved at the steps of
every glitch. The loop keeps the small transients and pays one start and a reset for each held
state.

The split loop does not give the outcomes of the deck of eight. Glitch 2 (CLK, `clk1_q1`, 0.13 ns,
1.186 V) flips Q in the deck of eight and holds alone. Glitch 3 (CLK, `clk0_q0`, 0.25 ns, 0.773 V)
holds in the deck of eight and flips alone with its own step of 25 ps. In a separate run of the split
loop with the deck's stop and step of 12 ps on every point, glitch 3 held and glitch 2 still held. The loop agrees with the separate one-glitch decks to 0.1 pV, so the difference comes
from the grouping and not from the loop. The outcome of a glitch close to its threshold therefore
depends on the deck it is grouped with, in the flow as it is today.

## Threshold ramps and sweeps

The reference ramps set their held state through the input sequence and need no reset. The loop is
still 22 to 32 % dearer, because its 3011 sample measures run as `meas` commands, which cost about
0.45 ms each, while the flow's `.meas` lines cost almost nothing. With only the two levels measured,
the loop is 11 to 14 % cheaper. The ramps themselves take about 1 s each, so the 0.2 s start is a
small share. The loop would need `.meas` lines that hold for every point, for example ramps that all
start at the same time, to keep that saving.

Each sweep has its own `.nodeset`, so three of the four points reset the circuit. The loop saved 5 to
11 %, which is about what the three saved process starts are worth next to sweeps of about 1.4 s.

## Capacitance decks

A loop can hold the six decks with a reset wherever the held state changes. The six decks have four
held states, and in the order of the flow they cost four resets (three if the points were ordered by
state). The loop saved 23 to 27 %, because the transients are short (about 0.2 s of the 0.45 s of a
deck) and each reset loads only two instances again.
