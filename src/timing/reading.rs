// Reading of timing decks

use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::fail;
use crate::spice::output::SpiceOutput;

use super::{PlanItem, PointPlan, PointResult, TableKey};

/// Level check: every output and storage node must sit within this share of the supply from its
/// rail before the measured edge
const LEVEL_SHARE: f64 = 0.1;

fn value(output: &SpiceOutput, name: &str, deck: &str) -> Result<f64> {
    if output.not_reached.contains(name) {
        fail!("deck {deck}: {name} was not reached");
    }
    output.values.get(name).copied().ok_or_else(|| Error(format!("deck {deck}: no value for {name}")))
}

/// Keep the slower of two measured edges that feed one table, with its own transition.
fn keep_slowest(slowest: &mut BTreeMap<TableKey, (f64, f64)>, key: &TableKey, delay: f64, transition: f64, deck: &str) -> Result<()> {
    if !(delay.is_finite() && transition.is_finite()) {
        fail!(
            "deck {deck}: {} to {} {} delay {delay} ns and transition {transition} ns cannot be compared",
            key.related,
            key.output,
            key.edge
        );
    }
    match slowest.get(key) {
        Some(&(kept, _)) if kept >= delay => {}
        _ => {
            slowest.insert(key.clone(), (delay, transition));
        }
    }
    Ok(())
}

/// Greatest difference between a ramp's charge and the sum of its two halves, relative to the
/// larger of the two. With the midpoint a corner of the ramp, the 30 capacitance decks of the five
/// corners came within 1.21e-4.
pub const CHARGE_AGREEMENT: f64 = 1e-3;

/// Refuse a ramp's charge that its two halves do not add up to.
pub fn check_charge_halves(whole: f64, first: f64, second: f64) -> Result<()> {
    let sum = first + second;
    let difference = (sum - whole).abs() / whole.abs().max(sum.abs());
    if !(difference <= CHARGE_AGREEMENT) {
        fail!(
            "charge {whole:e} C over the ramp and {sum:.6e} C over its two halves ({first:e} C and {second:e} C) differ by {:.3e} of the larger, over the bound of {CHARGE_AGREEMENT:e}",
            difference
        );
    }
    Ok(())
}

/// Capacitance of an input from the charge its source delivers over one ramp, in pF. ngspice
/// counts a source's current positive into its + terminal, so a rising ramp that charges the pin
/// gives a negative integral and a falling ramp a positive one.
pub fn charge_capacitance(charge: f64, edge: &str, vdd: f64, instances: usize) -> Result<f64> {
    let (drawn, expected) = match edge {
        "rise" => (-charge, "negative"),
        "fall" => (charge, "positive"),
        _ => fail!("charge edge {edge} is not rise or fall"),
    };
    if !(drawn.is_finite() && drawn > 0.0) {
        fail!(
            "charge {charge:e} C over a {edge} ramp is zero, not a number or of the wrong sign (it must be {expected} for a pin that draws charge)"
        );
    }
    if !(vdd > 0.0 && instances > 0) {
        fail!("charge over {vdd} V and {instances} instances gives no capacitance");
    }

    // Every instance draws from the same source
    Ok(drawn / vdd / instances as f64 * 1e12)
}

/// Turn one deck's measurements into table values. Every output and storage node is checked at
/// its rail before its edge. Each measured edge feeds every table key that `arc_keys` gives it.
/// A key carries its `when` condition, so the clear arc with CLK high and with CLK low fill
/// tables of their own, each from its own edge. Where several measured edges feed one key, the slowest delay is kept
/// with its own transition.
pub fn read_point(plan: &PointPlan, output: &SpiceOutput, deck: &str) -> Result<PointResult> {
    let mut result = PointResult::default();
    let mut slowest: BTreeMap<TableKey, (f64, f64)> = BTreeMap::new();

    // Check every level before reading any crossing
    let (levels, others): (Vec<&PlanItem>, Vec<&PlanItem>) = plan.items.iter().partition(|i| matches!(i, PlanItem::Level { .. }));
    for item in levels.into_iter().chain(others) {
        match item {
            PlanItem::Level { name, node, expect_high, edge } => {
                let v = value(output, name, deck)?;
                let target = if *expect_high { plan.vdd } else { 0.0 };
                if !((v - target).abs() <= LEVEL_SHARE * plan.vdd) {
                    fail!(
                        "deck {deck}: {node} is at {v:.3} V before edge {edge} where its held state has {}; the cell is in the wrong state",
                        if *expect_high { "1" } else { "0" }
                    );
                }
            }
            PlanItem::Arc { delay, transition, keys } => {
                let d = value(output, delay, deck)? * 1e9;
                let t = value(output, transition, deck)? * 1e9;
                for (name, v) in [(delay, d), (transition, t)] {
                    if !(v.is_finite() && v > 0.0) {
                        fail!("deck {deck}: {name} = {v} ns must be finite and positive");
                    }
                }
                for key in keys {
                    keep_slowest(&mut slowest, key, d, t, deck)?;
                }
            }
            PlanItem::Charge { name, halves, pin, edge } => {
                let q = value(output, name, deck)?;
                let (first, second) = (value(output, &halves[0], deck)?, value(output, &halves[1], deck)?);
                let c = charge_capacitance(q, edge, plan.vdd, plan.instances)
                    .and_then(|c| check_charge_halves(q, first, second).map(|_| c))
                    .map_err(|e| Error(format!("deck {deck}: {name} of {pin}: {e}")))?;
                result.charge_capacitance.insert((pin.clone(), edge.clone()), c);
            }
        }
    }
    result.values = table_values(slowest);
    Ok(result)
}

fn with_kind(key: &TableKey, kind: &str) -> TableKey {
    TableKey { kind: kind.into(), ..key.clone() }
}

/// Table values from the kept delay of each key and its own transition
fn table_values(slowest: BTreeMap<TableKey, (f64, f64)>) -> BTreeMap<TableKey, f64> {
    let mut values = BTreeMap::new();
    for (key, (delay, transition)) in slowest {
        values.insert(with_kind(&key, "transition"), transition);
        values.insert(key, delay);
    }
    values
}

/// Delay and transition of every delay key, from table values that must hold both of each pair
fn value_pairs(values: &BTreeMap<TableKey, f64>, deck: &str) -> Result<BTreeMap<TableKey, (f64, f64)>> {
    let mut pairs = BTreeMap::new();
    for (key, value) in values {
        let partner = match key.kind.as_str() {
            "delay" => with_kind(key, "transition"),
            "transition" => with_kind(key, "delay"),
            _ => fail!(
                "deck {deck}: table key {} to {} {} {} is neither a delay nor a transition",
                key.related,
                key.output,
                key.edge,
                key.kind
            ),
        };
        let Some(other) = values.get(&partner) else {
            fail!("deck {deck}: {} to {} {} has a {} and no {}", key.related, key.output, key.edge, key.kind, partner.kind)
        };
        if key.kind == "delay" {
            pairs.insert(key.clone(), (*value, *other));
        }
    }
    Ok(pairs)
}

/// Add one deck's results to those of its point. Where both hold a delay table key, the slower
/// delay is kept with its own transition, as within one deck.
pub fn merge(into: &mut PointResult, part: PointResult, deck: &str) -> Result<()> {
    let mut slowest = value_pairs(&into.values, deck)?;
    for (key, (delay, transition)) in value_pairs(&part.values, deck)? {
        keep_slowest(&mut slowest, &key, delay, transition, deck)?;
    }
    into.values = table_values(slowest);
    for (key, c) in part.charge_capacitance {
        if into.charge_capacitance.insert(key.clone(), c).is_some() {
            fail!("deck {deck}: charge of {} {} measured twice for one point", key.0, key.1);
        }
    }
    into.analysis_seconds += part.analysis_seconds;
    into.runs += part.runs;
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;

    use super::*;
    use crate::timing::tests::delay_key;

    #[test]
    fn slowest_side_state_wins_in_either_order() {
        eprintln!("timing: the slowest side state's delay and its own transition are kept, in either order");
        let key =
            TableKey { related: "RESET_B".into(), output: "Q".into(), when: String::new(), edge: "fall".into(), kind: "delay".into() };
        for (a, b) in [((2.3e-10, 1.1e-10), (2.4e-10, 1.5e-10)), ((2.4e-10, 1.5e-10), (2.3e-10, 1.1e-10))] {
            let plan = PointPlan {
                items: vec![
                    PlanItem::Arc { delay: "d1".into(), transition: "t1".into(), keys: vec![key.clone()] },
                    PlanItem::Arc { delay: "d2".into(), transition: "t2".into(), keys: vec![key.clone()] },
                ],
                vdd: 1.2,
                instances: 2,
            };
            let mut output = SpiceOutput { values: BTreeMap::new(), not_reached: BTreeSet::new(), analysis_seconds: 1.0 };
            output.values.insert("d1".into(), a.0);
            output.values.insert("t1".into(), a.1);
            output.values.insert("d2".into(), b.0);
            output.values.insert("t2".into(), b.1);
            let r = read_point(&plan, &output, "t").unwrap();
            assert!((r.values[&key] - 0.24).abs() < 1e-9);
            let mut transition = key.clone();
            transition.kind = "transition".into();
            assert!((r.values[&transition] - 0.15).abs() < 1e-9);
        }
    }

    #[test]
    fn charge_over_swing_counts_every_instance() {
        eprintln!("timing: 4.8 fC drawn by two instances over 1.2 V is 2 fF each");
        let plan = PointPlan { items: vec![charge_item("q", "rise")], vdd: 1.2, instances: 2 };
        let output = outputs(&charged(&[("q", -4.8e-15)]));
        let r = read_point(&plan, &output, "t").unwrap();
        assert!((r.charge_capacitance[&("D".to_string(), "rise".to_string())] - 0.002).abs() < 1e-12);
    }

    #[test]
    fn wrong_state_and_missing_values_fail() {
        eprintln!("timing: an output at the wrong rail before an edge, or a missing measurement, fails");
        let plan = PointPlan {
            items: vec![PlanItem::Level { name: "l".into(), node: "Q of xe0_0".into(), expect_high: true, edge: 3 }],
            vdd: 1.2,
            instances: 2,
        };
        let mut output = SpiceOutput { values: BTreeMap::new(), not_reached: BTreeSet::new(), analysis_seconds: 1.0 };
        assert!(read_point(&plan, &output, "t").is_err());
        output.values.insert("l".into(), 1.2 * 0.89);
        let err = read_point(&plan, &output, "t").unwrap_err();
        assert!(err.0.contains("wrong state"), "{err}");
        output.values.insert("l".into(), 1.2 * 0.91);
        assert!(read_point(&plan, &output, "t").is_ok());
    }

    fn level_plan(expect_high: bool) -> PointPlan {
        PointPlan {
            items: vec![PlanItem::Level { name: "l".into(), node: "Q of xe0_0".into(), expect_high, edge: 3 }],
            vdd: 1.2,
            instances: 2,
        }
    }

    fn outputs<S: AsRef<str>>(values: &[(S, f64)]) -> SpiceOutput {
        let mut output = SpiceOutput { values: BTreeMap::new(), not_reached: BTreeSet::new(), analysis_seconds: 1.0 };
        for (name, v) in values {
            output.values.insert(name.as_ref().to_string(), *v);
        }
        output
    }

    #[test]
    fn wrong_state_is_named_before_a_crossing_that_was_not_reached() {
        eprintln!("timing: levels are checked before crossings, whatever the plan's order, and a crossing not reached fails");
        let key = delay_key("rise");
        let arc = PlanItem::Arc { delay: "dly".into(), transition: "slw".into(), keys: vec![key] };
        let level = PlanItem::Level { name: "l".into(), node: "Q of xe0_0".into(), expect_high: false, edge: 0 };
        let mut output = outputs(&[("l", 1.2)]);
        output.not_reached.insert("dly".into());
        output.not_reached.insert("slw".into());
        for items in [vec![arc.clone(), level.clone()], vec![level.clone(), arc.clone()]] {
            let plan = PointPlan { items, vdd: 1.2, instances: 2 };
            let err = read_point(&plan, &output, "t").unwrap_err();
            assert!(err.0.contains("wrong state"), "{err}");
        }
        output.values.insert("l".into(), 0.0);
        let plan = PointPlan { items: vec![arc, level], vdd: 1.2, instances: 2 };
        let err = read_point(&plan, &output, "t").unwrap_err();
        assert!(err.0.contains("dly was not reached"), "{err}");
    }

    #[test]
    fn low_rail_level_check_just_past_the_limit() {
        eprintln!("timing: an output expected low passes at 0.09 of the supply and fails at 0.11");
        let plan = level_plan(false);
        assert!(read_point(&plan, &outputs(&[("l", 1.2 * 0.09)]), "t").is_ok());
        let err = read_point(&plan, &outputs(&[("l", 1.2 * 0.11)]), "t").unwrap_err();
        assert!(err.0.contains("wrong state"), "{err}");
        assert!(read_point(&plan, &outputs(&[("l", -1.2 * 0.09)]), "t").is_ok());
        assert!(read_point(&plan, &outputs(&[("l", -1.2 * 0.11)]), "t").is_err());
    }

    #[test]
    fn level_check_with_a_nan_fails() {
        eprintln!("timing: a NaN level fails for an output expected high and for one expected low");
        for expect_high in [true, false] {
            let err = read_point(&level_plan(expect_high), &outputs(&[("l", f64::NAN)]), "t").unwrap_err();
            assert!(err.0.contains("wrong state"), "{err}");
        }
    }

    #[test]
    fn delay_and_transition_must_be_positive() {
        eprintln!("timing: a zero, negative or NaN delay or transition fails, a small positive one passes");
        let key = delay_key("rise");
        let plan = PointPlan {
            items: vec![PlanItem::Arc { delay: "dly".into(), transition: "slw".into(), keys: vec![key.clone()] }],
            vdd: 1.2,
            instances: 2,
        };
        let r = read_point(&plan, &outputs(&[("dly", 1e-15), ("slw", 1e-15)]), "t").unwrap();
        assert!((r.values[&key] - 1e-6).abs() < 1e-18);
        for bad in [0.0, -1e-15, -2e-10, f64::NAN] {
            let err = read_point(&plan, &outputs(&[("dly", bad), ("slw", 1e-11)]), "t").unwrap_err();
            assert!(err.0.contains("dly = "), "delay {bad}: {err}");
            let err = read_point(&plan, &outputs(&[("dly", 2e-10), ("slw", bad)]), "t").unwrap_err();
            assert!(err.0.contains("slw = "), "transition {bad}: {err}");
        }
    }

    #[test]
    fn slowest_side_state_with_a_nan_fails() {
        eprintln!("timing: a NaN delay or transition fails the slowest side-state choice, first or second");
        let key = delay_key("fall");
        for (first, second) in
            [((f64::NAN, 0.1), (0.2, 0.1)), ((0.2, 0.1), (f64::NAN, 0.1)), ((0.2, f64::NAN), (0.1, 0.1)), ((0.1, 0.1), (0.2, f64::NAN))]
        {
            let mut slowest = BTreeMap::new();
            let result = keep_slowest(&mut slowest, &key, first.0, first.1, "t")
                .and_then(|_| keep_slowest(&mut slowest, &key, second.0, second.1, "t"));
            assert!(result.is_err(), "accepted {first:?} then {second:?}");
        }
        let mut slowest = BTreeMap::new();
        keep_slowest(&mut slowest, &key, 0.2, 0.05, "t").unwrap();
        keep_slowest(&mut slowest, &key, 0.1, 0.15, "t").unwrap();
        assert_eq!(slowest[&key], (0.2, 0.05));
    }

    fn charge_item(name: &str, edge: &str) -> PlanItem {
        PlanItem::Charge { name: name.into(), halves: [format!("{name}_a"), format!("{name}_b")], pin: "D".into(), edge: edge.into() }
    }

    // Each charge with halves of 40 % and 60 % of it
    fn charged(charges: &[(&str, f64)]) -> Vec<(String, f64)> {
        let mut values = Vec::new();
        for (name, q) in charges {
            values.push((name.to_string(), *q));
            values.push((format!("{name}_a"), 0.4 * q));
            values.push((format!("{name}_b"), 0.6 * q));
        }
        values
    }

    fn charge_plan() -> PointPlan {
        PointPlan { items: vec![charge_item("qr", "rise"), charge_item("qf", "fall")], vdd: 1.2, instances: 2 }
    }

    #[test]
    fn charge_sign_follows_the_edge() {
        eprintln!("timing: -4.8 fC on a rising ramp is 2 fF and +7.2 fC on a falling ramp is 3 fF, over 1.2 V and two instances");
        let r = read_point(&charge_plan(), &outputs(&charged(&[("qr", -4.8e-15), ("qf", 7.2e-15)])), "t").unwrap();
        // 4.8 fC / 1.2 V / 2 = 2 fF, 7.2 fC / 1.2 V / 2 = 3 fF
        assert!((r.charge_capacitance[&("D".to_string(), "rise".to_string())] - 0.002).abs() < 1e-12);
        assert!((r.charge_capacitance[&("D".to_string(), "fall".to_string())] - 0.003).abs() < 1e-12);
    }

    #[test]
    fn charge_of_the_wrong_sign_zero_or_nan_fails() {
        eprintln!("timing: a charge given back, a zero charge or a NaN fails on each edge");
        for (rise, fall) in
            [(4.8e-15, 7.2e-15), (-4.8e-15, -7.2e-15), (0.0, 7.2e-15), (-4.8e-15, 0.0), (f64::NAN, 7.2e-15), (-4.8e-15, f64::NAN)]
        {
            let err = read_point(&charge_plan(), &outputs(&charged(&[("qr", rise), ("qf", fall)])), "t").unwrap_err();
            assert!(err.0.contains("wrong sign"), "rise {rise}, fall {fall}: {err}");
        }
        assert!(charge_capacitance(-4.8e-15, "up", 1.2, 2).is_err());
    }

    #[test]
    fn charge_with_lost_exponent_digits_is_refused() {
        eprintln!("timing: chg_e0 printed as -8.97943e-1 against halves adding to -8.97943e-15 fails and names the deck");
        let plan = PointPlan {
            items: vec![PlanItem::Charge {
                name: "chg_e0".into(),
                halves: ["chg_a0".into(), "chg_b0".into()],
                pin: "CLK".into(),
                edge: "rise".into(),
            }],
            vdd: 1.2,
            instances: 2,
        };
        let deck = "sg13g2_dfrbp_1/nominal/capacitance/clk_rise";
        let read = |whole: f64| read_point(&plan, &outputs(&[("chg_e0", whole), ("chg_a0", -3.43259e-15), ("chg_b0", -5.54684e-15)]), deck);
        let good = read(-8.97943e-15).unwrap();
        let clk = good.charge_capacitance[&("CLK".to_string(), "rise".to_string())];
        assert!((clk - 8.97943e-15 / 1.2 / 2.0 * 1e12).abs() < 1e-12, "{clk} pF");
        let err = read(-8.97943e-1).unwrap_err();
        eprintln!("timing: refused: {err}");
        assert!(err.0.starts_with(&format!("deck {deck}: chg_e0 of CLK: ")), "{err}");
        assert!(err.0.contains("over the bound"), "{err}");
    }

    #[test]
    fn charge_halves_just_past_the_bound() {
        eprintln!("timing: halves off the whole charge by 0.99 of the bound pass and by 1.01 fail, above and below");
        let whole = -9.0e-15;
        for share in [0.99, -0.99] {
            let sum = whole * (1.0 + share * CHARGE_AGREEMENT);
            assert!(check_charge_halves(whole, 0.4 * sum, 0.6 * sum).is_ok(), "share {share}");
        }
        for share in [1.01, -1.01] {
            let sum = whole * (1.0 + share * CHARGE_AGREEMENT);
            let err = check_charge_halves(whole, 0.4 * sum, 0.6 * sum).unwrap_err();
            assert!(err.0.contains("over the bound"), "share {share}: {err}");
        }
        assert!(check_charge_halves(whole, f64::NAN, 0.6 * whole).is_err());
        assert!(check_charge_halves(whole, 0.0, 0.0).is_err());
    }

    fn part(delay: f64, transition: f64) -> PointResult {
        let mut r = PointResult::default();
        let key = delay_key("fall");
        let mut transition_key = key.clone();
        transition_key.kind = "transition".into();
        r.values.insert(key, delay);
        r.values.insert(transition_key, transition);
        r
    }

    #[test]
    fn merge_keeps_the_slowest_in_either_order() {
        eprintln!("timing: two decks feeding one key keep the slower delay with its own transition, in either order");
        let mut transition_key = delay_key("fall");
        transition_key.kind = "transition".into();
        for (first, second) in [((0.24, 0.015), (0.23, 0.020)), ((0.23, 0.020), (0.24, 0.015))] {
            let mut point = PointResult::default();
            merge(&mut point, part(first.0, first.1), "a").unwrap();
            merge(&mut point, part(second.0, second.1), "b").unwrap();
            assert_eq!(point.values[&delay_key("fall")], 0.24);
            assert_eq!(point.values[&transition_key], 0.015);
        }
    }

    #[test]
    fn merge_refuses_a_lone_transition_a_nan_or_a_second_charge() {
        eprintln!("timing: a transition without its delay, a NaN delay or one pin's charge from two decks fails");
        let mut lone = part(0.24, 0.015);
        lone.values.remove(&delay_key("fall"));
        assert!(merge(&mut PointResult::default(), lone, "t").is_err());
        let mut point = PointResult::default();
        merge(&mut point, part(0.24, 0.015), "a").unwrap();
        assert!(merge(&mut point, part(f64::NAN, 0.015), "b").is_err());
        let mut charged = PointResult::default();
        charged.charge_capacitance.insert(("D".into(), "rise".into()), 0.002);
        let mut point = PointResult::default();
        merge(&mut point, charged.clone(), "a").unwrap();
        let err = merge(&mut point, charged, "b").unwrap_err();
        assert!(err.0.contains("measured twice"), "{err}");
    }
}
