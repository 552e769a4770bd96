// Shared set-up of the ngspice tests
#![allow(dead_code)]

use std::path::PathBuf;

use occornernoise::cell::Description;
use occornernoise::corner::{self, Corner};
use occornernoise::kit::{self, Kit, Subckt};
use occornernoise::spice::pool::Runner;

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

/// A cell's description as the CI sample of `signoff/ci-sample.toml` runs it at a corner
pub fn sampled(name: &str, corner: &str) -> Description {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("signoff/ci-sample.toml")).unwrap();
    let cells: Vec<Description> = occornernoise::cell::EMBEDDED.iter().map(|(n, _)| Description::embedded(n).unwrap()).collect();
    let corners: Vec<String> = ["slow", "typical", "fast", "burnin", "nominal"].iter().map(|c| c.to_string()).collect();
    let sample = occornernoise::sample::parse(&text, "signoff/ci-sample.toml", &cells, &corners).unwrap();
    let description = Description::embedded(name).unwrap();
    sample.cells[name].apply(&description, corner)
}

impl Setup {
    /// A corner of corners.toml by name
    pub fn corner(&self, name: &str) -> Corner {
        let corners = corner::load(&self.kit, corner::EMBEDDED, "corners.toml").unwrap();
        corners.into_iter().find(|c| c.name == name).unwrap_or_else(|| panic!("corners.toml has no corner {name}"))
    }
}
