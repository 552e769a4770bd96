// Threshold verification
use std::collections::BTreeMap;
use std::path::Path;

use liberty_db::{DefaultCtx, Library, PinId};

use crate::cell::{self, Case, Description};
use crate::corner::Corner;
use crate::error::{Error, Result, at};
use crate::fail;
use crate::kit::{self, Subckt};
use crate::liberty;
use crate::spice::deck::{self, Deck, node as net};
use crate::spice::output::SpiceOutput;
use crate::spice::pool::Runner;
use crate::threshold::{Figure, Row};

pub const TEMPLATE: &str = include_str!("../../templates/verify_threshold.sp");

/// The ramp crosses the supply in this time, slow enough for the first stage to follow within
/// well under a millivolt
pub const RAMP_NS: f64 = 200.0;

/// Samples are printed at every 2 mV of the ramp
pub const SAMPLE_V: f64 = 2e-3;

/// A written threshold must lie within this of the reference
pub const LIMIT_V: f64 = 0.010;

/// Edge time and settling of each set-up step, and the wait before the ramp (ns). After 2 ns a
/// node of sg13g2_dfrbp_1 at burn-in was still 2 mV from its level, which read as unity gain at
/// the ramp's first sample.
const EDGE_NS: f64 = 0.05;
const STEP_NS: f64 = 3.0;
const WAIT_NS: f64 = 20.0;

/// Output at a rail: within this share of the supply
const RAIL_SHARE: f64 = 0.1;

pub fn within_limit(error_v: f64) -> bool {
    error_v.abs() <= LIMIT_V
}

/// What the ramp reader needs
#[derive(Debug, Clone)]
pub struct RampPlan {
    pub case: Case,
    pub nodes: Vec<String>,
    pub samples: usize,
    pub vdd: f64,
    pub rising: bool,
}

/// Reference figures of one case from the ramp
#[derive(Debug, Clone, PartialEq)]
pub struct Reference {
    pub case: Case,
    pub rising: bool,
    pub unchanged: bool,
    /// node, least gain, first and last crossing of unity gain (V)
    pub nodes: Vec<(String, f64, Option<f64>, Option<f64>)>,
}

impl Reference {
    /// VIL and VIH of each node, by the sweep direction and whether the state held
    pub fn figures(&self) -> Vec<(String, Figure, f64)> {
        let mut out = Vec::new();
        for (node, _, first, last) in &self.nodes {
            let (near, far) = if self.rising { (Figure::Vil, Figure::Vih) } else { (Figure::Vih, Figure::Vil) };
            if let Some(v) = first {
                out.push((node.clone(), near, *v));
            }
            if let (true, Some(v)) = (self.unchanged, last) {
                out.push((node.clone(), far, *v));
            }
        }
        out
    }
}

/// Input waveforms (ns, V) that bring a cell into a held state through its set-up sequence and
/// then to the case's levels, every input starting at 0, one level change every `step_ns` with
/// edges of `edge_ns`. Returns the waveforms and the time after the last step.
pub fn setup_waves(
    description: &Description,
    setup: &[String],
    case: &Case,
    vdd: f64,
    step_ns: f64,
    edge_ns: f64,
) -> Result<(BTreeMap<String, Vec<(f64, f64)>>, f64)> {
    let mut levels: BTreeMap<String, bool> = description.inputs.iter().map(|p| (p.clone(), false)).collect();
    let mut waves: BTreeMap<String, Vec<(f64, f64)>> = levels.keys().map(|p| (p.clone(), vec![(0.0, 0.0)])).collect();
    let mut t = step_ns;
    let mut steps: Vec<(String, bool)> = Vec::new();
    for text in setup {
        steps.push(cell::parse_level(text)?);
    }
    for (pin, level) in &case.levels {
        steps.push((pin.clone(), *level));
    }
    for (pin, to) in steps {
        let from = *levels.get(&pin).ok_or_else(|| Error(format!("{}: set-up names {pin}", description.name)))?;
        if from == to {
            continue;
        }
        let wave = waves.get_mut(&pin).expect("every input");
        wave.push((t, if from { vdd } else { 0.0 }));
        wave.push((t + edge_ns, if to { vdd } else { 0.0 }));
        levels.insert(pin, to);
        t += edge_ns + step_ns;
    }
    Ok((waves, t))
}

/// Ramp deck of one case: the kit's netlist, the set-up sequence of the held state, the case's
/// levels, then the pin ramped across the supply in RAMP_NS with the first-stage nodes printed
/// at every SAMPLE_V.
pub fn ramp_deck(
    description: &Description,
    ports: &[String],
    kit_netlist: &Path,
    corner: &Corner,
    case: &Case,
    nodes: &[String],
) -> Result<(Deck, RampPlan)> {
    let vdd = corner.vdd;
    let state = description
        .held_state
        .iter()
        .find(|s| s.name == case.state)
        .ok_or_else(|| Error(format!("{}: no held state {}", description.name, case.state)))?;

    // Input waveforms: set-up steps, then the case's levels one at a time
    let (mut waves, t) = setup_waves(description, &state.setup, case, vdd, STEP_NS, EDGE_NS)?;
    let ramp_start = t + WAIT_NS;
    let ramp_end = ramp_start + RAMP_NS;
    let stop = ramp_end + STEP_NS;
    let rising = !case.levels[&case.pin];
    let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let wave = waves.get_mut(&case.pin).expect("case pin");
    wave.push((ramp_start, from));
    wave.push((ramp_end, to));

    let mut sources = String::new();
    for (pin, points) in &waves {
        sources.push_str(&deck::pwl_held(&net(pin), &net(pin), points, stop)?);
        sources.push('\n');
    }

    // Cell ports in the subcircuit's order
    let port_nets = description.port_nets(ports, net);

    // Observed output before the ramp and after it, then the samples
    let samples = (vdd / SAMPLE_V).round() as usize;
    let observed = net(&description.observed);
    let mut measures = format!(
        ".meas tran before find v({observed}) at={}\n.meas tran after find v({observed}) at={}\n",
        deck::num(ramp_start * 1e-9),
        deck::num((ramp_end + STEP_NS / 2.0) * 1e-9)
    );
    let mut required = vec!["before".to_string(), "after".to_string()];
    for (n, node) in nodes.iter().enumerate() {
        for k in 0..=samples {
            let at = (ramp_start + RAMP_NS * k as f64 / samples as f64) * 1e-9;
            measures.push_str(&format!(".meas tran s{n}_{k} find v(x0.{}) at={}\n", net(node), deck::num(at)));
            required.push(format!("s{n}_{k}"));
        }
    }

    let sample_ns = RAMP_NS / samples as f64;
    let max_step = sample_ns / 2.0;
    deck::check_transient(stop * 1e-9, max_step * 1e-9)?;
    let mut values = BTreeMap::new();
    values.insert(
        "title",
        format!("{} threshold reference at {}: {} ramped from {}", description.name, corner.name, case.label(), !rising as u8),
    );
    values.insert("section", corner.section.clone());
    values.insert("kit_netlist", kit_netlist.display().to_string());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{vdd}"));
    values.insert("sources", sources.trim_end().to_string());
    values.insert("ports", port_nets.join(" "));
    values.insert("cell", description.name.clone());
    values.insert("print_step", deck::num(sample_ns * 1e-9));
    values.insert("stop", deck::num(stop * 1e-9));
    values.insert("max_step", deck::num(max_step * 1e-9));
    values.insert("measures", measures.trim_end().to_string());
    let text = deck::render(TEMPLATE, &values)?;
    deck::check_windows(&text)?;
    let name = format!(
        "{}/{}/verify-threshold/{}/{}/{}",
        description.name,
        corner.name,
        case.pin,
        case.state,
        case.levels_text().replace(' ', ",")
    );
    Ok((
        Deck { name, text, files: vec![], includes: vec![kit_netlist.to_path_buf()], required, optional: vec![] },
        RampPlan { case: case.clone(), nodes: nodes.to_vec(), samples, vdd, rising },
    ))
}

/// Least gain and the crossings of unity gain, in ramp order, from samples of a node taken at
/// equal steps of the pin. Each gain is the difference of two neighbouring samples over the
/// step, placed at the middle of the step; a crossing is interpolated linearly between the
/// middles on either side of it.
pub fn crossings(pin: &[f64], node: &[f64]) -> Result<(f64, Vec<f64>)> {
    if pin.len() != node.len() || pin.len() < 3 {
        fail!("{} pin samples and {} node samples: need the same count, at least 3", pin.len(), node.len());
    }
    let mut middles = Vec::new();
    for k in 0..pin.len() - 1 {
        let step = pin[k + 1] - pin[k];
        if step == 0.0 || !step.is_finite() || !node[k].is_finite() || !node[k + 1].is_finite() {
            fail!("samples {k} and {} cannot give a gain", k + 1);
        }
        middles.push(((pin[k] + pin[k + 1]) / 2.0, (node[k + 1] - node[k]) / step));
    }
    let min_gain = middles.iter().map(|(_, g)| *g).fold(f64::INFINITY, f64::min);
    let mut found = Vec::new();
    for pair in middles.windows(2) {
        let ((v0, g0), (v1, g1)) = (pair[0], pair[1]);
        if (g0 + 1.0) * (g1 + 1.0) < 0.0 || (g1 == -1.0 && g0 != -1.0) {
            found.push(v0 + (v1 - v0) * (-1.0 - g0) / (g1 - g0));
        }
    }
    Ok((min_gain, found))
}

/// Read one ramp: the held state before it, whether it held after it, and each node's figures.
pub fn read_ramp(plan: &RampPlan, output: &SpiceOutput, deck: &str) -> Result<Reference> {
    let get =
        |name: &str| -> Result<f64> { output.values.get(name).copied().ok_or_else(|| Error(format!("deck {deck}: no value for {name}"))) };
    let rail = |v: f64, high: bool| (v - if high { plan.vdd } else { 0.0 }).abs() <= RAIL_SHARE * plan.vdd;
    let stored = plan.case.stored;
    let before = get("before")?;
    if !rail(before, stored) {
        fail!("deck {deck}: the set-up sequence of {} left the output at {before:.3} V where it stores {}", plan.case.state, stored as u8);
    }
    let after = get("after")?;
    let unchanged = if rail(after, stored) {
        true
    } else if rail(after, !stored) {
        false
    } else {
        fail!("deck {deck}: the output ends at {after:.3} V, between the rails");
    };

    let pin: Vec<f64> = (0..=plan.samples)
        .map(|k| {
            let share = k as f64 / plan.samples as f64;
            if plan.rising { plan.vdd * share } else { plan.vdd * (1.0 - share) }
        })
        .collect();
    let mut nodes = Vec::new();
    for (n, node) in plan.nodes.iter().enumerate() {
        let samples: Vec<f64> = (0..=plan.samples).map(|k| get(&format!("s{n}_{k}"))).collect::<Result<_>>()?;
        let (min_gain, found) = crossings(&pin, &samples).map_err(|e| Error(format!("deck {deck}: node {node}: {e}")))?;
        nodes.push((node.clone(), min_gain, found.first().copied(), found.last().copied()));
    }
    Ok(Reference { case: plan.case.clone(), rising: plan.rising, unchanged, nodes })
}

/// VIL and VIH of each input pin as written in a Liberty file, read with liberty-db; None for a
/// pin that has no input_voltage reference.
pub fn read_liberty(text: &str, source: &str, description: &Description) -> Result<BTreeMap<String, Option<(f64, f64)>>> {
    let library = Library::<DefaultCtx>::parse_lib(text, None).map_err(|e| Error(format!("{source}: {e}")))?;
    let cell = library.cell.get(description.name.as_str()).ok_or_else(|| Error(format!("{source}: no cell {}", description.name)))?;
    let mut pins = BTreeMap::new();
    for input in &description.inputs {
        let pin = cell
            .pin
            .get(&PinId::from(input.as_str()))
            .ok_or_else(|| Error(format!("{source}: {} has no pin {input}", description.name)))?;
        let Some(name) = &pin.input_voltage else {
            pins.insert(input.clone(), None);
            continue;
        };
        let expected = liberty::input_voltage_name(&description.name, input);
        if name != &expected {
            fail!("{source}: pin {input} of {} names input_voltage {name}, not {expected}", description.name);
        }
        // liberty-db reads a missing vil as 0, so the group's figures come from the project's reader
        if library.input_voltage.get(name.as_str()).is_none() {
            fail!("{source}: no input_voltage group {name}");
        }
        let head = format!("input_voltage ({name})");
        let found = kit::read_simple_group(text, source, "input_voltage", name)?;
        let mut figures = Vec::new();
        for attribute in ["vil", "vih", "vimin", "vimax"] {
            figures.push(kit::group_number(&found, source, &head, attribute)?);
        }
        if let Some(other) = found.keys().find(|k| !["vil", "vih", "vimin", "vimax"].contains(&k.as_str())) {
            fail!("{source}: {head} holds `{other}`, which is not an input_voltage attribute");
        }
        pins.insert(input.clone(), Some((figures[0], figures[1])));
    }
    Ok(pins)
}

/// One compared figure
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub what: String,
    pub written: f64,
    pub reference: f64,
}

impl Compared {
    pub fn error(&self) -> f64 {
        self.written - self.reference
    }
}

/// Verdict of one pin at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct PinCheck {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    /// Written VIL and VIH of the Liberty file, and the reference envelope
    pub written: Option<(f64, f64)>,
    pub reference: (Option<f64>, Option<f64>),
    pub compared: Vec<Compared>,
    pub problems: Vec<String>,
}

impl PinCheck {
    /// The compared figure with the largest error
    pub fn worst(&self) -> Option<&Compared> {
        self.compared.iter().max_by(|a, b| a.error().abs().total_cmp(&b.error().abs()))
    }

    pub fn passes(&self) -> bool {
        self.problems.is_empty() && self.compared.iter().all(|c| within_limit(c.error()))
    }

    /// One line: each Liberty figure that misses, the worst noise-table figure that misses with
    /// a count of the others, and the first problem with a count of the others
    pub fn reason(&self) -> String {
        let describe = |c: &Compared| {
            format!(
                "{} is {:.1} mV where the reference gives {:.1} mV, {:.1} mV apart, over the {:.0} mV limit",
                c.what,
                c.written * 1e3,
                c.reference * 1e3,
                c.error().abs() * 1e3,
                LIMIT_V * 1e3
            )
        };
        let (liberty, rows): (Vec<&Compared>, Vec<&Compared>) = self.compared.iter().partition(|c| c.what.starts_with("Liberty"));
        let mut parts: Vec<String> = liberty.iter().filter(|c| !within_limit(c.error())).map(|c| describe(c)).collect();
        let row_misses: Vec<&&Compared> = rows.iter().filter(|c| !within_limit(c.error())).collect();
        if let Some(worst) = row_misses.iter().max_by(|a, b| a.error().abs().total_cmp(&b.error().abs())) {
            parts.push(format!("{} of {} noise-table figures miss, the worst: {}", row_misses.len(), rows.len(), describe(worst)));
        }
        match self.problems.as_slice() {
            [] => {}
            [one] => parts.push(one.clone()),
            [first, others @ ..] => parts.push(format!("{first} (and {} more problems)", others.len())),
        }
        parts.join("; ")
    }
}

fn case_key(pin: &str, state: &str, levels: &str, sweep: &str) -> String {
    format!("{pin} {state} {levels} {sweep}")
}

/// Compare the written Liberty figures and noise-table rows of one cell at one corner with the
/// references of every case.
pub fn compare(
    description: &Description,
    corner: &str,
    liberty: &BTreeMap<String, Option<(f64, f64)>>,
    rows: &[Row],
    references: &[Reference],
) -> Vec<PinCheck> {
    let mut figures: BTreeMap<(String, String, Figure), f64> = BTreeMap::new();
    for r in references {
        let key = case_key(&r.case.pin, &r.case.state, &r.case.levels_text(), if r.rising { "rise" } else { "fall" });
        for (node, figure, volts) in r.figures() {
            figures.insert((key.clone(), node, figure), volts);
        }
    }

    let mut checks = Vec::new();
    for pin in &description.inputs {
        let mut check = PinCheck {
            cell: description.name.clone(),
            corner: corner.to_string(),
            pin: pin.clone(),
            written: None,
            reference: (None, None),
            compared: Vec::new(),
            problems: Vec::new(),
        };

        // Reference envelope over every case and node of the pin
        for ((key, _, figure), volts) in &figures {
            if !key.starts_with(&format!("{pin} ")) {
                continue;
            }
            match figure {
                Figure::Vil => check.reference.0 = Some(check.reference.0.map_or(*volts, |v: f64| v.min(*volts))),
                Figure::Vih => check.reference.1 = Some(check.reference.1.map_or(*volts, |v: f64| v.max(*volts))),
            }
        }

        // Liberty figures
        match liberty.get(pin) {
            Some(Some((vil, vih))) => {
                check.written = Some((*vil, *vih));
                for (name, written, reference) in [("Liberty vil", vil, check.reference.0), ("Liberty vih", vih, check.reference.1)] {
                    match reference {
                        Some(reference) => check.compared.push(Compared { what: name.into(), written: *written, reference }),
                        None => check.problems.push(format!("{name} is written but the reference finds no crossing for it")),
                    }
                }
            }
            _ => check.problems.push("no input_voltage group in the Liberty file".into()),
        }

        // Noise-table rows
        let pin_rows: Vec<&Row> = rows.iter().filter(|r| &r.pin == pin && r.cell == description.name && r.corner == corner).collect();
        if pin_rows.iter().all(|r| r.figure.is_none()) {
            check.problems.push("no threshold rows in the noise table".into());
        }
        for row in pin_rows {
            let (Some(figure), Some(volts)) = (row.figure, row.volts) else { continue };
            let key = case_key(&row.pin, &row.state, &row.levels, &row.sweep);
            let what = format!("{figure} of {} in {} {} ({} sweep)", row.node, row.state, row.levels, row.sweep);
            match figures.get(&(key, row.node.clone(), figure)) {
                Some(reference) => check.compared.push(Compared { what, written: volts, reference: *reference }),
                None => check.problems.push(format!("{what} is written but the reference finds no such crossing")),
            }
        }
        checks.push(check);
    }
    checks
}

/// Pin verdicts of one cell at one corner, with the cost of the reference ramps
#[derive(Debug, Clone)]
pub struct Verified {
    pub cell: String,
    pub corner: String,
    pub checks: Vec<PinCheck>,
    pub ramps: usize,
    pub analysis_seconds: f64,
}

/// Verify the written thresholds of one cell at one corner: one reference ramp for every case.
#[allow(clippy::too_many_arguments)]
pub fn verify(
    description: &Description,
    subckt: &Subckt,
    kit_netlist: &Path,
    corner: &Corner,
    runner: &Runner,
    liberty_path: &Path,
    noise_path: &Path,
) -> Result<Verified> {
    let text = at(liberty_path, std::fs::read_to_string(liberty_path))?;
    let written = read_liberty(&text, &liberty_path.display().to_string(), description)?;
    let rows = crate::noise_table::read_file(noise_path)?.rows;

    let mut decks = Vec::new();
    let mut plans = Vec::new();
    for pin in &description.inputs {
        let nodes = cell::first_stage_nodes(subckt, pin, &description.power, &description.ground)?;
        for case in description.cases(pin)? {
            let (deck, plan) = ramp_deck(description, &subckt.ports, kit_netlist, corner, &case, &nodes)?;
            decks.push(deck);
            plans.push(plan);
        }
    }
    let outputs = runner
        .run_all_read(&decks, |index, _, output| Ok((read_ramp(&plans[index], output, &decks[index].name)?, output.analysis_seconds)));
    let mut references = Vec::new();
    let mut errors = Vec::new();
    let mut seconds = 0.0;
    for output in outputs {
        match output {
            Ok((reference, analysis)) => {
                seconds += analysis;
                references.push(reference);
            }
            Err(e) => errors.push(e.0),
        }
    }
    if !errors.is_empty() {
        fail!("{} of {} threshold reference runs failed:\n{}", errors.len(), decks.len(), errors.join("\n"));
    }
    Ok(Verified {
        cell: description.name.clone(),
        corner: corner.name.clone(),
        checks: compare(description, &corner.name, &written, &rows, &references),
        ramps: decks.len(),
        analysis_seconds: seconds,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::threshold::Crossing;

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    #[test]
    fn limit_just_past_ten_millivolts_in_both_directions() {
        eprintln!("verify: 9.999 mV passes, 10.001 mV fails, above and below the reference");
        assert!(within_limit(0.009999));
        assert!(within_limit(-0.009999));
        assert!(!within_limit(0.010001));
        assert!(!within_limit(-0.010001));
        assert!(!within_limit(f64::NAN));
    }

    #[test]
    fn crossings_off_the_samples_and_in_the_last_interval() {
        eprintln!("verify: unity-gain crossings interpolated between sample middles, the last interval included");
        // Node = -2 * pin^2 on a 0.1 V grid: gain at the middles 0.05, 0.15, ... is -4 * middle
        let pin: Vec<f64> = (0..=6).map(|k| k as f64 * 0.1).collect();
        let node: Vec<f64> = pin.iter().map(|v| -2.0 * v * v).collect();
        let (min_gain, found) = crossings(&pin, &node).unwrap();
        // Gains -0.2, -0.6, -1.0, -1.4, -1.8, -2.2: -1 is met at the middle 0.25 exactly
        assert_eq!(found.len(), 1);
        assert!((found[0] - 0.25).abs() < 1e-12, "{found:?}");
        assert!((min_gain + 2.2).abs() < 1e-12);

        // A bump whose second crossing falls in the last interval, between 0.45 and 0.55
        let node: Vec<f64> = [0.0, -0.05, -0.2, -0.45, -0.6, -0.65, -0.66].to_vec();
        let (_, found) = crossings(&pin, &node).unwrap();
        // Gains -0.5, -1.5, -2.5, -1.5, -0.5, -0.1 at 0.05 ... 0.55
        assert_eq!(found.len(), 2, "{found:?}");
        assert!((found[0] - 0.10).abs() < 1e-12, "{found:?}");
        assert!((found[1] - 0.40).abs() < 1e-12, "{found:?}");
        let last: Vec<f64> = [0.0, -0.01, -0.02, -0.03, -0.04, -0.05, -0.2].to_vec();
        let (_, found) = crossings(&pin, &last).unwrap();
        // Gains -0.1 ... -0.1, then -1.5 at 0.55: the crossing lies at 0.45 + 0.1 * 0.9 / 1.4
        assert_eq!(found.len(), 1);
        assert!((found[0] - (0.45 + 0.1 * 0.9 / 1.4)).abs() < 1e-12, "{found:?}");

        // Falling pin: gains are the same differences over negative steps
        let falling: Vec<f64> = pin.iter().rev().copied().collect();
        let node: Vec<f64> = falling.iter().map(|v| -2.0 * v * v).collect();
        let (_, found) = crossings(&falling, &node).unwrap();
        assert!((found[0] - 0.25).abs() < 1e-12, "{found:?}");

        assert!(crossings(&pin[..2], &[0.0, 1.0]).is_err());
        assert!(crossings(&pin, &node[..5]).is_err());
        let mut broken = node.clone();
        broken[3] = f64::NAN;
        assert!(crossings(&falling, &broken).is_err());
    }

    fn reference(pin: &str, state: &str, rising: bool, unchanged: bool, nodes: &[(&str, Option<f64>, Option<f64>)]) -> Reference {
        let d = dfrbp();
        let case = d.cases(pin).unwrap().into_iter().find(|c| c.state == state && c.held() != rising).unwrap();
        Reference { case, rising, unchanged, nodes: nodes.iter().map(|(n, first, last)| (n.to_string(), -5.0, *first, *last)).collect() }
    }

    fn row_for(r: &Reference, node: &str, figure: Figure, crossing: Crossing, volts: f64) -> Row {
        Row {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: r.case.pin.clone(),
            state: r.case.state.clone(),
            levels: r.case.levels_text(),
            sweep: if r.rising { "rise" } else { "fall" }.into(),
            node: node.into(),
            figure: Some(figure),
            crossing: Some(crossing),
            volts: Some(volts),
            min_gain: -5.0,
            run: "r".into(),
        }
    }

    fn liberty_of(pins: &[(&str, f64, f64)]) -> BTreeMap<String, Option<(f64, f64)>> {
        let mut all: BTreeMap<String, Option<(f64, f64)>> = ["CLK", "D", "RESET_B"].iter().map(|p| (p.to_string(), None)).collect();
        for (p, l, h) in pins {
            all.insert(p.to_string(), Some((*l, *h)));
        }
        all
    }

    #[test]
    fn written_figures_against_references() {
        eprintln!("verify: rows and Liberty figures compared with the reference of the same case, node and figure");
        let up = reference("D", "clk1_q0", true, true, &[("Db", Some(0.515), Some(0.659))]);
        let down = reference("D", "clk1_q1", false, true, &[("Db", Some(0.660), Some(0.512))]);
        let rows = vec![
            row_for(&up, "Db", Figure::Vil, Crossing::First, 0.5149),
            row_for(&up, "Db", Figure::Vih, Crossing::Last, 0.6589),
            row_for(&down, "Db", Figure::Vih, Crossing::First, 0.6601),
        ];
        let checks = compare(&dfrbp(), "nominal", &liberty_of(&[("D", 0.512, 0.660)]), &rows, &[up.clone(), down.clone()]);
        let d = checks.iter().find(|c| c.pin == "D").unwrap();
        assert!(d.passes(), "{}", d.reason());
        assert_eq!(d.reference, (Some(0.512), Some(0.660)));
        assert_eq!(d.compared.len(), 5);
        // CLK and RESET_B have no group and no rows here
        assert!(!checks.iter().find(|c| c.pin == "CLK").unwrap().passes());

        // Either order of the references gives the same envelope
        let reversed = compare(&dfrbp(), "nominal", &liberty_of(&[("D", 0.512, 0.660)]), &rows, &[down, up.clone()]);
        assert_eq!(reversed.iter().find(|c| c.pin == "D").unwrap().reference, (Some(0.512), Some(0.660)));

        // A Liberty VIL 10.5 mV above the reference envelope misses, 9.5 mV below passes
        let high = compare(&dfrbp(), "nominal", &liberty_of(&[("D", 0.5255, 0.659)]), &rows[..2], std::slice::from_ref(&up));
        let d = high.iter().find(|c| c.pin == "D").unwrap();
        assert!(!d.passes());
        assert_eq!(d.reason(), "Liberty vil is 525.5 mV where the reference gives 515.0 mV, 10.5 mV apart, over the 10 mV limit");
        let low = compare(&dfrbp(), "nominal", &liberty_of(&[("D", 0.5055, 0.659)]), &rows[..2], std::slice::from_ref(&up));
        assert!(low.iter().find(|c| c.pin == "D").unwrap().passes());
    }

    #[test]
    fn exchanged_labels_and_lost_crossings_are_misses() {
        eprintln!("verify: a row labelled with the other figure, or with no reference crossing, fails its pin");
        let flips = reference("CLK", "clk0_q0", true, false, &[("clkneg", Some(0.52), Some(0.66))]);
        let swapped = vec![row_for(&flips, "clkneg", Figure::Vih, Crossing::First, 0.52)];
        let checks = compare(&dfrbp(), "nominal", &liberty_of(&[("CLK", 0.52, 0.66)]), &swapped, std::slice::from_ref(&flips));
        let clk = checks.iter().find(|c| c.pin == "CLK").unwrap();
        assert!(!clk.passes());
        let problems = clk.problems.join("\n");
        assert!(
            problems
                .contains("vih of clkneg in clk0_q0 CLK=0 D=1 RESET_B=1 (rise sweep) is written but the reference finds no such crossing"),
            "{problems}"
        );
        // The flip leaves no VIH in the reference, so the Liberty vih has nothing to agree with
        assert!(problems.contains("Liberty vih is written but the reference finds no crossing"), "{problems}");
        assert!(clk.reason().ends_with("(and 1 more problems)"), "{}", clk.reason());
    }

    #[test]
    fn worst_figure_in_either_order() {
        eprintln!("verify: the worst compared figure is the largest error, whatever the order");
        let mut check = PinCheck {
            cell: "c".into(),
            corner: "nominal".into(),
            pin: "D".into(),
            written: None,
            reference: (None, None),
            compared: vec![
                Compared { what: "a".into(), written: 0.500, reference: 0.503 },
                Compared { what: "b".into(), written: 0.600, reference: 0.596 },
            ],
            problems: vec![],
        };
        assert_eq!(check.worst().unwrap().what, "b");
        check.compared.reverse();
        assert_eq!(check.worst().unwrap().what, "b");
        assert!(check.passes());

        // Two noise-table misses are counted and the larger is named
        check.compared.push(Compared { what: "c".into(), written: 0.700, reference: 0.689 });
        check.compared.push(Compared { what: "d".into(), written: 0.400, reference: 0.420 });
        check.problems.push("p1".into());
        check.problems.push("p2".into());
        assert!(!check.passes());
        assert_eq!(
            check.reason(),
            "2 of 4 noise-table figures miss, the worst: d is 400.0 mV where the reference gives 420.0 mV, 20.0 mV apart, over the 10 mV limit; p1 (and 1 more problems)"
        );
    }

    const LIBRARY: &str = "library (t) {
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_voltage (sg13g2_dfrbp_1_D) {
    vil : 0.5147;
    vih : 0.6585;
    vimin : 0;
    vimax : 1.2;
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) { direction : input; }
    pin (D) { direction : input; input_voltage : sg13g2_dfrbp_1_D; }
    pin (RESET_B) { direction : input; }
  }
}
";

    #[test]
    fn liberty_groups_read_back() {
        eprintln!("verify: input_voltage groups read back with liberty-db");
        let pins = read_liberty(LIBRARY, "t", &dfrbp()).unwrap();
        assert_eq!(pins["D"], Some((0.5147, 0.6585)));
        assert_eq!(pins["CLK"], None);
    }

    #[test]
    fn missing_and_garbled_liberty_groups_fail() {
        eprintln!("verify: a missing group, a missing or garbled vil, or a wrong group name fails");
        for (from, to, says) in [
            ("input_voltage (sg13g2_dfrbp_1_D)", "input_voltage (sg13g2_dfrbp_1_DD)", "no input_voltage group"),
            ("    vil : 0.5147;\n", "", "has no `vil`"),
            ("vih : 0.6585;", "vih : 0.65x85;", "sg13g2_dfrbp_1_D"),
            ("vih : 0.6585;", "vih : 0.6585;\n    vih : 0.7;", "repeats"),
            ("input_voltage : sg13g2_dfrbp_1_D;", "input_voltage : other_D;", "not sg13g2_dfrbp_1_D"),
            ("vimax : 1.2;", "vimax : 1.2;\n    vtypo : 3;", "not an input_voltage attribute"),
            ("pin (RESET_B) { direction : input; }\n", "", "no pin RESET_B"),
        ] {
            let text = LIBRARY.replacen(from, to, 1);
            assert_ne!(text, LIBRARY, "{from}");
            match read_liberty(&text, "t", &dfrbp()) {
                Ok(pins) => panic!("accepted {to}: {pins:?}"),
                Err(e) => assert!(e.0.contains(says), "{to}: {e}"),
            }
        }
        assert!(read_liberty("library (t) {", "t", &dfrbp()).is_err());
    }

    #[test]
    fn deck_titles_tell_every_deck_apart() {
        eprintln!("verify: threshold and reference titles of every case at two corners differ, also ignoring case");
        let description = dfrbp();
        let ports: Vec<String> = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let nodes = vec!["net2".to_string()];
        let mut decks = Vec::new();
        for (name, section, vdd) in [("nominal", "mos_tt", 1.2), ("fast", "mos_ff", 1.32)] {
            let corner =
                Corner { name: name.into(), section: section.into(), supply_ratio: vdd / 1.2, vdd, temperature: 25.0, extrapolated: false };
            for pin in &description.inputs {
                for case in description.cases(pin).unwrap() {
                    decks.push(crate::threshold::sweep_deck(&description, &subckt, &corner, &case, &nodes).unwrap().0);
                    decks.push(ramp_deck(&description, &ports, Path::new("cell.sp"), &corner, &case, &nodes).unwrap().0);
                }
            }
        }
        let mut titles = std::collections::BTreeSet::new();
        for deck in &decks {
            let title = deck.text.lines().next().unwrap();
            assert!(titles.insert(title.to_ascii_lowercase()), "{} repeats the title {title}", deck.name);
        }
        eprintln!("verify: {} titles, such as `{}`", titles.len(), decks[1].text.lines().next().unwrap());
        assert!(decks.len() > 4);
        crate::spice::pool::check_titles(&decks).unwrap();
    }
}
