// Corner table
use serde::Deserialize;

use crate::error::{Error, Result};
use crate::fail;
use crate::kit::{CardLimits, Kit};

pub const EMBEDDED: &str = include_str!("../corners.toml");

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerEntry {
    pub name: String,
    pub section: String,
    pub supply_ratio: f64,
    pub temperature: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    corner: Vec<CornerEntry>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub supply_ratio: f64,
    pub vdd: f64,
    pub temperature: f64,
    /// Supply above the model card's maximum drain-source voltage
    pub extrapolated: bool,
}

impl Corner {
    /// Process letters as signoff names them (tt, ss, ff)
    pub fn process(&self) -> &str {
        self.section.trim_start_matches("mos_")
    }

    pub fn over_card_volts(&self, card: &CardLimits) -> f64 {
        self.vdd - card.max_vds
    }
}

/// Round a supply to the millivolt so that 0.9 x 1.2 prints as 1.08.
pub fn round_millivolt(volts: f64) -> f64 {
    (volts * 1000.0).round() / 1000.0
}

pub fn parse_corners(text: &str, source: &str) -> Result<Vec<CornerEntry>> {
    let file: CornerFile = toml::from_str(text).map_err(|e| Error(format!("{source}: {e}")))?;
    if file.corner.is_empty() {
        fail!("{source}: no [[corner]] entries");
    }
    let mut seen = std::collections::BTreeSet::new();
    for entry in &file.corner {
        if !seen.insert(entry.name.clone()) {
            fail!("{source}: corner {} is listed twice", entry.name);
        }
        if !(entry.supply_ratio > 0.0 && entry.supply_ratio < 3.0) {
            fail!("{source}: corner {} has supply_ratio {} outside (0, 3)", entry.name, entry.supply_ratio);
        }
        if !(-55.0..=175.0).contains(&entry.temperature) {
            fail!("{source}: corner {} has temperature {} outside -55..175 C", entry.name, entry.temperature);
        }
    }
    Ok(file.corner)
}

/// Derive the corners from the kit's nominal supply, its process sections and the card's limits.
pub fn derive(entries: &[CornerEntry], nominal_supply: f64, sections: &[String], card: &CardLimits, source: &str) -> Result<Vec<Corner>> {
    let mut corners = Vec::new();
    for entry in entries {
        if !sections.iter().any(|s| s == &entry.section) {
            fail!(
                "{source}: corner {} names process section {} that cornerMOSlv.lib does not have (it has {})",
                entry.name,
                entry.section,
                sections.join(", ")
            );
        }
        let vdd = round_millivolt(entry.supply_ratio * nominal_supply);
        corners.push(Corner {
            name: entry.name.clone(),
            section: entry.section.clone(),
            supply_ratio: entry.supply_ratio,
            vdd,
            temperature: entry.temperature,
            extrapolated: vdd > card.max_vds + 1e-9,
        });
    }
    Ok(corners)
}

pub fn load(kit: &Kit, text: &str, source: &str) -> Result<Vec<Corner>> {
    let entries = parse_corners(text, source)?;
    derive(&entries, kit.header.nom_voltage, &kit.sections, &kit.card, source)
}

pub fn select<'a>(corners: &'a [Corner], names: &[String]) -> Result<Vec<&'a Corner>> {
    if names.is_empty() {
        return Ok(corners.iter().collect());
    }
    names.iter().map(|n| corners.iter().find(|c| &c.name == n).ok_or_else(|| Error(format!("unknown corner {n}")))).collect()
}

/// The nominal corner (mos_tt, 1.2 V, 25 C) that unit tests build decks at
#[cfg(test)]
pub(crate) fn nominal_for_tests() -> Corner {
    Corner { name: "nominal".into(), section: "mos_tt".into(), supply_ratio: 1.0, vdd: 1.2, temperature: 25.0, extrapolated: false }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn card() -> CardLimits {
        CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 }
    }

    fn sections() -> Vec<String> {
        ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"].iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn supplies_match_hand_calculation() {
        eprintln!("corner: supplies of the embedded table at a 1.2 V nominal");
        let entries = parse_corners(EMBEDDED, "corners.toml").unwrap();
        let corners = derive(&entries, 1.2, &sections(), &card(), "corners.toml").unwrap();
        let by_name = |n: &str| corners.iter().find(|c| c.name == n).unwrap().clone();

        // 0.9 x 1.2 = 1.08, 1.1 x 1.2 = 1.32, 1.5 x 1.2 = 1.80
        assert_eq!(by_name("slow").vdd, 1.08);
        assert_eq!(by_name("typical").vdd, 1.08);
        assert_eq!(by_name("fast").vdd, 1.32);
        assert_eq!(by_name("burnin").vdd, 1.80);
        assert_eq!(by_name("nominal").vdd, 1.20);
        assert!(by_name("burnin").extrapolated);
        assert!((by_name("burnin").over_card_volts(&card()) - 0.30).abs() < 1e-9);
        for name in ["slow", "typical", "fast", "nominal"] {
            assert!(!by_name(name).extrapolated, "{name} flagged");
        }
    }

    #[test]
    fn extrapolation_flag_just_past_the_card() {
        eprintln!("corner: a supply 1 mV over the card's maximum is flagged, one at it is not");
        let text = "[[corner]]\nname = \"a\"\nsection = \"mos_tt\"\nsupply_ratio = 1.2508333333\ntemperature = 25\n\
                    [[corner]]\nname = \"b\"\nsection = \"mos_tt\"\nsupply_ratio = 1.25\ntemperature = 25\n";
        let entries = parse_corners(text, "t").unwrap();
        let corners = derive(&entries, 1.2, &sections(), &card(), "t").unwrap();
        assert_eq!(corners[0].vdd, 1.501);
        assert!(corners[0].extrapolated);
        assert_eq!(corners[1].vdd, 1.5);
        assert!(!corners[1].extrapolated);
    }

    #[test]
    fn missing_section_is_an_error() {
        eprintln!("corner: a section that cornerMOSlv.lib lacks fails");
        let text = "[[corner]]\nname = \"x\"\nsection = \"mos_xx\"\nsupply_ratio = 1.0\ntemperature = 25\n";
        let entries = parse_corners(text, "t").unwrap();
        let err = derive(&entries, 1.2, &sections(), &card(), "t").unwrap_err();
        assert!(err.0.contains("mos_xx"), "{err}");
    }

    fn entry(supply_ratio: &str, temperature: &str) -> String {
        format!("[[corner]]\nname = \"x\"\nsection = \"mos_tt\"\nsupply_ratio = {supply_ratio}\ntemperature = {temperature}\n")
    }

    #[test]
    fn supply_ratio_just_inside_and_outside_its_range() {
        eprintln!("corner: supply ratios just inside (0, 3) pass, at or past either end or NaN fail");
        for ratio in ["0.001", "2.999"] {
            assert!(parse_corners(&entry(ratio, "25"), "t").is_ok(), "refused {ratio}");
        }
        for ratio in ["0.0", "-0.001", "3.0", "3.001", "nan", "inf"] {
            let err = parse_corners(&entry(ratio, "25"), "t").unwrap_err();
            assert!(err.0.contains("supply_ratio"), "{ratio}: {err}");
        }
    }

    #[test]
    fn temperature_just_inside_and_outside_its_range() {
        eprintln!("corner: temperatures at -55 C and 175 C pass, 0.1 C past either end or NaN fail");
        for temperature in ["-55", "-54.9", "175", "174.9"] {
            assert!(parse_corners(&entry("1.0", temperature), "t").is_ok(), "refused {temperature}");
        }
        for temperature in ["-55.1", "175.1", "nan", "-inf"] {
            let err = parse_corners(&entry("1.0", temperature), "t").unwrap_err();
            assert!(err.0.contains("temperature"), "{temperature}: {err}");
        }
    }

    #[test]
    fn garbled_corner_files_fail() {
        eprintln!("corner: garbled or incomplete corner files fail");
        for text in [
            "",
            "[[corner]]\nname = \"x\"\nsection = \"mos_tt\"\ntemperature = 25\n",
            "[[corner]]\nname = \"x\"\nsection = \"mos_tt\"\nsupply_ratio = \"high\"\ntemperature = 25\n",
            "[[corner]]\nname = \"x\"\nsection = \"mos_tt\"\nsupply_ratio = 1.0\ntemperature = 25\nextra = 1\n",
            "[[corner]]\nname = \"x\"\nsection = \"mos_tt\"\nsupply_ratio = 1.0\ntemperature = 25\n[[corner]]\nname = \"x\"\nsection = \"mos_tt\"\nsupply_ratio = 1.0\ntemperature = 25\n",
        ] {
            assert!(parse_corners(text, "t").is_err(), "accepted: {text}");
        }
    }
}
