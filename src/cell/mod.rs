use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::bpv::local_spreads::LocalSpreads;
use crate::kit::subset::Subset;
use crate::liberty::{
    self, Direction as PinDirection, Header, InternalPower, Leakage, PgPin, PgType, Pin, SigmaPair, Table, Timing,
};
use crate::process::{Corner, Process};
use crate::spice::{cpu_seconds, deck, Session};
use crate::variation::{transistor_groups, GroupPerturber, TransistorGroup};

pub mod arcs;
pub mod bench;
pub mod function;
pub mod grids;
pub mod measure;
pub mod netlist;
pub mod nominal;
pub mod plan_check;
pub mod refine;
pub mod report;
pub mod sigma;

use arcs::{find_arcs, slowest, Arc};
use bench::{
    Estimate, Measured, Options, Plan, Shortfall, StateBench, CELL_FALL, CELL_RISE, FALL_TRANSITION, QUANTITY_NAMES,
    RISE_TRANSITION,
};
use function::{vector_when, TruthTable};
use grids::{CellGrids, Grid};
use netlist::{Netlist, PortKind};
use refine::{centre_miss, refine, Centre, Miss, Probe, Refinement, Simulation};
use sigma::{
    group_parameters, kept_parameters, late_early, sigma_response_names, sigma_responses, subset, GroupParameter,
    MULTIPLE,
};

const MAX_ATTEMPTS: usize = 6;
/// A power grid within this relative difference of the delay grid reuses the delay runs.
const GRID_TOLERANCE: f64 = 1e-5;

// SETUP

pub struct Setup<'a> {
    pub process: &'a Process,
    pub corner: &'a Corner,
    pub subset: &'a Subset,
    pub header: &'a Header,
    /// Local spreads of the corner, which the sigma tables come from
    pub spreads: &'a LocalSpreads,
    pub folder: PathBuf,
    /// Simulator options of the timing decks
    pub options: Options,
}

impl<'a> Setup<'a> {
    /// A setup on the plan's own options
    pub fn new(
        process: &'a Process,
        corner: &'a Corner,
        subset: &'a Subset,
        header: &'a Header,
        spreads: &'a LocalSpreads,
        folder: PathBuf,
    ) -> Setup<'a> {
        Setup { process, corner, subset, header, spreads, folder, options: Options::PLAN }
    }

    pub fn with_options(&self, options: Options) -> Setup<'_> {
        Setup {
            process: self.process,
            corner: self.corner,
            subset: self.subset,
            header: self.header,
            spreads: self.spreads,
            folder: self.folder.clone(),
            options,
        }
    }

    pub(crate) fn deck_values(&self, netlist: &Netlist) -> BTreeMap<&'static str, String> {
        let mut values = BTreeMap::new();
        values.insert("cell", netlist.cell.clone());
        values.insert("corner", self.corner.name.clone());
        values.insert("subset", self.subset.path.display().to_string());
        values.insert("section", self.subset.section.clone());
        values.insert("temperature", format!("{}", self.corner.temperature));
        values.insert("supply", format!("{}", self.corner.supply));
        values.insert("subcircuit", netlist.block.clone());
        values.insert("instance", netlist.instance_line());
        values
    }

    pub(crate) fn write_static_deck(&self, netlist: &Netlist) -> Result<PathBuf> {
        let mut values = self.deck_values(netlist);
        let sources: Vec<String> = netlist
            .inputs()
            .iter()
            .map(|input| format!("{} {} 0 0", netlist::source(input).to_ascii_uppercase(), netlist::node(input)))
            .collect();
        values.insert("sources", sources.join("\n"));
        deck::write_deck("cell_static.sp", &values, &self.folder, &format!("cell_static_{}.sp", netlist.cell))
    }

    pub(crate) fn write_timing_deck(
        &self,
        netlist: &Netlist,
        point: &str,
        sources: &str,
        load: &str,
        copies: &str,
        name: &str,
    ) -> Result<PathBuf> {
        let mut values = self.deck_values(netlist);
        values.insert("point", point.to_string());
        values.insert("sources", sources.to_string());
        values.insert("load", load.to_string());
        values.insert("copies", copies.to_string());
        values.insert("options", self.options.line());
        deck::write_deck("cell_timing.sp", &values, &self.folder, name)
    }
}

/// The cell tables are written in ns, V, nW and pF.
pub(crate) fn check_units(header: &Header) -> Result<()> {
    let (scale, unit) = &header.capacitive_load_unit;
    let expected = [
        ("time_unit", header.time_unit.as_str(), "1ns"),
        ("voltage_unit", header.voltage_unit.as_str(), "1V"),
        ("leakage_power_unit", header.leakage_power_unit.as_str(), "1nW"),
    ];
    for (name, found, wanted) in expected {
        if !found.eq_ignore_ascii_case(wanted) {
            bail!("the header's {name} is {found}, where the cell tables are written in {wanted}");
        }
    }
    if *scale != 1.0 || !unit.eq_ignore_ascii_case("pf") {
        bail!("the header's capacitive_load_unit is ({scale}, {unit}), where the cell tables are written in pF");
    }
    Ok(())
}

// RESULTS

/// Changes (up, down) of the four quantities, in s
pub type Changes = [(f64, f64); 4];

/// Changes are at plus and minus MULTIPLE sigma, one for each varied parameter in the order
/// that `group_parameters` gives for the point's transistor groups. In a table the plan is that
/// of the point's sigma deck.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PointResult {
    pub plan: Plan,
    pub nominal: Measured,
    pub changes: Vec<Changes>,
}

impl PointResult {
    pub fn late_early(&self, quantity: usize) -> Result<(f64, f64)> {
        let changes: Vec<(f64, f64)> = self.changes.iter().map(|change| change[quantity]).collect();
        late_early(&changes)
    }
}

/// `delay` is on the arc's refined grid. `power` is None where the power grid is the kit's
/// delay grid, whose points the refined runs then serve.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StateTable {
    pub arc: usize,
    pub state: usize,
    pub label: String,
    pub delay: Vec<Vec<PointResult>>,
    pub power: Option<Vec<Vec<PointResult>>>,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub cell: String,
    pub groups: Vec<TransistorGroup>,
    pub parameters: Vec<GroupParameter>,
    /// Left out, not drawn by the kit or with a zero spread
    pub skipped: Vec<GroupParameter>,
    pub truth: TruthTable,
    pub arcs: Vec<Arc>,
    /// One for each arc, shared by its side states
    pub refinements: Vec<Refinement>,
    /// One for each arc
    pub probes: Vec<ArcProbes>,
    pub states: Vec<StateTable>,
    pub transients: usize,
    pub loads: usize,
    pub retries: usize,
    pub cost: Cost,
    /// CPU in s of the processes that ran the arcs
    pub cpu: f64,
}

/// The centre probes of one arc
#[derive(Debug, Clone, PartialEq)]
pub struct ArcProbes {
    pub sigma: usize,
    pub reduced: usize,
    pub comparisons: Vec<ProbeComparison>,
}

pub struct Characterisation {
    pub cell: liberty::Cell,
    pub report: Report,
}

// RUNNER

/// A deck of one side state, which serves all its points. A sigma deck holds copy 0 at
/// nominal and one copy for each of its varied parameters at plus and one at minus sigma,
/// moved once after its load.
struct Loaded {
    key: DeckKey,
}

/// The related pin, the output, the side state and the varied parameters of a sigma deck fix
/// a deck's circuit.
type DeckKey = (String, String, usize, Option<Vec<usize>>);

fn bench_key(bench: &StateBench, parameters: Option<&[usize]>) -> DeckKey {
    (bench.arc.related_pin.clone(), bench.arc.output.clone(), bench.state, parameters.map(<[usize]>::to_vec))
}

struct Runner<'a> {
    session: &'a mut Session,
    setup: &'a Setup<'a>,
    netlist: &'a Netlist,
    groups: &'a [TransistorGroup],
    varied: &'a [GroupParameter],
    /// Estimate of the next table's first point
    first: Option<(f64, f64, Estimate)>,
    loaded: Option<Loaded>,
    transients: usize,
    loads: usize,
    retries: usize,
    cost: Cost,
}

impl<'a> Runner<'a> {
    fn new(
        session: &'a mut Session,
        setup: &'a Setup<'a>,
        netlist: &'a Netlist,
        groups: &'a [TransistorGroup],
        varied: &'a [GroupParameter],
    ) -> Self {
        Runner {
            session,
            setup,
            netlist,
            groups,
            varied,
            first: None,
            loaded: None,
            transients: 0,
            loads: 0,
            retries: 0,
            cost: Cost::default(),
        }
    }

    fn point_name(&self, bench: &StateBench, slew: f64, load: f64) -> String {
        format!(
            "cell {} arc {} at slew {} ns, load {} pF",
            self.netlist.cell,
            bench.label(),
            index_text(slew),
            index_text(load)
        )
    }

    fn all_parameters(&self) -> Vec<usize> {
        (0..self.varied.len()).collect()
    }

    /// Nominal runs at every point of the grid, each starting from its neighbour's plan
    fn table(&mut self, bench: &StateBench, grid: &Grid) -> Result<Vec<Vec<PointResult>>> {
        let mut rows: Vec<Vec<PointResult>> = Vec::new();
        for (i, &slew) in grid.index_1.iter().enumerate() {
            let mut row: Vec<PointResult> = Vec::new();
            for (j, &load) in grid.index_2.iter().enumerate() {
                let estimate = if i > 0 {
                    Estimate::from_measured(&rows[i - 1][j].nominal)
                } else if j > 0 {
                    Estimate::from_measured(&row[j - 1].nominal).scaled(load / grid.index_2[j - 1])
                } else {
                    match self.first {
                        Some((at_slew, at_load, estimate)) if at_slew == slew && at_load == load => estimate,
                        _ => Estimate::guess(slew),
                    }
                };
                let mut point = self.point(bench, slew, load, estimate, false)?;
                if i == 0 && j == 0 {
                    self.own_plan(bench, &mut point)?;
                }
                row.push(point);
            }
            rows.push(row);
        }
        self.first = Some((grid.index_1[0], grid.index_2[0], Estimate::from_measured(&rows[0][0].nominal)));
        Ok(rows)
    }

    /// Runs the first point of a table again on the plan of its own delays and transitions
    /// where its estimate gave another plan. That estimate comes from another table or from
    /// the slew alone, and `check nominal` compares the internal energy at this point with a
    /// run planned from the library's own figures. On the estimate's plan nand2_1 and buf_1
    /// came out 3.4 and 4.3 % below that run.
    fn own_plan(&mut self, bench: &StateBench, point: &mut PointResult) -> Result<()> {
        let own = Estimate::from_measured(&point.nominal);
        if Plan::new(self.setup.header, point.plan.slew, point.plan.load, &own)? != point.plan {
            *point = self.point(bench, point.plan.slew, point.plan.load, own, false)?;
        }
        Ok(())
    }

    fn point(
        &mut self,
        bench: &StateBench,
        slew: f64,
        load: f64,
        first: Estimate,
        with_sigma: bool,
    ) -> Result<PointResult> {
        let name = self.point_name(bench, slew, load);
        let header = self.setup.header;
        let (result, retries) = retried(first, |estimate| {
            let plan = Plan::new(header, slew, load, estimate)?;
            self.attempt(bench, &plan, with_sigma)
        })
        .with_context(|| name.clone())?;
        self.retries += retries;
        Ok(result)
    }

    /// The sigma deck of the given parameters alone at one point, on the plan of `first`,
    /// the point's own nominal, widened until every copy holds. Gives the plan it held on.
    fn sigma_point(
        &mut self,
        bench: &StateBench,
        (slew, load): (f64, f64),
        first: Estimate,
        parameters: &[usize],
    ) -> Result<(Plan, Vec<Changes>)> {
        let name = format!("sigma {}", self.point_name(bench, slew, load));
        let header = self.setup.header;
        let ((plan, changes), retries) = retried(first, |estimate| {
            let plan = Plan::new(header, slew, load, estimate)?;
            let outcome = self.sigma_runs(bench, &plan, parameters);
            if outcome.is_err() {
                self.loaded = None;
            }
            Ok(outcome?.map(|changes| (plan, changes)))
        })
        .with_context(|| name.clone())?;
        self.retries += retries;
        finite_changes(&changes).with_context(|| name.clone())?;
        Ok((plan, changes))
    }

    /// Loads the bench's deck unless it is loaded already, and else moves it to the plan. A
    /// sigma deck varies the given parameters.
    fn prepare(&mut self, bench: &StateBench, plan: &Plan, parameters: Option<&[usize]>) -> Result<()> {
        let key = bench_key(bench, parameters);
        let copies = 1 + 2 * parameters.map_or(0, <[usize]>::len);
        if self.loaded.as_ref().is_some_and(|loaded| loaded.key == key) {
            return bench.move_to(self.session, plan, copies);
        }
        self.loaded = None;
        match parameters {
            None => self.session.load(&bench.write(plan)?)?,
            Some(parameters) => {
                let subcircuits = vec![self.netlist.cell.clone(); copies - 1];
                self.session.load(&bench.write_copies(plan, &subcircuits, "")?)?;
                let count = self.setup.process.local_parameters.len();
                let (groups, varied) = (self.groups, self.varied);
                let moves = parameters
                    .iter()
                    .enumerate()
                    .flat_map(|(index, &parameter)| {
                        let varied = &varied[parameter];
                        [MULTIPLE, -MULTIPLE].into_iter().enumerate().map(move |(side, multiple)| {
                            (1 + 2 * index + side, &groups[varied.group], varied.values(count, multiple))
                        })
                    })
                    .collect::<Vec<(usize, &TransistorGroup, Vec<f64>)>>();
                GroupPerturber::new(self.setup.process)?.apply_copies(self.session, &moves)?;
            }
        }
        self.loads += 1;
        self.loaded = Some(Loaded { key });
        Ok(())
    }

    /// A failed attempt drops the deck, so that nothing runs on it again.
    fn attempt(
        &mut self,
        bench: &StateBench,
        plan: &Plan,
        with_sigma: bool,
    ) -> Result<std::result::Result<PointResult, Shortfall>> {
        let outcome = self.runs(bench, plan, with_sigma);
        if outcome.is_err() {
            self.loaded = None;
        }
        outcome
    }

    fn runs(
        &mut self,
        bench: &StateBench,
        plan: &Plan,
        with_sigma: bool,
    ) -> Result<std::result::Result<PointResult, Shortfall>> {
        self.prepare(bench, plan, None)?;
        let nominal = match self.run(bench, plan).context("nominal run")? {
            Ok(measured) => measured,
            Err(shortfall) => return Ok(Err(shortfall)),
        };
        let moved = self.session.moved();
        if !moved.is_empty() {
            let names: Vec<String> = moved.iter().map(|a| format!("{}[{}]", a.instance, a.parameter)).collect();
            bail!("the nominal deck has {} off nominal", names.join(", "));
        }
        let mut changes = Vec::new();
        if with_sigma {
            changes = match self.sigma_runs(bench, plan, &self.all_parameters())? {
                Ok(changes) => changes,
                Err(shortfall) => return Ok(Err(shortfall)),
            };
        }
        Ok(Ok(PointResult { plan: *plan, nominal, changes }))
    }

    /// Changes at plus and minus sigma of each given parameter, against copy 0 of the same
    /// transient
    fn sigma_runs(
        &mut self,
        bench: &StateBench,
        plan: &Plan,
        parameters: &[usize],
    ) -> Result<std::result::Result<Vec<Changes>, Shortfall>> {
        let copies = 1 + 2 * parameters.len();
        let plan = &plan.sigma();
        self.prepare(bench, plan, Some(parameters))?;
        self.transients += copies - 1;
        let started = cpu_seconds();
        let waveforms = bench.transient_copies(self.session, plan, copies).context("sigma run")?;
        self.cost.add(RunKind::Sigma, copies - 1, cpu_seconds() - started);
        self.session.command("destroy all")?;

        let mut timing = Vec::new();
        for (copy, waveforms) in waveforms.iter().enumerate() {
            let run_name = match copy {
                0 => "copy 0 at nominal".to_string(),
                _ => {
                    let varied = &self.varied[parameters[(copy - 1) / 2]];
                    let multiple = if copy % 2 == 1 { MULTIPLE } else { -MULTIPLE };
                    format!("copy {copy}, {} at {multiple:+} sigma", varied.name)
                }
            };
            match bench.measure(waveforms, plan).with_context(|| run_name.clone())? {
                Ok(measured) => timing.push(measured.timing),
                Err(shortfall) => {
                    return Ok(Err(Shortfall {
                        reason: format!("{run_name}: {}", shortfall.reason),
                        measured: shortfall.measured,
                    }));
                }
            }
        }
        let changes = (0..parameters.len())
            .map(|index| {
                let (up, down) = (&timing[1 + 2 * index], &timing[2 + 2 * index]);
                std::array::from_fn(|quantity| {
                    (up[quantity] - timing[0][quantity], down[quantity] - timing[0][quantity])
                })
            })
            .collect();
        Ok(Ok(changes))
    }

    fn run(&mut self, bench: &StateBench, plan: &Plan) -> Result<std::result::Result<Measured, Shortfall>> {
        self.transients += 1;
        let started = cpu_seconds();
        let waveforms = bench.transient(self.session, plan)?;
        self.cost.add(RunKind::Nominal, 1, cpu_seconds() - started);

        // Drop the plot once read, because every `tran` on a kept deck adds one and a table
        // of a few hundred runs would otherwise hold them all.
        self.session.command("destroy all")?;
        bench.measure(&waveforms, plan)
    }
}

/// A sigma point whose change is not finite fails.
fn finite_changes(changes: &[Changes]) -> Result<()> {
    for (parameter, change) in changes.iter().enumerate() {
        for (quantity, &(up, down)) in change.iter().enumerate() {
            if !(up.is_finite() && down.is_finite()) {
                bail!(
                    "the change of {} at parameter {parameter} is {up} up and {down} down, not finite",
                    QUANTITY_NAMES[quantity]
                );
            }
        }
    }
    Ok(())
}

// RUNS OF ONE ARC

/// One centre probe of one side state, on the parameters that it kept
#[derive(Debug, Clone)]
struct CentreRun {
    parameters: Vec<usize>,
    changes: Vec<Changes>,
}

/// A centre probed on fewer parameters and on all of them, in the comparison run
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ProbeComparison {
    pub kept: usize,
    pub varied: usize,
    pub reduced: Miss,
    pub full: Miss,
}

impl ProbeComparison {
    pub fn same_decision(&self) -> bool {
        (self.reduced.score() > 1.0) == (self.full.score() > 1.0)
    }
}

/// The nominal probes, the sigma points and the centre probes of one arc, each kept once
/// for every side state, so that a point that a later round reaches again is not run again
struct ArcRuns<'r, 'a> {
    runner: &'r mut Runner<'a>,
    benches: &'r [StateBench<'r>],
    nominal: BTreeMap<(usize, Key), PointResult>,
    /// The full sigma deck's plan and changes
    sigma: BTreeMap<(usize, Key), (Plan, Vec<Changes>)>,
    centres: BTreeMap<(usize, Key), CentreRun>,
    /// Whether every reduced centre probe also runs on all parameters, for the comparison
    compare: bool,
    compared: BTreeMap<Key, ProbeComparison>,
    sigma_probes: usize,
    reduced_probes: usize,
}

type Key = (u64, u64);

impl ArcRuns<'_, '_> {
    fn nominal_at(&self, state: usize, slew: f64, load: f64) -> Result<&PointResult> {
        self.nominal.get(&(state, point_key(slew, load))).with_context(|| {
            format!(
                "no nominal run of {} at slew {}, load {}",
                self.benches[state].label(),
                index_text(slew),
                index_text(load)
            )
        })
    }

    fn full_at(&self, state: usize, slew: f64, load: f64) -> Result<&Vec<Changes>> {
        self.sigma.get(&(state, point_key(slew, load))).map(|(_, changes)| changes).with_context(|| {
            format!(
                "no sigma run of {} at slew {}, load {}",
                self.benches[state].label(),
                index_text(slew),
                index_text(load)
            )
        })
    }

    /// Runs the full sigma deck at a point unless it has run
    fn full_sigma(&mut self, state: usize, slew: f64, load: f64) -> Result<()> {
        if self.sigma.contains_key(&(state, point_key(slew, load))) {
            return Ok(());
        }
        let estimate = Estimate::from_measured(&self.nominal_at(state, slew, load)?.nominal);
        let parameters = self.runner.all_parameters();
        let run = self.runner.sigma_point(&self.benches[state], (slew, load), estimate, &parameters)?;
        self.sigma.insert((state, point_key(slew, load)), run);
        Ok(())
    }

    /// Runs the nominal of every side state at a point that has none, on a plan spanning its
    /// neighbours that have one. Sigma's midpoints and centres come after the nominal probes.
    fn ensure_nominal(&mut self, slew: f64, load: f64, neighbours: &[(f64, f64)]) -> Result<()> {
        if self.nominal.contains_key(&(0, point_key(slew, load))) {
            return Ok(());
        }
        let bracket: Vec<(f64, f64)> = neighbours
            .iter()
            .copied()
            .filter(|&(slew, load)| self.nominal.contains_key(&(0, point_key(slew, load))))
            .collect();
        if bracket.is_empty() {
            bail!("no neighbour of slew {}, load {} has a nominal run", index_text(slew), index_text(load));
        }
        self.nominal(&Probe { slew, load, bracket })?;
        Ok(())
    }

    /// The nominal runs of the base grid, one table for each side state
    fn base(&mut self, grid: &Grid) -> Result<Vec<Vec<Vec<f64>>>> {
        let mut values = vec![vec![Vec::new(); grid.index_2.len()]; grid.index_1.len()];
        for (state, bench) in self.benches.iter().enumerate() {
            let rows = self.runner.table(bench, grid)?;
            for (i, &slew) in grid.index_1.iter().enumerate() {
                for (j, &load) in grid.index_2.iter().enumerate() {
                    values[i][j].extend(rows[i][j].nominal.timing);
                    self.nominal.insert((state, point_key(slew, load)), rows[i][j].clone());
                }
            }
        }
        Ok(values)
    }

    /// The tables of one side state on the refined grid, every entry from a run at its point.
    /// Each point keeps the plan of its sigma deck, on which the table code runs it again.
    fn state_table(&self, state: usize, grid: &Grid) -> Result<Vec<Vec<PointResult>>> {
        grid.index_1
            .iter()
            .map(|&slew| {
                grid.index_2
                    .iter()
                    .map(|&load| {
                        let mut point = self.nominal_at(state, slew, load)?.clone();
                        let (plan, changes) = self.sigma.get(&(state, point_key(slew, load))).with_context(|| {
                            format!("no sigma run at slew {}, load {}", index_text(slew), index_text(load))
                        })?;
                        point.plan = *plan;
                        point.changes = changes.clone();
                        Ok(point)
                    })
                    .collect()
            })
            .collect()
    }
}

impl Simulation for ArcRuns<'_, '_> {
    fn nominal(&mut self, probe: &Probe) -> Result<Vec<f64>> {
        // Start with the state whose deck is loaded, to save a load per probe.
        let count = self.benches.len();
        let first = self
            .benches
            .iter()
            .position(|bench| self.runner.loaded.as_ref().is_some_and(|loaded| loaded.key == bench_key(bench, None)))
            .unwrap_or(0);
        for state in (first..count).chain(0..first) {
            let around = probe
                .bracket
                .iter()
                .map(|&(slew, load)| Ok(&self.nominal_at(state, slew, load)?.nominal))
                .collect::<Result<Vec<&Measured>>>()?;
            let estimate = spanning(&around);
            let result = self.runner.point(&self.benches[state], probe.slew, probe.load, estimate, false)?;
            self.nominal.insert((state, point_key(probe.slew, probe.load)), result);
        }
        let mut values = Vec::new();
        for state in 0..count {
            values.extend(self.nominal_at(state, probe.slew, probe.load)?.nominal.timing);
        }
        Ok(values)
    }

    fn sigma(&mut self, grid: &Grid) -> Result<(Vec<String>, Vec<Vec<Centre>>)> {
        let (rows, columns) = (&grid.index_1, &grid.index_2);
        let cells: Vec<(usize, usize)> =
            (0..rows.len() - 1).flat_map(|i| (0..columns.len() - 1).map(move |j| (i, j))).collect();
        let centre_of = |(i, j): (usize, usize)| (0.5 * (rows[i] + rows[i + 1]), 0.5 * (columns[j] + columns[j + 1]));
        let corners_of = |(i, j): (usize, usize)| {
            [(rows[i], columns[j]), (rows[i + 1], columns[j]), (rows[i], columns[j + 1]), (rows[i + 1], columns[j + 1])]
        };
        let all = self.runner.all_parameters();

        // NOMINAL WHERE SIGMA SPLIT A CELL
        for (i, &slew) in rows.iter().enumerate() {
            for (j, &load) in columns.iter().enumerate() {
                let neighbours: Vec<(f64, f64)> = [(-1, 0), (1, 0), (0, -1), (0, 1)]
                    .iter()
                    .filter_map(|&(di, dj): &(isize, isize)| {
                        let row = rows.get(i.checked_add_signed(di)?)?;
                        let column = columns.get(j.checked_add_signed(dj)?)?;
                        Some((*row, *column))
                    })
                    .collect();
                self.ensure_nominal(slew, load, &neighbours)?;
            }
        }
        for &cell in &cells {
            let (slew, load) = centre_of(cell);
            self.ensure_nominal(slew, load, &corners_of(cell))?;
        }

        let mut centres = vec![Vec::new(); rows.len() - 1];
        let mut names = Vec::new();
        let mut full_centres = vec![Vec::new(); rows.len() - 1];
        for state in 0..self.benches.len() {
            names.extend(sigma_response_names(&self.benches[state].label()));

            // FULL SIGMA AT EVERY POINT
            for &slew in rows {
                for &load in columns {
                    self.full_sigma(state, slew, load)?;
                }
            }

            // CENTRES, GROUPED BY THEIR PARAMETERS
            let mut wanted: Vec<(Vec<usize>, (usize, usize))> = Vec::new();
            for &cell in &cells {
                let (slew, load) = centre_of(cell);
                if self.centres.contains_key(&(state, point_key(slew, load))) {
                    continue;
                }
                let corners = corners_of(cell)
                    .iter()
                    .map(|&(slew, load)| Ok(self.full_at(state, slew, load)?.as_slice()))
                    .collect::<Result<Vec<&[Changes]>>>()?;
                wanted.push((kept_parameters(&corners)?, cell));
            }
            wanted.sort();
            for (parameters, cell) in wanted {
                let (slew, load) = centre_of(cell);
                let estimate = Estimate::from_measured(&self.nominal_at(state, slew, load)?.nominal);
                let changes = if parameters == all {
                    self.full_sigma(state, slew, load)?;
                    self.full_at(state, slew, load)?.clone()
                } else {
                    self.reduced_probes += 1;
                    self.runner.sigma_point(&self.benches[state], (slew, load), estimate, &parameters)?.1
                };
                self.sigma_probes += 1;
                self.centres.insert((state, point_key(slew, load)), CentreRun { parameters, changes });
            }
            if self.compare {
                for &cell in &cells {
                    let (slew, load) = centre_of(cell);
                    self.full_sigma(state, slew, load)?;
                }
            }

            // RESPONSES
            for &cell in &cells {
                let (slew, load) = centre_of(cell);
                let run = self.centres.get(&(state, point_key(slew, load))).with_context(|| {
                    format!("no sigma probe at slew {}, load {}", index_text(slew), index_text(load))
                })?;
                let mut corners = Vec::new();
                let mut full_corners = Vec::new();
                for (slew, load) in corners_of(cell) {
                    let full = self.full_at(state, slew, load)?;
                    corners.push(sigma_responses(&subset(full, &run.parameters)?)?);
                    full_corners.push(sigma_responses(full)?);
                }
                let simulated = sigma_responses(&run.changes)?;
                extend_centre(&mut centres[cell.0], cell.1, state, simulated, corners);
                if self.compare {
                    let full = sigma_responses(self.full_at(state, slew, load)?)?;
                    extend_centre(&mut full_centres[cell.0], cell.1, state, full, full_corners);
                }
            }
        }

        // COMPARISON
        if self.compare {
            for &cell in &cells {
                let (slew, load) = centre_of(cell);
                if self.compared.contains_key(&point_key(slew, load)) {
                    continue;
                }
                let kept = (0..self.benches.len())
                    .map(|state| self.centres[&(state, point_key(slew, load))].parameters.len())
                    .sum();
                self.compared.insert(
                    point_key(slew, load),
                    ProbeComparison {
                        kept,
                        varied: all.len() * self.benches.len(),
                        reduced: centre_miss(&centres[cell.0][cell.1], &names, slew, load)?,
                        full: centre_miss(&full_centres[cell.0][cell.1], &names, slew, load)?,
                    },
                );
            }
        }
        Ok((names, centres))
    }
}

/// Adds one side state's responses to a centre, which the first state creates
fn extend_centre(row: &mut Vec<Centre>, column: usize, state: usize, simulated: Vec<f64>, corners: Vec<Vec<f64>>) {
    if state == 0 {
        row.push(Centre { simulated, corners });
        return;
    }
    let centre = &mut row[column];
    centre.simulated.extend(simulated);
    for (kept, added) in centre.corners.iter_mut().zip(corners) {
        kept.extend(added);
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum RunKind {
    Nominal,
    Sigma,
}

/// Runs of the cell and their CPU in s, apart for the nominal runs and the sigma runs. A
/// sigma deck counts once for each shifted copy, and its CPU includes copy 0.
#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize, Deserialize)]
pub struct Cost {
    pub nominal_transients: usize,
    pub nominal_cpu: f64,
    pub sigma_transients: usize,
    pub sigma_cpu: f64,
}

impl Cost {
    pub fn merge(&mut self, other: &Cost) {
        self.nominal_transients += other.nominal_transients;
        self.nominal_cpu += other.nominal_cpu;
        self.sigma_transients += other.sigma_transients;
        self.sigma_cpu += other.sigma_cpu;
    }

    fn add(&mut self, kind: RunKind, runs: usize, cpu: f64) {
        match kind {
            RunKind::Nominal => {
                self.nominal_transients += runs;
                self.nominal_cpu += cpu;
            }
            RunKind::Sigma => {
                self.sigma_transients += runs;
                self.sigma_cpu += cpu;
            }
        }
    }
}

fn point_key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// A probe between grid points lies between its neighbours' delays and transitions.
fn spanning(around: &[&Measured]) -> Estimate {
    let estimates: Vec<Estimate> = around.iter().map(|measured| Estimate::from_measured(measured)).collect();
    Estimate {
        delay: estimates.iter().map(|e| e.delay).fold(f64::MIN, f64::max),
        transition_low: estimates.iter().map(|e| e.transition_low).fold(f64::MAX, f64::min),
        transition_high: estimates.iter().map(|e| e.transition_high).fold(f64::MIN, f64::max),
    }
}

/// Gives the result and the number of retries.
fn retried<T>(
    first: Estimate,
    mut attempt: impl FnMut(&Estimate) -> Result<std::result::Result<T, Shortfall>>,
) -> Result<(T, usize)> {
    let mut estimate = first;
    let mut reason = String::new();
    for retries in 0..MAX_ATTEMPTS {
        match attempt(&estimate)? {
            Ok(result) => return Ok((result, retries)),
            Err(shortfall) => {
                estimate = estimate.widened(shortfall.measured.as_ref());
                reason = shortfall.reason;
            }
        }
    }
    bail!("no plan held in {MAX_ATTEMPTS} attempts, the last run fell short because {reason}")
}

/// Prints an index value as the Liberty writer writes it, because a refined midpoint such as
/// 0.20239249999999998 is written to the library as 0.2023925000.
pub(crate) fn index_text(value: f64) -> String {
    liberty::writer::number(value)
}

pub(crate) fn index_list_text(index: &[f64]) -> String {
    index.iter().map(|&value| index_text(value)).collect::<Vec<_>>().join(", ")
}

// ONE POINT

/// Runs the table code at one point of one side state of one arc on the given plan, with the
/// given transistor groups in place of the cell's own. Early and late come from the result's
/// `late_early`, as in the tables. A run that falls short of the plan fails.
pub fn run_point(
    session: &mut Session,
    bench: &StateBench,
    plan: &Plan,
    groups: &[TransistorGroup],
) -> Result<PointResult> {
    let mut results = run_points(session, bench, std::slice::from_ref(plan), groups)?;
    results.pop().context("no point was run")
}

/// As `run_point` for each plan in turn, all on one load of the bench's deck as in the tables
pub fn run_points(
    session: &mut Session,
    bench: &StateBench,
    plans: &[Plan],
    groups: &[TransistorGroup],
) -> Result<Vec<PointResult>> {
    Ok(run_points_with_cost(session, bench, plans, groups)?.0)
}

/// As `run_points`, with the transients' cost
pub fn run_points_with_cost(
    session: &mut Session,
    bench: &StateBench,
    plans: &[Plan],
    groups: &[TransistorGroup],
) -> Result<(Vec<PointResult>, Cost)> {
    let setup = bench.setup;
    let (varied, _) =
        group_parameters(setup.process, groups).with_context(|| format!("cell {}", bench.netlist.cell))?;
    let mut runner = Runner::new(session, setup, bench.netlist, groups, &varied);
    let mut results = Vec::new();
    for plan in plans {
        let name = runner.point_name(bench, plan.slew, plan.load);
        match runner.attempt(bench, plan, true).with_context(|| name.clone())? {
            Ok(result) => results.push(result),
            Err(shortfall) => bail!("{name}: a run fell short of the given plan because {}", shortfall.reason),
        }
    }
    Ok((results, runner.cost))
}

/// The nominal run alone on the given plan, with its cost. A run that falls short of the plan
/// fails.
pub fn run_nominal_with_cost(session: &mut Session, bench: &StateBench, plan: &Plan) -> Result<(Measured, Cost)> {
    let mut runner = Runner::new(session, bench.setup, bench.netlist, &[], &[]);
    let name = runner.point_name(bench, plan.slew, plan.load);
    match runner.attempt(bench, plan, false).with_context(|| name.clone())? {
        Ok(result) => Ok((result.nominal, runner.cost)),
        Err(shortfall) => bail!("{name}: the nominal run fell short of the given plan because {}", shortfall.reason),
    }
}

/// The nominal delays and transitions at one point on a plan widened from a guess until it
/// holds, as the tables' first point finds its plan
pub fn settle_nominal(session: &mut Session, bench: &StateBench, slew: f64, load: f64) -> Result<Measured> {
    let mut runner = Runner::new(session, bench.setup, bench.netlist, &[], &[]);
    Ok(runner.point(bench, slew, load, Estimate::guess(slew), false)?.nominal)
}

/// The plan on which the nominal run and every sigma copy at one point hold, widened from
/// `estimate` as the tables widen theirs
pub fn settle_plan(
    session: &mut Session,
    bench: &StateBench,
    slew: f64,
    load: f64,
    estimate: Estimate,
    groups: &[TransistorGroup],
) -> Result<Plan> {
    let (varied, _) =
        group_parameters(bench.setup.process, groups).with_context(|| format!("cell {}", bench.netlist.cell))?;
    let mut runner = Runner::new(session, bench.setup, bench.netlist, groups, &varied);
    Ok(runner.point(bench, slew, load, estimate, true)?.plan)
}

// CHARACTERISATION

/// What a cell needs before its first transient, which the parent of the arc workers works
/// out itself
pub struct Prepared {
    pub netlist: Netlist,
    pub groups: Vec<TransistorGroup>,
    pub varied: Vec<GroupParameter>,
    pub skipped: Vec<GroupParameter>,
    pub truth: TruthTable,
    pub arcs: Vec<Arc>,
}

impl Prepared {
    /// Cell runs for each table point of the arc times the transistors that each run solves,
    /// which orders the arcs for the workers
    pub fn weight(&self, arc: usize) -> usize {
        self.arcs[arc].states.len() * (1 + 2 * self.varied.len()) * self.netlist.transistors.len()
    }
}

pub fn prepare(session: &mut Session, setup: &Setup, cell: &str) -> Result<Prepared> {
    check_units(setup.header)?;
    let netlist = Netlist::read(&setup.process.cell_netlists, cell)?;
    let groups = transistor_groups(&netlist, setup.process, setup.spreads)?;
    let (varied, skipped) = group_parameters(setup.process, &groups).with_context(|| format!("cell {cell}"))?;

    let truth = TruthTable::simulate(session, setup, &netlist)?;
    let arcs = find_arcs(&truth);
    for output in netlist.outputs() {
        if !arcs.iter().any(|arc| arc.output == output) {
            bail!("output {output} of {cell} depends on no input");
        }
    }
    Ok(Prepared { netlist, groups, varied, skipped, truth, arcs })
}

/// The runs of one arc, as a worker hands them back. Each arc starts from a fresh runner, so
/// its figures do not depend on which process ran it or what ran before.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcResult {
    pub cell: String,
    pub arc: usize,
    pub label: String,
    pub refinement: Refinement,
    pub states: Vec<StateTable>,
    pub transients: usize,
    pub loads: usize,
    pub retries: usize,
    /// Centre probes, and those of them on fewer parameters
    pub sigma_probes: usize,
    pub reduced_probes: usize,
    /// Reduced centre probes against full ones, in the comparison run only
    pub comparisons: Vec<ProbeComparison>,
    pub cost: Cost,
    /// CPU in s of the process that ran the arc, where a worker ran it alone
    pub cpu: f64,
}

impl ArcResult {
    pub fn write(&self, path: &Path) -> Result<()> {
        let text = toml::to_string(self).with_context(|| format!("arc result {}", path.display()))?;
        let text = format!("# Arc result written by upkeep-sigma arc\n{text}");
        fs::write(path, text).with_context(|| format!("arc result {} can't be written", path.display()))
    }

    pub fn read(path: &Path) -> Result<ArcResult> {
        let text = fs::read_to_string(path).with_context(|| format!("arc result {} can't be read", path.display()))?;
        toml::from_str(&text).with_context(|| format!("arc result {} is garbled", path.display()))
    }
}

pub fn characterise_arc(
    session: &mut Session,
    setup: &Setup,
    prepared: &Prepared,
    index: usize,
    grids: &CellGrids,
    compare: bool,
) -> Result<ArcResult> {
    let started = cpu_seconds();
    let cell = &prepared.netlist.cell;
    let arc = prepared.arcs.get(index).with_context(|| format!("{cell} has no arc {index}"))?;
    let arc_grids = grids.output(&arc.output)?.arc(&arc.related_pin)?;
    grids::check(&arc_grids.delay).with_context(|| format!("delay grid of {}", arc.label()))?;
    grids::check(&arc_grids.power).with_context(|| format!("power grid of {}", arc.label()))?;

    let mut runner = Runner::new(session, setup, &prepared.netlist, &prepared.groups, &prepared.varied);
    let benches: Vec<StateBench> =
        arc.states.iter().map(|&state| StateBench { setup, netlist: &prepared.netlist, arc, state }).collect();
    let names: Vec<String> = benches
        .iter()
        .flat_map(|bench| QUANTITY_NAMES.iter().map(move |quantity| format!("{quantity} of {}", bench.label())))
        .collect();
    let mut runs = ArcRuns {
        runner: &mut runner,
        benches: &benches,
        nominal: BTreeMap::new(),
        sigma: BTreeMap::new(),
        centres: BTreeMap::new(),
        compare,
        compared: BTreeMap::new(),
        sigma_probes: 0,
        reduced_probes: 0,
    };
    let base = runs.base(&arc_grids.delay)?;
    let refinement = refine(&arc_grids.delay, &base, &names, &mut runs)
        .with_context(|| format!("grid refinement of {} of {cell}", arc.label()))?;
    let delay_tables =
        (0..benches.len()).map(|state| runs.state_table(state, &refinement.grid)).collect::<Result<Vec<_>>>()?;
    let (sigma_probes, reduced_probes) = (runs.sigma_probes, runs.reduced_probes);
    let comparisons: Vec<ProbeComparison> = runs.compared.into_values().collect();

    let mut states = Vec::new();
    for (bench, delay) in benches.iter().zip(delay_tables) {
        let power = if grids::matches(&arc_grids.power, &arc_grids.delay, GRID_TOLERANCE) {
            None
        } else {
            Some(runner.table(bench, &arc_grids.power)?)
        };
        states.push(StateTable { arc: index, state: bench.state, label: bench.label(), delay, power });
    }
    Ok(ArcResult {
        cell: cell.clone(),
        arc: index,
        label: arc.label(),
        refinement,
        states,
        transients: runner.transients,
        loads: runner.loads,
        retries: runner.retries,
        sigma_probes,
        reduced_probes,
        comparisons,
        cost: runner.cost,
        cpu: cpu_seconds() - started,
    })
}

/// Takes one result for each arc in the order of the arcs.
pub fn finish(
    setup: &Setup,
    prepared: Prepared,
    results: Vec<ArcResult>,
    grids: &CellGrids,
    area: f64,
) -> Result<Characterisation> {
    let cell = prepared.netlist.cell.clone();
    if results.len() != prepared.arcs.len() {
        bail!("{cell} has {} arcs and {} arc results", prepared.arcs.len(), results.len());
    }
    let mut refinements = Vec::new();
    let mut probes = Vec::new();
    let mut states = Vec::new();
    let (mut transients, mut loads, mut retries) = (0, 0, 0);
    let (mut cost, mut cpu) = (Cost::default(), 0.0);
    for (index, (arc, result)) in prepared.arcs.iter().zip(results).enumerate() {
        let found: Vec<usize> = result.states.iter().map(|state| state.state).collect();
        if result.cell != cell || result.arc != index || result.label != arc.label() || found != arc.states {
            bail!(
                "the result for arc {index} {} of {cell} holds arc {} {} of {} with states {found:?}",
                arc.label(),
                result.arc,
                result.label,
                result.cell
            );
        }
        refinements.push(result.refinement);
        probes.push(ArcProbes {
            sigma: result.sigma_probes,
            reduced: result.reduced_probes,
            comparisons: result.comparisons,
        });
        states.extend(result.states);
        transients += result.transients;
        loads += result.loads;
        retries += result.retries;
        cost.merge(&result.cost);
        cpu += result.cpu;
    }

    let report = Report {
        cell,
        groups: prepared.groups,
        parameters: prepared.varied,
        skipped: prepared.skipped,
        truth: prepared.truth,
        arcs: prepared.arcs,
        refinements,
        probes,
        states,
        transients,
        loads,
        retries,
        cost,
        cpu,
    };
    let cell = assemble(setup, &prepared.netlist, &report, grids, area)?;
    Ok(Characterisation { cell, report })
}

/// All arcs in this process, one after another
pub fn characterise(
    session: &mut Session,
    setup: &Setup,
    cell: &str,
    grids: &CellGrids,
    area: f64,
) -> Result<Characterisation> {
    let prepared = prepare(session, setup, cell)?;
    let results = (0..prepared.arcs.len())
        .map(|index| characterise_arc(session, setup, &prepared, index, grids, false))
        .collect::<Result<Vec<ArcResult>>>()?;
    finish(setup, prepared, results, grids, area)
}

// LIBERTY CELL

fn assemble(setup: &Setup, netlist: &Netlist, report: &Report, grids: &CellGrids, area: f64) -> Result<liberty::Cell> {
    let supply = setup.corner.supply;
    let mut pg_pins = Vec::new();
    for (port, kind) in netlist.ports.iter().zip(&netlist.kinds) {
        let pg_type = match (kind, port.as_str()) {
            (PortKind::Power, "VPWR") => PgType::PrimaryPower,
            (PortKind::Power, _) => PgType::Nwell,
            (PortKind::Ground, "VGND") => PgType::PrimaryGround,
            (PortKind::Ground, _) => PgType::Pwell,
            _ => continue,
        };
        pg_pins.push(PgPin { name: port.clone(), pg_type, voltage_name: port.clone() });
    }

    let mut pins = Vec::new();
    for input in netlist.inputs() {
        let [rise, fall] =
            input_capacitance(report, &input, supply).with_context(|| format!("input {input} of {}", netlist.cell))?;
        pins.push(Pin {
            name: input,
            direction: PinDirection::Input,
            capacitance: Some(0.5 * (rise + fall)),
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            function: None,
            timings: Vec::new(),
            internal_power: Vec::new(),
        });
    }

    for (output_index, output) in netlist.outputs().into_iter().enumerate() {
        let output_grids = grids.output(&output)?;
        let mut timings = Vec::new();
        let mut internal_power = Vec::new();
        for (arc_index, arc) in report.arcs.iter().enumerate().filter(|(_, a)| a.output == output) {
            let states: Vec<&StateTable> = report.states.iter().filter(|s| s.arc == arc_index).collect();
            let arc_grids = output_grids.arc(&arc.related_pin)?;
            let refined = &report.refinements[arc_index].grid;
            timings.extend(timing_groups(arc, &report.truth.inputs, &states, refined)?);
            internal_power.push(power_group(arc, &states, &arc_grids.power, refined)?);
        }
        pins.push(Pin {
            name: output.clone(),
            direction: PinDirection::Output,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some(report.truth.function(output_index)),
            timings,
            internal_power,
        });
    }

    let leakage = report
        .truth
        .leakage
        .iter()
        .enumerate()
        .map(|(vector, &value)| Leakage { when: vector_when(&report.truth.inputs, vector), value })
        .collect();
    Ok(liberty::Cell { name: netlist.cell.clone(), area, pg_pins, pins, leakage })
}

/// Rise and fall in pF, each the largest over the pin's side states at the first table point
fn input_capacitance(report: &Report, input: &str, supply: f64) -> Result<[f64; 2]> {
    let first_points: Vec<&PointResult> =
        report.states.iter().filter(|s| report.arcs[s.arc].related_pin == input).map(|s| &s.delay[0][0]).collect();
    if first_points.is_empty() {
        bail!("the pin controls no output, so its capacitance is not measured");
    }
    Ok([0, 1].map(|edge| first_points.iter().map(|p| p.nominal.charge[edge]).fold(f64::MIN, f64::max) / supply * 1e12))
}

/// The group without `when` first, then one group for each side state in ascending order. A pin
/// without side inputs gets the first alone.
fn timing_groups(arc: &Arc, inputs: &[String], states: &[&StateTable], grid: &Grid) -> Result<Vec<Timing>> {
    let mut groups = vec![timing_group(arc, None, states, grid)?];
    let mut ordered = states.to_vec();
    ordered.sort_by_key(|state| state.state);
    for state in ordered {
        if let Some(when) = arc.state_when(inputs, state.state) {
            groups.push(timing_group(arc, Some(when), &[state], grid)?);
        }
    }
    Ok(groups)
}

/// Each entry holds the slowest of the states, and its sigma entries come from that same state
/// at the same point, where the sigma deck ran.
fn timing_group(arc: &Arc, when: Option<String>, states: &[&StateTable], grid: &Grid) -> Result<Timing> {
    let group = match &when {
        Some(when) => format!("{} when {when}", arc.label()),
        None => arc.label(),
    };
    if states.is_empty() {
        bail!("{group} has no side state");
    }
    let size = (grid.index_1.len(), grid.index_2.len());
    for state in states {
        if state.delay.len() != size.0 || state.delay.iter().any(|row| row.len() != size.1) {
            bail!("{} of {group} does not hold the {} by {} grid", state.label, size.0, size.1);
        }
    }
    let slowest_at = |i: usize, j: usize, quantity: usize| -> &PointResult {
        let candidates: Vec<f64> = states.iter().map(|s| s.delay[i][j].nominal.timing[quantity]).collect();
        &states[slowest(&candidates)].delay[i][j]
    };
    let table = |values| Table { index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), values };
    let build = |quantity: usize| -> Result<(Table, SigmaPair)> {
        let mut nominal = Vec::new();
        let mut late = Vec::new();
        let mut early = Vec::new();
        for i in 0..size.0 {
            let mut rows = (Vec::new(), Vec::new(), Vec::new());
            for j in 0..size.1 {
                let point = slowest_at(i, j, quantity);
                let (point_late, point_early) = point
                    .late_early(quantity)
                    .with_context(|| format!("{} of {group} at ({i}, {j})", QUANTITY_NAMES[quantity]))?;
                rows.0.push(point.nominal.timing[quantity] * 1e9);
                rows.1.push(point_late * 1e9);
                rows.2.push(point_early * 1e9);
            }
            nominal.push(rows.0);
            late.push(rows.1);
            early.push(rows.2);
        }
        Ok((table(nominal), SigmaPair { early: table(early), late: table(late) }))
    };
    let (cell_rise, sigma_cell_rise) = build(CELL_RISE)?;
    let (cell_fall, sigma_cell_fall) = build(CELL_FALL)?;
    let (rise_transition, sigma_rise_transition) = build(RISE_TRANSITION)?;
    let (fall_transition, sigma_fall_transition) = build(FALL_TRANSITION)?;
    Ok(Timing {
        related_pin: arc.related_pin.clone(),
        timing_sense: arc.sense.timing_sense(),
        when,
        cell_rise,
        cell_fall,
        rise_transition,
        fall_transition,
        sigma_cell_rise,
        sigma_cell_fall,
        sigma_rise_transition,
        sigma_fall_transition,
    })
}

/// In pJ, the largest of the group's side states. A state without power runs takes its
/// points from the refined delay runs, whose grid holds every point of the power grid.
fn power_group(arc: &Arc, states: &[&StateTable], grid: &Grid, refined: &Grid) -> Result<InternalPower> {
    let (rows, columns) = if states.iter().any(|s| s.power.is_none()) {
        (
            positions(&refined.index_1, &grid.index_1, GRID_TOLERANCE)?,
            positions(&refined.index_2, &grid.index_2, GRID_TOLERANCE)?,
        )
    } else {
        ((0..grid.index_1.len()).collect(), (0..grid.index_2.len()).collect())
    };
    let table = |edge: usize| {
        let values = (0..grid.index_1.len())
            .map(|i| {
                (0..grid.index_2.len())
                    .map(|j| {
                        let entries = states.iter().map(|s| match &s.power {
                            Some(power) => power[i][j].nominal.energy[edge],
                            None => s.delay[rows[i]][columns[j]].nominal.energy[edge],
                        });
                        entries.fold(f64::MIN, f64::max) * 1e12
                    })
                    .collect()
            })
            .collect();
        Table { index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), values }
    };
    Ok(InternalPower {
        related_pin: arc.related_pin.clone(),
        when: arc.when.clone(),
        rise_power: table(0),
        fall_power: table(1),
    })
}

/// Where each entry of `index` sits in `refined`, within a relative tolerance
fn positions(refined: &[f64], index: &[f64], tolerance: f64) -> Result<Vec<usize>> {
    index
        .iter()
        .map(|&value| {
            refined.iter().position(|&entry| ((entry - value) / value).abs() <= tolerance).with_context(|| {
                format!("{} is not an entry of the refined index {}", index_text(value), index_list_text(refined))
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::arcs::Sense;
    use super::refine::{Miss, Refusal};
    use super::*;
    use crate::liberty::interpolate::bilinear;
    use crate::liberty::TimingSense;

    fn point(cell_rise: f64, cell_fall: f64, rise_change: f64, fall_change: f64) -> PointResult {
        let plan = Plan { slew: 0.01, load: 0.0005, step: 1e-13, start: 1e-12, edge: 1e-10, sigma_edge: 1e-10 };
        let nominal = Measured { timing: [cell_rise, cell_fall, 20e-12, 20e-12], energy: [0.0; 2], charge: [0.0; 2] };
        PointResult {
            plan,
            nominal,
            changes: vec![[
                (rise_change, -rise_change / 2.0),
                (fall_change, -fall_change / 2.0),
                (0.0, 0.0),
                (0.0, 0.0),
            ]],
        }
    }

    fn state(index: usize, result: PointResult) -> StateTable {
        StateTable { arc: 0, state: index, label: format!("state {index}"), delay: vec![vec![result]], power: None }
    }

    #[test]
    fn each_entry_and_its_sigma_come_from_the_slowest_state() {
        let arc =
            Arc { output: "Y".into(), related_pin: "A".into(), sense: Sense::Negative, when: None, states: vec![0, 1] };
        let grid = Grid { index_1: vec![0.01], index_2: vec![0.0005] };
        let first = state(0, point(100e-12, 130e-12, 1e-12, 2e-12));
        let second = state(1, point(120e-12, 110e-12, 3e-12, 4e-12));

        for states in [vec![&first, &second], vec![&second, &first]] {
            let timing = timing_group(&arc, None, &states, &grid).unwrap();
            assert!((timing.cell_rise.values[0][0] - 0.120).abs() < 1e-12);
            assert!((timing.sigma_cell_rise.late.values[0][0] - 0.003).abs() < 1e-12);
            assert!((timing.sigma_cell_rise.early.values[0][0] - 0.0015).abs() < 1e-12);
            assert!((timing.cell_fall.values[0][0] - 0.130).abs() < 1e-12);
            assert!((timing.sigma_cell_fall.late.values[0][0] - 0.002).abs() < 1e-12);
            assert!((timing.sigma_cell_fall.early.values[0][0] - 0.001).abs() < 1e-12);
        }
    }

    /// Late cell_rise change of 1 + 3 i^2 + 7 j + i j ps at (i, j), so that no two points share one
    fn own_point(i: usize, j: usize) -> PointResult {
        let change = (1.0 + 3.0 * (i * i) as f64 + 7.0 * j as f64 + (i * j) as f64) * 1e-12;
        point(100e-12 + change, 90e-12, change, 1e-12)
    }

    #[test]
    fn sigma_tables_on_a_refined_index_hold_each_points_own_run() {
        let arc = arc_from_a(vec![0]);
        let grid = Grid { index_1: vec![0.01, 0.0175, 0.025, 0.5], index_2: vec![0.0005, 0.001, 0.00125, 0.002] };
        let rows: Vec<Vec<PointResult>> = (0..4).map(|i| (0..4).map(|j| own_point(i, j)).collect()).collect();
        let table = StateTable { delay: rows.clone(), ..row_state(0, Vec::new()) };
        let timing = timing_group(&arc, None, &[&table], &grid).unwrap();
        let late = &timing.sigma_cell_rise.late;
        assert_eq!((&late.index_1, &late.index_2), (&grid.index_1, &grid.index_2));
        for (i, row) in rows.iter().enumerate() {
            for (j, point) in row.iter().enumerate() {
                let (own_late, own_early) = point.late_early(CELL_RISE).unwrap();
                assert!((late.values[i][j] - own_late * 1e9).abs() < 1e-15, "late at ({i}, {j})");
                assert!((timing.sigma_cell_rise.early.values[i][j] - own_early * 1e9).abs() < 1e-15);
            }
        }

        // OFF THE GRID
        let entry = |i: usize, j: usize| own_point(i, j).late_early(CELL_RISE).unwrap().0 * 1e9;
        for (slew, load, i, j) in [(0.3, 0.0016, 2, 2), (0.02, 0.0007, 1, 0)] {
            let t = (slew - grid.index_1[i]) / (grid.index_1[i + 1] - grid.index_1[i]);
            let u = (load - grid.index_2[j]) / (grid.index_2[j + 1] - grid.index_2[j]);
            let expected = (1.0 - t) * (1.0 - u) * entry(i, j)
                + t * (1.0 - u) * entry(i + 1, j)
                + (1.0 - t) * u * entry(i, j + 1)
                + t * u * entry(i + 1, j + 1);
            let found = bilinear(late, slew, load).unwrap();
            assert!((found - expected).abs() < 1e-15, "at {slew}, {load}: {found} against {expected}");
        }

        let short = StateTable { delay: rows[..3].to_vec(), ..row_state(0, Vec::new()) };
        let error = timing_group(&arc, None, &[&short], &grid).unwrap_err().to_string();
        assert!(error.contains("does not hold the 4 by 4 grid"), "{error}");
    }

    #[test]
    fn sigma_point_with_a_change_not_finite_fails() {
        let mut changes = own_point(1, 1).changes;
        assert!(finite_changes(&changes).is_ok());
        changes[0][2].1 = f64::NAN;
        let error = finite_changes(&changes).unwrap_err().to_string();
        assert!(error.contains("rise_transition") && error.contains("NaN down"), "{error}");
        changes[0][2].1 = 0.0;
        changes[0][0].0 = f64::INFINITY;
        assert!(finite_changes(&changes).is_err());
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn arc_from_a(states: Vec<usize>) -> Arc {
        Arc { output: "Y".into(), related_pin: "A".into(), sense: Sense::Negative, when: None, states }
    }

    fn row_state(index: usize, row: Vec<PointResult>) -> StateTable {
        StateTable { arc: 0, state: index, label: format!("state {index}"), delay: vec![row], power: None }
    }

    fn tables(timing: &Timing, quantity: usize) -> (&Table, &SigmaPair) {
        match quantity {
            CELL_RISE => (&timing.cell_rise, &timing.sigma_cell_rise),
            CELL_FALL => (&timing.cell_fall, &timing.sigma_cell_fall),
            RISE_TRANSITION => (&timing.rise_transition, &timing.sigma_rise_transition),
            _ => (&timing.fall_transition, &timing.sigma_fall_transition),
        }
    }

    /// The nominal, late and early entries of the quantity at column `j` are those of `point`.
    fn holds(timing: &Timing, quantity: usize, j: usize, point: &PointResult) -> bool {
        let (nominal, sigma) = tables(timing, quantity);
        let (late, early) = point.late_early(quantity).unwrap();
        let close = |found: f64, expected: f64| (found - expected * 1e9).abs() < 1e-12;
        close(nominal.values[0][j], point.nominal.timing[quantity])
            && close(sigma.late.values[0][j], late)
            && close(sigma.early.values[0][j], early)
    }

    #[test]
    fn each_side_state_gets_its_own_group_after_the_slowest() {
        let inputs = names(&["A", "B", "C"]);
        let arc = arc_from_a(vec![0b001, 0b010]);
        let grid = Grid { index_1: vec![0.01], index_2: vec![0.0005, 0.001] };
        let first =
            row_state(0b001, vec![point(100e-12, 130e-12, 3e-12, 6e-12), point(140e-12, 110e-12, 4e-12, 8e-12)]);
        let second =
            row_state(0b010, vec![point(120e-12, 110e-12, 9e-12, 12e-12), point(125e-12, 150e-12, 5e-12, 10e-12)]);

        for states in [vec![&first, &second], vec![&second, &first]] {
            let groups = timing_groups(&arc, &inputs, &states, &grid).unwrap();
            let whens: Vec<Option<&str>> = groups.iter().map(|timing| timing.when.as_deref()).collect();
            assert_eq!(whens, [None, Some("!B&C"), Some("B&!C")]);
            for timing in &groups {
                assert_eq!((timing.related_pin.as_str(), timing.timing_sense), ("A", TimingSense::NegativeUnate));
                assert_eq!((&timing.cell_fall.index_1, &timing.cell_fall.index_2), (&grid.index_1, &grid.index_2));
            }

            let slowest = &groups[0];
            assert!(holds(slowest, CELL_RISE, 0, &second.delay[0][0]));
            assert!(holds(slowest, CELL_FALL, 0, &first.delay[0][0]));
            assert!(holds(slowest, CELL_RISE, 1, &first.delay[0][1]));
            assert!(holds(slowest, CELL_FALL, 1, &second.delay[0][1]));

            for (timing, state) in [(&groups[1], &first), (&groups[2], &second)] {
                for quantity in 0..4 {
                    for j in 0..2 {
                        assert!(holds(timing, quantity, j, &state.delay[0][j]), "{:?} {quantity} {j}", timing.when);
                    }
                }
            }
        }
    }

    #[test]
    fn pin_without_side_inputs_gets_one_group_without_when() {
        let grid = Grid { index_1: vec![0.01], index_2: vec![0.0005] };
        let only = state(0, point(100e-12, 130e-12, 3e-12, 6e-12));
        let groups = timing_groups(&arc_from_a(vec![0]), &names(&["A"]), &[&only], &grid).unwrap();
        assert_eq!(groups.len(), 1);
        assert_eq!(groups[0].when, None);
        assert!((0..4).all(|quantity| holds(&groups[0], quantity, 0, &only.delay[0][0])));

        let controlled = state(0b01, point(100e-12, 130e-12, 3e-12, 6e-12));
        let groups = timing_groups(&arc_from_a(vec![0b01]), &names(&["A", "B"]), &[&controlled], &grid).unwrap();
        let whens: Vec<Option<&str>> = groups.iter().map(|timing| timing.when.as_deref()).collect();
        assert_eq!(whens, [None, Some("B")]);
        assert_eq!(groups[0].cell_rise, groups[1].cell_rise);

        let error = timing_groups(&arc_from_a(vec![]), &names(&["A"]), &[], &grid).unwrap_err().to_string();
        assert!(error.contains("A->Y has no side state"), "{error}");
    }

    fn charged(rise: f64, fall: f64, energy: [f64; 2]) -> PointResult {
        let mut result = point(100e-12, 100e-12, 0.0, 0.0);
        result.nominal.charge = [rise, fall];
        result.nominal.energy = energy;
        result
    }

    fn report_of(states: Vec<StateTable>) -> Report {
        let arc = Arc {
            output: "Y".into(),
            related_pin: "A".into(),
            sense: Sense::Negative,
            when: None,
            states: states.iter().map(|s| s.state).collect(),
        };
        let grid = Grid { index_1: vec![0.01], index_2: vec![0.0005] };
        Report {
            cell: "cell".into(),
            groups: Vec::new(),
            parameters: Vec::new(),
            skipped: Vec::new(),
            truth: TruthTable { inputs: vec![], outputs: vec![], values: vec![], leakage: vec![] },
            arcs: vec![arc],
            refinements: vec![Refinement {
                base: grid.clone(),
                grid,
                gained: [0, 0],
                sigma_gained: [0, 0],
                rounds: [0, 0],
                probes: 0,
                worst: None,
                sigma_worst: None,
                refused: None,
            }],
            probes: vec![ArcProbes { sigma: 0, reduced: 0, comparisons: Vec::new() }],
            states,
            transients: 0,
            loads: 0,
            retries: 0,
            cost: Cost::default(),
            cpu: 0.0,
        }
    }

    #[test]
    fn capacitance_is_the_greatest_over_side_states_in_either_order() {
        let first = state(0, charged(2e-15, 5e-15, [0.0; 2]));
        let second = state(1, charged(4e-15, 3e-15, [0.0; 2]));
        for states in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let [rise, fall] = input_capacitance(&report_of(states), "A", 2.0).unwrap();
            assert!((rise - 0.002).abs() < 1e-12 && (fall - 0.0025).abs() < 1e-12, "{rise} {fall}");
        }
        assert!(input_capacitance(&report_of(vec![first]), "B", 2.0).is_err());
    }

    #[test]
    fn power_is_the_greatest_over_side_states_in_either_order() {
        let arc =
            Arc { output: "Y".into(), related_pin: "A".into(), sense: Sense::Negative, when: None, states: vec![0, 1] };
        let grid = Grid { index_1: vec![0.01], index_2: vec![0.0005] };
        let first = state(0, charged(0.0, 0.0, [3e-15, -1e-15]));
        let second = state(1, charged(0.0, 0.0, [2e-15, -0.5e-15]));
        for states in [vec![&first, &second], vec![&second, &first]] {
            let power = power_group(&arc, &states, &grid, &grid).unwrap();
            assert!((power.rise_power.values[0][0] - 0.003).abs() < 1e-12);
            assert!((power.fall_power.values[0][0] + 0.0005).abs() < 1e-12);
        }
    }

    #[test]
    fn power_points_are_found_in_the_refined_delay_grid() {
        let arc =
            Arc { output: "Y".into(), related_pin: "A".into(), sense: Sense::Negative, when: None, states: vec![0] };
        let power_grid = Grid { index_1: vec![0.01, 0.02], index_2: vec![0.001] };
        let refined = Grid { index_1: vec![0.01, 0.015, 0.0200000001], index_2: vec![0.001] };
        let rows: Vec<Vec<PointResult>> =
            [1e-15, 2e-15, 3e-15].iter().map(|&energy| vec![charged(0.0, 0.0, [energy, 0.0])]).collect();
        let table = StateTable { arc: 0, state: 0, label: "A->Y".into(), delay: rows, power: None };
        let power = power_group(&arc, &[&table], &power_grid, &refined).unwrap();
        assert_eq!(power.rise_power.index_1, power_grid.index_1);
        assert!((power.rise_power.values[0][0] - 0.001).abs() < 1e-12);
        assert!((power.rise_power.values[1][0] - 0.003).abs() < 1e-12);

        let missing = Grid { index_1: vec![0.01, 0.025], index_2: vec![0.001] };
        assert!(power_group(&arc, &[&table], &missing, &refined).is_err());
    }

    fn falls_short(times: usize) -> (Result<(usize, usize)>, Vec<Estimate>) {
        let first = Estimate { delay: 1.0, transition_low: 1.0, transition_high: 1.0 };
        let mut seen = Vec::new();
        let outcome = retried(first, |estimate| {
            seen.push(*estimate);
            if seen.len() <= times {
                Ok(Err(Shortfall { reason: format!("run {} fell short", seen.len()), measured: None }))
            } else {
                Ok(Ok(seen.len()))
            }
        });
        (outcome, seen)
    }

    #[test]
    fn retries_stop_at_the_attempt_limit() {
        let (outcome, seen) = falls_short(MAX_ATTEMPTS - 1);
        assert_eq!(outcome.unwrap(), (MAX_ATTEMPTS, MAX_ATTEMPTS - 1));
        for pair in seen.windows(2) {
            assert_eq!(pair[1], pair[0].widened(None));
        }

        let (outcome, seen) = falls_short(MAX_ATTEMPTS);
        let error = outcome.unwrap_err().to_string();
        assert!(error.contains(&format!("run {MAX_ATTEMPTS} fell short")), "{error}");
        assert_eq!(seen.len(), MAX_ATTEMPTS);

        let (outcome, _) = falls_short(0);
        assert_eq!(outcome.unwrap(), (1, 0));
    }

    #[test]
    fn failed_attempt_is_not_retried() {
        let first = Estimate { delay: 1.0, transition_low: 1.0, transition_high: 1.0 };
        let mut calls = 0;
        let outcome: Result<(usize, usize)> = retried(first, |_| {
            calls += 1;
            Err(anyhow::anyhow!("the transient failed"))
        });
        assert!(outcome.is_err());
        assert_eq!(calls, 1);
    }

    // ARC RESULT FILES

    fn arc_result() -> ArcResult {
        let mut awkward = point(1.0 / 3.0 * 1e-9, 0.1 + 0.2, 1e-300, -2.5e-17);
        awkward.nominal.energy = [-1.0582122243819002e-15, f64::MIN_POSITIVE];
        awkward.plan.step = 1.5579137316865976e-11;
        let grid = Grid { index_1: vec![0.01, 0.0230506], index_2: vec![0.0005] };
        let worst = Miss {
            slew: 0.0155,
            load: 0.0005,
            response: "cell_rise of A->Y (B)".into(),
            simulated: 1e-10,
            interpolated: 1.1e-10,
            bound: refine::NOMINAL_BOUND,
        };
        let sigma_worst = Miss {
            response: "ocv_sigma_cell_rise late of A->Y (B)".into(),
            bound: refine::SIGMA_BOUND,
            ..worst.clone()
        };
        let refinement = Refinement {
            base: grid.clone(),
            grid,
            gained: [1, 0],
            sigma_gained: [0, 1],
            rounds: [1, 1],
            probes: 3,
            worst: Some(worst.clone()),
            sigma_worst: Some(sigma_worst.clone()),
            refused: Some(Refusal {
                slews: [0.01, 0.0230506],
                loads: [0.0005, 0.0005],
                axis: 1,
                miss: sigma_worst.clone(),
            }),
        };
        let first = StateTable {
            arc: 1,
            state: 0b01,
            label: "A->Y (B)".into(),
            delay: vec![vec![awkward.clone()], vec![point(1e-10, 2e-10, 0.0, 1e-12)]],
            power: Some(vec![vec![awkward]]),
        };
        let second = StateTable { state: 0b11, power: None, ..first.clone() };
        ArcResult {
            cell: "sky130_fd_sc_hd__nand2_1".into(),
            arc: 1,
            label: "A->Y".into(),
            refinement,
            states: vec![first, second],
            transients: 120,
            loads: 2,
            retries: 1,
            sigma_probes: 4,
            reduced_probes: 3,
            comparisons: vec![ProbeComparison { kept: 3, varied: 4, reduced: sigma_worst.clone(), full: sigma_worst }],
            cost: Cost { nominal_transients: 20, nominal_cpu: 1.25, sigma_transients: 100, sigma_cpu: 1.0 / 3.0 },
            cpu: 7.5,
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("upkeep_arc_result_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        folder.join(name)
    }

    #[test]
    fn arc_result_survives_its_file() {
        let path = scratch("round_trip.toml");
        let result = arc_result();
        result.write(&path).unwrap();
        assert_eq!(ArcResult::read(&path).unwrap(), result);
    }

    #[test]
    fn garbled_or_missing_arc_result_fails_with_its_path() {
        let missing = scratch("missing.toml");
        let _ = fs::remove_file(&missing);
        let error = format!("{:#}", ArcResult::read(&missing).unwrap_err());
        assert!(error.contains("missing.toml"), "{error}");

        let path = scratch("garbled.toml");
        arc_result().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        let cut = &text[..text.len() / 2];
        for garbled in [cut.to_string(), text.replace("transients = 120", "transients = \"many\""), String::new()] {
            fs::write(&path, garbled).unwrap();
            let error = format!("{:#}", ArcResult::read(&path).unwrap_err());
            assert!(error.contains("garbled.toml") && error.contains("garbled"), "{error}");
        }
    }

    #[test]
    fn index_values_print_as_the_library_writes_them() {
        let midpoint = (0.122474 + 0.282311) / 2.0;
        assert_eq!(midpoint.to_string(), "0.20239249999999998");
        assert_eq!(index_text(midpoint), "0.2023925000");
        assert_eq!(index_text(0.0005), "0.0005000000000");
        assert_eq!(index_text(1e308), "1.000000000e308");

        let mut library = crate::liberty::sample::sample_library();
        let timing = &mut library.cells[0].pins[1].timings[0];
        let mut tables = vec![
            &mut timing.cell_rise,
            &mut timing.cell_fall,
            &mut timing.rise_transition,
            &mut timing.fall_transition,
        ];
        for pair in [
            &mut timing.sigma_cell_rise,
            &mut timing.sigma_cell_fall,
            &mut timing.sigma_rise_transition,
            &mut timing.sigma_fall_transition,
        ] {
            tables.extend([&mut pair.early, &mut pair.late]);
        }
        for table in tables {
            table.index_1[1] = midpoint;
        }
        let written = liberty::writer::write_library(&library).unwrap();
        let index = format!("index_1 (\"{}\");", index_list_text(&[0.02, midpoint, 0.32]));
        assert!(written.contains(&index), "the library holds no {index}");
    }
}
