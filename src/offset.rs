//! Hand values of the amplifier's input offset. The cmp bench splits the pair's thresholds by 5% of VTH0 each way,
//! which moves the trip point by the whole split. Random offset comes from the threshold mismatch of the pair and
//! of the load, the load's referred to the input by gm3/gm1, each with the kit's coefficient over the square root of
//! the device's area.

use std::fs;
use std::path::Path;

use crate::fit::{CornerFit, Table};

/// Share of VTH0 by which the cmp bench raises M1's threshold and lowers M2's.
pub const SPLIT: f64 = 0.05;
/// How far the cmp bench's raw offset may lie from the hand value, as a share of it.
pub const SPLIT_TOLERANCE: f64 = 0.1;
/// How far the simulated sigma of the raw offset may lie from the hand value, either way.
pub const SIGMA_FACTOR: f64 = 1.5;
/// The kit's file of matching constants, under PDK_ROOT.
pub const KIT_MATCHING: &str = "sky130A/libs.tech/combined/continuous/models_global.spice";

/// Trip offset of the split at `corner` in mV: M1's threshold lies 2 x SPLIT of the nfet unit's Vth above M2's.
pub fn split_offset_mv(fit: &Table, corner: &str) -> Result<f64, String> {
    Ok(2.0 * SPLIT * fit.corner(corner)?.nfet.vth_v * 1e3)
}

/// The simulated raw offset within SPLIT_TOLERANCE of the hand value, with its sign.
pub fn split_holds(simulated_mv: f64, hand_mv: f64) -> bool {
    let ratio = simulated_mv / hand_mv;
    hand_mv > 0.0 && ratio.is_finite() && (ratio - 1.0).abs() <= SPLIT_TOLERANCE
}

/// One matched device of the first stage: its unit's area, its count of units and the kit's A_vt.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Matched {
    pub avt_mv_um: f64,
    pub unit_area_um2: f64,
    pub count: u32,
}

impl Matched {
    /// Threshold sigma of the whole device.
    pub fn sigma_mv(&self) -> f64 {
        self.avt_mv_um / (self.unit_area_um2 * f64::from(self.count)).sqrt()
    }
}

/// Sigma of the input offset in mV: sigma^2 = 2 sigma_pair^2 + 2 (gm3/gm1)^2 sigma_load^2.
pub fn raw_sigma_mv(pair: &Matched, load: &Matched, gm3_over_gm1: f64) -> f64 {
    (2.0 * pair.sigma_mv().powi(2) + 2.0 * (gm3_over_gm1 * load.sigma_mv()).powi(2)).sqrt()
}

/// gm3/gm1 of the square law at equal currents, both devices counts of one unit.
pub fn gm_ratio(fit: &CornerFit, pair: u32, load: u32) -> f64 {
    (fit.pfet.kprime_ua_v2 * f64::from(load) / (fit.nfet.kprime_ua_v2 * f64::from(pair))).sqrt()
}

/// The simulated sigma within SIGMA_FACTOR of the hand value either way.
pub fn sigma_holds(simulated_mv: f64, hand_mv: f64) -> bool {
    let ratio = simulated_mv / hand_mv;
    simulated_mv > 0.0 && hand_mv > 0.0 && ratio.is_finite() && (1.0 / SIGMA_FACTOR..=SIGMA_FACTOR).contains(&ratio)
}

/// A_vt of `model` in mV um from the kit's matching constants (`text`), where `sw_mm_vth0_MODEL` is given in V um.
pub fn kit_avt_mv_um(text: &str, model: &str) -> Result<f64, String> {
    let key = format!("sw_mm_vth0_{model}");
    let mut found = None;
    for line in text.lines() {
        let line = line.trim().trim_start_matches('+').trim();
        let line = line.strip_prefix(".param").unwrap_or(line).trim();
        let Some((name, rest)) = line.split_once('=') else { continue };
        if name.trim() != key {
            continue;
        }
        let value = rest.split(';').next().unwrap_or("").trim();
        let avt: f64 = value.parse().map_err(|_| format!("garbled matching constant {line:?}"))?;
        if !(avt.is_finite() && avt > 0.0) {
            return Err(format!("matching constant {line:?} is not a positive number"));
        }
        if found.replace(avt * 1e3).is_some() {
            return Err(format!("{key} is given more than once"));
        }
    }
    found.ok_or_else(|| format!("the kit gives no {key}"))
}

/// A_vt of `model` in mV um from the kit's file under `pdk_root`.
pub fn kit_avt(pdk_root: &str, model: &str) -> Result<f64, String> {
    let path = Path::new(pdk_root).join(KIT_MATCHING);
    let text = fs::read_to_string(&path).map_err(|e| format!("cannot read the kit's matching constants {}: {e}", path.display()))?;
    kit_avt_mv_um(&text, model).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
    const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";

    fn table() -> Table {
        let mut table = crate::fit::embedded().expect("the committed fit reads");
        for (corner, vth) in table.corners.iter_mut().zip([0.7, 0.9, 0.6, 1.1, 0.8, 0.5, 1.0]) {
            corner.nfet.vth_v = vth;
            corner.pfet.vth_v = 2.0 - vth;
        }
        table
    }

    #[test]
    fn split_offset_takes_its_own_corners_nfet() {
        let table = table();
        for corner in &table.corners {
            let got = split_offset_mv(&table, &corner.name).unwrap();
            assert!((got - 100.0 * corner.nfet.vth_v).abs() < 1e-9, "{}: {got} mV for Vth {} V", corner.name, corner.nfet.vth_v);
        }
        assert_ne!(split_offset_mv(&table, &table.corners[0].name), split_offset_mv(&table, &table.corners[1].name));
        assert!(split_offset_mv(&table, "nokit_85").unwrap_err().contains("no corner nokit_85"));
    }

    #[test]
    fn split_just_past_the_tolerance_fails() {
        assert!(split_holds(77.0 * 1.0999, 77.0) && split_holds(77.0 * 0.9001, 77.0));
        assert!(!split_holds(77.0 * 1.1001, 77.0));
        assert!(!split_holds(77.0 * 0.8999, 77.0));
        assert!(!split_holds(-77.0, 77.0), "a swapped sign held");
        assert!(!split_holds(f64::NAN, 77.0) && !split_holds(77.0, 0.0));
    }

    #[test]
    fn sigma_just_past_the_factor_fails() {
        assert!(sigma_holds(5.0 * 1.499, 5.0) && sigma_holds(5.0 / 1.499, 5.0));
        assert!(!sigma_holds(5.0 * 1.501, 5.0));
        assert!(!sigma_holds(5.0 / 1.501, 5.0));
        assert!(!sigma_holds(f64::NAN, 5.0) && !sigma_holds(0.0, 5.0) && !sigma_holds(5.0, 0.0));
    }

    #[test]
    fn raw_sigma_adds_pair_and_load() {
        let pair = Matched { avt_mv_um: 8.0, unit_area_um2: 2.0, count: 8 };
        let load = Matched { avt_mv_um: 12.0, unit_area_um2: 2.0, count: 9 };
        assert_eq!(pair.sigma_mv(), 2.0);
        assert_eq!(load.sigma_mv(), 12.0 / 18f64.sqrt());
        // 2 x 4 + 2 x (0.5 x 2.828)^2 = 8 + 4
        assert!((raw_sigma_mv(&pair, &load, 0.5) - 12f64.sqrt()).abs() < 1e-12);
        assert!((raw_sigma_mv(&pair, &load, 0.0) - 8f64.sqrt()).abs() < 1e-12);
    }

    #[test]
    fn gm_ratio_follows_kprime_and_counts() {
        let mut corner = crate::fit::embedded().unwrap().corners[0].clone();
        corner.nfet.kprime_ua_v2 = 200.0;
        corner.pfet.kprime_ua_v2 = 50.0;
        assert!((gm_ratio(&corner, 4, 4) - 0.5).abs() < 1e-12);
        assert!((gm_ratio(&corner, 4, 16) - 1.0).abs() < 1e-12);
        assert!((gm_ratio(&corner, 16, 4) - 0.25).abs() < 1e-12);
    }

    #[test]
    fn kit_constants_are_read_by_model() {
        let text = ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n\
                    + sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT\n\
                    + sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT\n";
        assert!((kit_avt_mv_um(text, NFET).unwrap() - 8.2).abs() < 1e-12);
        assert!((kit_avt_mv_um(text, PFET).unwrap() - 12.0).abs() < 1e-12);
        assert!(kit_avt_mv_um(text, "sky130_fd_pr__nfet_g5v0d10").unwrap_err().contains("no sw_mm_vth0"));
    }

    #[test]
    fn kit_constant_missing_twice_or_garbled_fails() {
        let line = "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ; 5V Nmos VT\n";
        assert!(kit_avt_mv_um("", NFET).unwrap_err().contains("no sw_mm_vth0"));
        assert!(kit_avt_mv_um(&line.repeat(2), NFET).unwrap_err().contains("more than once"));
        assert!(kit_avt_mv_um(&line.replace("8.200e-03", "8.2mV"), NFET).unwrap_err().contains("garbled"));
        assert!(kit_avt_mv_um(&line.replace("8.200e-03", "0"), NFET).unwrap_err().contains("not a positive"));
        assert!(kit_avt("/nonexistent", NFET).unwrap_err().contains("cannot read"));
    }
}
