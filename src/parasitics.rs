//! Wiring capacitance by net from a netlist that Magic extracted, and the study of the pair's drains.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use crate::describe::Cell;

/// The capacitors between each two nets of one extracted cell, in farads, and every net that the cell names.
#[derive(Clone, Debug, PartialEq)]
pub struct Wiring {
    pub cell: String,
    pub between: BTreeMap<(String, String), f64>,
    /// The subcircuit's ports and the nodes of its elements, the words between an element's name and its model or
    /// value.
    pub nets: BTreeSet<String>,
}

/// A SPICE number with an optional scale suffix (f, p, n, u, m, a).
fn value(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let scales = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("a", 1e-18)];
    for (suffix, scale) in scales {
        if let Some(number) = lower.strip_suffix(suffix) {
            return number.parse::<f64>().ok().map(|v| v * scale);
        }
    }
    lower.parse::<f64>().ok()
}

/// The lines of a netlist with each continuation (`+`) joined to the line before it, each with the number of its
/// first line.
fn joined(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        match (line.trim_start().strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push((index + 1, line.to_string())),
        }
    }
    lines
}

impl Wiring {
    /// Reads the `C` lines of the subcircuit `cell` and the nets it names, a line continued with `+` as one. A
    /// capacitor line that does not read, a missing subcircuit or one with no capacitor is an error.
    pub fn parse(text: &str, cell: &str, source: &str) -> Result<Wiring, String> {
        let mut inside = false;
        let mut seen = false;
        let mut between: BTreeMap<(String, String), f64> = BTreeMap::new();
        let mut nets = BTreeSet::new();
        for (number, line) in joined(text) {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.first().map(|w| w.to_ascii_lowercase()) {
                Some(w) if w == ".subckt" => {
                    inside = words.get(1) == Some(&cell);
                    seen |= inside;
                    if inside {
                        nets.extend(words[2..].iter().filter(|w| !w.contains('=')).map(|w| w.to_string()));
                    }
                }
                Some(w) if w == ".ends" => inside = false,
                Some(w) if !inside || w.starts_with('*') || w.starts_with('.') => {}
                Some(w) => {
                    let nodes = words.iter().skip(1).take_while(|w| !w.contains('=')).count().saturating_sub(1);
                    nets.extend(words[1..=nodes].iter().map(|w| w.to_string()));
                    if w.starts_with('c') {
                        let bad = || format!("{source}:{number}: a capacitor that does not read: {line}");
                        let [_, a, b, v] = words[..] else { return Err(bad()) };
                        let farads = value(v).filter(|f| f.is_finite() && *f >= 0.0).ok_or_else(bad)?;
                        let key = if a <= b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
                        *between.entry(key).or_insert(0.0) += farads;
                    }
                }
                None => {}
            }
        }
        if !seen {
            return Err(format!("{source}: no subcircuit {cell}"));
        }
        if between.is_empty() {
            return Err(format!("{source}: subcircuit {cell} has no wiring capacitance"));
        }
        Ok(Wiring { cell: cell.to_string(), between, nets })
    }

    /// Every capacitance on `net`, to any other net.
    pub fn total(&self, net: &str) -> f64 {
        self.between.iter().filter(|((a, b), _)| a == net || b == net).map(|(_, f)| f).sum()
    }

    /// The capacitance between `a` and `b`.
    pub fn between(&self, a: &str, b: &str) -> f64 {
        let key = if a <= b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
        self.between.get(&key).copied().unwrap_or(0.0)
    }
}

/// Signoff's own figure of a cell's wiring and the sum of the capacitors read here agree within 0.1%.
pub fn agrees_with(wiring: &Wiring, figure_ff: f64) -> Result<(), String> {
    let read_ff: f64 = wiring.between.values().sum::<f64>() * 1e15;
    if !figure_ff.is_finite() || (read_ff - figure_ff).abs() > 1e-3 * figure_ff.abs() {
        return Err(format!("{}: the capacitors read sum to {read_ff:.4} fF against signoff's wiring_fF of {figure_ff}", wiring.cell));
    }
    Ok(())
}

/// A table of the wiring capacitance on each device's drain in `cell`, in fF: the total and its share to each of
/// the cell's ports. Every port of the cell must appear in the extracted netlist.
pub fn drain_table(cell: &Cell, wiring: &Wiring) -> Result<String, String> {
    let nets: Vec<&str> = cell.ports.iter().map(String::as_str).collect();
    for net in &nets {
        if !wiring.between.keys().any(|(a, b)| a == net || b == net) {
            return Err(format!("{}: port {net} has no capacitance in the extracted netlist", cell.name));
        }
    }
    let mut out = String::new();
    let _ = writeln!(out, "| device | drain | total | {} |", nets.iter().map(|n| format!("to {n}")).collect::<Vec<_>>().join(" | "));
    let _ = writeln!(out, "|---|---|---|{}", "---|".repeat(nets.len()));
    for device in &cell.devices {
        let drain = device.net("d").ok_or_else(|| format!("{}: {} has no drain", cell.name, device.name))?;
        let shares: Vec<String> =
            nets.iter().map(|n| if *n == drain { String::new() } else { format!("{:.3}", wiring.between(drain, n) * 1e15) }).collect();
        let _ = writeln!(out, "| {} | {drain} | {:.3} | {} |", device.name, wiring.total(drain) * 1e15, shares.join(" | "));
    }
    if let [a, b] = &cell.devices[..] {
        let (da, db) = (a.net("d").unwrap_or_default(), b.net("d").unwrap_or_default());
        let (ca, cb) = (wiring.total(da), wiring.total(db));
        let (more, less, by) = if cb >= ca { (b, a, cb / ca - 1.0) } else { (a, b, ca / cb - 1.0) };
        let _ = writeln!(out, "\n{}'s drain carries {:.1}% more than {}'s.", more.name, 100.0 * by, less.name);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* t\n.subckt t A B G\nX0 A G B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\nCw0 A B 1e-15\nCw1 B A 0.5f\nCw2 G A 2e-15\n.ends t\n";

    #[test]
    fn capacitors_between_the_same_nets_add_up_in_either_order() {
        let wiring = Wiring::parse(NETLIST, "t", "t.spice").unwrap();
        assert!((wiring.between("A", "B") - 1.5e-15).abs() < 1e-24);
        assert!((wiring.between("B", "A") - 1.5e-15).abs() < 1e-24);
        assert!((wiring.total("A") - 3.5e-15).abs() < 1e-24);
    }

    fn pair() -> Cell {
        use crate::describe::{Device, Kind, Placement};
        Cell {
            name: "t".into(),
            ports: vec!["A".into(), "B".into(), "G".into()],
            devices: vec![Device::fet("MA", Kind::Nfet, "A", "G", "G", "G", 1), Device::fet("MB", Kind::Nfet, "B", "G", "G", "G", 1)],
            instances: Vec::new(),
            placement: Placement::Unplaced,
            unit: crate::config::Unit { w_nm: 2000, l_nm: 1000 },
        }
    }

    #[test]
    fn the_drain_that_carries_more_is_named_in_either_order() {
        let more_on_a = "* t\n.subckt t A B G\nCw0 A G 3e-15\nCw1 B G 2e-15\n.ends t\n";
        let table = drain_table(&pair(), &Wiring::parse(more_on_a, "t", "t.spice").unwrap()).unwrap();
        assert!(table.contains("MA's drain carries 50.0% more than MB's."), "{table}");
        let more_on_b = "* t\n.subckt t A B G\nCw0 A G 2e-15\nCw1 B G 3e-15\n.ends t\n";
        let table = drain_table(&pair(), &Wiring::parse(more_on_b, "t", "t.spice").unwrap()).unwrap();
        assert!(table.contains("MB's drain carries 50.0% more than MA's."), "{table}");
    }

    #[test]
    fn the_sum_agrees_within_a_thousandth_either_way() {
        let wiring = Wiring::parse(NETLIST, "t", "t.spice").unwrap();
        assert!(agrees_with(&wiring, 3.5).is_ok());
        assert!(agrees_with(&wiring, 3.5 * 1.0009).is_ok());
        assert!(agrees_with(&wiring, 3.5 * 0.9991).is_ok());
        assert!(agrees_with(&wiring, 3.5 * 1.0011).is_err());
        assert!(agrees_with(&wiring, 3.5 * 0.9989).is_err());
        assert!(agrees_with(&wiring, f64::NAN).is_err());
    }

    #[test]
    fn a_continued_line_reads_as_one() {
        let continued = "* t\n.subckt t A B\n+ G\nCw0 A\n+ B 1e-15\nX0 A G B B\n+ sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n.ends t\n";
        let wiring = Wiring::parse(continued, "t", "t.spice").unwrap();
        assert!((wiring.between("A", "B") - 1e-15).abs() < 1e-24);
        assert_eq!(wiring.nets.iter().map(String::as_str).collect::<Vec<_>>(), ["A", "B", "G"]);
        let cut = "* t\n.subckt t A B\nCw0 A B\n+ 1e-15 2e-15\n.ends t\n";
        assert!(Wiring::parse(cut, "t", "t.spice").unwrap_err().contains("t.spice:3: a capacitor that does not read"));
    }

    #[test]
    fn a_garbled_capacitor_a_missing_cell_or_no_capacitor_fail() {
        assert!(Wiring::parse(&NETLIST.replace("0.5f", "half"), "t", "t.spice").unwrap_err().contains("does not read"));
        assert!(Wiring::parse(&NETLIST.replace("Cw1 B A 0.5f", "Cw1 B A"), "t", "t.spice").is_err());
        assert!(Wiring::parse(NETLIST, "other", "t.spice").unwrap_err().contains("no subcircuit other"));
        let bare = "* t\n.subckt t A B\nX0 A A B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n.ends t\n";
        assert!(Wiring::parse(bare, "t", "t.spice").unwrap_err().contains("no wiring capacitance"));
    }
}
