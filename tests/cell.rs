use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use upkeep_sigma::cell::arcs::{find_arcs, Arc, Sense};
use upkeep_sigma::cell::bench::{
    Estimate, Plan, StateBench, CELL_FALL, CELL_RISE, FALL_TRANSITION, QUANTITY_NAMES, RISE_TRANSITION,
};
use upkeep_sigma::cell::function::{bit, TruthTable};
use upkeep_sigma::cell::grids::{ArcGrids, CellGrids, Grid, OutputGrids};
use upkeep_sigma::cell::netlist::Netlist;
use upkeep_sigma::cell::nominal::check;
use upkeep_sigma::cell::sigma::MULTIPLE;
use upkeep_sigma::cell::{characterise, run_point, run_points, PointResult, Setup};
use upkeep_sigma::kit::liberty::ShippedLiberty;
use upkeep_sigma::liberty::copied::cell_text;
use upkeep_sigma::liberty::readback::read_back;
use upkeep_sigma::liberty::writer::write_library;
use upkeep_sigma::liberty::{
    Cell, Conditions, Direction, InternalPower, Library, PgPin, PgType, Pin, SigmaPair, Table, Timing, TimingSense,
};
use upkeep_sigma::listed::Misses;
use upkeep_sigma::process::default_path;
use upkeep_sigma::process::Process;
use upkeep_sigma::spice::{session, Session};
use upkeep_sigma::variation::{transistor_groups, GroupPerturber, TransistorGroup};

mod common;

use common::{folder, uniform_spreads, Kit, CLKINV, CORNER};

const XNOR: &str = "sky130_fd_sc_hd__xnor2_1";
const NAND: &str = "sky130_fd_sc_hd__nand2_1";

// FIXTURES

fn inverter_grids(slews: &[f64], loads: &[f64]) -> CellGrids {
    let grid = Grid { index_1: slews.to_vec(), index_2: loads.to_vec() };
    CellGrids {
        cell: CLKINV.to_string(),
        outputs: vec![OutputGrids {
            name: "Y".to_string(),
            arcs: vec![ArcGrids { related_pin: "A".to_string(), delay: grid.clone(), power: grid }],
        }],
    }
}

// FUNCTION AGAINST THE KIT'S VERILOG

fn verilog_table(process: &Process, netlist: &Netlist) -> Vec<Vec<bool>> {
    let inputs = netlist.inputs();
    let outputs = netlist.outputs();
    let mut bench = String::from("module upkeep_truth;\n");
    bench.push_str(&format!("reg {};\n", inputs.join(", ")));
    bench.push_str(&format!("wire {};\n", outputs.join(", ")));
    let connections: Vec<String> = inputs.iter().chain(&outputs).map(|p| format!(".{p}({p})")).collect();
    bench.push_str(&format!("{} dut ({});\n", netlist.cell, connections.join(", ")));
    bench.push_str("integer v;\ninitial begin\n");
    bench.push_str(&format!("  for (v = 0; v < {}; v = v + 1) begin\n", 1 << inputs.len()));
    bench.push_str(&format!(
        "    {{{}}} = v;\n    #1 $display(\"%0d{}\", v, {});\n",
        inputs.join(", "),
        " %b".repeat(outputs.len()),
        outputs.join(", ")
    ));
    bench.push_str("  end\nend\nendmodule\n");

    let work = folder("cell/verilog");
    let source = work.join(format!("{}_truth.v", netlist.cell));
    let compiled = work.join(format!("{}_truth.vvp", netlist.cell));
    fs::write(&source, bench).unwrap();
    let primitives = process.cell_verilog.with_file_name("primitives.v");
    let compile = Command::new("iverilog")
        .args(["-DFUNCTIONAL", "-DUNIT_DELAY=", "-o"])
        .arg(&compiled)
        .arg(&primitives)
        .arg(&process.cell_verilog)
        .arg(&source)
        .output()
        .expect("iverilog must be on PATH for this test");
    assert!(compile.status.success(), "iverilog failed: {}", String::from_utf8_lossy(&compile.stderr));
    let run = Command::new("vvp").arg(&compiled).output().expect("vvp must be on PATH for this test");
    assert!(run.status.success(), "vvp failed: {}", String::from_utf8_lossy(&run.stderr));

    let text = String::from_utf8(run.stdout).unwrap();
    let rows: Vec<Vec<bool>> = text
        .lines()
        .filter(|line| !line.trim().is_empty())
        .enumerate()
        .map(|(index, line)| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words[0].parse::<usize>().unwrap(), index, "line `{line}`");
            words[1..]
                .iter()
                .map(|w| match *w {
                    "0" => false,
                    "1" => true,
                    other => panic!("Verilog output `{other}` at vector {index} is not 0 or 1"),
                })
                .collect()
        })
        .collect();
    assert_eq!(rows.len(), 1 << inputs.len(), "Verilog printed {} vectors", rows.len());
    rows
}

/// Only the form the cell module writes
fn evaluate(function: &str, inputs: &[String], vector: usize) -> bool {
    match function {
        "0" => return false,
        "1" => return true,
        _ => {}
    }
    function.split(" | ").any(|term| {
        let term = term.strip_prefix('(').and_then(|t| t.strip_suffix(')')).unwrap_or_else(|| panic!("term `{term}`"));
        term.split('&').all(|literal| {
            let (name, wanted) = match literal.strip_prefix('!') {
                Some(name) => (name, false),
                None => (literal, true),
            };
            let index = inputs.iter().position(|i| i == name).unwrap_or_else(|| panic!("literal `{literal}`"));
            bit(vector, index, inputs.len()) == wanted
        })
    })
}

#[test]
fn function_matches_kit_verilog() {
    let kit = Kit::new("cell");
    let setup = kit.setup("function");
    let mut session = session().unwrap();
    let cells = [
        (CLKINV, Some("(!A)")),
        (XNOR, Some("(!A&!B) | (A&B)")),
        ("sky130_fd_sc_hd__a2bb2o_1", None),
        ("sky130_fd_sc_hd__mux2i_2", None),
        ("sky130_fd_sc_hd__fa_1", None),
        ("sky130_fd_sc_hd__o311ai_2", None),
    ];
    for (cell, expected) in cells {
        let netlist = Netlist::read(&kit.process.cell_netlists, cell).unwrap();
        let truth = TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
        let verilog = verilog_table(&kit.process, &netlist);
        for (output_index, output) in truth.outputs.iter().enumerate() {
            let function = truth.function(output_index);
            if let Some(expected) = expected {
                assert_eq!(function, expected, "{cell} {output}");
            }
            for (vector, row) in verilog.iter().enumerate() {
                assert_eq!(
                    truth.values[vector][output_index], row[output_index],
                    "{cell} {output} netlist at vector {vector}"
                );
                assert_eq!(
                    evaluate(&function, &truth.inputs, vector),
                    row[output_index],
                    "{cell} {function} at vector {vector}"
                );
            }
        }
        assert!(truth.leakage.iter().all(|&p| p > 0.0), "{cell} leakage {:?}", truth.leakage);
    }
}

#[test]
fn xnor_arcs_split_by_sense() {
    let kit = Kit::new("cell");
    let setup = kit.setup("xnor_arcs");
    let mut session = session().unwrap();
    let netlist = Netlist::read(&kit.process.cell_netlists, XNOR).unwrap();
    let truth = TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
    let arcs = find_arcs(&truth);
    let found: Vec<(&str, Sense, Option<&str>)> =
        arcs.iter().map(|a| (a.related_pin.as_str(), a.sense, a.when.as_deref())).collect();
    assert_eq!(
        found,
        [
            ("A", Sense::Positive, Some("B")),
            ("A", Sense::Negative, Some("!B")),
            ("B", Sense::Positive, Some("A")),
            ("B", Sense::Negative, Some("!A")),
        ]
    );
}

// HAND CHECK OF ONE NOMINAL POINT

/// Each edge is named in the `meas` line itself. The input rises first, so the output of the
/// inverter falls first.
#[test]
fn nominal_point_matches_ngspice_meas() {
    let kit = Kit::new("cell");
    let setup = kit.setup("meas");
    let mut session = session().unwrap();
    let netlist = Netlist::read(&kit.process.cell_netlists, CLKINV).unwrap();
    let truth = TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
    let arcs = find_arcs(&truth);
    let arc: &Arc = &arcs[0];
    let bench = StateBench { setup: &setup, netlist: &netlist, arc, state: arc.states[0] };

    // Run at the settled reference's step, where meas's linear crossings miss by a
    // hundredth of their miss on the plan's own step.
    let estimate = Estimate { delay: 100e-12, transition_low: 30e-12, transition_high: 200e-12 };
    let plan = Plan::new(&kit.header, 0.0531329, 0.0262825, &estimate).unwrap().settled();
    session.load(&bench.write(&plan).unwrap()).unwrap();
    let waveforms = bench.transient(&mut session, &plan).unwrap();
    let measured = bench.measure(&waveforms, &plan).unwrap().unwrap();

    let supply = setup.corner.supply;
    let header = &kit.header;
    let level = |percent: f64| percent / 100.0 * supply;
    let commands = [
        (
            CELL_FALL,
            format!(
                "meas tran upkeep_fall trig v(a) val={} rise=1 targ v(y) val={} fall=1",
                level(header.input_threshold_pct_rise),
                level(header.output_threshold_pct_fall)
            ),
        ),
        (
            CELL_RISE,
            format!(
                "meas tran upkeep_rise trig v(a) val={} fall=1 targ v(y) val={} rise=1",
                level(header.input_threshold_pct_fall),
                level(header.output_threshold_pct_rise)
            ),
        ),
        (
            FALL_TRANSITION,
            format!(
                "meas tran upkeep_falling trig v(y) val={} fall=1 targ v(y) val={} fall=1",
                level(header.slew_upper_threshold_pct_fall),
                level(header.slew_lower_threshold_pct_fall)
            ),
        ),
        (
            RISE_TRANSITION,
            format!(
                "meas tran upkeep_rising trig v(y) val={} rise=1 targ v(y) val={} rise=1",
                level(header.slew_lower_threshold_pct_rise),
                level(header.slew_upper_threshold_pct_rise)
            ),
        ),
    ];
    for (quantity, command) in commands {
        session.command(&command).unwrap();
        let name = command.split_whitespace().nth(2).unwrap();
        let mut reference = session.scalar(name).unwrap();
        if quantity == RISE_TRANSITION || quantity == FALL_TRANSITION {
            reference /= header.slew_derate_from_library;
        }
        let ours = measured.timing[quantity];
        assert!(ours > 5e-12, "{} {ours}", QUANTITY_NAMES[quantity]);

        assert!(
            ((ours - reference) / reference).abs() < 1e-5,
            "{} {ours:.6e} against meas {reference:.6e}",
            QUANTITY_NAMES[quantity]
        );
    }
}

// SIGMA TABLES FROM LOCAL SPREADS

#[test]
fn clkinv_tables_come_from_local_spreads() {
    let kit = Kit::new("cell");
    let setup = kit.setup("tables");
    let mut session = session().unwrap();
    let grids = inverter_grids(&[0.650743, 1.5], &[0.368806, 1.38154]);
    let result = characterise(&mut session, &setup, CLKINV, &grids, 16.2656).unwrap();

    let cell = &result.cell;
    let output = cell.pins.iter().find(|p| p.name == "Y").unwrap();
    assert_eq!(output.function.as_deref(), Some("(!A)"));
    assert_eq!(output.timings.len(), 1);
    let timing = &output.timings[0];
    assert_eq!(
        (timing.related_pin.as_str(), timing.timing_sense, timing.when.clone()),
        ("A", TimingSense::NegativeUnate, None)
    );
    assert_eq!(cell.leakage.iter().map(|l| l.when.as_str()).collect::<Vec<_>>(), ["!A", "A"]);
    let input = cell.pins.iter().find(|p| p.name == "A").unwrap();
    assert!(input.rise_capacitance.unwrap() > 0.0 && input.fall_capacitance.unwrap() > 0.0);

    let report = &result.report;
    let counts: Vec<usize> = report.groups.iter().map(|g| g.fingers.len()).collect();
    assert_eq!(counts, [12, 8]);
    let names = |list: &[upkeep_sigma::cell::sigma::GroupParameter]| -> Vec<String> {
        list.iter().map(|p| p.name.clone()).collect()
    };
    assert_eq!(
        names(&report.parameters),
        ["Vfb of X0 group of 12 pfet_01v8_hvt 1 x 0.15 um", "Vfb of X1 group of 8 nfet_01v8 0.42 x 0.15 um"]
    );
    assert_eq!(
        names(&report.skipped),
        ["mu0 of X0 group of 12 pfet_01v8_hvt 1 x 0.15 um", "mu0 of X1 group of 8 nfet_01v8 0.42 x 0.15 um"]
    );
    assert!(report.skipped.iter().all(|p| p.reason() == "not drawn by the kit"), "{:?}", report.skipped);
    assert!(report.transients >= 4 * 5, "{} transients", report.transients);

    let tables = [
        &timing.sigma_cell_rise,
        &timing.sigma_cell_fall,
        &timing.sigma_rise_transition,
        &timing.sigma_fall_transition,
    ];
    for (quantity, table) in tables.iter().enumerate() {
        for row in table.late.values.iter().chain(&table.early.values) {
            assert!(row.iter().all(|&value| value > 0.0), "{} {row:?}", QUANTITY_NAMES[quantity]);
        }
    }

    // Product route against the table
    let state = &report.states[0];
    let (i, j) = (state.delay.len() - 1, state.delay[0].len() - 1);
    let tabled = &state.delay[i][j];
    let arc = &report.arcs[state.arc];
    let netlist = Netlist::read(&kit.process.cell_netlists, CLKINV).unwrap();
    let bench = StateBench { setup: &setup, netlist: &netlist, arc, state: state.state };
    let again = run_point(&mut session, &bench, &tabled.plan, &report.groups).unwrap();
    for (quantity, quantity_name) in QUANTITY_NAMES.iter().enumerate() {
        let (table_late, table_early) = tabled.late_early(quantity).unwrap();
        let (late, early) = again.late_early(quantity).unwrap();
        for (name, table, fresh) in [("late", table_late, late), ("early", table_early, early)] {
            assert!(
                ((table - fresh) / fresh).abs() < 1e-6,
                "{quantity_name} {name}: table {table:.6e} s, product route {fresh:.6e} s"
            );
        }
    }
}

// GROUPED FINGERS AGAINST EACH FINGER ALONE

fn each_finger_alone(groups: &[TransistorGroup]) -> Vec<TransistorGroup> {
    groups
        .iter()
        .flat_map(|group| {
            group.fingers.iter().map(|finger| TransistorGroup { fingers: vec![finger.clone()], ..group.clone() })
        })
        .collect()
}

/// The table's own widening until the nominal run holds, then a plan from what it measured
fn holding_plan(session: &mut Session, kit: &Kit, bench: &StateBench, slew: f64, load: f64) -> Plan {
    let mut estimate = Estimate::guess(slew);
    for _ in 0..4 {
        let plan = Plan::new(&kit.header, slew, load, &estimate).unwrap();
        session.load(&bench.write(&plan).unwrap()).unwrap();
        let waveforms = bench.transient(session, &plan).unwrap();
        match bench.measure(&waveforms, &plan).unwrap() {
            Ok(measured) => return Plan::new(&kit.header, slew, load, &Estimate::from_measured(&measured)).unwrap(),
            Err(shortfall) => estimate = estimate.widened(shortfall.measured.as_ref()),
        }
    }
    panic!("no plan held at slew {slew} ns, load {load} pF in 4 attempts");
}

fn last_interval_midpoint(index: &[f64]) -> f64 {
    let count = index.len();
    0.5 * (index[count - 2] + index[count - 1])
}

#[test]
fn grouped_fingers_match_each_finger_moved_alone() {
    let kit = Kit::new("cell");
    let setup = kit.setup("fingers");
    let mut session = session().unwrap();
    let shipped = kit.process.liberty_folder.join(format!("{}__{CORNER}.lib", kit.process.cell_library));
    let grids = ShippedLiberty::open(&shipped).unwrap().grids(CLKINV).unwrap();
    let delay = &grids.output("Y").unwrap().arc("A").unwrap().delay;
    let slew = last_interval_midpoint(&delay.index_1);
    let load = last_interval_midpoint(&delay.index_2);

    let netlist = Netlist::read(&kit.process.cell_netlists, CLKINV).unwrap();
    let truth = TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
    let arcs = find_arcs(&truth);
    let bench = StateBench { setup: &setup, netlist: &netlist, arc: &arcs[0], state: arcs[0].states[0] };
    let groups = transistor_groups(&netlist, &kit.process, &kit.spreads).unwrap();
    let fingers = each_finger_alone(&groups);
    assert_eq!((groups.len(), fingers.len()), (2, 20));

    let plan = holding_plan(&mut session, &kit, &bench, slew, load);
    let grouped: PointResult = run_point(&mut session, &bench, &plan, &groups).unwrap();
    let alone: PointResult = run_point(&mut session, &bench, &plan, &fingers).unwrap();
    assert_eq!((grouped.changes.len(), alone.changes.len()), (2, 20));

    println!("clkinv_8 A->Y at slew {slew} ns, load {load} pF, in ps");
    println!("| quantity | side | grouped | each finger alone | difference |");
    println!("|---|---|---|---|---|");
    let mut misses = Vec::new();
    for (quantity, name) in QUANTITY_NAMES.iter().enumerate() {
        let (grouped_late, grouped_early) = grouped.late_early(quantity).unwrap();
        let (alone_late, alone_early) = alone.late_early(quantity).unwrap();
        for (side, by_group, by_finger) in [("late", grouped_late, alone_late), ("early", grouped_early, alone_early)] {
            let difference = by_group / by_finger - 1.0;
            println!(
                "| {name} | {side} | {:.4} | {:.4} | {:+.2} % |",
                by_group * 1e12,
                by_finger * 1e12,
                difference * 100.0
            );
            if difference.is_nan() || difference.abs() >= 0.05 {
                misses.push(format!("{name} {side} {difference:+.4}"));
            }
        }
    }
    assert!(misses.is_empty(), "grouped and single fingers differ by 5 % or more: {misses:?}");
}

// ONE LOAD PER SIDE STATE

fn relative(found: f64, expected: f64) -> f64 {
    if found == expected {
        0.0
    } else {
        ((found - expected) / expected).abs()
    }
}

/// The nominal figures and sigmas each against the same figure of `fresh`. Each change is
/// taken relative to its quantity's nominal, because a change of 1e-17 s from a mobility
/// group sits at the numerical floor of two runs of a 0.5 ns delay.
fn worst_difference(reused: &PointResult, fresh: &PointResult) -> f64 {
    assert_eq!(reused.changes.len(), fresh.changes.len());
    let figures = |point: &PointResult| -> Vec<f64> {
        let nominal = &point.nominal;
        let sigmas = (0..4).flat_map(|quantity| {
            let (late, early) = point.late_early(quantity).unwrap();
            [late, early]
        });
        nominal.timing.iter().chain(&nominal.energy).chain(&nominal.charge).copied().chain(sigmas).collect()
    };
    let mut worst = figures(reused)
        .iter()
        .zip(figures(fresh))
        .map(|(&found, expected)| relative(found, expected))
        .fold(0.0, f64::max);
    for (found, expected) in reused.changes.iter().zip(&fresh.changes) {
        for quantity in 0..4 {
            let nominal = fresh.nominal.timing[quantity];
            let up = (found[quantity].0 - expected[quantity].0) / nominal;
            let down = (found[quantity].1 - expected[quantity].1) / nominal;
            worst = worst.max(up.abs()).max(down.abs());
        }
    }
    worst
}

#[test]
fn copies_at_nominal_match_copy_zero_and_a_moved_copy_moves_alone() {
    let kit = Kit::new("cell");
    let setup = kit.setup("copies");
    let mut session = session().unwrap();
    let netlist = Netlist::read(&kit.process.cell_netlists, CLKINV).unwrap();
    let truth = TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
    let arcs = find_arcs(&truth);
    let bench = StateBench { setup: &setup, netlist: &netlist, arc: &arcs[0], state: arcs[0].states[0] };
    let groups = transistor_groups(&netlist, &kit.process, &kit.spreads).unwrap();
    let plan = holding_plan(&mut session, &kit, &bench, 0.1, 0.05);

    // Deck text
    let deck = bench.write_copies(&plan, &[CLKINV.to_string(), CLKINV.to_string()], "").unwrap();
    let text = fs::read_to_string(&deck).unwrap();
    for line in [format!("XDUT_C2 a_c2 0 0 vpwr_c2 vpwr_c2 y_c2 {CLKINV}"), "VSUPPLY_C2 vpwr_c2 0 1.8".to_string()] {
        assert!(text.lines().any(|found| found == line), "no line `{line}` in\n{text}");
    }
    assert!(text.contains("reltol=1e-4"), "{text}");

    // Unmoved copies
    session.load(&deck).unwrap();
    let timing = |session: &mut Session| -> Vec<[f64; 4]> {
        let waveforms = bench.transient_copies(session, &plan, 3).unwrap();
        waveforms.iter().map(|copy| bench.measure(copy, &plan).unwrap().unwrap().timing).collect()
    };
    let found = timing(&mut session);
    for copy in 1..3 {
        let worst = (0..4).map(|q| relative(found[copy][q], found[0][q])).fold(0.0, f64::max);
        assert!(worst <= 1e-9, "copy {copy} at nominal differs from copy 0 by {worst:.3e} relative");
    }

    // One copy moved
    let nfet = groups.iter().find(|group| group.device == "nfet_01v8").unwrap();
    let mut values = vec![0.0; kit.process.local_parameters.len()];
    values[0] = 30.0;
    GroupPerturber::new(&kit.process).unwrap().apply_copies(&mut session, &[(2, nfet, values)]).unwrap();
    let found = timing(&mut session);
    let worst = (0..4).map(|q| relative(found[1][q], found[0][q])).fold(0.0, f64::max);
    assert!(worst <= 1e-9, "copy 1 moved with copy 2 by {worst:.3e} relative");
    assert!(
        found[2][CELL_FALL] > found[0][CELL_FALL] * 1.005,
        "a higher nfet threshold on copy 2 gives cell_fall {:.4e} against {:.4e}",
        found[2][CELL_FALL],
        found[0][CELL_FALL]
    );
}

#[test]
fn reused_deck_matches_a_fresh_load() {
    let kit = Kit::new("cell");
    let setup = kit.setup("reused_deck");
    let mut session = session().unwrap();
    let netlist = Netlist::read(&kit.process.cell_netlists, NAND).unwrap();
    let truth = TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
    let arcs = find_arcs(&truth);
    let bench = StateBench { setup: &setup, netlist: &netlist, arc: &arcs[0], state: arcs[0].states[0] };
    let groups = transistor_groups(&netlist, &kit.process, &kit.spreads).unwrap();

    let first = holding_plan(&mut session, &kit, &bench, 0.01, 0.0005);
    let second = holding_plan(&mut session, &kit, &bench, 0.5, 0.05);
    let reused = run_points(&mut session, &bench, &[first, second], &groups).unwrap();
    assert!(!reused[1].changes.is_empty());
    let fresh = run_point(&mut session, &bench, &second, &groups).unwrap();
    let worst = worst_difference(&reused[1], &fresh);
    assert!(worst <= 1e-9, "the reused deck differs from a fresh load by {worst:.3e} relative");
    assert!(worst_difference(&reused[0], &fresh) > 1e-3);

    // Stimulus kept over a reset
    session.load(&bench.write(&first).unwrap()).unwrap();
    bench.move_to(&mut session, &second, 1).unwrap();
    session.reset().unwrap();
    let waveforms = bench.transient(&mut session, &second).unwrap();
    let measured = bench.measure(&waveforms, &second).unwrap().unwrap();
    let worst = measured.timing.iter().zip(&fresh.nominal.timing).map(|(&a, &b)| relative(a, b)).fold(0.0, f64::max);
    assert!(worst <= 1e-9, "after a reset the deck differs from a fresh load by {worst:.3e} relative");
}

// STATE GROUPS OF A WRITTEN LIBRARY

/// The sigma tables come from whatever spreads tests/common gives, so only their sameness
/// across groups is checked here.
#[test]
fn nand_writes_one_group_per_side_state_and_reads_back() {
    let kit = Kit::new("cell");
    let setup = kit.setup("state_groups");
    let mut session = session().unwrap();
    let grid = Grid { index_1: vec![0.01, 0.0230506], index_2: vec![0.0005, 0.00187299] };
    let arcs = ["A", "B"]
        .map(|pin| ArcGrids { related_pin: pin.to_string(), delay: grid.clone(), power: grid.clone() })
        .to_vec();
    let grids = CellGrids { cell: NAND.to_string(), outputs: vec![OutputGrids { name: "Y".to_string(), arcs }] };
    let result = characterise(&mut session, &setup, NAND, &grids, 3.7536).unwrap();

    // WRITTEN ORDER
    let output = result.cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
    let groups: Vec<(&str, TimingSense, Option<&str>)> = output
        .timings
        .iter()
        .map(|timing| (timing.related_pin.as_str(), timing.timing_sense, timing.when.as_deref()))
        .collect();
    let negative = TimingSense::NegativeUnate;
    assert_eq!(
        groups,
        [("A", negative, None), ("A", negative, Some("B")), ("B", negative, None), ("B", negative, Some("A"))]
    );
    assert_eq!(output.internal_power.len(), 2);
    for (arc, pair) in output.timings.chunks(2).enumerate() {
        let refined = &result.report.refinements[arc].grid;
        for timing in pair {
            assert_eq!((&timing.cell_rise.index_1, &timing.cell_rise.index_2), (&refined.index_1, &refined.index_2));
        }
        let (slowest, state) = (&pair[0], &pair[1]);
        assert_eq!(
            (&slowest.cell_rise, &slowest.cell_fall, &slowest.rise_transition, &slowest.fall_transition),
            (&state.cell_rise, &state.cell_fall, &state.rise_transition, &state.fall_transition)
        );
        assert_eq!(
            (&slowest.sigma_cell_rise, &slowest.sigma_cell_fall),
            (&state.sigma_cell_rise, &state.sigma_cell_fall)
        );
        assert_eq!(
            (&slowest.sigma_rise_transition, &slowest.sigma_fall_transition),
            (&state.sigma_rise_transition, &state.sigma_fall_transition)
        );
    }

    // READ BACK
    let library = Library {
        name: format!("upkeep_sigma__{CORNER}"),
        comments: vec!["Made by the state group test of tests/cell.rs".to_string()],
        header: kit.header.clone(),
        conditions: Conditions { name: CORNER.to_string(), process: 1.0, voltage: 1.8, temperature: 25.0 },
        voltages: ["VPWR", "VPB", "VGND", "VNB"]
            .iter()
            .map(|name| (name.to_string(), if name.starts_with("VP") { 1.8 } else { 0.0 }))
            .collect(),
        cells: vec![result.cell.clone()],
    };
    let text = write_library(&library).unwrap();
    assert!(text.contains("when : \"B\";\n                sdf_cond : \"B\";"), "{text}");
    let read = read_back(&text, "state_groups.lib").unwrap();
    let read_output = read.cells[0].pins.iter().find(|pin| pin.name == "Y").unwrap();
    assert_eq!(read_output.timings.len(), output.timings.len());
    for written in &output.timings {
        let found: Vec<&Timing> = read_output
            .timings
            .iter()
            .filter(|timing| timing.related_pin == written.related_pin && timing.when == written.when)
            .collect();
        assert_eq!(found.len(), 1, "{} when {:?}", written.related_pin, written.when);
        let (written_value, read_value) =
            (written.sigma_cell_fall.late.values[1][1], found[0].sigma_cell_fall.late.values[1][1]);
        assert!((read_value - written_value).abs() <= 1e-9 * written_value.abs(), "{read_value} {written_value}");
        assert_eq!(found[0].cell_rise.index_2, written.cell_rise.index_2);
    }

    // CHECK NOMINAL LOOKUPS
    let outcome = check(&mut session, &kit.setup("state_groups_check"), &read, &[NAND.to_string()]).unwrap();
    for line in &outcome.lines {
        println!("{}", line.describe());
    }
    for figure in ["A rise_capacitance", "B fall_capacitance", "Y from A rise_power at", "Y from B fall_power at"] {
        assert!(outcome.lines.iter().any(|line| line.figure.starts_with(figure)), "no line {figure}");
    }
}

// FAILURES

#[test]
fn impossible_load_in_the_middle_fails_the_table() {
    let kit = Kit::new("cell");
    let setup = kit.setup("impossible");
    let mut session = session().unwrap();
    let grids = inverter_grids(&[0.01, 0.0230506], &[0.0005, 1e6]);
    let error = format!(
        "{:#}",
        characterise(&mut session, &setup, CLKINV, &grids, 16.2656).err().expect("the table must fail")
    );
    for part in [CLKINV, "arc A->Y", "slew 0.01000000000 ns", "load 1.000000000e6 pF"] {
        assert!(error.contains(part), "`{part}` is not in: {error}");
    }
}

#[test]
fn failed_transient_fails_the_table() {
    let kit = Kit::new("cell");
    let setup = kit.setup("failed_transient");
    let mut session = session().unwrap();
    let grids = inverter_grids(&[0.01], &[1e308]);
    let error = format!(
        "{:#}",
        characterise(&mut session, &setup, CLKINV, &grids, 16.2656).err().expect("the table must fail")
    );
    for part in [CLKINV, "arc A->Y", "slew 0.01000000000 ns", "load 1.000000000e308 pF", "nominal run", "tran"] {
        assert!(error.contains(part), "`{part}` is not in: {error}");
    }
}

#[test]
fn unknown_cell_missing_arc_or_wrong_units_fail() {
    let kit = Kit::new("cell");
    let setup = kit.setup("garbled");
    let mut session = session().unwrap();
    let grids = inverter_grids(&[0.01], &[0.0005]);
    assert!(characterise(&mut session, &setup, "sky130_fd_sc_hd__nocell_1", &grids, 1.0).is_err());

    let mut renamed = grids.clone();
    renamed.outputs[0].arcs[0].related_pin = "B".to_string();
    let error = format!("{:#}", characterise(&mut session, &setup, CLKINV, &renamed, 16.2656).err().unwrap());
    assert!(error.contains("no arc from A"), "{error}");

    let mut header = kit.header.clone();
    header.time_unit = "1ps".to_string();
    let setup = Setup { header: &header, ..kit.setup("garbled") };
    let error = format!("{:#}", characterise(&mut session, &setup, CLKINV, &grids, 16.2656).err().unwrap());
    assert!(error.contains("time_unit"), "{error}");
}

#[test]
fn cell_with_zero_spreads_fails() {
    let kit = Kit::new("cell");
    let zero = uniform_spreads(&kit.process, &[0.0, 0.0]);
    let setup = Setup { spreads: &zero, ..kit.setup("zero_spreads") };
    let mut session = session().unwrap();
    let grids = inverter_grids(&[0.01], &[0.0005]);
    let error = format!(
        "{:#}",
        characterise(&mut session, &setup, CLKINV, &grids, 16.2656).err().expect("zero spreads must fail")
    );
    for part in [
        CLKINV,
        "Vfb of X0 group of 12 pfet_01v8_hvt 1 x 0.15 um (zero spread)",
        "mu0 of X0 group of 12 pfet_01v8_hvt 1 x 0.15 um (not drawn by the kit)",
        "Vfb of X1 group of 8 nfet_01v8 0.42 x 0.15 um (zero spread)",
        "mu0 of X1 group of 8 nfet_01v8 0.42 x 0.15 um (not drawn by the kit)",
    ] {
        assert!(error.contains(part), "`{part}` is not in: {error}");
    }

    let netlist = Netlist::read(&kit.process.cell_netlists, CLKINV).unwrap();
    let only_mobility = uniform_spreads(&kit.process, &[0.0, 0.01]);
    let error = format!("{:#}", transistor_groups(&netlist, &kit.process, &only_mobility).unwrap_err());
    assert!(error.contains("a sigma(mu0) of 0.01 ln, which section tt_mm does not draw"), "{error}");
}

#[test]
fn failed_sigma_run_fails_the_cell_with_its_point_named() {
    let kit = Kit::new("cell");
    let far = uniform_spreads(&kit.process, &[3000.0, 0.0]);
    let setup = Setup { spreads: &far, ..kit.setup("far_spreads") };
    let mut session = session().unwrap();
    let grids = inverter_grids(&[0.01], &[0.0005]);
    let error = format!(
        "{:#}",
        characterise(&mut session, &setup, CLKINV, &grids, 16.2656).err().expect("a 3 V step must fail")
    );
    for part in [CLKINV, "sigma cell", "arc A->Y", "slew 0.01000000000 ns", "load 0.0005000000000 pF"] {
        assert!(error.contains(part), "`{part}` is not in: {error}");
    }
}

#[test]
fn size_missing_from_the_local_spreads_fails_the_cell() {
    let kit = Kit::new("cell");
    let mut spreads = kit.spreads.clone();
    spreads.sizes.retain(|size| !(size.device == "nfet_01v8" && (size.width_um - 0.42).abs() < 1e-9));
    let setup = Setup { spreads: &spreads, ..kit.setup("missing_size") };
    let mut session = session().unwrap();
    let grids = inverter_grids(&[0.01], &[0.0005]);
    let error = format!(
        "{:#}",
        characterise(&mut session, &setup, CLKINV, &grids, 16.2656).err().expect("a missing size must fail")
    );
    for part in [CLKINV, "instance X1", "nfet_01v8 0.42 x 0.15 um"] {
        assert!(error.contains(part), "`{part}` is not in: {error}");
    }
}

// PERTURBATION OF A CELL

#[test]
fn group_perturber_moves_each_group_and_puts_it_back() {
    let kit = Kit::new("cell");
    let setup = kit.setup("perturber");
    let mut session = session().unwrap();
    let netlist = Netlist::read(&kit.process.cell_netlists, CLKINV).unwrap();
    TruthTable::simulate(&mut session, &setup, &netlist).unwrap();
    let groups = transistor_groups(&netlist, &kit.process, &kit.spreads).unwrap();
    let read = |session: &mut Session| -> Vec<Vec<[f64; 2]>> {
        groups
            .iter()
            .map(|group| {
                group
                    .fingers
                    .iter()
                    .map(|f| ["delvto", "mulu0"].map(|name| session.instance_value(&f.path, name).unwrap()))
                    .collect()
            })
            .collect()
    };
    let nominal = read(&mut session);
    let mut perturber = GroupPerturber::new(&kit.process).unwrap();

    // Vfb of the nfet group
    let step = groups[1].step()[0];
    let sigma = kit.spreads.size("nfet_01v8", 0.42, 0.15).unwrap().sigma[0];
    assert!((step - sigma / 8f64.sqrt()).abs() < 1e-9, "{step}");
    perturber.apply(&mut session, &groups[1], &[-MULTIPLE * step, 0.0]).unwrap();
    session.analyse("op").unwrap();
    let moved = read(&mut session);
    for (group, (now, before)) in moved.iter().zip(&nominal).enumerate() {
        for (finger, (now, before)) in now.iter().zip(before).enumerate() {
            let shift = if group == 1 { -MULTIPLE * step * 1e-3 } else { 0.0 };
            assert!((now[0] - before[0] - shift).abs() < 1e-12, "group {group} finger {finger} delvto {}", now[0]);
            assert_eq!(now[1], before[1], "group {group} finger {finger} mulu0");
        }
    }

    // mu0 of the pfet group, the nfet group back
    perturber.apply(&mut session, &groups[0], &[0.0, 0.01]).unwrap();
    session.analyse("op").unwrap();
    let moved = read(&mut session);
    for (group, (now, before)) in moved.iter().zip(&nominal).enumerate() {
        for (finger, (now, before)) in now.iter().zip(before).enumerate() {
            let factor = if group == 0 { 0.01f64.exp() } else { 1.0 };
            assert!((now[0] - before[0]).abs() < 1e-15, "group {group} finger {finger} delvto {}", now[0]);
            assert!(((now[1] - before[1] * factor) / now[1]).abs() < 1e-12, "group {group} finger {finger} mulu0");
        }
    }

    perturber.nominal(&mut session).unwrap();
    session.analyse("op").unwrap();
    for (now, before) in read(&mut session).iter().flatten().zip(nominal.iter().flatten()) {
        assert!((now[0] - before[0]).abs() < 1e-15 && ((now[1] - before[1]) / before[1]).abs() < 1e-12);
    }
    assert!(perturber.apply(&mut session, &groups[0], &[1.0]).is_err());
    assert!(perturber.apply(&mut session, &groups[0], &[1.0, 0.0, 0.0]).is_err());
}

// ARCS IN WORKER PROCESSES

/// A kit Liberty of one nand2_1 whose tables all lie on `grid`, with placeholder values,
/// because `cells` takes its grids from the kit's Liberty.
fn grid_library(kit: &Kit, grid: &Grid) -> Library {
    let table = Table {
        index_1: grid.index_1.clone(),
        index_2: grid.index_2.clone(),
        values: vec![vec![1.0; grid.index_2.len()]; grid.index_1.len()],
    };
    let sigma = SigmaPair { early: table.clone(), late: table.clone() };
    let pin = |name: &str, direction: Direction| Pin {
        name: name.to_string(),
        direction,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: None,
        timings: Vec::new(),
        internal_power: Vec::new(),
    };
    let mut output = pin("Y", Direction::Output);
    output.function = Some("(!A) | (!B)".to_string());
    for related in ["A", "B"] {
        output.timings.push(Timing {
            related_pin: related.to_string(),
            timing_sense: TimingSense::NegativeUnate,
            when: None,
            cell_rise: table.clone(),
            cell_fall: table.clone(),
            rise_transition: table.clone(),
            fall_transition: table.clone(),
            sigma_cell_rise: sigma.clone(),
            sigma_cell_fall: sigma.clone(),
            sigma_rise_transition: sigma.clone(),
            sigma_fall_transition: sigma.clone(),
        });
        output.internal_power.push(InternalPower {
            related_pin: related.to_string(),
            when: None,
            rise_power: table.clone(),
            fall_power: table.clone(),
        });
    }
    let cell = Cell {
        name: NAND.to_string(),
        area: 3.7536,
        pg_pins: [("VGND", PgType::PrimaryGround), ("VPWR", PgType::PrimaryPower)]
            .map(|(name, pg_type)| PgPin { name: name.to_string(), pg_type, voltage_name: name.to_string() })
            .to_vec(),
        pins: vec![pin("A", Direction::Input), pin("B", Direction::Input), output],
        leakage: Vec::new(),
    };
    Library {
        name: "grids_only".to_string(),
        comments: vec!["Grids for the worker test of tests/cell.rs".to_string()],
        header: kit.header.clone(),
        conditions: Conditions { name: CORNER.to_string(), process: 1.0, voltage: 1.8, temperature: 25.0 },
        voltages: vec![("VPWR".to_string(), 1.8), ("VGND".to_string(), 0.0)],
        cells: vec![cell],
    }
}

/// A folder to run `cells` in, with the process file pointing at the grid Liberty and the
/// local spreads of tests/cases where `cells` looks for them
fn cells_folder(kit: &Kit, name: &str, grid: &Grid) -> PathBuf {
    let work = folder(&format!("cell/{name}"));
    let liberty = work.join("lib");
    fs::create_dir_all(&liberty).unwrap();
    let text = write_library(&grid_library(kit, grid)).unwrap();
    fs::write(liberty.join(format!("{}__{CORNER}.lib", kit.process.cell_library)), text).unwrap();

    let process = fs::read_to_string(default_path()).unwrap();
    let lines: Vec<String> = process
        .lines()
        .map(|line| match line.starts_with("liberty_folder = ") {
            true => format!("liberty_folder = \"{}\"", liberty.display()),
            false => line.to_string(),
        })
        .collect();
    assert!(lines.iter().any(|line| line.contains(&*liberty.to_string_lossy())));
    fs::write(work.join("process.toml"), lines.join("\n")).unwrap();

    let spreads = work.join("build/bpv");
    fs::create_dir_all(&spreads).unwrap();
    let fixture = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/local_{CORNER}.toml"));
    fs::copy(fixture, spreads.join(format!("local_{CORNER}.toml"))).unwrap();
    work
}

fn run_cells(work: &Path, jobs: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_upkeep-sigma"))
        .current_dir(work)
        .args(["--process", "process.toml", "cells", "--corner", CORNER, "--cell", NAND, "--out", "out"])
        .args(["--jobs", jobs])
        .output()
        .unwrap()
}

fn written(work: &Path) -> (String, String) {
    let path = work.join(format!("out/upkeep_sigma__{CORNER}.lib"));
    let text = fs::read_to_string(&path).unwrap();
    fs::remove_file(&path).unwrap();
    let report = path.with_extension("md");
    let report_text = fs::read_to_string(&report).unwrap();
    fs::remove_file(&report).unwrap();
    (text, report_text)
}

#[test]
fn one_and_two_jobs_write_the_same_library() {
    let kit = Kit::new("cell");
    let grid = Grid { index_1: vec![0.01, 0.0230506], index_2: vec![0.0005, 0.00187299] };
    let work = cells_folder(&kit, "jobs", &grid);

    let mut libraries = Vec::new();
    for jobs in ["1", "2"] {
        let output = run_cells(&work, jobs);
        assert!(output.status.success(), "--jobs {jobs}: {}", String::from_utf8_lossy(&output.stderr));
        let misses = Misses::read(&work.join(format!("out/upkeep_sigma__{CORNER}.misses.toml"))).unwrap();
        assert_eq!(
            (misses.cells.as_slice(), misses.copied.len(), misses.miss.len()),
            ([NAND.to_string()].as_slice(), 0, 0)
        );
        libraries.push(written(&work));
    }
    assert!(libraries[0].0.contains("timing ()") && libraries[0].1.contains("| nand2_1 |"));
    assert!(!libraries[0].0.contains("--jobs"));
    assert!(libraries[0].1.contains("## Cost"), "{}", libraries[0].1);
    let without_cost = |report: &str| {
        let start = report.find("## Cost").unwrap();
        let end = start + report[start..].find("## Transistor groups").unwrap();
        format!("{}{}", &report[..start], &report[end..])
    };
    assert!(libraries[0].0 == libraries[1].0, "--jobs 1 and --jobs 2 wrote different libraries");
    assert!(
        without_cost(&libraries[0].1) == without_cost(&libraries[1].1),
        "--jobs 1 and --jobs 2 wrote different reports"
    );
    for worker in ["worker-0", "worker-1"] {
        assert!(
            work.join("build/run").join(worker).join(format!("arc_{NAND}_0.toml")).exists()
                || work.join("build/run").join(worker).join(format!("arc_{NAND}_1.toml")).exists()
        );
    }

    // COPIED FROM THE LIBRARY WRITTEN
    fs::write(work.join("committed.lib"), &libraries[0].0).unwrap();
    let copy = |cell: &str, from: &str| {
        Command::new(env!("CARGO_BIN_EXE_upkeep-sigma"))
            .current_dir(&work)
            .args(["--process", "process.toml", "cells", "--corner", CORNER, "--cell", NAND, "--out", "out"])
            .args(["--copied", cell, "--copied-from", from])
            .output()
            .unwrap()
    };
    let output = copy(NAND, "committed.lib");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let (text, report) = written(&work);
    let below_made_by = |text: &str| {
        text.lines()
            .filter(|line| !line.starts_with("/* Generated by") && !line.starts_with("/* Not simulated"))
            .collect::<Vec<_>>()
            .join("\n")
    };
    assert!(below_made_by(&text) == below_made_by(&libraries[0].0), "the copied library differs from its source");
    assert!(report.contains("## Copied cells") && report.contains(NAND), "{report}");

    // The header names the copied cells, their source and the whole command.
    let head: Vec<&str> = text.lines().take(2).collect();
    assert!(head[0].contains(&format!("--copied {NAND} --copied-from committed.lib`")), "{}", head[0]);
    assert!(head[0].contains("the tables of the cells that it simulated come from"), "{}", head[0]);
    assert!(!head[0].contains("every table comes from"), "{}", head[0]);
    assert_eq!(
        head[1],
        format!("/* Not simulated by this command, copied as they stand from committed.lib: {NAND}. */")
    );
    assert!(libraries[0].0.lines().next().unwrap().contains("every table comes from upkeep-sigma's own ngspice runs"));

    // Two cells copied in the other order than they are named keep the named order.
    let buf = "sky130_fd_sc_hd__buf_1";
    let nand_block = cell_text(&libraries[0].0, NAND).unwrap();
    let two = libraries[0].0.replacen(nand_block, &format!("{nand_block}{}", nand_block.replace(NAND, buf)), 1);
    fs::write(work.join("two.lib"), &two).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_upkeep-sigma"))
        .current_dir(&work)
        .args(["--process", "process.toml", "cells", "--corner", CORNER, "--cell", NAND, "--cell", buf, "--out", "out"])
        .args(["--copied", buf, "--copied", NAND, "--copied-from", "two.lib"])
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(below_made_by(&written(&work).0) == below_made_by(&two), "two copied cells were written in another order");

    // REFUSALS
    let source = &libraries[0].0;
    let variants = [
        ("garbled.lib", source.replace("cell (", "cel (")),
        (
            "header.lib",
            source.replace("input_threshold_pct_rise : 50.00000000;", "input_threshold_pct_rise : 40.00000000;"),
        ),
        ("hot.lib", source.replace("temperature : 25.00000000;", "temperature : 100.0000000;")),
    ];
    for (name, text) in &variants {
        assert!(text != source, "{name} is not changed");
        fs::write(work.join(name), text).unwrap();
    }
    let refused = |arguments: &[&str], says: &str| {
        let output = Command::new(env!("CARGO_BIN_EXE_upkeep-sigma"))
            .current_dir(&work)
            .args(["--process", "process.toml", "cells", "--corner", CORNER, "--out", "out"])
            .args(arguments)
            .output()
            .unwrap();
        let error = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{arguments:?}: {error}");
        assert!(error.contains(says), "`{says}` is not in: {error}");
        assert!(!work.join(format!("out/upkeep_sigma__{CORNER}.lib")).exists(), "{arguments:?} wrote a library");
    };
    let buf_arguments = ["--cell", NAND, "--cell", buf, "--copied", buf, "--copied-from", "committed.lib"];
    refused(&buf_arguments, &format!("committed.lib has no cell {buf}"));
    refused(
        &["--cell", NAND, "--copied", buf, "--copied-from", "committed.lib"],
        &format!("the copied cell {buf} is not one of the cells named"),
    );
    refused(&["--cell", NAND, "--copied", NAND, "--copied-from", "missing.lib"], "missing.lib can't be read");
    refused(
        &["--cell", NAND, "--copied", NAND, "--copied-from", "garbled.lib"],
        "garbled.lib can't be read as a library to copy from",
    );
    refused(
        &["--cell", NAND, "--copied", NAND, "--copied-from", "header.lib"],
        "header.lib has another header than the library being written: input_threshold_pct_rise 40.0 against 50.0",
    );
    refused(
        &["--cell", NAND, "--copied", NAND, "--copied-from", "hot.lib"],
        &format!("hot.lib is at {CORNER} (1.8 V, 100 C, process 1), and the library being written at {CORNER} (1.8 V, 25 C, process 1)"),
    );
}

#[test]
fn failed_worker_fails_the_cells_with_its_arc_and_stderr() {
    let kit = Kit::new("cell");
    let grid = Grid { index_1: vec![0.01], index_2: vec![1e308] };
    let work = cells_folder(&kit, "failed_worker", &grid);
    let output = run_cells(&work, "2");
    assert!(!output.status.success());
    let error = String::from_utf8_lossy(&output.stderr);
    for part in [NAND, "arc 0 A->Y", "exit status: 1", "its stderr ends", "load 1.000000000e308 pF", "nominal run"] {
        assert!(error.contains(part), "`{part}` is not in: {error}");
    }
    assert!(!work.join(format!("out/upkeep_sigma__{CORNER}.lib")).exists());
}
