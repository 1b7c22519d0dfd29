//! The offset benches on kedcol_amp and on a stand-in with a known offset.

use std::fs;
use std::path::{Path, PathBuf};

mod common;
use common::{built_netlist, case, read, Scratch};
use kedcol::describe::{self, Kind};
use kedcol::ngspice::{side_by_side, value};
use kedcol::offset::{self, Matched};
use kedcol::spec::{self, Corner};
use kedcol::{config, fit};

/// ngspice runs at a time.
const WORKERS: usize = 2;

fn bench(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(format!("{name}.sp"))
}

fn tt() -> Corner {
    spec::embedded().unwrap().typical().unwrap().clone()
}

fn figure(output: &str, name: &str) -> f64 {
    value(output, name).unwrap_or_else(|e| panic!("{e}\n{output}"))
}

/// The stand-in kedcol_amp with the input offset `vos_v`, in `scratch`.
fn stand_in(scratch: &Scratch, vos_v: f64) -> PathBuf {
    let text = read(&case("bench_offset_amp.spice")).replace("@VOS_V@", &format!("{vos_v:e}"));
    let path = scratch.file("kedcol_amp.spice");
    fs::write(&path, text).unwrap_or_else(|e| panic!("cannot write {}: {e}", path.display()));
    path
}

fn run(name: &str, cells: &Path, corner: &Corner, dir: &Path) -> Result<String, String> {
    kedcol::bench::run(&bench(name), cells, corner, dir)
}

// sysoff

/// The offset is what INP needs above INN, so a stand-in that needs INP 250 uV high reads +250 uV.
#[test]
fn sysoff_reads_the_stand_ins_offset_with_its_sign() {
    for vos_uv in [250.0, -40.0] {
        let scratch = Scratch::new("sysoff-stand-in");
        let output = run("sysoff", &stand_in(&scratch, vos_uv * 1e-6), &tt(), &scratch.0.join("run")).unwrap_or_else(|e| panic!("{e}"));
        let got = figure(&output, "vos_sys_uv");
        assert!((got - vos_uv).abs() < 0.1, "vos_sys_uv = {got} for a stand-in offset of {vos_uv} uV");
    }
}

/// A run that fails with the deck's own `Error` line among what it printed.
fn fails_saying(name: &str, cells: &Path, dir: &Path, says: &str) {
    let err = run(name, cells, &tt(), dir).expect_err("a run past the bench's range gave a figure");
    let printed = read(&dir.join(format!("{name}.out")));
    assert!(printed.lines().any(|line| line.starts_with(says)), "{name} failed ({err}) without a line {says:?}:\n{printed}");
}

#[test]
fn sysoff_past_its_sweep_says_so() {
    let scratch = Scratch::new("sysoff-past");
    fails_saying("sysoff", &stand_in(&scratch, 0.101), &scratch.0.join("run"), "Error: OUT does not cross 1.65 V for INP from 1.55 V to 1.75 V");
}

/// The pz bench finds INN with INP held at 1.65 V, sysoff finds INP with INN held there: the same offset from a
/// second simulation. They may differ by the rounding of pz's INN, printed to 1 uV, and by the common-mode gain on a
/// few tens of microvolts.
#[test]
fn sysoff_against_the_pz_bench_at_tt() {
    let scratch = Scratch::new("sysoff-pz");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    let tt = tt();
    let outputs = side_by_side(&["sysoff", "pz"], WORKERS, |name| run(name, &netlist, &tt, &scratch.0.join(name)).unwrap_or_else(|e| panic!("{e}")));
    let sysoff_uv = figure(&outputs[0], "vos_sys_uv");
    let pz_uv = (1.65 - figure(&outputs[1], "vinn_v")) * 1e6;
    println!("vos_sys_uv = {sysoff_uv}, from the pz bench's INN {pz_uv} uV");
    assert!((sysoff_uv - pz_uv).abs() <= 1.0, "vos_sys_uv = {sysoff_uv}, the pz bench's INN gives {pz_uv} uV");
}

// cmp

/// The stand-in's own offset of +20 mV moves the trip 20 mV down from the split's, and storage removes both.
#[test]
fn cmp_on_the_stand_in_adds_the_split_to_its_offset() {
    let scratch = Scratch::new("cmp-stand-in");
    let output = run("cmp", &stand_in(&scratch, 0.02), &tt(), &scratch.0.join("run")).unwrap_or_else(|e| panic!("{e}"));
    let (vth0_v, raw_mv, stored_mv) = (figure(&output, "vth0_v"), figure(&output, "vos_raw_mv"), figure(&output, "vos_ios_mv"));
    println!("vth0_v = {vth0_v}, vos_raw_mv = {raw_mv}, vos_ios_mv = {stored_mv}");
    assert!((raw_mv - (100.0 * vth0_v - 20.0)).abs() < 0.01, "vos_raw_mv = {raw_mv} with the split of {vth0_v} V and the stand-in's 20 mV");
    assert!(stored_mv.abs() < 10.0, "vos_ios_mv = {stored_mv}: storage leaves more than 10 mV of the {raw_mv} mV");
}

#[test]
fn cmp_past_its_window_says_so() {
    let scratch = Scratch::new("cmp-past");
    fails_saying("cmp", &stand_in(&scratch, 0.1), &scratch.0.join("run"), "Error: OUT does not fall through 1.65 V for VIN1");
}

/// The split moves the trip by 2 x 5% of the unit's threshold, which the deck finds with its own sweep: held to the
/// fitted Vth of the same corner within 10%.
#[test]
fn cmp_raw_offset_is_the_split_at_every_corner() {
    let scratch = Scratch::new("cmp-corners");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    let fit = fit::embedded().unwrap();
    let corners = spec::embedded().unwrap().corners;
    let outputs = side_by_side(&corners, WORKERS, |corner| run("cmp", &netlist, corner, &scratch.0.join(&corner.name)));
    let mut misses = Vec::new();
    for (corner, output) in corners.iter().zip(&outputs) {
        let output = output.as_ref().unwrap_or_else(|e| panic!("{e}"));
        let (raw_mv, stored_mv) = (figure(output, "vos_raw_mv"), figure(output, "vos_ios_mv"));
        let hand_mv = offset::split_offset_mv(&fit, &corner.name).unwrap();
        println!("{}: vos_raw_mv = {raw_mv}, hand {hand_mv} mV, vos_ios_mv = {stored_mv}", corner.name);
        if !offset::split_holds(raw_mv, hand_mv) {
            misses.push(format!("{}: vos_raw_mv = {raw_mv}, hand {hand_mv} mV", corner.name));
        }
    }
    assert!(misses.is_empty(), "outside 10% of the hand value: {misses:?}");
}

// The raw offset over the kit's mismatch

fn sample_sigma(values: &[f64]) -> f64 {
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt()
}

#[test]
fn sample_sigma_divides_by_one_less() {
    assert_eq!(sample_sigma(&[1.0, 3.0]), 2f64.sqrt());
    assert_eq!(sample_sigma(&[3.0, 1.0]), 2f64.sqrt());
}

/// Seeds 1 to 40 at tt, as signoff's raw_offset_sigma row draws them, against the kit's A_vt for the pair and the load
/// with gm3/gm1 from the fit, within a factor of 1.5.
#[test]
fn raw_offset_sigma_against_the_kit_coefficients() {
    let scratch = Scratch::new("raw-sigma");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    let tt = tt();
    let seeds: Vec<u32> = (1..=40).collect();
    let outputs = side_by_side(&seeds, WORKERS, |seed| {
        kedcol::bench::run_sample(&bench("sysoff"), &netlist, &tt, Some(*seed), &scratch.0.join(format!("seed{seed}"))).unwrap_or_else(|e| panic!("seed {seed}: {e}"))
    });
    let offsets_mv: Vec<f64> = outputs.iter().map(|output| figure(output, "vos_sys_uv") / 1e3).collect();
    let sigma_mv = sample_sigma(&offsets_mv);

    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).unwrap();
    let fit = fit::embedded().unwrap();
    let cells = kedcol::build::cells(&design, &fit).unwrap();
    let core = describe::find(&cells, "kedcol_core").unwrap();
    let count = |name: &str| core.device(name).unwrap_or_else(|| panic!("kedcol_core has no {name}")).parallel;
    let area_um2 = (design.unit.w_nm * design.unit.l_nm) as f64 / 1e6;
    let pdk_root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let avt = |kind: Kind| offset::kit_avt(&pdk_root, kind.model()).unwrap_or_else(|e| panic!("{e}"));
    let pair = Matched { avt_mv_um: avt(Kind::Nfet), unit_area_um2: area_um2, count: count("M1") };
    let load = Matched { avt_mv_um: avt(Kind::Pfet), unit_area_um2: area_um2, count: count("M3") };
    let gm3_over_gm1 = offset::gm_ratio(fit.corner(&tt.name).unwrap(), pair.count, load.count);
    let hand_mv = offset::raw_sigma_mv(&pair, &load, gm3_over_gm1);

    println!("A_vt {} and {} mV um, pair {} and load {} units of {area_um2} um2, gm3/gm1 = {gm3_over_gm1}", pair.avt_mv_um, load.avt_mv_um, pair.count, load.count);
    println!("sigma of {} samples {sigma_mv} mV (mean {} mV), hand {hand_mv} mV", offsets_mv.len(), offsets_mv.iter().sum::<f64>() / offsets_mv.len() as f64);
    assert!(offset::sigma_holds(sigma_mv, hand_mv), "sigma {sigma_mv} mV over 40 samples, hand {hand_mv} mV: outside a factor of 1.5");
}
