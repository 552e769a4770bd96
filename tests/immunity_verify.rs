// Immunity check runs at the nominal corner
use occornernoise::immunity::Outcome;
use occornernoise::immunity_verify::{self, Glitch, Simulator};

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

    // Run them in decks grouped by width
    let mut simulator = Simulator::new(&description, &subckt.ports, &kit.paths.spice, nominal, &runner);
    let found = immunity_verify::outcomes(&mut simulator, &glitches, vdd, "full height").unwrap();
    for (g, f) in glitches.iter().zip(&found) {
        eprintln!("immunity check: {} ended {f:?}", g.label());
    }
    eprintln!(
        "immunity check: {} instance-runs in {} decks, {:.2} s of ngspice analysis",
        simulator.runs, simulator.decks, simulator.analysis_seconds
    );
    assert_eq!(found, expected);
    assert_eq!(simulator.decks, 3);
}
