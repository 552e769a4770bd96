# Load on the other output

sg13g2_dfrbp_1 has two outputs, and the project's timing decks load only the output that is measured. Q_N is left open while Q is timed, and Q is left open while Q_N is timed. This study measures what a load on the other output does to each delay arc at one grid point at the nominal corner (mos_tt, 1.20 V, 25 C), and compares the result with the project's Liberty file and with the kit's typical Liberty file.

## Method

The point is a slew of 0.0186 ns and a load of 0.039 pF. Both values lie on the project's index and on the kit's index, so each table value is read directly without interpolation.

`deck.sp` uses the kit's subcircuit of the cell and starts each edge from its held state, as the project's timing decks do. Every storage node is set by `.ic` and released at time zero, the moving pin waits 0.2 ns and then follows a straight ramp whose 20 % to 80 % time is the slew, and the step settings are those of the project's decks. The deck contains four edges:

| Edge | Moving pin | Held pins | Q before the edge |
|---|---|---|---|
| ck1 | CLK rising | D = 1, RESET_B = 1 | 0 |
| ck0 | CLK rising | D = 0, RESET_B = 1 | 1 |
| rh | RESET_B falling | CLK = 1, D = 1 | 1 |
| rl | RESET_B falling | CLK = 0, D = 0 | 1 |

Each edge drives three instances. Two of them follow the project's convention, with Q alone or Q_N alone loaded at 0.039 pF. The third has both outputs loaded at 0.039 pF. Delays run between the 50 % points. The deck also reads both outputs at the start of the ramp, and `run.sh` stops if either is more than 10 % of the supply from its rail.

The project's value comes from `build/lib/occn_nominal.lib`, with the RESET_B arcs taken from the group whose `when` matches the edge. The kit's value comes from `sg13g2_stdcell_typ_1p20V_25C.lib`, which has one RESET_B group for each output and no `when`, so the same kit value stands against both clock states.

## Results

The run was made on 2026-12-21 with ngspice-45, against the nominal library written by the run of commit 8469969 (2026-12-21 16:19 UTC, five corners from a filled cache). That library is identical below its header to the one written by the clean-clone CI run of cb3ce63. All values are in ps, and `results.csv` holds the same figures.

| Arc | Project table | Other output unloaded | Other output loaded | Kit table |
|---|---|---|---|---|
| CLK rise to Q rise (D = 1) | 289.5 | 289.3 | 279.3 | 291.6 |
| CLK rise to Q_N fall (D = 1) | 264.7 | 264.5 | 264.6 | 278.4 |
| CLK rise to Q fall (D = 0) | 249.1 | 248.9 | 243.4 | 258.3 |
| CLK rise to Q_N rise (D = 0) | 248.2 | 248.0 | 248.0 | 263.2 |
| RESET_B fall to Q fall (CLK) | 320.1 | 320.1 | 314.5 | 328.0 |
| RESET_B fall to Q_N rise (CLK) | 317.7 | 317.5 | 317.5 | 330.8 |
| RESET_B fall to Q fall (!CLK) | 332.0 | 331.9 | 321.2 | 328.0 |
| RESET_B fall to Q_N rise (!CLK) | 336.9 | 336.8 | 336.9 | 330.8 |

The unloaded column matches the project's tables within 0.2 ps, which confirms that the tables follow the convention of one loaded output.

A load on Q_N makes Q faster. At this point the Q delays drop by 1.7 % to 3.5 % (5.6 ps to 10.7 ps). A load on Q moves the Q_N delays by 0.1 ps at most. Both output inverters are driven from the same storage node (net5), and Q is buffered from it by one more stage (net1). In a side run of the ck1 edge, net5 crossed half the supply at the same time with Q_N loaded or open (within 0.2 ps), while net1 crossed 7.9 ps earlier with Q_N loaded. The gain therefore arises in the stage that shares net5 with the Q_N inverter.

## What the numbers suggest

The project's tables give the Q delay with Q_N open. That is the slowest case for Q, so the tables are on the safe side for setup paths. A design that loads Q_N will see Q earlier than the table, by up to 3.5 % at this point, which matters for hold paths that start at Q.

Signoff's `arcs` check has placed its items up to 3.7 % below the project's tables. The loaded column sits 1.7 % to 3.5 % below them for the Q arcs and level with them for the Q_N arcs. This reads as signoff loading both outputs of the cell. It is a reading of the numbers and has not been confirmed from signoff's decks.

The kit's tables lie 4.2 % to 6.1 % above this study's runs on the Q_N arcs of the CLK edges and of the RESET_B edge with CLK high, which do not depend on the Q load. On the Q arcs of the same edges, the kit lies 4.3 % to 6.1 % above the loaded column but only 0.8 % to 3.8 % above the unloaded one. The kit's offset on Q matches its offset on Q_N when Q_N is loaded, which reads as the kit having been characterised with both outputs loaded. Its single RESET_B arc for each output keeps that offset against the CLK-high state (4.3 % on Q loaded, 4.2 % on Q_N) and lies below the CLK-low state on Q_N, which reads as a RESET_B arc taken with CLK high. These readings rest on one grid point.

## Rerunning

You can rerun the study with `./run.sh` from this folder, with `PDK_ROOT` set. It reads `build/lib/occn_nominal.lib` of the repository, or the library that you give as its first argument, so a build of the nominal corner must exist. The script copies the deck, the kit's `.spiceinit` and the cell's subcircuit into a scratch folder, runs ngspice there in batch mode, prints the table and rewrites `results.csv`. The run takes about two seconds.
