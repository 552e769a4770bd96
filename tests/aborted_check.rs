// Glitches of a recorded check deck that aborted, each run alone
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use occornernoise::cell::Description;
use occornernoise::corner::Corner;
use occornernoise::immunity::verify::{Glitch, Glitcher, Simulator, setup_run};
use occornernoise::immunity::{self, Outcome};

mod common;

use common::Setup;

const ROW: &str = "repair/check-deck-abort";

/// PWL corners of each source of a deck, by source name, as printed
fn sources(text: &str) -> BTreeMap<String, Vec<(String, String)>> {
    let joined = text.replace("\n+ ", " ");
    let mut found = BTreeMap::new();
    for line in joined.lines().filter(|l| l.starts_with('v')) {
        let Some((head, rest)) = line.split_once(" pwl(") else { continue };
        let name = head.split_whitespace().next().unwrap().to_string();
        let words: Vec<String> = rest.trim_end_matches(')').split_whitespace().map(String::from).collect();
        found.insert(name, words.chunks(2).map(|c| (c[0].clone(), c[1].clone())).collect());
    }
    found
}

/// PWL corners that the set-up run of a glitch's case gives each source, by source name
fn run_sources(description: &Description, corner: &Corner, glitch: &Glitch) -> BTreeMap<String, Vec<(String, String)>> {
    let run = setup_run(description, corner, &glitch.case, &[]).unwrap();
    let mut found = BTreeMap::new();
    for line in run.lines.iter().filter(|l| l.starts_with("alter @")) {
        let (name, rest) = line["alter @".len()..].split_once("[pwl] = [ ").unwrap();
        let words: Vec<String> = rest.trim_end_matches(" ]").split_whitespace().map(String::from).collect();
        found.insert(name.to_string(), words.chunks(2).map(|c| (c[0].clone(), c[1].clone())).collect());
    }
    found
}

/// The glitch of each instance of the recorded deck: its pin carries the trapezoid that starts
/// where the deck reads the output before the glitch, and its case is the one whose set-up
/// sequence and levels give every source of the instance. The recorded glitches all start after
/// the longest set-up of the deck, and a run's glitch after its own, so only the corners before
/// the trapezoid and the stop are compared.
fn recorded_glitches(text: &str, description: &Description, corner: &Corner) -> Vec<Glitch> {
    let recorded = sources(text);
    let mut glitches = Vec::new();
    for line in text.lines().filter(|l| l.starts_with(".meas tran b")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let instance = words[2].trim_start_matches('b');
        let start = words[5].trim_start_matches("at=");
        let source = |pin: &str| format!("v{}_{instance}", pin.to_lowercase());
        let (pin, at) = description
            .inputs
            .iter()
            .find_map(|pin| recorded[&source(pin)].iter().position(|(t, _)| t == start).map(|at| (pin.clone(), at)))
            .unwrap_or_else(|| panic!("instance {instance}: no source has a corner at {start}"));
        let corners = &recorded[&source(&pin)][at..at + 5];
        let number = |text: &str| text.parse::<f64>().unwrap();
        let width_ns = (number(&corners[3].0) - number(&corners[0].0)) * 1e9 / 1.25;
        let height_v = (number(&corners[1].1) - number(&corners[0].1)).abs();

        // Find the one case of the pin with the same set-up corners on every source
        let glitched = format!("v{}", pin.to_lowercase());
        let recorded_setup = |name: &str, points: &[(String, String)]| {
            let trapezoid = if name == glitched { 4 } else { 0 };
            points[..points.len() - 1 - trapezoid].to_vec()
        };
        let matches: Vec<Glitch> = description
            .cases(&pin)
            .unwrap()
            .iter()
            .map(|case| Glitch::new(case, width_ns, height_v))
            .filter(|g| {
                run_sources(description, corner, g).iter().all(|(name, points)| {
                    recorded.get(&format!("{name}_{instance}")).is_some_and(|r| recorded_setup(name, r) == points[..points.len() - 1])
                })
            })
            .collect();
        let [glitch] = matches.as_slice() else { panic!("instance {instance}: {} cases of {pin} match", matches.len()) };
        glitches.push(glitch.clone());
    }
    glitches
}

#[test]
fn recorded_fast_check_glitches_run_alone() {
    eprintln!("aborted check: the eight glitches of the fast-corner brackets deck that aborted, each a run of its own");
    let setup = Setup::open();
    let fast = setup.corner("fast");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = fs::read_to_string(root.join("tests/cases/aborted_check/deck.sp")).unwrap();
    assert!(text.starts_with(&format!("* {} immunity check at fast: brackets deck 16, 8 glitches", setup.description.name)));
    let glitches = recorded_glitches(&text, &setup.description, &fast);
    assert_eq!(glitches.len(), 8);

    // Run them in one loop deck, one instance each
    let mut simulator = Simulator::new(&setup.description, &setup.subckt, &setup.kit.paths.spice, &fast, &setup.runner).unwrap();
    let ends = simulator.run(&glitches, "recorded brackets").unwrap();
    let mut failures = Vec::new();
    for (g, end) in glitches.iter().zip(&ends) {
        match end {
            Ok(level) => {
                let outcome = immunity::outcome(*level, g.case.stored, fast.vdd).unwrap();
                eprintln!("aborted check: {} ends at {level:.4} V, {outcome:?}", g.label());
                assert_ne!(outcome, Outcome::Unresolved, "{}", g.label());
            }
            Err(e) => {
                eprintln!("aborted check: {} failed: {e}", g.label());
                failures.push(format!("{}: {e}", g.label()));
            }
        }
    }
    eprintln!("aborted check: {} runs in {} deck, {} failed", simulator.runs, simulator.decks, failures.len());

    // A run that still aborts keeps the row on the pending list; clean runs need it gone
    let pending = fs::read_to_string(root.join("signoff/pending")).unwrap();
    let listed = pending.lines().any(|l| l.split_whitespace().next() == Some(ROW));
    if failures.is_empty() {
        assert!(!listed, "the eight glitches run cleanly alone, so {ROW} must leave signoff/pending");
    } else {
        eprintln!("aborted check: listed miss ({ROW})");
        assert!(listed, "{ROW} is not on signoff/pending, and a run still fails:\n{}", failures.join("\n"));
    }
}
