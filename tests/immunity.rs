// Immunity searches against ngspice
use std::path::PathBuf;

use occornernoise::cell::Description;
use occornernoise::immunity::decks::{self, Glitch, StepSettings};
use occornernoise::immunity::{self, Outcome};

mod common;

use common::Setup;

/// Resolution of the step comparison, fine enough that the 1 mV grid of the searches does not
/// decide it
const COMPARISON_V: f64 = 1e-4;

/// Limit of the step comparison: the search's settings against a quarter of their maximum step
/// and reltol 1e-4
const STEP_LIMIT_V: f64 = 2e-3;

#[test]
fn glitch_step_settings_hold_at_the_corner_with_the_narrowest_knee() {
    let setup = Setup::open();
    let burnin = setup.corner("burnin");
    let (description, subckt, runner) = (&setup.description, &setup.subckt, &setup.runner);
    let steps = decks::SEARCH_STEPS;
    let reference = steps.reference();

    // RESET_B with Q = 1 and CLK high, whose step error was the largest of the step study at every
    // corner, just above its knee and at 2 ns, at burn-in, the corner with the narrowest knees
    let case = description.case_with("RESET_B", "clk1_q1", None, &[]).unwrap();
    let knee =
        immunity::search::knee(description, subckt, &burnin, runner, &case, &steps).unwrap().expect("RESET_B clk1_q1 flips at burnin");
    let targets = [(case.clone(), immunity::quantise(1.05 * knee)), (case.clone(), 2.0)];
    eprintln!("immunity: RESET_B clk1_q1 at burnin: knee {knee} ns, comparing at {} and 2 ns", immunity::width_text(targets[0].1));
    let (chosen, finer) = std::thread::scope(|scope| {
        let chosen = scope.spawn(|| immunity::search::bisect(description, subckt, &burnin, runner, &targets, &steps, COMPARISON_V));
        let finer = scope.spawn(|| immunity::search::bisect(description, subckt, &burnin, runner, &targets, &reference, COMPARISON_V));
        (chosen.join().unwrap().unwrap(), finer.join().unwrap().unwrap())
    });
    for ((target, (lo, hi)), (fine_lo, fine_hi)) in targets.iter().zip(&chosen).zip(&finer) {
        let (height, fine) = ((lo + hi) / 2.0, (fine_lo + fine_hi) / 2.0);
        eprintln!(
            "immunity: {} ns: {:.2} mV with {}, {:.2} mV with {}, {:+.2} mV",
            immunity::width_text(target.1),
            height * 1e3,
            steps.text(),
            fine * 1e3,
            reference.text(),
            (height - fine) * 1e3
        );
        assert!((height - fine).abs() <= STEP_LIMIT_V, "{} ns: {height} V against {fine} V", target.1);
    }
}

fn built(path: &str) -> PathBuf {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

/// Keys of build/sample/report/misses.txt
fn left_out() -> std::collections::BTreeSet<String> {
    let path = built("build/sample/report/misses.txt");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (run `cargo run --release` first)", path.display()));
    text.lines().filter_map(|l| l.split_whitespace().next()).map(str::to_string).collect()
}

#[test]
fn every_sampled_held_state_has_a_table_and_every_complete_clock_and_control_pin_its_liberty_groups() {
    let left_out = left_out();
    for corner in ["slow", "typical", "fast", "burnin", "nominal"] {
        eprintln!("immunity: noise table and Liberty of {corner}");
        let file = occornernoise::noise_table::read_file(&built(&format!("build/sample/noise/{corner}.csv"))).unwrap();
        let library_path = built(&format!("build/sample/lib/occn_{corner}.lib"));
        let library = std::fs::read_to_string(&library_path).unwrap();
        for (name, _) in occornernoise::cell::EMBEDDED {
            let description = common::sampled(name, corner);
            let liberty =
                occornernoise::immunity::verify::read_liberty_immunity(&library, &library_path.display().to_string(), &description)
                    .unwrap();
            for pin in &description.inputs {
                if left_out.contains(&format!("{name}/{corner}/{pin}/noise_immunity")) {
                    eprintln!("immunity: {name} {pin} at {corner} is listed as left out");
                    continue;
                }
                for case in description.immunity_cases(pin).unwrap() {
                    let found = file
                        .tables
                        .iter()
                        .filter(|t| &t.cell == name && &t.pin == pin && t.state == case.state && t.levels == case.levels_text())
                        .count();
                    assert_eq!(found, 1, "{name} {} at {corner}: {found} tables", case.label());
                }
                let groups = liberty.tables.iter().filter(|t| &t.group.related_pin == pin).count();
                if description.is_data(pin) {
                    assert_eq!(groups, 0, "{name} data pin {pin} has Liberty immunity at {corner}");
                } else if !description.immunity_complete(pin).unwrap() {
                    assert_eq!(groups, 0, "{name} {pin} at {corner}: Liberty immunity over the sample's part of its cases");
                } else {
                    let levels: std::collections::BTreeSet<bool> = description.cases(pin).unwrap().iter().map(|c| c.held()).collect();
                    assert!(groups >= levels.len(), "{name} {pin} at {corner}: {groups} Liberty tables for {} held levels", levels.len());
                }
            }
        }
    }
}

/// Outcomes of a batch on a runner of its own, so that no run comes from another batch's cache
fn fresh_batch(glitches: &[Glitch], steps: &StepSettings) -> Vec<(Outcome, String)> {
    let setup = Setup::open();
    immunity::search::run_batch(&setup.description, &setup.subckt, &setup.nominal, &setup.runner, glitches, steps)
        .unwrap()
        .into_iter()
        .map(|r| r.unwrap())
        .collect()
}

/// The text of the target's run in the batch's loop deck, from its marker to its transient
fn run_in_deck(glitches: &[Glitch], target: &Glitch) -> String {
    let setup = Setup::open();
    let loops = decks::glitch_loops(&setup.description, &setup.subckt, &setup.nominal, glitches, &decks::SEARCH_STEPS).unwrap();
    let marker = target.marker();
    let text = loops.iter().map(|l| l.deck.text(&(0..l.deck.runs.len()).collect::<Vec<_>>())).find(|t| t.contains(&marker)).unwrap();
    let from = text.find(&marker).unwrap();
    let to = from + text[from..].find("\ntran ").unwrap();
    text[from..to].to_string()
}

/// A search glitch of sg13g2_dfrbp_1 at its first settle time
fn search_glitch(pin: &str, state: &str, width_ns: f64, height_v: f64) -> Glitch {
    let description = Description::embedded(common::CELL).unwrap();
    Glitch { case: description.case_with(pin, state, None, &[]).unwrap(), width_ns, height_v, settle_factor: 1.0 }
}

#[test]
fn a_bisection_gives_the_same_height_alone_and_among_other_cases_in_either_order() {
    let glitch = search_glitch;
    let steps = decks::SEARCH_STEPS;

    // RESET_B with Q = 1 and CLK low at 0.25 ns, bisected alone, right after a run of its own held
    // state with no reset between them, and first in its state after a reset
    let arrangements: [(&str, Vec<Glitch>, Vec<Glitch>); 3] = [
        ("alone", vec![], vec![]),
        ("after its own state", vec![glitch("CLK", "clk1_q0", 0.5, 0.7), glitch("CLK", "clk0_q1", 0.12, 0.9)], vec![]),
        ("first after a reset", vec![], vec![glitch("CLK", "clk0_q1", 1.0, 0.6), glitch("CLK", "clk1_q0", 0.5, 0.7)]),
    ];
    let mut heights = Vec::new();
    for (name, before, after) in &arrangements {
        let (mut lo, mut hi) = (0.0, 1.2);
        let mut keys = Vec::new();
        let mut resets = Vec::new();
        while hi - lo > immunity::RESOLUTION_V {
            let target = glitch("RESET_B", "clk0_q1", 0.25, (lo + hi) / 2.0);
            let batch: Vec<Glitch> = before.iter().cloned().chain([target.clone()]).chain(after.iter().cloned()).collect();
            resets.push(run_in_deck(&batch, &target).contains("\nreset"));
            let position = before.len();
            let (outcome, key) = fresh_batch(&batch, &steps).remove(position);
            keys.push(key);
            match outcome {
                Outcome::Held => lo = target.height_v,
                Outcome::Flipped => hi = target.height_v,
                Outcome::Unresolved => panic!("{name}: {} unresolved", target.label()),
            }
        }
        eprintln!(
            "immunity: RESET_B clk0_q1 at 0.25 ns, nominal, {name}: {:.1} mV (flips at {:.1} mV), resets {resets:?}",
            lo * 1e3,
            hi * 1e3
        );
        heights.push((name, lo, hi, keys, resets));
    }

    // The target resets exactly where its arrangement says, and every key and height agrees
    assert!(heights[0].4.iter().all(|r| *r), "alone, the target resets from the deck's start");
    assert!(heights[1].4.iter().all(|r| !r), "after a run of its own state, the target does not reset");
    assert!(heights[2].4.iter().all(|r| *r), "first in its state, the target resets");
    for other in &heights[1..] {
        assert_eq!((other.1, other.2), (heights[0].1, heights[0].2), "{} against alone", other.0);
        assert_eq!(other.3, heights[0].3, "{}: the run keys differ from those alone", other.0);
    }
}

#[test]
fn the_two_grouping_glitches_of_the_loop_study_give_their_own_outcome_in_a_loop() {
    let glitch = search_glitch;
    let steps = decks::SEARCH_STEPS;

    // The two glitches whose outcome moved with their eight-glitch deck, among six others of the
    // study's held states
    let pair = [glitch("CLK", "clk1_q1", 0.13, 1.186), glitch("CLK", "clk0_q0", 0.25, 0.773)];
    let mut batch = vec![
        glitch("RESET_B", "clk0_q1", 0.12, 1.0078),
        glitch("CLK", "clk0_q1", 0.25, 0.7266),
        glitch("RESET_B", "clk1_q1", 0.1, 1.1016),
        glitch("CLK", "clk1_q1", 0.25, 0.4266),
        glitch("CLK", "clk1_q0", 0.25, 0.4359),
        glitch("RESET_B", "clk1_q1", 0.25, 0.6),
    ];
    batch.insert(2, pair[0].clone());
    batch.insert(5, pair[1].clone());
    let together = fresh_batch(&batch, &steps);
    for g in &pair {
        let alone = fresh_batch(std::slice::from_ref(g), &steps).remove(0);
        let index = batch.iter().position(|b| b == g).unwrap();
        eprintln!("immunity: {}: {:?} alone, {:?} in a loop of {}", g.label(), alone.0, together[index].0, batch.len());
        assert_eq!(together[index], alone, "{}", g.label());
    }
}
