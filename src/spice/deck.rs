use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

pub fn template_folder() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("templates")
}

pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = String::new();
    let mut rest = template;
    let mut used = Vec::new();
    while let Some(start) = rest.find("{{") {
        text.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("template field opened and not closed near `{}`", &rest[start..(start + 30).min(rest.len())]);
        };
        let name = &after[..end];
        let Some(value) = values.get(name) else {
            bail!("template field `{name}` has no value");
        };
        text.push_str(value);
        used.push(name.to_string());
        rest = &after[end + 2..];
    }
    text.push_str(rest);
    for name in values.keys() {
        if !used.iter().any(|u| u == name) {
            bail!("value `{name}` has no field in the template");
        }
    }
    Ok(text)
}

pub fn write_deck(template: &str, values: &BTreeMap<&str, String>, folder: &Path, name: &str) -> Result<PathBuf> {
    let path = template_folder().join(template);
    let text = fs::read_to_string(&path).with_context(|| format!("deck template {} can't be read", path.display()))?;
    let deck = render(&text, values).with_context(|| format!("template {}", path.display()))?;
    fs::create_dir_all(folder).with_context(|| format!("run folder {} can't be made", folder.display()))?;
    let out = folder.join(name);
    fs::write(&out, deck).with_context(|| format!("deck {} can't be written", out.display()))?;
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_fields_and_refuses_gaps() {
        let mut values = BTreeMap::new();
        values.insert("a", "1".to_string());
        assert_eq!(render("x {{a}} y", &values).unwrap(), "x 1 y");
        assert!(render("x {{b}} y", &values).is_err());
        assert!(render("x {{a y", &values).is_err());
        values.insert("c", "2".to_string());
        assert!(render("x {{a}} y", &values).is_err());
    }
}
