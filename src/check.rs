//! The ring check: reads a written GDS back with gds21 and finds every transistor that is not inside a closed
//! tap ring of its type (a p+ tap ring around NMOS, an n+ tap ring in the PMOS's own n-well around PMOS).
//!
//! A transistor is a connected piece of diffusion that overlaps poly; it is PMOS where it overlaps n-well.
//! A p+ tap is tap under psdm outside n-well, an n+ tap is tap under nsdm inside n-well, and only n+ tap in the
//! connected n-well that holds a PMOS closes its ring. A diffusion is inside a closed ring when it lies in a bounded
//! hole of the union of that tap and overlaps no tap at all, decided exactly on the grid of every drawn x and y
//! coordinate. A file that cannot be read, or holds anything the check does not understand on the layers it reads,
//! is an error and never a pass.

use std::borrow::Borrow;
use std::cell::OnceCell;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsError, GdsLibrary, GdsPoint, GdsStrans};

use crate::layout::row::MATCHED_PREFIX;
use crate::tech::{self, Layer};

/// The layers the ring check reads, each one bit of a grid cell's cover; every other layer is passed over.
pub(crate) const CHECKED: [Layer; 6] = [tech::DIFF, tech::TAP, tech::POLY, tech::NSDM, tech::PSDM, tech::NWELL];
pub(crate) const DIFF: u16 = 1 << 0;
pub(crate) const TAP: u16 = 1 << 1;
pub(crate) const POLY: u16 = 1 << 2;
pub(crate) const NSDM: u16 = 1 << 3;
pub(crate) const PSDM: u16 = 1 << 4;
pub(crate) const NWELL: u16 = 1 << 5;

/// Beyond these a check refuses rather than run out of memory on a garbled or huge file. The ring check keeps
/// about 10 bytes a grid cell.
#[derive(Clone, Copy, Debug)]
pub(crate) struct Limits {
    pub polygons: usize,
    pub grid_cells: usize,
}

pub(crate) const LIMITS: Limits = Limits { polygons: 20_000_000, grid_cells: 100_000_000 };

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
    pub(crate) fn covers(self, cover: u16) -> bool {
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

/// Reads `path` with gds21. Err: the file is missing or garbled.
pub fn load(path: &Path) -> Result<GdsLibrary, String> {
    std::fs::metadata(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    // gds21 panics on some garbled records (an empty string, an impossible date); a panic is a garbled file.
    let loaded = catch_unwind(AssertUnwindSafe(|| GdsLibrary::load(path)));
    match loaded {
        Ok(Ok(lib)) => Ok(lib),
        Ok(Err(e)) => Err(format!("{}: not a readable GDS file: {}", path.display(), gds_error(&e))),
        Err(_) => Err(format!("{}: not a readable GDS file: the GDS reader failed on its records", path.display())),
    }
}

/// Reads `path` with gds21 and checks every top structure. Err: the file is missing, garbled, or holds
/// something the check cannot decide (an unsupported element or reference).
pub fn check_file(path: &Path) -> Result<Report, String> {
    let lib = load(path)?;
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
    check_library_within(lib, source, LIMITS)
}

pub(crate) fn check_library_within(lib: &GdsLibrary, source: &Path, limits: Limits) -> Result<Report, String> {
    let index = Index::of(lib)?;
    let mut report = Report { source: source.to_path_buf(), cells: Vec::new(), transistors: Vec::new(), findings: Vec::new() };
    for top in &index.tops {
        let flat = Flat::of(&index, top, &CHECKED, limits.polygons, false)?;
        let (transistors, findings) = check_cell(top, &flat.polygons, index.db_um, limits.grid_cells)?;
        report.cells.push(top.to_string());
        report.transistors.extend(transistors);
        report.findings.extend(findings);
    }
    Ok(report)
}

/// The structures of a library by name, its tops, and its database unit, once every reference is known to
/// resolve and no structure places itself.
pub(crate) struct Index<'a> {
    pub structs: BTreeMap<&'a str, &'a gds21::GdsStruct>,
    pub tops: Vec<&'a str>,
    pub db_um: f64,
}

impl<'a> Index<'a> {
    pub fn of(lib: &'a GdsLibrary) -> Result<Index<'a>, String> {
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
            for name in references(s) {
                if !structs.contains_key(name) {
                    return Err(format!("structure {} places {name}, which is not in the file", s.name));
                }
                referenced.insert(name);
            }
        }
        let tops: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).filter(|n| !referenced.contains(n)).collect();
        let index = Index { structs, tops, db_um };

        // Every structure is reached from a top without placing itself
        let mut done = BTreeSet::new();
        for top in &index.tops {
            index.walk(top, &mut Vec::new(), &mut done)?;
        }
        if let Some(s) = lib.structs.iter().find(|s| !done.contains(s.name.as_str())) {
            return Err(format!("structure {} is in a reference cycle", s.name));
        }
        Ok(index)
    }

    fn walk(&self, name: &'a str, stack: &mut Vec<&'a str>, done: &mut BTreeSet<&'a str>) -> Result<(), String> {
        if stack.contains(&name) {
            return Err(format!("structure {name} places itself through {}", stack.join(" > ")));
        }
        if done.contains(name) {
            return Ok(());
        }
        stack.push(name);
        for child in references(self.structs[name]) {
            self.walk(child, stack, done)?;
        }
        stack.pop();
        done.insert(name);
        Ok(())
    }

    /// True when `name` is a matched row or places one, at any depth.
    pub fn holds_matched_row(&self, name: &str) -> bool {
        let mut seen = BTreeSet::new();
        let mut stack = vec![name];
        while let Some(n) = stack.pop() {
            if n.starts_with(MATCHED_PREFIX) {
                return true;
            }
            if seen.insert(n) {
                stack.extend(references(self.structs[n]));
            }
        }
        false
    }
}

fn references(s: &gds21::GdsStruct) -> impl Iterator<Item = &str> {
    s.elems.iter().filter_map(|elem| match elem {
        GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
        GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
        _ => None,
    })
}

/// A placement: p' = m p + t, with m a rotation by quarter turns, possibly after a reflection.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) struct Xform {
    m: [i64; 4],
    t: (i64, i64),
}

impl Xform {
    pub const IDENTITY: Xform = Xform { m: [1, 0, 0, 1], t: (0, 0) };

    pub fn apply(&self, (x, y): (i64, i64)) -> (i64, i64) {
        (self.m[0] * x + self.m[1] * y + self.t.0, self.m[2] * x + self.m[3] * y + self.t.1)
    }

    /// This placement applied after `inner`.
    fn after(&self, inner: &Xform) -> Xform {
        let [a, b, c, d] = self.m;
        let [e, f, g, h] = inner.m;
        Xform { m: [a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h], t: self.apply(inner.t) }
    }

    /// A box x0, y0, x1, y1 placed: quarter turns keep it a box.
    pub fn apply_box(&self, b: [i64; 4]) -> [i64; 4] {
        let (p, q) = (self.apply((b[0], b[1])), self.apply((b[2], b[3])));
        [p.0.min(q.0), p.1.min(q.1), p.0.max(q.0), p.1.max(q.1)]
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

/// A rectilinear polygon on one read layer, in the top's coordinates, with its bounding box.
pub(crate) struct Polygon {
    pub bit: u16,
    pub points: Vec<(i64, i64)>,
    pub bbox: [i64; 4],
}

impl Polygon {
    fn new(bit: u16, points: Vec<(i64, i64)>) -> Polygon {
        let bbox = points.iter().fold([i64::MAX, i64::MAX, i64::MIN, i64::MIN], |b, p| [b[0].min(p.0), b[1].min(p.1), b[2].max(p.0), b[3].max(p.1)]);
        Polygon { bit, points, bbox }
    }
}

/// A top flattened: its polygons on the layers read, and every placement of a matched row with its box (the
/// extent of the row's boundaries on every layer) in the top's coordinates.
pub(crate) struct Flat<'a> {
    index: &'a Index<'a>,
    layers: &'a [Layer],
    max_polygons: usize,
    record_rows: bool,
    pub polygons: Vec<Polygon>,
    pub rows: Vec<(String, [i64; 4])>,
    extents: BTreeMap<String, Option<[i64; 4]>>,
}

impl<'a> Flat<'a> {
    /// `top` flattened on `layers`; with `record_rows`, the matched rows too.
    pub fn of(index: &'a Index<'a>, top: &str, layers: &'a [Layer], max_polygons: usize, record_rows: bool) -> Result<Flat<'a>, String> {
        let mut flat = Flat { index, layers, max_polygons, record_rows, polygons: Vec::new(), rows: Vec::new(), extents: BTreeMap::new() };
        flat.visit(top, Xform::IDENTITY)?;
        Ok(flat)
    }

    fn visit(&mut self, name: &str, at: Xform) -> Result<(), String> {
        let s = *self.index.structs.get(name).ok_or_else(|| format!("structure {name} is placed but not in the file"))?;
        if let Some(row) = name.strip_prefix(MATCHED_PREFIX).filter(|_| self.record_rows) {
            let extent = self.extent(name)?.ok_or_else(|| format!("matched row {row} ({name}) has no shapes"))?;
            self.rows.push((name.to_string(), at.apply_box(extent)));
        }
        for elem in &s.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let Some(bit) = self.bit_of((b.layer, b.datatype)) else { continue };
                    let points = rectilinear(&b.xy).map_err(|e| format!("{name}: boundary on {}: {e}", self.layer_name(bit)))?;
                    self.push(Polygon::new(bit, points.into_iter().map(|p| at.apply(p)).collect()))?;
                }
                GdsElement::GdsTextElem(_) => {}
                GdsElement::GdsPath(p) => self.unread(name, "a path", (p.layer, p.datatype))?,
                GdsElement::GdsBox(b) => self.unread(name, "a box", (b.layer, b.boxtype))?,
                GdsElement::GdsNode(n) => self.unread(name, "a node", (n.layer, n.nodetype))?,
                GdsElement::GdsStructRef(r) => {
                    let place = Xform::of(&r.strans, pt(&r.xy)).map_err(|e| format!("{name}: reference to {}: {e}", r.name))?;
                    self.visit(&r.name, at.after(&place))?;
                }
                GdsElement::GdsArrayRef(r) => {
                    for place in array_places(r).map_err(|e| format!("{name}: array of {}: {e}", r.name))? {
                        self.visit(&r.name, at.after(&place))?;
                    }
                }
            }
        }
        Ok(())
    }

    /// The box of every boundary of `name` and what it places, on any layer, in its own coordinates, without
    /// flattening anything.
    pub fn extent_of(index: &'a Index<'a>, name: &str) -> Result<Option<[i64; 4]>, String> {
        let mut flat = Flat { index, layers: &[], max_polygons: 0, record_rows: false, polygons: Vec::new(), rows: Vec::new(), extents: BTreeMap::new() };
        flat.extent(name)
    }

    /// The box of every boundary of `name` and what it places, on any layer, in its own coordinates.
    fn extent(&mut self, name: &str) -> Result<Option<[i64; 4]>, String> {
        if let Some(known) = self.extents.get(name) {
            return Ok(*known);
        }
        let s = self.index.structs[name];
        let mut all: Option<[i64; 4]> = None;
        let mut add = |b: [i64; 4]| all = Some(all.map_or(b, |a| [a[0].min(b[0]), a[1].min(b[1]), a[2].max(b[2]), a[3].max(b[3])]));
        for elem in &s.elems {
            match elem {
                GdsElement::GdsBoundary(b) if !b.xy.is_empty() => add(Polygon::new(0, b.xy.iter().map(pt).collect()).bbox),
                GdsElement::GdsStructRef(r) => {
                    let place = Xform::of(&r.strans, pt(&r.xy)).map_err(|e| format!("{name}: reference to {}: {e}", r.name))?;
                    if let Some(b) = self.extent(&r.name)? {
                        add(place.apply_box(b));
                    }
                }
                GdsElement::GdsArrayRef(r) => {
                    let inner = self.extent(&r.name)?;
                    for place in array_places(r).map_err(|e| format!("{name}: array of {}: {e}", r.name))? {
                        if let Some(b) = inner {
                            add(place.apply_box(b));
                        }
                    }
                }
                _ => {}
            }
        }
        self.extents.insert(name.to_string(), all);
        Ok(all)
    }

    fn push(&mut self, polygon: Polygon) -> Result<(), String> {
        if self.polygons.len() >= self.max_polygons {
            return Err(format!("more than {} polygons on the checked layers flat; too large to check", self.max_polygons));
        }
        self.polygons.push(polygon);
        Ok(())
    }

    fn bit_of(&self, gds: (i16, i16)) -> Option<u16> {
        self.layers.iter().position(|l| l.gds == gds).map(|i| 1 << i)
    }

    fn layer_name(&self, bit: u16) -> String {
        let layer = self.layers[bit.trailing_zeros() as usize];
        format!("{} ({}/{})", layer.name, layer.gds.0, layer.gds.1)
    }

    /// Paths, boxes and nodes on a read layer are refused rather than guessed at; elsewhere they do not matter.
    fn unread(&self, cell: &str, what: &str, gds: (i16, i16)) -> Result<(), String> {
        match self.bit_of(gds) {
            Some(bit) => Err(format!("{cell}: {what} on {}; the check reads boundaries only", self.layer_name(bit))),
            None => Ok(()),
        }
    }
}

/// The placement of every instance of an array reference.
pub(crate) fn array_places(r: &gds21::GdsArrayRef) -> Result<Vec<Xform>, String> {
    if r.cols < 1 || r.rows < 1 {
        return Err(format!("{} columns by {} rows", r.cols, r.rows));
    }
    let (cols, rows) = (r.cols as i64, r.rows as i64);
    let origin = pt(&r.xy[0]);
    let (cx, cy) = (pt(&r.xy[1]).0 - origin.0, pt(&r.xy[1]).1 - origin.1);
    let (rx, ry) = (pt(&r.xy[2]).0 - origin.0, pt(&r.xy[2]).1 - origin.1);
    if cx % cols != 0 || cy % cols != 0 || rx % rows != 0 || ry % rows != 0 {
        return Err("a pitch off the database grid".into());
    }
    let rotation = Xform::of(&r.strans, (0, 0))?;
    let mut places = Vec::new();
    for j in 0..rows {
        for i in 0..cols {
            let t = (origin.0 + i * cx / cols + j * rx / rows, origin.1 + i * cy / cols + j * ry / rows);
            places.push(Xform { m: rotation.m, t });
        }
    }
    Ok(places)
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
pub(crate) struct Grid {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    pub nx: usize,
    pub ny: usize,
    pub cover: Vec<u16>,
}

/// A window of grid cells: columns i0..i1 and rows j0..j1.
#[derive(Clone, Copy, Debug)]
pub(crate) struct Cells {
    pub i0: usize,
    pub j0: usize,
    pub i1: usize,
    pub j1: usize,
}

impl Grid {
    /// The grid of `polygons`, or of their parts inside `clip`; the edges of each of `marks` are grid lines too.
    /// Without `clip`, one empty cell all round, so that a flood starts outside every shape.
    pub fn new<P: Borrow<Polygon>>(polygons: &[P], clip: Option<[i64; 4]>, marks: &[[i64; 4]], max_cells: usize) -> Result<Grid, String> {
        let mut xs: Vec<i64> = polygons.iter().flat_map(|p| p.borrow().points.iter().map(|q| q.0)).chain(marks.iter().flat_map(|m| [m[0], m[2]])).collect();
        let mut ys: Vec<i64> = polygons.iter().flat_map(|p| p.borrow().points.iter().map(|q| q.1)).chain(marks.iter().flat_map(|m| [m[1], m[3]])).collect();
        for (v, bounds) in [(&mut xs, clip.map(|c| (c[0], c[2]))), (&mut ys, clip.map(|c| (c[1], c[3])))] {
            match bounds {
                Some((lo, hi)) => {
                    for x in v.iter_mut() {
                        *x = (*x).clamp(lo, hi);
                    }
                    v.push(lo);
                    v.push(hi);
                }
                None => {
                    let (lo, hi) = (v.iter().min().copied().unwrap_or(0), v.iter().max().copied().unwrap_or(0));
                    v.push(lo - 1);
                    v.push(hi + 1);
                }
            }
            v.sort_unstable();
            v.dedup();
        }
        let (nx, ny) = (xs.len() - 1, ys.len() - 1);
        if nx.saturating_mul(ny) > max_cells {
            return Err(format!("a grid of {nx} by {ny} cells; too large to check exactly"));
        }
        let mut grid = Grid { xs, ys, nx, ny, cover: vec![0; nx * ny] };
        for polygon in polygons {
            grid.fill(polygon.borrow());
        }
        Ok(grid)
    }

    /// Scanline fill by non-zero winding, one grid row at a time, of the polygon's part on the grid.
    fn fill(&mut self, polygon: &Polygon) {
        let (x_lo, x_hi) = (self.xs[0], self.xs[self.nx]);
        let (g_lo, g_hi) = (self.ys[0], self.ys[self.ny]);
        let n = polygon.points.len();
        let edges: Vec<(i64, i64, i64, i32)> = (0..n)
            .filter_map(|k| {
                let (a, b) = (polygon.points[k], polygon.points[(k + 1) % n]);
                (a.0 == b.0 && a.1 != b.1).then(|| (a.0.clamp(x_lo, x_hi), a.1.min(b.1), a.1.max(b.1), if b.1 > a.1 { 1 } else { -1 }))
            })
            .collect();
        let y_lo = polygon.bbox[1].clamp(g_lo, g_hi);
        let y_hi = polygon.bbox[3].clamp(g_lo, g_hi);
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

    /// The index of the grid line at x.
    pub fn ix(&self, x: i64) -> usize {
        self.xs.binary_search(&x).expect("every vertex x is a grid line")
    }

    /// The index of the grid line at y.
    pub fn iy(&self, y: i64) -> usize {
        self.ys.binary_search(&y).expect("every vertex y is a grid line")
    }

    pub fn all(&self) -> Cells {
        Cells { i0: 0, j0: 0, i1: self.nx, j1: self.ny }
    }

    /// The box of a list of cells in database units.
    pub fn box_of(&self, cells: &[usize]) -> [i64; 4] {
        let (mut i0, mut j0, mut i1, mut j1) = (usize::MAX, usize::MAX, 0, 0);
        for &c in cells {
            let (i, j) = (c % self.nx, c / self.nx);
            (i0, j0, i1, j1) = (i0.min(i), j0.min(j), i1.max(i + 1), j1.max(j + 1));
        }
        [self.xs[i0], self.ys[j0], self.xs[i1], self.ys[j1]]
    }

    /// The edge neighbours of a cell.
    pub fn beside(&self, c: usize) -> impl Iterator<Item = usize> {
        let (i, j, nx, ny) = (c % self.nx, c / self.nx, self.nx, self.ny);
        [(i > 0).then(|| c - 1), (i + 1 < nx).then(|| c + 1), (j > 0).then(|| c - nx), (j + 1 < ny).then(|| c + nx)].into_iter().flatten()
    }

    /// Cells of `window` reachable from its border without crossing a wall, indexed within the window. Diagonal
    /// steps count: a ring joined only at a corner point is not closed.
    fn flood(&self, window: Cells, wall: impl Fn(usize) -> bool) -> Vec<bool> {
        let (w, h) = (window.i1 - window.i0, window.j1 - window.j0);
        let mut reached = vec![false; w * h];
        let mut stack = Vec::new();
        for j in 0..h {
            for i in 0..w {
                if i == 0 || j == 0 || i + 1 == w || j + 1 == h {
                    let c = (window.j0 + j) * self.nx + window.i0 + i;
                    if !wall(c) {
                        reached[j * w + i] = true;
                        stack.push((i, j));
                    }
                }
            }
        }
        while let Some((i, j)) = stack.pop() {
            for dj in -1..=1i64 {
                for di in -1..=1i64 {
                    let (ni, nj) = (i as i64 + di, j as i64 + dj);
                    if ni < 0 || nj < 0 || ni >= w as i64 || nj >= h as i64 {
                        continue;
                    }
                    let (ni, nj) = (ni as usize, nj as usize);
                    let c = (window.j0 + nj) * self.nx + window.i0 + ni;
                    if !reached[nj * w + ni] && !wall(c) {
                        reached[nj * w + ni] = true;
                        stack.push((ni, nj));
                    }
                }
            }
        }
        reached
    }

    /// The edge-connected pieces of the cells that `member` takes: a label for each cell (0 for none, k + 1 for
    /// the k-th piece) and each piece's window of cells.
    pub fn pieces(&self, member: impl Fn(u16) -> bool) -> (Vec<u32>, Vec<Cells>) {
        let mut label = vec![0u32; self.cover.len()];
        let mut windows = Vec::new();
        let mut stack = Vec::new();
        for start in 0..self.cover.len() {
            if label[start] != 0 || !member(self.cover[start]) {
                continue;
            }
            windows.push(Cells { i0: usize::MAX, j0: usize::MAX, i1: 0, j1: 0 });
            let id = windows.len() as u32;
            label[start] = id;
            stack.push(start);
            while let Some(c) = stack.pop() {
                let (i, j) = (c % self.nx, c / self.nx);
                let w = windows.last_mut().expect("the piece just begun");
                (w.i0, w.j0, w.i1, w.j1) = (w.i0.min(i), w.j0.min(j), w.i1.max(i + 1), w.j1.max(j + 1));
                for n in self.beside(c) {
                    if label[n] == 0 && member(self.cover[n]) {
                        label[n] = id;
                        stack.push(n);
                    }
                }
            }
        }
        (label, windows)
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
                for n in self.beside(c) {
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

/// Micrometres of a database-unit coordinate, to as many decimals as the unit needs (at least 3).
pub(crate) fn um_text(db_um: f64) -> impl Fn(i64) -> String {
    let decimals = (-db_um.log10()).ceil().clamp(3.0, 9.0) as usize;
    move |v: i64| format!("{:.*}", decimals, v as f64 * db_um)
}

/// "(x0, y0)-(x1, y1)" in micrometres.
pub(crate) fn place_text(db_um: f64, b: [i64; 4]) -> String {
    let um = um_text(db_um);
    format!("({}, {})-({}, {})", um(b[0]), um(b[1]), um(b[2]), um(b[3]))
}

/// A diffusion under poly, before its ring is judged.
struct Piece {
    cells: Vec<usize>,
    mos: Mos,
    /// The label of its n-well, for a PMOS wholly inside one.
    well: Option<u32>,
}

/// Every transistor of one flattened top, and a finding for each one outside a closed ring of its type.
fn check_cell(cell: &str, polygons: &[Polygon], db_um: f64, max_cells: usize) -> Result<(Vec<Transistor>, Vec<Finding>), String> {
    let grid = Grid::new(polygons, None, &[], max_cells)?;
    let (well_label, well_cells) = grid.pieces(|c| c & NWELL != 0);
    let p_reach = grid.flood(grid.all(), |c| Tap::P.covers(grid.cover[c]));
    // An n+ ring of any n-well is asked for only to name it in a finding.
    let n_reach: OnceCell<Vec<bool>> = OnceCell::new();
    let reach = |tap: Tap| match tap {
        Tap::P => &p_reach,
        Tap::N => n_reach.get_or_init(|| grid.flood(grid.all(), |c| Tap::N.covers(grid.cover[c]))),
    };
    // In a bounded hole: not reached from outside and not under the tap itself.
    let inside = |tap: Tap, cells: &[usize]| cells.iter().all(|&c| !reach(tap)[c] && !tap.covers(grid.cover[c]));

    let mut pieces = Vec::new();
    for cells in grid.diffusions() {
        if !cells.iter().any(|&c| grid.cover[c] & POLY != 0) {
            continue;
        }
        let (mos, well) = if cells.iter().any(|&c| grid.cover[c] & NWELL != 0) {
            // Edge-connected diffusion wholly in n-well lies in one edge-connected piece of n-well.
            let whole = cells.iter().all(|&c| grid.cover[c] & NWELL != 0);
            (Mos::Pmos, whole.then(|| well_label[cells[0]]))
        } else {
            (Mos::Nmos, None)
        };
        pieces.push(Piece { cells, mos, well });
    }

    // Each PMOS's own ring: only n+ tap of its own well is a wall. Cells beyond the well's box are no wall, so a
    // flood from the border of that box grown by one cell is exact. One well's flood is held at a time.
    let mut own_ring = vec![false; pieces.len()];
    let wells: BTreeSet<u32> = pieces.iter().filter_map(|p| p.well).collect();
    for well in wells {
        let w = well_cells[well as usize - 1];
        let window = Cells { i0: w.i0 - 1, j0: w.j0 - 1, i1: w.i1 + 1, j1: w.j1 + 1 };
        let reached = grid.flood(window, |c| well_label[c] == well && Tap::N.covers(grid.cover[c]));
        let width = window.i1 - window.i0;
        for (k, piece) in pieces.iter().enumerate().filter(|(_, p)| p.well == Some(well)) {
            own_ring[k] = piece.cells.iter().all(|&c| {
                let (i, j) = (c % grid.nx - window.i0, c / grid.nx - window.j0);
                !reached[j * width + i]
            });
        }
    }

    let mut transistors = Vec::new();
    let mut findings = Vec::new();
    for (k, piece) in pieces.iter().enumerate() {
        let (cells, mos) = (&piece.cells, piece.mos);
        let bbox_db = grid.box_of(cells);
        let place_um = place_text(db_um, bbox_db);
        let ring = mos.ring();
        let on_tap = cells.iter().any(|&c| grid.cover[c] & TAP != 0);
        let closed = match mos {
            Mos::Nmos => inside(ring, cells),
            Mos::Pmos => own_ring[k],
        };
        let enclosed = closed && !on_tap;
        if !enclosed {
            let mut message = format!("{cell}: {} diffusion at {place_um} um is not inside a closed {} ring", mos.name(), ring.name());
            if mos == Mos::Pmos && piece.well.is_none() {
                message.push_str("; it does not lie in one n-well");
            }
            if cells.iter().any(|&c| ring.covers(grid.cover[c])) {
                message.push_str(&format!("; it overlaps the {}", ring.name()));
            } else if cells.iter().any(|&c| ring.other().covers(grid.cover[c])) {
                message.push_str(&format!("; it overlaps the {}", ring.other().name()));
            } else if on_tap {
                message.push_str("; it overlaps tap of neither type");
            }
            if mos == Mos::Pmos && piece.well.is_some() && !closed && inside(ring, cells) {
                message.push_str(&format!("; {} {} ring in another n-well surrounds it", ring.article(), ring.name()));
            }
            if inside(ring.other(), cells) {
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
    use gds21::{GdsBoundary, GdsStruct, GdsUnits};

    fn rect(bit: u16, x0: i64, y0: i64, x1: i64, y1: i64) -> Polygon {
        Polygon::new(bit, vec![(x0, y0), (x1, y0), (x1, y1), (x0, y1)])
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
        let l = Polygon::new(TAP, vec![(0, 0), (20, 0), (20, 10), (10, 10), (10, 20), (0, 20)]);
        let grid = Grid::new(&[l], None, &[], LIMITS.grid_cells).unwrap();
        let covered: usize = grid.cover.iter().filter(|c| **c & TAP != 0).count();
        assert_eq!(covered, 3);
    }

    #[test]
    fn a_clipped_polygon_fills_its_part_in_the_window() {
        let l = Polygon::new(TAP, vec![(0, 0), (20, 0), (20, 10), (10, 10), (10, 20), (0, 20)]);
        let grid = Grid::new(&[l], Some([5, 5, 30, 15]), &[], LIMITS.grid_cells).unwrap();
        assert_eq!((grid.xs.clone(), grid.ys.clone()), (vec![5, 10, 20, 30], vec![5, 10, 15]));
        let covered: Vec<usize> = (0..grid.cover.len()).filter(|&c| grid.cover[c] & TAP != 0).collect();
        assert_eq!(covered, vec![0, 1, 3]);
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
        let (_, findings) = check_cell("t", &ring, 1e-3, LIMITS.grid_cells).unwrap();
        assert_eq!(findings.len(), 1);
    }

    fn squares(n: i32) -> GdsLibrary {
        let mut s = GdsStruct::new("many");
        for k in 0..n {
            let (x, y) = (10 * k, 10 * k);
            s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: tech::DIFF.gds.0,
                datatype: tech::DIFF.gds.1,
                xy: GdsPoint::vec(&[(x, y), (x + 5, y), (x + 5, y + 5), (x, y + 5), (x, y)]),
                ..Default::default()
            }));
        }
        let mut lib = GdsLibrary::new("lib");
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.structs = vec![s];
        lib
    }

    #[test]
    fn one_polygon_past_the_limit_is_refused() {
        let lib = squares(4);
        let source = Path::new("many");
        check_library_within(&lib, source, Limits { polygons: 4, grid_cells: LIMITS.grid_cells }).expect("at the limit");
        let e = check_library_within(&lib, source, Limits { polygons: 3, grid_cells: LIMITS.grid_cells }).expect_err("past the limit");
        assert!(e.contains("more than 3 polygons"), "{e}");
    }

    #[test]
    fn one_grid_cell_past_the_limit_is_refused() {
        // Four squares on a diagonal: 8 x lines and 8 y lines, and one more of each for the empty cell all round.
        let lib = squares(4);
        let source = Path::new("many");
        check_library_within(&lib, source, Limits { polygons: LIMITS.polygons, grid_cells: 81 }).expect("at the limit");
        let e = check_library_within(&lib, source, Limits { polygons: LIMITS.polygons, grid_cells: 80 }).expect_err("past the limit");
        assert!(e.contains("9 by 9 cells"), "{e}");
    }
}
