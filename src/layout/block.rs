//! Blocks: drawn primitives with their pins, as the router takes them. Every pin is a met2 stub that ends at the
//! block's top edge, so that the router reaches each net from the channel above the block's row.

use std::collections::BTreeMap;

use super::floorplan::place_ringed;
use super::geometry::{snap_up, Drawing, Placed, Rect};
use super::mim;
use super::primitives::guard_ring;
use super::resistor::ResistorChain;
use super::row::BusedRow;
use crate::describe::Kind;
use crate::tech::{self, Layer, Rules};

/// A net's way out of a block: a met2 stub centred on `x` that reaches the block's top edge.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub x: i64,
}

/// A drawn block in its own coordinates.
#[derive(Clone, Debug)]
pub struct Block {
    /// The structure that the router places.
    pub name: String,
    /// That structure and every one it places.
    pub cells: BTreeMap<String, Drawing>,
    /// Every shape of the block.
    pub extent: Rect,
    pub pins: Vec<Pin>,
}

/// Widths and pitches of the router's wires: met2 stubs and spines that take a via or a via2, met1 tracks that take
/// a via.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Wires {
    pub met2_width: i64,
    pub met2_pitch: i64,
    pub met1_width: i64,
    pub met1_pitch: i64,
}

pub fn wires(r: &Rules) -> Wires {
    let met2_width = (r.via_size + 2 * r.met2_enc_via).max(r.via2_size + 2 * r.met2_enc_via2).max(r.met2_width);
    let met1_width = r.via_size + 2 * r.met1_enc_via;
    Wires { met2_width, met2_pitch: met2_width + r.met2_space, met1_width, met1_pitch: met1_width + r.met1_space }
}

/// The bounding box of a structure and everything it places.
pub fn extent(cells: &BTreeMap<String, Drawing>, name: &str) -> Result<Rect, String> {
    fn visit(cells: &BTreeMap<String, Drawing>, name: &str, dx: i64, dy: i64, depth: usize, out: &mut Option<Rect>) -> Result<(), String> {
        if depth > cells.len() {
            return Err(format!("cell {name} places itself"));
        }
        let drawing = cells.get(name).ok_or_else(|| format!("cell {name} is placed but not drawn"))?;
        for (_, rect) in &drawing.shapes {
            let moved = rect.shift(dx, dy);
            *out = Some(out.map_or(moved, |all| all.union(&moved)));
        }
        for placed in &drawing.placed {
            visit(cells, &placed.cell, dx + placed.dx, dy + placed.dy, depth + 1, out)?;
        }
        Ok(())
    }
    let mut out = None;
    visit(cells, name, 0, 0, 0, &mut out)?;
    out.ok_or_else(|| format!("cell {name} has no shape"))
}

/// A via between met1 and met2 centred on (x, y).
pub fn via_at(d: &mut Drawing, r: &Rules, x: i64, y: i64) {
    let h = r.via_size / 2;
    d.rect(tech::VIA, Rect::new(x - h, y - h, x + h, y + h));
}

/// A vertical met2 stub of the router's width centred on `x` from `y0` to `y1`.
pub fn stub(d: &mut Drawing, r: &Rules, x: i64, y0: i64, y1: i64) {
    let half = wires(r).met2_width / 2;
    d.rect(tech::MET2, Rect::new(x - half, y0, x + half, y1));
}

/// How far met2 reaches past a via's centre along a wire: half the via and the two-edge enclosure.
pub fn met2_reach(r: &Rules) -> i64 {
    r.via_size / 2 + r.met2_enc_via_dir
}

/// The pin of a ring's net: a via on the ring's top strap and a stub up to `top_y`, at the first place from the left
/// that clears the stubs of `taken` by a met2 pitch.
fn ring_pin(r: &Rules, name: &str, top: &mut Drawing, strap: Rect, ring_net: &str, taken: &[Pin], top_y: i64) -> Result<Pin, String> {
    let w = wires(r);
    if strap.height() < r.via_size + 2 * r.met1_enc_via_dir {
        return Err(format!("{name}: the ring's strap is too narrow for the pin of {ring_net}"));
    }
    let y = (strap.y0 + strap.y1) / 2 / r.grid * r.grid;
    let first = snap_up(strap.x0 + r.met1_enc_via_dir + w.met2_width, r.grid);
    let last = strap.x1 - r.met1_enc_via_dir - w.met2_width;
    let clear = |x: i64| taken.iter().all(|p| (p.x - x).abs() >= w.met2_pitch);
    let x = (0..).map(|k| first + k * r.grid).take_while(|x| *x <= last).find(|x| clear(*x));
    let x = x.ok_or_else(|| format!("{name}: no room on the ring's strap for the pin of {ring_net}"))?;
    via_at(top, r, x, y);
    stub(top, r, x, y - met2_reach(r), top_y);
    Ok(Pin { net: ring_net.to_string(), x })
}

/// A bused row in its guard ring, with a pin for each bus and one for the ring's net. The buses leave the ring in
/// a staircase on the right: the lowest bus reaches furthest, so that each rises to the top past the ends of the
/// buses above it.
pub fn ringed_block(r: &Rules, name: &str, kind: Kind, row: &BusedRow, ring_net: &str) -> Result<Block, String> {
    ringed_block_with(r, name, kind, row, ring_net, &[])
}

/// `ringed_block` with no pin for the buses of `local`, nets that the row joins on its own.
pub fn ringed_block_with(r: &Rules, name: &str, kind: Kind, row: &BusedRow, ring_net: &str, local: &[String]) -> Result<Block, String> {
    let w = wires(r);
    let buses: Vec<&(String, Rect)> = row.buses.iter().filter(|(net, _)| !local.contains(net)).collect();
    let ring = guard_ring(r, kind, &row.drawing.shapes);
    let mut cells = BTreeMap::new();
    let mut top = Drawing::new(name);
    place_ringed(row, &ring, 0, &mut top, &mut cells);
    cells.insert(name.to_string(), top.clone());
    let inner = extent(&cells, name)?;

    // Left edges of the risers: the top bus's first, each lower bus one pitch further right
    let n = buses.len() as i64;
    let first = buses.iter().enumerate().map(|(k, (_, bus))| bus.x1 - w.met2_width - (n - 1 - k as i64) * w.met2_pitch).max();
    let mut risers = Vec::new();
    if let Some(first) = first {
        let first = snap_up(first, r.grid);
        for (k, (net, bus)) in buses.iter().enumerate() {
            let x0 = first + (n - 1 - k as i64) * w.met2_pitch;
            let reach = Rect::new(bus.x0, bus.y0, x0 + w.met2_width, bus.y1);
            top.rect(tech::MET2, reach);
            risers.push((net.clone(), x0, bus.y0));
        }
    }

    let top_y = inner.y1;
    let mut pins = Vec::new();
    for (net, x0, y0) in &risers {
        top.rect(tech::MET2, Rect::new(*x0, *y0, x0 + w.met2_width, top_y));
        pins.push(Pin { net: net.clone(), x: x0 + w.met2_width / 2 });
    }
    let ring_pin = ring_pin(r, name, &mut top, ring.strap[1], ring_net, &pins, top_y)?;
    pins.push(ring_pin);

    cells.insert(name.to_string(), top);
    let extent = extent(&cells, name)?;
    Ok(Block { name: name.to_string(), cells, extent, pins })
}

/// A placed switch with a pin for each bus, the net that `nets` gives its port, and one for each ring. The buses rise
/// in a staircase on the right as in `ringed_block`.
pub fn switch_block(r: &Rules, name: &str, switch: &super::switch::DrawnSwitch, nets: &dyn Fn(&str) -> Result<String, String>, rings: [&str; 2]) -> Result<Block, String> {
    let w = wires(r);
    let mut cells = switch.layout.cells.clone();
    let mut top = Drawing::new(name);
    top.placed.push(Placed { cell: switch.layout.top.clone(), dx: 0, dy: 0 });
    cells.insert(name.to_string(), top.clone());
    let top_y = extent(&cells, name)?.y1;

    let n = switch.buses.len() as i64;
    let first = switch.buses.iter().enumerate().map(|(k, (_, bus))| bus.x1 - w.met2_width - (n - 1 - k as i64) * w.met2_pitch).max();
    let first = snap_up(first.ok_or_else(|| format!("{name}: a switch with no bus"))?, r.grid);
    let mut pins = Vec::new();
    for (k, (port, bus)) in switch.buses.iter().enumerate() {
        let x0 = first + (n - 1 - k as i64) * w.met2_pitch;
        top.rect(tech::MET2, Rect::new(bus.x0, bus.y0, x0 + w.met2_width, bus.y1));
        top.rect(tech::MET2, Rect::new(x0, bus.y0, x0 + w.met2_width, top_y));
        pins.push(Pin { net: nets(port)?, x: x0 + w.met2_width / 2 });
    }
    for (strap, ring) in switch.straps.iter().zip(rings) {
        let pin = ring_pin(r, name, &mut top, *strap, &nets(ring)?, &pins, top_y)?;
        pins.push(pin);
    }

    cells.insert(name.to_string(), top);
    let extent = extent(&cells, name)?;
    Ok(Block { name: name.to_string(), cells, extent, pins })
}

/// A MiM array with no dummy ring and its two pins. The bottom plate is reached through a met3 tab above its left end
/// and a via2; the top plate through a met4 tab above its right end, a via3 and a via2 on a met3 pad kept capm.11
/// from every capm.
pub fn mim_block(r: &Rules, name: &str, unit_nm: (i64, i64), count: u32, columns: u32, top_net: &str, bottom_net: &str) -> Result<Block, String> {
    let array = if columns == 0 { mim::mim_array(r, unit_nm, count, false) } else { mim::mim_columns(r, unit_nm, count, columns) };
    let array = array.map_err(|e| format!("{name}: {e}"))?;
    let mut top = Drawing::new(name);
    top.placed.push(Placed { cell: array.drawing.name.clone(), dx: 0, dy: 0 });
    let capm_top = array.units.iter().map(|u| u.y1).max().unwrap_or(array.top_plate.y1);

    // A square met3 pad that holds a via2 and a via3 and keeps the met3 area
    let pad_side = snap_up(((r.met3_area as f64).sqrt().ceil() as i64).max(r.via3_size + 2 * r.met3_enc_via3_dir), r.grid);
    let via2_half = r.via2_size / 2;
    let via3_half = r.via3_size / 2;

    // Bottom plate: a tab on the plate's top edge at its left end
    let tab = Rect::new(array.plate.x0, array.plate.y1 - pad_side, array.plate.x0 + pad_side, array.plate.y1 + pad_side);
    top.rect(tech::MET3, tab);
    let (bx, by) = (tab.x0 + pad_side / 2, tab.y1 - pad_side / 2);
    top.rect(tech::VIA2, Rect::new(bx - via2_half, by - via2_half, bx + via2_half, by + via2_half));

    // Top plate: a met4 tab up to a pad of its own
    let pad_y0 = snap_up(capm_top + r.capm_met3_space, r.grid);
    let pad = Rect::new(array.top_plate.x1 - pad_side, pad_y0, array.top_plate.x1, pad_y0 + pad_side);
    top.rect(tech::MET3, pad);
    top.rect(tech::MET4, Rect::new(pad.x0, array.top_plate.y1 - pad_side, pad.x1, pad.y1));
    let (tx, ty) = pad.center();
    let (tx, ty) = (tx / r.grid * r.grid, ty / r.grid * r.grid);
    top.rect(tech::VIA3, Rect::new(tx - via3_half, ty - via3_half, tx + via3_half, ty + via3_half));
    top.rect(tech::VIA2, Rect::new(tx - via2_half, ty - via2_half, tx + via2_half, ty + via2_half));
    if pad.x0 - tab.x1 < r.capm_met3_space {
        return Err(format!("{name}: the pads of {bottom_net} and {top_net} stand too close; the array is too narrow"));
    }

    let mut cells = BTreeMap::new();
    cells.insert(array.unit.name.clone(), array.unit.clone());
    cells.insert(array.drawing.name.clone(), array.drawing.clone());
    cells.insert(name.to_string(), top.clone());
    let top_y = extent(&cells, name)?.y1;
    let reach = via2_half + r.met2_enc_via2_dir;
    stub(&mut top, r, bx, by - reach, top_y);
    stub(&mut top, r, tx, ty - reach, top_y);
    cells.insert(name.to_string(), top);
    let extent = extent(&cells, name)?;
    let pins = vec![Pin { net: bottom_net.to_string(), x: bx }, Pin { net: top_net.to_string(), x: tx }];
    Ok(Block { name: name.to_string(), cells, extent, pins })
}

/// The layer of a line at a cell's foot: met4 for a supply, met3 for a signal.
pub fn line_layer(supply: bool) -> Layer {
    if supply {
        tech::MET4
    } else {
        tech::MET3
    }
}

/// The series segments of a resistor in their ring, a pin at each end and one for the ring's net.
pub fn resistor_block(r: &Rules, name: &str, chain: &ResistorChain, ends: [&str; 2], ring_net: &str) -> Result<Block, String> {
    let mut top = Drawing::new(name);
    top.placed.push(Placed { cell: chain.top.clone(), dx: 0, dy: 0 });
    let mut cells = chain.cells.clone();
    cells.insert(name.to_string(), top.clone());
    let top_y = extent(&cells, name)?.y1;

    let mut pins = Vec::new();
    for (net, pad) in ends.iter().zip(chain.ends) {
        let (x, y) = pad.center();
        let (x, y) = (x / r.grid * r.grid, y / r.grid * r.grid);
        via_at(&mut top, r, x, y);
        stub(&mut top, r, x, y - met2_reach(r), top_y);
        pins.push(Pin { net: net.to_string(), x });
    }

    let ring_pin = ring_pin(r, name, &mut top, chain.strap[1], ring_net, &pins, top_y)?;
    pins.push(ring_pin);

    cells.insert(name.to_string(), top);
    let extent = extent(&cells, name)?;
    Ok(Block { name: name.to_string(), cells, extent, pins })
}
