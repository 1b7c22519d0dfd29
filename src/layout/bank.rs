//! The bank's floorplan: the bias cell at the left end and the columns to its right at the pitch. Every line of a
//! column continues into the next across the gap, the bias cell's lines continue into the first column's foot, and
//! the columns' section lines run on over the bias cell to the bank's left edge. VDD and VSS have pins at both ends.

use std::collections::BTreeMap;

use super::floorplan::{flat_of, label, rows_layout, Layout};
use super::geometry::{Drawing, Placed, Rect};
use super::router::{self, Line, Routed};
use crate::describe::{self, Cell, Instance, Placement};
use crate::tech::{self, Layer, Rules};

pub const RAIL_LAYER: Layer = tech::MET4;
/// The nets whose lines have a pin at the bank's right end too.
pub const FED_AT_BOTH_ENDS: [&str; 2] = ["VDD", "VSS"];

/// A drawn bank and where its parts lie, in the bank's coordinates.
pub struct DrawnBank {
    pub layout: Layout,
    /// Every piece of every line as drawn: the instances' lines, the joins across the gaps and the run-ons.
    pub lines: Vec<Line>,
    pub bias: Rect,
    pub columns: Vec<Rect>,
    pub outline: Rect,
    /// Where the bias cell's and each column's devices meet the foot line of VDD and of VSS: the x of each via3 on
    /// it, by net, the bias cell first and then the columns in order.
    pub supply_taps: BTreeMap<String, Vec<Vec<i64>>>,
    /// Each column's met2 risers from the foot line of VDD and of VSS to the column's upper line of the same net.
    pub rungs: BTreeMap<String, Vec<Rung>>,
}

/// A met2 riser between a rail's foot line and its upper line, with a via2 and a via3 at each end.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rung {
    pub x: i64,
    /// From the via at the foot line to the via at the upper line.
    pub length_nm: i64,
    pub width_nm: i64,
    pub via2: usize,
    pub via3: usize,
}

/// The risers in `own` (a column's own shapes, moved by `dx`) that join `foot` to `upper`.
fn rungs_of(own: &Drawing, dx: i64, foot: &Rect, upper: &Rect) -> Vec<Rung> {
    let shapes: Vec<(Layer, Rect)> = own.shifted(dx, 0);
    let vias = |layer: Layer, on: &Rect| shapes.iter().filter(|(l, r)| *l == layer && on.contains(r)).map(|(_, r)| r.center().0).collect::<Vec<_>>();
    let (low, high) = (vias(tech::VIA3, foot), vias(tech::VIA3, upper));
    let (y_low, y_high) = (foot.center().1, upper.center().1);
    let mut rungs = Vec::new();
    for x in low.into_iter().filter(|x| high.contains(x)) {
        let Some((_, met2)) = shapes.iter().find(|(l, r)| *l == tech::MET2 && r.x0 <= x && r.x1 >= x && r.y0 <= y_low && r.y1 >= y_high) else { continue };
        let via2 = shapes.iter().filter(|(l, r)| *l == tech::VIA2 && r.center().0 == x && met2.contains(r)).count();
        rungs.push(Rung { x, length_nm: y_high - y_low, width_nm: met2.width(), via2, via3: 2 });
    }
    rungs
}

fn routed(r: &Rules, cell: &Cell, cells: &[Cell], sub: &Cell) -> Result<Routed, String> {
    match &sub.placement {
        Placement::Rows { rows, lines } => rows_layout(r, sub, rows, lines),
        Placement::Column { rows, lines } => super::column::column(r, sub, cells, rows, lines),
        _ => Err(format!("{}: {} has no floorplan of rows", cell.name, sub.name)),
    }
}

fn merge(cell: &Cell, all: &mut BTreeMap<String, Drawing>, more: &BTreeMap<String, Drawing>) -> Result<(), String> {
    for (key, drawing) in more {
        if all.get(key).is_some_and(|old| old != drawing) {
            return Err(format!("{}: two different structures are named {key}", cell.name));
        }
        all.insert(key.clone(), drawing.clone());
    }
    Ok(())
}

/// The piece that joins two lines of one net end to end across a gap, overlapping each by the line's height.
fn join(left: &Line, right: &Line) -> Line {
    let h = left.rect.height();
    Line { net: left.net.clone(), layer: left.layer, rect: Rect::new(left.rect.x1 - h, left.rect.y0, right.rect.x0 + h, left.rect.y1) }
}

/// An instance's lines moved by `dx`, each named by the bank's net on its port.
fn moved(lines: &[Line], dx: i64, sub: &Cell, instance: &Instance) -> Vec<Line> {
    let net = |port: &str| sub.ports.iter().position(|p| p == port).and_then(|at| instance.nets.get(at)).cloned().unwrap_or_else(|| port.to_string());
    lines.iter().map(|l| Line { net: net(&l.net), layer: l.layer, rect: l.rect.shift(dx, 0) }).collect()
}

/// The x of every via3 of `shapes`, moved right by `dx`, that lies on `line`.
fn vias_on(shapes: &[(Layer, Rect)], dx: i64, line: &Rect) -> Vec<i64> {
    let mut out: Vec<i64> = shapes.iter().map(|(layer, r)| (layer, r.shift(dx, 0))).filter(|(layer, r)| **layer == tech::VIA3 && line.contains(r)).map(|(_, r)| r.center().0).collect();
    out.sort_unstable();
    out
}

/// A pin's patch at one end of a line, two line heights long.
fn end_patch(line: &Line, right: bool) -> Rect {
    let (y0, y1, long) = (line.rect.y0, line.rect.y1, 2 * line.rect.height());
    if right {
        Rect::new(line.rect.x1 - long, y0, line.rect.x1, y1)
    } else {
        Rect::new(line.rect.x0, y0, line.rect.x0 + long, y1)
    }
}

pub fn bank(r: &Rules, cell: &Cell, cells: &[Cell], pitch_nm: i64, lines: &[String]) -> Result<DrawnBank, String> {
    let [bias_instance, column_instances @ ..] = &cell.instances[..] else {
        return Err(format!("{}: a bank needs a bias cell and its columns", cell.name));
    };
    if column_instances.is_empty() {
        return Err(format!("{}: a bank needs at least one column", cell.name));
    }
    let bias_cell = describe::find(cells, &bias_instance.cell)?;
    let column_cell = describe::find(cells, &column_instances[0].cell)?;
    if let Some(other) = column_instances.iter().find(|i| i.cell != column_cell.name) {
        return Err(format!("{}: instance {} is a {}, and every column of a bank is a {}", cell.name, other.name, other.cell, column_cell.name));
    }
    let bias = routed(r, cell, cells, bias_cell)?;
    let column = routed(r, cell, cells, column_cell)?;
    if column.extent.width() > pitch_nm {
        return Err(format!("{}: the column is {} nm wide, wider than the pitch of {pitch_nm} nm", cell.name, column.extent.width()));
    }
    let foot = |routed: &Routed| routed.lines.iter().take(lines.len()).map(|l| l.net.to_ascii_lowercase()).collect::<Vec<_>>();
    let wanted: Vec<String> = lines.iter().map(|n| n.to_ascii_lowercase()).collect();
    for (sub, routed) in [(bias_cell, &bias), (column_cell, &column)] {
        if foot(routed) != wanted {
            return Err(format!("{}: the lines at the foot of {} ({}) differ from the bank's ({})", cell.name, sub.name, foot(routed).join(" "), lines.join(" ")));
        }
    }

    let mut all = BTreeMap::new();
    let mut top = Drawing::new(cell.name.clone());
    let mut drawn_lines: Vec<Line> = Vec::new();

    // Bias cell at the left end
    let bias_dx = -bias.extent.x0;
    top.placed.push(Placed { cell: bias_cell.name.clone(), dx: bias_dx, dy: 0 });
    merge(cell, &mut all, &bias.cells)?;
    let bias_lines = moved(&bias.lines, bias_dx, bias_cell, bias_instance);
    drawn_lines.extend(bias_lines.iter().cloned());
    let bias_outline = bias.extent.shift(bias_dx, 0);
    let mut supply_taps: BTreeMap<String, Vec<Vec<i64>>> = BTreeMap::new();
    let mut rungs: BTreeMap<String, Vec<Rung>> = BTreeMap::new();
    let bias_shapes = flat_of(&bias.cells, &bias_cell.name)?;
    for net in FED_AT_BOTH_ENDS {
        let line = bias_lines.iter().find(|l| l.net == net).ok_or_else(|| format!("{}: {} has no {net} line", cell.name, bias_cell.name))?;
        supply_taps.entry(net.to_string()).or_default().push(vias_on(&bias_shapes, bias_dx, &line.rect));
    }

    // The column's devices tap the foot line in its subcells; its own vias there are the risers'
    let own = column.cells.get(&column_cell.name).ok_or_else(|| format!("{}: {} is not drawn", cell.name, column_cell.name))?;
    let mut device_shapes = Vec::new();
    for placed in &own.placed {
        device_shapes.extend(flat_of(&column.cells, &placed.cell)?.into_iter().map(|(layer, r)| (layer, r.shift(placed.dx, placed.dy))));
    }

    // Columns at the pitch
    let first_x = bias_outline.x1 + router::block_gap(r);
    let mut outlines = Vec::new();
    let mut previous: Vec<Line> = bias_lines.clone();
    for (k, instance) in column_instances.iter().enumerate() {
        let dx = first_x + k as i64 * pitch_nm - column.extent.x0;
        top.placed.push(Placed { cell: column_cell.name.clone(), dx, dy: 0 });
        outlines.push(column.extent.shift(dx, 0));
        let here = moved(&column.lines, dx, column_cell, instance);
        for net in FED_AT_BOTH_ENDS {
            let line = here.iter().find(|l| l.net == net).ok_or_else(|| format!("{}: {} has no {net} line", cell.name, column_cell.name))?;
            supply_taps.entry(net.to_string()).or_default().push(vias_on(&device_shapes, dx, &line.rect));
            let upper = here.iter().skip(lines.len()).find(|l| l.net == net).ok_or_else(|| format!("{}: {} has no upper {net} line", cell.name, column_cell.name))?;
            let found = rungs_of(own, dx, &line.rect, &upper.rect);
            if found.is_empty() {
                return Err(format!("{}: no riser joins {net}'s foot line to its upper line in column {k}", cell.name));
            }
            rungs.entry(net.to_string()).or_default().extend(found);
        }
        for (left, right) in previous.iter().zip(&here) {
            let piece = join(left, right);
            top.rect(piece.layer, piece.rect);
            drawn_lines.push(piece);
        }
        drawn_lines.extend(here.iter().cloned());

        // VINk and OUTk on the column's patches
        for (port, net) in column_cell.ports.iter().zip(&instance.nets) {
            if !cell.ports.contains(net) || top.labels.iter().any(|l| &l.text == net) || column.lines.iter().any(|l| &l.net == port) {
                continue;
            }
            let (layer, at) = column.ports.get(port).ok_or_else(|| format!("{}: {} has no labelled port {port}", cell.name, column_cell.name))?;
            let at = at.shift(dx, 0);
            top.rect(*layer, at);
            label(r, &mut top, *layer, net, at);
        }
        previous = here;
    }
    merge(cell, &mut all, &column.cells)?;

    // The columns' own lines run on over the bias cell to the left edge
    let first_column = moved(&column.lines, first_x - column.extent.x0, column_cell, &column_instances[0]);
    for line in first_column.iter().skip(lines.len()) {
        let piece = Line { net: line.net.clone(), layer: line.layer, rect: Rect::new(bias_outline.x0, line.rect.y0, line.rect.x0 + line.rect.height(), line.rect.y1) };
        if bias.extent.shift(bias_dx, 0).overlaps(&piece.rect) {
            return Err(format!("{}: the column's line {} would cross the bias cell", cell.name, line.net));
        }
        top.rect(piece.layer, piece.rect);
        drawn_lines.push(piece);
    }

    // Ports at the left end, on the first line of their net; VDD and VSS at the right end too
    let outline = bias_outline.union(outlines.last().expect("at least one column"));
    let last = &previous;
    for port in &cell.ports {
        if top.labels.iter().any(|l| &l.text == port) {
            continue;
        }
        let Some(line) = drawn_lines.iter().filter(|l| &l.net == port && l.rect.x0 == outline.x0).min_by_key(|l| l.rect.y0) else {
            return Err(format!("{}: port {port} reaches neither a line at the left end nor a column's port", cell.name));
        };
        let at = end_patch(line, false);
        top.rect(line.layer, at);
        label(r, &mut top, line.layer, port, at);
        if FED_AT_BOTH_ENDS.contains(&port.as_str()) {
            let right = last.iter().find(|l| &l.net == port).ok_or_else(|| format!("{}: the last column has no line {port}", cell.name))?;
            let at = end_patch(right, true);
            top.rect(right.layer, at);
            label(r, &mut top, right.layer, port, at);
        }
    }
    if let Some(port) = cell.ports.iter().find(|p| !top.labels.iter().any(|l| &l.text == *p)) {
        return Err(format!("{}: port {port} is not labelled", cell.name));
    }

    all.insert(cell.name.clone(), top);
    let layout = Layout { top: cell.name.clone(), cells: all };
    for (net, taps) in &supply_taps {
        if let Some(k) = taps.iter().position(|t| t.is_empty()) {
            return Err(format!("{}: no via meets the {net} line at the foot of {}", cell.name, if k == 0 { "the bias cell".to_string() } else { format!("column {}", k - 1) }));
        }
    }
    Ok(DrawnBank { layout, lines: drawn_lines, bias: bias_outline, columns: outlines, outline, supply_taps, rungs })
}

pub fn rail(bank: &DrawnBank, net: &str, layer: Layer) -> Vec<Rect> {
    bank.lines.iter().filter(|l| l.net == net && l.layer == layer).map(|l| l.rect).collect()
}

/// The pieces of `net`'s line at the foot, in the band of the bias cell's line: the line that the devices tap and
/// that the pins feed.
pub fn foot_rail(bank: &DrawnBank, net: &str) -> Vec<Rect> {
    let Some(first) = bank.lines.iter().find(|l| l.net == net) else { return Vec::new() };
    bank.lines.iter().filter(|l| l.net == net && l.layer == first.layer && l.rect.y0 == first.rect.y0 && l.rect.y1 == first.rect.y1).map(|l| l.rect).collect()
}

/// The pieces of `net`'s upper line, which the columns' risers join to the foot line.
pub fn upper_rail(bank: &DrawnBank, net: &str) -> Vec<Rect> {
    let foot = foot_rail(bank, net);
    let Some(band) = foot.first().map(|r| (r.y0, r.y1)) else { return Vec::new() };
    bank.lines.iter().filter(|l| l.net == net && l.layer == RAIL_LAYER && (l.rect.y0, l.rect.y1) != band).map(|l| l.rect).collect()
}
