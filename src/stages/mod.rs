// Stages of a run
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::{Instant, SystemTime, UNIX_EPOCH};

use rayon::prelude::*;

use crate::cell::{self, Description};
use crate::corner::{self, Corner};
use crate::error::{Error, Result, at};
use crate::fail;
use crate::immunity::verify::VerifiedImmunity;
use crate::immunity::{self, Immunity};
use crate::kit::{Kit, Subckt};
use crate::liberty::{LeftOut, PinImmunity};
use crate::report::{self, CornerImmunity, CornerThresholds, CornerTiming, ImmunityVerdict, Provenance};
use crate::sample::{self, Sample};
use crate::spice::pool::Runner;
use crate::threshold::verify::{self, PinCheck, Verified};
use crate::threshold::{self, Thresholds};
use crate::timing::{self, Characteriser, Tables};

mod outputs;
mod verdicts;

pub use outputs::*;
pub use verdicts::*;

pub const DEFAULT_KIT: &str = "ihp-sg13g2";

/// Sample file of the full run, in the project folder
pub const SAMPLE_FILE: &str = "signoff/ci-sample.toml";

/// Settled options of one run, with the defaults applied
#[derive(Clone)]
pub struct Options {
    pub pdk_root: PathBuf,
    pub kit: String,
    pub build: PathBuf,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub workers: usize,
    pub ngspice: PathBuf,
    /// CI sample file, whose run writes under `<build>/sample`
    pub sample: Option<PathBuf>,
}

impl Options {
    /// Folder of the libraries, noise tables and report of this run. The cache and the run
    /// folders stay in the build folder, so that a sample and a full run share them.
    pub fn output(&self) -> PathBuf {
        if self.sample.is_some() { self.build.join("sample") } else { self.build.clone() }
    }
}

pub fn descriptions(options: &Options) -> Result<Vec<Description>> {
    let names: Vec<String> =
        if options.cells.is_empty() { cell::EMBEDDED.iter().map(|(n, _)| n.to_string()).collect() } else { options.cells.clone() };
    names.iter().map(|n| Description::embedded(n)).collect()
}

pub fn selected_corners(kit: &Kit, options: &Options) -> Result<Vec<Corner>> {
    let corners = corner::load(kit, corner::EMBEDDED, "corners.toml")?;
    Ok(corner::select(&corners, &options.corners)?.into_iter().cloned().collect())
}

/// The ngspice command as an absolute path, because each deck runs in its own folder
fn find_ngspice(name: &Path) -> Result<PathBuf> {
    let found = crate::spice::pool::resolve(name)?;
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

/// Starting index of one cell from the kit's Liberty text, and its middle slew, at which
/// capacitance is measured
fn kit_index(text: &str, source: &str, cell: &str) -> Result<(timing::Index, f64)> {
    let index = timing::read_cell_index(text, cell, timing::KIT_TEMPLATE, source)?;
    let mid_slew = index.slews[index.slews.len() / 2];
    Ok((index, mid_slew))
}

/// Kit, corners, cells and the ngspice pool of one run
pub struct Session {
    pub kit: Kit,
    pub corners: Vec<Corner>,
    pub cells: Vec<Description>,
    /// Kit netlist and area of each cell
    pub netlists: Vec<(Subckt, f64)>,
    pub runner: Runner,
    /// CI sample of the run, if it runs one
    pub sample: Option<Sample>,
}

impl Session {
    fn open(options: &Options, kit: Kit, corners: Vec<Corner>) -> Result<Session> {
        let root = options.pdk_root.clone();
        let cells = descriptions(options)?;

        // Confirm every cell against the kit
        let mut netlists = Vec::new();
        for d in &cells {
            let (subckt, area, _) = kit.cell(&d.name)?;
            d.check_against(&subckt)?;
            netlists.push((subckt, area));
        }

        // Read the sample against every embedded cell and every corner of the kit
        let sample = match &options.sample {
            None => None,
            Some(path) => {
                let text = at(path, fs::read_to_string(path))?;
                let embedded: Vec<Description> = cell::EMBEDDED.iter().map(|(n, _)| Description::embedded(n)).collect::<Result<_>>()?;
                let names: Vec<String> = corner::load(&kit, corner::EMBEDDED, "corners.toml")?.into_iter().map(|c| c.name).collect();
                Some(sample::parse(&text, &path.display().to_string(), &embedded, &names)?)
            }
        };

        let models_hash = crate::kit::content_hash(&kit.paths.models_dir)?;
        let ngspice = find_ngspice(&options.ngspice)?;
        let runner = Runner::new(&ngspice, &root, &kit.paths.spiceinit, models_hash, &options.build, options.workers)?;
        Ok(Session { kit, corners, cells, netlists, runner, sample })
    }

    /// A cell's description as the run takes it at a corner: whole, or narrowed to its sample
    pub fn description(&self, cell: usize, corner: &Corner) -> Description {
        let description = &self.cells[cell];
        match self.sample.as_ref().and_then(|s| s.cells.get(&description.name)) {
            Some(sampled) => sampled.apply(description, &corner.name),
            None => description.clone(),
        }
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
            immunity::verify::verify(
                &self.description(i, corner),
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

/// Simulated results of one cell at one corner
pub struct CellResult {
    pub corner: usize,
    pub cell: usize,
    pub tables: Tables,
    pub thresholds: Thresholds,
    pub immunity: Immunity,
    pub seconds: f64,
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
pub struct Missed {
    pub thresholds: BTreeSet<(String, String)>,
    pub immunity: BTreeSet<(String, String)>,
}

pub fn characterise(options: &Options) -> Result<()> {
    characterise_before(options, None)
}

/// Characterise, and clear the outputs of the run `next` too before simulating, so that a run of
/// several stages that fails in its first leaves no output of the later ones that looks current
pub fn characterise_before(options: &Options, next: Option<&Options>) -> Result<()> {
    let started = Instant::now();
    let label = run_label()?;

    // Check every option and input first, because a refused run must leave the earlier outputs alone
    for run in std::iter::once(options).chain(next) {
        for folder in ["lib", "noise", "report"] {
            prepare_folder(&run.output().join(folder))?;
        }
    }
    let kit = Kit::open(&options.pdk_root, &options.kit)?;
    let corners = selected_corners(&kit, options)?;
    let session = Session::open(options, kit, corners)?;

    // Read each cell's starting index from the kit
    let liberty = &session.kit.paths.typical_liberty;
    let text = at(liberty, fs::read_to_string(liberty))?;
    let source = liberty.display().to_string();
    let indexes = session.cells.iter().map(|d| kit_index(&text, &source, &d.name)).collect::<Result<Vec<_>>>()?;

    // Clear this run's outputs before simulating
    let mut stale = Vec::new();
    for run in std::iter::once(options).chain(next) {
        let unverified = run.output().join("unverified");
        stale.extend(corner_outputs(&run.output(), &session.corners));
        stale.extend(corner_outputs(&unverified, &session.corners));
        stale.extend(report_paths(run));
        stale.extend(plots_in(&run.output().join("report"))?);
    }
    for path in remove_files(&stale)? {
        eprintln!("occornernoise: removed {} of an earlier run", path.display());
    }

    let runner = &session.runner;
    eprintln!(
        "occornernoise: {} cells at {} corners, {} ngspice workers ({})",
        session.cells.len(),
        session.corners.len(),
        options.workers,
        runner.ngspice_version
    );

    // Simulate, verify what was written, and report
    let results = session.simulate(&indexes)?;
    let sample_note = match &options.sample {
        Some(path) => format!(" This library holds the CI sample of {}.", path.display()),
        None => String::new(),
    };
    let provenance_line = format!(
        "Regenerate with: {}. Run: {label}. Simulator: {}.{sample_note}",
        regenerate_command(&options.kit, &options.cells, "{corner}", options.sample.as_deref()),
        runner.ngspice_version
    );
    let verification = write_verified(options, &session, &results, &provenance_line)?;
    let provenance = write_report(options, &session, &results, &verification, label)?;
    for l in &verification.left_out {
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

impl Session {
    /// Characterise every cell at every corner from its own starting index; corners share the pool
    fn simulate(&self, indexes: &[(timing::Index, f64)]) -> Result<Vec<CellResult>> {
        let jobs: Vec<(usize, usize)> = (0..self.corners.len()).flat_map(|c| (0..self.cells.len()).map(move |i| (c, i))).collect();
        let outcomes: Vec<Result<CellResult>> =
            self.runner.pool.install(|| jobs.par_iter().map(|&(c, i)| self.characterise_cell(c, i, &indexes[i].0, indexes[i].1)).collect());
        let mut results = Vec::new();
        let mut errors = Vec::new();
        for (outcome, (c, i)) in outcomes.into_iter().zip(&jobs) {
            match outcome {
                Ok(r) => results.push(r),
                Err(e) => errors.push(format!("{} at {}: {e}", self.cells[*i].name, self.corners[*c].name)),
            }
        }
        if !errors.is_empty() {
            return Err(Error(errors.join("\n")));
        }
        Ok(results)
    }

    /// Timing, thresholds and immunity of one cell at one corner
    fn characterise_cell(&self, c: usize, i: usize, index: &timing::Index, mid_slew: f64) -> Result<CellResult> {
        let t0 = Instant::now();
        let corner = &self.corners[c];
        let description = &self.description(i, corner);
        let subckt = &self.netlists[i].0;
        let runner = &self.runner;
        let characteriser = Characteriser { description, subckt, header: &self.kit.header, corner, runner, mid_slew };

        // Timing tables and pin capacitances
        let tables = characteriser.run(index)?;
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

        // Unity-slope thresholds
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

        // Immunity tables
        let t1 = Instant::now();
        let immunity = immunity::search::characterise(description, subckt, corner, runner)?;
        eprintln!(
            "occornernoise: {} at {}: immunity of {} held states in {} runs, {} loop decks, {:.0} s",
            description.name,
            corner.name,
            immunity.tables.len(),
            immunity.runs,
            immunity.decks,
            t1.elapsed().as_secs_f64()
        );
        for failure in &immunity.failures {
            eprintln!(
                "occornernoise: {} at {}: the immunity search of {} failed: {}",
                description.name, corner.name, failure.case, failure.reason
            );
        }
        Ok(CellResult { corner: c, cell: i, tables, thresholds, immunity, seconds: t0.elapsed().as_secs_f64() })
    }
}

/// Checks of one run and what they left out of the written files
struct Verification {
    verified: Vec<Verified>,
    immune: Vec<VerifiedImmunity>,
    checks: Vec<PinCheck>,
    immunity_checks: Vec<immunity::verify::PinCheck>,
    left_out: Vec<LeftOut>,
}

fn write_verified(options: &Options, session: &Session, results: &[CellResult], provenance_line: &str) -> Result<Verification> {
    // Write every library and noise table under build/unverified, verify what was written there,
    // and write the final files without the pins whose thresholds missed. An interrupted
    // verification then leaves nothing unverified in build/lib.
    let unverified = options.output().join("unverified");
    let nothing = Missed::default();
    let mut unverified_left_out = Vec::new();
    for c in 0..session.corners.len() {
        unverified_left_out.extend(write_corner(&unverified, session, c, results, &nothing, provenance_line)?);
    }
    unverified_left_out.extend(search_failures(session, results));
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
    let immunity_checks: Vec<immunity::verify::PinCheck> = immune.iter().flat_map(|v| v.checks.iter().cloned()).collect();
    let mut left_out: Vec<LeftOut> = Vec::new();
    for c in 0..session.corners.len() {
        let corner = &session.corners[c];
        let missed = Missed {
            thresholds: checks.iter().filter(|k| k.corner == corner.name && !k.passes()).map(|k| (k.cell.clone(), k.pin.clone())).collect(),
            immunity: immunity::verify::left_out_pins(&immunity_checks, &corner.name),
        };
        left_out.extend(write_corner(&options.output(), session, c, results, &missed, provenance_line)?);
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
        eprintln!(
            "occornernoise: wrote {} and {}",
            library_path(&options.output(), corner).display(),
            noise_path(&options.output(), corner).display()
        );
    }
    remove_files(&corner_outputs(&unverified, &session.corners))?;
    for check in &checks {
        println!("{}", check_line(check));
    }
    for check in &immunity_checks {
        println!("{}", immunity_check_line(check));
    }
    Ok(Verification { verified, immune, checks, immunity_checks, left_out })
}

/// Pins whose immunity search failed in one of its cases, with the failure of each case. Their
/// tables are not written, so the verification finds the pin without them and lists it with
/// this reason first.
fn search_failures(session: &Session, results: &[CellResult]) -> Vec<LeftOut> {
    let mut pins: BTreeMap<(usize, String, String), Vec<String>> = BTreeMap::new();
    for r in results {
        for failure in &r.immunity.failures {
            let key = (r.corner, session.cells[r.cell].name.clone(), failure.pin.clone());
            pins.entry(key).or_default().push(format!("the search of {} failed: {}", failure.case, failure.reason));
        }
    }
    pins.into_iter()
        .map(|((c, cell, pin), reasons)| LeftOut {
            cell,
            corner: session.corners[c].name.clone(),
            arc: format!("{pin} noise_immunity"),
            reason: reasons.join("; "),
        })
        .collect()
}

/// Write the report and the list of misses, and return the run's provenance
fn write_report(
    options: &Options,
    session: &Session,
    results: &[CellResult],
    verification: &Verification,
    label: String,
) -> Result<Provenance> {
    let Verification { verified, immune, checks, immunity_checks, left_out } = verification;
    let runner = &session.runner;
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
    for r in results {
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
    for r in results {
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
    let written = report::read_written(&options.output().join("noise"), &corner_refs)?;
    // Pins at which the sample ran only some of the immunity cases
    let mut sampled_in_part = BTreeSet::new();
    for r in results {
        let corner = &session.corners[r.corner];
        let description = session.description(r.cell, corner);
        for pin in &description.inputs {
            if !description.immunity_complete(pin)? {
                sampled_in_part.insert((description.name.clone(), corner.name.clone(), pin.clone()));
            }
        }
    }

    let inputs = report::Inputs {
        corners: &corner_refs,
        card: &session.kit.card,
        timing: &timing_rows,
        thresholds: &threshold_rows,
        checks,
        immunity: &immunity_rows,
        immunity_checks,
        verdicts: &verdicts,
        written: &written,
        left_out,
        provenance: &provenance,
        sampled_in_part: &sampled_in_part,
    };
    let [report_path, misses_path] = report_paths(options);
    let plots = report::plots(&options.output().join("report"), &inputs)?;
    let text = report::write(&inputs, &plots)?;
    write_through_temporary(&report_path, &text)?;
    write_through_temporary(&misses_path, &report::misses_list(left_out))?;
    Ok(provenance)
}
