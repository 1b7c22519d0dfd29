//! The roots of ngspice's `.pz` as the pz bench writes them (`pole(k) = re,im` and `zero(k) = re,im`, in rad/s),
//! and the figures read from them in Hz. A right-half-plane pole of the stable amplifier voids the analysis.

use std::f64::consts::PI;

use crate::complex::Complex;

#[derive(Clone, Debug, PartialEq)]
pub struct Roots {
    pub poles: Vec<Complex>,
    pub zeros: Vec<Complex>,
}

/// Hz of a root in rad/s.
pub fn hz(root: Complex) -> f64 {
    root.abs() / (2.0 * PI)
}

/// The roots in `text`, from `source`: every line a pole or a zero, numbered from 1 in order, at least one pole.
pub fn parse(text: &str, source: &str) -> Result<Roots, String> {
    let mut roots = Roots { poles: Vec::new(), zeros: Vec::new() };
    for (number, line) in text.lines().enumerate().map(|(i, l)| (i + 1, l.trim())) {
        if line.is_empty() {
            continue;
        }
        let unparsed = || format!("{source}:{number}: unparsed line {line:?}");
        let (name, value) = line.split_once('=').ok_or_else(unparsed)?;
        let (kind, index) = name.trim().strip_suffix(')').and_then(|n| n.split_once('(')).ok_or_else(unparsed)?;
        let index: usize = index.parse().map_err(|_| unparsed())?;
        let (re, im) = value.trim().split_once(',').ok_or_else(unparsed)?;
        let (re, im): (f64, f64) = (re.trim().parse().map_err(|_| unparsed())?, im.trim().parse().map_err(|_| unparsed())?);
        if !(re.is_finite() && im.is_finite()) {
            return Err(unparsed());
        }
        let list = match kind {
            "pole" => &mut roots.poles,
            "zero" => &mut roots.zeros,
            _ => return Err(unparsed()),
        };
        if index != list.len() + 1 {
            return Err(format!("{source}:{number}: {kind}({index}) out of order"));
        }
        list.push(Complex(re, im));
    }
    if roots.poles.is_empty() {
        return Err(format!("{source}: no poles"));
    }
    Ok(roots)
}

fn by_magnitude(roots: &[Complex]) -> Vec<Complex> {
    let mut sorted = roots.to_vec();
    sorted.sort_by(|a, b| a.abs().total_cmp(&b.abs()));
    sorted
}

impl Roots {
    /// Fails on the first right-half-plane pole, lowest first.
    pub fn stable(&self) -> Result<(), String> {
        match by_magnitude(&self.poles).into_iter().find(|p| p.0 > 0.0) {
            Some(p) => Err(format!("right-half-plane pole at {:.4e} Hz ({:.6e}, {:.6e} rad/s): the .pz analysis failed", hz(p), p.0, p.1)),
            None => Ok(()),
        }
    }

    /// The lowest zero in the right half-plane.
    pub fn rhp_zero(&self) -> Option<Complex> {
        by_magnitude(&self.zeros).into_iter().find(|z| z.0 > 0.0)
    }

    /// The lowest zero in the left half-plane.
    pub fn lhp_zero(&self) -> Option<Complex> {
        by_magnitude(&self.zeros).into_iter().find(|z| z.0 < 0.0)
    }

    /// The response at `f` Hz from every root, 1 at DC.
    pub fn response(&self, f: f64) -> Complex {
        let s = Complex(0.0, 2.0 * PI * f);
        let factor = |root: &Complex| Complex(1.0, 0.0).sub(s.div(*root));
        let numerator = self.zeros.iter().fold(Complex(1.0, 0.0), |h, z| h.mul(factor(z)));
        self.poles.iter().fold(numerator, |h, p| h.div(factor(p)))
    }

    /// The bench's figures: the two lowest poles and the lowest zero in each half-plane that has one, in Hz.
    pub fn figures(&self) -> Result<Vec<(&'static str, f64)>, String> {
        self.stable()?;
        let poles = by_magnitude(&self.poles);
        if poles.len() < 2 {
            return Err(format!("{} pole from .pz, not the two lowest", poles.len()));
        }
        let mut figures = vec![("p1_hz", hz(poles[0])), ("p2_hz", hz(poles[1]))];
        if let Some(z) = self.lhp_zero() {
            figures.push(("zero_lhp_hz", hz(z)));
        }
        if let Some(z) = self.rhp_zero() {
            figures.push(("zero_rhp_hz", hz(z)));
        }
        Ok(figures)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "pole(1) = -1.0e+09,0.000000e+00\npole(2) = -6.283185e+04,0.0\npole(3) = -2e8,3e8\npole(4) = -2e8,-3e8\n\nzero(1) = 6.283185e+09,0\nzero(2) = -1.256637e+08,0\n";

    #[test]
    fn figures_are_the_lowest_roots_in_hz() {
        let roots = parse(TEXT, "t").unwrap();
        let figures = roots.figures().unwrap();
        let get = |name: &str| figures.iter().find(|f| f.0 == name).map(|f| f.1).unwrap();
        assert!((get("p1_hz") - 1e4).abs() < 1e-2, "{figures:?}");
        assert!((get("p2_hz") - 13e16f64.sqrt() / (2.0 * PI)).abs() < 1.0, "the complex pair by magnitude: {figures:?}");
        assert!((get("zero_rhp_hz") - 1e9).abs() < 1e3 && (get("zero_lhp_hz") - 2e7).abs() < 1e2, "{figures:?}");
    }

    #[test]
    fn lowest_is_chosen_whatever_the_order() {
        for text in ["pole(1) = -10,0\npole(2) = -20,0\npole(3) = -30,0\n", "pole(1) = -30,0\npole(2) = -20,0\npole(3) = -10,0\n"] {
            let figures = parse(text, "t").unwrap().figures().unwrap();
            assert_eq!((figures[0].1 * 2.0 * PI, figures[1].1 * 2.0 * PI), (10.0, 20.0), "{text}");
        }
    }

    #[test]
    fn lowest_zero_of_each_half_plane_whatever_the_order() {
        for zeros in ["zero(1) = 30,0\nzero(2) = 20,0\nzero(3) = -40,0\nzero(4) = -10,0\n", "zero(1) = -10,0\nzero(2) = -40,0\nzero(3) = 20,0\nzero(4) = 30,0\n"] {
            let roots = parse(&format!("pole(1) = -1,0\npole(2) = -2,0\n{zeros}"), "t").unwrap();
            assert_eq!((roots.rhp_zero(), roots.lhp_zero()), (Some(Complex(20.0, 0.0)), Some(Complex(-10.0, 0.0))), "{zeros}");
        }
    }

    #[test]
    fn a_right_half_plane_pole_fails() {
        let roots = parse("pole(1) = -1e4,0\npole(2) = 1e-4,0\npole(3) = -1e8,0\n", "t").unwrap();
        assert!(roots.stable().unwrap_err().contains("right-half-plane pole"));
        assert!(roots.figures().is_err());
        assert!(parse("pole(1) = -1e4,0\npole(2) = -1e8,0\nzero(1) = 1e-4,0\n", "t").unwrap().figures().is_ok(), "a right-half-plane zero is no fault");
    }

    #[test]
    fn garbled_missing_and_out_of_order_roots_fail() {
        for bad in ["pole(1) = -1e4\n", "pole(1) = x,0\n", "pole(1) -1e4,0\n", "pole(2) = -1e4,0\n", "pole(1) = nan,0\n", "gain = 3\n", "zero(1) = -1,0\n", ""] {
            assert!(parse(bad, "t").is_err(), "{bad:?} parsed");
        }
        assert!(parse("pole(1) = -1,0\n", "t").unwrap().figures().unwrap_err().contains("not the two lowest"));
    }

    /// One pole at 1 kHz: -3 dB and -45 degrees there.
    #[test]
    fn response_of_one_pole() {
        let roots = parse(&format!("pole(1) = {},0\n", -2.0 * PI * 1e3), "t").unwrap();
        let h = roots.response(1e3);
        assert!((h.abs() - 0.5f64.sqrt()).abs() < 1e-9 && (h.arg().to_degrees() + 45.0).abs() < 1e-9, "{h:?}");
    }
}
