// Liberty writer
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use crate::cell::{ArcSpec, Description};
use crate::corner::Corner;
use crate::immunity::{WIDTHS_NS, liberty_group};
use crate::kit::LibertyHeader;
use crate::timing::{TableKey, Tables};

/// One characterised cell ready for writing
pub struct CellModel<'a> {
    pub description: &'a Description,
    pub area: f64,
    pub tables: &'a Tables,
    /// VIL and VIH of each input pin to write; a pin left out has no entry
    pub input_voltage: BTreeMap<String, (f64, f64)>,
    /// Immunity envelopes of input pins to write into the observed output's timing groups
    pub immunity: Vec<PinImmunity>,
}

/// Immunity of one input pin held at one level, the envelope over its held states
#[derive(Debug, Clone, PartialEq)]
pub struct PinImmunity {
    pub pin: String,
    pub held_high: bool,
    /// Width (ns) and height (V), ascending width
    pub table: Vec<(f64, f64)>,
}

pub const NOISE_TEMPLATE: &str = "occn_noise_width";

/// Name of the library-level input_voltage group of one cell pin
pub fn input_voltage_name(cell: &str, pin: &str) -> String {
    format!("{cell}_{pin}")
}

/// An arc left out of the library, with the reason
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub reason: String,
}

fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0');
    let text = text.strip_suffix('.').unwrap_or(text);
    if text == "-0" { "0".into() } else { text.into() }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

pub fn library_name(corner: &Corner) -> String {
    format!("occn_{}", corner.name)
}

fn template_name(tables: &Tables) -> String {
    format!("occn_delay_{}x{}", tables.slews.len(), tables.loads.len())
}

/// Arcs of a cell whose every table passed refinement; the rest are returned as left out.
pub fn arcs_to_write(model: &CellModel, corner: &Corner) -> (Vec<WrittenArc>, Vec<LeftOut>) {
    let mut written = Vec::new();
    let mut left_out = Vec::new();
    for (spec_index, arc) in model.description.arc.iter().enumerate() {
        let conditions = arc.conditions();
        for output in &arc.outputs {
            for when in &conditions {
                let edges = arc.output_edges();
                let mut keys = Vec::new();
                for edge in &edges {
                    for kind in ["delay", "transition"] {
                        keys.push(TableKey {
                            related: arc.related_pin.clone(),
                            output: output.clone(),
                            when: when.clone(),
                            edge: edge.clone(),
                            kind: kind.into(),
                        });
                    }
                }
                let name = group_name(arc, output, when);
                let missing: Vec<String> = keys.iter().filter(|k| !model.tables.values.contains_key(k)).map(|k| k.liberty_name()).collect();
                let missed: Vec<String> = keys
                    .iter()
                    .filter_map(|k| {
                        model
                            .tables
                            .misses
                            .get(k)
                            .map(|(ns, pct)| format!("{} misses interpolation by {:.2} ps ({pct:.1} %)", k.liberty_name(), ns * 1e3))
                    })
                    .collect();
                if !missing.is_empty() {
                    left_out.push(LeftOut {
                        cell: model.description.name.clone(),
                        corner: corner.name.clone(),
                        arc: name,
                        reason: format!("no measurement for {}", missing.join(", ")),
                    });
                } else if !missed.is_empty() {
                    left_out.push(LeftOut {
                        cell: model.description.name.clone(),
                        corner: corner.name.clone(),
                        arc: name,
                        reason: missed.join("; "),
                    });
                } else {
                    written.push(WrittenArc { spec: spec_index, output: output.clone(), when: when.clone(), keys });
                }
            }
        }
    }
    (written, left_out)
}

fn group_name(arc: &ArcSpec, output: &str, when: &str) -> String {
    let mut name = format!("{}->{} {}", arc.related_pin, output, arc.timing_type);
    if !when.is_empty() {
        name.push_str(&format!(" when {when}"));
    }
    name
}

/// Immunity tables of a cell that can be written, by pin, and the pins left out. A pin's tables go
/// into every timing group of the observed output related to it, so a pin with no such group, or
/// with one of them left out, loses all its tables.
pub fn immunity_to_write<'a>(
    model: &'a CellModel,
    corner: &Corner,
    arcs: &[WrittenArc],
) -> (BTreeMap<String, Vec<&'a PinImmunity>>, Vec<LeftOut>) {
    let description = model.description;
    let observed = &description.observed;
    let mut written: BTreeMap<String, Vec<&PinImmunity>> = BTreeMap::new();
    let mut left_out = Vec::new();
    let pins: BTreeSet<&str> = model.immunity.iter().map(|i| i.pin.as_str()).collect();
    for pin in pins {
        let tables: Vec<&PinImmunity> = model.immunity.iter().filter(|i| i.pin == pin).collect();
        for level in [false, true] {
            assert!(
                tables.iter().filter(|t| t.held_high == level).count() <= 1,
                "{} {pin}: two immunity tables for the pin held {}",
                description.name,
                if level { "high" } else { "low" }
            );
        }
        for table in &tables {
            assert!(
                !table.table.is_empty() && table.table.windows(2).all(|pair| pair[0].0 < pair[1].0),
                "{} {pin}: immunity table empty or not in ascending width",
                description.name
            );
        }

        let mut groups: Vec<(usize, String)> = Vec::new();
        for (index, arc) in description.arc.iter().enumerate() {
            if arc.related_pin == pin && arc.outputs.contains(observed) {
                groups.extend(arc.conditions().into_iter().map(|when| (index, when)));
            }
        }
        let missing: Vec<String> = groups
            .iter()
            .filter(|(index, when)| !arcs.iter().any(|a| a.spec == *index && &a.output == observed && a.when == *when))
            .map(|(index, when)| group_name(&description.arc[*index], observed, when))
            .collect();
        let reason = if groups.is_empty() {
            format!("{observed} has no timing group with related_pin {pin} to hold the noise tables")
        } else if !missing.is_empty() {
            format!("timing group {} is left out, so no group of {observed} holds the noise tables", missing.join(", "))
        } else {
            written.insert(pin.to_string(), tables);
            continue;
        };
        left_out.push(LeftOut {
            cell: description.name.clone(),
            corner: corner.name.clone(),
            arc: format!("{pin} noise_immunity"),
            reason,
        });
    }
    (written, left_out)
}

/// A timing group to write: its arc description, output, condition and tables
pub struct WrittenArc {
    pub spec: usize,
    pub output: String,
    pub when: String,
    pub keys: Vec<TableKey>,
}

/// Write one corner's library. Returns the text and the arcs left out.
pub fn write(header: &LibertyHeader, corner: &Corner, cells: &[CellModel], provenance: &str) -> (String, Vec<LeftOut>) {
    let mut out = String::new();
    let mut left_out = Vec::new();
    let name = library_name(corner);
    let _ = writeln!(out, "/* {name}: written by occornernoise from its own ngspice runs of the IHP SG13G2 kit netlists.");
    let _ = writeln!(
        out,
        "   Corner {}: process section {}, {} V ({} x nominal), {} C.{}",
        corner.name,
        corner.section,
        number(corner.vdd),
        number(corner.supply_ratio),
        number(corner.temperature),
        if corner.extrapolated { " The supply is above the model card's maximum drain-source voltage." } else { "" }
    );
    let _ = writeln!(out, "   {provenance} */");
    let _ = writeln!(out, "library ({name}) {{");
    let _ = writeln!(out, "  delay_model : table_lookup;");
    let _ = writeln!(out, "  time_unit : \"{}\";", header.time_unit);
    let _ = writeln!(out, "  voltage_unit : \"{}\";", header.voltage_unit);
    let _ = writeln!(out, "  current_unit : \"{}\";", header.current_unit);
    let _ = writeln!(out, "  leakage_power_unit : \"{}\";", header.leakage_power_unit);
    let _ = writeln!(out, "  pulling_resistance_unit : \"{}\";", header.pulling_resistance_unit);
    let _ = writeln!(out, "  capacitive_load_unit ({},{});", number(header.capacitive_load_unit.0), header.capacitive_load_unit.1);
    for (attribute, value) in [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
    ] {
        let _ = writeln!(out, "  {attribute} : {};", number(value));
    }
    let _ = writeln!(out, "  nom_process : 1;");
    let _ = writeln!(out, "  nom_temperature : {};", number(corner.temperature));
    let _ = writeln!(out, "  nom_voltage : {};", number(corner.vdd));
    let _ = writeln!(out, "  voltage_map (VDD, {});", number(corner.vdd));
    let _ = writeln!(out, "  voltage_map (VSS, 0);");
    let _ = writeln!(out, "  operating_conditions ({}) {{", corner.name);
    let _ = writeln!(out, "    process : 1;");
    let _ = writeln!(out, "    temperature : {};", number(corner.temperature));
    let _ = writeln!(out, "    voltage : {};", number(corner.vdd));
    let _ = writeln!(out, "  }}");
    let _ = writeln!(out, "  default_operating_conditions : {};", corner.name);

    // Input thresholds, the envelope over held states
    for model in cells {
        for (pin, (vil, vih)) in &model.input_voltage {
            let _ = writeln!(out, "  input_voltage ({}) {{", input_voltage_name(&model.description.name, pin));
            let _ = writeln!(out, "    vil : {};", number(*vil));
            let _ = writeln!(out, "    vih : {};", number(*vih));
            let _ = writeln!(out, "    vimin : 0;");
            let _ = writeln!(out, "    vimax : {};", number(corner.vdd));
            let _ = writeln!(out, "  }}");
        }
    }

    // Timing groups and noise tables of each cell
    let mut plans = Vec::new();
    for model in cells {
        let (arcs, mut dropped) = arcs_to_write(model, corner);
        let (immunity, mut unheld) = immunity_to_write(model, corner, &arcs);
        left_out.append(&mut dropped);
        left_out.append(&mut unheld);
        plans.push((arcs, immunity));
    }

    // Templates
    let mut templates: Vec<(String, &Tables)> = Vec::new();
    for model in cells {
        let name = template_name(model.tables);
        if !templates.iter().any(|(n, t)| n == &name && t.slews == model.tables.slews && t.loads == model.tables.loads) {
            let name = if templates.iter().any(|(n, _)| n == &name) { format!("{name}_{}", model.description.name) } else { name };
            templates.push((name, model.tables));
        }
    }
    for (name, tables) in &templates {
        let _ = writeln!(out, "  lu_table_template ({name}) {{");
        let _ = writeln!(out, "    variable_1 : input_net_transition;");
        let _ = writeln!(out, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(&tables.slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(&tables.loads));
        let _ = writeln!(out, "  }}");
    }
    if plans.iter().any(|(_, immunity)| !immunity.is_empty()) {
        let _ = writeln!(out, "  noise_lut_template ({NOISE_TEMPLATE}) {{");
        let _ = writeln!(out, "    variable_1 : input_noise_width;");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(&WIDTHS_NS));
        let _ = writeln!(out, "  }}");
    }

    for (model, (arcs, immunity)) in cells.iter().zip(&plans) {
        let template = templates
            .iter()
            .find(|(_, t)| t.slews == model.tables.slews && t.loads == model.tables.loads)
            .map(|(n, _)| n.clone())
            .expect("template written");
        write_cell(&mut out, model, &template, arcs, immunity);
    }
    let _ = writeln!(out, "}}");
    (out, left_out)
}

fn write_cell(out: &mut String, model: &CellModel, template: &str, arcs: &[WrittenArc], immunity: &BTreeMap<String, Vec<&PinImmunity>>) {
    let d = model.description;
    let tables = model.tables;
    let _ = writeln!(out, "  cell ({}) {{", d.name);
    let _ = writeln!(out, "    area : {};", number(model.area));
    let _ = writeln!(out, "    pg_pin ({}) {{", d.power);
    let _ = writeln!(out, "      pg_type : primary_power;");
    let _ = writeln!(out, "      voltage_name : VDD;");
    let _ = writeln!(out, "    }}");
    let _ = writeln!(out, "    pg_pin ({}) {{", d.ground);
    let _ = writeln!(out, "      pg_type : primary_ground;");
    let _ = writeln!(out, "      voltage_name : VSS;");
    let _ = writeln!(out, "    }}");
    if let Some(ff) = &d.ff {
        let _ = writeln!(out, "    ff ({}, {}) {{", ff.state[0], ff.state[1]);
        let _ = writeln!(out, "      clocked_on : \"{}\";", ff.clocked_on);
        let _ = writeln!(out, "      next_state : \"{}\";", ff.next_state);
        if let Some(clear) = &ff.clear {
            let _ = writeln!(out, "      clear : \"{clear}\";");
        }
        if let Some(preset) = &ff.preset {
            let _ = writeln!(out, "      preset : \"{preset}\";");
        }
        let _ = writeln!(out, "    }}");
    }
    let max_slew = tables.slews.last().copied().unwrap_or(0.0);
    let max_load = tables.loads.last().copied().unwrap_or(0.0);
    for output in &d.outputs {
        let _ = writeln!(out, "    pin ({output}) {{");
        let _ = writeln!(out, "      direction : output;");
        let _ = writeln!(out, "      function : \"{}\";", d.functions[output]);
        let _ = writeln!(out, "      related_power_pin : {};", d.power);
        let _ = writeln!(out, "      related_ground_pin : {};", d.ground);
        let _ = writeln!(out, "      max_capacitance : {};", number(max_load));
        for arc in arcs.iter().filter(|a| &a.output == output) {
            let spec = &d.arc[arc.spec];
            let keys = &arc.keys;
            let _ = writeln!(out, "      timing () {{");
            let _ = writeln!(out, "        related_pin : \"{}\";", spec.related_pin);
            let _ = writeln!(out, "        timing_type : {};", spec.timing_type);
            let _ = writeln!(out, "        timing_sense : {};", spec.timing_sense);
            if !arc.when.is_empty() {
                let _ = writeln!(out, "        when : \"{}\";", arc.when);
            }
            for edge in ["rise", "fall"] {
                for kind in ["delay", "transition"] {
                    let Some(key) = keys.iter().find(|k| k.edge == edge && k.kind == kind) else { continue };
                    let values = &tables.values[key];
                    let _ = writeln!(out, "        {} ({template}) {{", key.liberty_name());
                    let _ = writeln!(out, "          index_1 (\"{}\");", list(&tables.slews));
                    let _ = writeln!(out, "          index_2 (\"{}\");", list(&tables.loads));
                    let _ = writeln!(out, "          values ( \\");
                    for (i, row) in values.iter().enumerate() {
                        let end = if i + 1 == values.len() { " \\" } else { ", \\" };
                        let _ = writeln!(out, "            \"{}\"{end}", list(row));
                    }
                    let _ = writeln!(out, "          );");
                    let _ = writeln!(out, "        }}");
                }
            }
            if output == &d.observed {
                let tables = immunity.get(&spec.related_pin).map_or(&[][..], Vec::as_slice);
                for held_high in [false, true] {
                    let Some(noise) = tables.iter().find(|t| t.held_high == held_high) else { continue };
                    let (widths, heights): (Vec<f64>, Vec<f64>) = noise.table.iter().copied().unzip();
                    let _ = writeln!(out, "        {} ({NOISE_TEMPLATE}) {{", liberty_group(held_high));
                    let _ = writeln!(out, "          index_1 (\"{}\");", list(&widths));
                    let _ = writeln!(out, "          values (\"{}\");", list(&heights));
                    let _ = writeln!(out, "        }}");
                }
            }
            let _ = writeln!(out, "      }}");
        }
        let _ = writeln!(out, "    }}");
    }
    for input in &d.inputs {
        let info = d.pins.get(input).cloned().unwrap_or_default();
        let (rise, fall) = tables.capacitance[input];
        let _ = writeln!(out, "    pin ({input}) {{");
        let _ = writeln!(out, "      direction : input;");
        if info.clock {
            let _ = writeln!(out, "      clock : true;");
        }
        if let Some(kind) = &info.nextstate_type {
            let _ = writeln!(out, "      nextstate_type : {kind};");
        }
        let _ = writeln!(out, "      related_power_pin : {};", d.power);
        let _ = writeln!(out, "      related_ground_pin : {};", d.ground);
        if model.input_voltage.contains_key(input) {
            let _ = writeln!(out, "      input_voltage : {};", input_voltage_name(&d.name, input));
        }
        let _ = writeln!(out, "      capacitance : {};", number((rise + fall) / 2.0));
        let _ = writeln!(out, "      rise_capacitance : {};", number(rise));
        let _ = writeln!(out, "      fall_capacitance : {};", number(fall));
        let _ = writeln!(out, "      max_transition : {};", number(max_slew));
        let _ = writeln!(out, "    }}");
    }
    let _ = writeln!(out, "  }}");
}

#[cfg(test)]
pub(crate) mod tests {
    use liberty_db::{DefaultCtx, Library, PinId};

    use super::*;
    use crate::immunity::{Flag, Point, Table, envelope};

    /// Timing tables of every arc of sg13g2_dfrbp_1, a 2 x 2 grid each
    pub(crate) fn tables(missing: Option<TableKey>) -> Tables {
        let mut values = BTreeMap::new();
        for (related, outputs, edges, whens) in [
            ("CLK", vec!["Q", "Q_N"], vec!["rise", "fall"], vec![""]),
            ("RESET_B", vec!["Q"], vec!["fall"], vec!["CLK", "!CLK"]),
            ("RESET_B", vec!["Q_N"], vec!["rise"], vec!["CLK", "!CLK"]),
        ] {
            for output in outputs {
                for edge in &edges {
                    for when in &whens {
                        for kind in ["delay", "transition"] {
                            let key = TableKey {
                                related: related.into(),
                                output: output.into(),
                                when: when.to_string(),
                                edge: edge.to_string(),
                                kind: kind.into(),
                            };
                            values.insert(key, vec![vec![0.1, 0.2], vec![0.3, 0.4]]);
                        }
                    }
                }
            }
        }
        let mut misses = BTreeMap::new();
        if let Some(key) = missing {
            misses.insert(key, (0.004, 3.0));
        }
        let mut capacitance = BTreeMap::new();
        for pin in ["CLK", "D", "RESET_B"] {
            capacitance.insert(pin.to_string(), (0.002, 0.003));
        }
        Tables {
            slews: vec![0.1, 1.0],
            loads: vec![0.01, 0.1],
            values,
            misses,
            capacitance,
            points_simulated: 4,
            runs: 8,
            analysis_seconds: 0.0,
            capacitance_decks: 6,
            capacitance_seconds: 3.0,
            centres_checked: 1,
            rounds: 1,
        }
    }

    fn corner() -> Corner {
        crate::corner::nominal_for_tests()
    }

    #[test]
    fn one_missing_table_drops_the_whole_arc() {
        eprintln!("liberty: a cell_fall that misses takes its whole arc out and lists it");
        let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let missed = TableKey { related: "CLK".into(), output: "Q".into(), when: String::new(), edge: "fall".into(), kind: "delay".into() };
        let tables = tables(Some(missed));
        let model =
            CellModel { description: &description, area: 52.6176, tables: &tables, input_voltage: BTreeMap::new(), immunity: Vec::new() };
        let header = crate::timing::tests::test_header();
        let (text, left_out) = write(&header, &corner(), &[model], "test");
        assert_eq!(left_out.len(), 1);
        assert_eq!(left_out[0].arc, "CLK->Q rising_edge");
        assert!(left_out[0].reason.contains("cell_fall misses interpolation by 4.00 ps"), "{}", left_out[0].reason);

        // Q keeps only its clear arc, Q_N keeps both
        let q = &text[text.find("pin (Q) {").unwrap()..text.find("pin (Q_N) {").unwrap()];
        assert!(!q.contains("related_pin : \"CLK\""));
        assert!(q.contains("related_pin : \"RESET_B\""));
        let q_n = &text[text.find("pin (Q_N) {").unwrap()..text.find("pin (CLK) {").unwrap()];
        assert_eq!(q_n.matches("timing ()").count(), 3);
    }

    #[test]
    fn complete_tables_write_every_arc_with_the_corner_header() {
        eprintln!("liberty: every arc written, header from the corner");
        let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let tables = tables(None);
        let model =
            CellModel { description: &description, area: 52.6176, tables: &tables, input_voltage: BTreeMap::new(), immunity: Vec::new() };
        let header = crate::timing::tests::test_header();
        let (text, left_out) = write(&header, &corner(), &[model], "test");
        assert!(left_out.is_empty());
        assert_eq!(text.matches("timing ()").count(), 6);
        assert_eq!(text.matches("when : \"!CLK\";").count(), 2);
        assert!(text.contains("nom_voltage : 1.2;"));
        assert!(text.contains("voltage_map (VDD, 1.2);"));
        assert!(text.contains("timing_type : clear;"));
        assert!(text.contains("timing_type : preset;"));
        assert!(text.contains("capacitance : 0.0025;"));
        assert!(!text.contains("noise_"));
        assert_eq!(text.matches('{').count(), text.matches('}').count());
    }

    fn pin_block<'a>(text: &'a str, pin: &str) -> &'a str {
        let start = text.find(&format!("    pin ({pin}) {{\n")).unwrap_or_else(|| panic!("no pin {pin}"));
        let block = &text[start..];
        &block[..block.find("\n    }\n").expect("pin group closed")]
    }

    fn pin_attribute<'a>(text: &'a str, pin: &str, attribute: &str) -> &'a str {
        let values: Vec<&str> = pin_block(text, pin)
            .lines()
            .filter_map(|line| line.trim().strip_prefix(&format!("{attribute} : ")))
            .map(|value| value.strip_suffix(';').expect("attribute ends with ;"))
            .collect();
        assert_eq!(values.len(), 1, "pin {pin}: {attribute} written {} times", values.len());
        values[0]
    }

    #[test]
    fn pin_capacitances_and_limits_by_value() {
        eprintln!("liberty: each input's capacitances and max_transition, each output's max_capacitance");
        let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let mut tables = tables(None);
        tables.slews = vec![0.08, 1.5];
        tables.loads = vec![0.004, 0.25];
        tables.capacitance.insert("CLK".into(), (0.0037, 0.0039));
        tables.capacitance.insert("D".into(), (0.0017, 0.0016));
        tables.capacitance.insert("RESET_B".into(), (0.0044, 0.0041));
        let model =
            CellModel { description: &description, area: 52.6176, tables: &tables, input_voltage: BTreeMap::new(), immunity: Vec::new() };
        let header = crate::timing::tests::test_header();
        let (text, _) = write(&header, &corner(), &[model], "test");

        // Rise is above fall on D and below it elsewhere, and no limit equals another index end
        for (pin, average, rise, fall) in
            [("CLK", "0.0038", "0.0037", "0.0039"), ("D", "0.00165", "0.0017", "0.0016"), ("RESET_B", "0.00425", "0.0044", "0.0041")]
        {
            eprintln!("liberty: pin {pin} capacitance {average}, rise {rise}, fall {fall}, max_transition 1.5");
            assert_eq!(pin_attribute(&text, pin, "capacitance"), average);
            assert_eq!(pin_attribute(&text, pin, "rise_capacitance"), rise);
            assert_eq!(pin_attribute(&text, pin, "fall_capacitance"), fall);
            assert_eq!(pin_attribute(&text, pin, "max_transition"), "1.5");
            assert!(!pin_block(&text, pin).contains("max_capacitance"));
        }
        for pin in ["Q", "Q_N"] {
            eprintln!("liberty: pin {pin} max_capacitance 0.25");
            assert_eq!(pin_attribute(&text, pin, "max_capacitance"), "0.25");
            assert!(!pin_block(&text, pin).contains("max_transition"));
        }
    }

    #[test]
    fn input_voltage_groups_for_written_pins_only() {
        eprintln!("liberty: each written pin names its library-level input_voltage group, a left-out pin has neither");
        let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let tables = tables(None);
        let mut input_voltage = BTreeMap::new();
        input_voltage.insert("D".to_string(), (0.514696, 0.658535));
        input_voltage.insert("CLK".to_string(), (0.5, 0.7));
        let model = CellModel { description: &description, area: 52.6176, tables: &tables, input_voltage, immunity: Vec::new() };
        let header = crate::timing::tests::test_header();
        let (text, _) = write(&header, &corner(), &[model], "test");
        assert!(
            text.contains(
                "  input_voltage (sg13g2_dfrbp_1_D) {\n    vil : 0.514696;\n    vih : 0.658535;\n    vimin : 0;\n    vimax : 1.2;\n  }"
            ),
            "{text}"
        );
        let d = &text[text.find("pin (D) {").unwrap()..text.find("pin (RESET_B) {").unwrap()];
        assert!(d.contains("input_voltage : sg13g2_dfrbp_1_D;"));
        let reset = &text[text.find("pin (RESET_B) {").unwrap()..];
        assert!(!reset.contains("input_voltage"));
        assert!(!text.contains("sg13g2_dfrbp_1_RESET_B"));
        assert_eq!(text.matches("input_voltage (").count(), 2);
    }

    /// Timing groups of one output pin, each with its related_pin and when
    fn timing_groups<'a>(text: &'a str, pin: &str) -> Vec<(&'a str, &'a str, &'a str)> {
        let block = pin_block(text, pin);
        let mut groups = Vec::new();
        for (start, _) in block.match_indices("      timing () {\n") {
            let group = &block[start..];
            let group = &group[..group.find("\n      }").expect("timing group closed")];
            let value = |attribute: &str| {
                group.lines().find_map(|l| l.trim().strip_prefix(&format!("{attribute} : \""))).map_or("", |v| v.trim_end_matches("\";"))
            };
            groups.push((value("related_pin"), value("when"), group));
        }
        groups
    }

    fn measured(width_ns: f64, height_v: f64) -> Point {
        Point { width_ns, height_v, flag: Flag::Measured, runs: 11, run: "0123456789ab".into() }
    }

    /// RESET_B held high with Q = 1, CLK low and CLK high. The CLK-low table is lower at 0.12 ns
    /// (1.008 V against 1.102 V) and, interpolated, at 0.5 ns; the CLK-high one is lower at 2 ns.
    fn reset_tables() -> [Table; 2] {
        let table = |state: &str, clock: u8, points: Vec<Point>| Table {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "RESET_B".into(),
            state: state.into(),
            levels: format!("CLK={clock} D=1 RESET_B=1"),
            held_high: true,
            stored: true,
            observed: "Q".into(),
            closed_state: false,
            vdd: 1.2,
            points,
        };
        [
            table("clk0_q1", 0, vec![measured(0.06, 1.137), measured(0.12, 1.008), measured(0.25, 0.95), measured(2.0, 0.612)]),
            table("clk1_q1", 1, vec![measured(0.06, 1.15), measured(0.12, 1.102), measured(0.5, 0.93), measured(2.0, 0.58)]),
        ]
    }

    const RESET_INDEX: &str = "index_1 (\"0.06, 0.12, 0.25, 0.5, 2\");";
    const RESET_VALUES: &str = "values (\"1.137, 1.008, 0.95, 0.901714, 0.58\");";

    fn immunity() -> Vec<PinImmunity> {
        let [low_clock, high_clock] = reset_tables();
        vec![
            PinImmunity { pin: "CLK".into(), held_high: false, table: vec![(0.06, 0.951), (0.5, 0.702)] },
            PinImmunity { pin: "CLK".into(), held_high: true, table: vec![(0.0412, 1.2), (0.06, 0.8835), (2.0, 0.4)] },
            PinImmunity { pin: "RESET_B".into(), held_high: true, table: envelope(&[&low_clock, &high_clock]).unwrap() },
        ]
    }

    fn write_with(missed: Option<TableKey>, immunity: Vec<PinImmunity>) -> (String, Vec<LeftOut>) {
        let description = Description::embedded("sg13g2_dfrbp_1").unwrap();
        let tables = tables(missed);
        let model = CellModel { description: &description, area: 52.6176, tables: &tables, input_voltage: BTreeMap::new(), immunity };
        write(&crate::timing::tests::test_header(), &corner(), &[model], "test")
    }

    fn clear_key(when: &str) -> TableKey {
        TableKey { related: "RESET_B".into(), output: "Q".into(), when: when.into(), edge: "fall".into(), kind: "delay".into() }
    }

    #[test]
    fn immunity_goes_into_the_observed_output_groups_of_its_pin() {
        eprintln!("liberty: CLK immunity in Q's rising_edge group, RESET_B's in both clear groups, none in Q_N");
        let (text, left_out) = write_with(None, immunity());
        assert!(left_out.is_empty(), "{left_out:?}");
        assert_eq!(text.matches("noise_lut_template (").count(), 1);
        assert!(text.contains(
            "  noise_lut_template (occn_noise_width) {\n    variable_1 : input_noise_width;\n    index_1 (\"0.06, 0.12, 0.25, 0.5, 1, 2\");\n  }\n"
        ));

        let q = timing_groups(&text, "Q");
        assert_eq!(q.len(), 3);
        for (related, when, group) in &q {
            eprintln!("liberty: Q group related_pin {related} when {when:?}");
            let noise: Vec<&str> = group.lines().filter(|l| l.contains("noise_immunity")).map(str::trim).collect();
            match *related {
                "CLK" => {
                    assert_eq!(noise, ["noise_immunity_low (occn_noise_width) {", "noise_immunity_high (occn_noise_width) {"]);
                    assert!(group.contains(
                        "        noise_immunity_low (occn_noise_width) {\n          index_1 (\"0.06, 0.5\");\n          values (\"0.951, 0.702\");\n        }"
                    ));
                    assert!(group.contains(
                        "        noise_immunity_high (occn_noise_width) {\n          index_1 (\"0.0412, 0.06, 2\");\n          values (\"1.2, 0.8835, 0.4\");\n        }"
                    ));
                }
                "RESET_B" => {
                    assert_eq!(noise, ["noise_immunity_high (occn_noise_width) {"]);
                    assert!(group.contains(&format!("          {RESET_INDEX}\n          {RESET_VALUES}\n")), "{group}");
                }
                other => panic!("Q has a group related to {other}"),
            }

            // Noise tables follow the delay and transition tables
            let last_table = group.rfind("_transition (").expect("transition table");
            assert!(group.find("noise_immunity").unwrap() > last_table);
        }
        let whens: Vec<&str> = q.iter().filter(|(r, _, _)| *r == "RESET_B").map(|(_, w, _)| *w).collect();
        assert_eq!(whens, ["CLK", "!CLK"]);

        for (related, _, group) in timing_groups(&text, "Q_N") {
            assert!(!group.contains("noise_immunity"), "Q_N group related to {related} holds a noise table");
        }
        for pin in ["CLK", "D", "RESET_B"] {
            assert!(!pin_block(&text, pin).contains("noise_immunity"));
        }
        assert_eq!(text.matches("noise_immunity_").count(), 4);
        assert_eq!(text.matches('{').count(), text.matches('}').count());
    }

    #[test]
    fn envelope_is_written_whatever_the_order_of_the_states() {
        eprintln!("liberty: RESET_B envelope of CLK low and CLK high in both orders, lowest height at each width");
        let [low_clock, high_clock] = reset_tables();
        for order in [[&low_clock, &high_clock], [&high_clock, &low_clock]] {
            eprintln!("liberty: envelope of {} then {}", order[0].state, order[1].state);
            let table = envelope(&order).unwrap();
            let (text, left_out) = write_with(None, vec![PinImmunity { pin: "RESET_B".into(), held_high: true, table }]);
            assert!(left_out.is_empty());
            let groups: Vec<_> = timing_groups(&text, "Q").into_iter().filter(|(r, _, _)| *r == "RESET_B").collect();
            assert_eq!(groups.len(), 2);
            for (_, when, group) in groups {
                eprintln!("liberty: clear group when {when}: {RESET_VALUES}");
                assert!(group.contains(RESET_INDEX) && group.contains(RESET_VALUES), "{group}");
            }
        }
    }

    #[test]
    fn a_left_out_clear_group_takes_out_the_pin_noise_tables() {
        for (when, other) in [("!CLK", "CLK"), ("CLK", "!CLK")] {
            eprintln!("liberty: clear group when {when} left out for a timing miss, RESET_B immunity goes with it");
            let (text, left_out) = write_with(Some(clear_key(when)), immunity());
            let arcs: Vec<&str> = left_out.iter().map(|l| l.arc.as_str()).collect();
            assert_eq!(arcs, [format!("RESET_B->Q clear when {when}"), "RESET_B noise_immunity".to_string()]);
            let listed = &left_out[1];
            eprintln!("liberty: listed: {} ({})", listed.arc, listed.reason);
            assert_eq!((listed.cell.as_str(), listed.corner.as_str()), ("sg13g2_dfrbp_1", "nominal"));
            assert!(listed.reason.contains(&format!("timing group RESET_B->Q clear when {when} is left out")), "{}", listed.reason);

            // The other clear group is written, without noise tables
            let q = timing_groups(&text, "Q");
            let clear: Vec<_> = q.iter().filter(|(r, _, _)| *r == "RESET_B").collect();
            assert_eq!(clear.len(), 1);
            assert_eq!(clear[0].1, other);
            assert!(!text.contains(RESET_VALUES));
            for (related, _, group) in q.iter().chain(&timing_groups(&text, "Q_N")) {
                assert!(*related == "CLK" || !group.contains("noise_immunity"), "{group}");
            }
            assert_eq!(text.matches("noise_immunity_high").count(), 1);
            assert_eq!(text.matches("noise_immunity_low").count(), 1);
        }

        eprintln!("liberty: with RESET_B the only pin given and its group left out, no noise template is written");
        let reset_only: Vec<PinImmunity> = immunity().into_iter().filter(|i| i.pin == "RESET_B").collect();
        let (text, left_out) = write_with(Some(clear_key("!CLK")), reset_only);
        assert_eq!(left_out.len(), 2);
        assert!(!text.contains("noise_"));
    }

    #[test]
    fn a_left_out_clock_arc_takes_out_clock_noise_tables() {
        eprintln!("liberty: CLK->Q left out for a timing miss, both CLK tables left out and listed once");
        let missed =
            TableKey { related: "CLK".into(), output: "Q".into(), when: String::new(), edge: "rise".into(), kind: "transition".into() };
        let (text, left_out) = write_with(Some(missed), immunity());
        let arcs: Vec<&str> = left_out.iter().map(|l| l.arc.as_str()).collect();
        assert_eq!(arcs, ["CLK->Q rising_edge", "CLK noise_immunity"]);
        assert!(left_out[1].reason.contains("timing group CLK->Q rising_edge is left out"));
        assert!(!text.contains("noise_immunity_low"));
        assert_eq!(text.matches("noise_immunity_high").count(), 2);

        // Q_N keeps its CLK group, and takes no noise table in Q's place
        let q_n = timing_groups(&text, "Q_N");
        assert!(q_n.iter().any(|(r, _, _)| *r == "CLK"));
        assert!(q_n.iter().all(|(_, _, g)| !g.contains("noise_immunity")));
    }

    #[test]
    fn a_pin_without_a_group_of_the_observed_output_is_listed() {
        eprintln!("liberty: immunity given for D, which relates to no timing group of Q, is left out and listed");
        let d = PinImmunity { pin: "D".into(), held_high: false, table: vec![(0.06, 1.2), (2.0, 1.2)] };
        let (text, left_out) = write_with(None, vec![d]);
        assert_eq!(left_out.len(), 1);
        assert_eq!(left_out[0].arc, "D noise_immunity");
        assert_eq!(left_out[0].reason, "Q has no timing group with related_pin D to hold the noise tables");
        assert!(!text.contains("noise_"));
    }

    #[test]
    fn written_immunity_reads_back_with_liberty_db() {
        eprintln!("liberty: library with immunity written to a file and read back with liberty-db");
        let (text, left_out) = write_with(None, immunity());
        assert!(left_out.is_empty());
        let folder = std::env::temp_dir().join("occornernoise-tests");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("occn_immunity.lib");
        let partial = folder.join(format!("occn_immunity.{}.tmp", std::process::id()));
        std::fs::write(&partial, &text).unwrap();
        std::fs::rename(&partial, &path).unwrap();
        eprintln!("liberty: wrote {}", path.display());

        let read_back = std::fs::read_to_string(&path).unwrap();
        let library = Library::<DefaultCtx>::parse_lib(&read_back, None).unwrap();
        let template = library.noise_lut_template.get(NOISE_TEMPLATE).expect("noise_lut_template");
        assert_eq!(template.index_1.as_deref(), Some(&WIDTHS_NS[..]));
        let cell = library.cell.get("sg13g2_dfrbp_1").expect("cell");

        let q = cell.pin.get(&PinId::from("Q")).expect("pin Q");
        let mut seen = Vec::new();
        for timing in q.timing.iter() {
            let related = timing.related_pin.to_string();
            let when = timing.when.as_ref().map_or(String::new(), |w| w.to_string());
            let table = |t: &Option<liberty_db::table::TableLookUp<DefaultCtx>>| {
                t.as_ref().map(|t| (t.name.clone(), t.index_1.clone(), t.values.inner.clone()))
            };
            let (low, high) = (table(&timing.noise_immunity_low), table(&timing.noise_immunity_high));
            eprintln!("liberty-db: Q group {related} when {when:?}: low {low:?}, high {high:?}");
            match related.as_str() {
                "CLK" => {
                    assert_eq!(low, Some((NOISE_TEMPLATE.into(), vec![0.06, 0.5], vec![0.951, 0.702])));
                    assert_eq!(high, Some((NOISE_TEMPLATE.into(), vec![0.0412, 0.06, 2.0], vec![1.2, 0.8835, 0.4])));
                }
                "RESET_B" => {
                    assert_eq!(low, None);
                    assert_eq!(
                        high,
                        Some((NOISE_TEMPLATE.into(), vec![0.06, 0.12, 0.25, 0.5, 2.0], vec![1.137, 1.008, 0.95, 0.901714, 0.58]))
                    );
                }
                other => panic!("Q group related to {other}"),
            }
            seen.push((related, when.contains('!')));
        }
        seen.sort();
        assert_eq!(seen, [("CLK".to_string(), false), ("RESET_B".to_string(), false), ("RESET_B".to_string(), true)]);

        let q_n = cell.pin.get(&PinId::from("Q_N")).expect("pin Q_N");
        assert_eq!(q_n.timing.len(), 3);
        for timing in q_n.timing.iter() {
            assert!(timing.noise_immunity_low.is_none() && timing.noise_immunity_high.is_none());
        }
    }

    #[test]
    fn numbers_print_without_trailing_zeros() {
        eprintln!("liberty: number format");
        assert_eq!(number(52.6176), "52.6176");
        assert_eq!(number(1.0), "1");
        assert_eq!(number(0.0012345678), "0.001235");
        assert_eq!(number(-0.0000001), "0");
    }
}
