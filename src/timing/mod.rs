// Timing characterisation
use std::collections::BTreeMap;

use nom::bytes::complete::{tag, take_until};
use nom::character::complete::{char, multispace0};
use nom::sequence::delimited;
use nom::{IResult, Parser};

use crate::cell::Description;
use crate::corner::Corner;
use crate::deck::{Deck, LoopDeck};
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::{LibertyHeader, Subckt};
use crate::pool::Runner;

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
    for axis in [&slews, &loads] {
        if axis.iter().any(|v| !v.is_finite()) || axis[0] <= 0.0 || axis.windows(2).any(|w| w[1] <= w[0]) {
            fail!("{source}:{line}: {head} has an index that is not positive and increasing");
        }
    }
    Ok(Index { slews, loads })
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
