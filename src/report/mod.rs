// Report
pub mod plot;
pub mod timing_errors;
pub mod worst;

use std::fmt::Write as _;
use std::process::Output;

use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use std::path::Path;

use crate::immunity::{self, Immunity, Table};
use crate::kit::CardLimits;
use crate::liberty::LeftOut;
use crate::noise_table::NoiseFile;
use crate::threshold::Thresholds;
use crate::threshold::verify::{LIMIT_V, PinCheck};
use crate::timing::Tables;
use plot::{CornerThresholds as PlotThresholds, Curve, CurvePoint, HistogramPlot, ImmunityPlot, ThresholdPlot};
use worst::{CornerCurve, Margin};

pub struct CornerTiming<'a> {
    pub corner: &'a Corner,
    pub cell: &'a str,
    pub tables: &'a Tables,
    pub seconds: f64,
}

pub struct CornerThresholds<'a> {
    pub corner: &'a Corner,
    pub cell: &'a str,
    pub thresholds: &'a Thresholds,
    /// Reference ramps of the verification and their ngspice analysis time (s)
    pub ramps: usize,
    pub ramp_seconds: f64,
}

pub struct CornerImmunity<'a> {
    pub corner: &'a Corner,
    pub cell: &'a str,
    pub immunity: &'a Immunity,
    /// Verification runs and decks, and their ngspice analysis time (s)
    pub check_runs: usize,
    pub check_decks: usize,
    pub check_seconds: f64,
}

/// Verdict of one pin's immunity at one corner: whether it passed and its worst measured figure
#[derive(Debug, Clone, PartialEq)]
pub struct ImmunityVerdict {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub passes: bool,
    pub summary: String,
}

fn volts_and_share(volts: f64, corner: &Corner) -> String {
    format!("{volts:.3} V ({:.1} % of {:.2} V)", volts / corner.vdd * 100.0, corner.vdd)
}

fn corner_mark(corner: &Corner) -> &'static str {
    if corner.extrapolated { ", extrapolated" } else { "" }
}

/// Date and time to the minute in UTC of a count of seconds since 1970
pub fn utc_minute(seconds: u64) -> String {
    // Civil date from a day count (days_from_civil inverted, as in H. Hinnant's date algorithms)
    let days = seconds / 86_400;
    let of_day = seconds % 86_400;
    let shifted = days + 719_468;
    let era = shifted / 146_097;
    let day_of_era = shifted % 146_097;
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_from_march = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_from_march + 2) / 5 + 1;
    let month = if month_from_march < 10 { month_from_march + 3 } else { month_from_march - 9 };
    let year = era * 400 + year_of_era + u64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02} {:02}:{:02} UTC", of_day / 3600, of_day % 3600 / 60)
}

/// Short commit of a work tree from the output of `git rev-parse --short HEAD` and `git status
/// --porcelain`, marked when the tree holds uncommitted changes
pub fn commit_name(head: std::io::Result<Output>, status: std::io::Result<Output>) -> Result<String> {
    let commit = git_output("git rev-parse --short HEAD", head)?;
    let commit = commit.trim();
    if !(4..=64).contains(&commit.len()) || !commit.bytes().all(|b| b.is_ascii_hexdigit()) {
        fail!("git rev-parse --short HEAD printed `{commit}`, not a commit hash; {WHY_COMMIT}");
    }
    let changes = git_output("git status --porcelain", status)?;
    Ok(if changes.trim().is_empty() { commit.to_string() } else { format!("{commit} with uncommitted changes") })
}

const WHY_COMMIT: &str = "the report and the Liberty headers must name the commit that wrote them";

fn git_output(command: &str, output: std::io::Result<Output>) -> Result<String> {
    let output = output.map_err(|e| Error(format!("cannot run {command}: {e}; {WHY_COMMIT}")))?;
    if !output.status.success() {
        fail!("{command} failed ({}): {}; {WHY_COMMIT}", output.status, String::from_utf8_lossy(&output.stderr).trim());
    }
    String::from_utf8(output.stdout).map_err(|_| Error(format!("{command} printed text that is not UTF-8; {WHY_COMMIT}")))
}

pub struct Provenance {
    pub run: String,
    pub ngspice: String,
    pub decks_run: usize,
    pub cache_hits: usize,
}

pub fn extrapolation_note(corner: &Corner, card: &CardLimits) -> Option<String> {
    if !corner.extrapolated {
        return None;
    }
    Some(format!(
        "Corner {} runs at {:.2} V, {:.2} V over the lv model card's maximum drain-source voltage of {:.2} V, so every figure at this corner is extrapolated. \
         The corner is kept because burn-in is a deliberate over-stress and the paper's supply ratios keep the corners comparable.",
        corner.name,
        corner.vdd,
        corner.vdd - card.max_vds,
        card.max_vds
    ))
}

/// Everything the report is made of
pub struct Inputs<'a> {
    pub corners: &'a [&'a Corner],
    pub card: &'a CardLimits,
    pub timing: &'a [CornerTiming<'a>],
    pub thresholds: &'a [CornerThresholds<'a>],
    pub checks: &'a [PinCheck],
    pub immunity: &'a [CornerImmunity<'a>],
    pub immunity_checks: &'a [immunity::verify::PinCheck],
    pub verdicts: &'a [ImmunityVerdict],
    /// Noise tables as read back from build/noise, one for each corner
    pub written: &'a [(&'a Corner, NoiseFile)],
    pub left_out: &'a [LeftOut],
    pub provenance: &'a Provenance,
    /// Pins, as (cell, corner, pin), at which a sample ran only some of the immunity cases
    pub sampled_in_part: &'a std::collections::BTreeSet<(String, String, String)>,
}

pub fn write(inputs: &Inputs, plots: &[Plotted]) -> Result<String> {
    let Inputs { corners, card, timing, thresholds, checks, immunity, provenance, .. } = *inputs;
    let mut out = String::new();
    let _ = writeln!(out, "# OcCornerNoise report\n");
    let _ = writeln!(
        out,
        "Run: {}. Simulator: {}. ngspice processes run: {}, results taken from the cache: {} (each run of a loop deck is a result of its own).\n",
        provenance.run, provenance.ngspice, provenance.decks_run, provenance.cache_hits
    );

    let _ = writeln!(out, "## Corners\n");
    let _ = writeln!(out, "| Corner | Process section | Supply (V) | Ratio to nominal | Temperature (C) | Extrapolated |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for c in corners {
        let _ = writeln!(
            out,
            "| {} | {} | {:.3} | {} | {} | {} |",
            c.name,
            c.section,
            c.vdd,
            c.supply_ratio,
            c.temperature,
            if c.extrapolated { "yes" } else { "no" }
        );
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "The lv model card states a maximum drain-source voltage of {} V and a valid range of L = {} to {} um and W = {} to {} um, measured at {} C.\n",
        card.max_vds, card.l_min_um, card.l_max_um, card.w_min_um, card.w_max_um, card.tnom_c
    );
    for c in corners {
        if let Some(note) = extrapolation_note(c, card) {
            let _ = writeln!(out, "{note}\n");
        }
    }

    let _ = writeln!(out, "## Timing\n");
    let _ = writeln!(
        out,
        "Each point runs once for each edge group, in loop decks of up to {} runs. ngspice prints no analysis time for a run inside a control section, so each run is given an equal share of its process's CPU time.\n",
        crate::timing::POINTS_PER_LOOP
    );
    let _ = writeln!(
        out,
        "| Cell | Corner | Slews x loads | Points | Runs | Centres checked | Rounds | Tables missing interpolation | ngspice CPU (s) | Wall time (s) |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|");
    for t in timing {
        let _ = writeln!(
            out,
            "| {} | {} | {} x {} | {} | {} | {} | {} | {} | {:.0} | {:.0} |",
            t.cell,
            t.corner.name,
            t.tables.slews.len(),
            t.tables.loads.len(),
            t.tables.points_simulated,
            t.tables.runs,
            t.tables.centres_checked,
            t.tables.rounds,
            t.tables.misses.len(),
            t.tables.analysis_seconds,
            t.seconds
        );
    }
    let _ = writeln!(
        out,
        "\nPin capacitance is the charge drawn over one input ramp at the middle slew index, divided by the swing (pF, rise / fall). Each pin and edge has a deck of its own.\n"
    );
    let _ = writeln!(out, "| Cell | Corner | Pin | Rise | Fall |");
    let _ = writeln!(out, "|---|---|---|---|---|");
    for t in timing {
        for (pin, (rise, fall)) in &t.tables.capacitance {
            let _ = writeln!(out, "| {} | {} | {pin} | {rise:.5} | {fall:.5} |", t.cell, t.corner.name);
        }
    }
    let _ = writeln!(out, "\n| Cell | Corner | Capacitance decks | ngspice analysis (s) |");
    let _ = writeln!(out, "|---|---|---|---|");
    for t in timing {
        let _ = writeln!(out, "| {} | {} | {} | {:.1} |", t.cell, t.corner.name, t.tables.capacitance_decks, t.tables.capacitance_seconds);
    }

    write_thresholds(&mut out, thresholds, checks);
    write_immunity(&mut out, immunity, inputs.verdicts);
    write_worst(&mut out, inputs)?;
    write_misses(&mut out, inputs);
    write_plots(&mut out, plots);
    out.push('\n');
    out.push_str(&crate::report::timing_errors::placeholder());
    Ok(out)
}

fn write_thresholds(out: &mut String, thresholds: &[CornerThresholds], checks: &[PinCheck]) {
    let _ = writeln!(out, "\n## Unity-slope thresholds\n");
    let _ = writeln!(
        out,
        "VIL and VIH are the unity-gain points of each input's first-stage nodes in a DC sweep, the lowest VIL and the highest VIH over the held states. \
         Each written figure was compared with a transient ramp of the kit's netlist across the supply in 200 ns (limit {:.0} mV). \
         A pin that misses is left out of the Liberty file and the noise table.\n",
        LIMIT_V * 1e3
    );
    let _ =
        writeln!(out, "| Cell | Pin | Corner | VIL (mV) | VIH (mV) | Sweeps | Figures compared | Worst reference error (mV) | Written |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
    for t in thresholds {
        for (pin, (vil, vih)) in &t.thresholds.pins {
            let mut sweeps: Vec<(&str, &str, &str)> = t
                .thresholds
                .rows
                .iter()
                .filter(|r| &r.pin == pin)
                .map(|r| (r.state.as_str(), r.levels.as_str(), r.sweep.as_str()))
                .collect();
            sweeps.sort();
            sweeps.dedup();
            let check = checks.iter().find(|k| k.cell == t.cell && k.corner == t.corner.name && &k.pin == pin);
            let (compared, worst, written) = match check {
                Some(k) => (
                    k.compared.len().to_string(),
                    k.worst().map_or("none".into(), |w| format!("{:+.1}", w.error() * 1e3)),
                    if k.passes() { "yes" } else { "no, left out" },
                ),
                None => ("0".into(), "not verified".into(), "no, not verified"),
            };
            let _ = writeln!(
                out,
                "| {} | {pin} | {}{} | {:.1} | {:.1} | {} | {compared} | {worst} | {written} |",
                t.cell,
                t.corner.name,
                corner_mark(t.corner),
                vil * 1e3,
                vih * 1e3,
                sweeps.len()
            );
        }
    }

    let _ = writeln!(out, "\n| Cell | Corner | Sweeps | Sweep analysis (s) | Reference ramps | Ramp analysis (s) |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for t in thresholds {
        let _ = writeln!(
            out,
            "| {} | {} | {} | {:.0} | {} | {:.0} |",
            t.cell, t.corner.name, t.thresholds.sweeps, t.thresholds.analysis_seconds, t.ramps, t.ramp_seconds
        );
    }
}

/// Height of a table at a width as the report prints it: volts, or the flag where nothing up to
/// the supply flips there
fn height_text(table: &Table, width_ns: f64) -> String {
    let flagged = table.points.iter().all(|p| p.flag.up_to_supply())
        || table.knee().is_some_and(|k| width_ns < k.width_ns)
        || table.points.first().is_some_and(|p| width_ns < p.width_ns);
    if flagged { "no flip".into() } else { format!("{:.3}", table.height_at(width_ns)) }
}

fn write_immunity(out: &mut String, immunity: &[CornerImmunity], verdicts: &[ImmunityVerdict]) {
    let _ = writeln!(out, "\n## Noise immunity\n");
    let _ = writeln!(
        out,
        "Each table gives, for one input pin in one held state, the largest glitch height (V) that leaves the stored value unchanged, \
         against the glitch width at half height. The knee is the narrowest width that flips the state at full height, and narrower \
         glitches do not flip it up to the supply. Heights between widths are linear in width, as a Liberty reader takes them. \
         Each table was checked with direct runs of the kit's netlist one third of the way across each interval in log width, \
         and at 1.05 times and 1/1.05 of the knee, each glitch alone in its transient and started from the levels of every net \
         that its case's set-up sequence reached in a run of its own (tolerance 5 % or {:.0} mV, whichever is larger). Where both runs of a bracket pass, \
         the height is bisected between them to a sixteenth of the tolerance, and the model less that height is the measured error. \
         Closed-state tables of data pins stay out of the Liberty file.\n",
        immunity::TOLERANCE_V * 1e3
    );
    let _ = writeln!(
        out,
        "| Cell | Pin | Corner | Held state | Glitch | Knee (ns) | At the knee (V) | 0.12 ns (V) | 0.5 ns (V) | 2 ns (V) | Widths | Runs | Verification |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for c in immunity {
        for t in &c.immunity.tables {
            let (knee, at_knee) = match t.knee() {
                Some(k) => (immunity::width_text(k.width_ns), format!("{:.3}", k.height_v)),
                None => ("none".into(), "no flip".into()),
            };
            let verdict = verdicts
                .iter()
                .find(|v| v.cell == c.cell && v.corner == c.corner.name && v.pin == t.pin)
                .map_or("not verified".to_string(), |v| if v.passes { "pass".into() } else { "miss, left out".into() });
            let closed = if t.closed_state { ", closed state" } else { "" };
            let _ = writeln!(
                out,
                "| {} | {} | {}{} | {} {}{closed} | {} | {knee} | {at_knee} | {} | {} | {} | {} | {} | {verdict} |",
                c.cell,
                t.pin,
                c.corner.name,
                corner_mark(c.corner),
                t.state,
                t.levels,
                t.direction(),
                height_text(t, 0.12),
                height_text(t, 0.5),
                height_text(t, 2.0),
                t.points.len(),
                t.points.iter().map(|p| p.runs).sum::<usize>()
            );
        }
    }

    let _ = writeln!(out, "\n| Cell | Corner | Pin | Verification |");
    let _ = writeln!(out, "|---|---|---|---|");
    for v in verdicts {
        let _ = writeln!(out, "| {} | {} | {} | {}: {} |", v.cell, v.corner, v.pin, if v.passes { "pass" } else { "miss" }, v.summary);
    }

    let _ = writeln!(
        out,
        "\nEvery glitch is a run of its own in a loop deck, and the check runs and decks include the set-up runs of the cases.\n\n\
         | Cell | Corner | Held states | Search runs | Search decks | Search analysis (s) | Check runs | Check decks | Check analysis (s) |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
    for c in immunity {
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {:.0} | {} | {} | {:.0} |",
            c.cell,
            c.corner.name,
            c.immunity.tables.len(),
            c.immunity.runs,
            c.immunity.decks,
            c.immunity.analysis_seconds,
            c.check_runs,
            c.check_decks,
            c.check_seconds
        );
    }
}

/// Noise tables of every corner as written into a folder (`<corner>.csv`). A missing or
/// unreadable table fails, because the worst corners would be ranked without it.
pub fn read_written<'a>(folder: &Path, corners: &[&'a Corner]) -> Result<Vec<(&'a Corner, NoiseFile)>> {
    let mut written = Vec::new();
    for corner in corners {
        let path = folder.join(format!("{}.csv", corner.name));
        let file = crate::noise_table::read_file(&path)
            .map_err(|e| Error(format!("{e}; the report reads every corner's noise table back for its worst corners and plots")))?;
        written.push((*corner, file));
    }
    Ok(written)
}

/// Corner name as the worst-corner tables print it
fn corner_name(corner: &Corner) -> String {
    format!("{}{}", corner.name, if corner.extrapolated { " (extrapolated)" } else { "" })
}

/// Corners of the run that have no figure for a pin
fn missing_text(corners: &[&Corner], present: &[&str]) -> String {
    let missing: Vec<&str> = corners.iter().map(|c| c.name.as_str()).filter(|n| !present.contains(n)).collect();
    if missing.is_empty() { "none".into() } else { missing.join(", ") }
}

/// Tables of one pin and glitch direction across the corners, keyed by cell, pin, direction and
/// kind
type PinKey = (String, String, bool, bool);

fn pin_keys(written: &[(&Corner, NoiseFile)]) -> Vec<PinKey> {
    let mut keys: Vec<PinKey> =
        written.iter().flat_map(|(_, f)| f.tables.iter().map(|t| (t.cell.clone(), t.pin.clone(), t.held_high, t.closed_state))).collect();
    keys.sort();
    keys.dedup();
    keys
}

fn write_worst(out: &mut String, inputs: &Inputs) -> Result<()> {
    let corners = inputs.corners;
    let run = &inputs.provenance.run;
    let _ = writeln!(out, "\n## Worst corners\n");
    let _ = writeln!(
        out,
        "No corner is worst for every pin and noise component, so each is ranked on its own. Figures are those of run {run}, \
         as read back from the written files, in volts and as a share of their corner's supply. \
         A corner whose figure lies within {:.0} mV (the searches' resolution) of the lowest is named with it. \
         A corner that has no written figure for a pin (not run, or left out for a miss) is not ranked, and the table names it.\n",
        worst::TIE_V * 1e3
    );

    // Threshold margins
    let _ = writeln!(
        out,
        "The low side is ranked by VIL, the high side by the corner's supply less VIH, never by VIH itself, because the supplies differ.\n"
    );
    let _ = writeln!(out, "| Cell | Pin | Smallest low-side margin | Smallest high-side margin | Not ranked |");
    let _ = writeln!(out, "|---|---|---|---|---|");
    let mut pins: Vec<(&str, &String)> =
        inputs.thresholds.iter().flat_map(|t| t.thresholds.pins.keys().map(move |p| (t.cell, p))).collect();
    pins.sort();
    pins.dedup();
    for (cell, pin) in pins {
        let margins: Vec<Margin> = corners
            .iter()
            .filter_map(|c| {
                let t = inputs.thresholds.iter().find(|t| t.cell == cell && t.corner.name == c.name)?;
                let passed = inputs.checks.iter().any(|k| k.cell == cell && k.corner == c.name && &k.pin == pin && k.passes());
                let (vil, vih) = t.thresholds.pins.get(pin)?;
                passed.then_some(Margin { corner: c, vil: *vil, vih: *vih })
            })
            .collect();
        let named = |found: Vec<(&Corner, f64)>| {
            if found.is_empty() {
                return "none written".to_string();
            }
            found.iter().map(|(c, v)| format!("{}: {}", corner_name(c), volts_and_share(*v, c))).collect::<Vec<_>>().join("; ")
        };
        let present: Vec<&str> = margins.iter().map(|m| m.corner.name.as_str()).collect();
        let _ = writeln!(
            out,
            "| {cell} | {pin} | {} | {} | {} |",
            named(worst::worst_low(&margins)?),
            named(worst::worst_high(&margins)?),
            missing_text(corners, &present)
        );
    }

    // Immunity ranges
    let _ = writeln!(
        out,
        "\nImmunity is ranked in volts at every width, over the envelope of the held states that the Liberty file holds. \
         A range ends at a width of some corner's table, at a knee, or where two corners' curves cross. \
         A corner that does not flip up to its supply over a range is never the worst there. \
         A corner at which the CI sample ran only some of a pin's cases is not ranked for that pin, because its envelope \
         would stand on fewer held states than the others'. \
         Closed-state tables of data pins are in the noise table only.\n"
    );
    let _ = writeln!(out, "| Cell | Pin | Glitch | Widths (ns) | Lowest immunity | Narrow end | Wide end | Not ranked |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|");
    for (cell, pin, held_high, closed) in pin_keys(inputs.written) {
        let mut curves = Vec::new();
        for (corner, file) in inputs.written {
            if inputs.sampled_in_part.contains(&(cell.clone(), corner.name.clone(), pin.clone())) {
                continue;
            }
            let tables: Vec<&Table> = file
                .tables
                .iter()
                .filter(|t| t.cell == cell && t.pin == pin && t.held_high == held_high && t.closed_state == closed)
                .collect();
            if !tables.is_empty() {
                curves.push(CornerCurve::of(corner, &tables)?);
            }
        }
        let present: Vec<&str> = curves.iter().map(|c| c.corner.name.as_str()).collect();
        let glitch = format!(
            "{} ({}{})",
            immunity::direction_name(held_high),
            if closed { "closed states, " } else { "" },
            if closed { "noise table only".to_string() } else { immunity::liberty_group(held_high).to_string() }
        );
        for range in worst::worst_ranges(&curves)? {
            let widths = format!("{} to {}", immunity::width_text(range.from_ns), immunity::width_text(range.to_ns));
            if range.worst.is_empty() {
                let _ = writeln!(
                    out,
                    "| {cell} | {pin} | {glitch} | {widths} | no flip up to the supply at any corner | | | {} |",
                    missing_text(corners, &present)
                );
                continue;
            }
            let names: Vec<String> = range.worst.iter().map(|(c, _, _)| corner_name(c)).collect();
            let ends = |pick: fn(&(&Corner, f64, f64)) -> f64| {
                range.worst.iter().map(|w| volts_and_share(pick(w), w.0)).collect::<Vec<_>>().join("; ")
            };
            let _ = writeln!(
                out,
                "| {cell} | {pin} | {glitch} | {widths} | {} | {} | {} | {} |",
                names.join(", "),
                ends(|w| w.1),
                ends(|w| w.2),
                missing_text(corners, &present)
            );
        }
    }
    Ok(())
}

/// Measured error of a left-out item and its limit, from its verification
fn measured_error(inputs: &Inputs, left: &LeftOut) -> (String, String) {
    let pin = left.arc.split(' ').next().unwrap_or("");
    if left.arc.ends_with("input_voltage") {
        let check = inputs.checks.iter().find(|k| k.cell == left.cell && k.corner == left.corner && k.pin == pin);
        if let Some(worst) = check.and_then(|k| k.worst()) {
            return (format!("{:+.1} mV", worst.error() * 1e3), format!("{:.0} mV", LIMIT_V * 1e3));
        }
    }
    if left.arc.ends_with("noise_immunity") {
        let check = inputs.immunity_checks.iter().find(|k| k.cell == left.cell && k.corner == left.corner && k.pin == pin);
        if let Some(worst) = check.and_then(|k| k.worst()) {
            if worst.holds_at_supply {
                return ("no flip up to the supply past the knee".into(), "a flip".into());
            }
            return (format!("{:+.1} mV", worst.error() * 1e3), format!("{:.1} mV", worst.tolerance() * 1e3));
        }
    }
    ("none measured".into(), "see the reason".into())
}

fn write_misses(out: &mut String, inputs: &Inputs) {
    let _ = writeln!(out, "\n## Left out of the libraries\n");
    if inputs.left_out.is_empty() {
        let _ = writeln!(out, "Nothing was left out.");
        return;
    }
    let _ = writeln!(out, "| Cell | Corner | Left out | Measured error | Limit | Reason |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for l in inputs.left_out {
        let (error, limit) = measured_error(inputs, l);
        let _ = writeln!(out, "| {} | {} | {} | {error} | {limit} | {} |", l.cell, l.corner, l.arc, l.reason);
    }
}

/// A plot written beside the report, with what it shows
#[derive(Debug, Clone)]
pub struct Plotted {
    pub file: String,
    pub shows: String,
}

fn write_plots(out: &mut String, plots: &[Plotted]) {
    let _ = writeln!(out, "\n## Plots\n");
    let _ = writeln!(out, "| File | Shows |");
    let _ = writeln!(out, "|---|---|");
    for p in plots {
        if p.file.is_empty() {
            let _ = writeln!(out, "| none | {} |", p.shows);
        } else {
            let _ = writeln!(out, "| [{}]({}) | {} |", p.file, p.file, p.shows);
        }
    }
}

/// Name of a plot file: letters, digits and underscores only
fn plot_file(parts: &[&str]) -> String {
    let name: String = parts.join("_").chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect();
    format!("{name}.svg")
}

/// Verification errors of the immunity tables as a share of their tolerance: every point
/// measured inside its brackets, and every miss
pub fn immunity_shares(checks: &[immunity::verify::PinCheck]) -> Vec<f64> {
    let measured = checks.iter().flat_map(|k| k.measured.iter().map(|m| m.share()));
    let missed = checks.iter().flat_map(|k| k.misses.iter().filter(|m| !m.holds_at_supply).map(|m| m.error() / m.tolerance()));
    measured.chain(missed).collect()
}

/// Reference errors of the written thresholds (V)
pub fn threshold_errors(checks: &[PinCheck]) -> Vec<f64> {
    checks.iter().flat_map(|k| k.compared.iter().map(|c| c.error())).collect()
}

/// Write every plot of the report into a folder
pub fn plots(folder: &Path, inputs: &Inputs) -> Result<Vec<Plotted>> {
    let run = format!("run {}", inputs.provenance.run);
    let mut written = Vec::new();

    // Immunity curves of each pin and held state
    let mut states: Vec<(String, String, String, String, bool, bool)> = inputs
        .written
        .iter()
        .flat_map(|(_, f)| {
            f.tables.iter().map(|t| (t.cell.clone(), t.pin.clone(), t.state.clone(), t.levels.clone(), t.held_high, t.closed_state))
        })
        .collect();
    states.sort();
    states.dedup();
    for (cell, pin, state, levels, held_high, closed) in states {
        let curves: Vec<Curve> = inputs
            .written
            .iter()
            .filter_map(|(corner, f)| {
                let t = f.tables.iter().find(|t| {
                    t.cell == cell
                        && t.pin == pin
                        && t.state == state
                        && t.levels == levels
                        && t.held_high == held_high
                        && t.closed_state == closed
                })?;
                Some(Curve {
                    corner: corner.name.clone(),
                    supply_v: t.vdd,
                    extrapolated: corner.extrapolated,
                    points: t
                        .points
                        .iter()
                        .map(|p| CurvePoint { width_ns: p.width_ns, height_v: p.height_v, holds_to_supply: p.flag.up_to_supply() })
                        .collect(),
                })
            })
            .collect();
        let direction = immunity::direction_name(held_high);
        let title = format!("{cell} {pin} {state} ({levels}), glitch {direction}{}", if closed { ", closed state" } else { "" });
        let file = plot_file(&["immunity", &cell, &pin, &state, direction]);
        if written.iter().any(|p: &Plotted| p.file == file) {
            fail!("two held states of {cell} {pin} would share the plot {file}");
        }
        plot::immunity_svg(&folder.join(&file), &ImmunityPlot { title: title.clone(), run: run.clone(), curves })?;
        written.push(Plotted { file, shows: format!("immunity of {title}, one line for each corner") });
    }

    // VIL and VIH of each cell's pins
    let mut cells: Vec<&str> = inputs.thresholds.iter().map(|t| t.cell).collect();
    cells.sort();
    cells.dedup();
    for cell in cells {
        let mut pins: Vec<(String, Vec<PlotThresholds>)> = Vec::new();
        for t in inputs.thresholds.iter().filter(|t| t.cell == cell) {
            for (pin, (vil, vih)) in &t.thresholds.pins {
                let passed = inputs.checks.iter().any(|k| k.cell == cell && k.corner == t.corner.name && &k.pin == pin && k.passes());
                if !passed {
                    continue;
                }
                let figure = PlotThresholds {
                    corner: t.corner.name.clone(),
                    supply_v: t.corner.vdd,
                    extrapolated: t.corner.extrapolated,
                    vil_v: *vil,
                    vih_v: *vih,
                };
                match pins.iter_mut().find(|(p, _)| p == pin) {
                    Some((_, figures)) => figures.push(figure),
                    None => pins.push((pin.clone(), vec![figure])),
                }
            }
        }
        // A cell whose every pin missed its threshold check has nothing written to draw
        if pins.is_empty() {
            written.push(Plotted {
                file: String::new(),
                shows: format!("no threshold plot of {cell}: no pin's VIL and VIH passed their check (see Left out of the libraries)"),
            });
            continue;
        }
        let file = plot_file(&["thresholds", cell]);
        let title = format!("{cell} unity-slope VIL and VIH");
        plot::thresholds_svg(&folder.join(&file), &ThresholdPlot { title: title.clone(), run: run.clone(), pins })?;
        written.push(Plotted { file, shows: format!("{title} of each pin at each corner, with the supply") });
    }

    // Verification errors
    let shares = immunity_shares(inputs.immunity_checks);
    // A pin that passed with height brackets must have measured heights; only a run in which
    // every such pin missed before its runs has none to draw
    let expected = inputs.immunity_checks.iter().any(|k| k.passes() && k.brackets.iter().any(|b| b.kind == immunity::verify::Kind::Below));
    if shares.is_empty() && !expected {
        written.push(Plotted {
            file: String::new(),
            shows:
                "no immunity error histogram: no pin passed a height bracket and no miss measured a height (see Left out of the libraries)"
                    .into(),
        });
    } else {
        let file = "errors_immunity.svg".to_string();
        plot::histogram_svg(
            &folder.join(&file),
            &HistogramPlot {
                title: "Immunity verification errors".into(),
                run: run.clone(),
                x_label: "model less reference, as a share of the tolerance (5 % or 15 mV)".into(),
                values: shares,
                // The in-bracket bisection ends at a sixteenth of the tolerance, so each bin
                // holds one step of it
                bin_width: immunity::verify::MEASURE_SHARE,
                span: (-1.0, 1.0),
                limits: vec![-1.0, 1.0],
            },
        )?;
        written.push(Plotted { file, shows: "immunity model less a direct run, as a share of its tolerance".into() });
    }
    let file = "errors_thresholds.svg".to_string();
    plot::histogram_svg(
        &folder.join(&file),
        &HistogramPlot {
            title: "Threshold verification errors".into(),
            run,
            x_label: "written less reference ramp (mV)".into(),
            values: threshold_errors(inputs.checks).iter().map(|e| e * 1e3).collect(),
            bin_width: 0.5,
            span: (-LIMIT_V * 1e3, LIMIT_V * 1e3),
            limits: vec![-LIMIT_V * 1e3, LIMIT_V * 1e3],
        },
    )?;
    written.push(Plotted { file, shows: "VIL and VIH less the transient reference ramp, against the 10 mV limit".into() });
    Ok(written)
}

/// One line a left-out arc, keyed as in signoff/pending
pub fn misses_list(left_out: &[LeftOut]) -> String {
    left_out.iter().map(|l| format!("{}/{}/{}  {}\n", l.cell, l.corner, l.arc.replace(' ', "/"), l.reason)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn timing_table_rows_match_the_header() {
        eprintln!("report: every timing row has as many cells as the header");
        let corner = crate::corner::nominal_for_tests();
        let card = CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 };
        let tables = Tables {
            slews: vec![0.1, 1.0],
            loads: vec![0.01, 0.1],
            values: Default::default(),
            misses: Default::default(),
            capacitance: Default::default(),
            points_simulated: 4,
            runs: 8,
            analysis_seconds: 12.0,
            capacitance_decks: 6,
            capacitance_seconds: 3.0,
            centres_checked: 1,
            rounds: 1,
        };
        let rows = [CornerTiming { corner: &corner, cell: "c", tables: &tables, seconds: 7.0 }];
        let provenance = Provenance { run: "r".into(), ngspice: "n".into(), decks_run: 4, cache_hits: 0 };
        let corners = [&corner];
        let inputs = Inputs {
            corners: &corners,
            card: &card,
            timing: &rows,
            thresholds: &[],
            checks: &[],
            immunity: &[],
            immunity_checks: &[],
            verdicts: &[],
            written: &[],
            left_out: &[],
            provenance: &provenance,
            sampled_in_part: &std::collections::BTreeSet::new(),
        };
        let text = write(&inputs, &[]).unwrap();
        let section = &text[text.find("## Timing").unwrap()..text.find("Pin capacitance").unwrap()];
        let cells: Vec<usize> = section.lines().filter(|l| l.starts_with('|')).map(|l| l.matches('|').count()).collect();
        assert_eq!(cells.len(), 3);
        assert!(cells.iter().all(|&c| c == cells[0]), "{section}");
    }

    fn corner(name: &str, vdd: f64, extrapolated: bool) -> Corner {
        Corner { name: name.into(), section: "mos_tt".into(), supply_ratio: vdd / 1.2, vdd, temperature: 25.0, extrapolated }
    }

    fn reset_table(corner: &Corner, heights: [f64; 2]) -> Table {
        use crate::immunity::{Flag, Point};
        let point = |width_ns: f64, height_v: f64, flag: Flag| Point { width_ns, height_v, flag, runs: 1, run: "r".into() };
        Table {
            cell: "sg13g2_dfrbp_1".into(),
            corner: corner.name.clone(),
            pin: "RESET_B".into(),
            state: "clk0_q1".into(),
            levels: "CLK=0 D=0 RESET_B=1".into(),
            held_high: true,
            stored: true,
            observed: "Q".into(),
            closed_state: false,
            vdd: corner.vdd,
            points: vec![
                point(0.03, corner.vdd, Flag::BelowKnee),
                point(0.1, heights[0], Flag::Knee),
                point(1.0, heights[1], Flag::Measured),
            ],
        }
    }

    /// Report of two RESET_B curves between 0.1 and 1 ns, typical falling from 1.05 V to 0.55 V
    /// and nominal from 1.15 V to 0.60 V, at the given corners and with the given pins sampled in part
    fn two_curve_report(with_burnin: bool, in_part: &[(&str, &str, &str)]) -> String {
        let (typical, nominal, burnin) = (corner("typical", 1.08, false), corner("nominal", 1.2, false), corner("burnin", 1.8, true));
        let card = CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 };
        let provenance = Provenance { run: "commit abc1234".into(), ngspice: "n".into(), decks_run: 0, cache_hits: 0 };
        let written = vec![
            (&nominal, NoiseFile { rows: vec![], tables: vec![reset_table(&nominal, [1.15, 0.60])] }),
            (&typical, NoiseFile { rows: vec![], tables: vec![reset_table(&typical, [1.05, 0.55])] }),
        ];
        let corners: Vec<&Corner> = if with_burnin { vec![&nominal, &typical, &burnin] } else { vec![&nominal, &typical] };
        let in_part: std::collections::BTreeSet<(String, String, String)> =
            in_part.iter().map(|(c, k, p)| (c.to_string(), k.to_string(), p.to_string())).collect();
        let inputs = Inputs {
            corners: &corners,
            card: &card,
            timing: &[],
            thresholds: &[],
            checks: &[],
            immunity: &[],
            immunity_checks: &[],
            verdicts: &[],
            written: &written,
            left_out: &[],
            provenance: &provenance,
            sampled_in_part: &in_part,
        };
        write(&inputs, &[]).unwrap()
    }

    #[test]
    fn worst_immunity_rows_name_the_range_the_corner_and_the_missing() {
        // typical is lowest over the whole range; burn-in has no table
        eprintln!("report: the worst immunity row names typical from 0.1 to 1 ns and burn-in as not ranked");
        let text = two_curve_report(true, &[]);
        let rows: Vec<&str> = text.lines().filter(|l| l.starts_with("| sg13g2_dfrbp_1 | RESET_B | down")).collect();
        assert_eq!(rows.len(), 2, "{text}");
        assert!(rows[0].contains("0.03 to 0.1 | no flip up to the supply at any corner"), "{}", rows[0]);
        assert!(rows[1].contains("0.1 to 1 | typical | 1.050 V (97.2 % of 1.08 V) | 0.550 V (50.9 % of 1.08 V) | burnin |"), "{}", rows[1]);
        assert!(text.contains("run commit abc1234"));
    }

    #[test]
    fn corner_sampled_in_part_is_not_ranked() {
        // typical would be lowest, but the sample ran only some of RESET_B's cases there
        eprintln!("report: a corner at which the sample ran some of a pin's cases is left out of its ranking and named");
        let text = two_curve_report(false, &[("sg13g2_dfrbp_1", "typical", "RESET_B")]);
        let rows: Vec<&str> = text.lines().filter(|l| l.starts_with("| sg13g2_dfrbp_1 | RESET_B | down")).collect();
        assert!(rows.iter().any(|r| r.contains("| nominal | 1.150 V") && r.ends_with("| typical |")), "{rows:?}");
        assert!(rows.iter().all(|r| !r.contains("| typical | 1.050 V")), "{rows:?}");
    }

    #[test]
    fn plots_fail_without_data_and_name_a_missing_histogram() {
        eprintln!("report: the threshold histogram fails with no figure, and an immunity histogram with nothing expected is named");
        let nominal = corner("nominal", 1.2, false);
        let card = CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 };
        let provenance = Provenance { run: "commit abc1234".into(), ngspice: "n".into(), decks_run: 0, cache_hits: 0 };
        let written = vec![(&nominal, NoiseFile { rows: vec![], tables: vec![reset_table(&nominal, [1.15, 0.60])] })];
        let corners = [&nominal];
        let check = |compared: Vec<crate::threshold::verify::Compared>| PinCheck {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "D".into(),
            written: Some((0.515, 0.659)),
            reference: (Some(0.514), Some(0.658)),
            compared,
            problems: vec![],
        };
        let folder = tempfile::tempdir().unwrap();
        for (checks, works) in [
            (vec![check(vec![])], false),
            (vec![check(vec![crate::threshold::verify::Compared { what: "VIL".into(), written: 0.515, reference: 0.5138 }])], true),
        ] {
            let inputs = Inputs {
                corners: &corners,
                card: &card,
                timing: &[],
                thresholds: &[],
                checks: &checks,
                immunity: &[],
                immunity_checks: &[],
                verdicts: &[],
                written: &written,
                left_out: &[],
                provenance: &provenance,
                sampled_in_part: &std::collections::BTreeSet::new(),
            };
            let found = plots(folder.path(), &inputs);
            if !works {
                assert!(found.is_err(), "a histogram with no figure was drawn");
                continue;
            }
            let found = found.unwrap();
            let files: Vec<&str> = found.iter().map(|p| p.file.as_str()).collect();
            assert_eq!(files, ["immunity_sg13g2_dfrbp_1_RESET_B_clk0_q1_down.svg", "", "errors_thresholds.svg"]);
            assert!(found[1].shows.starts_with("no immunity error histogram"));
            let text = write(&inputs, &found).unwrap();
            assert!(text.contains("| none | no immunity error histogram"), "{text}");

            // A pin that passed a height bracket but measured nothing fails the plot
            let bracket = immunity::verify::Bracket {
                pin: "RESET_B".into(),
                table: "RESET_B clk0_q1".into(),
                kind: immunity::verify::Kind::Below,
                width_ns: 0.2,
                height_v: 0.8,
                model_v: 0.85,
                expected: immunity::Outcome::Held,
                got: Some(immunity::Outcome::Held),
            };
            let passed = immunity::verify::PinCheck {
                cell: "sg13g2_dfrbp_1".into(),
                corner: "nominal".into(),
                pin: "RESET_B".into(),
                brackets: vec![bracket],
                misses: vec![],
                measured: vec![],
                problems: vec![],
            };
            let immunity_checks = [passed];
            let inputs = Inputs { immunity_checks: &immunity_checks, ..inputs };
            assert!(plots(folder.path(), &inputs).is_err(), "an empty immunity histogram was left out where a pin passed");
        }
    }

    #[test]
    fn cell_whose_every_pin_missed_gets_no_threshold_plot() {
        eprintln!("report: a cell with no passed threshold check is named, not drawn; one passed pin is drawn");
        let nominal = corner("nominal", 1.2, false);
        let card = CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 };
        let provenance = Provenance { run: "commit abc1234".into(), ngspice: "n".into(), decks_run: 0, cache_hits: 0 };
        let thresholds =
            Thresholds { rows: vec![], pins: [("D".to_string(), (0.515, 0.659))].into_iter().collect(), sweeps: 8, analysis_seconds: 1.0 };
        let rows = [CornerThresholds { corner: &nominal, cell: "sg13g2_dfrbp_1", thresholds: &thresholds, ramps: 8, ramp_seconds: 1.0 }];
        let corners = [&nominal];
        let folder = tempfile::tempdir().unwrap();
        // 12 mV off misses the 10 mV limit; 1.2 mV off passes
        for (reference, drawn) in [(0.503, false), (0.5138, true)] {
            let checks = [PinCheck {
                cell: "sg13g2_dfrbp_1".into(),
                corner: "nominal".into(),
                pin: "D".into(),
                written: Some((0.515, 0.659)),
                reference: (Some(reference), Some(0.658)),
                compared: vec![crate::threshold::verify::Compared { what: "VIL".into(), written: 0.515, reference }],
                problems: vec![],
            }];
            let inputs = Inputs {
                corners: &corners,
                card: &card,
                timing: &[],
                thresholds: &rows,
                checks: &checks,
                immunity: &[],
                immunity_checks: &[],
                verdicts: &[],
                written: &[],
                left_out: &[],
                provenance: &provenance,
                sampled_in_part: &std::collections::BTreeSet::new(),
            };
            let found = plots(folder.path(), &inputs).unwrap();
            let threshold_plot = found.iter().find(|p| p.file == "thresholds_sg13g2_dfrbp_1.svg").is_some();
            assert_eq!(threshold_plot, drawn, "{found:?}");
            assert_eq!(found.iter().any(|p| p.shows.starts_with("no threshold plot of sg13g2_dfrbp_1")), !drawn);
        }
    }

    #[test]
    fn missing_or_garbled_noise_table_fails() {
        eprintln!("report: a noise table that is missing or does not read fails, naming its path");
        let folder = tempfile::tempdir().unwrap();
        let (nominal, fast) = (corner("nominal", 1.2, false), corner("fast", 1.32, false));
        let text = crate::noise_table::write(&[], &[reset_table(&nominal, [1.15, 0.60])]);
        std::fs::write(folder.path().join("nominal.csv"), &text).unwrap();
        let read = read_written(folder.path(), &[&nominal]).unwrap();
        assert_eq!(read[0].1.tables.len(), 1);

        let err = read_written(folder.path(), &[&nominal, &fast]).unwrap_err();
        assert!(err.0.contains("fast.csv"), "{err}");
        std::fs::write(folder.path().join("fast.csv"), text.replace("0.600000", "0.6x")).unwrap();
        let err = read_written(folder.path(), &[&nominal, &fast]).unwrap_err();
        assert!(err.0.contains("fast.csv"), "{err}");
    }

    #[test]
    fn margins_print_in_volts_and_as_a_share_of_the_supply() {
        eprintln!("report: 0.476 V of 1.08 V prints as 44.1 %, and burn-in is marked as extrapolated");
        let typical = corner("typical", 1.08, false);
        assert_eq!(volts_and_share(0.476, &typical), "0.476 V (44.1 % of 1.08 V)");
        assert_eq!(corner_mark(&corner("burnin", 1.8, true)), ", extrapolated");
        assert_eq!(corner_mark(&typical), "");
    }

    #[test]
    fn seconds_convert_to_the_utc_minute() {
        eprintln!("report: seconds since 1970 print as the UTC date and minute, on each side of a day, month and leap-day change");
        for (seconds, expected) in [
            (0, "1970-01-01 00:00 UTC"),
            (1_797_811_200, "2026-12-21 00:00 UTC"),
            (1_797_811_199, "2026-12-20 23:59 UTC"),
            (1_798_243_200, "2026-12-26 00:00 UTC"),
            (1_709_210_040, "2024-02-29 12:34 UTC"),
            (951_868_799, "2000-02-29 23:59 UTC"),
            (951_868_800, "2000-03-01 00:00 UTC"),
            (4_107_542_399, "2100-02-28 23:59 UTC"),
            (4_107_542_400, "2100-03-01 00:00 UTC"),
        ] {
            assert_eq!(utc_minute(seconds), expected, "{seconds} s");
        }
    }

    fn output(code: i32, stdout: &str, stderr: &str) -> std::io::Result<Output> {
        use std::os::unix::process::ExitStatusExt;
        Ok(Output { status: std::process::ExitStatus::from_raw(code << 8), stdout: stdout.into(), stderr: stderr.into() })
    }

    #[test]
    fn commit_name_marks_uncommitted_changes() {
        eprintln!("report: a clean tree gives the short hash, a changed one is marked");
        assert_eq!(commit_name(output(0, "6a2126c\n", ""), output(0, "", "")).unwrap(), "6a2126c");
        assert_eq!(commit_name(output(0, "6a21\n", ""), output(0, "", "")).unwrap(), "6a21");
        let full = "f".repeat(64);
        assert_eq!(commit_name(output(0, &full, ""), output(0, "", "")).unwrap(), full);
        assert_eq!(commit_name(output(0, "6a2126c\n", ""), output(0, " M src/main.rs\n", "")).unwrap(), "6a2126c with uncommitted changes");
    }

    #[test]
    fn commit_name_fails_without_git() {
        eprintln!("report: a failed, missing or garbled git answer is an error, never a placeholder");
        let missing = || Err(std::io::Error::new(std::io::ErrorKind::NotFound, "No such file or directory"));
        let cases = [
            (missing(), output(0, "", ""), "cannot run git rev-parse"),
            (output(128, "", "fatal: not a git repository"), output(0, "", ""), "not a git repository"),
            (output(0, "", ""), output(0, "", ""), "not a commit hash"),
            (output(0, "fatal\n", ""), output(0, "", ""), "not a commit hash"),
            (output(0, "6a2\n", ""), output(0, "", ""), "not a commit hash"),
            (output(0, &"f".repeat(65), ""), output(0, "", ""), "not a commit hash"),
            (output(0, "6a2126c\n", ""), missing(), "cannot run git status"),
            (output(0, "6a2126c\n", ""), output(128, "", "fatal: index file corrupt"), "index file corrupt"),
        ];
        for (head, status, says) in cases {
            let err = commit_name(head, status).unwrap_err();
            assert!(err.0.contains(says), "{err}");
            assert!(err.0.contains("must name the commit"), "{err}");
        }
    }

    #[test]
    fn burn_in_note_names_the_overdrive() {
        eprintln!("report: the extrapolation note gives the supply and its excess over the card");
        let corner =
            Corner { name: "burnin".into(), section: "mos_ff".into(), supply_ratio: 1.5, vdd: 1.8, temperature: 110.0, extrapolated: true };
        let card = CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 };
        let note = extrapolation_note(&corner, &card).unwrap();
        assert!(note.contains("1.80 V, 0.30 V over"), "{note}");
    }
}
