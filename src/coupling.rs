//! INN's wiring capacitance to the column's phase lines, from Magic's flat extraction of kedcol_cmp. Magic names an
//! inner net of the column by the instance and the net, lowercased and joined by '_' (INN of XCOL is `xcol_inn`), and
//! a port of the column by the comparator's net that it joins.

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::describe::{self, Cell};
use crate::parasitics::Wiring;

/// The column's net that Cs stores the offset on.
pub const INN: &str = "INN";
/// The column's ports that carry a phase in.
pub const PHASE_PORTS: [&str; 2] = ["AZ", "AZB"];
/// The ports of a switch that take its phase and the complement.
const SWITCH_GATES: [&str; 2] = ["PH", "PHB"];

/// One phase line: its name in the column, its net in the flat netlist and its capacitance to INN in farads.
#[derive(Clone, Debug, PartialEq)]
pub struct PhaseLine {
    pub name: String,
    pub net: String,
    pub farads: f64,
}

/// INN's capacitance to each phase line and to every net, with the wiring it was read from.
#[derive(Clone, Debug, PartialEq)]
pub struct Coupling {
    pub wiring: Wiring,
    /// INN's net in the flat netlist.
    pub inn: String,
    pub lines: Vec<PhaseLine>,
    pub inn_farads: f64,
}

/// The column's phase lines: the nets on each switch's gates, then AZ and AZB.
pub fn phase_lines(col: &Cell, cells: &[Cell]) -> Result<Vec<String>, String> {
    let mut lines: Vec<String> = Vec::new();
    for instance in &col.instances {
        let cell = describe::find(cells, &instance.cell)?;
        let gates: Vec<usize> = SWITCH_GATES.iter().filter_map(|g| cell.ports.iter().position(|p| p == g)).collect();
        if gates.len() < SWITCH_GATES.len() {
            continue;
        }
        for at in gates {
            let net = instance.nets.get(at).ok_or_else(|| format!("{}: {} has too few nets", col.name, instance.name))?;
            if !lines.contains(net) {
                lines.push(net.clone());
            }
        }
    }
    for port in PHASE_PORTS {
        if !col.ports.iter().any(|p| p == port) {
            return Err(format!("{} has no port {port}", col.name));
        }
        lines.push(port.to_string());
    }
    Ok(lines)
}

/// The flat netlist's name of the column's `net` in `top`, which must place the column once.
pub fn flat_net(top: &Cell, col: &Cell, net: &str) -> Result<String, String> {
    let placed: Vec<_> = top.instances.iter().filter(|i| i.cell == col.name).collect();
    let [instance] = placed[..] else {
        return Err(format!("{} places {} {} times, not once", top.name, col.name, placed.len()));
    };
    match col.ports.iter().position(|p| p == net) {
        Some(at) => instance.nets.get(at).cloned().ok_or_else(|| format!("{}: {} has too few nets", top.name, instance.name)),
        None => Ok(format!("{}_{net}", instance.name).to_lowercase()),
    }
}

/// INN's capacitance to each phase line and in all, from the flat netlist `text` of `top`, names compared without
/// case. INN or a phase line missing from the netlist is an error, so that a renamed net never reads as 0.
pub fn of(text: &str, source: &str, top: &Cell, col: &Cell, cells: &[Cell]) -> Result<Coupling, String> {
    let wiring = Wiring::parse(text, &top.name, source)?;
    let present = |name: &str, net: &str| {
        if wiring.nets.iter().any(|n| n.eq_ignore_ascii_case(net)) {
            Ok(())
        } else {
            Err(format!("{source}: {} has no net {net}, the column's {name}", top.name))
        }
    };
    let inn = flat_net(top, col, INN)?;
    present(INN, &inn)?;
    // Sums are folded from 0.0, since an empty sum of f64 is -0.0 and a line with no capacitor would print -0.000.
    let on_inn = |net: &str| {
        let pairs = wiring.between.iter().filter(|((a, b), _)| {
            let (a_inn, b_inn) = (a.eq_ignore_ascii_case(&inn), b.eq_ignore_ascii_case(&inn));
            a_inn && b.eq_ignore_ascii_case(net) || b_inn && a.eq_ignore_ascii_case(net)
        });
        pairs.fold(0.0, |sum, (_, farads)| sum + farads)
    };

    // Each phase line
    let mut lines = Vec::new();
    for name in phase_lines(col, cells)? {
        let net = flat_net(top, col, &name)?;
        present(&name, &net)?;
        lines.push(PhaseLine { farads: on_inn(&net), name, net });
    }

    // Every net
    let on_any = wiring.between.iter().filter(|((a, b), _)| a.eq_ignore_ascii_case(&inn) || b.eq_ignore_ascii_case(&inn));
    let inn_farads = on_any.fold(0.0, |sum, (_, farads)| sum + farads);
    Ok(Coupling { wiring, inn, lines, inn_farads })
}

/// The coupling from the flat netlist at `path`.
pub fn load(path: &Path, top: &Cell, col: &Cell, cells: &[Cell]) -> Result<Coupling, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("cannot read {} ({e}): run make signoff", path.display()))?;
    of(&text, &path.display().to_string(), top, col, cells)
}

/// A table of the capacitance to each phase line in fF, and INN's total below it.
pub fn markdown(coupling: &Coupling) -> String {
    let mut out = String::from("| phase line | net | to INN fF |\n|---|---|---|\n");
    for line in &coupling.lines {
        let _ = writeln!(out, "| {} | {} | {:.3} |", line.name, line.net, line.farads * 1e15);
    }
    let _ = writeln!(out, "\nINN ({}) carries {:.3} fF of wiring capacitance to every net in all.", coupling.inn, coupling.inn_farads * 1e15);
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::describe::{Instance, Placement};

    fn cell(name: &str, ports: &[&str], instances: Vec<Instance>) -> Cell {
        Cell {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            devices: Vec::new(),
            instances,
            placement: Placement::Unplaced,
            unit: crate::config::Unit { w_nm: 2000, l_nm: 1000 },
        }
    }

    fn instance(name: &str, cell: &str, nets: &[&str]) -> Instance {
        Instance { name: name.into(), cell: cell.into(), nets: nets.iter().map(|n| n.to_string()).collect() }
    }

    /// A switch, a column with one switch on `zero`, and a top that places the column as XCOL.
    fn cells() -> Vec<Cell> {
        let switch = cell("sw", &["A", "B", "PH", "PHB"], Vec::new());
        let col = cell("col", &["OUT", "AZ", "AZB"], vec![instance("XS1", "sw", &["OUT", "INN", "zero", "zero_b"])]);
        let top = cell("top", &["OUT", "AZ", "AZB"], vec![instance("XCOL", "col", &["OUT", "AZ", "AZB"])]);
        vec![switch, col, top]
    }

    #[test]
    fn phase_lines_are_the_switch_gates_then_the_ports() {
        let cells = cells();
        assert_eq!(phase_lines(&cells[1], &cells).unwrap(), ["zero", "zero_b", "AZ", "AZB"]);
    }

    #[test]
    fn an_inner_net_is_named_by_its_instance_and_a_port_by_the_tops_net() {
        let cells = cells();
        assert_eq!(flat_net(&cells[2], &cells[1], "INN").unwrap(), "xcol_inn");
        assert_eq!(flat_net(&cells[2], &cells[1], "zero_b").unwrap(), "xcol_zero_b");
        assert_eq!(flat_net(&cells[2], &cells[1], "AZ").unwrap(), "AZ");
        let twice = cell("top", &["OUT"], vec![instance("XA", "col", &["OUT", "AZ", "AZB"]), instance("XB", "col", &["OUT", "AZ", "AZB"])]);
        assert!(flat_net(&twice, &cells[1], "INN").unwrap_err().contains("2 times"));
    }

    #[test]
    fn capacitors_to_inn_add_up_in_either_order_and_any_case() {
        let cells = cells();
        let netlist = "* top\n.subckt top OUT AZ AZB\nCw0 xcol_inn xcol_zero 1e-16\nCw1 XCOL_ZERO xcol_inn 2e-16\nCw2 az XCOL_INN 3e-17\n\
                       Cw3 xcol_inn OUT 1e-15\nCw4 xcol_zero_b OUT 1e-15\n.ends top\n";
        let coupling = of(netlist, "top.spice", &cells[2], &cells[1], &cells).unwrap();
        let farads: Vec<(&str, f64)> = coupling.lines.iter().map(|l| (l.name.as_str(), l.farads)).collect();
        let expected = [("zero", 3e-16), ("zero_b", 0.0), ("AZ", 3e-17), ("AZB", 0.0)];
        for ((name, got), (want_name, want)) in farads.iter().zip(expected) {
            assert!(*name == want_name && (got - want).abs() < 1e-27, "{farads:?}");
        }
        assert!((coupling.inn_farads - 1.33e-15).abs() < 1e-27);
        assert!(markdown(&coupling).contains("| zero | xcol_zero | 0.300 |\n| zero_b | xcol_zero_b | 0.000 |"));
    }

    #[test]
    fn a_missing_inn_or_phase_line_fails() {
        let cells = cells();
        let no_inn = "* top\n.subckt top OUT AZ AZB\nCw0 xcol_zero xcol_zero_b 1e-16\n.ends top\n";
        assert!(of(no_inn, "top.spice", &cells[2], &cells[1], &cells).unwrap_err().contains("no net xcol_inn, the column's INN"));
        let no_zero_b = "* top\n.subckt top OUT AZ AZB\nCw0 xcol_inn xcol_zero 1e-16\n.ends top\n";
        assert!(of(no_zero_b, "top.spice", &cells[2], &cells[1], &cells).unwrap_err().contains("no net xcol_zero_b, the column's zero_b"));
    }
}
