// Written libraries read back with liberty-db
use std::path::PathBuf;

use liberty_db::{DefaultCtx, Library, PinId};

const CORNERS: [&str; 5] = ["slow", "typical", "fast", "burnin", "nominal"];

fn built(corner: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(format!("build/sample/lib/occn_{corner}.lib"))
}

#[test]
fn every_corner_library_reads_back() {
    for corner in CORNERS {
        eprintln!("liberty: reading back occn_{corner}.lib");
        let path = built(corner);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (run `cargo run --release` first)", path.display()));
        let library = Library::<DefaultCtx>::parse_lib(&text, None).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let cell = library.cell.get("sg13g2_dfrbp_1").expect("cell sg13g2_dfrbp_1");
        assert_eq!(cell.ff.len(), 1);

        eprintln!("liberty: {corner} timing groups, tables and index sizes");
        let mut slews = Vec::new();
        let mut loads = Vec::new();
        for (output, arcs) in [("Q", 3), ("Q_N", 3)] {
            let pin = cell.pin.get(&PinId::from(output)).unwrap_or_else(|| panic!("{corner}: no pin {output}"));
            assert_eq!(pin.timing.len(), arcs, "{corner} {output} timing groups");
            for timing in pin.timing.iter() {
                let tables = [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition];
                let present: Vec<_> = tables.iter().filter_map(|t| t.as_ref()).collect();
                assert!(present.len() == 2 || present.len() == 4, "{corner} {output}: {} tables", present.len());
                for table in present {
                    assert!(table.index_1.len() >= 7 && table.index_2.len() >= 7);
                    assert!(table.index_1.len() <= 12 && table.index_2.len() <= 12);
                    slews.extend(table.index_1.iter().copied());
                    loads.extend(table.index_2.iter().copied());
                }
            }
        }

        // Limits are the largest index of the written tables
        let max_slew = slews.iter().copied().fold(f64::NAN, f64::max);
        let max_load = loads.iter().copied().fold(f64::NAN, f64::max);
        eprintln!("liberty: {corner} max_capacitance {max_load} pF and max_transition {max_slew} ns");
        for output in ["Q", "Q_N"] {
            let pin = cell.pin.get(&PinId::from(output)).unwrap();
            assert_eq!(pin.max_capacitance, Some(max_load), "{corner} {output} max_capacitance");
        }
        for input in ["CLK", "D", "RESET_B"] {
            let pin = cell.pin.get(&PinId::from(input)).unwrap_or_else(|| panic!("{corner}: no pin {input}"));
            let c = pin.capacitance.expect("capacitance");
            assert!(c > 0.0005 && c < 0.02, "{corner} {input} capacitance {c} pF");
            assert_eq!(pin.max_transition, Some(max_slew), "{corner} {input} max_transition");
        }
    }
}
