//! The embedded square-law table against a second simulation: one kit unit of each type at every corner, placed in
//! a deck of this test, at three points inside the law's ranges and one reverse-biased point, its threshold raised by
//! gamma_sqrt_v (each within the tolerance), and at 0.02 V of overdrive below vov_min_v (outside it).
//! A check that cannot run fails: no skip for a missing tool, kit or line.

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use kedcol::fit::{self, CornerFit, Law, Table};
use kedcol::{config, spec, units};

mod common;
use common::{case, read, Scratch};

/// One bias point of the deck: overdrive, VDS and VSB (magnitudes), and whether the law must hold there.
struct Point {
    what: &'static str,
    vov_v: f64,
    vds_v: f64,
    vsb_v: f64,
}

/// The six points of one device type at one corner, in the deck's order: three inside the ranges, one reverse
/// biased, and two just below vov_min_v at the VDS where the range was set (mid-supply) and at vds_max_v.
fn points(law: &Law, vdd: f64) -> [Point; 6] {
    let middle = (law.vov_min_v + law.vov_max_v) / 2.0;
    [
        Point { what: "low overdrive, high VDS", vov_v: law.vov_min_v + 0.03, vds_v: law.vds_max_v - 0.3, vsb_v: 0.0 },
        Point { what: "middle overdrive, VDS 1 V", vov_v: middle, vds_v: 1.0, vsb_v: 0.0 },
        Point { what: "high overdrive, low VDS", vov_v: law.vov_max_v - 0.03, vds_v: law.vds_min_v + 0.15, vsb_v: 0.0 },
        Point { what: "middle overdrive, VSB 0.5 V", vov_v: middle, vds_v: vdd / 2.0, vsb_v: 0.5 },
        Point { what: "0.02 V below vov_min_v, mid-supply", vov_v: law.vov_min_v - 0.02, vds_v: vdd / 2.0, vsb_v: 0.0 },
        Point { what: "0.02 V below vov_min_v, vds_max_v", vov_v: law.vov_min_v - 0.02, vds_v: law.vds_max_v, vsb_v: 0.0 },
    ]
}

/// The value of each `name = value` line printed for `names`; a garbled line, a name printed twice and a name not
/// printed are each an error naming it.
fn measurements(output: &str, names: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in output.lines().map(str::trim) {
        for name in names {
            let Some(rest) = line.strip_prefix(name.as_str()) else { continue };
            if !(rest.is_empty() || rest.starts_with([' ', '\t', '='])) {
                continue;
            }
            let garbled = || format!("garbled line for {name}: {line:?}");
            let value: f64 = rest.trim_start().strip_prefix('=').ok_or_else(garbled)?.trim().parse().map_err(|_| garbled())?;
            if !value.is_finite() {
                return Err(garbled());
            }
            if found.insert(name.clone(), value).is_some() {
                return Err(format!("{name} printed more than once"));
            }
        }
    }
    match names.iter().find(|n| !found.contains_key(*n)) {
        Some(name) => Err(format!("{name} missing from the output")),
        None => Ok(found),
    }
}

/// Fills the committed deck with $PDK_ROOT and `slots`, runs `ngspice -b -n` on it in `run` and returns its stdout.
fn ngspice(deck_name: &str, slots: &[(String, String)], run: &Path) -> String {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| panic!("PDK_ROOT is unset: the deck loads the kit's models from $PDK_ROOT/sky130A"));
    let lib = Path::new(&pdk_root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(lib.is_file(), "the kit's model library {} is missing (PDK_ROOT={pdk_root})", lib.display());
    let template_path = case(deck_name);
    let mut deck = read(&template_path);
    for (slot, value) in [("PDK_ROOT".to_string(), pdk_root.clone())].iter().chain(slots) {
        let key = format!("@{slot}@");
        assert!(deck.contains(&key), "{} has no {key} to fill in", template_path.display());
        deck = deck.replace(&key, value);
    }
    fs::create_dir_all(run).unwrap_or_else(|e| panic!("cannot make {}: {e}", run.display()));
    fs::write(run.join(deck_name), deck).unwrap_or_else(|e| panic!("cannot write the deck into {}: {e}", run.display()));

    let (status, stdout, stderr) = common::ngspice(run, deck_name);
    assert!(status.success(), "ngspice -b -n {deck_name} exited with {status}\nstdout:\n{stdout}\nstderr:\n{stderr}");
    stdout
}

/// The drain current of one unit at each of the six points, from one ngspice run of the type's deck.
fn simulated(kind: &str, corner: &spec::Corner, law: &Law, table: &Table, run: &Path) -> Vec<f64> {
    let mut slots = vec![
        ("PROCESS".to_string(), corner.process.clone()),
        ("TEMP".to_string(), format!("{}", corner.temp)),
        ("W".to_string(), units::um(table.unit.w_nm)),
        ("L".to_string(), units::um(table.unit.l_nm)),
    ];
    if kind == "pfet" {
        slots.push(("VDD".to_string(), format!("{}", corner.vdd)));
    }
    for (n, point) in points(law, corner.vdd).iter().enumerate() {
        slots.push((format!("VGS_{}", n + 1), format!("{:.4}", gate_v(law, table, point))));
        slots.push((format!("VDS_{}", n + 1), format!("{:.4}", point.vds_v)));
        slots.push((format!("VSB_{}", n + 1), format!("{:.4}", point.vsb_v)));
    }
    let deck = format!("fit_unit_{kind}.sp");
    let stdout = ngspice(&deck, &slots, run);
    let names: Vec<String> = (1..=6).map(|n| format!("id_{n}_ua")).collect();
    let values = measurements(&stdout, &names).unwrap_or_else(|e| panic!("{deck} at {}: {e}\nngspice printed:\n{stdout}", corner.name));
    names.iter().map(|n| values[n]).collect()
}

/// VGS (VSG for the pfet) of a point: the threshold, raised by the body effect, and the overdrive.
fn gate_v(law: &Law, table: &Table, point: &Point) -> f64 {
    let two_phi = table.surface_potential_v;
    law.vth_v + law.gamma_sqrt_v * ((two_phi + point.vsb_v).sqrt() - two_phi.sqrt()) + point.vov_v
}

/// Every corner of one type: each inside point within the tolerance, and a miss just below vov_min_v.
fn law_against_a_second_simulation(kind: &str) {
    let table = fit::embedded().unwrap_or_else(|e| panic!("{e}"));
    let spec = spec::embedded().unwrap_or_else(|e| panic!("{e}"));
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    assert_eq!(table.unit, design.unit, "{} is fitted for another unit than the default design's: run `make fit`", fit::TABLE_NAME);
    let scratch = Scratch::new(&format!("fit-{kind}"));
    let mut misses = Vec::new();
    for corner in &spec.corners {
        let fitted: &CornerFit = table.corner(&corner.name).unwrap_or_else(|e| panic!("{e}"));
        let law = if kind == "nfet" { &fitted.nfet } else { &fitted.pfet };
        let ids = simulated(kind, corner, law, &table, &scratch.0.join(&corner.name));
        let points = points(law, corner.vdd);
        let error = |n: usize| law.id_ua(points[n].vov_v, points[n].vds_v) / ids[n] - 1.0;
        for n in 0..4 {
            let p = &points[n];
            let line = format!(
                "{kind} {}: {} (Vov {:.4} V, VDS {:.2} V, VSB {:.1} V): ngspice {:.4} uA, law {:.4} uA, {:+.1}%",
                corner.name, p.what, p.vov_v, p.vds_v, p.vsb_v, ids[n], law.id_ua(p.vov_v, p.vds_v), error(n) * 100.0
            );
            println!("{line}");
            if !(error(n).abs() <= table.tolerance) {
                misses.push(format!("{line}, outside the tolerance {}", table.tolerance));
            }
        }
        for n in 4..6 {
            println!("{kind} {}: {}: ngspice {:.4} uA, law {:+.1}%", corner.name, points[n].what, ids[n], error(n) * 100.0);
        }
        if !(error(4).abs() > table.tolerance || error(5).abs() > table.tolerance) {
            misses.push(format!(
                "{kind} {}: 0.02 V below vov_min_v = {} V the law is still within the tolerance ({:+.1}% and {:+.1}%)",
                corner.name, law.vov_min_v, error(4) * 100.0, error(5) * 100.0
            ));
        }
    }
    assert!(misses.is_empty(), "{} of the square-law table's points disagree with ngspice:\n{}", misses.len(), misses.join("\n"));
}

#[test]
fn nfet_law_against_a_second_simulation() {
    law_against_a_second_simulation("nfet");
}

#[test]
fn pfet_law_against_a_second_simulation() {
    law_against_a_second_simulation("pfet");
}

#[test]
fn measurements_fail_on_garbled_or_missing_lines() {
    let names = vec!["id_1_ua".to_string(), "id_2_ua".to_string()];
    assert_eq!(measurements("id_1_ua = 1.5e+00\nid_2_ua = 2\n", &names).map(|m| m["id_2_ua"]), Ok(2.0));
    let err = measurements("id_1_ua = 1.5x+00\nid_2_ua = 2\n", &names).expect_err("a garbled line was read");
    assert!(err.contains("garbled") && err.contains("id_1_ua"), "{err:?}");
    let err = measurements("id_1_ua = 1.5\nid_2_uax = 2\n", &names).expect_err("a missing line was not noticed");
    assert!(err.contains("id_2_ua") && err.contains("missing"), "{err:?}");
}
