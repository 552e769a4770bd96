// Immunity check runs at the nominal corner
use std::path::Path;

use occornernoise::immunity::verify::{self as immunity_verify, Glitch, Glitcher, Simulator};
use occornernoise::immunity::{self, Outcome};
use occornernoise::noise_table;

mod common;

use common::Setup;

#[test]
fn full_height_glitches_on_clk_and_reset_b() {
    let setup = Setup::open();
    let (kit, nominal, description, subckt, runner) = (&setup.kit, &setup.nominal, &setup.description, &setup.subckt, &setup.runner);

    // CLK held low with D = 1, and RESET_B held high with Q = 1 at either clock level
    let clk = description.case_with("CLK", "clk0_q0", None, &[]).unwrap();
    assert_eq!(clk.levels_text(), "CLK=0 D=1 RESET_B=1");
    let reset_clk0 = description.case_with("RESET_B", "clk0_q1", None, &[]).unwrap();
    let reset_clk1 = description.case_with("RESET_B", "clk1_q1", None, &[]).unwrap();
    let vdd = nominal.vdd;
    let glitches = vec![
        Glitch::new(&clk, 2.0, vdd),
        Glitch::new(&clk, 0.03, vdd),
        Glitch::new(&reset_clk0, 0.12, vdd),
        Glitch::new(&reset_clk1, 0.12, vdd),
    ];
    let expected = [Outcome::Flipped, Outcome::Held, Outcome::Flipped, Outcome::Flipped];
    for (g, e) in glitches.iter().zip(&expected) {
        eprintln!("immunity check: {} should end {e:?}", g.label());
    }

    // Run each alone, the four in one loop deck
    let mut simulator = Simulator::new(description, subckt, &kit.paths.spice, nominal, runner).unwrap();
    let ends: Vec<f64> = simulator.run(&glitches, "full height").unwrap().into_iter().map(|end| end.unwrap()).collect();
    let found: Vec<Outcome> = glitches.iter().zip(&ends).map(|(g, end)| immunity::outcome(*end, g.case.stored, vdd).unwrap()).collect();
    for ((g, f), end) in glitches.iter().zip(&found).zip(&ends) {
        eprintln!("immunity check: {} ended {f:?} at {end:.4} V", g.label());
    }
    eprintln!(
        "immunity check: {} runs in {} decks, {:.2} s of ngspice analysis",
        simulator.runs, simulator.decks, simulator.analysis_seconds
    );
    assert_eq!(found, expected);
    // Three set-up runs, CLK's two glitches sharing one, in a deck of their own, then the four
    // glitch runs in one deck
    assert_eq!((simulator.runs, simulator.decks), (7, 2));

    // Run the narrow CLK glitch alone in a deck of its own, with nothing from the cache
    let other = Setup::open();
    let mut alone = Simulator::new(&other.description, &other.subckt, &other.kit.paths.spice, &other.nominal, &other.runner).unwrap();
    let single = alone.run(&glitches[1..2], "alone").unwrap().remove(0).unwrap();
    eprintln!("immunity check: {} alone ends at {single:e} V, beside three others at {:e} V", glitches[1].label(), ends[1]);
    assert_eq!(single, ends[1]);
}

#[test]
fn in_bracket_reference_against_a_full_bisection() {
    let setup = Setup::open();
    let (kit, nominal, description, subckt, runner) = (&setup.kit, &setup.nominal, &setup.description, &setup.subckt, &setup.runner);
    let vdd = nominal.vdd;

    // Cut the written RESET_B clk0_q1 table to its interval from 0.25 ns
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/sample/noise/nominal.csv");
    let file = noise_table::read_file(&path).unwrap_or_else(|e| panic!("{e} (run `cargo run --release` first)"));
    let written = file
        .tables
        .iter()
        .find(|t| t.cell == common::CELL && t.corner == "nominal" && t.pin == "RESET_B" && t.state == "clk0_q1")
        .expect("a RESET_B clk0_q1 table at nominal");
    let start = written.points.iter().position(|p| immunity::width_text(p.width_ns) == "0.25").expect("a point at 0.25 ns");
    let mut table = written.clone();
    table.points = written.points[start..start + 2].to_vec();
    let case = description.case_with("RESET_B", "clk0_q1", None, &[]).unwrap();
    assert_eq!(case.levels_text(), table.levels);
    eprintln!(
        "immunity check: {} from {:.4} ns at {:.1} mV to {:.4} ns at {:.1} mV",
        table.label(),
        table.points[0].width_ns,
        table.points[0].height_v * 1e3,
        table.points[1].width_ns,
        table.points[1].height_v * 1e3
    );

    // Run both brackets and the bisection between them
    let mut simulator = Simulator::new(description, subckt, &kit.paths.spice, nominal, runner).unwrap();
    let runs = immunity_verify::run_brackets(&[(&table, &case)], vdd, &mut simulator).unwrap();
    for b in &runs.brackets {
        eprintln!("immunity check: {}", b.describe());
    }
    assert!(runs.failed.is_empty(), "{:?}", runs.failed);
    assert!(runs.brackets.iter().all(|b| b.passes()) && runs.misses.is_empty(), "{:#?}", runs.brackets);
    let [point] = runs.measured.as_slice() else { panic!("{:?}", runs.measured) };
    eprintln!("immunity check: {} in {} runs", point.describe(), point.runs);
    assert!(point.runs <= 5);

    // Bisect afresh from 0 to the supply at 1 mV. The supply is taken as flipped, because the
    // Above bracket below it flipped.
    let (mut held, mut flipped) = (0.0, vdd);
    let mut round = 0;
    while flipped - held > immunity::RESOLUTION_V {
        round += 1;
        let height = (held + flipped) / 2.0;
        let glitch = Glitch::new(&case, point.width_ns, height);
        let found = immunity_verify::outcomes(&mut simulator, &[glitch], vdd, &format!("full bisection round {round}")).unwrap();
        if found[0] == Ok(Outcome::Flipped) {
            flipped = height;
        } else {
            held = height;
        }
    }
    let full = (held + flipped) / 2.0;
    let limit = immunity::tolerance(point.model_v) / 32.0 + 1e-3;
    eprintln!(
        "immunity check: full bisection gives {:.2} mV in {round} rounds, {:+.2} mV from the in-bracket {:.2} mV (limit {:.2} mV); \
         {} runs in {} decks, {:.1} s of ngspice analysis",
        full * 1e3,
        (point.reference_v - full) * 1e3,
        point.reference_v * 1e3,
        limit * 1e3,
        simulator.runs,
        simulator.decks,
        simulator.analysis_seconds
    );
    assert!((point.reference_v - full).abs() <= limit);
}
