//! Floorplans: how a cell's primitives are placed and joined.

use std::collections::BTreeMap;

use super::geometry::{snap_down, Drawing, Label, Placed, Rect};
use super::mim;
use super::primitives::{fet_row, guard_ring, FetRow, GuardRing};
use super::resistor::resistor_chain;
use super::row::{self, BusedRow};
use super::block::{self, mim_block, ringed_block, Block};
use super::router::{self, Routed};
use crate::describe::{Cell, Device, Kind, Order, Part, Placement};
use crate::tech::{self, Rules};

/// Every drawn structure of a cell, by name, with the cell's own as `top`.
pub struct Layout {
    pub top: String,
    pub cells: BTreeMap<String, Drawing>,
}

impl Layout {
    /// Every shape of the top cell and of the cells it places, moved to where it lands in the top cell.
    pub fn flat(&self) -> Result<Vec<(tech::Layer, Rect)>, String> {
        flat_of(&self.cells, &self.top)
    }
}

/// Every shape of `name` in `cells` and of the cells it places, moved to where it lands in `name`.
pub fn flat_of(cells: &BTreeMap<String, Drawing>, name: &str) -> Result<Vec<(tech::Layer, Rect)>, String> {
    fn visit(cells: &BTreeMap<String, Drawing>, name: &str, dx: i64, dy: i64, depth: usize, out: &mut Vec<(tech::Layer, Rect)>) -> Result<(), String> {
        if depth > cells.len() {
            return Err(format!("cell {name} places itself"));
        }
        let drawing = cells.get(name).ok_or_else(|| format!("cell {name} is placed but not drawn"))?;
        out.extend(drawing.shifted(dx, dy));
        for placed in &drawing.placed {
            visit(cells, &placed.cell, dx + placed.dx, dy + placed.dy, depth + 1, out)?;
        }
        Ok(())
    }
    let mut out = Vec::new();
    visit(cells, name, 0, 0, 0, &mut out)?;
    Ok(out)
}

pub fn draw(r: &Rules, cell: &Cell) -> Result<Layout, String> {
    draw_in(r, cell, &[])
}

/// Draws `cell`; a cell that places instances finds their cells in `cells`.
pub fn draw_in(r: &Rules, cell: &Cell, cells: &[Cell]) -> Result<Layout, String> {
    match &cell.placement {
        Placement::Rows { rows, lines } => rows_layout(r, cell, rows, lines).map(|routed| Layout { top: cell.name.clone(), cells: routed.cells }),
        Placement::Beside { lines } => beside(r, cell, cells, lines),
        Placement::Column { rows, lines } => super::column::column(r, cell, cells, rows, lines).map(|routed| Layout { top: cell.name.clone(), cells: routed.cells }),
        Placement::RingedRow { ring_net } => ringed_row(r, cell, ring_net),
        Placement::MatchedRow { row, ring_net, order } => matched_row(r, cell, row, ring_net, *order),
        Placement::Switch { n_ring_net, p_ring_net } => super::switch::switch(r, cell, n_ring_net, p_ring_net),
        Placement::MimArray { dummy_ring } => mim_array(r, cell, *dummy_ring),
        Placement::Resistor { ring_net } => resistor(r, cell, ring_net),
        Placement::Bank { pitch_nm, lines } => super::bank::bank(r, cell, cells, *pitch_nm, lines).map(|drawn| drawn.layout),
        Placement::Unplaced => Err(format!("{}: no layout yet", cell.name)),
    }
}

/// The layers whose extent sets how far apart two rows stand.
const ROW_LAYERS: [tech::Layer; 7] = [tech::DIFF, tech::POLY, tech::LICON, tech::NPC, tech::LI, tech::MCON, tech::MET1];

/// The one transistor kind of a row's devices.
fn row_kind(cell: &Cell) -> Result<Kind, String> {
    kind_of(cell, &cell.devices)
}

pub(super) fn label(r: &Rules, top: &mut Drawing, layer: tech::Layer, text: &str, at: Rect) {
    let (x, y) = at.center();
    top.labels.push(Label { layer, text: text.to_string(), x: snap_down(x, r.grid), y: snap_down(y, r.grid) });
}

/// The bused row of a matched pair of devices with a dummy at each end, named for the dummy check.
fn matched_bused_row(r: &Rules, cell: &Cell, devices: &[Device], row_name: &str, ring_net: &str, order: Order) -> Result<BusedRow, String> {
    let kind = kind_of(cell, devices)?;
    for device in devices {
        if device.series != 1 {
            return Err(format!("{}: device {} has {} units in series; a matched row draws parallel units only", cell.name, device.name, device.series));
        }
        if device.net("b") != Some(ring_net) {
            return Err(format!("{}: bulk of {} must be the ring's net {ring_net}", cell.name, device.name));
        }
    }
    let fingers = row::matched_fingers(devices, order, ring_net).map_err(|e| format!("{}: {e}", cell.name))?;
    let name = format!("{}{row_name}", row::MATCHED_PREFIX);
    // Buses from the bottom: A's gate, A's drain, the shared source, B's drain, B's gate, so that each drain has
    // its own device's gate and the shared source for neighbours
    let mut bus_order: Vec<&str> = Vec::new();
    for (device, terminals) in devices.iter().zip([["g", "d", "s"], ["s", "d", "g"]]) {
        bus_order.extend(terminals.iter().filter_map(|t| device.net(t)));
    }
    row::bused_row(r, kind, cell.unit, &name, &fingers, ring_net, &bus_order)
}

/// A matched row in its guard ring, labelled: each bus with its net and the strap with the ring's.
fn matched_row(r: &Rules, cell: &Cell, row_name: &str, ring_net: &str, order: Order) -> Result<Layout, String> {
    let kind = row_kind(cell)?;
    let drawn = matched_bused_row(r, cell, &cell.devices, row_name, ring_net, order)?;
    let mut cells = BTreeMap::new();
    let mut top = Drawing::new(cell.name.clone());
    let ring = ring_row(r, kind, &drawn, &mut top, &mut cells);
    label(r, &mut top, tech::MET1, ring_net, ring.strap[0]);
    for (net, bus) in &drawn.buses {
        label(r, &mut top, tech::MET2, net, *bus);
    }
    cells.insert(cell.name.clone(), top);
    Ok(Layout { top: cell.name.clone(), cells })
}

/// A MiM array, labelled: the top plate's net on the met4 sheet, the bottom plate's on met3 in a corner of the
/// plate, where no capm lies over it.
fn mim_array(r: &Rules, cell: &Cell, dummy_ring: bool) -> Result<Layout, String> {
    let [device] = &cell.devices[..] else {
        return Err(format!("{}: a MiM array holds one device, not {}", cell.name, cell.devices.len()));
    };
    if device.kind != Kind::Mim || device.series != 1 {
        return Err(format!("{}: a MiM array draws parallel MiM units, and {} is not one", cell.name, device.name));
    }
    let (top, bottom) = (device.net("top").unwrap_or_default(), device.net("bottom").unwrap_or_default());
    if top == bottom {
        return Err(format!("{}: both plates of {} are on {top}", cell.name, device.name));
    }
    let array = mim::mim_array(r, device.kind.unit_nm(cell.unit), device.parallel, dummy_ring).map_err(|e| format!("{}: {e}", cell.name))?;
    let mut cells = BTreeMap::new();
    let mut drawing = Drawing::new(cell.name.clone());
    drawing.placed.push(Placed { cell: array.drawing.name.clone(), dx: 0, dy: 0 });
    let first = array.units[0];
    label(r, &mut drawing, tech::MET4, top, Rect::new(first.x0, first.y0, first.x0 + r.capm_enc_via3, first.y1));
    label(r, &mut drawing, tech::MET3, bottom, array.corner);
    cells.insert(array.unit.name.clone(), array.unit.clone());
    cells.insert(array.drawing.name.clone(), array.drawing);
    cells.insert(cell.name.clone(), drawing);
    Ok(Layout { top: cell.name.clone(), cells })
}

/// A resistor chain in its ring, labelled: each end pad with its terminal's net and the strap with the ring's.
fn resistor(r: &Rules, cell: &Cell, ring_net: &str) -> Result<Layout, String> {
    let [device] = &cell.devices[..] else {
        return Err(format!("{}: a resistor chain holds one device, not {}", cell.name, cell.devices.len()));
    };
    if device.kind != Kind::Res || device.parallel != 1 {
        return Err(format!("{}: a resistor chain draws resistor segments in series, and {} is not one", cell.name, device.name));
    }
    if device.net("body") != Some(ring_net) {
        return Err(format!("{}: body of {} must be the ring's net {ring_net}", cell.name, device.name));
    }
    let (a, b) = (device.net("a").unwrap_or_default(), device.net("b").unwrap_or_default());
    if a == b || a == ring_net || b == ring_net {
        return Err(format!("{}: the ends of {} and its ring need three nets", cell.name, device.name));
    }
    let name = format!("kedcol_chain_{}", device.name);
    let chain = resistor_chain(r, device.kind.unit_nm(cell.unit), device.series, &name).map_err(|e| format!("{}: {e}", cell.name))?;
    let mut top = Drawing::new(cell.name.clone());
    top.placed.push(Placed { cell: chain.top.clone(), dx: 0, dy: 0 });
    label(r, &mut top, tech::MET1, a, chain.ends[0]);
    label(r, &mut top, tech::MET1, b, chain.ends[1]);
    label(r, &mut top, tech::MET1, ring_net, chain.strap[0]);
    let mut cells = chain.cells;
    cells.insert(cell.name.clone(), top);
    Ok(Layout { top: cell.name.clone(), cells })
}

/// Places a bused row and a guard ring around it in `top`, and joins the row's rail columns down to the ring's
/// bottom strap and its rail gates up to the top strap.
pub fn ring_row(r: &Rules, kind: Kind, row: &BusedRow, top: &mut Drawing, cells: &mut BTreeMap<String, Drawing>) -> GuardRing {
    let ring = guard_ring(r, kind, &row.drawing.shapes);
    place_ringed(row, &ring, 0, top, cells);
    ring
}

/// Places a bused row and its ring `ring` in `top`, both moved right by `dx`, with the rail joins of `ring_row`.
pub fn place_ringed(row: &BusedRow, ring: &GuardRing, dx: i64, top: &mut Drawing, cells: &mut BTreeMap<String, Drawing>) {
    let [strap_bottom, strap_top, _, _] = ring.strap;
    for column in &row.rail_columns {
        top.rect(tech::MET1, Rect::new(column.x0, strap_bottom.y1, column.x1, column.y0).shift(dx, 0));
    }
    for gate in &row.rail_gates {
        top.rect(tech::MET1, Rect::new(gate.x0, gate.y1, gate.x1, strap_top.y0).shift(dx, 0));
    }
    top.placed.push(Placed { cell: row.drawing.name.clone(), dx, dy: 0 });
    top.placed.push(Placed { cell: ring.drawing.name.clone(), dx, dy: 0 });
    cells.insert(row.drawing.name.clone(), row.drawing.clone());
    cells.insert(ring.drawing.name.clone(), ring.drawing.clone());
}

fn ringed_row(r: &Rules, cell: &Cell, ring_net: &str) -> Result<Layout, String> {
    let kind = row_kind(cell)?;
    // Each net other than the ring's comes out at one terminal: the row has no routing channel yet.
    let mut seen: BTreeMap<&str, String> = BTreeMap::new();
    for device in &cell.devices {
        if device.series != 1 {
            return Err(format!("{}: device {} has {} units in series; the finger row draws parallel units only", cell.name, device.name, device.series));
        }
        for terminal in ["d", "g", "s"] {
            let net = device.net(terminal).unwrap_or_default();
            if net == ring_net {
                if terminal == "g" {
                    return Err(format!("{}: gate of {} on the ring's net {net} is not routed", cell.name, device.name));
                }
                continue;
            }
            if let Some(first) = seen.insert(net, format!("{}.{terminal}", device.name)) {
                return Err(format!("{}: net {net} joins {first} and {}.{terminal}; the row has no routing channel", cell.name, device.name));
            }
        }
        if device.net("b") != Some(ring_net) {
            return Err(format!("{}: bulk of {} must be the ring's net {ring_net}", cell.name, device.name));
        }
    }

    let mut cells = BTreeMap::new();
    let mut top = Drawing::new(cell.name.clone());
    let row_gap = [r.met1_space, r.li_space, r.poly_space, r.npc_space, r.mv_diff_space].into_iter().max().unwrap_or(0);
    let mut x = 0;
    let mut placed: Vec<(FetRow, i64)> = Vec::new();
    let mut content = Vec::new();
    for device in &cell.devices {
        let row = fet_row(r, kind, cell.unit, device.parallel);
        let extent = row.drawing.extent(&ROW_LAYERS).ok_or("a row with no shapes")?;
        let dx = x - extent.x0;
        x = dx + extent.x1 + row_gap;
        content.extend(row.drawing.shifted(dx, 0));
        top.placed.push(Placed { cell: row.drawing.name.clone(), dx, dy: 0 });
        cells.insert(row.drawing.name.clone(), row.drawing.clone());
        placed.push((row, dx));
    }
    let ring = guard_ring(r, kind, &content);
    let [strap_bottom, strap_top, _, _] = ring.strap;
    top.placed.push(Placed { cell: ring.drawing.name.clone(), dx: 0, dy: 0 });
    cells.insert(ring.drawing.name.clone(), ring.drawing.clone());

    let label = |top: &mut Drawing, text: &str, at: Rect| {
        let (x, y) = at.center();
        let (x, y) = (snap_down(x, r.grid), snap_down(y, r.grid));
        top.labels.push(Label { layer: tech::MET1, text: text.to_string(), x, y });
    };
    label(&mut top, ring_net, strap_bottom);
    for (device, (row, dx)) in cell.devices.iter().zip(&placed) {
        let source = row.source_bus.shift(*dx, 0);
        let drain = row.drain_bus.shift(*dx, 0);
        let gate = row.gate_pad.shift(*dx, 0);
        for (terminal, bus) in [("s", source), ("d", drain), ("g", gate)] {
            let net = device.net(terminal).unwrap_or_default();
            if net != ring_net {
                label(&mut top, net, bus);
            } else if terminal == "s" {
                top.rect(tech::MET1, Rect::new(bus.x0, strap_bottom.y1, bus.x1, bus.y0));
            } else {
                top.rect(tech::MET1, Rect::new(bus.x0, bus.y1, bus.x1, strap_top.y0));
            }
        }
    }
    cells.insert(cell.name.clone(), top);
    Ok(Layout { top: cell.name.clone(), cells })
}

/// The one transistor kind of `devices`.
fn kind_of(cell: &Cell, devices: &[Device]) -> Result<Kind, String> {
    let kind = devices.first().map(|d| d.kind).ok_or_else(|| format!("{}: a ringed row with no device", cell.name))?;
    if !matches!(kind, Kind::Nfet | Kind::Pfet) {
        return Err(format!("{}: a ringed row holds transistors, not {:?}", cell.name, kind));
    }
    if let Some(other) = devices.iter().find(|d| d.kind != kind) {
        return Err(format!("{}: device {} is not of its row's kind; one ring holds one kind", cell.name, other.name));
    }
    Ok(kind)
}

/// The devices a part names, each once and each a device of the cell.
fn part_devices(cell: &Cell, names: &[String]) -> Result<Vec<Device>, String> {
    names.iter().map(|n| cell.device(n).cloned().ok_or_else(|| format!("{}: the floorplan names {n}, which is no device of the cell", cell.name))).collect()
}

/// The ring net of a row of transistors: the bulk they share.
fn bulk_of(cell: &Cell, devices: &[Device]) -> Result<String, String> {
    let bulk = devices[0].net("b").unwrap_or_default().to_string();
    if let Some(other) = devices.iter().find(|d| d.net("b") != Some(bulk.as_str())) {
        return Err(format!("{}: bulk of {} must be its row's ring net {bulk}", cell.name, other.name));
    }
    Ok(bulk)
}

/// Nets of `devices` that no other device, instance or port of the cell uses, and not `ring_net`.
fn local_nets(cell: &Cell, devices: &[Device], ring_net: &str) -> Vec<String> {
    let inside = |d: &Device| devices.iter().any(|o| o.name == d.name);
    let mut local = Vec::new();
    for net in devices.iter().flat_map(|d| d.nets.iter()) {
        let elsewhere = cell.devices.iter().any(|d| !inside(d) && d.nets.contains(net))
            || cell.instances.iter().any(|i| i.nets.contains(net))
            || cell.ports.contains(net);
        if net != ring_net && !elsewhere && !local.contains(net) {
            local.push(net.clone());
        }
    }
    local
}

/// One part of a floorplan as a block with its pins. With `drop_local`, a row gives no pin to a net it joins alone.
pub(super) fn part_block(r: &Rules, cell: &Cell, cells: &[Cell], part: &Part, drop_local: bool) -> Result<Block, String> {
    let prefix = cell.name.clone();
    match part {
        Part::Matched { row: row_name, devices, order } => {
            let devices = part_devices(cell, devices)?;
            let kind = kind_of(cell, &devices)?;
            let ring_net = bulk_of(cell, &devices)?;
            let drawn = matched_bused_row(r, cell, &devices, row_name, &ring_net, *order)?;
            ringed_block(r, &format!("{prefix}_{row_name}"), kind, &drawn, &ring_net)
        }
        Part::Row { row: row_name, devices } => {
            let devices = part_devices(cell, devices)?;
            let kind = kind_of(cell, &devices)?;
            let ring_net = bulk_of(cell, &devices)?;
            let mut fingers = Vec::new();
            for device in &devices {
                if device.series != 1 {
                    return Err(format!("{}: device {} has {} units in series; a finger row draws parallel units only", cell.name, device.name, device.series));
                }
                fingers.extend(std::iter::repeat(row::Finger::of(device)).take(device.parallel as usize));
            }
            let local = if drop_local { local_nets(cell, &devices, &ring_net) } else { Vec::new() };
            // Buses of local nets lowest, where no riser crosses them
            let order: Vec<&str> = local.iter().map(String::as_str).collect();
            let drawn = row::bused_row(r, kind, cell.unit, &format!("{prefix}_{row_name}_fingers"), &fingers, &ring_net, &order)?;
            block::ringed_block_with(r, &format!("{prefix}_{row_name}"), kind, &drawn, &ring_net, &local)
        }
        Part::Instance { name } => {
            let instance = cell.instances.iter().find(|i| &i.name == name).ok_or_else(|| format!("{}: the floorplan names {name}, which is no instance of the cell", cell.name))?;
            let sub = crate::describe::find(cells, &instance.cell)?;
            let Placement::Switch { n_ring_net, p_ring_net } = &sub.placement else {
                return Err(format!("{}: instance {name} of {} is no switch; a row places switches only", cell.name, sub.name));
            };
            let drawn = super::switch::drawn(r, sub, n_ring_net, p_ring_net)?;
            let nets = |port: &str| {
                let at = sub.ports.iter().position(|p| p == port).ok_or_else(|| format!("{}: {port} is no port of {}", cell.name, sub.name))?;
                instance.nets.get(at).cloned().ok_or_else(|| format!("{}: instance {name} has no net for {port}", cell.name))
            };
            block::switch_block(r, &format!("{prefix}_{}", name.to_lowercase()), &drawn, &nets, [n_ring_net, p_ring_net])
        }
        Part::Mim { device, columns } => {
            let [device] = &part_devices(cell, std::slice::from_ref(device))?[..] else { unreachable!("one name gives one device") };
            if device.kind != Kind::Mim || device.series != 1 {
                return Err(format!("{}: {} is no MiM device of parallel units", cell.name, device.name));
            }
            let (top, bottom) = (device.net("top").unwrap_or_default(), device.net("bottom").unwrap_or_default());
            mim_block(r, &format!("{prefix}_{}", device.name.to_lowercase()), device.kind.unit_nm(cell.unit), device.parallel, *columns, top, bottom)
        }
        Part::Resistor { device } => {
            let [device] = &part_devices(cell, std::slice::from_ref(device))?[..] else { unreachable!("one name gives one device") };
            if device.kind != Kind::Res || device.parallel != 1 {
                return Err(format!("{}: {} is no resistor of series segments", cell.name, device.name));
            }
            let name = format!("{prefix}_{}", device.name.to_lowercase());
            let chain = resistor_chain(r, device.kind.unit_nm(cell.unit), device.series, &format!("{name}_chain")).map_err(|e| format!("{}: {e}", cell.name))?;
            let net = |t: &str| device.net(t).unwrap_or_default();
            block::resistor_block(r, &name, &chain, [net("a"), net("b")], net("body"))
        }
    }
}

/// Each line's net, and whether it is a supply: the ring net of some part.
pub(super) fn line_nets(cell: &Cell, lines: &[String]) -> Vec<(String, bool)> {
    lines.iter().map(|net| (net.clone(), cell.devices.iter().any(|d| matches!(d.kind, Kind::Nfet | Kind::Pfet) && d.net("b") == Some(net.as_str())))).collect()
}

/// A cell of rows of parts, routed, with every device of the cell drawn exactly once. A port without a line rises to
/// the top edge.
pub fn rows_layout(r: &Rules, cell: &Cell, rows: &[Vec<Part>], lines: &[String]) -> Result<Routed, String> {
    placed_once(cell, rows, &[])?;
    let blocks = rows.iter().map(|row| row.iter().map(|part| part_block(r, cell, &[], part, false)).collect::<Result<Vec<_>, _>>()).collect::<Result<Vec<_>, _>>()?;
    let extras = router::Extras { port_pins: true, ..Default::default() };
    router::route_with(r, &cell.name, blocks, &line_nets(cell, lines), &cell.ports, &extras)
}

/// Checks that `rows` and `elsewhere` draw every device and instance of the cell exactly once.
pub(super) fn placed_once(cell: &Cell, rows: &[Vec<Part>], elsewhere: &[&str]) -> Result<(), String> {
    let mut named: Vec<&str> = elsewhere.to_vec();
    for part in rows.iter().flatten() {
        let names: Vec<&str> = match part {
            Part::Matched { devices, .. } => devices.iter().map(String::as_str).collect(),
            Part::Row { devices, .. } => devices.iter().map(String::as_str).collect(),
            Part::Mim { device, .. } | Part::Resistor { device } => vec![device.as_str()],
            Part::Instance { name } => vec![name.as_str()],
        };
        for name in names {
            if named.contains(&name) {
                return Err(format!("{}: the floorplan places {name} twice", cell.name));
            }
            named.push(name);
        }
    }
    if let Some(device) = cell.devices.iter().find(|d| !named.contains(&d.name.as_str())) {
        return Err(format!("{}: the floorplan leaves out {}", cell.name, device.name));
    }
    if let Some(instance) = cell.instances.iter().find(|i| !named.contains(&i.name.as_str())) {
        return Err(format!("{}: the floorplan leaves out {}", cell.name, instance.name));
    }
    Ok(())
}

/// The instances left to right at the gap between blocks, their lines joined across each gap, and each port labelled
/// on a patch of its own over the instance's metal.
fn beside(r: &Rules, cell: &Cell, cells: &[Cell], lines: &[String]) -> Result<Layout, String> {
    let mut all = BTreeMap::new();
    let mut top = Drawing::new(cell.name.clone());
    let gap = router::block_gap(r);
    let mut x = 0;
    let mut previous: Option<Vec<router::Line>> = None;
    for instance in &cell.instances {
        let sub = crate::describe::find(cells, &instance.cell)?;
        let routed = match &sub.placement {
            Placement::Rows { rows, lines: sub_lines } => rows_layout(r, sub, rows, sub_lines)?,
            Placement::Column { rows, lines: sub_lines } => super::column::column(r, sub, cells, rows, sub_lines)?,
            _ => return Err(format!("{}: instance {} of {} has no floorplan of rows", cell.name, instance.name, sub.name)),
        };
        let foot: Vec<String> = routed.lines.iter().take(lines.len()).map(|l| l.net.clone()).collect();
        if foot.iter().map(|n| n.to_ascii_lowercase()).ne(lines.iter().map(|n| n.to_ascii_lowercase())) {
            return Err(format!("{}: the lines at the foot of {} ({}) differ from the cell's ({}); they cannot meet", cell.name, sub.name, foot.join(" "), lines.join(" ")));
        }
        let dx = x - routed.extent.x0;
        top.placed.push(Placed { cell: sub.name.clone(), dx, dy: 0 });
        for (key, drawing) in routed.cells {
            if let Some(old) = all.get(&key) {
                if *old != drawing {
                    return Err(format!("{}: two different structures are named {key}", cell.name));
                }
            }
            all.insert(key, drawing);
        }
        let moved: Vec<router::Line> = routed.lines.iter().map(|l| router::Line { net: l.net.clone(), layer: l.layer, rect: l.rect.shift(dx, 0) }).collect();
        if let Some(before) = &previous {
            for (left, right) in before.iter().zip(&moved).take(lines.len()) {
                top.rect(left.layer, Rect::new(left.rect.x1 - left.rect.height(), left.rect.y0, right.rect.x0 + right.rect.height(), left.rect.y1));
            }
        }
        // Ports of the cell on this instance's metal
        for (port, net) in sub.ports.iter().zip(&instance.nets) {
            if !cell.ports.contains(net) || top.labels.iter().any(|l| &l.text == net) {
                continue;
            }
            let (layer, at) = routed.ports.get(port).ok_or_else(|| format!("{}: {} has no labelled port {port}", cell.name, sub.name))?;
            let at = at.shift(dx, 0);
            top.rect(*layer, at);
            label(r, &mut top, *layer, net, at);
        }
        x = dx + routed.extent.x1 + gap;
        previous = Some(moved);
    }
    if let Some(port) = cell.ports.iter().find(|p| !top.labels.iter().any(|l| &l.text == *p)) {
        return Err(format!("{}: port {port} reaches no instance's port", cell.name));
    }
    all.insert(cell.name.clone(), top);
    Ok(Layout { top: cell.name.clone(), cells: all })
}
