use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::bench::{Estimate, Options, Plan, StateBench, QUANTITY_NAMES};
use super::grids::Grid;
use super::{
    index_text, run_nominal_with_cost, run_points_with_cost, settle_nominal, settle_plan, Cost, PointResult, Prepared,
    Setup,
};
use crate::spice::Session;

// BOUNDS

/// Each delay and transition against the settled reference, relative or absolute in s,
/// whichever is larger
pub const TIMING_RELATIVE: f64 = 0.001;
pub const TIMING_FLOOR: f64 = 0.05e-12;
/// Each early and late sigma entry against the settled reference's
pub const SIGMA_RELATIVE: f64 = 0.005;
pub const SIGMA_FLOOR: f64 = 0.025e-12;

/// The check starts each point near the largest step that the plan's rule admits without a
/// second run, which is 10 % over the nominal transition's share, and widens it as the tables
/// do where a shifted copy is faster.
const ADMITTED: f64 = 1.09;
const RELTOL_FACTOR: f64 = 10.0;

// POINTS

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize, clap::ValueEnum)]
pub enum SlewPosition {
    First,
    Middle,
    Last,
}

pub const ALL_SLEWS: [SlewPosition; 3] = [SlewPosition::First, SlewPosition::Middle, SlewPosition::Last];

/// The kit's slews at the given positions, each at its smallest and largest load
pub fn check_points(grid: &Grid, positions: &[SlewPosition]) -> Result<Vec<(f64, f64)>> {
    let (slews, loads) = (&grid.index_1, &grid.index_2);
    let (Some(&first_load), Some(&last_load)) = (loads.first(), loads.last()) else {
        bail!("the delay grid has no loads");
    };
    if slews.len() < 3 || loads.len() < 2 {
        bail!(
            "the delay grid of {} x {} points has no first, middle and last slew at two loads",
            slews.len(),
            loads.len()
        );
    }
    if positions.is_empty() {
        bail!("no slew position is given");
    }
    let mut points = Vec::new();
    for position in positions {
        let slew = match position {
            SlewPosition::First => slews[0],
            SlewPosition::Middle => slews[slews.len() / 2],
            SlewPosition::Last => slews[slews.len() - 1],
        };
        for load in [first_load, last_load] {
            points.push((slew, load));
        }
    }
    Ok(points)
}

// RUNS

/// One point under every option set. `settled` runs at a tenth of the plan's step and a tenth
/// of its reltol, and `first_cost` is the cost of the first plan's nominal run.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PointRuns {
    pub cell: String,
    pub bench: String,
    pub slew: f64,
    pub load: f64,
    pub settled: PointResult,
    pub plan: PointResult,
    pub gear: PointResult,
    pub tighter: PointResult,
    pub plan_cost: Cost,
    /// The first plan's cost, where the run measured it
    pub first_cost: Option<Cost>,
}

impl PointRuns {
    pub fn label(&self) -> String {
        format!("{} {} at slew {} ns, load {} pF", self.cell, self.bench, index_text(self.slew), index_text(self.load))
    }
}

/// The points of one side state of one arc
pub fn run_bench(
    session: &mut Session,
    setup: &Setup,
    prepared: &Prepared,
    arc: usize,
    state: usize,
    points: &[(f64, f64)],
    benchmark: bool,
) -> Result<Vec<PointRuns>> {
    let cell = &prepared.netlist.cell;
    let arc = prepared.arcs.get(arc).with_context(|| format!("{cell} has no arc {arc}"))?;
    if !arc.states.contains(&state) {
        bail!("state {state} does not sensitise {} of {cell}", arc.label());
    }
    let setups = [
        setup.with_options(Options::SETTLED),
        setup.with_options(Options::PLAN),
        setup.with_options(Options::PLAN.gear()),
        setup.with_options(Options::PLAN.tighter(RELTOL_FACTOR)),
        setup.with_options(Options::FIRST),
    ];
    let benches: Vec<StateBench> =
        setups.iter().map(|setup| StateBench { setup, netlist: &prepared.netlist, arc, state }).collect();
    let header = setup.header;

    let mut found = Vec::new();
    for &(slew, load) in points {
        let name =
            format!("{cell} {} at slew {} ns, load {} pF", benches[1].label(), index_text(slew), index_text(load));
        let measured =
            Estimate::from_measured(&settle_nominal(session, &benches[1], slew, load).context(name.clone())?);
        let admitted = Estimate { transition_low: ADMITTED * measured.transition_low, ..measured };
        let plan = settle_plan(session, &benches[1], slew, load, admitted, &prepared.groups).context(name.clone())?;
        let first = Plan::first(header, slew, load, &measured)?;
        let plans = [plan.settled(), plan, plan, plan];

        let mut results = Vec::new();
        let mut costs = Vec::new();
        for (bench, plan) in benches.iter().zip(plans) {
            let (mut result, cost) = run_points_with_cost(session, bench, &[plan], &prepared.groups)
                .with_context(|| format!("{name} under {}", bench.setup.options.line()))?;
            results.push(result.pop().context("no point was run")?);
            costs.push(cost);
        }
        let mut results = results.into_iter();
        let mut next = || results.next().context("a run of the point is missing");
        found.push(PointRuns {
            cell: cell.clone(),
            bench: benches[1].label(),
            slew,
            load,
            settled: next()?,
            plan: next()?,
            gear: next()?,
            tighter: next()?,
            plan_cost: costs[1],
            first_cost: if benchmark {
                Some(run_nominal_with_cost(session, &benches[4], &first).with_context(|| name.clone())?.1)
            } else {
                None
            },
        });
    }
    Ok(found)
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct BenchRuns {
    pub points: Vec<PointRuns>,
}

impl BenchRuns {
    pub fn write(&self, path: &Path) -> Result<()> {
        let text = toml::to_string(self).with_context(|| format!("plan runs {}", path.display()))?;
        let text = format!("# Plan check runs written by upkeep-sigma plan-bench\n{text}");
        fs::write(path, text).with_context(|| format!("plan runs {} can't be written", path.display()))
    }

    pub fn read(path: &Path) -> Result<BenchRuns> {
        let text = fs::read_to_string(path).with_context(|| format!("plan runs {} can't be read", path.display()))?;
        toml::from_str(&text).with_context(|| format!("plan runs {} are garbled", path.display()))
    }
}

// FIGURES

/// One figure of one point against the settled reference, in s
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub point: String,
    pub figure: String,
    pub value: f64,
    pub reference: f64,
    pub relative: f64,
    pub floor: f64,
}

impl Figure {
    pub fn bound(&self) -> f64 {
        (self.relative * self.reference.abs()).max(self.floor)
    }

    pub fn deviation(&self) -> f64 {
        self.value - self.reference
    }

    /// The share of its bound that the figure takes, above 1 past the bound. A figure that
    /// is not finite counts as infinite.
    pub fn used(&self) -> f64 {
        let used = self.deviation().abs() / self.bound();
        if self.value.is_finite() && self.reference.is_finite() && !used.is_nan() {
            used
        } else {
            f64::INFINITY
        }
    }

    pub fn passed(&self) -> bool {
        self.value.is_finite() && self.reference.is_finite() && self.deviation().abs() <= self.bound()
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {}: {:.4} ps against {:.4} ps settled, {:+.4} ps, bound {:.4} ps, {}",
            self.point,
            self.figure,
            self.value * 1e12,
            self.reference * 1e12,
            self.deviation() * 1e12,
            self.bound() * 1e12,
            if self.passed() { "pass" } else { "FAIL" }
        )
    }
}

/// The delays and transitions of the plan, and the early and late sigma of the plan under
/// default options, gear and reltol over ten, each against the settled reference
pub fn figures(runs: &PointRuns) -> Result<Vec<Figure>> {
    let point = runs.label();
    let mut found = Vec::new();
    for (quantity, name) in QUANTITY_NAMES.iter().enumerate() {
        found.push(Figure {
            point: point.clone(),
            figure: name.to_string(),
            value: runs.plan.nominal.timing[quantity],
            reference: runs.settled.nominal.timing[quantity],
            relative: TIMING_RELATIVE,
            floor: TIMING_FLOOR,
        });
    }
    for (options, result) in [("default", &runs.plan), ("gear", &runs.gear), ("reltol/10", &runs.tighter)] {
        if result.changes.len() != runs.settled.changes.len() {
            bail!(
                "{point}: the {options} runs varied {} parameters and the settled runs {}",
                result.changes.len(),
                runs.settled.changes.len()
            );
        }
        for (quantity, name) in QUANTITY_NAMES.iter().enumerate() {
            let (late, early) = result.late_early(quantity).with_context(|| format!("{point} under {options}"))?;
            let (settled_late, settled_early) =
                runs.settled.late_early(quantity).with_context(|| format!("{point}, settled"))?;
            for (side, value, reference) in [("late", late, settled_late), ("early", early, settled_early)] {
                found.push(Figure {
                    point: point.clone(),
                    figure: format!("ocv_sigma_{name} {side} under {options}"),
                    value,
                    reference,
                    relative: SIGMA_RELATIVE,
                    floor: SIGMA_FLOOR,
                });
            }
        }
    }
    Ok(found)
}

/// The first of the figures that take the largest share of their bound
pub fn worst<'a>(figures: impl IntoIterator<Item = &'a Figure>) -> Option<&'a Figure> {
    let mut found: Option<&Figure> = None;
    for figure in figures {
        if found.is_none_or(|best| figure.used() > best.used()) {
            found = Some(figure);
        }
    }
    found
}

pub fn gate(figures: &[Figure]) -> Result<()> {
    if figures.is_empty() {
        bail!("the plan check has no figures");
    }
    let failed: Vec<String> = figures.iter().filter(|figure| !figure.passed()).map(Figure::describe).collect();
    if !failed.is_empty() {
        bail!("{} of {} plan figures miss their bound:\n{}", failed.len(), figures.len(), failed.join("\n"));
    }
    Ok(())
}

pub fn is_sigma(figure: &Figure) -> bool {
    figure.figure.starts_with("ocv_sigma_")
}

// REPORT

fn per_transient(cpu: f64, transients: usize) -> f64 {
    cpu / transients as f64
}

pub fn report(points: &[PointRuns], corner: &str, command: &str) -> Result<String> {
    let mut text = format!("# Transient plan at {corner}\n\n");
    text.push_str(&format!("Generated by `{command}`.\n\n"));
    text.push_str(&format!(
        "Each point runs on the plan that the tables use, a maximum step of 1/25 of the faster output transition \
         with the input ramp cut into eight segments, `chgtol=1e-18` and a window of two delays and six transitions \
         per edge. Each point starts at {:.0} % of the measured nominal transition, near the 10 % over it that the \
         plan admits before a second run, and the step narrows as in the tables where a shifted copy is faster. The \
         shifted copies of a point run in one transient with a nominal copy 0, at a tenth of the nominal run's reltol \
         and with four transitions in each window. The settled reference runs the same windows at a tenth of the \
         step with a tenth of the reltol. Each delay and transition lies within {} % or {} ps of the \
         reference, whichever is larger. Each early and late sigma entry, under the default options, under \
         `method=gear` and under reltol divided by ten, lies within {} % or {} ps of the reference's.\n\n",
        ADMITTED * 100.0,
        TIMING_RELATIVE * 100.0,
        TIMING_FLOOR * 1e12,
        SIGMA_RELATIVE * 100.0,
        SIGMA_FLOOR * 1e12
    ));

    text.push_str("## Points\n\n");
    text.push_str(
        "| point | step | worst delay or transition | share of bound | worst sigma entry | share of bound | result |\n",
    );
    text.push_str("|---|---|---|---|---|---|---|\n");
    let mut all = Vec::new();
    for runs in points {
        let found = figures(runs)?;
        let timing = worst(found.iter().filter(|f| !is_sigma(f))).context("a point has no timing figure")?;
        let sigma = worst(found.iter().filter(|f| is_sigma(f))).context("a point has no sigma figure")?;
        let passed = found.iter().all(Figure::passed);
        text.push_str(&format!(
            "| {} | {:.4} ps | {} {:+.4} ps | {:.2} | {} {:+.4} ps | {:.2} | {} |\n",
            runs.label(),
            runs.plan.plan.step * 1e12,
            timing.figure,
            timing.deviation() * 1e12,
            timing.used(),
            sigma.figure,
            sigma.deviation() * 1e12,
            sigma.used(),
            if passed { "pass" } else { "FAIL" }
        ));
        all.extend(found);
    }

    text.push_str("\n## Worst figures\n\n");
    for (name, chosen) in [
        ("delay or transition", worst(all.iter().filter(|f| !is_sigma(f)))),
        ("sigma entry", worst(all.iter().filter(|f| is_sigma(f)))),
    ] {
        let figure = chosen.context("the check has no figures")?;
        text.push_str(&format!("- Worst {name}: {}.\n", figure.describe()));
    }

    text.push_str("\n## Cost\n\n");
    if points.iter().any(|runs| runs.first_cost.is_none()) {
        text.push_str(
            "This run did not run the first plan (no `--benchmark`), so it gives no CPU figure against it.\n",
        );
        return Ok(text);
    }
    text.push_str(
        "CPU per run of the cell under default options against the first plan, over the same points in this run. The \
         first plan takes a step of 1/25 of the smaller of slew and transition over a window of two delays and six \
         transitions, with the default `chgtol`, and runs every shifted run as a transient of its own, which costs what \
         the nominal run on the same plan costs. Only its nominal runs are run here, and their CPU per run stands for \
         both kinds. The plan runs the shifted copies of a point in one transient at a tenth of its reltol and counts that \
         transient once for each shifted copy, with copy 0 in its CPU. This is a benchmark figure and gates nothing.\n\n",
    );
    text.push_str("| runs | cell runs | plan CPU per run | first plan CPU per run | ratio |\n");
    text.push_str("|---|---|---|---|---|\n");
    let (mut first_count, mut first_cpu) = (0, 0.0);
    for runs in points {
        let first = runs.first_cost.as_ref().context("a point has no first plan cost")?;
        first_count += first.nominal_transients;
        first_cpu += first.nominal_cpu;
    }
    if first_count != points.len() {
        bail!("the first plan ran {first_count} nominal runs at {} points", points.len());
    }
    let first = per_transient(first_cpu, first_count);
    type Pick = fn(&Cost) -> (usize, f64);
    let kinds: [(&str, Pick); 2] = [
        ("nominal", |cost| (cost.nominal_transients, cost.nominal_cpu)),
        ("sigma", |cost| (cost.sigma_transients, cost.sigma_cpu)),
    ];
    for (name, pick) in kinds {
        let (count, cpu) = points.iter().fold((0, 0.0), |(count, cpu), runs| {
            let (more, used) = pick(&runs.plan_cost);
            (count + more, cpu + used)
        });
        let plan = per_transient(cpu, count);
        text.push_str(&format!("| {name} | {count} | {plan:.4} s | {first:.4} s | {:.3} |\n", plan / first));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::bench::Measured;

    fn figure(value: f64, reference: f64, relative: f64, floor: f64) -> Figure {
        Figure { point: "p".into(), figure: "f".into(), value, reference, relative, floor }
    }

    #[test]
    fn timing_just_inside_and_just_past_each_term() {
        let relative = 100e-12;
        let bound = TIMING_RELATIVE * relative;
        assert!(figure(relative + 0.99 * bound, relative, TIMING_RELATIVE, TIMING_FLOOR).passed());
        assert!(!figure(relative + 1.01 * bound, relative, TIMING_RELATIVE, TIMING_FLOOR).passed());
        assert!(!figure(relative - 1.01 * bound, relative, TIMING_RELATIVE, TIMING_FLOOR).passed());
        let small = 10e-12;
        assert!(figure(small + 0.99 * TIMING_FLOOR, small, TIMING_RELATIVE, TIMING_FLOOR).passed());
        assert!(!figure(small + 1.01 * TIMING_FLOOR, small, TIMING_RELATIVE, TIMING_FLOOR).passed());
    }

    #[test]
    fn sigma_just_inside_and_just_past_each_term() {
        let large = 20e-12;
        let bound = SIGMA_RELATIVE * large;
        assert!(figure(large - 0.99 * bound, large, SIGMA_RELATIVE, SIGMA_FLOOR).passed());
        assert!(!figure(large - 1.01 * bound, large, SIGMA_RELATIVE, SIGMA_FLOOR).passed());
        let small = 1e-12;
        assert!(figure(small + 0.99 * SIGMA_FLOOR, small, SIGMA_RELATIVE, SIGMA_FLOOR).passed());
        assert!(!figure(small + 1.01 * SIGMA_FLOOR, small, SIGMA_RELATIVE, SIGMA_FLOOR).passed());
    }

    #[test]
    fn figure_that_is_not_finite_fails() {
        for (value, reference) in [(f64::NAN, 1e-12), (1e-12, f64::NAN), (f64::INFINITY, 1e-12)] {
            let found = figure(value, reference, SIGMA_RELATIVE, SIGMA_FLOOR);
            assert!(!found.passed() && found.used().is_infinite(), "{value} {reference}");
        }
        assert!(gate(&[figure(f64::NAN, 1e-12, SIGMA_RELATIVE, SIGMA_FLOOR)]).is_err());
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let small = figure(1.02e-12, 1e-12, SIGMA_RELATIVE, SIGMA_FLOOR);
        let large = figure(1.2e-12, 1e-12, SIGMA_RELATIVE, SIGMA_FLOOR);
        assert_eq!(worst(&[small.clone(), large.clone()]), Some(&large));
        assert_eq!(worst(&[large.clone(), small.clone()]), Some(&large));
        assert!(gate(std::slice::from_ref(&small)).is_ok());
        let error = gate(&[small, large]).unwrap_err().to_string();
        assert!(error.contains("1 of 2"), "{error}");
        assert!(gate(&[]).is_err());
    }

    fn result(timing: [f64; 4], changes: Vec<[(f64, f64); 4]>) -> PointResult {
        PointResult {
            plan: Plan { slew: 0.1, load: 0.01, step: 1e-12, start: 1e-11, edge: 1e-9, sigma_edge: 1e-9 },
            nominal: Measured { timing, energy: [0.0; 2], charge: [0.0; 2] },
            changes,
        }
    }

    fn runs(plan: PointResult, settled: PointResult) -> PointRuns {
        PointRuns {
            cell: "cell".into(),
            bench: "A->Y".into(),
            slew: 0.1,
            load: 0.01,
            settled,
            gear: plan.clone(),
            tighter: plan.clone(),
            plan,
            plan_cost: Cost::default(),
            first_cost: None,
        }
    }

    #[test]
    fn figures_compare_each_entry_with_the_settled_reference() {
        let timing = [50e-12, 40e-12, 30e-12, 20e-12];
        let change = [(2e-12, -1e-12); 4];
        let settled = result(timing, vec![change]);
        let found = figures(&runs(settled.clone(), settled.clone())).unwrap();
        assert_eq!(found.len(), 4 + 3 * 8);
        assert!(found.iter().all(|figure| figure.passed() && figure.deviation() == 0.0));

        let moved = result(timing, vec![[(2.1e-12, -1e-12); 4]]);
        let found = figures(&runs(moved, settled.clone())).unwrap();
        let missed: Vec<&Figure> = found.iter().filter(|figure| !figure.passed()).collect();
        assert_eq!(missed.len(), 3 * 4, "late of each quantity under each option set");
        assert!(missed.iter().all(|figure| figure.figure.contains(" late ")));
    }

    #[test]
    fn missing_sigma_runs_fail() {
        let timing = [50e-12, 40e-12, 30e-12, 20e-12];
        let settled = result(timing, vec![[(2e-12, -1e-12); 4]]);
        let error = figures(&runs(result(timing, vec![]), settled)).unwrap_err().to_string();
        assert!(error.contains("varied 0 parameters"), "{error}");
    }

    #[test]
    fn garbled_runs_file_fails_with_its_path() {
        let folder = std::env::temp_dir().join(format!("upkeep_plan_check_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("garbled.toml");
        fs::write(&path, "points = 3\n").unwrap();
        let error = format!("{:#}", BenchRuns::read(&path).unwrap_err());
        assert!(error.contains("garbled") && error.contains("garbled.toml"), "{error}");
        let missing = folder.join("missing.toml");
        assert!(format!("{:#}", BenchRuns::read(&missing).unwrap_err()).contains("can't be read"));
    }

    #[test]
    fn points_are_the_first_middle_and_last_slew_at_both_ends_of_load() {
        let grid = Grid { index_1: vec![1.0, 2.0, 3.0, 4.0, 5.0], index_2: vec![0.1, 0.2, 0.3] };
        let points = check_points(&grid, &ALL_SLEWS).unwrap();
        assert_eq!(points, vec![(1.0, 0.1), (1.0, 0.3), (3.0, 0.1), (3.0, 0.3), (5.0, 0.1), (5.0, 0.3)]);
        assert_eq!(check_points(&grid, &[SlewPosition::Last]).unwrap(), vec![(5.0, 0.1), (5.0, 0.3)]);
        assert!(check_points(&grid, &[]).is_err());
        assert!(check_points(&Grid { index_1: vec![1.0, 2.0], index_2: vec![0.1, 0.2] }, &ALL_SLEWS).is_err());
    }
}
