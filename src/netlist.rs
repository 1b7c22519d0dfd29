//! The netlister: one SPICE subcircuit per cell, written from the description.

use crate::describe::{Cell, Device};
use crate::units::um;

/// Lines of one device: a unit count in series becomes a chain through inner nets NAME_1 .. NAME_{series-1}.
fn device_lines(cell: &Cell, device: &Device) -> Vec<String> {
    let (w, l) = (um(cell.unit.w_nm), um(cell.unit.l_nm));
    let d = device.net("d").unwrap_or_default();
    let g = device.net("g").unwrap_or_default();
    let s = device.net("s").unwrap_or_default();
    let b = device.net("b").unwrap_or_default();
    let n = device.series as usize;
    let node = |i: usize| if i == 0 { d.to_string() } else if i == n { s.to_string() } else { format!("{}_{i}", device.name) };
    (0..n)
        .map(|i| {
            let name = if n == 1 { device.name.clone() } else { format!("{}_{}", device.name, i + 1) };
            format!("X{name} {} {g} {} {b} {} w={w} l={l} m={}", node(i), node(i + 1), device.kind.model(), device.parallel)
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
    out.push(format!(".ends {}", cell.name));
    out.push(String::new());
    out.join("\n")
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
            placement: Placement::RingedRow { ring_net: "VDD".into() },
            unit: Unit { w_nm: 2000, l_nm: 1000 },
        };
        let text = subcircuit(&cell);
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
        assert_eq!(
            lines,
            [
                "XMB1_1 nbias VSS MB1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2",
                "XMB1_2 MB1_1 VSS MB1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2",
                "XMB1_3 MB1_2 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2",
            ]
        );
    }
}
