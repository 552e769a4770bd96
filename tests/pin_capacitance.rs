// Pin capacitance against a second simulation
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use liberty_db::{DefaultCtx, Library, PinId};
use occornernoise::kit::Kit;

/// Charge D from 0 V with a constant current and time the swing: C = I t / V. The cell is held
/// as in the timing sequence when D moves (CLK low, RESET_B high).
const DECK: &str = "* D pin capacitance by constant-current charging
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
vdd vdd 0 1.2
vclk clk 0 0
vrst reset_b 0 1.2
rleak d 0 1e9
iin 0 d pwl(0 0 1n 0 1.001n 1u)
x0 q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
.tran 2p 8n
.meas tran t_low when v(d)=0.012 rise=1
.meas tran t_high when v(d)=1.188 rise=1
.end
";

#[test]
fn d_capacitance_matches_constant_current_charging() {
    eprintln!("capacitance: D rise capacitance at nominal against constant-current charging");
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"));
    let kit = Kit::open(&root, "ihp-sg13g2").unwrap();
    let (subckt, _, _) = kit.cell("sg13g2_dfrbp_1").unwrap();

    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join("deck.sp"), DECK).unwrap();
    fs::write(folder.path().join("cell.sp"), &subckt.text).unwrap();
    fs::copy(&kit.paths.spiceinit, folder.path().join(".spiceinit")).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder.path())
        .env("PDK_ROOT", &root)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice must be installed");
    let text = String::from_utf8_lossy(&output.stdout);
    let find = |name: &str| -> f64 {
        let line = text.lines().find(|l| l.starts_with(name)).unwrap_or_else(|| panic!("no {name} in:\n{text}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
    };
    let seconds = find("t_high") - find("t_low");
    let second = 1e-6 * seconds / (0.98 * 1.2) * 1e12;

    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lib/occn_nominal.lib");
    let library_text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (run `cargo run --release` first)", path.display()));
    let library = Library::<DefaultCtx>::parse_lib(&library_text, None).unwrap();
    let cell = library.cell.get("sg13g2_dfrbp_1").unwrap();
    let written = cell.pin.get(&PinId::from("D")).unwrap().rise_capacitance.expect("rise_capacitance");
    eprintln!("capacitance: written {written:.5} pF, constant-current {second:.5} pF");
    assert!((written / second - 1.0).abs() < 0.15, "written {written} pF against {second} pF");
}
