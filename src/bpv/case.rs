use std::collections::HashSet;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::bpv::solve::{self, ParameterSpec, Response, ResponseTable, Row, Settings, Solution};
use crate::units;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCase {
    expected: Option<RawExpected>,
    parameter: Vec<RawParameter>,
    row: Vec<RawRow>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawExpected {
    condition_number: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawParameter {
    name: String,
    unit: String,
    floor: String,
    sigma: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRow {
    name: String,
    unit: String,
    oxide_sigma: String,
    target_sigma: Option<String>,
    response: Vec<RawResponse>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawResponse {
    parameter: String,
    linear: f64,
    quadratic: f64,
}

#[derive(Debug, Clone)]
pub struct CaseParameter {
    pub spec: ParameterSpec,
    pub sigma: f64,
}

/// Response sum_k (linear_k p_k + quadratic_k p_k^2), in the order of the case's parameters.
#[derive(Debug, Clone)]
pub struct CaseRow {
    pub name: String,
    pub unit: String,
    pub oxide_variance: f64,
    /// Given in place of the forward figure, to reach a left-hand side that no spreads give
    pub target_sigma: Option<f64>,
    pub linear: Vec<f64>,
    pub quadratic: Vec<f64>,
}

#[derive(Debug, Clone)]
pub struct Case {
    pub parameters: Vec<CaseParameter>,
    pub rows: Vec<CaseRow>,
    pub expected_condition_number: Option<f64>,
}

impl Case {
    pub fn load(path: &Path) -> Result<Case> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("case file {} can't be read", path.display()))?;
        Case::parse(&text).with_context(|| format!("case file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Case> {
        let raw: RawCase = toml::from_str(text)?;

        let mut names = HashSet::new();
        let mut parameters = Vec::new();
        for parameter in &raw.parameter {
            if !names.insert(parameter.name.as_str()) {
                bail!("parameter {} is given twice", parameter.name);
            }
            let floor = units::parse_any(&parameter.floor)?
                .in_unit(&parameter.unit)
                .with_context(|| format!("floor of parameter {}", parameter.name))?;
            let sigma = units::parse_any(&parameter.sigma)?
                .in_unit(&parameter.unit)
                .with_context(|| format!("sigma of parameter {}", parameter.name))?;
            if sigma < 0.0 {
                bail!("parameter {} has a negative sigma", parameter.name);
            }
            parameters.push(CaseParameter {
                spec: ParameterSpec { name: parameter.name.clone(), unit: parameter.unit.clone(), floor },
                sigma,
            });
        }

        let rows = raw
            .row
            .iter()
            .map(|row| {
                let oxide_sigma = units::parse_any(&row.oxide_sigma)?
                    .in_unit(&row.unit)
                    .with_context(|| format!("oxide sigma of row {}", row.name))?;
                let target_sigma = match &row.target_sigma {
                    Some(text) => Some(
                        units::parse_any(text)?
                            .in_unit(&row.unit)
                            .with_context(|| format!("target sigma of row {}", row.name))?,
                    ),
                    None => None,
                };
                let mut linear = Vec::new();
                let mut quadratic = Vec::new();
                for parameter in &parameters {
                    let mut matches = row.response.iter().filter(|response| response.parameter == parameter.spec.name);
                    let (Some(response), None) = (matches.next(), matches.next()) else {
                        bail!("row {} must give exactly one response to parameter {}", row.name, parameter.spec.name);
                    };
                    if !(response.linear.is_finite() && response.quadratic.is_finite()) {
                        bail!("row {} has a response to {} that is not finite", row.name, parameter.spec.name);
                    }
                    linear.push(response.linear);
                    quadratic.push(response.quadratic);
                }
                if let Some(stray) = row.response.iter().find(|response| !names.contains(response.parameter.as_str())) {
                    bail!(
                        "row {} has a response to {}, which is not a parameter of the case",
                        row.name,
                        stray.parameter
                    );
                }
                Ok(CaseRow {
                    name: row.name.clone(),
                    unit: row.unit.clone(),
                    oxide_variance: oxide_sigma * oxide_sigma,
                    target_sigma,
                    linear,
                    quadratic,
                })
            })
            .collect::<Result<Vec<_>>>()?;

        Ok(Case { parameters, rows, expected_condition_number: raw.expected.map(|expected| expected.condition_number) })
    }

    pub fn parameter_specs(&self) -> Vec<ParameterSpec> {
        self.parameters.iter().map(|parameter| parameter.spec.clone()).collect()
    }

    pub fn true_sigma(&self) -> Vec<f64> {
        self.parameters.iter().map(|parameter| parameter.sigma).collect()
    }

    /// var(e) = oxide + sum_k a_k^2 sigma_k^2 + 2 b_k^2 sigma_k^4
    pub fn target_rows(&self) -> Vec<Row> {
        self.rows
            .iter()
            .map(|row| {
                let mut variance = row.oxide_variance;
                for ((a, b), parameter) in row.linear.iter().zip(&row.quadratic).zip(&self.parameters) {
                    let spread = parameter.sigma * parameter.sigma;
                    variance += a * a * spread + 2.0 * b * b * spread * spread;
                }
                Row {
                    name: row.name.clone(),
                    target_sigma: row.target_sigma.unwrap_or(variance.sqrt()),
                    oxide_variance: row.oxide_variance,
                }
            })
            .collect()
    }

    /// Central differences, as the device bench takes them
    pub fn responses(&self, steps: &[f64]) -> Result<ResponseTable> {
        if steps.len() != self.parameters.len() {
            bail!("{} steps for {} parameters", steps.len(), self.parameters.len());
        }
        let table = self
            .rows
            .iter()
            .map(|row| {
                row.linear
                    .iter()
                    .zip(&row.quadratic)
                    .zip(steps)
                    .map(|((a, b), step)| {
                        let up = a * step + b * step * step;
                        let down = -a * step + b * step * step;
                        Response { slope: (up - down) / (2.0 * step), curvature: (up + down) / (2.0 * step * step) }
                    })
                    .collect()
            })
            .collect();
        Ok(table)
    }

    pub fn solve(&self, settings: &Settings) -> Result<Solution> {
        solve::solve(&self.target_rows(), &self.parameter_specs(), settings, &mut |steps| self.responses(steps))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn settings() -> Settings {
        Settings { max_iterations: 20, tolerance: 0.01, singular_ratio: 1e-12 }
    }

    fn committed(name: &str) -> Case {
        Case::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
    }

    fn relative(value: f64, expected: f64) -> f64 {
        ((value - expected) / expected).abs()
    }

    #[test]
    fn two_by_two_matches_the_hand_calculation() {
        for name in ["bpv_two_by_two.toml", "local_two_by_two.toml"] {
            let case = committed(name);
            let solution = case.solve(&settings()).unwrap();
            for (sigma, expected) in solution.sigma.iter().zip(case.true_sigma()) {
                assert!(relative(*sigma, expected) <= 1e-9, "{name}: sigma {sigma}, expected {expected}");
            }
            let expected = case.expected_condition_number.unwrap();
            assert!(
                relative(solution.condition_number, expected) <= 1e-9,
                "{name}: condition number {}, expected {expected}",
                solution.condition_number
            );
            assert!(solution.held_at_zero.is_empty());
        }
    }

    #[test]
    fn local_case_with_a_dropped_measure_is_refused_as_singular() {
        let case = committed("local_dropped_measure.toml");
        assert_eq!((case.rows.len(), case.parameters.len()), (1, 2));
        let error = case.solve(&settings()).unwrap_err().to_string();
        assert!(error.contains("singular") && error.contains("1 rows for 2 parameters"), "{error}");
    }

    #[test]
    fn local_case_with_a_negative_left_hand_side_is_flagged() {
        let case = committed("local_negative.toml");
        let error = case.solve(&settings()).unwrap_err().to_string();
        assert!(error.contains("inconsistent left-hand side") && error.contains("row ln Id "), "{error}");
        assert!(error.contains("-9.0000e-4"), "{error}");
        assert!(!error.contains("row Vt "), "{error}");
    }

    #[test]
    fn target_sigma_just_above_the_oxide_term_is_solved() {
        let text =
            std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/local_negative.toml"))
                .unwrap();
        let case = Case::parse(&text.replace("target_sigma = \"0.04 ln\"", "target_sigma = \"0.0500001 ln\"")).unwrap();
        let solution = case.solve(&settings()).unwrap();
        assert!(solution.rows[1].left_hand_side > 0.0, "{:?}", solution.rows[1]);
    }

    #[test]
    fn purely_quadratic_response_is_solved_exactly() {
        let case = committed("bpv_quadratic.toml");
        assert!(case.parameters.len() >= 2);
        let purely_quadratic =
            |row: &CaseRow| row.linear.iter().zip(&row.quadratic).any(|(a, b)| *a == 0.0 && *b != 0.0);
        assert!(case.rows.iter().any(purely_quadratic));

        let solution = case.solve(&settings()).unwrap();
        for (sigma, expected) in solution.sigma.iter().zip(case.true_sigma()) {
            assert!(relative(*sigma, expected) <= 1e-9, "sigma {sigma}, expected {expected}");
        }
        let expected = case.expected_condition_number.unwrap();
        assert!(
            relative(solution.condition_number, expected) <= 1e-9,
            "condition number {}, expected {expected}",
            solution.condition_number
        );
        assert_eq!(solution.rows[0].curvature_share, 0.0);
        assert!(relative(solution.rows[1].curvature_share, 40.5 / 42.75) <= 1e-9, "{:?}", solution.rows[1]);
        for row in &solution.rows {
            assert!(row.residual.abs() <= 1e-9 * row.left_hand_side, "{row:?}");
        }
        assert!(solution.held_at_zero.is_empty());
    }

    #[test]
    fn mixed_case_converges_to_the_true_spreads() {
        let text = r#"
            [[parameter]]
            name = "dL"
            unit = "nm"
            floor = "0.5 nm"
            sigma = "3 nm"

            [[parameter]]
            name = "mu0"
            unit = "ln"
            floor = "0.5 %"
            sigma = "4 %"

            [[row]]
            name = "Vts"
            unit = "mV"
            oxide_sigma = "0.5 mV"
            response = [
                { parameter = "dL", linear = 2.0, quadratic = 0.4 },
                { parameter = "mu0", linear = 0.0, quadratic = 0.0 },
            ]

            [[row]]
            name = "Ids"
            unit = "ln"
            oxide_sigma = "0 ln"
            response = [
                { parameter = "dL", linear = -0.02, quadratic = 0.001 },
                { parameter = "mu0", linear = 1.0, quadratic = 15.0 },
            ]
        "#;
        let case = Case::parse(text).unwrap();
        let solution = case.solve(&Settings { max_iterations: 100, tolerance: 1e-12, singular_ratio: 1e-12 }).unwrap();
        for (sigma, expected) in solution.sigma.iter().zip(case.true_sigma()) {
            assert!(relative(*sigma, expected) <= 1e-9, "sigma {sigma}, expected {expected}");
        }
        assert!(solution.rows.iter().all(|row| row.curvature_share > 0.1), "{:?}", solution.rows);
    }

    #[test]
    fn missing_and_garbled_case_files_fail() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
        let error = Case::load(&folder.join("bpv_missing.toml")).unwrap_err().to_string();
        assert!(error.contains("can't be read"), "{error}");

        let garbled = std::env::temp_dir().join(format!("bpv_garbled_{}.toml", std::process::id()));
        std::fs::write(&garbled, "[[parameter]\nname = \"dL\"\n").unwrap();
        let error = format!("{:#}", Case::load(&garbled).unwrap_err());
        std::fs::remove_file(&garbled).unwrap();
        assert!(error.contains("bpv_garbled"), "{error}");
    }

    #[test]
    fn incomplete_or_mismatched_cases_fail() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/bpv_two_by_two.toml");
        let text = std::fs::read_to_string(path).unwrap();
        assert!(Case::parse(&text).is_ok());
        let length_response = "{ parameter = \"dL\", linear = 12.0, quadratic = 0.0 },";
        let broken = [
            text.replace("floor = \"0.5 nm\"\n", ""),
            text.replace("floor = \"0.5 nm\"", "floor = \"0.5 mV\""),
            text.replace("sigma = \"2 mV\"", "sigma = \"2\""),
            text.replace("oxide_sigma = \"0 mV\"", "oxide_sigma = \"0 nm\""),
            text.replace(length_response, ""),
            text.replace(length_response, &length_response.replace("dL", "Vtl")),
            text.replace("[expected]", "[expect]"),
            text.replacen("oxide_sigma = \"0 mV\"", "oxide_sigma = \"0 mV\"\ntarget_sigma = \"2\"", 1),
        ];
        for (index, case) in broken.iter().enumerate() {
            assert_ne!(case, &text, "replacement {index} did not apply");
            assert!(Case::parse(case).is_err(), "replacement {index} was accepted");
        }
    }
}
