//! The design file: columns, pitch_um, cload_pf and the [unit] device. A bad input is one line naming the key,
//! the value and what is allowed.

use std::fmt;
use std::path::Path;

use crate::tech;
use crate::units::um;

/// The embedded default design.
pub const DEFAULT: &str = include_str!("../designs/default.toml");
pub const DEFAULT_NAME: &str = "designs/default.toml";

/// The unit device, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Unit {
    pub w_nm: i64,
    pub l_nm: i64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub columns: u32,
    pub pitch_nm: i64,
    pub cload_pf: f64,
    pub unit: Unit,
}

/// A bad input: the key, the value as given, and what is allowed.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct InputError {
    pub key: String,
    pub value: String,
    pub allowed: String,
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} = {}: allowed {}", self.key, self.value, self.allowed)
    }
}

fn bad(key: &str, value: impl fmt::Display, allowed: impl Into<String>) -> InputError {
    InputError { key: one_line(key), value: one_line(&value.to_string()), allowed: one_line(&allowed.into()) }
}

/// A newline inside a quoted key or a multi-line string would split the one-line message, so control characters are escaped.
fn one_line(text: &str) -> String {
    text.chars().map(|c| if c.is_control() { c.escape_default().to_string() } else { c.to_string() }).collect()
}

pub const COLUMNS: (i64, i64) = (4, 16);
const TOP_KEYS: [&str; 5] = ["columns", "pitch_um", "cload_pf", "unit", "kit"];
const UNIT_KEYS: [&str; 2] = ["w_um", "l_um"];

pub fn load(path: &Path) -> Result<Design, InputError> {
    let text = std::fs::read_to_string(path).map_err(|e| bad("design file", path.display(), format!("a readable TOML file ({e})")))?;
    parse(&text, &path.display().to_string())
}

fn number(table: &toml::Table, key: &str, shown: &str) -> Result<f64, InputError> {
    match table.get(key) {
        None => Err(bad(shown, "(missing)", "a number")),
        Some(toml::Value::Float(x)) => Ok(*x),
        Some(toml::Value::Integer(i)) => Ok(*i as f64),
        Some(other) => Err(bad(shown, other, "a number")),
    }
}

/// Micrometres to whole nanometres on the 5 nm grid.
fn on_grid(value: f64, shown: &str, allowed: &str) -> Result<i64, InputError> {
    let nm = value * 1000.0;
    let whole = nm.round();
    if !value.is_finite() || (nm - whole).abs() > 1e-6 || whole as i64 % tech::sky130().grid != 0 {
        return Err(bad(shown, value, format!("{allowed}, on the 5 nm grid")));
    }
    Ok(whole as i64)
}

pub fn parse(text: &str, source: &str) -> Result<Design, InputError> {
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| {
        bad("design file", source, format!("TOML ({})", e.message().lines().next().unwrap_or("unreadable")))
    })?;
    for key in table.keys() {
        if !TOP_KEYS.contains(&key.as_str()) {
            return Err(bad(key, &table[key], format!("only the keys {}", TOP_KEYS.join(", "))));
        }
    }
    if let Some(kit) = table.get("kit") {
        if kit.as_str() != Some(tech::KIT) {
            return Err(bad("kit", kit, format!("\"{}\", the only kit kedcol draws for", tech::KIT)));
        }
    }
    let columns = match table.get("columns") {
        None => return Err(bad("columns", "(missing)", "a whole number from 4 to 16")),
        Some(toml::Value::Integer(n)) if (COLUMNS.0..=COLUMNS.1).contains(n) => *n as u32,
        Some(other) => return Err(bad("columns", other, "a whole number from 4 to 16")),
    };
    let pitch_um = number(&table, "pitch_um", "pitch_um")?;
    if !(pitch_um > 0.0) {
        return Err(bad("pitch_um", pitch_um, "a pitch above 0 um"));
    }
    let pitch_nm = on_grid(pitch_um, "pitch_um", "a pitch above 0 um")?;
    let cload_pf = number(&table, "cload_pf", "cload_pf")?;
    if !(cload_pf > 0.0) || !cload_pf.is_finite() {
        return Err(bad("cload_pf", cload_pf, "a load above 0 pF"));
    }
    let unit = match table.get("unit") {
        None => return Err(bad("unit", "(missing)", "a table with w_um and l_um")),
        Some(toml::Value::Table(unit)) => unit,
        Some(other) => return Err(bad("unit", other, "a table with w_um and l_um")),
    };
    for key in unit.keys() {
        if !UNIT_KEYS.contains(&key.as_str()) {
            return Err(bad(&format!("unit.{key}"), &unit[key], format!("only the keys {}", UNIT_KEYS.join(", "))));
        }
    }
    let (w_lo, w_hi) = tech::G5V0D10V5_W_NM;
    let (l_lo, l_hi) = tech::G5V0D10V5_L_NM;
    let w_allowed = format!("{} to {} um, the kit's g5v0d10v5 widths", um(w_lo), um(w_hi));
    let l_allowed = format!("{} to {} um, the kit's g5v0d10v5 lengths", um(l_lo), um(l_hi));
    let w_um = number(unit, "w_um", "unit.w_um")?;
    let l_um = number(unit, "l_um", "unit.l_um")?;
    let w_nm = on_grid(w_um, "unit.w_um", &w_allowed)?;
    let l_nm = on_grid(l_um, "unit.l_um", &l_allowed)?;
    if !(w_lo..=w_hi).contains(&w_nm) {
        return Err(bad("unit.w_um", w_um, w_allowed));
    }
    if !(l_lo..=l_hi).contains(&l_nm) {
        return Err(bad("unit.l_um", l_um, l_allowed));
    }
    Ok(Design { columns, pitch_nm, cload_pf, unit: Unit { w_nm, l_nm } })
}
