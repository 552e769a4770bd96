// Pin capacitance against a second simulation
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use liberty_db::{DefaultCtx, Library, PinId};
use occornernoise::kit::Kit;

/// Charge D from 0 V with a constant current and time the swing: C = I t / V. The cell is held
/// as in the timing sequence when D moves (CLK low, RESET_B high).
const D_DECK: &str = "* D pin capacitance by constant-current charging
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
vdd vdd 0 1.2
vclk clk 0 0
vrst reset_b 0 1.2
rleak d 0 1e9
iin 0 d pwl(0 0 1n 0 1.001n 1u)
x0 q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
.tran 2p 8n
.meas tran t_low when v(d)=0.012 rise=1
.meas tran t_high when v(d)=1.188 rise=1
.end
";

/// Drive RESET_B with the 0.549 ns ramp of the middle slew index (0.3294 ns from 20 to 80 %) and
/// copy the current through a series sense source into 1 pF, so that each millivolt of v(charge)
/// over an edge is 1 fC. The rise leaves the clear from CLK = 0, D = 1. The fall clears a stored 1
/// with CLK = 0, D = 0, set up by a clock pulse with D = 1.
const RESET_B_DECK: &str = "* RESET_B pin capacitance by the charge of one ramp
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
.option minbreak=1e-14
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 3n 0 3.549n 1.2 5n 1.2 5.549n 0)
vd d 0 pwl(0 1.2 7n 1.2 7.549n 0)
vrst drive 0 pwl(0 0 1n 0 1.549n 1.2 9n 1.2 9.549n 0)
vsense drive reset_b 0
fcopy 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1e9
x0 q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
cq q 0 1f
cqn qn 0 1f
.tran 2p 12n
.meas tran rise_start find v(charge) at=1n
.meas tran rise_end find v(charge) at=1.549n
.meas tran fall_start find v(charge) at=9n
.meas tran fall_end find v(charge) at=9.549n
.meas tran q_after_rise find v(q) at=2.5n
.meas tran q_before_fall find v(q) at=9n
.meas tran q_after_fall find v(q) at=11n
.end
";

fn simulate(deck: &str) -> String {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"));
    let kit = Kit::open(&root, "ihp-sg13g2").unwrap();
    let (subckt, _, _) = kit.cell("sg13g2_dfrbp_1").unwrap();

    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join("deck.sp"), deck).unwrap();
    fs::write(folder.path().join("cell.sp"), &subckt.text).unwrap();
    fs::copy(&kit.paths.spiceinit, folder.path().join(".spiceinit")).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder.path())
        .env("PDK_ROOT", &root)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be installed");
    assert!(output.status.success(), "ngspice failed:\n{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn measured(text: &str, name: &str) -> f64 {
    let line = text.lines().find(|l| l.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no {name} in:\n{text}"));
    line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
}

/// Rise and fall capacitance of one input pin in the nominal library, pF
fn written(pin: &str) -> (f64, f64) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/sample/lib/occn_nominal.lib");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (run `cargo run --release` first)", path.display()));
    let library = Library::<DefaultCtx>::parse_lib(&text, None).unwrap();
    let cell = library.cell.get("sg13g2_dfrbp_1").unwrap();
    let pin = cell.pin.get(&PinId::from(pin)).unwrap_or_else(|| panic!("no pin {pin}"));
    (pin.rise_capacitance.expect("rise_capacitance"), pin.fall_capacitance.expect("fall_capacitance"))
}

#[test]
fn d_capacitance_matches_constant_current_charging() {
    eprintln!("capacitance: D rise capacitance at nominal against constant-current charging");
    let text = simulate(D_DECK);
    let seconds = measured(&text, "t_high") - measured(&text, "t_low");
    let second = 1e-6 * seconds / (0.98 * 1.2) * 1e12;

    let (written, _) = written("D");
    eprintln!("capacitance: written {written:.5} pF, constant-current {second:.5} pF");
    assert!((written / second - 1.0).abs() < 0.15, "written {written} pF against {second} pF");
}

#[test]
fn reset_b_capacitance_matches_a_copied_charge_on_both_edges() {
    eprintln!("capacitance: RESET_B rise and fall capacitance at nominal against a charge copied into 1 pF");
    let text = simulate(RESET_B_DECK);

    // Check the cell state around each edge
    let (q_after_rise, q_before_fall, q_after_fall) =
        (measured(&text, "q_after_rise"), measured(&text, "q_before_fall"), measured(&text, "q_after_fall"));
    eprintln!("capacitance: Q at {q_after_rise:.3} V after the rise, {q_before_fall:.3} V before and {q_after_fall:.3} V after the fall");
    assert!(q_after_rise < 0.06, "Q must stay cleared after RESET_B rises");
    assert!(q_before_fall > 1.14, "Q must hold a 1 before RESET_B falls");
    assert!(q_after_fall < 0.06, "Q must be cleared after RESET_B falls");

    // Convert volts on 1 pF (pC) to pF over the 1.2 V swing
    let rise = (measured(&text, "rise_end") - measured(&text, "rise_start")) / 1.2;
    let fall = (measured(&text, "fall_start") - measured(&text, "fall_end")) / 1.2;
    let (written_rise, written_fall) = written("RESET_B");
    let rise_error = written_rise / rise - 1.0;
    let fall_error = written_fall / fall - 1.0;
    eprintln!("capacitance: rise written {written_rise:.6} pF, copied {rise:.6} pF ({:+.2} %)", rise_error * 100.0);
    eprintln!("capacitance: fall written {written_fall:.6} pF, copied {fall:.6} pF ({:+.2} %)", fall_error * 100.0);

    // Bound each edge at 1 %, well under half the gap between them. The nominal library of the CI
    // run of commit 6a2126c writes 0.004418 pF rising and 0.004093 pF falling, 7.9 % apart, and
    // this deck came within 0.02 % of both.
    assert!((rise / fall - 1.0).abs() > 0.02, "the copied edges {rise} and {fall} pF no longer tell a swap apart");
    assert!(rise_error.abs() < 0.01, "rise written {written_rise} pF against {rise} pF");
    assert!(fall_error.abs() < 0.01, "fall written {written_fall} pF against {fall} pF");
}
