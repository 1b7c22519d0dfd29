//! The MiM array: unit capacitors of sky130_fd_pr__cap_mim_m3_1 in a grid on one met3 bottom plate.
//! Each unit is a square of capm with an array of via3 inside it that takes its top plate up to met4; a met4 sheet
//! over the active units joins their top plates. A ring of dummy units may surround the active ones, each dummy's
//! met4 taken down to the bottom plate through via3 beside it, so that both its plates sit on one net.

use super::geometry::{cut_positions, Drawing, Placed, Rect};
use crate::tech::{self, Rules};

/// A drawn array and where its parts lie, in the array's own coordinates.
#[derive(Clone, Debug)]
pub struct MimArray {
    pub drawing: Drawing,
    /// The unit capacitor placed at every site.
    pub unit: Drawing,
    /// The met3 bottom plate under every unit.
    pub plate: Rect,
    /// The met4 sheet joining the active units' top plates.
    pub top_plate: Rect,
    /// The plate's lower left corner, beside every capm, via3 and met4.
    pub corner: Rect,
    /// capm of each active unit, row by row from the bottom left.
    pub units: Vec<Rect>,
    /// capm of each dummy unit.
    pub dummies: Vec<Rect>,
    /// Distance from one site to the next, the same along both axes.
    pub pitch: i64,
}

/// Columns and rows of `count` active units: the full rectangle nearest a square, never taller than wide.
pub fn grid(count: u32) -> (u32, u32) {
    let rows = (1..=count).filter(|r| count % r == 0 && r * r <= count).max().unwrap_or(1);
    (count / rows, rows)
}

/// Lower edges of the via3 cuts along [lo, hi] at the closest pitch.
fn via3_positions(r: &Rules, lo: i64, hi: i64) -> Vec<i64> {
    cut_positions(lo, hi, r.via3_size, r.via3_size + r.via3_space, r.grid)
}

/// One unit capacitor, lower left at the origin: capm, its via3 array kept capm.4 inside the edge, met4 over it.
pub fn unit_cap(r: &Rules, (w, l): (i64, i64)) -> Drawing {
    let capm = Rect::new(0, 0, w, l);
    let mut d = Drawing::new(format!("kedcol_mim_w{w}_l{l}"));
    d.rect(tech::CAPM, capm);
    let v = r.via3_size;
    let inset = r.capm_enc_via3;
    for y in via3_positions(r, inset, l - inset) {
        for x in via3_positions(r, inset, w - inset) {
            d.rect(tech::VIA3, Rect::new(x, y, x + v, y + v));
        }
    }
    d.rect(tech::MET4, capm);
    d
}

/// The side of a dummy on which its met4 goes down to the bottom plate: always away from the active units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Below,
    Above,
    Left,
    Right,
}

/// The via3 row and met4 that tie a dummy's top plate to the bottom plate on `side`, kept capm.5 from its capm.
fn tie(r: &Rules, d: &mut Drawing, capm: Rect, side: Side) {
    let v = r.via3_size;
    let gap = r.capm_via3_space;
    let enclosure = r.met4_enc_via3;
    let (cuts, reach) = match side {
        Side::Below => {
            let y = capm.y0 - gap - v;
            let xs = via3_positions(r, capm.x0 + enclosure, capm.x1 - enclosure);
            (xs.into_iter().map(|x| (x, y)).collect::<Vec<_>>(), Rect::new(capm.x0, y - enclosure, capm.x1, capm.y0))
        }
        Side::Above => {
            let y = capm.y1 + gap;
            let xs = via3_positions(r, capm.x0 + enclosure, capm.x1 - enclosure);
            (xs.into_iter().map(|x| (x, y)).collect(), Rect::new(capm.x0, capm.y1, capm.x1, y + v + enclosure))
        }
        Side::Left => {
            let x = capm.x0 - gap - v;
            let ys = via3_positions(r, capm.y0 + enclosure, capm.y1 - enclosure);
            (ys.into_iter().map(|y| (x, y)).collect(), Rect::new(x - enclosure, capm.y0, capm.x0, capm.y1))
        }
        Side::Right => {
            let x = capm.x1 + gap;
            let ys = via3_positions(r, capm.y0 + enclosure, capm.y1 - enclosure);
            (ys.into_iter().map(|y| (x, y)).collect(), Rect::new(capm.x1, capm.y0, x + v + enclosure, capm.y1))
        }
    };
    for (x, y) in cuts {
        d.rect(tech::VIA3, Rect::new(x, y, x + v, y + v));
    }
    d.rect(tech::MET4, reach);
}

/// `count` units of `unit_nm` in the grid that `grid` gives, in a ring of dummies if `dummy_ring`.
pub fn mim_array(r: &Rules, unit_nm: (i64, i64), count: u32, dummy_ring: bool) -> Result<MimArray, String> {
    mim_array_in(r, unit_nm, count, dummy_ring, grid(count))
}

/// `count` units of `unit_nm` `columns` wide, in a full rectangle.
pub fn mim_columns(r: &Rules, unit_nm: (i64, i64), count: u32, columns: u32) -> Result<MimArray, String> {
    if columns == 0 || count % columns != 0 {
        return Err(format!("{count} MiM units do not fill {columns} columns"));
    }
    mim_array_in(r, unit_nm, count, false, (columns, count / columns))
}

fn mim_array_in(r: &Rules, unit_nm: (i64, i64), count: u32, dummy_ring: bool, (columns, rows): (u32, u32)) -> Result<MimArray, String> {
    let (w, l) = unit_nm;
    if count == 0 {
        return Err("a MiM array of no unit".into());
    }
    if w < r.capm_width || l < r.capm_width || w % r.grid != 0 || l % r.grid != 0 {
        return Err(format!("a MiM unit of {w} x {l} nm is under capm.1 or off the grid"));
    }
    if w != l {
        return Err(format!("a MiM unit of {w} x {l} nm is not square; the array steps both ways at one pitch"));
    }
    let unit = unit_cap(r, unit_nm);
    // The dummies' met4 stands one capm spacing from the sheet over the active units, which is wider than 3 um.
    let pitch = w + r.capm_space.max(r.met4_wide_space);
    let ring = i64::from(dummy_ring);
    let (sites_x, sites_y) = (columns as i64 + 2 * ring, rows as i64 + 2 * ring);

    let mut d = Drawing::new(format!("kedcol_mim_array_{columns}x{rows}{}", if dummy_ring { "_ring" } else { "" }));
    let mut units = Vec::new();
    let mut dummies = Vec::new();
    for j in 0..sites_y {
        for i in 0..sites_x {
            let (x, y) = (i * pitch, j * pitch);
            d.placed.push(Placed { cell: unit.name.clone(), dx: x, dy: y });
            let capm = Rect::new(x, y, x + w, y + l);
            let inside = (ring..sites_x - ring).contains(&i) && (ring..sites_y - ring).contains(&j);
            if inside {
                units.push(capm);
                continue;
            }
            let side = if j == 0 {
                Side::Below
            } else if j == sites_y - 1 {
                Side::Above
            } else if i == 0 {
                Side::Left
            } else {
                Side::Right
            };
            tie(r, &mut d, capm, side);
            dummies.push(capm);
        }
    }

    // The bottom plate: capm.3 around every unit, and room beside the outer units for a row of via3 (capm.5, via3.5)
    let margin = (r.capm_via3_space + r.via3_size + r.met3_enc_via3_dir).max(r.met3_enc_capm);
    let sites = Rect::new(0, 0, (sites_x - 1) * pitch + w, (sites_y - 1) * pitch + l);
    let plate = sites.grow(margin);
    d.rect(tech::MET3, plate);
    let top_plate = units.iter().copied().reduce(|a, b| a.union(&b)).expect("an array has a unit");
    d.rect(tech::MET4, top_plate);
    let corner = Rect::new(plate.x0, plate.y0, sites.x0, sites.y0);
    Ok(MimArray { drawing: d, unit, plate, top_plate, corner, units, dummies, pitch })
}

/// The eight sites around each active unit, at one pitch, each holding a unit or a dummy: every active unit then
/// sees the same neighbours on every side.
pub fn ring_check(array: &MimArray) -> Result<(), String> {
    let all: Vec<Rect> = array.units.iter().chain(&array.dummies).copied().collect();
    let p = array.pitch;
    for unit in &array.units {
        for (dx, dy) in [(-p, -p), (0, -p), (p, -p), (-p, 0), (p, 0), (-p, p), (0, p), (p, p)] {
            let site = unit.shift(dx, dy);
            if !all.contains(&site) {
                let um = |v: i64| v as f64 / 1000.0;
                return Err(format!(
                    "{}: the unit at ({:.3}, {:.3}) um has no unit or dummy at ({:.3}, {:.3}) um",
                    array.drawing.name,
                    um(unit.x0),
                    um(unit.y0),
                    um(site.x0),
                    um(site.y0)
                ));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const UNIT: (i64, i64) = crate::describe::MIM_UNIT_NM;

    #[test]
    fn grid_is_nearest_a_square() {
        assert_eq!(grid(9), (3, 3));
        assert_eq!(grid(10), (5, 2));
        assert_eq!(grid(12), (4, 3));
        assert_eq!(grid(7), (7, 1));
        assert_eq!(grid(1), (1, 1));
    }

    #[test]
    fn ring_of_dummies_surrounds_every_unit() {
        let r = tech::sky130();
        let array = mim_array(&r, UNIT, 10, true).unwrap();
        assert_eq!((array.units.len(), array.dummies.len()), (10, 18));
        assert_eq!(ring_check(&array), Ok(()));
    }

    #[test]
    fn a_missing_dummy_opens_the_ring() {
        let r = tech::sky130();
        let full = mim_array(&r, UNIT, 10, true).unwrap();
        for k in 0..full.dummies.len() {
            let mut array = full.clone();
            let gone = array.dummies.remove(k);
            let err = ring_check(&array).expect_err("a ring with a dummy missing passed");
            let at = format!("({:.3}, {:.3}) um", gone.x0 as f64 / 1000.0, gone.y0 as f64 / 1000.0);
            assert!(err.contains(&at), "{err} does not name {at}");
        }
        let bare = mim_array(&r, UNIT, 9, false).unwrap();
        assert!(ring_check(&bare).is_err(), "an array with no ring passed");
    }

    #[test]
    fn via3_keeps_its_rules_to_capm() {
        let r = tech::sky130();
        let array = mim_array(&r, UNIT, 10, true).unwrap();
        let vias: Vec<Rect> = array.unit.shapes.iter().filter(|(layer, _)| *layer == tech::VIA3).map(|(_, v)| *v).collect();
        let capm = Rect::new(0, 0, UNIT.0, UNIT.1);
        assert!(vias.iter().all(|v| capm.grow(-r.capm_enc_via3).contains(v)), "a via3 is closer than capm.4 to the edge");
        let ties: Vec<Rect> = array.drawing.shapes.iter().filter(|(layer, _)| *layer == tech::VIA3).map(|(_, v)| *v).collect();
        assert!(!ties.is_empty());
        for tie in &ties {
            assert!(array.plate.grow(-r.met3_enc_via3_dir).contains(tie), "a tie via3 at {tie:?} is outside via3.5 of the plate");
            for unit in array.units.iter().chain(&array.dummies) {
                assert!(!unit.grow(r.capm_via3_space).overlaps(tie), "a tie via3 at {tie:?} is within capm.5 of {unit:?}");
            }
        }
    }

    #[test]
    fn one_unit_draws_and_no_unit_is_refused() {
        let r = tech::sky130();
        assert_eq!(mim_array(&r, UNIT, 1, true).unwrap().dummies.len(), 8);
        assert!(mim_array(&r, UNIT, 0, false).is_err());
        assert!(mim_array(&r, (7_000, 5_000), 4, false).is_err());
        assert!(mim_array(&r, (7_002, 7_002), 4, false).is_err());
    }
}
