//! The views that kedcol writes from the description and the drawn layout.

pub mod gds;
pub mod lef;
pub mod netlist;
