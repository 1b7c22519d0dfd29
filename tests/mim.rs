//! The MiM test cells: the drawn units against the description, Cs's ring of dummies, the grid, and the capacitance
//! between the plates from signoff's extraction at tt against the hand figure.

use std::fs;

use kedcol::describe::{self, Cell, Kind};
use kedcol::layout::geometry::Rect;
use kedcol::layout::{floorplan, mim};
use kedcol::views::gds;
use kedcol::{capacitance, config, fit, spec, tech};

mod common;
use common::Scratch;

const CELLS: [&str; 2] = ["kedcol_mim_cc", "kedcol_mim_cs"];

fn cells() -> Vec<Cell> {
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    kedcol::build::cells(&design, &fit::embedded().expect("the committed fit reads")).expect("the default design sizes")
}

fn cell(name: &str) -> Cell {
    describe::find(&cells(), name).expect("the cell is in the description").clone()
}

fn shapes(flat: &[(tech::Layer, Rect)], layer: tech::Layer) -> Vec<Rect> {
    flat.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
}

#[test]
fn drawn_units_on_the_top_plate_are_the_descriptions_count() {
    let rules = tech::sky130();
    for name in CELLS {
        let cell = cell(name);
        let [device] = &cell.devices[..] else { panic!("{name}: one device expected") };
        assert_eq!((device.kind, device.nets.as_slice()), (Kind::Mim, ["TOP".to_string(), "BOTTOM".to_string()].as_slice()));
        let layout = floorplan::draw(&rules, &cell).expect("the cell draws");
        let flat = layout.flat().expect("every placed cell is drawn");
        let label = layout.cells[&layout.top].labels.iter().find(|l| l.text == "TOP" && l.layer == tech::MET4).expect("TOP labelled on met4");
        let at = Rect::new(label.x, label.y, label.x, label.y);
        let sheet = shapes(&flat, tech::MET4).into_iter().filter(|m| m.contains(&at)).max_by_key(Rect::area).expect("met4 under TOP");
        let on_top = shapes(&flat, tech::CAPM).iter().filter(|c| sheet.contains(c)).count();
        assert_eq!(on_top, device.parallel as usize, "{name}: units on the top plate");
        let bottom = layout.cells[&layout.top].labels.iter().find(|l| l.text == "BOTTOM" && l.layer == tech::MET3).expect("BOTTOM labelled on met3");
        let at = Rect::new(bottom.x, bottom.y, bottom.x, bottom.y);
        assert!(shapes(&flat, tech::MET3).iter().any(|m| m.contains(&at)), "{name}: BOTTOM is not on met3");
        assert!(!shapes(&flat, tech::CAPM).iter().any(|c| c.contains(&at)), "{name}: BOTTOM is under capm");
    }
}

#[test]
fn cs_is_the_whole_count_nearest_one_picofarad() {
    let fit = fit::embedded().expect("the committed fit reads");
    let typical = spec::embedded().and_then(|s| s.typical().cloned()).expect("a typical corner");
    let mim_ff = fit.corner(&typical.name).expect("the fit has tt").mim_ff;
    let units = cell("kedcol_mim_cs").devices[0].parallel;
    let pf = units as f64 * mim_ff / 1000.0;
    assert!((pf - describe::prims::CS_PF).abs() <= mim_ff / 2000.0, "{units} units of {mim_ff} fF are {pf} pF");
}

#[test]
fn cs_has_a_complete_ring_of_dummies_and_cc_none() {
    let rules = tech::sky130();
    for (name, ring) in [("kedcol_mim_cc", false), ("kedcol_mim_cs", true)] {
        let cell = cell(name);
        let device = &cell.devices[0];
        let array = mim::mim_array(&rules, describe::MIM_UNIT_NM, device.parallel, ring).expect("the array draws");
        let (columns, rows) = mim::grid(device.parallel);
        let dummies = if ring { 2 * (columns + rows) as usize + 4 } else { 0 };
        assert_eq!((array.units.len(), array.dummies.len()), (device.parallel as usize, dummies), "{name}");
        assert_eq!(mim::ring_check(&array).is_ok(), ring, "{name}: ring check");
        let flat = floorplan::draw(&rules, &cell).and_then(|l| l.flat()).expect("the cell draws");
        let mut drawn = shapes(&flat, tech::CAPM);
        let mut expected: Vec<Rect> = array.units.iter().chain(&array.dummies).copied().collect();
        drawn.sort_by_key(|r| (r.y0, r.x0));
        expected.sort_by_key(|r| (r.y0, r.x0));
        assert_eq!(drawn, expected, "{name}: the drawn capm is not the array's");
    }
}

#[test]
fn every_vertex_is_on_the_grid() {
    let rules = tech::sky130();
    let grid = rules.grid as i32;
    for name in CELLS {
        let layout = floorplan::draw(&rules, &cell(name)).expect("the cell draws");
        common::assert_on_grid(&gds::library(&layout.top, &layout.cells).expect("the library is complete"), grid);
    }
}

fn typical() -> spec::Corner {
    spec::embedded().and_then(|s| s.typical().cloned()).expect("a typical corner")
}

fn matches_the_hand_figure(name: &str) {
    let scratch = Scratch::new(name);
    let netlist = common::extracted(&scratch, name);
    let cell = cell(name);
    let device = &cell.devices[0];
    let hand = capacitance::hand_ff(device.parallel, device.kind.unit_nm(cell.unit));
    let measured = capacitance::extracted_ff(&netlist, name, &typical(), &scratch.0.join("run")).unwrap_or_else(|e| panic!("{name}: {e}"));
    let ratio = capacitance::compare(hand, measured).unwrap_or_else(|e| panic!("{name}: {e}"));
    println!("{name}: hand {hand:.1} fF, extracted {measured:.1} fF, ratio {ratio:.3}");
}

#[test]
fn cc_between_its_plates_matches_the_hand_figure() {
    matches_the_hand_figure("kedcol_mim_cc");
}

#[test]
fn cs_between_its_plates_matches_the_hand_figure() {
    matches_the_hand_figure("kedcol_mim_cs");
}

#[test]
fn a_missing_netlist_fails() {
    let scratch = Scratch::new("missing");
    let err = capacitance::extracted_ff(&scratch.file("none.spice"), "kedcol_mim_cc", &typical(), &scratch.0.join("run")).expect_err("a missing netlist was read");
    assert!(err.contains("cannot read"), "{err}");
}

#[test]
fn a_garbled_netlist_fails() {
    let scratch = Scratch::new("garbled");
    let good = ".subckt kedcol_mim_cc TOP BOTTOM\nX0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n.ends kedcol_mim_cc\n";
    let path = scratch.file("good.spice");
    fs::write(&path, good).unwrap();
    let c_ff = capacitance::extracted_ff(&path, "kedcol_mim_cc", &typical(), &scratch.0.join("good")).expect("one unit simulates");
    assert!((c_ff - capacitance::hand_ff(1, describe::MIM_UNIT_NM)).abs() < 0.01 * c_ff, "one unit gave {c_ff} fF");
    for (case, text) in [
        ("cut", good.replace(".ends kedcol_mim_cc\n", "")),
        ("swapped", good.replace("TOP BOTTOM\nX0", "BOTTOM TOP\nX0")),
        ("size", good.replace("w=7", "w=seven")),
        ("binary", "\u{0}\u{1}garbled\n".to_string()),
    ] {
        let path = scratch.file(&format!("{case}.spice"));
        fs::write(&path, &text).unwrap();
        let result = capacitance::extracted_ff(&path, "kedcol_mim_cc", &typical(), &scratch.0.join(case));
        assert!(result.is_err(), "the {case} netlist gave {result:?}");
    }
}
