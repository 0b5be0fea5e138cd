use anyhow::{bail, Result};

use crate::device::Bench;
use crate::process::Process;
use crate::spice::Session;
use crate::variation::{Perturber, Point};

/// The oxide is the last parameter.
#[derive(Debug, Clone)]
pub struct Differences {
    pub nominal: [f64; 4],
    pub steps: Vec<f64>,
    pub up: Vec<[f64; 4]>,
    pub down: Vec<[f64; 4]>,
}

impl Differences {
    pub fn slope(&self, row: usize, parameter: usize) -> f64 {
        (self.up[parameter][row] - self.down[parameter][row]) / (2.0 * self.steps[parameter])
    }

    pub fn curvature(&self, row: usize, parameter: usize) -> f64 {
        let step = self.steps[parameter];
        (self.up[parameter][row] + self.down[parameter][row] - 2.0 * self.nominal[row]) / (2.0 * step * step)
    }
}

/// Steps are in each parameter's unit, the oxide last.
pub fn differences(session: &mut Session, process: &Process, bench: &Bench, steps: &[f64]) -> Result<Differences> {
    let count = process.parameters.len() + 1;
    if steps.len() != count {
        bail!("{} differencing steps for {} parameters and the oxide", steps.len(), count - 1);
    }
    if let Some(step) = steps.iter().find(|step| !(step.is_finite() && **step > 0.0)) {
        bail!("differencing step {step} is not a positive number");
    }
    let device = &bench.device.name;
    let mut perturber = Perturber::new(process, bench.instances())?;
    let mut measure = |point: &Point, session: &mut Session| -> Result<[f64; 4]> {
        perturber.apply(session, point)?;
        Ok(bench.measure(session, process, process.measure.gate_step)?.e())
    };

    let nominal = measure(&Point::nominal(), session)?;
    let mut up = Vec::new();
    let mut down = Vec::new();
    for (index, step) in steps.iter().enumerate() {
        up.push(measure(&Point::single(process, device, index, *step), session)?);
        down.push(measure(&Point::single(process, device, index, -step), session)?);
    }
    measure(&Point::nominal(), session)?;
    Ok(Differences { nominal, steps: steps.to_vec(), up, down })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slope_and_curvature_of_a_quadratic() {
        // e = 2 p + 3 p^2 around e0 = 1, step 0.5
        let e = |p: f64| 1.0 + 2.0 * p + 3.0 * p * p;
        let differences =
            Differences { nominal: [e(0.0); 4], steps: vec![0.5], up: vec![[e(0.5); 4]], down: vec![[e(-0.5); 4]] };
        assert!((differences.slope(0, 0) - 2.0).abs() < 1e-12);
        assert!((differences.curvature(0, 0) - 3.0).abs() < 1e-12);
    }
}
