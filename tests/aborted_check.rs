// A recorded check deck that ngspice aborts, held as a listed miss
use std::fs;
use std::path::Path;
use std::process::{Command, Stdio};

mod common;

use common::Setup;

const ROW: &str = "repair/check-deck-abort";

#[test]
fn recorded_fast_check_deck_runs_or_stands_on_the_pending_list() {
    eprintln!("aborted check: the fast-corner brackets deck of a narrowed sample, run as recorded");
    let setup = Setup::open();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    let text = fs::read_to_string(root.join("tests/cases/aborted_check/deck.sp")).unwrap().replace("PDK_ROOT/", &format!("{pdk_root}/"));
    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join("deck.sp"), text).unwrap();
    fs::copy(&setup.kit.paths.spiceinit, folder.path().join(".spiceinit")).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "-o", "output.txt", "deck.sp"])
        .current_dir(folder.path())
        .env("PDK_ROOT", &pdk_root)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .expect("ngspice must be on PATH");
    let log = fs::read_to_string(folder.path().join("output.txt")).unwrap_or_default();
    let aborted = !output.status.success() || log.contains("Timestep too small");

    // The abort is a listed miss while its row stands; a clean run needs the row gone
    let pending = fs::read_to_string(root.join("signoff/pending")).unwrap();
    let listed = pending.lines().any(|l| l.split_whitespace().next() == Some(ROW));
    if aborted {
        let cause = log.lines().find(|l| l.contains("Timestep too small")).unwrap_or("ngspice failed");
        eprintln!("aborted check: listed miss ({ROW}): {cause}");
        assert!(listed, "the recorded deck aborts and {ROW} is not on signoff/pending: {cause}");
    } else {
        assert!(!listed, "the recorded deck now runs, so {ROW} must leave signoff/pending");
    }
}
