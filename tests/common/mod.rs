// Shared set-up of the ngspice tests
#![allow(dead_code)]

use std::path::PathBuf;

use occornernoise::cell::Description;
use occornernoise::corner::{self, Corner};
use occornernoise::kit::{self, Kit, Subckt};
use occornernoise::pool::Runner;

pub const CELL: &str = "sg13g2_dfrbp_1";

/// The kit, its nominal corner, sg13g2_dfrbp_1 and a two-worker runner in a temporary build folder
pub struct Setup {
    pub kit: Kit,
    pub nominal: Corner,
    pub description: Description,
    pub subckt: Subckt,
    pub runner: Runner,
    _build: tempfile::TempDir,
}

impl Setup {
    pub fn open() -> Setup {
        let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"));
        let kit = Kit::open(&root, "ihp-sg13g2").unwrap();
        let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml").unwrap();
        let nominal = corners.into_iter().find(|c| c.name == "nominal").unwrap();
        let description = Description::embedded(CELL).unwrap();
        let (subckt, _, _) = kit.cell(CELL).unwrap();
        let build = tempfile::tempdir().unwrap();
        let models = kit::content_hash(&kit.paths.models_dir).unwrap();
        let runner = Runner::new(&PathBuf::from("ngspice"), &root, &kit.paths.spiceinit, models, build.path(), 2).unwrap();
        Setup { kit, nominal, description, subckt, runner, _build: build }
    }
}
