# Glitch step study

The immunity search runs every glitch alone on one instance of sg13g2_dfrbp_1, as a run of a loop deck with its own stop time and maximum time step. Because the time grid depends only on the glitch, the same glitch gives the same outcome in every deck and every order. That makes the search repeatable, but it does not show that the grid is fine enough. This study bisects the height of every case that flips, just above its knee and at 2 ns, once with the search's step settings and once with a finer reference, and requires the two heights to agree within 2 mV at every corner.

## Settings

The chosen settings are `SEARCH_STEPS` in `src/immunity/decks.rs`, and the reference is `SEARCH_STEPS.reference()`.

| Setting | Maximum step | Cap | reltol | trtol |
|---|---|---|---|---|
| chosen | 0.035 of the glitch width | 50 ps | 1e-3 | 1 |
| reference | 0.00875 of the glitch width | 12.5 ps | 1e-4 | 1 |

The maximum step is the smaller of the share of the width and the cap, so the share sets it below 1.43 ns and the cap above.

## Method

For each corner, `examples/glitch_step.rs` finds the knee of every immunity case of the cell with `immunity::search::knee` and the chosen settings. This is the search's own knee search, which runs full-height glitches and narrows the width until the narrowest width that flips and the widest that holds are within a ratio of 1.02. The knee is the narrowest width that flipped. The cases of D, and RESET_B in clk0_q0, clk1_q0 and reset, hold at full height and 2 ns, so they have no knee and are left out. Six cases remain at every corner: CLK in clk0_q0, clk0_q1, clk1_q0 and clk1_q1, and RESET_B in clk0_q1 and clk1_q1.

Each case is then bisected at two widths, 1.05 times the knee (rounded with `immunity::quantise`) and 2 ns, with `immunity::search::bisect`. The twelve widths of a corner are bisected side by side with both settings at once, so that both ngspice workers stay busy. Each bisection starts from 0 V and the supply and halves the bracket until it is at most 0.1 mV wide. That takes 14 halvings (15 at burnin), so the heights lie on a grid of the supply over 2^14 or 2^15, which is 0.066 mV at 1.08 V, 0.073 mV at 1.2 V, 0.081 mV at 1.32 V and 0.055 mV at 1.8 V. Both settings use the same grid, so every difference is a whole number of grid steps. An unresolved end would be run again with a settle four times as long, but none occurred.

The height of a width is the highest height that held. The difference is the chosen height less the reference height, so a positive difference means that the chosen settings give the cell more immunity than the reference does. A row passes when the difference is at most 2 mV either way. A bisection in which no run flipped would be reported as `no_flip` and a failed run as `run_failed`. Both count as misses.

## Running the study

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, have ngspice on your `PATH`, and run the script from any folder:

```sh
PDK_ROOT=/opt/pdk studies/glitch-step/run.sh
```

The script prints the commit, the date and the machine load, builds the example with `cargo build --release --example glitch_step`, and runs it with two ngspice workers. The corners run in the order nominal, burnin, fast, slow, typical, and `OCCN_CORNERS` can name fewer. The run cache, the run folders and the CPU log go to `OCCN_STUDY_BUILD`, or to a new temporary folder when it is unset. ngspice is started through `studies/loop-decks/benchmark/ngspice-wrap`, which appends the user and system CPU of every ngspice process and its deck title to `$OCCN_CPU_LOG`. The title names the corner and the step settings, so the example can split the CPU by settings.

The example prints the knee of each case, one line for each compared width, the worst difference and the narrowest knee of each corner, and the wall and CPU time of the knee search and the bisection. `results.csv` in this folder is rewritten after every corner. The script exits with status 1 when any row misses the limit or any run fails.

| Column | Meaning |
|---|---|
| `corner`, `pin`, `state`, `levels`, `direction` | the case, with its held input levels and the glitch direction |
| `knee_ns` | knee found with the chosen settings |
| `width_ns` | compared width, 1.05 times the knee or 2 ns |
| `chosen_v`, `reference_v` | highest height that held with each setting |
| `difference_mv` | chosen less reference |
| `limit_mv` | 2 mV |
| `result` | `pass`, `fail`, `no_flip` or `run_failed` |

## Run

The figures on this page come from one run of `run.sh` on 2026-12-22 at 04:07 UTC, at commit da2b4d9, with ngspice-45 on an 8-core machine shared with other builds and runs. The load average was 9.36, 5.95 and 4.16 at the start and 3.85, 4.87 and 4.52 at the end. The build folder was empty, so every run was simulated and none came from the cache. The run took 482 s of wall time and 934 s of ngspice CPU time. It made 639 ngspice processes, none of which failed, and no output holds a warning or an error.

## Results

All 60 rows pass. The largest difference is -0.93 mV, for RESET_B clk1_q1 at burnin just above its knee (0.0496 ns). At 2 ns, where the 50 ps cap sets the chosen step, no difference exceeds 0.13 mV.

| Corner | Supply (V) | Worst difference (mV) | Case | Width (ns) | Worst at 2 ns (mV) | Narrowest knee (ns) | Case |
|---|---|---|---|---|---|---|---|
| nominal | 1.20 | -0.73 | RESET_B clk1_q1 | 0.1037 | -0.07 | 0.0655 | CLK clk0_q1 |
| burnin | 1.80 | -0.93 | RESET_B clk1_q1 | 0.0496 | -0.05 | 0.0365 | CLK clk0_q1 |
| fast | 1.32 | -0.81 | RESET_B clk1_q1 | 0.0658 | -0.08 | 0.0462 | CLK clk0_q1 |
| slow | 1.08 | -0.66 | RESET_B clk1_q1 | 0.1621 | -0.13 | 0.1054 | CLK clk0_q1 |
| typical | 1.08 | -0.66 | RESET_B clk1_q1 | 0.1275 | -0.07 | 0.0868 | CLK clk0_q1 |

Burnin has the narrowest knees of every case, and its narrowest is CLK clk0_q1 at 0.0365 ns. The largest difference at every corner is in RESET_B clk1_q1, not in the case with the narrowest knee. The signs are consistent across the corners. Near the knee, the chosen settings put RESET_B a little lower than the reference and CLK clk1_q1 a little higher, by up to 0.88 mV (burnin).

The heights below are rounded to 0.01 mV. The differences were taken before rounding.

| Corner | Case | Knee (ns) | Width (ns) | Chosen (mV) | Reference (mV) | Difference (mV) |
|---|---|---|---|---|---|---|
| nominal | CLK clk0_q0 | 0.1088 | 0.1142 | 1138.26 | 1138.04 | +0.22 |
| nominal | CLK clk0_q0 | 0.1088 | 2 | 614.21 | 614.21 | +0.00 |
| nominal | CLK clk0_q1 | 0.0655 | 0.0688 | 1154.30 | 1154.22 | +0.07 |
| nominal | CLK clk0_q1 | 0.0655 | 2 | 610.11 | 610.11 | +0.00 |
| nominal | CLK clk1_q0 | 0.1088 | 0.1142 | 1136.65 | 1136.50 | +0.15 |
| nominal | CLK clk1_q0 | 0.1088 | 2 | 601.25 | 601.32 | -0.07 |
| nominal | CLK clk1_q1 | 0.13 | 0.1365 | 1124.85 | 1124.27 | +0.59 |
| nominal | CLK clk1_q1 | 0.13 | 2 | 600.37 | 600.37 | +0.00 |
| nominal | RESET_B clk0_q1 | 0.0906 | 0.0951 | 1152.69 | 1152.98 | -0.29 |
| nominal | RESET_B clk0_q1 | 0.0906 | 2 | 619.19 | 619.26 | -0.07 |
| nominal | RESET_B clk1_q1 | 0.0988 | 0.1037 | 1170.41 | 1171.14 | -0.73 |
| nominal | RESET_B clk1_q1 | 0.0988 | 2 | 630.83 | 630.83 | +0.00 |
| burnin | CLK clk0_q0 | 0.052 | 0.0546 | 1648.33 | 1648.22 | +0.11 |
| burnin | CLK clk0_q0 | 0.052 | 2 | 883.14 | 883.14 | +0.00 |
| burnin | CLK clk0_q1 | 0.0365 | 0.0383 | 1683.22 | 1683.11 | +0.11 |
| burnin | CLK clk0_q1 | 0.0365 | 2 | 887.81 | 887.81 | +0.00 |
| burnin | CLK clk1_q0 | 0.0526 | 0.0552 | 1652.67 | 1652.78 | -0.11 |
| burnin | CLK clk1_q0 | 0.0526 | 2 | 907.80 | 907.80 | +0.00 |
| burnin | CLK clk1_q1 | 0.0532 | 0.0559 | 1665.58 | 1664.70 | +0.88 |
| burnin | CLK clk1_q1 | 0.0532 | 2 | 911.32 | 911.32 | +0.00 |
| burnin | RESET_B clk0_q1 | 0.0462 | 0.0485 | 1690.74 | 1691.24 | -0.49 |
| burnin | RESET_B clk0_q1 | 0.0462 | 2 | 939.88 | 939.88 | +0.00 |
| burnin | RESET_B clk1_q1 | 0.0472 | 0.0496 | 1729.96 | 1730.90 | -0.93 |
| burnin | RESET_B clk1_q1 | 0.0472 | 2 | 939.17 | 939.22 | -0.05 |
| fast | CLK clk0_q0 | 0.0722 | 0.0758 | 1236.69 | 1236.53 | +0.16 |
| fast | CLK clk0_q0 | 0.0722 | 2 | 669.59 | 669.67 | -0.08 |
| fast | CLK clk0_q1 | 0.0462 | 0.0485 | 1262.40 | 1262.31 | +0.08 |
| fast | CLK clk0_q1 | 0.0462 | 2 | 668.86 | 668.86 | +0.00 |
| fast | CLK clk1_q0 | 0.0714 | 0.075 | 1242.41 | 1242.25 | +0.16 |
| fast | CLK clk1_q0 | 0.0714 | 2 | 653.31 | 653.31 | +0.00 |
| fast | CLK clk1_q1 | 0.0813 | 0.0854 | 1227.19 | 1226.54 | +0.64 |
| fast | CLK clk1_q1 | 0.0813 | 2 | 653.96 | 653.96 | +0.00 |
| fast | RESET_B clk0_q1 | 0.06 | 0.063 | 1261.03 | 1261.35 | -0.32 |
| fast | RESET_B clk0_q1 | 0.06 | 2 | 675.87 | 675.95 | -0.08 |
| fast | RESET_B clk1_q1 | 0.0627 | 0.0658 | 1289.47 | 1290.27 | -0.81 |
| fast | RESET_B clk1_q1 | 0.0627 | 2 | 680.95 | 681.03 | -0.08 |
| slow | CLK clk0_q0 | 0.1732 | 0.1819 | 1026.01 | 1025.82 | +0.20 |
| slow | CLK clk0_q0 | 0.1732 | 2 | 568.02 | 568.02 | +0.00 |
| slow | CLK clk0_q1 | 0.1054 | 0.1107 | 1046.18 | 1046.12 | +0.07 |
| slow | CLK clk0_q1 | 0.1054 | 2 | 558.52 | 558.52 | +0.00 |
| slow | CLK clk1_q0 | 0.1772 | 0.1861 | 1025.75 | 1025.62 | +0.13 |
| slow | CLK clk1_q0 | 0.1772 | 2 | 556.74 | 556.81 | -0.07 |
| slow | CLK clk1_q1 | 0.2057 | 0.216 | 1024.56 | 1023.97 | +0.59 |
| slow | CLK clk1_q1 | 0.2057 | 2 | 552.72 | 552.72 | +0.00 |
| slow | RESET_B clk0_q1 | 0.1425 | 0.1496 | 1047.77 | 1048.10 | -0.33 |
| slow | RESET_B clk0_q1 | 0.1425 | 2 | 571.90 | 571.97 | -0.07 |
| slow | RESET_B clk1_q1 | 0.1544 | 0.1621 | 1059.24 | 1059.90 | -0.66 |
| slow | RESET_B clk1_q1 | 0.1544 | 2 | 596.10 | 596.23 | -0.13 |
| typical | CLK clk0_q0 | 0.1361 | 0.1429 | 1019.42 | 1019.29 | +0.13 |
| typical | CLK clk0_q0 | 0.1361 | 2 | 557.93 | 557.93 | +0.00 |
| typical | CLK clk0_q1 | 0.0868 | 0.0911 | 1036.82 | 1036.76 | +0.07 |
| typical | CLK clk0_q1 | 0.0868 | 2 | 553.45 | 553.45 | +0.00 |
| typical | CLK clk1_q0 | 0.1393 | 0.1463 | 1019.49 | 1019.29 | +0.20 |
| typical | CLK clk1_q0 | 0.1393 | 2 | 540.33 | 540.40 | -0.07 |
| typical | CLK clk1_q1 | 0.158 | 0.1659 | 1016.98 | 1016.39 | +0.59 |
| typical | CLK clk1_q1 | 0.158 | 2 | 539.01 | 539.01 | +0.00 |
| typical | RESET_B clk0_q1 | 0.1149 | 0.1206 | 1041.77 | 1042.03 | -0.26 |
| typical | RESET_B clk0_q1 | 0.1149 | 2 | 557.07 | 557.07 | +0.00 |
| typical | RESET_B clk1_q1 | 0.1214 | 0.1275 | 1054.49 | 1055.15 | -0.66 |
| typical | RESET_B clk1_q1 | 0.1214 | 2 | 569.66 | 569.73 | -0.07 |

## CPU cost

The CPU below is the user and system time of the ngspice processes, as logged by the wrapper. Each setting made the same glitch runs in the bisection, 168 at each corner and 180 at burnin (852 in all), in decks of six runs. The knee search ran the chosen settings only, one glitch to a process.

| Corner | Knee search (s) | Bisection, chosen (s) | Bisection, reference (s) | Reference over chosen |
|---|---|---|---|---|
| nominal | 29.2 | 32.8 | 109.6 | 3.3 |
| burnin | 35.2 | 54.2 | 183.3 | 3.4 |
| fast | 35.9 | 41.2 | 137.1 | 3.3 |
| slow | 22.5 | 26.3 | 78.6 | 3.0 |
| typical | 23.5 | 28.7 | 87.4 | 3.0 |
| all | 146.3 | 183.2 | 596.0 | 3.3 |

A bisection run took 0.215 s of CPU on average with the chosen settings and 0.700 s with the reference. The machine was shared during the run, so these times can differ from a run on an idle machine.

The burnin comparison of RESET_B clk1_q1, the largest difference of this study, is also kept by the test `glitch_step_settings_hold_at_the_corner_with_the_narrowest_knee` in `tests/immunity.rs`.

## A tenth of the width

`--share` replaces the share of the width in the chosen settings, and the reference follows it at a quarter. The searches took a maximum step of a tenth of the width before this study, and one run at burnin with that share shows why it was left:

```sh
PDK_ROOT=/opt/pdk target/release/examples/glitch_step --build "$(mktemp -d)" --csv studies/glitch-step/tenth.csv \
  --ngspice studies/loop-decks/benchmark/ngspice-wrap --corner burnin --share 0.1
```

The run at commit 1a8e88d with that option on 2026-12-22 at 05:03 UTC, beside a sample run on the same machine, took 80 s of wall time and 156 s of ngspice CPU. Four of its twelve rows miss the 2 mV limit, every one just above its knee, and every width of 2 ns agrees within 0.05 mV (`tenth.csv`).

| Case | Width (ns) | A tenth (mV) | Reference (mV) | Difference (mV) |
|---|---|---|---|---|
| CLK clk1_q0 | 0.0552 | 1648.77 | 1652.73 | -3.96 |
| CLK clk1_q1 | 0.0565 | 1646.63 | 1640.81 | +5.82 |
| RESET_B clk0_q1 | 0.0485 | 1684.15 | 1690.91 | -6.76 |
| RESET_B clk1_q1 | 0.049 | 1735.84 | 1744.63 | -8.79 |
