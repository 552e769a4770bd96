// Immunity verification
use std::collections::BTreeMap;
use std::path::Path;

use liberty_db::table::Variable;
use liberty_db::{DefaultCtx, Library, PinId};

use crate::cell::{Case, Description};
use crate::corner::Corner;
use crate::error::{Error, Result, at};
use crate::fail;
use crate::immunity::decks::{RUNS_PER_LOOP, SEARCH_STEPS, StepSettings};
use crate::immunity::{self, ManifestRow, Outcome, Table};
use crate::kit::Subckt;
use crate::noise_table;
use crate::spice::deck::{self, LoopDeck, LoopRun, node as net};
use crate::spice::output::SpiceOutput;
use crate::spice::pool::Runner;

pub const TEMPLATE: &str = include_str!("../../templates/verify_immunity.sp");

/// Template of every immunity table in the Liberty file
pub const NOISE_TEMPLATE: &str = "occn_noise_width";

/// Liberty heights are printed with six decimals
pub const LIBERTY_LIMIT_V: f64 = 2e-6;

/// The knee is checked at this factor above and below its width
pub const KNEE_FACTOR: f64 = 1.05;

/// Edge time and settling of each set-up step, and the wait before the glitch (ns). Every held
/// state of sg13g2_dfrbp_1 was reached with these at the slow and burn-in corners.
const EDGE_NS: f64 = 0.05;
const STEP_NS: f64 = 1.0;
const WAIT_NS: f64 = 2.0;

/// The run goes on this long past the last measurement, because ngspice refuses a `find ... at`
/// at the stop time itself as out of interval (ns)
const STOP_MARGIN_NS: f64 = 0.1;

/// Output at a rail: within this share of the supply
const RAIL_SHARE: f64 = 0.1;

/// An in-bracket bisection ends when its interval is at most this share of the tolerance
pub const MEASURE_SHARE: f64 = 1.0 / 16.0;

/// The in-bracket end is widened by this relative slack, because the bracket heights are rounded
/// and a start at exactly twice the tolerance would otherwise take a sixth round
const MEASURE_SLACK: f64 = 1e-9;

/// Line of the rendered template at which a check deck's control section goes
const LOOP_CUT: &str = "* control section";

/// Measurements: the supply in the set-up decks' shared text, the observed output and the held
/// nets at the end of a set-up run, and the output as the glitch starts and at the end of a glitch
/// run. A measurement's name must differ from every node name, because ngspice's `meas` leaves a
/// vector of that name in the plot.
const SUPPLY: &str = "supply";
const LEVEL_START: &str = "level_start";
const LEVEL_END: &str = "level_end";
const NODE: &str = "held_level_";

/// Parameters of the held nets' `.ic` in the glitch decks
const HELD: &str = "held_";

/// Time from the start of a glitch run to its glitch (ns)
const GLITCH_AT_NS: f64 = 0.2;

/// Largest and first step of a set-up run (ns). It only has to bring the cell to its held state,
/// whose levels the glitch runs then start from.
const SETUP_STEP_NS: f64 = 0.025;
const FIRST_STEP_NS: f64 = 0.001;

/// Step settings of the check runs: half the search's maximum step, so that a check never
/// shares the search's time grid, and the search's tolerances
pub fn check_steps() -> StepSettings {
    SEARCH_STEPS.halved()
}

/// Check width of an interval, one third of the way across in log width
pub fn check_width(narrow_ns: f64, wide_ns: f64) -> f64 {
    narrow_ns * (wide_ns / narrow_ns).powf(1.0 / 3.0)
}

fn volts(high: bool, vdd: f64) -> f64 {
    if high { vdd } else { 0.0 }
}

/// False for a NaN as well as for a value off by more than the limit
fn near(value: f64, target: f64, limit: f64) -> bool {
    (value - target).abs() <= limit
}

/// Problems as (pin, text)
type Problems = Vec<(String, String)>;

// Glitch runs

/// One trapezoidal glitch on one case's pin
#[derive(Debug, Clone, PartialEq)]
pub struct Glitch {
    pub case: Case,
    /// Width at half height (ns); each edge lasts a quarter of it
    pub width_ns: f64,
    pub height_v: f64,
    /// Time from the end of the glitch to the measurement of the observed output (ns)
    pub settle_ns: f64,
}

impl Glitch {
    pub fn new(case: &Case, width_ns: f64, height_v: f64) -> Glitch {
        Glitch { case: case.clone(), width_ns, height_v, settle_ns: immunity::SETTLE_NS + immunity::SETTLE_WIDTHS * width_ns }
    }

    pub fn label(&self) -> String {
        format!(
            "{} glitch {} of {:.4} ns and {:.4} V",
            self.case.label(),
            immunity::direction_name(self.case.held()),
            self.width_ns,
            self.height_v
        )
    }

    /// Marker of the glitch's run, from its content alone. Numbers are printed in full, so that
    /// two glitches share a marker only where they are equal. ngspice's `echo` prints a comma as
    /// a space, so the parts are joined with `/` and `+`.
    pub fn marker(&self) -> String {
        format!(
            "occn-check {}/{}/{}/{}/w{:e}/h{:e}/s{:e}",
            self.case.pin,
            self.case.state,
            self.case.levels_text().replace(' ', "+"),
            immunity::direction_name(self.case.held()),
            self.width_ns,
            self.height_v,
            self.settle_ns
        )
    }
}

/// Nets of the cell instance whose levels a set-up run hands to its glitch runs, as (node, label):
/// every internal net of the kit's subcircuit and every output
pub fn held_nets(description: &Description, subckt: &Subckt) -> Vec<(String, String)> {
    let mut internal = std::collections::BTreeSet::new();
    for device in &subckt.devices {
        for terminal in [&device.drain, &device.gate, &device.source, &device.bulk] {
            if !subckt.ports.iter().any(|p| p.eq_ignore_ascii_case(terminal)) {
                internal.insert(net(terminal));
            }
        }
    }
    let mut nets: Vec<(String, String)> = description.outputs.iter().map(|o| (net(o), o.clone())).collect();
    nets.extend(internal.into_iter().map(|n| (format!("x0.{n}"), n)));
    nets
}

/// Shared text of the check decks of a cell at a corner, cut at the control section
fn shared_text(
    description: &Description,
    ports: &[String],
    netlist: &(String, String),
    corner: &Corner,
    title: &str,
    held: &str,
    measures: &str,
) -> Result<(String, String)> {
    let placeholder = [(0.0, 0.0), (1e-9, 0.0)];
    let sources: Vec<String> = description.inputs.iter().map(|input| deck::pwl(&net(input), &net(input), &placeholder)).collect();
    let nets = description.port_nets(ports, net);
    let mut values = BTreeMap::new();
    values.insert("title", format!("{} immunity check at {}: {title}", description.name, corner.name));
    values.insert("section", corner.section.clone());
    values.insert("kit_netlist", netlist.0.clone());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("options", check_steps().options());
    values.insert("vdd", format!("{}", corner.vdd));
    values.insert("sources", sources.join("\n"));
    values.insert("instance", deck::wrap(&format!("x0 {} {}", nets.join(" "), description.name)));
    values.insert("held", held.to_string());
    values.insert("measures", measures.to_string());
    values.insert("control", LOOP_CUT.to_string());
    let text = deck::render(TEMPLATE, &values)?;
    let (head, tail) =
        text.split_once(&format!("{LOOP_CUT}\n")).ok_or_else(|| Error("immunity check template has no control line".into()))?;
    Ok((head.to_string(), tail.to_string()))
}

/// Key of a case's set-up run: its held state and input levels
fn setup_key(case: &Case) -> String {
    format!("{}/{}", case.state, case.levels_text().replace(' ', "+"))
}

/// Run of one case's set-up: every input from 0 through its held state's set-up sequence and the
/// case's levels, with the output and every held net read when the glitch would start
pub fn setup_run(description: &Description, corner: &Corner, case: &Case, nets: &[(String, String)]) -> Result<LoopRun> {
    let vdd = corner.vdd;
    let state = description
        .held_state
        .iter()
        .find(|s| s.name == case.state)
        .ok_or_else(|| Error(format!("{}: no held state {}", description.name, case.state)))?;
    let (waves, setup_end) = crate::threshold::verify::setup_waves(description, &state.setup, case, vdd, STEP_NS, EDGE_NS)?;
    let start = setup_end + WAIT_NS;
    let stop = start + STOP_MARGIN_NS;
    deck::check_transient(stop * 1e-9, SETUP_STEP_NS * 1e-9)?;

    let mut lines = Vec::new();
    for input in &description.inputs {
        let mut points = waves.get(input).cloned().ok_or_else(|| Error(format!("{}: no wave for {input}", case.label())))?;
        let last = points.last().map_or(0.0, |p| p.1);
        points.push((stop, last));
        let seconds: Vec<(f64, f64)> = points.into_iter().map(|(t, v)| (t * 1e-9, v)).collect();
        lines.push(deck::alter_pwl(&format!("v{}", net(input)), &seconds)?);
    }
    lines.push(format!("tran {} {} 0 {}", deck::num(FIRST_STEP_NS * 1e-9), deck::num(stop * 1e-9), deck::num(SETUP_STEP_NS * 1e-9)));
    let at = deck::num(start * 1e-9);
    lines.push(format!("meas tran {LEVEL_START} find v({}) at={at}", net(&description.observed)));
    for (k, (node, _)) in nets.iter().enumerate() {
        lines.push(format!("meas tran {NODE}{k} find v({node}) at={at}"));
    }
    lines.push("destroy all".into());
    Ok(LoopRun { marker: format!("occn-setup {}", setup_key(case)), state: vec![], lines })
}

/// Levels of every held net at the end of a set-up run, once the output was found at the stored
/// value
pub fn read_setup(case: &Case, vdd: f64, nets: &[(String, String)], output: &SpiceOutput) -> Result<Vec<f64>> {
    let get = |name: &str| -> Result<f64> { output.values.get(name).copied().ok_or_else(|| Error(format!("no value for {name}"))) };
    let start = get(LEVEL_START)?;
    if !near(start, volts(case.stored, vdd), RAIL_SHARE * vdd) {
        fail!("the set-up sequence of {} left the output at {start:.3} V where it stores {}", case.state, case.stored as u8);
    }
    (0..nets.len()).map(|k| get(&format!("{NODE}{k}"))).collect()
}

/// Run of one check glitch: every held net of the instance at the level its case's set-up run
/// reached, every input at the case's level, the trapezoid on the glitched pin, the transient with
/// the glitch's own stop and maximum step, and the observed output at the end
pub fn check_run(description: &Description, corner: &Corner, glitch: &Glitch, held: &[f64]) -> Result<LoopRun> {
    let vdd = corner.vdd;
    let g = glitch;
    if !(g.width_ns > 0.0 && g.width_ns.is_finite() && g.settle_ns > 0.0 && g.settle_ns.is_finite()) {
        fail!("{}: width {} ns and settle time {} ns must be finite and positive", g.label(), g.width_ns, g.settle_ns);
    }
    if !(g.height_v >= 0.0 && g.height_v <= vdd + 1e-9) {
        fail!("{}: height {} V lies outside 0 to the supply {vdd} V", g.label(), g.height_v);
    }
    if let Some(bad) = held.iter().find(|v| !v.is_finite()) {
        fail!("{}: held net level {bad} V", g.label());
    }

    let w = g.width_ns;
    let end = GLITCH_AT_NS + 1.25 * w + g.settle_ns;
    let stop = end + STOP_MARGIN_NS;
    let max_step = check_steps().max_step_ns(w);
    deck::check_transient(stop * 1e-9, max_step * 1e-9)?;

    let state = held.iter().enumerate().map(|(k, v)| format!("alterparam {HELD}{k}={}", deck::num(*v))).collect();
    let mut lines = Vec::new();
    for input in &description.inputs {
        let level = volts(*g.case.levels.get(input).ok_or_else(|| Error(format!("{}: no level for {input}", g.label())))?, vdd);
        let mut points = vec![(0.0, level)];
        if input == &g.case.pin {
            let top = if g.case.held() { vdd - g.height_v } else { g.height_v };
            points.extend([
                (GLITCH_AT_NS, level),
                (GLITCH_AT_NS + w / 4.0, top),
                (GLITCH_AT_NS + w, top),
                (GLITCH_AT_NS + 1.25 * w, level),
            ]);
        }
        points.push((stop, level));
        let seconds: Vec<(f64, f64)> = points.into_iter().map(|(t, v)| (t * 1e-9, v)).collect();
        lines.push(deck::alter_pwl(&format!("v{}", net(input)), &seconds)?);
    }
    lines.push(format!("tran {} {} 0 {}", deck::num(max_step * 1e-9), deck::num(stop * 1e-9), deck::num(max_step * 1e-9)));
    lines.push(format!("meas tran {LEVEL_END} find v({}) at={}", net(&description.observed), deck::num(end * 1e-9)));
    lines.push("destroy all".into());
    Ok(LoopRun { marker: g.marker(), state, lines })
}

/// Check decks of a batch, with the batch index of each run's glitch
#[derive(Debug, Clone)]
pub struct CheckLoop {
    pub deck: LoopDeck,
    pub members: Vec<usize>,
}

/// Check decks of a batch, and where each glitch's run lies as (deck, run), or why it could not
/// be built. Identical glitches share one run.
#[derive(Debug, Clone)]
pub struct CheckBatch {
    pub loops: Vec<CheckLoop>,
    pub places: Vec<Result<(usize, usize)>>,
}

impl CheckBatch {
    pub fn runs(&self) -> usize {
        self.loops.iter().map(|l| l.members.len()).sum()
    }
}

/// Split runs, in the given order, into decks of at most RUNS_PER_LOOP and of nearly equal count
fn split(order: &[usize]) -> Vec<Vec<usize>> {
    let count = order.len().div_ceil(RUNS_PER_LOOP);
    (0..count).map(|k| order[k * order.len() / count..(k + 1) * order.len() / count].to_vec()).collect()
}

/// Set-up decks of the distinct cases of a list, with the index of each run's case
pub fn setup_loops(
    description: &Description,
    ports: &[String],
    netlist: &(String, String),
    corner: &Corner,
    nets: &[(String, String)],
    cases: &[Case],
) -> Result<Vec<CheckLoop>> {
    let measures = format!(".meas tran {SUPPLY} find v(vdd) at=0");
    let title = format!("set-up sequences of the held states, step {} ps", SETUP_STEP_NS * 1e3);
    let (head, tail) = shared_text(description, ports, netlist, corner, &title, "", &measures)?;
    let mut required = vec![SUPPLY.to_string(), LEVEL_START.to_string()];
    required.extend((0..nets.len()).map(|k| format!("{NODE}{k}")));
    let mut runs = Vec::new();
    for case in cases {
        runs.push(setup_run(description, corner, case, nets)?);
    }
    let order: Vec<usize> = (0..cases.len()).collect();
    Ok(split(&order)
        .into_iter()
        .enumerate()
        .map(|(k, members)| CheckLoop {
            deck: LoopDeck {
                name: format!("{}/{}/verify-immunity/set-up deck {}", description.name, corner.name, k + 1),
                head: head.clone(),
                tail: tail.clone(),
                start: vec![],
                runs: members.iter().map(|m| runs[*m].clone()).collect(),
                files: vec![netlist.clone()],
                required: required.clone(),
                optional: vec![],
            },
            members,
        })
        .collect())
}

/// Check decks of a batch of glitches, every distinct glitch a run of its own on one cell
/// instance started from its case's set-up levels, at most RUNS_PER_LOOP runs to a deck. Runs are
/// sorted by case and then by width, so that few of them reset the circuit for new levels.
#[allow(clippy::too_many_arguments)]
pub fn check_loops(
    description: &Description,
    ports: &[String],
    netlist: &(String, String),
    corner: &Corner,
    nets: &[(String, String)],
    glitches: &[Glitch],
    held: &dyn Fn(&Case) -> Result<Vec<f64>>,
    purpose: &str,
) -> Result<CheckBatch> {
    let params: Vec<String> = (0..nets.len()).map(|k| format!("{HELD}{k}=0")).collect();
    let ic: Vec<String> = nets.iter().enumerate().map(|(k, (node, _))| format!("v({node})={{{HELD}{k}}}")).collect();
    let held_text = format!("{}\n{}", deck::wrap(&format!(".param {}", params.join(" "))), deck::wrap(&format!(".ic {}", ic.join(" "))));
    let measures = format!(".meas tran {LEVEL_START} find v({}) at={}", net(&description.observed), deck::num(GLITCH_AT_NS * 1e-9));
    let title = format!("one glitch a run from the levels its set-up sequence reached, {}", check_steps().text());
    let (head, tail) = shared_text(description, ports, netlist, corner, &title, &held_text, &measures)?;
    let start: Vec<String> = (0..nets.len()).map(|k| format!("alterparam {HELD}{k}={}", deck::num(0.0))).collect();

    // Build each distinct run once
    let mut first: BTreeMap<String, usize> = BTreeMap::new();
    let mut runs: BTreeMap<usize, LoopRun> = BTreeMap::new();
    let mut built: Vec<Result<usize>> = Vec::new();
    for (index, glitch) in glitches.iter().enumerate() {
        let marker = glitch.marker();
        if let Some(&earlier) = first.get(&marker) {
            built.push(built[earlier].clone());
            continue;
        }
        first.insert(marker, index);
        match held(&glitch.case).and_then(|levels| check_run(description, corner, glitch, &levels)) {
            Ok(run) => {
                runs.insert(index, run);
                built.push(Ok(index));
            }
            Err(e) => built.push(Err(Error(format!("{}: {e}", glitch.label())))),
        }
    }

    // Split the runs into decks, each case's runs together
    let mut order: Vec<usize> = runs.keys().copied().collect();
    order.sort_by(|a, b| (runs[a].state.cmp(&runs[b].state)).then(glitches[*a].width_ns.total_cmp(&glitches[*b].width_ns)).then(a.cmp(b)));
    let mut places: BTreeMap<usize, (usize, usize)> = BTreeMap::new();
    let mut loops = Vec::new();
    for (k, members) in split(&order).into_iter().enumerate() {
        for (r, member) in members.iter().enumerate() {
            places.insert(*member, (k, r));
        }
        let deck = LoopDeck {
            name: format!("{}/{}/verify-immunity/{purpose} deck {}", description.name, corner.name, k + 1),
            head: head.clone(),
            tail: tail.clone(),
            start: start.clone(),
            runs: members.iter().map(|m| runs[m].clone()).collect(),
            files: vec![netlist.clone()],
            required: [LEVEL_START, LEVEL_END].iter().map(|s| s.to_string()).collect(),
            optional: vec![],
        };
        loops.push(CheckLoop { deck, members });
    }
    let places = built.into_iter().map(|b| b.map(|index| places[&index])).collect();
    Ok(CheckBatch { loops, places })
}

/// Observed output at the end of one run, once its level as the glitch starts was found at the
/// stored value
pub fn read_run(glitch: &Glitch, vdd: f64, output: &SpiceOutput) -> Result<f64> {
    let get = |name: &str| -> Result<f64> { output.values.get(name).copied().ok_or_else(|| Error(format!("no value for {name}"))) };
    let start = get(LEVEL_START)?;
    let stored = glitch.case.stored;
    if !near(start, volts(stored, vdd), RAIL_SHARE * vdd) {
        fail!(
            "the levels that the set-up sequence of {} reached did not hold: the output was at {start:.3} V as the glitch started, where it stores {}",
            glitch.case.state,
            stored as u8
        );
    }
    get(LEVEL_END)
}

/// Result of each glitch of a batch, from the results of the runs of its decks
pub fn spread(places: &[Result<(usize, usize)>], results: &[Vec<Result<f64>>]) -> Vec<Result<f64>> {
    places
        .iter()
        .map(|place| {
            let (d, r) = place.clone()?;
            results.get(d).and_then(|runs| runs.get(r)).cloned().unwrap_or_else(|| Err(Error(format!("run {r} of deck {d} has no result"))))
        })
        .collect()
}

/// Runs a batch of glitches and gives the observed output's level at the end of each, or the
/// failure of its run. An error of the whole batch is one that no run caused.
pub trait Glitcher {
    fn run(&mut self, glitches: &[Glitch], purpose: &str) -> Result<Vec<Result<f64>>>;
}

/// Glitches simulated with ngspice, with the count of runs, decks and analysis time, set-up runs
/// included
pub struct Simulator<'a> {
    pub description: &'a Description,
    pub ports: &'a [String],
    pub corner: &'a Corner,
    pub runner: &'a Runner,
    /// File name and text of the kit's netlist
    netlist: (String, String),
    nets: Vec<(String, String)>,
    /// Held net levels that each case's set-up run reached, or its failure, by set-up key
    setups: BTreeMap<String, Result<Vec<f64>>>,
    pub runs: usize,
    pub decks: usize,
    pub analysis_seconds: f64,
}

impl<'a> Simulator<'a> {
    pub fn new(
        description: &'a Description,
        subckt: &'a Subckt,
        kit_netlist: &Path,
        corner: &'a Corner,
        runner: &'a Runner,
    ) -> Result<Simulator<'a>> {
        let text = at(kit_netlist, std::fs::read_to_string(kit_netlist))?;
        let name = kit_netlist
            .file_name()
            .map(|n| n.to_string_lossy().to_string())
            .ok_or_else(|| Error(format!("{}: no file name", kit_netlist.display())))?;
        Ok(Simulator {
            description,
            ports: &subckt.ports,
            corner,
            runner,
            netlist: (name, text),
            nets: held_nets(description, subckt),
            setups: BTreeMap::new(),
            runs: 0,
            decks: 0,
            analysis_seconds: 0.0,
        })
    }

    /// Run the set-up of every case of the batch that has not run yet
    fn set_up(&mut self, glitches: &[Glitch]) -> Result<()> {
        let mut cases: Vec<Case> = Vec::new();
        for g in glitches {
            let key = setup_key(&g.case);
            if !self.setups.contains_key(&key) && !cases.iter().any(|c| setup_key(c) == key) {
                cases.push(g.case.clone());
            }
        }
        if cases.is_empty() {
            return Ok(());
        }
        let loops = setup_loops(self.description, self.ports, &self.netlist, self.corner, &self.nets, &cases)?;
        let decks: Vec<LoopDeck> = loops.iter().map(|l| l.deck.clone()).collect();
        let (vdd, nets) = (self.corner.vdd, &self.nets);
        let results = self.runner.run_loops_read(&decks, |d, r, output| {
            Ok((read_setup(&cases[loops[d].members[r]], vdd, nets, output)?, output.analysis_seconds))
        });
        self.decks += decks.len();
        for (l, runs) in loops.iter().zip(results) {
            for (member, result) in l.members.iter().zip(runs) {
                self.runs += 1;
                let levels = result.map(|(levels, seconds)| {
                    self.analysis_seconds += seconds;
                    levels
                });
                let case = &cases[*member];
                self.setups.insert(setup_key(case), levels.map_err(|e| Error(format!("set-up run of {}: {e}", case.label()))));
            }
        }
        Ok(())
    }
}

impl Glitcher for Simulator<'_> {
    fn run(&mut self, glitches: &[Glitch], purpose: &str) -> Result<Vec<Result<f64>>> {
        self.set_up(glitches)?;
        let setups = &self.setups;
        let held = |case: &Case| -> Result<Vec<f64>> {
            setups.get(&setup_key(case)).cloned().unwrap_or_else(|| Err(Error(format!("no set-up run of {}", case.label()))))
        };
        let batch = check_loops(self.description, self.ports, &self.netlist, self.corner, &self.nets, glitches, &held, purpose)?;
        let decks: Vec<LoopDeck> = batch.loops.iter().map(|l| l.deck.clone()).collect();
        let vdd = self.corner.vdd;
        let results = self.runner.run_loops_read(&decks, |d, r, output| {
            let level = read_run(&glitches[batch.loops[d].members[r]], vdd, output)?;
            Ok((level, output.analysis_seconds))
        });
        self.runs += batch.runs();
        self.decks += decks.len();
        let mut levels = Vec::new();
        for runs in results {
            let mut deck_levels = Vec::new();
            for result in runs {
                deck_levels.push(result.map(|(level, seconds)| {
                    self.analysis_seconds += seconds;
                    level
                }));
            }
            levels.push(deck_levels);
        }
        Ok(spread(&batch.places, &levels))
    }
}

/// Run a batch and judge each end. An unresolved end is run once more with RETRY_FACTOR times its
/// settle time. A run that fails, and a second unresolved end, fail that glitch alone.
pub fn outcomes(glitcher: &mut dyn Glitcher, glitches: &[Glitch], vdd: f64, purpose: &str) -> Result<Vec<Result<Outcome>>> {
    if glitches.is_empty() {
        return Ok(Vec::new());
    }
    let judge = |g: &Glitch, end: &Result<f64>| -> Result<Outcome> {
        end.as_ref().map_err(Error::clone).and_then(|level| immunity::outcome(*level, g.case.stored, vdd))
    };
    let ends = glitcher.run(glitches, purpose)?;
    if ends.len() != glitches.len() {
        fail!("{purpose}: {} levels for {} glitches", ends.len(), glitches.len());
    }
    let mut found: Vec<Result<Outcome>> =
        glitches.iter().zip(&ends).map(|(g, end)| judge(g, end).map_err(|e| Error(format!("{}: {e}", g.label())))).collect();
    let again: Vec<usize> = (0..found.len()).filter(|i| found[*i] == Ok(Outcome::Unresolved)).collect();
    if again.is_empty() {
        return Ok(found);
    }

    // Longer settle time for the unresolved ends
    let retry: Vec<Glitch> =
        again.iter().map(|i| Glitch { settle_ns: glitches[*i].settle_ns * immunity::RETRY_FACTOR, ..glitches[*i].clone() }).collect();
    let ends = glitcher.run(&retry, &format!("{purpose} retry"))?;
    if ends.len() != retry.len() {
        fail!("{purpose} retry: {} levels for {} glitches", ends.len(), retry.len());
    }
    for ((index, g), end) in again.iter().zip(&retry).zip(&ends) {
        found[*index] = match (judge(g, end), end) {
            (Ok(Outcome::Unresolved), Ok(level)) => Err(Error(format!(
                "{}: the output ends at {level:.3} V, between {:.0} % and {:.0} % of the supply, after {:.4} ns and again after {:.4} ns",
                g.label(),
                immunity::RESOLVED_SHARE * 100.0,
                (1.0 - immunity::RESOLVED_SHARE) * 100.0,
                glitches[*index].settle_ns,
                g.settle_ns
            ))),
            (other, _) => other.map_err(|e| Error(format!("{}: {e}", g.label()))),
        };
    }
    Ok(found)
}

// Brackets and misses

/// What a bracket run checks
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// Model height less the tolerance: must hold
    Below,
    /// Model height plus the tolerance, at most the supply: must flip
    Above,
    /// An interval with a flagged end, at the supply: must hold
    Flagged,
    /// KNEE_FACTOR times the knee width at the supply: must flip
    PastKnee,
    /// The knee width over KNEE_FACTOR at the supply: must hold
    ShortOfKnee,
}

impl Kind {
    pub fn describe(self) -> &'static str {
        match self {
            Kind::Below => "the model height less the tolerance",
            Kind::Above => "the model height plus the tolerance",
            Kind::Flagged => "the supply in a flagged interval",
            Kind::PastKnee => "the supply past the knee",
            Kind::ShortOfKnee => "the supply short of the knee",
        }
    }
}

/// One bracket run of a table, with its expectation and, once run, its outcome
#[derive(Debug, Clone, PartialEq)]
pub struct Bracket {
    pub pin: String,
    pub table: String,
    pub kind: Kind,
    pub width_ns: f64,
    pub height_v: f64,
    /// Model height at the width: the supply for a flagged interval and the knee
    pub model_v: f64,
    pub expected: Outcome,
    pub got: Option<Outcome>,
}

impl Bracket {
    pub fn passes(&self) -> bool {
        self.got == Some(self.expected)
    }

    pub fn describe(&self) -> String {
        let expected = if self.expected == Outcome::Flipped { "must flip" } else { "must hold" };
        let got = match self.got {
            Some(Outcome::Flipped) => "flipped",
            Some(Outcome::Held) => "held",
            Some(Outcome::Unresolved) => "did not resolve",
            None => "gave no outcome",
        };
        format!(
            "{} at {:.4} ns and {:.1} mV ({}) {expected} and {got}",
            self.table,
            self.width_ns,
            self.height_v * 1e3,
            self.kind.describe()
        )
    }
}

/// Bracket runs of one table: one check width in every interval, and the knee
pub fn brackets(table: &Table) -> Vec<Bracket> {
    let vdd = table.vdd;
    let label = table.label();
    let bracket = |kind, width_ns, height_v: f64, model_v, expected| Bracket {
        pin: table.pin.clone(),
        table: label.clone(),
        kind,
        width_ns,
        height_v,
        model_v,
        expected,
        got: None,
    };
    let mut out = Vec::new();
    for pair in table.points.windows(2) {
        let (a, b) = (&pair[0], &pair[1]);
        let w = check_width(a.width_ns, b.width_ns);
        if a.flag.up_to_supply() || b.flag.up_to_supply() {
            out.push(bracket(Kind::Flagged, w, vdd, vdd, Outcome::Held));
            continue;
        }
        let h = table.height_at(w);
        let tol = immunity::tolerance(h);
        out.push(bracket(Kind::Below, w, (h - tol).max(0.0), h, Outcome::Held));
        out.push(bracket(Kind::Above, w, (h + tol).min(vdd), h, Outcome::Flipped));
    }
    if let Some(knee) = table.knee() {
        out.push(bracket(Kind::PastKnee, knee.width_ns * KNEE_FACTOR, vdd, vdd, Outcome::Flipped));
        out.push(bracket(Kind::ShortOfKnee, knee.width_ns / KNEE_FACTOR, vdd, vdd, Outcome::Held));
    }
    out
}

/// A bracket that failed, measured by a fresh bisection at its width
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub pin: String,
    pub table: String,
    pub width_ns: f64,
    pub model_v: f64,
    pub reference_v: f64,
    /// Instance-runs of the bisection
    pub runs: usize,
    /// Nothing up to the supply flipped the state at this width
    pub holds_at_supply: bool,
}

impl Miss {
    pub fn error(&self) -> f64 {
        self.model_v - self.reference_v
    }

    pub fn tolerance(&self) -> f64 {
        immunity::tolerance(self.reference_v)
    }

    /// Error as a share of the tolerance
    pub fn share(&self) -> f64 {
        self.error().abs() / self.tolerance()
    }

    pub fn describe(&self) -> String {
        // A knee check past the knee that holds at the supply has no height to bisect
        if self.holds_at_supply {
            return format!(
                "{} at {:.4} ns holds a glitch up to the supply, where the table's knee says that a full-height glitch flips it",
                self.table, self.width_ns
            );
        }
        format!(
            "{} at {:.4} ns is modelled at {:.1} mV where a new bisection gives {:.1} mV, {:+.1} mV off, {:.0} % of its {:.1} mV tolerance",
            self.table,
            self.width_ns,
            self.model_v * 1e3,
            self.reference_v * 1e3,
            self.error() * 1e3,
            self.share() * 100.0,
            self.tolerance() * 1e3
        )
    }
}

/// Error of the model at an interval point whose two brackets passed, measured by a bisection on
/// height between them. The final interval is at most MEASURE_SHARE of the model's tolerance wide,
/// so the error is known to half that. Flagged intervals and the knee are outcome checks at the
/// supply and get no measured error.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub pin: String,
    pub table: String,
    pub width_ns: f64,
    pub model_v: f64,
    /// Midpoint of the final interval
    pub reference_v: f64,
    /// Highest height that held and lowest that flipped
    pub held_v: f64,
    pub flipped_v: f64,
    /// Instance-runs of the bisection, not counting the brackets
    pub runs: usize,
}

impl Measured {
    pub fn error(&self) -> f64 {
        self.model_v - self.reference_v
    }

    /// Tolerance of the reference height, as for a miss
    pub fn tolerance(&self) -> f64 {
        immunity::tolerance(self.reference_v)
    }

    /// Signed error as a share of the tolerance
    pub fn share(&self) -> f64 {
        self.error() / self.tolerance()
    }

    pub fn describe(&self) -> String {
        format!(
            "{} at {:.4} ns is modelled at {:.1} mV and flips between {:.1} and {:.1} mV, {:+.1} mV off, {:+.0} % of its {:.1} mV tolerance",
            self.table,
            self.width_ns,
            self.model_v * 1e3,
            self.held_v * 1e3,
            self.flipped_v * 1e3,
            self.error() * 1e3,
            self.share() * 100.0,
            self.tolerance() * 1e3
        )
    }
}

/// Bisection on height between the two brackets of an interval point
#[derive(Debug, Clone)]
struct Narrowing {
    case: Case,
    table: String,
    width_ns: f64,
    model_v: f64,
    held: f64,
    flipped: f64,
    /// Widest final interval (V)
    limit_v: f64,
    runs: usize,
}

impl Narrowing {
    fn new(case: &Case, below: &Bracket, above: &Bracket) -> Narrowing {
        Narrowing {
            case: case.clone(),
            table: below.table.clone(),
            width_ns: below.width_ns,
            model_v: below.model_v,
            held: below.height_v,
            flipped: above.height_v,
            limit_v: immunity::tolerance(below.model_v) * MEASURE_SHARE * (1.0 + MEASURE_SLACK),
            runs: 0,
        }
    }

    fn open(&self) -> bool {
        self.flipped - self.held > self.limit_v
    }

    fn midpoint(&self) -> f64 {
        (self.held + self.flipped) / 2.0
    }

    fn measured(&self) -> Measured {
        Measured {
            pin: self.case.pin.clone(),
            table: self.table.clone(),
            width_ns: self.width_ns,
            model_v: self.model_v,
            reference_v: self.midpoint(),
            held_v: self.held,
            flipped_v: self.flipped,
            runs: self.runs,
        }
    }
}

/// Fresh bisection on height at one width of one case
#[derive(Debug, Clone)]
struct Search {
    case: Case,
    table: String,
    width_ns: f64,
    model_v: f64,
    /// Highest height that held and lowest that flipped
    held: f64,
    flipped: f64,
    supply: Option<Outcome>,
    runs: usize,
}

impl Search {
    fn open(&self) -> bool {
        match self.supply {
            None => true,
            Some(Outcome::Flipped) => self.flipped - self.held > immunity::RESOLUTION_V && self.runs < immunity::MAX_ROUNDS,
            Some(_) => false,
        }
    }

    fn next_height(&self, vdd: f64) -> f64 {
        if self.supply.is_none() { vdd } else { (self.held + self.flipped) / 2.0 }
    }

    fn reference(&self, vdd: f64) -> f64 {
        if self.supply == Some(Outcome::Held) { vdd } else { self.held }
    }
}

/// Bisect every search on height, from 0 (taken as held) to the supply, and every narrowing
/// between its brackets, all open ones of a round in one batch. The supply is run first where no
/// bracket ran it. A run that fails adds its pin to `failed`, and no other run of that pin follows.
/// A narrowing still open after MAX_ROUNDS rounds is an error.
fn bisect(
    glitcher: &mut dyn Glitcher,
    searches: &mut [Search],
    narrowings: &mut [Narrowing],
    vdd: f64,
    failed: &mut Problems,
) -> Result<()> {
    let mut round = 0;
    loop {
        let live = |pin: &str| !failed.iter().any(|(p, _)| p == pin);
        let open: Vec<usize> = (0..searches.len()).filter(|i| searches[*i].open() && live(&searches[*i].case.pin)).collect();
        let narrowing: Vec<usize> = (0..narrowings.len()).filter(|i| narrowings[*i].open() && live(&narrowings[*i].case.pin)).collect();
        if let Some(n) = narrowing.iter().map(|i| &narrowings[*i]).find(|n| n.runs >= immunity::MAX_ROUNDS) {
            fail!(
                "{} at {:.4} ns: the in-bracket bisection is still {:.3} mV wide after {} rounds, above its end at {:.3} mV",
                n.table,
                n.width_ns,
                (n.flipped - n.held) * 1e3,
                immunity::MAX_ROUNDS,
                n.limit_v * 1e3
            );
        }
        if open.is_empty() && narrowing.is_empty() {
            return Ok(());
        }
        round += 1;

        // Run the searches, then the narrowings, in one batch
        let mut glitches: Vec<Glitch> = open
            .iter()
            .map(|i| {
                let s = &searches[*i];
                Glitch::new(&s.case, s.width_ns, s.next_height(vdd))
            })
            .collect();
        glitches.extend(narrowing.iter().map(|i| {
            let n = &narrowings[*i];
            Glitch::new(&n.case, n.width_ns, n.midpoint())
        }));
        let purpose = format!("bisection round {round}");
        let found = outcomes(glitcher, &glitches, vdd, &purpose)?;

        // Move each end
        let (of_searches, of_narrowings) = found.split_at(open.len());
        for ((i, g), outcome) in open.iter().zip(&glitches).zip(of_searches) {
            let search = &mut searches[*i];
            let outcome = match outcome {
                Ok(outcome) => *outcome,
                Err(e) => {
                    failed.push((search.case.pin.clone(), format!("a check run failed ({purpose}): {e}")));
                    continue;
                }
            };
            search.runs += 1;
            if search.supply.is_none() {
                search.supply = Some(outcome);
            } else if outcome == Outcome::Flipped {
                search.flipped = g.height_v;
            } else {
                search.held = g.height_v;
            }
        }
        for ((i, g), outcome) in narrowing.iter().zip(&glitches[open.len()..]).zip(of_narrowings) {
            let narrowing = &mut narrowings[*i];
            let outcome = match outcome {
                Ok(outcome) => *outcome,
                Err(e) => {
                    failed.push((narrowing.case.pin.clone(), format!("a check run failed ({purpose}): {e}")));
                    continue;
                }
            };
            narrowing.runs += 1;
            if outcome == Outcome::Flipped {
                narrowing.flipped = g.height_v;
            } else {
                narrowing.held = g.height_v;
            }
        }
    }
}

/// Bracket runs with their outcomes, the misses and measured points, and the pins whose runs
/// failed, each with the failure
#[derive(Debug, Clone, Default)]
pub struct BracketRuns {
    pub brackets: Vec<Bracket>,
    pub misses: Vec<Miss>,
    pub measured: Vec<Measured>,
    pub failed: Vec<(String, String)>,
}

/// Bracket runs of tables with their cases, then a fresh bisection at the width of every bracket
/// that fails and a bisection between the brackets of every interval point whose two brackets
/// pass. A pin with a run that failed gets neither, and its other pins go on.
pub fn run_brackets(tables: &[(&Table, &Case)], vdd: f64, glitcher: &mut dyn Glitcher) -> Result<BracketRuns> {
    let mut planned: Vec<(usize, Bracket)> = Vec::new();
    for (index, (table, _)) in tables.iter().enumerate() {
        planned.extend(brackets(table).into_iter().map(|b| (index, b)));
    }
    let glitches: Vec<Glitch> = planned.iter().map(|(i, b)| Glitch::new(tables[*i].1, b.width_ns, b.height_v)).collect();
    let found = outcomes(glitcher, &glitches, vdd, "brackets")?;
    let mut failed: Problems = Vec::new();
    for ((_, bracket), outcome) in planned.iter_mut().zip(found) {
        match outcome {
            Ok(outcome) => bracket.got = Some(outcome),
            Err(e) => failed.push((bracket.pin.clone(), format!("a check run failed (brackets): {e}"))),
        }
    }
    let live = |pin: &str| !failed.iter().any(|(p, _)| p == pin);

    // One search for each table and width with a failed bracket
    let mut searches: Vec<Search> = Vec::new();
    for (index, bracket) in planned.iter().filter(|(_, b)| !b.passes() && live(&b.pin)) {
        if searches.iter().any(|s| s.table == bracket.table && s.width_ns == bracket.width_ns) {
            continue;
        }
        let supply =
            planned.iter().find(|(i, b)| i == index && b.width_ns == bracket.width_ns && b.height_v == vdd).and_then(|(_, b)| b.got);
        searches.push(Search {
            case: tables[*index].1.clone(),
            table: bracket.table.clone(),
            width_ns: bracket.width_ns,
            model_v: bracket.model_v,
            held: 0.0,
            flipped: vdd,
            supply,
            runs: 0,
        });
    }

    // Narrow every interval point whose two brackets pass
    let mut narrowings: Vec<Narrowing> = Vec::new();
    for (index, below) in planned.iter().filter(|(_, b)| b.kind == Kind::Below && b.passes() && live(&b.pin)) {
        let above = planned.iter().find(|(i, b)| i == index && b.kind == Kind::Above && b.width_ns == below.width_ns);
        if let Some((_, above)) = above.filter(|(_, b)| b.passes()) {
            narrowings.push(Narrowing::new(tables[*index].1, below, above));
        }
    }
    bisect(glitcher, &mut searches, &mut narrowings, vdd, &mut failed)?;

    // Keep the figures of the pins whose runs all gave an outcome
    let live = |pin: &str| !failed.iter().any(|(p, _)| p == pin);
    let misses = searches
        .iter()
        .filter(|s| live(&s.case.pin))
        .map(|s| Miss {
            pin: s.case.pin.clone(),
            table: s.table.clone(),
            width_ns: s.width_ns,
            model_v: s.model_v,
            reference_v: s.reference(vdd),
            runs: s.runs,
            holds_at_supply: s.supply == Some(Outcome::Held),
        })
        .collect();
    let measured = narrowings.iter().filter(|n| live(&n.case.pin)).map(Narrowing::measured).collect();
    Ok(BracketRuns { brackets: planned.into_iter().map(|(_, b)| b).collect(), misses, measured, failed })
}

// Results

/// Verdict of one pin's immunity at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct PinCheck {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub brackets: Vec<Bracket>,
    pub misses: Vec<Miss>,
    /// Errors at the interval points whose brackets pass. They are figures for the report and do
    /// not enter the verdict.
    pub measured: Vec<Measured>,
    pub problems: Vec<String>,
}

impl PinCheck {
    fn new(cell: &str, corner: &str, pin: &str) -> PinCheck {
        PinCheck {
            cell: cell.into(),
            corner: corner.into(),
            pin: pin.into(),
            brackets: vec![],
            misses: vec![],
            measured: vec![],
            problems: vec![],
        }
    }

    pub fn passes(&self) -> bool {
        self.problems.is_empty() && self.brackets.iter().all(Bracket::passes)
    }

    /// The miss with the largest error for its tolerance
    pub fn worst(&self) -> Option<&Miss> {
        self.misses.iter().max_by(|a, b| a.share().total_cmp(&b.share()))
    }

    /// The measured point with the largest error for its tolerance, of either sign
    pub fn worst_measured(&self) -> Option<&Measured> {
        self.measured.iter().max_by(|a, b| a.share().abs().total_cmp(&b.share().abs()))
    }

    /// One line: the bracket runs that miss with the worst measured error, and the first problem
    /// with a count of the others
    pub fn reason(&self) -> String {
        let mut parts = Vec::new();
        let failed: Vec<&Bracket> = self.brackets.iter().filter(|b| !b.passes()).collect();
        if let Some(first) = failed.first() {
            let head = format!("{} of {} bracket runs miss", failed.len(), self.brackets.len());
            parts.push(match self.worst() {
                Some(worst) => format!("{head}, the worst: {}", worst.describe()),
                None => format!("{head}, the first: {}", first.describe()),
            });
        }
        match self.problems.as_slice() {
            [] => {}
            [one] => parts.push(one.clone()),
            [first, others @ ..] => parts.push(format!("{first} (and {} more problems)", others.len())),
        }
        parts.join("; ")
    }
}

/// Pins (cell, pin) of one corner whose immunity must be left out: every pin with a check that
/// does not pass, whichever of its held states missed
pub fn left_out_pins(checks: &[PinCheck], corner: &str) -> std::collections::BTreeSet<(String, String)> {
    checks.iter().filter(|k| k.corner == corner && !k.passes()).map(|k| (k.cell.clone(), k.pin.clone())).collect()
}

/// Pin verdicts of one cell at one corner, with the cost of every glitch run, the in-bracket
/// bisections included
#[derive(Debug, Clone)]
pub struct VerifiedImmunity {
    pub cell: String,
    pub corner: String,
    pub checks: Vec<PinCheck>,
    pub runs: usize,
    pub decks: usize,
    pub analysis_seconds: f64,
}

// Liberty groups

/// A timing group of an output pin
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub output: String,
    pub related_pin: String,
    /// Timing type with its condition, as "clear when !CLK"
    pub name: String,
}

/// One immunity table of a timing group
#[derive(Debug, Clone, PartialEq)]
pub struct LibertyTable {
    pub group: TimingGroup,
    pub held_high: bool,
    pub widths: Vec<f64>,
    pub heights: Vec<f64>,
}

impl LibertyTable {
    pub fn label(&self) -> String {
        format!("{} of {} in {} of {}", immunity::liberty_group(self.held_high), self.group.related_pin, self.group.name, self.group.output)
    }
}

/// Timing groups of a cell's outputs and the immunity tables they hold
#[derive(Debug, Clone, Default, PartialEq)]
pub struct LibertyImmunity {
    pub groups: Vec<TimingGroup>,
    pub tables: Vec<LibertyTable>,
}

fn group_name(timing_type: &str, when: &str) -> String {
    let when: String = when.chars().filter(|c| !c.is_whitespace()).collect();
    if when.is_empty() { timing_type.to_string() } else { format!("{timing_type} when {when}") }
}

/// Count the noise_immunity groups of one cell in the text, and refuse a group that repeats its
/// index or values. liberty-db keeps only the last of a repeated group or attribute, so repeats are
/// found in the text itself.
fn noise_groups_in_text(text: &str, source: &str, cell: &str) -> Result<usize> {
    let lines: Vec<&str> = text.lines().collect();
    let head = |line: &str, word: &str| -> bool {
        let line = line.trim_start();
        line.strip_prefix(word).is_some_and(|rest| rest.trim_start().starts_with('('))
    };
    let depth_change = |line: &str| line.matches('{').count() as i64 - line.matches('}').count() as i64;
    let Some(start) = lines.iter().position(|l| head(l, "cell") && l.contains(&format!("({cell})"))) else {
        fail!("{source}: no cell ({cell}) group in the text")
    };
    let mut depth = 0;
    let mut count = 0;
    let mut index = start;
    while index < lines.len() {
        let line = lines[index];
        if index > start && (head(line, "noise_immunity_low") || head(line, "noise_immunity_high")) {
            count += 1;
            let (mut inner, mut values, mut widths) = (depth_change(line), 0, 0);
            let mut end = index + 1;
            while inner > 0 && end < lines.len() {
                values += head(lines[end], "values") as usize;
                widths += head(lines[end], "index_1") as usize;
                inner += depth_change(lines[end]);
                end += 1;
            }
            if values > 1 || widths > 1 {
                fail!("{source}:{}: {} repeats its index_1 or values", index + 1, line.trim());
            }
        }
        depth += depth_change(line);
        if depth <= 0 && index > start && line.contains('}') {
            break;
        }
        index += 1;
    }
    Ok(count)
}

/// Immunity tables of every timing group of a cell's outputs, read with liberty-db. A table with
/// no index_1 or no values, other dimensions, attributes of its own, or another template fails.
pub fn read_liberty_immunity(text: &str, source: &str, description: &Description) -> Result<LibertyImmunity> {
    let library = Library::<DefaultCtx>::parse_lib(text, None).map_err(|e| Error(format!("{source}: {e}")))?;
    let cell = library.cell.get(description.name.as_str()).ok_or_else(|| Error(format!("{source}: no cell {}", description.name)))?;
    let mut found = LibertyImmunity::default();
    for output in &description.outputs {
        let pin = cell
            .pin
            .get(&PinId::from(output.as_str()))
            .ok_or_else(|| Error(format!("{source}: {} has no pin {output}", description.name)))?;
        for timing in pin.timing.iter() {
            let timing_type = timing.timing_type.map_or("combinational".to_string(), |t| t.to_string());
            let when = timing.when.as_ref().map_or(String::new(), |w| w.to_string());
            let group =
                TimingGroup { output: output.clone(), related_pin: timing.related_pin.to_string(), name: group_name(&timing_type, &when) };
            for (held_high, table) in [(false, &timing.noise_immunity_low), (true, &timing.noise_immunity_high)] {
                let Some(table) = table else { continue };
                let head =
                    format!("{source}: {} of {} in {} of {output}", immunity::liberty_group(held_high), group.related_pin, group.name);
                if table.name != NOISE_TEMPLATE {
                    fail!("{head} uses template {}, not {NOISE_TEMPLATE}", table.name);
                }
                if table.index_1.is_empty() {
                    fail!("{head} has no index_1");
                }
                if !table.index_2.is_empty() || !table.index_3.is_empty() || !table.index_4.is_empty() {
                    fail!("{head} has more than one index");
                }
                if table.values.inner.is_empty() {
                    fail!("{head} has no values");
                }
                if table.values.inner.len() != table.index_1.len() {
                    fail!("{head} has {} values for {} widths", table.values.inner.len(), table.index_1.len());
                }
                if let Some(other) = table.attributes.keys().next() {
                    fail!("{head} holds `{other}`, which is not a table attribute");
                }
                if let Some(w) = table.index_1.windows(2).find(|w| w[0].partial_cmp(&w[1]) != Some(std::cmp::Ordering::Less)) {
                    fail!("{head}: widths {} and {} ns are not ascending", w[0], w[1]);
                }
                found.tables.push(LibertyTable {
                    group: group.clone(),
                    held_high,
                    widths: table.index_1.clone(),
                    heights: table.values.inner.clone(),
                });
            }
            found.groups.push(group);
        }
    }
    let in_text = noise_groups_in_text(text, source, &description.name)?;
    if in_text != found.tables.len() {
        fail!(
            "{source}: cell {} holds {in_text} noise_immunity groups, of which {} were read; a timing group repeats one",
            description.name,
            found.tables.len()
        );
    }
    if !found.tables.is_empty() {
        let template = library
            .noise_lut_template
            .get(NOISE_TEMPLATE)
            .ok_or_else(|| Error(format!("{source}: no noise_lut_template ({NOISE_TEMPLATE})")))?;
        if template.variable_1 != Some(Variable::INPUT_NOISE_WIDTH) || template.variable_2.is_some() {
            fail!("{source}: noise_lut_template ({NOISE_TEMPLATE}) must have variable_1 input_noise_width and no other variable");
        }
    }
    Ok(found)
}

fn same_table(a: &LibertyTable, b: &LibertyTable) -> bool {
    a.widths.len() == b.widths.len()
        && a.widths.iter().zip(&b.widths).all(|(x, y)| immunity::width_text(*x) == immunity::width_text(*y))
        && a.heights.iter().zip(&b.heights).all(|(x, y)| (x - y).abs() <= LIBERTY_LIMIT_V)
}

/// Compare the Liberty tables of each pin with the envelope of its noise-table tables, and the
/// timing groups of a pin with each other. Gives (pin, problem) pairs.
pub fn compare_liberty(description: &Description, liberty: &LibertyImmunity, tables: &[&Table]) -> Problems {
    let mut problems = Vec::new();
    for table in liberty.tables.iter().filter(|t| t.group.output != description.observed) {
        problems.push((
            table.group.related_pin.clone(),
            format!("{} stands on {}, not on the observed output", table.label(), table.group.output),
        ));
    }
    for pin in &description.inputs {
        let ours: Vec<&LibertyTable> =
            liberty.tables.iter().filter(|t| &t.group.related_pin == pin && t.group.output == description.observed).collect();

        // A sample that ran only some of a pin's cases writes none of its Liberty immunity
        match description.immunity_complete(pin) {
            Ok(true) => {}
            Ok(false) => {
                for table in &ours {
                    problems.push((pin.clone(), format!("{} is written, but the sample ran only some cases of {pin}", table.label())));
                }
                continue;
            }
            Err(e) => {
                problems.push((pin.clone(), e.0));
                continue;
            }
        }
        let groups: Vec<&TimingGroup> =
            liberty.groups.iter().filter(|g| &g.related_pin == pin && g.output == description.observed).collect();
        let mut nothing_written = false;
        for held_high in [false, true] {
            let kind = immunity::liberty_group(held_high);
            let states: Vec<&Table> =
                tables.iter().copied().filter(|t| &t.pin == pin && t.held_high == held_high && !t.closed_state).collect();
            let written: Vec<&LibertyTable> = ours.iter().copied().filter(|t| t.held_high == held_high).collect();
            if states.is_empty() {
                for table in &written {
                    problems.push((pin.clone(), format!("{} has no noise-table states behind it", table.label())));
                }
                continue;
            }
            if written.is_empty() {
                if ours.is_empty() {
                    if !nothing_written {
                        problems.push((pin.clone(), "no immunity written in the Liberty file".into()));
                        nothing_written = true;
                    }
                } else {
                    problems.push((pin.clone(), format!("no {kind} written in the Liberty file for {} held states", states.len())));
                }
                continue;
            }

            // Every timing group of the pin holds the same table
            for group in &groups {
                if !written.iter().any(|t| &t.group == *group) {
                    problems.push((
                        pin.clone(),
                        format!("{kind} of {pin} is missing from {} of {}, which another group holds", group.name, group.output),
                    ));
                }
            }
            for table in &written[1..] {
                if !same_table(table, written[0]) {
                    problems.push((pin.clone(), format!("{} differs from {}", table.label(), written[0].label())));
                }
            }

            // Every described timing group of the pin is there
            for arc in description.arc.iter().filter(|a| &a.related_pin == pin && a.outputs.contains(&description.observed)) {
                for condition in arc.conditions() {
                    let name = group_name(&arc.timing_type, &condition);
                    if !groups.iter().any(|g| g.name == name) {
                        problems.push((
                            pin.clone(),
                            format!("timing group {name} of {} is missing, so {kind} of {pin} cannot be written", description.observed),
                        ));
                    }
                }
            }

            // Each table is the envelope over the pin's held states
            let envelope = match immunity::envelope(&states) {
                Ok(envelope) => envelope,
                Err(e) => {
                    problems.push((pin.clone(), format!("no envelope of {kind}: {e}")));
                    continue;
                }
            };
            for table in &written {
                let expected: Vec<String> = envelope.iter().map(|(w, _)| immunity::width_text(*w)).collect();
                let got: Vec<String> = table.widths.iter().map(|w| immunity::width_text(*w)).collect();
                if expected != got {
                    problems.push((
                        pin.clone(),
                        format!(
                            "{} has widths {} ns where the envelope of {} held states has {} ns",
                            table.label(),
                            got.join(", "),
                            states.len(),
                            expected.join(", ")
                        ),
                    ));
                    continue;
                }
                let off: Vec<(f64, f64, f64)> = envelope
                    .iter()
                    .zip(&table.heights)
                    .filter(|((_, e), h)| !near(**h, *e, LIBERTY_LIMIT_V))
                    .map(|((w, e), h)| (*w, *h, *e))
                    .collect();
                if let Some((w, h, e)) = off.first() {
                    let more = if off.len() > 1 { format!(" (and {} more widths)", off.len() - 1) } else { String::new() };
                    problems.push((
                        pin.clone(),
                        format!(
                            "{} at {} ns is {h:.6} V where the envelope of {} held states gives {e:.6} V{more}",
                            table.label(),
                            immunity::width_text(*w),
                            states.len()
                        ),
                    ));
                }
            }
        }
    }
    problems
}

// Checks of one cell and corner

/// What the files of one corner hold
#[derive(Debug, Clone)]
pub struct Written {
    pub liberty: LibertyImmunity,
    pub tables: Vec<Table>,
    pub manifest: Vec<ManifestRow>,
}

/// Read the Liberty file, the noise table and the manifest. Any file that is missing or cannot be
/// read is an error.
pub fn read_written(description: &Description, liberty_path: &Path, noise_path: &Path, manifest_path: &Path) -> Result<Written> {
    let text = at(liberty_path, std::fs::read_to_string(liberty_path))?;
    let liberty = read_liberty_immunity(&text, &liberty_path.display().to_string(), description)?;
    let noise = noise_table::read_file(noise_path)?;
    let manifest = noise_table::read_manifest_file(manifest_path)?;
    Ok(Written { liberty, tables: noise.tables, manifest })
}

/// Width of a Liberty index in the manifest of some held state of the pin and direction
fn in_manifest(manifest: &[ManifestRow], cell: &str, corner: &str, pin: &str, direction: &str, width_ns: f64) -> bool {
    let text = immunity::width_text(width_ns);
    manifest.iter().any(|r| {
        r.cell == cell && r.corner == corner && r.pin == pin && r.direction == direction && immunity::width_text(r.width_ns) == text
    })
}

/// Case of each table, or None where the table cannot be checked, with the problems found
fn match_cases(description: &Description, corner: &Corner, tables: &[&Table]) -> Result<(Vec<Option<Case>>, Problems)> {
    let mut problems = Vec::new();
    let mut matched: Vec<Option<Case>> = vec![None; tables.len()];
    for pin in &description.inputs {
        let ours: Vec<usize> = (0..tables.len()).filter(|i| &tables[*i].pin == pin).collect();
        let cases = description.immunity_cases(pin)?;
        if ours.is_empty() && !cases.is_empty() {
            problems.push((pin.clone(), "no immunity tables in the noise table".into()));
            continue;
        }
        let key = |state: &str, levels: &str, direction: &str| format!("{state} {levels} {direction}");
        let mut count: BTreeMap<String, usize> = BTreeMap::new();
        for i in &ours {
            let table = tables[*i];
            let table_key = key(&table.state, &table.levels, table.direction());
            *count.entry(table_key.clone()).or_default() += 1;
            let Some(case) = cases.iter().find(|c| key(&c.state, &c.levels_text(), immunity::direction_name(c.held())) == table_key) else {
                problems.push((pin.clone(), format!("table {} matches no case of the pin", table.label())));
                continue;
            };
            let mut wrong = Vec::new();
            if let Err(e) = table.check() {
                wrong.push(e.0);
            }
            if table.stored != case.stored {
                wrong.push(format!(
                    "table {} stores {} where the held state stores {}",
                    table.label(),
                    table.stored as u8,
                    case.stored as u8
                ));
            }
            if table.closed_state != description.is_data(pin) {
                wrong.push(format!(
                    "table {} is {}marked closed-state, but {pin} is {}a data pin",
                    table.label(),
                    if table.closed_state { "" } else { "not " },
                    if description.is_data(pin) { "" } else { "not " }
                ));
            }
            if (table.vdd - corner.vdd).abs() > 1e-9 {
                wrong.push(format!("table {} is on a {} V supply, not the corner's {} V", table.label(), table.vdd, corner.vdd));
            }
            if wrong.is_empty() {
                matched[*i] = Some(case.clone());
            }
            problems.extend(wrong.into_iter().map(|w| (pin.clone(), w)));
        }
        for case in &cases {
            let direction = immunity::direction_name(case.held());
            match count.get(&key(&case.state, &case.levels_text(), direction)).copied().unwrap_or(0) {
                1 => {}
                0 => problems.push((pin.clone(), format!("case {} glitch {direction} has no table in the noise table", case.label()))),
                n => problems.push((pin.clone(), format!("case {} glitch {direction} has {n} tables in the noise table", case.label()))),
            }
        }
    }
    Ok((matched, problems))
}

/// Add problems to their pins' checks. A problem of a pin that the cell does not have, such as
/// the related pin of a stray Liberty group, goes to every pin.
fn add(problems: Problems, checks: &mut BTreeMap<String, PinCheck>) {
    for (pin, problem) in problems {
        match checks.get_mut(&pin) {
            Some(check) => check.problems.push(problem),
            None => checks.values_mut().for_each(|c| c.problems.push(format!("{pin}: {problem}"))),
        }
    }
}

fn in_order(description: &Description, mut checks: BTreeMap<String, PinCheck>) -> Vec<PinCheck> {
    description.inputs.iter().filter_map(|p| checks.remove(p)).collect()
}

/// Check the written immunity of one cell at one corner: widths against the manifest before any
/// run, Liberty against the noise table, completeness, then the bracket runs of every table, a
/// fresh bisection wherever a bracket fails and a measured error wherever both brackets pass. A
/// run that fails is a problem of its own pin.
pub fn check(description: &Description, corner: &Corner, written: &Written, glitcher: &mut dyn Glitcher) -> Result<Vec<PinCheck>> {
    let mut checks: BTreeMap<String, PinCheck> =
        description.inputs.iter().map(|p| (p.clone(), PinCheck::new(&description.name, &corner.name, p))).collect();
    let tables: Vec<&Table> = written.tables.iter().filter(|t| t.cell == description.name && t.corner == corner.name).collect();
    if let Some(stray) = tables.iter().find(|t| !checks.contains_key(&t.pin)) {
        fail!("immunity table {} names a pin that {} does not have", stray.label(), description.name);
    }

    // Widths against the manifest, before any run
    let mut width_problems = Vec::new();
    for table in &tables {
        if let Err(e) = immunity::check_widths(table, &written.manifest) {
            width_problems.push((table.pin.clone(), e.0));
        }
    }
    for table in &written.liberty.tables {
        let direction = immunity::direction_name(table.held_high);
        let unknown: Vec<String> = table
            .widths
            .iter()
            .filter(|w| !in_manifest(&written.manifest, &description.name, &corner.name, &table.group.related_pin, direction, **w))
            .map(|w| format!("{} ns", immunity::width_text(*w)))
            .collect();
        if !unknown.is_empty() {
            width_problems.push((
                table.group.related_pin.clone(),
                format!(
                    "Liberty {} at {}: width {} is in no search's manifest, so no search used it",
                    table.label(),
                    corner.name,
                    unknown.join(", ")
                ),
            ));
        }
    }
    let widths_pass = width_problems.is_empty();
    add(width_problems, &mut checks);

    // Liberty against the noise table, and one table for every case
    add(compare_liberty(description, &written.liberty, &tables), &mut checks);
    let (cases, problems) = match_cases(description, corner, &tables)?;
    add(problems, &mut checks);
    if !widths_pass {
        return Ok(in_order(description, checks));
    }

    // Bracket runs of every table that has its case
    let checked: Vec<(&Table, &Case)> =
        tables.iter().zip(&cases).filter_map(|(table, case)| case.as_ref().map(|case| (*table, case))).collect();
    let runs = run_brackets(&checked, corner.vdd, glitcher)?;
    for bracket in runs.brackets {
        checks.get_mut(&bracket.pin).expect("input pin").brackets.push(bracket);
    }
    for miss in runs.misses {
        checks.get_mut(&miss.pin).expect("input pin").misses.push(miss);
    }
    for point in runs.measured {
        checks.get_mut(&point.pin).expect("input pin").measured.push(point);
    }
    add(runs.failed, &mut checks);
    Ok(in_order(description, checks))
}

/// Verify the written immunity of one cell at one corner.
#[allow(clippy::too_many_arguments)]
pub fn verify(
    description: &Description,
    subckt: &Subckt,
    kit_netlist: &Path,
    corner: &Corner,
    runner: &Runner,
    liberty_path: &Path,
    noise_path: &Path,
    manifest_path: &Path,
) -> Result<VerifiedImmunity> {
    let written = read_written(description, liberty_path, noise_path, manifest_path)?;
    let mut simulator = Simulator::new(description, subckt, kit_netlist, corner, runner)?;
    let checks = check(description, corner, &written, &mut simulator)?;
    Ok(VerifiedImmunity {
        cell: description.name.clone(),
        corner: corner.name.clone(),
        checks,
        runs: simulator.runs,
        decks: simulator.decks,
        analysis_seconds: simulator.analysis_seconds,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::immunity::{Flag, Point, Use};

    const VDD: f64 = 1.2;

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    fn ports() -> Vec<String> {
        crate::kit::dfrbp_ports_for_tests().ports
    }

    fn nominal() -> Corner {
        Corner { name: "nominal".into(), section: "mos_tt".into(), supply_ratio: 1.0, vdd: VDD, temperature: 25.0, extrapolated: false }
    }

    fn case_of(pin: &str, state: &str, held_high: bool) -> Case {
        dfrbp().cases(pin).unwrap().into_iter().find(|c| c.state == state && c.held() == held_high).unwrap()
    }

    fn point(width_ns: f64, height_v: f64, flag: Flag) -> Point {
        Point { width_ns, height_v, flag, runs: 1, run: "r".into() }
    }

    /// Table of a case: below the knee, the knee and measured points at the given widths and
    /// heights, or no flip up to the supply at the search widths
    fn table_of(case: &Case, points: Option<(&[f64], &[f64])>) -> Table {
        let points = match points {
            Some((widths, heights)) => widths
                .iter()
                .zip(heights)
                .enumerate()
                .map(|(i, (w, h))| point(*w, *h, [Flag::BelowKnee, Flag::Knee].get(i).copied().unwrap_or(Flag::Measured)))
                .collect(),
            None => immunity::WIDTHS_NS.iter().map(|w| point(*w, VDD, Flag::NoFlip)).collect(),
        };
        Table {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: case.pin.clone(),
            state: case.state.clone(),
            levels: case.levels_text(),
            held_high: case.held(),
            stored: case.stored,
            observed: "Q".into(),
            closed_state: dfrbp().is_data(&case.pin),
            vdd: VDD,
            points,
        }
    }

    const WIDTHS: [f64; 7] = [0.03, 0.06, 0.12, 0.25, 0.5, 1.0, 2.0];

    /// Heights of the cases that flip
    fn flipping(pin: &str, state: &str) -> Option<[f64; 7]> {
        Some(match (pin, state) {
            ("CLK", "clk0_q0") => [1.2, 1.1, 0.95, 0.8, 0.7, 0.62, 0.58],
            ("CLK", "clk0_q1") => [1.2, 1.12, 0.9, 0.82, 0.71, 0.6, 0.59],
            ("CLK", "clk1_q0") => [1.2, 1.05, 0.92, 0.85, 0.75, 0.66, 0.61],
            ("CLK", "clk1_q1") => [1.2, 1.08, 0.93, 0.84, 0.74, 0.65, 0.6],
            ("RESET_B", "clk0_q1") => [1.2, 1.0, 0.85, 0.75, 0.66, 0.6, 0.57],
            ("RESET_B", "clk1_q1") => [1.2, 1.1, 0.95, 0.8, 0.7, 0.64, 0.6],
            _ => return None,
        })
    }

    /// A table for every case of sg13g2_dfrbp_1
    fn all_tables() -> Vec<Table> {
        let d = dfrbp();
        let mut tables = Vec::new();
        for pin in &d.inputs {
            for case in d.cases(pin).unwrap() {
                let heights = flipping(pin, &case.state);
                tables.push(table_of(&case, heights.as_ref().map(|h| (&WIDTHS[..], &h[..]))));
            }
        }
        tables
    }

    fn manifest_of(tables: &[Table]) -> Vec<ManifestRow> {
        let mut rows = Vec::new();
        for t in tables {
            for p in &t.points {
                rows.push(ManifestRow {
                    cell: t.cell.clone(),
                    corner: t.corner.clone(),
                    pin: t.pin.clone(),
                    state: t.state.clone(),
                    levels: t.levels.clone(),
                    direction: t.direction().into(),
                    width_ns: p.width_ns,
                    used: if p.flag.up_to_supply() { Use::Inferred } else { Use::Bisection },
                });
            }
        }
        rows
    }

    /// True immunity of each table's case: no flip up to the supply below the knee or in a case
    /// that never flips, the model height elsewhere
    fn model_truth(tables: &[Table]) -> impl Fn(&Glitch) -> f64 + 'static {
        let tables = tables.to_vec();
        move |g: &Glitch| {
            let t = tables
                .iter()
                .find(|t| t.pin == g.case.pin && t.state == g.case.state && t.levels == g.case.levels_text())
                .expect("a table for every glitch");
            match t.knee() {
                Some(knee) if g.width_ns >= knee.width_ns => t.height_at(g.width_ns),
                _ => f64::INFINITY,
            }
        }
    }

    fn netlist() -> (String, String) {
        ("sg13g2_stdcell.spice".into(), "* kit netlist\n".into())
    }

    /// Answer of one glitch in place of its run, or None to judge it against the truth
    type Answer = Box<dyn Fn(&Glitch) -> Option<Result<f64>>>;

    /// Glitches judged against a true immunity, in the check decks that ngspice would run
    struct Fake {
        truth: Box<dyn Fn(&Glitch) -> f64>,
        unresolved: Box<dyn Fn(&Glitch) -> bool>,
        /// Batches whose purpose begins with this text, and their answer
        broken: Option<(&'static str, Answer)>,
        decks: usize,
        runs: usize,
        batches: Vec<String>,
    }

    impl Fake {
        fn new(truth: impl Fn(&Glitch) -> f64 + 'static) -> Fake {
            Fake { truth: Box::new(truth), unresolved: Box::new(|_| false), broken: None, decks: 0, runs: 0, batches: vec![] }
        }

        fn answer(&self, g: &Glitch, purpose: &str) -> Result<f64> {
            if let Some((start, answer)) = &self.broken
                && purpose.starts_with(start)
                && let Some(result) = answer(g)
            {
                return result;
            }
            if (self.unresolved)(g) {
                return Ok(0.5 * VDD);
            }
            let flips = g.height_v > (self.truth)(g);
            Ok(if flips != g.case.stored { VDD } else { 0.0 })
        }
    }

    impl Glitcher for Fake {
        fn run(&mut self, glitches: &[Glitch], purpose: &str) -> Result<Vec<Result<f64>>> {
            let batch = check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), glitches, &flat, purpose)?;
            self.decks += batch.loops.len();
            self.runs += batch.runs();
            self.batches.push(purpose.to_string());
            let results: Vec<Vec<Result<f64>>> =
                batch.loops.iter().map(|l| l.members.iter().map(|m| self.answer(&glitches[*m], purpose)).collect()).collect();
            Ok(spread(&batch.places, &results))
        }
    }

    /// Bracket runs of one table, none of which may fail
    fn bracket_runs(table: &Table, case: &Case, fake: &mut Fake) -> (Vec<Bracket>, Vec<Miss>, Vec<Measured>) {
        let runs = run_brackets(&[(table, case)], VDD, fake).unwrap();
        assert!(runs.failed.is_empty(), "{:?}", runs.failed);
        (runs.brackets, runs.misses, runs.measured)
    }

    /// Truth that differs from another at one width
    fn bumped(base: impl Fn(&Glitch) -> f64 + 'static, width_ns: f64, to: impl Fn(f64) -> f64 + 'static) -> impl Fn(&Glitch) -> f64 {
        move |g: &Glitch| if (g.width_ns - width_ns).abs() < 1e-12 { to(base(g)) } else { base(g) }
    }

    #[test]
    fn a_pin_with_one_missed_table_is_left_out_whole() {
        eprintln!("immunity check: one miss in one held state of RESET_B leaves the pin out at its corner only");
        let mut reset = PinCheck::new("sg13g2_dfrbp_1", "nominal", "RESET_B");
        reset.misses.push(Miss {
            pin: "RESET_B".into(),
            table: "RESET_B clk0_q1 CLK=0 D=0 RESET_B=1 glitch down".into(),
            width_ns: 0.1533,
            model_v: 0.6872,
            reference_v: 0.9012,
            runs: 14,
            holds_at_supply: false,
        });
        reset.brackets.push(Bracket {
            pin: "RESET_B".into(),
            table: "RESET_B clk0_q1 CLK=0 D=0 RESET_B=1 glitch down".into(),
            kind: Kind::Above,
            width_ns: 0.1533,
            height_v: 0.7216,
            model_v: 0.6872,
            expected: Outcome::Flipped,
            got: Some(Outcome::Held),
        });
        assert!(!reset.passes());
        let clock = PinCheck::new("sg13g2_dfrbp_1", "nominal", "CLK");
        let elsewhere = PinCheck { corner: "fast".into(), ..reset.clone() };
        let checks = vec![clock, reset, elsewhere];
        let nominal = left_out_pins(&checks, "nominal");
        assert_eq!(nominal.into_iter().collect::<Vec<_>>(), [("sg13g2_dfrbp_1".to_string(), "RESET_B".to_string())]);
        assert_eq!(left_out_pins(&checks, "fast").len(), 1);
        assert!(left_out_pins(&checks, "slow").is_empty());
    }

    #[test]
    fn check_widths_one_third_across_in_log_width() {
        eprintln!("immunity verify: check widths of the first, a middle and the last interval, off the search grid");
        let case = case_of("CLK", "clk0_q0", false);
        let table =
            table_of(&case, Some((&[0.03, 0.0412, 0.06, 0.12, 0.25, 0.5, 1.0, 2.0], &[1.2, 1.1, 0.95, 0.8, 0.7, 0.66, 0.62, 0.58])));
        let found = brackets(&table);
        let at = |w: f64| found.iter().filter(|b| (b.width_ns - w).abs() < 1e-6).collect::<Vec<_>>();

        // Flagged first interval, 0.03 * (0.0412 / 0.03)^(1/3)
        let first = at(0.0333462);
        assert_eq!(first.len(), 1, "{found:#?}");
        assert_eq!((first[0].kind, first[0].height_v, first[0].expected), (Kind::Flagged, VDD, Outcome::Held));

        // First measured interval, 0.0412 * (0.06 / 0.0412)^(1/3): model 1.0561 V, tolerance 52.8 mV
        let knee_side = at(0.0466998);
        assert_eq!(knee_side.len(), 2);
        assert!((knee_side[0].height_v - 1.0033125).abs() < 1e-6 && knee_side[0].kind == Kind::Below);
        assert!((knee_side[1].height_v - 1.1089244).abs() < 1e-6 && knee_side[1].kind == Kind::Above);

        // A middle interval, 0.25 * 2^(1/3), and the last, 2^(1/3): model 0.6096 V, tolerance 30.5 mV
        assert_eq!(at(0.3149803).len(), 2);
        let last = at(1.2599210);
        assert_eq!(last.len(), 2);
        assert!((last[0].height_v - 0.5791230).abs() < 1e-6, "{last:?}");
        assert!((last[1].height_v - 0.6400833).abs() < 1e-6, "{last:?}");
        assert!((last[0].model_v - 0.6096032).abs() < 1e-6);

        // The knee at 1.05 times and 1/1.05 of 0.0412 ns
        assert_eq!(at(0.04326)[0].kind, Kind::PastKnee);
        assert_eq!(at(0.0392381)[0].kind, Kind::ShortOfKnee);
        assert_eq!(found.len(), 1 + 2 * 6 + 2);
        assert!((check_width(0.03, 0.0412) - 0.0333462).abs() < 1e-7);
    }

    #[test]
    fn every_bracket_passes_against_the_model() {
        eprintln!("immunity verify: a CLK table whose every bracket run gives the expected result");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &flipping("CLK", "clk0_q0").unwrap())));
        let mut fake = Fake::new(model_truth(std::slice::from_ref(&table)));
        let (found, misses, measured) = bracket_runs(&table, &case, &mut fake);
        assert_eq!(found.len(), 1 + 2 * 5 + 2);
        assert!(found.iter().all(Bracket::passes), "{found:#?}");
        assert!(misses.is_empty());

        // Measure five points in five rounds each, every error within half the final interval
        assert_eq!(measured.len(), 5);
        for m in &measured {
            eprintln!("immunity verify: {}", m.describe());
            assert_eq!(m.runs, 5);
            assert!(m.flipped_v - m.held_v <= immunity::tolerance(m.model_v) / 16.0 + 1e-12, "{m:?}");
            assert!(m.error().abs() <= immunity::tolerance(m.model_v) / 32.0 + 1e-12, "{m:?}");
        }
        assert_eq!(
            fake.batches,
            ["brackets", "bisection round 1", "bisection round 2", "bisection round 3", "bisection round 4", "bisection round 5"]
        );
        assert_eq!(fake.runs, found.len() + 5 * 5);
        eprintln!("immunity verify: {} runs in {} decks", fake.runs, fake.decks);
    }

    fn pin_check(found: Vec<Bracket>, misses: Vec<Miss>) -> PinCheck {
        PinCheck { brackets: found, misses, ..PinCheck::new("sg13g2_dfrbp_1", "nominal", "CLK") }
    }

    #[test]
    fn upper_run_that_holds_is_a_miss_with_its_error() {
        eprintln!("immunity verify: the run at the model plus the tolerance holds, and a new bisection finds the height");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &flipping("CLK", "clk0_q0").unwrap())));
        let width = check_width(0.25, 0.5);
        let model = table.height_at(width);
        let truth = model + 2.0 * immunity::tolerance(model);
        let mut fake = Fake::new(bumped(model_truth(std::slice::from_ref(&table)), width, move |_| truth));
        let (found, misses, measured) = bracket_runs(&table, &case, &mut fake);

        let failed: Vec<&Bracket> = found.iter().filter(|b| !b.passes()).collect();
        assert_eq!(failed.len(), 1);
        assert_eq!((failed[0].kind, failed[0].got), (Kind::Above, Some(Outcome::Held)));
        let [miss] = misses.as_slice() else { panic!("{misses:?}") };
        eprintln!("immunity verify: {}", miss.describe());
        assert!(miss.reference_v <= truth && truth - miss.reference_v <= immunity::RESOLUTION_V, "{miss:?}");
        assert!((miss.error() + 2.0 * immunity::tolerance(model)).abs() <= immunity::RESOLUTION_V);
        assert!(miss.runs <= immunity::MAX_ROUNDS && miss.runs >= 10, "{}", miss.runs);
        assert_eq!(fake.batches[1], "bisection round 1");

        // Run the miss beside the four narrowings, with no narrowing at its own width
        assert_eq!(measured.len(), 4);
        assert!(measured.iter().all(|m| m.width_ns != width), "{measured:?}");
        assert_eq!(fake.batches.len(), 1 + miss.runs);
        assert_eq!(fake.runs, found.len() + miss.runs + 4 * 5);

        let check = pin_check(found, misses);
        assert!(!check.passes());
        assert!(check.reason().starts_with("1 of 13 bracket runs miss, the worst: CLK clk0_q0"), "{}", check.reason());
        assert!(check.reason().contains("% of its"), "{}", check.reason());
    }

    #[test]
    fn lower_run_that_flips_is_a_miss_with_its_error() {
        eprintln!("immunity verify: the run at the model less the tolerance flips, in the last interval");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &flipping("CLK", "clk0_q0").unwrap())));
        let width = check_width(1.0, 2.0);
        let model = table.height_at(width);
        let truth = model - 2.0 * immunity::tolerance(model);
        let mut fake = Fake::new(bumped(model_truth(std::slice::from_ref(&table)), width, move |_| truth));
        let (found, misses, measured) = bracket_runs(&table, &case, &mut fake);
        let failed: Vec<&Bracket> = found.iter().filter(|b| !b.passes()).collect();
        assert_eq!(failed.len(), 1);
        assert_eq!((failed[0].kind, failed[0].got), (Kind::Below, Some(Outcome::Flipped)));
        let [miss] = misses.as_slice() else { panic!("{misses:?}") };
        eprintln!("immunity verify: {}", miss.describe());
        assert!((miss.error() - 2.0 * immunity::tolerance(model)).abs() <= immunity::RESOLUTION_V);
        assert_eq!(measured.len(), 4);
        assert!(measured.iter().all(|m| m.width_ns != width), "{measured:?}");
    }

    #[test]
    fn flagged_interval_that_flips_at_the_supply() {
        eprintln!("immunity verify: a full-height run below the knee flips; the supply run counts for the bisection");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &flipping("CLK", "clk0_q0").unwrap())));
        let width = check_width(0.03, 0.06);
        let mut fake = Fake::new(bumped(model_truth(std::slice::from_ref(&table)), width, |_| 0.9));
        let (found, misses, measured) = bracket_runs(&table, &case, &mut fake);
        let failed: Vec<&Bracket> = found.iter().filter(|b| !b.passes()).collect();
        assert_eq!(failed.len(), 1);
        assert_eq!((failed[0].kind, failed[0].got), (Kind::Flagged, Some(Outcome::Flipped)));
        let [miss] = misses.as_slice() else { panic!("{misses:?}") };
        eprintln!("immunity verify: {}", miss.describe());
        assert_eq!(miss.model_v, VDD);
        assert!((miss.error() - 0.3).abs() <= immunity::RESOLUTION_V, "{miss:?}");

        // No second run at the supply: every bisection run is a midpoint. The flagged interval
        // has no narrowing, and the five others run in the miss's rounds.
        assert_eq!(measured.len(), 5);
        assert!(measured.iter().all(|m| m.width_ns != width), "{measured:?}");
        assert_eq!(fake.runs, found.len() + miss.runs + 5 * 5);
        assert!(miss.runs < immunity::MAX_ROUNDS);
    }

    #[test]
    fn knee_that_flips_short_of_its_width() {
        eprintln!("immunity verify: a full-height run at the knee width over 1.05 flips");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &flipping("CLK", "clk0_q0").unwrap())));
        let width = 0.06 / KNEE_FACTOR;
        let mut fake = Fake::new(bumped(model_truth(std::slice::from_ref(&table)), width, |_| 1.0));
        let (found, misses, measured) = bracket_runs(&table, &case, &mut fake);
        let failed: Vec<&Bracket> = found.iter().filter(|b| !b.passes()).collect();
        assert_eq!(failed.len(), 1);
        assert_eq!((failed[0].kind, failed[0].got), (Kind::ShortOfKnee, Some(Outcome::Flipped)));
        assert_eq!(measured.len(), 5);
        let [miss] = misses.as_slice() else { panic!("{misses:?}") };
        eprintln!("immunity verify: {}", miss.describe());
        assert!((miss.error() - 0.2).abs() <= immunity::RESOLUTION_V, "{miss:?}");
        assert!(!pin_check(found, misses).passes());
    }

    #[test]
    fn knee_that_holds_past_its_width_is_named_as_such() {
        eprintln!("immunity verify: nothing flips at 1.05 times the knee, and the miss says so rather than giving an error of 0 mV");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &flipping("CLK", "clk0_q0").unwrap())));
        let width = 0.06 * KNEE_FACTOR;
        let mut fake = Fake::new(bumped(model_truth(std::slice::from_ref(&table)), width, |_| f64::INFINITY));
        let (found, misses, measured) = bracket_runs(&table, &case, &mut fake);
        let failed: Vec<&Bracket> = found.iter().filter(|b| !b.passes()).collect();
        assert_eq!((failed.len(), failed[0].kind), (1, Kind::PastKnee));
        assert_eq!(measured.len(), 5);
        let [miss] = misses.as_slice() else { panic!("{misses:?}") };
        eprintln!("immunity verify: {}", miss.describe());
        assert!(miss.holds_at_supply);
        assert!(miss.describe().contains("holds a glitch up to the supply, where the table's knee says"), "{}", miss.describe());
        assert!(!pin_check(found, misses).passes());
    }

    #[test]
    fn unresolved_end_runs_once_more_with_a_longer_settle() {
        eprintln!("immunity verify: an end between the rails is run again with four times the settle time, and a second fails that glitch");
        let case = case_of("RESET_B", "clk0_q1", true);
        let glitches = vec![Glitch::new(&case, 0.12, 1.1), Glitch::new(&case, 0.5, 0.3)];
        let mut fake = Fake::new(|_| 1.0);
        fake.unresolved = Box::new(|g| g.width_ns == 0.12 && g.settle_ns < 5.0);
        let found = outcomes(&mut fake, &glitches, VDD, "brackets").unwrap();
        assert_eq!(found, [Ok(Outcome::Flipped), Ok(Outcome::Held)]);
        assert_eq!(fake.batches, ["brackets", "brackets retry"]);
        assert_eq!(fake.runs, 3);

        let mut stuck = Fake::new(|_| 1.0);
        stuck.unresolved = Box::new(|g| g.width_ns == 0.12);
        let found = outcomes(&mut stuck, &glitches, VDD, "brackets").unwrap();
        let err = found[0].clone().unwrap_err();
        eprintln!("immunity verify: {err}");
        assert!(err.0.contains("after 2.2400 ns and again after 8.9600 ns"), "{err}");
        assert_eq!(found[1], Ok(Outcome::Held));
    }

    fn bracket_at(kind: Kind, height_v: f64, model_v: f64) -> Bracket {
        let expected = if kind == Kind::Above { Outcome::Flipped } else { Outcome::Held };
        Bracket {
            pin: "CLK".into(),
            table: "CLK clk0_q0 CLK=0 D=1 RESET_B=1 glitch up".into(),
            kind,
            width_ns: 0.5,
            height_v,
            model_v,
            expected,
            got: Some(expected),
        }
    }

    /// Narrowing at 0.5 ns from a held height over an interval of the given width
    fn narrowing_over(held_v: f64, interval_v: f64, model_v: f64) -> Narrowing {
        let case = case_of("CLK", "clk0_q0", false);
        Narrowing::new(&case, &bracket_at(Kind::Below, held_v, model_v), &bracket_at(Kind::Above, held_v + interval_v, model_v))
    }

    #[test]
    fn narrowing_ends_at_a_sixteenth_of_the_tolerance() {
        eprintln!("immunity verify: an interval just above a sixteenth of the tolerance takes one more round, just below it none");
        let end = immunity::tolerance(0.6) / 16.0;
        for (interval, rounds) in [(end * (1.0 + 1e-6), 1), (end * (1.0 - 1e-6), 0)] {
            let mut fake = Fake::new(|_| 0.6 + 0.5e-3);
            let mut narrowings = [narrowing_over(0.6, interval, 0.6)];
            bisect(&mut fake, &mut [], &mut narrowings, VDD, &mut Vec::new()).unwrap();
            let measured = narrowings[0].measured();
            eprintln!("immunity verify: {:.6} mV takes {rounds} rounds: {}", interval * 1e3, measured.describe());
            assert_eq!((measured.runs, fake.runs, fake.batches.len()), (rounds, rounds, rounds));
            assert!(measured.held_v <= 0.6005 && 0.6005 < measured.flipped_v, "{measured:?}");
        }

        // Start at twice the tolerance, which takes five rounds
        let tolerance = immunity::tolerance(0.6);
        let mut fake = Fake::new(|_| 0.6123);
        let mut narrowings = [narrowing_over(0.6 - tolerance, 2.0 * tolerance, 0.6)];
        bisect(&mut fake, &mut [], &mut narrowings, VDD, &mut Vec::new()).unwrap();
        assert_eq!(narrowings[0].runs, 5);
    }

    #[test]
    fn narrowing_open_after_max_rounds_fails() {
        eprintln!("immunity verify: an in-bracket bisection that needs one round more than MAX_ROUNDS fails, naming its table and width");
        let exact = 0.2 / 2f64.powi(immunity::MAX_ROUNDS as i32);
        let mut within = narrowing_over(0.5, 0.2, 0.6);
        within.limit_v = exact * (1.0 + 1e-6);
        let mut fake = Fake::new(|_| 0.6123);
        bisect(&mut fake, &mut [], std::slice::from_mut(&mut within), VDD, &mut Vec::new()).unwrap();
        assert_eq!(within.runs, immunity::MAX_ROUNDS);

        let mut past = narrowing_over(0.5, 0.2, 0.6);
        past.limit_v = exact * (1.0 - 1e-6);
        let mut fake = Fake::new(|_| 0.6123);
        let err = bisect(&mut fake, &mut [], std::slice::from_mut(&mut past), VDD, &mut Vec::new()).unwrap_err();
        eprintln!("immunity verify: {err}");
        assert_eq!(fake.runs, immunity::MAX_ROUNDS);
        assert!(err.0.starts_with("CLK clk0_q0 CLK=0 D=1 RESET_B=1 glitch up at 0.5000 ns: the in-bracket bisection is still"), "{err}");
        assert!(err.0.contains("after 12 rounds"), "{err}");
    }

    #[test]
    fn measured_error_against_a_hand_calculation() {
        eprintln!("immunity verify: true heights of 612.3 and 587.7 mV at a model of 600.0 mV give errors of -12.3 and +12.3 mV");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &[1.2, 1.1, 0.95, 0.8, 0.7, 0.6, 0.6])));
        let width = check_width(1.0, 2.0);
        assert!((table.height_at(width) - 0.6).abs() < 1e-12);

        // Bracket at 570 and 630 mV. The midpoints 600, 615, 607.5, 611.25 and 613.125 mV leave
        // 611.25 to 613.125 mV, and their mirror image leaves 586.875 to 588.75 mV.
        for (truth, reference, error) in [(0.6123, 0.6121875, -0.0123), (0.5877, 0.5878125, 0.0123)] {
            let mut fake = Fake::new(bumped(model_truth(std::slice::from_ref(&table)), width, move |_| truth));
            let (found, misses, measured) = bracket_runs(&table, &case, &mut fake);
            assert!(found.iter().all(Bracket::passes) && misses.is_empty(), "{found:#?}");
            let m = measured.iter().find(|m| m.width_ns == width).unwrap();
            eprintln!("immunity verify: {}", m.describe());
            assert_eq!((m.model_v, m.runs), (0.6, 5));
            assert!(m.held_v <= truth && truth < m.flipped_v, "{m:?}");
            assert!((m.reference_v - reference).abs() < 1e-9, "{m:?}");
            assert!((m.error() - error).abs() <= 0.030 / 32.0, "{m:?}");
            assert_eq!(m.error().signum(), error.signum());
            assert!((m.share() - m.error() / immunity::tolerance(m.reference_v)).abs() < 1e-12);
            assert_eq!(m.share().signum(), error.signum());
        }
    }

    fn measured_with(error_v: f64) -> Measured {
        Measured {
            pin: "CLK".into(),
            table: "CLK clk0_q0 CLK=0 D=1 RESET_B=1 glitch up".into(),
            width_ns: 0.63,
            model_v: 0.6 + error_v,
            reference_v: 0.6,
            held_v: 0.599,
            flipped_v: 0.601,
            runs: 5,
        }
    }

    #[test]
    fn worst_measured_takes_the_largest_share_of_either_sign() {
        eprintln!("immunity verify: the worst measured point of +5 and -10 mV is -10 mV, of +10 and -5 mV +10 mV, in either order");
        assert!(pin_check(vec![], vec![]).worst_measured().is_none());
        for (first, second, worst) in [(0.005, -0.010, -0.010), (-0.010, 0.005, -0.010), (0.010, -0.005, 0.010), (-0.005, 0.010, 0.010)] {
            let mut check = pin_check(vec![], vec![]);
            check.measured = vec![measured_with(first), measured_with(second)];
            let found = check.worst_measured().unwrap();
            assert!((found.error() - worst).abs() < 1e-12, "{first} and {second} give {}", found.error());
        }

        // Leave the verdict to the brackets when a measured error passes the tolerance
        let mut check = pin_check(vec![bracket_at(Kind::Below, 0.57, 0.6), bracket_at(Kind::Above, 0.63, 0.6)], vec![]);
        check.measured = vec![measured_with(0.05)];
        assert!(check.worst_measured().unwrap().share() > 1.0);
        assert!(check.passes());
    }

    /// Output of one run as the loop parser reads it
    fn run_output(text: &str) -> Result<SpiceOutput> {
        let required: Vec<String> = [SUPPLY, LEVEL_START, LEVEL_END].iter().map(|s| s.to_string()).collect();
        let expect = crate::spice::output::Expect { deck: "check", required: &required, optional: &[] };
        let text = format!("Circuit: * check\noccn-check a\n{text}");
        let mut outputs = crate::spice::loop_output::parse(&text, &expect, &["occn-check a".to_string()])?;
        outputs.remove(0)
    }

    #[test]
    fn missing_or_garbled_measurement_fails() {
        eprintln!("immunity verify: a run with its end level, a missing one, a failed one, a garbled one and a wrong start level");
        let case = case_of("CLK", "clk0_q0", false);
        let g = Glitch::new(&case, 0.5, 0.6);
        let head = "\n  Measurements for Transient Analysis\n\nsupply              =  1.200000e+00\n\n";
        let good = format!("{head}level_start         =  1.000000e-03\nlevel_end           =  1.190000e+00\n\noccn-end\n");
        let level = run_output(&good).and_then(|output| read_run(&g, VDD, &output)).unwrap();
        assert_eq!(level, 1.19);

        let missing = format!("{head}level_start         =  1.000000e-03\n\noccn-end\n");
        let failed = format!(
            "{head}level_start         =  1.000000e-03\nError: measure  level_end  find(AT) : out of interval\n meas tran level_end find v(q) at=1.379000e-08 failed!\n\noccn-end\n"
        );
        let garbled = format!("{head}level_start         =  1.000000e-03\nlevel_end           =  1.1x\n\noccn-end\n");
        let wrong = format!("{head}level_start         =  6.000000e-01\nlevel_end           =  1.190000e+00\n\noccn-end\n");
        for (text, says) in [
            (missing, "level_end"),
            (failed, "level_end"),
            (garbled, "value of level_end is not a number"),
            (wrong, "the levels that the set-up sequence of clk0_q0 reached did not hold: the output was at 0.600 V"),
        ] {
            let err = run_output(&text).and_then(|output| read_run(&g, VDD, &output)).unwrap_err();
            eprintln!("immunity verify: {err}");
            assert!(err.0.contains(says), "{err}");
        }
    }

    #[test]
    fn failure_inside_the_narrowing_fails_its_pin() {
        eprintln!("immunity verify: a run that fails in an in-bracket round, or never resolves, fails its pin and gives no measured point");
        let case = case_of("CLK", "clk0_q0", false);
        let table = table_of(&case, Some((&WIDTHS, &flipping("CLK", "clk0_q0").unwrap())));
        let width = check_width(0.25, 0.5);
        let model = table.height_at(width);
        let aborted = "check deck 1, point `occn-check`: ngspice aborted the run: line 40: `doAnalyses: TRAN:  Timestep too small` (run folder /runs/k)";
        let cases: [(Answer, &str); 2] = [
            (Box::new(move |g| (g.width_ns == width).then(|| Err(Error(aborted.into())))), "Timestep too small"),
            (Box::new(move |g| (g.width_ns == width).then_some(Ok(f64::NAN))), "cannot be judged"),
        ];
        for (answer, says) in cases {
            let mut fake = Fake::new(model_truth(std::slice::from_ref(&table)));
            fake.broken = Some(("bisection round 3", answer));
            let runs = run_brackets(&[(&table, &case)], VDD, &mut fake).unwrap();
            let [(pin, problem)] = runs.failed.as_slice() else { panic!("{:?}", runs.failed) };
            eprintln!("immunity verify: {problem}");
            assert_eq!(pin, "CLK");
            assert!(
                problem.starts_with("a check run failed (bisection round 3): CLK clk0_q0 CLK=0 D=1 RESET_B=1 glitch up of 0.3150 ns"),
                "{problem}"
            );
            assert!(problem.contains(says), "{problem}");
            assert!(runs.measured.is_empty(), "{:?}", runs.measured);
            assert_eq!(fake.batches.last().unwrap(), "bisection round 3");
        }

        // Leave the first midpoint, at the model height, unresolved
        let mut fake = Fake::new(model_truth(std::slice::from_ref(&table)));
        fake.unresolved = Box::new(move |g| g.width_ns == width && (g.height_v - model).abs() < 1e-12);
        let runs = run_brackets(&[(&table, &case)], VDD, &mut fake).unwrap();
        assert!(runs.failed[0].1.contains("and again after"), "{:?}", runs.failed);
        assert_eq!(fake.batches, ["brackets", "bisection round 1", "bisection round 1 retry"]);
    }

    /// The cell's check against its model, with the brackets of one CLK table at `width` failing
    /// their runs and the tables in the given order
    fn check_with_one_failure(width: f64, reversed: bool) -> (Vec<PinCheck>, Fake) {
        let mut tables = all_tables();
        let manifest = manifest_of(&tables);
        let mut fake = Fake::new(model_truth(&tables));
        let aborted = "sg13g2_dfrbp_1/nominal/verify-immunity/brackets deck 3, point `occn-check`: ngspice aborted the run: \
                       line 57: `doAnalyses: TRAN:  Timestep too small; trouble with node x0.net12` (run folder /build/runs/0123)";
        fake.broken = Some((
            "brackets",
            Box::new(move |g| {
                (g.case.state == "clk1_q1" && g.case.pin == "CLK" && g.width_ns == width).then(|| Err(Error(aborted.into())))
            }),
        ));
        if reversed {
            tables.reverse();
        }
        let checks = check(&dfrbp(), &nominal(), &written(&good_groups(), tables, manifest), &mut fake).unwrap();
        (checks, fake)
    }

    #[test]
    fn failed_run_fails_its_own_pin_only() {
        eprintln!(
            "immunity verify: two aborted CLK bracket runs leave CLK out with the abort line, and D and RESET_B pass, in either order"
        );
        let width = check_width(1.0, 2.0);
        let mut verdicts = Vec::new();
        for reversed in [false, true] {
            let (checks, fake) = check_with_one_failure(width, reversed);
            let clk = checks.iter().find(|c| c.pin == "CLK").unwrap();
            assert!(!clk.passes());
            eprintln!("immunity verify: CLK: {}", clk.reason());
            assert_eq!(clk.problems.len(), 2, "{:?}", clk.problems);
            for problem in &clk.problems {
                assert!(
                    problem.starts_with("a check run failed (brackets): CLK clk1_q1 CLK=1 D=0 RESET_B=1 glitch down of 1.2599 ns"),
                    "{problem}"
                );
                assert!(problem.contains("Timestep too small; trouble with node x0.net12` (run folder /build/runs/0123)"), "{problem}");
            }
            assert!(clk.reason().contains("Timestep too small"), "{}", clk.reason());
            assert!(clk.measured.is_empty() && clk.misses.is_empty());
            for pin in ["D", "RESET_B"] {
                let other = checks.iter().find(|c| c.pin == pin).unwrap();
                assert!(other.passes(), "{pin}: {}", other.reason());
            }
            let reset = checks.iter().find(|c| c.pin == "RESET_B").unwrap();
            assert_eq!(reset.measured.len(), 10);

            // No bisection round runs a CLK glitch
            assert_eq!(fake.runs, 6 * 13 + 11 * 5 + 2 * 5 * 5);
            let mut verdict: Vec<(String, bool, Vec<String>)> =
                checks.iter().map(|c| (c.pin.clone(), c.passes(), c.problems.clone())).collect();
            verdict.iter_mut().for_each(|v| v.2.sort());
            verdicts.push(verdict);
        }
        assert_eq!(verdicts[0], verdicts[1]);
    }

    const CLK_GROUP: &str = r#"      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        noise_immunity_low (occn_noise_width) {
          index_1 ("0.03, 0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1.1, 0.9, 0.8, 0.7, 0.6, 0.58");
        }
        noise_immunity_high (occn_noise_width) {
          index_1 ("0.03, 0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1.05, 0.92, 0.84, 0.74, 0.65, 0.6");
        }
      }
"#;

    const RESET_GROUP: &str = r#"      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "WHEN";
        noise_immunity_low (occn_noise_width) {
          index_1 ("0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1.2, 1.2, 1.2, 1.2, 1.2");
        }
        noise_immunity_high (occn_noise_width) {
          index_1 ("0.03, 0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1, 0.85, 0.75, 0.66, 0.6, 0.57");
        }
      }
"#;

    fn library(groups: &[String]) -> String {
        format!(
            "library (t) {{
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  noise_lut_template (occn_noise_width) {{
    variable_1 : input_noise_width;
  }}
  cell (sg13g2_dfrbp_1) {{
    pin (CLK) {{ direction : input; }}
    pin (D) {{ direction : input; }}
    pin (RESET_B) {{ direction : input; }}
    pin (Q) {{
      direction : output;
{}    }}
    pin (Q_N) {{ direction : output; }}
  }}
}}
",
            groups.concat()
        )
    }

    fn good_groups() -> Vec<String> {
        vec![CLK_GROUP.to_string(), RESET_GROUP.replace("WHEN", "CLK"), RESET_GROUP.replace("WHEN", "!CLK")]
    }

    fn liberty_problems(groups: &[String]) -> Result<Vec<String>> {
        let liberty = read_liberty_immunity(&library(groups), "t.lib", &dfrbp())?;
        let tables = all_tables();
        let refs: Vec<&Table> = tables.iter().collect();
        Ok(compare_liberty(&dfrbp(), &liberty, &refs).into_iter().map(|(pin, p)| format!("{pin}: {p}")).collect())
    }

    #[test]
    fn liberty_groups_read_back() {
        eprintln!("immunity verify: CLK in rising_edge and RESET_B in both clear groups read back, equal to the envelopes");
        let liberty = read_liberty_immunity(&library(&good_groups()), "t.lib", &dfrbp()).unwrap();
        let names: Vec<&str> = liberty.groups.iter().map(|g| g.name.as_str()).collect();
        assert_eq!(names.len(), 3);
        for name in ["rising_edge", "clear when CLK", "clear when !CLK"] {
            assert!(names.contains(&name), "{names:?}");
        }
        assert_eq!(liberty.tables.len(), 6);
        let clk_low = liberty.tables.iter().find(|t| t.group.related_pin == "CLK" && !t.held_high).unwrap();
        assert_eq!(clk_low.widths, WIDTHS);
        assert_eq!(clk_low.heights, [1.2, 1.1, 0.9, 0.8, 0.7, 0.6, 0.58]);
        assert_eq!(liberty_problems(&good_groups()).unwrap(), Vec::<String>::new());

        // One microvolt off is printing, three are a difference
        let mut groups = good_groups();
        groups[0] = groups[0].replace("1.1, 0.9, 0.8", "1.1, 0.900001, 0.8");
        assert_eq!(liberty_problems(&groups).unwrap(), Vec::<String>::new());
    }

    #[test]
    fn repeated_noise_groups_and_values_fail() {
        eprintln!("immunity verify: a second noise_immunity_low in one timing group, or a second values line, is refused");
        let good = good_groups();
        let low = r#"        noise_immunity_low (occn_noise_width) {
          index_1 ("0.03, 0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1.1, 0.9, 0.8, 0.7, 0.6, 0.58");
        }
"#;
        let twice = good[0].replacen(low, &format!("{low}{}", low.replace("0.58", "0.5")), 1);
        assert_ne!(twice, good[0]);
        let err = liberty_problems(&[twice, good[1].clone(), good[2].clone()]).unwrap_err();
        eprintln!("immunity verify: {err}");
        assert!(err.0.contains("holds 7 noise_immunity groups, of which 6 were read"), "{err}");

        let values = r#"          values ("1.2, 1.1, 0.9, 0.8, 0.7, 0.6, 0.58");
"#;
        let again = good[0].replacen(values, &format!("{values}{}", values.replace("0.58", "0.5")), 1);
        let err = liberty_problems(&[again, good[1].clone(), good[2].clone()]).unwrap_err();
        eprintln!("immunity verify: {err}");
        assert!(err.0.contains("noise_immunity_low (occn_noise_width) { repeats its index_1 or values"), "{err}");
        assert!(liberty_problems(&good).is_ok());
    }

    #[test]
    fn liberty_faults_fail_with_a_clear_message() {
        eprintln!("immunity verify: a missing group, missing values or index, an envelope miss of 3 uV and groups that differ");
        let good = good_groups();
        let read_fails: [(Vec<String>, &str); 3] = [
            (
                vec![good[0].replacen(r#"          values ("1.2, 1.1, 0.9, 0.8, 0.7, 0.6, 0.58");"#, "", 1), good[1].clone()],
                "has no values",
            ),
            (vec![good[0].replacen(r#"          index_1 ("0.03, 0.06, 0.12, 0.25, 0.5, 1, 2");"#, "", 1)], "has no index_1"),
            (vec![good[0].replacen("occn_noise_width", "other_template", 1)], "uses template other_template"),
        ];
        for (groups, says) in read_fails {
            let err = liberty_problems(&groups).unwrap_err();
            eprintln!("immunity verify: {err}");
            assert!(err.0.contains(says), "{err}");
            assert!(err.0.contains("noise_immunity_low of CLK in rising_edge of Q"), "{err}");
        }

        let not_clk_high = good[2].replacen(
            r#"        noise_immunity_high (occn_noise_width) {
          index_1 ("0.03, 0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1, 0.85, 0.75, 0.66, 0.6, 0.57");
        }
"#,
            "",
            1,
        );
        assert_ne!(not_clk_high, good[2]);
        let cases: [(Vec<String>, &str); 5] = [
            (
                vec![good[0].clone(), good[1].clone()],
                "RESET_B: timing group clear when !CLK of Q is missing, so noise_immunity_high of RESET_B cannot be written",
            ),
            (
                vec![good[0].clone(), good[1].clone(), not_clk_high],
                "RESET_B: noise_immunity_high of RESET_B is missing from clear when !CLK of Q, which another group holds",
            ),
            (
                vec![good[0].replace("1.1, 0.9, 0.8", "1.1, 0.900003, 0.8"), good[1].clone(), good[2].clone()],
                "CLK: noise_immunity_low of CLK in rising_edge of Q at 0.12 ns is 0.900003 V where the envelope of 2 held states gives 0.900000 V",
            ),
            (
                vec![good[0].clone(), good[1].clone(), good[2].replace("0.85, 0.75", "0.86, 0.75")],
                "RESET_B: noise_immunity_high of RESET_B in clear when !CLK of Q differs from noise_immunity_high of RESET_B in clear when CLK of Q",
            ),
            (vec![good[0].clone()], "RESET_B: no immunity written in the Liberty file"),
        ];
        for (groups, says) in cases {
            let problems = liberty_problems(&groups).unwrap();
            eprintln!("immunity verify: {}", problems.join(" | "));
            assert!(problems.iter().any(|p| p == says), "{problems:#?}");
        }

        // A D table has no states behind it, since D's tables are closed-state
        let d_group = CLK_GROUP.replace(r#"related_pin : "CLK";"#, r#"related_pin : "D";"#).replace("rising_edge", "setup_rising");
        let mut groups = good.clone();
        groups.push(d_group);
        let problems = liberty_problems(&groups).unwrap();
        assert!(
            problems.iter().any(|p| p.contains("noise_immunity_low of D in setup_rising of Q has no noise-table states behind it")),
            "{problems:#?}"
        );
    }

    #[test]
    fn liberty_writer_output_reads_back() {
        eprintln!("immunity verify: the Liberty writer's envelopes of every held state read back with no problem");
        let d = dfrbp();
        let tables = all_tables();
        let mut immunity = Vec::new();
        for pin in ["CLK", "RESET_B"] {
            for held_high in [false, true] {
                let states: Vec<&Table> = tables.iter().filter(|t| t.pin == pin && t.held_high == held_high).collect();
                let table = immunity::envelope(&states).unwrap();
                immunity.push(crate::liberty::PinImmunity { pin: pin.into(), held_high, table });
            }
        }
        let timing = crate::liberty::tests::tables(None);
        let model = crate::liberty::CellModel { description: &d, area: 52.6176, tables: &timing, input_voltage: BTreeMap::new(), immunity };
        let (text, left_out) = crate::liberty::write(&crate::timing::tests::test_header(), &nominal(), &[model], "test");
        assert!(left_out.is_empty(), "{left_out:?}");
        let liberty = read_liberty_immunity(&text, "written.lib", &d).unwrap();
        assert_eq!(liberty.tables.len(), 6);
        assert_eq!(liberty.groups.iter().filter(|g| g.output == "Q").count(), 3);
        let refs: Vec<&Table> = tables.iter().collect();
        assert_eq!(compare_liberty(&d, &liberty, &refs), Vec::<(String, String)>::new());
    }

    #[test]
    fn sample_envelope_over_some_cases_of_a_pin_fails() {
        eprintln!("immunity verify: a sample that ran one CLK case must write no CLK immunity, and a missing one is then no problem");
        let mut d = dfrbp();
        let mut sampled: std::collections::BTreeSet<String> = d.cases("RESET_B").unwrap().iter().map(|c| c.label()).collect();
        sampled.insert("CLK clk1_q1 CLK=1 D=0 RESET_B=1".into());
        d.sampled_immunity = Some(sampled);
        let tables: Vec<Table> =
            all_tables().into_iter().filter(|t| t.pin == "RESET_B" || (t.pin == "CLK" && t.state == "clk1_q1")).collect();
        let refs: Vec<&Table> = tables.iter().collect();

        // CLK's envelope written over its one case
        let liberty = read_liberty_immunity(&library(&good_groups()), "t.lib", &d).unwrap();
        let problems = compare_liberty(&d, &liberty, &refs);
        eprintln!("  {problems:?}");
        assert!(problems.iter().any(|(pin, p)| pin == "CLK" && p.contains("the sample ran only some cases of CLK")), "{problems:?}");

        // CLK written without immunity, RESET_B whole
        let mut without_clock = good_groups();
        without_clock[0] = "      timing () {\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n        timing_sense : non_unate;\n      }\n".into();
        let liberty = read_liberty_immunity(&library(&without_clock), "t.lib", &d).unwrap();
        let problems = compare_liberty(&d, &liberty, &refs);
        assert!(problems.iter().all(|(pin, _)| pin != "CLK"), "{problems:?}");
    }

    fn written(groups: &[String], tables: Vec<Table>, manifest: Vec<ManifestRow>) -> Written {
        Written { liberty: read_liberty_immunity(&library(groups), "t.lib", &dfrbp()).unwrap(), tables, manifest }
    }

    #[test]
    fn whole_cell_passes_against_its_model() {
        eprintln!("immunity verify: every table of sg13g2_dfrbp_1 complete, in Liberty, and every bracket as expected");
        let tables = all_tables();
        let manifest = manifest_of(&tables);
        let mut fake = Fake::new(model_truth(&tables));
        let checks = check(&dfrbp(), &nominal(), &written(&good_groups(), tables, manifest), &mut fake).unwrap();
        assert_eq!(checks.iter().map(|c| c.pin.as_str()).collect::<Vec<_>>(), ["CLK", "D", "RESET_B"]);
        for c in &checks {
            assert!(c.passes(), "{}: {}", c.pin, c.reason());
            eprintln!("immunity verify: {} passes with {} bracket runs", c.pin, c.brackets.len());
        }
        // 6 flipping tables of 13 bracket runs and 5 narrowings of 5 rounds, 11 that never flip of
        // 5 flagged intervals each
        assert_eq!(fake.runs, 6 * 13 + 11 * 5 + 6 * 5 * 5);
        assert_eq!(fake.batches.len(), 1 + 5);
        let measured = |pin: &str| checks.iter().find(|c| c.pin == pin).unwrap().measured.len();
        assert_eq!((measured("CLK"), measured("D"), measured("RESET_B")), (20, 0, 10));
    }

    #[test]
    fn width_outside_the_manifest_fails_before_any_deck() {
        eprintln!("immunity verify: widths off by 1000 in a table or a Liberty index fail with no deck made");
        let tables = all_tables();
        let manifest = manifest_of(&tables);

        // Table widths off by 1000
        let mut wrong = tables.clone();
        let index = wrong.iter().position(|t| t.pin == "CLK" && t.state == "clk0_q0").unwrap();
        for p in &mut wrong[index].points {
            p.width_ns *= 1000.0;
        }
        let mut fake = Fake::new(model_truth(&tables));
        let checks = check(&dfrbp(), &nominal(), &written(&good_groups(), wrong, manifest.clone()), &mut fake).unwrap();
        assert_eq!((fake.decks, fake.runs), (0, 0));
        let clk = checks.iter().find(|c| c.pin == "CLK").unwrap();
        assert!(!clk.passes());
        assert!(clk.brackets.is_empty());
        eprintln!("immunity verify: {}", clk.problems[0]);
        assert!(
            clk.problems[0].starts_with(
                "immunity table of CLK clk0_q0 CLK=0 D=1 RESET_B=1 glitch up at nominal: width 30 ns, 60 ns, 120 ns, 250 ns, 500 ns, 1000 ns, 2000 ns is in no search's manifest"
            ),
            "{}",
            clk.problems[0]
        );
        assert!(checks.iter().all(|c| c.brackets.is_empty()));

        // A Liberty index width off by 1000
        let mut groups = good_groups();
        groups[1] = groups[1].replacen(r#"index_1 ("0.06, 0.12, 0.25, 0.5, 1, 2");"#, r#"index_1 ("0.06, 0.12, 0.25, 0.5, 1, 2000");"#, 1);
        let mut fake = Fake::new(model_truth(&tables));
        let checks = check(&dfrbp(), &nominal(), &written(&groups, tables.clone(), manifest), &mut fake).unwrap();
        assert_eq!((fake.decks, fake.runs), (0, 0));
        let reset = checks.iter().find(|c| c.pin == "RESET_B").unwrap();
        eprintln!("immunity verify: {}", reset.problems[0]);
        assert_eq!(
            reset.problems[0],
            "Liberty noise_immunity_low of RESET_B in clear when CLK of Q at nominal: width 2000 ns is in no search's manifest, so no search used it"
        );
    }

    #[test]
    fn missing_and_incomplete_tables_are_problems() {
        eprintln!("immunity verify: a pin with no tables, a case with none and a case with two");
        let tables = all_tables();
        let manifest = manifest_of(&tables);
        let mut fewer: Vec<Table> = tables.iter().filter(|t| t.pin != "D").cloned().collect();
        let index = fewer.iter().position(|t| t.pin == "CLK" && t.state == "clk1_q1").unwrap();
        fewer.remove(index);
        let twice = fewer.iter().find(|t| t.pin == "RESET_B" && t.state == "reset").unwrap().clone();
        fewer.push(twice);
        let mut fake = Fake::new(model_truth(&tables));
        let checks = check(&dfrbp(), &nominal(), &written(&good_groups(), fewer, manifest), &mut fake).unwrap();
        let problems = |pin: &str| checks.iter().find(|c| c.pin == pin).unwrap().problems.clone();
        assert_eq!(problems("D"), ["no immunity tables in the noise table"]);
        assert!(problems("CLK").contains(&"case CLK clk1_q1 CLK=1 D=0 RESET_B=1 glitch down has no table in the noise table".to_string()));
        assert!(
            problems("RESET_B").contains(&"case RESET_B reset CLK=0 D=1 RESET_B=0 glitch up has 2 tables in the noise table".to_string())
        );
    }

    #[test]
    fn written_files_read_back_and_bad_files_fail() {
        eprintln!("immunity verify: files written by the project's writers read back and pass; a missing or garbled file fails");
        let folder = tempfile::tempdir().unwrap();
        let path = |name: &str| folder.path().join(name);
        let tables = all_tables();
        let noise = noise_table::write(&[], &tables);
        let manifest = noise_table::write_manifest(&manifest_of(&tables));
        std::fs::write(path("good.lib"), library(&good_groups())).unwrap();
        std::fs::write(path("good.csv"), &noise).unwrap();
        std::fs::write(path("good.widths.csv"), &manifest).unwrap();
        let d = dfrbp();
        let read = read_written(&d, &path("good.lib"), &path("good.csv"), &path("good.widths.csv")).unwrap();
        assert_eq!(read.tables, tables);
        let mut fake = Fake::new(model_truth(&tables));
        assert!(check(&d, &nominal(), &read, &mut fake).unwrap().iter().all(PinCheck::passes));

        // Garbled copies: a cut last line, a wrong header, a height that is not a number
        let cut = &noise[..noise.len() - 5];
        std::fs::write(path("cut.csv"), cut).unwrap();
        std::fs::write(path("header.csv"), noise.replacen("kind,", "sort,", 1)).unwrap();
        std::fs::write(path("height.csv"), noise.replacen(",0.950000,", ",0.95x,", 1)).unwrap();
        std::fs::write(path("cut.widths.csv"), &manifest[..manifest.len() - 5]).unwrap();
        std::fs::write(path("width.widths.csv"), manifest.replacen(",0.12,", ",0.12ns,", 1)).unwrap();
        std::fs::write(path("garbled.lib"), "library (t) {").unwrap();
        for (liberty, noise, manifest, says) in [
            ("missing.lib", "good.csv", "good.widths.csv", "missing.lib: No such file"),
            ("garbled.lib", "good.csv", "good.widths.csv", "garbled.lib: line 0"),
            ("good.lib", "missing.csv", "good.widths.csv", "missing.csv: No such file"),
            ("good.lib", "cut.csv", "good.widths.csv", "cut.csv: last line has no newline"),
            ("good.lib", "header.csv", "good.widths.csv", "header.csv:1: header is `sort,"),
            ("good.lib", "height.csv", "good.widths.csv", "height.csv:4: volts `0.95x` is not a finite number"),
            ("good.lib", "good.csv", "missing.widths.csv", "missing.widths.csv: No such file"),
            ("good.lib", "good.csv", "cut.widths.csv", "cut.widths.csv: last line has no newline"),
            ("good.lib", "good.csv", "width.widths.csv", "width.widths.csv:4: width_ns `0.12ns` is not a finite number"),
        ] {
            let err = read_written(&d, &path(liberty), &path(noise), &path(manifest)).unwrap_err();
            eprintln!("immunity verify: {err}");
            assert!(err.0.contains(says), "{err}");
        }
    }

    fn run_lines(run: &LoopRun) -> String {
        run.lines.join("\n")
    }

    /// Held nets of the kit's sg13g2_dfrbp_1 as the tests give them: the outputs and five
    /// internal nets
    fn nets() -> Vec<(String, String)> {
        let mut nets: Vec<(String, String)> = ["q", "q_n"].iter().map(|n| (n.to_string(), n.to_uppercase())).collect();
        nets.extend(["net2", "net4", "net5", "net6", "net12"].iter().map(|n| (format!("x0.{n}"), n.to_string())));
        nets
    }

    /// Set-up levels of every case: 0.6 V on every net
    fn flat(_: &Case) -> Result<Vec<f64>> {
        Ok(vec![0.6; nets().len()])
    }

    #[test]
    fn held_nets_are_the_outputs_and_every_internal_net() {
        eprintln!("immunity verify: the held nets of a subcircuit are its outputs and the nets of its devices that are no port");
        let mut subckt = crate::kit::dfrbp_ports_for_tests();
        let device = |name: &str, d: &str, g: &str, s: &str, b: &str| crate::kit::Device {
            name: name.into(),
            drain: d.into(),
            gate: g.into(),
            source: s.into(),
            bulk: b.into(),
            model: "sg13_lv_nmos".into(),
            w_um: 0.42,
            l_um: 0.13,
            multiplier: None,
            fingers: None,
            line: 1,
        };
        subckt.devices = vec![
            device("XN0", "Db", "D", "net10", "VSS"),
            device("XN1", "net10", "RESET_B", "VSS", "VSS"),
            device("XN2", "Q", "net1", "VSS", "VSS"),
        ];
        let held = held_nets(&dfrbp(), &subckt);
        let names: Vec<&str> = held.iter().map(|(node, _)| node.as_str()).collect();
        assert_eq!(names, ["q", "q_n", "x0.db", "x0.net1", "x0.net10"]);
    }

    #[test]
    fn setup_run_steps_through_the_sequence_and_reads_every_held_net() {
        eprintln!("immunity verify: the set-up of CLK clk0_q0 with D=1, one step a nanosecond, read 2 ns after its last step");
        let case = case_of("CLK", "clk0_q0", false);
        let run = setup_run(&dfrbp(), &nominal(), &case, &nets()).unwrap();
        assert_eq!(run.marker, "occn-setup clk0_q0/CLK=0+D=1+RESET_B=1");
        assert!(run.state.is_empty());

        // D=1 RESET_B=1 CLK=1 CLK=0 D=0 CLK=1 CLK=0, then D=1; the glitch would start at 11.4 ns
        assert_eq!(
            run.lines[0],
            "alter @vclk[pwl] = [ 0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.200000e0 4.150000e-9 1.200000e0 \
             4.200000e-9 0.000000e0 6.250000e-9 0.000000e0 6.300000e-9 1.200000e0 7.300000e-9 1.200000e0 7.350000e-9 0.000000e0 \
             1.150000e-8 0.000000e0 ]"
        );
        assert_eq!(
            run.lines[1],
            "alter @vd[pwl] = [ 0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.200000e0 5.200000e-9 1.200000e0 \
             5.250000e-9 0.000000e0 8.350000e-9 0.000000e0 8.400000e-9 1.200000e0 1.150000e-8 1.200000e0 ]"
        );
        assert_eq!(
            run.lines[2],
            "alter @vreset_b[pwl] = [ 0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.200000e0 1.150000e-8 1.200000e0 ]"
        );
        assert_eq!(run.lines[3], "tran 1.000000e-12 1.150000e-8 0 2.500000e-11");
        assert_eq!(run.lines[4], "meas tran level_start find v(q) at=1.140000e-8");
        assert_eq!(run.lines[5], "meas tran held_level_0 find v(q) at=1.140000e-8");
        assert_eq!(run.lines[6], "meas tran held_level_1 find v(q_n) at=1.140000e-8");
        assert_eq!(run.lines[11], "meas tran held_level_6 find v(x0.net12) at=1.140000e-8");
        assert_eq!(run.lines[12], "destroy all");
        assert_eq!(run.lines.len(), 13);

        // Cases of one state and levels share their set-up, others do not
        let reset = case_of("RESET_B", "clk0_q1", true);
        let clk = case_of("CLK", "clk0_q1", false);
        assert_eq!(setup_run(&dfrbp(), &nominal(), &reset, &nets()).unwrap(), setup_run(&dfrbp(), &nominal(), &clk, &nets()).unwrap());
        assert_ne!(setup_run(&dfrbp(), &nominal(), &reset, &nets()).unwrap(), run);
    }

    #[test]
    fn set_up_levels_are_read_once_the_output_holds_its_value() {
        eprintln!(
            "immunity verify: a set-up run gives every held net's level, and fails with the output off its stored value or a level missing"
        );
        let case = case_of("CLK", "clk0_q0", false);
        let output = |values: &[(&str, f64)]| SpiceOutput {
            values: values.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
            not_reached: Default::default(),
            analysis_seconds: 0.1,
        };
        let two = [("q".to_string(), "Q".to_string()), ("x0.net12".to_string(), "net12".to_string())];
        let good = output(&[("level_start", 0.001), ("held_level_0", 0.001), ("held_level_1", -0.1739)]);
        assert_eq!(read_setup(&case, VDD, &two, &good).unwrap(), [0.001, -0.1739]);
        let wrong = output(&[("level_start", 0.6), ("held_level_0", 0.6), ("held_level_1", 0.0)]);
        assert!(read_setup(&case, VDD, &two, &wrong).unwrap_err().0.contains("left the output at 0.600 V where it stores 0"));
        let missing = output(&[("level_start", 0.001), ("held_level_0", 0.001)]);
        assert!(read_setup(&case, VDD, &two, &missing).unwrap_err().0.contains("held_level_1"));
    }

    #[test]
    fn run_starts_from_the_set_up_levels_with_the_trapezoid_and_the_measures() {
        eprintln!(
            "immunity verify: a CLK glitch of 0.12 ns and 0.9 V from the levels its set-up reached, at 0.2 ns, read 2.24 ns after it"
        );
        let case = case_of("CLK", "clk0_q0", false);
        let held = [0.001, 1.199, 0.0, 1.2, 0.0, 1.2, -0.1739];
        let run = check_run(&dfrbp(), &nominal(), &Glitch::new(&case, 0.12, 0.9), &held).unwrap();
        let lines = run_lines(&run);
        assert_eq!(run.marker, "occn-check CLK/clk0_q0/CLK=0+D=1+RESET_B=1/up/w1.2e-1/h9e-1/s2.24e0");
        assert_eq!(run.state.len(), 7);
        assert_eq!(run.state[0], "alterparam held_0=1.000000e-3");
        assert_eq!(run.state[6], "alterparam held_6=-1.739000e-1");

        // Inputs at the case's levels to the stop, the trapezoid from 0.2 ns, read 0.1 ns before the stop
        assert_eq!(
            run.lines[0],
            "alter @vclk[pwl] = [ 0.000000e0 0.000000e0 2.000000e-10 0.000000e0 2.300000e-10 9.000000e-1 3.200000e-10 9.000000e-1 \
             3.500000e-10 0.000000e0 2.690000e-9 0.000000e0 ]"
        );
        assert_eq!(run.lines[1], "alter @vd[pwl] = [ 0.000000e0 1.200000e0 2.690000e-9 1.200000e0 ]");
        assert_eq!(run.lines[2], "alter @vreset_b[pwl] = [ 0.000000e0 1.200000e0 2.690000e-9 1.200000e0 ]");

        // Half the search's step of 4.2 ps at this width
        assert_eq!(run.lines[3], "tran 2.100000e-12 2.690000e-9 0 2.100000e-12");
        assert_eq!(run.lines[4], "meas tran level_end find v(q) at=2.590000e-9");
        assert_eq!(run.lines[5], "destroy all");
        assert_eq!(run.lines.len(), 6, "{lines}");

        // A glitch down from a held-high pin
        let reset = case_of("RESET_B", "clk1_q1", true);
        let run = check_run(&dfrbp(), &nominal(), &Glitch::new(&reset, 0.12, 0.9), &held).unwrap();
        assert!(
            run_lines(&run).contains("2.000000e-10 1.200000e0 2.300000e-10 3.000000e-1 3.200000e-10 3.000000e-1 3.500000e-10 1.200000e0")
        );

        // Refuse a height past the supply, a width of zero and a level that is not a number
        assert!(check_run(&dfrbp(), &nominal(), &Glitch::new(&case, 0.12, 1.3), &held).is_err());
        assert!(check_run(&dfrbp(), &nominal(), &Glitch::new(&case, 0.0, 0.6), &held).is_err());
        assert!(check_run(&dfrbp(), &nominal(), &Glitch::new(&case, 0.12, 0.6), &[0.0, f64::NAN]).is_err());
    }

    #[test]
    fn check_step_is_half_the_search_step() {
        eprintln!("immunity verify: the check's maximum step is half the search's at every width, with the search's tolerances");
        for width in [0.03, 0.12, 0.3149803, 1.4285, 1.4286, 2.0] {
            let check = check_steps().max_step_ns(width);
            let search = SEARCH_STEPS.max_step_ns(width);
            assert!((2.0 * check - search).abs() < 1e-15, "{width} ns: {check} against {search}");
        }
        assert_eq!(check_steps().options(), SEARCH_STEPS.options());
        let case = case_of("RESET_B", "clk0_q1", true);
        for (width, step) in [(2.0, "2.500000e-11"), (0.3, "5.250000e-12"), (0.03, "5.250000e-13")] {
            let run = check_run(&dfrbp(), &nominal(), &Glitch::new(&case, width, 0.6), &[0.0; 7]).unwrap();
            let tran = run.lines.iter().find(|l| l.starts_with("tran ")).unwrap();
            assert!(tran.ends_with(&format!(" 0 {step}")), "{tran}");
        }
        let batch =
            check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), &[Glitch::new(&case, 0.3, 0.6)], &flat, "brackets").unwrap();
        let head = &batch.loops[0].deck.head;
        assert!(head.contains("\n.option reltol=0.001 trtol=1\n"), "{head}");
        assert!(head.contains("\n.include sg13g2_stdcell.spice\n"), "{head}");
        assert!(head.contains("\nx0 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1\n"), "{head}");
        assert!(head.contains("\n.param held_0=0 held_1=0"), "{head}");
        assert!(head.contains("\n.ic v(q)={held_0} v(q_n)={held_1} v(x0.net2)={held_2}"), "{head}");
        assert!(head.contains("\n.meas tran level_start find v(q) at=2.000000e-10\n"), "{head}");
        assert!(!head.contains(".tran"), "{head}");
        assert_eq!(batch.loops[0].deck.files, [netlist()]);
        assert_eq!(batch.loops[0].deck.start.len(), 7);

        // The set-up decks read every held net and have no .ic
        let setups = setup_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), &[case.clone()]).unwrap();
        let head = &setups[0].deck.head;
        assert!(head.contains("\n.meas tran supply find v(vdd) at=0\n") && !head.contains(".ic"), "{head}");
        assert_eq!(setups[0].deck.required.len(), 2 + nets().len());
    }

    #[test]
    fn each_case_keeps_its_runs_together_so_few_runs_reset() {
        eprintln!("immunity verify: 36 glitches of three cases, given interleaved, reset the circuit once a case");
        let cases = [case_of("CLK", "clk0_q0", false), case_of("CLK", "clk1_q1", true), case_of("RESET_B", "clk0_q1", true)];
        let levels = |case: &Case| -> Result<Vec<f64>> {
            Ok(vec![
                if case.state == "clk0_q0" {
                    0.1
                } else if case.state == "clk1_q1" {
                    0.2
                } else {
                    0.3
                };
                nets().len()
            ])
        };
        let glitches: Vec<Glitch> = (0..36).map(|k| Glitch::new(&cases[k % 3], 0.1 + 0.05 * k as f64, 0.6)).collect();
        let batch = check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), &glitches, &levels, "brackets").unwrap();
        assert_eq!(batch.loops.iter().map(|l| l.members.len()).collect::<Vec<_>>(), [12, 12, 12]);
        let resets: usize =
            batch.loops.iter().map(|l| l.deck.text(&(0..l.deck.runs.len()).collect::<Vec<_>>()).matches("\nreset\n").count()).sum();
        assert_eq!(resets, 3, "one reset at the start of each deck, whose twelve runs are one case's");
        for l in &batch.loops {
            let states: std::collections::BTreeSet<&str> = l.members.iter().map(|m| glitches[*m].case.state.as_str()).collect();
            assert_eq!(states.len(), 1, "{states:?}");
        }
    }

    #[test]
    fn markers_have_no_commas_and_follow_the_glitch() {
        eprintln!("immunity verify: markers carry no comma, and differ where case, width, height or settle time differ");
        let case = case_of("CLK", "clk1_q1", true);
        let base = Glitch::new(&case, check_width(1.0, 2.0), 0.6262);
        let others = [
            Glitch { case: case_of("CLK", "clk1_q0", true), ..base.clone() },
            Glitch { case: case_of("RESET_B", "clk1_q1", true), ..base.clone() },
            Glitch { width_ns: base.width_ns + 1e-12, ..base.clone() },
            Glitch { height_v: base.height_v + 1e-12, ..base.clone() },
            Glitch { settle_ns: base.settle_ns * immunity::RETRY_FACTOR, ..base.clone() },
        ];
        eprintln!("immunity verify: {}", base.marker());
        let mut markers = std::collections::BTreeSet::new();
        for g in std::iter::once(&base).chain(&others) {
            let marker = g.marker();
            assert!(!marker.contains(',') && marker.starts_with("occn-check ") && marker.split(' ').count() == 2, "{marker}");
            assert!(markers.insert(marker.clone()), "{marker} repeats");
        }
        assert_eq!(base.marker(), base.clone().marker());
    }

    #[test]
    fn run_keeps_its_key_text_in_any_deck_and_order() {
        eprintln!(
            "immunity verify: a glitch's run keys the same alone and beside others in either order, and identical glitches share one run"
        );
        let a = Glitch::new(&case_of("CLK", "clk1_q1", true), 1.2599, 0.6262);
        let b = Glitch::new(&case_of("RESET_B", "clk0_q1", true), 0.12, 0.9);
        let c = Glitch::new(&case_of("D", "clk0_q0", false), 2.0, VDD);
        let key_of = |glitches: &[Glitch], purpose: &str, index: usize| {
            let batch = check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), glitches, &flat, purpose).unwrap();
            let (d, r) = batch.places[index].clone().unwrap();
            batch.loops[d].deck.run_key_text(r)
        };
        let alone = key_of(std::slice::from_ref(&a), "brackets", 0);
        assert_eq!(alone, key_of(&[b.clone(), a.clone(), c.clone()], "bisection round 3", 1));
        assert_eq!(alone, key_of(&[c.clone(), b.clone(), a.clone()], "brackets retry", 2));

        // Forty-one glitches fill three decks of thirteen, fourteen and fourteen, every one of the same text
        let mut many: Vec<Glitch> = (0..40).map(|k| Glitch::new(&a.case, 0.1 + 0.05 * k as f64, 0.6)).collect();
        many.push(a.clone());
        let batch = check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), &many, &flat, "brackets").unwrap();
        assert_eq!(batch.loops.iter().map(|l| l.members.len()).collect::<Vec<_>>(), [13, 14, 14]);
        assert!(batch.loops.iter().all(|l| l.deck.head == batch.loops[0].deck.head && l.deck.tail == ".end\n"));
        assert_eq!(alone, key_of(&many, "brackets", 40));

        // The same glitch twice in one batch runs once
        let batch = check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), &[a.clone(), b.clone(), a.clone()], &flat, "brackets")
            .unwrap();
        assert_eq!(batch.runs(), 2);
        assert_eq!(batch.places[0], batch.places[2]);
        assert_ne!(batch.places[0], batch.places[1]);
        let results: Vec<Vec<Result<f64>>> = batch
            .loops
            .iter()
            .map(|l| l.members.iter().map(|m| if *m == 0 { Ok(0.1) } else { Err(Error("aborted".into())) }).collect())
            .collect();
        assert_eq!(spread(&batch.places, &results), [Ok(0.1), Err(Error("aborted".into())), Ok(0.1)]);

        // A glitch whose run cannot be built fails alone
        let high = Glitch { height_v: 1.5, ..b.clone() };
        let batch = check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), &[a.clone(), high], &flat, "brackets").unwrap();
        assert_eq!(batch.runs(), 1);
        assert!(batch.places[0].is_ok());
        assert!(batch.places[1].as_ref().unwrap_err().0.contains("lies outside 0 to the supply"));

        // A glitch whose case has no set-up levels fails alone, naming the set-up's failure
        let no_setup = |case: &Case| if case.pin == "RESET_B" { Err(Error("set-up run aborted".into())) } else { flat(case) };
        let batch =
            check_loops(&dfrbp(), &ports(), &netlist(), &nominal(), &nets(), &[b.clone(), a.clone()], &no_setup, "brackets").unwrap();
        assert_eq!(batch.runs(), 1);
        assert!(batch.places[0].as_ref().unwrap_err().0.contains("set-up run aborted"));
        assert!(batch.places[1].is_ok());
    }
}
