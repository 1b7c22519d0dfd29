//! The LEF writer, on lef21: one CLASS BLOCK macro per cell, from its drawn layout and its ports.
//!
//! Each port becomes a pin whose shapes are the top cell's metal patches under the port's labels. Every metal that the
//! flattened layout uses is obstructed over its whole extent, less a hole around each pin on that metal one spacing
//! wider than the pin, as Magic's `lef write -hide` leaves it, so that a router meets no obstruction on a pin's own
//! metal. The macro keeps the GDS's coordinates, and ORIGIN moves the layout's lower-left corner to the placement point.

use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape, LefUnits, Unsupported,
};

use crate::describe::Cell;
use crate::layout::block;
use crate::layout::floorplan::Layout;
use crate::layout::geometry::{Drawing, Rect};
use crate::tech::{self, Layer, Rules};
use crate::units::um;

/// Nanometres as LEF's microns.
fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rectangle(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(microns(r.x0), microns(r.y0)), LefPoint::new(microns(r.x1), microns(r.y1))))
}

/// Shapes grouped by metal, in the order of their first appearance.
fn by_layer(shapes: &[(Layer, Rect)]) -> Vec<LefLayerGeometries> {
    let mut groups: Vec<LefLayerGeometries> = Vec::new();
    for (layer, r) in shapes {
        match groups.iter_mut().find(|g| g.layer_name == layer.name) {
            Some(group) => group.geometries.push(rectangle(r)),
            None => groups.push(LefLayerGeometries { layer_name: layer.name.to_string(), geometries: vec![rectangle(r)], ..Default::default() }),
        }
    }
    groups
}

/// OUTPUT for OUT and OUTk, INOUT for the supplies, INPUT for the rest.
pub fn direction(port: &str) -> (LefPinDirection, Option<LefPinUse>) {
    match port {
        "VDD" => (LefPinDirection::Inout, Some(LefPinUse::Power)),
        "VSS" => (LefPinDirection::Inout, Some(LefPinUse::Ground)),
        _ if port.strip_prefix("OUT").is_some_and(|k| k.chars().all(|c| c.is_ascii_digit())) => (LefPinDirection::Output { tristate: false }, None),
        _ => (LefPinDirection::Input, None),
    }
}

/// The top cell's rectangle under each label of `port`: the smallest on the label's metal that holds the label's point.
pub fn pin_shapes(cell: &str, top: &Drawing, port: &str) -> Result<Vec<(Layer, Rect)>, String> {
    let mut shapes = Vec::new();
    for label in top.labels.iter().filter(|l| l.text == port) {
        if !tech::METALS.contains(&label.layer) {
            return Err(format!("{cell}: port {port} is labelled on {}, which is no metal", label.layer.name));
        }
        let point = Rect::new(label.x, label.y, label.x, label.y);
        let under = top.shapes.iter().filter(|(layer, r)| *layer == label.layer && r.contains(&point)).map(|(_, r)| *r).min_by_key(Rect::area);
        let under = under.ok_or_else(|| format!("{cell}: the label of port {port} at ({}, {}) um is on no {} rectangle of the top cell", um(label.x), um(label.y), label.layer.name))?;
        if !shapes.contains(&(label.layer, under)) {
            shapes.push((label.layer, under));
        }
    }
    if shapes.is_empty() {
        return Err(format!("{cell}: port {port} has no label in the top cell, so its LEF pin would have no shape"));
    }
    Ok(shapes)
}

/// `outer` less every hole, as rectangles.
fn cut(outer: Rect, holes: &[Rect]) -> Vec<Rect> {
    let mut pieces = vec![outer];
    for hole in holes {
        let mut next = Vec::new();
        for piece in pieces {
            if !piece.overlaps(hole) {
                next.push(piece);
                continue;
            }
            // Below and above the hole across the piece, then left and right of it
            let (y0, y1) = (hole.y0.max(piece.y0), hole.y1.min(piece.y1));
            if piece.y0 < y0 {
                next.push(Rect::new(piece.x0, piece.y0, piece.x1, y0));
            }
            if y1 < piece.y1 {
                next.push(Rect::new(piece.x0, y1, piece.x1, piece.y1));
            }
            if piece.x0 < hole.x0 {
                next.push(Rect::new(piece.x0, y0, hole.x0, y1));
            }
            if hole.x1 < piece.x1 {
                next.push(Rect::new(hole.x1, y0, piece.x1, y1));
            }
        }
        pieces = next;
    }
    pieces
}

/// The macro of `cell` from its drawn `layout`, in a library of its own.
pub fn library(r: &Rules, cell: &Cell, layout: &Layout) -> Result<LefLibrary, String> {
    if layout.top != cell.name {
        return Err(format!("{}: the layout given for its LEF is that of {}", cell.name, layout.top));
    }
    let top = layout.cells.get(&layout.top).ok_or_else(|| format!("{}: its layout has no top cell", cell.name))?;
    let outline = block::extent(&layout.cells, &layout.top)?;

    // Pins in port order
    let mut pins = Vec::new();
    let mut pinned: Vec<(Layer, Rect)> = Vec::new();
    for port in &cell.ports {
        let shapes = pin_shapes(&cell.name, top, port)?;
        let (direction, use_) = direction(port);
        pins.push(LefPin { name: port.clone(), direction: Some(direction), use_, ports: vec![LefPort { class: None, layers: by_layer(&shapes) }], ..Default::default() });
        pinned.extend(shapes);
    }

    // Each metal's extent, less the pins on it and a spacing around them
    let flat = layout.flat()?;
    let mut obs = Vec::new();
    for metal in tech::METALS {
        let Some(extent) = flat.iter().filter(|(layer, _)| *layer == metal).map(|(_, r)| *r).reduce(|a, b| a.union(&b)) else { continue };
        let mut holes = Vec::new();
        for (_, pin) in pinned.iter().filter(|(layer, _)| *layer == metal) {
            let space = r.metal_space(metal).ok_or_else(|| format!("{}: a pin is on {}, which has no spacing rule in the technology table", cell.name, metal.name))?;
            holes.push(pin.grow(space));
        }
        let pieces: Vec<(Layer, Rect)> = cut(extent, &holes).into_iter().map(|piece| (metal, piece)).collect();
        obs.extend(by_layer(&pieces));
    }

    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: None, orient: Unsupported });
    lef_macro.origin = Some(LefPoint::new(microns(-outline.x0), microns(-outline.y0)));
    lef_macro.size = Some((microns(outline.width()), microns(outline.height())));
    lef_macro.pins = pins;
    lef_macro.obs = obs;

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    let database = LefDbuPerMicron::try_new(LefDecimal::from(1000)).map_err(|e| format!("{}: LEF units: {e:?}", cell.name))?;
    lib.units = Some(LefUnits { database_microns: Some(database), ..Default::default() });
    lib.macros.push(lef_macro);
    Ok(lib)
}

/// The LEF file of `cell`, headed by a note naming its writer.
pub fn text(r: &Rules, cell: &Cell, layout: &Layout) -> Result<String, String> {
    let body = library(r, cell, layout)?.to_string().map_err(|e| format!("{}: cannot write its LEF: {e:?}", cell.name))?;
    // lef21 0.2 ends the MACRO line with a semicolon, which LEF does not have and lef21's own reader refuses, so it
    // is taken off here.
    let body = body.replacen(&format!("MACRO {} ; \n", cell.name), &format!("MACRO {}\n", cell.name), 1);
    Ok(format!("# {}: written by kedcol's LEF writer from its layout and description; do not edit\n{body}", cell.name))
}

pub fn write(r: &Rules, cell: &Cell, layout: &Layout, path: &Path) -> Result<(), String> {
    std::fs::write(path, text(r, cell, layout)?).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_hole_in_the_middle_leaves_four_pieces_of_the_rest() {
        let outer = Rect::new(0, 0, 100, 100);
        let pieces = cut(outer, &[Rect::new(40, 40, 60, 60)]);
        assert_eq!(pieces.len(), 4);
        assert_eq!(pieces.iter().map(Rect::area).sum::<i64>(), 100 * 100 - 20 * 20);
        assert!(pieces.iter().all(|p| !p.overlaps(&Rect::new(40, 40, 60, 60)) && outer.contains(p)));
    }

    #[test]
    fn a_hole_over_the_edge_is_clipped() {
        let pieces = cut(Rect::new(0, 0, 100, 100), &[Rect::new(-10, 20, 30, 40), Rect::new(90, 90, 120, 120)]);
        assert_eq!(pieces.iter().map(Rect::area).sum::<i64>(), 100 * 100 - 30 * 20 - 10 * 10);
    }

    #[test]
    fn outputs_and_supplies_have_their_directions() {
        assert_eq!(direction("OUT").0, LefPinDirection::Output { tristate: false });
        assert_eq!(direction("OUT12").0, LefPinDirection::Output { tristate: false });
        assert_eq!(direction("OUTB").0, LefPinDirection::Input);
        assert_eq!(direction("VDD"), (LefPinDirection::Inout, Some(LefPinUse::Power)));
        assert_eq!(direction("VSS"), (LefPinDirection::Inout, Some(LefPinUse::Ground)));
        assert_eq!(direction("VREF"), (LefPinDirection::Input, None));
    }
}
