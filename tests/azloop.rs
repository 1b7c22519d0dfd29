//! kedcol azloop as signoff runs it.

use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use kedcol::azloop;
use kedcol::complex::Complex;

mod common;
use common::{built_netlist, case, read, Scratch};

const KEDCOL: &str = env!("CARGO_BIN_EXE_kedcol");

/// `kedcol azloop` with signoff's variables pointing at `header` and `netlist`, run in `scratch/run`.
fn command(scratch: &Scratch, header: &Path, netlist: &Path) -> Output {
    Command::new(KEDCOL)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .arg("azloop")
        .env("SIGNOFF_HEADER", header)
        .env("SIGNOFF_NETLIST", netlist)
        .env("SIGNOFF_DIR", scratch.0.join("run"))
        .output()
        .unwrap_or_else(|e| panic!("cannot run {KEDCOL}: {e}"))
}

fn printed(run: &Output) -> String {
    format!("stdout:\n{}\nstderr:\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr))
}

/// The figures of a run that passed.
fn figures(run: &Output) -> (f64, f64) {
    assert!(run.status.success(), "kedcol azloop failed ({:?})\n{}", run.status, printed(run));
    let stdout = String::from_utf8_lossy(&run.stdout);
    let value = |name: &str| kedcol::ngspice::value(&stdout, name).unwrap_or_else(|e| panic!("{e}\n{}", printed(run)));
    (value("az_pm_deg"), value("az_crossing_mhz"))
}

/// Exit 1 and one `Error:` line holding `says`, which voids the run for signoff.
fn assert_fails(run: &Output, says: &str) {
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert_eq!(run.status.code(), Some(1), "{}", printed(run));
    let errors: Vec<&str> = stdout.lines().filter(|l| l.starts_with("Error:")).collect();
    assert!(errors.len() == 1 && errors[0].contains(says), "no single Error line saying {says:?}\n{}", printed(run));
    assert!(!stdout.contains("az_pm_deg"), "a failed run printed a margin\n{}", printed(run));
}

fn header(scratch: &Scratch, text: &str) -> PathBuf {
    let path = scratch.file("header.spice");
    fs::write(&path, text).unwrap();
    path
}

/// The stand-in with its first stage's transconductance `gm`, in the scratch folder.
fn two_pole(scratch: &Scratch, gm: f64) -> PathBuf {
    let path = scratch.file("azloop_two_pole.spice");
    let text = read(&case("azloop_two_pole.spice"));
    assert!(text.contains("@GM@"));
    fs::write(&path, text.replace("@GM@", &format!("{gm:e}"))).unwrap();
    path
}

/// The stand-in's loop gain: A0 / ((1 + s/p1)(1 + s/p2)) times the lag-lead of S1, S2 and Cs.
fn two_pole_gain(gm: f64, f: f64) -> Complex {
    let one = Complex(1.0, 0.0);
    let s = Complex(0.0, 2.0 * PI * f);
    let pole = |r: f64, c: f64| one.add(s.mul(Complex(r * c, 0.0)));
    let amplifier = Complex(gm * 10e6, 0.0).div(pole(10e6, 15.9155e-12).mul(pole(1e3, 7.95775e-12)));
    let network = pole(4.5e3, 1e-12).div(pole(9.5e3, 1e-12));
    amplifier.mul(network)
}

#[test]
fn a_two_pole_loop_gives_its_known_margin() {
    let scratch = Scratch::new("azloop-two-pole");
    let netlist = two_pole(&scratch, 1e-3);
    let (pm, crossing_mhz) = figures(&command(&scratch, &header(&scratch, ".param vdd=3.3 cload=2p\n"), &netlist));

    // The crossing by bisection in log f, and the margin there
    let (mut lo, mut hi) = (1e3f64, 1e9f64);
    for _ in 0..200 {
        let mid = (lo * hi).sqrt();
        if two_pole_gain(1e-3, mid).abs() > 1.0 {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    let hand_pm = 180.0 + two_pole_gain(1e-3, lo).arg().to_degrees();
    println!("az_pm_deg = {pm} against {hand_pm}, crossing {crossing_mhz} MHz against {} MHz", lo / 1e6);
    assert!((crossing_mhz * 1e6 / lo - 1.0).abs() < 0.01, "crossing {crossing_mhz} MHz against {} MHz", lo / 1e6);
    assert!((pm - hand_pm).abs() < 0.2, "margin {pm} deg against {hand_pm} deg");
}

#[test]
fn a_loop_without_a_crossing_fails() {
    let scratch = Scratch::new("azloop-no-crossing");
    let netlist = two_pole(&scratch, 5e-8);
    assert_fails(&command(&scratch, &header(&scratch, ".param vdd=3.3 cload=2p\n"), &netlist), "no unity crossing");
}

#[test]
fn missing_or_bad_inputs_fail() {
    let scratch = Scratch::new("azloop-inputs");
    let netlist = two_pole(&scratch, 1e-3);
    let good = header(&scratch, ".param vdd=3.3 cload=2p\n");

    assert_fails(&command(&scratch, &good, &scratch.file("none.spice")), "cannot read the netlist");
    assert_fails(&command(&scratch, &scratch.file("none.spice"), &netlist), "the header");

    // S1 moved off INN
    let moved = scratch.file("moved.spice");
    fs::write(&moved, read(&netlist).replace("XS1 OUT INN standin_s1", "XS1 OUT INX standin_s1")).unwrap();
    assert_fails(&command(&scratch, &good, &moved), "no terminal of XS1 on INN found in kedcol_col");

    // A header without the load: ngspice stops, and nothing is written
    let bare = scratch.file("bare.spice");
    fs::write(&bare, ".param vdd=3.3\n").unwrap();
    assert_fails(&command(&scratch, &bare, &netlist), "Undefined parameter");

    // Outside signoff
    let run = Command::new(KEDCOL).arg("azloop").env_remove("SIGNOFF_HEADER").output().unwrap();
    assert_fails(&run, "SIGNOFF_HEADER is unset");
}

/// The flat comparator in the form of Magic's extraction: S1's drains and sources on xcol_inn move to inn_s1, and
/// the input's gates, Cs and the wiring capacitors stay.
#[test]
fn a_flat_netlist_is_split_at_s1s_diffusions_alone() {
    let text = read(&case("azloop_flat_cmp.spice"));
    let (cells, probe) = azloop::split(&text, &azloop::S1, azloop::TOP, "azloop_flat_cmp.spice").unwrap_or_else(|e| panic!("{e}"));
    assert_eq!((probe.path.len(), probe.net.as_str()), (0, "xcol_inn"));

    // Each changed line at its drain or source alone
    let sources = ["Vazloop xcol_inn inn_s1 dc 0 ac 1", "Iazloop 0 xcol_inn dc 0 ac 0"];
    let split: Vec<&str> = cells.lines().filter(|l| !sources.contains(l)).collect();
    assert_eq!(split.len(), text.lines().count(), "{cells}");
    let mut moved = Vec::new();
    for (before, after) in text.lines().zip(&split) {
        let (old, new): (Vec<&str>, Vec<&str>) = (before.split_whitespace().collect(), after.split_whitespace().collect());
        assert_eq!(old.len(), new.len(), "{before}\nbecame\n{after}");
        for (k, (o, n)) in old.iter().zip(&new).enumerate() {
            assert!(o == n || ((k == 1 || k == 3) && (*o, *n) == ("xcol_inn", "inn_s1")), "{before}\nbecame\n{after}");
        }
        if old != new {
            moved.push(old[0]);
        }
    }
    assert_eq!(moved, ["X0", "X1", "X2", "X3", "X4", "X5"], "{cells}");
    assert!(cells.ends_with(&format!("{}\n{}\n.ends kedcol_cmp\n", sources[0], sources[1])), "{cells}");
}

#[test]
fn a_flat_netlist_without_s1_on_the_net_fails() {
    let scratch = Scratch::new("azloop-flat");
    let good = header(&scratch, ".param vdd=3.3 cload=2p\n");
    let fixture = read(&case("azloop_flat_cmp.spice"));
    let netlist = |name: &str, text: &str| {
        let path = scratch.file(name);
        fs::write(&path, text).unwrap();
        path
    };

    let renamed = netlist("renamed.spice", &fixture.replace("xcol_inn", "xcol_inx"));
    assert_fails(&command(&scratch, &good, &renamed), "has neither a subcircuit kedcol_col nor a net xcol_inn in kedcol_cmp");

    // S1's transistors gone, the input's gates and Cs still on the net
    let s1 = ["X0 ", "X1 ", "X2 ", "X3 ", "X4 ", "X5 "];
    let rest: String = fixture.lines().filter(|l| !s1.iter().any(|p| l.starts_with(p))).map(|l| format!("{l}\n")).collect();
    assert_fails(&command(&scratch, &good, &netlist("gates.spice", &rest)), "no transistor in kedcol_cmp has its drain or source on xcol_inn");

    // Garbled
    let cut = netlist("cut.spice", &fixture[..fixture.len() / 2]);
    assert_fails(&command(&scratch, &good, &cut), "kedcol_cmp has no .ends");
    let junk = netlist("junk.spice", "+\n.subckt\nX\n= =\nC1 a\n");
    assert_fails(&command(&scratch, &good, &junk), "neither a subcircuit kedcol_col nor a subcircuit kedcol_cmp");
}

/// The command bench on kedcol_cmp's netlist against the deck of separate cells, both at tt, within 2 degrees. The
/// column's switch logic and its wiring are all that the two leave apart.
#[test]
fn the_whole_comparator_agrees_with_separate_cells_at_tt() {
    let scratch = Scratch::new("azloop-cells");
    let cmp = built_netlist(&scratch, "kedcol_cmp");
    let spice = cmp.parent().unwrap();
    let spec = kedcol::spec::embedded().unwrap();
    let tt = spec.typical().unwrap();
    let root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let head = header(&scratch, &kedcol::bench::header(tt, &root).unwrap_or_else(|e| panic!("{e}")));
    let (whole_pm, whole_mhz) = figures(&command(&scratch, &head, &cmp));

    // The separate cells in one file, and the deck run as signoff runs a bench
    let cells = scratch.file("cells.spice");
    let text: String = ["kedcol_amp", "kedcol_tg", "kedcol_mim_cs"].iter().map(|c| read(&spice.join(format!("{c}.spice")))).collect();
    fs::write(&cells, text).unwrap();
    let deck = kedcol::bench::deck("azloop_cells", &read(&case("azloop_cells.sp")), &cells, tt, &root).unwrap();
    let dir = scratch.file("cells");
    let output = kedcol::ngspice::run(&dir, "azloop_cells.sp", &deck).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(kedcol::bench::voided(&output), None, "{output}");
    let data = dir.join(azloop::DATA);
    let margin = azloop::margin(&azloop::parse(&read(&data), &data.display().to_string()).unwrap()).unwrap();

    println!("kedcol azloop at tt: {whole_pm} deg at {whole_mhz} MHz; separate cells: {} deg at {} MHz", margin.pm_deg, margin.crossing_hz / 1e6);
    assert!((whole_pm - margin.pm_deg).abs() <= 2.0, "az_pm_deg = {whole_pm} deg, the separate cells give {} deg", margin.pm_deg);
}

/// The sizing's lag-lead cost at tt against the margin that the loop loses on the benches: the ac bench's pm_deg on
/// kedcol_amp less az_pm_deg on kedcol_cmp, within the factor of the 1.5x test.
#[test]
fn the_sizings_lag_lead_cost_holds_against_the_benches_at_tt() {
    let scratch = Scratch::new("azloop-sizing");
    let cmp = built_netlist(&scratch, "kedcol_cmp");
    let amp = cmp.parent().unwrap().join("kedcol_amp.spice");
    let spec = kedcol::spec::embedded().unwrap();
    let tt = spec.typical().unwrap();
    let root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let head = header(&scratch, &kedcol::bench::header(tt, &root).unwrap_or_else(|e| panic!("{e}")));
    let (az_pm, _) = figures(&command(&scratch, &head, &cmp));

    let bench = Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/ac.sp");
    let ac = kedcol::bench::run(&bench, &amp, tt, &scratch.file("ac")).unwrap_or_else(|e| panic!("{e}"));
    let ac_pm = kedcol::ngspice::value(&ac, "pm_deg").unwrap_or_else(|e| panic!("{e}\n{ac}"));

    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    let sizing = kedcol::sizing::size_with_op_caps(&design, &kedcol::fit::embedded().unwrap(), &spec, &scratch.file("caps")).unwrap_or_else(|e| panic!("{e}"));
    let prediction = sizing.corners.iter().find(|p| p.corner == tt.name).expect("the sizing predicts tt");
    let cost = kedcol::sizing_check::az_cost(prediction, ac_pm, az_pm);
    println!("lag-lead cost at tt: {:.2} deg by the sizing against {:.2} deg ({ac_pm:.2} - {az_pm:.2}), ratio {:.3}", cost.predicted, cost.simulated, cost.ratio());
    assert!(cost.holds(), "the sizing's cost of {:.2} deg against {:.2} deg lost on the benches: ratio {:.3}", cost.predicted, cost.simulated, cost.ratio());
}

/// The sizing's on-resistance of S1 and S2 at 1.65 V against a `.op` of kedcol_tg at tt, within the factor of the 1.5x
/// test. A swapped body or a side left off moves it by 2 or more.
#[test]
fn the_sizings_switch_resistance_holds_against_an_op_at_tt() {
    let scratch = Scratch::new("azloop-switch");
    let tg = built_netlist(&scratch, "kedcol_tg");
    let spec = kedcol::spec::embedded().unwrap();
    let tt = spec.typical().unwrap();
    let root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let deck = kedcol::bench::deck("azloop_switch", &read(&case("azloop_switch.sp")), &tg, tt, &root).unwrap();
    let output = kedcol::ngspice::run(&scratch.file("op"), "azloop_switch.sp", &deck).unwrap_or_else(|e| panic!("{e}"));
    let simulated = kedcol::ngspice::value(&output, "switch_kohm").unwrap_or_else(|e| panic!("{e}\n{output}"));

    let fit = kedcol::fit::embedded().unwrap();
    let predicted = kedcol::sizing::switch_ohm(fit.corner(&tt.name).unwrap(), tt.vdd, 1.65, kedcol::describe::prims::SWITCH_HALF_UNITS) / 1e3;
    println!("S1 at 1.65 V, tt: {predicted:.3} kOhm by the sizing against {simulated:.3} kOhm from .op");
    assert!(kedcol::sizing_check::holds(predicted, simulated), "{predicted:.3} kOhm by the sizing against {simulated:.3} kOhm from .op");
}
