//! The transmission-gate switch kedcol_tg: its devices, the drawn rows against them, the gap between the rings, and
//! descriptions and drawings that the floorplan must refuse.

use gds21::GdsElement;
use kedcol::config::{self, Unit};
use kedcol::describe::{prims, Cell, Device, Kind};
use kedcol::layout::geometry::Rect;
use kedcol::layout::switch::{self, Between};
use kedcol::layout::{floorplan, row};
use kedcol::views::gds;
use kedcol::tech::{self, Layer};
use kedcol::views::netlist;

mod common;

fn design_unit() -> Unit {
    config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses").unit
}

fn cell() -> Cell {
    prims::switch(design_unit())
}

fn device<'a>(cell: &'a Cell, name: &str) -> &'a Device {
    cell.device(name).unwrap_or_else(|| panic!("kedcol_tg has no device {name}"))
}

fn rows(cell: &Cell) -> Result<[row::BusedRow; 2], String> {
    switch::switch_rows(&tech::sky130(), cell, "VSS", "VDD")
}

/// Every shape of the drawn cell flat, with the name of the structure it came from.
fn flat(cell: &Cell) -> Vec<(String, Layer, Rect)> {
    let layout = floorplan::draw(&tech::sky130(), cell).expect("the switch draws");
    let top = &layout.cells[&layout.top];
    let mut shapes: Vec<(String, Layer, Rect)> = top.shapes.iter().map(|(l, r)| (top.name.clone(), *l, *r)).collect();
    for placed in &top.placed {
        let sub = &layout.cells[&placed.cell];
        shapes.extend(sub.shapes.iter().map(|(l, r)| (sub.name.clone(), *l, r.shift(placed.dx, placed.dy))));
    }
    shapes
}

fn extent(shapes: &[(String, Layer, Rect)], structure: &str, layer: Layer) -> Rect {
    shapes
        .iter()
        .filter(|(s, l, _)| s.starts_with(structure) && *l == layer)
        .map(|(_, _, r)| *r)
        .reduce(|a, b| a.union(&b))
        .unwrap_or_else(|| panic!("no {} in {structure}", layer.name))
}

#[test]
fn halves_of_two_units_and_a_one_unit_dummy_at_each_terminal() {
    assert_eq!((prims::SWITCH_HALF_UNITS, prims::SWITCH_DUMMY_UNITS), (2, 1));
    let cell = cell();
    assert_eq!(cell.ports, ["VDD", "VSS", "A", "B", "PH", "PHB"]);
    assert_eq!(cell.devices.len(), 6);
    // Halves from A to B, each on its own phase
    for (name, kind, gate, bulk) in [("MN", Kind::Nfet, "PH", "VSS"), ("MP", Kind::Pfet, "PHB", "VDD")] {
        let half = device(&cell, name);
        assert_eq!((half.kind, half.parallel, half.series), (kind, 2, 1), "{name}");
        assert_eq!([half.net("d"), half.net("g"), half.net("s"), half.net("b")], [Some("B"), Some(gate), Some("A"), Some(bulk)], "{name}");
    }
    // Dummies on the complement of their half's phase, source on drain at A or at B
    for (name, kind, gate, at, bulk) in [
        ("MNDA", Kind::Nfet, "PHB", "A", "VSS"),
        ("MNDB", Kind::Nfet, "PHB", "B", "VSS"),
        ("MPDA", Kind::Pfet, "PH", "A", "VDD"),
        ("MPDB", Kind::Pfet, "PH", "B", "VDD"),
    ] {
        let dummy = device(&cell, name);
        assert_eq!((dummy.kind, dummy.parallel, dummy.series), (kind, 1, 1), "{name}");
        assert_eq!([dummy.net("d"), dummy.net("g"), dummy.net("s"), dummy.net("b")], [Some(at), Some(gate), Some(at), Some(bulk)], "{name}");
        let half = cell.devices.iter().find(|d| d.kind == kind && d.net("s") != d.net("d")).expect("a half of the dummy's kind");
        assert_ne!(dummy.net("g"), half.net("g"), "{name} on its half's phase");
    }
    assert_eq!(cell.validate(), Ok(()));
}

#[test]
fn netlist_lines_of_the_switch() {
    let text = netlist::subcircuit(&cell());
    let lines: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(
        lines,
        [
            "XMN B PH A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2",
            "XMP B PHB A VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2",
            "XMNDA A PHB A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1",
            "XMNDB B PHB B VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1",
            "XMPDA A PH A VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1",
            "XMPDB B PH B VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1",
        ]
    );
    assert!(text.contains(".subckt kedcol_tg VDD VSS A B PH PHB\n"), "{text}");
}

#[test]
fn each_device_is_drawn_at_its_count_in_one_unbroken_diffusion() {
    let cell = cell();
    let [n_row, p_row] = rows(&cell).expect("the rows draw");
    for (row, kind, devices) in [(&n_row, Kind::Nfet, ["MNDA", "MN", "MNDB", "MN"]), (&p_row, Kind::Pfet, ["MPDA", "MP", "MPDB", "MP"])] {
        let counts = row::finger_counts(row);
        let described: Vec<&Device> = cell.devices.iter().filter(|d| d.kind == kind).collect();
        for d in &described {
            assert_eq!(counts.get(&d.name).copied(), Some(d.parallel), "{}: {}", row.drawing.name, d.name);
        }
        assert_eq!(counts.len(), described.len(), "{}: a device drawn that the description lacks", row.drawing.name);

        let order: Vec<&str> = row.fingers.iter().map(|f| f.finger.device.as_deref().expect("every finger a device")).collect();
        assert_eq!(order, devices, "{}: finger order", row.drawing.name);
        let mut columns = vec![row.fingers[0].left.as_str()];
        for pair in row.fingers.windows(2) {
            assert_eq!(pair[0].right, pair[1].left, "{}: the diffusion is broken", row.drawing.name);
        }
        columns.extend(row.fingers.iter().map(|f| f.right.as_str()));
        assert_eq!(columns, ["A", "A", "B", "B", "A"], "{}: columns", row.drawing.name);
        assert_eq!(row.drawing.shapes.iter().filter(|(l, _)| *l == tech::DIFF).count(), 1, "{}: one piece of diffusion", row.drawing.name);
    }
}

#[test]
fn both_rows_bus_each_net_at_one_height_joined_across_the_gap() {
    let cell = cell();
    let [n_row, p_row] = rows(&cell).expect("the rows draw");
    let heights = |row: &row::BusedRow| row.buses.iter().map(|(net, bus)| (net.clone(), bus.y0, bus.y1)).collect::<Vec<_>>();
    let nets: Vec<String> = n_row.buses.iter().map(|(net, _)| net.clone()).collect();
    assert_eq!(nets, ["B", "A", "PH", "PHB"], "B lowest, A between it and the phases");
    assert_eq!(heights(&n_row), heights(&p_row));

    // Each join is one met2 rectangle in the top cell, from the NMOS bus's left end to the PMOS bus's right end.
    let layout = floorplan::draw(&tech::sky130(), &cell).expect("the switch draws");
    let top = &layout.cells[&layout.top];
    let offset = |name: &str| top.placed.iter().find(|p| p.cell == name).map(|p| (p.dx, p.dy)).expect("the row is placed");
    assert_eq!(offset("kedcol_tg_nmos"), (0, 0));
    let (dx, dy) = offset("kedcol_tg_pmos");
    assert_eq!(dy, 0);
    let joins: Vec<Rect> = top.shapes.iter().filter(|(l, _)| *l == tech::MET2).map(|(_, r)| *r).collect();
    for ((net, n_bus), (_, p_bus)) in n_row.buses.iter().zip(&p_row.buses) {
        let want = Rect::new(n_bus.x0, n_bus.y0, p_bus.x1 + dx, n_bus.y1);
        assert!(joins.contains(&want), "{net}: no join {want:?} among {joins:?}");
    }
    assert_eq!(joins.len(), 4);
}

#[test]
fn the_rings_stand_apart_by_every_rule_between_them() {
    let r = tech::sky130();
    let shapes = flat(&cell());
    let (n_ring, p_ring) = ("kedcol_ring_ptap", "kedcol_ring_ntap");
    let gap = |left: Layer, right: Layer| extent(&shapes, p_ring, right).x0 - extent(&shapes, n_ring, left).x1;
    assert!(gap(tech::TAP, tech::TAP) >= r.mv_well_diff_ptap_space, "difftap.20: {}", gap(tech::TAP, tech::TAP));
    assert!(gap(tech::TAP, tech::NWELL) >= r.ptap_nwell_space, "difftap.11: {}", gap(tech::TAP, tech::NWELL));
    // HVI is the rule that binds: the gap is exactly hvi.2a.
    assert_eq!(gap(tech::HVI, tech::HVI), r.hvi_space);
    // Neither row reaches beyond its ring.
    for (row, ring) in [("kedcol_tg_nmos", n_ring), ("kedcol_tg_pmos", p_ring)] {
        assert!(extent(&shapes, ring, tech::TAP).contains(&extent(&shapes, row, tech::DIFF)), "{row}");
    }
}

#[test]
fn every_vertex_on_the_grid_and_ports_labelled_on_their_metal() {
    let grid = tech::sky130().grid as i32;
    let cell = cell();
    let layout = floorplan::draw(&tech::sky130(), &cell).expect("the switch draws");
    let lib = gds::library(&layout.top, &layout.cells).expect("the library is complete");
    common::assert_on_grid(&lib, grid);
    let top = lib.structs.iter().find(|s| s.name == "kedcol_tg").expect("the top structure");
    let mut labels: Vec<(String, i16)> =
        top.elems.iter().filter_map(|e| if let GdsElement::GdsTextElem(t) = e { Some((t.string.clone(), t.layer)) } else { None }).collect();
    labels.sort();
    let (m1, m2) = (tech::MET1.gds.0, tech::MET2.gds.0);
    let want = [("A", m2), ("B", m2), ("PH", m2), ("PHB", m2), ("VDD", m1), ("VSS", m1)].map(|(t, l)| (t.to_string(), l));
    assert_eq!(labels, want);
}

fn fet(name: &str, kind: Kind, d: &str, g: &str, s: &str) -> Device {
    let bulk = if kind == Kind::Nfet { "VSS" } else { "VDD" };
    Device::fet(name, kind, d, g, s, bulk, 1)
}

fn refused(devices: &[Device], says: &str) {
    let refs: Vec<&Device> = devices.iter().collect();
    let error = switch::switch_fingers("t", &refs).expect_err("the row must be refused");
    assert!(error.contains(says), "{error:?} does not say {says:?}");
}

#[test]
fn a_row_without_one_half_and_a_dummy_at_each_terminal_is_refused() {
    let half = fet("MN", Kind::Nfet, "B", "PH", "A");
    let at_a = fet("MNDA", Kind::Nfet, "A", "PHB", "A");
    let at_b = fet("MNDB", Kind::Nfet, "B", "PHB", "B");
    assert!(switch::switch_fingers("t", &[&half, &at_a, &at_b]).is_ok());
    refused(&[at_a.clone(), at_b.clone()], "one half, not 0");
    refused(&[half.clone(), half.clone(), at_a.clone(), at_b.clone()], "one half, not 2");
    refused(&[half.clone(), at_a.clone()], "MN has no dummy at B");
    refused(&[half.clone(), at_b.clone()], "MN has no dummy at A");
    refused(&[half.clone(), at_a.clone(), at_b.clone(), fet("MNDC", Kind::Nfet, "C", "PHB", "C")], "dummy MNDC is on C");
    let mut long = half.clone();
    long.series = 2;
    refused(&[long, at_a, at_b], "2 units in series");
}

#[test]
fn a_bulk_off_its_ring_or_a_device_that_is_no_transistor_is_refused() {
    let mut cell = cell();
    let dummy = cell.devices.iter().position(|d| d.name == "MNDA").expect("the dummy");
    cell.devices[dummy].nets[3] = "VDD".into();
    assert!(rows(&cell).expect_err("MNDA's bulk on VDD").contains("bulk of MNDA"));
    let mut cell = self::cell();
    cell.devices.push(Device::mim("CS", "A", "B", 1));
    assert!(rows(&cell).expect_err("a MiM in the switch").contains("transistors only"));
}

#[test]
fn a_pmos_row_that_buses_other_nets_is_refused() {
    // The PMOS dummies' gates on a net of their own give the PMOS row a bus that the NMOS row lacks.
    let mut cell = cell();
    for name in ["MPDA", "MPDB"] {
        let i = cell.devices.iter().position(|d| d.name == name).expect("the dummy");
        cell.devices[i].nets[1] = "PHX".into();
    }
    let error = floorplan::draw(&tech::sky130(), &cell).err().expect("unlike buses");
    assert!(error.contains("a switch joins the same nets"), "{error}");
}

fn shape(layer: Layer, x0: i64, x1: i64) -> (Layer, Rect) {
    (layer, Rect::new(x0, 0, x1, 1000))
}

#[test]
fn apart_keeps_the_greatest_spacing_in_either_order() {
    let spacings = [
        Between { left: tech::TAP, right: tech::TAP, space: 760 },
        Between { left: tech::HVI, right: tech::HVI, space: 700 },
    ];
    let reversed = [spacings[1], spacings[0]];
    // HVI binds where its edges stand 100 nm beyond the taps on each side: 700 + 200 = 900 against 760.
    let left = [shape(tech::TAP, 0, 1000), shape(tech::HVI, 0, 1100)];
    let right = [shape(tech::TAP, 0, 1000), shape(tech::HVI, -100, 1000)];
    for order in [&spacings, &reversed] {
        assert_eq!(switch::apart(order, &left, &right, 5), Ok(1000 + 900));
    }
    // The taps bind where HVI lies within them.
    let left = [shape(tech::TAP, 0, 1000), shape(tech::HVI, 0, 900)];
    let right = [shape(tech::TAP, 0, 1000), shape(tech::HVI, 100, 1000)];
    for order in [&spacings, &reversed] {
        assert_eq!(switch::apart(order, &left, &right, 5), Ok(1000 + 760));
    }
}

#[test]
fn apart_rounds_up_to_the_grid() {
    let shapes = [shape(tech::TAP, 0, 1000)];
    for (space, shift) in [(760, 1760), (761, 1765), (765, 1765), (766, 1770)] {
        let spacings = [Between { left: tech::TAP, right: tech::TAP, space }];
        assert_eq!(switch::apart(&spacings, &shapes, &shapes, 5), Ok(shift), "space {space}");
    }
}

#[test]
fn apart_without_a_layer_or_a_spacing_fails() {
    let spacings = [Between { left: tech::TAP, right: tech::NWELL, space: 130 }];
    let taps = [shape(tech::TAP, 0, 1000)];
    let error = switch::apart(&spacings, &taps, &taps, 5).expect_err("no n-well on the right");
    assert!(error.contains("the right side has no nwell"), "{error}");
    let error = switch::apart(&spacings, &[], &taps, 5).expect_err("nothing on the left");
    assert!(error.contains("the left side has no tap"), "{error}");
    assert!(switch::apart(&[], &taps, &taps, 5).is_err());
}
