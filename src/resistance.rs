//! The resistance of a resistor chain between its ends: by hand from the kit's figures for
//! sky130_fd_pr__res_xhigh_po, and from an extracted netlist in ngspice at the typical corner. The two must agree
//! within the share that the MiM cells' capacitance keeps, `capacitance::TOLERANCE`.

use std::fs;
use std::path::Path;

use crate::capacitance::TOLERANCE;
use crate::spec::Corner;
use crate::{bench, ngspice};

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

/// The netlist's subcircuit `cell`, with A, B and VSS as its ports in that order and at least one xhigh_po in it.
fn subcircuit_of(text: &str, cell: &str) -> Result<(), String> {
    let lines: Vec<Vec<String>> = text.lines().map(|l| l.split_whitespace().map(str::to_lowercase).collect()).collect();
    let cell = cell.to_lowercase();
    let heads: Vec<usize> = (0..lines.len()).filter(|&i| lines[i].first().map(String::as_str) == Some(".subckt") && lines[i].get(1) == Some(&cell)).collect();
    let [head] = heads[..] else {
        return Err(format!("{} subcircuits {cell} in the netlist, not one", heads.len()));
    };
    if lines[head][2..] != ["a", "b", "vss"] {
        return Err(format!("subcircuit {cell} has ports {:?}, not A B VSS", &lines[head][2..]));
    }
    let end = (head + 1..lines.len())
        .find(|&i| lines[i].first().map(String::as_str) == Some(".ends"))
        .ok_or_else(|| format!("subcircuit {cell} has no .ends"))?;
    if !lines[head + 1..end].iter().any(|l| l.iter().any(|w| w.starts_with("sky130_fd_pr__res_xhigh_po"))) {
        return Err(format!("subcircuit {cell} holds no sky130_fd_pr__res_xhigh_po"));
    }
    Ok(())
}

/// The resistance of `cell` in the netlist at `netlist`, from ngspice at `corner`, run in `run`.
pub fn extracted_ohm(netlist: &Path, cell: &str, corner: &Corner, run: &Path) -> Result<f64, String> {
    let text = fs::read_to_string(netlist).map_err(|e| format!("cannot read the netlist {}: {e}", netlist.display()))?;
    subcircuit_of(&text, cell).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let root = ngspice::pdk_root()?;
    let models = ngspice::models(&root, &corner.process, &corner.res, &corner.cap)?;
    fs::create_dir_all(run).map_err(|e| format!("cannot make {}: {e}", run.display()))?;
    let copy = format!("{cell}.spice");
    fs::write(run.join(&copy), &text).map_err(|e| format!("cannot write the netlist into {}: {e}", run.display()))?;
    let output = ngspice::run(run, "resistance.sp", &deck(cell, &copy, &models, corner))?;
    if let Some(line) = bench::voided(&output) {
        return Err(format!("{cell}: the resistance run was voided: {line}"));
    }
    let r_ohm = ngspice::value(&output, "r_ohm")?;
    if !(r_ohm > 0.0) {
        return Err(format!("{cell}: ngspice gave a resistance of {r_ohm} ohm"));
    }
    Ok(r_ohm)
}

/// The extracted over the hand figure, refused when they differ by more than `TOLERANCE` of the hand figure.
pub fn compare(hand_ohm: f64, extracted_ohm: f64) -> Result<f64, String> {
    if !(hand_ohm > 0.0 && hand_ohm.is_finite()) || !extracted_ohm.is_finite() {
        return Err(format!("no comparison of {extracted_ohm} ohm with a hand figure of {hand_ohm} ohm"));
    }
    if !((extracted_ohm - hand_ohm).abs() <= TOLERANCE * hand_ohm) {
        let off = (extracted_ohm - hand_ohm) / hand_ohm * 100.0;
        return Err(format!("extracted {:.2} kohm is {off:+.1}% off the hand figure {:.2} kohm, beyond {:.0}%", extracted_ohm / 1e3, hand_ohm / 1e3, TOLERANCE * 100.0));
    }
    Ok(extracted_ohm / hand_ohm)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_segment_by_hand() {
        // 2000 x 19.9408 / 0.634 + 2 x 188.2 / 2.044
        assert!((hand_ohm(1, (690, 20_000)) - 63_088.9).abs() < 0.5);
        assert!((hand_ohm(7, (690, 20_000)) - 441_622.2).abs() < 3.0);
    }

    #[test]
    fn just_past_ten_percent_fails_both_ways() {
        assert!(compare(1000.0, 1100.0).is_ok());
        assert!(compare(1000.0, 900.0).is_ok());
        assert!(compare(1000.0, 1100.2).unwrap_err().contains("+10.0%"));
        assert!(compare(1000.0, 899.8).unwrap_err().contains("-10.0%"));
        assert!(compare(0.0, 100.0).is_err());
        assert!(compare(100.0, f64::NAN).is_err());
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
