// Glitch runs
use std::collections::BTreeMap;

use super::{Outcome, SETTLE_NS, SETTLE_WIDTHS, direction_name, outcome, width_text};
use crate::cell::{Case, Description};
use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::Subckt;
use crate::spice::deck::{self, LoopDeck, LoopRun, node as net};
use crate::spice::output::SpiceOutput;

pub const TEMPLATE: &str = include_str!("../../templates/immunity.sp");

/// Time from the start of the run to the glitch, ns. The held state set at the operating point is
/// checked here.
pub const HOLD_NS: f64 = 0.2;
const FIRST_STEP_NS: f64 = 0.001;
/// Every output and storage node must sit within this share of the supply from its rail before
/// the glitch
const LEVEL_SHARE: f64 = 0.1;
/// Most runs that one loop deck takes in turn
pub const RUNS_PER_LOOP: usize = 16;
/// Line of the rendered template at which a loop deck's control section goes
const LOOP_CUT: &str = "* control section";
/// Measurement of the observed output at the end of each run
const END: &str = "end";

/// Step control of one glitch run
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StepSettings {
    /// Largest time step as this share of the glitch width, and at most `cap_ns`
    pub share: f64,
    pub cap_ns: f64,
    pub reltol: f64,
    pub trtol: f64,
}

/// Step settings of the searches
pub const SEARCH_STEPS: StepSettings = StepSettings { share: 0.035, cap_ns: 0.05, reltol: 1e-3, trtol: 1.0 };

impl StepSettings {
    pub fn max_step_ns(&self, width_ns: f64) -> f64 {
        (self.share * width_ns).min(self.cap_ns)
    }

    /// Finer settings that these are held to: a quarter of the maximum step and reltol 1e-4
    pub fn reference(&self) -> StepSettings {
        StepSettings { share: self.share / 4.0, cap_ns: self.cap_ns / 4.0, reltol: 1e-4, trtol: self.trtol }
    }

    /// Half the maximum step, so that a check never shares the search's time grid
    pub fn halved(&self) -> StepSettings {
        StepSettings { share: self.share / 2.0, cap_ns: self.cap_ns / 2.0, ..*self }
    }

    pub fn check(&self) -> Result<()> {
        for (name, value) in [("share", self.share), ("cap", self.cap_ns), ("reltol", self.reltol), ("trtol", self.trtol)] {
            if !(value.is_finite() && value > 0.0) {
                fail!("glitch step settings: {name} {value} must be finite and positive");
            }
        }
        if self.share > 1.0 {
            fail!("glitch step settings: a maximum step of {} widths is longer than the glitch", self.share);
        }
        Ok(())
    }

    /// The `.option` line of the deck
    pub fn options(&self) -> String {
        format!(".option reltol={} trtol={}", self.reltol, self.trtol)
    }

    /// Short text for a deck title
    pub fn text(&self) -> String {
        format!("step {} of the width up to {} ps, reltol {}, trtol {}", self.share, self.cap_ns * 1e3, self.reltol, self.trtol)
    }
}

/// One glitch on one case
#[derive(Debug, Clone, PartialEq)]
pub struct Glitch {
    pub case: Case,
    pub width_ns: f64,
    pub height_v: f64,
    /// 1, or RETRY_FACTOR for the second run of an unresolved end
    pub settle_factor: f64,
}

impl Glitch {
    pub fn settle_ns(&self) -> f64 {
        (SETTLE_NS + SETTLE_WIDTHS * self.width_ns) * self.settle_factor
    }

    /// Time at which the observed output is judged, ns
    pub fn end_ns(&self) -> f64 {
        HOLD_NS + 1.25 * self.width_ns + self.settle_ns()
    }

    /// Corners of the trapezoid (ns, V): the width is taken at half height and each edge lasts a
    /// quarter of it
    pub fn corners(&self, vdd: f64) -> Vec<(f64, f64)> {
        let held = if self.case.held() { vdd } else { 0.0 };
        let peak = if self.case.held() { held - self.height_v } else { held + self.height_v };
        let w = self.width_ns;
        vec![(0.0, held), (HOLD_NS, held), (HOLD_NS + 0.25 * w, peak), (HOLD_NS + w, peak), (HOLD_NS + 1.25 * w, held)]
    }

    pub fn label(&self) -> String {
        let retry = if self.settle_factor > 1.0 { ", long settle" } else { "" };
        format!(
            "{} {} {} {} {} ns {:.4} V{retry}",
            self.case.pin,
            self.case.state,
            self.case.levels_text(),
            direction_name(self.case.held()),
            width_text(self.width_ns),
            self.height_v
        )
    }

    /// Marker of the glitch's run: its whole content, so that a run keeps its marker, and with it
    /// its cache key, in whatever deck and order it runs
    pub fn marker(&self) -> String {
        format!(
            "occn-point {}/{}/{}/{}/w{}/h{}/s{}",
            self.case.pin,
            self.case.state,
            self.case.levels_text().replace(' ', "+"),
            direction_name(self.case.held()),
            width_text(self.width_ns),
            deck::num(self.height_v),
            self.settle_factor
        )
    }
}

/// What the reader of one run needs: the level measurements before the glitch with their node
/// labels and expected levels, and the stored value
#[derive(Debug, Clone)]
pub struct RunCheck {
    pub label: String,
    pub levels: Vec<(String, String, bool)>,
    pub stored: bool,
    pub vdd: f64,
}

/// A loop deck of glitch runs, with the index of each run's glitch in the batch and its check
#[derive(Debug, Clone)]
pub struct GlitchLoop {
    pub deck: LoopDeck,
    pub members: Vec<usize>,
    pub checks: Vec<RunCheck>,
}

/// Levels of every output in a held state with this stored value
fn output_levels(description: &Description, stored: bool) -> Result<BTreeMap<String, bool>> {
    let ff = description.ff.as_ref().ok_or_else(|| Error(format!("{}: no storage group", description.name)))?;
    let mut levels = BTreeMap::new();
    for output in &description.outputs {
        let function = &description.functions[output];
        let level = if function == &ff.state[0] {
            stored
        } else if function == &ff.state[1] {
            !stored
        } else {
            fail!("{}: output {output} has function {function}, not a state variable", description.name)
        };
        levels.insert(output.clone(), level);
    }
    Ok(levels)
}

fn volts(high: bool, vdd: f64) -> f64 {
    if high { vdd } else { 0.0 }
}

/// Shared text of the loop decks whose glitches hold these storage nodes, cut at the control
/// section, and the names of the level measurements with the nets they read
fn shared_text(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    nodes: &[String],
    steps: &StepSettings,
) -> Result<(String, String, Vec<(String, String)>)> {
    let vdd = corner.vdd;
    let params: Vec<String> = (0..nodes.len()).map(|k| format!("held_{k}=0")).collect();
    let ic: Vec<String> = nodes.iter().enumerate().map(|(k, node)| format!("v(x0.{})={{held_{k}}}", net(node))).collect();
    let placeholder = [(0.0, 0.0), (1e-9, 0.0)];
    let sources: Vec<String> = description.inputs.iter().map(|input| deck::pwl(&net(input), &net(input), &placeholder)).collect();
    let ports = description.port_nets(&subckt.ports, net);

    // Outputs and storage nodes, read as the glitch starts
    let mut watched: Vec<(String, String)> = description.outputs.iter().map(|o| (net(o), o.clone())).collect();
    watched.extend(nodes.iter().map(|node| (format!("x0.{}", net(node)), node.clone())));
    let mut measures = String::new();
    let mut names = Vec::new();
    for (j, (node, label)) in watched.iter().enumerate() {
        let name = format!("lvl_{j}");
        measures.push_str(&format!(".meas tran {name} find v({node}) at={}\n", deck::num(HOLD_NS * 1e-9)));
        names.push((name, label.clone()));
    }

    let mut values = BTreeMap::new();
    values.insert(
        "title",
        format!("{} immunity at {}: one glitch a run, held {}, {}", description.name, corner.name, nodes.join(" "), steps.text()),
    );
    values.insert("section", corner.section.clone());
    values.insert("netlist", "cell.sp".to_string());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{vdd}"));
    values.insert("options", steps.options());
    values.insert("held", deck::wrap(&format!(".param {}", params.join(" "))));
    values.insert("sources", sources.join("\n"));
    values.insert("instance", deck::wrap(&format!("x0 {} {}", ports.join(" "), subckt.name)));
    values.insert("ic", deck::wrap(&format!(".ic {}", ic.join(" "))));
    values.insert("measures", measures.trim_end().to_string());
    values.insert("control", LOOP_CUT.to_string());
    let text = deck::render(TEMPLATE, &values)?;
    let (head, tail) = text.split_once(&format!("{LOOP_CUT}\n")).ok_or_else(|| Error("immunity template has no control line".into()))?;
    Ok((head.to_string(), tail.to_string(), names))
}

/// Run of one glitch: its held state as parameters, every input in full, the transient with the
/// glitch's own stop and maximum step, and the observed output at the end
fn glitch_run(description: &Description, corner: &Corner, glitch: &Glitch, nodes: &[String], steps: &StepSettings) -> Result<LoopRun> {
    let vdd = corner.vdd;
    let label = glitch.label();
    if !(glitch.width_ns > 0.0 && glitch.width_ns.is_finite() && glitch.settle_factor >= 1.0 && glitch.settle_factor.is_finite()) {
        fail!("{} at {}: {label}: width {} ns and settle factor {}", description.name, corner.name, glitch.width_ns, glitch.settle_factor);
    }
    if !(glitch.height_v >= 0.0 && glitch.height_v <= vdd + 1e-9) {
        fail!("{} at {}: {label}: height {} V lies outside 0 to the supply {vdd} V", description.name, corner.name, glitch.height_v);
    }

    // The last judgement lies a picosecond inside the run
    let stop = glitch.end_ns() + 0.001;
    let max_step = steps.max_step_ns(glitch.width_ns);
    deck::check_transient(stop * 1e-9, max_step * 1e-9)?;

    let state = nodes
        .iter()
        .enumerate()
        .map(|(k, node)| {
            Ok(format!(
                "alterparam held_{k}={}",
                deck::num(volts(*glitch.case.nodes.get(node).ok_or_else(|| Error(format!("{label}: no level for {node}")))?, vdd))
            ))
        })
        .collect::<Result<Vec<String>>>()?;
    let mut lines = Vec::new();
    for input in &description.inputs {
        let level = *glitch.case.levels.get(input).ok_or_else(|| Error(format!("{label}: no level for {input}")))?;
        let mut points: Vec<(f64, f64)> = if input == &glitch.case.pin { glitch.corners(vdd) } else { vec![(0.0, volts(level, vdd))] };
        let last = points.last().expect("a level").1;
        points.push((stop, last));
        let seconds: Vec<(f64, f64)> = points.into_iter().map(|(t, v)| (t * 1e-9, v)).collect();
        lines.push(deck::alter_pwl(&format!("v{}", net(input)), &seconds)?);
    }
    lines.push(format!("tran {} {} 0 {}", deck::num(FIRST_STEP_NS * 1e-9), deck::num(stop * 1e-9), deck::num(max_step * 1e-9)));
    lines.push(format!("meas tran {END} find v({}) at={}", net(&description.observed), deck::num(glitch.end_ns() * 1e-9)));
    lines.push("destroy all".into());
    Ok(LoopRun { marker: glitch.marker(), state, lines })
}

/// Loop decks of a batch of glitches, one cell instance each, every glitch a run of its own.
/// Runs are sorted by held state, so that few of them reset the circuit, and split into decks of
/// at most RUNS_PER_LOOP runs of nearly equal count.
pub fn glitch_loops(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    glitches: &[Glitch],
    steps: &StepSettings,
) -> Result<Vec<GlitchLoop>> {
    steps.check()?;
    if glitches.is_empty() {
        fail!("{} at {}: a glitch batch needs a glitch", description.name, corner.name);
    }

    // Group by the storage nodes that the held state names, because they make the shared text
    let mut groups: BTreeMap<Vec<String>, Vec<usize>> = BTreeMap::new();
    for (index, glitch) in glitches.iter().enumerate() {
        groups.entry(glitch.case.nodes.keys().cloned().collect()).or_default().push(index);
    }

    let mut loops = Vec::new();
    for (nodes, mut members) in groups {
        let (head, tail, names) = shared_text(description, subckt, corner, &nodes, steps)?;
        let mut runs: BTreeMap<usize, LoopRun> = BTreeMap::new();
        for &index in &members {
            runs.insert(index, glitch_run(description, corner, &glitches[index], &nodes, steps)?);
        }
        members
            .sort_by(|a, b| runs[a].state.cmp(&runs[b].state).then(glitches[*a].end_ns().total_cmp(&glitches[*b].end_ns())).then(a.cmp(b)));
        let mut required: Vec<String> = names.iter().map(|(name, _)| name.clone()).collect();
        required.push(END.to_string());

        let count = members.len().div_ceil(RUNS_PER_LOOP);
        for k in 0..count {
            let part = &members[k * members.len() / count..(k + 1) * members.len() / count];
            let mut checks = Vec::new();
            for &index in part {
                let glitch = &glitches[index];
                let mut expected = output_levels(description, glitch.case.stored)?;
                expected.extend(glitch.case.nodes.clone());
                let levels = names
                    .iter()
                    .map(|(name, label)| {
                        let high = *expected.get(label).ok_or_else(|| Error(format!("{}: no level for {label}", glitch.label())))?;
                        Ok((name.clone(), label.clone(), high))
                    })
                    .collect::<Result<Vec<_>>>()?;
                checks.push(RunCheck { label: glitch.label(), levels, stored: glitch.case.stored, vdd: corner.vdd });
            }
            let name = format!(
                "{}/{}/immunity/{} and {} more",
                description.name,
                corner.name,
                glitches[part[0]].label().replace(' ', ","),
                part.len() - 1
            );
            let deck = LoopDeck {
                name,
                head: head.clone(),
                tail: tail.clone(),
                start: (0..nodes.len()).map(|k| format!("alterparam held_{k}={}", deck::num(0.0))).collect(),
                runs: part.iter().map(|index| runs[index].clone()).collect(),
                files: vec![("cell.sp".into(), subckt.text.clone())],
                required: required.clone(),
                optional: vec![],
            };
            loops.push(GlitchLoop { deck, members: part.to_vec(), checks });
        }
    }
    Ok(loops)
}

/// Outcome of one run, after every level before the glitch was checked
pub fn read_run(check: &RunCheck, output: &SpiceOutput) -> Result<Outcome> {
    let label = &check.label;
    let value =
        |name: &str| -> Result<f64> { output.values.get(name).copied().ok_or_else(|| Error(format!("{label}: no value for {name}"))) };
    for (name, node, high) in &check.levels {
        let v = value(name)?;
        if !((v - volts(*high, check.vdd)).abs() <= LEVEL_SHARE * check.vdd) {
            fail!(
                "{label}: {node} is at {v:.3} V before the glitch where its held state has {}; the cell is in the wrong state",
                *high as u8
            );
        }
    }
    outcome(value(END)?, check.stored, check.vdd).map_err(|e| Error(format!("{label}: {END}: {e}")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    fn glitch(pin: &str, state: &str, width_ns: f64, height_v: f64) -> Glitch {
        Glitch { case: dfrbp().case_with(pin, state, None, &[]).unwrap(), width_ns, height_v, settle_factor: 1.0 }
    }

    fn lines_of(run: &LoopRun) -> String {
        run.lines.join("\n")
    }

    #[test]
    fn glitch_run_holds_the_trapezoid_its_step_and_the_end() {
        eprintln!(
            "immunity: one 0.4 ns, 0.5 V glitch down on RESET_B: PWL corners written out, its own stop and step, the end after the settle"
        );
        let description = dfrbp();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let g = glitch("RESET_B", "clk1_q1", 0.4, 0.5);
        let loops = glitch_loops(&description, &subckt, &corner, std::slice::from_ref(&g), &SEARCH_STEPS).unwrap();
        assert_eq!(loops.len(), 1);
        let deck = &loops[0].deck;
        let run = &deck.runs[0];
        let lines = lines_of(run);

        // 0.2 ns held, 0.1 ns down to 0.7 V, 0.3 ns flat, 0.1 ns back; judged 2.8 ns later
        assert!(
            lines.contains("alter @vreset_b[pwl] = [ 0.000000e0 1.200000e0 2.000000e-10 1.200000e0 3.000000e-10 7.000000e-1 6.000000e-10 7.000000e-1 7.000000e-10 1.200000e0 3.501000e-9 1.200000e0 ]"),
            "{lines}"
        );
        assert!(lines.contains("alter @vclk[pwl] = [ 0.000000e0 1.200000e0 3.501000e-9 1.200000e0 ]"), "{lines}");
        assert!(lines.contains("alter @vd[pwl] = [ 0.000000e0 0.000000e0 3.501000e-9 0.000000e0 ]"), "{lines}");
        assert!(lines.contains("tran 1.000000e-12 3.501000e-9 0 1.400000e-11"), "{lines}");
        assert!(lines.contains("meas tran end find v(q) at=3.500000e-9"), "{lines}");
        assert_eq!(run.state.len(), 4, "{:?}", run.state);
        assert!(run.state.iter().all(|l| l.starts_with("alterparam held_")));

        // the shared text: the instance, .ic on parameters, levels at 0.2 ns, no analysis line
        assert!(deck.head.contains("x0 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1"), "{}", deck.head);
        assert!(deck.head.contains(".ic v(x0.net2)={held_0}"), "{}", deck.head);
        assert!(deck.head.contains(".meas tran lvl_0 find v(q) at=2.000000e-10"), "{}", deck.head);
        assert!(!deck.head.contains(".tran") && deck.tail == ".end\n", "{}{}", deck.head, deck.tail);
        assert_eq!(loops[0].checks[0].levels.len(), 6);
        assert!(loops[0].checks[0].stored);

        // a finer setting changes the step and the options, never the glitch
        let finer = glitch_loops(&description, &subckt, &corner, std::slice::from_ref(&g), &SEARCH_STEPS.reference()).unwrap();
        assert!(lines_of(&finer[0].deck.runs[0]).contains("tran 1.000000e-12 3.501000e-9 0 3.500000e-12"));
        assert!(finer[0].deck.head.contains(".option reltol=0.0001 trtol=1"), "{}", finer[0].deck.head);
        assert_ne!(finer[0].deck.head, deck.head);
    }

    #[test]
    fn glitch_batches_are_refused_where_they_cannot_run() {
        eprintln!("immunity: a height past the supply, an empty batch and a step setting of zero are refused");
        let description = dfrbp();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let g = glitch("CLK", "clk0_q0", 0.4, 1.3);
        assert!(glitch_loops(&description, &subckt, &corner, &[g], &SEARCH_STEPS).is_err());
        assert!(glitch_loops(&description, &subckt, &corner, &[], &SEARCH_STEPS).is_err());
        let zero = StepSettings { share: 0.0, ..SEARCH_STEPS };
        assert!(glitch_loops(&description, &subckt, &corner, &[glitch("CLK", "clk0_q0", 0.4, 0.6)], &zero).is_err());
        let past = StepSettings { share: 1.5, ..SEARCH_STEPS };
        assert!(glitch_loops(&description, &subckt, &corner, &[glitch("CLK", "clk0_q0", 0.4, 0.6)], &past).is_err());
    }

    #[test]
    fn step_cap_and_share_just_past_each_other() {
        eprintln!("immunity: 0.035 of the width below 1.4286 ns, 50 ps above it; the reference a quarter, the check half");
        let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
        assert!(near(SEARCH_STEPS.max_step_ns(1.4285), 0.0499975));
        assert!(near(SEARCH_STEPS.max_step_ns(1.4286), 0.05));
        assert!(near(SEARCH_STEPS.max_step_ns(0.12), 0.0042));
        assert!(near(SEARCH_STEPS.halved().max_step_ns(2.0), 0.025));
        assert!(near(SEARCH_STEPS.halved().max_step_ns(0.3), 0.00525));
        assert!(near(SEARCH_STEPS.reference().max_step_ns(0.12), 0.00105));
        assert!(near(SEARCH_STEPS.reference().max_step_ns(2.0), 0.0125));
        assert_eq!(SEARCH_STEPS.reference().reltol, 1e-4);
    }

    #[test]
    fn runs_are_sorted_by_state_and_split_evenly() {
        eprintln!("immunity: 36 glitches of four held states in three decks of twelve, each state's runs together");
        let description = dfrbp();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let mut glitches = Vec::new();
        for (k, state) in ["clk0_q0", "clk1_q1", "clk0_q1", "clk1_q0"].iter().cycle().take(36).enumerate() {
            glitches.push(glitch("CLK", state, 0.06 + 0.01 * k as f64, 0.6));
        }
        let loops = glitch_loops(&description, &subckt, &corner, &glitches, &SEARCH_STEPS).unwrap();
        assert_eq!(loops.iter().map(|l| l.members.len()).collect::<Vec<_>>(), [12, 12, 12]);
        let mut all: Vec<usize> = loops.iter().flat_map(|l| l.members.clone()).collect();
        all.sort();
        assert_eq!(all, (0..36).collect::<Vec<_>>());

        // four states, so at most four resets over the three decks and one or two in each
        let resets: usize =
            loops.iter().map(|l| l.deck.text(&(0..l.deck.runs.len()).collect::<Vec<_>>()).matches("\nreset\n").count()).sum();
        assert!(resets <= 4 + 2, "{resets} resets");
        for l in &loops {
            assert_eq!(l.deck.head, loops[0].deck.head, "one shared text for every deck");
            for (check, member) in l.checks.iter().zip(&l.members) {
                assert_eq!(check.label, glitches[*member].label());
            }
        }
    }

    #[test]
    fn a_run_keeps_its_key_text_in_any_deck_and_order() {
        eprintln!("immunity: a glitch's run text keys the same alone, after another state and after its own");
        let description = dfrbp();
        let subckt = crate::kit::dfrbp_ports_for_tests();
        let corner = crate::corner::nominal_for_tests();
        let a = glitch("CLK", "clk0_q0", 0.25, 0.773);
        let b = glitch("CLK", "clk1_q1", 0.13, 1.186);
        let alone = glitch_loops(&description, &subckt, &corner, std::slice::from_ref(&a), &SEARCH_STEPS).unwrap();
        let pair = glitch_loops(&description, &subckt, &corner, &[b.clone(), a.clone()], &SEARCH_STEPS).unwrap();
        assert_eq!(pair.len(), 1);
        let position = pair[0].members.iter().position(|m| *m == 1).unwrap();
        assert_eq!(alone[0].deck.run_key_text(0), pair[0].deck.run_key_text(position));

        // the run resets wherever the state before it differs, and the text says so
        let both = pair[0].deck.text(&[0, 1]);
        let reversed = pair[0].deck.text(&[1, 0]);
        assert_eq!(both.matches("\nreset\n").count(), 2, "{both}");
        assert_eq!(reversed.matches("\nreset\n").count(), 2, "{reversed}");
        let again = pair[0].deck.text(&[position, position]);
        assert_eq!(again.matches("\nreset\n").count(), 1, "{again}");
    }

    #[test]
    fn markers_follow_the_glitch_and_its_settle() {
        eprintln!("immunity: markers name pin, state, levels, width, height and settle, and differ where any of them does");
        let a = glitch("CLK", "clk0_q0", 0.25, 0.773);
        assert_eq!(a.marker(), "occn-point CLK/clk0_q0/CLK=0+D=1+RESET_B=1/up/w0.25/h7.730000e-1/s1");
        let mut long = a.clone();
        long.settle_factor = 4.0;
        let mut higher = a.clone();
        higher.height_v = 0.7731;
        assert_ne!(a.marker(), long.marker());
        assert_ne!(a.marker(), higher.marker());
    }

    #[test]
    fn a_wrong_held_state_is_named_before_the_outcome() {
        eprintln!("immunity: a loop node off its rail before the glitch fails, naming the node");
        let check = RunCheck {
            label: "RESET_B glitch".into(),
            levels: vec![("lvl_0".into(), "Q".into(), true), ("lvl_1".into(), "net5".into(), true)],
            stored: true,
            vdd: 1.2,
        };
        let output = |values: &[(&str, f64)]| SpiceOutput {
            values: values.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
            not_reached: Default::default(),
            analysis_seconds: 0.1,
        };
        let ok = read_run(&check, &output(&[("lvl_0", 1.19), ("lvl_1", 1.081), ("end", 0.01)])).unwrap();
        assert_eq!(ok, Outcome::Flipped);
        let held = read_run(&check, &output(&[("lvl_0", 1.19), ("lvl_1", 1.081), ("end", 1.19)])).unwrap();
        assert_eq!(held, Outcome::Held);
        let err = read_run(&check, &output(&[("lvl_0", 1.19), ("lvl_1", 1.079), ("end", 0.01)])).unwrap_err();
        assert!(err.0.contains("net5 is at 1.079 V"), "{err}");
        assert!(read_run(&check, &output(&[("lvl_0", 1.19), ("lvl_1", 1.2)])).is_err());
    }
}
