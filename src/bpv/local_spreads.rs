use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::local_set::{kit_file, Draw, ParameterSet};
use crate::process::Process;
use crate::units::{self, Dimension};

pub const LOCAL_MEASURE_NAMES: [&str; 2] = ["Vt", "ln Id"];
pub const LOCAL_MEASURE_UNITS: [&str; 2] = ["mV", "ln"];

/// Two sizes within this many um are the same size.
const SIZE_TOLERANCE_UM: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SizeUse {
    /// A transistor size of the library's cells
    Cell,
    /// A wide device of the device bench, solved for the report
    Bench,
}

impl SizeUse {
    fn text(self) -> &'static str {
        match self {
            SizeUse::Cell => "cell",
            SizeUse::Bench => "bench",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct LocalSize {
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub size_use: SizeUse,
    /// In the order and units of the process file's local parameters
    pub sigma: Vec<f64>,
    /// In mV and ln
    pub target: [f64; 2],
    /// Fitted sigma over target, less one
    pub fit_error: [f64; 2],
}

impl LocalSize {
    pub fn label(&self) -> String {
        format!("{} {} x {} um", self.device, self.width_um, self.length_um)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct LocalSpreads {
    pub corner: String,
    pub section: String,
    pub sizes: Vec<LocalSize>,
}

#[derive(Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSpreads {
    generated_by: String,
    kind: String,
    corner: String,
    section: String,
    drawn: Vec<RawDrawn>,
    size: Vec<RawSize>,
}

#[derive(Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDrawn {
    device: String,
    parameter: String,
    term: String,
    file: String,
    line: usize,
}

#[derive(Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSize {
    device: String,
    width: String,
    length: String,
    #[serde(rename = "use")]
    size_use: String,
    sigma: BTreeMap<String, String>,
    target: BTreeMap<String, String>,
    fit_error: BTreeMap<String, String>,
}

/// `build/bpv/local_tt_025C_1v80.toml`
pub fn local_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(format!("local_{corner}.toml"))
}

impl LocalSpreads {
    /// With the parameter set that the kit's section draws today
    pub fn to_toml(&self, process: &Process, command: &str) -> Result<String> {
        let set = ParameterSet::read(process, &self.section)?;
        self.write_toml(process, &set, command)
    }

    /// Sigma is written for the parameters of the set alone, and a parameter outside it must have
    /// a zero spread.
    pub fn write_toml(&self, process: &Process, set: &ParameterSet, command: &str) -> Result<String> {
        if set.section != self.section {
            bail!("the parameter set is of section {}, and the spreads are of section {}", set.section, self.section);
        }
        let mut size = Vec::new();
        for found in &self.sizes {
            if found.sigma.len() != process.local_parameters.len() {
                bail!(
                    "{} has {} spreads for the {} local parameters of the process file",
                    found.label(),
                    found.sigma.len(),
                    process.local_parameters.len()
                );
            }
            let mut sigma = BTreeMap::new();
            for (parameter, value) in process.local_parameters.iter().zip(&found.sigma) {
                if set.draws(&found.device, &parameter.name) {
                    sigma.insert(parameter.name.clone(), format!("{value:.9e} {}", parameter.unit));
                } else if *value != 0.0 {
                    bail!(
                        "{} has sigma({}) {value} {}, which section {} does not draw",
                        found.label(),
                        parameter.name,
                        parameter.unit,
                        self.section
                    );
                }
            }
            size.push(RawSize {
                device: found.device.clone(),
                width: format!("{} um", found.width_um),
                length: format!("{} um", found.length_um),
                size_use: found.size_use.text().to_string(),
                sigma,
                target: measures(&found.target, |value, unit| format!("{value:.9e} {unit}")),
                fit_error: measures(&found.fit_error, |value, _| format!("{:.6e} %", value * 100.0)),
            });
        }
        let drawn = set
            .draws
            .iter()
            .map(|draw| RawDrawn {
                device: draw.device.clone(),
                parameter: draw.parameter.clone(),
                term: draw.term.clone(),
                file: kit_file(process, &draw.file).display().to_string(),
                line: draw.line,
            })
            .collect();
        let raw = RawSpreads {
            generated_by: command.to_string(),
            kind: "local".to_string(),
            corner: self.corner.clone(),
            section: self.section.clone(),
            drawn,
            size,
        };
        Ok(format!("# Generated by `{command}`.\n{}", toml::to_string(&raw)?))
    }

    /// A parameter outside the file's parameter set takes a spread of zero.
    pub fn parse(text: &str, process: &Process) -> Result<LocalSpreads> {
        Ok(LocalSpreads::parse_recorded(text, process)?.0)
    }

    /// The spreads and the parameter set that the file records
    pub fn parse_recorded(text: &str, process: &Process) -> Result<(LocalSpreads, ParameterSet)> {
        let raw: RawSpreads = toml::from_str(text)?;
        if raw.kind != "local" {
            bail!("the file holds {} spreads, where local spreads are needed", raw.kind);
        }

        // PARAMETER SET
        let mut set = ParameterSet { section: raw.section.clone(), draws: Vec::new() };
        for drawn in &raw.drawn {
            process.device(&drawn.device).with_context(|| format!("drawn {} of {}", drawn.parameter, drawn.device))?;
            if !process.local_parameters.iter().any(|parameter| parameter.name == drawn.parameter) {
                bail!("drawn {} of {} is not a local parameter of the process file", drawn.parameter, drawn.device);
            }
            if set.draws(&drawn.device, &drawn.parameter) {
                bail!("drawn {} of {} is given twice", drawn.parameter, drawn.device);
            }
            set.draws.push(Draw {
                device: drawn.device.clone(),
                parameter: drawn.parameter.clone(),
                term: drawn.term.clone(),
                file: PathBuf::from(&drawn.file),
                line: drawn.line,
            });
        }

        // SIZES
        let mut sizes: Vec<LocalSize> = Vec::new();
        for size in &raw.size {
            let width_um = units::parse(&size.width, Dimension::Length)?.in_unit("um")?;
            let length_um = units::parse(&size.length, Dimension::Length)?.in_unit("um")?;
            let label = format!("{} {width_um} x {length_um} um", size.device);
            process.device(&size.device).with_context(|| format!("size {label}"))?;
            let size_use = match size.size_use.as_str() {
                "cell" => SizeUse::Cell,
                "bench" => SizeUse::Bench,
                other => bail!("size {label} has use `{other}`, not cell or bench"),
            };

            if set.indices(process, &size.device).is_empty() {
                bail!("size {label} is of a device type that the file's parameter set draws nothing for");
            }
            let mut sigma = Vec::new();
            for parameter in &process.local_parameters {
                if !set.draws(&size.device, &parameter.name) {
                    if size.sigma.contains_key(&parameter.name) {
                        bail!(
                            "size {label} gives a sigma of {}, which section {} does not draw for {}",
                            parameter.name,
                            raw.section,
                            size.device
                        );
                    }
                    sigma.push(0.0);
                    continue;
                }
                let text = size
                    .sigma
                    .get(&parameter.name)
                    .with_context(|| format!("size {label} has no sigma of {}", parameter.name))?;
                let value = units::parse_any(text)
                    .and_then(|quantity| quantity.in_unit(&parameter.unit))
                    .with_context(|| format!("sigma of {} of size {label}", parameter.name))?;
                if !(value.is_finite() && value >= 0.0) {
                    bail!(
                        "sigma of {} of size {label} is {value}, which must be finite and not negative",
                        parameter.name
                    );
                }
                sigma.push(value);
            }
            if let Some(name) =
                size.sigma.keys().find(|name| !process.local_parameters.iter().any(|p| p.name == **name))
            {
                bail!("size {label} gives a sigma of {name}, which the process file has no local parameter for");
            }

            let target = read_measures(&size.target, &label, "target")?;
            for ((value, name), unit) in target.iter().zip(LOCAL_MEASURE_NAMES).zip(LOCAL_MEASURE_UNITS) {
                if *value <= 0.0 {
                    bail!("size {label} has target sigma({name}) {value} {unit}, which must be above zero");
                }
            }
            let fit_error = read_measures(&size.fit_error, &label, "fit error")?;

            let found =
                LocalSize { device: size.device.clone(), width_um, length_um, size_use, sigma, target, fit_error };
            if sizes.iter().any(|other| same_size(other, &found.device, width_um, length_um)) {
                bail!("size {label} is given twice");
            }
            sizes.push(found);
        }
        if sizes.is_empty() {
            bail!("the file holds no size");
        }
        Ok((LocalSpreads { corner: raw.corner, section: raw.section, sizes }, set))
    }

    /// The file's parameter set must be the one that the kit's section draws today.
    pub fn load(path: &Path, process: &Process) -> Result<LocalSpreads> {
        let text = std::fs::read_to_string(path).with_context(|| {
            format!("local spreads {} can't be read; run `upkeep-sigma solve --kind local` first", path.display())
        })?;
        let context = || format!("local spreads {}", path.display());
        let (spreads, recorded) = LocalSpreads::parse_recorded(&text, process).with_context(context)?;
        let kit = ParameterSet::read(process, &spreads.section).with_context(context)?;
        if kit.pairs() != recorded.pairs() {
            bail!(
                "local spreads {} were solved for {}, and section {} of the kit now draws {}; run `upkeep-sigma solve --kind local` again",
                path.display(),
                recorded.describe(),
                spreads.section,
                kit.describe()
            );
        }
        Ok(spreads)
    }

    pub fn size(&self, device: &str, width_um: f64, length_um: f64) -> Result<&LocalSize> {
        self.sizes.iter().find(|size| same_size(size, device, width_um, length_um)).with_context(|| {
            format!(
                "the local spreads at {} hold no {device} of {width_um} x {length_um} um; solve the sizes of the cells again",
                self.corner
            )
        })
    }
}

fn same_size(size: &LocalSize, device: &str, width_um: f64, length_um: f64) -> bool {
    size.device == device
        && (size.width_um - width_um).abs() < SIZE_TOLERANCE_UM
        && (size.length_um - length_um).abs() < SIZE_TOLERANCE_UM
}

fn measures(values: &[f64; 2], format: impl Fn(f64, &str) -> String) -> BTreeMap<String, String> {
    LOCAL_MEASURE_NAMES
        .iter()
        .zip(LOCAL_MEASURE_UNITS)
        .zip(values)
        .map(|((name, unit), value)| (name.to_string(), format(*value, unit)))
        .collect()
}

fn read_measures(table: &BTreeMap<String, String>, label: &str, what: &str) -> Result<[f64; 2]> {
    if table.len() != LOCAL_MEASURE_NAMES.len() {
        bail!("size {label} has {} {what} entries where {} are needed", table.len(), LOCAL_MEASURE_NAMES.len());
    }
    let mut values = [0.0; 2];
    for (index, (name, unit)) in LOCAL_MEASURE_NAMES.iter().zip(LOCAL_MEASURE_UNITS).enumerate() {
        let text = table.get(*name).with_context(|| format!("size {label} has no {what} of {name}"))?;
        let quantity = units::parse_any(text).with_context(|| format!("{what} of {name} of size {label}"))?;
        let value = if what == "fit error" { quantity.in_unit("%")? / 100.0 } else { quantity.in_unit(unit)? };
        if !value.is_finite() {
            bail!("size {label} has {what} of {name} {value}, which is not finite");
        }
        values[index] = value;
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::process::default_path;

    fn process() -> Process {
        Process::load(&default_path()).unwrap()
    }

    fn sample() -> LocalSpreads {
        LocalSpreads {
            corner: "tt_025C_1v80".into(),
            section: "tt_mm".into(),
            sizes: vec![
                LocalSize {
                    device: "nfet_01v8".into(),
                    width_um: 0.42,
                    length_um: 0.15,
                    size_use: SizeUse::Cell,
                    sigma: vec![57.5, 0.0],
                    target: [57.7, 0.21],
                    fit_error: [0.001, -0.002],
                },
                LocalSize {
                    device: "pfet_01v8".into(),
                    width_um: 10.0,
                    length_um: 10.0,
                    size_use: SizeUse::Bench,
                    sigma: vec![0.59, 0.0],
                    target: [0.6, 0.004],
                    fit_error: [0.0, 0.0],
                },
            ],
        }
    }

    fn kit_set(process: &Process) -> ParameterSet {
        ParameterSet::read(process, "tt_mm").unwrap()
    }

    /// The kit's set with mu0 of nfet_01v8 added
    fn mobility_set(process: &Process) -> ParameterSet {
        let mut set = kit_set(process);
        let mut mobility = set.draws[0].clone();
        mobility.parameter = "mu0".into();
        mobility.term = "mulu0".into();
        set.draws.insert(1, mobility);
        set
    }

    /// Replaces the first `from` of the size tables, which follow the parameter set
    fn in_sizes(text: &str, from: &str, to: &str) -> String {
        let start = text.find("[[size]]").unwrap();
        format!("{}{}", &text[..start], text[start..].replacen(from, to, 1))
    }

    fn temporary(name: &str, text: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("{name}_{}.toml", std::process::id()));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn spreads_survive_a_round_trip() {
        let process = process();
        let text = sample().to_toml(&process, "upkeep-sigma solve --kind local").unwrap();
        assert!(text.starts_with("# Generated by `upkeep-sigma solve --kind local`."));
        assert!(!text.contains("mu0 = "), "{text}");
        let (back, set) = LocalSpreads::parse_recorded(&text, &process).unwrap();
        assert_eq!(set.pairs(), kit_set(&process).pairs());
        assert!(set.draws[0].file.starts_with("sky130A/libs.tech"), "{}", set.draws[0].file.display());
        assert_eq!(back.sizes.len(), 2);
        for (read, written) in back.sizes.iter().zip(&sample().sizes) {
            assert_eq!(read.device, written.device);
            assert_eq!(read.size_use, written.size_use);
            for (a, b) in read.sigma.iter().zip(&written.sigma) {
                assert!((a - b).abs() <= 1e-9 * b.abs().max(1e-12), "{a} {b}");
            }
            for (a, b) in read.fit_error.iter().zip(&written.fit_error) {
                assert!((a - b).abs() < 1e-9, "{a} {b}");
            }
        }
    }

    #[test]
    fn drawn_parameter_is_written_even_at_zero_and_one_not_drawn_only_at_zero() {
        let process = process();
        let mut spreads = sample();
        let text = spreads.write_toml(&process, &mobility_set(&process), "solve").unwrap();
        assert_eq!(text.matches("mu0 = \"0.000000000e0 ln\"").count(), 1, "{text}");
        let (back, set) = LocalSpreads::parse_recorded(&text, &process).unwrap();
        assert!(set.draws("nfet_01v8", "mu0") && !set.draws("pfet_01v8", "mu0"));
        assert_eq!(back.sizes[0].sigma, [57.5, 0.0]);

        spreads.sizes[1].sigma[1] = 1e-12;
        let error = spreads.to_toml(&process, "solve").unwrap_err().to_string();
        assert!(error.contains("sigma(mu0) 0.000000000001 ln, which section tt_mm does not draw"), "{error}");
        let mut other = kit_set(&process);
        other.section = "ss_mm".into();
        assert!(sample().write_toml(&process, &other, "solve").is_err());
    }

    #[test]
    fn size_is_found_within_the_tolerance_and_missing_fails() {
        let spreads = sample();
        assert_eq!(spreads.size("nfet_01v8", 0.42 + 1e-9, 0.15).unwrap().sigma[0], 57.5);
        let error = spreads.size("nfet_01v8", 0.65, 0.15).unwrap_err().to_string();
        assert!(error.contains("nfet_01v8 of 0.65 x 0.15 um"), "{error}");
        assert!(spreads.size("pfet_01v8_hvt", 0.42, 0.15).is_err());
    }

    #[test]
    fn garbled_or_incomplete_files_fail() {
        let process = process();
        let text = sample().to_toml(&process, "solve").unwrap();
        let mobility = "Vfb = \"5.750000000e1 mV\"\nmu0 = \"1e-3 ln\"";
        let cases = [
            (text.replace("kind = \"local\"", "kind = \"global\""), "global spreads"),
            (text.replacen("Vfb = ", "Vth = ", 1), "no sigma of Vfb"),
            (
                text.replacen("Vfb = \"5.750000000e1 mV\"", mobility, 1),
                "sigma of mu0, which section tt_mm does not draw",
            ),
            (text.replacen("5.750000000e1 mV\"", "5.750000000e1 mV\"\nVtl = \"1 mV\"", 1), "sigma of Vtl"),
            (in_sizes(&text, "device = \"nfet_01v8\"", "device = \"nokit_fet\""), "nokit_fet"),
            (text.replacen("device = \"nfet_01v8\"", "device = \"nokit_fet\"", 1), "drawn Vfb of nokit_fet"),
            (text.replacen("parameter = \"Vfb\"", "parameter = \"Vtl\"", 1), "Vtl of nfet_01v8 is not a local"),
            (text.replacen("device = \"nfet_01v8\"", "device = \"pfet_01v8\"", 1), "Vfb of pfet_01v8 is given twice"),
            (text.replacen("line = ", "line = -", 1), "line"),
            (in_sizes(&text, "use = \"cell\"", "use = \"wire\""), "use `wire`"),
            (text.replacen("5.750000000e1 mV", "-5.75e1 mV", 1), "not negative"),
            (text.replacen("5.750000000e1 mV", "5.75e1 nm", 1), "sigma of Vfb"),
            (
                in_sizes(
                    &in_sizes(
                        &in_sizes(&text, "width = \"10 um\"", "width = \"0.42 um\""),
                        "device = \"pfet_01v8\"",
                        "device = \"nfet_01v8\"",
                    ),
                    "length = \"10 um\"",
                    "length = \"0.15 um\"",
                ),
                "size nfet_01v8 0.42 x 0.15 um is given twice",
            ),
            (text.replacen("Vt = \"5.770000000e1 mV\"", "Vt = \"0 mV\"", 1), "above zero"),
        ];
        for (garbled, expected) in cases {
            assert_ne!(garbled, text, "the case for `{expected}` changed nothing");
            let error = format!("{:#}", LocalSpreads::parse(&garbled, &process).unwrap_err());
            assert!(error.contains(expected), "`{expected}` is not in: {error}");
        }
        assert!(LocalSpreads::parse("kind = ", &process).is_err());
    }

    #[test]
    fn size_of_a_device_type_with_nothing_drawn_fails() {
        let process = process();
        let mut set = kit_set(&process);
        set.draws.retain(|draw| draw.device != "pfet_01v8");
        let mut spreads = sample();
        spreads.sizes[1].sigma = vec![0.0, 0.0];
        let text = spreads.write_toml(&process, &set, "solve").unwrap();
        let error = format!("{:#}", LocalSpreads::parse(&text, &process).unwrap_err());
        assert!(
            error.contains(
                "size pfet_01v8 10 x 10 um is of a device type that the file's parameter set draws nothing for"
            ),
            "{error}"
        );
    }

    #[test]
    fn file_whose_set_the_kit_no_longer_draws_fails_to_load() {
        let process = process();
        let path = temporary("local_spreads_kit_set", &sample().to_toml(&process, "solve").unwrap());
        let loaded = LocalSpreads::load(&path, &process);
        let stale = sample().write_toml(&process, &mobility_set(&process), "solve").unwrap();
        std::fs::write(&path, stale).unwrap();
        let error = format!("{:#}", LocalSpreads::load(&path, &process).unwrap_err());
        std::fs::remove_file(&path).unwrap();
        assert_eq!(loaded.unwrap(), sample());
        assert!(error.contains("were solved for nfet_01v8 Vfb and mu0, pfet_01v8 Vfb, pfet_01v8_hvt Vfb"), "{error}");
        assert!(error.contains("section tt_mm of the kit now draws nfet_01v8 Vfb, pfet_01v8 Vfb"), "{error}");
    }

    #[test]
    fn missing_file_names_the_solve() {
        let error = format!("{:#}", LocalSpreads::load(Path::new("build/nokit/local.toml"), &process()).unwrap_err());
        assert!(error.contains("solve --kind local"), "{error}");
    }
}
