use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};

// Area in um^2
pub fn cell_area(lef_path: &Path, cell: &str) -> Result<f64> {
    let text =
        fs::read_to_string(lef_path).with_context(|| format!("LEF file {} can't be read", lef_path.display()))?;
    let (width, height) = macro_size(&text, cell).with_context(|| format!("LEF file {}", lef_path.display()))?;
    Ok(width * height)
}

// Width and height in um
pub fn macro_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    let words: Vec<&str> = text
        .lines()
        .map(|line| line.split('#').next().unwrap_or(""))
        .flat_map(|line| line.split_whitespace())
        .collect();

    let start = words
        .windows(2)
        .position(|pair| pair[0] == "MACRO" && pair[1] == cell)
        .with_context(|| format!("no MACRO {cell}"))?;
    let body = &words[start + 2..];
    let end = body
        .windows(2)
        .position(|pair| pair[0] == "END" && pair[1] == cell)
        .with_context(|| format!("MACRO {cell} has no END {cell}"))?;
    let body = &body[..end];

    let sizes: Vec<usize> = body.iter().enumerate().filter(|(_, word)| **word == "SIZE").map(|(at, _)| at).collect();
    let [at] = sizes[..] else {
        bail!("MACRO {cell} has {} SIZE statements, not one", sizes.len());
    };
    match body.get(at + 1..at + 5) {
        Some([width, "BY", height, ";"]) => {
            let width: f64 = width.parse().with_context(|| format!("SIZE of MACRO {cell} has width `{width}`"))?;
            let height: f64 = height.parse().with_context(|| format!("SIZE of MACRO {cell} has height `{height}`"))?;
            if !(width > 0.0 && height > 0.0) {
                bail!("SIZE of MACRO {cell} is {width} by {height}");
            }
            Ok((width, height))
        }
        _ => bail!("SIZE of MACRO {cell} does not read `SIZE w BY h ;`"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_lef() -> std::path::PathBuf {
        crate::process::pdk_root().unwrap().join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    }

    #[test]
    fn lef_area_of_clkinv_8() {
        let area = cell_area(&kit_lef(), "sky130_fd_sc_hd__clkinv_8").unwrap();
        assert!((area - 5.98 * 2.72).abs() < 1e-9 && (area - 16.2656).abs() < 1e-9, "{area}");
    }

    #[test]
    fn lef_cell_missing_fails() {
        let error = cell_area(&kit_lef(), "sky130_fd_sc_hd__clkinv_99").unwrap_err();
        let error = format!("{error:#}");
        assert!(
            error.contains("no MACRO sky130_fd_sc_hd__clkinv_99") && error.contains("sky130_fd_sc_hd.lef"),
            "{error}"
        );
    }

    #[test]
    fn lef_file_missing_fails() {
        let path = crate::process::pdk_root().unwrap().join("nokit/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        let error = cell_area(&path, "sky130_fd_sc_hd__clkinv_8").unwrap_err().to_string();
        assert!(error.contains("nokit") && error.contains("can't be read"), "{error}");
    }

    #[test]
    fn lef_garbled_size_fails() {
        let macro_text = "MACRO cell_x\n  CLASS CORE ;\n  SIZE 5.980 BY ;\n  PIN A\n  END A\nEND cell_x\n";
        assert!(macro_size(macro_text, "cell_x").is_err());
        let unended = "MACRO cell_x\n  SIZE 5.980 BY 2.720 ;\n";
        assert!(macro_size(unended, "cell_x").is_err());
        let twice = "MACRO cell_x\n  SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;\nEND cell_x\n";
        assert!(macro_size(twice, "cell_x").is_err());
        let good = "MACRO cell_x # comment\n  SIZE 0.460 BY 2.720 ;\nEND cell_x\n";
        assert_eq!(macro_size(good, "cell_x").unwrap(), (0.46, 2.72));
    }
}
