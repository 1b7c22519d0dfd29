//! doc/results.md from signoff's report: the run, the specification's rows at their worst corners on the schematic
//! and after extraction beside the hand sizing's prediction, the planted faults with the figure that caught each, and
//! the layout. Signoff holds each row to one netlist in a run, the extracted one once every cell of its bench is laid
//! out, so the schematic's figures of such a row come from `signoff sim --schematic` on the same commit. Every input
//! is read whole and checked against the others before anything is written, and the file is written beside its place
//! and renamed, so a bad input leaves the last results as they were.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use serde::Deserialize;

use crate::build::BankReport;
use crate::coupling::{self, Coupling};
use crate::crossings;
use crate::density::{self, Density};
use crate::outline::{self, Outline};
use crate::rails::{self, RailDrop};
use crate::sizing::Prediction;
use crate::spec::{Row, Spec};

/// Relative difference allowed between the worst value chosen here and signoff's figure of the row.
pub const FIGURE_TOLERANCE: f64 = 1e-6;

/// values.csv's netlist of a row whose bench holds a cell with no layout.
pub const SCHEMATIC: &str = "schematic";
/// values.csv's netlist of a row simulated on the extracted layouts.
pub const LAYOUT: &str = "layout";
const NETLISTS: [&str; 2] = [SCHEMATIC, LAYOUT];

/// The amplifier's cells, first in the layout's table.
pub const AMPLIFIER: [&str; 3] = ["kedcol_bias", "kedcol_core", "kedcol_amp"];

/// The comparator's layout as the results show it: INN's coupling to the phase lines in Magic's flat extraction of
/// kedcol_cmp, the outlines of the column and the comparator from their GDS with each metal's share of them, and the
/// design's pitch.
#[derive(Clone, Debug)]
pub struct ColumnLayout {
    pub coupling: Coupling,
    pub column: Outline,
    pub comparator: Outline,
    pub column_density: Density,
    pub comparator_density: Density,
    pub pitch_um: f64,
}

/// A bank as the results show it: the tiler's report at this commit, and its outline and each metal's share from the
/// built GDS.
#[derive(Clone, Debug)]
pub struct BankLayout {
    pub tiler: BankReport,
    pub outline: Outline,
    pub density: Density,
}

/// The netlist in the results' words.
pub fn netlist_words(netlist: &str) -> &str {
    if netlist == LAYOUT {
        "extracted"
    } else {
        netlist
    }
}

/// The report's figure of a row's worst value on a netlist: spec.ROW.schematic, or spec.ROW after extraction.
pub fn figure_key(row: &str, netlist: &str) -> String {
    if netlist == SCHEMATIC {
        format!("spec.{row}.{SCHEMATIC}")
    } else {
        format!("spec.{row}")
    }
}

#[derive(Clone, Debug, Deserialize)]
pub struct Report {
    pub verdict: String,
    pub figures: BTreeMap<String, f64>,
    #[serde(deserialize_with = "in_order")]
    pub checks: Vec<(String, Check)>,
    pub inputs: BTreeMap<String, String>,
}

impl Report {
    /// The check of this name.
    pub fn check(&self, name: &str) -> Option<&Check> {
        self.checks.iter().find(|(n, _)| n == name).map(|(_, c)| c)
    }
}

/// A JSON object's entries in the order written, so that the checks stand in signoff's order.
fn in_order<'de, D: serde::Deserializer<'de>, T: Deserialize<'de>>(deserializer: D) -> Result<Vec<(String, T)>, D::Error> {
    struct Entries<T>(std::marker::PhantomData<T>);
    impl<'de, T: Deserialize<'de>> serde::de::Visitor<'de> for Entries<T> {
        type Value = Vec<(String, T)>;
        fn expecting(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
            f.write_str("an object")
        }
        fn visit_map<A: serde::de::MapAccess<'de>>(self, mut map: A) -> Result<Self::Value, A::Error> {
            let mut entries = Vec::new();
            while let Some(entry) = map.next_entry()? {
                entries.push(entry);
            }
            Ok(entries)
        }
    }
    deserializer.deserialize_map(Entries(std::marker::PhantomData))
}

#[derive(Clone, Debug, Deserialize)]
pub struct Check {
    pub status: String,
    pub items: Vec<Item>,
    pub notes: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Item {
    pub name: String,
    pub status: String,
    pub text: String,
    pub pending: Option<String>,
}

/// One line of values.csv: a row's value at one corner and condition, on one netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub at: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
}

impl Value {
    /// The corner's name, the first word of `at`.
    pub fn corner(&self) -> &str {
        self.at.split_whitespace().next().unwrap_or("")
    }
}

/// A row's worst value in a spec item's text, on the netlist that the item's name gives.
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub row: String,
    pub netlist: String,
    pub value: f64,
    pub unit: String,
    pub at: String,
}

/// What caught a planted fault, or why nothing did.
#[derive(Clone, Debug, PartialEq)]
pub enum Caught {
    Spec(Judged),
    Drc { cell: String, rule: String },
    /// LVS's finding in a cell, as signoff words it.
    Lvs { cell: String, finding: String },
    Command { exit: i32, printed: String },
    /// Not caught: signoff's text, the pending list's reason when the fault stands there, and the figures of the
    /// fault's own run of its row.
    Not { text: String, pending: Option<String>, under: Vec<Judged> },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Fault {
    pub name: String,
    pub caught: Caught,
}

/// A row's worst value on one netlist and its margin to the limit.
#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub value: Value,
    pub margin: f64,
}

/// A row of the specification as signoff left it.
#[derive(Clone, Debug, PartialEq)]
pub enum Measured {
    /// The worst value on each netlist that holds the row.
    Worst(BTreeMap<String, Worst>),
    /// Signoff's reason for not measuring it.
    Not(String),
    /// A study row with no limit: its least and greatest value on the netlist that signoff held it to, or on the
    /// schematic's simulation with signoff's reason for giving no value after extraction.
    Study { least: Value, greatest: Value, unextracted: Option<String> },
}

impl Measured {
    /// The worst value on a netlist.
    pub fn worst_on(&self, netlist: &str) -> Option<&Worst> {
        match self {
            Measured::Worst(by_netlist) => by_netlist.get(netlist),
            Measured::Not(_) | Measured::Study { .. } => None,
        }
    }
}

/// Everything signoff's run gives the results, read and checked.
#[derive(Clone, Debug)]
pub struct Signoff {
    pub report: Report,
    /// The run's values, then those of the schematic's simulation of rows that the run held after extraction.
    pub values: Vec<Value>,
    pub rows: Vec<(Row, Measured)>,
    pub faults: Vec<Fault>,
    /// Whether the schematic's simulation was read.
    pub simulated: bool,
}

/// The margin of a value to the row's limits, positive when the row is met; for a row with both, to the nearer.
pub fn margin(row: &Row, value: f64) -> f64 {
    let above = row.min.map(|min| value - min).unwrap_or(f64::INFINITY);
    let below = row.max.map(|max| max - value).unwrap_or(f64::INFINITY);
    above.min(below)
}

/// The worst of a row's values: the least margin, the first of equal ones.
pub fn worst<'a>(row: &Row, values: &[&'a Value]) -> Option<&'a Value> {
    values.iter().copied().min_by(|a, b| margin(row, a.value).total_cmp(&margin(row, b.value)))
}

/// Reads signoff's report.
pub fn parse_report(text: &str, source: &str) -> Result<Report, String> {
    let report: Report = serde_json::from_str(text).map_err(|e| format!("{source}: not signoff's report ({e})"))?;
    for check in ["spec", "faults"] {
        if report.check(check).is_none() {
            return Err(format!("{source}: the report has no {check} check"));
        }
    }
    match report.verdict.as_str() {
        "PASS" | "OPEN" | "FAIL" => {}
        "PARTIAL" => return Err(format!("{source}: the report is of a partial run (--only or --early): run make signoff")),
        other => return Err(format!("{source}: unknown verdict {other:?}")),
    }
    if report.inputs.is_empty() {
        return Err(format!("{source}: the report records no inputs, so it cannot be tied to the tree"));
    }
    Ok(report)
}

/// The fields of one CSV line, a field in double quotes holding commas; None for an unclosed quote.
fn csv_fields(line: &str) -> Option<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '"' if quoted && chars.peek() == Some(&'"') => {
                chars.next();
                fields.last_mut()?.push('"');
            }
            '"' => quoted = !quoted,
            ',' if !quoted => fields.push(String::new()),
            c => fields.last_mut()?.push(c),
        }
    }
    (!quoted).then_some(fields)
}

/// Reads signoff's values.csv; every row must be the specification's and every corner one of its corners.
pub fn parse_values(text: &str, source: &str, spec: &Spec) -> Result<Vec<Value>, String> {
    const HEADER: &str = "row,where,value,unit,netlist";
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == HEADER => {}
        Some((_, header)) => return Err(format!("{source} line 1: header {header:?}, not {HEADER:?}")),
        None => return Err(format!("{source}: empty")),
    }
    let mut values: Vec<Value> = Vec::new();
    for (index, line) in lines {
        let at_line = |what: String| format!("{source} line {}: {what}", index + 1);
        if line.trim().is_empty() {
            continue;
        }
        let fields = csv_fields(line).ok_or_else(|| at_line("a quote is not closed".into()))?;
        let fields: Vec<&str> = fields.iter().map(|f| f.trim()).collect();
        let [row, at, value, unit, netlist] = fields[..] else {
            return Err(at_line(format!("{} columns, not 5", fields.len())));
        };
        let corner = at.split_whitespace().next().unwrap_or("");
        if !spec.corners.iter().any(|c| c.name == corner) {
            return Err(at_line(format!("corner {corner:?} is not one of the specification's")));
        }
        let number: f64 = value.parse().map_err(|_| at_line(format!("value {value:?} is not a number")))?;
        if !number.is_finite() {
            return Err(at_line(format!("value {value:?} is not a number")));
        }
        if !NETLISTS.contains(&netlist) {
            return Err(at_line(format!("netlist {netlist:?} is neither {}", NETLISTS.join(" nor "))));
        }
        let expected = &spec.row(row).map_err(at_line)?.unit;
        if !expected.is_empty() && unit != expected {
            return Err(at_line(format!("{row} in {unit:?}, the specification's in {expected:?}")));
        }
        // A row over mismatch samples at 3 sigma has two values at each corner, the mean less and plus 3 sigma.
        let allowed = if at.contains(", 3sigma of ") { 2 } else { 1 };
        if values.iter().filter(|v| v.row == row && v.at == at && v.netlist == netlist).count() >= allowed {
            return Err(at_line(format!("a value of {row} at {at} on the {netlist} beyond its {allowed}")));
        }
        values.push(Value { row: row.into(), at: at.into(), value: number, unit: unit.into(), netlist: netlist.into() });
    }
    Ok(values)
}

/// The figure in a spec item's text, "29.48699 deg (at least 45) at ff_m40 cload=2p; 7 values from ...", of `row`
/// on `netlist`.
pub fn parse_judged(text: &str, row: &str, netlist: &str, spec: &Spec) -> Option<Judged> {
    let (figure, rest) = text.split_once(" (")?;
    let [value, unit] = figure.split_whitespace().collect::<Vec<_>>()[..] else { return None };
    let value: f64 = value.parse().ok().filter(|v: &f64| v.is_finite())?;
    let (_, rest) = rest.split_once(") at ")?;
    let at = rest.split(';').next().unwrap_or("").trim();
    let corner = at.split_whitespace().next().unwrap_or("");
    if !spec.corners.iter().any(|c| c.name == corner) {
        return None;
    }
    Some(Judged { row: row.into(), netlist: netlist.into(), value, unit: unit.into(), at: at.into() })
}

/// A spec item's name, ROW or ROW/schematic, as the row and its netlist.
fn item_target(name: &str) -> Option<(&str, &str)> {
    match name.split_once('/') {
        Some((row, SCHEMATIC)) => Some((row, SCHEMATIC)),
        Some(_) => None,
        None => Some((name, LAYOUT)),
    }
}

/// The figures of a fault's own run (its report.json, `text`): its spec items that hold a figure of a row.
pub fn parse_fault_run(text: &str, source: &str, spec: &Spec) -> Result<Vec<Judged>, String> {
    #[derive(Deserialize)]
    struct Run {
        checks: BTreeMap<String, Check>,
    }
    let run: Run = serde_json::from_str(text).map_err(|e| format!("{source}: not signoff's report of a fault's run ({e})"))?;
    let Some(spec_check) = run.checks.get("spec") else { return Ok(Vec::new()) };
    let mut figures = Vec::new();
    for item in &spec_check.items {
        let Some((row, netlist)) = item_target(&item.name) else { continue };
        if spec.row(row).is_err() || netlist == LAYOUT && item.text.contains(" has no layout yet") {
            continue;
        }
        // A failed item may hold signoff's reason, such as a broken run, in place of a figure.
        match parse_judged(&item.text, row, netlist, spec) {
            Some(figure) => figures.push(figure),
            None if item.status == "pass" => return Err(format!("{source}: cannot read the figure of {} from {:?}", item.name, item.text)),
            None => {}
        }
    }
    Ok(figures)
}

/// The figure that caught a fault, from the text of its item in the faults check; for a fault that was not caught,
/// the figures of its own run's report (`run`) when it has one.
pub fn parse_fault(item: &Item, spec: &Spec, run: Option<(&str, &str)>) -> Result<Fault, String> {
    let unread = || format!("fault {}: cannot read the figure from {:?}", item.name, item.text);
    let caught = match item.status.as_str() {
        "fail" => {
            let under = match run {
                Some((text, source)) => parse_fault_run(text, source, spec).map_err(|e| format!("fault {}: {e}", item.name))?,
                None => Vec::new(),
            };
            Caught::Not { text: item.text.clone(), pending: item.pending.clone(), under }
        }
        "pass" => {
            if let Some(rest) = item.text.strip_prefix("caught by spec:") {
                // phase_margin/schematic: 29.48699 deg (at least 45) at ff_m40 cload=2p; 7 values from ...
                // or, after extraction, phase_margin: 29.48699 deg ...
                let (target, rest) = rest.split_once(": ").ok_or_else(unread)?;
                let (row, netlist) = item_target(target).ok_or_else(unread)?;
                spec.row(row).map_err(|e| format!("fault {}: {e}", item.name))?;
                Caught::Spec(parse_judged(rest, row, netlist, spec).ok_or_else(unread)?)
            } else if let Some(rest) = item.text.strip_prefix("caught by drc:") {
                // kedcol_unit_n/m1.2: KLayout: 6 of 'm1.2 : min. m1 spacing : 0.14um' at ...
                let (target, _) = rest.split_once(": ").ok_or_else(unread)?;
                let (cell, rule) = target.split_once('/').ok_or_else(unread)?;
                if cell.is_empty() || rule.is_empty() {
                    return Err(unread());
                }
                Caught::Drc { cell: cell.into(), rule: rule.into() }
            } else if let Some(rest) = item.text.strip_prefix("caught by lvs:") {
                // kedcol_bank16: the ports OUT0 and OUT1 are shorted
                let (cell, finding) = rest.split_once(": ").ok_or_else(unread)?;
                if cell.is_empty() || finding.trim().is_empty() {
                    return Err(unread());
                }
                Caught::Lvs { cell: cell.into(), finding: finding.trim().into() }
            } else if let Some(rest) = item.text.strip_prefix("the command exited with ") {
                // 2 and printed 'is not inside a closed'
                let (exit, printed) = rest.split_once(" and printed '").ok_or_else(unread)?;
                let printed = printed.strip_suffix('\'').ok_or_else(unread)?;
                Caught::Command { exit: exit.parse().map_err(|_| unread())?, printed: printed.into() }
            } else {
                return Err(unread());
            }
        }
        other => return Err(format!("fault {}: unknown status {other:?}", item.name)),
    };
    Ok(Fault { name: item.name.clone(), caught })
}

/// Why signoff did not measure a row: its item in the spec check, or a stretch row's note.
fn not_measured(spec_check: &Check, row: &Row) -> Option<String> {
    let item = spec_check.items.iter().find(|i| i.name == row.name && i.status == "fail");
    let note_head = format!("stretch row {}, not measured: ", row.name);
    let note = spec_check.notes.iter().find_map(|n| n.strip_prefix(&note_head));
    item.map(|i| i.text.clone()).or_else(|| note.map(str::to_string))
}

fn same_figure(a: f64, b: f64) -> bool {
    (a - b).abs() <= FIGURE_TOLERANCE * a.abs().max(b.abs())
}

/// A study row's range after extraction, or on the schematic when signoff held it there; signoff's figure of it,
/// which is one corner's value, must be among them.
fn study(row: &Row, values: &[Value], report: &Report, spec_check: &Check, source: &str) -> Result<Measured, String> {
    let held = |netlist: &str| values.iter().filter(|v| v.row == row.name && v.netlist == netlist).collect::<Vec<&Value>>();
    let (netlist, of_row) = match (held(SCHEMATIC), held(LAYOUT)) {
        (schematic, layout) if layout.is_empty() => (SCHEMATIC, schematic),
        (_, layout) => (LAYOUT, layout),
    };
    let key = figure_key(&row.name, netlist);
    let (Some(least), Some(greatest)) = (
        of_row.iter().copied().min_by(|a, b| a.value.total_cmp(&b.value)),
        of_row.iter().copied().min_by(|a, b| b.value.total_cmp(&a.value)),
    ) else {
        for netlist in NETLISTS {
            let key = figure_key(&row.name, netlist);
            if report.figures.contains_key(&key) {
                return Err(format!("{source}: figure {key} has no value of {} in values.csv", row.name));
            }
        }
        let reason = not_measured(spec_check, row).ok_or_else(|| format!("{source}: signoff measured no {} and gave no reason", row.name))?;
        return Ok(Measured::Not(reason));
    };
    let study = |unextracted: Option<String>| Measured::Study { least: least.clone(), greatest: greatest.clone(), unextracted };
    // The schematic's simulation of a row that the run held after extraction and measured nowhere
    if netlist == SCHEMATIC && !report.figures.contains_key(&key) {
        if let Some(reason) = not_measured(spec_check, row) {
            return Ok(study(Some(reason)));
        }
    }
    match report.figures.get(&key) {
        Some(&figure) if of_row.iter().any(|v| same_figure(v.value, figure)) => Ok(study(None)),
        Some(&figure) => Err(format!("{source}: the report's {key} = {figure} is none of the values of {} in values.csv", row.name)),
        None => Err(format!("{source}: no figure {key} for the values of {} in values.csv", row.name)),
    }
}

/// The report's path and the files beside it: spec/values.csv, and faults/NAME/run/report.json of a fault's run.
fn beside(report_path: &Path, parts: &[&str]) -> PathBuf {
    parts.iter().fold(report_path.parent().unwrap_or(Path::new(".")).to_path_buf(), |path, part| path.join(part))
}

impl Signoff {
    /// The report, values.csv beside it in spec/, each row's worst value against signoff's figure, and the faults
    /// with their own runs' reports. `schematic` is the values.csv of `signoff sim --schematic`, when it was run.
    pub fn read(report_path: &Path, schematic: Option<&Path>, spec: &Spec) -> Result<Signoff, String> {
        let source = report_path.display().to_string();
        let text = fs::read_to_string(report_path).map_err(|e| format!("cannot read {source} ({e}): run make signoff"))?;
        let report = parse_report(&text, &source)?;
        let read_values = |path: &Path| {
            let values_source = path.display().to_string();
            let text = fs::read_to_string(path).map_err(|e| format!("cannot read {values_source} ({e}): run make signoff"))?;
            parse_values(&text, &values_source, spec)
        };
        let values = read_values(&beside(report_path, &["spec", "values.csv"]))?;
        let simulated = schematic.map(read_values).transpose()?;
        if let (Some(values), Some(path)) = (&simulated, schematic) {
            if let Some(v) = values.iter().find(|v| v.netlist != SCHEMATIC) {
                return Err(format!("{}: {} at {} is on the {}, not the schematic: run signoff sim with --schematic", path.display(), v.row, v.at, v.netlist));
            }
        }

        // The own run of each fault that was not caught
        let mut runs = BTreeMap::new();
        if let Some(faults) = report.check("faults") {
            for item in faults.items.iter().filter(|i| i.status == "fail") {
                let path = beside(report_path, &["faults", &item.name, "run", "report.json"]);
                match fs::read_to_string(&path) {
                    Ok(text) => drop(runs.insert(item.name.clone(), (text, path.display().to_string()))),
                    Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
                    Err(e) => return Err(format!("cannot read {} ({e})", path.display())),
                }
            }
        }
        Signoff::from_parts(report, values, simulated, &runs, spec, &source)
    }

    /// Checks a report and its values against each other and the specification. `simulated` holds the schematic's
    /// values of `signoff sim --schematic`, and `runs` the report and its path of each fault's own run.
    pub fn from_parts(
        report: Report,
        mut values: Vec<Value>,
        simulated: Option<Vec<Value>>,
        runs: &BTreeMap<String, (String, String)>,
        spec: &Spec,
        source: &str,
    ) -> Result<Signoff, String> {
        let spec_check = report.check("spec").ok_or_else(|| format!("{source}: the report has no spec check"))?;

        // Figures of rows the specification does not have
        for name in report.figures.keys() {
            if let Some(rest) = name.strip_prefix("spec.") {
                let row = rest.strip_suffix(".schematic").unwrap_or(rest);
                spec.row(row).map_err(|e| format!("{source}: figure {name}: {e}"))?;
            }
        }

        // The schematic's values of rows that the run held after extraction; a row the run held on the schematic
        // keeps the run's own values.
        let simulated_given = simulated.is_some();
        if let Some(simulated) = simulated {
            let on_schematic: Vec<String> = values.iter().filter(|v| v.netlist == SCHEMATIC).map(|v| v.row.clone()).collect();
            values.extend(simulated.into_iter().filter(|v| !on_schematic.contains(&v.row)));
        }

        // Each row's worst value on each netlist
        let mut rows = Vec::new();
        for row in &spec.rows {
            if row.min.is_none() && row.max.is_none() {
                if !row.stretch {
                    return Err(format!("row {} of the specification has neither min nor max", row.name));
                }
                rows.push((row.clone(), study(row, &values, &report, spec_check, source)?));
                continue;
            }
            let run_holds = |netlist: &str| values.iter().any(|v| v.row == row.name && v.netlist == netlist && report.figures.contains_key(&figure_key(&row.name, netlist)));
            let mut worst_of = BTreeMap::new();
            for netlist in NETLISTS {
                let of_row: Vec<&Value> = values.iter().filter(|v| v.row == row.name && v.netlist == netlist).collect();
                let key = figure_key(&row.name, netlist);
                let figure = report.figures.get(&key);
                let Some(chosen) = worst(row, &of_row) else {
                    if figure.is_some() {
                        return Err(format!("{source}: figure {key} has no value of {} {} in values.csv", row.name, on_netlist(netlist)));
                    }
                    continue;
                };
                // The schematic's simulation of a row held after extraction has no figure in the report.
                let from_simulation = netlist == SCHEMATIC && run_holds(LAYOUT);
                match figure {
                    Some(&figure) if !same_figure(chosen.value, figure) => {
                        return Err(format!(
                            "the worst {} {} in values.csv, {} {} at {}, is not the report's {key} = {figure}",
                            row.name,
                            on_netlist(netlist),
                            chosen.value,
                            chosen.unit,
                            chosen.at
                        ));
                    }
                    None if !from_simulation => return Err(format!("{source}: no figure {key} for the values of {} in values.csv", row.name)),
                    _ => {}
                }
                worst_of.insert(netlist.to_string(), Worst { value: chosen.clone(), margin: margin(row, chosen.value) });
            }
            let measured = if worst_of.is_empty() {
                let reason = not_measured(spec_check, row).ok_or_else(|| format!("{source}: signoff measured no {} and gave no reason", row.name))?;
                Measured::Not(reason)
            } else {
                Measured::Worst(worst_of)
            };
            rows.push((row.clone(), measured));
        }

        // Faults
        let fault_check = report.check("faults").ok_or_else(|| format!("{source}: the report has no faults check"))?;
        if fault_check.items.is_empty() {
            return Err(format!("{source}: the faults check has no items"));
        }
        // Signoff lists the faults as their runs end, so they are sorted by name to keep the results steady.
        let mut faults = fault_check
            .items
            .iter()
            .map(|item| parse_fault(item, spec, runs.get(&item.name).map(|(text, path)| (text.as_str(), path.as_str()))))
            .collect::<Result<Vec<_>, _>>()?;
        faults.sort_by(|a, b| a.name.cmp(&b.name));
        Ok(Signoff { report, values, rows, faults, simulated: simulated_given })
    }

    /// Every file the report was made from still has the sha256 it recorded; paths are relative to `root`.
    pub fn check_inputs(&self, root: &Path) -> Result<(), String> {
        for (path, recorded) in &self.report.inputs {
            let file = root.join(path);
            if !file.is_file() {
                return Err(format!("the report was made from a {path} that is gone: run make signoff"));
            }
            let run = Command::new("sha256sum").arg("--").arg(&file).output().map_err(|e| format!("cannot run sha256sum: {e}"))?;
            let printed = String::from_utf8_lossy(&run.stdout);
            let sum = printed.split_whitespace().next().unwrap_or("");
            if !run.status.success() || sum.len() != 64 {
                return Err(format!("sha256sum of {path} failed: {}", String::from_utf8_lossy(&run.stderr).trim()));
            }
            if !sum.eq_ignore_ascii_case(recorded) {
                return Err(format!("the report was made from another {path}: run make signoff"));
            }
        }
        Ok(())
    }

    /// The netlist that signoff's pex wrote for `cell`, as its item in the report names it.
    pub fn pex_netlist(&self, cell: &str) -> Result<PathBuf, String> {
        let pex = self.report.check("pex").ok_or("the report has no pex check")?;
        let item = pex.items.iter().find(|i| i.name == cell).ok_or_else(|| format!("the pex check has no item {cell}"))?;
        if item.status != "pass" {
            return Err(format!("pex of {cell} is {}: {}", item.status, item.text));
        }
        let path = item.text.rsplit_once(" in ").map(|(_, p)| p.trim()).filter(|p| p.ends_with(".spice"));
        path.map(PathBuf::from).ok_or_else(|| format!("pex of {cell} names no netlist: {}", item.text))
    }

    /// The corners in the order values.csv first names them, and the conditions they were run at.
    fn corners(&self) -> (Vec<&str>, Vec<&str>) {
        let (mut corners, mut conditions) = (Vec::new(), Vec::new());
        for v in &self.values {
            let corner = v.corner();
            let condition = v.at[corner.len()..].trim();
            if !corners.contains(&corner) {
                corners.push(corner);
            }
            if !condition.is_empty() && !conditions.contains(&condition) {
                conditions.push(condition);
            }
        }
        (corners, conditions)
    }

    /// A row's measurement.
    fn measured(&self, row: &str) -> Option<&Measured> {
        self.rows.iter().find(|(r, _)| r.name == row).map(|(_, m)| m)
    }

    /// A row's worst value that signoff judged: after extraction when there is one, else on the schematic.
    fn worst_judged(&self, row: &str) -> Option<&Worst> {
        let measured = self.measured(row)?;
        measured.worst_on(LAYOUT).or_else(|| measured.worst_on(SCHEMATIC))
    }

    /// The cells that signoff names as not laid out, from the lvs check's note.
    fn not_laid_out(&self) -> Vec<&str> {
        let notes = self.report.check("lvs").map(|c| c.notes.as_slice()).unwrap_or_default();
        notes
            .iter()
            .filter_map(|n| n.strip_prefix("not laid out, so not checked: "))
            .flat_map(|list| list.split(", ").flat_map(|part| part.split(" and ")))
            .map(str::trim)
            .collect()
    }

    /// Why a row measured on the schematic has no value after extraction: its item's words, or for a stretch row, the
    /// lvs check's note that its cell is not laid out.
    fn not_extracted(&self, row: &Row) -> Result<String, String> {
        let spec_check = self.report.check("spec").ok_or("the report has no spec check")?;
        let item = spec_check.items.iter().find(|i| i.name == row.name && i.status != "pass" && i.text.contains(" has no layout yet"));
        if let Some(item) = item {
            return Ok(item.text.split(';').next().unwrap_or("").trim().to_string());
        }
        if self.not_laid_out().contains(&row.cell.as_str()) {
            return Ok(format!("{} has no layout yet", row.cell));
        }
        Err(format!("{} has no value after extraction, and signoff says no reason", row.name))
    }

    /// Why a row measured after extraction has no value on the schematic.
    fn not_simulated(&self) -> &'static str {
        if self.simulated {
            "`signoff sim --schematic` gave no value"
        } else {
            "the schematic was not simulated in this run"
        }
    }

    /// The cells' figures, CELL.NAME: the amplifier's cells first, then the others by name.
    fn cells(&self) -> Result<Vec<CellFigures<'_>>, String> {
        let mut cells: BTreeMap<&str, BTreeMap<&str, f64>> = BTreeMap::new();
        for (key, value) in self.report.figures.iter().filter(|(k, _)| !k.starts_with("spec.")) {
            let (cell, name) = key.rsplit_once('.').ok_or_else(|| format!("figure {key} names no cell"))?;
            let least = if name == "wiring_fF" { 0.0 } else { f64::MIN_POSITIVE };
            if ["area_um2", "wiring_fF"].contains(&name) && *value < least {
                return Err(format!("figure {key} = {value} is not a {}", if name == "area_um2" { "cell's area" } else { "capacitance" }));
            }
            cells.entry(cell).or_default().insert(name, *value);
        }
        let mut ordered: Vec<CellFigures> = Vec::new();
        for name in AMPLIFIER {
            if let Some(figures) = cells.remove(name) {
                ordered.push((name, figures));
            }
        }
        ordered.extend(cells);
        Ok(ordered)
    }

    /// doc/results.md, with `commit` the run's and `predictions` the sizing's at every corner.
    /// `extracted` holds a table of the drains' wiring capacitance for each cell of the pair study, `column` the
    /// comparator's layout, `banks` the banks of the designs that `make` builds, and `floorplan` the text of
    /// doc/floorplan.md when there is one.
    pub fn render(
        &self,
        commit: &str,
        spec: &Spec,
        predictions: &[Prediction],
        crossings: &crossings::Study,
        extracted: &[(String, String)],
        column: &ColumnLayout,
        banks: &[BankLayout],
        floorplan: Option<&str>,
    ) -> Result<String, String> {
        let at_corner = |corner: &str| predictions.iter().find(|p| p.corner == corner).ok_or_else(|| format!("the sizing has no prediction at {corner}"));
        let typical = at_corner(&spec.typical()?.name)?;
        let mut out = String::new();

        // Run
        let _ = writeln!(out, "Generated by `make results` (`kedcol results`) from signoff's report of commit {commit}. Do not edit.\n");
        let _ = writeln!(out, "# kedcol: results of the sign-off run\n");
        let (corners, conditions) = self.corners();
        let with = if conditions.is_empty() { String::new() } else { format!(", with {}", list(&conditions)) };
        let _ = writeln!(out, "Signoff ran on commit {commit} at the corners {}{with}.", list(&corners));
        let meaning = match self.report.verdict.as_str() {
            "PASS" => "so every check passed or had nothing to judge",
            "OPEN" => "so everything that failed stands on the pending list",
            _ => "so a check failed that is not on the pending list",
        };
        let _ = writeln!(out, "It ended `SIGNOFF {}`, {meaning}.\n", self.report.verdict);
        let _ = writeln!(out, "| check | status |");
        let _ = writeln!(out, "|---|---|");
        for (name, check) in &self.report.checks {
            let _ = writeln!(out, "| {name} | {} |", check.status);
        }
        let _ = writeln!(out);

        // Specification
        let _ = writeln!(out, "## Specification\n");
        let _ = writeln!(
            out,
            "Each row is shown at its worst corner on the schematic and after extraction, which is the least value for a \
             row with a minimum, the greatest for a row with a maximum and the one nearest a limit for a row with both. The \
             margin is the distance from that value to the limit, positive when the row is met. Signoff holds a row to the \
             extracted netlist once every cell of its bench is laid out, and to the schematic until then. The schematic's \
             figures of a row held after extraction come from `signoff sim --schematic`, which `make signoff` runs on the \
             same commit. The sizing column is the hand sizing's prediction at {0}, as `kedcol size` reports it, beside \
             the worst extracted value at {0}.",
            typical.corner
        );
        let _ = writeln!(
            out,
            "\n| row | figure | min | max | stretch | schematic worst at | value | margin | extracted worst at | value | margin | sizing at {0} | extracted at {0} | unit |",
            typical.corner
        );
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
        for (row, measured) in self.rows.iter().filter(|(_, m)| !matches!(m, Measured::Study { .. })) {
            let limit = |l: Option<f64>| l.map(|x| x.to_string()).unwrap_or_default();
            let stretch = if row.stretch { "yes" } else { "no" };
            let sizing = predicted(&row.name, typical).unwrap_or_else(|| "not predicted".into());
            let shown = |w: &Worst| [w.value.at.clone(), significant(w.value.value), significant(w.margin)];
            let ([schematic_at, schematic, schematic_margin], [extracted_at, extracted, extracted_margin]) = match measured {
                Measured::Worst(by_netlist) => (
                    by_netlist.get(SCHEMATIC).map(shown).unwrap_or_else(|| [format!("not simulated: {}", self.not_simulated()), String::new(), String::new()]),
                    match by_netlist.get(LAYOUT) {
                        Some(w) => shown(w),
                        None => [format!("not extracted: {}", self.not_extracted(row)?), String::new(), String::new()],
                    },
                ),
                Measured::Not(reason) => ([format!("not measured: {reason}"), String::new(), String::new()], ["not measured".into(), String::new(), String::new()]),
                Measured::Study { .. } => unreachable!("study rows are left out of this table"),
            };
            let of_typical: Vec<&Value> = self.values.iter().filter(|v| v.row == row.name && v.netlist == LAYOUT && v.corner() == typical.corner).collect();
            let extracted_typical = worst(row, &of_typical).map(|v| significant(v.value)).unwrap_or_default();
            let _ = writeln!(
                out,
                "| {} | `{}` | {} | {} | {stretch} | {schematic_at} | {schematic} | {schematic_margin} | {extracted_at} | {extracted} | {extracted_margin} | {sizing} | {extracted_typical} | {} |",
                row.name,
                row.figure,
                limit(row.min),
                limit(row.max),
                row.unit
            );
        }

        // Studies
        let studies: Vec<(&Row, &Value, &Value, &Option<String>)> = self
            .rows
            .iter()
            .filter_map(|(row, m)| match m {
                Measured::Study { least, greatest, unextracted } => Some((row, least, greatest, unextracted)),
                _ => None,
            })
            .collect();
        if !studies.is_empty() {
            let _ = writeln!(out, "\n## Studies\n");
            let _ = writeln!(out, "Rows of the project's own, with no limit, so that signoff runs a study bench at every corner.\n");
            let _ = writeln!(out, "| row | figure | netlist | least | at | greatest | at | unit |\n|---|---|---|---|---|---|---|---|");
            for (row, least, greatest, _) in &studies {
                let _ = writeln!(
                    out,
                    "| {} | `{}` | {} | {} | {} | {} | {} | {} |",
                    row.name,
                    row.figure,
                    netlist_words(&least.netlist),
                    significant(least.value),
                    least.at,
                    significant(greatest.value),
                    greatest.at,
                    row.unit
                );
            }
            for (row, _, _, unextracted) in &studies {
                if let Some(reason) = unextracted {
                    let _ = writeln!(out, "\n{} gave no value after extraction, so it is shown on the schematic: {reason}", row.name);
                }
            }
        }

        // Comparator
        out += &comparator(&self.values, predictions)?;

        // Faults
        let _ = writeln!(out, "\n## Faults\n");
        let predicted_faults: Vec<&str> = FAULT_PREDICTIONS.iter().map(|f| f.0).collect();
        let _ = writeln!(
            out,
            "Each fault is planted by a patch in a copy of the project, which signoff rebuilds and checks. A fault aimed at a \
             row is judged on the netlist that signoff holds the row to, the schematic or the extracted amplifier. A caught \
             fault is shown with the figure that caught it, and a fault that was not caught with the figure of its own run \
             when signoff made one. The sizing predicts {}, each at the corner of the figure shown, or where there is none, \
             at its row's worst corner without the fault.\n",
            list(&predicted_faults)
        );
        let _ = writeln!(out, "| fault | signoff | judged on | caught by | figure | at | sizing |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|");
        let mut open = Vec::new();
        for fault in &self.faults {
            let figure = |j: &Judged| format!("{} {}", significant(j.value), j.unit);
            let (status, on, by, shown, mut at) = match &fault.caught {
                Caught::Spec(j) => ("pass", netlist_words(&j.netlist).to_string(), format!("spec:{}", j.row), figure(j), j.at.clone()),
                Caught::Drc { cell, rule } => ("pass", String::new(), "drc".into(), format!("rule {rule} in {cell}"), String::new()),
                Caught::Lvs { cell, finding } => ("pass", String::new(), "lvs".into(), format!("{finding} in {cell}"), String::new()),
                Caught::Command { exit, printed } => ("pass", String::new(), "its command".into(), format!("exit {exit}, printed '{printed}'"), String::new()),
                Caught::Not { text, pending, under } => {
                    open.push((fault, pending, text, under));
                    let on: Vec<&str> = under.iter().map(|j| netlist_words(&j.netlist)).collect();
                    let shown: Vec<String> = under.iter().map(|j| format!("{} under the fault", figure(j))).collect();
                    let at: Vec<&str> = under.iter().map(|j| j.at.as_str()).collect();
                    (if pending.is_some() { "open" } else { "fail" }, on.join(", "), "not caught".into(), shown.join("; "), at.join("; "))
                }
            };
            let mut sizing = String::new();
            if let Some((_, row, field, with)) = FAULT_PREDICTIONS.iter().find(|f| f.0 == fault.name) {
                let corner = match &fault.caught {
                    Caught::Spec(j) => j.corner().to_string(),
                    Caught::Not { under, .. } if under.iter().any(|j| j.row == *row) => under.iter().find(|j| j.row == *row).map_or("", |j| j.corner()).to_string(),
                    _ => {
                        let w = self.worst_judged(row).ok_or_else(|| format!("fault {}: {row} has no worst corner to predict it at", fault.name))?;
                        at = format!("{}, the worst of {row}", w.value.at);
                        w.value.corner().to_string()
                    }
                };
                sizing = format!("{:.1} {} {with}", field(at_corner(&corner)?), spec.row(row)?.unit);
            }
            let _ = writeln!(out, "| {} | {status} | {on} | {by} | {shown} | {at} | {sizing} |", fault.name);
        }
        for (fault, pending, text, under) in open {
            let name = &fault.name;
            match pending {
                Some(reason) => writeln!(out, "\n{name} was not caught. Its reason on the pending list:\n\n> {reason}"),
                None => writeln!(out, "\n{name} was not caught, and it is not on the pending list. Signoff's item:\n\n> {text}"),
            }
            .ok();
            let mut rows: Vec<&str> = under.iter().map(|j| j.row.as_str()).collect();
            if let Some((_, row, ..)) = FAULT_PREDICTIONS.iter().find(|f| f.0 == *name) {
                if !rows.contains(row) {
                    rows.push(row);
                }
            }
            for row in rows {
                let Some(measured) = self.measured(row) else { continue };
                let without: Vec<String> = NETLISTS
                    .iter()
                    .filter_map(|netlist| measured.worst_on(netlist).map(|w| (netlist, w)))
                    .map(|(netlist, w)| format!("{} {} at {} {}", significant(w.value.value), w.value.unit, w.value.at, on_netlist(netlist)))
                    .collect();
                let with: Vec<String> = under
                    .iter()
                    .filter(|j| j.row == row)
                    .map(|j| format!("{} {} at {} {}", significant(j.value), j.unit, j.at, on_netlist(&j.netlist)))
                    .collect();
                let with = if with.is_empty() { "signoff's run of the fault gives no figure".to_string() } else { format!("with it, {}", list_of(&with)) };
                if !without.is_empty() {
                    let _ = writeln!(out, "\nThe worst {row} without the fault is {}, and {with}.", list_of(&without));
                }
            }
        }

        // Crossings
        let _ = writeln!(out, "\n## Crossings\n");
        let _ = writeln!(
            out,
            "`make crossings` ran the ac, op, pd and wake benches of kedcol_amp's schematic, and the ios bench without \
             mismatch and the azloop bench of kedcol_cmp's, once at each crossing of the corners, on commit {}, with \
             cload = {}. The worst row is the binding row that the crossing comes nearest to missing, and its margin is \
             the share of the limit by which it is met.\n",
            crossings.commit,
            crossings.cload
        );
        out += &crossings::markdown(crossings)?;

        // Extracted pair
        if !extracted.is_empty() {
            let _ = writeln!(out, "\n## Extracted pair\n");
            let _ = writeln!(
                out,
                "Magic's extraction of each cell on its own, in signoff's pex of commit {commit}, gives this wiring \
                 capacitance in fF on the drains of the input pair and of the load, with its share to each port. The \
                 total also holds the share to nets that are no port, such as the substrate outside the load's n-well. \
                 The devices' own junction and gate capacitance is not in it."
            );
            for (cell, table) in extracted {
                let _ = writeln!(out, "\n### {cell}\n");
                out += table;
            }
        }

        // Extracted column
        let _ = writeln!(out, "\n## Extracted column\n");
        let _ = writeln!(
            out,
            "Magic's flat extraction of kedcol_cmp, in signoff's pex of commit {commit}, gives this wiring capacitance in \
             fF between INN and each phase line of the column: the gates of its switches, each phase and its \
             complement, then the ports AZ and AZB. Each figure is the sum of every capacitor between the two nets.\n"
        );
        out += &coupling::markdown(&column.coupling);

        // Layout
        let _ = writeln!(out, "\n## Layout\n");
        match floorplan {
            Some(text) => {
                out += text.trim_end();
                out += "\n";
            }
            None => {
                let _ = writeln!(out, "The floorplan is not described here, since doc/floorplan.md is missing.");
            }
        }
        let cells = self.cells()?;
        let not_laid_out = self.not_laid_out();
        let amplifier: Vec<&str> = AMPLIFIER.iter().copied().filter(|c| not_laid_out.contains(c)).collect();
        if !amplifier.is_empty() {
            let _ = writeln!(out, "\nSignoff's run of commit {commit} found no layout of {}.", list(&amplifier));
        }
        if !cells.is_empty() {
            let mut names: Vec<&str> = vec!["area_um2", "wiring_fF"];
            for (_, figures) in &cells {
                names.extend(figures.keys().filter(|n| !names.contains(n)).copied().collect::<Vec<_>>());
            }
            let header: Vec<String> = names
                .iter()
                .map(|n| match *n {
                    "area_um2" => "area um^2".to_string(),
                    "wiring_fF" => "wiring fF".to_string(),
                    other => other.to_string(),
                })
                .collect();
            let _ = writeln!(out, "\nThe area is the bounding box that signoff's lvs gives, and the wiring capacitance its pex's total, of each laid-out cell.\n");
            let _ = writeln!(out, "| cell | {} | run |", header.join(" | "));
            let _ = writeln!(out, "|---|{}---|", "---|".repeat(names.len()));
            for (cell, figures) in &cells {
                let row: Vec<String> = names.iter().map(|n| figures.get(n).map(|v| significant(*v)).unwrap_or_default()).collect();
                let _ = writeln!(out, "| {cell} | {} | {commit} |", row.join(" | "));
            }
        }
        let _ = writeln!(
            out,
            "\nThe column's and the comparator's outlines are the box of every shape of the cell and of everything it \
             places in the built GDS. The column's width stands beside the pitch of the default design.\n"
        );
        let _ = writeln!(out, "| cell | width um | pitch um | height um |\n|---|---|---|---|");
        let (col, cmp) = (&column.column, &column.comparator);
        let _ = writeln!(out, "| {} | {:.3} | {:.3} | {:.3} |", col.cell, col.width_um, column.pitch_um, col.height_um);
        let _ = writeln!(out, "| {} | {:.3} |  | {:.3} |", cmp.cell, cmp.width_um, cmp.height_um);
        out += &density_table(&column.column_density, &column.comparator_density);
        let _ = writeln!(
            out,
            "\n`make pictures`, which `make results` runs, renders the amplifier's layout to build/picture/kedcol_amp.png \
             and the column's to build/picture/kedcol_col.png with KLayout (`make picture CELL=kedcol_core` for another \
             cell). The pictures are not committed."
        );
        out += &bank_section(banks, &self.report.figures, commit)?;
        Ok(out)
    }
}

/// The banks under Layout: their floorplan, outline and smallest pitch, each rail's drop at its worst corner, each
/// metal's share, and the picture of the default design's bank. `figures` are signoff's, for each bank's area.
pub fn bank_section(banks: &[BankLayout], figures: &BTreeMap<String, f64>, commit: &str) -> Result<String, String> {
    if banks.is_empty() {
        return Err("no bank to show: give kedcol results the designs that make builds".into());
    }
    let bound = rails::DROP_MAX_MV;
    let mut out = String::from("\n### Banks\n\n");
    let _ = writeln!(
        out,
        "A bank places kedcol_bias at its left end and the columns to its right at the pitch. Each line continues from \
         cell to cell across the gaps, and the columns' section lines run on over the bias cell to the bank's left \
         edge, where the shared ports have their pins. VDD and VSS run along the foot on 3 um of met4 and are pinned \
         at the right end as well, so that the far column's drop stays well under the tiler's bound of {bound} mV. \
         The tiler takes each rail as its foot line, fed at the pins and drawn from where the core's vias meet it, \
         and the columns' upper line, joined to it by each column's met2 riser, with the resistances of Magic's \
         extraction style at each corner; tests/rails.rs holds it against kedcol_bank16 extracted with wire \
         resistance at ff_85.\n"
    );
    let _ = writeln!(
        out,
        "The outline and the shares come from the GDS that `make` built, and the pitch and the drops from kedcol's \
         tiler, which `kedcol results` runs on the same designs. Both are of commit {commit}, the commit that signoff \
         ran on, since `make results` requires the tree to be at that commit. The area is the outline's, beside \
         signoff's, the bounding box that its lvs gives, and the smallest pitch is the column's width rounded up to \
         10 nm.\n"
    );
    let _ = writeln!(out, "| bank | design | width um | height um | area um^2 | signoff's area um^2 | pitch um | smallest pitch um | run |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
    for bank in banks {
        let (tiler, outline) = (&bank.tiler, &bank.outline);
        let key = format!("{}.area_um2", tiler.cell);
        let signoff = match figures.get(&key) {
            Some(&area) if area > 0.0 => significant(area),
            Some(area) => return Err(format!("figure {key} = {area} is not a cell's area")),
            None => "not in the run".into(),
        };
        let _ = writeln!(
            out,
            "| {} | {} | {:.3} | {:.3} | {} | {signoff} | {:.3} | {:.3} | {commit} |",
            tiler.cell,
            tiler.source,
            outline.width_um,
            outline.height_um,
            significant(outline.width_um * outline.height_um),
            tiler.pitch_nm as f64 / 1e3,
            tiler.smallest_pitch_nm as f64 / 1e3
        );
    }

    // Drops
    let _ = writeln!(
        out,
        "\nEach rail is shown at the corner of its largest drop, fed at both ends, with its worst column counted from 0 \
         beside the bias cell. The last figure is the same rail's largest drop at that corner when it is fed from the \
         bias strip's end alone, for comparison.\n"
    );
    let _ = writeln!(out, "| bank | rail | corner | column | drop mV | fed at one end, mV | run |\n|---|---|---|---|---|---|---|");
    for bank in banks {
        let rails = worst_by_rail(&bank.tiler.drops);
        if rails.is_empty() {
            return Err(format!("the tiler gives no drop of {}", bank.tiler.cell));
        }
        for d in rails {
            let _ = writeln!(out, "| {} | {} | {} | {} | {:.2} | {:.2} | {commit} |", bank.tiler.cell, d.net, d.corner, d.column, d.drop_mv, d.one_end_mv);
        }
    }
    let worst = rails::worst(banks.iter().flat_map(|b| &b.tiler.drops)).expect("a bank with drops");
    let worst_bank = banks.iter().find(|b| b.tiler.drops.iter().any(|d| std::ptr::eq(d, worst))).expect("the bank of its drop");
    let nets: Vec<&str> = worst_bank.tiler.drops.iter().filter(|d| d.corner == worst.corner && d.column == worst.column && d.drop_mv == worst.drop_mv).map(|d| d.net.as_str()).collect();
    let _ = writeln!(
        out,
        "\n{} {} most in {}, {:.2} mV at column {} at {}, against the tiler's bound of {bound} mV.",
        list(&nets),
        if nets.len() == 1 { "drops" } else { "drop" },
        worst_bank.tiler.cell,
        worst.drop_mv,
        worst.column,
        worst.corner
    );

    // Shares
    let _ = writeln!(
        out,
        "\nEach metal's share is the area that its shapes cover in the bank's built GDS, counted once where they \
         overlap, as a percentage of the bank's box above.\n"
    );
    let densities: Vec<&Density> = banks.iter().map(|b| &b.density).collect();
    out += &shares_table(&densities, "No metal of any bank is over its bound.");
    let _ = writeln!(out, "\n`make pictures` also renders kedcol_bank8, the default design's bank, to build/picture/kedcol_bank8.png.");
    Ok(out)
}

/// Each rail's largest drop over the corners, the first of equals, in the order that the rails first appear.
pub fn worst_by_rail(drops: &[RailDrop]) -> Vec<&RailDrop> {
    let mut nets: Vec<&str> = Vec::new();
    for d in drops {
        if !nets.contains(&d.net.as_str()) {
            nets.push(&d.net);
        }
    }
    nets.into_iter().filter_map(|net| rails::worst(drops.iter().filter(|d| d.net == net))).collect()
}

/// Each design's bank in order of columns, with its outline and shares from CELL.gds in `gds`, which must have the
/// outline that the tiler draws at this commit; a bank that two designs build alike is shown once.
pub fn banks(gds: &Path, reports: &[BankReport]) -> Result<Vec<BankLayout>, String> {
    let mut unique: Vec<&BankReport> = Vec::new();
    for report in reports {
        let same = |other: &BankReport| BankReport { source: String::new(), ..other.clone() } == BankReport { source: String::new(), ..report.clone() };
        match unique.iter().find(|b| b.cell == report.cell) {
            Some(b) if same(b) => {}
            Some(b) => return Err(format!("{}: {} and {} both build it, and differently", report.cell, b.source, report.source)),
            None => unique.push(report),
        }
    }
    unique.sort_by_key(|b| b.columns);
    let mut banks = Vec::new();
    for tiler in unique {
        let outline = outline::load(gds, &tiler.cell)?;
        let built = [outline.width_um, outline.height_um].map(|um| (um * 1e3).round() as i64);
        if built != [tiler.width_nm, tiler.height_nm] {
            let um = |nm: i64| nm as f64 / 1e3;
            return Err(format!(
                "{}: {} is {} x {} um, and the tiler draws it {} x {} um at this commit: run make",
                outline::built(gds, &tiler.cell)?.display(),
                tiler.cell,
                um(built[0]),
                um(built[1]),
                um(tiler.width_nm),
                um(tiler.height_nm)
            ));
        }
        let density = density::load(gds, &tiler.cell)?;
        banks.push(BankLayout { tiler: tiler.clone(), outline, density });
    }
    Ok(banks)
}

/// Each metal's share of the column and of the comparator beside the kit's bound, and the metals over it.
pub fn density_table(column: &Density, comparator: &Density) -> String {
    let mut out = String::from(
        "\nEach metal's share is the area that its shapes cover in the built GDS, counted once where they overlap, as a \
         percentage of the cell's box above. The kit's density rules bound each metal from above only.\n\n",
    );
    out += &shares_table(&[column, comparator], "No metal of either cell is over its bound.");
    out
}

/// Each metal's share of each cell beside the kit's bound, in the first cell's order of metals, and the metals over
/// it; `none_over` is said when there are none.
pub fn shares_table(cells: &[&Density], none_over: &str) -> String {
    let mut out = String::from("| layer |");
    for density in cells {
        let _ = write!(out, " {} share % |", density.cell);
    }
    let _ = writeln!(out, " bound % |\n|---|{}---|", "---|".repeat(cells.len()));
    for share in cells.first().map(|d| d.shares.as_slice()).unwrap_or_default() {
        let _ = write!(out, "| {} |", share.layer.name);
        for density in cells {
            let beside = density.shares.iter().find(|s| s.layer == share.layer);
            let _ = write!(out, " {} |", beside.map(|s| significant(s.percent())).unwrap_or_default());
        }
        let _ = writeln!(out, " {} |", share.max_percent);
    }
    let mut over = Vec::new();
    for density in cells {
        over.extend(density.shares.iter().filter(|s| s.over()).map(|s| format!("{} of {}", s.layer.name, density.cell)));
    }
    match over.len() {
        0 => out += &format!("\n{none_over}\n"),
        1 => out += &format!("\n{} is over its bound.\n", over[0]),
        _ => out += &format!("\n{} are over their bounds.\n", list_of(&over)),
    }
    out
}

/// The reference's comparator offsets, Home Work 3, report, comparator circuit (A) and (B).
pub const REFERENCE_RAW_MV: f64 = 77.81212;
pub const REFERENCE_STORED_MV: f64 = 48.5;

/// A mismatch row's mean and 3 sigma at one corner, from signoff's two values there, mean - 3 sigma and mean + 3 sigma.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub corner: String,
    pub netlist: String,
    pub mean: f64,
    pub three_sigma: f64,
}

/// The spread of `row` at each corner and netlist of `values`, in their order; a corner with other than two values
/// is an error.
pub fn spreads(values: &[Value], row: &str) -> Result<Vec<Spread>, String> {
    let mut groups: Vec<(&str, &str, Vec<f64>)> = Vec::new();
    for v in values.iter().filter(|v| v.row == row) {
        match groups.iter_mut().find(|(corner, netlist, _)| *corner == v.corner() && *netlist == v.netlist) {
            Some(group) => group.2.push(v.value),
            None => groups.push((v.corner(), &v.netlist, vec![v.value])),
        }
    }
    groups
        .into_iter()
        .map(|(corner, netlist, pair)| match pair[..] {
            [a, b] => Ok(Spread { corner: corner.into(), netlist: netlist.into(), mean: (a + b) / 2.0, three_sigma: (a - b).abs() / 2.0 }),
            _ => Err(format!("{row} has {} values at {corner} {}, not the two bounds of 3 sigma about the mean", pair.len(), on_netlist(netlist))),
        })
        .collect()
}

/// The value of `row` at `corner` on `netlist`, the only one there.
fn at_corner(values: &[Value], row: &str, corner: &str, netlist: &str) -> Option<f64> {
    let mut found = values.iter().filter(|v| v.row == row && v.corner() == corner && v.netlist == netlist);
    let first = found.next()?;
    found.next().is_none().then_some(first.value)
}

/// The comparator's rows through power-down and wake-up.
pub const WAKE_ROWS: [&str; 5] = ["pd_inn_min", "wake_decision_compare_below", "wake_decision_compare_above", "wake_decision_late_below", "wake_decision_late_above"];

/// What the comparator's tables show for a figure that signoff did not give.
pub const NOT_RUN: &str = "not run";

/// A figure to five significant digits, or not run.
fn or_not_run(x: Option<f64>) -> String {
    x.map(significant).unwrap_or_else(|| NOT_RUN.into())
}

/// The corners of the values of `rows` on either netlist, in the order of `values`.
fn corners_of<'a>(values: &'a [Value], rows: &[&str]) -> Vec<&'a str> {
    let mut corners = Vec::new();
    for v in values.iter().filter(|v| rows.contains(&v.row.as_str())) {
        if !corners.contains(&v.corner()) {
            corners.push(v.corner());
        }
    }
    corners
}

/// The comparator's section: the offset after storage, the threshold split beside the reference's, the auto-zero
/// loop's margin beside the amplifier's, and the rows through power-down and wake-up. Each of its own rows is shown
/// at each corner on the schematic and after extraction.
pub fn comparator(values: &[Value], predictions: &[Prediction]) -> Result<String, String> {
    let mut out = String::from("\n## Comparator\n\n");
    let offsets = spreads(values, "offset_ios")?;
    if offsets.is_empty() {
        out += "The run gives no value of offset_ios, so the comparator is not shown.\n";
        return Ok(out);
    }
    out += "The offset after input offset storage, vos of the ios bench, over signoff's 40 fixed-seed mismatch samples \
            at each corner, on the schematic and after extraction. offset_ios holds the mean less and plus 3 sigma \
            within its limits. Sigma is a third of the 3 sigma that signoff gives. A figure that signoff did not give \
            reads not run, here and in the tables below.\n\n\
            | corner | mean mV schematic | extracted | sigma mV schematic | extracted | mean - 3 sigma mV schematic | extracted | mean + 3 sigma mV schematic | extracted |\n\
            |---|---|---|---|---|---|---|---|---|\n";
    for corner in corners_of(values, &["offset_ios"]) {
        let figures = |figure: fn(&Spread) -> f64| {
            let on = |netlist: &str| offsets.iter().find(|o| o.corner == corner && o.netlist == netlist).map(figure);
            NETLISTS.map(|netlist| or_not_run(on(netlist))).join(" | ")
        };
        let _ = writeln!(
            out,
            "| {corner} | {} | {} | {} | {} |",
            figures(|o| o.mean),
            figures(|o| o.three_sigma / 3.0),
            figures(|o| o.mean - o.three_sigma),
            figures(|o| o.mean + o.three_sigma)
        );
    }

    // Threshold split
    out += &format!(
        "\nThe reference's comparator problem on kedcol_amp (the cmp bench): M1's threshold 5% above and M2's 5% below \
         the unit's, as sources in series with the gates, and the storage network of kit devices in the bench. The \
         reference reached {REFERENCE_RAW_MV:.1} mV raw and {REFERENCE_STORED_MV} mV after input series cancellation (Home Work 3, report, \
         comparator circuit (A) and (B)).\n\n| corner | netlist | raw mV | after storage mV |\n|---|---|---|---|\n"
    );
    let mut split = 0;
    for v in values.iter().filter(|v| v.row == "cmp_raw_offset") {
        let stored = or_not_run(at_corner(values, "cmp_stored_offset", v.corner(), &v.netlist));
        let _ = writeln!(out, "| {} | {} | {} | {stored} |", v.corner(), netlist_words(&v.netlist), significant(v.value));
        split += 1;
    }
    if split == 0 {
        out += "| the run gives no value of cmp_raw_offset | | | |\n";
    }
    let _ = writeln!(out, "| reference | | {REFERENCE_RAW_MV:.1} | {REFERENCE_STORED_MV} |");

    // Auto-zero loop
    out += "\nThe follower's phase margin in the auto-zero phase (az_phase_margin, the azloop bench on kedcol_cmp) beside \
            the amplifier's own (phase_margin, the ac bench on kedcol_amp) on each netlist. S1, S2 and Cs cost the \
            difference, which the sizing predicts from their lag-lead at the loop's crossing.\n\n\
            | corner | az_phase_margin deg schematic | extracted | phase_margin deg schematic | extracted | difference deg schematic | extracted | sizing's cost deg |\n\
            |---|---|---|---|---|---|---|---|\n";
    let corners = corners_of(values, &["az_phase_margin"]);
    for corner in &corners {
        let follower = NETLISTS.map(|netlist| at_corner(values, "az_phase_margin", corner, netlist));
        let amplifier = NETLISTS.map(|netlist| at_corner(values, "phase_margin", corner, netlist));
        let difference = [0, 1].map(|i| match (follower[i], amplifier[i]) {
            (Some(az), Some(pm)) => significant(pm - az),
            _ => String::new(),
        });
        let cost = predictions.iter().find(|p| p.corner == *corner).map(|p| format!("{:.1}", p.az_cost_deg)).unwrap_or_else(|| "not predicted".into());
        let [follower, amplifier] = [follower, amplifier].map(|pair| pair.map(or_not_run).join(" | "));
        let _ = writeln!(out, "| {corner} | {follower} | {amplifier} | {} | {cost} |", difference.join(" | "));
    }
    if corners.is_empty() {
        out += "| the run gives no value of az_phase_margin | | | | | | | |\n";
    }

    // Power-down and wake-up
    out += "\nINN's lowest voltage through power-down and wake-up (pd_inn_min), and the first decision after wake-up in \
            each of the azpd bench's four cases, 1 when right. A wake_decision row is named by its case: PD falling in \
            a compare phase (compare) or just before an AZ phase ends (late), with VIN just below or above VREF.\n\n| corner |";
    for row in WAKE_ROWS {
        let name = row.strip_prefix("wake_decision_").unwrap_or(row);
        let unit = values.iter().find(|v| v.row == row).map(|v| v.unit.as_str()).filter(|u| !u.is_empty() && *u != "-");
        let _ = write!(out, " {name}{} schematic | extracted |", unit.map(|u| format!(" {u}")).unwrap_or_default());
    }
    let _ = writeln!(out, "\n|---|{}", "---|---|".repeat(WAKE_ROWS.len()));
    let corners = corners_of(values, &WAKE_ROWS);
    for corner in &corners {
        let figures: Vec<String> = WAKE_ROWS.iter().flat_map(|row| NETLISTS.map(|netlist| or_not_run(at_corner(values, row, corner, netlist)))).collect();
        let _ = writeln!(out, "| {corner} | {} |", figures.join(" | "));
    }
    if corners.is_empty() {
        let _ = writeln!(out, "| the run gives no value of pd_inn_min or the wake_decision rows |{}", " |".repeat(2 * WAKE_ROWS.len()));
    }
    Ok(out)
}

/// A cell and its figures by name.
type CellFigures<'a> = (&'a str, BTreeMap<&'a str, f64>);

/// "on the schematic" or "after extraction".
fn on_netlist(netlist: &str) -> &'static str {
    if netlist == LAYOUT {
        "after extraction"
    } else {
        "on the schematic"
    }
}

/// A list of phrases, "a", "a and b", "a, b and c".
fn list_of(items: &[String]) -> String {
    list(&items.iter().map(String::as_str).collect::<Vec<_>>())
}

impl Judged {
    /// The corner's name, the first word of `at`.
    pub fn corner(&self) -> &str {
        self.at.split_whitespace().next().unwrap_or("")
    }
}

/// The faults that the sizing predicts: the fault, the row it aims at, the prediction, and what it changes.
const FAULT_PREDICTIONS: [(&str, &str, fn(&Prediction) -> f64, &str); 3] = [
    ("cc_quarter", "phase_margin", |p| p.pm_cc_quarter_deg, "with Cc/4"),
    ("mz_short", "phase_margin", |p| p.pm_mz_short_deg, "with Mz shorted"),
    ("tail_half", "dc_gain", |p| p.gain_tail_half_db, "with the tail halved"),
];

/// The sizing's prediction of a row, to the decimals of the sizing report.
fn predicted(row: &str, p: &Prediction) -> Option<String> {
    match row {
        "dc_gain" => Some(format!("{:.1}", p.gain_db)),
        "phase_margin" => Some(format!("{:.1}", p.pm_deg)),
        "supply_current" => Some(format!("{:.1}", p.idd_ua)),
        "ugbw" => Some(format!("{:.2}", p.ugbw_mhz)),
        "slew" => Some(format!("{:.2}", p.slew_vus)),
        _ => None,
    }
}

/// Five significant digits, as signoff prints its figures.
pub fn significant(x: f64) -> String {
    if x == 0.0 || !x.is_finite() {
        return x.to_string();
    }
    let decimals = (4 - x.abs().log10().floor() as i32).max(0) as usize;
    format!("{x:.decimals$}")
}

/// "a", "a and b", "a, b and c".
fn list(items: &[&str]) -> String {
    match items {
        [] => String::new(),
        [one] => one.to_string(),
        [init @ .., last] => format!("{} and {last}", init.join(", ")),
    }
}

/// The short commit of the tree in `root`, refused when it has changes other than the results file `out`.
pub fn commit(root: &Path, out: &Path) -> Result<String, String> {
    let git = |args: &[&str]| -> Result<String, String> {
        let run = Command::new("git").current_dir(root).args(args).output().map_err(|e| format!("cannot run git: {e}"))?;
        if !run.status.success() {
            return Err(format!("git {} failed: {}", args.join(" "), String::from_utf8_lossy(&run.stderr).lines().next().unwrap_or("").trim()));
        }
        Ok(String::from_utf8_lossy(&run.stdout).into_owned())
    };
    let out = out.to_string_lossy();
    let out = out.trim_start_matches("./");
    let changed: Vec<String> = git(&["status", "--porcelain", "--untracked-files=all"])?
        .lines()
        .filter_map(|l| l.get(3..))
        .filter(|path| *path != out)
        .map(str::to_string)
        .collect();
    if let Some(first) = changed.first() {
        let more = if changed.len() > 1 { format!(" and {} more", changed.len() - 1) } else { String::new() };
        return Err(format!("the tree has changes besides {out} ({first}{more}), so the report belongs to no commit: commit them and run make signoff"));
    }
    Ok(git(&["rev-parse", "--short", "HEAD"])?.trim().to_string())
}

/// The commit that `make signoff` recorded (`text`, its first line, then `git status --porcelain`), which must be
/// `head` with nothing changed, since the report of any other tree would be named as this commit's.
pub fn ran_on(text: &str, head: &str) -> Result<(), String> {
    let mut lines = text.lines();
    let recorded = lines.next().map(str::trim).filter(|c| !c.is_empty()).ok_or("build/signoff.commit names no commit: run make signoff")?;
    if let Some(change) = lines.map(str::trim).find(|l| !l.is_empty()) {
        return Err(format!("signoff ran on {recorded} with changes ({change}): commit them and run make signoff"));
    }
    if recorded != head {
        return Err(format!("signoff ran on {recorded}, and the tree is at {head}: run make signoff"));
    }
    Ok(())
}

/// The floorplan's text, or None when the file is missing; an empty or unreadable file fails.
pub fn floorplan(path: &Path) -> Result<Option<String>, String> {
    match fs::read_to_string(path) {
        Ok(text) if text.trim().is_empty() => Err(format!("{} is empty: write the floorplan or remove the file", path.display())),
        Ok(text) => Ok(Some(text)),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(None),
        Err(e) => Err(format!("cannot read {} ({e})", path.display())),
    }
}

/// Writes `text` to a temporary file beside `out` and renames it into place.
pub fn write(out: &Path, text: &str) -> Result<(), String> {
    let name = out.file_name().ok_or_else(|| format!("{} names no file", out.display()))?;
    let temp = out.with_file_name(format!("{}.part", name.to_string_lossy()));
    fs::write(&temp, text).and_then(|()| fs::rename(&temp, out)).map_err(|e| {
        let _ = fs::remove_file(&temp);
        format!("cannot write {}: {e}", out.display())
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn value(row: &str, corner: &str, value: f64) -> Value {
        Value { row: row.into(), at: format!("{corner} cload=2p, 3sigma of 40 samples"), value, unit: "mV".into(), netlist: SCHEMATIC.into() }
    }

    #[test]
    fn csv_fields_keep_quoted_commas() {
        assert_eq!(csv_fields("offset_ios,\"tt cload=2p, 3sigma of 40 samples\",-1.1,mV,schematic"), Some(["offset_ios", "tt cload=2p, 3sigma of 40 samples", "-1.1", "mV", "schematic"].map(String::from).to_vec()));
        assert_eq!(csv_fields("a,\"say \"\"b\"\"\",c"), Some(["a", "say \"b\"", "c"].map(String::from).to_vec()));
        assert_eq!(csv_fields("a,\"b,c"), None);
    }

    #[test]
    fn a_mismatch_row_has_two_values_at_a_corner_and_no_more() {
        let spec = crate::spec::embedded().unwrap();
        let line = |v: f64| format!("offset_ios,\"tt cload=2p, 3sigma of 40 samples\",{v},mV,schematic\n");
        let header = "row,where,value,unit,netlist\n";
        let two = format!("{header}{}{}", line(-1.2), line(-0.8));
        assert_eq!(parse_values(&two, "x", &spec).map(|v| v.len()), Ok(2));
        let three = format!("{two}{}", line(-1.0));
        assert!(parse_values(&three, "x", &spec).unwrap_err().contains("line 4: a value of offset_ios"));
        let twice = format!("{header}dc_gain,tt cload=2p,80,dB,layout\ndc_gain,tt cload=2p,81,dB,layout\n");
        assert!(parse_values(&twice, "x", &spec).unwrap_err().contains("beyond its 1"));
        assert!(parse_values(&format!("{header}offset_ios,\"tt cload=2p,-1,mV,schematic\n"), "x", &spec).unwrap_err().contains("quote"));
    }

    #[test]
    fn spread_is_the_same_whichever_bound_comes_first() {
        for (a, b) in [(-3.2, -2.6), (-2.6, -3.2)] {
            let got = spreads(&[value("offset_ios", "tt", a), value("offset_ios", "tt", b)], "offset_ios").unwrap();
            assert_eq!(got.len(), 1);
            assert!((got[0].mean + 2.9).abs() < 1e-12 && (got[0].three_sigma - 0.3).abs() < 1e-12, "{got:?}");
        }
    }

    #[test]
    fn corners_keep_their_own_pairs() {
        let values = [value("offset_ios", "tt", -1.0), value("offset_ios", "ff_85", -5.0), value("offset_ios", "tt", 1.0), value("offset_ios", "ff_85", -3.0)];
        let got = spreads(&values, "offset_ios").unwrap();
        let shown: Vec<(&str, f64, f64)> = got.iter().map(|s| (s.corner.as_str(), s.mean, s.three_sigma)).collect();
        assert_eq!(shown, [("tt", 0.0, 1.0), ("ff_85", -4.0, 1.0)]);
    }

    #[test]
    fn a_corner_without_two_bounds_fails() {
        assert!(spreads(&[value("offset_ios", "tt", -1.0)], "offset_ios").unwrap_err().contains("1 values at tt"));
        let three = [value("offset_ios", "tt", -1.0), value("offset_ios", "tt", 1.0), value("offset_ios", "tt", 0.0)];
        assert!(spreads(&three, "offset_ios").unwrap_err().contains("3 values at tt"));
        assert_eq!(spreads(&[value("other", "tt", 1.0)], "offset_ios"), Ok(vec![]));
    }

    #[test]
    fn the_loop_is_shown_beside_the_amplifiers_margin_at_its_corner() {
        let values = [
            value("offset_ios", "tt", -3.0),
            value("offset_ios", "tt", -2.0),
            Value { row: "phase_margin".into(), at: "tt cload=2p".into(), value: 84.5, unit: "deg".into(), netlist: SCHEMATIC.into() },
            Value { row: "phase_margin".into(), at: "ff_85 cload=2p".into(), value: 90.0, unit: "deg".into(), netlist: SCHEMATIC.into() },
            Value { row: "az_phase_margin".into(), at: "tt cload=2p".into(), value: 69.5, unit: "deg".into(), netlist: SCHEMATIC.into() },
        ];
        let text = comparator(&values, &[]).unwrap();
        assert!(text.contains("| tt | -2.5000 | not run | 0.16667 | not run | -3.0000 | not run | -2.0000 | not run |"), "{text}");
        assert!(text.contains("| tt | 69.500 | not run | 84.500 | not run | 15.000 |  | not predicted |"), "{text}");
        assert!(text.contains("| the run gives no value of cmp_raw_offset |"), "{text}");
        assert!(text.contains("| the run gives no value of pd_inn_min or the wake_decision rows |"), "{text}");
    }
}
