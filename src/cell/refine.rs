use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::grids::Grid;
use super::index_text;

/// A midpoint is refined when it misses by more than both, half of each term of the accuracy
/// bound of 5 % or 2 ps. The floor keeps delays near zero (clkinv_8's cell_fall at large slews
/// and small loads) from asking for points that a relative figure alone would never settle.
pub const MISS_LIMIT: f64 = 0.025;
pub const MISS_FLOOR: f64 = 1e-12;
pub const MAX_ROUNDS: usize = 3;

pub const AXIS_NAMES: [&str; 2] = ["index_1", "index_2"];

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Miss {
    pub slew: f64,
    pub load: f64,
    pub response: String,
    pub simulated: f64,
    pub interpolated: f64,
}

impl Miss {
    pub fn score(&self) -> f64 {
        score(self.simulated, self.interpolated)
    }

    pub fn describe(&self) -> String {
        format!(
            "{} at slew {} ns, load {} pF: {:.4} ns simulated, {:.4} ns interpolated, {:.2} % or {:.3} ps",
            self.response,
            index_text(self.slew),
            index_text(self.load),
            self.simulated * 1e9,
            self.interpolated * 1e9,
            100.0 * (self.interpolated - self.simulated).abs() / self.simulated.abs(),
            (self.interpolated - self.simulated).abs() * 1e12
        )
    }
}

/// The miss in units of the refinement bound, above 1 where both terms are exceeded
pub fn score(simulated: f64, interpolated: f64) -> f64 {
    let difference = (interpolated - simulated).abs();
    if difference == 0.0 {
        return 0.0;
    }
    (difference / (MISS_LIMIT * simulated.abs())).min(difference / MISS_FLOOR)
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Refinement {
    pub base: Grid,
    pub grid: Grid,
    pub gained: [usize; 2],
    pub rounds: [usize; 2],
    pub probes: usize,
    /// Largest miss among the probes of the final grid
    pub worst: Option<Miss>,
}

pub struct Probe {
    pub slew: f64,
    pub load: f64,
    /// Grid points around the probe, all simulated before it
    pub bracket: Vec<(f64, f64)>,
}

type Key = (u64, u64);

fn key(slew: f64, load: f64) -> Key {
    (slew.to_bits(), load.to_bits())
}

fn midpoint(index: &[f64], interval: usize) -> f64 {
    0.5 * (index[interval] + index[interval + 1])
}

/// Each probe compares one simulated point with the bilinear interpolation of its bracket.
struct Outcome {
    miss: Option<Miss>,
    score: f64,
}

struct Prober<'a, F> {
    names: &'a [String],
    values: BTreeMap<Key, Vec<f64>>,
    simulate: F,
    probes: usize,
}

impl<F: FnMut(&Probe) -> Result<Vec<f64>>> Prober<'_, F> {
    fn value(&self, slew: f64, load: f64) -> Result<&Vec<f64>> {
        self.values
            .get(&key(slew, load))
            .with_context(|| format!("no simulated value at slew {}, load {}", index_text(slew), index_text(load)))
    }

    fn probe(&mut self, slew: f64, load: f64, bracket: Vec<(f64, f64)>) -> Result<Outcome> {
        let mut interpolated = vec![0.0; self.names.len()];
        for &(bracket_slew, bracket_load) in &bracket {
            let values = self.value(bracket_slew, bracket_load)?;
            for (sum, value) in interpolated.iter_mut().zip(values) {
                *sum += value / bracket.len() as f64;
            }
        }
        if !self.values.contains_key(&key(slew, load)) {
            let probe = Probe { slew, load, bracket };
            let simulated = (self.simulate)(&probe)?;
            if simulated.len() != self.names.len() || simulated.iter().any(|v| !v.is_finite()) {
                bail!(
                    "the probe at slew {}, load {} gave {} values for {} responses, or one not finite",
                    index_text(slew),
                    index_text(load),
                    simulated.len(),
                    self.names.len()
                );
            }
            self.values.insert(key(slew, load), simulated);
            self.probes += 1;
        }
        let simulated = self.value(slew, load)?.clone();

        let mut outcome = Outcome { miss: None, score: 0.0 };
        for (response, (&simulated, &interpolated)) in simulated.iter().zip(&interpolated).enumerate() {
            let score = score(simulated, interpolated);
            if outcome.miss.is_none() || score > outcome.score {
                outcome = Outcome {
                    miss: Some(Miss { slew, load, response: self.names[response].clone(), simulated, interpolated }),
                    score,
                };
            }
        }
        Ok(outcome)
    }
}

/// `base_values[i][j]` holds the responses at the base grid's point (i, j). Probes between
/// grid points are simulated through `simulate`, which gets the probe's bracket of grid points.
pub fn refine(
    base: &Grid,
    base_values: &[Vec<Vec<f64>>],
    names: &[String],
    simulate: impl FnMut(&Probe) -> Result<Vec<f64>>,
) -> Result<Refinement> {
    if base_values.len() != base.index_1.len() || base_values.iter().any(|row| row.len() != base.index_2.len()) {
        bail!("the base values do not match the {} by {} grid", base.index_1.len(), base.index_2.len());
    }
    let mut prober = Prober { names, values: BTreeMap::new(), simulate, probes: 0 };
    for (i, &slew) in base.index_1.iter().enumerate() {
        for (j, &load) in base.index_2.iter().enumerate() {
            let values = &base_values[i][j];
            if values.len() != names.len() || values.iter().any(|v| !v.is_finite()) {
                bail!(
                    "the base point ({i}, {j}) has {} values for {} responses, or one not finite",
                    values.len(),
                    names.len()
                );
            }
            prober.values.insert(key(slew, load), values.clone());
        }
    }

    let mut grid = base.clone();
    let mut gained = [0; 2];
    let mut rounds = [0; 2];
    loop {
        let (rows, columns) = (&grid.index_1, &grid.index_2);
        let mut failing: [BTreeMap<usize, Miss>; 2] = [BTreeMap::new(), BTreeMap::new()];
        let mut worst: Option<Miss> = None;
        let note = |outcome: &Outcome, worst: &mut Option<Miss>| {
            if let Some(miss) = &outcome.miss {
                if worst.as_ref().is_none_or(|w| outcome.score > w.score()) {
                    *worst = Some(miss.clone());
                }
            }
        };

        // EDGE MIDPOINTS
        let mut slew_edges = vec![vec![0.0; columns.len()]; rows.len().saturating_sub(1)];
        for i in 0..rows.len().saturating_sub(1) {
            for (j, &load) in columns.iter().enumerate() {
                let outcome = prober.probe(midpoint(rows, i), load, vec![(rows[i], load), (rows[i + 1], load)])?;
                note(&outcome, &mut worst);
                slew_edges[i][j] = outcome.score;
                if outcome.score > 1.0 {
                    keep_worse(&mut failing[0], i, outcome.miss.expect("a probe has a response"));
                }
            }
        }
        let mut load_edges = vec![vec![0.0; columns.len().saturating_sub(1)]; rows.len()];
        for (i, &slew) in rows.iter().enumerate() {
            for j in 0..columns.len().saturating_sub(1) {
                let outcome =
                    prober.probe(slew, midpoint(columns, j), vec![(slew, columns[j]), (slew, columns[j + 1])])?;
                note(&outcome, &mut worst);
                load_edges[i][j] = outcome.score;
                if outcome.score > 1.0 {
                    keep_worse(&mut failing[1], j, outcome.miss.expect("a probe has a response"));
                }
            }
        }

        // CENTRES
        for i in 0..rows.len().saturating_sub(1) {
            for j in 0..columns.len().saturating_sub(1) {
                let bracket = vec![
                    (rows[i], columns[j]),
                    (rows[i + 1], columns[j]),
                    (rows[i], columns[j + 1]),
                    (rows[i + 1], columns[j + 1]),
                ];
                let outcome = prober.probe(midpoint(rows, i), midpoint(columns, j), bracket)?;
                note(&outcome, &mut worst);
                if outcome.score > 1.0 {
                    let miss = outcome.miss.expect("a probe has a response");
                    let along =
                        [slew_edges[i][j].max(slew_edges[i][j + 1]), load_edges[i][j].max(load_edges[i + 1][j])];
                    for axis in centre_axes(along) {
                        keep_worse(&mut failing[axis], if axis == 0 { i } else { j }, miss.clone());
                    }
                }
            }
        }

        if failing.iter().all(BTreeMap::is_empty) {
            return Ok(Refinement { base: base.clone(), grid, gained, rounds, probes: prober.probes, worst });
        }

        // NEW INDICES
        let mut indices = [grid.index_1.clone(), grid.index_2.clone()];
        for axis in 0..2 {
            let Some((&interval, miss)) = worst_interval(&failing[axis]) else { continue };
            if rounds[axis] == MAX_ROUNDS {
                let index = &indices[axis];
                bail!(
                    "the {} interval from {} to {} would need a fourth refinement, where {}",
                    AXIS_NAMES[axis],
                    index_text(index[interval]),
                    index_text(index[interval + 1]),
                    miss.describe()
                );
            }
            let added: BTreeSet<usize> = failing[axis].keys().copied().collect();
            let mut refined = Vec::new();
            for (position, &value) in indices[axis].iter().enumerate() {
                refined.push(value);
                if added.contains(&position) {
                    refined.push(midpoint(&indices[axis], position));
                }
            }
            indices[axis] = refined;
            gained[axis] += added.len();
            rounds[axis] += 1;
        }
        let [index_1, index_2] = indices;
        grid = Grid { index_1, index_2 };
    }
}

fn worst_interval(failing: &BTreeMap<usize, Miss>) -> Option<(&usize, &Miss)> {
    failing.iter().reduce(|kept, next| if next.1.score() > kept.1.score() { next } else { kept })
}

fn keep_worse(failing: &mut BTreeMap<usize, Miss>, interval: usize, miss: Miss) {
    match failing.get(&interval) {
        Some(kept) if kept.score() >= miss.score() => {}
        _ => {
            failing.insert(interval, miss);
        }
    }
}

/// A centre that misses refines the axis whose edge midpoints around it miss more, and both
/// axes where they miss alike.
fn centre_axes(along: [f64; 2]) -> Vec<usize> {
    if along[0] > along[1] {
        vec![0]
    } else if along[1] > along[0] {
        vec![1]
    } else {
        vec![0, 1]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Zero at both ends of [low, high] and `depth` below the chord at its midpoint
    fn dip(x: f64, low: f64, high: f64, depth: f64) -> f64 {
        if x <= low || x >= high {
            return 0.0;
        }
        -depth * 4.0 * (x - low) * (high - x) / ((high - low) * (high - low))
    }

    /// A midpoint of 1 - depth against an interpolated 1 misses by depth / (1 - depth).
    fn depth_for(miss: f64) -> f64 {
        miss / (1.0 + miss)
    }

    fn run(grid: &Grid, response: impl Fn(f64, f64) -> f64) -> Result<Refinement> {
        let base_values: Vec<Vec<Vec<f64>>> = grid
            .index_1
            .iter()
            .map(|&slew| grid.index_2.iter().map(|&load| vec![response(slew, load)]).collect())
            .collect();
        let names = vec!["cell_rise".to_string()];
        refine(grid, &base_values, &names, |probe| Ok(vec![response(probe.slew, probe.load)]))
    }

    #[test]
    fn interval_just_past_the_limit_gains_its_midpoint() {
        let grid = Grid { index_1: vec![1.0, 2.0, 3.0], index_2: vec![1.0, 2.0] };
        let past = depth_for(MISS_LIMIT * 1.001);
        let inside = depth_for(MISS_LIMIT * 0.999);
        let response = |slew: f64, _: f64| 1.0 + dip(slew, 1.0, 2.0, past) + dip(slew, 2.0, 3.0, inside);
        let refined = run(&grid, response).unwrap();
        assert_eq!(refined.grid.index_1, vec![1.0, 1.5, 2.0, 3.0]);
        assert_eq!(refined.grid.index_2, vec![1.0, 2.0]);
        assert_eq!((refined.gained, refined.rounds), ([1, 0], [1, 0]));
        let worst = refined.worst.unwrap();
        assert!((worst.score() - 0.999).abs() < 1e-9, "{}", worst.describe());
        assert_eq!(worst.slew, 2.5);

        let swapped = |slew: f64, _: f64| 1.0 + dip(slew, 1.0, 2.0, inside) + dip(slew, 2.0, 3.0, past);
        let refined = run(&grid, swapped).unwrap();
        assert_eq!(refined.grid.index_1, vec![1.0, 2.0, 2.5, 3.0]);
        let worst = refined.worst.unwrap();
        assert!((worst.score() - 0.999).abs() < 1e-9 && worst.slew == 1.5, "{}", worst.describe());
    }

    #[test]
    fn load_axis_is_refined_on_its_own() {
        let grid = Grid { index_1: vec![1.0, 2.0], index_2: vec![0.1, 0.3, 0.5] };
        let past = depth_for(MISS_LIMIT * 1.001);
        let refined = run(&grid, |_, load| 2.0 + 2.0 * dip(load, 0.3, 0.5, past)).unwrap();
        assert_eq!(refined.grid.index_1, vec![1.0, 2.0]);
        assert_eq!(refined.grid.index_2, vec![0.1, 0.3, 0.4, 0.5]);
        assert_eq!((refined.gained, refined.rounds), ([0, 1], [0, 1]));
    }

    #[test]
    fn fourth_refinement_is_refused_with_the_interval_named() {
        let grid = Grid { index_1: vec![1.0, 2.0], index_2: vec![1.0, 2.0] };
        let kink = |slew: f64, _: f64| 0.1 + (slew - 1.3).abs();
        let error = run(&grid, kink).unwrap_err().to_string();
        assert!(
            error.contains("index_1 interval from 1.250000000 to 1.375000000 would need a fourth refinement"),
            "{error}"
        );
        assert!(error.contains("cell_rise at slew 1.312500000"), "{error}");
    }

    #[test]
    fn linear_response_gains_nothing() {
        let grid = Grid { index_1: vec![1.0, 2.0, 4.0], index_2: vec![1.0, 3.0] };
        let refined = run(&grid, |slew, load| 1.0 + 0.5 * slew + 2.0 * load + 0.25 * slew * load).unwrap();
        assert_eq!(refined.grid, grid);
        assert_eq!(refined.gained, [0, 0]);
        assert_eq!(refined.probes, 2 * 2 + 3 + 2);
        assert!(refined.worst.unwrap().score() < 1e-9);
    }

    #[test]
    fn centre_refines_the_axis_whose_edges_miss_more() {
        assert_eq!(centre_axes([0.03, 0.02]), vec![0]);
        assert_eq!(centre_axes([0.02, 0.03]), vec![1]);
        assert_eq!(centre_axes([0.02, 0.02]), vec![0, 1]);
    }

    fn miss(slew: f64, interpolated: f64) -> Miss {
        Miss { slew, load: 1.0, response: "cell_fall".into(), simulated: 1.0, interpolated }
    }

    #[test]
    fn worst_failing_interval_is_named_in_either_order() {
        for (first, second, worst) in [(1.04, 1.06, 7), (1.06, 1.04, 3)] {
            let failing: BTreeMap<usize, Miss> = [(3, miss(1.0, first)), (7, miss(2.0, second))].into();
            assert_eq!(*worst_interval(&failing).unwrap().0, worst);
        }
        for (first, second) in [(1.04, 1.06), (1.06, 1.04)] {
            let mut failing = BTreeMap::new();
            keep_worse(&mut failing, 2, miss(1.0, first));
            keep_worse(&mut failing, 2, miss(2.0, second));
            assert_eq!(failing[&2].interpolated, 1.06);
        }
    }

    #[test]
    fn miss_must_pass_both_terms_of_the_bound() {
        assert!((score(20e-12, 20.9e-12) - 0.9).abs() < 1e-9);
        assert!((score(20e-12, 21.1e-12) - 1.1).abs() < 1e-9);
        assert!((score(200e-12, 203e-12) - 0.6).abs() < 1e-9);
        assert!((score(-40e-12, -41.2e-12) - 1.2).abs() < 1e-9);
        assert_eq!(score(0.0, 0.0), 0.0);
        assert!((score(0.0, 0.5e-12) - 0.5).abs() < 1e-9);
    }

    #[test]
    fn small_delay_refines_only_past_the_floor() {
        let grid = Grid { index_1: vec![1.0, 2.0], index_2: vec![1.0, 2.0] };
        let dipped = |depth: f64| move |slew: f64, _: f64| 10e-12 + dip(slew, 1.0, 2.0, depth);
        assert_eq!(run(&grid, dipped(0.9e-12)).unwrap().gained, [0, 0]);
        assert_eq!(run(&grid, dipped(1.1e-12)).unwrap().gained, [1, 0]);
    }

    #[test]
    fn garbled_values_fail() {
        let grid = Grid { index_1: vec![1.0, 2.0], index_2: vec![1.0, 2.0] };
        let names = vec!["cell_rise".to_string()];
        let short = vec![vec![vec![1.0], vec![1.0]]];
        assert!(refine(&grid, &short, &names, |_| Ok(vec![1.0])).is_err());

        let base = vec![vec![vec![1.0], vec![1.0]], vec![vec![1.0], vec![f64::NAN]]];
        assert!(refine(&grid, &base, &names, |_| Ok(vec![1.0])).is_err());

        let base = vec![vec![vec![1.0], vec![1.0]], vec![vec![1.0], vec![1.0]]];
        let error = refine(&grid, &base, &names, |_| Ok(vec![f64::NAN])).unwrap_err().to_string();
        assert!(error.contains("not finite"), "{error}");
        assert!(refine(&grid, &base, &names, |_| Ok(vec![1.0, 1.0])).is_err());
        let error = refine(&grid, &base, &names, |_| bail!("the transient failed")).unwrap_err().to_string();
        assert!(error.contains("transient failed"), "{error}");
    }
}
