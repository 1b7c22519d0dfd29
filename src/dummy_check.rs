//! The dummy check: each placed kedcol_matched_* structure must end in a dummy finger at both ends, one whose gate
//! and diffusion on both sides are on the net of a tap of its ring type. The fingers are the pieces of poly over
//! diffusion in the row's box, ordered along its long side. Nets are traced on the exact grid of a window around
//! the row, through diff, tap, poly, li1, met1 and met2 joined by licon, mcon and via.

use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

use gds21::GdsLibrary;

use crate::check::{self, Flat, Grid, Index, Limits, Mos, Polygon, Tap, DIFF, NWELL, POLY, TAP};
use crate::layout::row::MATCHED_PREFIX;
use crate::tech::{self, Layer};

/// The layers the dummy check reads: the ring check's first, in its order, so that its bits mean the same.
const READ: [Layer; 12] =
    [tech::DIFF, tech::TAP, tech::POLY, tech::NSDM, tech::PSDM, tech::NWELL, tech::LICON, tech::LI, tech::MCON, tech::MET1, tech::VIA, tech::MET2];
const LICON: u16 = 1 << 6;
const LI: u16 = 1 << 7;
const MCON: u16 = 1 << 8;
const MET1: u16 = 1 << 9;
const VIA: u16 = 1 << 10;
const MET2: u16 = 1 << 11;

/// How far the window reaches beyond a row's box. A guard ring's tap stands within about 0.6 um of the row's
/// drawn extent (its clearances and its width); a rail that is reached only beyond the window is no rail.
pub const MARGIN_NM: i64 = 2_000;

/// Beyond this a row's window is refused rather than run out of memory: about 30 bytes a grid cell.
pub(crate) const WINDOW_CELLS: usize = 10_000_000;

/// The conducting layers, each a node of every grid cell that it covers.
const CONDUCTORS: usize = 6;
const DIFF_NODE: usize = 0;
const TAP_NODE: usize = 1;
const POLY_NODE: usize = 2;
const LI_NODE: usize = 3;
const MET1_NODE: usize = 4;
const MET2_NODE: usize = 5;

fn conducts(cover: u16, node: usize) -> bool {
    match node {
        // Diffusion under poly is a channel, never a wire.
        DIFF_NODE => cover & DIFF != 0 && cover & POLY == 0,
        TAP_NODE => cover & TAP != 0,
        POLY_NODE => cover & POLY != 0,
        LI_NODE => cover & LI != 0,
        MET1_NODE => cover & MET1 != 0,
        _ => cover & MET2 != 0,
    }
}

/// One matched row the check looked at.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    /// The top structure it was found in.
    pub cell: String,
    /// The structure's name after the prefix.
    pub row: String,
    /// The row's placed box in micrometres.
    pub place_um: String,
    pub fingers: usize,
}

/// An end of a matched row without a dummy.
#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub cell: String,
    pub row: String,
    /// "left" or "right" for a row along x, "bottom" or "top" for one along y.
    pub end: String,
    /// The whole line, e.g. "kedcol_pair_n: matched row pair lacks a dummy at its left end (finger at (0.285, 0.000)-
    /// (1.285, 2.000) um: its gate is not on the rail)".
    pub message: String,
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.message)
    }
}

/// What the check found in one file; a file without a matched row has none to check.
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub source: PathBuf,
    pub rows: Vec<Row>,
    pub findings: Vec<Finding>,
}

/// Reads `path` with gds21 and checks every matched row in each top structure. Err: the file is missing or garbled,
/// a row has no finger, or the check cannot decide.
pub fn check_file(path: &Path) -> Result<Report, String> {
    let lib = check::load(path)?;
    check_library(&lib, path).map_err(|e| format!("{}: {e}", path.display()))
}

/// Checks a library already in memory; `source` names it in the report.
pub fn check_library(lib: &GdsLibrary, source: &Path) -> Result<Report, String> {
    check_library_within(lib, source, check::LIMITS, WINDOW_CELLS)
}

pub(crate) fn check_library_within(lib: &GdsLibrary, source: &Path, limits: Limits, window_cells: usize) -> Result<Report, String> {
    let index = Index::of(lib)?;
    let mut report = Report { source: source.to_path_buf(), rows: Vec::new(), findings: Vec::new() };
    for top in &index.tops {
        if !index.holds_matched_row(top) {
            continue;
        }
        let flat = Flat::of(&index, top, &READ, limits.polygons, true)?;
        for (name, bbox) in &flat.rows {
            let (row, findings) = check_row(top, name, *bbox, &flat.polygons, index.db_um, window_cells)?;
            report.rows.push(row);
            report.findings.extend(findings);
        }
    }
    Ok(report)
}

/// The nets of a window: every conducting layer's node of every cell, joined where the layer runs on to the next
/// cell and where a cut joins two layers in one cell.
struct Nets {
    parent: Vec<u32>,
}

impl Nets {
    fn of(grid: &Grid) -> Nets {
        let mut nets = Nets { parent: (0..(grid.cover.len() * CONDUCTORS) as u32).collect() };
        let node = |c: usize, k: usize| (c * CONDUCTORS + k) as u32;
        for c in 0..grid.cover.len() {
            let cover = grid.cover[c];
            let (i, j) = (c % grid.nx, c / grid.nx);
            for k in (0..CONDUCTORS).filter(|&k| conducts(cover, k)) {
                if i + 1 < grid.nx && conducts(grid.cover[c + 1], k) {
                    nets.join(node(c, k), node(c + 1, k));
                }
                if j + 1 < grid.ny && conducts(grid.cover[c + grid.nx], k) {
                    nets.join(node(c, k), node(c + grid.nx, k));
                }
            }
            if cover & LICON != 0 && conducts(cover, LI_NODE) {
                for k in [DIFF_NODE, TAP_NODE, POLY_NODE].into_iter().filter(|&k| conducts(cover, k)) {
                    nets.join(node(c, LI_NODE), node(c, k));
                }
            }
            if cover & MCON != 0 && conducts(cover, LI_NODE) && conducts(cover, MET1_NODE) {
                nets.join(node(c, LI_NODE), node(c, MET1_NODE));
            }
            if cover & VIA != 0 && conducts(cover, MET1_NODE) && conducts(cover, MET2_NODE) {
                nets.join(node(c, MET1_NODE), node(c, MET2_NODE));
            }
        }
        nets
    }

    fn find(&mut self, mut a: u32) -> u32 {
        while self.parent[a as usize] != a {
            let up = self.parent[self.parent[a as usize] as usize];
            self.parent[a as usize] = up;
            a = up;
        }
        a
    }

    fn join(&mut self, a: u32, b: u32) {
        let (ra, rb) = (self.find(a), self.find(b));
        self.parent[ra.max(rb) as usize] = ra.min(rb);
    }

    /// The net of a cell's node on a conducting layer.
    fn net(&mut self, c: usize, k: usize) -> u32 {
        self.find((c * CONDUCTORS + k) as u32)
    }
}

/// A piece of poly over diffusion: its cells, its box, and its extent along the row.
struct Finger {
    cells: Vec<usize>,
    bbox: [i64; 4],
    lo: i64,
    hi: i64,
}

/// "a", "a and b", "a, b and c".
fn listed(parts: &[String]) -> String {
    match parts {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// One placed row: its fingers, and a finding for each end whose finger is not a dummy.
fn check_row(top: &str, name: &str, bbox: [i64; 4], polygons: &[Polygon], db_um: f64, max_cells: usize) -> Result<(Row, Vec<Finding>), String> {
    let row = &name[MATCHED_PREFIX.len()..];
    let place_um = check::place_text(db_um, bbox);
    let margin = (MARGIN_NM as f64 * 1e-3 / db_um).round() as i64;
    let window = [bbox[0] - margin, bbox[1] - margin, bbox[2] + margin, bbox[3] + margin];
    let near: Vec<&Polygon> =
        polygons.iter().filter(|p| p.bbox[0] < window[2] && p.bbox[2] > window[0] && p.bbox[1] < window[3] && p.bbox[3] > window[1]).collect();
    let grid = Grid::new(&near, Some(window), &[bbox], max_cells).map_err(|e| format!("{top}: matched row {row} at {place_um} um: {e}"))?;
    let mut nets = Nets::of(&grid);

    // Fingers: pieces of poly over diffusion with a cell inside the row's box
    let along_x = bbox[2] - bbox[0] >= bbox[3] - bbox[1];
    let (bi0, bj0, bi1, bj1) = (grid.ix(bbox[0]), grid.iy(bbox[1]), grid.ix(bbox[2]), grid.iy(bbox[3]));
    let (label, windows) = grid.pieces(|c| c & DIFF != 0 && c & POLY != 0);
    let mut fingers = Vec::new();
    for (k, w) in windows.iter().enumerate() {
        let id = k as u32 + 1;
        let cells: Vec<usize> = (w.j0..w.j1).flat_map(|j| (w.i0..w.i1).map(move |i| j * grid.nx + i)).filter(|&c| label[c] == id).collect();
        let in_box = cells.iter().any(|&c| (bi0..bi1).contains(&(c % grid.nx)) && (bj0..bj1).contains(&(c / grid.nx)));
        if in_box {
            let b = grid.box_of(&cells);
            let (lo, hi) = if along_x { (b[0], b[2]) } else { (b[1], b[3]) };
            fingers.push(Finger { cells, bbox: b, lo, hi });
        }
    }
    if fingers.is_empty() {
        return Err(format!("{top}: matched row {row} at {place_um} um has no finger (poly over diffusion)"));
    }
    fingers.sort_by_key(|f| (f.lo, f.hi));

    // The end fingers, each alone at its end of the row
    let (low, high) = if along_x { ("left", "right") } else { ("bottom", "top") };
    let first = 0;
    let last = (0..fingers.len()).max_by_key(|&k| (fingers[k].hi, fingers[k].lo)).expect("a finger");
    let side_by_side = |end: &str, k: usize, other: usize| {
        let place = |f: &Finger| check::place_text(db_um, f.bbox);
        format!(
            "{top}: matched row {row}: fingers at {} and {} um stand side by side at its {end} end; the check cannot tell which ends the row",
            place(&fingers[k]),
            place(&fingers[other])
        )
    };
    if let Some(other) = (0..fingers.len()).find(|&k| k != first && fingers[k].lo < fingers[first].hi) {
        return Err(side_by_side(low, first, other));
    }
    if let Some(other) = (0..fingers.len()).find(|&k| k != last && fingers[k].hi > fingers[last].lo) {
        return Err(side_by_side(high, last, other));
    }

    // The rail of each tap type: the nets of its tap in the window
    let mut rails = [BTreeSet::new(), BTreeSet::new()];
    for c in 0..grid.cover.len() {
        for (t, tap) in [Tap::P, Tap::N].into_iter().enumerate() {
            if tap.covers(grid.cover[c]) {
                rails[t].insert(nets.net(c, TAP_NODE));
            }
        }
    }

    let mut findings = Vec::new();
    let mut judge = |end: &str, finger: Option<&Finger>| {
        let reason = match finger {
            None => Some("the row has one finger only, at its other end".to_string()),
            Some(f) => not_a_dummy(&grid, &mut nets, &rails, f, along_x, (low, high), margin as f64 * db_um),
        };
        if let Some(reason) = reason {
            let at = finger.map(|f| format!("finger at {} um: ", check::place_text(db_um, f.bbox))).unwrap_or_default();
            findings.push(Finding {
                cell: top.to_string(),
                row: row.to_string(),
                end: end.to_string(),
                message: format!("{top}: matched row {row} lacks a dummy at its {end} end ({at}{reason})"),
            });
        }
    };
    judge(low, Some(&fingers[first]));
    judge(high, (last != first).then(|| &fingers[last]));
    Ok((Row { cell: top.to_string(), row: row.to_string(), place_um, fingers: fingers.len() }, findings))
}

/// Why `finger` is not a dummy, or None when its gate, both its sides and a tap of its ring type are one net.
fn not_a_dummy(grid: &Grid, nets: &mut Nets, rails: &[BTreeSet<u32>; 2], finger: &Finger, along_x: bool, sides: (&str, &str), margin_um: f64) -> Option<String> {
    let mos = if finger.cells.iter().any(|&c| grid.cover[c] & NWELL != 0) { Mos::Pmos } else { Mos::Nmos };
    let ring = mos.ring();
    let rail = &rails[if ring == Tap::P { 0 } else { 1 }];
    let gate = nets.net(finger.cells[0], POLY_NODE);

    // The diffusion beside the gate on each side along the row
    let mut low = Vec::new();
    let mut high = Vec::new();
    for &c in &finger.cells {
        let (i, j) = (c % grid.nx, c / grid.nx);
        let (before, after) = if along_x {
            ((i > 0).then(|| c - 1), (i + 1 < grid.nx).then(|| c + 1))
        } else {
            ((j > 0).then(|| c - grid.nx), (j + 1 < grid.ny).then(|| c + grid.nx))
        };
        for (side, n) in [(&mut low, before), (&mut high, after)] {
            if let Some(n) = n.filter(|&n| conducts(grid.cover[n], DIFF_NODE)) {
                side.push(nets.net(n, DIFF_NODE));
            }
        }
    }

    let on_rail = [gate].iter().chain(&low).chain(&high).copied().find(|net| rail.contains(net));
    let mut off = Vec::new();
    let mut reasons = Vec::new();
    if on_rail != Some(gate) {
        off.push("its gate".to_string());
    }
    for (name, side) in [(sides.0, &low), (sides.1, &high)] {
        if side.is_empty() {
            reasons.push(format!("there is no diffusion on its {name} side"));
        } else if !side.iter().all(|net| Some(*net) == on_rail) {
            off.push(format!("its {name} side"));
        }
    }
    if off.is_empty() && reasons.is_empty() {
        return None;
    }
    if !off.is_empty() {
        reasons.insert(0, format!("{} {} not on the rail", listed(&off), if off.len() == 1 { "is" } else { "are" }));
    }
    if rail.is_empty() {
        reasons.push(format!("no {} lies within {margin_um:.3} um of the row", ring.name()));
    }
    Some(reasons.join("; "))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_ring_checks_layers_come_first() {
        assert_eq!(READ[..check::CHECKED.len()], check::CHECKED);
        for (k, bit) in [LICON, LI, MCON, MET1, VIA, MET2].into_iter().enumerate() {
            assert_eq!(bit, 1 << (check::CHECKED.len() + k));
        }
    }

    #[test]
    fn one_window_cell_past_the_limit_is_refused() {
        let design = crate::config::parse(crate::config::DEFAULT, crate::config::DEFAULT_NAME).expect("the default design");
        let cells = crate::build::cells(&design, &crate::fit::embedded().expect("the fit")).expect("the cells");
        let pair = crate::describe::find(&cells, "kedcol_pair_n").expect("the pair");
        let layout = crate::layout::floorplan::draw(&tech::sky130(), pair).expect("the pair draws");
        let lib = crate::views::gds::library(&layout.top, &layout.cells).expect("the library");
        let source = Path::new("pair");
        // The window's size, from the refusal of a window of no cells
        let e = check_library_within(&lib, source, check::LIMITS, 0).expect_err("no cells");
        let size: Vec<usize> = e.split("a grid of ").nth(1).and_then(|t| t.split(" cells").next()).expect("the grid's size").split(" by ").map(|n| n.parse().expect("a count")).collect();
        let cells = size[0] * size[1];
        assert!(check_library_within(&lib, source, check::LIMITS, cells).expect("at the limit").findings.is_empty());
        let e = check_library_within(&lib, source, check::LIMITS, cells - 1).expect_err("past the limit");
        assert!(e.contains("matched row pair at") && e.contains("too large to check exactly"), "{e}");
    }

    #[test]
    fn parts_are_listed_in_words() {
        let parts: Vec<String> = ["a", "b", "c"].map(String::from).to_vec();
        assert_eq!(listed(&parts[..1]), "a");
        assert_eq!(listed(&parts[..2]), "a and b");
        assert_eq!(listed(&parts), "a, b and c");
    }
}
