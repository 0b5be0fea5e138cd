use anyhow::{bail, Result};

use super::Bench;
use crate::process::Process;
use crate::spice::Session;

/// A point in process-parameter space: one value per process parameter in its unit
/// (Vfb mV, dL nm, mu0 ln, Vtl mV, in the order of the process file) and ln of the oxide ratio.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub values: Vec<f64>,
    pub ln_oxide: f64,
}

impl Point {
    pub fn nominal(process: &Process) -> Point {
        Point { values: vec![0.0; process.parameters.len()], ln_oxide: 0.0 }
    }

    /// The nominal point with one parameter moved; index `parameters.len()` is the oxide.
    pub fn single(process: &Process, index: usize, value: f64) -> Point {
        let mut point = Point::nominal(process);
        if index == process.parameters.len() {
            point.ln_oxide = value;
        } else {
            point.values[index] = value;
        }
        point
    }
}

/// The delvto shift in mV that Vfb and Vtl give a device of drawn length L (um).
pub fn threshold_shift_mv(flatband_mv: f64, rolloff_mv: f64, reference_um: f64, length_um: f64) -> f64 {
    flatband_mv + rolloff_mv * reference_um / length_um
}

/// Applies process parameters to a loaded bench through instance alters on the BSIM4
/// devices and the kit's oxide parameter. Shifts add to the kit's own values, read back first.
pub struct Perturber {
    oxide_applied: f64,
}

impl Perturber {
    pub fn new() -> Perturber {
        Perturber { oxide_applied: 0.0 }
    }

    pub fn apply(&mut self, session: &mut Session, bench: &Bench, process: &Process, point: &Point) -> Result<()> {
        if point.values.len() != process.parameters.len() {
            bail!("a point has {} values for {} process parameters", point.values.len(), process.parameters.len());
        }
        let value = |name: &str| -> Result<f64> {
            let index = process.parameters.iter().position(|p| p.name == name);
            match index {
                Some(index) => Ok(point.values[index]),
                None => bail!("process file has no parameter {name}"),
            }
        };
        let flatband_mv = value("Vfb")?;
        let length_nm = value("dL")?;
        let mobility_ln = value("mu0")?;
        let rolloff_mv = value("Vtl")?;
        let reference_length = process.rolloff_reference_um()?;

        if point.ln_oxide != self.oxide_applied {
            let oxide = &process.oxide;
            session.alterparam(&oxide.parameter, oxide.nominal_m * (point.ln_oxide.exp() - 1.0))?;
            self.oxide_applied = point.ln_oxide;
        }

        for geometry in bench.geometries() {
            let instance = bench.instance(geometry);
            let delvto = session.nominal(&instance, "delvto")?;
            let shift_mv = threshold_shift_mv(flatband_mv, rolloff_mv, reference_length, geometry.length_um);
            session.alter(&instance, "delvto", delvto + shift_mv * 1e-3)?;
            session.alter(&instance, "l", geometry.length_um + length_nm * 1e-3)?;
            let mulu0 = session.nominal(&instance, "mulu0")?;
            session.alter(&instance, "mulu0", mulu0 * mobility_ln.exp())?;
        }
        Ok(())
    }
}

impl Default for Perturber {
    fn default() -> Self {
        Perturber::new()
    }
}
