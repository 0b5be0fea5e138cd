use anyhow::{anyhow, bail, Context, Result};
use nalgebra::{DMatrix, DVector};

use crate::process::{Parameter, Process};

/// Differencing step in sigmas
pub const STEP_MULTIPLE: f64 = 3.0;

/// Target sigma in the row's unit (mV or ln), oxide variance in that unit squared.
#[derive(Debug, Clone)]
pub struct Row {
    pub name: String,
    pub target_sigma: f64,
    pub oxide_variance: f64,
}

#[derive(Debug, Clone)]
pub struct ParameterSpec {
    pub name: String,
    pub unit: String,
    pub floor: f64,
}

impl ParameterSpec {
    pub fn from_parameter(parameter: &Parameter) -> ParameterSpec {
        ParameterSpec { name: parameter.name.clone(), unit: parameter.unit.clone(), floor: parameter.floor }
    }
}

/// The curvature is (up + down - 2 e0) / (2 h^2), half the second derivative.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Response {
    pub slope: f64,
    pub curvature: f64,
}

/// Indexed by row, then parameter
pub type ResponseTable = Vec<Vec<Response>>;

#[derive(Debug, Clone, Copy)]
pub struct Settings {
    pub max_iterations: usize,
    pub tolerance: f64,
    pub singular_ratio: f64,
}

impl Settings {
    pub fn from_process(process: &Process) -> Settings {
        Settings {
            max_iterations: process.max_iterations,
            tolerance: process.tolerance,
            singular_ratio: process.singular_ratio,
        }
    }
}

/// The unconstrained variance comes from plain least squares on the same scaled system, so it may be
/// negative, and its root keeps its sign.
#[derive(Debug, Clone)]
pub struct HeldAtZero {
    pub name: String,
    pub unit: String,
    pub unconstrained_variance: f64,
    pub unconstrained_sigma: f64,
}

/// Variances in the row's unit squared, without the oxide term.
#[derive(Debug, Clone)]
pub struct RowFit {
    pub name: String,
    pub left_hand_side: f64,
    pub fitted_variance: f64,
    pub residual: f64,
    pub curvature_share: f64,
}

/// `steps` and `responses` are those of the last pass.
#[derive(Debug, Clone)]
pub struct Solution {
    pub sigma: Vec<f64>,
    pub held_at_zero: Vec<HeldAtZero>,
    pub condition_number: f64,
    pub iterations: usize,
    pub rows: Vec<RowFit>,
    pub steps: Vec<f64>,
    pub responses: ResponseTable,
}

struct Pass {
    sigma: Vec<f64>,
    unconstrained: Vec<f64>,
    condition_number: f64,
}

/// Solves sum_k (s_ik^2 + 2 c_ik^2 sigma_k^2) sigma_k^2 = sigma^2(e_i) - oxide_i for sigma_k >= 0.
pub fn solve(
    rows: &[Row],
    parameters: &[ParameterSpec],
    settings: &Settings,
    responses: &mut dyn FnMut(&[f64]) -> Result<ResponseTable>,
) -> Result<Solution> {
    check_settings(settings)?;
    check_parameters(parameters)?;
    let left_hand_sides = left_hand_sides(rows)?;
    if rows.len() < parameters.len() {
        bail!(
            "the scaled sensitivity matrix is singular: {} rows for {} parameters leave a smallest singular value of 0, a ratio of 0 to the largest",
            rows.len(),
            parameters.len()
        );
    }

    let floors: Vec<f64> = parameters.iter().map(|parameter| parameter.floor).collect();
    let mut previous: Option<Vec<f64>> = None;
    let mut factor: Vec<f64> = floors.iter().map(|floor| floor / STEP_MULTIPLE).collect();
    let mut last_move = (0, f64::INFINITY);

    for iteration in 1..=settings.max_iterations {
        let steps: Vec<f64> = match &previous {
            None => floors.clone(),
            Some(sigma) => {
                sigma.iter().zip(&floors).map(|(sigma, floor)| (STEP_MULTIPLE * sigma).max(*floor)).collect()
            }
        };
        let context = || format!("sensitivities for pass {iteration} of the solve");
        let table = responses(&steps).with_context(context)?;
        check_table(&table, rows, parameters).with_context(context)?;

        let pass = solve_pass(rows, &left_hand_sides, settings, &steps, &table, &factor)
            .with_context(|| format!("pass {iteration} of the solve"))?;

        // We damp the quadratic factor with the geometric mean of its last value and the new sigma,
        // because on a purely quadratic row the plain update flips between two values for ever.
        // A factor at zero takes the new sigma, since the mean would hold it at zero.
        factor = factor
            .iter()
            .zip(&pass.sigma)
            .map(|(old, new)| if *old > 0.0 && *new > 0.0 { (old * new).sqrt() } else { *new })
            .collect();

        if let Some(before) = &previous {
            let (index, movement) = largest_move(before, &pass.sigma);
            if movement <= settings.tolerance {
                return Ok(finish(rows, parameters, &left_hand_sides, pass, iteration, steps, table));
            }
            last_move = (index, movement);
        }
        previous = Some(pass.sigma);
    }

    let (index, movement) = last_move;
    let name = &parameters[index].name;
    if movement.is_infinite() {
        bail!(
            "the solve did not converge in {} passes: the last pass moved sigma({name}) away from zero",
            settings.max_iterations
        );
    }
    bail!(
        "the solve did not converge in {} passes: the last pass moved sigma({name}) by {movement:.3e} relative, above the tolerance {:.3e}",
        settings.max_iterations,
        settings.tolerance
    )
}

fn check_settings(settings: &Settings) -> Result<()> {
    if settings.max_iterations < 2 {
        bail!(
            "the solve is allowed {} passes and needs at least two to see whether sigma moved",
            settings.max_iterations
        );
    }
    if !(settings.tolerance.is_finite() && settings.tolerance > 0.0) {
        bail!("the solve tolerance {} must be finite and above zero", settings.tolerance);
    }
    if !(settings.singular_ratio > 0.0 && settings.singular_ratio < 1.0) {
        bail!("the singular ratio {} must lie between 0 and 1", settings.singular_ratio);
    }
    Ok(())
}

fn check_parameters(parameters: &[ParameterSpec]) -> Result<()> {
    if parameters.is_empty() {
        bail!("the solve has no parameters");
    }
    for parameter in parameters {
        if !(parameter.floor.is_finite() && parameter.floor > 0.0) {
            bail!(
                "parameter {} has floor step {} {}, which must be finite and above zero",
                parameter.name,
                parameter.floor,
                parameter.unit
            );
        }
    }
    Ok(())
}

fn left_hand_sides(rows: &[Row]) -> Result<Vec<f64>> {
    for row in rows {
        if !(row.target_sigma.is_finite() && row.target_sigma > 0.0) {
            bail!("row {} has target sigma {}, which must be finite and above zero", row.name, row.target_sigma);
        }
        if !(row.oxide_variance.is_finite() && row.oxide_variance >= 0.0) {
            bail!("row {} has oxide variance {}, which must be finite and not negative", row.name, row.oxide_variance);
        }
    }

    let values: Vec<f64> = rows.iter().map(|row| row.target_sigma * row.target_sigma - row.oxide_variance).collect();
    let negative: Vec<String> = rows
        .iter()
        .zip(&values)
        .filter(|(_, value)| **value < 0.0)
        .map(|(row, value)| {
            format!(
                "row {} has sigma^2(e) minus the oxide term at {value:.4e}, from target sigma {:.4e} and oxide variance {:.4e}",
                row.name, row.target_sigma, row.oxide_variance
            )
        })
        .collect();
    if !negative.is_empty() {
        bail!("inconsistent left-hand side, which is never clipped: {}", negative.join(", and "));
    }
    Ok(values)
}

fn check_table(table: &[Vec<Response>], rows: &[Row], parameters: &[ParameterSpec]) -> Result<()> {
    if table.len() != rows.len() {
        bail!("{} rows of responses came back for {} rows", table.len(), rows.len());
    }
    for (row, responses) in rows.iter().zip(table) {
        if responses.len() != parameters.len() {
            bail!("row {} has {} responses for {} parameters", row.name, responses.len(), parameters.len());
        }
        for (parameter, response) in parameters.iter().zip(responses) {
            if !(response.slope.is_finite() && response.curvature.is_finite()) {
                bail!(
                    "row {} has slope {} and curvature {} to {}, which must both be finite",
                    row.name,
                    response.slope,
                    response.curvature,
                    parameter.name
                );
            }
        }
    }
    Ok(())
}

fn solve_pass(
    rows: &[Row],
    left_hand_sides: &[f64],
    settings: &Settings,
    steps: &[f64],
    table: &[Vec<Response>],
    factor: &[f64],
) -> Result<Pass> {
    // SCALED SYSTEM
    // Rows are divided by sigma^2(e_i) and columns multiplied by h_k^2, so the unknowns are sigma_k^2 / h_k^2.
    let matrix = DMatrix::from_fn(rows.len(), steps.len(), |i, k| {
        let response = table[i][k];
        let coefficient = response.slope.powi(2) + 2.0 * response.curvature.powi(2) * factor[k].powi(2);
        coefficient * steps[k].powi(2) / rows[i].target_sigma.powi(2)
    });
    let right = DVector::from_iterator(
        rows.len(),
        rows.iter().zip(left_hand_sides).map(|(row, value)| value / row.target_sigma.powi(2)),
    );
    if matrix.iter().any(|value| !value.is_finite()) {
        bail!("the scaled sensitivity matrix has an entry that is not finite");
    }

    // CONDITION
    let decomposition = matrix.clone().svd(true, true);
    let largest = decomposition.singular_values.iter().copied().fold(0.0, f64::max);
    let smallest = decomposition.singular_values.iter().copied().fold(f64::INFINITY, f64::min);
    let ratio = if largest > 0.0 { smallest / largest } else { 0.0 };
    if ratio < settings.singular_ratio {
        bail!(
            "the scaled sensitivity matrix is singular: its smallest singular value is {ratio:.3e} of the largest, below the limit {:.3e}",
            settings.singular_ratio
        );
    }

    // SOLVES
    let unconstrained =
        decomposition.solve(&right, 0.0).map_err(|error| anyhow!("least-squares solve failed: {error}"))?;
    let constrained = non_negative_least_squares(&matrix, &right)?;
    let sigma = constrained.iter().zip(steps).map(|(scaled, step)| step * scaled.sqrt()).collect();

    Ok(Pass { sigma, unconstrained: unconstrained.iter().copied().collect(), condition_number: largest / smallest })
}

/// Lawson and Hanson's active-set method
fn non_negative_least_squares(matrix: &DMatrix<f64>, right: &DVector<f64>) -> Result<DVector<f64>> {
    let columns = matrix.ncols();
    let tolerance = 10.0 * f64::EPSILON * (matrix.nrows().max(columns) as f64) * matrix.norm() * right.norm();
    let mut solution = DVector::zeros(columns);
    let mut passive = vec![false; columns];
    let limit = 3 * columns;

    for _ in 0..limit {
        let gradient = matrix.transpose() * (right - matrix * &solution);
        let entering = (0..columns)
            .filter(|&k| !passive[k])
            .max_by(|&a, &b| gradient[a].total_cmp(&gradient[b]))
            .filter(|&k| gradient[k] > tolerance);
        let Some(entering) = entering else {
            return Ok(solution);
        };
        passive[entering] = true;

        loop {
            let trial = passive_least_squares(matrix, right, &passive)?;
            let blocking = (0..columns)
                .filter(|&k| passive[k] && trial[k] <= 0.0)
                .map(|k| (k, solution[k] / (solution[k] - trial[k])))
                .min_by(|a, b| a.1.total_cmp(&b.1));
            let Some((leaving, fraction)) = blocking else {
                solution = trial;
                break;
            };

            solution += (trial - &solution) * fraction;
            solution[leaving] = 0.0;
            for k in 0..columns {
                if passive[k] && solution[k] <= 0.0 {
                    passive[k] = false;
                    solution[k] = 0.0;
                }
            }
        }
    }
    bail!("non-negative least squares did not settle in {limit} steps")
}

fn passive_least_squares(matrix: &DMatrix<f64>, right: &DVector<f64>, passive: &[bool]) -> Result<DVector<f64>> {
    let chosen: Vec<usize> = (0..passive.len()).filter(|&k| passive[k]).collect();
    let mut full = DVector::zeros(passive.len());
    if chosen.is_empty() {
        return Ok(full);
    }
    let part = matrix
        .select_columns(&chosen)
        .svd(true, true)
        .solve(right, 0.0)
        .map_err(|error| anyhow!("least-squares solve failed: {error}"))?;
    for (position, &k) in chosen.iter().enumerate() {
        full[k] = part[position];
    }
    Ok(full)
}

/// A move away from zero is infinite.
fn largest_move(before: &[f64], after: &[f64]) -> (usize, f64) {
    let mut largest = (0, 0.0);
    for (index, (old, new)) in before.iter().zip(after).enumerate() {
        let movement = if *old == 0.0 {
            if *new == 0.0 {
                0.0
            } else {
                f64::INFINITY
            }
        } else {
            ((new - old) / old).abs()
        };
        if movement > largest.1 {
            largest = (index, movement);
        }
    }
    largest
}

fn finish(
    rows: &[Row],
    parameters: &[ParameterSpec],
    left_hand_sides: &[f64],
    pass: Pass,
    iterations: usize,
    steps: Vec<f64>,
    responses: ResponseTable,
) -> Solution {
    let held_at_zero = parameters
        .iter()
        .enumerate()
        .filter(|(k, _)| pass.sigma[*k] == 0.0)
        .map(|(k, parameter)| {
            let variance = pass.unconstrained[k] * steps[k].powi(2);
            HeldAtZero {
                name: parameter.name.clone(),
                unit: parameter.unit.clone(),
                unconstrained_variance: variance,
                unconstrained_sigma: variance.signum() * variance.abs().sqrt(),
            }
        })
        .collect();

    let fits = rows
        .iter()
        .zip(left_hand_sides)
        .zip(&responses)
        .map(|((row, left_hand_side), row_responses)| {
            let mut linear = 0.0;
            let mut curvature = 0.0;
            for (response, sigma) in row_responses.iter().zip(&pass.sigma) {
                let variance = sigma * sigma;
                linear += response.slope.powi(2) * variance;
                curvature += 2.0 * response.curvature.powi(2) * variance * variance;
            }
            let fitted = linear + curvature;
            RowFit {
                name: row.name.clone(),
                left_hand_side: *left_hand_side,
                fitted_variance: fitted,
                residual: left_hand_side - fitted,
                curvature_share: if fitted > 0.0 { curvature / fitted } else { 0.0 },
            }
        })
        .collect();

    Solution {
        sigma: pass.sigma,
        held_at_zero,
        condition_number: pass.condition_number,
        iterations,
        rows: fits,
        steps,
        responses,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn settings() -> Settings {
        Settings { max_iterations: 20, tolerance: 0.01, singular_ratio: 1e-12 }
    }

    fn row(name: &str, target_sigma: f64, oxide_variance: f64) -> Row {
        Row { name: name.to_string(), target_sigma, oxide_variance }
    }

    fn parameter(name: &str, floor: f64) -> ParameterSpec {
        ParameterSpec { name: name.to_string(), unit: "mV".to_string(), floor }
    }

    fn linear(slopes: &[&[f64]]) -> ResponseTable {
        slopes.iter().map(|row| row.iter().map(|&slope| Response { slope, curvature: 0.0 }).collect()).collect()
    }

    fn never_called(_: &[f64]) -> Result<ResponseTable> {
        panic!("the solve asked for sensitivities where it should have refused first")
    }

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        (value - expected).abs() <= relative * expected.abs()
    }

    #[test]
    fn negative_left_hand_side_is_flagged_in_first_and_last_row() {
        let parameters = [parameter("Vfb", 1.0), parameter("Vtl", 1.0)];
        for bad in [0, 2] {
            let mut rows = vec![row("Vtr", 2.0, 0.0), row("Vts", 2.0, 0.0), row("Idr", 2.0, 0.0)];
            rows[bad].oxide_variance = 7.0;
            let error = solve(&rows, &parameters, &settings(), &mut never_called).unwrap_err().to_string();
            assert!(error.contains(&format!("row {} ", rows[bad].name)), "{error}");
            assert!(error.contains("-3.0000e0"), "{error}");
            assert_eq!(error.matches("row ").count(), 1, "{error}");
        }
    }

    #[test]
    fn fewer_rows_than_parameters_is_singular() {
        let rows = [row("Vtr", 1.0, 0.0), row("Vts", 1.0, 0.0)];
        let parameters = [parameter("Vfb", 1.0), parameter("dL", 1.0), parameter("Vtl", 1.0)];
        let error = solve(&rows, &parameters, &settings(), &mut never_called).unwrap_err().to_string();
        assert!(error.contains("singular") && error.contains("ratio of 0"), "{error}");
    }

    #[test]
    fn identical_columns_are_singular() {
        let rows = [row("Vtr", 1.0, 0.0), row("Vts", 2.0, 0.0)];
        let parameters = [parameter("Vfb", 1.0), parameter("Vtl", 1.0)];
        let mut responses = |_: &[f64]| Ok(linear(&[&[1.0, 1.0], &[2.0, 2.0]]));
        let error = format!("{:#}", solve(&rows, &parameters, &settings(), &mut responses).unwrap_err());
        assert!(error.contains("singular") && error.contains("of the largest"), "{error}");
    }

    // Floors at or above 3 sigma fix the scaled matrix at diagonal 9 and wide^2 whatever the iterate.
    fn diagonal_case(ratio: f64, small_first: bool) -> Result<Solution> {
        let wide = (9.0 / ratio).sqrt();
        let floors = if small_first { [wide, 3.0] } else { [3.0, wide] };
        let rows = [row("Vtr", 1.0, 0.0), row("Vts", 1.0, 0.0)];
        let parameters = [parameter("Vfb", floors[0]), parameter("Vtl", floors[1])];
        let mut responses = |_: &[f64]| Ok(linear(&[&[1.0, 0.0], &[0.0, 1.0]]));
        solve(&rows, &parameters, &settings(), &mut responses)
    }

    #[test]
    fn condition_just_past_the_limit_is_refused_and_just_inside_accepted() {
        for small_first in [true, false] {
            let error = format!("{:#}", diagonal_case(1e-12 * (1.0 - 1e-6), small_first).unwrap_err());
            assert!(error.contains("singular") && error.contains("1.000e-12"), "{error}");

            let solution = diagonal_case(1e-12 * (1.0 + 1e-6), small_first).unwrap();
            assert!(close(solution.condition_number, 1e12 / (1.0 + 1e-6), 1e-9), "{}", solution.condition_number);
            assert!(solution.sigma.iter().all(|sigma| close(*sigma, 1.0, 1e-9)), "{:?}", solution.sigma);
        }
    }

    // The slope counts the passes up to `settled_from`, so sigma stops moving on the pass after.
    fn settling_case(settled_from: usize, max_iterations: usize) -> Result<Solution> {
        let rows = [row("Vtr", 1.0, 0.0)];
        let parameters = [parameter("Vfb", 1.0)];
        let mut calls = 0;
        let mut responses = |_: &[f64]| {
            calls += 1;
            Ok(linear(&[&[calls.min(settled_from) as f64]]))
        };
        solve(&rows, &parameters, &Settings { max_iterations, ..settings() }, &mut responses)
    }

    #[test]
    fn iteration_limit_passes_at_the_limit_and_fails_one_past() {
        let solution = settling_case(4, 5).unwrap();
        assert_eq!(solution.iterations, 5);
        assert!(close(solution.sigma[0], 0.25, 1e-12));

        let error = settling_case(5, 5).unwrap_err().to_string();
        assert!(error.contains("did not converge in 5 passes") && error.contains("sigma(Vfb) by 2.000e-1"), "{error}");
    }

    #[test]
    fn move_just_inside_the_tolerance_converges_and_just_past_does_not() {
        for (slope, converges) in [(1.0 / 1.0099, true), (1.0 / 1.0101, false)] {
            let rows = [row("Vtr", 1.0, 0.0)];
            let parameters = [parameter("Vfb", 1.0)];
            let mut calls = 0;
            let mut responses = |_: &[f64]| {
                calls += 1;
                Ok(linear(&[&[if calls == 1 { 1.0 } else { slope }]]))
            };
            let result = solve(&rows, &parameters, &Settings { max_iterations: 2, ..settings() }, &mut responses);
            assert_eq!(result.is_ok(), converges, "slope {slope}");
        }
    }

    #[test]
    fn largest_move_is_found_in_either_parameter() {
        for moving in [0, 1] {
            let rows = [row("Vtr", 1.0, 0.0), row("Vts", 1.0, 0.0)];
            let parameters = [parameter("Vfb", 1.0), parameter("Vtl", 1.0)];
            let mut calls = 0.0;
            let mut responses = |_: &[f64]| {
                calls += 1.0;
                let mut slopes = [1.0, 1.0];
                slopes[moving] = calls;
                Ok(linear(&[&[slopes[0], 0.0], &[0.0, slopes[1]]]))
            };
            let error = solve(&rows, &parameters, &Settings { max_iterations: 3, ..settings() }, &mut responses)
                .unwrap_err()
                .to_string();
            let name = &parameters[moving].name;
            assert!(error.contains(&format!("sigma({name}) by 3.333e-1")), "{error}");
        }
    }

    // Rows e1 = p1 + p2 with variance 1 and e2 = p1 + 2 p2 with variance 0.5 give var(p1) = 7/6 and
    // var(p2) = -1/6. With p2 held at zero, p1 minimises (v - 1)^2 + (2 v - 1)^2, so var(p1) = 0.6.
    #[test]
    fn parameter_held_at_zero_reports_its_unconstrained_value() {
        for held in [1, 0] {
            let free = 1 - held;
            let rows = [row("Vtr", 1.0, 0.0), row("Vts", 0.5f64.sqrt(), 0.0)];
            let mut parameters = vec![parameter("Vfb", 0.5), parameter("Vtl", 0.5)];
            parameters[held].name = "Vtl".to_string();
            parameters[free].name = "Vfb".to_string();
            let mut slopes = [[1.0, 1.0], [1.0, 1.0]];
            slopes[1][held] = 2.0;
            let mut responses = |_: &[f64]| Ok(linear(&[&slopes[0], &slopes[1]]));
            let solution = solve(&rows, &parameters, &settings(), &mut responses).unwrap();

            assert_eq!(solution.sigma[held], 0.0);
            assert!(close(solution.sigma[free], 0.6f64.sqrt(), 1e-12), "{:?}", solution.sigma);
            assert_eq!(solution.held_at_zero.len(), 1);
            let zero = &solution.held_at_zero[0];
            assert_eq!(zero.name, "Vtl");
            assert!(close(zero.unconstrained_variance, -1.0 / 6.0, 1e-12), "{}", zero.unconstrained_variance);
            assert!(close(zero.unconstrained_sigma, -(1.0f64 / 6.0).sqrt(), 1e-12));
            assert!(close(solution.rows[0].residual, 0.4, 1e-12));
            assert!(close(solution.rows[1].residual, -0.1, 1e-12));
        }
    }

    #[test]
    fn wrong_shape_or_non_finite_responses_fail() {
        let rows = [row("Vtr", 1.0, 0.0), row("Vts", 1.0, 0.0)];
        let parameters = [parameter("Vfb", 1.0), parameter("Vtl", 1.0)];
        let tables = [linear(&[&[1.0, 0.0]]), linear(&[&[1.0, 0.0], &[1.0]]), linear(&[&[1.0, 0.0], &[0.0, f64::NAN]])];
        for table in tables {
            let mut responses = |_: &[f64]| Ok(table.clone());
            assert!(solve(&rows, &parameters, &settings(), &mut responses).is_err());
        }
    }

    #[test]
    fn failing_responses_fail_the_solve() {
        let rows = [row("Vtr", 1.0, 0.0)];
        let parameters = [parameter("Vfb", 1.0)];
        let mut responses = |_: &[f64]| -> Result<ResponseTable> { bail!("ngspice run failed") };
        let error = format!("{:#}", solve(&rows, &parameters, &settings(), &mut responses).unwrap_err());
        assert!(error.contains("pass 1") && error.contains("ngspice run failed"), "{error}");
    }

    #[test]
    fn steps_follow_three_sigma_above_the_floor() {
        let rows = [row("Vtr", 6.0, 0.0), row("Vts", 0.1, 0.0)];
        let parameters = [parameter("Vfb", 1.0), parameter("Vtl", 1.0)];
        let mut seen = Vec::new();
        let mut responses = |steps: &[f64]| {
            seen.push(steps.to_vec());
            Ok(linear(&[&[1.0, 0.0], &[0.0, 1.0]]))
        };
        let solution = solve(&rows, &parameters, &settings(), &mut responses).unwrap();
        assert_eq!(seen[0], vec![1.0, 1.0]);
        assert!(close(seen[1][0], 18.0, 1e-12) && seen[1][1] == 1.0, "{:?}", seen[1]);
        assert_eq!(solution.steps, seen[seen.len() - 1]);
    }
}
