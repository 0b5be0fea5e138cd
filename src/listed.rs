use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::pending::{self, Row};

/// Exit status of a command that ran and found a figure past its bound. clap ends a usage
/// error with 2 and a command that can't run ends with 1, so CI's listed steps accept only 3.
pub const MISSED_BOUND: u8 = 3;

const MISS_PREFIX: &str = "miss:";
const LISTED_FOLDER: &str = "listed";
/// Points are written with ten significant digits.
const POINT_TOLERANCE: f64 = 1e-8;

// MISSES OF A RUN

/// One figure past its bound, as a listed step's command writes it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Miss {
    pub cell: String,
    /// The arc with its sense, as "A->Y negative", or the pin of a pin's own figure
    pub arc: String,
    /// The side state's `when`, empty where there is none
    pub state: String,
    pub figure: String,
    /// In ns, where the figure belongs to a table point
    pub slew: Option<f64>,
    /// In pF
    pub load: Option<f64>,
    /// Signed, in %, of the figure against its reference
    pub relative: f64,
    /// Signed, in `unit`
    pub difference: f64,
    pub unit: String,
}

impl Miss {
    fn place(&self) -> String {
        let mut text = self.cell.clone();
        let state = if self.state.is_empty() { String::new() } else { format!("({})", self.state) };
        for part in [&self.arc, &state, &self.figure] {
            if !part.is_empty() {
                text.push(' ');
                text.push_str(part);
            }
        }
        if let (Some(slew), Some(load)) = (self.slew, self.load) {
            let _ = write!(text, " at slew {slew} ns, load {load} pF");
        }
        text
    }
}

/// What a listed step's command writes beside its report, empty where nothing missed
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Misses {
    pub command: String,
    /// Cells that the command ran
    pub cells: Vec<String>,
    /// Cells written as they stood in another library, whose misses the run can't see
    #[serde(default)]
    pub copied: Vec<String>,
    #[serde(default)]
    pub miss: Vec<Miss>,
}

impl Misses {
    pub fn write(&self, path: &Path) -> Result<()> {
        let text = toml::to_string(self).context("the misses can't be written as TOML")?;
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).with_context(|| format!("{} can't be made", folder.display()))?;
        }
        fs::write(path, text).with_context(|| format!("{} can't be written", path.display()))
    }

    pub fn read(path: &Path) -> Result<Misses> {
        let text = fs::read_to_string(path).with_context(|| format!("misses file {} can't be read", path.display()))?;
        toml::from_str(&text).with_context(|| format!("misses file {} is garbled", path.display()))
    }

    /// 0 where nothing missed, else `MISSED_BOUND`
    pub fn exit_status(&self) -> u8 {
        if self.miss.is_empty() {
            0
        } else {
            MISSED_BOUND
        }
    }
}

/// Beside the report or library at `path`
pub fn misses_path(path: &Path) -> PathBuf {
    path.with_extension("misses.toml")
}

// EXPECTED MISSES OF A ROW

/// A figure as the row writes it, as "+23.5 %" or "-0.716 ps", whose last digit sets the
/// rounding
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figure {
    pub value: f64,
    pub rounding: f64,
}

fn parse_figure<'a>(text: &'a str, place: &str) -> Result<(Figure, &'a str)> {
    let garbled = || format!("{place}: `{text}` is not a signed figure and a unit, as \"+23.5 %\"");
    let (number, unit) = text.split_once(' ').with_context(garbled)?;
    let digits = number.strip_prefix(['+', '-']).with_context(garbled)?;
    if unit.is_empty() || unit.contains(' ') || digits.is_empty() || digits.starts_with('.') || digits.ends_with('.') {
        bail!(garbled());
    }
    if !digits.chars().all(|c| c.is_ascii_digit() || c == '.') || digits.matches('.').count() > 1 {
        bail!(garbled());
    }
    let decimals = digits.split_once('.').map_or(0, |(_, fraction)| fraction.len());
    let value: f64 = number.parse().with_context(garbled)?;
    let decimals = i32::try_from(decimals).with_context(garbled)?;
    Ok((Figure { value, rounding: 0.5 * 10f64.powi(-decimals) }, unit))
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ExpectedMiss {
    pub cell: String,
    #[serde(default)]
    pub arc: String,
    #[serde(default)]
    pub state: String,
    pub figure: String,
    pub slew: Option<f64>,
    pub load: Option<f64>,
    /// As the row gives it, "+23.5 %"
    pub relative: String,
    /// As the row gives it, "+0.716 ps", where the row gives one
    pub difference: Option<String>,
}

impl ExpectedMiss {
    fn matches(&self, miss: &Miss) -> bool {
        let close = |expected: Option<f64>, found: Option<f64>| match (expected, found) {
            (None, None) => true,
            (Some(a), Some(b)) => (a - b).abs() <= POINT_TOLERANCE * a.abs().max(b.abs()),
            _ => false,
        };
        self.cell == miss.cell
            && self.arc == miss.arc
            && self.state == miss.state
            && self.figure == miss.figure
            && close(self.slew, miss.slew)
            && close(self.load, miss.load)
    }

    fn place(&self) -> String {
        let as_found = Miss {
            cell: self.cell.clone(),
            arc: self.arc.clone(),
            state: self.state.clone(),
            figure: self.figure.clone(),
            slew: self.slew,
            load: self.load,
            relative: 0.0,
            difference: 0.0,
            unit: String::new(),
        };
        as_found.place()
    }
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Expected {
    pub miss: Vec<ExpectedMiss>,
}

impl Expected {
    pub fn read(path: &Path) -> Result<Expected> {
        let text =
            fs::read_to_string(path).with_context(|| format!("expected misses {} can't be read", path.display()))?;
        let expected: Expected =
            toml::from_str(&text).with_context(|| format!("expected misses {} are garbled", path.display()))?;
        if expected.miss.is_empty() {
            bail!("{} lists no miss", path.display());
        }
        for (index, miss) in expected.miss.iter().enumerate() {
            if expected.miss[..index].iter().any(|earlier| earlier.place() == miss.place()) {
                bail!("{} lists {} twice", path.display(), miss.place());
            }
        }
        Ok(expected)
    }
}

/// The committed file of a `miss:` row's expected misses, in `listed/` beside the pending
/// list, named for the key: `miss:step5:sigma-grid-rounds` reads `listed/step5-sigma-grid-rounds.toml`.
pub fn expected_path(pending: &Path, key: &str) -> Result<PathBuf> {
    let name = key
        .strip_prefix(MISS_PREFIX)
        .with_context(|| format!("`{key}` is not a `{MISS_PREFIX}` row, so it can't be a listed step"))?;
    let folder = pending.parent().unwrap_or(Path::new(""));
    Ok(folder.join(LISTED_FOLDER).join(format!("{}.toml", name.replace(':', "-"))))
}

// COMPARISON

/// Four significant digits with a sign, as "+0.7161" or "-7.465e-5"
fn significant(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value:+}");
    }
    let magnitude = value.abs().log10().floor();
    if !(-3.0..6.0).contains(&magnitude) {
        return format!("{value:+.3e}");
    }
    let decimals = (3.0 - magnitude).max(0.0) as usize;
    format!("{value:+.decimals$}")
}

/// Whether the reason gives the figure as a whole, so that "+3.5 %" is not found in "+23.5 %"
fn gives(reason: &str, figure: &str) -> bool {
    reason.match_indices(figure).any(|(start, _)| {
        reason[..start].chars().next_back().is_none_or(|before| !(before.is_ascii_digit() || before == '.'))
    })
}

#[derive(Debug, Default)]
pub struct Comparison {
    pub lines: Vec<String>,
    /// Where the run and its row disagree
    pub faults: Vec<String>,
}

fn check_size(expected: &str, found: f64, unit: &str, what: &str, place: &str) -> Result<Option<String>> {
    let (figure, expected_unit) = parse_figure(expected, place)?;
    if expected_unit != unit {
        return Ok(Some(format!("{place}: the row gives its {what} in {expected_unit}, the run in {unit}")));
    }

    // A hair of slack keeps a figure that lies exactly on the rounding inside it.
    if (found - figure.value).abs() > figure.rounding * (1.0 + 1e-9) {
        return Ok(Some(format!(
            "{place}: {what} {} {unit} against {expected} on the row, more than the row's rounding of {} {unit} apart",
            significant(found),
            figure.rounding
        )));
    }
    Ok(None)
}

/// The misses of one run against its row and the row's expected misses. An expected miss of a
/// copied cell can't be seen and is named as not compared.
pub fn compare(row: &Row, expected_file: &Path, expected: &Expected, found: &Misses) -> Result<Comparison> {
    let mut comparison = Comparison::default();
    let file = expected_file.display().to_string();
    if !row.reason.contains(&file) {
        comparison.faults.push(format!("{} does not name {file}, which holds its misses", row.key));
    }
    if found.miss.is_empty() {
        comparison.faults.push("the command missed a bound but wrote no miss".to_string());
    }

    for listed in &expected.miss {
        let place = listed.place();
        for figure in std::iter::once(&listed.relative).chain(&listed.difference) {
            parse_figure(figure, &place).with_context(|| format!("expected misses {file}"))?;
            if !gives(&row.reason, figure) {
                comparison.faults.push(format!("{place}: {file} gives {figure}, which {} does not", row.key));
            }
        }
        if found.copied.contains(&listed.cell) {
            comparison.lines.push(format!("{place}: not compared, the cell was copied and not run"));
            continue;
        }
        if !found.cells.contains(&listed.cell) {
            comparison.faults.push(format!("{place}: the run does not cover {}", listed.cell));
            continue;
        }
        let Some(miss) = found.miss.iter().find(|miss| listed.matches(miss)) else {
            comparison.faults.push(format!("{place}: listed, and no longer missed; narrow the row"));
            continue;
        };
        let mut agreed = true;
        let sizes = [
            ("relative", Some(&listed.relative), miss.relative, "%"),
            ("difference", listed.difference.as_ref(), miss.difference, miss.unit.as_str()),
        ];
        for (what, expected_text, value, unit) in sizes {
            let Some(expected_text) = expected_text else {
                continue;
            };
            if let Some(fault) = check_size(expected_text, value, unit, what, &place)? {
                comparison.faults.push(fault);
                agreed = false;
            }
        }
        if agreed {
            comparison.lines.push(format!(
                "{place}: {} % and {} {} agree with the row",
                significant(miss.relative),
                significant(miss.difference),
                miss.unit
            ));
        }
    }

    for miss in &found.miss {
        if !expected.miss.iter().any(|listed| listed.matches(miss)) {
            comparison.faults.push(format!(
                "{}: {} % or {} {} missed, and the row does not name it",
                miss.place(),
                significant(miss.relative),
                significant(miss.difference),
                miss.unit
            ));
        }
    }
    Ok(comparison)
}

/// Reads the row, its expected misses and the run's misses, and compares them
pub fn compare_files(pending_path: &Path, key: &str, misses_path: &Path) -> Result<Comparison> {
    let rows = pending::load(pending_path)?;
    let row = rows
        .iter()
        .find(|row| row.key == key)
        .with_context(|| format!("{key} is not on {}", pending_path.display()))?;
    let expected_file = expected_path(pending_path, key)?;
    let expected = Expected::read(&expected_file)?;
    let found = Misses::read(misses_path)?;
    compare(row, &expected_file, &expected, &found)
}

#[cfg(test)]
mod tests {
    use super::*;

    const FILE: &str = "signoff/listed/step5-sigma-grid-rounds.toml";

    fn row(reason: &str) -> Row {
        Row { key: "miss:step5:sigma-grid-rounds".into(), reason: reason.into(), line: 1 }
    }

    fn found(relative: f64, difference: f64) -> Miss {
        Miss {
            cell: "sky130_fd_sc_hd__clkinv_8".into(),
            arc: "A->Y negative".into(),
            state: String::new(),
            figure: "ocv_sigma_fall_transition late".into(),
            slew: Some(1.393842875),
            load: Some(0.558693625),
            relative,
            difference,
            unit: "ps".into(),
        }
    }

    fn listed() -> ExpectedMiss {
        ExpectedMiss {
            cell: "sky130_fd_sc_hd__clkinv_8".into(),
            arc: "A->Y negative".into(),
            state: String::new(),
            figure: "ocv_sigma_fall_transition late".into(),
            slew: Some(1.393842875),
            load: Some(0.558693625),
            relative: "+23.5 %".into(),
            difference: Some("+0.716 ps".into()),
        }
    }

    fn run(miss: Vec<Miss>) -> Misses {
        Misses {
            command: "upkeep-sigma cells".into(),
            cells: vec!["sky130_fd_sc_hd__clkinv_8".into(), "sky130_fd_sc_hd__nand2_1".into()],
            copied: vec!["sky130_fd_sc_hd__xnor2_1".into()],
            miss,
        }
    }

    fn faults(found: Vec<Miss>, expected: Vec<ExpectedMiss>) -> Vec<String> {
        let reason = format!("clkinv_8 late fall transition +23.5 % or +0.716 ps, misses in {FILE}");
        compare(&row(&reason), Path::new(FILE), &Expected { miss: expected }, &run(found)).unwrap().faults
    }

    #[test]
    fn agreeing_run_has_no_fault() {
        assert!(faults(vec![found(23.53, 0.7161)], vec![listed()]).is_empty());
    }

    #[test]
    fn size_just_inside_and_just_past_the_rounding_of_the_row() {
        assert!(faults(vec![found(23.549, 0.7164)], vec![listed()]).is_empty());
        assert!(faults(vec![found(23.451, 0.7156)], vec![listed()]).is_empty());
        assert_eq!(faults(vec![found(23.551, 0.716)], vec![listed()]).len(), 1);
        assert_eq!(faults(vec![found(23.449, 0.716)], vec![listed()]).len(), 1);
        assert_eq!(faults(vec![found(23.5, 0.7166)], vec![listed()]).len(), 1);
        assert_eq!(faults(vec![found(-23.5, -0.716)], vec![listed()]).len(), 2);
    }

    #[test]
    fn miss_not_on_the_row_fails() {
        let other = Miss { arc: "B->Y negative".into(), ..found(23.5, 0.716) };
        let faults = faults(vec![found(23.5, 0.716), other], vec![listed()]);
        assert_eq!(faults.len(), 1);
        assert!(faults[0].contains("B->Y negative") && faults[0].contains("does not name it"), "{faults:?}");
    }

    #[test]
    fn miss_at_another_point_or_state_is_another_miss() {
        let moved = Miss { load: Some(0.5586937), ..found(23.5, 0.716) };
        assert_eq!(faults(vec![moved], vec![listed()]).len(), 2);
        let state = Miss { state: "B".into(), ..found(23.5, 0.716) };
        assert_eq!(faults(vec![state], vec![listed()]).len(), 2);
    }

    #[test]
    fn listed_miss_that_is_gone_fails() {
        let other = ExpectedMiss { cell: "sky130_fd_sc_hd__nand2_1".into(), ..listed() };
        let faults = faults(vec![found(23.5, 0.716)], vec![listed(), other]);
        assert_eq!(faults.len(), 1);
        assert!(faults[0].contains("no longer missed"), "{faults:?}");
    }

    #[test]
    fn copied_cell_is_not_compared_and_an_uncovered_cell_fails() {
        let copied = ExpectedMiss { cell: "sky130_fd_sc_hd__xnor2_1".into(), ..listed() };
        assert!(faults(vec![found(23.5, 0.716)], vec![listed(), copied]).is_empty());
        let uncovered = ExpectedMiss { cell: "sky130_fd_sc_hd__buf_1".into(), ..listed() };
        let faults = faults(vec![found(23.5, 0.716)], vec![listed(), uncovered]);
        assert!(faults.len() == 1 && faults[0].contains("does not cover"), "{faults:?}");
    }

    #[test]
    fn exit_without_a_miss_written_fails() {
        let faults = faults(Vec::new(), vec![listed()]);
        assert!(faults.iter().any(|fault| fault.contains("wrote no miss")), "{faults:?}");
    }

    #[test]
    fn row_must_name_its_file_and_give_each_figure() {
        let expected = Expected { miss: vec![listed()] };
        let found = run(vec![found(23.5, 0.716)]);
        let bare = compare(&row("+23.5 % or +0.716 ps"), Path::new(FILE), &expected, &found).unwrap();
        assert_eq!(bare.faults.len(), 1, "{:?}", bare.faults);
        let reason = format!("+23.6 % or +0.716 ps, misses in {FILE}");
        let other = compare(&row(&reason), Path::new(FILE), &expected, &found).unwrap();
        assert_eq!(other.faults.len(), 1, "{:?}", other.faults);
    }

    #[test]
    fn garbled_figure_fails() {
        for text in ["23.5 %", "+23.5", "+23.5 % x", "+ %", "+2e1 %", "+23. %", "+.5 %", "+1.2.3 %"] {
            assert!(parse_figure(text, "here").is_err(), "{text}");
        }
        let (figure, unit) = parse_figure("-0.716 ps", "here").unwrap();
        assert_eq!((figure.value, unit), (-0.716, "ps"));
        assert!((figure.rounding - 0.0005).abs() < 1e-15);
        assert_eq!(parse_figure("+9 %", "here").unwrap().0.rounding, 0.5);
        let garbled = ExpectedMiss { relative: "23.5 %".into(), ..listed() };
        let reason = format!("23.5 % {FILE}");
        let expected = Expected { miss: vec![garbled] };
        assert!(compare(&row(&reason), Path::new(FILE), &expected, &run(vec![found(23.5, 0.716)])).is_err());
    }

    #[test]
    fn sizes_print_with_four_significant_digits() {
        assert_eq!(significant(23.5349), "+23.53");
        assert_eq!(significant(0.71614), "+0.7161");
        assert_eq!(significant(-7.4652e-5), "-7.465e-5");
        assert_eq!(significant(1234.4), "+1234");
        assert_eq!(significant(0.0), "+0");
    }

    #[test]
    fn figure_is_found_only_whole() {
        assert!(gives("rise +23.5 % or", "+23.5 %"));
        assert!(gives("+3.5 %", "+3.5 %"));
        assert!(!gives("rise 2+3.5 % or", "+3.5 %"));
        assert!(!gives("rise +23.55 % or", "+23.5 %"));
    }

    #[test]
    fn expected_file_is_named_for_a_miss_key() {
        let path = expected_path(Path::new("signoff/pending"), "miss:step5:sigma-grid-rounds").unwrap();
        assert_eq!(path, Path::new(FILE));
        assert!(expected_path(Path::new("signoff/pending"), "unbuilt:step5:x").is_err());
    }

    #[test]
    fn missing_garbled_or_empty_files_fail() {
        let folder = std::env::temp_dir().join(format!("upkeep_listed_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        assert!(Misses::read(&folder.join("none.toml")).is_err());
        assert!(Expected::read(&folder.join("none.toml")).is_err());
        fs::write(folder.join("garbled.toml"), "command = [\n").unwrap();
        assert!(Misses::read(&folder.join("garbled.toml")).is_err());
        assert!(Expected::read(&folder.join("garbled.toml")).is_err());
        fs::write(folder.join("empty.toml"), "miss = []\n").unwrap();
        assert!(Expected::read(&folder.join("empty.toml")).is_err());
        fs::write(folder.join("unknown.toml"), "command = \"x\"\ncells = []\ncolour = 1\n").unwrap();
        assert!(Misses::read(&folder.join("unknown.toml")).is_err());

        let twice = "[[miss]]\ncell = \"a\"\nfigure = \"f\"\nrelative = \"+1 %\"\n".repeat(2);
        fs::write(folder.join("twice.toml"), twice).unwrap();
        assert!(format!("{:#}", Expected::read(&folder.join("twice.toml")).unwrap_err()).contains("twice"));

        let written = run(vec![found(23.5, 0.716), Miss { slew: None, load: None, ..found(1.0, 2.0) }]);
        written.write(&folder.join("round.toml")).unwrap();
        assert_eq!(Misses::read(&folder.join("round.toml")).unwrap(), written);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn exit_status_is_three_with_a_miss() {
        assert_eq!(run(Vec::new()).exit_status(), 0);
        assert_eq!(run(vec![found(23.5, 0.716)]).exit_status(), 3);
    }
}
