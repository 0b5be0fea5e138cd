use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::local_set::{kit_file, ParameterSet, FLATBAND, MOBILITY};
use super::local_spreads::{LocalSize, LocalSpreads, SizeUse, LOCAL_MEASURE_NAMES, LOCAL_MEASURE_UNITS};
use super::proof::{proof_margin, ProofLine};
use super::sampling::{latin_hypercube, sample_sigma};
use super::solve::{solve, ParameterSpec, Response, ResponseTable, Row, Settings, Solution};
use crate::cell::netlist::Netlist;
use crate::device::{polarity_sign, threshold};
use crate::kit::subset::{section_text, write_subset, Subset};
use crate::process::{Corner, Device, Parameter, Process};
use crate::spice::{deck, Session};

/// Two sizes within this many um are the same size.
const SIZE_TOLERANCE_UM: f64 = 1e-6;

/// Instances of one proof deck. Ten measured fastest, because an alter costs more as the deck grows,
/// while each sweep and op has a fixed cost that a larger deck shares.
pub const PROOF_BATCH: usize = 10;

// SIZES

#[derive(Debug, Clone)]
pub struct SizeSpec {
    pub device: Device,
    pub width_um: f64,
    pub length_um: f64,
    pub size_use: SizeUse,
}

impl SizeSpec {
    pub fn label(&self) -> String {
        format!("{} {} x {} um", self.device.name, self.width_um, self.length_um)
    }

    fn same(&self, device: &str, width_um: f64, length_um: f64) -> bool {
        self.device.name == device
            && (self.width_um - width_um).abs() < SIZE_TOLERANCE_UM
            && (self.length_um - length_um).abs() < SIZE_TOLERANCE_UM
    }
}

/// Every size of the library's cells, then the bench's geometries of every device type
pub fn local_sizes(process: &Process) -> Result<Vec<SizeSpec>> {
    let mut sizes = cell_sizes(process, &process.cell_netlists)?;
    for device in &process.devices {
        for geometry in &process.geometries {
            if !sizes.iter().any(|size| size.same(&device.name, geometry.width_um, geometry.length_um)) {
                sizes.push(SizeSpec {
                    device: device.clone(),
                    width_um: geometry.width_um,
                    length_um: geometry.length_um,
                    size_use: SizeUse::Bench,
                });
            }
        }
    }
    Ok(sizes)
}

/// Distinct device, width and length of the transistors of `process.cells`, sorted
pub fn cell_sizes(process: &Process, netlists: &Path) -> Result<Vec<SizeSpec>> {
    if process.cells.is_empty() {
        bail!("the process file names no cells, so there is no local size to solve");
    }
    let mut sizes: Vec<SizeSpec> = Vec::new();
    for cell in &process.cells {
        let netlist = Netlist::read(netlists, cell)?;
        for transistor in &netlist.transistors {
            let (width_um, length_um) = (whole_picometres(transistor.width_um), whole_picometres(transistor.length_um));
            let device =
                process.devices.iter().find(|device| device.subcircuit == transistor.model).with_context(|| {
                    format!(
                        "transistor {} of cell {cell} is a {}, which the process file has no device for",
                        transistor.name, transistor.model
                    )
                })?;
            if !sizes.iter().any(|size| size.same(&device.name, width_um, length_um)) {
                sizes.push(SizeSpec { device: device.clone(), width_um, length_um, size_use: SizeUse::Cell });
            }
        }
    }
    let order = |size: &SizeSpec| process.devices.iter().position(|device| device.name == size.device.name);
    sizes.sort_by(|a, b| {
        order(a).cmp(&order(b)).then(a.width_um.total_cmp(&b.width_um)).then(a.length_um.total_cmp(&b.length_um))
    });
    Ok(sizes)
}

/// The kit writes 0.79 um as `790000u`, which reads back as 0.7899999999999999.
fn whole_picometres(value_um: f64) -> f64 {
    (value_um * 1e6).round() / 1e6
}

// DECKS

#[derive(Debug, Clone)]
pub struct LocalInstance {
    pub path: String,
    pub source: String,
    pub width_um: f64,
    pub length_um: f64,
}

/// Instances of one device type on one gate and one drain, each drain through its own sensing source
pub struct LocalDeck {
    pub device: Device,
    pub corner: Corner,
    pub deck: PathBuf,
    pub instances: Vec<LocalInstance>,
}

impl LocalDeck {
    pub fn write(
        process: &Process,
        device: &Device,
        corner: &Corner,
        subset: &Subset,
        folder: &Path,
        name: &str,
        sizes: &[(f64, f64)],
    ) -> Result<LocalDeck> {
        if sizes.is_empty() {
            bail!("local deck {name} has no instance");
        }
        let sign = polarity_sign(device.polarity);
        let subcircuit = device.subcircuit.to_ascii_lowercase();
        let mut lines = String::new();
        let mut instances = Vec::new();
        for (index, (width_um, length_um)) in sizes.iter().enumerate() {
            let _ = writeln!(lines, "X{index} d{index} gate 0 0 {} w={width_um} l={length_um}", device.subcircuit);
            let _ = writeln!(lines, "VS{index} drain d{index} 0");
            instances.push(LocalInstance {
                path: format!("m.x{index}.m{subcircuit}"),
                source: format!("vs{index}"),
                width_um: *width_um,
                length_um: *length_um,
            });
        }

        let mut values = BTreeMap::new();
        values.insert("count", sizes.len().to_string());
        values.insert("device", device.name.clone());
        values.insert("corner", corner.name.clone());
        values.insert("subset", subset.path.display().to_string());
        values.insert("section", subset.section.clone());
        values.insert("temperature", format!("{}", corner.temperature));
        values.insert("drain", format!("{}", sign * process.measure.threshold_drain));
        values.insert("instances", lines);
        let deck = deck::write_deck("local.sp", &values, folder, &format!("{name}.sp"))?;
        Ok(LocalDeck { device: device.clone(), corner: corner.clone(), deck, instances })
    }

    pub fn full_window(&self) -> [f64; 2] {
        [0.0, self.corner.supply]
    }

    /// Vt in mV and ln Id of every instance. A measure that can't be taken fails only its instance,
    /// and a failed simulation fails all.
    pub fn measure(&self, session: &mut Session, process: &Process, window: [f64; 2]) -> Result<Vec<Result<[f64; 2]>>> {
        let sign = polarity_sign(self.device.polarity);
        let supply = self.corner.supply;
        let step = process.measure.gate_step;
        let [low, high] = window;

        session.command(&format!("alter vdrain dc = {}", sign * process.measure.threshold_drain))?;
        session.analyse(&format!("dc vgate {} {} {}", sign * low, sign * high, sign * step))?;
        let gate = session.vector("v-sweep")?;
        let mut thresholds = Vec::new();
        for instance in &self.instances {
            let current = session.vector(&format!("{}#branch", instance.source))?;
            let target = process.measure.threshold_current_per_square * instance.width_um / instance.length_um;
            thresholds.push(windowed_threshold(&gate, &current, target).with_context(|| {
                format!(
                    "Vt of instance {} ({} {} x {} um) at {}",
                    instance.path, self.device.name, instance.width_um, instance.length_um, self.corner.name
                )
            }));
        }

        session.command(&format!("alter vdrain dc = {}", sign * supply))?;
        session.command(&format!("alter vgate dc = {}", sign * supply))?;
        session.analyse("op")?;
        let mut found = Vec::new();
        for (instance, threshold) in self.instances.iter().zip(thresholds) {
            let current = session.scalar(&format!("{}#branch", instance.source))?.abs();
            let measures = threshold.and_then(|threshold| {
                if current <= 0.0 {
                    bail!(
                        "saturation current through {} of instance {} is not positive",
                        instance.source,
                        instance.path
                    );
                }
                Ok([threshold * 1e3, current.ln()])
            });
            found.push(measures);
        }
        session.command("alter vgate dc = 0")?;
        Ok(found)
    }
}

/// The ends of the sweep must bracket the threshold current, so that a threshold outside the window is never
/// read from the wrong crossing.
pub fn windowed_threshold(gate: &[f64], current: &[f64], target: f64) -> Result<f64> {
    let (Some(first), Some(last)) = (current.first(), current.last()) else {
        bail!("threshold sweep holds no current");
    };
    let (first_gate, last_gate) = (gate.first().map_or(0.0, |v| v.abs()), gate.last().map_or(0.0, |v| v.abs()));
    if first.abs() >= target || last.abs() < target {
        bail!(
            "the threshold is outside the sweep window {first_gate:.4} V to {last_gate:.4} V, where |Id| runs from {:.4e} A to {:.4e} A against {target:.4e} A",
            first.abs(),
            last.abs()
        );
    }
    threshold(gate, current, target)
}

/// Whole gate steps around the nominal threshold, inside 0 and the supply, in V. An end within 1e-9 of a step
/// stays on that step, so that rounding in the division adds no step.
pub fn sweep_window(nominal_v: f64, half_width: f64, supply: f64, step: f64) -> [f64; 2] {
    let low = (((nominal_v - half_width) / step + 1e-9).floor() * step).max(0.0);
    let high = (((nominal_v + half_width) / step - 1e-9).ceil() * step).min(supply);
    [low, high]
}

// PERTURBATION

fn check_local_parameters(process: &Process) -> Result<()> {
    for parameter in &process.local_parameters {
        let unit = match parameter.name.as_str() {
            FLATBAND => "mV",
            MOBILITY => "ln",
            other => bail!("local parameter {other} has no perturbation, only {FLATBAND} and {MOBILITY} have"),
        };
        if parameter.unit != unit {
            bail!(
                "local parameter {} is given in {}, where the perturbation takes {unit}",
                parameter.name,
                parameter.unit
            );
        }
    }
    Ok(())
}

/// Vfb moves delvto by the value on top of the nominal, and mu0 multiplies mulu0 by its exponential.
fn alter_local(session: &mut Session, instance: &str, parameter: &Parameter, value: f64) -> Result<()> {
    match parameter.name.as_str() {
        FLATBAND => {
            let nominal = session.nominal(instance, "delvto")?;
            session.alter(instance, "delvto", nominal + value * 1e-3)
        }
        MOBILITY => {
            let nominal = session.nominal(instance, "mulu0")?;
            session.alter(instance, "mulu0", nominal * value.exp())
        }
        other => bail!("local parameter {other} has no perturbation"),
    }
}

fn alter_all(session: &mut Session, parameters: &[Parameter], instance: &str, values: &[f64]) -> Result<()> {
    for (parameter, value) in parameters.iter().zip(values) {
        alter_local(session, instance, parameter, *value)?;
    }
    Ok(())
}

// TARGETS

#[derive(Debug, Clone, PartialEq)]
pub struct LocalTargets {
    pub samples: usize,
    pub first_seed: u64,
    /// Vt in mV and ln Id
    pub mean: [f64; 2],
    pub sigma: [f64; 2],
    pub correlation: f64,
}

/// One deck of `samples` instances after one `setseed`. The kit draws per instance in deck order, so decks
/// that differ only in size draw the same normals.
pub fn local_targets(
    session: &mut Session,
    process: &Process,
    size: &SizeSpec,
    corner: &Corner,
    subset: &Subset,
    window: [f64; 2],
    folder: &Path,
) -> Result<LocalTargets> {
    let samples = process.local.samples;
    let first_seed = process.local.first_seed;
    let name = format!("local_targets_{}_{}_{}", size.device.name, size.width_um, size.length_um);
    let deck = LocalDeck::write(
        process,
        &size.device,
        corner,
        subset,
        folder,
        &name,
        &vec![(size.width_um, size.length_um); samples],
    )?;
    session.command(&format!("setseed {first_seed}"))?;
    session.load(&deck.deck)?;
    let measured = deck.measure(session, process, window)?;
    let values = collect(measured, &format!("target of {}", size.label()))?;
    summarise(&values, samples, first_seed)
}

fn collect(measured: Vec<Result<[f64; 2]>>, what: &str) -> Result<[Vec<f64>; 2]> {
    let count = measured.len();
    let mut values: [Vec<f64>; 2] = Default::default();
    let mut failures = Vec::new();
    for measure in measured {
        match measure {
            Ok([vt, current]) => {
                values[0].push(vt);
                values[1].push(current);
            }
            Err(error) => failures.push(error),
        }
    }
    if let Some(first) = failures.first() {
        bail!("{what}: the measures could not be taken in {} of {count} samples, first {first:#}", failures.len());
    }
    Ok(values)
}

fn summarise(values: &[Vec<f64>; 2], samples: usize, first_seed: u64) -> Result<LocalTargets> {
    let sigma = [sample_sigma(&values[0])?, sample_sigma(&values[1])?];
    let count = values[0].len() as f64;
    let mean = [values[0].iter().sum::<f64>() / count, values[1].iter().sum::<f64>() / count];
    let covariance: f64 =
        values[0].iter().zip(&values[1]).map(|(a, b)| (a - mean[0]) * (b - mean[1])).sum::<f64>() / (count - 1.0);
    Ok(LocalTargets { samples, first_seed, mean, sigma, correlation: covariance / (sigma[0] * sigma[1]) })
}

// SOLVE

#[derive(Debug, Clone)]
pub struct SizeSolve {
    pub size: SizeSpec,
    /// Vt in mV and ln Id on the corner's plain section
    pub nominal: [f64; 2],
    /// In V
    pub window: [f64; 2],
    pub targets: LocalTargets,
    /// Positions in the process file's local parameters of those that the section draws, which the
    /// solution holds in this order
    pub parameters: Vec<usize>,
    pub solution: Solution,
}

impl SizeSolve {
    /// In the order of the process file's local parameters, zero for one that is not drawn
    pub fn sigma(&self, count: usize) -> Vec<f64> {
        let mut sigma = vec![0.0; count];
        for (&index, value) in self.parameters.iter().zip(&self.solution.sigma) {
            sigma[index] = *value;
        }
        sigma
    }

    /// Fitted sigma over target, less one, with a Tox term of zero
    pub fn fit_error(&self) -> [f64; 2] {
        let mut errors = [0.0; 2];
        for (index, row) in self.solution.rows.iter().enumerate().take(2) {
            errors[index] = row.fitted_variance.max(0.0).sqrt() / self.targets.sigma[index] - 1.0;
        }
        errors
    }
}

pub fn mismatch_subset(process: &Process, corner: &Corner) -> Result<Subset> {
    write_subset(process, &corner.mismatch)
        .with_context(|| format!("mismatch section {} of corner {}", corner.mismatch, corner.name))
}

/// Every size is solved for the parameters that the corner's mismatch section draws for its device type.
pub fn solve_local(
    session: &mut Session,
    process: &Process,
    corner: &Corner,
    folder: &Path,
) -> Result<(LocalSpreads, ParameterSet, Vec<SizeSolve>)> {
    check_local_parameters(process)?;
    let set = ParameterSet::read(process, &corner.mismatch)
        .with_context(|| format!("mismatch section {} of corner {}", corner.mismatch, corner.name))?;
    let sizes = local_sizes(process)?;
    let mismatch = mismatch_subset(process, corner)?;
    let plain = write_subset(process, &corner.process)?;

    // NOMINALS
    let mut nominals = Vec::new();
    for device in &process.devices {
        let (deck, indices) = size_deck(process, device, corner, &plain, folder, &sizes, "local_nominal")?;
        session.load(&deck.deck)?;
        let measured = deck.measure(session, process, deck.full_window())?;
        for (index, measure) in indices.into_iter().zip(measured) {
            let measure = measure.with_context(|| format!("nominal of {}", sizes[index].label()))?;
            nominals.push((index, measure));
        }
    }
    nominals.sort_by_key(|(index, _)| *index);
    let nominals: Vec<[f64; 2]> = nominals.into_iter().map(|(_, measure)| measure).collect();
    let windows: Vec<[f64; 2]> = nominals
        .iter()
        .map(|nominal| sweep_window(nominal[0] * 1e-3, process.local.window, corner.supply, process.measure.gate_step))
        .collect();

    // TARGETS
    let mut targets = Vec::new();
    for (size, window) in sizes.iter().zip(&windows) {
        targets.push(local_targets(session, process, size, corner, &mismatch, *window, folder)?);
    }

    // SENSITIVITIES AND SOLVES
    let settings = Settings::from_process(process);
    let mut solutions: Vec<Option<(Vec<usize>, Solution)>> = vec![None; sizes.len()];
    for device in &process.devices {
        let drawn = set.indices(process, &device.name);
        let parameters: Vec<Parameter> = drawn.iter().map(|&index| process.local_parameters[index].clone()).collect();
        let (deck, indices) = size_deck(process, device, corner, &plain, folder, &sizes, "local_sensitivity")?;
        session.load(&deck.deck)?;
        for (slot, &index) in indices.iter().enumerate() {
            let size = &sizes[index];
            let mut bench = DeckBench::new(session, process, &deck, slot, windows[index], &parameters);
            let solution = solve_size(&parameters, targets[index].sigma, &settings, &mut bench)
                .with_context(|| format!("local solve of {} at {}", size.label(), corner.name))?;
            solutions[index] = Some((drawn.clone(), solution));
        }
    }

    let mut solves = Vec::new();
    for (index, size) in sizes.iter().enumerate() {
        let (parameters, solution) =
            solutions[index].take().with_context(|| format!("{} was not solved", size.label()))?;
        solves.push(SizeSolve {
            size: size.clone(),
            nominal: nominals[index],
            window: windows[index],
            targets: targets[index].clone(),
            parameters,
            solution,
        });
    }
    let spreads = LocalSpreads {
        corner: corner.name.clone(),
        section: corner.mismatch.clone(),
        sizes: solves
            .iter()
            .map(|found| LocalSize {
                device: found.size.device.name.clone(),
                width_um: found.size.width_um,
                length_um: found.size.length_um,
                size_use: found.size.size_use,
                sigma: found.sigma(process.local_parameters.len()),
                target: found.targets.sigma,
                fit_error: found.fit_error(),
            })
            .collect(),
    };
    Ok((spreads, set, solves))
}

/// One size, with Vt in mV and ln Id against the parameters that the section draws for it. Each row is
/// the target's variance, since the local Tox term is zero.
pub fn solve_size(
    parameters: &[Parameter],
    targets: [f64; 2],
    settings: &Settings,
    bench: &mut dyn LocalBench,
) -> Result<Solution> {
    let rows: Vec<Row> = LOCAL_MEASURE_NAMES
        .iter()
        .zip(targets)
        .map(|(name, sigma)| Row { name: name.to_string(), target_sigma: sigma, oxide_variance: 0.0 })
        .collect();
    let specs: Vec<ParameterSpec> = parameters.iter().map(ParameterSpec::from_parameter).collect();
    let mut responses = |steps: &[f64]| -> Result<ResponseTable> {
        let table = local_responses(bench, parameters.len(), steps)?;
        bench.nominal()?;
        Ok(table)
    };
    solve(&rows, &specs, settings, &mut responses)
}

/// A device whose Vt and ln Id are measured at given values of the solved parameters
pub trait LocalBench {
    /// Vt in mV and ln Id, with `values` in the order and units of the solved parameters
    fn measure(&mut self, values: &[f64]) -> Result<[f64; 2]>;

    /// Puts the device back to nominal after a table of responses
    fn nominal(&mut self) -> Result<()>;
}

/// One instance of a loaded local deck, measured in its own sweep window
pub struct DeckBench<'a> {
    session: &'a mut Session,
    process: &'a Process,
    deck: &'a LocalDeck,
    slot: usize,
    window: [f64; 2],
    parameters: &'a [Parameter],
}

impl<'a> DeckBench<'a> {
    pub fn new(
        session: &'a mut Session,
        process: &'a Process,
        deck: &'a LocalDeck,
        slot: usize,
        window: [f64; 2],
        parameters: &'a [Parameter],
    ) -> DeckBench<'a> {
        DeckBench { session, process, deck, slot, window, parameters }
    }
}

impl LocalBench for DeckBench<'_> {
    fn measure(&mut self, values: &[f64]) -> Result<[f64; 2]> {
        let instance = &self.deck.instances[self.slot].path;
        alter_all(self.session, self.parameters, instance, values)?;
        let mut measured = self.deck.measure(self.session, self.process, self.window)?;
        measured.swap_remove(self.slot)
    }

    fn nominal(&mut self) -> Result<()> {
        self.session.restore()
    }
}

/// One instance of every size of the device type, and the indices of those sizes
fn size_deck(
    process: &Process,
    device: &Device,
    corner: &Corner,
    subset: &Subset,
    folder: &Path,
    sizes: &[SizeSpec],
    name: &str,
) -> Result<(LocalDeck, Vec<usize>)> {
    let indices: Vec<usize> = (0..sizes.len()).filter(|&index| sizes[index].device.name == device.name).collect();
    let geometry: Vec<(f64, f64)> =
        indices.iter().map(|&index| (sizes[index].width_um, sizes[index].length_um)).collect();
    let deck =
        LocalDeck::write(process, device, corner, subset, folder, &format!("{name}_{}", device.name), &geometry)?;
    Ok((deck, indices))
}

/// Central differences at plus and minus each step, with the curvature (up + down - 2 e0) / (2 h^2)
pub fn local_responses(bench: &mut dyn LocalBench, count: usize, steps: &[f64]) -> Result<ResponseTable> {
    if steps.len() != count {
        bail!("{} differencing steps for {count} local parameters", steps.len());
    }
    let nominal = bench.measure(&vec![0.0; count])?;
    let mut table: ResponseTable = vec![Vec::new(); 2];
    for (k, step) in steps.iter().enumerate() {
        let mut values = vec![0.0; count];
        values[k] = *step;
        let up = bench.measure(&values)?;
        values[k] = -step;
        let down = bench.measure(&values)?;
        for row in 0..2 {
            table[row].push(Response {
                slope: (up[row] - down[row]) / (2.0 * step),
                curvature: (up[row] + down[row] - 2.0 * nominal[row]) / (2.0 * step * step),
            });
        }
    }
    Ok(table)
}

// PROOF

/// Each batch alters `batch` instances of the size to their own draws and takes one sweep and one op.
pub fn local_proof(
    session: &mut Session,
    process: &Process,
    spreads: &LocalSpreads,
    folder: &Path,
    batch: usize,
) -> Result<Vec<ProofLine>> {
    check_local_parameters(process)?;
    if batch == 0 {
        bail!("the local proof needs at least one instance in a batch");
    }
    let corner = process.corner(&spreads.corner)?.clone();
    if spreads.section != corner.mismatch {
        bail!(
            "the local spreads come from section {}, and corner {} takes its mismatch from {}",
            spreads.section,
            corner.name,
            corner.mismatch
        );
    }
    let plain = write_subset(process, &corner.process)?;
    if process.montecarlo_samples < 2 {
        bail!("the local proof needs at least two samples for a sigma, not {}", process.montecarlo_samples);
    }
    let draws = latin_hypercube(process.montecarlo_samples, process.local_parameters.len(), process.montecarlo_seed);
    let batch = batch.min(draws.len());

    let mut lines = Vec::new();
    for size in &spreads.sizes {
        let device = process.device(&size.device)?;
        let name = format!("local_proof_{}_{}_{}", size.device, size.width_um, size.length_um);
        let geometry = vec![(size.width_um, size.length_um); batch];
        let deck = LocalDeck::write(process, device, &corner, &plain, folder, &name, &geometry)?;
        session.load(&deck.deck)?;
        let nominal = deck
            .measure(session, process, deck.full_window())?
            .swap_remove(0)
            .with_context(|| format!("nominal of {}", size.label()))?;
        let half_width = proof_margin(&size.target[..1], process.local.window);
        let window = sweep_window(nominal[0] * 1e-3, half_width, corner.supply, process.measure.gate_step);

        let mut measured = Vec::new();
        for chunk in draws.chunks(batch) {
            for (instance, draw) in deck.instances.iter().zip(chunk) {
                for ((parameter, sigma), normal) in process.local_parameters.iter().zip(&size.sigma).zip(draw) {
                    if *sigma > 0.0 {
                        alter_local(session, &instance.path, parameter, normal * sigma)?;
                    }
                }
            }
            measured.extend(deck.measure(session, process, window)?.into_iter().take(chunk.len()));
        }
        let values = collect(measured, &format!("Monte Carlo of {}", size.label()))?;

        for (index, (name, unit)) in LOCAL_MEASURE_NAMES.iter().zip(LOCAL_MEASURE_UNITS).enumerate() {
            lines.push(ProofLine {
                label: size.label(),
                measure: name,
                unit,
                target: size.target[index],
                monte_carlo: sample_sigma(&values[index])?,
                solve_miss: size.fit_error[index],
            });
        }
    }
    Ok(lines)
}

// MATCHING CONSTANT

#[derive(Debug, Clone, PartialEq)]
pub struct MatchingConstant {
    pub name: String,
    /// In V um
    pub value: f64,
    pub file: PathBuf,
}

const MATCHING_PREFIX: &str = "sw_mm_vth0_";

/// `sw_mm_vth0_<subcircuit>` of the files that the section includes, read from their `.param` blocks
pub fn matching_constant(process: &Process, section: &str, subcircuit: &str) -> Result<MatchingConstant> {
    let text = section_text(&process.combined, section)
        .with_context(|| format!("matching constant of {subcircuit} in section {section}"))?;
    let name = format!("{MATCHING_PREFIX}{subcircuit}");
    let mut found = Vec::new();
    for (path, included) in &text.included {
        for (line, value) in parameter_values(included, &name) {
            found.push((path.clone(), line, value));
        }
    }
    let [(file, line, value)] = found.as_slice() else {
        bail!(
            "section {section} of {} defines {name} {} times, where the report needs one",
            process.combined.display(),
            found.len()
        );
    };
    let value: f64 = value
        .parse()
        .with_context(|| format!("{name} in {} line {line} is `{value}`, not a number", file.display()))?;
    if !(value.is_finite() && value > 0.0) {
        bail!("{name} in {} line {line} is {value}, which must be above zero", file.display());
    }
    Ok(MatchingConstant { name, value, file: file.clone() })
}

/// Values of `name` in `.param` lines and their `+` continuations, with line numbers, comments after `;` dropped
fn parameter_values(text: &str, name: &str) -> Vec<(usize, String)> {
    let mut found = Vec::new();
    let mut in_parameters = false;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim_start();
        let rest = if let Some(rest) = trimmed.strip_prefix('+') {
            if !in_parameters {
                continue;
            }
            rest
        } else if trimmed.len() >= 6 && trimmed[..6].eq_ignore_ascii_case(".param") {
            in_parameters = true;
            &trimmed[6..]
        } else {
            in_parameters = false;
            continue;
        };
        let rest = rest.split(';').next().unwrap_or("");
        if let Some((left, right)) = rest.split_once('=') {
            if left.trim().eq_ignore_ascii_case(name) {
                found.push((index + 1, right.trim().to_string()));
            }
        }
    }
    found
}

// REPORT

pub fn report(
    process: &Process,
    corner: &Corner,
    set: &ParameterSet,
    solves: &[SizeSolve],
    command: &str,
) -> Result<String> {
    let mut constants = BTreeMap::new();
    for device in &process.devices {
        if solves.iter().any(|found| found.size.device.name == device.name) {
            constants.insert(device.name.clone(), matching_constant(process, &corner.mismatch, &device.subcircuit)?);
        }
    }
    write_report(process, corner, set, solves, command, &constants)
}

fn write_report(
    process: &Process,
    corner: &Corner,
    set: &ParameterSet,
    solves: &[SizeSolve],
    command: &str,
    constants: &BTreeMap<String, MatchingConstant>,
) -> Result<String> {
    if solves.is_empty() {
        bail!("the local solve report has no sizes");
    }
    let flatband = process
        .local_parameters
        .iter()
        .position(|parameter| parameter.name == FLATBAND && parameter.unit == "mV")
        .with_context(|| format!("the process file has no local {FLATBAND} in mV for the matching table"))?;
    for found in solves {
        if found.solution.sigma.len() != found.parameters.len() || found.solution.rows.len() != 2 {
            bail!(
                "the solve of {} has {} spreads and {} rows, where the report needs {} and 2",
                found.size.label(),
                found.solution.sigma.len(),
                found.solution.rows.len(),
                found.parameters.len()
            );
        }
    }
    let count = process.local_parameters.len();
    let samples = process.local.samples;
    let first_seed = process.local.first_seed;

    // HEADER
    let mut text = String::new();
    let _ = writeln!(text, "# Local solve at {}\n", corner.name);
    let _ = writeln!(
        text,
        "Generated by `{command}` from the kit's `{}` section and differencing on the `{}` section.\n",
        corner.mismatch, corner.process
    );
    let _ = writeln!(
        text,
        "Each size is one deck of {samples} instances loaded after `setseed {first_seed}`, so the kit draws every instance and every size draws the same normals. Cell sizes are read from the netlists of {} cells, and bench sizes are the device bench's geometries.\n",
        process.cells.len()
    );

    // PARAMETER SET
    let _ = writeln!(text, "## Parameter set\n");
    let _ = writeln!(
        text,
        "We read the local parameters from the text of the kit's `{}` section. A mismatch draw inside an instance's `delvto` is {FLATBAND} and one inside `mulu0` is {MOBILITY}. A term that is commented out, or whose own product holds a switch that the section sets to zero, is not drawn. Each size is solved for the parameters drawn for its device type, and a parameter that is not drawn has no spread and no cell runs. The line is that of the draw itself.\n",
        set.section
    );
    let _ = writeln!(text, "| device | parameter | instance term | kit file | line |\n|---|---|---|---|---|");
    for draw in &set.draws {
        let _ = writeln!(
            text,
            "| {} | {} | `{}` | `{}` | {} |",
            draw.device,
            draw.parameter,
            draw.term,
            kit_file(process, &draw.file).display(),
            draw.line
        );
    }

    // TARGETS
    let _ = writeln!(text, "\n## Targets\n");
    let _ = writeln!(
        text,
        "| size | use | nominal Vt | sweep window | sigma(Vt) | sigma(ln Id) | correlation |\n|---|---|---|---|---|---|---|"
    );
    for found in solves {
        let _ = writeln!(
            text,
            "| {} | {} | {:.2} mV | {:.4} V to {:.4} V | {:.4} mV | {:.5} ln | {:+.4} |",
            found.size.label(),
            use_text(found.size.size_use),
            found.nominal[0],
            found.window[0],
            found.window[1],
            found.targets.sigma[0],
            found.targets.sigma[1],
            found.targets.correlation
        );
    }

    // SPREADS
    let _ = writeln!(text, "\n## Solved spreads\n");
    let mut header = "| size |".to_string();
    let mut rule = "|---|".to_string();
    for parameter in &process.local_parameters {
        let _ = write!(header, " sigma({}) |", parameter.name);
        rule.push_str("---|");
    }
    let _ = writeln!(text, "{header} condition number | passes |\n{rule}---|---|");
    for found in solves {
        let mut line = format!("| {} |", found.size.label());
        for (index, parameter) in process.local_parameters.iter().enumerate() {
            match found.parameters.iter().position(|&drawn| drawn == index) {
                Some(position) => {
                    let _ = write!(line, " {:.5} {} |", found.solution.sigma[position], parameter.unit);
                }
                None => line.push_str(" not drawn |"),
            }
        }
        let _ = writeln!(text, "{line} {:.3e} | {} |", found.solution.condition_number, found.solution.iterations);
    }

    // HELD AT ZERO
    let _ = writeln!(text, "\n## Parameters held at zero\n");
    let held: Vec<String> = solves
        .iter()
        .flat_map(|found| {
            found.solution.held_at_zero.iter().map(|held| {
                format!(
                    "| {} | {} | {:.4e} {}^2 | {:.5} {} |",
                    found.size.label(),
                    held.name,
                    held.unconstrained_variance,
                    held.unit,
                    held.unconstrained_sigma,
                    held.unit
                )
            })
        })
        .collect();
    if held.is_empty() {
        let _ = writeln!(text, "No parameter is held at zero.");
    } else {
        let _ = writeln!(text, "| size | parameter | unconstrained variance | signed root |\n|---|---|---|---|");
        for line in held {
            let _ = writeln!(text, "{line}");
        }
    }

    // ROWS
    let _ = writeln!(text, "\n## Rows\n");
    let _ = writeln!(
        text,
        "The kit's local oxide term is commented out in its device models, so the Tox term is zero in every row. Where a size has fewer drawn parameters than rows, the solve is a least-squares fit, and the residual is the row's target variance less its fitted variance.\n"
    );
    let _ = writeln!(
        text,
        "| size | measure | target sigma | Tox term | fitted sigma | residual | solve miss | curvature share |\n|---|---|---|---|---|---|---|---|"
    );
    for found in solves {
        let errors = found.fit_error();
        for (index, row) in found.solution.rows.iter().enumerate() {
            let unit = LOCAL_MEASURE_UNITS[index];
            let _ = writeln!(
                text,
                "| {} | {} | {:.5} {unit} | 0 {unit}^2 | {:.5} {unit} | {:+.4e} {unit}^2 | {:+.3} % | {:.3} % |",
                found.size.label(),
                LOCAL_MEASURE_NAMES[index],
                found.targets.sigma[index],
                row.fitted_variance.max(0.0).sqrt(),
                row.residual,
                errors[index] * 100.0,
                row.curvature_share * 100.0
            );
        }
    }

    // MATCHING
    let _ = writeln!(text, "\n## Matching constants\n");
    let _ = writeln!(
        text,
        "sigma({FLATBAND}) x sqrt(W L) stands beside the kit's threshold matching constant of the device type. Under Pelgrom scaling their ratio would be one figure for all sizes of a type.\n"
    );
    let _ = writeln!(text, "| size | sigma({FLATBAND}) x sqrt(W L) | kit constant | ratio |\n|---|---|---|---|");
    for found in solves {
        let constant = constants
            .get(&found.size.device.name)
            .with_context(|| format!("the report has no matching constant of {}", found.size.device.name))?;
        let kit = constant.value * 1e3;
        if !found.parameters.contains(&flatband) {
            let _ = writeln!(text, "| {} | not drawn | {kit:.4} mV um | none |", found.size.label());
            continue;
        }
        let scaled = found.sigma(count)[flatband] * (found.size.width_um * found.size.length_um).sqrt();
        let _ = writeln!(text, "| {} | {scaled:.4} mV um | {kit:.4} mV um | {:.3} |", found.size.label(), scaled / kit);
    }
    let _ = writeln!(text);
    for constant in constants.values() {
        let file = constant.file.strip_prefix(&process.pdk_root).unwrap_or(&constant.file);
        let _ = writeln!(text, "- `{}` is {} V um in `{}`.", constant.name, constant.value, file.display());
    }
    Ok(text)
}

fn use_text(size_use: SizeUse) -> &'static str {
    match size_use {
        SizeUse::Cell => "cell",
        SizeUse::Bench => "bench",
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bpv::case::Case;
    use crate::bpv::proof::worst;
    use crate::bpv::solve::{HeldAtZero, RowFit};
    use crate::process::{default_path, pdk_root};

    fn process() -> Process {
        Process::load(&default_path()).unwrap()
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/local").join(name)
    }

    fn test_cells() -> Process {
        let mut process = process();
        process.cells = vec!["test_nand2".into(), "test_inv".into()];
        process
    }

    fn described(sizes: &[SizeSpec]) -> Vec<String> {
        sizes.iter().map(SizeSpec::label).collect()
    }

    // SIZES

    #[test]
    fn sizes_are_read_once_each_from_the_netlists() {
        let sizes = cell_sizes(&test_cells(), &case("sizes.spice")).unwrap();
        assert_eq!(described(&sizes), ["nfet_01v8 0.65 x 0.15 um", "pfet_01v8_hvt 1 x 0.15 um"]);
        assert!(sizes.iter().all(|size| size.size_use == SizeUse::Cell));
    }

    #[test]
    fn netlist_with_an_extra_size_adds_a_size() {
        let sizes = cell_sizes(&test_cells(), &case("sizes_extra.spice")).unwrap();
        assert_eq!(
            described(&sizes),
            ["nfet_01v8 0.65 x 0.15 um", "nfet_01v8 0.74 x 0.15 um", "pfet_01v8_hvt 1 x 0.15 um"]
        );
    }

    #[test]
    fn transistor_of_an_unknown_device_type_fails_with_its_name() {
        let error = format!("{:#}", cell_sizes(&test_cells(), &case("sizes_unknown.spice")).unwrap_err());
        assert!(error.contains("transistor X7 of cell test_inv"), "{error}");
        assert!(error.contains("sky130_fd_pr__nfet_01v8_lvt"), "{error}");
    }

    #[test]
    fn missing_cell_netlist_or_no_cells_fails() {
        let mut process = test_cells();
        process.cells.push("test_nor2".into());
        let error = format!("{:#}", cell_sizes(&process, &case("sizes.spice")).unwrap_err());
        assert!(error.contains("no subcircuit test_nor2"), "{error}");
        assert!(cell_sizes(&test_cells(), &case("sizes_missing.spice")).is_err());
        process.cells.clear();
        assert!(cell_sizes(&process, &case("sizes.spice")).is_err());
    }

    #[test]
    fn kit_cells_give_their_sizes_and_the_bench_adds_its_own() {
        let process = process();
        let sizes = local_sizes(&process).unwrap();
        let cells: Vec<String> =
            sizes.iter().filter(|size| size.size_use == SizeUse::Cell).map(SizeSpec::label).collect();
        assert_eq!(
            cells,
            [
                "nfet_01v8 0.42 x 0.15 um",
                "nfet_01v8 0.52 x 0.15 um",
                "nfet_01v8 0.65 x 0.15 um",
                "pfet_01v8_hvt 0.42 x 0.15 um",
                "pfet_01v8_hvt 0.79 x 0.15 um",
                "pfet_01v8_hvt 1 x 0.15 um",
            ]
        );
        let bench = sizes.iter().filter(|size| size.size_use == SizeUse::Bench).count();
        assert_eq!(bench, process.devices.len() * process.geometries.len());
    }

    // SECTIONS

    #[test]
    fn wrong_mismatch_section_fails_clearly() {
        let process = process();
        let mut corner = process.corner("tt_025C_1v80").unwrap().clone();
        corner.mismatch = "tt_nokit".into();
        let error = format!("{:#}", mismatch_subset(&process, &corner).err().unwrap());
        assert!(error.contains("mismatch section tt_nokit of corner tt_025C_1v80"), "{error}");
        assert!(error.contains("no section tt_nokit"), "{error}");
        let error = format!("{:#}", matching_constant(&process, "tt_nokit", "sky130_fd_pr__nfet_01v8").unwrap_err());
        assert!(error.contains("no section tt_nokit"), "{error}");
    }

    #[test]
    fn nokit_fails_clearly() {
        let text = std::fs::read_to_string(default_path()).unwrap().replace("name = \"sky130A\"", "name = \"nokit\"");
        let error = format!("{:#}", Process::parse(&text, &pdk_root().unwrap()).unwrap_err());
        assert!(error.contains("kit nokit is not in"), "{error}");
    }

    // MATCHING CONSTANT

    #[test]
    fn matching_constant_is_read_from_the_kit() {
        let process = process();
        let constant = matching_constant(&process, "tt_mm", "sky130_fd_pr__nfet_01v8").unwrap();
        assert_eq!(constant.value, 3.356e-3);
        assert!(constant.file.ends_with("continuous/models_global.spice"), "{}", constant.file.display());
        let error = matching_constant(&process, "tt_mm", "sky130_fd_pr__nokit").unwrap_err().to_string();
        assert!(error.contains("0 times"), "{error}");
    }

    #[test]
    fn parameter_values_follow_continuations_and_drop_comments() {
        let text = "\
.param
+ sw_mm_vth0_a = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_ab = 1.0e-03
* comment
+ sw_mm_vth0_a = 9.0
.param sw_mm_vth0_a=5e-3
.model x nmos
+ sw_mm_vth0_a = 7.0
";
        assert_eq!(parameter_values(text, "sw_mm_vth0_a"), [(2, "3.356e-03".to_string()), (6, "5e-3".to_string())]);
        assert!(parameter_values(text, "sw_mm_vth0_b").is_empty());
    }

    // WINDOW

    const GATE: [f64; 3] = [0.3, 0.4, 0.5];
    const CURRENT: [f64; 3] = [1e-8, 1e-7, 1e-6];

    #[test]
    fn threshold_just_inside_either_end_of_the_window_is_read() {
        let low = windowed_threshold(&GATE, &CURRENT, 1e-8 * (1.0 + 1e-9)).unwrap();
        assert!((low - 0.3).abs() < 1e-6, "{low}");
        let high = windowed_threshold(&GATE, &CURRENT, 1e-6).unwrap();
        assert!((high - 0.5).abs() < 1e-12, "{high}");
    }

    #[test]
    fn threshold_just_past_either_end_of_the_window_fails() {
        for target in [1e-8, 1e-6 * (1.0 + 1e-9)] {
            let error = windowed_threshold(&GATE, &CURRENT, target).unwrap_err().to_string();
            assert!(error.contains("outside the sweep window 0.3000 V to 0.5000 V"), "{error}");
        }
        let negative = CURRENT.map(|current| -current);
        assert!(windowed_threshold(&GATE.map(|gate| -gate), &negative, 1e-7).is_ok());
        assert!(windowed_threshold(&[], &[], 1e-7).is_err());
    }

    #[test]
    fn window_keeps_whole_steps_inside_zero_and_the_supply() {
        let [low, high] = sweep_window(0.70116, 0.4, 1.8, 0.5e-3);
        assert!((low - 0.301).abs() < 1e-12 && (high - 1.1015).abs() < 1e-12, "{low} {high}");
        let [low, high] = sweep_window(0.2, 0.4, 1.8, 0.5e-3);
        assert!(low == 0.0 && (high - 0.6).abs() < 1e-12, "{low} {high}");
        assert_eq!(sweep_window(1.6, 0.4, 1.8, 0.5e-3)[1], 1.8);
    }

    // REPORT

    fn size_solve(process: &Process, width_um: f64, parameters: Vec<usize>, sigma: Vec<f64>) -> SizeSolve {
        let device = process.device("nfet_01v8").unwrap().clone();
        let rows = LOCAL_MEASURE_NAMES
            .iter()
            .zip([40.0, 0.05])
            .zip([-2.5, 1.25e-4])
            .map(|((name, target), residual)| RowFit {
                name: name.to_string(),
                left_hand_side: target * target,
                fitted_variance: target * target - residual,
                residual,
                curvature_share: 0.0,
            })
            .collect();
        let held_at_zero = if sigma.contains(&0.0) {
            vec![HeldAtZero {
                name: "mu0".into(),
                unit: "ln".into(),
                unconstrained_variance: -1e-6,
                unconstrained_sigma: -1e-3,
            }]
        } else {
            Vec::new()
        };
        SizeSolve {
            size: SizeSpec { device, width_um, length_um: 0.15, size_use: SizeUse::Cell },
            nominal: [700.0, -9.0],
            window: [0.3, 1.1],
            targets: LocalTargets {
                samples: 200,
                first_seed: 1,
                mean: [700.0, -9.0],
                sigma: [40.0, 0.05],
                correlation: -0.999,
            },
            parameters,
            solution: Solution {
                sigma,
                held_at_zero,
                condition_number: 100.0,
                iterations: 2,
                rows,
                steps: Vec::new(),
                responses: Vec::new(),
            },
        }
    }

    fn set(parameters: &[&str]) -> ParameterSet {
        let draws = parameters
            .iter()
            .zip([12, 14])
            .map(|(parameter, line)| crate::bpv::local_set::Draw {
                device: "nfet_01v8".into(),
                parameter: parameter.to_string(),
                term: if *parameter == FLATBAND { "delvto" } else { "mulu0" }.into(),
                file: PathBuf::from("kit/models.spice"),
                line,
            })
            .collect();
        ParameterSet { section: "tt_mm".into(), draws }
    }

    fn constants() -> BTreeMap<String, MatchingConstant> {
        BTreeMap::from([(
            "nfet_01v8".to_string(),
            MatchingConstant { name: "sw_mm_vth0_x".into(), value: 4e-3, file: PathBuf::from("kit/global.spice") },
        )])
    }

    #[test]
    fn report_gives_the_set_the_residual_and_the_tox_term_of_every_row() {
        let process = process();
        let corner = process.corner("tt_025C_1v80").unwrap();
        let solves = [
            size_solve(&process, 0.25 / 0.15, vec![0, 1], vec![40.0, 0.0]),
            size_solve(&process, 0.65, vec![0], vec![30.0]),
        ];
        let set = set(&[FLATBAND, MOBILITY]);
        let text =
            write_report(&process, corner, &set, &solves, "upkeep-sigma solve --kind local", &constants()).unwrap();
        assert!(text.contains("Generated by `upkeep-sigma solve --kind local`"), "{text}");
        assert!(text.contains("| nfet_01v8 | Vfb | `delvto` | `kit/models.spice` | 12 |"), "{text}");
        assert!(text.contains("| nfet_01v8 | mu0 | `mulu0` | `kit/models.spice` | 14 |"), "{text}");
        assert!(text.contains("| nfet_01v8 0.65 x 0.15 um | 30.00000 mV | not drawn | 1.000e2 | 2 |"), "{text}");
        assert!(text.contains("| nfet_01v8 1.6666666666666667 x 0.15 um | 40.00000 mV | 0.00000 ln |"), "{text}");
        assert!(text.contains("so the Tox term is zero in every row"), "{text}");
        assert_eq!(text.matches("| 0 mV^2 | 40.03124 mV | -2.5000e0 mV^2 |").count(), 2, "{text}");
        assert_eq!(text.matches("| 0 ln^2 | 0.04873 ln | +1.2500e-4 ln^2 |").count(), 2, "{text}");
        assert!(text.contains("| 20.0000 mV um | 4.0000 mV um | 5.000 |"), "{text}");
        assert!(text.contains("| mu0 | -1.0000e-6 ln^2 | -0.00100 ln |"), "{text}");
        assert!(text.contains("`sw_mm_vth0_x` is 0.004 V um in `kit/global.spice`."), "{text}");
    }

    #[test]
    fn report_of_a_size_without_vfb_marks_its_matching_line() {
        let process = process();
        let corner = process.corner("tt_025C_1v80").unwrap();
        let solves = [size_solve(&process, 0.42, vec![1], vec![0.01])];
        let text = write_report(&process, corner, &set(&[MOBILITY]), &solves, "x", &constants()).unwrap();
        assert!(text.contains("| nfet_01v8 0.42 x 0.15 um | not drawn | 0.01000 ln |"), "{text}");
        assert!(text.contains("| nfet_01v8 0.42 x 0.15 um | not drawn | 4.0000 mV um | none |"), "{text}");
    }

    #[test]
    fn report_without_sizes_or_constant_fails() {
        let process = process();
        let corner = process.corner("tt_025C_1v80").unwrap();
        let set = set(&[FLATBAND]);
        assert!(write_report(&process, corner, &set, &[], "x", &constants()).is_err());
        let solves = [size_solve(&process, 0.42, vec![0], vec![40.0])];
        let error = write_report(&process, corner, &set, &solves, "x", &BTreeMap::new()).unwrap_err().to_string();
        assert!(error.contains("no matching constant of nfet_01v8"), "{error}");
        let mut short = solves.clone();
        short[0].solution.rows.pop();
        assert!(write_report(&process, corner, &set, &short, "x", &constants()).is_err());
        let mut extra = solves.clone();
        extra[0].solution.sigma.push(0.01);
        let error = write_report(&process, corner, &set, &extra, "x", &constants()).unwrap_err().to_string();
        assert!(error.contains("has 2 spreads and 2 rows, where the report needs 1 and 2"), "{error}");
    }

    #[test]
    fn size_sigma_puts_each_solved_spread_at_its_parameter() {
        let process = process();
        assert_eq!(size_solve(&process, 0.42, vec![1], vec![0.01]).sigma(2), [0.0, 0.01]);
        assert_eq!(size_solve(&process, 0.42, vec![0], vec![30.0]).sigma(2), [30.0, 0.0]);
    }

    // SOLVE

    /// Responses sum_k (linear_k p_k + quadratic_k p_k^2) of a case's rows, Vt then ln Id, at the
    /// values of the named parameters, every other parameter of the case held at zero
    struct CaseBench<'a> {
        case: &'a Case,
        solved: Vec<usize>,
        measures: usize,
        nominals: usize,
    }

    impl<'a> CaseBench<'a> {
        fn new(case: &'a Case, parameters: &[Parameter]) -> CaseBench<'a> {
            let solved = parameters
                .iter()
                .map(|parameter| case.parameters.iter().position(|p| p.spec.name == parameter.name).unwrap())
                .collect();
            CaseBench { case, solved, measures: 0, nominals: 0 }
        }
    }

    impl LocalBench for CaseBench<'_> {
        fn measure(&mut self, values: &[f64]) -> Result<[f64; 2]> {
            self.measures += 1;
            let mut measured = [0.0; 2];
            for (row, value) in self.case.rows.iter().zip(&mut measured) {
                for (&k, p) in self.solved.iter().zip(values) {
                    *value += row.linear[k] * p + row.quadratic[k] * p * p;
                }
            }
            Ok(measured)
        }

        fn nominal(&mut self) -> Result<()> {
            self.nominals += 1;
            Ok(())
        }
    }

    fn local_case(name: &str) -> Case {
        Case::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
    }

    /// The process file's local parameters named by the case, which must match it in unit and floor
    fn case_parameters(process: &Process, case: &Case) -> Vec<Parameter> {
        case.parameters
            .iter()
            .map(|found| {
                let parameter = process.local_parameters.iter().find(|p| p.name == found.spec.name).unwrap();
                assert_eq!((parameter.unit.as_str(), parameter.floor), (found.spec.unit.as_str(), found.spec.floor));
                parameter.clone()
            })
            .collect()
    }

    fn targets(case: &Case) -> [f64; 2] {
        let rows = case.target_rows();
        [rows[0].target_sigma, rows[1].target_sigma]
    }

    fn relative(value: f64, expected: f64) -> f64 {
        ((value - expected) / expected).abs()
    }

    const EXACT: Settings = Settings { max_iterations: 100, tolerance: 1e-12, singular_ratio: 1e-12 };

    #[test]
    fn quadratic_case_is_solved_by_the_local_solve_as_worked_by_hand() {
        let process = process();
        let case = local_case("local_quadratic.toml");
        assert_eq!((case.rows[0].name.as_str(), case.rows[1].name.as_str()), ("Vt", "ln Id"));
        assert!(case.rows.iter().all(|row| row.quadratic.iter().any(|b| *b != 0.0)));
        let parameters = case_parameters(&process, &case);
        let mut bench = CaseBench::new(&case, &parameters);

        let solution = solve_size(&parameters, targets(&case), &EXACT, &mut bench).unwrap();
        for (sigma, expected) in solution.sigma.iter().zip(case.true_sigma()) {
            assert!(relative(*sigma, expected) <= 1e-9, "sigma {sigma}, expected {expected}");
        }
        let expected = case.expected_condition_number.unwrap();
        assert!(relative(solution.condition_number, expected) <= 1e-9, "{}", solution.condition_number);
        assert!(relative(solution.rows[0].curvature_share, 0.405 / 401.845) <= 1e-9, "{:?}", solution.rows[0]);
        assert!(relative(solution.rows[1].curvature_share, 2.0 / 27.0) <= 1e-9, "{:?}", solution.rows[1]);
        for row in &solution.rows {
            assert!(row.residual.abs() <= 1e-9 * row.left_hand_side, "{row:?}");
        }
        assert!(solution.held_at_zero.is_empty());
        assert!(relative(solution.steps[0], 60.0) <= 1e-6 && relative(solution.steps[1], 0.09) <= 1e-6);

        // One nominal and two runs per parameter for each pass, and the device put back after each
        assert_eq!(bench.measures, 5 * solution.iterations);
        assert_eq!(bench.nominals, solution.iterations);
    }

    // One parameter against two rows, Vt = Vfb and ln Id = -0.002 Vfb, with targets of 20 mV and
    // sqrt(0.0032) ln. Each row is divided by its variance, so with u = var(Vfb) the scaled rows read
    // u / 400 = 1 and 4e-6 u / 0.0032 = u / 800 = 1. Least squares gives u = (1/400 + 1/800) / (1/400^2 + 1/800^2)
    // = 480 mV^2, and the residuals are 400 - 480 = -80 mV^2 and 0.0032 - 0.00192 = 0.00128 ln^2.
    const FLATBAND_ALONE: &str = r#"
        [[parameter]]
        name = "Vfb"
        unit = "mV"
        floor = "1 mV"
        sigma = "20 mV"

        [[row]]
        name = "Vt"
        unit = "mV"
        oxide_sigma = "0 mV"
        target_sigma = "20 mV"
        response = [{ parameter = "Vfb", linear = 1.0, quadratic = 0.0 }]

        [[row]]
        name = "ln Id"
        unit = "ln"
        oxide_sigma = "0 ln"
        target_sigma = "0.0565685424949238 ln"
        response = [{ parameter = "Vfb", linear = -0.002, quadratic = 0.0 }]
    "#;

    #[test]
    fn flatband_alone_is_a_least_squares_fit_with_a_residual_in_each_row() {
        let process = process();
        let case = Case::parse(FLATBAND_ALONE).unwrap();
        let parameters = case_parameters(&process, &case);
        let mut bench = CaseBench::new(&case, &parameters);
        let solution = solve_size(&parameters, targets(&case), &EXACT, &mut bench).unwrap();
        assert_eq!(solution.sigma.len(), 1);
        assert!(relative(solution.sigma[0], 480f64.sqrt()) <= 1e-9, "{:?}", solution.sigma);
        assert!(relative(solution.rows[0].residual, -80.0) <= 1e-9, "{:?}", solution.rows[0]);
        assert!(relative(solution.rows[1].residual, 0.00128) <= 1e-9, "{:?}", solution.rows[1]);
    }

    #[test]
    fn set_without_mobility_solves_the_quadratic_case_for_vfb_alone() {
        let process = process();
        let case = local_case("local_quadratic.toml");
        let parameters = case_parameters(&process, &case)[..1].to_vec();
        let mut bench = CaseBench::new(&case, &parameters);
        let solution = solve_size(&parameters, targets(&case), &Settings::from_process(&process), &mut bench).unwrap();
        assert_eq!(solution.sigma.len(), 1);
        assert!(solution.rows.iter().all(|row| row.residual != 0.0), "{:?}", solution.rows);
        assert_eq!(solution.responses[0].len(), 1);
    }

    struct FailingBench;

    impl LocalBench for FailingBench {
        fn measure(&mut self, _: &[f64]) -> Result<[f64; 2]> {
            bail!("ngspice run failed")
        }

        fn nominal(&mut self) -> Result<()> {
            Ok(())
        }
    }

    #[test]
    fn failed_measure_or_wrong_step_count_fails_the_size() {
        let process = process();
        let parameters = process.local_parameters.clone();
        let error = format!("{:#}", solve_size(&parameters, [40.0, 0.05], &EXACT, &mut FailingBench).unwrap_err());
        assert!(error.contains("pass 1") && error.contains("ngspice run failed"), "{error}");
        let case = local_case("local_quadratic.toml");
        let mut bench = CaseBench::new(&case, &parameters);
        let error = local_responses(&mut bench, 2, &[1.0]).unwrap_err().to_string();
        assert!(error.contains("1 differencing steps for 2 local parameters"), "{error}");
    }

    // PROOF

    fn line(label: &str, monte_carlo: f64) -> ProofLine {
        ProofLine { label: label.into(), measure: "Vt", unit: "mV", target: 40.0, monte_carlo, solve_miss: 0.0 }
    }

    #[test]
    fn worst_size_is_found_in_either_order() {
        let (wide, narrow) = ("nfet_01v8 0.65 x 0.15 um", "nfet_01v8 0.42 x 0.15 um");
        let lines = [line(wide, 41.0), line(narrow, 37.0)];
        assert_eq!(worst(&lines).unwrap().label, narrow);
        let lines = [line(narrow, 37.0), line(wide, 41.0)];
        assert_eq!(worst(&lines).unwrap().label, narrow);
    }

    #[test]
    fn local_parameters_other_than_flatband_and_mobility_fail() {
        let mut process = process();
        check_local_parameters(&process).unwrap();
        process.local_parameters[1].name = "Vtl".into();
        assert!(check_local_parameters(&process).unwrap_err().to_string().contains("Vtl has no perturbation"));
        let mut process = self::process();
        process.local_parameters[0].unit = "V".into();
        assert!(check_local_parameters(&process).is_err());
    }
}
