// Measured error of the immunity tables
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::Instant;

use clap::Parser;

use occornernoise::cell::{Case, Description};
use occornernoise::corner::{self, Corner};
use occornernoise::error::{Error, Result, at};
use occornernoise::fail;
use occornernoise::immunity::verify::{self as immunity_verify, Glitch, Kind, Simulator};
use occornernoise::immunity::{self, Outcome, Table};
use occornernoise::kit::{self, Kit, Subckt};
use occornernoise::liberty;
use occornernoise::spice::pool::Runner;

const CELL: &str = "sg13g2_dfrbp_1";
const WORKERS: usize = 2;
const HEADER: &str = "corner,pin,state,levels,direction,check,width_ns,model_v,supply,bisected_v,error_mv,tolerance_mv,share";

#[derive(Parser)]
#[command(about = "Bisects the height at every check width of the written immunity tables and writes the model's error")]
struct Arguments {
    /// Folder that holds lib/ and noise/ of the run under study
    #[arg(long)]
    input: PathBuf,
    /// Folder for the run cache and the ngspice run folders
    #[arg(long)]
    build: PathBuf,
    /// CSV file of the measured points, rewritten after every corner
    #[arg(long)]
    csv: PathBuf,
    /// Corners in the order to run (default: every corner of corners.toml)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Kit root (default: $PDK_ROOT)
    #[arg(long)]
    pdk_root: Option<PathBuf>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Check {
    Interval,
    PastKnee,
    ShortOfKnee,
}

impl Check {
    fn name(self) -> &'static str {
        match self {
            Check::Interval => "interval",
            Check::PastKnee => "past_knee",
            Check::ShortOfKnee => "short_of_knee",
        }
    }
}

/// One check width of one table and its bisection, from 0 (taken as held) to the supply
struct Point<'a> {
    table: &'a Table,
    case: Case,
    check: Check,
    width_ns: f64,
    model_v: f64,
    supply: Option<Outcome>,
    held: f64,
    flipped: f64,
    runs: usize,
}

impl Point<'_> {
    fn open(&self) -> bool {
        match (self.check, self.supply) {
            (_, None) => true,
            (Check::Interval, Some(Outcome::Flipped)) => {
                self.flipped - self.held > immunity::RESOLUTION_V && self.runs < immunity::MAX_ROUNDS
            }
            _ => false,
        }
    }

    fn next_height(&self, vdd: f64) -> f64 {
        if self.supply.is_none() { vdd } else { (self.held + self.flipped) / 2.0 }
    }

    /// Highest height that held, for an interval check
    fn bisected(&self, vdd: f64) -> Option<f64> {
        match (self.check, self.supply) {
            (Check::Interval, Some(Outcome::Held)) => Some(vdd),
            (Check::Interval, Some(Outcome::Flipped)) => Some(self.held),
            _ => None,
        }
    }

    fn expected(&self) -> bool {
        match self.check {
            Check::Interval => true,
            Check::PastKnee => self.supply == Some(Outcome::Flipped),
            Check::ShortOfKnee => self.supply == Some(Outcome::Held),
        }
    }
}

/// One measured row of the CSV, with its signed error over the tolerance
struct Row {
    corner: String,
    pin: String,
    state: String,
    levels: String,
    direction: String,
    check: Check,
    width_ns: f64,
    model_v: f64,
    supply: Outcome,
    bisected_v: Option<f64>,
    expected: bool,
}

impl Row {
    fn error(&self) -> Option<f64> {
        self.bisected_v.map(|b| self.model_v - b)
    }

    fn tolerance(&self) -> f64 {
        immunity::tolerance(self.model_v)
    }

    fn share(&self) -> Option<f64> {
        self.error().map(|e| e / self.tolerance())
    }

    fn line(&self) -> String {
        let supply = match self.supply {
            Outcome::Held => "held",
            Outcome::Flipped => "flipped",
            Outcome::Unresolved => "unresolved",
        };
        let or_blank = |value: Option<f64>, digits: usize| value.map_or(String::new(), |v| format!("{:.*}", digits, v + 0.0));
        format!(
            "{},{},{},{},{},{},{:.4},{:.6},{supply},{},{},{:.2},{}",
            self.corner,
            self.pin,
            self.state,
            self.levels,
            self.direction,
            self.check.name(),
            self.width_ns,
            self.model_v,
            or_blank(self.bisected_v, 6),
            or_blank(self.error().map(|e| e * 1e3), 2),
            self.tolerance() * 1e3,
            or_blank(self.share(), 3)
        )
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

fn case_of(description: &Description, table: &Table) -> Result<Case> {
    description
        .cases(&table.pin)?
        .into_iter()
        .find(|c| c.state == table.state && c.levels_text() == table.levels && c.held() == table.held_high && c.stored == table.stored)
        .ok_or_else(|| Error(format!("table {} matches no case of {CELL}", table.label())))
}

/// Check points of every table that flips: one width in every interval with no flagged end, and
/// the two knee widths
fn points<'a>(description: &Description, tables: &[&'a Table]) -> Result<Vec<Point<'a>>> {
    let mut points = Vec::new();
    for table in tables {
        let case = case_of(description, table)?;
        for bracket in immunity_verify::brackets(table) {
            let check = match bracket.kind {
                Kind::Below => Check::Interval,
                Kind::Above | Kind::Flagged => continue,
                Kind::PastKnee => Check::PastKnee,
                Kind::ShortOfKnee => Check::ShortOfKnee,
            };
            points.push(Point {
                table,
                case: case.clone(),
                check,
                width_ns: bracket.width_ns,
                model_v: bracket.model_v,
                supply: None,
                held: 0.0,
                flipped: table.vdd,
                runs: 0,
            });
        }
    }
    Ok(points)
}

/// Bisect every point, all open points of a round in one batch
fn bisect(corner: &Corner, simulator: &mut Simulator, points: &mut [Point]) -> Result<()> {
    let mut round = 0;
    loop {
        let open: Vec<usize> = (0..points.len()).filter(|i| points[*i].open()).collect();
        if open.is_empty() {
            return Ok(());
        }
        round += 1;
        let started = Instant::now();
        let decks_before = simulator.decks;
        let heights: Vec<f64> = open.iter().map(|i| points[*i].next_height(corner.vdd)).collect();
        let glitches: Vec<Glitch> =
            open.iter().zip(&heights).map(|(i, h)| Glitch::new(&points[*i].case, points[*i].width_ns, *h)).collect();
        let found = immunity_verify::outcomes(simulator, &glitches, corner.vdd, &format!("error study round {round}"))?
            .into_iter()
            .collect::<Result<Vec<Outcome>>>()?;
        for ((i, h), outcome) in open.iter().zip(heights).zip(found) {
            let point = &mut points[*i];
            point.runs += 1;
            if point.supply.is_none() {
                point.supply = Some(outcome);
            } else if outcome == Outcome::Flipped {
                point.flipped = h;
            } else {
                point.held = h;
            }
        }
        println!(
            "immunity error: {} round {round}: {} glitches in {} decks, {:.0} s",
            corner.name,
            glitches.len(),
            simulator.decks - decks_before,
            started.elapsed().as_secs_f64()
        );
    }
}

/// Run every check point of one corner and give its rows
fn study_corner(description: &Description, subckt: &Subckt, kit: &Kit, corner: &Corner, runner: &Runner, input: &Path) -> Result<Vec<Row>> {
    let lib = input.join("lib").join(format!("{}.lib", liberty::library_name(corner)));
    let noise = input.join("noise").join(format!("{}.csv", corner.name));
    let manifest = input.join("noise").join(format!("{}.widths.csv", corner.name));
    let written = immunity_verify::read_written(description, &lib, &noise, &manifest)?;

    // Tables that flip, on the corner's own supply
    let tables: Vec<&Table> = written.tables.iter().filter(|t| t.cell == CELL && t.corner == corner.name && t.knee().is_some()).collect();
    if tables.is_empty() {
        fail!("{}: no table of {CELL} at {} has a knee", noise.display(), corner.name);
    }
    for table in &tables {
        table.check()?;
        if (table.vdd - corner.vdd).abs() > 1e-9 {
            fail!("table {} is on a {} V supply, not the corner's {} V", table.label(), table.vdd, corner.vdd);
        }
    }
    let mut points = points(description, &tables)?;
    let intervals = points.iter().filter(|p| p.check == Check::Interval).count();
    println!(
        "immunity error: {}: {} tables that flip, {intervals} interval widths and {} knee widths",
        corner.name,
        tables.len(),
        points.len() - intervals
    );

    let mut simulator = Simulator::new(description, subckt, &kit.paths.spice, corner, runner)?;
    bisect(corner, &mut simulator, &mut points)?;
    println!(
        "immunity error: {}: {} instance-runs in {} decks, {:.0} s of ngspice analysis",
        corner.name, simulator.runs, simulator.decks, simulator.analysis_seconds
    );

    Ok(points
        .iter()
        .map(|p| Row {
            corner: corner.name.clone(),
            pin: p.table.pin.clone(),
            state: p.table.state.clone(),
            levels: p.table.levels.clone(),
            direction: p.table.direction().to_string(),
            check: p.check,
            width_ns: p.width_ns,
            model_v: p.model_v,
            supply: p.supply.expect("every point ran at the supply"),
            bisected_v: p.bisected(corner.vdd),
            expected: p.expected(),
        })
        .collect())
}

/// Worst share of every pin, the count within half the tolerance, and the knee checks
fn summarise(corner: &str, rows: &[Row]) {
    let intervals: Vec<&Row> = rows.iter().filter(|r| r.corner == corner && r.check == Check::Interval).collect();
    let mut worst: BTreeMap<&str, &Row> = BTreeMap::new();
    for row in &intervals {
        let share = row.share().unwrap_or(0.0).abs();
        let entry = worst.entry(row.pin.as_str()).or_insert(row);
        if share > entry.share().unwrap_or(0.0).abs() {
            *entry = row;
        }
    }
    for (pin, row) in &worst {
        println!(
            "immunity error: {corner} {pin}: worst {:+.2} mV, share {:+.3}, in {} at {:.4} ns",
            row.error().unwrap_or(f64::NAN) * 1e3,
            row.share().unwrap_or(f64::NAN),
            row.state,
            row.width_ns
        );
    }
    let within = intervals.iter().filter(|r| r.share().is_some_and(|s| s.abs() <= 0.5)).count();
    println!("immunity error: {corner}: {within} of {} interval widths within half the tolerance", intervals.len());
    let knees: Vec<&Row> = rows.iter().filter(|r| r.corner == corner && r.check != Check::Interval).collect();
    let unexpected: Vec<String> =
        knees.iter().filter(|r| !r.expected).map(|r| format!("{} {} {} at {:.4} ns", r.pin, r.state, r.check.name(), r.width_ns)).collect();
    if unexpected.is_empty() {
        println!("immunity error: {corner}: all {} knee checks as the table says", knees.len());
    } else {
        println!("immunity error: {corner}: knee checks against the table: {}", unexpected.join(", "));
    }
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

    // Kit, cell, corners and the ngspice pool
    let kit = Kit::open(&pdk_root, "ihp-sg13g2")?;
    let description = Description::embedded(CELL)?;
    let (subckt, _, _) = kit.cell(CELL)?;
    description.check_against(&subckt)?;
    let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml")?;
    let selected = corner::select(&corners, &arguments.corners)?;
    let models_hash = kit::content_hash(&kit.paths.models_dir)?;
    let ngspice = at(Path::new("ngspice"), std::path::absolute(occornernoise::spice::pool::resolve(Path::new("ngspice"))?))?;
    let build = at(&arguments.build, std::path::absolute(&arguments.build))?;
    let runner = Runner::new(&ngspice, &pdk_root, &kit.paths.spiceinit, models_hash, &build, WORKERS)?;
    println!("immunity error: {}, {WORKERS} workers, build folder {}", runner.ngspice_version, build.display());

    let mut rows: Vec<Row> = Vec::new();
    let mut failed = Vec::new();
    for corner in selected {
        println!("immunity error: {} ({}, {} V, {} C)", corner.name, corner.section, corner.vdd, corner.temperature);
        let wall = Instant::now();
        let own_cpu = cpu_seconds(libc::RUSAGE_SELF);
        let child_cpu = cpu_seconds(libc::RUSAGE_CHILDREN);
        let (ran, hits) = (runner.ran.load(Ordering::Relaxed), runner.hits.load(Ordering::Relaxed));
        match study_corner(&description, &subckt, &kit, corner, &runner, &arguments.input) {
            Ok(found) => {
                rows.extend(found);
                write_csv(&arguments.csv, &rows)?;
                summarise(&corner.name, &rows);
            }
            Err(e) => {
                eprintln!("immunity error: {} failed: {e}", corner.name);
                failed.push(corner.name.clone());
            }
        }
        println!(
            "immunity error: {}: wall {:.0} s, ngspice CPU {:.0} s, own CPU {:.1} s, {} decks run, {} from the cache",
            corner.name,
            wall.elapsed().as_secs_f64(),
            cpu_seconds(libc::RUSAGE_CHILDREN) - child_cpu,
            cpu_seconds(libc::RUSAGE_SELF) - own_cpu,
            runner.ran.load(Ordering::Relaxed) - ran,
            runner.hits.load(Ordering::Relaxed) - hits
        );
    }
    if !failed.is_empty() {
        eprintln!("immunity error: failed at {}", failed.join(", "));
    }
    Ok(failed.is_empty())
}

fn main() {
    let arguments = Arguments::parse();
    match run(&arguments) {
        Ok(true) => {}
        Ok(false) => std::process::exit(1),
        Err(e) => {
            eprintln!("immunity error: {e}");
            std::process::exit(1);
        }
    }
}
