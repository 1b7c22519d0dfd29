//! The auto-zero loop's phase margin by Middlebrook's double injection, on kedcol_cmp's own netlist.
//! The netlist is copied with INN split at S1's terminals, and a voltage source in series and a current source into
//! INN are placed across the split. In Magic's flat extraction S1's terminals are the drains and sources on the
//! column's INN. Two AC runs with the AZ phase held give the voltage and current return ratios, from which
//! T = (Tv Ti - 1)/(Tv + Ti + 2), its unity crossing and the margin there follow.

use std::fs;
use std::path::Path;

use crate::complex::Complex;
use crate::{bench, ngspice};

/// Where the loop is broken: the net `net` at the terminals of the switch `switch` in the cell `cell`, which the top
/// cell holds as `instance`.
#[derive(Clone, Copy, Debug)]
pub struct Split<'a> {
    pub cell: &'a str,
    pub instance: &'a str,
    pub switch: &'a str,
    pub net: &'a str,
}

impl Split<'_> {
    /// The net's name in a flat extraction of the top cell, where XCOL/INN becomes xcol_inn.
    pub fn flat_net(&self) -> String {
        format!("{}_{}", self.instance, self.net).to_ascii_lowercase()
    }
}

/// S1's side of INN in kedcol_col's schematic.
pub const S1: Split = Split { cell: "kedcol_col", instance: "XCOL", switch: "XS1", net: "INN" };
pub const TOP: &str = "kedcol_cmp";
/// The switch's side of the split.
pub const RETURN_NET: &str = "inn_s1";
pub const VOLTAGE_SOURCE: &str = "Vazloop";
pub const CURRENT_SOURCE: &str = "Iazloop";
/// The file of the two runs' return ratios, which the deck writes.
pub const DATA: &str = "azloop.txt";

/// Lines of a SPICE file with continuations joined, comments and blank lines kept as they are.
fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

fn is_subckt(line: &str) -> Option<&str> {
    let mut words = line.split_whitespace();
    let head = words.next()?;
    if head.eq_ignore_ascii_case(".subckt") {
        words.next()
    } else {
        None
    }
}

fn is_ends(line: &str) -> bool {
    line.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".ends"))
}

/// An element line's name, its nodes and, for an instance or a transistor, its model or subcircuit.
fn element(line: &str) -> Option<(&str, Vec<&str>, Option<&str>)> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let name = *words.first()?;
    if name.starts_with(['*', '.', '+']) {
        return None;
    }
    let positional: Vec<&str> = words[1..].iter().copied().take_while(|w| !w.contains('=')).collect();
    match name.chars().next().map(|c| c.to_ascii_lowercase()) {
        Some('x') | Some('m') => positional.split_last().map(|(model, nodes)| (name, nodes.to_vec(), Some(*model))),
        // Two nodes for any other element
        _ => Some((name, positional.iter().copied().take(2).collect(), None)),
    }
}

/// An M element, or an X element on four nodes whose model is a FET, such as sky130_fd_pr__nfet_g5v0d10v5.
fn is_transistor(name: &str, nodes: &[&str], model: Option<&str>) -> bool {
    nodes.len() == 4
        && match name.chars().next().map(|c| c.to_ascii_lowercase()) {
            Some('m') => true,
            Some('x') => model.is_some_and(|m| m.to_ascii_lowercase().contains("fet")),
            _ => false,
        }
}

/// Whether the element `name` is the switch `switch` or, in a flattened netlist, one of its devices.
fn belongs_to(name: &str, switch: &str) -> bool {
    let (name, switch) = (name.to_ascii_lowercase(), switch.to_ascii_lowercase());
    name == switch || name.strip_prefix(&switch).is_some_and(|rest| rest.starts_with(['/', '.']))
}

/// The instance path from `top` down to `cell` (empty when they are the same), as ngspice names it below Xdut.
fn instance_path(lines: &[String], top: &str, cell: &str) -> Result<Vec<String>, String> {
    // Instances of each subcircuit, in order
    let mut children: Vec<(String, Vec<(String, String)>)> = Vec::new();
    for line in lines {
        if let Some(name) = is_subckt(line) {
            children.push((name.to_ascii_lowercase(), Vec::new()));
        } else if is_ends(line) {
            continue;
        } else if let (Some((name, _, Some(model))), Some(last)) = (element(line), children.last_mut()) {
            if name.to_ascii_lowercase().starts_with('x') {
                last.1.push((name.to_ascii_lowercase(), model.to_ascii_lowercase()));
            }
        }
    }
    let (top, cell) = (top.to_ascii_lowercase(), cell.to_ascii_lowercase());
    let mut paths = vec![(top.clone(), Vec::<String>::new())];
    // Breadth first, as deep as there are subcircuits
    for _ in 0..=children.len() {
        if let Some((_, path)) = paths.iter().find(|(name, _)| *name == cell) {
            return Ok(path.clone());
        }
        let mut next = Vec::new();
        for (name, path) in &paths {
            if let Some((_, instances)) = children.iter().find(|(c, _)| c == name) {
                for (instance, model) in instances {
                    let mut longer = path.clone();
                    longer.push(instance.clone());
                    next.push((model.clone(), longer));
                }
            }
        }
        if next.is_empty() {
            break;
        }
        paths = next;
    }
    Err(format!("{cell} is not instantiated below {top}"))
}

/// Where the deck probes the split: the instances below Xdut and the net's name there.
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub path: Vec<String>,
    pub net: String,
}

/// The first and the `.ends` line of the subcircuit `cell`, if the netlist has it.
fn body(lines: &[String], cell: &str, source: &str) -> Result<Option<(usize, usize)>, String> {
    let Some(start) = lines.iter().position(|l| is_subckt(l).is_some_and(|n| n.eq_ignore_ascii_case(cell))) else {
        return Ok(None);
    };
    let end = start + lines[start..].iter().position(|l| is_ends(l)).ok_or_else(|| format!("{source}: {cell} has no .ends"))?;
    Ok(Some((start, end)))
}

/// The netlist with `at.net` split at the switch's terminals and the injection sources across the split, and where
/// the deck probes it. A netlist without the subcircuit `at.cell` is taken as flat: the net is `at.flat_net()` in
/// `top`, and the switch's terminals are every transistor's drain or source on it.
pub fn split(netlist: &str, at: &Split, top: &str, source: &str) -> Result<(String, Probe), String> {
    let lines = logical_lines(netlist);
    match body(&lines, at.cell, source)? {
        Some((start, end)) => split_cell(&lines, start, end, at, top, source),
        None => split_flat(&lines, at, top, source),
    }
}

fn split_cell(lines: &[String], start: usize, end: usize, at: &Split, top: &str, source: &str) -> Result<(String, Probe), String> {
    let mut out = lines.to_vec();
    let mut moved = 0;
    for (i, line) in lines.iter().enumerate().take(end).skip(start + 1) {
        let Some((name, nodes, _)) = element(line) else { continue };
        if nodes.iter().any(|n| n.eq_ignore_ascii_case(RETURN_NET)) {
            return Err(format!("{source}: {} already has a net {RETURN_NET}", at.cell));
        }
        if !belongs_to(name, at.switch) || !nodes.iter().any(|n| n.eq_ignore_ascii_case(at.net)) {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let renamed: Vec<&str> = words
            .iter()
            .enumerate()
            .map(|(k, w)| if k >= 1 && k <= nodes.len() && w.eq_ignore_ascii_case(at.net) { RETURN_NET } else { w })
            .collect();
        out[i] = renamed.join(" ");
        moved += 1;
    }
    if moved == 0 {
        return Err(format!("{source}: no terminal of {} on {} found in {}, so the loop cannot be split there", at.switch, at.net, at.cell));
    }
    let path = instance_path(lines, top, at.cell).map_err(|e| format!("{source}: {e}"))?;
    Ok((with_sources(out, end, at.net), Probe { path, net: at.net.to_string() }))
}

fn split_flat(lines: &[String], at: &Split, top: &str, source: &str) -> Result<(String, Probe), String> {
    let net = at.flat_net();
    let Some((start, end)) = body(lines, top, source)? else {
        return Err(format!("{source} has neither a subcircuit {} nor a subcircuit {top}", at.cell));
    };
    let mut out = lines.to_vec();
    let (mut found, mut moved) = (false, 0);
    for (i, line) in lines.iter().enumerate().take(end).skip(start + 1) {
        let Some((name, nodes, model)) = element(line) else { continue };
        if nodes.iter().any(|n| n.eq_ignore_ascii_case(RETURN_NET)) {
            return Err(format!("{source}: {top} already has a net {RETURN_NET}"));
        }
        let on = |k: usize| nodes.get(k).is_some_and(|n| n.eq_ignore_ascii_case(&net));
        found |= (0..nodes.len()).any(on);
        if !is_transistor(name, &nodes, model) || !(on(0) || on(2)) {
            continue;
        }

        // Drain and source only
        let mut words: Vec<&str> = line.split_whitespace().collect();
        for k in [0, 2] {
            if on(k) {
                words[k + 1] = RETURN_NET;
            }
        }
        out[i] = words.join(" ");
        moved += 1;
    }
    if !found {
        return Err(format!("{source} has neither a subcircuit {} nor a net {net} in {top}", at.cell));
    }
    if moved == 0 {
        return Err(format!("{source}: no transistor in {top} has its drain or source on {net}, so the loop cannot be split there"));
    }
    Ok((with_sources(out, end, &net), Probe { path: Vec::new(), net }))
}

/// The lines with the injection sources across the split placed before the `.ends` at `end`.
fn with_sources(mut lines: Vec<String>, end: usize, net: &str) -> String {
    lines.splice(end..end, [format!("{VOLTAGE_SOURCE} {net} {RETURN_NET} dc 0 ac 1"), format!("{CURRENT_SOURCE} 0 {net} dc 0 ac 0")]);
    lines.join("\n") + "\n"
}

/// The deck of the two AC runs on the split cells, with the AZ phase held, writing `DATA`.
pub fn deck(header: &Path, cells: &Path, probe: &Probe) -> String {
    let inside: String = std::iter::once("xdut".to_string()).chain(probe.path.iter().cloned()).collect::<Vec<_>>().join(".");
    let (forward, back) = (format!("v({inside}.{})", probe.net.to_ascii_lowercase()), format!("v({inside}.{RETURN_NET})"));
    let (voltage, current) = (format!("{inside}.{}", VOLTAGE_SOURCE.to_ascii_lowercase()), format!("{inside}.{}", CURRENT_SOURCE.to_ascii_lowercase()));
    format!(
        "* azloop: return ratios of kedcol_cmp's auto-zero loop at INN, written by kedcol azloop
.include \"{header}\"
.include \"{cells}\"

* AZ phase held, VIN and VREF at 1.65 V
Xdut vdd 0 vin vref out pd az azb kedcol_cmp
Vdd vdd 0 {{vdd}}
Vref vref 0 1.65
Vin vin 0 1.65
Vpd pd 0 0
Vaz az 0 {{vdd}}
Vazb azb 0 0
Cload out 0 {{cload}}

.control
set num_threads=1

* voltage injection in series
ac dec 50 1 1G
let tv = -{back} / {forward}

* current injection into INN, the series source shorted
alter @v.{voltage}[acmag] = 0
alter @i.{current}[acmag] = 1
ac dec 50 1 1G
let returned = i(v.{voltage})
let ti = returned / (1 - returned)
let tv = ac1.tv

set wr_singlescale
set wr_vecnames
wrdata {DATA} tv ti
.endc
.end
",
        header = header.display(),
        cells = cells.display()
    )
}

/// One frequency of the two runs.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub f_hz: f64,
    pub tv: Complex,
    pub ti: Complex,
}

/// Reads the file that the deck's wrdata wrote: a header naming frequency, tv and ti, then five numbers a line.
pub fn parse(text: &str, source: &str) -> Result<Vec<Sample>, String> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let header: Vec<&str> = lines.next().ok_or_else(|| format!("{source} is empty"))?.split_whitespace().collect();
    if header != ["frequency", "tv", "tv", "ti", "ti"] {
        return Err(format!("{source}: header {header:?}, not frequency, tv and ti"));
    }
    let mut samples: Vec<Sample> = Vec::new();
    for (k, line) in lines.enumerate() {
        let garbled = || format!("{source}: line {} is garbled: {line:?}", k + 2);
        let numbers: Vec<f64> = line.split_whitespace().map(|w| w.parse::<f64>().map_err(|_| garbled())).collect::<Result<_, _>>()?;
        if numbers.len() != 5 || numbers.iter().any(|x| !x.is_finite()) {
            return Err(garbled());
        }
        let sample = Sample { f_hz: numbers[0], tv: Complex(numbers[1], numbers[2]), ti: Complex(numbers[3], numbers[4]) };
        if samples.last().is_some_and(|last| !(sample.f_hz > last.f_hz)) || !(sample.f_hz > 0.0) {
            return Err(format!("{source}: line {}: frequency {} Hz does not rise", k + 2, sample.f_hz));
        }
        samples.push(sample);
    }
    if samples.len() < 2 {
        return Err(format!("{source}: {} frequencies, too few for a crossing", samples.len()));
    }
    Ok(samples)
}

/// Middlebrook's loop gain from the voltage and current return ratios.
pub fn loop_gain(tv: Complex, ti: Complex) -> Complex {
    let one = Complex(1.0, 0.0);
    tv.mul(ti).sub(one).div(tv.add(ti).add(Complex(2.0, 0.0)))
}

/// The loop's gain at the lowest frequency, its unity crossing and the phase margin there.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Margin {
    pub gain_db: f64,
    pub crossing_hz: f64,
    pub pm_deg: f64,
}

/// The first fall of |T| through 1, linear in log f, and 180 degrees plus T's phase there, unwrapped from the lowest
/// frequency. A loop whose gain starts below 1, never falls through it, or starts with a phase farther than 90
/// degrees from 0 (positive feedback) has no margin.
pub fn margin(samples: &[Sample]) -> Result<Margin, String> {
    let t: Vec<Complex> = samples.iter().map(|s| loop_gain(s.tv, s.ti)).collect();
    if t.iter().any(|x| !(x.0.is_finite() && x.1.is_finite())) {
        return Err("the loop gain is not a number at some frequency".into());
    }
    let first = t.first().ok_or("no frequencies")?;
    let gain_db = 20.0 * first.abs().log10();
    if !(first.abs() > 1.0) {
        return Err(format!("the loop gain is {gain_db:.2} dB at {} Hz, below 1 from the start, so it has no unity crossing", samples[0].f_hz));
    }
    if first.arg().to_degrees().abs() > 90.0 {
        return Err(format!("the loop gain's phase is {:.1} deg at {} Hz, so the loop is not negative feedback", first.arg().to_degrees(), samples[0].f_hz));
    }
    let mut phase = first.arg();
    for k in 1..t.len() {
        let mut step = t[k].arg() - t[k - 1].arg();
        while step > std::f64::consts::PI {
            step -= 2.0 * std::f64::consts::PI;
        }
        while step < -std::f64::consts::PI {
            step += 2.0 * std::f64::consts::PI;
        }
        if t[k].abs() < 1.0 {
            let (a, b) = (t[k - 1].abs().log10(), t[k].abs().log10());
            let x = a / (a - b);
            let (fa, fb) = (samples[k - 1].f_hz.log10(), samples[k].f_hz.log10());
            let crossing_hz = 10f64.powf(fa + x * (fb - fa));
            let pm_deg = 180.0 + (phase + x * step).to_degrees();
            return Ok(Margin { gain_db, crossing_hz, pm_deg });
        }
        phase += step;
    }
    let last = samples.last().map(|s| s.f_hz).unwrap_or(0.0);
    Err(format!("the loop gain does not fall through 1 up to {last} Hz"))
}

/// The whole bench in `dir`: the split copy of `netlist`, the deck on `header`, ngspice, and the margin.
pub fn run(header: &Path, netlist: &Path, dir: &Path) -> Result<Margin, String> {
    let text = fs::read_to_string(netlist).map_err(|e| format!("cannot read the netlist {}: {e}", netlist.display()))?;
    let (cells, probe) = split(&text, &S1, TOP, &netlist.display().to_string())?;
    let header = fs::canonicalize(header).map_err(|e| format!("the header {} is missing ({e})", header.display()))?;
    fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    let dir = fs::canonicalize(dir).map_err(|e| format!("cannot find {}: {e}", dir.display()))?;
    let cells_path = dir.join("azloop_cells.spice");
    fs::write(&cells_path, cells).map_err(|e| format!("cannot write {}: {e}", cells_path.display()))?;
    let data = dir.join(DATA);
    if data.exists() {
        fs::remove_file(&data).map_err(|e| format!("cannot remove the old {}: {e}", data.display()))?;
    }
    let output = ngspice::run(&dir, "azloop.sp", &deck(&header, &cells_path, &probe)).map_err(|e| {
        let stderr = fs::read_to_string(dir.join("azloop.err")).unwrap_or_default();
        match bench::voided(&stderr) {
            Some(line) => format!("{e}: {line}"),
            None => e,
        }
    })?;
    if let Some(line) = bench::voided(&output) {
        return Err(format!("the run is void: {line}"));
    }
    let written = fs::read_to_string(&data).map_err(|e| format!("ngspice wrote no {} ({e})", data.display()))?;
    margin(&parse(&written, &data.display().to_string())?)
}

#[cfg(test)]
mod tests {
    use super::*;

    const COLUMN: &str = "* x\n.subckt kedcol_tg VDD VSS A B PH PHB\nXMN B PH A VSS nfet w=2 l=1 m=2\n.ends kedcol_tg\n\
                          .subckt kedcol_col VDD VSS VIN VREF OUT\nXCS INN plate mim w=7 l=7 m=10\n\
                          XS1 VDD VSS OUT INN zero zero_b kedcol_tg\nXS2 VDD VSS plate VREF zero zero_b kedcol_tg\n.ends kedcol_col\n\
                          .subckt kedcol_cmp VDD VSS VIN VREF OUT\nXBIAS VDD VSS x kedcol_bias\nXCOL VDD VSS VIN VREF OUT kedcol_col\n.ends kedcol_cmp\n";

    #[test]
    fn split_moves_s1_alone_and_places_the_sources() {
        let (text, probe) = split(COLUMN, &S1, TOP, "x").expect("the column splits");
        assert_eq!(probe, Probe { path: vec!["xcol".to_string()], net: "INN".to_string() });
        assert!(text.contains("XS1 VDD VSS OUT inn_s1 zero zero_b kedcol_tg\n"), "{text}");
        assert!(text.contains("XCS INN plate mim w=7 l=7 m=10\n") && text.contains("XS2 VDD VSS plate VREF"), "{text}");
        assert!(text.contains("Vazloop INN inn_s1 dc 0 ac 1\nIazloop 0 INN dc 0 ac 0\n.ends kedcol_col"), "{text}");
        assert!(text.contains("XMN B PH A VSS nfet"), "kedcol_tg changed:\n{text}");
    }

    #[test]
    fn split_of_a_switch_flattened_by_name_moves_each_device_on_the_net() {
        let flat = "* flat\n.subckt kedcol_cmp VDD VSS VIN VREF OUT\nXS1/XMN INN XCOL/zero OUT VSS nfet w=2\n\
                    XS1/XMP inn\n+ XCOL/zero_b OUT VDD pfet w=2\nXS1/XMNDB INN zb INN VSS nfet\nXM1 load INN tail VSS nfet\n\
                    C5 INN VSS 1f\n.ends kedcol_cmp\n";
        let at = Split { cell: "kedcol_cmp", instance: "XCMP", switch: "XS1", net: "INN" };
        let (text, probe) = split(flat, &at, TOP, "flat").expect("the flat cell splits");
        assert!(probe.path.is_empty());
        assert!(text.contains("XS1/XMN inn_s1 XCOL/zero OUT VSS nfet w=2\n"), "{text}");
        assert!(text.contains("XS1/XMP inn_s1 XCOL/zero_b OUT VDD pfet w=2\n"), "{text}");
        assert!(text.contains("XS1/XMNDB inn_s1 zb inn_s1 VSS nfet\n"), "{text}");
        assert!(text.contains("XM1 load INN tail VSS nfet\n") && text.contains("C5 INN VSS 1f\n"), "{text}");
    }

    #[test]
    fn split_without_the_switch_on_the_net_fails() {
        let moved = COLUMN.replace("XS1 VDD VSS OUT INN", "XS1 VDD VSS OUT INX");
        assert!(split(&moved, &S1, TOP, "x").unwrap_err().contains("no terminal of XS1 on INN found in kedcol_col"));
        let renamed = COLUMN.replace("XS1 ", "XS9 ");
        assert!(split(&renamed, &S1, TOP, "x").unwrap_err().contains("no terminal of XS1"));
        assert!(split(&COLUMN.replace("kedcol_col", "kedcol_cox"), &S1, TOP, "x").unwrap_err().contains("neither a subcircuit kedcol_col nor a net xcol_inn"));
        let clash = COLUMN.replace("XCS INN plate", "XCS INN inn_s1");
        assert!(split(&clash, &S1, TOP, "x").unwrap_err().contains("already has a net inn_s1"));
        let orphan = COLUMN.replace("XCOL VDD VSS VIN VREF OUT kedcol_col", "XCOL VDD VSS VIN VREF OUT kedcol_other");
        assert!(split(&orphan, &S1, TOP, "x").unwrap_err().contains("not instantiated below kedcol_cmp"));
    }

    const FLAT: &str = "* x\n.subckt kedcol_cmp VDD VSS VIN VREF OUT PD AZ AZB\n\
                        X0 xcol_inn xcol_zero OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 w=2 l=1\n\
                        X1 OUT xcol_zero_b\n+ xcol_inn VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1\n\
                        X2 xcol_inn xcol_zero_b xcol_inn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n\
                        X3 xcol_xcore_load xcol_inn xcol_xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n\
                        X4 xcol_inn xcol_plate sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n\
                        X5 OUT xcol_zero_b OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n\
                        Cw0 xcol_inn VSS 2.6e-15\nCw1 OUT xcol_inn 4e-16\n.ends kedcol_cmp\n";

    #[test]
    fn split_of_a_flat_cmp_moves_the_diffusions_on_the_columns_inn() {
        let (text, probe) = split(FLAT, &S1, TOP, "flat").expect("the flat comparator splits");
        assert_eq!(probe, Probe { path: Vec::new(), net: "xcol_inn".to_string() });
        assert!(text.contains("X0 inn_s1 xcol_zero OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 w=2 l=1\n"), "{text}");
        assert!(text.contains("X1 OUT xcol_zero_b inn_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1\n"), "{text}");
        assert!(text.contains("X2 inn_s1 xcol_zero_b inn_s1 VSS"), "{text}");
        assert!(text.contains("X3 xcol_xcore_load xcol_inn xcol_xcore_tail VSS"), "the gate moved:\n{text}");
        assert!(text.contains("X4 xcol_inn xcol_plate sky130_fd_pr__cap_mim_m3_1"), "the MiM moved:\n{text}");
        assert!(text.contains("X5 OUT xcol_zero_b OUT VSS"), "{text}");
        assert!(text.contains("Cw0 xcol_inn VSS 2.6e-15\nCw1 OUT xcol_inn 4e-16\n"), "a wiring capacitor moved:\n{text}");
        assert!(text.contains("Vazloop xcol_inn inn_s1 dc 0 ac 1\nIazloop 0 xcol_inn dc 0 ac 0\n.ends kedcol_cmp"), "{text}");
        assert_eq!(text.matches("inn_s1").count(), 5, "{text}");
    }

    #[test]
    fn split_of_a_flat_cmp_without_the_net_or_its_diffusion_fails() {
        let elsewhere = FLAT.replace("xcol_inn", "xcol_inx");
        assert!(split(&elsewhere, &S1, TOP, "x").unwrap_err().contains("x has neither a subcircuit kedcol_col nor a net xcol_inn in kedcol_cmp"));
        let gates_only: String = FLAT.lines().filter(|l| !["X0 ", "X1 ", "+ ", "X2 "].iter().any(|p| l.starts_with(p))).map(|l| format!("{l}\n")).collect();
        assert!(split(&gates_only, &S1, TOP, "x").unwrap_err().contains("no transistor in kedcol_cmp has its drain or source on xcol_inn"));
        let other = FLAT.replace("kedcol_cmp", "kedcol_amp");
        assert!(split(&other, &S1, TOP, "x").unwrap_err().contains("neither a subcircuit kedcol_col nor a subcircuit kedcol_cmp"));
        assert!(split(&FLAT.replace("xcol_plate", "inn_s1"), &S1, TOP, "x").unwrap_err().contains("already has a net inn_s1"));
        assert!(split(&FLAT.replace(".ends kedcol_cmp", ""), &S1, TOP, "x").unwrap_err().contains("kedcol_cmp has no .ends"));
        assert!(split("", &S1, TOP, "x").is_err());
    }

    #[test]
    fn garbled_lines_do_not_stop_the_flat_split() {
        let garbled = "X9\nX10 xcol_inn\nX11 = w=2\nCw9\n.subckt\nX12 xcol_inn xcol_zero sky130_fd_pr__nfet_g5v0d10v5\n";
        let (text, _) = split(&format!("+ x\n{}", FLAT.replace("Cw0", &format!("{garbled}Cw0"))), &S1, TOP, "x").expect("the split passes over them");
        assert!(text.starts_with("+ x\n") && text.contains(garbled) && text.contains("X0 inn_s1 xcol_zero"), "{text}");
        for cut in 0..FLAT.len() {
            let _ = split(&FLAT[..cut], &S1, TOP, "x");
        }
    }

    #[test]
    fn deck_probes_the_flat_net_at_the_top() {
        let flat = deck(Path::new("h"), Path::new("c"), &Probe { path: Vec::new(), net: "xcol_inn".into() });
        assert!(flat.contains("let tv = -v(xdut.inn_s1) / v(xdut.xcol_inn)\n"), "{flat}");
        assert!(flat.contains("alter @v.xdut.vazloop[acmag] = 0\nalter @i.xdut.iazloop[acmag] = 1\n"), "{flat}");
        assert!(flat.contains("let returned = i(v.xdut.vazloop)\n"), "{flat}");
        let cell = deck(Path::new("h"), Path::new("c"), &Probe { path: vec!["xcol".into()], net: "INN".into() });
        assert!(cell.contains("let tv = -v(xdut.xcol.inn_s1) / v(xdut.xcol.inn)\n"), "{cell}");
    }

    #[test]
    fn s1_names_the_column_as_the_description_does() {
        let cmp = crate::describe::cmp::cmp(crate::config::Unit { w_nm: 2000, l_nm: 1000 });
        assert!(cmp.instances.iter().any(|i| i.name == S1.instance && i.cell == S1.cell), "{:?}", cmp.instances);
        assert_eq!(S1.flat_net(), "xcol_inn");
    }

    /// A two-pole loop, T = A / ((1 + s/p1)(1 + s/p2)), with Ti far larger than Tv so that T = Tv nearly.
    fn two_pole(f_hz: f64) -> Complex {
        let s = Complex(0.0, f_hz);
        let one = Complex(1.0, 0.0);
        Complex(1e4, 0.0).div(one.add(s.div(Complex(1e3, 0.0))).mul(one.add(s.div(Complex(20e6, 0.0)))))
    }

    fn samples(t: impl Fn(f64) -> Complex) -> Vec<Sample> {
        (0..=450).map(|k| 10f64.powf(k as f64 / 50.0)).map(|f| Sample { f_hz: f, tv: t(f), ti: Complex(1e12, 0.0) }).collect()
    }

    #[test]
    fn margin_of_a_two_pole_loop_is_the_hand_value() {
        // |T| = 1 where (f/p1)^2 (1 + (f/p2)^2) = 1e8 nearly, by bisection
        let (mut lo, mut hi) = (1e3f64, 1e9f64);
        for _ in 0..200 {
            let mid = (lo * hi).sqrt();
            if two_pole(mid).abs() > 1.0 {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        let pm = 180.0 - (lo / 1e3).atan().to_degrees() - (lo / 20e6).atan().to_degrees();
        let got = margin(&samples(two_pole)).expect("a crossing");
        assert!((got.crossing_hz / lo - 1.0).abs() < 0.005, "crossing {} Hz against {lo} Hz", got.crossing_hz);
        assert!((got.pm_deg - pm).abs() < 0.1, "margin {} deg against {pm} deg", got.pm_deg);
        assert!((got.gain_db - 80.0).abs() < 0.01, "{}", got.gain_db);
    }

    #[test]
    fn double_injection_recovers_a_loaded_loop() {
        // Source G behind Zr into a load Zf: Tv = G + Zr/Zf, Ti = (1 + G) Zf/Zr, and T = G Zf/(Zf + Zr).
        let (g, zr, zf) = (Complex(50.0, -20.0), Complex(3.0, 1.0), Complex(2.0, -7.0));
        let one = Complex(1.0, 0.0);
        let tv = g.add(zr.div(zf));
        let ti = one.add(g).mul(zf).div(zr);
        let t = g.mul(zf).div(zf.add(zr));
        let got = loop_gain(tv, ti);
        assert!(got.sub(t).abs() < 1e-9 * t.abs(), "{got:?} against {t:?}");
    }

    #[test]
    fn no_crossing_or_a_positive_loop_fails() {
        let low = |f: f64| two_pole(f).mul(Complex(1e-5, 0.0));
        assert!(margin(&samples(low)).unwrap_err().contains("below 1 from the start"));
        let flat = |_: f64| Complex(10.0, 0.0);
        assert!(margin(&samples(flat)).unwrap_err().contains("does not fall through 1"));
        let inverted = |f: f64| two_pole(f).mul(Complex(-1.0, 0.0));
        assert!(margin(&samples(inverted)).unwrap_err().contains("not negative feedback"));
    }

    #[test]
    fn margin_just_either_side_of_a_limit_reads_as_such() {
        // One pole and a delay set to give 45 deg +- 0.05 deg at the crossing of 1 MHz
        let loop_with = |pm: f64| {
            move |f: f64| {
                let one_pole = Complex(0.0, -1e6 / f);
                let delay = (90.0 - pm).to_radians() * f / 1e6;
                one_pole.mul(Complex(delay.cos(), -delay.sin()))
            }
        };
        for pm in [44.95, 45.05] {
            let got = margin(&samples(loop_with(pm))).unwrap();
            assert!((got.pm_deg - pm).abs() < 0.02, "{} against {pm}", got.pm_deg);
        }
    }

    #[test]
    fn parse_refuses_missing_and_garbled_data() {
        let good = "frequency tv tv ti ti\n1 10 0 1e9 0\n2 5 -1 1e9 0\n";
        assert_eq!(parse(good, "x").map(|s| s.len()), Ok(2));
        assert!(parse("", "x").unwrap_err().contains("empty"));
        assert!(parse("frequency tv tv\n1 10 0\n2 5 0\n", "x").unwrap_err().contains("header"));
        assert!(parse("frequency tv tv ti ti\n1 10 0 1e9\n2 5 -1 1e9 0\n", "x").unwrap_err().contains("line 2 is garbled"));
        assert!(parse("frequency tv tv ti ti\n1 10 0 1e9 0\n2 5 -1x 1e9 0\n", "x").unwrap_err().contains("line 3 is garbled"));
        assert!(parse("frequency tv tv ti ti\n1 nan 0 1e9 0\n2 5 -1 1e9 0\n", "x").unwrap_err().contains("garbled"));
        assert!(parse("frequency tv tv ti ti\n2 10 0 1e9 0\n1 5 -1 1e9 0\n", "x").unwrap_err().contains("does not rise"));
        assert!(parse("frequency tv tv ti ti\n1 10 0 1e9 0\n", "x").unwrap_err().contains("too few"));
    }
}
