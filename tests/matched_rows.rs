//! The matched rows at the sizing's counts: the pair's common centroid, the mirror rows' finger counts, and rows that
//! must fail those tests.

use gds21::GdsElement;
use kedcol::config::{self, Unit};
use kedcol::describe::{self, prims, Cell, Device, Kind, Order};
use kedcol::layout::geometry::{Drawing, Rect};
use kedcol::layout::row::{self, BusedRow, DrawnFinger, Finger};
use kedcol::layout::floorplan;
use kedcol::views::gds;
use kedcol::describe::Counts;
use kedcol::sizing;
use kedcol::{fit, spec, tech};

mod common;

fn design_unit() -> Unit {
    config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses").unit
}

fn counts() -> Counts {
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    sizing::size(&design, &fit::embedded().expect("the committed fit reads"), &spec::embedded().expect("the specification reads"))
        .expect("the default design sizes")
        .counts
}

/// The drawn row of a matched cell, as its floorplan draws it.
fn drawn(cell: &Cell) -> BusedRow {
    let describe::Placement::MatchedRow { row: name, ring_net, order } = &cell.placement else {
        panic!("{} is not a matched row", cell.name);
    };
    let fingers = row::matched_fingers(&cell.devices, *order, ring_net).expect("the fingers are planned");
    row::bused_row(&tech::sky130(), cell.devices[0].kind, cell.unit, &format!("{}{name}", row::MATCHED_PREFIX), &fingers, ring_net, &[])
        .expect("the row draws")
}

/// A pair of `count` fingers each, as the pair's cell would hold it.
fn pair_of(count: u32) -> Cell {
    let mut counts = counts();
    counts.pair = count;
    prims::pair_n(design_unit(), &counts)
}

#[test]
fn pairs_at_the_sized_counts_are_common_centroid() {
    let counts = counts();
    for cell in [prims::pair_n(design_unit(), &counts), prims::pair_p(design_unit(), &counts)] {
        let row = drawn(&cell);
        assert_eq!(row::centroid_check(&row, tech::sky130().grid), Ok(()), "{}", cell.name);
        assert_eq!(row.fingers.first().and_then(|f| f.finger.device.clone()), None, "{}: no dummy at the left end", cell.name);
        assert_eq!(row.fingers.last().and_then(|f| f.finger.device.clone()), None, "{}: no dummy at the right end", cell.name);
    }
}

#[test]
fn pairs_of_four_and_eight_are_common_centroid() {
    for count in [4, 8] {
        assert_eq!(row::centroid_check(&drawn(&pair_of(count)), tech::sky130().grid), Ok(()), "count {count}");
    }
}

#[test]
fn a_pair_of_two_fails_on_the_fingers_beside_a_dummy() {
    let error = row::centroid_check(&drawn(&pair_of(2)), tech::sky130().grid).expect_err("two fingers each cannot pass");
    assert!(error.contains("M1 has 2 fingers beside a dummy and M2 has 0"), "{error}");
}

#[test]
fn a_pair_of_three_fails_on_the_centroid() {
    let error = row::centroid_check(&drawn(&pair_of(3)), tech::sky130().grid).expect_err("three fingers each cannot pass");
    assert!(error.contains("centroids of M1"), "{error}");
}

/// A row of dummies at both ends and fingers of A and B with their gates' left edges at the given x.
fn synthetic(a: &[i64], b: &[i64]) -> BusedRow {
    let finger = |device: Option<&str>, x: i64| DrawnFinger {
        finger: Finger { device: device.map(String::from), gate: "G".into(), source: "S".into(), drain: "D".into() },
        gate: Rect::new(x, 0, x + 1000, 2000),
        left: "S".into(),
        right: "D".into(),
    };
    let mut fingers = vec![finger(None, -5000)];
    let mut all: Vec<(i64, &str)> = a.iter().map(|&x| (x, "A")).chain(b.iter().map(|&x| (x, "B"))).collect();
    all.sort();
    fingers.extend(all.into_iter().map(|(x, d)| finger(Some(d), x)));
    fingers.push(finger(None, 50_000));
    BusedRow { drawing: Drawing::new("synthetic"), fingers, buses: Vec::new(), rail_columns: Vec::new(), rail_gates: Vec::new() }
}

#[test]
fn centroids_one_grid_step_apart_pass_and_just_past_fail_in_both_orders() {
    // One device's gates 5 nm (one step) right of the other's pass, 6 nm fail, whichever device is ahead.
    assert_eq!(row::centroid_check(&synthetic(&[0, 600], &[5, 605]), 5), Ok(()));
    assert!(row::centroid_check(&synthetic(&[0, 600], &[6, 606]), 5).is_err());
    assert_eq!(row::centroid_check(&synthetic(&[5, 605], &[0, 600]), 5), Ok(()));
    assert!(row::centroid_check(&synthetic(&[6, 606], &[0, 600]), 5).is_err());
}

#[test]
fn a_row_without_two_devices_is_refused() {
    let mut one = synthetic(&[0, 600], &[]);
    assert!(row::centroid_check(&one, 5).expect_err("one device").contains("this row has 1"));
    one.fingers.clear();
    assert!(row::centroid_check(&one, 5).expect_err("no finger").contains("this row has 0"));
}

#[test]
fn mirror_rows_draw_each_device_at_its_count() {
    let counts = counts();
    for cell in [prims::mirror(design_unit(), &counts), prims::bias_row(design_unit(), &counts)] {
        let drawn_counts = row::finger_counts(&drawn(&cell));
        for device in &cell.devices {
            assert_eq!(drawn_counts.get(&device.name).copied(), Some(device.parallel), "{}: {}", cell.name, device.name);
        }
        assert_eq!(drawn_counts.len(), cell.devices.len(), "{}: a device drawn that the description lacks", cell.name);
    }
}

#[test]
fn a_drawn_count_unlike_the_description_is_seen() {
    // The mirror row drawn from M5 at one finger more than the cell's description holds.
    let counts = counts();
    let cell = prims::mirror(design_unit(), &counts);
    let mut more = cell.devices.clone();
    more[0].parallel += 1;
    let fingers = row::matched_fingers(&more, Order::Ratioed, "VSS").expect("the fingers are planned");
    let row = row::bused_row(&tech::sky130(), Kind::Nfet, cell.unit, "more", &fingers, "VSS", &[]).expect("the row draws");
    assert_eq!(row::finger_counts(&row).get("M5").copied(), Some(cell.devices[0].parallel + 1));
}

#[test]
fn a_matched_row_of_unequal_pair_counts_or_one_device_is_refused() {
    let a = Device::fet("M1", Kind::Nfet, "LOAD", "INN", "TAIL", "VSS", 6);
    let b = Device::fet("M2", Kind::Nfet, "STAGE1", "INP", "TAIL", "VSS", 4);
    assert!(row::matched_fingers(&[a.clone(), b], Order::CommonCentroid, "VSS").is_err());
    assert!(row::matched_fingers(&[a], Order::Ratioed, "VSS").is_err());
}

#[test]
fn every_primitive_vertex_is_on_the_grid_with_ports_labelled() {
    let grid = tech::sky130().grid as i32;
    for cell in prims::cells(design_unit(), &counts()) {
        let layout = floorplan::draw(&tech::sky130(), &cell).expect("the cell draws");
        let lib = gds::library(&layout.top, &layout.cells).expect("the library is complete");
        common::assert_on_grid(&lib, grid);
        let top = lib.structs.last().expect("a top structure");
        let mut labels: Vec<String> = top.elems.iter().filter_map(|e| if let GdsElement::GdsTextElem(t) = e { Some(t.string.clone()) } else { None }).collect();
        labels.sort();
        let mut ports = cell.ports.clone();
        ports.sort();
        assert_eq!(labels, ports, "{}: port labels in the top cell", cell.name);
    }
}
