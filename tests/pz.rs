//! The pz bench on kedcol_amp's schematic: no right-half-plane pole at any corner, its dominant pole against the ac
//! bench's -3 dB point and its second pole against the ac bench's phase margin.

use std::f64::consts::PI;
use std::path::{Path, PathBuf};

mod common;
use common::{built_netlist, read, Scratch};
use kedcol::pz::{self, Roots};
use kedcol::spec::{self, Corner};

fn bench(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(format!("{name}.sp"))
}

fn roots_at(netlist: &Path, corner: &Corner, dir: &Path) -> Roots {
    kedcol::bench::run(&bench("pz"), netlist, corner, dir).unwrap_or_else(|e| panic!("{e}"));
    pz::parse(&read(&dir.join("roots.txt")), &format!("roots at {}", corner.name)).unwrap_or_else(|e| panic!("{e}"))
}

#[test]
fn no_right_half_plane_pole_at_any_corner() {
    let scratch = Scratch::new("pz-corners");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    for corner in spec::embedded().unwrap().corners {
        let roots = roots_at(&netlist, &corner, &scratch.0.join(&corner.name));
        let figures = roots.figures().unwrap_or_else(|e| panic!("{}: {e}", corner.name));
        println!("{}: {figures:?}", corner.name);
    }
}

/// Phase margin at `fu` Hz rebuilt from the roots, with the second pole moved by `factor`.
fn margin_from_roots(roots: &Roots, fu: f64, factor: f64) -> f64 {
    let mut moved = roots.clone();
    let second = moved.poles.iter().enumerate().map(|(i, p)| (i, p.abs())).filter(|(_, m)| *m > 2.0 * PI * 1e6).min_by(|a, b| a.1.total_cmp(&b.1)).unwrap().0;
    moved.poles[second] = kedcol::complex::Complex(moved.poles[second].0 * factor, moved.poles[second].1 * factor);
    180.0 + moved.response(fu).arg().to_degrees()
}

/// A hand calculation from both benches at tt. The dominant pole lies four decades below the rest, so the ac bench's
/// -3 dB point is that pole within 1%; 5% is allowed, and a factor of 2 or rad/s read as Hz falls far outside. The
/// phase at the ac bench's unity crossing, rebuilt from every root as the sum of the zeros' angles less the poles',
/// gives the ac bench's margin within 2 degrees; with the second pole at half or twice its place the same sum
/// moves by more than 10 degrees, so a second pole off by a factor of 2 is caught.
#[test]
fn poles_against_the_ac_bench() {
    let scratch = Scratch::new("pz-against-ac");
    let netlist = built_netlist(&scratch, "kedcol_amp");
    let spec = spec::embedded().unwrap();
    let tt = spec.typical().unwrap();
    let ac = kedcol::bench::run(&bench("ac"), &netlist, tt, &scratch.0.join("ac")).unwrap_or_else(|e| panic!("{e}"));
    let value = |name: &str| kedcol::ngspice::value(&ac, name).unwrap_or_else(|e| panic!("{e}"));
    let (f_p1_hz, ugbw_mhz, pm_deg) = (value("f_p1_hz"), value("ugbw_mhz"), value("pm_deg"));
    let roots = roots_at(&netlist, tt, &scratch.0.join("pz"));
    let figures = roots.figures().unwrap();
    let p1_hz = figures.iter().find(|f| f.0 == "p1_hz").unwrap().1;

    println!("p1 {p1_hz} Hz against f_p1 {f_p1_hz} Hz");
    assert!((p1_hz / f_p1_hz - 1.0).abs() < 0.05, "dominant pole {p1_hz} Hz, the ac bench's -3 dB point {f_p1_hz} Hz");

    let fu = ugbw_mhz * 1e6;
    let rebuilt = margin_from_roots(&roots, fu, 1.0);
    let (halved, doubled) = (margin_from_roots(&roots, fu, 0.5), margin_from_roots(&roots, fu, 2.0));
    println!("margin {pm_deg} deg from ac, {rebuilt} deg from the roots; second pole halved {halved}, doubled {doubled}");
    assert!((rebuilt - pm_deg).abs() < 2.0, "the roots give {rebuilt} deg at {ugbw_mhz} MHz, the ac bench {pm_deg} deg");
    assert!((halved - pm_deg).abs() > 10.0 && (doubled - pm_deg).abs() > 10.0, "a second pole off by 2 would pass: {halved}, {doubled}");
}
