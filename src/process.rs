use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::units::{self, Dimension};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawProcess {
    kit: RawKit,
    device: Vec<RawDevice>,
    geometry: Vec<RawGeometry>,
    measure: RawMeasure,
    parameter: Vec<RawParameter>,
    local: RawLocal,
    local_parameter: Vec<RawParameter>,
    oxide: RawOxide,
    targets: RawTargets,
    solve: RawSolve,
    montecarlo: RawMonteCarlo,
    corner: Vec<RawCorner>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawKit {
    name: String,
    combined: String,
    cell_library: String,
    cell_netlists: String,
    cell_lef: String,
    cell_verilog: String,
    liberty_folder: String,
    subcircuits: Vec<String>,
    cells: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    name: String,
    subcircuit: String,
    polarity: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawGeometry {
    name: String,
    width: String,
    length: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawMeasure {
    threshold_current_per_square: String,
    threshold_drain: String,
    gate_step: String,
    check_gate_step: String,
    check_bound: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawParameter {
    name: String,
    unit: String,
    kind: String,
    floor: String,
    reference_length: Option<String>,
    #[serde(default)]
    shared: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLocal {
    samples: usize,
    first_seed: u64,
    window: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawOxide {
    parameter: String,
    nominal: String,
    sigma: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTargets {
    section: String,
    samples: usize,
    first_seed: u64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSolve {
    max_iterations: usize,
    tolerance: String,
    singular_ratio: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawMonteCarlo {
    samples: usize,
    seed: u64,
    bound: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCorner {
    name: String,
    process: String,
    mismatch: String,
    temperature: String,
    supply: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub subcircuit: String,
    pub polarity: Polarity,
}

#[derive(Debug, Clone)]
pub struct Geometry {
    pub name: String,
    pub width_um: f64,
    pub length_um: f64,
}

// SI units
#[derive(Debug, Clone)]
pub struct Measure {
    pub threshold_current_per_square: f64,
    pub threshold_drain: f64,
    pub gate_step: f64,
    pub check_gate_step: f64,
    pub check_bound: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ParameterKind {
    Additive,
    Ratio,
}

// Values are held in `unit`, which is mV, nm or ln.
#[derive(Debug, Clone)]
pub struct Parameter {
    pub name: String,
    pub unit: String,
    pub kind: ParameterKind,
    pub floor: f64,
    pub reference_length_um: Option<f64>,
    // One draw for every device type
    pub shared: bool,
}

#[derive(Debug, Clone)]
pub struct Oxide {
    pub parameter: String,
    pub nominal_m: f64,
    pub sigma_m: f64,
}

impl Oxide {
    // sigma(ln Tox)
    pub fn sigma_ln(&self) -> f64 {
        self.sigma_m / self.nominal_m
    }
}

/// Sample count, first seed and the half width of the threshold sweep window around the nominal threshold, in V
#[derive(Debug, Clone)]
pub struct Local {
    pub samples: usize,
    pub first_seed: u64,
    pub window: f64,
}

#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub process: String,
    /// The kit's mismatch section of the corner
    pub mismatch: String,
    pub temperature: f64,
    pub supply: f64,
}

#[derive(Debug, Clone)]
pub struct Process {
    pub kit_name: String,
    pub pdk_root: PathBuf,
    pub combined: PathBuf,
    pub cell_library: String,
    pub cell_netlists: PathBuf,
    pub cell_lef: PathBuf,
    pub cell_verilog: PathBuf,
    pub liberty_folder: PathBuf,
    pub subcircuits: Vec<String>,
    /// The library's cells, whose netlists give the local sizes
    pub cells: Vec<String>,
    pub devices: Vec<Device>,
    pub geometries: Vec<Geometry>,
    pub measure: Measure,
    pub parameters: Vec<Parameter>,
    pub local: Local,
    pub local_parameters: Vec<Parameter>,
    pub oxide: Oxide,
    pub target_section: String,
    pub target_samples: usize,
    pub first_seed: u64,
    pub max_iterations: usize,
    pub tolerance: f64,
    pub singular_ratio: f64,
    pub montecarlo_samples: usize,
    pub montecarlo_seed: u64,
    pub montecarlo_bound: f64,
    pub corners: Vec<Corner>,
}

pub fn default_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("process/sky130.toml")
}

pub fn pdk_root() -> Result<PathBuf> {
    let root =
        std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set; it must name the folder that holds the kit")?;
    Ok(PathBuf::from(root))
}

impl Process {
    pub fn load(path: &Path) -> Result<Process> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("process file {} can't be read", path.display()))?;
        Process::parse(&text, &pdk_root()?).with_context(|| format!("process file {}", path.display()))
    }

    pub fn parse(text: &str, pdk_root: &Path) -> Result<Process> {
        let raw: RawProcess = toml::from_str(text)?;
        let kit_folder = pdk_root.join(&raw.kit.name);
        if !kit_folder.is_dir() {
            bail!("kit {} is not in {}", raw.kit.name, pdk_root.display());
        }

        let devices = raw
            .device
            .iter()
            .map(|device| {
                let polarity = match device.polarity.as_str() {
                    "n" => Polarity::N,
                    "p" => Polarity::P,
                    other => bail!("device {} has polarity `{other}`, not n or p", device.name),
                };
                Ok(Device { name: device.name.clone(), subcircuit: device.subcircuit.clone(), polarity })
            })
            .collect::<Result<Vec<_>>>()?;

        let geometries = raw
            .geometry
            .iter()
            .map(|geometry| {
                Ok(Geometry {
                    name: geometry.name.clone(),
                    width_um: units::parse(&geometry.width, Dimension::Length)?.in_unit("um")?,
                    length_um: units::parse(&geometry.length, Dimension::Length)?.in_unit("um")?,
                })
            })
            .collect::<Result<Vec<_>>>()?;

        let measure = Measure {
            threshold_current_per_square: units::parse(&raw.measure.threshold_current_per_square, Dimension::Current)?
                .si,
            threshold_drain: units::parse(&raw.measure.threshold_drain, Dimension::Voltage)?.si,
            gate_step: units::parse(&raw.measure.gate_step, Dimension::Voltage)?.si,
            check_gate_step: units::parse(&raw.measure.check_gate_step, Dimension::Voltage)?.si,
            check_bound: units::parse(&raw.measure.check_bound, Dimension::Voltage)?.si,
        };

        let parameters = parameters_of(&raw.parameter)?;
        let local_parameters = parameters_of(&raw.local_parameter)?;
        let local = Local {
            samples: raw.local.samples,
            first_seed: raw.local.first_seed,
            window: units::parse(&raw.local.window, Dimension::Voltage)?.si,
        };

        let oxide = Oxide {
            parameter: raw.oxide.parameter.clone(),
            nominal_m: units::parse(&raw.oxide.nominal, Dimension::Length)?.si,
            sigma_m: units::parse(&raw.oxide.sigma, Dimension::Length)?.si,
        };

        let corners = raw
            .corner
            .iter()
            .map(|corner| {
                Ok(Corner {
                    name: corner.name.clone(),
                    process: corner.process.clone(),
                    mismatch: corner.mismatch.clone(),
                    temperature: units::parse(&corner.temperature, Dimension::Temperature)?.si,
                    supply: units::parse(&corner.supply, Dimension::Voltage)?.si,
                })
            })
            .collect::<Result<Vec<_>>>()?;

        Ok(Process {
            kit_name: raw.kit.name.clone(),
            pdk_root: pdk_root.to_path_buf(),
            combined: pdk_root.join(&raw.kit.combined),
            cell_library: raw.kit.cell_library.clone(),
            cell_netlists: pdk_root.join(&raw.kit.cell_netlists),
            cell_lef: pdk_root.join(&raw.kit.cell_lef),
            cell_verilog: pdk_root.join(&raw.kit.cell_verilog),
            liberty_folder: pdk_root.join(&raw.kit.liberty_folder),
            subcircuits: raw.kit.subcircuits.clone(),
            cells: raw.kit.cells.clone(),
            devices,
            geometries,
            measure,
            parameters,
            local,
            local_parameters,
            oxide,
            target_section: raw.targets.section.clone(),
            target_samples: raw.targets.samples,
            first_seed: raw.targets.first_seed,
            max_iterations: raw.solve.max_iterations,
            tolerance: units::parse(&raw.solve.tolerance, Dimension::Ratio)?.si,
            singular_ratio: raw.solve.singular_ratio,
            montecarlo_samples: raw.montecarlo.samples,
            montecarlo_seed: raw.montecarlo.seed,
            montecarlo_bound: units::parse(&raw.montecarlo.bound, Dimension::Ratio)?.si,
            corners,
        })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .with_context(|| format!("corner {name} is not in the process file"))
    }

    pub fn typical_at(&self, temperature: f64) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|corner| corner.process == "tt" && (corner.temperature - temperature).abs() < 1e-9)
            .with_context(|| format!("no tt corner at {temperature} C in the process file"))
    }

    // Vtl moves the threshold one for one at this length (0.15 um), and by Vtl x reference / L at length L.
    pub fn rolloff_reference_um(&self) -> Result<f64> {
        self.parameter("Vtl")?.reference_length_um.context("parameter Vtl has no reference_length in the process file")
    }

    pub fn parameter(&self, name: &str) -> Result<&Parameter> {
        self.parameters.iter().find(|p| p.name == name).with_context(|| format!("no process parameter {name}"))
    }

    pub fn device(&self, name: &str) -> Result<&Device> {
        self.devices
            .iter()
            .find(|d| d.name == name)
            .with_context(|| format!("device {name} is not in the process file"))
    }
}

fn parameters_of(raw: &[RawParameter]) -> Result<Vec<Parameter>> {
    raw.iter()
        .map(|parameter| {
            let kind = match parameter.kind.as_str() {
                "additive" => ParameterKind::Additive,
                "ratio" => ParameterKind::Ratio,
                other => bail!("parameter {} has kind `{other}`", parameter.name),
            };
            let floor = units::parse_any(&parameter.floor)?;
            let floor = match parameter.unit.as_str() {
                "ln" => floor.in_unit("ln")?,
                unit => floor.in_unit(unit)?,
            };
            let reference_length_um = match &parameter.reference_length {
                Some(text) => Some(units::parse(text, Dimension::Length)?.in_unit("um")?),
                None => None,
            };
            Ok(Parameter {
                name: parameter.name.clone(),
                unit: parameter.unit.clone(),
                kind,
                floor,
                reference_length_um,
                shared: parameter.shared,
            })
        })
        .collect::<Result<Vec<_>>>()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn shipped() -> String {
        std::fs::read_to_string(default_path()).unwrap()
    }

    #[test]
    fn shipped_file_reads() {
        let process = Process::parse(&shipped(), &pdk_root().unwrap()).unwrap();
        assert_eq!(process.devices.len(), 3);
        assert!((process.measure.gate_step - 0.5e-3).abs() < 1e-15);
        assert!((process.geometries[1].length_um - 0.25).abs() < 1e-12);
        assert!((process.oxide.sigma_ln() - 0.375e-10 / 4.148e-9).abs() < 1e-12);
        assert!((process.parameter("mu0").unwrap().floor - 0.005).abs() < 1e-12);
    }

    #[test]
    fn wrong_kit_name_fails_clearly() {
        let text = shipped().replace("name = \"sky130A\"", "name = \"nokit\"");
        let error = Process::parse(&text, &pdk_root().unwrap()).unwrap_err().to_string();
        assert!(error.contains("kit nokit is not in"), "{error}");
    }

    #[test]
    fn rolloff_without_reference_length_fails() {
        let text = shipped().replace("reference_length = \"0.15 um\"\n", "");
        let process = Process::parse(&text, &pdk_root().unwrap()).unwrap();
        assert!(process.rolloff_reference_um().is_err());
        let shipped = Process::parse(&shipped(), &pdk_root().unwrap()).unwrap();
        assert!((shipped.rolloff_reference_um().unwrap() - 0.15).abs() < 1e-12);
    }

    #[test]
    fn garbled_file_fails() {
        let text = shipped().replace("gate_step = \"0.5 mV\"", "gate_step = \"0.5\"");
        assert!(Process::parse(&text, &pdk_root().unwrap()).is_err());
        assert!(Process::parse("[kit", &pdk_root().unwrap()).is_err());
    }
}
