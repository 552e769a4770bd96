// Written libraries read back with liberty-db
use std::path::PathBuf;

use liberty_db::{DefaultCtx, Library, PinId};

const CORNERS: [(&str, f64, f64); 5] =
    [("slow", 1.08, 110.0), ("typical", 1.08, 110.0), ("fast", 1.32, -40.0), ("burnin", 1.80, 110.0), ("nominal", 1.20, 25.0)];

fn built(corner: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(format!("build/lib/occn_{corner}.lib"))
}

#[test]
fn every_corner_library_reads_back() {
    for (corner, vdd, temperature) in CORNERS {
        eprintln!("liberty: reading back occn_{corner}.lib");
        let path = built(corner);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (run `cargo run --release` first)", path.display()));
        let library = Library::<DefaultCtx>::parse_lib(&text, None).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        assert_eq!(library.nom_voltage, Some(vdd), "{corner} nom_voltage");
        assert_eq!(library.nom_temperature, Some(temperature), "{corner} nom_temperature");
        assert_eq!(library.voltage_map.len(), 2, "{corner} voltage_map");

        let cell = library.cell.get("sg13g2_dfrbp_1").expect("cell sg13g2_dfrbp_1");
        // LEF SIZE 13.92 BY 3.78 gives 52.6176 um2
        assert!((cell.area.unwrap() - 13.92 * 3.78).abs() < 1e-9, "{corner} area {:?}", cell.area);
        assert_eq!(cell.pg_pin.len(), 2);
        assert_eq!(cell.ff.len(), 1);

        for input in ["CLK", "D", "RESET_B"] {
            let pin = cell.pin.get(&PinId::from(input)).unwrap_or_else(|| panic!("{corner}: no pin {input}"));
            let c = pin.capacitance.expect("capacitance");
            assert!(c > 0.0005 && c < 0.02, "{corner} {input} capacitance {c} pF");
            assert_eq!(pin.related_power_pin, "VDD");
        }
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
                }
            }
        }
    }
}

#[test]
fn truncated_library_fails_to_read() {
    eprintln!("liberty: a library cut in the middle of a table is refused");
    let path = built("nominal");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let cut = &text[..text.find("values (").expect("a table") + 20];
    assert!(Library::<DefaultCtx>::parse_lib(cut, None).is_err());
}
