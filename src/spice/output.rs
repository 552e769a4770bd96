// ngspice batch output parser
use std::collections::{BTreeMap, BTreeSet};

use nom::branch::alt;
use nom::bytes::complete::{tag, tag_no_case, take_while1};
use nom::character::complete::{alpha1, char, digit1, space0, space1};
use nom::combinator::{all_consuming, map, map_res, rest, verify};
use nom::multi::{many0, many1};
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

use crate::error::{Error, Result};

/// Version of this parser, part of every cache key. Bump it with every change to what is accepted
/// or read.
pub const PARSER_VERSION: u32 = 3;

/// Greatest difference between a printed delay and its printed targ less trig, relative to the
/// larger of targ and trig. Each of the three is printed to seven significant digits, so their
/// roundings add up to at most 2e-6 of the larger.
pub const DELAY_TOLERANCE: f64 = 3e-6;

pub struct Expect<'a> {
    pub deck: &'a str,
    pub required: &'a [String],
    pub optional: &'a [String],
}

#[derive(Debug, Clone, PartialEq)]
pub struct SpiceOutput {
    pub values: BTreeMap<String, f64>,
    pub not_reached: BTreeSet<String>,
    /// ngspice's "Total analysis time", which every accepted output has
    pub analysis_seconds: f64,
}

/// One parsed output with the title that ngspice printed on its `Circuit:` line
#[derive(Debug, Clone, PartialEq)]
pub struct Parsed {
    pub circuit: String,
    pub output: SpiceOutput,
}

type Res<'a, T> = IResult<&'a str, T>;

#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Kind<'a> {
    Blank,
    Plain,
    Circuit(&'a str),
    TableTitle,
    TitleRule,
    TableHead,
    HeadRule,
    NodeRow,
    MeasureHeader,
    AnalysisTime(f64),
    Value { name: &'a str, value: &'a str, extras: Vec<(&'a str, &'a str)> },
    Failed(&'a str),
    Detail,
    Unknown,
}

#[derive(Clone, Copy, PartialEq)]
enum Table {
    Outside,
    Title,
    TitleRule,
    Head,
    Rows,
}

const FIXED_LINES: &[&str] = &[
    "Note: No compatibility mode selected!",
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Starting true gmin stepping",
    "Note: Starting spice3 gmin stepping",
    "Note: Starting source stepping",
    "Note: Source stepping completed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Using KLU as Direct Linear Solver",
];

const MEMORY_LABELS: &[&str] = &[
    "Total DRAM available",
    "DRAM currently available",
    "Maximum ngspice program size",
    "Current ngspice program size",
    "Shared ngspice pages",
    "Text (code) pages",
    "Library pages",
    "Stack",
];

// Only used to word the message for a rejected line.
const FAILURE_WORDS: &[&str] = &[
    "error",
    "warning",
    "fail",
    "abort",
    "too small",
    "singular",
    "could not",
    "cannot",
    "can't",
    "undefined",
    "not found",
    "interrupted",
    "no simulations",
];

pub fn parse(text: &str, expect: &Expect) -> Result<SpiceOutput> {
    parse_run(text, expect).map(|parsed| parsed.output)
}

/// Title on the first `Circuit:` line of an output, before the output is parsed
pub fn circuit_line(text: &str) -> Option<&str> {
    text.split_terminator('\n').find_map(|line| line.strip_prefix("Circuit: "))
}

pub fn parse_run(text: &str, expect: &Expect) -> Result<Parsed> {
    let deck = expect.deck;
    if text.trim().is_empty() {
        crate::fail!("{deck}: ngspice output is empty");
    }
    let lines: Vec<&str> = text.split_terminator('\n').collect();

    // reject a last line without its newline
    if !text.ends_with('\n') {
        let number = lines.len();
        return Err(line_error(deck, number, "output ends inside this line", lines[number - 1]));
    }

    let numbered: Vec<(usize, &str)> = lines.iter().enumerate().map(|(index, line)| (index + 1, *line)).collect();
    let kinds: Vec<Kind> = lines.iter().map(|line| classify(line)).collect();
    let walked = walk(deck, &numbered, &kinds, expect)?;
    let mut output = walked.output;

    // check the run reached its end
    let Some(circuit) = walked.circuit else {
        crate::fail!("{deck}: output has no \"Circuit:\" line, so it cannot be tied to its deck");
    };
    let Some(analysis_seconds) = walked.analysis_seconds else {
        crate::fail!("{deck}: output ends before \"Total analysis time\", so the run did not finish");
    };
    output.analysis_seconds = analysis_seconds;
    check_expected(deck, &output, expect)?;
    Ok(Parsed { circuit: circuit.to_string(), output })
}

/// What one walk over a run's lines found
pub(crate) struct Walked<'a> {
    pub output: SpiceOutput,
    pub circuit: Option<&'a str>,
    pub analysis_seconds: Option<f64>,
}

/// Read numbered lines that were classified one by one. The numbers are those of the whole
/// output, so that an error names the line where it can be found.
pub(crate) fn walk<'a>(deck: &str, lines: &[(usize, &'a str)], kinds: &[Kind<'a>], expect: &Expect) -> Result<Walked<'a>> {
    let optional = lower_all(expect.optional);
    let mut output = SpiceOutput { values: BTreeMap::new(), not_reached: BTreeSet::new(), analysis_seconds: 0.0 };
    let mut analysis_seconds: Option<f64> = None;
    let mut value_lines: BTreeMap<String, usize> = BTreeMap::new();
    let mut failed_lines: BTreeMap<String, usize> = BTreeMap::new();
    let mut table = Table::Outside;
    let mut measuring = false;
    let mut circuit: Option<&str> = None;

    // walk the lines in order
    let mut index = 0;
    while index < lines.len() {
        let (number, line) = lines[index];
        let unexpected = || unexpected_line(deck, number, line);

        // track the operating-point table
        table = match (&kinds[index], table) {
            (Kind::Blank, Table::TitleRule) => Table::TitleRule,
            (Kind::TitleRule, Table::Title) => Table::TitleRule,
            (Kind::TableHead, Table::TitleRule) => Table::Head,
            (Kind::HeadRule, Table::Head) | (Kind::NodeRow, Table::Rows) => Table::Rows,
            (Kind::TableTitle, _) => Table::Title,
            (Kind::TitleRule | Kind::TableHead | Kind::HeadRule | Kind::NodeRow, _) => {
                return Err(unexpected());
            }
            _ => Table::Outside,
        };

        match &kinds[index] {
            Kind::Blank | Kind::Plain | Kind::TableTitle | Kind::TitleRule | Kind::TableHead | Kind::HeadRule | Kind::NodeRow => {}
            Kind::Circuit(title) => {
                if circuit.is_some() || measuring {
                    return Err(unexpected());
                }
                circuit = Some(title);
            }
            Kind::MeasureHeader => measuring = true,
            Kind::AnalysisTime(seconds) => {
                if analysis_seconds.is_some() {
                    return Err(unexpected());
                }
                analysis_seconds = Some(*seconds);
            }
            Kind::Value { name, value, extras } => {
                if !measuring {
                    return Err(unexpected());
                }
                let name = name.to_ascii_lowercase();
                let reading = finite(value).ok_or_else(|| line_error(deck, number, &format!("value of {name} is not a number"), line))?;
                for (key, extra) in extras {
                    if finite(extra).is_none() {
                        let reason = format!("{key}= of {name} is not a number");
                        return Err(line_error(deck, number, &reason, line));
                    }
                }
                check_difference(extras, reading).map_err(|reason| line_error(deck, number, &format!("{name} {reason}"), line))?;
                if let Some(first) = value_lines.get(&name) {
                    let reason = format!("{name} is printed again (first on line {first})");
                    return Err(line_error(deck, number, &reason, line));
                }
                if let Some(failed) = failed_lines.get(&name) {
                    let reason = format!("{name} prints a value after failing on line {failed}");
                    return Err(line_error(deck, number, &reason, line));
                }
                value_lines.insert(name.clone(), number);
                output.values.insert(name, reading);
            }
            Kind::Failed(_) | Kind::Detail => {
                // Error lines and the echoed .measure line of one failure can come in either
                // order, so the whole group of adjacent failure lines is judged together.
                let mut end = index;
                let mut named = Vec::new();
                while end < lines.len() && matches!(kinds[end], Kind::Failed(_) | Kind::Detail | Kind::Blank) {
                    if let Kind::Failed(name) = kinds[end] {
                        named.push((lines[end], name.to_ascii_lowercase()));
                    }
                    end += 1;
                }
                if named.is_empty() {
                    let reason = "measurement error names no measurement";
                    return Err(line_error(deck, number, reason, line));
                }
                for ((failed_number, failed_line), name) in named {
                    if !optional.contains(&name) {
                        let reason = format!("measurement {name} failed");
                        return Err(line_error(deck, failed_number, &reason, failed_line));
                    }
                    if let Some(first) = value_lines.get(&name) {
                        let reason = format!("{name} failed after printing a value on line {first}");
                        return Err(line_error(deck, failed_number, &reason, failed_line));
                    }
                    failed_lines.entry(name.clone()).or_insert(failed_number);
                    output.not_reached.insert(name);
                }
                index = end;
                continue;
            }
            Kind::Unknown => {
                if reports_failure(line) {
                    return Err(line_error(deck, number, "ngspice reports a failure", line));
                }
                return Err(unexpected());
            }
        }
        index += 1;
    }
    Ok(Walked { output, circuit, analysis_seconds })
}

/// Check that every required measurement printed a value and every optional one a value or a
/// failure.
pub(crate) fn check_expected(deck: &str, output: &SpiceOutput, expect: &Expect) -> Result<()> {
    let required = lower_all(expect.required);
    let optional = lower_all(expect.optional);
    let missing: Vec<&str> = required.iter().filter(|name| !output.values.contains_key(*name)).map(String::as_str).collect();
    if !missing.is_empty() {
        crate::fail!("{deck}: required measurement missing from the output: {}", missing.join(", "));
    }
    let silent: Vec<&str> = optional
        .iter()
        .filter(|name| !output.values.contains_key(*name) && !output.not_reached.contains(*name))
        .map(String::as_str)
        .collect();
    if !silent.is_empty() {
        crate::fail!("{deck}: optional measurement neither printed a value nor failed: {}", silent.join(", "));
    }
    Ok(())
}

// A delay must equal its own targ less trig, so that a value that lost digits is caught.
fn check_difference(extras: &[(&str, &str)], value: f64) -> std::result::Result<(), String> {
    let find = |key: &str| extras.iter().find(|(k, _)| *k == key).and_then(|(_, v)| finite(v));
    let (Some(targ), Some(trig)) = (find("targ"), find("trig")) else {
        return Ok(());
    };
    let difference = value - (targ - trig);
    let limit = DELAY_TOLERANCE * targ.abs().max(trig.abs());
    if difference.abs() > limit {
        return Err(format!("is {value:e}, but targ less trig is {:e}", targ - trig));
    }
    Ok(())
}

fn lower_all(names: &[String]) -> BTreeSet<String> {
    names.iter().map(|name| name.to_ascii_lowercase()).collect()
}

fn finite(token: &str) -> Option<f64> {
    token.parse::<f64>().ok().filter(|value| value.is_finite())
}

pub(crate) fn reports_failure(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    FAILURE_WORDS.iter().any(|word| lower.contains(word))
}

pub(crate) fn line_error(deck: &str, number: usize, reason: &str, line: &str) -> Error {
    Error(format!("{deck}, line {number}: {reason}: `{}`", shown(line)))
}

pub(crate) fn unexpected_line(deck: &str, number: usize, line: &str) -> Error {
    line_error(deck, number, "unexpected line in ngspice output", line)
}

// Show control characters as escapes so binary junk stays readable.
fn shown(line: &str) -> String {
    line.chars().map(|c| if c.is_control() { c.escape_default().to_string() } else { c.to_string() }).collect()
}

pub(crate) fn classify(line: &str) -> Kind<'_> {
    let trimmed = line.trim_end_matches(' ');
    if trimmed.is_empty() {
        return Kind::Blank;
    }
    if let Some(title) = line.strip_prefix("Circuit: ") {
        return Kind::Circuit(title);
    }
    // header, progress and summary lines
    if FIXED_LINES.contains(&trimmed) || is_plain(trimmed) {
        return Kind::Plain;
    }
    match trimmed {
        "Initial Transient Solution" => return Kind::TableTitle,
        "  Measurements for Transient Analysis" | "  Measurements for DC Analysis" => {
            return Kind::MeasureHeader;
        }
        _ => {}
    }
    // operating-point table
    if trimmed.chars().all(|c| c == '-') {
        return Kind::TitleRule;
    }
    if whole(trimmed, (tag("Node"), space1, tag("Voltage"))) {
        return Kind::TableHead;
    }
    if whole(trimmed, (tag("----"), space1, tag("-------"))) {
        return Kind::HeadRule;
    }
    if let Ok((_, seconds)) = all_consuming(preceded((tag("Total analysis time (seconds) ="), space1), number)).parse(trimmed) {
        return Kind::AnalysisTime(seconds);
    }
    // measurement results and failures
    if let Some(name) = failed_name(trimmed) {
        return Kind::Failed(name);
    }
    if is_detail(trimmed) {
        return Kind::Detail;
    }
    if let Ok((_, kind)) = all_consuming(value_line).parse(trimmed) {
        return kind;
    }
    if whole(trimmed, (name_token, space1, number)) {
        return Kind::NodeRow;
    }
    Kind::Unknown
}

fn whole<'a, O, P>(line: &'a str, parser: P) -> bool
where
    P: Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>,
{
    all_consuming(parser).parse(line).is_ok()
}

fn token(input: &str) -> Res<'_, &str> {
    take_while1(|c: char| !c.is_whitespace()).parse(input)
}

fn name_token(input: &str) -> Res<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && c != '=' && c != '\'').parse(input)
}

fn number(input: &str) -> Res<'_, f64> {
    verify(map_res(token, str::parse::<f64>), |value: &f64| value.is_finite()).parse(input)
}

fn is_plain(line: &str) -> bool {
    let temperature = (tag("Doing analysis at TEMP ="), space1, number, tag(" and TNOM ="), space1, number);
    let rows = (tag("No. of Data Rows :"), space1, digit1);
    let elapsed = (tag("Total elapsed time (seconds) ="), space1, number);
    let autostop = (tag("Note: Autostop after "), number, tag(" s, all measurement conditions are fulfilled."));
    let memory = (
        verify(take_while1(|c: char| c != '='), |label: &str| MEMORY_LABELS.contains(&label.trim_end())),
        tag("="),
        space1,
        number,
        space1,
        alt((tag("MB."), tag("bytes."))),
    );
    let progress = || many1((tag(" Reference value :"), space1, number, char('\r')));
    // A DC sweep that steps gmin at a flip prints the note on the progress line
    let progress_then_note = (progress(), verify(rest, |note: &str| FIXED_LINES.contains(&note)));
    whole(line, temperature)
        || whole(line, rows)
        || whole(line, elapsed)
        || whole(line, autostop)
        || whole(line, memory)
        || whole(line, progress())
        || whole(line, progress_then_note)
}

// Lines that name the measurement they fail.
fn failed_name(line: &str) -> Option<&str> {
    let echo = line.strip_suffix(" failed!").and_then(|head| {
        preceded(
            (
                char(' '),
                alt((tag_no_case(".measure"), tag_no_case(".meas"))),
                space1,
                alt((tag_no_case("tran"), tag_no_case("dc"))),
                space1,
            ),
            name_token,
        )
        .parse(head)
        .ok()
        .filter(|(tail, _)| tail.is_empty() || tail.starts_with(' '))
        .map(|(_, name)| name)
    });
    let interval = (space1, alpha1, delimited(char('('), alpha1, char(')')), tag(" : out of interval"));
    let error = preceded(
        (tag("Error: measure"), space1),
        (name_token, alt((map(interval, |_| ()), map((space1, tag("failed:")), |_| ()), map((space1, tag(":")), |_| ())))),
    );
    let quoted = delimited(tag("\tmeasure '"), name_token, (char('\''), space1, tag("failed")));
    echo.or_else(|| all_consuming(error).parse(line).ok().map(|(_, (name, _))| name))
        .or_else(|| all_consuming(quoted).parse(line).ok().map(|(_, name)| name))
        .or_else(|| all_consuming((name_token, space0, char('='), space1, tag("failed"))).parse(line).ok().map(|(_, (name, ..))| name))
}

// Measurement errors that do not name the measurement.
fn is_detail(line: &str) -> bool {
    let vector = (tag("Error: no such vector as "), verify(rest, |tail: &str| tail.ends_with('.')));
    let unsupported = (tag("\tfunction '"), name_token, tag("' currently not supported"));
    let unknown_function = (tag("\tno such function as '"), name_token, char('\''));
    whole(line, vector) || whole(line, unsupported) || whole(line, unknown_function)
}

fn value_line(input: &str) -> Res<'_, Kind<'_>> {
    let extra = preceded(
        space1,
        (alt((tag("targ"), tag("trig"), tag("from"), tag("to"), tag("at"), tag("with"))), preceded((char('='), space1), token)),
    );
    map((name_token, space0, char('='), space1, token, many0(extra)), |(name, _, _, _, value, extras)| Kind::Value { name, value, extras })
        .parse(input)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TRAN_MEASURES: &[&str] = &["dr", "qclk", "qmax", "tq", "qnfall", "davg", "qnq", "qnmin", "qrms", "qpp", "tmax", "drps"];
    const DC_MEASURES: &[&str] = &["idd_min", "idd_max", "vdb_mid", "vsw", "idd_at"];

    fn case(file: &str) -> String {
        let path = format!("{}/tests/cases/spice_output/{file}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"))
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn parse_tran(text: &str, optional: &[&str]) -> Result<SpiceOutput> {
        let required = names(TRAN_MEASURES);
        let optional = names(optional);
        parse(text, &Expect { deck: "tran_clean", required: &required, optional: &optional })
    }

    fn parse_dc(text: &str, optional: &[&str]) -> Result<SpiceOutput> {
        let required = names(DC_MEASURES);
        let optional = names(optional);
        parse(text, &Expect { deck: "dc_sweep", required: &required, optional: &optional })
    }

    fn line_of(text: &str, needle: &str) -> usize {
        text.lines().position(|line| line.contains(needle)).unwrap_or_else(|| panic!("no line contains {needle:?}")) + 1
    }

    // Insert lines before the first line containing the needle; returns the first new line number.
    fn insert_before(text: &str, needle: &str, new_lines: &str) -> (String, usize) {
        let number = line_of(text, needle);
        let mut lines: Vec<&str> = text.split_terminator('\n').collect();
        lines.insert(number - 1, new_lines);
        (lines.join("\n") + "\n", number)
    }

    fn replace_line(text: &str, needle: &str, new_line: &str) -> (String, usize) {
        let number = line_of(text, needle);
        let mut lines: Vec<&str> = text.split_terminator('\n').collect();
        lines[number - 1] = new_line;
        (lines.join("\n") + "\n", number)
    }

    fn cut_before(text: &str, needle: &str) -> String {
        let at = text.find(needle).unwrap_or_else(|| panic!("no {needle:?} in text"));
        text[..at].to_string()
    }

    fn expect_error(result: Result<SpiceOutput>, deck: &str, pieces: &[&str]) -> String {
        let message = match result {
            Ok(output) => panic!("accepted a bad output: {output:?}"),
            Err(error) => error.0,
        };
        assert!(message.starts_with(deck), "deck not named: {message}");
        for piece in pieces {
            assert!(message.contains(piece), "{piece:?} missing from: {message}");
        }
        eprintln!("  rejected: {message}");
        message
    }

    fn expect_line_error(result: Result<SpiceOutput>, deck: &str, number: usize, text: &str) {
        expect_error(result, deck, &[&format!("line {number}:"), text]);
    }

    #[test]
    fn clean_transient_run() {
        eprintln!("clean transient run");
        let text = case("tran_clean.out");
        let output = parse_tran(&text, &[]).unwrap();
        assert_eq!(output.values.len(), TRAN_MEASURES.len());
        assert_eq!(output.values["dr"], 1.931979e-10);
        assert_eq!(output.values["qclk"], -2.71725e-14);
        assert_eq!(output.values["qmax"], 1.200001);
        assert_eq!(output.values["tq"], 2.21820e-09);
        assert_eq!(output.values["tmax"], 2.565e-09);
        assert_eq!(output.values["drps"], 193.198);
        assert!(output.not_reached.is_empty());
        assert_eq!(output.analysis_seconds, 0.518581);
    }

    #[test]
    fn circuit_line_is_recorded() {
        eprintln!("the Circuit: line is kept as ngspice printed it");
        let required = names(TRAN_MEASURES);
        let parsed = parse_run(&case("tran_clean.out"), &Expect { deck: "tran_clean", required: &required, optional: &[] }).unwrap();
        assert_eq!(parsed.circuit, "* sg13g2_dfrbp_1 clock to q, tt corner");
        let required = names(DC_MEASURES);
        let optional = names(&["vq_sw"]);
        let parsed = parse_run(&case("dc_sweep.out"), &Expect { deck: "dc_sweep", required: &required, optional: &optional }).unwrap();
        assert_eq!(parsed.circuit, "* sg13g2_dfrbp_1 d input transfer, tt corner");
    }

    #[test]
    fn missing_circuit_line() {
        eprintln!("output without its Circuit: line");
        let text = case("tran_clean.out");
        let number = line_of(&text, "Circuit:");
        let text: String = text.split_inclusive('\n').enumerate().filter(|(index, _)| index + 1 != number).map(|(_, line)| line).collect();
        expect_error(parse_tran(&text, &[]), "tran_clean", &["no \"Circuit:\" line"]);
    }

    #[test]
    fn circuit_line_twice_or_late() {
        eprintln!("a second Circuit: line, and one among the measurements");
        let again = "Circuit: * sg13g2_dfrbp_1 clock to q, ff corner";
        let (text, number) = insert_before(&case("tran_clean.out"), "Doing analysis", again);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, again);

        let text = case("tran_clean.out");
        let first = line_of(&text, "Circuit:");
        let moved: String = text.split_inclusive('\n').enumerate().filter(|(index, _)| index + 1 != first).map(|(_, line)| line).collect();
        let (moved, number) = insert_before(&moved, "qnfall", "Circuit: * sg13g2_dfrbp_1 clock to q, tt corner");
        expect_line_error(parse_tran(&moved, &[]), "tran_clean", number, "Circuit:");
    }

    #[test]
    fn delay_against_targ_less_trig() {
        eprintln!("delay 2.9e-6 of the larger of targ and trig off passes, 3.1e-6 off fails, either side, either order");
        // targ less trig is 1e-9 and the larger end is 2e-9, so the limit is 6e-15 s
        for (targ, trig, delay) in [("2.000000e-09", "1.000000e-09", 1e-9), ("1.000000e-09", "2.000000e-09", -1e-9)] {
            for sign in [1.0, -1.0] {
                for (off, accepted) in [(5.8e-15, true), (6.2e-15, false)] {
                    let value = delay + sign * off;
                    let line = format!("dr                  =  {value:.8e} targ=  {targ} trig=  {trig}");
                    let (text, number) = replace_line(&case("tran_clean.out"), "dr   ", &line);
                    let result = parse_tran(&text, &[]);
                    if accepted {
                        assert_eq!(result.unwrap().values["dr"], value, "{line}");
                    } else {
                        expect_line_error(result, "tran_clean", number, &line);
                    }
                }
            }
        }
    }

    #[test]
    fn delay_that_lost_digits() {
        eprintln!("delay printed as 3.905000e-01 where targ less trig is 3.905e-10");
        let bad = "dr                  =  3.905000e-01 targ=  2.415500e-09 trig=  2.025000e-09";
        let (text, number) = replace_line(&case("tran_clean.out"), "dr   ", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, "targ less trig is 3.905");

        let good = "dr                  =  3.905000e-10 targ=  2.415500e-09 trig=  2.025000e-09";
        let (text, _) = replace_line(&case("tran_clean.out"), "dr   ", good);
        assert_eq!(parse_tran(&text, &[]).unwrap().values["dr"], 3.905e-10);
    }

    #[test]
    fn names_match_without_case() {
        eprintln!("upper-case names in the expectation");
        let text = case("tran_clean.out");
        let required = names(&["DR", "QClk"]);
        let optional = names(&["TMAX"]);
        let expect = Expect { deck: "tran_clean", required: &required, optional: &optional };
        let output = parse(&text, &expect).unwrap();
        assert!(output.values.contains_key("dr") && output.values.contains_key("qclk"));
    }

    #[test]
    fn optional_crossing_not_reached() {
        eprintln!("dc sweep with an optional crossing that fails");
        let text = case("dc_sweep.out");
        let output = parse_dc(&text, &["VQ_SW"]).unwrap();
        assert_eq!(output.not_reached, BTreeSet::from(["vq_sw".to_string()]));
        assert_eq!(output.values["idd_min"], -1.786853e-05);
        assert_eq!(output.values["vsw"], 5.89739e-01);
        assert!(!output.values.contains_key("vq_sw"));
    }

    #[test]
    fn failed_crossing_not_optional() {
        eprintln!("dc sweep with the same crossing not declared optional");
        let text = case("dc_sweep.out");
        let failure = "Error: measure  vq_sw  when(WHEN) : out of interval";
        let number = line_of(&text, failure);
        expect_line_error(parse_dc(&text, &[]), "dc_sweep", number, failure);
    }

    #[test]
    fn stepping_notes_accepted() {
        eprintln!("gmin and source stepping notes");
        let notes = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\
                     Note: Transient op started\nNote: Transient op finished successfully";
        let (text, _) = insert_before(&case("tran_clean.out"), "Note: No compatibility", notes);
        parse_tran(&text, &[]).unwrap();
    }

    #[test]
    fn autostop_note_accepted_and_a_garbled_one_refused() {
        eprintln!("the note of a run ended by autostop, and the same note garbled");
        let note = "Note: Autostop after 4.374197e-09 s, all measurement conditions are fulfilled.";
        let (text, _) = insert_before(&case("tran_clean.out"), "Total analysis time", note);
        parse_tran(&text, &[]).unwrap();
        for bad in [
            "Note: Autostop after soon s, all measurement conditions are fulfilled.",
            "Note: Autostop after 4.374197e-09 s, some measurement conditions are fulfilled.",
        ] {
            let (text, number) = insert_before(&case("tran_clean.out"), "Total analysis time", bad);
            expect_line_error(parse_tran(&text, &[]), "tran_clean", number, "unexpected line");
        }
    }

    #[test]
    fn stepping_note_on_a_progress_line() {
        eprintln!("gmin stepping note after the progress of a DC sweep, and a failure in the same place");
        let note = " Reference value :  1.80000e+00\r Reference value :  8.62000e-01\rNote: Starting dynamic gmin stepping";
        let (text, _) = insert_before(&case("dc_sweep.out"), "No. of Data Rows", note);
        parse_dc(&text, &["vq_sw"]).unwrap();

        let bad = " Reference value :  8.62000e-01\rWarning: dynamic gmin stepping failed";
        let (text, number) = insert_before(&case("dc_sweep.out"), "No. of Data Rows", bad);
        expect_line_error(parse_dc(&text, &["vq_sw"]), "dc_sweep", number, "gmin stepping failed");
        let bad = " Reference value :  8.62000e-01\rNote: Starting dynamic gmin stepping and more";
        let (text, number) = insert_before(&case("dc_sweep.out"), "No. of Data Rows", bad);
        expect_line_error(parse_dc(&text, &["vq_sw"]), "dc_sweep", number, "and more");
    }

    #[test]
    fn multi_line_measure_failures() {
        eprintln!("optional measurements failing with multi-line messages");
        let deriv = "Error: measure  slope failed:\n\tfunction 'deriv' currently not supported\n\n \
                     .measure tran slope deriv v(q) at=2.2n failed!";
        let vector = "Error: no such vector as v(zz).\n .measure tran vb find v(zz) at=0.5n failed!";
        let (text, _) = insert_before(&case("tran_clean.out"), "No. of Data Rows", vector);
        let (text, _) = insert_before(&text, "dr   ", deriv);
        let output = parse_tran(&text, &["slope", "vb"]).unwrap();
        assert_eq!(output.not_reached.len(), 2);

        let number = line_of(&text, "Error: measure  slope");
        expect_line_error(parse_tran(&text, &["vb"]), "tran_clean", number, "Error: measure  slope failed:");
    }

    #[test]
    fn truncated_in_measurement_block() {
        eprintln!("output cut after qmax");
        let text = case("tran_clean.out");
        let cut = cut_before(&text, "tq   ");
        expect_error(parse_tran(&cut, &[]), "tran_clean", &["Total analysis time"]);
    }

    #[test]
    fn truncated_inside_a_line() {
        eprintln!("output cut inside the qclk line");
        let text = case("tran_clean.out");
        let start = text.find("qclk").unwrap();
        let cut = &text[..start + 30];
        let number = line_of(cut, "qclk");
        expect_line_error(parse_tran(cut, &[]), "tran_clean", number, &cut[start..]);
    }

    #[test]
    fn cut_before_analysis_time() {
        eprintln!("output cut before the time summary");
        let cut = cut_before(&case("tran_clean.out"), "Total analysis time");
        expect_error(parse_tran(&cut, &[]), "tran_clean", &["Total analysis time", "did not finish"]);
    }

    #[test]
    fn missing_required_measurement() {
        eprintln!("qclk line removed");
        let text = case("tran_clean.out");
        let number = line_of(&text, "qclk");
        let text: String = text.split_inclusive('\n').enumerate().filter(|(index, _)| index + 1 != number).map(|(_, line)| line).collect();
        expect_error(parse_tran(&text, &[]), "tran_clean", &["required", "qclk"]);
    }

    #[test]
    fn silent_optional_measurement() {
        eprintln!("optional measurement the deck never ran");
        let text = case("dc_sweep.out");
        expect_error(parse_dc(&text, &["vq_sw", "vq_rise"]), "dc_sweep", &["vq_rise"]);
    }

    #[test]
    fn nan_value() {
        eprintln!("value printed as nan");
        let bad = "tq                  =   nan";
        let (text, number) = replace_line(&case("tran_clean.out"), "tq   ", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);
    }

    #[test]
    fn non_numeric_value() {
        eprintln!("value that is not a number");
        let bad = "qmax                =  1.200001e+0x at=  2.565000e-09";
        let (text, number) = replace_line(&case("tran_clean.out"), "qmax ", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);
    }

    #[test]
    fn nan_interval() {
        eprintln!("interval bound printed as nan");
        let bad = "qclk                =   0.00000e+00 from=  nan to=  3.00000e-09";
        let (text, number) = replace_line(&case("tran_clean.out"), "qclk ", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);
    }

    #[test]
    fn unknown_line() {
        eprintln!("line ngspice never prints");
        let bad = "Simulation complete, 426 points";
        let (text, number) = insert_before(&case("tran_clean.out"), "No. of Data Rows", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);
    }

    #[test]
    fn error_line() {
        eprintln!("operating point error");
        let bad = "Error: The operating point could not be simulated successfully.";
        let (text, number) = insert_before(&case("tran_clean.out"), "Initial Transient", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);
    }

    #[test]
    fn timestep_too_small() {
        eprintln!("timestep too small");
        let bad = "doAnalyses: TRAN:  Timestep too small; time = 5e-16, timestep = 1.25e-24: \
                   trouble with node \"o\"";
        let lines = format!("{bad}\nrun simulation(s) aborted");
        let (text, number) = insert_before(&case("tran_clean.out"), "No. of Data Rows", &lines);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);

        let aborted = cut_before(&text, bad) + &text[text.find("run simulation").unwrap()..];
        let number = line_of(&aborted, "run simulation");
        expect_line_error(parse_tran(&aborted, &[]), "tran_clean", number, "run simulation(s) aborted");
    }

    #[test]
    fn singular_matrix() {
        eprintln!("singular matrix warning");
        let bad = "Warning: singular matrix:  check node b";
        let (text, number) = insert_before(&case("dc_sweep.out"), "Note: No compatibility", bad);
        expect_line_error(parse_dc(&text, &["vq_sw"]), "dc_sweep", number, bad);
    }

    #[test]
    fn stepping_failed() {
        eprintln!("gmin stepping failed before source stepping");
        let lines = "Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\n\
                     Note: Starting source stepping\nNote: Source stepping completed";
        let (text, first) = insert_before(&case("tran_clean.out"), "Note: No compatibility", lines);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", first + 1, "spice3 gmin stepping failed");
    }

    #[test]
    fn printed_twice() {
        eprintln!("measurement printed twice with different values");
        let text = case("tran_clean.out");
        let first = line_of(&text, "dr   ");
        let again = "dr                  =  2.000000e-10 targ=  2.225000e-09 trig=  2.025000e-09";
        let (text, number) = insert_before(&text, "qnfall", again);
        let message = expect_error(parse_tran(&text, &[]), "tran_clean", &[&format!("line {number}:"), again]);
        assert!(message.contains(&format!("line {first})")), "first line not named: {message}");
    }

    #[test]
    fn value_after_failure() {
        eprintln!("optional measurement that failed and printed a value");
        let again = "vq_sw               =  6.000000e-01";
        let (text, number) = insert_before(&case("dc_sweep.out"), "idd_at", again);
        expect_line_error(parse_dc(&text, &["vq_sw"]), "dc_sweep", number, again);
    }

    #[test]
    fn empty_output() {
        eprintln!("empty output");
        expect_error(parse_tran("", &[]), "tran_clean", &["empty"]);
        expect_error(parse_tran("\n\n", &[]), "tran_clean", &["empty"]);
    }

    #[test]
    fn binary_line() {
        eprintln!("binary junk inside the output");
        let junk = "\u{0}\u{1}PK\u{3}\u{4}\u{7f}\u{fffd}\u{fffd}";
        let (text, number) = insert_before(&case("tran_clean.out"), "qnfall", junk);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, "\\u{0}\\u{1}PK\\u{3}\\u{4}\\u{7f}");
    }

    #[test]
    fn orphan_measure_error() {
        eprintln!("measurement error without the failed .measure line");
        let bad = "Error: no such vector as v(zz).";
        let (text, number) = insert_before(&case("dc_sweep.out"), "No. of Data Rows", bad);
        expect_line_error(parse_dc(&text, &["vq_sw"]), "dc_sweep", number, bad);
    }

    #[test]
    fn value_before_measurement_header() {
        eprintln!("value line ahead of the measurement header");
        let bad = "dr                  =  1.931979e-10 targ=  2.218198e-09 trig=  2.025000e-09";
        let (text, number) = insert_before(&case("tran_clean.out"), "No. of Data Rows", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);
    }

    #[test]
    fn node_row_outside_table() {
        eprintln!("node row among the measurements");
        let bad = "xdut.net12                             1.02983";
        let (text, number) = insert_before(&case("tran_clean.out"), "qnfall", bad);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, bad);
    }

    #[test]
    fn param_failure() {
        eprintln!("failed param measurement");
        let lines = "Netlist line no. 17:\nUndefined parameter [m_when]";
        let (text, number) = insert_before(&case("tran_clean.out"), "dr   ", lines);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, "Netlist line no. 17:");

        let failed = "drps                =   failed";
        let (text, number) = replace_line(&case("tran_clean.out"), "drps", failed);
        expect_line_error(parse_tran(&text, &[]), "tran_clean", number, failed);
    }
}
