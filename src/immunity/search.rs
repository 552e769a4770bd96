// Immunity searches
use std::collections::BTreeMap;

use super::decks::{Glitch, SEARCH_STEPS, StepSettings, glitch_loops, read_run};
use super::{Failure, Flag, Immunity, ManifestRow, Outcome, Point, Table, Use, direction_name, quantise, tolerance, width_text};
use super::{KNEE_RATIO, MAX_POINTS, MAX_ROUNDS, NARROWEST_NS, RESOLUTION_V, RETRY_FACTOR, WIDTH_QUANTUM_NS, WIDTHS_NS};
use crate::cell::{Case, Description};
use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::fail;
use crate::kit::Subckt;
use crate::spice::deck::LoopDeck;
use crate::spice::pool::Runner;

/// Search rounds of one cell and corner, knee search, bisection and refinement together
pub const MAX_SEARCH_ROUNDS: usize = 120;

fn width_key(width_ns: f64) -> i64 {
    (width_ns / WIDTH_QUANTUM_NS).round() as i64
}

/// Bisection on height at one width. `lo` never flipped and `hi` flipped.
#[derive(Debug, Clone)]
struct Bisection {
    width_ns: f64,
    lo: f64,
    hi: f64,
    rounds: usize,
    flag: Flag,
    used: Use,
    role: Role,
    long_settle: bool,
    done: bool,
}

/// Place of a bisection in its table
#[derive(Debug, Clone, Copy, PartialEq)]
enum Role {
    /// A width of the table
    Table,
    /// A refinement probe between two table widths, not decided yet
    Probe { left: f64, right: f64 },
    /// A probe that interpolation met, kept only in the manifest
    Passed,
}

impl Bisection {
    fn new(width_ns: f64, lo: f64, hi: f64, flag: Flag, used: Use, role: Role) -> Bisection {
        Bisection { width_ns, lo, hi, rounds: 0, flag, used, role, long_settle: false, done: hi - lo <= RESOLUTION_V }
    }

    fn height(&self) -> f64 {
        (self.lo + self.hi) / 2.0
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Stage {
    /// Full height at the widest width
    First,
    /// Search on width at full height for the narrowest width that flips
    Knee,
    /// Bisections on height at the knee and the widths above it, then refinement
    Heights,
    Done,
}

/// One request of a round: the glitch and the bisection it feeds (None for a full-height run)
#[derive(Debug, Clone)]
struct Request {
    glitch: Glitch,
    bisection: Option<usize>,
}

/// Every search of one case
#[derive(Debug, Clone)]
struct CaseSearch {
    case: Case,
    closed_state: bool,
    vdd: f64,
    stage: Stage,
    /// Widest width known to hold and narrowest known to flip at full height
    hold: Option<f64>,
    flip: Option<f64>,
    knee: Option<f64>,
    full_long_settle: bool,
    bisections: Vec<Bisection>,
    /// Intervals between table widths that refinement has passed
    passed: Vec<(i64, i64)>,
    runs: BTreeMap<i64, usize>,
    keys: BTreeMap<i64, String>,
    manifest: Vec<(f64, Use)>,
}

/// Widths of the knee search at full height, narrowest first
fn ladder() -> Vec<f64> {
    let mut widths = vec![NARROWEST_NS];
    widths.extend(WIDTHS_NS);
    widths
}

impl CaseSearch {
    fn new(case: Case, closed_state: bool, vdd: f64) -> CaseSearch {
        CaseSearch {
            case,
            closed_state,
            vdd,
            stage: Stage::First,
            hold: None,
            flip: None,
            knee: None,
            full_long_settle: false,
            bisections: Vec::new(),
            passed: Vec::new(),
            runs: BTreeMap::new(),
            keys: BTreeMap::new(),
            manifest: Vec::new(),
        }
    }

    fn glitch(&self, width_ns: f64, height_v: f64, long_settle: bool) -> Glitch {
        Glitch { case: self.case.clone(), width_ns, height_v, settle_factor: if long_settle { RETRY_FACTOR } else { 1.0 } }
    }

    fn widest() -> f64 {
        WIDTHS_NS[WIDTHS_NS.len() - 1]
    }

    /// Next width of the knee search, or None once the knee is found
    fn knee_width(&self) -> Option<f64> {
        let flip = self.flip.expect("the knee search starts from a flip");
        let inside: Vec<f64> = ladder().into_iter().filter(|w| *w < flip && self.hold.is_none_or(|h| *w > h)).collect();
        if !inside.is_empty() {
            return Some(inside[(inside.len() - 1) / 2]);
        }
        let hold = self.hold?;
        if flip / hold <= KNEE_RATIO {
            return None;
        }
        let middle = quantise((hold * flip).sqrt());
        (middle > hold && middle < flip).then_some(middle)
    }

    fn requests(&self) -> Vec<Request> {
        match self.stage {
            Stage::First => vec![Request { glitch: self.glitch(Self::widest(), self.vdd, self.full_long_settle), bisection: None }],
            Stage::Knee => match self.knee_width() {
                Some(w) => vec![Request { glitch: self.glitch(w, self.vdd, self.full_long_settle), bisection: None }],
                None => Vec::new(),
            },
            Stage::Heights => self
                .bisections
                .iter()
                .enumerate()
                .filter(|(_, b)| !b.done)
                .map(|(i, b)| Request { glitch: self.glitch(b.width_ns, b.height(), b.long_settle), bisection: Some(i) })
                .collect(),
            Stage::Done => Vec::new(),
        }
    }

    fn record(&mut self, width_ns: f64, used: Use, key: &str) {
        *self.runs.entry(width_key(width_ns)).or_default() += 1;
        self.keys.insert(width_key(width_ns), key.to_string());
        if !self.manifest.iter().any(|(w, u)| width_key(*w) == width_key(width_ns) && *u == used) {
            self.manifest.push((width_ns, used));
        }
    }

    /// Take the outcome of one request
    fn feed(&mut self, request: &Request, outcome: Outcome, key: &str) -> Result<()> {
        let label = request.glitch.label();
        match request.bisection {
            None => {
                self.record(request.glitch.width_ns, Use::FullHeight, key);
                match outcome {
                    Outcome::Unresolved if !self.full_long_settle => self.full_long_settle = true,
                    Outcome::Unresolved => {
                        fail!("{label}: the output was unresolved twice, the second time after a settle {RETRY_FACTOR} times as long")
                    }
                    Outcome::Held => {
                        self.full_long_settle = false;
                        self.hold = Some(request.glitch.width_ns);
                    }
                    Outcome::Flipped => {
                        self.full_long_settle = false;
                        self.flip = Some(request.glitch.width_ns);
                    }
                }
            }
            Some(index) => {
                let used = self.bisections[index].used;
                self.record(request.glitch.width_ns, used, key);
                let b = &mut self.bisections[index];
                match outcome {
                    Outcome::Unresolved if !b.long_settle => {
                        b.long_settle = true;
                        return Ok(());
                    }
                    Outcome::Unresolved => {
                        fail!("{label}: the output was unresolved twice, the second time after a settle {RETRY_FACTOR} times as long")
                    }
                    Outcome::Held => b.lo = request.glitch.height_v,
                    Outcome::Flipped => b.hi = request.glitch.height_v,
                }
                b.long_settle = false;
                b.rounds += 1;
                if b.hi - b.lo <= RESOLUTION_V {
                    b.done = true;
                } else if b.rounds >= MAX_ROUNDS {
                    fail!("{label}: the height bisection is still {:.2} mV wide after {MAX_ROUNDS} rounds", (b.hi - b.lo) * 1e3);
                }
            }
        }
        Ok(())
    }

    /// Move to the next stage once the current one has nothing left to run
    fn advance(&mut self) -> Result<()> {
        loop {
            match self.stage {
                Stage::First => {
                    if self.full_long_settle || (self.hold.is_none() && self.flip.is_none()) {
                        return Ok(());
                    }
                    if self.flip.is_some() {
                        self.stage = Stage::Knee;
                    } else {
                        self.stage = Stage::Done;
                        return Ok(());
                    }
                }
                Stage::Knee => {
                    if self.full_long_settle || self.knee_width().is_some() {
                        return Ok(());
                    }
                    let knee = self.flip.expect("flipped");
                    self.knee = Some(knee);
                    self.bisections.push(Bisection::new(knee, 0.0, self.vdd, Flag::Knee, Use::Bisection, Role::Table));
                    for w in WIDTHS_NS.iter().copied().filter(|w| width_key(*w) > width_key(knee)) {
                        self.bisections.push(Bisection::new(w, 0.0, self.vdd, Flag::Measured, Use::Bisection, Role::Table));
                    }
                    self.stage = Stage::Heights;
                }
                Stage::Heights => {
                    if self.bisections.iter().any(|b| !b.done) {
                        return Ok(());
                    }
                    self.settle_probes();
                    if !self.open_probes() {
                        self.stage = Stage::Done;
                    }
                    return Ok(());
                }
                Stage::Done => return Ok(()),
            }
        }
    }

    /// Bisections that belong to the table: the knee, the widths above it and every probe that
    /// joined
    fn table_bisections(&self) -> Vec<&Bisection> {
        let mut kept: Vec<&Bisection> = self.bisections.iter().filter(|b| b.done && b.role == Role::Table).collect();
        kept.sort_by(|a, b| a.width_ns.total_cmp(&b.width_ns));
        kept
    }

    /// Decide every finished probe: it joins the table where linear interpolation between its
    /// neighbours misses it by more than half the tolerance, and otherwise passes the interval
    fn settle_probes(&mut self) {
        let heights: Vec<(f64, f64)> = self.table_bisections().iter().map(|b| (b.width_ns, b.lo)).collect();
        let find = |w: f64| heights.iter().find(|(x, _)| width_key(*x) == width_key(w)).map(|(_, h)| *h);
        for b in self.bisections.iter_mut().filter(|b| b.done) {
            let Role::Probe { left, right } = b.role else { continue };
            let (Some(h_left), Some(h_right)) = (find(left), find(right)) else { continue };
            let share = (b.width_ns - left) / (right - left);
            let interpolated = h_left + share * (h_right - h_left);
            if (interpolated - b.lo).abs() > tolerance(b.lo) / 2.0 {
                b.role = Role::Table;
            } else {
                b.role = Role::Passed;
                self.passed.push((width_key(left), width_key(right)));
            }
        }
    }

    /// Start a probe in every interval whose ends differ by more than the tolerance, until the
    /// table is full. Returns whether a probe is open.
    fn open_probes(&mut self) -> bool {
        let points: Vec<(f64, f64, f64)> = self.table_bisections().iter().map(|b| (b.width_ns, b.lo, b.hi)).collect();
        // The flagged widths below the knee count toward the table's size
        let below = self.knee.map_or(0, |knee| WIDTHS_NS.iter().filter(|w| width_key(**w) < width_key(knee)).count());
        let mut count = points.len() + below;
        let mut started = false;
        for pair in points.windows(2) {
            let ((wa, lo_a, hi_a), (wb, lo_b, _)) = (pair[0], pair[1]);
            let key = (width_key(wa), width_key(wb));
            if self.passed.contains(&key) || count >= MAX_POINTS {
                continue;
            }
            let probing = self.bisections.iter().any(|b| match b.role {
                Role::Probe { left, right } => (width_key(left), width_key(right)) == key,
                _ => false,
            });
            if probing || (lo_a - lo_b).abs() <= tolerance(lo_a.min(lo_b)) {
                continue;
            }
            let middle = quantise((wa * wb).sqrt());
            if !(middle > wa && middle < wb) {
                continue;
            }

            // The curve falls with width, so the neighbours bracket the probe
            let (lo, hi) = if lo_b < hi_a { (lo_b, hi_a) } else { (0.0, self.vdd) };
            self.bisections.push(Bisection::new(middle, lo, hi, Flag::Measured, Use::Refinement, Role::Probe { left: wa, right: wb }));
            count += 1;
            started = true;
        }
        started || self.bisections.iter().any(|b| !b.done)
    }

    /// The finished table and this case's manifest rows
    fn finish(&self, cell: &str, corner: &str, observed: &str) -> Result<(Table, Vec<ManifestRow>)> {
        if self.stage != Stage::Done {
            fail!("{}: the search did not finish", self.case.label());
        }
        let key_at = |w: f64| self.keys.get(&width_key(w)).cloned();
        let runs_at = |w: f64| self.runs.get(&width_key(w)).copied().unwrap_or(0);
        let mut points = Vec::new();
        let mut manifest = self.manifest.clone();
        match self.knee {
            None => {
                // No flip at full height and the widest width: nothing narrower flips either
                let run = key_at(Self::widest()).ok_or_else(|| Error(format!("{}: no full-height run", self.case.label())))?;
                for w in WIDTHS_NS {
                    points.push(Point { width_ns: w, height_v: self.vdd, flag: Flag::NoFlip, runs: runs_at(w), run: run.clone() });
                    if runs_at(w) == 0 {
                        manifest.push((w, Use::Inferred));
                    }
                }
            }
            Some(knee) => {
                for w in WIDTHS_NS.iter().copied().filter(|w| width_key(*w) < width_key(knee)) {
                    let run = match key_at(w) {
                        Some(run) => run,
                        None => {
                            manifest.push((w, Use::Inferred));
                            let hold = self.hold.and_then(key_at);
                            hold.ok_or_else(|| Error(format!("{}: no run held below the knee", self.case.label())))?
                        }
                    };
                    points.push(Point { width_ns: w, height_v: self.vdd, flag: Flag::BelowKnee, runs: runs_at(w), run });
                }
                for b in self.table_bisections() {
                    let run = key_at(b.width_ns).ok_or_else(|| {
                        Error(format!("{}: no run settled the point at {} ns", self.case.label(), width_text(b.width_ns)))
                    })?;
                    points.push(Point { width_ns: b.width_ns, height_v: b.lo, flag: b.flag, runs: runs_at(b.width_ns), run });
                }
            }
        }
        points.sort_by(|a, b| a.width_ns.total_cmp(&b.width_ns));
        let table = Table {
            cell: cell.to_string(),
            corner: corner.to_string(),
            pin: self.case.pin.clone(),
            state: self.case.state.clone(),
            levels: self.case.levels_text(),
            held_high: self.case.held(),
            stored: self.case.stored,
            observed: observed.to_string(),
            closed_state: self.closed_state,
            vdd: self.vdd,
            points,
        };
        table.check()?;
        Ok((table, self.rows(cell, corner, manifest)))
    }

    /// Manifest rows of the widths that the search has run so far
    fn manifest_rows(&self, cell: &str, corner: &str) -> Vec<ManifestRow> {
        self.rows(cell, corner, self.manifest.clone())
    }

    fn rows(&self, cell: &str, corner: &str, mut manifest: Vec<(f64, Use)>) -> Vec<ManifestRow> {
        manifest.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
        manifest
            .into_iter()
            .map(|(w, used)| ManifestRow {
                cell: cell.to_string(),
                corner: corner.to_string(),
                pin: self.case.pin.clone(),
                state: self.case.state.clone(),
                levels: self.case.levels_text(),
                direction: direction_name(self.case.held()).to_string(),
                width_ns: w,
                used,
            })
            .collect()
    }
}

/// Run the searches of every case of every input pin of one cell at one corner, one round at a
/// time, each glitch a run of its own in the round's loop decks. A run that fails stops its own
/// case, and every table of that case's pin is left out.
pub fn characterise(description: &Description, subckt: &Subckt, corner: &Corner, runner: &Runner) -> Result<Immunity> {
    let mut tally = Immunity::default();
    let mut result = search_all(description, &corner.name, corner.vdd, |glitches| {
        run_glitches(description, subckt, corner, runner, glitches, &SEARCH_STEPS, &mut tally)
    })?;
    result.runs = tally.runs;
    result.decks = tally.decks;
    result.analysis_seconds = tally.analysis_seconds;
    Ok(result)
}

/// The searches of every case of one cell, one round at a time, with `run` giving each glitch of
/// a round its outcome and run key, or the failure of its run
fn search_all(
    description: &Description,
    corner: &str,
    vdd: f64,
    mut run: impl FnMut(&[Glitch]) -> Result<Vec<Result<(Outcome, String)>>>,
) -> Result<Immunity> {
    let mut searches = Vec::new();
    for pin in &description.inputs {
        for case in description.immunity_cases(pin)? {
            searches.push(CaseSearch::new(case, description.is_data(pin), vdd));
        }
    }
    let mut failed: Vec<Option<String>> = vec![None; searches.len()];
    for round in 1.. {
        if round > MAX_SEARCH_ROUNDS {
            fail!("{} at {corner}: the immunity searches did not finish in {MAX_SEARCH_ROUNDS} rounds", description.name);
        }
        for (search, failure) in searches.iter_mut().zip(&failed) {
            if failure.is_none() {
                search.advance()?;
            }
        }
        let requests: Vec<(usize, Request)> = searches
            .iter()
            .enumerate()
            .filter(|(s, _)| failed[*s].is_none())
            .flat_map(|(s, search)| search.requests().into_iter().map(move |r| (s, r)))
            .collect();
        if requests.is_empty() {
            break;
        }
        let glitches: Vec<Glitch> = requests.iter().map(|(_, r)| r.glitch.clone()).collect();
        let outcomes = run(&glitches)?;
        if outcomes.len() != glitches.len() {
            fail!("{} at {corner}: {} outcomes for {} glitches in round {round}", description.name, outcomes.len(), glitches.len());
        }
        let mut errors = Vec::new();
        for ((s, request), outcome) in requests.iter().zip(outcomes) {
            match outcome {
                Ok((outcome, key)) => {
                    if let Err(e) = searches[*s].feed(request, outcome, &key) {
                        errors.push(e.0);
                    }
                }
                Err(e) => {
                    if failed[*s].is_none() {
                        failed[*s] = Some(e.0);
                    }
                }
            }
        }
        if !errors.is_empty() {
            fail!("{} at {corner}: {} immunity searches failed in round {round}:\n{}", description.name, errors.len(), errors.join("\n"));
        }
    }

    // Keep the tables of every pin whose cases all finished
    let mut result = Immunity::default();
    let failed_pins: Vec<&str> = searches.iter().zip(&failed).filter(|(_, f)| f.is_some()).map(|(s, _)| s.case.pin.as_str()).collect();
    for (search, failure) in searches.iter().zip(&failed) {
        if let Some(reason) = failure {
            result.failures.push(Failure { pin: search.case.pin.clone(), case: search.case.label(), reason: reason.clone() });
            result.manifest.extend(search.manifest_rows(&description.name, corner));
            continue;
        }
        let (table, rows) = search.finish(&description.name, corner, &description.observed)?;
        if !failed_pins.contains(&table.pin.as_str()) {
            result.tables.push(table);
        }
        result.manifest.extend(rows);
    }
    Ok(result)
}

/// Run a batch of glitches, each alone in a run of the batch's loop decks, and give each its
/// outcome and the first 12 characters of its run's cache key, or the failure of its run
pub fn run_batch(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    runner: &Runner,
    glitches: &[Glitch],
    steps: &StepSettings,
) -> Result<Vec<Result<(Outcome, String)>>> {
    run_glitches(description, subckt, corner, runner, glitches, steps, &mut Immunity::default())
}

fn run_glitches(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    runner: &Runner,
    glitches: &[Glitch],
    steps: &StepSettings,
    tally: &mut Immunity,
) -> Result<Vec<Result<(Outcome, String)>>> {
    let loops = glitch_loops(description, subckt, corner, glitches, steps)?;
    let decks: Vec<LoopDeck> = loops.iter().map(|l| l.deck.clone()).collect();
    let results = runner.run_loops_read(&decks, |d, r, output| {
        let outcome = read_run(&loops[d].checks[r], output)?;
        Ok((outcome, runner.run_key(&decks[d], r)?[..12].to_string(), output.analysis_seconds))
    });
    let mut outcomes: Vec<Option<Result<(Outcome, String)>>> = glitches.iter().map(|_| None).collect();
    tally.decks += loops.len();
    for ((l, deck), runs) in loops.iter().zip(&decks).zip(results) {
        for ((member, result), marker) in l.members.iter().zip(runs).zip(deck.runs.iter().map(|r| &r.marker)) {
            tally.runs += 1;
            outcomes[*member] = Some(match result {
                Ok((outcome, key, seconds)) => {
                    tally.analysis_seconds += seconds;
                    Ok((outcome, key))
                }
                Err(e) => Err(Error(format!("{}: run {marker} of deck {}: {e}", glitches[*member].label(), deck.name))),
            });
        }
    }
    outcomes.into_iter().map(|o| o.ok_or_else(|| Error("a glitch of the batch was not run".into()))).collect()
}

/// Bisect the heights of several cases and widths side by side, each glitch alone in a run, with
/// the given step settings, until every bracket is at most `resolution_v` wide. An unresolved end
/// is run again with the long settle, and a second one is an error. Returns the highest height
/// that held and the lowest that flipped at each point.
pub fn bisect(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    runner: &Runner,
    targets: &[(Case, f64)],
    steps: &StepSettings,
    resolution_v: f64,
) -> Result<Vec<(f64, f64)>> {
    if !(resolution_v > 0.0 && resolution_v.is_finite()) {
        fail!("bisection resolution {resolution_v} V must be finite and positive");
    }
    let vdd = corner.vdd;
    let most = (vdd / resolution_v).log2().ceil() as usize + 1;
    let mut brackets: Vec<(f64, f64)> = targets.iter().map(|_| (0.0, vdd)).collect();
    let mut long: Vec<bool> = targets.iter().map(|_| false).collect();
    let mut rounds = 0;
    loop {
        let open: Vec<usize> = (0..targets.len()).filter(|i| brackets[*i].1 - brackets[*i].0 > resolution_v).collect();
        if open.is_empty() {
            return Ok(brackets);
        }
        rounds += 1;
        if rounds > 2 * most {
            fail!("{} at {}: bisections still open after {} rounds", description.name, corner.name, 2 * most);
        }
        let glitches: Vec<Glitch> = open
            .iter()
            .map(|&i| Glitch {
                case: targets[i].0.clone(),
                width_ns: targets[i].1,
                height_v: (brackets[i].0 + brackets[i].1) / 2.0,
                settle_factor: if long[i] { RETRY_FACTOR } else { 1.0 },
            })
            .collect();
        let outcomes = run_glitches(description, subckt, corner, runner, &glitches, steps, &mut Immunity::default())?;
        for ((&i, glitch), outcome) in open.iter().zip(&glitches).zip(outcomes) {
            match outcome?.0 {
                Outcome::Unresolved if !long[i] => long[i] = true,
                Outcome::Unresolved => fail!("{}: the output was unresolved twice", glitch.label()),
                Outcome::Held => (brackets[i].0, long[i]) = (glitch.height_v, false),
                Outcome::Flipped => (brackets[i].1, long[i]) = (glitch.height_v, false),
            }
        }
    }
}

/// Knee of one case on its own, as the search finds it: the narrowest width that flips at full
/// height, or None where the widest width holds
pub fn knee(
    description: &Description,
    subckt: &Subckt,
    corner: &Corner,
    runner: &Runner,
    case: &Case,
    steps: &StepSettings,
) -> Result<Option<f64>> {
    let mut search = CaseSearch::new(case.clone(), description.is_data(&case.pin), corner.vdd);
    for _ in 0..MAX_SEARCH_ROUNDS {
        search.advance()?;
        if matches!(search.stage, Stage::Heights | Stage::Done) {
            return Ok(search.knee);
        }
        for request in search.requests() {
            let (outcome, key) =
                run_glitches(description, subckt, corner, runner, std::slice::from_ref(&request.glitch), steps, &mut Immunity::default())?
                    .remove(0)?;
            search.feed(&request, outcome, &key)?;
        }
    }
    fail!("{}: the knee search did not finish in {MAX_SEARCH_ROUNDS} rounds", case.label())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dfrbp() -> Description {
        Description::embedded("sg13g2_dfrbp_1").unwrap()
    }

    fn search(pin: &str, state: &str, vdd: f64) -> CaseSearch {
        let case = dfrbp().case_with(pin, state, None, &[]).unwrap();
        CaseSearch::new(case, false, vdd)
    }

    /// Run a search to its end, answering each request with `answer(width, height)`
    fn drive(search: &mut CaseSearch, answer: impl Fn(f64, f64) -> Outcome) -> Result<usize> {
        let mut runs = 0;
        for _ in 0..MAX_SEARCH_ROUNDS {
            search.advance()?;
            let requests = search.requests();
            if requests.is_empty() {
                return Ok(runs);
            }
            for r in &requests {
                runs += 1;
                search.feed(r, answer(r.glitch.width_ns, r.glitch.height_v), "0123456789ab")?;
            }
        }
        panic!("search did not end");
    }

    /// A cell model for whole searches: CLK and RESET_B with Q = 1 flip above a height that falls
    /// with width past a 0.1 ns knee, and nothing else flips
    fn model(glitch: &Glitch) -> Outcome {
        let flips = glitch.case.pin == "CLK" || (glitch.case.pin == "RESET_B" && glitch.case.stored && glitch.case.held());
        let threshold = 0.5 + 0.05 / glitch.width_ns;
        if flips && glitch.width_ns > 0.1 && glitch.height_v > threshold { Outcome::Flipped } else { Outcome::Held }
    }

    /// Every search of sg13g2_dfrbp_1 on the model, with every run of the cases that `failing`
    /// picks failing from round `from` on
    fn search_with_failures(failing: impl Fn(&Glitch) -> bool, from: usize) -> Immunity {
        let mut round = 0;
        search_all(&dfrbp(), "nominal", 1.2, |glitches| {
            round += 1;
            Ok(glitches
                .iter()
                .map(|g| {
                    if round >= from && failing(g) {
                        Err(Error(format!("ngspice aborted the run: line 9: `doAnalyses: TRAN:  Timestep too small` in round {round}")))
                    } else {
                        Ok((model(g), "0123456789ab".to_string()))
                    }
                })
                .collect())
        })
        .unwrap()
    }

    fn pins(immunity: &Immunity) -> std::collections::BTreeSet<String> {
        immunity.tables.iter().map(|t| t.pin.clone()).collect()
    }

    #[test]
    fn a_second_unresolved_end_is_an_error() {
        eprintln!("immunity: an unresolved end is run again with a long settle, and a second one fails");
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        s.advance().unwrap();
        let first = s.requests();
        assert_eq!(first[0].glitch.settle_factor, 1.0);
        s.feed(&first[0], Outcome::Unresolved, "k").unwrap();
        s.advance().unwrap();
        let again = s.requests();
        assert_eq!(again[0].glitch.settle_factor, RETRY_FACTOR);
        assert_eq!(again[0].glitch.width_ns, first[0].glitch.width_ns);
        assert!(again[0].glitch.settle_ns() > 4.0 * first[0].glitch.settle_ns() - 1e-12);
        let err = s.feed(&again[0], Outcome::Unresolved, "k").unwrap_err();
        assert!(err.0.contains("unresolved twice"), "{err}");

        // The same in a height bisection
        let mut b = search("RESET_B", "clk0_q1", 1.2);
        b.stage = Stage::Heights;
        b.bisections = vec![Bisection::new(0.5, 0.0, 1.2, Flag::Measured, Use::Bisection, Role::Table)];
        let r = b.requests();
        b.feed(&r[0], Outcome::Unresolved, "k").unwrap();
        let r = b.requests();
        assert_eq!(r[0].glitch.settle_factor, RETRY_FACTOR);
        assert!(b.feed(&r[0], Outcome::Unresolved, "k").is_err());
    }

    #[test]
    fn bisection_ends_at_a_millivolt_and_after_twelve_rounds() {
        eprintln!("immunity: 1.2 V closes to 1 mV in 11 rounds; a 4.5 V bracket is still 1.1 mV wide after 12 and fails");
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        s.stage = Stage::Heights;
        s.bisections = vec![Bisection::new(0.5, 0.0, 1.2, Flag::Measured, Use::Bisection, Role::Table)];
        let mut rounds = 0;
        while s.bisections[0].done == false {
            let r = s.requests();
            let o = if r[0].glitch.height_v > 0.6789 { Outcome::Flipped } else { Outcome::Held };
            s.feed(&r[0], o, "k").unwrap();
            rounds += 1;
        }
        let b = &s.bisections[0];
        assert_eq!(rounds, 11);
        assert!(b.hi - b.lo <= RESOLUTION_V && b.lo <= 0.6789 && b.hi > 0.6789, "{} to {}", b.lo, b.hi);

        let mut wide = search("RESET_B", "clk0_q1", 4.5);
        wide.stage = Stage::Heights;
        wide.bisections = vec![Bisection::new(0.5, 0.0, 4.5, Flag::Measured, Use::Bisection, Role::Table)];
        let mut last = Ok(());
        for _ in 0..MAX_ROUNDS {
            let r = wide.requests();
            last = wide.feed(&r[0], Outcome::Held, "k");
        }
        let err = last.unwrap_err();
        assert!(err.0.contains("after 12 rounds"), "{err}");
    }

    #[test]
    fn knee_of_a_case_that_flips_only_at_the_widest_width() {
        eprintln!("immunity: every narrower width holds, so the knee is 2 ns and the ladder below it is flagged");
        let mut s = search("CLK", "clk0_q0", 1.2);
        drive(&mut s, |w, h| if w >= 2.0 && h > 0.7 { Outcome::Flipped } else { Outcome::Held }).unwrap();
        let (t, manifest) = s.finish("c", "nominal", "Q").unwrap();
        let flags: Vec<(String, Flag)> = t.points.iter().map(|p| (width_text(p.width_ns), p.flag)).collect();
        eprintln!("immunity: {flags:?}");
        assert_eq!(t.knee().unwrap().width_ns, 2.0);
        assert_eq!(t.points.len(), 6);
        assert!(t.points[..5].iter().all(|p| p.flag == Flag::BelowKnee && p.height_v == 1.2));
        let knee = t.knee().unwrap();
        assert!(knee.height_v <= 0.7 && knee.height_v > 0.699, "{}", knee.height_v);

        // The search closed in on 2 ns from below, within the knee ratio
        let held: Vec<f64> = manifest.iter().filter(|r| r.used == Use::FullHeight && r.width_ns < 2.0).map(|r| r.width_ns).collect();
        let widest_held = held.iter().copied().fold(0.0, f64::max);
        assert!(2.0 / widest_held <= KNEE_RATIO, "{held:?}");
        for p in &t.points {
            assert!(manifest.iter().any(|r| width_text(r.width_ns) == width_text(p.width_ns)), "{} ns not in the manifest", p.width_ns);
        }
    }

    #[test]
    fn knee_search_ends_just_inside_the_knee_ratio() {
        eprintln!("immunity: 1.0199 over 1 ns ends the knee search, 1.0201 over 1 ns asks for one more width");
        let mut s = search("CLK", "clk0_q0", 1.2);
        s.stage = Stage::Knee;
        s.hold = Some(1.0);
        s.flip = Some(1.0199);
        assert_eq!(s.knee_width(), None);
        s.flip = Some(1.0201);
        let next = s.knee_width().unwrap();
        assert!(next > 1.0 && next < 1.0201, "{next}");
    }

    #[test]
    fn refinement_stops_at_sixteen_widths() {
        eprintln!("immunity: a curve that bends everywhere fills the table to 16 widths, the flagged ones below the knee counted");
        let curve = |w: f64| (0.9 + 0.25 * (w * 40.0).sin()).clamp(0.2, 1.19);
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        drive(&mut s, |w, h| if w >= 0.1 && h > curve(w) { Outcome::Flipped } else { Outcome::Held }).unwrap();
        let (t, _) = s.finish("c", "nominal", "Q").unwrap();
        eprintln!("immunity: {} widths, {} below the knee", t.points.len(), t.points.iter().filter(|p| p.flag == Flag::BelowKnee).count());
        assert_eq!(t.points.len(), MAX_POINTS);
    }

    #[test]
    fn case_that_never_flips_holds_the_supply_everywhere() {
        eprintln!("immunity: one run at full height and 2 ns; every width holds the supply, flagged");
        let mut s = search("RESET_B", "clk0_q0", 1.2);
        let runs = drive(&mut s, |_, _| Outcome::Held).unwrap();
        assert_eq!(runs, 1);
        let (t, manifest) = s.finish("c", "nominal", "Q").unwrap();
        assert_eq!(t.widths(), WIDTHS_NS.to_vec());
        assert!(t.points.iter().all(|p| p.flag == Flag::NoFlip && p.height_v == 1.2));
        assert_eq!(manifest.iter().filter(|r| r.used == Use::Inferred).count(), 5);
        assert_eq!(manifest.iter().filter(|r| r.used == Use::FullHeight).count(), 1);
    }

    #[test]
    fn refinement_joins_a_probe_that_interpolation_misses() {
        eprintln!("immunity: a curve that bends between 0.25 and 0.5 ns gets a probe there, and a straight stretch does not");
        // Height falls as 0.3 / width down to 0.6 V, which bends most at the narrow end
        let curve = |w: f64| (0.3 / w).max(0.6).min(1.19);
        let mut s = search("RESET_B", "clk0_q1", 1.2);
        drive(&mut s, |w, h| if w >= 0.1 && h > curve(w) { Outcome::Flipped } else { Outcome::Held }).unwrap();
        let (t, manifest) = s.finish("c", "nominal", "Q").unwrap();
        let widths: Vec<String> = t.points.iter().map(|p| width_text(p.width_ns)).collect();
        eprintln!("immunity: widths {widths:?}");
        assert!(widths.contains(&"0.3536".to_string()), "{widths:?}");
        assert!(t.points.len() <= MAX_POINTS);
        for pair in t.points.windows(2).filter(|p| !p[0].flag.up_to_supply()) {
            let middle = (pair[0].width_ns * pair[1].width_ns).sqrt();
            let error = t.height_at(middle) - curve(middle);
            assert!(error.abs() <= tolerance(curve(middle)), "{} ns: {error} V", middle);
        }
        assert!(manifest.iter().any(|r| r.used == Use::Refinement));
    }

    #[test]
    fn a_failed_run_stops_its_case_and_leaves_its_pin_out() {
        eprintln!("immunity: a run of RESET_B clk0_q1 that aborts in round 3 fails that case alone, and every RESET_B table is left out");
        let clean = search_with_failures(|_| false, 1);
        assert!(clean.failures.is_empty());
        assert_eq!(clean.tables.len(), 17);

        let failed = search_with_failures(|g| g.case.pin == "RESET_B" && g.case.state == "clk0_q1", 3);
        assert_eq!(failed.failures.len(), 1);
        assert_eq!(failed.failures[0].pin, "RESET_B");
        assert!(failed.failures[0].case.starts_with("RESET_B clk0_q1"), "{:?}", failed.failures);
        assert!(failed.failures[0].reason.contains("Timestep too small` in round 3"), "{:?}", failed.failures);
        assert_eq!(pins(&failed), ["CLK", "D"].iter().map(|p| p.to_string()).collect());

        // The other cases of the rounds that failed are the tables of a clean run
        for table in &failed.tables {
            assert!(clean.tables.contains(table), "{} differs from the clean run", table.label());
        }

        // The widths that the failed case ran stay in the manifest
        assert!(failed.manifest.iter().any(|row| row.pin == "RESET_B" && row.state == "clk0_q1"));
    }

    #[test]
    fn failures_of_either_pin_leave_out_that_pin_only() {
        eprintln!("immunity: a failing CLK case leaves CLK out and keeps RESET_B, and the other way round");
        let clk = search_with_failures(|g| g.case.pin == "CLK" && g.case.state == "clk1_q0", 1);
        assert_eq!(pins(&clk), ["D", "RESET_B"].iter().map(|p| p.to_string()).collect());
        let reset = search_with_failures(|g| g.case.pin == "RESET_B" && g.case.state == "reset", 1);
        assert_eq!(pins(&reset), ["CLK", "D"].iter().map(|p| p.to_string()).collect());
        let both = search_with_failures(|g| g.case.pin != "D" && g.width_ns > 1.5, 1);
        assert_eq!(both.failures.iter().map(|f| f.pin.as_str()).collect::<std::collections::BTreeSet<_>>().len(), 2);
        assert_eq!(pins(&both), ["D"].iter().map(|p| p.to_string()).collect());
    }

    #[test]
    fn a_batch_that_loses_a_glitch_is_an_error() {
        eprintln!("immunity: a round answered with fewer outcomes than glitches fails");
        let error =
            search_all(&dfrbp(), "nominal", 1.2, |glitches| Ok(glitches[1..].iter().map(|g| Ok((model(g), "k".to_string()))).collect()))
                .unwrap_err();
        assert!(error.0.contains("outcomes for"), "{error}");
    }
}
