//! The column's switches through the non-overlap gap, on the schematic of kedcol_cmp at tt.

use std::fs;
use std::path::Path;

mod common;
use common::{built_netlist, case, read, Scratch};

/// gap_charge_fc of tests/cases/gap.sp on the cells in `cells`, run in `dir`.
fn gap_charge_fc(cells: &Path, dir: &Path) -> f64 {
    let pdk_root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let spec = kedcol::spec::embedded().unwrap_or_else(|e| panic!("{e}"));
    let tt = spec.typical().unwrap_or_else(|e| panic!("{e}"));
    let whole = kedcol::bench::deck("gap", &read(&case("gap.sp")), cells, tt, &pdk_root).unwrap_or_else(|e| panic!("{e}"));
    fs::create_dir_all(dir).unwrap_or_else(|e| panic!("cannot make {}: {e}", dir.display()));
    let output = kedcol::ngspice::run(dir, "gap.sp", &whole).unwrap_or_else(|e| panic!("{e}"));
    kedcol::ngspice::value(&output, "gap_charge_fc").unwrap_or_else(|e| panic!("gap.sp: {e}\n{output}"))
}

#[test]
fn no_switch_conducts_in_the_gap() {
    let scratch = Scratch::new("column-gap");
    let cells = built_netlist(&scratch, "kedcol_cmp");
    // D4's failing case: each PMOS half driven by the other phase, as with AZ and AZB alone
    let text = read(&cells);
    let mut uncomplemented = text.clone();
    for (from, to) in [(" zero zero_b kedcol_tg", " zero AZB kedcol_tg"), (" zero_late zero_late_b kedcol_tg", " zero_late AZB kedcol_tg"), (" track track_b kedcol_tg", " track AZ kedcol_tg")] {
        assert_eq!(uncomplemented.matches(from).count(), 1, "kedcol_cmp has no single switch on {from:?}");
        uncomplemented = uncomplemented.replace(from, to);
    }
    let stand_in = scratch.file("uncomplemented.spice");
    fs::write(&stand_in, uncomplemented).unwrap_or_else(|e| panic!("cannot write {}: {e}", stand_in.display()));

    let runs = [(cells.clone(), scratch.file("column")), (stand_in, scratch.file("uncomplemented"))];
    let charges = kedcol::ngspice::side_by_side(&runs, 2, |(cells, dir)| gap_charge_fc(cells, dir));
    println!("charge from VIN in the gap: {} fC, {} fC with the PMOS halves on the other phase", charges[0], charges[1]);
    assert!(charges[0].abs() < 1.0, "VIN gives {} fC in the 20 ns gap", charges[0]);
    assert!(charges[1].abs() > 10.0, "the uncomplemented column gives only {} fC, so the bench would not see D4's fault", charges[1]);
}
