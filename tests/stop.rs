// Stopping the tool mid-run
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::Path;
use std::process::{Command, Stdio};
use std::thread::sleep;
use std::time::Duration;

const POLLS: usize = 300;
const POLL_PAUSE: Duration = Duration::from_millis(100);

fn started_pids(folder: &Path) -> Vec<u32> {
    let mut pids: Vec<u32> =
        fs::read_dir(folder).unwrap().filter_map(|entry| entry.unwrap().file_name().to_str().and_then(|name| name.parse().ok())).collect();
    pids.sort();
    pids
}

// A killed child that nobody reaps stays a zombie, which kill -0 still finds, so a zombie
// counts as gone.
fn alive(pid: u32) -> bool {
    let signalled = Command::new("kill").args(["-0", &pid.to_string()]).stderr(Stdio::null()).status().unwrap().success();
    let zombie = fs::read_to_string(format!("/proc/{pid}/stat"))
        .map(|stat| stat.rsplit_once(')').is_some_and(|(_, rest)| rest.trim_start().starts_with('Z')))
        .unwrap_or(false);
    signalled && !zombie
}

#[test]
fn ngspice_dies_with_the_tool() {
    eprintln!("stop: ngspice children end when the tool is stopped with SIGTERM mid-deck");
    let dir = tempfile::tempdir().unwrap();
    let pids = dir.path().join("pids");
    fs::create_dir_all(&pids).unwrap();

    // Make a simulator that records its pid, then sleeps in place of simulating
    let fake = dir.path().join("ngspice");
    let script = format!(
        "#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n\
         echo $$ > {pids}/.$$\nmv {pids}/.$$ {pids}/$$\nexec sleep 600\n",
        pids = pids.display()
    );
    fs::write(&fake, script).unwrap();
    fs::set_permissions(&fake, fs::Permissions::from_mode(0o755)).unwrap();

    // Start the tool on the nominal corner
    let log = fs::File::create(dir.path().join("tool.log")).unwrap();
    let mut tool = Command::new(env!("CARGO_BIN_EXE_occornernoise"))
        .args(["--corner", "nominal", "--build"])
        .arg(dir.path().join("build"))
        .arg("--ngspice")
        .arg(&fake)
        .stdin(Stdio::null())
        .stdout(log.try_clone().unwrap())
        .stderr(log)
        .spawn()
        .unwrap();

    // Wait for the first simulator to start
    let mut started = Vec::new();
    for _ in 0..POLLS {
        started = started_pids(&pids);
        if !started.is_empty() || tool.try_wait().unwrap().is_some() {
            break;
        }
        sleep(POLL_PAUSE);
    }
    if started.is_empty() {
        let _ = tool.kill();
        let _ = tool.wait();
        let text = fs::read_to_string(dir.path().join("tool.log")).unwrap_or_default();
        panic!("no simulator started after {POLLS} polls; the tool printed:\n{text}");
    }
    eprintln!("stop: simulators {started:?} running, stopping tool {}", tool.id());

    // Stop the tool and wait for it
    let status = Command::new("kill").args(["-TERM", &tool.id().to_string()]).status().unwrap();
    assert!(status.success());
    let ended = tool.wait().unwrap();
    eprintln!("stop: tool ended with {ended}");

    // Every simulator must be gone within the polls
    let started = started_pids(&pids);
    let mut left = started.clone();
    for _ in 0..POLLS {
        left.retain(|pid| alive(*pid));
        if left.is_empty() {
            break;
        }
        sleep(POLL_PAUSE);
    }
    for pid in &left {
        let _ = Command::new("kill").args(["-KILL", &pid.to_string()]).status();
    }
    eprintln!("stop: of simulators {started:?}, still running after the tool ended: {left:?}");
    assert!(left.is_empty(), "simulators {left:?} outlived the tool");
}
