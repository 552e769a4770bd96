// Command line and run outputs
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// Longest a run of the binary may take; every run here ends at the command line or at its first deck
const LIMIT: Duration = Duration::from_secs(120);

struct Finished {
    success: bool,
    stdout: String,
    stderr: String,
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"))
}

fn occornernoise(arguments: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_occornernoise"));
    command.args(arguments).env("PDK_ROOT", pdk_root()).env("PDK", "ihp-sg13g2").env("OMP_NUM_THREADS", "1");
    command
}

/// Run the binary with its output in files, and kill it past the limit
fn finish(mut command: Command) -> Finished {
    let logs = tempfile::tempdir().unwrap();
    let (stdout, stderr) = (logs.path().join("stdout"), logs.path().join("stderr"));
    let mut child =
        command.stdin(Stdio::null()).stdout(fs::File::create(&stdout).unwrap()).stderr(fs::File::create(&stderr).unwrap()).spawn().unwrap();
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if started.elapsed() > LIMIT {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("the run took over {} s:\n{}", LIMIT.as_secs(), fs::read_to_string(&stderr).unwrap());
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    Finished { success: status.success(), stdout: fs::read_to_string(&stdout).unwrap(), stderr: fs::read_to_string(&stderr).unwrap() }
}

fn refused(command: Command, says: &str) -> Finished {
    let finished = finish(command);
    let first = finished.stderr.lines().find(|l| l.contains("error")).unwrap_or("");
    eprintln!("cli:   refused: {first}");
    assert!(!finished.success, "accepted, where `{says}` was expected:\n{}{}", finished.stdout, finished.stderr);
    assert!(finished.stderr.contains(says), "error does not say `{says}`:\n{}", finished.stderr);
    finished
}

fn accepted(command: Command) -> Finished {
    let finished = finish(command);
    assert!(finished.success, "refused:\n{}", finished.stderr);
    assert!(!finished.stdout.is_empty(), "printed nothing");
    finished
}

/// A stand-in for ngspice that answers -v, records its PDK_ROOT and fails every deck at once
fn failing_ngspice(dir: &Path) -> PathBuf {
    let path = dir.join("ngspice");
    fs::write(
        &path,
        format!(
            "#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n\
             echo \"$PDK_ROOT\" > {}\nexit 1\n",
            dir.join("pdk_root_seen").display()
        ),
    )
    .unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    path
}

/// A characterisation of one cell at the nominal corner into a temporary build folder
fn characterise(dir: &Path, build: &Path, more: &[&str]) -> Command {
    let ngspice = failing_ngspice(dir);
    let mut arguments = vec!["--build", build.to_str().unwrap(), "--ngspice", ngspice.to_str().unwrap(), "--workers", "1"];
    arguments.extend(more);
    occornernoise(&arguments)
}

#[test]
fn repeated_corner_or_cell_is_refused() {
    let dir = tempfile::tempdir().unwrap();
    let build = dir.path().join("build");
    let deck = ["deck", "--slew", "0.3294", "--load", "0.039"];

    eprintln!("cli: deck with --corner nominal once prints its deck");
    accepted(occornernoise(&[&deck[..], &["--corner", "nominal"]].concat()));
    eprintln!("cli: deck with --corner nominal twice");
    refused(occornernoise(&[&deck[..], &["--corner", "nominal", "--corner", "nominal"]].concat()), "--corner nominal is given twice");
    eprintln!("cli: first-stage with --cell sg13g2_dfrbp_1 twice");
    refused(
        occornernoise(&["first-stage", "--cell", "sg13g2_dfrbp_1", "--cell", "sg13g2_dfrbp_1"]),
        "--cell sg13g2_dfrbp_1 is given twice",
    );
    eprintln!("cli: characterise with --corner nominal twice, and with --cell twice");
    refused(characterise(dir.path(), &build, &["--corner", "nominal", "--corner", "nominal"]), "--corner nominal is given twice");
    refused(
        characterise(dir.path(), &build, &["--corner", "nominal", "--cell", "sg13g2_dfrbp_1", "--cell", "sg13g2_dfrbp_1"]),
        "--cell sg13g2_dfrbp_1 is given twice",
    );
    assert!(!dir.path().join("pdk_root_seen").exists(), "a refused run reached ngspice");
}

#[test]
fn options_a_subcommand_does_not_use_are_refused() {
    let threshold_deck = ["threshold-deck", "--pin", "RESET_B", "--state", "clk1_q0"];
    let deck = ["deck", "--slew", "0.3294", "--load", "0.039"];
    let subcommands: [(&[&str], &[&str], &[&str]); 4] = [
        (&["corners"], &[], &["corner", "cell", "build", "workers", "ngspice"]),
        (&["first-stage"], &["--cell", "sg13g2_dfrbp_1"], &["corner", "build", "workers", "ngspice"]),
        (&deck, &["--cell", "sg13g2_dfrbp_1", "--corner", "nominal"], &["build", "workers", "ngspice"]),
        (&threshold_deck, &["--cell", "sg13g2_dfrbp_1", "--corner", "nominal"], &["build", "workers", "ngspice"]),
    ];
    for (subcommand, own, unused) in subcommands {
        eprintln!("cli: {} with the options it reads", subcommand.join(" "));
        accepted(occornernoise(&[subcommand, own, &["--kit", "ihp-sg13g2"]].concat()));
        for option in unused {
            let value = match *option {
                "corner" => "nocorner",
                "cell" => "sg13g2_dfrbp_1",
                "workers" => "1",
                _ => "build",
            };
            eprintln!("cli: {} with --{option} {value}", subcommand.join(" "));
            let flag = format!("--{option}");
            refused(occornernoise(&[subcommand, own, &[&flag, value]].concat()), &format!("does not use --{option}"));
        }
    }
}

#[test]
fn empty_unset_or_missing_kit_root_is_refused() {
    eprintln!("cli: an empty PDK_ROOT");
    let mut command = occornernoise(&["corners"]);
    command.env("PDK_ROOT", "");
    refused(command, "PDK_ROOT is empty");

    eprintln!("cli: an empty --pdk-root");
    refused(occornernoise(&["--pdk-root", "", "corners"]), "a value is required for '--pdk-root");

    eprintln!("cli: PDK_ROOT unset and no --pdk-root");
    let mut command = occornernoise(&["corners"]);
    command.env_remove("PDK_ROOT");
    refused(command, "PDK_ROOT is not set");

    eprintln!("cli: a relative --pdk-root that does not exist");
    let dir = tempfile::tempdir().unwrap();
    let mut command = occornernoise(&["--pdk-root", "no-kit-here", "corners"]);
    command.current_dir(dir.path());
    refused(command, "--pdk-root no-kit-here: no such folder");

    eprintln!("cli: a PDK_ROOT that is a regular file");
    let file = dir.path().join("file");
    fs::write(&file, "").unwrap();
    let mut command = occornernoise(&["corners"]);
    command.env("PDK_ROOT", &file);
    refused(command, "no such folder");

    eprintln!("cli: the kit name nokit");
    refused(occornernoise(&["--kit", "nokit", "corners"]), "nokit");
}

#[test]
fn relative_kit_root_reaches_ngspice_as_an_absolute_path() {
    let root = pdk_root();
    let (parent, name) = (root.parent().unwrap(), root.file_name().unwrap().to_str().unwrap());
    let dir = tempfile::tempdir().unwrap();
    let build = dir.path().join("build");

    eprintln!("cli: --pdk-root {name} from {}, with an ngspice that records its PDK_ROOT and fails", parent.display());
    let mut command = characterise(dir.path(), &build, &["--pdk-root", name, "--corner", "nominal"]);
    command.current_dir(parent);
    refused(command, "ngspice ended with");
    let seen = fs::read_to_string(dir.path().join("pdk_root_seen")).expect("ngspice was never given a deck");
    eprintln!("cli: ngspice saw PDK_ROOT={}", seen.trim());
    assert_eq!(Path::new(seen.trim()), root.as_path());
}

#[test]
fn unwritable_build_folder_is_named() {
    let dir = tempfile::tempdir().unwrap();
    let file = dir.path().join("file");
    fs::write(&file, "").unwrap();
    let build = file.join("build");

    eprintln!("cli: characterise into a build folder whose parent is a regular file");
    refused(characterise(dir.path(), &build, &["--corner", "nominal"]), &build.display().to_string());
    eprintln!("cli: verify thresholds from that build folder");
    refused(
        characterise(dir.path(), &build, &["--corner", "nominal", "verify", "thresholds"]),
        &format!("build folder {}", build.display()),
    );
    eprintln!("cli: an empty --build");
    refused(characterise(dir.path(), Path::new(""), &["--corner", "nominal"]), "a value is required for '--build");
    assert!(!dir.path().join("pdk_root_seen").exists(), "a refused run reached ngspice");
}

#[test]
fn failed_run_leaves_no_output_of_its_corners() {
    let dir = tempfile::tempdir().unwrap();
    let build = dir.path().join("build");
    let planted = [
        ("lib/occn_nominal.lib", true),
        ("lib/occn_nominal.tmp", true),
        ("noise/nominal.csv", true),
        ("report/report.md", true),
        ("report/misses.txt", true),
        ("lib/occn_slow.lib", false),
        ("noise/slow.csv", false),
    ];
    for (path, _) in planted {
        let path = build.join(path);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, "written by an earlier run\n").unwrap();
    }

    eprintln!("cli: characterise nominal over an earlier run's outputs, with an ngspice that fails every deck");
    let finished = refused(characterise(dir.path(), &build, &["--corner", "nominal"]), "ngspice ended with");
    for (path, removed) in planted {
        eprintln!("cli: {path} is {}", if removed { "removed" } else { "kept, as slow was not run" });
        assert_eq!(!build.join(path).exists(), removed, "{path}");
        if removed {
            assert!(
                finished.stderr.contains(&format!("removed {}", build.join(path).display())),
                "no word of {path}:\n{}",
                finished.stderr
            );
        }
    }
}

#[test]
fn run_without_git_is_refused() {
    let dir = tempfile::tempdir().unwrap();
    let build = dir.path().join("build");
    let empty = dir.path().join("empty");
    fs::create_dir(&empty).unwrap();

    eprintln!("cli: characterise with a PATH that holds no git");
    let mut command = characterise(dir.path(), &build, &["--corner", "nominal"]);
    command.env("PATH", &empty);
    refused(command, "cannot run git rev-parse");
    assert!(!dir.path().join("pdk_root_seen").exists(), "the run reached ngspice without a commit to name");
}

#[test]
fn verify_without_the_runs_report_is_refused() {
    let dir = tempfile::tempdir().unwrap();
    let build = dir.path().join("build");
    fs::create_dir_all(build.join("lib")).unwrap();

    eprintln!("cli: verify thresholds from a build folder that holds no report/misses.txt");
    refused(
        characterise(dir.path(), &build, &["--corner", "nominal", "verify", "thresholds"]),
        &build.join("report/misses.txt").display().to_string(),
    );
    assert!(!dir.path().join("pdk_root_seen").exists(), "a refused run reached ngspice");
}

#[test]
fn repeated_level_pin_is_refused() {
    let threshold_deck = ["threshold-deck", "--pin", "RESET_B", "--state", "clk1_q0", "--cell", "sg13g2_dfrbp_1", "--corner", "nominal"];

    eprintln!("cli: threshold-deck with --level D=1 once prints its deck");
    accepted(occornernoise(&[&threshold_deck[..], &["--level", "D=1"]].concat()));
    eprintln!("cli: threshold-deck with --level D=1 and --level D=0");
    refused(occornernoise(&[&threshold_deck[..], &["--level", "D=1", "--level", "D=0"]].concat()), "--level D is given twice");
}

#[test]
fn refused_run_keeps_the_earlier_outputs() {
    let dir = tempfile::tempdir().unwrap();
    let build = dir.path().join("build");
    let earlier = ["lib/occn_nominal.lib", "noise/nominal.csv", "report/report.md"];
    for path in earlier {
        let path = build.join(path);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, "written by an earlier run\n").unwrap();
    }
    let keeps_them = |finished: &Finished| {
        for path in earlier {
            assert!(build.join(path).exists(), "{path} was removed:\n{}", finished.stderr);
        }
        assert!(!finished.stderr.contains("removed"), "a refused run removed files:\n{}", finished.stderr);
    };

    let ngspice = failing_ngspice(dir.path());
    let run = |ngspice: &str, workers: &str| {
        occornernoise(&["--build", build.to_str().unwrap(), "--ngspice", ngspice, "--workers", workers, "--corner", "nominal"])
    };

    eprintln!("cli: characterise nominal with --workers 3 over an earlier run's outputs");
    keeps_them(&refused(run(ngspice.to_str().unwrap(), "3"), "workers must be 1 to 2, not 3"));
    eprintln!("cli: characterise nominal with --ngspice /nonexistent over the same outputs");
    keeps_them(&refused(run("/nonexistent", "1"), "/nonexistent: no such file"));
    assert!(!dir.path().join("pdk_root_seen").exists(), "a refused run reached ngspice");
}

#[test]
fn loop_deck_needs_one_load_for_each_slew() {
    let points = ["deck", "--corner", "nominal", "--slew", "0.3294", "--load", "0.039", "--slew", "0.0186"];
    eprintln!("cli: deck with two slews and one load");
    refused(occornernoise(&[&points[..], &["--loop"]].concat()), "2 --slew values and 1 --load values");
    eprintln!("cli: deck with two points and no --loop");
    refused(occornernoise(&[&points[..], &["--load", "0.001"]].concat()), "only a loop deck (--loop) holds more than one");

    eprintln!("cli: deck --loop prints one loop deck for each edge group, with a run for each point in order");
    let printed = accepted(occornernoise(&[&points[..], &["--load", "0.001", "--loop"]].concat()));
    let text = printed.stdout;
    assert_eq!(text.matches(".control").count(), 2, "{text}");
    assert_eq!(text.matches("\necho occn-end\nquit\n.endc\n").count(), 2, "{text}");
    assert!(!text.contains(".tran "), "a loop deck keeps a .tran line:\n{text}");
    let first = text.find("echo occn-point s0.3294_c0.039").expect("first point");
    let second = text.find("echo occn-point s0.0186_c0.001").expect("second point");
    assert!(first < second, "{text}");
}

#[test]
fn failed_full_run_clears_the_sample_and_the_full_library() {
    let dir = tempfile::tempdir().unwrap();
    let build = dir.path().join("build");
    let planted = ["lib/occn_slow.lib", "noise/slow.csv", "sample/lib/occn_slow.lib", "sample/report/report.md"];
    for path in planted {
        let path = build.join(path);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, "written by an earlier run\n").unwrap();
    }

    eprintln!("cli: the full run, whose sample stage fails, over an earlier run's sample and full library");
    let finished = refused(characterise(dir.path(), &build, &[]), "ngspice ended with");
    assert!(finished.stderr.contains("the CI sample first"), "{}", finished.stderr);
    for path in planted {
        eprintln!("cli: {path} is removed");
        assert!(!build.join(path).exists(), "{path} is left");
    }
}
