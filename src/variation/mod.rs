use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::process::{Oxide, Process};
use crate::spice::Session;

pub mod groups;

pub use groups::{transistor_groups, Finger, GroupPerturber, TransistorGroup};

// POINTS

/// Values per device type in the process file's parameter order and units (Vfb mV, dL nm,
/// mu0 ln, Vtl mV), and ln of the oxide ratio. A device type that is not listed stays at nominal.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Point {
    pub devices: BTreeMap<String, Vec<f64>>,
    pub ln_oxide: f64,
}

impl Point {
    pub fn nominal() -> Point {
        Point::default()
    }

    pub fn device(device: &str, values: Vec<f64>, ln_oxide: f64) -> Point {
        Point { devices: BTreeMap::from([(device.to_string(), values)]), ln_oxide }
    }

    /// Index `parameters.len()` is the oxide.
    pub fn single(process: &Process, device: &str, index: usize, value: f64) -> Point {
        let mut values = vec![0.0; process.parameters.len()];
        let mut ln_oxide = 0.0;
        if index == process.parameters.len() {
            ln_oxide = value;
        } else {
            values[index] = value;
        }
        Point::device(device, values, ln_oxide)
    }
}

pub fn threshold_shift_mv(flatband_mv: f64, rolloff_mv: f64, reference_um: f64, length_um: f64) -> f64 {
    flatband_mv + rolloff_mv * reference_um / length_um
}

// INSTANCES

/// A BSIM4 instance of a loaded deck, with its drawn length in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub path: String,
    pub device: String,
    pub length_um: f64,
}

// PERTURBER

/// Moves the instances of one loaded deck with delvto += Vfb + Vtl x (reference length / L),
/// l += dL, mulu0 x= exp(mu0) and the kit's oxide parameter. It takes the deck to be at
/// nominal when made, so make a new one after every load.
pub struct Perturber {
    instances: Vec<Instance>,
    oxide: Oxide,
    reference_length_um: f64,
    count: usize,
    positions: [usize; 4],
    oxide_applied: f64,
    moved: BTreeMap<(usize, &'static str), f64>,
}

impl Perturber {
    pub fn new(process: &Process, instances: Vec<Instance>) -> Result<Perturber> {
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
            count: process.parameters.len(),
            positions: [position("Vfb")?, position("dL")?, position("mu0")?, position("Vtl")?],
            oxide_applied: 0.0,
            moved: BTreeMap::new(),
        })
    }

    /// Alters only what changes from the last point, and puts back what this point leaves at nominal.
    pub fn apply(&mut self, session: &mut Session, point: &Point) -> Result<()> {
        for (device, values) in &point.devices {
            if values.len() != self.count {
                bail!("a point has {} values of {device} for {} process parameters", values.len(), self.count);
            }
            if !self.instances.iter().any(|instance| instance.device == *device) {
                bail!("a point moves {device}, and the deck has no instance of it");
            }
        }

        // Values of this point
        let mut targets: BTreeMap<(usize, &'static str), f64> = BTreeMap::new();
        for (index, instance) in self.instances.iter().enumerate() {
            let Some(values) = point.devices.get(&instance.device) else {
                continue;
            };
            let [flatband, length, mobility, rolloff] = self.positions.map(|p| values[p]);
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

        // Back to nominal
        let returning: Vec<(usize, &'static str)> =
            self.moved.keys().filter(|key| !targets.contains_key(key)).copied().collect();
        for (index, name) in returning {
            let instance = &self.instances[index];
            let nominal = if name == "l" { instance.length_um } else { session.nominal(&instance.path, name)? };
            session.alter(&instance.path, name, nominal)?;
        }

        // Oxide, then the new values
        if point.ln_oxide != self.oxide_applied {
            session.alterparam(&self.oxide.parameter, self.oxide.nominal_m * (point.ln_oxide.exp() - 1.0))?;
            self.oxide_applied = point.ln_oxide;
        }
        for (&(index, name), &value) in &targets {
            session.alter(&self.instances[index].path, name, value)?;
        }
        self.moved = targets;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::process::default_path;

    #[test]
    fn rolloff_scales_with_reference_over_length() {
        assert!((threshold_shift_mv(2.0, 4.0, 0.15, 0.25) - 4.4).abs() < 1e-12);
        assert!((threshold_shift_mv(2.0, 4.0, 0.15, 0.15) - 6.0).abs() < 1e-12);
        assert_eq!(threshold_shift_mv(0.0, 0.0, 0.15, 0.5), 0.0);
    }

    #[test]
    fn single_moves_one_parameter_or_the_oxide() {
        let process = Process::load(&default_path()).unwrap();
        let count = process.parameters.len();
        let point = Point::single(&process, "nfet_01v8", 1, 3.0);
        assert_eq!(point.devices["nfet_01v8"], [0.0, 3.0, 0.0, 0.0]);
        assert_eq!(point.ln_oxide, 0.0);
        let oxide = Point::single(&process, "nfet_01v8", count, 0.02);
        assert_eq!(oxide.devices["nfet_01v8"], vec![0.0; count]);
        assert_eq!(oxide.ln_oxide, 0.02);
        assert!(Point::nominal().devices.is_empty());
    }
}
