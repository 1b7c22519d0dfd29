//! The square law of kedcol's unit transistors and the passive units, per corner of the specification.
//! `kedcol fit` runs the decks of benches/fit with ngspice at each corner, fits Id = k'/2 Vov^2 (1 + lambda VDS) to
//! the swept currents of one unit and writes data/square_law.toml, which is embedded here for the sizing.

use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::Path;

use crate::config::{Design, Unit};
use crate::spec::{self, Corner};
use crate::units::um;

/// The committed table, embedded.
pub const TABLE: &str = include_str!("../data/square_law.toml");
pub const TABLE_NAME: &str = "data/square_law.toml";

const UNIT_FETS: (&str, &str) = ("unit_fets.sp", include_str!("../benches/fit/unit_fets.sp"));
const UNIT_FETS_VDS: (&str, &str) = ("unit_fets_vds.sp", include_str!("../benches/fit/unit_fets_vds.sp"));
const PASSIVES: (&str, &str) = ("passives.sp", include_str!("../benches/fit/passives.sp"));

/// The law holds where it is within this fraction of the simulated current.
pub const TOLERANCE: f64 = 0.1;
/// W and L of one xhigh_po resistor segment and of one MIM capacitor unit, in nanometres.
pub use crate::describe::{MIM_UNIT_NM as MIM_NM, SEGMENT_NM};
/// 2 phi_F of the body-effect law Vth = vth_v + gamma_sqrt_v (sqrt(2 phi_F + VSB) - sqrt(2 phi_F)).
pub const SURFACE_POTENTIAL_V: f64 = 0.8;

// Sweeps of the decks
const VGS_SWEEP_V: (f64, f64) = (0.0, 2.4);
const STEP_V: f64 = 0.01;
const VSB_V: f64 = 1.0;

// The fit
const WINDOW_V: (f64, f64) = (0.12, 0.45);
const VOV_LAMBDA_V: f64 = 0.2;
const LAMBDA_VDS_FROM_V: f64 = 0.7;
const RANGE_SWEEPS_FROM_V: f64 = 0.03;
const FIT_ITERATIONS: usize = 50;
/// The stated overdrive range ends at 0.5 V even where the law holds further, because vds_min_v is set by the
/// top overdrive and the amplifier works below it.
const VOV_TOP_V: f64 = 0.5;

/// The square law of one unit: Id = kprime_ua_v2 / 2 * Vov^2 * (1 + lambda_per_v * VDS), within the tolerance of
/// the simulated current for overdrives from vov_min_v to vov_max_v and VDS from vds_min_v to vds_max_v. Voltages
/// are magnitudes, so the pfet's vth_v is |Vth| and its VDS is VSD.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Law {
    pub kprime_ua_v2: f64,
    pub vth_v: f64,
    pub lambda_per_v: f64,
    pub gamma_sqrt_v: f64,
    pub vov_min_v: f64,
    pub vov_max_v: f64,
    pub vds_min_v: f64,
    pub vds_max_v: f64,
    /// Gate capacitance of one unit in saturation (cgg at the lambda fit's overdrive, VDS at mid-supply).
    pub cgg_ff: f64,
    /// Drain capacitance of one unit there: cdd and the drain junction's capbd.
    pub cdrain_ff: f64,
}

impl Law {
    /// Drain current of one unit in uA; zero at and below threshold.
    pub fn id_ua(&self, vov_v: f64, vds_v: f64) -> f64 {
        if vov_v <= 0.0 {
            return 0.0;
        }
        self.kprime_ua_v2 / 2.0 * vov_v * vov_v * (1.0 + self.lambda_per_v * vds_v)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct CornerFit {
    pub name: String,
    pub process: String,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    pub segment_kohm: f64,
    pub mim_ff: f64,
    pub nfet: Law,
    pub pfet: Law,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub unit: Unit,
    pub segment_nm: (i64, i64),
    pub mim_nm: (i64, i64),
    pub tolerance: f64,
    /// 2 phi_F that gamma_sqrt_v goes with.
    pub surface_potential_v: f64,
    pub corners: Vec<CornerFit>,
}

impl Table {
    pub fn corner(&self, name: &str) -> Result<&CornerFit, String> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| format!("the square-law table has no corner {name}"))
    }
}

// Reading the table

const TOP_KEYS: [&str; 2] = ["unit", "corner"];
const UNIT_KEYS: [&str; 8] = ["w_um", "l_um", "segment_w_um", "segment_l_um", "mim_w_um", "mim_l_um", "tolerance", "surface_potential_v"];
const CORNER_KEYS: [&str; 9] = ["name", "process", "temp", "res", "cap", "segment_kohm", "mim_ff", "nfet", "pfet"];
const LAW_KEYS: [&str; 10] =
    ["kprime_ua_v2", "vth_v", "lambda_per_v", "gamma_sqrt_v", "vov_min_v", "vov_max_v", "vds_min_v", "vds_max_v", "cgg_ff", "cdrain_ff"];

/// A newline in a value or key would split the one-line message, so control characters are escaped.
fn one_line(text: &str) -> String {
    text.chars().map(|c| if c.is_control() { c.escape_default().to_string() } else { c.to_string() }).collect()
}

fn bad(source: &str, key: &str, value: impl fmt::Display, allowed: &str) -> String {
    one_line(&format!("{source}: {key} = {value}: allowed {allowed}"))
}

struct Reader<'a> {
    source: &'a str,
}

impl Reader<'_> {
    fn only(&self, table: &toml::Table, allowed: &[&str], prefix: &str) -> Result<(), String> {
        match table.keys().find(|k| !allowed.contains(&k.as_str())) {
            Some(key) => Err(bad(self.source, &format!("{prefix}{key}"), &table[key], &format!("only the keys {}", allowed.join(", ")))),
            None => Ok(()),
        }
    }

    fn table<'t>(&self, parent: &'t toml::Table, key: &str, shown: &str) -> Result<&'t toml::Table, String> {
        match parent.get(key) {
            None => Err(bad(self.source, shown, "(missing)", "a table")),
            Some(toml::Value::Table(t)) => Ok(t),
            Some(other) => Err(bad(self.source, shown, other, "a table")),
        }
    }

    fn number(&self, table: &toml::Table, key: &str, shown: &str) -> Result<f64, String> {
        let value = match table.get(key) {
            None => return Err(bad(self.source, shown, "(missing)", "a number")),
            Some(toml::Value::Float(x)) => *x,
            Some(toml::Value::Integer(i)) => *i as f64,
            Some(other) => return Err(bad(self.source, shown, other, "a number")),
        };
        if !value.is_finite() {
            return Err(bad(self.source, shown, value, "a finite number"));
        }
        Ok(value)
    }

    /// A number that must pass `ok`, which `allowed` describes.
    fn checked(&self, table: &toml::Table, key: &str, shown: &str, ok: impl Fn(f64) -> bool, allowed: &str) -> Result<f64, String> {
        let value = self.number(table, key, shown)?;
        if !ok(value) {
            return Err(bad(self.source, shown, value, allowed));
        }
        Ok(value)
    }

    fn text(&self, table: &toml::Table, key: &str, shown: &str) -> Result<String, String> {
        match table.get(key) {
            None => Err(bad(self.source, shown, "(missing)", "a string")),
            Some(toml::Value::String(s)) if !s.is_empty() => Ok(s.clone()),
            Some(other) => Err(bad(self.source, shown, other, "a non-empty string")),
        }
    }

    /// A length in micrometres as whole nanometres.
    fn nm(&self, table: &toml::Table, key: &str, shown: &str) -> Result<i64, String> {
        let value = self.number(table, key, shown)?;
        let nm = (value * 1000.0).round();
        if !(nm > 0.0) || (value * 1000.0 - nm).abs() > 1e-6 {
            return Err(bad(self.source, shown, value, "a length above 0 um in whole nanometres"));
        }
        Ok(nm as i64)
    }

    fn law(&self, corner: &toml::Table, key: &str, prefix: &str) -> Result<Law, String> {
        let shown = format!("{prefix}{key}");
        let table = self.table(corner, key, &shown)?;
        let at = |k: &str| format!("{shown}.{k}");
        self.only(table, &LAW_KEYS, &format!("{shown}."))?;
        let positive = "a number above 0";
        let kprime_ua_v2 = self.checked(table, "kprime_ua_v2", &at("kprime_ua_v2"), |x| x > 0.0, positive)?;
        let vth_v = self.checked(table, "vth_v", &at("vth_v"), |x| x > 0.0, "a number above 0 (|Vth| for the pfet)")?;
        let lambda_per_v = self.checked(table, "lambda_per_v", &at("lambda_per_v"), |x| (0.0..1.0).contains(&x), "0 to below 1")?;
        let gamma_sqrt_v = self.checked(table, "gamma_sqrt_v", &at("gamma_sqrt_v"), |x| x >= 0.0, "0 or more")?;
        let vov_min_v = self.checked(table, "vov_min_v", &at("vov_min_v"), |x| x > 0.0, positive)?;
        let vov_max_v = self.checked(table, "vov_max_v", &at("vov_max_v"), |x| x > vov_min_v, &format!("above vov_min_v = {vov_min_v}"))?;
        let vds_min_v = self.checked(table, "vds_min_v", &at("vds_min_v"), |x| x >= 0.0, "0 or more")?;
        let vds_max_v = self.checked(table, "vds_max_v", &at("vds_max_v"), |x| x > vds_min_v, &format!("above vds_min_v = {vds_min_v}"))?;
        let cgg_ff = self.checked(table, "cgg_ff", &at("cgg_ff"), |x| x > 0.0, positive)?;
        let cdrain_ff = self.checked(table, "cdrain_ff", &at("cdrain_ff"), |x| x > 0.0, positive)?;
        Ok(Law { kprime_ua_v2, vth_v, lambda_per_v, gamma_sqrt_v, vov_min_v, vov_max_v, vds_min_v, vds_max_v, cgg_ff, cdrain_ff })
    }

    fn corner(&self, corner: &toml::Table, index: usize) -> Result<CornerFit, String> {
        let name = self.text(corner, "name", &format!("corner[{index}].name"))?;
        let prefix = format!("corner.{name}.");
        let at = |k: &str| format!("{prefix}{k}");
        self.only(corner, &CORNER_KEYS, &prefix)?;
        let positive = "a number above 0";
        Ok(CornerFit {
            process: self.text(corner, "process", &at("process"))?,
            temp: self.number(corner, "temp", &at("temp"))?,
            res: self.text(corner, "res", &at("res"))?,
            cap: self.text(corner, "cap", &at("cap"))?,
            segment_kohm: self.checked(corner, "segment_kohm", &at("segment_kohm"), |x| x > 0.0, positive)?,
            mim_ff: self.checked(corner, "mim_ff", &at("mim_ff"), |x| x > 0.0, positive)?,
            nfet: self.law(corner, "nfet", &prefix)?,
            pfet: self.law(corner, "pfet", &prefix)?,
            name,
        })
    }
}

/// Reads a square-law table; every key is checked against the layout `write` gives and every corner of the
/// specification must be there, as the specification states it, once.
pub fn parse(text: &str, source: &str) -> Result<Table, String> {
    let reader = Reader { source };
    let top: toml::Table = text.parse().map_err(|e: toml::de::Error| {
        bad(source, "square-law table", source, &format!("TOML ({})", e.message().lines().next().unwrap_or("unreadable")))
    })?;
    reader.only(&top, &TOP_KEYS, "")?;

    let unit = reader.table(&top, "unit", "unit")?;
    reader.only(unit, &UNIT_KEYS, "unit.")?;
    let nm = |key: &str| reader.nm(unit, key, &format!("unit.{key}"));
    let (w_nm, l_nm) = (nm("w_um")?, nm("l_um")?);
    let segment_nm = (nm("segment_w_um")?, nm("segment_l_um")?);
    let mim_nm = (nm("mim_w_um")?, nm("mim_l_um")?);
    let tolerance = reader.checked(unit, "tolerance", "unit.tolerance", |x| x > 0.0 && x < 1.0, "above 0 and below 1")?;
    let surface_potential_v = reader.checked(unit, "surface_potential_v", "unit.surface_potential_v", |x| x > 0.0, "a number above 0")?;

    let listed = match top.get("corner") {
        None => return Err(bad(source, "corner", "(missing)", "an array of [[corner]] tables")),
        Some(toml::Value::Array(a)) => a,
        Some(other) => return Err(bad(source, "corner", other, "an array of [[corner]] tables")),
    };
    let mut corners: Vec<CornerFit> = Vec::new();
    for (index, value) in listed.iter().enumerate() {
        let toml::Value::Table(table) = value else {
            return Err(bad(source, &format!("corner[{index}]"), value, "a [[corner]] table"));
        };
        let corner = reader.corner(table, index)?;
        if corners.iter().any(|c| c.name == corner.name) {
            return Err(bad(source, &format!("corner.{}", corner.name), "(twice)", "each corner once"));
        }
        corners.push(corner);
    }

    let spec = spec::embedded()?;
    let names: Vec<&str> = spec.corners.iter().map(|c| c.name.as_str()).collect();
    for corner in &corners {
        let Some(wanted) = spec.corners.iter().find(|c| c.name == corner.name) else {
            return Err(bad(source, &format!("corner.{}", corner.name), "(not in the specification)", &format!("only the specification's corners {}", names.join(", "))));
        };
        let prefix = format!("corner.{}.", corner.name);
        for (key, got, want) in [("process", &corner.process, &wanted.process), ("res", &corner.res, &wanted.res), ("cap", &corner.cap, &wanted.cap)] {
            if got != want {
                return Err(bad(source, &format!("{prefix}{key}"), format!("{got:?}"), &format!("{want:?}, the specification's")));
            }
        }
        if corner.temp != wanted.temp {
            return Err(bad(source, &format!("{prefix}temp"), corner.temp, &format!("{}, the specification's", wanted.temp)));
        }
    }
    if let Some(missing) = spec.corners.iter().find(|c| !corners.iter().any(|f| f.name == c.name)) {
        return Err(bad(source, &format!("corner.{}", missing.name), "(missing)", "every corner of the specification"));
    }
    Ok(Table { unit: Unit { w_nm, l_nm }, segment_nm, mim_nm, tolerance, surface_potential_v, corners })
}

pub fn load(path: &Path) -> Result<Table, String> {
    let text = fs::read_to_string(path).map_err(|e| one_line(&format!("{}: cannot read the square-law table ({e})", path.display())))?;
    parse(&text, &path.display().to_string())
}

/// The committed table.
pub fn embedded() -> Result<Table, String> {
    parse(TABLE, TABLE_NAME)
}

// Writing the table

/// Micrometres with a decimal point, so that TOML reads a float.
fn um_float(nm: i64) -> String {
    let text = um(nm);
    if text.contains('.') {
        text
    } else {
        format!("{text}.0")
    }
}

fn law_lines(kind: &str, law: &Law) -> String {
    format!(
        "[corner.{kind}]\nkprime_ua_v2 = {:.2}\nvth_v = {:.4}\nlambda_per_v = {:.5}\ngamma_sqrt_v = {:.4}\n\
         vov_min_v = {:.4}\nvov_max_v = {:.4}\nvds_min_v = {:.2}\nvds_max_v = {:.2}\ncgg_ff = {:.3}\ncdrain_ff = {:.3}\n",
        law.kprime_ua_v2, law.vth_v, law.lambda_per_v, law.gamma_sqrt_v, law.vov_min_v, law.vov_max_v, law.vds_min_v, law.vds_max_v, law.cgg_ff, law.cdrain_ff
    )
}

/// The table as TOML, with the note naming its generator first.
pub fn write(table: &Table) -> String {
    let mut out = format!(
        "# Generated by `make fit` (kedcol fit) from benches/fit/unit_fets.sp, benches/fit/unit_fets_vds.sp and \
         benches/fit/passives.sp; do not edit.\n\
         # Per unit: Id = kprime_ua_v2 / 2 * Vov^2 * (1 + lambda_per_v * VDS), within tolerance of ngspice from\n\
         # vov_min_v to vov_max_v and vds_min_v to vds_max_v; gamma_sqrt_v goes with 2 phi_F = surface_potential_v.\n\
         [unit]\nw_um = {}\nl_um = {}\nsegment_w_um = {}\nsegment_l_um = {}\nmim_w_um = {}\nmim_l_um = {}\n\
         tolerance = {}\nsurface_potential_v = {}\n",
        um_float(table.unit.w_nm),
        um_float(table.unit.l_nm),
        um_float(table.segment_nm.0),
        um_float(table.segment_nm.1),
        um_float(table.mim_nm.0),
        um_float(table.mim_nm.1),
        table.tolerance,
        table.surface_potential_v,
    );
    for c in &table.corners {
        out += &format!(
            "\n[[corner]]\nname = \"{}\"\nprocess = \"{}\"\ntemp = {:.1}\nres = \"{}\"\ncap = \"{}\"\nsegment_kohm = {:.3}\nmim_ff = {:.2}\n",
            c.name, c.process, c.temp, c.res, c.cap, c.segment_kohm, c.mim_ff
        );
        out += &law_lines("nfet", &c.nfet);
        out += &law_lines("pfet", &c.pfet);
    }
    out
}

// Reading ngspice's results

/// One sweep of a wrdata file: its rows, each the swept voltage and the printed vectors.
pub type Sweep = Vec<Vec<f64>>;

/// The sweeps of a wrdata file written with wr_singlescale and wr_vecnames: each begins at a header line and
/// every row holds `columns` finite numbers. A missing file, a garbled row and an empty sweep are errors.
pub fn read_sweeps(path: &Path, columns: usize) -> Result<Vec<Sweep>, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: no ngspice result ({e})", path.display()))?;
    let mut sweeps: Vec<Sweep> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let garbled = || format!("{}:{}: garbled ngspice result {line:?}", path.display(), number + 1);
        if line.starts_with("v-sweep") {
            sweeps.push(Vec::new());
            continue;
        }
        let row: Vec<f64> = line.split_whitespace().map(|t| t.parse::<f64>().map_err(|_| garbled())).collect::<Result<_, _>>()?;
        if row.len() != columns || row.iter().any(|x| !x.is_finite()) {
            return Err(garbled());
        }
        sweeps.last_mut().ok_or_else(garbled)?.push(row);
    }
    if sweeps.is_empty() || sweeps.iter().any(|s| s.is_empty()) {
        return Err(format!("{}: ngspice result has an empty or no sweep", path.display()));
    }
    Ok(sweeps)
}

/// The (swept voltage, current) points of a sweep from `from` to `to` in steps of STEP_V, as the deck asks.
fn points(sweep: &Sweep, from: f64, to: f64, what: &str) -> Result<Vec<(f64, f64)>, String> {
    let count = ((to - from) / STEP_V).round() as usize + 1;
    if sweep.len() != count {
        return Err(format!("{what}: {} points, the sweep from {from} to {to} V has {count}", sweep.len()));
    }
    for (i, row) in sweep.iter().enumerate() {
        let want = from + i as f64 * STEP_V;
        if (row[0] - want).abs() > 1e-6 {
            return Err(format!("{what}: point {} at {} V, the sweep has it at {want} V", i + 1, row[0]));
        }
    }
    Ok(sweep.iter().map(|row| (row[0], row[1])).collect())
}

/// One VGS sweep file of unit_fets.
fn vgs_sweep(path: &Path) -> Result<Vec<(f64, f64)>, String> {
    let sweeps = read_sweeps(path, 2)?;
    if sweeps.len() != 1 {
        return Err(format!("{}: {} sweeps, one expected", path.display(), sweeps.len()));
    }
    points(&sweeps[0], VGS_SWEEP_V.0, VGS_SWEEP_V.1, &path.display().to_string())
}

/// VDS sweeps of unit_fets_vds, one at each of `gates` (VGS, or VSG for the pfet) in order.
fn vds_sweeps(path: &Path, gates: &[f64], vdd: f64) -> Result<Vec<(f64, Vec<(f64, f64)>)>, String> {
    let sweeps = read_sweeps(path, 3)?;
    if sweeps.len() != gates.len() {
        return Err(format!("{}: {} sweeps, {} expected", path.display(), sweeps.len(), gates.len()));
    }
    let mut curves = Vec::new();
    for (n, (sweep, &gate)) in sweeps.iter().zip(gates).enumerate() {
        let what = format!("{} sweep {}", path.display(), n + 1);
        if let Some(row) = sweep.iter().find(|row| (row[2] - gate).abs() > 1e-6) {
            return Err(format!("{what}: gate at {} V, the deck set {gate} V", row[2]));
        }
        curves.push((gate, points(sweep, 0.0, vdd, &what)?));
    }
    Ok(curves)
}

/// The value of each `name = value` line printed for `names`; a garbled line, a name printed twice and a name not
/// printed are each an error naming it.
pub fn measurements(output: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    names.iter().map(|name| crate::ngspice::value(output, name).map(|v| (name.to_string(), v))).collect()
}

// The fit

/// sqrt(Id) = slope * (VGS - vth_v) at the fixed VDS, fitted over the window of overdrives WINDOW_V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Gate {
    /// In sqrt(A)/V.
    pub slope: f64,
    pub vth_v: f64,
}

/// Least squares of the relative error of sqrt(Id) against VGS, over the points whose overdrive lies in the window.
/// Vth moves the window, so the fit is repeated until the window holds the same points twice.
pub fn fit_gate(sweep: &[(f64, f64)]) -> Result<Gate, String> {
    let root: Vec<f64> = sweep.iter().map(|&(_, id)| id.max(0.0).sqrt()).collect();

    // First threshold from the tangent of steepest sqrt(Id)
    let steepest = (1..sweep.len())
        .map(|i| (i, (root[i] - root[i - 1]) / (sweep[i].0 - sweep[i - 1].0)))
        .max_by(|a, b| a.1.total_cmp(&b.1))
        .filter(|&(_, slope)| slope > 0.0)
        .ok_or("the swept current does not rise with VGS")?;
    let (i, slope) = steepest;
    let mut vth = sweep[i].0 - root[i] / slope;

    let mut window: Vec<usize> = Vec::new();
    let mut fitted = (slope, vth);
    for _ in 0..FIT_ITERATIONS {
        let now: Vec<usize> = (0..sweep.len()).filter(|&i| (WINDOW_V.0..=WINDOW_V.1).contains(&(sweep[i].0 - vth))).collect();
        if now.len() < 5 {
            return Err(format!("{} points of the sweep have overdrives {} to {} V at Vth = {vth:.4} V", now.len(), WINDOW_V.0, WINDOW_V.1));
        }
        if now == window {
            return Ok(Gate { slope: fitted.0, vth_v: fitted.1 });
        }
        fitted = slope_of(sweep, &root, &now)?;
        vth = fitted.1;
        window = now;
    }
    Err(format!("the fit window did not settle in {FIT_ITERATIONS} iterations (Vth = {vth:.4} V)"))
}

/// Weighted least squares of sqrt(Id) = slope (VGS - Vth) over `window`, weights 1/Id so that each point's
/// relative error counts the same.
fn slope_of(sweep: &[(f64, f64)], root: &[f64], window: &[usize]) -> Result<(f64, f64), String> {
    let (mut sw, mut sx, mut sy, mut sxx, mut sxy) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for &i in window {
        let (x, y) = (sweep[i].0, root[i]);
        if !(y > 0.0) {
            return Err(format!("no current at VGS = {x} V inside the fit window"));
        }
        let w = 1.0 / (y * y);
        sw += w;
        sx += w * x;
        sy += w * y;
        sxx += w * x * x;
        sxy += w * x * y;
    }
    let slope = (sw * sxy - sx * sy) / (sw * sxx - sx * sx);
    if !(slope > 0.0) {
        return Err("sqrt(Id) does not rise with VGS inside the fit window".into());
    }
    Ok((slope, -(sy - slope * sx) / sw / slope))
}

/// lambda from Id = I0 (1 + lambda VDS), a straight line through the VDS sweep from LAMBDA_VDS_FROM_V up.
fn fit_lambda(curve: &[(f64, f64)]) -> Result<f64, String> {
    let used: Vec<(f64, f64)> = curve.iter().copied().filter(|&(vds, _)| vds >= LAMBDA_VDS_FROM_V - 1e-9).collect();
    if used.len() < 10 {
        return Err(format!("{} points of the lambda sweep lie at VDS {LAMBDA_VDS_FROM_V} V or more", used.len()));
    }
    let n = used.len() as f64;
    let (sx, sy) = used.iter().fold((0.0, 0.0), |(a, b), &(x, y)| (a + x, b + y));
    let (sxx, sxy) = used.iter().fold((0.0, 0.0), |(a, b), &(x, y)| (a + x * x, b + x * y));
    let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    let intercept = (sy - slope * sx) / n;
    if !(intercept > 0.0) || !slope.is_finite() {
        return Err(format!("the lambda sweep gives Id = {intercept:e} + {slope:e} VDS A"));
    }
    Ok(slope / intercept)
}

fn round_to(x: f64, step: f64) -> f64 {
    (x / step).round() * step
}

fn within(law: &Law, vov: f64, vds: f64, id_a: f64) -> bool {
    id_a > 0.0 && (law.id_ua(vov, vds) / (id_a * 1e6) - 1.0).abs() <= TOLERANCE
}

/// The widest run of points around `centre` where `ok` holds, as (first, last) indices.
fn run_around(len: usize, centre: (usize, usize), ok: impl Fn(usize) -> bool) -> (usize, usize) {
    let (mut first, mut last) = centre;
    while first > 0 && ok(first - 1) {
        first -= 1;
    }
    while last + 1 < len && ok(last + 1) {
        last += 1;
    }
    (first, last)
}

/// The gate voltages (VGS, or VSG for the pfet) of the VDS sweeps that give the VDS range: every point of the VGS
/// sweep from RANGE_SWEEPS_FROM_V to a step past VOV_TOP_V above threshold, so that each overdrive the range may
/// state has its own sweep.
pub fn range_gates(gate: &Gate, vgs: &[(f64, f64)]) -> Vec<f64> {
    vgs.iter()
        .map(|&(x, _)| round_to(x, STEP_V))
        .filter(|x| (RANGE_SWEEPS_FROM_V..=VOV_TOP_V + STEP_V).contains(&(x - gate.vth_v)))
        .collect()
}

/// The sweeps one device type gives at one corner, currents in A; VDS of the VGS sweeps is `vds_v`.
pub struct Sweeps<'a> {
    pub vgs: &'a [(f64, f64)],
    pub lambda: &'a [(f64, f64)],
    pub range: &'a [(f64, Vec<(f64, f64)>)],
    pub vds_v: f64,
}

/// The law of one device type: k' and Vth from the gate fits, lambda from the sweep at VOV_LAMBDA_V, rounded to
/// the digits the table keeps, and then the ranges where that rounded law is within TOLERANCE. The overdrive range
/// is the widest run of VGS sweep points around VOV_LAMBDA_V, capped at VOV_TOP_V, at which the law holds at
/// `vds_v` and up to the top of the VDS sweep, so that the point below it misses at one of those VDS. The VDS
/// range runs from as low as the law holds at every overdrive of that range to the top of the sweep.
pub fn fit_law(gate: &Gate, body: &Gate, sweeps: &Sweeps) -> Result<Law, String> {
    let lambda = round_to(fit_lambda(sweeps.lambda)?, 1e-5);
    let kprime = round_to(2.0 * gate.slope * gate.slope * 1e6 / (1.0 + lambda * sweeps.vds_v), 0.01);
    let vth = round_to(gate.vth_v, 1e-4);
    let body_shift = (SURFACE_POTENTIAL_V + VSB_V).sqrt() - SURFACE_POTENTIAL_V.sqrt();
    let gamma = round_to((body.vth_v - gate.vth_v) / body_shift, 1e-4);
    let mut law = Law { kprime_ua_v2: kprime, vth_v: vth, lambda_per_v: lambda, gamma_sqrt_v: gamma, vov_min_v: 0.0, vov_max_v: 0.0, vds_min_v: 0.0, vds_max_v: 0.0, cgg_ff: 0.0, cdrain_ff: 0.0 };
    if !(gamma >= 0.0) {
        return Err(format!("the reverse-biased sweep gives Vth {:.4} V, below {vth:.4} V", body.vth_v));
    }

    // The fit itself must hold across its window
    let vgs = sweeps.vgs;
    let vov = |i: usize| round_to(vgs[i].0 - vth, 1e-4);
    let at_vds = |i: usize| within(&law, vov(i), sweeps.vds_v, vgs[i].1);
    let window: Vec<usize> = (0..vgs.len()).filter(|&i| (WINDOW_V.0..=WINDOW_V.1).contains(&vov(i))).collect();
    if window.is_empty() {
        return Err(format!("no point of the VGS sweep lies in the fit window at Vth = {vth} V"));
    }
    if let Some(&i) = window.iter().find(|&&i| !at_vds(i)) {
        let miss = law.id_ua(vov(i), sweeps.vds_v) / (vgs[i].1 * 1e6) - 1.0;
        return Err(format!("the law misses the swept current by {:.1}% at overdrive {:.4} V, inside the fit window", miss * 100.0, vov(i)));
    }

    // Overdrive range: where the law holds at vds_v on the VGS sweep and from vds_v to the top of the VDS sweep
    let curve = |i: usize| {
        let gate_v = round_to(vgs[i].0, STEP_V);
        sweeps.range.iter().find(|(g, _)| (g - gate_v).abs() < 1e-6).map(|(_, c)| c)
    };
    let upward = |i: usize| {
        curve(i).is_some_and(|c| c.iter().filter(|p| p.0 >= sweeps.vds_v - 1e-9).all(|p| within(&law, vov(i), p.0, p.1)))
    };
    let ok = |i: usize| vov(i) <= VOV_TOP_V + 1e-9 && at_vds(i) && upward(i);
    let centre = (0..vgs.len()).min_by(|&a, &b| (vov(a) - VOV_LAMBDA_V).abs().total_cmp(&(vov(b) - VOV_LAMBDA_V).abs())).unwrap_or(0);
    if !ok(centre) {
        return Err(format!("the law misses the sweeps at overdrive {:.4} V between VDS = {} V and the top of the VDS sweep", vov(centre), sweeps.vds_v));
    }
    let (first, last) = run_around(vgs.len(), (centre, centre), ok);
    if first == 0 || curve(first - 1).is_none() {
        return Err(format!("the law holds down to overdrive {:.4} V, the lowest swept, so its overdrive range has no lower end", vov(first)));
    }
    law.vov_min_v = vov(first);
    law.vov_max_v = vov(last);

    // VDS range: down from vds_v as far as the law holds at every overdrive of the range
    let mut vds_range = (f64::NEG_INFINITY, f64::INFINITY);
    for i in first..=last {
        let curve = curve(i).ok_or_else(|| format!("no VDS sweep at overdrive {:.4} V", vov(i)))?;
        let nearest = |v: f64| (0..curve.len()).min_by(|&a, &b| (curve[a].0 - v).abs().total_cmp(&(curve[b].0 - v).abs())).unwrap_or(0);
        let (a, _) = run_around(curve.len(), (nearest(sweeps.vds_v), curve.len() - 1), |j| within(&law, vov(i), curve[j].0, curve[j].1));
        vds_range = (vds_range.0.max(round_to(curve[a].0, STEP_V)), vds_range.1.min(round_to(curve[curve.len() - 1].0, STEP_V)));
    }
    (law.vds_min_v, law.vds_max_v) = vds_range;
    Ok(law)
}

// Running the decks

/// The deck with each slot filled in; a slot the deck lacks, or one left unfilled, is an error.
fn fill(deck: (&str, &str), slots: &[(&str, String)]) -> Result<String, String> {
    let (name, mut text) = (deck.0, deck.1.to_string());
    for (slot, value) in slots {
        let key = format!("@{slot}@");
        if !text.contains(&key) {
            return Err(format!("benches/fit/{name} has no slot {key}"));
        }
        text = text.replace(&key, value);
    }
    let parts: Vec<&str> = text.split('@').collect();
    let left = parts.iter().skip(1).take(parts.len().saturating_sub(2)).find(|s| !s.is_empty() && s.chars().all(|c| c.is_ascii_uppercase() || c == '_'));
    match left {
        Some(slot) => Err(format!("benches/fit/{name}: slot @{slot}@ not filled in")),
        None => Ok(text),
    }
}

fn volts(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:.2}")).collect::<Vec<_>>().join(" ")
}

/// Every deck at one corner in the run folder `run`, which is emptied first, and the fit of their results.
fn fit_corner(design: &Design, corner: &Corner, pdk_root: &str, run: &Path) -> Result<CornerFit, String> {
    let context = |e: String| format!("corner {}: {e}", corner.name);
    if run.exists() {
        fs::remove_dir_all(run).map_err(|e| context(format!("cannot empty {}: {e}", run.display())))?;
    }
    fs::create_dir_all(run).map_err(|e| context(format!("cannot make {}: {e}", run.display())))?;
    let vds = corner.vdd / 2.0;
    let common = vec![
        ("PDK_ROOT", pdk_root.to_string()),
        ("PROCESS", corner.process.clone()),
        ("TEMP", format!("{}", corner.temp)),
        ("W", um(design.unit.w_nm)),
        ("L", um(design.unit.l_nm)),
        ("VDD", format!("{}", corner.vdd)),
    ];

    // Gate fits
    let mut slots = common.clone();
    slots.extend([("VDS", format!("{vds}")), ("VSB", format!("{VSB_V}"))]);
    crate::ngspice::run(run, UNIT_FETS.0, &fill(UNIT_FETS, &slots)?).map_err(context)?;
    let mut gates = Vec::new();
    for kind in ["nfet", "pfet"] {
        let vgs = vgs_sweep(&run.join(format!("{kind}_vgs.txt"))).map_err(context)?;
        let body = vgs_sweep(&run.join(format!("{kind}_vgs_body.txt"))).map_err(context)?;
        let gate = fit_gate(&vgs).map_err(|e| context(format!("{kind}: {e}")))?;
        let body_gate = fit_gate(&body).map_err(|e| context(format!("{kind} with VSB = {VSB_V} V: {e}")))?;
        gates.push((kind, vgs, gate, body_gate));
    }

    // VDS sweeps at gate voltages from the gate fits
    let mut slots = common.clone();
    let mut asked = Vec::new();
    for ((_, vgs, gate, _), (lambda_slot, range_slot)) in gates.iter().zip([("VGS_LAMBDA_N", "VGS_RANGE_N"), ("VGS_LAMBDA_P", "VGS_RANGE_P")]) {
        let lambda_gate = round_to(gate.vth_v + VOV_LAMBDA_V, 1e-4);
        let range = range_gates(gate, vgs);
        slots.push((lambda_slot, format!("{lambda_gate:.4}")));
        slots.push((range_slot, volts(&range)));
        asked.push((lambda_gate, range));
    }
    slots.push(("VDS", format!("{vds}")));
    let printed = crate::ngspice::run(run, UNIT_FETS_VDS.0, &fill(UNIT_FETS_VDS, &slots)?).map_err(context)?;
    let cap_names = ["nfet_cgg_ff", "nfet_cdrain_ff", "pfet_cgg_ff", "pfet_cdrain_ff"];
    let caps = measurements(&printed, &cap_names).map_err(|e| context(format!("{}: {e}", UNIT_FETS_VDS.0)))?;
    for name in cap_names {
        if !(caps[name] > 0.0) {
            return Err(context(format!("{} printed {name} = {}", UNIT_FETS_VDS.0, caps[name])));
        }
    }
    let mut laws = Vec::new();
    for ((kind, vgs, gate, body), (lambda_gate, range)) in gates.iter().zip(&asked) {
        let lambda = vds_sweeps(&run.join(format!("{kind}_vds.txt")), &[*lambda_gate], corner.vdd).map_err(context)?;
        let range = vds_sweeps(&run.join(format!("{kind}_vds_range.txt")), range, corner.vdd).map_err(context)?;
        let sweeps = Sweeps { vgs, lambda: &lambda[0].1, range: &range, vds_v: vds };
        let mut law = fit_law(gate, body, &sweeps).map_err(|e| context(format!("{kind}: {e}")))?;
        law.cgg_ff = round_to(caps[format!("{kind}_cgg_ff").as_str()], 1e-3);
        law.cdrain_ff = round_to(caps[format!("{kind}_cdrain_ff").as_str()], 1e-3);
        laws.push(law);
    }

    // Passive units
    let mut slots = common;
    slots.retain(|(slot, _)| !["W", "L", "VDD"].contains(slot));
    slots.extend([
        ("RES", crate::ngspice::passive_file("res", &corner.res).map_err(context)?.to_string()),
        ("CAP", crate::ngspice::passive_file("cap", &corner.cap).map_err(context)?.to_string()),
        ("SEGMENT_W", um(SEGMENT_NM.0)),
        ("SEGMENT_L", um(SEGMENT_NM.1)),
        ("MIM_W", um(MIM_NM.0)),
        ("MIM_L", um(MIM_NM.1)),
    ]);
    let printed = crate::ngspice::run(run, PASSIVES.0, &fill(PASSIVES, &slots)?).map_err(context)?;
    let values = measurements(&printed, &["segment_kohm", "mim_ff"]).map_err(|e| context(format!("{}: {e}", PASSIVES.0)))?;
    for (name, value) in &values {
        if !(*value > 0.0) {
            return Err(context(format!("{} printed {name} = {value}", PASSIVES.0)));
        }
    }

    Ok(CornerFit {
        name: corner.name.clone(),
        process: corner.process.clone(),
        temp: corner.temp,
        res: corner.res.clone(),
        cap: corner.cap.clone(),
        segment_kohm: round_to(values["segment_kohm"], 1e-3),
        mim_ff: round_to(values["mim_ff"], 0.01),
        nfet: laws[0],
        pfet: laws[1],
    })
}

/// Two corners run at a time, each in its own folder under `runs`.
const WORKERS: usize = 2;

/// Fits every corner of `corners` for the design's unit, each in `runs`/CORNER, and returns the table.
pub fn fit(design: &Design, corners: &[Corner], runs: &Path) -> Result<Table, String> {
    let pdk_root = crate::ngspice::pdk_root()?;
    if corners.is_empty() {
        return Err("no corner to fit".into());
    }
    let fitted = crate::ngspice::side_by_side(corners, WORKERS, |corner| fit_corner(design, corner, &pdk_root, &runs.join(&corner.name)))
        .into_iter()
        .collect::<Result<Vec<_>, _>>()?;
    Ok(Table { unit: design.unit, segment_nm: SEGMENT_NM, mim_nm: MIM_NM, tolerance: TOLERANCE, surface_potential_v: SURFACE_POTENTIAL_V, corners: fitted })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::atomic::{AtomicUsize, Ordering};
    use std::path::PathBuf;

    // Synthetic tables

    fn law(kprime: f64, vth: f64) -> Law {
        Law { kprime_ua_v2: kprime, vth_v: vth, lambda_per_v: 0.05, gamma_sqrt_v: 0.6, vov_min_v: 0.1, vov_max_v: 0.5, vds_min_v: 0.4, vds_max_v: 3.3, cgg_ff: 4.0, cdrain_ff: 1.0 }
    }

    fn synthetic_table() -> Table {
        let spec = spec::embedded().expect("the specification parses");
        let corners = spec
            .corners
            .iter()
            .map(|c| CornerFit {
                name: c.name.clone(),
                process: c.process.clone(),
                temp: c.temp,
                res: c.res.clone(),
                cap: c.cap.clone(),
                segment_kohm: 63.07,
                mim_ff: 102.25,
                nfet: law(180.0, 0.77),
                pfet: law(71.0, 0.93),
            })
            .collect();
        Table { unit: Unit { w_nm: 2000, l_nm: 1000 }, segment_nm: SEGMENT_NM, mim_nm: MIM_NM, tolerance: TOLERANCE, surface_potential_v: SURFACE_POTENTIAL_V, corners }
    }

    /// The error of parsing `text`, which must be one line naming the source and each of `names`.
    fn fails(text: &str, names: &[&str]) -> String {
        let err = parse(text, "x.toml").expect_err("a bad table was read");
        assert!(!err.contains('\n'), "error {err:?} is not one line");
        assert!(err.starts_with("x.toml: "), "error {err:?} does not name the file");
        for name in names {
            assert!(err.contains(name), "error {err:?} does not name {name}");
        }
        err
    }

    #[test]
    fn written_table_reads_back() {
        let table = synthetic_table();
        let text = write(&table);
        assert!(text.starts_with("# Generated by `make fit` (kedcol fit)"), "first line: {:?}", text.lines().next());
        assert_eq!(parse(&text, "x.toml"), Ok(table));
    }

    #[test]
    fn embedded_table_parses_for_the_default_design() {
        let table = embedded().unwrap_or_else(|e| panic!("{e}"));
        let design = crate::config::parse(crate::config::DEFAULT, crate::config::DEFAULT_NAME).expect("the default design parses");
        assert_eq!(table.unit, design.unit);
        assert_eq!((table.segment_nm, table.mim_nm, table.tolerance), (SEGMENT_NM, MIM_NM, TOLERANCE));
        for corner in spec::embedded().expect("the specification parses").corners {
            let fit = table.corner(&corner.name).unwrap_or_else(|e| panic!("{e}"));
            assert!(fit.nfet.kprime_ua_v2 > fit.pfet.kprime_ua_v2, "{}: nfet k' {} not above the pfet's {}", corner.name, fit.nfet.kprime_ua_v2, fit.pfet.kprime_ua_v2);
        }
        assert!(table.corner("nokit").is_err());
    }

    #[test]
    fn missing_file_fails_naming_it() {
        let err = load(Path::new("/nonexistent/square_law.toml")).expect_err("a missing file was read");
        assert!(err.contains("/nonexistent/square_law.toml") && !err.contains('\n'), "{err:?}");
    }

    #[test]
    fn not_toml_fails() {
        fails("[unit\nw_um = 2.0\n", &["TOML"]);
        fails("", &["unit", "(missing)"]);
    }

    #[test]
    fn missing_key_fails_naming_it() {
        let text = write(&synthetic_table());
        let without = text.replacen("kprime_ua_v2 = 180.00\n", "", 1);
        fails(&without, &["corner.tt.nfet.kprime_ua_v2", "(missing)"]);
        fails(&text.replacen("tolerance = 0.1\n", "", 1), &["unit.tolerance", "(missing)"]);
        fails(&text.replacen("name = \"tt\"\n", "", 1), &["corner[0].name", "(missing)"]);
    }

    #[test]
    fn non_number_fails_naming_the_key() {
        let text = write(&synthetic_table());
        fails(&text.replacen("vth_v = 0.7700", "vth_v = \"high\"", 1), &["corner.tt.nfet.vth_v", "\"high\"", "a number"]);
        fails(&text.replacen("mim_ff = 102.25", "mim_ff = [1]", 1), &["corner.tt.mim_ff"]);
    }

    #[test]
    fn non_positive_kprime_fails() {
        let text = write(&synthetic_table());
        fails(&text.replacen("kprime_ua_v2 = 180.00", "kprime_ua_v2 = -3.0", 1), &["corner.tt.nfet.kprime_ua_v2", "-3", "above 0"]);
        fails(&text.replacen("kprime_ua_v2 = 180.00", "kprime_ua_v2 = 0.0", 1), &["corner.tt.nfet.kprime_ua_v2", "above 0"]);
    }

    #[test]
    fn ranges_in_the_wrong_order_fail() {
        let text = write(&synthetic_table());
        fails(&text.replacen("vov_max_v = 0.5000", "vov_max_v = 0.0900", 1), &["corner.tt.nfet.vov_max_v", "above vov_min_v"]);
        fails(&text.replacen("vds_max_v = 3.30", "vds_max_v = 0.40", 1), &["corner.tt.nfet.vds_max_v", "above vds_min_v"]);
    }

    #[test]
    fn duplicated_corner_fails() {
        let text = write(&synthetic_table());
        let start = text.find("[[corner]]").expect("a corner");
        let end = text[start + 1..].find("[[corner]]").map(|i| i + start + 1).expect("a second corner");
        fails(&format!("{text}\n{}", &text[start..end]), &["corner.tt", "(twice)"]);
    }

    #[test]
    fn corner_of_the_specification_missing_fails() {
        let text = write(&synthetic_table());
        let last = text.rfind("[[corner]]").expect("a corner");
        fails(&text[..last], &["corner.ff_85", "(missing)"]);
    }

    #[test]
    fn corner_unlike_the_specification_fails() {
        let text = write(&synthetic_table());
        fails(&text.replacen("name = \"tt\"", "name = \"nokit\"", 1), &["corner.nokit", "not in the specification"]);
        fails(&text.replacen("temp = 27.0", "temp = 25.0", 1), &["corner.tt.temp", "25"]);
        fails(&text.replacen("process = \"tt\"", "process = \"ss\"", 1), &["corner.tt.process", "\"ss\""]);
    }

    #[test]
    fn unknown_key_fails() {
        let text = write(&synthetic_table());
        fails(&text.replacen("[unit]\n", "[unit]\ncolour = 1\n", 1), &["unit.colour", "only the keys"]);
        fails(&text.replacen("vth_v = 0.7700\n", "vth_v = 0.7700\nvt0 = 0.7\n", 1), &["corner.tt.nfet.vt0"]);
    }

    #[test]
    fn law_gives_the_square_law_and_nothing_below_threshold() {
        let l = law(200.0, 0.7);
        assert!((l.id_ua(0.2, 2.0) - 100.0 * 0.04 * 1.1).abs() < 1e-9);
        assert_eq!(l.id_ua(0.0, 1.0), 0.0);
        assert_eq!(l.id_ua(-0.1, 1.0), 0.0);
    }

    // The fitter on synthetic data

    const K_A_V2: f64 = 100e-6;
    const VTH_V: f64 = 0.7;
    const LAMBDA: f64 = 0.05;
    const GAMMA: f64 = 0.6;
    /// Below this overdrive the synthetic device has an exponential tail that meets the square law smoothly.
    const TAIL_V: f64 = 0.1;

    /// The synthetic device: square law with a tail, and triode below `vdsat`.
    fn device_with(vov: f64, vds: f64, vdsat: f64) -> f64 {
        let saturated = |v: f64| K_A_V2 / 2.0 * v * v * (1.0 + LAMBDA * vds);
        let id = if vov >= TAIL_V { saturated(vov) } else { saturated(TAIL_V) * (2.0 * (vov - TAIL_V) / TAIL_V).exp() };
        let x = vds / vdsat;
        if x < 1.0 {
            id * (2.0 * x - x * x)
        } else {
            id
        }
    }

    fn device(vov: f64, vds: f64) -> f64 {
        device_with(vov, vds, vov.max(TAIL_V))
    }

    fn sweep(from: f64, to: f64, current: impl Fn(f64) -> f64) -> Vec<(f64, f64)> {
        let n = ((to - from) / STEP_V).round() as usize;
        (0..=n).map(|i| from + i as f64 * STEP_V).map(|v| (v, current(v))).collect()
    }

    /// The law fitted to the synthetic device with saturation at `vdsat` of the overdrive.
    fn fit_synthetic(vdsat: impl Fn(f64) -> f64) -> Law {
        let (vds, vdd) = (1.65, 3.3);
        let device = |vov: f64, d: f64| device_with(vov, d, vdsat(vov));
        let body_vth = VTH_V + GAMMA * ((SURFACE_POTENTIAL_V + VSB_V).sqrt() - SURFACE_POTENTIAL_V.sqrt());
        let vgs = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| device(v - VTH_V, vds));
        let body = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| device(v - body_vth, vds));
        let gate = fit_gate(&vgs).expect("the synthetic sweep fits");
        let body_gate = fit_gate(&body).expect("the synthetic reverse-biased sweep fits");
        assert!((gate.vth_v - VTH_V).abs() < 1e-9, "Vth {}", gate.vth_v);
        let lambda = sweep(0.0, vdd, |d| device(VOV_LAMBDA_V, d));
        let range: Vec<(f64, Vec<(f64, f64)>)> = range_gates(&gate, &vgs).into_iter().map(|g| (g, sweep(0.0, vdd, |d| device(g - VTH_V, d)))).collect();
        fit_law(&gate, &body_gate, &Sweeps { vgs: &vgs, lambda: &lambda, range: &range, vds_v: vds }).expect("the synthetic law fits")
    }

    fn assert_law(law: &Law, want: &Law) {
        let close = |a: f64, b: f64| (a - b).abs() < 1e-6;
        assert!(
            close(law.kprime_ua_v2, want.kprime_ua_v2)
                && close(law.vth_v, want.vth_v)
                && close(law.lambda_per_v, want.lambda_per_v)
                && close(law.gamma_sqrt_v, want.gamma_sqrt_v)
                && close(law.vov_min_v, want.vov_min_v)
                && close(law.vov_max_v, want.vov_max_v)
                && close(law.vds_min_v, want.vds_min_v)
                && close(law.vds_max_v, want.vds_max_v),
            "fitted {law:?}\nwanted {want:?}"
        );
    }

    // Triode: the law is within 10% from VDS = (1 - sqrt(1 - 1/1.1)) VDsat = 0.698 VDsat.
    // Tail: (vov/0.1)^2 / exp(2 (vov - 0.1) / 0.1) is 0.955 at 0.08 V and 0.893 at 0.07 V.
    const KNOWN: Law = Law { kprime_ua_v2: 100.0, vth_v: VTH_V, lambda_per_v: LAMBDA, gamma_sqrt_v: GAMMA, vov_min_v: 0.08, vov_max_v: 0.5, vds_min_v: 0.35, vds_max_v: 3.3, cgg_ff: 0.0, cdrain_ff: 0.0 };

    #[test]
    fn fitter_recovers_a_known_law() {
        // VDsat = Vov: the top overdrive, 0.5 V, sets vds_min_v = 0.35 V.
        assert_law(&fit_synthetic(|vov| vov.max(TAIL_V)), &KNOWN);
    }

    #[test]
    fn vds_min_is_set_by_low_overdrives_when_they_saturate_last() {
        // VDsat = 1 V below 0.2 V of overdrive: from 0.1 V up, without the tail's help, 0.698 V is needed.
        assert_law(&fit_synthetic(|vov| if vov < 0.2 { 1.0 } else { vov }), &Law { vds_min_v: 0.70, ..KNOWN });
    }

    #[test]
    fn fitter_fails_without_a_rising_current() {
        let flat = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |_| 0.0);
        assert!(fit_gate(&flat).is_err(), "a sweep with no current was fitted");
        let falling = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| 1e-6 * (3.0 - v));
        assert!(fit_gate(&falling).is_err(), "a falling current was fitted");
    }

    #[test]
    fn fitter_fails_on_a_short_lambda_sweep() {
        let vgs = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| device(v - VTH_V, 1.65));
        let gate = fit_gate(&vgs).expect("the synthetic sweep fits");
        let short = sweep(0.0, 0.5, |d| device(VOV_LAMBDA_V, d));
        let err = fit_law(&gate, &gate, &Sweeps { vgs: &vgs, lambda: &short, range: &[], vds_v: 1.65 }).expect_err("a short lambda sweep was fitted");
        assert!(err.contains("lambda"), "{err:?}");
    }

    #[test]
    fn fitter_fails_without_the_vds_sweeps() {
        let vgs = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| device(v - VTH_V, 1.65));
        let gate = fit_gate(&vgs).expect("the synthetic sweep fits");
        let lambda = sweep(0.0, 3.3, |d| device(VOV_LAMBDA_V, d));
        let err = fit_law(&gate, &gate, &Sweeps { vgs: &vgs, lambda: &lambda, range: &[], vds_v: 1.65 }).expect_err("no VDS sweeps and still a range");
        assert!(err.contains("misses"), "{err:?}");
    }

    // ngspice's results

    /// A file in a folder of its own, removed with the folder when dropped.
    struct Scratch(PathBuf);

    impl Drop for Scratch {
        fn drop(&mut self) {
            if let Some(dir) = self.0.parent() {
                let _ = fs::remove_dir_all(dir);
            }
        }
    }

    impl std::ops::Deref for Scratch {
        type Target = Path;
        fn deref(&self) -> &Path {
            &self.0
        }
    }

    fn scratch(name: &str, text: &str) -> Scratch {
        static NEXT: AtomicUsize = AtomicUsize::new(0);
        let dir = std::env::temp_dir().join(format!("kedcol-fit-{}-{}", std::process::id(), NEXT.fetch_add(1, Ordering::SeqCst)));
        fs::create_dir_all(&dir).expect("scratch folder");
        let path = dir.join(name);
        fs::write(&path, text).expect("scratch file");
        Scratch(path)
    }

    fn wrdata(rows: &[(f64, f64)]) -> String {
        let mut text = " v-sweep         -i(vdsn)        \n".to_string();
        for (x, y) in rows {
            text += &format!(" {x:.8e} {y:.8e} \n");
        }
        text
    }

    #[test]
    fn a_good_result_reads() {
        let rows = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| device(v - VTH_V, 1.65));
        let got = vgs_sweep(&scratch("good.txt", &wrdata(&rows))).expect("a good result reads");
        assert_eq!(got.len(), rows.len());
        assert!((got[100].1 / rows[100].1 - 1.0).abs() < 1e-6);
    }

    #[test]
    fn a_missing_result_fails() {
        let err = vgs_sweep(Path::new("/nonexistent/nfet_vgs.txt")).expect_err("a missing result was read");
        assert!(err.contains("/nonexistent/nfet_vgs.txt") && err.contains("no ngspice result"), "{err:?}");
    }

    #[test]
    fn a_garbled_result_fails() {
        let good = wrdata(&sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| device(v - VTH_V, 1.65)));
        let with_row = |row: &str| {
            let mut lines: Vec<&str> = good.lines().collect();
            lines[2] = row;
            lines.join("\n")
        };
        for (what, text) in [
            ("a word for a number", with_row(" 1.0000x000e-02  7.43952308e-14 ")),
            ("a missing column", with_row(" 1.00000000e-02 ")),
            ("nan", with_row(" 1.00000000e-02  nan ")),
            ("no header", good.lines().skip(1).collect::<Vec<_>>().join("\n")),
        ] {
            let err = vgs_sweep(&scratch("garbled.txt", &text)).expect_err(&format!("{what} was read"));
            assert!(err.contains("garbled") && err.contains("garbled.txt"), "{what}: {err:?}");
        }
        for (what, text) in [("an empty file", String::new()), ("a header only", " v-sweep -i(vdsn)\n".to_string())] {
            let err = vgs_sweep(&scratch("empty.txt", &text)).expect_err(&format!("{what} was read"));
            assert!(err.contains("empty or no sweep"), "{what}: {err:?}");
        }
    }

    #[test]
    fn a_cut_or_shifted_sweep_fails() {
        let rows = sweep(VGS_SWEEP_V.0, VGS_SWEEP_V.1, |v| device(v - VTH_V, 1.65));
        let err = vgs_sweep(&scratch("cut.txt", &wrdata(&rows[..200]))).expect_err("a cut sweep was read");
        assert!(err.contains("200 points"), "{err:?}");
        let shifted: Vec<(f64, f64)> = rows.iter().map(|&(x, y)| (x + 0.005, y)).collect();
        let err = vgs_sweep(&scratch("shifted.txt", &wrdata(&shifted))).expect_err("a shifted sweep was read");
        assert!(err.contains("point 1"), "{err:?}");
        let twice = wrdata(&rows) + &wrdata(&rows);
        let err = vgs_sweep(&scratch("twice.txt", &twice)).expect_err("two sweeps were read as one");
        assert!(err.contains("2 sweeps"), "{err:?}");
    }

    #[test]
    fn vds_sweeps_at_other_gates_fail() {
        let mut text = String::new();
        for gate in [0.9, 1.0] {
            text += " v-sweep -i(vdsn) v(gn)\n";
            for (vds, id) in sweep(0.0, 3.3, |d| device(gate - VTH_V, d)) {
                text += &format!(" {vds:.8e} {id:.8e} {gate:.8e}\n");
            }
        }
        let path = scratch("range.txt", &text);
        assert_eq!(vds_sweeps(&path, &[0.9, 1.0], 3.3).map(|c| c.len()), Ok(2));
        let err = vds_sweeps(&path, &[0.9, 1.1], 3.3).expect_err("a sweep at another gate was read");
        assert!(err.contains("sweep 2") && err.contains("1.1"), "{err:?}");
        let err = vds_sweeps(&path, &[0.9, 1.0, 1.1], 3.3).expect_err("a missing sweep was not noticed");
        assert!(err.contains("2 sweeps, 3 expected"), "{err:?}");
    }

    #[test]
    fn measurements_fail_on_missing_or_garbled_lines() {
        let names = ["segment_kohm", "mim_ff"];
        assert_eq!(measurements("segment_kohm = 6.307e+01\nmim_ff = 1.0225e+02\n", &names).map(|m| m["mim_ff"]), Ok(102.25));
        let err = measurements("segment_kohm = 6.307e+01\n", &names).expect_err("a missing mim_ff was not noticed");
        assert!(err.contains("mim_ff") && err.contains("missing"), "{err:?}");
        let err = measurements("segment_kohm = 6.3x7e+01\nmim_ff = 1\n", &names).expect_err("a garbled line was read");
        assert!(err.contains("garbled") && err.contains("segment_kohm"), "{err:?}");
        let err = measurements("segment_kohm = 1\nsegment_kohm = 2\nmim_ff = 1\n", &names).expect_err("a value printed twice was read");
        assert!(err.contains("more than once"), "{err:?}");
    }

    #[test]
    fn decks_fill_every_slot() {
        let err = fill(UNIT_FETS, &[("PDK_ROOT", "/pdk".into())]).expect_err("a deck with empty slots was written");
        assert!(err.contains("not filled in"), "{err:?}");
        let err = fill(PASSIVES, &[("NOSLOT", "1".into())]).expect_err("a slot the deck lacks was filled");
        assert!(err.contains("@NOSLOT@"), "{err:?}");
    }
}
