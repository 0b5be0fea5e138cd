use std::fs;
use std::path::{Path, PathBuf};

use rand::SeedableRng;
use rand_chacha::ChaCha20Rng;
use rand_distr::{Distribution, StandardNormal};

use upkeep_sigma::bpv::local_spreads::LocalSpreads;
use upkeep_sigma::bpv::sampling::sample_sigma;
use upkeep_sigma::cell::arcs::find_arcs;
use upkeep_sigma::cell::bench::{Estimate, StateBench, QUANTITY_NAMES};
use upkeep_sigma::cell::function::TruthTable;
use upkeep_sigma::cell::netlist::Netlist;
use upkeep_sigma::cell::run_point;
use upkeep_sigma::device::{polarity_sign, threshold};
use upkeep_sigma::kit::liberty::{read_grids, ArcGrids, CellGrids, Grid, OutputGrids};
use upkeep_sigma::kit::shifted::{shifted_name, write_shifted, DELVTO_PARAMETER, MOBILITY_PARAMETER};
use upkeep_sigma::kit::subset::{write_subset, Subset};
use upkeep_sigma::liberty::sample::sample_library;
use upkeep_sigma::liberty::Library;
use upkeep_sigma::process::{Device, Process};
use upkeep_sigma::second::check::{check, gate, product_lines, report, route_on_plan};
use upkeep_sigma::second::route::Route;
use upkeep_sigma::spice::{session, Session};
use upkeep_sigma::variation::transistor_groups;

mod common;

use common::{folder, process, Kit, CLKINV, CORNER};

const SPREADS: &str = "tests/cases/local_tt_025C_1v80.toml";
const SAMPLES: usize = 1000;
const SEED: u64 = 20261220;

fn spreads_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(SPREADS)
}

fn device<'a>(process: &'a Process, name: &str) -> &'a Device {
    process.device(name).unwrap()
}

// POPULATION DECKS

/// Instance k has its own ammeter Vk from the shared drain, so that every current is read.
fn population_deck(subset: &Subset, shifted: Option<&Path>, calls: &[String], temperature: f64, name: &str) -> PathBuf {
    let mut text = format!(
        "* upkeep-sigma population of {} instances\n.lib \"{}\" {}\n.temp {temperature}\n",
        calls.len(),
        subset.path.display(),
        subset.section
    );
    if let Some(path) = shifted {
        text.push_str(&format!(".include \"{}\"\n", path.display()));
    }
    for (index, call) in calls.iter().enumerate() {
        text.push_str(&format!("X{index} d{index} gate 0 0 {call}\nV{index} drain d{index} 0\n"));
    }
    text.push_str("VDRAIN drain 0 0\nVGATE gate 0 0\n.end\n");
    let path = folder("second/population").join(format!("{name}.sp"));
    fs::write(&path, text).unwrap();
    path
}

fn instance_path(index: usize, device: &Device) -> String {
    format!("m.x{index}.m{}", device.subcircuit.to_ascii_lowercase())
}

/// Magnitudes in V, from a gate sweep over `window` in the process file's gate step
fn thresholds(
    session: &mut Session,
    process: &Process,
    device: &Device,
    size: (f64, f64),
    count: usize,
    window: [f64; 2],
) -> Vec<f64> {
    let sign = polarity_sign(device.polarity);
    let step = process.measure.gate_step;
    session.command(&format!("alter vdrain dc = {}", sign * process.measure.threshold_drain)).unwrap();
    let analysis = format!("dc vgate {} {} {}", sign * window[0], sign * window[1], sign * step);
    session.analyse(&analysis).unwrap();
    let gate = session.vector("v-sweep").unwrap();
    let target = process.measure.threshold_current_per_square * size.0 / size.1;
    (0..count)
        .map(|index| {
            let current = session.vector(&format!("v{index}#branch")).unwrap();
            threshold(&gate, &current, target).unwrap()
        })
        .collect()
}

/// Magnitudes in A at |Vgs| = |Vds| = the supply
fn saturation_currents(session: &mut Session, device: &Device, supply: f64, count: usize) -> Vec<f64> {
    let sign = polarity_sign(device.polarity);
    session.command(&format!("alter vdrain dc = {}", sign * supply)).unwrap();
    session.command(&format!("alter vgate dc = {}", sign * supply)).unwrap();
    session.analyse("op").unwrap();
    (0..count).map(|index| session.scalar(&format!("v{index}#branch")).unwrap().abs()).collect()
}

fn kit_call(device: &Device, size: (f64, f64)) -> String {
    format!("{} w={} l={}", device.subcircuit, size.0, size.1)
}

fn shifted_call(device: &Device, size: (f64, f64), delvto: f64, mulu0: f64) -> String {
    format!(
        "{} w={} l={} {DELVTO_PARAMETER}={delvto:.12e} {MOBILITY_PARAMETER}={mulu0:.12e}",
        shifted_name(&device.subcircuit),
        size.0,
        size.1
    )
}

/// The kit's own delvto of one instance at the corner's section without mismatch, and its threshold
fn nominal(session: &mut Session, process: &Process, device: &Device, size: (f64, f64)) -> (f64, f64) {
    let corner = process.corner(CORNER).unwrap();
    let subset = write_subset(process, &corner.process).unwrap();
    let deck = population_deck(&subset, None, &[kit_call(device, size)], corner.temperature, "nominal");
    session.load(&deck).unwrap();
    let delvto = session.instance_value(&instance_path(0, device), "delvto").unwrap();
    let vt = thresholds(session, process, device, size, 1, [0.0, corner.supply])[0];
    (delvto, vt)
}

fn relative(a: f64, b: f64) -> f64 {
    ((a - b) / b).abs()
}

/// Within 1e-12 relative or 1e-15 absolute, since the nfet's nominal delvto at tt is zero
fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * b.abs() + 1e-15
}

// SHIFTED COPY

#[test]
fn shifted_copy_at_the_kit_nominal_matches_the_kit_and_takes_its_values() {
    let process = process();
    let corner = process.corner(CORNER).unwrap();
    let subset = write_subset(&process, &corner.process).unwrap();
    let shifted = write_shifted(&subset, &process.subcircuits, &folder("second/shifted")).unwrap();
    let mut session = session().unwrap();
    for (name, size) in [("nfet_01v8", (0.42, 0.15)), ("pfet_01v8_hvt", (1.0, 0.15))] {
        let device = device(&process, name);
        let (delvto, _) = nominal(&mut session, &process, device, size);

        let calls = [kit_call(device, size), shifted_call(device, size, delvto, 1.0)];
        let deck = population_deck(&subset, Some(&shifted), &calls, corner.temperature, "match");
        session.load(&deck).unwrap();
        let read = session.instance_value(&instance_path(1, device), "delvto").unwrap();
        assert!(same(read, delvto), "{name}: {read} {delvto}");
        let vt = thresholds(&mut session, &process, device, size, 2, [0.0, corner.supply]);
        assert!((vt[0] - vt[1]).abs() < 1e-12, "{name}: thresholds {vt:?}");
        let on = saturation_currents(&mut session, device, corner.supply, 2);
        assert!(same(on[1], on[0]), "{name}: currents {on:?}");

        let calls = [kit_call(device, size), shifted_call(device, size, 0.0123, 1.05)];
        let deck = population_deck(&subset, Some(&shifted), &calls, corner.temperature, "moved");
        session.load(&deck).unwrap();
        let path = instance_path(1, device);
        assert!((session.instance_value(&path, "delvto").unwrap() - 0.0123).abs() < 1e-15, "{name}");
        assert!((session.instance_value(&path, "mulu0").unwrap() - 1.05).abs() < 1e-15, "{name}");
        let kit = session.instance_value(&instance_path(0, device), "delvto").unwrap();
        assert!(same(kit, delvto), "{name}: the kit's instance moved to {kit}");
    }
}

// LOCAL SPREADS AGAINST A SECOND SIMULATION

/// The file's spreads at one size, drawn 1000 times with a fixed seed into one fresh netlist
/// of shifted instances. The bound is three standard errors of the difference of two sample
/// sigmas, 1000 here and the target's 200 kit samples: 3 x sqrt(1/1998 + 1/398) = 16.4 %.
#[test]
fn local_spreads_at_one_size_match_their_target_in_a_second_simulation() {
    let process = process();
    let corner = process.corner(CORNER).unwrap();
    let spreads = LocalSpreads::load(&spreads_path(), &process).unwrap();
    let found = spreads.size("nfet_01v8", 0.42, 0.15).unwrap();
    let device = device(&process, "nfet_01v8");
    let size = (0.42, 0.15);
    let position = |name: &str| process.local_parameters.iter().position(|p| p.name == name).unwrap();
    let (flatband, mobility) = (found.sigma[position("Vfb")], found.sigma[position("mu0")]);
    assert!(flatband > 0.0);

    let mut session = session().unwrap();
    let (delvto, vt) = nominal(&mut session, &process, device, size);
    let mut generator = ChaCha20Rng::seed_from_u64(SEED);
    let calls: Vec<String> = (0..SAMPLES)
        .map(|_| {
            let shift: f64 = StandardNormal.sample(&mut generator);
            let ratio: f64 = StandardNormal.sample(&mut generator);
            shifted_call(device, size, delvto + shift * flatband * 1e-3, (ratio * mobility).exp())
        })
        .collect();

    let subset = write_subset(&process, &corner.process).unwrap();
    let shifted = write_shifted(&subset, &process.subcircuits, &folder("second/population")).unwrap();
    let deck = population_deck(&subset, Some(&shifted), &calls, corner.temperature, "local_spreads");
    session.load(&deck).unwrap();
    let window = [(vt - process.local.window).max(0.0), (vt + process.local.window).min(corner.supply)];
    let measured: Vec<f64> =
        thresholds(&mut session, &process, device, size, SAMPLES, window).iter().map(|v| v * 1e3).collect();
    let sigma = sample_sigma(&measured).unwrap();

    let bound = 3.0 * (1.0 / (2.0 * (SAMPLES as f64 - 1.0)) + 1.0 / (2.0 * 199.0)).sqrt();
    let target = found.target[0];
    println!("sigma(Vt) {sigma:.3} mV from {SAMPLES} shifted instances, target {target:.3} mV, bound {bound:.4}");
    assert!(relative(sigma, target) <= bound, "sigma(Vt) {sigma} mV against target {target} mV");
}

// TABLE CODE AGAINST THE NETLIST ROUTE

/// At the middle of the last interval of both axes of clkinv_8's kit grid. The table code
/// given spreads twice the file's must miss the route on the true file in every early and
/// late figure, and the true spreads must pass in every one.
#[test]
fn doubled_step_in_the_table_code_fails_against_the_netlist_route() {
    let kit = Kit::new("second");
    let setup = kit.setup("doubled");
    let process = &kit.process;
    let shipped = process.liberty_folder.join(format!("{}__{CORNER}.lib", process.cell_library));
    let grids = read_grids(&shipped, CLKINV).unwrap();
    let grid = &grids.output("Y").unwrap().arc("A").unwrap().delay;
    let middle = |index: &[f64]| 0.5 * (index[index.len() - 2] + index[index.len() - 1]);
    let (slew, load) = (middle(&grid.index_1), middle(&grid.index_2));

    let mut session = session().unwrap();
    let netlist = Netlist::read(&process.cell_netlists, CLKINV).unwrap();
    let truth = TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
    let arc = find_arcs(&truth).remove(0);
    let state = arc.states[0];
    let route = Route::new(&setup, CLKINV, &kit.spreads).unwrap();
    let result =
        route_on_plan(&mut session, &route, &kit.header, (slew, load), Estimate::guess(slew), (&arc, state)).unwrap();

    let mut doubled = kit.spreads.clone();
    for size in &mut doubled.sizes {
        size.sigma.iter_mut().for_each(|sigma| *sigma *= 2.0);
    }
    let bench = StateBench { setup: &setup, netlist: &netlist, arc: &arc, state };
    for (name, spreads, passes) in [("true", &kit.spreads, true), ("doubled", &doubled, false)] {
        let groups = transistor_groups(&netlist, process, spreads).unwrap();
        let product = run_point(&mut session, &bench, &result.plan, &groups).unwrap();
        for quantity in 0..QUANTITY_NAMES.len() {
            for line in product_lines(CLKINV, quantity, &product, &result).unwrap() {
                println!("{name} spreads at slew {slew} ns, load {load} pF: {}", line.describe());
                assert_eq!(line.passed(), passes, "{name}: {}", line.describe());
            }
        }
    }
}

// CHECK

/// The library's grids without their second slew and second load, so that the points in that
/// row and that column count as added by refinement
fn own_grids(library: &Library) -> Vec<CellGrids> {
    library
        .cells
        .iter()
        .map(|cell| CellGrids {
            cell: cell.name.clone(),
            outputs: cell
                .pins
                .iter()
                .filter(|pin| !pin.timings.is_empty())
                .map(|pin| OutputGrids {
                    name: pin.name.clone(),
                    arcs: pin
                        .timings
                        .iter()
                        .map(|timing| {
                            let mut grid = Grid {
                                index_1: timing.cell_rise.index_1.clone(),
                                index_2: timing.cell_rise.index_2.clone(),
                            };
                            grid.index_1.remove(1);
                            grid.index_2.remove(1);
                            ArcGrids { related_pin: timing.related_pin.clone(), delay: grid.clone(), power: grid }
                        })
                        .collect(),
                })
                .collect(),
        })
        .collect()
}

#[test]
fn library_whose_early_and_late_do_not_split_fails_unsimulated() {
    let kit = Kit::new("second");
    let setup = kit.setup("split");
    let spreads = LocalSpreads::load(&spreads_path(), &kit.process).unwrap();
    let mut library = sample_library();
    for cell in &mut library.cells {
        for timing in cell.pins.iter_mut().flat_map(|pin| pin.timings.iter_mut()) {
            timing.sigma_cell_fall.early = timing.sigma_cell_fall.late.clone();
            for (late, early) in
                timing.sigma_cell_fall.late.values.iter_mut().zip(&mut timing.sigma_cell_fall.early.values)
            {
                for (late, early) in late.iter_mut().zip(early) {
                    *early = *late * 0.981;
                }
            }
            for pair in
                [&mut timing.sigma_cell_rise, &mut timing.sigma_rise_transition, &mut timing.sigma_fall_transition]
            {
                pair.early = pair.late.clone();
            }
        }
    }
    let cells = vec!["sample_clkinv".to_string()];
    let mut session = session().unwrap();
    let kit_grids = own_grids(&library);
    let outcome = check(&mut session, &setup, &library, &cells, &spreads, &kit_grids).unwrap();
    assert!(outcome.route.is_none());
    let error = gate(&outcome.lines).unwrap_err().to_string();
    assert!(!outcome.lines[0].passed(), "{error}");
    assert!(error.contains("apart by over 2 %") && error.contains("cell_fall"), "{error}");
    let text = report(&outcome, Path::new("sample.lib"), &spreads_path(), "check sigma");
    assert!(text.contains("the netlist route was not run"), "{text}");

    let mut nokit = spreads.clone();
    nokit.corner = "nokit".to_string();
    assert!(check(&mut session, &setup, &library, &cells, &nokit, &kit_grids).is_err());
}
