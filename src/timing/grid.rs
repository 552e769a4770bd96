// Grid and refinement

use std::collections::{BTreeMap, BTreeSet};

use crate::error::Result;
use crate::fail;

use super::{Index, MAX_POINTS_AXIS, MAX_ROUNDS, PointResult, TableKey, bilinear, misses, share_of_bound};

/// Share of the refinement bound, missed at a cell's lower load edge, that splits the load axis
const LOAD_SPLIT_SHARE: f64 = 0.5;

fn midpoint(a: f64, b: f64) -> f64 {
    rounded_between(a, b, (a + b) / 2.0)
}

/// Where a missed interval is split: its geometric midpoint. Both index axes run over two decades
/// and bend most at their low ends, where the geometric midpoint lies closer.
fn split_point(a: f64, b: f64) -> f64 {
    rounded_between(a, b, (a * b).sqrt())
}

// Round to 0.1 ps or 0.1 fF so the written index stays readable, unless that lands on an end
fn rounded_between(a: f64, b: f64, x: f64) -> f64 {
    let rounded = (x * 1e4).round() / 1e4;
    if rounded > a && rounded < b { rounded } else { x }
}

type Simulate<'a> = dyn FnMut(&[(f64, f64)]) -> Result<Vec<PointResult>> + 'a;

fn simulate_into(grid: &mut Grid, points: &[(f64, f64)], simulate: &mut Simulate) -> Result<()> {
    let results = simulate(points)?;
    if results.len() != points.len() {
        fail!("{} results for {} points", results.len(), points.len());
    }
    for (p, r) in points.iter().zip(results) {
        grid.known.insert(bits(*p), r);
    }
    Ok(())
}

/// Simulate the index, check every cell centre against bilinear interpolation, and split each
/// missed cell along one axis, chosen from a probe on its lower load edge. Returns the grid, the
/// worst miss of each table still missing, the rounds and the centres checked.
#[allow(clippy::type_complexity)]
pub fn refine(start: &Index, simulate: &mut Simulate, label: &str) -> Result<(Grid, BTreeMap<TableKey, (f64, f64)>, usize, usize)> {
    let mut grid = Grid { slews: start.slews.clone(), loads: start.loads.clone(), known: BTreeMap::new() };
    let mut checked: BTreeSet<(u64, u64)> = BTreeSet::new();
    let mut rounds = 0;
    let worst = loop {
        rounds += 1;

        // Fill the grid and check every cell centre
        let missing = grid.missing_grid_points();
        simulate_into(&mut grid, &missing, simulate)?;
        let centres: Vec<(f64, f64)> = grid.cells().iter().map(|&(i, j)| grid.centre(i, j)).collect();
        let unknown: Vec<(f64, f64)> = centres.iter().copied().filter(|p| !grid.known.contains_key(&bits(*p))).collect();
        simulate_into(&mut grid, &unknown, simulate)?;
        checked.extend(centres.iter().map(|p| bits(*p)));
        let missed = grid.missed_cells();
        if missed.is_empty() {
            break BTreeMap::new();
        }
        if rounds >= MAX_ROUNDS {
            break grid.worst(&missed);
        }

        // Probe only the split point of each missed cell's lower load edge. Where linear
        // interpolation along that edge misses by half the bound or more, the load interval is
        // split there and the probe becomes a grid point. Otherwise the slew interval is split,
        // even where the bend lies along the upper load edge.
        let mut probes = Vec::new();
        for (i, j) in missed.keys() {
            let p = (grid.slews[*i], split_point(grid.loads[*j], grid.loads[*j + 1]));
            if !grid.known.contains_key(&bits(p)) && !probes.contains(&p) {
                probes.push(p);
            }
        }
        simulate_into(&mut grid, &probes, simulate)?;
        let mut split_slews = BTreeSet::new();
        let mut split_loads = BTreeSet::new();
        for (i, j) in missed.keys() {
            if grid.splits_load(*i, *j)? {
                split_loads.insert(*j);
            } else {
                split_slews.insert(*i);
            }
        }

        eprintln!(
            "occornernoise: {label}: round {rounds}, {} of {} cell centres miss; splitting slew cells {:?} and load cells {:?}",
            missed.len(),
            grid.cells().len(),
            split_slews,
            split_loads
        );

        // Add midpoints where room is left
        let new_slews: Vec<f64> = split_slews.iter().map(|&i| split_point(grid.slews[i], grid.slews[i + 1])).collect();
        let new_loads: Vec<f64> = split_loads.iter().map(|&j| split_point(grid.loads[j], grid.loads[j + 1])).collect();
        let mut added = false;
        for s in new_slews {
            if grid.slews.len() < MAX_POINTS_AXIS {
                grid.slews.push(s);
                added = true;
            }
        }
        for c in new_loads {
            if grid.loads.len() < MAX_POINTS_AXIS {
                grid.loads.push(c);
                added = true;
            }
        }
        if !added {
            break grid.worst(&missed);
        }
        grid.slews.sort_by(|a, b| a.total_cmp(b));
        grid.loads.sort_by(|a, b| a.total_cmp(b));
    };
    Ok((grid, worst, rounds, checked.len()))
}

fn bits(point: (f64, f64)) -> (u64, u64) {
    (point.0.to_bits(), point.1.to_bits())
}

/// Index and every simulated point, on the grid or between
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub known: BTreeMap<(u64, u64), PointResult>,
}

impl Grid {
    fn missing_grid_points(&self) -> Vec<(f64, f64)> {
        self.slews.iter().flat_map(|&s| self.loads.iter().map(move |&c| (s, c))).filter(|p| !self.known.contains_key(&bits(*p))).collect()
    }

    fn cells(&self) -> Vec<(usize, usize)> {
        (0..self.slews.len() - 1).flat_map(|i| (0..self.loads.len() - 1).map(move |j| (i, j))).collect()
    }

    fn centre(&self, i: usize, j: usize) -> (f64, f64) {
        (midpoint(self.slews[i], self.slews[i + 1]), midpoint(self.loads[j], self.loads[j + 1]))
    }

    fn at(&self, point: (f64, f64), key: &TableKey) -> f64 {
        self.known[&bits(point)].values[key]
    }

    pub fn keys(&self) -> Vec<TableKey> {
        let mut keys = BTreeSet::new();
        for r in self.known.values() {
            keys.extend(r.values.keys().cloned());
        }
        keys.into_iter().collect()
    }

    pub fn table(&self, key: &TableKey) -> Vec<Vec<f64>> {
        self.slews.iter().map(|&s| self.loads.iter().map(|&c| self.at((s, c), key)).collect()).collect()
    }

    /// Cells whose centre misses bilinear interpolation, with every missing table and its error (ns)
    fn missed_cells(&self) -> BTreeMap<(usize, usize), Vec<(TableKey, f64, f64)>> {
        let mut missed: BTreeMap<(usize, usize), Vec<(TableKey, f64, f64)>> = BTreeMap::new();
        for key in self.keys() {
            let table = self.table(&key);
            for (i, j) in self.cells() {
                let centre = self.centre(i, j);
                let simulated = self.at(centre, &key);
                let interpolated = bilinear(&self.slews, &self.loads, &table, centre.0, centre.1);
                if misses(interpolated, simulated) {
                    missed.entry((i, j)).or_default().push((key.clone(), (interpolated - simulated).abs(), simulated));
                }
            }
        }
        missed
    }

    /// Largest miss of linear interpolation at the split point of a cell's lower load edge, as a
    /// share of the refinement bound (1 is just at the bound)
    fn load_edge_error(&self, i: usize, j: usize) -> Result<f64> {
        let (a, b) = ((self.slews[i], self.loads[j]), (self.slews[i], self.loads[j + 1]));
        let probe = (self.slews[i], split_point(self.loads[j], self.loads[j + 1]));
        let u = (probe.1 - a.1) / (b.1 - a.1);
        let mut largest: f64 = 0.0;
        for key in self.keys() {
            let share = share_of_bound(self.at(a, &key) * (1.0 - u) + self.at(b, &key) * u, self.at(probe, &key));
            if !share.is_finite() {
                fail!(
                    "{} to {} {} {} at slew {} ns and load {} pF cannot be interpolated",
                    key.related,
                    key.output,
                    key.edge,
                    key.kind,
                    probe.0,
                    probe.1
                );
            }
            largest = largest.max(share);
        }
        Ok(largest)
    }

    /// True where a missed cell is split along the load axis rather than the slew axis
    fn splits_load(&self, i: usize, j: usize) -> Result<bool> {
        Ok(self.load_edge_error(i, j)? >= LOAD_SPLIT_SHARE)
    }

    fn worst(&self, missed: &BTreeMap<(usize, usize), Vec<(TableKey, f64, f64)>>) -> BTreeMap<TableKey, (f64, f64)> {
        let mut worst: BTreeMap<TableKey, (f64, f64)> = BTreeMap::new();
        for entries in missed.values() {
            for (key, error, simulated) in entries {
                let entry = worst.entry(key.clone()).or_insert((0.0, 0.0));
                if *error > entry.0 {
                    *entry = (*error, error / simulated.abs() * 100.0);
                }
            }
        }
        worst
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::timing::tests::delay_key;

    fn synthetic(f: impl Fn(f64, f64) -> f64) -> impl FnMut(&[(f64, f64)]) -> Result<Vec<PointResult>> {
        move |points: &[(f64, f64)]| {
            Ok(points
                .iter()
                .map(|&(s, c)| {
                    let mut r = PointResult::default();
                    r.values.insert(
                        TableKey {
                            related: "CLK".into(),
                            output: "Q".into(),
                            when: String::new(),
                            edge: "rise".into(),
                            kind: "delay".into(),
                        },
                        f(s, c),
                    );
                    r
                })
                .collect())
        }
    }

    fn kit_index() -> Index {
        Index {
            slews: vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
            loads: vec![0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
        }
    }

    #[test]
    fn split_point_is_the_rounded_geometric_midpoint() {
        eprintln!("timing: intervals split at their geometric midpoint, rounded to 1e-4 unless that reaches an end");
        assert_eq!(split_point(0.001, 0.0234), 0.0048);
        assert_eq!(split_point(0.0186, 0.0966), 0.0424);
        assert_eq!(split_point(0.01, 0.03), 0.0173);
        // Rounding lands on the lower end, so the exact midpoint is kept
        let exact = (0.0011f64 * 0.001).sqrt();
        assert_eq!(split_point(0.001, 0.0011), exact);
        assert!(split_point(0.001, 0.0011) > 0.001 && split_point(0.001, 0.0011) < 0.0011);
        // Centres stay arithmetic
        assert_eq!(midpoint(0.001, 0.0234), 0.0122);
    }

    #[test]
    fn refinement_keeps_a_bilinear_table() {
        eprintln!("timing: a bilinear table needs no refinement");
        let mut sim = synthetic(|s, c| 0.2 + 0.1 * s + 3.0 * c + 0.5 * s * c);
        let (grid, worst, rounds, checked) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert_eq!((grid.slews.len(), grid.loads.len(), rounds, checked), (7, 7, 1, 36));
        assert!(worst.is_empty());
    }

    #[test]
    fn refinement_splits_only_the_bending_axis() {
        eprintln!("timing: a table curved along the load axis near zero gains load points only");
        // Curvature only in load below 0.02 pF
        let mut sim = synthetic(|s, c| 0.2 + 0.1 * s + 3.0 * c + 0.04 * (1.0 - (-c / 0.005).exp()));
        let (grid, worst, _, _) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert_eq!(grid.slews.len(), 7, "slews {:?}", grid.slews);
        assert!(grid.loads.len() > 7, "loads {:?}", grid.loads);
        assert!(grid.loads.contains(&0.0048), "loads {:?}", grid.loads);
        assert!(worst.is_empty(), "{worst:?}");
    }

    #[test]
    fn refinement_splits_the_slew_axis_when_it_bends() {
        eprintln!("timing: a table curved along the slew axis at small slews gains slew points only");
        let mut sim = synthetic(|s, c| 0.2 + 3.0 * c + 0.1 * s + 0.05 * (1.0 - (-s / 0.02).exp()));
        let (grid, worst, _, _) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert_eq!(grid.loads.len(), 7, "loads {:?}", grid.loads);
        assert!(grid.slews.len() > 7, "slews {:?}", grid.slews);
        assert!(grid.slews.contains(&0.0424), "slews {:?}", grid.slews);
        assert!(worst.is_empty(), "{worst:?}");
    }

    #[test]
    fn refinement_never_repeats_an_index_value() {
        eprintln!("timing: a step in the load axis is split past the rounding of the index, up to the cap, and reported");
        let start = Index { slews: vec![0.1, 1.0], loads: vec![0.001, 0.0012, 0.3] };
        let mut sim = synthetic(|s, c| 0.2 + s + if c > 0.00104 { 0.05 } else { 0.0 });
        let (grid, worst, _, _) = refine(&start, &mut sim, "test").unwrap();
        let near = |v: f64| grid.loads.iter().any(|c| (c - v).abs() < 1e-12);
        assert!(near(0.0011) && near((0.0011f64 * 0.001).sqrt()), "loads {:?}", grid.loads);
        assert!(grid.loads.windows(2).all(|w| w[1] > w[0]), "loads {:?}", grid.loads);
        assert!(grid.slews.windows(2).all(|w| w[1] > w[0]), "slews {:?}", grid.slews);
        assert!(!worst.is_empty());
    }

    #[test]
    fn refinement_stops_at_the_axis_cap_and_reports_the_miss() {
        eprintln!("timing: a table that cannot be met within 12 points an axis is reported with its worst miss");
        let mut sim = synthetic(|s, c| 0.2 + 0.05 * (s * 40.0).sin() + c);
        let (grid, worst, _, _) = refine(&kit_index(), &mut sim, "test").unwrap();
        assert!(grid.slews.len() <= MAX_POINTS_AXIS && grid.loads.len() <= MAX_POINTS_AXIS);
        assert!(!worst.is_empty());
        let (error, percent) = worst.values().next().unwrap();
        assert!(*error > 0.001 && *percent > 0.0);
    }

    #[test]
    fn worst_miss_is_the_greatest_in_either_order() {
        eprintln!("timing: the worst miss of a table is the greatest whatever the order of the cells");
        let key = TableKey { related: "CLK".into(), output: "Q".into(), when: String::new(), edge: "rise".into(), kind: "delay".into() };
        let grid = Grid { slews: vec![], loads: vec![], known: BTreeMap::new() };
        for (first, second) in [(0.003, 0.005), (0.005, 0.003)] {
            let mut missed = BTreeMap::new();
            missed.insert((0, 0), vec![(key.clone(), first, 0.1)]);
            missed.insert((0, 1), vec![(key.clone(), second, 0.1)]);
            let worst = grid.worst(&missed);
            assert!((worst[&key].0 - 0.005).abs() < 1e-12);
            assert!((worst[&key].1 - 5.0).abs() < 1e-9);
        }
    }

    // Grid of one cell whose lower load edge holds, per key, the values at 0.01, 0.02 and 0.03 pF
    fn edge_grid(tables: &[(TableKey, [f64; 3])]) -> Grid {
        let mut known: BTreeMap<(u64, u64), PointResult> = BTreeMap::new();
        for (key, values) in tables {
            for (load, v) in [0.01, split_point(0.01, 0.03), 0.03].into_iter().zip(values) {
                known.entry(bits((0.1, load))).or_default().values.insert(key.clone(), *v);
            }
        }
        Grid { slews: vec![0.1, 0.2], loads: vec![0.01, 0.03], known }
    }

    #[test]
    fn load_split_just_past_half_the_bound() {
        eprintln!("timing: a lower load edge missed by 0.49 of the bound splits the slew axis, by 0.51 the load axis");
        // 20 ps values, so the bound is 1 ps and 0.49 ps is 0.49 of it
        for (probe, share, load) in [(0.02049, 0.49, false), (0.02051, 0.51, true), (0.01951, 0.49, false), (0.01949, 0.51, true)] {
            let grid = edge_grid(&[(delay_key("rise"), [0.020, probe, 0.020])]);
            assert_eq!(split_point(0.01, 0.03), 0.0173);
            let error = grid.load_edge_error(0, 0).unwrap();
            assert!((error - share).abs() < 1e-6, "probe {probe}: share {error}");
            assert_eq!(grid.splits_load(0, 0).unwrap(), load, "probe {probe}");
        }
    }

    #[test]
    fn load_split_takes_the_largest_miss_in_either_order() {
        eprintln!("timing: the load split follows the table that misses most, whichever key it is");
        for (rise, fall) in [(0.0202, 0.0207), (0.0207, 0.0202)] {
            let grid = edge_grid(&[(delay_key("rise"), [0.020, rise, 0.020]), (delay_key("fall"), [0.020, fall, 0.020])]);
            let error = grid.load_edge_error(0, 0).unwrap();
            assert!((error - 0.7).abs() < 1e-6, "share {error}");
            assert!(grid.splits_load(0, 0).unwrap());
        }
    }

    #[test]
    fn load_split_with_a_nan_fails() {
        eprintln!("timing: a NaN on the lower load edge fails the split decision");
        for values in [[0.020, f64::NAN, 0.020], [f64::NAN, 0.020, 0.020], [0.020, 0.020, f64::NAN]] {
            let grid = edge_grid(&[(delay_key("rise"), [0.020, 0.0207, 0.020]), (delay_key("fall"), values)]);
            assert!(grid.splits_load(0, 0).is_err(), "accepted {values:?}");
        }
    }
}
