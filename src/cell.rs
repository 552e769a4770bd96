// Cell descriptions
use std::collections::{BTreeMap, BTreeSet};

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::fail;
use crate::kit::Subckt;
use crate::logic;

pub const EMBEDDED: &[(&str, &str)] = &[("sg13g2_dfrbp_1", include_str!("../cells/sg13g2_dfrbp_1.toml"))];

/// Descriptions written and checked against the kit that a run does not take yet, because CI
/// cannot hold them whole and the CI sample cannot narrow them enough yet
pub const WAITING: &[(&str, &str)] = &[("sg13g2_dfrbp_2", include_str!("../cells/sg13g2_dfrbp_2.toml"))];

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlipFlop {
    pub state: [String; 2],
    pub clocked_on: String,
    pub next_state: String,
    #[serde(default)]
    pub clear: Option<String>,
    #[serde(default)]
    pub preset: Option<String>,
}

#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinInfo {
    #[serde(default)]
    pub clock: bool,
    #[serde(default)]
    pub nextstate_type: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HeldState {
    pub name: String,
    pub pins: BTreeMap<String, u8>,
    pub stored: u8,
    pub nodes: BTreeMap<String, u8>,
    /// Storage nodes of a transparent latch, as functions of the inputs
    #[serde(default)]
    pub follows: BTreeMap<String, String>,
    pub setup: Vec<String>,
}

impl HeldState {
    /// Level of every storage node: its own level, or its function of these input levels
    pub fn node_levels(&self, levels: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let mut nodes: BTreeMap<String, bool> = self.nodes.iter().map(|(k, v)| (k.clone(), *v == 1)).collect();
        for (node, function) in &self.follows {
            nodes.insert(node.clone(), logic::parse(function)?.eval(levels)?);
        }
        Ok(nodes)
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Step {
    pub pin: String,
    pub to: u8,
    #[serde(default)]
    pub related: bool,
    #[serde(default)]
    pub capacitance: bool,
    #[serde(default)]
    pub arc: Option<String>,
    #[serde(default)]
    pub side: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TimingSequence {
    pub start: BTreeMap<String, u8>,
    pub sequence: Vec<Step>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcSpec {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub outputs: Vec<String>,
    /// Output edges the arc holds; both when absent
    #[serde(default)]
    pub edges: Option<Vec<String>>,
    /// Side-state conditions: one timing group for each, so that each table holds one state
    #[serde(default)]
    pub when: Vec<String>,
}

impl ArcSpec {
    /// Output edges the arc holds
    pub fn output_edges(&self) -> Vec<String> {
        self.edges.clone().unwrap_or_else(|| vec!["rise".into(), "fall".into()])
    }

    /// One condition for each timing group; an empty condition stands for an unconditional arc
    pub fn conditions(&self) -> Vec<String> {
        if self.when.is_empty() { vec![String::new()] } else { self.when.clone() }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub name: String,
    pub storage: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub observed: String,
    pub power: String,
    pub ground: String,
    pub storage_nodes: Vec<String>,
    pub ff: Option<FlipFlop>,
    pub functions: BTreeMap<String, String>,
    #[serde(default)]
    pub pins: BTreeMap<String, PinInfo>,
    #[serde(default)]
    pub held_state: Vec<HeldState>,
    pub timing: TimingSequence,
    #[serde(default)]
    pub arc: Vec<ArcSpec>,
    /// Labels of the immunity cases that a CI sample runs, or None where every case runs
    #[serde(skip)]
    pub sampled_immunity: Option<std::collections::BTreeSet<String>>,
}

/// One level change of the timing sequence with the state it leaves.
#[derive(Debug, Clone)]
pub struct Event {
    pub index: usize,
    pub step: Step,
    pub before: BTreeMap<String, bool>,
    pub after: BTreeMap<String, bool>,
}

impl Event {
    pub fn output_edge(&self, output: &str) -> Option<&'static str> {
        match (self.before.get(output), self.after.get(output)) {
            (Some(false), Some(true)) => Some("rise"),
            (Some(true), Some(false)) => Some("fall"),
            _ => None,
        }
    }
}

/// One held state seen from one input pin: every input's level, the pin's own level being the
/// one it is held at, and the levels of every storage node.
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub pin: String,
    pub state: String,
    pub stored: bool,
    pub levels: BTreeMap<String, bool>,
    pub nodes: BTreeMap<String, bool>,
}

impl Case {
    /// Level the pin is held at before it moves
    pub fn held(&self) -> bool {
        self.levels[&self.pin]
    }

    /// Input levels as "CLK=0 D=1 RESET_B=1"
    pub fn levels_text(&self) -> String {
        text_of(&self.levels)
    }

    /// Short name, such as "D clk0_q1 CLK=0 D=0 RESET_B=1"
    pub fn label(&self) -> String {
        format!("{} {} {}", self.pin, self.state, self.levels_text())
    }
}

impl Description {
    pub fn parse(text: &str, source: &str) -> Result<Description> {
        let d: Description = toml::from_str(text).map_err(|e| Error(format!("{source}: {e}")))?;
        d.validate(source)?;
        Ok(d)
    }

    pub fn embedded(name: &str) -> Result<Description> {
        let (_, text) =
            EMBEDDED.iter().find(|(n, _)| *n == name).ok_or_else(|| Error(format!("no embedded description for cell {name}")))?;
        Description::parse(text, &format!("cells/{name}.toml"))
    }

    fn validate(&self, source: &str) -> Result<()> {
        if self.storage != "ff" {
            fail!("{source}: storage {} is not built yet (only ff)", self.storage);
        }
        let ff = self.ff.as_ref().ok_or_else(|| Error(format!("{source}: storage ff needs an [ff] group")))?;
        for text in [Some(&ff.next_state), ff.clear.as_ref(), ff.preset.as_ref()].into_iter().flatten() {
            let expr = logic::parse(text).map_err(|e| Error(format!("{source}: {e}")))?;
            let mut vars = Vec::new();
            expr.variables(&mut vars);
            for v in vars {
                if !self.inputs.contains(&v) {
                    fail!("{source}: function \"{text}\" names {v}, which is not an input");
                }
            }
        }
        if !self.inputs.contains(&ff.clocked_on) {
            fail!("{source}: clocked_on {} is not an input", ff.clocked_on);
        }
        for output in &self.outputs {
            let f = self.functions.get(output).ok_or_else(|| Error(format!("{source}: output {output} has no function")))?;
            if !ff.state.contains(f) {
                fail!("{source}: output {output} has function {f}, which is not a state variable");
            }
        }
        if !self.outputs.contains(&self.observed) {
            fail!("{source}: observed output {} is not an output", self.observed);
        }
        if self.storage_nodes.is_empty() {
            fail!("{source}: no storage_nodes");
        }
        for pin in self.pins.keys() {
            if !self.inputs.contains(pin) {
                fail!("{source}: [pins] names {pin}, which is not an input");
            }
        }
        for state in &self.held_state {
            self.validate_held_state(state).map_err(|e| Error(format!("{source}: held state {}: {e}", state.name)))?;
        }
        for pin in self.inputs.iter() {
            if !self.timing.start.contains_key(pin) {
                fail!("{source}: [timing] start does not set {pin}");
            }
        }
        for step in &self.timing.sequence {
            if !self.inputs.contains(&step.pin) || step.to > 1 {
                fail!("{source}: timing step sets {}={}", step.pin, step.to);
            }
            if let Some(arc) = &step.arc {
                if arc != &step.pin || !step.related {
                    fail!("{source}: timing step on {} is marked for arc {arc} but is not its related edge", step.pin);
                }
            }
        }
        for arc in &self.arc {
            if !self.inputs.contains(&arc.related_pin) {
                fail!("{source}: arc related_pin {} is not an input", arc.related_pin);
            }
            for o in &arc.outputs {
                if !self.outputs.contains(o) {
                    fail!("{source}: arc output {o} is not an output");
                }
            }
            for condition in &arc.when {
                let expr = logic::parse(condition).map_err(|e| Error(format!("{source}: {e}")))?;
                let mut vars = Vec::new();
                expr.variables(&mut vars);
                if let Some(v) = vars.iter().find(|v| !self.inputs.contains(v) || *v == &arc.related_pin) {
                    fail!("{source}: arc condition \"{condition}\" names {v}, which is not a side input");
                }
            }
        }
        Ok(())
    }

    /// True for an input that the storage function takes as data
    pub fn is_data(&self, pin: &str) -> bool {
        self.pins.get(pin).and_then(|p| p.nextstate_type.as_deref()) == Some("data")
    }

    /// Clear or preset functions that hold under these levels, with the pins they name
    fn asserted_controls(&self, levels: &BTreeMap<String, bool>) -> Result<Vec<Vec<String>>> {
        let ff = self.ff.as_ref().expect("validated");
        let mut asserted = Vec::new();
        for text in [ff.clear.as_ref(), ff.preset.as_ref()].into_iter().flatten() {
            let expr = logic::parse(text)?;
            if expr.eval(levels)? {
                let mut vars = Vec::new();
                expr.variables(&mut vars);
                asserted.push(vars);
            }
        }
        Ok(asserted)
    }

    fn validate_held_state(&self, state: &HeldState) -> Result<()> {
        for (pin, level) in &state.pins {
            if !self.inputs.contains(pin) || *level > 1 {
                fail!("sets {pin}={level}");
            }
        }
        if state.stored > 1 {
            fail!("stores {}", state.stored);
        }

        // Every non-data input is pinned, so that each case has one level for it
        for pin in self.inputs.iter().filter(|p| !self.is_data(p)) {
            if !state.pins.contains_key(pin) {
                fail!("leaves {pin} without a level");
            }
        }

        // Every storage node is set once, directly or as a function of unpinned inputs
        for node in state.nodes.keys().chain(state.follows.keys()) {
            if !self.storage_nodes.contains(node) {
                fail!("sets node {node}, which is not a storage node");
            }
        }
        for node in &self.storage_nodes {
            match (state.nodes.get(node), state.follows.get(node)) {
                (Some(level), None) if *level <= 1 => {}
                (None, Some(function)) => {
                    let mut vars = Vec::new();
                    logic::parse(function)?.variables(&mut vars);
                    if let Some(v) = vars.iter().find(|v| !self.inputs.contains(v) || state.pins.contains_key(*v)) {
                        fail!("node {node} follows \"{function}\", which names {v}, not an unpinned input");
                    }
                }
                (None, None) => fail!("does not set storage node {node}"),
                _ => fail!("sets storage node {node} twice or to a level other than 0 or 1"),
            }
        }

        // The set-up sequence must end in the state's pin levels with its stored value
        let (levels, stored) = self.run_setup(&state.setup)?;
        for (pin, level) in &state.pins {
            if levels[pin] != (*level == 1) {
                fail!("set-up sequence leaves {pin} at {}, not {level}", levels[pin] as u8);
            }
        }
        if stored != (state.stored == 1) {
            fail!("set-up sequence stores {}, not {}", stored as u8, state.stored);
        }
        Ok(())
    }

    /// Levels and stored value after a set-up sequence, from every input at 0
    pub fn run_setup(&self, setup: &[String]) -> Result<(BTreeMap<String, bool>, bool)> {
        let ff = self.ff.as_ref().expect("validated");
        let mut levels: BTreeMap<String, bool> = self.inputs.iter().map(|p| (p.clone(), false)).collect();

        // The stored value is known once a control forces it or a clock edge captures
        let mut state = None;
        if !self.asserted_controls(&levels)?.is_empty() {
            state = Some(self.next_state(&levels, false, false)?);
        }
        for step in setup {
            let (pin, to) = parse_level(step)?;
            let Some(previous) = levels.get(&pin).copied() else { fail!("step \"{step}\" names {pin}, which is not an input") };
            if previous == to {
                fail!("step \"{step}\" sets {pin} to the level it already has");
            }
            levels.insert(pin.clone(), to);
            let clock_rose = pin == ff.clocked_on && to;
            let asserted = !self.asserted_controls(&levels)?.is_empty();
            state = match state {
                Some(s) => Some(self.next_state(&levels, s, clock_rose)?),
                None if asserted || clock_rose => Some(self.next_state(&levels, false, clock_rose)?),
                None => None,
            };
        }
        let Some(stored) = state else { fail!("set-up sequence leaves the stored value unknown") };
        Ok((levels, stored))
    }

    /// Noise and threshold cases of one input pin. A data pin is taken at both levels in every
    /// held state where no clear or preset is asserted. Any other pin is taken at its held level,
    /// in the states that pin it, except where a clear or preset that does not name the pin is
    /// asserted. Data inputs that are not the case's own pin sit at the complement of the stored
    /// value, the level that a capture would store as a change.
    pub fn cases(&self, pin: &str) -> Result<Vec<Case>> {
        if !self.inputs.iter().any(|p| p == pin) {
            fail!("cell {}: {pin} is not an input", self.name);
        }
        let mut cases = Vec::new();
        for state in &self.held_state {
            let pinned: BTreeMap<String, bool> = state.pins.iter().map(|(k, v)| (k.clone(), *v == 1)).collect();
            let asserted = self.asserted_controls(&pinned)?;
            let held_levels: Vec<bool> = if self.is_data(pin) {
                if !asserted.is_empty() {
                    continue;
                }
                vec![false, true]
            } else {
                let Some(level) = pinned.get(pin) else { continue };
                if asserted.iter().any(|names| !names.iter().any(|n| n == pin)) {
                    continue;
                }
                vec![*level]
            };
            for held in held_levels {
                let mut levels = pinned.clone();
                for data in self.inputs.iter().filter(|p| self.is_data(p) && *p != pin) {
                    levels.insert(data.clone(), state.stored == 0);
                }
                levels.insert(pin.to_string(), held);
                let nodes = state.node_levels(&levels)?;
                cases.push(Case { pin: pin.to_string(), state: state.name.clone(), stored: state.stored == 1, levels, nodes });
            }
        }
        Ok(cases)
    }

    /// Immunity cases of a pin that the run takes: every case, or those of its sample
    pub fn immunity_cases(&self, pin: &str) -> Result<Vec<Case>> {
        let cases = self.cases(pin)?;
        Ok(match &self.sampled_immunity {
            None => cases,
            Some(labels) => cases.into_iter().filter(|c| labels.contains(&c.label())).collect(),
        })
    }

    /// True where every immunity case of the pin runs. Only then may its Liberty immunity be
    /// written, because an envelope over fewer cases would overstate the pin's margin.
    pub fn immunity_complete(&self, pin: &str) -> Result<bool> {
        Ok(self.immunity_cases(pin)?.len() == self.cases(pin)?.len())
    }

    /// One case of a pin in a held state, optionally with other inputs moved off the case rule
    /// (for decks made to look at one situation). The loop nodes follow the new levels.
    pub fn case_with(&self, pin: &str, state: &str, held: Option<bool>, levels: &[(String, bool)]) -> Result<Case> {
        let mut case = self
            .cases(pin)?
            .into_iter()
            .find(|c| c.state == state && held.is_none_or(|h| c.held() == h))
            .ok_or_else(|| Error(format!("cell {}: pin {pin} has no case in held state {state}", self.name)))?;
        let held_state = self.held_state.iter().find(|s| s.name == state).expect("case of a listed state");
        for (input, level) in levels {
            if input == pin || held_state.pins.contains_key(input) || !self.inputs.contains(input) {
                fail!("cell {}: {input} is not a free input of case {}", self.name, case.label());
            }
            case.levels.insert(input.clone(), *level);
        }
        case.nodes = held_state.node_levels(&case.levels)?;
        Ok(case)
    }

    /// Levels of every storage node in the held state that these input levels and this stored
    /// value make: the state's own node levels, and the nodes that follow the inputs evaluated
    /// on them. Exactly one held state must match.
    pub fn loop_levels(&self, levels: &BTreeMap<String, bool>, stored: bool) -> Result<BTreeMap<String, bool>> {
        let matching: Vec<&HeldState> = self
            .held_state
            .iter()
            .filter(|s| (s.stored == 1) == stored && s.pins.iter().all(|(pin, level)| levels.get(pin) == Some(&(*level == 1))))
            .collect();
        let state = match matching.as_slice() {
            [one] => *one,
            [] => fail!("cell {}: no held state has {} with {} stored", self.name, text_of(levels), stored as u8),
            many => fail!(
                "cell {}: held states {} all match {} with {} stored",
                self.name,
                many.iter().map(|s| s.name.as_str()).collect::<Vec<_>>().join(", "),
                text_of(levels),
                stored as u8
            ),
        };
        state.node_levels(levels)
    }

    /// Nets of one instance in the order of the subcircuit's ports: the supplies on vdd and vss,
    /// every other port on the net that `signal` names
    pub fn port_nets(&self, ports: &[String], signal: impl Fn(&str) -> String) -> Vec<String> {
        ports
            .iter()
            .map(|p| {
                if p == &self.power {
                    "vdd".to_string()
                } else if p == &self.ground {
                    "vss".to_string()
                } else {
                    signal(p)
                }
            })
            .collect()
    }

    /// Pins in the order of the subcircuit's ports, checked against the kit's netlist.
    pub fn check_against(&self, subckt: &Subckt) -> Result<()> {
        let mut ours: BTreeSet<&String> = self.inputs.iter().chain(self.outputs.iter()).collect();
        ours.insert(&self.power);
        ours.insert(&self.ground);
        let theirs: BTreeSet<&String> = subckt.ports.iter().collect();
        if ours != theirs {
            fail!(
                "cells/{}.toml: pins {:?} differ from the ports of {} in {} ({:?})",
                self.name,
                ours,
                subckt.name,
                subckt.file.display(),
                subckt.ports
            );
        }
        let nets: BTreeSet<&String> = subckt.devices.iter().flat_map(|d| [&d.drain, &d.gate, &d.source]).collect();
        for node in &self.storage_nodes {
            if !nets.contains(node) {
                fail!("cells/{}.toml: storage node {node} is not a net of {}", self.name, subckt.name);
            }
        }
        Ok(())
    }

    fn next_state(&self, levels: &BTreeMap<String, bool>, state: bool, clock_rose: bool) -> Result<bool> {
        let ff = self.ff.as_ref().expect("validated");
        let clear = match &ff.clear {
            Some(f) => logic::parse(f)?.eval(levels)?,
            None => false,
        };
        let preset = match &ff.preset {
            Some(f) => logic::parse(f)?.eval(levels)?,
            None => false,
        };
        if clear && preset {
            fail!("cell {}: clear and preset both asserted", self.name);
        }
        if clear {
            return Ok(false);
        }
        if preset {
            return Ok(true);
        }
        if clock_rose {
            return logic::parse(&ff.next_state)?.eval(levels);
        }
        Ok(state)
    }

    /// Walk the timing sequence through the ff function, returning each step with the levels
    /// of every pin and output before and after it.
    pub fn timing_events(&self) -> Result<Vec<Event>> {
        let ff = self.ff.as_ref().expect("validated");
        let mut levels: BTreeMap<String, bool> = self.timing.start.iter().map(|(k, v)| (k.clone(), *v == 1)).collect();

        // Start state comes from an asserted clear or preset
        let clear_asserted = match &ff.clear {
            Some(f) => logic::parse(f)?.eval(&levels)?,
            None => false,
        };
        let preset_asserted = match &ff.preset {
            Some(f) => logic::parse(f)?.eval(&levels)?,
            None => false,
        };
        let mut state = match (clear_asserted, preset_asserted) {
            (true, false) => false,
            (false, true) => true,
            _ => fail!("cell {}: the timing sequence must start with clear or preset asserted alone", self.name),
        };
        let outputs = |levels: &BTreeMap<String, bool>, state: bool| -> BTreeMap<String, bool> {
            let mut all = levels.clone();
            for output in &self.outputs {
                let value = if self.functions[output] == ff.state[0] { state } else { !state };
                all.insert(output.clone(), value);
            }
            all
        };

        let mut events = Vec::new();
        for (index, step) in self.timing.sequence.iter().enumerate() {
            let before = outputs(&levels, state);
            let previous = levels[&step.pin];
            let to = step.to == 1;
            if previous == to {
                fail!("cell {}: timing step {} sets {} to the level it already has", self.name, index + 1, step.pin);
            }
            levels.insert(step.pin.clone(), to);
            let clock_rose = step.pin == ff.clocked_on && to;
            state = self.next_state(&levels, state, clock_rose)?;
            let after = outputs(&levels, state);
            if let Some(arc) = &step.arc {
                let changed = self.outputs.iter().any(|o| before[o] != after[o]);
                if !changed {
                    fail!("cell {}: timing step {} is marked for arc {arc} but no output changes", self.name, index + 1);
                }
            }
            events.push(Event { index, step: step.clone(), before, after });
        }
        Ok(events)
    }
}

/// Levels as "CLK=0 D=1 RESET_B=1"
fn text_of(levels: &BTreeMap<String, bool>) -> String {
    levels.iter().map(|(k, v)| format!("{k}={}", *v as u8)).collect::<Vec<_>>().join(" ")
}

pub fn parse_level(text: &str) -> Result<(String, bool)> {
    let (pin, level) = text.split_once('=').ok_or_else(|| Error(format!("step \"{text}\" is not PIN=0 or PIN=1")))?;
    let level = match level.trim() {
        "0" => false,
        "1" => true,
        other => fail!("step \"{text}\" has level {other}"),
    };
    Ok((pin.trim().to_string(), level))
}

/// First-stage nodes of an input pin: from each device gated by the pin, follow the channel
/// through stack nodes to the first net with a gate or port, or with three or more channel
/// connections. Supply nets end a path and are not reported.
pub fn first_stage_nodes(subckt: &Subckt, pin: &str, power: &str, ground: &str) -> Result<Vec<String>> {
    let mut channel: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    let mut gated: BTreeSet<&str> = BTreeSet::new();
    for (i, d) in subckt.devices.iter().enumerate() {
        channel.entry(d.drain.as_str()).or_default().push(i);
        channel.entry(d.source.as_str()).or_default().push(i);
        gated.insert(d.gate.as_str());
    }
    let ports: BTreeSet<&str> = subckt.ports.iter().map(|s| s.as_str()).collect();
    if !ports.contains(pin) {
        fail!("{}: {pin} is not a port of {}", subckt.file.display(), subckt.name);
    }
    if channel.contains_key(pin) {
        fail!("{}: pin {pin} of {} reaches a channel directly", subckt.file.display(), subckt.name);
    }

    let is_stack = |net: &str| -> bool { channel.get(net).map(|c| c.len()) == Some(2) && !gated.contains(net) && !ports.contains(net) };

    let mut nodes: Vec<String> = Vec::new();
    let gates: Vec<usize> = subckt.devices.iter().enumerate().filter(|(_, d)| d.gate == pin).map(|(i, _)| i).collect();
    if gates.is_empty() {
        fail!("{}: pin {pin} of {} gates no device", subckt.file.display(), subckt.name);
    }
    for start in gates {
        let device = &subckt.devices[start];
        for first in [&device.drain, &device.source] {
            let mut net = first.as_str();
            let mut through = start;
            let mut hops = 0;
            while is_stack(net) {
                let next_device = channel[net].iter().copied().find(|&i| i != through).expect("two connections");
                let d = &subckt.devices[next_device];
                net = if d.drain == net { d.source.as_str() } else { d.drain.as_str() };
                through = next_device;
                hops += 1;
                if hops > subckt.devices.len() {
                    fail!("{}: stack walk from {pin} does not end", subckt.file.display());
                }
            }
            if net != power && net != ground && !nodes.iter().any(|n| n == net) {
                nodes.push(net.to_string());
            }
        }
    }
    nodes.sort();
    Ok(nodes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Device;

    fn device(name: &str, d: &str, g: &str, s: &str, b: &str) -> Device {
        Device {
            name: name.into(),
            drain: d.into(),
            gate: g.into(),
            source: s.into(),
            bulk: b.into(),
            model: if b == "VSS" { "sg13_lv_nmos" } else { "sg13_lv_pmos" }.into(),
            w_um: 0.42,
            l_um: 0.13,
            multiplier: None,
            fingers: None,
            line: 0,
        }
    }

    #[test]
    fn embedded_description_reads() {
        eprintln!("cell: embedded sg13g2_dfrbp_1 description parses and validates");
        let d = Description::embedded("sg13g2_dfrbp_1").unwrap();
        assert_eq!(d.storage_nodes, ["net5", "net2", "net6", "net4"]);
        assert_eq!(d.held_state.len(), 5);
    }

    #[test]
    fn timing_sequence_gives_every_arc_edge() {
        eprintln!("cell: the edge sequence of sg13g2_dfrbp_1 moves Q both ways on CLK and down on RESET_B");
        let d = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let events = d.timing_events().unwrap();
        let mut seen = BTreeSet::new();
        for e in &events {
            if let Some(arc) = &e.step.arc {
                for o in &d.outputs {
                    if let Some(edge) = e.output_edge(o) {
                        seen.insert(format!("{arc}->{o}:{edge}"));
                    }
                }
            }
        }
        for want in ["CLK->Q:rise", "CLK->Q:fall", "CLK->Q_N:rise", "CLK->Q_N:fall", "RESET_B->Q:fall", "RESET_B->Q_N:rise"] {
            assert!(seen.contains(want), "missing {want}: {seen:?}");
        }
        assert!(!seen.contains("RESET_B->Q:rise"));
    }

    #[test]
    fn sequence_that_does_not_move_the_output_fails() {
        eprintln!("cell: an arc step that changes no output is refused");
        let text = include_str!("../cells/sg13g2_dfrbp_1.toml").replace(
            "{ pin = \"CLK\", to = 1, related = true, arc = \"CLK\", side = \"D=0\" },",
            "{ pin = \"CLK\", to = 1, related = true, arc = \"CLK\", side = \"D=0\" },\n  { pin = \"CLK\", to = 0, related = true },\n  { pin = \"CLK\", to = 1, related = true, arc = \"CLK\", side = \"D=0 again\" },",
        );
        let d = Description::parse(&text, "t").unwrap();
        let err = d.timing_events().unwrap_err();
        assert!(err.0.contains("no output changes"), "{err}");
    }

    #[test]
    fn garbled_descriptions_fail() {
        eprintln!("cell: garbled descriptions fail");
        let good = include_str!("../cells/sg13g2_dfrbp_1.toml");
        for (from, to) in [
            ("next_state = \"D\"", "next_state = \"E\""),
            ("clear = \"!RESET_B\"", "clear = \"!RESET_B +\""),
            ("observed = \"Q\"", "observed = \"QQ\""),
            ("nodes = { net5 = 0, net2 = 1 }", "nodes = { net55 = 0, net2 = 1 }"),
            ("storage = \"ff\"", "storage = \"flop\""),
            ("start = { CLK = 0, D = 1, RESET_B = 0 }", "start = { CLK = 0, D = 1 }"),
        ] {
            let text = good.replacen(from, to, 1);
            assert_ne!(text, good, "pattern {from} not found");
            assert!(Description::parse(&text, "t").is_err(), "accepted {to}");
        }
    }

    fn dfrbp_like() -> Subckt {
        // Input stage and reset stacks of sg13g2_dfrbp_1, as in the kit's netlist
        let devices = vec![
            device("N0", "Db", "D", "net10", "VSS"),
            device("N1", "net10", "RESET_B", "VSS", "VSS"),
            device("P0", "Db", "RESET_B", "VDD", "VDD"),
            device("P1", "Db", "D", "VDD", "VDD"),
            device("N4", "Db", "clkneg", "net6", "VSS"),
            device("P4", "Db", "clkpos", "net6", "VDD"),
            device("N2", "clkneg", "CLK", "VSS", "VSS"),
            device("P2", "clkneg", "CLK", "VDD", "VDD"),
            device("N3", "clkpos", "clkneg", "VSS", "VSS"),
            device("P3", "clkpos", "clkneg", "VDD", "VDD"),
            device("N5", "net6", "clkpos", "net9", "VSS"),
            device("N6", "net9", "net4", "net8", "VSS"),
            device("N7", "net8", "RESET_B", "VSS", "VSS"),
            device("P7", "net6", "RESET_B", "VDD", "VDD"),
            device("N8", "net4", "net6", "VSS", "VSS"),
            device("N12", "net2", "net5", "net11", "VSS"),
            device("N13", "net11", "RESET_B", "VSS", "VSS"),
            device("P13", "net2", "RESET_B", "VDD", "VDD"),
            device("N11", "net12", "net2", "VSS", "VSS"),
            device("N10", "net5", "clkneg", "net12", "VSS"),
        ];
        Subckt {
            name: "t".into(),
            ports: ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"].iter().map(|s| s.to_string()).collect(),
            devices,
            text: String::new(),
            file: "t.sp".into(),
            line: 1,
            pininfo: None,
        }
    }

    #[test]
    fn first_stage_nodes_follow_stacks() {
        eprintln!("cell: first-stage nodes of D, CLK and RESET_B through stack nodes");
        let s = dfrbp_like();
        assert_eq!(first_stage_nodes(&s, "D", "VDD", "VSS").unwrap(), ["Db"]);
        assert_eq!(first_stage_nodes(&s, "CLK", "VDD", "VSS").unwrap(), ["clkneg"]);
        assert_eq!(first_stage_nodes(&s, "RESET_B", "VDD", "VSS").unwrap(), ["Db", "net2", "net6"]);
    }

    #[test]
    fn first_stage_nodes_of_the_kit_netlist() {
        eprintln!("cell: first-stage nodes of sg13g2_dfrbp_1 from the kit's own netlist");
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set");
        let kit = crate::kit::Kit::open(std::path::Path::new(&root), "ihp-sg13g2").unwrap();
        let (s, _, _) = kit.cell("sg13g2_dfrbp_1").unwrap();
        let d = Description::embedded("sg13g2_dfrbp_1").unwrap();
        d.check_against(&s).unwrap();
        assert_eq!(first_stage_nodes(&s, "D", "VDD", "VSS").unwrap(), ["Db"]);
        assert_eq!(first_stage_nodes(&s, "CLK", "VDD", "VSS").unwrap(), ["clkneg"]);
        assert_eq!(first_stage_nodes(&s, "RESET_B", "VDD", "VSS").unwrap(), ["Db", "net2", "net6"]);
    }

    #[test]
    fn dfrbp_2_matches_the_kit_netlist() {
        eprintln!("cell: sg13g2_dfrbp_2 pins, directions and loop nodes against the kit's SPICE and CDL views");
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set");
        let kit = crate::kit::Kit::open(std::path::Path::new(&root), "ihp-sg13g2").unwrap();
        let (s, _, _) = kit.cell("sg13g2_dfrbp_2").unwrap();
        let d = Description::parse(WAITING[0].1, "cells/sg13g2_dfrbp_2.toml").unwrap();
        d.check_against(&s).unwrap();
        assert_eq!(d.storage_nodes, ["net5", "net2", "net6", "net4"]);

        // Directions come from the CDL view only
        let cdl = crate::kit::read_cdl_subckt(&kit.paths.cdl, "sg13g2_dfrbp_2").unwrap();
        for (pin, direction) in cdl.pininfo.unwrap() {
            let ours = if d.inputs.contains(&pin) {
                'I'
            } else if d.outputs.contains(&pin) {
                'O'
            } else {
                'B'
            };
            assert_eq!(direction, ours, "{pin}");
        }
        assert_eq!(first_stage_nodes(&s, "RESET_B", "VDD", "VSS").unwrap(), ["Db", "net2", "net6"]);
    }

    #[test]
    fn storage_node_outside_the_subckt_is_refused() {
        eprintln!("cell: a description of sg13g2_dfrbp_2 naming a loop node the kit netlist lacks is refused");
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set");
        let kit = crate::kit::Kit::open(std::path::Path::new(&root), "ihp-sg13g2").unwrap();
        let (s, _, _) = kit.cell("sg13g2_dfrbp_2").unwrap();
        let good = include_str!("../cells/sg13g2_dfrbp_2.toml");
        let text = good.replace("net4", "net44");
        assert_ne!(text, good);
        let d = Description::parse(&text, "t").unwrap();
        let err = d.check_against(&s).unwrap_err();
        assert!(err.0.contains("storage node net44 is not a net of sg13g2_dfrbp_2"), "{err}");
    }

    #[test]
    fn pin_on_a_channel_is_an_error() {
        eprintln!("cell: a pin that reaches a channel directly fails");
        let mut s = dfrbp_like();
        s.devices.push(device("NX", "D", "clkneg", "net6", "VSS"));
        assert!(first_stage_nodes(&s, "D", "VDD", "VSS").is_err());
    }
}

#[cfg(test)]
mod case_tests {
    use super::*;

    fn levels(text: &str) -> BTreeMap<String, bool> {
        text.split_whitespace().map(|l| parse_level(l).unwrap()).collect()
    }

    #[test]
    fn loop_levels_of_each_measured_edge() {
        eprintln!("cell: loop levels from the held state that the pins and the stored value make, master pair from D while CLK is low");
        let d = Description::embedded("sg13g2_dfrbp_1").unwrap();
        for (pins, stored, nodes) in [
            ("CLK=0 D=1 RESET_B=1", false, "net5=0 net2=1 net6=0 net4=1"),
            ("CLK=1 D=1 RESET_B=1", true, "net5=1 net2=0 net6=0 net4=1"),
            ("CLK=0 D=0 RESET_B=1", true, "net5=1 net2=0 net6=1 net4=0"),
            ("CLK=0 D=1 RESET_B=0", false, "net5=0 net2=1 net6=1 net4=0"),
        ] {
            assert_eq!(d.loop_levels(&levels(pins), stored).unwrap(), levels(nodes), "{pins} with {} stored", stored as u8);
        }
    }

    #[test]
    fn loop_levels_need_exactly_one_held_state() {
        eprintln!("cell: no matching held state, or two of them, is an error");
        let d = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let err = d.loop_levels(&levels("CLK=0 D=1 RESET_B=0"), true).unwrap_err();
        assert!(err.0.contains("no held state"), "{err}");
        let err = d.loop_levels(&levels("D=1 RESET_B=1"), true).unwrap_err();
        assert!(err.0.contains("no held state"), "{err}");
        let mut twice = d.clone();
        let mut copy = twice.held_state[1].clone();
        copy.name = "clk0_q1_again".into();
        twice.held_state.push(copy);
        let err = twice.loop_levels(&levels("CLK=0 D=1 RESET_B=1"), true).unwrap_err();
        assert!(err.0.contains("clk0_q1, clk0_q1_again"), "{err}");
    }

    #[test]
    fn dfrbp_cases_follow_the_case_rule() {
        eprintln!("cell: D in 8 cases, CLK in 4 and RESET_B in 5, data at the complement of Q off the data pin");
        let d = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let data = d.cases("D").unwrap();
        assert_eq!(data.len(), 8);
        assert!(data.iter().all(|c| c.state != "reset"));
        let clock = d.cases("CLK").unwrap();
        assert_eq!(clock.len(), 4);
        for c in clock.iter().chain(&d.cases("RESET_B").unwrap()) {
            assert_eq!(c.levels["D"], !c.stored, "{}", c.label());
        }
        let reset = d.cases("RESET_B").unwrap();
        assert_eq!(reset.len(), 5);
        let asserted = reset.iter().find(|c| c.state == "reset").unwrap();
        assert!(!asserted.held());
        assert!(d.cases("QQ").is_err());
    }

    #[test]
    fn master_nodes_follow_d_while_clk_is_low() {
        eprintln!("cell: a clock-low case sets the master pair from D and every loop node is set");
        let d = Description::embedded("sg13g2_dfrbp_1").unwrap();
        for c in d.cases("D").unwrap() {
            assert_eq!(c.nodes.len(), 4, "{}", c.label());
            if c.state.starts_with("clk0") {
                assert_eq!(c.nodes["net4"], c.levels["D"], "{}", c.label());
                assert_eq!(c.nodes["net6"], !c.levels["D"], "{}", c.label());
            }
        }
    }

    #[test]
    fn held_states_must_set_every_node_and_reach_their_value() {
        eprintln!("cell: a state that leaves a loop node unset, or whose set-up stores the other value, is refused");
        let good = include_str!("../cells/sg13g2_dfrbp_1.toml");
        for (from, to, says) in [
            (
                "follows = { net6 = \"!D\", net4 = \"D\" }\nsetup = [\"D=1\", \"RESET_B=1\", \"CLK=1\", \"CLK=0\"]",
                "setup = [\"D=1\", \"RESET_B=1\", \"CLK=1\", \"CLK=0\"]",
                "does not set storage node",
            ),
            ("setup = [\"D=1\", \"RESET_B=1\", \"CLK=1\"]\n", "setup = [\"RESET_B=1\", \"CLK=1\"]\n", "stores 0, not 1"),
            ("pins = { CLK = 1, RESET_B = 1 }\nstored = 1", "pins = { RESET_B = 1 }\nstored = 1", "leaves CLK without a level"),
            ("follows = { net6 = \"!D\", net4 = \"D\" }", "follows = { net6 = \"!CLK\", net4 = \"D\" }", "not an unpinned input"),
            (
                "setup = [\"D=1\", \"RESET_B=1\", \"CLK=1\", \"CLK=0\", \"RESET_B=0\"]",
                "setup = [\"D=1\", \"RESET_B=1\", \"CLK=1\", \"CLK=0\", \"CLK=0\"]",
                "already has",
            ),
        ] {
            let text = good.replacen(from, to, 1);
            assert_ne!(text, good, "pattern not found: {from}");
            let err = Description::parse(&text, "t").unwrap_err();
            assert!(err.0.contains(says), "{err}");
        }
    }
}
