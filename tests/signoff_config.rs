// Sign-off configuration and pending list
use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Rows of signoff/pending as (key, reason)
fn pending_rows(text: &str) -> Vec<(String, String)> {
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .map(|l| {
            let (key, reason) = l.split_once(char::is_whitespace).unwrap_or((l, ""));
            (key.to_string(), reason.trim().to_string())
        })
        .collect()
}

/// True for a row that would hold back an accuracy gate, which must fail instead
fn is_accuracy_row(key: &str, reason: &str) -> bool {
    let key = key.to_lowercase();
    let parts: Vec<&str> = key.split(':').collect();
    let signoff_accuracy = parts.len() >= 2 && matches!(parts[1], "arcs" | "reference");
    let words = format!("{key} {}", reason.to_lowercase());
    let timed_path = key.replace(['-', '_', ' '], "").contains("timedpath");
    signoff_accuracy || key.contains("accuracy") || key.contains("unseen") || timed_path || words.contains("kit median")
}

#[test]
fn signoff_lists_every_embedded_cell() {
    eprintln!("signoff: [library] cells equals the embedded cell descriptions");
    let text = fs::read_to_string(root().join("signoff/occn.toml")).unwrap();
    let config: toml::Table = text.parse().unwrap();
    let listed: BTreeSet<String> = config["library"]["cells"].as_array().unwrap().iter().map(|c| c.as_str().unwrap().to_string()).collect();
    let embedded: BTreeSet<String> = occornernoise::cell::EMBEDDED.iter().map(|(n, _)| n.to_string()).collect();
    assert_eq!(listed, embedded);
}

#[test]
fn pending_rows_have_reasons_and_no_accuracy_gate() {
    eprintln!("signoff: every pending row has a reason, and none is an accuracy gate");
    let text = fs::read_to_string(root().join("signoff/pending")).unwrap();
    let rows = pending_rows(&text);
    assert!(!rows.is_empty());
    let mut keys = BTreeSet::new();
    for (key, reason) in &rows {
        assert!(!reason.is_empty(), "row {key} has no reason");
        assert!(!is_accuracy_row(key, reason), "accuracy gate on the pending list: {key} {reason}");
        assert!(keys.insert(key.clone()), "row {key} is listed twice");
    }
}

#[test]
fn accuracy_rows_are_recognised() {
    eprintln!("signoff: the accuracy-row rule catches arcs, reference and kit-median rows, and passes part rows");
    assert!(is_accuracy_row("occn:arcs:sg13g2_dfrbp_1", "5 % over"));
    assert!(is_accuracy_row("occn:reference", "median 30 %"));
    assert!(is_accuracy_row("part/x", "the kit median is 30 %"));
    assert!(is_accuracy_row("part/timed-paths", "not built yet"));
    assert!(is_accuracy_row("occn:timed_path_error", "12 % over"));
    assert!(!is_accuracy_row("part/thresholds", "not built yet"));
    assert!(!is_accuracy_row("occn:liberty:sg13g2_dfrbp_1/slow/present", "left out"));
}

#[test]
fn every_left_out_arc_stands_on_the_pending_list() {
    eprintln!("signoff: arcs left out of the written libraries are listed, and listed arcs are still left out");
    let misses = fs::read_to_string(root().join("build/sample/report/misses.txt"))
        .expect("build/sample/report/misses.txt (run `cargo run --release` first)");
    let pending = fs::read_to_string(root().join("signoff/pending")).unwrap();
    let rows: BTreeSet<String> = pending_rows(&pending).into_iter().map(|(k, _)| k).collect();
    let left_out: BTreeSet<String> =
        misses.lines().filter(|l| !l.trim().is_empty()).map(|l| l.split_whitespace().next().unwrap().to_string()).collect();
    for key in &left_out {
        assert!(rows.contains(key), "{key} is left out of the library but not on signoff/pending");
    }
    let cells: Vec<&str> = occornernoise::cell::EMBEDDED.iter().map(|(n, _)| *n).collect();
    for key in rows.iter().filter(|k| cells.iter().any(|c| k.starts_with(&format!("{c}/")))) {
        assert!(left_out.contains(key), "{key} stands on signoff/pending but nothing is left out under it");
    }
}
