// Timing characterisation
use std::collections::BTreeMap;

use nom::bytes::complete::{tag, take_until};
use nom::character::complete::{char, multispace0};
use nom::sequence::delimited;
use nom::{IResult, Parser};

use crate::cell::Description;
use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::{LibertyHeader, Subckt};
use crate::spice::deck::{Deck, LoopDeck};
use crate::spice::pool::Runner;

mod decks;
mod grid;
mod reading;

pub use decks::*;
pub use grid::*;
pub use reading::*;

/// Refinement bounds: a cell is split where bilinear interpolation misses its centre by more
/// than the larger of these.
pub const REFINE_PERCENT: f64 = 2.0;
pub const REFINE_PS: f64 = 1.0;
pub const MAX_POINTS_AXIS: usize = 12;
pub const MAX_ROUNDS: usize = 8;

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
    if !increasing(&slews) || !increasing(&loads) {
        fail!("{source}:{line}: {head} has an index that is not positive and increasing");
    }
    Ok(Index { slews, loads })
}

fn increasing(axis: &[f64]) -> bool {
    axis.iter().all(|v| v.is_finite()) && axis[0] > 0.0 && axis.windows(2).all(|w| w[1] > w[0])
}

/// One Liberty group found by `groups`: byte offsets into the scanned text
struct Group<'a> {
    name: &'a str,
    argument: &'a str,
    start: usize,
    body: std::ops::Range<usize>,
}

fn line_at(text: &str, offset: usize) -> usize {
    text[..offset].matches('\n').count() + 1
}

/// Groups directly inside `range` of `text`; the error is the offset of an unbalanced brace.
fn groups(text: &str, range: std::ops::Range<usize>) -> std::result::Result<Vec<Group<'_>>, usize> {
    let bytes = text.as_bytes();
    let mut found = Vec::new();
    let mut depth = 0;
    let mut statement = range.start;
    let mut open = (0, 0);
    let mut i = range.start;
    while i < range.end {
        match bytes[i] {
            // Skip comments and strings, whose braces do not count
            b'/' if bytes.get(i + 1) == Some(&b'*') => {
                i = text[i + 2..range.end].find("*/").map_or(range.end, |end| i + 2 + end + 2);
                if depth == 0 {
                    statement = i;
                }
                continue;
            }
            b'"' => {
                i += 1;
                while i < range.end && bytes[i] != b'"' {
                    i += if bytes[i] == b'\\' { 2 } else { 1 };
                }
            }
            b';' if depth == 0 => statement = i + 1,
            b'{' => {
                if depth == 0 {
                    open = (statement, i + 1);
                }
                depth += 1;
            }
            b'}' => {
                if depth == 0 {
                    return Err(i);
                }
                depth -= 1;
                if depth == 0 {
                    // Take the name from the last word before the parenthesis, in case an
                    // attribute ahead of the group lacks its semicolon
                    let (start, body) = open;
                    let header = text[start..body - 1].trim_end();
                    let (before, argument) = match header.strip_suffix(')').and_then(|h| h.rsplit_once('(')) {
                        Some((before, argument)) => (before, argument.trim().trim_matches('"')),
                        None => (header, ""),
                    };
                    let name = before.split_whitespace().last().unwrap_or("");
                    let start = start + before.trim_end().len() - name.len();
                    found.push(Group { name, argument, start, body: body..i });
                    statement = i + 1;
                }
            }
            _ => {}
        }
        i += 1;
    }
    if depth > 0 {
        return Err(open.0);
    }
    Ok(found)
}

/// Index of a cell's delay tables of `template` in the kit's Liberty text. A table's own index_1
/// or index_2 overrides the template's, and every such table of the cell must agree.
pub fn read_cell_index(text: &str, cell: &str, template: &str, source: &str) -> Result<Index> {
    let base = read_template_index(text, template, source)?;
    let unbalanced = |offset: usize| Error(format!("{source}:{}: unbalanced braces while looking for cell {cell}", line_at(text, offset)));

    // Find the cell group, inside the library group
    let mut found = None;
    let mut pending = vec![0..text.len()];
    while let Some(range) = pending.pop() {
        for group in groups(text, range).map_err(unbalanced)? {
            if group.name == "cell" && group.argument == cell {
                if found.is_some() {
                    fail!("{source}:{}: cell {cell} is defined twice", line_at(text, group.start));
                }
                found = Some(group.body);
            } else if group.name != "cell" {
                pending.push(group.body);
            }
        }
    }
    let Some(body) = found else {
        fail!("{source}: no cell ({cell})");
    };

    // Read every delay table of the template in the cell
    let mut tables: Vec<(usize, &str, Index)> = Vec::new();
    let mut pending = vec![body];
    while let Some(range) = pending.pop() {
        for group in groups(text, range).map_err(unbalanced)? {
            if !matches!(group.name, "cell_rise" | "cell_fall") {
                pending.push(group.body);
                continue;
            }
            if group.argument != template {
                continue;
            }
            let line = line_at(text, group.start);
            let table = &text[group.body];
            let axis = |name: &'static str, default: &[f64]| -> Result<Vec<f64>> {
                if !table.contains(name) {
                    return Ok(default.to_vec());
                }
                let (_, values) = index_line(name)
                    .parse(table)
                    .map_err(|_| Error(format!("{source}:{line}: {} of cell {cell} has no readable {name}", group.name)))?;
                Ok(values)
            };
            let index = Index { slews: axis("index_1", &base.slews)?, loads: axis("index_2", &base.loads)? };
            if !increasing(&index.slews) || !increasing(&index.loads) {
                fail!("{source}:{line}: {} of cell {cell} has an index that is not positive and increasing", group.name);
            }
            tables.push((line, group.name, index));
        }
    }

    // Every table must give the same index
    tables.sort_by_key(|(line, _, _)| *line);
    let Some((first_line, first_name, first)) = tables.first() else {
        fail!("{source}: cell {cell} has no cell_rise or cell_fall table of {template}");
    };
    if let Some((line, name, _)) = tables.iter().find(|(_, _, index)| index != first) {
        fail!("{source}:{line}: {name} of cell {cell} has an index other than the {first_name} at line {first_line}");
    }
    Ok(first.clone())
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
    /// Runs behind the results (a deck of one point, or one run of a loop deck), and their ngspice time, s
    pub runs: usize,
    pub analysis_seconds: f64,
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
    /// Runs behind the tables, one for each point and edge group, and their share of ngspice's
    /// CPU time, s
    pub runs: usize,
    pub analysis_seconds: f64,
    /// Capacitance decks and their ngspice analysis time, s
    pub capacitance_decks: usize,
    pub capacitance_seconds: f64,
    pub centres_checked: usize,
    pub rounds: usize,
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
            result.runs = 1;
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

    /// Simulate a round of points in loop decks, and merge each point's edge groups
    fn simulate(&self, points: &[(f64, f64)]) -> Result<Vec<PointResult>> {
        let built = loop_decks(self.description, self.subckt, self.corner, self.header, points)?;
        let decks: Vec<LoopDeck> = built.iter().map(|(deck, _, _)| deck.clone()).collect();
        let outputs = self.runner.run_loops_read(&decks, |d, run, output| {
            let (deck, _, plan) = &built[d];
            let name = format!("{}, {}", deck.name, deck.runs[run].marker);
            let mut result = read_point(plan, output, &name)?;
            result.analysis_seconds = output.analysis_seconds;
            result.runs = 1;
            Ok(result)
        });
        let mut results: Vec<PointResult> = points.iter().map(|_| PointResult::default()).collect();
        let mut errors = Vec::new();
        let mut runs = 0;
        for ((deck, owners, _), outputs) in built.iter().zip(outputs) {
            for ((run, point), output) in owners.iter().enumerate().zip(outputs) {
                runs += 1;
                match output {
                    Ok(part) => merge(&mut results[*point], part, &format!("{}, {}", deck.name, deck.runs[run].marker))?,
                    Err(e) => errors.push(e.0),
                }
            }
        }
        if !errors.is_empty() {
            fail!("{} of {runs} timing runs failed:\n{}", errors.len(), errors.join("\n"));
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
        Ok((capacitance, results.iter().map(|r| r.analysis_seconds).sum(), results.iter().map(|r| r.runs).sum()))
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
            runs: grid.known.values().map(|r| r.runs).sum(),
            analysis_seconds: grid.known.values().map(|r| r.analysis_seconds).sum(),
            capacitance_decks,
            capacitance_seconds,
            centres_checked,
            rounds,
        })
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

    const CELL_LIBRARY: &str = r#"library (t) {
  lu_table_template (T) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.01, 0.1");
  }
  /* cell (hidden) { } */
  cell (plain) {
    area : 1;
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (T) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (T) {
          index_1 ("0.1, 0.2");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell ("wide") {
    pin (Q) {
      max_capacitance : 0.2;
      timing () {
        cell_rise (T) {
          index_2 ("0.001, 0.02, 0.2");
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (T) {
          index_2 ("0.001, 0.05, 0.5");
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (T) {
          index_2 ("0.001, 0.02, 0.2");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"#;

    #[test]
    fn cell_index_takes_the_tables_own_index() {
        eprintln!("timing: a cell whose delay tables override index_2 gets their index");
        let index = read_cell_index(CELL_LIBRARY, "wide", "T", "t.lib").unwrap();
        assert_eq!(index.slews, [0.1, 0.2]);
        assert_eq!(index.loads, [0.001, 0.02, 0.2]);
    }

    #[test]
    fn cell_index_falls_back_to_the_template() {
        eprintln!("timing: a cell whose delay tables give no index of their own gets the template's");
        let index = read_cell_index(CELL_LIBRARY, "plain", "T", "t.lib").unwrap();
        assert_eq!(index, read_template_index(CELL_LIBRARY, "T", "t.lib").unwrap());
    }

    #[test]
    fn cell_index_with_a_quoted_name() {
        eprintln!("timing: cell names are found quoted and unquoted");
        let quoted = CELL_LIBRARY.replace("cell (plain)", "cell (\"plain\")").replace("cell (\"wide\")", "cell (wide)");
        assert_eq!(read_cell_index(&quoted, "plain", "T", "t.lib").unwrap().loads, [0.001, 0.01, 0.1]);
        assert_eq!(read_cell_index(&quoted, "wide", "T", "t.lib").unwrap().loads, [0.001, 0.02, 0.2]);
    }

    #[test]
    fn cell_index_tables_must_agree() {
        eprintln!("timing: two delay tables of one cell with different indexes fail");
        let text = CELL_LIBRARY.replacen("index_2 (\"0.001, 0.02, 0.2\")", "index_2 (\"0.001, 0.03, 0.3\")", 1);
        crate::error::expect_error(&read_cell_index(&text, "wide", "T", "t.lib"), &["t.lib:", "cell wide", "index"]);
        let text = CELL_LIBRARY.replace("index_1 (\"0.1, 0.2\");\n          values", "index_1 (\"0.1, 0.3\");\n          values");
        crate::error::expect_error(&read_cell_index(&text, "plain", "T", "t.lib"), &["t.lib:", "cell plain"]);
    }

    #[test]
    fn cell_index_rejects_missing_cells_and_bad_indexes() {
        eprintln!("timing: a missing cell, a cell without delay tables and a decreasing index fail");
        crate::error::expect_error(&read_cell_index(CELL_LIBRARY, "absent", "T", "t.lib"), &["t.lib", "absent"]);
        crate::error::expect_error(&read_cell_index(CELL_LIBRARY, "hidden", "T", "t.lib"), &["t.lib", "hidden"]);
        let text = CELL_LIBRARY.replace("cell_rise (T)", "cell_rise (U)").replace("cell_fall (T)", "cell_fall (U)");
        crate::error::expect_error(&read_cell_index(&text, "wide", "T", "t.lib"), &["t.lib", "cell wide", "no cell_rise"]);
        let text = CELL_LIBRARY.replace("0.001, 0.02, 0.2", "0.001, 0.2, 0.02");
        crate::error::expect_error(&read_cell_index(&text, "wide", "T", "t.lib"), &["t.lib:", "cell wide", "increasing"]);
        crate::error::expect_error(&read_cell_index(&CELL_LIBRARY.replacen("  }\n", "", 1), "wide", "T", "t.lib"), &["t.lib"]);
    }

    #[test]
    fn cell_index_of_the_kit_flip_flops() {
        eprintln!("timing: the kit's sg13g2_dfrbp_1 loads end at 0.3 pF, sg13g2_dfrbp_2's at 0.6 pF");
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set");
        let paths = crate::kit::KitPaths::locate(std::path::Path::new(&root), "ihp-sg13g2").unwrap();
        let text = std::fs::read_to_string(&paths.typical_liberty).unwrap();
        let source = paths.typical_liberty.display().to_string();
        let template = read_template_index(&text, KIT_TEMPLATE, &source).unwrap();
        let one = read_cell_index(&text, "sg13g2_dfrbp_1", KIT_TEMPLATE, &source).unwrap();
        let two = read_cell_index(&text, "sg13g2_dfrbp_2", KIT_TEMPLATE, &source).unwrap();
        eprintln!("  sg13g2_dfrbp_1 loads {:?}", one.loads);
        eprintln!("  sg13g2_dfrbp_2 loads {:?}", two.loads);
        assert_eq!(one, template);
        assert_eq!(one.loads.last(), Some(&0.3));
        assert_eq!(two.slews, template.slews);
        assert_eq!(two.loads.last(), Some(&0.6));
    }

    #[test]
    fn full_ramp_is_slew_over_the_threshold_span() {
        eprintln!("timing: a 0.3294 ns slew with 20-80 % thresholds ramps in 0.549 ns");
        let header = test_header();
        assert!((full_ramp(0.3294, &header, true) - 0.549).abs() < 1e-12);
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

    pub(crate) fn delay_key(edge: &str) -> TableKey {
        TableKey { related: "CLK".into(), output: "Q".into(), when: String::new(), edge: edge.into(), kind: "delay".into() }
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
