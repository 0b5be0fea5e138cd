use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use upkeep_sigma::bpv::device_solve::{report, solve_temperature};
use upkeep_sigma::bpv::proof::{device_proof, gate, worst};
use upkeep_sigma::bpv::spreads::{path_for, Spreads};
use upkeep_sigma::device::{Bench, MEASURE_NAMES, MEASURE_UNITS};
use upkeep_sigma::kit::subset::write_subset;
use upkeep_sigma::pending;
use upkeep_sigma::process::{default_path, Process};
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
    /// Solves sigma(p) at tt and one temperature into build/bpv
    Solve {
        #[arg(long, allow_negative_numbers = true)]
        temp: f64,
    },
    /// Proofs of what was built
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// Prints the pending list and fails when an accuracy check stands on it
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
}

#[derive(Subcommand)]
enum Check {
    /// Monte Carlo on the solved spreads against the kit's target sigma(e)
    Device {
        #[arg(long, allow_negative_numbers = true)]
        temp: f64,
    },
}

const BPV_FOLDER: &str = "build/bpv";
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

        Command::Solve { temp } => {
            let command = command_line();
            let mut session = session()?;
            let (spreads, solves) = solve_temperature(&mut session, &process, temp, &run_folder())?;
            let spreads_path = path_for(Path::new(BPV_FOLDER), temp);
            write(&spreads_path, &spreads.to_toml(&process, &command)?)?;
            let text = report(&process, &spreads, &solves, &command);
            let report_name = spreads_path.file_stem().and_then(|n| n.to_str()).unwrap_or("solve");
            write(&Path::new(REPORT_FOLDER).join(format!("solve_{report_name}.md")), &text)?;
            println!("{text}");
            println!("wrote {}", spreads_path.display());
        }

        Command::Check { check: Check::Device { temp } } => {
            let spreads = Spreads::load(&path_for(Path::new(BPV_FOLDER), temp), &process)?;
            let mut session = session()?;
            let lines = device_proof(&mut session, &process, &spreads, &run_folder())?;
            println!(
                "device sigma at {}: {} Latin hypercube samples on the solved spreads against the kit's {} samples",
                spreads.corner, process.montecarlo_samples, process.target_samples
            );
            for line in &lines {
                println!("{}", line.describe());
            }
            if let Some(line) = worst(&lines) {
                println!("worst {}", line.describe());
            }
            if let Err(error) = gate(&lines, process.montecarlo_bound) {
                eprintln!("error: {error:#}");
                return Ok(ExitCode::FAILURE);
            }
        }

        Command::Pending { file } => {
            let rows = pending::load(&file)?;
            println!("{} open rows in {}", rows.len(), file.display());
            for row in &rows {
                println!("{:<62} {}", row.key, row.reason);
            }
            let forbidden = pending::forbidden(&rows);
            if !forbidden.is_empty() {
                for row in &forbidden {
                    eprintln!("error: line {} names an accuracy check, which may not stand on the list: {}", row.line, row.key);
                }
                return Ok(ExitCode::FAILURE);
            }
        }
    }
    Ok(ExitCode::SUCCESS)
}
