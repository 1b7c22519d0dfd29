//! The resistor test cell kedcol_res: the drawn segments against the description, the end pads and the strap on
//! met1, nothing above met1, the refusals, and the resistance from signoff's extraction at tt against the hand figure.

use kedcol::describe::{self, Cell, Kind, SEGMENT_NM};
use kedcol::layout::geometry::Rect;
use kedcol::layout::resistor::resistor_chain;
use kedcol::layout::floorplan;
use kedcol::views::gds;
use kedcol::{config, fit, resistance, spec, tech};

mod common;
use common::Scratch;

const CELL: &str = "kedcol_res";

fn cell() -> Cell {
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    let cells = kedcol::build::cells(&design, &fit::embedded().expect("the committed fit reads")).expect("the default design sizes");
    describe::find(&cells, CELL).expect("the cell is in the description").clone()
}

fn shapes(flat: &[(tech::Layer, Rect)], layer: tech::Layer) -> Vec<Rect> {
    flat.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
}

#[test]
fn drawn_segments_are_the_descriptions_series_count() {
    let cell = cell();
    let [device] = &cell.devices[..] else { panic!("one device expected") };
    assert_eq!((device.name.as_str(), device.kind), ("MB1", Kind::Res));
    let flat = floorplan::draw(&tech::sky130(), &cell).and_then(|l| l.flat()).expect("the cell draws");
    let bodies = shapes(&flat, tech::POLY_RES);
    assert_eq!(bodies.len(), device.series as usize, "segments drawn");
    assert!(bodies.iter().all(|b| (b.width(), b.height()) == SEGMENT_NM), "a segment is not {SEGMENT_NM:?}");
}

#[test]
fn ends_and_strap_are_on_met1_where_the_chain_says() {
    let rules = tech::sky130();
    let cell = cell();
    let series = cell.devices[0].series;
    let chain = resistor_chain(&rules, SEGMENT_NM, series, "chain").expect("the chain draws");
    let layout = floorplan::draw(&rules, &cell).expect("the cell draws");
    let flat = layout.flat().expect("every placed cell is drawn");
    let met1 = shapes(&flat, tech::MET1);
    for (what, rect) in [("end a", chain.ends[0]), ("end b", chain.ends[1])].into_iter().chain(chain.strap.iter().map(|s| ("strap", *s))) {
        assert!(met1.contains(&rect), "{what} at {rect:?} is not drawn on met1");
    }

    // Room for a via, and no other met1 within a spacing of the pad
    let via_pad = rules.via_size + 2 * rules.met1_enc_via_dir;
    for end in chain.ends {
        assert!(end.width() >= via_pad && end.height() >= via_pad, "the pad {end:?} cannot take a via");
        let near: Vec<&Rect> = met1.iter().filter(|m| **m != end && m.overlaps(&end.grow(rules.met1_space))).collect();
        assert!(near.is_empty(), "met1 {near:?} within m1.2 of the pad {end:?}");
    }

    // Port labels on met1 in the top cell, each on its own pad or the strap
    let labels = &layout.cells[&layout.top].labels;
    for (port, at) in [("A", chain.ends[0]), ("B", chain.ends[1]), ("VSS", chain.strap[0])] {
        let label = labels.iter().find(|l| l.text == port).unwrap_or_else(|| panic!("no label {port}"));
        assert_eq!(label.layer, tech::MET1, "{port} is not on met1");
        assert!(at.contains(&Rect::new(label.x, label.y, label.x, label.y)), "{port} is not on its met1");
    }
    assert_eq!(labels.len(), cell.ports.len());
}

#[test]
fn nothing_is_drawn_above_met1() {
    let rules = tech::sky130();
    let above = [tech::VIA, tech::MET2, tech::VIA2, tech::MET3, tech::VIA3, tech::MET4, tech::CAPM];
    for series in [1, 2, cell().devices[0].series] {
        let chain = resistor_chain(&rules, SEGMENT_NM, series, "chain").expect("the chain draws");
        for drawing in chain.cells.values() {
            let found: Vec<&str> = drawing.shapes.iter().filter(|(l, _)| above.contains(l)).map(|(l, _)| l.name).collect();
            assert!(found.is_empty(), "{series} segments: {} draws {found:?}", drawing.name);
        }
    }
}

#[test]
fn every_vertex_is_on_the_grid() {
    let rules = tech::sky130();
    let layout = floorplan::draw(&rules, &cell()).expect("the cell draws");
    common::assert_on_grid(&gds::library(&layout.top, &layout.cells).expect("the library is complete"), rules.grid as i32);
}

#[test]
fn no_segment_and_a_short_or_narrow_segment_are_refused() {
    let rules = tech::sky130();
    let err = resistor_chain(&rules, SEGMENT_NM, 0, "chain").expect_err("a chain of no segment drew");
    assert!(err.contains("no segment"), "{err}");
    for small in [(300, 20_000), (690, 400)] {
        let err = resistor_chain(&rules, small, 7, "chain").expect_err("a segment under the minimum drew");
        assert!(err.contains("under the kit's minimum"), "{small:?}: {err}");
    }
    let err = resistor_chain(&rules, (700, 20_000), 7, "chain").expect_err("a width the kit does not model drew");
    assert!(err.contains("not one of the kit's widths"), "{err}");
}

#[test]
fn resistance_between_the_ends_matches_the_hand_figure() {
    let scratch = Scratch::new(CELL);
    let netlist = common::extracted(&scratch, CELL);
    let cell = cell();
    let device = &cell.devices[0];
    let typical = spec::embedded().and_then(|s| s.typical().cloned()).expect("a typical corner");
    let hand = resistance::hand_ohm(device.series, device.kind.unit_nm(cell.unit));
    let measured = resistance::extracted_ohm(&netlist, CELL, &typical, &scratch.0.join("run")).unwrap_or_else(|e| panic!("{e}"));
    let ratio = resistance::compare(hand, measured).unwrap_or_else(|e| panic!("{e}"));
    println!("{CELL}: hand {:.2} kohm, extracted {:.2} kohm, ratio {ratio:.4}", hand / 1e3, measured / 1e3);
}
