// Noise table and width manifest
use std::collections::BTreeMap;
use std::path::Path;

use crate::cell::Description;
use crate::error::{Error, Result, at};
use crate::fail;
use crate::immunity::{Flag, ManifestRow, Point, Table, Use, liberty_group, width_text};
use crate::threshold::{Crossing, Figure, Row};

pub const HEADER: &str = "kind,cell,corner,pin,state,levels,direction,node,figure,crossing,volts,min_gain,width_ns,supply,flag,runs,run";
pub const MANIFEST_HEADER: &str = "cell,corner,pin,state,levels,direction,width_ns,use";

const FIELDS: usize = 17;
const MANIFEST_FIELDS: usize = 8;

// Column numbers of the noise table
const KIND: usize = 0;
const DIRECTION: usize = 6;
const NODE: usize = 7;
const FIGURE: usize = 8;
const CROSSING: usize = 9;
const VOLTS: usize = 10;
const MIN_GAIN: usize = 11;
const WIDTH: usize = 12;
const SUPPLY: usize = 13;
const FLAG: usize = 14;
const RUNS: usize = 15;
const RUN: usize = 16;

/// Threshold rows and immunity tables of one corner
#[derive(Debug, Clone, PartialEq)]
pub struct NoiseFile {
    pub rows: Vec<Row>,
    pub tables: Vec<Table>,
}

fn figure_text(figure: Option<Figure>) -> String {
    figure.map_or("none".into(), |f| f.to_string())
}

fn crossing_text(crossing: Option<Crossing>) -> String {
    crossing.map_or("none".into(), |c| c.to_string())
}

fn kind_of(table: &Table) -> &'static str {
    if table.closed_state { "closed_state_immunity" } else { "immunity" }
}

/// Volts with six decimals, never with the sign of a negative zero
fn volts_text(volts: f64) -> String {
    format!("{:.6}", volts + 0.0)
}

/// The output that the immunity runs of a cell watch. The noise table names it in every row, and
/// the table types do not carry it, so it comes from the cell's embedded description.
fn observed_output(cell: &str) -> Result<String> {
    Ok(Description::embedded(cell)?.observed)
}

/// Text of build/noise/<corner>.csv: the threshold rows, then one row for each point of each
/// immunity table
pub fn write(rows: &[Row], tables: &[Table]) -> String {
    let mut out = String::from(HEADER);
    out.push('\n');
    for r in rows {
        let volts = r.volts.map_or(String::new(), volts_text);
        out.push_str(&format!(
            "threshold,{},{},{},{},{},{},{},{},{},{volts},{:.3},,,,,{}\n",
            r.cell,
            r.corner,
            r.pin,
            r.state,
            r.levels,
            r.sweep,
            r.node,
            figure_text(r.figure),
            crossing_text(r.crossing),
            r.min_gain,
            r.run
        ));
    }

    let mut observed: BTreeMap<&str, String> = BTreeMap::new();
    for t in tables {
        let output = observed
            .entry(&t.cell)
            .or_insert_with(|| observed_output(&t.cell).unwrap_or_else(|e| panic!("immunity table of {}: {e}", t.label())));
        for p in &t.points {
            out.push_str(&format!(
                "{},{},{},{},{},{},{},{output}={},{},,{},,{},{},{},{},{}\n",
                kind_of(t),
                t.cell,
                t.corner,
                t.pin,
                t.state,
                t.levels,
                t.direction(),
                u8::from(t.stored),
                liberty_group(t.held_high),
                volts_text(p.height_v),
                width_text(p.width_ns),
                volts_text(t.vdd),
                p.flag,
                p.runs,
                p.run
            ));
        }
    }
    out
}

/// Lines of a CSV file after its header, numbered from 1 for the header. Refuses a wrong header,
/// an empty file and a last line without its newline.
fn body<'a>(text: &'a str, source: &str, header: &str) -> Result<impl Iterator<Item = (usize, &'a str)>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, line)) if line == header => {}
        Some((_, line)) => fail!("{source}:1: header is `{line}`, not `{header}`"),
        None => fail!("{source}: file is empty"),
    }
    if !text.ends_with('\n') {
        fail!("{source}: last line has no newline, so the file may be cut short");
    }
    Ok(lines.map(|(index, line)| (index + 1, line)))
}

fn finite(text: &str, what: &str) -> std::result::Result<f64, String> {
    text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| format!("{what} `{text}` is not a finite number"))
}

fn glitch_direction(text: &str) -> std::result::Result<bool, String> {
    match text {
        "up" => Ok(false),
        "down" => Ok(true),
        other => Err(format!("direction {other} is not up or down")),
    }
}

fn threshold_row(fields: &[&str]) -> std::result::Result<Row, String> {
    for (index, name) in [(WIDTH, "width_ns"), (SUPPLY, "supply"), (FLAG, "flag"), (RUNS, "runs")] {
        if !fields[index].is_empty() {
            return Err(format!("{name} must be empty on a threshold row"));
        }
    }
    if let Some(index) = (0..=MIN_GAIN).chain([RUN]).find(|&i| i != VOLTS && fields[i].is_empty()) {
        return Err(format!("empty field {}", index + 1));
    }
    let figure = match fields[FIGURE] {
        "vil" => Some(Figure::Vil),
        "vih" => Some(Figure::Vih),
        "none" => None,
        other => return Err(format!("figure {other} is not vil, vih or none")),
    };
    let crossing = match fields[CROSSING] {
        "first" => Some(Crossing::First),
        "last" => Some(Crossing::Last),
        "none" => None,
        other => return Err(format!("crossing {other} is not first, last or none")),
    };
    let volts = match fields[VOLTS] {
        "" => None,
        text => Some(finite(text, "volts")?),
    };
    if figure.is_some() != volts.is_some() || figure.is_some() != crossing.is_some() {
        return Err("a figure needs its crossing and its volts, and a node without one has neither".into());
    }
    let min_gain = finite(fields[MIN_GAIN], "min_gain")?;
    let sweep = fields[DIRECTION];
    if sweep != "rise" && sweep != "fall" {
        return Err(format!("sweep {sweep} is not rise or fall"));
    }
    Ok(Row {
        cell: fields[1].into(),
        corner: fields[2].into(),
        pin: fields[3].into(),
        state: fields[4].into(),
        levels: fields[5].into(),
        sweep: sweep.into(),
        node: fields[NODE].into(),
        figure,
        crossing,
        volts,
        min_gain,
        run: fields[RUN].into(),
    })
}

/// One immunity row: the table it belongs to (without points) and its point
fn immunity_row(
    fields: &[&str],
    observed: &mut BTreeMap<String, std::result::Result<String, String>>,
) -> std::result::Result<(Table, Point), String> {
    for (index, name) in [(CROSSING, "crossing"), (MIN_GAIN, "min_gain")] {
        if !fields[index].is_empty() {
            return Err(format!("{name} must be empty on an immunity row"));
        }
    }
    if let Some(index) = (0..FIELDS).find(|&i| i != CROSSING && i != MIN_GAIN && fields[i].is_empty()) {
        return Err(format!("empty field {}", index + 1));
    }
    let held_high = glitch_direction(fields[DIRECTION])?;
    let figure_held_high = match fields[FIGURE] {
        "noise_immunity_low" => false,
        "noise_immunity_high" => true,
        other => return Err(format!("figure {other} is not noise_immunity_low or noise_immunity_high")),
    };
    if figure_held_high != held_high {
        return Err(format!(
            "figure {} does not match a glitch {}, which needs {}",
            fields[FIGURE],
            fields[DIRECTION],
            liberty_group(held_high)
        ));
    }
    let observed = observed.entry(fields[1].to_string()).or_insert_with(|| observed_output(fields[1]).map_err(|e| e.0)).clone()?;
    let stored = match fields[NODE].rsplit_once('=') {
        Some((name, "0")) if name == observed => false,
        Some((name, "1")) if name == observed => true,
        _ => return Err(format!("node {} is not {observed}=0 or {observed}=1", fields[NODE])),
    };
    let height_v = finite(fields[VOLTS], "volts")?;
    if height_v.is_sign_negative() {
        return Err(format!("height {} is below zero", fields[VOLTS]));
    }
    let width_ns = finite(fields[WIDTH], "width_ns")?;
    let vdd = finite(fields[SUPPLY], "supply")?;
    if vdd <= 0.0 {
        return Err(format!("supply {} is not above zero", fields[SUPPLY]));
    }
    let flag = Flag::parse(fields[FLAG]).map_err(|e| e.0)?;
    let runs = fields[RUNS].parse::<usize>().map_err(|_| format!("runs `{}` is not a whole number", fields[RUNS]))?;
    let table = Table {
        cell: fields[1].into(),
        corner: fields[2].into(),
        pin: fields[3].into(),
        state: fields[4].into(),
        levels: fields[5].into(),
        held_high,
        stored,
        closed_state: fields[KIND] == "closed_state_immunity",
        vdd,
        points: Vec::new(),
    };
    Ok((table, Point { width_ns, height_v, flag, runs, run: fields[RUN].into() }))
}

/// Read a noise table back. Any line that does not parse is an error naming it, and so is an
/// immunity table that fails its own check or whose rows disagree.
pub fn read(text: &str, source: &str) -> Result<NoiseFile> {
    let mut rows = Vec::new();
    let mut tables: Vec<Table> = Vec::new();
    let mut first_lines: Vec<usize> = Vec::new();
    let mut found: BTreeMap<(String, [String; 6]), usize> = BTreeMap::new();
    let mut observed: BTreeMap<String, std::result::Result<String, String>> = BTreeMap::new();
    for (number, line) in body(text, source, HEADER)? {
        let bad = |why: String| Error(format!("{source}:{number}: {why}: `{line}`"));
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != FIELDS {
            return Err(bad(format!("{} fields where the header has {FIELDS}", fields.len())));
        }
        match fields[KIND] {
            "threshold" => rows.push(threshold_row(&fields).map_err(&bad)?),
            "immunity" | "closed_state_immunity" => {
                let (table, point) = immunity_row(&fields, &mut observed).map_err(&bad)?;
                let key = (fields[KIND].to_string(), [1, 2, 3, 4, 5, DIRECTION].map(|i| fields[i].to_string()));
                let index = *found.entry(key).or_insert_with(|| {
                    tables.push(Table { points: Vec::new(), ..table.clone() });
                    first_lines.push(number);
                    tables.len() - 1
                });
                let assembled = &mut tables[index];
                if assembled.vdd != table.vdd {
                    return Err(bad(format!("supply differs from {} V on line {} of the same table", assembled.vdd, first_lines[index])));
                }
                if assembled.stored != table.stored {
                    return Err(bad(format!("node differs from line {} of the same table", first_lines[index])));
                }
                assembled.points.push(point);
            }
            other => return Err(bad(format!("kind {other} is not threshold, immunity or closed_state_immunity"))),
        }
    }
    for (table, line) in tables.iter_mut().zip(&first_lines) {
        table.points.sort_by(|a, b| a.width_ns.total_cmp(&b.width_ns));
        table.check().map_err(|e| Error(format!("{source}:{line}: immunity table starting here: {e}")))?;
    }
    Ok(NoiseFile { rows, tables })
}

/// Read build/noise/<corner>.csv
pub fn read_file(path: &Path) -> Result<NoiseFile> {
    let text = at(path, std::fs::read_to_string(path))?;
    read(&text, &path.display().to_string())
}

/// Text of build/noise/<corner>.widths.csv: every width that any search used
pub fn write_manifest(rows: &[ManifestRow]) -> String {
    let mut out = String::from(MANIFEST_HEADER);
    out.push('\n');
    for r in rows {
        out.push_str(&format!(
            "{},{},{},{},{},{},{},{}\n",
            r.cell,
            r.corner,
            r.pin,
            r.state,
            r.levels,
            r.direction,
            width_text(r.width_ns),
            r.used
        ));
    }
    out
}

/// Read a width manifest back. Any line that does not parse is an error naming it.
pub fn read_manifest(text: &str, source: &str) -> Result<Vec<ManifestRow>> {
    let mut rows = Vec::new();
    for (number, line) in body(text, source, MANIFEST_HEADER)? {
        let bad = |why: String| Error(format!("{source}:{number}: {why}: `{line}`"));
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != MANIFEST_FIELDS {
            return Err(bad(format!("{} fields where the header has {MANIFEST_FIELDS}", fields.len())));
        }
        if let Some(index) = fields.iter().position(|f| f.is_empty()) {
            return Err(bad(format!("empty field {}", index + 1)));
        }
        glitch_direction(fields[5]).map_err(&bad)?;
        let width_ns = finite(fields[6], "width_ns").map_err(&bad)?;
        if width_ns <= 0.0 {
            return Err(bad(format!("width {} ns is not above zero", fields[6])));
        }
        let used = Use::parse(fields[7]).map_err(|e| bad(e.0))?;
        rows.push(ManifestRow {
            cell: fields[0].into(),
            corner: fields[1].into(),
            pin: fields[2].into(),
            state: fields[3].into(),
            levels: fields[4].into(),
            direction: fields[5].into(),
            width_ns,
            used,
        });
    }
    Ok(rows)
}

/// Read build/noise/<corner>.widths.csv
pub fn read_manifest_file(path: &Path) -> Result<Vec<ManifestRow>> {
    let text = at(path, std::fs::read_to_string(path))?;
    read_manifest(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const RUN_KEY: &str = "0123456789ab";

    fn row(figure: Option<Figure>, volts: Option<f64>) -> Row {
        Row {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "D".into(),
            state: "clk0_q1".into(),
            levels: "CLK=0 D=0 RESET_B=1".into(),
            sweep: "rise".into(),
            node: "Db".into(),
            figure,
            crossing: figure.map(|_| Crossing::First),
            volts,
            min_gain: -18.13,
            run: RUN_KEY.into(),
        }
    }

    fn point(width_ns: f64, height_v: f64, flag: Flag, runs: usize) -> Point {
        Point { width_ns, height_v, flag, runs, run: RUN_KEY.into() }
    }

    /// RESET_B held high with Q = 1 and CLK low: below the knee, the knee and three bisected widths
    fn reset_table() -> Table {
        Table {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "RESET_B".into(),
            state: "clk0_q1".into(),
            levels: "CLK=0 D=1 RESET_B=1".into(),
            held_high: true,
            stored: true,
            closed_state: false,
            vdd: 1.2,
            points: vec![
                point(0.03, 1.2, Flag::BelowKnee, 1),
                point(0.0412, 1.2, Flag::Knee, 6),
                point(0.06, 1.137, Flag::Measured, 11),
                point(0.12, 1.008, Flag::Measured, 11),
                point(2.0, 0.612, Flag::Measured, 12),
            ],
        }
    }

    /// CLK held low with Q = 0
    fn clock_table() -> Table {
        Table {
            pin: "CLK".into(),
            state: "clk0_q0".into(),
            levels: "CLK=0 D=1 RESET_B=1".into(),
            held_high: false,
            stored: false,
            points: vec![point(0.06, 0.951, Flag::Measured, 10), point(0.5, 0.702, Flag::Measured, 12)],
            ..reset_table()
        }
    }

    /// D held low in a closed state, where no glitch up to the supply flips Q
    fn closed_table() -> Table {
        Table {
            pin: "D".into(),
            state: "clk1_q1".into(),
            levels: "CLK=1 D=0 RESET_B=1".into(),
            held_high: false,
            stored: true,
            closed_state: true,
            points: vec![point(2.0, 1.2, Flag::NoFlip, 1)],
            ..reset_table()
        }
    }

    fn good_file() -> NoiseFile {
        NoiseFile {
            rows: vec![row(Some(Figure::Vil), Some(0.514696)), row(None, None)],
            tables: vec![reset_table(), clock_table(), closed_table()],
        }
    }

    /// Text with one field of one line (numbered from 1 for the header) replaced
    fn with_field(text: &str, line: usize, field: usize, value: &str) -> String {
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        let mut fields: Vec<&str> = lines[line - 1].split(',').collect();
        fields[field] = value;
        lines[line - 1] = fields.join(",");
        lines.join("\n") + "\n"
    }

    fn refused_at(text: &str, line: usize, part: &str) {
        let err = read(text, "t").expect_err("refused");
        eprintln!("noise table: refused: {err}");
        assert!(err.0.starts_with(&format!("t:{line}:")), "{err}");
        assert!(err.0.contains(part), "{err}");
    }

    #[test]
    fn rows_and_tables_round_trip() {
        eprintln!("noise table: threshold rows, immunity tables and a closed-state table read back equal");
        let file = good_file();
        let text = write(&file.rows, &file.tables);
        assert_eq!(read(&text, "t").unwrap(), file);
        assert_eq!(text.lines().count(), 1 + 2 + 5 + 2 + 1);

        eprintln!("noise table: rows written by value");
        assert!(text.contains(
            "\nthreshold,sg13g2_dfrbp_1,nominal,D,clk0_q1,CLK=0 D=0 RESET_B=1,rise,Db,vil,first,0.514696,-18.130,,,,,0123456789ab\n"
        ));
        assert!(
            text.contains("\nthreshold,sg13g2_dfrbp_1,nominal,D,clk0_q1,CLK=0 D=0 RESET_B=1,rise,Db,none,none,,-18.130,,,,,0123456789ab\n")
        );
        assert!(text.contains(
            "\nimmunity,sg13g2_dfrbp_1,nominal,RESET_B,clk0_q1,CLK=0 D=1 RESET_B=1,down,Q=1,noise_immunity_high,,1.008000,,0.12,1.200000,measured,11,0123456789ab\n"
        ));
        assert!(text.contains(
            "\nimmunity,sg13g2_dfrbp_1,nominal,RESET_B,clk0_q1,CLK=0 D=1 RESET_B=1,down,Q=1,noise_immunity_high,,1.200000,,0.0412,1.200000,knee,6,0123456789ab\n"
        ));
        assert!(text.contains(
            "\nimmunity,sg13g2_dfrbp_1,nominal,CLK,clk0_q0,CLK=0 D=1 RESET_B=1,up,Q=0,noise_immunity_low,,0.702000,,0.5,1.200000,measured,12,0123456789ab\n"
        ));
        assert!(text.contains(
            "\nclosed_state_immunity,sg13g2_dfrbp_1,nominal,D,clk1_q1,CLK=1 D=0 RESET_B=1,up,Q=1,noise_immunity_low,,1.200000,,2,1.200000,no_flip,1,0123456789ab\n"
        ));
    }

    #[test]
    fn rows_of_a_table_assemble_in_any_order() {
        eprintln!("noise table: rows of two tables interleaved and reversed assemble by case and sort by width");
        let file = good_file();
        let text = write(&[], &file.tables[..2]);
        let mut lines: Vec<&str> = text.lines().collect();
        let header = lines.remove(0);
        let (reset, clock) = lines.split_at(5);
        let mut mixed = vec![header];
        for (index, line) in reset.iter().rev().enumerate() {
            mixed.push(line);
            if let Some(other) = clock.get(index) {
                mixed.push(other);
            }
        }
        let read_back = read(&(mixed.join("\n") + "\n"), "t").unwrap();
        assert!(read_back.rows.is_empty());
        assert_eq!(read_back.tables, file.tables[..2]);

        eprintln!("noise table: the same case as an open and a closed-state table stays two tables");
        let closed = Table { closed_state: true, ..reset_table() };
        let read_back = read(&write(&[], &[reset_table(), closed.clone()]), "t").unwrap();
        assert_eq!(read_back.tables, vec![reset_table(), closed]);
    }

    #[test]
    fn missing_and_garbled_files_fail() {
        eprintln!("noise table: empty, headless, old-header and cut files are refused");
        let file = good_file();
        let good = write(&file.rows, &file.tables);
        assert!(read(&good, "t").is_ok());
        assert!(read("", "t").unwrap_err().0.contains("empty"));
        refused_at("cell,corner\n", 1, "header");
        refused_at(&good.replacen("kind,", "", 1), 1, "header");
        refused_at(&good.replacen(HEADER, "cell,corner,pin,state,levels,sweep,node,figure,crossing,volts,min_gain,run", 1), 1, "header");
        let cut = read(&good[..good.len() - 1], "t").unwrap_err();
        assert!(cut.0.contains("no newline"), "{cut}");

        eprintln!("noise table: one field too few and one too many");
        let lines: Vec<&str> = good.lines().collect();
        for line in [2, 4] {
            let short = good.replacen(lines[line - 1], &lines[line - 1][..lines[line - 1].rfind(',').unwrap()], 1);
            refused_at(&short, line, "16 fields");
            let long = good.replacen(lines[line - 1], &format!("{},", lines[line - 1]), 1);
            refused_at(&long, line, "18 fields");
        }

        let missing = std::env::temp_dir().join("occn-no-such-noise-table.csv");
        let err = read_file(&missing).unwrap_err();
        assert!(err.0.contains("occn-no-such-noise-table.csv"), "{err}");
    }

    #[test]
    fn threshold_rows_refuse_bad_fields() {
        eprintln!("noise table: threshold rows with an immunity field filled, an empty field or a bad value");
        let good = write(&[row(Some(Figure::Vih), Some(0.658535)), row(None, None)], &[]);
        assert!(read(&good, "t").is_ok());
        for (field, value) in [(WIDTH, "0.06"), (SUPPLY, "1.200000"), (FLAG, "measured"), (RUNS, "1")] {
            refused_at(&with_field(&good, 2, field, value), 2, "must be empty on a threshold row");
        }
        for field in [1, 3, NODE, FIGURE, CROSSING, MIN_GAIN, RUN] {
            refused_at(&with_field(&good, 2, field, ""), 2, "empty field");
        }
        for (line, field, value, part) in [
            (2, FIGURE, "vxh", "figure vxh"),
            (2, FIGURE, "noise_immunity_low", "figure noise_immunity_low"),
            (2, CROSSING, "middle", "crossing middle"),
            (2, DIRECTION, "up", "sweep up"),
            (2, VOLTS, "0.65x", "volts `0.65x`"),
            (2, VOLTS, "inf", "volts `inf`"),
            (2, MIN_GAIN, "NaN", "min_gain `NaN`"),
            (2, VOLTS, "", "a figure needs"),
            (2, CROSSING, "none", "a figure needs"),
            (3, VOLTS, "0.5", "a figure needs"),
            (2, KIND, "thresholds", "kind thresholds"),
        ] {
            refused_at(&with_field(&good, line, field, value), line, part);
        }
    }

    #[test]
    fn immunity_rows_refuse_bad_fields() {
        eprintln!("noise table: immunity rows with a threshold field filled, an empty field or a bad value");
        let good = write(&[], &[reset_table()]);
        assert!(read(&good, "t").is_ok());
        for (field, value) in [(CROSSING, "first"), (MIN_GAIN, "-1.000")] {
            refused_at(&with_field(&good, 4, field, value), 4, "must be empty on an immunity row");
        }
        for field in [1, 2, 3, 4, 5, DIRECTION, NODE, FIGURE, VOLTS, WIDTH, SUPPLY, FLAG, RUNS, RUN] {
            refused_at(&with_field(&good, 4, field, ""), 4, "empty field");
        }
        for (field, value, part) in [
            (KIND, "immunities", "kind immunities"),
            (DIRECTION, "left", "direction left"),
            (FIGURE, "noise_immunity_mid", "figure noise_immunity_mid"),
            (FIGURE, "vih", "figure vih"),
            (FLAG, "knees", "flag knees"),
            (VOLTS, "1.0x", "volts `1.0x`"),
            (VOLTS, "NaN", "volts `NaN`"),
            (WIDTH, "wide", "width_ns `wide`"),
            (WIDTH, "inf", "width_ns `inf`"),
            (SUPPLY, "nan", "supply `nan`"),
            (SUPPLY, "0", "supply 0 is not above zero"),
            (RUNS, "1.5", "runs `1.5`"),
            (RUNS, "-1", "runs `-1`"),
            (NODE, "Q=2", "node Q=2"),
            (NODE, "Q", "node Q is not"),
            (NODE, "=1", "node =1"),
            (NODE, "Q_N=1", "node Q_N=1"),
            (NODE, "q=1", "node q=1"),
        ] {
            refused_at(&with_field(&good, 4, field, value), 4, part);
        }

        eprintln!("noise table: a glitch down must be noise_immunity_high, a glitch up noise_immunity_low");
        refused_at(&with_field(&good, 4, FIGURE, "noise_immunity_low"), 4, "does not match a glitch down");
        let clock = write(&[], &[clock_table()]);
        refused_at(&with_field(&clock, 2, FIGURE, "noise_immunity_high"), 2, "does not match a glitch up");

        eprintln!("noise table: a row of a cell without a description has no observed output to check");
        refused_at(&with_field(&good, 2, 1, "sg13g2_nand2_1"), 2, "no embedded description");
    }

    #[test]
    fn heights_below_zero_are_refused() {
        eprintln!("noise table: heights of -0.0 and 1e-9 V below zero are refused, zero and 1e-6 V are not");
        let good = write(&[], &[reset_table()]);
        for value in ["-0.0", "-0.000000", "-0.000000001"] {
            refused_at(&with_field(&good, 5, VOLTS, value), 5, "below zero");
        }
        for (value, height) in [("0.000000", 0.0), ("0.000001", 1e-6), ("1e-9", 1e-9)] {
            let read_back = read(&with_field(&good, 5, VOLTS, value), "t").unwrap();
            assert_eq!(read_back.tables[0].points[3].height_v, height);
        }

        eprintln!("noise table: a table holding -0.0 V is written as 0");
        let mut table = reset_table();
        table.points[3].height_v = -0.0;
        let text = write(&[], &[table]);
        assert!(text.contains(",noise_immunity_high,,0.000000,,0.12,"), "{text}");
        assert!(read(&text, "t").is_ok());
    }

    #[test]
    fn assembled_tables_are_checked() {
        eprintln!("noise table: each assembled table passes its own check and its rows agree");
        let good = write(&[], &[reset_table(), clock_table()]);
        assert!(read(&good, "t").is_ok());

        eprintln!("noise table: a flagged point 1e-6 V above or below the supply fails the check, at the supply it passes");
        refused_at(&with_field(&good, 2, VOLTS, "1.200001"), 2, "height 1.200001 V at 0.03 ns lies outside 0 to the supply");
        refused_at(&with_field(&good, 2, VOLTS, "1.199999"), 2, "below_knee point at 0.03 ns holds 1.199999 V, not the supply");
        eprintln!("noise table: a bisected point 1e-6 V above the supply fails the check");
        refused_at(&with_field(&good, 4, VOLTS, "1.200001"), 2, "outside 0 to the supply");
        let at_supply = read(&with_field(&good, 4, VOLTS, "1.200000"), "t").unwrap();
        assert_eq!(at_supply.tables[0].points[2].height_v, 1.2);

        eprintln!("noise table: rows of one table on supplies 1e-6 V apart");
        let supply = with_field(&with_field(&good, 2, SUPPLY, "1.200001"), 2, VOLTS, "1.200001");
        refused_at(&supply, 3, "supply differs");
        refused_at(&with_field(&good, 5, NODE, "Q=0"), 5, "node differs");

        eprintln!("noise table: a repeated width, a second knee, a width of zero");
        refused_at(&with_field(&good, 5, WIDTH, "0.06"), 2, "not ascending");
        refused_at(&with_field(&good, 4, FLAG, "knee"), 2, "more than one knee");
        refused_at(&with_field(&good, 2, WIDTH, "0"), 2, "width 0 ns");
        refused_at(&with_field(&good, 7, WIDTH, "-0.06"), 7, "width -0.06 ns");
    }

    fn manifest() -> Vec<ManifestRow> {
        let used = |width_ns: f64, used: Use, direction: &str| ManifestRow {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "RESET_B".into(),
            state: "clk0_q1".into(),
            levels: "CLK=0 D=1 RESET_B=1".into(),
            direction: direction.into(),
            width_ns,
            used,
        };
        vec![
            used(2.0, Use::FullHeight, "down"),
            used(0.0412, Use::FullHeight, "down"),
            used(0.03, Use::Inferred, "down"),
            used(0.12, Use::Bisection, "down"),
            used(0.3464, Use::Refinement, "down"),
            used(0.06, Use::Bisection, "up"),
        ]
    }

    #[test]
    fn manifest_round_trip() {
        eprintln!("manifest: every use and both directions read back equal");
        let rows = manifest();
        let text = write_manifest(&rows);
        assert_eq!(read_manifest(&text, "t").unwrap(), rows);
        assert!(text.starts_with("cell,corner,pin,state,levels,direction,width_ns,use\n"));
        assert!(text.contains("\nsg13g2_dfrbp_1,nominal,RESET_B,clk0_q1,CLK=0 D=1 RESET_B=1,down,0.3464,refinement\n"));
        assert!(text.contains("\nsg13g2_dfrbp_1,nominal,RESET_B,clk0_q1,CLK=0 D=1 RESET_B=1,down,2,full_height\n"));
        assert!(read_manifest(&write_manifest(&[]), "t").unwrap().is_empty());
    }

    #[test]
    fn manifest_refuses_bad_files() {
        eprintln!("manifest: header, newline, field count, empty fields, numbers, uses and directions");
        let good = write_manifest(&manifest());
        let refused = |text: &str, line: usize, part: &str| {
            let err = read_manifest(text, "t").expect_err("refused");
            eprintln!("manifest: refused: {err}");
            assert!(err.0.starts_with(&format!("t:{line}:")), "{err}");
            assert!(err.0.contains(part), "{err}");
        };
        assert!(read_manifest("", "t").unwrap_err().0.contains("empty"));
        refused(&good.replacen(",use\n", ",used\n", 1), 1, "header");
        assert!(read_manifest(&good[..good.len() - 1], "t").unwrap_err().0.contains("no newline"));
        refused(&good.replacen(",refinement\n", "\n", 1), 6, "7 fields");
        refused(&good.replacen(",refinement\n", ",refinement,\n", 1), 6, "9 fields");
        for field in 0..MANIFEST_FIELDS {
            refused(&with_field(&good, 3, field, ""), 3, "empty field");
        }
        for (field, value, part) in [
            (5, "sideways", "direction sideways"),
            (5, "rise", "direction rise"),
            (6, "0.06x", "width_ns `0.06x`"),
            (6, "NaN", "width_ns `NaN`"),
            (6, "0", "not above zero"),
            (6, "-0.0412", "not above zero"),
            (7, "bisect", "use bisect"),
        ] {
            refused(&with_field(&good, 3, field, value), 3, part);
        }
        assert!(read_manifest(&with_field(&good, 3, 6, "0.0001"), "t").is_ok());

        let missing = std::env::temp_dir().join("occn-no-such-manifest.widths.csv");
        let err = read_manifest_file(&missing).unwrap_err();
        assert!(err.0.contains("occn-no-such-manifest.widths.csv"), "{err}");
    }
}
