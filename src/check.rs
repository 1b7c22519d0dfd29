//! The ring check: reads a written GDS back with gds21 and finds every transistor that is not inside a closed
//! tap ring of its type (a p+ tap ring around NMOS, an n+ tap ring in n-well around PMOS).
//!
//! A transistor is a connected piece of diffusion that overlaps poly; it is PMOS where it overlaps n-well.
//! A p+ tap is tap under psdm outside n-well, an n+ tap is tap under nsdm inside n-well. A diffusion is inside
//! a closed ring when it lies in a bounded hole of the union of that tap, decided exactly on the grid of every
//! drawn x and y coordinate. A file that cannot be read, or holds anything the check does not understand on
//! the layers it reads, is an error and never a pass.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsError, GdsLibrary, GdsPoint, GdsStrans};

use crate::tech::{self, Layer};

/// The layers the check reads, each one bit of a grid cell's cover; every other layer is passed over.
const CHECKED: [Layer; 6] = [tech::DIFF, tech::TAP, tech::POLY, tech::NSDM, tech::PSDM, tech::NWELL];
const DIFF: u8 = 1 << 0;
const TAP: u8 = 1 << 1;
const POLY: u8 = 1 << 2;
const NSDM: u8 = 1 << 3;
const PSDM: u8 = 1 << 4;
const NWELL: u8 = 1 << 5;

/// Beyond these the check refuses rather than run out of memory on a garbled or huge file.
const MAX_POLYGONS: usize = 20_000_000;
const MAX_GRID_CELLS: usize = 200_000_000;

/// The kind of a transistor, from the well it sits in.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Mos {
    Nmos,
    Pmos,
}

impl Mos {
    pub fn name(self) -> &'static str {
        match self {
            Mos::Nmos => "NMOS",
            Mos::Pmos => "PMOS",
        }
    }
    /// The tap whose ring must surround this kind.
    pub fn ring(self) -> Tap {
        match self {
            Mos::Nmos => Tap::P,
            Mos::Pmos => Tap::N,
        }
    }
}

/// The type of a tap: p+ in the substrate or n+ in n-well.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Tap {
    P,
    N,
}

impl Tap {
    pub fn name(self) -> &'static str {
        match self {
            Tap::P => "p+ tap",
            Tap::N => "n+ tap",
        }
    }
    fn article(self) -> &'static str {
        match self {
            Tap::P => "a",
            Tap::N => "an",
        }
    }
    fn other(self) -> Tap {
        match self {
            Tap::P => Tap::N,
            Tap::N => Tap::P,
        }
    }
    /// A tap under both implants is of neither type: a conflict is an opening, never a closure.
    fn covers(self, cover: u8) -> bool {
        let tap = cover & TAP != 0;
        let (n, p, well) = (cover & NSDM != 0, cover & PSDM != 0, cover & NWELL != 0);
        match self {
            Tap::P => tap && p && !n && !well,
            Tap::N => tap && n && !p && well,
        }
    }
}

/// One transistor the check looked at: a connected piece of diffusion under poly.
#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    /// The top structure it was found in.
    pub cell: String,
    pub mos: Mos,
    /// Bounding box of the diffusion in database units: x0, y0, x1, y1.
    pub bbox_db: [i64; 4],
    /// The same box in micrometres, as the finding prints it: "(x0, y0)-(x1, y1)".
    pub place_um: String,
    /// Inside a closed tap ring of its own type.
    pub enclosed: bool,
}

/// A transistor that is not inside a closed tap ring of its type.
#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub cell: String,
    pub mos: Mos,
    pub place_um: String,
    /// The whole line, e.g. "kedcol_unit_n: NMOS diffusion at (0.000, 0.000)-(3.770, 2.000) um is not inside a
    /// closed p+ tap ring".
    pub message: String,
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.message)
    }
}

/// What the check found in one file.
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    /// The file, or the name given to an in-memory library.
    pub source: PathBuf,
    /// The top structures, each checked flat.
    pub cells: Vec<String>,
    pub transistors: Vec<Transistor>,
    pub findings: Vec<Finding>,
}

impl Report {
    /// True only when at least one transistor was checked and none has a finding.
    pub fn passed(&self) -> bool {
        self.findings.is_empty() && !self.transistors.is_empty()
    }
}

/// Reads `path` with gds21 and checks every top structure. Err: the file is missing, garbled, or holds
/// something the check cannot decide (an unsupported element or reference).
pub fn check_file(path: &Path) -> Result<Report, String> {
    std::fs::metadata(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    // gds21 panics on some garbled records (an empty string, an impossible date); a panic is a garbled file.
    let loaded = catch_unwind(AssertUnwindSafe(|| GdsLibrary::load(path)));
    let lib = match loaded {
        Ok(Ok(lib)) => lib,
        Ok(Err(e)) => return Err(format!("{}: not a readable GDS file: {}", path.display(), gds_error(&e))),
        Err(_) => return Err(format!("{}: not a readable GDS file: the GDS reader failed on its records", path.display())),
    };
    check_library(&lib, path).map_err(|e| format!("{}: {e}", path.display()))
}

fn gds_error(e: &GdsError) -> String {
    let text = match e {
        GdsError::Parse { msg, bytepos, .. } => format!("{msg} at byte {bytepos}"),
        GdsError::Boxed(inner) => inner.to_string(),
        other => format!("{other:?}"),
    };
    text.chars().take(200).collect()
}

/// Checks a library already in memory; `source` names it in the report.
pub fn check_library(lib: &GdsLibrary, source: &Path) -> Result<Report, String> {
    let db_um = lib.units.db_unit() * 1e6;
    if !db_um.is_finite() || db_um <= 0.0 {
        return Err(format!("database unit of {} m cannot place anything", lib.units.db_unit()));
    }
    let mut structs = BTreeMap::new();
    for s in &lib.structs {
        if structs.insert(s.name.as_str(), s).is_some() {
            return Err(format!("structure {} is defined twice", s.name));
        }
    }
    let mut referenced = BTreeSet::new();
    for s in &lib.structs {
        for elem in &s.elems {
            let name = match elem {
                GdsElement::GdsStructRef(r) => &r.name,
                GdsElement::GdsArrayRef(r) => &r.name,
                _ => continue,
            };
            if !structs.contains_key(name.as_str()) {
                return Err(format!("structure {} places {name}, which is not in the file", s.name));
            }
            referenced.insert(name.as_str());
        }
    }
    let tops: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).filter(|n| !referenced.contains(n)).collect();

    let mut report = Report { source: source.to_path_buf(), cells: Vec::new(), transistors: Vec::new(), findings: Vec::new() };
    let mut reached = BTreeSet::new();
    for top in &tops {
        let mut flat = Flat { structs: &structs, polygons: Vec::new(), stack: Vec::new(), reached: &mut reached };
        flat.visit(top, Xform::IDENTITY)?;
        let polygons = flat.polygons;
        let (transistors, findings) = check_cell(top, &polygons, db_um)?;
        report.cells.push(top.to_string());
        report.transistors.extend(transistors);
        report.findings.extend(findings);
    }
    // Only a reference cycle leaves a structure out of every top, and then nothing of it was checked.
    if let Some(s) = lib.structs.iter().find(|s| !reached.contains(s.name.as_str())) {
        return Err(format!("structure {} is in a reference cycle", s.name));
    }
    Ok(report)
}

/// A placement: p' = m p + t, with m a rotation by quarter turns, possibly after a reflection.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Xform {
    m: [i64; 4],
    t: (i64, i64),
}

impl Xform {
    const IDENTITY: Xform = Xform { m: [1, 0, 0, 1], t: (0, 0) };

    fn apply(&self, (x, y): (i64, i64)) -> (i64, i64) {
        (self.m[0] * x + self.m[1] * y + self.t.0, self.m[2] * x + self.m[3] * y + self.t.1)
    }

    /// This placement applied after `inner`.
    fn after(&self, inner: &Xform) -> Xform {
        let [a, b, c, d] = self.m;
        let [e, f, g, h] = inner.m;
        Xform { m: [a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h], t: self.apply(inner.t) }
    }

    /// GDS order: reflect about x, then rotate counter-clockwise, then move to `origin`.
    fn of(strans: &Option<GdsStrans>, origin: (i64, i64)) -> Result<Xform, String> {
        let Some(s) = strans else {
            return Ok(Xform { m: [1, 0, 0, 1], t: origin });
        };
        if let Some(mag) = s.mag {
            if (mag - 1.0).abs() > 1e-9 {
                return Err(format!("magnification {mag}; the check reads magnification 1 only"));
            }
        }
        if s.abs_angle {
            return Err("an absolute angle; the check reads relative rotations only".into());
        }
        let angle = s.angle.unwrap_or(0.0);
        let turns = (angle / 90.0).round();
        if !angle.is_finite() || (angle - 90.0 * turns).abs() > 1e-9 {
            return Err(format!("rotation by {angle} degrees; the check reads quarter turns only"));
        }
        let r = match (turns as i64).rem_euclid(4) {
            0 => [1, 0, 0, 1],
            1 => [0, -1, 1, 0],
            2 => [-1, 0, 0, -1],
            _ => [0, 1, -1, 0],
        };
        let m = if s.reflected { [r[0], -r[1], r[2], -r[3]] } else { r };
        Ok(Xform { m, t: origin })
    }
}

fn pt(p: &GdsPoint) -> (i64, i64) {
    (p.x as i64, p.y as i64)
}

/// A rectilinear polygon on one checked layer, in the top's coordinates.
struct Polygon {
    bit: u8,
    points: Vec<(i64, i64)>,
}

struct Flat<'a> {
    structs: &'a BTreeMap<&'a str, &'a gds21::GdsStruct>,
    polygons: Vec<Polygon>,
    stack: Vec<String>,
    reached: &'a mut BTreeSet<String>,
}

impl Flat<'_> {
    fn visit(&mut self, name: &str, at: Xform) -> Result<(), String> {
        if self.stack.iter().any(|n| n == name) {
            return Err(format!("structure {name} places itself through {}", self.stack.join(" > ")));
        }
        let s = *self.structs.get(name).ok_or_else(|| format!("structure {name} is placed but not in the file"))?;
        self.reached.insert(name.to_string());
        self.stack.push(name.to_string());
        for elem in &s.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let Some(bit) = bit_of((b.layer, b.datatype)) else { continue };
                    let points = rectilinear(&b.xy).map_err(|e| format!("{name}: boundary on {}: {e}", layer_name(bit)))?;
                    self.push(Polygon { bit, points: points.into_iter().map(|p| at.apply(p)).collect() })?;
                }
                GdsElement::GdsTextElem(_) => {}
                GdsElement::GdsPath(p) => unread(name, "a path", (p.layer, p.datatype))?,
                GdsElement::GdsBox(b) => unread(name, "a box", (b.layer, b.boxtype))?,
                GdsElement::GdsNode(n) => unread(name, "a node", (n.layer, n.nodetype))?,
                GdsElement::GdsStructRef(r) => {
                    let place = Xform::of(&r.strans, pt(&r.xy)).map_err(|e| format!("{name}: reference to {}: {e}", r.name))?;
                    self.visit(&r.name, at.after(&place))?;
                }
                GdsElement::GdsArrayRef(r) => {
                    let bad = |e: String| format!("{name}: array of {}: {e}", r.name);
                    if r.cols < 1 || r.rows < 1 {
                        return Err(bad(format!("{} columns by {} rows", r.cols, r.rows)));
                    }
                    let (cols, rows) = (r.cols as i64, r.rows as i64);
                    let origin = pt(&r.xy[0]);
                    let (cx, cy) = (pt(&r.xy[1]).0 - origin.0, pt(&r.xy[1]).1 - origin.1);
                    let (rx, ry) = (pt(&r.xy[2]).0 - origin.0, pt(&r.xy[2]).1 - origin.1);
                    if cx % cols != 0 || cy % cols != 0 || rx % rows != 0 || ry % rows != 0 {
                        return Err(bad("a pitch off the database grid".into()));
                    }
                    let rotation = Xform::of(&r.strans, (0, 0)).map_err(bad)?;
                    for j in 0..rows {
                        for i in 0..cols {
                            let t = (origin.0 + i * cx / cols + j * rx / rows, origin.1 + i * cy / cols + j * ry / rows);
                            let place = Xform { m: rotation.m, t };
                            self.visit(&r.name, at.after(&place))?;
                        }
                    }
                }
            }
        }
        self.stack.pop();
        Ok(())
    }

    fn push(&mut self, polygon: Polygon) -> Result<(), String> {
        if self.polygons.len() >= MAX_POLYGONS {
            return Err(format!("more than {MAX_POLYGONS} polygons on the checked layers flat; too large to check"));
        }
        self.polygons.push(polygon);
        Ok(())
    }
}

fn bit_of(gds: (i16, i16)) -> Option<u8> {
    CHECKED.iter().position(|l| l.gds == gds).map(|i| 1 << i)
}

fn layer_name(bit: u8) -> String {
    let layer = CHECKED[bit.trailing_zeros() as usize];
    format!("{} ({}/{})", layer.name, layer.gds.0, layer.gds.1)
}

/// Paths, boxes and nodes on a checked layer are refused rather than guessed at; elsewhere they do not matter.
fn unread(cell: &str, what: &str, gds: (i16, i16)) -> Result<(), String> {
    match bit_of(gds) {
        Some(bit) => Err(format!("{cell}: {what} on {}; the check reads boundaries only", layer_name(bit))),
        None => Ok(()),
    }
}

/// The vertices of a boundary whose every edge is horizontal or vertical, without the closing point.
fn rectilinear(xy: &[GdsPoint]) -> Result<Vec<(i64, i64)>, String> {
    let mut points: Vec<(i64, i64)> = Vec::with_capacity(xy.len());
    for p in xy {
        let p = pt(p);
        if points.last() != Some(&p) {
            points.push(p);
        }
    }
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    if points.len() < 4 {
        return Err(format!("{} distinct vertices, too few for a rectilinear polygon", points.len()));
    }
    for k in 0..points.len() {
        let (a, b) = (points[k], points[(k + 1) % points.len()]);
        if a.0 != b.0 && a.1 != b.1 {
            return Err(format!("edge ({}, {})-({}, {}) is neither horizontal nor vertical", a.0, a.1, b.0, b.1));
        }
    }
    Ok(points)
}

/// The compressed grid: cell (i, j) spans xs[i]..xs[i+1] by ys[j]..ys[j+1]; `cover` holds its layer bits.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    nx: usize,
    ny: usize,
    cover: Vec<u8>,
}

impl Grid {
    fn new(polygons: &[Polygon]) -> Result<Grid, String> {
        let mut xs: Vec<i64> = polygons.iter().flat_map(|p| p.points.iter().map(|q| q.0)).collect();
        let mut ys: Vec<i64> = polygons.iter().flat_map(|p| p.points.iter().map(|q| q.1)).collect();
        // One empty cell all round, so that the flood starts outside every shape.
        for v in [&mut xs, &mut ys] {
            let (lo, hi) = (v.iter().min().copied().unwrap_or(0), v.iter().max().copied().unwrap_or(0));
            v.push(lo - 1);
            v.push(hi + 1);
            v.sort_unstable();
            v.dedup();
        }
        let (nx, ny) = (xs.len() - 1, ys.len() - 1);
        if nx.saturating_mul(ny) > MAX_GRID_CELLS {
            return Err(format!("a grid of {nx} by {ny} cells; too large to check exactly"));
        }
        let mut grid = Grid { xs, ys, nx, ny, cover: vec![0; nx * ny] };
        for polygon in polygons {
            grid.fill(polygon);
        }
        Ok(grid)
    }

    fn ix(&self, x: i64) -> usize {
        self.xs.binary_search(&x).expect("every vertex x is a grid line")
    }

    fn iy(&self, y: i64) -> usize {
        self.ys.binary_search(&y).expect("every vertex y is a grid line")
    }

    /// Scanline fill by non-zero winding, one grid row at a time.
    fn fill(&mut self, polygon: &Polygon) {
        let n = polygon.points.len();
        let edges: Vec<(i64, i64, i64, i32)> = (0..n)
            .filter_map(|k| {
                let (a, b) = (polygon.points[k], polygon.points[(k + 1) % n]);
                (a.0 == b.0 && a.1 != b.1).then(|| (a.0, a.1.min(b.1), a.1.max(b.1), if b.1 > a.1 { 1 } else { -1 }))
            })
            .collect();
        let y_lo = polygon.points.iter().map(|p| p.1).min().unwrap_or(0);
        let y_hi = polygon.points.iter().map(|p| p.1).max().unwrap_or(0);
        let mut crossings: Vec<(i64, i32)> = Vec::new();
        for j in self.iy(y_lo)..self.iy(y_hi) {
            let (row_lo, row_hi) = (self.ys[j], self.ys[j + 1]);
            crossings.clear();
            crossings.extend(edges.iter().filter(|e| e.1 <= row_lo && e.2 >= row_hi).map(|e| (e.0, e.3)));
            crossings.sort_unstable();
            let mut winding = 0;
            for k in 0..crossings.len() {
                winding += crossings[k].1;
                if winding != 0 && k + 1 < crossings.len() {
                    for i in self.ix(crossings[k].0)..self.ix(crossings[k + 1].0) {
                        self.cover[j * self.nx + i] |= polygon.bit;
                    }
                }
            }
        }
    }

    /// Cells reachable from outside without crossing `tap`. Diagonal steps count: a ring joined only at a
    /// corner point is not closed.
    fn flood(&self, tap: Tap) -> Vec<bool> {
        let mut reached = vec![false; self.cover.len()];
        let mut stack = vec![0usize];
        reached[0] = true;
        while let Some(c) = stack.pop() {
            let (i, j) = ((c % self.nx) as i64, (c / self.nx) as i64);
            for dj in -1..=1 {
                for di in -1..=1 {
                    let (ni, nj) = (i + di, j + dj);
                    if ni < 0 || nj < 0 || ni >= self.nx as i64 || nj >= self.ny as i64 {
                        continue;
                    }
                    let n = nj as usize * self.nx + ni as usize;
                    if !reached[n] && !tap.covers(self.cover[n]) {
                        reached[n] = true;
                        stack.push(n);
                    }
                }
            }
        }
        reached
    }

    /// The connected pieces of diffusion (edge-connected), each as its list of cells.
    fn diffusions(&self) -> Vec<Vec<usize>> {
        let mut seen = vec![false; self.cover.len()];
        let mut pieces = Vec::new();
        for start in 0..self.cover.len() {
            if seen[start] || self.cover[start] & DIFF == 0 {
                continue;
            }
            seen[start] = true;
            let mut piece = Vec::new();
            let mut stack = vec![start];
            while let Some(c) = stack.pop() {
                piece.push(c);
                let (i, j) = (c % self.nx, c / self.nx);
                let mut next = Vec::with_capacity(4);
                if i > 0 {
                    next.push(c - 1);
                }
                if i + 1 < self.nx {
                    next.push(c + 1);
                }
                if j > 0 {
                    next.push(c - self.nx);
                }
                if j + 1 < self.ny {
                    next.push(c + self.nx);
                }
                for n in next {
                    if !seen[n] && self.cover[n] & DIFF != 0 {
                        seen[n] = true;
                        stack.push(n);
                    }
                }
            }
            pieces.push(piece);
        }
        pieces
    }
}

/// Every transistor of one flattened top, and a finding for each one outside a closed ring of its type.
fn check_cell(cell: &str, polygons: &[Polygon], db_um: f64) -> Result<(Vec<Transistor>, Vec<Finding>), String> {
    let grid = Grid::new(polygons)?;
    let p_reach = grid.flood(Tap::P);
    let n_reach = grid.flood(Tap::N);
    let reach = |tap: Tap| match tap {
        Tap::P => &p_reach,
        Tap::N => &n_reach,
    };
    // In a bounded hole: not reached from outside and not under the tap itself.
    let inside = |tap: Tap, cells: &[usize]| cells.iter().all(|&c| !reach(tap)[c] && !tap.covers(grid.cover[c]));
    let decimals = (-db_um.log10()).ceil().clamp(3.0, 9.0) as usize;
    let um = |v: i64| format!("{:.*}", decimals, v as f64 * db_um);

    let mut transistors = Vec::new();
    let mut findings = Vec::new();
    for piece in grid.diffusions() {
        if !piece.iter().any(|&c| grid.cover[c] & POLY != 0) {
            continue;
        }
        let mos = if piece.iter().any(|&c| grid.cover[c] & NWELL != 0) { Mos::Pmos } else { Mos::Nmos };
        let (mut i0, mut j0, mut i1, mut j1) = (usize::MAX, usize::MAX, 0, 0);
        for &c in &piece {
            let (i, j) = (c % grid.nx, c / grid.nx);
            (i0, j0, i1, j1) = (i0.min(i), j0.min(j), i1.max(i + 1), j1.max(j + 1));
        }
        let bbox_db = [grid.xs[i0], grid.ys[j0], grid.xs[i1], grid.ys[j1]];
        let place_um = format!("({}, {})-({}, {})", um(bbox_db[0]), um(bbox_db[1]), um(bbox_db[2]), um(bbox_db[3]));
        let ring = mos.ring();
        let enclosed = inside(ring, &piece);
        if !enclosed {
            let mut message = format!("{cell}: {} diffusion at {place_um} um is not inside a closed {} ring", mos.name(), ring.name());
            if piece.iter().any(|&c| ring.covers(grid.cover[c])) {
                message.push_str(&format!("; it overlaps the {}", ring.name()));
            }
            if inside(ring.other(), &piece) {
                let other = ring.other();
                message.push_str(&format!("; {} {} ring surrounds it", other.article(), other.name()));
            }
            findings.push(Finding { cell: cell.to_string(), mos, place_um: place_um.clone(), message });
        }
        transistors.push(Transistor { cell: cell.to_string(), mos, bbox_db, place_um, enclosed });
    }
    Ok((transistors, findings))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rect(bit: u8, x0: i64, y0: i64, x1: i64, y1: i64) -> Polygon {
        Polygon { bit, points: vec![(x0, y0), (x1, y0), (x1, y1), (x0, y1)] }
    }

    #[test]
    fn quarter_turns_compose() {
        let s = GdsStrans { angle: Some(90.0), ..Default::default() };
        let r = Xform::of(&Some(s), (10, 0)).unwrap();
        assert_eq!(r.apply((1, 0)), (10, 1));
        let f = Xform::of(&Some(GdsStrans { reflected: true, ..Default::default() }), (0, 0)).unwrap();
        assert_eq!(r.after(&f).apply((0, 1)), (11, 0));
    }

    #[test]
    fn an_l_shaped_polygon_fills_its_cells_only() {
        let l = Polygon { bit: TAP, points: vec![(0, 0), (20, 0), (20, 10), (10, 10), (10, 20), (0, 20)] };
        let grid = Grid::new(&[l]).unwrap();
        let covered: usize = grid.cover.iter().filter(|c| **c & TAP != 0).count();
        assert_eq!(covered, 3);
    }

    #[test]
    fn a_ring_joined_only_at_corners_is_open() {
        let ring = [
            rect(TAP | PSDM, 0, 0, 100, 10),
            rect(TAP | PSDM, 100, 10, 110, 100),
            rect(TAP | PSDM, 0, 100, 100, 110),
            rect(TAP | PSDM, -10, 10, 0, 100),
            rect(DIFF | POLY, 40, 40, 60, 60),
        ];
        let (_, findings) = check_cell("t", &ring, 1e-3).unwrap();
        assert_eq!(findings.len(), 1);
    }
}
