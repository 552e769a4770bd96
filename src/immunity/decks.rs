// Glitch decks
use std::collections::BTreeMap;

use super::{Outcome, SETTLE_NS, SETTLE_WIDTHS, direction_name, outcome, width_text};
use crate::cell::{Case, Description};
use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::Subckt;
use crate::spice::deck::{self, Deck, node as net};
use crate::spice::output::SpiceOutput;

pub const TEMPLATE: &str = include_str!("../../templates/immunity.sp");

/// Time from the start of the run to the glitch, ns. The held state set at the operating point is
/// checked here.
pub const HOLD_NS: f64 = 0.2;
/// Largest time step: this share of the narrowest glitch of the deck, and at most MAX_STEP_NS
pub const STEP_SHARE: f64 = 0.1;
pub const MAX_STEP_NS: f64 = 0.05;
const FIRST_STEP_NS: f64 = 0.001;
/// Every output and storage node must sit within this share of the supply from its rail before
/// the glitch
const LEVEL_SHARE: f64 = 0.1;
/// Glitches of one deck: at most this many, the longest run at most this ratio of the shortest
pub const DECK_GLITCHES: usize = 8;
pub const DECK_LENGTH_RATIO: f64 = 1.5;

/// One glitch on one case
#[derive(Debug, Clone, PartialEq)]
pub struct Glitch {
    pub case: Case,
    pub width_ns: f64,
    pub height_v: f64,
    /// 1, or RETRY_FACTOR for the second run of an unresolved end
    pub settle_factor: f64,
}

impl Glitch {
    pub fn settle_ns(&self) -> f64 {
        (SETTLE_NS + SETTLE_WIDTHS * self.width_ns) * self.settle_factor
    }

    /// Time at which the observed output is judged, ns
    pub fn end_ns(&self) -> f64 {
        HOLD_NS + 1.25 * self.width_ns + self.settle_ns()
    }

    /// Corners of the trapezoid (ns, V): the width is taken at half height and each edge lasts a
    /// quarter of it
    pub fn corners(&self, vdd: f64) -> Vec<(f64, f64)> {
        let held = if self.case.held() { vdd } else { 0.0 };
        let peak = if self.case.held() { held - self.height_v } else { held + self.height_v };
        let w = self.width_ns;
        vec![(0.0, held), (HOLD_NS, held), (HOLD_NS + 0.25 * w, peak), (HOLD_NS + w, peak), (HOLD_NS + 1.25 * w, held)]
    }

    pub fn label(&self) -> String {
        let retry = if self.settle_factor > 1.0 { ", long settle" } else { "" };
        format!(
            "{} {} {} {} {} ns {:.4} V{retry}",
            self.case.pin,
            self.case.state,
            self.case.levels_text(),
            direction_name(self.case.held()),
            width_text(self.width_ns),
            self.height_v
        )
    }
}

/// What the deck reader needs about one glitch
#[derive(Debug, Clone)]
pub struct GlitchCheck {
    /// Level measurements before the glitch: name, node label, expected level
    pub levels: Vec<(String, String, bool)>,
    pub end: String,
    pub stored: bool,
}

#[derive(Debug, Clone)]
pub struct GlitchPlan {
    pub glitches: Vec<GlitchCheck>,
    pub vdd: f64,
}

/// Levels of every output in a held state with this stored value
fn output_levels(description: &Description, stored: bool) -> Result<BTreeMap<String, bool>> {
    let ff = description.ff.as_ref().ok_or_else(|| Error(format!("{}: no storage group", description.name)))?;
    let mut levels = BTreeMap::new();
    for output in &description.outputs {
        let function = &description.functions[output];
        let level = if function == &ff.state[0] {
            stored
        } else if function == &ff.state[1] {
            !stored
        } else {
            fail!("{}: output {output} has function {function}, not a state variable", description.name)
        };
        levels.insert(output.clone(), level);
    }
    Ok(levels)
}

/// Deck of several glitches, each on its own cell instance with its own input sources, started
/// from its held state with `.ic` on every storage node. The maximum step is divided by
/// `step_divider`, which is 1 in characterisation.
pub fn glitch_deck(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    glitches: &[Glitch],
    step_divider: f64,
) -> Result<(Deck, GlitchPlan)> {
    if !(step_divider >= 1.0 && step_divider.is_finite()) {
        fail!("step divider {step_divider} must be 1 or more");
    }
    let (Some(first), Some(last)) = (glitches.first(), glitches.last()) else {
        fail!("{} at {}: a glitch deck needs a glitch", description.name, corner.name)
    };
    let vdd = corner.vdd;
    let td = deck::num(HOLD_NS * 1e-9);
    let mut sources = String::new();
    let mut instances = String::new();
    let mut ic = Vec::new();
    let mut measures = String::new();
    let mut required = Vec::new();
    let mut checks = Vec::new();
    let mut stop: f64 = 0.0;
    let mut narrowest = f64::INFINITY;
    for (k, glitch) in glitches.iter().enumerate() {
        let case = &glitch.case;
        if !(glitch.width_ns > 0.0 && glitch.width_ns.is_finite()) {
            fail!("{} at {}: glitch width {} ns", description.name, corner.name, glitch.width_ns);
        }
        if !(glitch.height_v >= 0.0 && glitch.height_v <= vdd + 1e-9) {
            fail!("{} at {}: glitch height {} V lies outside 0 to the supply {vdd} V", description.name, corner.name, glitch.height_v);
        }
        narrowest = narrowest.min(glitch.width_ns);
        stop = stop.max(glitch.end_ns());

        // Inputs at the case's levels, the pin a trapezoid
        for (input, level) in &case.levels {
            let node = format!("{}_{k}", net(input));
            if input == &case.pin {
                let points: Vec<(f64, f64)> = glitch.corners(vdd).into_iter().map(|(t, v)| (t * 1e-9, v)).collect();
                sources.push_str(&deck::pwl(&node, &node, &points));
            } else {
                sources.push_str(&format!("v{node} {node} 0 {}", deck::num(*level as u8 as f64 * vdd)));
            }
            sources.push('\n');
        }

        // Instance, held state and its checks
        let instance = format!("x{k}");
        let ports = description.port_nets(&subckt.ports, |p| format!("{}_{k}", net(p)));
        instances.push_str(&format!("{instance} {} {}\n", ports.join(" "), subckt.name));
        for (node, high) in &case.nodes {
            ic.push(format!("v({instance}.{})={}", net(node), deck::num(*high as u8 as f64 * vdd)));
        }
        let mut levels = Vec::new();
        let mut watched: Vec<(String, String, bool)> = output_levels(description, case.stored)?
            .into_iter()
            .map(|(o, high)| (format!("{}_{k}", net(&o)), format!("{o} of {instance}"), high))
            .collect();
        watched.extend(case.nodes.iter().map(|(node, high)| (format!("{instance}.{}", net(node)), format!("{node} of {instance}"), *high)));
        for (j, (node, label, high)) in watched.into_iter().enumerate() {
            let name = format!("lvl{k}_{j}");
            measures.push_str(&format!(".meas tran {name} find v({node}) at={td}\n"));
            required.push(name.clone());
            levels.push((name, label, high));
        }
        let end = format!("end{k}");
        measures.push_str(&format!(
            ".meas tran {end} find v({}_{k}) at={}\n",
            net(&description.observed),
            deck::num(glitch.end_ns() * 1e-9)
        ));
        required.push(end.clone());
        checks.push(GlitchCheck { levels, end, stored: case.stored });
    }

    // The last judgement lies a picosecond inside the run
    let stop = stop + 0.001;
    let max_step = (STEP_SHARE * narrowest).min(MAX_STEP_NS) / step_divider;
    deck::check_transient(stop * 1e-9, max_step * 1e-9)?;
    let finer = if step_divider > 1.0 { format!(", step divided by {step_divider}") } else { String::new() };
    let title = format!(
        "{} immunity at {}: {} glitches, {} to {}{finer}",
        description.name,
        corner.name,
        glitches.len(),
        first.label(),
        last.label()
    );
    let mut values = BTreeMap::new();
    values.insert("title", title);
    values.insert("section", corner.section.clone());
    values.insert("netlist", "cell.sp".to_string());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{vdd}"));
    values.insert("sources", sources.trim_end().to_string());
    values.insert("instances", instances.trim_end().to_string());
    values.insert("ic", deck::wrap(&format!(".ic {}", ic.join(" "))));
    values.insert("first_step", deck::num(FIRST_STEP_NS * 1e-9));
    values.insert("stop", deck::num(stop * 1e-9));
    values.insert("max_step", deck::num(max_step * 1e-9));
    values.insert("measures", measures.trim_end().to_string());
    let text = deck::render(TEMPLATE, &values)?;
    deck::check_windows(&text)?;
    let name = format!("{}/{}/immunity/{}/{}", description.name, corner.name, first.label().replace(' ', ","), glitches.len());
    Ok((
        Deck { name, text, files: vec![("cell.sp".into(), subckt.text.clone())], includes: vec![], required, optional: vec![] },
        GlitchPlan { glitches: checks, vdd },
    ))
}

/// Outcome of every glitch of a deck, after every level before the glitches was checked
pub fn read_glitches(plan: &GlitchPlan, output: &SpiceOutput, deck: &str) -> Result<Vec<Outcome>> {
    let value =
        |name: &str| -> Result<f64> { output.values.get(name).copied().ok_or_else(|| Error(format!("deck {deck}: no value for {name}"))) };
    for check in &plan.glitches {
        for (name, label, high) in &check.levels {
            let v = value(name)?;
            let rail = if *high { plan.vdd } else { 0.0 };
            if !((v - rail).abs() <= LEVEL_SHARE * plan.vdd) {
                fail!(
                    "deck {deck}: {label} is at {v:.3} V before the glitch where its held state has {}; the cell is in the wrong state",
                    *high as u8
                );
            }
        }
    }
    plan.glitches
        .iter()
        .map(|check| outcome(value(&check.end)?, check.stored, plan.vdd).map_err(|e| Error(format!("deck {deck}: {}: {e}", check.end))))
        .collect()
}

/// Split one round's glitches into decks of similar length: sorted by their end, a deck closes
/// when it is full or when the next glitch would run past the length ratio
pub fn group(glitches: &[Glitch]) -> Vec<Vec<usize>> {
    let mut order: Vec<usize> = (0..glitches.len()).collect();
    order.sort_by(|a, b| glitches[*a].end_ns().total_cmp(&glitches[*b].end_ns()).then(a.cmp(b)));
    let mut decks: Vec<Vec<usize>> = Vec::new();
    for index in order {
        match decks.last_mut() {
            Some(open) if open.len() < DECK_GLITCHES && glitches[index].end_ns() <= DECK_LENGTH_RATIO * glitches[open[0]].end_ns() => {
                open.push(index)
            }
            _ => decks.push(vec![index]),
        }
    }
    decks
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    #[test]
    fn glitch_deck_holds_the_trapezoid_and_the_checks() {
        eprintln!("immunity: one 0.4 ns, 0.5 V glitch down on RESET_B: PWL corners by hand, levels before it, the end after the settle");
        let description = dfrbp();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let case = description.case_with("RESET_B", "clk1_q1", None, &[]).unwrap();
        let glitch = Glitch { case, width_ns: 0.4, height_v: 0.5, settle_factor: 1.0 };
        let (deck, plan) = glitch_deck(&description, &subckt, &corner, std::slice::from_ref(&glitch), 1.0).unwrap();
        // 0.2 ns held, 0.1 ns down to 0.7 V, 0.3 ns flat, 0.1 ns back; judged 2.8 ns later
        assert!(
            deck.text.contains(
                "vreset_b_0 reset_b_0 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 3.000000e-10 7.000000e-1\n+ 6.000000e-10 7.000000e-1 7.000000e-10 1.200000e0)"
            ),
            "{}",
            deck.text
        );
        assert!(deck.text.contains(".meas tran end0 find v(q_0) at=3.500000e-9"), "{}", deck.text);
        assert!(deck.text.contains(".tran 1.000000e-12 3.501000e-9 0 4.000000e-11"), "{}", deck.text);
        assert!(deck.text.contains("vclk_0 clk_0 0 1.200000e0") && deck.text.contains("vd_0 d_0 0 0.000000e0"), "{}", deck.text);
        assert_eq!(plan.glitches[0].levels.len(), 6);
        assert!(plan.glitches[0].stored);

        let mut finer = deck::check_windows(&deck.text);
        assert!(finer.is_ok());
        finer = glitch_deck(&description, &subckt, &corner, &[glitch.clone()], 10.0).map(|(d, _)| {
            assert!(d.text.contains("0 4.000000e-12\n"), "{}", d.text);
        });
        assert!(finer.is_ok());
        assert!(glitch_deck(&description, &subckt, &corner, &[glitch.clone()], 0.5).is_err());
        let mut high = glitch.clone();
        high.height_v = 1.3;
        assert!(glitch_deck(&description, &subckt, &corner, &[high], 1.0).is_err());
        assert!(glitch_deck(&description, &subckt, &corner, &[], 1.0).is_err());
    }

    #[test]
    fn decks_group_glitches_of_similar_length() {
        eprintln!("immunity: glitches sorted by length, a deck closes past 1.5 times its shortest run or at eight glitches");
        let case = dfrbp().case_with("CLK", "clk0_q0", None, &[]).unwrap();
        let glitch = |w: f64| Glitch { case: case.clone(), width_ns: w, height_v: 0.6, settle_factor: 1.0 };
        let mut glitches: Vec<Glitch> = [2.0, 0.06, 0.12, 1.0].iter().map(|w| glitch(*w)).collect();
        glitches.extend((0..9).map(|_| glitch(0.25)));
        let groups = group(&glitches);
        for g in &groups {
            let ends: Vec<f64> = g.iter().map(|i| glitches[*i].end_ns()).collect();
            assert!(g.len() <= DECK_GLITCHES);
            assert!(ends.iter().all(|e| *e <= DECK_LENGTH_RATIO * ends[0]), "{ends:?}");
        }
        let total: usize = groups.iter().map(|g| g.len()).sum();
        assert_eq!(total, glitches.len());
        assert!(groups.iter().any(|g| g.contains(&0) && g.len() == 1), "2 ns shares its deck with no shorter run: {groups:?}");
    }

    #[test]
    fn deck_length_ratio_just_past_its_limit() {
        eprintln!("immunity: a run just inside 1.5 times the shortest shares its deck, one just past it starts another");
        let case = dfrbp().case_with("CLK", "clk0_q0", None, &[]).unwrap();
        let glitch = |w: f64| Glitch { case: case.clone(), width_ns: w, height_v: 0.6, settle_factor: 1.0 };
        let short = glitch(0.1);
        // Ends at 2.2 + 3.25 w ns, so 1.5 times 2.525 ns is reached at w = 0.488462 ns
        let limit = (DECK_LENGTH_RATIO * short.end_ns() - 2.2) / 3.25;
        assert_eq!(group(&[short.clone(), glitch(limit - 1e-4)]).len(), 1);
        assert_eq!(group(&[short.clone(), glitch(limit + 1e-4)]).len(), 2);
        let full: Vec<Glitch> = (0..DECK_GLITCHES + 1).map(|_| short.clone()).collect();
        assert_eq!(group(&full[..DECK_GLITCHES]).len(), 1);
        assert_eq!(group(&full).len(), 2);
    }

    #[test]
    fn a_wrong_held_state_is_named_before_the_outcome() {
        eprintln!("immunity: a loop node off its rail before the glitch fails, naming the node");
        let plan = GlitchPlan {
            glitches: vec![GlitchCheck {
                levels: vec![("lvl0_0".into(), "Q of x0".into(), true), ("lvl0_1".into(), "net5 of x0".into(), true)],
                end: "end0".into(),
                stored: true,
            }],
            vdd: 1.2,
        };
        let output = |values: &[(&str, f64)]| SpiceOutput {
            values: values.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
            not_reached: Default::default(),
            analysis_seconds: 0.1,
        };
        let ok = read_glitches(&plan, &output(&[("lvl0_0", 1.19), ("lvl0_1", 1.081), ("end0", 0.01)]), "t").unwrap();
        assert_eq!(ok, [Outcome::Flipped]);
        let err = read_glitches(&plan, &output(&[("lvl0_0", 1.19), ("lvl0_1", 1.079), ("end0", 0.01)]), "t").unwrap_err();
        assert!(err.0.contains("net5 of x0 is at 1.079 V"), "{err}");
        assert!(read_glitches(&plan, &output(&[("lvl0_0", 1.19), ("lvl0_1", 1.2)]), "t").is_err());
    }
}
