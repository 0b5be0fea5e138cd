use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const KEY: &str = "miss:step5:sigma-grid-rounds";
const MISSES: &str = "build/sample/upkeep_sigma__tt_025C_1v80.misses.toml";

const EXPECTED: &str = r#"[[miss]]
cell = "sky130_fd_sc_hd__clkinv_8"
arc = "A->Y negative"
figure = "ocv_sigma_fall_transition late"
slew = 1.393842875
load = 0.558693625
relative = "+23.5 %"
difference = "+0.716 ps"
"#;

fn miss(arc: &str, relative: f64) -> String {
    format!(
        "[[miss]]\ncell = \"sky130_fd_sc_hd__clkinv_8\"\narc = \"{arc}\"\nstate = \"\"\n\
         figure = \"ocv_sigma_fall_transition late\"\nslew = 1.393842875\nload = 0.558693625\n\
         relative = {relative}\ndifference = 0.7161\nunit = \"ps\"\n"
    )
}

fn misses(entries: &[String]) -> String {
    format!("command = \"upkeep-sigma cells\"\ncells = [\"sky130_fd_sc_hd__clkinv_8\"]\n\n{}", entries.join("\n"))
}

/// A project folder with one listed row, its expected misses and three runs' misses
fn project(name: &str) -> PathBuf {
    let work = std::env::temp_dir().join(format!("upkeep_ci_{name}_{}", std::process::id()));
    let _ = fs::remove_dir_all(&work);
    fs::create_dir_all(work.join("signoff/listed")).unwrap();
    let row = format!(
        "{KEY}  clkinv_8 A->Y late fall transition +23.5 % or +0.716 ps, each miss in signoff/listed/step5-sigma-grid-rounds.toml\n"
    );
    fs::write(work.join("signoff/pending"), row).unwrap();
    fs::write(work.join("signoff/listed/step5-sigma-grid-rounds.toml"), EXPECTED).unwrap();
    fs::write(work.join("agree.toml"), misses(&[miss("A->Y negative", 23.53)])).unwrap();
    fs::write(work.join("extra.toml"), misses(&[miss("A->Y negative", 23.53), miss("B->Y negative", 6.0)])).unwrap();
    fs::write(work.join("larger.toml"), misses(&[miss("A->Y negative", 23.6)])).unwrap();
    work
}

/// Runs `listed_miss` of `.ci/listed` in `work` on a command, with the exit status and output
fn listed_step(work: &Path, command: &[&str]) -> (Option<i32>, String) {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join(".ci/listed");
    let output = Command::new("bash")
        .arg("-c")
        .arg(r#"binary=$1; source "$2" || exit 9; cd "$3" || exit 9; listed_miss "$4" "$5" "${@:6}""#)
        .arg("bash")
        .arg(env!("CARGO_BIN_EXE_upkeep-sigma"))
        .arg(script)
        .arg(work)
        .args([KEY, MISSES])
        .args(command)
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.code(), text)
}

fn writes_and_exits(file: &str, status: u8) -> Vec<String> {
    let script = format!("mkdir -p build/sample && cp {file} {MISSES} && exit {status}");
    vec!["bash".into(), "-c".into(), script]
}

fn run(work: &Path, command: &[String]) -> (Option<i32>, String) {
    listed_step(work, &command.iter().map(String::as_str).collect::<Vec<_>>())
}

#[test]
fn listed_step_passes_only_on_exit_three_with_the_misses_of_its_row() {
    let work = project("exits");

    let (status, text) = run(&work, &writes_and_exits("agree.toml", 3));
    assert_eq!(status, Some(0), "{text}");
    assert!(text.contains(&format!("listed on signoff/pending as {KEY}")), "{text}");

    for code in [0, 1, 2] {
        let (status, text) = run(&work, &writes_and_exits("agree.toml", code));
        assert_ne!(status, Some(0), "exit {code} passed: {text}");
        assert!(!text.contains("listed on signoff/pending"), "{text}");
    }
    let (_, text) = run(&work, &writes_and_exits("agree.toml", 0));
    assert!(text.contains(&format!("passes now; remove {KEY}")), "{text}");
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn mistyped_option_in_either_listed_step_fails() {
    let work = project("usage");
    let binary = env!("CARGO_BIN_EXE_upkeep-sigma");
    let corner = ["--corner", "tt_025C_1v80"];
    let cells = [&[binary, "cells"][..], &corner, &["--cell", "sky130_fd_sc_hd__clkinv_8", "--out", "build/sample"]];
    let nominal =
        [&[binary, "check", "nominal"][..], &corner, &["--cell", "sky130_fd_sc_hd__xnor2_1", "--library", "x.lib"]];
    for command in [cells.concat(), nominal.concat()] {
        let mistyped = [command.as_slice(), &["--coppied", "y"]].concat();
        let (status, text) = listed_step(&work, &mistyped);
        assert_eq!(status, Some(2), "{mistyped:?}: {text}");
        assert!(text.contains("--coppied") && text.contains("exit 2 is not a listed miss"), "{text}");
        assert!(!text.contains("listed on signoff/pending"), "{text}");
    }
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn listed_step_fails_on_a_miss_off_the_row_or_larger_than_its_figure() {
    let work = project("misses");
    let (status, text) = run(&work, &writes_and_exits("extra.toml", 3));
    assert_ne!(status, Some(0), "{text}");
    assert!(text.contains("B->Y negative") && text.contains("the row does not name it"), "{text}");

    let (status, text) = run(&work, &writes_and_exits("larger.toml", 3));
    assert_ne!(status, Some(0), "{text}");
    assert!(text.contains("relative +23.60 %") && text.contains("rounding"), "{text}");

    // A command that exits 3 and writes nothing, or leaves an earlier run's misses, fails.
    fs::create_dir_all(work.join("build/sample")).unwrap();
    fs::copy(work.join("agree.toml"), work.join(MISSES)).unwrap();
    let (status, text) = listed_step(&work, &["bash", "-c", "exit 3"]);
    assert_ne!(status, Some(0), "{text}");
    assert!(!work.join(MISSES).exists());
    fs::remove_dir_all(&work).unwrap();
}
