use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand, ValueEnum};

use upkeep_sigma::bpv::device_solve::{report, solve_corner};
use upkeep_sigma::bpv::local_solve::{self, local_proof, solve_local, PROOF_BATCH};
use upkeep_sigma::bpv::local_spreads::{local_path, LocalSpreads};
use upkeep_sigma::bpv::proof::{device_proof, gate, worst, ProofLine};
use upkeep_sigma::bpv::spreads::{global_path, Spreads};
use upkeep_sigma::cell::nominal;
use upkeep_sigma::cell::report::cells_report;
use upkeep_sigma::cell::{characterise, Setup};
use upkeep_sigma::device::{Bench, MEASURE_NAMES, MEASURE_UNITS};
use upkeep_sigma::kit::lef::cell_area;
use upkeep_sigma::kit::liberty::{pick_shipped, ShippedLiberty};
use upkeep_sigma::kit::subset::write_subset;
use upkeep_sigma::liberty::sample::sample_library;
use upkeep_sigma::liberty::writer::write_library;
use upkeep_sigma::liberty::{Conditions, Library};
use upkeep_sigma::pending;
use upkeep_sigma::process::{default_path, Process};
use upkeep_sigma::second::check as sigma_check;
use upkeep_sigma::spice::session;

#[derive(Parser)]
#[command(name = "upkeep-sigma", about = "Statistical timing regression bench for sky130_fd_sc_hd")]
struct Cli {
    /// Process file
    #[arg(long, global = true)]
    process: Option<PathBuf>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Writes the model subsets to the cache folder
    Subsets,
    /// Nominal device measures at a corner
    Devices {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
    },
    /// Solves global sigma(p) at a tt corner, or local sigma(p) of every size at a corner, into build/bpv
    Solve {
        #[arg(long, value_enum)]
        kind: Kind,
        #[arg(long)]
        corner: String,
    },
    /// Proofs of what was built
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// Characterises cells at one corner into a Liberty file with sigma tables
    Cells {
        #[arg(long)]
        corner: String,
        #[arg(long, required = true)]
        cell: Vec<String>,
        #[arg(long)]
        out: PathBuf,
    },
    /// The main job as far as it is built: both solves and device proofs at tt_025C_1v80, then the sample library
    Sample,
    /// Writes the writer tests' made-up sample library
    WriterSample {
        #[arg(long)]
        out: PathBuf,
    },
    /// Prints the pending list and fails on a key that may not stand on it
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
}

#[derive(Subcommand)]
enum Check {
    /// Monte Carlo on the solved spreads against the kit's target sigma(e)
    Device {
        #[arg(long, value_enum)]
        kind: Kind,
        #[arg(long)]
        corner: String,
    },
    /// Pin capacitance, leakage and internal energy of a built library against second simulations
    Nominal {
        #[arg(long)]
        corner: String,
        #[arg(long, required = true)]
        cell: Vec<String>,
        #[arg(long)]
        library: PathBuf,
    },
    /// Early and late sigma of a built library where they differ most, against a netlist route of its own
    Sigma {
        #[arg(long)]
        corner: String,
        #[arg(long, required = true)]
        cell: Vec<String>,
        #[arg(long)]
        library: PathBuf,
        /// Local spreads, by default build/bpv/local_CORNER.toml
        #[arg(long)]
        spreads: Option<PathBuf>,
    },
}

#[derive(Clone, Copy, PartialEq, Eq, ValueEnum)]
enum Kind {
    Global,
    Local,
}

const BPV_FOLDER: &str = "build/bpv";
const SAMPLE_CORNER: &str = "tt_025C_1v80";
const SAMPLE_CELLS: &[&str] =
    &["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"];
const SAMPLE_FOLDER: &str = "build/sample";
const REPORT_FOLDER: &str = "reports";

fn run_folder() -> PathBuf {
    PathBuf::from("build/run/worker-0")
}

fn command_line() -> String {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    format!("upkeep-sigma {}", arguments.join(" "))
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).with_context(|| format!("{} can't be made", folder.display()))?;
    }
    fs::write(path, text).with_context(|| format!("{} can't be written", path.display()))
}

fn main() -> ExitCode {
    match run() {
        Ok(code) => code,
        Err(error) => {
            eprintln!("error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run() -> Result<ExitCode> {
    let cli = Cli::parse();
    let process = Process::load(&cli.process.clone().unwrap_or_else(default_path))?;
    match cli.command {
        Command::Subsets => {
            for section in ["tt", "mc"] {
                let subset = write_subset(&process, section)?;
                println!("{}", subset.path.display());
            }
        }

        Command::Devices { corner } => {
            let corner = process.corner(&corner)?.clone();
            let subset = write_subset(&process, &corner.process)?;
            let mut session = session()?;
            for device in &process.devices {
                let bench = Bench::write(&process, device, &corner, &subset, &run_folder())?;
                session.load(&bench.deck)?;
                let measures = bench.measure(&mut session, &process, process.measure.gate_step)?;
                for ((name, unit), value) in MEASURE_NAMES.iter().zip(MEASURE_UNITS).zip(measures.e()) {
                    println!("{:<14} {:<7} {:>12.6} {}", device.name, name, value, unit);
                }
            }
        }

        Command::Solve { kind, corner } => solve(&process, kind, &corner, &command_line())?,

        Command::Check { check: Check::Device { kind, corner } } => {
            if !check_device(&process, kind, &corner)? {
                return Ok(ExitCode::FAILURE);
            }
        }

        Command::Check { check: Check::Nominal { corner, cell, library } } => {
            if !check_nominal(&process, &corner, &cell, &library)? {
                return Ok(ExitCode::FAILURE);
            }
        }

        Command::Check { check: Check::Sigma { corner, cell, library, spreads } } => {
            let spreads = spreads.unwrap_or_else(|| local_path(Path::new(BPV_FOLDER), &corner));
            if !check_sigma(&process, &corner, &cell, &library, &spreads)? {
                return Ok(ExitCode::FAILURE);
            }
        }

        Command::Cells { corner, cell, out } => cells(&process, &corner, &cell, &out, &command_line())?,

        Command::Sample => {
            for (kind, name) in [(Kind::Global, "global"), (Kind::Local, "local")] {
                solve(
                    &process,
                    kind,
                    SAMPLE_CORNER,
                    &format!("upkeep-sigma solve --kind {name} --corner {SAMPLE_CORNER}"),
                )?;
                if !check_device(&process, kind, SAMPLE_CORNER)? {
                    return Ok(ExitCode::FAILURE);
                }
            }
            let cells_named: Vec<String> = SAMPLE_CELLS.iter().map(|c| c.to_string()).collect();
            let command = format!(
                "upkeep-sigma cells --corner {SAMPLE_CORNER} {} --out {SAMPLE_FOLDER}",
                SAMPLE_CELLS.iter().map(|c| format!("--cell {c}")).collect::<Vec<_>>().join(" ")
            );
            cells(&process, SAMPLE_CORNER, &cells_named, Path::new(SAMPLE_FOLDER), &command)?;
        }

        Command::WriterSample { out } => {
            write(&out, &write_library(&sample_library())?)?;
            println!("wrote {}", out.display());
        }

        Command::Pending { file } => {
            let rows = pending::load(&file)?;
            let folder = file.parent().filter(|folder| !folder.as_os_str().is_empty()).unwrap_or(Path::new("."));
            let configurations = pending::configurations(folder)?;
            println!("{} open rows in {}", rows.len(), file.display());
            for row in &rows {
                println!("{:<62} {}", row.key, row.reason);
            }
            let faults = pending::faults(&rows, &configurations);
            if !faults.is_empty() {
                for (row, reason) in &faults {
                    eprintln!("error: line {} of {}, {}: {reason}", row.line, file.display(), row.key);
                }
                return Ok(ExitCode::FAILURE);
            }
        }
    }
    Ok(ExitCode::SUCCESS)
}

fn solve(process: &Process, kind: Kind, corner: &str, command: &str) -> Result<()> {
    let mut session = session()?;
    let (spreads_path, spreads_text, report_text) = match kind {
        Kind::Global => {
            let (spreads, solves) = solve_corner(&mut session, process, corner, &run_folder())?;
            let text = report(process, &spreads, &solves, command)?;
            (global_path(Path::new(BPV_FOLDER), corner), spreads.to_toml(process, command)?, text)
        }
        Kind::Local => {
            let corner = process.corner(corner)?.clone();
            let (spreads, solves) = solve_local(&mut session, process, &corner, &run_folder())?;
            let text = local_solve::report(process, &corner, &solves, command)?;
            (local_path(Path::new(BPV_FOLDER), &corner.name), spreads.to_toml(process, command)?, text)
        }
    };
    write(&spreads_path, &spreads_text)?;
    let report_name = spreads_path.file_stem().and_then(|n| n.to_str()).unwrap_or("solve");
    write(&Path::new(REPORT_FOLDER).join(format!("solve_{report_name}.md")), &report_text)?;
    println!("{report_text}");
    println!("wrote {}", spreads_path.display());
    Ok(())
}

/// The device-sigma proof; false when it misses its bound.
fn check_device(process: &Process, kind: Kind, corner: &str) -> Result<bool> {
    let mut session = session()?;
    let lines: Vec<ProofLine> = match kind {
        Kind::Global => {
            let spreads = Spreads::load(&global_path(Path::new(BPV_FOLDER), corner), process)?;
            let lines = device_proof(&mut session, process, &spreads, &run_folder())?;
            println!(
                "global device sigma at {}: {} Latin hypercube samples on the solved spreads against the kit's {} samples",
                spreads.corner, process.montecarlo_samples, process.target_samples
            );
            lines
        }
        Kind::Local => {
            let spreads = LocalSpreads::load(&local_path(Path::new(BPV_FOLDER), corner), process)?;
            let lines = local_proof(&mut session, process, &spreads, &run_folder(), PROOF_BATCH)?;
            println!(
                "local device sigma at {}: {} Latin hypercube samples on the solved spreads of {} sizes against the kit's {} instances",
                spreads.corner,
                process.montecarlo_samples,
                spreads.sizes.len(),
                process.local.samples
            );
            lines
        }
    };
    for line in &lines {
        println!("{}", line.describe());
    }
    if let Some(line) = worst(&lines) {
        println!("worst {}", line.describe());
    }
    if let Err(error) = gate(&lines, process.montecarlo_bound) {
        eprintln!("error: {error:#}");
        return Ok(false);
    }
    Ok(true)
}

fn cells(process: &Process, corner_name: &str, names: &[String], out: &Path, command: &str) -> Result<()> {
    let corner = process.corner(corner_name)?.clone();
    let spreads_path = local_path(Path::new(BPV_FOLDER), &corner.name);
    let spreads = LocalSpreads::load(&spreads_path, process)?;
    let subset = write_subset(process, &corner.process)?;
    let shipped = pick_shipped(&process.liberty_folder, &process.cell_library, &corner.name)?;
    let kit_liberty = ShippedLiberty::open(&shipped.path)?;
    let header = kit_liberty.header()?;
    let setup =
        Setup { process, corner: &corner, subset: &subset, header: &header, spreads: &spreads, folder: run_folder() };

    let mut session = session()?;
    let mut library_cells = Vec::new();
    let mut reports = Vec::new();
    for name in names {
        let grids = kit_liberty.grids(name)?;
        let area = cell_area(&process.cell_lef, name)?;
        let found = characterise(&mut session, &setup, name, &grids, area)?;
        let report = &found.report;
        println!(
            "{name}: {} transients, {} deck loads, {} retries, sigma from {} transistor groups, {} parameters varied, {} skipped",
            report.transients,
            report.loads,
            report.retries,
            report.groups.len(),
            report.parameters.len(),
            report.skipped.len()
        );
        library_cells.push(found.cell);
        reports.push(found.report);
    }

    let grid_source = if shipped.substitute {
        format!(
            "the kit has no Liberty at {}, so thresholds, units and grids come from its {} file",
            corner.name, shipped.corner
        )
    } else {
        format!("thresholds, units and index grids from the kit's {} Liberty", shipped.corner)
    };
    let library = Library {
        name: format!("upkeep_sigma__{}", corner.name),
        comments: vec![
            format!("Generated by `{command}`; every table comes from upkeep-sigma's own ngspice runs."),
            format!(
                "Sigma tables hold local variation from the local spreads in {}, solved at {} with the kit's {} section.",
                spreads_path.display(),
                spreads.corner,
                spreads.section
            ),
            format!("Nominal tables, capacitances, leakage and power at {}; {grid_source}.", corner.name),
        ],
        header,
        conditions: Conditions {
            name: corner.name.clone(),
            process: 1.0,
            voltage: corner.supply,
            temperature: corner.temperature,
        },
        voltages: vec![
            ("VPWR".into(), corner.supply),
            ("VPB".into(), corner.supply),
            ("VGND".into(), 0.0),
            ("VNB".into(), 0.0),
        ],
        cells: library_cells,
    };
    let path = out.join(format!("upkeep_sigma__{}.lib", corner.name));
    write(&path, &write_library(&library)?)?;
    println!("wrote {}", path.display());

    let text = cells_report(&corner.name, command, &reports.iter().collect::<Vec<_>>());
    let report_path = path.with_extension("md");
    write(&report_path, &text)?;
    println!("{text}");
    println!("wrote {}", report_path.display());
    Ok(())
}

/// The nominal check of a built library; false when a figure misses its bound.
fn check_nominal(process: &Process, corner: &str, cells: &[String], library: &Path) -> Result<bool> {
    let outcome = nominal::run(process, corner, cells, library, run_folder())?;
    let text = nominal::report(&outcome, library, &command_line());
    write(&Path::new(REPORT_FOLDER).join(format!("nominal_{corner}.md")), &text)?;
    for line in &outcome.lines {
        println!("{}", line.describe());
    }
    if let Some(line) = nominal::worst(&outcome.lines) {
        println!("worst {}", line.describe());
    }
    if let Err(error) = nominal::gate(&outcome.lines) {
        eprintln!("error: {error:#}");
        return Ok(false);
    }
    Ok(true)
}

/// The sigma check of a built library; false when a figure misses its bound.
fn check_sigma(process: &Process, corner: &str, cells: &[String], library: &Path, spreads: &Path) -> Result<bool> {
    let folder = run_folder().join("second");
    let outcome = sigma_check::run(process, corner, cells, library, spreads, folder)?;
    let text = sigma_check::report(&outcome, library, spreads, &command_line());
    write(&Path::new(REPORT_FOLDER).join(format!("sigma_{corner}.md")), &text)?;
    for line in &outcome.lines {
        println!("{}", line.describe());
    }
    if let Some(line) = nominal::worst(&outcome.lines) {
        println!("worst {}", line.describe());
    }
    if let Err(error) = sigma_check::gate(&outcome.lines) {
        eprintln!("error: {error:#}");
        return Ok(false);
    }
    Ok(true)
}
