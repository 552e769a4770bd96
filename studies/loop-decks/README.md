# Loop decks

A loop deck runs every point of one edge group in a single ngspice process. It holds the netlist
and the `.meas` lines of the ordinary timing deck without its `.tran` line, followed by a
`.control` section with one run for each point. ngspice starts and expands the kit's device
subcircuits once, and evaluates the deck's `.meas` lines after every `tran`.

Each run prints its marker, sets every option and value that the loop varies, and runs the
transient with the deck's own step settings:

```
.control
echo occn-point 1
option chgtol=1.000000e-16
alter cload_e0_0 = 1.000000e-15
alter cload_e0_1 = 1.000000e-15
alter cload_e1_0 = 1.000000e-15
alter cload_e1_1 = 1.000000e-15
alter @vclk_e0[pwl] = [ 0 0 2.000000e-10 0 7.490000e-10 1.2 ]
alter @vclk_e1[pwl] = [ 0 0 2.000000e-10 0 7.490000e-10 1.2 ]
tran 1.000000e-12 1.259000e-09 0 5.000000e-11
echo occn-point 2
...
echo occn-end
quit
.endc
```

A capacitor is changed with `alter <name> = <farads>`, and a PWL source with
`alter @<name>[pwl] = [ t0 v0 t1 v1 ... ]`. Both forms are accepted by ngspice-45, and every
delay and transition of the loop decks below equals that of the separate decks.

## Running the study

The study compares the CLK rise deck of `sg13g2_dfrbp_1` at nominal with its loop form. You
build the tool, set `PDK_ROOT`, and run:

```
cargo build --release
PDK_ROOT=/opt/pdk studies/loop-decks/run.sh
```

The script prints the separate decks with `occornernoise deck`, checks that the netlist part of
each loop deck still equals the printed deck at slew 0.3294 ns and load 0.039 pF, and runs every
deck twice, one ngspice process at a time (`REPEATS` changes the count). It then reports the
largest delay and transition difference of every point. The loop decks are:

| Deck | Points |
|------|--------|
| `loop_loads.sp` | slew 0.3294 ns, the seven loads of `TIMING_DELAY_7x7ds1` (0.001 to 0.3 pF) |
| `loop_slews.sp` | load 0.039 pF, slews 0.0966, 0.3294 and 1.263 ns |

Every point writes its charge tolerance, its four loads and its two clock ramps, even where they
equal those of the point before.

## Results

CPU time is user plus system time from `/usr/bin/time`, summed over the separate decks of a
group. The machine has 8 cores and ran other jobs, with a load average of 5.4 to 5.7.

| Run | Group | Separate decks (s) | Loop deck (s) |
|-----|-------|--------------------|---------------|
| 1 | 7 loads | 5.12 | 2.69 |
| 1 | 3 slews | 2.39 | 1.52 |
| 2 | 7 loads | 5.44 | 2.68 |
| 2 | 3 slews | 2.33 | 1.48 |

Every delay and transition of all ten points is printed identically by the loop deck and the
separate deck, so the largest difference is 0 ps. The levels of the nodes at a rail, about
50 nV, can differ in their last printed digit (`lvl_e1_0_1` is 5.315543e-08 in the loop and
5.315542e-08 alone).

## What ngspice-45 prints

The `Circuit:` line is printed once, before the first marker. Each run prints its analysis
header, the initial transient solution, its progress and its own `Measurements for Transient
Analysis` block on stdout, between its marker and the next. "Total analysis time" is not printed
for a run inside `.control`. With `quit` the output ends with the end marker and
`ngspice-45 done`:

```
Circuit: * sg13g2_dfrbp_1 timing at nominal: clk rise, slew 0.3294 ns, three loads

occn-point 1
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
...
dly_e1_1            =  2.205373e-10 targ=  6.950373e-10 trig=  4.745000e-10
slw_e1_1            =  2.451592e-11 targ=  7.071475e-10 trig=  6.826316e-10

occn-point 2
...
occn-end
ngspice-45 done
```

Without `quit`, ngspice makes its batch run after the `.control` section and prints one more
block after the end marker, followed by the analysis time and memory statistics. Without a
`.tran` line it evaluates the `.meas` lines again over the last run. When the last point had
aborted, that block prints `Error: scale vector time, frequency or dc has no data.` for every
`find` and 0.000000e+00 for every delay and transition. With a `.tran` line it runs one more
transient at the last point's values. With `quit`, no extra block was seen in any of these
cases, whether the deck kept its `.tran` line or not.

`reset` prints `Reset re-loads circuit <title>` and a second `Circuit:` line inside the point.

## Aborted points

A run that aborts prints its failure on stderr and the loop goes on with the next point. The
exit code stays 0. Two forms were forced:

- A maximum step of 1e-21 s aborts after the operating point:
  `doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vss#branch"`,
  then `tran simulation(s) aborted`.
- `option reltol=1e-9 abstol=1e-22` fails the operating point. ngspice prints the failed gmin
  and source stepping, `Error: Transient op failed, timestep too small`, a table of the last node
  voltages, and the same two lines.

An aborted run prints no measurements. `option itl4=1` alone did not abort a point.

Options persist from one run to the next inside `.control`. In a trial with `option reltol=10`
at the second point, the third point ran with it as well (its delay came out at -0.11 ns), and a
second point with `option itl4=1 reltol=1e-12 abstol=1e-20 vntol=1e-15` aborted the third point
too. This is why every point sets every varied option.

## Merging stdout and stderr

ngspice writes to stdout through a buffer when stdout is a file, and writes stderr at once. When
both go to one file (`> out 2>&1`, or the two handles of one file that the runner uses today),
the failure lines of a run land ahead of its marker. In a trial the errors of the second point
were printed before `occn-point 2`. Two ways keep the order:

- `ngspice -b -o output.txt deck.sp`. ngspice then connects stdout and stderr to the log itself
  and buffers it by line. The banner goes to the original stdout, and the progress lines are not
  written. This log equals the `stdbuf` stream apart from the progress lines.
- `stdbuf -oL -eL ngspice -b deck.sp > output.txt 2>&1`. The progress lines are kept. Each
  progress step ends in a carriage return, so lines must be split on carriage returns as well.

The parser in `src/spice/loop_output.rs` reads both.

## Recorded outputs

The outputs in `tests/cases/loop_output/` were recorded by `record.sh`. Each deck was run as
`deck.sp` in its own folder beside the kit's `.spiceinit` and `cell.sp` (the `sg13g2_dfrbp_1`
subcircuit cut from the kit's netlist), with
`stdbuf -oL -eL ngspice -b deck.sp > <case>.out 2>&1`, single-threaded. `abort_middle_o.out`
was recorded from `abort_middle.sp` with `ngspice -b -o abort_middle_o.out deck.sp`.

| Deck | Content |
|------|---------|
| `clean.sp` | loads 0.001, 0.0234 and 0.039 pF at slew 0.3294 ns, with `quit` |
| `separate_c0.001.sp`, `separate_c0.0234.sp`, `separate_c0.039.sp` | the printed decks of the same three points |
| `abort_middle.sp` | as `clean.sp`, the second point with a maximum step of 1e-21 s |
| `abort_last.sp` | as `clean.sp` without `quit`, the third point with `reltol=1e-9 abstol=1e-22` |
| `kept_tran.sp` | as `clean.sp` with the `.tran` line kept and without `quit` |
| `invert.sp` | three runs at 0.039 pF, the second with edge 0's held state inverted through `alterparam` and `reset` on a parameterised `.ic` |

To record them again into a scratch folder and compare with the committed files, you run
`PDK_ROOT=/opt/pdk studies/loop-decks/record.sh`. Times, memory figures and progress lines
differ from run to run and are left out of the comparison.
