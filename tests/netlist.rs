//! Netlists of the test cells from the default design: each equals its committed expected file, and an ngspice
//! `.op` of it on the kit's tt models gives each device a plausible drain current, MA's over MB's equal to the
//! ratio of their parallel counts. A check that cannot run fails: no skip for a missing tool, kit or line.

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use kedcol::config;

mod common;
use common::{built_netlist, case, read, Scratch};

/// Drain current of one 2/1 um g5v0d10v5 unit at |VGS| = |VDS| = 1.65 V, tt, 27 C, in uA, as (low, high).
// From op_kedcol_unit_*.sp on ngspice-45 with the kit's tt models (MB: NMOS 69.27 uA, PMOS 18.45 uA), ~30% either side.
const UNIT_N_UA: (f64, f64) = (50.0, 95.0);
const UNIT_P_UA: (f64, f64) = (13.0, 25.0);

fn netlist_matches_expected(cell: &str) {
    let scratch = Scratch::new(&format!("expected-{cell}"));
    let built = read(&built_netlist(&scratch, cell));
    let expected_path = case(&format!("{cell}.spice"));
    let expected_file = read(&expected_path);
    let (header, expected) = expected_file.split_once('\n').unwrap_or((expected_file.as_str(), ""));
    assert!(header.starts_with("* expected netlist of "), "{}: first line {header:?} is not the expected-file header", expected_path.display());
    let (got, want): (Vec<&str>, Vec<&str>) = (built.lines().collect(), expected.lines().collect());
    for (i, (g, w)) in got.iter().zip(&want).enumerate() {
        assert_eq!(g, w, "{cell}: netlist line {} differs from {}", i + 1, expected_path.display());
    }
    assert_eq!(got.len(), want.len(), "{cell}: netlist has {} lines, {} has {}", got.len(), expected_path.display(), want.len());
    assert_eq!(built, expected, "{cell}: netlist differs from {} in line endings", expected_path.display());
}

#[test]
fn netlist_unit_n_matches_expected() {
    netlist_matches_expected("kedcol_unit_n");
}

#[test]
fn netlist_unit_p_matches_expected() {
    netlist_matches_expected("kedcol_unit_p");
}

#[test]
fn netlist_bias_matches_expected() {
    netlist_matches_expected("kedcol_bias");
}

#[test]
fn netlist_core_matches_expected() {
    netlist_matches_expected("kedcol_core");
}

#[test]
fn netlist_amp_matches_expected() {
    netlist_matches_expected("kedcol_amp");
}

#[test]
fn netlists_of_the_comparator_match_expected() {
    for cell in ["kedcol_col", "kedcol_cmp"] {
        netlist_matches_expected(cell);
    }
}

#[test]
fn netlists_of_the_primitives_match_expected() {
    for cell in ["kedcol_pair_n", "kedcol_pair_p", "kedcol_mirror", "kedcol_bias_row", "kedcol_tg", "kedcol_mim_cc", "kedcol_mim_cs", "kedcol_res"] {
        netlist_matches_expected(cell);
    }
}

/// The value of each `name = value` line printed for `names`; a garbled, doubled or missing one is an error.
fn measurements(output: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    kedcol::fit::measurements(output, names)
}

/// Fills the committed deck `deck_name` with $PDK_ROOT and `slots`, runs `ngspice -b -n` on it in `run` and returns
/// what it printed on stdout. Panics, naming the cause, if any of that cannot be done or ngspice fails.
fn ngspice_op(deck_name: &str, slots: &[(&str, String)], run: &Path) -> String {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| panic!("PDK_ROOT is unset: the deck loads the kit's models from $PDK_ROOT/sky130A"));
    let lib = Path::new(&pdk_root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(lib.is_file(), "the kit's model library {} is missing (PDK_ROOT={pdk_root})", lib.display());
    let template_path = case(deck_name);
    let mut deck = read(&template_path);
    for (slot, value) in [("@PDK_ROOT@", pdk_root.clone())].iter().chain(slots) {
        assert!(deck.contains(slot), "{} has no {slot} to fill in", template_path.display());
        deck = deck.replace(slot, value);
    }
    fs::create_dir_all(run).unwrap_or_else(|e| panic!("cannot make {}: {e}", run.display()));
    fs::write(run.join(deck_name), deck).unwrap_or_else(|e| panic!("cannot write the deck into {}: {e}", run.display()));

    let (status, stdout, stderr) = common::ngspice(run, deck_name);
    assert!(status.success(), "ngspice -b -n {deck_name} exited with {status}\nstdout:\n{stdout}\nstderr:\n{stderr}");
    stdout
}

/// MA's and MB's drain currents of `cell` from ngspice, each in count x `unit_ua`, and their ratio equal to the
/// ratio of their parallel counts in the description within 1%.
fn op_currents(cell: &str, unit_ua: (f64, f64)) -> (f64, f64) {
    let scratch = Scratch::new(&format!("op-{cell}"));
    let netlist = built_netlist(&scratch, cell);
    let stdout = ngspice_op(&format!("op_{cell}.sp"), &[("@NETLIST@", netlist.display().to_string())], &scratch.0.join("run"));
    let values = measurements(&stdout, &["id_ma_ua", "id_mb_ua"]).unwrap_or_else(|e| panic!("{cell}: {e}\nngspice printed:\n{stdout}"));
    let (ma, mb) = (values["id_ma_ua"], values["id_mb_ua"]);

    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    let cells = kedcol::build::cells(&design, &kedcol::fit::embedded().expect("the committed fit reads")).expect("the default design sizes");
    let described = cells.iter().find(|c| c.name == cell).unwrap_or_else(|| panic!("{cell} is not in the description"));
    let parallel = |name: &str| described.devices.iter().find(|d| d.name == name).map(|d| d.parallel).unwrap_or_else(|| panic!("{cell} has no {name}"));
    let (pa, pb) = (parallel("MA"), parallel("MB"));

    for (name, value, count) in [("id_ma_ua", ma, pa), ("id_mb_ua", mb, pb)] {
        let (lo, hi) = (unit_ua.0 * count as f64, unit_ua.1 * count as f64);
        assert!((lo..=hi).contains(&value), "{cell}: {name} = {value} uA, outside {lo}..{hi} uA for {count} unit(s)");
    }
    let ratio = ma / mb;
    let want = pa as f64 / pb as f64;
    assert!((ratio / want - 1.0).abs() <= 0.01, "{cell}: MA/MB = {ratio}, the parallel counts give {pa}/{pb} = {want}");
    println!("{cell}: id_ma_ua = {ma}, id_mb_ua = {mb}, ratio {ratio} (counts {pa}/{pb})");

    // A second simulation: one kit device at the unit's W and L, placed in the deck and not by the netlister.
    let kind = if cell.ends_with("_n") { "nfet" } else { "pfet" };
    let unit = design.unit;
    let um = |nm: i64| kedcol::units::um(nm);
    let direct = ngspice_op(&format!("op_unit_{kind}.sp"), &[("@W@", um(unit.w_nm)), ("@L@", um(unit.l_nm))], &scratch.0.join("unit"));
    let one = measurements(&direct, &["id_unit_ua"]).unwrap_or_else(|e| panic!("op_unit_{kind}.sp: {e}\nngspice printed:\n{direct}"))["id_unit_ua"];
    for (name, value, count) in [("id_ma_ua", ma, pa), ("id_mb_ua", mb, pb)] {
        let want = one * count as f64;
        assert!((value / want - 1.0).abs() <= 0.001, "{cell}: {name} = {value} uA, {count} kit unit(s) placed directly give {want} uA");
    }
    (ma, mb)
}

#[test]
fn op_unit_n_currents() {
    op_currents("kedcol_unit_n", UNIT_N_UA);
}

#[test]
fn op_unit_p_currents() {
    op_currents("kedcol_unit_p", UNIT_P_UA);
}
