//! The 1.5x test of the hand sizing at the typical corner. Each small-signal figure that the sizing report gives is
//! held against its simulated twin: gm1/(2 pi Cc) against the ac bench's unity crossing, gm6/Cc against the lowest
//! right-half-plane zero of `.pz` on a copy with Mz shorted (the real circuit has no such zero), 1/gm6 and the Rz
//! target against M6's gm and Mz's gds from `.op`. Each must lie within a factor of 1.5.

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::describe::{self, Cell, Kind};
use crate::sizing::{self, Prediction};
use crate::spec::Corner;
use crate::views::netlist;
use crate::{bench, ngspice, pz};

/// How far a prediction may lie from its simulated twin, either way.
pub const FACTOR: f64 = 1.5;

/// One figure of the sizing against its simulated twin.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub figure: &'static str,
    pub unit: &'static str,
    pub predicted: f64,
    pub simulated: f64,
    pub simulated_by: &'static str,
}

/// Prediction over simulation, within the factor either way; a figure that is not a positive number never holds.
pub fn holds(predicted: f64, simulated: f64) -> bool {
    let ratio = predicted / simulated;
    predicted > 0.0 && simulated > 0.0 && ratio.is_finite() && (1.0 / FACTOR..=FACTOR).contains(&ratio)
}

impl Comparison {
    pub fn ratio(&self) -> f64 {
        self.predicted / self.simulated
    }
    pub fn holds(&self) -> bool {
        holds(self.predicted, self.simulated)
    }
}

/// What the three simulations printed: the ac bench's output, the `.op`'s output, and the roots of the shorted copy.
pub struct Simulated<'a> {
    pub ac: &'a str,
    pub op: &'a str,
    pub roots: &'a str,
}

/// The four comparisons from the typical corner's prediction and the simulations' outputs.
pub fn compare(p: &Prediction, simulated: &Simulated) -> Result<Vec<Comparison>, String> {
    let ugbw_mhz = ngspice::value(simulated.ac, "ugbw_mhz").map_err(|e| format!("ac bench: {e}"))?;
    let gm6_s = ngspice::value(simulated.op, "gm6_s").map_err(|e| format!(".op: {e}"))?;
    let gds_mz_s = ngspice::value(simulated.op, "gds_mz_s").map_err(|e| format!(".op: {e}"))?;
    let roots = pz::parse(simulated.roots, "the roots of the copy with Mz shorted")?;
    roots.stable().map_err(|e| format!("the copy with Mz shorted: {e}"))?;
    let zero = roots.rhp_zero().ok_or("the copy with Mz shorted has no right-half-plane zero, so gm6/Cc has no twin")?;
    Ok(vec![
        Comparison {
            figure: "gm1/(2 pi Cc)",
            unit: "MHz",
            predicted: p.gm1_us * 1e-6 / (2.0 * PI * p.cc_pf * 1e-12) / 1e6,
            simulated: ugbw_mhz,
            simulated_by: "ac bench, unity-gain crossing",
        },
        Comparison {
            figure: "gm6/Cc",
            unit: "MHz",
            predicted: p.rhp_zero_mhz,
            simulated: pz::hz(zero) / 1e6,
            simulated_by: ".pz with Mz shorted, lowest right-half-plane zero",
        },
        Comparison { figure: "1/gm6", unit: "kOhm", predicted: p.inv_gm6_kohm, simulated: 1.0 / gm6_s / 1e3, simulated_by: ".op, M6's gm" },
        Comparison { figure: "Rz target", unit: "kOhm", predicted: p.rz_target_kohm, simulated: 1.0 / gds_mz_s / 1e3, simulated_by: ".op, Mz's gds" },
    ])
}

/// The phase that the sizing's lag-lead costs at the auto-zero loop's crossing, against the amplifier's margin on the
/// ac bench less the auto-zero loop's on the azloop bench.
pub fn az_cost(p: &Prediction, ac_pm_deg: f64, az_pm_deg: f64) -> Comparison {
    Comparison {
        figure: "auto-zero lag-lead cost",
        unit: "deg",
        predicted: p.az_cost_deg,
        simulated: ac_pm_deg - az_pm_deg,
        simulated_by: "ac bench's pm_deg less azloop's az_pm_deg",
    }
}

/// The `.op` deck that prints M6's gm and Mz's gds in siemens.
pub fn op_deck(cells: &[Cell], models: &str, corner: &Corner, cload_pf: f64) -> Result<String, String> {
    let core = describe::find(cells, "kedcol_core")?;
    let vector = |device: &str, parameter: &str| {
        core.devices
            .iter()
            .find(|d| d.name == device && d.kind == Kind::Pfet)
            .and_then(|d| sizing::device_vector("xcore", &d.name, d.kind, parameter))
            .ok_or_else(|| format!("kedcol_core has no PMOS {device}"))
    };
    let figures = [("gm6_s", vector("M6", "gm")?), ("gds_mz_s", vector("MZ", "gds")?)];
    Ok(sizing::follower_op_deck("1.5x test: M6's gm and Mz's gds from .op, written by kedcol sizing-check", models, Path::new("kedcol_amp.spice"), corner.temp, corner.vdd, cload_pf, &figures))
}

/// Runs the three simulations at `corner` in folders under `dir`: the ac bench and the `.op` on the sized amplifier
/// `cells`, the pz bench on `shorted`, the netlist of a copy with the mz_short patch applied.
pub fn simulate(cells: &[Cell], corner: &Corner, cload_pf: f64, benches: &Path, shorted: &Path, dir: &Path) -> Result<(String, String, String), String> {
    let amp = describe::find(cells, "kedcol_amp")?;
    let op_dir = dir.join("op");
    fs::create_dir_all(&op_dir).map_err(|e| format!("cannot make {}: {e}", op_dir.display()))?;
    let netlist_path = op_dir.join("kedcol_amp.spice");
    fs::write(&netlist_path, netlist::file(amp, cells)?).map_err(|e| format!("cannot write {}: {e}", netlist_path.display()))?;
    if !shorted.is_file() {
        return Err(format!("no netlist of the copy with Mz shorted at {}: run make sizing-check", shorted.display()));
    }

    let ac = bench::run(&benches.join("ac.sp"), &netlist_path, corner, &dir.join("ac"))?;
    let models = ngspice::models(&ngspice::pdk_root()?, &corner.process, &corner.res, &corner.cap)?;
    let op = ngspice::run(&op_dir, "op.sp", &op_deck(cells, &models, corner, cload_pf)?)?;
    let pz_dir = dir.join("pz_mz_short");
    bench::run(&benches.join("pz.sp"), shorted, corner, &pz_dir)?;
    let roots_path = pz_dir.join("roots.txt");
    let roots = fs::read_to_string(&roots_path).map_err(|e| format!("the pz bench wrote no roots {}: {e}", roots_path.display()))?;
    Ok((ac, op, roots))
}

/// The comparisons as a Markdown table, with the corner that made them.
pub fn report(corner: &Corner, comparisons: &[Comparison]) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# kedcol_amp: the 1.5x test of the hand sizing\n");
    let _ = writeln!(out, "Written by `kedcol sizing-check` at {} ({}, {} V, {} C); each prediction must lie within a factor of {FACTOR} of its twin.\n", corner.name, corner.process, corner.vdd, corner.temp);
    let _ = writeln!(out, "| figure | sizing | simulated | unit | ratio | simulated by | holds |\n|---|---|---|---|---|---|---|");
    for c in comparisons {
        let _ = writeln!(out, "| {} | {:.3} | {:.3} | {} | {:.3} | {} | {} |", c.figure, c.predicted, c.simulated, c.unit, c.ratio(), c.simulated_by, if c.holds() { "yes" } else { "no" });
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn just_past_the_factor_either_way_fails() {
        assert!(holds(1.0, 1.0), "an exact match");
        assert!(holds(1.4999, 1.0) && holds(1.0, 1.4999));
        assert!(!holds(1.5001, 1.0), "1.5001 times the twin");
        assert!(!holds(1.0, 1.5001), "the twin 1.5001 times the prediction");
        assert!(!holds(f64::NAN, 1.0) && !holds(1.0, f64::NAN) && !holds(1.0, 0.0) && !holds(-1.0, -1.0));
    }

    fn prediction() -> Prediction {
        let (design, spec) = (crate::config::parse(crate::config::DEFAULT, crate::config::DEFAULT_NAME).unwrap(), crate::spec::embedded().unwrap());
        let sizing = sizing::size(&design, &crate::fit::embedded().unwrap(), &spec).unwrap();
        sizing.corners.into_iter().find(|p| p.corner == "tt").unwrap()
    }

    const AC: &str = "gain_db = 7.9e+01\nugbw_mhz = 3.0e+01\n";
    const OP: &str = "gm6_s = 4.0e-04\ngds_mz_s = 1.0e-04\n";
    const ROOTS: &str = "pole(1) = -1.7e4,0\npole(2) = -2.0e8,0\nzero(1) = -1.3e8,0\nzero(2) = 4.0e8,0\nzero(3) = 6.5e9,0\n";

    #[test]
    fn comparisons_read_the_twins_in_their_units() {
        let p = prediction();
        let got = compare(&p, &Simulated { ac: AC, op: OP, roots: ROOTS }).unwrap();
        let simulated: Vec<f64> = got.iter().map(|c| c.simulated).collect();
        let want = [30.0, 4.0e8 / (2.0 * PI) / 1e6, 2.5, 10.0];
        for (got, want) in simulated.iter().zip(want) {
            assert!((got / want - 1.0).abs() < 1e-9, "{simulated:?} against {want:?}");
        }
        assert_eq!(got[1].predicted, p.rhp_zero_mhz);
    }

    #[test]
    fn lag_lead_cost_just_past_the_factor_either_way_fails() {
        let p = Prediction { az_cost_deg: 15.0, ..prediction() };
        let cost = |ac: f64, az: f64| az_cost(&p, ac, az);
        assert_eq!(cost(80.0, 70.0).simulated, 10.0, "the margin lost is the ac bench's less the loop's");
        assert!(cost(80.0, 70.001).ratio() > 1.5 && !cost(80.0, 70.001).holds(), "15 deg predicted against 9.999 deg");
        assert!(cost(80.0, 69.999).holds());
        assert!(cost(80.0, 57.499).ratio() < 1.0 / 1.5 && !cost(80.0, 57.499).holds(), "15 deg predicted against 22.501 deg");
        assert!(cost(80.0, 57.501).holds());
        assert!(!cost(70.0, 80.0).holds(), "a loop with more margin than the amplifier gives no cost to compare");
    }

    #[test]
    fn missing_or_garbled_outputs_fail() {
        let p = prediction();
        let cases = [
            ("", OP, ROOTS, "ugbw_mhz missing"),
            ("ugbw_mhz = x\n", OP, ROOTS, "garbled"),
            (AC, "gm6_s = 4.0e-04\n", ROOTS, "gds_mz_s missing"),
            (AC, OP, "", "no poles"),
            (AC, OP, "pole(1) = -1e4,0\npole(2) = 1e3,0\nzero(1) = 4e8,0\n", "right-half-plane pole"),
            (AC, OP, "pole(1) = -1e4,0\npole(2) = -1e8,0\nzero(1) = -4e8,0\n", "no right-half-plane zero"),
        ];
        for (ac, op, roots, says) in cases {
            let e = compare(&p, &Simulated { ac, op, roots }).unwrap_err();
            assert!(e.contains(says), "{e:?} does not say {says:?}");
        }
    }
}
