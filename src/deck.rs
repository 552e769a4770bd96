// Deck generator
use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::error::{Error, Result};
use crate::fail;

pub const TIMING_TEMPLATE: &str = include_str!("../templates/timing.sp");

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

/// SPICE number with enough digits for a time or a voltage.
pub fn num(value: f64) -> String {
    format!("{value:.6e}")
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
}
