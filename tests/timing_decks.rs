// Held-state timing decks against ngspice
use std::time::Instant;

use occornernoise::corner;
use occornernoise::spice::deck::{self, Deck};
use occornernoise::timing::{self, Measure, PointPlan, PointResult, StartedEdge, TableKey};

mod common;

use common::{CELL, Setup};

/// A deck of measured edges of the nominal corner
fn edge_deck(setup: &Setup, edges: &[StartedEdge], load: f64, title: String, name: String) -> (Deck, PointPlan) {
    timing::edge_deck(&setup.description, &setup.subckt, &setup.nominal, &setup.kit.header, edges, load, Measure::Arcs, title, name)
        .unwrap()
}

fn tran_fields(text: &str) -> Vec<String> {
    let line = text.lines().find(|l| l.trim_start().to_ascii_lowercase().starts_with(".tran")).expect("deck has a .tran line");
    line.split_whitespace().map(str::to_string).collect()
}

/// Replace the `.tran` line with a fixed first and maximum step, keeping the stop time.
fn with_fixed_step(mut deck: Deck, step_ps: f64) -> Deck {
    let fields = tran_fields(&deck.text);
    let step = deck::num(step_ps * 1e-12);
    let fixed = format!(".tran {step} {} 0 {step}", fields[2]);
    let lines: Vec<String> = deck
        .text
        .lines()
        .map(|l| if l.trim_start().to_ascii_lowercase().starts_with(".tran") { fixed.clone() } else { l.to_string() })
        .collect();
    deck.text = lines.join("\n") + "\n";
    deck
}

fn label(key: &TableKey) -> String {
    let when = if key.when.is_empty() { String::new() } else { format!(" when {}", key.when) };
    format!("{}->{} {} {}{when}", key.related, key.output, key.edge, key.kind)
}

struct Point {
    name: &'static str,
    slew: f64,
    load: f64,
    step_ps: f64,
}

/// Which deck of the batch belongs where
enum Role {
    Chosen(usize),
    Reference(usize, bool),
}

#[test]
fn step_settings_hold_delays_and_transitions() {
    let started = Instant::now();
    let setup = Setup::open();
    let points =
        [Point { name: "light", slew: 0.0186, load: 0.001, step_ps: 0.5 }, Point { name: "heavy", slew: 2.5074, load: 0.3, step_ps: 4.0 }];

    // Build the chosen decks and the fixed-step references
    let mut decks = Vec::new();
    let mut plans = Vec::new();
    let mut roles = Vec::new();
    for (p, point) in points.iter().enumerate() {
        let chosen =
            timing::point_decks(&setup.description, &setup.subckt, &setup.nominal, &setup.kit.header, point.slew, point.load).unwrap();
        for (deck, plan) in chosen {
            decks.push(deck);
            plans.push(plan);
            roles.push(Role::Chosen(p));
        }
        for (m, edge) in timing::measured_edges(&setup.description, point.slew).unwrap().into_iter().enumerate() {
            let step = &edge.event.step;
            for (half, step_ps) in [(false, point.step_ps), (true, point.step_ps / 2.0)] {
                let title = format!(
                    "{CELL} reference at nominal: slew {} ns, load {} pF, edge {m} ({}={}), step {step_ps} ps",
                    point.slew, point.load, step.pin, step.to
                );
                let name = format!("{CELL}/nominal/reference/s{}_c{}/e{m}_h{step_ps}", point.slew, point.load);
                let (deck, plan) = edge_deck(&setup, std::slice::from_ref(&edge), point.load, title, name);
                decks.push(with_fixed_step(deck, step_ps));
                plans.push(plan);
                roles.push(Role::Reference(p, half));
            }
        }
    }
    eprintln!("step settings: running {} decks on two workers", decks.len());

    // Read every deck and combine the results of each point
    let outputs = setup.runner.run_all(&decks);
    let mut chosen: Vec<PointResult> = points.iter().map(|_| PointResult::default()).collect();
    let mut reference: Vec<PointResult> = chosen.clone();
    let mut half_step: Vec<PointResult> = chosen.clone();
    for (((output, plan), deck), role) in outputs.into_iter().zip(&plans).zip(&decks).zip(&roles) {
        let output = output.unwrap_or_else(|e| panic!("deck {} failed: {e}", deck.name));
        eprintln!("step settings: {} read, analysis {:.2} s", deck.name, output.analysis_seconds);
        let part = timing::read_point(plan, &output, &deck.name).unwrap();
        let into = match role {
            Role::Chosen(p) => &mut chosen[*p],
            Role::Reference(p, false) => &mut reference[*p],
            Role::Reference(p, true) => &mut half_step[*p],
        };
        timing::merge(into, part, &deck.name).unwrap();
    }

    // Compare every figure of each point
    let mut failures = Vec::new();
    for (p, point) in points.iter().enumerate() {
        let (chosen, reference, half_step) = (&chosen[p].values, &reference[p].values, &half_step[p].values);
        assert!(!chosen.is_empty(), "{} point: the chosen decks gave no figure", point.name);
        for key in reference.keys().filter(|k| !chosen.contains_key(*k)) {
            failures.push(format!("{} point: {} is in the reference and not in the chosen decks", point.name, label(key)));
        }
        for key in half_step.keys().filter(|k| !reference.contains_key(*k)) {
            failures.push(format!("{} point: {} is in the half-step reference only", point.name, label(key)));
        }

        let mut worst: Option<(f64, String)> = None;
        let mut largest_change: f64 = 0.0;
        for (key, &value) in chosen {
            let (Some(&exact), Some(&finer)) = (reference.get(key), half_step.get(key)) else {
                failures.push(format!("{} point: {} of the chosen decks has no reference", point.name, label(key)));
                continue;
            };
            let error_ps = (value - exact).abs() * 1e3;
            let change_ps = (exact - finer).abs() * 1e3;
            let bound_ps = (0.005 * exact * 1e3).max(0.5);
            eprintln!(
                "step settings: {} {}: chosen {:.4} ps, reference {:.4} ps, half step {:.4} ps, error {error_ps:.4} ps of {bound_ps:.3} ps",
                point.name,
                label(key),
                value * 1e3,
                exact * 1e3,
                finer * 1e3
            );
            largest_change = largest_change.max(change_ps);
            if worst.as_ref().is_none_or(|(w, _)| error_ps > *w) {
                worst = Some((error_ps, label(key)));
            }
            if change_ps > 0.05 {
                failures.push(format!("{} point: {} moves {change_ps:.4} ps when the reference step is halved", point.name, label(key)));
            }
            if error_ps > bound_ps {
                failures.push(format!("{} point: {} is {error_ps:.4} ps off the reference, over {bound_ps:.3} ps", point.name, label(key)));
            }
        }
        if let Some((error_ps, key)) = worst {
            eprintln!(
                "step settings: {} point: worst error {error_ps:.4} ps ({key}), largest half-step change {largest_change:.4} ps",
                point.name
            );
        }
    }
    eprintln!("step settings: done in {:.1} s", started.elapsed().as_secs_f64());
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn held_state_not_reached_is_an_error() {
    let started = Instant::now();
    let setup = Setup::open();
    let (slew, load) = (0.0186, 0.001);
    let good = timing::measured_edges(&setup.description, slew).unwrap().remove(0);
    let step = &good.event.step;
    eprintln!("held state: {}={} edge at slew {slew} ns and load {load} pF, nodes {:?}", step.pin, step.to, good.nodes);

    // Build the edge as described and with every storage node inverted
    let mut wrong = good.clone();
    for level in wrong.nodes.values_mut() {
        *level = !*level;
    }
    let mut decks = Vec::new();
    let mut plans = Vec::new();
    for (edge, what) in [(&good, "as described"), (&wrong, "inverted")] {
        let title = format!("{CELL} held state at nominal: {}={} {what}", step.pin, step.to);
        let name = format!("{CELL}/nominal/held_state/{what}");
        let (deck, plan) = edge_deck(&setup, std::slice::from_ref(edge), load, title, name);
        decks.push(deck);
        plans.push(plan);
    }

    // Run both and read each; the inverted state never switches the output, and the level checks
    // must name it before the missing crossings
    let mut results = setup
        .runner
        .run_all(&decks)
        .into_iter()
        .zip(&plans)
        .zip(&decks)
        .map(|((output, plan), deck)| output.and_then(|output| timing::read_point(plan, &output, &deck.name)));
    let reached = results.next().unwrap().unwrap();
    eprintln!("held state: as described, {} figures read", reached.values.len());
    let err = results.next().unwrap().unwrap_err();
    eprintln!("held state: inverted deck refused: {err}");
    eprintln!("held state: done in {:.1} s", started.elapsed().as_secs_f64());
    assert!(err.0.contains("wrong state"), "{err}");
}

#[test]
fn measure_window_past_the_stop_is_refused() {
    let started = Instant::now();
    let setup = Setup::open();
    let decks = timing::point_decks(&setup.description, &setup.subckt, &setup.nominal, &setup.kit.header, 0.0186, 0.001).unwrap();
    let text = &decks[0].0.text;

    // Move the first level check to 1 fs past the stop
    let stop = deck::parse_number(&tran_fields(text)[2]).unwrap();
    let moved_at = deck::num(stop + 1e-15);
    let mut moved_name = None;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if moved_name.is_none() && words.len() > 2 && words[0].eq_ignore_ascii_case(".meas") && words[2].starts_with("lvl_") {
                moved_name = Some(words[2].to_string());
                let at = words.iter().position(|w| w.to_ascii_lowercase().starts_with("at=")).expect("level check has at=");
                let mut changed = words.clone();
                let replaced = format!("at={moved_at}");
                changed[at] = &replaced;
                return changed.join(" ");
            }
            line.to_string()
        })
        .collect();
    let moved = lines.join("\n") + "\n";
    let moved_name = moved_name.expect("deck has a lvl_ measure");
    eprintln!("windows: stop {stop:e} s, {moved_name} moved to at={moved_at}");

    // Check both texts
    deck::check_windows(text).unwrap();
    eprintln!("windows: unchanged deck {} accepted", decks[0].0.name);
    let err = deck::check_windows(&moved).unwrap_err();
    eprintln!("windows: moved deck refused: {err}");
    assert!(err.0.contains(&moved_name), "{err}");
    eprintln!("windows: done in {:.3} s", started.elapsed().as_secs_f64());
}

#[test]
fn capacitance_halves_add_up_at_every_corner() {
    let started = Instant::now();
    let setup = Setup::open();
    let corners = corner::load(&setup.kit, corner::EMBEDDED, "corners.toml").unwrap();

    // Build every capacitance deck of every corner at the middle slew and the first load
    let mut decks = Vec::new();
    let mut plans = Vec::new();
    for corner in &corners {
        for edge in timing::capacitance_edges(&setup.description, 0.3294).unwrap() {
            let (deck, plan) =
                timing::capacitance_deck(&setup.description, &setup.subckt, corner, &setup.kit.header, &edge, 0.001).unwrap();
            decks.push(deck);
            plans.push(plan);
        }
    }
    eprintln!("capacitance halves: running {} decks of {} corners on two workers", decks.len(), corners.len());

    // Read each deck and compare its charge with the sum of its halves
    let mut worst: (f64, String) = (0.0, String::new());
    let mut refused = Vec::new();
    let mut first = None;
    for ((output, plan), deck) in setup.runner.run_all(&decks).into_iter().zip(&plans).zip(&decks) {
        let output = output.unwrap_or_else(|e| panic!("deck {} failed: {e}", deck.name));
        let (whole, sum) = (output.values["chg_e0"], output.values["chg_a0"] + output.values["chg_b0"]);
        let difference = (sum - whole).abs() / whole.abs().max(sum.abs());
        eprintln!("capacitance halves: {}: whole {whole:.5e} C, halves {sum:.5e} C, apart {difference:.2e}", deck.name);
        if difference > worst.0 {
            worst = (difference, deck.name.clone());
        }
        if let Err(e) = timing::read_point(plan, &output, &deck.name) {
            refused.push(e.0);
        }
        first.get_or_insert((output, plan, deck));
    }
    eprintln!("capacitance halves: worst {:.2e} ({}), bound {:e}", worst.0, worst.1, timing::CHARGE_AGREEMENT);
    assert!(refused.is_empty(), "{}", refused.join("\n"));

    // Drop the exponent's last digits from one real charge
    let (mut output, plan, deck) = first.unwrap();
    let whole = output.values["chg_e0"];
    let text = format!("{whole:.5e}");
    let truncated = &text[..text.len() - 1];
    output.values.insert("chg_e0".into(), truncated.parse().unwrap());
    let err = timing::read_point(plan, &output, &deck.name).unwrap_err();
    eprintln!("capacitance halves: chg_e0 read as {truncated} refused: {err}");
    assert!(err.0.starts_with(&format!("deck {}: chg_e0 of ", deck.name)), "{err}");
    eprintln!("capacitance halves: done in {:.1} s", started.elapsed().as_secs_f64());
    assert!(worst.0 <= timing::CHARGE_AGREEMENT / 2.0, "worst {:.2e} in {} leaves under half the bound as margin", worst.0, worst.1);
}
