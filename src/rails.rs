//! The drop along a bank's VDD and VSS rails. A rail is the union of its drawn lines, treated as one conductor whose
//! width at each point is the sum of the heights of the lines there, with every line of the net tied together at each
//! node. It is held at 0 V at its pins, and each column and the bias strip draw their current at their middles. The
//! chain is solved exactly, so the drop at every tap comes out of one small tridiagonal system.

use std::collections::BTreeMap;

use crate::layout::bank::{self, DrawnBank};
use crate::layout::geometry::Rect;
use crate::sizing::Prediction;
use crate::spec::Corner;
use crate::tech;

/// The largest drop that a bank's VDD or VSS rail may have at any column, in millivolts.
pub const DROP_MAX_MV: f64 = 5.0;

/// A current drawn from the rail at `x`, in amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tap {
    pub x: i64,
    pub current_a: f64,
}

/// The conductor's width at each stretch of x: the union of `pieces` in each band of height, summed over the bands.
/// Returns (x0, x1, width) for each stretch between the pieces' ends, in order.
fn widths(pieces: &[Rect]) -> Result<Vec<(i64, i64, i64)>, String> {
    let mut bands: BTreeMap<(i64, i64), Vec<(i64, i64)>> = BTreeMap::new();
    for p in pieces {
        if p.width() <= 0 || p.height() <= 0 {
            return Err(format!("a rail piece with no area at ({}, {})", p.x0, p.y0));
        }
        bands.entry((p.y0, p.y1)).or_default().push((p.x0, p.x1));
    }
    let keys: Vec<(i64, i64)> = bands.keys().copied().collect();
    for pair in keys.windows(2) {
        if pair[1].0 < pair[0].1 {
            return Err(format!("rail pieces overlap in height at y = {} nm but differ in extent", pair[1].0));
        }
    }
    let mut xs: Vec<i64> = pieces.iter().flat_map(|p| [p.x0, p.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    Ok(xs
        .windows(2)
        .map(|s| {
            let width = bands.iter().filter(|(_, spans)| spans.iter().any(|(a, b)| *a <= s[0] && *b >= s[1])).map(|((y0, y1), _)| y1 - y0).sum();
            (s[0], s[1], width)
        })
        .collect())
}

fn resistance(stretches: &[(i64, i64, i64)], sheet_ohm: f64, a: i64, b: i64) -> Result<f64, String> {
    let (mut ohm, mut covered) = (0.0, 0);
    for &(x0, x1, width) in stretches {
        let (from, to) = (x0.max(a), x1.min(b));
        if to <= from {
            continue;
        }
        if width == 0 {
            return Err(format!("the rail is broken between x = {from} and {to} nm"));
        }
        ohm += sheet_ohm * (to - from) as f64 / width as f64;
        covered += to - from;
    }
    if covered < b - a {
        return Err(format!("the rail does not reach from x = {a} to {b} nm"));
    }
    Ok(ohm)
}

/// The drop at each tap, in volts, of a rail drawn as `pieces` with `sheet_ohm` ohms a square, held at 0 V at each x
/// of `pins`.
pub fn drops(pieces: &[Rect], sheet_ohm: f64, pins: &[i64], taps: &[Tap]) -> Result<Vec<f64>, String> {
    if pins.is_empty() {
        return Err("a rail with no pin".into());
    }
    if !(sheet_ohm > 0.0) {
        return Err(format!("a sheet resistance of {sheet_ohm} ohm"));
    }
    let stretches = widths(pieces)?;
    let mut nodes: Vec<i64> = pins.iter().copied().chain(taps.iter().map(|t| t.x)).collect();
    nodes.sort_unstable();
    nodes.dedup();

    // Conductance between neighbours, current drawn and whether a node is held
    let n = nodes.len();
    let mut g = Vec::with_capacity(n.saturating_sub(1));
    for pair in nodes.windows(2) {
        g.push(1.0 / resistance(&stretches, sheet_ohm, pair[0], pair[1])?);
    }
    let mut drawn = vec![0.0; n];
    for tap in taps {
        let at = nodes.binary_search(&tap.x).expect("every tap is a node");
        drawn[at] += tap.current_a;
    }
    let held: Vec<bool> = nodes.iter().map(|x| pins.contains(x)).collect();

    // Tridiagonal solve of G v = drawn, a held node's row replaced by v = 0
    let (mut lower, mut diag, mut upper, mut rhs) = (vec![0.0; n], vec![0.0; n], vec![0.0; n], drawn);
    for i in 0..n {
        if held[i] {
            diag[i] = 1.0;
            rhs[i] = 0.0;
            continue;
        }
        if i > 0 {
            lower[i] = -g[i - 1];
            diag[i] += g[i - 1];
        }
        if i + 1 < n {
            upper[i] = -g[i];
            diag[i] += g[i];
        }
    }
    for i in 1..n {
        let m = lower[i] / diag[i - 1];
        diag[i] -= m * upper[i - 1];
        rhs[i] -= m * rhs[i - 1];
    }
    let mut v = vec![0.0; n];
    for i in (0..n).rev() {
        let above = if i + 1 < n { upper[i] * v[i + 1] } else { 0.0 };
        v[i] = (rhs[i] - above) / diag[i];
    }
    Ok(taps.iter().map(|t| v[nodes.binary_search(&t.x).expect("every tap is a node")]).collect())
}

pub fn sheet_ohm(corner: &Corner) -> Result<f64, String> {
    tech::MET4_SHEET_MOHM
        .iter()
        .find(|(res, _)| *res == corner.res)
        .map(|(_, mohm)| mohm / 1e3)
        .ok_or_else(|| format!("corner {}: no met4 sheet resistance for res = {}", corner.name, corner.res))
}

/// The worst column of one rail at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct RailDrop {
    pub net: String,
    pub corner: String,
    /// The column with the largest drop, counted from 0 at the bias strip.
    pub column: usize,
    pub drop_mv: f64,
    /// The same rail fed from the bias strip's end alone.
    pub one_end_mv: f64,
}

/// The currents that a column and the bias strip draw at a corner, by the sizing: the tail and the sink, and the
/// reference and the Mz stack.
pub fn currents_a(prediction: &Prediction) -> (f64, f64) {
    let column = prediction.tail_ua + prediction.sink_ua;
    (column * 1e-6, (prediction.idd_ua - column) * 1e-6)
}

/// The drop of `net` at every column of a drawn bank, fed at its pins (`pins`: x of each).
pub fn column_drops(bank: &DrawnBank, net: &str, sheet_ohm: f64, pins: &[i64], column_a: f64, bias_a: f64) -> Result<Vec<f64>, String> {
    let pieces = bank::rail(bank, net, bank::RAIL_LAYER);
    if pieces.is_empty() {
        return Err(format!("{}: no {net} lines on met4", bank.layout.top));
    }
    let mut taps = vec![Tap { x: bank.bias.center().0, current_a: bias_a }];
    taps.extend(bank.columns.iter().map(|c| Tap { x: c.center().0, current_a: column_a }));
    let all = drops(&pieces, sheet_ohm, pins, &taps).map_err(|e| format!("{} {net}: {e}", bank.layout.top))?;
    Ok(all[1..].to_vec())
}

/// VDD's and VSS's worst column at each corner, fed at both ends and, for comparison, at the bias strip's end alone.
pub fn bank_drops(bank: &DrawnBank, corners: &[Corner], predictions: &[Prediction]) -> Result<Vec<RailDrop>, String> {
    let mut out = Vec::new();
    for corner in corners {
        let prediction = predictions.iter().find(|p| p.corner == corner.name).ok_or_else(|| format!("the sizing has no corner {}", corner.name))?;
        let (column_a, bias_a) = currents_a(prediction);
        let sheet = sheet_ohm(corner)?;
        for net in bank::FED_AT_BOTH_ENDS {
            let both = column_drops(bank, net, sheet, &[bank.outline.x0, bank.outline.x1], column_a, bias_a)?;
            let one = column_drops(bank, net, sheet, &[bank.outline.x0], column_a, bias_a)?;
            let (column, drop) = both.iter().copied().enumerate().fold((0, f64::MIN), |best, (k, d)| if d > best.1 { (k, d) } else { best });
            let one_end = one.iter().copied().fold(f64::MIN, f64::max);
            out.push(RailDrop { net: net.to_string(), corner: corner.name.clone(), column, drop_mv: drop * 1e3, one_end_mv: one_end * 1e3 });
        }
    }
    Ok(out)
}

/// The worst of `drops`, the first of equals.
pub fn worst<'a>(drops: impl IntoIterator<Item = &'a RailDrop>) -> Option<&'a RailDrop> {
    drops.into_iter().fold(None, |best: Option<&RailDrop>, d| if best.is_none_or(|b| d.drop_mv > b.drop_mv) { Some(d) } else { best })
}

/// Refuses a bank whose worst rail drops more than the bound, naming the rail, the column, the corner and the drop. A
/// bank with no drop, or with one that is not a number, is refused too.
pub fn check(cell: &str, drops: &[RailDrop]) -> Result<(), String> {
    if let Some(bad) = drops.iter().find(|d| !d.drop_mv.is_finite()) {
        return Err(format!("{cell}: {} has no drop at {} ({})", bad.net, bad.corner, bad.drop_mv));
    }
    let worst = worst(drops).ok_or_else(|| format!("{cell}: no rail drop to check"))?;
    if worst.drop_mv > DROP_MAX_MV {
        return Err(format!(
            "{cell}: {} drops {:.2} mV at column {} at {}, more than the {DROP_MAX_MV} mV that a rail may drop",
            worst.net, worst.drop_mv, worst.column, worst.corner
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(x0: i64, x1: i64, y0: i64) -> Rect {
        Rect::new(x0, y0, x1, y0 + 1_000)
    }

    #[test]
    fn one_tap_at_the_end_of_a_line_fed_at_the_other() {
        // 100 squares of 0.05 ohm carrying 1 mA: 5 mV
        let v = drops(&[line(0, 100_000, 0)], 0.05, &[0], &[Tap { x: 100_000, current_a: 1e-3 }]).unwrap();
        assert!((v[0] - 5e-3).abs() < 1e-12, "{v:?}");
    }

    #[test]
    fn two_lines_in_parallel_halve_the_drop() {
        let pieces = [line(0, 100_000, 0), line(0, 100_000, 5_000)];
        let v = drops(&pieces, 0.05, &[0], &[Tap { x: 100_000, current_a: 1e-3 }]).unwrap();
        assert!((v[0] - 2.5e-3).abs() < 1e-12, "{v:?}");
    }

    #[test]
    fn a_tap_in_the_middle_of_a_line_fed_at_both_ends_sees_a_quarter() {
        let v = drops(&[line(0, 100_000, 0)], 0.05, &[0, 100_000], &[Tap { x: 50_000, current_a: 1e-3 }]).unwrap();
        assert!((v[0] - 1.25e-3).abs() < 1e-12, "{v:?}");
    }

    #[test]
    fn overlapping_pieces_of_one_band_count_once() {
        let pieces = [line(0, 60_000, 0), line(40_000, 100_000, 0)];
        let v = drops(&pieces, 0.05, &[0], &[Tap { x: 100_000, current_a: 1e-3 }]).unwrap();
        assert!((v[0] - 5e-3).abs() < 1e-12, "{v:?}");
    }

    #[test]
    fn a_broken_rail_fails() {
        let pieces = [line(0, 40_000, 0), line(60_000, 100_000, 0)];
        let e = drops(&pieces, 0.05, &[0], &[Tap { x: 100_000, current_a: 1e-3 }]).unwrap_err();
        assert!(e.contains("broken between x = 40000 and 60000"), "{e}");
    }

    #[test]
    fn a_tap_beyond_the_rail_fails() {
        let e = drops(&[line(0, 40_000, 0)], 0.05, &[0], &[Tap { x: 50_000, current_a: 1e-3 }]).unwrap_err();
        assert!(e.contains("does not reach"), "{e}");
    }

    #[test]
    fn no_pin_or_no_sheet_resistance_fails() {
        assert!(drops(&[line(0, 40_000, 0)], 0.05, &[], &[Tap { x: 10_000, current_a: 1e-3 }]).is_err());
        assert!(drops(&[line(0, 40_000, 0)], 0.0, &[0], &[Tap { x: 10_000, current_a: 1e-3 }]).is_err());
        assert!(drops(&[line(0, 40_000, 0)], f64::NAN, &[0], &[Tap { x: 10_000, current_a: 1e-3 }]).is_err());
    }

    fn rail_drop(net: &str, corner: &str, mv: f64) -> RailDrop {
        RailDrop { net: net.into(), corner: corner.into(), column: 7, drop_mv: mv, one_end_mv: 4.0 * mv }
    }

    #[test]
    fn a_drop_just_past_the_bound_is_refused_by_rail_corner_and_drop() {
        assert_eq!(check("bank", &[rail_drop("VDD", "tt", 2.0), rail_drop("VSS", "ss_85", 5.0)]), Ok(()));
        let e = check("bank", &[rail_drop("VDD", "tt", 2.0), rail_drop("VSS", "ss_85", 5.006)]).unwrap_err();
        assert_eq!(e, "bank: VSS drops 5.01 mV at column 7 at ss_85, more than the 5 mV that a rail may drop");
    }

    #[test]
    fn the_check_names_the_worst_rail_in_either_order() {
        let (vdd, vss) = (rail_drop("VDD", "ff_85", 5.2), rail_drop("VSS", "tt", 5.1));
        assert!(check("bank", &[vdd.clone(), vss.clone()]).unwrap_err().contains("VDD drops 5.20 mV at column 7 at ff_85"));
        assert!(check("bank", &[vss, vdd]).unwrap_err().contains("VDD drops 5.20 mV at column 7 at ff_85"));
    }

    #[test]
    fn no_drop_or_a_drop_that_is_not_a_number_is_refused() {
        assert!(check("bank", &[]).unwrap_err().contains("no rail drop"));
        assert!(check("bank", &[rail_drop("VDD", "tt", f64::NAN), rail_drop("VSS", "tt", 1.0)]).unwrap_err().contains("VDD has no drop at tt"));
        assert!(check("bank", &[rail_drop("VDD", "tt", 1.0), rail_drop("VSS", "tt", f64::INFINITY)]).is_err());
    }

    #[test]
    fn the_worst_is_found_in_either_order() {
        let drop = |net: &str, mv: f64| RailDrop { net: net.into(), corner: "tt".into(), column: 0, drop_mv: mv, one_end_mv: mv };
        assert_eq!(worst(&[drop("VDD", 2.0), drop("VSS", 3.0)]).unwrap().net, "VSS");
        assert_eq!(worst(&[drop("VSS", 3.0), drop("VDD", 2.0)]).unwrap().net, "VSS");
        assert!(worst(&[]).is_none());
    }
}
