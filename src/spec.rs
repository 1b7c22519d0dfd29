//! The specification as kedcol reads it: the corners and the limits of its rows, from the locked limits file that
//! signoff includes. The sizing aims at these rows and the fit runs at these corners.

use serde::Deserialize;

/// The locked limits file, embedded as it stands in the repository.
pub const LIMITS: &str = include_str!("../signoff/kedcol.limits.toml");
pub const LIMITS_NAME: &str = "signoff/kedcol.limits.toml";

#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default = "typical")]
    pub res: String,
    #[serde(default = "typical")]
    pub cap: String,
}

fn typical() -> String {
    "typ".into()
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    /// The cell whose bench gives the figure.
    pub cell: String,
    #[serde(default)]
    pub stretch: bool,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
struct File {
    #[serde(rename = "corner")]
    corners: Vec<Corner>,
    #[serde(rename = "spec")]
    rows: Vec<Row>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

impl Spec {
    /// The row of this name.
    pub fn row(&self, name: &str) -> Result<&Row, String> {
        self.rows.iter().find(|r| r.name == name).ok_or_else(|| format!("the specification has no row {name}"))
    }
    /// The lower limit of a row that has one.
    pub fn min(&self, name: &str) -> Result<f64, String> {
        self.row(name)?.min.ok_or_else(|| format!("row {name} of the specification has no min"))
    }
    /// The upper limit of a row that has one.
    pub fn max(&self, name: &str) -> Result<f64, String> {
        self.row(name)?.max.ok_or_else(|| format!("row {name} of the specification has no max"))
    }
    /// The typical corner: process tt at the temperature nearest 27 C.
    pub fn typical(&self) -> Result<&Corner, String> {
        self.corners
            .iter()
            .filter(|c| c.process == "tt")
            .min_by(|a, b| (a.temp - 27.0).abs().total_cmp(&(b.temp - 27.0).abs()))
            .ok_or_else(|| "the specification has no tt corner".to_string())
    }
}

/// Reads a limits file; only corners and rows are taken, other keys are left to signoff.
pub fn parse(text: &str, source: &str) -> Result<Spec, String> {
    let file: File = toml::from_str(text).map_err(|e| format!("{source}: not a limits file ({})", e.message().lines().next().unwrap_or("unreadable")))?;
    if file.corners.is_empty() {
        return Err(format!("{source}: no [[corner]]"));
    }
    Ok(Spec { corners: file.corners, rows: file.rows })
}

/// The project's configuration as far as its own rows go; its other keys are signoff's.
#[derive(Deserialize)]
struct Project {
    #[serde(default, rename = "spec")]
    rows: Vec<Row>,
}

/// The project's own rows in its signoff configuration (`text`, from `source`): binding rows with a limit, and
/// studies, stretch rows with no limit that only make signoff run a study bench at every corner. A stretch row with a
/// limit and a binding row without one are refused.
pub fn own_rows(text: &str, source: &str) -> Result<Vec<Row>, String> {
    let project: Project = toml::from_str(text).map_err(|e| format!("{source}: not a signoff configuration ({})", e.message().lines().next().unwrap_or("unreadable")))?;
    for row in &project.rows {
        let limited = row.min.is_some() || row.max.is_some();
        if limited && row.stretch {
            return Err(format!("{source}: row {} is a stretch row with a limit; a row of the project's own binds, or is a study with no limit", row.name));
        }
        if !limited && !row.stretch {
            return Err(format!("{source}: row {} binds but has neither min nor max", row.name));
        }
    }
    Ok(project.rows)
}

/// The embedded specification.
pub fn embedded() -> Result<Spec, String> {
    parse(LIMITS, LIMITS_NAME)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn embedded_has_seven_corners_and_the_binding_rows() {
        let spec = embedded().expect("the locked limits file parses");
        assert_eq!(spec.corners.len(), 7);
        assert_eq!(spec.min("dc_gain"), Ok(68.0));
        assert_eq!(spec.max("supply_current"), Ok(100.0));
        assert_eq!(spec.row("supply_current").map(|r| (r.unit.as_str(), r.cell.as_str())), Ok(("uA", "kedcol_amp")));
        assert_eq!(spec.typical().map(|c| c.name.as_str()), Ok("tt"));
    }

    #[test]
    fn own_rows_bind_with_a_limit_or_are_studies_without_one() {
        let row = |extra: &str| format!("include = \"x\"\n[[spec]]\nname = \"pz_p1\"\nfigure = \"pz.p1_hz\"\nunit = \"Hz\"\ncell = \"kedcol_amp\"\n{extra}");
        assert_eq!(own_rows(&row("stretch = true\n"), "x").map(|rows| rows.len()), Ok(1));
        assert_eq!(own_rows(&row("min = 1\n"), "x").map(|rows| rows[0].min), Ok(Some(1.0)));
        assert_eq!(own_rows(&row("max = 1\n"), "x").map(|rows| rows[0].max), Ok(Some(1.0)));
        assert!(own_rows(&row("stretch = true\nmin = 1\n"), "x").unwrap_err().contains("stretch row with a limit"));
        assert!(own_rows(&row(""), "x").unwrap_err().contains("neither min nor max"));
        assert!(own_rows("[[spec]\n", "x").is_err());
        assert_eq!(own_rows("include = \"x\"\n", "x"), Ok(vec![]));
    }

    #[test]
    fn garbled_and_empty_files_fail() {
        assert!(parse("kind = \"analog\"\n[[corner]\n", "x").is_err());
        assert!(parse("kind = \"analog\"\n", "x").is_err());
    }
}
