use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::sensitivity::differences;
use super::solve::{solve, ParameterSpec, Response, ResponseTable, Row, Settings, Solution, STEP_MULTIPLE};
use super::spreads::Spreads;
use super::targets::{kit_targets, Targets};
use crate::device::{Bench, MEASURE_NAMES, MEASURE_UNITS};
use crate::kit::subset::{section_text, write_subset};
use crate::process::{Corner, Device, Process};
use crate::spice::Session;

#[derive(Debug, Clone)]
pub struct DeviceSolve {
    pub device: String,
    pub targets: Targets,
    /// In the row's unit squared
    pub oxide_variance: [f64; 4],
    pub oxide_slope: [f64; 4],
    pub solution: Solution,
}

pub fn solve_device(
    session: &mut Session,
    process: &Process,
    device: &Device,
    corner: &Corner,
    folder: &Path,
) -> Result<DeviceSolve> {
    let targets = kit_targets(session, process, device, corner, folder, process.target_samples, process.first_seed)?;

    let subset = write_subset(process, &corner.process)?;
    let bench = Bench::write(process, device, corner, &subset, folder)?;
    session.load(&bench.deck)?;

    // OXIDE TERM
    let oxide_sigma = process.oxide.sigma_ln();
    let mut steps: Vec<f64> = process.parameters.iter().map(|p| p.floor).collect();
    steps.push(STEP_MULTIPLE * oxide_sigma);
    let first = differences(session, process, &bench, &steps)?;
    let oxide = process.parameters.len();
    let mut oxide_variance = [0.0; 4];
    let mut oxide_slope = [0.0; 4];
    for row in 0..4 {
        let slope = first.slope(row, oxide);
        let curvature = first.curvature(row, oxide);
        oxide_slope[row] = slope;
        oxide_variance[row] = slope * slope * oxide_sigma.powi(2) + 2.0 * curvature.powi(2) * oxide_sigma.powi(4);
    }

    // SOLVE
    let rows: Vec<Row> = MEASURE_NAMES
        .iter()
        .enumerate()
        .map(|(index, name)| Row {
            name: name.to_string(),
            target_sigma: targets.sigma[index],
            oxide_variance: oxide_variance[index],
        })
        .collect();
    let parameters: Vec<ParameterSpec> = process.parameters.iter().map(ParameterSpec::from_parameter).collect();
    let mut responses = |parameter_steps: &[f64]| -> Result<ResponseTable> {
        let mut all_steps = parameter_steps.to_vec();
        all_steps.push(STEP_MULTIPLE * oxide_sigma);
        let found = differences(session, process, &bench, &all_steps)?;
        Ok((0..4)
            .map(|row| {
                (0..parameters.len())
                    .map(|k| Response { slope: found.slope(row, k), curvature: found.curvature(row, k) })
                    .collect()
            })
            .collect())
    };
    let solution = solve(&rows, &parameters, &Settings::from_process(process), &mut responses)
        .with_context(|| format!("solve of {} at {}", device.name, corner.name))?;

    Ok(DeviceSolve { device: device.name.clone(), targets, oxide_variance, oxide_slope, solution })
}

/// Global spreads come from the kit's tt-centred `mc` section, so only a tt corner is solved, at its temperature.
pub fn solve_corner(
    session: &mut Session,
    process: &Process,
    corner: &str,
    folder: &Path,
) -> Result<(Spreads, Vec<DeviceSolve>)> {
    let corner = process.corner(corner)?.clone();
    if corner.process != "tt" {
        bail!("global spreads are solved at tt corners, and corner {} is at {}", corner.name, corner.process);
    }
    let mut solves = Vec::new();
    for device in &process.devices {
        solves.push(solve_device(session, process, device, &corner, folder)?);
    }
    let mut devices = BTreeMap::new();
    let mut targets = BTreeMap::new();
    let mut fit_errors = BTreeMap::new();
    for found in &solves {
        devices.insert(found.device.clone(), found.solution.sigma.clone());
        targets.insert(found.device.clone(), found.targets.sigma);
        let mut errors = [0.0; 4];
        for (index, row) in found.solution.rows.iter().enumerate() {
            let fitted = row.fitted_variance + found.oxide_variance[index];
            errors[index] = fitted.max(0.0).sqrt() / found.targets.sigma[index] - 1.0;
        }
        fit_errors.insert(found.device.clone(), errors);
    }
    let spreads = Spreads {
        temperature: corner.temperature,
        corner: corner.name.clone(),
        oxide_sigma_ln: process.oxide.sigma_ln(),
        devices,
        targets,
        fit_errors,
    };
    Ok((spreads, solves))
}

// REPORT

const LENGTH_PARAMETER: &str = "dL";
const POLY_CD_DRAW: &str = "sw_polycd";

#[derive(Debug, Clone, PartialEq)]
pub struct KitDraw {
    pub name: String,
    pub sigma_m: f64,
    pub file: PathBuf,
}

pub fn report(process: &Process, spreads: &Spreads, solves: &[DeviceSolve], command: &str) -> Result<String> {
    let poly_cd = kit_draw(process, &process.target_section, POLY_CD_DRAW)?;
    write_report(process, spreads, solves, command, &poly_cd)
}

struct Checked<'a> {
    solve: &'a DeviceSolve,
    fit_errors: &'a [f64; 4],
}

fn check_solves<'a>(process: &Process, spreads: &'a Spreads, solves: &'a [DeviceSolve]) -> Result<Vec<Checked<'a>>> {
    if solves.is_empty() {
        bail!("the solve report has no device solves");
    }
    if let Some(stray) = solves.iter().find(|found| !process.devices.iter().any(|device| device.name == found.device)) {
        bail!("the solve report has a solve of {}, which is not a device of the process file", stray.device);
    }

    let mut checked = Vec::new();
    for device in &process.devices {
        let mut matches = solves.iter().filter(|found| found.device == device.name);
        let (Some(found), None) = (matches.next(), matches.next()) else {
            bail!("the solve report needs exactly one solve of device {}", device.name);
        };
        let solution = &found.solution;
        if solution.sigma.len() != process.parameters.len() {
            bail!(
                "the solve of {} has {} spreads for the {} parameters of the process file",
                device.name,
                solution.sigma.len(),
                process.parameters.len()
            );
        }
        if solution.rows.len() != MEASURE_NAMES.len() {
            bail!(
                "the solve of {} has {} rows where the report needs {}",
                device.name,
                solution.rows.len(),
                MEASURE_NAMES.len()
            );
        }
        for (index, name) in MEASURE_NAMES.iter().enumerate() {
            let target = found.targets.sigma[index];
            let oxide = found.oxide_variance[index];
            if !(target.is_finite() && target > 0.0 && oxide.is_finite() && oxide >= 0.0) {
                bail!("the solve of {} has target sigma({name}) {target} and oxide term {oxide}, which the report can't use", device.name);
            }
        }
        let fit_errors = spreads
            .fit_errors
            .get(&device.name)
            .with_context(|| format!("the spreads have no fit errors of device {}", device.name))?;
        checked.push(Checked { solve: found, fit_errors });
    }
    Ok(checked)
}

fn write_report(
    process: &Process,
    spreads: &Spreads,
    solves: &[DeviceSolve],
    command: &str,
    poly_cd: &KitDraw,
) -> Result<String> {
    let solves = check_solves(process, spreads, solves)?;
    let length = process.parameters.iter().position(|parameter| parameter.name == LENGTH_PARAMETER).with_context(|| {
        format!("the process file has no {LENGTH_PARAMETER} parameter, so the solve report can't write its {LENGTH_PARAMETER} table")
    })?;
    let differencing = &process.corner(&spreads.corner)?.process;

    // HEADER
    let mut text = String::new();
    let _ = writeln!(text, "# Device solve at {}\n", spreads.corner);
    let _ = writeln!(
        text,
        "Generated by `{command}` from the kit's `{}` section ({} samples, seeds {} to {}) and differencing on the `{differencing}` section.\n",
        process.target_section,
        process.target_samples,
        process.first_seed,
        process.first_seed + process.target_samples as u64 - 1,
    );

    // SPREADS
    let _ = writeln!(text, "## Solved spreads\n");
    let mut header = "| device |".to_string();
    let mut rule = "|---|".to_string();
    for parameter in &process.parameters {
        let _ = write!(header, " sigma({}) |", parameter.name);
        rule.push_str("---|");
    }
    let _ = writeln!(text, "{header} condition number | passes |\n{rule}---|---|");
    for checked in &solves {
        let found = checked.solve;
        let mut line = format!("| {} |", found.device);
        for (parameter, sigma) in process.parameters.iter().zip(&found.solution.sigma) {
            let _ = write!(line, " {sigma:.4} {} |", parameter.unit);
        }
        let _ = writeln!(text, "{line} {:.3e} | {} |", found.solution.condition_number, found.solution.iterations);
    }

    // HELD AT ZERO
    let _ = writeln!(text, "\n## Parameters held at zero\n");
    let held: Vec<String> = solves
        .iter()
        .flat_map(|checked| {
            checked.solve.solution.held_at_zero.iter().map(|held| {
                format!(
                    "| {} | {} | {:.4e} {}^2 | {:.4} {} |",
                    checked.solve.device,
                    held.name,
                    held.unconstrained_variance,
                    held.unit,
                    held.unconstrained_sigma,
                    held.unit
                )
            })
        })
        .collect();
    if held.is_empty() {
        let _ = writeln!(text, "No parameter is held at zero.");
    } else {
        let _ = writeln!(text, "| device | parameter | unconstrained variance | signed root |\n|---|---|---|---|");
        for line in held {
            let _ = writeln!(text, "{line}");
        }
    }

    // ROWS
    let _ = writeln!(text, "\n## Rows\n");
    let _ = writeln!(
        text,
        "The oxide term is the forward-propagated Tox variance at sigma(ln Tox) = {:.5}. {}\n",
        process.oxide.sigma_ln(),
        oxide_sentence(&solves)
    );
    let _ = writeln!(
        text,
        "| device | measure | target sigma | oxide term | fitted sigma | solve miss | curvature share |\n|---|---|---|---|---|---|---|"
    );
    for checked in &solves {
        let found = checked.solve;
        for (index, row) in found.solution.rows.iter().enumerate() {
            let unit = MEASURE_UNITS[index];
            let fitted = (row.fitted_variance + found.oxide_variance[index]).max(0.0).sqrt();
            let _ = writeln!(
                text,
                "| {} | {} | {:.5} {unit} | {:.3e} {unit}^2 | {:.5} {unit} | {:+.3} % | {:.3} % |",
                found.device,
                MEASURE_NAMES[index],
                found.targets.sigma[index],
                found.oxide_variance[index],
                fitted,
                checked.fit_errors[index] * 100.0,
                row.curvature_share * 100.0
            );
        }
    }

    // LENGTH
    let _ = writeln!(text, "\n## {LENGTH_PARAMETER} side by side\n");
    let _ = writeln!(text, "{}\n", length_sentences(process, &solves, length, poly_cd)?);
    let _ = writeln!(text, "| device | sigma({LENGTH_PARAMETER}) |\n|---|---|");
    for checked in &solves {
        let parameter = &process.parameters[length];
        let _ = writeln!(
            text,
            "| {} | {:.4} {} |",
            checked.solve.device, checked.solve.solution.sigma[length], parameter.unit
        );
    }
    Ok(text)
}

fn oxide_sentence(solves: &[Checked]) -> String {
    let mut shares = Vec::new();
    for checked in solves {
        let found = checked.solve;
        for (index, name) in MEASURE_NAMES.iter().enumerate() {
            if found.oxide_variance[index] != 0.0 {
                let share = found.oxide_variance[index] / found.targets.sigma[index].powi(2);
                shares.push((share, found.device.as_str(), *name));
            }
        }
    }
    let rows = solves.len() * MEASURE_NAMES.len();
    let Some((share, device, measure)) = shares.iter().copied().reduce(|a, b| if b.0 > a.0 { b } else { a }) else {
        return "It is zero in every row of the table below.".to_string();
    };
    format!(
        "It is not zero in {} of {rows} rows, and its largest share of a row's target variance is {:.3} % ({device} {measure}).",
        shares.len(),
        share * 100.0
    )
}

fn length_sentences(process: &Process, solves: &[Checked], length: usize, poly_cd: &KitDraw) -> Result<String> {
    let parameter = &process.parameters[length];
    if parameter.unit != "nm" {
        bail!("the solve report gives {LENGTH_PARAMETER} in nm, and the process file gives it in {}", parameter.unit);
    }
    let drawn = poly_cd.sigma_m * 1e9;
    if !(drawn.is_finite() && drawn > 0.0) {
        bail!(
            "the kit's {} draw has sigma {drawn} nm, which gives no expectation for {LENGTH_PARAMETER}",
            poly_cd.name
        );
    }
    let expected = 2.0 * drawn;
    let file = poly_cd.file.strip_prefix(&process.pdk_root).unwrap_or(&poly_cd.file);
    let mut text = format!(
        "The kit draws `{}` with sigma {drawn:.3} nm in `{}`. It moves lint, which BSIM4 takes off both ends of the gate, so we expect sigma({LENGTH_PARAMETER}) = 2 x {drawn:.3} = {expected:.3} nm.",
        poly_cd.name,
        file.display()
    );

    let values: Vec<(f64, &str)> =
        solves.iter().map(|checked| (checked.solve.solution.sigma[length], checked.solve.device.as_str())).collect();
    let least = values.iter().copied().reduce(|a, b| if b.0 < a.0 { b } else { a });
    let greatest = values.iter().copied().reduce(|a, b| if b.0 > a.0 { b } else { a });
    let (Some(least), Some(greatest)) = (least, greatest) else {
        bail!("the solve report has no solved {LENGTH_PARAMETER}");
    };
    let off = |value: f64| (value / expected - 1.0) * 100.0;
    if values.len() == 1 {
        let _ = write!(
            text,
            " The solved sigma({LENGTH_PARAMETER}) is {:.4} nm ({}), which is {:+.2} % from the expected figure.",
            least.0,
            least.1,
            off(least.0)
        );
    } else {
        let _ = write!(
            text,
            " The solved sigma({LENGTH_PARAMETER}) runs from {:.4} nm ({}) to {:.4} nm ({}), which is {:+.2} % to {:+.2} % from the expected figure.",
            least.0,
            least.1,
            greatest.0,
            greatest.1,
            off(least.0),
            off(greatest.0)
        );
    }
    Ok(text)
}

// KIT DRAW

/// The sigma of a kit parameter drawn by AGAUSS in one section of the combined library
pub fn kit_draw(process: &Process, section: &str, name: &str) -> Result<KitDraw> {
    let combined = &process.combined;
    let text = section_text(combined, section)?;
    let switches: BTreeMap<String, f64> = text.lines.iter().filter_map(|line| section_switch(line)).collect();

    let mut found = Vec::new();
    for (path, included) in &text.included {
        for (number, line) in included.lines().enumerate() {
            if let Some(expression) = parameter_expression(line, name) {
                found.push((path.clone(), number + 1, expression.to_string()));
            }
        }
    }

    let [(file, line, expression)] = found.as_slice() else {
        bail!(
            "section {section} of {} defines {name} {} times, where the report needs one draw",
            combined.display(),
            found.len()
        );
    };
    let sigma_m = gaussian_sigma(expression, &switches)
        .with_context(|| format!("the draw of {name} in {} line {line}", file.display()))?;
    Ok(KitDraw { name: name.to_string(), sigma_m, file: file.clone() })
}

fn section_switch(line: &str) -> Option<(String, f64)> {
    let rest = strip_keyword(line, ".param")?;
    let (name, value) = rest.split_once('=')?;
    Some((name.trim().to_ascii_lowercase(), value.trim().parse().ok()?))
}

fn parameter_expression<'a>(line: &'a str, name: &str) -> Option<&'a str> {
    let rest = strip_keyword(line, ".param")?;
    let (left, right) = rest.split_once('=')?;
    left.trim().eq_ignore_ascii_case(name).then_some(right.trim())
}

fn strip_keyword<'a>(line: &'a str, keyword: &str) -> Option<&'a str> {
    let trimmed = line.trim_start();
    let head = trimmed.get(..keyword.len())?;
    let rest = &trimmed[keyword.len()..];
    (head.eq_ignore_ascii_case(keyword) && rest.starts_with(char::is_whitespace)).then_some(rest)
}

/// Reads `constant + factor*...*AGAUSS(mean,deviation,sigmas)`, where every factor is a number or a
/// switch set in the section, and gives factor x deviation / sigmas.
fn gaussian_sigma(expression: &str, switches: &BTreeMap<String, f64>) -> Result<f64> {
    let compact: String = expression.chars().filter(|c| !c.is_whitespace()).collect::<String>().to_ascii_lowercase();
    let draws = compact.matches("agauss(").count();
    let gaussians = compact.matches("gauss(").count();
    if draws != 1 || gaussians != 1 || compact.contains("unif(") || compact.contains("limit(") {
        bail!("`{expression}` must hold exactly one AGAUSS draw and no other random function");
    }

    let start = compact.find("agauss(").context("no AGAUSS draw")?;
    let open = start + "agauss(".len();
    let close =
        open + compact[open..].find(')').with_context(|| format!("`{expression}` does not close its AGAUSS draw"))?;
    if close + 1 != compact.len() {
        bail!("`{expression}` goes on after its AGAUSS draw");
    }
    let arguments: Vec<f64> = compact[open..close]
        .split(',')
        .map(|argument| argument.parse::<f64>())
        .collect::<std::result::Result<_, _>>()
        .map_err(|_| anyhow::anyhow!("the AGAUSS arguments of `{expression}` are not numbers"))?;
    let [_, deviation, sigmas] = arguments[..] else {
        bail!("the AGAUSS draw of `{expression}` has {} arguments, not three", arguments.len());
    };
    if !(deviation.is_finite() && sigmas.is_finite() && sigmas > 0.0) {
        bail!("the AGAUSS draw of `{expression}` has deviation {deviation} over {sigmas} sigmas");
    }

    let term_start = compact[..start].rfind(['+', '}']).map_or(0, |position| position + 1);
    if term_start > 0 && !compact[..term_start].ends_with('+') {
        bail!("the AGAUSS draw of `{expression}` is not a term of its own");
    }
    let factors = &compact[term_start..start];
    let mut product = 1.0;
    if !factors.is_empty() {
        let Some(factors) = factors.strip_suffix('*') else {
            bail!("the AGAUSS draw of `{expression}` is not a product of plain factors");
        };
        for factor in factors.split('*') {
            let value = match factor.parse::<f64>() {
                Ok(value) => value,
                Err(_) => *switches.get(factor).with_context(|| {
                    format!("factor {factor} of `{expression}` is neither a number nor a switch of the section")
                })?,
            };
            product *= value;
        }
    }
    let sigma = (product * deviation / sigmas).abs();
    if !sigma.is_finite() {
        bail!("the draw of `{expression}` has a sigma of {sigma}");
    }
    Ok(sigma)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bpv::solve::{HeldAtZero, RowFit};
    use crate::process::default_path;

    const TARGETS: [f64; 4] = [0.05, 1.4, 0.0011, 0.0068];

    fn process() -> Process {
        Process::load(&default_path()).unwrap()
    }

    fn poly_cd() -> KitDraw {
        KitDraw { name: "sw_polycd".into(), sigma_m: 1.5e-9, file: PathBuf::from("kit/parameters.spice") }
    }

    fn device_solve(process: &Process, device: &str, length: f64) -> DeviceSolve {
        let sigma: Vec<f64> =
            process.parameters.iter().map(|parameter| if parameter.name == "dL" { length } else { 0.5 }).collect();
        let rows = MEASURE_NAMES
            .iter()
            .zip(TARGETS)
            .map(|(name, target)| RowFit {
                name: name.to_string(),
                left_hand_side: target * target,
                fitted_variance: target * target,
                residual: 0.0,
                curvature_share: 0.0,
            })
            .collect();
        DeviceSolve {
            device: device.into(),
            targets: Targets { device: device.into(), samples: 200, first_seed: 1, mean: [0.0; 4], sigma: TARGETS },
            oxide_variance: [0.0; 4],
            oxide_slope: [0.0; 4],
            solution: Solution {
                sigma,
                held_at_zero: Vec::new(),
                condition_number: 10.0,
                iterations: 2,
                rows,
                steps: Vec::new(),
                responses: Vec::new(),
            },
        }
    }

    fn solves(process: &Process, lengths: &[f64]) -> Vec<DeviceSolve> {
        process
            .devices
            .iter()
            .zip(lengths)
            .map(|(device, length)| device_solve(process, &device.name, *length))
            .collect()
    }

    fn spreads(process: &Process, solves: &[DeviceSolve]) -> Spreads {
        Spreads {
            temperature: 25.0,
            corner: "tt_025C_1v80".into(),
            oxide_sigma_ln: process.oxide.sigma_ln(),
            devices: solves.iter().map(|found| (found.device.clone(), found.solution.sigma.clone())).collect(),
            targets: solves.iter().map(|found| (found.device.clone(), found.targets.sigma)).collect(),
            fit_errors: solves.iter().map(|found| (found.device.clone(), [0.0; 4])).collect(),
        }
    }

    fn write(process: &Process, solves: &[DeviceSolve]) -> Result<String> {
        write_report(
            process,
            &spreads(process, solves),
            solves,
            "upkeep-sigma solve --kind global --corner tt_025C_1v80",
            &poly_cd(),
        )
    }

    #[test]
    fn zero_oxide_term_in_every_row_is_said_so() {
        let process = process();
        let text = write(&process, &solves(&process, &[3.0, 3.0, 3.0])).unwrap();
        assert!(text.contains("It is zero in every row of the table below."), "{text}");
        assert!(text.contains("No parameter is held at zero."), "{text}");
    }

    #[test]
    fn oxide_term_gives_its_largest_share_in_either_order() {
        let process = process();
        let names: Vec<String> = process.devices.iter().map(|device| device.name.clone()).collect();
        for (larger, smaller) in [(0, 2), (2, 0)] {
            let mut found = solves(&process, &[3.0, 3.0, 3.0]);
            found[larger].oxide_variance[1] = 0.02 * TARGETS[1] * TARGETS[1];
            found[smaller].oxide_variance[3] = 0.01 * TARGETS[3] * TARGETS[3];
            let text = write(&process, &found).unwrap();
            assert!(!text.contains("zero in every row"), "{text}");
            let sentence = format!(
                "It is not zero in 2 of 12 rows, and its largest share of a row's target variance is 2.000 % ({} Vts).",
                names[larger]
            );
            assert!(text.contains(&sentence), "{text}");
        }
    }

    #[test]
    fn oxide_term_just_above_zero_is_not_called_zero() {
        let process = process();
        let mut found = solves(&process, &[3.0, 3.0, 3.0]);
        found[1].oxide_variance[0] = f64::MIN_POSITIVE;
        let text = write(&process, &found).unwrap();
        assert!(text.contains("It is not zero in 1 of 12 rows"), "{text}");
    }

    #[test]
    fn length_range_is_stated_from_the_figures_in_either_order() {
        let process = process();
        let names: Vec<String> = process.devices.iter().map(|device| device.name.clone()).collect();
        for lengths in [[3.3, 3.0, 2.85], [2.85, 3.0, 3.3]] {
            let text = write(&process, &solves(&process, &lengths)).unwrap();
            let least = lengths.iter().position(|length| *length == 2.85).unwrap();
            let greatest = lengths.iter().position(|length| *length == 3.3).unwrap();
            assert!(text.contains("with sigma 1.500 nm in `kit/parameters.spice`"), "{text}");
            assert!(text.contains("so we expect sigma(dL) = 2 x 1.500 = 3.000 nm."), "{text}");
            let range = format!(
                "runs from 2.8500 nm ({}) to 3.3000 nm ({}), which is -5.00 % to +10.00 % from the expected figure.",
                names[least], names[greatest]
            );
            assert!(text.contains(&range), "{text}");
            assert!(!text.contains("near 3 nm"), "{text}");
        }
    }

    #[test]
    fn one_device_gives_its_length_alone() {
        let mut process = process();
        process.devices.truncate(1);
        let text = write(&process, &solves(&process, &[3.03])).unwrap();
        let sentence =
            format!("is 3.0300 nm ({}), which is +1.00 % from the expected figure.", process.devices[0].name);
        assert!(text.contains(&sentence), "{text}");
    }

    #[test]
    fn zero_poly_cd_draw_gives_no_expectation() {
        let process = process();
        let found = solves(&process, &[3.0, 3.0, 3.0]);
        let draw = KitDraw { sigma_m: 0.0, ..poly_cd() };
        let error = write_report(&process, &spreads(&process, &found), &found, "x", &draw).unwrap_err().to_string();
        assert!(error.contains("no expectation"), "{error}");
    }

    #[test]
    fn held_parameters_are_listed() {
        let process = process();
        let mut found = solves(&process, &[3.0, 3.0, 3.0]);
        found[0].solution.held_at_zero.push(HeldAtZero {
            name: "Vtl".into(),
            unit: "mV".into(),
            unconstrained_variance: -0.25,
            unconstrained_sigma: -0.5,
        });
        let text = write(&process, &found).unwrap();
        assert!(text.contains(&format!("| {} | Vtl | -2.5000e-1 mV^2 | -0.5000 mV |", found[0].device)), "{text}");
        assert!(!text.contains("No parameter is held at zero."), "{text}");
    }

    #[test]
    fn report_without_a_length_parameter_fails() {
        let mut process = process();
        process.parameters.retain(|parameter| parameter.name != "dL");
        let error = write(&process, &solves(&process, &[3.0, 3.0, 3.0])).unwrap_err().to_string();
        assert!(error.contains("no dL parameter"), "{error}");
    }

    #[test]
    fn report_without_every_device_solve_fails() {
        let process = process();
        let mut found = solves(&process, &[3.0, 3.0, 3.0]);
        let spreads = spreads(&process, &found);
        let missing = found.remove(1);
        let error = write_report(&process, &spreads, &found, "x", &poly_cd()).unwrap_err().to_string();
        assert!(error.contains(&missing.device), "{error}");

        let error = write_report(&process, &spreads, &[], "x", &poly_cd()).unwrap_err().to_string();
        assert!(error.contains("no device solves"), "{error}");

        let mut twice = solves(&process, &[3.0, 3.0, 3.0]);
        twice.push(twice[0].clone());
        assert!(write(&process, &twice).is_err());

        let mut stray = solves(&process, &[3.0, 3.0, 3.0]);
        stray[2].device = "nokit_fet".into();
        assert!(write(&process, &stray).is_err());
    }

    #[test]
    fn report_with_an_empty_or_short_section_fails() {
        let process = process();
        let mut found = solves(&process, &[3.0, 3.0, 3.0]);
        found[2].solution.rows.clear();
        let error = write(&process, &found).unwrap_err().to_string();
        assert!(error.contains("0 rows"), "{error}");

        let mut found = solves(&process, &[3.0, 3.0, 3.0]);
        found[0].solution.sigma.pop();
        assert!(write(&process, &found).is_err());

        let found = solves(&process, &[3.0, 3.0, 3.0]);
        let mut spreads = spreads(&process, &found);
        spreads.fit_errors.remove(&found[1].device);
        let error = write_report(&process, &spreads, &found, "x", &poly_cd()).unwrap_err().to_string();
        assert!(error.contains("fit errors") && error.contains(&found[1].device), "{error}");
    }

    #[test]
    fn report_reads_the_poly_cd_draw_from_the_kit() {
        let process = process();
        let found = solves(&process, &[3.0, 3.0, 3.0]);
        let text = report(&process, &spreads(&process, &found), &found, "x").unwrap();
        assert!(text.contains("The kit draws `sw_polycd` with sigma 1.500 nm in `sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice`"), "{text}");
    }

    #[test]
    fn kit_draw_missing_from_the_section_fails() {
        let process = process();
        let error = kit_draw(&process, "mc", "sw_no_such_draw").unwrap_err().to_string();
        assert!(error.contains("0 times"), "{error}");
        assert!(kit_draw(&process, "nokit", POLY_CD_DRAW).is_err());
    }

    #[test]
    fn gaussian_sigma_reads_the_kit_form_and_refuses_others() {
        let switches: BTreeMap<String, f64> =
            [("process_mc_factor".to_string(), 1.0), ("mc_pr_switch".to_string(), 1.0)].into_iter().collect();
        let kit = "{0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)";
        assert_eq!(gaussian_sigma(kit, &switches).unwrap(), 1.5e-9);
        assert_eq!(gaussian_sigma("AGAUSS(0, 3e-9, 3)", &switches).unwrap(), 1e-9);
        assert_eq!(gaussian_sigma("{0.0} + 2*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)", &switches).unwrap(), 3e-9);

        let refused = [
            "{0.0} + process_mc_factor*AGAUSS(0,1.5e-09,1)*2",
            "{0.0} + unknown_switch*AGAUSS(0,1.5e-09,1)",
            "{0.0} + GAUSS(0,0.1,1)",
            "AGAUSS(0,1e-9,1) + AGAUSS(0,1e-9,1)",
            "AGAUSS(0,1e-9,1) + AUNIF(0,1e-9)",
            "{0.0}*AGAUSS(0,1e-9,1)",
            "AGAUSS(0,1e-9)",
            "AGAUSS(0,1e-9,0)",
            "AGAUSS(0,x,1)",
            "0.0",
        ];
        for expression in refused {
            assert!(gaussian_sigma(expression, &switches).is_err(), "{expression}");
        }
    }
}
