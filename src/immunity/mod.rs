// Noise immunity
pub mod decks;
pub mod search;
pub mod verify;

use std::collections::{BTreeMap, BTreeSet};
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

/// A case whose search stopped on a run that failed, such as one that ngspice aborted
#[derive(Debug, Clone, PartialEq)]
pub struct Failure {
    pub pin: String,
    pub case: String,
    /// The failure as the run reported it, with its run folder
    pub reason: String,
}

/// Immunity of one cell at one corner
#[derive(Debug, Clone, Default)]
pub struct Immunity {
    /// Tables of the pins whose every case finished
    pub tables: Vec<Table>,
    pub manifest: Vec<ManifestRow>,
    /// Cases that failed. Every table of their pins is left out of `tables`.
    pub failures: Vec<Failure>,
    /// Glitch runs, loop decks and ngspice analysis time of the searches
    pub runs: usize,
    pub decks: usize,
    pub analysis_seconds: f64,
}

#[cfg(test)]
mod tests {
    use super::*;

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
}
