//! The description: every cell as devices, nets, ports and a placement. Each device is a kind, its terminals and
//! integer counts of its unit in parallel and in series; nothing is sized by a float outside the unit.

pub mod amp;
pub mod bank;
pub mod cmp;
pub mod prims;
pub mod unit;

use crate::config::Unit;

/// The unit MiM capacitor, W x L in nanometres.
pub const MIM_UNIT_NM: (i64, i64) = (7_000, 7_000);
/// The unit segment of the high-resistance poly resistor, W x L in nanometres.
pub const SEGMENT_NM: (i64, i64) = (690, 20_000);

/// What a device is, in the kit's terms.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    /// sky130_fd_pr__nfet_g5v0d10v5, thick oxide, 3.3 V.
    Nfet,
    /// sky130_fd_pr__pfet_g5v0d10v5, thick oxide, 3.3 V.
    Pfet,
    /// sky130_fd_pr__cap_mim_m3_1, unit capacitors in parallel.
    Mim,
    /// sky130_fd_pr__res_xhigh_po, unit segments in series.
    Res,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nfet => "sky130_fd_pr__nfet_g5v0d10v5",
            Kind::Pfet => "sky130_fd_pr__pfet_g5v0d10v5",
            Kind::Mim => "sky130_fd_pr__cap_mim_m3_1",
            Kind::Res => "sky130_fd_pr__res_xhigh_po",
        }
    }
    /// Terminal names, in the order the kit's subcircuit takes them.
    pub fn terminals(self) -> &'static [&'static str] {
        match self {
            Kind::Nfet | Kind::Pfet => &["d", "g", "s", "b"],
            Kind::Mim => &["top", "bottom"],
            Kind::Res => &["a", "b", "body"],
        }
    }
    /// The unit's W and L in nanometres: the design's transistor, or the fixed MiM and resistor units.
    pub fn unit_nm(self, transistor: Unit) -> (i64, i64) {
        match self {
            Kind::Nfet | Kind::Pfet => (transistor.w_nm, transistor.l_nm),
            Kind::Mim => MIM_UNIT_NM,
            Kind::Res => SEGMENT_NM,
        }
    }
}

/// One device: integer counts of the unit in parallel and in series.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    /// Net of each terminal, in the order of `Kind::terminals`.
    pub nets: Vec<String>,
    pub parallel: u32,
    pub series: u32,
}

impl Device {
    pub fn fet(name: &str, kind: Kind, d: &str, g: &str, s: &str, b: &str, parallel: u32) -> Device {
        Device { name: name.into(), kind, nets: [d, g, s, b].map(String::from).to_vec(), parallel, series: 1 }
    }
    pub fn mim(name: &str, top: &str, bottom: &str, parallel: u32) -> Device {
        Device { name: name.into(), kind: Kind::Mim, nets: vec![top.into(), bottom.into()], parallel, series: 1 }
    }
    pub fn res(name: &str, a: &str, b: &str, body: &str, series: u32) -> Device {
        Device { name: name.into(), kind: Kind::Res, nets: [a, b, body].map(String::from).to_vec(), parallel: 1, series }
    }
    pub fn net(&self, terminal: &str) -> Option<&str> {
        self.kind.terminals().iter().position(|t| *t == terminal).map(|i| self.nets[i].as_str())
    }
}

/// Every integer count of the amplifier: units of the design's transistor, MiM units, resistor segments.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Counts {
    /// M1 and M2, each.
    pub pair: u32,
    /// M3 and M4, each.
    pub load: u32,
    /// M5.
    pub tail: u32,
    /// M6.
    pub second: u32,
    /// M7.
    pub sink: u32,
    /// MB1, segments in series.
    pub segments: u32,
    /// MB2.
    pub reference: u32,
    /// MB3, the replica of M6.
    pub replica: u32,
    /// MB4, the diode of Mz's gate.
    pub zdiode: u32,
    /// MB5, the stack's sink.
    pub zsink: u32,
    /// Mz.
    pub nulling: u32,
    /// Cc, in MiM units.
    pub cc: u32,
    /// Cs, the sampling capacitor, in MiM units.
    pub cs: u32,
    /// Each power-down device.
    pub switch: u32,
}

/// How a cell is laid out.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Placement {
    /// The devices left to right in one row, inside a guard ring tied to `ring_net`
    /// (a p+ ring for a row of NMOS, an n+ ring in n-well for a row of PMOS).
    RingedRow { ring_net: String },
    /// The fingers of two devices of one kind in one row, a dummy finger at each end (gate, source and drain on
    /// `ring_net`), inside a guard ring tied to `ring_net`. `row` names the row for the layout check.
    MatchedRow { row: String, ring_net: String, order: Order },
    /// A transmission gate: the NMOS fingers in one bused row inside a p+ ring tied to `n_ring_net`, the PMOS fingers
    /// in another inside an n+ ring tied to `p_ring_net` beside it, and each half's charge-injection dummies next to
    /// it, one at each terminal. The two rows' buses lie at the same heights and are joined across the gap.
    Switch { n_ring_net: String, p_ring_net: String },
    /// The units of one MiM device in a grid on one met3 bottom plate, their top plates joined on met4. With
    /// `dummy_ring`, a ring of dummy units surrounds them, each with both plates on the bottom plate's net.
    MimArray { dummy_ring: bool },
    /// The segments of one resistor side by side, joined in series, inside a p+ guard ring tied to `ring_net`,
    /// which must be the resistor's body.
    Resistor { ring_net: String },
    /// Rows of parts from the bottom up, each part in its own ring, joined by kedcol's router in channels between the
    /// rows. `lines` are the nets that run across the whole cell at its foot on met3 and met4, bottom to top, for a
    /// neighbour or a bank to share.
    Rows { rows: Vec<Vec<Part>>, lines: Vec<String> },
    /// The instances left to right, their lines at the foot joined across the gaps.
    Beside { lines: Vec<String> },
    /// The first instance, a cell of rows, at the foot, and above it rows of parts routed like `Rows` with `lines`
    /// at their own foot. The instance's ports without a line rise into the first row's channel.
    Column { rows: Vec<Vec<Part>>, lines: Vec<String> },
    /// The first instance, a cell of rows, at the left end, and the others, each a column, left to right at the pitch.
    /// `lines` are the first instance's lines, which the columns' lines of the same nets continue.
    Bank { pitch_nm: i64, lines: Vec<String> },
    /// No layout yet: the cell has a netlist only.
    Unplaced,
}

/// One part of a floorplan: devices of the cell drawn as one primitive.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Part {
    /// Two devices' fingers in one row with a dummy at each end.
    Matched { row: String, devices: [String; 2], order: Order },
    /// Devices of one kind in one bused row, in the order given.
    Row { row: String, devices: Vec<String> },
    /// The units of one MiM device in a grid, `columns` wide (0 for the grid nearest a square).
    Mim { device: String, columns: u32 },
    /// An instance of another of kedcol's cells, drawn as that cell's layout.
    Instance { name: String },
    /// The series segments of one resistor.
    Resistor { device: String },
}

/// How a matched row orders its fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Order {
    /// Two devices of equal count, common-centroid (A B B A B A A B for four fingers each).
    CommonCentroid,
    /// Two devices interleaved at their count ratio, symmetric about the row's middle.
    Ratioed,
}

/// One instance of another of kedcol's cells; repeated instances stand for several, never `m=`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Net of each port of the instantiated cell, in its port order.
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    /// Ports in the order of the subcircuit.
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub placement: Placement,
    /// The unit every device counts in.
    pub unit: Unit,
}

impl Cell {
    /// Every net: ports first, then inner nets in order of appearance.
    pub fn nets(&self) -> Vec<String> {
        let mut nets = self.ports.clone();
        for net in self.devices.iter().flat_map(|d| &d.nets).chain(self.instances.iter().flat_map(|i| &i.nets)) {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
        nets
    }

    /// The device of this name.
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    /// Faults of the description itself: a device on no net, a count of zero, a port no device or instance uses.
    pub fn validate(&self) -> Result<(), String> {
        for device in &self.devices {
            if device.parallel == 0 || device.series == 0 {
                return Err(format!("{}: device {} has a unit count of zero", self.name, device.name));
            }
            if device.nets.len() != device.kind.terminals().len() {
                return Err(format!("{}: device {} has {} nets for {} terminals", self.name, device.name, device.nets.len(), device.kind.terminals().len()));
            }
        }
        for port in &self.ports {
            if !self.devices.iter().any(|d| d.nets.contains(port)) && !self.instances.iter().any(|i| i.nets.contains(port)) {
                return Err(format!("{}: port {port} reaches no device", self.name));
            }
        }
        Ok(())
    }
}

/// The test cells of the unit transistors.
pub fn unit_cells(unit: Unit) -> Vec<Cell> {
    vec![unit::unit_n(unit), unit::unit_p(unit)]
}

/// Every cell kedcol builds from the sizing's counts, in build order: a cell's subcells come before it.
pub fn sized_cells(unit: Unit, counts: &Counts) -> Vec<Cell> {
    let mut all = unit_cells(unit);
    all.extend(prims::cells(unit, counts));
    all.extend(amp::cells(unit, counts));
    all.extend(cmp::cells(unit, counts));
    all
}

/// The cell of this name among `cells`.
pub fn find<'a>(cells: &'a [Cell], name: &str) -> Result<&'a Cell, String> {
    cells.iter().find(|c| c.name == name).ok_or_else(|| format!("no cell {name} in the description"))
}
