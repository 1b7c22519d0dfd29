//! The comparator's column: a cell of rows (the core) at the foot, and above it a section of rows routed on its own,
//! with lines of its own at its foot. The core's ports without a line rise into the section's first channel, and the
//! nets that both have lines for are joined by met2 risers right of both.

use std::collections::BTreeMap;

use super::block::{extent, stub, wires, Pin};
use super::floorplan::{label, placed_once, part_block, rows_layout, line_nets};
use super::geometry::{snap_up, Drawing, Placed, Rect};
use super::router::{self, Extras, Line, Routed};
use crate::describe::{self, Cell, Part, Placement};
use crate::tech::{self, Rules};

/// The net kept between VSS and VDD in the section's channels and spines.
pub const SHIELDED: &str = "INN";

/// A via2 at (x, y) on a line, with a met3 pad and a via3 where the line is on met4.
fn drop_to(top: &mut Drawing, r: &Rules, x: i64, y: i64, layer: tech::Layer) {
    let v2 = r.via2_size / 2;
    top.rect(tech::VIA2, Rect::new(x - v2, y - v2, x + v2, y + v2));
    if layer == tech::MET4 {
        let pad = snap_up(((r.met3_area as f64).sqrt().ceil() as i64).max(r.via3_size + 2 * r.met3_enc_via3_dir), r.grid);
        let half = snap_up(pad / 2, r.grid);
        top.rect(tech::MET3, Rect::new(x - half, y - half, x + half, y + half));
        let v3 = r.via3_size / 2;
        top.rect(tech::VIA3, Rect::new(x - v3, y - v3, x + v3, y + v3));
    }
}

fn centre_y(r: &Rules, line: &Line) -> i64 {
    line.rect.center().1 / r.grid * r.grid
}

pub fn column(r: &Rules, cell: &Cell, cells: &[Cell], rows: &[Vec<Part>], lines: &[String]) -> Result<Routed, String> {
    let w = wires(r);
    let margin = r.met1_space.max(r.met2_space) * 2;
    let base = cell.instances.first().ok_or_else(|| format!("{}: a column needs an instance at its foot", cell.name))?;
    let sub = describe::find(cells, &base.cell)?;
    let Placement::Rows { rows: sub_rows, lines: sub_lines } = &sub.placement else {
        return Err(format!("{}: instance {} of {} has no floorplan of rows", cell.name, base.name, sub.name));
    };
    placed_once(cell, rows, &[base.name.as_str()])?;
    let net_of = |port: &str| -> Result<String, String> {
        let at = sub.ports.iter().position(|p| p == port).ok_or_else(|| format!("{}: {port} is no port of {}", cell.name, sub.name))?;
        Ok(base.nets[at].clone())
    };

    // The base and its lines
    let core = rows_layout(r, sub, sub_rows, sub_lines)?;
    let core_lines: Vec<Line> = core.lines.iter().map(|l| Ok(Line { net: net_of(&l.net)?, layer: l.layer, rect: l.rect })).collect::<Result<_, String>>()?;

    // The section above it, the base's pins entering its first channel
    let foot = router::foot(r);
    let dy = snap_up(core.extent.y1 + router::block_gap(r).max(foot.space), r.grid);
    let entries = |dx: i64| -> Result<Vec<(Pin, i64)>, String> { core.pins.iter().map(|p| Ok((Pin { net: net_of(&p.net)?, x: p.x + dx }, core.extent.y1 - dy))).collect() };
    let blocks = || -> Result<Vec<Vec<super::block::Block>>, String> {
        rows.iter().map(|row| row.iter().map(|part| part_block(r, cell, cells, part, true)).collect::<Result<Vec<_>, _>>()).collect()
    };
    let blocks_now = blocks()?;
    let mut section_ports: Vec<String> = Vec::new();
    for port in &cell.ports {
        let on_line = lines.contains(port);
        let on_pin = blocks_now.iter().flatten().flat_map(|b| &b.pins).any(|p| &p.net == port) || core.pins.iter().any(|p| net_of(&p.net).is_ok_and(|n| &n == port));
        if on_line || on_pin {
            section_ports.push(port.clone());
        }
    }

    // A trial route with the pins far off finds the spines' edge; a narrower core moves right of it
    let extras = |dx: i64| -> Result<Extras, String> { Ok(Extras { entries: entries(dx)?, port_pins: false, shielded: vec![SHIELDED.to_string()], align_top: true }) };
    let section_name = format!("{}_section", cell.name);
    let far = core.extent.x1 + 1_000_000;
    let trial = router::route_with(r, &section_name, blocks_now, &line_nets(cell, lines), &section_ports, &extras(far)?)?;
    let leftmost = core.pins.iter().map(|p| p.x).min().unwrap_or(trial.entry_x);
    let core_dx = snap_up((trial.entry_x - leftmost).max(0), r.grid);
    let mut section = router::route_with(r, &section_name, blocks()?, &line_nets(cell, lines), &section_ports, &extras(core_dx)?)?;

    // Labels go in the column's top cell only
    section.top.labels.clear();
    section.cells.insert(section_name.clone(), section.top.clone());
    let band: Vec<Line> = section.lines.iter().map(|l| Line { net: l.net.clone(), layer: l.layer, rect: l.rect.shift(0, dy) }).collect();

    let mut top = Drawing::new(cell.name.clone());
    top.placed.push(Placed { cell: sub.name.clone(), dx: core_dx, dy: 0 });
    top.placed.push(Placed { cell: section_name.clone(), dx: 0, dy });
    let mut all = core.cells.clone();
    for (key, drawing) in section.cells {
        if all.get(&key).is_some_and(|old| *old != drawing) {
            return Err(format!("{}: two different structures are named {key}", cell.name));
        }
        all.insert(key, drawing);
    }

    // Risers joining each band line to the base's line of its net
    let right = (core.extent.x1 + core_dx).max(section.extent.x1).max(core.pins.iter().map(|p| p.x + core_dx + w.met2_width / 2).max().unwrap_or(0));
    let x0 = snap_up(right + margin, r.grid);
    let mut joined = 0;
    for line in &band {
        let Some(below) = core_lines.iter().find(|l| l.net == line.net) else { continue };
        if below.layer != line.layer {
            return Err(format!("{}: the lines of {} are on two layers", cell.name, line.net));
        }
        let x = x0 + joined * w.met2_pitch + w.met2_width / 2;
        let (y_low, y_high) = (centre_y(r, below), centre_y(r, line));
        let reach = r.via2_size / 2 + r.met2_enc_via2_dir;
        stub(&mut top, r, x, y_low - reach, y_high + reach);
        drop_to(&mut top, r, x, y_low, below.layer);
        drop_to(&mut top, r, x, y_high, line.layer);
        joined += 1;
    }
    let width = x0 + joined * w.met2_pitch + margin;

    // Every line across the whole column
    let widen = |l: &Line| Line { net: l.net.clone(), layer: l.layer, rect: Rect::new(0, l.rect.y0, width, l.rect.y1) };
    let all_lines: Vec<Line> = core_lines.iter().map(widen).chain(band.iter().map(widen)).collect();
    for line in &all_lines {
        top.rect(line.layer, line.rect);
    }

    // Ports: on the first line of their net, else where the section labelled them
    let mut ports = BTreeMap::new();
    for port in &cell.ports {
        let place = if let Some(line) = all_lines.iter().find(|l| &l.net == port) {
            (line.layer, Rect::new(line.rect.x0, line.rect.y0, line.rect.x0 + 2 * line.rect.height(), line.rect.y1))
        } else if let Some((layer, at)) = section.ports.get(port) {
            top.rect(*layer, at.shift(0, dy));
            (*layer, at.shift(0, dy))
        } else {
            return Err(format!("{}: port {port} reaches neither a line nor the section", cell.name));
        };
        label(r, &mut top, place.0, port, place.1);
        ports.insert(port.clone(), place);
    }

    all.insert(cell.name.clone(), top.clone());
    let extent = extent(&all, &cell.name)?;
    let tracks = section.tracks.iter().map(|(net, rects)| (net.clone(), rects.iter().map(|t| t.shift(0, dy)).collect())).collect();
    Ok(Routed { top, cells: all, extent, lines: all_lines, ports, tracks, pins: Vec::new(), entry_x: width })
}
