use std::path::Path;

use anyhow::{bail, Result};

use super::proof::SWEEP_MARGIN;
use super::sampling::sample_sigma;
use crate::device::{Bench, Measures, MEASURE_NAMES};
use crate::kit::subset::write_subset;
use crate::process::{Corner, Device, Process};
use crate::spice::Session;

#[derive(Debug, Clone)]
pub struct Targets {
    pub device: String,
    pub samples: usize,
    pub first_seed: u64,
    /// In the units of `Measures::e`
    pub mean: [f64; 4],
    pub sigma: [f64; 4],
}

/// The kit draws its AGAUSS values at load, so each sample sets its seed and loads the deck again.
pub fn kit_targets(
    session: &mut Session,
    process: &Process,
    device: &Device,
    corner: &Corner,
    folder: &Path,
    samples: usize,
    first_seed: u64,
) -> Result<Targets> {
    let subset = write_subset(process, &process.target_section)?;
    let mut bench = Bench::write(process, device, corner, &subset, folder)?;
    let mut values: [Vec<f64>; 4] = Default::default();
    let mut failures: [Vec<String>; 4] = Default::default();

    for seed in first_seed..first_seed + samples as u64 {
        session.command(&format!("setseed {seed}"))?;
        session.load(&bench.deck)?;
        let measures = bench.measure_each(session, process, process.measure.gate_step)?;
        if bench.window.is_none() {
            if let [Ok(vtr), Ok(vts), _, _] = &measures {
                let first = Measures { vtr: *vtr, vts: *vts, idr: 0.0, ids: 0.0 };
                bench.narrow_sweep(&first, SWEEP_MARGIN, process.measure.gate_step);
            }
        }
        for (index, measure) in measures.into_iter().enumerate() {
            match measure {
                Ok(value) => values[index].push(if index < 2 { value * 1e3 } else { value.ln() }),
                Err(error) => failures[index].push(format!("seed {seed}: {error:#}")),
            }
        }
    }

    let mut mean = [0.0; 4];
    let mut sigma = [0.0; 4];
    for index in 0..4 {
        if !failures[index].is_empty() {
            bail!(
                "target sigma({}) of {}: the measure could not be taken in {} of {} samples, first {}",
                MEASURE_NAMES[index],
                device.name,
                failures[index].len(),
                samples,
                failures[index][0]
            );
        }
        sigma[index] = sample_sigma(&values[index])?;
        mean[index] = values[index].iter().sum::<f64>() / values[index].len() as f64;
    }
    Ok(Targets { device: device.name.clone(), samples, first_seed, mean, sigma })
}
