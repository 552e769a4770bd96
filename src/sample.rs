// CI sample file
use std::collections::{BTreeMap, BTreeSet};

use serde::Deserialize;

use crate::cell::Description;
use crate::error::{Error, Result};
use crate::fail;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    cell: Vec<CellEntry>,
}

/// One cell of the sample as the file gives it
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellEntry {
    name: String,
    /// Corners at which every arc and case of the cell runs
    #[serde(default)]
    whole: Vec<String>,
    /// Arcs run at the other corners, as "<related pin> <timing type>"
    arcs: Vec<String>,
    /// Pins whose threshold cases run at the other corners
    thresholds: Vec<String>,
    /// Immunity cases run at the other corners, by their label
    immunity: Vec<String>,
}

/// What one cell runs at the corners where it is not whole
#[derive(Debug, Clone, PartialEq)]
pub struct CellSample {
    pub whole: BTreeSet<String>,
    pub arcs: BTreeSet<(String, String)>,
    pub thresholds: BTreeSet<String>,
    pub immunity: BTreeSet<String>,
}

impl CellSample {
    /// True where the cell runs whole at this corner
    pub fn is_whole(&self, corner: &str) -> bool {
        self.whole.contains(corner)
    }

    /// The cell's description as the sample runs it at this corner
    pub fn apply(&self, description: &Description, corner: &str) -> Description {
        let mut narrowed = description.clone();
        if !self.is_whole(corner) {
            narrowed.sampled_immunity = Some(self.immunity.clone());
        }
        narrowed
    }
}

/// The sample of every embedded cell, by cell name
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub cells: BTreeMap<String, CellSample>,
}

/// Read a sample file and check it against the cells and corner names of the run. Every cell must
/// stand in it exactly once, and every arc, pin, case and corner it names must exist.
pub fn parse(text: &str, source: &str, cells: &[Description], corners: &[String]) -> Result<Sample> {
    let file: File = toml::from_str(text).map_err(|e| Error(format!("{source}: {e}")))?;
    let mut sampled = BTreeMap::new();
    for entry in file.cell {
        let Some(description) = cells.iter().find(|d| d.name == entry.name) else {
            fail!("{source}: cell {} is not one of the embedded cells", entry.name);
        };
        let cell = check_cell(&entry, description, corners).map_err(|e| Error(format!("{source}: cell {}: {e}", entry.name)))?;
        if sampled.insert(entry.name.clone(), cell).is_some() {
            fail!("{source}: cell {} is listed twice", entry.name);
        }
    }
    for d in cells {
        if !sampled.contains_key(&d.name) {
            fail!("{source}: the embedded cell {} is missing", d.name);
        }
    }
    Ok(Sample { cells: sampled })
}

fn check_cell(entry: &CellEntry, description: &Description, corners: &[String]) -> Result<CellSample> {
    // Corners
    let mut whole = BTreeSet::new();
    for corner in &entry.whole {
        if !corners.contains(corner) {
            fail!("corner {corner} is not a corner of the run ({})", corners.join(", "));
        }
        if !whole.insert(corner.clone()) {
            fail!("corner {corner} is listed twice");
        }
    }

    // Arcs: one of every timing type and of every related pin that carries Liberty immunity
    let mut arcs = BTreeSet::new();
    for text in &entry.arcs {
        let Some((pin, kind)) = text.split_once(' ') else { fail!("arc `{text}` is not `<related pin> <timing type>`") };
        if !description.arc.iter().any(|a| a.related_pin == pin && a.timing_type == kind) {
            fail!("arc `{text}` is not an arc of the cell");
        }
        if !arcs.insert((pin.to_string(), kind.to_string())) {
            fail!("arc `{text}` is listed twice");
        }
    }
    for spec in &description.arc {
        if !arcs.iter().any(|(_, kind)| kind == &spec.timing_type) {
            fail!("no arc of timing type {} is sampled", spec.timing_type);
        }
    }
    for pin in description.inputs.iter().filter(|p| !description.is_data(p)) {
        if description.arc.iter().any(|a| &a.related_pin == pin) && !arcs.iter().any(|(related, _)| related == pin) {
            fail!("no arc of {pin} is sampled, and its immunity needs a timing group");
        }
    }

    // Every arc runs, because the timing stage does not narrow its edges yet
    for spec in &description.arc {
        if !arcs.contains(&(spec.related_pin.clone(), spec.timing_type.clone())) {
            fail!("arc `{} {}` is left out, and a sample that leaves out arcs is not supported yet", spec.related_pin, spec.timing_type);
        }
    }

    // Threshold pins, all of them for the same reason
    let mut thresholds = BTreeSet::new();
    for pin in &entry.thresholds {
        if !description.inputs.contains(pin) {
            fail!("threshold pin {pin} is not an input of the cell");
        }
        if !thresholds.insert(pin.clone()) {
            fail!("threshold pin {pin} is listed twice");
        }
    }
    if let Some(pin) = description.inputs.iter().find(|p| !thresholds.contains(*p)) {
        fail!("threshold pin {pin} is left out, and a sample that leaves out threshold pins is not supported yet");
    }

    // Immunity cases by label
    let labels: BTreeSet<String> = description
        .inputs
        .iter()
        .map(|p| description.cases(p))
        .collect::<Result<Vec<_>>>()?
        .into_iter()
        .flatten()
        .map(|c| c.label())
        .collect();
    let mut immunity = BTreeSet::new();
    for label in &entry.immunity {
        if !labels.contains(label) {
            fail!("immunity case `{label}` is not a case of the cell");
        }
        if !immunity.insert(label.clone()) {
            fail!("immunity case `{label}` is listed twice");
        }
    }
    Ok(CellSample { whole, arcs, thresholds, immunity })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::expect_error;

    const FILE: &str = include_str!("../signoff/ci-sample.toml");

    fn corners() -> Vec<String> {
        ["slow", "typical", "fast", "burnin", "nominal"].iter().map(|c| c.to_string()).collect()
    }

    fn cells() -> Vec<Description> {
        crate::cell::EMBEDDED.iter().map(|(name, _)| Description::embedded(name).unwrap()).collect()
    }

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    // The committed file with one line of the dfrbp_1 entry replaced
    fn edited(from: &str, to: &str) -> String {
        assert!(FILE.contains(from), "{from} not in the sample file");
        FILE.replacen(from, to, 1)
    }

    #[test]
    fn committed_sample_holds_every_embedded_cell() {
        eprintln!("sample: the committed file reads, holds every embedded cell, and keeps sg13g2_dfrbp_1 whole at nominal");
        let sample = parse(FILE, "ci-sample.toml", &cells(), &corners()).unwrap();
        assert_eq!(sample.cells.len(), cells().len());
        assert!(sample.cells["sg13g2_dfrbp_1"].is_whole("nominal"));
    }

    #[test]
    fn missing_unknown_or_repeated_cell_fails() {
        eprintln!("sample: a missing embedded cell, a made-up cell and a cell listed twice are refused");
        let without: String = FILE.replace("name = \"sg13g2_dfrbp_1\"", "name = \"nokit_dfrbp_1\"");
        expect_error(&parse(&without, "s", &cells(), &corners()), &["nokit_dfrbp_1 is not one of the embedded cells"]);
        let mut two = cells();
        two.push(Description { name: "sg13g2_other".into(), ..dfrbp() });
        expect_error(&parse(FILE, "s", &two, &corners()), &["embedded cell sg13g2_other is missing"]);
        let twice = format!("{FILE}\n{}", &FILE[FILE.find("[[cell]]").unwrap()..]);
        expect_error(&parse(&twice, "s", &cells(), &corners()), &["listed twice"]);
        expect_error(&parse("[[cell]]\nname = 1\n", "s", &cells(), &corners()), &["s:"]);
        expect_error(&parse("", "s", &cells(), &corners()), &["missing field `cell`"]);
    }

    #[test]
    fn unknown_arc_pin_case_or_corner_fails() {
        eprintln!("sample: an arc, threshold pin, immunity case or corner that the cell does not have is refused");
        let cases = [
            ("\"CLK rising_edge\"", "\"CLK falling_edge\"", "arc `CLK falling_edge` is not an arc of the cell"),
            ("\"CLK rising_edge\"", "\"CLK\"", "is not `<related pin> <timing type>`"),
            ("thresholds = [\"CLK\"", "thresholds = [\"SCE\"", "threshold pin SCE is not an input"),
            ("whole = [\"nominal\"]", "whole = [\"nocorner\"]", "corner nocorner is not a corner of the run"),
            (
                "\"CLK clk1_q1 CLK=1 D=0 RESET_B=1\"",
                "\"CLK clk1_q1 CLK=1 D=1 RESET_B=1\"",
                "immunity case `CLK clk1_q1 CLK=1 D=1 RESET_B=1`",
            ),
        ];
        for (from, to, says) in cases {
            expect_error(&parse(&edited(from, to), "s", &cells(), &corners()), &[says]);
        }
    }

    #[test]
    fn arcs_of_every_type_and_immunity_pin_are_needed() {
        eprintln!("sample: leaving out the only preset arc or every arc of RESET_B is refused");
        let without_preset = edited(", \"RESET_B preset\"", "");
        expect_error(&parse(&without_preset, "s", &cells(), &corners()), &["no arc of timing type preset"]);
        let mut no_reset = dfrbp();
        no_reset.arc.retain(|a| a.related_pin != "RESET_B");
        let entry = CellEntry {
            name: no_reset.name.clone(),
            whole: vec![],
            arcs: vec!["CLK rising_edge".into()],
            thresholds: no_reset.inputs.clone(),
            immunity: vec![],
        };
        assert!(check_cell(&entry, &no_reset, &corners()).is_ok());
        let mut reset_only_clock = dfrbp();
        reset_only_clock.arc.iter_mut().filter(|a| a.related_pin == "RESET_B").for_each(|a| a.timing_type = "rising_edge".into());
        expect_error(&check_cell(&entry, &reset_only_clock, &corners()), &["no arc of RESET_B is sampled"]);
    }

    #[test]
    fn immunity_cases_follow_the_corner() {
        eprintln!(
            "sample: every case runs where the cell is whole, the listed cases elsewhere, and a pin is complete only with all of its cases"
        );
        let sample = parse(FILE, "s", &cells(), &corners()).unwrap();
        let cell = &sample.cells["sg13g2_dfrbp_1"];
        let d = dfrbp();
        let nominal = cell.apply(&d, "nominal");
        for pin in &d.inputs {
            assert_eq!(nominal.immunity_cases(pin).unwrap().len(), d.cases(pin).unwrap().len());
            assert!(nominal.immunity_complete(pin).unwrap());
        }

        // One case of CLK listed: that case alone, and CLK's envelope incomplete; every case of RESET_B listed
        let mut one = cell.clone();
        one.immunity = ["CLK clk1_q1 CLK=1 D=0 RESET_B=1".to_string()].into_iter().collect();
        one.immunity.extend(d.cases("RESET_B").unwrap().iter().map(|c| c.label()));
        let slow = one.apply(&d, "slow");
        let clk = slow.immunity_cases("CLK").unwrap();
        assert_eq!(clk.iter().map(|c| c.label()).collect::<Vec<_>>(), ["CLK clk1_q1 CLK=1 D=0 RESET_B=1"]);
        assert!(!slow.immunity_complete("CLK").unwrap());
        assert!(slow.immunity_complete("RESET_B").unwrap());
        assert!(slow.immunity_cases("D").unwrap().is_empty());
        assert!(one.apply(&d, "nominal").immunity_complete("CLK").unwrap());
    }
}
