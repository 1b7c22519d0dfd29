//! The description: every cell as devices, nets, ports and a placement. Each device is a kind, its terminals and
//! integer counts of its unit in parallel and in series; nothing is sized by a float outside the unit.

pub mod unit;

use crate::config::Unit;

/// What a device is, in the kit's terms.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    /// sky130_fd_pr__nfet_g5v0d10v5, thick oxide, 3.3 V.
    Nfet,
    /// sky130_fd_pr__pfet_g5v0d10v5, thick oxide, 3.3 V.
    Pfet,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nfet => "sky130_fd_pr__nfet_g5v0d10v5",
            Kind::Pfet => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }
    /// Terminal names, in the order the kit's subcircuit takes them.
    pub fn terminals(self) -> &'static [&'static str] {
        match self {
            Kind::Nfet | Kind::Pfet => &["d", "g", "s", "b"],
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
    pub fn net(&self, terminal: &str) -> Option<&str> {
        self.kind.terminals().iter().position(|t| *t == terminal).map(|i| self.nets[i].as_str())
    }
}

/// How a cell is laid out.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Placement {
    /// The devices left to right in one row, inside a guard ring tied to `ring_net`
    /// (a p+ ring for a row of NMOS, an n+ ring in n-well for a row of PMOS).
    RingedRow { ring_net: String },
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    /// Ports in the order of the subcircuit.
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub placement: Placement,
    /// The unit every device counts in.
    pub unit: Unit,
}

impl Cell {
    /// Every net: ports first, then inner nets in order of appearance.
    pub fn nets(&self) -> Vec<String> {
        let mut nets = self.ports.clone();
        for device in &self.devices {
            for net in &device.nets {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    /// Faults of the description itself: a device on no net, a count of zero, a port no device uses.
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
            if !self.devices.iter().any(|d| d.nets.contains(port)) {
                return Err(format!("{}: port {port} reaches no device", self.name));
            }
        }
        Ok(())
    }
}

/// Every cell kedcol builds from a design, in build order.
pub fn cells(unit: Unit) -> Vec<Cell> {
    vec![unit::unit_n(unit), unit::unit_p(unit)]
}
