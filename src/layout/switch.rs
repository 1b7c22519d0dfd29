//! The transmission-gate switch. The NMOS fingers lie in one bused row inside a p+ ring and the PMOS fingers in
//! another inside an n+ ring in n-well, the two rings side by side. Each row runs dummy at A, half, dummy at B, half,
//! so that its diffusion is unbroken (columns A A B B A). Both rows bus their nets in one order, B lowest,
//! so that each net's two met2 buses lie at one height and are joined straight across the gap.

use std::collections::BTreeMap;

use super::floorplan::{label, place_ringed, Layout};
use super::geometry::{snap_up, Drawing, Rect};
use super::primitives::{guard_ring, GuardRing};
use super::row::{self, BusedRow, Finger};
use crate::describe::{Cell, Device, Kind};
use crate::tech::{self, Layer, Rules};

/// The fingers of one half and its charge-injection dummies: the dummies at A, one unit of the half, the dummies at B
/// and the rest of the half's units. A dummy is a device whose source and drain are one net; the half is the other.
pub fn switch_fingers(cell: &str, devices: &[&Device]) -> Result<Vec<Finger>, String> {
    if let Some(device) = devices.iter().find(|d| d.series != 1) {
        return Err(format!("{cell}: device {} has {} units in series; a switch row draws parallel units only", device.name, device.series));
    }
    let is_dummy = |d: &Device| d.net("s") == d.net("d");
    let halves: Vec<&Device> = devices.iter().copied().filter(|d| !is_dummy(d)).collect();
    let [half] = halves[..] else {
        return Err(format!("{cell}: a switch row holds one half, not {}", halves.len()));
    };
    let (a, b) = (half.net("s"), half.net("d"));
    let (mut at_a, mut at_b) = (Vec::new(), Vec::new());
    for dummy in devices.iter().copied().filter(|d| is_dummy(d)) {
        match dummy.net("s") {
            net if net == a => at_a.push(dummy),
            net if net == b => at_b.push(dummy),
            net => {
                let net = net.unwrap_or_default();
                return Err(format!("{cell}: dummy {} is on {net}, at neither terminal of {}", dummy.name, half.name));
            }
        }
    }
    for (side, dummies) in [(a, &at_a), (b, &at_b)] {
        if dummies.is_empty() {
            return Err(format!("{cell}: {} has no dummy at {}", half.name, side.unwrap_or_default()));
        }
    }

    let units = |d: &Device| std::iter::repeat(Finger::of(d)).take(d.parallel as usize);
    let mut fingers: Vec<Finger> = at_a.iter().flat_map(|d| units(d)).collect();
    fingers.push(Finger::of(half));
    fingers.extend(at_b.iter().flat_map(|d| units(d)));
    fingers.extend(units(half).skip(1));
    Ok(fingers)
}

/// The switch's buses, bottom to top.
pub const BUS_ORDER: [&str; 4] = ["B", "A", "PH", "PHB"];

/// The two bused rows of a switch, NMOS then PMOS, each with its buses in the order of `BUS_ORDER`.
pub fn switch_rows(r: &Rules, cell: &Cell, n_ring_net: &str, p_ring_net: &str) -> Result<[BusedRow; 2], String> {
    if let Some(other) = cell.devices.iter().find(|d| !matches!(d.kind, Kind::Nfet | Kind::Pfet)) {
        return Err(format!("{}: device {} is a {:?}; a switch holds transistors only", cell.name, other.name, other.kind));
    }
    // B lowest, with A between it and the phases' buses: B is S1's side on INN
    let bus_order: Vec<&str> = BUS_ORDER.to_vec();
    if let Some(port) = cell.ports.iter().find(|p| *p != n_ring_net && *p != p_ring_net && !BUS_ORDER.contains(&p.as_str())) {
        return Err(format!("{}: port {port} is none of the switch's buses {}", cell.name, BUS_ORDER.join(" ")));
    }
    let mut rows = Vec::new();
    for (kind, ring_net, side) in [(Kind::Nfet, n_ring_net, "nmos"), (Kind::Pfet, p_ring_net, "pmos")] {
        let devices: Vec<&Device> = cell.devices.iter().filter(|d| d.kind == kind).collect();
        if let Some(device) = devices.iter().find(|d| d.net("b") != Some(ring_net)) {
            return Err(format!("{}: bulk of {} must be the ring's net {ring_net}", cell.name, device.name));
        }
        let fingers = switch_fingers(&cell.name, &devices)?;
        rows.push(row::bused_row(r, kind, cell.unit, &format!("{}_{side}", cell.name), &fingers, ring_net, &bus_order)?);
    }
    let [n_row, p_row]: [BusedRow; 2] = rows.try_into().expect("one row of each kind");
    Ok([n_row, p_row])
}

/// A spacing the kit asks between a layer of the left drawing and a layer of the right one.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Between {
    pub left: Layer,
    pub right: Layer,
    pub space: i64,
}

/// The spacings between the NMOS row's p+ ring on the left and the PMOS row's n+ ring in n-well on the right.
/// HVNTM stays inside the NMOS ring and the cell has one n-well, so neither hvntm.2 nor nwell.2a reaches across.
pub fn ring_spacings(r: &Rules) -> [Between; 3] {
    [
        Between { left: tech::TAP, right: tech::TAP, space: r.mv_well_diff_ptap_space },
        Between { left: tech::TAP, right: tech::NWELL, space: r.ptap_nwell_space },
        Between { left: tech::HVI, right: tech::HVI, space: r.hvi_space },
    ]
}

/// The least shift right, on the grid, that sets `right` beside `left` with every spacing kept along x. A spacing
/// whose layer either side lacks is an error: the drawings are not those the spacings were written for.
pub fn apart(spacings: &[Between], left: &[(Layer, Rect)], right: &[(Layer, Rect)], grid: i64) -> Result<i64, String> {
    let extent = |shapes: &[(Layer, Rect)], layer: Layer| shapes.iter().filter(|(l, _)| *l == layer).map(|(_, b)| *b).reduce(|a, b| a.union(&b));
    let mut shift: Option<i64> = None;
    for between in spacings {
        let lone = |side: &str, layer: Layer| format!("the {side} side has no {} for a spacing of {} nm to {}", layer.name, between.space, if side == "left" { between.right.name } else { between.left.name });
        let l = extent(left, between.left).ok_or_else(|| lone("left", between.left))?;
        let r = extent(right, between.right).ok_or_else(|| lone("right", between.right))?;
        let needed = l.x1 + between.space - r.x0;
        shift = Some(shift.map_or(needed, |s| s.max(needed)));
    }
    let shift = shift.ok_or("no spacing to keep")?;
    Ok(snap_up(shift, grid))
}

/// The shapes of a row and its ring together.
fn ringed(row: &BusedRow, ring: &GuardRing) -> Vec<(Layer, Rect)> {
    row.drawing.shapes.iter().chain(&ring.drawing.shapes).copied().collect()
}

/// The switch cell: both rings side by side, each net's buses joined across the gap, ports labelled.
pub fn switch(r: &Rules, cell: &Cell, n_ring_net: &str, p_ring_net: &str) -> Result<Layout, String> {
    Ok(drawn(r, cell, n_ring_net, p_ring_net)?.layout)
}

/// A drawn switch with its joined buses, bottom to top, and the top straps of its NMOS and PMOS rings.
pub struct DrawnSwitch {
    pub layout: Layout,
    pub buses: Vec<(String, Rect)>,
    pub straps: [Rect; 2],
}

pub fn drawn(r: &Rules, cell: &Cell, n_ring_net: &str, p_ring_net: &str) -> Result<DrawnSwitch, String> {
    let [n_row, p_row] = switch_rows(r, cell, n_ring_net, p_ring_net)?;
    let n_ring = guard_ring(r, Kind::Nfet, &n_row.drawing.shapes);
    let p_ring = guard_ring(r, Kind::Pfet, &p_row.drawing.shapes);
    let dx = apart(&ring_spacings(r), &ringed(&n_row, &n_ring), &ringed(&p_row, &p_ring), r.grid).map_err(|e| format!("{}: {e}", cell.name))?;

    let mut cells = BTreeMap::new();
    let mut top = Drawing::new(cell.name.clone());
    place_ringed(&n_row, &n_ring, 0, &mut top, &mut cells);
    place_ringed(&p_row, &p_ring, dx, &mut top, &mut cells);

    // Buses joined on met2
    let nets = |row: &BusedRow| row.buses.iter().map(|(net, _)| net.clone()).collect::<Vec<_>>();
    if nets(&n_row) != nets(&p_row) {
        return Err(format!("{}: the NMOS row buses {:?} and the PMOS row {:?}; a switch joins the same nets", cell.name, nets(&n_row), nets(&p_row)));
    }
    let mut buses = Vec::new();
    for ((net, n_bus), (_, p_bus)) in n_row.buses.iter().zip(&p_row.buses) {
        let p_bus = p_bus.shift(dx, 0);
        if (n_bus.y0, n_bus.y1) != (p_bus.y0, p_bus.y1) {
            return Err(format!("{}: the buses of {net} lie at {} and {} nm; a straight join needs one height", cell.name, n_bus.y0, p_bus.y0));
        }
        let join = n_bus.union(&p_bus);
        top.rect(tech::MET2, join);
        label(r, &mut top, tech::MET2, net, join);
        buses.push((net.clone(), join));
    }
    label(r, &mut top, tech::MET1, n_ring_net, n_ring.strap[0]);
    label(r, &mut top, tech::MET1, p_ring_net, p_ring.strap[0].shift(dx, 0));
    cells.insert(cell.name.clone(), top);
    let straps = [n_ring.strap[1], p_ring.strap[1].shift(dx, 0)];
    Ok(DrawnSwitch { layout: Layout { top: cell.name.clone(), cells }, buses, straps })
}
