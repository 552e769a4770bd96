// Worst corners of the noise figures
use crate::corner::Corner;
use crate::error::Result;
use crate::fail;
use crate::immunity::{self, Table};

/// Figures that lie within the searches' resolution of the least are named together, because
/// neither search can tell them apart
pub const TIE_V: f64 = immunity::RESOLUTION_V;

/// Corners whose figure lies within TIE_V of the least, least first, then in the order given
pub fn least<'a>(figures: &[(&'a Corner, f64)]) -> Result<Vec<(&'a Corner, f64)>> {
    if let Some((corner, value)) = figures.iter().find(|(_, v)| !v.is_finite()) {
        fail!("figure {value} of corner {} is not a number", corner.name);
    }
    let Some(lowest) = figures.iter().map(|(_, v)| *v).reduce(f64::min) else { return Ok(vec![]) };
    let mut tied: Vec<(&Corner, f64)> = figures.iter().filter(|(_, v)| *v - lowest <= TIE_V).copied().collect();
    tied.sort_by(|a, b| a.1.total_cmp(&b.1));
    Ok(tied)
}

/// Written VIL and VIH of one pin at one corner
#[derive(Debug, Clone, Copy)]
pub struct Margin<'a> {
    pub corner: &'a Corner,
    pub vil: f64,
    pub vih: f64,
}

impl Margin<'_> {
    /// Low-side margin: VIL above VSS
    pub fn low(&self) -> f64 {
        self.vil
    }

    /// High-side margin: the corner's supply less VIH
    pub fn high(&self) -> f64 {
        self.corner.vdd - self.vih
    }
}

/// Corners with the smallest low-side margin
pub fn worst_low<'a>(margins: &[Margin<'a>]) -> Result<Vec<(&'a Corner, f64)>> {
    least(&margins.iter().map(|m| (m.corner, m.low())).collect::<Vec<_>>())
}

/// Corners with the smallest high-side margin, ranked by the supply less VIH and never by VIH,
/// because the corners' supplies differ
pub fn worst_high<'a>(margins: &[Margin<'a>]) -> Result<Vec<(&'a Corner, f64)>> {
    least(&margins.iter().map(|m| (m.corner, m.high())).collect::<Vec<_>>())
}

/// Immunity of one pin and glitch direction at one corner: the envelope over its held states,
/// as the Liberty file holds it
#[derive(Debug, Clone)]
pub struct CornerCurve<'a> {
    pub corner: &'a Corner,
    /// Ascending width (ns) and lowest height (V)
    pub points: Vec<(f64, f64)>,
    /// Narrowest width that flips any held state at full height; none where no state flips
    pub knee_ns: Option<f64>,
}

impl<'a> CornerCurve<'a> {
    pub fn of(corner: &'a Corner, tables: &[&Table]) -> Result<CornerCurve<'a>> {
        if let Some(t) = tables.iter().find(|t| t.corner != corner.name) {
            fail!("{} is a table of corner {}, not {}", t.label(), t.corner, corner.name);
        }
        let points = immunity::envelope(tables)?;
        let knee_ns = tables.iter().filter_map(|t| t.knee()).map(|k| k.width_ns).reduce(f64::min);
        Ok(CornerCurve { corner, points, knee_ns })
    }

    /// Nothing up to the supply flips any held state at this width
    pub fn holds(&self, width_ns: f64) -> bool {
        self.knee_ns.is_none_or(|k| width_ns < k)
    }

    /// Height linear in width between points, the supply below the first and the last height
    /// above the last
    pub fn height(&self, width_ns: f64) -> f64 {
        let Some(&(first_w, _)) = self.points.first() else { return f64::NAN };
        if width_ns < first_w {
            return self.corner.vdd;
        }
        for pair in self.points.windows(2) {
            let ((wa, ha), (wb, hb)) = (pair[0], pair[1]);
            if width_ns <= wb {
                return ha + (width_ns - wa) / (wb - wa) * (hb - ha);
            }
        }
        self.points.last().expect("non-empty").1
    }
}

/// A width range over which the same corners have the lowest immunity
#[derive(Debug, Clone)]
pub struct Range<'a> {
    pub from_ns: f64,
    pub to_ns: f64,
    /// Worst corners with their heights at both ends, least first; empty where nothing up to the
    /// supply flips at any corner
    pub worst: Vec<(&'a Corner, f64, f64)>,
}

impl Range<'_> {
    fn names(&self) -> Vec<&str> {
        self.worst.iter().map(|(c, _, _)| c.name.as_str()).collect()
    }
}

/// Ranges of width where each corner has the lowest immunity, over every width of the curves.
/// A corner that holds up to its supply over a range is never the worst there, unless every
/// corner holds. The heights are linear between the widths of the union, so the corners cross
/// where two chords cross, and a range ends there.
pub fn worst_ranges<'a>(curves: &[CornerCurve<'a>]) -> Result<Vec<Range<'a>>> {
    for curve in curves {
        if curve.points.is_empty() {
            fail!("immunity curve of corner {} has no points", curve.corner.name);
        }
        if curve.points.iter().any(|(w, h)| !(w.is_finite() && *w > 0.0 && h.is_finite())) {
            fail!("immunity curve of corner {} holds a width or height that is not a number", curve.corner.name);
        }
        if curve.points.windows(2).any(|p| !(p[0].0 < p[1].0)) {
            fail!("immunity curve of corner {} has widths out of order", curve.corner.name);
        }
    }

    // Widths of every curve and every knee
    let mut widths: Vec<f64> = curves.iter().flat_map(|c| c.points.iter().map(|p| p.0).chain(c.knee_ns)).collect();
    widths.sort_by(f64::total_cmp);
    widths.dedup_by(|a, b| (*a - *b).abs() < 1e-12);

    // Cut every interval where two flipping corners cross
    let mut pieces: Vec<(f64, f64)> = Vec::new();
    for pair in widths.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        let middle = (a + b) / 2.0;
        let flipping: Vec<&CornerCurve> = curves.iter().filter(|c| !c.holds(middle)).collect();
        let mut cuts = vec![a, b];
        for (i, first) in flipping.iter().enumerate() {
            for second in &flipping[i + 1..] {
                let (da, db) = (first.height(a) - second.height(a), first.height(b) - second.height(b));
                if da * db < 0.0 {
                    cuts.push(a + (b - a) * da / (da - db));
                }
            }
        }
        cuts.sort_by(f64::total_cmp);
        pieces.extend(cuts.windows(2).filter(|c| c[1] > c[0]).map(|c| (c[0], c[1])));
    }

    // Rank the corners in each piece and join neighbours with the same worst corners
    let mut ranges: Vec<Range> = Vec::new();
    for (from, to) in pieces {
        let middle = (from + to) / 2.0;
        let flipping: Vec<(&Corner, f64)> = curves.iter().filter(|c| !c.holds(middle)).map(|c| (c.corner, c.height(middle))).collect();
        let worst: Vec<(&Corner, f64, f64)> = least(&flipping)?
            .into_iter()
            .map(|(corner, _)| {
                let curve = curves.iter().find(|c| std::ptr::eq(c.corner, corner)).expect("ranked corner has a curve");
                (corner, curve.height(from), curve.height(to))
            })
            .collect();
        let range = Range { from_ns: from, to_ns: to, worst };
        match ranges.last_mut() {
            Some(last) if last.names() == range.names() => {
                last.to_ns = to;
                for (kept, (_, _, end)) in last.worst.iter_mut().zip(&range.worst) {
                    kept.2 = *end;
                }
            }
            _ => ranges.push(range),
        }
    }
    Ok(ranges)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::immunity::{Flag, Point};

    fn corner(name: &str, vdd: f64) -> Corner {
        Corner { name: name.into(), section: "mos_tt".into(), supply_ratio: vdd / 1.2, vdd, temperature: 25.0, extrapolated: false }
    }

    fn curve<'a>(corner: &'a Corner, points: &[(f64, f64)], knee_ns: Option<f64>) -> CornerCurve<'a> {
        CornerCurve { corner, points: points.to_vec(), knee_ns }
    }

    fn names(found: &[(&Corner, f64)]) -> Vec<String> {
        found.iter().map(|(c, _)| c.name.clone()).collect()
    }

    #[test]
    fn unequal_margins_in_both_orders() {
        eprintln!("worst: the smaller low-side margin wins whichever corner comes first");
        let (a, b) = (corner("slow", 1.08), corner("fast", 1.32));
        for order in [[(&a, 0.50), (&b, 0.45)], [(&b, 0.45), (&a, 0.50)]] {
            let margins: Vec<Margin> = order.iter().map(|(c, vil)| Margin { corner: *c, vil: *vil, vih: 0.7 }).collect();
            assert_eq!(names(&worst_low(&margins).unwrap()), ["fast"]);
        }

        // The low side goes to the lower VIL even where that corner's supply is higher
        let (nominal, typical) = (corner("nominal", 1.2), corner("typical", 1.08));
        for order in [[(&nominal, 0.450), (&typical, 0.458)], [(&typical, 0.458), (&nominal, 0.450)]] {
            let margins: Vec<Margin> = order.iter().map(|(c, vil)| Margin { corner: *c, vil: *vil, vih: 0.7 }).collect();
            assert_eq!(names(&worst_low(&margins).unwrap()), ["nominal"]);
        }
    }

    #[test]
    fn high_side_is_ranked_by_margin_not_by_vih() {
        // Burn-in has the highest VIH (1039 mV) but the largest margin, 1.80 - 1.039 = 0.761 V;
        // typical has a VIH of 604 mV and the smallest margin, 1.08 - 0.604 = 0.476 V
        eprintln!("worst: high side at unequal supplies, where the highest VIH is not the worst");
        let (typical, burnin) = (corner("typical", 1.08), corner("burnin", 1.80));
        for order in [[(&typical, 0.604), (&burnin, 1.039)], [(&burnin, 1.039), (&typical, 0.604)]] {
            let margins: Vec<Margin> = order.iter().map(|(c, vih)| Margin { corner: *c, vil: 0.4, vih: *vih }).collect();
            let worst = worst_high(&margins).unwrap();
            assert_eq!(names(&worst), ["typical"]);
            assert!((worst[0].1 - 0.476).abs() < 1e-9, "{}", worst[0].1);
        }
    }

    #[test]
    fn corners_within_the_resolution_are_named_together() {
        eprintln!("worst: a tie names both corners, and a corner just past the resolution is left out");
        let (a, b, c) = (corner("slow", 1.08), corner("typical", 1.08), corner("nominal", 1.2));
        let found = least(&[(&a, 0.4605), (&b, 0.460), (&c, 0.4611)]).unwrap();
        assert_eq!(names(&found), ["typical", "slow"]);
        let exact = least(&[(&a, 0.46), (&b, 0.46)]).unwrap();
        assert_eq!(names(&exact), ["slow", "typical"]);
    }

    #[test]
    fn missing_corner_and_bad_figures() {
        eprintln!("worst: a pin missing at one corner is ranked over the others, and no figure or NaN is handled");
        let (a, c) = (corner("slow", 1.08), corner("fast", 1.32));
        let margins = [Margin { corner: &a, vil: 0.47, vih: 0.6 }, Margin { corner: &c, vil: 0.55, vih: 0.7 }];
        assert_eq!(names(&worst_low(&margins).unwrap()), ["slow"]);
        assert!(worst_low(&[]).unwrap().is_empty());
        assert!(least(&[(&a, f64::NAN)]).is_err());
    }

    #[test]
    fn ranges_end_where_the_chords_cross() {
        // typical: 1.0 V at 0.1 ns to 0.6 V at 1 ns; nominal: 0.9 V to 0.7 V over the same
        // widths. The difference is 0.1 V at 0.1 ns and -0.1 V at 1 ns, so they cross half way, at
        // 0.55 ns, where both give 0.8 V.
        eprintln!("worst: two corners that cross at 0.55 ns, in both orders");
        let (typical, nominal) = (corner("typical", 1.08), corner("nominal", 1.2));
        let t = curve(&typical, &[(0.1, 1.0), (1.0, 0.6)], Some(0.1));
        let n = curve(&nominal, &[(0.1, 0.9), (1.0, 0.7)], Some(0.1));
        for curves in [vec![t.clone(), n.clone()], vec![n.clone(), t.clone()]] {
            let ranges = worst_ranges(&curves).unwrap();
            assert_eq!(ranges.len(), 2, "{ranges:?}");
            assert_eq!(ranges[0].names(), ["nominal"]);
            assert_eq!(ranges[1].names(), ["typical"]);
            assert!((ranges[0].to_ns - 0.55).abs() < 1e-12 && (ranges[1].from_ns - 0.55).abs() < 1e-12);
            assert!((ranges[0].worst[0].1 - 0.9).abs() < 1e-12 && (ranges[0].worst[0].2 - 0.8).abs() < 1e-12);
            assert!((ranges[1].worst[0].2 - 0.6).abs() < 1e-12);
        }
    }

    #[test]
    fn a_corner_below_its_knee_is_never_worst() {
        // fast holds up to 1.32 V below its knee at 0.2 ns, and its curve starts there at its
        // supply; slow flips from 0.1 ns at 1.05 V, falling to 0.5 V at 1 ns
        eprintln!("worst: below one corner's knee only the corner that flips is ranked");
        let (slow, fast) = (corner("slow", 1.08), corner("fast", 1.32));
        let s = curve(&slow, &[(0.03, 1.08), (0.1, 1.05), (1.0, 0.5)], Some(0.1));
        let f = curve(&fast, &[(0.03, 1.32), (0.2, 1.30), (1.0, 0.4)], Some(0.2));
        let ranges = worst_ranges(&[s, f]).unwrap();
        let summary: Vec<(f64, f64, Vec<&str>)> = ranges.iter().map(|r| (r.from_ns, r.to_ns, r.names())).collect();
        assert_eq!(summary[0], (0.03, 0.1, vec![]), "{summary:?}");
        assert_eq!(summary[1].2, ["slow"]);
        assert_eq!(summary[1].0, 0.1);
        assert_eq!(summary.last().unwrap().2, ["fast"]);
        assert_eq!(summary.last().unwrap().1, 1.0);
    }

    #[test]
    fn equal_curves_tie_over_the_whole_range() {
        eprintln!("worst: two equal curves are named together");
        let (slow, typical) = (corner("slow", 1.08), corner("typical", 1.08));
        let points = [(0.1, 1.0), (1.0, 0.6)];
        let ranges = worst_ranges(&[curve(&slow, &points, Some(0.1)), curve(&typical, &points, Some(0.1))]).unwrap();
        assert_eq!(ranges.len(), 1);
        assert_eq!(ranges[0].names(), ["slow", "typical"]);
    }

    #[test]
    fn curve_of_tables_takes_the_envelope_and_the_narrowest_knee() {
        eprintln!("worst: the envelope of two held states, and a table of another corner fails");
        let nominal = corner("nominal", 1.2);
        let table = |state: &str, knee: f64, heights: [f64; 2]| Table {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "RESET_B".into(),
            state: state.into(),
            levels: "CLK=0 D=0 RESET_B=1".into(),
            held_high: true,
            stored: true,
            observed: "Q".into(),
            closed_state: false,
            vdd: 1.2,
            points: vec![
                Point { width_ns: 0.03, height_v: 1.2, flag: Flag::BelowKnee, runs: 1, run: "a".into() },
                Point { width_ns: knee, height_v: 1.19, flag: Flag::Knee, runs: 1, run: "b".into() },
                Point { width_ns: 2.0, height_v: heights[0], flag: Flag::Measured, runs: 1, run: "c".into() },
                Point { width_ns: 4.0, height_v: heights[1], flag: Flag::Measured, runs: 1, run: "d".into() },
            ],
        };
        let (low, high) = (table("clk0_q1", 0.09, [0.62, 0.61]), table("clk1_q1", 0.1, [0.63, 0.60]));
        for order in [[&low, &high], [&high, &low]] {
            let c = CornerCurve::of(&nominal, &order).unwrap();
            assert_eq!(c.knee_ns, Some(0.09));
            assert!((c.height(2.0) - 0.62).abs() < 1e-12 && (c.height(4.0) - 0.60).abs() < 1e-12);
            assert!(c.holds(0.08) && !c.holds(0.09));
        }
        let other = corner("fast", 1.32);
        assert!(CornerCurve::of(&other, &[&low]).is_err());
    }

    #[test]
    fn height_between_and_beyond_the_widths() {
        // 1.0 V at 0.1 ns, 0.8 V at 0.5 ns, 0.6 V at 2 ns: 0.3 ns lies half way across the
        // first interval (0.9 V), 1.25 ns half way across the last (0.7 V)
        eprintln!("worst: curve height off the widths in the first and the last interval, and outside them");
        let slow = corner("slow", 1.08);
        let c = curve(&slow, &[(0.1, 1.0), (0.5, 0.8), (2.0, 0.6)], Some(0.1));
        assert!((c.height(0.3) - 0.9).abs() < 1e-12, "{}", c.height(0.3));
        assert!((c.height(1.25) - 0.7).abs() < 1e-12, "{}", c.height(1.25));
        assert_eq!(c.height(0.05), 1.08);
        assert_eq!(c.height(3.0), 0.6);
    }

    #[test]
    fn garbled_curves_fail() {
        eprintln!("worst: an empty curve, a NaN height and widths out of order fail");
        let slow = corner("slow", 1.08);
        assert!(worst_ranges(&[curve(&slow, &[], None)]).is_err());
        assert!(worst_ranges(&[curve(&slow, &[(0.1, f64::NAN)], Some(0.1))]).is_err());
        assert!(worst_ranges(&[curve(&slow, &[(0.2, 1.0), (0.1, 0.9)], Some(0.1))]).is_err());
    }
}
