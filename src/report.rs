// Report
use std::fmt::Write as _;
use std::process::Output;

use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use crate::immunity::{self, Immunity, Table};
use crate::kit::CardLimits;
use crate::liberty::LeftOut;
use crate::threshold::Thresholds;
use crate::timing::Tables;
use crate::verify::{LIMIT_V, PinCheck};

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

/// Written VIL and VIH of one pin at one corner
#[derive(Debug, Clone, Copy)]
pub struct Margin<'a> {
    pub corner: &'a Corner,
    pub vil: f64,
    pub vih: f64,
}

impl Margin<'_> {
    /// Low-side margin: VIL above VSS
    pub fn low(&self) -> f64 {
        self.vil
    }

    /// High-side margin: the corner's supply less VIH
    pub fn high(&self) -> f64 {
        self.corner.vdd - self.vih
    }
}

/// Corner with the smallest low-side margin; the first listed wins a tie
pub fn worst_low<'a, 'b>(margins: &'b [Margin<'a>]) -> Option<&'b Margin<'a>> {
    margins.iter().fold(None, |worst: Option<&Margin>, m| match worst {
        Some(w) if w.low() <= m.low() => Some(w),
        _ => Some(m),
    })
}

/// Corner with the smallest high-side margin, ranked by the supply less VIH because the corners'
/// supplies differ; the first listed wins a tie
pub fn worst_high<'a, 'b>(margins: &'b [Margin<'a>]) -> Option<&'b Margin<'a>> {
    margins.iter().fold(None, |worst: Option<&Margin>, m| match worst {
        Some(w) if w.high() <= m.high() => Some(w),
        _ => Some(m),
    })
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

pub fn write(
    corners: &[&Corner],
    card: &CardLimits,
    timing: &[CornerTiming],
    thresholds: &[CornerThresholds],
    checks: &[PinCheck],
    immunity: &[CornerImmunity],
    verdicts: &[ImmunityVerdict],
    left_out: &[LeftOut],
    provenance: &Provenance,
) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# OcCornerNoise report\n");
    let _ = writeln!(
        out,
        "Run: {}. Simulator: {}. Decks run: {}, taken from the cache: {}.\n",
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
        "| Cell | Corner | Slews x loads | Points | Decks | Centres checked | Rounds | Tables missing interpolation | ngspice analysis (s) | Wall time (s) |"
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
            t.tables.decks,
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

    write_thresholds(&mut out, corners, thresholds, checks);
    write_immunity(&mut out, immunity, verdicts);

    let _ = writeln!(out, "\n## Left out of the libraries\n");
    if left_out.is_empty() {
        let _ = writeln!(out, "Nothing was left out.");
    } else {
        let _ = writeln!(out, "| Cell | Corner | Arc | Reason |");
        let _ = writeln!(out, "|---|---|---|---|");
        for l in left_out {
            let _ = writeln!(out, "| {} | {} | {} | {} |", l.cell, l.corner, l.arc, l.reason);
        }
    }
    out
}

fn write_thresholds(out: &mut String, corners: &[&Corner], thresholds: &[CornerThresholds], checks: &[PinCheck]) {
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

    let _ = writeln!(out, "\nWorst corners by margin. The low side is ranked by VIL, the high side by the corner's supply less VIH.\n");
    let _ = writeln!(out, "| Cell | Pin | Smallest low-side margin | Smallest high-side margin |");
    let _ = writeln!(out, "|---|---|---|---|");
    let mut pins: Vec<(&str, &String)> = thresholds.iter().flat_map(|t| t.thresholds.pins.keys().map(move |p| (t.cell, p))).collect();
    pins.sort();
    pins.dedup();
    for (cell, pin) in pins {
        let margins: Vec<Margin> = corners
            .iter()
            .filter_map(|c| {
                let t = thresholds.iter().find(|t| t.cell == cell && t.corner.name == c.name)?;
                let passed = checks.iter().any(|k| k.cell == cell && k.corner == c.name && &k.pin == pin && k.passes());
                let (vil, vih) = t.thresholds.pins.get(pin)?;
                passed.then_some(Margin { corner: c, vil: *vil, vih: *vih })
            })
            .collect();
        let low = worst_low(&margins).map_or("none written".into(), |m| {
            format!("{}{}: {}", m.corner.name, corner_mark(m.corner), volts_and_share(m.low(), m.corner))
        });
        let high = worst_high(&margins).map_or("none written".into(), |m| {
            format!("{}{}: {}", m.corner.name, corner_mark(m.corner), volts_and_share(m.high(), m.corner))
        });
        let _ = writeln!(out, "| {cell} | {pin} | {low} | {high} |");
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
         and at 1.05 times and 1/1.05 of the knee (tolerance 5 % or {:.0} mV, whichever is larger). Closed-state tables of data pins \
         stay out of the Liberty file.\n",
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
        "\n| Cell | Corner | Held states | Search runs | Search decks | Search analysis (s) | Check runs | Check decks | Check analysis (s) |"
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
            decks: 8,
            analysis_seconds: 12.0,
            capacitance_decks: 6,
            capacitance_seconds: 3.0,
            centres_checked: 1,
            rounds: 1,
        };
        let rows = [CornerTiming { corner: &corner, cell: "c", tables: &tables, seconds: 7.0 }];
        let provenance = Provenance { run: "r".into(), ngspice: "n".into(), decks_run: 4, cache_hits: 0 };
        let text = write(&[&corner], &card, &rows, &[], &[], &[], &[], &[], &provenance);
        let section = &text[text.find("## Timing").unwrap()..text.find("Pin capacitance").unwrap()];
        let cells: Vec<usize> = section.lines().filter(|l| l.starts_with('|')).map(|l| l.matches('|').count()).collect();
        assert_eq!(cells.len(), 3);
        assert!(cells.iter().all(|&c| c == cells[0]), "{section}");
    }

    fn corner(name: &str, vdd: f64, extrapolated: bool) -> Corner {
        Corner { name: name.into(), section: "mos_tt".into(), supply_ratio: vdd / 1.2, vdd, temperature: 25.0, extrapolated }
    }

    #[test]
    fn high_side_is_ranked_by_margin_not_by_vih() {
        eprintln!("report: with unequal supplies the highest VIH is not the smallest high-side margin, in either order");
        // D pin figures of the design review: burn-in VIH 1039 mV at 1.80 V, typical 604 mV at 1.08 V
        let burnin = corner("burnin", 1.8, true);
        let typical = corner("typical", 1.08, false);
        let mut margins = vec![Margin { corner: &burnin, vil: 0.705, vih: 1.039 }, Margin { corner: &typical, vil: 0.458, vih: 0.604 }];
        for _ in 0..2 {
            let high = worst_high(&margins).unwrap();
            assert_eq!(high.corner.name, "typical");
            assert!((high.high() - 0.476).abs() < 1e-9, "1.08 V less 604 mV is 476 mV");
            let low = worst_low(&margins).unwrap();
            assert_eq!(low.corner.name, "typical");
            margins.reverse();
        }

        // The low side goes to the corner with the lower VIL even where its supply is higher
        let nominal = corner("nominal", 1.2, false);
        let mut margins = vec![Margin { corner: &nominal, vil: 0.450, vih: 0.750 }, Margin { corner: &typical, vil: 0.458, vih: 0.604 }];
        for _ in 0..2 {
            assert_eq!(worst_low(&margins).unwrap().corner.name, "nominal");
            assert_eq!(worst_high(&margins).unwrap().corner.name, "nominal", "1.2 - 0.750 = 0.450 V against 0.476 V");
            margins.reverse();
        }
        assert!(worst_low(&[]).is_none());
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
