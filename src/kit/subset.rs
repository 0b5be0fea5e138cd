use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{bail, Context, Result};

use crate::process::Process;

pub fn cache_folder() -> PathBuf {
    match std::env::var_os("UPKEEP_CACHE") {
        Some(folder) => PathBuf::from(folder),
        None => PathBuf::from("build/cache"),
    }
}

pub struct Subset {
    pub path: PathBuf,
    pub section: String,
}

// KIT TEXT

fn located(path: &Path, line: usize) -> String {
    format!("{}:{line}", path.display())
}

// ngspice reads any word that begins with .inc as an .include.
fn keyword(line: &str) -> String {
    let word = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
    if word.starts_with(".inc") {
        ".include".to_string()
    } else {
        word
    }
}

fn include_target(path: &Path, number: usize, line: &str) -> Result<String> {
    let target = line.split_whitespace().skip(1).collect::<Vec<_>>().join(" ");
    let target = target.trim_matches('"').trim_matches('\'');
    if target.is_empty() {
        bail!("{}: `{}` names no file", located(path, number), line.trim());
    }
    Ok(target.to_string())
}

fn read_included(from: &Path, number: usize, path: &Path) -> Result<String> {
    fs::read_to_string(path)
        .with_context(|| format!("{}: included file {} can't be read", located(from, number), path.display()))
}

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

struct Section {
    line: usize,
    lines: Vec<(usize, String)>,
}

// Every section of the library must close, not only the one asked for, so that a garbled file fails whole.
fn read_section(path: &Path, library: &str, section: &str) -> Result<Section> {
    let mut open: Option<(String, usize)> = None;
    let mut found: Option<Section> = None;
    let mut last = 0;
    for (index, line) in library.lines().enumerate() {
        let number = index + 1;
        last = number;
        let words: Vec<&str> = line.split_whitespace().collect();
        match (keyword(line).as_str(), words.len()) {
            (".lib", 2) => {
                if let Some((name, start)) = &open {
                    bail!(
                        "{}: section {name} has no .endl before the .lib {} of line {number}",
                        located(path, *start),
                        words[1]
                    );
                }
                if words[1].eq_ignore_ascii_case(section) {
                    if let Some(first) = &found {
                        bail!("{}: section {section} is given again, after line {}", located(path, number), first.line);
                    }
                    found = Some(Section { line: number, lines: Vec::new() });
                }
                open = Some((words[1].to_string(), number));
                continue;
            }
            (".lib", 3) => {}
            (".lib", _) => {
                bail!("{}: `{}` is neither a section nor a library call", located(path, number), line.trim())
            }
            (".endl", 1 | 2) => {
                let Some((name, start)) = open.take() else {
                    bail!("{}: .endl with no open section", located(path, number));
                };
                if let Some(closed) = words.get(1).filter(|closed| !closed.eq_ignore_ascii_case(&name)) {
                    bail!("{}: .endl {closed} closes section {name} of line {start}", located(path, number));
                }
                continue;
            }
            (".endl", _) => bail!("{}: `{}` is not an .endl", located(path, number), line.trim()),
            _ => {}
        }
        if let (Some((name, _)), Some(found)) = (&open, &mut found) {
            if name.eq_ignore_ascii_case(section) {
                found.lines.push((number, line.to_string()));
            }
        }
    }

    if let Some((name, start)) = open {
        bail!("{}: section {name} has no .endl before the end of the file", located(path, start));
    }
    found.with_context(|| format!("{}: the file ends with no section {section}", located(path, last)))
}

pub struct SectionText {
    pub lines: Vec<String>,
    pub included: Vec<(PathBuf, String)>,
}

// The section's own lines and the files it includes directly, read with the same checks as a subset
pub fn section_text(combined: &Path, section: &str) -> Result<SectionText> {
    let library = fs::read_to_string(combined)
        .with_context(|| format!("combined library {} can't be read", combined.display()))?;
    let folder = combined.parent().context("combined library has no folder")?;
    let found = read_section(combined, &library, section)?;
    let mut included = Vec::new();
    for (number, line) in &found.lines {
        if keyword(line) == ".include" {
            let path = folder.join(include_target(combined, *number, line)?);
            let text = read_included(combined, *number, &path)?;
            included.push((path, text));
        }
    }
    Ok(SectionText { lines: found.lines.into_iter().map(|(_, line)| line).collect(), included })
}

// SUBCIRCUIT SEARCH

struct Block {
    name: String,
    line: usize,
    text: String,
}

/// A subcircuit's text as the kit writes it, with the file and line of its `.subckt`
#[derive(Debug, Clone)]
pub struct KitSubcircuit {
    pub path: PathBuf,
    pub line: usize,
    pub text: String,
}

struct Search<'a> {
    wanted: &'a [String],
    found: Vec<Option<KitSubcircuit>>,
    files: usize,
}

impl<'a> Search<'a> {
    fn new(wanted: &'a [String]) -> Search<'a> {
        Search { wanted, found: wanted.iter().map(|_| None).collect(), files: 0 }
    }

    // Included files are followed to the bottom, so that a second copy of a wanted subcircuit can't hide in one.
    fn file(&mut self, path: &Path, text: &str, chain: &mut Vec<PathBuf>) -> Result<()> {
        self.files += 1;
        let mut open: Option<Block> = None;
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let mut words = line.split_whitespace();
            match keyword(line).as_str() {
                ".subckt" => {
                    let Some(name) = words.nth(1) else {
                        bail!("{}: .subckt names no subcircuit", located(path, number));
                    };
                    if let Some(block) = &open {
                        bail!(
                            "{}: subcircuit {} has no .ends before the .subckt {name} of line {number}",
                            located(path, block.line),
                            block.name
                        );
                    }
                    open = Some(Block { name: name.to_string(), line: number, text: String::new() });
                }
                ".ends" => {
                    let Some(mut block) = open.take() else {
                        bail!("{}: .ends with no open .subckt", located(path, number));
                    };
                    if let Some(closed) = words.nth(1).filter(|closed| !closed.eq_ignore_ascii_case(&block.name)) {
                        bail!(
                            "{}: .ends {closed} closes subcircuit {} of line {}",
                            located(path, number),
                            block.name,
                            block.line
                        );
                    }
                    block.text.push_str(line);
                    block.text.push('\n');
                    self.keep(path, block)?;
                    continue;
                }
                ".include" => {
                    if let Some(block) = &open {
                        bail!(
                            "{}: .include inside subcircuit {} of line {}",
                            located(path, number),
                            block.name,
                            block.line
                        );
                    }
                    let folder = path.parent().context("an included file has no folder")?;
                    let included = folder.join(include_target(path, number, line)?);
                    let text = read_included(path, number, &included)?;
                    let resolved = included.canonicalize().with_context(|| {
                        format!("{}: {} can't be resolved", located(path, number), included.display())
                    })?;
                    if chain.contains(&resolved) {
                        bail!("{}: {} includes itself", located(path, number), included.display());
                    }
                    chain.push(resolved);
                    self.file(&included, &text, chain)?;
                    chain.pop();
                }
                ".lib" | ".endl" => {
                    bail!("{}: `{}` in an included file is not followed", located(path, number), line.trim());
                }
                _ => {}
            }
            if let Some(block) = &mut open {
                block.text.push_str(line);
                block.text.push('\n');
            }
        }

        if let Some(block) = open {
            bail!("{}: subcircuit {} has no .ends before the end of the file", located(path, block.line), block.name);
        }
        Ok(())
    }

    fn keep(&mut self, path: &Path, block: Block) -> Result<()> {
        let Some(index) = self.wanted.iter().position(|name| name.eq_ignore_ascii_case(&block.name)) else {
            return Ok(());
        };
        match &self.found[index] {
            None => {
                self.found[index] = Some(KitSubcircuit { path: path.to_path_buf(), line: block.line, text: block.text })
            }
            Some(first) if first.text == block.text => {}
            Some(first) => bail!(
                "{}: subcircuit {} differs from its copy at {}",
                located(path, block.line),
                block.name,
                located(&first.path, first.line)
            ),
        }
        Ok(())
    }
}

// SUBSET

struct Cut {
    header: Vec<String>,
    models: String,
}

struct Searched {
    lines: Vec<(usize, String)>,
    header: Vec<String>,
    subcircuits: Vec<KitSubcircuit>,
}

fn search_section(combined: &Path, section: &str, subcircuits: &[String]) -> Result<Searched> {
    let library = fs::read_to_string(combined)
        .with_context(|| format!("combined library {} can't be read", combined.display()))?;
    let folder = combined.parent().context("combined library has no folder")?;
    let found = read_section(combined, &library, section)?;

    let mut header = Vec::new();
    let mut search = Search::new(subcircuits);
    let mut after_parameter = false;
    for (number, line) in &found.lines {
        let keyword = keyword(line);
        if keyword.is_empty() || keyword.starts_with('*') {
            continue;
        }
        if keyword == ".param" || (keyword.starts_with('+') && after_parameter) {
            header.push(line.clone());
            after_parameter = true;
            continue;
        }
        after_parameter = false;
        if keyword != ".include" {
            bail!(
                "{}: section {section} holds `{}`, which a subset can't carry",
                located(combined, *number),
                line.trim()
            );
        }

        let path = folder.join(include_target(combined, *number, line)?);
        let text = read_included(combined, *number, &path)?;
        let file_name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
        if is_parameter_file(&text) || file_name == "models_global.spice" {
            header.push(format!(".include \"{}\"", path.display()));
        }
        let resolved = path
            .canonicalize()
            .with_context(|| format!("{}: {} can't be resolved", located(combined, *number), path.display()))?;
        search.file(&path, &text, &mut vec![resolved])?;
    }

    let mut kept = Vec::new();
    for (name, copy) in subcircuits.iter().zip(search.found) {
        let Some(copy) = copy else {
            bail!(
                "{}: section {section} reaches no subcircuit {name} in its {} files",
                located(combined, found.line),
                search.files
            );
        };
        kept.push(copy);
    }
    Ok(Searched { lines: found.lines, header, subcircuits: kept })
}

fn cut_section(combined: &Path, section: &str, subcircuits: &[String]) -> Result<Cut> {
    let searched = search_section(combined, section, subcircuits)?;
    let mut models = String::new();
    for copy in &searched.subcircuits {
        models.push_str(&copy.text);
        models.push('\n');
    }
    Ok(Cut { header: searched.header, models })
}

/// The section's own lines with their numbers, and each wanted subcircuit as the section reaches it
pub struct SectionModels {
    pub lines: Vec<(usize, String)>,
    pub subcircuits: Vec<KitSubcircuit>,
}

/// Read under the same checks as a subset
pub fn section_subcircuits(combined: &Path, section: &str, subcircuits: &[String]) -> Result<SectionModels> {
    let searched = search_section(combined, section, subcircuits)?;
    Ok(SectionModels { lines: searched.lines, subcircuits: searched.subcircuits })
}

pub fn write_subset(process: &Process, section: &str) -> Result<Subset> {
    let combined = &process.combined;
    let cut = cut_section(combined, section, &process.subcircuits)?;

    let cache = cache_folder().join("subsets");
    fs::create_dir_all(&cache).with_context(|| format!("cache folder {} can't be made", cache.display()))?;
    let cache = absolute(&cache)?;
    let models_path = cache.join(format!("{}_{section}_devices.spice", process.kit_name));
    write_if_changed(&models_path, &cut.models)?;

    let path = cache.join(format!("{}_{section}.lib.spice", process.kit_name));
    let mut text = format!(
        "* Model subset of section {section} of {}, written by upkeep-sigma; the kit's text is unchanged\n.lib {section}\n",
        combined.display()
    );
    for line in cut.header {
        text.push_str(&line);
        text.push('\n');
    }
    text.push_str(&format!(".include \"{}\"\n.endl {section}\n", models_path.display()));
    write_if_changed(&path, &text)?;
    Ok(Subset { path: absolute(&path)?, section: section.to_string() })
}

static WRITE_SERIAL: AtomicUsize = AtomicUsize::new(0);

// Write through a temporary file and a rename, so that a deck being read never sees half a subset.
// Each write takes its own temporary name, because test threads of one process write the same subset at once.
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

    const LIBRARY: &str = "* library\n.lib tt\n.param corner_factor=1\n+ mismatch_factor=1\n\n.include parameters.spice\n.include models.spice\n.endl tt\n\n.lib ff\n.include parameters.spice\n.endl ff\n";
    const PARAMETERS: &str = "* parameters\n.param width_offset=0\n+ length_offset=0\n";
    const NFET: &str = ".subckt  dev_n d g s b\nm0 d g s b model_n l=1\n.ends dev_n\n";
    const PFET: &str = ".subckt dev_p d g s b\nm0 d g s b model_p l=1\n.ends dev_p\n";
    const OTHER: &str = ".subckt other a b\nr0 a b 1\n.ends\n";

    fn wanted() -> Vec<String> {
        vec!["dev_n".to_string(), "dev_p".to_string()]
    }

    // Each test writes its own small kit under target/ and returns the path of its combined library.
    fn kit(name: &str, files: &[(&str, &str)]) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/subset_kits").join(name);
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        for (file, text) in files {
            let path = folder.join(file);
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(path, text).unwrap();
        }
        folder.join("combined.lib.spice")
    }

    fn models() -> String {
        format!("{NFET}\n{OTHER}{PFET}")
    }

    fn refused(combined: &Path, section: &str) -> String {
        match cut_section(combined, section, &wanted()) {
            Ok(_) => panic!("section {section} of {} was cut", combined.display()),
            Err(error) => format!("{error:#}"),
        }
    }

    fn library_kit(name: &str, library: &str) -> PathBuf {
        kit(name, &[("combined.lib.spice", library), ("parameters.spice", PARAMETERS), ("models.spice", &models())])
    }

    fn at(combined: &Path, file: &str, line: usize) -> String {
        located(&combined.parent().unwrap().join(file), line)
    }

    #[test]
    fn clean_kit_is_cut_as_it_stands() {
        let combined = library_kit("clean", LIBRARY);
        let cut = cut_section(&combined, "tt", &wanted()).unwrap();
        let parameters = combined.parent().unwrap().join("parameters.spice");
        assert_eq!(
            cut.header,
            [
                ".param corner_factor=1".to_string(),
                "+ mismatch_factor=1".to_string(),
                format!(".include \"{}\"", parameters.display())
            ]
        );
        assert_eq!(cut.models, format!("{NFET}\n{PFET}\n"));
    }

    #[test]
    fn kit_sections_are_cut_whole() {
        let process = Process::load(&crate::process::default_path()).unwrap();
        for section in ["tt", "mc", "tt_mm", "ss", "ss_mm", "ff", "ff_mm"] {
            let cut = cut_section(&process.combined, section, &process.subcircuits).unwrap();
            for name in &process.subcircuits {
                for keyword in [".subckt", ".ends"] {
                    let count =
                        cut.models.lines().filter(|line| line.split_whitespace().take(2).eq([keyword, name])).count();
                    assert_eq!(count, 1, "{section} {keyword} {name}");
                }
            }
        }
    }

    // MISSING TEXT

    #[test]
    fn missing_section_fails_at_the_end_of_the_library() {
        let combined = library_kit("section", LIBRARY);
        let error = refused(&combined, "ss");
        assert!(error.contains(&at(&combined, "combined.lib.spice", 12)) && error.contains("no section ss"), "{error}");

        let error = refused(&combined.with_file_name("nokit.lib.spice"), "tt");
        assert!(error.contains("nokit.lib.spice can't be read"), "{error}");
    }

    #[test]
    fn missing_subcircuit_fails_at_its_section() {
        let combined = kit(
            "subcircuit",
            &[("combined.lib.spice", LIBRARY), ("parameters.spice", PARAMETERS), ("models.spice", NFET)],
        );
        let error = refused(&combined, "tt");
        assert!(
            error.contains(&at(&combined, "combined.lib.spice", 2)) && error.contains("no subcircuit dev_p"),
            "{error}"
        );
    }

    #[test]
    fn missing_include_fails_at_its_line() {
        let combined = kit("include", &[("combined.lib.spice", LIBRARY), ("models.spice", &models())]);
        let error = refused(&combined, "tt");
        assert!(
            error.contains(&at(&combined, "combined.lib.spice", 6)) && error.contains("parameters.spice"),
            "{error}"
        );

        let nested = format!("{}.inc corners/typical.spice\n", models());
        let combined = kit(
            "nested_include",
            &[("combined.lib.spice", LIBRARY), ("parameters.spice", PARAMETERS), ("models.spice", &nested)],
        );
        let error = refused(&combined, "tt");
        assert!(
            error.contains(&at(&combined, "models.spice", 11)) && error.contains("corners/typical.spice"),
            "{error}"
        );
    }

    // GARBLED LIBRARY

    #[test]
    fn section_without_endl_fails() {
        let before_next = LIBRARY.replace(".endl tt\n", "");
        let combined = library_kit("endl_next", &before_next);
        let error = refused(&combined, "tt");
        assert!(
            error.contains(&at(&combined, "combined.lib.spice", 2)) && error.contains("before the .lib ff"),
            "{error}"
        );

        let at_end = LIBRARY.replace(".endl ff\n", "");
        let combined = library_kit("endl_end", &at_end);
        let error = refused(&combined, "tt");
        assert!(
            error.contains(&at(&combined, "combined.lib.spice", 10)) && error.contains("end of the file"),
            "{error}"
        );

        let stray = format!("{LIBRARY}.endl ff\n");
        let combined = library_kit("endl_stray", &stray);
        let error = refused(&combined, "tt");
        assert!(
            error.contains(&at(&combined, "combined.lib.spice", 13)) && error.contains("no open section"),
            "{error}"
        );

        let crossed = LIBRARY.replace(".endl tt", ".endl ff");
        let combined = library_kit("endl_crossed", &crossed);
        let error = refused(&combined, "tt");
        assert!(
            error.contains(&at(&combined, "combined.lib.spice", 8)) && error.contains("closes section tt"),
            "{error}"
        );
    }

    #[test]
    fn section_twice_fails() {
        let twice = format!("{LIBRARY}.lib tt\n.endl tt\n");
        let combined = library_kit("section_twice", &twice);
        let error = refused(&combined, "tt");
        assert!(error.contains(&at(&combined, "combined.lib.spice", 13)) && error.contains("after line 2"), "{error}");
    }

    #[test]
    fn section_line_a_subset_drops_fails() {
        let library = LIBRARY.replace(".include models.spice", ".option scale=1.0u\n.include models.spice");
        let combined = library_kit("option", &library);
        let error = refused(&combined, "tt");
        assert!(error.contains(&at(&combined, "combined.lib.spice", 7)) && error.contains(".option scale"), "{error}");

        let library =
            LIBRARY.replace("+ mismatch_factor=1\n\n.include parameters.spice", ".include parameters.spice\n+ x=1");
        let combined = library_kit("continuation", &library);
        let error = refused(&combined, "tt");
        assert!(error.contains(&at(&combined, "combined.lib.spice", 5)) && error.contains("+ x=1"), "{error}");
    }

    // GARBLED MODEL FILES

    fn models_refused(name: &str, models: &str, line: usize, words: &str) {
        let combined =
            kit(name, &[("combined.lib.spice", LIBRARY), ("parameters.spice", PARAMETERS), ("models.spice", models)]);
        let error = refused(&combined, "tt");
        assert!(error.contains(&at(&combined, "models.spice", line)) && error.contains(words), "{name}: {error}");
    }

    #[test]
    fn unterminated_subcircuit_fails() {
        let before_next = format!("{}{OTHER}{PFET}", NFET.replace(".ends dev_n\n", ""));
        models_refused("ends_next", &before_next, 1, "before the .subckt other of line 3");

        let at_end = format!("{NFET}{}", PFET.replace(".ends dev_p\n", ""));
        models_refused("ends_end", &at_end, 4, "end of the file");
    }

    // A whole copy in a later file must not cover for a broken one.
    #[test]
    fn unterminated_subcircuit_fails_beside_a_whole_copy() {
        let library = LIBRARY.replace(".include models.spice", ".include models.spice\n.include whole.spice");
        let broken = format!("{}{PFET}", NFET.replace(".ends dev_n\n", ""));
        let combined = kit(
            "ends_copy",
            &[
                ("combined.lib.spice", &library),
                ("parameters.spice", PARAMETERS),
                ("models.spice", &broken),
                ("whole.spice", NFET),
            ],
        );
        let error = refused(&combined, "tt");
        assert!(error.contains(&at(&combined, "models.spice", 1)) && error.contains("dev_n has no .ends"), "{error}");
    }

    #[test]
    fn stray_or_crossed_ends_fails() {
        models_refused("ends_stray", &format!("{NFET}.ends\n{PFET}"), 4, "no open .subckt");
        models_refused(
            "ends_crossed",
            &format!("{}{PFET}", NFET.replace(".ends dev_n", ".ends dev_p")),
            3,
            "closes subcircuit dev_n",
        );
        models_refused("subckt_unnamed", &format!(".subckt\n{NFET}{PFET}"), 1, "names no subcircuit");
    }

    #[test]
    fn library_statement_in_a_model_file_fails() {
        models_refused("lib_call", &format!("{NFET}.lib other.spice tt\n{PFET}"), 4, "is not followed");
    }

    #[test]
    fn self_include_fails() {
        models_refused("self_include", &format!("{NFET}.include models.spice\n{PFET}"), 4, "includes itself");
    }

    // Copies that differ fail, in either order of the files, and equal copies are one.
    #[test]
    fn subcircuit_twice_fails_only_when_the_copies_differ() {
        let library = LIBRARY.replace(".include models.spice", ".include models.spice\n.include again.spice");
        let changed = NFET.replace("l=1", "l=2");
        for (first, second) in [(NFET, changed.as_str()), (changed.as_str(), NFET)] {
            let combined = kit(
                "twice",
                &[
                    ("combined.lib.spice", &library),
                    ("parameters.spice", PARAMETERS),
                    ("models.spice", &format!("{first}{PFET}")),
                    ("again.spice", &format!("* again\n{second}")),
                ],
            );
            let error = refused(&combined, "tt");
            assert!(
                error.contains(&at(&combined, "again.spice", 2)) && error.contains(&at(&combined, "models.spice", 1)),
                "{error}"
            );
        }

        let combined = kit(
            "twice_equal",
            &[
                ("combined.lib.spice", &library),
                ("parameters.spice", PARAMETERS),
                ("models.spice", &format!("{NFET}{PFET}")),
                ("again.spice", &format!("* again\n{NFET}")),
            ],
        );
        assert_eq!(cut_section(&combined, "tt", &wanted()).unwrap().models, format!("{NFET}\n{PFET}\n"));
    }

    #[test]
    fn concurrent_first_writes_all_succeed() {
        let folder = std::env::temp_dir().join(format!("upkeep_subset_concurrent_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("subset.spice");
        let text = "* subset line\n".repeat(200_000);

        // A barrier starts every writer at once, so that their temporary files overlap.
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
