// Immunity searches against ngspice
use std::path::PathBuf;

use occornernoise::immunity;

mod common;

use common::Setup;

#[test]
fn one_point_against_a_ten_times_finer_step() {
    let setup = Setup::open();
    let (nominal, description, subckt, runner) = (&setup.nominal, &setup.description, &setup.subckt, &setup.runner);

    // RESET_B low glitch with Q = 1 and CLK high, 0.25 ns, where the curve still falls steeply
    let case = description.case_with("RESET_B", "clk1_q1", None, &[]).unwrap();
    let steps = immunity::decks::SEARCH_STEPS;
    let finer = immunity::decks::StepSettings { share: steps.share / 10.0, cap_ns: steps.cap_ns / 10.0, ..steps };
    let (lo, hi) = immunity::search::bisect(&description, &subckt, nominal, &runner, &case, 0.25, &steps).unwrap();
    let (fine_lo, fine_hi) = immunity::search::bisect(&description, &subckt, nominal, &runner, &case, 0.25, &finer).unwrap();
    eprintln!(
        "immunity: RESET_B clk1_q1 at 0.25 ns, nominal: {:.1} mV (flips at {:.1} mV), ten times finer step {:.1} mV (flips at {:.1} mV)",
        lo * 1e3,
        hi * 1e3,
        fine_lo * 1e3,
        fine_hi * 1e3
    );
    assert!(hi - lo <= immunity::RESOLUTION_V && fine_hi - fine_lo <= immunity::RESOLUTION_V);
    assert!((lo - fine_lo).abs() <= 0.01 * fine_lo, "{lo} V against {fine_lo} V, more than 1 % apart");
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
