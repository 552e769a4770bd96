# OcCornerNoise

OcCornerNoise characterises the storage cells of the IHP SG13G2 standard-cell library with ngspice, at the same PVT corners for timing and for static noise analysis. For each corner it writes one Liberty file in which the cells' CK-to-Q timing tables stand next to their noise data, so that a noise analysis never reads its aggressor slews and drive strengths from another PVT than its thresholds. The corners follow Table 1 of the single-PVT static noise analysis paper, with the kit's own typical PVT added.

This release characterises the timing of sg13g2_dfrbp_1 at the five corners. The noise data (unity-slope VIL and VIH, noise-immunity tables) and the other storage cells are not built yet. `signoff/pending` lists every part that is still open.

## Set-up

You need Rust (cargo), ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the `signoff` command. Two commands run the main job on its embedded defaults and then the tests:

```sh
cargo run --release
cargo test --release
```

The first command characterises every embedded cell at every corner and writes `build/lib/occn_<corner>.lib`, `build/report/report.md` and `build/report/misses.txt`. Its run time from an empty cache is given in the benchmark (`doc/benchmark.rst`). The tests read what it wrote, so run it first. Results are cached under `build/cache` by the hash of each deck, the files it includes, the kit's models and the ngspice version, so a second run only simulates what changed.

Other subcommands help you look inside:

| Command | Prints |
|---|---|
| `occornernoise corners` | the corner table derived from the kit |
| `occornernoise first-stage` | the first-stage nodes of every input pin |
| `occornernoise deck --corner nominal --slew 0.3294 --load 0.039` | the timing deck of one slew and load |

`--cell`, `--corner`, `--build` and `--workers` (1 or 2) narrow or move a run.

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

Each cell description in `cells/` names the cell's pins, its storage function, its storage-loop nodes, its held states with their set-up sequences, and one edge sequence for timing. For every slew and load, one deck runs that sequence on two instances of the kit's own subcircuit, one with Q loaded and one with Q_N loaded. The measured edges use a straight ramp whose 20 % to 80 % time is the slew index; the other edges use the middle slew index. Delays run between the 50 % points, and transitions between 20 % and 80 %, as the kit's header gives them. Where an arc is measured in several side states (the clear arc with CLK low and with CLK high), the slowest delay is written with its own transition. Every edge starts with a check that the loaded output sits at the rail the sequence expects.

The grid starts from the kit's 7 x 7 index. The centre of every cell is simulated and compared with bilinear interpolation of its corners. Where it misses by more than 2 % or 1 ps, whichever is larger, the midpoints of the cell's edges are simulated to find the axis that bends, and that axis gains the midpoint, up to 12 points an axis. A table that still misses is left out of the Liberty file, and its whole arc with it, and is listed in the report.

Pin capacitance is the charge drawn over one input ramp at the middle slew index, divided by the swing.

## Files

| Path | Contents |
|---|---|
| `src/` | one module for each stage: `kit`, `corner`, `cell`, `logic`, `deck`, `pool`, `cache`, `spice_output`, `timing`, `liberty`, `report` |
| `templates/timing.sp` | the timing deck template |
| `cells/`, `corners.toml` | cell and corner descriptions, embedded in the binary |
| `signoff/` | `occn.toml`, the locked `occn.limits.toml`, `pending` |
| `lib/samples/occn_nominal.lib` | the nominal library, committed as written by `cargo run --release` |
| `tests/cases/`, `tests/fixtures/` | test inputs written for the project, and files taken from elsewhere |
| `doc/design_review.rst` | the project's review table |

## Sign-off

The project is signed off by the machine's `signoff` command, which simulates the written libraries again with its own decks:

```sh
signoff run signoff/occn.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its reason. CI runs `signoff run` whole on what it has just built.

## CI

`.ci/run` builds the binary, prints `signoff/pending`, runs `cargo run --release` (sg13g2_dfrbp_1 at all five corners), runs `cargo test --release`, and then `signoff run signoff/occn.toml`. It prints the time of each stage and fails unless signoff ends in PASS or OPEN.

## Crates

| Crate | Use |
|---|---|
| clap | the command line |
| nom | every parser the project writes: the kit's Liberty header, netlists, LEF, `cornerMOSlv.lib`, ngspice output, Liberty functions |
| rayon | the job pool, at most two ngspice processes at once |
| liberty-db | reading the written libraries back in tests |
| sha2, serde, toml | the cache key, the cell and corner descriptions |

liberty-db fills missing thresholds such as `slew_lower_threshold_pct_rise` with defaults, so the kit reader reads the header with its own nom parser, which fails on a missing attribute. The Liberty writer emits its text from its own code.
