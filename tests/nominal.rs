use std::fs;

use upkeep_sigma::cell::characterise;
use upkeep_sigma::cell::grids::{ArcGrids, CellGrids, Grid, OutputGrids};
use upkeep_sigma::cell::netlist::Netlist;
use upkeep_sigma::cell::nominal::{check, gate, Line, Measures, Outcome};
use upkeep_sigma::liberty::readback::read_back;
use upkeep_sigma::liberty::writer::write_library;
use upkeep_sigma::liberty::{Conditions, Library};
use upkeep_sigma::spice::{session, Session};

mod common;

use common::{folder, Kit, CLKINV, CORNER};

// FIXTURES

/// The kit's smallest slew with its two smallest loads for timing, and for power its
/// smallest and largest load with one between them, because a step from the smallest load
/// straight to the largest gives a plan of too many time steps. The check reads no more.
fn small_library(session: &mut Session, kit: &Kit) -> Library {
    let delay = Grid { index_1: vec![0.01], index_2: vec![0.0005, 0.00187299] };
    let power = Grid { index_1: vec![0.01], index_2: vec![0.0005, 0.0262825, 1.38154] };
    let grids = CellGrids {
        cell: CLKINV.to_string(),
        outputs: vec![OutputGrids {
            name: "Y".to_string(),
            arcs: vec![ArcGrids { related_pin: "A".to_string(), delay, power }],
        }],
    };
    let found = characterise(session, &kit.setup("characterise"), CLKINV, &grids, 16.2656).unwrap();
    Library {
        name: format!("upkeep_sigma__{CORNER}"),
        comments: vec!["Made by the nominal check's integration test".to_string()],
        header: kit.header.clone(),
        conditions: Conditions { name: CORNER.to_string(), process: 1.0, voltage: 1.8, temperature: 25.0 },
        voltages: vec![
            ("VPWR".to_string(), 1.8),
            ("VPB".to_string(), 1.8),
            ("VGND".to_string(), 0.0),
            ("VNB".to_string(), 0.0),
        ],
        cells: vec![found.cell],
    }
}

fn checked(session: &mut Session, kit: &Kit, library: &Library) -> Outcome {
    let read = read_back(&write_library(library).unwrap(), "nominal.lib").unwrap();
    check(session, &kit.setup("check"), &read, &[CLKINV.to_string()]).unwrap()
}

fn failed(outcome: &Outcome) -> Vec<String> {
    outcome.lines.iter().filter(|line| !line.passed()).map(|line| line.figure.clone()).collect()
}

fn line<'a>(outcome: &'a Outcome, figure: &str) -> &'a Line {
    outcome.lines.iter().find(|line| line.figure == figure).unwrap_or_else(|| panic!("no line {figure}"))
}

// CHECK

#[test]
fn built_library_passes_and_planted_faults_fail() {
    let kit = Kit::new("nominal");
    let mut session = session().unwrap();
    let library = small_library(&mut session, &kit);

    let clean = checked(&mut session, &kit, &library);
    for line in &clean.lines {
        println!("{}", line.describe());
    }
    gate(&clean.lines).unwrap();
    let events = [
        "A rise_capacitance at 0.01000000000 ns, 0.0005000000000 pF",
        "A fall_capacitance at 0.01000000000 ns, 0.0005000000000 pF",
    ];
    let figures = [
        "A rise_capacitance",
        "A fall_capacitance",
        events[0],
        events[1],
        "leakage_power !A",
        "leakage_power A",
        "Y from A rise_power plus C V^2 at 0.01000000000 ns, 1.381540000 pF",
        "Y from A rise_power at 0.01000000000 ns, 0.0005000000000 pF",
        "Y from A fall_power at 0.01000000000 ns, 0.0005000000000 pF",
        "Y from A fall_power negated at 0.01000000000 ns, 0.0005000000000 pF",
        "Y from A fall_power negated, nearest point 0.01000000000 ns, 0.0005000000000 pF",
    ];
    for figure in figures {
        line(&clean, figure);
    }
    assert_eq!(clean.lines.len(), figures.len());
    let fall = line(&clean, "Y from A fall_power at 0.01000000000 ns, 0.0005000000000 pF");
    assert!(fall.value < 0.0 && fall.reference < 0.0, "{}", fall.describe());

    // Doubled leakage, doubled capacitance and swapped rise and fall energy
    let mut faulty = library.clone();
    for state in &mut faulty.cells[0].leakage {
        state.value *= 2.0;
    }
    let input = faulty.cells[0].pins.iter_mut().find(|pin| pin.name == "A").unwrap();
    for value in [&mut input.capacitance, &mut input.rise_capacitance, &mut input.fall_capacitance] {
        *value = value.map(|capacitance| 2.0 * capacitance);
    }
    let output = faulty.cells[0].pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
    for power in &mut output.internal_power {
        std::mem::swap(&mut power.rise_power, &mut power.fall_power);
    }
    let outcome = checked(&mut session, &kit, &faulty);
    assert_eq!(
        failed(&outcome),
        [
            "A rise_capacitance",
            "A fall_capacitance",
            events[0],
            events[1],
            "leakage_power !A",
            "leakage_power A",
            "Y from A rise_power at 0.01000000000 ns, 0.0005000000000 pF",
            "Y from A fall_power at 0.01000000000 ns, 0.0005000000000 pF",
        ]
    );
    let rise = line(&outcome, "Y from A rise_power at 0.01000000000 ns, 0.0005000000000 pF");
    assert!(rise.describe().contains("signs differ"), "{}", rise.describe());

    // Swapped rise and fall capacitance, and the load's C V^2 left in each rise_power entry. Over
    // the whole event clkinv_8's rise and fall lie within 1 % of each other, so the swap passes.
    let mut faulty = library.clone();
    let input = faulty.cells[0].pins.iter_mut().find(|pin| pin.name == "A").unwrap();
    let (rise, fall) = (input.rise_capacitance.unwrap(), input.fall_capacitance.unwrap());
    assert!((rise / fall - 1.0).abs() < 0.01, "rise {rise} fall {fall}");
    (input.rise_capacitance, input.fall_capacitance) = (input.fall_capacitance, input.rise_capacitance);
    let output = faulty.cells[0].pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
    for power in &mut output.internal_power {
        let loads = power.rise_power.index_2.clone();
        for row in power.rise_power.values.iter_mut() {
            row.iter_mut().zip(&loads).for_each(|(value, load)| *value += load * 1.8 * 1.8);
        }
    }
    let outcome = checked(&mut session, &kit, &faulty);
    let missed = failed(&outcome);
    let energy = "Y from A rise_power plus C V^2 at 0.01000000000 ns, 1.381540000 pF";
    assert!(missed.iter().any(|found| found == energy), "{energy} passed: {missed:?}");
    assert!(!missed.iter().any(|found| found.contains("capacitance")), "{missed:?}");

    // GARBLED INPUT
    let mut other = library.clone();
    other.cells[0].name = "sky130_fd_sc_hd__clkinv_4".to_string();
    let read = read_back(&write_library(&other).unwrap(), "other.lib").unwrap();
    let error = format!("{:#}", check(&mut session, &kit.setup("check"), &read, &[CLKINV.to_string()]).unwrap_err());
    assert!(error.contains(&format!("holds no cell {CLKINV}")), "{error}");

    let mut bare = library.clone();
    bare.cells[0].pins.iter_mut().find(|pin| pin.name == "A").unwrap().fall_capacitance = None;
    let read = read_back(&write_library(&bare).unwrap(), "bare.lib").unwrap();
    let error = format!("{:#}", check(&mut session, &kit.setup("check"), &read, &[CLKINV.to_string()]).unwrap_err());
    assert!(error.contains("pin A of sky130_fd_sc_hd__clkinv_8 has no fall_capacitance"), "{error}");

    let mut stateless = library.clone();
    stateless.cells[0].leakage.retain(|state| state.when != "A");
    let read = read_back(&write_library(&stateless).unwrap(), "stateless.lib").unwrap();
    let error = format!("{:#}", check(&mut session, &kit.setup("check"), &read, &[CLKINV.to_string()]).unwrap_err());
    assert!(error.contains("no leakage_power for when A"), "{error}");
}

#[test]
fn missing_meas_result_fails_with_its_name() {
    let kit = Kit::new("nominal");
    let mut session = session().unwrap();
    let netlist = Netlist::read(&kit.process.cell_netlists, CLKINV).unwrap();
    let deck = folder("nominal/meas").join("meas.sp");
    let lines = [
        format!(".lib \"{}\" {}", kit.subset.path.display(), kit.subset.section),
        netlist.block.clone(),
        format!("XDUT a 0 0 vpwr vpwr y {CLKINV}"),
        "VPWR vpwr 0 1.8".to_string(),
        "VA a 0 PWL(0 0 10p 0 30p 1.8)".to_string(),
        ".end".to_string(),
    ];
    fs::write(&deck, format!("* meas test\n{}\n", lines.join("\n"))).unwrap();
    session.load(&deck).unwrap();
    session.analyse("tran 1p 100p").unwrap();

    let mut measures = Measures::new(&mut session).unwrap();
    let charge = measures.integral("inside", "i(va)", 10e-12, 30e-12).unwrap();
    assert!(charge < 0.0, "{charge:e}");
    for (name, signal, from, to) in [
        ("after", "i(va)", 200e-12, 300e-12),
        ("across", "i(va)", 50e-12, 100.001e-12),
        ("before", "i(va)", -1e-12, 30e-12),
        ("nothing", "i(vnothing)", 10e-12, 30e-12),
    ] {
        let error = format!("{:#}", measures.integral(name, signal, from, to).unwrap_err());
        assert!(error.contains(&format!("check_{name}")), "{error}");
    }
    let error = format!("{:#}", measures.value("late", "v(y)", 101e-12).unwrap_err());
    assert!(error.contains("check_late"), "{error}");
    assert!(measures.value("end", "v(a)", 100e-12).unwrap() > 1.79);
}
