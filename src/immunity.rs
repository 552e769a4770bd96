// Noise immunity
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use crate::cell::{Case, Description};
use crate::corner::Corner;
use crate::deck::{self, Deck, node as net};
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::Subckt;
use crate::pool::Runner;
use crate::spice_output::SpiceOutput;

/// Widths at which a case that flips is bisected on height, where they lie above its knee (ns)
pub const WIDTHS_NS: [f64; 6] = [0.06, 0.12, 0.25, 0.5, 1.0, 2.0];

/// Narrowest width that the knee search tries (ns). A case that flips at full height here has its
/// knee at this width.
pub const NARROWEST_NS: f64 = 0.03;

/// The knee search ends when the flipping width is within this ratio of the widest that held
pub const KNEE_RATIO: f64 = 1.02;

/// Height bisection ends when the bracket is this narrow (V), or after MAX_ROUNDS rounds
pub const RESOLUTION_V: f64 = 1e-3;
pub const MAX_ROUNDS: usize = 12;

/// Refinement stops when a table holds this many widths
pub const MAX_POINTS: usize = 16;

/// Tolerance of a table: 5 % of the height or 15 mV, whichever is larger
pub const TOLERANCE_SHARE: f64 = 0.05;
pub const TOLERANCE_V: f64 = 0.015;

/// After the glitch the run settles for SETTLE_NS plus SETTLE_WIDTHS widths, and an unresolved
/// end is run again with RETRY_FACTOR times that settle time
pub const SETTLE_NS: f64 = 2.0;
pub const SETTLE_WIDTHS: f64 = 2.0;
pub const RETRY_FACTOR: f64 = 4.0;

/// The state has flipped when the observed output ends past this share of the swing on the other
/// side, and is resolved only outside the band between RESOLVED_SHARE and 1 - RESOLVED_SHARE
pub const FLIP_SHARE: f64 = 0.5;
pub const RESOLVED_SHARE: f64 = 0.1;

/// Widths are rounded to this (ns), so that the text written in every file reads back exactly
pub const WIDTH_QUANTUM_NS: f64 = 1e-4;

pub fn tolerance(height_v: f64) -> f64 {
    (TOLERANCE_SHARE * height_v.abs()).max(TOLERANCE_V)
}

/// Width rounded to the quantum
pub fn quantise(width_ns: f64) -> f64 {
    (width_ns / WIDTH_QUANTUM_NS).round() * WIDTH_QUANTUM_NS
}

/// Width as written in the noise table, the manifest and Liberty (ns)
pub fn width_text(width_ns: f64) -> String {
    let text = format!("{width_ns:.4}");
    let text = text.trim_end_matches('0');
    text.strip_suffix('.').unwrap_or(text).to_string()
}

/// Where the observed output ended after a glitch
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    Held,
    Flipped,
    Unresolved,
}

/// True where the output has passed the flip share of the swing on the side away from the stored
/// value
pub fn past_flip_share(end_v: f64, stored: bool, vdd: f64) -> bool {
    if stored { end_v < (1.0 - FLIP_SHARE) * vdd } else { end_v > FLIP_SHARE * vdd }
}

/// True where the output lies within the resolved share of either rail
pub fn resolved(end_v: f64, vdd: f64) -> bool {
    end_v <= RESOLVED_SHARE * vdd || end_v >= (1.0 - RESOLVED_SHARE) * vdd
}

/// Decide one run from the output's final level. A level that is not a finite number is an error.
pub fn outcome(end_v: f64, stored: bool, vdd: f64) -> Result<Outcome> {
    if !end_v.is_finite() || !(vdd > 0.0) {
        fail!("output level {end_v} V on a {vdd} V supply cannot be judged");
    }
    if !resolved(end_v, vdd) {
        return Ok(Outcome::Unresolved);
    }
    Ok(if past_flip_share(end_v, stored, vdd) { Outcome::Flipped } else { Outcome::Held })
}

/// How a table point was settled
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Flag {
    /// Bisected on height
    Measured,
    /// The narrowest width that flips at full height, bisected on height
    Knee,
    /// Narrower than the knee: no flip up to the supply
    BelowKnee,
    /// A case that does not flip at full height and the widest width: no flip up to the supply
    NoFlip,
}

impl Flag {
    /// True where the point holds the supply because nothing up to it flips
    pub fn up_to_supply(self) -> bool {
        matches!(self, Flag::BelowKnee | Flag::NoFlip)
    }

    pub fn parse(text: &str) -> Result<Flag> {
        Ok(match text {
            "measured" => Flag::Measured,
            "knee" => Flag::Knee,
            "below_knee" => Flag::BelowKnee,
            "no_flip" => Flag::NoFlip,
            other => fail!("flag {other} is not measured, knee, below_knee or no_flip"),
        })
    }
}

impl fmt::Display for Flag {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Flag::Measured => "measured",
            Flag::Knee => "knee",
            Flag::BelowKnee => "below_knee",
            Flag::NoFlip => "no_flip",
        })
    }
}

/// Glitch direction, away from the pin's held level
pub fn direction_name(held_high: bool) -> &'static str {
    if held_high { "down" } else { "up" }
}

/// Liberty group of a pin held at this level
pub fn liberty_group(held_high: bool) -> &'static str {
    if held_high { "noise_immunity_high" } else { "noise_immunity_low" }
}

/// One width of an immunity table
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub width_ns: f64,
    /// Largest glitch height that leaves the stored value unchanged (V); the supply where the
    /// flag says that nothing up to it flips
    pub height_v: f64,
    pub flag: Flag,
    /// ngspice instance-runs behind the point
    pub runs: usize,
    /// First 12 characters of the cache key of the run that settled it
    pub run: String,
}

/// Immunity of one input pin in one held state, against glitch width
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub state: String,
    /// Every input's level, as "CLK=0 D=1 RESET_B=1"
    pub levels: String,
    /// Level the pin is held at; the glitch goes toward the other rail
    pub held_high: bool,
    /// Level stored in the held state, on the observed output
    pub stored: bool,
    pub observed: String,
    /// A data pin's table from a closed state: kept in the noise table file, never in Liberty
    pub closed_state: bool,
    pub vdd: f64,
    /// Ascending width
    pub points: Vec<Point>,
}

impl Table {
    pub fn direction(&self) -> &'static str {
        direction_name(self.held_high)
    }

    pub fn label(&self) -> String {
        format!("{} {} {} glitch {}", self.pin, self.state, self.levels, self.direction())
    }

    pub fn widths(&self) -> Vec<f64> {
        self.points.iter().map(|p| p.width_ns).collect()
    }

    pub fn knee(&self) -> Option<&Point> {
        self.points.iter().find(|p| p.flag == Flag::Knee)
    }

    /// Model height at a width: linear in width between points, as a Liberty reader takes it.
    /// Narrower than the first point nothing flips up to the supply; wider than the last the last
    /// height holds.
    pub fn height_at(&self, width_ns: f64) -> f64 {
        interpolate(&self.points, width_ns, self.vdd)
    }

    /// Check the table's own shape: ascending positive widths, finite heights within the supply,
    /// points that hold the supply where their flag says so, and at most one knee
    pub fn check(&self) -> Result<()> {
        let label = self.label();
        if self.points.is_empty() {
            fail!("{label}: empty immunity table");
        }
        for pair in self.points.windows(2) {
            if !(pair[0].width_ns < pair[1].width_ns) {
                fail!("{label}: widths {} and {} ns are not ascending", pair[0].width_ns, pair[1].width_ns);
            }
        }
        for p in &self.points {
            if !(p.width_ns > 0.0 && p.width_ns.is_finite()) {
                fail!("{label}: width {} ns", p.width_ns);
            }
            if !(p.height_v.is_finite() && p.height_v >= 0.0 && p.height_v <= self.vdd + 1e-9) {
                fail!("{label}: height {} V at {} ns lies outside 0 to the supply {} V", p.height_v, p.width_ns, self.vdd);
            }
            if p.flag.up_to_supply() && (p.height_v - self.vdd).abs() > 1e-9 {
                fail!("{label}: a {} point at {} ns holds {} V, not the supply", p.flag, p.width_ns, p.height_v);
            }
        }
        if self.points.iter().filter(|p| p.flag == Flag::Knee).count() > 1 {
            fail!("{label}: more than one knee");
        }
        Ok(())
    }
}

/// Piecewise-linear height of a list of points at a width, the supply below the first point and
/// the last height above the last
pub fn interpolate(points: &[Point], width_ns: f64, vdd: f64) -> f64 {
    let Some(first) = points.first() else { return f64::NAN };
    if width_ns < first.width_ns {
        return vdd;
    }
    for pair in points.windows(2) {
        let (a, b) = (&pair[0], &pair[1]);
        if width_ns <= b.width_ns {
            let share = (width_ns - a.width_ns) / (b.width_ns - a.width_ns);
            return a.height_v + share * (b.height_v - a.height_v);
        }
    }
    points.last().expect("non-empty").height_v
}

/// Envelope of several held states of one pin and glitch direction: at every width of any of the
/// tables, the lowest model height. Between two widths each table is linear, so the chord of the
/// envelope lies at or below every table there as well.
pub fn envelope(tables: &[&Table]) -> Result<Vec<(f64, f64)>> {
    let Some(first) = tables.first() else { fail!("no table to take an envelope of") };
    for t in tables {
        if t.pin != first.pin || t.held_high != first.held_high || t.cell != first.cell || t.corner != first.corner {
            fail!("envelope of {} and {} mixes pins, cells, corners or directions", first.label(), t.label());
        }
        t.check()?;
    }
    let mut widths: Vec<f64> = tables.iter().flat_map(|t| t.widths()).collect();
    widths.sort_by(f64::total_cmp);
    widths.dedup_by(|a, b| (*a - *b).abs() < WIDTH_QUANTUM_NS / 2.0);
    Ok(widths.into_iter().map(|w| (w, tables.iter().map(|t| t.height_at(w)).fold(f64::INFINITY, f64::min))).collect())
}

/// Tables of the pins (cell, pin) that are not left out. One missed table of a pin takes out the
/// tables of every held state of that pin, because the envelope over the rest would lie above its
/// lowest immunity.
pub fn without_pins(tables: &[Table], left_out: &BTreeSet<(String, String)>) -> Vec<Table> {
    tables.iter().filter(|t| !left_out.contains(&(t.cell.clone(), t.pin.clone()))).cloned().collect()
}

/// What a search did at a width, for the manifest
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Use {
    /// Run at full height: the first run of a case and the knee search
    FullHeight,
    /// Bisected on height
    Bisection,
    /// A refinement probe, bisected on height, kept in the table or not
    Refinement,
    /// Settled without a run of its own, by the full-height runs at wider widths
    Inferred,
}

impl Use {
    pub fn parse(text: &str) -> Result<Use> {
        Ok(match text {
            "full_height" => Use::FullHeight,
            "bisection" => Use::Bisection,
            "refinement" => Use::Refinement,
            "inferred" => Use::Inferred,
            other => fail!("use {other} is not full_height, bisection, refinement or inferred"),
        })
    }
}

impl fmt::Display for Use {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Use::FullHeight => "full_height",
            Use::Bisection => "bisection",
            Use::Refinement => "refinement",
            Use::Inferred => "inferred",
        })
    }
}

/// One width that one search used
#[derive(Debug, Clone, PartialEq)]
pub struct ManifestRow {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub state: String,
    pub levels: String,
    pub direction: String,
    pub width_ns: f64,
    pub used: Use,
}

/// Manifest rows of one table's search, as a map from width text to the uses
pub fn manifest_widths<'a>(rows: &'a [ManifestRow], table: &Table) -> BTreeMap<String, Vec<&'a ManifestRow>> {
    let mut found: BTreeMap<String, Vec<&ManifestRow>> = BTreeMap::new();
    for row in rows.iter().filter(|r| {
        r.cell == table.cell
            && r.corner == table.corner
            && r.pin == table.pin
            && r.state == table.state
            && r.levels == table.levels
            && r.direction == table.direction()
    }) {
        found.entry(width_text(row.width_ns)).or_default().push(row);
    }
    found
}

/// Check every width of a table against the manifest of the searches, before any run: a width
/// that no search of this case used fails, naming the table
pub fn check_widths(table: &Table, manifest: &[ManifestRow]) -> Result<()> {
    let used = manifest_widths(manifest, table);
    let unknown: Vec<String> =
        table.points.iter().map(|p| width_text(p.width_ns)).filter(|w| !used.contains_key(w)).map(|w| format!("{w} ns")).collect();
    if !unknown.is_empty() {
        return Err(Error(format!(
            "immunity table of {} at {}: width {} is in no search's manifest, so no search used it",
            table.label(),
            table.corner,
            unknown.join(", ")
        )));
    }
    Ok(())
}

/// Immunity of one cell at one corner
#[derive(Debug, Clone, Default)]
pub struct Immunity {
    pub tables: Vec<Table>,
    pub manifest: Vec<ManifestRow>,
    /// Instance-runs, decks and ngspice analysis time of the searches
    pub runs: usize,
    pub decks: usize,
    pub analysis_seconds: f64,
}

// Glitch decks

pub const TEMPLATE: &str = include_str!("../templates/immunity.sp");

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
/// Search rounds of one cell and corner, knee search, bisection and refinement together
pub const MAX_SEARCH_ROUNDS: usize = 120;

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

// Searches

fn width_key(width_ns: f64) -> i64 {
    (width_ns / WIDTH_QUANTUM_NS).round() as i64
}

/// Bisection on height at one width. `lo` never flipped and `hi` flipped.
#[derive(Debug, Clone)]
struct Bisection {
    width_ns: f64,
    lo: f64,
    hi: f64,
    rounds: usize,
    flag: Flag,
    used: Use,
    role: Role,
    long_settle: bool,
    done: bool,
}

/// Place of a bisection in its table
#[derive(Debug, Clone, Copy, PartialEq)]
enum Role {
    /// A width of the table
    Table,
    /// A refinement probe between two table widths, not decided yet
    Probe { left: f64, right: f64 },
    /// A probe that interpolation met, kept only in the manifest
    Passed,
}

impl Bisection {
    fn new(width_ns: f64, lo: f64, hi: f64, flag: Flag, used: Use, role: Role) -> Bisection {
        Bisection { width_ns, lo, hi, rounds: 0, flag, used, role, long_settle: false, done: hi - lo <= RESOLUTION_V }
    }

    fn height(&self) -> f64 {
        (self.lo + self.hi) / 2.0
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Stage {
    /// Full height at the widest width
    First,
    /// Search on width at full height for the narrowest width that flips
    Knee,
    /// Bisections on height at the knee and the widths above it, then refinement
    Heights,
    Done,
}

/// One request of a round: the glitch and the bisection it feeds (None for a full-height run)
#[derive(Debug, Clone)]
struct Request {
    glitch: Glitch,
    bisection: Option<usize>,
}

/// Every search of one case
#[derive(Debug, Clone)]
struct CaseSearch {
    case: Case,
    closed_state: bool,
    vdd: f64,
    stage: Stage,
    /// Widest width known to hold and narrowest known to flip at full height
    hold: Option<f64>,
    flip: Option<f64>,
    knee: Option<f64>,
    full_long_settle: bool,
    bisections: Vec<Bisection>,
    /// Intervals between table widths that refinement has passed
    passed: Vec<(i64, i64)>,
    runs: BTreeMap<i64, usize>,
    keys: BTreeMap<i64, String>,
    manifest: Vec<(f64, Use)>,
}

/// Widths of the knee search at full height, narrowest first
fn ladder() -> Vec<f64> {
    let mut widths = vec![NARROWEST_NS];
    widths.extend(WIDTHS_NS);
    widths
}

impl CaseSearch {
    fn new(case: Case, closed_state: bool, vdd: f64) -> CaseSearch {
        CaseSearch {
            case,
            closed_state,
            vdd,
            stage: Stage::First,
            hold: None,
            flip: None,
            knee: None,
            full_long_settle: false,
            bisections: Vec::new(),
            passed: Vec::new(),
            runs: BTreeMap::new(),
            keys: BTreeMap::new(),
            manifest: Vec::new(),
        }
    }

    fn glitch(&self, width_ns: f64, height_v: f64, long_settle: bool) -> Glitch {
        Glitch { case: self.case.clone(), width_ns, height_v, settle_factor: if long_settle { RETRY_FACTOR } else { 1.0 } }
    }

    fn widest() -> f64 {
        WIDTHS_NS[WIDTHS_NS.len() - 1]
    }

    /// Next width of the knee search, or None once the knee is found
    fn knee_width(&self) -> Option<f64> {
        let flip = self.flip.expect("the knee search starts from a flip");
        let inside: Vec<f64> = ladder().into_iter().filter(|w| *w < flip && self.hold.is_none_or(|h| *w > h)).collect();
        if !inside.is_empty() {
            return Some(inside[(inside.len() - 1) / 2]);
        }
        let hold = self.hold?;
        if flip / hold <= KNEE_RATIO {
            return None;
        }
        let middle = quantise((hold * flip).sqrt());
        (middle > hold && middle < flip).then_some(middle)
    }

    fn requests(&self) -> Vec<Request> {
        match self.stage {
            Stage::First => vec![Request { glitch: self.glitch(Self::widest(), self.vdd, self.full_long_settle), bisection: None }],
            Stage::Knee => match self.knee_width() {
                Some(w) => vec![Request { glitch: self.glitch(w, self.vdd, self.full_long_settle), bisection: None }],
                None => Vec::new(),
            },
            Stage::Heights => self
                .bisections
                .iter()
                .enumerate()
                .filter(|(_, b)| !b.done)
                .map(|(i, b)| Request { glitch: self.glitch(b.width_ns, b.height(), b.long_settle), bisection: Some(i) })
                .collect(),
            Stage::Done => Vec::new(),
        }
    }

    fn record(&mut self, width_ns: f64, used: Use, key: &str) {
        *self.runs.entry(width_key(width_ns)).or_default() += 1;
        self.keys.insert(width_key(width_ns), key.to_string());
        if !self.manifest.iter().any(|(w, u)| width_key(*w) == width_key(width_ns) && *u == used) {
            self.manifest.push((width_ns, used));
        }
    }

    /// Take the outcome of one request
    fn feed(&mut self, request: &Request, outcome: Outcome, key: &str) -> Result<()> {
        let label = request.glitch.label();
        match request.bisection {
            None => {
                self.record(request.glitch.width_ns, Use::FullHeight, key);
                match outcome {
                    Outcome::Unresolved if !self.full_long_settle => self.full_long_settle = true,
                    Outcome::Unresolved => {
                        fail!("{label}: the output was unresolved twice, the second time after a settle {RETRY_FACTOR} times as long")
                    }
                    Outcome::Held => {
                        self.full_long_settle = false;
                        self.hold = Some(request.glitch.width_ns);
                    }
                    Outcome::Flipped => {
                        self.full_long_settle = false;
                        self.flip = Some(request.glitch.width_ns);
                    }
                }
            }
            Some(index) => {
                let used = self.bisections[index].used;
                self.record(request.glitch.width_ns, used, key);
                let b = &mut self.bisections[index];
                match outcome {
                    Outcome::Unresolved if !b.long_settle => {
                        b.long_settle = true;
                        return Ok(());
                    }
                    Outcome::Unresolved => {
                        fail!("{label}: the output was unresolved twice, the second time after a settle {RETRY_FACTOR} times as long")
                    }
                    Outcome::Held => b.lo = request.glitch.height_v,
                    Outcome::Flipped => b.hi = request.glitch.height_v,
                }
                b.long_settle = false;
                b.rounds += 1;
                if b.hi - b.lo <= RESOLUTION_V {
                    b.done = true;
                } else if b.rounds >= MAX_ROUNDS {
                    fail!("{label}: the height bisection is still {:.2} mV wide after {MAX_ROUNDS} rounds", (b.hi - b.lo) * 1e3);
                }
            }
        }
        Ok(())
    }

    /// Move to the next stage once the current one has nothing left to run
    fn advance(&mut self) -> Result<()> {
        loop {
            match self.stage {
                Stage::First => {
                    if self.full_long_settle || (self.hold.is_none() && self.flip.is_none()) {
                        return Ok(());
                    }
                    if self.flip.is_some() {
                        self.stage = Stage::Knee;
                    } else {
                        self.stage = Stage::Done;
                        return Ok(());
                    }
                }
                Stage::Knee => {
                    if self.full_long_settle || self.knee_width().is_some() {
                        return Ok(());
                    }
                    let knee = self.flip.expect("flipped");
                    self.knee = Some(knee);
                    self.bisections.push(Bisection::new(knee, 0.0, self.vdd, Flag::Knee, Use::Bisection, Role::Table));
                    for w in WIDTHS_NS.iter().copied().filter(|w| width_key(*w) > width_key(knee)) {
                        self.bisections.push(Bisection::new(w, 0.0, self.vdd, Flag::Measured, Use::Bisection, Role::Table));
                    }
                    self.stage = Stage::Heights;
                }
                Stage::Heights => {
                    if self.bisections.iter().any(|b| !b.done) {
                        return Ok(());
                    }
                    self.settle_probes();
                    if !self.open_probes() {
                        self.stage = Stage::Done;
                    }
                    return Ok(());
                }
                Stage::Done => return Ok(()),
            }
        }
    }

    /// Bisections that belong to the table: the knee, the widths above it and every probe that
    /// joined
    fn table_bisections(&self) -> Vec<&Bisection> {
        let mut kept: Vec<&Bisection> = self.bisections.iter().filter(|b| b.done && b.role == Role::Table).collect();
        kept.sort_by(|a, b| a.width_ns.total_cmp(&b.width_ns));
        kept
    }

    /// Decide every finished probe: it joins the table where linear interpolation between its
    /// neighbours misses it by more than half the tolerance, and otherwise passes the interval
    fn settle_probes(&mut self) {
        let heights: Vec<(f64, f64)> = self.table_bisections().iter().map(|b| (b.width_ns, b.lo)).collect();
        let find = |w: f64| heights.iter().find(|(x, _)| width_key(*x) == width_key(w)).map(|(_, h)| *h);
        for b in self.bisections.iter_mut().filter(|b| b.done) {
            let Role::Probe { left, right } = b.role else { continue };
            let (Some(h_left), Some(h_right)) = (find(left), find(right)) else { continue };
            let share = (b.width_ns - left) / (right - left);
            let interpolated = h_left + share * (h_right - h_left);
            if (interpolated - b.lo).abs() > tolerance(b.lo) / 2.0 {
                b.role = Role::Table;
            } else {
                b.role = Role::Passed;
                self.passed.push((width_key(left), width_key(right)));
            }
        }
    }

    /// Start a probe in every interval whose ends differ by more than the tolerance, until the
    /// table is full. Returns whether a probe is open.
    fn open_probes(&mut self) -> bool {
        let points: Vec<(f64, f64, f64)> = self.table_bisections().iter().map(|b| (b.width_ns, b.lo, b.hi)).collect();
        // The flagged widths below the knee count toward the table's size
        let below = self.knee.map_or(0, |knee| WIDTHS_NS.iter().filter(|w| width_key(**w) < width_key(knee)).count());
        let mut count = points.len() + below;
        let mut started = false;
        for pair in points.windows(2) {
            let ((wa, lo_a, hi_a), (wb, lo_b, _)) = (pair[0], pair[1]);
            let key = (width_key(wa), width_key(wb));
            if self.passed.contains(&key) || count >= MAX_POINTS {
                continue;
            }
            let probing = self.bisections.iter().any(|b| match b.role {
                Role::Probe { left, right } => (width_key(left), width_key(right)) == key,
                _ => false,
            });
            if probing || (lo_a - lo_b).abs() <= tolerance(lo_a.min(lo_b)) {
                continue;
            }
            let middle = quantise((wa * wb).sqrt());
            if !(middle > wa && middle < wb) {
                continue;
            }

            // The curve falls with width, so the neighbours bracket the probe
            let (lo, hi) = if lo_b < hi_a { (lo_b, hi_a) } else { (0.0, self.vdd) };
            self.bisections.push(Bisection::new(middle, lo, hi, Flag::Measured, Use::Refinement, Role::Probe { left: wa, right: wb }));
            count += 1;
            started = true;
        }
        started || self.bisections.iter().any(|b| !b.done)
    }

    /// The finished table and this case's manifest rows
    fn finish(&self, cell: &str, corner: &str, observed: &str) -> Result<(Table, Vec<ManifestRow>)> {
        if self.stage != Stage::Done {
            fail!("{}: the search did not finish", self.case.label());
        }
        let key_at = |w: f64| self.keys.get(&width_key(w)).cloned();
        let runs_at = |w: f64| self.runs.get(&width_key(w)).copied().unwrap_or(0);
        let mut points = Vec::new();
        let mut manifest = self.manifest.clone();
        match self.knee {
            None => {
                // No flip at full height and the widest width: nothing narrower flips either
                let run = key_at(Self::widest()).ok_or_else(|| Error(format!("{}: no full-height run", self.case.label())))?;
                for w in WIDTHS_NS {
                    points.push(Point { width_ns: w, height_v: self.vdd, flag: Flag::NoFlip, runs: runs_at(w), run: run.clone() });
                    if runs_at(w) == 0 {
                        manifest.push((w, Use::Inferred));
                    }
                }
            }
            Some(knee) => {
                for w in WIDTHS_NS.iter().copied().filter(|w| width_key(*w) < width_key(knee)) {
                    let run = match key_at(w) {
                        Some(run) => run,
                        None => {
                            manifest.push((w, Use::Inferred));
                            let hold = self.hold.and_then(key_at);
                            hold.ok_or_else(|| Error(format!("{}: no run held below the knee", self.case.label())))?
                        }
                    };
                    points.push(Point { width_ns: w, height_v: self.vdd, flag: Flag::BelowKnee, runs: runs_at(w), run });
                }
                for b in self.table_bisections() {
                    let run = key_at(b.width_ns).ok_or_else(|| {
                        Error(format!("{}: no run settled the point at {} ns", self.case.label(), width_text(b.width_ns)))
                    })?;
                    points.push(Point { width_ns: b.width_ns, height_v: b.lo, flag: b.flag, runs: runs_at(b.width_ns), run });
                }
            }
        }
        points.sort_by(|a, b| a.width_ns.total_cmp(&b.width_ns));
        let table = Table {
            cell: cell.to_string(),
            corner: corner.to_string(),
            pin: self.case.pin.clone(),
            state: self.case.state.clone(),
            levels: self.case.levels_text(),
            held_high: self.case.held(),
            stored: self.case.stored,
            observed: observed.to_string(),
            closed_state: self.closed_state,
            vdd: self.vdd,
            points,
        };
        table.check()?;
        manifest.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
        let rows = manifest
            .into_iter()
            .map(|(w, used)| ManifestRow {
                cell: cell.to_string(),
                corner: corner.to_string(),
                pin: table.pin.clone(),
                state: table.state.clone(),
                levels: table.levels.clone(),
                direction: table.direction().to_string(),
                width_ns: w,
                used,
            })
            .collect();
        Ok((table, rows))
    }
}

/// Run the searches of every case of every input pin of one cell at one corner, one round at a
/// time, each round's glitches in decks of similar length
pub fn characterise(description: &Description, subckt: &Subckt, corner: &Corner, runner: &Runner) -> Result<Immunity> {
    let mut searches = Vec::new();
    for pin in &description.inputs {
        for case in description.immunity_cases(pin)? {
            searches.push(CaseSearch::new(case, description.is_data(pin), corner.vdd));
        }
    }
    let mut result = Immunity::default();
    for round in 1.. {
        if round > MAX_SEARCH_ROUNDS {
            fail!("{} at {}: the immunity searches did not finish in {MAX_SEARCH_ROUNDS} rounds", description.name, corner.name);
        }
        for search in searches.iter_mut() {
            search.advance()?;
        }
        let requests: Vec<(usize, Request)> =
            searches.iter().enumerate().flat_map(|(s, search)| search.requests().into_iter().map(move |r| (s, r))).collect();
        if requests.is_empty() {
            break;
        }
        let glitches: Vec<Glitch> = requests.iter().map(|(_, r)| r.glitch.clone()).collect();
        let groups = group(&glitches);
        let mut decks = Vec::new();
        let mut plans = Vec::new();
        for members in &groups {
            let chosen: Vec<Glitch> = members.iter().map(|i| glitches[*i].clone()).collect();
            let (deck, plan) = glitch_deck(description, subckt, corner, &chosen, 1.0)?;
            decks.push(deck);
            plans.push(plan);
        }
        let outputs = runner.run_all_read(&decks, |index, key, output| {
            Ok((read_glitches(&plans[index], output, &decks[index].name)?, key[..12].to_string(), output.analysis_seconds))
        });
        let mut errors = Vec::new();
        for ((members, output), deck) in groups.iter().zip(outputs).zip(&decks) {
            match output {
                Ok((outcomes, key, seconds)) => {
                    result.analysis_seconds += seconds;
                    result.decks += 1;
                    result.runs += members.len();
                    for (member, outcome) in members.iter().zip(outcomes) {
                        let (s, request) = &requests[*member];
                        if let Err(e) = searches[*s].feed(request, outcome, &key) {
                            errors.push(format!("deck {}: {e}", deck.name));
                        }
                    }
                }
                Err(e) => errors.push(e.0),
            }
        }
        if !errors.is_empty() {
            fail!(
                "{} at {}: {} immunity runs failed in round {round}:\n{}",
                description.name,
                corner.name,
                errors.len(),
                errors.join("\n")
            );
        }
    }
    for search in &searches {
        let (table, rows) = search.finish(&description.name, &corner.name, &description.observed)?;
        result.tables.push(table);
        result.manifest.extend(rows);
    }
    Ok(result)
}

/// Bisect the height of one case at one width on its own, with the maximum step divided by
/// `step_divider`. Returns the highest height that held and the lowest that flipped.
pub fn bisect(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    runner: &Runner,
    case: &Case,
    width_ns: f64,
    step_divider: f64,
) -> Result<(f64, f64)> {
    let mut bisection = Bisection::new(width_ns, 0.0, corner.vdd, Flag::Measured, Use::Bisection, Role::Table);
    let mut search = CaseSearch::new(case.clone(), description.is_data(&case.pin), corner.vdd);
    search.stage = Stage::Heights;
    while !bisection.done {
        let glitch = search.glitch(width_ns, bisection.height(), bisection.long_settle);
        let (deck, plan) = glitch_deck(description, subckt, corner, std::slice::from_ref(&glitch), step_divider)?;
        let outcome = read_glitches(&plan, &runner.run(&deck)?, &deck.name)?[0];
        search.bisections = vec![bisection];
        search.feed(&Request { glitch, bisection: Some(0) }, outcome, "bisect")?;
        bisection = search.bisections.remove(0);
    }
    Ok((bisection.lo, bisection.hi))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    fn search(pin: &str, state: &str, vdd: f64) -> CaseSearch {
        let case = dfrbp().case_with(pin, state, None, &[]).unwrap();
        CaseSearch::new(case, false, vdd)
    }

    /// Run a search to its end, answering each request with `answer(width, height)`
    fn drive(search: &mut CaseSearch, answer: impl Fn(f64, f64) -> Outcome) -> Result<usize> {
        let mut runs = 0;
        for _ in 0..MAX_SEARCH_ROUNDS {
            search.advance()?;
            let requests = search.requests();
            if requests.is_empty() {
                return Ok(runs);
            }
            for r in &requests {
                runs += 1;
                search.feed(r, answer(r.glitch.width_ns, r.glitch.height_v), "0123456789ab")?;
            }
        }
        panic!("search did not end");
    }

    fn point(width_ns: f64, height_v: f64, flag: Flag) -> Point {
        Point { width_ns, height_v, flag, runs: 1, run: "r".into() }
    }

    fn table(points: Vec<Point>, held_high: bool, state: &str) -> Table {
        Table {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "RESET_B".into(),
            state: state.into(),
            levels: "CLK=0 D=0 RESET_B=1".into(),
            held_high,
            stored: true,
            observed: "Q".into(),
            closed_state: false,
            vdd: 1.2,
            points,
        }
    }

    #[test]
    fn flip_decision_just_past_half_the_swing_on_both_sides() {
        eprintln!("immunity: 50 % of the swing decides the flip for either stored value, and the band 10 % to 90 % is unresolved");
        let vdd = 1.2;
        assert!(past_flip_share(0.601, false, vdd));
        assert!(!past_flip_share(0.599, false, vdd));
        assert!(past_flip_share(0.599, true, vdd));
        assert!(!past_flip_share(0.601, true, vdd));
        assert_eq!(outcome(0.119, false, vdd).unwrap(), Outcome::Held);
        assert_eq!(outcome(0.121, false, vdd).unwrap(), Outcome::Unresolved);
        assert_eq!(outcome(1.081, false, vdd).unwrap(), Outcome::Flipped);
        assert_eq!(outcome(1.079, true, vdd).unwrap(), Outcome::Unresolved);
        assert_eq!(outcome(1.081, true, vdd).unwrap(), Outcome::Held);
        assert_eq!(outcome(0.119, true, vdd).unwrap(), Outcome::Flipped);
        assert!(outcome(f64::NAN, true, vdd).is_err());
        assert!(outcome(0.5, true, 0.0).is_err());
    }

    #[test]
    fn a_second_unresolved_end_is_an_error() {
        eprintln!("immunity: an unresolved end is run again with a long settle, and a second one fails");
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        s.advance().unwrap();
        let first = s.requests();
        assert_eq!(first[0].glitch.settle_factor, 1.0);
        s.feed(&first[0], Outcome::Unresolved, "k").unwrap();
        s.advance().unwrap();
        let again = s.requests();
        assert_eq!(again[0].glitch.settle_factor, RETRY_FACTOR);
        assert_eq!(again[0].glitch.width_ns, first[0].glitch.width_ns);
        assert!(again[0].glitch.settle_ns() > 4.0 * first[0].glitch.settle_ns() - 1e-12);
        let err = s.feed(&again[0], Outcome::Unresolved, "k").unwrap_err();
        assert!(err.0.contains("unresolved twice"), "{err}");

        // The same in a height bisection
        let mut b = search("RESET_B", "clk0_q1", 1.2);
        b.stage = Stage::Heights;
        b.bisections = vec![Bisection::new(0.5, 0.0, 1.2, Flag::Measured, Use::Bisection, Role::Table)];
        let r = b.requests();
        b.feed(&r[0], Outcome::Unresolved, "k").unwrap();
        let r = b.requests();
        assert_eq!(r[0].glitch.settle_factor, RETRY_FACTOR);
        assert!(b.feed(&r[0], Outcome::Unresolved, "k").is_err());
    }

    #[test]
    fn bisection_ends_at_a_millivolt_and_after_twelve_rounds() {
        eprintln!("immunity: 1.2 V closes to 1 mV in 11 rounds; a 4.5 V bracket is still 1.1 mV wide after 12 and fails");
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        s.stage = Stage::Heights;
        s.bisections = vec![Bisection::new(0.5, 0.0, 1.2, Flag::Measured, Use::Bisection, Role::Table)];
        let mut rounds = 0;
        while s.bisections[0].done == false {
            let r = s.requests();
            let o = if r[0].glitch.height_v > 0.6789 { Outcome::Flipped } else { Outcome::Held };
            s.feed(&r[0], o, "k").unwrap();
            rounds += 1;
        }
        let b = &s.bisections[0];
        assert_eq!(rounds, 11);
        assert!(b.hi - b.lo <= RESOLUTION_V && b.lo <= 0.6789 && b.hi > 0.6789, "{} to {}", b.lo, b.hi);

        let mut wide = search("RESET_B", "clk0_q1", 4.5);
        wide.stage = Stage::Heights;
        wide.bisections = vec![Bisection::new(0.5, 0.0, 4.5, Flag::Measured, Use::Bisection, Role::Table)];
        let mut last = Ok(());
        for _ in 0..MAX_ROUNDS {
            let r = wide.requests();
            last = wide.feed(&r[0], Outcome::Held, "k");
        }
        let err = last.unwrap_err();
        assert!(err.0.contains("after 12 rounds"), "{err}");
    }

    #[test]
    fn knee_of_a_case_that_flips_only_at_the_widest_width() {
        eprintln!("immunity: every narrower width holds, so the knee is 2 ns and the ladder below it is flagged");
        let mut s = search("CLK", "clk0_q0", 1.2);
        drive(&mut s, |w, h| if w >= 2.0 && h > 0.7 { Outcome::Flipped } else { Outcome::Held }).unwrap();
        let (t, manifest) = s.finish("c", "nominal", "Q").unwrap();
        let flags: Vec<(String, Flag)> = t.points.iter().map(|p| (width_text(p.width_ns), p.flag)).collect();
        eprintln!("immunity: {flags:?}");
        assert_eq!(t.knee().unwrap().width_ns, 2.0);
        assert_eq!(t.points.len(), 6);
        assert!(t.points[..5].iter().all(|p| p.flag == Flag::BelowKnee && p.height_v == 1.2));
        let knee = t.knee().unwrap();
        assert!(knee.height_v <= 0.7 && knee.height_v > 0.699, "{}", knee.height_v);

        // The search closed in on 2 ns from below, within the knee ratio
        let held: Vec<f64> = manifest.iter().filter(|r| r.used == Use::FullHeight && r.width_ns < 2.0).map(|r| r.width_ns).collect();
        let widest_held = held.iter().copied().fold(0.0, f64::max);
        assert!(2.0 / widest_held <= KNEE_RATIO, "{held:?}");
        for p in &t.points {
            assert!(manifest.iter().any(|r| width_text(r.width_ns) == width_text(p.width_ns)), "{} ns not in the manifest", p.width_ns);
        }
    }

    #[test]
    fn knee_search_ends_just_inside_the_knee_ratio() {
        eprintln!("immunity: 1.0199 over 1 ns ends the knee search, 1.0201 over 1 ns asks for one more width");
        let mut s = search("CLK", "clk0_q0", 1.2);
        s.stage = Stage::Knee;
        s.hold = Some(1.0);
        s.flip = Some(1.0199);
        assert_eq!(s.knee_width(), None);
        s.flip = Some(1.0201);
        let next = s.knee_width().unwrap();
        assert!(next > 1.0 && next < 1.0201, "{next}");
    }

    #[test]
    fn refinement_stops_at_sixteen_widths() {
        eprintln!("immunity: a curve that bends everywhere fills the table to 16 widths, the flagged ones below the knee counted");
        let curve = |w: f64| (0.9 + 0.25 * (w * 40.0).sin()).clamp(0.2, 1.19);
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        drive(&mut s, |w, h| if w >= 0.1 && h > curve(w) { Outcome::Flipped } else { Outcome::Held }).unwrap();
        let (t, _) = s.finish("c", "nominal", "Q").unwrap();
        eprintln!("immunity: {} widths, {} below the knee", t.points.len(), t.points.iter().filter(|p| p.flag == Flag::BelowKnee).count());
        assert_eq!(t.points.len(), MAX_POINTS);
    }

    #[test]
    fn case_that_never_flips_holds_the_supply_everywhere() {
        eprintln!("immunity: one run at full height and 2 ns; every width holds the supply, flagged");
        let mut s = search("RESET_B", "clk0_q0", 1.2);
        let runs = drive(&mut s, |_, _| Outcome::Held).unwrap();
        assert_eq!(runs, 1);
        let (t, manifest) = s.finish("c", "nominal", "Q").unwrap();
        assert_eq!(t.widths(), WIDTHS_NS.to_vec());
        assert!(t.points.iter().all(|p| p.flag == Flag::NoFlip && p.height_v == 1.2));
        assert_eq!(manifest.iter().filter(|r| r.used == Use::Inferred).count(), 5);
        assert_eq!(manifest.iter().filter(|r| r.used == Use::FullHeight).count(), 1);
    }

    #[test]
    fn refinement_joins_a_probe_that_interpolation_misses() {
        eprintln!("immunity: a curve that bends between 0.25 and 0.5 ns gets a probe there, and a straight stretch does not");
        // Height falls as 0.3 / width down to 0.6 V, which bends most at the narrow end
        let curve = |w: f64| (0.3 / w).max(0.6).min(1.19);
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        drive(&mut s, |w, h| if w >= 0.1 && h > curve(w) { Outcome::Flipped } else { Outcome::Held }).unwrap();
        let (t, manifest) = s.finish("c", "nominal", "Q").unwrap();
        let widths: Vec<String> = t.points.iter().map(|p| width_text(p.width_ns)).collect();
        eprintln!("immunity: widths {widths:?}");
        assert!(widths.contains(&"0.3536".to_string()), "{widths:?}");
        assert!(t.points.len() <= MAX_POINTS);
        for pair in t.points.windows(2).filter(|p| !p[0].flag.up_to_supply()) {
            let middle = (pair[0].width_ns * pair[1].width_ns).sqrt();
            let error = t.height_at(middle) - curve(middle);
            assert!(error.abs() <= tolerance(curve(middle)), "{} ns: {error} V", middle);
        }
        assert!(manifest.iter().any(|r| r.used == Use::Refinement));
    }

    #[test]
    fn interpolation_off_the_grid_and_in_the_last_interval() {
        eprintln!("immunity: heights that all differ, read between points, in the last interval, below the first and past the last");
        let t = table(
            vec![
                point(0.06, 1.2, Flag::BelowKnee),
                point(0.1, 1.1, Flag::Knee),
                point(0.25, 0.8, Flag::Measured),
                point(1.0, 0.65, Flag::Measured),
                point(2.0, 0.61, Flag::Measured),
            ],
            true,
            "clk0_q1",
        );
        assert!((t.height_at(0.08) - 1.15).abs() < 1e-12);
        assert!((t.height_at(0.175) - 0.95).abs() < 1e-12);
        assert!((t.height_at(1.5) - 0.63).abs() < 1e-12);
        assert_eq!(t.height_at(0.03), 1.2);
        assert_eq!(t.height_at(3.0), 0.61);
        assert!((t.height_at(2.0) - 0.61).abs() < 1e-12);
    }

    #[test]
    fn tolerance_just_past_each_bound() {
        eprintln!("immunity: 15 mV up to 300 mV, 5 % above it");
        assert_eq!(tolerance(0.299), 0.015);
        assert!((tolerance(0.301) - 0.01505).abs() < 1e-12);
        assert!((tolerance(1.0) - 0.05).abs() < 1e-12);
        assert_eq!(tolerance(0.0), 0.015);
    }

    #[test]
    fn envelope_takes_the_lowest_height_in_either_order() {
        eprintln!("immunity: two held states cross, and the envelope is the lower at every width of either");
        let a =
            table(vec![point(0.1, 1.1, Flag::Knee), point(0.5, 0.7, Flag::Measured), point(2.0, 0.62, Flag::Measured)], true, "clk0_q1");
        let b =
            table(vec![point(0.06, 1.2, Flag::BelowKnee), point(0.2, 1.0, Flag::Knee), point(2.0, 0.6, Flag::Measured)], true, "clk1_q1");
        let expected = [(0.06, 1.2), (0.1, 1.1), (0.2, 1.0), (0.5, 0.7), (2.0, 0.6)];
        for tables in [vec![&a, &b], vec![&b, &a]] {
            let e = envelope(&tables).unwrap();
            assert_eq!(e.len(), expected.len());
            for ((w, h), (ew, eh)) in e.iter().zip(expected) {
                assert!((w - ew).abs() < 1e-12 && (h - eh).abs() < 1e-9, "{e:?}");
            }
        }
        let mut low = b.clone();
        low.held_high = false;
        assert!(envelope(&[&a, &low]).is_err());
        assert!(envelope(&[]).is_err());
    }

    #[test]
    fn one_missed_state_takes_out_every_table_of_its_pin() {
        eprintln!("immunity: RESET_B misses in clk0_q1 only, and its clk1_q1 and reset tables go too, while CLK stays");
        let mut reset_low = table(vec![point(2.0, 0.6, Flag::Measured)], true, "clk1_q1");
        reset_low.points[0].height_v = 0.63;
        let mut reset_high = table(vec![point(2.0, 1.2, Flag::NoFlip)], false, "reset");
        reset_high.stored = false;
        let mut clock = table(vec![point(2.0, 0.61, Flag::Measured)], true, "clk1_q1");
        clock.pin = "CLK".into();
        let tables = vec![table(vec![point(2.0, 0.62, Flag::Measured)], true, "clk0_q1"), reset_low, reset_high, clock];
        let missed: BTreeSet<(String, String)> = [("sg13g2_dfrbp_1".to_string(), "RESET_B".to_string())].into();
        let kept = without_pins(&tables, &missed);
        assert_eq!(kept.len(), 1);
        assert_eq!(kept[0].pin, "CLK");
        assert_eq!(without_pins(&tables, &BTreeSet::new()).len(), 4);
    }

    #[test]
    fn table_shape_is_checked() {
        eprintln!("immunity: widths out of order, a flagged point off the supply or a height past it fail");
        let good = table(vec![point(0.06, 1.2, Flag::BelowKnee), point(0.1, 1.1, Flag::Knee)], true, "s");
        good.check().unwrap();
        let mut t = good.clone();
        t.points.reverse();
        assert!(t.check().is_err());
        let mut t = good.clone();
        t.points[0].height_v = 1.2 - 1e-6;
        assert!(t.check().is_err());
        let mut t = good.clone();
        t.points[1].height_v = 1.2 + 1e-6;
        assert!(t.check().is_err());
        let mut t = good.clone();
        t.points[1].height_v = -1e-9;
        assert!(t.check().is_err());
    }

    #[test]
    fn widths_outside_the_manifest_fail_naming_the_table() {
        eprintln!("immunity: a width a thousand times the searched one is in no manifest row");
        let t = table(vec![point(0.06, 1.2, Flag::BelowKnee), point(0.1, 1.1, Flag::Knee)], true, "clk0_q1");
        let row = |w: f64, used: Use| ManifestRow {
            cell: t.cell.clone(),
            corner: t.corner.clone(),
            pin: t.pin.clone(),
            state: t.state.clone(),
            levels: t.levels.clone(),
            direction: "down".into(),
            width_ns: w,
            used,
        };
        let manifest = vec![row(0.06, Use::Inferred), row(0.1, Use::Bisection)];
        check_widths(&t, &manifest).unwrap();
        let mut wide = t.clone();
        wide.points[1].width_ns = 100.0;
        let err = check_widths(&wide, &manifest).unwrap_err();
        assert!(err.0.contains("width 100 ns is in no search's manifest") && err.0.contains("RESET_B clk0_q1"), "{err}");
        let mut other = manifest.clone();
        other[1].state = "clk1_q1".into();
        assert!(check_widths(&t, &other).is_err());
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
