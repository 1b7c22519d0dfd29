//! The 1.5x test of the hand sizing at tt, as `make sizing-check` runs it, on a copy of the project with Mz shorted.

use std::path::Path;
use std::process::Command;

mod common;
use common::{read, Scratch};

#[test]
fn sizing_holds_within_a_factor_of_one_and_a_half() {
    let scratch = Scratch::new("sizing-check");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let copy = scratch.0.join("mz_short");

    // The copy's own cargo builds in its own target folder, so it does not wait on this test's build.
    let made = Command::new("make")
        .current_dir(root)
        .args(["-s", "patched", "FAULT=mz_short"])
        .arg(format!("COPY={}", copy.display()))
        .output()
        .unwrap_or_else(|e| panic!("cannot run make: {e}"));
    assert!(made.status.success(), "make patched failed ({:?}): {}", made.status, String::from_utf8_lossy(&made.stderr));
    let shorted = copy.join("build/spice/kedcol_amp.spice");
    assert!(read(&shorted).contains("XMZ stage1 ZBIAS stage1"), "the copy's Mz is not shorted");

    let run = scratch.0.join("run");
    let checked = Command::new(env!("CARGO_BIN_EXE_kedcol"))
        .current_dir(root)
        .args(["sizing-check", "--shorted"])
        .arg(&shorted)
        .arg("--run")
        .arg(&run)
        .output()
        .unwrap_or_else(|e| panic!("cannot run kedcol: {e}"));
    let stdout = String::from_utf8_lossy(&checked.stdout);
    println!("{stdout}");
    assert!(checked.status.success(), "kedcol sizing-check exited with {:?}:\n{stdout}{}", checked.status, String::from_utf8_lossy(&checked.stderr));
    assert_eq!(read(&run.join("sizing_check.md")).matches("| yes |").count(), 4, "not four figures within the factor:\n{stdout}");
}

#[test]
fn missing_shorted_netlist_cannot_run() {
    let scratch = Scratch::new("sizing-check-missing");
    let checked = Command::new(env!("CARGO_BIN_EXE_kedcol"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["sizing-check", "--shorted"])
        .arg(scratch.file("none.spice"))
        .arg("--run")
        .arg(scratch.file("run"))
        .output()
        .unwrap_or_else(|e| panic!("cannot run kedcol: {e}"));
    assert_eq!(checked.status.code(), Some(2), "{:?}", checked);
    assert!(String::from_utf8_lossy(&checked.stderr).contains("no netlist of the copy with Mz shorted"), "{:?}", checked);
}
