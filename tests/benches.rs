//! The amplifier's benches under benches/, each run as signoff runs it but without its start-up file (kedcol::bench):
//! the deck's body after the kit's tt models, 27 C and the cells, with vdd = 3.3 V and cload = 2 pF set last. On the
//! real kedcol_amp their figures parse and agree with a second simulation or a hand calculation, and on the linear
//! stand-ins in tests/cases they equal the known answers. A check that cannot run fails: no skip for a missing tool,
//! kit or line.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};

mod common;
use common::{built_netlist, case, read, Scratch};

/// A committed bench deck.
fn bench(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(format!("{name}.sp"))
}

/// Fills the committed case `case_name` with `slots` into `into`, each slot present in the case.
fn filled_case(case_name: &str, slots: &[(&str, String)], into: &Path) -> PathBuf {
    let template_path = case(case_name);
    let mut text = read(&template_path);
    for (slot, value) in slots {
        assert!(text.contains(slot), "{} has no {slot} to fill in", template_path.display());
        text = text.replace(slot, value);
    }
    assert!(!text.contains('@'), "{} has a slot left unfilled", template_path.display());
    fs::create_dir_all(into).unwrap_or_else(|e| panic!("cannot make {}: {e}", into.display()));
    let path = into.join(case_name);
    fs::write(&path, text).unwrap_or_else(|e| panic!("cannot write {}: {e}", path.display()));
    path
}

/// What one ngspice run printed.
struct Run {
    deck: String,
    stdout: String,
    stderr: String,
}

impl Run {
    /// The lines that void a run for signoff: ngspice's errors, a deck's own `Error` lines and unknown vectors.
    fn faults(&self) -> Vec<&str> {
        faults(&self.stdout).into_iter().chain(faults(&self.stderr)).collect()
    }

    /// The figures `names`, from a run that printed no fault.
    fn figures(&self, names: &[&str]) -> BTreeMap<String, f64> {
        let faults = self.faults();
        assert!(faults.is_empty(), "{}: the run is void: {faults:?}\n{self}", self.deck);
        figures(&self.stdout, names).unwrap_or_else(|e| panic!("{}: {e}\n{self}", self.deck))
    }
}

impl std::fmt::Display for Run {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "ngspice printed:\n{}\non stderr:\n{}", self.stdout, self.stderr)
    }
}

fn faults(text: &str) -> Vec<&str> {
    let words = ["Error", "ERROR", "Fatal", "FATAL", "error:", "Warning from checkvalid"];
    text.lines().map(str::trim).filter(|line| words.iter().any(|word| line.starts_with(word))).collect()
}

/// The value of each `name = value` line printed for `names`; a garbled, doubled or missing one is an error.
fn figures(output: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    kedcol::fit::measurements(output, names)
}

/// Runs `deck` on the cells in `cells` in the folder `run` as signoff does at tt, and returns what ngspice printed.
/// Panics, naming the cause, if the deck, the kit or ngspice is missing or ngspice exits with an error.
fn run_deck(deck: &Path, cells: &Path, run: &Path) -> Run {
    let pdk_root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let spec = kedcol::spec::embedded().unwrap_or_else(|e| panic!("{e}"));
    let tt = spec.typical().unwrap_or_else(|e| panic!("{e}"));
    let name = deck.file_name().unwrap().to_string_lossy().to_string();
    let whole = kedcol::bench::deck(&name, &read(deck), cells, tt, &pdk_root).unwrap_or_else(|e| panic!("{e}"));
    fs::create_dir_all(run).unwrap_or_else(|e| panic!("cannot make {}: {e}", run.display()));
    fs::write(run.join(&name), whole).unwrap_or_else(|e| panic!("cannot write the deck into {}: {e}", run.display()));

    let (status, stdout, stderr) = common::ngspice(run, &name);
    let done = Run { deck: name, stdout, stderr };
    assert!(status.success(), "ngspice -b -n {} exited with {status}\n{done}", done.deck);
    done
}

/// One bench on the real kedcol_amp of the default design, in its own scratch folder.
fn on_amp(scratch: &Scratch, deck: &Path) -> Run {
    let netlist = built_netlist(scratch, "kedcol_amp");
    let stem = deck.file_stem().unwrap().to_string_lossy().to_string();
    run_deck(deck, &netlist, &scratch.0.join(stem))
}

// Figures of each bench on the real netlist

fn bench_figures(name: &str, names: &[&str]) -> BTreeMap<String, f64> {
    let scratch = Scratch::new(&format!("figures-{name}"));
    let got = on_amp(&scratch, &bench(name)).figures(names);
    println!("{name} at tt: {got:?}");
    got
}

#[test]
fn op_figures_parse() {
    bench_figures("op", &["idd_ua"]);
}

#[test]
fn ac_figures_parse() {
    bench_figures("ac", &["gain_db", "pm_deg", "ugbw_mhz", "f_p1_hz"]);
}

#[test]
fn pd_figures_parse() {
    bench_figures("pd", &["ipd_na"]);
}

#[test]
fn wake_figures_parse() {
    bench_figures("wake", &["t_wake_us", "vout_t0_v"]);
}

/// The output clamp holds OUT near 0 V in power-down, so the wake bench starts from the bottom rail and not from a
/// follower already near 1.65 V.
#[test]
fn wake_starts_from_the_clamped_output() {
    let values = bench_figures("wake", &["t_wake_us", "vout_t0_v"]);
    assert!(values["vout_t0_v"] < 0.1, "OUT at t0 is {} V, not below 0.1 V", values["vout_t0_v"]);
    assert!(values["t_wake_us"] > 0.0, "a wake from the clamped output takes time, not {} us", values["t_wake_us"]);
}

#[test]
fn decks_leave_models_and_temperature_to_signoff() {
    for name in ["op", "ac", "pd", "wake", "pz", "sysoff", "cmp"] {
        let path = bench(name);
        let text = read(&path);
        for line in text.lines().map(|line| line.trim().to_ascii_lowercase()) {
            assert!(!line.starts_with(".lib") && !line.starts_with(".temp"), "{}: {line:?} is signoff's to set", path.display());
            assert!(!line.starts_with(".include"), "{}: {line:?}, the cells and models are signoff's to include", path.display());
        }
        assert!(text.contains("kedcol_amp") && text.contains("{vdd}") && text.contains("{cload}"), "{}: no kedcol_amp fed from {{vdd}} with {{cload}}", path.display());
    }
}

// The ac bench against a hand calculation and a second simulation

/// f_p1 against UGBW / A, A = 10^(gain_db / 20): the second pole and the nulling zero move f_u from A f_p1 by
/// sqrt(1 + (f_u/f_z)^2) / sqrt(1 + (f_u/f_p2)^2), within 1.5 either way while each lies above 0.9 f_u.
/// A factor of 2 (Hz for rad/s, a -6 dB point, a gain read in the wrong unit) falls outside.
#[test]
fn ac_f_p1_against_ugbw_over_gain() {
    let got = bench_figures("ac", &["gain_db", "ugbw_mhz", "f_p1_hz"]);
    let hand = got["ugbw_mhz"] * 1e6 / 10f64.powf(got["gain_db"] / 20.0);
    let ratio = got["f_p1_hz"] / hand;
    println!("f_p1_hz = {}, UGBW / A = {hand} Hz, ratio {ratio}", got["f_p1_hz"]);
    assert!((1.0 / 1.5..=1.5).contains(&ratio), "f_p1_hz = {} Hz, UGBW / A = {hand} Hz: ratio {ratio}, outside 1/1.5..1.5", got["f_p1_hz"]);
}

/// gain_db against the slope of OUT over a DC sweep of the differential input, open loop, where OUT = 1.65 V. The two
/// operating points differ by the input offset alone, so 0.5 dB is ample, and a factor of 2 (6 dB) falls outside.
#[test]
fn ac_gain_against_dc_sweep_slope() {
    let scratch = Scratch::new("gain-dc");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    let ac = run_deck(&bench("ac"), &netlist, &scratch.0.join("ac")).figures(&["gain_db"])["gain_db"];
    let sweep = run_deck(&case("bench_gain_dc.sp"), &netlist, &scratch.0.join("dc")).figures(&["vd_mid_uv", "gain_dc_db"]);
    println!("gain_db = {ac} dB, DC slope {} dB at vd = {} uV", sweep["gain_dc_db"], sweep["vd_mid_uv"]);
    assert!((ac - sweep["gain_dc_db"]).abs() <= 0.5, "gain_db = {ac} dB, the DC sweep's slope gives {} dB", sweep["gain_dc_db"]);
}

// The ac bench on a one-pole stand-in

const POLE_GAIN: f64 = 1e4;
const POLE_R_OUT: f64 = 10e6;

/// The pole at which a one-pole gain falls `droop_db` from 0.1 Hz to 1 Hz.
fn pole_for_droop(droop_db: f64) -> f64 {
    let r = 10f64.powf(droop_db / 10.0);
    ((1.0 - 0.01 * r) / (r - 1.0)).sqrt()
}

/// The ac bench on the one-pole stand-in whose gain falls `droop_db` from 0.1 Hz to 1 Hz.
fn ac_on_pole(droop_db: f64) -> (Run, f64) {
    let scratch = Scratch::new(&format!("pole-{droop_db}"));
    let f_pole = pole_for_droop(droop_db);
    let slots = [
        ("@GM@", format!("{:e}", POLE_GAIN / POLE_R_OUT)),
        ("@R_OUT@", format!("{POLE_R_OUT:e}")),
        ("@C_OUT@", format!("{:e}", 1.0 / (2.0 * PI * POLE_R_OUT * f_pole))),
    ];
    let cells = filled_case("bench_pole_amp.spice", &slots, &scratch.0);
    (run_deck(&bench("ac"), &cells, &scratch.0.join("run")), f_pole)
}

#[test]
fn ac_flatness_just_past_fails() {
    let (run, _) = ac_on_pole(0.51);
    let faults = run.faults();
    assert!(
        faults.len() == 1 && faults[0].starts_with("Error:") && faults[0].contains("0.51 dB from 0.1 Hz to 1 Hz"),
        "a gain falling 0.51 dB from 0.1 Hz to 1 Hz gave no Error line naming 0.51 dB alone: {faults:?}\n{run}"
    );
}

#[test]
fn ac_flatness_just_inside_passes_with_known_figures() {
    let (run, f_pole) = ac_on_pole(0.49);
    let got = run.figures(&["gain_db", "pm_deg", "ugbw_mhz", "f_p1_hz"]);

    // The one-pole answers: the gain at 0.1 Hz, its -3 dB point from there, the unity crossing and 180 deg less its phase
    let at = |f: f64| 1.0 + (f / f_pole).powi(2);
    let gain_db = 20.0 * POLE_GAIN.log10() - 10.0 * at(0.1).log10();
    let f_p1_hz = f_pole * (10f64.powf(0.3) * at(0.1) - 1.0).sqrt();
    let ugbw_hz = f_pole * (POLE_GAIN * POLE_GAIN - 1.0).sqrt();
    let pm_deg = 180.0 - (ugbw_hz / f_pole).atan().to_degrees();

    let near = |name: &str, want: f64, tolerance: f64| {
        assert!((got[name] - want).abs() <= tolerance, "{name} = {}, the one-pole stand-in gives {want} (within {tolerance})", got[name]);
    };
    near("gain_db", gain_db, 0.01);
    near("f_p1_hz", f_p1_hz, 0.002 * f_p1_hz);
    near("ugbw_mhz", ugbw_hz / 1e6, 0.002 * ugbw_hz / 1e6);
    near("pm_deg", pm_deg, 0.05);
}

#[test]
fn pole_for_droop_gives_the_droop() {
    for droop_db in [0.49, 0.51] {
        let f_pole = pole_for_droop(droop_db);
        let at = |f: f64| 1.0 + (f / f_pole).powi(2);
        let got = 10.0 * (at(1.0) / at(0.1)).log10();
        assert!((got - droop_db).abs() < 1e-9, "pole {f_pole} Hz falls {got} dB, not {droop_db} dB");
    }
}

// The wake bench on stand-ins that settle along known curves

/// The wake bench on the committed case `case_name` filled with `slots`: t_wake_us and vout_t0_v.
fn wake_on(case_name: &str, slots: &[(&str, String)]) -> (f64, f64) {
    let scratch = Scratch::new(&format!("wake-{case_name}"));
    let cells = filled_case(case_name, slots, &scratch.0);
    let got = run_deck(&bench("wake"), &cells, &scratch.0.join("run")).figures(&["t_wake_us", "vout_t0_v"]);
    (got["t_wake_us"], got["vout_t0_v"])
}

/// The 1 ns PD edge and the bench's 1 ns steps shift the wake time by well under this share of it.
const WAKE_TOLERANCE: f64 = 0.001;

/// No overshoot: OUT rises as 1 - exp(-t/RC) and never meets the band's upper edge, so the wake time is RC ln 100.
#[test]
fn wake_without_overshoot() {
    let (r, c): (f64, f64) = (50e3, 10e-12);
    let (t_wake_us, vout_t0_v) = wake_on("bench_wake_rc.spice", &[("@R@", format!("{r:e}")), ("@C@", format!("{c:e}")), ("@HOLD@", "0".into())]);
    let want = r * c * 100f64.ln() * 1e6;
    assert!((t_wake_us / want - 1.0).abs() <= WAKE_TOLERANCE, "t_wake_us = {t_wake_us}, RC ln 100 = {want} us");
    assert!(vout_t0_v.abs() < 1e-6, "vout_t0_v = {vout_t0_v} V, the stand-in holds OUT at 0 V");
}

/// OUT held at 0.09 V in power-down passes and reads 0.09 V at t0; at 0.11 V the run fails, since a wake from
/// near the final value would read short.
#[test]
fn wake_fails_unless_out_starts_below_a_tenth_of_a_volt() {
    let slots = |hold: &str| [("@R@", "50e3".to_string()), ("@C@", "10e-12".to_string()), ("@HOLD@", hold.to_string())];
    let (_, vout_t0_v) = wake_on("bench_wake_rc.spice", &slots("0.09"));
    assert!((vout_t0_v - 0.09).abs() < 1e-4, "vout_t0_v = {vout_t0_v} V with OUT held at 0.09 V");
    let scratch = Scratch::new("wake-hold-0.11");
    let cells = filled_case("bench_wake_rc.spice", &slots("0.11"), &scratch.0);
    let run = run_deck(&bench("wake"), &cells, &scratch.0.join("run"));
    let faults = run.faults();
    assert!(faults.len() == 1 && faults[0].starts_with("Error: OUT is 0.11"), "OUT at 0.11 V in power-down gave no Error line: {faults:?}\n{run}");
}

/// Overshoot: OUT rings through R, L and C, enters the band early and leaves it again, so the wake time is the last
/// time that the step response leaves the band, found here on a 0.1 ns grid.
#[test]
fn wake_with_overshoot_is_the_last_exit() {
    let (r, l, c): (f64, f64, f64) = (3e3, 1e-3, 25e-12);
    let slots = [("@R@", format!("{r:e}")), ("@L@", format!("{l:e}")), ("@C@", format!("{c:e}"))];
    let (t_wake_us, vout_t0_v) = wake_on("bench_wake_rlc.spice", &slots);

    // Step response of 1 / (LC s^2 + RC s + 1), underdamped
    let omega = 1.0 / (l * c).sqrt();
    let zeta = r / 2.0 * (c / l).sqrt();
    let ringing = omega * (1.0 - zeta * zeta).sqrt();
    let step = |t: f64| 1.0 - (-zeta * omega * t).exp() * ((ringing * t).cos() + zeta / (1.0 - zeta * zeta).sqrt() * (ringing * t).sin());
    let outside = |t: f64| (step(t) - 1.0).abs() > 0.01;
    let grid: Vec<f64> = (0..200_000).map(|i| i as f64 * 0.1e-9).collect();
    let first_entry = grid.iter().copied().find(|&t| !outside(t)).unwrap() * 1e6;
    let last_exit = grid.iter().copied().rfind(|&t| outside(t)).unwrap() * 1e6;
    assert!(last_exit > 5.0 * first_entry, "the case does not ring: first entry {first_entry} us, last exit {last_exit} us");

    assert!((t_wake_us / last_exit - 1.0).abs() <= WAKE_TOLERANCE, "t_wake_us = {t_wake_us}, the step response last leaves the band at {last_exit} us (first entry {first_entry} us)");
    assert!(vout_t0_v.abs() < 1e-6, "vout_t0_v = {vout_t0_v} V, the stand-in holds OUT at 0 V");
}

// Reading the output

#[test]
fn faults_find_errors_and_unknown_vectors() {
    let text = "gain_db = 7.9e+01\n  Error: the open-loop gain moves\nWarning from checkvalid: vector x is not available\nerror_db = 1\n";
    assert_eq!(faults(text), vec!["Error: the open-loop gain moves", "Warning from checkvalid: vector x is not available"]);
    assert!(faults("gain_db = 7.9e+01\nNote: Simulation executed from .control section\n").is_empty());
}
