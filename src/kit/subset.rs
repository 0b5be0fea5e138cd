use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{bail, Context, Result};

use crate::process::Process;

/// The cache folder: $UPKEEP_CACHE, or else build/cache under the working folder.
pub fn cache_folder() -> PathBuf {
    match std::env::var_os("UPKEEP_CACHE") {
        Some(folder) => PathBuf::from(folder),
        None => PathBuf::from("build/cache"),
    }
}

/// The lines of one `.lib NAME` ... `.endl NAME` section of the combined library.
pub fn section_lines(library: &str, section: &str) -> Result<Vec<String>> {
    let mut inside = false;
    let mut lines = Vec::new();
    for line in library.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [keyword, name] if keyword.eq_ignore_ascii_case(".lib") && *name == section => inside = true,
            [keyword, name] if keyword.eq_ignore_ascii_case(".endl") && *name == section => {
                return Ok(lines);
            }
            _ if inside => lines.push(line.to_string()),
            _ => {}
        }
    }
    if inside {
        bail!("section {section} of the combined library has no .endl");
    }
    bail!("the combined library has no section {section}")
}

fn include_target(line: &str) -> Option<String> {
    let mut words = line.split_whitespace();
    let keyword = words.next()?;
    if !keyword.eq_ignore_ascii_case(".include") {
        return None;
    }
    Some(words.collect::<Vec<_>>().join(" ").trim_matches('"').trim_matches('\'').to_string())
}

/// A file that holds only parameters and options, with comments and continuation lines.
fn is_parameter_file(text: &str) -> bool {
    text.lines().all(|line| {
        let line = line.trim_start().to_ascii_lowercase();
        line.is_empty()
            || line.starts_with('*')
            || line.starts_with('+')
            || line.starts_with(".param")
            || line.starts_with(".option")
    })
}

/// One `.subckt NAME` ... `.ends` block, copied as it stands.
pub fn subcircuit_block(models: &str, name: &str) -> Result<String> {
    let mut block = String::new();
    let mut inside = false;
    for line in models.lines() {
        let mut words = line.split_whitespace();
        let keyword = words.next().unwrap_or("").to_ascii_lowercase();
        if !inside && keyword == ".subckt" && words.next() == Some(name) {
            inside = true;
        }
        if inside {
            block.push_str(line);
            block.push('\n');
            if keyword == ".ends" {
                return Ok(block);
            }
        }
    }
    if inside {
        bail!("subcircuit {name} has no .ends");
    }
    bail!("the kit's model files hold no subcircuit {name}")
}

/// A model subset of one section: the section's own parameters, the parameter files it
/// includes, models_global.spice, and the named subcircuits cut from the model files.
/// Written as a `.lib` file with the same section name; the kit's text is unchanged.
pub struct Subset {
    pub path: PathBuf,
    pub section: String,
}

pub fn write_subset(process: &Process, section: &str) -> Result<Subset> {
    let combined = &process.combined;
    let library = fs::read_to_string(combined)
        .with_context(|| format!("combined library {} can't be read", combined.display()))?;
    let folder = combined.parent().context("combined library has no folder")?;

    let mut header = Vec::new();
    let mut models = String::new();
    for line in section_lines(&library, section)? {
        let Some(target) = include_target(&line) else {
            if line.trim_start().to_ascii_lowercase().starts_with(".param") {
                header.push(line);
            }
            continue;
        };
        let path = folder.join(&target);
        let text = fs::read_to_string(&path).with_context(|| format!("{} can't be read", path.display()))?;
        let file_name = path.file_name().and_then(|n| n.to_str()).unwrap_or("");
        if is_parameter_file(&text) || file_name == "models_global.spice" {
            header.push(format!(".include \"{}\"", path.display()));
        } else if text.contains(".subckt") || text.contains(".SUBCKT") {
            for name in &process.subcircuits {
                if let Ok(block) = subcircuit_block(&text, name) {
                    models.push_str(&block);
                    models.push('\n');
                }
            }
        }
    }
    for name in &process.subcircuits {
        if !models.contains(&format!(".subckt  {name} ")) && !models.contains(&format!(".subckt {name} ")) {
            bail!("section {section} of {} holds no subcircuit {name}", combined.display());
        }
    }

    let cache = cache_folder().join("subsets");
    fs::create_dir_all(&cache).with_context(|| format!("cache folder {} can't be made", cache.display()))?;
    let cache = absolute(&cache)?;
    let cache = absolute(&cache)?;
    fs::create_dir_all(&cache).with_context(|| format!("cache folder {} can't be made", cache.display()))?;
    let models_path = cache.join(format!("{}_{section}_devices.spice", process.kit_name));
    write_if_changed(&models_path, &models)?;
    let path = cache.join(format!("{}_{section}.lib.spice", process.kit_name));
    let mut text = format!(
        "* Model subset of section {section} of {}, written by upkeep-sigma; the kit's text is unchanged\n.lib {section}\n",
        combined.display()
    );
    for line in header {
        text.push_str(&line);
        text.push('\n');
    }
    text.push_str(&format!(".include \"{}\"\n.endl {section}\n", models_path.display()));
    write_if_changed(&path, &text)?;
    Ok(Subset { path: absolute(&path)?, section: section.to_string() })
}

static WRITE_SERIAL: AtomicUsize = AtomicUsize::new(0);

/// Writes through a temporary file and a rename, so that a deck being read by another
/// process or test never sees a half-written subset. Each write takes its own temporary
/// name, because test threads of one process write the same subset at once.
fn write_if_changed(path: &Path, text: &str) -> Result<()> {
    if fs::read_to_string(path).map(|old| old == text).unwrap_or(false) {
        return Ok(());
    }
    let serial = WRITE_SERIAL.fetch_add(1, Ordering::Relaxed);
    let temporary = path.with_extension(format!("tmp{}_{serial}", std::process::id()));
    fs::write(&temporary, text).with_context(|| format!("{} can't be written", temporary.display()))?;
    fs::rename(&temporary, path).with_context(|| format!("{} can't be written", path.display()))?;
    Ok(())
}

fn absolute(path: &Path) -> Result<PathBuf> {
    path.canonicalize().with_context(|| format!("{} can't be resolved", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn concurrent_first_writes_all_succeed() {
        let folder = std::env::temp_dir().join(format!("upkeep_subset_concurrent_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("subset.spice");
        let text = "* subset line\n".repeat(200_000);

        // A barrier starts every writer at once, so their temporary files overlap in time.
        let barrier = std::sync::Arc::new(std::sync::Barrier::new(16));
        let writers: Vec<_> = (0..16)
            .map(|_| {
                let (path, text, barrier) = (path.clone(), text.clone(), barrier.clone());
                std::thread::spawn(move || {
                    barrier.wait();
                    write_if_changed(&path, &text)
                })
            })
            .collect();
        for writer in writers {
            writer.join().unwrap().unwrap();
        }
        assert_eq!(fs::read_to_string(&path).unwrap(), text);
        fs::remove_dir_all(&folder).unwrap();
    }
}
