// Report of the main run
use std::collections::BTreeMap;
use std::path::PathBuf;

use occornernoise::cell::Description;

fn built(path: &str) -> PathBuf {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn report() -> String {
    let path = built("build/sample/report/report.md");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (run `cargo run --release` first)", path.display()))
}

/// Lines of one section, from its heading to the next
fn section<'a>(text: &'a str, heading: &str) -> &'a str {
    let start = text.find(&format!("\n{heading}\n")).unwrap_or_else(|| panic!("the report has no section {heading}"));
    let rest = &text[start + 1..];
    let end = rest[heading.len()..].find("\n## ").map_or(rest.len(), |i| i + heading.len() + 1);
    &rest[..end]
}

fn cells(line: &str) -> Vec<String> {
    line.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect()
}

#[test]
fn every_pin_has_its_worst_corners() {
    let text = report();
    let worst = section(&text, "## Worst corners");
    for (name, _) in occornernoise::cell::EMBEDDED {
        let description = Description::embedded(name).unwrap();
        for pin in &description.inputs {
            eprintln!("report: worst corners of {name} {pin}");
            let rows: Vec<Vec<String>> =
                worst.lines().filter(|l| l.starts_with('|')).map(cells).filter(|c| &c[0] == name && &c[1] == pin).collect();
            let margins = rows.iter().filter(|c| c.len() == 5).count();
            assert_eq!(margins, 1, "{name} {pin}: {margins} margin rows");
            for level in description.cases(pin).unwrap().iter().map(|c| c.held()).collect::<std::collections::BTreeSet<_>>() {
                let direction = if level { "down" } else { "up" };
                let ranges = rows.iter().filter(|c| c.len() == 8 && c[2].starts_with(direction)).count();
                assert!(ranges >= 1, "{name} {pin}: no immunity range for the glitch {direction}");
            }
        }
    }
}

#[test]
fn high_side_worst_corner_has_the_smallest_margin_of_the_table() {
    let text = report();

    // Supplies of the corners table
    let supplies: BTreeMap<String, f64> = section(&text, "## Corners")
        .lines()
        .filter(|l| l.starts_with('|') && !l.starts_with("| Corner") && !l.starts_with("|---"))
        .map(cells)
        .map(|c| (c[0].clone(), c[2].parse::<f64>().unwrap()))
        .collect();
    assert_eq!(supplies.len(), 5, "{supplies:?}");

    // The D pin's high-side margin at each corner, from the thresholds table
    let thresholds = section(&text, "## Unity-slope thresholds");
    let mut margins: Vec<(String, f64)> = Vec::new();
    for c in thresholds.lines().filter(|l| l.starts_with("| sg13g2_dfrbp_1 | D |")).map(cells) {
        if c.len() != 9 || c[8] != "yes" {
            continue;
        }
        let corner = c[2].split(',').next().unwrap().to_string();
        let vih = c[4].parse::<f64>().unwrap() / 1e3;
        margins.push((corner.clone(), supplies[&corner] - vih));
    }
    assert_eq!(margins.len(), 5, "{margins:?}");
    let smallest = margins.iter().min_by(|a, b| a.1.total_cmp(&b.1)).unwrap();
    let highest_vih = thresholds
        .lines()
        .filter(|l| l.starts_with("| sg13g2_dfrbp_1 | D |"))
        .map(cells)
        .max_by(|a, b| a[4].parse::<f64>().unwrap().total_cmp(&b[4].parse::<f64>().unwrap()))
        .unwrap();
    eprintln!(
        "report: D high-side margins {margins:?}; the smallest is {} at {:.3} V, the highest VIH is at {}",
        smallest.0, smallest.1, highest_vih[2]
    );

    // The worst-corner row must name that corner and that margin
    let worst = section(&text, "## Worst corners");
    let row = worst.lines().map(cells).find(|c| c.len() == 5 && c[0] == "sg13g2_dfrbp_1" && c[1] == "D").unwrap();
    assert!(row[3].starts_with(&format!("{}", smallest.0)), "{row:?}");
    assert!(row[3].contains(&format!("{:.3} V", smallest.1)), "{row:?} against {smallest:?}");
}

#[test]
fn every_plot_is_written() {
    let text = report();
    let plots = section(&text, "## Plots");
    let files: Vec<String> = plots.lines().filter(|l| l.starts_with("| [")).map(|l| l[3..l.find(']').unwrap()].to_string()).collect();
    eprintln!("report: {} plots listed", files.len());

    // One immunity plot for each held state of each pin, and the threshold and error plots
    let mut expected = vec!["errors_immunity.svg".to_string(), "errors_thresholds.svg".to_string()];
    for (name, _) in occornernoise::cell::EMBEDDED {
        expected.push(format!("thresholds_{name}.svg"));
        let description = Description::embedded(name).unwrap();
        for pin in &description.inputs {
            for case in description.cases(pin).unwrap() {
                let direction = if case.held() { "down" } else { "up" };
                expected.push(format!("immunity_{name}_{pin}_{}_{direction}.svg", case.state));
            }
        }
    }
    let listed: std::collections::BTreeSet<&String> = files.iter().collect();
    for file in &expected {
        assert!(listed.contains(file), "{file} is not listed among {files:?}");
    }
    for file in &files {
        let path = built(&format!("build/sample/report/{file}"));
        let svg = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        assert!(svg.starts_with("<svg") && svg.trim_end().ends_with("</svg>"), "{file} is not a whole SVG");
        assert!(svg.contains("run commit"), "{file} does not name its run");
    }
}
