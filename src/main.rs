// occornernoise command line
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::{Instant, SystemTime, UNIX_EPOCH};

use clap::{Parser, Subcommand};
use rayon::prelude::*;

use occornernoise::cell::{self, Description};
use occornernoise::corner::{self, Corner};
use occornernoise::error::{Error, Result, at};
use occornernoise::fail;
use occornernoise::immunity::{self, Immunity};
use occornernoise::immunity_verify::{self, VerifiedImmunity};
use occornernoise::kit::{Kit, Subckt};
use occornernoise::liberty::{self, CellModel, LeftOut, PinImmunity};
use occornernoise::noise_table;
use occornernoise::pool::Runner;
use occornernoise::report::{self, CornerImmunity, CornerThresholds, CornerTiming, ImmunityVerdict, Provenance};
use occornernoise::threshold::{self, Thresholds};
use occornernoise::timing::{self, Characteriser, Tables};
use occornernoise::verify::{self, PinCheck, Verified};

#[derive(Parser)]
#[command(
    name = "occornernoise",
    about = "Characterises the IHP SG13G2 storage cells for timing and static noise analysis at each PVT corner"
)]
struct Arguments {
    /// Process design kit root (default: $PDK_ROOT)
    #[arg(long, global = true)]
    pdk_root: Option<PathBuf>,
    /// Kit name (default: ihp-sg13g2)
    #[arg(long, global = true)]
    kit: Option<String>,
    /// Output folder (default: build)
    #[arg(long, global = true)]
    build: Option<PathBuf>,
    /// Cells to characterise (default: every embedded description)
    #[arg(long = "cell", global = true)]
    cells: Vec<String>,
    /// Corners to characterise (default: all)
    #[arg(long = "corner", global = true)]
    corners: Vec<String>,
    /// ngspice processes at once, 1 or 2 (default: 2)
    #[arg(long, global = true)]
    workers: Option<usize>,
    /// ngspice command (default: ngspice, found on PATH)
    #[arg(long, global = true)]
    ngspice: Option<PathBuf>,
    #[command(subcommand)]
    command: Option<Command>,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise and write the Liberty files and the report (the default)
    Characterise,
    /// Print the corner table derived from the kit
    Corners,
    /// Print the first-stage nodes of every input pin
    FirstStage,
    /// Verify what an earlier run wrote, and fail on any miss
    Verify {
        #[command(subcommand)]
        what: VerifyWhat,
    },
    /// Print the threshold sweep deck of one pin in one held state
    ThresholdDeck {
        #[arg(long)]
        pin: String,
        #[arg(long)]
        state: String,
        /// Held level of a data pin (0 or 1)
        #[arg(long)]
        held: Option<u8>,
        /// Another free input moved off the case rule, as PIN=0 or PIN=1
        #[arg(long = "level")]
        levels: Vec<String>,
    },
    /// Print the timing decks of one cell at one corner, slew (ns) and load (pF)
    Deck {
        #[arg(long)]
        slew: f64,
        #[arg(long)]
        load: f64,
    },
    /// Draw the timing-error histograms from signoff's report.json and fill in their report section
    TimingErrors {
        /// signoff's report, such as build/signoff/occn/report.json
        report: PathBuf,
    },
}

#[derive(Subcommand)]
enum VerifyWhat {
    /// Unity-slope VIL and VIH against a transient ramp of the kit's netlist, within 10 mV
    Thresholds,
    /// Immunity tables against direct glitch runs of the kit's netlist at widths no search used
    Immunity,
}

impl Command {
    fn name(&self) -> &'static str {
        match self {
            Command::Characterise => "characterise",
            Command::Corners => "corners",
            Command::FirstStage => "first-stage",
            Command::Verify { what: VerifyWhat::Thresholds } => "verify thresholds",
            Command::Verify { what: VerifyWhat::Immunity } => "verify immunity",
            Command::ThresholdDeck { .. } => "threshold-deck",
            Command::Deck { .. } => "deck",
            Command::TimingErrors { .. } => "timing-errors",
        }
    }

    /// Options besides --kit and --pdk-root that the subcommand reads
    fn options(&self) -> &'static [&'static str] {
        match self {
            Command::Characterise | Command::Verify { .. } => &["cell", "corner", "build", "workers", "ngspice"],
            Command::Deck { .. } | Command::ThresholdDeck { .. } => &["cell", "corner"],
            Command::FirstStage => &["cell"],
            Command::Corners => &[],
            Command::TimingErrors { .. } => &["build"],
        }
    }
}

const DEFAULT_KIT: &str = "ihp-sg13g2";

/// Settled options of one run, with the defaults applied
struct Cli {
    pdk_root: PathBuf,
    kit: String,
    build: PathBuf,
    cells: Vec<String>,
    corners: Vec<String>,
    workers: usize,
    ngspice: PathBuf,
}

impl Cli {
    fn settle(arguments: &Arguments, command: &Command) -> Result<Cli> {
        refuse_repeats("corner", &arguments.corners)?;
        refuse_repeats("cell", &arguments.cells)?;

        // Refuse options the subcommand would ignore
        let given = [
            ("cell", !arguments.cells.is_empty()),
            ("corner", !arguments.corners.is_empty()),
            ("build", arguments.build.is_some()),
            ("workers", arguments.workers.is_some()),
            ("ngspice", arguments.ngspice.is_some()),
        ];
        if let Some((option, _)) = given.iter().find(|(option, given)| *given && !command.options().contains(option)) {
            let reads: Vec<String> = ["kit", "pdk-root"].iter().chain(command.options()).map(|o| format!("--{o}")).collect();
            fail!("occornernoise {} does not use --{option} (it reads only {})", command.name(), reads.join(", "));
        }

        // Apply the defaults
        Ok(Cli {
            pdk_root: pdk_root(arguments.pdk_root.as_deref())?,
            kit: arguments.kit.clone().unwrap_or_else(|| DEFAULT_KIT.into()),
            build: arguments.build.clone().unwrap_or_else(|| PathBuf::from("build")),
            cells: arguments.cells.clone(),
            corners: arguments.corners.clone(),
            workers: arguments.workers.unwrap_or(2),
            ngspice: arguments.ngspice.clone().unwrap_or_else(|| PathBuf::from("ngspice")),
        })
    }
}

fn refuse_repeats(option: &str, values: &[String]) -> Result<()> {
    let mut seen = BTreeSet::new();
    for value in values {
        if !seen.insert(value) {
            fail!("--{option} {value} is given twice");
        }
    }
    Ok(())
}

/// The kit root as an absolute path, because ngspice runs in its own folder under the build folder
fn pdk_root(given: Option<&Path>) -> Result<PathBuf> {
    let (root, source) = match given {
        Some(path) => (path.to_path_buf(), "--pdk-root"),
        None => match std::env::var_os("PDK_ROOT") {
            Some(path) => (PathBuf::from(path), "PDK_ROOT"),
            None => fail!("PDK_ROOT is not set and --pdk-root is not given"),
        },
    };
    if root.as_os_str().is_empty() {
        fail!("{source} is empty");
    }
    let absolute = std::path::absolute(&root).map_err(|e| Error(format!("{source} {}: {e}", root.display())))?;
    if !absolute.is_dir() {
        fail!("{source} {}: no such folder ({})", root.display(), absolute.display());
    }
    Ok(absolute)
}

fn descriptions(cli: &Cli) -> Result<Vec<Description>> {
    let names: Vec<String> =
        if cli.cells.is_empty() { cell::EMBEDDED.iter().map(|(n, _)| n.to_string()).collect() } else { cli.cells.clone() };
    names.iter().map(|n| Description::embedded(n)).collect()
}

fn selected_corners(kit: &Kit, cli: &Cli) -> Result<Vec<Corner>> {
    let corners = corner::load(kit, corner::EMBEDDED, "corners.toml")?;
    Ok(corner::select(&corners, &cli.corners)?.into_iter().cloned().collect())
}

/// The ngspice command as an absolute path, because each deck runs in its own folder
fn find_ngspice(name: &Path) -> Result<PathBuf> {
    let found = occornernoise::pool::resolve(name)?;
    if !found.is_file() {
        fail!("{}: no such file", found.display());
    }
    at(&found, std::path::absolute(&found))
}

/// Commit of the tree this binary was built from, and the time of the run
fn run_label() -> Result<String> {
    let tree = env!("CARGO_MANIFEST_DIR");
    let git = |arguments: &[&str]| {
        std::process::Command::new("git").arg("-C").arg(tree).args(arguments).stdin(std::process::Stdio::null()).output()
    };
    let commit = report::commit_name(git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain"]))
        .map_err(|e| Error(format!("{tree}: {e}")))?;
    let now = SystemTime::now().duration_since(UNIX_EPOCH).map_err(|e| Error(format!("system clock: {e}")))?;
    Ok(format!("commit {commit}, {}", report::utc_minute(now.as_secs())))
}

/// The kit's starting index and its middle slew, at which capacitance is measured
fn kit_index(kit: &Kit) -> Result<(timing::Index, f64)> {
    let text = at(&kit.paths.typical_liberty, fs::read_to_string(&kit.paths.typical_liberty))?;
    let index = timing::read_template_index(&text, timing::KIT_TEMPLATE, &kit.paths.typical_liberty.display().to_string())?;
    let mid_slew = index.slews[index.slews.len() / 2];
    Ok((index, mid_slew))
}

/// Kit, corners, cells and the ngspice pool of one run
struct Session {
    kit: Kit,
    corners: Vec<Corner>,
    cells: Vec<Description>,
    /// Kit netlist and area of each cell
    netlists: Vec<(Subckt, f64)>,
    runner: Runner,
}

impl Session {
    fn open(cli: &Cli, kit: Kit, corners: Vec<Corner>) -> Result<Session> {
        let root = cli.pdk_root.clone();
        let cells = descriptions(cli)?;

        // Confirm every cell against the kit
        let mut netlists = Vec::new();
        for d in &cells {
            let (subckt, area, _) = kit.cell(&d.name)?;
            d.check_against(&subckt)?;
            netlists.push((subckt, area));
        }

        let models_hash = occornernoise::kit::content_hash(&kit.paths.models_dir)?;
        let ngspice = find_ngspice(&cli.ngspice)?;
        let runner = Runner::new(&ngspice, &root, &kit.paths.spiceinit, models_hash, &cli.build, cli.workers)?;
        Ok(Session { kit, corners, cells, netlists, runner })
    }

    /// Run one verification for every cell at every corner on the pool, and collect every
    /// failure before returning
    fn each_cell<T: Send>(&self, what: &str, verify: impl Fn(usize, &Corner) -> Result<T> + Sync) -> Result<Vec<T>> {
        let jobs: Vec<(&Corner, usize)> = self.corners.iter().flat_map(|c| (0..self.cells.len()).map(move |i| (c, i))).collect();
        let results: Vec<Result<T>> = self.runner.pool.install(|| {
            jobs.par_iter()
                .map(|(corner, i)| {
                    verify(*i, corner).map_err(|e| Error(format!("{what} of {} at {}: {e}", self.cells[*i].name, corner.name)))
                })
                .collect()
        });
        let mut done = Vec::new();
        let mut errors = Vec::new();
        for r in results {
            match r {
                Ok(v) => done.push(v),
                Err(e) => errors.push(e.0),
            }
        }
        if !errors.is_empty() {
            return Err(Error(errors.join("\n")));
        }
        Ok(done)
    }

    /// Verify the thresholds written under `folder` for every cell at every corner
    fn verify_thresholds(&self, folder: &Path) -> Result<Vec<Verified>> {
        self.each_cell("threshold verification", |i, corner| {
            verify::verify(
                &self.cells[i],
                &self.netlists[i].0,
                &self.kit.paths.spice,
                corner,
                &self.runner,
                &library_path(folder, corner),
                &noise_path(folder, corner),
            )
        })
    }

    /// Verify the immunity tables written under `folder` for every cell at every corner
    fn verify_immunity(&self, folder: &Path) -> Result<Vec<VerifiedImmunity>> {
        self.each_cell("immunity verification", |i, corner| {
            immunity_verify::verify(
                &self.cells[i],
                &self.netlists[i].0,
                &self.kit.paths.spice,
                corner,
                &self.runner,
                &library_path(folder, corner),
                &noise_path(folder, corner),
                &manifest_path(folder, corner),
            )
        })
    }
}

fn library_path(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join("lib").join(format!("{}.lib", liberty::library_name(corner)))
}

fn noise_path(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join("noise").join(format!("{}.csv", corner.name))
}

fn manifest_path(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join("noise").join(format!("{}.widths.csv", corner.name))
}

fn report_paths(cli: &Cli) -> [PathBuf; 2] {
    let folder = cli.build.join("report");
    [folder.join("report.md"), folder.join("misses.txt")]
}

/// Plots of an earlier run in the report folder
fn plots_in(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for entry in at(folder, fs::read_dir(folder))? {
        let path = at(folder, entry)?.path();
        if path.extension().is_some_and(|e| e == "svg") {
            found.push(path);
        }
    }
    found.sort();
    Ok(found)
}

/// Create the build folder and confirm that files can be written in it
fn prepare_folder(folder: &Path) -> Result<()> {
    fs::create_dir_all(folder).map_err(|e| Error(format!("build folder {}: {e}", folder.display())))?;
    let probe = folder.join(".occn-write-check");
    fs::write(&probe, "").map_err(|e| Error(format!("build folder {}: cannot write {}: {e}", folder.display(), probe.display())))?;
    at(&probe, fs::remove_file(&probe))?;
    Ok(())
}

/// Remove files and their leftover temporaries, and return those that were there
fn remove_files(paths: &[PathBuf]) -> Result<Vec<PathBuf>> {
    let mut removed = Vec::new();
    for path in paths.iter().flat_map(|p| [p.clone(), p.with_extension("tmp")]) {
        match fs::remove_file(&path) {
            Ok(()) => removed.push(path),
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
            Err(e) => fail!("cannot remove {}: {e}", path.display()),
        }
    }
    Ok(removed)
}

fn corner_outputs(folder: &Path, corners: &[Corner]) -> Vec<PathBuf> {
    corners.iter().flat_map(|c| [library_path(folder, c), noise_path(folder, c), manifest_path(folder, c)]).collect()
}

/// Simulated results of one cell at one corner
struct CellResult {
    corner: usize,
    cell: usize,
    tables: Tables,
    thresholds: Thresholds,
    immunity: Immunity,
    seconds: f64,
}

/// Liberty immunity of each pin and level: the envelope over its held states. Closed-state tables
/// of data pins stay out of Liberty.
fn pin_immunity(tables: &[immunity::Table]) -> Result<Vec<PinImmunity>> {
    let mut groups: BTreeMap<(&str, bool), Vec<&immunity::Table>> = BTreeMap::new();
    for t in tables.iter().filter(|t| !t.closed_state) {
        groups.entry((&t.pin, t.held_high)).or_default().push(t);
    }
    groups
        .into_iter()
        .map(|((pin, held_high), group)| Ok(PinImmunity { pin: pin.to_string(), held_high, table: immunity::envelope(&group)? }))
        .collect()
}

/// Pins (cell, pin) whose thresholds or immunity missed their verification
#[derive(Default)]
struct Missed {
    thresholds: BTreeSet<(String, String)>,
    immunity: BTreeSet<(String, String)>,
}

/// Write one corner's Liberty file, noise table and width manifest under `folder` through temporary
/// files. A pin whose thresholds missed loses its input_voltage group and threshold rows, and one
/// whose immunity missed loses every immunity table of every held state, in both files.
fn write_corner(
    folder: &Path,
    session: &Session,
    corner_index: usize,
    results: &[CellResult],
    missed: &Missed,
    provenance: &str,
) -> Result<Vec<LeftOut>> {
    let corner = &session.corners[corner_index];
    let mut models = Vec::new();
    let mut rows = Vec::new();
    let mut tables = Vec::new();
    let mut manifest = Vec::new();
    for r in results.iter().filter(|r| r.corner == corner_index) {
        let cell = &session.cells[r.cell];
        let kept = |pin: &str| !missed.thresholds.contains(&(cell.name.clone(), pin.to_string()));
        let input_voltage = r.thresholds.pins.iter().filter(|(p, _)| kept(p)).map(|(p, v)| (p.clone(), *v)).collect();
        rows.extend(r.thresholds.rows.iter().filter(|row| kept(&row.pin)).cloned());
        let immune = immunity::without_pins(&r.immunity.tables, &missed.immunity);
        tables.extend(immune.iter().cloned());
        manifest.extend(r.immunity.manifest.iter().cloned());
        let immunity = pin_immunity(&immune)?;
        models.push(CellModel { description: cell, area: session.netlists[r.cell].1, tables: &r.tables, input_voltage, immunity });
    }
    let (text, dropped) = liberty::write(&session.kit.header, corner, &models, &provenance.replace("{corner}", &corner.name));
    write_through_temporary(&library_path(folder, corner), &text)?;
    write_through_temporary(&noise_path(folder, corner), &noise_table::write(&rows, &tables))?;
    write_through_temporary(&manifest_path(folder, corner), &noise_table::write_manifest(&manifest))?;
    Ok(dropped)
}

/// Command that writes one corner's files again as this run wrote them. It names only the
/// options that change those files: the kit, the cells and the corner. The build folder, the
/// workers, the ngspice command and the kit root are left to the machine that runs it.
fn regenerate_command(kit: &str, cells: &[String], corner: &str) -> String {
    let mut words = vec!["occornernoise".to_string()];
    if kit != DEFAULT_KIT {
        words.push(format!("--kit {kit}"));
    }
    words.extend(cells.iter().map(|cell| format!("--cell {cell}")));
    words.push(format!("--corner {corner}"));
    words.join(" ")
}

fn write_through_temporary(path: &Path, text: &str) -> Result<()> {
    let folder = path.parent().ok_or_else(|| Error(format!("{}: no folder", path.display())))?;
    at(folder, fs::create_dir_all(folder))?;
    let temporary = path.with_extension("tmp");
    at(&temporary, fs::write(&temporary, text))?;
    at(path, fs::rename(&temporary, path))?;
    Ok(())
}

fn characterise(cli: &Cli) -> Result<()> {
    let started = Instant::now();
    let label = run_label()?;

    // Check every option and input first, because a refused run must leave the earlier outputs alone
    for folder in ["lib", "noise", "report"] {
        prepare_folder(&cli.build.join(folder))?;
    }
    let kit = Kit::open(&cli.pdk_root, &cli.kit)?;
    let corners = selected_corners(&kit, cli)?;
    let session = Session::open(cli, kit, corners)?;
    let (index, mid_slew) = kit_index(&session.kit)?;

    // Clear this run's outputs before simulating
    let unverified = cli.build.join("unverified");
    let mut stale = corner_outputs(&cli.build, &session.corners);
    stale.extend(corner_outputs(&unverified, &session.corners));
    stale.extend(report_paths(cli));
    stale.extend(plots_in(&cli.build.join("report"))?);
    for path in remove_files(&stale)? {
        eprintln!("occornernoise: removed {} of an earlier run", path.display());
    }

    let runner = &session.runner;
    eprintln!(
        "occornernoise: {} cells at {} corners, {} ngspice workers ({})",
        session.cells.len(),
        session.corners.len(),
        cli.workers,
        runner.ngspice_version
    );

    // Characterise every corner; corners share the pool
    let jobs: Vec<(usize, usize)> = (0..session.corners.len()).flat_map(|c| (0..session.cells.len()).map(move |i| (c, i))).collect();
    let outcomes: Vec<Result<CellResult>> = runner.pool.install(|| {
        jobs.par_iter()
            .map(|&(c, i)| {
                let t0 = Instant::now();
                let corner = &session.corners[c];
                let description = &session.cells[i];
                let subckt = &session.netlists[i].0;
                let characteriser = Characteriser { description, subckt, header: &session.kit.header, corner, runner, mid_slew };
                let tables = characteriser.run(&index)?;
                eprintln!(
                    "occornernoise: {} at {}: {} x {} grid, {} points, {} rounds, {:.0} s",
                    description.name,
                    corner.name,
                    tables.slews.len(),
                    tables.loads.len(),
                    tables.points_simulated,
                    tables.rounds,
                    t0.elapsed().as_secs_f64()
                );
                let thresholds = threshold::characterise(description, subckt, corner, runner)?;
                for (pin, (vil, vih)) in &thresholds.pins {
                    eprintln!(
                        "occornernoise: {} at {}: {pin} VIL {:.1} mV, VIH {:.1} mV ({} sweeps in all)",
                        description.name,
                        corner.name,
                        vil * 1e3,
                        vih * 1e3,
                        thresholds.sweeps
                    );
                }
                let t1 = Instant::now();
                let immunity = immunity::characterise(description, subckt, corner, runner)?;
                eprintln!(
                    "occornernoise: {} at {}: immunity of {} held states in {} runs, {} decks, {:.0} s",
                    description.name,
                    corner.name,
                    immunity.tables.len(),
                    immunity.runs,
                    immunity.decks,
                    t1.elapsed().as_secs_f64()
                );
                Ok(CellResult { corner: c, cell: i, tables, thresholds, immunity, seconds: t0.elapsed().as_secs_f64() })
            })
            .collect()
    });
    let mut results = Vec::new();
    let mut errors = Vec::new();
    for (outcome, (c, i)) in outcomes.into_iter().zip(&jobs) {
        match outcome {
            Ok(r) => results.push(r),
            Err(e) => errors.push(format!("{} at {}: {e}", session.cells[*i].name, session.corners[*c].name)),
        }
    }
    if !errors.is_empty() {
        return Err(Error(errors.join("\n")));
    }

    // Write every library and noise table under build/unverified, verify what was written there,
    // and write the final files without the pins whose thresholds missed. An interrupted
    // verification then leaves nothing unverified in build/lib.
    let provenance_line = format!(
        "Regenerate with: {}. Run: {label}. Simulator: {}.",
        regenerate_command(&cli.kit, &cli.cells, "{corner}"),
        runner.ngspice_version
    );
    let nothing = Missed::default();
    let mut unverified_left_out = Vec::new();
    for c in 0..session.corners.len() {
        unverified_left_out.extend(write_corner(&unverified, &session, c, &results, &nothing, &provenance_line)?);
    }
    let verified = match session.verify_thresholds(&unverified) {
        Ok(v) => v,
        Err(e) => {
            remove_files(&corner_outputs(&unverified, &session.corners))?;
            return Err(Error(format!(
                "{e}\nthe libraries and noise tables of this run were removed, as their thresholds could not be verified"
            )));
        }
    };
    let immune = match session.verify_immunity(&unverified) {
        Ok(v) => v,
        Err(e) => {
            remove_files(&corner_outputs(&unverified, &session.corners))?;
            return Err(Error(format!(
                "{e}\nthe libraries and noise tables of this run were removed, as their immunity could not be verified"
            )));
        }
    };
    let checks: Vec<PinCheck> = verified.iter().flat_map(|v| v.checks.iter().cloned()).collect();
    let immunity_checks: Vec<immunity_verify::PinCheck> = immune.iter().flat_map(|v| v.checks.iter().cloned()).collect();
    let mut left_out: Vec<LeftOut> = Vec::new();
    for c in 0..session.corners.len() {
        let corner = &session.corners[c];
        let missed = Missed {
            thresholds: checks.iter().filter(|k| k.corner == corner.name && !k.passes()).map(|k| (k.cell.clone(), k.pin.clone())).collect(),
            immunity: immunity_verify::left_out_pins(&immunity_checks, &corner.name),
        };
        left_out.extend(write_corner(&cli.build, &session, c, &results, &missed, &provenance_line)?);
        for check in checks.iter().filter(|k| k.corner == corner.name && !k.passes()) {
            left_out.push(LeftOut {
                cell: check.cell.clone(),
                corner: check.corner.clone(),
                arc: format!("{} input_voltage", check.pin),
                reason: check.reason(),
            });
        }
        for check in immunity_checks.iter().filter(|k| k.corner == corner.name && !k.passes()) {
            // A pin whose Liberty immunity the writer left out for a timing miss has no Liberty
            // groups to verify, so the writer's reason comes first
            let arc = format!("{} noise_immunity", check.pin);
            let cause = unverified_left_out.iter().find(|l| l.cell == check.cell && l.corner == check.corner && l.arc == arc);
            let reason = match cause {
                Some(cause) => format!("{}; {}", cause.reason, check.reason()),
                None => check.reason(),
            };
            left_out.push(LeftOut { cell: check.cell.clone(), corner: check.corner.clone(), arc, reason });
        }
        eprintln!("occornernoise: wrote {} and {}", library_path(&cli.build, corner).display(), noise_path(&cli.build, corner).display());
    }
    remove_files(&corner_outputs(&unverified, &session.corners))?;
    for check in &checks {
        println!("{}", check_line(check));
    }
    for check in &immunity_checks {
        println!("{}", immunity_check_line(check));
    }

    // Report
    let timing_rows: Vec<CornerTiming> = results
        .iter()
        .map(|r| CornerTiming {
            corner: &session.corners[r.corner],
            cell: &session.cells[r.cell].name,
            tables: &r.tables,
            seconds: r.seconds,
        })
        .collect();
    let mut threshold_rows: Vec<CornerThresholds> = Vec::new();
    for r in &results {
        let (corner, cell) = (&session.corners[r.corner], &session.cells[r.cell].name);
        let v = verified
            .iter()
            .find(|v| &v.cell == cell && v.corner == corner.name)
            .ok_or_else(|| Error(format!("{cell} at {}: not verified", corner.name)))?;
        threshold_rows.push(CornerThresholds { corner, cell, thresholds: &r.thresholds, ramps: v.ramps, ramp_seconds: v.analysis_seconds });
    }
    let provenance = Provenance {
        run: label,
        ngspice: runner.ngspice_version.clone(),
        decks_run: runner.ran.load(Ordering::Relaxed),
        cache_hits: runner.hits.load(Ordering::Relaxed),
    };
    let corner_refs: Vec<&Corner> = session.corners.iter().collect();
    let mut immunity_rows = Vec::new();
    for r in &results {
        let (corner, cell) = (&session.corners[r.corner], &session.cells[r.cell].name);
        let v = immune
            .iter()
            .find(|v| &v.cell == cell && v.corner == corner.name)
            .ok_or_else(|| Error(format!("{cell} at {}: immunity not verified", corner.name)))?;
        immunity_rows.push(CornerImmunity {
            corner,
            cell,
            immunity: &r.immunity,
            check_runs: v.runs,
            check_decks: v.decks,
            check_seconds: v.analysis_seconds,
        });
    }
    let verdicts: Vec<ImmunityVerdict> = immunity_checks.iter().map(immunity_verdict).collect();

    // Read the written noise tables back for the worst corners and the plots
    let written = report::read_written(&cli.build.join("noise"), &corner_refs)?;
    let inputs = report::Inputs {
        corners: &corner_refs,
        card: &session.kit.card,
        timing: &timing_rows,
        thresholds: &threshold_rows,
        checks: &checks,
        immunity: &immunity_rows,
        immunity_checks: &immunity_checks,
        verdicts: &verdicts,
        written: &written,
        left_out: &left_out,
        provenance: &provenance,
    };
    let [report_path, misses_path] = report_paths(cli);
    let plots = report::plots(&cli.build.join("report"), &inputs)?;
    let text = report::write(&inputs, &plots)?;
    write_through_temporary(&report_path, &text)?;
    write_through_temporary(&misses_path, &report::misses_list(&left_out))?;
    for l in &left_out {
        eprintln!("occornernoise: left out {} at {}: {} ({})", l.cell, l.corner, l.arc, l.reason);
    }
    eprintln!(
        "occornernoise: done in {:.0} s, {} decks run, {} from the cache",
        started.elapsed().as_secs_f64(),
        provenance.decks_run,
        provenance.cache_hits
    );
    Ok(())
}

fn check_line(check: &PinCheck) -> String {
    let (written_vil, written_vih) =
        check.written.map_or(("none".to_string(), "none".to_string()), |(l, h)| (format!("{:.1}", l * 1e3), format!("{:.1}", h * 1e3)));
    let worst = check.worst().map_or("no figure compared".to_string(), |w| format!("worst error {:+.1} mV ({})", w.error() * 1e3, w.what));
    format!(
        "threshold check {} {} {}: VIL {written_vil} mV, VIH {written_vih} mV, {} figures, {worst}: {}",
        check.cell,
        check.corner,
        check.pin,
        check.compared.len(),
        if check.passes() { "pass".to_string() } else { format!("MISS: {}", check.reason()) }
    )
}

fn immunity_verdict(check: &immunity_verify::PinCheck) -> ImmunityVerdict {
    let summary = if check.passes() {
        let compared = check.brackets.len();
        match (compared, check.worst_measured()) {
            (0, _) => "no table to check".to_string(),
            (_, None) => format!("{compared} bracket runs as expected, no height measured"),
            (_, Some(worst)) => format!(
                "{compared} bracket runs as expected; {} heights measured, the largest error {:+.1} mV ({:+.0} % of its tolerance) in {} at {:.4} ns",
                check.measured.len(),
                worst.error() * 1e3,
                worst.share() * 100.0,
                worst.table,
                worst.width_ns
            ),
        }
    } else {
        check.reason()
    };
    ImmunityVerdict { cell: check.cell.clone(), corner: check.corner.clone(), pin: check.pin.clone(), passes: check.passes(), summary }
}

fn immunity_check_line(check: &immunity_verify::PinCheck) -> String {
    let verdict = immunity_verdict(check);
    format!(
        "immunity check {} {} {}: {}: {}",
        check.cell,
        check.corner,
        check.pin,
        if verdict.passes { "pass" } else { "MISS" },
        verdict.summary
    )
}

/// One pin's verdict as a verify command prints it
struct Verdict {
    line: String,
    /// Key of the pin in build/report/misses.txt
    key: String,
    passes: bool,
}

/// Verify what an earlier run wrote under --build, print every pin's verdict with the reason that
/// the run gave for each pin it left out, and fail on any miss
fn verify_written(cli: &Cli, what: &str, verify: impl FnOnce(&Session) -> Result<Vec<Verdict>>) -> Result<()> {
    prepare_folder(&cli.build)?;
    let [_, misses_path] = report_paths(cli);
    let misses = at(&misses_path, fs::read_to_string(&misses_path))?;
    let kit = Kit::open(&cli.pdk_root, &cli.kit)?;
    let corners = selected_corners(&kit, cli)?;
    let session = Session::open(cli, kit, corners)?;
    let verdicts = verify(&session)?;
    let mut failed = 0;
    for verdict in &verdicts {
        println!("{}", verdict.line);
        if !verdict.passes {
            failed += 1;
            if let Some(line) = misses.lines().find(|l| l.split_whitespace().next() == Some(verdict.key.as_str())) {
                println!("  left out by the run that wrote it: {}", line.trim_start_matches(&verdict.key).trim());
            }
        }
    }
    if failed > 0 {
        fail!("{what} verification failed for {failed} of {} pins", verdicts.len());
    }
    println!("{what} verification passed for {} pins", verdicts.len());
    Ok(())
}

fn verify_written_thresholds(cli: &Cli) -> Result<()> {
    verify_written(cli, "threshold", |session| {
        let checks = session.verify_thresholds(&cli.build)?.into_iter().flat_map(|v| v.checks);
        Ok(checks
            .map(|k| Verdict { line: check_line(&k), key: format!("{}/{}/{}/input_voltage", k.cell, k.corner, k.pin), passes: k.passes() })
            .collect())
    })
}

fn verify_written_immunity(cli: &Cli) -> Result<()> {
    verify_written(cli, "immunity", |session| {
        let checks = session.verify_immunity(&cli.build)?.into_iter().flat_map(|v| v.checks);
        Ok(checks
            .map(|k| Verdict {
                line: immunity_check_line(&k),
                key: format!("{}/{}/{}/noise_immunity", k.cell, k.corner, k.pin),
                passes: k.passes(),
            })
            .collect())
    })
}

fn print_corners(cli: &Cli) -> Result<()> {
    let kit = Kit::open(&cli.pdk_root, &cli.kit)?;
    for c in corner::load(&kit, corner::EMBEDDED, "corners.toml")? {
        println!("{} {} {:.3} V {} C{}", c.name, c.section, c.vdd, c.temperature, if c.extrapolated { " extrapolated" } else { "" });
    }
    Ok(())
}

fn print_first_stage(cli: &Cli) -> Result<()> {
    let kit = Kit::open(&cli.pdk_root, &cli.kit)?;
    for d in descriptions(cli)? {
        let (subckt, _, _) = kit.cell(&d.name)?;
        for pin in &d.inputs {
            println!("{} {pin}: {}", d.name, cell::first_stage_nodes(&subckt, pin, &d.power, &d.ground)?.join(" "));
        }
    }
    Ok(())
}

fn print_deck(cli: &Cli, slew: f64, load: f64) -> Result<()> {
    let kit = Kit::open(&cli.pdk_root, &cli.kit)?;
    let selected = selected_corners(&kit, cli)?;
    for d in descriptions(cli)? {
        let (subckt, _, _) = kit.cell(&d.name)?;
        for corner in &selected {
            for (deck, _) in timing::point_decks(&d, &subckt, corner, &kit.header, slew, load)? {
                print!("{}", deck.text);
            }
        }
    }
    Ok(())
}

fn print_threshold_deck(cli: &Cli, pin: &str, state: &str, held: Option<u8>, levels: &[String]) -> Result<()> {
    let held = match held {
        None => None,
        Some(0) => Some(false),
        Some(1) => Some(true),
        Some(other) => fail!("--held {other} is not 0 or 1"),
    };
    let levels: Vec<(String, bool)> = levels.iter().map(|l| cell::parse_level(l)).collect::<Result<_>>()?;
    let level_pins: Vec<String> = levels.iter().map(|(pin, _)| pin.clone()).collect();
    refuse_repeats("level", &level_pins)?;
    let kit = Kit::open(&cli.pdk_root, &cli.kit)?;
    let selected = selected_corners(&kit, cli)?;
    for d in descriptions(cli)? {
        let (subckt, _, _) = kit.cell(&d.name)?;
        let case = d.case_with(pin, state, held, &levels)?;
        let nodes = cell::first_stage_nodes(&subckt, pin, &d.power, &d.ground)?;
        for corner in &selected {
            let (deck, _) = threshold::sweep_deck(&d, &subckt, corner, &case, &nodes)?;
            print!("{}", deck.text);
        }
    }
    Ok(())
}

fn run(arguments: Arguments) -> Result<()> {
    let command = arguments.command.as_ref().unwrap_or(&Command::Characterise);
    let cli = Cli::settle(&arguments, command)?;
    match command {
        Command::Characterise => characterise(&cli),
        Command::Corners => print_corners(&cli),
        Command::FirstStage => print_first_stage(&cli),
        Command::Verify { what: VerifyWhat::Thresholds } => verify_written_thresholds(&cli),
        Command::Verify { what: VerifyWhat::Immunity } => verify_written_immunity(&cli),
        Command::Deck { slew, load } => print_deck(&cli, *slew, *load),
        Command::ThresholdDeck { pin, state, held, levels } => print_threshold_deck(&cli, pin, state, *held, levels),
        Command::TimingErrors { report } => occornernoise::timing_errors::write(report, &cli.build),
    }
}

fn main() {
    if let Err(e) = run(Arguments::parse()) {
        eprintln!("occornernoise: error: {e}");
        std::process::exit(1);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn regenerate_command_names_the_options_that_shape_the_files() {
        assert_eq!(regenerate_command(DEFAULT_KIT, &[], "nominal"), "occornernoise --corner nominal");
        assert_eq!(
            regenerate_command(DEFAULT_KIT, &["sg13g2_dfrbp_1".to_string()], "nominal"),
            "occornernoise --cell sg13g2_dfrbp_1 --corner nominal"
        );
        assert_eq!(
            regenerate_command("other-kit", &["sg13g2_dfrbp_1".to_string(), "sg13g2_dllr_1".to_string()], "slow"),
            "occornernoise --kit other-kit --cell sg13g2_dfrbp_1 --cell sg13g2_dllr_1 --corner slow"
        );
    }
}
