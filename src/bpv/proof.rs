use std::path::Path;

use anyhow::{bail, Context, Result};

use super::sampling::{latin_hypercube, sample_sigma};
use super::spreads::Spreads;
use crate::device::{Bench, MEASURE_NAMES, MEASURE_UNITS};
use crate::kit::subset::write_subset;
use crate::process::Process;
use crate::spice::Session;
use crate::variation::{Perturber, Point};

/// Half-width of the threshold sweep around nominal, in V
pub const SWEEP_MARGIN: f64 = 0.25;

/// The proof sweeps its thresholds over this many target sigmas plus a fixed margin either side of
/// nominal, at most the caller's widest window. A Latin hypercube sample of 1000 reaches about 3.3 sigma, so a
/// spread solved twice too wide still lands inside, and anything wider fails its sample by name.
pub const PROOF_WINDOW_SIGMAS: f64 = 8.0;
/// In V
pub const PROOF_WINDOW_MARGIN: f64 = 0.01;

/// Half width in V from target sigmas of the thresholds in mV, at most `widest` V
pub fn proof_margin(threshold_sigmas_mv: &[f64], widest: f64) -> f64 {
    let largest = threshold_sigmas_mv.iter().copied().fold(0.0, f64::max);
    (PROOF_WINDOW_SIGMAS * largest * 1e-3 + PROOF_WINDOW_MARGIN).min(widest)
}

#[derive(Debug, Clone, PartialEq)]
pub struct ProofLine {
    /// A device type, or a device type and size
    pub label: String,
    pub measure: &'static str,
    pub unit: &'static str,
    pub target: f64,
    pub monte_carlo: f64,
    /// Fitted sigma over target, less one (design review DR-12)
    pub solve_miss: f64,
}

impl ProofLine {
    pub fn error(&self) -> f64 {
        self.monte_carlo / self.target - 1.0
    }

    pub fn describe(&self) -> String {
        let unit = self.unit;
        format!(
            "{:<14} {:<7} target {:.5} {unit}  monte carlo {:.5} {unit}  error {:+.2} %  solve miss {:+.2} %",
            self.label,
            self.measure,
            self.target,
            self.monte_carlo,
            self.error() * 100.0,
            self.solve_miss * 100.0
        )
    }
}

/// Lines whose error is not finite are left out, and `gate` fails on them.
pub fn worst(lines: &[ProofLine]) -> Option<&ProofLine> {
    lines.iter().filter(|line| line.error().is_finite()).max_by(|a, b| a.error().abs().total_cmp(&b.error().abs()))
}

pub fn gate(lines: &[ProofLine], bound: f64) -> Result<()> {
    if !(bound.is_finite() && bound > 0.0) {
        bail!("the device proof bound {bound} must be finite and above zero");
    }
    if lines.is_empty() {
        bail!("the device proof has no lines");
    }

    let miss = worst(lines).filter(|line| line.error().abs() > bound);
    let broken: Vec<String> =
        lines.iter().filter(|line| !line.error().is_finite()).map(|line| line.describe()).collect();
    if broken.is_empty() {
        if let Some(line) = miss {
            bail!("device sigma misses the {:.0} % bound: {}", bound * 100.0, line.describe());
        }
        return Ok(());
    }

    let finite = match (worst(lines), miss) {
        (_, Some(line)) => {
            format!("the worst finite line misses the {:.0} % bound, {}", bound * 100.0, line.describe())
        }
        (Some(line), None) => format!("the worst finite line is inside the bound, {}", line.describe()),
        (None, None) => "no line has a finite error".to_string(),
    };
    bail!(
        "device sigma has an error that is not finite in {} of {} lines, {}, and {finite}",
        broken.len(),
        lines.len(),
        broken.join(" and ")
    )
}

/// A shared parameter takes one draw for every device type, and the others draw independently per type.
pub fn device_proof(
    session: &mut Session,
    process: &Process,
    spreads: &Spreads,
    folder: &Path,
) -> Result<Vec<ProofLine>> {
    let corner = process.corner(&spreads.corner)?.clone();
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
        let targets = spreads
            .targets
            .get(&device.name)
            .with_context(|| format!("the spreads have no targets of device {}", device.name))?;
        bench.narrow_sweep(&nominal, proof_margin(&targets[..2], SWEEP_MARGIN), process.measure.gate_step);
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
                label: device.name.clone(),
                measure: MEASURE_NAMES[index],
                unit: MEASURE_UNITS[index],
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

    #[test]
    fn proof_margin_follows_the_widest_sigma_up_to_its_cap() {
        for sigmas in [[2.0, 5.0], [5.0, 2.0]] {
            assert!((proof_margin(&sigmas, 0.25) - 0.05).abs() < 1e-12);
        }
        assert!((proof_margin(&[30.0], 0.25) - 0.25).abs() < 1e-12);
        assert!((proof_margin(&[29.0], 0.25) - 0.242).abs() < 1e-12);
        assert!((proof_margin(&[], 0.25) - PROOF_WINDOW_MARGIN).abs() < 1e-12);
    }

    fn line(device: &str, monte_carlo: f64) -> ProofLine {
        ProofLine { label: device.into(), measure: "Vtr", unit: "mV", target: 1.0, monte_carlo, solve_miss: 0.0 }
    }

    fn names(error: &str, device: &str) -> bool {
        error.contains(&format!("{device:<14} Vtr"))
    }

    #[test]
    fn worst_is_the_largest_magnitude_in_either_order() {
        let lines = [line("a", 1.05), line("b", 0.93)];
        assert_eq!(worst(&lines).unwrap().label, "b");
        let lines = [line("b", 0.93), line("a", 1.05)];
        assert_eq!(worst(&lines).unwrap().label, "b");
        let lines = [line("a", 1.08), line("b", 0.95)];
        assert_eq!(worst(&lines).unwrap().label, "a");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn worst_passes_over_non_finite_errors_in_either_order() {
        for broken in [f64::NAN, f64::INFINITY, -f64::NAN] {
            let lines = [line("a", 1.05), line("b", broken)];
            assert_eq!(worst(&lines).unwrap().label, "a");
            let lines = [line("b", broken), line("a", 1.05)];
            assert_eq!(worst(&lines).unwrap().label, "a");
            assert!(worst(&[line("b", broken)]).is_none());
        }
    }

    #[test]
    fn gate_fails_just_past_the_bound() {
        assert!(gate(&[line("a", 1.0999), line("b", 0.95)], 0.10).is_ok());
        assert!(gate(&[line("a", 1.1001), line("b", 0.95)], 0.10).is_err());
        assert!(gate(&[line("a", 1.0), line("b", 0.8999)], 0.10).is_err());
        assert!(gate(&[], 0.10).is_err());
    }

    #[test]
    fn non_finite_error_fails_and_keeps_the_real_miss_in_either_order() {
        for broken in [f64::NAN, f64::INFINITY] {
            for lines in [[line("a", 1.2), line("b", broken)], [line("b", broken), line("a", 1.2)]] {
                let error = gate(&lines, 0.10).unwrap_err().to_string();
                assert!(error.contains("1 of 2 lines") && names(&error, "b"), "{error}");
                assert!(error.contains("misses the 10 % bound") && names(&error, "a"), "{error}");
            }
        }
    }

    #[test]
    fn non_finite_error_fails_beside_lines_inside_the_bound() {
        let mut zero_target = line("c", 1.0);
        zero_target.target = 0.0;
        for lines in [
            vec![line("a", 1.01), line("b", f64::NAN), zero_target.clone()],
            vec![zero_target, line("b", f64::NAN), line("a", 1.01)],
        ] {
            let error = gate(&lines, 0.10).unwrap_err().to_string();
            assert!(error.contains("2 of 3 lines") && names(&error, "b") && names(&error, "c"), "{error}");
            assert!(error.contains("inside the bound") && names(&error, "a"), "{error}");
        }
        let error = gate(&[line("b", f64::NAN)], 0.10).unwrap_err().to_string();
        assert!(error.contains("no line has a finite error"), "{error}");
    }

    #[test]
    fn bound_that_is_not_a_positive_number_fails() {
        for bound in [f64::NAN, f64::INFINITY, 0.0, -0.1] {
            assert!(gate(&[line("a", 1.0)], bound).is_err(), "bound {bound}");
        }
    }
}
