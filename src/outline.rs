//! A built cell's width and height: the box of every shape of its GDS's top cell and of everything the cell places.

use std::path::{Path, PathBuf};

use gds21::GdsLibrary;

use crate::check::{self, Flat, Index};

#[derive(Clone, Debug, PartialEq)]
pub struct Outline {
    pub cell: String,
    pub width_um: f64,
    pub height_um: f64,
}

/// The outline of `cell`, a top cell of `lib`.
pub fn of_library(lib: &GdsLibrary, cell: &str, source: &str) -> Result<Outline, String> {
    let index = Index::of(lib).map_err(|e| format!("{source}: {e}"))?;
    if !index.tops.contains(&cell) {
        return Err(format!("{source}: {cell} is not a top cell of the file"));
    }
    let extent = Flat::extent_of(&index, cell).map_err(|e| format!("{source}: {e}"))?;
    let [x0, y0, x1, y1] = extent.ok_or_else(|| format!("{source}: {cell} has no shapes"))?;
    Ok(Outline { cell: cell.to_string(), width_um: (x1 - x0) as f64 * index.db_um, height_um: (y1 - y0) as f64 * index.db_um })
}

/// The built GDS of `cell`, CELL.gds in `dir`.
pub fn built(dir: &Path, cell: &str) -> Result<PathBuf, String> {
    let path = dir.join(format!("{cell}.gds"));
    if !path.is_file() {
        return Err(format!("no GDS of {cell} at {}: run make", path.display()));
    }
    Ok(path)
}

/// The outline of `cell` from CELL.gds in `dir`.
pub fn load(dir: &Path, cell: &str) -> Result<Outline, String> {
    let path = built(dir, cell)?;
    of_library(&check::load(&path)?, cell, &path.display().to_string())
}
