//! doc/results.md from signoff's report: the run, the specification's rows at their worst corners beside the hand
//! sizing's prediction, the planted faults with the figure that caught each, and the cells' figures. Every input is
//! read whole and checked against the others before anything is written, and the file is written beside its place
//! and renamed, so a bad input leaves the last results as they were.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use serde::Deserialize;

use crate::crossings;
use crate::sizing::Prediction;
use crate::spec::{Row, Spec};

/// Relative difference allowed between the worst value chosen here and signoff's figure of the row.
pub const FIGURE_TOLERANCE: f64 = 1e-6;

/// The netlist that every row is held to until the layouts exist.
pub const SCHEMATIC: &str = "schematic";
const NETLISTS: [&str; 2] = [SCHEMATIC, "extracted"];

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

/// What caught a planted fault, or why nothing did.
#[derive(Clone, Debug, PartialEq)]
pub enum Caught {
    Spec { row: String, netlist: String, value: f64, unit: String, at: String },
    Drc { cell: String, rule: String },
    Command { exit: i32, printed: String },
    /// Not caught: signoff's text, and the pending list's reason when the fault stands there.
    Not { text: String, pending: Option<String> },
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
    /// A study row with no limit: its least and greatest value on the schematic.
    Study { least: Value, greatest: Value },
}

/// Everything signoff's run gives the results, read and checked.
#[derive(Clone, Debug)]
pub struct Signoff {
    pub report: Report,
    pub values: Vec<Value>,
    pub rows: Vec<(Row, Measured)>,
    pub faults: Vec<Fault>,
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
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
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
        if values.iter().any(|v| v.row == row && v.at == at && v.netlist == netlist) {
            return Err(at_line(format!("a second value of {row} at {at} on the {netlist}")));
        }
        values.push(Value { row: row.into(), at: at.into(), value: number, unit: unit.into(), netlist: netlist.into() });
    }
    Ok(values)
}

/// The figure that caught a fault, from the text of its item in the faults check.
pub fn parse_fault(item: &Item, spec: &Spec) -> Result<Fault, String> {
    let unread = || format!("fault {}: cannot read the figure from {:?}", item.name, item.text);
    let caught = match item.status.as_str() {
        "fail" => Caught::Not { text: item.text.clone(), pending: item.pending.clone() },
        "pass" => {
            if let Some(rest) = item.text.strip_prefix("caught by spec:") {
                // phase_margin/schematic: 29.48699 deg (at least 45) at ff_m40 cload=2p; 7 values from ...
                let (target, rest) = rest.split_once(": ").ok_or_else(unread)?;
                let (row, netlist) = target.split_once('/').ok_or_else(unread)?;
                spec.row(row).map_err(|e| format!("fault {}: {e}", item.name))?;
                let (figure, rest) = rest.split_once(" (").ok_or_else(unread)?;
                let [value, unit] = figure.split_whitespace().collect::<Vec<_>>()[..] else { return Err(unread()) };
                let value: f64 = value.parse().ok().filter(|v: &f64| v.is_finite()).ok_or_else(unread)?;
                let (_, rest) = rest.split_once(") at ").ok_or_else(unread)?;
                let at = rest.split(';').next().unwrap_or("").trim();
                let corner = at.split_whitespace().next().unwrap_or("");
                if !spec.corners.iter().any(|c| c.name == corner) {
                    return Err(unread());
                }
                Caught::Spec { row: row.into(), netlist: netlist.into(), value, unit: unit.into(), at: at.into() }
            } else if let Some(rest) = item.text.strip_prefix("caught by drc:") {
                // kedcol_unit_n/m1.2: KLayout: 6 of 'm1.2 : min. m1 spacing : 0.14um' at ...
                let (target, _) = rest.split_once(": ").ok_or_else(unread)?;
                let (cell, rule) = target.split_once('/').ok_or_else(unread)?;
                if cell.is_empty() || rule.is_empty() {
                    return Err(unread());
                }
                Caught::Drc { cell: cell.into(), rule: rule.into() }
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

/// A study row's range on the schematic; signoff's figure of it, which is one corner's value, must be among them.
fn study(row: &Row, values: &[Value], report: &Report, spec_check: &Check, source: &str) -> Result<Measured, String> {
    let of_row: Vec<&Value> = values.iter().filter(|v| v.row == row.name && v.netlist == SCHEMATIC).collect();
    let key = format!("spec.{}.{SCHEMATIC}", row.name);
    let (Some(least), Some(greatest)) = (
        of_row.iter().copied().min_by(|a, b| a.value.total_cmp(&b.value)),
        of_row.iter().copied().min_by(|a, b| b.value.total_cmp(&a.value)),
    ) else {
        if report.figures.contains_key(&key) {
            return Err(format!("{source}: figure {key} has no value of {} on the schematic in values.csv", row.name));
        }
        let reason = not_measured(spec_check, row).ok_or_else(|| format!("{source}: signoff measured no {} and gave no reason", row.name))?;
        return Ok(Measured::Not(reason));
    };
    match report.figures.get(&key) {
        Some(&figure) if of_row.iter().any(|v| same_figure(v.value, figure)) => Ok(Measured::Study { least: least.clone(), greatest: greatest.clone() }),
        Some(&figure) => Err(format!("{source}: the report's {key} = {figure} is none of the values of {} in values.csv", row.name)),
        None => Err(format!("{source}: no figure {key} for the values of {} in values.csv", row.name)),
    }
}

impl Signoff {
    /// The report, values.csv beside it in spec/, each row's worst value against signoff's figure, and the faults.
    pub fn read(report_path: &Path, spec: &Spec) -> Result<Signoff, String> {
        let source = report_path.display().to_string();
        let text = fs::read_to_string(report_path).map_err(|e| format!("cannot read {source} ({e}): run make signoff"))?;
        let report = parse_report(&text, &source)?;
        let values_path = report_path.parent().unwrap_or(Path::new(".")).join("spec").join("values.csv");
        let values_source = values_path.display().to_string();
        let text = fs::read_to_string(&values_path).map_err(|e| format!("cannot read {values_source} ({e}): run make signoff"))?;
        let values = parse_values(&text, &values_source, spec)?;
        Signoff::from_parts(report, values, spec, &source)
    }

    /// Checks a report and its values against each other and the specification.
    pub fn from_parts(report: Report, values: Vec<Value>, spec: &Spec, source: &str) -> Result<Signoff, String> {
        let spec_check = report.check("spec").ok_or_else(|| format!("{source}: the report has no spec check"))?;

        // Figures of rows the specification does not have
        for name in report.figures.keys() {
            if let Some(rest) = name.strip_prefix("spec.") {
                let row = rest.rsplit_once('.').map(|(row, _)| row).unwrap_or(rest);
                spec.row(row).map_err(|e| format!("{source}: figure {name}: {e}"))?;
            }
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
            let mut worst_of = BTreeMap::new();
            for netlist in NETLISTS {
                let of_row: Vec<&Value> = values.iter().filter(|v| v.row == row.name && v.netlist == netlist).collect();
                let key = format!("spec.{}.{netlist}", row.name);
                let figure = report.figures.get(&key);
                let Some(chosen) = worst(row, &of_row) else {
                    if figure.is_some() {
                        return Err(format!("{source}: figure {key} has no value of {} on the {netlist} in values.csv", row.name));
                    }
                    continue;
                };
                match figure {
                    Some(&figure) if !same_figure(chosen.value, figure) => {
                        return Err(format!(
                            "the worst {} on the {netlist} in values.csv, {} {} at {}, is not the report's {key} = {figure}",
                            row.name, chosen.value, chosen.unit, chosen.at
                        ));
                    }
                    None if netlist == SCHEMATIC => return Err(format!("{source}: no figure {key} for the values of {} in values.csv", row.name)),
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
        let mut faults = fault_check.items.iter().map(|item| parse_fault(item, spec)).collect::<Result<Vec<_>, _>>()?;
        faults.sort_by(|a, b| a.name.cmp(&b.name));
        Ok(Signoff { report, values, rows, faults })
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

    /// The row's worst value on the schematic.
    fn worst_on_schematic(&self, row: &str) -> Option<&Worst> {
        self.rows.iter().find(|(r, _)| r.name == row).and_then(|(_, m)| match m {
            Measured::Worst(by_netlist) => by_netlist.get(SCHEMATIC),
            Measured::Not(_) | Measured::Study { .. } => None,
        })
    }

    /// doc/results.md, with `commit` the run's and `predictions` the sizing's at every corner.
    /// `extracted` holds a table of the drains' wiring capacitance for each cell of the pair study.
    pub fn render(
        &self,
        commit: &str,
        spec: &Spec,
        predictions: &[Prediction],
        crossings: &crossings::Study,
        extracted: &[(String, String)],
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
            "Each row is shown at its worst corner on the schematic, which is the least value for a row with a minimum, the \
             greatest for a row with a maximum and the one nearest a limit for a row with both. The margin is the distance \
             from that value to the limit, positive when the row is met. The sizing column is the hand sizing's prediction \
             at {}, as `kedcol size` reports it.",
            typical.corner
        );
        let others = self.values.iter().filter(|v| v.netlist != SCHEMATIC).count();
        if others > 0 {
            let _ = writeln!(out, "The {others} values on the extracted netlists are not shown yet.");
        }
        let _ = writeln!(out, "\n| row | figure | min | max | stretch | worst corner | worst | margin | sizing at {} | unit |", typical.corner);
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|");
        for (row, measured) in self.rows.iter().filter(|(_, m)| !matches!(m, Measured::Study { .. })) {
            let limit = |l: Option<f64>| l.map(|x| x.to_string()).unwrap_or_default();
            let stretch = if row.stretch { "yes" } else { "no" };
            let sizing = predicted(&row.name, typical).unwrap_or_else(|| "not predicted".into());
            let (at, value, margin) = match measured {
                Measured::Worst(by_netlist) => match by_netlist.get(SCHEMATIC) {
                    Some(w) => (w.value.at.clone(), significant(w.value.value), significant(w.margin)),
                    None => ("not measured on the schematic".into(), String::new(), String::new()),
                },
                Measured::Not(reason) => (format!("not measured: {reason}"), String::new(), String::new()),
                Measured::Study { .. } => unreachable!("study rows are left out of this table"),
            };
            let _ = writeln!(
                out,
                "| {} | `{}` | {} | {} | {stretch} | {at} | {value} | {margin} | {sizing} | {} |",
                row.name,
                row.figure,
                limit(row.min),
                limit(row.max),
                row.unit
            );
        }

        // Studies
        let studies: Vec<(&Row, &Value, &Value)> = self
            .rows
            .iter()
            .filter_map(|(row, m)| match m {
                Measured::Study { least, greatest } => Some((row, least, greatest)),
                _ => None,
            })
            .collect();
        if !studies.is_empty() {
            let _ = writeln!(out, "\n## Studies\n");
            let _ = writeln!(out, "Rows of the project's own, with no limit, so that signoff runs a study bench at every corner.\n");
            let _ = writeln!(out, "| row | figure | least | at | greatest | at | unit |\n|---|---|---|---|---|---|---|");
            for (row, least, greatest) in studies {
                let _ = writeln!(out, "| {} | `{}` | {} | {} | {} | {} | {} |", row.name, row.figure, significant(least.value), least.at, significant(greatest.value), greatest.at, row.unit);
            }
        }

        // Faults
        let _ = writeln!(out, "\n## Faults\n");
        let predicted_faults: Vec<&str> = FAULT_PREDICTIONS.iter().map(|f| f.0).collect();
        let _ = writeln!(
            out,
            "Each fault is planted by a patch in a copy of the project, which signoff rebuilds and checks. A caught fault is \
             shown with the figure that caught it. The sizing predicts {}, each at the corner where signoff caught it, or \
             for a fault that was not caught, at its row's worst corner without the fault.\n",
            list(&predicted_faults)
        );
        let _ = writeln!(out, "| fault | signoff | caught by | figure | at | sizing |");
        let _ = writeln!(out, "|---|---|---|---|---|---|");
        let mut open = Vec::new();
        for fault in &self.faults {
            let (status, by, figure, mut at) = match &fault.caught {
                Caught::Spec { row, netlist, value, unit, at } => ("pass", format!("spec:{row} on the {netlist}"), format!("{} {unit}", significant(*value)), at.clone()),
                Caught::Drc { cell, rule } => ("pass", "drc".into(), format!("rule {rule} in {cell}"), String::new()),
                Caught::Command { exit, printed } => ("pass", "its command".into(), format!("exit {exit}, printed '{printed}'"), String::new()),
                Caught::Not { text, pending } => {
                    open.push((fault.name.as_str(), pending, text));
                    (if pending.is_some() { "open" } else { "fail" }, "not caught".into(), String::new(), String::new())
                }
            };
            let mut sizing = String::new();
            if let Some((_, row, field, with)) = FAULT_PREDICTIONS.iter().find(|f| f.0 == fault.name) {
                let corner = match &fault.caught {
                    Caught::Spec { at, .. } => at.split_whitespace().next().unwrap_or("").to_string(),
                    _ => {
                        let w = self.worst_on_schematic(row).ok_or_else(|| format!("fault {}: {row} has no worst corner on the schematic to predict it at", fault.name))?;
                        at = format!("{}, the worst of {row}", w.value.at);
                        w.value.corner().to_string()
                    }
                };
                sizing = format!("{:.1} {} {with}", field(at_corner(&corner)?), spec.row(row)?.unit);
            }
            let _ = writeln!(out, "| {} | {status} | {by} | {figure} | {at} | {sizing} |", fault.name);
        }
        for (name, pending, text) in open {
            match pending {
                Some(reason) => writeln!(out, "\n{name} was not caught. Its reason on the pending list:\n\n> {reason}"),
                None => writeln!(out, "\n{name} was not caught, and it is not on the pending list. Signoff's item:\n\n> {text}"),
            }
            .ok();
        }

        // Crossings
        let _ = writeln!(out, "\n## Crossings\n");
        let _ = writeln!(
            out,
            "`make crossings` ran the ac, op, pd and wake benches of {}'s schematic once at each crossing of the corners, \
             on commit {}, with cload = {}. The worst row is the binding row that the crossing comes nearest to missing, and \
             its margin is the share of the limit by which it is met.\n",
            crossings::CELL,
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

        // Cells
        let mut cells: BTreeMap<&str, BTreeMap<&str, f64>> = BTreeMap::new();
        let mut names: Vec<&str> = Vec::new();
        for (key, value) in self.report.figures.iter().filter(|(k, _)| !k.starts_with("spec.")) {
            let (cell, name) = key.rsplit_once('.').ok_or_else(|| format!("figure {key} names no cell"))?;
            cells.entry(cell).or_default().insert(name, *value);
            if !names.contains(&name) {
                names.push(name);
            }
        }
        if !cells.is_empty() {
            let _ = writeln!(out, "\n## Cells\n");
            let _ = writeln!(out, "The figures that signoff gives of each laid-out cell.\n");
            let _ = writeln!(out, "| cell | {} |", names.join(" | "));
            let _ = writeln!(out, "|---|{}", "---|".repeat(names.len()));
            for (cell, figures) in &cells {
                let row: Vec<String> = names.iter().map(|n| figures.get(n).map(|v| significant(*v)).unwrap_or_default()).collect();
                let _ = writeln!(out, "| {cell} | {} |", row.join(" | "));
            }
        }
        Ok(out)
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

/// Writes `text` to a temporary file beside `out` and renames it into place.
pub fn write(out: &Path, text: &str) -> Result<(), String> {
    let name = out.file_name().ok_or_else(|| format!("{} names no file", out.display()))?;
    let temp = out.with_file_name(format!("{}.part", name.to_string_lossy()));
    fs::write(&temp, text).and_then(|()| fs::rename(&temp, out)).map_err(|e| {
        let _ = fs::remove_file(&temp);
        format!("cannot write {}: {e}", out.display())
    })
}
