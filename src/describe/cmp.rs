//! The comparator's cells: the column (core, Cs, three switches and their logic) and the comparator that joins it to a
//! bias cell.
//!
//! The switch logic makes each switch's phase and its complement from AZ and AZB. Two NOR latches, both cleared by PD,
//! hold the auto-zero phase on through power-down and wake-up: `armed` is set once AZ is seen low with PD low, and
//! `released` once AZ is then seen high. Until `released` is set, S1 and S2 stay closed and S3 open, so the hold
//! ends at the fall of an AZ phase that began after PD fell. The hold relies on a sharp fall of AZ (the benches use
//! 1 ns edges). Under mismatch, a slow fall can end it at the fall of a phase that began before PD fell. S2 opens two
//! inverter delays after S1, so that the charge S2 injects onto the plate reaches INN only once INN is isolated and
//! cannot change what INN stores; AZB must therefore rise at least 20 ns after AZ falls (the gap of the benches), or
//! S2 and S3 are closed together for a moment.

use super::amp::LINES;
use super::{Cell, Counts, Device, Instance, Kind, Part, Placement};
use crate::config::Unit;

/// The lines of the column's section, bottom to top, above the core's.
pub const SECTION_LINES: [&str; 6] = ["VSS", "VDD", "PD", "AZ", "AZB", "VREF"];
/// The columns of Cs's units: two, so that the column stays narrow.
pub const CS_COLUMNS: u32 = 2;

pub const COL_PORTS: [&str; 11] = ["VDD", "VSS", "VIN", "VREF", "OUT", "PD", "PDB", "AZ", "AZB", "NBIAS", "ZBIAS"];
pub const CMP_PORTS: [&str; 8] = ["VDD", "VSS", "VIN", "VREF", "OUT", "PD", "AZ", "AZB"];

fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|s| s.to_string()).collect()
}

fn inverter(name: &str, out: &str, input: &str, unit: u32) -> [Device; 2] {
    [
        Device::fet(&format!("{name}P"), Kind::Pfet, out, input, "VDD", "VDD", unit),
        Device::fet(&format!("{name}N"), Kind::Nfet, out, input, "VSS", "VSS", unit),
    ]
}

/// Two PMOS in series from VDD through `NAME_mid`, two NMOS in parallel.
fn nor(name: &str, out: &str, a: &str, b: &str, unit: u32) -> [Device; 4] {
    let mid = format!("{}_mid", name.to_lowercase());
    [
        Device::fet(&format!("{name}PA"), Kind::Pfet, &mid, a, "VDD", "VDD", unit),
        Device::fet(&format!("{name}PB"), Kind::Pfet, out, b, &mid, "VDD", unit),
        Device::fet(&format!("{name}NA"), Kind::Nfet, out, a, "VSS", "VSS", unit),
        Device::fet(&format!("{name}NB"), Kind::Nfet, out, b, "VSS", "VSS", unit),
    ]
}

/// Two PMOS in parallel, two NMOS in series to VSS through `NAME_mid`.
fn nand(name: &str, out: &str, a: &str, b: &str, unit: u32) -> [Device; 4] {
    let mid = format!("{}_mid", name.to_lowercase());
    [
        Device::fet(&format!("{name}PA"), Kind::Pfet, out, a, "VDD", "VDD", unit),
        Device::fet(&format!("{name}PB"), Kind::Pfet, out, b, "VDD", "VDD", unit),
        Device::fet(&format!("{name}NA"), Kind::Nfet, out, a, &mid, "VSS", unit),
        Device::fet(&format!("{name}NB"), Kind::Nfet, &mid, b, "VSS", "VSS", unit),
    ]
}

/// The column's switch logic, every device one unit.
pub fn switch_logic() -> Vec<Device> {
    let mut devices = Vec::new();
    // AZ inverted
    devices.extend(inverter("MAZI", "azn", "AZ", 1));
    // armed: AZ seen low while PD is low
    devices.extend(nor("MARMS", "arm_set", "AZ", "PD", 1));
    devices.extend(nor("MARMQ", "armed", "PD", "armed_b", 1));
    devices.extend(nor("MARMB", "armed_b", "arm_set", "armed", 1));
    // released: AZ then seen high
    devices.extend(nor("MRELS", "release_set", "azn", "armed_b", 1));
    devices.extend(nor("MRELQ", "released", "PD", "released_b", 1));
    devices.extend(nor("MRELB", "released_b", "release_set", "released", 1));
    // S1, then S2: AZ, or the hold
    devices.extend(nand("MZERO", "zero", "azn", "released", 1));
    devices.extend(inverter("MZEROI", "zero_b", "zero", 1));
    devices.extend(inverter("MLATE", "zero_late", "zero_b", 1));
    devices.extend(inverter("MLATEI", "zero_late_b", "zero_late", 1));
    // S3: AZB once released
    devices.extend(nand("MTRACK", "track_b", "AZB", "released", 1));
    devices.extend(inverter("MTRACKI", "track", "track_b", 1));
    devices
}

/// One column: the core with INP on VREF, Cs from INN to its far plate, S1 from OUT to INN and then S2 from the plate
/// to VREF in the auto-zero phase, S3 from the plate to VIN in the compare phase, and the switch logic.
pub fn col(unit: Unit, c: &Counts) -> Cell {
    let mut devices = vec![Device::mim("CS", "INN", "plate", c.cs)];
    devices.extend(switch_logic());
    let tg = |name: &str, a: &str, b: &str, phase: &str, complement: &str| Instance {
        name: name.into(),
        cell: "kedcol_tg".into(),
        nets: nets(&["VDD", "VSS", a, b, phase, complement]),
    };
    Cell {
        name: "kedcol_col".into(),
        ports: nets(&COL_PORTS),
        devices,
        instances: vec![
            Instance {
                name: "XCORE".into(),
                cell: "kedcol_core".into(),
                nets: nets(&["VDD", "VSS", "VREF", "INN", "OUT", "PD", "PDB", "NBIAS", "ZBIAS"]),
            },
            tg("XS1", "OUT", "INN", "zero", "zero_b"),
            tg("XS2", "plate", "VREF", "zero_late", "zero_late_b"),
            tg("XS3", "plate", "VIN", "track", "track_b"),
        ],
        placement: Placement::Column { rows: column_rows(), lines: nets(&SECTION_LINES) },
        unit,
    }
}

/// The switch logic's devices of one kind, gate by gate.
fn logic_part(row: &str, kind: Kind, gates: &[&str]) -> Part {
    let devices = switch_logic()
        .into_iter()
        .filter(|d| d.kind == kind && gates.iter().any(|g| d.name.strip_prefix(g).is_some_and(|rest| ["P", "N", "PA", "PB", "NA", "NB"].contains(&rest))))
        .map(|d| d.name)
        .collect();
    Part::Row { row: row.into(), devices }
}

/// The section above the core: S1 beside Cs, so that INN stays in one channel, then S2 and S3, and the switch logic
/// in three rows, each gate's NMOS and PMOS beside each other.
fn column_rows() -> Vec<Vec<Part>> {
    let logic = |row: &str, gates: &[&str]| vec![logic_part(&format!("{row}_n"), Kind::Nfet, gates), logic_part(&format!("{row}_p"), Kind::Pfet, gates)];
    let instance = |name: &str| Part::Instance { name: name.into() };
    vec![
        vec![instance("XS1"), Part::Mim { device: "CS".into(), columns: CS_COLUMNS }],
        vec![instance("XS2"), instance("XS3")],
        logic("drive", &["MZERO", "MZEROI", "MLATE", "MLATEI", "MTRACK", "MTRACKI"]),
        logic("release", &["MRELS", "MRELQ", "MRELB"]),
        logic("arm", &["MAZI", "MARMS", "MARMQ", "MARMB"]),
    ]
}

/// The auto-zeroed comparator: one bias cell and one column.
pub fn cmp(unit: Unit) -> Cell {
    Cell {
        name: "kedcol_cmp".into(),
        ports: nets(&CMP_PORTS),
        devices: Vec::new(),
        instances: vec![
            Instance { name: "XBIAS".into(), cell: "kedcol_bias".into(), nets: nets(&["VDD", "VSS", "PD", "pdb", "nbias", "zbias"]) },
            Instance {
                name: "XCOL".into(),
                cell: "kedcol_col".into(),
                nets: nets(&["VDD", "VSS", "VIN", "VREF", "OUT", "PD", "pdb", "AZ", "AZB", "nbias", "zbias"]),
            },
        ],
        placement: Placement::Beside { lines: nets(&LINES) },
        unit,
    }
}

pub fn cells(unit: Unit, c: &Counts) -> Vec<Cell> {
    vec![col(unit, c), cmp(unit)]
}
