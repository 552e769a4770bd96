// ngspice loop-deck output parser
use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::spice::output::{self, Expect, Kind, SpiceOutput};

/// Line that a loop deck echoes after its last run, before `quit`
pub const END_MARKER: &str = "occn-end";

const MARKER_PREFIX: &str = "occn-";

// Printed by the measurements of the batch run that ngspice adds after a `.control` section
// without `quit`, when the last run left no data.
const NO_DATA: &str = "Error: scale vector time, frequency or dc has no data.";

/// Marker that a loop deck echoes before the run of its point `number`
pub fn point_marker(number: usize) -> String {
    format!("{MARKER_PREFIX}point {number}")
}

/// Read the merged stdout and stderr of one loop deck. Every point gets its own result, in the
/// order of `markers`: its measurements, or an error that names the deck, the point and the
/// failure lines of its run. An error for the whole deck means that the output cannot be split
/// into its points. ngspice prints no analysis time for a run inside `.control`, so
/// `analysis_seconds` is 0 for every point.
pub fn parse(text: &str, expect: &Expect, markers: &[String]) -> Result<Vec<Result<SpiceOutput>>> {
    let deck = expect.deck;
    check_markers(deck, markers)?;
    if text.trim().is_empty() {
        crate::fail!("{deck}: ngspice output is empty");
    }
    let pieces = split(text);
    if !text.ends_with('\n') {
        let (number, line) = *pieces.last().unwrap_or(&(1, ""));
        return Err(output::line_error(deck, number, "output ends inside this line", line));
    }

    // find the markers
    let mut starts = Vec::new();
    let mut seen: BTreeMap<&str, usize> = BTreeMap::new();
    let mut end = None;
    for (index, &(number, piece)) in pieces.iter().enumerate() {
        let word = piece.trim_end();
        if !word.starts_with(MARKER_PREFIX) {
            continue;
        }
        if end.is_some() {
            return Err(output::line_error(deck, number, "marker after the end marker", piece));
        }
        if word == END_MARKER {
            if let Some(missing) = markers.get(starts.len()) {
                let reason = format!("end marker before the point marker `{missing}`");
                return Err(output::line_error(deck, number, &reason, piece));
            }
            end = Some(index);
            continue;
        }
        if let Some(first) = seen.get(word) {
            let reason = format!("point marker printed again (first on line {first})");
            return Err(output::line_error(deck, number, &reason, piece));
        }
        let expected = markers.get(starts.len());
        if expected.map(String::as_str) != Some(word) {
            let reason = match (markers.iter().any(|marker| marker == word), expected) {
                (true, Some(expected)) => format!("point marker out of order, `{expected}` expected"),
                (true, None) => "point marker out of order".to_string(),
                (false, _) => "unknown marker".to_string(),
            };
            return Err(output::line_error(deck, number, &reason, piece));
        }
        seen.insert(word, number);
        starts.push(index);
    }
    if let Some(missing) = markers.get(starts.len()) {
        crate::fail!("{deck}: point marker `{missing}` is missing from the output");
    }
    let Some(end) = end else {
        crate::fail!("{deck}: output has no end marker `{END_MARKER}`, so the run did not finish");
    };

    // read the header, then each point up to the next marker
    let circuit = header(deck, &pieces[..starts[0]])?;
    let mut results = Vec::new();
    for (position, marker) in markers.iter().enumerate() {
        let from = starts[position] + 1;
        let to = starts.get(position + 1).copied().unwrap_or(end);
        results.push(point(expect, marker, circuit, &pieces[from..to])?);
    }
    tail(deck, &pieces[end + 1..])?;
    Ok(results)
}

fn check_markers(deck: &str, markers: &[String]) -> Result<()> {
    if markers.is_empty() {
        crate::fail!("{deck}: a loop deck needs at least one point marker");
    }
    for (position, marker) in markers.iter().enumerate() {
        if !marker.starts_with(MARKER_PREFIX) || marker == END_MARKER || marker.trim_end() != marker {
            crate::fail!("{deck}: `{marker}` cannot be a point marker");
        }
        if markers[..position].contains(marker) {
            crate::fail!("{deck}: point marker `{marker}` is listed twice");
        }
    }
    Ok(())
}

// Split on newlines and carriage returns. A piece keeps the number of its line, and the empty
// pieces that carriage returns leave are dropped.
fn split(text: &str) -> Vec<(usize, &str)> {
    let mut pieces = Vec::new();
    for (index, line) in text.split_terminator('\n').enumerate() {
        if line.contains('\r') {
            pieces.extend(line.split('\r').filter(|piece| !piece.is_empty()).map(|piece| (index + 1, piece)));
        } else {
            pieces.push((index + 1, line));
        }
    }
    pieces
}

fn classify(piece: &str) -> Kind<'_> {
    if is_progress(piece) { Kind::Plain } else { output::classify(piece) }
}

// One step of the progress line, whose carriage return has been split off
fn is_progress(piece: &str) -> bool {
    piece.strip_prefix(" Reference value :").is_some_and(|value| value.trim_start().parse::<f64>().is_ok_and(f64::is_finite))
}

fn is_abort(piece: &str) -> bool {
    let lower = piece.to_ascii_lowercase();
    lower.starts_with("doanalyses:") || lower.contains("simulation(s) aborted") || lower.contains("timestep too small")
}

// Before the first marker: the notes and the Circuit: line of the deck
fn header<'a>(deck: &str, pieces: &[(usize, &'a str)]) -> Result<&'a str> {
    let mut circuit = None;
    for &(number, piece) in pieces {
        match classify(piece) {
            Kind::Blank | Kind::Plain => {}
            Kind::Circuit(title) if circuit.is_none() => circuit = Some(title),
            Kind::Unknown if output::reports_failure(piece) => {
                return Err(output::line_error(deck, number, "ngspice reports a failure before the first point", piece));
            }
            _ => return Err(output::unexpected_line(deck, number, piece)),
        }
    }
    circuit.ok_or_else(|| Error(format!("{deck}: output has no \"Circuit:\" line before the first point marker")))
}

// One point's run. Errors of the run are the point's own; lines that no run prints fail the deck.
fn point(expect: &Expect, marker: &str, circuit: &str, pieces: &[(usize, &str)]) -> Result<Result<SpiceOutput>> {
    let deck = expect.deck;
    let label = format!("{deck}, point `{marker}`");
    let reset = format!("Reset re-loads circuit {circuit}");
    let kinds: Vec<Kind> = pieces.iter().map(|(_, piece)| if *piece == reset { Kind::Plain } else { classify(piece) }).collect();

    // check that this is one run
    let headers: Vec<usize> =
        pieces.iter().zip(&kinds).filter(|(_, kind)| **kind == Kind::MeasureHeader).map(|((number, _), _)| *number).collect();
    if headers.len() > 1 {
        crate::fail!(
            "{deck}: point `{marker}` prints measurements twice (lines {} and {}), so more than one run sits between its markers",
            headers[0],
            headers[1]
        );
    }

    // An aborted run is not read. Its failure lines, which ngspice writes to stderr, are kept.
    if pieces.iter().any(|(_, piece)| is_abort(piece)) {
        let failures: Vec<String> = pieces
            .iter()
            .filter(|(_, piece)| output::reports_failure(piece))
            .map(|(number, piece)| format!("line {number}: `{}`", piece.trim_end()))
            .collect();
        return Ok(Err(Error(format!("{label}: ngspice aborted the run: {}", failures.join(", ")))));
    }

    for (&(number, piece), kind) in pieces.iter().zip(&kinds) {
        match kind {
            Kind::Unknown if !output::reports_failure(piece) => return Err(output::unexpected_line(deck, number, piece)),
            Kind::AnalysisTime(_) => {
                let reason = "batch run summary between two markers";
                return Err(output::line_error(deck, number, reason, piece));
            }
            Kind::Circuit(title) if *title != circuit => {
                let reason = "another circuit between two markers";
                return Err(output::line_error(deck, number, reason, piece));
            }
            _ => {}
        }
    }
    if headers.is_empty() {
        return Ok(Err(Error(format!("{label}: the run printed no measurements"))));
    }

    // read the measurements as the ordinary parser does
    let walked = match output::walk(&label, pieces, &kinds, expect) {
        Ok(walked) => walked,
        Err(error) => return Ok(Err(error)),
    };
    if let Err(error) = output::check_expected(&label, &walked.output, expect) {
        return Ok(Err(error));
    }
    Ok(Ok(walked.output))
}

// After the end marker: ngspice's closing line, or the batch run that repeats the last point.
// Neither is read.
fn tail(deck: &str, pieces: &[(usize, &str)]) -> Result<()> {
    for &(number, piece) in pieces {
        let word = piece.trim_end();
        if word == NO_DATA || is_done(word) {
            continue;
        }
        if matches!(classify(piece), Kind::Unknown | Kind::Circuit(_)) {
            return Err(output::line_error(deck, number, "unexpected line after the end marker", piece));
        }
    }
    Ok(())
}

fn is_done(line: &str) -> bool {
    line.strip_prefix("ngspice-")
        .and_then(|rest| rest.strip_suffix(" done"))
        .is_some_and(|version| !version.is_empty() && version.chars().all(|c| c.is_ascii_alphanumeric() || c == '.' || c == '+'))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(file: &str) -> String {
        let path = format!("{}/tests/cases/loop_output/{file}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"))
    }

    // Names of the .meas lines of a recorded deck
    fn measures(deck: &str) -> Vec<String> {
        case(deck)
            .lines()
            .filter_map(|line| line.strip_prefix(".meas tran "))
            .map(|rest| rest.split(' ').next().unwrap().to_string())
            .collect()
    }

    fn markers(count: usize) -> Vec<String> {
        (1..=count).map(point_marker).collect()
    }

    fn parse_case(text: &str, deck: &str, optional: &[&str], count: usize) -> Result<Vec<Result<SpiceOutput>>> {
        let optional: Vec<String> = optional.iter().map(|name| name.to_string()).collect();
        let required: Vec<String> = measures(&format!("{deck}.sp")).into_iter().filter(|name| !optional.contains(name)).collect();
        parse(text, &Expect { deck, required: &required, optional: &optional }, &markers(count))
    }

    fn separate(load: &str) -> SpiceOutput {
        let deck = format!("separate_c{load}");
        let required = measures(&format!("{deck}.sp"));
        let mut output = output::parse(&case(&format!("{deck}.out")), &Expect { deck: &deck, required: &required, optional: &[] }).unwrap();
        output.analysis_seconds = 0.0;
        output
    }

    // Delays and transitions must agree exactly. The levels of the nodes at a rail come out of
    // the operating point, whose residue of about 50 nV can differ in its last printed digit.
    fn assert_same(loop_point: &Result<SpiceOutput>, load: &str) {
        let loop_point = loop_point.as_ref().unwrap();
        let separate = separate(load);
        assert_eq!(loop_point.values.keys().collect::<Vec<_>>(), separate.values.keys().collect::<Vec<_>>(), "load {load} pF");
        assert_eq!(loop_point.not_reached, separate.not_reached, "load {load} pF");
        for (name, value) in &loop_point.values {
            let other = separate.values[name];
            if name.starts_with("lvl_") {
                assert!((value - other).abs() < 1e-9, "{name} at {load} pF: {value} against {other}");
            } else {
                assert_eq!(*value, other, "{name} at {load} pF");
            }
        }
    }

    fn expect_error<T: std::fmt::Debug>(result: &Result<T>, pieces: &[&str]) -> String {
        let message = match result {
            Ok(value) => panic!("accepted: {value:?}"),
            Err(error) => error.0.clone(),
        };
        for piece in pieces {
            assert!(message.contains(piece), "{piece:?} missing from: {message}");
        }
        eprintln!("  rejected: {message}");
        message
    }

    fn line_of(text: &str, needle: &str) -> usize {
        text.lines().position(|line| line.contains(needle)).unwrap_or_else(|| panic!("no line contains {needle:?}")) + 1
    }

    fn replace_line(text: &str, needle: &str, new_line: &str) -> String {
        let number = line_of(text, needle);
        text.split_terminator('\n')
            .enumerate()
            .map(|(index, line)| if index + 1 == number { new_line } else { line })
            .collect::<Vec<_>>()
            .join("\n")
            + "\n"
    }

    #[test]
    fn clean_loop_matches_separate_decks() {
        eprintln!("clean loop of three loads against the separate decks");
        let results = parse_case(&case("clean.out"), "clean", &[], 3).unwrap();
        assert_eq!(results.len(), 3);
        for (result, load) in results.iter().zip(["0.001", "0.0234", "0.039"]) {
            assert_eq!(result.as_ref().unwrap().values.len(), 32);
            assert_same(result, load);
        }
        assert_eq!(results[2].as_ref().unwrap().values["dly_e0_0"], 3.895090e-10);
    }

    #[test]
    fn aborted_middle_point() {
        eprintln!("second point aborted with Timestep too small, read from the merged stream and from the -o log");
        for file in ["abort_middle.out", "abort_middle_o.out"] {
            let text = case(file);
            let results = parse_case(&text, "abort_middle", &[], 3).unwrap();
            let number = line_of(&text, "doAnalyses: TRAN:  Timestep too small");
            expect_error(
                &results[1],
                &["abort_middle, point `occn-point 2`", &format!("line {number}:"), "Timestep too small", "simulation(s) aborted"],
            );
            assert_same(&results[0], "0.001");
            assert_same(&results[2], "0.039");
        }
    }

    #[test]
    fn aborted_last_point_and_the_repeated_block() {
        eprintln!("last point aborted without quit: the repeated block with zero delays is not read");
        let text = case("abort_last.out");
        assert!(text.contains("dly_e0_0            =  0.000000e+00"));
        let results = parse_case(&text, "abort_last", &[], 3).unwrap();
        expect_error(&results[2], &["abort_last, point `occn-point 3`", "Transient op failed", "simulation(s) aborted"]);
        assert_same(&results[0], "0.001");
        assert_same(&results[1], "0.0234");

        let bad = "Simulation complete, 426 points";
        let text = replace_line(&text, "Total elapsed time", bad);
        expect_error(&parse_case(&text, "abort_last", &[], 3), &[&format!("line {}:", line_of(&text, bad)), "after the end marker", bad]);
    }

    #[test]
    fn kept_tran_line_repeats_the_last_point() {
        eprintln!("deck that kept its .tran line: the extra transient after the end marker is not read");
        let results = parse_case(&case("kept_tran.out"), "kept_tran", &[], 3).unwrap();
        assert_same(&results[0], "0.001");
        assert_same(&results[2], "0.039");
    }

    #[test]
    fn inverted_held_state_in_the_middle() {
        eprintln!("held state inverted by alterparam and reset at the second point");
        let text = case("invert.out");
        let edge = ["dly_e0_0", "slw_e0_0", "dly_e0_1", "slw_e0_1"];
        let results = parse_case(&text, "invert", &edge, 3).unwrap();
        let inverted = results[1].as_ref().unwrap();
        assert_eq!(inverted.not_reached.len(), 4);
        assert_eq!(inverted.values["lvl_e0_0_0"], 1.2);
        assert_same(&results[0], "0.039");
        assert_same(&results[2], "0.039");

        let results = parse_case(&text, "invert", &[], 3).unwrap();
        expect_error(&results[1], &["invert, point `occn-point 2`", "measurement dly_e0_0 failed"]);
        assert!(results[0].is_ok() && results[2].is_ok());
    }

    #[test]
    fn marker_missing() {
        eprintln!("a fourth marker that the deck never printed, and the end marker cut off");
        let text = case("clean.out");
        expect_error(&parse_case(&text, "clean", &[], 4), &["clean, line", "end marker before the point marker `occn-point 4`"]);
        let cut = &text[..text.find(END_MARKER).unwrap()];
        expect_error(&parse_case(cut, "clean", &[], 3), &["clean:", "no end marker"]);
        let cut = &text[..text.find("occn-point 3").unwrap()];
        expect_error(&parse_case(cut, "clean", &[], 3), &["clean:", "`occn-point 3` is missing"]);
    }

    #[test]
    fn marker_out_of_order() {
        eprintln!("markers 2 and 3 swapped, and marker 2 dropped");
        let text = case("clean.out");
        let swapped = replace_line(&replace_line(&text, "occn-point 2", "occn-point x"), "occn-point 3", "occn-point 2")
            .replace("occn-point x", "occn-point 3");
        let number = line_of(&swapped, "occn-point 3");
        expect_error(&parse_case(&swapped, "clean", &[], 3), &[&format!("clean, line {number}:"), "out of order, `occn-point 2` expected"]);
        let dropped = replace_line(&text, "occn-point 2", "");
        expect_error(&parse_case(&dropped, "clean", &[], 3), &["out of order", "`occn-point 3`"]);
    }

    #[test]
    fn marker_twice() {
        eprintln!("marker 2 printed again before marker 3");
        let text = case("clean.out");
        let first = line_of(&text, "occn-point 2");
        let again = replace_line(&text, "occn-point 3", "occn-point 2\noccn-point 3");
        expect_error(&parse_case(&again, "clean", &[], 3), &["printed again", &format!("first on line {first}")]);
        let unknown = replace_line(&text, "occn-point 2", "occn-point two");
        expect_error(&parse_case(&unknown, "clean", &[], 3), &["unknown marker", "occn-point two"]);
    }

    #[test]
    fn garbled_number() {
        eprintln!("a delay with a garbled digit fails its point only");
        let text = case("clean.out");
        let bad = "dly_e0_0            =  3.46203x1e-10 targ=  8.207031e-10 trig=  4.745000e-10";
        let text = replace_line(&text, "dly_e0_0            =  3.462031e-10", bad);
        let results = parse_case(&text, "clean", &[], 3).unwrap();
        expect_error(&results[1], &["clean, point `occn-point 2`", &format!("line {}:", line_of(&text, bad)), "not a number"]);
        assert!(results[0].is_ok() && results[2].is_ok());
    }

    #[test]
    fn failure_joined_to_a_progress_line() {
        eprintln!("Timestep too small after a carriage return on a progress line");
        let text = case("clean.out");
        let joined = " Reference value :  6.27303e-10\rdoAnalyses: TRAN:  Timestep too small; time = 6.3e-10, timestep = 1.25e-24: trouble with node \"q_e0_0\"\r\ntran simulation(s) aborted\n";
        let at = text.find("occn-point 3").unwrap();
        let text = format!("{}{joined}{}", &text[..at], &text[at..]);
        let results = parse_case(&text, "clean", &[], 3).unwrap();
        expect_error(&results[1], &["point `occn-point 2`", "doAnalyses: TRAN:  Timestep too small; time = 6.3e-10"]);
        assert!(results[0].is_ok() && results[2].is_ok());
    }

    #[test]
    fn failure_without_abort() {
        eprintln!("a singular matrix warning fails its point only");
        let bad = "Warning: singular matrix:  check node q_e0_0";
        let text = replace_line(&case("clean.out"), "occn-point 2", &format!("occn-point 2\n{bad}"));
        let results = parse_case(&text, "clean", &[], 3).unwrap();
        expect_error(&results[1], &["clean, point `occn-point 2`", &format!("line {}:", line_of(&text, bad)), "ngspice reports a failure"]);
        assert!(results[0].is_ok() && results[2].is_ok());
    }

    #[test]
    fn unknown_line_fails_the_deck() {
        eprintln!("a line that no run prints, inside a point");
        let bad = "Simulation complete, 426 points";
        let text = replace_line(&case("clean.out"), "No. of Data Rows", bad);
        expect_error(&parse_case(&text, "clean", &[], 3), &[&format!("clean, line {}:", line_of(&text, bad)), "unexpected line", bad]);
    }

    #[test]
    fn two_runs_between_markers() {
        eprintln!("point 3's marker lost, so two runs sit between markers 2 and 4");
        let text = replace_line(&case("clean.out"), "occn-point 3", "");
        let markers = markers(2);
        let required = measures("clean.sp");
        let result = parse(&text, &Expect { deck: "clean", required: &required, optional: &[] }, &markers);
        expect_error(&result, &["clean: point `occn-point 2` prints measurements twice"]);
    }

    #[test]
    fn empty_input() {
        eprintln!("empty output and output cut inside a line");
        expect_error(&parse_case("", "clean", &[], 3), &["clean:", "empty"]);
        expect_error(&parse_case("\n\r\n", "clean", &[], 3), &["clean:", "empty"]);
        let text = case("clean.out");
        expect_error(&parse_case(text.trim_end(), "clean", &[], 3), &["output ends inside this line"]);
    }

    #[test]
    fn bad_marker_lists() {
        eprintln!("marker lists that cannot be read");
        let text = case("clean.out");
        expect_error(&parse(&text, &Expect { deck: "clean", required: &[], optional: &[] }, &[]), &["at least one point marker"]);
        let twice = vec![point_marker(1), point_marker(1)];
        expect_error(&parse(&text, &Expect { deck: "clean", required: &[], optional: &[] }, &twice), &["listed twice"]);
        let end = vec![END_MARKER.to_string()];
        expect_error(&parse(&text, &Expect { deck: "clean", required: &[], optional: &[] }, &end), &["cannot be a point marker"]);
    }
}
