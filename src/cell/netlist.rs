use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::process::Process;
use crate::variation::Instance;

// PORTS

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortKind {
    Power,
    Ground,
    Input,
    Output,
}

const SUPPLY_PORTS: [(&str, PortKind); 4] =
    [("VPWR", PortKind::Power), ("VPB", PortKind::Power), ("VGND", PortKind::Ground), ("VNB", PortKind::Ground)];

/// Both cell templates name this supply node and source.
pub const SUPPLY_NODE: &str = "vpwr";
pub const SUPPLY_SOURCE: &str = "vsupply";
pub const TOP_INSTANCE: &str = "xdut";

// TRANSISTORS

/// Widths and lengths are in um, the kit's scaled unit.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub model: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width_um: f64,
    pub length_um: f64,
    pub mult: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub kinds: Vec<PortKind>,
    pub block: String,
    pub transistors: Vec<Transistor>,
}

impl Netlist {
    pub fn read(path: &Path, cell: &str) -> Result<Netlist> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("cell netlists {} can't be read", path.display()))?;
        Netlist::parse(&text, cell).with_context(|| format!("cell netlists {}", path.display()))
    }

    pub fn parse(text: &str, cell: &str) -> Result<Netlist> {
        let lines = joined_lines(text);
        let start = lines
            .iter()
            .position(|line| {
                let mut words = line.split_whitespace();
                words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
            })
            .with_context(|| format!("the netlists hold no subcircuit {cell}"))?;
        let length = lines[start..]
            .iter()
            .position(|line| line.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".ends")))
            .with_context(|| format!("subcircuit {cell} has no .ends"))?;
        let body = &lines[start..=start + length];

        let ports: Vec<String> = body[0].split_whitespace().skip(2).map(str::to_string).collect();
        if ports.iter().any(|port| port.contains('=')) {
            bail!("subcircuit {cell} has parameters on its .subckt line");
        }

        let mut transistors = Vec::new();
        for line in &body[1..body.len() - 1] {
            let trimmed = line.trim();
            if trimmed.is_empty() || trimmed.starts_with('*') {
                continue;
            }
            transistors.push(transistor(trimmed).with_context(|| format!("subcircuit {cell}"))?);
        }
        if transistors.is_empty() {
            bail!("subcircuit {cell} holds no transistor");
        }

        let kinds = ports
            .iter()
            .map(|port| port_kind(port, &transistors))
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("subcircuit {cell}"))?;
        let mut block = String::new();
        for line in body {
            block.push_str(line);
            block.push('\n');
        }
        Ok(Netlist { cell: cell.to_string(), ports, kinds, block, transistors })
    }

    pub fn inputs(&self) -> Vec<String> {
        self.ports_of(PortKind::Input)
    }

    pub fn outputs(&self) -> Vec<String> {
        self.ports_of(PortKind::Output)
    }

    fn ports_of(&self, kind: PortKind) -> Vec<String> {
        self.ports.iter().zip(&self.kinds).filter(|(_, k)| **k == kind).map(|(p, _)| p.clone()).collect()
    }

    pub fn instance_line(&self) -> String {
        let mut line = TOP_INSTANCE.to_ascii_uppercase();
        for (port, kind) in self.ports.iter().zip(&self.kinds) {
            line.push(' ');
            match kind {
                PortKind::Power => line.push_str(SUPPLY_NODE),
                PortKind::Ground => line.push('0'),
                PortKind::Input | PortKind::Output => line.push_str(&node(port)),
            }
        }
        line.push(' ');
        line.push_str(&self.cell);
        line
    }

    pub fn device_path(&self, transistor: &Transistor) -> String {
        format!("m.{TOP_INSTANCE}.{}.m{}", transistor.name.to_ascii_lowercase(), transistor.model.to_ascii_lowercase())
    }

    pub fn device_names(&self, process: &Process) -> Result<Vec<String>> {
        self.transistors
            .iter()
            .map(|transistor| {
                process
                    .devices
                    .iter()
                    .find(|device| device.subcircuit == transistor.model)
                    .map(|device| device.name.clone())
                    .with_context(|| {
                        format!(
                            "cell {} uses {}, which the process file has no device for",
                            self.cell, transistor.model
                        )
                    })
            })
            .collect()
    }

    pub fn instances(&self, process: &Process) -> Result<Vec<Instance>> {
        let devices = self.device_names(process)?;
        Ok(self
            .transistors
            .iter()
            .zip(devices)
            .map(|(transistor, device)| Instance {
                path: self.device_path(transistor),
                device,
                length_um: transistor.length_um,
            })
            .collect())
    }
}

pub fn node(port: &str) -> String {
    port.to_ascii_lowercase()
}

pub fn source(port: &str) -> String {
    format!("v{}", port.to_ascii_lowercase())
}

// PARSING

fn joined_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match line.trim_start().strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.last_mut().expect("a line to continue");
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

fn transistor(line: &str) -> Result<Transistor> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let name = words[0];
    if !name.starts_with(['X', 'x']) {
        bail!("line `{line}` is not a call of a device subcircuit");
    }
    let (nodes, parameters): (Vec<&str>, Vec<&str>) = words[1..].iter().partition(|word| !word.contains('='));
    let [drain, gate, source, body, model] = nodes.as_slice() else {
        bail!("line `{line}` does not have four nodes and a model");
    };
    let optional = |key: &str| -> Result<Option<f64>> {
        parameters
            .iter()
            .find_map(|p| p.split_once('=').filter(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| v))
            .map(|text| spice_number(text).with_context(|| format!("line `{line}`")))
            .transpose()
    };
    let parameter =
        |key: &str| -> Result<f64> { optional(key)?.with_context(|| format!("line `{line}` has no {key}")) };
    let mult = optional("mult")?;
    if let Some(mult) = mult {
        if !(mult.is_finite() && mult > 0.0) {
            bail!("line `{line}` has mult {mult}, which must be above zero");
        }
    }
    Ok(Transistor {
        name: name.to_string(),
        model: model.to_string(),
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        body: body.to_string(),
        width_um: parameter("w")?,
        length_um: parameter("l")?,
        mult,
    })
}

/// The kit writes geometry as `420000u`, which under its `scale=1.0u` is 0.42 um.
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let value: f64 = number.parse().with_context(|| format!("`{text}` is not a number"))?;
    let factor = match suffix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        "g" => 1e9,
        _ => bail!("`{text}` has an unknown scale suffix"),
    };
    Ok(value * factor)
}

/// A signal port that reaches both gates and diffusions, or neither, can't be told from the
/// netlist and fails.
fn port_kind(port: &str, transistors: &[Transistor]) -> Result<PortKind> {
    if let Some((_, kind)) = SUPPLY_PORTS.iter().find(|(name, _)| *name == port) {
        return Ok(*kind);
    }
    let on_gate = transistors.iter().any(|t| t.gate == port);
    let on_diffusion = transistors.iter().any(|t| t.drain == port || t.source == port);
    if transistors.iter().any(|t| t.body == port) {
        bail!("signal port {port} reaches a transistor body");
    }
    match (on_gate, on_diffusion) {
        (true, false) => Ok(PortKind::Input),
        (false, true) => Ok(PortKind::Output),
        (true, true) => bail!("port {port} reaches both gates and diffusions, so its direction is unknown"),
        (false, false) => bail!("port {port} reaches no transistor"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAND: &str = "\
* test netlist
.subckt test_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";

    #[test]
    fn reads_ports_devices_and_directions() {
        let netlist = Netlist::parse(NAND, "test_nand2").unwrap();
        assert_eq!(netlist.inputs(), ["A", "B"]);
        assert_eq!(netlist.outputs(), ["Y"]);
        assert_eq!(netlist.transistors.len(), 4);
        assert!((netlist.transistors[1].width_um - 1.0).abs() < 1e-12);
        assert!((netlist.transistors[2].width_um - 0.65).abs() < 1e-12);
        assert!((netlist.transistors[3].length_um - 0.15).abs() < 1e-12);
        assert_eq!(netlist.transistors[0].mult, None);
        assert_eq!(netlist.instance_line(), "XDUT a b 0 0 vpwr vpwr y test_nand2");
        assert_eq!(netlist.device_path(&netlist.transistors[2]), "m.xdut.x2.msky130_fd_pr__nfet_01v8");
    }

    #[test]
    fn missing_cell_or_garbled_line_fails() {
        assert!(Netlist::parse(NAND, "test_nor2").is_err());
        assert!(Netlist::parse(&NAND.replace(".ends", ""), "test_nand2").is_err());
        assert!(Netlist::parse(&NAND.replace("w=650000u l=150000u\nX3", "w=65x l=150000u\nX3"), "test_nand2").is_err());
        assert!(Netlist::parse(&NAND.replace("X3 mid B", "X3 mid"), "test_nand2").is_err());
    }

    #[test]
    fn mult_is_read_where_given() {
        let text = NAND.replace(
            "X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u",
            "X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 mult=2 w=650000u",
        );
        let netlist = Netlist::parse(&text, "test_nand2").unwrap();
        assert_eq!(netlist.transistors[3].mult, Some(2.0));
        assert_eq!(netlist.transistors[2].mult, None);
        for garbled in ["mult=0", "mult=x", "mult=-1"] {
            let text = NAND.replace(
                "X3 mid B VGND VNB sky130_fd_pr__nfet_01v8",
                &format!("X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 {garbled}"),
            );
            assert!(Netlist::parse(&text, "test_nand2").is_err(), "{garbled}");
        }
    }

    #[test]
    fn pass_gate_input_fails() {
        let text = NAND.replace("X3 mid B VGND", "X3 mid B A");
        let error = format!("{:#}", Netlist::parse(&text, "test_nand2").unwrap_err());
        assert!(error.contains("port A reaches both"), "{error}");
    }

    #[test]
    fn spice_numbers_carry_their_suffix() {
        assert!((spice_number("420000u").unwrap() - 0.42).abs() < 1e-12);
        assert!((spice_number("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert!((spice_number("2.5meg").unwrap() - 2.5e6).abs() < 1e-6);
        assert!(spice_number("1q").is_err());
        assert!(spice_number("u").is_err());
    }
}
