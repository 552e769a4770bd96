# OcCornerNoise

OcCornerNoise characterises the storage cells of the IHP SG13G2 standard-cell library with ngspice, at the same PVT corners for timing and for static noise analysis. For each corner it writes one Liberty file in which the cells' CK-to-Q timing tables stand next to their noise data, so that a noise analysis never reads its aggressor slews and drive strengths from another PVT than its thresholds. The corners follow Table 1 of the single-PVT static noise analysis paper, with the kit's own typical PVT added.

This release characterises sg13g2_dfrbp_1 at the five corners: its timing, the unity-slope VIL and VIH of every input, and the noise-immunity tables of every input. Every noise figure is held to a second simulation. The other storage cells are not built yet, and `signoff/pending` lists every part that is still open.

## Set-up

You need Rust (cargo), ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the `signoff` command. Two commands run the main job on its embedded defaults and then the tests:

```sh
cargo run --release
cargo test --release
```

The first command writes the CI sample of `signoff/ci-sample.toml` into `build/sample/` (see CI sample), and then characterises every embedded cell at every corner and writes `build/lib/occn_<corner>.lib`, the noise table `build/noise/<corner>.csv` with its width manifest `build/noise/<corner>.widths.csv`, `build/report/report.md` with its SVG plots beside it, and `build/report/misses.txt`. The benchmark (`doc/benchmark.rst`) times one corner from an empty cache and estimates the five-corner run from it; the CI log gives the measured time of each whole run. The tests read the sample that it wrote, so run it first. Before it simulates, a run removes the libraries, noise tables, manifests and report of the corners it is about to write, so that a failed or interrupted run leaves none that look current. The libraries are first written under `build/unverified/` and move to `build/lib/` only once their thresholds and immunity have been checked. The run needs the project's git checkout: the report and each Liberty header name the commit and the UTC time of the run that wrote them, with a note when the tree has uncommitted changes.

Results are cached under `build/cache` by the hash of each deck, the files it includes, the kit's models and compiled models (`libs.tech/ngspice/osdi`), the ngspice binary and its version line, and the version of the output reader. An output is cached only after its reader accepted it, and it must name its own deck on its `Circuit:` line. Each entry ends with a SHA-256 of its content. An entry whose content no longer matches it, or that is garbled or of an older format, is moved to `build/cache/refused/`, named in a line on the console, and simulated again. A second run therefore only simulates what changed. Each ngspice run has a folder of its own under `build/runs`, and it is stopped with the tool.

Other subcommands help you look inside:

| Command | Prints |
|---|---|
| `occornernoise corners` | the corner table derived from the kit |
| `occornernoise first-stage` | the first-stage nodes of every input pin |
| `occornernoise deck --corner nominal --slew 0.3294 --load 0.039` | the timing decks of one slew and load (with `--loop`, the loop decks of the points given by repeated `--slew` and `--load`) |
| `occornernoise threshold-deck --corner nominal --pin RESET_B --state clk1_q0` | the threshold sweep deck of one pin in one held state (`--held` and `--level D=0` move it off the case rule) |
| `occornernoise verify thresholds` | each pin's written thresholds under `build/` against new reference ramps, and fails on any miss |
| `occornernoise verify immunity` | each pin's written immunity tables under `build/` against the width manifest and then against direct glitch runs, and fails on any miss |
| `occornernoise --sample signoff/ci-sample.toml` | nothing: it writes the CI sample under `build/sample/` (see CI sample) |
| `occornernoise timing-errors build/signoff/occn-full/report.json` | nothing: it reads signoff's report and writes the timing-error section and histograms of the report (see Report) |

`--cell`, `--corner`, `--build`, `--workers` (1 or 2), `--ngspice` and `--sample` narrow or move a run of `characterise` (the default), `verify thresholds` and `verify immunity`. A run narrowed by `--cell` or `--corner` writes only the full library, without the sample. The other subcommands refuse the options that they do not read: `deck` and `threshold-deck` take `--cell` and `--corner`, `first-stage` takes `--cell`, and `corners` takes neither. Every subcommand takes `--kit` and `--pdk-root`, and a repeated `--cell` or `--corner` is refused.

## Corners

Supplies are ratios of the kit's nominal supply (`nom_voltage` of its typical Liberty, 1.2 V). The process sections are those of the kit's `cornerMOSlv.lib`.

| Corner | Process section | Supply | Temperature | Kit tables at this PVT |
|---|---|---|---|---|
| slow | mos_ss | 0.9 x nominal = 1.08 V | 110 C | none |
| typical | mos_tt | 0.9 x nominal = 1.08 V | 110 C | none |
| fast | mos_ff | 1.1 x nominal = 1.32 V | -40 C | fast, 1.32 V, -40 C |
| burnin | mos_ff | 1.5 x nominal = 1.80 V | 110 C | none |
| nominal | mos_tt | 1.0 x nominal = 1.20 V | 25 C | typical, 1.20 V, 25 C |

The lv MOS model card states a maximum drain-source voltage of 1.5 V. The burn-in supply is 0.30 V above it, so every burn-in figure is extrapolated and the report says so.

## How the timing is made

Each cell description in `cells/` names the cell's pins, its storage function, its storage-loop nodes, its held states with their set-up sequences, and one edge sequence for timing. The measured edges of the sequence (the steps marked `related`) are not reached by running the sequence. Each is started from the held state that comes before it. The pin levels before the edge are found by walking the sequence through the cell's function, and the storage-node levels come from the held state with those pin levels and that stored value. `.ic` holds every storage node at its level while ngspice finds the operating point and releases it at time zero. Every edge has its own input sources at those levels. The moving pin stays at its level for 0.2 ns and then follows a straight ramp whose 20 % to 80 % time is the slew index. Each edge drives one instance of the kit's own subcircuit for each output, with only that output loaded. The other output is left open. A load on Q_N makes Q faster (by up to 3.5 % at 0.0186 ns and 0.039 pF in `studies/output-load`), while a load on Q moves Q_N by 0.1 ps at most, so a check that loads both outputs will find the Q delays below the tables. At the start of the ramp, every output and every storage node of every instance must lie within 10 % of the supply from its rail, and a node that does not is an error. The check comes 0.2 ns after `.ic` releases the nodes, so it also catches a state that does not hold on its own. Delays run between the 50 % points, and transitions between 20 % and 80 %, as the kit's header gives them.

Edges that ramp the same pin in the same direction share a deck. sg13g2_dfrbp_1 therefore takes two decks at each slew and load, one for CLK rising with D at 1 and at 0, and one for RESET_B falling with CLK high and low. Every instance of a deck is solved at every time point, and edges driven alike switch in the same stretch of the run. Two such decks therefore cost fewer iterations than one deck of all four edges, and the second deck adds little set-up time. An arc with several side-state conditions gets one timing group for each `when` (the clear arc with CLK high and with CLK low), and each group's tables come from the measured edge that starts in that state. Where several measured edges would fill the same table, the slowest delay is kept with its own transition.

The time step is set by the local truncation error (`reltol=1e-3`, `trtol=0.2`), with a first step of 1 ps and a maximum step of 50 ps. The charge tolerance is 0.1 V on the load (1e-16 C at 1 fF). ngspice's default of 1e-14 C is coarse for a 1 fF load and left transitions there up to 10.9 % high, while a fixed 1e-16 C took about twice the iterations at the heavier loads. The study in `studies/step-settings` compares the settings with fine fixed-step runs at the nominal corner: every delay and transition lies within 0.11 ps at 0.0186 ns and 1 fF, 0.55 ps at 0.3294 ns and 23.4 fF and 0.58 ps at 2.5074 ns and 0.3 pF, inside the bound of 0.5 % or 0.5 ps that `timing_decks::step_settings_hold_delays_and_transitions` holds the light and the heavy point to. A 200 ps maximum step missed that bound at 0.3 pF, so the cap stays at 50 ps. `.option autostop` ends a timing deck as soon as every measurement has its value. The stop time is 0.2 ns plus the full ramp plus 0.5 ns plus 10 ns/pF times the load, and the deck generator refuses a `.measure` window that ends after it. The delay and transition measurements are optional to ngspice, so that a cell in the wrong state is reported by the level checks, and the reader then requires every one of them.

The points of a refinement round run in loop decks, one process for up to eight points of an edge group. A loop deck holds the shared text of the group's deck, with the values of a placeholder point and no `.tran` line, and a control section. For each point the section prints a marker line (`occn-point s0.3294_c0.039`), sets the charge tolerance, every load and every ramp in full (`option chgtol`, `alter` of the capacitors, `alter` of the PWL sources), runs `tran`, and frees the run's vectors. ngspice evaluates the deck's `.measure` lines after every run. The section ends with `echo occn-end` and `quit`, because ngspice otherwise evaluates the measurements once more after the section, and over an aborted last run it then prints zero for every delay. ngspice's start and the expansion of the kit's device subcircuits are thus paid once for each deck, and the delays and transitions come out bit for bit as in a deck of one point. A run that aborts leaves ngspice's exit code at 0, so the output is written through ngspice's `-o` option, which keeps the failure lines of stderr in order with the markers. It is split into runs at the markers, and each run is read on its own. An abort or failure line between two markers fails that point alone, and markers that are missing, repeated or out of order, or a run with two result blocks, fail the whole deck. Each run's result is cached under the hash of the shared text and that run's own lines, so that a rerun sends only the runs without a result back to ngspice. `occornernoise deck --slew 0.3294 --load 0.039 --slew 0.0186 --load 0.001 --loop` prints the loop decks of two points, and `ngspice -b` runs each of them as printed. The capacitance and threshold decks keep one point to a deck (see `doc/benchmark.rst`), and the immunity glitches run in loop decks of their own (see How the immunity is made).

The grid starts from the kit's 7 x 7 index. The centre of every cell is simulated and compared with bilinear interpolation of its corners. Where it misses by more than 2 % or 1 ps, whichever is larger, the cell's lower load edge is probed at the geometric midpoint of its load interval. If linear interpolation along that edge misses the probe by half the bound or more, the load axis gains the probe's load. Otherwise the slew axis gains the geometric midpoint of the cell's slew interval. Both axes span more than two decades and bend most at their low ends, which is why the split points are geometric. They are rounded to 0.1 ps or 0.1 fF. The centres that are checked remain the arithmetic centres. Each axis stops at 12 points, and refinement stops after 8 rounds. A table that still misses is left out of the Liberty file, and its whole arc with it, and is listed in the report.

Pin capacitance has decks of its own, one for each pin and edge (six for sg13g2_dfrbp_1 at each corner). They take the steps of the sequence that are marked `capacitance`, and each is started from its held state like a timing edge, at the middle slew index and the smallest load of the index. The capacitance is the charge that the pin's source delivers over the ramp, divided by the swing and by the number of instances that the source drives. These decks run to their stop time, because ngspice refuses `autostop` beside the charge integral.

## How the thresholds are made

A held state of a cell description gives the levels of the cell's control pins, the stored value, and the level of every storage-loop node. While sg13g2_dfrbp_1 has CLK low, its master latch is transparent, so the description gives the master pair as functions of D. Each input pin is taken in a set of cases:

| Pin | Cases |
|---|---|
| data pin (D) | every held state in which no clear or preset is asserted, with D held at 0 and at 1 |
| any other pin (CLK, RESET_B) | every held state that pins it, except where a clear or preset that does not name the pin is asserted |

Data inputs other than the case's own pin sit at the complement of the stored value, the level that a capture would store as a change. sg13g2_dfrbp_1 has 17 cases at each corner: 8 for D, 4 for CLK and 5 for RESET_B.

Each case is one DC sweep of the pin from its held level to the other rail in 1 mV steps. Two instances of the kit's subcircuit see the pin 0.5 mV below and above the sweep value, start from `.nodeset` on every loop node, and a B source gives the gain of each first-stage node. A sweep from low gives VIL at the first crossing of gain -1, and a sweep from high gives VIH. Where the observed output ends the sweep at its stored value, the last crossing gives the other threshold too. A node whose gain never reaches -1 is recorded as not sensitised. Q of both instances is checked in the first sweep step, and a state that is not reached is an error. Liberty receives the lowest VIL and the highest VIH of each pin over its cases and nodes, in a library-level `input_voltage` group named `<cell>_<pin>` with `vimin` at VSS and `vimax` at the corner's supply. Every per-case figure is written to `build/noise/<corner>.csv` with its state, input levels, sweep direction, node, crossing, least gain and the cache key of the run that made it.

Every written figure is then verified. The verification reads the written Liberty file and noise table back, builds its own decks that include the kit's SPICE file itself, brings the cell into each held state through the set-up sequence of its description, and ramps the pin across the supply in 200 ns. The gain is taken from differences of the first-stage nodes printed at every 2 mV of the ramp. Each written VIL and VIH must lie within 10 mV of the ramp's figure for the same case and node, and the Liberty figures within 10 mV of the ramps' lowest VIL and highest VIH. A pin that misses is left out of the Liberty file and the noise table at that corner and listed in `build/report/misses.txt` with its measured error. The report gives each pin's worst corner for the low-side margin (VIL) and the high-side margin (the corner's supply less VIH), in volts and as a share of the supply.

## How the immunity is made

The immunity of an input pin in a held state is the highest glitch that leaves the stored value unchanged, as a function of the glitch width. The cases are those of the thresholds, taken by the same rule, and each case has a table of its own. The glitch starts from the pin's held level and goes toward the other rail. sg13g2_dfrbp_1 has 17 cases at each corner. Six of them flip: the four CLK cases, and RESET_B held high with Q = 1 at either clock level. The other 11 (the eight D cases and the other three RESET_B cases) hold at full height and 2 ns, and so at every narrower width.

The glitch is a trapezoid whose width is taken at half height and whose edges each last a quarter of the width. After the glitch the run settles for 2 ns plus twice the width, and then the observed output (Q) is read. The state has flipped when the output has passed half the swing on the other side of its stored value. An output that ends between 10 % and 90 % of the supply is run again with a settle time four times as long, and a second such end is an error.

Each case starts with one run at full height (the supply) and 2 ns. A case that holds there is recorded as no flip up to the supply at 0.06, 0.12, 0.25, 0.5, 1 and 2 ns, flagged `no_flip`, and needs no other run. For a case that flips, a search at full height finds the knee, the narrowest width that flips. It bisects the ladder 0.03, 0.06, 0.12, 0.25, 0.5, 1 and 2 ns, and then splits the interval between the widest width that held and the narrowest that flipped at its geometric midpoint, until the two lie within a ratio of 1.02. A case that already flips at 0.03 ns has its knee there. The height is then bisected between 0 and the supply at the knee and at each of 0.06, 0.12, 0.25, 0.5, 1 and 2 ns above it, to 1 mV. A bisection that is still wider than 1 mV after 12 rounds is an error. Widths of that list below the knee hold the supply, flagged `below_knee`.

The table is then refined where it bends. The tolerance of a height is 5 % of it or 15 mV, whichever is larger. Where two neighbouring heights differ by more than the tolerance, a probe is bisected at the geometric midpoint of their widths, bracketed by the two heights because the curve falls with width. The probe joins the table when linear interpolation between its neighbours misses it by more than half the tolerance, and otherwise the interval passes. Refinement stops when every interval passes or the table holds 16 widths, the flagged widths below the knee included. Every width is rounded to 0.1 ps, so that the files read back exactly what the searches used.

The open searches of every case of a cell and corner run together, one round at a time, and searches that have not finished after 120 rounds are an error. Every glitch runs alone, on one instance of the kit's subcircuit, in a transient of its own. Instances that share a transient share its time steps, and a glitch near its threshold then flips or holds with its neighbours, so no two glitches share one. The glitches of a round run as the runs of loop decks, up to 16 runs to a deck, sorted by held state. The shared text of a deck holds the instance, a PWL source for every input, the `.ic` of every storage node as a parameter, and the level checks at 0.2 ns. Each run sets the storage-node parameters with `alterparam`, sets every input's PWL in full, runs `tran` with the glitch's own stop time and maximum step, and reads the observed output at the end with a `meas` command. A run whose held state differs from the run before it resets the circuit after its `alterparam` lines, so that the new `.ic` takes effect. The reset is left out of the run's cache key, and a run's marker comes from its glitch alone (`occn-point RESET_B/clk1_q1/CLK=1+D=0+RESET_B=1/down/w0.25/h8.648438e-1/s1`), so a glitch keeps its key and its outcome in whatever deck and place it runs. `.ic` holds every storage node at its level while ngspice finds the operating point. At 0.2 ns, when the glitch starts, every output and storage node must lie within 10 % of the supply from its rail, and a node that does not fails the run, naming the node.

The maximum time step of a glitch run is 0.035 of its width and at most 50 ps, with `reltol=1e-3` and `trtol=1`. Running alone makes a glitch's time grid repeatable, not converged, so these settings were chosen by measurement. The study in `studies/glitch-step` bisects every case that flips, at every corner, just above its knee and at 2 ns, with these settings and again with a quarter of the maximum step and `reltol=1e-4`, and the two heights must agree within 2 mV. `tests/immunity.rs` keeps that comparison for RESET_B with Q = 1 and CLK high at burn-in, the corner with the narrowest knee, bisected to 0.1 mV. When the test was first run, the heights came to 1729.99 mV and 1730.92 mV at 0.0496 ns (knee 0.0472 ns), and 939.19 mV and 939.25 mV at 2 ns.

A run that fails fails its own case and no other: ngspice aborted it, it printed a failure line, or the cell was in the wrong state before the glitch. That case's search stops, every table of its pin is left out of the Liberty file and the noise table, and the pin is listed in `build/report/misses.txt` with the run's failure line and run folder. The other cases and pins go on, and the run ends normally. A loop deck that fails as a whole, as when ngspice crashes, runs again one run to a deck, so that the failure stays with the run that caused it.

### Noise table and manifest

Immunity rows share the noise table's header with the threshold rows, and the `kind` column tells them apart: `threshold`, `immunity`, or `closed_state_immunity` for the tables of a data pin (D). Each row holds one width of one table. `crossing` and `min_gain` are empty on an immunity row, and the other columns hold:

| Column | Immunity row |
|---|---|
| `direction` | the glitch direction, `up` from a pin held low and `down` from a pin held high |
| `node` | the observed output and its stored value (`Q=1`) |
| `figure` | the Liberty group of the held level, `noise_immunity_low` or `noise_immunity_high` |
| `volts` | the highest glitch that holds (V), or the supply where the flag says that nothing up to it flips |
| `width_ns` | the glitch width at half height (ns) |
| `supply` | the corner's supply (V) |
| `flag` | `measured`, `knee`, `below_knee` or `no_flip` |
| `runs` | the ngspice instance-runs at that width |
| `run` | the first 12 characters of the cache key of the run that settled the point |

The manifest `build/noise/<corner>.widths.csv` lists every width that the search of each case used, with the case's state, levels and direction and the width's `use`:

| `use` | Width |
|---|---|
| `full_height` | run at the supply, in the first run or the knee search |
| `bisection` | bisected on height, at the knee or a width of the list above it |
| `refinement` | a probe, whether it joined the table or not |
| `inferred` | a width below the knee or of a case that never flips, settled by the full-height runs without a run of its own |

### Liberty

The library declares `noise_lut_template (occn_noise_width)` on `input_noise_width`, and each table carries its own widths. The immunity of a pin held low is written as `noise_immunity_low`, and that of a pin held high as `noise_immunity_high`. The tables go into every timing group of Q whose related pin is the glitched pin, which for sg13g2_dfrbp_1 are the CLK `rising_edge` group and both RESET_B `clear` groups. Q_N holds none. Every such group holds the envelope over all held states of the pin at that level, not only those that its `when` covers. The envelope takes the lowest height at every width of any state's table. Each state's table is linear between its widths, so the envelope lies at or below every state between the widths as well. D gets no immunity in Liberty. Its tables come from closed states only, and a glitch that a closed flip-flop ignores may still be captured at a clock edge, so D appears in the noise table only, as `closed_state_immunity` rows. Its Liberty immunity stands on `signoff/pending` (`case/data-pin-immunity`).

A pin whose immunity misses its verification in one table loses every immunity table of every held state, in both files, because the envelope over the remaining states could lie above its lowest immunity. A timing group of the pin that is left out for a timing miss takes the pin's immunity out of Liberty. The verification in the same run then finds the pin's noise tables with nothing written in Liberty, so the pin is left out of the noise table as well. Each left-out pin is listed in `build/report/misses.txt` under `<cell>/<corner>/<pin>/noise_immunity` with its reason, and for a timing miss the writer's reason comes first.

### Verification

Every written table is verified from the written Liberty file, noise table and manifest, in the same run and with `occornernoise verify immunity`. The first check needs no simulation. Every width of a noise-table table must stand in the manifest for the same case, and every Liberty width in the manifest for some held state of the pin in the same direction. A width that does not is a miss that names the table, and no glitch of that cell and corner is run. The Liberty tables are then compared with the envelope of the noise tables (heights within 2 uV, as printed with six decimals), every timing group of a pin must hold the same tables, and the noise table must hold exactly one table for each case.

The glitch runs then check each table between its widths and at its knee. The model height at a width is the table's height there, linear in width as a Liberty reader takes it.

| Where | Height | Expected |
|---|---|---|
| one third of the way across each interval in log width | the model height less the tolerance | no flip |
| the same width | the model height plus the tolerance, at most the supply | flip |
| an interval with a flagged end (`below_knee` or `no_flip`), at the same place | the supply, one run only | no flip |
| 1.05 times the knee | the supply | flip |
| the knee divided by 1.05 | the supply | no flip |

Where both bracket runs of a width pass, the height is bisected between them until the interval is a sixteenth of the tolerance (five rounds from the full bracket), and the model height less the midpoint is the measured error at that width. The brackets alone decide the verdict, and the measured errors go into the report and its histogram. Where a run does not give the expected result, a fresh bisection at its width, from 0 to the supply to 1 mV, gives the measured error that the miss lists. The knee and flagged-interval runs are outcome checks and measure no height. The decks come from code of their own and include the kit's SPICE file itself. Each case first reaches its held state in a set-up run of its own: its inputs start at 0 and step through the set-up sequence of the cell description and then the case's levels, each change a 50 ps edge followed by 1 ns of settling, with a maximum step of 25 ps. 2 ns after the last change, the output must lie within 10 % of its rail, and the run reads the level of every net of the instance (its outputs and every internal net of the kit's subcircuit). Each check glitch then runs alone, as the search glitches do, as a run of a loop deck of one instance, each case's runs together: `.ic` holds every one of those nets at the level that its case's set-up run reached while ngspice finds the operating point, the inputs stay at the case's levels, and the glitch starts at 0.2 ns, where the output must still lie within 10 % of its rail. The glitch runs take half the search's maximum step (0.0175 of the width, at most 25 ps), so that a check never shares the search's time grid, with the search's `reltol` and `trtol`. The set-up run is paid once for each case, not at the glitch's fine step for every glitch, which cut the checks' CPU at nominal from 430 s to 133 s in the runs that `doc/benchmark.rst` gives. `tests/immunity_verify.rs` bisects RESET_B with Q = 1 and CLK high at 0.1356 ns both ways, from the set-up levels and in one transient through the set-up sequence, and the heights agree to 0.1 mV (1048.13 mV both, when the test was first run). Identical glitches of a batch run once, and an unresolved end is run again as in the search. A check run or set-up run that fails fails the pins of its glitches, which are left out of both files and listed with the run's failure line, and every other pin is checked as usual.

`occornernoise verify immunity` fails on every pin that misses, including a pin that the run left out of the files, and for such a pin it prints the reason that `build/report/misses.txt` gives. The report lists every table with its knee and its heights at 0.12, 0.5 and 2 ns, each pin's verdict, and the runs of the searches and checks at each corner.

The clean-clone CI run of commit cd96ce9 on 2026-12-22 gave the figures below, from an empty cache, with every glitch alone in its run. The check runs include the set-up runs and the in-bracket measurement, and `doc/benchmark.rst` costs both. Every pin passed its check at every corner but one: at typical, RESET_B missed at one flagged interval and was left out of that library, and it stands on `signoff/pending` with its measured error. Its check point at 0.1205 ns lies a third of the way from 0.12 ns, below the knee, to the knee at 0.1214 ns. The rule for an interval with a flagged end runs it at the supply with no tolerance, although the knee's own check allows it 5 %, and the cell flips there at 1075.3 mV, 4.7 mV under the supply.

| Corner | Search runs | Search decks | Search analysis (s) | Check runs | Check decks | Check analysis (s) | Largest measured error, CLK | Largest measured error, RESET_B |
|---|---|---|---|---|---|---|---|---|
| slow | 739 | 101 | 153 | 339 | 46 | 134 | +30.5 mV, 61 % of its tolerance | +22.8 mV, 45 % |
| typical | 794 | 109 | 178 | 391 | 59 | 167 | +20.7 mV, 41 % | left out (see above) |
| fast | 853 | 122 | 270 | 402 | 53 | 199 | +36.5 mV, 61 % | +16.3 mV, 41 % |
| burnin | 913 | 142 | 369 | 433 | 59 | 298 | +21.0 mV, 41 % | +25.2 mV, 35 % |
| nominal | 839 | 122 | 215 | 391 | 53 | 171 | +30.1 mV, 55 % | +26.6 mV, 48 % |

In the same run, at the nominal corner, RESET_B held high with Q = 1 holds up to 1.011 V at 0.12 ns and 0.619 V at 2 ns with CLK low, and up to 1.103 V and 0.630 V with CLK high. The knees of CLK lie at 0.0655 to 0.13 ns there.

The study in `studies/immunity-error` bisects afresh at every check width of the tables of one run at all five corners: every error was positive (the table claims more immunity than the cell has), the largest was 39.6 mV (0.64 of its tolerance, CLK at the fast corner just above its knee), and 216 of 219 points lay within half the tolerance. The curve falls with width and bends upward, so linear interpolation between widths overstates the immunity, most of all in the first interval above the knee.

## Report

`build/report/report.md` gives, for each corner, the timing, threshold and immunity figures with their verification and cost, then the worst corners, the left-out items with their measured errors, the plots and the timing errors from signoff. Its first line names the run (commit and UTC time), and every section and plot repeats it. The worst corners and the immunity plots are made from the noise tables as read back from `build/noise/`, so a figure that was left out is never ranked, and a noise table that is missing or does not read fails the run.

No corner is worst for every pin and noise component, so each is ranked on its own:

| Component | Ranked by | Worst |
|---|---|---|
| Low-side margin | VIL | the lowest |
| High-side margin | the corner's supply less VIH, never VIH itself, because the supplies differ | the lowest |
| Immunity of a pin held low or high | the height in volts at every width, over the envelope of the held states that Liberty holds | the lowest, for each width range |

Every figure is printed in volts and as a share of its corner's supply, and burn-in is marked as extrapolated. Corners within 1 mV (the searches' resolution) of the lowest are named together. A corner that has no written figure for a pin is named as not ranked. An immunity range ends at a width of some corner's table, at a knee, or where two corners' curves cross, which is exact because the curves are linear between their widths. A corner that does not flip up to its supply over a range is never the worst there, and a range where no corner flips says so.

The plots are SVG files beside the report:

| File | Shows |
|---|---|
| `immunity_<cell>_<pin>_<state>_<glitch>.svg` | the immunity of one held state against width on a log axis, one line for each corner with its supply, and dashed at the supply where nothing up to it flips |
| `thresholds_<cell>.svg` | VIL and VIH of each pin at each corner, with the supply and both margins |
| `errors_immunity.svg` | every measured immunity error as a share of its tolerance, in steps of a sixteenth |
| `errors_thresholds.svg` | every written threshold less its reference ramp (mV), against the 10 mV limit |
| `timing_arcs.svg` | every delay and transition that signoff simulated, the table less ngspice in percent of ngspice, against signoff's 5 % (or 2 ps, which is the wider bound below 40 ps) |
| `timing_kit.svg` | every entry that signoff compared with the kit's tables, in percent of the kit, against 25 % |

A plot with no data fails the run, with two exceptions where nothing was written to draw: the threshold plot of a cell whose every pin missed its threshold check, and the immunity error histogram of a run in which no pin passed a height bracket and no miss measured a height (every table failed the width check, say). The report then names the plot that it does not have, and every such pin is listed as left out. The planted faults of signoff's `faults` check produce both cases.

The timing plots and the last section come from signoff. After `signoff run signoff/occn.toml`, run

```sh
occornernoise timing-errors build/signoff/occn-full/report.json
```

It reads the table and ngspice figures of signoff's `arcs` items and the kit comparison of its `reference` check (`models/reference.<corner>.csv` beside `report.json`). A delay is compared with the slowest side state that signoff measured, and a transition with the nearer end of the range of side states. It then draws the two timing histograms and replaces the section "Timing errors from signoff" of the report with the points, medians and worst items of each corner and kind, and the corners that signoff did not compare with the kit. The command fails if any of these files or the report's section is missing or cannot be read.

## Files

| Path | Contents |
|---|---|
| `src/main.rs` | the command line |
| `src/stages/` | the sequence of a run: each cell's timing, thresholds and immunity at each corner, the verification of what was written, the written files and the report |
| `src/timing/` | the timing stage: its decks (`decks.rs`), the reading of their measurements (`reading.rs`), and the grid and its refinement (`grid.rs`) |
| `src/threshold/` | the threshold sweeps and their reading (`mod.rs`), and their verification by reference ramps (`verify.rs`) |
| `src/immunity/` | the immunity tables, their envelope and the width manifest (`mod.rs`), the glitch decks (`decks.rs`), the searches (`search.rs`) and the verification (`verify.rs`) |
| `src/spice/` | the deck generator (`deck.rs`), the job pool (`pool.rs`), the cache (`cache.rs`), and the readers of ngspice's output (`output.rs`, and `loop_output.rs` for loop decks) |
| `src/report/` | the report (`mod.rs`), the worst corners (`worst.rs`), the plots (`plot.rs`) and the timing errors from signoff (`timing_errors.rs`) |
| `src/` | one module for each other part: `kit`, `corner`, `cell`, `logic`, `sample`, `liberty`, `noise_table` |
| `templates/` | the deck templates for timing, the threshold sweep and its verification, and the glitch runs of the immunity search (`immunity.sp`) and its verification (`verify_immunity.sp`) |
| `cells/`, `corners.toml` | cell and corner descriptions, embedded in the binary |
| `signoff/` | `occn.toml`, the locked `occn.limits.toml`, `pending` |
| `lib/samples/occn_nominal.lib` | the nominal library of the CI sample, committed as written by the sample run that its header names |
| `signoff/ci-sample.toml` | the CI sample |
| `tests/cases/`, `tests/fixtures/` | test inputs written for the project, and files taken from elsewhere |
| `tests/faults/` | planted faults, applied by signoff's `faults` check to a copy of the project |
| `studies/` | studies with their decks and short reports |
| `doc/design_review.rst` | the project's review table |

## CI sample

CI's hour cannot hold the full library, so CI characterises a fixed sample, listed in `signoff/ci-sample.toml`. Each embedded cell stands in it once, with the corners at which it runs whole and, for the other corners, the arcs, threshold pins and immunity cases that it runs there. `occornernoise --sample signoff/ci-sample.toml` writes the sample libraries, noise tables and report under `build/sample/`, and each library's header says that it holds the sample. The cache and the run folders stay in `build/`, so the full run that follows takes the sample's results from the cache. A pin's immunity goes into a sample library only where every case of the pin ran, because an envelope over fewer cases would overstate the pin's margin. The other sampled cases go into the noise table only, and the verification fails a sample library that holds such an envelope. The reader refuses a file that leaves out an embedded cell, or that names an arc, pin, case or corner that the cell does not have.

The report does not rank a corner at which a pin ran some of its cases. The sample holds sg13g2_dfrbp_1 whole at nominal, and at the other corners every case of CLK and RESET_B, whose immunity Liberty holds, and one D case of each glitch direction (D has no immunity in Liberty). The sample libraries therefore equal the full library, and the noise tables differ only in the D rows away from nominal. When such a sample was first tried, its check glitches were grouped differently from the full run, and one check deck of eight glitches at the fast corner aborted with a time step too small. The deck is kept in `tests/cases/aborted_check`, and `tests/aborted_check.rs` runs its eight glitches alone, as every check glitch now runs, and requires each to end cleanly. Two more parts are not built yet and stand on `signoff/pending`: narrowing the arcs and the threshold pins (the reader refuses a sample that leaves one out), and the cost table that sets the sample.

## Sign-off

The project is signed off by the machine's `signoff` command, which simulates the written libraries again with its own decks:

```sh
signoff run signoff/occn.toml
signoff run signoff/occn.toml -D scope=sample -D libdir=build/sample/lib
```

The configuration is named `occn-$scope`. The first command judges the full library in `build/lib` as `occn-full`, and the second the CI sample as `occn-sample`. Both compare the committed `lib/samples/occn_nominal.lib` with the sample's nominal library in `build/sample/lib`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its reason. CI runs `signoff run` whole on what it has just built.

signoff does not simulate the noise data. The project's own threshold and immunity verification stand for it, and four planted faults in `tests/faults/` show that they catch what they should:

| Fault | Patched code | Caught by |
|---|---|---|
| `vil_vih_swapped` | VIL and VIH exchanged in the writers | `verify thresholds` |
| `xn0_length_doubled` | XN0 of sg13g2_dfrbp_1 (the D-gated NMOS of its input stage) at twice its length in the netlist extract of the threshold decks | `verify thresholds` |
| `immunity_state_swap` | the noise-table writer gives a table of a held state with Q = 1 the immunity of the state with Q = 0 at the same pin and clock level where that state never flips, so no flip up to the supply at every width | `verify immunity`, on RESET_B, whose states with Q = 1 flip in the runs at the supply |
| `width_times_1000` | every glitch width written 1000 times too large, in the noise table and in the Liberty index, with the manifest left as searched | `verify immunity`, at the manifest check before any glitch runs |

signoff's `faults` check applies each patch to a copy of the project and reruns the sample of sg13g2_dfrbp_1 at the nominal corner, where the sample holds it whole, from the copied cache. The verification of that run leaves the pins that miss out of the files and lists them. Each `[[fault]]` entry then expects `occornernoise --sample signoff/ci-sample.toml --corner nominal --cell sg13g2_dfrbp_1 verify thresholds` or `... verify immunity` to fail on those pins. The sample stands in `build/sample/` after CI and after the main command alike, so the entries serve both scopes. The study in `studies/xn0-length` shows that the longer XN0 moves both D thresholds by more than 10 mV at every corner.

## CI

`.ci/run` builds the binary, prints `signoff/pending`, runs `cargo run --release -- --sample signoff/ci-sample.toml` (the CI sample, with the thresholds and immunity tables and their verification), runs `cargo test --release`, then `signoff run signoff/occn.toml -D scope=sample -D libdir=build/sample/lib`, and last `occornernoise --build build/sample timing-errors build/signoff/occn-sample/report.json`, which completes the sample's report. A threshold or immunity miss fails the tests unless it stands on `signoff/pending`. It prints the time of each stage, and fails unless signoff ends in PASS or OPEN and the timing-error section is written.

## Crates

| Crate | Use |
|---|---|
| clap | the command line |
| nom | every parser the project writes: the kit's Liberty header, netlists, LEF, `cornerMOSlv.lib`, ngspice output, Liberty functions |
| rayon | the job pool, at most two ngspice processes at once |
| liberty-db | reading the written libraries back, in the threshold and immunity verification and in tests |
| sha2, serde, toml | the cache key, the cell and corner descriptions |
| plotters | the report's SVG plots, with its SVG back end only, so no font is loaded |
| serde_json | reading signoff's `report.json` for the timing-error section |

liberty-db fills missing thresholds such as `slew_lower_threshold_pct_rise` with defaults, so the kit reader reads the header with its own nom parser, which fails on a missing attribute. For the same reason (a missing `vil` reads as 0), the verification takes the figures of each `input_voltage` group from that parser and uses liberty-db only for the structure of the file. The Liberty writer emits its text from its own code.
