//! The capacitance between the plates of a MiM cell: by hand from the kit's area and perimeter figures, and from
//! an extracted netlist in ngspice at the typical corner. The two must agree within `TOLERANCE`.

use std::fs;
use std::path::Path;

use crate::spec::Corner;
use crate::{bench, ngspice};

/// The share of the hand figure by which the extracted one may differ from it, either way.
pub const TOLERANCE: f64 = 0.10;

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

/// The netlist's subcircuit `cell`, with TOP and BOTTOM as its ports in that order and at least one MiM in it.
fn subcircuit_of(text: &str, cell: &str) -> Result<(), String> {
    let lines: Vec<Vec<String>> = text.lines().map(|l| l.split_whitespace().map(str::to_lowercase).collect()).collect();
    let cell = cell.to_lowercase();
    let heads: Vec<usize> = (0..lines.len()).filter(|&i| lines[i].first().map(String::as_str) == Some(".subckt") && lines[i].get(1) == Some(&cell)).collect();
    let [head] = heads[..] else {
        return Err(format!("{} subcircuits {cell} in the netlist, not one", heads.len()));
    };
    if lines[head][2..] != ["top", "bottom"] {
        return Err(format!("subcircuit {cell} has ports {:?}, not TOP BOTTOM", &lines[head][2..]));
    }
    let end = (head + 1..lines.len())
        .find(|&i| lines[i].first().map(String::as_str) == Some(".ends"))
        .ok_or_else(|| format!("subcircuit {cell} has no .ends"))?;
    if !lines[head + 1..end].iter().any(|l| l.iter().any(|w| w == "sky130_fd_pr__cap_mim_m3_1")) {
        return Err(format!("subcircuit {cell} holds no sky130_fd_pr__cap_mim_m3_1"));
    }
    Ok(())
}

/// The capacitance of `cell` in the netlist at `netlist`, from ngspice at `corner`, run in `run`.
pub fn extracted_ff(netlist: &Path, cell: &str, corner: &Corner, run: &Path) -> Result<f64, String> {
    let text = fs::read_to_string(netlist).map_err(|e| format!("cannot read the netlist {}: {e}", netlist.display()))?;
    subcircuit_of(&text, cell).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let root = ngspice::pdk_root()?;
    let models = ngspice::models(&root, &corner.process, &corner.res, &corner.cap)?;
    fs::create_dir_all(run).map_err(|e| format!("cannot make {}: {e}", run.display()))?;
    let copy = format!("{cell}.spice");
    fs::write(run.join(&copy), &text).map_err(|e| format!("cannot write the netlist into {}: {e}", run.display()))?;
    let output = ngspice::run(run, "capacitance.sp", &deck(cell, &copy, &models, corner))?;
    if let Some(line) = bench::voided(&output) {
        return Err(format!("{cell}: the capacitance run was voided: {line}"));
    }
    let c_ff = ngspice::value(&output, "c_ff")?;
    if !(c_ff > 0.0) {
        return Err(format!("{cell}: ngspice gave a capacitance of {c_ff} fF"));
    }
    Ok(c_ff)
}

/// The extracted over the hand figure, refused when they differ by more than `TOLERANCE` of the hand figure.
pub fn compare(hand_ff: f64, extracted_ff: f64) -> Result<f64, String> {
    if !(hand_ff > 0.0 && hand_ff.is_finite()) || !extracted_ff.is_finite() {
        return Err(format!("no comparison of {extracted_ff} fF with a hand figure of {hand_ff} fF"));
    }
    if !((extracted_ff - hand_ff).abs() <= TOLERANCE * hand_ff) {
        let off = (extracted_ff - hand_ff) / hand_ff * 100.0;
        return Err(format!("extracted {extracted_ff:.1} fF is {off:+.1}% off the hand figure {hand_ff:.1} fF, beyond {:.0}%", TOLERANCE * 100.0));
    }
    Ok(extracted_ff / hand_ff)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_unit_by_hand() {
        // 2.00 x 6.975^2 + 0.19 x 4 x 6.975
        assert!((hand_ff(1, (7_000, 7_000)) - 102.602).abs() < 1e-3);
        assert!((hand_ff(10, (7_000, 7_000)) - 1026.02).abs() < 1e-2);
    }

    #[test]
    fn just_past_ten_percent_fails_both_ways() {
        assert!(compare(1000.0, 1100.0).is_ok());
        assert!(compare(1000.0, 900.0).is_ok());
        assert!(compare(1000.0, 1100.2).unwrap_err().contains("+10.0%"));
        assert!(compare(1000.0, 899.8).unwrap_err().contains("-10.0%"));
        assert!(compare(1000.0, 1000.0).is_ok());
    }

    #[test]
    fn no_hand_figure_or_no_measurement_fails() {
        assert!(compare(0.0, 100.0).is_err());
        assert!(compare(f64::NAN, 100.0).is_err());
        assert!(compare(100.0, f64::NAN).is_err());
        assert!(compare(100.0, f64::INFINITY).is_err());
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
