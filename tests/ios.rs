//! The ios bench on kedcol_cmp's schematic at tt, mismatch seed 1.

use std::fs;
use std::path::{Path, PathBuf};

mod common;
use common::{built_netlist, read, Scratch};

const SEED: u32 = 1;

fn deck_text() -> String {
    read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/ios.sp"))
}

/// The bench's text with `from` replaced by `to`, which must occur once.
fn changed(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "benches/ios.sp holds {from:?} {} times, not once", text.matches(from).count());
    text.replace(from, to)
}

/// vos_mv and vinn_stored_v of `text` at tt and seed 1, run in `dir`.
fn run(text: &str, cells: &Path, dir: PathBuf) -> (f64, f64) {
    let pdk_root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let spec = kedcol::spec::embedded().unwrap_or_else(|e| panic!("{e}"));
    let tt = spec.typical().unwrap_or_else(|e| panic!("{e}"));
    let whole = kedcol::bench::sample_deck("ios", text, cells, tt, &pdk_root, Some(SEED)).unwrap_or_else(|e| panic!("{e}"));
    fs::create_dir_all(&dir).unwrap_or_else(|e| panic!("cannot make {}: {e}", dir.display()));
    let output = kedcol::ngspice::run(&dir, "ios.sp", &whole).unwrap_or_else(|e| panic!("{e}"));
    if let Some(line) = kedcol::bench::voided(&output) {
        panic!("ios at tt is void: {line}\n{output}");
    }
    let value = |name: &str| kedcol::ngspice::value(&output, name).unwrap_or_else(|e| panic!("ios at tt: {e}\n{output}"));
    (value("vos_mv"), value("vinn_stored_v"))
}

/// Runs the bench as committed and as `variant` makes it, two at a time, and returns both offsets in mV.
fn against_variant(case: &str, variant: impl Fn(&str) -> String + Sync) -> (f64, f64) {
    let scratch = Scratch::new(case);
    let cells = built_netlist(&scratch, "kedcol_cmp");
    let text = deck_text();
    let decks = [text.clone(), variant(&text)];
    let results = kedcol::ngspice::side_by_side(&decks, 2, |deck| {
        let dir = scratch.0.join(if *deck == text { "committed" } else { "variant" });
        run(deck, &cells, dir)
    });
    for (vos, stored) in &results {
        // The follower stores INN near VREF; a run that stored nothing would still print a figure.
        assert!((1.5..1.8).contains(stored), "INN stored at {stored} V, not near VREF");
        assert!(vos.abs() < 10.0, "vos {vos} mV at tt, seed {SEED}");
    }
    (results[0].0, results[1].0)
}

#[test]
fn ramp_ten_times_slower_at_one_nanosecond_agrees() {
    let (vos, slow) = against_variant("ios-slow", |text| changed(text, "ramp=30u step=20n", "ramp=300u step=1n"));
    println!("vos_mv: {vos} at the bench's ramp and step, {slow} ten times slower at 1 ns");
    assert!((vos - slow).abs() < 0.2, "vos {vos} mV against {slow} mV with a ramp ten times slower and a 1 ns step");
}

#[test]
fn reltol_of_one_in_a_million_moves_it_little() {
    let (vos, tight) = against_variant("ios-reltol", |text| changed(text, "option reltol=1e-5", "option reltol=1e-6"));
    println!("vos_mv: {vos} at reltol 1e-5, {tight} at 1e-6");
    assert!((vos - tight).abs() < 0.02, "vos {vos} mV at reltol 1e-5 against {tight} mV at 1e-6");
}

#[test]
fn a_ramp_that_never_crosses_fails() {
    let scratch = Scratch::new("ios-short");
    let cells = built_netlist(&scratch, "kedcol_cmp");
    let text = changed(&deck_text(), "span=30m", "span=0.1m");
    let pdk_root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let spec = kedcol::spec::embedded().unwrap_or_else(|e| panic!("{e}"));
    let whole = kedcol::bench::sample_deck("ios", &text, &cells, spec.typical().unwrap(), &pdk_root, Some(SEED)).unwrap();
    let dir = scratch.0.join("run");
    fs::create_dir_all(&dir).unwrap();
    let output = kedcol::ngspice::run(&dir, "ios.sp", &whole);
    let refused = match &output {
        Err(e) => e.contains("Error"),
        Ok(out) => kedcol::ngspice::value(out, "vos_mv").is_err() || out.contains("Error:"),
    };
    assert!(refused, "a ramp of 0.1 mV about VREF, inside the offset, gave a figure: {output:?}");
}
