// Timing errors from signoff
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use serde_json::Value;

use crate::error::{Error, Result, at};
use crate::fail;
use crate::report::plot::{self, HistogramPlot};

pub const HEADING: &str = "## Timing errors from signoff";
pub const ARCS_PLOT: &str = "timing_arcs.svg";
pub const KIT_PLOT: &str = "timing_kit.svg";
pub const REFERENCE_HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

/// signoff's arcs bound (arc_error_pct, arc_error_ps) and its plain-netlist reference bound
pub const ARC_LIMIT_PCT: f64 = 5.0;
pub const ARC_LIMIT_PS: f64 = 2.0;
pub const KIT_LIMIT_PCT: f64 = 25.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Delay,
    Slew,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Slew => "slew",
        }
    }
}

/// One delay or slew point of signoff's arcs check
#[derive(Debug, Clone, PartialEq)]
pub struct ArcPoint {
    pub item: String,
    pub corner: String,
    pub kind: Kind,
    pub table_ps: f64,
    /// Fastest and slowest ngspice result over the side states
    pub ngspice_span_ps: (f64, f64),
}

impl ArcPoint {
    /// ngspice value the table is held to. signoff requires a delay to be that of the slowest
    /// side state, but accepts the slew of any side state, so a slew inside the span is exact.
    pub fn ngspice_ps(&self) -> f64 {
        let (fastest, slowest) = self.ngspice_span_ps;
        match self.kind {
            Kind::Delay => slowest,
            Kind::Slew => self.table_ps.clamp(fastest, slowest),
        }
    }

    pub fn error_ps(&self) -> f64 {
        self.table_ps - self.ngspice_ps()
    }

    pub fn error_pct(&self) -> f64 {
        self.error_ps() / self.ngspice_ps() * 100.0
    }

    pub fn past_bound(&self) -> bool {
        past_arc_bound(self.error_pct(), self.error_ps())
    }
}

/// True where an error is outside both 5 % and 2 ps. At a sharp bend (a /bend item) signoff also
/// allows 1 % of the input slew, which this count does not know of.
pub fn past_arc_bound(error_pct: f64, error_ps: f64) -> bool {
    error_pct.abs() > ARC_LIMIT_PCT && error_ps.abs() > ARC_LIMIT_PS
}

/// One row of signoff's models/reference.CORNER.csv
#[derive(Debug, Clone, PartialEq)]
pub struct KitEntry {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl KitEntry {
    pub fn error_pct(&self) -> f64 {
        (self.own_ps - self.kit_ps) / self.kit_ps * 100.0
    }

    pub fn label(&self) -> String {
        format!("{} {} {} [{}]", self.cell, self.arc, self.table, self.index)
    }
}

/// One corner that signoff's reference check compared with the kit
#[derive(Debug, Clone, PartialEq)]
pub struct ReferenceCorner {
    pub item: String,
    pub corner: String,
    pub csv: PathBuf,
    pub entries: Vec<KitEntry>,
    /// signoff's own median figure of this corner, where the report gives it
    pub signoff_median_pct: Option<f64>,
}

/// What the command reads from one signoff run
#[derive(Debug, Clone, PartialEq)]
pub struct SignoffRun {
    pub path: PathBuf,
    pub version: String,
    pub verdict: String,
    /// Liberty files among the inputs, with their sha256
    pub libraries: Vec<(String, String)>,
    pub arcs: Vec<ArcPoint>,
    pub references: Vec<ReferenceCorner>,
    /// Corners the reference check left out, with signoff's reason
    pub not_compared: Vec<(String, String)>,
}

/// Read report.json and the reference CSV of every corner that it compared with the kit
pub fn read(path: &Path) -> Result<SignoffRun> {
    let text = at(path, fs::read_to_string(path))?;
    let file = path.display().to_string();
    let report: Value = serde_json::from_str(&text).map_err(|e| Error(format!("{file}: not JSON: {e}")))?;

    // Read the run and its libraries
    let version = text_field(&report, "version", &file)?;
    let verdict = text_field(&report, "verdict", &file)?;
    let mut libraries = Vec::new();
    if let Some(inputs) = report.get("inputs").and_then(Value::as_object) {
        for (name, hash) in inputs.iter().filter(|(name, _)| name.ends_with(".lib")) {
            let hash = hash.as_str().ok_or_else(|| Error(format!("{file}: inputs {name}: the sha256 is not a string")))?;
            libraries.push((name.clone(), hash.to_string()));
        }
    }

    // Collect the arc points
    let arcs_check = check(&report, "arcs", &file)?;
    let mut arcs = Vec::new();
    for (number, item) in items(arcs_check, "arcs", &file)?.iter().enumerate() {
        if let Some(point) = arc_point(item, &format!("{file}: arcs item {}", number + 1))? {
            arcs.push(point);
        }
    }
    if arcs.is_empty() {
        fail!("{file}: no arcs item carries table_ps and ngspice_ps");
    }

    // Read the CSV of every corner compared with the kit
    let reference = check(&report, "reference", &file)?;
    let folder = path.parent().unwrap_or(Path::new("")).join("models");
    let mut references = Vec::new();
    for (number, item) in items(reference, "reference", &file)?.iter().enumerate() {
        let name = item_name(item, &format!("{file}: reference item {}", number + 1))?;
        let (corner, mode) = name.split_once('/').ok_or_else(|| Error(format!("{file}: reference item {name}: no CORNER/ in its name")))?;
        let csv = folder.join(format!("reference.{corner}.csv"));
        let csv_text = at(&csv, fs::read_to_string(&csv)).map_err(|e| Error(format!("{e} (reference item {name})")))?;
        let entries = parse_reference(&csv_text, &csv.display().to_string()).map_err(|e| Error(format!("{e} (reference item {name})")))?;
        let signoff_median_pct = reference
            .get("figures")
            .and_then(|f| f.get(format!("kit_median_error_{corner}_{mode}_pct")))
            .and_then(|f| f.get("value"))
            .and_then(Value::as_f64);
        references.push(ReferenceCorner { item: name.to_string(), corner: corner.to_string(), csv, entries, signoff_median_pct });
    }
    if references.is_empty() {
        fail!("{file}: the reference check names no corner that it compared with the kit");
    }
    let notes = reference.get("notes").and_then(Value::as_array).map(Vec::as_slice).unwrap_or_default();
    let not_compared = notes.iter().filter_map(Value::as_str).filter_map(left_out_corner).collect();

    Ok(SignoffRun { path: path.to_path_buf(), version, verdict, libraries, arcs, references, not_compared })
}

fn text_field(report: &Value, key: &str, file: &str) -> Result<String> {
    match report.get(key).and_then(Value::as_str) {
        Some(text) => Ok(text.to_string()),
        None => fail!("{file}: no {key} string"),
    }
}

fn check<'a>(report: &'a Value, name: &str, file: &str) -> Result<&'a Value> {
    match report.get("checks").and_then(|c| c.get(name)) {
        Some(check) if check.is_object() => Ok(check),
        _ => fail!("{file}: no checks.{name} section"),
    }
}

fn items<'a>(check: &'a Value, name: &str, file: &str) -> Result<&'a Vec<Value>> {
    match check.get("items").and_then(Value::as_array) {
        Some(items) => Ok(items),
        None => fail!("{file}: checks.{name} has no items list"),
    }
}

fn item_name<'a>(item: &'a Value, place: &str) -> Result<&'a str> {
    match item.get("name").and_then(Value::as_str) {
        Some(name) => Ok(name),
        None => fail!("{place}: no name"),
    }
}

/// The delay or slew point of one arcs item, or None for an item without figures (capacitance)
pub fn arc_point(item: &Value, place: &str) -> Result<Option<ArcPoint>> {
    let name = item_name(item, place)?;
    let (table, ngspice) = match (item.get("table_ps"), item.get("ngspice_ps")) {
        (None, None) => return Ok(None),
        (Some(_), None) => fail!("{place} ({name}): table_ps without ngspice_ps"),
        (None, Some(_)) => fail!("{place} ({name}): ngspice_ps without table_ps"),
        (Some(table), Some(ngspice)) => (table, ngspice),
    };

    // Read the figures
    let table_ps = match table.as_f64() {
        Some(value) if value.is_finite() => value,
        _ => fail!("{place} ({name}): table_ps {table} is not a number"),
    };
    let values: Vec<f64> = match ngspice.as_array() {
        Some(list) if !list.is_empty() => list.iter().filter_map(Value::as_f64).collect(),
        _ => fail!("{place} ({name}): ngspice_ps {ngspice} is not a list of values"),
    };
    let usable = values.len() == ngspice.as_array().map_or(0, Vec::len) && values.iter().all(|v| v.is_finite() && *v > 0.0);
    if !usable {
        fail!("{place} ({name}): ngspice_ps {ngspice} holds a value that is not a positive number");
    }
    let fastest = values.iter().copied().fold(f64::INFINITY, f64::min);
    let slowest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);

    // Split CELL/CORNER/KIND/ARC/EDGE, which /between or /bendN may follow
    let parts: Vec<&str> = name.split('/').collect();
    if parts.len() < 5 {
        fail!("{place} ({name}): the name is not CELL/CORNER/KIND/ARC/EDGE");
    }
    let kind = match parts[2] {
        "delay" => Kind::Delay,
        "slew" => Kind::Slew,
        other => fail!("{place} ({name}): {other} is neither a delay nor a slew"),
    };
    Ok(Some(ArcPoint { item: name.to_string(), corner: parts[1].to_string(), kind, table_ps, ngspice_span_ps: (fastest, slowest) }))
}

/// Rows of a reference CSV, failing on the header, any line that does not parse, or no row
pub fn parse_reference(text: &str, file: &str) -> Result<Vec<KitEntry>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == REFERENCE_HEADER => {}
        Some((_, header)) => fail!("{file}: the header is `{header}`, not `{REFERENCE_HEADER}`"),
        None => fail!("{file}: empty, with no header"),
    }
    let mut entries = Vec::new();
    for (number, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let place = format!("{file} line {}", number + 1);
        let fields: Vec<&str> = line.trim().split(',').collect();
        if fields.len() != 7 {
            fail!("{place}: {} fields, not 7: {line}", fields.len());
        }
        let number_at = |column: usize| -> Result<f64> {
            match fields[column].trim().parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => fail!("{place}: {} `{}` is not a number", column_name(column), fields[column]),
            }
        };
        let (own_ps, kit_ps) = (number_at(5)?, number_at(6)?);
        if kit_ps <= 0.0 {
            fail!("{place}: kit_ps {kit_ps} is not positive");
        }
        entries.push(KitEntry {
            cell: fields[0].to_string(),
            arc: fields[1].to_string(),
            timing_type: fields[2].to_string(),
            table: fields[3].to_string(),
            index: fields[4].to_string(),
            own_ps,
            kit_ps,
        });
    }
    if entries.is_empty() {
        fail!("{file}: no entries below the header");
    }
    Ok(entries)
}

fn column_name(column: usize) -> &'static str {
    REFERENCE_HEADER.split(',').nth(column).unwrap_or("field")
}

/// Corner and reason of a note such as "corner slow was not compared: REASON"
fn left_out_corner(note: &str) -> Option<(String, String)> {
    let rest = note.strip_prefix("corner ")?;
    let (corner, reason) = rest.split_once(" was not compared: ")?;
    Some((corner.to_string(), reason.to_string()))
}

/// Median, taking the mean of the two middle values of an even count
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 0 { (sorted[middle - 1] + sorted[middle]) / 2.0 } else { sorted[middle] })
}

/// The item of largest error magnitude, the first of equals
pub fn worst<T>(items: &[T], error: impl Fn(&T) -> f64) -> Option<&T> {
    let mut found: Option<&T> = None;
    for item in items {
        if found.is_none_or(|best| error(item).abs() > error(best).abs()) {
            found = Some(item);
        }
    }
    found
}

/// Arc figures of one corner and kind
#[derive(Debug, Clone, PartialEq)]
pub struct ArcSummary<'a> {
    pub corner: &'a str,
    pub kind: Kind,
    pub points: usize,
    pub median_abs_pct: f64,
    pub worst: &'a ArcPoint,
    pub past_bound: usize,
}

/// Per corner in the report's order, delay before slew
pub fn arc_summaries(points: &[ArcPoint]) -> Vec<ArcSummary<'_>> {
    let mut corners: Vec<&str> = Vec::new();
    for point in points {
        if !corners.contains(&point.corner.as_str()) {
            corners.push(&point.corner);
        }
    }
    let mut summaries = Vec::new();
    for corner in corners {
        for kind in [Kind::Delay, Kind::Slew] {
            let group: Vec<&ArcPoint> = points.iter().filter(|p| p.corner == corner && p.kind == kind).collect();
            let Some(&worst) = worst(&group, |p| p.error_pct()) else { continue };
            let magnitudes: Vec<f64> = group.iter().map(|p| p.error_pct().abs()).collect();
            summaries.push(ArcSummary {
                corner,
                kind,
                points: group.len(),
                median_abs_pct: median(&magnitudes).unwrap_or(0.0),
                worst,
                past_bound: group.iter().filter(|p| p.past_bound()).count(),
            });
        }
    }
    summaries
}

/// Kit figures of one corner
#[derive(Debug, Clone, PartialEq)]
pub struct KitSummary<'a> {
    pub corner: &'a str,
    pub entries: usize,
    pub median_abs_pct: f64,
    pub worst: &'a KitEntry,
    pub signoff_median_pct: Option<f64>,
}

pub fn kit_summary(reference: &ReferenceCorner) -> Result<KitSummary<'_>> {
    let file = reference.csv.display();
    let worst = worst(&reference.entries, KitEntry::error_pct).ok_or_else(|| Error(format!("{file}: no entries")))?;
    let magnitudes: Vec<f64> = reference.entries.iter().map(|e| e.error_pct().abs()).collect();
    Ok(KitSummary {
        corner: &reference.corner,
        entries: reference.entries.len(),
        median_abs_pct: median(&magnitudes).unwrap_or(0.0),
        worst,
        signoff_median_pct: reference.signoff_median_pct,
    })
}

fn short_hash(hash: &str) -> &str {
    &hash[..hash.len().min(12)]
}

pub fn placeholder() -> String {
    format!(
        "{HEADING}\n\nThis section is filled in when you run `occornernoise timing-errors build/signoff/occn-full/report.json` \
         after `signoff run signoff/occn.toml`, or, for the CI sample, `occornernoise --build build/sample timing-errors \
         build/signoff/occn-sample/report.json` after the sample's sign-off.\n"
    )
}

/// The report section of one signoff run
pub fn section(run: &SignoffRun) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "{HEADING}\n");
    let _ = writeln!(
        text,
        "These figures come from signoff's run in `{}` (signoff {}, verdict {}). It judged these libraries:\n",
        run.path.display(),
        run.version,
        run.verdict
    );
    text.push_str("| Library | sha256 (first 12 digits) |\n|---|---|\n");
    for (library, hash) in &run.libraries {
        let _ = writeln!(text, "| {library} | {} |", short_hash(hash));
    }

    // Tabulate the arcs
    let _ = writeln!(
        text,
        "\n### Liberty against ngspice\n\n\
         Each delay and slew item of signoff's arcs check gives the table's value and the fastest and slowest ngspice \
         result over the side states that the arc's `when` allows. A delay is compared with the slowest side state, \
         which is what signoff requires. A slew is compared with the nearer end of that span and counts as exact inside it, \
         because signoff accepts the slew of any side state. The error is a percentage of that ngspice value. \
         signoff allows {ARC_LIMIT_PCT} % or {ARC_LIMIT_PS} ps, whichever is larger, so the {ARC_LIMIT_PS} ps applies below {:.0} ps.\n",
        ARC_LIMIT_PS / ARC_LIMIT_PCT * 100.0
    );
    text.push_str(
        "| Corner | Kind | Points | Median of abs error (%) | Worst error (%) | Worst error (ps) | Worst item | Past 5 % and 2 ps |\n\
         |---|---|---|---|---|---|---|---|\n",
    );
    for s in arc_summaries(&run.arcs) {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.2} | {:+.2} | {:+.1} | {} | {} |",
            s.corner,
            s.kind.name(),
            s.points,
            s.median_abs_pct,
            s.worst.error_pct(),
            s.worst.error_ps(),
            s.worst.item,
            s.past_bound
        );
    }
    let _ = writeln!(text, "\n![Liberty against ngspice, {ARCS_PLOT}]({ARCS_PLOT})\n");

    // Tabulate the kit comparison
    let _ = writeln!(
        text,
        "### Liberty against the kit\n\n\
         signoff's reference check compares the delay and slew tables of the kit's cells with the kit's own tables at the \
         corners below. The error is a percentage of the kit's value, and signoff bounds the median of its magnitude at \
         {KIT_LIMIT_PCT} % for plain netlists.\n"
    );
    text.push_str(
        "| Corner | Entries | Median of abs error (%) | signoff's median (%) | Worst error (%) | Worst entry |\n\
         |---|---|---|---|---|---|\n",
    );
    for reference in &run.references {
        let s = kit_summary(reference)?;
        let signoff = s.signoff_median_pct.map_or("not given".to_string(), |m| format!("{m:.2}"));
        let _ = writeln!(
            text,
            "| {} | {} | {:.2} | {signoff} | {:+.2} | {} |",
            s.corner,
            s.entries,
            s.median_abs_pct,
            s.worst.error_pct(),
            s.worst.label()
        );
    }
    if run.not_compared.is_empty() {
        text.push_str("\nThe reference check names no corner that it left out.\n");
    } else {
        text.push_str("\nThe reference check did not compare these corners with the kit:\n\n| Corner | signoff's reason |\n|---|---|\n");
        for (corner, reason) in &run.not_compared {
            let _ = writeln!(text, "| {corner} | {reason} |");
        }
    }
    let _ = writeln!(text, "\n![Liberty against the kit, {KIT_PLOT}]({KIT_PLOT})");
    Ok(text)
}

/// Put a section in place of the text from HEADING to the next "## " line or the end
pub fn replace_section(report: &str, section: &str, file: &str) -> Result<String> {
    let mut starts = Vec::new();
    let mut offset = 0;
    for line in report.split_inclusive('\n') {
        if line.trim_end() == HEADING {
            starts.push(offset);
        }
        offset += line.len();
    }
    let start = match starts.as_slice() {
        [start] => *start,
        [] => fail!("{file}: no `{HEADING}` heading to replace"),
        _ => fail!("{file}: `{HEADING}` stands {} times", starts.len()),
    };
    let heading_end = start + report[start..].find('\n').map_or(report.len() - start, |n| n + 1);
    let mut end = report.len();
    let mut offset = heading_end;
    for line in report[heading_end..].split_inclusive('\n') {
        if line.starts_with("## ") {
            end = offset;
            break;
        }
        offset += line.len();
    }
    let mut text = report[..start].to_string();
    text.push_str(section.trim_end());
    text.push('\n');
    if end < report.len() {
        text.push('\n');
    }
    text.push_str(&report[end..]);
    Ok(text)
}

fn run_label(run: &SignoffRun) -> String {
    format!("signoff {}, verdict {}, {}", run.version, run.verdict, run.path.display())
}

// Bins are 0.5 % against ngspice, a tenth of signoff's bound, over +-7.5 % so that both limits show
// with room outside; the kit errors spread wider, so 2.5 % bins over +-30 % frame the 25 % bound.
// histogram_svg widens either span by whole bins to hold an outlier.
pub fn arcs_plot(run: &SignoffRun) -> HistogramPlot {
    HistogramPlot {
        title: format!("Liberty against ngspice, {} delays and slews (5 %, or 2 ps below 40 ps)", run.arcs.len()),
        run: run_label(run),
        x_label: "Error (% of ngspice)".into(),
        values: run.arcs.iter().map(ArcPoint::error_pct).collect(),
        bin_width: 0.5,
        span: (-7.5, 7.5),
        limits: vec![-ARC_LIMIT_PCT, ARC_LIMIT_PCT],
    }
}

pub fn kit_plot(run: &SignoffRun) -> HistogramPlot {
    let corners: Vec<&str> = run.references.iter().map(|r| r.corner.as_str()).collect();
    HistogramPlot {
        title: format!(
            "Liberty against the kit's tables, {} entries at {}",
            run.references.iter().map(|r| r.entries.len()).sum::<usize>(),
            corners.join(", ")
        ),
        run: run_label(run),
        x_label: "Error (% of the kit's value)".into(),
        values: run.references.iter().flat_map(|r| r.entries.iter().map(KitEntry::error_pct)).collect(),
        bin_width: 2.5,
        span: (-30.0, 30.0),
        limits: vec![-KIT_LIMIT_PCT, KIT_LIMIT_PCT],
    }
}

/// Summary lines printed as the command runs
pub fn summary_lines(run: &SignoffRun) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    for s in arc_summaries(&run.arcs) {
        lines.push(format!(
            "timing errors: {} {}: {} points, median |error| {:.2} %, worst {:+.2} % ({:+.1} ps) at {}, {} past 5 % and 2 ps",
            s.corner,
            s.kind.name(),
            s.points,
            s.median_abs_pct,
            s.worst.error_pct(),
            s.worst.error_ps(),
            s.worst.item,
            s.past_bound
        ));
    }
    for reference in &run.references {
        let s = kit_summary(reference)?;
        lines.push(format!(
            "timing errors: {} against the kit: {} entries, median |error| {:.2} %, worst {:+.2} % at {}",
            s.corner,
            s.entries,
            s.median_abs_pct,
            s.worst.error_pct(),
            s.worst.label()
        ));
    }
    Ok(lines)
}

/// Read signoff's report, draw both histograms into BUILD/report and replace the report's section
pub fn write(report_json: &Path, build: &Path) -> Result<()> {
    let run = read(report_json)?;
    for line in summary_lines(&run)? {
        println!("{line}");
    }

    // Check the report before anything is drawn
    let folder = build.join("report");
    let report_path = folder.join("report.md");
    let report = at(&report_path, fs::read_to_string(&report_path))?;
    let text = replace_section(&report, &section(&run)?, &report_path.display().to_string())?;

    // Draw both histograms
    for (name, figure) in [(ARCS_PLOT, arcs_plot(&run)), (KIT_PLOT, kit_plot(&run))] {
        let path = folder.join(name);
        let histogram = plot::histogram_svg(&path, &figure)?;
        eprintln!("occornernoise: wrote {} ({} values in {} bins)", path.display(), figure.values.len(), histogram.counts.len());
    }

    // Write the report through a temporary file
    let temporary = report_path.with_extension("tmp");
    at(&temporary, fs::write(&temporary, &text))?;
    at(&report_path, fs::rename(&temporary, &report_path))?;
    eprintln!("occornernoise: wrote the section `{HEADING}` of {}", report_path.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde_json::json;

    fn point(kind: Kind, table_ps: f64, span: (f64, f64)) -> ArcPoint {
        ArcPoint { item: "c/nominal/x/A-Y/rise".into(), corner: "nominal".into(), kind, table_ps, ngspice_span_ps: span }
    }

    fn close(value: f64, expected: f64, what: &str) {
        assert!((value - expected).abs() < 1e-3, "{what}: {value}, expected {expected}");
    }

    #[test]
    fn arc_item_error_matches_a_hand_calculation() {
        eprintln!("timing errors: the slow CLK-Q fall delay of the ci5 run is +9.895 ps, +0.8135 % of ngspice");
        // (1226.297 - 1216.4019) ps = 9.8951 ps, and 9.8951 / 1216.4019 = 0.8135 %
        let item = json!({"name": "sg13g2_dfrbp_1/slow/delay/CLK-Q/fall", "status": "pass", "gate": true,
                          "table_ps": 1226.297, "ngspice_ps": [1216.4019078184547, 1216.4019078184547]});
        let point = arc_point(&item, "arcs item 3").unwrap().unwrap();
        assert_eq!((point.corner.as_str(), point.kind), ("slow", Kind::Delay));
        close(point.error_ps(), 9.8951, "error (ps)");
        close(point.error_pct(), 0.8135, "error (%)");
    }

    #[test]
    fn delay_is_held_to_the_slowest_side_state() {
        eprintln!("timing errors: a delay is compared with the slowest ngspice value of the span");
        // RESET_B-Q@CLK fall at slow: 442.543 - 432.8668 = 9.6762 ps, 2.2354 % (2.3366 % against the fastest)
        let delay = point(Kind::Delay, 442.543, (432.4387687444696, 432.8668138759525));
        close(delay.ngspice_ps(), 432.8668, "compared value");
        close(delay.error_ps(), 9.6762, "error (ps)");
        close(delay.error_pct(), 2.2354, "error (%)");
    }

    #[test]
    fn slew_is_held_to_the_nearer_end_of_the_span() {
        eprintln!("timing errors: a slew inside the span is exact, one outside is compared with the nearer end");
        let span = (66.52116825005469, 66.52943430713516);
        assert_eq!(point(Kind::Slew, 66.525, span).error_ps(), 0.0);
        // 66.40 - 66.52117 = -0.12117 ps, and -0.12117 / 66.52117 = -0.18215 %
        let below = point(Kind::Slew, 66.40, span);
        close(below.error_ps(), -0.12117, "error below (ps)");
        close(below.error_pct(), -0.18215, "error below (%)");
        close(point(Kind::Slew, 67.0, span).error_ps(), 0.47057, "error above (ps)");
    }

    #[test]
    fn reference_row_error_matches_a_hand_calculation() {
        eprintln!("timing errors: the first nominal reference row is -7.437 % of the kit");
        // (159.516 - 172.332) / 172.332 = -12.816 / 172.332 = -7.437 %
        let text = format!("{REFERENCE_HEADER}\nsg13g2_dfrbp_1,CLK-Q,rising_edge,cell_fall,0 0,159.516,172.332\n");
        let entries = parse_reference(&text, "reference.nominal.csv").unwrap();
        assert_eq!(entries.len(), 1);
        close(entries[0].error_pct(), -7.437, "error (%)");
        assert_eq!(entries[0].label(), "sg13g2_dfrbp_1 CLK-Q cell_fall [0 0]");
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        eprintln!("timing errors: the median is the middle value, or the mean of the two middle values");
        assert_eq!(median(&[5.0, 1.0, 3.0]), Some(3.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 10.0]), Some(3.5));
        assert_eq!(median(&[2.0]), Some(2.0));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn worst_is_the_largest_magnitude_in_either_order() {
        eprintln!("timing errors: the worst error is the largest magnitude, positive or negative, in either order");
        let error = |v: &f64| *v;
        assert_eq!(worst(&[3.0, -4.0], error), Some(&-4.0));
        assert_eq!(worst(&[-4.0, 3.0], error), Some(&-4.0));
        assert_eq!(worst(&[4.0, -3.0], error), Some(&4.0));
        assert_eq!(worst(&[-3.0, 4.0], error), Some(&4.0));
        assert_eq!(worst(&[] as &[f64], error), None);
    }

    #[test]
    fn bound_needs_both_5_percent_and_2_ps() {
        eprintln!("timing errors: a point counts past the bound only just past both 5 % and 2 ps");
        assert!(past_arc_bound(5.001, 2.001));
        assert!(past_arc_bound(-5.001, -2.001));
        assert!(!past_arc_bound(5.0, 10.0));
        assert!(!past_arc_bound(4.999, 10.0));
        assert!(!past_arc_bound(20.0, 2.0));
        assert!(!past_arc_bound(20.0, -1.999));

        // 42.1 ps against 40 ps is 5.25 % and 2.1 ps; 21.05 against 20 is 5.25 % and 1.05 ps
        assert!(point(Kind::Delay, 42.1, (40.0, 40.0)).past_bound());
        assert!(!point(Kind::Delay, 21.05, (20.0, 20.0)).past_bound());
        assert!(!point(Kind::Delay, 104.9, (100.0, 100.0)).past_bound());
    }

    #[test]
    fn summaries_count_each_corner_and_kind() {
        eprintln!("timing errors: summaries keep the corners' order, delay before slew, with the worst item and the count past the bound");
        let mut points = vec![
            point(Kind::Slew, 101.0, (100.0, 100.0)),
            point(Kind::Delay, 90.0, (100.0, 100.0)),
            point(Kind::Delay, 104.0, (100.0, 100.0)),
            point(Kind::Delay, 101.0, (100.0, 100.0)),
        ];
        points[1].item = "worst".into();
        points.push(ArcPoint { corner: "fast".into(), ..point(Kind::Delay, 50.0, (50.0, 50.0)) });
        let summaries = arc_summaries(&points);
        let keys: Vec<(&str, Kind)> = summaries.iter().map(|s| (s.corner, s.kind)).collect();
        assert_eq!(keys, [("nominal", Kind::Delay), ("nominal", Kind::Slew), ("fast", Kind::Delay)]);
        assert_eq!(summaries[0].points, 3);
        close(summaries[0].median_abs_pct, 4.0, "median of 10, 4 and 1 %");
        assert_eq!(summaries[0].worst.item, "worst");
        assert_eq!(summaries[0].past_bound, 1);
    }

    const REPORT: &str = "# OcCornerNoise report\n\n## Timing\n\ntext\n\n## Timing errors from signoff\n\nold\n\n## Left out\n\nrest\n";

    #[test]
    fn section_replaces_the_text_up_to_the_next_heading() {
        eprintln!("timing errors: a section in the middle of the report is replaced up to the next heading");
        let text = replace_section(REPORT, &format!("{HEADING}\n\nnew\n"), "report.md").unwrap();
        assert_eq!(text, "# OcCornerNoise report\n\n## Timing\n\ntext\n\n## Timing errors from signoff\n\nnew\n\n## Left out\n\nrest\n");
    }

    #[test]
    fn section_at_the_end_is_replaced_to_the_end() {
        eprintln!("timing errors: a section at the end of the report is replaced to the end of the file");
        let report = format!("# OcCornerNoise report\n\n## Timing\n\ntext\n\n{}", placeholder());
        let text = replace_section(&report, &format!("{HEADING}\n\nnew\n"), "report.md").unwrap();
        assert_eq!(text, "# OcCornerNoise report\n\n## Timing\n\ntext\n\n## Timing errors from signoff\n\nnew\n");
        assert_eq!(replace_section(&text, &placeholder(), "report.md").unwrap(), report);
    }

    #[test]
    fn missing_or_repeated_heading_fails() {
        eprintln!("timing errors: a report without the heading, or with it twice, is an error naming the file");
        let error = replace_section("# OcCornerNoise report\n\n## Timing\n", &placeholder(), "build/report/report.md").unwrap_err();
        assert!(error.0.contains("build/report/report.md") && error.0.contains(HEADING), "{error}");
        let twice = format!("{REPORT}{}", placeholder());
        assert!(replace_section(&twice, &placeholder(), "report.md").unwrap_err().0.contains("2 times"));
        let deeper = "# R\n\n### Timing errors from signoff\n";
        assert!(replace_section(deeper, &placeholder(), "report.md").is_err());
    }

    #[test]
    fn placeholder_names_the_command() {
        eprintln!("timing errors: the placeholder is the heading and a sentence naming the command and signoff");
        let text = placeholder();
        assert!(text.starts_with(&format!("{HEADING}\n\n")));
        assert!(text.contains("occornernoise timing-errors") && text.contains("signoff run"), "{text}");
    }
}
