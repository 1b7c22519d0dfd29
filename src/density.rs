//! Each metal's share of a built cell: the area its rectangles cover, each point once, over the cell's box. The cell
//! is flattened through references that only move what they place, and a rotated, reflected or magnified reference
//! is refused, as is any shape other than a rectangle. The union is swept over x with the covered y intervals
//! merged, exact in square nanometres.

use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};

use crate::check::{self, Flat, Index};
use crate::layout::geometry::Rect;
use crate::outline;
use crate::tech::{self, Layer};

/// One metal's cover of a cell's box and the kit's bound on it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Share {
    pub layer: Layer,
    pub covered_nm2: i128,
    pub box_nm2: i128,
    pub max_percent: i64,
}

impl Share {
    pub fn percent(&self) -> f64 {
        self.covered_nm2 as f64 * 100.0 / self.box_nm2 as f64
    }

    /// More than the kit allows, decided on the integer areas.
    pub fn over(&self) -> bool {
        self.covered_nm2 * 100 > self.max_percent as i128 * self.box_nm2
    }
}

/// A cell's share of each metal, in the order of the kit's density rules.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Density {
    pub cell: String,
    pub shares: Vec<Share>,
}

/// The area covered by `rects`, overlaps counted once.
pub fn union_area(rects: &[Rect]) -> i128 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut by_left: Vec<&Rect> = rects.iter().filter(|r| r.width() > 0 && r.height() > 0).collect();
    by_left.sort_unstable_by_key(|r| r.x0);

    let mut active: Vec<&Rect> = Vec::new();
    let mut next = 0;
    let mut area = 0;
    for slab in xs.windows(2) {
        let (x, x_next) = (slab[0], slab[1]);
        active.retain(|r| r.x1 > x);
        while next < by_left.len() && by_left[next].x0 <= x {
            active.push(by_left[next]);
            next += 1;
        }

        // Covered length of the slab
        let mut spans: Vec<(i64, i64)> = active.iter().map(|r| (r.y0, r.y1)).collect();
        spans.sort_unstable();
        let (mut covered, mut reach) = (0i128, i64::MIN);
        for (y0, y1) in spans {
            let from = y0.max(reach);
            if y1 > from {
                covered += (y1 - from) as i128;
            }
            reach = reach.max(y1);
        }
        area += covered * (x_next - x) as i128;
    }
    area
}

/// The share of each metal of `cell`, a top cell of `lib` in nanometre database units.
pub fn of_library(lib: &GdsLibrary, cell: &str, source: &str) -> Result<Density, String> {
    let index = Index::of(lib).map_err(|e| format!("{source}: {e}"))?;
    if (index.db_um - 1e-3).abs() > 1e-12 {
        return Err(format!("{source}: database unit of {} m, not the nanometre that kedcol writes", lib.units.db_unit()));
    }
    if !index.tops.contains(&cell) {
        return Err(format!("{source}: {cell} is not a top cell of the file"));
    }
    let layers = tech::DENSITY_MAX_PERCENT.map(|(layer, _)| layer);
    let mut rects = vec![Vec::new(); layers.len()];
    flatten(&index, cell, (0, 0), &layers, &mut rects).map_err(|e| format!("{source}: {e}"))?;

    // The box is read after flattening, so that a placement that does more than move its cell is refused here first.
    let extent = Flat::extent_of(&index, cell).map_err(|e| format!("{source}: {e}"))?;
    let [x0, y0, x1, y1] = extent.ok_or_else(|| format!("{source}: {cell} has no shapes"))?;
    let box_nm2 = (x1 - x0) as i128 * (y1 - y0) as i128;
    Ok(Density { cell: cell.to_string(), shares: shares(&rects, box_nm2) })
}

/// Each metal's share of a box of `box_nm2`, from its rectangles in the order of the kit's density rules.
pub fn shares(rects: &[Vec<Rect>], box_nm2: i128) -> Vec<Share> {
    tech::DENSITY_MAX_PERCENT.iter().zip(rects).map(|(&(layer, max_percent), on_layer)| Share { layer, covered_nm2: union_area(on_layer), box_nm2, max_percent }).collect()
}

/// The share of each metal of `cell` from CELL.gds in `dir`.
pub fn load(dir: &Path, cell: &str) -> Result<Density, String> {
    let path = outline::built(dir, cell)?;
    of_library(&check::load(&path)?, cell, &path.display().to_string())
}

/// The rectangles of `name` and of everything it places, moved by `at`, on each of `layers`.
fn flatten(index: &Index, name: &str, at: (i64, i64), layers: &[Layer], rects: &mut [Vec<Rect>]) -> Result<(), String> {
    let structure = index.structs.get(name).ok_or_else(|| format!("structure {name} is placed but not in the file"))?;
    for elem in &structure.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let rect = rectangle(&b.xy).map_err(|e| format!("{name}: boundary on {}/{}: {e}", b.layer, b.datatype))?;
                if let Some(k) = layers.iter().position(|l| l.gds == (b.layer, b.datatype)) {
                    rects[k].push(rect.shift(at.0, at.1));
                }
            }
            GdsElement::GdsTextElem(_) => {}
            GdsElement::GdsPath(p) => return Err(format!("{name}: a path on {}/{}; only rectangles are read", p.layer, p.datatype)),
            GdsElement::GdsBox(b) => return Err(format!("{name}: a box on {}/{}; only rectangles are read", b.layer, b.boxtype)),
            GdsElement::GdsNode(n) => return Err(format!("{name}: a node on {}/{}; only rectangles are read", n.layer, n.nodetype)),
            GdsElement::GdsStructRef(r) => {
                moves_only(&r.strans).map_err(|e| format!("{name}: reference to {}: {e}", r.name))?;
                flatten(index, &r.name, (at.0 + r.xy.x as i64, at.1 + r.xy.y as i64), layers, rects)?;
            }
            GdsElement::GdsArrayRef(r) => {
                moves_only(&r.strans).map_err(|e| format!("{name}: array of {}: {e}", r.name))?;
                for place in check::array_places(r).map_err(|e| format!("{name}: array of {}: {e}", r.name))? {
                    let (dx, dy) = place.apply((0, 0));
                    flatten(index, &r.name, (at.0 + dx, at.1 + dy), layers, rects)?;
                }
            }
        }
    }
    Ok(())
}

/// A placement that does more than move its cell is refused rather than guessed at.
fn moves_only(strans: &Option<GdsStrans>) -> Result<(), String> {
    let Some(s) = strans else { return Ok(()) };
    if s.reflected {
        return Err("a reflection; only placements that move a cell are read".into());
    }
    if let Some(angle) = s.angle.filter(|a| *a != 0.0) {
        return Err(format!("a rotation by {angle} degrees; only placements that move a cell are read"));
    }
    if let Some(mag) = s.mag.filter(|m| *m != 1.0) {
        return Err(format!("a magnification of {mag}; only placements that move a cell are read"));
    }
    Ok(())
}

/// The rectangle of a boundary: four distinct corners joined by horizontal and vertical edges, and the first again.
fn rectangle(xy: &[GdsPoint]) -> Result<Rect, String> {
    let points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    let not = || {
        let shown: Vec<String> = points.iter().take(8).map(|(x, y)| format!("({x}, {y})")).collect();
        let more = if points.len() > 8 { " .." } else { "" };
        Err(format!("not a rectangle: {}{more}", shown.join(" ")))
    };
    if points.len() != 5 || points[0] != points[4] {
        return not();
    }
    let corners = &points[..4];
    let (xs, ys) = (corners.iter().map(|p| p.0), corners.iter().map(|p| p.1));
    let rect = Rect::new(xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0));
    let distinct = (0..4).all(|i| (i + 1..4).all(|j| corners[i] != corners[j]));
    let on_corners = corners.iter().all(|p| (p.0 == rect.x0 || p.0 == rect.x1) && (p.1 == rect.y0 || p.1 == rect.y1));
    let axis_aligned = (0..4).all(|k| {
        let (a, b) = (corners[k], corners[(k + 1) % 4]);
        a.0 == b.0 || a.1 == b.1
    });
    if distinct && on_corners && axis_aligned {
        Ok(rect)
    } else {
        not()
    }
}
