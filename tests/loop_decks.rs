// Loop timing decks against ngspice
use std::collections::BTreeMap;

use occornernoise::error::Result;
use occornernoise::spice::deck::LoopDeck;
use occornernoise::spice::output::SpiceOutput;
use occornernoise::timing::{self, PointPlan, PointResult};

mod common;

use common::Setup;

const POINTS: [(f64, f64); 3] = [(0.0186, 0.001), (0.3294, 0.039), (2.5074, 0.3)];

fn loop_decks(setup: &Setup, points: &[(f64, f64)]) -> Vec<(LoopDeck, Vec<usize>, PointPlan)> {
    timing::loop_decks(&setup.description, &setup.subckt, &setup.nominal, &setup.kit.header, points).unwrap()
}

/// Raw measurements of every run, by deck title and point
fn run_raw(setup: &Setup, built: &[(LoopDeck, Vec<usize>, PointPlan)], points: &[(f64, f64)]) -> BTreeMap<(String, String), SpiceOutput> {
    let decks: Vec<LoopDeck> = built.iter().map(|(deck, _, _)| deck.clone()).collect();
    let outputs = setup.runner.run_loops_read(&decks, |_, _, output| Ok(output.clone()));
    let mut raw = BTreeMap::new();
    for ((deck, owners, _), outputs) in built.iter().zip(outputs) {
        let title = deck.head.lines().next().unwrap().to_string();
        for (point, output) in owners.iter().zip(outputs) {
            let (slew, load) = points[*point];
            raw.insert((title.clone(), format!("{slew} ns, {load} pF")), output.unwrap());
        }
    }
    raw
}

#[test]
fn shuffled_runs_give_identical_blocks_and_match_separate_decks() {
    eprintln!("loop decks: three points in order and reversed give identical measurements, equal to the separate decks");
    let setup = Setup::open();
    let forward = run_raw(&setup, &loop_decks(&setup, &POINTS), &POINTS);

    // Reverse the runs on a runner of its own, so that nothing comes from the cache
    let other = Setup::open();
    let reversed: Vec<(f64, f64)> = POINTS.iter().rev().copied().collect();
    let backward = run_raw(&other, &loop_decks(&other, &reversed), &reversed);
    assert_eq!(forward.len(), 6);
    assert_eq!(forward.keys().collect::<Vec<_>>(), backward.keys().collect::<Vec<_>>());
    for (key, output) in &forward {
        assert_eq!(output.values, backward[key].values, "{key:?}");
        assert_eq!(output.not_reached, backward[key].not_reached, "{key:?}");
    }

    // Read each point as the tool does, and compare with its separate decks
    let built = loop_decks(&setup, &POINTS);
    let decks: Vec<LoopDeck> = built.iter().map(|(deck, _, _)| deck.clone()).collect();
    let loop_parts = setup.runner.run_loops_read(&decks, |d, _, output| timing::read_point(&built[d].2, output, &built[d].0.name));
    let mut from_loops: Vec<PointResult> = POINTS.iter().map(|_| PointResult::default()).collect();
    for ((_, owners, _), parts) in built.iter().zip(loop_parts) {
        for (point, part) in owners.iter().zip(parts) {
            timing::merge(&mut from_loops[*point], part.unwrap(), "loop").unwrap();
        }
    }
    for (point, &(slew, load)) in POINTS.iter().enumerate() {
        let separate = timing::point_decks(&setup.description, &setup.subckt, &setup.nominal, &setup.kit.header, slew, load).unwrap();
        let plain: Vec<_> = separate.iter().map(|(deck, _)| deck.clone()).collect();
        let parts = setup.runner.run_all_read(&plain, |d, _, output| timing::read_point(&separate[d].1, output, &plain[d].name));
        let mut from_decks = PointResult::default();
        for part in parts {
            timing::merge(&mut from_decks, part.unwrap(), "separate").unwrap();
        }
        eprintln!("  {slew} ns, {load} pF: {} table values", from_decks.values.len());
        assert_eq!(from_loops[point].values, from_decks.values, "{slew} ns, {load} pF");
    }
}

#[test]
fn inverted_state_in_the_middle_of_a_loop_is_named() {
    eprintln!("loop decks: edge 0's held state inverted at the second point through alterparam and reset fails that point alone");
    let setup = Setup::open();
    let built = loop_decks(&setup, &POINTS);
    let (deck, _, plan) = built.iter().find(|(deck, _, _)| deck.head.lines().next().unwrap().contains("CLK rise")).unwrap();
    let mut deck = deck.clone();

    // Make edge 0's storage nodes a parameter
    let mut head = String::new();
    for line in deck.head.lines() {
        if line.starts_with(".ic ") {
            head.push_str(".param hold_high=1.2 hold_low=0\n");
        }
        let mut fields = Vec::new();
        for field in line.split(' ') {
            let changed = match field.split_once('=') {
                Some((node, "1.200000e0")) if node.starts_with("v(xe0_") => format!("{node}={{hold_high}}"),
                Some((node, "0.000000e0")) if node.starts_with("v(xe0_") => format!("{node}={{hold_low}}"),
                _ => field.to_string(),
            };
            fields.push(changed);
        }
        head.push_str(&fields.join(" "));
        head.push('\n');
    }
    assert!(head.contains("v(xe0_0.net5)={hold_low}") && head.contains("v(xe0_1.net2)={hold_high}"), "{head}");
    deck.head = head;

    // Invert the state before the second run and restore it before the third
    for (run, (high, low)) in [(1, ("0", "1.2")), (2, ("1.2", "0"))] {
        let mut lines = vec![format!("alterparam hold_high={high}"), format!("alterparam hold_low={low}"), "reset".to_string()];
        lines.extend(deck.runs[run].lines.iter().cloned());
        deck.runs[run].lines = lines;
    }

    let results: Vec<Result<PointResult>> = setup
        .runner
        .run_loops_read(std::slice::from_ref(&deck), |_, run, output| {
            timing::read_point(plan, output, &format!("{}, {}", deck.name, deck.runs[run].marker))
        })
        .remove(0);
    assert!(results[0].is_ok(), "{:?}", results[0]);
    assert!(results[2].is_ok(), "{:?}", results[2]);
    let message = results[1].as_ref().unwrap_err().0.clone();
    eprintln!("  rejected: {message}");
    for piece in ["occn-point s0.3294_c0.039", "xe0_", "wrong state"] {
        assert!(message.contains(piece), "{piece:?} missing from: {message}");
    }
}
