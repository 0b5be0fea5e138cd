use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::grids::Grid;
use super::index_text;

pub const MAX_ROUNDS: usize = 3;

pub const AXIS_NAMES: [&str; 2] = ["index_1", "index_2"];

/// A simulated point is missed when the interpolation is off by more than both terms.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Bound {
    pub relative: f64,
    /// In s
    pub absolute: f64,
}

/// Half of each term of the accuracy bound of 5 % or 2 ps. The floor keeps delays near zero
/// (clkinv_8's cell_fall at large slews and small loads) from asking for points that a
/// relative figure alone would never settle.
pub const NOMINAL_BOUND: Bound = Bound { relative: 0.025, absolute: 1e-12 };

/// A quarter of the cell-sigma bound's relative term, and four times the 0.025 ps that the
/// transient plan holds each sigma entry to, so that the plan's own noise adds no point.
pub const SIGMA_BOUND: Bound = Bound { relative: 0.05, absolute: 0.1e-12 };

impl Bound {
    /// The miss in units of the bound, above 1 where both terms are exceeded
    pub fn score(&self, simulated: f64, interpolated: f64) -> f64 {
        let difference = (interpolated - simulated).abs();
        if difference == 0.0 {
            return 0.0;
        }
        (difference / (self.relative * simulated.abs())).min(difference / self.absolute)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Miss {
    pub slew: f64,
    pub load: f64,
    pub response: String,
    pub simulated: f64,
    pub interpolated: f64,
    pub bound: Bound,
}

impl Miss {
    pub fn score(&self) -> f64 {
        self.bound.score(self.simulated, self.interpolated)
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

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Refinement {
    pub base: Grid,
    pub grid: Grid,
    /// Points that the nominal probes added to each axis
    pub gained: [usize; 2],
    /// Points that the sigma probes added to each axis
    pub sigma_gained: [usize; 2],
    /// Rounds of either kind on each axis
    pub rounds: [usize; 2],
    /// Nominal probes
    pub probes: usize,
    /// Largest nominal miss among the probes of the final grid
    pub worst: Option<Miss>,
    /// Largest sigma miss among the centres of the final grid
    pub sigma_worst: Option<Miss>,
    /// The sigma round refused at the limit of rounds. The grid then stays as it is, and its
    /// sigma misses are left.
    pub refused: Option<Refusal>,
}

/// The cell of the grid that asked for a round past the limit, on the axis that had none left,
/// with its worst sigma miss
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Refusal {
    /// In ns
    pub slews: [f64; 2],
    /// In pF
    pub loads: [f64; 2],
    pub axis: usize,
    pub miss: Miss,
}

impl Refusal {
    pub fn describe(&self) -> String {
        format!(
            "the cell from slew {} to {} ns and load {} to {} pF would need a fourth refinement of {}, where {}",
            index_text(self.slews[0]),
            index_text(self.slews[1]),
            index_text(self.loads[0]),
            index_text(self.loads[1]),
            AXIS_NAMES[self.axis],
            self.miss.describe()
        )
    }
}

pub struct Probe {
    pub slew: f64,
    pub load: f64,
    /// Grid points around the probe, all simulated before it
    pub bracket: Vec<(f64, f64)>,
}

/// Sigma responses at the centre of one cell of the grid and at its four corners, in the
/// order of the cell's bracket. A centre probe on fewer parameters gives its corners on the
/// same parameters.
#[derive(Debug, Clone, PartialEq)]
pub struct Centre {
    pub simulated: Vec<f64>,
    pub corners: Vec<Vec<f64>>,
}

/// What the refinement asks of the simulator
pub trait Simulation {
    /// Nominal responses at a probe between grid points
    fn nominal(&mut self, probe: &Probe) -> Result<Vec<f64>>;

    /// Names of the sigma responses and the centre of every cell of `grid`, row by row. A
    /// simulation without sigma gives no names and no centres.
    fn sigma(&mut self, grid: &Grid) -> Result<(Vec<String>, Vec<Vec<Centre>>)>;
}

/// Nominal probes through a function, with no sigma
pub struct Nominal<F>(F);

impl<F: FnMut(&Probe) -> Result<Vec<f64>>> Nominal<F> {
    pub fn of(simulate: F) -> Nominal<F> {
        Nominal(simulate)
    }
}

impl<F: FnMut(&Probe) -> Result<Vec<f64>>> Simulation for Nominal<F> {
    fn nominal(&mut self, probe: &Probe) -> Result<Vec<f64>> {
        (self.0)(probe)
    }

    fn sigma(&mut self, _grid: &Grid) -> Result<(Vec<String>, Vec<Vec<Centre>>)> {
        Ok((Vec::new(), Vec::new()))
    }
}

type Key = (u64, u64);

fn key(slew: f64, load: f64) -> Key {
    (slew.to_bits(), load.to_bits())
}

fn midpoint(index: &[f64], interval: usize) -> f64 {
    0.5 * (index[interval] + index[interval + 1])
}

/// The response of `simulated` that comes closest to the bound, or passes it furthest, against
/// `interpolated`
fn worst_response(
    (slew, load): (f64, f64),
    names: &[String],
    simulated: &[f64],
    interpolated: &[f64],
    bound: Bound,
) -> Option<Miss> {
    let mut worst: Option<Miss> = None;
    for (response, (&simulated, &interpolated)) in simulated.iter().zip(interpolated).enumerate() {
        let miss = Miss { slew, load, response: names[response].clone(), simulated, interpolated, bound };
        if worst.as_ref().is_none_or(|kept| miss.score() > kept.score()) {
            worst = Some(miss);
        }
    }
    worst
}

/// The worst sigma response at one centre against the mean of its corners, which is the
/// bilinear interpolation at a cell's centre
pub fn centre_miss(centre: &Centre, names: &[String], slew: f64, load: f64) -> Result<Miss> {
    let place = || format!("the sigma probe at slew {}, load {}", index_text(slew), index_text(load));
    if centre.corners.len() != 4 {
        bail!("{} has {} corners, not 4", place(), centre.corners.len());
    }
    for values in std::iter::once(&centre.simulated).chain(&centre.corners) {
        if values.len() != names.len() || values.iter().any(|v| !v.is_finite()) {
            bail!("{} gave {} values for {} responses, or one not finite", place(), values.len(), names.len());
        }
    }
    let interpolated: Vec<f64> =
        (0..names.len()).map(|response| centre.corners.iter().map(|c| c[response]).sum::<f64>() / 4.0).collect();
    worst_response((slew, load), names, &centre.simulated, &interpolated, SIGMA_BOUND)
        .with_context(|| format!("{} has no response", place()))
}

/// Each probe compares one simulated point with the bilinear interpolation of its bracket.
struct Outcome {
    miss: Option<Miss>,
    score: f64,
}

struct Prober<'a, S> {
    names: &'a [String],
    values: BTreeMap<Key, Vec<f64>>,
    simulation: &'a mut S,
    probes: usize,
}

impl<S: Simulation> Prober<'_, S> {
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
            let simulated = self.simulation.nominal(&probe)?;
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
        let miss = worst_response((slew, load), self.names, &simulated, &interpolated, NOMINAL_BOUND);
        let score = miss.as_ref().map_or(0.0, Miss::score);
        Ok(Outcome { miss, score })
    }
}

/// `base_values[i][j]` holds the nominal responses at the base grid's point (i, j). Probes
/// between grid points are simulated through the simulation, which gets each probe's bracket
/// of grid points. Once the nominal tables hold, every cell's centre is probed for sigma, and
/// a cell that misses gains both its midpoints. The two kinds share the rounds of each axis.
/// The nominal probes do not run again on the cells that sigma splits, since each split
/// interval held already. A nominal miss past the last round fails. A sigma miss there is
/// refused its round and named in the result, and the grid stays as it is.
pub fn refine(
    base: &Grid,
    base_values: &[Vec<Vec<f64>>],
    names: &[String],
    simulation: &mut impl Simulation,
) -> Result<Refinement> {
    if base_values.len() != base.index_1.len() || base_values.iter().any(|row| row.len() != base.index_2.len()) {
        bail!("the base values do not match the {} by {} grid", base.index_1.len(), base.index_2.len());
    }
    let mut prober = Prober { names, values: BTreeMap::new(), simulation, probes: 0 };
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
    let mut sigma_gained = [0; 2];
    let mut rounds = [0; 2];

    // NOMINAL ROUNDS
    let worst = loop {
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
            break worst;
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
            indices[axis] = with_midpoints(&indices[axis], &added);
            gained[axis] += added.len();
            rounds[axis] += 1;
        }
        let [index_1, index_2] = indices;
        grid = Grid { index_1, index_2 };
    };

    // SIGMA ROUNDS
    loop {
        let (rows, columns) = (&grid.index_1, &grid.index_2);
        let (sigma_names, centres) = prober.simulation.sigma(&grid)?;
        let cells = [rows.len() - 1, columns.len() - 1];
        if !sigma_names.is_empty() && (centres.len() != cells[0] || centres.iter().any(|row| row.len() != cells[1])) {
            bail!("the sigma probes do not match the {} by {} cells of the grid", cells[0], cells[1]);
        }
        let mut sigma_worst: Option<Miss> = None;
        let mut missed: Vec<(usize, usize, Miss)> = Vec::new();
        for (i, row) in centres.iter().enumerate() {
            for (j, centre) in row.iter().enumerate() {
                let miss = centre_miss(centre, &sigma_names, midpoint(rows, i), midpoint(columns, j))?;
                if sigma_worst.as_ref().is_none_or(|kept| miss.score() > kept.score()) {
                    sigma_worst = Some(miss.clone());
                }
                if miss.score() > 1.0 {
                    missed.push((i, j, miss));
                }
            }
        }
        let worst_cell = missed.iter().reduce(|kept, next| if next.2.score() > kept.2.score() { next } else { kept });
        let refused = match (worst_cell, (0..2).find(|&axis| rounds[axis] == MAX_ROUNDS)) {
            (None, _) => None,
            (Some((i, j, miss)), Some(axis)) => Some(Refusal {
                slews: [rows[*i], rows[i + 1]],
                loads: [columns[*j], columns[j + 1]],
                axis,
                miss: miss.clone(),
            }),
            (Some(_), None) => {
                // BOTH MIDPOINTS OF EACH CELL MISSED
                let added: [BTreeSet<usize>; 2] =
                    [missed.iter().map(|cell| cell.0).collect(), missed.iter().map(|cell| cell.1).collect()];
                grid = Grid { index_1: with_midpoints(rows, &added[0]), index_2: with_midpoints(columns, &added[1]) };
                for axis in 0..2 {
                    sigma_gained[axis] += added[axis].len();
                    rounds[axis] += 1;
                }
                continue;
            }
        };
        return Ok(Refinement {
            base: base.clone(),
            grid,
            gained,
            sigma_gained,
            rounds,
            probes: prober.probes,
            worst,
            sigma_worst,
            refused,
        });
    }
}

/// The index with the midpoint of each interval in `intervals` added
fn with_midpoints(index: &[f64], intervals: &BTreeSet<usize>) -> Vec<f64> {
    let mut refined = Vec::new();
    for (position, &value) in index.iter().enumerate() {
        refined.push(value);
        if intervals.contains(&position) {
            refined.push(midpoint(index, position));
        }
    }
    refined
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
        refine(grid, &base_values, &names, &mut Nominal::of(|probe| Ok(vec![response(probe.slew, probe.load)])))
    }

    #[test]
    fn interval_just_past_the_limit_gains_its_midpoint() {
        let grid = Grid { index_1: vec![1.0, 2.0, 3.0], index_2: vec![1.0, 2.0] };
        let past = depth_for(NOMINAL_BOUND.relative * 1.001);
        let inside = depth_for(NOMINAL_BOUND.relative * 0.999);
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
        let past = depth_for(NOMINAL_BOUND.relative * 1.001);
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
        Miss { slew, load: 1.0, response: "cell_fall".into(), simulated: 1.0, interpolated, bound: NOMINAL_BOUND }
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
        assert!((NOMINAL_BOUND.score(20e-12, 20.9e-12) - 0.9).abs() < 1e-9);
        assert!((NOMINAL_BOUND.score(20e-12, 21.1e-12) - 1.1).abs() < 1e-9);
        assert!((NOMINAL_BOUND.score(200e-12, 203e-12) - 0.6).abs() < 1e-9);
        assert!((NOMINAL_BOUND.score(-40e-12, -41.2e-12) - 1.2).abs() < 1e-9);
        assert_eq!(NOMINAL_BOUND.score(0.0, 0.0), 0.0);
        assert!((NOMINAL_BOUND.score(0.0, 0.5e-12) - 0.5).abs() < 1e-9);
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
        assert!(refine(&grid, &short, &names, &mut Nominal::of(|_| Ok(vec![1.0]))).is_err());

        let base = vec![vec![vec![1.0], vec![1.0]], vec![vec![1.0], vec![f64::NAN]]];
        assert!(refine(&grid, &base, &names, &mut Nominal::of(|_| Ok(vec![1.0]))).is_err());

        let base = vec![vec![vec![1.0], vec![1.0]], vec![vec![1.0], vec![1.0]]];
        let error = refine(&grid, &base, &names, &mut Nominal::of(|_| Ok(vec![f64::NAN]))).unwrap_err().to_string();
        assert!(error.contains("not finite"), "{error}");
        assert!(refine(&grid, &base, &names, &mut Nominal::of(|_| Ok(vec![1.0, 1.0]))).is_err());
        let error =
            refine(&grid, &base, &names, &mut Nominal::of(|_| bail!("the transient failed"))).unwrap_err().to_string();
        assert!(error.contains("transient failed"), "{error}");
    }

    // SIGMA CENTRES

    /// A flat nominal surface and a sigma surface given by a function, one response
    struct Surfaces<F> {
        sigma: F,
        centres: usize,
    }

    impl<F: Fn(f64, f64) -> f64> Simulation for Surfaces<F> {
        fn nominal(&mut self, _probe: &Probe) -> Result<Vec<f64>> {
            Ok(vec![1e-10])
        }

        fn sigma(&mut self, grid: &Grid) -> Result<(Vec<String>, Vec<Vec<Centre>>)> {
            let (rows, columns) = (&grid.index_1, &grid.index_2);
            let centres = (0..rows.len() - 1)
                .map(|i| {
                    (0..columns.len() - 1)
                        .map(|j| {
                            self.centres += 1;
                            Centre {
                                simulated: vec![(self.sigma)(midpoint(rows, i), midpoint(columns, j))],
                                corners: [(i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)]
                                    .iter()
                                    .map(|&(row, column)| vec![(self.sigma)(rows[row], columns[column])])
                                    .collect(),
                            }
                        })
                        .collect()
                })
                .collect();
            Ok((vec!["ocv_sigma_cell_rise late of A->Y".to_string()], centres))
        }
    }

    fn refine_sigma(grid: &Grid, sigma: impl Fn(f64, f64) -> f64) -> Result<Refinement> {
        let base_values = vec![vec![vec![1e-10]; grid.index_2.len()]; grid.index_1.len()];
        let names = vec!["cell_rise".to_string()];
        refine(grid, &base_values, &names, &mut Surfaces { sigma, centres: 0 })
    }

    /// `level` everywhere, and `level - dip` at the exact centres of the two cells of a 3 by 2 grid
    fn dipped(level: f64, dips: [f64; 2]) -> impl Fn(f64, f64) -> f64 {
        move |slew, load| match (slew, load) {
            (1.5, 1.5) => level - dips[0],
            (2.5, 1.5) => level - dips[1],
            _ => level,
        }
    }

    #[test]
    fn sigma_centre_just_past_either_term_gains_both_midpoints_in_either_order() {
        let grid = Grid { index_1: vec![1.0, 2.0, 3.0], index_2: vec![1.0, 2.0] };

        // The relative term governs at 10 ps, the absolute term at 1 ps.
        let relative = |miss: f64| 10e-12 * miss / (1.0 + miss);
        let absolute = |difference: f64| difference;
        let cases = [
            (10e-12, relative(SIGMA_BOUND.relative * 1.001), relative(SIGMA_BOUND.relative * 0.999)),
            (1e-12, absolute(SIGMA_BOUND.absolute * 1.001), absolute(SIGMA_BOUND.absolute * 0.999)),
        ];
        for (level, past, inside) in cases {
            let refined = refine_sigma(&grid, dipped(level, [past, inside])).unwrap();
            assert_eq!(refined.grid.index_1, vec![1.0, 1.5, 2.0, 3.0], "level {level}");
            assert_eq!(refined.grid.index_2, vec![1.0, 1.5, 2.0]);
            assert_eq!((refined.sigma_gained, refined.gained, refined.rounds), ([1, 1], [0, 0], [1, 1]));

            let refined = refine_sigma(&grid, dipped(level, [inside, past])).unwrap();
            assert_eq!(refined.grid.index_1, vec![1.0, 2.0, 2.5, 3.0], "level {level}");
            assert_eq!(refined.grid.index_2, vec![1.0, 1.5, 2.0]);
            let worst = refined.sigma_worst.unwrap();
            assert!(worst.score() < 1.0, "{}", worst.describe());

            let refined = refine_sigma(&grid, dipped(level, [inside, inside])).unwrap();
            assert_eq!(refined.grid, grid, "level {level}");
            let worst = refined.sigma_worst.unwrap();
            assert!((worst.score() - 0.999).abs() < 1e-6, "{}", worst.describe());
        }
    }

    #[test]
    fn sigma_miss_must_pass_both_terms() {
        assert!((SIGMA_BOUND.score(10e-12, 10.45e-12) - 0.9).abs() < 1e-9);
        assert!((SIGMA_BOUND.score(10e-12, 10.55e-12) - 1.1).abs() < 1e-9);
        assert!((SIGMA_BOUND.score(1e-12, 1.09e-12) - 0.9).abs() < 1e-9);
        assert!((SIGMA_BOUND.score(1e-12, 0.89e-12) - 1.1).abs() < 1e-9);
    }

    #[test]
    fn fourth_round_for_sigma_is_refused_with_the_cell_named() {
        let grid = Grid { index_1: vec![1.0, 2.0], index_2: vec![1.0, 2.0] };
        let kink = |slew: f64, load: f64| (1.0 + 10.0 * (slew - 1.3).abs() + 10.0 * (load - 1.3).abs()) * 1e-12;
        let refined = refine_sigma(&grid, kink).unwrap();
        let refused = refined.refused.expect("a fourth round is refused").describe();
        assert!(refused.contains("would need a fourth refinement of index_1"), "{refused}");
        assert!(refused.contains("the cell from slew 1.250000000 to 1.375000000 ns"), "{refused}");
        assert!(refused.contains("ocv_sigma_cell_rise late of A->Y at slew 1.312500000"), "{refused}");
        assert_eq!(refined.rounds, [3, 3]);
        assert!(refined.sigma_worst.unwrap().score() > 1.0);
        assert!(refine_sigma(&grid, |_, _| 1e-12).unwrap().refused.is_none());
    }

    #[test]
    fn nominal_and_sigma_share_the_rounds_of_an_axis() {
        let grid = Grid { index_1: vec![1.0, 2.0], index_2: vec![1.0, 2.0] };
        let names = vec!["cell_rise".to_string()];
        struct Both<F> {
            nominal: F,
        }
        impl<F: Fn(f64, f64) -> f64> Simulation for Both<F> {
            fn nominal(&mut self, probe: &Probe) -> Result<Vec<f64>> {
                Ok(vec![(self.nominal)(probe.slew, probe.load)])
            }
            fn sigma(&mut self, grid: &Grid) -> Result<(Vec<String>, Vec<Vec<Centre>>)> {
                let cells = vec![
                    vec![
                        Centre { simulated: vec![0.5e-12], corners: vec![vec![1e-12]; 4] };
                        grid.index_2.len() - 1
                    ];
                    grid.index_1.len() - 1
                ];
                Ok((vec!["ocv_sigma_cell_rise late".to_string()], cells))
            }
        }

        // Two nominal rounds settle a kink at 1.25, a sigma miss everywhere takes the third, and
        // the next sigma round is refused on the first cell of that grid.
        let near = |slew: f64, _: f64| 0.1 + (slew - 1.25).abs();
        let base: Vec<Vec<Vec<f64>>> = grid.index_1.iter().map(|&slew| vec![vec![near(slew, 1.0)]; 2]).collect();
        let refined = refine(&grid, &base, &names, &mut Both { nominal: near }).unwrap();
        let refused = refined.refused.expect("a fourth round is refused").describe();
        assert!(refused.contains("would need a fourth refinement of index_1"), "{refused}");
        assert!(
            refused.contains("the cell from slew 1.000000000 to 1.125000000 ns and load 1.000000000 to 1.500000000 pF"),
            "{refused}"
        );
        assert_eq!((refined.gained, refined.sigma_gained, refined.rounds), ([2, 0], [3, 1], [3, 1]));
    }

    #[test]
    fn garbled_sigma_centres_fail() {
        let grid = Grid { index_1: vec![1.0, 2.0], index_2: vec![1.0, 2.0] };
        let names = vec!["ocv_sigma_cell_rise late".to_string()];
        let centre = |simulated: Vec<f64>, corners: Vec<Vec<f64>>| Centre { simulated, corners };
        assert!(centre_miss(&centre(vec![1.0], vec![vec![1.0]; 4]), &names, 1.5, 1.5).is_ok());
        let error = centre_miss(&centre(vec![f64::NAN], vec![vec![1.0]; 4]), &names, 1.5, 1.5).unwrap_err().to_string();
        assert!(error.contains("slew 1.500000000") && error.contains("not finite"), "{error}");
        assert!(centre_miss(&centre(vec![1.0], vec![vec![1.0]; 3]), &names, 1.5, 1.5).is_err());
        assert!(centre_miss(&centre(vec![1.0, 2.0], vec![vec![1.0]; 4]), &names, 1.5, 1.5).is_err());
        assert!(
            centre_miss(&centre(vec![1.0], vec![vec![1.0], vec![1.0], vec![1.0], vec![]]), &names, 1.5, 1.5).is_err()
        );

        struct Short;
        impl Simulation for Short {
            fn nominal(&mut self, _probe: &Probe) -> Result<Vec<f64>> {
                Ok(vec![1e-10])
            }
            fn sigma(&mut self, _grid: &Grid) -> Result<(Vec<String>, Vec<Vec<Centre>>)> {
                Ok((vec!["ocv_sigma_cell_rise late".to_string()], Vec::new()))
            }
        }
        let base = vec![vec![vec![1e-10]; 2]; 2];
        let error = refine(&grid, &base, &["cell_rise".to_string()], &mut Short).unwrap_err().to_string();
        assert!(error.contains("do not match the 1 by 1 cells"), "{error}");

        struct Failing;
        impl Simulation for Failing {
            fn nominal(&mut self, _probe: &Probe) -> Result<Vec<f64>> {
                Ok(vec![1e-10])
            }
            fn sigma(&mut self, _grid: &Grid) -> Result<(Vec<String>, Vec<Vec<Centre>>)> {
                bail!("sigma cell X at slew 1.5 ns, load 1.5 pF: the sigma run failed")
            }
        }
        let error = refine(&grid, &base, &["cell_rise".to_string()], &mut Failing).unwrap_err().to_string();
        assert!(error.contains("slew 1.5 ns, load 1.5 pF"), "{error}");
    }
}
