// Written thresholds: completeness of the noise table, the Liberty envelope against its rows, and
// held states from the operating point
use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use occornernoise::cell::{self, Description};
use occornernoise::noise_table;
use occornernoise::threshold::verify;
use occornernoise::threshold::{self, Figure};

mod common;

use common::Setup;

const CORNERS: [&str; 5] = ["slow", "typical", "fast", "burnin", "nominal"];

fn built(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

/// Keys of build/sample/report/misses.txt
fn left_out() -> BTreeSet<String> {
    let path = built("build/sample/report/misses.txt");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (run `cargo run --release` first)", path.display()));
    text.lines().filter_map(|l| l.split_whitespace().next()).map(str::to_string).collect()
}

#[test]
fn every_pin_has_vil_and_vih_at_every_corner() {
    let left_out = left_out();
    for corner in CORNERS {
        eprintln!("thresholds: noise table of {corner}");
        let rows = noise_table::read_file(&built(&format!("build/sample/noise/{corner}.csv"))).unwrap().rows;
        for (name, _) in cell::EMBEDDED {
            let description = Description::embedded(name).unwrap();
            for pin in &description.inputs {
                if left_out.contains(&format!("{name}/{corner}/{pin}/input_voltage")) {
                    eprintln!("thresholds: {name} {pin} at {corner} is listed as left out");
                    continue;
                }
                for figure in [Figure::Vil, Figure::Vih] {
                    assert!(
                        rows.iter().any(|r| &r.cell == name && r.corner == corner && &r.pin == pin && r.figure == Some(figure)),
                        "{name} {pin} has no {figure} at {corner}"
                    );
                }
            }

            // Every held state was reached: a sweep whose state check failed writes no row
            let states: BTreeSet<&str> = rows.iter().filter(|r| &r.cell == name).map(|r| r.state.as_str()).collect();
            for state in &description.held_state {
                assert!(states.contains(state.name.as_str()), "{name} held state {} has no row at {corner}", state.name);
            }
        }
    }
}

#[test]
fn liberty_figures_are_the_envelope_of_the_rows() {
    for corner in CORNERS {
        eprintln!("thresholds: Liberty input_voltage of {corner} against the lowest VIL and highest VIH of its rows");
        let rows = noise_table::read_file(&built(&format!("build/sample/noise/{corner}.csv"))).unwrap().rows;
        let path = built(&format!("build/sample/lib/occn_{corner}.lib"));
        let text = fs::read_to_string(&path).unwrap();
        for (name, _) in cell::EMBEDDED {
            let description = Description::embedded(name).unwrap();
            let written = verify::read_liberty(&text, &path.display().to_string(), &description).unwrap();
            for (pin, figures) in written {
                let pin_rows: Vec<_> = rows.iter().filter(|r| &r.cell == name && r.pin == pin).collect();
                let Some((vil, vih)) = figures else {
                    assert!(
                        pin_rows.is_empty(),
                        "{name} {pin} at {corner}: rows stand in the noise table for a pin left out of the Liberty"
                    );
                    continue;
                };
                let low = pin_rows.iter().filter(|r| r.figure == Some(Figure::Vil)).filter_map(|r| r.volts).fold(f64::INFINITY, f64::min);
                let high =
                    pin_rows.iter().filter(|r| r.figure == Some(Figure::Vih)).filter_map(|r| r.volts).fold(f64::NEG_INFINITY, f64::max);
                assert!((vil - low).abs() < 2e-6, "{name} {pin} at {corner}: Liberty vil {vil}, lowest row {low}");
                assert!((vih - high).abs() < 2e-6, "{name} {pin} at {corner}: Liberty vih {vih}, highest row {high}");
            }
        }
    }
}

#[test]
fn nodeset_for_the_other_value_is_an_error() {
    eprintln!("held states: CLK in clk1_q1 at nominal, once as described and once with every loop node inverted");
    let setup = Setup::open();
    let (nominal, description, subckt, runner) = (&setup.nominal, &setup.description, &setup.subckt, &setup.runner);

    let nodes = cell::first_stage_nodes(&subckt, "CLK", "VDD", "VSS").unwrap();
    let good = description.case_with("CLK", "clk1_q1", None, &[]).unwrap();
    let mut wrong = good.clone();
    for level in wrong.nodes.values_mut() {
        *level = !*level;
    }
    let mut decks = Vec::new();
    let mut plans = Vec::new();
    for case in [&good, &wrong] {
        let (deck, plan) = threshold::sweep_deck(&description, &subckt, nominal, case, &nodes).unwrap();
        decks.push(deck);
        plans.push(plan);
    }
    let outputs = runner.run_all(&decks);
    let mut results = outputs.into_iter().zip(&plans).zip(&decks).map(|((o, p), d)| threshold::read_sweep(p, &o.unwrap(), &d.name, "run"));

    let reached = results.next().unwrap().unwrap();
    eprintln!("held states: as described, the sweep ends with the stored value {}", if reached.unchanged { "kept" } else { "flipped" });
    let err = results.next().unwrap().unwrap_err();
    eprintln!("held states: inverted nodeset refused: {err}");
    assert!(err.0.contains("state was not reached"), "{err}");
}
