//! kedcol's router. Blocks stand in rows from the bottom up with a channel above each row; every pin rises on met2
//! into the channel above its row, where each net has a met1 track of its own. A net found in more than one channel,
//! or one with a line at the cell's foot, also gets a met2 spine of its own right of the rows, which joins its tracks
//! and drops to its line through via2 (and via3 to a met4 line). All wires are horizontal or vertical rectangles.

use std::collections::BTreeMap;

use super::block::{met2_reach, stub, via_at, wires, Block, Pin};
use super::geometry::{snap_up, Drawing, Label, Placed, Rect};
use crate::tech::{self, Layer, Rules};

/// A line across the cell's foot.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Line {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A routed cell: its top structure and every structure it places.
#[derive(Clone, Debug)]
pub struct Routed {
    pub top: Drawing,
    pub cells: BTreeMap<String, Drawing>,
    pub extent: Rect,
    pub lines: Vec<Line>,
    /// Where each port is labelled.
    pub ports: BTreeMap<String, (Layer, Rect)>,
    /// Each net's met1 tracks, bottom to top.
    pub tracks: BTreeMap<String, Vec<Rect>>,
    /// The met2 spine of each port that has no line, raised to the cell's top edge for a cell above to reach.
    pub pins: Vec<Pin>,
    /// The least x at which an entry clears the spines.
    pub entry_x: i64,
}

/// What a cell asks of the router beyond its rows and lines.
#[derive(Clone, Debug, Default)]
pub struct Extras {
    /// Pins that rise on met2 from `y0`, below the foot, into the first row's channel, right of every spine.
    pub entries: Vec<(Pin, i64)>,
    /// Raise every port without a line on a spine of its own to the cell's top edge.
    pub port_pins: bool,
    /// Nets whose track in each channel and whose spine lie between those of VSS and VDD.
    pub shielded: Vec<String>,
    /// Each block's top at its row's top, so that a short block beside a tall one has short pins.
    pub align_top: bool,
}

/// The supply nets that shield a net.
const SHIELDS: [&str; 2] = ["VSS", "VDD"];

/// `order` with each of `shielded` between VSS and VDD where all three are in it.
fn shield(order: &mut Vec<String>, shielded: &[String]) {
    for net in shielded {
        let present = |n: &str| order.iter().any(|o| o == n);
        if !present(net) || !SHIELDS.iter().all(|s| present(s)) {
            continue;
        }
        let before = order.iter().take_while(|o| *o != net).filter(|o| !SHIELDS.contains(&o.as_str())).count();
        order.retain(|o| o != net && !SHIELDS.contains(&o.as_str()));
        order.splice(before..before, [SHIELDS[0].to_string(), net.clone(), SHIELDS[1].to_string()]);
    }
}

/// Heights and gaps of the lines at a cell's foot.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Foot {
    pub supply_height: i64,
    pub signal_height: i64,
    pub space: i64,
}

pub fn foot(r: &Rules) -> Foot {
    Foot { supply_height: 3_000, signal_height: snap_up(r.via2_size + 2 * r.met3_enc_via2 + 2 * r.grid, r.grid).max(500), space: r.met3_wide_space.max(r.met4_wide_space) }
}

/// The lines of `nets` stacked from y = 0, each `supply` net on met4 and every other on met3, spanning [x0, x1].
/// Every cell that shares lines stacks the same list, so that their lines meet end to end.
pub fn foot_lines(r: &Rules, nets: &[(String, bool)], x0: i64, x1: i64) -> Vec<Line> {
    let f = foot(r);
    let mut y = 0;
    let mut out = Vec::new();
    for (net, supply) in nets {
        let height = if *supply { f.supply_height } else { f.signal_height };
        out.push(Line { net: net.clone(), layer: super::block::line_layer(*supply), rect: Rect::new(x0, y, x1, y + height) });
        y += height + f.space;
    }
    out
}

/// The gap the router keeps between blocks, across and up: the widest spacing between the wells, taps and thick-oxide
/// markers of two rings.
pub fn block_gap(r: &Rules) -> i64 {
    [r.nwell_space, r.hv_nwell_space, r.mv_well_diff_ptap_space, r.hvi_space, r.hvntm_space].into_iter().max().unwrap_or(0)
}

/// Routes `rows` of blocks (bottom row first) into the cell `name`, with `lines` at its foot (net and whether it is
/// a supply) and a label for each of `ports`. A net that cannot be routed stops it, naming the net.
pub fn route(r: &Rules, name: &str, rows: Vec<Vec<Block>>, lines: &[(String, bool)], ports: &[String]) -> Result<Routed, String> {
    route_with(r, name, rows, lines, ports, &Extras::default())
}

/// `route` with the entries, port pins and shields of `extras`.
pub fn route_with(r: &Rules, name: &str, rows: Vec<Vec<Block>>, lines: &[(String, bool)], ports: &[String], extras: &Extras) -> Result<Routed, String> {
    let w = wires(r);
    let gap = block_gap(r);
    let margin = r.met1_space.max(r.met2_space) * 2;
    let track_half = w.met1_width / 2;
    let via_reach = met2_reach(r);
    let track_end = r.via_size / 2 + r.met1_enc_via_dir;

    let mut top = Drawing::new(name);
    let mut cells = BTreeMap::new();

    // Rows from the bottom, above the lines and clear of a bottom plate
    let foot_top = foot_lines(r, lines, 0, 1).last().map_or(0, |l| l.rect.y1);
    let mut y = foot_top + gap.max(r.capm_met3_space + r.met3_enc_capm);
    let mut right = 0;
    // (net, channel index, pin x, stub bottom) of every pin, and each channel's track centres by net
    let mut pins: Vec<(String, usize, i64, i64)> = Vec::new();
    let mut channels: Vec<BTreeMap<String, i64>> = Vec::new();
    let mut orders: Vec<Vec<String>> = Vec::new();
    for (index, row) in rows.into_iter().enumerate() {
        if row.is_empty() {
            return Err(format!("{name}: row {index} holds no block"));
        }
        let mut x = 0;
        let mut row_top = y;
        let mut row_pins = Vec::new();
        if index == 0 {
            row_pins.extend(extras.entries.iter().map(|(pin, _)| (pin.net.clone(), pin.x, 0)));
        }
        let row_height = row.iter().map(|b| b.extent.height()).max().unwrap_or(0);
        for block in row {
            let dx = x - block.extent.x0;
            let dy = y - block.extent.y0 + if extras.align_top { row_height - block.extent.height() } else { 0 };
            top.placed.push(Placed { cell: block.name.clone(), dx, dy });
            for (key, drawing) in block.cells {
                if let Some(old) = cells.get(&key) {
                    if *old != drawing {
                        return Err(format!("{name}: two different structures are named {key}"));
                    }
                }
                cells.insert(key, drawing);
            }
            let block_top = dy + block.extent.y1;
            row_top = row_top.max(block_top);
            for pin in block.pins {
                row_pins.push((pin.net, pin.x + dx, block_top));
            }
            x = dx + block.extent.x1 + gap;
            right = right.max(dx + block.extent.x1);
        }

        // Pins of different nets closer than the met2 pitch cannot both rise
        let mut sorted = row_pins.clone();
        sorted.sort_by_key(|p| p.1);
        for pair in sorted.windows(2) {
            if pair[0].0 != pair[1].0 && pair[1].1 - pair[0].1 < w.met2_pitch {
                return Err(format!("{name}: net {} cannot be routed: its pin stands {} nm from a pin of {} in row {index}", pair[1].0, pair[1].1 - pair[0].1, pair[0].0));
            }
        }

        // One track for each net of the row, in order of its leftmost pin
        let mut order: Vec<String> = Vec::new();
        for (net, _, _) in &sorted {
            if !order.contains(net) {
                order.push(net.clone());
            }
        }
        let mut tracks = BTreeMap::new();
        shield(&mut order, &extras.shielded);
        for (k, net) in order.iter().enumerate() {
            tracks.insert(net.clone(), row_top + margin + track_half + k as i64 * w.met1_pitch);
        }
        let last = row_top + margin + w.met1_width + (order.len() as i64 - 1).max(0) * w.met1_pitch;
        for (net, x, y0) in row_pins {
            let entry = extras.entries.iter().find(|(pin, _)| index == 0 && pin.net == net && pin.x == x);
            pins.push((net, index, x, entry.map_or(y0, |(_, from)| *from)));
        }
        channels.push(tracks);
        orders.push(order);
        y = snap_up((row_top + gap).max(last + margin), r.grid);
    }

    // Spines: nets in more than one channel, or with a line
    let mut spine_nets: Vec<String> = Vec::new();
    for (net, _) in lines {
        if !channels.iter().any(|c| c.contains_key(net)) {
            return Err(format!("{name}: net {net} cannot be routed: it has a line but no pin"));
        }
        spine_nets.push(net.clone());
    }
    for order in &orders {
        for net in order {
            let count = channels.iter().filter(|c| c.contains_key(net)).count();
            if count > 1 && !spine_nets.contains(net) {
                spine_nets.push(net.clone());
            }
        }
    }
    if extras.port_pins {
        for port in ports {
            if !lines.iter().any(|(net, _)| net == port) && !spine_nets.contains(port) {
                spine_nets.push(port.clone());
            }
        }
    }
    let mut spine_order = spine_nets.clone();
    shield(&mut spine_order, &extras.shielded);
    let spine_nets = spine_order;
    let spine_x0 = snap_up(right + margin, r.grid);
    let spine_x = |k: usize| spine_x0 + k as i64 * w.met2_pitch + w.met2_width / 2;
    let width = spine_x0 + spine_nets.len() as i64 * w.met2_pitch + margin;
    let clear = spine_x0 + spine_nets.len() as i64 * w.met2_pitch + w.met2_width / 2;
    if let Some((pin, _)) = extras.entries.iter().min_by_key(|(pin, _)| pin.x) {
        if pin.x < clear {
            return Err(format!("{name}: the pin of {} enters at x = {} nm, left of the spines' edge at {clear} nm", pin.net, pin.x));
        }
    }
    let foot = foot_lines(r, lines, 0, width);

    // Tracks, from the leftmost pin to the rightmost pin or the spine
    let mut track_rects: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for (index, tracks) in channels.iter().enumerate() {
        for (net, yc) in tracks {
            let xs: Vec<i64> = pins.iter().filter(|p| p.1 == index && &p.0 == net).map(|p| p.2).collect();
            let spine = spine_nets.iter().position(|n| n == net).map(spine_x);
            let lo = xs.iter().copied().chain(spine).min().ok_or_else(|| format!("{name}: net {net} cannot be routed: a track with no pin"))?;
            let hi = xs.iter().copied().chain(spine).max().unwrap_or(lo);
            let (mut x0, mut x1) = (lo - track_end, hi + track_end);
            let least = snap_up((r.met1_area + w.met1_width - 1) / w.met1_width, r.grid) + 2 * r.grid;
            if x1 - x0 < least {
                let grow = snap_up((least - (x1 - x0) + 1) / 2, r.grid);
                x0 -= grow;
                x1 += grow;
            }
            let rect = Rect::new(x0, yc - track_half, x1, yc + track_half);
            top.rect(tech::MET1, rect);
            track_rects.entry(net.clone()).or_default().push(rect);
        }
    }

    // Pins up to their tracks
    for (net, index, x, y0) in &pins {
        let yc = channels[*index][net];
        stub(&mut top, r, *x, *y0, yc + via_reach);
        via_at(&mut top, r, *x, yc);
    }

    // Spines, with a via at each track and a via2 (and via3) at the line; a port's up to the top edge
    let mut port_pins = Vec::new();
    let mut drawn = cells.clone();
    drawn.insert(name.to_string(), top.clone());
    let top_edge = super::block::extent(&drawn, name)?.y1;
    let via2_half = r.via2_size / 2;
    let via2_reach = via2_half + r.met2_enc_via2_dir;
    let pad_side = snap_up(((r.met3_area as f64).sqrt().ceil() as i64).max(r.via3_size + 2 * r.met3_enc_via3_dir), r.grid);
    for (k, net) in spine_nets.iter().enumerate() {
        let x = spine_x(k);
        let ys: Vec<i64> = channels.iter().filter_map(|c| c.get(net).copied()).collect();
        let line = foot.iter().find(|l| &l.net == net);
        let mut lo = ys.iter().copied().min().map(|y| y - via_reach);
        let hi = ys.iter().copied().max().map(|y| y + via_reach).unwrap_or(0);
        for yc in &ys {
            via_at(&mut top, r, x, *yc);
        }
        if let Some(line) = line {
            let (_, yc) = line.rect.center();
            let yc = yc / r.grid * r.grid;
            lo = Some(yc - via2_reach);
            top.rect(tech::VIA2, Rect::new(x - via2_half, yc - via2_half, x + via2_half, yc + via2_half));
            if line.layer == tech::MET4 {
                let half = pad_side / 2;
                top.rect(tech::MET3, Rect::new(x - half, yc - half, x + half, yc + half));
                let v3 = r.via3_size / 2;
                top.rect(tech::VIA3, Rect::new(x - v3, yc - v3, x + v3, yc + v3));
            }
        }
        let lo = lo.ok_or_else(|| format!("{name}: net {net} cannot be routed: a spine with no track"))?;
        let raised = extras.port_pins && ports.contains(net) && line.is_none();
        let hi = if raised { top_edge } else { hi };
        stub(&mut top, r, x, lo, hi);
        if raised {
            port_pins.push(Pin { net: net.clone(), x });
        }
    }

    // Lines and labels
    for line in &foot {
        top.rect(line.layer, line.rect);
    }
    let mut port_places = BTreeMap::new();
    for port in ports {
        let place = if let Some(line) = foot.iter().find(|l| &l.net == port) {
            let at = Rect::new(line.rect.x0, line.rect.y0, line.rect.x0 + 2 * (line.rect.height()), line.rect.y1);
            (line.layer, at)
        } else if let Some(track) = track_rects.get(port).and_then(|t| t.first()) {
            (tech::MET1, *track)
        } else {
            return Err(format!("{name}: port {port} cannot be routed: no pin of the cell is on it"));
        };
        let (x, y) = place.1.center();
        top.labels.push(Label { layer: place.0, text: port.clone(), x: x / r.grid * r.grid, y: y / r.grid * r.grid });
        port_places.insert(port.clone(), place);
    }

    cells.insert(name.to_string(), top.clone());
    let extent = super::block::extent(&cells, name)?;
    Ok(Routed { top, cells, extent, lines: foot, ports: port_places, tracks: track_rects, pins: port_pins, entry_x: clear })
}
