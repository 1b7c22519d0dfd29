//! The test cells of the unit transistors: a row of units inside its guard ring.
//! Each has one device of several parallel units and one of a single unit, with its own drain, gate and source.

use super::{Cell, Device, Kind, Placement};
use crate::config::Unit;

/// NMOS row in a p+ ring to VSS: MA is three units (an odd finger count, drain and source at the ends), source on VSS.
pub fn unit_n(unit: Unit) -> Cell {
    Cell {
        name: "kedcol_unit_n".into(),
        ports: ["VSS", "DA", "GA", "DB", "GB", "SB"].map(String::from).to_vec(),
        devices: vec![
            Device::fet("MA", Kind::Nfet, "DA", "GA", "VSS", "VSS", 3),
            Device::fet("MB", Kind::Nfet, "DB", "GB", "SB", "VSS", 1),
        ],
        instances: Vec::new(),
        placement: Placement::RingedRow { ring_net: "VSS".into() },
        unit,
    }
}

/// PMOS row in an n+ ring in n-well to VDD: MA is four units (an even finger count, source at both ends), source on VDD.
pub fn unit_p(unit: Unit) -> Cell {
    Cell {
        name: "kedcol_unit_p".into(),
        ports: ["VDD", "DA", "GA", "DB", "GB", "SB"].map(String::from).to_vec(),
        devices: vec![
            Device::fet("MA", Kind::Pfet, "DA", "GA", "VDD", "VDD", 4),
            Device::fet("MB", Kind::Pfet, "DB", "GB", "SB", "VDD", 1),
        ],
        instances: Vec::new(),
        placement: Placement::RingedRow { ring_net: "VDD".into() },
        unit,
    }
}
