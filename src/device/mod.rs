use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kit::subset::Subset;
use crate::process::{Corner, Device, Geometry, Polarity, Process};
use crate::spice::{deck, Session};
use crate::variation::Instance;

// MEASURES

pub const MEASURE_NAMES: [&str; 4] = ["Vtr", "Vts", "ln Idr", "ln Ids"];
pub const MEASURE_UNITS: [&str; 4] = ["mV", "mV", "ln", "ln"];

/// Thresholds in V and currents in A, all as magnitudes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measures {
    pub vtr: f64,
    pub vts: f64,
    pub idr: f64,
    pub ids: f64,
}

impl Measures {
    /// Thresholds in mV.
    pub fn e(&self) -> [f64; 4] {
        [self.vtr * 1e3, self.vts * 1e3, self.idr.ln(), self.ids.ln()]
    }
}

/// Interpolates ln(Id) between the two sweep points around the crossing.
pub fn threshold(gate: &[f64], current: &[f64], target: f64) -> Result<f64> {
    if gate.len() != current.len() || gate.len() < 2 {
        bail!("threshold sweep has {} gate and {} current points", gate.len(), current.len());
    }
    for index in 1..gate.len() {
        let (low, high) = (current[index - 1].abs(), current[index].abs());
        if low < target && high >= target {
            if low <= 0.0 {
                bail!("threshold sweep holds a zero current just below the target");
            }
            let (log_low, log_high, log_target) = (low.ln(), high.ln(), target.ln());
            let fraction = (log_target - log_low) / (log_high - log_low);
            let (gate_low, gate_high) = (gate[index - 1].abs(), gate[index].abs());
            return Ok(gate_low + fraction * (gate_high - gate_low));
        }
    }
    bail!(
        "drain current never crosses {:.4e} A between |Vgs| = {:.4} V and {:.4} V",
        target,
        gate[0].abs(),
        gate[gate.len() - 1].abs()
    )
}

// BENCH

pub struct Bench {
    pub device: Device,
    pub corner: Corner,
    pub long: Geometry,
    pub short: Geometry,
    pub deck: PathBuf,
    /// Magnitudes in V, the full supply range when unset.
    pub window: Option<[f64; 2]>,
}

impl Bench {
    pub fn write(process: &Process, device: &Device, corner: &Corner, subset: &Subset, folder: &Path) -> Result<Bench> {
        let long = geometry(process, "wide_long")?;
        let short = geometry(process, "wide_short")?;
        let sign = polarity_sign(device.polarity);
        let mut values = BTreeMap::new();
        values.insert("device", device.name.clone());
        values.insert("corner", corner.name.clone());
        values.insert("subset", subset.path.display().to_string());
        values.insert("section", subset.section.clone());
        values.insert("temperature", format!("{}", corner.temperature));
        values.insert("subcircuit", device.subcircuit.clone());
        values.insert("long_width", format!("{}", long.width_um));
        values.insert("long_length", format!("{}", long.length_um));
        values.insert("short_width", format!("{}", short.width_um));
        values.insert("short_length", format!("{}", short.length_um));
        values.insert("drain", format!("{}", sign * process.measure.threshold_drain));
        let name = format!("device_{}_{}.sp", device.name, subset.section);
        let deck = deck::write_deck("device.sp", &values, folder, &name)?;
        Ok(Bench { device: device.clone(), corner: corner.clone(), long, short, deck, window: None })
    }

    /// Keeps the full sweep's grid of gate steps, so that the interpolation points don't move.
    pub fn narrow_sweep(&mut self, measures: &Measures, margin: f64, gate_step: f64) {
        let low = (measures.vtr.min(measures.vts) - margin).max(0.0);
        let high = (measures.vtr.max(measures.vts) + margin).min(self.corner.supply);
        let low = (low / gate_step).floor() * gate_step;
        self.window = Some([low, high]);
    }

    pub fn instance(&self, geometry: &Geometry) -> String {
        let top = if geometry.name == self.long.name { "xlong" } else { "xshort" };
        format!("m.{top}.m{}", self.device.subcircuit.to_ascii_lowercase())
    }

    pub fn geometries(&self) -> [&Geometry; 2] {
        [&self.long, &self.short]
    }

    pub fn instances(&self) -> Vec<Instance> {
        self.geometries()
            .map(|geometry| Instance {
                path: self.instance(geometry),
                device: self.device.name.clone(),
                length_um: geometry.length_um,
            })
            .to_vec()
    }

    pub fn measure(&self, session: &mut Session, process: &Process, gate_step: f64) -> Result<Measures> {
        let [vtr, vts, idr, ids] = self.measure_each(session, process, gate_step)?;
        Ok(Measures { vtr: vtr?, vts: vts?, idr: idr?, ids: ids? })
    }

    /// A measure that can't be taken fails only its own figure, and a failed simulation fails all four.
    pub fn measure_each(&self, session: &mut Session, process: &Process, gate_step: f64) -> Result<[Result<f64>; 4]> {
        let sign = polarity_sign(self.device.polarity);
        let supply = self.corner.supply;

        let drain = sign * process.measure.threshold_drain;
        session.command(&format!("alter vlong dc = {drain}"))?;
        session.command(&format!("alter vshort dc = {drain}"))?;
        let [low, high] = self.window.unwrap_or([0.0, supply]);
        session.analyse(&format!("dc vgate {} {} {}", sign * low, sign * high, sign * gate_step))?;
        let gate = session.vector("v-sweep")?;
        let long_current = session.vector("vlong#branch")?;
        let short_current = session.vector("vshort#branch")?;
        let per_square = process.measure.threshold_current_per_square;
        let vtr = threshold(&gate, &long_current, per_square * self.long.width_um / self.long.length_um)
            .with_context(|| format!("Vtr of {} at {}", self.device.name, self.corner.name));
        let vts = threshold(&gate, &short_current, per_square * self.short.width_um / self.short.length_um)
            .with_context(|| format!("Vts of {} at {}", self.device.name, self.corner.name));

        session.command(&format!("alter vlong dc = {}", sign * supply))?;
        session.command(&format!("alter vshort dc = {}", sign * supply))?;
        session.command(&format!("alter vgate dc = {}", sign * supply))?;
        session.analyse("op")?;
        let saturation = |source: &str, session: &mut Session| -> Result<f64> {
            let current = session.scalar(&format!("{source}#branch"))?.abs();
            if current <= 0.0 {
                bail!("saturation current through {source} of {} is not positive", self.device.name);
            }
            Ok(current)
        };
        let idr = saturation("vlong", session);
        let ids = saturation("vshort", session);
        session.command("alter vgate dc = 0")?;
        Ok([vtr, vts, idr, ids])
    }
}

/// `meas` interpolates the current linearly, which at a step of 0.1 mV differs from the log
/// interpolation by far less than the bound.
pub fn meas_thresholds(bench: &Bench, session: &mut Session, process: &Process, step: f64) -> Result<(f64, f64)> {
    let sign = polarity_sign(bench.device.polarity);
    let drain = sign * process.measure.threshold_drain;
    session.command(&format!("alter vlong dc = {drain}"))?;
    session.command(&format!("alter vshort dc = {drain}"))?;
    session.analyse(&format!("dc vgate 0 {} {}", sign * bench.corner.supply, sign * step))?;
    let per_square = process.measure.threshold_current_per_square;
    let mut thresholds = Vec::new();
    for (source, geometry) in [("vlong", &bench.long), ("vshort", &bench.short)] {
        let current = session.vector(&format!("{source}#branch"))?;
        let direction = current.last().copied().unwrap_or(0.0).signum();
        let target = direction * per_square * geometry.width_um / geometry.length_um;
        let name = format!("upkeep_{source}_threshold");
        session.command(&format!("meas dc {name} when {source}#branch={target:.9e}"))?;
        thresholds.push(session.scalar(&name)?.abs());
    }
    Ok((thresholds[0], thresholds[1]))
}

fn geometry(process: &Process, name: &str) -> Result<Geometry> {
    process
        .geometries
        .iter()
        .find(|geometry| geometry.name == name)
        .cloned()
        .with_context(|| format!("process file has no geometry {name}"))
}

pub fn polarity_sign(polarity: Polarity) -> f64 {
    match polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn threshold_interpolates_log_current() {
        let gate = [0.40, 0.41, 0.42];
        let current = [1e-8, 1e-7, 1e-6];
        let value = threshold(&gate, &current, 10f64.powf(-6.5)).unwrap();
        assert!((value - 0.415).abs() < 1e-12);
    }

    #[test]
    fn threshold_reads_magnitudes_of_a_pmos_sweep() {
        let gate = [-0.40, -0.41];
        let current = [-1e-8, -1e-6];
        let value = threshold(&gate, &current, 1e-7).unwrap();
        assert!((value - 0.405).abs() < 1e-12);
    }

    #[test]
    fn threshold_without_crossing_fails() {
        assert!(threshold(&[0.0, 0.1], &[1e-12, 1e-11], 1e-7).is_err());
        assert!(threshold(&[0.0], &[1e-12], 1e-7).is_err());
        assert!(threshold(&[0.0, 0.1], &[1e-12], 1e-7).is_err());
    }
}
