use std::path::PathBuf;

use anyhow::{bail, Context, Result};

use crate::bpv::local_spreads::LocalSpreads;
use crate::cell::arcs::Arc;
use crate::cell::bench::{copy_path, Measured, Plan, Shortfall, StateBench};
use crate::cell::netlist::{spice_number, Netlist, Transistor};
use crate::cell::Setup;
use crate::kit::shifted::{shifted_name, write_shifted, DELVTO_PARAMETER, MOBILITY_PARAMETER};
use crate::process::{ParameterKind, Process};
use crate::spice::Session;
use crate::units::{self, Dimension};

/// Two sizes within this many um are the same size.
const SIZE_TOLERANCE_UM: f64 = 1e-6;
/// A read-back value within this share of the written one, or within READBACK_FLOOR of it, holds.
const READBACK_TOLERANCE: f64 = 1e-9;
const READBACK_FLOOR: f64 = 1e-12;

// FINGER GROUPS

/// Parallel fingers that move as one. `fingers` indexes the netlist's transistors.
#[derive(Debug, Clone, PartialEq)]
pub struct FingerGroup {
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub mult: f64,
    pub fingers: Vec<usize>,
}

impl FingerGroup {
    pub fn label(&self, netlist: &Netlist) -> String {
        let names: Vec<&str> = self.fingers.iter().map(|&index| netlist.transistors[index].name.as_str()).collect();
        let mult = if self.mult == 1.0 { String::new() } else { format!(" mult {}", self.mult) };
        format!("{} {} x {} um{mult} ({})", self.device, self.width_um, self.length_um, names.join(" "))
    }
}

fn transistor_line<'a>(netlist: &'a Netlist, name: &str) -> Result<&'a str> {
    let lines: Vec<&str> = netlist.block.lines().filter(|line| line.split_whitespace().next() == Some(name)).collect();
    match lines[..] {
        [line] => Ok(line),
        _ => bail!("subcircuit {} has {} lines for transistor {name}, not one", netlist.cell, lines.len()),
    }
}

/// The `mult` of every transistor line, 1 where the line gives none
pub fn multipliers(netlist: &Netlist) -> Result<Vec<f64>> {
    netlist
        .transistors
        .iter()
        .map(|transistor| {
            let line = transistor_line(netlist, &transistor.name)?;
            let given = line
                .split_whitespace()
                .filter_map(|word| word.split_once('='))
                .find(|(key, _)| key.eq_ignore_ascii_case("mult"));
            let Some((_, text)) = given else {
                return Ok(1.0);
            };
            let mult = spice_number(text).with_context(|| format!("mult of {}", transistor.name))?;
            if !(mult.is_finite() && mult >= 1.0) {
                bail!("transistor {} of {} has mult {mult}", transistor.name, netlist.cell);
            }
            Ok(mult)
        })
        .collect()
}

fn parallel(a: &Transistor, b: &Transistor) -> bool {
    let same_ends = (a.source == b.source && a.drain == b.drain) || (a.source == b.drain && a.drain == b.source);
    a.gate == b.gate
        && a.body == b.body
        && same_ends
        && a.model == b.model
        && (a.width_um - b.width_um).abs() < SIZE_TOLERANCE_UM
        && (a.length_um - b.length_um).abs() < SIZE_TOLERANCE_UM
}

/// Same gate, same unordered source and drain, same bulk, device type, size and mult
pub fn group_fingers(netlist: &Netlist, devices: &[String], mults: &[f64]) -> Result<Vec<FingerGroup>> {
    let count = netlist.transistors.len();
    if devices.len() != count || mults.len() != count {
        bail!("{} transistors with {} device names and {} mults", count, devices.len(), mults.len());
    }
    let mut groups: Vec<FingerGroup> = Vec::new();
    for (index, transistor) in netlist.transistors.iter().enumerate() {
        let joined = groups.iter_mut().find(|group| {
            let first = group.fingers[0];
            devices[first] == devices[index]
                && mults[first] == mults[index]
                && parallel(&netlist.transistors[first], transistor)
        });
        match joined {
            Some(group) => group.fingers.push(index),
            None => groups.push(FingerGroup {
                device: devices[index].clone(),
                width_um: transistor.width_um,
                length_um: transistor.length_um,
                mult: mults[index],
                fingers: vec![index],
            }),
        }
    }
    Ok(groups)
}

// STEPS

/// How a local parameter reaches the shifted copy
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Knob {
    /// `upkeep_delvto` = nominal + step x volts_per_unit
    Threshold { volts_per_unit: f64 },
    /// `upkeep_mulu0` = exp(step)
    Mobility,
}

fn knob(name: &str, kind: ParameterKind, unit: &str) -> Result<Knob> {
    match (name, kind) {
        ("Vfb", ParameterKind::Additive) => {
            let volts_per_unit = units::parse(&format!("1 {unit}"), Dimension::Voltage)
                .with_context(|| format!("local parameter Vfb in {unit}"))?
                .si;
            Ok(Knob::Threshold { volts_per_unit })
        }
        ("mu0", ParameterKind::Ratio) if unit == "ln" => Ok(Knob::Mobility),
        _ => bail!("the second simulation moves Vfb in a voltage and mu0 in ln, not {name} ({kind:?}, {unit})"),
    }
}

/// One group moved by one local parameter, sigma in the parameter's unit
#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub group: usize,
    pub parameter: String,
    pub knob: Knob,
    pub sigma: f64,
}

impl Step {
    /// Written `upkeep_delvto` in V and `upkeep_mulu0` for a finger at `sign` sigma
    pub fn values(&self, sign: f64, nominal_delvto: f64) -> (f64, f64) {
        match self.knob {
            Knob::Threshold { volts_per_unit } => (nominal_delvto + sign * self.sigma * volts_per_unit, 1.0),
            Knob::Mobility => (nominal_delvto, (sign * self.sigma).exp()),
        }
    }
}

/// A group of n fingers moves by the spread of its size over sqrt(mult) and over sqrt(n).
/// Parameters with a zero spread are returned by name, and a cell left with no step fails.
pub fn steps(
    process: &Process,
    spreads: &LocalSpreads,
    netlist: &Netlist,
    groups: &[FingerGroup],
) -> Result<(Vec<Step>, Vec<String>)> {
    let knobs: Vec<Knob> = process
        .local_parameters
        .iter()
        .map(|parameter| knob(&parameter.name, parameter.kind, &parameter.unit))
        .collect::<Result<_>>()?;
    let mut steps = Vec::new();
    let mut skipped = Vec::new();
    for (index, group) in groups.iter().enumerate() {
        let size = spreads.size(&group.device, group.width_um, group.length_um)?;
        if size.sigma.len() != knobs.len() {
            bail!("{} has {} spreads for {} local parameters", size.label(), size.sigma.len(), knobs.len());
        }
        for ((parameter, &knob), &spread) in process.local_parameters.iter().zip(&knobs).zip(&size.sigma) {
            if !(spread.is_finite() && spread >= 0.0) {
                bail!("{} has a spread of {spread} {} in {}", size.label(), parameter.unit, parameter.name);
            }
            if spread == 0.0 {
                skipped.push(format!("{} of {}", parameter.name, group.label(netlist)));
                continue;
            }
            let sigma = spread / group.mult.sqrt() / (group.fingers.len() as f64).sqrt();
            steps.push(Step { group: index, parameter: parameter.name.clone(), knob, sigma });
        }
    }
    if steps.is_empty() {
        bail!("no local parameter varies on {}, all have a zero spread ({})", netlist.cell, skipped.join(", "));
    }
    Ok((steps, skipped))
}

// EARLY AND LATE

/// Changes (up, down) are at plus and minus one sigma of each step.
pub fn late_early(changes: &[(f64, f64)]) -> Result<(f64, f64)> {
    if changes.is_empty() {
        bail!("no step was run, so there is no late or early sigma");
    }
    let mut late = 0.0;
    let mut early = 0.0;
    for &(up, down) in changes {
        if !(up.is_finite() && down.is_finite()) {
            bail!("a change of {up} up and {down} down is not finite");
        }
        let late_step = up.max(down).max(0.0);
        let early_step = (-up).max(-down).max(0.0);
        late += late_step * late_step;
        early += early_step * early_step;
    }
    Ok((late.sqrt(), early.sqrt()))
}

// ROUTE

/// One shifted deck, with the values written into its first moved finger and read back
#[derive(Debug, Clone, PartialEq)]
pub struct StepRun {
    pub step: usize,
    pub sign: f64,
    pub finger: String,
    pub delvto: (f64, f64),
    pub mulu0: (f64, f64),
    pub timing: [f64; 4],
}

/// Changes are per step, (up, down) for each quantity, in s.
#[derive(Debug, Clone, PartialEq)]
pub struct RouteResult {
    pub plan: Plan,
    pub state: usize,
    pub nominal: Measured,
    /// The kit's own delvto of every transistor, in V
    pub delvto: Vec<f64>,
    pub runs: Vec<StepRun>,
    pub changes: Vec<[(f64, f64); 4]>,
}

impl RouteResult {
    pub fn late_early(&self, quantity: usize) -> Result<(f64, f64)> {
        let changes: Vec<(f64, f64)> = self.changes.iter().map(|change| change[quantity]).collect();
        late_early(&changes)
    }
}

pub struct Route<'a> {
    pub setup: &'a Setup<'a>,
    pub netlist: Netlist,
    pub groups: Vec<FingerGroup>,
    pub steps: Vec<Step>,
    pub skipped: Vec<String>,
    shifted: PathBuf,
}

fn holds(read: f64, written: f64) -> bool {
    (read - written).abs() <= READBACK_TOLERANCE * written.abs() + READBACK_FLOOR
}

impl<'a> Route<'a> {
    pub fn new(setup: &'a Setup<'a>, cell: &str, spreads: &LocalSpreads) -> Result<Route<'a>> {
        let process = setup.process;
        let netlist = Netlist::read(&process.cell_netlists, cell)?;
        let devices = netlist.device_names(process)?;
        let groups = group_fingers(&netlist, &devices, &multipliers(&netlist)?)?;
        let (steps, skipped) = steps(process, spreads, &netlist, &groups).with_context(|| format!("cell {cell}"))?;
        let mut models: Vec<String> = netlist.transistors.iter().map(|t| t.model.clone()).collect();
        models.sort();
        models.dedup();
        let shifted = write_shifted(setup.subset, &models, &setup.folder)?;
        Ok(Route { setup, netlist, groups, steps, skipped, shifted })
    }

    fn bench<'b>(&'b self, netlist: &'b Netlist, arc: &'b Arc, state: usize) -> StateBench<'b> {
        StateBench { setup: self.setup, netlist, arc, state }
    }

    /// The cell with the kit's subcircuits, and each transistor's own delvto read back
    pub fn nominal(
        &self,
        session: &mut Session,
        arc: &Arc,
        state: usize,
        plan: &Plan,
    ) -> Result<std::result::Result<(Measured, Vec<f64>), Shortfall>> {
        let bench = self.bench(&self.netlist, arc, state);
        let name = format!("nominal run of {}", bench.label());
        session.load(&bench.write(plan)?).with_context(|| name.clone())?;
        let mut delvto = Vec::new();
        for transistor in &self.netlist.transistors {
            delvto.push(session.instance_value(&self.netlist.device_path(transistor), "delvto")?);
        }
        let waveforms = bench.transient(session, plan).with_context(|| name.clone())?;
        Ok(bench.measure(&waveforms, plan).with_context(|| name)?.map(|measured| (measured, delvto)))
    }

    /// The cell's subcircuit under `name`, with the fingers of `moved` on the shifted copy,
    /// each with its (delvto, mulu0)
    fn shifted_block(&self, name: &str, moved: &[(usize, f64, f64)]) -> Result<String> {
        let mut block = String::new();
        for line in self.netlist.block.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) {
                if words.get(1) != Some(&self.netlist.cell.as_str()) {
                    bail!("line `{line}` does not open subcircuit {}", self.netlist.cell);
                }
                let ports = words[2..].join(" ");
                block.push_str(&format!(".subckt {name} {ports}\n"));
                continue;
            }
            let first = words.first().copied().unwrap_or("");
            let Some(&(index, delvto, mulu0)) =
                moved.iter().find(|(index, _, _)| self.netlist.transistors[*index].name == first)
            else {
                block.push_str(line);
                block.push('\n');
                continue;
            };
            let model = &self.netlist.transistors[index].model;
            let mut words: Vec<String> = words.iter().map(|word| word.to_string()).collect();
            if words.get(5) != Some(model) {
                bail!("line `{line}` does not name its model {model} after four nodes");
            }
            words[5] = shifted_name(model);
            block.push_str(&format!(
                "{} {DELVTO_PARAMETER}={delvto:.12e} {MOBILITY_PARAMETER}={mulu0:.12e}\n",
                words.join(" ")
            ));
        }
        Ok(block)
    }

    /// Every step at plus and minus one sigma, each on its own copy of the cell in one deck
    /// with a nominal copy 0, so that all copies share their timepoints. A run that falls
    /// short returns its shortfall, so that the caller can widen the plan for all runs of the
    /// point.
    pub fn run(
        &self,
        session: &mut Session,
        arc: &Arc,
        state: usize,
        plan: &Plan,
    ) -> Result<std::result::Result<RouteResult, Shortfall>> {
        let (nominal, delvto) = match self.nominal(session, arc, state, plan)? {
            Ok(found) => found,
            Err(shortfall) => return Ok(Err(shortfall)),
        };

        // COPIES
        let mut blocks = format!(".include \"{}\"\n", self.shifted.display());
        let mut subcircuits = Vec::new();
        let mut written = Vec::new();
        for (step_index, step) in self.steps.iter().enumerate() {
            let group = &self.groups[step.group];
            for sign in [1.0, -1.0] {
                let moved: Vec<(usize, f64, f64)> = group
                    .fingers
                    .iter()
                    .map(|&finger| {
                        let (written_delvto, written_mulu0) = step.values(sign, delvto[finger]);
                        (finger, written_delvto, written_mulu0)
                    })
                    .collect();
                let name = format!("{}__upkeep_copy{}", self.netlist.cell, subcircuits.len() + 1);
                blocks.push_str(&self.shifted_block(&name, &moved)?);
                subcircuits.push(name);
                written.push((step_index, step, group, sign, moved[0]));
            }
        }
        let bench = self.bench(&self.netlist, arc, state);
        let sigma_plan = plan.sigma();
        session.load(&bench.write_copies(&sigma_plan, &subcircuits, &blocks)?).context("deck of shifted copies")?;

        // READ BACK
        let mut runs = Vec::new();
        for (index, &(step_index, step, group, sign, (finger, written_delvto, written_mulu0))) in
            written.iter().enumerate()
        {
            let copy = index + 1;
            let name = format!("copy {copy}, {} of {} at {sign:+} sigma", step.parameter, group.label(&self.netlist));
            let transistor = &self.netlist.transistors[finger];
            let path = copy_path(&self.netlist.device_path(transistor), copy);
            let read_delvto = session.instance_value(&path, "delvto").with_context(|| name.clone())?;
            let read_mulu0 = session.instance_value(&path, "mulu0").with_context(|| name.clone())?;
            if !(holds(read_delvto, written_delvto) && holds(read_mulu0, written_mulu0)) {
                bail!(
                    "{name}: {} reads back delvto {read_delvto:.9e} V and mulu0 {read_mulu0:.9e}, where \
                     {written_delvto:.9e} V and {written_mulu0:.9e} were written",
                    transistor.name
                );
            }
            if let Some(other) = (0..self.netlist.transistors.len()).find(|index| !group.fingers.contains(index)) {
                let still = &self.netlist.transistors[other];
                let read = session.instance_value(&copy_path(&self.netlist.device_path(still), copy), "delvto")?;
                if !holds(read, delvto[other]) {
                    bail!("{name}: {} moved to delvto {read:.9e} V from {:.9e} V", still.name, delvto[other]);
                }
            }
            runs.push(StepRun {
                step: step_index,
                sign,
                finger: transistor.name.clone(),
                delvto: (written_delvto, read_delvto),
                mulu0: (written_mulu0, read_mulu0),
                timing: [0.0; 4],
            });
        }

        // ONE TRANSIENT
        let waveforms =
            bench.transient_copies(session, &sigma_plan, subcircuits.len() + 1).context("deck of shifted copies")?;
        let mut timing = Vec::new();
        for (copy, waveforms) in waveforms.iter().enumerate() {
            let name = match copy {
                0 => "copy 0 at nominal".to_string(),
                _ => format!("copy {copy}"),
            };
            match bench.measure(waveforms, &sigma_plan).with_context(|| name.clone())? {
                Ok(measured) => timing.push(measured.timing),
                Err(shortfall) => {
                    return Ok(Err(Shortfall {
                        reason: format!("{name}: {}", shortfall.reason),
                        measured: shortfall.measured,
                    }))
                }
            }
        }
        for (index, run) in runs.iter_mut().enumerate() {
            run.timing = timing[index + 1];
        }
        let changes = (0..self.steps.len())
            .map(|index| {
                let (up, down) = (&timing[1 + 2 * index], &timing[2 + 2 * index]);
                std::array::from_fn(|quantity| {
                    (up[quantity] - timing[0][quantity], down[quantity] - timing[0][quantity])
                })
            })
            .collect();
        Ok(Ok(RouteResult { plan: *plan, state, nominal, delvto, runs, changes }))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bpv::local_spreads::{LocalSize, SizeUse};
    use crate::process::default_path;

    const CELL: &str = "\
.subckt test_cell A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 mid A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y A mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 Y A mid VPB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u mult=2
X8 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u mult=2
X9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
";

    fn process() -> Process {
        Process::load(&default_path()).unwrap()
    }

    fn netlist() -> Netlist {
        Netlist::parse(CELL, "test_cell").unwrap()
    }

    fn groups() -> Vec<FingerGroup> {
        let netlist = netlist();
        let devices = netlist.device_names(&process()).unwrap();
        group_fingers(&netlist, &devices, &multipliers(&netlist).unwrap()).unwrap()
    }

    fn size(device: &str, width_um: f64, sigma: Vec<f64>) -> LocalSize {
        LocalSize {
            device: device.into(),
            width_um,
            length_um: 0.15,
            size_use: SizeUse::Cell,
            sigma,
            target: [1.0, 0.01],
            fit_error: [0.0, 0.0],
        }
    }

    fn spreads(nfet: Vec<f64>) -> LocalSpreads {
        LocalSpreads {
            corner: "tt_025C_1v80".into(),
            section: "tt_mm".into(),
            sizes: vec![
                size("nfet_01v8", 0.65, nfet),
                size("nfet_01v8", 0.42, vec![40.0, 0.0]),
                size("pfet_01v8_hvt", 1.0, vec![9.0, 0.0]),
            ],
        }
    }

    // GROUPS

    #[test]
    fn parallel_fingers_group_in_either_source_and_drain_order() {
        let groups = groups();
        let fingers: Vec<Vec<usize>> = groups.iter().map(|group| group.fingers.clone()).collect();
        assert_eq!(fingers, [vec![0, 1, 9], vec![2], vec![3, 4], vec![5], vec![6], vec![7, 8]]);
        assert_eq!(groups[5].mult, 2.0);
        assert_eq!(groups[0].device, "pfet_01v8_hvt");
        assert!((groups[2].width_um - 0.65).abs() < 1e-12);
    }

    #[test]
    fn fingers_apart_by_mult_or_a_garbled_mult_do_not_group() {
        let text = CELL.replace("l=150000u mult=2\nX8", "l=150000u mult=3\nX8");
        let netlist = Netlist::parse(&text, "test_cell").unwrap();
        let devices = netlist.device_names(&process()).unwrap();
        let groups = group_fingers(&netlist, &devices, &multipliers(&netlist).unwrap()).unwrap();
        assert_eq!(groups.len(), 7);

        // The netlist reader refuses a garbled mult itself, so the block is garbled after reading.
        let mut netlist = Netlist::parse(CELL, "test_cell").unwrap();
        netlist.block = netlist.block.replace("mult=2\nX8", "mult=2x\nX8");
        assert!(format!("{:#}", multipliers(&netlist).unwrap_err()).contains("mult of X7"));
        let fraction = CELL.replace("mult=2\nX8", "mult=0.5\nX8");
        assert!(multipliers(&Netlist::parse(&fraction, "test_cell").unwrap()).is_err());
    }

    // STEPS

    #[test]
    fn step_is_the_spread_over_root_mult_and_root_fingers() {
        let process = process();
        let netlist = netlist();
        let groups = groups();
        let (steps, skipped) = steps(&process, &spreads(vec![30.0, 0.02]), &netlist, &groups).unwrap();
        let sigma = |group: usize, parameter: &str| {
            steps.iter().find(|s| s.group == group && s.parameter == parameter).map(|s| s.sigma)
        };
        assert!((sigma(0, "Vfb").unwrap() - 9.0 / 3f64.sqrt()).abs() < 1e-12);
        assert!((sigma(2, "Vfb").unwrap() - 30.0 / 2f64.sqrt()).abs() < 1e-12);
        assert!((sigma(2, "mu0").unwrap() - 0.02 / 2f64.sqrt()).abs() < 1e-12);
        assert!((sigma(5, "Vfb").unwrap() - 30.0 / 2.0).abs() < 1e-12);
        assert!((sigma(3, "Vfb").unwrap() - 40.0).abs() < 1e-12);
        assert_eq!(sigma(3, "mu0"), None);
        assert_eq!(skipped.len(), 3);
        assert!(skipped[0].starts_with("mu0 of pfet_01v8_hvt 1 x 0.15 um (X0 X1 X9)"), "{skipped:?}");
    }

    #[test]
    fn step_values_move_delvto_in_volts_or_mulu0_by_its_exponent() {
        let threshold = Step {
            group: 0,
            parameter: "Vfb".into(),
            knob: knob("Vfb", ParameterKind::Additive, "mV").unwrap(),
            sigma: 20.0,
        };
        let (delvto, mulu0) = threshold.values(-1.0, -0.0103);
        assert!((delvto - (-0.0303)).abs() < 1e-15 && mulu0 == 1.0);
        let mobility = Step { knob: Knob::Mobility, parameter: "mu0".into(), sigma: 0.05, ..threshold };
        let (delvto, mulu0) = mobility.values(1.0, -0.0103);
        assert!(delvto == -0.0103 && (mulu0 - 0.05f64.exp()).abs() < 1e-15);
        assert!(knob("Vfb", ParameterKind::Additive, "nm").is_err());
        assert!(knob("mu0", ParameterKind::Ratio, "%").is_err());
        assert!(knob("Vtl", ParameterKind::Additive, "mV").is_err());
    }

    #[test]
    fn missing_size_or_no_varied_parameter_fails() {
        let process = process();
        let netlist = netlist();
        let groups = groups();
        let mut short = spreads(vec![30.0, 0.0]);
        short.sizes.remove(1);
        let error = format!("{:#}", steps(&process, &short, &netlist, &groups).unwrap_err());
        assert!(error.contains("nfet_01v8 of 0.42 x 0.15 um"), "{error}");

        let mut zero = spreads(vec![0.0, 0.0]);
        for size in &mut zero.sizes {
            size.sigma = vec![0.0, 0.0];
        }
        let error = steps(&process, &zero, &netlist, &groups).unwrap_err().to_string();
        assert!(error.contains("no local parameter varies on test_cell"), "{error}");
    }

    #[test]
    fn garbled_spreads_file_fails() {
        let process = process();
        let text = spreads(vec![30.0, 0.0]).to_toml(&process, "test").unwrap();
        let garbled = text.replacen("Vfb = \"3.000000000e1 mV\"", "Vfb = \"3.0e1 mX\"", 1);
        assert_ne!(garbled, text);
        assert!(LocalSpreads::parse(&garbled, &process).is_err());
        assert!(LocalSpreads::parse(&text.replacen("[[size]]", "[[size]\n", 1), &process).is_err());
    }

    // EARLY AND LATE

    #[test]
    fn late_and_early_take_each_sign_in_either_order() {
        for changes in [[(3.0, -1.0)], [(-1.0, 3.0)]] {
            assert_eq!(late_early(&changes).unwrap(), (3.0, 1.0));
        }
        for changes in [[(-2.0, -0.5)], [(-0.5, -2.0)]] {
            assert_eq!(late_early(&changes).unwrap(), (0.0, 2.0));
        }
        for changes in [[(0.4, 0.1)], [(0.1, 0.4)]] {
            assert_eq!(late_early(&changes).unwrap(), (0.4, 0.0));
        }
    }

    #[test]
    fn late_and_early_add_in_quadrature() {
        let (late, early) = late_early(&[(3.0, -1.0), (-2.0, 4.0), (0.0, 0.0)]).unwrap();
        assert!((late - 5.0).abs() < 1e-12 && (early - 5f64.sqrt()).abs() < 1e-12, "{late} {early}");
    }

    #[test]
    fn late_and_early_refuse_no_step_or_a_nan() {
        assert!(late_early(&[]).is_err());
        assert!(late_early(&[(f64::NAN, 1.0)]).is_err());
        assert!(late_early(&[(1.0, f64::INFINITY)]).is_err());
    }

    // DECK

    #[test]
    fn read_back_holds_just_inside_its_tolerance() {
        assert!(holds(0.0123 * (1.0 + 0.9e-9), 0.0123));
        assert!(!holds(0.0123 * (1.0 + 1.1e-9), 0.0123));
        assert!(holds(0.5e-12, 0.0));
        assert!(!holds(2e-12, 0.0));
    }
}
