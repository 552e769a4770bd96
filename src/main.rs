// occornernoise command line
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use clap::{Parser, Subcommand};

use occornernoise::cell;
use occornernoise::corner;
use occornernoise::error::{Error, Result};
use occornernoise::fail;
use occornernoise::kit::Kit;
use occornernoise::stages::{self, DEFAULT_KIT, Options};
use occornernoise::threshold;
use occornernoise::timing;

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
    /// CI sample file, such as signoff/ci-sample.toml; the run writes under <build>/sample
    #[arg(long, global = true)]
    sample: Option<PathBuf>,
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
        /// Slew of each point, ns (repeat it for each point of a loop deck)
        #[arg(long = "slew", required = true)]
        slews: Vec<f64>,
        /// Load of each point, pF, in the order of the slews
        #[arg(long = "load", required = true)]
        loads: Vec<f64>,
        /// Print the loop decks that run the points in turn, as the tool's rounds do
        #[arg(long = "loop")]
        in_turn: bool,
    },
    /// Draw the timing-error histograms from signoff's report.json and fill in their report section
    TimingErrors {
        /// signoff's report, such as build/signoff/occn-full/report.json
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
            Command::Characterise | Command::Verify { .. } => &["cell", "corner", "build", "workers", "ngspice", "sample"],
            Command::Deck { .. } | Command::ThresholdDeck { .. } => &["cell", "corner"],
            Command::FirstStage => &["cell"],
            Command::Corners => &[],
            Command::TimingErrors { .. } => &["build"],
        }
    }
}

/// Settle the options of one run, with the defaults applied
fn settle(arguments: &Arguments, command: &Command) -> Result<Options> {
    refuse_repeats("corner", &arguments.corners)?;
    refuse_repeats("cell", &arguments.cells)?;

    // Refuse options the subcommand would ignore
    let given = [
        ("cell", !arguments.cells.is_empty()),
        ("corner", !arguments.corners.is_empty()),
        ("build", arguments.build.is_some()),
        ("workers", arguments.workers.is_some()),
        ("ngspice", arguments.ngspice.is_some()),
        ("sample", arguments.sample.is_some()),
    ];
    if let Some((option, _)) = given.iter().find(|(option, given)| *given && !command.options().contains(option)) {
        let reads: Vec<String> = ["kit", "pdk-root"].iter().chain(command.options()).map(|o| format!("--{o}")).collect();
        fail!("occornernoise {} does not use --{option} (it reads only {})", command.name(), reads.join(", "));
    }

    // Apply the defaults
    Ok(Options {
        pdk_root: pdk_root(arguments.pdk_root.as_deref())?,
        kit: arguments.kit.clone().unwrap_or_else(|| DEFAULT_KIT.into()),
        build: arguments.build.clone().unwrap_or_else(|| PathBuf::from("build")),
        cells: arguments.cells.clone(),
        corners: arguments.corners.clone(),
        workers: arguments.workers.unwrap_or(2),
        ngspice: arguments.ngspice.clone().unwrap_or_else(|| PathBuf::from("ngspice")),
        sample: arguments.sample.clone(),
    })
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

/// Characterise as asked. The full run of every cell at every corner writes the CI sample of
/// `signoff/ci-sample.toml` under build/sample first, so that it leaves the same sample as CI.
fn characterise(options: &Options) -> Result<()> {
    if options.sample.is_none() && options.cells.is_empty() && options.corners.is_empty() {
        eprintln!("occornernoise: the CI sample first, then the full library");
        stages::characterise_before(&Options { sample: Some(PathBuf::from(stages::SAMPLE_FILE)), ..options.clone() }, Some(options))?;
    }
    stages::characterise(options)
}

fn print_corners(options: &Options) -> Result<()> {
    let kit = Kit::open(&options.pdk_root, &options.kit)?;
    for c in corner::load(&kit, corner::EMBEDDED, "corners.toml")? {
        println!("{} {} {:.3} V {} C{}", c.name, c.section, c.vdd, c.temperature, if c.extrapolated { " extrapolated" } else { "" });
    }
    Ok(())
}

fn print_first_stage(options: &Options) -> Result<()> {
    let kit = Kit::open(&options.pdk_root, &options.kit)?;
    for d in stages::descriptions(options)? {
        let (subckt, _, _) = kit.cell(&d.name)?;
        for pin in &d.inputs {
            println!("{} {pin}: {}", d.name, cell::first_stage_nodes(&subckt, pin, &d.power, &d.ground)?.join(" "));
        }
    }
    Ok(())
}

fn print_deck(options: &Options, slews: &[f64], loads: &[f64], in_turn: bool) -> Result<()> {
    if slews.len() != loads.len() {
        fail!("{} --slew values and {} --load values are given, where each point needs one of each", slews.len(), loads.len());
    }
    if slews.len() > 1 && !in_turn {
        fail!("{} points are given, and only a loop deck (--loop) holds more than one", slews.len());
    }
    let points: Vec<(f64, f64)> = slews.iter().copied().zip(loads.iter().copied()).collect();
    let kit = Kit::open(&options.pdk_root, &options.kit)?;
    let selected = stages::selected_corners(&kit, options)?;
    for d in stages::descriptions(options)? {
        let (subckt, _, _) = kit.cell(&d.name)?;
        for corner in &selected {
            if in_turn {
                for (deck, _, _) in timing::loop_decks(&d, &subckt, corner, &kit.header, &points)? {
                    let runs: Vec<usize> = (0..deck.runs.len()).collect();
                    print!("{}", deck.text(&runs));
                }
            } else {
                for (deck, _) in timing::point_decks(&d, &subckt, corner, &kit.header, points[0].0, points[0].1)? {
                    print!("{}", deck.text);
                }
            }
        }
    }
    Ok(())
}

fn print_threshold_deck(options: &Options, pin: &str, state: &str, held: Option<u8>, levels: &[String]) -> Result<()> {
    let held = match held {
        None => None,
        Some(0) => Some(false),
        Some(1) => Some(true),
        Some(other) => fail!("--held {other} is not 0 or 1"),
    };
    let levels: Vec<(String, bool)> = levels.iter().map(|l| cell::parse_level(l)).collect::<Result<_>>()?;
    let level_pins: Vec<String> = levels.iter().map(|(pin, _)| pin.clone()).collect();
    refuse_repeats("level", &level_pins)?;
    let kit = Kit::open(&options.pdk_root, &options.kit)?;
    let selected = stages::selected_corners(&kit, options)?;
    for d in stages::descriptions(options)? {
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
    let options = settle(&arguments, command)?;
    match command {
        Command::Characterise => characterise(&options),
        Command::Corners => print_corners(&options),
        Command::FirstStage => print_first_stage(&options),
        Command::Verify { what: VerifyWhat::Thresholds } => stages::verify_written_thresholds(&options),
        Command::Verify { what: VerifyWhat::Immunity } => stages::verify_written_immunity(&options),
        Command::Deck { slews, loads, in_turn } => print_deck(&options, slews, loads, *in_turn),
        Command::ThresholdDeck { pin, state, held, levels } => print_threshold_deck(&options, pin, state, *held, levels),
        Command::TimingErrors { report } => occornernoise::report::timing_errors::write(report, &options.build),
    }
}

fn main() {
    if let Err(e) = run(Arguments::parse()) {
        eprintln!("occornernoise: error: {e}");
        std::process::exit(1);
    }
}
