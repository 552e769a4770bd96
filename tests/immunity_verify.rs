// Immunity check runs at the nominal corner
use std::path::Path;

use occornernoise::immunity::verify::{self as immunity_verify, Glitch, Glitcher, Simulator};
use occornernoise::immunity::{self, Outcome};
use occornernoise::noise_table;
use occornernoise::spice::deck;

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

/// Resolution of the comparison of the two ways of reaching a held state (V)
const TRANSFER_RESOLUTION_V: f64 = 1e-4;

/// Limit of that comparison: two steps of its bisection grid, far below the check's tolerance of
/// 15 mV or more
const TRANSFER_LIMIT_V: f64 = 3e-4;

#[test]
fn glitch_runs_from_the_set_up_levels_against_one_transient_through_the_set_up() {
    let setup = Setup::open();
    let (kit, nominal, description, subckt, runner) = (&setup.kit, &setup.nominal, &setup.description, &setup.subckt, &setup.runner);
    let vdd = nominal.vdd;

    // RESET_B held high with Q = 1 and CLK high, at a width where the curve still falls steeply
    let case = description.case_with("RESET_B", "clk1_q1", None, &[]).unwrap();
    let width_ns = 0.1356;
    let nets = immunity_verify::held_nets(description, subckt);
    let text = std::fs::read_to_string(&kit.paths.spice).unwrap();
    let netlist = (kit.paths.spice.file_name().unwrap().to_string_lossy().to_string(), text);

    // One transient: the set-up run's own waves with the trapezoid where the glitch run would
    // start, at the check's step
    let setups = immunity_verify::setup_loops(description, &subckt.ports, &netlist, nominal, &nets, std::slice::from_ref(&case)).unwrap();
    let mut deck = setups[0].deck.clone();
    let setup_lines = deck.runs[0].lines.clone();
    let start_ns = setup_lines
        .iter()
        .find_map(|l| l.strip_prefix("meas tran level_start find v(q) at="))
        .map(|at| at.parse::<f64>().unwrap() * 1e9)
        .unwrap();
    let mut direct = |height_v: f64| -> Result<f64, String> {
        let glitch = Glitch::new(&case, width_ns, height_v);
        let end_ns = start_ns + 1.25 * width_ns + glitch.settle_ns;
        let stop_ns = end_ns + 0.1;
        let step = immunity_verify::check_steps().max_step_ns(width_ns);
        let mut lines = Vec::new();
        for line in setup_lines.iter().filter(|l| l.starts_with("alter @")) {
            let (name, rest) = line["alter @".len()..].split_once("[pwl] = [ ").unwrap();
            let words: Vec<f64> = rest.trim_end_matches(" ]").split_whitespace().map(|w| w.parse().unwrap()).collect();
            let mut points: Vec<(f64, f64)> = words.chunks(2).map(|c| (c[0] * 1e9, c[1])).collect();
            points.pop();
            let level = points.last().unwrap().1;
            if name == "vreset_b" {
                let top = level - height_v;
                points.extend([
                    (start_ns, level),
                    (start_ns + width_ns / 4.0, top),
                    (start_ns + width_ns, top),
                    (start_ns + 1.25 * width_ns, level),
                ]);
            }
            points.push((stop_ns, level));
            let seconds: Vec<(f64, f64)> = points.iter().map(|(t, v)| (t * 1e-9, *v)).collect();
            lines.push(deck::alter_pwl(name, &seconds).unwrap());
        }
        lines.push(format!("tran {:.6e} {:.6e} 0 {:.6e}", step * 1e-9, stop_ns * 1e-9, step * 1e-9));
        lines.push(format!("meas tran level_end find v(q) at={:.6e}", end_ns * 1e-9));
        lines.push("destroy all".into());
        deck.runs[0].lines = lines;
        deck.runs[0].marker = format!("occn-point direct {height_v:e}");
        deck.required = vec!["supply".into(), "level_end".into()];
        runner
            .run_loops_read(std::slice::from_ref(&deck), |_, _, output| Ok(output.values["level_end"]))
            .remove(0)
            .remove(0)
            .map_err(|e| e.0)
    };

    // Bisect with the check's glitch runs and with the one transient side by side
    let bisect = |mut end_at: Box<dyn FnMut(f64) -> f64 + '_>| {
        let (mut held, mut flipped) = (0.0, vdd);
        while flipped - held > TRANSFER_RESOLUTION_V {
            let height = (held + flipped) / 2.0;
            if immunity::outcome(end_at(height), case.stored, vdd).unwrap() == Outcome::Flipped {
                flipped = height;
            } else {
                held = height;
            }
        }
        (held, flipped)
    };
    let mut simulator = Simulator::new(description, subckt, &kit.paths.spice, nominal, runner).unwrap();
    let brackets = std::thread::scope(|scope| {
        let from_levels = scope.spawn(|| {
            bisect(Box::new(|height| simulator.run(&[Glitch::new(&case, width_ns, height)], "transfer").unwrap().remove(0).unwrap()))
        });
        let through_setup = scope.spawn(move || bisect(Box::new(move |height| direct(height).unwrap())));
        [from_levels.join().unwrap(), through_setup.join().unwrap()]
    });
    let [from_levels, through_setup] = brackets.map(|(held, flipped)| (held + flipped) / 2.0);
    eprintln!(
        "immunity check: {} at {width_ns} ns, from the set-up levels {:.2} mV, through the set-up in one transient {:.2} mV, {:+.2} mV",
        case.label(),
        from_levels * 1e3,
        through_setup * 1e3,
        (from_levels - through_setup) * 1e3
    );
    assert!((from_levels - through_setup).abs() <= TRANSFER_LIMIT_V, "{from_levels} V against {through_setup} V");
}
