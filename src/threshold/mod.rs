// Unity-slope thresholds
pub mod verify;

use std::collections::BTreeMap;
use std::fmt;

use crate::cell::{self, Case, Description};
use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::Subckt;
use crate::spice::deck::{self, Deck};
use crate::spice::output::SpiceOutput;
use crate::spice::pool::Runner;

pub const TEMPLATE: &str = include_str!("../../templates/threshold.sp");

/// DC sweep step (V); the two instances sit half a step either side of the sweep value
pub const SWEEP_STEP: f64 = 1e-3;

/// The observed output counts as at a rail within this share of the supply
pub const LEVEL_SHARE: f64 = 0.1;

/// Gain at which the thresholds are taken
pub const UNITY_GAIN: f64 = -1.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Figure {
    Vil,
    Vih,
}

impl fmt::Display for Figure {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Figure::Vil => "vil",
            Figure::Vih => "vih",
        })
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Crossing {
    First,
    Last,
}

impl fmt::Display for Crossing {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Crossing::First => "first",
            Crossing::Last => "last",
        })
    }
}

/// Sweep direction, from the pin's held level toward the other rail
pub fn sweep_name(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// Which threshold a crossing gives: the first crossing of a sweep from low is VIL and of a
/// sweep from high VIH, and the last crossing gives the far side.
pub fn figure_of(rising: bool, crossing: Crossing) -> Figure {
    match (rising, crossing) {
        (true, Crossing::First) | (false, Crossing::Last) => Figure::Vil,
        (false, Crossing::First) | (true, Crossing::Last) => Figure::Vih,
    }
}

/// Gain of one first-stage node over one sweep
#[derive(Debug, Clone, PartialEq)]
pub struct NodeGain {
    pub node: String,
    pub min_gain: f64,
    pub first: Option<f64>,
    pub last: Option<f64>,
}

/// One case's sweep, read back
#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub case: Case,
    pub rising: bool,
    /// The observed output ended at the stored value
    pub unchanged: bool,
    pub nodes: Vec<NodeGain>,
    pub run: String,
}

/// One per-state row of the noise table: a threshold, or a node that the sweep left below unity gain
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub state: String,
    pub levels: String,
    pub sweep: String,
    pub node: String,
    pub figure: Option<Figure>,
    pub crossing: Option<Crossing>,
    pub volts: Option<f64>,
    pub min_gain: f64,
    pub run: String,
}

/// What the deck reader needs to know about a sweep deck
#[derive(Debug, Clone)]
pub struct SweepPlan {
    pub case: Case,
    pub nodes: Vec<String>,
    pub observed: String,
    pub vdd: f64,
    pub rising: bool,
}

fn spice_node(name: &str) -> String {
    name.to_lowercase()
}

/// Build the DC sweep deck of one case: the pin swept from its held level to the other rail,
/// two instances half a step either side, and the gain of each first-stage node.
pub fn sweep_deck(description: &Description, subckt: &Subckt, corner: &Corner, case: &Case, nodes: &[String]) -> Result<(Deck, SweepPlan)> {
    if nodes.is_empty() {
        fail!("{}: pin {} has no first-stage node", description.name, case.pin);
    }
    let vdd = corner.vdd;
    let rising = !case.held();
    let (start, stop) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let pin = spice_node(&case.pin);
    let below = format!("{pin}_below");
    let above = format!("{pin}_above");

    // Held inputs
    let mut sources = String::new();
    for (input, level) in case.levels.iter().filter(|(p, _)| **p != case.pin) {
        let node = spice_node(input);
        sources.push_str(&format!("v{node} {node} 0 {}\n", if *level { vdd } else { 0.0 }));
    }

    // Two instances and the loop nodes of each
    let mut instances = String::new();
    let mut nodeset = String::new();
    for (i, pin_node) in [&below, &above].into_iter().enumerate() {
        let ports: Vec<String> = subckt
            .ports
            .iter()
            .map(|p| {
                if p == &case.pin {
                    pin_node.clone()
                } else if description.outputs.contains(p) {
                    format!("{}_{i}", spice_node(p))
                } else if p == &description.power {
                    "vdd".into()
                } else if p == &description.ground {
                    "vss".into()
                } else {
                    spice_node(p)
                }
            })
            .collect();
        instances.push_str(&format!("x{i} {} {}\n", ports.join(" "), subckt.name));
        let levels: Vec<String> =
            case.nodes.iter().map(|(node, high)| format!("v(x{i}.{})={}", spice_node(node), if *high { vdd } else { 0.0 })).collect();
        nodeset.push_str(&deck::wrap(&format!(".nodeset {}", levels.join(" "))));
        nodeset.push('\n');
    }

    // Gains and measurements
    let mut gains = String::new();
    let mut measures = String::new();
    let mut required = Vec::new();
    let mut optional = Vec::new();
    for (k, node) in nodes.iter().enumerate() {
        let node = spice_node(node);
        gains.push_str(&format!("bgain{k} gain{k} 0 v=(v(x1.{node})-v(x0.{node}))/{}\n", deck::num(SWEEP_STEP)));
        measures.push_str(&format!(".meas dc gmin{k} min v(gain{k})\n"));
        measures.push_str(&format!(".meas dc first{k} when v(gain{k})={UNITY_GAIN} cross=1\n"));
        measures.push_str(&format!(".meas dc last{k} when v(gain{k})={UNITY_GAIN} cross=last\n"));
        required.push(format!("gmin{k}"));
        optional.push(format!("first{k}"));
        optional.push(format!("last{k}"));
    }

    // State in the first step and in the last, half a step inside each end: ngspice refuses a
    // point at an end that rounding has moved out of the sweep
    let observed = spice_node(&description.observed);
    let inward = (stop - start).signum() * SWEEP_STEP / 2.0;
    let end = stop - inward;
    for i in 0..2 {
        measures.push_str(&format!(".meas dc start{i} find v({observed}_{i}) at={}\n", deck::num(start + inward)));
        measures.push_str(&format!(".meas dc end{i} find v({observed}_{i}) at={}\n", deck::num(end)));
        required.push(format!("start{i}"));
        required.push(format!("end{i}"));
    }

    // Name the loop levels in the title, because two decks of one case can differ only in them
    let loop_levels: Vec<String> = case.nodes.iter().map(|(node, high)| format!("{node}={}", *high as u8)).collect();
    let title = format!(
        "{} threshold at {}: {} swept from {}, loop {}",
        description.name,
        corner.name,
        case.label(),
        case.held() as u8,
        loop_levels.join(" ")
    );
    let mut values = BTreeMap::new();
    values.insert("title", title);
    values.insert("section", corner.section.clone());
    values.insert("netlist", "cell.sp".to_string());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{vdd}"));
    values.insert("sources", sources.trim_end().to_string());
    values.insert("start", deck::num(start));
    values.insert("stop", deck::num(stop));
    values.insert("step", deck::num(if rising { SWEEP_STEP } else { -SWEEP_STEP }));
    values.insert("below", below);
    values.insert("above", above);
    values.insert("minus_half", deck::num(-SWEEP_STEP / 2.0));
    values.insert("plus_half", deck::num(SWEEP_STEP / 2.0));
    values.insert("instances", instances.trim_end().to_string());
    values.insert("nodeset", nodeset.trim_end().to_string());
    values.insert("gains", gains.trim_end().to_string());
    values.insert("measures", measures.trim_end().to_string());
    let text = deck::render(TEMPLATE, &values)?;
    let name =
        format!("{}/{}/threshold/{}/{}/{}", description.name, corner.name, case.pin, case.state, case.levels_text().replace(' ', ","));
    Ok((
        Deck { name, text, files: vec![("cell.sp".into(), subckt.text.clone())], includes: vec![], required, optional },
        SweepPlan { case: case.clone(), nodes: nodes.to_vec(), observed: description.observed.clone(), vdd, rising },
    ))
}

fn value(output: &SpiceOutput, name: &str, deck: &str) -> Result<f64> {
    output.values.get(name).copied().ok_or_else(|| Error(format!("deck {deck}: no value for {name}")))
}

/// True where a level lies within the level share of the rail that stands for the value
pub fn at_level(volts: f64, high: bool, vdd: f64) -> bool {
    let rail = if high { vdd } else { 0.0 };
    (volts - rail).abs() <= LEVEL_SHARE * vdd
}

/// Read one sweep: check the held state at the first point, find whether it held to the end,
/// and collect each node's gain figures.
pub fn read_sweep(plan: &SweepPlan, output: &SpiceOutput, deck: &str, run: &str) -> Result<Sweep> {
    let case = &plan.case;
    let stored = case.stored;
    let mut unchanged = true;
    for i in 0..2 {
        let start = value(output, &format!("start{i}"), deck)?;
        if !at_level(start, stored, plan.vdd) {
            fail!(
                "deck {deck}: {} of instance {i} is at {start:.3} V at the first sweep point where the held state {} stores {}; the state was not reached",
                plan.observed,
                case.state,
                stored as u8
            );
        }
        let end = value(output, &format!("end{i}"), deck)?;
        if at_level(end, !stored, plan.vdd) {
            unchanged = false;
        } else if !at_level(end, stored, plan.vdd) {
            fail!("deck {deck}: {} of instance {i} ends the sweep at {end:.3} V, between the rails", plan.observed);
        }
    }

    let mut nodes = Vec::new();
    for (k, node) in plan.nodes.iter().enumerate() {
        let min_gain = value(output, &format!("gmin{k}"), deck)?;
        let first = output.values.get(&format!("first{k}")).copied();
        let last = output.values.get(&format!("last{k}")).copied();
        let sensitised = min_gain <= UNITY_GAIN;
        if sensitised && (first.is_none() || last.is_none()) {
            fail!("deck {deck}: node {node} reaches a gain of {min_gain:.3} but a crossing of {UNITY_GAIN} was not found");
        }
        if !sensitised && (first.is_some() || last.is_some()) {
            fail!("deck {deck}: node {node} crosses a gain of {UNITY_GAIN} although its least gain is {min_gain:.3}");
        }
        check_crossings(plan, node, first, last, deck)?;
        nodes.push(NodeGain { node: node.clone(), min_gain, first, last });
    }
    Ok(Sweep { case: case.clone(), rising: plan.rising, unchanged, nodes, run: run.to_string() })
}

/// Refuse a crossing outside the sweep, or a first crossing that comes after the last.
/// Both ends of the sweep count as inside, and equal crossings are in order.
fn check_crossings(plan: &SweepPlan, node: &str, first: Option<f64>, last: Option<f64>, deck: &str) -> Result<()> {
    let sweep = if plan.rising { "rising" } else { "falling" };

    // Check every crossing lies in the sweep
    for (crossing, volts) in [(Crossing::First, first), (Crossing::Last, last)] {
        let Some(volts) = volts else { continue };
        if !(0.0..=plan.vdd).contains(&volts) {
            fail!(
                "deck {deck}: node {node} has its {crossing} crossing ({}) at {volts:.6} V, outside the {sweep} sweep from 0 to {} V",
                figure_of(plan.rising, crossing),
                plan.vdd
            );
        }
    }

    // Check the first comes before the last
    let (Some(first), Some(last)) = (first, last) else { return Ok(()) };
    let reversed = if plan.rising { first > last } else { first < last };
    if reversed {
        fail!(
            "deck {deck}: node {node} has its first crossing ({}) at {first:.6} V {} its last ({}) at {last:.6} V on a {sweep} sweep",
            figure_of(plan.rising, Crossing::First),
            if plan.rising { "above" } else { "below" },
            figure_of(plan.rising, Crossing::Last)
        );
    }
    Ok(())
}

/// Rows of one sweep: the first crossing of every sensitised node, the last crossing too where
/// the stored value held, and one row for each node that stays below unity gain.
pub fn rows_of(sweep: &Sweep, cell: &str, corner: &str) -> Vec<Row> {
    let mut rows = Vec::new();
    let row = |node: &NodeGain, crossing: Option<Crossing>, volts: Option<f64>| Row {
        cell: cell.to_string(),
        corner: corner.to_string(),
        pin: sweep.case.pin.clone(),
        state: sweep.case.state.clone(),
        levels: sweep.case.levels_text(),
        sweep: sweep_name(sweep.rising).to_string(),
        node: node.node.clone(),
        figure: crossing.map(|c| figure_of(sweep.rising, c)),
        crossing,
        volts,
        min_gain: node.min_gain,
        run: sweep.run.clone(),
    };
    for node in &sweep.nodes {
        match (node.first, node.last) {
            (Some(first), Some(last)) => {
                rows.push(row(node, Some(Crossing::First), Some(first)));
                if sweep.unchanged {
                    rows.push(row(node, Some(Crossing::Last), Some(last)));
                }
            }
            _ => rows.push(row(node, None, None)),
        }
    }
    rows
}

/// Envelope over held states and nodes: the lowest VIL and the highest VIH of each pin
pub fn envelope(rows: &[Row]) -> BTreeMap<String, (Option<f64>, Option<f64>)> {
    let mut pins: BTreeMap<String, (Option<f64>, Option<f64>)> = BTreeMap::new();
    for row in rows {
        let entry = pins.entry(row.pin.clone()).or_default();
        let (Some(figure), Some(volts)) = (row.figure, row.volts) else { continue };
        match figure {
            Figure::Vil => entry.0 = Some(entry.0.map_or(volts, |v| v.min(volts))),
            Figure::Vih => entry.1 = Some(entry.1.map_or(volts, |v| v.max(volts))),
        }
    }
    pins
}

/// VIL and VIH of every input pin, or an error naming each pin that lacks one
pub fn complete(rows: &[Row], inputs: &[String], cell: &str, corner: &str) -> Result<BTreeMap<String, (f64, f64)>> {
    let envelope = envelope(rows);
    let mut done = BTreeMap::new();
    let mut missing = Vec::new();
    for pin in inputs {
        match envelope.get(pin) {
            Some((Some(vil), Some(vih))) => {
                done.insert(pin.clone(), (*vil, *vih));
            }
            Some((vil, vih)) => {
                let lacks: Vec<&str> =
                    [(vil.is_none(), "VIL"), (vih.is_none(), "VIH")].into_iter().filter(|(l, _)| *l).map(|(_, n)| n).collect();
                missing.push(format!("{pin} has no {}", lacks.join(" and no ")));
            }
            None => missing.push(format!("{pin} has no sweep")),
        }
    }
    if !missing.is_empty() {
        fail!("{cell} at {corner}: {}", missing.join("; "));
    }
    Ok(done)
}

/// Thresholds of one cell at one corner
#[derive(Debug, Clone)]
pub struct Thresholds {
    pub rows: Vec<Row>,
    pub pins: BTreeMap<String, (f64, f64)>,
    pub sweeps: usize,
    pub analysis_seconds: f64,
}

/// Sweep every case of every input pin and take the envelope.
pub fn characterise(description: &Description, subckt: &Subckt, corner: &Corner, runner: &Runner) -> Result<Thresholds> {
    let mut decks = Vec::new();
    let mut plans = Vec::new();
    for pin in &description.inputs {
        let nodes = cell::first_stage_nodes(subckt, pin, &description.power, &description.ground)?;
        for case in description.cases(pin)? {
            let (deck, plan) = sweep_deck(description, subckt, corner, &case, &nodes)?;
            decks.push(deck);
            plans.push(plan);
        }
    }
    let outputs = runner.run_all_read(&decks, |index, key, output| {
        Ok((read_sweep(&plans[index], output, &decks[index].name, &key[..12])?, output.analysis_seconds))
    });
    let mut rows = Vec::new();
    let mut errors = Vec::new();
    let mut seconds = 0.0;
    for output in outputs {
        match output {
            Ok((sweep, analysis)) => {
                seconds += analysis;
                rows.extend(rows_of(&sweep, &description.name, &corner.name));
            }
            Err(e) => errors.push(e.0),
        }
    }
    if !errors.is_empty() {
        fail!("{} of {} threshold sweeps failed:\n{}", errors.len(), decks.len(), errors.join("\n"));
    }
    let pins = complete(&rows, &description.inputs, &description.name, &corner.name)?;
    Ok(Thresholds { rows, pins, sweeps: decks.len(), analysis_seconds: seconds })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeSet;

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    fn case(pin: &str, state: &str, levels: &[(&str, bool)]) -> Case {
        let description = dfrbp();
        description
            .cases(pin)
            .unwrap()
            .into_iter()
            .find(|c| c.state == state && levels.iter().all(|(p, l)| c.levels[*p] == *l))
            .unwrap_or_else(|| panic!("no case {pin} {state} {levels:?}"))
    }

    fn plan(case: Case, nodes: &[&str]) -> SweepPlan {
        let rising = !case.held();
        SweepPlan { case, nodes: nodes.iter().map(|n| n.to_string()).collect(), observed: "Q".into(), vdd: 1.2, rising }
    }

    fn output(values: &[(&str, f64)]) -> SpiceOutput {
        SpiceOutput {
            values: values.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
            not_reached: BTreeSet::new(),
            analysis_seconds: 1.0,
        }
    }

    #[test]
    fn crossings_name_their_figure_by_direction() {
        eprintln!("threshold: a sweep from low gives VIL first and VIH last, from high the reverse");
        assert_eq!(figure_of(true, Crossing::First), Figure::Vil);
        assert_eq!(figure_of(true, Crossing::Last), Figure::Vih);
        assert_eq!(figure_of(false, Crossing::First), Figure::Vih);
        assert_eq!(figure_of(false, Crossing::Last), Figure::Vil);
    }

    #[test]
    fn held_sweep_gives_both_sides_and_a_flip_only_the_near_one() {
        eprintln!("threshold: the far-side crossing counts only where the stored value held");
        let held = plan(case("D", "clk1_q0", &[("D", false)]), &["Db"]);
        let values =
            [("start0", 0.0), ("start1", 0.0), ("end0", 0.001), ("end1", 0.0), ("gmin0", -18.1), ("first0", 0.5147), ("last0", 0.6585)];
        let sweep = read_sweep(&held, &output(&values), "t", "run").unwrap();
        assert!(sweep.unchanged);
        let rows = rows_of(&sweep, "c", "nominal");
        let figures: Vec<(Option<Figure>, Option<f64>)> = rows.iter().map(|r| (r.figure, r.volts)).collect();
        assert_eq!(figures, [(Some(Figure::Vil), Some(0.5147)), (Some(Figure::Vih), Some(0.6585))]);

        let flips = plan(case("CLK", "clk0_q0", &[]), &["clkneg"]);
        let values = [("start0", 0.0), ("start1", 0.0), ("end0", 1.2), ("end1", 1.19), ("gmin0", -9.0), ("first0", 0.51), ("last0", 0.66)];
        let sweep = read_sweep(&flips, &output(&values), "t", "run").unwrap();
        assert!(!sweep.unchanged);
        let rows = rows_of(&sweep, "c", "nominal");
        assert_eq!(rows.len(), 1);
        assert_eq!((rows[0].figure, rows[0].volts, rows[0].crossing), (Some(Figure::Vil), Some(0.51), Some(Crossing::First)));
    }

    #[test]
    fn falling_sweep_takes_vih_first() {
        eprintln!("threshold: a sweep from the supply gives VIH at its first crossing");
        let p = plan(case("D", "clk1_q1", &[("D", true)]), &["Db"]);
        let values =
            [("start0", 1.2), ("start1", 1.2), ("end0", 1.2), ("end1", 1.2), ("gmin0", -18.1), ("first0", 0.6585), ("last0", 0.5147)];
        let rows = rows_of(&read_sweep(&p, &output(&values), "t", "run").unwrap(), "c", "nominal");
        assert_eq!(rows[0].figure, Some(Figure::Vih));
        assert_eq!(rows[0].volts, Some(0.6585));
        assert_eq!(rows[1].figure, Some(Figure::Vil));
        assert_eq!(rows[0].sweep, "fall");
    }

    #[test]
    fn state_checks_just_past_the_level_share() {
        eprintln!("threshold: the stored level must lie within 10 % of the supply at the first point and at the end");
        let p = plan(case("D", "clk1_q1", &[("D", true)]), &["Db"]);
        let base = [("start0", 1.2), ("start1", 1.2), ("end0", 1.2), ("end1", 1.2), ("gmin0", -0.5)];
        let with = |name: &str, v: f64| {
            let mut values: Vec<(&str, f64)> = base.to_vec();
            values.retain(|(k, _)| *k != name);
            values.push((name, v));
            read_sweep(&p, &output(&values), "t", "run")
        };
        assert!(with("start1", 1.2 - 0.119).is_ok());
        let err = with("start1", 1.2 - 0.121).unwrap_err();
        assert!(err.0.contains("state was not reached"), "{err}");
        assert!(with("start0", 0.0).is_err());
        assert!(with("end0", 1.2 - 0.119).unwrap().unchanged);
        let err = with("end0", 0.6).unwrap_err();
        assert!(err.0.contains("between the rails"), "{err}");
        assert!(!with("end0", 0.119).unwrap().unchanged);
    }

    #[test]
    fn gain_and_crossings_must_agree() {
        eprintln!("threshold: a node below unity gain without a crossing, or above it with one, fails");
        let p = plan(case("RESET_B", "clk1_q0", &[]), &["Db", "net2", "net6"]);
        let mut values = vec![("start0", 0.0), ("start1", 0.0), ("end0", 0.0), ("end1", 0.0)];
        values.extend([
            ("gmin0", -4.0),
            ("first0", 0.6),
            ("last0", 0.5),
            ("gmin1", -0.2),
            ("gmin2", -1.0),
            ("first2", 0.55),
            ("last2", 0.55),
        ]);
        let sweep = read_sweep(&p, &output(&values), "t", "run").unwrap();
        let rows = rows_of(&sweep, "c", "nominal");
        assert_eq!(rows.iter().filter(|r| r.figure.is_none()).count(), 1, "net2 is not sensitised");

        let mut missing = values.clone();
        missing.retain(|(k, _)| *k != "first0");
        assert!(read_sweep(&p, &output(&missing), "t", "run").unwrap_err().0.contains("not found"));
        let mut extra = values.clone();
        extra.push(("first1", 0.4));
        assert!(read_sweep(&p, &output(&extra), "t", "run").unwrap_err().0.contains("least gain"));
        // Just above unity gain with no crossing is a node left below it
        let mut marginal = values.clone();
        marginal.retain(|(k, _)| !["gmin2", "first2", "last2"].contains(k));
        marginal.push(("gmin2", -0.999));
        let sweep = read_sweep(&p, &output(&marginal), "t", "run").unwrap();
        assert_eq!(rows_of(&sweep, "c", "nominal").iter().filter(|r| r.figure.is_none()).count(), 2);

        let mut no_gain = values.clone();
        no_gain.retain(|(k, _)| *k != "gmin1");
        assert!(read_sweep(&p, &output(&no_gain), "t", "run").is_err());
    }

    const RISING: &str = "sg13g2_dfrbp_1/nominal/threshold/D/clk1_q0/CLK=1,D=0,RESET_B=1";
    const FALLING: &str = "sg13g2_dfrbp_1/nominal/threshold/D/clk1_q1/CLK=1,D=1,RESET_B=1";

    fn crossing_sweep(rising: bool, first: f64, last: f64) -> Result<Sweep> {
        let (p, rail) = if rising {
            (plan(case("D", "clk1_q0", &[("D", false)]), &["Db"]), 0.0)
        } else {
            (plan(case("D", "clk1_q1", &[("D", true)]), &["Db"]), 1.2)
        };
        assert_eq!(p.rising, rising);
        let values =
            [("start0", rail), ("start1", rail), ("end0", rail), ("end1", rail), ("gmin0", -18.1), ("first0", first), ("last0", last)];
        read_sweep(&p, &output(&values), if rising { RISING } else { FALLING }, "run")
    }

    #[test]
    fn crossing_just_past_the_supply_fails() {
        eprintln!("threshold: a crossing above the 1.2 V supply fails, one at or just below it passes");
        let err = crossing_sweep(true, 0.5147, 1.2 + 1e-6).unwrap_err();
        eprintln!("threshold: {err}");
        for part in [RISING, "node Db", "last crossing (vih)", "1.200001 V", "rising sweep from 0 to 1.2 V"] {
            assert!(err.0.contains(part), "{part}: {err}");
        }
        let err = crossing_sweep(true, 5.147, 0.6585).unwrap_err();
        assert!(err.0.contains("first crossing (vil) at 5.147000 V"), "{err}");
        assert!(crossing_sweep(false, 1.2 + 1e-6, 0.5147).unwrap_err().0.contains("first crossing (vih)"));

        assert!(crossing_sweep(true, 0.5147, 1.2 - 1e-6).is_ok());
        assert!(crossing_sweep(true, 0.5147, 1.2).is_ok());
        assert!(crossing_sweep(false, 1.2 - 1e-6, 0.5147).is_ok());
    }

    #[test]
    fn crossing_just_below_ground_fails() {
        eprintln!("threshold: a crossing below 0 V fails, one at or just above it passes");
        let err = crossing_sweep(true, -1e-6, 0.6585).unwrap_err();
        eprintln!("threshold: {err}");
        for part in [RISING, "node Db", "first crossing (vil)", "-0.000001 V", "outside"] {
            assert!(err.0.contains(part), "{part}: {err}");
        }
        assert!(crossing_sweep(false, 0.6585, -1e-6).unwrap_err().0.contains("last crossing (vil)"));

        assert!(crossing_sweep(true, 1e-6, 0.6585).is_ok());
        assert!(crossing_sweep(true, 0.0, 0.6585).is_ok());
        assert!(crossing_sweep(false, 0.6585, 0.0).is_ok());
    }

    #[test]
    fn rising_sweep_with_first_above_last_fails() {
        eprintln!("threshold: on a rising sweep the first crossing must not lie above the last");
        let err = crossing_sweep(true, 0.6585, 0.5147).unwrap_err();
        eprintln!("threshold: {err}");
        for part in [RISING, "node Db", "first crossing (vil) at 0.658500 V above its last (vih) at 0.514700 V", "rising sweep"] {
            assert!(err.0.contains(part), "{part}: {err}");
        }
        assert!(crossing_sweep(true, 0.5148, 0.5147).is_err());
        assert!(crossing_sweep(true, 0.5147, 0.5147).is_ok());
    }

    #[test]
    fn falling_sweep_with_first_below_last_fails() {
        eprintln!("threshold: on a falling sweep the first crossing must not lie below the last");
        let err = crossing_sweep(false, 0.5147, 0.6585).unwrap_err();
        eprintln!("threshold: {err}");
        for part in [FALLING, "node Db", "first crossing (vih) at 0.514700 V below its last (vil) at 0.658500 V", "falling sweep"] {
            assert!(err.0.contains(part), "{part}: {err}");
        }
        assert!(crossing_sweep(false, 0.5146, 0.5147).is_err());
        assert!(crossing_sweep(false, 0.5147, 0.5147).is_ok());
    }

    fn row(pin: &str, figure: Figure, volts: f64) -> Row {
        Row {
            cell: "c".into(),
            corner: "nominal".into(),
            pin: pin.into(),
            state: "s".into(),
            levels: "D=0".into(),
            sweep: "rise".into(),
            node: "Db".into(),
            figure: Some(figure),
            crossing: Some(Crossing::First),
            volts: Some(volts),
            min_gain: -5.0,
            run: "r".into(),
        }
    }

    #[test]
    fn envelope_takes_the_lowest_vil_and_highest_vih_in_either_order() {
        eprintln!("threshold: the envelope picks the lowest VIL and the highest VIH whatever the row order");
        let mut rows =
            vec![row("D", Figure::Vil, 0.52), row("D", Figure::Vil, 0.51), row("D", Figure::Vih, 0.65), row("D", Figure::Vih, 0.66)];
        for _ in 0..2 {
            let pins = complete(&rows, &["D".to_string()], "c", "nominal").unwrap();
            assert_eq!(pins["D"], (0.51, 0.66));
            rows.reverse();
        }
    }

    #[test]
    fn a_pin_without_vil_or_vih_fails() {
        eprintln!("threshold: a pin that lacks VIL, VIH or any sweep is an error naming it");
        let rows = vec![row("D", Figure::Vil, 0.51), row("CLK", Figure::Vil, 0.5), row("CLK", Figure::Vih, 0.7)];
        let inputs: Vec<String> = ["CLK", "D", "RESET_B"].iter().map(|s| s.to_string()).collect();
        let err = complete(&rows, &inputs, "c", "nominal").unwrap_err();
        assert!(err.0.contains("D has no VIH"), "{err}");
        assert!(err.0.contains("RESET_B has no sweep"), "{err}");
        assert!(!err.0.contains("CLK"), "{err}");
    }

    #[test]
    fn reset_b_sweep_with_no_node_sensitised() {
        eprintln!("threshold: RESET_B in clk1_q0 with D = 0 moves none of Db, net2 and net6; only undeclared failures fail");
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/threshold/reset_b_q0_d0.out");
        let text = std::fs::read_to_string(path).unwrap();
        let nodes = ["Db", "net2", "net6"];
        let required: Vec<String> = ["gmin0", "gmin1", "gmin2", "start0", "start1", "end0", "end1"].iter().map(|s| s.to_string()).collect();
        let optional: Vec<String> = (0..3).flat_map(|k| [format!("first{k}"), format!("last{k}")]).collect();
        let expect = crate::spice::output::Expect { deck: "reset_b_q0_d0", required: &required, optional: &optional };
        let output = crate::spice::output::parse(&text, &expect).unwrap();
        assert_eq!(output.not_reached.len(), 6);

        let case = dfrbp().case_with("RESET_B", "clk1_q0", None, &[("D".to_string(), false)]).unwrap();
        let sweep = read_sweep(&plan(case, &nodes), &output, "reset_b_q0_d0", "run").unwrap();
        assert!(sweep.unchanged);
        let rows = rows_of(&sweep, "sg13g2_dfrbp_1", "nominal");
        assert_eq!(rows.len(), 3);
        assert!(rows.iter().all(|r| r.figure.is_none() && r.min_gain > UNITY_GAIN), "{rows:?}");

        let undeclared = crate::spice::output::Expect { deck: "reset_b_q0_d0", required: &required, optional: &optional[1..] };
        let err = crate::spice::output::parse(&text, &undeclared).unwrap_err();
        assert!(err.0.contains("measurement first0 failed"), "{err}");
    }

    #[test]
    fn sweep_deck_holds_both_instances_and_every_node() {
        eprintln!("threshold: the deck sweeps from the held level with two instances and sets every loop node");
        let description = dfrbp();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let c = case("CLK", "clk1_q1", &[]);
        let (deck, plan) = sweep_deck(&description, &subckt, &corner, &c, &["clkneg".to_string()]).unwrap();
        assert!(!plan.rising);
        assert!(deck.text.contains(".dc vsweep 1.200000e0 0.000000e0 -1.000000e-3"), "{}", deck.text);
        assert!(deck.text.contains("x0 q_0 q_n_0 clk_below d reset_b vdd vss sg13g2_dfrbp_1"), "{}", deck.text);
        assert!(deck.text.contains("x1 q_1 q_n_1 clk_above d reset_b vdd vss sg13g2_dfrbp_1"), "{}", deck.text);
        assert!(deck.text.contains("vd d 0 0\n"), "D sits at the complement of Q = 1: {}", deck.text);
        for node in ["net5)=1.2", "net2)=0", "net6)=0", "net4)=1.2"] {
            assert_eq!(deck.text.matches(node).count(), 2, "{node}: {}", deck.text);
        }
        assert!(
            deck.text.contains("start0 find v(q_0) at=1.199500e0") && deck.text.contains("end1 find v(q_1) at=5.000000e-4"),
            "{}",
            deck.text
        );
        assert_eq!(deck.optional, ["first0", "last0"]);
    }

    #[test]
    fn sweep_title_carries_the_loop_levels() {
        eprintln!("threshold: one case swept from its own loop levels and from inverted ones gets two titles");
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let good = case("CLK", "clk1_q1", &[]);
        let mut wrong = good.clone();
        for level in wrong.nodes.values_mut() {
            *level = !*level;
        }
        let nodes = ["clkneg".to_string()];
        let decks: Vec<Deck> = [&good, &wrong].iter().map(|c| sweep_deck(&dfrbp(), &subckt, &corner, c, &nodes).unwrap().0).collect();
        let titles: Vec<&str> = decks.iter().map(|d| d.text.lines().next().unwrap()).collect();
        eprintln!("threshold: {titles:?}");
        assert!(titles[0].starts_with("* sg13g2_dfrbp_1 threshold at nominal: CLK clk1_q1 CLK=1 D=0 RESET_B=1 swept from 1, loop "));
        assert!(titles[0].contains("net2=0") && titles[1].contains("net2=1"), "{titles:?}");
        crate::spice::pool::check_titles(&decks).unwrap();
    }
}
