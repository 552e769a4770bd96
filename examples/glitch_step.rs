// Glitch step study
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::Instant;

use clap::Parser;

use occornernoise::cell::{Case, Description};
use occornernoise::corner::{self, Corner};
use occornernoise::error::{Error, Result, at};
use occornernoise::immunity::decks::{SEARCH_STEPS, StepSettings};
use occornernoise::immunity::{direction_name, quantise, search, width_text};
use occornernoise::kit::{self, Kit, Subckt};
use occornernoise::spice::pool::Runner;

const CELL: &str = "sg13g2_dfrbp_1";
const WORKERS: usize = 2;
const RESOLUTION_V: f64 = 1e-4;
const LIMIT_V: f64 = 2e-3;
const ABOVE_KNEE: f64 = 1.05;
const WIDE_NS: f64 = 2.0;
const HEADER: &str = "corner,pin,state,levels,direction,knee_ns,width_ns,chosen_v,reference_v,difference_mv,limit_mv,result";

#[derive(Parser)]
#[command(about = "Compares the immunity heights of sg13g2_dfrbp_1 under the search's glitch step settings and their reference")]
struct Arguments {
    /// Folder for the run cache and the ngspice run folders
    #[arg(long)]
    build: PathBuf,
    /// CSV file of the compared heights, rewritten after every corner
    #[arg(long)]
    csv: PathBuf,
    /// Corners in the order to run (default: every corner of corners.toml)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// ngspice to run, for example a wrapper that logs the CPU of each process to $OCCN_CPU_LOG
    #[arg(long, default_value = "ngspice")]
    ngspice: PathBuf,
    /// Kit root (default: $PDK_ROOT)
    #[arg(long)]
    pdk_root: Option<PathBuf>,
    /// Maximum step as a share of the glitch width, in place of the search's own
    #[arg(long)]
    share: Option<f64>,
}

/// Settings under study: the search's own, or with the share of `--share`
static CHOSEN: std::sync::OnceLock<StepSettings> = std::sync::OnceLock::new();

fn chosen() -> StepSettings {
    *CHOSEN.get().unwrap_or(&SEARCH_STEPS)
}

/// Bisection of one width with both settings, or why it has no height
enum Heights {
    Both { chosen: (f64, f64), reference: (f64, f64) },
    Failed(String),
}

struct Row {
    corner: String,
    case: Case,
    knee_ns: Option<f64>,
    width_ns: Option<f64>,
    heights: Heights,
    vdd: f64,
}

impl Row {
    /// Difference of the highest heights that held, chosen less reference
    fn difference(&self) -> Option<f64> {
        match self.heights {
            Heights::Both { chosen, reference } => Some(chosen.0 - reference.0),
            Heights::Failed(_) => None,
        }
    }

    /// A bisection whose every run held never found the flip, so its height is not a threshold
    fn flipped(&self) -> bool {
        match self.heights {
            Heights::Both { chosen, reference } => chosen.1 < self.vdd && reference.1 < self.vdd,
            Heights::Failed(_) => false,
        }
    }

    fn result(&self) -> &'static str {
        match (&self.heights, self.difference()) {
            (Heights::Failed(_), _) => "run_failed",
            _ if !self.flipped() => "no_flip",
            (_, Some(d)) if d.abs() <= LIMIT_V => "pass",
            _ => "fail",
        }
    }

    fn passed(&self) -> bool {
        self.result() == "pass"
    }

    fn line(&self) -> String {
        let or_blank = |value: Option<f64>, digits: usize| value.map_or(String::new(), |v| format!("{:.*}", digits, v + 0.0));
        let (chosen, reference) = match self.heights {
            Heights::Both { chosen, reference } => (Some(chosen.0), Some(reference.0)),
            Heights::Failed(_) => (None, None),
        };
        format!(
            "{},{},{},{},{},{},{},{},{},{},{:.1},{}",
            self.corner,
            self.case.pin,
            self.case.state,
            self.case.levels_text(),
            direction_name(self.case.held()),
            self.knee_ns.map_or(String::new(), width_text),
            self.width_ns.map_or(String::new(), width_text),
            or_blank(chosen, 5),
            or_blank(reference, 5),
            or_blank(self.difference().map(|d| d * 1e3), 2),
            LIMIT_V * 1e3,
            self.result()
        )
    }

    fn show(&self) {
        let width = self.width_ns.map_or("-".to_string(), |w| format!("{} ns", width_text(w)));
        let text = match (&self.heights, self.difference()) {
            (Heights::Failed(reason), _) => format!("failed: {reason}"),
            (Heights::Both { chosen, reference }, Some(d)) => format!(
                "chosen {:.2} mV, reference {:.2} mV, difference {:+.2} mV, {}",
                chosen.0 * 1e3,
                reference.0 * 1e3,
                d * 1e3,
                self.result()
            ),
            _ => unreachable!("heights without a difference"),
        };
        println!("glitch step: {} {} {}: {width}: {text}", self.corner, self.case.pin, self.case.state);
    }
}

/// CPU time (s) of this process or of its waited children
fn cpu_seconds(who: libc::c_int) -> f64 {
    // SAFETY: getrusage only writes the struct it is given, which is plain data.
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(who, &mut usage) } != 0 {
        return f64::NAN;
    }
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

/// Lines of the wrapper's CPU log, each `user system | title`
fn cpu_log_lines(path: &Path) -> Result<Vec<String>> {
    if !path.exists() {
        return Ok(Vec::new());
    }
    Ok(at(path, fs::read_to_string(path))?.lines().map(str::to_string).collect())
}

/// CPU (s) and process count of the logged decks at this corner with these settings
fn logged_cpu(lines: &[String], corner: &str, steps: &StepSettings) -> Result<(f64, usize)> {
    let mut total = (0.0, 0);
    for line in lines {
        let (times, title) = line.split_once(" | ").ok_or_else(|| Error(format!("CPU log line `{line}` has no title")))?;
        if !title.contains(&format!(" immunity at {corner}: ")) || !title.ends_with(&steps.text()) {
            continue;
        }
        let seconds: Vec<f64> = times
            .split_whitespace()
            .map(|t| t.parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .map_err(|e| Error(format!("CPU log line `{line}`: {e}")))?;
        total.0 += seconds.iter().sum::<f64>();
        total.1 += 1;
    }
    Ok(total)
}

/// Counters at the start of a phase
struct Phase {
    wall: Instant,
    child_cpu: f64,
    ran: usize,
    hits: usize,
    logged: usize,
}

impl Phase {
    fn start(runner: &Runner, cpu_log: Option<&Path>) -> Result<Phase> {
        Ok(Phase {
            wall: Instant::now(),
            child_cpu: cpu_seconds(libc::RUSAGE_CHILDREN),
            ran: runner.ran.load(Ordering::Relaxed),
            hits: runner.hits.load(Ordering::Relaxed),
            logged: cpu_log.map_or(Ok(0), |p| cpu_log_lines(p).map(|l| l.len()))?,
        })
    }

    fn report(&self, name: &str, corner: &str, runner: &Runner, cpu_log: Option<&Path>) -> Result<()> {
        println!(
            "glitch step: {corner} {name}: wall {:.0} s, ngspice CPU {:.0} s, {} ngspice processes, {} runs from the cache",
            self.wall.elapsed().as_secs_f64(),
            cpu_seconds(libc::RUSAGE_CHILDREN) - self.child_cpu,
            runner.ran.load(Ordering::Relaxed) - self.ran,
            runner.hits.load(Ordering::Relaxed) - self.hits
        );
        if let Some(path) = cpu_log {
            let lines = cpu_log_lines(path)?;
            let new = &lines[self.logged.min(lines.len())..];
            for (label, steps) in [("chosen", chosen()), ("reference", chosen().reference())] {
                let (seconds, processes) = logged_cpu(new, corner, &steps)?;
                if processes > 0 {
                    println!("glitch step: {corner} {name}: {label} settings, logged CPU {seconds:.1} s in {processes} ngspice processes");
                }
            }
        }
        Ok(())
    }
}

/// Knee of every case at one corner, the cases searched side by side
fn knees(description: &Description, subckt: &Subckt, corner: &Corner, runner: &Runner) -> Result<Vec<(Case, Result<Option<f64>>)>> {
    let mut cases = Vec::new();
    for pin in &description.inputs {
        cases.extend(description.immunity_cases(pin)?);
    }
    Ok(std::thread::scope(|scope| {
        let searches: Vec<_> =
            cases.iter().map(|case| scope.spawn(move || search::knee(description, subckt, corner, runner, case, &chosen()))).collect();
        cases
            .iter()
            .cloned()
            .zip(searches)
            .map(|(case, handle)| (case, handle.join().unwrap_or_else(|_| Err(Error("the knee search panicked".into())))))
            .collect()
    }))
}

/// Knee search and both bisections of one corner
fn study_corner(description: &Description, subckt: &Subckt, corner: &Corner, runner: &Runner, cpu_log: Option<&Path>) -> Result<Vec<Row>> {
    let vdd = corner.vdd;
    let mut rows = Vec::new();

    // Find the knee of every case
    let phase = Phase::start(runner, cpu_log)?;
    let mut targets: Vec<(Case, f64)> = Vec::new();
    let mut knee_of: Vec<f64> = Vec::new();
    for (case, knee) in knees(description, subckt, corner, runner)? {
        match knee {
            Ok(Some(knee)) => {
                println!("glitch step: {} {} {}: knee {} ns", corner.name, case.pin, case.state, width_text(knee));
                let near = quantise(ABOVE_KNEE * knee);
                let widths = if near < WIDE_NS { vec![near, WIDE_NS] } else { vec![WIDE_NS] };
                for width in widths {
                    targets.push((case.clone(), width));
                    knee_of.push(knee);
                }
            }
            Ok(None) => println!("glitch step: {} {} {}: never flips at full height, left out", corner.name, case.pin, case.state),
            Err(e) => {
                let row = Row {
                    corner: corner.name.clone(),
                    case,
                    knee_ns: None,
                    width_ns: None,
                    heights: Heights::Failed(format!("knee search: {e}")),
                    vdd,
                };
                row.show();
                rows.push(row);
            }
        }
    }
    phase.report("knee search", &corner.name, runner, cpu_log)?;
    if targets.is_empty() {
        return Ok(rows);
    }

    // Bisect every target with both settings side by side
    println!("glitch step: {}: bisecting {} widths with both settings to {} mV", corner.name, targets.len(), RESOLUTION_V * 1e3);
    let phase = Phase::start(runner, cpu_log)?;
    let (settings, reference) = (chosen(), chosen().reference());
    let (chosen, finer) = std::thread::scope(|scope| {
        let targets = &targets;
        let chosen = scope.spawn(move || search::bisect(description, subckt, corner, runner, targets, &settings, RESOLUTION_V));
        let finer = scope.spawn(move || search::bisect(description, subckt, corner, runner, targets, &reference, RESOLUTION_V));
        let join = |h: std::thread::ScopedJoinHandle<'_, Result<Vec<(f64, f64)>>>| {
            h.join().unwrap_or_else(|_| Err(Error("the bisection panicked".into())))
        };
        (join(chosen), join(finer))
    });
    phase.report("bisection", &corner.name, runner, cpu_log)?;

    for (index, ((case, width), knee)) in targets.into_iter().zip(knee_of).enumerate() {
        let heights = match (&chosen, &finer) {
            (Ok(c), Ok(r)) => Heights::Both { chosen: c[index], reference: r[index] },
            (Err(e), _) => Heights::Failed(format!("chosen settings: {e}")),
            (_, Err(e)) => Heights::Failed(format!("reference settings: {e}")),
        };
        let row = Row { corner: corner.name.clone(), case, knee_ns: Some(knee), width_ns: Some(width), heights, vdd };
        row.show();
        rows.push(row);
    }
    Ok(rows)
}

fn summarise(corner: &str, rows: &[Row]) {
    let own: Vec<&Row> = rows.iter().filter(|r| r.corner == corner).collect();
    let worst = own.iter().filter(|r| r.difference().is_some()).max_by(|a, b| {
        let size = |r: &Row| r.difference().unwrap_or(0.0).abs();
        size(a).total_cmp(&size(b))
    });
    if let Some(row) = worst {
        println!(
            "glitch step: {corner}: worst difference {:+.2} mV, {} {} at {} ns",
            row.difference().unwrap_or(f64::NAN) * 1e3,
            row.case.pin,
            row.case.state,
            row.width_ns.map_or("-".to_string(), width_text)
        );
    }
    let narrowest = own.iter().filter_map(|r| r.knee_ns.map(|k| (k, *r))).min_by(|a, b| a.0.total_cmp(&b.0));
    if let Some((knee, row)) = narrowest {
        println!("glitch step: {corner}: narrowest knee {} ns, {} {}", width_text(knee), row.case.pin, row.case.state);
    }
    let passed = own.iter().filter(|r| r.passed()).count();
    println!("glitch step: {corner}: {passed} of {} rows within {} mV", own.len(), LIMIT_V * 1e3);
}

fn write_csv(path: &Path, rows: &[Row]) -> Result<()> {
    let mut text = String::from(HEADER);
    text.push('\n');
    for row in rows {
        text.push_str(&row.line());
        text.push('\n');
    }
    at(path, fs::write(path, text))
}

fn run(arguments: &Arguments) -> Result<bool> {
    let pdk_root = match &arguments.pdk_root {
        Some(path) => path.clone(),
        None => PathBuf::from(std::env::var_os("PDK_ROOT").ok_or_else(|| Error("PDK_ROOT is not set and --pdk-root is not given".into()))?),
    };
    let pdk_root = at(&pdk_root, std::path::absolute(&pdk_root))?;

    // Open the kit, cell, corners and ngspice pool
    let kit = Kit::open(&pdk_root, "ihp-sg13g2")?;
    let description = Description::embedded(CELL)?;
    let (subckt, _, _) = kit.cell(CELL)?;
    description.check_against(&subckt)?;
    let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml")?;
    let selected = corner::select(&corners, &arguments.corners)?;
    let models_hash = kit::content_hash(&kit.paths.models_dir)?;
    let resolved = occornernoise::spice::pool::resolve(&arguments.ngspice)?;
    let ngspice = at(&resolved, std::path::absolute(&resolved))?;
    let build = at(&arguments.build, std::path::absolute(&arguments.build))?;
    let runner = Runner::new(&ngspice, &pdk_root, &kit.paths.spiceinit, models_hash, &build, WORKERS)?;
    let cpu_log = std::env::var_os("OCCN_CPU_LOG").map(PathBuf::from);
    println!("glitch step: {}, {WORKERS} workers, ngspice {}, build folder {}", runner.ngspice_version, ngspice.display(), build.display());
    if let Some(share) = arguments.share {
        let settings = StepSettings { share, ..SEARCH_STEPS };
        settings.check()?;
        CHOSEN.set(settings).map_err(|_| Error("step settings set twice".into()))?;
    }
    println!("glitch step: chosen settings: {}", chosen().text());
    println!("glitch step: reference settings: {}", chosen().reference().text());
    println!(
        "glitch step: bisection to {} mV at {ABOVE_KNEE} times the knee and at {WIDE_NS} ns, limit {} mV",
        RESOLUTION_V * 1e3,
        LIMIT_V * 1e3
    );
    match &cpu_log {
        Some(path) => println!("glitch step: CPU of each ngspice process read from {}", path.display()),
        None => println!("glitch step: OCCN_CPU_LOG is not set, so the CPU is not split by settings"),
    }

    let started = Instant::now();
    let own_cpu = cpu_seconds(libc::RUSAGE_SELF);
    let mut rows: Vec<Row> = Vec::new();
    let mut failed = Vec::new();
    for corner in selected {
        println!("glitch step: {} ({}, {} V, {} C)", corner.name, corner.section, corner.vdd, corner.temperature);
        match study_corner(&description, &subckt, corner, &runner, cpu_log.as_deref()) {
            Ok(found) => {
                rows.extend(found);
                write_csv(&arguments.csv, &rows)?;
                summarise(&corner.name, &rows);
            }
            Err(e) => {
                eprintln!("glitch step: {} failed: {e}", corner.name);
                failed.push(corner.name.clone());
            }
        }
    }

    // Summarise every corner
    let worst = rows.iter().filter(|r| r.difference().is_some()).max_by(|a, b| {
        let size = |r: &Row| r.difference().unwrap_or(0.0).abs();
        size(a).total_cmp(&size(b))
    });
    if let Some(row) = worst {
        println!(
            "glitch step: worst difference {:+.2} mV, {} {} {} at {} ns",
            row.difference().unwrap_or(f64::NAN) * 1e3,
            row.corner,
            row.case.pin,
            row.case.state,
            row.width_ns.map_or("-".to_string(), width_text)
        );
    }
    if let Some(path) = &cpu_log {
        let lines = cpu_log_lines(path)?;
        for (label, steps) in [("chosen", chosen()), ("reference", chosen().reference())] {
            let mut total = (0.0, 0);
            for corner in &corners {
                let (seconds, processes) = logged_cpu(&lines, &corner.name, &steps)?;
                total = (total.0 + seconds, total.1 + processes);
            }
            println!("glitch step: {label} settings, every phase: logged CPU {:.1} s in {} ngspice processes", total.0, total.1);
        }
    }
    let missed: Vec<&Row> = rows.iter().filter(|r| !r.passed()).collect();
    println!(
        "glitch step: {} of {} rows within {} mV, wall {:.0} s, ngspice CPU {:.0} s, own CPU {:.1} s",
        rows.len() - missed.len(),
        rows.len(),
        LIMIT_V * 1e3,
        started.elapsed().as_secs_f64(),
        cpu_seconds(libc::RUSAGE_CHILDREN),
        cpu_seconds(libc::RUSAGE_SELF) - own_cpu
    );
    for row in &missed {
        eprintln!("glitch step: {}", row.line());
    }
    if !failed.is_empty() {
        eprintln!("glitch step: failed at {}", failed.join(", "));
    }
    Ok(failed.is_empty() && missed.is_empty())
}

fn main() {
    let arguments = Arguments::parse();
    match run(&arguments) {
        Ok(true) => {}
        Ok(false) => std::process::exit(1),
        Err(e) => {
            eprintln!("glitch step: {e}");
            std::process::exit(1);
        }
    }
}
