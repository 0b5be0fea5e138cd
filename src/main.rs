use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

use upkeep_sigma::device::{Bench, MEASURE_NAMES, MEASURE_UNITS};
use upkeep_sigma::kit::subset::write_subset;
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
        /// Also take the kit's Monte Carlo targets with this many samples
        #[arg(long)]
        targets: Option<usize>,
    },
}

fn run_folder() -> PathBuf {
    PathBuf::from("build/run/worker-0")
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    let process = Process::load(&cli.process.clone().unwrap_or_else(default_path))?;
    match cli.command {
        Command::Subsets => {
            for section in ["tt", "mc"] {
                let subset = write_subset(&process, section)?;
                println!("{}", subset.path.display());
            }
        }
        Command::Devices { corner, targets } => {
            let corner = process.corner(&corner)?.clone();
            let subset = write_subset(&process, &corner.process)?;
            let mut session = session()?;
            for device in &process.devices {
                let bench = Bench::write(&process, device, &corner, &subset, &run_folder())?;
                session.load(&bench.deck)?;
                let measures = bench.measure(&mut session, &process, process.measure.gate_step)?;
                for ((name, unit), value) in MEASURE_NAMES.iter().zip(MEASURE_UNITS).zip(measures.e()) {
                    println!("{} {} {:.6} {}", device.name, name, value, unit);
                }
                let steps = [1.0, 0.5, 0.005, 1.0, 0.03];
                let differences = upkeep_sigma::bpv::sensitivity::differences(&mut session, &process, &bench, &steps)?;
                for row in 0..4 {
                    let slopes: Vec<String> = (0..5).map(|k| format!("{:+.4e}/{:+.3e}", differences.slope(row, k), differences.curvature(row, k))).collect();
                    println!("  {} {}", MEASURE_NAMES[row], slopes.join(" "));
                }
                if let Some(samples) = targets {
                    let found = upkeep_sigma::bpv::targets::kit_targets(&mut session, &process, device, &corner, &run_folder(), samples, process.first_seed)?;
                    println!("  targets {:?}", found.sigma);
                }
            }
        }
    }
    Ok(())
}
