//! The capacitance between the plates of a MiM cell: by hand from the kit's area and perimeter figures, and from
//! an extracted netlist in ngspice at the typical corner. The two must agree within `passive::TOLERANCE`.

use std::path::Path;

use crate::spec::Corner;
use crate::passive::{self, Measure};

// The kit's figures at the typical corner, as the model sky130_fd_pr__cap_mim_m3_1 in
// libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice uses them: camimc and cpmimc from
// libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice, m3_dw from
// libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice and tol_m3 from
// libs.tech/ngspice/r+c/res_typical__cap_typical.spice.
const CAMIMC_FF_UM2: f64 = 2.00;
const CPMIMC_FF_UM: f64 = 0.19;
const M3_DW_UM: f64 = -0.025;
const TOL_M3_UM: f64 = 0.0;

/// `units` unit capacitors of W x L in parallel: carea = camimc wc lc and cperim = cpmimc 2 (wc + lc) each, with
/// wc and lc the drawn sizes plus m3_dw and tol_m3.
pub fn hand_ff(units: u32, (w_nm, l_nm): (i64, i64)) -> f64 {
    let wc = w_nm as f64 / 1000.0 + M3_DW_UM + TOL_M3_UM;
    let lc = l_nm as f64 / 1000.0 + M3_DW_UM + TOL_M3_UM;
    units as f64 * (CAMIMC_FF_UM2 * wc * lc + CPMIMC_FF_UM * 2.0 * (wc + lc))
}

/// The frequency of the ac analysis, far below any corner of the plates' resistance.
const FREQUENCY_HZ: f64 = 1e6;

/// The ac deck that prints `c_ff`: the top plate driven, the bottom plate held at 0 V by a source whose current is
/// read, so that only the charge that couples into the bottom plate counts.
pub fn deck(cell: &str, netlist: &str, models: &str, corner: &Corner) -> String {
    format!(
        "* {cell}: capacitance between TOP and BOTTOM at {}, written by kedcol\n{models}.temp {}\n.include \"{netlist}\"\n\
         vtop top 0 dc 0 ac 1\nvbottom bottom 0 dc 0\nxcap top bottom {cell}\n\
         .control\nset num_threads=1\nac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}\nlet c_ff = abs(imag(i(vbottom))) / (2 * pi * {FREQUENCY_HZ}) * 1e15\nprint c_ff\n.endc\n.end\n",
        corner.name, corner.temp
    )
}

const MEASURE: Measure = Measure { ports: &["TOP", "BOTTOM"], model: "sky130_fd_pr__cap_mim_m3_1", deck_file: "capacitance.sp", figure: "c_ff", deck };

/// The capacitance of `cell` in the netlist at `netlist`, from ngspice at `corner`, run in `run`.
pub fn extracted_ff(netlist: &Path, cell: &str, corner: &Corner, run: &Path) -> Result<f64, String> {
    passive::extracted(netlist, cell, corner, run, &MEASURE)
}

/// The extracted over the hand figure, refused beyond `passive::TOLERANCE`.
pub fn compare(hand_ff: f64, extracted_ff: f64) -> Result<f64, String> {
    passive::compare(hand_ff, extracted_ff, |c| format!("{c:.1} fF"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn subcircuit_of(text: &str, cell: &str) -> Result<(), String> {
        passive::subcircuit_of(text, cell, MEASURE.ports, MEASURE.model)
    }

    #[test]
    fn a_unit_by_hand() {
        // 2.00 x 6.975^2 + 0.19 x 4 x 6.975
        assert!((hand_ff(1, (7_000, 7_000)) - 102.602).abs() < 1e-3);
        assert!((hand_ff(10, (7_000, 7_000)) - 1026.02).abs() < 1e-2);
    }

    #[test]
    fn the_subcircuit_must_be_the_cells() {
        let good = ".subckt kedcol_mim_cc TOP BOTTOM\nX0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n.ends kedcol_mim_cc\n";
        assert_eq!(subcircuit_of(good, "kedcol_mim_cc"), Ok(()));
        assert!(subcircuit_of(good, "kedcol_mim_cs").is_err(), "another cell's netlist was read");
        assert!(subcircuit_of(&good.replace("TOP BOTTOM\n", "BOTTOM TOP\n"), "kedcol_mim_cc").is_err(), "swapped ports were read");
        assert!(subcircuit_of(&good.replace(".ends kedcol_mim_cc\n", ""), "kedcol_mim_cc").is_err(), "a cut netlist was read");
        assert!(subcircuit_of(&good.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"), "kedcol_mim_cc").is_err());
        assert!(subcircuit_of(&format!("{good}{good}"), "kedcol_mim_cc").is_err(), "a subcircuit given twice was read");
        assert!(subcircuit_of("", "kedcol_mim_cc").is_err());
    }
}
