//! A passive cell's figure from an extracted netlist in ngspice, against its hand figure: shared by the MiM cells'
//! capacitance and the resistor chain's resistance.

use std::fs;
use std::path::Path;

use crate::spec::Corner;
use crate::{bench, ngspice};

/// The share of the hand figure by which the extracted one may differ from it, either way.
pub const TOLERANCE: f64 = 0.10;

/// The netlist's subcircuit `cell`, with `ports` in that order and at least one device whose model starts with
/// `model`.
pub fn subcircuit_of(text: &str, cell: &str, ports: &[&str], model: &str) -> Result<(), String> {
    let lines: Vec<Vec<String>> = text.lines().map(|l| l.split_whitespace().map(str::to_lowercase).collect()).collect();
    let cell = cell.to_lowercase();
    let heads: Vec<usize> = (0..lines.len()).filter(|&i| lines[i].first().map(String::as_str) == Some(".subckt") && lines[i].get(1) == Some(&cell)).collect();
    let [head] = heads[..] else {
        return Err(format!("{} subcircuits {cell} in the netlist, not one", heads.len()));
    };
    let wanted: Vec<String> = ports.iter().map(|p| p.to_lowercase()).collect();
    if lines[head][2..] != wanted[..] {
        return Err(format!("subcircuit {cell} has ports {:?}, not {}", &lines[head][2..], ports.join(" ")));
    }
    let end = (head + 1..lines.len())
        .find(|&i| lines[i].first().map(String::as_str) == Some(".ends"))
        .ok_or_else(|| format!("subcircuit {cell} has no .ends"))?;
    if !lines[head + 1..end].iter().any(|l| l.iter().any(|w| w.starts_with(model))) {
        return Err(format!("subcircuit {cell} holds no {model}"));
    }
    Ok(())
}

/// What a passive's deck measures: its ports, its model, the deck's file name and the figure it prints.
pub struct Measure<'a> {
    pub ports: &'a [&'a str],
    pub model: &'a str,
    pub deck_file: &'a str,
    pub figure: &'a str,
    /// The deck, from the cell, the netlist's copy in the run folder, the model header and the corner.
    pub deck: fn(&str, &str, &str, &Corner) -> String,
}

/// The figure that `measure` prints for `cell` in the netlist at `netlist`, from ngspice at `corner`, run in `run`.
pub fn extracted(netlist: &Path, cell: &str, corner: &Corner, run: &Path, measure: &Measure) -> Result<f64, String> {
    let text = fs::read_to_string(netlist).map_err(|e| format!("cannot read the netlist {}: {e}", netlist.display()))?;
    subcircuit_of(&text, cell, measure.ports, measure.model).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let root = ngspice::pdk_root()?;
    let models = ngspice::models(&root, &corner.process, &corner.res, &corner.cap)?;
    fs::create_dir_all(run).map_err(|e| format!("cannot make {}: {e}", run.display()))?;
    let copy = format!("{cell}.spice");
    fs::write(run.join(&copy), &text).map_err(|e| format!("cannot write the netlist into {}: {e}", run.display()))?;
    let output = ngspice::run(run, measure.deck_file, &(measure.deck)(cell, &copy, &models, corner))?;
    if let Some(line) = bench::voided(&output) {
        return Err(format!("{cell}: the {} run was voided: {line}", measure.figure));
    }
    let value = ngspice::value(&output, measure.figure)?;
    if !(value > 0.0) {
        return Err(format!("{cell}: ngspice gave {} = {value}", measure.figure));
    }
    Ok(value)
}

/// The extracted over the hand figure, refused when they differ by more than `TOLERANCE` of the hand figure;
/// `show` writes a figure with its unit.
pub fn compare(hand: f64, extracted: f64, show: fn(f64) -> String) -> Result<f64, String> {
    if !(hand > 0.0 && hand.is_finite()) || !extracted.is_finite() {
        return Err(format!("no comparison of {} with a hand figure of {}", show(extracted), show(hand)));
    }
    if !((extracted - hand).abs() <= TOLERANCE * hand) {
        let off = (extracted - hand) / hand * 100.0;
        return Err(format!("extracted {} is {off:+.1}% off the hand figure {}, beyond {:.0}%", show(extracted), show(hand), TOLERANCE * 100.0));
    }
    Ok(extracted / hand)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn just_past_ten_percent_fails_both_ways() {
        let show = |x: f64| format!("{x}");
        assert!(compare(1000.0, 1100.0, show).is_ok());
        assert!(compare(1000.0, 900.0, show).is_ok());
        assert!(compare(1000.0, 1100.2, show).unwrap_err().contains("+10.0%"));
        assert!(compare(1000.0, 899.8, show).unwrap_err().contains("-10.0%"));
    }

    #[test]
    fn no_hand_figure_or_no_measurement_fails() {
        let show = |x: f64| format!("{x}");
        assert!(compare(0.0, 100.0, show).is_err());
        assert!(compare(f64::NAN, 100.0, show).is_err());
        assert!(compare(100.0, f64::NAN, show).is_err());
        assert!(compare(100.0, f64::INFINITY, show).is_err());
    }

    #[test]
    fn the_subcircuit_must_have_the_ports_and_the_model() {
        let good = ".subckt cell A B\nX0 A B model_x w=1\n.ends cell\n";
        assert_eq!(subcircuit_of(good, "cell", &["A", "B"], "model"), Ok(()));
        assert!(subcircuit_of(good, "other", &["A", "B"], "model").is_err());
        assert!(subcircuit_of(good, "cell", &["B", "A"], "model").is_err());
        assert!(subcircuit_of(good, "cell", &["A", "B"], "other_model").is_err());
        assert!(subcircuit_of(&good.replace(".ends cell\n", ""), "cell", &["A", "B"], "model").is_err());
        assert!(subcircuit_of(&format!("{good}{good}"), "cell", &["A", "B"], "model").is_err());
    }
}
