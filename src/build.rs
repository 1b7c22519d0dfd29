//! `kedcol build`: every view of every cell, written to a temporary folder and moved into place only when complete.

use std::fs;
use std::path::{Path, PathBuf};

use crate::config::{self, Design};
use crate::describe::{self, Placement};
use crate::fit::Table;
use crate::layout::floorplan;
use crate::views::{gds, lef, netlist};
use crate::tech;

/// Every cell of a design: the design sized from a square-law table and the specification, then described at the
/// sizing's counts.
pub fn cells(design: &Design, fit: &Table) -> Result<Vec<describe::Cell>, String> {
    let sizing = crate::sizing::size(design, fit, &crate::spec::embedded()?)?;
    Ok(describe::sized_cells(design.unit, &sizing.counts))
}

/// The column that a bank repeats at the pitch.
pub const COLUMN: &str = "kedcol_col";

/// Why a design's pitch cannot be checked or is too small.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum PitchError {
    TooSmall(config::InputError),
    Layout(String),
}

/// The column's width in nm, rounded up to 10 nm: the smallest pitch at which columns stand side by side.
pub fn smallest_pitch_nm(cells: &[describe::Cell]) -> Result<i64, String> {
    let column = describe::find(cells, COLUMN)?;
    let layout = floorplan::draw_in(&tech::sky130(), column, cells)?;
    let width = crate::layout::block::extent(&layout.cells, &layout.top)?.width();
    Ok((width + 9) / 10 * 10)
}

/// Refuses a pitch narrower than the column.
pub fn check_pitch(design: &Design, cells: &[describe::Cell]) -> Result<(), PitchError> {
    let smallest = smallest_pitch_nm(cells).map_err(PitchError::Layout)?;
    if design.pitch_nm < smallest {
        let um = |nm: i64| format!("{}", nm as f64 / 1000.0);
        return Err(PitchError::TooSmall(config::InputError {
            key: "pitch_um".into(),
            value: um(design.pitch_nm),
            allowed: format!("{} um or more, the smallest pitch that fits the column", um(smallest)),
        }));
    }
    Ok(())
}

/// The view folders `build` writes under the output folder.
pub const VIEWS: [&str; 3] = ["spice", "gds", "lef"];

/// The cells handed over with a LEF abstract.
pub fn has_lef(cell: &str) -> bool {
    matches!(cell, "kedcol_amp" | "kedcol_cmp")
}

fn write_views(design: &Design, fit: &Table, dir: &Path) -> Result<Vec<String>, String> {
    let rules = tech::sky130();
    for view in VIEWS {
        fs::create_dir_all(dir.join(view)).map_err(|e| format!("cannot make {}: {e}", dir.join(view).display()))?;
    }
    let mut built = Vec::new();
    let cells = cells(design, fit)?;
    for cell in &cells {
        cell.validate()?;
        let spice = dir.join("spice").join(format!("{}.spice", cell.name));
        fs::write(&spice, netlist::file(cell, &cells)?).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;
        if cell.placement != Placement::Unplaced {
            let layout = floorplan::draw_in(&rules, cell, &cells)?;
            gds::write(&layout.top, &layout.cells, &dir.join("gds").join(format!("{}.gds", cell.name)))?;
            if has_lef(&cell.name) {
                lef::write(&rules, cell, &layout, &dir.join("lef").join(format!("{}.lef", cell.name)))?;
            }
        }
        built.push(cell.name.clone());
    }
    Ok(built)
}

/// Builds every view into `out`. Nothing in `out` changes, and `out` is not made, unless every view was written:
/// the views are written beside it first, in a folder on the same file system, and then moved in.
pub fn build(design: &Design, fit: &Table, out: &Path) -> Result<Vec<String>, String> {
    let name = out.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_else(|| "build".into());
    let parent = match out.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    };
    let temp = parent.join(format!(".{name}.kedcol-{}", std::process::id()));
    let _ = fs::remove_dir_all(&temp);
    let built = match write_views(design, fit, &temp) {
        Ok(built) => built,
        Err(e) => {
            let _ = fs::remove_dir_all(&temp);
            return Err(e);
        }
    };
    let moved = move_views(&temp, out);
    let _ = fs::remove_dir_all(&temp);
    moved.map(|()| built)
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
