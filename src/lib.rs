//! kedcol: the column readout of an image sensor on SKY130, drawn from kedcol's own layout primitives.

pub mod azloop;
pub mod bench;
pub mod build;
pub mod capacitance;
pub mod check;
pub mod complex;
pub mod config;
pub mod crossings;
pub mod describe;
pub mod dummy_check;
pub mod fit;
pub mod layout;
pub mod netlist;
pub mod ngspice;
pub mod offset;
pub mod parasitics;
pub mod passive;
pub mod pz;
pub mod ratio;
pub mod resistance;
pub mod results;
pub mod sizing;
pub mod sizing_check;
pub mod spec;
pub mod tech;
pub mod units;
