# Measured error of the immunity tables

An immunity table of sg13g2_dfrbp_1 gives, for one input pin in one held state, the largest glitch height that leaves the stored value unchanged, against glitch width. Between its points a Liberty reader takes the height as linear in width. The verification in `src/immunity/verify.rs` runs one check width in each interval at the model height less and plus the tolerance, and it bisects only where such a bracket fails, so a table that passes carries no measured error. This study bisects at every check width of every table that flips and gives the model height less the bisected height.

## Method

The tables come from the Liberty files, noise tables and width manifests of one run, read with `immunity::verify::read_written`. Every table with a knee is studied. Tables of D, and tables of RESET_B in states that never flip, hold the supply at every width and are left out.

The points are the ones that `immunity::verify::brackets` gives for each table:

| Check | Width | Run |
|---|---|---|
| interval | one third of the way across each interval in log width (`check_width`) | bisection on height |
| past_knee | 1.05 times the knee | one run at the supply, which must flip |
| short_of_knee | the knee over 1.05 | one run at the supply, which must hold |

An interval with a flagged end (below the knee) is skipped, because its check is a single run at the supply.

Each interval point is first run at the supply. If it flips there, its height is bisected between 0 (taken as held) and the supply until the bracket is at most 1 mV wide or 12 runs have been made, the same limits as the characterisation (`immunity::RESOLUTION_V`, `immunity::MAX_ROUNDS`). The bisected height is the highest height that held, so the flip lies less than one final bracket above it (the supply over 2048, 0.53 mV at 1.08 V and 0.88 mV at 1.8 V). The glitches of every open point of a corner go through one `immunity::verify::Simulator` in each round, so the decks are the verification's own and are shared by up to eight glitches of similar width. An end that does not resolve would be run again with a longer settle time, as in the verification, but every end of this run resolved at once.

The error is the model height (`Table::height_at`) less the bisected height, so a positive error means that the table claims more immunity than the cell has. Its share is the error divided by the tolerance of the model height (`immunity::tolerance`, 5 % or 15 mV, whichever is larger), the bound that the verification brackets use. Note that the error also holds any difference between the characterisation decks, which set the table points, and the verification decks used here. This study does not separate the two.

`errors.csv` has one row per point. The `supply` column gives the outcome at the supply. Knee rows have no bisected height, error or share.

## Running the study

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, have ngspice on your `PATH`, and give the script the folder that holds `lib/` and `noise/` of the run you want to study:

```sh
PDK_ROOT=/opt/pdk OCCN_STUDY_BUILD=/tmp/immunity-error ./run.sh /path/to/build
```

The script builds the example with `cargo build --release --example immunity_error` and runs it with two ngspice workers. The corners run in the order nominal, burnin, fast, slow, typical, and `OCCN_CORNERS` can name fewer. The run cache and run folders go to `OCCN_STUDY_BUILD`, or to a new temporary folder when it is unset, and are kept. `errors.csv` in this folder is rewritten after every corner, so a stopped run keeps the corners that finished. The example prints one line per bisection round, then the worst error of each pin, the count within half the tolerance and the knee checks of each corner, and its wall and CPU time. It exits with status 1 when any corner fails.

## Run

The figures come from one run of `./run.sh` on 2026-12-21 (12:36 to 12:52 UTC), with the library at commit ecf10d6 and this example, and ngspice-45. The input was the files written by the run of commit 26e41d3 on 2026-12-21 at 12:26 UTC. Its report states uncommitted changes, which were one untracked example program outside `src/` and `templates/`. The sources under `src/` and `templates/` are the same at both commits. Every deck was run afresh, none came from the cache.

| Corner | Supply (V) | Tables | Interval points | Knee points | Instance-runs | Decks | ngspice analysis (s) | ngspice CPU (s) | Wall time (s) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 1.20 | 6 | 44 | 12 | 540 | 73 | 280 | 325 | 166 |
| burnin | 1.80 | 6 | 52 | 12 | 636 | 86 | 554 | 586 | 322 |
| fast | 1.32 | 6 | 46 | 12 | 564 | 74 | 357 | 399 | 205 |
| slow | 1.08 | 6 | 36 | 12 | 444 | 61 | 169 | 200 | 119 |
| typical | 1.08 | 6 | 41 | 12 | 504 | 73 | 212 | 249 | 130 |

The five corners took 943 s of wall time and 1759 s of ngspice CPU time on an 8-core machine shared with other builds and runs (load average 13 at the start).

## Results

Every interval point flipped at the supply, so all 219 were bisected. Every error is positive, from 0.4 to 39.6 mV, and none reaches the tolerance. 216 of the 219 points lie within half the tolerance. All 60 knee checks came out as the tables say.

| Corner | Interval points | Within half the tolerance | Largest share |
|---|---|---|---|
| nominal | 44 | 43 | 0.51 |
| burnin | 52 | 52 | 0.42 |
| fast | 46 | 45 | 0.64 |
| slow | 36 | 35 | 0.52 |
| typical | 41 | 41 | 0.45 |

The tables below give the point with the largest share for each pin. The interval is the pair of table widths around the check width.

### nominal

| Pin | Error (mV) | Share | Held state | Glitch | Width (ns) | Interval (ns) |
|---|---|---|---|---|---|---|
| CLK | 27.3 | 0.48 | clk1_q1 CLK=1 D=0 RESET_B=1 | down | 0.1373 | 0.13 to 0.1531 |
| RESET_B | 29.2 | 0.51 | clk0_q1 CLK=0 D=0 RESET_B=1 | down | 0.0988 | 0.0896 to 0.12 |

### burnin

| Pin | Error (mV) | Share | Held state | Glitch | Width (ns) | Interval (ns) |
|---|---|---|---|---|---|---|
| CLK | 21.8 | 0.42 | clk1_q0 CLK=1 D=1 RESET_B=1 | down | 0.1533 | 0.12 to 0.25 |
| RESET_B | 17.5 | 0.33 | clk0_q1 CLK=0 D=0 RESET_B=1 | down | 0.1533 | 0.12 to 0.25 |

The largest error in mV at this corner is 27.7 mV (share 0.33), for CLK in clk0_q0 at 0.0545 ns.

### fast

| Pin | Error (mV) | Share | Held state | Glitch | Width (ns) | Interval (ns) |
|---|---|---|---|---|---|---|
| CLK | 39.6 | 0.64 | clk1_q1 CLK=1 D=0 RESET_B=1 | down | 0.0868 | 0.0813 to 0.0988 |
| RESET_B | 15.9 | 0.40 | clk1_q1 CLK=1 D=0 RESET_B=1 | down | 0.3150 | 0.25 to 0.5 |

### slow

| Pin | Error (mV) | Share | Held state | Glitch | Width (ns) | Interval (ns) |
|---|---|---|---|---|---|---|
| CLK | 26.5 | 0.52 | clk1_q1 CLK=1 D=0 RESET_B=1 | down | 0.2212 | 0.2081 to 0.25 |
| RESET_B | 22.3 | 0.43 | clk0_q1 CLK=0 D=0 RESET_B=1 | down | 0.1565 | 0.1425 to 0.1887 |

### typical

| Pin | Error (mV) | Share | Held state | Glitch | Width (ns) | Interval (ns) |
|---|---|---|---|---|---|---|
| CLK | 22.7 | 0.45 | clk0_q1 CLK=0 D=0 RESET_B=1 | up | 0.0967 | 0.0868 to 0.12 |
| RESET_B | 13.5 | 0.41 | clk1_q1 CLK=1 D=0 RESET_B=1 | down | 0.6300 | 0.5 to 1 |

## Where the error is largest

Every error is positive because the curve falls with width and bends upward, so the chord between two table widths lies above it. Linear interpolation therefore overstates the immunity between widths. Refinement bounds the overstatement at the geometric midpoint to half the tolerance, and the check width lies a third of the way across, where it is not bounded by refinement.

The curve bends most just past the knee. From the knee to the next table point the height falls by up to 0.31 V (CLK in clk0_q0 at burnin, within 8 ps). For CLK in clk1_q1 at fast, which has the largest share of the study, it falls from 1.304 V at 0.0813 ns to 1.069 V at 0.0988 ns. The first interval above the knee has the largest share in 10 of the 30 tables, with a mean share of 0.31 against 0.21 for the other intervals. The three points above half the tolerance all lie there: CLK in clk1_q1 at fast (0.64) and at slow (0.52), and RESET_B in clk0_q1 at nominal (0.51).

Between 0.25 and 1 ns, the intervals that span a factor of 2 in width carry more error than the narrower interval between them. At the check widths of 0.315 ns (0.25 to 0.5 ns) and 0.63 ns (0.5 to 1 ns) the mean error is 9.5 and 7.7 mV, against 5.2 mV at 0.397 ns (0.3536 to 0.5 ns). At burnin the 0.12 to 0.25 ns interval holds the worst point of both pins. From 1 to 2 ns, where the curve is nearly flat, the error is 4.0 mV on average and 0.4 to 2.3 mV at burnin.
