//! The azpd bench at tt through kedcol::bench.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

mod common;
use common::{built_netlist, case, read, Scratch};

const DECISIONS: [&str; 4] = ["decide_compare_below", "decide_compare_above", "decide_late_below", "decide_late_above"];

fn deck() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join("azpd.sp")
}

/// The bench on `cells` at tt in `scratch`: what ngspice printed, or the reason that the run failed.
fn run(scratch: &Scratch, cells: &Path) -> Result<String, String> {
    let spec = kedcol::spec::embedded().unwrap_or_else(|e| panic!("{e}"));
    let tt = spec.typical().unwrap_or_else(|e| panic!("{e}"));
    kedcol::bench::run(&deck(), cells, tt, &scratch.0.join("run"))
}

/// The decisions and vinn_min_v of a run that must succeed.
fn figures(scratch: &Scratch, cells: &Path) -> BTreeMap<String, f64> {
    let output = run(scratch, cells).unwrap_or_else(|e| panic!("{e}"));
    let names: Vec<&str> = DECISIONS.iter().copied().chain(["vinn_min_v"]).collect();
    let got = kedcol::fit::measurements(&output, &names).unwrap_or_else(|e| panic!("{e}\n{output}"));
    println!("azpd at tt on {}: {got:?}", cells.display());
    got
}

/// The stand-in with `out` and `inn` as OUT's and INN's expressions, INN on the net `inn_node`.
fn stand_in(scratch: &Scratch, out: &str, inn: &str, inn_node: &str) -> PathBuf {
    let mut text = read(&case("azpd_stand_in.spice"));
    for (slot, value) in [("@OUT@", out), ("@INN@", inn), ("@INN_NODE@", inn_node)] {
        assert!(text.contains(slot), "azpd_stand_in.spice has no {slot}");
        text = text.replace(slot, value);
    }
    let path = scratch.file("kedcol_cmp.spice");
    fs::write(&path, text).unwrap_or_else(|e| panic!("cannot write {}: {e}", path.display()));
    path
}

fn decisions(got: &BTreeMap<String, f64>) -> Vec<f64> {
    DECISIONS.iter().map(|name| got[*name]).collect()
}

// The real comparator and its hold faults

#[test]
fn comparator_holds_inn_and_decides_right() {
    let scratch = Scratch::new("azpd-cmp");
    let got = figures(&scratch, &built_netlist(&scratch, "kedcol_cmp"));
    assert_eq!(decisions(&got), vec![1.0; 4], "a first decision after wake-up is wrong: {got:?}");
    assert!(got["vinn_min_v"] > -0.3, "INN falls to {} V, below -0.3 V", got["vinn_min_v"]);
}

/// D16: a hold cleared by the AZ fall 50 ns after PD falls stores INN before the amplifier wakes, so OUT stays high
/// with VIN above VREF. PD falling in a compare phase leaves a full AZ phase and passes.
#[test]
fn hold_early_decides_wrong_after_the_late_wake() {
    let scratch = Scratch::new("azpd-hold-early");
    let got = figures(&scratch, &case("kedcol_cmp_hold_early.spice"));
    assert_eq!(got["decide_late_above"], 0.0, "hold_early decides right after PD falls 50 ns before an AZ fall: {got:?}");
    assert_eq!((got["decide_compare_below"], got["decide_compare_above"]), (1.0, 1.0), "{got:?}");
}

/// Without the hold, S3 swings the plate 1 V down in a compare phase while PD is high and INN follows below VSS.
#[test]
fn hold_gone_pulls_inn_below_vss() {
    let scratch = Scratch::new("azpd-hold-gone");
    let got = figures(&scratch, &case("kedcol_cmp_hold_gone.spice"));
    assert!(got["vinn_min_v"] < -0.3, "INN falls only to {} V without the hold", got["vinn_min_v"]);
}

// Reading the decisions

/// OUT 11 mV off INN at 1.65 V is a decision, read against vdd/2 on either side; 9 mV off is S1 still closed.
#[test]
fn decisions_are_read_against_half_the_supply() {
    let high = Scratch::new("azpd-high");
    let got = figures(&high, &stand_in(&high, "1.661", "1.65", "inn"));
    assert_eq!(decisions(&got), vec![1.0, 0.0, 1.0, 0.0], "OUT at 1.661 V reads high: {got:?}");

    let low = Scratch::new("azpd-low");
    let got = figures(&low, &stand_in(&low, "1.639", "1.65", "inn"));
    assert_eq!(decisions(&got), vec![0.0, 1.0, 0.0, 1.0], "OUT at 1.639 V reads low: {got:?}");
}

#[test]
fn out_on_inn_is_no_decision() {
    let scratch = Scratch::new("azpd-held");
    let error = run(&scratch, &stand_in(&scratch, "1.659", "1.65", "inn")).expect_err("OUT 9 mV off INN throughout reads a decision");
    assert!(error.contains("Error: OUT follows INN at the end of every compare phase"), "{error}");
}

#[test]
fn out_that_never_settles_fails() {
    let scratch = Scratch::new("azpd-ringing");
    let error = run(&scratch, &stand_in(&scratch, "1.65 + sin(6.2832e6 * time)", "1.65", "inn")).expect_err("OUT swinging about vdd/2 reads a decision");
    assert!(error.contains("Error: OUT crosses vdd/2 in the last 1 us"), "{error}");
}

#[test]
fn missing_inn_fails() {
    let scratch = Scratch::new("azpd-no-inn");
    assert!(run(&scratch, &stand_in(&scratch, "0", "1.65", "inn_other")).is_err(), "the bench ran without INN");
}

// The lowest INN

/// INN at 20 times VIN - VREF once PD has fallen and VIN has settled: -0.1 V in the cases with VIN below VREF, the
/// first and third, and 0.1 V in the others; with the sign turned, -0.1 V in the second and fourth. Either way the
/// least is -0.1 V.
#[test]
fn vinn_min_is_the_least_of_every_case() {
    for gain in [20, -20] {
        let scratch = Scratch::new(&format!("azpd-inn-{gain}"));
        let inn = format!("v(pd_late) > 0.01 ? 0 : {gain} * (v(VIN) - v(VREF))");
        let got = figures(&scratch, &stand_in(&scratch, "0", &inn, "inn"));
        assert!((got["vinn_min_v"] + 0.1).abs() < 1e-3, "vinn_min_v = {} V with INN at {gain} (VIN - VREF), not -0.1 V", got["vinn_min_v"]);
    }
}

#[test]
fn deck_leaves_models_and_temperature_to_signoff() {
    let text = read(&deck());
    for line in text.lines().map(|line| line.trim().to_ascii_lowercase()) {
        assert!(!line.starts_with(".lib") && !line.starts_with(".temp") && !line.starts_with(".include"), "azpd.sp: {line:?} is signoff's to set");
    }
    assert!(text.contains("kedcol_cmp") && text.contains("{vdd}") && text.contains("{cload}"), "azpd.sp: no kedcol_cmp fed from {{vdd}} with {{cload}}");
}
