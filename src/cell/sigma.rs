use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use super::netlist::Netlist;
use crate::bpv::spreads::Spreads;
use crate::device::perturb::threshold_shift_mv;
use crate::process::{Oxide, Process};
use crate::spice::Session;

/// The process parameter that is one poly CD, shared by every device type of a cell.
const SHARED_PARAMETER: &str = "dL";

// CELL-LEVEL PARAMETERS

/// One cell-level parameter, with the sigma it moves on each device type in the process
/// file's order and units (Vfb mV, dL nm, mu0 ln, Vtl mV), and sigma(ln Tox).
#[derive(Debug, Clone, PartialEq)]
pub struct CellParameter {
    pub name: String,
    pub sigmas: BTreeMap<String, Vec<f64>>,
    pub oxide_ln: f64,
}

/// dL moves every device type together, each by its own sigma, with the same sign.
/// Every other process parameter moves one device type. Tox comes last. Parameters
/// whose spread is zero on every device they move are skipped and returned by name.
pub fn cell_parameters(
    process: &Process,
    spreads: &Spreads,
    devices: &[String],
) -> Result<(Vec<CellParameter>, Vec<String>)> {
    let mut parameters = Vec::new();
    let mut skipped = Vec::new();
    let zero = vec![0.0; process.parameters.len()];
    for (index, parameter) in process.parameters.iter().enumerate() {
        let groups: Vec<(String, Vec<&String>)> = if parameter.name == SHARED_PARAMETER {
            vec![(parameter.name.clone(), devices.iter().collect())]
        } else {
            devices.iter().map(|device| (format!("{} {device}", parameter.name), vec![device])).collect()
        };
        for (name, members) in groups {
            let mut sigmas = BTreeMap::new();
            for device in members {
                let solved = spreads.device(device)?;
                let mut sigma = zero.clone();
                sigma[index] = solved[index];
                sigmas.insert(device.clone(), sigma);
            }
            if sigmas.values().all(|sigma| sigma[index] == 0.0) {
                skipped.push(name);
            } else {
                parameters.push(CellParameter { name, sigmas, oxide_ln: 0.0 });
            }
        }
    }
    if spreads.oxide_sigma_ln == 0.0 {
        skipped.push("Tox".to_string());
    } else {
        parameters.push(CellParameter {
            name: "Tox".to_string(),
            sigmas: BTreeMap::new(),
            oxide_ln: spreads.oxide_sigma_ln,
        });
    }
    Ok((parameters, skipped))
}

// EARLY AND LATE

/// Late and early sigma from the changes (up, down) at +3 and -3 sigma of each parameter:
/// late_k = max(up, down, 0) / 3, early_k = max(-up, -down, 0) / 3, each summed in quadrature.
pub fn late_early(changes: &[(f64, f64)]) -> (f64, f64) {
    let mut late = 0.0;
    let mut early = 0.0;
    for &(up, down) in changes {
        let late_k = up.max(down).max(0.0) / 3.0;
        let early_k = (-up).max(-down).max(0.0) / 3.0;
        late += late_k * late_k;
        early += early_k * early_k;
    }
    (late.sqrt(), early.sqrt())
}

// PERTURBATION

#[derive(Debug, Clone)]
struct Instance {
    path: String,
    device: String,
    length_um: f64,
}

/// Applies cell-level parameters to every transistor of a loaded cell deck with the
/// definitions of the device benches, delvto += Vfb + Vtl x (reference length / L),
/// l += dL, mulu0 x= exp(mu0) and the kit's oxide parameter through `alterparam`.
///
/// Only values that change between runs are altered: those the previous run moved and
/// this one does not are put back to nominal, and the new ones are set.
pub struct Perturber {
    instances: Vec<Instance>,
    oxide: Oxide,
    reference_length_um: f64,
    positions: [usize; 4],
    oxide_applied: f64,
    moved: BTreeMap<(usize, &'static str), f64>,
}

impl Perturber {
    /// For a freshly loaded deck, with every value taken to be at its nominal.
    pub fn new(process: &Process, netlist: &Netlist) -> Result<Perturber> {
        let devices = netlist.device_names(process)?;
        let instances = netlist
            .transistors
            .iter()
            .zip(devices)
            .map(|(transistor, device)| Instance {
                path: netlist.device_path(transistor),
                device,
                length_um: transistor.length_um,
            })
            .collect();
        let position = |name: &str| -> Result<usize> {
            process
                .parameters
                .iter()
                .position(|p| p.name == name)
                .with_context(|| format!("process file has no parameter {name}"))
        };
        Ok(Perturber {
            instances,
            oxide: process.oxide.clone(),
            reference_length_um: process.rolloff_reference_um()?,
            positions: [position("Vfb")?, position("dL")?, position("mu0")?, position("Vtl")?],
            oxide_applied: 0.0,
            moved: BTreeMap::new(),
        })
    }

    /// Moves one parameter by `multiple` sigma, with everything else at nominal.
    pub fn apply(&mut self, session: &mut Session, parameter: &CellParameter, multiple: f64) -> Result<()> {
        let mut targets: BTreeMap<(usize, &'static str), f64> = BTreeMap::new();
        for (index, instance) in self.instances.iter().enumerate() {
            let Some(sigma) = parameter.sigmas.get(&instance.device) else {
                continue;
            };
            if sigma.len() <= self.positions.iter().copied().max().unwrap_or(0) {
                bail!("parameter {} holds {} sigmas", parameter.name, sigma.len());
            }
            let [flatband, length, mobility, rolloff] = self.positions.map(|p| sigma[p] * multiple);
            let shift_mv = threshold_shift_mv(flatband, rolloff, self.reference_length_um, instance.length_um);
            if shift_mv != 0.0 {
                targets.insert((index, "delvto"), session.nominal(&instance.path, "delvto")? + shift_mv * 1e-3);
            }
            if length != 0.0 {
                targets.insert((index, "l"), instance.length_um + length * 1e-3);
            }
            if mobility != 0.0 {
                targets.insert((index, "mulu0"), session.nominal(&instance.path, "mulu0")? * mobility.exp());
            }
        }

        let returning: Vec<(usize, &'static str)> =
            self.moved.keys().filter(|key| !targets.contains_key(key)).copied().collect();
        for (index, name) in returning {
            let instance = &self.instances[index];
            let nominal = if name == "l" { instance.length_um } else { session.nominal(&instance.path, name)? };
            session.alter(&instance.path, name, nominal)?;
        }
        self.set_oxide(session, parameter.oxide_ln * multiple)?;
        for (&(index, name), &value) in &targets {
            session.alter(&self.instances[index].path, name, value)?;
        }
        self.moved = targets;
        Ok(())
    }

    fn set_oxide(&mut self, session: &mut Session, ln_oxide: f64) -> Result<()> {
        if ln_oxide != self.oxide_applied {
            session.alterparam(&self.oxide.parameter, self.oxide.nominal_m * (ln_oxide.exp() - 1.0))?;
            self.oxide_applied = ln_oxide;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::process::default_path;

    fn spreads(nfet: Vec<f64>, pfet: Vec<f64>, oxide: f64) -> Spreads {
        let mut devices = BTreeMap::new();
        devices.insert("nfet_01v8".to_string(), nfet);
        devices.insert("pfet_01v8_hvt".to_string(), pfet);
        Spreads {
            temperature: 25.0,
            corner: "tt_025C_1v80".into(),
            oxide_sigma_ln: oxide,
            devices,
            targets: Default::default(),
            fit_errors: Default::default(),
        }
    }

    fn cell_devices() -> Vec<String> {
        vec!["nfet_01v8".to_string(), "pfet_01v8_hvt".to_string()]
    }

    #[test]
    fn late_and_early_take_each_sign() {
        let (late, early) = late_early(&[(3.0, -1.5)]);
        assert!((late - 1.0).abs() < 1e-12 && (early - 0.5).abs() < 1e-12);
        let (late, early) = late_early(&[(-1.5, 3.0)]);
        assert!((late - 1.0).abs() < 1e-12 && (early - 0.5).abs() < 1e-12);
        let (late, early) = late_early(&[(-6.0, -3.0)]);
        assert!(late == 0.0 && (early - 2.0).abs() < 1e-12);
        let (late, early) = late_early(&[(0.9, 0.3)]);
        assert!((late - 0.3).abs() < 1e-12 && early == 0.0);
    }

    #[test]
    fn late_and_early_add_in_quadrature() {
        let (late, early) = late_early(&[(9.0, -3.0), (-6.0, 12.0), (0.0, 0.0)]);
        assert!((late - 5.0).abs() < 1e-12, "{late}");
        assert!((early - 5f64.sqrt()).abs() < 1e-12, "{early}");
    }

    #[test]
    fn zero_spreads_are_skipped_and_named() {
        let process = Process::load(&default_path()).unwrap();
        let solved = spreads(vec![0.0, 3.0, 0.01, 3.0], vec![0.0, 2.5, 0.0, 3.0], 0.009);
        let (parameters, skipped) = cell_parameters(&process, &solved, &cell_devices()).unwrap();
        let names: Vec<&str> = parameters.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["dL", "mu0 nfet_01v8", "Vtl nfet_01v8", "Vtl pfet_01v8_hvt", "Tox"]);
        assert_eq!(skipped, ["Vfb nfet_01v8", "Vfb pfet_01v8_hvt", "mu0 pfet_01v8_hvt"]);
        let length = &parameters[0];
        assert_eq!(length.sigmas["nfet_01v8"], [0.0, 3.0, 0.0, 0.0]);
        assert_eq!(length.sigmas["pfet_01v8_hvt"], [0.0, 2.5, 0.0, 0.0]);
        assert_eq!(parameters[4].oxide_ln, 0.009);
        assert!(parameters[4].sigmas.is_empty());

        let no_oxide = spreads(vec![0.0, 3.0, 0.01, 3.0], vec![0.0, 2.5, 0.0, 3.0], 0.0);
        let (_, skipped) = cell_parameters(&process, &no_oxide, &cell_devices()).unwrap();
        assert_eq!(skipped.last().map(String::as_str), Some("Tox"));
    }

    #[test]
    fn missing_device_spreads_fail() {
        let process = Process::load(&default_path()).unwrap();
        let mut solved = spreads(vec![0.0, 3.0, 0.01, 3.0], vec![0.0, 2.5, 0.0, 3.0], 0.009);
        solved.devices.remove("pfet_01v8_hvt");
        assert!(cell_parameters(&process, &solved, &cell_devices()).is_err());
    }
}
