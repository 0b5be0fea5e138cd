use std::fs;
use std::path::{Path, PathBuf};
use std::process::{ExitCode, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand, ValueEnum};

use upkeep_sigma::bpv::device_solve::{report, solve_corner};
use upkeep_sigma::bpv::local_solve::{self, local_proof, solve_local, PROOF_BATCH};
use upkeep_sigma::bpv::local_spreads::{local_path, LocalSpreads};
use upkeep_sigma::bpv::proof::{device_proof, gate, worst, ProofLine};
use upkeep_sigma::bpv::spreads::{global_path, Spreads};
use upkeep_sigma::cell::bench::StateBench;
use upkeep_sigma::cell::nominal;
use upkeep_sigma::cell::plan_check::{self, BenchRuns, PointRuns, SlewPosition, ALL_SLEWS};
use upkeep_sigma::cell::report::{cells_report, differing_decisions, listed_misses, refused_rounds, Before};
use upkeep_sigma::cell::{characterise_arc, finish, prepare, ArcResult, Prepared, Report, Setup};
use upkeep_sigma::device::{Bench, MEASURE_NAMES, MEASURE_UNITS};
use upkeep_sigma::kit::lef::cell_area;
use upkeep_sigma::kit::liberty::{pick_shipped, CellGrids, ShippedFile, ShippedLiberty};
use upkeep_sigma::kit::subset::{write_subset, Subset};
use upkeep_sigma::liberty::copied::{read_cells, with_cells_from};
use upkeep_sigma::liberty::readback::read_back;
use upkeep_sigma::liberty::sample::sample_library;
use upkeep_sigma::liberty::writer::write_library;
use upkeep_sigma::liberty::{Conditions, Header, Library};
use upkeep_sigma::listed::{self, misses_path, Misses, MISSED_BOUND};
use upkeep_sigma::pending;
use upkeep_sigma::process::{default_path, Corner, Process};
use upkeep_sigma::second::check as sigma_check;
use upkeep_sigma::spice::{cpu_seconds, session};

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
        /// Arcs run in up to this many worker processes, by default one for each core
        #[arg(long)]
        jobs: Option<usize>,
        /// Cell runs and CPU of each cell at an earlier landing, for the report
        #[arg(long)]
        before: Option<PathBuf>,
        /// Runs every reduced centre probe on all parameters too and reports whether both pick
        /// the same midpoints; exits 3 where they do not, as where a sigma round is refused
        #[arg(long)]
        compare_probes: bool,
        /// A cell written as it stands in `--copied-from`, without runs; each is one of `--cell`
        #[arg(long, requires = "copied_from")]
        copied: Vec<String>,
        /// The library file of the copied cells, at the same corner
        #[arg(long)]
        copied_from: Option<PathBuf>,
    },
    /// One arc of one cell in a worker process of `cells`
    #[command(hide = true)]
    Arc {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        arc: usize,
        #[arg(long)]
        compare_probes: bool,
        #[arg(long)]
        worker: usize,
        #[arg(long)]
        out: PathBuf,
    },
    /// The plan check's points of one side state of one arc in a worker process of `check plan`
    #[command(hide = true)]
    PlanBench {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        arc: usize,
        #[arg(long)]
        state: usize,
        #[arg(long = "slew", value_enum, required = true)]
        slews: Vec<SlewPosition>,
        #[arg(long)]
        benchmark: bool,
        #[arg(long)]
        worker: usize,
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
    /// Compares the misses that a listed step wrote with its `miss:` row and the row's expected
    /// misses in signoff/listed; exits 3 where they disagree
    Listed {
        key: String,
        /// The misses file that the step's command wrote beside its report
        misses: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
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
    /// The transient plan against a settled reference at the kit's first, middle and last slew and extreme loads of every side state
    Plan {
        #[arg(long)]
        corner: String,
        #[arg(long, required = true)]
        cell: Vec<String>,
        /// The kit's slews to check, each at the smallest and largest load, by default all three
        #[arg(long = "slew", value_enum)]
        slews: Vec<SlewPosition>,
        /// Also runs the first plan at every point, for the CPU figure
        #[arg(long)]
        benchmark: bool,
        /// By default reports/plan_CORNER.md
        #[arg(long)]
        report: Option<PathBuf>,
        /// Side states run in up to this many worker processes, by default one for each core
        #[arg(long)]
        jobs: Option<usize>,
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
const SAMPLE_BEFORE: &str = "lib/sample/before.toml";
const REPORT_FOLDER: &str = "reports";

fn run_folder() -> PathBuf {
    worker_folder(0)
}

fn worker_folder(worker: usize) -> PathBuf {
    PathBuf::from(format!("build/run/worker-{worker}"))
}

fn command_line() -> String {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    format!("upkeep-sigma {}", arguments.join(" "))
}

/// The command without the named options and their values
fn command_without(options: &[&str]) -> String {
    let mut arguments = Vec::new();
    let mut skip_value = false;
    for argument in std::env::args().skip(1) {
        if skip_value {
            skip_value = false;
        } else if options.contains(&argument.as_str()) {
            skip_value = true;
        } else if !options.iter().any(|option| argument.starts_with(&format!("{option}="))) {
            arguments.push(argument);
        }
    }
    format!("upkeep-sigma {}", arguments.join(" "))
}

/// The command without `--jobs` and `--before`, because the written library must not depend
/// on the worker count or on what the report is compared with
fn library_command() -> String {
    command_without(&["--jobs", "--before"])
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
                return Ok(ExitCode::from(MISSED_BOUND));
            }
        }

        Command::Check { check: Check::Nominal { corner, cell, library } } => {
            return Ok(ExitCode::from(check_nominal(&process, &corner, &cell, &library)?));
        }

        Command::Check { check: Check::Sigma { corner, cell, library, spreads } } => {
            let spreads = spreads.unwrap_or_else(|| local_path(Path::new(BPV_FOLDER), &corner));
            if !check_sigma(&process, &corner, &cell, &library, &spreads)? {
                return Ok(ExitCode::from(MISSED_BOUND));
            }
        }

        Command::Check { check: Check::Plan { corner, cell, slews, benchmark, report, jobs } } => {
            let workers = Workers { count: worker_count(jobs)?, process: cli.process.clone() };
            let report = report.unwrap_or_else(|| Path::new(REPORT_FOLDER).join(format!("plan_{corner}.md")));
            let slews = if slews.is_empty() { ALL_SLEWS.to_vec() } else { slews };
            let selection = PlanSelection { cells: &cell, slews: &slews, benchmark };
            if !check_plan(&process, &corner, &selection, &report, &workers, &library_command())? {
                return Ok(ExitCode::from(MISSED_BOUND));
            }
        }

        Command::PlanBench { corner, cell, arc, state, slews, benchmark, worker, out } => {
            let inputs = CornerInputs::open(&process, &corner)?;
            let setup = inputs.setup(&process, worker_folder(worker));
            let grids = inputs.kit_liberty.grids(&cell)?;
            let mut session = session()?;
            let prepared = prepare(&mut session, &setup, &cell)?;
            let description = prepared.arcs.get(arc).with_context(|| format!("{cell} has no arc {arc}"))?;
            let delay = &grids.output(&description.output)?.arc(&description.related_pin)?.delay;
            let points = plan_check::check_points(delay, &slews)?;
            let runs = plan_check::run_bench(&mut session, &setup, &prepared, arc, state, &points, benchmark)?;
            BenchRuns { points: runs }.write(&out)?;
        }

        Command::Cells { corner, cell, out, jobs, before, compare_probes, copied, copied_from } => {
            let workers = Workers { count: worker_count(jobs)?, process: cli.process.clone() };
            let copied = copied_from.map(|file| Copied { file, cells: copied });
            let options =
                CellsOptions { before, compare: compare_probes, copied, command: command_without(&["--jobs"]) };
            return Ok(ExitCode::from(cells(&process, &corner, &cell, &out, &workers, &library_command(), &options)?));
        }

        Command::Arc { corner, cell, arc, compare_probes, worker, out } => {
            let inputs = CornerInputs::open(&process, &corner)?;
            let setup = inputs.setup(&process, worker_folder(worker));
            let grids = inputs.kit_liberty.grids(&cell)?;
            let mut session = session()?;
            let prepared = prepare(&mut session, &setup, &cell)?;
            let mut result = characterise_arc(&mut session, &setup, &prepared, arc, &grids, compare_probes)?;
            result.cpu = cpu_seconds();
            result.write(&out)?;
        }

        Command::Sample => {
            for (kind, name) in [(Kind::Global, "global"), (Kind::Local, "local")] {
                solve(
                    &process,
                    kind,
                    SAMPLE_CORNER,
                    &format!("upkeep-sigma solve --kind {name} --corner {SAMPLE_CORNER}"),
                )?;
                if !check_device(&process, kind, SAMPLE_CORNER)? {
                    return Ok(ExitCode::from(MISSED_BOUND));
                }
            }
            let cells_named: Vec<String> = SAMPLE_CELLS.iter().map(|c| c.to_string()).collect();
            let command = format!(
                "upkeep-sigma cells --corner {SAMPLE_CORNER} {} --out {SAMPLE_FOLDER}",
                SAMPLE_CELLS.iter().map(|c| format!("--cell {c}")).collect::<Vec<_>>().join(" ")
            );
            let workers = Workers { count: worker_count(None)?, process: cli.process.clone() };
            let options = CellsOptions {
                before: Some(PathBuf::from(SAMPLE_BEFORE)),
                compare: false,
                copied: None,
                command: format!("{command} --before {SAMPLE_BEFORE}"),
            };
            let folder = Path::new(SAMPLE_FOLDER);
            return Ok(ExitCode::from(cells(
                &process,
                SAMPLE_CORNER,
                &cells_named,
                folder,
                &workers,
                &command,
                &options,
            )?));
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

        Command::Listed { key, misses, pending } => {
            let comparison = listed::compare_files(&pending, &key, &misses)?;
            for line in &comparison.lines {
                println!("{line}");
            }
            if !comparison.faults.is_empty() {
                for fault in &comparison.faults {
                    eprintln!("error: {fault}");
                }
                eprintln!("error: the misses in {} do not agree with {key}", misses.display());
                return Ok(ExitCode::from(MISSED_BOUND));
            }
            println!("the misses in {} agree with {key}", misses.display());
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
            let (spreads, set, solves) = solve_local(&mut session, process, &corner, &run_folder())?;
            let text = local_solve::report(process, &corner, &set, &solves, command)?;
            (local_path(Path::new(BPV_FOLDER), &corner.name), spreads.write_toml(process, &set, command)?, text)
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

// CELLS

struct CornerInputs {
    corner: Corner,
    spreads_path: PathBuf,
    spreads: LocalSpreads,
    subset: Subset,
    shipped: ShippedFile,
    kit_liberty: ShippedLiberty,
    header: Header,
}

impl CornerInputs {
    fn open(process: &Process, corner_name: &str) -> Result<CornerInputs> {
        let corner = process.corner(corner_name)?.clone();
        let spreads_path = local_path(Path::new(BPV_FOLDER), &corner.name);
        let spreads = LocalSpreads::load(&spreads_path, process)?;
        let subset = write_subset(process, &corner.process)?;
        let shipped = pick_shipped(&process.liberty_folder, &process.cell_library, &corner.name)?;
        let kit_liberty = ShippedLiberty::open(&shipped.path)?;
        let header = kit_liberty.header()?;
        Ok(CornerInputs { corner, spreads_path, spreads, subset, shipped, kit_liberty, header })
    }

    fn setup<'a>(&'a self, process: &'a Process, folder: PathBuf) -> Setup<'a> {
        Setup::new(process, &self.corner, &self.subset, &self.header, &self.spreads, folder)
    }
}

// WORKERS

struct Workers {
    count: usize,
    /// Passed on to each worker
    process: Option<PathBuf>,
}

fn worker_count(jobs: Option<usize>) -> Result<usize> {
    let count = match jobs {
        Some(count) => count,
        None => std::thread::available_parallelism().context("the core count can't be read, so give --jobs")?.get(),
    };
    if count == 0 {
        bail!("--jobs must be at least 1");
    }
    Ok(count)
}

/// One job of a worker process: a hidden subcommand and its arguments, to which the worker
/// number and the result file are added
struct WorkerJob {
    arguments: Vec<String>,
    /// Name of the result file in the worker's folder
    result: String,
    description: String,
}

const STDERR_TAIL: usize = 20;

impl WorkerJob {
    fn arc(corner: &str, cell: &str, arc: usize, label: &str, compare: bool) -> WorkerJob {
        let mut arguments: Vec<String> =
            ["arc", "--corner", corner, "--cell", cell, "--arc", &arc.to_string()].map(String::from).to_vec();
        if compare {
            arguments.push("--compare-probes".to_string());
        }
        WorkerJob {
            arguments,
            result: format!("arc_{cell}_{arc}.toml"),
            description: format!("arc {arc} {label} of {cell}"),
        }
    }

    fn plan_bench(corner: &str, cell: &str, arc: usize, state: usize, label: &str) -> WorkerJob {
        WorkerJob {
            arguments: [
                "plan-bench",
                "--corner",
                corner,
                "--cell",
                cell,
                "--arc",
                &arc.to_string(),
                "--state",
                &state.to_string(),
            ]
            .map(String::from)
            .to_vec(),
            result: format!("plan_{cell}_{arc}_{state}.toml"),
            description: format!("plan check of {label} of {cell}"),
        }
    }

    /// Gives the result file, which the caller reads.
    fn run(&self, workers: &Workers, worker: usize) -> Result<PathBuf> {
        let folder = worker_folder(worker);
        fs::create_dir_all(&folder).with_context(|| format!("{} can't be made", folder.display()))?;
        let out = folder.join(&self.result);

        // Remove the result of an earlier run, so that only this worker's file is read.
        match fs::remove_file(&out) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("{} can't be removed", out.display()));
            }
            _ => {}
        }

        let executable = std::env::current_exe().context("the running executable can't be found")?;
        let mut command = std::process::Command::new(executable);
        if let Some(process) = &workers.process {
            command.arg("--process").arg(process);
        }
        command
            .args(&self.arguments)
            .args(["--worker", &worker.to_string()])
            .arg("--out")
            .arg(&out)
            .stdin(Stdio::null());
        let output = command.output().with_context(|| format!("worker {worker} can't be started"))?;
        if !output.status.success() {
            let stderr = String::from_utf8_lossy(&output.stderr);
            let lines: Vec<&str> = stderr.lines().collect();
            let tail = lines[lines.len().saturating_sub(STDERR_TAIL)..].join("\n");
            bail!("worker {worker} failed with {}, its stderr ends:\n{tail}", output.status);
        }
        Ok(out)
    }
}

/// Results in the order of `jobs`. The first failure in that order fails the run, and no job
/// starts after a failure.
fn run_jobs<T: Send>(
    jobs: &[WorkerJob],
    workers: &Workers,
    read: impl Fn(&Path) -> Result<T> + Sync,
) -> Result<Vec<T>> {
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new(jobs.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for worker in 0..workers.count.min(jobs.len()) {
            let (next, failed, results, read) = (&next, &failed, &results, &read);
            scope.spawn(move || {
                while !failed.load(Ordering::SeqCst) {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(job) = jobs.get(index) else {
                        break;
                    };
                    let outcome =
                        job.run(workers, worker).and_then(|out| read(&out)).with_context(|| job.description.clone());
                    if outcome.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    results.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[index] = Some(outcome);
                }
            });
        }
    });

    // Jobs start in order, so any job that never ran comes after the first failure.
    let results = results.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner());
    results
        .into_iter()
        .zip(jobs)
        .map(|(outcome, job)| outcome.with_context(|| format!("{} did not run", job.description))?)
        .collect()
}

/// What `cells` adds to its report
struct CellsOptions {
    before: Option<PathBuf>,
    compare: bool,
    copied: Option<Copied>,
    /// The command as it ran, for the report
    command: String,
}

/// Cells taken as they stand from a library file
struct Copied {
    file: PathBuf,
    cells: Vec<String>,
}

/// The exit status: 0, or `MISSED_BOUND` where a sigma round was refused or, in the comparison
/// run, a reduced centre probe and the full one decide differently
fn cells(
    process: &Process,
    corner_name: &str,
    names: &[String],
    out: &Path,
    workers: &Workers,
    command: &str,
    options: &CellsOptions,
) -> Result<u8> {
    let before = match &options.before {
        Some(path) => {
            let before = Before::read(path)?;
            for name in names {
                before.cell(name).with_context(|| format!("the earlier landing in {}", path.display()))?;
            }
            Some(before)
        }
        None => None,
    };
    let copied = match &options.copied {
        Some(copied) => {
            for name in &copied.cells {
                if !names.contains(name) {
                    bail!("the copied cell {name} is not one of the cells named");
                }
            }
            let text =
                fs::read_to_string(&copied.file).with_context(|| format!("{} can't be read", copied.file.display()))?;
            Some((copied, text))
        }
        None => None,
    };
    let is_copied = |name: &String| copied.as_ref().is_some_and(|(copied, _)| copied.cells.contains(name));
    let inputs = CornerInputs::open(process, corner_name)?;
    let setup = inputs.setup(process, run_folder());
    let corner = &inputs.corner;
    let conditions =
        Conditions { name: corner.name.clone(), process: 1.0, voltage: corner.supply, temperature: corner.temperature };
    // In the order of `names`, in which the library takes them
    let mut taken = match &copied {
        Some((copied, source)) => {
            let file = copied.file.display().to_string();
            let in_order: Vec<String> = names.iter().filter(|name| is_copied(name)).cloned().collect();
            read_cells(source, &file, &inputs.header, &conditions, &in_order)?
        }
        None => Vec::new(),
    }
    .into_iter();

    // Truth tables and arcs
    let mut prepared: Vec<(Prepared, CellGrids, f64)> = Vec::new();
    {
        let mut session = session()?;
        for name in names.iter().filter(|name| !is_copied(name)) {
            let grids = inputs.kit_liberty.grids(name)?;
            let area = cell_area(&process.cell_lef, name)?;
            prepared.push((prepare(&mut session, &setup, name)?, grids, area));
        }
    }

    // Largest arcs first
    let mut jobs: Vec<(usize, (usize, usize), WorkerJob)> = Vec::new();
    for (cell, (found, _, _)) in prepared.iter().enumerate() {
        for (arc, description) in found.arcs.iter().enumerate() {
            let job =
                WorkerJob::arc(&inputs.corner.name, &found.netlist.cell, arc, &description.label(), options.compare);
            jobs.push((found.weight(arc), (cell, arc), job));
        }
    }
    jobs.sort_by_key(|job| std::cmp::Reverse(job.0));
    let order: Vec<(usize, usize)> = jobs.iter().map(|job| job.1).collect();
    let jobs: Vec<WorkerJob> = jobs.into_iter().map(|job| job.2).collect();
    let mut results: Vec<Option<ArcResult>> =
        run_jobs(&jobs, workers, ArcResult::read)?.into_iter().map(Some).collect();

    let mut library_cells = Vec::new();
    let mut reports = Vec::new();
    for (cell, (found, grids, area)) in prepared.into_iter().enumerate() {
        let mut arc_results = Vec::new();
        for arc in 0..found.arcs.len() {
            let index = order.iter().position(|&job| job == (cell, arc)).context("an arc has no job")?;
            arc_results.push(results[index].take().context("an arc result was taken twice")?);
        }
        let name = found.netlist.cell.clone();
        let characterised = finish(&setup, found, arc_results, &grids, area)?;
        let report = &characterised.report;
        println!(
            "{name}: {} cell runs, {} deck loads, {} retries, sigma from {} transistor groups, {} parameters varied, {} not drawn by the kit, {} with a zero spread",
            report.transients,
            report.loads,
            report.retries,
            report.groups.len(),
            report.parameters.len(),
            report.skipped.iter().filter(|p| !p.drawn).count(),
            report.skipped.iter().filter(|p| p.drawn).count()
        );
        library_cells.push(characterised.cell);
        reports.push(characterised.report);
    }

    let (corner, shipped, spreads, spreads_path) =
        (&inputs.corner, &inputs.shipped, &inputs.spreads, &inputs.spreads_path);
    let grid_source = if shipped.substitute {
        format!(
            "the kit has no Liberty at {}, so thresholds, units and grids come from its {} file",
            corner.name, shipped.corner
        )
    } else {
        format!("thresholds, units and index grids from the kit's {} Liberty", shipped.corner)
    };
    let mut comments = Vec::new();
    match &copied {
        None => {
            comments.push(format!("Generated by `{command}`; every table comes from upkeep-sigma's own ngspice runs."))
        }
        Some((copied, _)) => {
            comments.push(format!(
                "Generated by `{command}`; the tables of the cells that it simulated come from upkeep-sigma's own ngspice runs."
            ));
            let in_order: Vec<String> = names.iter().filter(|name| is_copied(name)).cloned().collect();
            comments.push(format!(
                "Not simulated by this command, copied as they stand from {}: {}.",
                copied.file.display(),
                in_order.join(", ")
            ));
        }
    }
    comments.push(format!(
        "Sigma tables hold local variation from the local spreads in {}, solved at {} with the kit's {} section.",
        spreads_path.display(),
        spreads.corner,
        spreads.section
    ));
    comments.push(format!("Nominal tables, capacitances, leakage and power at {}; {grid_source}.", corner.name));
    let mut library = Library {
        name: format!("upkeep_sigma__{}", corner.name),
        comments,
        header: inputs.header.clone(),
        conditions,
        voltages: vec![
            ("VPWR".into(), corner.supply),
            ("VPB".into(), corner.supply),
            ("VGND".into(), 0.0),
            ("VNB".into(), 0.0),
        ],
        cells: Vec::new(),
    };

    // COPIED CELLS
    let path = out.join(format!("upkeep_sigma__{}.lib", corner.name));
    let mut built = library_cells.into_iter();
    let text = match &copied {
        Some((copied, source)) => {
            for name in names {
                let cell = if is_copied(name) { taken.next() } else { built.next() };
                library.cells.push(cell.context("a cell of the library is missing")?);
            }
            let text = with_cells_from(&write_library(&library)?, source, &copied.cells)?;
            read_back(&text, &path.display().to_string()).context("the library with its copied cells")?;
            text
        }
        None => {
            library.cells.extend(built);
            write_library(&library)?
        }
    };
    write(&path, &text)?;
    println!("wrote {}", path.display());

    let reports: Vec<&Report> = reports.iter().collect();
    let mut text = cells_report(&corner.name, &options.command, &reports, before.as_ref())?;
    if let Some((copied, _)) = &copied {
        text.push_str(&format!(
            "\n## Copied cells\n\nThese cells were not simulated in this run. Their groups are copied as they stand from {}: {}.\n",
            copied.file.display(),
            copied.cells.join(", ")
        ));
    }
    let report_path = path.with_extension("md");
    write(&report_path, &text)?;
    println!("{text}");
    println!("wrote {}", report_path.display());

    // MISSES
    let misses = Misses {
        command: options.command.clone(),
        cells: names.iter().filter(|name| !is_copied(name)).cloned().collect(),
        copied: names.iter().filter(|name| is_copied(name)).cloned().collect(),
        miss: listed_misses(&reports)?,
    };
    let misses_file = misses_path(&path);
    misses.write(&misses_file)?;
    println!("wrote {}", misses_file.display());
    for refused in refused_rounds(&reports) {
        eprintln!("error: sigma round refused in {refused}");
    }
    let differing = differing_decisions(&reports);
    if differing > 0 {
        eprintln!("error: {differing} centres are decided differently by the reduced and the full probe");
    }
    Ok(misses.exit_status())
}

/// The nominal check of a built library, with its exit status: 0, or `MISSED_BOUND` where a
/// figure misses its bound
fn check_nominal(process: &Process, corner: &str, cells: &[String], library: &Path) -> Result<u8> {
    let report_path = Path::new(REPORT_FOLDER).join(nominal::report_name(corner, cells)?);
    let outcome = nominal::run(process, corner, cells, library, run_folder())?;
    let text = nominal::report(&outcome, library, &command_line());
    write(&report_path, &text)?;
    println!("wrote {}", report_path.display());
    let misses = Misses {
        command: command_line(),
        cells: cells.to_vec(),
        copied: Vec::new(),
        miss: nominal::listed_misses(&outcome.lines),
    };
    let misses_file = misses_path(&report_path);
    misses.write(&misses_file)?;
    println!("wrote {}", misses_file.display());
    for line in &outcome.lines {
        println!("{}", line.describe());
    }
    if let Some(line) = nominal::worst(&outcome.lines) {
        println!("worst {}", line.describe());
    }
    if let Err(error) = nominal::gate(&outcome.lines) {
        eprintln!("error: {error:#}");
        return Ok(MISSED_BOUND);
    }
    Ok(misses.exit_status())
}

struct PlanSelection<'a> {
    cells: &'a [String],
    slews: &'a [SlewPosition],
    benchmark: bool,
}

/// The plan check; false when a figure misses its bound.
fn check_plan(
    process: &Process,
    corner_name: &str,
    selection: &PlanSelection,
    report: &Path,
    workers: &Workers,
    command: &str,
) -> Result<bool> {
    let inputs = CornerInputs::open(process, corner_name)?;
    let setup = inputs.setup(process, run_folder());
    let mut jobs = Vec::new();
    {
        let mut session = session()?;
        for name in selection.cells {
            let prepared = prepare(&mut session, &setup, name)?;
            for (arc, description) in prepared.arcs.iter().enumerate() {
                for &state in &description.states {
                    let bench = StateBench { setup: &setup, netlist: &prepared.netlist, arc: description, state };
                    let mut job = WorkerJob::plan_bench(&inputs.corner.name, name, arc, state, &bench.label());
                    for slew in selection.slews {
                        let value = slew.to_possible_value().context("a slew position has no name")?;
                        job.arguments.extend(["--slew".to_string(), value.get_name().to_string()]);
                    }
                    if selection.benchmark {
                        job.arguments.push("--benchmark".to_string());
                    }
                    jobs.push(job);
                }
            }
        }
    }
    let points: Vec<PointRuns> =
        run_jobs(&jobs, workers, BenchRuns::read)?.into_iter().flat_map(|runs| runs.points).collect();

    let text = plan_check::report(&points, &inputs.corner.name, command)?;
    write(report, &text)?;
    let mut figures = Vec::new();
    for runs in &points {
        figures.extend(plan_check::figures(runs)?);
    }
    for figure in &figures {
        println!("{}", figure.describe());
    }
    if let Some(figure) = plan_check::worst(figures.iter().filter(|f| !plan_check::is_sigma(f))) {
        println!("worst delay or transition {}", figure.describe());
    }
    if let Some(figure) = plan_check::worst(figures.iter().filter(|f| plan_check::is_sigma(f))) {
        println!("worst sigma entry {}", figure.describe());
    }
    println!("wrote {}", report.display());
    if let Err(error) = plan_check::gate(&figures) {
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
