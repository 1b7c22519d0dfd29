//! The bank: one bias strip and `columns` comparator columns at the pitch, sharing their lines.

use super::amp::LINES;
use super::{Cell, Instance, Placement};
use crate::config::Design;

pub fn name(columns: u32) -> String {
    format!("kedcol_bank{columns}")
}

/// VDD VSS VREF PD AZ AZB, then VIN0.. and OUT0..
pub fn ports(columns: u32) -> Vec<String> {
    let mut ports: Vec<String> = ["VDD", "VSS", "VREF", "PD", "AZ", "AZB"].map(String::from).to_vec();
    ports.extend((0..columns).map(|k| format!("VIN{k}")));
    ports.extend((0..columns).map(|k| format!("OUT{k}")));
    ports
}

pub fn bank(design: &Design) -> Cell {
    let nets = |names: &[&str]| names.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    let mut instances = vec![Instance { name: "XBIAS".into(), cell: "kedcol_bias".into(), nets: nets(&["VDD", "VSS", "PD", "pdb", "nbias", "zbias"]) }];
    for k in 0..design.columns {
        let (vin, out) = (format!("VIN{k}"), format!("OUT{k}"));
        instances.push(Instance {
            name: format!("XCOL{k}"),
            cell: "kedcol_col".into(),
            nets: nets(&["VDD", "VSS", &vin, "VREF", &out, "PD", "pdb", "AZ", "AZB", "nbias", "zbias"]),
        });
    }
    Cell {
        name: name(design.columns),
        ports: ports(design.columns),
        devices: Vec::new(),
        instances,
        placement: Placement::Bank { pitch_nm: design.pitch_nm, lines: nets(&LINES) },
        unit: design.unit,
    }
}
