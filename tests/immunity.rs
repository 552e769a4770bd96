// Immunity searches against ngspice
use std::path::PathBuf;

use occornernoise::cell::Description;
use occornernoise::corner;
use occornernoise::immunity;
use occornernoise::kit::{self, Kit};
use occornernoise::pool::Runner;

#[test]
fn one_point_against_a_ten_times_finer_step() {
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"));
    let kit = Kit::open(&root, "ihp-sg13g2").unwrap();
    let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml").unwrap();
    let nominal = corners.iter().find(|c| c.name == "nominal").unwrap();
    let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
    let (subckt, _, _) = kit.cell("sg13g2_dfrbp_1").unwrap();
    let build = tempfile::tempdir().unwrap();
    let models = kit::content_hash(&kit.paths.models_dir).unwrap();
    let runner = Runner::new(&PathBuf::from("ngspice"), &root, &kit.paths.spiceinit, models, build.path(), 2).unwrap();

    // RESET_B low glitch with Q = 1 and CLK high, 0.25 ns, where the curve still falls steeply
    let case = description.case_with("RESET_B", "clk1_q1", None, &[]).unwrap();
    let (lo, hi) = immunity::bisect(&description, &subckt, nominal, &runner, &case, 0.25, 1.0).unwrap();
    let (fine_lo, fine_hi) = immunity::bisect(&description, &subckt, nominal, &runner, &case, 0.25, 10.0).unwrap();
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
