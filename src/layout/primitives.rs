//! The layout primitives of this stage: the unit-transistor row and the guard ring.

use super::geometry::{cut_positions, ring, snap_up, Drawing, Rect};
use crate::config::Unit;
use crate::describe::Kind;
use crate::tech::{self, Layer, Rules};

/// The floorplan refuses any other device before it draws a row or a ring.
const NOT_A_TRANSISTOR: &str = "a finger row holds transistors only";
const NO_RING: &str = "a guard ring holds transistors or a resistor, not a MiM array";

/// A row of `fingers` parallel unit transistors sharing diffusion, with where its terminals come out on met1.
#[derive(Clone, Debug)]
pub struct FetRow {
    pub drawing: Drawing,
    /// The diffusion of the row.
    pub diff: Rect,
    /// met1 bar joining every source column, below the row.
    pub source_bus: Rect,
    /// met1 bar joining every drain column, above the row.
    pub drain_bus: Rect,
    /// met1 pad on the gate's li1 bar, over the first finger.
    pub gate_pad: Rect,
}

/// Name of the row's structure: one per kind, unit and finger count.
pub fn fet_row_name(kind: Kind, unit: Unit, fingers: u32) -> String {
    let k = match kind {
        Kind::Mim | Kind::Res => unreachable!("{}", NOT_A_TRANSISTOR),
        Kind::Nfet => "nfet",
        Kind::Pfet => "pfet",
    };
    format!("kedcol_{k}_w{}_l{}_f{fingers}", unit.w_nm, unit.l_nm)
}

/// met1 height that gives `width` at least the minimum met1 area.
fn met1_height_for_area(r: &Rules, width: i64, at_least: i64) -> i64 {
    snap_up((r.met1_area + width - 1) / width + r.grid, r.grid).max(at_least)
}

/// One finger row: diffusion across, gates as vertical poly stripes; source and drain columns alternate
/// (column 0 a source), each with licon, li1, mcon and met1; the gates joined on li1 above the diffusion.
pub fn fet_row(r: &Rules, kind: Kind, unit: Unit, fingers: u32) -> FetRow {
    let (w, l, nf) = (unit.w_nm, unit.l_nm, fingers as i64);
    let c = r.licon_size;
    // Outer diffusion beyond the last contact, and the source/drain stripe between two gates.
    let end = (r.diff_enc_licon_dir + c + r.licon_gate_space).max(r.diff_ext_gate);
    let sd = (c + 2 * r.licon_gate_space).max(r.poly_space);
    let diff = Rect::new(0, 0, 2 * end + nf * l + (nf - 1) * sd, w);
    let gate_x = |k: i64| end + k * (l + sd);
    let column_x = |j: i64| if j == 0 { end - r.licon_gate_space - c } else { gate_x(j - 1) + l + r.licon_gate_space };
    // Diffusion contacts at a pitch that suits both licon and mcon, so mcon sits on each licon.
    let pitch = c + r.licon_space.max(r.mcon_space);
    let cuts_y = cut_positions(r.diff_enc_licon, w - r.diff_enc_licon, c, pitch, r.grid);
    let (cut_lo, cut_hi) = (cuts_y[0], cuts_y[cuts_y.len() - 1] + c);
    let poly_licon_space = match kind {
        Kind::Mim | Kind::Res => unreachable!("{}", NOT_A_TRANSISTOR),
        Kind::Nfet => r.poly_licon_diff_space,
        Kind::Pfet => r.poly_licon_pdiff_space,
    };
    // li1 stripes run the diffusion's height; the gate contacts sit above them by the larger of licon.14 and li.3.
    let li_lo = (cut_lo - r.li_enc_licon_dir).min(0);
    let li_hi = (cut_hi + r.li_enc_licon_dir).max(w);
    let gate_cut_y = (w + poly_licon_space).max(li_hi + r.li_space);
    let poly_top = gate_cut_y + c + r.poly_enc_licon_dir;

    let mut d = Drawing::new(fet_row_name(kind, unit, fingers));
    d.rect(tech::DIFF, diff);
    let mut gate_cuts = Vec::new();
    for k in 0..nf {
        let x = gate_x(k);
        d.rect(tech::POLY, Rect::new(x, -r.poly_ext_gate, x + l, poly_top));
        for cx in cut_positions(x + r.poly_enc_licon, x + l - r.poly_enc_licon, c, c + r.licon_space, r.grid) {
            let cut = Rect::new(cx, gate_cut_y, cx + c, gate_cut_y + c);
            d.rect(tech::LICON, cut);
            gate_cuts.push(cut);
        }
    }
    let first = gate_cuts[0];
    let last = gate_cuts[gate_cuts.len() - 1];
    d.rect(tech::NPC, Rect::new(first.x0, first.y0, last.x1, last.y1).grow(r.npc_enc_licon));
    // The gate's li1 bar, lengthened where a short one would fall below the li1 area.
    let bar_len = (last.x1 - first.x0 + 2 * r.li_enc_licon_dir).max(snap_up(r.li_area / c + r.grid, 2 * r.grid));
    let bar_x0 = (first.x0 + last.x1 - bar_len) / 2 / r.grid * r.grid;
    d.rect(tech::LI, Rect::new(bar_x0, gate_cut_y, bar_x0 + bar_len, gate_cut_y + c));
    // The gate's met1 pad over the middle of the first finger.
    let pad_x = gate_x(0) + (l - c) / 2 / r.grid * r.grid;
    let m = r.mcon_size;
    d.rect(tech::MCON, Rect::new(pad_x, gate_cut_y, pad_x + m, gate_cut_y + m));
    let pad_w = m + 2 * r.met1_enc_mcon;
    let pad_y0 = gate_cut_y - r.met1_enc_mcon_dir;
    let pad_h = met1_height_for_area(r, pad_w, m + 2 * r.met1_enc_mcon_dir);
    let gate_pad = Rect::new(pad_x - r.met1_enc_mcon, pad_y0, pad_x - r.met1_enc_mcon + pad_w, pad_y0 + pad_h);
    d.rect(tech::MET1, gate_pad);

    // Columns: contacts, li1 and a met1 stripe; sources reach down to their bus and drains up to theirs.
    let strip_lo = cut_lo - r.met1_enc_mcon_dir;
    let strip_hi = cut_hi + r.met1_enc_mcon_dir;
    let bus_h = m + 2 * r.met1_enc_mcon;
    let source_bus_y1 = strip_lo - r.met1_space;
    let drain_bus_y0 = gate_pad.y1 + r.met1_space;
    let mut sources = Vec::new();
    let mut drains = Vec::new();
    for j in 0..=nf {
        let x = column_x(j);
        for &y in &cuts_y {
            d.rect(tech::LICON, Rect::new(x, y, x + c, y + c));
            d.rect(tech::MCON, Rect::new(x, y, x + m, y + m));
        }
        d.rect(tech::LI, Rect::new(x, li_lo, x + c, li_hi));
        let (x0, x1) = (x - r.met1_enc_mcon, x + m + r.met1_enc_mcon);
        if j % 2 == 0 {
            d.rect(tech::MET1, Rect::new(x0, source_bus_y1 - bus_h, x1, strip_hi));
            sources.push((x0, x1));
        } else {
            d.rect(tech::MET1, Rect::new(x0, strip_lo, x1, drain_bus_y0 + bus_h));
            drains.push((x0, x1));
        }
    }
    let source_bus = Rect::new(sources[0].0, source_bus_y1 - bus_h, sources[sources.len() - 1].1, source_bus_y1);
    let drain_bus = Rect::new(drains[0].0, drain_bus_y0, drains[drains.len() - 1].1, drain_bus_y0 + bus_h);
    d.rect(tech::MET1, source_bus);
    d.rect(tech::MET1, drain_bus);

    // Implants and markers of the thick-oxide device: its own implant, HVI, and for NMOS the HVNTM tip implant.
    match kind {
        Kind::Mim | Kind::Res => unreachable!("{}", NOT_A_TRANSISTOR),
        Kind::Nfet => {
            d.rect(tech::NSDM, diff.grow(r.sdm_enc));
            d.rect(tech::HVNTM, diff.grow(r.hvntm_enc_ndiff));
        }
        Kind::Pfet => {
            d.rect(tech::PSDM, diff.grow(r.sdm_enc));
            d.rect(tech::NWELL, diff.grow(r.nwell_enc_mv_pdiff));
        }
    }
    d.rect(tech::HVI, diff.grow(r.hvi_enc_diff));
    FetRow { drawing: d, diff, source_bus, drain_bus, gate_pad }
}

/// A closed guard ring: a tap ring with licon, li1, mcon and a met1 strap.
#[derive(Clone, Debug)]
pub struct GuardRing {
    pub drawing: Drawing,
    /// Outer edge of the tap.
    pub outer: Rect,
    /// The four sides of the met1 strap: bottom, top, left, right.
    pub strap: [Rect; 4],
}

/// How far the tap's inner edge must stand outside the ringed content, per layer of that content.
#[derive(Clone, Copy, Debug)]
pub struct Clearance {
    pub layer: Layer,
    pub space: i64,
}

/// The clearances of a tap ring around thick-oxide devices of `kind`, or around a precision poly resistor.
pub fn ring_clearances(r: &Rules, kind: Kind) -> Vec<Clearance> {
    // The met1 strap reaches inward to its spacing from the content's met1; the tap needs its mcons covered.
    let strap_reach = r.tap_enc_licon_dir - r.met1_enc_mcon;
    let poly_space = if kind == Kind::Res { r.res_diff_space } else { r.poly_licon_diff_space };
    let mut out = vec![
        Clearance { layer: tech::DIFF, space: r.mv_diff_tap_space },
        Clearance { layer: tech::LI, space: r.li_space },
        Clearance { layer: tech::POLY, space: poly_space },
        Clearance { layer: tech::MET1, space: r.met1_space - strap_reach },
    ];
    if kind == Kind::Nfet {
        out.push(Clearance { layer: tech::HVNTM, space: r.hvntm_tap_space });
    }
    out
}

pub fn ring_name(kind: Kind, outer: Rect) -> String {
    let t = match kind {
        Kind::Mim => unreachable!("{}", NO_RING),
        Kind::Nfet => "ptap",
        Kind::Pfet => "ntap",
        Kind::Res => "ptap_res",
    };
    format!("kedcol_ring_{t}_{}x{}", outer.width(), outer.height())
}

/// The guard ring around devices of `kind`: a p+ tap ring around NMOS or a resistor, an n+ tap ring in n-well
/// around PMOS.
/// `content` lists the ringed shapes; the ring's tap keeps every clearance, and its met1 strap reaches inward
/// to exactly one met1 spacing from the content's met1 on each side.
pub fn guard_ring(r: &Rules, kind: Kind, content: &[(Layer, Rect)]) -> GuardRing {
    let c = r.licon_size;
    let tap_w = c + 2 * r.tap_enc_licon_dir;
    let extent = |layer: Layer| content.iter().filter(|(l, _)| *l == layer).map(|(_, b)| *b).reduce(|a, b| a.union(&b));
    // Tap inner edge on each side: the largest clearance over the content's layers.
    let (mut left, mut bottom, mut right, mut top) = (i64::MAX, i64::MAX, i64::MIN, i64::MIN);
    for clearance in ring_clearances(r, kind) {
        if let Some(b) = extent(clearance.layer) {
            left = left.min(b.x0 - clearance.space);
            bottom = bottom.min(b.y0 - clearance.space);
            right = right.max(b.x1 + clearance.space);
            top = top.max(b.y1 + clearance.space);
        }
    }
    let snap = |v: i64, up: bool| if up { snap_up(v, r.grid) } else { -snap_up(-v, r.grid) };
    let inner = Rect::new(snap(left, false), snap(bottom, false), snap(right, true), snap(top, true));
    let outer = inner.grow(tap_w);
    let mut d = Drawing::new(ring_name(kind, outer));
    let sides = ring(outer, tap_w);
    for side in sides {
        d.rect(tech::TAP, side);
        d.rect(tech::LI, side);
    }
    // Contacts: the bottom and top sides run the full width, the left and right sides between them.
    let pitch = c + r.licon_space.max(r.mcon_space);
    let inset = r.tap_enc_licon_dir;
    let mut cuts = Vec::new();
    for y in [outer.y0 + inset, outer.y1 - inset - c] {
        for x in cut_positions(outer.x0 + inset, outer.x1 - inset, c, pitch, r.grid) {
            cuts.push(Rect::new(x, y, x + c, y + c));
        }
    }
    for x in [outer.x0 + inset, outer.x1 - inset - c] {
        for y in cut_positions(outer.y0 + tap_w + inset, outer.y1 - tap_w - inset, c, pitch, r.grid) {
            cuts.push(Rect::new(x, y, x + c, y + c));
        }
    }
    for cut in cuts {
        d.rect(tech::LICON, cut);
        d.rect(tech::MCON, Rect::new(cut.x0, cut.y0, cut.x0 + r.mcon_size, cut.y0 + r.mcon_size));
    }
    // The met1 strap: from the tap's outer edge inward to one met1 spacing from the content's met1.
    let m1 = extent(tech::MET1).unwrap_or(inner);
    let reach = Rect::new(m1.x0 - r.met1_space, m1.y0 - r.met1_space, m1.x1 + r.met1_space, m1.y1 + r.met1_space);
    let strap = [
        Rect::new(outer.x0, outer.y0, outer.x1, reach.y0),
        Rect::new(outer.x0, reach.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, reach.y0, reach.x0, reach.y1),
        Rect::new(reach.x1, reach.y0, outer.x1, reach.y1),
    ];
    for side in strap {
        d.rect(tech::MET1, side);
    }
    // Implants: the tap's own, abutting the opposite implant that fills the inside.
    // A resistor's inside takes p+ as well, as the kit's Magic technology puts it over the resistor's poly.
    let (tap_sdm, inside_sdm) = match kind {
        Kind::Mim => unreachable!("{}", NO_RING),
        Kind::Nfet => (tech::PSDM, tech::NSDM),
        Kind::Pfet => (tech::NSDM, tech::PSDM),
        Kind::Res => (tech::PSDM, tech::PSDM),
    };
    let implant_inner = inner.grow(-r.sdm_enc);
    for side in ring(outer.grow(r.sdm_enc), r.sdm_enc * 2 + tap_w) {
        d.rect(tap_sdm, side);
    }
    d.rect(inside_sdm, implant_inner);
    let marker = match kind {
        Kind::Mim => unreachable!("{}", NO_RING),
        Kind::Nfet | Kind::Res => outer.grow(r.hvi_enc_diff),
        Kind::Pfet => {
            let well = outer.grow(r.nwell_enc_mv_ntap);
            d.rect(tech::NWELL, well);
            well
        }
    };
    // HVI over the whole ring and its inside (for PMOS, over the whole n-well: nwell.9). A resistor's ring takes it
    // too, so that its tap is thick-oxide like the NMOS rings it will stand beside.
    d.rect(tech::HVI, marker);
    GuardRing { drawing: d, outer, strap }
}
