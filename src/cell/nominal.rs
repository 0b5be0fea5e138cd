use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::arcs::{find_arcs, slowest, Arc, Sense};
use super::function::{bit, vector_when, TruthTable};
use super::netlist::{self, Netlist};
use super::{check_units, index_text, Setup};
use crate::bpv::local_spreads::LocalSpreads;
use crate::kit::subset::write_subset;
use crate::liberty::readback::{expression_text, read_back};
use crate::liberty::{Cell, Direction as PinDirection, Header, InternalPower, Library, Pin, Table, Timing};
use crate::listed;
use crate::process::{Corner, Process};
use crate::spice::{deck, session, Session};

// BOUNDS

/// Relative, for rise_capacitance and fall_capacitance against `meas` over the same window at
/// the same point
pub const CAPACITANCE_BOUND: f64 = 0.02;
/// Relative, for rise_capacitance and fall_capacitance against the charge per volt over the
/// whole switching event, in each sensitising side state at the middle slew and the smallest load
pub const EVENT_CAPACITANCE_BOUND: f64 = 0.05;
/// Relative, for each leakage state against the current returned through the ground sources
pub const LEAKAGE_BOUND: f64 = 0.01;
/// Relative, for rise_power and fall_power against `meas` over the same edge windows
pub const ENERGY_BOUND: f64 = 0.02;
/// Relative, for the rise_power entry plus C V^2 against C V^2 at the largest load
pub const LOAD_ENERGY_BOUND: f64 = 0.03;

/// Of the supply, from the rail
const SETTLE_FRACTION: f64 = 0.005;
/// Window after the ramp, in the library's delay plus transition at the point
const WINDOW_SCALE: f64 = 20.0;
/// Time step, as a share of the shorter of the ramp and the library's transition at the point
const STEP_DIVISOR: f64 = 50.0;
const MAX_STEPS: f64 = 1_000_000.0;
/// Steps run past the second edge's window
const TAIL_STEPS: f64 = 10.0;

// LINES

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Rule {
    /// The ratio lies within the bound of 1, which also needs equal signs.
    Within(f64),
    /// The ratio is below 1 and the reference above zero.
    Below,
    /// The ratio lies further than the bound from 1. Such a line shows that a swap can be
    /// caught, which one line of the check must show, so it does not gate on its own.
    Apart(f64),
}

impl Rule {
    pub fn text(&self) -> String {
        match self {
            Rule::Within(bound) => format!("within {} %", bound * 100.0),
            Rule::Below => "below 1".to_string(),
            Rule::Apart(bound) => format!("apart by over {} %", bound * 100.0),
        }
    }
}

/// Where a line's figure lies, for the misses that a listed step compares
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Place {
    /// The arc with its sense, as "A->Y negative", or the pin of a pin's own figure
    pub arc: String,
    /// The `when` of the arc or of a leakage state
    pub state: String,
    /// Slew in ns and load in pF of a table entry
    pub point: Option<(f64, f64)>,
}

/// One compared figure, the value named by `figure` against the reference named by `against`
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub cell: String,
    pub place: Place,
    pub figure: String,
    pub against: String,
    pub unit: &'static str,
    pub value: f64,
    pub reference: f64,
    pub rule: Rule,
}

impl Line {
    pub fn ratio(&self) -> f64 {
        self.value / self.reference
    }

    /// The share of its bound that the line takes, above 1 past the bound. A ratio that
    /// can't be formed counts as infinite.
    pub fn used(&self) -> f64 {
        let ratio = self.ratio();
        let used = match self.rule {
            Rule::Within(bound) => (ratio - 1.0).abs() / bound,
            Rule::Below if self.reference > 0.0 => ratio,
            Rule::Below => f64::INFINITY,
            Rule::Apart(bound) => bound / (ratio - 1.0).abs(),
        };
        if used.is_nan() {
            f64::INFINITY
        } else {
            used
        }
    }

    pub fn passed(&self) -> bool {
        let ratio = self.ratio();
        if !(ratio.is_finite() && self.value.is_finite() && self.reference.is_finite()) {
            return false;
        }
        match self.rule {
            Rule::Within(bound) => (ratio - 1.0).abs() <= bound,
            Rule::Below => self.reference > 0.0 && ratio < 1.0,
            Rule::Apart(bound) => (ratio - 1.0).abs() > bound,
        }
    }

    pub fn gates(&self) -> bool {
        !matches!(self.rule, Rule::Apart(_))
    }

    pub fn verdict(&self) -> &'static str {
        if self.passed() {
            "pass"
        } else if !self.gates() {
            "too close to show a swap"
        } else if matches!(self.rule, Rule::Within(_)) && self.value * self.reference < 0.0 {
            "FAIL, signs differ"
        } else {
            "FAIL"
        }
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {} {:.6e} {unit} against {} {:.6e} {unit}: ratio {:.5}, {}, {}",
            self.cell,
            self.figure,
            self.value,
            self.against,
            self.reference,
            self.ratio(),
            self.rule.text(),
            self.verdict(),
            unit = self.unit
        )
    }
}

/// The first of the gating lines that take the largest share of their bound
pub fn worst(lines: &[Line]) -> Option<&Line> {
    let mut found: Option<&Line> = None;
    for line in lines.iter().filter(|line| line.gates()) {
        if found.is_none_or(|best| line.used() > best.used()) {
            found = Some(line);
        }
    }
    found
}

/// The gating lines past their bound, as a listed step's result file holds them
pub fn listed_misses(lines: &[Line]) -> Vec<listed::Miss> {
    lines
        .iter()
        .filter(|line| line.gates() && !line.passed())
        .map(|line| listed::Miss {
            cell: line.cell.clone(),
            arc: line.place.arc.clone(),
            state: line.place.state.clone(),
            figure: line.figure.clone(),
            slew: line.place.point.map(|point| point.0),
            load: line.place.point.map(|point| point.1),
            relative: 100.0 * (line.ratio() - 1.0),
            difference: line.value - line.reference,
            unit: line.unit.to_string(),
        })
        .collect()
}

pub fn gate(lines: &[Line]) -> Result<()> {
    if lines.is_empty() {
        bail!("the nominal check has no lines");
    }
    let failed: Vec<String> = lines.iter().filter(|line| line.gates() && !line.passed()).map(Line::describe).collect();
    if !failed.is_empty() {
        bail!("{} of {} nominal figures miss their bound:\n{}", failed.len(), lines.len(), failed.join("\n"));
    }
    Ok(())
}

/// The index of the first greatest value
fn greatest(values: &[f64]) -> Result<usize> {
    if values.is_empty() {
        bail!("there are no values to pick the greatest from");
    }
    if let Some(index) = values.iter().position(|value| value.is_nan()) {
        bail!("value {index} of {values:?} is not a number");
    }
    Ok(slowest(values))
}

// LIBRARY

pub fn read_library(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).with_context(|| format!("library {} can't be read", path.display()))?;
    read_back(&text, &path.display().to_string())
}

/// Units the tables are written in, and the corner's supply and temperature
pub(crate) fn check_library(library: &Library, corner: &Corner) -> Result<()> {
    check_units(&library.header).with_context(|| format!("library {}", library.name))?;
    let conditions = &library.conditions;
    if conditions.voltage != corner.supply || conditions.temperature != corner.temperature {
        bail!(
            "library {} is at {} V and {} C, where corner {} is at {} V and {} C",
            library.name,
            conditions.voltage,
            conditions.temperature,
            corner.name,
            corner.supply,
            corner.temperature
        );
    }
    Ok(())
}

fn library_cell<'a>(library: &'a Library, name: &str) -> Result<&'a Cell> {
    library
        .cells
        .iter()
        .find(|cell| cell.name == name)
        .with_context(|| format!("library {} holds no cell {name}", library.name))
}

fn library_pin<'a>(cell: &'a Cell, name: &str) -> Result<&'a Pin> {
    cell.pins.iter().find(|pin| pin.name == name).with_context(|| format!("cell {} has no pin {name}", cell.name))
}

/// Rise and fall, in pF
fn input_capacitance(cell: &Cell, name: &str) -> Result<[f64; 2]> {
    let pin = library_pin(cell, name)?;
    if pin.direction != PinDirection::Input {
        bail!("pin {name} of {} is not an input", cell.name);
    }
    let rise = pin.rise_capacitance.with_context(|| format!("pin {name} of {} has no rise_capacitance", cell.name))?;
    let fall = pin.fall_capacitance.with_context(|| format!("pin {name} of {} has no fall_capacitance", cell.name))?;
    Ok([rise, fall])
}

/// The input vector of a `when` that is one product of every input, as "!A&B", in the bit
/// order of `vector_when`
fn when_vector(when: &str, inputs: &[String]) -> Result<usize> {
    let mut text = when.trim();
    while let Some(inner) = text.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')) {
        text = inner.trim();
    }
    let mut levels: Vec<Option<bool>> = vec![None; inputs.len()];
    for literal in text.split(['&', '*']).map(str::trim) {
        let (name, level) = match (literal.strip_prefix('!'), literal.strip_suffix('\'')) {
            (Some(name), _) | (None, Some(name)) => (name.trim(), false),
            (None, None) => (literal, true),
        };
        let Some(index) = inputs.iter().position(|input| input == name) else {
            bail!("when {when} is not one input vector, because `{literal}` names no input");
        };
        if levels[index].replace(level).is_some() {
            bail!("when {when} names input {name} twice");
        }
    }
    let mut vector = 0;
    for (index, level) in levels.iter().enumerate() {
        match level {
            Some(true) => vector |= 1 << (inputs.len() - 1 - index),
            Some(false) => {}
            None => bail!("when {when} is not one input vector, because it leaves out input {}", inputs[index]),
        }
    }
    Ok(vector)
}

/// The library's leakage of every input vector, in nW. A state that the library lacks, or a
/// `when` that is not exactly one vector, fails.
fn leakage_states(cell: &Cell, inputs: &[String]) -> Result<Vec<f64>> {
    let mut found: Vec<Vec<f64>> = vec![Vec::new(); 1 << inputs.len()];
    for state in &cell.leakage {
        let vector = when_vector(&state.when, inputs).with_context(|| format!("leakage_power of {}", cell.name))?;
        found[vector].push(state.value);
    }
    let mut states = Vec::new();
    for (vector, values) in found.iter().enumerate() {
        let when = vector_when(inputs, vector);
        match values[..] {
            [value] => states.push(value),
            [] => bail!("cell {} has no leakage_power for when {when}", cell.name),
            _ => bail!("cell {} has {} leakage_power groups for when {when}", cell.name, values.len()),
        }
    }
    Ok(states)
}

fn same_when(wanted: Option<&str>, found: &Option<String>) -> Result<bool> {
    let wanted = wanted.map(expression_text).transpose()?;
    let found = found.as_deref().map(expression_text).transpose()?;
    Ok(wanted == found)
}

/// The one timing group of the arc's sense with the given `when`, where None asks for the
/// group without `when`
fn library_timing<'a>(cell: &'a Cell, arc: &Arc, when: Option<&str>) -> Result<&'a Timing> {
    let pin = library_pin(cell, &arc.output)?;
    let sense = arc.sense.timing_sense();
    let mut found = Vec::new();
    for timing in &pin.timings {
        if timing.related_pin == arc.related_pin && timing.timing_sense == sense && same_when(when, &timing.when)? {
            found.push(timing);
        }
    }
    let kind = format!("{} timing group", sense.liberty_name());
    exactly_one(found, &cell.name, &kind, &format!("arc {}{}", arc.label(), group_when(when)))
}

/// The group that holds the slowest of the arc's side states
fn arc_timing<'a>(cell: &'a Cell, arc: &Arc) -> Result<&'a Timing> {
    library_timing(cell, arc, None)
}

/// The group of one side state, which is the group without `when` where the pin has no side inputs
fn state_timing<'a>(cell: &'a Cell, arc: &Arc, inputs: &[String], state: usize) -> Result<&'a Timing> {
    library_timing(cell, arc, arc.state_when(inputs, state).as_deref())
}

fn arc_power<'a>(cell: &'a Cell, arc: &Arc) -> Result<&'a InternalPower> {
    let pin = library_pin(cell, &arc.output)?;
    let mut found = Vec::new();
    for power in &pin.internal_power {
        if power.related_pin == arc.related_pin && same_when(arc.when.as_deref(), &power.when)? {
            found.push(power);
        }
    }
    exactly_one(
        found,
        &cell.name,
        "internal_power group",
        &format!("arc {}{}", arc.label(), group_when(arc.when.as_deref())),
    )
}

fn exactly_one<T>(found: Vec<T>, cell: &str, kind: &str, place: &str) -> Result<T> {
    let count = found.len();
    let mut found = found.into_iter();
    match (found.next(), found.next()) {
        (Some(only), None) => Ok(only),
        (None, _) => bail!("cell {cell} has no {kind} for {place}"),
        _ => bail!("cell {cell} has {count} {kind}s for {place}, where one is wanted"),
    }
}

fn group_when(when: Option<&str>) -> String {
    match when {
        Some(when) => format!(" when {when}"),
        None => " without when".to_string(),
    }
}

fn when_label(when: &Option<String>) -> String {
    when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default()
}

fn first_entry(table: &Table, name: &str) -> Result<(f64, f64, f64)> {
    let value = table.values.first().and_then(|row| row.first()).copied();
    match (table.index_1.first(), table.index_2.first(), value) {
        (Some(&slew), Some(&load), Some(value)) => Ok((slew, load, value)),
        _ => bail!("{name} has no first entry"),
    }
}

/// Slew and load in ns and pF: the middle of the slew index, the upper one of two, and the smallest load
fn middle_slew_point(table: &Table, name: &str) -> Result<(f64, f64)> {
    match (table.index_1.get(table.index_1.len() / 2), table.index_2.first()) {
        (Some(&slew), Some(&load)) => Ok((slew, load)),
        _ => bail!("{name} has no middle slew and smallest load"),
    }
}

fn last_load_entry(table: &Table, name: &str) -> Result<(f64, f64, f64)> {
    let value = table.values.first().and_then(|row| row.last()).copied();
    match (table.index_1.first(), table.index_2.last(), value) {
        (Some(&slew), Some(&load), Some(value)) => Ok((slew, load, value)),
        _ => bail!("{name} has no entry at the first slew and the last load"),
    }
}

/// The entry at the grid point nearest to (slew, load), in ns
fn nearest(table: &Table, slew: f64, load: f64) -> Result<f64> {
    let closest = |index: &[f64], at: f64| {
        (0..index.len()).min_by(|&a, &b| (index[a] - at).abs().total_cmp(&(index[b] - at).abs()))
    };
    let (Some(i), Some(j)) = (closest(&table.index_1, slew), closest(&table.index_2, load)) else {
        bail!("a timing table has an empty index");
    };
    table.values.get(i).and_then(|row| row.get(j)).copied().context("a timing table is shorter than its index")
}

// SECOND SIMULATION

/// Full swing of the ramp whose threshold-to-threshold time is the slew, in s
fn ramp_time(header: &Header, slew_ns: f64, rising: bool) -> f64 {
    let (lower, upper) = if rising {
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    } else {
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    };
    slew_ns * 1e-9 * header.slew_derate_from_library / ((upper - lower) / 100.0)
}

fn deck_values(setup: &Setup, netlist: &Netlist, point: &str) -> BTreeMap<&'static str, String> {
    let mut instance = netlist::TOP_INSTANCE.to_ascii_uppercase();
    for port in &netlist.ports {
        instance.push(' ');
        instance.push_str(&netlist::node(port));
    }
    instance.push(' ');
    instance.push_str(&netlist.cell);

    let mut values = setup.deck_values(netlist);
    values.insert("point", point.to_string());
    values.insert("instance", instance);
    values
}

fn level_sources(netlist: &Netlist, vector: usize, supply: f64, skip: Option<&str>) -> Vec<String> {
    let inputs = netlist.inputs();
    inputs
        .iter()
        .enumerate()
        .filter(|(_, input)| Some(input.as_str()) != skip)
        .map(|(index, input)| {
            let level = if bit(vector, index, inputs.len()) { supply } else { 0.0 };
            format!("{} {} 0 {level}", netlist::source(input).to_ascii_uppercase(), netlist::node(input))
        })
        .collect()
}

/// Leakage in nW from an `op` of a fresh deck, read as the current returned through VGND and VNB.
fn ground_leakage(session: &mut Session, setup: &Setup, netlist: &Netlist, vector: usize) -> Result<f64> {
    let supply = setup.corner.supply;
    let when = vector_when(&netlist.inputs(), vector);
    let mut values = deck_values(setup, netlist, &format!("state {when}"));
    values.insert("sources", level_sources(netlist, vector, supply, None).join("\n"));
    let name = format!("check_leakage_{}_{vector}.sp", netlist.cell);
    let path = deck::write_deck("check_leakage.sp", &values, &setup.folder, &name)?;
    session.load(&path)?;
    session.analyse("op")?;
    let ground = session.scalar("vgnd#branch")?;
    let well = session.scalar("vnb#branch")?;
    Ok(supply * (ground + well) * 1e9)
}

/// ngspice's own `meas` over the last transient, each stored under `check_NAME`.
pub struct Measures<'a> {
    session: &'a mut Session,
    end: f64,
}

impl<'a> Measures<'a> {
    pub fn new(session: &'a mut Session) -> Result<Measures<'a>> {
        let time = session.vector("time")?;
        let end = time.last().copied().context("the transient has no time points")?;
        Ok(Measures { session, end })
    }

    // ngspice clips an integral's window to the run and returns 0 for a window past its end,
    // so each window is checked against the run before it is measured.
    fn inside(&self, vector: &str, from: f64, to: f64) -> Result<()> {
        if !(from >= 0.0 && from <= to && to <= self.end) {
            bail!("meas {vector} spans {from:.6e} s to {to:.6e} s, outside the run, which ends at {:.6e} s", self.end);
        }
        Ok(())
    }

    fn read(&mut self, vector: &str, expression: &str) -> Result<f64> {
        self.session
            .command(&format!("meas tran {vector} {expression}"))
            .with_context(|| format!("meas {vector} failed"))?;
        self.session.scalar(vector).with_context(|| format!("meas {vector} left no result"))
    }

    /// Of a signal such as `i(vpwr)` from `from` to `to`, in s
    pub fn integral(&mut self, name: &str, signal: &str, from: f64, to: f64) -> Result<f64> {
        let vector = format!("check_{name}");
        self.inside(&vector, from, to)?;
        self.read(&vector, &format!("integ {signal} from={from:e} to={to:e}"))
    }

    pub fn value(&mut self, name: &str, signal: &str, at: f64) -> Result<f64> {
        let vector = format!("check_{name}");
        self.inside(&vector, at, at)?;
        self.read(&vector, &format!("find {signal} at={at:e}"))
    }
}

/// One transient of an arc's side state with the related pin rising and then falling, read
/// through `meas` alone. Charges are in C, energies in J.
#[derive(Debug, Clone, Copy, PartialEq)]
struct EdgeRun {
    /// Into the related pin over the window of each input edge, the whole switching event
    window_charge: [f64; 2],
    /// Drawn from VPWR and VPB over the window of each input edge
    supply_charge: [f64; 2],
    /// Per output edge, rise then fall, less leakage and, on the rise, the load's C V^2
    energy: [f64; 2],
}

struct EdgePoint<'a> {
    arc: &'a Arc,
    state: usize,
    slew: f64,
    load: f64,
    timing: &'a Timing,
}

fn edge_run(session: &mut Session, setup: &Setup, netlist: &Netlist, point: &EdgePoint) -> Result<EdgeRun> {
    let EdgePoint { arc, state, slew, load, timing } = *point;
    let header = setup.header;
    let supply = setup.corner.supply;

    // PLAN
    let delay = nearest(&timing.cell_rise, slew, load)?.max(nearest(&timing.cell_fall, slew, load)?) * 1e-9;
    let transitions = [nearest(&timing.rise_transition, slew, load)?, nearest(&timing.fall_transition, slew, load)?];
    let transition_high = transitions[0].max(transitions[1]) * 1e-9;
    let transition_low = transitions[0].min(transitions[1]) * 1e-9;
    let ramps = [ramp_time(header, slew, true), ramp_time(header, slew, false)];
    let ramp = ramps[0].max(ramps[1]);
    let window = ramp + WINDOW_SCALE * (delay + transition_high);
    let step = ramp.min(transition_low) / STEP_DIVISOR;
    let start = ramp;
    let ends = [start + window, start + window + window];
    // Run a few steps past the last measure, because ngspice may end a step short of a stop
    // time that is also a measure point (xnor2_1 lost its last `meas` so).
    let stop = ends[1] + TAIL_STEPS * step;
    if !(step > 0.0 && stop / step <= MAX_STEPS) {
        bail!("the second simulation of {} needs a step of {step:.3e} s over {stop:.3e} s", arc.label());
    }

    // DECK
    let pin = &arc.related_pin;
    let times = [start, start + ramps[0], ends[0], ends[0] + ramps[1]];
    let mut sources = level_sources(netlist, state, supply, Some(pin));
    sources.push(format!(
        "{} {} 0 PWL(0 0 {:e} 0 {:e} {supply} {:e} {supply} {:e} 0)",
        netlist::source(pin).to_ascii_uppercase(),
        netlist::node(pin),
        times[0],
        times[1],
        times[2],
        times[3]
    ));
    let point_name = format!(
        "{} at slew {} ns, load {} pF",
        arc.state_label(&netlist.inputs(), state),
        index_text(slew),
        index_text(load)
    );
    let mut values = deck_values(setup, netlist, &point_name);
    values.insert("sources", sources.join("\n"));
    values.insert("load", format!("CLOAD {} 0 {:.9e}", netlist::node(&arc.output), load * 1e-12));
    let name = format!("check_edge_{}.sp", netlist.cell);
    let path = deck::write_deck("check_edge.sp", &values, &setup.folder, &name)?;
    session.load(&path)?;
    // Write the stop time in full, because a window that ends past the run's last point fails.
    session.analyse(&format!("tran {step:e} {stop:e} 0 {step:e}"))?;

    // MEASURES
    let input_current = format!("i({})", netlist::source(pin));
    let output = format!("v({})", netlist::node(&arc.output));
    let first_high = arc.sense == Sense::Negative;
    let mut measures = Measures::new(session)?;
    let before = measures.value("before", &output, start)?;
    check_rail(before, first_high, supply, &format!("{point_name}: output {} before the first edge", arc.output))?;

    let mut run = EdgeRun { window_charge: [0.0; 2], supply_charge: [0.0; 2], energy: [0.0; 2] };
    for edge in 0..2 {
        let from = if edge == 0 { start } else { ends[0] };
        let to = ends[edge];
        run.window_charge[edge] = -measures.integral(&format!("input_{edge}"), &input_current, from, to)?;
        let drawn = -measures.integral(&format!("power_{edge}"), "i(vpwr)", from, to)?
            - measures.integral(&format!("well_{edge}"), "i(vpb)", from, to)?;
        run.supply_charge[edge] = drawn;

        let mut static_power = [0.0; 2];
        for (end, at) in [from, to].into_iter().enumerate() {
            let current = measures.value(&format!("power_{edge}_{end}"), "i(vpwr)", at)?
                + measures.value(&format!("well_{edge}_{end}"), "i(vpb)", at)?;
            static_power[end] = -supply * current;
        }
        let leakage = 0.5 * (static_power[0] + static_power[1]) * window;

        let output_high = first_high == (edge == 1);
        let settled = measures.value(&format!("output_{edge}"), &output, to)?;
        let place = format!("{point_name}: output {} at the end of edge {edge}", arc.output);
        check_rail(settled, output_high, supply, &place)?;
        let load_energy = if output_high { load * 1e-12 * supply * supply } else { 0.0 };
        run.energy[if output_high { 0 } else { 1 }] = supply * drawn - leakage - load_energy;
    }
    Ok(run)
}

fn check_rail(value: f64, high: bool, supply: f64, place: &str) -> Result<()> {
    let rail = if high { supply } else { 0.0 };
    if (value - rail).abs() > SETTLE_FRACTION * supply {
        bail!("{place} sits at {value:.4} V, off its rail at {rail} V");
    }
    Ok(())
}

// CHECK

/// Figures of the second simulation that the report lists beside the lines
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeNote {
    pub cell: String,
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    /// Per output edge, rise then fall: charge into the input and drawn from the supply, in C,
    /// and energy in J
    pub input_charge: [f64; 2],
    pub supply_charge: [f64; 2],
    pub energy: [f64; 2],
}

#[derive(Debug, Clone, Default)]
pub struct Outcome {
    pub lines: Vec<Line>,
    pub edges: Vec<EdgeNote>,
    /// The library's comments that name the command which made it
    pub made_by: Vec<String>,
}

/// Every figure of each named cell against its second simulation. A missing cell, pin,
/// table, state or `meas` result fails with its name.
pub fn check(session: &mut Session, setup: &Setup, library: &Library, cells: &[String]) -> Result<Outcome> {
    check_library(library, setup.corner)?;
    if cells.is_empty() {
        bail!("no cell is named for the nominal check");
    }
    let made_by = library.comments.iter().filter(|comment| comment.starts_with("Generated by")).cloned().collect();
    let mut outcome = Outcome { made_by, ..Outcome::default() };
    for name in cells {
        check_cell(session, setup, library, name, &mut outcome).with_context(|| format!("cell {name}"))?;
    }
    Ok(outcome)
}

fn check_cell(
    session: &mut Session,
    setup: &Setup,
    library: &Library,
    name: &str,
    outcome: &mut Outcome,
) -> Result<()> {
    let supply = setup.corner.supply;
    let cell = library_cell(library, name)?;
    let netlist = Netlist::read(&setup.process.cell_netlists, name)?;
    let inputs = netlist.inputs();
    for input in &inputs {
        input_capacitance(cell, input)?;
    }
    let leakage = leakage_states(cell, &inputs)?;
    let truth = TruthTable::simulate(session, setup, &netlist)?;
    let arcs = find_arcs(&truth);

    // PIN CAPACITANCE
    for input in &inputs {
        let library_values = input_capacitance(cell, input)?;
        let mut measured: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
        let mut events = Vec::new();
        for arc in arcs.iter().filter(|arc| arc.related_pin == *input) {
            let table = &arc_timing(cell, arc)?.cell_rise;
            let (slew, load, _) = first_entry(table, "cell_rise")?;
            let (middle_slew, smallest_load) = middle_slew_point(table, "cell_rise")?;
            for &state in &arc.states {
                let timing = state_timing(cell, arc, &inputs, state)?;
                let point = EdgePoint { arc, state, slew, load, timing };
                let run = edge_run(session, setup, &netlist, &point)?;
                measured[0].push(run.window_charge[0] / supply * 1e12);
                measured[1].push(-run.window_charge[1] / supply * 1e12);

                let point = EdgePoint { arc, state, slew: middle_slew, load: smallest_load, timing };
                let run = edge_run(session, setup, &netlist, &point)?;
                events.push(EventCharge {
                    when: arc.state_when(&inputs, state).unwrap_or_default(),
                    slew: middle_slew,
                    load: smallest_load,
                    charge: [run.window_charge[0] / supply * 1e12, -run.window_charge[1] / supply * 1e12],
                });
            }
        }
        let mut lines = capacitance_lines(name, input, library_values, &measured)?;
        lines.extend(event_capacitance_lines(name, input, library_values, &events)?);
        for line in lines {
            outcome.lines.push(Line { place: Place { arc: input.clone(), ..line.place.clone() }, ..line });
        }
    }

    // LEAKAGE
    // In these models the gates draw no current (the input sources read 0 A in both states
    // of clkinv_8), so the ground return differs from the library's supply draw only by the
    // numerical error of the two operating points: 0.13 % at !A on clkinv_8, where the
    // leakage is 0.3 pA, and 0.002 % at A.
    for (vector, &value) in leakage.iter().enumerate() {
        let ground = ground_leakage(session, setup, &netlist, vector)?;
        outcome.lines.push(leakage_line(name, &vector_when(&inputs, vector), value, ground));
    }

    // INTERNAL ENERGY
    for arc in &arcs {
        let power = arc_power(cell, arc)?;
        let group = format!("{} from {}{}", arc.output, arc.related_pin, when_label(&arc.when));
        let first_line = outcome.lines.len();

        // Hand calculation at the largest load, where the load's C V^2 is nearly all of it
        let entry = last_load_entry(&power.rise_power, "rise_power")?;
        outcome.lines.push(load_energy_line(name, &group, entry, supply));

        // Second simulation at the smallest load
        let (slew, load, rise) = first_entry(&power.rise_power, "rise_power")?;
        let (_, _, fall) = first_entry(&power.fall_power, "fall_power")?;
        let mut runs = Vec::new();
        for &state in &arc.states {
            let timing = state_timing(cell, arc, &inputs, state)?;
            runs.push(edge_run(session, setup, &netlist, &EdgePoint { arc, state, slew, load, timing })?);
        }
        let input_edge = |output_edge: usize| usize::from((arc.sense == Sense::Positive) != (output_edge == 0));
        for (edge, (attribute, value)) in [("rise_power", rise), ("fall_power", fall)].into_iter().enumerate() {
            let runs = runs.iter().map(|run| EdgeEnergy {
                energy: run.energy[edge] * 1e12,
                pushed: run.window_charge[input_edge(edge)].abs() * supply * 1e12,
            });
            let entry = LibraryEnergy { group: &group, attribute, slew, load, value };
            outcome.lines.extend(edge_energy_lines(name, &entry, &runs.collect::<Vec<_>>())?);
        }
        for (run, &state) in runs.iter().zip(&arc.states) {
            outcome.edges.push(EdgeNote {
                cell: name.to_string(),
                arc: arc.state_label(&inputs, state),
                slew,
                load,
                input_charge: [0, 1].map(|edge| run.window_charge[input_edge(edge)]),
                supply_charge: [0, 1].map(|edge| run.supply_charge[input_edge(edge)]),
                energy: run.energy,
            });
        }

        outcome.lines.push(cycle_line(name, &group, power)?);
        for line in &mut outcome.lines[first_line..] {
            line.place.arc = arc.name();
            line.place.state = arc.when.clone().unwrap_or_default();
        }
    }
    Ok(())
}

// LINES OF EACH BOUND

fn new_line(
    cell: &str,
    figure: String,
    against: &str,
    unit: &'static str,
    value: f64,
    reference: f64,
    rule: Rule,
) -> Line {
    Line {
        cell: cell.to_string(),
        place: Place::default(),
        figure,
        against: against.to_string(),
        unit,
        value,
        reference,
        rule,
    }
}

/// Rise and fall against the greatest charge of the input's side states at the library's point, in pF
fn capacitance_lines(cell: &str, input: &str, library: [f64; 2], measured: &[Vec<f64>; 2]) -> Result<Vec<Line>> {
    if measured.iter().any(Vec::is_empty) {
        bail!("input {input} controls no output, so its capacitance has no second simulation");
    }
    let picked = [measured[0][greatest(&measured[0])?], measured[1][greatest(&measured[1])?]];
    let mut lines = Vec::new();
    for (edge, attribute) in ["rise_capacitance", "fall_capacitance"].into_iter().enumerate() {
        let rule = Rule::Within(CAPACITANCE_BOUND);
        let figure = format!("{input} {attribute}");
        lines.push(new_line(cell, figure, "meas over the whole event", "pF", library[edge], picked[edge], rule));
    }
    Ok(lines)
}

/// The charge per volt that an input took over the whole switching event of each of its edges
/// in one side state, in pF
#[derive(Debug, Clone, PartialEq)]
struct EventCharge {
    /// The side state's `when`, empty where the pin has no side input
    when: String,
    slew: f64,
    load: f64,
    charge: [f64; 2],
}

/// Rise and fall against the whole event's charge in each side state, in pF
fn event_capacitance_lines(cell: &str, input: &str, library: [f64; 2], events: &[EventCharge]) -> Result<Vec<Line>> {
    if events.is_empty() {
        bail!("input {input} controls no output, so its charge over a switching event is not measured");
    }
    let mut lines = Vec::new();
    for event in events {
        let when = if event.when.is_empty() { String::new() } else { format!(" when {}", event.when) };
        let point = format!("{} ns, {} pF", index_text(event.slew), index_text(event.load));
        for (edge, attribute) in ["rise_capacitance", "fall_capacitance"].into_iter().enumerate() {
            let figure = format!("{input} {attribute}{when} at {point}");
            let rule = Rule::Within(EVENT_CAPACITANCE_BOUND);
            let line =
                new_line(cell, figure, "meas over the whole event", "pF", library[edge], event.charge[edge], rule);
            let place = Place { state: event.when.clone(), point: Some((event.slew, event.load)), ..Place::default() };
            lines.push(Line { place, ..line });
        }
    }
    Ok(lines)
}

/// In nW
fn leakage_line(cell: &str, when: &str, value: f64, ground: f64) -> Line {
    let figure = format!("leakage_power {when}");
    let line = new_line(cell, figure, "ground return", "nW", value, ground, Rule::Within(LEAKAGE_BOUND));
    Line { place: Place { state: when.to_string(), ..Place::default() }, ..line }
}

/// The rise_power entry (slew, load, energy) at the largest load, in ns, pF and pJ
fn load_energy_line(cell: &str, group: &str, (slew, load, rise): (f64, f64, f64), supply: f64) -> Line {
    let load_energy = load * supply * supply;
    let figure = format!("{group} rise_power plus C V^2 at {} ns, {} pF", index_text(slew), index_text(load));
    let rule = Rule::Within(LOAD_ENERGY_BOUND);
    let line = new_line(cell, figure, "C V^2", "pJ", rise + load_energy, load_energy, rule);
    Line { place: Place { point: Some((slew, load)), ..Place::default() }, ..line }
}

/// A rise_power or fall_power entry at the smallest slew and load, in ns, pF and pJ
struct LibraryEnergy<'a> {
    group: &'a str,
    attribute: &'a str,
    slew: f64,
    load: f64,
    value: f64,
}

/// One side state's second simulation of an output edge, in pJ: the energy, and the charge
/// that the input pushed in over the edge's window times the supply
#[derive(Debug, Clone, Copy)]
struct EdgeEnergy {
    energy: f64,
    pushed: f64,
}

/// The entry against the side state with the greatest energy, and a negative entry, negated,
/// against what that state's input pushed in
fn edge_energy_lines(cell: &str, entry: &LibraryEnergy, runs: &[EdgeEnergy]) -> Result<Vec<Line>> {
    let LibraryEnergy { group, attribute, slew, load, value } = *entry;
    let energies: Vec<f64> = runs.iter().map(|run| run.energy).collect();
    let picked = greatest(&energies)?;
    let point = format!("{} ns, {} pF", index_text(slew), index_text(load));
    let rule = Rule::Within(ENERGY_BOUND);
    let figure = format!("{group} {attribute} at {point}");
    let mut lines = vec![new_line(cell, figure, "meas over the edge", "pJ", value, energies[picked], rule)];
    if value < 0.0 {
        let figure = format!("{group} {attribute} negated at {point}");
        lines.push(new_line(cell, figure, "input charge times supply", "pJ", -value, runs[picked].pushed, Rule::Below));
    }
    for line in &mut lines {
        line.place.point = Some((slew, load));
    }
    Ok(lines)
}

/// Rise plus fall above zero, at the point of the table where the energy returned on one
/// edge comes closest to the energy drawn on the other
fn cycle_line(cell: &str, group: &str, power: &InternalPower) -> Result<Line> {
    let (rise, fall) = (&power.rise_power, &power.fall_power);
    if rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
        bail!("rise_power and fall_power of {group} have different indices");
    }
    let mut lines = Vec::new();
    for (i, slew) in rise.index_1.iter().enumerate() {
        for (j, load) in rise.index_2.iter().enumerate() {
            let pair = [rise.values.get(i).and_then(|row| row.get(j)), fall.values.get(i).and_then(|row| row.get(j))];
            let [Some(&rise_energy), Some(&fall_energy)] = pair else {
                bail!("rise_power or fall_power of {group} is shorter than its index");
            };
            let (less, greater) = if fall_energy <= rise_energy {
                (("fall_power", fall_energy), ("rise_power", rise_energy))
            } else {
                (("rise_power", rise_energy), ("fall_power", fall_energy))
            };
            lines.push(Line {
                cell: cell.to_string(),
                place: Place { point: Some((*slew, *load)), ..Place::default() },
                figure: format!(
                    "{group} {} negated, nearest point {} ns, {} pF",
                    less.0,
                    index_text(*slew),
                    index_text(*load)
                ),
                against: format!("{} there", greater.0),
                unit: "pJ",
                value: -less.1,
                reference: greater.1,
                rule: Rule::Below,
            });
        }
    }
    worst(&lines).cloned().with_context(|| format!("rise_power of {group} has no entries"))
}

// COMMAND

/// The check's setup carries no spreads, because it runs nominal only.
pub fn run(
    process: &Process,
    corner_name: &str,
    cells: &[String],
    library_path: &Path,
    folder: PathBuf,
) -> Result<Outcome> {
    let corner = process.corner(corner_name)?.clone();
    let library = read_library(library_path)?;
    let subset = write_subset(process, &corner.process)?;
    let spreads = LocalSpreads { corner: corner.name.clone(), section: corner.mismatch.clone(), sizes: Vec::new() };
    let setup = Setup::new(process, &corner, &subset, &library.header, &spreads, folder);
    let mut session = session()?;
    check(&mut session, &setup, &library, cells).with_context(|| format!("library {}", library_path.display()))
}

/// Named for the corner and the cells in the order given, so that a run over other cells, as
/// CI's listed miss, writes its own report
pub fn report_name(corner: &str, cells: &[String]) -> Result<String> {
    if cells.is_empty() {
        bail!("no cell is named for the nominal check");
    }
    let mut names = Vec::new();
    for cell in cells {
        let short = cell.rsplit("__").next().unwrap_or(cell);
        if short.is_empty() || !short.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("cell name `{cell}` can't name a report");
        }
        names.push(short);
    }
    Ok(format!("nominal_{corner}__{}.md", names.join("__")))
}

// REPORT

const ENERGY_SIGNS: &str = "\
Internal energy is the energy drawn from VPWR and VPB over an output edge's window, less \
leakage and, on an output rise, less the load's C V^2. While an input is low, the PMOS \
channels that it drives are inverted and tied to VPWR, so a large part of the input's \
capacitance lies between the input and VPWR. As the input rises, the charge that it drives into those \
gates pushes the channel charge out through VPWR, back into the supply, and the input's \
driver pays for it. Where little current runs straight through the cell, as at the smallest \
slew, the returned charge outweighs the short-circuit charge, and the output edge that \
follows the input's rise has a negative energy. The supply draws the charge again when the \
input falls, so rise plus fall stays above zero. We check both: a negative energy, negated, \
must stay below the charge that the input pushed in times the supply, and below the other \
edge's energy at every point of the table. The table below gives the charges of the second \
simulation, per output edge, with the charge into the input over the edge's window and the \
charge drawn from VPWR and VPB.";

/// The lines as a table, then the worst
pub fn lines_table(lines: &[Line]) -> String {
    let mut text = String::from("| cell | figure | value | against | reference | unit | ratio | bound | result |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|\n");
    for line in lines {
        text.push_str(&format!(
            "| {} | {} | {:.6e} | {} | {:.6e} | {} | {:.5} | {} | {} |\n",
            line.cell,
            line.figure,
            line.value,
            line.against,
            line.reference,
            line.unit,
            line.ratio(),
            line.rule.text(),
            line.verdict()
        ));
    }
    if let Some(line) = worst(lines) {
        text.push_str(&format!(
            "\nThe worst line takes {:.0} % of its bound: {}.\n",
            line.used() * 100.0,
            line.describe()
        ));
    }
    text
}

pub fn report(outcome: &Outcome, library: &Path, command: &str) -> String {
    let mut text = String::from("# Nominal check\n\n");
    text.push_str(&format!(
        "We compare pin capacitance, leakage and internal energy of {} with second simulations that \
         share no measuring code with the characterisation. Each reference is ngspice's own `op` or \
         `meas` result on a fresh deck with split supplies, or a hand calculation.\n\n",
        library.display()
    ));
    text.push_str(&format!("Made by `{command}`."));
    for comment in &outcome.made_by {
        text.push_str(&format!(" The library says: {comment}"));
    }
    text.push_str("\n\n");

    text.push_str(&lines_table(&outcome.lines));

    text.push_str("\n## Bounds\n\n");
    text.push_str(&format!(
        "- rise_capacitance and fall_capacitance within {} % of the charge per volt that the pin takes over the \
         whole switching event, from the start of the input's ramp until the output has settled, the greatest \
         over its sensitising side states at the first point of the arc's table, where the library takes it.\n",
        CAPACITANCE_BOUND * 100.0
    ));
    text.push_str(&format!(
        "- rise_capacitance and fall_capacitance within {} % of the same charge in each sensitising side state \
         at the middle slew of the arc's index and the smallest load. Over the whole event a pin's rise and fall \
         charge are the difference of the same two DC states, so they come out nearly equal and the check can't \
         show a swap of the two.\n",
        EVENT_CAPACITANCE_BOUND * 100.0
    ));
    text.push_str(&format!(
        "- Leakage of every state within {} % of the current returned through VGND and VNB.\n",
        LEAKAGE_BOUND * 100.0
    ));
    text.push_str(&format!(
        "- rise_power and fall_power at the smallest slew and load within {} % of `meas` over the same edge \
         windows, which also needs equal signs.\n",
        ENERGY_BOUND * 100.0
    ));
    text.push_str(&format!(
        "- rise_power plus C V^2 at the smallest slew and the largest load within {} % of C V^2.\n",
        LOAD_ENERGY_BOUND * 100.0
    ));
    text.push_str(
        "- A negative energy, negated, below the input charge times the supply and below the other edge's energy.\n",
    );

    text.push_str("\n## Energy signs\n\n");
    text.push_str(ENERGY_SIGNS);
    text.push_str("\n\n| cell | arc | slew (ns) | load (pF) | output edge | input charge (fC) | supply charge (fC) | energy (pJ) |\n");
    text.push_str("|---|---|---|---|---|---|---|---|\n");
    for note in &outcome.edges {
        for (edge, name) in ["rise", "fall"].into_iter().enumerate() {
            text.push_str(&format!(
                "| {} | {} | {} | {} | {name} | {:.4} | {:.4} | {:.6} |\n",
                note.cell,
                note.arc,
                index_text(note.slew),
                index_text(note.load),
                note.input_charge[edge] * 1e15,
                note.supply_charge[edge] * 1e15,
                note.energy[edge] * 1e12
            ));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::arcs::Sense;
    use crate::liberty::sample::{sample_header, sample_library};
    use crate::liberty::TimingSense;

    fn line(value: f64, reference: f64, rule: Rule) -> Line {
        Line {
            cell: "sample_clkinv".to_string(),
            place: Place::default(),
            figure: format!("figure {value}"),
            against: "reference".to_string(),
            unit: "pF",
            value,
            reference,
            rule,
        }
    }

    // RULES

    #[test]
    fn within_just_inside_and_just_past_its_bound() {
        let rule = Rule::Within(0.02);
        for value in [1.02 - 1e-9, 0.98 + 1e-9, 1.0] {
            assert!(line(value, 1.0, rule).passed(), "{value}");
        }
        for value in [1.02 + 1e-9, 0.98 - 1e-9, 2.0, 0.5] {
            assert!(!line(value, 1.0, rule).passed(), "{value}");
        }
        assert!(line(-1.0 - 1e-3, -1.0, rule).passed());
        let swapped = line(1.0, -1.0, rule);
        assert!(!swapped.passed());
        assert!(swapped.describe().contains("signs differ"), "{}", swapped.describe());
        for (value, reference) in [(1.0, 0.0), (0.0, 0.0), (f64::NAN, 1.0), (1.0, f64::NAN), (f64::INFINITY, 1.0)] {
            let line = line(value, reference, rule);
            assert!(!line.passed() && line.used() == f64::INFINITY, "{value} {reference}");
        }
    }

    #[test]
    fn below_just_inside_and_just_past_one() {
        assert!(line(1.0 - 1e-9, 1.0, Rule::Below).passed());
        assert!(!line(1.0, 1.0, Rule::Below).passed());
        assert!(!line(1.0 + 1e-9, 1.0, Rule::Below).passed());
        assert!(line(-0.5, 1.0, Rule::Below).passed());
        for reference in [0.0, -1.0, f64::NAN] {
            let line = line(0.5, reference, Rule::Below);
            assert!(!line.passed() && line.used() == f64::INFINITY, "{reference}");
        }
    }

    #[test]
    fn apart_just_inside_and_just_past_its_bound() {
        let rule = Rule::Apart(0.04);
        for value in [1.04 + 1e-9, 0.96 - 1e-9, 2.0] {
            assert!(line(value, 1.0, rule).passed(), "{value}");
        }
        for value in [1.04 - 1e-9, 0.96 + 1e-9, 1.0, f64::NAN] {
            assert!(!line(value, 1.0, rule).passed(), "{value}");
        }
    }

    #[test]
    fn worst_line_in_either_order() {
        let near = line(1.019, 1.0, Rule::Within(0.02));
        let far = line(1.001, 1.0, Rule::Within(0.02));
        let past = line(0.9, 1.0, Rule::Below);
        for lines in [vec![near.clone(), far.clone()], vec![far.clone(), near.clone()]] {
            assert_eq!(worst(&lines), Some(&near));
        }
        for lines in [vec![near.clone(), past.clone()], vec![past.clone(), near.clone()]] {
            assert_eq!(worst(&lines), Some(&near));
        }
        let broken = line(f64::NAN, 1.0, Rule::Within(0.02));
        for lines in [vec![near.clone(), broken.clone()], vec![broken.clone(), near.clone()]] {
            assert_eq!(worst(&lines).map(|line| line.figure.as_str()), Some("figure NaN"));
        }
        let twin = Line { figure: "twin".to_string(), ..near.clone() };
        assert_eq!(worst(&[near.clone(), twin]), Some(&near));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn gate_fails_on_one_miss_and_on_no_lines() {
        let good = line(1.001, 1.0, Rule::Within(0.02));
        let bad = line(1.03, 1.0, Rule::Within(0.02));
        assert!(gate(std::slice::from_ref(&good)).is_ok());
        for lines in [[good.clone(), bad.clone()], [bad.clone(), good.clone()]] {
            let error = gate(&lines).unwrap_err().to_string();
            assert!(error.contains("1 of 2") && error.contains("figure 1.03"), "{error}");
        }
        assert!(gate(&[]).is_err());
    }

    // BOUNDS OF EACH FIGURE

    fn passed(lines: &[Line]) -> Vec<bool> {
        lines.iter().map(Line::passed).collect()
    }

    #[test]
    fn capacitance_just_inside_and_just_past_two_percent() {
        let measured = [vec![1.0], vec![1.0]];
        for (rise, fall) in [(1.02 - 1e-9, 0.98 + 1e-9), (0.98 + 1e-9, 1.02 - 1e-9)] {
            let lines = capacitance_lines("cell", "A", [rise, fall], &measured).unwrap();
            assert_eq!(passed(&lines[..2]), [true, true], "{rise} {fall}");
        }
        for (rise, fall) in [(1.02 + 1e-9, 0.98 - 1e-9), (0.98 - 1e-9, 1.02 + 1e-9)] {
            let lines = capacitance_lines("cell", "A", [rise, fall], &measured).unwrap();
            assert_eq!(passed(&lines[..2]), [false, false], "{rise} {fall}");
        }
    }

    #[test]
    fn capacitance_takes_the_greatest_state_in_either_order() {
        for measured in [[vec![1.0, 0.9], vec![0.8, 1.0]], [vec![0.9, 1.0], vec![1.0, 0.8]]] {
            let lines = capacitance_lines("cell", "A", [1.0, 1.0], &measured).unwrap();
            assert_eq!((lines[0].reference, lines[1].reference), (1.0, 1.0));
            assert_eq!(passed(&lines[..2]), [true, true]);
        }
        let error = capacitance_lines("cell", "A", [1.0, 1.0], &[vec![], vec![]]).unwrap_err().to_string();
        assert!(error.contains("input A controls no output"), "{error}");
        assert!(capacitance_lines("cell", "A", [1.0, 1.0], &[vec![f64::NAN], vec![1.0]]).is_err());
    }

    fn event(when: &str, rise: f64, fall: f64) -> EventCharge {
        EventCharge { when: when.to_string(), slew: 0.1224744871, load: 0.0005, charge: [rise, fall] }
    }

    #[test]
    fn event_capacitance_just_inside_and_just_past_five_percent() {
        let inside = [event("B", 1.0 / (1.05 - 1e-9), 1.0 / (0.95 + 1e-9)), event("!B", 1.0 / (0.95 + 1e-9), 1.0)];
        let lines = event_capacitance_lines("cell", "A", [1.0, 1.0], &inside).unwrap();
        assert_eq!(passed(&lines), [true, true, true, true]);
        let past = [event("B", 1.0 / (1.05 + 1e-9), 1.0), event("!B", 1.0, 1.0 / (0.95 - 1e-9))];
        let lines = event_capacitance_lines("cell", "A", [1.0, 1.0], &past).unwrap();
        assert_eq!(passed(&lines), [false, true, true, false]);
        assert_eq!(lines[0].figure, "A rise_capacitance when B at 0.1224744871 ns, 0.0005000000000 pF");
        assert_eq!(lines[3].figure, "A fall_capacitance when !B at 0.1224744871 ns, 0.0005000000000 pF");
        assert_eq!((lines[3].place.state.as_str(), lines[3].place.point), ("!B", Some((0.1224744871, 0.0005))));
    }

    #[test]
    fn event_capacitance_holds_every_state_in_either_order() {
        let (small, large) = (event("B", 0.9, 1.0), event("!B", 1.0, 0.9));
        for events in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let lines = event_capacitance_lines("cell", "A", [1.0, 1.0], &events).unwrap();
            let mut failed: Vec<&str> =
                lines.iter().filter(|line| !line.passed()).map(|line| line.figure.as_str()).collect();
            failed.sort();
            assert_eq!(
                failed,
                [
                    "A fall_capacitance when !B at 0.1224744871 ns, 0.0005000000000 pF",
                    "A rise_capacitance when B at 0.1224744871 ns, 0.0005000000000 pF"
                ]
            );
        }
        let lines = event_capacitance_lines("cell", "A", [1.0, 1.0], &[event("", 1.0, 1.0)]).unwrap();
        assert_eq!(lines[0].figure, "A rise_capacitance at 0.1224744871 ns, 0.0005000000000 pF");
        assert!(!event_capacitance_lines("cell", "A", [1.0, 1.0], &[event("", f64::NAN, 1.0)]).unwrap()[0].passed());
        let error = event_capacitance_lines("cell", "A", [1.0, 1.0], &[]).unwrap_err().to_string();
        assert!(error.contains("input A controls no output"), "{error}");
    }

    #[test]
    fn leakage_just_inside_and_just_past_one_percent() {
        for value in [1.01 - 1e-9, 0.99 + 1e-9] {
            assert!(leakage_line("cell", "!A", value, 1.0).passed(), "{value}");
        }
        for value in [1.01 + 1e-9, 0.99 - 1e-9] {
            assert!(!leakage_line("cell", "!A", value, 1.0).passed(), "{value}");
        }
        assert_eq!(leakage_line("cell", "!A&B", 1.0, 1.0).figure, "leakage_power !A&B");
    }

    #[test]
    fn load_energy_just_inside_and_just_past_three_percent() {
        let supply = 1.8;
        let load_energy = 0.5 * supply * supply;
        for (share, passes) in [(0.03 - 1e-9, true), (-0.03 + 1e-9, true), (0.03 + 1e-9, false), (-0.03 - 1e-9, false)]
        {
            let line = load_energy_line("cell", "Y from A", (0.01, 0.5, share * load_energy), supply);
            assert_eq!(line.passed(), passes, "{}", line.describe());
            assert!((line.reference - load_energy).abs() < 1e-15, "{}", line.describe());
        }
        let line = load_energy_line("cell", "Y from A", (0.01, 0.5, 0.0), supply);
        assert_eq!(line.figure, "Y from A rise_power plus C V^2 at 0.01000000000 ns, 0.5000000000 pF");
    }

    fn library_energy(value: f64) -> LibraryEnergy<'static> {
        LibraryEnergy { group: "Y from A", attribute: "fall_power", slew: 0.01, load: 0.0005, value }
    }

    fn edge(energy: f64, pushed: f64) -> EdgeEnergy {
        EdgeEnergy { energy, pushed }
    }

    #[test]
    fn edge_energy_just_inside_and_just_past_two_percent() {
        for (value, reference, passes) in [
            (1.02 - 1e-9, 1.0, true),
            (0.98 + 1e-9, 1.0, true),
            (1.02 + 1e-9, 1.0, false),
            (0.98 - 1e-9, 1.0, false),
            (-1.02 + 1e-9, -1.0, true),
            (-1.02 - 1e-9, -1.0, false),
        ] {
            let lines = edge_energy_lines("cell", &library_energy(value), &[edge(reference, 2.0)]).unwrap();
            assert_eq!(lines[0].passed(), passes, "{}", lines[0].describe());
        }
        let lines = edge_energy_lines("cell", &library_energy(1.0), &[edge(-1.0, 2.0)]).unwrap();
        assert!(!lines[0].passed() && lines[0].describe().contains("signs differ"), "{}", lines[0].describe());
        assert_eq!(lines[0].figure, "Y from A fall_power at 0.01000000000 ns, 0.0005000000000 pF");
        assert_eq!(lines.len(), 1);
    }

    #[test]
    fn negative_edge_energy_just_below_and_at_the_pushed_charge() {
        let lines = edge_energy_lines("cell", &library_energy(-1.0), &[edge(-1.0, 1.0 + 1e-9)]).unwrap();
        assert_eq!(passed(&lines), [true, true]);
        assert_eq!(lines[1].figure, "Y from A fall_power negated at 0.01000000000 ns, 0.0005000000000 pF");
        let lines = edge_energy_lines("cell", &library_energy(-1.0), &[edge(-1.0, 1.0)]).unwrap();
        assert_eq!(passed(&lines), [true, false]);
    }

    #[test]
    fn edge_energy_takes_the_greatest_state_in_either_order() {
        for runs in [[edge(-1.0, 1.5), edge(-1.2, 0.5)], [edge(-1.2, 0.5), edge(-1.0, 1.5)]] {
            let lines = edge_energy_lines("cell", &library_energy(-1.0), &runs).unwrap();
            assert_eq!((lines[0].reference, lines[1].reference), (-1.0, 1.5));
            assert_eq!(passed(&lines), [true, true]);
        }
        assert!(edge_energy_lines("cell", &library_energy(1.0), &[]).is_err());
        assert!(edge_energy_lines("cell", &library_energy(1.0), &[edge(f64::NAN, 1.0)]).is_err());
    }

    #[test]
    fn report_is_named_for_its_corner_and_cells() {
        let cells = names(&["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nand2_1"]);
        assert_eq!(report_name("tt_025C_1v80", &cells).unwrap(), "nominal_tt_025C_1v80__clkinv_8__nand2_1.md");
        let listed = names(&["sky130_fd_sc_hd__xnor2_1"]);
        assert_eq!(report_name("tt_025C_1v80", &listed).unwrap(), "nominal_tt_025C_1v80__xnor2_1.md");
        assert!(report_name("tt_025C_1v80", &[]).is_err());
        for garbled in ["sky130_fd_sc_hd__", "../clkinv_8", "clkinv 8"] {
            assert!(report_name("tt_025C_1v80", &names(&[garbled])).is_err(), "`{garbled}` named a report");
        }
    }

    #[test]
    fn greatest_in_either_order() {
        assert_eq!(greatest(&[1.0, 3.0]).unwrap(), 1);
        assert_eq!(greatest(&[3.0, 1.0]).unwrap(), 0);
        assert_eq!(greatest(&[-2.0, -1.0]).unwrap(), 1);
        assert_eq!(greatest(&[-1.0, -2.0]).unwrap(), 0);
        assert_eq!(greatest(&[2.0, 2.0]).unwrap(), 0);
        assert!(greatest(&[1.0, f64::NAN]).is_err());
        assert!(greatest(&[]).is_err());
    }

    // LIBRARY

    fn corner() -> Corner {
        Corner {
            name: "tt_025C_1v80".to_string(),
            process: "tt".to_string(),
            mismatch: "tt_mm".to_string(),
            temperature: 25.0,
            supply: 1.8,
        }
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn library_in_other_units_or_conditions_fails() {
        let library = sample_library();
        check_library(&library, &corner()).unwrap();
        let mut other = library.clone();
        other.header.time_unit = "1ps".to_string();
        assert!(format!("{:#}", check_library(&other, &corner()).unwrap_err()).contains("time_unit"));
        let mut other = library.clone();
        other.header.capacitive_load_unit = (1.0, "ff".to_string());
        assert!(format!("{:#}", check_library(&other, &corner()).unwrap_err()).contains("capacitive_load_unit"));
        let mut other = library.clone();
        other.conditions.voltage = 1.6;
        assert!(check_library(&other, &corner()).unwrap_err().to_string().contains("1.6 V"));
    }

    #[test]
    fn missing_cell_pin_or_capacitance_fails() {
        let library = sample_library();
        let error = library_cell(&library, "sample_nand2").unwrap_err().to_string();
        assert!(error.contains("no cell sample_nand2"), "{error}");
        let inverter = library_cell(&library, "sample_clkinv").unwrap();
        assert_eq!(input_capacitance(inverter, "A").unwrap(), [0.012, 0.011]);
        assert!(input_capacitance(inverter, "B").unwrap_err().to_string().contains("no pin B"));
        assert!(input_capacitance(inverter, "Y").unwrap_err().to_string().contains("not an input"));

        for (attribute, clear) in [
            ("rise_capacitance", (|pin: &mut Pin| pin.rise_capacitance = None) as fn(&mut Pin)),
            ("fall_capacitance", |pin: &mut Pin| pin.fall_capacitance = None),
        ] {
            let mut cell = inverter.clone();
            clear(&mut cell.pins[0]);
            let error = input_capacitance(&cell, "A").unwrap_err().to_string();
            assert!(error.contains(&format!("pin A of sample_clkinv has no {attribute}")), "{error}");
        }
    }

    #[test]
    fn every_leakage_state_is_read_by_its_vector() {
        let library = sample_library();
        let gate = library_cell(&library, "sample_xnor2").unwrap();
        assert_eq!(leakage_states(gate, &names(&["A", "B"])).unwrap(), [0.001, 0.002, 0.003, 0.004]);
        assert_eq!(leakage_states(gate, &names(&["B", "A"])).unwrap(), [0.001, 0.003, 0.002, 0.004]);
        let inverter = library_cell(&library, "sample_clkinv").unwrap();
        assert_eq!(leakage_states(inverter, &names(&["A"])).unwrap(), [0.01, 0.02]);
    }

    #[test]
    fn missing_stray_or_garbled_leakage_state_fails() {
        let library = sample_library();
        let gate = library_cell(&library, "sample_xnor2").unwrap();
        let inputs = names(&["A", "B"]);

        let mut missing = gate.clone();
        missing.leakage.remove(2);
        let error = leakage_states(&missing, &inputs).unwrap_err().to_string();
        assert!(error.contains("no leakage_power for when A&!B"), "{error}");

        let mut stray = gate.clone();
        stray.leakage.push(crate::liberty::Leakage { when: "A".to_string(), value: 0.005 });
        let error = format!("{:#}", leakage_states(&stray, &inputs).unwrap_err());
        assert!(error.contains("when A is not one input vector") && error.contains("input B"), "{error}");

        let mut twice = gate.clone();
        twice.leakage.push(crate::liberty::Leakage { when: "B&A".to_string(), value: 0.005 });
        let error = leakage_states(&twice, &inputs).unwrap_err().to_string();
        assert!(error.contains("2 leakage_power groups for when A&B"), "{error}");

        for garbled in ["!A&", "A&!A", "A|B", "A&C", ""] {
            let mut cell = gate.clone();
            cell.leakage[0].when = garbled.to_string();
            assert!(leakage_states(&cell, &inputs).is_err(), "`{garbled}` was read");
        }
    }

    #[test]
    fn when_reads_as_its_vector() {
        let inputs = names(&["A", "B", "C"]);
        for vector in 0..8 {
            assert_eq!(when_vector(&vector_when(&inputs, vector), &inputs).unwrap(), vector);
        }
        assert_eq!(when_vector("(C & !A & B)", &inputs).unwrap(), 0b011);
        assert_eq!(when_vector("A'*B*C'", &inputs).unwrap(), 0b010);
    }

    fn xnor_arc(sense: Sense, when: &str, state: usize) -> Arc {
        Arc {
            output: "Y".to_string(),
            related_pin: "A".to_string(),
            sense,
            when: Some(when.to_string()),
            states: vec![state],
        }
    }

    #[test]
    fn timing_group_is_found_by_sense_and_when() {
        let library = sample_library();
        let gate = library_cell(&library, "sample_xnor2").unwrap();
        let inputs = names(&["A", "B"]);
        let scaled = |scale: f64| scale * (0.01 + 0.01 + 0.004 + 0.00002);
        for (arc, when, scale) in
            [(xnor_arc(Sense::Negative, "!B", 0b00), "!B", 1.4), (xnor_arc(Sense::Positive, "B", 0b01), "B", 1.2)]
        {
            let slowest = arc_timing(gate, &arc).unwrap();
            assert_eq!((slowest.when.as_deref(), slowest.timing_sense), (None, arc.sense.timing_sense()));
            let state = state_timing(gate, &arc, &inputs, arc.states[0]).unwrap();
            assert_eq!((state.when.as_deref(), state.timing_sense), (Some(when), arc.sense.timing_sense()));
            assert_eq!(state.cell_rise.values[0][0], scaled(scale));
        }

        let inverter = library_cell(&library, "sample_clkinv").unwrap();
        let arc = Arc {
            output: "Y".to_string(),
            related_pin: "A".to_string(),
            sense: Sense::Negative,
            when: None,
            states: vec![0],
        };
        let state = state_timing(inverter, &arc, &names(&["A"]), 0).unwrap();
        assert!(std::ptr::eq(state, arc_timing(inverter, &arc).unwrap()));
        assert!(arc_power(inverter, &arc).is_ok());
    }

    #[test]
    fn missing_or_doubled_group_fails_with_its_names() {
        let library = sample_library();
        let gate = library_cell(&library, "sample_xnor2").unwrap();
        let inputs = names(&["A", "B"]);
        let arc = xnor_arc(Sense::Negative, "!B", 0b00);
        let negative_from_a = |timing: &Timing, when: Option<&str>| {
            timing.related_pin == "A"
                && timing.timing_sense == TimingSense::NegativeUnate
                && timing.when.as_deref() == when
        };
        let edited = |edit: &dyn Fn(&mut Vec<Timing>)| {
            let mut cell = gate.clone();
            edit(&mut cell.pins[2].timings);
            cell
        };

        let cell = edited(&|timings| timings.retain(|timing| !negative_from_a(timing, None)));
        let error = arc_timing(&cell, &arc).unwrap_err().to_string();
        assert!(error.contains("sample_xnor2 has no negative_unate timing group for arc A->Y without when"), "{error}");
        assert!(state_timing(&cell, &arc, &inputs, 0).is_ok());

        let cell = edited(&|timings| timings.retain(|timing| !negative_from_a(timing, Some("!B"))));
        let error = state_timing(&cell, &arc, &inputs, 0).unwrap_err().to_string();
        assert!(error.contains("sample_xnor2 has no negative_unate timing group for arc A->Y when !B"), "{error}");
        assert!(arc_timing(&cell, &arc).is_ok());

        let cell = edited(&|timings| {
            let mut twin = timings.iter().find(|timing| negative_from_a(timing, None)).unwrap().clone();
            twin.cell_rise.values[0][0] *= 2.0;
            timings.push(twin);
        });
        let error = arc_timing(&cell, &arc).unwrap_err().to_string();
        assert!(
            error.contains("sample_xnor2 has 2 negative_unate timing groups for arc A->Y without when, where one"),
            "{error}"
        );

        let cell = edited(&|timings| {
            let mut twin = timings.iter().find(|timing| negative_from_a(timing, Some("!B"))).unwrap().clone();
            twin.when = Some("(!B)".to_string());
            timings.push(twin);
        });
        let error = state_timing(&cell, &arc, &inputs, 0).unwrap_err().to_string();
        assert!(error.contains("has 2 negative_unate timing groups for arc A->Y when !B"), "{error}");

        let error = arc_power(gate, &arc).unwrap_err().to_string();
        assert!(error.contains("sample_xnor2 has no internal_power group for arc A->Y when !B"), "{error}");
        let mut cell = gate.clone();
        let power = cell.pins[2].internal_power[0].clone();
        cell.pins[2].internal_power.extend([power.clone(), power].map(|mut power| {
            power.when = Some("!B".to_string());
            power
        }));
        let error = arc_power(&cell, &arc).unwrap_err().to_string();
        assert!(error.contains("has 2 internal_power groups for arc A->Y when !B, where one is wanted"), "{error}");
    }

    // FIGURES

    #[test]
    fn ramp_spans_the_slew_over_the_threshold_band() {
        let mut header = sample_header();
        assert!((ramp_time(&header, 0.6, true) - 1e-9).abs() < 1e-21);
        header.slew_lower_threshold_pct_fall = 10.0;
        header.slew_upper_threshold_pct_fall = 90.0;
        header.slew_derate_from_library = 0.5;
        assert!((ramp_time(&header, 0.8, false) - 0.5e-9).abs() < 1e-21);
        assert!((ramp_time(&header, 0.6, true) - 0.5e-9).abs() < 1e-21);
    }

    fn power(rise: [[f64; 2]; 2], fall: [[f64; 2]; 2]) -> InternalPower {
        let table = |values: [[f64; 2]; 2]| Table {
            index_1: vec![0.01, 0.1],
            index_2: vec![0.001, 0.01],
            values: values.iter().map(|row| row.to_vec()).collect(),
        };
        InternalPower { related_pin: "A".to_string(), when: None, rise_power: table(rise), fall_power: table(fall) }
    }

    #[test]
    fn cycle_takes_the_nearest_point_in_either_order() {
        let line =
            cycle_line("cell", "Y from A", &power([[0.05, 0.05], [0.05, 0.05]], [[-0.01, -0.04], [-0.02, 0.01]]))
                .unwrap();
        assert!((line.ratio() - 0.8).abs() < 1e-12 && line.passed(), "{}", line.describe());
        assert!(
            line.figure.contains("fall_power negated, nearest point 0.01000000000 ns, 0.01000000000 pF"),
            "{}",
            line.figure
        );

        let line =
            cycle_line("cell", "Y from A", &power([[-0.04, -0.01], [0.01, -0.02]], [[0.05, 0.05], [0.05, 0.05]]))
                .unwrap();
        assert!((line.ratio() - 0.8).abs() < 1e-12 && line.passed(), "{}", line.describe());
        assert!(
            line.figure.contains("rise_power negated, nearest point 0.01000000000 ns, 0.001000000000 pF"),
            "{}",
            line.figure
        );
    }

    #[test]
    fn cycle_below_zero_or_with_odd_tables_fails() {
        let line =
            cycle_line("cell", "Y from A", &power([[0.05, 0.05], [0.05, 0.05]], [[-0.01, -0.0500001], [0.0, 0.0]]))
                .unwrap();
        assert!(!line.passed(), "{}", line.describe());
        let line =
            cycle_line("cell", "Y from A", &power([[0.05, 0.05], [0.05, -0.01]], [[0.0, 0.0], [0.0, -0.01]])).unwrap();
        assert!(!line.passed(), "{}", line.describe());

        let mut odd = power([[0.05; 2]; 2], [[-0.01; 2]; 2]);
        odd.fall_power.index_2[1] = 0.02;
        assert!(cycle_line("cell", "Y from A", &odd).unwrap_err().to_string().contains("different indices"));
        let mut short = power([[0.05; 2]; 2], [[-0.01; 2]; 2]);
        short.fall_power.values[1].pop();
        assert!(cycle_line("cell", "Y from A", &short).unwrap_err().to_string().contains("shorter"));
    }

    #[test]
    fn table_without_entries_fails() {
        let empty = Table { index_1: vec![0.01], index_2: vec![], values: vec![vec![]] };
        assert!(first_entry(&empty, "rise_power").unwrap_err().to_string().contains("rise_power has no first entry"));
        assert!(last_load_entry(&empty, "rise_power").is_err());
        assert!(nearest(&empty, 0.01, 0.001).is_err());
        let table = power([[1.0, 2.0], [3.0, 4.0]], [[0.0; 2]; 2]).rise_power;
        assert_eq!(first_entry(&table, "rise_power").unwrap(), (0.01, 0.001, 1.0));
        assert_eq!(last_load_entry(&table, "rise_power").unwrap(), (0.01, 0.01, 2.0));
        assert_eq!(middle_slew_point(&table, "cell_rise").unwrap(), (0.1, 0.001));
        let odd = Table { index_1: vec![0.01, 0.05, 0.2], index_2: vec![0.002, 0.004], values: vec![vec![0.0; 2]; 3] };
        assert_eq!(middle_slew_point(&odd, "cell_rise").unwrap(), (0.05, 0.002));
        let single = Table { index_1: vec![0.01], index_2: vec![0.002], values: vec![vec![0.0]] };
        assert_eq!(middle_slew_point(&single, "cell_rise").unwrap(), (0.01, 0.002));
        assert!(middle_slew_point(&empty, "cell_rise").unwrap_err().to_string().contains("cell_rise has no middle"));
        let no_slew = Table { index_1: vec![], index_2: vec![0.002], values: vec![] };
        assert!(middle_slew_point(&no_slew, "cell_rise").is_err());
        assert_eq!(nearest(&table, 0.09, 0.002).unwrap(), 3.0);
        assert_eq!(nearest(&table, 0.02, 0.009).unwrap(), 2.0);
    }

    #[test]
    fn report_lists_every_line_and_edge() {
        let outcome = Outcome {
            lines: vec![line(1.001, 1.0, Rule::Within(0.02)), line(1.03, 1.0, Rule::Within(0.02))],
            edges: vec![EdgeNote {
                cell: "sample_clkinv".to_string(),
                arc: "A->Y".to_string(),
                slew: 0.01,
                load: 0.0005,
                input_charge: [-30e-15, 32e-15],
                supply_charge: [27e-15, -13e-15],
                energy: [0.046e-12, -0.024e-12],
            }],
            made_by: vec!["Generated by `upkeep-sigma cells`".to_string()],
        };
        let text = report(&outcome, Path::new("build/sample/x.lib"), "upkeep-sigma check nominal");
        assert!(text.contains("| sample_clkinv | figure 1.001 |") && text.contains("| FAIL |"), "{text}");
        assert!(
            text.contains(
                "| sample_clkinv | A->Y | 0.01000000000 | 0.0005000000000 | fall | 32.0000 | -13.0000 | -0.024000 |"
            ),
            "{text}"
        );
        assert!(text.contains("The library says: Generated by `upkeep-sigma cells`"), "{text}");
    }
}
