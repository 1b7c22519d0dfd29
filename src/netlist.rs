//! The netlister: one SPICE subcircuit per cell, written from the description.

use crate::describe::{Cell, Device};

/// Nanometres as micrometres for SPICE (the kit's models take W and L in um): 2000 -> "2", 420 -> "0.42".
pub fn um(nm: i64) -> String {
    let whole = nm / 1000;
    let frac = (nm % 1000).abs();
    if frac == 0 {
        format!("{whole}")
    } else {
        format!("{}{whole}.{}", if nm < 0 && whole == 0 { "-" } else { "" }, format!("{frac:03}").trim_end_matches('0'))
    }
}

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
    fn micrometres() {
        assert_eq!(um(2000), "2");
        assert_eq!(um(420), "0.42");
        assert_eq!(um(1005), "1.005");
        assert_eq!(um(500), "0.5");
    }
}
