// Timing errors from signoff's report
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

use serde_json::{Value, json};

use occornernoise::report::timing_errors::{self, HEADING, Kind, REFERENCE_HEADER};

fn fixtures() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/signoff")
}

/// A copy of the fixture run in a temporary folder, laid out as build/signoff/occn
struct Run {
    folder: tempfile::TempDir,
}

impl Run {
    fn new() -> Run {
        let folder = tempfile::tempdir().unwrap();
        let models = folder.path().join("signoff/occn/models");
        fs::create_dir_all(&models).unwrap();
        fs::copy(fixtures().join("report.json"), folder.path().join("signoff/occn/report.json")).unwrap();
        for corner in ["nominal", "fast"] {
            let name = format!("reference.{corner}.csv");
            fs::copy(fixtures().join("models").join(&name), models.join(&name)).unwrap();
        }
        Run { folder }
    }

    fn report_json(&self) -> PathBuf {
        self.folder.path().join("signoff/occn/report.json")
    }

    fn csv(&self, corner: &str) -> PathBuf {
        self.folder.path().join(format!("signoff/occn/models/reference.{corner}.csv"))
    }

    fn edit(&self, change: impl FnOnce(&mut Value)) {
        let mut report: Value = serde_json::from_str(&fs::read_to_string(self.report_json()).unwrap()).unwrap();
        change(&mut report);
        fs::write(self.report_json(), serde_json::to_string(&report).unwrap()).unwrap();
    }

    /// Report folder holding a report.md with the given text
    fn report_md(&self, text: &str) -> PathBuf {
        let folder = self.folder.path().join("build/report");
        fs::create_dir_all(&folder).unwrap();
        fs::write(folder.join("report.md"), text).unwrap();
        folder.join("report.md")
    }

    fn fails(&self, says: &[&str]) -> String {
        let error = timing_errors::read(&self.report_json()).unwrap_err().0;
        eprintln!("timing errors:   refused: {error}");
        for part in says {
            assert!(error.contains(part), "error does not say `{part}`: {error}");
        }
        error
    }
}

fn arcs_items(report: &mut Value) -> &mut Vec<Value> {
    report["checks"]["arcs"]["items"].as_array_mut().unwrap()
}

fn first_figure_item(report: &mut Value) -> &mut serde_json::Map<String, Value> {
    arcs_items(report).iter_mut().find(|i| i.get("table_ps").is_some()).unwrap().as_object_mut().unwrap()
}

const FIRST_ITEM: &str = "sg13g2_dfrbp_1/slow/delay/CLK-Q/fall";

/// The binary with a stand-in kit root, since this command reads no kit
fn occornernoise(run: &Run, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_occornernoise"))
        .args(arguments)
        .env("PDK_ROOT", run.folder.path())
        .stdin(Stdio::null())
        .output()
        .unwrap()
}

// Figures of the ci5 fixture

#[test]
fn fixture_gives_every_corner_and_kind() {
    eprintln!("timing errors: the ci5 report gives 16 delays and 16 slews at each of five corners, and two kit corners");
    let run = timing_errors::read(&fixtures().join("report.json")).unwrap();
    assert_eq!((run.version.as_str(), run.verdict.as_str()), ("1.6c", "PASS"));
    assert_eq!(run.arcs.len(), 160);
    let summaries = timing_errors::arc_summaries(&run.arcs);
    let keys: Vec<(&str, Kind, usize)> = summaries.iter().map(|s| (s.corner, s.kind, s.points)).collect();
    let mut expected = Vec::new();
    for corner in ["slow", "typical", "fast", "burnin", "nominal"] {
        expected.extend([(corner, Kind::Delay, 16), (corner, Kind::Slew, 16)]);
    }
    assert_eq!(keys, expected);
    assert!(summaries.iter().all(|s| s.past_bound == 0));

    // Worst nominal delay: (301.065 - 290.3026) ps = 10.762 ps, and 10.762 / 290.3026 = 3.707 %
    let nominal = summaries.iter().find(|s| (s.corner, s.kind) == ("nominal", Kind::Delay)).unwrap();
    assert_eq!(nominal.worst.item, "sg13g2_dfrbp_1/nominal/delay/RESET_B-Q@!CLK/fall");
    assert!((nominal.worst.error_pct() - 3.707).abs() < 1e-3, "{}", nominal.worst.error_pct());
    assert!((nominal.worst.error_ps() - 10.762).abs() < 1e-3, "{}", nominal.worst.error_ps());

    // Kit corners and those left out
    let corners: Vec<(&str, usize)> = run.references.iter().map(|r| (r.corner.as_str(), r.entries.len())).collect();
    assert_eq!(corners, [("fast", 63), ("nominal", 63)]);
    let left: Vec<&str> = run.not_compared.iter().map(|(c, _)| c.as_str()).collect();
    assert_eq!(left, ["slow", "typical", "burnin"]);
    assert!(run.not_compared[2].1.contains("the kit ships no library"));
    assert_eq!(run.libraries.len(), 6);
}

#[test]
fn section_tabulates_the_fixture() {
    eprintln!("timing errors: the section names the run, the libraries, both tables, the left-out corners and both plots");
    let run = timing_errors::read(&fixtures().join("report.json")).unwrap();
    let text = timing_errors::section(&run).unwrap();
    assert!(text.starts_with(&format!("{HEADING}\n\n")));
    for part in [
        "fixtures/signoff/report.json` (signoff 1.6c, verdict PASS)",
        "| build/lib/occn_nominal.lib | 410d73eeaf38 |",
        "| nominal | delay | 16 | ",
        "| +3.71 | +10.8 | sg13g2_dfrbp_1/nominal/delay/RESET_B-Q@!CLK/fall | 0 |",
        "| fast | 63 | ",
        "| 1.99 | ",
        "| burnin | burn-in stress at 1.80 V and 110 C; the kit ships no library at this supply |",
        "(timing_arcs.svg)",
        "(timing_kit.svg)",
    ] {
        assert!(text.contains(part), "section lacks `{part}`:\n{text}");
    }
    assert!(!text[HEADING.len()..].contains("\n## "), "the section holds another section's heading");
    let rows = text.lines().filter(|l| l.starts_with("| ") && (l.contains(" | delay | ") || l.contains(" | slew | "))).count();
    assert_eq!(rows, 10);
}

#[test]
fn plots_carry_the_limits_and_every_value() {
    eprintln!("timing errors: the arcs plot holds 160 values with +-5 % limits, the kit plot 126 with +-25 %");
    let run = timing_errors::read(&fixtures().join("report.json")).unwrap();
    let arcs = timing_errors::arcs_plot(&run);
    assert_eq!((arcs.values.len(), arcs.limits.clone()), (160, vec![-5.0, 5.0]));
    assert!(arcs.values.iter().all(|v| v.abs() < 5.0));
    let kit = timing_errors::kit_plot(&run);
    assert_eq!((kit.values.len(), kit.limits.clone()), (126, vec![-25.0, 25.0]));
    // First nominal row: (159.516 - 172.332) / 172.332 = -7.437 %
    let nominal = run.references.iter().find(|r| r.corner == "nominal").unwrap();
    assert!((nominal.entries[0].error_pct() + 7.437).abs() < 1e-3);
    assert!(kit.values.contains(&nominal.entries[0].error_pct()));
}

// Failures of report.json

#[test]
fn missing_or_unreadable_report_fails() {
    eprintln!("timing errors: a missing report.json, or a folder in its place, is an error naming the path");
    let run = Run::new();
    fs::remove_file(run.report_json()).unwrap();
    run.fails(&["signoff/occn/report.json"]);
    fs::create_dir(run.report_json()).unwrap();
    run.fails(&["signoff/occn/report.json"]);
}

#[test]
fn report_that_does_not_parse_fails() {
    eprintln!("timing errors: a truncated report.json is not JSON");
    let run = Run::new();
    let text = fs::read_to_string(run.report_json()).unwrap();
    fs::write(run.report_json(), &text[..text.len() / 2]).unwrap();
    run.fails(&["report.json", "not JSON"]);
}

#[test]
fn missing_sections_fail() {
    eprintln!("timing errors: a report without checks.arcs or checks.reference is an error");
    let run = Run::new();
    run.edit(|r| {
        r["checks"].as_object_mut().unwrap().remove("arcs");
    });
    run.fails(&["report.json", "no checks.arcs section"]);

    let run = Run::new();
    run.edit(|r| {
        r["checks"].as_object_mut().unwrap().remove("reference");
    });
    run.fails(&["report.json", "no checks.reference section"]);

    let run = Run::new();
    run.edit(|r| {
        r["checks"]["arcs"].as_object_mut().unwrap().remove("items");
    });
    run.fails(&["report.json", "checks.arcs has no items"]);
}

#[test]
fn arcs_item_with_one_figure_fails() {
    eprintln!("timing errors: an arcs item with table_ps and no ngspice_ps, or the reverse, is an error naming the item");
    let run = Run::new();
    run.edit(|r| {
        first_figure_item(r).remove("ngspice_ps");
    });
    run.fails(&["report.json", FIRST_ITEM, "table_ps without ngspice_ps"]);

    let run = Run::new();
    run.edit(|r| {
        first_figure_item(r).remove("table_ps");
    });
    run.fails(&["report.json", FIRST_ITEM, "ngspice_ps without table_ps"]);
}

#[test]
fn arcs_item_with_garbled_figures_fails() {
    eprintln!("timing errors: an empty, non-numeric or non-positive ngspice_ps, or a text table_ps, is an error naming the item");
    for garbled in [json!([]), json!("1216.4"), json!([1216.4, "x"]), json!([0.0, 1216.4]), json!([-3.0])] {
        let run = Run::new();
        run.edit(|r| {
            first_figure_item(r).insert("ngspice_ps".into(), garbled.clone());
        });
        run.fails(&["report.json", FIRST_ITEM, "ngspice_ps"]);
    }
    let run = Run::new();
    run.edit(|r| {
        first_figure_item(r).insert("table_ps".into(), json!("1226.297"));
    });
    run.fails(&["report.json", FIRST_ITEM, "table_ps"]);

    let run = Run::new();
    run.edit(|r| {
        first_figure_item(r).insert("name".into(), json!("sg13g2_dfrbp_1/slow/energy/CLK-Q/fall"));
    });
    run.fails(&["sg13g2_dfrbp_1/slow/energy/CLK-Q/fall", "neither a delay nor a slew"]);
}

#[test]
fn arcs_without_figures_fail() {
    eprintln!("timing errors: arcs items that carry no table_ps and ngspice_ps at all are an error");
    let run = Run::new();
    run.edit(|r| arcs_items(r).retain(|i| i.get("table_ps").is_none()));
    run.fails(&["report.json", "no arcs item carries table_ps and ngspice_ps"]);
}

#[test]
fn reference_without_corners_fails() {
    eprintln!("timing errors: a reference check that compared no corner is an error");
    let run = Run::new();
    run.edit(|r| r["checks"]["reference"]["items"] = json!([]));
    run.fails(&["report.json", "names no corner"]);
}

// Failures of the reference CSV files

#[test]
fn missing_reference_csv_fails() {
    eprintln!("timing errors: a reference item whose CSV is missing is an error naming the file and the item");
    let run = Run::new();
    fs::remove_file(run.csv("fast")).unwrap();
    run.fails(&["models/reference.fast.csv", "reference item fast/plain"]);
}

#[test]
fn reference_csv_with_a_wrong_header_fails() {
    eprintln!("timing errors: a reference CSV with another header is an error naming the file");
    let run = Run::new();
    let text = fs::read_to_string(run.csv("nominal")).unwrap();
    fs::write(run.csv("nominal"), text.replacen("own_ps,kit_ps", "kit_ps,own_ps", 1)).unwrap();
    run.fails(&["models/reference.nominal.csv", "the header is `cell,arc,timing_type,table,index,kit_ps,own_ps`"]);
}

#[test]
fn reference_csv_line_that_does_not_parse_fails() {
    eprintln!("timing errors: a garbled number or a short line is an error naming the file and line");
    let good = "sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_fall,0 0,159.516,172.332";
    for (line, says) in [
        ("sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_fall,0 0,159.5x6,172.332", "own_ps `159.5x6` is not a number"),
        ("sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_fall,0 0,159.516,", "kit_ps `` is not a number"),
        ("sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_fall,159.516,172.332", "6 fields, not 7"),
        ("sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_fall,0 0,NaN,172.332", "own_ps `NaN` is not a number"),
    ] {
        let run = Run::new();
        fs::write(run.csv("nominal"), format!("{REFERENCE_HEADER}\n{good}\n{line}\n")).unwrap();
        run.fails(&["models/reference.nominal.csv line 3", says]);
    }
}

#[test]
fn non_positive_kit_value_fails() {
    eprintln!("timing errors: a kit value of zero or below is an error naming the file and line");
    for kit in ["0", "-172.332"] {
        let run = Run::new();
        fs::write(run.csv("fast"), format!("{REFERENCE_HEADER}\nsg13g2_dfrbp_1,CLK-Q,rising_edge,cell_fall,0 0,159.516,{kit}\n")).unwrap();
        run.fails(&["models/reference.fast.csv line 2", "is not positive"]);
    }
}

#[test]
fn empty_reference_csv_fails() {
    eprintln!("timing errors: an empty reference CSV, or one with only its header, is an error naming the file");
    let run = Run::new();
    fs::write(run.csv("fast"), "").unwrap();
    run.fails(&["models/reference.fast.csv", "empty"]);
    fs::write(run.csv("fast"), format!("{REFERENCE_HEADER}\n")).unwrap();
    run.fails(&["models/reference.fast.csv", "no entries"]);
}

// The command

#[test]
fn command_fails_before_drawing_without_its_report_or_heading() {
    eprintln!("timing errors: the command fails, and draws nothing, where report.md or its heading is missing");
    let run = Run::new();
    let json = run.report_json().display().to_string();
    let build = run.folder.path().join("build").display().to_string();
    fs::create_dir_all(run.folder.path().join("build/report")).unwrap();

    let output = occornernoise(&run, &["timing-errors", &json, "--build", &build]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("timing errors:   refused: {}", stderr.trim());
    assert!(!output.status.success());
    assert!(stderr.contains("build/report/report.md"), "{stderr}");

    let report = run.report_md("# OcCornerNoise report\n\n## Timing\n\ntext\n");
    let output = occornernoise(&run, &["timing-errors", &json, "--build", &build]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("timing errors:   refused: {}", stderr.trim());
    assert!(!output.status.success());
    assert!(stderr.contains(HEADING) && stderr.contains("report.md"), "{stderr}");
    assert_eq!(fs::read_to_string(report).unwrap(), "# OcCornerNoise report\n\n## Timing\n\ntext\n");
    assert!(!run.folder.path().join("build/report/timing_arcs.svg").exists());
}

#[test]
fn command_fails_on_a_broken_signoff_report() {
    eprintln!("timing errors: the command fails, naming the file, where report.json is missing, and refuses other options");
    let run = Run::new();
    run.report_md(&format!("# OcCornerNoise report\n\n{}", timing_errors::placeholder()));
    fs::remove_file(run.report_json()).unwrap();
    let json = run.report_json().display().to_string();
    let build = run.folder.path().join("build").display().to_string();
    let output = occornernoise(&run, &["timing-errors", &json, "--build", &build]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("signoff/occn/report.json"), "{stderr}");

    let output = occornernoise(&run, &["timing-errors", &json, "--corner", "nominal"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("does not use --corner"), "{stderr}");
}

// Needs the plot module's histogram_svg
#[test]
fn command_draws_both_histograms_and_fills_in_the_section() {
    eprintln!("timing errors: the command draws both histograms and replaces the placeholder between two sections");
    let run = Run::new();
    let report =
        run.report_md(&format!("# OcCornerNoise report\n\n## Timing\n\ntext\n\n{}\n## Left out\n\nrest\n", timing_errors::placeholder()));
    let json = run.report_json().display().to_string();
    let build = run.folder.path().join("build").display().to_string();
    let output = occornernoise(&run, &["timing-errors", &json, "--build", &build]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(stdout.lines().filter(|l| l.starts_with("timing errors: ")).count(), 12, "{stdout}");

    let text = fs::read_to_string(report).unwrap();
    assert!(text.starts_with("# OcCornerNoise report\n\n## Timing\n\ntext\n\n## Timing errors from signoff\n\nThese figures"), "{text}");
    assert!(text.ends_with("(timing_kit.svg)\n\n## Left out\n\nrest\n"), "{text}");
    assert!(!text.contains("is filled in when you run"));
    for name in ["timing_arcs.svg", "timing_kit.svg"] {
        let svg = fs::read_to_string(run.folder.path().join("build/report").join(name)).unwrap();
        assert!(svg.contains("<svg"), "{name} is not an SVG");
    }
}
