// occornernoise command line
use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::Instant;

use clap::{Parser, Subcommand};
use rayon::prelude::*;

use occornernoise::cell::{self, Description};
use occornernoise::corner::{self, Corner};
use occornernoise::error::{Error, Result};
use occornernoise::fail;
use occornernoise::kit::{Kit, Subckt};
use occornernoise::liberty::{self, CellModel, LeftOut};
use occornernoise::noise_table;
use occornernoise::pool::Runner;
use occornernoise::report::{self, CornerThresholds, CornerTiming, Provenance};
use occornernoise::threshold::{self, Thresholds};
use occornernoise::timing::{self, Characteriser, Tables};
use occornernoise::verify::{self, PinCheck, Verified};

#[derive(Parser)]
#[command(
    name = "occornernoise",
    about = "Characterises the IHP SG13G2 storage cells for timing and static noise analysis at each PVT corner"
)]
struct Cli {
    /// Process design kit root (default: $PDK_ROOT)
    #[arg(long, global = true)]
    pdk_root: Option<PathBuf>,
    /// Kit name
    #[arg(long, global = true, default_value = "ihp-sg13g2")]
    kit: String,
    /// Output folder
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,
    /// Cells to characterise (default: every embedded description)
    #[arg(long = "cell", global = true)]
    cells: Vec<String>,
    /// Corners to characterise (default: all)
    #[arg(long = "corner", global = true)]
    corners: Vec<String>,
    /// ngspice processes at once (1 or 2)
    #[arg(long, global = true, default_value_t = 2)]
    workers: usize,
    /// ngspice command
    #[arg(long, global = true, default_value = "ngspice")]
    ngspice: PathBuf,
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
    /// Print the timing deck of one cell at one corner, slew (ns) and load (pF)
    Deck {
        #[arg(long)]
        slew: f64,
        #[arg(long)]
        load: f64,
    },
}

#[derive(Subcommand)]
enum VerifyWhat {
    /// Unity-slope VIL and VIH against a transient ramp of the kit's netlist, within 10 mV
    Thresholds,
}

fn pdk_root(cli: &Cli) -> Result<PathBuf> {
    match &cli.pdk_root {
        Some(p) => Ok(p.clone()),
        None => {
            std::env::var_os("PDK_ROOT").map(PathBuf::from).ok_or_else(|| Error("PDK_ROOT is not set and --pdk-root is not given".into()))
        }
    }
}

fn descriptions(cli: &Cli) -> Result<Vec<Description>> {
    let names: Vec<String> =
        if cli.cells.is_empty() { cell::EMBEDDED.iter().map(|(n, _)| n.to_string()).collect() } else { cli.cells.clone() };
    names.iter().map(|n| Description::embedded(n)).collect()
}

fn find_ngspice(name: &Path) -> Result<PathBuf> {
    if name.components().count() > 1 {
        return Ok(name.to_path_buf());
    }
    let path = std::env::var_os("PATH").unwrap_or_default();
    for dir in std::env::split_paths(&path) {
        let candidate = dir.join(name);
        if candidate.is_file() {
            return Ok(candidate);
        }
    }
    Err(Error(format!("{} is not on PATH", name.display())))
}

fn run_label() -> String {
    let commit = std::process::Command::new("git")
        .args(["rev-parse", "--short", "HEAD"])
        .output()
        .ok()
        .filter(|o| o.status.success())
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_else(|| "no git".into());
    let date = std::process::Command::new("date")
        .args(["-u", "+%Y-%m-%d %H:%M UTC"])
        .output()
        .ok()
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_default();
    format!("commit {commit}, {date}")
}

/// The kit's starting index and its middle slew, at which capacitance is measured
fn kit_index(kit: &Kit) -> Result<(timing::Index, f64)> {
    let text = fs::read_to_string(&kit.paths.typical_liberty)?;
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
    fn open(cli: &Cli) -> Result<Session> {
        let root = pdk_root(cli)?;
        let kit = Kit::open(&root, &cli.kit)?;
        let all_corners = corner::load(&kit, corner::EMBEDDED, "corners.toml")?;
        let corners: Vec<Corner> = corner::select(&all_corners, &cli.corners)?.into_iter().cloned().collect();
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

    fn library_path(&self, cli: &Cli, corner: &Corner) -> PathBuf {
        cli.build.join("lib").join(format!("{}.lib", liberty::library_name(corner)))
    }

    fn noise_path(&self, cli: &Cli, corner: &Corner) -> PathBuf {
        cli.build.join("noise").join(format!("{}.csv", corner.name))
    }

    /// Verify the written thresholds of every cell at every corner
    fn verify_thresholds(&self, cli: &Cli) -> Result<Vec<Verified>> {
        let jobs: Vec<(&Corner, usize)> = self.corners.iter().flat_map(|c| (0..self.cells.len()).map(move |i| (c, i))).collect();
        let results: Vec<Result<Verified>> = self.runner.pool.install(|| {
            jobs.par_iter()
                .map(|(corner, i)| {
                    verify::verify(
                        &self.cells[*i],
                        &self.netlists[*i].0,
                        &self.kit.paths.spice,
                        corner,
                        &self.runner,
                        &self.library_path(cli, corner),
                        &self.noise_path(cli, corner),
                    )
                    .map_err(|e| Error(format!("threshold verification of {} at {}: {e}", self.cells[*i].name, corner.name)))
                })
                .collect()
        });
        let mut verified = Vec::new();
        let mut errors = Vec::new();
        for r in results {
            match r {
                Ok(v) => verified.push(v),
                Err(e) => errors.push(e.0),
            }
        }
        if !errors.is_empty() {
            return Err(Error(errors.join("\n")));
        }
        Ok(verified)
    }
}

/// Simulated results of one cell at one corner
struct CellResult {
    corner: usize,
    cell: usize,
    tables: Tables,
    thresholds: Thresholds,
    seconds: f64,
}

/// Write one corner's Liberty file and noise table through temporary files, leaving out the
/// input_voltage groups and noise rows of the pins named in `left_out`.
fn write_corner(
    cli: &Cli,
    session: &Session,
    corner_index: usize,
    results: &[CellResult],
    left_out: &BTreeSet<(String, String)>,
    provenance: &str,
) -> Result<Vec<LeftOut>> {
    let corner = &session.corners[corner_index];
    let mut models = Vec::new();
    let mut rows = Vec::new();
    for r in results.iter().filter(|r| r.corner == corner_index) {
        let cell = &session.cells[r.cell];
        let kept = |pin: &str| !left_out.contains(&(cell.name.clone(), pin.to_string()));
        let input_voltage = r.thresholds.pins.iter().filter(|(p, _)| kept(p)).map(|(p, v)| (p.clone(), *v)).collect();
        rows.extend(r.thresholds.rows.iter().filter(|row| kept(&row.pin)).cloned());
        models.push(CellModel { description: cell, area: session.netlists[r.cell].1, tables: &r.tables, input_voltage });
    }
    let (text, dropped) = liberty::write(&session.kit.header, corner, &models, &provenance.replace("{corner}", &corner.name));
    write_through_temporary(&session.library_path(cli, corner), &text)?;
    write_through_temporary(&session.noise_path(cli, corner), &noise_table::write(&rows))?;
    Ok(dropped)
}

fn write_through_temporary(path: &Path, text: &str) -> Result<()> {
    let folder = path.parent().ok_or_else(|| Error(format!("{}: no folder", path.display())))?;
    fs::create_dir_all(folder).map_err(|e| Error(format!("{}: {e}", folder.display())))?;
    let temporary = path.with_extension("tmp");
    fs::write(&temporary, text).map_err(|e| Error(format!("{}: {e}", temporary.display())))?;
    fs::rename(&temporary, path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    Ok(())
}

fn characterise(cli: &Cli) -> Result<()> {
    let started = Instant::now();
    let session = Session::open(cli)?;
    let (index, mid_slew) = kit_index(&session.kit)?;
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
                Ok(CellResult { corner: c, cell: i, tables, thresholds, seconds: t0.elapsed().as_secs_f64() })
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

    // Write every library and noise table, verify what was written, and write again without the
    // pins whose thresholds missed
    let provenance_line = format!("Regenerate with: occornernoise --corner {{corner}}. Simulator: {}.", runner.ngspice_version);
    let nothing = BTreeSet::new();
    for c in 0..session.corners.len() {
        write_corner(cli, &session, c, &results, &nothing, &provenance_line)?;
    }
    // A verification that cannot run leaves no unverified library behind
    let verified = match session.verify_thresholds(cli) {
        Ok(v) => v,
        Err(e) => {
            for corner in &session.corners {
                let _ = fs::remove_file(session.library_path(cli, corner));
                let _ = fs::remove_file(session.noise_path(cli, corner));
            }
            return Err(Error(format!(
                "{e}\nthe libraries and noise tables of this run were removed, as their thresholds could not be verified"
            )));
        }
    };
    let checks: Vec<PinCheck> = verified.iter().flat_map(|v| v.checks.iter().cloned()).collect();
    let mut left_out: Vec<LeftOut> = Vec::new();
    for c in 0..session.corners.len() {
        let corner = &session.corners[c];
        let missed: BTreeSet<(String, String)> =
            checks.iter().filter(|k| k.corner == corner.name && !k.passes()).map(|k| (k.cell.clone(), k.pin.clone())).collect();
        left_out.extend(write_corner(cli, &session, c, &results, &missed, &provenance_line)?);
        for check in checks.iter().filter(|k| k.corner == corner.name && !k.passes()) {
            left_out.push(LeftOut {
                cell: check.cell.clone(),
                corner: check.corner.clone(),
                arc: format!("{} input_voltage", check.pin),
                reason: check.reason(),
            });
        }
        eprintln!("occornernoise: wrote {} and {}", session.library_path(cli, corner).display(), session.noise_path(cli, corner).display());
    }
    for check in &checks {
        print_check(check);
    }

    // Report
    let report_dir = cli.build.join("report");
    fs::create_dir_all(&report_dir)?;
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
        run: run_label(),
        ngspice: runner.ngspice_version.clone(),
        decks_run: runner.ran.load(Ordering::Relaxed),
        cache_hits: runner.hits.load(Ordering::Relaxed),
    };
    let corner_refs: Vec<&Corner> = session.corners.iter().collect();
    let text = report::write(&corner_refs, &session.kit.card, &timing_rows, &threshold_rows, &checks, &left_out, &provenance);
    fs::write(report_dir.join("report.md"), text)?;
    fs::write(report_dir.join("misses.txt"), report::misses_list(&left_out))?;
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

fn print_check(check: &PinCheck) {
    let (written_vil, written_vih) =
        check.written.map_or(("none".to_string(), "none".to_string()), |(l, h)| (format!("{:.1}", l * 1e3), format!("{:.1}", h * 1e3)));
    let worst = check.worst().map_or("no figure compared".to_string(), |w| format!("worst error {:+.1} mV ({})", w.error() * 1e3, w.what));
    println!(
        "threshold check {} {} {}: VIL {written_vil} mV, VIH {written_vih} mV, {} figures, {worst}: {}",
        check.cell,
        check.corner,
        check.pin,
        check.compared.len(),
        if check.passes() { "pass".to_string() } else { format!("MISS: {}", check.reason()) }
    );
}

/// Verify the thresholds already written under --build, and fail on any miss
fn verify_written(cli: &Cli) -> Result<()> {
    let session = Session::open(cli)?;
    let misses = fs::read_to_string(cli.build.join("report/misses.txt")).unwrap_or_default();
    let checks: Vec<PinCheck> = session.verify_thresholds(cli)?.into_iter().flat_map(|v| v.checks).collect();
    let mut failed = 0;
    for check in &checks {
        print_check(check);
        if !check.passes() {
            failed += 1;
            let key = format!("{}/{}/{}/input_voltage", check.cell, check.corner, check.pin);
            if let Some(line) = misses.lines().find(|l| l.split_whitespace().next() == Some(key.as_str())) {
                println!("  left out by the run that wrote it: {}", line.trim_start_matches(&key).trim());
            }
        }
    }
    if failed > 0 {
        fail!("threshold verification failed for {failed} of {} pins", checks.len());
    }
    println!("threshold verification passed for {} pins", checks.len());
    Ok(())
}

fn print_corners(cli: &Cli) -> Result<()> {
    let kit = Kit::open(&pdk_root(cli)?, &cli.kit)?;
    for c in corner::load(&kit, corner::EMBEDDED, "corners.toml")? {
        println!("{} {} {:.3} V {} C{}", c.name, c.section, c.vdd, c.temperature, if c.extrapolated { " extrapolated" } else { "" });
    }
    Ok(())
}

fn print_first_stage(cli: &Cli) -> Result<()> {
    let kit = Kit::open(&pdk_root(cli)?, &cli.kit)?;
    for d in descriptions(cli)? {
        let (subckt, _, _) = kit.cell(&d.name)?;
        for pin in &d.inputs {
            println!("{} {pin}: {}", d.name, cell::first_stage_nodes(&subckt, pin, &d.power, &d.ground)?.join(" "));
        }
    }
    Ok(())
}

fn print_deck(cli: &Cli, slew: f64, load: f64) -> Result<()> {
    let kit = Kit::open(&pdk_root(cli)?, &cli.kit)?;
    let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml")?;
    let selected = corner::select(&corners, &cli.corners)?;
    let (_, mid_slew) = kit_index(&kit)?;
    for d in descriptions(cli)? {
        let (subckt, _, _) = kit.cell(&d.name)?;
        for corner in &selected {
            let (deck, _) = timing::point_deck(&d, &subckt, corner, &kit.header, slew, mid_slew, load, true)?;
            print!("{}", deck.text);
        }
    }
    Ok(())
}

fn print_threshold_deck(cli: &Cli, pin: &str, state: &str, held: Option<u8>, levels: &[String]) -> Result<()> {
    let kit = Kit::open(&pdk_root(cli)?, &cli.kit)?;
    let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml")?;
    let selected = corner::select(&corners, &cli.corners)?;
    let held = match held {
        None => None,
        Some(0) => Some(false),
        Some(1) => Some(true),
        Some(other) => fail!("--held {other} is not 0 or 1"),
    };
    let levels: Vec<(String, bool)> = levels.iter().map(|l| cell::parse_level(l)).collect::<Result<_>>()?;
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

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        None | Some(Command::Characterise) => characterise(&cli),
        Some(Command::Corners) => print_corners(&cli),
        Some(Command::FirstStage) => print_first_stage(&cli),
        Some(Command::Verify { what: VerifyWhat::Thresholds }) => verify_written(&cli),
        Some(Command::Deck { slew, load }) => print_deck(&cli, slew, load),
        Some(Command::ThresholdDeck { ref pin, ref state, held, ref levels }) => print_threshold_deck(&cli, pin, state, held, levels),
    };
    if let Err(e) = result {
        eprintln!("occornernoise: error: {e}");
        std::process::exit(1);
    }
}
