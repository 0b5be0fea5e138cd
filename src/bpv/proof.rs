use std::path::Path;

use anyhow::{bail, Result};

use super::sampling::{latin_hypercube, sample_sigma};
use super::spreads::Spreads;
use crate::device::{Bench, MEASURE_NAMES, MEASURE_UNITS};
use crate::kit::subset::write_subset;
use crate::process::Process;
use crate::spice::Session;
use crate::variation::{Perturber, Point};

/// Half-width of the threshold sweep around the nominal thresholds, in V.
pub const SWEEP_MARGIN: f64 = 0.25;

/// Monte Carlo sigma of one measure against the kit's target.
#[derive(Debug, Clone, PartialEq)]
pub struct ProofLine {
    pub device: String,
    pub measure: usize,
    pub target: f64,
    pub monte_carlo: f64,
    /// The solve's own miss on the row, which a spread held at zero leaves (DR-12).
    pub solve_miss: f64,
}

impl ProofLine {
    pub fn error(&self) -> f64 {
        self.monte_carlo / self.target - 1.0
    }

    pub fn describe(&self) -> String {
        let unit = MEASURE_UNITS[self.measure];
        format!(
            "{:<14} {:<7} target {:.5} {unit}  monte carlo {:.5} {unit}  error {:+.2} %  solve miss {:+.2} %",
            self.device,
            MEASURE_NAMES[self.measure],
            self.target,
            self.monte_carlo,
            self.error() * 100.0,
            self.solve_miss * 100.0
        )
    }
}

/// The line with the largest error in magnitude.
pub fn worst(lines: &[ProofLine]) -> Option<&ProofLine> {
    lines.iter().max_by(|a, b| a.error().abs().total_cmp(&b.error().abs()))
}

/// Fails when the worst line is past the bound, or when there is no line at all.
pub fn gate(lines: &[ProofLine], bound: f64) -> Result<()> {
    let Some(worst) = worst(lines) else {
        bail!("the device proof has no lines");
    };
    if worst.error().abs() > bound {
        bail!("device sigma misses the {:.0} % bound: {}", bound * 100.0, worst.describe());
    }
    Ok(())
}

/// Draws p from the solved spreads by Latin hypercube, applies them with `alter` on a
/// deck loaded once per device type, and measures e again. A shared parameter (dL) takes
/// one draw for every device type; the others are independent between types.
pub fn device_proof(
    session: &mut Session,
    process: &Process,
    spreads: &Spreads,
    folder: &Path,
) -> Result<Vec<ProofLine>> {
    let corner = process.typical_at(spreads.temperature)?.clone();
    let subset = write_subset(process, &corner.process)?;

    let shared: Vec<usize> = (0..process.parameters.len()).filter(|&k| process.parameters[k].shared).collect();
    let own: Vec<usize> = (0..process.parameters.len()).filter(|&k| !process.parameters[k].shared).collect();
    let dimensions = shared.len() + own.len() * process.devices.len();
    let draws = latin_hypercube(process.montecarlo_samples, dimensions, process.montecarlo_seed);

    let mut lines = Vec::new();
    for (device_index, device) in process.devices.iter().enumerate() {
        let sigmas = spreads.device(&device.name)?;
        let mut bench = Bench::write(process, device, &corner, &subset, folder)?;
        session.load(&bench.deck)?;
        let nominal = bench.measure(session, process, process.measure.gate_step)?;
        bench.narrow_sweep(&nominal, SWEEP_MARGIN, process.measure.gate_step);
        let mut perturber = Perturber::new(process, bench.instances())?;
        let mut values: [Vec<f64>; 4] = Default::default();
        let mut failures = [0usize; 4];
        let mut first_failure: [Option<String>; 4] = Default::default();

        for draw in &draws {
            let mut shifts = vec![0.0; process.parameters.len()];
            for (slot, &k) in shared.iter().enumerate() {
                shifts[k] = draw[slot] * sigmas[k];
            }
            for (slot, &k) in own.iter().enumerate() {
                shifts[k] = draw[shared.len() + device_index * own.len() + slot] * sigmas[k];
            }
            perturber.apply(session, &Point::device(&device.name, shifts, 0.0))?;
            let measures = bench.measure_each(session, process, process.measure.gate_step)?;
            for (index, measure) in measures.into_iter().enumerate() {
                match measure {
                    Ok(value) => values[index].push(if index < 2 { value * 1e3 } else { value.ln() }),
                    Err(error) => {
                        failures[index] += 1;
                        first_failure[index].get_or_insert(format!("{error:#}"));
                    }
                }
            }
        }

        let targets = spreads.targets.get(&device.name).copied();
        let misses = spreads.fit_errors.get(&device.name).copied();
        let (Some(targets), Some(misses)) = (targets, misses) else {
            bail!("the spreads file has no targets for device {}", device.name);
        };
        for index in 0..4 {
            if failures[index] > 0 {
                bail!(
                    "Monte Carlo sigma({}) of {}: the measure could not be taken in {} of {} samples, first {}",
                    MEASURE_NAMES[index],
                    device.name,
                    failures[index],
                    draws.len(),
                    first_failure[index].clone().unwrap_or_default()
                );
            }
            lines.push(ProofLine {
                device: device.name.clone(),
                measure: index,
                target: targets[index],
                monte_carlo: sample_sigma(&values[index])?,
                solve_miss: misses[index],
            });
        }
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(device: &str, monte_carlo: f64) -> ProofLine {
        ProofLine { device: device.into(), measure: 0, target: 1.0, monte_carlo, solve_miss: 0.0 }
    }

    #[test]
    fn worst_is_the_largest_magnitude_in_either_order() {
        let lines = [line("a", 1.05), line("b", 0.93)];
        assert_eq!(worst(&lines).unwrap().device, "b");
        let lines = [line("b", 0.93), line("a", 1.05)];
        assert_eq!(worst(&lines).unwrap().device, "b");
        let lines = [line("a", 1.08), line("b", 0.95)];
        assert_eq!(worst(&lines).unwrap().device, "a");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn gate_fails_just_past_the_bound() {
        assert!(gate(&[line("a", 1.0999), line("b", 0.95)], 0.10).is_ok());
        assert!(gate(&[line("a", 1.1001), line("b", 0.95)], 0.10).is_err());
        assert!(gate(&[line("a", 1.0), line("b", 0.8999)], 0.10).is_err());
        assert!(gate(&[], 0.10).is_err());
    }
}
