//! The drop along a bank's VDD and VSS rails. Each rail is two met4 lines drawn in pieces, the line at the bank's foot
//! and the columns' upper line, joined in every column by a met2 riser. A line is a conductor whose width at each
//! point is the sum of the heights of its pieces there. The rail is held at 0 V at its pins, and the bias cell and each
//! column draw their current where their vias meet the foot line. The network is small, so it is solved exactly.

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

/// A resistor between a point of one line and a point of another (line index, x).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Join {
    pub from: (usize, i64),
    pub to: (usize, i64),
    pub ohm: f64,
}

/// The drop at each tap, in volts, of a rail of `lines` (each a list of pieces) with `sheet_ohm` ohms a square, joined
/// by `joins`, held at 0 V at each of `pins` and drawn from by `taps` (line index and tap).
pub fn solve(lines: &[Vec<Rect>], sheet_ohm: f64, joins: &[Join], pins: &[(usize, i64)], taps: &[(usize, Tap)]) -> Result<Vec<f64>, String> {
    if pins.is_empty() {
        return Err("a rail with no pin".into());
    }
    if !(sheet_ohm > 0.0) {
        return Err(format!("a sheet resistance of {sheet_ohm} ohm"));
    }
    if let Some(bad) = joins.iter().find(|j| !(j.ohm > 0.0) || !j.ohm.is_finite()) {
        return Err(format!("a join of {} ohm", bad.ohm));
    }
    let points = pins.iter().copied().chain(taps.iter().map(|(line, tap)| (*line, tap.x))).chain(joins.iter().flat_map(|j| [j.from, j.to]));
    let mut nodes: Vec<(usize, i64)> = points.collect();
    if let Some((line, _)) = nodes.iter().find(|(line, _)| *line >= lines.len()) {
        return Err(format!("line {line} of a rail of {} lines", lines.len()));
    }
    nodes.sort_unstable();
    nodes.dedup();
    let index = |p: &(usize, i64)| nodes.binary_search(p).expect("every point is a node");

    // Conductances along each line and across the joins
    let n = nodes.len();
    let mut g = vec![vec![0.0; n]; n];
    let mut connect = |a: usize, b: usize, ohm: f64| {
        g[a][a] += 1.0 / ohm;
        g[b][b] += 1.0 / ohm;
        g[a][b] -= 1.0 / ohm;
        g[b][a] -= 1.0 / ohm;
    };
    for (line, pieces) in lines.iter().enumerate() {
        let stretches = widths(pieces).map_err(|e| format!("line {line}: {e}"))?;
        let on: Vec<usize> = (0..n).filter(|&i| nodes[i].0 == line).collect();
        for pair in on.windows(2) {
            let ohm = resistance(&stretches, sheet_ohm, nodes[pair[0]].1, nodes[pair[1]].1).map_err(|e| format!("line {line}: {e}"))?;
            connect(pair[0], pair[1], ohm);
        }
        if let Some(&i) = on.iter().find(|&&i| !stretches.iter().any(|&(x0, x1, width)| width > 0 && x0 <= nodes[i].1 && nodes[i].1 <= x1)) {
            return Err(format!("line {line}: the rail does not reach x = {} nm", nodes[i].1));
        }
    }
    for join in joins {
        connect(index(&join.from), index(&join.to), join.ohm);
    }
    let mut drawn = vec![0.0; n];
    for (line, tap) in taps {
        drawn[index(&(*line, tap.x))] += tap.current_a;
    }

    // A held node's row becomes v = 0; Gaussian elimination with partial pivoting
    for pin in pins {
        let i = index(pin);
        g[i] = vec![0.0; n];
        g[i][i] = 1.0;
        drawn[i] = 0.0;
    }
    let scale = g.iter().flatten().fold(0.0f64, |m, x| m.max(x.abs()));
    for col in 0..n {
        let pivot = (col..n).max_by(|&a, &b| g[a][col].abs().total_cmp(&g[b][col].abs())).expect("a row");
        if g[pivot][col].abs() <= scale * 1e-12 {
            return Err(format!("part of the rail reaches no pin (near line {}, x = {} nm)", nodes[col].0, nodes[col].1));
        }
        g.swap(col, pivot);
        drawn.swap(col, pivot);
        for row in col + 1..n {
            let m = g[row][col] / g[col][col];
            if m != 0.0 {
                for k in col..n {
                    g[row][k] -= m * g[col][k];
                }
                drawn[row] -= m * drawn[col];
            }
        }
    }
    let mut v = vec![0.0; n];
    for i in (0..n).rev() {
        let known: f64 = (i + 1..n).map(|k| g[i][k] * v[k]).sum();
        v[i] = (drawn[i] - known) / g[i][i];
    }
    Ok(taps.iter().map(|(line, tap)| v[index(&(*line, tap.x))]).collect())
}

/// The drop at each tap, in volts, of one line drawn as `pieces`, held at 0 V at each x of `pins`.
pub fn drops(pieces: &[Rect], sheet_ohm: f64, pins: &[i64], taps: &[Tap]) -> Result<Vec<f64>, String> {
    let pins: Vec<(usize, i64)> = pins.iter().map(|x| (0, *x)).collect();
    let taps: Vec<(usize, Tap)> = taps.iter().map(|t| (0, *t)).collect();
    solve(&[pieces.to_vec()], sheet_ohm, &[], &pins, &taps)
}

pub fn supply_mohm(corner: &Corner) -> Result<tech::SupplyMohm, String> {
    tech::SUPPLY_MOHM
        .iter()
        .find(|(res, _)| *res == corner.res)
        .map(|(_, mohm)| *mohm)
        .ok_or_else(|| format!("corner {}: no supply resistances for res = {}", corner.name, corner.res))
}

/// A riser's resistance in ohms: its met2 and its cuts.
pub fn rung_ohm(rung: &bank::Rung, mohm: &tech::SupplyMohm) -> f64 {
    (mohm.met2_sheet * rung.length_nm as f64 / rung.width_nm as f64 + mohm.via2 * rung.via2 as f64 + mohm.via3 * rung.via3 as f64) / 1e3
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

/// The drop of `net` at every column of a drawn bank, fed at the foot line's pins (`pins`: x of each). Each part's
/// current is split evenly among its vias on the foot line, and a column's drop is the worst of its vias'.
pub fn column_drops(bank: &DrawnBank, net: &str, mohm: &tech::SupplyMohm, pins: &[i64], column_a: f64, bias_a: f64) -> Result<Vec<f64>, String> {
    let (foot, upper) = (bank::foot_rail(bank, net), bank::upper_rail(bank, net));
    if foot.is_empty() || upper.is_empty() {
        return Err(format!("{}: {net} has no line at the foot or no upper line", bank.layout.top));
    }
    let taps_of = bank.supply_taps.get(net).filter(|t| t.len() == bank.columns.len() + 1).ok_or_else(|| format!("{}: the taps of {net} are not drawn for the bias cell and every column", bank.layout.top))?;
    let (mut taps, mut owner) = (Vec::new(), Vec::new());
    for (k, xs) in taps_of.iter().enumerate() {
        if xs.is_empty() {
            return Err(format!("{}: part {k} has no tap on {net}", bank.layout.top));
        }
        let current = if k == 0 { bias_a } else { column_a };
        for x in xs {
            taps.push((0, Tap { x: *x, current_a: current / xs.len() as f64 }));
            owner.push(k);
        }
    }
    let joins: Vec<Join> = bank.rungs.get(net).into_iter().flatten().map(|r| Join { from: (0, r.x), to: (1, r.x), ohm: rung_ohm(r, mohm) }).collect();
    let pins: Vec<(usize, i64)> = pins.iter().map(|x| (0, *x)).collect();
    let all = solve(&[foot, upper], mohm.met4_sheet / 1e3, &joins, &pins, &taps).map_err(|e| format!("{} {net}: {e}", bank.layout.top))?;
    let mut worst = vec![f64::MIN; bank.columns.len()];
    for (v, k) in all.iter().zip(&owner) {
        if *k > 0 {
            worst[k - 1] = worst[k - 1].max(*v);
        }
    }
    Ok(worst)
}

/// VDD's and VSS's worst column at each corner, fed at both ends and, for comparison, at the bias strip's end alone.
pub fn bank_drops(bank: &DrawnBank, corners: &[Corner], predictions: &[Prediction]) -> Result<Vec<RailDrop>, String> {
    let mut out = Vec::new();
    for corner in corners {
        let prediction = predictions.iter().find(|p| p.corner == corner.name).ok_or_else(|| format!("the sizing has no corner {}", corner.name))?;
        let (column_a, bias_a) = currents_a(prediction);
        let mohm = supply_mohm(corner)?;
        for net in bank::FED_AT_BOTH_ENDS {
            let both = column_drops(bank, net, &mohm, &[bank.outline.x0, bank.outline.x1], column_a, bias_a)?;
            let one = column_drops(bank, net, &mohm, &[bank.outline.x0], column_a, bias_a)?;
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
    fn a_second_line_joined_at_both_ends_by_small_joins_halves_the_drop() {
        let lines = [vec![line(0, 100_000, 0)], vec![line(0, 100_000, 5_000)]];
        let joins = [Join { from: (0, 0), to: (1, 0), ohm: 1e-9 }, Join { from: (0, 100_000), to: (1, 100_000), ohm: 1e-9 }];
        let v = solve(&lines, 0.05, &joins, &[(0, 0)], &[(0, Tap { x: 100_000, current_a: 1e-3 })]).unwrap();
        assert!((v[0] - 2.5e-3).abs() < 1e-9, "{v:?}");
    }

    #[test]
    fn a_join_adds_its_own_resistance() {
        // The tap on the second line, 1 ohm away from the first's far end: 5 mV and 1 mV
        let lines = [vec![line(0, 100_000, 0)], vec![line(0, 10_000, 5_000)]];
        let joins = [Join { from: (0, 100_000), to: (1, 0), ohm: 1.0 }];
        let v = solve(&lines, 0.05, &joins, &[(0, 0)], &[(1, Tap { x: 0, current_a: 1e-3 })]).unwrap();
        assert!((v[0] - 6e-3).abs() < 1e-12, "{v:?}");
    }

    #[test]
    fn a_line_that_reaches_no_pin_or_a_join_of_no_resistance_fails() {
        let lines = [vec![line(0, 100_000, 0)], vec![line(0, 100_000, 5_000)]];
        let e = solve(&lines, 0.05, &[], &[(0, 0)], &[(1, Tap { x: 50_000, current_a: 1e-3 })]).unwrap_err();
        assert!(e.contains("reaches no pin"), "{e}");
        let zero = [Join { from: (0, 0), to: (1, 0), ohm: 0.0 }];
        assert!(solve(&lines, 0.05, &zero, &[(0, 0)], &[(1, Tap { x: 0, current_a: 1e-3 })]).unwrap_err().contains("a join of 0 ohm"));
        let e = solve(&lines, 0.05, &[], &[(2, 0)], &[(0, Tap { x: 0, current_a: 1e-3 })]).unwrap_err();
        assert!(e.contains("line 2 of a rail of 2 lines"), "{e}");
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
