//! Bused finger rows: fingers of one or more devices of one kind in one row, each terminal brought up on met1 to a
//! met2 bus of its net above the row. Neighbouring fingers share a source or drain column where their nets allow,
//! and the diffusion is broken where they do not. The matched rows (the pair, the load and the mirror rows) are
//! bused rows with a dummy finger at each end whose gate, source and drain sit on the rail.

use std::collections::BTreeMap;

use super::geometry::{cut_positions, Drawing, Rect};
use crate::config::Unit;
use crate::describe::{Device, Kind, Order};
use crate::tech::{self, Rules};

/// Prefix of every matched row's structure; the dummy check finds the rows by it.
pub const MATCHED_PREFIX: &str = "kedcol_matched_";

/// One finger: a unit transistor of `device`, or a dummy (no device) with every terminal on the rail.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub device: Option<String>,
    pub gate: String,
    pub source: String,
    pub drain: String,
}

impl Finger {
    pub fn of(device: &Device) -> Finger {
        let net = |t: &str| device.net(t).unwrap_or_default().to_string();
        Finger { device: Some(device.name.clone()), gate: net("g"), source: net("s"), drain: net("d") }
    }
    pub fn dummy(rail: &str) -> Finger {
        Finger { device: None, gate: rail.into(), source: rail.into(), drain: rail.into() }
    }
    fn has(&self, net: &str) -> bool {
        self.source == net || self.drain == net
    }
}

/// Device index (0 for A, 1 for B) of each finger of a common-centroid pair of `count` fingers each:
/// blocks A B B A then B A A B, each block balanced on its own, so that the first finger is A's and the last B's.
/// An odd count ends with a lone A B, and cannot be common-centroid.
pub fn common_centroid(count: u32) -> Vec<usize> {
    let blocks = count / 2;
    let mut order = Vec::new();
    for k in 0..blocks {
        let block = if k < blocks.div_ceil(2) { [0, 1, 1, 0] } else { [1, 0, 0, 1] };
        order.extend(block);
    }
    if count % 2 == 1 {
        order.extend([0, 1]);
    }
    order
}

/// Device index of each finger of two devices interleaved at their count ratio. Where both counts are even the
/// fingers go in pairs that share a drain; the smaller device's pairs are spread evenly, symmetric about the middle.
pub fn ratioed(counts: [u32; 2]) -> Vec<usize> {
    let group = if counts.iter().all(|c| c % 2 == 0) { 2 } else { 1 };
    let groups = [counts[0] / group, counts[1] / group];
    let (few, many) = if groups[0] <= groups[1] { (0, 1) } else { (1, 0) };
    let total = groups[0] + groups[1];
    let mut slots = vec![many; total as usize];
    for i in 0..groups[few] {
        // The i-th of the smaller device's groups at the middle of its share of the row
        let at = (2 * i + 1) * total / (2 * groups[few]);
        slots[at as usize] = few;
    }
    slots.into_iter().flat_map(|d| std::iter::repeat(d).take(group as usize)).collect()
}

/// The fingers of a matched row of two devices, in order, with a dummy at each end.
pub fn matched_fingers(devices: &[Device], order: Order, rail: &str) -> Result<Vec<Finger>, String> {
    let [a, b] = devices else {
        return Err(format!("a matched row holds two devices, not {}", devices.len()));
    };
    let indices = match order {
        Order::CommonCentroid => {
            if a.parallel != b.parallel {
                return Err(format!("a common-centroid pair needs equal counts: {} has {}, {} has {}", a.name, a.parallel, b.name, b.parallel));
            }
            common_centroid(a.parallel)
        }
        Order::Ratioed => ratioed([a.parallel, b.parallel]),
    };
    let mut fingers = vec![Finger::dummy(rail)];
    fingers.extend(indices.into_iter().map(|i| Finger::of(&devices[i])));
    fingers.push(Finger::dummy(rail));
    Ok(fingers)
}

/// A finger as drawn: its gate over the diffusion and the nets of the columns on its left and right.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DrawnFinger {
    pub finger: Finger,
    pub gate: Rect,
    pub left: String,
    pub right: String,
}

#[derive(Clone, Debug)]
pub struct BusedRow {
    pub drawing: Drawing,
    pub fingers: Vec<DrawnFinger>,
    /// The met2 bus of each net other than the rail, bottom to top.
    pub buses: Vec<(String, Rect)>,
    /// met1 of the columns on the rail, for the cell to carry down to its ring's strap.
    pub rail_columns: Vec<Rect>,
    /// met1 of the gates on the rail, for the cell to carry up to its ring's strap.
    pub rail_gates: Vec<Rect>,
}

/// Columns of one unbroken piece of diffusion: the nets of its columns and the fingers between them.
struct Island {
    columns: Vec<String>,
    fingers: Vec<usize>,
}

/// Orients each finger so that it shares a column with the one before it, breaking the diffusion where it can't.
/// A dummy at either end joins the devices' diffusion only where their end column is on its rail, so that the
/// dummies never turn the devices' fingers.
fn islands(fingers: &[Finger]) -> Vec<Island> {
    let is_dummy = |f: &Finger| f.device.is_none();
    let first = fingers.iter().position(|f| !is_dummy(f));
    let last = fingers.iter().rposition(|f| !is_dummy(f));
    let (Some(first), Some(last)) = (first, last) else {
        return fingers.iter().enumerate().map(|(k, f)| Island { columns: vec![f.source.clone(), f.drain.clone()], fingers: vec![k] }).collect();
    };
    let mut out = oriented(fingers, first, last);
    for k in (0..first).rev() {
        let f = &fingers[k];
        match out.first_mut() {
            Some(island) if island.columns[0] == f.drain && f.source == f.drain => {
                island.columns.insert(0, f.source.clone());
                island.fingers.insert(0, k);
            }
            _ => out.insert(0, Island { columns: vec![f.source.clone(), f.drain.clone()], fingers: vec![k] }),
        }
    }
    for k in last + 1..fingers.len() {
        let f = &fingers[k];
        match out.last_mut() {
            Some(island) if island.columns.last() == Some(&f.source) && f.source == f.drain => {
                island.columns.push(f.drain.clone());
                island.fingers.push(k);
            }
            _ => out.push(Island { columns: vec![f.source.clone(), f.drain.clone()], fingers: vec![k] }),
        }
    }
    out
}

/// The greedy orientation of fingers `first..=end`.
fn oriented(fingers: &[Finger], first: usize, end: usize) -> Vec<Island> {
    let mut out: Vec<Island> = Vec::new();
    for k in first..=end {
        let finger = &fingers[k];
        let last = out.last().and_then(|island| island.columns.last()).cloned();
        match last {
            Some(net) if finger.has(&net) => {
                let other = if finger.source == net { &finger.drain } else { &finger.source };
                let island = out.last_mut().expect("an island to extend");
                island.columns.push(other.clone());
                island.fingers.push(k);
            }
            _ => {
                // A new piece: face the net shared with the next finger, the drain where both or neither are.
                let next = if k < end { fingers.get(k + 1) } else { None };
                let right = match next {
                    Some(n) if n.has(&finger.source) && !n.has(&finger.drain) => finger.source.clone(),
                    _ => finger.drain.clone(),
                };
                let left = if right == finger.drain { finger.source.clone() } else { finger.drain.clone() };
                out.push(Island { columns: vec![left, right], fingers: vec![k] });
            }
        }
    }
    out
}

/// Draws `fingers` left to right in one row named `name`. Every net but `rail` gets a met2 bus above the row, in
/// the order of `bus_order` where it names the net and then in order of first use; each column and gate of the
/// net reaches its bus on a met1 stripe through a via. Columns and gates on the rail are left for the cell to join
/// to its ring.
pub fn bused_row(r: &Rules, kind: Kind, unit: Unit, name: &str, fingers: &[Finger], rail: &str, bus_order: &[&str]) -> Result<BusedRow, String> {
    if !matches!(kind, Kind::Nfet | Kind::Pfet) {
        return Err(format!("{name}: a finger row holds transistors, not {kind:?}"));
    }
    if fingers.is_empty() {
        return Err(format!("{name}: a row with no finger"));
    }
    let (w, l) = (unit.w_nm, unit.l_nm);
    let c = r.licon_size;
    let m = r.mcon_size;
    let v = r.via_size;
    let end = (r.diff_enc_licon_dir + c + r.licon_gate_space).max(r.diff_ext_gate);
    let sd = (c + 2 * r.licon_gate_space).max(r.poly_space);

    // Vertical plan, the same for both kinds so that rows of either kind side by side share their buses.
    let pitch = c + r.licon_space.max(r.mcon_space);
    let cuts_y = cut_positions(r.diff_enc_licon, w - r.diff_enc_licon, c, pitch, r.grid);
    let (cut_lo, cut_hi) = (cuts_y[0], cuts_y[cuts_y.len() - 1] + c);
    let li_lo = (cut_lo - r.li_enc_licon_dir).min(0);
    let li_hi = (cut_hi + r.li_enc_licon_dir).max(w);
    let poly_licon_space = r.poly_licon_diff_space.max(r.poly_licon_pdiff_space);
    let gate_cut_y = (w + poly_licon_space).max(li_hi + r.li_space);
    let poly_top = gate_cut_y + c + r.poly_enc_licon_dir;
    let stripe_w = (m + 2 * r.met1_enc_mcon).max(v + 2 * r.met1_enc_via);
    let bus_h = v + 2 * r.met2_enc_via_dir;
    let bus_base = gate_cut_y + c + r.met1_enc_mcon_dir;

    // Buses: the given order first, then every other net in order of first use
    let mut nets: Vec<String> = Vec::new();
    for net in bus_order {
        if *net != rail && fingers.iter().any(|f| f.gate == *net || f.has(net)) && !nets.iter().any(|n| n == net) {
            nets.push(net.to_string());
        }
    }
    for f in fingers {
        for net in [&f.gate, &f.source, &f.drain] {
            if net != rail && !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    let bus_y = |net: &str| -> i64 {
        let k = nets.iter().position(|n| n == net).expect("every net but the rail has a bus") as i64;
        bus_base + k * (bus_h + r.met2_space)
    };

    let mut d = Drawing::new(name);
    let mut drawn = Vec::new();
    let mut vias: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    let mut rail_columns = Vec::new();
    let mut rail_gates = Vec::new();
    let mut diffusion: Option<Rect> = None;
    let mut gate_cuts = Vec::new();

    // A met1 stripe from `y0` up to the bus of `net`, with its via, centred on `x`.
    let stripe = |d: &mut Drawing, vias: &mut BTreeMap<String, Vec<i64>>, net: &str, x: i64, y0: i64| {
        let x0 = x - stripe_w / 2;
        let by = bus_y(net);
        let via_y = by + r.met2_enc_via_dir;
        d.rect(tech::MET1, Rect::new(x0, y0, x0 + stripe_w, via_y + v + r.met1_enc_via_dir));
        let vx = x - v / 2;
        d.rect(tech::VIA, Rect::new(vx, via_y, vx + v, via_y + v));
        vias.entry(net.to_string()).or_default().push(x);
    };

    let mut x = 0;
    for island in islands(fingers) {
        let nf = island.fingers.len() as i64;
        let diff = Rect::new(x, 0, x + 2 * end + nf * l + (nf - 1) * sd, w);
        d.rect(tech::DIFF, diff);
        diffusion = Some(diffusion.map_or(diff, |all| all.union(&diff)));
        let gate_x = |k: i64| x + end + k * (l + sd);
        let column_x = |j: i64| if j == 0 { x + end - r.licon_gate_space - c } else { gate_x(j - 1) + l + r.licon_gate_space };

        // Columns: contacts, li1 and met1; a column off the rail goes up to its bus
        for (j, net) in island.columns.iter().enumerate() {
            let cx = column_x(j as i64);
            for &y in &cuts_y {
                d.rect(tech::LICON, Rect::new(cx, y, cx + c, y + c));
                d.rect(tech::MCON, Rect::new(cx, y, cx + m, y + m));
            }
            d.rect(tech::LI, Rect::new(cx, li_lo, cx + c, li_hi));
            let centre = cx + c / 2;
            let strip_lo = cut_lo - r.met1_enc_mcon_dir;
            if net == rail {
                let x0 = centre - stripe_w / 2;
                let column = Rect::new(x0, strip_lo, x0 + stripe_w, cut_hi + r.met1_enc_mcon_dir);
                d.rect(tech::MET1, column);
                rail_columns.push(column);
            } else {
                stripe(&mut d, &mut vias, net, centre, strip_lo);
            }
        }

        // Gates: poly up to one contact each, li1 pad, mcon and a met1 stripe to the gate's bus
        for (k, &index) in island.fingers.iter().enumerate() {
            let finger = &fingers[index];
            let gx = gate_x(k as i64);
            d.rect(tech::POLY, Rect::new(gx, -r.poly_ext_gate, gx + l, poly_top));
            let centre = gx + l / 2;
            let cut_x = centre - c / 2;
            let cut = Rect::new(cut_x, gate_cut_y, cut_x + c, gate_cut_y + c);
            d.rect(tech::LICON, cut);
            gate_cuts.push(cut);
            d.rect(tech::LI, Rect::new(cut.x0, cut.y0 - r.li_enc_licon_dir, cut.x1, cut.y1 + r.li_enc_licon_dir));
            d.rect(tech::MCON, Rect::new(cut_x, gate_cut_y, cut_x + m, gate_cut_y + m));
            let pad_y0 = gate_cut_y - r.met1_enc_mcon_dir;
            if finger.gate == rail {
                let x0 = centre - stripe_w / 2;
                let pad = Rect::new(x0, pad_y0, x0 + stripe_w, gate_cut_y + m + r.met1_enc_mcon_dir);
                d.rect(tech::MET1, pad);
                rail_gates.push(pad);
            } else {
                stripe(&mut d, &mut vias, &finger.gate, centre, pad_y0);
            }
            drawn.push(DrawnFinger {
                finger: finger.clone(),
                gate: Rect::new(gx, 0, gx + l, w),
                left: island.columns[k].clone(),
                right: island.columns[k + 1].clone(),
            });
        }
        x = diff.x1 + r.mv_diff_space;
    }

    // One NPC over every gate contact of the row
    let npc = gate_cuts.iter().copied().reduce(|a, b| a.union(&b)).expect("a row has a gate");
    d.rect(tech::NPC, npc.grow(r.npc_enc_licon));

    // Buses, each from its first via to its last
    let mut buses = Vec::new();
    for net in &nets {
        let xs = vias.get(net).ok_or_else(|| format!("{name}: net {net} has no terminal in the row"))?;
        let (lo, hi) = (xs.iter().min().copied().unwrap_or(0), xs.iter().max().copied().unwrap_or(0));
        let reach = v / 2 + r.met2_enc_via_dir;
        let y0 = bus_y(net);
        let bus = Rect::new(lo - reach, y0, hi + reach, y0 + bus_h);
        d.rect(tech::MET2, bus);
        buses.push((net.clone(), bus));
    }

    // Implants and markers of the thick-oxide devices over the whole row
    let diff = diffusion.expect("a row has diffusion");
    match kind {
        Kind::Nfet => {
            d.rect(tech::NSDM, diff.grow(r.sdm_enc));
            d.rect(tech::HVNTM, diff.grow(r.hvntm_enc_ndiff));
        }
        _ => {
            d.rect(tech::PSDM, diff.grow(r.sdm_enc));
            d.rect(tech::NWELL, diff.grow(r.nwell_enc_mv_pdiff));
        }
    }
    d.rect(tech::HVI, diff.grow(r.hvi_enc_diff));
    Ok(BusedRow { drawing: d, fingers: drawn, buses, rail_columns, rail_gates })
}

/// The common-centroid test of a drawn pair: the mean gate centre of each device equal within one grid step, and
/// each device with the same number of fingers beside a dummy.
pub fn centroid_check(row: &BusedRow, grid: i64) -> Result<(), String> {
    let mut devices: Vec<&str> = Vec::new();
    for f in &row.fingers {
        if let Some(name) = &f.finger.device {
            if !devices.contains(&name.as_str()) {
                devices.push(name);
            }
        }
    }
    let [a, b] = devices[..] else {
        return Err(format!("{}: a pair has two devices, this row has {}", row.drawing.name, devices.len()));
    };
    // Sums of doubled gate centres, so that every figure stays an integer.
    let stats = |name: &str| {
        let mut sum = 0i64;
        let mut count = 0i64;
        let mut beside = 0;
        for (k, f) in row.fingers.iter().enumerate() {
            if f.finger.device.as_deref() != Some(name) {
                continue;
            }
            sum += f.gate.x0 + f.gate.x1;
            count += 1;
            let is_dummy = |i: Option<usize>| i.and_then(|i| row.fingers.get(i)).is_some_and(|n| n.finger.device.is_none());
            if is_dummy(k.checked_sub(1)) || is_dummy(Some(k + 1)) {
                beside += 1;
            }
        }
        (sum, count, beside)
    };
    let (sum_a, n_a, beside_a) = stats(a);
    let (sum_b, n_b, beside_b) = stats(b);
    // |sum_a / (2 n_a) - sum_b / (2 n_b)| <= grid, cross-multiplied.
    let apart = (sum_a * n_b - sum_b * n_a).abs();
    if apart > 2 * grid * n_a * n_b {
        let um = |sum: i64, n: i64| sum as f64 / (2.0 * n as f64) / 1000.0;
        return Err(format!(
            "{}: centroids of {a} ({:.4} um) and {b} ({:.4} um) are more than {grid} nm apart",
            row.drawing.name,
            um(sum_a, n_a),
            um(sum_b, n_b)
        ));
    }
    if beside_a != beside_b {
        return Err(format!("{}: {a} has {beside_a} fingers beside a dummy and {b} has {beside_b}", row.drawing.name));
    }
    Ok(())
}

/// The drawn fingers of each device, by name.
pub fn finger_counts(row: &BusedRow) -> BTreeMap<String, u32> {
    let mut counts = BTreeMap::new();
    for f in &row.fingers {
        if let Some(name) = &f.finger.device {
            *counts.entry(name.clone()).or_insert(0) += 1;
        }
    }
    counts
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn four_fingers_each_give_abba_baab() {
        assert_eq!(common_centroid(4), vec![0, 1, 1, 0, 1, 0, 0, 1]);
    }

    #[test]
    fn ratio_one_to_two_in_pairs_is_symmetric() {
        let order = ratioed([8, 16]);
        assert_eq!(order.len(), 24);
        assert_eq!(order.iter().filter(|&&d| d == 0).count(), 8);
        let reversed: Vec<usize> = order.iter().rev().copied().collect();
        assert_eq!(order, reversed);
    }

    #[test]
    fn a_drain_between_two_devices_breaks_the_diffusion() {
        let a = Finger { device: Some("A".into()), gate: "GA".into(), source: "S".into(), drain: "DA".into() };
        let b = Finger { device: Some("B".into()), gate: "GB".into(), source: "S".into(), drain: "DB".into() };
        let pieces = islands(&[a.clone(), b.clone(), b.clone(), a.clone(), b.clone(), a.clone(), a, b]);
        let columns: Vec<Vec<String>> = pieces.iter().map(|i| i.columns.clone()).collect();
        assert_eq!(columns, vec![vec!["DA", "S", "DB", "S", "DA"], vec!["DB", "S", "DA", "S", "DB"]]);
    }
}
