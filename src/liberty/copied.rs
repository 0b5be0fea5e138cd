use anyhow::{bail, Context, Result};

use super::readback::read_back;
use super::{Cell, Conditions, Header};

const CELL_INDENT: &str = "    ";

/// Byte range of a cell group as the writer lays it out, from its opening line to its closing
/// brace at the same depth
fn cell_range(text: &str, name: &str) -> Result<std::ops::Range<usize>> {
    let opening = format!("{CELL_INDENT}cell (\"{name}\") {{\n");
    let mut found = text.match_indices(&opening).map(|(start, _)| start);
    let start = found.next().with_context(|| format!("no cell group {name}"))?;
    if found.next().is_some() {
        bail!("two cell groups {name}");
    }
    let closing = format!("\n{CELL_INDENT}}}\n");
    let end = text[start..]
        .find(&closing)
        .map(|offset| start + offset + closing.len())
        .with_context(|| format!("the cell group {name} does not close"))?;
    Ok(start..end)
}

/// The text of a cell group, its last line included
pub fn cell_text<'a>(text: &'a str, name: &str) -> Result<&'a str> {
    Ok(&text[cell_range(text, name)?])
}

/// The written library with the group of each named cell replaced by its text in `source`
pub fn with_cells_from(written: &str, source: &str, names: &[String]) -> Result<String> {
    let mut text = written.to_string();
    for name in names {
        let block = cell_text(source, name)?;
        let range = cell_range(&text, name).context("the written library")?;
        text.replace_range(range, block);
    }
    Ok(text)
}

/// The first attribute of the header in which two libraries differ, with both values
fn header_difference(source: &Header, written: &Header) -> Option<String> {
    macro_rules! first_differing {
        ($($field:ident),*) => {
            // Naming every field here stops the build when the header gains one that this list misses.
            let Header { $($field: _),* } = source;
            $(
                if source.$field != written.$field {
                    return Some(format!(
                        "{} {:?} against {:?}",
                        stringify!($field),
                        source.$field,
                        written.$field
                    ));
                }
            )*
        };
    }
    first_differing!(
        time_unit,
        voltage_unit,
        current_unit,
        leakage_power_unit,
        pulling_resistance_unit,
        capacitive_load_unit,
        input_threshold_pct_rise,
        input_threshold_pct_fall,
        output_threshold_pct_rise,
        output_threshold_pct_fall,
        slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall,
        slew_derate_from_library,
        default_max_transition
    );
    None
}

fn conditions_text(conditions: &Conditions) -> String {
    format!(
        "{} ({} V, {} C, process {})",
        conditions.name, conditions.voltage, conditions.temperature, conditions.process
    )
}

/// Cells of a library file for another library of the same header and conditions, read back
/// so that the templates they need are written
pub fn read_cells(
    source: &str,
    file: &str,
    header: &Header,
    conditions: &Conditions,
    names: &[String],
) -> Result<Vec<Cell>> {
    let read = read_back(source, file).with_context(|| format!("{file} can't be read as a library to copy from"))?;
    if read.header != *header {
        let difference = header_difference(&read.header, header).unwrap_or_else(|| "a field".to_string());
        bail!("{file} has another header than the library being written: {difference}");
    }
    if read.conditions != *conditions {
        bail!(
            "{file} is at {}, and the library being written at {}",
            conditions_text(&read.conditions),
            conditions_text(conditions)
        );
    }
    names
        .iter()
        .map(|name| {
            read.cells
                .iter()
                .find(|cell| cell.name == *name)
                .cloned()
                .with_context(|| format!("{file} has no cell {name}"))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const WRITTEN: &str = "library (\"x\") {\n    cell (\"a\") {\n        area : 1;\n    }\n    cell (\"b\") {\n        area : 2;\n        pin (\"A\") {\n        }\n    }\n}\n";
    const SOURCE: &str = "library (\"x\") {\n    cell (\"b\") {\n        area : 3;\n    }\n    cell (\"a\") {\n        area : 4;\n    }\n}\n";

    #[test]
    fn cell_text_runs_to_the_closing_brace_of_its_depth() {
        assert_eq!(
            cell_text(WRITTEN, "b").unwrap(),
            "    cell (\"b\") {\n        area : 2;\n        pin (\"A\") {\n        }\n    }\n"
        );
    }

    #[test]
    fn named_cells_are_replaced_and_the_others_kept() {
        let text = with_cells_from(WRITTEN, SOURCE, &["b".to_string()]).unwrap();
        assert_eq!(text, "library (\"x\") {\n    cell (\"a\") {\n        area : 1;\n    }\n    cell (\"b\") {\n        area : 3;\n    }\n}\n");
    }

    #[test]
    fn missing_unclosed_or_repeated_cell_fails() {
        let error = with_cells_from(WRITTEN, SOURCE, &["c".to_string()]).unwrap_err();
        assert!(format!("{error:#}").contains("no cell group c"));
        let unclosed = "    cell (\"a\") {\n        area : 1;\n";
        assert!(format!("{:#}", cell_text(unclosed, "a").unwrap_err()).contains("does not close"));
        let twice = format!("{WRITTEN}{WRITTEN}");
        assert!(format!("{:#}", cell_text(&twice, "a").unwrap_err()).contains("two cell groups a"));
    }
}
