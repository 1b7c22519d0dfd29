//! The netlister: one SPICE subcircuit per cell, written from the description.

use crate::describe::{Cell, Device, Kind};
use crate::units::um;

/// Lines of one device. A unit count in series becomes a chain through inner nets NAME_1 .. NAME_{series-1}: from
/// drain to source for a transistor, from one end to the other for a resistor. `mult` repeats `m` because the kit's
/// mismatch models divide by sqrt(l w mult) and `m` alone leaves a device mismatching as one unit.
fn device_lines(cell: &Cell, device: &Device) -> Vec<String> {
    let (w_nm, l_nm) = device.kind.unit_nm(cell.unit);
    let (w, l) = (um(w_nm), um(l_nm));
    let net = |t: &str| device.net(t).unwrap_or_default().to_string();
    let (from, to, around): (String, String, Box<dyn Fn(&str, &str) -> String>) = match device.kind {
        Kind::Nfet | Kind::Pfet => {
            let (g, b) = (net("g"), net("b"));
            (net("d"), net("s"), Box::new(move |a: &str, z: &str| format!("{a} {g} {z} {b}")))
        }
        Kind::Res => {
            let body = net("body");
            (net("a"), net("b"), Box::new(move |a: &str, z: &str| format!("{a} {z} {body}")))
        }
        Kind::Mim => (net("top"), net("bottom"), Box::new(|a: &str, z: &str| format!("{a} {z}"))),
    };
    let n = device.series as usize;
    let node = |i: usize| if i == 0 { from.clone() } else if i == n { to.clone() } else { format!("{}_{i}", device.name) };
    (0..n)
        .map(|i| {
            let name = if n == 1 { device.name.clone() } else { format!("{}_{}", device.name, i + 1) };
            format!("X{name} {} {} w={w} l={l} m={count} mult={count}", around(&node(i), &node(i + 1)), device.kind.model(), count = device.parallel)
        })
        .collect()
}

/// The subcircuit of one cell.
pub fn subcircuit(cell: &Cell) -> String {
    let mut out = vec![
        format!("* {}: written by kedcol's netlister from its description; do not edit", cell.name),
        format!(".subckt {} {}", cell.name, cell.ports.join(" ")),
    ];
    for device in &cell.devices {
        out.extend(device_lines(cell, device));
    }
    for instance in &cell.instances {
        out.push(format!("{} {} {}", instance.name, instance.nets.join(" "), instance.cell));
    }
    out.push(format!(".ends {}", cell.name));
    out.push(String::new());
    out.join("\n")
}

/// A netlist file of one cell that ngspice can run alone: the subcircuits of its subcells first, each once.
pub fn file(cell: &Cell, cells: &[Cell]) -> Result<String, String> {
    let mut order: Vec<&Cell> = Vec::new();
    fn visit<'a>(cell: &'a Cell, cells: &'a [Cell], order: &mut Vec<&'a Cell>, depth: usize) -> Result<(), String> {
        if depth > cells.len() {
            return Err(format!("{}: its subcells instantiate it again", cell.name));
        }
        for instance in &cell.instances {
            let sub = cells.iter().find(|c| c.name == instance.cell).ok_or_else(|| format!("{}: instance {} of unknown cell {}", cell.name, instance.name, instance.cell))?;
            if sub.ports.len() != instance.nets.len() {
                return Err(format!("{}: instance {} has {} nets for the {} ports of {}", cell.name, instance.name, instance.nets.len(), sub.ports.len(), sub.name));
            }
            visit(sub, cells, order, depth + 1)?;
        }
        if !order.iter().any(|c| c.name == cell.name) {
            order.push(cell);
        }
        Ok(())
    }
    visit(cell, cells, &mut order, 0)?;
    Ok(order.iter().map(|c| subcircuit(c)).collect::<Vec<_>>().join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn series_units_chain() {
        use crate::config::Unit;
        use crate::describe::{Cell, Device, Kind, Placement};
        let mut long = Device::fet("MB1", Kind::Pfet, "nbias", "VSS", "VDD", "VDD", 2);
        long.series = 3;
        let cell = Cell {
            name: "chain".into(),
            ports: ["VDD", "VSS", "nbias"].map(String::from).to_vec(),
            devices: vec![long],
            instances: Vec::new(),
            placement: Placement::RingedRow { ring_net: "VDD".into() },
            unit: Unit { w_nm: 2000, l_nm: 1000 },
        };
        let text = subcircuit(&cell);
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
        assert_eq!(
            lines,
            [
                "XMB1_1 nbias VSS MB1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2",
                "XMB1_2 MB1_1 VSS MB1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2",
                "XMB1_3 MB1_2 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2",
            ]
        );
    }
}
