//! The router and the floorplans of rows: tracks, spines, lines, and the nets it refuses.

use std::collections::BTreeMap;

use kedcol::config;
use kedcol::describe::{self, Cell, Part, Placement};
use kedcol::layout::block::{self, Block, Pin};
use kedcol::layout::geometry::{Drawing, Rect};
use kedcol::layout::router::{self, Routed};
use kedcol::layout::floorplan;
use kedcol::views::gds;
use kedcol::{fit, tech};

fn cells() -> Vec<Cell> {
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    kedcol::build::cells(&design, &fit::embedded().expect("the committed fit reads")).expect("the default design sizes")
}

fn routed(name: &str) -> Routed {
    let all = cells();
    let cell = describe::find(&all, name).expect("the cell is described");
    let Placement::Rows { rows, lines } = &cell.placement else { panic!("{name} has no rows") };
    floorplan::rows_layout(&tech::sky130(), cell, rows, lines).expect("the cell routes")
}

/// A block of one met2 stub per pin, 2 um tall.
fn stubs(name: &str, pins: &[(&str, i64)]) -> Block {
    let r = tech::sky130();
    let mut top = Drawing::new(name);
    for (_, x) in pins {
        block::stub(&mut top, &r, *x, 0, 2_000);
    }
    let mut cells = BTreeMap::new();
    cells.insert(name.to_string(), top);
    let extent = block::extent(&cells, name).expect("the block has shapes");
    Block { name: name.into(), cells, extent, pins: pins.iter().map(|(net, x)| Pin { net: net.to_string(), x: *x }).collect() }
}

#[test]
fn each_net_has_a_track_of_its_own_in_each_channel() {
    let core = routed("kedcol_core");
    let mut all: Vec<(&String, &Rect)> = core.tracks.iter().flat_map(|(net, rects)| rects.iter().map(move |r| (net, r))).collect();
    all.sort_by_key(|(_, r)| (r.y0, r.x0));
    for (k, (net, a)) in all.iter().enumerate() {
        for (other, b) in &all[k + 1..] {
            assert!(net == other || !a.grow(tech::sky130().met1_space - 1).overlaps(b), "tracks of {net} and {other} touch: {a:?} {b:?}");
        }
    }
    for net in ["stage1", "load", "tail", "OUT", "INP", "INN", "cz"] {
        assert!(core.tracks.contains_key(net), "no track for {net}");
    }
}

#[test]
fn the_lines_at_the_foot_are_the_described_nets_on_met4_and_met3() {
    let core = routed("kedcol_core");
    let lines: Vec<(&str, &str)> = core.lines.iter().map(|l| (l.net.as_str(), l.layer.name)).collect();
    assert_eq!(lines, [("VSS", "met4"), ("VDD", "met4"), ("NBIAS", "met3"), ("ZBIAS", "met3"), ("PD", "met3"), ("PDB", "met3")]);
    for line in &core.lines {
        assert_eq!((line.rect.x0, line.rect.x1), (core.extent.x0, core.extent.x1), "line {} does not span the cell", line.net);
    }
}

#[test]
fn every_port_is_labelled_on_metal_in_the_top_cell() {
    let all = cells();
    for name in ["kedcol_core"] {
        let cell = describe::find(&all, name).unwrap();
        let core = routed(name);
        let labels: Vec<&str> = core.top.labels.iter().map(|l| l.text.as_str()).collect();
        for port in &cell.ports {
            assert!(labels.contains(&port.as_str()), "{name}: port {port} is not labelled");
            let label = core.top.labels.iter().find(|l| &l.text == port).unwrap();
            assert!(["met1", "met3", "met4"].contains(&label.layer.name), "{name}: {port} labelled on {}", label.layer.name);
        }
        let layout = floorplan::draw_in(&tech::sky130(), cell, &all).expect("the cell draws");
        gds::library(&layout.top, &layout.cells).expect("the library is complete");
    }
}

#[test]
fn pins_of_two_nets_too_close_stop_the_route_naming_the_net() {
    let r = tech::sky130();
    let pitch = block::wires(&r).met2_pitch;
    let apart = stubs("apart", &[("A", 1_000), ("B", 1_000 + pitch)]);
    router::route(&r, "fits", vec![vec![apart]], &[], &["A".into(), "B".into()]).expect("pins one pitch apart route");
    let close = stubs("close", &[("A", 1_000), ("B", 1_000 + pitch - r.grid)]);
    let error = router::route(&r, "crowded", vec![vec![close]], &[], &[]).err().expect("crowded pins routed");
    assert!(error.contains("net B cannot be routed"), "{error}");
}

#[test]
fn a_line_or_port_without_a_pin_stops_the_route_naming_the_net() {
    let r = tech::sky130();
    let error = router::route(&r, "lonely", vec![vec![stubs("one", &[("A", 1_000)])]], &[("VDD".into(), true)], &[]).err().expect("a line with no pin routed");
    assert!(error.contains("net VDD cannot be routed"), "{error}");
    let error = router::route(&r, "lonely", vec![vec![stubs("one", &[("A", 1_000)])]], &[], &["Q".into()]).err().expect("a port with no pin routed");
    assert!(error.contains("port Q cannot be routed"), "{error}");
    let error = router::route(&r, "empty", vec![vec![]], &[], &[]).err().expect("an empty row routed");
    assert!(error.contains("row 0 holds no block"), "{error}");
}

#[test]
fn a_net_in_two_rows_gets_a_spine_and_a_net_in_one_does_not() {
    let r = tech::sky130();
    let rows = vec![vec![stubs("low", &[("A", 1_000), ("B", 2_000)])], vec![stubs("high", &[("A", 1_000), ("C", 2_000)])]];
    let routed = router::route(&r, "two", rows, &[], &[]).expect("two rows route");
    assert_eq!(routed.tracks["A"].len(), 2);
    let right = routed.tracks["A"].iter().map(|t| t.x1).min().unwrap();
    assert!(right > routed.tracks["B"][0].x1 && right > routed.tracks["C"][0].x1, "A's tracks do not reach a spine right of the rows");
    assert_eq!(routed.tracks["B"].len(), 1);
}

#[test]
fn the_floorplan_places_every_device_once() {
    let all = cells();
    let core = describe::find(&all, "kedcol_core").unwrap().clone();
    let Placement::Rows { rows, lines } = core.placement.clone() else { panic!("the core has no rows") };
    let r = tech::sky130();

    let mut missing = rows.clone();
    missing[1].pop();
    let error = floorplan::rows_layout(&r, &core, &missing, &lines).err().expect("a device left out drew");
    assert!(error.contains("leaves out MOUTOFF"), "{error}");

    let mut twice = rows.clone();
    twice[0].push(Part::Row { row: "again".into(), devices: vec!["M6".into()] });
    let error = floorplan::rows_layout(&r, &core, &twice, &lines).err().expect("a device drawn twice drew");
    assert!(error.contains("places M6 twice"), "{error}");

    let mut stranger = rows;
    stranger[3] = vec![Part::Row { row: "second".into(), devices: vec!["M6".into(), "M99".into()] }];
    let error = floorplan::rows_layout(&r, &core, &stranger, &lines).err().expect("an unknown device drew");
    assert!(error.contains("M99, which is no device"), "{error}");
}

/// The track of each net in one channel, bottom to top.
fn channel_order(routed: &Routed) -> Vec<String> {
    let mut tracks: Vec<(i64, String)> = routed.tracks.iter().map(|(net, rects)| (rects[0].y0, net.clone())).collect();
    tracks.sort();
    tracks.into_iter().map(|(_, net)| net).collect()
}

#[test]
fn a_shielded_net_lies_between_vss_and_vdd_from_either_side() {
    let r = tech::sky130();
    let extras = router::Extras { shielded: vec!["INN".into()], ..Default::default() };
    let pitch = block::wires(&r).met2_pitch;
    for (case, pins) in [
        ("inn_first", vec![("INN", 0), ("zero", 1), ("VDD", 2), ("zero_b", 3), ("VSS", 4)]),
        ("inn_last", vec![("VSS", 0), ("zero", 1), ("VDD", 2), ("zero_b", 3), ("INN", 4)]),
    ] {
        let pins: Vec<(&str, i64)> = pins.into_iter().map(|(net, k)| (net, 1_000 + k * pitch)).collect();
        let routed = router::route_with(&r, &format!("{case}_cell"), vec![vec![stubs(case, &pins)]], &[], &[], &extras).expect("the channel routes");
        let order = channel_order(&routed);
        let at = order.iter().position(|n| n == "INN").unwrap();
        assert_eq!(&order[at - 1..=at + 1], ["VSS", "INN", "VDD"], "{case}: {order:?}");
    }

    // Without VDD in the channel nothing moves
    let pins = [("INN", 1_000), ("zero", 1_000 + pitch), ("VSS", 1_000 + 2 * pitch)];
    let routed = router::route_with(&r, "unshielded_cell", vec![vec![stubs("unshielded", &pins)]], &[], &[], &extras).expect("the channel routes");
    assert_eq!(channel_order(&routed), ["INN", "zero", "VSS"]);
}

#[test]
fn an_entry_rises_into_the_first_channel_right_of_the_spines_or_stops_the_route() {
    let r = tech::sky130();
    let rows = || vec![vec![stubs("low", &[("A", 1_000), ("B", 2_000)])], vec![stubs("high", &[("A", 1_000)])]];
    let entry = |x: i64| router::Extras { entries: vec![(Pin { net: "B".into(), x }, -5_000)], ..Default::default() };
    let routed = router::route_with(&r, "entered", rows(), &[], &[], &entry(20_000)).expect("an entry right of the spine routes");
    assert_eq!(routed.tracks["B"].len(), 1);
    assert!(routed.tracks["B"][0].x1 > 20_000, "B's track does not reach the entry");
    let riser = routed.top.shapes.iter().find(|(l, s)| l.name == "met2" && s.y0 == -5_000 && s.x0 < 20_000 && s.x1 > 20_000);
    assert!(riser.is_some(), "no met2 rises from the entry's foot");

    let error = router::route_with(&r, "crossed", rows(), &[], &[], &entry(1_500)).err().expect("an entry under the spines routed");
    assert!(error.contains("the pin of B enters at x = 1500 nm, left of the spines' edge"), "{error}");
}

#[test]
fn each_port_without_a_line_rises_to_the_top_edge() {
    let core = routed("kedcol_core");
    let nets: Vec<&str> = core.pins.iter().map(|p| p.net.as_str()).collect();
    for port in ["INN", "INP", "OUT"] {
        assert!(nets.contains(&port), "{port} has no pin at the top: {nets:?}");
    }
    assert_eq!(core.pins.len(), 3, "only the ports without a line rise: {nets:?}");
    let r = tech::sky130();
    let half = block::wires(&r).met2_width / 2;
    for pin in &core.pins {
        let reaches = core.top.shapes.iter().any(|(l, s)| l.name == "met2" && s.x0 == pin.x - half && s.y1 == core.extent.y1);
        assert!(reaches, "the spine of {} does not reach the top edge at {}", pin.net, core.extent.y1);
    }
}

#[test]
fn aligned_blocks_share_their_row_s_top() {
    let r = tech::sky130();
    let mut tall = stubs("tall", &[("A", 1_000)]);
    let mut drawing = tall.cells["tall"].clone();
    block::stub(&mut drawing, &r, 1_000, 0, 9_000);
    tall.cells.insert("tall".into(), drawing);
    tall.extent = block::extent(&tall.cells, "tall").unwrap();
    let short = stubs("short", &[("B", 1_000)]);
    let extras = router::Extras { align_top: true, ..Default::default() };
    let routed = router::route_with(&r, "aligned_cell", vec![vec![tall, short]], &[], &[], &extras).expect("the row routes");
    let placed = |name: &str| routed.top.placed.iter().find(|p| p.cell == name).map(|p| p.dy).unwrap();
    assert_eq!(placed("short") + 2_000, placed("tall") + 9_000, "the short block's top is not at the tall one's");
}

#[test]
fn cells_side_by_side_whose_lines_differ_do_not_meet() {
    let mut all = cells();
    let core = all.iter_mut().find(|c| c.name == "kedcol_core").unwrap();
    let Placement::Rows { lines, .. } = &mut core.placement else { panic!("the core has no rows") };
    lines.swap(2, 3);
    for name in ["kedcol_amp", "kedcol_cmp"] {
        let cell = describe::find(&all, name).unwrap();
        let error = floorplan::draw_in(&tech::sky130(), cell, &all).err().unwrap_or_else(|| panic!("{name} drew with the core's lines swapped"));
        assert!(error.contains("differ from the cell's") && error.contains("they cannot meet"), "{name}: {error}");
    }
}
