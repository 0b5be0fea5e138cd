use std::fs;
use std::path::PathBuf;

use upkeep_sigma::bpv::local_solve::{
    local_responses, mismatch_subset, sweep_window, DeckBench, LocalBench, LocalDeck,
};
use upkeep_sigma::kit::subset::write_subset;
use upkeep_sigma::process::{default_path, Process};
use upkeep_sigma::spice::session;

fn process() -> Process {
    Process::load(&default_path()).unwrap()
}

fn folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    fs::create_dir_all(&folder).unwrap();
    folder
}

const INSTANCES: usize = 4;

// SHARED DRAWS

#[test]
fn decks_of_two_sizes_draw_the_same_normals() {
    let process = process();
    let corner = process.corner("tt_025C_1v80").unwrap().clone();
    let device = process.device("nfet_01v8").unwrap().clone();
    let mismatch = mismatch_subset(&process, &corner).unwrap();
    let plain = write_subset(&process, &corner.process).unwrap();
    let mut session = session().unwrap();

    let mut shifts = Vec::new();
    for width in [0.42, 0.65] {
        let sizes = vec![(width, 0.15); INSTANCES];
        let name = format!("local_draws_{width}");
        let nominal_deck =
            LocalDeck::write(&process, &device, &corner, &plain, &folder("local"), &name, &sizes).unwrap();
        session.load(&nominal_deck.deck).unwrap();
        let nominal = session.instance_value(&nominal_deck.instances[0].path, "delvto").unwrap();

        let deck = LocalDeck::write(&process, &device, &corner, &mismatch, &folder("local"), &name, &sizes).unwrap();
        session.command("setseed 1").unwrap();
        session.load(&deck.deck).unwrap();
        let drawn: Vec<f64> = deck
            .instances
            .iter()
            .map(|instance| session.instance_value(&instance.path, "delvto").unwrap() - nominal)
            .collect();
        shifts.push(drawn);
    }

    let ratios: Vec<f64> = shifts[0].iter().zip(&shifts[1]).map(|(narrow, wide)| narrow / wide).collect();
    assert!(shifts[1].iter().all(|shift| shift.abs() > 1e-6), "{shifts:?}");
    for ratio in &ratios {
        assert!((ratio / ratios[0] - 1.0).abs() < 1e-6, "{ratios:?}");
    }
}

// WINDOW

#[test]
fn sample_outside_the_window_fails_with_its_instance_and_window() {
    let process = process();
    let corner = process.corner("tt_025C_1v80").unwrap().clone();
    let device = process.device("nfet_01v8").unwrap().clone();
    let mismatch = mismatch_subset(&process, &corner).unwrap();
    let sizes = vec![(0.42, 0.15); INSTANCES];
    let deck =
        LocalDeck::write(&process, &device, &corner, &mismatch, &folder("local"), "local_window", &sizes).unwrap();
    let mut session = session().unwrap();
    session.command("setseed 1").unwrap();
    session.load(&deck.deck).unwrap();

    let full = deck.measure(&mut session, &process, deck.full_window()).unwrap();
    let thresholds: Vec<f64> = full.into_iter().map(|measure| measure.unwrap()[0] * 1e-3).collect();
    let step = process.measure.gate_step;

    // The window of the lowest threshold, narrowed so that the highest falls one step outside
    let lowest = thresholds.iter().copied().fold(f64::INFINITY, f64::min);
    let highest = thresholds.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let outside = thresholds.iter().position(|threshold| *threshold == highest).unwrap();
    let inside = sweep_window(lowest, 0.0, corner.supply, step)[0] - step;
    let window = [inside, ((highest / step).floor() - 1.0) * step];
    let measured = deck.measure(&mut session, &process, window).unwrap();
    let error = format!("{:#}", measured[outside].as_ref().unwrap_err());
    assert!(error.contains(&deck.instances[outside].path) && error.contains("outside the sweep window"), "{error}");
    let lowest_index = thresholds.iter().position(|threshold| *threshold == lowest).unwrap();
    assert!(measured[lowest_index].is_ok());

    let window = [inside, ((highest / step).ceil() + 1.0) * step];
    assert!(deck.measure(&mut session, &process, window).unwrap().iter().all(Result::is_ok));
}

// DIFFERENCING ON A DECK

/// BSIM4 adds delvto to the threshold voltage, so a constant-current Vt moves by close to the step.
#[test]
fn flatband_step_moves_vt_by_about_the_step_and_the_instance_is_put_back() {
    let process = process();
    let corner = process.corner("tt_025C_1v80").unwrap().clone();
    let device = process.device("nfet_01v8").unwrap().clone();
    let plain = write_subset(&process, &corner.process).unwrap();
    let sizes = [(0.42, 0.15)];
    let deck =
        LocalDeck::write(&process, &device, &corner, &plain, &folder("local"), "local_differencing", &sizes).unwrap();
    let parameters: Vec<_> = process.local_parameters.iter().filter(|p| p.name == "Vfb").cloned().collect();
    let mut session = session().unwrap();
    session.load(&deck.deck).unwrap();
    let instance = deck.instances[0].path.clone();
    let nominal = session.instance_value(&instance, "delvto").unwrap();

    let mut bench = DeckBench::new(&mut session, &process, &deck, 0, deck.full_window(), &parameters);
    let table = local_responses(&mut bench, 1, &[10.0]).unwrap();
    bench.nominal().unwrap();
    let (vt, current) = (table[0][0], table[1][0]);
    assert!((vt.slope - 1.0).abs() < 0.05, "Vt moves {} mV per mV", vt.slope);
    assert!(current.slope < 0.0 && current.curvature.is_finite(), "{current:?}");
    assert_eq!(session.instance_value(&instance, "delvto").unwrap(), nominal);
}
