//! `kedcol build`: every view of every cell of one or more designs, written to a temporary folder and moved into
//! place only when all are complete.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::config::{self, Design};
use crate::describe::{self, Placement};
use crate::fit::Table;
use crate::layout::floorplan::{self, Layout};
use crate::layout::{bank, geometry::Drawing};
use crate::rails::{self, RailDrop};
use crate::sizing::Sizing;
use crate::spec::Spec;
use crate::tech;
use crate::views::{gds, lef, netlist};

/// The column that a bank repeats at the pitch.
pub const COLUMN: &str = "kedcol_col";

/// The view folders `build` writes under the output folder.
pub const VIEWS: [&str; 4] = ["spice", "gds", "lef", "tiler"];

/// The cells handed over with a LEF abstract.
pub fn has_lef(cell: &str) -> bool {
    matches!(cell, "kedcol_amp" | "kedcol_cmp") || cell.starts_with("kedcol_bank")
}

/// Every cell of a design at its sizing's counts, and its bank.
pub fn described(design: &Design, sizing: &Sizing) -> Vec<describe::Cell> {
    let mut cells = describe::sized_cells(design.unit, &sizing.counts);
    cells.push(describe::bank::bank(design));
    cells
}

/// Every cell of a design: the design sized from a square-law table and the specification, then described at the
/// sizing's counts.
pub fn cells(design: &Design, fit: &Table) -> Result<Vec<describe::Cell>, String> {
    let sizing = crate::sizing::size(design, fit, &crate::spec::embedded()?)?;
    Ok(described(design, &sizing))
}

/// Why a build stopped: a bad input (exit 2) or a design that cannot be drawn or fails a bound (exit 1).
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum BuildError {
    Input(config::InputError),
    Failed(String),
}

impl From<String> for BuildError {
    fn from(e: String) -> BuildError {
        BuildError::Failed(e)
    }
}

impl From<&str> for BuildError {
    fn from(e: &str) -> BuildError {
        BuildError::Failed(e.to_string())
    }
}

impl std::fmt::Display for BuildError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            BuildError::Input(e) => write!(f, "{e}"),
            BuildError::Failed(e) => write!(f, "{e}"),
        }
    }
}

/// The column's width in nm, rounded up to 10 nm: the smallest pitch at which columns stand side by side.
pub fn smallest_pitch_nm(cells: &[describe::Cell]) -> Result<i64, String> {
    let column = describe::find(cells, COLUMN)?;
    let layout = floorplan::draw_in(&tech::sky130(), column, cells)?;
    Ok(pitch_of(crate::layout::block::extent(&layout.cells, &layout.top)?.width()))
}

fn pitch_of(width_nm: i64) -> i64 {
    (width_nm + 9) / 10 * 10
}

fn um(nm: i64) -> String {
    format!("{}", nm as f64 / 1000.0)
}

/// Refuses a pitch narrower than the column.
pub fn check_pitch(design: &Design, cells: &[describe::Cell]) -> Result<(), BuildError> {
    let smallest = smallest_pitch_nm(cells)?;
    if design.pitch_nm < smallest {
        return Err(BuildError::Input(config::InputError {
            key: "pitch_um".into(),
            value: um(design.pitch_nm),
            allowed: format!("{} um or more, the smallest pitch that fits the column", um(smallest)),
        }));
    }
    Ok(())
}

/// What the tiler found of one bank.
#[derive(Clone, Debug, PartialEq)]
pub struct BankReport {
    pub cell: String,
    pub source: String,
    pub columns: u32,
    pub pitch_nm: i64,
    pub smallest_pitch_nm: i64,
    pub width_nm: i64,
    pub height_nm: i64,
    /// Each metal, its covered area and the bank's box, in nm^2, and the kit's bound in percent.
    pub shares: Vec<crate::density::Share>,
    /// VDD's and VSS's worst column at each corner.
    pub drops: Vec<RailDrop>,
}

impl BankReport {
    /// The rail and corner of the largest drop.
    pub fn worst(&self) -> Option<&RailDrop> {
        rails::worst(&self.drops)
    }

    pub fn markdown(&self) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "# {}\n", self.cell);
        let _ = writeln!(out, "Written by `kedcol build` from {}; the tiler's report of the bank as drawn.\n", self.source);
        let _ = writeln!(out, "| columns | pitch um | smallest pitch um | width um | height um | area um2 |");
        let _ = writeln!(out, "|---|---|---|---|---|---|");
        let area = self.width_nm as f64 * self.height_nm as f64 / 1e6;
        let _ = writeln!(out, "| {} | {} | {} | {} | {} | {:.1} |\n", self.columns, um(self.pitch_nm), um(self.smallest_pitch_nm), um(self.width_nm), um(self.height_nm), area);
        let _ = writeln!(out, "Each metal's share of the bank's box, against the kit's bound:\n");
        let _ = writeln!(out, "| metal | share % | bound % |");
        let _ = writeln!(out, "|---|---|---|");
        for share in &self.shares {
            let _ = writeln!(out, "| {} | {:.1} | {} |", share.layer.name, share.percent(), share.max_percent);
        }
        let _ = writeln!(
            out,
            "\nThe drop of VDD and VSS at the worst column, both rails fed at both ends of the bank, from the drawn met4 lines, \
             the kit's sheet resistance at each corner and the sizing's currents (a column's tail and sink at its middle, the \
             reference and the Mz stack at the bias strip's middle). The last column gives the drop with the rail fed from \
             the bias strip's end alone. The bound is {} mV.\n",
            rails::DROP_MAX_MV
        );
        let _ = writeln!(out, "| rail | corner | worst column | drop mV | fed at one end, mV |");
        let _ = writeln!(out, "|---|---|---|---|---|");
        for d in &self.drops {
            let _ = writeln!(out, "| {} | {} | {} | {:.2} | {:.2} |", d.net, d.corner, d.column, d.drop_mv, d.one_end_mv);
        }
        out
    }
}

/// The tiler's figures of a drawn bank, and a failure when a rail drops more than the bound.
pub fn tile(design: &Design, source: &str, cells: &[describe::Cell], sizing: &Sizing, spec: &Spec) -> Result<(Layout, BankReport), BuildError> {
    let rules = tech::sky130();
    let cell = cells.iter().find(|c| matches!(c.placement, Placement::Bank { .. })).ok_or("no bank in the description")?;
    let Placement::Bank { pitch_nm, lines } = &cell.placement else { unreachable!("a bank's placement") };
    let drawn = bank::bank(&rules, cell, cells, *pitch_nm, lines)?;
    let drops = rails::bank_drops(&drawn, &spec.corners, &sizing.corners)?;

    // Shares over the box of every shape
    let flat = drawn.layout.flat()?;
    let outline = flat.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).ok_or("a bank with no shapes")?;
    let by_metal: Vec<Vec<_>> = tech::DENSITY_MAX_PERCENT.iter().map(|(layer, _)| flat.iter().filter(|(l, _)| l == layer).map(|(_, r)| *r).collect()).collect();
    let shares = crate::density::shares(&by_metal, outline.area() as i128);
    let report = BankReport {
        cell: cell.name.clone(),
        source: source.to_string(),
        columns: design.columns,
        pitch_nm: *pitch_nm,
        smallest_pitch_nm: pitch_of(drawn.columns[0].width()),
        width_nm: outline.width(),
        height_nm: outline.height(),
        shares,
        drops,
    };
    rails::check(&report.cell, &report.drops)?;
    Ok((drawn.layout, report))
}

/// The design files of the Makefile's DESIGNS list (`text`, read from `source`), which `make` builds in one
/// `kedcol build`.
pub fn makefile_designs(text: &str, source: &str) -> Result<Vec<PathBuf>, String> {
    Ok(makefile_list(text, source, "DESIGNS")?.into_iter().map(PathBuf::from).collect())
}

/// The words of the Makefile's list `name` (`name := ...`, continued lines and all), set once and holding nothing
/// that only make can expand.
pub fn makefile_list(text: &str, source: &str, name: &str) -> Result<Vec<String>, String> {
    let assigned = text.lines().filter(|l| l.split_whitespace().next() == Some(name)).count();
    if assigned > 1 {
        return Err(format!("{source} sets {name} {assigned} times, and kedcol reads only one list"));
    }
    let head = format!("{name} := ");
    let mut lines = text.lines().skip_while(|l| !l.starts_with(&head));
    let mut line = lines.next().map(|l| &l[head.len()..]).ok_or_else(|| format!("{source} has no line {name} := with its list"))?;
    let mut words = Vec::new();
    loop {
        words.extend(line.trim_end_matches('\\').split_whitespace());
        if !line.ends_with('\\') {
            break;
        }
        line = lines.next().ok_or_else(|| format!("{source}: the {name} list ends in a continued line"))?;
    }
    if let Some(word) = words.iter().find(|w| w.contains('$')) {
        return Err(format!("{source}: {name} holds {word}, which only make can expand"));
    }
    if words.is_empty() {
        return Err(format!("{source}: the {name} list is empty"));
    }
    Ok(words.into_iter().map(String::from).collect())
}

/// One cell's views, and the design that first built it.
struct Views {
    spice: String,
    layout: Option<BTreeMap<String, Drawing>>,
    lef: Option<String>,
    source: String,
}

/// What a build wrote: every cell, in build order, and each bank's report.
pub struct Built {
    pub cells: Vec<String>,
    pub banks: Vec<BankReport>,
}

/// A design sized and described, its pitch checked and its bank drawn by the tiler.
fn tiled(design: &Design, source: &str, fit: &Table, spec: &Spec) -> Result<(Vec<describe::Cell>, Layout, BankReport), BuildError> {
    let sizing = crate::sizing::size(design, fit, spec)?;
    let cells = described(design, &sizing);
    check_pitch(design, &cells)?;
    let (layout, report) = tile(design, source, &cells, &sizing, spec)?;
    Ok((cells, layout, report))
}

/// The tiler's report of each design's bank, as `kedcol build` makes it, without writing any view.
pub fn bank_reports(designs: &[(Design, String)], fit: &Table) -> Result<Vec<BankReport>, BuildError> {
    let spec = crate::spec::embedded()?;
    designs.iter().map(|(design, source)| tiled(design, source, fit, &spec).map(|(_, _, report)| report)).collect()
}

/// Every view of one design, by cell; a bank's drawing comes from the tiler.
fn design_views(design: &Design, source: &str, fit: &Table, spec: &Spec) -> Result<(Vec<(String, Views)>, BankReport), BuildError> {
    let (cells, bank_layout, report) = tiled(design, source, fit, spec)?;
    let rules = tech::sky130();
    let mut views = Vec::new();
    for cell in &cells {
        cell.validate()?;
        let spice = netlist::file(cell, &cells)?;
        let layout = match &cell.placement {
            Placement::Unplaced => None,
            Placement::Bank { .. } => Some(Layout { top: bank_layout.top.clone(), cells: bank_layout.cells.clone() }),
            _ => Some(floorplan::draw_in(&rules, cell, &cells)?),
        };
        let lef = match &layout {
            Some(layout) if has_lef(&cell.name) => Some(lef::text(&rules, cell, layout)?),
            _ => None,
        };
        views.push((cell.name.clone(), Views { spice, layout: layout.map(|l| l.cells), lef, source: source.to_string() }));
    }
    Ok((views, report))
}

fn write_views(designs: &[(Design, String)], fit: &Table, dir: &Path) -> Result<Built, BuildError> {
    let spec = crate::spec::embedded()?;
    let mut order: Vec<String> = Vec::new();
    let mut all: BTreeMap<String, Views> = BTreeMap::new();
    let mut banks = Vec::new();
    for (design, source) in designs {
        let (views, report) = design_views(design, source, fit, &spec)?;
        for (name, new) in views {
            if let Some(old) = all.get(&name) {
                if old.spice != new.spice || old.layout != new.layout || old.lef != new.lef {
                    return Err(BuildError::Failed(format!("{name}: {} and {} both build it, and differently", old.source, new.source)));
                }
                continue;
            }
            order.push(name.clone());
            all.insert(name, new);
        }
        banks.push(report);
    }

    for view in VIEWS {
        fs::create_dir_all(dir.join(view)).map_err(|e| format!("cannot make {}: {e}", dir.join(view).display()))?;
    }
    for name in &order {
        let views = &all[name];
        let spice = dir.join("spice").join(format!("{name}.spice"));
        fs::write(&spice, &views.spice).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;
        if let Some(layout) = &views.layout {
            gds::write(name, layout, &dir.join("gds").join(format!("{name}.gds")))?;
        }
        if let Some(text) = &views.lef {
            let path = dir.join("lef").join(format!("{name}.lef"));
            fs::write(&path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        }
    }
    for report in &banks {
        let path = dir.join("tiler").join(format!("{}.md", report.cell));
        fs::write(&path, report.markdown()).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
    }
    Ok(Built { cells: order, banks })
}

/// Builds every view of every design into `out`, each design named by its source. Nothing in `out` changes, and
/// `out` is not made, unless every view was written: the views are written beside it first, in a folder on the same
/// file system, and then moved in.
pub fn build(designs: &[(Design, String)], fit: &Table, out: &Path) -> Result<Built, BuildError> {
    let name = out.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_else(|| "build".into());
    let parent = match out.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    };
    let temp = parent.join(format!(".{name}.kedcol-{}", std::process::id()));
    let _ = fs::remove_dir_all(&temp);
    let built = match write_views(designs, fit, &temp) {
        Ok(built) => built,
        Err(e) => {
            let _ = fs::remove_dir_all(&temp);
            return Err(e);
        }
    };
    let moved = move_views(&temp, out);
    let _ = fs::remove_dir_all(&temp);
    moved.map(|()| built).map_err(BuildError::Failed)
}

fn move_views(temp: &Path, out: &Path) -> Result<(), String> {
    fs::create_dir_all(out).map_err(|e| format!("cannot make {}: {e}", out.display()))?;
    for view in VIEWS {
        let target = out.join(view);
        if target.exists() {
            fs::remove_dir_all(&target).map_err(|e| format!("cannot replace {}: {e}", target.display()))?;
        }
        fs::rename(temp.join(view), &target).map_err(|e| format!("cannot move {} into place: {e}", target.display()))?;
    }
    Ok(())
}
