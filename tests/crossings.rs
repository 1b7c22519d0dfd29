//! One crossing of the study through the bench runner on the built netlist.

use std::path::{Path, PathBuf};
use std::process::Command;

use kedcol::crossings::{self, BENCHES};
use kedcol::spec::{self, Corner};

mod common;
use common::{built_netlist, Scratch};

fn deck(bench: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(format!("{bench}.sp"))
}

/// Each bench of the study at `corner` on `netlist`, in its own folder under `scratch`.
fn run_benches(scratch: &Scratch, netlist: &Path, corner: &Corner) -> crossings::Crossing {
    let spec = spec::embedded().expect("the specification parses");
    let rows = crossings::rows(&spec).expect("the rows are on the study's benches");
    let results: Vec<Result<String, String>> = BENCHES.iter().map(|(bench, _)| kedcol::bench::run(&deck(bench), netlist, corner, &scratch.0.join(bench))).collect();
    crossings::gather(corner, &results, &rows)
}

#[test]
fn sf_85_runs_and_its_figures_parse() {
    let scratch = Scratch::new("crossing-sf_85");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    let corner = crossings::list().into_iter().find(|c| c.name == "sf_85").expect("sf_85 is a crossing");
    let crossing = run_benches(&scratch, &netlist, &corner);
    println!("sf_85: {:?}, misses {:?}", crossing.figures, crossing.misses);
    assert!(crossing.failed.is_empty(), "benches failed at sf_85: {:?}", crossing.failed);
    for name in BENCHES.iter().flat_map(|(_, names)| names.iter()) {
        assert!(crossing.figures.get(*name).is_some_and(|v| v.is_finite()), "sf_85: no finite {name} in {:?}", crossing.figures);
    }
    let study = crossings::Study { commit: "x".into(), cload: kedcol::bench::CLOAD.into(), crossings: vec![crossing] };
    assert_eq!(crossings::parse(&crossings::write(&study), "x.toml"), Ok(study));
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
