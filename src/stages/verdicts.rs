// Verdicts of the checks
use std::fs;

use crate::error::{Result, at};
use crate::fail;
use crate::immunity;
use crate::kit::Kit;
use crate::report::ImmunityVerdict;
use crate::threshold::verify::PinCheck;

use super::*;

pub fn check_line(check: &PinCheck) -> String {
    let (written_vil, written_vih) =
        check.written.map_or(("none".to_string(), "none".to_string()), |(l, h)| (format!("{:.1}", l * 1e3), format!("{:.1}", h * 1e3)));
    let worst = check.worst().map_or("no figure compared".to_string(), |w| format!("worst error {:+.1} mV ({})", w.error() * 1e3, w.what));
    format!(
        "threshold check {} {} {}: VIL {written_vil} mV, VIH {written_vih} mV, {} figures, {worst}: {}",
        check.cell,
        check.corner,
        check.pin,
        check.compared.len(),
        if check.passes() { "pass".to_string() } else { format!("MISS: {}", check.reason()) }
    )
}

pub fn immunity_verdict(check: &immunity::verify::PinCheck) -> ImmunityVerdict {
    let summary = if check.passes() {
        let compared = check.brackets.len();
        match (compared, check.worst_measured()) {
            (0, _) => "no table to check".to_string(),
            (_, None) => format!("{compared} bracket runs as expected, no height measured"),
            (_, Some(worst)) => format!(
                "{compared} bracket runs as expected; {} heights measured, the largest error {:+.1} mV ({:+.0} % of its tolerance) in {} at {:.4} ns",
                check.measured.len(),
                worst.error() * 1e3,
                worst.share() * 100.0,
                worst.table,
                worst.width_ns
            ),
        }
    } else {
        check.reason()
    };
    ImmunityVerdict { cell: check.cell.clone(), corner: check.corner.clone(), pin: check.pin.clone(), passes: check.passes(), summary }
}

pub fn immunity_check_line(check: &immunity::verify::PinCheck) -> String {
    let verdict = immunity_verdict(check);
    format!(
        "immunity check {} {} {}: {}: {}",
        check.cell,
        check.corner,
        check.pin,
        if verdict.passes { "pass" } else { "MISS" },
        verdict.summary
    )
}

/// One pin's verdict as a verify command prints it
pub struct Verdict {
    line: String,
    /// Key of the pin in build/report/misses.txt
    key: String,
    passes: bool,
}

/// Verify what an earlier run wrote under --build, print every pin's verdict with the reason that
/// the run gave for each pin it left out, and fail on any miss
pub fn verify_written(options: &Options, what: &str, verify: impl FnOnce(&Session) -> Result<Vec<Verdict>>) -> Result<()> {
    prepare_folder(&options.build)?;
    let [_, misses_path] = report_paths(options);
    let misses = at(&misses_path, fs::read_to_string(&misses_path))?;
    let kit = Kit::open(&options.pdk_root, &options.kit)?;
    let corners = selected_corners(&kit, options)?;
    let session = Session::open(options, kit, corners)?;
    let verdicts = verify(&session)?;
    let mut failed = 0;
    for verdict in &verdicts {
        println!("{}", verdict.line);
        if !verdict.passes {
            failed += 1;
            if let Some(line) = misses.lines().find(|l| l.split_whitespace().next() == Some(verdict.key.as_str())) {
                println!("  left out by the run that wrote it: {}", line.trim_start_matches(&verdict.key).trim());
            }
        }
    }
    if failed > 0 {
        fail!("{what} verification failed for {failed} of {} pins", verdicts.len());
    }
    println!("{what} verification passed for {} pins", verdicts.len());
    Ok(())
}

pub fn verify_written_thresholds(options: &Options) -> Result<()> {
    verify_written(options, "threshold", |session| {
        let checks = session.verify_thresholds(&options.output())?.into_iter().flat_map(|v| v.checks);
        Ok(checks
            .map(|k| Verdict { line: check_line(&k), key: format!("{}/{}/{}/input_voltage", k.cell, k.corner, k.pin), passes: k.passes() })
            .collect())
    })
}

pub fn verify_written_immunity(options: &Options) -> Result<()> {
    verify_written(options, "immunity", |session| {
        let checks = session.verify_immunity(&options.output())?.into_iter().flat_map(|v| v.checks);
        Ok(checks
            .map(|k| Verdict {
                line: immunity_check_line(&k),
                key: format!("{}/{}/{}/noise_immunity", k.cell, k.corner, k.pin),
                passes: k.passes(),
            })
            .collect())
    })
}
