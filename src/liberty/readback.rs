use std::path::Path;
use std::str::FromStr;

use anyhow::{bail, Context, Result};
use liberty_db::ast::Attributes;
use liberty_db::expression::{BooleanExpression, LogicBooleanExpression};
use liberty_db::DefaultCtx;

use super::writer::{pg_type_name, pin_limits, sdf_condition, LIMITS_COMMENT};
use super::{
    Cell, Conditions, Direction, InternalPower, Leakage, Library, PgPin, PgType, Pin, SigmaPair, Table, Timing,
    TimingSense,
};
use crate::kit::liberty::ShippedLiberty;

type Templates<'a> = &'a liberty_db::ast::LibertySet<liberty_db::table::TableTemple<DefaultCtx>>;

/// liberty-db's text of an expression, so that a `when` or `function` compares by its parse.
pub fn expression_text(expression: &str) -> Result<String> {
    let parsed =
        BooleanExpression::from_str(expression).map_err(|error| anyhow::anyhow!("`{expression}`: {error:?}"))?;
    Ok(parsed.to_string())
}

/// Whens and functions come back in liberty-db's text, and group sets come back sorted.
pub fn read_back(text: &str, name: &str) -> Result<Library> {
    let file = ShippedLiberty::parse(text, Path::new(name))?;
    let header = file.header()?;
    let library = file.library();
    unread(&library.attributes, "the library")?;

    let mut comments: Vec<String> = text
        .lines()
        .take_while(|line| line.starts_with("/* "))
        .filter_map(|line| line.strip_prefix("/* ")?.strip_suffix(" */").map(str::to_string))
        .collect();
    if comments.pop().as_deref() != Some(LIMITS_COMMENT) {
        bail!("{name} does not end its comments with the pin limits line");
    }

    // CONDITIONS
    let library_name = match &library.name[..] {
        [single] => single.clone(),
        other => bail!("{name} has library names {other:?}"),
    };
    if library.delay_model.to_string() != "table_lookup" {
        bail!("{name} has delay_model {}", library.delay_model);
    }
    let operating = match library.operating_conditions.iter().collect::<Vec<_>>()[..] {
        [single] => single,
        ref other => bail!("{name} has {} operating_conditions groups", other.len()),
    };
    unread(&operating.attributes, "operating_conditions")?;
    let conditions = Conditions {
        name: operating.name.clone(),
        process: operating.process,
        voltage: operating.voltage,
        temperature: operating.temperature,
    };
    if library.default_operating_conditions.as_deref() != Some(conditions.name.as_str()) {
        bail!("{name} has default_operating_conditions {:?}", library.default_operating_conditions);
    }
    let nominal = [
        ("nom_process", library.nom_process, conditions.process),
        ("nom_voltage", library.nom_voltage, conditions.voltage),
        ("nom_temperature", library.nom_temperature, conditions.temperature),
    ];
    for (attribute, found, expected) in nominal {
        if found != Some(expected) {
            bail!("{name} has {attribute} {found:?}, where operating_conditions has {expected}");
        }
    }
    let voltages = library.voltage_map.iter().map(|map| (map.name.clone(), map.voltage)).collect();

    // TEMPLATES
    let groups = [
        (&library.lu_table_template, "lu_table_template", "input_net_transition"),
        (&library.power_lut_template, "power_lut_template", "input_transition_time"),
    ];
    for (templates, group, variable_1) in groups {
        for template in templates.iter() {
            unread(&template.attributes, &template.name)?;
            let variables = (
                template.variable_1.as_ref().map(ToString::to_string),
                template.variable_2.as_ref().map(ToString::to_string),
            );
            if variables != (Some(variable_1.to_string()), Some("total_output_net_capacitance".to_string())) {
                bail!("{group} {} has variables {variables:?}", template.name);
            }
        }
    }

    // CELLS
    let cells = library
        .cell
        .iter()
        .map(|cell| read_cell(cell, library).with_context(|| format!("cell {} of {name}", cell.name)))
        .collect::<Result<Vec<_>>>()?;
    check_group_counts(text, name, &cells)?;
    Ok(Library { name: library_name, comments, header, conditions, voltages, cells })
}

fn read_cell(cell: &liberty_db::Cell<DefaultCtx>, library: &liberty_db::Library<DefaultCtx>) -> Result<Cell> {
    unread(&cell.attributes, "the cell")?;
    let mut pg_pins = Vec::new();
    for pg_pin in cell.pg_pin.iter() {
        unread(&pg_pin.attributes, &pg_pin.name)?;
        let text = pg_pin.pg_type.to_string();
        let pg_type = [PgType::PrimaryPower, PgType::PrimaryGround, PgType::Nwell, PgType::Pwell]
            .into_iter()
            .find(|pg_type| pg_type_name(*pg_type) == text)
            .with_context(|| format!("pg_pin {} has pg_type {text}", pg_pin.name))?;
        pg_pins.push(PgPin { name: pg_pin.name.clone(), pg_type, voltage_name: pg_pin.voltage_name.clone() });
    }

    let mut leakage = Vec::new();
    for state in cell.leakage_power.iter() {
        unread(&state.attributes, "a leakage_power group")?;
        let when = expression(&state.when).context("a leakage_power group has no when")?;
        leakage.push(Leakage { when, value: state.value });
    }
    let mean =
        (!leakage.is_empty()).then(|| leakage.iter().map(|state| state.value).sum::<f64>() / leakage.len() as f64);
    match (cell.cell_leakage_power, mean) {
        (None, None) => {}
        (Some(found), Some(mean)) if (found - mean).abs() <= 1e-9 * mean.abs() => {}
        (found, mean) => bail!("cell_leakage_power is {found:?}, not the mean {mean:?} of the states"),
    }

    let pins = cell
        .pin
        .iter()
        .map(|pin| read_pin(pin, cell, library).with_context(|| format!("pin {}", pin.name)))
        .collect::<Result<Vec<_>>>()?;
    let read =
        Cell { name: cell.name.clone(), area: cell.area.context("the cell has no area")?, pg_pins, pins, leakage };

    // PIN LIMITS
    for (pin, found) in read.pins.iter().zip(cell.pin.iter()) {
        let limits = pin_limits(&read, pin);
        if (found.max_transition, found.max_capacitance) != (limits.max_transition, limits.max_capacitance) {
            bail!(
                "pin {} has max_transition {:?} and max_capacitance {:?}, where its tables give {limits:?}",
                pin.name,
                found.max_transition,
                found.max_capacitance
            );
        }
    }
    Ok(read)
}

fn read_pin(
    pin: &liberty_db::Pin<DefaultCtx>,
    cell: &liberty_db::Cell<DefaultCtx>,
    library: &liberty_db::Library<DefaultCtx>,
) -> Result<Pin> {
    unread(&pin.attributes, "the pin")?;
    let direction = match pin.direction.map(|direction| direction.to_string()).as_deref() {
        Some("input") => Direction::Input,
        Some("output") => Direction::Output,
        other => bail!("the pin has direction {other:?}"),
    };
    let power = cell.pg_pin.iter().find(|pg_pin| pg_pin.pg_type.to_string() == "primary_power");
    let ground = cell.pg_pin.iter().find(|pg_pin| pg_pin.pg_type.to_string() == "primary_ground");
    for (attribute, found, primary) in
        [("related_power_pin", &pin.related_power_pin, power), ("related_ground_pin", &pin.related_ground_pin, ground)]
    {
        if Some(found) != primary.map(|pg_pin| &pg_pin.name) {
            bail!("{attribute} {found} is not the cell's primary pg_pin");
        }
    }

    let timings = pin
        .timing
        .iter()
        .map(|timing| read_timing(timing, library).with_context(|| format!("timing group from {}", timing.related_pin)))
        .collect::<Result<Vec<_>>>()?;
    let internal_power = pin
        .internal_power
        .iter()
        .map(|power| {
            read_internal_power(power, library).with_context(|| format!("internal_power from {}", power.related_pin))
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(Pin {
        name: pin.name.clone(),
        direction,
        capacitance: pin.capacitance,
        rise_capacitance: pin.rise_capacitance,
        fall_capacitance: pin.fall_capacitance,
        function: expression(&pin.function),
        timings,
        internal_power,
    })
}

fn read_timing(timing: &liberty_db::Timing<DefaultCtx>, library: &liberty_db::Library<DefaultCtx>) -> Result<Timing> {
    unread(&timing.attributes, "the timing group")?;
    let timing_sense = match timing.timing_sense.map(|sense| sense.to_string()).as_deref() {
        Some("positive_unate") => TimingSense::PositiveUnate,
        Some("negative_unate") => TimingSense::NegativeUnate,
        Some("non_unate") => TimingSense::NonUnate,
        other => bail!("timing_sense is {other:?}"),
    };
    let timing_type = timing.timing_type.as_ref().map(ToString::to_string);
    if timing_type.as_deref() != Some("combinational") {
        bail!("timing_type is {timing_type:?}");
    }
    let when = expression(&timing.when);
    let sdf_cond = timing.sdf_cond.as_ref().map(|condition| condition.to_string());
    let expected = when.as_deref().map(sdf_condition).transpose()?.map(|condition| format!("\"{condition}\""));
    if sdf_cond != expected {
        bail!("sdf_cond is {sdf_cond:?} for when {when:?}");
    }

    let delay = |name: &str, table: &Option<liberty_db::timing::TimingTableLookUp<DefaultCtx>>| {
        let table = table.as_ref().with_context(|| format!("no {name}"))?;
        if !table.comments.is_empty() {
            bail!("liberty-db says of {name}: {}", table.comments);
        }
        let nominal =
            flat_table(name, &table.name, &table.index_1, &table.index_2, &table.values, &library.lu_table_template)?;
        let sigma = |pick: fn(&liberty_db::timing::LVFEarlyLate) -> f64| {
            let values: Vec<f64> = table.lvf_early_late_values.iter().map(pick).collect();
            flat_table(name, &table.name, &table.index_1, &table.index_2, &values, &library.lu_table_template)
        };
        if table.lvf_early_late_values.is_empty() {
            bail!("{name} has no early and late ocv_sigma tables");
        }
        let pair = SigmaPair { early: sigma(|entry| entry.early_sigma)?, late: sigma(|entry| entry.late_sigma)? };
        Ok((nominal, pair))
    };
    let (cell_rise, sigma_cell_rise) = delay("cell_rise", &timing.cell_rise)?;
    let (cell_fall, sigma_cell_fall) = delay("cell_fall", &timing.cell_fall)?;
    let (rise_transition, sigma_rise_transition) = delay("rise_transition", &timing.rise_transition)?;
    let (fall_transition, sigma_fall_transition) = delay("fall_transition", &timing.fall_transition)?;
    Ok(Timing {
        related_pin: related_pin(&timing.related_pin)?,
        timing_sense,
        when,
        cell_rise,
        cell_fall,
        rise_transition,
        fall_transition,
        sigma_cell_rise,
        sigma_cell_fall,
        sigma_rise_transition,
        sigma_fall_transition,
    })
}

fn read_internal_power(
    power: &liberty_db::InternalPower<DefaultCtx>,
    library: &liberty_db::Library<DefaultCtx>,
) -> Result<InternalPower> {
    unread(&power.attributes, "the internal_power group")?;
    let table = |name: &str, table: &Option<liberty_db::table::TableLookUp<DefaultCtx>>| {
        let table = table.as_ref().with_context(|| format!("no {name}"))?;
        unread(&table.attributes, name)?;
        let templates = &library.power_lut_template;
        flat_table(name, &table.name, &table.index_1, &table.index_2, &table.values.inner, templates)
    };
    Ok(InternalPower {
        related_pin: related_pin(&power.related_pin)?,
        when: expression(&power.when),
        rise_power: table("rise_power", &power.rise_power)?,
        fall_power: table("fall_power", &power.fall_power)?,
    })
}

// PIECES

/// liberty-db keeps the first group of each key and drops the others without a word, so we
/// count the groups opened in the text against those read.
fn check_group_counts(text: &str, name: &str, cells: &[Cell]) -> Result<()> {
    let opened = |group: &str| {
        text.lines()
            .filter(|line| line.trim_start().strip_prefix(group).is_some_and(|rest| rest.trim_start().starts_with('(')))
            .count()
    };
    let pins = || cells.iter().flat_map(|cell| &cell.pins);
    let read = [
        ("timing", pins().map(|pin| pin.timings.len()).sum::<usize>(), "related_pin, timing_sense and when"),
        ("internal_power", pins().map(|pin| pin.internal_power.len()).sum(), "related_pin and when"),
        ("leakage_power", cells.iter().map(|cell| cell.leakage.len()).sum(), "when"),
    ];
    for (group, kept, key) in read {
        let written = opened(group);
        if written != kept {
            bail!("{name} opens {written} {group} groups, of which liberty-db kept {kept}, so some share their {key}");
        }
    }
    Ok(())
}

fn unread(attributes: &Attributes, place: &str) -> Result<()> {
    if let Some((key, value)) = attributes.iter().next() {
        bail!("liberty-db did not read {key} of {place}: {value:?}");
    }
    Ok(())
}

fn expression(expression: &Option<LogicBooleanExpression>) -> Option<String> {
    expression.as_ref().map(|expression| expression.to_string())
}

fn related_pin(names: &liberty_db::common::items::WordSet) -> Result<String> {
    match names.inner.iter().collect::<Vec<_>>()[..] {
        [single] => Ok(single.clone()),
        ref other => bail!("related_pin names {other:?}"),
    }
}

/// liberty-db keeps values as one row-major list.
fn flat_table(
    name: &str,
    template: &str,
    index_1: &[f64],
    index_2: &[f64],
    values: &[f64],
    templates: Templates<'_>,
) -> Result<Table> {
    let sizes = templates
        .iter()
        .find(|candidate| candidate.name == template)
        .map(|template| (template.index_1.as_ref().map(Vec::len), template.index_2.as_ref().map(Vec::len)))
        .with_context(|| format!("{name} names template {template}, which the library does not define"))?;
    if sizes != (Some(index_1.len()), Some(index_2.len())) {
        bail!("{name} has {} by {} indices on template {template} of {sizes:?}", index_1.len(), index_2.len());
    }
    if index_2.is_empty() || values.len() != index_1.len() * index_2.len() {
        bail!("{name} has {} values for {} by {} indices", values.len(), index_1.len(), index_2.len());
    }
    Ok(Table {
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
        values: values.chunks(index_2.len()).map(<[f64]>::to_vec).collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::sample::{sample_library, sample_path};
    use crate::liberty::writer::write_library;

    /// Sorted as liberty-db sorts its group sets, with every expression in liberty-db's text.
    fn canonical(library: &Library) -> Library {
        let text = |expression: &String| expression_text(expression).unwrap();
        let mut library = library.clone();
        library.voltages.sort_by(|a, b| a.0.cmp(&b.0));
        library.cells.sort_by(|a, b| a.name.cmp(&b.name));
        for cell in &mut library.cells {
            cell.pg_pins.sort_by(|a, b| a.name.cmp(&b.name));
            for state in &mut cell.leakage {
                state.when = text(&state.when);
            }
            cell.leakage.sort_by(|a, b| a.when.cmp(&b.when));
            cell.pins.sort_by(|a, b| a.name.cmp(&b.name));
            for pin in &mut cell.pins {
                pin.function = pin.function.as_ref().map(text);
                for timing in &mut pin.timings {
                    timing.when = timing.when.as_ref().map(text);
                }
                for power in &mut pin.internal_power {
                    power.when = power.when.as_ref().map(text);
                }
                pin.timings.sort_by_key(|timing| {
                    (timing.related_pin.clone(), timing.when.clone(), timing.timing_sense.liberty_name())
                });
                pin.internal_power.sort_by_key(|power| (power.related_pin.clone(), power.when.clone()));
            }
        }
        library
    }

    /// Walks the Debug text of two libraries side by side, so every number of every field
    /// is compared without listing the fields here.
    fn difference(expected: &Library, found: &Library) -> Option<String> {
        let split = |library: &Library| {
            let text = format!("{:?}", canonical(library));
            let mut pieces = Vec::new();
            let mut current = String::new();
            let mut numeric = false;
            for character in text.chars() {
                let is_numeric = character.is_ascii_digit() || ".-e+".contains(character) && numeric;
                if is_numeric != numeric && !current.is_empty() {
                    pieces.push((numeric, std::mem::take(&mut current)));
                }
                numeric = is_numeric || character.is_ascii_digit();
                current.push(character);
            }
            pieces.push((numeric, current));
            pieces
        };
        let (expected, found) = (split(expected), split(found));
        if expected.len() != found.len() {
            return Some("the libraries differ in shape".to_string());
        }
        expected.iter().zip(&found).find_map(|((numeric, left), (_, right))| {
            match (numeric, left.parse::<f64>(), right.parse::<f64>()) {
                (true, Ok(left), Ok(right)) if (left - right).abs() <= 1e-9 * left.abs() => None,
                _ if left == right => None,
                _ => Some(format!("{left} read back as {right}")),
            }
        })
    }

    fn assert_close(expected: &Library, found: &Library) {
        if let Some(difference) = difference(expected, found) {
            panic!("{difference}");
        }
    }

    fn sample_text() -> String {
        std::fs::read_to_string(sample_path()).unwrap()
    }

    #[test]
    fn committed_sample_reads_back() {
        let library = sample_library();
        let read = read_back(&sample_text(), "sample.lib").unwrap();
        assert_close(&library, &read);

        let gate = read.cells.iter().find(|cell| cell.name == "sample_xnor2").unwrap();
        let whens: Vec<Option<&str>> = gate.pins[2].timings.iter().map(|timing| timing.when.as_deref()).collect();
        assert_eq!(whens, [None, Some("B"), None, Some("!B"), None, Some("A"), None, Some("!A")]);
        let written = &library.cells[0].pins[1].timings[0].sigma_cell_rise;
        let found = &read.cells[0].pins[1].timings[0].sigma_cell_rise;
        for (written, found) in [(&written.early, &found.early), (&written.late, &found.late)] {
            assert!((found.values[2][3] - written.values[2][3]).abs() <= 1e-9 * written.values[2][3]);
        }
        assert!(found.late.values[2][3] > 1.2 * found.early.values[2][3]);
    }

    #[test]
    fn groups_with_and_without_when_read_back_apart() {
        let mut library = sample_library();
        let timings = &mut library.cells[1].pins[2].timings;
        assert_eq!((timings[2].when.as_deref(), timings[3].when.as_deref()), (None, Some("!B")));
        let slowest = &mut timings[2];
        for table in [&mut slowest.cell_fall, &mut slowest.sigma_cell_fall.late] {
            table.values.iter_mut().flatten().for_each(|value| *value *= 1.25);
        }
        let read = read_back(&write_library(&library).unwrap(), "state_groups.lib").unwrap();
        assert_close(&library, &read);

        let gate = read.cells.iter().find(|cell| cell.name == "sample_xnor2").unwrap();
        let from_a: Vec<&Timing> = gate.pins[2]
            .timings
            .iter()
            .filter(|timing| timing.related_pin == "A" && timing.timing_sense == TimingSense::NegativeUnate)
            .collect();
        assert_eq!(from_a.len(), 2);
        let written = &library.cells[1].pins[2].timings;
        for (when, source) in [(None, &written[2]), (Some("!B"), &written[3])] {
            let found = from_a.iter().find(|timing| timing.when.as_deref() == when).unwrap();
            let expected = (source.cell_fall.values[2][3], source.sigma_cell_fall.late.values[2][3]);
            let entries = (found.cell_fall.values[2][3], found.sigma_cell_fall.late.values[2][3]);
            assert!((entries.0 - expected.0).abs() <= 1e-9 * expected.0, "{when:?} {entries:?} {expected:?}");
            assert!((entries.1 - expected.1).abs() <= 1e-9 * expected.1, "{when:?} {entries:?} {expected:?}");
        }
        assert!(from_a[0].cell_fall.values[2][3] != from_a[1].cell_fall.values[2][3]);
    }

    #[test]
    fn committed_sample_library_reads_back() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/sample/upkeep_sigma__tt_025C_1v80.lib");
        let read = read_back(&std::fs::read_to_string(&path).unwrap(), "upkeep_sigma__tt_025C_1v80.lib").unwrap();
        let inverter = read.cells.iter().find(|cell| cell.name == "sky130_fd_sc_hd__clkinv_8").unwrap();
        let output = inverter.pins.iter().find(|pin| pin.name == "Y").unwrap();
        let late = &output.timings[0].sigma_cell_fall.late.values;
        assert!(late.iter().flatten().all(|sigma| *sigma > 0.0), "{late:?}");
    }

    #[test]
    fn awkward_numbers_read_back() {
        let mut library = sample_library();
        let table = &mut library.cells[0].pins[1].timings[0].sigma_cell_fall.late;
        table.values[0] = vec![1.0 / 3.0, -2.0 / 7.0, 1e-17, 0.0];
        table.values[2][3] = 123456.789012345;
        library.cells[0].leakage[1].value = 1.23456e-5;
        library.cells[0].area = std::f64::consts::PI;
        let read = read_back(&write_library(&library).unwrap(), "awkward.lib").unwrap();
        assert_close(&library, &read);
    }

    #[test]
    fn cell_without_leakage_reads_back() {
        let mut library = sample_library();
        library.cells[0].leakage.clear();
        let text = write_library(&library).unwrap();
        assert!(!text.contains("cell_leakage_power : 0.01500000000;"));
        assert_close(&library, &read_back(&text, "no_leakage.lib").unwrap());
    }

    #[test]
    fn a_changed_value_is_seen() {
        let mut library = sample_library();
        library.cells[1].pins[2].timings[3].sigma_fall_transition.early.values[1][2] *= 1.000001;
        let read = read_back(&sample_text(), "sample.lib").unwrap();
        assert!(difference(&library, &read).is_some_and(|text| text.contains("read back as")));
    }

    #[test]
    fn garbled_liberty_fails() {
        let text = sample_text();
        let delay_row = "\"0.02402000000, 0.03608000000, 0.08432000000, 0.2772800000\"";
        let power_row = "\"0.05190000000, 0.05640000000, 0.07440000000, 0.1464000000\"";
        let cases = [
            (text[..text.len() / 2].to_string(), "garbled"),
            (String::new(), "garbled"),
            (text.replacen("area : 10.00000000;", "area : 10.0000000O;", 1), "did not read area"),
            (text.trim_end().strip_suffix('}').unwrap().to_string(), "garbled"),
            (text.replacen("pg_type : nwell;", "pg_type : nwel;", 1), "did not read pg_type"),
            (text.replacen("when : \"!B\";", "when : \"!B&\";", 1), "9 timing groups, of which liberty-db kept 8"),
            (text.replacen("when : \"!A&B\";", "when : \"!A&B&\";", 1), "did not read when"),
            (
                text.replacen("when : \"!B\";\n                sdf_cond : \"!B\";\n", "", 1),
                "share their related_pin, timing_sense and when",
            ),
            (text.replacen("sigma_type : \"late\";", "sigma_type : \"early\";", 1), "no early and late"),
            (text.replacen("sdf_cond : \"!B\";", "sdf_cond : \"B\";", 1), "sdf_cond"),
            (text.replacen("direction : input;", "direction : input;\n            upkeep_note : 1;", 1), "upkeep_note"),
            (text.replacen("nom_voltage : 1.800000000;", "nom_voltage : 1.600000000;", 1), "nom_voltage"),
            (
                text.replacen("cell_leakage_power : 0.01500000000;", "cell_leakage_power : 0.01600000000;", 1),
                "not the mean",
            ),
            (
                text.replacen("max_capacitance : 0.06400000000;", "max_capacitance : 0.06300000000;", 1),
                "max_capacitance",
            ),
            (text.replacen("max_transition : 0.3200000000;", "max_transition : 1.500000000;", 1), "max_transition"),
            (text.replacen(delay_row, "\"0.02402000000, 0.03608000000, 0.08432000000\"", 1), "index mismatch"),
            (text.replacen(power_row, "\"0.05190000000, 0.05640000000, 0.07440000000\"", 1), "11 values"),
            (text.replacen("cell_rise (\"delay_template_3x4\")", "cell_rise (\"delay_template_9x9\")", 1), "9x9"),
            (
                text.replacen("variable_1 : input_net_transition;", "variable_1 : input_transition_time;", 1),
                "variables",
            ),
            (text.replacen(&format!("/* {LIMITS_COMMENT} */\n"), "", 1), "pin limits line"),
            ("cell (\"x\") { }".to_string(), "garbled"),
        ];
        for (garbled, expected) in cases {
            assert_ne!(garbled, text, "the case for `{expected}` did not change the sample");
            let Err(error) = read_back(&garbled, "garbled.lib") else {
                panic!("the case for `{expected}` was read without error");
            };
            let error = format!("{error:#}");
            assert!(error.contains(expected), "expected `{expected}` in: {error}");
        }
    }
}
