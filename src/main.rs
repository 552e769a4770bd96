// occornernoise command line
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::Instant;

use clap::{Parser, Subcommand};
use rayon::prelude::*;

use occornernoise::cell::{self, Description};
use occornernoise::corner::{self, Corner};
use occornernoise::error::{Error, Result};
use occornernoise::kit::Kit;
use occornernoise::liberty::{self, CellModel, LeftOut};
use occornernoise::pool::Runner;
use occornernoise::report::{self, CornerTiming, Provenance};
use occornernoise::timing::{self, Characteriser, Tables};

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
    /// Print the timing deck of one cell at one corner, slew (ns) and load (pF)
    Deck {
        #[arg(long)]
        slew: f64,
        #[arg(long)]
        load: f64,
    },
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

fn characterise(cli: &Cli) -> Result<()> {
    let started = Instant::now();
    let root = pdk_root(cli)?;
    let kit = Kit::open(&root, &cli.kit)?;
    let all_corners = corner::load(&kit, corner::EMBEDDED, "corners.toml")?;
    let corners = corner::select(&all_corners, &cli.corners)?;
    let cells = descriptions(cli)?;
    let (index, mid_slew) = kit_index(&kit)?;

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
    eprintln!(
        "occornernoise: {} cells at {} corners, {} ngspice workers ({})",
        cells.len(),
        corners.len(),
        cli.workers,
        runner.ngspice_version
    );

    // Characterise every corner; corners share the pool
    let jobs: Vec<(&Corner, usize)> = corners.iter().flat_map(|c| (0..cells.len()).map(move |i| (*c, i))).collect();
    let results: Vec<Result<(Tables, f64)>> = runner.pool.install(|| {
        jobs.par_iter()
            .map(|(corner, i)| {
                let t0 = Instant::now();
                let characteriser = Characteriser {
                    description: &cells[*i],
                    subckt: &netlists[*i].0,
                    header: &kit.header,
                    corner,
                    runner: &runner,
                    mid_slew,
                };
                let tables = characteriser.run(&index)?;
                let seconds = t0.elapsed().as_secs_f64();
                eprintln!(
                    "occornernoise: {} at {}: {} x {} grid, {} points, {} rounds, {:.0} s",
                    cells[*i].name,
                    corner.name,
                    tables.slews.len(),
                    tables.loads.len(),
                    tables.points_simulated,
                    tables.rounds,
                    seconds
                );
                Ok((tables, seconds))
            })
            .collect()
    });
    let mut tables = Vec::new();
    let mut errors = Vec::new();
    for (result, (corner, i)) in results.into_iter().zip(&jobs) {
        match result {
            Ok(t) => tables.push((*corner, *i, t)),
            Err(e) => errors.push(format!("{} at {}: {e}", cells[*i].name, corner.name)),
        }
    }
    if !errors.is_empty() {
        return Err(Error(errors.join("\n")));
    }

    // Write the libraries
    let lib_dir = cli.build.join("lib");
    let report_dir = cli.build.join("report");
    fs::create_dir_all(&lib_dir)?;
    fs::create_dir_all(&report_dir)?;
    let mut left_out: Vec<LeftOut> = Vec::new();
    let provenance_line = format!("Regenerate with: occornernoise --corner {{corner}}. Simulator: {}.", runner.ngspice_version);
    for corner in &corners {
        let models: Vec<CellModel> = tables
            .iter()
            .filter(|(c, _, _)| c.name == corner.name)
            .map(|(_, i, (t, _))| CellModel { description: &cells[*i], area: netlists[*i].1, tables: t })
            .collect();
        let (text, mut dropped) = liberty::write(&kit.header, corner, &models, &provenance_line.replace("{corner}", &corner.name));
        left_out.append(&mut dropped);
        let path = lib_dir.join(format!("{}.lib", liberty::library_name(corner)));
        fs::write(&path, text)?;
        eprintln!("occornernoise: wrote {}", path.display());
    }

    let timing_rows: Vec<CornerTiming> =
        tables.iter().map(|(c, i, (t, s))| CornerTiming { corner: c, cell: &cells[*i].name, tables: t, seconds: *s }).collect();
    let provenance = Provenance {
        run: run_label(),
        ngspice: runner.ngspice_version.clone(),
        decks_run: runner.ran.load(Ordering::Relaxed),
        cache_hits: runner.hits.load(Ordering::Relaxed),
    };
    fs::write(report_dir.join("report.md"), report::write(&corners, &kit.card, &timing_rows, &left_out, &provenance))?;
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

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        None | Some(Command::Characterise) => characterise(&cli),
        Some(Command::Corners) => print_corners(&cli),
        Some(Command::FirstStage) => print_first_stage(&cli),
        Some(Command::Deck { slew, load }) => print_deck(&cli, slew, load),
    };
    if let Err(e) = result {
        eprintln!("occornernoise: error: {e}");
        std::process::exit(1);
    }
}
