//! The resistor chain: unit segments of sky130_fd_pr__res_xhigh_po side by side, joined in series on li1 at
//! alternate ends, inside a p+ tap guard ring on the body's net. Each segment is poly marked by poly.res over its
//! body, with a contact head at each end that holds one licon slot; URPM, NPC and p+ implant cover them all.
//! The free head of the first and of the last segment carries a met1 pad, and nothing above met1 is drawn.

use std::collections::BTreeMap;

use super::geometry::{cut_positions, snap_down, Drawing, Placed, Rect};
use super::primitives::guard_ring;
use crate::describe::Kind;
use crate::tech::{self, Rules};

/// A drawn chain and where its parts lie, in the coordinates of its top structure.
#[derive(Clone, Debug)]
pub struct ResistorChain {
    /// Every structure of the chain by name: the segment, the ring and the top.
    pub cells: BTreeMap<String, Drawing>,
    pub top: String,
    /// The met1 pads of terminal a (the first segment's free end) and terminal b (the last one's).
    pub ends: [Rect; 2],
    /// The ring's met1 strap: bottom, top, left, right.
    pub strap: [Rect; 4],
    /// Outer edge of the ring's tap.
    pub outer: Rect,
    /// poly.res of each segment, from the first to the last in series.
    pub segments: Vec<Rect>,
}

/// Name of the segment's structure: one per unit.
pub fn segment_name((w, l): (i64, i64)) -> String {
    format!("kedcol_xhigh_po_w{w}_l{l}")
}

/// Refuses a segment that the kit does not model or that is off the grid.
fn check_segment(r: &Rules, (w, l): (i64, i64)) -> Result<(), String> {
    let (w_min, l_min) = (tech::XHIGH_PO_W_NM[0], tech::XHIGH_PO_L_MIN_NM);
    if w < w_min || l < l_min {
        return Err(format!("a segment of {w} x {l} nm is under the kit's minimum of {w_min} x {l_min} nm for sky130_fd_pr__res_xhigh_po"));
    }
    if !tech::XHIGH_PO_W_NM.contains(&w) {
        return Err(format!("a segment {w} nm wide is not one of the kit's widths of sky130_fd_pr__res_xhigh_po, {:?} nm", tech::XHIGH_PO_W_NM));
    }
    if l % r.grid != 0 {
        return Err(format!("a segment {l} nm long is off the {} nm grid", r.grid));
    }
    Ok(())
}

/// The poly beyond poly.res at each end: the licon slot and its poly enclosure, and at least the head Magic asks.
/// Magic's contact head also takes licon.8a of the body, so the slot's inner edge lies on poly.res's end.
fn head_length(r: &Rules) -> i64 {
    (r.res_head_length - r.poly_enc_licon_dir).max(r.res_licon_length + r.poly_enc_licon_dir)
}

/// One segment, its body from y = 0 to y = L at x from 0 to W: poly, poly.res over the body, a licon slot centred
/// in each head and touching the body's end.
pub fn segment(r: &Rules, (w, l): (i64, i64)) -> Drawing {
    let head = head_length(r);
    let mut d = Drawing::new(segment_name((w, l)));
    d.rect(tech::POLY, Rect::new(0, -head, w, l + head));
    d.rect(tech::POLY_RES, Rect::new(0, 0, w, l));
    let x = snap_down((w - r.res_licon_width) / 2, r.grid);
    d.rect(tech::LICON, Rect::new(x, -r.res_licon_length, x + r.res_licon_width, 0));
    d.rect(tech::LICON, Rect::new(x, l, x + r.res_licon_width, l + r.res_licon_length));
    d
}

/// `series` segments of `segment_nm` (W x L) in series, first on the left, in a p+ guard ring. The structure
/// `name` is the chain's top; its terminals are the met1 pads `ends`.
pub fn resistor_chain(r: &Rules, segment_nm: (i64, i64), series: u32, name: &str) -> Result<ResistorChain, String> {
    if series == 0 {
        return Err("a resistor chain of no segment".into());
    }
    if name.is_empty() {
        return Err("a resistor chain needs a name for its structure".into());
    }
    check_segment(r, segment_nm)?;
    let (w, l) = segment_nm;
    let n = series as i64;
    let head = head_length(r);
    let unit = segment(r, segment_nm);
    let pitch = w + r.poly_space;

    // Contact heads as Magic reads them: the poly beyond poly.res and licon.8a of the body
    let bottom_head = |k: i64| Rect::new(k * pitch, -head, k * pitch + w, -head + r.res_head_length);
    let top_head = |k: i64| Rect::new(k * pitch, l + head - r.res_head_length, k * pitch + w, l + head);

    let mut top = Drawing::new(name);
    let mut segments = Vec::new();
    for k in 0..n {
        top.placed.push(Placed { cell: unit.name.clone(), dx: k * pitch, dy: 0 });
        segments.push(Rect::new(k * pitch, 0, k * pitch + w, l));
    }

    // Joins on li1: the first and second segment at the top, the second and third at the bottom, and so on
    for k in 0..n - 1 {
        let (this, next) = if k % 2 == 0 { (top_head(k), top_head(k + 1)) } else { (bottom_head(k), bottom_head(k + 1)) };
        top.rect(tech::LI, this.union(&next));
    }

    // Free ends: li1, a column of mcons and a met1 pad over the whole head
    let last_free = if n % 2 == 1 { top_head(n - 1) } else { bottom_head(n - 1) };
    let ends = [bottom_head(0), last_free];
    let m = r.mcon_size;
    for pad in ends {
        top.rect(tech::LI, pad);
        let x = pad.x0 + snap_down((w - m) / 2, r.grid);
        for y in cut_positions(pad.y0 + r.met1_enc_mcon_dir, pad.y1 - r.met1_enc_mcon_dir, m, m + r.mcon_space, r.grid) {
            top.rect(tech::MCON, Rect::new(x, y, x + m, y + m));
        }
        top.rect(tech::MET1, pad);
    }

    // NPC and URPM over every segment and head; URPM at least urpm.1a wide
    let poly = Rect::new(0, -head, (n - 1) * pitch + w, l + head);
    top.rect(tech::NPC, poly.grow(r.npc_enc_res));
    let urpm = poly.grow(r.urpm_enc_res);
    let widen = |lo: i64, hi: i64| {
        let short = (r.urpm_width - (hi - lo)).max(0);
        let before = snap_down(short / 2, r.grid);
        (lo - before, hi + short - before)
    };
    let ((x0, x1), (y0, y1)) = (widen(urpm.x0, urpm.x1), widen(urpm.y0, urpm.y1));
    top.rect(tech::URPM, Rect::new(x0, y0, x1, y1));

    // The ring keeps its met1 strap one spacing from the whole chain, so that a pad has nothing else near it
    let mut content: Vec<(tech::Layer, Rect)> = top.shapes.clone();
    for placed in &top.placed {
        content.extend(unit.shifted(placed.dx, placed.dy));
    }
    let keep = content.iter().filter(|(layer, _)| [tech::POLY, tech::LI].contains(layer)).map(|(_, b)| *b).reduce(|a, b| a.union(&b)).unwrap_or(poly);
    content.push((tech::MET1, keep));
    let ring = guard_ring(r, Kind::Res, &content);
    top.placed.push(Placed { cell: ring.drawing.name.clone(), dx: 0, dy: 0 });

    let mut cells = BTreeMap::new();
    cells.insert(unit.name.clone(), unit);
    cells.insert(ring.drawing.name.clone(), ring.drawing);
    cells.insert(name.to_string(), top);
    Ok(ResistorChain { cells, top: name.to_string(), ends, strap: ring.strap, outer: ring.outer, segments })
}

#[cfg(test)]
mod tests {
    use super::*;

    const UNIT: (i64, i64) = crate::describe::SEGMENT_NM;

    #[test]
    fn heads_hold_the_slot_and_magics_length() {
        let r = tech::sky130();
        let unit = segment(&r, UNIT);
        let poly = unit.extent(&[tech::POLY]).unwrap();
        let body = unit.extent(&[tech::POLY_RES]).unwrap();
        assert_eq!(body.y0 - poly.y0 + r.poly_enc_licon_dir, r.res_head_length);
        let slots: Vec<Rect> = unit.shapes.iter().filter(|(l, _)| *l == tech::LICON).map(|(_, s)| *s).collect();
        assert_eq!(slots.len(), 2);
        for slot in slots {
            assert_eq!((slot.width(), slot.height()), (r.res_licon_width, r.res_licon_length));
            assert!(poly.grow(-r.poly_enc_licon_dir).contains(&slot));
            assert!(!slot.overlaps(&body));
        }
    }

    #[test]
    fn one_segment_has_its_ends_at_both_heads_and_urpm_its_width() {
        let r = tech::sky130();
        let chain = resistor_chain(&r, UNIT, 1, "chain").unwrap();
        assert!(chain.ends[0].center().1 < 0 && chain.ends[1].center().1 > UNIT.1);
        let urpm = chain.cells["chain"].extent(&[tech::URPM]).unwrap();
        assert!(urpm.width() >= r.urpm_width && urpm.height() >= r.urpm_width);
    }
}
