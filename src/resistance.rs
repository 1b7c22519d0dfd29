//! The resistance of a resistor chain between its ends: by hand from the kit's figures for
//! sky130_fd_pr__res_xhigh_po, and from an extracted netlist in ngspice at the typical corner. The two must agree
//! within `passive::TOLERANCE`.

use std::path::Path;

use crate::spec::Corner;
use crate::passive::{self, Measure};

// The kit's figures at the typical corner, as sky130_fd_pr__res_xhigh_po in
// libs.tech/combined/continuous/models_resistors.spice uses them, with rsheet from
// libs.tech/combined/continuous/parameters_res_nom.spice. The fixed-width subcircuits that Magic extracts
// (sky130_fd_pr__res_xhigh_po_0p69 and the others) call it with their width.
const RSHEET_OHM: f64 = 2000.0;
const DL_UM: f64 = 0.0592;
const DW_UM: f64 = 0.056;
const HEAD_OHM_UM: f64 = 188.2;
const HEAD_W_UM: f64 = 1.41;

/// `segments` of W x L in series, each rsheet on its effective squares (L - 0.0592) / (W - 0.056) and two contact
/// heads of 188.2 / (W - 0.056 + 1.41), lengths in um. Only widths of 0.69 um and more: a narrower one crowds.
pub fn hand_ohm(segments: u32, (w_nm, l_nm): (i64, i64)) -> f64 {
    let (w, l) = (w_nm as f64 / 1000.0, l_nm as f64 / 1000.0);
    let (weff, leff) = (w - DW_UM, l - DL_UM);
    segments as f64 * (RSHEET_OHM * leff / weff + 2.0 * HEAD_OHM_UM / (weff + HEAD_W_UM))
}

/// The voltage across the chain: small, so that the kit's voltage coefficients move the figure by far under 1%.
const V_AB: f64 = 0.1;

/// The operating-point deck that prints `r_ohm`: A driven, B and the body held at 0 V, and the current read in B's
/// source.
pub fn deck(cell: &str, netlist: &str, models: &str, corner: &Corner) -> String {
    format!(
        "* {cell}: resistance between A and B at {}, written by kedcol\n{models}.temp {}\n.include \"{netlist}\"\n\
         va a 0 dc {V_AB}\nvb b 0 dc 0\nvbody body 0 dc 0\nxres a b body {cell}\n\
         .control\nset num_threads=1\nop\nlet r_ohm = {V_AB} / abs(i(vb))\nprint r_ohm\n.endc\n.end\n",
        corner.name, corner.temp
    )
}

const MEASURE: Measure = Measure { ports: &["A", "B", "VSS"], model: "sky130_fd_pr__res_xhigh_po", deck_file: "resistance.sp", figure: "r_ohm", deck };

/// The resistance of `cell` in the netlist at `netlist`, from ngspice at `corner`, run in `run`.
pub fn extracted_ohm(netlist: &Path, cell: &str, corner: &Corner, run: &Path) -> Result<f64, String> {
    passive::extracted(netlist, cell, corner, run, &MEASURE)
}

/// The extracted over the hand figure, refused beyond `passive::TOLERANCE`.
pub fn compare(hand_ohm: f64, extracted_ohm: f64) -> Result<f64, String> {
    passive::compare(hand_ohm, extracted_ohm, |r| format!("{:.2} kohm", r / 1e3))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn subcircuit_of(text: &str, cell: &str) -> Result<(), String> {
        passive::subcircuit_of(text, cell, MEASURE.ports, MEASURE.model)
    }

    #[test]
    fn a_segment_by_hand() {
        // 2000 x 19.9408 / 0.634 + 2 x 188.2 / 2.044
        assert!((hand_ohm(1, (690, 20_000)) - 63_088.9).abs() < 0.5);
        assert!((hand_ohm(7, (690, 20_000)) - 441_622.2).abs() < 3.0);
    }

    #[test]
    fn the_subcircuit_must_be_the_cells() {
        let good = ".subckt kedcol_res A B VSS\nX0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=20\n.ends kedcol_res\n";
        assert_eq!(subcircuit_of(good, "kedcol_res"), Ok(()));
        assert!(subcircuit_of(good, "kedcol_mim_cc").is_err(), "another cell's netlist was read");
        assert!(subcircuit_of(&good.replace("A B VSS\n", "B A VSS\n"), "kedcol_res").is_err(), "swapped ports were read");
        assert!(subcircuit_of(&good.replace(".ends kedcol_res\n", ""), "kedcol_res").is_err(), "a cut netlist was read");
        assert!(subcircuit_of(&good.replace("res_xhigh_po_0p69", "res_high_po_0p69"), "kedcol_res").is_err());
        assert!(subcircuit_of("", "kedcol_res").is_err());
    }
}
