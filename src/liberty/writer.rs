use std::collections::BTreeSet;
use std::fmt::Write as _;

use anyhow::{bail, Context, Result};

use super::{Cell, Direction, InternalPower, Library, PgType, Pin, SigmaPair, Table, Timing};

const INDENT: &str = "    ";

type TemplateSizes = BTreeSet<(usize, usize)>;

pub const LIMITS_COMMENT: &str =
    "max_capacitance and max_transition are the largest load and input slew of the timing tables of each pin's arcs";

/// Ten significant digits, so a value read back is within 5e-10 relative.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let exponent = value.abs().log10().floor() as i32;
    if (-4..=5).contains(&exponent) {
        let decimals = (9 - exponent).max(0) as usize;
        format!("{value:.decimals$}")
    } else {
        format!("{value:.9e}")
    }
}

pub fn delay_template(table: &Table) -> String {
    format!("delay_template_{}x{}", table.index_1.len(), table.index_2.len())
}

pub fn power_template(table: &Table) -> String {
    format!("power_template_{}x{}", table.index_1.len(), table.index_2.len())
}

pub fn sdf_condition(when: &str) -> Result<String> {
    let mut condition = String::new();
    for character in when.chars() {
        match character {
            '&' | '*' => condition.push_str(" && "),
            '|' | '+' => condition.push_str(" || "),
            '!' | '(' | ')' | '_' => condition.push(character),
            ' ' => {}
            _ if character.is_ascii_alphanumeric() => condition.push(character),
            _ => bail!("`{when}` has `{character}`, which the SDF condition does not take"),
        }
    }
    Ok(condition)
}

pub fn write_library(library: &Library) -> Result<String> {
    let mut text = String::new();
    let out = &mut text;

    // COMMENTS
    for comment in &library.comments {
        if comment.contains("*/") || comment.contains('\n') {
            bail!("comment `{comment}` can't be written as one /* */ line");
        }
        line(out, 0, &format!("/* {comment} */"));
    }
    line(out, 0, &format!("/* {LIMITS_COMMENT} */"));

    // HEADER
    let header = &library.header;
    let conditions = &library.conditions;
    line(out, 0, &format!("library ({}) {{", quoted(&library.name)?));
    simple(out, 1, "delay_model", "table_lookup");
    simple_quoted(out, 1, "time_unit", &header.time_unit)?;
    simple_quoted(out, 1, "voltage_unit", &header.voltage_unit)?;
    simple_quoted(out, 1, "current_unit", &header.current_unit)?;
    simple_quoted(out, 1, "leakage_power_unit", &header.leakage_power_unit)?;
    simple_quoted(out, 1, "pulling_resistance_unit", &header.pulling_resistance_unit)?;
    let (scale, unit) = &header.capacitive_load_unit;
    line(out, 1, &format!("capacitive_load_unit ({}, {});", finite(*scale)?, quoted(unit)?));
    let thresholds = [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("default_max_transition", header.default_max_transition),
        ("nom_process", conditions.process),
        ("nom_voltage", conditions.voltage),
        ("nom_temperature", conditions.temperature),
    ];
    for (name, value) in thresholds {
        simple(out, 1, name, &finite(value)?);
    }

    // CONDITIONS
    line(out, 1, &format!("operating_conditions ({}) {{", quoted(&conditions.name)?));
    simple(out, 2, "process", &finite(conditions.process)?);
    simple(out, 2, "voltage", &finite(conditions.voltage)?);
    simple(out, 2, "temperature", &finite(conditions.temperature)?);
    line(out, 1, "}");
    simple_quoted(out, 1, "default_operating_conditions", &conditions.name)?;
    for (name, voltage) in &library.voltages {
        line(out, 1, &format!("voltage_map ({}, {});", quoted(name)?, finite(*voltage)?));
    }

    // TEMPLATES
    let (delay_sizes, power_sizes) = template_sizes(library);
    for (rows, columns) in delay_sizes {
        template(out, "lu_table_template", "delay_template", "input_net_transition", rows, columns);
    }
    for (rows, columns) in power_sizes {
        template(out, "power_lut_template", "power_template", "input_transition_time", rows, columns);
    }

    // CELLS
    for cell in &library.cells {
        write_cell(out, library, cell).with_context(|| format!("cell {}", cell.name))?;
    }
    line(out, 0, "}");
    Ok(text)
}

fn write_cell(out: &mut String, library: &Library, cell: &Cell) -> Result<()> {
    line(out, 1, &format!("cell ({}) {{", quoted(&cell.name)?));
    simple(out, 2, "area", &finite(cell.area)?);
    if !cell.leakage.is_empty() {
        let mean = cell.leakage.iter().map(|state| state.value).sum::<f64>() / cell.leakage.len() as f64;
        simple(out, 2, "cell_leakage_power", &finite(mean)?);
    }

    // POWER PINS
    for pg_pin in &cell.pg_pins {
        if !library.voltages.iter().any(|(name, _)| *name == pg_pin.voltage_name) {
            bail!("pg_pin {} names voltage {}, which is not in the voltage map", pg_pin.name, pg_pin.voltage_name);
        }
        line(out, 2, &format!("pg_pin ({}) {{", quoted(&pg_pin.name)?));
        simple(out, 3, "pg_type", pg_type_name(pg_pin.pg_type));
        simple_quoted(out, 3, "voltage_name", &pg_pin.voltage_name)?;
        line(out, 2, "}");
    }
    let power_pin = primary_pin(cell, PgType::PrimaryPower)?;
    let ground_pin = primary_pin(cell, PgType::PrimaryGround)?;

    // LEAKAGE
    for state in &cell.leakage {
        line(out, 2, "leakage_power () {");
        simple_quoted(out, 3, "when", &state.when)?;
        simple(out, 3, "value", &finite(state.value)?);
        line(out, 2, "}");
    }

    // PINS
    for pin in &cell.pins {
        write_pin(out, cell, pin, power_pin, ground_pin).with_context(|| format!("pin {}", pin.name))?;
    }
    line(out, 1, "}");
    Ok(())
}

fn write_pin(out: &mut String, cell: &Cell, pin: &Pin, power_pin: &str, ground_pin: &str) -> Result<()> {
    line(out, 2, &format!("pin ({}) {{", quoted(&pin.name)?));
    let direction = match pin.direction {
        Direction::Input => "input",
        Direction::Output => "output",
    };
    simple(out, 3, "direction", direction);

    // An output's limits are the largest load and input slew of its own tables, and an input's the
    // largest slew of the tables related to it, so STA flags any net that leaves the simulated grid.
    let limits = pin_limits(cell, pin);
    let optional = [
        ("capacitance", pin.capacitance),
        ("rise_capacitance", pin.rise_capacitance),
        ("fall_capacitance", pin.fall_capacitance),
        ("max_transition", limits.max_transition),
        ("max_capacitance", limits.max_capacitance),
    ];
    for (name, value) in optional {
        if let Some(value) = value {
            simple(out, 3, name, &finite(value)?);
        }
    }
    if let Some(function) = &pin.function {
        simple_quoted(out, 3, "function", function)?;
    }
    simple_quoted(out, 3, "related_power_pin", power_pin)?;
    simple_quoted(out, 3, "related_ground_pin", ground_pin)?;

    for timing in &pin.timings {
        write_timing(out, timing).with_context(|| format!("timing group from {}", timing.related_pin))?;
    }
    for power in &pin.internal_power {
        write_internal_power(out, power).with_context(|| format!("internal_power group from {}", power.related_pin))?;
    }
    line(out, 2, "}");
    Ok(())
}

fn write_timing(out: &mut String, timing: &Timing) -> Result<()> {
    line(out, 3, "timing () {");
    simple_quoted(out, 4, "related_pin", &timing.related_pin)?;
    simple(out, 4, "timing_sense", timing.timing_sense.liberty_name());
    simple(out, 4, "timing_type", "combinational");
    if let Some(when) = &timing.when {
        simple_quoted(out, 4, "when", when)?;
        simple_quoted(out, 4, "sdf_cond", &sdf_condition(when)?)?;
    }
    let nominal = [
        ("cell_rise", &timing.cell_rise),
        ("cell_fall", &timing.cell_fall),
        ("rise_transition", &timing.rise_transition),
        ("fall_transition", &timing.fall_transition),
    ];
    for (name, table) in nominal {
        write_table(out, 4, name, &delay_template(table), None, table).with_context(|| name.to_string())?;
    }
    let sigma = [
        ("ocv_sigma_cell_rise", &timing.sigma_cell_rise),
        ("ocv_sigma_cell_fall", &timing.sigma_cell_fall),
        ("ocv_sigma_rise_transition", &timing.sigma_rise_transition),
        ("ocv_sigma_fall_transition", &timing.sigma_fall_transition),
    ];
    for (name, pair) in sigma {
        write_sigma(out, name, pair).with_context(|| name.to_string())?;
    }
    line(out, 3, "}");
    Ok(())
}

/// Sigma tables may sit on a coarser grid than their nominal table, but early and late share one.
fn write_sigma(out: &mut String, name: &str, pair: &SigmaPair) -> Result<()> {
    if pair.early.index_1 != pair.late.index_1 || pair.early.index_2 != pair.late.index_2 {
        bail!("the early and late sigma tables have different indices");
    }
    for (sigma_type, table) in [("early", &pair.early), ("late", &pair.late)] {
        write_table(out, 4, name, &delay_template(table), Some(sigma_type), table)?;
    }
    Ok(())
}

fn write_internal_power(out: &mut String, power: &InternalPower) -> Result<()> {
    line(out, 3, "internal_power () {");
    simple_quoted(out, 4, "related_pin", &power.related_pin)?;
    if let Some(when) = &power.when {
        simple_quoted(out, 4, "when", when)?;
    }
    for (name, table) in [("rise_power", &power.rise_power), ("fall_power", &power.fall_power)] {
        write_table(out, 4, name, &power_template(table), None, table).with_context(|| name.to_string())?;
    }
    line(out, 3, "}");
    Ok(())
}

fn write_table(
    out: &mut String,
    depth: usize,
    name: &str,
    template: &str,
    sigma_type: Option<&str>,
    table: &Table,
) -> Result<()> {
    check_shape(table)?;
    line(out, depth, &format!("{name} ({}) {{", quoted(template)?));
    if let Some(sigma_type) = sigma_type {
        simple_quoted(out, depth + 1, "sigma_type", sigma_type)?;
    }
    line(out, depth + 1, &format!("index_1 (\"{}\");", joined(&table.index_1)?));
    line(out, depth + 1, &format!("index_2 (\"{}\");", joined(&table.index_2)?));
    let rows = table.values.iter().map(|row| Ok(format!("\"{}\"", joined(row)?))).collect::<Result<Vec<_>>>()?;
    let continuation = format!(", \\\n{}", INDENT.repeat(depth + 2));
    line(out, depth + 1, &format!("values ({});", rows.join(&continuation)));
    line(out, depth, "}");
    Ok(())
}

fn check_shape(table: &Table) -> Result<()> {
    if table.index_1.is_empty() || table.index_2.is_empty() {
        bail!("the table has an empty index");
    }
    for index in [&table.index_1, &table.index_2] {
        if !index.windows(2).all(|pair| pair[0] < pair[1]) {
            bail!("the table's index {index:?} does not increase");
        }
    }
    if table.values.len() != table.index_1.len() || table.values.iter().any(|row| row.len() != table.index_2.len()) {
        bail!(
            "the table has {} rows of lengths {:?} for {} by {} indices",
            table.values.len(),
            table.values.iter().map(Vec::len).collect::<Vec<_>>(),
            table.index_1.len(),
            table.index_2.len()
        );
    }
    Ok(())
}

// PIN LIMITS

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
}

pub fn pin_limits(cell: &Cell, pin: &Pin) -> Limits {
    let timings: Vec<&Timing> = match pin.direction {
        Direction::Output => pin.timings.iter().collect(),
        Direction::Input => {
            cell.pins.iter().flat_map(|other| &other.timings).filter(|timing| timing.related_pin == pin.name).collect()
        }
    };
    let tables: Vec<&Table> = timings
        .iter()
        .flat_map(|timing| [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition])
        .collect();
    let largest = |index: fn(&Table) -> &[f64]| tables.iter().flat_map(|table| index(table)).copied().reduce(f64::max);
    Limits {
        max_transition: largest(|table| &table.index_1),
        max_capacitance: match pin.direction {
            Direction::Output => largest(|table| &table.index_2),
            Direction::Input => None,
        },
    }
}

fn template_sizes(library: &Library) -> (TemplateSizes, TemplateSizes) {
    let mut delay = BTreeSet::new();
    let mut power = BTreeSet::new();
    let size = |table: &Table| (table.index_1.len(), table.index_2.len());
    for pin in library.cells.iter().flat_map(|cell| &cell.pins) {
        for timing in &pin.timings {
            for table in [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition] {
                delay.insert(size(table));
            }
            for pair in [
                &timing.sigma_cell_rise,
                &timing.sigma_cell_fall,
                &timing.sigma_rise_transition,
                &timing.sigma_fall_transition,
            ] {
                delay.insert(size(&pair.early));
                delay.insert(size(&pair.late));
            }
        }
        for internal in &pin.internal_power {
            power.insert(size(&internal.rise_power));
            power.insert(size(&internal.fall_power));
        }
    }
    (delay, power)
}

fn template(out: &mut String, group: &str, prefix: &str, variable_1: &str, rows: usize, columns: usize) {
    let positions = |count: usize| (1..=count).map(|at| at.to_string()).collect::<Vec<_>>().join(", ");
    line(out, 1, &format!("{group} (\"{prefix}_{rows}x{columns}\") {{"));
    simple(out, 2, "variable_1", variable_1);
    simple(out, 2, "variable_2", "total_output_net_capacitance");
    line(out, 2, &format!("index_1 (\"{}\");", positions(rows)));
    line(out, 2, &format!("index_2 (\"{}\");", positions(columns)));
    line(out, 1, "}");
}

fn primary_pin(cell: &Cell, pg_type: PgType) -> Result<&str> {
    let names: Vec<&str> =
        cell.pg_pins.iter().filter(|pin| pin.pg_type == pg_type).map(|pin| pin.name.as_str()).collect();
    match names[..] {
        [name] => Ok(name),
        _ => bail!("the cell has {} pg_pins of type {}, not one", names.len(), pg_type_name(pg_type)),
    }
}

pub fn pg_type_name(pg_type: PgType) -> &'static str {
    match pg_type {
        PgType::PrimaryPower => "primary_power",
        PgType::PrimaryGround => "primary_ground",
        PgType::Nwell => "nwell",
        PgType::Pwell => "pwell",
    }
}

fn finite(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("a value is {value}");
    }
    Ok(number(value))
}

fn joined(values: &[f64]) -> Result<String> {
    Ok(values.iter().map(|value| finite(*value)).collect::<Result<Vec<_>>>()?.join(", "))
}

fn quoted(text: &str) -> Result<String> {
    if text.is_empty() || text.contains('"') || text.contains('\\') || text.contains('\n') {
        bail!("`{text}` can't be written as a Liberty string");
    }
    Ok(format!("\"{text}\""))
}

fn line(out: &mut String, depth: usize, text: &str) {
    let _ = writeln!(out, "{}{text}", INDENT.repeat(depth));
}

fn simple(out: &mut String, depth: usize, name: &str, value: &str) {
    line(out, depth, &format!("{name} : {value};"));
}

fn simple_quoted(out: &mut String, depth: usize, name: &str, value: &str) -> Result<()> {
    line(out, depth, &format!("{name} : {};", quoted(value)?));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::process::Command;

    use crate::liberty::interpolate::bilinear;
    use crate::liberty::sample::{sample_library, sample_path, SAMPLE_COMMAND};

    #[test]
    fn numbers_keep_ten_digits() {
        for value in [1.0 / 3.0, -2.0 / 3.0, 1.23456, 0.0234567, 4.56789e-5, 1e-17, 123456.789012, 9.9999999999, 0.001]
        {
            let read: f64 = number(value).parse().unwrap();
            assert!((read - value).abs() <= 5e-10 * value.abs(), "{value} written as {}", number(value));
        }
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1.8), "1.800000000");
        assert_eq!(number(0.0123450), "0.01234500000");
    }

    #[test]
    fn sdf_condition_of_a_when() {
        assert_eq!(sdf_condition("!A&B").unwrap(), "!A && B");
        assert_eq!(sdf_condition("(A0 & !S) | A1").unwrap(), "(A0 && !S) || A1");
        assert!(sdf_condition("A^B").is_err());
    }

    #[test]
    fn table_of_wrong_shape_is_refused() {
        let mut library = sample_library();
        library.cells[0].pins[1].timings[0].cell_rise.values[2].pop();
        let error = format!("{:#}", write_library(&library).unwrap_err());
        assert!(error.contains("cell_rise") && error.contains("rows of lengths"), "{error}");
    }

    #[test]
    fn sigma_on_other_indices_is_refused() {
        let mut library = sample_library();
        library.cells[0].pins[1].timings[0].sigma_fall_transition.late.index_2[0] *= 1.5;
        let error = format!("{:#}", write_library(&library).unwrap_err());
        assert!(error.contains("ocv_sigma_fall_transition") && error.contains("late"), "{error}");
    }

    #[test]
    fn sigma_on_a_coarser_grid_than_its_nominal_is_written() {
        let mut library = sample_library();
        let timing = &mut library.cells[0].pins[1].timings[0];
        let nominal = timing.cell_rise.clone();
        let coarse = Table {
            index_1: nominal.index_1[..2].to_vec(),
            index_2: nominal.index_2[..2].to_vec(),
            values: vec![vec![0.001, 0.002], vec![0.003, 0.004]],
        };
        timing.sigma_cell_rise = SigmaPair { early: coarse.clone(), late: coarse };
        let text = write_library(&library).unwrap();
        assert!(text.contains("lu_table_template (\"delay_template_2x2\")"), "no 2 x 2 template");
        assert!(text.contains("ocv_sigma_cell_rise (\"delay_template_2x2\")"), "sigma not on its own template");
    }

    #[test]
    fn non_finite_value_is_refused() {
        let mut library = sample_library();
        library.cells[0].pins[1].internal_power[0].fall_power.values[0][0] = f64::NAN;
        let error = format!("{:#}", write_library(&library).unwrap_err());
        assert!(error.contains("fall_power") && error.contains("NaN"), "{error}");
    }

    #[test]
    fn committed_sample_is_current() {
        let written = write_library(&sample_library()).unwrap();
        let committed = std::fs::read_to_string(sample_path()).unwrap();
        assert!(
            committed == written,
            "tests/cases/liberty/sample.lib is stale, write it again with `{SAMPLE_COMMAND}`"
        );
    }

    fn regridded(timing: &Timing, slews: &[f64], loads: &[f64]) -> Timing {
        let mut timing = timing.clone();
        let grid = |table: &mut Table| {
            table.index_1 = slews.to_vec();
            table.index_2 = loads.to_vec();
        };
        for table in
            [&mut timing.cell_rise, &mut timing.cell_fall, &mut timing.rise_transition, &mut timing.fall_transition]
        {
            grid(table);
        }
        timing
    }

    #[test]
    fn output_limits_are_the_largest_of_its_timing_groups() {
        let mut cell = sample_library().cells[1].clone();
        let first = regridded(&cell.pins[2].timings[0], &[0.01, 0.2, 0.4], &[0.001, 0.01, 0.05, 0.07]);
        let second = regridded(&cell.pins[2].timings[1], &[0.01, 0.2, 0.3], &[0.001, 0.01, 0.05, 0.08]);
        for order in [[&first, &second], [&second, &first]] {
            cell.pins[2].timings = order.map(Timing::clone).to_vec();
            let limits = pin_limits(&cell, &cell.pins[2]);
            assert_eq!(limits, Limits { max_transition: Some(0.4), max_capacitance: Some(0.08) });
        }
    }

    #[test]
    fn input_limit_is_the_largest_slew_of_its_arcs() {
        let mut cell = sample_library().cells[1].clone();
        let mut second_output = cell.pins[2].clone();
        second_output.name = "Z".to_string();
        let from_a = |timing: &Timing, slews: &[f64]| {
            let mut timing = regridded(timing, slews, &[0.001, 0.01, 0.05, 0.08]);
            timing.related_pin = "A".to_string();
            timing
        };
        let narrow = from_a(&cell.pins[2].timings[0], &[0.01, 0.2, 0.3]);
        let wide = from_a(&cell.pins[2].timings[0], &[0.01, 0.2, 0.5]);
        for (on_y, on_z) in [(&narrow, &wide), (&wide, &narrow)] {
            cell.pins[2].timings = vec![on_y.clone()];
            second_output.timings = vec![on_z.clone()];
            let mut both = cell.clone();
            both.pins.push(second_output.clone());
            let limits = pin_limits(&both, &both.pins[0]);
            assert_eq!(limits, Limits { max_transition: Some(0.5), max_capacitance: None });
            assert_eq!(pin_limits(&both, &both.pins[1]), Limits { max_transition: None, max_capacitance: None });
        }
    }

    #[test]
    fn pins_without_arcs_get_no_limits() {
        let mut cell = sample_library().cells[0].clone();
        cell.pins[1].timings.clear();
        for pin in &cell.pins {
            assert_eq!(pin_limits(&cell, pin), Limits { max_transition: None, max_capacitance: None });
        }
    }

    #[test]
    fn limits_and_their_comment_are_written() {
        let library = sample_library();
        let text = write_library(&library).unwrap();
        assert!(text.contains(&format!("/* {LIMITS_COMMENT} */\nlibrary (")), "{text}");
        let inverter = &library.cells[0];
        let output = pin_limits(inverter, &inverter.pins[1]);
        let input = pin_limits(inverter, &inverter.pins[0]);
        let slew = number(output.max_transition.unwrap());
        let load = number(output.max_capacitance.unwrap());
        assert_eq!(input.max_transition, output.max_transition);
        assert!(text.contains(&format!("max_transition : {slew};\n            max_capacitance : {load};")), "{text}");
    }

    #[test]
    fn cell_without_primary_ground_is_refused() {
        let mut library = sample_library();
        library.cells[0].pg_pins.retain(|pin| pin.pg_type != PgType::PrimaryGround);
        let error = format!("{:#}", write_library(&library).unwrap_err());
        assert!(error.contains("0 pg_pins of type primary_ground"), "{error}");
    }

    fn run(program: &str, arguments: &[&str]) -> String {
        let output = Command::new(program)
            .args(arguments)
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .output()
            .unwrap_or_else(|error| panic!("{program} can't be run: {error}"));
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{program} failed:\n{text}");
        let lower = text.to_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "{program} complained:\n{text}");
        text
    }

    fn inverter_delay(report: &str, path_type: &str) -> f64 {
        let section =
            report.split("Path Type: ").find(|section| section.starts_with(path_type)).expect("path type missing");
        let line = section.lines().find(|line| line.contains("inverter/Y")).expect("inverter line missing");
        line.split_whitespace().next().unwrap().parse().unwrap()
    }

    #[test]
    fn sample_reads_in_opensta_and_yosys_without_warning() {
        let report = run("sta", &["-no_splash", "-exit", "tests/cases/liberty/sample_check.tcl"]);
        assert!(report.contains("when !B") && report.contains("Annotated"), "{report}");

        let timing = &sample_library().cells[0].pins[1].timings[0];
        let nominal = bilinear(&timing.cell_fall, 0.1, 0.03).unwrap();
        let early = bilinear(&timing.sigma_cell_fall.early, 0.1, 0.03).unwrap();
        let late = bilinear(&timing.sigma_cell_fall.late, 0.1, 0.03).unwrap();
        for (path_type, expected) in [("min", nominal - 3.0 * early), ("max", nominal + 3.0 * late)] {
            let found = inverter_delay(&report, path_type);
            assert!((found - expected).abs() < 2e-6, "{path_type} delay {found} against {expected}");
        }

        let quiet = run("yosys", &["-q", "-p", "read_liberty -lib tests/cases/liberty/sample.lib"]);
        assert!(quiet.trim().is_empty(), "{quiet}");
    }
}
