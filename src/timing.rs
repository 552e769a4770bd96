// Timing characterisation
use std::collections::{BTreeMap, BTreeSet};

use nom::bytes::complete::{tag, take_until};
use nom::character::complete::{char, multispace0};
use nom::sequence::delimited;
use nom::{IResult, Parser};

use crate::cell::{Description, Event};
use crate::corner::Corner;
use crate::deck::{self, Deck};
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::{LibertyHeader, Subckt};
use crate::logic;
use crate::pool::Runner;
use crate::spice_output::SpiceOutput;

/// Refinement bounds: a cell is split where bilinear interpolation misses its centre by more
/// than the larger of these.
pub const REFINE_PERCENT: f64 = 2.0;
pub const REFINE_PS: f64 = 1.0;
pub const MAX_POINTS_AXIS: usize = 12;
pub const MAX_ROUNDS: usize = 8;
/// Share of the refinement bound, missed at a cell's lower load edge, that splits the load axis
const LOAD_SPLIT_SHARE: f64 = 0.5;

/// Lookup-table template of the kit whose index starts the grid
pub const KIT_TEMPLATE: &str = "TIMING_DELAY_7x7ds1";

#[derive(Debug, Clone, PartialEq)]
pub struct Index {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

fn quoted_numbers(input: &str) -> IResult<&str, Vec<f64>> {
    let (rest, body) =
        delimited((char('('), multispace0, char('"')), take_until("\""), (char('"'), multispace0, char(')'))).parse(input)?;
    let numbers: std::result::Result<Vec<f64>, _> = body.split(',').map(|s| s.trim().parse::<f64>()).collect();
    match numbers {
        Ok(n) if !n.is_empty() => Ok((rest, n)),
        _ => Err(nom::Err::Failure(nom::error::Error::new(input, nom::error::ErrorKind::Float))),
    }
}

fn index_line<'a>(name: &'static str) -> impl Parser<&'a str, Output = Vec<f64>, Error = nom::error::Error<&'a str>> {
    move |input: &'a str| {
        let (rest, _) = (take_until(name), tag(name), multispace0).parse(input)?;
        quoted_numbers(rest)
    }
}

/// Read index_1 and index_2 of a lookup-table template from a Liberty file's text.
pub fn read_template_index(text: &str, template: &str, source: &str) -> Result<Index> {
    let head = format!("lu_table_template ({template})");
    let start = text.find(&head).ok_or_else(|| Error(format!("{source}: no {head}")))?;
    let line = text[..start].lines().count() + 1;
    let body = &text[start..];
    let end = body.find('}').ok_or_else(|| Error(format!("{source}:{line}: {head} is not closed")))?;
    let body = &body[..end];
    if !body.contains("variable_1 : input_net_transition;") || !body.contains("variable_2 : total_output_net_capacitance;") {
        fail!("{source}:{line}: {head} is not indexed by input_net_transition and total_output_net_capacitance");
    }
    let (_, slews) = index_line("index_1").parse(body).map_err(|_| Error(format!("{source}:{line}: {head} has no readable index_1")))?;
    let (_, loads) = index_line("index_2").parse(body).map_err(|_| Error(format!("{source}:{line}: {head} has no readable index_2")))?;
    for axis in [&slews, &loads] {
        if axis.iter().any(|v| !v.is_finite()) || axis[0] <= 0.0 || axis.windows(2).any(|w| w[1] <= w[0]) {
            fail!("{source}:{line}: {head} has an index that is not positive and increasing");
        }
    }
    Ok(Index { slews, loads })
}

/// Bilinear interpolation on a table indexed by rows (x) and columns (y); extrapolates linearly
/// from the end intervals.
pub fn bilinear(xs: &[f64], ys: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> f64 {
    let locate = |axis: &[f64], v: f64| -> (usize, f64) {
        let mut i = 0;
        while i + 2 < axis.len() && v > axis[i + 1] {
            i += 1;
        }
        (i, (v - axis[i]) / (axis[i + 1] - axis[i]))
    };
    let (i, u) = locate(xs, x);
    let (j, w) = locate(ys, y);
    let v00 = values[i][j];
    let v01 = values[i][j + 1];
    let v10 = values[i + 1][j];
    let v11 = values[i + 1][j + 1];
    v00 * (1.0 - u) * (1.0 - w) + v01 * (1.0 - u) * w + v10 * u * (1.0 - w) + v11 * u * w
}

/// Error of an interpolated value as a share of the refinement bound, the larger of 2 % and 1 ps.
pub fn share_of_bound(interpolated_ns: f64, simulated_ns: f64) -> f64 {
    let allowed = (simulated_ns.abs() * REFINE_PERCENT / 100.0).max(REFINE_PS * 1e-3);
    (interpolated_ns - simulated_ns).abs() / allowed
}

/// True where an interpolated value misses the simulated one by more than the refinement bounds.
/// A value that is not a number counts as a miss.
pub fn misses(interpolated_ns: f64, simulated_ns: f64) -> bool {
    !(share_of_bound(interpolated_ns, simulated_ns) <= 1.0)
}

/// Full length of one input ramp: the slew spans the header's lower to upper threshold, so with
/// 20-80 % thresholds the ramp lasts slew / 0.6, times the slew derate.
pub fn full_ramp(slew_ns: f64, header: &LibertyHeader, rising: bool) -> f64 {
    let (lower, upper) = if rising {
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    } else {
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    };
    slew_ns / ((upper - lower) / 100.0) * header.slew_derate_from_library
}

/// Key of one table value: related pin, output, output edge ("rise" or "fall"), kind ("delay" or "transition")
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct TableKey {
    pub related: String,
    pub output: String,
    /// Side-state condition of a conditional arc, empty for none
    pub when: String,
    pub edge: String,
    pub kind: String,
}

impl TableKey {
    pub fn liberty_name(&self) -> String {
        match self.kind.as_str() {
            "delay" => format!("cell_{}", self.edge),
            _ => format!("{}_transition", self.edge),
        }
    }
}

/// Results at one slew and load: table values (ns) and pin capacitances (pF)
#[derive(Debug, Clone, Default)]
pub struct PointResult {
    pub values: BTreeMap<TableKey, f64>,
    pub charge_capacitance: BTreeMap<(String, String), f64>,
    /// Decks behind the results, and ngspice's analysis time for them, s
    pub decks: usize,
    pub analysis_seconds: f64,
}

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
/// Level check: every output and storage node must sit within this share of the supply from its
/// rail before the measured edge
const LEVEL_SHARE: f64 = 0.1;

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
    values.insert("title", title);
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
    values.insert("first_step", deck::num(FIRST_STEP_NS * 1e-9));
    values.insert("max_step", deck::num(MAX_STEP_NS * 1e-9));
    values.insert("stop", deck::num(stop * 1e-9));
    values.insert("measures", measures.trim_end().to_string());
    let text = deck::render(deck::TIMING_TEMPLATE, &values)?;
    deck::check_windows(&text)?;
    Ok((
        Deck { name, text, files: vec![("cell.sp".into(), subckt.text.clone())], includes: vec![], required, optional },
        PointPlan { items: plan_items, vdd, instances: description.outputs.len() },
    ))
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

fn value(output: &SpiceOutput, name: &str, deck: &str) -> Result<f64> {
    if output.not_reached.contains(name) {
        fail!("deck {deck}: {name} was not reached");
    }
    output.values.get(name).copied().ok_or_else(|| Error(format!("deck {deck}: no value for {name}")))
}

/// Keep the slower of two measured edges that feed one table, with its own transition.
fn keep_slowest(slowest: &mut BTreeMap<TableKey, (f64, f64)>, key: &TableKey, delay: f64, transition: f64, deck: &str) -> Result<()> {
    if !(delay.is_finite() && transition.is_finite()) {
        fail!(
            "deck {deck}: {} to {} {} delay {delay} ns and transition {transition} ns cannot be compared",
            key.related,
            key.output,
            key.edge
        );
    }
    match slowest.get(key) {
        Some(&(kept, _)) if kept >= delay => {}
        _ => {
            slowest.insert(key.clone(), (delay, transition));
        }
    }
    Ok(())
}

/// Greatest difference between a ramp's charge and the sum of its two halves, relative to the
/// larger of the two. With the midpoint a corner of the ramp, the 30 capacitance decks of the five
/// corners came within 1.21e-4.
pub const CHARGE_AGREEMENT: f64 = 1e-3;

/// Refuse a ramp's charge that its two halves do not add up to.
pub fn check_charge_halves(whole: f64, first: f64, second: f64) -> Result<()> {
    let sum = first + second;
    let difference = (sum - whole).abs() / whole.abs().max(sum.abs());
    if !(difference <= CHARGE_AGREEMENT) {
        fail!(
            "charge {whole:e} C over the ramp and {sum:.6e} C over its two halves ({first:e} C and {second:e} C) differ by {:.3e} of the larger, over the bound of {CHARGE_AGREEMENT:e}",
            difference
        );
    }
    Ok(())
}

/// Capacitance of an input from the charge its source delivers over one ramp, in pF. ngspice
/// counts a source's current positive into its + terminal, so a rising ramp that charges the pin
/// gives a negative integral and a falling ramp a positive one.
pub fn charge_capacitance(charge: f64, edge: &str, vdd: f64, instances: usize) -> Result<f64> {
    let (drawn, expected) = match edge {
        "rise" => (-charge, "negative"),
        "fall" => (charge, "positive"),
        _ => fail!("charge edge {edge} is not rise or fall"),
    };
    if !(drawn.is_finite() && drawn > 0.0) {
        fail!(
            "charge {charge:e} C over a {edge} ramp is zero, not a number or of the wrong sign (it must be {expected} for a pin that draws charge)"
        );
    }
    if !(vdd > 0.0 && instances > 0) {
        fail!("charge over {vdd} V and {instances} instances gives no capacitance");
    }

    // Every instance draws from the same source
    Ok(drawn / vdd / instances as f64 * 1e12)
}

/// Turn one deck's measurements into table values. Every output and storage node is checked at
/// its rail before its edge. Each measured edge feeds every table key that `arc_keys` gives it.
/// A key carries its `when` condition, so the clear arc with CLK high and with CLK low fill
/// tables of their own, each from its own edge. Where several measured edges feed one key, the slowest delay is kept
/// with its own transition.
pub fn read_point(plan: &PointPlan, output: &SpiceOutput, deck: &str) -> Result<PointResult> {
    let mut result = PointResult::default();
    let mut slowest: BTreeMap<TableKey, (f64, f64)> = BTreeMap::new();

    // Check every level before reading any crossing
    let (levels, others): (Vec<&PlanItem>, Vec<&PlanItem>) = plan.items.iter().partition(|i| matches!(i, PlanItem::Level { .. }));
    for item in levels.into_iter().chain(others) {
        match item {
            PlanItem::Level { name, node, expect_high, edge } => {
                let v = value(output, name, deck)?;
                let target = if *expect_high { plan.vdd } else { 0.0 };
                if !((v - target).abs() <= LEVEL_SHARE * plan.vdd) {
                    fail!(
                        "deck {deck}: {node} is at {v:.3} V before edge {edge} where its held state has {}; the cell is in the wrong state",
                        if *expect_high { "1" } else { "0" }
                    );
                }
            }
            PlanItem::Arc { delay, transition, keys } => {
                let d = value(output, delay, deck)? * 1e9;
                let t = value(output, transition, deck)? * 1e9;
                for (name, v) in [(delay, d), (transition, t)] {
                    if !(v.is_finite() && v > 0.0) {
                        fail!("deck {deck}: {name} = {v} ns must be finite and positive");
                    }
                }
                for key in keys {
                    keep_slowest(&mut slowest, key, d, t, deck)?;
                }
            }
            PlanItem::Charge { name, halves, pin, edge } => {
                let q = value(output, name, deck)?;
                let (first, second) = (value(output, &halves[0], deck)?, value(output, &halves[1], deck)?);
                let c = charge_capacitance(q, edge, plan.vdd, plan.instances)
                    .and_then(|c| check_charge_halves(q, first, second).map(|_| c))
                    .map_err(|e| Error(format!("deck {deck}: {name} of {pin}: {e}")))?;
                result.charge_capacitance.insert((pin.clone(), edge.clone()), c);
            }
        }
    }
    result.values = table_values(slowest);
    Ok(result)
}

fn with_kind(key: &TableKey, kind: &str) -> TableKey {
    TableKey { kind: kind.into(), ..key.clone() }
}

/// Table values from the kept delay of each key and its own transition
fn table_values(slowest: BTreeMap<TableKey, (f64, f64)>) -> BTreeMap<TableKey, f64> {
    let mut values = BTreeMap::new();
    for (key, (delay, transition)) in slowest {
        values.insert(with_kind(&key, "transition"), transition);
        values.insert(key, delay);
    }
    values
}

/// Delay and transition of every delay key, from table values that must hold both of each pair
fn value_pairs(values: &BTreeMap<TableKey, f64>, deck: &str) -> Result<BTreeMap<TableKey, (f64, f64)>> {
    let mut pairs = BTreeMap::new();
    for (key, value) in values {
        let partner = match key.kind.as_str() {
            "delay" => with_kind(key, "transition"),
            "transition" => with_kind(key, "delay"),
            _ => fail!(
                "deck {deck}: table key {} to {} {} {} is neither a delay nor a transition",
                key.related,
                key.output,
                key.edge,
                key.kind
            ),
        };
        let Some(other) = values.get(&partner) else {
            fail!("deck {deck}: {} to {} {} has a {} and no {}", key.related, key.output, key.edge, key.kind, partner.kind)
        };
        if key.kind == "delay" {
            pairs.insert(key.clone(), (*value, *other));
        }
    }
    Ok(pairs)
}

/// Add one deck's results to those of its point. Where both hold a delay table key, the slower
/// delay is kept with its own transition, as within one deck.
pub fn merge(into: &mut PointResult, part: PointResult, deck: &str) -> Result<()> {
    let mut slowest = value_pairs(&into.values, deck)?;
    for (key, (delay, transition)) in value_pairs(&part.values, deck)? {
        keep_slowest(&mut slowest, &key, delay, transition, deck)?;
    }
    into.values = table_values(slowest);
    for (key, c) in part.charge_capacitance {
        if into.charge_capacitance.insert(key.clone(), c).is_some() {
            fail!("deck {deck}: charge of {} {} measured twice for one point", key.0, key.1);
        }
    }
    into.analysis_seconds += part.analysis_seconds;
    into.decks += part.decks;
    Ok(())
}

/// Grid and values of all tables of one cell at one corner
#[derive(Debug, Clone)]
pub struct Tables {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: BTreeMap<TableKey, Vec<Vec<f64>>>,
    /// Tables whose interpolation still misses after refinement, with the worst miss (ns, percent)
    pub misses: BTreeMap<TableKey, (f64, f64)>,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub points_simulated: usize,
    /// Timing decks behind the tables, and their ngspice analysis time, s
    pub decks: usize,
    pub analysis_seconds: f64,
    /// Capacitance decks and their ngspice analysis time, s
    pub capacitance_decks: usize,
    pub capacitance_seconds: f64,
    pub centres_checked: usize,
    pub rounds: usize,
}

fn midpoint(a: f64, b: f64) -> f64 {
    rounded_between(a, b, (a + b) / 2.0)
}

/// Where a missed interval is split: its geometric midpoint. Both index axes run over two decades
/// and bend most at their low ends, where the geometric midpoint lies closer.
fn split_point(a: f64, b: f64) -> f64 {
    rounded_between(a, b, (a * b).sqrt())
}

// Round to 0.1 ps or 0.1 fF so the written index stays readable, unless that lands on an end
fn rounded_between(a: f64, b: f64, x: f64) -> f64 {
    let rounded = (x * 1e4).round() / 1e4;
    if rounded > a && rounded < b { rounded } else { x }
}

pub struct Characteriser<'a> {
    pub description: &'a Description,
    pub subckt: &'a Subckt,
    pub header: &'a LibertyHeader,
    pub corner: &'a Corner,
    pub runner: &'a Runner,
    pub mid_slew: f64,
}

impl Characteriser<'_> {
    /// Run decks and read each with its plan; every failure is reported
    fn run_decks(&self, decks: &[Deck], plans: &[PointPlan], what: &str) -> Result<Vec<PointResult>> {
        let outputs = self.runner.run_all_read(decks, |index, _, output| {
            let mut result = read_point(&plans[index], output, &decks[index].name)?;
            result.analysis_seconds = output.analysis_seconds;
            result.decks = 1;
            Ok(result)
        });
        let mut results = Vec::new();
        let mut errors = Vec::new();
        for output in outputs {
            match output {
                Ok(result) => results.push(result),
                Err(e) => errors.push(e.0),
            }
        }
        if !errors.is_empty() {
            fail!("{} of {} {what} runs failed:\n{}", errors.len(), decks.len(), errors.join("\n"));
        }
        Ok(results)
    }

    fn simulate(&self, points: &[(f64, f64)]) -> Result<Vec<PointResult>> {
        let mut decks = Vec::new();
        let mut plans = Vec::new();
        let mut owner = Vec::new();
        for (p, &(slew, load)) in points.iter().enumerate() {
            for (deck, plan) in point_decks(self.description, self.subckt, self.corner, self.header, slew, load)? {
                decks.push(deck);
                plans.push(plan);
                owner.push(p);
            }
        }
        let parts = self.run_decks(&decks, &plans, "timing")?;
        let mut results: Vec<PointResult> = points.iter().map(|_| PointResult::default()).collect();
        for ((part, p), deck) in parts.into_iter().zip(owner).zip(&decks) {
            merge(&mut results[p], part, &deck.name)?;
        }
        Ok(results)
    }

    /// Capacitance of every input on both edges (pF), from one deck for each pin and edge at the
    /// middle slew and the given load, with the ngspice analysis time of those decks
    fn capacitance(&self, load: f64) -> Result<(BTreeMap<String, (f64, f64)>, f64, usize)> {
        let mut decks = Vec::new();
        let mut plans = Vec::new();
        for edge in capacitance_edges(self.description, self.mid_slew)? {
            let (deck, plan) = capacitance_deck(self.description, self.subckt, self.corner, self.header, &edge, load)?;
            decks.push(deck);
            plans.push(plan);
        }
        let results = self.run_decks(&decks, &plans, "capacitance")?;
        let mut charge = BTreeMap::new();
        for result in &results {
            charge.extend(result.charge_capacitance.iter().map(|(k, v)| (k.clone(), *v)));
        }
        let mut capacitance = BTreeMap::new();
        for pin in &self.description.inputs {
            let rise = charge.get(&(pin.clone(), "rise".to_string()));
            let fall = charge.get(&(pin.clone(), "fall".to_string()));
            match (rise, fall) {
                (Some(r), Some(f)) => {
                    capacitance.insert(pin.clone(), (*r, *f));
                }
                _ => fail!("{}: no charge measured for {pin} on both edges", self.description.name),
            }
        }
        Ok((capacitance, results.iter().map(|r| r.analysis_seconds).sum(), results.iter().map(|r| r.decks).sum()))
    }

    /// Measure pin capacitance, simulate the index, then refine it where bilinear interpolation
    /// misses cell centres.
    pub fn run(&self, start: &Index) -> Result<Tables> {
        let (capacitance, capacitance_seconds, capacitance_decks) = self.capacitance(start.loads[0])?;
        let mut simulate = |points: &[(f64, f64)]| self.simulate(points);
        let label = format!("{} at {}", self.description.name, self.corner.name);
        let (grid, worst, rounds, centres_checked) = refine(start, &mut simulate, &label)?;

        // Collect the final tables
        let keys = grid.keys();
        let mut values = BTreeMap::new();
        for key in &keys {
            values.insert(key.clone(), grid.table(key));
        }
        Ok(Tables {
            slews: grid.slews,
            loads: grid.loads,
            values,
            misses: worst,
            capacitance,
            points_simulated: grid.known.len(),
            decks: grid.known.values().map(|r| r.decks).sum(),
            analysis_seconds: grid.known.values().map(|r| r.analysis_seconds).sum(),
            capacitance_decks,
            capacitance_seconds,
            centres_checked,
            rounds,
        })
    }
}

type Simulate<'a> = dyn FnMut(&[(f64, f64)]) -> Result<Vec<PointResult>> + 'a;

fn simulate_into(grid: &mut Grid, points: &[(f64, f64)], simulate: &mut Simulate) -> Result<()> {
    let results = simulate(points)?;
    if results.len() != points.len() {
        fail!("{} results for {} points", results.len(), points.len());
    }
    for (p, r) in points.iter().zip(results) {
        grid.known.insert(bits(*p), r);
    }
    Ok(())
}

/// Simulate the index, check every cell centre against bilinear interpolation, and split each
/// missed cell along one axis, chosen from a probe on its lower load edge. Returns the grid, the
/// worst miss of each table still missing, the rounds and the centres checked.
#[allow(clippy::type_complexity)]
pub fn refine(start: &Index, simulate: &mut Simulate, label: &str) -> Result<(Grid, BTreeMap<TableKey, (f64, f64)>, usize, usize)> {
    let mut grid = Grid { slews: start.slews.clone(), loads: start.loads.clone(), known: BTreeMap::new() };
    let mut checked: BTreeSet<(u64, u64)> = BTreeSet::new();
    let mut rounds = 0;
    let worst = loop {
        rounds += 1;

        // Fill the grid and check every cell centre
        let missing = grid.missing_grid_points();
        simulate_into(&mut grid, &missing, simulate)?;
        let centres: Vec<(f64, f64)> = grid.cells().iter().map(|&(i, j)| grid.centre(i, j)).collect();
        let unknown: Vec<(f64, f64)> = centres.iter().copied().filter(|p| !grid.known.contains_key(&bits(*p))).collect();
        simulate_into(&mut grid, &unknown, simulate)?;
        checked.extend(centres.iter().map(|p| bits(*p)));
        let missed = grid.missed_cells();
        if missed.is_empty() {
            break BTreeMap::new();
        }
        if rounds >= MAX_ROUNDS {
            break grid.worst(&missed);
        }

        // Probe only the split point of each missed cell's lower load edge. Where linear
        // interpolation along that edge misses by half the bound or more, the load interval is
        // split there and the probe becomes a grid point. Otherwise the slew interval is split,
        // even where the bend lies along the upper load edge.
        let mut probes = Vec::new();
        for (i, j) in missed.keys() {
            let p = (grid.slews[*i], split_point(grid.loads[*j], grid.loads[*j + 1]));
            if !grid.known.contains_key(&bits(p)) && !probes.contains(&p) {
                probes.push(p);
            }
        }
        simulate_into(&mut grid, &probes, simulate)?;
        let mut split_slews = BTreeSet::new();
        let mut split_loads = BTreeSet::new();
        for (i, j) in missed.keys() {
            if grid.splits_load(*i, *j)? {
                split_loads.insert(*j);
            } else {
                split_slews.insert(*i);
            }
        }

        eprintln!(
            "occornernoise: {label}: round {rounds}, {} of {} cell centres miss; splitting slew cells {:?} and load cells {:?}",
            missed.len(),
            grid.cells().len(),
            split_slews,
            split_loads
        );

        // Add midpoints where room is left
        let new_slews: Vec<f64> = split_slews.iter().map(|&i| split_point(grid.slews[i], grid.slews[i + 1])).collect();
        let new_loads: Vec<f64> = split_loads.iter().map(|&j| split_point(grid.loads[j], grid.loads[j + 1])).collect();
        let mut added = false;
        for s in new_slews {
            if grid.slews.len() < MAX_POINTS_AXIS {
                grid.slews.push(s);
                added = true;
            }
        }
        for c in new_loads {
            if grid.loads.len() < MAX_POINTS_AXIS {
                grid.loads.push(c);
                added = true;
            }
        }
        if !added {
            break grid.worst(&missed);
        }
        grid.slews.sort_by(|a, b| a.total_cmp(b));
        grid.loads.sort_by(|a, b| a.total_cmp(b));
    };
    Ok((grid, worst, rounds, checked.len()))
}

fn bits(point: (f64, f64)) -> (u64, u64) {
    (point.0.to_bits(), point.1.to_bits())
}

/// Index and every simulated point, on the grid or between
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub known: BTreeMap<(u64, u64), PointResult>,
}

impl Grid {
    fn missing_grid_points(&self) -> Vec<(f64, f64)> {
        self.slews.iter().flat_map(|&s| self.loads.iter().map(move |&c| (s, c))).filter(|p| !self.known.contains_key(&bits(*p))).collect()
    }

    fn cells(&self) -> Vec<(usize, usize)> {
        (0..self.slews.len() - 1).flat_map(|i| (0..self.loads.len() - 1).map(move |j| (i, j))).collect()
    }

    fn centre(&self, i: usize, j: usize) -> (f64, f64) {
        (midpoint(self.slews[i], self.slews[i + 1]), midpoint(self.loads[j], self.loads[j + 1]))
    }

    fn at(&self, point: (f64, f64), key: &TableKey) -> f64 {
        self.known[&bits(point)].values[key]
    }

    pub fn keys(&self) -> Vec<TableKey> {
        let mut keys = BTreeSet::new();
        for r in self.known.values() {
            keys.extend(r.values.keys().cloned());
        }
        keys.into_iter().collect()
    }

    pub fn table(&self, key: &TableKey) -> Vec<Vec<f64>> {
        self.slews.iter().map(|&s| self.loads.iter().map(|&c| self.at((s, c), key)).collect()).collect()
    }

    /// Cells whose centre misses bilinear interpolation, with every missing table and its error (ns)
    fn missed_cells(&self) -> BTreeMap<(usize, usize), Vec<(TableKey, f64, f64)>> {
        let mut missed: BTreeMap<(usize, usize), Vec<(TableKey, f64, f64)>> = BTreeMap::new();
        for key in self.keys() {
            let table = self.table(&key);
            for (i, j) in self.cells() {
                let centre = self.centre(i, j);
                let simulated = self.at(centre, &key);
                let interpolated = bilinear(&self.slews, &self.loads, &table, centre.0, centre.1);
                if misses(interpolated, simulated) {
                    missed.entry((i, j)).or_default().push((key.clone(), (interpolated - simulated).abs(), simulated));
                }
            }
        }
        missed
    }

    /// Largest miss of linear interpolation at the split point of a cell's lower load edge, as a
    /// share of the refinement bound (1 is just at the bound)
    fn load_edge_error(&self, i: usize, j: usize) -> Result<f64> {
        let (a, b) = ((self.slews[i], self.loads[j]), (self.slews[i], self.loads[j + 1]));
        let probe = (self.slews[i], split_point(self.loads[j], self.loads[j + 1]));
        let u = (probe.1 - a.1) / (b.1 - a.1);
        let mut largest: f64 = 0.0;
        for key in self.keys() {
            let share = share_of_bound(self.at(a, &key) * (1.0 - u) + self.at(b, &key) * u, self.at(probe, &key));
            if !share.is_finite() {
                fail!(
                    "{} to {} {} {} at slew {} ns and load {} pF cannot be interpolated",
                    key.related,
                    key.output,
                    key.edge,
                    key.kind,
                    probe.0,
                    probe.1
                );
            }
            largest = largest.max(share);
        }
        Ok(largest)
    }

    /// True where a missed cell is split along the load axis rather than the slew axis
    fn splits_load(&self, i: usize, j: usize) -> Result<bool> {
        Ok(self.load_edge_error(i, j)? >= LOAD_SPLIT_SHARE)
    }

    fn worst(&self, missed: &BTreeMap<(usize, usize), Vec<(TableKey, f64, f64)>>) -> BTreeMap<TableKey, (f64, f64)> {
        let mut worst: BTreeMap<TableKey, (f64, f64)> = BTreeMap::new();
        for entries in missed.values() {
            for (key, error, simulated) in entries {
                let entry = worst.entry(key.clone()).or_insert((0.0, 0.0));
                if *error > entry.0 {
                    *entry = (*error, error / simulated.abs() * 100.0);
                }
            }
        }
        worst
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn bilinear_off_grid_and_in_the_last_interval() {
        eprintln!("timing: bilinear interpolation off the grid in both axes and in the last interval");
        let xs = [1.0, 2.0, 4.0];
        let ys = [10.0, 20.0, 40.0];
        // Every corner differs; f = 3x + 0.5y + 0.1xy is bilinear, so interpolation is exact
        let f = |x: f64, y: f64| 3.0 * x + 0.5 * y + 0.1 * x * y;
        let values: Vec<Vec<f64>> = xs.iter().map(|&x| ys.iter().map(|&y| f(x, y)).collect()).collect();
        for (x, y) in [(1.5, 15.0), (3.0, 30.0), (3.9, 39.0), (1.2, 35.0), (2.0, 20.0), (4.0, 40.0)] {
            let got = bilinear(&xs, &ys, &values, x, y);
            assert!((got - f(x, y)).abs() < 1e-9, "at ({x}, {y}) got {got}, want {}", f(x, y));
        }
        // Hand value in the last interval: corners 7.2+... at (3, 30)
        let hand = 0.25 * (3.0 * 2.0 + 0.5 * 20.0 + 0.1 * 40.0)
            + 0.25 * (3.0 * 2.0 + 0.5 * 40.0 + 0.1 * 80.0)
            + 0.25 * (3.0 * 4.0 + 0.5 * 20.0 + 0.1 * 80.0)
            + 0.25 * (3.0 * 4.0 + 0.5 * 40.0 + 0.1 * 160.0);
        assert!((bilinear(&xs, &ys, &values, 3.0, 30.0) - hand).abs() < 1e-9);
        // A curved table is not reproduced between points
        let curved: Vec<Vec<f64>> = xs.iter().map(|&x| ys.iter().map(|&y| x * x + y).collect()).collect();
        assert!((bilinear(&xs, &ys, &curved, 3.0, 10.0) - 19.0).abs() > 0.5);
    }

    #[test]
    fn refinement_bounds_just_past_each_limit() {
        eprintln!("timing: 2 % and 1 ps refinement bounds");
        // 100 ps: 2 % is 2 ps and rules
        assert!(!misses(0.10199, 0.100));
        assert!(misses(0.10201, 0.100));
        assert!(misses(0.09799, 0.100));
        // 20 ps: 2 % is 0.4 ps, so 1 ps rules
        assert!(!misses(0.02099, 0.020));
        assert!(misses(0.02101, 0.020));
        assert!(misses(0.01899, 0.020));
        // Values that are not numbers miss
        assert!(misses(f64::NAN, 0.020));
        assert!(misses(0.020, f64::NAN));
        assert!(misses(f64::INFINITY, 0.020));
    }

    #[test]
    fn reads_the_kit_template_index() {
        eprintln!("timing: index of a template, and garbled templates fail");
        let text = "lu_table_template (T) {\n variable_1 : input_net_transition;\n variable_2 : total_output_net_capacitance;\n index_1 (\"0.1, 0.2\");\n index_2 (\"0.001, 0.01, 0.1\");\n}\n";
        let index = read_template_index(text, "T", "t.lib").unwrap();
        assert_eq!(index.slews, [0.1, 0.2]);
        assert_eq!(index.loads, [0.001, 0.01, 0.1]);
        assert!(read_template_index(text, "U", "t.lib").is_err());
        assert!(read_template_index(&text.replace("0.2\"", "x\""), "T", "t.lib").is_err());
        assert!(read_template_index(&text.replace("0.2\"", "0.05\""), "T", "t.lib").is_err());
        assert!(read_template_index(&text.replace("input_net_transition", "total_output_net_capacitance"), "T", "t.lib").is_err());
    }

    #[test]
    fn full_ramp_is_slew_over_the_threshold_span() {
        eprintln!("timing: a 0.3294 ns slew with 20-80 % thresholds ramps in 0.549 ns");
        let header = test_header();
        assert!((full_ramp(0.3294, &header, true) - 0.549).abs() < 1e-12);
    }

    fn synthetic(f: impl Fn(f64, f64) -> f64) -> impl FnMut(&[(f64, f64)]) -> Result<Vec<PointResult>> {
        move |points: &[(f64, f64)]| {
            Ok(points
                .iter()
                .map(|&(s, c)| {
                    let mut r = PointResult::default();
                    r.values.insert(
                        TableKey {
                            related: "CLK".into(),
                            output: "Q".into(),
                            when: String::new(),
                            edge: "rise".into(),
                            kind: "delay".into(),
                        },
                        f(s, c),
                    );
                    r
                })
                .collect())
        }
    }

    fn kit_index() -> Index {
        Index {
            slews: vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
            loads: vec![0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
        }
    }

    #[test]
    fn split_point_is_the_rounded_geometric_midpoint() {
        eprintln!("timing: intervals split at their geometric midpoint, rounded to 1e-4 unless that reaches an end");
        assert_eq!(split_point(0.001, 0.0234), 0.0048);
        assert_eq!(split_point(0.0186, 0.0966), 0.0424);
        assert_eq!(split_point(0.01, 0.03), 0.0173);
        // Rounding lands on the lower end, so the exact midpoint is kept
        let exact = (0.0011f64 * 0.001).sqrt();
        assert_eq!(split_point(0.001, 0.0011), exact);
        assert!(split_point(0.001, 0.0011) > 0.001 && split_point(0.001, 0.0011) < 0.0011);
        // Centres stay arithmetic
        assert_eq!(midpoint(0.001, 0.0234), 0.0122);
    }

    #[test]
    fn refinement_keeps_a_bilinear_table() {
        eprintln!("timing: a bilinear table needs no refinement");
        let mut sim = synthetic(|s, c| 0.2 + 0.1 * s + 3.0 * c + 0.5 * s * c);
        let (grid, worst, rounds, checked) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert_eq!((grid.slews.len(), grid.loads.len(), rounds, checked), (7, 7, 1, 36));
        assert!(worst.is_empty());
    }

    #[test]
    fn refinement_splits_only_the_bending_axis() {
        eprintln!("timing: a table curved along the load axis near zero gains load points only");
        // Curvature only in load below 0.02 pF
        let mut sim = synthetic(|s, c| 0.2 + 0.1 * s + 3.0 * c + 0.04 * (1.0 - (-c / 0.005).exp()));
        let (grid, worst, _, _) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert_eq!(grid.slews.len(), 7, "slews {:?}", grid.slews);
        assert!(grid.loads.len() > 7, "loads {:?}", grid.loads);
        assert!(grid.loads.contains(&0.0048), "loads {:?}", grid.loads);
        assert!(worst.is_empty(), "{worst:?}");
    }

    #[test]
    fn refinement_splits_the_slew_axis_when_it_bends() {
        eprintln!("timing: a table curved along the slew axis at small slews gains slew points only");
        let mut sim = synthetic(|s, c| 0.2 + 3.0 * c + 0.1 * s + 0.05 * (1.0 - (-s / 0.02).exp()));
        let (grid, worst, _, _) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert_eq!(grid.loads.len(), 7, "loads {:?}", grid.loads);
        assert!(grid.slews.len() > 7, "slews {:?}", grid.slews);
        assert!(grid.slews.contains(&0.0424), "slews {:?}", grid.slews);
        assert!(worst.is_empty(), "{worst:?}");
    }

    #[test]
    fn refinement_never_repeats_an_index_value() {
        eprintln!("timing: a step in the load axis is split past the rounding of the index, up to the cap, and reported");
        let start = Index { slews: vec![0.1, 1.0], loads: vec![0.001, 0.0012, 0.3] };
        let mut sim = synthetic(|s, c| 0.2 + s + if c > 0.00104 { 0.05 } else { 0.0 });
        let (grid, worst, _, _) = refine(&start, &mut sim, "test").unwrap();
        let near = |v: f64| grid.loads.iter().any(|c| (c - v).abs() < 1e-12);
        assert!(near(0.0011) && near((0.0011f64 * 0.001).sqrt()), "loads {:?}", grid.loads);
        assert!(grid.loads.windows(2).all(|w| w[1] > w[0]), "loads {:?}", grid.loads);
        assert!(grid.slews.windows(2).all(|w| w[1] > w[0]), "slews {:?}", grid.slews);
        assert!(!worst.is_empty());
    }

    #[test]
    fn refinement_stops_at_the_axis_cap_and_reports_the_miss() {
        eprintln!("timing: a table that cannot be met within 12 points an axis is reported with its worst miss");
        let mut sim = synthetic(|s, c| 0.2 + 0.05 * (s * 40.0).sin() + c);
        let (grid, worst, _, _) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert!(grid.slews.len() <= MAX_POINTS_AXIS && grid.loads.len() <= MAX_POINTS_AXIS);
        assert!(!worst.is_empty());
        let (error, percent) = worst.values().next().unwrap();
        assert!(*error > 0.001 && *percent > 0.0);
    }

    #[test]
    fn worst_miss_is_the_greatest_in_either_order() {
        eprintln!("timing: the worst miss of a table is the greatest whatever the order of the cells");
        let key = TableKey { related: "CLK".into(), output: "Q".into(), when: String::new(), edge: "rise".into(), kind: "delay".into() };
        let grid = Grid { slews: vec![], loads: vec![], known: BTreeMap::new() };
        for (first, second) in [(0.003, 0.005), (0.005, 0.003)] {
            let mut missed = BTreeMap::new();
            missed.insert((0, 0), vec![(key.clone(), first, 0.1)]);
            missed.insert((0, 1), vec![(key.clone(), second, 0.1)]);
            let worst = grid.worst(&missed);
            assert!((worst[&key].0 - 0.005).abs() < 1e-12);
            assert!((worst[&key].1 - 5.0).abs() < 1e-9);
        }
    }

    #[test]
    fn slowest_side_state_wins_in_either_order() {
        eprintln!("timing: the slowest side state's delay and its own transition are kept, in either order");
        let key =
            TableKey { related: "RESET_B".into(), output: "Q".into(), when: String::new(), edge: "fall".into(), kind: "delay".into() };
        for (a, b) in [((2.3e-10, 1.1e-10), (2.4e-10, 1.5e-10)), ((2.4e-10, 1.5e-10), (2.3e-10, 1.1e-10))] {
            let plan = PointPlan {
                items: vec![
                    PlanItem::Arc { delay: "d1".into(), transition: "t1".into(), keys: vec![key.clone()] },
                    PlanItem::Arc { delay: "d2".into(), transition: "t2".into(), keys: vec![key.clone()] },
                ],
                vdd: 1.2,
                instances: 2,
            };
            let mut output = SpiceOutput { values: BTreeMap::new(), not_reached: BTreeSet::new(), analysis_seconds: 1.0 };
            output.values.insert("d1".into(), a.0);
            output.values.insert("t1".into(), a.1);
            output.values.insert("d2".into(), b.0);
            output.values.insert("t2".into(), b.1);
            let r = read_point(&plan, &output, "t").unwrap();
            assert!((r.values[&key] - 0.24).abs() < 1e-9);
            let mut transition = key.clone();
            transition.kind = "transition".into();
            assert!((r.values[&transition] - 0.15).abs() < 1e-9);
        }
    }

    #[test]
    fn charge_over_swing_counts_every_instance() {
        eprintln!("timing: 4.8 fC drawn by two instances over 1.2 V is 2 fF each");
        let plan = PointPlan { items: vec![charge_item("q", "rise")], vdd: 1.2, instances: 2 };
        let output = outputs(&charged(&[("q", -4.8e-15)]));
        let r = read_point(&plan, &output, "t").unwrap();
        assert!((r.charge_capacitance[&("D".to_string(), "rise".to_string())] - 0.002).abs() < 1e-12);
    }

    #[test]
    fn wrong_state_and_missing_values_fail() {
        eprintln!("timing: an output at the wrong rail before an edge, or a missing measurement, fails");
        let plan = PointPlan {
            items: vec![PlanItem::Level { name: "l".into(), node: "Q of xe0_0".into(), expect_high: true, edge: 3 }],
            vdd: 1.2,
            instances: 2,
        };
        let mut output = SpiceOutput { values: BTreeMap::new(), not_reached: BTreeSet::new(), analysis_seconds: 1.0 };
        assert!(read_point(&plan, &output, "t").is_err());
        output.values.insert("l".into(), 1.2 * 0.89);
        let err = read_point(&plan, &output, "t").unwrap_err();
        assert!(err.0.contains("wrong state"), "{err}");
        output.values.insert("l".into(), 1.2 * 0.91);
        assert!(read_point(&plan, &output, "t").is_ok());
    }

    #[test]
    fn bilinear_hand_values_on_a_table_that_is_not_bilinear() {
        eprintln!("timing: bilinear interpolation of a curved table in the first and last interval of each axis");
        let xs = [1.0, 2.0, 4.0];
        let ys = [10.0, 20.0, 40.0];
        let values = vec![vec![1.0, 2.0, 6.0], vec![4.0, 3.0, 9.0], vec![5.0, 11.0, 20.0]];

        // First x interval (u = 0.25), first y interval (w = 0.25): corners 1, 2, 4, 3
        let hand: f64 = 1.0 * 0.75 * 0.75 + 2.0 * 0.75 * 0.25 + 4.0 * 0.25 * 0.75 + 3.0 * 0.25 * 0.25;
        assert!((hand - 1.875).abs() < 1e-12);
        assert!((bilinear(&xs, &ys, &values, 1.25, 12.5) - hand).abs() < 1e-12);

        // First x interval (u = 0.25), last y interval (w = 0.75): corners 2, 6, 3, 9
        let hand: f64 = 2.0 * 0.75 * 0.25 + 6.0 * 0.75 * 0.75 + 3.0 * 0.25 * 0.25 + 9.0 * 0.25 * 0.75;
        assert!((hand - 5.625).abs() < 1e-12);
        assert!((bilinear(&xs, &ys, &values, 1.25, 35.0) - hand).abs() < 1e-12);

        // Last x interval (u = 0.75), first y interval (w = 0.25): corners 4, 3, 5, 11
        let hand: f64 = 4.0 * 0.25 * 0.75 + 3.0 * 0.25 * 0.25 + 5.0 * 0.75 * 0.75 + 11.0 * 0.75 * 0.25;
        assert!((hand - 5.8125).abs() < 1e-12);
        assert!((bilinear(&xs, &ys, &values, 3.5, 12.5) - hand).abs() < 1e-12);

        // Last x interval (u = 0.75), last y interval (w = 0.75): corners 3, 9, 11, 20
        let hand: f64 = 3.0 * 0.25 * 0.25 + 9.0 * 0.25 * 0.75 + 11.0 * 0.75 * 0.25 + 20.0 * 0.75 * 0.75;
        assert!((hand - 15.1875).abs() < 1e-12);
        assert!((bilinear(&xs, &ys, &values, 3.5, 35.0) - hand).abs() < 1e-12);

        // Past both ends, from the end cells (u = w = 1.5 and u = w = -0.5)
        let hand: f64 = 3.0 * -0.5 * -0.5 + 9.0 * -0.5 * 1.5 + 11.0 * 1.5 * -0.5 + 20.0 * 1.5 * 1.5;
        assert!((hand - 30.75).abs() < 1e-12);
        assert!((bilinear(&xs, &ys, &values, 5.0, 50.0) - hand).abs() < 1e-12);
        let hand: f64 = 1.0 * 1.5 * 1.5 + 2.0 * 1.5 * -0.5 + 4.0 * -0.5 * 1.5 + 3.0 * -0.5 * -0.5;
        assert!((hand - -1.5).abs() < 1e-12);
        assert!((bilinear(&xs, &ys, &values, 0.5, 5.0) - hand).abs() < 1e-12);
    }

    fn delay_key(edge: &str) -> TableKey {
        TableKey { related: "CLK".into(), output: "Q".into(), when: String::new(), edge: edge.into(), kind: "delay".into() }
    }

    // Grid of one cell whose lower load edge holds, per key, the values at 0.01, 0.02 and 0.03 pF
    fn edge_grid(tables: &[(TableKey, [f64; 3])]) -> Grid {
        let mut known: BTreeMap<(u64, u64), PointResult> = BTreeMap::new();
        for (key, values) in tables {
            for (load, v) in [0.01, split_point(0.01, 0.03), 0.03].into_iter().zip(values) {
                known.entry(bits((0.1, load))).or_default().values.insert(key.clone(), *v);
            }
        }
        Grid { slews: vec![0.1, 0.2], loads: vec![0.01, 0.03], known }
    }

    #[test]
    fn load_split_just_past_half_the_bound() {
        eprintln!("timing: a lower load edge missed by 0.49 of the bound splits the slew axis, by 0.51 the load axis");
        // 20 ps values, so the bound is 1 ps and 0.49 ps is 0.49 of it
        for (probe, share, load) in [(0.02049, 0.49, false), (0.02051, 0.51, true), (0.01951, 0.49, false), (0.01949, 0.51, true)] {
            let grid = edge_grid(&[(delay_key("rise"), [0.020, probe, 0.020])]);
            assert_eq!(split_point(0.01, 0.03), 0.0173);
            let error = grid.load_edge_error(0, 0).unwrap();
            assert!((error - share).abs() < 1e-6, "probe {probe}: share {error}");
            assert_eq!(grid.splits_load(0, 0).unwrap(), load, "probe {probe}");
        }
    }

    #[test]
    fn load_split_takes_the_largest_miss_in_either_order() {
        eprintln!("timing: the load split follows the table that misses most, whichever key it is");
        for (rise, fall) in [(0.0202, 0.0207), (0.0207, 0.0202)] {
            let grid = edge_grid(&[(delay_key("rise"), [0.020, rise, 0.020]), (delay_key("fall"), [0.020, fall, 0.020])]);
            let error = grid.load_edge_error(0, 0).unwrap();
            assert!((error - 0.7).abs() < 1e-6, "share {error}");
            assert!(grid.splits_load(0, 0).unwrap());
        }
    }

    #[test]
    fn load_split_with_a_nan_fails() {
        eprintln!("timing: a NaN on the lower load edge fails the split decision");
        for values in [[0.020, f64::NAN, 0.020], [f64::NAN, 0.020, 0.020], [0.020, 0.020, f64::NAN]] {
            let grid = edge_grid(&[(delay_key("rise"), [0.020, 0.0207, 0.020]), (delay_key("fall"), values)]);
            assert!(grid.splits_load(0, 0).is_err(), "accepted {values:?}");
        }
    }

    fn level_plan(expect_high: bool) -> PointPlan {
        PointPlan {
            items: vec![PlanItem::Level { name: "l".into(), node: "Q of xe0_0".into(), expect_high, edge: 3 }],
            vdd: 1.2,
            instances: 2,
        }
    }

    fn outputs<S: AsRef<str>>(values: &[(S, f64)]) -> SpiceOutput {
        let mut output = SpiceOutput { values: BTreeMap::new(), not_reached: BTreeSet::new(), analysis_seconds: 1.0 };
        for (name, v) in values {
            output.values.insert(name.as_ref().to_string(), *v);
        }
        output
    }

    #[test]
    fn wrong_state_is_named_before_a_crossing_that_was_not_reached() {
        eprintln!("timing: levels are checked before crossings, whatever the plan's order, and a crossing not reached fails");
        let key = delay_key("rise");
        let arc = PlanItem::Arc { delay: "dly".into(), transition: "slw".into(), keys: vec![key] };
        let level = PlanItem::Level { name: "l".into(), node: "Q of xe0_0".into(), expect_high: false, edge: 0 };
        let mut output = outputs(&[("l", 1.2)]);
        output.not_reached.insert("dly".into());
        output.not_reached.insert("slw".into());
        for items in [vec![arc.clone(), level.clone()], vec![level.clone(), arc.clone()]] {
            let plan = PointPlan { items, vdd: 1.2, instances: 2 };
            let err = read_point(&plan, &output, "t").unwrap_err();
            assert!(err.0.contains("wrong state"), "{err}");
        }
        output.values.insert("l".into(), 0.0);
        let plan = PointPlan { items: vec![arc, level], vdd: 1.2, instances: 2 };
        let err = read_point(&plan, &output, "t").unwrap_err();
        assert!(err.0.contains("dly was not reached"), "{err}");
    }

    #[test]
    fn low_rail_level_check_just_past_the_limit() {
        eprintln!("timing: an output expected low passes at 0.09 of the supply and fails at 0.11");
        let plan = level_plan(false);
        assert!(read_point(&plan, &outputs(&[("l", 1.2 * 0.09)]), "t").is_ok());
        let err = read_point(&plan, &outputs(&[("l", 1.2 * 0.11)]), "t").unwrap_err();
        assert!(err.0.contains("wrong state"), "{err}");
        assert!(read_point(&plan, &outputs(&[("l", -1.2 * 0.09)]), "t").is_ok());
        assert!(read_point(&plan, &outputs(&[("l", -1.2 * 0.11)]), "t").is_err());
    }

    #[test]
    fn level_check_with_a_nan_fails() {
        eprintln!("timing: a NaN level fails for an output expected high and for one expected low");
        for expect_high in [true, false] {
            let err = read_point(&level_plan(expect_high), &outputs(&[("l", f64::NAN)]), "t").unwrap_err();
            assert!(err.0.contains("wrong state"), "{err}");
        }
    }

    #[test]
    fn delay_and_transition_must_be_positive() {
        eprintln!("timing: a zero, negative or NaN delay or transition fails, a small positive one passes");
        let key = delay_key("rise");
        let plan = PointPlan {
            items: vec![PlanItem::Arc { delay: "dly".into(), transition: "slw".into(), keys: vec![key.clone()] }],
            vdd: 1.2,
            instances: 2,
        };
        let r = read_point(&plan, &outputs(&[("dly", 1e-15), ("slw", 1e-15)]), "t").unwrap();
        assert!((r.values[&key] - 1e-6).abs() < 1e-18);
        for bad in [0.0, -1e-15, -2e-10, f64::NAN] {
            let err = read_point(&plan, &outputs(&[("dly", bad), ("slw", 1e-11)]), "t").unwrap_err();
            assert!(err.0.contains("dly = "), "delay {bad}: {err}");
            let err = read_point(&plan, &outputs(&[("dly", 2e-10), ("slw", bad)]), "t").unwrap_err();
            assert!(err.0.contains("slw = "), "transition {bad}: {err}");
        }
    }

    #[test]
    fn slowest_side_state_with_a_nan_fails() {
        eprintln!("timing: a NaN delay or transition fails the slowest side-state choice, first or second");
        let key = delay_key("fall");
        for (first, second) in
            [((f64::NAN, 0.1), (0.2, 0.1)), ((0.2, 0.1), (f64::NAN, 0.1)), ((0.2, f64::NAN), (0.1, 0.1)), ((0.1, 0.1), (0.2, f64::NAN))]
        {
            let mut slowest = BTreeMap::new();
            let result = keep_slowest(&mut slowest, &key, first.0, first.1, "t")
                .and_then(|_| keep_slowest(&mut slowest, &key, second.0, second.1, "t"));
            assert!(result.is_err(), "accepted {first:?} then {second:?}");
        }
        let mut slowest = BTreeMap::new();
        keep_slowest(&mut slowest, &key, 0.2, 0.05, "t").unwrap();
        keep_slowest(&mut slowest, &key, 0.1, 0.15, "t").unwrap();
        assert_eq!(slowest[&key], (0.2, 0.05));
    }

    fn charge_item(name: &str, edge: &str) -> PlanItem {
        PlanItem::Charge { name: name.into(), halves: [format!("{name}_a"), format!("{name}_b")], pin: "D".into(), edge: edge.into() }
    }

    // Each charge with halves of 40 % and 60 % of it
    fn charged(charges: &[(&str, f64)]) -> Vec<(String, f64)> {
        let mut values = Vec::new();
        for (name, q) in charges {
            values.push((name.to_string(), *q));
            values.push((format!("{name}_a"), 0.4 * q));
            values.push((format!("{name}_b"), 0.6 * q));
        }
        values
    }

    fn charge_plan() -> PointPlan {
        PointPlan { items: vec![charge_item("qr", "rise"), charge_item("qf", "fall")], vdd: 1.2, instances: 2 }
    }

    #[test]
    fn charge_sign_follows_the_edge() {
        eprintln!("timing: -4.8 fC on a rising ramp is 2 fF and +7.2 fC on a falling ramp is 3 fF, over 1.2 V and two instances");
        let r = read_point(&charge_plan(), &outputs(&charged(&[("qr", -4.8e-15), ("qf", 7.2e-15)])), "t").unwrap();
        // 4.8 fC / 1.2 V / 2 = 2 fF, 7.2 fC / 1.2 V / 2 = 3 fF
        assert!((r.charge_capacitance[&("D".to_string(), "rise".to_string())] - 0.002).abs() < 1e-12);
        assert!((r.charge_capacitance[&("D".to_string(), "fall".to_string())] - 0.003).abs() < 1e-12);
    }

    #[test]
    fn charge_of_the_wrong_sign_zero_or_nan_fails() {
        eprintln!("timing: a charge given back, a zero charge or a NaN fails on each edge");
        for (rise, fall) in
            [(4.8e-15, 7.2e-15), (-4.8e-15, -7.2e-15), (0.0, 7.2e-15), (-4.8e-15, 0.0), (f64::NAN, 7.2e-15), (-4.8e-15, f64::NAN)]
        {
            let err = read_point(&charge_plan(), &outputs(&charged(&[("qr", rise), ("qf", fall)])), "t").unwrap_err();
            assert!(err.0.contains("wrong sign"), "rise {rise}, fall {fall}: {err}");
        }
        assert!(charge_capacitance(-4.8e-15, "up", 1.2, 2).is_err());
    }

    #[test]
    fn charge_with_lost_exponent_digits_is_refused() {
        eprintln!("timing: chg_e0 printed as -8.97943e-1 against halves adding to -8.97943e-15 fails and names the deck");
        let plan = PointPlan {
            items: vec![PlanItem::Charge {
                name: "chg_e0".into(),
                halves: ["chg_a0".into(), "chg_b0".into()],
                pin: "CLK".into(),
                edge: "rise".into(),
            }],
            vdd: 1.2,
            instances: 2,
        };
        let deck = "sg13g2_dfrbp_1/nominal/capacitance/clk_rise";
        let read = |whole: f64| read_point(&plan, &outputs(&[("chg_e0", whole), ("chg_a0", -3.43259e-15), ("chg_b0", -5.54684e-15)]), deck);
        let good = read(-8.97943e-15).unwrap();
        let clk = good.charge_capacitance[&("CLK".to_string(), "rise".to_string())];
        assert!((clk - 8.97943e-15 / 1.2 / 2.0 * 1e12).abs() < 1e-12, "{clk} pF");
        let err = read(-8.97943e-1).unwrap_err();
        eprintln!("timing: refused: {err}");
        assert!(err.0.starts_with(&format!("deck {deck}: chg_e0 of CLK: ")), "{err}");
        assert!(err.0.contains("over the bound"), "{err}");
    }

    #[test]
    fn charge_halves_just_past_the_bound() {
        eprintln!("timing: halves off the whole charge by 0.99 of the bound pass and by 1.01 fail, above and below");
        let whole = -9.0e-15;
        for share in [0.99, -0.99] {
            let sum = whole * (1.0 + share * CHARGE_AGREEMENT);
            assert!(check_charge_halves(whole, 0.4 * sum, 0.6 * sum).is_ok(), "share {share}");
        }
        for share in [1.01, -1.01] {
            let sum = whole * (1.0 + share * CHARGE_AGREEMENT);
            let err = check_charge_halves(whole, 0.4 * sum, 0.6 * sum).unwrap_err();
            assert!(err.0.contains("over the bound"), "share {share}: {err}");
        }
        assert!(check_charge_halves(whole, f64::NAN, 0.6 * whole).is_err());
        assert!(check_charge_halves(whole, 0.0, 0.0).is_err());
    }

    #[test]
    fn template_index_must_start_above_zero() {
        eprintln!("timing: a first index value of 0, below 0 or NaN fails, a small positive one passes");
        let text = "lu_table_template (T) {\n variable_1 : input_net_transition;\n variable_2 : total_output_net_capacitance;\n index_1 (\"FIRST, 0.2\");\n index_2 (\"FIRST, 0.01, 0.1\");\n}\n";
        let index = read_template_index(&text.replace("FIRST", "0.0001"), "T", "t.lib").unwrap();
        assert_eq!((index.slews[0], index.loads[0]), (0.0001, 0.0001));
        for first in ["0", "-0.0001", "-0.1", "nan"] {
            assert!(read_template_index(&text.replace("FIRST", first), "T", "t.lib").is_err(), "accepted {first} on both axes");
            let one = text.replacen("FIRST", first, 1).replace("FIRST", "0.001");
            assert!(read_template_index(&one, "T", "t.lib").is_err(), "accepted {first} in index_1");
            let two = text.replacen("FIRST", "0.01", 1).replace("FIRST", first);
            assert!(read_template_index(&two, "T", "t.lib").is_err(), "accepted {first} in index_2");
        }
    }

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
        let good = include_str!("../cells/sg13g2_dfrbp_1.toml");
        let none = good.replacen("{ pin = \"D\", to = 0, capacitance = true }", "{ pin = \"D\", to = 0 }", 1);
        assert_ne!(none, good);
        let err = capacitance_edges(&Description::parse(&none, "t").unwrap(), 0.3294).unwrap_err();
        assert!(err.0.contains("0 timing steps set D=0"), "{err}");
        let two = good.replacen("{ pin = \"CLK\", to = 0 },", "{ pin = \"CLK\", to = 0, capacitance = true },", 1);
        assert_ne!(two, good);
        let err = capacitance_edges(&Description::parse(&two, "t").unwrap(), 0.3294).unwrap_err();
        assert!(err.0.contains("2 timing steps set CLK=0"), "{err}");
    }

    fn part(delay: f64, transition: f64) -> PointResult {
        let mut r = PointResult::default();
        let key = delay_key("fall");
        let mut transition_key = key.clone();
        transition_key.kind = "transition".into();
        r.values.insert(key, delay);
        r.values.insert(transition_key, transition);
        r
    }

    #[test]
    fn merge_keeps_the_slowest_in_either_order() {
        eprintln!("timing: two decks feeding one key keep the slower delay with its own transition, in either order");
        let mut transition_key = delay_key("fall");
        transition_key.kind = "transition".into();
        for (first, second) in [((0.24, 0.015), (0.23, 0.020)), ((0.23, 0.020), (0.24, 0.015))] {
            let mut point = PointResult::default();
            merge(&mut point, part(first.0, first.1), "a").unwrap();
            merge(&mut point, part(second.0, second.1), "b").unwrap();
            assert_eq!(point.values[&delay_key("fall")], 0.24);
            assert_eq!(point.values[&transition_key], 0.015);
        }
    }

    #[test]
    fn merge_refuses_a_lone_transition_a_nan_or_a_second_charge() {
        eprintln!("timing: a transition without its delay, a NaN delay or one pin's charge from two decks fails");
        let mut lone = part(0.24, 0.015);
        lone.values.remove(&delay_key("fall"));
        assert!(merge(&mut PointResult::default(), lone, "t").is_err());
        let mut point = PointResult::default();
        merge(&mut point, part(0.24, 0.015), "a").unwrap();
        assert!(merge(&mut point, part(f64::NAN, 0.015), "b").is_err());
        let mut charged = PointResult::default();
        charged.charge_capacitance.insert(("D".into(), "rise".into()), 0.002);
        let mut point = PointResult::default();
        merge(&mut point, charged.clone(), "a").unwrap();
        let err = merge(&mut point, charged, "b").unwrap_err();
        assert!(err.0.contains("measured twice"), "{err}");
    }

    pub(crate) fn test_header() -> LibertyHeader {
        LibertyHeader {
            library_name: "t".into(),
            nom_voltage: 1.2,
            nom_temperature: 25.0,
            nom_process: 1.0,
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1uA".into(),
            leakage_power_unit: "1pW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
        }
    }
}
