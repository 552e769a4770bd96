// Iteration limits of the deck templates
use std::fs;
use std::time::Instant;

use occornernoise::spice::deck::{self, Deck};
use occornernoise::{cell, immunity, threshold, timing};

mod common;

use common::{CELL, Setup};

const LIMITS: &str = ".option itl1=100 itl2=50 itl4=10";

/// Ways to leave a deck without a DC solution, each by its own vdd source
enum Fault {
    /// A second ideal source on vdd at another voltage, so the matrix is singular
    Clash,
    /// vdd defined as vdd squared plus one, which has no real root, so Newton never converges
    Square,
}

/// The deck with its vdd source replaced according to the fault, under a title and name of its own
fn without_dc_solution(mut deck: Deck, analysis: &str, fault: Fault) -> Deck {
    let (label, replacement) = match fault {
        Fault::Clash => ("clash", None),
        Fault::Square => ("square", Some("bdd vdd 0 v=v(vdd)*v(vdd)+1")),
    };
    let mut lines: Vec<String> = Vec::new();
    let mut supplies = 0;
    for (number, line) in deck.text.lines().enumerate() {
        if number == 0 {
            lines.push(format!("{line}, vdd {label} without a DC solution"));
        } else if line.starts_with("vdd vdd 0 ") {
            supplies += 1;
            match replacement {
                Some(source) => lines.push(source.to_string()),
                None => lines.extend([line.to_string(), "vclash vdd 0 1".to_string()]),
            }
        } else {
            lines.push(line.to_string());
        }
    }
    assert_eq!(supplies, 1, "deck {} has no single vdd source", deck.name);
    deck.text = lines.join("\n") + "\n";
    deck.name = format!("{CELL}/nominal/no-dc/{analysis}-{label}");
    deck
}

#[test]
fn every_template_sets_the_limits() {
    let templates = [
        ("timing", deck::TIMING_TEMPLATE),
        ("threshold", threshold::TEMPLATE),
        ("verify_threshold", threshold::verify::TEMPLATE),
        ("immunity", immunity::decks::TEMPLATE),
        ("verify_immunity", immunity::verify::TEMPLATE),
    ];
    for (name, text) in templates {
        let count = text.lines().filter(|line| line.trim() == LIMITS).count();
        eprintln!("iteration limits: templates/{name}.sp has {count} line `{LIMITS}`");
        assert_eq!(count, 1, "templates/{name}.sp must set `{LIMITS}` once");
    }
}

#[test]
fn deck_without_dc_solution_ends_in_an_error() {
    let setup = Setup::open();

    // Build a timing deck and a threshold sweep with each fault
    let (timing_deck, _) =
        timing::point_decks(&setup.description, &setup.subckt, &setup.nominal, &setup.kit.header, 0.3294, 0.039).unwrap().remove(0);
    let nodes = cell::first_stage_nodes(&setup.subckt, "D", "VDD", "VSS").unwrap();
    let case = setup.description.case_with("D", "clk0_q0", None, &[]).unwrap();
    let (sweep_deck, _) = threshold::sweep_deck(&setup.description, &setup.subckt, &setup.nominal, &case, &nodes).unwrap();
    let mut decks = Vec::new();
    for fault in [Fault::Clash, Fault::Square] {
        decks.push(without_dc_solution(timing_deck.clone(), "tran", fault));
    }
    for fault in [Fault::Clash, Fault::Square] {
        decks.push(without_dc_solution(sweep_deck.clone(), "dc", fault));
    }
    for deck in &decks {
        assert!(deck.text.lines().any(|line| line == LIMITS), "deck {} lacks `{LIMITS}`", deck.name);
    }

    // Run them and expect an error naming each deck
    eprintln!("iteration limits: running {} decks without a DC solution", decks.len());
    let started = Instant::now();
    let results = setup.runner.run_all(&decks);
    let elapsed = started.elapsed().as_secs_f64();
    eprintln!("iteration limits: every run ended, after {elapsed:.1} s in all");

    for (deck, result) in decks.iter().zip(results) {
        let error = match result {
            Ok(_) => panic!("deck {} gave an output although it has no DC solution", deck.name),
            Err(error) => error.0,
        };
        eprintln!("iteration limits: {} refused: {}", deck.name, error.lines().next().unwrap_or(""));
        assert!(error.contains(&deck.name), "the error does not name deck {}: {error}", deck.name);

        // Check that ngspice gave up through its own stepping and not for another reason
        let key = setup.runner.key(deck).unwrap();
        let log = fs::read_to_string(setup.runner.runs_dir.join(&key).join("output.txt")).unwrap();
        for step in ["gmin stepping failed", "source stepping failed", "Transient op failed", "Timestep too small"] {
            assert!(log.contains(step), "the ngspice output of deck {} does not say `{step}`", deck.name);
        }
        let last = log.lines().find(|line| line.contains("doAnalyses")).unwrap_or("no doAnalyses line");
        eprintln!("iteration limits: {} failed gmin stepping, source stepping and the transient operating point: {last}", deck.name);
    }
}
