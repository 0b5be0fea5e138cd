use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use super::subset::Subset;

pub const SHIFTED_PREFIX: &str = "upkeep_shifted__";
/// In V, replacing the kit's whole `delvto` expression, so it carries the kit's nominal too
pub const DELVTO_PARAMETER: &str = "upkeep_delvto";
pub const MOBILITY_PARAMETER: &str = "upkeep_mulu0";

pub fn shifted_name(subcircuit: &str) -> String {
    format!("{SHIFTED_PREFIX}{subcircuit}")
}

// KIT BLOCK

fn first_word(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

/// The lines from `.subckt NAME` to its `.ends`, which must be there exactly once.
fn kit_block<'a>(devices: &'a str, subcircuit: &str) -> Result<Vec<&'a str>> {
    let lines: Vec<&str> = devices.lines().collect();
    let starts: Vec<usize> = (0..lines.len())
        .filter(|&index| {
            let mut words = lines[index].split_whitespace();
            words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
                && words.next().is_some_and(|word| word.eq_ignore_ascii_case(subcircuit))
        })
        .collect();
    let start = match starts[..] {
        [start] => start,
        [] => bail!("the kit text holds no subcircuit {subcircuit}"),
        _ => bail!("the kit text holds subcircuit {subcircuit} {} times", starts.len()),
    };
    let length = lines[start + 1..]
        .iter()
        .position(|line| matches!(first_word(line).as_str(), ".ends" | ".subckt"))
        .with_context(|| format!("subcircuit {subcircuit} has no .ends"))?;
    let end = start + 1 + length;
    if first_word(lines[end]) != ".ends" {
        bail!("subcircuit {subcircuit} has a .subckt inside it, at line {}", end + 1);
    }
    Ok(lines[start..=end].to_vec())
}

fn names_parameter(line: &str, parameter: &str) -> bool {
    line.trim_start_matches('+')
        .split(|c: char| c.is_whitespace() || c == '=')
        .any(|word| word.eq_ignore_ascii_case(parameter))
}

fn first_parameter(line: &str) -> String {
    let words = line.trim_start_matches('+').split(|c: char| c.is_whitespace() || c == '=');
    words.filter(|word| !word.is_empty()).map(str::to_ascii_lowercase).next().unwrap_or_default()
}

/// Signs `=` outside braces
fn assignments(line: &str) -> usize {
    let mut depth = 0i32;
    let mut count = 0;
    for c in line.chars() {
        match c {
            '{' => depth += 1,
            '}' => depth -= 1,
            '=' if depth == 0 => count += 1,
            _ => {}
        }
    }
    count
}

/// The M element's line and its continuation lines, which may have comments and blank lines between them
fn element_lines(block: &[&str], subcircuit: &str) -> Result<Vec<usize>> {
    let elements: Vec<usize> =
        (0..block.len()).filter(|&index| block[index].trim_start().starts_with(['M', 'm'])).collect();
    let [element] = elements[..] else {
        bail!("subcircuit {subcircuit} holds {} M elements, where the copy needs one", elements.len());
    };
    let mut lines = vec![element];
    for (index, line) in block.iter().enumerate().skip(element + 1) {
        let trimmed = line.trim_start();
        if trimmed.starts_with('+') {
            lines.push(index);
        } else if !(trimmed.is_empty() || trimmed.starts_with('*')) {
            break;
        }
    }
    Ok(lines)
}

// COPY

/// The kit's subcircuit under the shifted name, whose M element takes `delvto` and `mulu0`
/// from two new subcircuit parameters. A kit text without exactly one `delvto` line of its
/// own in the M element fails.
pub fn shifted_copy(devices: &str, subcircuit: &str) -> Result<String> {
    let block = kit_block(devices, subcircuit)?;
    let element = element_lines(&block, subcircuit)?;
    let holding: Vec<usize> =
        element.iter().copied().filter(|&index| names_parameter(block[index], "delvto")).collect();
    let delvto = match holding[..] {
        [index] => index,
        [] => bail!("the M element of {subcircuit} has no delvto line"),
        _ => bail!("the M element of {subcircuit} has {} delvto lines, where the copy replaces one", holding.len()),
    };
    let line = block[delvto].trim_start();
    let own_line = line.starts_with('+') && first_parameter(line) == "delvto" && assignments(line) == 1;
    if !own_line {
        bail!("the delvto of {subcircuit} shares its line with other parameters: `{}`", block[delvto].trim());
    }
    if element.iter().any(|&index| names_parameter(block[index], "mulu0")) {
        bail!("the M element of {subcircuit} sets mulu0 already, so the copy can't add its own");
    }

    let name = shifted_name(subcircuit);
    let mut text = String::new();
    for (index, line) in block.iter().enumerate() {
        if index == 0 {
            let words: Vec<&str> = line.split_whitespace().collect();
            let rest = words[2..].join(" ");
            text.push_str(&format!(".subckt {name} {rest} {DELVTO_PARAMETER}=0 {MOBILITY_PARAMETER}=1\n"));
        } else if index == block.len() - 1 {
            text.push_str(&format!(".ends {name}\n"));
        } else if index == delvto {
            text.push_str(&format!("+ delvto = {{{DELVTO_PARAMETER}}}\n+ mulu0 = {{{MOBILITY_PARAMETER}}}\n"));
        } else {
            text.push_str(line);
            text.push('\n');
        }
    }
    Ok(text)
}

/// The subset's devices file, which holds the kit's subcircuit text unchanged
pub fn devices_file(subset: &Subset) -> Result<PathBuf> {
    let text = fs::read_to_string(&subset.path)
        .with_context(|| format!("model subset {} can't be read", subset.path.display()))?;
    let included: Vec<PathBuf> = text
        .lines()
        .filter(|line| first_word(line).starts_with(".inc"))
        .filter_map(|line| line.split_whitespace().nth(1))
        .map(|target| PathBuf::from(target.trim_matches('"')))
        .filter(|path| {
            path.file_name().and_then(|name| name.to_str()).is_some_and(|name| name.ends_with("_devices.spice"))
        })
        .collect();
    match &included[..] {
        [path] => Ok(path.clone()),
        _ => bail!("model subset {} includes {} devices files, not one", subset.path.display(), included.len()),
    }
}

/// One file with the shifted copy of every named subcircuit
pub fn write_shifted(subset: &Subset, subcircuits: &[String], folder: &Path) -> Result<PathBuf> {
    let devices_path = devices_file(subset)?;
    let devices = fs::read_to_string(&devices_path)
        .with_context(|| format!("devices file {} can't be read", devices_path.display()))?;
    let mut text =
        format!("* Shifted copies of the kit's subcircuits in {}, written by upkeep-sigma\n", devices_path.display());
    for subcircuit in subcircuits {
        text.push_str(&shifted_copy(&devices, subcircuit).with_context(|| format!("{}", devices_path.display()))?);
        text.push('\n');
    }
    fs::create_dir_all(folder).with_context(|| format!("run folder {} can't be made", folder.display()))?;
    let path = folder.join(format!("shifted_{}.spice", subset.section));
    fs::write(&path, text).with_context(|| format!("{} can't be written", path.display()))?;
    path.canonicalize().with_context(|| format!("{} can't be resolved", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: &str = "\
.subckt  dev_n  d g s b  mult=1
+ 
.param  l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Mdev_n  d g s b nshort_model l = {l} w = {w}
* + mulu0  = sw_u0
+ delvto = {swx_vth*(0.008*8/l+0.992)}
* + mulvsat = sw_vsat

.model nshort_model.0 nmos level = 54
+ lmin = 1.45e-07 lmax = 1.55e-07
.ends dev_n

.subckt dev_p d g s b mult=1
Mdev_p d g s b pshort_model l = {l} w = {w}
+ delvto = {sw_vth0_p}
.ends dev_p
";

    const SHIFTED: &str = "\
.subckt upkeep_shifted__dev_n d g s b mult=1 upkeep_delvto=0 upkeep_mulu0=1
+ 
.param  l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Mdev_n  d g s b nshort_model l = {l} w = {w}
* + mulu0  = sw_u0
+ delvto = {upkeep_delvto}
+ mulu0 = {upkeep_mulu0}
* + mulvsat = sw_vsat

.model nshort_model.0 nmos level = 54
+ lmin = 1.45e-07 lmax = 1.55e-07
.ends upkeep_shifted__dev_n
";

    fn refused(text: &str, subcircuit: &str) -> String {
        format!("{:#}", shifted_copy(text, subcircuit).unwrap_err())
    }

    #[test]
    fn copy_makes_exactly_the_listed_edits() {
        assert_eq!(shifted_copy(KIT, "dev_n").unwrap(), SHIFTED);
        let other = shifted_copy(KIT, "dev_p").unwrap();
        assert!(other.starts_with(".subckt upkeep_shifted__dev_p d g s b mult=1 upkeep_delvto=0 upkeep_mulu0=1\n"));
        assert!(other.contains("+ delvto = {upkeep_delvto}\n+ mulu0 = {upkeep_mulu0}\n.ends upkeep_shifted__dev_p\n"));
    }

    #[test]
    fn kit_text_without_one_delvto_line_fails() {
        let none = KIT.replace("+ delvto = {swx_vth*(0.008*8/l+0.992)}\n", "");
        assert!(refused(&none, "dev_n").contains("no delvto line"));
        let commented = KIT.replace("+ delvto = {swx_vth", "* + delvto = {swx_vth");
        assert!(refused(&commented, "dev_n").contains("no delvto line"));
        let two = KIT.replace("* + mulvsat = sw_vsat", "+ delvto = {0.01}");
        assert!(refused(&two, "dev_n").contains("2 delvto lines"));
        let on_element = KIT.replace("l = {l} w = {w}\n* + mulu0", "l = {l} w = {w} delvto = 0\n* + mulu0");
        assert!(refused(&on_element, "dev_n").contains("2 delvto lines"));
        let shared = KIT.replace("+ delvto = {swx_vth", "+ nf = 1 delvto = {swx_vth");
        assert!(refused(&shared, "dev_n").contains("shares its line"));
    }

    #[test]
    fn delvto_outside_the_element_does_not_count() {
        let before = KIT.replace("+ swx_vth = {", "+ delvto_note = 0 swx_vth = {");
        assert!(shifted_copy(&before, "dev_n").is_ok());
        let after = KIT.replace(".model nshort_model.0 nmos level = 54", "Rdelvto a b 1\n.model nshort_model.0 nmos");
        assert!(shifted_copy(&after, "dev_n").is_ok());
    }

    #[test]
    fn kit_mulu0_or_a_broken_block_fails() {
        let mobility = KIT.replace("* + mulu0  = sw_u0", "+ mulu0  = sw_u0");
        assert!(refused(&mobility, "dev_n").contains("sets mulu0 already"));
        assert!(refused(KIT, "dev_q").contains("no subcircuit dev_q"));
        let twice = format!("{KIT}.subckt dev_p d g s b\n.ends\n");
        assert!(refused(&twice, "dev_p").contains("2 times"));
        let open = KIT.replace(".ends dev_p\n", "");
        assert!(refused(&open, "dev_p").contains("no .ends"));
        let unclosed = KIT.replace(".ends dev_n\n", "");
        assert!(refused(&unclosed, "dev_n").contains(".subckt inside it"));
        let two_elements = KIT.replace("* + mulvsat = sw_vsat", "Mextra d g s b nshort_model");
        assert!(refused(&two_elements, "dev_n").contains("2 M elements"));
    }

    #[test]
    fn kit_subcircuits_are_copied() {
        let process = crate::process::Process::load(&crate::process::default_path()).unwrap();
        let subset = super::super::subset::write_subset(&process, "tt").unwrap();
        let devices = fs::read_to_string(devices_file(&subset).unwrap()).unwrap();
        for subcircuit in &process.subcircuits {
            let copy = shifted_copy(&devices, subcircuit).unwrap();
            let kit = kit_block(&devices, subcircuit).unwrap();
            assert_eq!(copy.lines().count(), kit.len() + 1, "{subcircuit}");
            let changed = copy.lines().filter(|line| !kit.contains(line)).count();
            assert_eq!(changed, 4, "{subcircuit}");
        }
    }
}
