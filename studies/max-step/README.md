# Maximum transient step of the timing decks

This study measured the sequence decks of the first release, whose fixed maximum step came from `max_step` in `src/timing.rs`. That function is gone. The timing decks now start each measured edge from its held state and take their step from the local truncation error, with a 50 ps cap, and `timing_decks::step_settings_hold_delays_and_transitions` holds them to a reference run. `run.sh` edits the decks that the tool prints, so it repeats the study only with the tool built at commit beedb4f. The rest of this page is the record of that study.

Every timing deck takes its `.tran` maximum step from `max_step` in `src/timing.rs`. The step is an eighth of a rough output transition (0.016 ns + 4 ns/pF times the load) and never more than 20 ps, so the 20 ps cap applies to every load from 0.036 pF up. This study measures how far the step moves the delays and transitions at 0.3 pF, the largest load of the kit index, where the outputs are slowest and the cap is furthest below the eighth of a transition.

Each deck is the one that `occornernoise deck --corner nominal --slew S --load 0.3` prints (mos_tt, 1.20 V, 25 C), changed only in the maximum step of its `.tran` line. The slews are the smallest, middle and largest values of the kit index (0.0186, 0.3294 and 2.5074 ns). A 1 ps step is the reference, and a 0.5 ps run at each slew checks the reference itself. The 20 ps step is also what `max_step(0.3)` gives, so those runs are the unchanged decks.

## Running the study

Build the tool first (`cargo build --release`) and set `PDK_ROOT`. Then run `./run.sh` from this folder. It writes the decks with the tool, extracts the cell's subcircuit from the kit's SPICE netlist, and runs ngspice in its own scratch folder for each slew and step, single-threaded and two at a time. The script prints one line per run as it finishes, then every delay and transition against the reference, then the largest error of each kind for each step. It exits with status 1 if a run gives fewer values than its deck measures, or if a value at the deck's own step is more than 0.5 % off the reference. The 12 runs took 16 minutes on a shared machine, most of it in the 0.5 ps and 1 ps runs.

## Results

Delays run from the 50 % point of the input to the 50 % point of the output, and transitions are the 20-80 % times of the output. Errors are against the 1 ps reference.

| Slew (ns) | Input edge | Output | Delay at 1 ps (ps) | 20 ps (%) | 50 ps (%) | Transition at 1 ps (ps) | 20 ps (%) | 50 ps (%) |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | CLK rise, D = 1 | Q rise | 1008.89 | -0.051 | +0.056 | 1206.99 | -0.012 | +0.038 |
| 0.0186 | CLK rise, D = 1 | Q_N fall | 841.71 | -0.118 | +0.087 | 901.42 | -0.019 | +0.021 |
| 0.0186 | RESET_B fall, CLK high | Q fall | 890.95 | -0.088 | +0.560 | 897.96 | -0.018 | +0.033 |
| 0.0186 | RESET_B fall, CLK high | Q_N rise | 1035.75 | -0.132 | +0.209 | 1208.46 | -0.017 | +0.027 |
| 0.0186 | RESET_B fall, CLK low | Q fall | 902.24 | -0.074 | +0.531 | 897.96 | -0.018 | +0.031 |
| 0.0186 | RESET_B fall, CLK low | Q_N rise | 1055.94 | -0.094 | +0.465 | 1210.99 | -0.016 | +0.027 |
| 0.0186 | CLK rise, D = 0 | Q fall | 821.85 | +0.028 | +0.986 | 897.96 | -0.018 | +0.059 |
| 0.0186 | CLK rise, D = 0 | Q_N rise | 968.41 | -0.034 | +0.341 | 1208.46 | -0.013 | +0.031 |
| 0.3294 | CLK rise, D = 1 | Q rise | 1108.94 | -0.005 | +0.192 | 1206.99 | -0.013 | +0.029 |
| 0.3294 | CLK rise, D = 1 | Q_N fall | 941.86 | +0.054 | +0.334 | 901.42 | -0.018 | +0.025 |
| 0.3294 | RESET_B fall, CLK high | Q fall | 1019.10 | +0.088 | +0.398 | 897.96 | -0.019 | +0.051 |
| 0.3294 | RESET_B fall, CLK high | Q_N rise | 1163.87 | +0.037 | +0.174 | 1208.44 | -0.012 | +0.022 |
| 0.3294 | RESET_B fall, CLK low | Q fall | 1006.84 | +0.084 | +0.538 | 897.96 | +0.010 | +0.025 |
| 0.3294 | RESET_B fall, CLK low | Q_N rise | 1160.56 | +0.038 | +0.278 | 1210.99 | +0.006 | +0.020 |
| 0.3294 | CLK rise, D = 0 | Q fall | 920.23 | +0.164 | +0.809 | 897.96 | +0.004 | +0.062 |
| 0.3294 | CLK rise, D = 0 | Q_N rise | 1066.75 | +0.097 | +0.637 | 1208.46 | +0.001 | +0.031 |
| 2.5074 | CLK rise, D = 1 | Q rise | 1357.66 | +0.031 | +0.105 | 1206.99 | -0.010 | +0.036 |
| 2.5074 | CLK rise, D = 1 | Q_N fall | 1191.60 | +0.019 | +0.123 | 901.49 | -0.020 | +0.017 |
| 2.5074 | RESET_B fall, CLK high | Q fall | 1404.26 | +0.032 | +0.016 | 897.96 | +0.007 | +0.041 |
| 2.5074 | RESET_B fall, CLK high | Q_N rise | 1548.96 | -0.001 | -0.015 | 1208.30 | -0.001 | +0.038 |
| 2.5074 | RESET_B fall, CLK low | Q fall | 1268.46 | +0.040 | +0.340 | 897.96 | -0.016 | +0.064 |
| 2.5074 | RESET_B fall, CLK low | Q_N rise | 1422.02 | +0.013 | +0.096 | 1210.82 | -0.010 | +0.009 |
| 2.5074 | CLK rise, D = 0 | Q fall | 1132.16 | +0.084 | +0.522 | 897.96 | -0.018 | +0.036 |
| 2.5074 | CLK rise, D = 0 | Q_N rise | 1278.39 | +0.038 | +0.229 | 1208.45 | -0.010 | +0.027 |

At the deck's own 20 ps step, every delay is within 0.164 % of the reference (CLK rise with D = 0 to Q fall at 0.3294 ns) and every transition within 0.020 %, which is well inside 0.5 %. A 50 ps step moves a delay by up to 0.986 % (the same arc at 0.0186 ns) and a transition by up to 0.064 %. The 0.5 ps runs agree with the 1 ps reference within 0.001 % for every value, so the reference is converged.

The figures come from one run of `./run.sh` on commit beedb4f on 2026-12-21 (03:15 to 03:31 UTC) with ngspice-45, whose banner reads "ngspice-45 : Circuit level simulation program".
