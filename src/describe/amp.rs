//! The amplifier's cells: the bias cell, the core and the amplifier that joins them, at the sizing's counts.

use super::{Cell, Counts, Device, Instance, Kind, Order, Part, Placement};
use crate::config::Unit;

pub const BIAS_PORTS: [&str; 6] = ["VDD", "VSS", "PD", "PDB", "NBIAS", "ZBIAS"];
pub const CORE_PORTS: [&str; 9] = ["VDD", "VSS", "INP", "INN", "OUT", "PD", "PDB", "NBIAS", "ZBIAS"];
pub const AMP_PORTS: [&str; 6] = ["VDD", "VSS", "INP", "INN", "OUT", "PD"];

/// The lines at the foot of the bias cell and the core, bottom to top, which a bank shares.
pub const LINES: [&str; 6] = ["VSS", "VDD", "NBIAS", "ZBIAS", "PD", "PDB"];

fn ports(names: &[&str]) -> Vec<String> {
    names.iter().map(|s| s.to_string()).collect()
}

fn matched(row: &str, a: &str, b: &str, order: Order) -> Part {
    Part::Matched { row: row.into(), devices: [a.into(), b.into()], order }
}

fn row(row: &str, devices: &[&str]) -> Part {
    Part::Row { row: row.into(), devices: ports(devices) }
}

/// MB1 to MB5, the PD inverter, the reference's switch and the pull-downs of the bias lines.
pub fn bias(unit: Unit, c: &Counts) -> Cell {
    let sw = c.switch;
    Cell {
        name: "kedcol_bias".into(),
        ports: ports(&BIAS_PORTS),
        devices: vec![
            // Reference branch: switch, resistor, diode
            Device::fet("MREFSW", Kind::Pfet, "ref", "PD", "VDD", "VDD", sw),
            Device::res("MB1", "ref", "NBIAS", "VSS", c.segments),
            Device::fet("MB2", Kind::Nfet, "NBIAS", "NBIAS", "VSS", "VSS", c.reference),
            // Mz's gate: replica of M6, Mz's diode, sink
            Device::fet("MB3", Kind::Pfet, "replica", "replica", "VDD", "VDD", c.replica),
            Device::fet("MB4", Kind::Pfet, "ZBIAS", "ZBIAS", "replica", "VDD", c.zdiode),
            Device::fet("MB5", Kind::Nfet, "ZBIAS", "NBIAS", "VSS", "VSS", c.zsink),
            // Power-down
            Device::fet("MINVP", Kind::Pfet, "PDB", "PD", "VDD", "VDD", sw),
            Device::fet("MINVN", Kind::Nfet, "PDB", "PD", "VSS", "VSS", sw),
            Device::fet("MNBOFF", Kind::Nfet, "NBIAS", "PD", "VSS", "VSS", sw),
            Device::fet("MZBOFF", Kind::Pfet, "ZBIAS", "PDB", "VDD", "VDD", sw),
        ],
        instances: Vec::new(),
        placement: Placement::Rows {
            rows: vec![
                vec![matched("bias", "MB2", "MB5", Order::Ratioed), row("off", &["MINVN", "MNBOFF"])],
                vec![row("stack", &["MB3", "MB4"]), row("switches", &["MREFSW", "MINVP", "MZBOFF"])],
                vec![Part::Resistor { device: "MB1".into() }],
            ],
            lines: ports(&LINES),
        },
        unit,
    }
}

/// M1 to M7, Mz and Cc, the pull-ups of the first-stage output and the load's gate line, and the output clamp.
pub fn core(unit: Unit, c: &Counts) -> Cell {
    let sw = c.switch;
    Cell {
        name: "kedcol_core".into(),
        ports: ports(&CORE_PORTS),
        devices: vec![
            // First stage
            Device::fet("M1", Kind::Nfet, "load", "INN", "tail", "VSS", c.pair),
            Device::fet("M2", Kind::Nfet, "stage1", "INP", "tail", "VSS", c.pair),
            Device::fet("M3", Kind::Pfet, "load", "load", "VDD", "VDD", c.load),
            Device::fet("M4", Kind::Pfet, "stage1", "load", "VDD", "VDD", c.load),
            Device::fet("M5", Kind::Nfet, "tail", "NBIAS", "VSS", "VSS", c.tail),
            // Second stage and compensation
            Device::fet("M6", Kind::Pfet, "OUT", "stage1", "VDD", "VDD", c.second),
            Device::fet("M7", Kind::Nfet, "OUT", "NBIAS", "VSS", "VSS", c.sink),
            Device::fet("MZ", Kind::Pfet, "cz", "ZBIAS", "stage1", "VDD", c.nulling),
            Device::mim("CC", "cz", "OUT", c.cc),
            // Power-down
            Device::fet("MXOFF", Kind::Pfet, "stage1", "PDB", "VDD", "VDD", sw),
            Device::fet("MLOFF", Kind::Pfet, "load", "PDB", "VDD", "VDD", sw),
            Device::fet("MOUTOFF", Kind::Nfet, "OUT", "PD", "VSS", "VSS", sw),
        ],
        instances: Vec::new(),
        placement: Placement::Rows {
            rows: vec![
                vec![matched("mirror", "M5", "M7", Order::Ratioed)],
                vec![matched("pair", "M1", "M2", Order::CommonCentroid), row("clamp", &["MOUTOFF"])],
                vec![matched("load", "M3", "M4", Order::CommonCentroid), row("pullups", &["MXOFF", "MLOFF"])],
                vec![row("second", &["M6"])],
                vec![row("nulling", &["MZ"]), Part::Mim { device: "CC".into(), columns: 0 }],
            ],
            lines: ports(&LINES),
        },
        unit,
    }
}

/// The single amplifier: one bias cell and one core.
pub fn amp(unit: Unit) -> Cell {
    Cell {
        name: "kedcol_amp".into(),
        ports: ports(&AMP_PORTS),
        devices: Vec::new(),
        instances: vec![
            Instance { name: "XBIAS".into(), cell: "kedcol_bias".into(), nets: ports(&["VDD", "VSS", "PD", "pdb", "nbias", "zbias"]) },
            Instance {
                name: "XCORE".into(),
                cell: "kedcol_core".into(),
                nets: ports(&["VDD", "VSS", "INP", "INN", "OUT", "PD", "pdb", "nbias", "zbias"]),
            },
        ],
        placement: Placement::Beside { lines: ports(&LINES) },
        unit,
    }
}

pub fn cells(unit: Unit, c: &Counts) -> Vec<Cell> {
    vec![bias(unit, c), core(unit, c), amp(unit)]
}
