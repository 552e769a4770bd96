// Noise immunity
use std::collections::BTreeMap;
use std::fmt;

use crate::error::{Error, Result};
use crate::fail;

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
    /// Level stored in the held state
    pub stored: bool,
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
