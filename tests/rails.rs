//! The rails of kedcol_bank16: the tiler's drop by hand, a narrowed rail, and the bank extracted with resistance.

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;

use kedcol::config;
use kedcol::describe::Placement;
use kedcol::layout::bank::{self, DrawnBank};
use kedcol::layout::geometry::Rect;
use kedcol::layout::router;
use kedcol::rails::{self, RailDrop};
use kedcol::sizing::{Prediction, Sizing};
use kedcol::spec::{Corner, Spec};
use kedcol::tech;

mod common;
use common::{case, read, Scratch};

const CORNER: &str = "ff_85";

/// The column read as near: the one nearest a pin, with no bias strip between, and the least drop by the tiler.
const NEAR: usize = 15;

/// How far the extracted bank's figure may be from the tiler's, as a fraction of the tiler's.
const TOLERANCE: f64 = 0.25;

/// The bank of 16 columns as the tiler draws it, with its sizing and the specification.
struct Bank {
    drawn: DrawnBank,
    sizing: Sizing,
    spec: Spec,
}

fn bank16() -> Bank {
    let design = config::load(&case("pass_columns_16.toml")).unwrap_or_else(|e| panic!("{e}"));
    let spec = kedcol::spec::embedded().unwrap_or_else(|e| panic!("{e}"));
    let fit = kedcol::fit::embedded().unwrap_or_else(|e| panic!("{e}"));
    let sizing = kedcol::sizing::size(&design, &fit, &spec).unwrap_or_else(|e| panic!("{e}"));
    let cells = kedcol::build::described(&design, &sizing);
    let cell = cells.iter().find(|c| matches!(c.placement, Placement::Bank { .. })).expect("a bank in the description");
    let Placement::Bank { pitch_nm, lines } = &cell.placement else { unreachable!() };
    let drawn = bank::bank(&tech::sky130(), cell, &cells, *pitch_nm, lines).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(drawn.columns.len(), 16, "{} has {} columns", cell.name, drawn.columns.len());
    Bank { drawn, sizing, spec }
}

impl Bank {
    fn corner(&self, name: &str) -> &Corner {
        self.spec.corners.iter().find(|c| c.name == name).unwrap_or_else(|| panic!("the specification has no corner {name}"))
    }
    fn prediction(&self, name: &str) -> &Prediction {
        self.sizing.corners.iter().find(|p| p.corner == name).unwrap_or_else(|| panic!("the sizing has no corner {name}"))
    }
    fn currents_a(&self, corner: &str) -> (f64, f64) {
        rails::currents_a(self.prediction(corner))
    }
    /// The tiler's drop of `net` at every column, in volts, fed at both ends.
    fn tiler_v(&self, net: &str, mohm: &tech::SupplyMohm, corner: &str) -> Vec<f64> {
        let (column_a, bias_a) = self.currents_a(corner);
        let pins = [self.drawn.outline.x0, self.drawn.outline.x1];
        rails::column_drops(&self.drawn, net, mohm, &pins, column_a, bias_a).unwrap_or_else(|e| panic!("{e}"))
    }
}

// The ladder by hand

/// The total width of a rail that is uniform along the bank, in nm: each band of height covered by its pieces from
/// one end of the bank to the other, the bands apart in height. Anything else is an error naming the band.
fn uniform_width_nm(pieces: &[Rect], from: i64, to: i64) -> Result<i64, String> {
    let mut bands: BTreeMap<(i64, i64), Vec<(i64, i64)>> = BTreeMap::new();
    for p in pieces {
        bands.entry((p.y0, p.y1)).or_default().push((p.x0, p.x1));
    }
    if bands.is_empty() {
        return Err("no rail pieces".into());
    }
    let mut below = i64::MIN;
    for (&(y0, y1), spans) in &mut bands {
        if y0 < below {
            return Err(format!("the band at y = {y0} nm overlaps the one below"));
        }
        below = y1;
        spans.sort_unstable();
        let mut reach = from;
        for &(x0, x1) in spans.iter() {
            if x0 > reach {
                return Err(format!("the band at y = {y0} nm is open from x = {reach} to {x0} nm"));
            }
            reach = reach.max(x1);
        }
        if reach < to || spans[0].0 > from {
            return Err(format!("the band at y = {y0} nm does not run from x = {from} to {to} nm"));
        }
    }
    Ok(bands.keys().map(|(y0, y1)| y1 - y0).sum())
}

/// The rail's rise at each of `at` along a uniform conductor of `length` held at 0 V at both ends, `ohm_per_nm`
/// along it, with each tap's current drawn at its x: the sum of I rho min(xj, xk) (L - max(xj, xk)) / L.
fn ladder_v(length: i64, ohm_per_nm: f64, taps: &[(i64, f64)], at: &[i64]) -> Vec<f64> {
    let l = length as f64;
    at.iter()
        .map(|&xj| taps.iter().map(|&(xk, amperes)| amperes * ohm_per_nm * xj.min(xk) as f64 * (l - xj.max(xk) as f64) / l).sum())
        .collect()
}

/// The column of the largest drop, the first of equals.
fn worst_column(drops: &[f64]) -> usize {
    (0..drops.len()).fold(0, |best, k| if drops[k] > drops[best] { k } else { best })
}

/// How far `got` is from `want`, as a fraction of `want`.
fn off(got: f64, want: f64) -> f64 {
    (got / want - 1.0).abs()
}

/// The foot line alone against the ladder by hand; the tiler's rail, with the upper line joined through its risers,
/// between that and the two lines tied at every riser.
#[test]
fn the_tilers_drop_is_the_ladder_by_hand() {
    let bank = bank16();
    let mohm = rails::supply_mohm(bank.corner(CORNER)).unwrap_or_else(|e| panic!("{e}"));
    let sheet = mohm.met4_sheet / 1e3;
    let (x0, x1) = (bank.drawn.outline.x0, bank.drawn.outline.x1);
    let (column_a, bias_a) = bank.currents_a(CORNER);

    for net in bank::FED_AT_BOTH_ENDS {
        let foot = bank::foot_rail(&bank.drawn, net);
        let width = uniform_width_nm(&foot, x0, x1).unwrap_or_else(|e| panic!("{net}: {e}"));
        assert_eq!(width, router::foot(&tech::sky130()).supply_height, "{net}: the foot line is not one supply line wide");

        // Each part's current split over its vias on the foot line
        let (mut taps, mut owner) = (Vec::new(), Vec::new());
        for (k, xs) in bank.drawn.supply_taps[net].iter().enumerate() {
            assert!(!xs.is_empty(), "{net}: part {k} has no via on the line");
            let amperes = if k == 0 { bias_a } else { column_a };
            for x in xs {
                taps.push(rails::Tap { x: *x, current_a: amperes / xs.len() as f64 });
                owner.push(k);
            }
        }
        let per_column = |by_tap: &[f64]| {
            let mut worst = vec![f64::MIN; bank.drawn.columns.len()];
            for (v, k) in by_tap.iter().zip(&owner).filter(|(_, k)| **k > 0) {
                worst[k - 1] = worst[k - 1].max(*v);
            }
            worst
        };
        let at: Vec<i64> = taps.iter().map(|t| t.x - x0).collect();
        let hand = per_column(&ladder_v(x1 - x0, sheet / width as f64, &taps.iter().map(|t| (t.x - x0, t.current_a)).collect::<Vec<_>>(), &at));
        let alone = per_column(&rails::drops(&foot, sheet, &[x0, x1], &taps).unwrap_or_else(|e| panic!("{e}")));
        for (k, (h, a)) in hand.iter().zip(&alone).enumerate() {
            assert!(off(*a, *h) < 0.01, "{net} column {k}: the foot line alone {:.4} mV against {:.4} mV by hand", a * 1e3, h * 1e3);
        }

        // The upper line tied at every riser
        let upper = bank::upper_rail(&bank.drawn, net);
        let ties: Vec<rails::Join> = bank.drawn.rungs[net].iter().map(|r| rails::Join { from: (0, r.x), to: (1, r.x), ohm: 1e-9 }).collect();
        let pins = [(0, x0), (0, x1)];
        let on_foot: Vec<(usize, rails::Tap)> = taps.iter().map(|t| (0, *t)).collect();
        let tied = per_column(&rails::solve(&[foot.clone(), upper], sheet, &ties, &pins, &on_foot).unwrap_or_else(|e| panic!("{e}")));
        let tiler = bank.tiler_v(net, &mohm, CORNER);
        for k in 0..tiler.len() {
            assert!(tied[k] < tiler[k] && tiler[k] < alone[k], "{net} column {k}: {:.4} mV not between {:.4} and {:.4} mV", tiler[k] * 1e3, tied[k] * 1e3, alone[k] * 1e3);
        }

        // The report's worst column and drop
        let drops = rails::bank_drops(&bank.drawn, &bank.spec.corners, &bank.sizing.corners).unwrap_or_else(|e| panic!("{e}"));
        let reported = drops.iter().find(|d| d.net == net && d.corner == CORNER).expect("a drop of the rail at the corner");
        let column = worst_column(&tiler);
        println!("{net} at {CORNER}: column {column}: the foot line {:.4} mV (by hand {:.4}), tied {:.4}, the tiler {:.4}", alone[column] * 1e3, hand[column] * 1e3, tied[column] * 1e3, tiler[column] * 1e3);
        assert_eq!(reported.column, column, "{net}: the report's worst column against the tiler's rail");
        assert!(off(reported.drop_mv, tiler[column] * 1e3) < 1e-9, "{net}: the report's {} mV against {} mV", reported.drop_mv, tiler[column] * 1e3);
    }
}

#[test]
fn a_rail_that_is_not_uniform_is_found() {
    let line = |x0: i64, x1: i64, y0: i64| Rect::new(x0, y0, x1, y0 + 1_000);
    assert_eq!(uniform_width_nm(&[line(0, 60, 0), line(40, 100, 0), line(0, 100, 5_000)], 0, 100), Ok(2_000));
    assert!(uniform_width_nm(&[line(0, 40, 0), line(60, 100, 0)], 0, 100).unwrap_err().contains("open from x = 40 to 60"));
    assert!(uniform_width_nm(&[line(0, 99, 0)], 0, 100).unwrap_err().contains("does not run"));
    assert!(uniform_width_nm(&[line(1, 100, 0)], 0, 100).unwrap_err().contains("open from x = 0 to 1"));
    assert!(uniform_width_nm(&[line(0, 100, 0), line(0, 100, 500)], 0, 100).unwrap_err().contains("overlaps"));
    assert!(uniform_width_nm(&[], 0, 100).is_err());
}

#[test]
fn the_ladder_by_hand_matches_known_cases() {
    // A tap in the middle of 100 um of 0.05 ohm a um, 1 mA: a quarter of 5 mV
    let v = ladder_v(100_000, 0.05e-3, &[(50_000, 1e-3)], &[50_000, 25_000]);
    assert!((v[0] - 1.25e-3).abs() < 1e-12 && (v[1] - 0.625e-3).abs() < 1e-12, "{v:?}");
    // Taps add
    let two = ladder_v(100_000, 0.05e-3, &[(50_000, 1e-3), (50_000, 1e-3)], &[50_000]);
    assert!((two[0] - 2.5e-3).abs() < 1e-12, "{two:?}");
}

// The tiler's refusal of a narrowed rail

/// The bank with the lines of `nets` narrowed to `height_nm`, each from its lower edge. The drop reads the lines
/// alone, so the drawing is left out.
fn narrowed(bank: &DrawnBank, nets: &[&str], height_nm: i64) -> DrawnBank {
    let lines = bank
        .lines
        .iter()
        .map(|l| {
            let mut l = l.clone();
            if nets.contains(&l.net.as_str()) && l.layer == bank::RAIL_LAYER {
                l.rect = Rect::new(l.rect.x0, l.rect.y0, l.rect.x1, l.rect.y0 + height_nm);
            }
            l
        })
        .collect();
    DrawnBank {
        layout: kedcol::layout::floorplan::Layout { top: bank.layout.top.clone(), cells: BTreeMap::new() },
        lines,
        bias: bank.bias,
        columns: bank.columns.clone(),
        outline: bank.outline,
        supply_taps: bank.supply_taps.clone(),
        rungs: bank.rungs.clone(),
    }
}

fn drops_of(bank: &Bank, drawn: &DrawnBank) -> Vec<RailDrop> {
    rails::bank_drops(drawn, &bank.spec.corners, &bank.sizing.corners).unwrap_or_else(|e| panic!("{e}"))
}

/// The lines narrowed until the worst drop is just past 5 mV are refused, naming the rail, the corner and the drop; 1
/// nm wider they pass. Narrowing one rail alone names that rail, in either order.
#[test]
fn a_rail_narrowed_just_past_the_bound_is_refused() {
    let bank = bank16();
    let drops = drops_of(&bank, &bank.drawn);
    let worst = rails::worst(&drops).expect("a worst rail").clone();
    rails::check("kedcol_bank16", &drops).unwrap_or_else(|e| panic!("the bank as drawn is refused: {e}"));

    // The highest lines that drop past the bound, by bisection
    let past = |height: i64| rails::worst(&drops_of(&bank, &narrowed(&bank.drawn, &bank::FED_AT_BOTH_ENDS, height))).unwrap().drop_mv > rails::DROP_MAX_MV;
    let (mut low, mut high) = (1, router::foot(&tech::sky130()).supply_height);
    assert!(past(low) && !past(high), "the bound lies outside 1 nm to the drawn lines");
    for _ in 0..64 {
        if high - low <= 1 {
            break;
        }
        let middle = (low + high) / 2;
        if past(middle) {
            low = middle;
        } else {
            high = middle;
        }
    }
    let height = low;
    let refused = drops_of(&bank, &narrowed(&bank.drawn, &bank::FED_AT_BOTH_ENDS, height));
    let narrowest = rails::worst(&refused).unwrap();
    println!("lines {height} nm high: {} drops {:.4} mV at column {} at {}", narrowest.net, narrowest.drop_mv, narrowest.column, narrowest.corner);
    assert!(narrowest.drop_mv > rails::DROP_MAX_MV && narrowest.drop_mv < rails::DROP_MAX_MV + 0.05, "{narrowest:?} is not just past the bound");
    let error = rails::check("kedcol_bank16", &refused).expect_err("a drop past the bound passes");
    let says = format!("{} drops {:.2} mV at column {} at {}", narrowest.net, narrowest.drop_mv, narrowest.column, narrowest.corner);
    assert!(error.contains(&says) && error.contains(&worst.corner), "{error}");
    let wider = drops_of(&bank, &narrowed(&bank.drawn, &bank::FED_AT_BOTH_ENDS, height + 1));
    rails::check("kedcol_bank16", &wider).unwrap_or_else(|e| panic!("{} nm lines are refused: {e}", height + 1));

    for net in bank::FED_AT_BOTH_ENDS {
        let error = rails::check("kedcol_bank16", &drops_of(&bank, &narrowed(&bank.drawn, &[net], height))).expect_err("a narrowed rail passes");
        assert!(error.starts_with(&format!("kedcol_bank16: {net} drops ")), "{error}");
    }
}

// The bank extracted with wire resistance

/// An element line of a flat netlist that names a subcircuit: its name, its terminals and its model.
#[derive(Clone, Debug, PartialEq)]
struct Device {
    name: String,
    terminals: Vec<String>,
    model: String,
    line: String,
}

/// The ports of a flat netlist's one subcircuit, continuation lines and all, and every X line in it.
fn flat(text: &str, source: &str) -> Result<(Vec<String>, Vec<Device>), String> {
    let mut ports: Option<Vec<String>> = None;
    let mut devices = Vec::new();
    let mut in_header = false;
    for line in text.lines() {
        if let Some(more) = line.strip_prefix('+') {
            if !in_header {
                return Err(format!("{source}: a continued element line {line:?}"));
            }
            ports.as_mut().expect("a header").extend(more.split_whitespace().map(String::from));
            continue;
        }
        in_header = false;
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.to_ascii_lowercase().starts_with(".subckt") {
            if ports.is_some() {
                return Err(format!("{source}: more than one subcircuit"));
            }
            ports = Some(words.iter().skip(2).map(|w| w.to_string()).collect());
            in_header = true;
        } else if line.starts_with('X') {
            let model_at = words.iter().rposition(|w| !w.contains('=')).filter(|&at| at >= 3).ok_or_else(|| format!("{source}: garbled line {line:?}"))?;
            devices.push(Device {
                name: words[0].to_string(),
                terminals: words[1..model_at].iter().map(|w| w.to_string()).collect(),
                model: words[model_at].to_string(),
                line: line.to_string(),
            });
        }
    }
    let ports = ports.ok_or_else(|| format!("{source}: no subcircuit"))?;
    if devices.is_empty() {
        return Err(format!("{source}: no devices"));
    }
    Ok((ports, devices))
}

/// The column of a net of the flat bank: xcolK_..., VINK or OUTK.
fn column_of(net: &str) -> Option<usize> {
    let base = net.split("__").next().unwrap_or(net);
    let digits = |s: &str| -> Option<usize> {
        let end = s.find(|c: char| !c.is_ascii_digit()).unwrap_or(s.len());
        if end == 0 {
            return None;
        }
        s[..end].parse().ok()
    };
    if let Some(rest) = base.strip_prefix("xcol") {
        let k = digits(rest)?;
        return rest[k.to_string().len()..].starts_with('_').then_some(k);
    }
    for port in ["VIN", "OUT"] {
        if let Some(rest) = base.strip_prefix(port) {
            if !rest.is_empty() && rest.chars().all(|c| c.is_ascii_digit()) {
                return rest.parse().ok();
            }
        }
    }
    None
}

/// Whether a transistor of column `k` (drain, gate, source and body by signoff's net names) is one of its core's, which
/// meet the foot line: one on a net of the core, or on OUTk with its gate on a line of the bank (the sink and the
/// clamp) rather than on a phase of the column's switch logic.
fn in_core(terminals: &[String], k: usize) -> bool {
    let base = |t: &String| t.split("__").next().unwrap_or(t).to_string();
    let core = format!("xcol{k}_xcore_");
    let out = format!("OUT{k}");
    terminals[..3].iter().any(|t| base(t).starts_with(&core)) || (terminals[..3].iter().any(|t| base(t) == out) && !base(&terminals[1]).starts_with("xcol"))
}

/// Each column's rail pieces and supply devices in Magic's own netlist, by Magic's node names.
#[derive(Debug, Default, PartialEq)]
struct Column {
    /// The drains and sources of the column's core transistors on VDD and on VSS.
    vdd: std::collections::BTreeSet<String>,
    vss: std::collections::BTreeSet<String>,
    /// The column's transistors with one drain or source on VDD, which draw its current.
    supplied: Vec<Device>,
}

/// The two netlists of one extraction side by side: signoff's, with the schematic's net names, and Magic's own, with
/// every node of every wire. Returns the label that Magic gave each of signoff's ports, and each column.
fn columns(signoff_text: &str, magic_text: &str, count: usize) -> Result<(BTreeMap<String, String>, Vec<Column>), String> {
    let (ports, named) = flat(signoff_text, "signoff's netlist")?;
    let (labels, magic) = flat(magic_text, "Magic's netlist")?;
    if named.len() != magic.len() {
        return Err(format!("signoff's netlist has {} devices and Magic's {}", named.len(), magic.len()));
    }

    // Each of Magic's labels is one of signoff's ports, read off the devices' terminals
    let mut label_of: BTreeMap<String, String> = BTreeMap::new();
    for (n, m) in named.iter().zip(&magic) {
        if n.name != m.name || n.model != m.model || n.terminals.len() != m.terminals.len() {
            return Err(format!("the netlists differ at {}: {:?} against {:?}", n.name, n.line, m.line));
        }
        for (a, b) in n.terminals.iter().zip(&m.terminals) {
            let label = b.split('.').next().unwrap_or(b);
            if !labels.iter().any(|l| l == label) {
                continue;
            }
            let port = a.split("__").next().unwrap_or(a);
            let same = a == port && b == label || *a == format!("{port}__{}", b.replace('.', ""));
            if !same || !ports.iter().any(|p| p == port) {
                return Err(format!("{} of {}: {a} in signoff's netlist against {b} in Magic's", n.name, n.line));
            }
            if label_of.insert(port.to_string(), label.to_string()).is_some_and(|old| old != label) {
                return Err(format!("port {port} is on two of Magic's labels"));
            }
        }
    }
    let mapped: Vec<Option<&String>> = ports.iter().map(|p| label_of.get(p)).collect();
    if mapped.iter().zip(&labels).any(|(m, l)| *m != Some(l)) || labels.len() != ports.len() {
        return Err(format!("Magic's ports {labels:?} are not signoff's {ports:?} in order"));
    }
    let (vdd, vss) = (&label_of["VDD"], &label_of["VSS"]);
    let on = |node: &str, label: &str| node == label || node.strip_prefix(label).is_some_and(|rest| rest.starts_with('.'));

    // The columns' devices by the nets of their drain, gate and source
    let mut out: Vec<Column> = (0..count).map(|_| Column::default()).collect();
    for (n, m) in named.iter().zip(&magic) {
        if n.terminals.len() != 4 {
            continue;
        }
        let found: std::collections::BTreeSet<usize> = n.terminals[..3].iter().filter_map(|t| column_of(t)).collect();
        let k = match found.len() {
            0 => continue,
            1 => *found.iter().next().expect("one column"),
            _ => return Err(format!("{} is in columns {found:?}", n.name)),
        };
        let column = out.get_mut(k).ok_or_else(|| format!("{} is in column {k} of a bank of {count}", n.name))?;
        let (drain, source) = (&m.terminals[0], &m.terminals[2]);
        for node in [drain, source].into_iter().filter(|_| in_core(&n.terminals, k)) {
            if on(node, vdd) {
                column.vdd.insert(node.clone());
            }
            if on(node, vss) {
                column.vss.insert(node.clone());
            }
        }
        if on(drain, vdd) != on(source, vdd) {
            column.supplied.push(m.clone());
        }
    }
    for (k, column) in out.iter().enumerate() {
        if column.vdd.is_empty() || column.vss.is_empty() || column.supplied.is_empty() {
            return Err(format!("column {k} has {} VDD pieces, {} VSS pieces and {} supplied devices", column.vdd.len(), column.vss.len(), column.supplied.len()));
        }
        if (column.vdd.len(), column.vss.len(), column.supplied.len()) != (out[0].vdd.len(), out[0].vss.len(), out[0].supplied.len()) {
            return Err(format!("column {k} differs from column 0 in its rail pieces or supplied devices"));
        }
    }
    Ok((label_of, out))
}

/// Magic's unit of length in this extraction, in nm: signoff's script reads the GDS at a CIF scale of 0.005 um. The
/// drive points of VDD and VSS must land on the bank's left labels, which holds it to the drawn bank.
const MAGIC_UNIT_NM: i64 = 5;

/// The place of every node of `label`'s net in Magic's .res.ext, in nm.
fn nodes_of(res_ext: &str, label: &str) -> Result<BTreeMap<String, (i64, i64)>, String> {
    let mut out = BTreeMap::new();
    for line in res_ext.lines().filter(|l| l.starts_with("rnode ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let garbled = || format!("garbled .res.ext line {line:?}");
        let name = words.get(1).ok_or_else(garbled)?.trim_matches('"');
        if !(name == label || name.strip_prefix(label).is_some_and(|rest| rest.starts_with('.'))) {
            continue;
        }
        let x: i64 = words.get(4).and_then(|w| w.parse().ok()).ok_or_else(garbled)?;
        let y: i64 = words.get(5).and_then(|w| w.parse().ok()).ok_or_else(garbled)?;
        out.insert(name.to_string(), (x * MAGIC_UNIT_NM, y * MAGIC_UNIT_NM));
    }
    if out.is_empty() {
        return Err(format!("the .res.ext has no node of {label}"));
    }
    Ok(out)
}

/// One end of a rail: where its label is drawn and the line that carries the label.
#[derive(Clone, Copy, Debug, PartialEq)]
struct End {
    x: i64,
    y: i64,
    line: Rect,
}

/// The left and right labels of `net` in the drawn bank and the lines under them.
fn ends(drawn: &DrawnBank, net: &str) -> Result<(End, End), String> {
    let top = drawn.layout.cells.get(&drawn.layout.top).ok_or("the bank's drawing is missing")?;
    let labels: Vec<_> = top.labels.iter().filter(|l| l.text == net && l.layer == bank::RAIL_LAYER).collect();
    if labels.len() != 2 {
        return Err(format!("{net} has {} labels on the rail's layer, not two", labels.len()));
    }
    let end = |x: i64, y: i64| -> Result<End, String> {
        let line = bank::rail(drawn, net, bank::RAIL_LAYER)
            .into_iter()
            .find(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
            .ok_or_else(|| format!("{net}'s label at ({x}, {y}) is on no line"))?;
        Ok(End { x, y, line })
    };
    let (left, right) = if labels[0].x < labels[1].x { (labels[0], labels[1]) } else { (labels[1], labels[0]) };
    Ok((end(left.x, left.y)?, end(right.x, right.y)?))
}

/// The node of a rail nearest its right label along the labelled line, and the line's resistance from the label to
/// it. Magic drives the net from its left label alone, so the right label is no node of the extraction.
fn right_end(nodes: &BTreeMap<String, (i64, i64)>, label: &str, left: &End, right: &End, sheet_ohm: f64, pitch_nm: i64) -> Result<(String, f64), String> {
    let drive = nodes.get(label).ok_or_else(|| format!("{label} has no drive point"))?;
    if *drive != (left.x, left.y) {
        return Err(format!("{label}'s drive point {drive:?} is not at its left label ({}, {})", left.x, left.y));
    }
    let line = right.line;
    let (name, (x, _)) = nodes
        .iter()
        .filter(|(_, &(x, y))| line.x0 <= x && x <= right.x && line.y0 <= y && y <= line.y1)
        .max_by_key(|(_, &(x, _))| x)
        .ok_or_else(|| format!("{label} has no node on the line under its right label"))?;
    if right.x - x > pitch_nm {
        return Err(format!("{label}'s last node on its right line is {} nm from the label", right.x - x));
    }
    Ok((name.clone(), sheet_ohm * (right.x - x) as f64 / line.height() as f64))
}

/// A node of Magic's netlist as ngspice can name it in a vector: a dot in a node's name reads as a path.
fn node_name(node: &str) -> String {
    node.replace('.', "_")
}

/// Magic's netlist as kedcol_bank16_fed: its nodes renamed for ngspice, its ports in signoff's order, and the
/// right ends of VDD and VSS on ports of their own through the line from each label.
fn fed(magic_text: &str, ports: &[String], label_of: &BTreeMap<String, String>, right: &[(String, f64); 2]) -> Result<String, String> {
    let mut out = String::from("* kedcol_bank16_fed: Magic's netlist of kedcol_bank16, written by tests/rails.rs, with the right ends of VDD and VSS as ports\n");
    let labels: Vec<String> = ports.iter().map(|p| label_of.get(p).map(|l| node_name(l)).ok_or_else(|| format!("port {p} has no label"))).collect::<Result<_, _>>()?;
    out += &format!(".subckt kedcol_bank16_fed {} VDD_RIGHT VSS_RIGHT\n", labels.join(" "));
    let (mut body, mut header) = (false, false);
    let mut renamed: BTreeMap<String, String> = BTreeMap::new();
    for line in magic_text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            (body, header) = (true, true);
            continue;
        }
        if line.starts_with('+') {
            if !header {
                return Err(format!("Magic's netlist: a continued element line {line:?}"));
            }
            continue;
        }
        header = false;
        if !body || line.starts_with('*') || line.trim().is_empty() {
            continue;
        }
        if lower.starts_with(".ends") {
            body = false;
            continue;
        }
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        let nodes = match line.chars().next() {
            Some('R') | Some('C') => 2,
            Some('X') => words.iter().rposition(|w| !w.contains('=')).unwrap_or(0).saturating_sub(1),
            _ => return Err(format!("Magic's netlist: unexpected line {line:?}")),
        };
        for word in words.iter_mut().skip(1).take(nodes) {
            let new = node_name(word);
            if renamed.insert(new.clone(), word.clone()).is_some_and(|old| old != *word) {
                return Err(format!("two of Magic's nodes become {new}"));
            }
            *word = new;
        }
        out += &words.join(" ");
        out.push('\n');
    }
    for ((node, ohm), port) in right.iter().zip(["VDD_RIGHT", "VSS_RIGHT"]) {
        if !renamed.contains_key(&node_name(node)) {
            return Err(format!("{node} is no node of Magic's netlist"));
        }
        out += &format!("R{} {} {port} {ohm:.6}\n", port.to_ascii_lowercase(), node_name(node));
    }
    out += ".ends kedcol_bank16_fed\n";
    Ok(out)
}

/// The lines that the deck's slots take: the vectors to save, and the readings of each column.
fn readings(columns: &[Column], instance: &str) -> (String, String) {
    let voltage = |node: &String| format!("v({instance}.{})", node_name(node));
    let current = |device: &Device| format!("@m.{instance}.{}.m{}[id]", device.name.to_ascii_lowercase(), device.model);
    let mut saved: Vec<String> = Vec::new();
    let mut read = String::new();
    for (k, column) in columns.iter().enumerate() {
        for (rail, pieces) in [("vdd", &column.vdd), ("vss", &column.vss)] {
            saved.extend(pieces.iter().map(voltage));
            let sum: Vec<String> = pieces.iter().map(voltage).collect();
            read += &format!("let {rail}_col{k} = ({}) / {}\n", sum.join(" + "), pieces.len());
            read += &format!("let {rail}_col{k}_v = {rail}_col{k}[last]\nprint {rail}_col{k}_v\n");
            read += &format!("let {rail}_col{k}_settled_v = {rail}_col{k}[settled]\nprint {rail}_col{k}_settled_v\n");
        }
        // ngspice gives [id] in the frame in which the device conducts, so its size is taken: each of these draws from VDD.
        saved.extend(column.supplied.iter().map(current));
        let sum: Vec<String> = column.supplied.iter().map(|d| format!("abs({})", current(d))).collect();
        read += &format!("let idd_col{k} = {}\nlet idd_col{k}_ua = 1e6 * idd_col{k}[last]\nprint idd_col{k}_ua\n", sum.join(" + "));
        read += &format!("let out_col{k}_v = v(out{k})[last]\nprint out_col{k}_v\n");
    }
    let save = saved.chunks(40).map(|chunk| format!("save {}\n", chunk.join(" "))).collect();
    (save, read)
}

/// (VDD - VSS) at the near column less that at the far one, in mV, from the printed readings; `settled` takes those
/// of t_settled.
fn simulated_mv(output: &str, near: usize, far: usize, settled: bool) -> Result<f64, String> {
    let at = if settled { "_settled" } else { "" };
    let supply = |k: usize| -> Result<f64, String> {
        Ok(kedcol::ngspice::value(output, &format!("vdd_col{k}{at}_v"))? - kedcol::ngspice::value(output, &format!("vss_col{k}{at}_v"))?)
    };
    Ok((supply(near)? - supply(far)?) * 1e3)
}

/// A simulated figure against the tiler's, within `fraction` of the tiler's.
fn agrees(simulated: f64, tiler: f64, fraction: f64) -> Result<(), String> {
    if !(simulated.is_finite() && tiler.is_finite() && tiler > 0.0) {
        return Err(format!("no figure to compare: simulated {simulated}, tiler {tiler}"));
    }
    let off = simulated / tiler - 1.0;
    if off.abs() > fraction {
        return Err(format!("simulated {simulated:.3} mV against the tiler's {tiler:.3} mV, {:+.1}%, beyond {:.0}%", off * 100.0, fraction * 100.0));
    }
    Ok(())
}

/// kedcol_bank16's views built in `scratch/build`, and signoff's extraction of it with wire resistance. Returns
/// signoff's netlist and Magic's netlist, .res.ext and .ext from signoff's work folder.
fn extracted_rc(scratch: &Scratch) -> [String; 4] {
    let kedcol = env!("CARGO_BIN_EXE_kedcol");
    let run = Command::new(kedcol).current_dir(&scratch.0).arg("build").arg(case("pass_columns_16.toml")).args(["--out", "build"]).output().unwrap_or_else(|e| panic!("cannot run {kedcol}: {e}"));
    assert!(run.status.success(), "kedcol build failed ({:?}): {}", run.status, String::from_utf8_lossy(&run.stderr));

    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    fs::create_dir_all(scratch.0.join("signoff")).expect("a scratch signoff folder");
    for (from, to) in [(root.join("signoff/kedcol.limits.toml"), "signoff/kedcol.limits.toml"), (case("rails_rc.toml"), "signoff/rails_rc.toml")] {
        fs::copy(&from, scratch.0.join(to)).unwrap_or_else(|e| panic!("cannot copy {}: {e}", from.display()));
    }
    let run = Command::new("signoff").current_dir(&scratch.0).args(["extract", "signoff/rails_rc.toml", "kedcol_bank16"]).output().unwrap_or_else(|e| panic!("cannot run signoff extract: {e}"));
    assert!(run.status.success(), "signoff extract kedcol_bank16 failed ({:?}): {}", run.status, String::from_utf8_lossy(&run.stderr));

    // Magic's own files are signoff's, in its work folder
    let work = scratch.0.join("build/signoff/kedcol.extract.kedcol_bank16/cells/kedcol_bank16/rc");
    [scratch.0.join("build/extracted/kedcol_bank16.spice"), work.join("flat.spice"), work.join("flat.res.ext"), work.join("flat.ext")].map(|p| read(&p))
}

/// The bank extracted with wire resistance, fed at both ends, with every column a follower of VREF: (VDD - VSS) at
/// the near column's core less that at the tiler's worst, against the tiler's figure for the same two columns with the
/// extraction's resistances and the sizing's currents. The core's devices are read, since they meet the foot line
/// where the tiler taps it; the switches and the logic sit on the upper line.
///
/// Signoff flattens the bank with one label for each port, the left one, so Magic drives VDD and VSS from their
/// left labels alone, and signoff's reduction of the network then removes the nodes near the right labels. The run
/// therefore takes Magic's own netlist from signoff's work folder, which keeps every node, and feeds each rail's right
/// end there. Each column's pieces are named by signoff's netlist, which lists the same devices in the same order.
#[test]
fn the_extracted_bank_drops_as_the_tiler_says_at_ff_85() {
    let bank = bank16();
    let scratch = Scratch::new("rails-bank16");
    let [signoff_text, magic_text, res_ext, ext] = extracted_rc(&scratch);

    // Magic's nominal style, whatever the corner
    assert!(ext.lines().any(|l| l.trim() == "style ngspice()"), "the extraction is not in Magic's nominal style ngspice()");
    let mohm = tech::SUPPLY_MOHM.iter().find(|(res, _)| *res == "typ").expect("the nominal resistances").1;
    let sheet = mohm.met4_sheet / 1e3;

    // Each column's pieces, and each rail's right end
    let (ports, _) = flat(&signoff_text, "signoff's netlist").unwrap_or_else(|e| panic!("{e}"));
    let (label_of, columns) = columns(&signoff_text, &magic_text, bank.drawn.columns.len()).unwrap_or_else(|e| panic!("{e}"));
    let pitch = bank.drawn.columns[1].x0 - bank.drawn.columns[0].x0;
    let right = bank::FED_AT_BOTH_ENDS.map(|net| {
        let (left, right) = ends(&bank.drawn, net).unwrap_or_else(|e| panic!("{e}"));
        let nodes = nodes_of(&res_ext, &label_of[net]).unwrap_or_else(|e| panic!("{e}"));
        let (node, ohm) = right_end(&nodes, &label_of[net], &left, &right, sheet, pitch).unwrap_or_else(|e| panic!("{net}: {e}"));
        println!("{net}: Magic drives {} at ({}, {}) nm; the right label at ({}, {}) nm reaches {node} at {:?} through {ohm:.4} ohm", label_of[net], left.x, left.y, right.x, right.y, nodes[&node]);
        (node, ohm)
    });

    // The run
    let fed_path = scratch.file("kedcol_bank16_fed.spice");
    fs::write(&fed_path, fed(&magic_text, &ports, &label_of, &right).unwrap_or_else(|e| panic!("{e}"))).expect("the fed netlist is written");
    let (save, read_lines) = readings(&columns, "xbank");
    let template = read(&case("rails_bank16.sp"));
    assert!(template.contains("@SAVE@") && template.contains("@READ@"), "rails_bank16.sp has lost a slot");
    let text = template.replace("@SAVE@", save.trim_end()).replace("@READ@", read_lines.trim_end());
    let corner = bank.corner(CORNER);
    let root = kedcol::ngspice::pdk_root().unwrap_or_else(|e| panic!("{e}"));
    let deck = kedcol::bench::deck("rails_bank16", &text, &fed_path, corner, &root).unwrap_or_else(|e| panic!("{e}"));
    let output = kedcol::ngspice::run(&scratch.file("run"), "rails_bank16.sp", &deck).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(kedcol::bench::voided(&output), None, "the run is void");
    let value = |name: &str| kedcol::ngspice::value(&output, name).unwrap_or_else(|e| panic!("{e}"));

    // Every column a follower of VREF by the end
    for k in 0..columns.len() {
        let out = value(&format!("out_col{k}_v"));
        assert!((out - 1.65).abs() < 0.01, "OUT of column {k} is {out} V at the end, not a follower of VREF");
    }

    // The figures of the two columns
    let tiler: [Vec<f64>; 2] = bank::FED_AT_BOTH_ENDS.map(|net| bank.tiler_v(net, &mohm, CORNER));
    let far = worst_column(&tiler[0]);
    assert_eq!(far, worst_column(&tiler[1]), "the tiler's worst columns of VDD and VSS differ");
    let tiler_mv = (tiler[0][far] + tiler[1][far] - tiler[0][NEAR] - tiler[1][NEAR]) * 1e3;
    let simulated = simulated_mv(&output, NEAR, far, false).unwrap_or_else(|e| panic!("{e}"));
    let settled = simulated_mv(&output, NEAR, far, true).unwrap_or_else(|e| panic!("{e}"));
    assert!(off(simulated, settled) < 0.005, "the figure moves from {settled} mV to {simulated} mV over the last 100 ns: not settled");

    // The currents against the sizing's
    let (column_a, bias_a) = bank.currents_a(CORNER);
    let currents: Vec<f64> = (0..columns.len()).map(|k| value(&format!("idd_col{k}_ua"))).collect();
    let (idd_total, iss_total) = (value("idd_total_ua"), value("iss_total_ua"));
    let mean = currents.iter().sum::<f64>() / currents.len() as f64;
    let (least, most) = currents.iter().fold((f64::MAX, f64::MIN), |(a, b), &c| (a.min(c), b.max(c)));
    let sized = column_a * 1e6;

    println!("| figure at {CORNER}, columns {NEAR} and {far} | mV |\n|---|---|");
    println!("| extracted, (VDD - VSS) at {NEAR} less at {far} | {simulated:.3} |");
    println!("| the same 100 ns earlier | {settled:.3} |");
    println!("| tiler, {:.0} mohm a square, sizing's currents | {tiler_mv:.3} |", sheet * 1e3);
    println!("| extracted against the tiler | {:+.1}% |", (simulated / tiler_mv - 1.0) * 100.0);
    for k in 0..columns.len() {
        let (vdd, vss) = (value(&format!("vdd_col{k}_v")), value(&format!("vss_col{k}_v")));
        println!("column {k}: VDD {vdd:.5} V, VSS {:.3} mV, VDD - VSS {:.5} V; tiler VDD {:.3} mV, VSS {:.3} mV; {:.2} uA", vss * 1e3, vdd - vss, tiler[0][k] * 1e3, tiler[1][k] * 1e3, currents[k]);
    }
    println!("column currents {least:.2} to {most:.2} uA, mean {mean:.2} uA; the sizing's tail and sink {sized:.2} uA ({:+.1}%)", (mean / sized - 1.0) * 100.0);
    println!("supply {idd_total:.1} uA from VDD, {iss_total:.1} uA into VSS; the sizing's {:.1} uA", (16.0 * column_a + bias_a) * 1e6);

    assert!(off(idd_total, iss_total) < 0.01, "{idd_total} uA from VDD and {iss_total} uA into VSS");
    assert!(currents.iter().all(|c| off(*c, sized) < 0.15), "a column's current is more than 15% from the sizing's {sized} uA: {currents:?}");
    agrees(simulated, tiler_mv, TOLERANCE).unwrap_or_else(|e| panic!("columns {NEAR} and {far} at {CORNER}: {e}"));
}

// Reading the extraction

const SIGNOFF_NETLIST: &str = "* two columns
.subckt kedcol_bank2 VDD VSS OUT0 OUT1
X0 OUT0__label4xt0 xcol0_xcore_stage1 VDD__label0xt1 VDD__label0xt2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X1 OUT0__label4xt1 xcol0_xcore_stage1 VSS__label2xt1 VSS__label2xt2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X2 OUT1 xcol1_xcore_stage1__a_1_2t0 VDD__label0xt3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X3 OUT1 xcol1_xcore_stage1__a_1_2t1 VSS__label2xt3 VSS__label2xt4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X4 xbias_nbias VDD__label0xt5 VSS__label2xt5 VSS__label2xt6 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
R0 VDD VDD__label0xt1 1
.ends
";

const MAGIC_NETLIST: &str = "* NGSPICE file created from flat.ext - technology: sky130A

.subckt flat label0x label2x label4x
+ label5x
X0 label4x.t0 a_9_9 label0x.t1 label0x.t2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X1 label4x.t1 a_9_9 label2x.t1 label2x.t2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X2 label5x a_1_2.t0 label0x.t3 label0x sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X3 label5x a_1_2.t1 label2x.t3 label2x.t4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X4 a_3_3 label0x.t5 label2x.t5 label2x.t6 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
R0 label0x label0x.t1 1
R1 label0x.t1 label0x.n9 2
C0 label0x.n9 label2x 1f $ **FLOATING
.ends
";

fn two_columns(signoff_text: &str, magic_text: &str) -> Result<(BTreeMap<String, String>, Vec<Column>), String> {
    columns(signoff_text, magic_text, 2)
}

#[test]
fn a_core_transistor_is_told_from_the_switches_and_the_logic() {
    let nets = |names: [&str; 4]| names.map(String::from).to_vec();
    assert!(in_core(&nets(["xcol3_xcore_tail", "NBIAS", "VSS", "VSS"]), 3));
    assert!(in_core(&nets(["OUT3__label9xt1", "nbias__a_5_5t1", "VSS", "VSS"]), 3), "the sink");
    assert!(!in_core(&nets(["OUT3", "xcol3_zero", "xcol3_inn", "VSS"]), 3), "S1");
    assert!(!in_core(&nets(["xcol3_azn", "AZ", "VDD", "VDD"]), 3), "the logic");
    assert!(!in_core(&nets(["xcol13_xcore_tail", "NBIAS", "VSS", "VSS"]), 3), "another column");
}

#[test]
fn each_columns_pieces_are_read_from_both_netlists() {
    let (label_of, columns) = two_columns(SIGNOFF_NETLIST, MAGIC_NETLIST).unwrap_or_else(|e| panic!("{e}"));
    let want: BTreeMap<String, String> = [("VDD", "label0x"), ("VSS", "label2x"), ("OUT0", "label4x"), ("OUT1", "label5x")].iter().map(|(p, l)| (p.to_string(), l.to_string())).collect();
    assert_eq!(label_of, want);
    let names = |set: &std::collections::BTreeSet<String>| set.iter().cloned().collect::<Vec<_>>();
    assert_eq!((names(&columns[0].vdd), names(&columns[0].vss)), (vec!["label0x.t1".to_string()], vec!["label2x.t1".to_string()]));
    assert_eq!((names(&columns[1].vdd), names(&columns[1].vss)), (vec!["label0x.t3".to_string()], vec!["label2x.t3".to_string()]));
    assert_eq!(columns.iter().map(|c| c.supplied[0].name.as_str()).collect::<Vec<_>>(), ["X0", "X2"]);
}

#[test]
fn netlists_that_do_not_agree_are_refused() {
    let error = |signoff_text: &str, magic_text: &str| two_columns(signoff_text, magic_text).expect_err("a disagreement passes");
    assert!(error(SIGNOFF_NETLIST, &MAGIC_NETLIST.replace("X1 ", "X9 ")).contains("the netlists differ at X1"));
    assert!(error(SIGNOFF_NETLIST, &MAGIC_NETLIST.replace("X4 a_3_3", "X4 a_3_3 a_4_4")).contains("the netlists differ at X4"));
    assert!(error(SIGNOFF_NETLIST, &MAGIC_NETLIST.replace("label4x.t1", "label5x.t1")).contains("label5x.t1"));
    assert!(error(&SIGNOFF_NETLIST.replace("VDD VSS OUT0 OUT1", "VSS VDD OUT0 OUT1"), MAGIC_NETLIST).contains("are not signoff's"));
    let two = error(&SIGNOFF_NETLIST.replace("xcol0_xcore_stage1 VSS", "xcol1_xcore_stage1 VSS"), MAGIC_NETLIST);
    assert!(two.contains("X1 is in columns {0, 1}"), "{two}");
    let without = |text: &str| text.lines().filter(|l| !l.starts_with("X3 ")).map(|l| format!("{l}\n")).collect::<String>();
    assert!(error(&without(SIGNOFF_NETLIST), &without(MAGIC_NETLIST)).contains("column 1 has 1 VDD pieces, 0 VSS pieces"));
    let cut = &MAGIC_NETLIST[..MAGIC_NETLIST.find("X0").unwrap()];
    assert!(error(SIGNOFF_NETLIST, cut).contains("no devices"));
    assert!(error(SIGNOFF_NETLIST, "garbled\n").contains("no subcircuit"));
    assert!(error(SIGNOFF_NETLIST, &MAGIC_NETLIST.replace("a_9_9 label0x.t1 label0x.t2 sky130_fd_pr__pfet_g5v0d10v5 ", "")).contains("garbled line"));
    assert!(error(SIGNOFF_NETLIST, &MAGIC_NETLIST.replace("\nX1", "\n+ w=3\nX1")).contains("a continued element line"));
}

#[test]
fn a_net_belongs_to_the_column_in_its_name() {
    for (net, column) in [("xcol7_tail", Some(7)), ("xcol15_plate__a_1_2t3", Some(15)), ("VIN10", Some(10)), ("OUT3__label9xt2", Some(3))] {
        assert_eq!(column_of(net), column, "{net}");
    }
    for net in ["xcol_inn", "xcol7", "xcolb_x", "VIN", "VINx", "VDD__label0xt1", "xbias_nbias", "VREF"] {
        assert_eq!(column_of(net), None, "{net}");
    }
}

const RES_EXT: &str = "scale 1000 1 500000
rnode \"label0x\" 0 1.0 200 380 0
rnode \"label0x.n1\" 0 1.0 3000 380 0
rnode \"label0x.n2\" 0 1.0 2000 380 0
rnode \"label0x.n3\" 0 1.0 3100 14000 0
rnode \"label0xx.n4\" 0 1.0 3150 380 0
rnode \"label2x.n1\" 0 1.0 3200 100 0
resist \"label0x\" \"label0x.n2\" 1.0
";

fn foot(x: i64) -> End {
    End { x, y: 1_900, line: Rect::new(0, 1_400, 20_000, 2_400) }
}

#[test]
fn the_right_end_is_the_last_node_on_the_labelled_line() {
    let nodes = nodes_of(RES_EXT, "label0x").unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(nodes.len(), 4, "{nodes:?}");
    let (node, ohm) = right_end(&nodes, "label0x", &foot(1_000), &foot(19_000), 0.047, 5_000).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(node, "label0x.n1");
    assert!((ohm - 0.047 * 4.0).abs() < 1e-12, "{ohm}");

    // The last by place, in either order of the names
    let swapped = nodes_of(&RES_EXT.replace("label0x.n1\"", "label0x.n0\""), "label0x").unwrap();
    assert_eq!(right_end(&swapped, "label0x", &foot(1_000), &foot(19_000), 0.047, 5_000).unwrap().0, "label0x.n0");
    let reversed = nodes_of(&RES_EXT.replace("3000 380", "1500 380").replace("2000 380", "3000 380"), "label0x").unwrap();
    assert_eq!(right_end(&reversed, "label0x", &foot(1_000), &foot(19_000), 0.047, 5_000).unwrap().0, "label0x.n2");
}

#[test]
fn a_right_end_that_cannot_be_found_fails() {
    let nodes = nodes_of(RES_EXT, "label0x").unwrap();
    assert!(right_end(&nodes, "label0x", &foot(1_005), &foot(19_000), 0.047, 5_000).unwrap_err().contains("is not at its left label"));
    assert!(right_end(&nodes, "label0x", &foot(1_000), &foot(19_000), 0.047, 3_000).unwrap_err().contains("4000 nm from the label"));
    let high = End { x: 19_000, y: 9_000, line: Rect::new(0, 8_500, 20_000, 9_500) };
    assert!(right_end(&nodes, "label0x", &foot(1_000), &high, 0.047, 5_000).unwrap_err().contains("no node on the line"));
    assert!(nodes_of(RES_EXT, "label9x").unwrap_err().contains("no node of label9x"));
    assert!(nodes_of(&RES_EXT.replace("3000 380 0", "3000 zz 0"), "label0x").unwrap_err().contains("garbled"));
    assert!(nodes_of("rnode \"label0x\" 0 1.0 200\n", "label0x").unwrap_err().contains("garbled"));
}

#[test]
fn the_fed_netlist_has_the_right_ends_as_ports() {
    let (ports, _) = flat(SIGNOFF_NETLIST, "signoff's").unwrap();
    let (label_of, _) = two_columns(SIGNOFF_NETLIST, MAGIC_NETLIST).unwrap();
    let right = [("label0x.n9".to_string(), 0.25), ("label2x.t4".to_string(), 0.5)];
    let text = fed(MAGIC_NETLIST, &ports, &label_of, &right).unwrap_or_else(|e| panic!("{e}"));
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with("* kedcol_bank16_fed: ") && lines[0].contains("tests/rails.rs"), "{text}");
    assert_eq!(lines[1], ".subckt kedcol_bank16_fed label0x label2x label4x label5x VDD_RIGHT VSS_RIGHT");
    assert!(lines.contains(&"X2 label5x a_1_2_t0 label0x_t3 label0x sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1"), "{text}");
    assert!(lines.contains(&"C0 label0x_n9 label2x 1f $ **FLOATING"), "{text}");
    assert!(text.ends_with("Rvdd_right label0x_n9 VDD_RIGHT 0.250000\nRvss_right label2x_t4 VSS_RIGHT 0.500000\n.ends kedcol_bank16_fed\n"), "{text}");
    assert_eq!(text.matches("\nX").count(), 5, "{text}");

    let error = |magic_text: &str, right: &[(String, f64); 2]| fed(magic_text, &ports, &label_of, right).expect_err("a bad netlist is written");
    assert!(error(MAGIC_NETLIST, &[("label0x.n8".to_string(), 0.25), right[1].clone()]).contains("label0x.n8 is no node"));
    assert!(error(&MAGIC_NETLIST.replace("R1 label0x.t1", "R1 label0x_t1"), &right).contains("two of Magic's nodes become label0x_t1"));
    assert!(error(&MAGIC_NETLIST.replace("\nR0", "\n+ w=3\nR0"), &right).contains("a continued element line"));
    assert!(error(&MAGIC_NETLIST.replace("\nR0", "\nL0 a b 1n\nR0"), &right).contains("unexpected line"));
}

#[test]
fn readings_missing_or_garbled_fail() {
    let output = "vdd_col15_v = 3.2966\nvss_col15_v = 2.7e-03\nvdd_col7_v = 3.2929\nvss_col7_v = 5.9e-03\n";
    let mv = simulated_mv(output, 15, 7, false).unwrap();
    assert!((mv - ((3.2966 - 2.7e-3) - (3.2929 - 5.9e-3)) * 1e3).abs() < 1e-9, "{mv}");
    assert!(simulated_mv(output, 15, 7, true).unwrap_err().contains("vdd_col15_settled_v missing"));
    assert!(simulated_mv(&output.replace("5.9e-03", "5.9e-0x"), 15, 7, false).unwrap_err().contains("garbled"));
    assert!(simulated_mv(&output.replace("vdd_col7_v", "vdd_col8_v"), 15, 7, false).is_err());
}

#[test]
fn agreement_is_held_to_the_tolerance_on_either_side() {
    assert_eq!(agrees(1.249, 1.0, 0.25), Ok(()));
    assert_eq!(agrees(0.751, 1.0, 0.25), Ok(()));
    assert!(agrees(1.251, 1.0, 0.25).unwrap_err().contains("+25.1%"));
    assert!(agrees(0.749, 1.0, 0.25).unwrap_err().contains("-25.1%"));
    assert!(agrees(f64::NAN, 1.0, 0.25).is_err());
    assert!(agrees(1.0, 0.0, 0.25).is_err());
}

#[test]
fn the_worst_column_is_found_in_either_order() {
    assert_eq!(worst_column(&[1.0, 3.0, 2.0]), 1);
    assert_eq!(worst_column(&[2.0, 1.0, 3.0]), 2);
    assert_eq!(worst_column(&[3.0, 1.0, 2.0]), 0);
    assert_eq!(worst_column(&[2.0, 2.0]), 0, "the first of equals");
}
