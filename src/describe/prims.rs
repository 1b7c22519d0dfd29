//! The test cells of the primitives, each drawn and signed off on its own, the matched rows at the sizing's counts.
//! The matched rows' nets carry the names of the core's and the bias cell's nets that the same rows will join there.

use super::{Cell, Device, Kind, Order, Placement};
use crate::config::Unit;
use super::Counts;

/// The transmission gate's halves and its charge-injection dummies, in units.
pub const SWITCH_HALF_UNITS: u32 = 2;
pub const SWITCH_DUMMY_UNITS: u32 = 1;
/// The sampling capacitor Cs, drawn as the whole number of MiM units nearest to it at the typical corner.
pub const CS_PF: f64 = 1.0;

fn ports(names: &[&str]) -> Vec<String> {
    names.iter().map(|s| s.to_string()).collect()
}

fn matched(name: &str, row: &str, ring_net: &str, order: Order, port_names: &[&str], devices: Vec<Device>, unit: Unit) -> Cell {
    Cell {
        name: name.into(),
        ports: ports(port_names),
        devices,
        instances: Vec::new(),
        placement: Placement::MatchedRow { row: row.into(), ring_net: ring_net.into(), order },
        unit,
    }
}

/// The input pair M1/M2, common-centroid in one row.
pub fn pair_n(unit: Unit, counts: &Counts) -> Cell {
    let devices = vec![
        Device::fet("M1", Kind::Nfet, "LOAD", "INN", "TAIL", "VSS", counts.pair),
        Device::fet("M2", Kind::Nfet, "STAGE1", "INP", "TAIL", "VSS", counts.pair),
    ];
    matched("kedcol_pair_n", "pair", "VSS", Order::CommonCentroid, &["VSS", "TAIL", "INN", "INP", "LOAD", "STAGE1"], devices, unit)
}

/// The load M3/M4, common-centroid in one row.
pub fn pair_p(unit: Unit, counts: &Counts) -> Cell {
    let devices = vec![
        Device::fet("M3", Kind::Pfet, "LOAD", "LOAD", "VDD", "VDD", counts.load),
        Device::fet("M4", Kind::Pfet, "STAGE1", "LOAD", "VDD", "VDD", counts.load),
    ];
    matched("kedcol_pair_p", "load", "VDD", Order::CommonCentroid, &["VDD", "LOAD", "STAGE1"], devices, unit)
}

/// The core's mirror row: tail M5 and sink M7 interleaved at their count ratio.
pub fn mirror(unit: Unit, counts: &Counts) -> Cell {
    let devices = vec![
        Device::fet("M5", Kind::Nfet, "TAIL", "NBIAS", "VSS", "VSS", counts.tail),
        Device::fet("M7", Kind::Nfet, "OUT", "NBIAS", "VSS", "VSS", counts.sink),
    ];
    matched("kedcol_mirror", "mirror", "VSS", Order::Ratioed, &["VSS", "NBIAS", "TAIL", "OUT"], devices, unit)
}

/// The bias cell's row: the reference diode MB2 and the Mz stack's sink MB5 interleaved at their count ratio.
pub fn bias_row(unit: Unit, counts: &Counts) -> Cell {
    let devices = vec![
        Device::fet("MB2", Kind::Nfet, "NBIAS", "NBIAS", "VSS", "VSS", counts.reference),
        Device::fet("MB5", Kind::Nfet, "ZBIAS", "NBIAS", "VSS", "VSS", counts.zsink),
    ];
    matched("kedcol_bias_row", "bias", "VSS", Order::Ratioed, &["VSS", "NBIAS", "ZBIAS"], devices, unit)
}

/// The transmission-gate switch from A to B: NMOS half MN on PH and PMOS half MP on PHB, each with a charge-injection
/// dummy at A and at B (source tied to drain) driven by the complement of its half's phase.
pub fn switch(unit: Unit) -> Cell {
    let (half, dummy) = (SWITCH_HALF_UNITS, SWITCH_DUMMY_UNITS);
    let devices = vec![
        Device::fet("MN", Kind::Nfet, "B", "PH", "A", "VSS", half),
        Device::fet("MP", Kind::Pfet, "B", "PHB", "A", "VDD", half),
        Device::fet("MNDA", Kind::Nfet, "A", "PHB", "A", "VSS", dummy),
        Device::fet("MNDB", Kind::Nfet, "B", "PHB", "B", "VSS", dummy),
        Device::fet("MPDA", Kind::Pfet, "A", "PH", "A", "VDD", dummy),
        Device::fet("MPDB", Kind::Pfet, "B", "PH", "B", "VDD", dummy),
    ];
    Cell {
        name: "kedcol_tg".into(),
        ports: ports(&["VDD", "VSS", "A", "B", "PH", "PHB"]),
        devices,
        instances: Vec::new(),
        placement: Placement::Switch { n_ring_net: "VSS".into(), p_ring_net: "VDD".into() },
        unit,
    }
}

fn mim_array(name: &str, device: &str, count: u32, dummy_ring: bool, unit: Unit) -> Cell {
    Cell {
        name: name.into(),
        ports: ports(&["TOP", "BOTTOM"]),
        devices: vec![Device::mim(device, "TOP", "BOTTOM", count)],
        instances: Vec::new(),
        placement: Placement::MimArray { dummy_ring },
        unit,
    }
}

/// The compensation capacitor Cc at its sized count.
pub fn mim_cc(unit: Unit, counts: &Counts) -> Cell {
    mim_array("kedcol_mim_cc", "CC", counts.cc, false, unit)
}

/// The sampling capacitor Cs in its ring of dummy units, which are layout-only: LVS drops a MiM with both plates
/// on one net.
pub fn mim_cs(unit: Unit, counts: &Counts) -> Cell {
    mim_array("kedcol_mim_cs", "CS", counts.cs, true, unit)
}

/// The reference resistor MB1 at its sized count of segments, its body on the ring's net.
pub fn resistor(unit: Unit, counts: &Counts) -> Cell {
    Cell {
        name: "kedcol_res".into(),
        ports: ports(&["A", "B", "VSS"]),
        devices: vec![Device::res("MB1", "A", "B", "VSS", counts.segments)],
        instances: Vec::new(),
        placement: Placement::Resistor { ring_net: "VSS".into() },
        unit,
    }
}

/// Every primitive test cell that has a layout.
pub fn cells(unit: Unit, counts: &Counts) -> Vec<Cell> {
    vec![
        pair_n(unit, counts),
        pair_p(unit, counts),
        mirror(unit, counts),
        bias_row(unit, counts),
        switch(unit),
        mim_cc(unit, counts),
        mim_cs(unit, counts),
        resistor(unit, counts),
    ]
}
