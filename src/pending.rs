use std::path::Path;

use anyhow::{bail, Context, Result};

/// One row of `signoff/pending`: a key and its reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

/// Accuracy checks that may never stand on the list, by key word and by phrase.
const ACCURACY_KEYS: &[&str] =
    &["arcs", "reference", "device-sigma", "cell-sigma", "timed-paths", "kit-median", "unseen-points"];
const ACCURACY_PHRASES: &[&str] =
    &["kit median", "unseen point", "timed path", "device sigma", "cell sigma", "arc error"];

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

impl Row {
    pub fn is_unbuilt(&self) -> bool {
        self.key.starts_with("unbuilt:")
    }

    /// A row that names an accuracy check by a word of its key or a phrase of its reason.
    pub fn names_accuracy_check(&self) -> bool {
        let key_hit =
            self.key.split([':', '/']).any(|part| ACCURACY_KEYS.iter().any(|word| part.eq_ignore_ascii_case(word)));
        let reason = self.reason.to_ascii_lowercase();
        key_hit || ACCURACY_PHRASES.iter().any(|phrase| reason.contains(phrase))
    }
}

/// Rows that fail CI: an accuracy check standing on the list other than as a part not built yet.
pub fn forbidden(rows: &[Row]) -> Vec<&Row> {
    rows.iter().filter(|row| !row.is_unbuilt() && row.names_accuracy_check()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_rows_and_skips_comments() {
        let rows = parse("# PARTS\nunbuilt:step4:generic-cases   not built yet\n\nmiss:x  measured 3 %\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].key, "miss:x");
        assert_eq!(rows[1].reason, "measured 3 %");
        assert_eq!(rows[1].line, 4);
    }

    #[test]
    fn accuracy_rows_fail_unless_unbuilt() {
        let rows = parse(
            "unbuilt:proof:cell-sigma  not built yet\n\
             sample:arcs:sky130_fd_sc_hd__clkinv_8  6 % off\n\
             miss:bench:drift  the device sigma moved 3 %\n\
             sample:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present  not characterised yet\n",
        )
        .unwrap();
        let keys: Vec<&str> = forbidden(&rows).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, ["sample:arcs:sky130_fd_sc_hd__clkinv_8", "miss:bench:drift"]);
    }

    #[test]
    fn garbled_or_missing_list_fails() {
        assert!(parse("unbuilt:step4:generic-cases\n").is_err());
        assert!(parse("nocolon  a reason\n").is_err());
        assert!(parse("miss::x  a reason\n").is_err());
        assert!(load(Path::new("no/such/pending")).is_err());
    }
}
