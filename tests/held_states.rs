// Held states from the operating point: a nodeset for the wrong stored value is caught
use std::path::PathBuf;

use occornernoise::cell::{self, Description};
use occornernoise::corner;
use occornernoise::kit::{self, Kit};
use occornernoise::pool::Runner;
use occornernoise::threshold;

#[test]
fn nodeset_for_the_other_value_is_an_error() {
    eprintln!("held states: CLK in clk1_q1 at nominal, once as described and once with every loop node inverted");
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"));
    let kit = Kit::open(&root, "ihp-sg13g2").unwrap();
    let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml").unwrap();
    let nominal = corners.iter().find(|c| c.name == "nominal").unwrap();
    let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
    let (subckt, _, _) = kit.cell("sg13g2_dfrbp_1").unwrap();
    let build = tempfile::tempdir().unwrap();
    let models = kit::content_hash(&kit.paths.models_dir).unwrap();
    let runner = Runner::new(&PathBuf::from("ngspice"), &root, &kit.paths.spiceinit, models, build.path(), 2).unwrap();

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
