// Timing decks

use std::collections::BTreeMap;

use crate::cell::{Description, Event};
use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::{LibertyHeader, Subckt};
use crate::logic;
use crate::spice::deck::{self, Deck, LoopDeck, LoopRun};

use super::{TableKey, full_ramp};

/// Settling after the measured edge's ramp: a fixed part and a part for the load (ns, ns/pF)
const SETTLE_NS: f64 = 0.5;
const SETTLE_NS_PER_PF: f64 = 10.0;
/// Time from the start of the run to the measured edge, ns. The held state set at the operating
/// point is checked here, so that a state that does not hold once `.ic` releases it is seen.
pub const HOLD_NS: f64 = 0.2;
/// Largest time step, ns. The local truncation error sets the step (see the template); this cap
/// only bounds the quiet stretches before and after the edge.
pub const MAX_STEP_NS: f64 = 0.05;
/// Charge tolerance of the step control: this voltage on the load, V
pub const CHARGE_TOLERANCE_V: f64 = 0.1;
/// First time step and print step of the transient, ns
const FIRST_STEP_NS: f64 = 0.001;

fn settle(load_pf: f64) -> f64 {
    SETTLE_NS + SETTLE_NS_PER_PF * load_pf
}

fn input_node(pin: &str, edge: usize) -> String {
    format!("{}_e{edge}", pin.to_lowercase())
}

fn instance_name(edge: usize, instance: usize) -> String {
    format!("xe{edge}_{instance}")
}

fn output_node(pin: &str, edge: usize, instance: usize) -> String {
    format!("{}_e{edge}_{instance}", pin.to_lowercase())
}

/// One edge of the timing sequence started from its held state: the step, the levels before it,
/// the storage-node levels that `.ic` sets, and the slew of its ramp (ns)
#[derive(Debug, Clone)]
pub struct StartedEdge {
    pub event: Event,
    pub nodes: BTreeMap<String, bool>,
    pub slew: f64,
}

impl StartedEdge {
    pub fn new(description: &Description, event: &Event, slew: f64) -> Result<StartedEdge> {
        let stored = *event
            .before
            .get(&description.observed)
            .ok_or_else(|| Error(format!("timing step {} has no level of {}", event.index + 1, description.observed)))?;
        let inputs: BTreeMap<String, bool> = description.inputs.iter().map(|p| (p.clone(), event.before[p])).collect();
        let nodes = description
            .loop_levels(&inputs, stored)
            .map_err(|e| Error(format!("timing step {} ({}={}): {e}", event.index + 1, event.step.pin, event.step.to)))?;
        Ok(StartedEdge { event: event.clone(), nodes, slew })
    }
}

/// What a deck measures on its edges
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Measure {
    /// Delays and transitions of every arc the edges feed
    Arcs,
    /// The charge the moving pin draws over its ramp
    Charge,
}

/// Build a deck of edges, each started from its held state at the operating point: for each edge
/// a set of input sources at the state's levels with the moving pin ramped, one cell instance for
/// each output (loaded alone), `.ic` on every storage node, and a check of every output and
/// storage node before the edge.
#[allow(clippy::too_many_arguments)]
pub fn edge_deck(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    header: &LibertyHeader,
    edges: &[StartedEdge],
    load: f64,
    measure: Measure,
    title: String,
    name: String,
) -> Result<(Deck, PointPlan)> {
    let mut parts = edge_parts(description, subckt, corner, header, edges, load, measure)?;
    let analysis = point_analysis(&parts.varied);
    parts.values.insert("title", title);
    parts.values.insert("analysis", analysis);
    let text = deck::render(deck::TIMING_TEMPLATE, &parts.values)?;
    deck::check_windows(&text)?;
    Ok((
        Deck {
            name,
            text,
            files: vec![("cell.sp".into(), subckt.text.clone())],
            includes: vec![],
            required: parts.required,
            optional: parts.optional,
        },
        parts.plan,
    ))
}

fn point_analysis(varied: &PointValues) -> String {
    format!(".tran {} {} 0 {}", deck::num(FIRST_STEP_NS * 1e-9), deck::num(varied.stop), deck::num(MAX_STEP_NS * 1e-9))
}

/// Values of a timing deck that change with its slew and load
#[derive(Debug, Clone, PartialEq)]
pub struct PointValues {
    /// Charge tolerance, C
    pub chgtol: f64,
    /// Load capacitors and their values, F
    pub loads: Vec<(String, f64)>,
    /// Ramped sources and their PWL corners (s, V)
    pub ramps: Vec<(String, Vec<(f64, f64)>)>,
    /// Stop time of the transient, s
    pub stop: f64,
}

impl PointValues {
    /// Control lines that set every value of the point and run its transient
    pub fn run_lines(&self) -> Vec<String> {
        let mut lines = vec![format!("option chgtol={}", deck::num(self.chgtol))];
        for (capacitor, value) in &self.loads {
            lines.push(format!("alter {capacitor} = {}", deck::num(*value)));
        }
        for (source, points) in &self.ramps {
            let corners: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", deck::num(*t), deck::num(*v))).collect();
            lines.push(format!("alter @{source}[pwl] = [ {} ]", corners.join(" ")));
        }
        lines.push(format!("tran {} {} 0 {}", deck::num(FIRST_STEP_NS * 1e-9), deck::num(self.stop), deck::num(MAX_STEP_NS * 1e-9)));
        lines.push("destroy all".into());
        lines
    }
}

/// A timing deck before its title and analysis: the template values, the measurements, the plan
/// and the values that vary with the point
struct EdgeParts {
    values: BTreeMap<&'static str, String>,
    required: Vec<String>,
    optional: Vec<String>,
    plan: PointPlan,
    varied: PointValues,
}

fn edge_parts(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    header: &LibertyHeader,
    edges: &[StartedEdge],
    load: f64,
    measure: Measure,
) -> Result<EdgeParts> {
    for (what, value, unit) in [("load", load, "pF")].into_iter().chain(edges.iter().map(|e| ("slew", e.slew, "ns"))) {
        if !(value.is_finite() && value > 0.0) {
            fail!("{} at {}: {what} {value} {unit} must be finite and positive", description.name, corner.name);
        }
    }
    if edges.is_empty() {
        fail!("{} at {}: a deck needs an edge", description.name, corner.name);
    }

    // Refuse a load whose capacitor or charge tolerance loses its printed digits
    for (what, value) in [("capacitance", load * 1e-12), ("charge tolerance", CHARGE_TOLERANCE_V * load * 1e-12)] {
        deck::check_printed(&format!("load {load:e} pF: its {what}"), value)
            .map_err(|e| Error(format!("{} at {}: {e}", description.name, corner.name)))?;
    }
    let vdd = corner.vdd;
    let td = deck::num(HOLD_NS * 1e-9);
    let in_rise = header.input_threshold_pct_rise / 100.0;
    let in_fall = header.input_threshold_pct_fall / 100.0;
    let mut sources = String::new();
    let mut instances = String::new();
    let mut ic = Vec::new();
    let mut measures = String::new();
    let mut required = Vec::new();
    let mut optional = Vec::new();
    let mut plan_items = Vec::new();
    let mut longest_ramp: f64 = 0.0;
    let mut loads = Vec::new();
    let mut ramps = Vec::new();
    for (m, edge) in edges.iter().enumerate() {
        let event = &edge.event;
        let pin = &event.step.pin;
        let rising = event.step.to == 1;
        let pin_edge = if rising { "rise" } else { "fall" };
        let ramp = full_ramp(edge.slew, header, rising);
        longest_ramp = longest_ramp.max(ramp);

        // Place the ramp corners. A charge deck's ramp has its midpoint as a corner too, so that a
        // time point ends both halves of the integral, which otherwise missed the whole by up to 0.15 %.
        let (from_level, to_level) = (event.before[pin] as u8 as f64 * vdd, event.step.to as f64 * vdd);
        let mut ramp_points = vec![(0.0, from_level), (HOLD_NS * 1e-9, from_level)];
        if measure == Measure::Charge {
            ramp_points.push(((HOLD_NS + ramp / 2.0) * 1e-9, (from_level + to_level) / 2.0));
        }
        ramp_points.push(((HOLD_NS + ramp) * 1e-9, to_level));

        // Refuse a ramp too short for the printed times
        let times: Vec<f64> = ramp_points.iter().map(|(t, _)| *t).collect();
        deck::check_printed_times(&format!("slew {:e} ns: the {ramp:e} ns ramp of {pin}", edge.slew), &times)
            .map_err(|e| Error(format!("{} at {}: {e}", description.name, corner.name)))?;

        // Inputs: held levels, the moving pin a straight ramp from its level
        for input in &description.inputs {
            let level = event.before[input] as u8 as f64 * vdd;
            let node = input_node(input, m);
            if input == pin {
                sources.push_str(&deck::pwl(&node, &node, &ramp_points));
                ramps.push((format!("v{node}"), ramp_points.clone()));
            } else {
                sources.push_str(&format!("v{node} {node} 0 {}", deck::num(level)));
            }
            sources.push('\n');
        }

        for (i, loaded) in description.outputs.iter().enumerate() {
            let instance = instance_name(m, i);
            let nodes: Vec<String> = subckt
                .ports
                .iter()
                .map(|p| {
                    if description.outputs.contains(p) {
                        output_node(p, m, i)
                    } else if p == &description.power {
                        "vdd".into()
                    } else if p == &description.ground {
                        "vss".into()
                    } else {
                        input_node(p, m)
                    }
                })
                .collect();
            instances.push_str(&format!("{instance} {} {}\n", nodes.join(" "), subckt.name));
            instances.push_str(&format!("cload_e{m}_{i} {} 0 {}p\n", output_node(loaded, m, i), deck::num(load)));
            loads.push((format!("cload_e{m}_{i}"), load * 1e-12));
            for (node, high) in &edge.nodes {
                ic.push(format!("v({instance}.{node})={}", deck::num(*high as u8 as f64 * vdd)));
            }

            // The state before the edge: every output and storage node at its rail
            let mut checked: Vec<(String, String, bool)> =
                description.outputs.iter().map(|o| (output_node(o, m, i), format!("{o} of {instance}"), event.before[o])).collect();
            checked.extend(edge.nodes.iter().map(|(node, high)| (format!("{instance}.{node}"), format!("{node} of {instance}"), *high)));
            for (k, (node, label, expect_high)) in checked.into_iter().enumerate() {
                let level_name = format!("lvl_e{m}_{i}_{k}");
                measures.push_str(&format!(".meas tran {level_name} find v({node}) at={td}\n"));
                required.push(level_name.clone());
                plan_items.push(PlanItem::Level { name: level_name, node: label, expect_high, edge: m });
            }

            if measure != Measure::Arcs {
                continue;
            }
            let (Some(arc), Some(edge_out)) = (&event.step.arc, event.output_edge(loaded)) else { continue };
            let out = output_node(loaded, m, i);
            let threshold_in = if rising { in_rise } else { in_fall };
            let (threshold_out, lower, upper) = if edge_out == "rise" {
                (header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
            } else {
                (header.output_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
            };
            let delay = format!("dly_e{m}_{i}");
            measures.push_str(&deck::wrap(&format!(
                ".meas tran {delay} trig v({}) val={} {pin_edge}=1 td={td} targ v({out}) val={} {edge_out}=1 td={td}",
                input_node(pin, m),
                deck::num(threshold_in * vdd),
                deck::num(threshold_out / 100.0 * vdd)
            )));
            measures.push('\n');
            let (first, second) = if edge_out == "rise" { (lower, upper) } else { (upper, lower) };
            let transition = format!("slw_e{m}_{i}");
            measures.push_str(&deck::wrap(&format!(
                ".meas tran {transition} trig v({out}) val={} {edge_out}=1 td={td} targ v({out}) val={} {edge_out}=1 td={td}",
                deck::num(first / 100.0 * vdd),
                deck::num(second / 100.0 * vdd)
            )));
            measures.push('\n');
            // A cell in the wrong state never crosses, so the crossings are optional to ngspice and
            // the level checks can name the state; read_point requires every crossing after them
            optional.push(delay.clone());
            optional.push(transition.clone());
            let keys = arc_keys(description, arc, loaded, edge_out, &event.before)?;
            if keys.is_empty() {
                fail!(
                    "{}: timing step {} ({arc} to {loaded} {edge_out}) feeds no arc of the description",
                    description.name,
                    event.index + 1
                );
            }
            plan_items.push(PlanItem::Arc { delay, transition, keys });
        }

        // Integrate the charge over the ramp, drawn by every instance of the edge, and over each half
        if measure == Measure::Charge {
            let source = format!("i(v{})", input_node(pin, m));
            let [start, middle, end] = [HOLD_NS, HOLD_NS + ramp / 2.0, HOLD_NS + ramp].map(|t| deck::num(t * 1e-9));
            let name = format!("chg_e{m}");
            let halves = [format!("chg_a{m}"), format!("chg_b{m}")];
            for (integral, from, to) in [(&name, &start, &end), (&halves[0], &start, &middle), (&halves[1], &middle, &end)] {
                measures.push_str(&format!(".meas tran {integral} integ {source} from={from} to={to}\n"));
                required.push(integral.clone());
            }
            plan_items.push(PlanItem::Charge { name, halves, pin: pin.clone(), edge: pin_edge.into() });
        }
    }

    let stop = HOLD_NS + longest_ramp + settle(load);
    deck::check_transient(stop * 1e-9, MAX_STEP_NS * 1e-9)?;
    let mut values = BTreeMap::new();
    values.insert("section", corner.section.clone());
    values.insert("netlist", "cell.sp".to_string());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{}", corner.vdd));
    values.insert("sources", sources.trim_end().to_string());
    values.insert("instances", instances.trim_end().to_string());
    values.insert("ic", deck::wrap(&format!(".ic {}", ic.join(" "))));
    // End an arc deck once every measurement has its value, so that no load waits out the
    // settling margin. ngspice refuses autostop beside an integral, which runs to its own end.
    let autostop = match measure {
        Measure::Arcs => ".option autostop",
        Measure::Charge => "* the charge integral ends at the end of the ramp",
    };
    values.insert("autostop", autostop.to_string());
    values.insert("chgtol", deck::num(CHARGE_TOLERANCE_V * load * 1e-12));
    values.insert("measures", measures.trim_end().to_string());
    let chgtol = CHARGE_TOLERANCE_V * load * 1e-12;
    Ok(EdgeParts {
        values,
        required,
        optional,
        plan: PointPlan { items: plan_items, vdd, instances: description.outputs.len() },
        varied: PointValues { chgtol, loads, ramps, stop: stop * 1e-9 },
    })
}

/// Measured edges of the timing sequence, each started from its held state
pub fn measured_edges(description: &Description, slew: f64) -> Result<Vec<StartedEdge>> {
    description.timing_events()?.iter().filter(|e| e.step.related).map(|e| StartedEdge::new(description, e, slew)).collect()
}

/// Edges of the timing sequence marked for capacitance, each started from its held state. Each
/// input must have exactly one on each edge.
pub fn capacitance_edges(description: &Description, slew: f64) -> Result<Vec<StartedEdge>> {
    let edges: Vec<StartedEdge> = description
        .timing_events()?
        .iter()
        .filter(|e| e.step.capacitance)
        .map(|e| StartedEdge::new(description, e, slew))
        .collect::<Result<_>>()?;
    for pin in &description.inputs {
        for to in [1, 0] {
            let count = edges.iter().filter(|e| &e.event.step.pin == pin && e.event.step.to == to).count();
            if count != 1 {
                fail!("{}: {count} timing steps set {pin}={to} for capacitance, where one is needed", description.name);
            }
        }
    }
    Ok(edges)
}

/// Decks for one slew and load: every measured edge from its held state, one instance for each
/// output. Every instance of a deck is solved at every time point, so only edges that ramp the
/// same pin the same way, and switch in the same stretch of the run, share a deck. At the nominal
/// corner the four edges of sg13g2_dfrbp_1 took 6,248 instance-iterations in one deck and 5,028
/// in two at 0.0186 ns and 1 fF (11,512 and 8,972 at 2.5074 ns and 0.3 pF), where the second
/// deck's set-up costs about 0.2 s of CPU.
pub fn point_decks(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    header: &LibertyHeader,
    slew: f64,
    load: f64,
) -> Result<Vec<(Deck, PointPlan)>> {
    let mut groups: BTreeMap<(String, u8), Vec<StartedEdge>> = BTreeMap::new();
    for edge in measured_edges(description, slew)? {
        groups.entry((edge.event.step.pin.clone(), edge.event.step.to)).or_default().push(edge);
    }
    let mut out = Vec::new();
    for ((pin, to), edges) in groups {
        let direction = if to == 1 { "rise" } else { "fall" };
        let title = format!("{} timing at {}: slew {slew} ns, load {load} pF, {pin} {direction}", description.name, corner.name);
        let name = format!("{}/{}/timing/s{slew}_c{load}/{}_{direction}", description.name, corner.name, pin.to_lowercase());
        out.push(edge_deck(description, subckt, corner, header, &edges, load, Measure::Arcs, title, name)?);
    }
    Ok(out)
}

/// Most points that one loop deck runs in turn. A deck of eight shares ngspice's start and the
/// expansion of its instances over eight transients, and a round still splits into enough decks
/// to keep both workers busy.
pub const POINTS_PER_LOOP: usize = 8;

/// Slew (ns) and load (pF) of the values that a loop deck's own text holds. Every run replaces
/// them, so they only keep the shared text the same however the points are grouped.
const PLACEHOLDER_POINT: (f64, f64) = (0.1, 0.01);

/// Marker line of the run of one point, unique in its deck
pub fn point_marker(slew: f64, load: f64) -> String {
    format!("occn-point s{slew}_c{load}")
}

/// Loop decks for a round of points: for each edge group of `point_decks`, the points in turn,
/// split into decks of at most `POINTS_PER_LOOP` runs. Each deck comes with the index of the point
/// of each run and the plan that reads every run.
pub fn loop_decks(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    header: &LibertyHeader,
    points: &[(f64, f64)],
) -> Result<Vec<(LoopDeck, Vec<usize>, PointPlan)>> {
    let groups = |slew: f64| -> Result<BTreeMap<(String, u8), Vec<StartedEdge>>> {
        let mut groups: BTreeMap<(String, u8), Vec<StartedEdge>> = BTreeMap::new();
        for edge in measured_edges(description, slew)? {
            groups.entry((edge.event.step.pin.clone(), edge.event.step.to)).or_default().push(edge);
        }
        Ok(groups)
    };
    let (placeholder_slew, placeholder_load) = PLACEHOLDER_POINT;
    let mut out = Vec::new();
    for ((pin, to), edges) in groups(placeholder_slew)? {
        let direction = if to == 1 { "rise" } else { "fall" };

        // Shared text at the placeholder point, with the control section cut out
        let mut shared = edge_parts(description, subckt, corner, header, &edges, placeholder_load, Measure::Arcs)?;
        shared.values.insert("title", format!("{} timing at {}: {pin} {direction}, points in turn", description.name, corner.name));
        shared.values.insert("analysis", LOOP_CUT.to_string());
        let text = deck::render(deck::TIMING_TEMPLATE, &shared.values)?;
        let (head, tail) = text.split_once(&format!("{LOOP_CUT}\n")).ok_or_else(|| Error("timing template has no analysis line".into()))?;

        // One run for each point, which must vary exactly the placeholder's values
        let mut runs = Vec::new();
        for &(slew, load) in points {
            let edges = groups(slew)?.remove(&(pin.clone(), to)).unwrap_or_default();
            let parts = edge_parts(description, subckt, corner, header, &edges, load, Measure::Arcs)?;
            let names = |v: &PointValues| {
                (v.loads.iter().map(|l| l.0.clone()).collect::<Vec<_>>(), v.ramps.iter().map(|r| r.0.clone()).collect::<Vec<_>>())
            };
            if names(&parts.varied) != names(&shared.varied) || parts.required != shared.required || parts.optional != shared.optional {
                fail!(
                    "{} at {}: the {pin} {direction} deck at slew {slew} ns and load {load} pF differs from its group in more than its values",
                    description.name,
                    corner.name
                );
            }

            // Check the measurement windows against the point's own transient
            let mut values = parts.values.clone();
            values.insert("title", String::new());
            values.insert("analysis", point_analysis(&parts.varied));
            deck::check_windows(&deck::render(deck::TIMING_TEMPLATE, &values)?)?;
            runs.push(LoopRun { marker: point_marker(slew, load), state: vec![], lines: parts.varied.run_lines() });
        }

        // Split the points into decks of nearly equal size
        let count = points.len().div_ceil(POINTS_PER_LOOP);
        for k in 0..count {
            let range = (k * points.len() / count)..((k + 1) * points.len() / count);
            let name = format!(
                "{}/{}/timing/{}_{direction}/points {} to {} of {}",
                description.name,
                corner.name,
                pin.to_lowercase(),
                range.start + 1,
                range.end,
                points.len()
            );
            let deck = LoopDeck {
                name,
                head: head.to_string(),
                tail: tail.to_string(),
                start: vec![],
                runs: runs[range.clone()].to_vec(),
                files: vec![("cell.sp".into(), subckt.text.clone())],
                required: shared.required.clone(),
                optional: shared.optional.clone(),
            };
            out.push((deck, range.collect(), shared.plan.clone()));
        }
    }
    Ok(out)
}

/// Line of the rendered template at which a loop deck's control section goes
const LOOP_CUT: &str = "* control section";

/// Deck for the capacitance of one pin on one edge, at the middle slew and the first load
pub fn capacitance_deck(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    header: &LibertyHeader,
    edge: &StartedEdge,
    load: f64,
) -> Result<(Deck, PointPlan)> {
    let pin = &edge.event.step.pin;
    let pin_edge = if edge.event.step.to == 1 { "rise" } else { "fall" };
    let title = format!("{} capacitance at {}: {pin} {pin_edge}, slew {} ns, load {load} pF", description.name, corner.name, edge.slew);
    let name = format!("{}/{}/capacitance/{}_{pin_edge}", description.name, corner.name, pin.to_lowercase());
    edge_deck(description, subckt, corner, header, std::slice::from_ref(edge), load, Measure::Charge, title, name)
}

/// Delay tables that one measured edge feeds: every arc of the related pin and output that holds
/// the edge, once for each of its side-state conditions that the levels before the edge meet.
fn arc_keys(description: &Description, related: &str, output: &str, edge: &str, before: &BTreeMap<String, bool>) -> Result<Vec<TableKey>> {
    let mut keys = Vec::new();
    for spec in description.arc.iter().filter(|a| a.related_pin == related && a.outputs.iter().any(|o| o == output)) {
        if !spec.output_edges().iter().any(|e| e == edge) {
            continue;
        }
        for condition in spec.conditions() {
            if condition.is_empty() || logic::parse(&condition)?.eval(before)? {
                keys.push(TableKey {
                    related: related.into(),
                    output: output.into(),
                    when: condition,
                    edge: edge.into(),
                    kind: "delay".into(),
                });
            }
        }
    }
    Ok(keys)
}

#[derive(Debug, Clone)]
pub enum PlanItem {
    /// An output or storage node (named for the message) checked before the edge of index `edge`
    Level {
        name: String,
        node: String,
        expect_high: bool,
        edge: usize,
    },
    Arc {
        delay: String,
        transition: String,
        keys: Vec<TableKey>,
    },
    /// A charge over the ramp, with the charges over its first and second half
    Charge {
        name: String,
        halves: [String; 2],
        pin: String,
        edge: String,
    },
}

#[derive(Debug, Clone)]
pub struct PointPlan {
    pub items: Vec<PlanItem>,
    pub vdd: f64,
    /// Cell instances that share every input source
    pub instances: usize,
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::timing::tests::test_header;

    #[test]
    fn point_deck_refuses_a_slew_or_load_that_is_not_positive() {
        eprintln!("timing: a deck at a zero, negative or non-finite slew or load fails and names the value");
        let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let header = test_header();
        let deck = |slew: f64, load: f64| point_decks(&description, &subckt, &corner, &header, slew, load);
        assert!(deck(0.0001, 0.1).is_ok());
        assert!(deck(0.3294, 0.000001).is_ok());
        for bad in [0.0, -0.0001, -0.3294, f64::NAN, f64::INFINITY] {
            let err = deck(bad, 0.1).unwrap_err();
            assert!(err.0.contains(&format!("slew {bad} ns")), "{err}");
            let err = deck(0.3294, bad).unwrap_err();
            assert!(err.0.contains(&format!("load {bad} pF")), "{err}");
        }
    }

    // Smallest value above `low` that is accepted, where `high` is, by bisection over the bits
    fn smallest_accepted(mut low: f64, mut high: f64, accepted: impl Fn(f64) -> bool) -> f64 {
        assert!(!accepted(low) && accepted(high));
        while high.to_bits() - low.to_bits() > 1 {
            let middle = f64::from_bits((low.to_bits() + high.to_bits()) / 2);
            if accepted(middle) {
                high = middle;
            } else {
                low = middle;
            }
        }
        high
    }

    #[test]
    fn point_deck_slew_just_past_the_printed_digits() {
        eprintln!("timing: the smallest slew whose ramp prints distinct times passes, the next double below and 1e-300 ns fail");
        let (description, subckt, corner, header) = dfrbp();
        let deck = |slew: f64| point_decks(&description, &subckt, &corner, &header, slew, 0.1);
        let slew = smallest_accepted(1e-9, 1e-7, |s| deck(s).is_ok());
        eprintln!("timing: smallest slew {slew:e} ns");

        // A ramp of slew / 0.6 must end half a digit (5e-17 s) past 2.000000e-10 s
        assert!((slew / 3e-8 - 1.0).abs() < 1e-6, "{slew}");
        let below = slew.next_down();
        let err = deck(below).unwrap_err();
        assert!(err.0.contains(&format!("slew {below:e} ns")) && err.0.contains("do not strictly increase"), "{err}");
        let err = deck(1e-300).unwrap_err();
        eprintln!("timing: refused: {err}");
        assert!(err.0.contains("slew 1e-300 ns"), "{err}");
    }

    #[test]
    fn capacitance_deck_needs_a_printed_midpoint() {
        eprintln!("timing: a capacitance ramp must print its midpoint apart from both ends, so 9.1e-8 ns passes and 8.9e-8 ns fails");
        let (description, subckt, corner, header) = dfrbp();
        let deck = |slew: f64| {
            let edge = capacitance_edges(&description, slew).unwrap().remove(0);
            capacitance_deck(&description, &subckt, &corner, &header, &edge, 0.001)
        };
        assert!(deck(9.1e-8).is_ok());
        let err = deck(8.9e-8).unwrap_err();
        assert!(err.0.contains("slew 8.9e-8 ns") && err.0.contains("do not strictly increase"), "{err}");
    }

    #[test]
    fn point_deck_load_just_past_the_printed_digits() {
        eprintln!(
            "timing: the smallest load whose charge tolerance prints as a normal number passes, the next double below and 1e-300 pF fail"
        );
        let (description, subckt, corner, header) = dfrbp();
        let deck = |load: f64| point_decks(&description, &subckt, &corner, &header, 0.3294, load);
        let load = smallest_accepted(1e-300, 1e-290, |c| deck(c).is_ok());
        eprintln!("timing: smallest load {load:e} pF");

        // 0.1 V on the load must be at least the smallest normal number of coulombs
        assert!((load / (f64::MIN_POSITIVE / 1e-13) - 1.0).abs() < 1e-9, "{load}");
        let below = load.next_down();
        let err = deck(below).unwrap_err();
        assert!(err.0.contains(&format!("load {below:e} pF: its charge tolerance")), "{err}");
        let err = deck(1e-300).unwrap_err();
        eprintln!("timing: refused: {err}");
        assert!(err.0.contains("load 1e-300 pF"), "{err}");
    }

    fn dfrbp() -> (Description, Subckt, Corner, LibertyHeader) {
        (
            Description::embedded("sg13g2_dfrbp_1").unwrap(),
            crate::kit::dfrbp_ports_for_tests(),
            crate::corner::nominal_for_tests(),
            test_header(),
        )
    }

    fn level_items(plan: &PointPlan) -> Vec<(String, bool)> {
        plan.items
            .iter()
            .filter_map(|item| match item {
                PlanItem::Level { node, expect_high, .. } => Some((node.clone(), *expect_high)),
                _ => None,
            })
            .collect()
    }

    #[test]
    fn point_decks_start_each_edge_from_its_held_state() {
        eprintln!("timing: two decks a point, each edge with its own sources, .ic on every loop node and a check before the edge");
        let (description, subckt, corner, header) = dfrbp();
        let decks = point_decks(&description, &subckt, &corner, &header, 0.0186, 0.001).unwrap();
        let titles: Vec<&str> = decks.iter().map(|(d, _)| d.text.lines().next().unwrap()).collect();
        assert_eq!(
            titles,
            [
                "* sg13g2_dfrbp_1 timing at nominal: slew 0.0186 ns, load 0.001 pF, CLK rise",
                "* sg13g2_dfrbp_1 timing at nominal: slew 0.0186 ns, load 0.001 pF, RESET_B fall"
            ]
        );

        // CLK rise: D = 1 from Q = 0, then D = 0 from Q = 1
        let (clk, plan) = &decks[0];
        for line in [
            "vd_e0 d_e0 0 1.200000e0",
            "vd_e1 d_e1 0 0.000000e0",
            "vreset_b_e1 reset_b_e1 0 1.200000e0",
            "vclk_e0 clk_e0 0 pwl(0.000000e0 0.000000e0 2.000000e-10 0.000000e0 2.310000e-10 1.200000e0)",
            "xe1_1 q_e1_1 q_n_e1_1 clk_e1 d_e1 reset_b_e1 vdd vss sg13g2_dfrbp_1",
            "cload_e1_1 q_n_e1_1 0 1.000000e-3p",
            ".option autostop",
            ".meas tran lvl_e0_0_0 find v(q_e0_0) at=2.000000e-10",
        ] {
            assert!(clk.text.lines().any(|l| l == line), "no line {line} in\n{}", clk.text);
        }
        let ic: String = clk.text.lines().filter(|l| l.starts_with(".ic") || l.starts_with("+ v(")).collect::<Vec<_>>().join(" ");
        for (instance, levels) in [("xe0_0", [0.0, 1.2, 0.0, 1.2]), ("xe0_1", [0.0, 1.2, 0.0, 1.2]), ("xe1_0", [1.2, 0.0, 1.2, 0.0])] {
            for (node, level) in ["net5", "net2", "net6", "net4"].iter().zip(levels) {
                let set = format!("v({instance}.{node})={}", deck::num(level));
                assert!(ic.contains(&set), "no {set} in {ic}");
            }
        }
        let levels = level_items(plan);
        assert_eq!(levels.len(), 4 * 6, "two outputs and four loop nodes for each of four instances");
        assert!(levels.contains(&("Q of xe1_0".to_string(), true)) && levels.contains(&("Q_N of xe1_0".to_string(), false)));
        assert!(levels.contains(&("net4 of xe0_1".to_string(), true)) && levels.contains(&("net4 of xe1_1".to_string(), false)));

        // One table key for each instance's loaded output
        let arcs: Vec<(String, String, String)> = plan
            .items
            .iter()
            .filter_map(|item| match item {
                PlanItem::Arc { delay, keys, .. } => Some((delay.clone(), keys[0].output.clone(), keys[0].edge.clone())),
                _ => None,
            })
            .collect();
        let expected = [("dly_e0_0", "Q", "rise"), ("dly_e0_1", "Q_N", "fall"), ("dly_e1_0", "Q", "fall"), ("dly_e1_1", "Q_N", "rise")];
        assert_eq!(arcs.len(), 4);
        for ((delay, output, edge), (d, o, e)) in arcs.iter().zip(expected) {
            assert_eq!((delay.as_str(), output.as_str(), edge.as_str()), (d, o, e));
        }

        // RESET_B fall: one edge with CLK high, one with CLK low, each for its own when
        let (_, plan) = &decks[1];
        let whens: Vec<String> = plan
            .items
            .iter()
            .filter_map(|item| match item {
                PlanItem::Arc { keys, .. } => Some(keys.iter().map(|k| k.when.clone()).collect::<Vec<_>>().join(",")),
                _ => None,
            })
            .collect();
        assert_eq!(whens, ["CLK", "CLK", "!CLK", "!CLK"]);
    }

    #[test]
    fn capacitance_decks_one_for_each_pin_and_edge() {
        eprintln!("timing: six capacitance decks, each integrating its own pin's source over the middle-slew ramp");
        let (description, subckt, corner, header) = dfrbp();
        let edges = capacitance_edges(&description, 0.3294).unwrap();
        assert_eq!(edges.len(), 6);
        for edge in &edges {
            let (deck, plan) = capacitance_deck(&description, &subckt, &corner, &header, edge, 0.001).unwrap();
            let pin = edge.event.step.pin.to_lowercase();
            for (name, from, to) in [
                ("chg_e0", "2.000000e-10", "7.490000e-10"),
                ("chg_a0", "2.000000e-10", "4.745000e-10"),
                ("chg_b0", "4.745000e-10", "7.490000e-10"),
            ] {
                let integral = format!(".meas tran {name} integ i(v{pin}_e0) from={from} to={to}");
                assert!(deck.text.lines().any(|l| l == integral), "no {integral} in\n{}", deck.text);
                assert!(deck.required.contains(&name.to_string()), "{name} is not required");
            }
            let corner = if edge.event.step.to == 1 {
                "4.745000e-10 6.000000e-1 7.490000e-10 1.200000e0)"
            } else {
                "4.745000e-10 6.000000e-1 7.490000e-10 0.000000e0)"
            };
            assert!(deck.text.replace("\n+ ", " ").contains(corner), "no ramp midpoint {corner} in\n{}", deck.text);
            assert!(!deck.text.contains(".option autostop"));
            assert_eq!(plan.instances, 2);
            assert!(plan.items.iter().any(|i| matches!(i, PlanItem::Charge { .. })));
            assert!(!plan.items.iter().any(|i| matches!(i, PlanItem::Arc { .. })));
        }
    }

    #[test]
    fn capacitance_edges_refuse_a_missing_or_second_edge() {
        eprintln!("timing: a pin edge with no capacitance step, or with two, fails");
        let good = include_str!("../../cells/sg13g2_dfrbp_1.toml");
        let none = good.replacen("{ pin = \"D\", to = 0, capacitance = true }", "{ pin = \"D\", to = 0 }", 1);
        assert_ne!(none, good);
        let err = capacitance_edges(&Description::parse(&none, "t").unwrap(), 0.3294).unwrap_err();
        assert!(err.0.contains("0 timing steps set D=0"), "{err}");
        let two = good.replacen("{ pin = \"CLK\", to = 0 },", "{ pin = \"CLK\", to = 0, capacitance = true },", 1);
        assert_ne!(two, good);
        let err = capacitance_edges(&Description::parse(&two, "t").unwrap(), 0.3294).unwrap_err();
        assert!(err.0.contains("2 timing steps set CLK=0"), "{err}");
    }
}
