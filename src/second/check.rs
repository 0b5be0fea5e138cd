use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::route::{Route, RouteResult};
use crate::bpv::local_spreads::LocalSpreads;
use crate::cell::arcs::{find_arcs, slowest, Arc};
use crate::cell::bench::{Estimate, Plan, StateBench, QUANTITY_NAMES};
use crate::cell::function::{bit, TruthTable};
use crate::cell::netlist::Netlist;
use crate::cell::nominal::{check_library, lines_table, read_library, Line, Place, Rule};
use crate::cell::{index_list_text, index_text, run_point, PointResult, Setup};
use crate::kit::liberty::{pick_shipped, CellGrids, ShippedLiberty};
use crate::kit::subset::write_subset;
use crate::liberty::{Header, Library, SigmaPair, Table, Timing};
use crate::process::Process;
use crate::spice::{session, Session};
use crate::variation::transistor_groups;

// BOUNDS

/// Relative, for each early and late entry against the netlist route
pub const AGREEMENT_BOUND: f64 = 0.005;
/// Early and late must differ by more than this share of the larger at the checked point.
pub const SPLIT_BOUND: f64 = 0.02;
/// In ns. Only entries whose larger sigma reaches 1 ps, twice the absolute term of the cell-sigma
/// bound, take part, because the widest relative split otherwise lands on sigmas of hundredths
/// of a picosecond, where a model change moves it.
pub const SIGMA_FLOOR: f64 = 0.001;

const MAX_ATTEMPTS: usize = 4;

// WIDEST SPLIT

fn sigma_pair(timing: &Timing, quantity: usize) -> &SigmaPair {
    [&timing.sigma_cell_rise, &timing.sigma_cell_fall, &timing.sigma_rise_transition, &timing.sigma_fall_transition]
        [quantity]
}

fn nominal_table(timing: &Timing, quantity: usize) -> &Table {
    [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition][quantity]
}

fn entry(table: &Table, i: usize, j: usize, name: &str) -> Result<f64> {
    table.values.get(i).and_then(|row| row.get(j)).copied().with_context(|| format!("{name} has no entry ({i}, {j})"))
}

/// Late less early over the larger of the two, zero where both are zero
pub fn split(late: f64, early: f64) -> f64 {
    let larger = late.max(early);
    if larger == 0.0 {
        0.0
    } else {
        (late - early).abs() / larger
    }
}

/// A table point of one timing group, with the library's entries in ns
#[derive(Debug, Clone, PartialEq)]
pub struct TablePoint {
    pub cell: String,
    pub pin: String,
    pub timing: Timing,
    pub quantity: usize,
    pub i: usize,
    pub j: usize,
    pub slew: f64,
    pub load: f64,
    pub late: f64,
    pub early: f64,
}

impl TablePoint {
    pub fn split(&self) -> f64 {
        split(self.late, self.early)
    }

    pub fn label(&self) -> String {
        let when = self.timing.when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default();
        format!(
            "{} {}->{}{when} {} at slew {} ns, load {} pF",
            self.cell,
            self.timing.related_pin,
            self.pin,
            QUANTITY_NAMES[self.quantity],
            index_text(self.slew),
            index_text(self.load)
        )
    }
}

fn on_index(index: &[f64], value: f64) -> bool {
    index.iter().any(|&entry| ((entry - value) / value).abs() <= INDEX_TOLERANCE)
}

/// The point of any timing group, quantity and named cell where early and late differ the
/// most relative to the larger, among the entries at or above SIGMA_FLOOR at a point that
/// refinement added to the kit's grid of the arc (`kit`), off it in either axis. The first one
/// wins a tie. A negative or non-finite entry fails.
pub fn widest_split(library: &Library, cells: &[String], kit: &[CellGrids]) -> Result<TablePoint> {
    let mut found: Option<TablePoint> = None;
    for name in cells {
        let cell = library
            .cells
            .iter()
            .find(|cell| cell.name == *name)
            .with_context(|| format!("library {} holds no cell {name}", library.name))?;
        let grids = kit
            .iter()
            .find(|grids| grids.cell == *name)
            .with_context(|| format!("the kit's grids hold no cell {name}"))?;
        for pin in &cell.pins {
            for timing in &pin.timings {
                let kit_grid = &grids.output(&pin.name)?.arc(&timing.related_pin)?.delay;
                for (quantity, quantity_name) in QUANTITY_NAMES.iter().enumerate() {
                    let pair = sigma_pair(timing, quantity);
                    let table_name = format!("{quantity_name} of {name} {}->{}", timing.related_pin, pin.name);
                    if pair.late.index_1 != pair.early.index_1 || pair.late.index_2 != pair.early.index_2 {
                        bail!("early and late sigma of {table_name} have different indices");
                    }
                    for (i, &slew) in pair.late.index_1.iter().enumerate() {
                        for (j, &load) in pair.late.index_2.iter().enumerate() {
                            let late = entry(&pair.late, i, j, &format!("late sigma of {table_name}"))?;
                            let early = entry(&pair.early, i, j, &format!("early sigma of {table_name}"))?;
                            if !(late.is_finite() && early.is_finite() && late >= 0.0 && early >= 0.0) {
                                bail!("{table_name} at ({i}, {j}) has late sigma {late} and early sigma {early}");
                            }
                            let point = TablePoint {
                                cell: name.clone(),
                                pin: pin.name.clone(),
                                timing: timing.clone(),
                                quantity,
                                i,
                                j,
                                slew,
                                load,
                                late,
                                early,
                            };
                            if late.max(early) < SIGMA_FLOOR
                                || (on_index(&kit_grid.index_1, slew) && on_index(&kit_grid.index_2, load))
                            {
                                continue;
                            }
                            if found.as_ref().is_none_or(|best| point.split() > best.split()) {
                                found = Some(point);
                            }
                        }
                    }
                }
            }
        }
    }
    found.with_context(|| {
        format!(
            "the named cells have no sigma table entry of {SIGMA_FLOOR} ns or more at a point that refinement added"
        )
    })
}

// SIDE STATES

/// Whether a `when` such as "!A&(B|C')" holds at an input vector, in the bit order of the truth table
pub fn when_holds(when: &str, inputs: &[String], vector: usize) -> Result<bool> {
    let characters: Vec<char> = when.chars().filter(|c| !c.is_whitespace()).collect();
    let mut reader = WhenReader { characters: &characters, position: 0, inputs, vector };
    let value = reader.any().with_context(|| format!("when {when}"))?;
    if reader.position != characters.len() {
        bail!("when {when} has `{}` left over", characters[reader.position..].iter().collect::<String>());
    }
    Ok(value)
}

struct WhenReader<'a> {
    characters: &'a [char],
    position: usize,
    inputs: &'a [String],
    vector: usize,
}

impl WhenReader<'_> {
    fn peek(&self) -> Option<char> {
        self.characters.get(self.position).copied()
    }

    fn any(&mut self) -> Result<bool> {
        let mut value = self.all()?;
        while matches!(self.peek(), Some('|' | '+')) {
            self.position += 1;
            value |= self.all()?;
        }
        Ok(value)
    }

    fn all(&mut self) -> Result<bool> {
        let mut value = self.factor()?;
        while matches!(self.peek(), Some('&' | '*')) {
            self.position += 1;
            value &= self.factor()?;
        }
        Ok(value)
    }

    fn factor(&mut self) -> Result<bool> {
        let mut value = match self.peek() {
            Some('!') => {
                self.position += 1;
                !self.factor()?
            }
            Some('(') => {
                self.position += 1;
                let inner = self.any()?;
                if self.peek() != Some(')') {
                    bail!("a bracket is not closed");
                }
                self.position += 1;
                inner
            }
            Some(c) if c.is_ascii_alphanumeric() || c == '_' => {
                let start = self.position;
                while self.peek().is_some_and(|c| c.is_ascii_alphanumeric() || c == '_') {
                    self.position += 1;
                }
                let name: String = self.characters[start..self.position].iter().collect();
                let index = self
                    .inputs
                    .iter()
                    .position(|input| *input == name)
                    .with_context(|| format!("`{name}` names no input"))?;
                bit(self.vector, index, self.inputs.len())
            }
            other => bail!("`{}` stands where an input was expected", other.map(String::from).unwrap_or_default()),
        };
        while self.peek() == Some('\'') {
            self.position += 1;
            value = !value;
        }
        Ok(value)
    }
}

/// The arcs and side states whose vectors the timing group covers
pub fn group_states(truth: &TruthTable, pin: &str, timing: &Timing) -> Result<Vec<(Arc, usize)>> {
    let mut states = Vec::new();
    for arc in find_arcs(truth) {
        if arc.output != pin || arc.related_pin != timing.related_pin || arc.sense.timing_sense() != timing.timing_sense
        {
            continue;
        }
        for &state in &arc.states {
            let covered = match &timing.when {
                Some(when) => when_holds(when, &truth.inputs, state)?,
                None => true,
            };
            if covered {
                states.push((arc.clone(), state));
            }
        }
    }
    if states.is_empty() {
        let when = timing.when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default();
        bail!("the simulated cell has no side state for the timing group {}->{pin}{when}", timing.related_pin);
    }
    Ok(states)
}

// CHECK

#[derive(Debug, Clone)]
pub struct Outcome {
    pub point: TablePoint,
    pub lines: Vec<Line>,
    /// None where the split is too small to check
    pub route: Option<RouteResult>,
    /// The table code at the route's plan, with the cell's own transistor groups
    pub product: Option<PointResult>,
    pub state: String,
    pub groups: Vec<String>,
    pub steps: Vec<String>,
    pub skipped: Vec<String>,
    pub made_by: Vec<String>,
}

/// Relative, for a sigma point found in the nominal index
const INDEX_TOLERANCE: f64 = 1e-5;

fn index_position(index: &[f64], value: f64, axis: &str) -> Result<usize> {
    index.iter().position(|&entry| ((entry - value) / value).abs() <= INDEX_TOLERANCE).with_context(|| {
        format!("{} is not an entry of the nominal {axis} {}", index_text(value), index_list_text(index))
    })
}

/// The estimate that the table run made the point's plan from, read from the library's
/// nominal tables. A sigma point runs on the plan of its own nominal delays and transitions.
fn table_estimate(point: &TablePoint) -> Result<Estimate> {
    let tables: Vec<&Table> =
        (0..QUANTITY_NAMES.len()).map(|quantity| nominal_table(&point.timing, quantity)).collect();
    let (index_1, index_2) = (&tables[0].index_1, &tables[0].index_2);
    if tables.iter().any(|table| table.index_1 != *index_1 || table.index_2 != *index_2) {
        bail!("the nominal tables of {} have different indices", point.label());
    }
    let i = index_position(index_1, point.slew, "index_1")?;
    let j = index_position(index_2, point.load, "index_2")?;
    let at = |i: usize, j: usize| -> Result<Estimate> {
        let mut values = [0.0; 4];
        for (value, (table, name)) in values.iter_mut().zip(tables.iter().zip(QUANTITY_NAMES)) {
            *value = entry(table, i, j, name)? * 1e-9;
        }
        let [rise, fall, rise_transition, fall_transition] = values;
        Ok(Estimate {
            delay: rise.max(fall),
            transition_low: rise_transition.min(fall_transition),
            transition_high: rise_transition.max(fall_transition),
        })
    };
    at(i, j)
}

/// The route with one plan for the nominal and every step, widened from `first` until every
/// run of the point holds
pub fn route_on_plan(
    session: &mut Session,
    route: &Route,
    header: &Header,
    (slew, load): (f64, f64),
    first: Estimate,
    (arc, state): (&Arc, usize),
) -> Result<RouteResult> {
    let mut estimate = first;
    let mut reason = String::new();
    for _ in 0..MAX_ATTEMPTS {
        let plan = Plan::new(header, slew, load, &estimate)?;
        match route.run(session, arc, state, &plan)? {
            Ok(result) => return Ok(result),
            Err(shortfall) => {
                estimate = estimate.widened(shortfall.measured.as_ref());
                reason = shortfall.reason;
            }
        }
    }
    bail!("no plan held in {MAX_ATTEMPTS} attempts, the last run fell short because {reason}")
}

/// Late and early of one quantity from the table code against the netlist route on the same plan
pub fn product_lines(cell: &str, quantity: usize, product: &PointResult, route: &RouteResult) -> Result<Vec<Line>> {
    if product.plan != route.plan {
        bail!("the table code ran on another plan than the netlist route");
    }
    let (product_late, product_early) = product.late_early(quantity)?;
    let (route_late, route_early) = route.late_early(quantity)?;
    let lines = [("late", product_late, route_late), ("early", product_early, route_early)]
        .into_iter()
        .map(|(name, value, reference)| Line {
            cell: cell.to_string(),
            place: Place::default(),
            figure: format!("{name} {} sigma from the table code now", QUANTITY_NAMES[quantity]),
            against: "the netlist route".to_string(),
            unit: "ns",
            value: value * 1e9,
            reference: reference * 1e9,
            rule: Rule::Within(AGREEMENT_BOUND),
        })
        .collect();
    Ok(lines)
}

/// Where the group covers more than one side state, the slowest nominal of the quantity picks it, as in the tables.
fn pick_state(
    session: &mut Session,
    route: &Route,
    setup: &Setup,
    point: &TablePoint,
    states: &[(Arc, usize)],
) -> Result<usize> {
    if states.len() == 1 {
        return Ok(0);
    }
    let plan = Plan::new(setup.header, point.slew, point.load, &table_estimate(point)?)?;
    let mut values = Vec::new();
    for (arc, state) in states {
        match route.nominal(session, arc, *state, &plan)? {
            Ok((measured, _)) => values.push(measured.timing[point.quantity]),
            Err(shortfall) => {
                bail!("the nominal run that picks the side state fell short because {}", shortfall.reason)
            }
        }
    }
    Ok(slowest(&values))
}

pub fn check(
    session: &mut Session,
    setup: &Setup,
    library: &Library,
    cells: &[String],
    spreads: &LocalSpreads,
    kit: &[CellGrids],
) -> Result<Outcome> {
    check_library(library, setup.corner)?;
    if spreads.corner != setup.corner.name {
        bail!("the local spreads are solved at {}, not at {}", spreads.corner, setup.corner.name);
    }
    if cells.is_empty() {
        bail!("no cell is named for the sigma check");
    }
    let point = widest_split(library, cells, kit)?;
    let made_by = library.comments.iter().filter(|comment| comment.starts_with("Generated by")).cloned().collect();
    let mut outcome = Outcome {
        point: point.clone(),
        lines: Vec::new(),
        route: None,
        product: None,
        state: String::new(),
        groups: Vec::new(),
        steps: Vec::new(),
        skipped: Vec::new(),
        made_by,
    };

    // SPLIT
    let quantity = QUANTITY_NAMES[point.quantity];
    let (smaller, larger) = if point.late < point.early {
        (("late", point.late), ("early", point.early))
    } else {
        (("early", point.early), ("late", point.late))
    };
    outcome.lines.push(Line {
        cell: point.cell.clone(),
        place: Place::default(),
        figure: format!("{} {quantity} sigma from the library at the widest split", smaller.0),
        against: format!("{} from the library", larger.0),
        unit: "ns",
        value: smaller.1,
        reference: larger.1,
        rule: Rule::Apart(SPLIT_BOUND),
    });
    if point.split() <= SPLIT_BOUND {
        return Ok(outcome);
    }

    // NETLIST ROUTE
    let route = Route::new(setup, &point.cell, spreads)?;
    let netlist = Netlist::read(&setup.process.cell_netlists, &point.cell)?;
    let truth = TruthTable::simulate(session, setup, &netlist)?;
    let states = group_states(&truth, &point.pin, &point.timing)?;
    let picked = pick_state(session, &route, setup, &point, &states)?;
    let (arc, state) = &states[picked];
    let first = table_estimate(&point)?;
    let result = route_on_plan(session, &route, setup.header, (point.slew, point.load), first, (arc, *state))
        .with_context(|| point.label())?;
    let (late, early) = result.late_early(point.quantity)?;

    for (name, value, reference) in [("late", point.late, late * 1e9), ("early", point.early, early * 1e9)] {
        outcome.lines.push(Line {
            cell: point.cell.clone(),
            place: Place::default(),
            figure: format!("{name} {quantity} sigma from the library"),
            against: "the netlist route".to_string(),
            unit: "ns",
            value,
            reference,
            rule: Rule::Within(AGREEMENT_BOUND),
        });
    }

    // TABLE CODE NOW
    let groups = transistor_groups(&netlist, setup.process, spreads)?;
    let bench = StateBench { setup, netlist: &netlist, arc, state: *state };
    let product = run_point(session, &bench, &result.plan, &groups).with_context(|| point.label())?;
    outcome.lines.extend(product_lines(&point.cell, point.quantity, &product, &result)?);

    outcome.state = arc.state_label(&netlist.inputs(), *state);
    outcome.groups = route.groups.iter().map(|group| group.label(&route.netlist)).collect();
    outcome.steps = route
        .steps
        .iter()
        .map(|step| format!("{} of {}", step.parameter, route.groups[step.group].label(&route.netlist)))
        .collect();
    outcome.skipped = route.skipped.clone();
    outcome.route = Some(result);
    outcome.product = Some(product);
    Ok(outcome)
}

pub fn gate(lines: &[Line]) -> Result<()> {
    if lines.is_empty() {
        bail!("the sigma check has no lines");
    }
    let failed: Vec<String> = lines.iter().filter(|line| !line.passed()).map(Line::describe).collect();
    if !failed.is_empty() {
        bail!("{} of {} sigma figures miss their bound:\n{}", failed.len(), lines.len(), failed.join("\n"));
    }
    Ok(())
}

// COMMAND

pub fn run(
    process: &Process,
    corner_name: &str,
    cells: &[String],
    library_path: &Path,
    spreads_path: &Path,
    folder: PathBuf,
) -> Result<Outcome> {
    let corner = process.corner(corner_name)?.clone();
    let library = read_library(library_path)?;
    let spreads = LocalSpreads::load(spreads_path, process)?;
    let subset = write_subset(process, &corner.process)?;
    let setup = Setup::new(process, &corner, &subset, &library.header, &spreads, folder);
    let shipped = pick_shipped(&process.liberty_folder, &process.cell_library, &corner.name)?;
    let kit_liberty = ShippedLiberty::open(&shipped.path)?;
    let kit = cells.iter().map(|cell| kit_liberty.grids(cell)).collect::<Result<Vec<_>>>()?;
    let mut session = session()?;
    check(&mut session, &setup, &library, cells, &spreads, &kit)
        .with_context(|| format!("library {}", library_path.display()))
}

// REPORT

pub fn report(outcome: &Outcome, library: &Path, spreads: &Path, command: &str) -> String {
    let point = &outcome.point;
    let mut text = String::from("# Sigma check\n\n");
    text.push_str(&format!(
        "We recompute the early and late sigma of {} at the table point where they differ the most, among \
         the points that refinement added to the kit's grid, by a \
         second simulation that shares no perturbation code with the tables. Each step writes the shifted \
         threshold into its own copy of the cell's subcircuit as the instance's `delvto`, the kit's nominal value \
         plus the step from {}. All copies and a nominal copy run in one fresh deck, so that they share their \
         timepoints, and each change is taken against that nominal copy. The library's entries and the entries \
         that the table code gives at \
         that point now, on the route's plan, must each lie within {} % of the route.\n\n",
        library.display(),
        spreads.display(),
        AGREEMENT_BOUND * 100.0
    ));
    text.push_str(&format!("Made by `{command}`."));
    for comment in &outcome.made_by {
        text.push_str(&format!(" The library says: {comment}"));
    }
    text.push_str("\n\n");

    text.push_str(&format!(
        "The widest split is at {}, where late is {:.6e} ns and early {:.6e} ns, {:.2} % of the larger apart.\n",
        point.label(),
        point.late,
        point.early,
        point.split() * 100.0
    ));
    if outcome.route.is_none() {
        text.push_str(&format!(
            "That is not over {} %, so early and late can't be told apart here and the netlist route was not run.\n",
            SPLIT_BOUND * 100.0
        ));
    }

    text.push('\n');
    text.push_str(&lines_table(&outcome.lines));

    let Some(result) = &outcome.route else {
        return text;
    };
    text.push_str("\n## Netlist route\n\n");
    text.push_str(&format!(
        "Side state {}, plan with a step of {:.4e} s and an edge window of {:.4e} s. Nominal {} is {:.6e} ns.\n\n",
        outcome.state,
        result.plan.step,
        result.plan.edge,
        QUANTITY_NAMES[point.quantity],
        result.nominal.timing[point.quantity] * 1e9
    ));
    if let Some(product) = &outcome.product {
        text.push_str(&format!(
            "The table code ran on the same plan through `run_point`, with the cell's own transistor groups, and its \
             nominal {} is {:.6e} ns.\n\n",
            QUANTITY_NAMES[point.quantity],
            product.nominal.timing[point.quantity] * 1e9
        ));
    }
    text.push_str("Finger groups:\n\n");
    for group in &outcome.groups {
        text.push_str(&format!("- {group}\n"));
    }
    if !outcome.skipped.is_empty() {
        text.push_str(&format!(
            "\nSkipped, because the kit's mismatch section does not draw them or their spread is zero: {}.\n",
            outcome.skipped.join(", ")
        ));
    }
    text.push_str(&format!(
        "\n| step | sign | finger read back | delvto written (V) | delvto read (V) | mulu0 written | mulu0 read | change of {} (ns) |\n",
        QUANTITY_NAMES[point.quantity]
    ));
    text.push_str("|---|---|---|---|---|---|---|---|\n");
    for run in &result.runs {
        text.push_str(&format!(
            "| {} | {:+} | {} | {:.9e} | {:.9e} | {:.9e} | {:.9e} | {:+.6e} |\n",
            outcome.steps[run.step],
            run.sign,
            run.finger,
            run.delvto.0,
            run.delvto.1,
            run.mulu0.0,
            run.mulu0.1,
            (run.timing[point.quantity] - result.nominal.timing[point.quantity]) * 1e9
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::arcs::Sense;
    use crate::cell::grids::Grid;
    use crate::kit::liberty::{ArcGrids, OutputGrids};
    use crate::liberty::sample::sample_library;
    use crate::liberty::TimingSense;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    /// The library's grids without their second slew and second load, so that the points in
    /// that row and that column count as added by refinement
    fn own_grids(library: &Library) -> Vec<CellGrids> {
        library
            .cells
            .iter()
            .map(|cell| CellGrids {
                cell: cell.name.clone(),
                outputs: cell
                    .pins
                    .iter()
                    .filter(|pin| !pin.timings.is_empty())
                    .map(|pin| OutputGrids {
                        name: pin.name.clone(),
                        arcs: pin
                            .timings
                            .iter()
                            .map(|timing| {
                                let mut grid = Grid {
                                    index_1: timing.cell_rise.index_1.clone(),
                                    index_2: timing.cell_rise.index_2.clone(),
                                };
                                grid.index_1.remove(1);
                                grid.index_2.remove(1);
                                ArcGrids { related_pin: timing.related_pin.clone(), delay: grid.clone(), power: grid }
                            })
                            .collect(),
                    })
                    .collect(),
            })
            .collect()
    }

    // SPLIT

    #[test]
    fn split_is_relative_to_the_larger_in_either_order() {
        assert!((split(1.0, 0.98) - 0.02).abs() < 1e-12);
        assert!((split(0.98, 1.0) - 0.02).abs() < 1e-12);
        assert_eq!(split(0.0, 0.0), 0.0);
        assert_eq!(split(0.0, 2.0), 1.0);
    }

    #[test]
    fn split_line_just_inside_and_just_past_its_bound() {
        let line = |smaller: f64| Line {
            cell: "cell".into(),
            place: Place::default(),
            figure: "early".into(),
            against: "late".into(),
            unit: "ns",
            value: smaller,
            reference: 1.0,
            rule: Rule::Apart(SPLIT_BOUND),
        };
        assert!(line(0.98 - 1e-9).passed());
        assert!(!line(0.98 + 1e-9).passed());
        assert!(!line(1.0).passed());
    }

    fn set_pair(
        library: &mut Library,
        cell: &str,
        timing: usize,
        quantity: usize,
        at: (usize, usize),
        late: f64,
        early: f64,
    ) {
        let cell = library.cells.iter_mut().find(|c| c.name == cell).unwrap();
        let pin = cell.pins.iter_mut().find(|pin| !pin.timings.is_empty()).unwrap();
        let timing = &mut pin.timings[timing];
        let pair = [
            &mut timing.sigma_cell_rise,
            &mut timing.sigma_cell_fall,
            &mut timing.sigma_rise_transition,
            &mut timing.sigma_fall_transition,
        ]
        .into_iter()
        .nth(quantity)
        .unwrap();
        pair.late.values[at.0][at.1] = late;
        pair.early.values[at.0][at.1] = early;
    }

    /// Every entry equal, so that only the planted ones split
    fn even_library() -> Library {
        let mut library = sample_library();
        for cell in &mut library.cells {
            for pin in &mut cell.pins {
                for timing in &mut pin.timings {
                    for pair in [
                        &mut timing.sigma_cell_rise,
                        &mut timing.sigma_cell_fall,
                        &mut timing.sigma_rise_transition,
                        &mut timing.sigma_fall_transition,
                    ] {
                        for table in [&mut pair.late, &mut pair.early] {
                            for row in &mut table.values {
                                row.iter_mut().for_each(|value| *value = 0.002);
                            }
                        }
                    }
                }
            }
        }
        library
    }

    #[test]
    fn widest_split_in_either_order() {
        let cells = names(&["sample_clkinv", "sample_xnor2"]);
        for (first, second) in [((0.003, 0.002), (0.002, 0.0025)), ((0.002, 0.0025), (0.003, 0.002))] {
            let mut library = even_library();
            set_pair(&mut library, "sample_clkinv", 0, 1, (0, 1), first.0, first.1);
            set_pair(&mut library, "sample_xnor2", 0, 2, (1, 0), second.0, second.1);
            let point = widest_split(&library, &cells, &own_grids(&library)).unwrap();
            let (cell, quantity, at) =
                if first.0 == 0.003 { ("sample_clkinv", 1, (0, 1)) } else { ("sample_xnor2", 2, (1, 0)) };
            assert_eq!(
                (point.cell.as_str(), point.quantity, (point.i, point.j)),
                (cell, quantity, at),
                "{}",
                point.label()
            );
            assert!((point.split() - 1.0 / 3.0).abs() < 1e-12);
        }
    }

    #[test]
    fn wider_split_below_the_floor_is_passed_over() {
        let cells = names(&["sample_clkinv"]);
        let mut library = even_library();
        set_pair(&mut library, "sample_clkinv", 0, 0, (1, 1), 0.0009, 0.0001);
        set_pair(&mut library, "sample_clkinv", 0, 1, (0, 1), 0.003, 0.002);
        let point = widest_split(&library, &cells, &own_grids(&library)).unwrap();
        assert_eq!((point.quantity, (point.i, point.j)), (1, (0, 1)), "{}", point.label());

        let mut library = even_library();
        set_pair(&mut library, "sample_clkinv", 0, 0, (1, 1), 0.001, 0.0001);
        let point = widest_split(&library, &cells, &own_grids(&library)).unwrap();
        assert_eq!((point.quantity, (point.i, point.j)), (0, (1, 1)), "{}", point.label());
    }

    #[test]
    fn wider_split_on_the_kit_grid_is_passed_over() {
        let cells = names(&["sample_clkinv"]);
        let mut library = even_library();
        set_pair(&mut library, "sample_clkinv", 0, 1, (0, 0), 0.003, 0.001);
        set_pair(&mut library, "sample_clkinv", 0, 2, (0, 1), 0.003, 0.002);
        set_pair(&mut library, "sample_clkinv", 0, 3, (1, 2), 0.0025, 0.002);
        let mut kit = own_grids(&library);
        let point = widest_split(&library, &cells, &kit).unwrap();
        assert_eq!((point.quantity, (point.i, point.j)), (2, (0, 1)), "{}", point.label());

        for output in &mut kit[0].outputs {
            for arc in &mut output.arcs {
                arc.delay.index_2.insert(1, 0.004);
            }
        }
        let point = widest_split(&library, &cells, &kit).unwrap();
        assert_eq!((point.quantity, (point.i, point.j)), (3, (1, 2)), "{}", point.label());

        for output in &mut kit[0].outputs {
            for arc in &mut output.arcs {
                arc.delay.index_1.insert(1, 0.08);
            }
        }
        let error = widest_split(&library, &cells, &kit).unwrap_err().to_string();
        assert!(error.contains("at a point that refinement added"), "{error}");
        assert!(widest_split(&library, &cells, &[]).is_err());
    }

    #[test]
    fn widest_split_refuses_a_missing_cell_or_a_bad_entry() {
        let library = even_library();
        let error = widest_split(&library, &names(&["sample_nand2"]), &own_grids(&library)).unwrap_err().to_string();
        assert!(error.contains("no cell sample_nand2"), "{error}");
        for bad in [f64::NAN, -0.001, f64::INFINITY] {
            let mut library = even_library();
            set_pair(&mut library, "sample_clkinv", 0, 0, (1, 1), bad, 0.002);
            assert!(widest_split(&library, &names(&["sample_clkinv"]), &own_grids(&library)).is_err(), "{bad}");
        }
        let mut short = even_library();
        short.cells[0].pins.iter_mut().find(|pin| !pin.timings.is_empty()).unwrap().timings[0]
            .sigma_cell_rise
            .early
            .values[0]
            .pop();
        assert!(widest_split(&short, &names(&["sample_clkinv"]), &own_grids(&short)).is_err());
    }

    // TABLE PLAN

    fn table_point(slew: f64, load: f64) -> TablePoint {
        let timing =
            sample_library().cells[0].pins.iter().find(|pin| !pin.timings.is_empty()).unwrap().timings[0].clone();
        TablePoint {
            cell: "sample_clkinv".into(),
            pin: "Y".into(),
            timing,
            quantity: 0,
            i: 0,
            j: 0,
            slew,
            load,
            late: 0.002,
            early: 0.001,
        }
    }

    /// The sample's tables at (slew, load), as the table run's estimate from them
    fn sample_estimate(slew: f64, load: f64) -> Estimate {
        let value = |offset: f64, slope: f64| (offset + 0.5 * slew + slope * load + slew * load) * 1e-9;
        let (rise, fall) = (value(0.010, 4.0), value(0.010, 3.0));
        let (rise_transition, fall_transition) = (value(0.008, 8.0), value(0.006, 6.0));
        Estimate {
            delay: rise.max(fall),
            transition_low: rise_transition.min(fall_transition),
            transition_high: rise_transition.max(fall_transition),
        }
    }

    fn close(a: &Estimate, b: &Estimate) -> bool {
        let near = |x: f64, y: f64| (x - y).abs() <= 1e-12 * y.abs();
        near(a.delay, b.delay) && near(a.transition_low, b.transition_low) && near(a.transition_high, b.transition_high)
    }

    #[test]
    fn table_plan_comes_from_the_point_itself() {
        let estimate = table_estimate(&table_point(0.32, 0.004)).unwrap();
        assert!(close(&estimate, &sample_estimate(0.32, 0.004)), "{estimate:?}");
        let estimate = table_estimate(&table_point(0.08, 0.016 * (1.0 + 1e-7))).unwrap();
        assert!(close(&estimate, &sample_estimate(0.08, 0.016)), "{estimate:?}");
        let estimate = table_estimate(&table_point(0.02, 0.001)).unwrap();
        assert!(close(&estimate, &sample_estimate(0.02, 0.001)), "{estimate:?}");
    }

    #[test]
    fn table_plan_off_the_nominal_grid_or_on_uneven_tables_fails() {
        let error = table_estimate(&table_point(0.05, 0.004)).unwrap_err().to_string();
        assert!(error.contains("not an entry of the nominal index_1"), "{error}");
        assert!(table_estimate(&table_point(0.08, 0.004 * (1.0 + 1e-4))).is_err());
        let mut uneven = table_point(0.08, 0.004);
        uneven.timing.fall_transition.index_2[3] = 0.05;
        assert!(table_estimate(&uneven).unwrap_err().to_string().contains("different indices"));
    }

    // SIDE STATES

    #[test]
    fn when_holds_at_its_vectors() {
        let inputs = names(&["A", "B", "C"]);
        let ones = |when: &str| -> Vec<usize> { (0..8).filter(|&v| when_holds(when, &inputs, v).unwrap()).collect() };
        assert_eq!(ones("!A&B&C"), [0b011]);
        assert_eq!(ones("A'*B*C'"), [0b010]);
        assert_eq!(ones("(!B&C) | (B&!C)"), [0b001, 0b010, 0b101, 0b110]);
        assert_eq!(ones("!(B|C)"), [0b000, 0b100]);
        assert_eq!(ones("A+B"), [0b010, 0b011, 0b100, 0b101, 0b110, 0b111]);
    }

    #[test]
    fn garbled_when_fails() {
        let inputs = names(&["A", "B"]);
        for garbled in ["A&", "D", "(A&B", "A)B", "", "A&&B", "A#B"] {
            assert!(when_holds(garbled, &inputs, 0).is_err(), "`{garbled}` was read");
        }
    }

    fn xnor_truth() -> TruthTable {
        TruthTable {
            inputs: names(&["A", "B"]),
            outputs: names(&["Y"]),
            values: (0..4).map(|v: usize| vec![(v >> 1) & 1 == v & 1]).collect(),
            leakage: vec![0.0; 4],
        }
    }

    fn timing_of(sense: TimingSense, when: Option<&str>) -> Timing {
        let mut timing =
            sample_library().cells[1].pins.iter().find(|pin| !pin.timings.is_empty()).unwrap().timings[0].clone();
        timing.related_pin = "A".into();
        timing.timing_sense = sense;
        timing.when = when.map(str::to_string);
        timing
    }

    #[test]
    fn group_covers_the_states_of_its_when_and_sense() {
        let truth = xnor_truth();
        let states = group_states(&truth, "Y", &timing_of(TimingSense::NegativeUnate, Some("!B"))).unwrap();
        assert_eq!(
            states.iter().map(|(arc, state)| (arc.sense, *state)).collect::<Vec<_>>(),
            [(Sense::Negative, 0b00)]
        );
        let states = group_states(&truth, "Y", &timing_of(TimingSense::PositiveUnate, None)).unwrap();
        assert_eq!(states.iter().map(|(_, state)| *state).collect::<Vec<_>>(), [0b01]);
        let error = group_states(&truth, "Y", &timing_of(TimingSense::PositiveUnate, Some("!B"))).unwrap_err();
        assert!(error.to_string().contains("no side state"), "{error}");
        assert!(group_states(&truth, "Y", &timing_of(TimingSense::PositiveUnate, Some("C"))).is_err());
    }

    #[test]
    fn gate_fails_on_one_miss_and_on_no_lines() {
        let line = |value: f64| Line {
            cell: "cell".into(),
            place: Place::default(),
            figure: format!("late {value}"),
            against: "the netlist route".into(),
            unit: "ns",
            value,
            reference: 1.0,
            rule: Rule::Within(AGREEMENT_BOUND),
        };
        assert!(gate(&[line(1.0049)]).is_ok());
        let error = gate(&[line(1.0049), line(1.0051)]).unwrap_err().to_string();
        assert!(error.contains("1 of 2") && error.contains("late 1.0051"), "{error}");
        assert!(gate(&[]).is_err());
    }
}
