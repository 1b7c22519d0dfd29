//! The crossings study of the schematics of kedcol_amp and kedcol_cmp. The amplifier's ac, op, pd and wake benches,
//! the comparator's ios bench without mismatch and its azloop bench run once at each crossing that the
//! specification's corners allow, two runs at a time from a fixed list, each in its own folder. Each crossing is
//! judged against the binding rows that these benches print, a bench that fails is recorded with its reason, and the
//! study is written to data/crossings.toml, which `load` reads back for the results generator.

use std::collections::BTreeMap;
use std::fs;
use std::io::ErrorKind;
use std::path::Path;
use std::process::{Command, Stdio};

use serde::Deserialize;

use crate::bench;
use crate::ngspice;
use crate::spec::{self, Corner, Row};

/// The cell every binding row of which the study must judge.
pub const CELL: &str = "kedcol_amp";

/// The benches in the order they run and are written, each with its cell and the figures it prints.
pub const BENCHES: [(&str, &str, &[&str]); 6] = [
    ("ac", "kedcol_amp", &["gain_db", "pm_deg", "ugbw_mhz", "f_p1_hz"]),
    ("op", "kedcol_amp", &["idd_ua"]),
    ("pd", "kedcol_amp", &["ipd_na"]),
    ("wake", "kedcol_amp", &["t_wake_us", "vout_t0_v"]),
    ("ios", "kedcol_cmp", &["vos_mv"]),
    ("azloop", "kedcol_cmp", &["az_pm_deg"]),
];

/// The bench that signoff runs as a command, kedcol's own, rather than as a deck.
const COMMAND: &str = "azloop";

/// The cells the study's benches hold.
pub fn cells() -> Vec<&'static str> {
    let mut cells: Vec<&str> = BENCHES.iter().map(|(_, cell, _)| *cell).collect();
    cells.dedup();
    cells
}

/// Runs side by side, each ngspice on one thread.
const WORKERS: usize = 2;

const NOTE: &str = "# Crossings of the schematics of kedcol_amp and kedcol_cmp: written by `make crossings` (kedcol crossings); do not edit.";

/// The crossings of the specification's corners.
pub fn list() -> Vec<Corner> {
    let crossing = |name: &str, process: &str, temp: f64, vdd: f64, res: &str, cap: &str| Corner {
        name: name.into(),
        process: process.into(),
        vdd,
        temp,
        res: res.into(),
        cap: cap.into(),
    };
    vec![
        // slow-cold and fast-hot at the low end of the supply
        crossing("ss_m40_3v0", "ss", -40.0, 3.0, "high", "high"),
        crossing("ff_85_3v0", "ff", 85.0, 3.0, "low", "low"),
        // devices against the opposite passive corner
        crossing("ss_lowrc_m40", "ss", -40.0, 3.3, "low", "low"),
        crossing("ss_lowrc_85", "ss", 85.0, 3.3, "low", "low"),
        crossing("ff_highrc_m40", "ff", -40.0, 3.3, "high", "high"),
        crossing("ff_highrc_85", "ff", 85.0, 3.3, "high", "high"),
        // skewed devices, typical passives
        crossing("sf_m40", "sf", -40.0, 3.3, "typ", "typ"),
        crossing("sf_85", "sf", 85.0, 3.3, "typ", "typ"),
        crossing("fs_m40", "fs", -40.0, 3.3, "typ", "typ"),
        crossing("fs_85", "fs", 85.0, 3.3, "typ", "typ"),
    ]
}

/// The study as data/crossings.toml holds it.
#[derive(Clone, Debug, PartialEq)]
pub struct Study {
    /// The short commit of the tree that ran, with -dirty when it had changes outside build/.
    pub commit: String,
    pub cload: String,
    pub crossings: Vec<Crossing>,
}

/// One crossing: the figures of its benches that ran, the binding rows that it misses and the benches that
/// failed, each as `bench: reason`.
#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub corner: Corner,
    pub figures: BTreeMap<String, f64>,
    pub misses: Vec<String>,
    pub failed: Vec<String>,
}

impl Study {
    /// Every crossing holds every binding row and no bench failed.
    pub fn holds(&self) -> bool {
        self.crossings.iter().all(|c| c.misses.is_empty() && c.failed.is_empty())
    }
}

// Judging

/// The name of a row's figure in its bench: `gain_db` of `ac.gain_db`.
pub fn figure(row: &Row) -> &str {
    row.figure.split_once('.').map_or(row.figure.as_str(), |(_, name)| name)
}

/// The rows that the study's benches print on their own cells, binding and stretch. A binding row of CELL that no
/// bench of the study prints is an error, since the study could not judge it.
pub fn rows(spec: &spec::Spec) -> Result<Vec<&Row>, String> {
    let printed = |row: &Row| {
        row.figure
            .split_once('.')
            .is_some_and(|(bench, name)| BENCHES.iter().any(|(b, cell, names)| *b == bench && *cell == row.cell && names.contains(&name)))
    };
    let amplifier: Vec<&Row> = spec.rows.iter().filter(|r| r.cell == CELL).collect();
    if let Some(row) = amplifier.iter().find(|r| !r.stretch && !printed(r)) {
        return Err(format!("binding row {} reads {}, which no bench of the crossings prints", row.name, row.figure));
    }
    if !amplifier.iter().any(|r| !r.stretch) {
        return Err(format!("the specification has no binding row of {CELL}"));
    }
    Ok(spec.rows.iter().filter(|r| printed(r)).collect())
}

/// A value with two decimals, or more where two would put it on the other side of its limit or onto it.
fn shown(value: f64, limit: f64) -> String {
    let side = |x: f64| x.partial_cmp(&limit);
    (2..=9)
        .map(|decimals| format!("{value:.decimals$}"))
        .find(|text| text.parse::<f64>().ok().map(side) == Some(side(value)))
        .unwrap_or_else(|| format!("{value:?}"))
}

/// Each binding row of `rows` that `figures` miss, as `row: value unit against min|max limit`. A NaN or absent
/// figure misses its row.
pub fn judge(rows: &[&Row], figures: &BTreeMap<String, f64>) -> Vec<String> {
    let mut misses = Vec::new();
    for row in rows.iter().filter(|r| !r.stretch) {
        let name = figure(row);
        let Some(&value) = figures.get(name) else {
            misses.push(format!("{}: no {name}", row.name));
            continue;
        };
        let below = row.min.filter(|&min| !(value >= min)).map(|min| ("min", min));
        let above = row.max.filter(|&max| !(value <= max)).map(|max| ("max", max));
        if let Some((side, limit)) = below.or(above) {
            misses.push(format!("{}: {} {} against {side} {limit}", row.name, shown(value, limit), row.unit));
        }
    }
    misses
}

/// The share by which `value` clears the nearer limit of `row`, negative beyond it; NaN for a NaN value.
pub fn margin(row: &Row, value: f64) -> f64 {
    if value.is_nan() {
        return f64::NAN;
    }
    let below = row.min.map(|min| (value - min) / min.abs());
    let above = row.max.map(|max| (max - value) / max.abs());
    below.into_iter().chain(above).fold(f64::INFINITY, f64::min)
}

/// The binding row that `figures` come nearest to missing and its margin, NaN when its figure is NaN or absent.
pub fn worst<'a>(rows: &[&'a Row], figures: &BTreeMap<String, f64>) -> Option<(&'a Row, f64)> {
    let ranked = |m: f64| if m.is_nan() { f64::NEG_INFINITY } else { m };
    rows.iter()
        .filter(|r| !r.stretch)
        .map(|row| (*row, figures.get(figure(row)).map_or(f64::NAN, |&v| margin(row, v))))
        .min_by(|a, b| ranked(a.1).total_cmp(&ranked(b.1)))
}

/// A run's error as one line, without the bench and crossing that its `failed` entry names already.
fn reason(error: &str, bench: &str, crossing: &str) -> String {
    let line = error.split_whitespace().collect::<Vec<_>>().join(" ");
    line.strip_prefix(&format!("bench {bench} at {crossing}: ")).map(str::to_string).unwrap_or(line)
}

/// The crossing at `corner` from what each bench of BENCHES gave, in order: its output, from which each of its
/// figures is read, or the reason that its run failed. A bench whose figure cannot be read has failed as well, and
/// none of its figures is kept.
pub fn gather(corner: &Corner, results: &[Result<String, String>], rows: &[&Row]) -> Crossing {
    assert_eq!(results.len(), BENCHES.len(), "one result for each bench");
    let mut figures = BTreeMap::new();
    let mut failed = Vec::new();
    for ((bench, _, names), result) in BENCHES.iter().zip(results) {
        let read = result.as_ref().map_err(String::clone).and_then(|output| {
            names.iter().map(|name| ngspice::value(output, name).map(|v| (name.to_string(), v))).collect::<Result<Vec<_>, _>>()
        });
        match read {
            Ok(values) => figures.extend(values),
            Err(error) => failed.push(format!("{bench}: {}", reason(&error, bench, &corner.name))),
        }
    }
    let misses = judge(rows, &figures);
    Crossing { corner: corner.clone(), figures, misses, failed }
}

// Running

/// The netlist of `cell` in the folder of netlists `netlists`.
pub fn netlist(netlists: &Path, cell: &str) -> std::path::PathBuf {
    netlists.join(format!("{cell}.spice"))
}

/// The study can run: the netlists, each bench deck, the kit and ngspice are there.
pub fn ready(netlists: &Path, benches: &Path) -> Result<(), String> {
    for cell in cells() {
        let path = netlist(netlists, cell);
        if !path.is_file() {
            return Err(format!("no netlist {}: run make first", path.display()));
        }
    }
    for (bench, _, _) in BENCHES.iter().filter(|(bench, _, _)| *bench != COMMAND) {
        let deck = benches.join(format!("{bench}.sp"));
        if !deck.is_file() {
            return Err(format!("no bench deck {}", deck.display()));
        }
    }
    ngspice::pdk_root()?;
    let status = Command::new("ngspice").arg("--version").stdin(Stdio::null()).stdout(Stdio::null()).stderr(Stdio::null()).status();
    match status {
        Ok(status) if status.success() => Ok(()),
        Ok(status) => Err(format!("ngspice --version failed ({status})")),
        Err(e) if e.kind() == ErrorKind::NotFound => Err("ngspice is not on PATH".into()),
        Err(e) => Err(format!("cannot start ngspice: {e}")),
    }
}

/// Whether `git status --porcelain` shows a change outside build/.
fn dirty(status: &str) -> bool {
    status.lines().filter_map(|line| line.get(3..)).flat_map(|paths| paths.split(" -> ")).any(|path| !path.trim_matches('"').starts_with("build/"))
}

/// The short commit of the tree in the current folder, with -dirty when it has changes outside build/.
pub fn commit() -> Result<String, String> {
    let git = |args: &[&str]| -> Result<String, String> {
        let command = format!("git {}", args.join(" "));
        let out = Command::new("git").args(args).stdin(Stdio::null()).output().map_err(|e| format!("cannot run {command}: {e}"))?;
        if !out.status.success() {
            let stderr = String::from_utf8_lossy(&out.stderr);
            return Err(format!("{command} failed ({}): {}", out.status, stderr.lines().next().unwrap_or("").trim()));
        }
        Ok(String::from_utf8_lossy(&out.stdout).into_owned())
    };
    let head = git(&["rev-parse", "--short", "HEAD"])?.trim().to_string();
    let status = git(&["status", "--porcelain"])?;
    Ok(if dirty(&status) { format!("{head}-dirty") } else { head })
}

/// Runs every bench of BENCHES at each of `crossings` on its cell's netlist in `netlists`, the decks taken from
/// `benches`, each run in `runs`/CROSSING/BENCH, and judges each crossing against `rows`.
pub fn run(netlists: &Path, benches: &Path, crossings: &[Corner], runs: &Path, rows: &[&Row]) -> Vec<Crossing> {
    let work: Vec<(&Corner, &str, &str)> = crossings.iter().flat_map(|c| BENCHES.iter().map(move |(bench, cell, _)| (c, *bench, *cell))).collect();
    let results = ngspice::side_by_side(&work, WORKERS, |&(corner, name, cell)| {
        let dir = runs.join(&corner.name).join(name);
        if name == COMMAND {
            return auto_zero_loop(&netlist(netlists, cell), corner, &dir);
        }
        bench::run(&benches.join(format!("{name}.sp")), &netlist(netlists, cell), corner, &dir)
    });
    crossings.iter().zip(results.chunks(BENCHES.len())).map(|(corner, given)| gather(corner, given, rows)).collect()
}

/// The azloop bench at `corner` as signoff's command would print it, its header written in `dir`.
pub fn auto_zero_loop(netlist: &Path, corner: &Corner, dir: &Path) -> Result<String, String> {
    let header = bench::header(corner, &ngspice::pdk_root()?)?;
    fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    let path = dir.join("header.spice");
    fs::write(&path, header).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
    let margin = crate::azloop::run(&path, netlist, dir).map_err(|e| format!("bench {COMMAND} at {}: {e}", corner.name))?;
    Ok(format!("az_pm_deg = {}\n", margin.pm_deg))
}

/// The whole study of the netlists in `netlists`, the decks taken from `benches` and the runs made in `runs`. An
/// error means that the study cannot run; a crossing that misses a row or fails a bench is in the study.
pub fn study(netlists: &Path, benches: &Path, runs: &Path) -> Result<Study, String> {
    ready(netlists, benches)?;
    let spec = with_project_rows()?;
    let rows = rows(&spec)?;
    let commit = commit()?;
    let crossings = run(netlists, benches, &list(), runs, &rows);
    Ok(Study { commit, cload: bench::CLOAD.into(), crossings })
}

// Writing and reading the study

/// A TOML basic string.
fn quoted(text: &str) -> String {
    let mut out = String::from('"');
    for ch in text.chars() {
        match ch {
            '"' => out += "\\\"",
            '\\' => out += "\\\\",
            c if c.is_control() => out += &format!("\\u{:04X}", c as u32),
            c => out.push(c),
        }
    }
    out.push('"');
    out
}

/// A TOML float that reads back to the same value.
fn number(value: f64) -> String {
    match value {
        v if v.is_nan() => "nan".into(),
        v if v == f64::INFINITY => "inf".into(),
        v if v == f64::NEG_INFINITY => "-inf".into(),
        v => format!("{v:?}"),
    }
}

fn strings(items: &[String]) -> String {
    format!("[{}]", items.iter().map(|s| quoted(s)).collect::<Vec<_>>().join(", "))
}

/// The study as TOML, the generator's note first and the figures in the order of BENCHES.
pub fn write(study: &Study) -> String {
    let mut out = format!("{NOTE}\ncommit = {}\ncload = {}\n", quoted(&study.commit), quoted(&study.cload));
    for crossing in &study.crossings {
        let c = &crossing.corner;
        out += &format!(
            "\n[[crossing]]\nname = {}\nprocess = {}\ntemp = {}\nvdd = {}\nres = {}\ncap = {}\n",
            quoted(&c.name),
            quoted(&c.process),
            number(c.temp),
            number(c.vdd),
            quoted(&c.res),
            quoted(&c.cap)
        );
        let known: Vec<&str> = BENCHES.iter().flat_map(|(_, _, names)| names.iter().copied()).collect();
        let others = crossing.figures.keys().map(String::as_str).filter(|name| !known.contains(name));
        for name in known.iter().copied().chain(others) {
            if let Some(&value) = crossing.figures.get(name) {
                out += &format!("{name} = {}\n", number(value));
            }
        }
        out += &format!("misses = {}\nfailed = {}\n", strings(&crossing.misses), strings(&crossing.failed));
    }
    out
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    commit: String,
    cload: String,
    crossing: Vec<Entry>,
}

#[derive(Deserialize)]
struct Entry {
    name: String,
    process: String,
    temp: f64,
    vdd: f64,
    res: String,
    cap: String,
    misses: Vec<String>,
    failed: Vec<String>,
    /// The figures, and any other key, which is refused.
    #[serde(flatten)]
    rest: BTreeMap<String, toml::Value>,
}

/// A crossing from its entry: every key a figure of a bench, every figure of a bench that is not in `failed`, and
/// none of a bench that is.
fn crossing(entry: Entry) -> Result<Crossing, String> {
    let mut figures = BTreeMap::new();
    for (key, value) in entry.rest {
        if !BENCHES.iter().any(|(_, _, names)| names.contains(&key.as_str())) {
            return Err(format!("unknown key {key}"));
        }
        let number = match value {
            toml::Value::Float(v) => v,
            toml::Value::Integer(v) => v as f64,
            other => return Err(format!("{key} = {other}: not a number")),
        };
        figures.insert(key, number);
    }
    let mut failed = Vec::new();
    for item in &entry.failed {
        let bench = item.split_once(": ").map(|(bench, _)| bench).filter(|bench| BENCHES.iter().any(|(b, _, _)| b == bench));
        failed.push(bench.ok_or_else(|| format!("failed entry {item:?} does not begin with a bench of the study"))?);
    }
    for (bench, _, names) in BENCHES {
        for name in names {
            match (figures.contains_key(*name), failed.contains(&bench)) {
                (false, false) => return Err(format!("no {name}, and {bench} is not in failed")),
                (true, true) => return Err(format!("{name} given, and {bench} is in failed")),
                _ => {}
            }
        }
    }
    let corner = Corner { name: entry.name, process: entry.process, vdd: entry.vdd, temp: entry.temp, res: entry.res, cap: entry.cap };
    Ok(Crossing { corner, figures, misses: entry.misses, failed: entry.failed })
}

/// Reads a study; `source` names it in each error, which is one line.
pub fn parse(text: &str, source: &str) -> Result<Study, String> {
    let file: File = toml::from_str(text).map_err(|e| format!("{source}: not a crossings study ({})", e.message().lines().next().unwrap_or("unreadable")))?;
    let mut crossings: Vec<Crossing> = Vec::new();
    for (index, entry) in file.crossing.into_iter().enumerate() {
        let name = entry.name.clone();
        let read = crossing(entry).map_err(|e| format!("{source}: crossing {name}: {e}"))?;
        if crossings.iter().any(|c| c.corner.name == name) {
            return Err(format!("{source}: crossing {name} (number {}) given twice", index + 1));
        }
        crossings.push(read);
    }
    Ok(Study { commit: file.commit, cload: file.cload, crossings })
}

pub fn load(path: &Path) -> Result<Study, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: cannot read the crossings study ({e})", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Writes the study to `path` once it reads back, so that no file that the reader refuses is left there.
pub fn save(study: &Study, path: &Path) -> Result<(), String> {
    let text = write(study);
    parse(&text, &path.display().to_string()).map_err(|e| format!("the study written does not read back: {e}"))?;
    if let Some(folder) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
    }
    let part = path.with_extension("toml.part");
    fs::write(&part, &text).and_then(|()| fs::rename(&part, path)).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

// Tables

/// Four significant figures.
fn significant(value: f64) -> String {
    if !value.is_finite() || value == 0.0 {
        return format!("{value}");
    }
    let decimals = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{value:.decimals$}")
}

/// The study's rows as columns, binding rows first.
fn columns(rows: &[&'static Row]) -> Vec<&'static Row> {
    let mut columns: Vec<&Row> = rows.iter().copied().filter(|r| !r.stretch).collect();
    columns.extend(rows.iter().copied().filter(|r| r.stretch));
    columns
}

/// The figure of `row` at `crossing` in four significant figures, `-` where its bench failed.
fn cell(crossing: &Crossing, row: &Row) -> String {
    crossing.figures.get(figure(row)).map_or("-".into(), |&v| significant(v))
}

/// The worst binding row of a crossing and its margin as a share of the limit.
fn worst_cells(rows: &[&Row], crossing: &Crossing) -> (String, String) {
    let (row, margin) = worst(rows, &crossing.figures).map_or(("-", f64::NAN), |(row, m)| (row.name.as_str(), m));
    (row.to_string(), if margin.is_nan() { "no figure".into() } else { format!("{:.1}%", margin * 100.0) })
}

/// The specification with the project's own rows, both as built into kedcol.
pub fn with_project_rows() -> Result<spec::Spec, String> {
    let mut spec = spec::embedded()?;
    spec.rows.extend(spec::project_rows(spec::PROJECT, spec::PROJECT_NAME)?);
    Ok(spec)
}

fn embedded_rows() -> Result<Vec<&'static Row>, String> {
    static SPEC: std::sync::OnceLock<Result<spec::Spec, String>> = std::sync::OnceLock::new();
    let spec = SPEC.get_or_init(with_project_rows).as_ref().map_err(String::clone)?;
    rows(spec)
}

/// The study as a table for the terminal, each miss and failure after it.
pub fn table(study: &Study) -> Result<String, String> {
    let rows = embedded_rows()?;
    let columns = columns(&rows);
    let width = study.crossings.iter().map(|c| c.corner.name.len()).max().unwrap_or(0).max("crossing".len());
    let mut out = format!("{:width$}", "crossing");
    for row in &columns {
        out += &format!("  {:>10}", figure(row));
    }
    out += &format!("  {:16}  {:>9}\n", "worst row", "margin");
    for crossing in &study.crossings {
        out += &format!("{:width$}", crossing.corner.name);
        for row in &columns {
            out += &format!("  {:>10}", cell(crossing, row));
        }
        let (row, margin) = worst_cells(&rows, crossing);
        out += &format!("  {row:16}  {margin:>9}\n");
    }
    out += &failures(study, "");
    Ok(out)
}

/// Each miss and failed bench of the study, one line each.
fn failures(study: &Study, bullet: &str) -> String {
    let mut out = String::new();
    for crossing in &study.crossings {
        for miss in &crossing.misses {
            out += &format!("{bullet}{} misses {miss}\n", crossing.corner.name);
        }
        for failure in &crossing.failed {
            out += &format!("{bullet}{} failed {failure}\n", crossing.corner.name);
        }
    }
    out
}

/// The study as a Markdown table with each crossing's conditions, each miss and failure listed below it.
pub fn markdown(study: &Study) -> Result<String, String> {
    let rows = embedded_rows()?;
    let columns = columns(&rows);
    let mut out = String::from("| crossing | process | temp C | VDD V | R, C |");
    for row in &columns {
        out += &format!(" {} {} |", figure(row).rsplit_once('_').map_or(figure(row), |(name, _)| name), row.unit);
    }
    out += " worst row | margin |\n|---|---|---|---|---|";
    out += &"---|".repeat(columns.len() + 2);
    out += "\n";
    for crossing in &study.crossings {
        let c = &crossing.corner;
        out += &format!("| {} | {} | {} | {} | {}, {} |", c.name, c.process, c.temp, c.vdd, c.res, c.cap);
        for row in &columns {
            out += &format!(" {} |", cell(crossing, row));
        }
        let (row, margin) = worst_cells(&rows, crossing);
        out += &format!(" {row} | {margin} |\n");
    }
    let failures = failures(study, "- ");
    if !failures.is_empty() {
        out += &format!("\n{failures}");
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn passing() -> BTreeMap<String, f64> {
        [("gain_db", 80.0), ("pm_deg", 80.0), ("ugbw_mhz", 30.0), ("f_p1_hz", 2000.0), ("idd_ua", 60.0), ("ipd_na", 0.2), ("t_wake_us", 0.3), ("vout_t0_v", 0.0), ("vos_mv", -3.0), ("az_pm_deg", 70.0)]
            .into_iter()
            .map(|(name, v)| (name.to_string(), v))
            .collect()
    }

    fn misses_with(name: &str, value: f64) -> Vec<String> {
        let spec = with_project_rows().expect("the specification parses");
        let mut figures = passing();
        figures.insert(name.into(), value);
        judge(&rows(&spec).expect("the rows are on the study's benches"), &figures)
    }

    fn output(bench: &str) -> Result<String, String> {
        let names = BENCHES.iter().find(|(b, _, _)| *b == bench).unwrap().2;
        Ok(names.iter().map(|name| format!("{name} = {:e}\n", passing()[*name])).collect())
    }

    fn study() -> Study {
        let spec = spec::embedded().expect("the specification parses");
        let rows = rows(&spec).unwrap();
        let corners = list();
        let held = gather(&corners[0], &[output("ac"), output("op"), output("pd"), output("wake"), output("ios"), output("azloop")], &rows);
        let failed = gather(&corners[7], &[output("ac"), output("op"), output("pd"), Err("bench wake at sf_85: ngspice failed:\n Error: OUT \"high\"".into()), output("ios"), output("azloop")], &rows);
        Study { commit: "6c3a942-dirty".into(), cload: bench::CLOAD.into(), crossings: vec![held, failed] }
    }

    #[test]
    fn list_has_ten_crossings_of_known_corners() {
        let crossings = list();
        assert_eq!(crossings.len(), 10);
        for (i, c) in crossings.iter().enumerate() {
            assert!(ngspice::models("/pdk", &c.process, &c.res, &c.cap).is_ok(), "{c:?}");
            assert!(crossings[..i].iter().all(|other| other.name != c.name), "{} twice", c.name);
        }
    }

    #[test]
    fn judged_rows_are_the_amplifiers_binding_rows() {
        let spec = with_project_rows().unwrap();
        let names: Vec<&str> = rows(&spec).unwrap().iter().filter(|r| !r.stretch).map(|r| r.name.as_str()).collect();
        assert_eq!(names, ["dc_gain", "phase_margin", "supply_current", "pd_current", "wake_time", "offset_ios", "az_phase_margin"]);
    }

    #[test]
    fn each_limit_just_past_fails_and_just_inside_passes() {
        let cases = [
            ("dc_gain", "gain_db", 68.01, 67.99, "dc_gain: 67.99 dB against min 68"),
            ("phase_margin", "pm_deg", 45.01, 44.99, "phase_margin: 44.99 deg against min 45"),
            ("supply_current", "idd_ua", 99.99, 100.01, "supply_current: 100.01 uA against max 100"),
            ("pd_current", "ipd_na", 999.99, 1000.01, "pd_current: 1000.01 nA against max 1000"),
            ("wake_time", "t_wake_us", 4.99, 5.01, "wake_time: 5.01 us against max 5"),
            ("offset_ios", "vos_mv", 9.99, 10.01, "offset_ios: 10.01 mV against max 10"),
            ("offset_ios", "vos_mv", -9.99, -10.01, "offset_ios: -10.01 mV against min -10"),
            ("az_phase_margin", "az_pm_deg", 45.01, 44.99, "az_phase_margin: 44.99 deg against min 45"),
        ];
        assert!(misses_with("gain_db", 80.0).is_empty());
        for (row, name, inside, past, miss) in cases {
            assert!(misses_with(name, inside).is_empty(), "{row}: {name} = {inside} missed");
            assert_eq!(misses_with(name, past), [miss]);
        }
        assert_eq!(misses_with("gain_db", 67.996), ["dc_gain: 67.996 dB against min 68"]);
        assert!(misses_with("ugbw_mhz", 0.1).is_empty(), "a stretch row was judged");
    }

    #[test]
    fn markdown_has_the_conditions_the_figures_and_the_failures() {
        let text = markdown(&study()).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].starts_with("| crossing | process | temp C | VDD V | R, C | gain dB | pm deg | idd uA | ipd nA | t_wake us |"), "{text}");
        assert!(lines[2].starts_with("| ss_m40_3v0 | ss | -40 | 3 | high, high | 80.00 |"), "{text}");
        assert!(lines[3].starts_with("| sf_85 | sf | 85 | 3.3 | typ, typ |") && lines[3].contains(" - |"), "the failed wake bench shows no dash: {text}");
        assert!(text.contains("\n- sf_85 failed wake: "), "{text}");
        assert_eq!(lines[1].matches('|').count(), lines[0].matches('|').count(), "{text}");
    }

    #[test]
    fn worst_row_is_the_least_margin_whichever_row_holds_it() {
        let spec = spec::embedded().unwrap();
        let rows = rows(&spec).unwrap();
        // 80 dB clears 68 dB by 17.6%; 90 and 70 uA leave 10% and 30% of 100 uA
        for (idd_ua, want) in [(90.0, "supply_current"), (70.0, "dc_gain")] {
            let mut figures = passing();
            figures.insert("idd_ua".into(), idd_ua);
            figures.insert("pm_deg".into(), 80.0);
            figures.insert("ipd_na".into(), 1.0);
            figures.insert("t_wake_us".into(), 1.0);
            assert_eq!(worst(&rows, &figures).map(|(row, _)| row.name.as_str()), Some(want), "idd {idd_ua} uA");
        }
    }

    #[test]
    fn nan_or_absent_figure_fails_its_row() {
        assert_eq!(misses_with("pm_deg", f64::NAN), ["phase_margin: NaN deg against min 45"]);
        let spec = spec::embedded().unwrap();
        let mut figures = passing();
        figures.remove("idd_ua");
        assert_eq!(judge(&rows(&spec).unwrap(), &figures), ["supply_current: no idd_ua"]);
    }

    #[test]
    fn failed_bench_is_in_failed_and_not_in_figures() {
        let study = study();
        let failed = &study.crossings[1];
        assert_eq!(failed.failed, ["wake: ngspice failed: Error: OUT \"high\""]);
        assert!(!failed.figures.contains_key("t_wake_us") && !failed.figures.contains_key("vout_t0_v"), "{:?}", failed.figures);
        assert_eq!(failed.misses, ["wake_time: no t_wake_us"]);
        assert!(study.crossings[0].misses.is_empty() && study.crossings[0].failed.is_empty());
        assert!(!study.holds());

        let spec = spec::embedded().unwrap();
        let garbled = Ok("gain_db = nan\npm_deg = 80\nugbw_mhz = 30\nf_p1_hz = 2000\n".to_string());
        let crossing = gather(&list()[0], &[garbled, output("op"), output("pd"), output("wake"), output("ios"), output("azloop")], &rows(&spec).unwrap());
        assert!(crossing.failed.len() == 1 && crossing.failed[0].starts_with("ac: garbled"), "{:?}", crossing.failed);
        assert!(!crossing.figures.contains_key("pm_deg"), "a figure of a failed bench was kept");
    }

    #[test]
    fn written_study_reads_back() {
        let study = study();
        let text = write(&study);
        assert!(text.starts_with(NOTE), "{text}");
        assert!(text.contains("\nname = \"ss_m40_3v0\"\nprocess = \"ss\"\ntemp = -40.0\nvdd = 3.0\nres = \"high\"\ncap = \"high\"\ngain_db = 80.0\n"), "{text}");
        assert!(text.contains("misses = []\nfailed = []\n"), "{text}");
        assert_eq!(parse(&text, "x.toml"), Ok(study));
    }

    #[test]
    fn reader_refuses_missing_garbled_and_incomplete_files() {
        let missing = load(Path::new("/nonexistent/crossings.toml")).unwrap_err();
        assert!(missing.contains("cannot read") && !missing.contains('\n'), "{missing}");
        let text = write(&study());
        let one_line = |text: &str| {
            let err = parse(text, "x.toml").expect_err("a bad study was read");
            assert!(err.starts_with("x.toml: ") && !err.contains('\n'), "{err:?}");
            err
        };
        assert!(one_line("commit = \"x\"\n[[crossing]\n").contains("not a crossings study"));
        assert!(one_line(&text.replacen("idd_ua = 60.0\n", "", 1)).contains("crossing ss_m40_3v0: no idd_ua, and op is not in failed"));
        assert!(one_line(&text.replacen("idd_ua = 60.0\n", "idd_ma = 0.06\n", 1)).contains("unknown key idd_ma"));
        assert!(one_line(&text.replacen("cload = ", "load = ", 1)).contains("unknown field"));
    }

    #[test]
    fn only_changes_outside_build_are_dirty() {
        assert!(!dirty(""));
        assert!(!dirty(" M build/spice/kedcol_amp.spice\n?? build/crossings/\n"));
        assert!(dirty(" M data/crossings.toml\n"));
        assert!(dirty("R  build/a -> src/a.rs\n"));
    }
}
