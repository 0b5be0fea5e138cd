use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::bpv::local_set::ParameterSet;
use crate::bpv::local_spreads::LocalSpreads;
use crate::cell::bench::copy_path;
use crate::cell::netlist::Netlist;
use crate::process::Process;
use crate::spice::Session;

/// Two widths, lengths or mults within this much are the same.
const SIZE_TOLERANCE: f64 = 1e-9;

// GROUPS

#[derive(Debug, Clone, PartialEq)]
pub struct Finger {
    pub name: String,
    /// The BSIM4 instance in the loaded cell deck
    pub path: String,
}

/// Parallel fingers that share gate, the unordered pair of source and drain, bulk, device type,
/// size and mult. A group moves as one, each finger by `sigma` over the square root of the count.
#[derive(Debug, Clone, PartialEq)]
pub struct TransistorGroup {
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub mult: Option<f64>,
    pub gate: String,
    /// Source and drain in sorted order
    pub ends: [String; 2],
    pub body: String,
    pub fingers: Vec<Finger>,
    /// Of one finger, in the order and units of the process file's local parameters
    pub sigma: Vec<f64>,
    /// Whether the kit's mismatch section draws each local parameter for the device type
    pub drawn: Vec<bool>,
}

impl TransistorGroup {
    pub fn label(&self) -> String {
        let first = &self.fingers[0].name;
        let size = format!("{} {} x {} um", self.device, self.width_um, self.length_um);
        let size = match self.mult {
            Some(mult) => format!("{size} mult {mult}"),
            None => size,
        };
        match self.fingers.len() {
            1 => format!("{first} {size}"),
            count => format!("{first} group of {count} {size}"),
        }
    }

    /// Each finger's move at one group sigma
    pub fn step(&self) -> Vec<f64> {
        let scale = (self.fingers.len() as f64).sqrt();
        self.sigma.iter().map(|sigma| sigma / scale).collect()
    }

    fn holds(&self, device: &str, width_um: f64, length_um: f64, mult: Option<f64>, nets: [&str; 4]) -> bool {
        let [gate, first, second, body] = nets;
        let same_mult = match (self.mult, mult) {
            (None, None) => true,
            (Some(a), Some(b)) => (a - b).abs() < SIZE_TOLERANCE,
            _ => false,
        };
        self.device == device
            && (self.width_um - width_um).abs() < SIZE_TOLERANCE
            && (self.length_um - length_um).abs() < SIZE_TOLERANCE
            && same_mult
            && self.gate == gate
            && self.ends == [first, second]
            && self.body == body
    }
}

/// Groups in the order of their first finger in the netlist. A transistor whose size the
/// local spreads do not hold fails with the cell, the instance and the size.
///
/// We read the parameter set from the kit's section again here, because the spreads carry no
/// copy of it. Loading a spreads file checks that its recorded set is the kit's, and a spread of a
/// parameter that the kit does not draw fails.
pub fn transistor_groups(netlist: &Netlist, process: &Process, spreads: &LocalSpreads) -> Result<Vec<TransistorGroup>> {
    let set = ParameterSet::read(process, &spreads.section)
        .with_context(|| format!("parameter set of the local spreads at {}", spreads.corner))?;
    let devices = netlist.device_names(process)?;
    let mut groups: Vec<TransistorGroup> = Vec::new();
    for (transistor, device) in netlist.transistors.iter().zip(devices) {
        let mut ends = [transistor.source.clone(), transistor.drain.clone()];
        ends.sort();
        let nets = [transistor.gate.as_str(), ends[0].as_str(), ends[1].as_str(), transistor.body.as_str()];
        let finger = Finger { name: transistor.name.clone(), path: netlist.device_path(transistor) };
        let (width_um, length_um, mult) = (transistor.width_um, transistor.length_um, transistor.mult);
        if let Some(group) = groups.iter_mut().find(|g| g.holds(&device, width_um, length_um, mult, nets)) {
            group.fingers.push(finger);
            continue;
        }

        let size = spreads.size(&device, width_um, length_um).with_context(|| {
            format!("cell {}, instance {} ({device} {width_um} x {length_um} um)", netlist.cell, transistor.name)
        })?;
        if size.sigma.len() != process.local_parameters.len() {
            bail!(
                "the local spreads of {} have {} values for {} local parameters",
                size.label(),
                size.sigma.len(),
                process.local_parameters.len()
            );
        }
        let drawn: Vec<bool> =
            process.local_parameters.iter().map(|parameter| set.draws(&device, &parameter.name)).collect();
        for ((parameter, sigma), drawn) in process.local_parameters.iter().zip(&size.sigma).zip(&drawn) {
            if !drawn && *sigma != 0.0 {
                bail!(
                    "the local spreads give {} a sigma({}) of {sigma} {}, which section {} does not draw",
                    size.label(),
                    parameter.name,
                    parameter.unit,
                    spreads.section
                );
            }
        }
        let scale = mult.unwrap_or(1.0).sqrt();
        groups.push(TransistorGroup {
            device,
            width_um,
            length_um,
            mult,
            gate: transistor.gate.clone(),
            ends,
            body: transistor.body.clone(),
            fingers: vec![finger],
            sigma: size.sigma.iter().map(|sigma| sigma / scale).collect(),
            drawn,
        });
    }
    Ok(groups)
}

// PERTURBER

/// Moves the fingers of one group with delvto += Vfb and mulu0 x= exp(mu0). It takes the deck
/// to be at nominal when made, so make a new one after every load.
pub struct GroupPerturber {
    count: usize,
    flatband: usize,
    mobility: usize,
    moved: BTreeMap<(String, &'static str), f64>,
}

impl GroupPerturber {
    pub fn new(process: &Process) -> Result<GroupPerturber> {
        let position = |name: &str| -> Result<usize> {
            process
                .local_parameters
                .iter()
                .position(|p| p.name == name)
                .with_context(|| format!("process file has no local parameter {name}"))
        };
        let count = process.local_parameters.len();
        if count != 2 {
            bail!("the perturber moves Vfb and mu0, and the process file has {count} local parameters");
        }
        Ok(GroupPerturber { count, flatband: position("Vfb")?, mobility: position("mu0")?, moved: BTreeMap::new() })
    }

    /// Values are in the order and units of the local parameters. Puts back what the last call
    /// moved and this one leaves at nominal.
    pub fn apply(&mut self, session: &mut Session, group: &TransistorGroup, values: &[f64]) -> Result<()> {
        self.apply_copies(session, &[(0, group, values.to_vec())])
    }

    /// Moves each group on its own copy of the top instance, as (copy, group, values), and
    /// puts back what the last call moved and this one does not.
    pub fn apply_copies(&mut self, session: &mut Session, moves: &[(usize, &TransistorGroup, Vec<f64>)]) -> Result<()> {
        let mut targets: BTreeMap<(String, &'static str), f64> = BTreeMap::new();
        for (copy, group, values) in moves {
            if values.len() != self.count {
                bail!("a move of {} has {} values for {} local parameters", group.label(), values.len(), self.count);
            }
            for finger in &group.fingers {
                let path = copy_path(&finger.path, *copy);
                let flatband_mv = values[self.flatband];
                if flatband_mv != 0.0 {
                    let value = session.nominal(&path, "delvto")? + flatband_mv * 1e-3;
                    targets.insert((path.clone(), "delvto"), value);
                }
                let mobility = values[self.mobility];
                if mobility != 0.0 {
                    let value = session.nominal(&path, "mulu0")? * mobility.exp();
                    targets.insert((path.clone(), "mulu0"), value);
                }
            }
        }
        self.settle(session, targets)
    }

    pub fn nominal(&mut self, session: &mut Session) -> Result<()> {
        self.settle(session, BTreeMap::new())
    }

    fn settle(&mut self, session: &mut Session, targets: BTreeMap<(String, &'static str), f64>) -> Result<()> {
        let returning: Vec<(String, &'static str)> =
            self.moved.keys().filter(|key| !targets.contains_key(*key)).cloned().collect();
        for (path, name) in returning {
            let nominal = session.nominal(&path, name)?;
            session.alter(&path, name, nominal)?;
        }
        for ((path, name), value) in &targets {
            session.alter(path, name, *value)?;
        }
        self.moved = targets;
        Ok(())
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
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";

    fn process() -> Process {
        Process::load(&default_path()).unwrap()
    }

    fn size(device: &str, width_um: f64, flatband_mv: f64) -> LocalSize {
        LocalSize {
            device: device.into(),
            width_um,
            length_um: 0.15,
            size_use: SizeUse::Cell,
            sigma: vec![flatband_mv, 0.0],
            target: [flatband_mv, 0.01],
            fit_error: [0.0, 0.0],
        }
    }

    fn spreads() -> LocalSpreads {
        LocalSpreads {
            corner: "tt_025C_1v80".into(),
            section: "tt_mm".into(),
            sizes: vec![
                size("nfet_01v8", 0.42, 55.0),
                size("nfet_01v8", 0.65, 32.0),
                size("pfet_01v8_hvt", 1.0, 14.0),
                size("pfet_01v8_hvt", 0.42, 22.0),
            ],
        }
    }

    fn groups_of(text: &str) -> Vec<TransistorGroup> {
        let netlist = Netlist::parse(text, "test_cell").unwrap();
        transistor_groups(&netlist, &process(), &spreads()).unwrap()
    }

    fn counts(groups: &[TransistorGroup]) -> Vec<usize> {
        groups.iter().map(|g| g.fingers.len()).collect()
    }

    #[test]
    fn clkinv_8_has_two_groups_of_8_and_12() {
        let process = process();
        let netlist = Netlist::read(&process.cell_netlists, "sky130_fd_sc_hd__clkinv_8").unwrap();
        let groups = transistor_groups(&netlist, &process, &spreads()).unwrap();
        let found: Vec<(&str, usize)> = groups.iter().map(|g| (g.device.as_str(), g.fingers.len())).collect();
        assert_eq!(found, [("pfet_01v8_hvt", 12), ("nfet_01v8", 8)]);
    }

    #[test]
    fn swapped_source_and_drain_group_together() {
        let groups = groups_of(CELL);
        assert_eq!(counts(&groups), [2, 3, 1]);
        assert_eq!(groups[1].fingers.iter().map(|f| f.name.as_str()).collect::<Vec<_>>(), ["X1", "X2", "X4"]);
        assert_eq!(groups[1].ends, ["VGND", "Y"]);
        assert_eq!(groups[1].sigma, [55.0, 0.0]);
        assert_eq!(groups[1].drawn, [true, false]);
        assert_eq!(groups[0].fingers[1].path, "m.xdut.x3.msky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(groups[1].label(), "X1 group of 3 nfet_01v8 0.42 x 0.15 um");
        let step = groups[1].step();
        assert!((step[0] - 55.0 / 3f64.sqrt()).abs() < 1e-12 && step[1] == 0.0);
    }

    #[test]
    fn a_differing_gate_net_bulk_size_or_device_splits_the_group() {
        let cases = [
            ("X4 Y A VGND", "X4 Y B VGND", "gate"),
            ("X4 Y A VGND VNB", "X4 Y A VGND VPB", "bulk"),
            ("X4 Y A VGND", "X4 Y A mid", "source"),
            (
                "VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX5",
                "VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX5",
                "width",
            ),
            ("X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt", "X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8", "device"),
        ];
        let mut sizes = spreads();
        sizes.sizes.push(size("pfet_01v8", 1.0, 14.0));
        for (from, to, what) in cases {
            let text = CELL.replace(from, to);
            assert_ne!(text, CELL, "{what}");
            let netlist = Netlist::parse(&text, "test_cell").unwrap();
            let groups = transistor_groups(&netlist, &process(), &sizes).unwrap();
            assert_eq!(groups.len(), 4, "a differing {what} gives {:?}", counts(&groups));
            assert_eq!(counts(&groups).iter().sum::<usize>(), 6, "{what}");
        }
    }

    #[test]
    fn mult_divides_sigma_and_splits_the_group() {
        let text =
            CELL.replace("X4 Y A VGND VNB sky130_fd_pr__nfet_01v8", "X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 mult=2");
        let groups = groups_of(&text);
        assert_eq!(counts(&groups), [2, 2, 1, 1]);
        assert_eq!(groups[2].fingers[0].name, "X4");
        assert_eq!(groups[2].mult, Some(2.0));
        assert!((groups[2].sigma[0] - 55.0 / 2f64.sqrt()).abs() < 1e-12);
        assert_eq!(groups[1].sigma[0], 55.0);
        assert!(groups[2].label().ends_with("mult 2"));
    }

    #[test]
    fn spread_of_a_parameter_the_kit_does_not_draw_fails() {
        let netlist = Netlist::parse(CELL, "test_cell").unwrap();
        let mut sizes = spreads();
        sizes.sizes[2].sigma[1] = 1e-9;
        let error = format!("{:#}", transistor_groups(&netlist, &process(), &sizes).unwrap_err());
        assert!(error.contains("pfet_01v8_hvt 1 x 0.15 um a sigma(mu0) of 0.000000001 ln"), "{error}");
        assert!(error.contains("which section tt_mm does not draw"), "{error}");

        sizes.section = "tt_nokit".into();
        let error = format!("{:#}", transistor_groups(&netlist, &process(), &sizes).unwrap_err());
        assert!(error.contains("no section tt_nokit"), "{error}");
    }

    #[test]
    fn size_missing_from_the_spreads_fails_with_cell_instance_and_size() {
        let text = CELL.replace(
            "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u",
            "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u",
        );
        let netlist = Netlist::parse(&text, "test_cell").unwrap();
        let error = format!("{:#}", transistor_groups(&netlist, &process(), &spreads()).unwrap_err());
        for part in ["cell test_cell", "instance X2", "nfet_01v8 0.52 x 0.15 um", "hold no nfet_01v8 of 0.52 x 0.15 um"]
        {
            assert!(error.contains(part), "`{part}` is not in: {error}");
        }
    }
}
