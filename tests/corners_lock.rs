// Corner table against the locked sign-off limits
use std::path::Path;

use occornernoise::corner;
use occornernoise::kit::Kit;

#[test]
fn derived_corners_equal_the_locked_limits() {
    eprintln!("corners: derived from the kit and corners.toml, compared with signoff/occn.limits.toml");
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set");
    let kit = Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
    let corners = corner::load(&kit, corner::EMBEDDED, "corners.toml").unwrap();

    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/occn.limits.toml")).unwrap();
    let locked: toml::Table = text.parse().unwrap();
    let rows = locked["corner"].as_array().unwrap();
    assert_eq!(rows.len(), corners.len(), "corner count");
    for (row, derived) in rows.iter().zip(&corners) {
        let name = row["name"].as_str().unwrap();
        eprintln!("corners: {name}");
        assert_eq!(name, derived.name);
        assert_eq!(row["process"].as_str().unwrap(), derived.process(), "{name} process");
        let vdd = row["vdd"].as_float().unwrap();
        assert!((vdd - derived.vdd).abs() < 1e-9, "{name}: locked {vdd} V, derived {} V", derived.vdd);
        let temp = row["temp"].as_integer().map(|t| t as f64).or_else(|| row["temp"].as_float()).unwrap();
        assert_eq!(temp, derived.temperature, "{name} temperature");
        assert_eq!(
            row.get("unlike_kit").is_some(),
            !matches!(name, "fast" | "nominal"),
            "{name}: unlike_kit stands only where the kit ships no tables at that PVT"
        );
    }
}

#[test]
fn unknown_kit_name_fails() {
    eprintln!("corners: the kit name nokit is refused");
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set");
    let err = Kit::open(Path::new(&root), "nokit").err().expect("nokit accepted");
    assert!(err.0.contains("nokit"), "{err}");
}
