# Step settings of the timing decks

The timing decks start every measured edge of sg13g2_dfrbp_1 from its held state, so the local truncation error alone sets the time step. Three deck lines control it: `.option reltol=1e-3 trtol=0.2 chgtol=X` with a charge tolerance of 0.1 V times the load (1e-16 C at 1 fF, 3e-14 C at 0.3 pF), `.option autostop`, and `.tran 1.000000e-12 STOP 0 5.000000e-11` (first step 1 ps, maximum step 50 ps). This study compares those settings and a few alternatives with fixed-step reference runs at a light, a middle and a heavy point of the kit index.

## Method

Every point has two decks, one for CLK rise and one for RESET_B fall, and each deck holds four cell instances. The decks are the ones that `occornernoise deck --corner nominal --slew S --load L` prints (mos_tt, 1.20 V, 25 C).

| Point | Slew (ns) | Load (pF) | Reference step h (ps) |
|---|---|---|---|
| light | 0.0186 | 0.001 | 0.5 |
| middle | 0.3294 | 0.0234 | 1 |
| heavy | 2.5074 | 0.3 | 4 |

Each variant changes the printed decks only in the lines named below. Every run also gets `.option acct` after the `.option reltol` line, so that ngspice prints its transient iteration count.

| Variant | Change |
|---|---|
| chosen | none |
| trtol-0.5-q1e-16 | `.option reltol=1e-3 trtol=0.5 chgtol=1e-16` |
| trtol-0.2-q1e-16 | `.option reltol=1e-3 trtol=0.2 chgtol=1e-16` |
| trtol-0.2-qdefault | `.option reltol=1e-3 trtol=0.2`, so ngspice's default of 1e-14 C applies |
| trtol-1-qscaled | `.option reltol=1e-3 trtol=1 chgtol=X` with the deck's own X |
| cap-200ps | maximum step of `.tran` set to 200 ps |
| reference-h | first and maximum step of `.tran` both set to h |
| reference-h2 | first and maximum step of `.tran` both set to h/2 |

The reference runs keep the deck's tolerances, so ngspice can still shorten a step below h. The reference at h/2 checks that the reference at h has converged.

A figure is one delay (50 % of the input to 50 % of the output) or one 20-80 % output transition, and each point has 16 of them. Figures are named by deck, edge, output and kind, for example `RESET_B/e0/Q_N/transition`. In the CLK rise deck, edge e0 has D = 1 and e1 has D = 0. In the RESET_B fall deck, e0 is held with CLK high and D = 1, and e1 with CLK low and D = 0. Each instance loads one output (Q or Q_N) alone.

Every figure is compared with the reference at h. The bound of a figure is the larger of 0.5 % of the reference and 0.5 ps, and its share is its error divided by that bound.

## Running the study

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2` and run `./run.sh` from this folder. The script takes the tool from `$OCCN_TOOL` when it is set and from `target/release/occornernoise` of this repository otherwise, so build it first with `cargo build --release` or point `OCCN_TOOL` at a built binary. ngspice must be on your `PATH`. The script sets `PDK=ihp-sg13g2` for ngspice itself, so a `PDK` of another kit in your shell does no harm.

```sh
PDK_ROOT=/opt/pdk OCCN_TOOL=/path/to/occornernoise ./run.sh
```

The script writes the decks with the tool and extracts the cell's subcircuit from the kit's SPICE netlist. It places every deck in its own folder under a scratch folder beside the kit's `.spiceinit`, and it runs ngspice single-threaded, two runs at a time. The `.option reltol` and `.tran` lines are matched on the chosen settings, and the changed lines of every deck are counted, so a tool that prints other settings stops the script before any run. It prints one line per run as it finishes, then one line for each point and variant, then the largest change between the two references at each point. The scratch folder is kept for inspection.

The script exits with status 1 in these cases:

- a run gives fewer values than its deck measures, or no iteration count,
- halving the reference step moves any figure by more than 0.05 ps,
- the chosen variant has a share above 1 at any point.

The 48 runs took 79 s on a shared 8-core machine. The longest run was the RESET_B fall deck of the heavy reference at h/2, at 14 s.

## Results

In the table below, the error columns are the largest absolute error of any figure against the reference at h, in ps and in percent. These two can come from different figures. The worst figure is the one with the largest share. The delay and transition columns give the range of the signed errors in percent, where a positive error means the variant gives a longer time than the reference. The iterations are summed over the two decks.

| Point | Variant | Error (ps) | Error (%) | Share | Worst figure | Delays (%) | Transitions (%) | Iterations |
|---|---|---|---|---|---|---|---|---|
| light | chosen | 0.105 | 0.423 | 0.21 | RESET_B/e0/Q_N/transition | -0.008 to +0.002 | +0.154 to +0.423 | 1045 |
| light | trtol-0.5-q1e-16 | 0.175 | 0.738 | 0.35 | CLK/e1/Q_N/transition | -0.024 to +0.021 | +0.260 to +0.738 | 863 |
| light | trtol-0.2-q1e-16 | 0.105 | 0.423 | 0.21 | RESET_B/e0/Q_N/transition | -0.008 to +0.002 | +0.154 to +0.423 | 1045 |
| light | trtol-0.2-qdefault | 2.389 | 10.910 | 4.78 | RESET_B/e0/Q_N/transition | -0.235 to +0.173 | +2.741 to +10.910 | 380 |
| light | trtol-1-qscaled | 0.450 | 1.818 | 0.90 | RESET_B/e0/Q_N/transition | -0.038 to +0.021 | +0.441 to +1.818 | 721 |
| light | cap-200ps | 0.107 | 0.452 | 0.21 | RESET_B/e0/Q_N/transition | -0.009 to +0.006 | +0.066 to +0.452 | 1057 |
| light | reference-h | 0 | 0 | 0 | | | | 4498 |
| light | reference-h2 | 0.005 | 0.033 | 0.01 | CLK/e1/Q/transition | -0.001 to +0.002 | -0.033 to -0.005 | 8765 |
| middle | chosen | 0.552 | 0.452 | 0.77 | CLK/e0/Q_N/transition | -0.138 to -0.062 | +0.160 to +0.452 | 667 |
| middle | trtol-0.5-q1e-16 | 0.672 | 0.864 | 1.34 | RESET_B/e0/Q/transition | -0.031 to -0.006 | +0.171 to +0.864 | 963 |
| middle | trtol-0.2-q1e-16 | 0.282 | 0.311 | 0.52 | RESET_B/e0/Q_N/transition | -0.013 to +0.000 | +0.106 to +0.311 | 1199 |
| middle | trtol-0.2-qdefault | 0.767 | 0.614 | 1.01 | RESET_B/e0/Q_N/transition | -0.236 to +0.021 | +0.088 to +0.614 | 462 |
| middle | trtol-1-qscaled | 1.101 | 1.397 | 2.20 | RESET_B/e1/Q/transition | -0.174 to +0.102 | +0.359 to +1.397 | 435 |
| middle | cap-200ps | 0.434 | 0.558 | 0.87 | RESET_B/e0/Q/transition | -0.096 to -0.008 | +0.162 to +0.558 | 683 |
| middle | reference-h | 0 | 0 | 0 | | | | 5081 |
| middle | reference-h2 | 0.004 | 0.002 | 0.00 | RESET_B/e0/Q_N/transition | -0.001 to -0.000 | -0.002 to -0.000 | 9602 |
| heavy | chosen | 0.575 | 0.064 | 0.13 | CLK/e1/Q/transition | -0.020 to +0.029 | +0.007 to +0.064 | 761 |
| heavy | trtol-0.5-q1e-16 | 0.605 | 0.067 | 0.13 | RESET_B/e1/Q/transition | -0.009 to +0.011 | +0.012 to +0.067 | 1391 |
| heavy | trtol-0.2-q1e-16 | 0.585 | 0.065 | 0.13 | RESET_B/e1/Q/transition | -0.008 to +0.006 | +0.015 to +0.065 | 1667 |
| heavy | trtol-0.2-qdefault | 0.852 | 0.069 | 0.14 | CLK/e1/Q/delay | -0.069 to +0.001 | +0.009 to +0.062 | 891 |
| heavy | trtol-1-qscaled | 4.911 | 0.386 | 0.77 | RESET_B/e1/Q/delay | -0.055 to +0.386 | +0.013 to +0.048 | 671 |
| heavy | cap-200ps | 5.793 | 0.645 | 1.29 | RESET_B/e1/Q/transition | -0.453 to +0.057 | +0.105 to +0.645 | 530 |
| heavy | reference-h | 0 | 0 | 0 | | | | 6292 |
| heavy | reference-h2 | 0.030 | 0.003 | 0.01 | CLK/e1/Q/delay | -0.003 to -0.000 | -0.000 to +0.000 | 11920 |

Halving the reference step moved no figure by more than 0.0049 ps at the light point, 0.0039 ps at the middle point and 0.0300 ps at the heavy point (CLK/e1/Q/delay), so the references at h have converged to well within the 0.05 ps limit.

The chosen settings kept every figure within 0.105, 0.552 and 0.575 ps of the reference at the three points, at most 0.77 of the bound (a Q_N transition at the middle point). Four alternatives missed the bound at one or more points:

- trtol 0.5 with 1e-16 C missed a transition at the middle point by 0.672 ps (0.864 %, share 1.34).
- The default charge tolerance put every transition at the light point between 2.7 and 10.9 % high (share 4.78), and it just missed at the middle point (share 1.01).
- trtol 1 with the scaled charge tolerance missed at the middle point (share 2.20).
- The 200 ps cap missed at the heavy point (share 1.29). Its transitions there came out 0.105 to 0.645 % high and its delays -0.453 to +0.057 %.

trtol 0.2 with a fixed 1e-16 C stayed within the bound at every point, but it took 1199 against 667 iterations at the middle point (1.80 times) and 1667 against 761 at the heavy point (2.19 times). At the light point it gives the same figures and iterations as the chosen settings, because 1e-16 C is the scaled value at 1 fF.

The figures come from one run of `./run.sh` on 2026-12-21 (08:42 to 08:44 UTC), with the tool built at commit 781e7b0 and ngspice-45, whose banner reads "ngspice-45 : Circuit level simulation program".
