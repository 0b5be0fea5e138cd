use std::collections::HashSet;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use liberty_db::DefaultCtx;
use serde::{Deserialize, Serialize};

use crate::liberty::Header;

pub const TYPICAL_CORNER: &str = "tt_025C_1v80";

const HEADER_KEYS: [&str; 16] = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
];

pub fn shipped_path(liberty_folder: &Path, library: &str, corner: &str) -> PathBuf {
    liberty_folder.join(format!("{library}__{corner}.lib"))
}

#[derive(Debug, Clone, PartialEq)]
pub struct ShippedFile {
    pub path: PathBuf,
    pub corner: String,
    pub substitute: bool,
}

pub fn pick_shipped(liberty_folder: &Path, library: &str, corner: &str) -> Result<ShippedFile> {
    if !liberty_folder.is_dir() {
        bail!("the kit's Liberty folder {} does not exist", liberty_folder.display());
    }

    let own = shipped_path(liberty_folder, library, corner);
    if own.is_file() {
        return Ok(ShippedFile { path: own, corner: corner.to_string(), substitute: false });
    }

    let typical = shipped_path(liberty_folder, library, TYPICAL_CORNER);
    if typical.is_file() {
        return Ok(ShippedFile { path: typical, corner: TYPICAL_CORNER.to_string(), substitute: true });
    }
    bail!(
        "the kit ships no Liberty of {library} at {corner} ({}) nor at {TYPICAL_CORNER} ({})",
        own.display(),
        typical.display()
    )
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArcGrids {
    pub related_pin: String,
    pub delay: Grid,
    pub power: Grid,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputGrids {
    pub name: String,
    pub arcs: Vec<ArcGrids>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellGrids {
    pub cell: String,
    pub outputs: Vec<OutputGrids>,
}

impl OutputGrids {
    pub fn arc(&self, related_pin: &str) -> Result<&ArcGrids> {
        self.arcs
            .iter()
            .find(|arc| arc.related_pin == related_pin)
            .with_context(|| format!("output {} has no arc from {related_pin}", self.name))
    }
}

impl CellGrids {
    pub fn output(&self, name: &str) -> Result<&OutputGrids> {
        self.outputs
            .iter()
            .find(|output| output.name == name)
            .with_context(|| format!("cell {} has no output pin {name}", self.cell))
    }
}

pub struct ShippedLiberty {
    pub path: PathBuf,
    library: liberty_db::Library<DefaultCtx>,
    library_keys: HashSet<String>,
}

impl ShippedLiberty {
    pub fn open(path: &Path) -> Result<ShippedLiberty> {
        let text =
            fs::read_to_string(path).with_context(|| format!("Liberty file {} can't be read", path.display()))?;
        ShippedLiberty::parse(&text, path)
    }

    /// The path only names the text in messages.
    pub fn parse(text: &str, path: &Path) -> Result<ShippedLiberty> {
        let library = liberty_db::Library::<DefaultCtx>::parse_lib(text, None)
            .map_err(|error| anyhow::anyhow!("Liberty file {} is garbled: {error}", path.display()))?;
        Ok(ShippedLiberty { path: path.to_path_buf(), library, library_keys: library_keys(text) })
    }

    pub fn library(&self) -> &liberty_db::Library<DefaultCtx> {
        &self.library
    }

    pub fn header(&self) -> Result<Header> {
        let file = self.path.display();
        for key in HEADER_KEYS {
            if !self.library_keys.contains(key) {
                bail!("Liberty file {file} has no {key} in its library group");
            }
            if let Some(value) = self.library.attributes.get(key) {
                bail!("Liberty file {file} has a {key} that can't be read: {value:?}");
            }
        }

        let library = &self.library;
        let missing = |key: &str| format!("Liberty file {file} has no {key}");
        let capacitive_load_unit =
            match library.capacitive_load_unit.with_context(|| missing("capacitive_load_unit"))? {
                liberty_db::units::CapacitiveLoadUnit::PF(scale) => (scale, "pf".to_string()),
                liberty_db::units::CapacitiveLoadUnit::FF(scale) => (scale, "ff".to_string()),
            };
        Ok(Header {
            time_unit: library.time_unit.to_string(),
            voltage_unit: library.voltage_unit.to_string(),
            current_unit: library.current_unit.with_context(|| missing("current_unit"))?.to_string(),
            leakage_power_unit: library.leakage_power_unit.with_context(|| missing("leakage_power_unit"))?.to_string(),
            pulling_resistance_unit: library
                .pulling_resistance_unit
                .with_context(|| missing("pulling_resistance_unit"))?
                .to_string(),
            capacitive_load_unit,
            input_threshold_pct_rise: library.input_threshold_pct_rise,
            input_threshold_pct_fall: library.input_threshold_pct_fall,
            output_threshold_pct_rise: library.output_threshold_pct_rise,
            output_threshold_pct_fall: library.output_threshold_pct_fall,
            slew_lower_threshold_pct_rise: library.slew_lower_threshold_pct_rise,
            slew_lower_threshold_pct_fall: library.slew_lower_threshold_pct_fall,
            slew_upper_threshold_pct_rise: library.slew_upper_threshold_pct_rise,
            slew_upper_threshold_pct_fall: library.slew_upper_threshold_pct_fall,
            slew_derate_from_library: library.slew_derate_from_library,
            default_max_transition: library
                .default_max_transition
                .with_context(|| missing("default_max_transition"))?,
        })
    }

    /// Table values are never read.
    pub fn grids(&self, cell_name: &str) -> Result<CellGrids> {
        let file = self.path.display();
        let cell =
            self.library.cell.get(cell_name).with_context(|| format!("Liberty file {file} has no cell {cell_name}"))?;

        let mut outputs = Vec::new();
        for pin in cell.pin.iter() {
            let place = format!("pin {} of cell {cell_name} in {file}", pin.name);
            match pin.direction {
                Some(liberty_db::pin::Direction::Input) => {}
                Some(liberty_db::pin::Direction::Output) => outputs.push(output_grids(pin, &place)?),
                _ => bail!("{place} is neither input nor output"),
            }
        }
        if outputs.is_empty() {
            bail!("cell {cell_name} in {file} has no output pin");
        }
        Ok(CellGrids { cell: cell_name.to_string(), outputs })
    }
}

type Indices<'a> = Option<(&'a [f64], &'a [f64])>;

fn timing_indices(table: &Option<liberty_db::timing::items::TimingTableLookUp<DefaultCtx>>) -> Indices<'_> {
    table.as_ref().map(|table| (table.index_1.as_slice(), table.index_2.as_slice()))
}

fn power_indices(table: &Option<liberty_db::table::TableLookUp<DefaultCtx>>) -> Indices<'_> {
    table.as_ref().map(|table| (table.index_1.as_slice(), table.index_2.as_slice()))
}

fn output_grids(pin: &liberty_db::pin::Pin<DefaultCtx>, place: &str) -> Result<OutputGrids> {
    let mut delays: Vec<(String, Grid)> = Vec::new();
    for timing in pin.timing.iter() {
        let tables = [
            ("cell_rise", timing_indices(&timing.cell_rise)),
            ("cell_fall", timing_indices(&timing.cell_fall)),
            ("rise_transition", timing_indices(&timing.rise_transition)),
            ("fall_transition", timing_indices(&timing.fall_transition)),
        ];
        for related_pin in timing.related_pin.inner.iter() {
            let place = format!("{place} from {related_pin}");
            for (kind, table) in tables {
                merge_grid(&mut delays, related_pin, table, kind).with_context(|| place.clone())?;
            }
        }
    }

    let mut powers: Vec<(String, Grid)> = Vec::new();
    for power in pin.internal_power.iter() {
        let tables =
            [("rise_power", power_indices(&power.rise_power)), ("fall_power", power_indices(&power.fall_power))];
        for related_pin in power.related_pin.inner.iter() {
            let place = format!("{place} from {related_pin}");
            for (kind, table) in tables {
                merge_grid(&mut powers, related_pin, table, kind).with_context(|| place.clone())?;
            }
        }
    }

    if delays.is_empty() {
        bail!("{place} has no timing group");
    }
    let mut arcs = Vec::new();
    for (related_pin, delay) in delays {
        let power = powers
            .iter()
            .find(|(name, _)| *name == related_pin)
            .map(|(_, grid)| grid.clone())
            .with_context(|| format!("{place} has no internal_power from {related_pin}"))?;
        arcs.push(ArcGrids { related_pin, delay, power });
    }
    Ok(OutputGrids { name: pin.name.clone(), arcs })
}

pub fn read_header(path: &Path) -> Result<Header> {
    ShippedLiberty::open(path)?.header()
}

pub fn read_grids(path: &Path, cell: &str) -> Result<CellGrids> {
    ShippedLiberty::open(path)?.grids(cell)
}

/// Every other table of the arc must have the same grid.
fn merge_grid(grids: &mut Vec<(String, Grid)>, related_pin: &str, table: Indices<'_>, kind: &str) -> Result<()> {
    let (index_1, index_2) = table.with_context(|| format!("a group has no {kind}"))?;
    if index_1.is_empty() || index_2.is_empty() {
        bail!("{kind} does not give both index_1 and index_2");
    }
    let grid = Grid { index_1: index_1.to_vec(), index_2: index_2.to_vec() };
    match grids.iter().find(|(name, _)| name == related_pin) {
        Some((_, known)) if *known != grid => bail!("{kind} has another grid than the arc's other tables"),
        Some(_) => Ok(()),
        None => {
            grids.push((related_pin.to_string(), grid));
            Ok(())
        }
    }
}

/// liberty-db fills an absent threshold with Liberty's default, so we look for each header
/// attribute in the text before the first cell to refuse a file that lacks one.
fn library_keys(text: &str) -> HashSet<String> {
    let mut keys = HashSet::new();
    for line in text.lines() {
        let line = line.trim_start();
        if line.starts_with("cell") && line[4..].trim_start().starts_with('(') {
            break;
        }
        let name: String = line.chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
        let rest = line[name.len()..].trim_start();
        if !name.is_empty() && (rest.starts_with(':') || rest.starts_with('(')) {
            keys.insert(name);
        }
    }
    keys
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = "sky130_fd_sc_hd";

    fn liberty_folder() -> PathBuf {
        crate::process::pdk_root().unwrap().join("sky130A/libs.ref/sky130_fd_sc_hd/lib")
    }

    fn typical() -> PathBuf {
        shipped_path(&liberty_folder(), LIBRARY, TYPICAL_CORNER)
    }

    struct Scratch(PathBuf);

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = fs::remove_file(&self.0);
        }
    }

    fn scratch_file(name: &str, text: &str) -> Scratch {
        let path = std::env::temp_dir().join(format!("upkeep-{}-{name}", std::process::id()));
        fs::write(&path, text).unwrap();
        Scratch(path)
    }

    #[test]
    fn header_of_the_typical_file() {
        let header = read_header(&typical()).unwrap();
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.voltage_unit, "1V");
        assert_eq!(header.current_unit, "1mA");
        assert_eq!(header.leakage_power_unit, "1nW");
        assert_eq!(header.pulling_resistance_unit, "1kohm");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.input_threshold_pct_fall, 50.0);
        assert_eq!(header.output_threshold_pct_rise, 50.0);
        assert_eq!(header.output_threshold_pct_fall, 50.0);
        assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.default_max_transition, 1.5);
    }

    #[test]
    fn grids_of_clkinv_8() {
        let grids = read_grids(&typical(), "sky130_fd_sc_hd__clkinv_8").unwrap();
        let output = grids.output("Y").unwrap();
        assert_eq!(output.arcs.len(), 1);

        let arc = output.arc("A").unwrap();
        for grid in [&arc.delay, &arc.power] {
            assert_eq!((grid.index_1.len(), grid.index_2.len()), (7, 7));
            assert_eq!(grid.index_1[0], 0.01);
            assert_eq!(grid.index_2[6], 1.38154);
        }
        assert_eq!(arc.delay.index_1[1], 0.0230506);
        assert_eq!(arc.power.index_1[1], 0.02305058);
    }

    #[test]
    fn grids_of_a_cell_with_two_senses_per_pin() {
        let grids = read_grids(&typical(), "sky130_fd_sc_hd__xnor2_1").unwrap();
        let output = grids.output("Y").unwrap();
        let related: Vec<&str> = output.arcs.iter().map(|arc| arc.related_pin.as_str()).collect();
        assert_eq!(related, ["A", "B"]);
        assert_eq!(output.arc("B").unwrap().delay.index_2[6], 0.0695901);
    }

    #[test]
    fn cell_not_in_the_file_fails() {
        let error = read_grids(&typical(), "sky130_fd_sc_hd__clkinv_99").unwrap_err().to_string();
        assert!(error.contains("has no cell sky130_fd_sc_hd__clkinv_99"), "{error}");
        assert!(error.contains("tt_025C_1v80.lib"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        let path = shipped_path(&liberty_folder(), LIBRARY, "tt_n40C_1v80");
        let error = read_header(&path).unwrap_err().to_string();
        assert!(error.contains("can't be read") && error.contains("tt_n40C_1v80.lib"), "{error}");
    }

    #[test]
    fn corner_without_liberty_uses_the_typical_file() {
        let own = pick_shipped(&liberty_folder(), LIBRARY, "ss_n40C_1v60").unwrap();
        assert!(!own.substitute);
        assert_eq!(own.corner, "ss_n40C_1v60");

        let substitute = pick_shipped(&liberty_folder(), LIBRARY, "tt_n40C_1v80").unwrap();
        assert!(substitute.substitute);
        assert_eq!(substitute.corner, TYPICAL_CORNER);
        assert_eq!(substitute.path, typical());
    }

    #[test]
    fn wrong_kit_folder_fails() {
        let folder = crate::process::pdk_root().unwrap().join("nokit/libs.ref/sky130_fd_sc_hd/lib");
        let error = pick_shipped(&folder, LIBRARY, TYPICAL_CORNER).unwrap_err().to_string();
        assert!(error.contains("nokit") && error.contains("does not exist"), "{error}");
    }

    #[test]
    fn garbled_file_fails() {
        let typical_text = fs::read_to_string(typical()).unwrap();
        let cut = typical_text.find("    cell (\"sky130_fd_sc_hd__clkinv_8\")").unwrap();
        let scratch = scratch_file("truncated.lib", &typical_text[..cut + 200]);
        let error = read_header(&scratch.0).unwrap_err().to_string();
        assert!(error.contains("truncated.lib") && error.contains("garbled"), "{error}");
    }

    #[test]
    fn arc_with_two_grids_fails() {
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/grids.lib");
        let shipped = ShippedLiberty::open(&case).unwrap();
        let same = shipped.grids("scratch_inv").unwrap();
        assert_eq!(same.output("Y").unwrap().arc("A").unwrap().delay.index_2, [0.001, 0.02]);

        let error = format!("{:#}", shipped.grids("scratch_two_grids").unwrap_err());
        assert!(error.contains("grids.lib") && error.contains("cell_fall has another grid"), "{error}");
    }

    #[test]
    fn header_attribute_missing_or_unreadable_fails() {
        let header_text = "library (\"scratch\") {\n    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    \
            current_unit : \"1mA\";\n    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n    \
            capacitive_load_unit (1.0, \"pf\");\n    input_threshold_pct_rise : 50;\n    input_threshold_pct_fall : 50;\n    \
            output_threshold_pct_rise : 50;\n    output_threshold_pct_fall : 50;\n    slew_lower_threshold_pct_rise : 20;\n    \
            slew_lower_threshold_pct_fall : 20;\n    slew_upper_threshold_pct_rise : 80;\n    \
            slew_upper_threshold_pct_fall : 80;\n    slew_derate_from_library : 1;\n    default_max_transition : 1.5;\n}\n";
        assert!(read_header(&scratch_file("complete.lib", header_text).0).is_ok());

        let without = header_text.replace("    slew_derate_from_library : 1;\n", "");
        let error = read_header(&scratch_file("no_derate.lib", &without).0).unwrap_err().to_string();
        assert!(error.contains("no slew_derate_from_library") && error.contains("no_derate.lib"), "{error}");

        let unreadable = header_text.replace("\"1ns\"", "\"1parsec\"");
        let error = read_header(&scratch_file("parsec.lib", &unreadable).0).unwrap_err().to_string();
        assert!(error.contains("time_unit that can't be read") && error.contains("parsec.lib"), "{error}");
    }
}
