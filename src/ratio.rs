//! The integer-ratio test: every mirror of the description at the count ratio the sizing chose, the two stages
//! balanced, the pair and the load even, and a `.op` at the typical corner whose currents follow the counts.

use std::fs;
use std::path::Path;

use crate::describe::{self, Cell, Kind};
use crate::views::netlist;
use crate::{ngspice, sizing};
use crate::describe::Counts;

/// A mirror's current ratio may differ from its count ratio by this fraction in the `.op`.
pub const OP_TOLERANCE: f64 = 0.10;

/// Where each mirror device lives and the count the sizing gave it.
struct Member {
    cell: &'static str,
    device: &'static str,
    kind: Kind,
    sized: fn(&Counts) -> u32,
}

const fn member(cell: &'static str, device: &'static str, kind: Kind, sized: fn(&Counts) -> u32) -> Member {
    Member { cell, device, kind, sized }
}

const M4: Member = member("kedcol_core", "M4", Kind::Pfet, |c| c.load);
const M6: Member = member("kedcol_core", "M6", Kind::Pfet, |c| c.second);

/// Each mirror as (device, against): M5, M7 and MB5 against MB2, and the Mz stack, MB3 against M6 and Mz against MB4.
const MB2: Member = member("kedcol_bias", "MB2", Kind::Nfet, |c| c.reference);
const MIRRORS: [(Member, Member); 5] = [
    (member("kedcol_core", "M5", Kind::Nfet, |c| c.tail), MB2),
    (member("kedcol_core", "M7", Kind::Nfet, |c| c.sink), MB2),
    (member("kedcol_bias", "MB5", Kind::Nfet, |c| c.zsink), MB2),
    (member("kedcol_bias", "MB3", Kind::Pfet, |c| c.replica), M6),
    (member("kedcol_core", "MZ", Kind::Pfet, |c| c.nulling), member("kedcol_bias", "MB4", Kind::Pfet, |c| c.zdiode)),
];

fn count(cells: &[Cell], cell: &str, device: &str, kind: Kind) -> Result<u32, String> {
    let found = describe::find(cells, cell)?;
    let d = found.device(device).ok_or_else(|| format!("{cell} has no device {device}"))?;
    if d.kind != kind {
        return Err(format!("{cell}: {device} is a {:?}, not a {:?}", d.kind, kind));
    }
    if d.parallel == 0 || d.series != 1 {
        return Err(format!("{cell}: {device} has {} units in parallel and {} in series; a mirror device is parallel units", d.parallel, d.series));
    }
    Ok(d.parallel)
}

fn units(cells: &[Cell], m: &Member) -> Result<u32, String> {
    count(cells, m.cell, m.device, m.kind)
}

/// Every finding of the description against the sizing's counts; empty when all ratios hold.
pub fn check_description(cells: &[Cell], sized: &Counts) -> Result<Vec<String>, String> {
    let mut findings = Vec::new();
    for (a, b) in &MIRRORS {
        let (na, nb) = (units(cells, a)?, units(cells, b)?);
        let (sa, sb) = ((a.sized)(sized), (b.sized)(sized));
        // Ratios compared as cross products, so 4:2 and 2:1 are the same ratio.
        if na as u64 * sb as u64 != sa as u64 * nb as u64 {
            findings.push(format!("{} against {}: {na}:{nb} in the description, {sa}:{sb} in the sizing", a.device, b.device));
        }
    }
    let n = |device: &str| count(cells, "kedcol_core", device, Kind::Nfet);
    let p = |device: &str| count(cells, "kedcol_core", device, Kind::Pfet);
    let (m1, m2, m3, m4, m5, m6, m7) = (n("M1")?, n("M2")?, p("M3")?, p("M4")?, n("M5")?, p("M6")?, n("M7")?);
    if m6 as u64 * m5 as u64 != 2 * m7 as u64 * m4 as u64 {
        findings.push(format!("M6 : M4 = {m6}:{m4} is not 2 (M7 : M5) = 2 x {m7}:{m5}; the stages are not balanced"));
    }
    for (pair, x, y) in [("M1/M2", m1, m2), ("M3/M4", m3, m4)] {
        if x != y {
            findings.push(format!("{pair}: {x} and {y} units; the two halves differ"));
        }
        for (name, n) in [(&pair[..2], x), (&pair[3..], y)] {
            if n < 4 || n % 2 != 0 {
                findings.push(format!("{name}: {n} units; a common-centroid half needs an even count of at least 4"));
            }
        }
    }
    Ok(findings)
}

/// The drain current of each device, in the `.op` print lines `NAME_id = value` that [`op_deck`] asks for.
fn currents(output: &str, names: &[String]) -> Result<Vec<f64>, String> {
    names.iter().map(|name| ngspice::value(output, &format!("{}_id", name.to_lowercase())).map(f64::abs)).collect()
}

/// The instance path of a device of kedcol_amp for ngspice.
fn probe(m: &Member) -> String {
    let instance = if m.cell == "kedcol_bias" { "xbias" } else { "xcore" };
    sizing::device_vector(instance, m.device, m.kind, "id").expect("a probed device is a transistor")
}

/// The current mirrors that the `.op` checks, as (device, against): Mz carries no DC current and is left out; MB3
/// against M6 and M6 against M4 share no gate but run at one current density, which the counts set.
fn op_mirrors() -> Vec<(&'static Member, &'static Member)> {
    let mut all: Vec<(&Member, &Member)> = MIRRORS.iter().filter(|(a, _)| a.device != "MZ").map(|(a, b)| (a, b)).collect();
    all.push((&M6, &M4));
    all
}

/// Devices whose currents the `.op` reads.
fn probed() -> Vec<&'static Member> {
    let mut all: Vec<&Member> = Vec::new();
    for (a, b) in op_mirrors() {
        for m in [a, b] {
            if !all.iter().any(|x| x.device == m.device) {
                all.push(m);
            }
        }
    }
    all
}

/// An ngspice deck: kedcol_amp as a follower at mid-supply at tt, `.op`, each probed device's current.
pub fn op_deck(pdk_root: &str, netlist: &Path) -> Result<String, String> {
    let figures: Vec<(String, String)> = probed().iter().map(|m| (format!("{}_id", m.device.to_lowercase()), probe(m))).collect();
    let figures: Vec<(&str, String)> = figures.iter().map(|(name, vector)| (name.as_str(), vector.clone())).collect();
    let models = ngspice::models(pdk_root, "tt", "typ", "typ")?;
    Ok(sizing::follower_op_deck("integer-ratio test: .op of kedcol_amp as a follower at mid-supply, written by kedcol ratios", &models, netlist, 27.0, 3.3, 2.0, &figures))
}

/// Findings of the `.op` currents against the counts of the description.
pub fn check_op(cells: &[Cell], output: &str) -> Result<Vec<String>, String> {
    let names: Vec<String> = probed().iter().map(|m| m.device.to_string()).collect();
    let values = currents(output, &names)?;
    let current = |m: &Member| values[names.iter().position(|n| n == m.device).expect("a probed device")];
    let mut findings = Vec::new();
    for (a, b) in op_mirrors() {
        let counts = units(cells, a)? as f64 / units(cells, b)? as f64;
        let ratio = current(a) / current(b);
        if !(((ratio / counts) - 1.0).abs() <= OP_TOLERANCE) {
            findings.push(format!("{} against {}: current ratio {ratio:.3} in the .op, count ratio {counts:.3}, beyond {:.0}%", a.device, b.device, OP_TOLERANCE * 100.0));
        }
    }
    Ok(findings)
}

/// Runs the `.op` deck in `dir` and returns what ngspice printed.
pub fn run_op(cells: &[Cell], dir: &Path) -> Result<String, String> {
    let pdk_root = ngspice::pdk_root()?;
    fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    let amp = describe::find(cells, "kedcol_amp")?;
    let netlist_path = dir.join("kedcol_amp.spice");
    fs::write(&netlist_path, netlist::file(amp, cells)?).map_err(|e| format!("cannot write {}: {e}", netlist_path.display()))?;
    ngspice::run(dir, "ratio_op.sp", &op_deck(&pdk_root, Path::new("kedcol_amp.spice"))?)
}
