//! One crossing of the study through the bench runner on the built netlists, and the runner against signoff.

use std::path::{Path, PathBuf};
use std::process::Command;

use kedcol::crossings::{self, BENCHES};
use kedcol::spec::{self, Corner};

mod common;
use common::{built_netlist, Scratch};

fn deck(bench: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(format!("{bench}.sp"))
}

/// Each bench of the study at `corner` on its cell's netlist in `netlists`, in its own folder under `scratch`.
fn run_benches(scratch: &Scratch, netlists: &Path, corner: &Corner) -> crossings::Crossing {
    let spec = crossings::with_project_rows().expect("the specification parses");
    let rows = crossings::rows(&spec).expect("the rows are on the study's benches");
    let results = kedcol::ngspice::side_by_side(&BENCHES, 2, |(bench, cell, _)| {
        let netlist = crossings::netlist(netlists, cell);
        match *bench {
            "azloop" => crossings::auto_zero_loop(&netlist, corner, &scratch.0.join(bench)),
            _ => kedcol::bench::run(&deck(bench), &netlist, corner, &scratch.0.join(bench)),
        }
    });
    crossings::gather(corner, &results, &rows)
}

#[test]
fn sf_85_runs_and_its_figures_parse() {
    let scratch = Scratch::new("crossing-sf_85");
    let netlists = built_netlist(&scratch, "kedcol_amp").parent().expect("the netlists' folder").to_path_buf();
    let corner = crossings::list().into_iter().find(|c| c.name == "sf_85").expect("sf_85 is a crossing");
    let crossing = run_benches(&scratch, &netlists, &corner);
    println!("sf_85: {:?}, misses {:?}", crossing.figures, crossing.misses);
    assert!(crossing.failed.is_empty(), "benches failed at sf_85: {:?}", crossing.failed);
    for name in BENCHES.iter().flat_map(|(_, _, names)| names.iter()) {
        assert!(crossing.figures.get(*name).is_some_and(|v| v.is_finite()), "sf_85: no finite {name} in {:?}", crossing.figures);
    }
    let study = crossings::Study { commit: "x".into(), cload: kedcol::bench::CLOAD.into(), crossings: vec![crossing] };
    assert_eq!(crossings::parse(&crossings::write(&study), "x.toml"), Ok(study));
}

/// The runner's ac and op at the locked corner ss_m40 against signoff's figures there, from signoff's run of
/// commit c727942, whose netlist is this one. Signoff loads the kit's models by another route.
#[test]
fn runner_agrees_with_signoff_at_ss_m40() {
    const SIGNOFF_GAIN_DB: f64 = 82.776424472;
    const SIGNOFF_PM_DEG: f64 = 86.371584246;
    const SIGNOFF_IDD_UA: f64 = 62.024812073;

    let scratch = Scratch::new("runner-ss_m40");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    let spec = spec::embedded().expect("the specification parses");
    let corner = spec.corners.iter().find(|c| c.name == "ss_m40").expect("ss_m40 is a corner of the specification");
    let run = |bench: &str| kedcol::bench::run(&deck(bench), &netlist, corner, &scratch.0.join(bench)).unwrap_or_else(|e| panic!("{e}"));
    let value = |output: &str, name: &str| kedcol::ngspice::value(output, name).unwrap_or_else(|e| panic!("{e}"));
    let (ac, op) = (run("ac"), run("op"));
    let got = [
        ("gain_db", value(&ac, "gain_db"), SIGNOFF_GAIN_DB, 0.05),
        ("pm_deg", value(&ac, "pm_deg"), SIGNOFF_PM_DEG, 0.1),
        ("idd_ua", value(&op, "idd_ua"), SIGNOFF_IDD_UA, 0.1),
    ];
    let apart: Vec<String> = got
        .iter()
        .filter(|(_, runner, signoff, tolerance)| !((runner - signoff).abs() <= *tolerance))
        .map(|(name, runner, signoff, tolerance)| format!("{name}: the runner gives {runner}, signoff {signoff}, more than {tolerance} apart"))
        .collect();
    println!("ss_m40: {got:?}");
    assert!(apart.is_empty(), "at ss_m40 {}", apart.join("; "));
}

#[test]
fn without_a_netlist_the_study_cannot_run() {
    let scratch = Scratch::new("crossings-no-netlist");
    let run = Command::new(env!("CARGO_BIN_EXE_kedcol")).current_dir(&scratch.0).arg("crossings").output().expect("kedcol runs");
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(2), "{stderr}");
    assert!(stderr.trim().ends_with("run make first") && stderr.lines().count() == 1, "{stderr:?}");
    assert!(!scratch.file("data").exists(), "a study was written");
}
