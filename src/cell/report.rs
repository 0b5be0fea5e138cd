use std::fmt::Write;
use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use super::arcs::Arc;
use super::refine::{Miss, MAX_ROUNDS, NOMINAL_BOUND, SIGMA_BOUND};
use super::sigma::{response_parts, GroupParameter, DROPPED_SHARE};
use super::Report;
use crate::listed;

// EARLIER LANDING

/// Cell runs and CPU of each cell from one run of an earlier landing
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Before {
    pub commit: String,
    /// How the figures were taken
    pub run: String,
    pub cell: Vec<BeforeCell>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BeforeCell {
    pub name: String,
    pub runs: usize,
    /// In s
    pub cpu: f64,
}

impl Before {
    pub fn read(path: &Path) -> Result<Before> {
        let text = fs::read_to_string(path).with_context(|| format!("{} can't be read", path.display()))?;
        let before: Before = toml::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
        for cell in &before.cell {
            if cell.runs == 0 || !(cell.cpu.is_finite() && cell.cpu > 0.0) {
                bail!("{} gives {} {} runs and {} s of CPU", path.display(), cell.name, cell.runs, cell.cpu);
            }
        }
        Ok(before)
    }

    pub fn cell(&self, name: &str) -> Result<&BeforeCell> {
        self.cell.iter().find(|cell| cell.name == name).with_context(|| format!("holds no cell {name}"))
    }
}

/// To the nanometre, so that 790000u read from a netlist prints as 0.79
fn microns(value: f64) -> f64 {
    (value * 1e3).round() / 1e3
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn size(grid: &super::grids::Grid) -> String {
    format!("{} x {}", grid.index_1.len(), grid.index_2.len())
}

fn largest_left(miss: &Option<Miss>) -> String {
    match miss {
        Some(miss) => miss.describe(),
        None => "none probed".to_string(),
    }
}

/// Arcs whose sigma probes were refused a fourth round, each with its cell and miss
pub fn refused_rounds(reports: &[&Report]) -> Vec<String> {
    reports
        .iter()
        .flat_map(|report| {
            report.arcs.iter().zip(&report.refinements).filter_map(|(arc, refinement)| {
                refinement.refused.as_ref().map(|round| format!("{} {}: {}", report.cell, arc.name(), round.describe()))
            })
        })
        .collect()
}

/// A sigma miss at a probe, in the form of a listed step's result file
fn listed_miss(cell: &str, arc: &Arc, miss: &Miss, figure_note: &str) -> Result<listed::Miss> {
    let (figure, label) = response_parts(&miss.response)?;
    let state = match label.strip_prefix(&arc.label()).map(str::trim) {
        Some("") => String::new(),
        Some(when) => when
            .strip_prefix('(')
            .and_then(|when| when.strip_suffix(')'))
            .with_context(|| format!("the state of `{}` is not in parentheses", miss.response))?
            .to_string(),
        None => bail!("`{}` does not belong to arc {}", miss.response, arc.label()),
    };
    Ok(listed::Miss {
        cell: cell.to_string(),
        arc: arc.name(),
        state,
        figure: format!("{figure}{figure_note}"),
        slew: Some(miss.slew),
        load: Some(miss.load),
        relative: 100.0 * (miss.interpolated - miss.simulated) / miss.simulated.abs(),
        difference: (miss.interpolated - miss.simulated) * 1e12,
        unit: "ps".to_string(),
    })
}

/// What made a cells run miss its bound: each refused sigma round with the worst miss of the
/// cell that asked for it, and each centre that the reduced and the full probe decide
/// differently, with the full probe's miss
pub fn listed_misses(reports: &[&Report]) -> Result<Vec<listed::Miss>> {
    let mut misses = Vec::new();
    for report in reports {
        for ((arc, refinement), probes) in report.arcs.iter().zip(&report.refinements).zip(&report.probes) {
            if let Some(refusal) = &refinement.refused {
                misses.push(listed_miss(&report.cell, arc, &refusal.miss, "")?);
            }
            for comparison in probes.comparisons.iter().filter(|comparison| !comparison.same_decision()) {
                let note = format!(", decided otherwise on {} of {} parameters", comparison.kept, comparison.varied);
                misses.push(listed_miss(&report.cell, arc, &comparison.full, &note)?);
            }
        }
    }
    Ok(misses)
}

/// Centres where the reduced and the full probe decide differently, over all arcs
pub fn differing_decisions(reports: &[&Report]) -> usize {
    reports
        .iter()
        .flat_map(|report| &report.probes)
        .flat_map(|probes| &probes.comparisons)
        .filter(|comparison| !comparison.same_decision())
        .count()
}

pub fn cells_report(corner: &str, command: &str, reports: &[&Report], before: Option<&Before>) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "# Cells at {corner}\n");
    let _ = writeln!(text, "Generated by `{command}`, beside the Liberty file it wrote.\n");

    // RUNS
    let _ = writeln!(text, "## Runs\n");
    let _ = writeln!(
        text,
        "A cell run is one nominal transient or one shifted copy of a sigma deck, whose copies share one transient.\n"
    );
    let _ = writeln!(
        text,
        "| cell | cell runs | deck loads | retries | transistor groups | parameters varied | not drawn by the kit | zero spread |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for report in reports {
        let not_drawn = report.skipped.iter().filter(|p| !p.drawn).count();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {not_drawn} | {} |",
            short(&report.cell),
            report.transients,
            report.loads,
            report.retries,
            report.groups.len(),
            report.parameters.len(),
            report.skipped.len() - not_drawn
        );
    }

    // COST
    let _ = writeln!(text, "\n## Cost\n");
    let _ = writeln!(
        text,
        "CPU is that of the worker processes that ran the cell's arcs, from the process clock of each. The \
         nominal and sigma columns are the CPU of the transients alone. These are benchmark figures and gate \
         nothing."
    );
    if let Some(before) = before {
        let _ = writeln!(text, "The earlier figures come from one run at commit {}, {}", before.commit, before.run);
    }
    let _ = writeln!(text);
    let mut header =
        "| cell | cell runs | CPU | nominal transients | their CPU | sigma copies | their CPU |".to_string();
    let mut rule = "|---|---|---|---|---|---|---|".to_string();
    if let Some(before) = before {
        header.push_str(&format!(" cell runs at {} | CPU at {} | CPU ratio |", before.commit, before.commit));
        rule.push_str("---|---|---|");
    }
    let _ = writeln!(text, "{header}\n{rule}");
    for report in reports {
        let cost = &report.cost;
        let mut line = format!(
            "| {} | {} | {:.0} s | {} | {:.0} s | {} | {:.0} s |",
            short(&report.cell),
            report.transients,
            report.cpu,
            cost.nominal_transients,
            cost.nominal_cpu,
            cost.sigma_transients,
            cost.sigma_cpu
        );
        if let Some(before) = before {
            let earlier = before.cell(&report.cell)?;
            line.push_str(&format!(" {} | {:.0} s | {:.2} |", earlier.runs, earlier.cpu, report.cpu / earlier.cpu));
        }
        let _ = writeln!(text, "{line}");
    }

    // TRANSISTOR GROUPS
    let _ = writeln!(text, "\n## Transistor groups\n");
    let _ = writeln!(
        text,
        "Parallel fingers that share gate, source and drain in either order, bulk, device type, size and mult \
         form one group, which moves as one by plus and minus sigma over the square root of its finger count. \
         Each finger's sigma is the local spread of its device type and size. A parameter that the kit's \
         mismatch section does not draw is not varied, and neither is one whose solved spread is zero.\n"
    );
    let _ = writeln!(text, "| cell | group | fingers | device | size | varied | not drawn by the kit | zero spread |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for report in reports {
        for (index, group) in report.groups.iter().enumerate() {
            let names = |list: &[GroupParameter], keep: fn(&GroupParameter) -> bool| {
                let found: Vec<&str> =
                    list.iter().filter(|p| p.group == index && keep(p)).map(|p| p.local.as_str()).collect();
                if found.is_empty() {
                    "none".to_string()
                } else {
                    found.join(", ")
                }
            };
            let size = match group.mult {
                Some(mult) => format!("{} x {} um, mult {mult}", microns(group.width_um), microns(group.length_um)),
                None => format!("{} x {} um", microns(group.width_um), microns(group.length_um)),
            };
            let fingers: Vec<&str> = group.fingers.iter().map(|f| f.name.as_str()).collect();
            let _ = writeln!(
                text,
                "| {} | {} | {} ({}) | {} | {size} | {} | {} | {} |",
                short(&report.cell),
                index + 1,
                group.fingers.len(),
                fingers.join(" "),
                group.device,
                names(&report.parameters, |_| true),
                names(&report.skipped, |p| !p.drawn),
                names(&report.skipped, |p| p.drawn)
            );
        }
    }

    // GRID REFINEMENT
    let _ = writeln!(text, "\n## Grid refinement\n");
    let _ = writeln!(
        text,
        "We compare the bilinear interpolation of the nominal tables with a simulated midpoint of every \
         interval in each axis and with the centre of every cell of the table. A midpoint that misses by \
         more than {} % and by more than {} ps joins the index. The four nominal tables of an arc and all its \
         side states share one refined index. Once the nominal tables hold, the centre of every cell is run \
         as a sigma point, and where the bilinear interpolation of any of the eight sigma tables of a side \
         state misses it by more than {} % and by more than {} ps, both midpoints of that cell join the index. \
         Both kinds share at most {MAX_ROUNDS} rounds per axis. Every entry of every table, nominal and sigma, \
         comes from a run at its own point.\n",
        100.0 * NOMINAL_BOUND.relative,
        NOMINAL_BOUND.absolute * 1e12,
        100.0 * SIGMA_BOUND.relative,
        SIGMA_BOUND.absolute * 1e12
    );
    let _ = writeln!(
        text,
        "A centre probe runs only the parameters that carry most of the variance at the four corners of its \
         cell. It leaves out those of smallest share while their summed share stays within {} % of every early \
         and late variance at every corner, and its corners are taken on the same parameters. The largest miss \
         left is the probe of the final grid that comes closest to its bound.\n",
        100.0 * DROPPED_SHARE
    );
    let _ = writeln!(
        text,
        "| cell | arc | kit grid | refined grid | gained for nominal | gained for sigma | rounds | nominal probes | sigma probes | on fewer parameters | largest nominal miss left | largest sigma miss left |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    let mut refused = Vec::new();
    for report in reports {
        for ((arc, refinement), probes) in report.arcs.iter().zip(&report.refinements).zip(&report.probes) {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} and {} | {} and {} | {} and {} | {} | {} | {} | {} | {} |",
                short(&report.cell),
                arc.name(),
                size(&refinement.base),
                size(&refinement.grid),
                refinement.gained[0],
                refinement.gained[1],
                refinement.sigma_gained[0],
                refinement.sigma_gained[1],
                refinement.rounds[0],
                refinement.rounds[1],
                refinement.probes,
                probes.sigma,
                probes.reduced,
                largest_left(&refinement.worst),
                largest_left(&refinement.sigma_worst)
            );
            if let Some(round) = &refinement.refused {
                refused.push(format!("- {} {}: {}.", short(&report.cell), arc.name(), round.describe()));
            }
        }
    }
    if !refused.is_empty() {
        let _ = writeln!(
            text,
            "\nThese arcs were refused a fourth round, and their sigma tables keep the grid of three rounds \
             with the sigma misses named above.\n\n{}",
            refused.join("\n")
        );
    }

    // COMPARISON
    if reports.iter().flat_map(|report| &report.probes).any(|probes| !probes.comparisons.is_empty()) {
        let _ = writeln!(text, "\n## Reduced centre probes against full ones\n");
        let _ = writeln!(
            text,
            "In this run every centre probe on fewer parameters also ran on all of them, and the reduced probe \
             decided the grid. A centre is decided alike where both probes pass the bound or both miss it. The \
             score is the miss in units of the bound.\n"
        );
        let _ = writeln!(
            text,
            "| cell | arc | centres compared | parameters kept | decided alike | decided differently | largest score difference |"
        );
        let _ = writeln!(text, "|---|---|---|---|---|---|---|");
        for report in reports {
            for (arc, probes) in report.arcs.iter().zip(&report.probes) {
                let comparisons = &probes.comparisons;
                let alike = comparisons.iter().filter(|c| c.same_decision()).count();
                let (kept, varied) = comparisons.iter().fold((0, 0), |sum, c| (sum.0 + c.kept, sum.1 + c.varied));
                let largest =
                    comparisons.iter().map(|c| (c.reduced.score() - c.full.score()).abs()).fold(0.0, f64::max);
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {kept} of {varied} | {alike} | {} | {largest:.3} |",
                    short(&report.cell),
                    arc.name(),
                    comparisons.len(),
                    comparisons.len() - alike
                );
            }
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::arcs::Sense;
    use crate::cell::function::TruthTable;
    use crate::cell::grids::Grid;
    use crate::cell::refine::{Refinement, Refusal};
    use crate::cell::{ArcProbes, Cost, ProbeComparison};
    use crate::variation::{Finger, TransistorGroup};

    fn group(device: &str, names: &[&str]) -> TransistorGroup {
        TransistorGroup {
            device: device.into(),
            width_um: 0.42,
            length_um: 0.15,
            mult: None,
            gate: "A".into(),
            ends: ["VGND".into(), "Y".into()],
            body: "VNB".into(),
            fingers: names.iter().map(|n| Finger { name: n.to_string(), path: String::new() }).collect(),
            sigma: vec![50.0, 0.0],
            drawn: vec![true, true],
        }
    }

    fn parameter(group: usize, parameter: usize, local: &str, step: f64) -> GroupParameter {
        GroupParameter { group, parameter, local: local.into(), name: format!("{local} of {group}"), step, drawn: true }
    }

    fn empty_report(arcs: Vec<Arc>, refinements: Vec<Refinement>, probes: Vec<ArcProbes>) -> Report {
        Report {
            cell: "sky130_fd_sc_hd__xnor2_1".into(),
            groups: Vec::new(),
            parameters: Vec::new(),
            skipped: Vec::new(),
            truth: TruthTable { inputs: vec![], outputs: vec![], values: vec![], leakage: vec![] },
            arcs,
            refinements,
            probes,
            states: Vec::new(),
            transients: 0,
            loads: 0,
            retries: 0,
            cost: Cost::default(),
            cpu: 0.0,
        }
    }

    fn xnor_arc(pin: &str, sense: Sense) -> Arc {
        Arc { output: "Y".into(), related_pin: pin.into(), sense, when: None, states: vec![0] }
    }

    fn sigma_miss(response: &str, simulated: f64, interpolated: f64) -> Miss {
        Miss { slew: 0.0878, load: 0.00507, response: response.into(), simulated, interpolated, bound: SIGMA_BOUND }
    }

    fn refinement(refused: Option<Refusal>) -> Refinement {
        let grid = Grid { index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.07] };
        Refinement {
            base: grid.clone(),
            grid,
            gained: [0, 0],
            sigma_gained: [0, 0],
            rounds: [3, 3],
            probes: 0,
            worst: None,
            sigma_worst: None,
            refused,
        }
    }

    #[test]
    fn refused_round_and_differing_probe_are_listed_and_exit_three() {
        let late = sigma_miss("ocv_sigma_cell_fall late of A->Y (!B)", 3.5e-12, 3.68e-12);
        let refusal = Refusal { slews: [0.053, 0.122], loads: [0.0042, 0.0059], axis: 0, miss: late };
        let reduced = sigma_miss("ocv_sigma_rise_transition early of B->Y", 2.0e-12, 2.05e-12);
        let full = sigma_miss("ocv_sigma_rise_transition early of B->Y", 2.0e-12, 2.3e-12);
        let comparison = ProbeComparison { kept: 3, varied: 10, reduced, full };
        let report = empty_report(
            vec![xnor_arc("A", Sense::Negative), xnor_arc("B", Sense::Positive)],
            vec![refinement(Some(refusal)), refinement(None)],
            vec![
                ArcProbes { sigma: 1, reduced: 0, comparisons: Vec::new() },
                ArcProbes { sigma: 1, reduced: 1, comparisons: vec![comparison] },
            ],
        );
        let misses = listed_misses(&[&report]).unwrap();
        assert_eq!(misses.len(), 2);
        let first = &misses[0];
        assert_eq!((first.arc.as_str(), first.state.as_str()), ("A->Y negative", "!B"));
        assert_eq!(first.figure, "ocv_sigma_cell_fall late");
        assert!((first.relative - 100.0 * 0.18 / 3.5).abs() < 1e-9 && (first.difference - 0.18).abs() < 1e-9);
        assert_eq!((first.slew, first.load, first.unit.as_str()), (Some(0.0878), Some(0.00507), "ps"));
        assert_eq!((misses[1].arc.as_str(), misses[1].state.as_str()), ("B->Y positive", ""));
        assert_eq!(misses[1].figure, "ocv_sigma_rise_transition early, decided otherwise on 3 of 10 parameters");
        assert!((misses[1].relative - 15.0).abs() < 1e-9);

        let run = |miss| listed::Misses { command: "cells".into(), cells: Vec::new(), copied: Vec::new(), miss };
        assert_eq!(run(misses).exit_status(), listed::MISSED_BOUND);
        assert_eq!(listed::MISSED_BOUND, 3);
        let held = empty_report(
            vec![xnor_arc("A", Sense::Negative)],
            vec![refinement(None)],
            vec![ArcProbes { sigma: 1, reduced: 0, comparisons: Vec::new() }],
        );
        assert_eq!(run(listed_misses(&[&held]).unwrap()).exit_status(), 0);
    }

    #[test]
    fn miss_of_another_arc_or_without_state_parentheses_fails() {
        let arc = xnor_arc("A", Sense::Negative);
        assert!(listed_miss("x", &arc, &sigma_miss("ocv_sigma_cell_fall late of B->Y (!A)", 1.0, 2.0), "").is_err());
        assert!(listed_miss("x", &arc, &sigma_miss("ocv_sigma_cell_fall late of A->Y !B", 1.0, 2.0), "").is_err());
        assert!(listed_miss("x", &arc, &sigma_miss("ocv_sigma_cell_fall late", 1.0, 2.0), "").is_err());
    }

    #[test]
    fn groups_are_listed_with_fingers_and_parameters() {
        let report = Report {
            cell: "sky130_fd_sc_hd__test_1".into(),
            groups: vec![
                group("nfet_01v8", &["X1", "X2"]),
                group("pfet_01v8_hvt", &["X0"]),
                group("nfet_01v8", &["X3"]),
            ],
            parameters: vec![
                parameter(0, 0, "Vfb", 35.0),
                parameter(1, 0, "Vfb", 20.0),
                parameter(1, 1, "mu0", 0.01),
                parameter(2, 0, "Vfb", 50.0),
            ],
            skipped: vec![parameter(0, 1, "mu0", 0.0), GroupParameter { drawn: false, ..parameter(2, 1, "mu0", 0.0) }],
            truth: TruthTable { inputs: vec![], outputs: vec![], values: vec![], leakage: vec![] },
            arcs: Vec::new(),
            refinements: Vec::new(),
            probes: Vec::new(),
            states: Vec::new(),
            transients: 10,
            loads: 2,
            retries: 0,
            cost: Cost { nominal_transients: 6, nominal_cpu: 1.0, sigma_transients: 4, sigma_cpu: 2.0 },
            cpu: 4.0,
        };
        let text = cells_report("tt_025C_1v80", "upkeep-sigma cells", &[&report], None).unwrap();
        assert!(text.contains("| test_1 | 10 | 2 | 0 | 3 | 4 | 1 | 1 |"), "{text}");
        assert!(text.contains("| test_1 | 1 | 2 (X1 X2) | nfet_01v8 | 0.42 x 0.15 um | Vfb | none | mu0 |"), "{text}");
        assert!(
            text.contains("| test_1 | 2 | 1 (X0) | pfet_01v8_hvt | 0.42 x 0.15 um | Vfb, mu0 | none | none |"),
            "{text}"
        );
        assert!(text.contains("| test_1 | 3 | 1 (X3) | nfet_01v8 | 0.42 x 0.15 um | Vfb | mu0 | none |"), "{text}");
    }

    #[test]
    fn earlier_landing_reads_and_a_missing_garbled_or_empty_file_fails() {
        let folder = std::env::temp_dir().join(format!("upkeep_before_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let good =
            "commit = \"a549163\"\nrun = \"one run\"\n\n[[cell]]\nname = \"clkinv_8\"\nruns = 1073\ncpu = 122.9\n";
        let cases = [
            ("good.toml", good.to_string(), None),
            ("garbled.toml", good.replace("runs = 1073", "rns = 1073"), Some("is garbled")),
            ("zero.toml", good.replace("runs = 1073", "runs = 0"), Some("0 runs")),
            ("negative.toml", good.replace("cpu = 122.9", "cpu = -1.0"), Some("-1 s of CPU")),
        ];
        for (name, text, says) in cases {
            let path = folder.join(name);
            fs::write(&path, text).unwrap();
            match says {
                None => {
                    let before = Before::read(&path).unwrap();
                    assert_eq!(before.cell("clkinv_8").unwrap().runs, 1073);
                    assert!(before.cell("xnor2_1").is_err());
                }
                Some(says) => {
                    let error = format!("{:#}", Before::read(&path).unwrap_err());
                    assert!(error.contains(says), "{name}: {error}");
                }
            }
        }
        let error = format!("{:#}", Before::read(&folder.join("missing.toml")).unwrap_err());
        assert!(error.contains("can't be read"), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }
}
