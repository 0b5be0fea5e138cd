use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use upkeep_sigma::device::{meas_thresholds, Bench};
use upkeep_sigma::kit::subset::{write_subset, Subset};
use upkeep_sigma::process::{default_path, Process};
use upkeep_sigma::spice::{deck, session};
use upkeep_sigma::variation::{Perturber, Point};

fn process() -> Process {
    Process::load(&default_path()).unwrap()
}

fn folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn nfet_bench(process: &Process, subset: &Subset, name: &str) -> Bench {
    let corner = process.corner("tt_025C_1v80").unwrap();
    Bench::write(process, &process.devices[0], corner, subset, &folder(name)).unwrap()
}

fn rss_kib() -> u64 {
    let status = fs::read_to_string("/proc/self/status").unwrap();
    let line = status.lines().find(|line| line.starts_with("VmRSS:")).unwrap();
    line.split_whitespace().nth(1).unwrap().parse().unwrap()
}

fn relative(a: f64, b: f64) -> f64 {
    ((a - b) / b).abs()
}

// START-UP SETTINGS

#[test]
fn live_session_runs_one_thread() {
    let mut session = session().unwrap();
    assert_eq!(session.command("echo $num_threads").unwrap(), ["1"]);
    session.confirm_one_thread().unwrap();
}

// SUBSET AGAINST THE FULL SECTION

#[test]
fn subset_matches_full_tt_section() {
    let process = process();
    let subset = write_subset(&process, "tt").unwrap();
    let full = Subset { path: process.combined.clone(), section: "tt".into() };

    let mut session = session().unwrap();
    let bench = nfet_bench(&process, &subset, "subset");
    session.load(&bench.deck).unwrap();
    let cut = bench.measure(&mut session, &process, process.measure.gate_step).unwrap();

    let bench = nfet_bench(&process, &full, "full");
    session.load(&bench.deck).unwrap();
    let whole = bench.measure(&mut session, &process, process.measure.gate_step).unwrap();

    assert!(relative(cut.vts, whole.vts) < 1e-9, "Vts {} against {}", cut.vts, whole.vts);
    assert!(relative(cut.ids, whole.ids) < 1e-9, "Ids {} against {}", cut.ids, whole.ids);
}

// SECOND MEASUREMENT OF THE THRESHOLDS

#[test]
fn thresholds_agree_with_ngspice_meas() {
    let process = process();
    let subset = write_subset(&process, "tt").unwrap();
    let corner = process.corner("tt_025C_1v80").unwrap();
    let mut session = session().unwrap();
    for device in &process.devices {
        let bench = Bench::write(&process, device, corner, &subset, &folder("meas")).unwrap();
        session.load(&bench.deck).unwrap();
        let measures = bench.measure(&mut session, &process, process.measure.gate_step).unwrap();
        let (vtr, vts) = meas_thresholds(&bench, &mut session, &process, process.measure.check_gate_step).unwrap();
        assert!(
            (measures.vtr - vtr).abs() < process.measure.check_bound,
            "{} Vtr {} against {}",
            device.name,
            measures.vtr,
            vtr
        );
        assert!(
            (measures.vts - vts).abs() < process.measure.check_bound,
            "{} Vts {} against {}",
            device.name,
            measures.vts,
            vts
        );
    }
}

// DR-2

#[test]
fn altered_length_in_bin_matches_fresh_load() {
    let process = process();
    let subset = write_subset(&process, "tt").unwrap();
    let mut session = session().unwrap();

    let bench = nfet_bench(&process, &subset, "alter_length");
    session.load(&bench.deck).unwrap();
    let instance = bench.instance(&bench.short);
    session.alter(&instance, "l", 0.253).unwrap();
    let altered = bench.measure(&mut session, &process, process.measure.gate_step).unwrap();

    let corner = process.corner("tt_025C_1v80").unwrap();
    let mut fresh_process = process.clone();
    fresh_process.geometries[1].length_um = 0.253;
    let fresh = Bench::write(&fresh_process, &process.devices[0], corner, &subset, &folder("fresh_length")).unwrap();
    session.load(&fresh.deck).unwrap();
    let loaded = fresh.measure(&mut session, &fresh_process, process.measure.gate_step).unwrap();

    assert!(relative(altered.ids, loaded.ids) < 1e-9, "Ids {} against {}", altered.ids, loaded.ids);
    assert!(relative(altered.idr, loaded.idr) < 1e-9, "Idr {} against {}", altered.idr, loaded.idr);
}

#[test]
fn other_error_lines_fail_the_run() {
    let process = process();
    let subset = write_subset(&process, "tt").unwrap();
    let mut session = session().unwrap();
    let bench = nfet_bench(&process, &subset, "other_error");
    session.load(&bench.deck).unwrap();
    let instance = bench.instance(&bench.short);
    session.alter(&instance, "l", 0.253).unwrap();
    assert!(session.command("let upkeep_missing = no_such_vector").is_err());
    assert!(session.command("no_such_command").is_err());
    assert!(session.vector("no_such_vector").is_err());
}

#[test]
fn broken_deck_fails_to_load() {
    let mut session = session().unwrap();
    let mut values = BTreeMap::new();
    values.insert("model", "no_such_model".to_string());
    let text = deck::render("* broken\nm1 d g 0 0 {{model}} w=1 l=1\nvd d 0 1\nvg g 0 1\n.end\n", &values).unwrap();
    let path = folder("broken").join("broken.sp");
    fs::write(&path, text).unwrap();
    let loaded = session.load(&path).and_then(|_| session.analyse("op"));
    assert!(loaded.is_err());
}

// DR-4

#[test]
fn alters_survive_an_oxide_step() {
    let process = process();
    let subset = write_subset(&process, "tt").unwrap();
    let mut session = session().unwrap();
    let bench = nfet_bench(&process, &subset, "oxide_step");
    session.load(&bench.deck).unwrap();
    let mut perturber = Perturber::new(&process, bench.instances()).unwrap();
    let point = Point::device(&bench.device.name, vec![5.0, 3.0, 0.02, 4.0], 0.0);
    perturber.apply(&mut session, &point).unwrap();
    let instance = bench.instance(&bench.short);
    let before = ["l", "delvto", "mulu0"].map(|name| session.instance_value(&instance, name).unwrap());

    let oxide_point = Point { ln_oxide: 0.03, ..point };
    perturber.apply(&mut session, &oxide_point).unwrap();
    bench.measure(&mut session, &process, process.measure.gate_step).unwrap();
    let after = ["l", "delvto", "mulu0"].map(|name| session.instance_value(&instance, name).unwrap());

    assert!(relative(before[0], 0.253e-6) < 1e-12, "l {}", before[0]);
    assert!((before[1] - (5.0 + 4.0 * 0.15 / 0.25) * 1e-3).abs() < 1e-12, "delvto {}", before[1]);
    for (name, (b, a)) in ["l", "delvto", "mulu0"].iter().zip(before.iter().zip(after.iter())) {
        assert!(relative(*a, *b) < 1e-12, "{name} {b} became {a} after the oxide step");
    }
}

// DR-13

#[test]
fn reloads_keep_memory_flat() {
    let process = process();
    let subset = write_subset(&process, "tt").unwrap();
    let mut session = session().unwrap();
    let bench = nfet_bench(&process, &subset, "reload");
    session.load(&bench.deck).unwrap();
    session.analyse("op").unwrap();
    let after_one = rss_kib();
    for _ in 0..100 {
        session.load(&bench.deck).unwrap();
        session.analyse("op").unwrap();
    }
    let after_hundred = rss_kib();
    assert!(after_hundred < 2 * after_one, "{after_hundred} KiB after 100 reloads, {after_one} KiB after one");
}

// NARROWED THRESHOLD SWEEP

#[test]
fn narrowed_sweep_gives_the_full_sweep_thresholds() {
    let process = process();
    let subset = write_subset(&process, "tt").unwrap();
    let mut session = session().unwrap();
    let mut bench = nfet_bench(&process, &subset, "narrow");
    session.load(&bench.deck).unwrap();
    let full = bench.measure(&mut session, &process, process.measure.gate_step).unwrap();
    bench.narrow_sweep(&full, 0.25, process.measure.gate_step);
    let narrow = bench.measure(&mut session, &process, process.measure.gate_step).unwrap();
    assert!((full.vtr - narrow.vtr).abs() < 1e-9, "Vtr {} against {}", full.vtr, narrow.vtr);
    assert!((full.vts - narrow.vts).abs() < 1e-9, "Vts {} against {}", full.vts, narrow.vts);

    bench.window = Some([0.0, 0.3]);
    assert!(bench.measure(&mut session, &process, process.measure.gate_step).is_err());
}
