//! The GDS writer, on gds21: one structure per cell, references for subcells, port labels on metal.

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::layout::geometry::Drawing;
use crate::tech;

/// A fixed date, so that the same design writes the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let date = chrono::NaiveDate::from_ymd_opt(2026, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: date, accessed: date }
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

/// One cell as a GDS structure: its rectangles, labels and placed subcells.
pub fn structure(drawing: &Drawing) -> GdsStruct {
    let mut elems = Vec::new();
    for (layer, r) in &drawing.shapes {
        elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.gds.0,
            datatype: layer.gds.1,
            xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
            ..Default::default()
        }));
    }
    for label in &drawing.labels {
        elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.gds.0,
            texttype: tech::LABEL_DATATYPE,
            xy: point(label.x, label.y),
            ..Default::default()
        }));
    }
    for placed in &drawing.placed {
        elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: placed.cell.clone(),
            xy: point(placed.dx, placed.dy),
            ..Default::default()
        }));
    }
    GdsStruct { name: drawing.name.clone(), dates: fixed_dates(), elems }
}

/// The library of `top` and every cell it places, in nanometre database units.
pub fn library(top: &str, cells: &BTreeMap<String, Drawing>) -> Result<GdsLibrary, String> {
    let mut order = Vec::new();
    collect(top, cells, &mut order)?;
    let mut lib = GdsLibrary::new(top);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    lib.structs = order.iter().map(|name| structure(&cells[name])).collect();
    Ok(lib)
}

/// Subcells first, each once.
fn collect(name: &str, cells: &BTreeMap<String, Drawing>, order: &mut Vec<String>) -> Result<(), String> {
    if order.iter().any(|n| n == name) {
        return Ok(());
    }
    let drawing = cells.get(name).ok_or_else(|| format!("cell {name} is placed but not drawn"))?;
    for placed in &drawing.placed {
        collect(&placed.cell, cells, order)?;
    }
    order.push(name.to_string());
    Ok(())
}

pub fn write(top: &str, cells: &BTreeMap<String, Drawing>, path: &Path) -> Result<(), String> {
    library(top, cells)?.save(path).map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}
