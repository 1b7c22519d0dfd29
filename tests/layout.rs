//! The drawn views: structures, references and port labels of each test cell, the grid, and the ring strap's spacing.

use std::collections::BTreeSet;

use gds21::{GdsElement, GdsLibrary};
use kedcol::config::{self, Unit};
use kedcol::describe::{self, Kind};
use kedcol::layout::{floorplan, primitives};
use kedcol::views::gds;
use kedcol::tech;

mod common;
use common::Scratch;

fn default_unit() -> Unit {
    config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses").unit
}

fn library_of(cell: &describe::Cell) -> GdsLibrary {
    let layout = floorplan::draw(&tech::sky130(), cell).expect("the cell draws");
    gds::library(&layout.top, &layout.cells).expect("the library is complete")
}

#[test]
fn one_structure_per_cell_with_references_and_port_labels() {
    for cell in describe::unit_cells(default_unit()) {
        let lib = library_of(&cell);
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
        let unique: BTreeSet<&str> = names.iter().copied().collect();
        assert_eq!(names.len(), unique.len(), "{}: a structure is written twice", cell.name);
        let top = lib.structs.last().expect("a top structure");
        assert_eq!(top.name, cell.name);
        let refs: BTreeSet<&str> = top
            .elems
            .iter()
            .filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r.name.as_str()) } else { None })
            .collect();
        assert!(refs.iter().any(|r| r.starts_with("kedcol_ring_")), "{}: no ring placed", cell.name);
        assert!(refs.iter().filter(|r| r.contains("fet_w")).count() >= 2, "{}: rows not placed as references", cell.name);
        let labels: BTreeSet<String> = top
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) if (t.layer, t.texttype) == (tech::MET1.gds.0, tech::LABEL_DATATYPE) => Some(t.string.clone()),
                _ => None,
            })
            .collect();
        let ports: BTreeSet<String> = cell.ports.iter().cloned().collect();
        assert_eq!(labels, ports, "{}: port labels on met1 in the top cell", cell.name);
    }
}

#[test]
fn every_vertex_is_on_the_grid() {
    let grid = tech::sky130().grid as i32;
    for cell in describe::unit_cells(default_unit()) {
        common::assert_on_grid(&library_of(&cell), grid);
    }
}

#[test]
fn ring_strap_stands_one_met1_spacing_from_the_rows_metal() {
    // The fault spacing_cut rests on this: the strap follows the table's met1 spacing exactly.
    let rules = tech::sky130();
    for kind in [Kind::Nfet, Kind::Pfet] {
        let row = primitives::fet_row(&rules, kind, default_unit(), 2);
        let ring = primitives::guard_ring(&rules, kind, &row.drawing.shapes);
        let m1 = row.drawing.extent(&[tech::MET1]).expect("the row has met1");
        let [bottom, top, left, right] = ring.strap;
        assert_eq!(m1.y0 - bottom.y1, rules.met1_space);
        assert_eq!(top.y0 - m1.y1, rules.met1_space);
        assert_eq!(m1.x0 - left.x1, rules.met1_space);
        assert_eq!(right.x0 - m1.x1, rules.met1_space);
    }
}

#[test]
fn the_same_design_writes_the_same_bytes() {
    let dir = Scratch::new("bytes");
    let cell = describe::unit::unit_n(default_unit());
    let layout = floorplan::draw(&tech::sky130(), &cell).unwrap();
    let (a, b) = (dir.file("a.gds"), dir.file("b.gds"));
    gds::write(&layout.top, &layout.cells, &a).unwrap();
    gds::write(&layout.top, &layout.cells, &b).unwrap();
    assert_eq!(std::fs::read(&a).unwrap(), std::fs::read(&b).unwrap());
}

#[test]
fn a_row_the_floorplan_cannot_route_is_refused() {
    let mut cell = describe::unit::unit_n(default_unit());
    cell.devices[1].nets[0] = "DA".into(); // two drains on one net: the row has no channel to join them
    let err = floorplan::draw(&tech::sky130(), &cell).err().expect("refused");
    assert!(err.contains("DA"), "{err}");
    let mut cell = describe::unit::unit_n(default_unit());
    cell.devices[0].series = 2;
    assert!(floorplan::draw(&tech::sky130(), &cell).is_err());
}
