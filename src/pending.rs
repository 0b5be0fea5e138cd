use std::path::Path;

use anyhow::{bail, Context, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

const UNBUILT: &str = "unbuilt";
const MISS: &str = "miss";
const TOOL_FAULT: &str = "tool:";

// Signoff's accuracy checks come first, then the project's own.
const ACCURACY_CHECKS: &[&str] =
    &["arcs", "reference", "proof:device-sigma", "proof:cell-sigma", "proof:path-sigma", "ci:timed-paths"];

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let mut parts = trimmed.splitn(2, char::is_whitespace);
        let key = parts.next().unwrap_or("");
        let reason = parts.next().unwrap_or("").trim();
        if reason.is_empty() {
            bail!("pending line {} has a key and no reason: `{trimmed}`", index + 1);
        }
        if key.split(':').count() < 2 || key.split(':').any(str::is_empty) {
            bail!("pending line {} has no NAME:CHECK key: `{trimmed}`", index + 1);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string(), line: index + 1 });
    }
    Ok(rows)
}

pub fn load(path: &Path) -> Result<Vec<Row>> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("pending list {} can't be read", path.display()))?;
    parse(&text).with_context(|| format!("pending list {}", path.display()))
}

/// Names of the signoff configurations in a folder, from each configuration's `name`
/// or else its file name. Included limits files are not configurations.
pub fn configurations(folder: &Path) -> Result<Vec<String>> {
    let entries =
        std::fs::read_dir(folder).with_context(|| format!("signoff folder {} can't be read", folder.display()))?;
    let mut names = Vec::new();
    for entry in entries {
        let path = entry.with_context(|| format!("signoff folder {} can't be read", folder.display()))?.path();
        let file_name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
        if !file_name.ends_with(".toml") || file_name.ends_with(".limits.toml") {
            continue;
        }
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("signoff configuration {} can't be read", path.display()))?;
        let table: toml::Table =
            toml::from_str(&text).with_context(|| format!("signoff configuration {}", path.display()))?;
        let name = match table.get("name") {
            Some(toml::Value::String(name)) => name.clone(),
            Some(other) => bail!("signoff configuration {} has a name that is not text: {other}", path.display()),
            None => file_name.trim_end_matches(".toml").to_string(),
        };
        names.push(name);
    }
    if names.is_empty() {
        bail!("signoff folder {} holds no configuration", folder.display());
    }
    names.sort();
    Ok(names)
}

/// What is wrong with a row, judged by its key: an unknown prefix, a `miss:` or `unbuilt:`
/// row that names no check, a `tool:` reason outside signoff's own keys, or an accuracy
/// check standing on the list other than as a part not built yet.
pub fn fault(row: &Row, configurations: &[String]) -> Option<String> {
    let (prefix, check) = row.key.split_once(':').unwrap_or((row.key.as_str(), ""));
    let from_signoff = configurations.iter().any(|name| name == prefix);
    if prefix != UNBUILT && prefix != MISS && !from_signoff {
        return Some(format!(
            "key prefix `{prefix}` is neither `{UNBUILT}:`, `{MISS}:` nor a signoff configuration ({})",
            configurations.join(", ")
        ));
    }
    if !from_signoff && check.split(':').count() < 2 {
        return Some(format!("a `{prefix}:` key names its check and item, as `{prefix}:step5:name`"));
    }
    if row.reason.starts_with(TOOL_FAULT) {
        if !from_signoff {
            return Some("a `tool:` row keeps the key that signoff prints".to_string());
        }
        return None;
    }
    if prefix == UNBUILT {
        return None;
    }
    ACCURACY_CHECKS
        .iter()
        .find(|accuracy| check == **accuracy || check.starts_with(&format!("{accuracy}:")))
        .map(|accuracy| format!("accuracy check `{accuracy}` may stand on the list only as `{UNBUILT}:`"))
}

/// Rows that fail CI, with the reason for each.
pub fn faults<'a>(rows: &'a [Row], configurations: &[String]) -> Vec<(&'a Row, String)> {
    rows.iter().filter_map(|row| fault(row, configurations).map(|reason| (row, reason))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn configurations() -> Vec<String> {
        vec!["sample".to_string(), "upkeep".to_string()]
    }

    fn keys_at_fault(text: &str) -> Vec<String> {
        let rows = parse(text).unwrap();
        faults(&rows, &configurations()).iter().map(|(row, _)| row.key.clone()).collect()
    }

    #[test]
    fn reads_rows_and_skips_comments() {
        let rows = parse("# PARTS\nunbuilt:step4:generic-cases   not built yet\n\nmiss:x:y  measured 3 %\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].key, "miss:x:y");
        assert_eq!(rows[1].reason, "measured 3 %");
        assert_eq!(rows[1].line, 4);
    }

    #[test]
    fn each_accuracy_check_fails_unless_unbuilt() {
        let checks =
            ["arcs", "reference", "proof:device-sigma", "proof:cell-sigma", "proof:path-sigma", "ci:timed-paths"];
        for check in checks {
            for prefix in ["miss", "sample", "upkeep"] {
                let text = format!("{prefix}:{check}:item  a wording that avoids every phrase\n");
                assert_eq!(keys_at_fault(&text).len(), 1, "{text}");
            }
            let text = format!("unbuilt:{check}:item  not built yet\n");
            assert!(keys_at_fault(&text).is_empty(), "{text}");
        }
    }

    #[test]
    fn accuracy_check_as_a_whole_part_not_built_passes() {
        assert!(keys_at_fault("unbuilt:proof:cell-sigma  not built yet\n").is_empty());
        assert_eq!(keys_at_fault("miss:proof:cell-sigma  off by 30 percent\n"), ["miss:proof:cell-sigma"]);
    }

    #[test]
    fn decides_by_key_and_not_by_wording() {
        let text = "miss:step5:review2-early-side-state  the cell sigma misses its kit median\n\
                    miss:proof:cell-sigma:clkinv_8  off by 30 percent\n\
                    sample:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present  not characterised yet\n\
                    miss:proof:cell-sigma-extra:x  a check whose name only begins like one\n";
        assert_eq!(keys_at_fault(text), ["miss:proof:cell-sigma:clkinv_8"]);
    }

    #[test]
    fn unknown_prefix_fails() {
        assert_eq!(keys_at_fault("todo:step4:cases  later\n"), ["todo:step4:cases"]);
        assert_eq!(keys_at_fault("samples:liberty:x  one letter off a configuration\n"), ["samples:liberty:x"]);
    }

    #[test]
    fn miss_and_unbuilt_rows_name_their_check() {
        assert_eq!(keys_at_fault("miss:finding  measured 3 %\n"), ["miss:finding"]);
        assert_eq!(keys_at_fault("unbuilt:cases  not built\n"), ["unbuilt:cases"]);
        assert!(keys_at_fault("sample:liberty  a configuration's own check\n").is_empty());
    }

    #[test]
    fn tool_rows_keep_signoff_keys() {
        assert!(keys_at_fault("sample:arcs:x  tool: signoff reads the table wrong\n").is_empty());
        assert_eq!(keys_at_fault("miss:step5:x  tool: signoff reads the table wrong\n"), ["miss:step5:x"]);
        assert_eq!(keys_at_fault("sample:arcs:x  the tool: wording mid-reason is no tool row\n"), ["sample:arcs:x"]);
    }

    #[test]
    fn configurations_come_from_name_or_file() {
        let folder = std::env::temp_dir().join(format!("upkeep_pending_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("sample.toml"), "include = \"x\"\nname = \"first\"\n").unwrap();
        std::fs::write(folder.join("second.toml"), "include = \"x\"\n").unwrap();
        std::fs::write(folder.join("second.limits.toml"), "[library]\n").unwrap();
        assert_eq!(super::configurations(&folder).unwrap(), ["first", "second"]);

        std::fs::write(folder.join("third.toml"), "name = [\n").unwrap();
        assert!(super::configurations(&folder).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(super::configurations(&folder).is_err());
    }

    #[test]
    fn garbled_or_missing_list_fails() {
        assert!(parse("unbuilt:step4:generic-cases\n").is_err());
        assert!(parse("nocolon  a reason\n").is_err());
        assert!(parse("miss::x  a reason\n").is_err());
        assert!(load(Path::new("no/such/pending")).is_err());
    }
}
