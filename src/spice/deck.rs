// Deck generator
use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::error::{Error, Result};
use crate::fail;

pub const TIMING_TEMPLATE: &str = include_str!("../../templates/timing.sp");

/// Most maximum steps a transient may take, so that a wrong width or slew cannot run for hours.
pub const MAX_TRANSIENT_STEPS: f64 = 200_000.0;

/// One ngspice batch deck with the files it includes.
#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
    /// Files written beside the deck: (file name, contents)
    pub files: Vec<(String, String)>,
    /// Files the deck includes where they lie; their bytes are part of the cache key
    pub includes: Vec<PathBuf>,
    pub required: Vec<String>,
    pub optional: Vec<String>,
}

impl Deck {
    pub fn extra_paths(&self) -> Vec<PathBuf> {
        self.files.iter().map(|(n, _)| PathBuf::from(n)).collect()
    }
}

/// One point of a loop deck: the marker line that it prints first, the control lines that set its
/// held state, and the lines that set every other varied value and run the analysis
#[derive(Debug, Clone, PartialEq)]
pub struct LoopRun {
    pub marker: String,
    /// `alterparam` lines of the held state, which take effect at a `reset`
    pub state: Vec<String>,
    pub lines: Vec<String>,
}

/// A deck that runs several points in one ngspice process. Its text is the shared part with a
/// control section between `head` and `tail`, in which each run prints its marker, sets its
/// options and values in full, and runs the transient, whose `.measure` lines ngspice evaluates
/// after every run.
#[derive(Debug, Clone)]
pub struct LoopDeck {
    pub name: String,
    pub head: String,
    pub tail: String,
    /// State lines that the head's own parameters already give
    pub start: Vec<String>,
    pub runs: Vec<LoopRun>,
    pub files: Vec<(String, String)>,
    pub required: Vec<String>,
    pub optional: Vec<String>,
}

impl LoopDeck {
    /// Deck text with the given runs, in that order. A run whose state differs from the one
    /// before it resets the circuit after its `alterparam` lines.
    pub fn text(&self, runs: &[usize]) -> String {
        let mut text = self.head.clone();
        text.push_str(".control\n");
        let mut state = &self.start;
        for &r in runs {
            let run = &self.runs[r];
            text.push_str(&run_text(run, run.state != *state));
            state = &run.state;
        }
        // End with a marker and quit, because ngspice otherwise evaluates the measurements once
        // more after the section
        text.push_str(&format!("echo {}\nquit\n.endc\n", crate::spice::loop_output::END_MARKER));
        text.push_str(&self.tail);
        text
    }

    /// Text that keys one run's results: the shared text and the run's own lines. A reset gives
    /// the run the circuit that its state lines describe, so whether it resets is left out.
    pub fn run_key_text(&self, run: usize) -> String {
        format!("{}{}{}", self.head, self.tail, run_text(&self.runs[run], false))
    }

    /// The deck as a plain deck of the given runs, for the pool's run folder and messages
    pub fn deck(&self, runs: &[usize]) -> Deck {
        Deck {
            name: self.name.clone(),
            text: self.text(runs),
            files: self.files.clone(),
            includes: vec![],
            required: self.required.clone(),
            optional: self.optional.clone(),
        }
    }
}

fn run_text(run: &LoopRun, reset: bool) -> String {
    let mut text = format!("echo {}\n", run.marker);
    for line in &run.state {
        text.push_str(line);
        text.push('\n');
    }
    if reset {
        text.push_str("reset\n");
    }
    for line in &run.lines {
        text.push_str(line);
        text.push('\n');
    }
    text
}

/// Fill {{key}} fields of a template. Every field must be given and every value used.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    let mut used = std::collections::BTreeSet::new();
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or_else(|| Error("template has an unclosed {{".into()))?;
        let key = &after[..end];
        let value = values.get(key).ok_or_else(|| Error(format!("template field {{{{{key}}}}} has no value")))?;
        out.push_str(value);
        used.insert(key);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for key in values.keys() {
        if !used.contains(key) {
            fail!("template has no field {{{{{key}}}}}");
        }
    }
    Ok(out)
}

/// Refuse a transient whose stop time over its maximum step exceeds the limit.
pub fn check_transient(stop: f64, step: f64) -> Result<()> {
    if !(stop > 0.0 && step > 0.0 && stop.is_finite() && step.is_finite()) {
        fail!("transient stop {stop:e} s and step {step:e} s must be finite and positive");
    }
    let steps = stop / step;
    if steps > MAX_TRANSIENT_STEPS {
        fail!("transient of {stop:e} s at a maximum step of {step:e} s takes {steps:.0} steps, over the limit of {MAX_TRANSIENT_STEPS:.0}");
    }
    Ok(())
}

/// A SPICE number with an optional scale suffix and no unit after it
pub fn parse_number(text: &str) -> Result<f64> {
    crate::kit::spice_number(text).ok_or_else(|| Error(format!("\"{text}\" is not a SPICE number")))
}

/// Refuse a transient deck with a `.measure` whose window (its `at`, `from`, `to` or `td` time)
/// lies past the transient's stop time: ngspice then measures up to the stop and prints a
/// plausible value. The deck must have exactly one `.tran` line, and every window time must parse.
pub fn check_windows(text: &str) -> Result<()> {
    let lines: Vec<String> = crate::kit::logical_lines(text).into_iter().map(|l| l.text).collect();
    let trans: Vec<&String> = lines.iter().filter(|l| l.trim_start().to_ascii_lowercase().starts_with(".tran")).collect();
    let [tran] = trans.as_slice() else { fail!("deck has {} .tran lines, where one is needed", trans.len()) };
    let fields: Vec<&str> = tran.split_whitespace().collect();
    let Some(stop_text) = fields.get(2) else { fail!("\"{tran}\" has no stop time") };
    let stop = parse_number(stop_text).map_err(|e| Error(format!("\"{tran}\": {e}")))?;
    for line in lines.iter().filter(|l| l.trim_start().to_ascii_lowercase().starts_with(".meas")) {
        let name = line.split_whitespace().nth(2).unwrap_or("?");
        for word in line.split_whitespace() {
            let Some((key, value)) = word.split_once('=') else { continue };
            if !["at", "from", "to", "td"].contains(&key.to_ascii_lowercase().as_str()) {
                continue;
            }
            let time = parse_number(value).map_err(|e| Error(format!("measure {name}: {key}: {e}")))?;
            if time > stop {
                fail!("measure {name}: window {key}={value} ends after the transient's stop time {stop_text}");
            }
        }
    }
    Ok(())
}

/// SPICE number with enough digits for a time or a voltage.
pub fn num(value: f64) -> String {
    format!("{value:.6e}")
}

/// A number as the deck prints it, read back, with half a unit of its last printed digit
pub fn printed(value: f64) -> (f64, f64) {
    let text = num(value);
    let back = text.parse::<f64>().unwrap_or(f64::NAN);
    let exponent = text.rsplit_once('e').and_then(|(_, e)| e.parse::<i32>().ok()).unwrap_or(0);
    // Parse the half digit rather than use powi, whose reciprocal overflows below 1e-308
    let half_digit = format!("5e{}", exponent - 7).parse::<f64>().unwrap_or(f64::NAN);
    (back, half_digit)
}

/// Refuse a positive value that does not come back from the deck's seven printed digits: one that
/// prints as zero or as a subnormal number, or comes back further off than half its last digit.
/// A subnormal number keeps fewer digits than the deck prints, and ngspice would solve with it.
pub fn check_printed(what: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        fail!("{what} {value:e} must be finite and positive");
    }
    let (back, half_digit) = printed(value);
    if !(value.is_normal() && back.is_normal()) {
        fail!("{what} {value:e} prints as {}, below the smallest normal number {:e}", num(value), f64::MIN_POSITIVE);
    }
    if !((back - value).abs() <= half_digit) {
        fail!("{what} {value:e} prints as {}, off by more than half its last digit", num(value));
    }
    Ok(())
}

/// Refuse times that are not strictly increasing once printed.
pub fn check_printed_times(what: &str, times: &[f64]) -> Result<()> {
    let printed_times: Vec<String> = times.iter().map(|t| num(*t)).collect();
    let back: Vec<f64> = times.iter().map(|t| printed(*t).0).collect();
    if back.iter().any(|t| !t.is_finite()) || back.windows(2).any(|w| !(w[1] > w[0])) {
        fail!("{what} prints its times as {}, which do not strictly increase", printed_times.join(", "));
    }
    Ok(())
}

/// A straight ramp source from a list of (time, level) corners.
pub fn pwl(name: &str, node: &str, points: &[(f64, f64)]) -> String {
    let mut line = format!("v{name} {node} 0 pwl(");
    for (i, (t, v)) in points.iter().enumerate() {
        if i > 0 {
            line.push(' ');
        }
        line.push_str(&format!("{} {}", num(*t), num(*v)));
    }
    line.push(')');
    wrap(&line)
}

/// Control line that sets a PWL source to new corners in full, refusing times that print equal
pub fn alter_pwl(source: &str, points: &[(f64, f64)]) -> Result<String> {
    let times: Vec<f64> = points.iter().map(|(t, _)| *t).collect();
    check_printed_times(&format!("source {source}"), &times)?;
    let corners: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", num(*t), num(*v))).collect();
    Ok(format!("alter @{source}[pwl] = [ {} ]", corners.join(" ")))
}

/// A PWL source from corners in ns, held at its last level up to the stop time, refusing times
/// that print equal
pub fn pwl_held(name: &str, node: &str, points_ns: &[(f64, f64)], stop_ns: f64) -> Result<String> {
    let mut seconds: Vec<(f64, f64)> = points_ns.iter().map(|(t, v)| (t * 1e-9, *v)).collect();
    if let Some(&(_, level)) = points_ns.last() {
        seconds.push((stop_ns * 1e-9, level));
    }
    check_printed_times(&format!("source v{name}"), &seconds.iter().map(|(t, _)| *t).collect::<Vec<f64>>())?;
    Ok(pwl(name, node, &seconds))
}

/// SPICE node name of a cell pin
pub fn node(name: &str) -> String {
    name.to_lowercase()
}

/// Break a long line into SPICE continuation lines.
pub fn wrap(line: &str) -> String {
    let mut out = String::new();
    let mut current = String::new();
    for word in line.split(' ') {
        if current.len() + word.len() > 100 && !current.is_empty() {
            out.push_str(&current);
            out.push('\n');
            current = String::from("+ ");
        } else if !current.is_empty() && !current.ends_with("+ ") {
            current.push(' ');
        }
        current.push_str(word);
    }
    out.push_str(&current);
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn step_guard_just_past_the_limit() {
        eprintln!("deck: 200,000 steps pass, 200,001 fail");
        assert!(check_transient(200_000.0 * 1e-12, 1e-12).is_ok());
        let err = check_transient(200_001.0 * 1e-12, 1e-12).unwrap_err();
        assert!(err.0.contains("200001 steps"), "{err}");
        assert!(check_transient(1e-9, 0.0).is_err());
        assert!(check_transient(-1e-9, 1e-12).is_err());
        assert!(check_transient(f64::INFINITY, 1e-12).is_err());
        assert!(check_transient(1e-9, f64::INFINITY).is_err());
        assert!(check_transient(f64::NAN, 1e-12).is_err());
    }

    fn windowed(at: &str) -> String {
        format!(
            "* t\nv1 a 0 1\n.tran 1.000000e-12 2.000000e-9 0 5.000000e-11\n.meas tran lvl find v(a) at={at}\n.meas tran q integ i(v1)\n+ from=0 to={at}\n.end\n"
        )
    }

    #[test]
    fn measure_window_just_past_the_stop_time_is_refused() {
        eprintln!("deck: a .measure window at the stop time passes, one 1 fs past it fails for at and for a continued to");
        assert!(check_windows(&windowed("2.000000e-9")).is_ok());
        assert!(check_windows(&windowed("2n")).is_ok());
        let err = check_windows(&windowed("2.000001e-9")).unwrap_err();
        assert!(err.0.contains("measure lvl: window at=2.000001e-9 ends after"), "{err}");
        let text = windowed("2.000000e-9").replace("to=2.000000e-9", "to=2.000001e-9");
        let err = check_windows(&text).unwrap_err();
        assert!(err.0.contains("measure q: window to="), "{err}");
        let text = windowed("1e-9").replace("at=1e-9", "td=2.1n");
        assert!(check_windows(&text).is_err());
    }

    #[test]
    fn measure_window_check_needs_a_readable_deck() {
        eprintln!("deck: no .tran, two .tran lines, a garbled stop or a garbled window time fails");
        let good = windowed("1e-9");
        assert!(check_windows(&good.replace(".tran 1.000000e-12 2.000000e-9 0 5.000000e-11\n", "")).is_err());
        assert!(check_windows(&good.replace(".end", ".tran 1p 3n\n.end")).is_err());
        assert!(check_windows(&good.replace("2.000000e-9 0", "2x 0")).is_err());
        assert!(check_windows(&good.replace("at=1e-9", "at=soon")).is_err());
        assert!(check_windows(&good.replace("at=1e-9", "at=1ns")).is_err());
        assert_eq!(parse_number("1.5meg").unwrap(), 1.5e6);
        assert!((parse_number("20p").unwrap() - 2e-11).abs() < 1e-24);
    }

    #[test]
    fn printed_times_just_past_the_last_digit() {
        eprintln!("deck: 2e-10 s then 1e-16 s later prints distinct, 4e-17 s later prints equal");
        assert!(check_printed_times("ramp", &[0.0, 2e-10, 2e-10 + 1e-16]).is_ok());
        let err = check_printed_times("ramp", &[0.0, 2e-10, 2e-10 + 4e-17]).unwrap_err();
        assert!(err.0.contains("2.000000e-10, 2.000000e-10"), "{err}");
        assert!(check_printed_times("ramp", &[0.0, 2e-10, f64::NAN]).is_err());
        assert!(check_printed_times("ramp", &[0.0, 3e-10, 2e-10]).is_err());
    }

    #[test]
    fn printed_value_must_stay_a_normal_number() {
        eprintln!("deck: the smallest normal number prints and reads back, a subnormal, zero, a negative or infinity fails");
        assert!(check_printed("chgtol", 2.2250739e-308).is_ok());
        assert!(check_printed("chgtol", 1e-13).is_ok());
        for bad in [2.2250738e-308, 1e-313, 0.0, -1e-13, f64::INFINITY, f64::NAN] {
            let err = check_printed("chgtol", bad).unwrap_err();
            assert!(err.0.starts_with("chgtol "), "{bad}: {err}");
        }
        let (back, half_digit) = printed(1.2345678e-10);
        assert_eq!(back, 1.234568e-10);
        assert_eq!(half_digit, 5e-17);
        assert_eq!(printed(1e-303).1, 5e-310);
    }

    #[test]
    fn render_fills_every_field() {
        eprintln!("deck: template fields filled, missing and unused values fail");
        let mut v = BTreeMap::new();
        v.insert("a", "1".to_string());
        assert_eq!(render("x{{a}}y", &v).unwrap(), "x1y");
        assert!(render("x{{b}}y", &v).is_err());
        assert!(render("xy", &v).is_err());
        assert!(render("x{{a", &v).is_err());
    }

    #[test]
    fn long_source_lines_wrap() {
        eprintln!("deck: long PWL lines are continued with +");
        let points: Vec<(f64, f64)> = (0..40).map(|i| (i as f64 * 1e-9, 1.2)).collect();
        let text = pwl("clk", "clk", &points);
        assert!(text.lines().count() > 1);
        assert!(text.lines().skip(1).all(|l| l.starts_with("+ ")));
        assert!(text.lines().all(|l| l.len() <= 130));
    }

    fn state_deck() -> LoopDeck {
        let run = |marker: &str, state: &str| LoopRun {
            marker: format!("occn-point {marker}"),
            state: vec![format!("alterparam p={state}")],
            lines: vec!["tran 1e-12 1e-9".into()],
        };
        LoopDeck {
            name: "states".into(),
            head: "* states\n".into(),
            tail: ".end\n".into(),
            start: vec!["alterparam p=0".into()],
            runs: vec![run("a", "1"), run("b", "1"), run("c", "2"), run("d", "0")],
            files: vec![],
            required: vec![],
            optional: vec![],
        }
    }

    #[test]
    fn a_run_resets_only_where_its_state_differs_from_the_run_before() {
        eprintln!("deck: states 1, 1, 2, 0 after a start of 0 reset before the first, third and fourth run");
        let deck = state_deck();
        let text = deck.text(&[0, 1, 2, 3]);
        let resets: Vec<&str> = text.lines().collect::<Vec<_>>().windows(2).filter(|w| w[1] == "reset").map(|w| w[0]).collect();
        assert_eq!(resets, ["alterparam p=1", "alterparam p=2", "alterparam p=0"], "{text}");
        assert!(text.contains("echo occn-point b\nalterparam p=1\ntran"), "{text}");
        assert!(!deck.text(&[3]).contains("reset"), "a run in the head's own state needs no reset");
        assert_eq!(deck.text(&[1, 0]).matches("\nreset\n").count(), 1);
    }

    #[test]
    fn a_run_key_leaves_out_the_reset() {
        eprintln!("deck: the key text of a run is the same whether or not it resets");
        let deck = state_deck();
        let key = deck.run_key_text(1);
        assert!(!key.contains("reset") && key.contains("alterparam p=1"), "{key}");
        assert_ne!(deck.run_key_text(0), deck.run_key_text(1), "markers tell runs apart");
        let mut moved = deck.clone();
        moved.runs.swap(1, 3);
        assert_eq!(moved.run_key_text(3), key);
    }

    #[test]
    fn held_pwl_refuses_times_that_print_equal() {
        eprintln!("deck: a held PWL source to its stop time, and one whose ramp prints equal times is refused");
        let line = pwl_held("d", "d", &[(0.0, 0.0), (1.0, 0.0), (1.05, 1.2)], 3.0).unwrap();
        assert_eq!(line, "vd d 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.200000e0 3.000000e-9\n+ 1.200000e0)");
        assert!(pwl_held("d", "d", &[(0.0, 0.0), (1.0, 0.0), (1.0000000001, 1.2)], 3.0).is_err());
        assert!(pwl_held("d", "d", &[(0.0, 0.0), (1.0, 0.0), (1.000001, 1.2)], 3.0).is_ok());
    }

    #[test]
    fn alter_pwl_refuses_times_that_print_equal() {
        eprintln!("deck: a PWL alter line in full, and one whose times print equal is refused");
        let line = alter_pwl("vclk", &[(0.0, 0.0), (2e-10, 1.2)]).unwrap();
        assert_eq!(line, "alter @vclk[pwl] = [ 0.000000e0 0.000000e0 2.000000e-10 1.200000e0 ]");
        assert!(alter_pwl("vclk", &[(0.0, 0.0), (2e-10, 1.2), (2.0000001e-10, 0.0)]).is_err());
        assert!(alter_pwl("vclk", &[(0.0, 0.0), (2e-10, 1.2), (2.000001e-10, 0.0)]).is_ok());
    }
}
