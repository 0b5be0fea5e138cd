use std::collections::BTreeMap;

use anyhow::{bail, Result};

use crate::bpv::spreads::Spreads;
use crate::process::Process;
use crate::variation::Point;

/// Cells are differenced at plus and minus this many sigma.
pub const MULTIPLE: f64 = 3.0;

// CELL-LEVEL PARAMETERS

/// Sigmas per device type in the process file's order and units, with every entry but the
/// parameter's own at zero.
#[derive(Debug, Clone, PartialEq)]
pub struct CellParameter {
    pub name: String,
    pub sigmas: BTreeMap<String, Vec<f64>>,
    pub oxide_ln: f64,
}

impl CellParameter {
    pub fn point(&self, multiple: f64) -> Point {
        let devices = self
            .sigmas
            .iter()
            .map(|(device, sigma)| (device.clone(), sigma.iter().map(|value| value * multiple).collect()))
            .collect();
        Point { devices, ln_oxide: self.oxide_ln * multiple }
    }
}

/// A shared parameter moves every device type together, each by its own sigma. Parameters
/// with a zero spread on every device they move are skipped and returned by name, and a cell
/// left with none fails.
pub fn cell_parameters(
    process: &Process,
    spreads: &Spreads,
    devices: &[String],
) -> Result<(Vec<CellParameter>, Vec<String>)> {
    let mut parameters = Vec::new();
    let mut skipped = Vec::new();
    let zero = vec![0.0; process.parameters.len()];
    for (index, parameter) in process.parameters.iter().enumerate() {
        let groups: Vec<(String, Vec<&String>)> = if parameter.shared {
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
    if parameters.is_empty() {
        bail!("no process parameter varies on {}, all have a zero spread ({})", devices.join(", "), skipped.join(", "));
    }
    Ok((parameters, skipped))
}

// EARLY AND LATE

/// Changes (up, down) are at plus and minus MULTIPLE sigma of each parameter, and each
/// parameter's late and early sigma add in quadrature.
pub fn late_early(changes: &[(f64, f64)]) -> Result<(f64, f64)> {
    if changes.is_empty() {
        bail!("no parameter was varied, so there is no late or early sigma");
    }
    if let Some((up, down)) = changes.iter().find(|(up, down)| !(up.is_finite() && down.is_finite())) {
        bail!("a change of {up} up and {down} down is not finite");
    }
    let mut late = 0.0;
    let mut early = 0.0;
    for &(up, down) in changes {
        let late_k = up.max(down).max(0.0) / MULTIPLE;
        let early_k = (-up).max(-down).max(0.0) / MULTIPLE;
        late += late_k * late_k;
        early += early_k * early_k;
    }
    Ok((late.sqrt(), early.sqrt()))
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
        let (late, early) = late_early(&[(MULTIPLE, -0.5 * MULTIPLE)]).unwrap();
        assert!((late - 1.0).abs() < 1e-12 && (early - 0.5).abs() < 1e-12);
        let (late, early) = late_early(&[(-0.5 * MULTIPLE, MULTIPLE)]).unwrap();
        assert!((late - 1.0).abs() < 1e-12 && (early - 0.5).abs() < 1e-12);
        let (late, early) = late_early(&[(-2.0 * MULTIPLE, -MULTIPLE)]).unwrap();
        assert!(late == 0.0 && (early - 2.0).abs() < 1e-12);
        let (late, early) = late_early(&[(0.3 * MULTIPLE, 0.1 * MULTIPLE)]).unwrap();
        assert!((late - 0.3).abs() < 1e-12 && early == 0.0);
    }

    #[test]
    fn late_and_early_add_in_quadrature() {
        let changes = [(3.0 * MULTIPLE, -MULTIPLE), (-2.0 * MULTIPLE, 4.0 * MULTIPLE), (0.0, 0.0)];
        let (late, early) = late_early(&changes).unwrap();
        assert!((late - 5.0).abs() < 1e-12, "{late}");
        assert!((early - 5f64.sqrt()).abs() < 1e-12, "{early}");
    }

    #[test]
    fn late_and_early_refuse_no_parameter_or_a_nan() {
        assert!(late_early(&[]).is_err());
        assert!(late_early(&[(0.0, 0.0)]).is_ok());
        assert!(late_early(&[(f64::NAN, 1.0)]).is_err());
        assert!(late_early(&[(1.0, f64::INFINITY)]).is_err());
    }

    #[test]
    fn point_scales_every_sigma_and_the_oxide() {
        let mut sigmas = BTreeMap::new();
        sigmas.insert("nfet_01v8".to_string(), vec![0.0, 3.0, 0.0, 0.0]);
        sigmas.insert("pfet_01v8_hvt".to_string(), vec![0.0, 2.5, 0.0, 0.0]);
        let parameter = CellParameter { name: "dL".into(), sigmas, oxide_ln: 0.0 };
        let point = parameter.point(-MULTIPLE);
        assert_eq!(point.devices["nfet_01v8"], [0.0, -3.0 * MULTIPLE, 0.0, 0.0]);
        assert_eq!(point.devices["pfet_01v8_hvt"], [0.0, -2.5 * MULTIPLE, 0.0, 0.0]);
        assert_eq!(point.ln_oxide, 0.0);
        let oxide = CellParameter { name: "Tox".into(), sigmas: BTreeMap::new(), oxide_ln: 0.009 };
        let point = oxide.point(MULTIPLE);
        assert!(point.devices.is_empty());
        assert!((point.ln_oxide - 0.009 * MULTIPLE).abs() < 1e-15);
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

    #[test]
    fn shared_flag_picks_the_parameter_moved_together() {
        let mut process = Process::load(&default_path()).unwrap();
        let solved = spreads(vec![1.0, 3.0, 0.01, 3.0], vec![1.0, 2.5, 0.01, 3.0], 0.009);
        for (index, parameter) in process.parameters.iter_mut().enumerate() {
            parameter.shared = index == 0;
        }
        let (parameters, _) = cell_parameters(&process, &solved, &cell_devices()).unwrap();
        let names: Vec<&str> = parameters.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names[..3], ["Vfb", "dL nfet_01v8", "dL pfet_01v8_hvt"]);
        assert_eq!(parameters[0].sigmas["pfet_01v8_hvt"], [1.0, 0.0, 0.0, 0.0]);
    }

    #[test]
    fn cell_with_no_varied_parameter_fails_with_the_skipped_names() {
        let process = Process::load(&default_path()).unwrap();
        let zero = spreads(vec![0.0; 4], vec![0.0; 4], 0.0);
        let error = cell_parameters(&process, &zero, &cell_devices()).unwrap_err().to_string();
        for name in ["Vfb nfet_01v8", "dL", "mu0 pfet_01v8_hvt", "Vtl nfet_01v8", "Tox"] {
            assert!(error.contains(name), "`{name}` is not in: {error}");
        }

        let only_oxide = spreads(vec![0.0; 4], vec![0.0; 4], 1e-6);
        let (parameters, skipped) = cell_parameters(&process, &only_oxide, &cell_devices()).unwrap();
        assert_eq!(parameters.len(), 1);
        assert_eq!(skipped.len(), 7);
        let only_mobility = spreads(vec![0.0; 4], vec![0.0, 0.0, 1e-6, 0.0], 0.0);
        let (parameters, _) = cell_parameters(&process, &only_mobility, &cell_devices()).unwrap();
        assert_eq!(parameters[0].name, "mu0 pfet_01v8_hvt");
    }
}
