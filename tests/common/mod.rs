//! Helpers shared by the integration tests: a scratch folder per case and the committed cases.
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

/// A fresh folder per case, removed when the case ends, so no case sees another's output and each run has its own.
pub struct Scratch(pub PathBuf);

impl Scratch {
    pub fn new(case: &str) -> Scratch {
        static NEXT: AtomicUsize = AtomicUsize::new(0);
        let n = NEXT.fetch_add(1, Ordering::SeqCst);
        let dir = std::env::temp_dir().join(format!("kedcol-test-{}-{n}-{case}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap_or_else(|e| panic!("cannot make scratch folder {}: {e}", dir.display()));
        Scratch(dir)
    }
    /// A file in this folder.
    pub fn file(&self, name: &str) -> PathBuf {
        self.0.join(name)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

/// A committed case under tests/cases.
pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join("cases").join(name)
}

pub fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

/// Builds the default design with the binary into `scratch` and returns the path of `cell`'s netlist.
pub fn built_netlist(scratch: &Scratch, cell: &str) -> PathBuf {
    let kedcol = env!("CARGO_BIN_EXE_kedcol");
    let out = scratch.0.join("build");
    let run = Command::new(kedcol)
        .current_dir(&scratch.0)
        .args(["build", "--out"])
        .arg(&out)
        .output()
        .unwrap_or_else(|e| panic!("cannot run {kedcol}: {e}"));
    assert!(run.status.success(), "kedcol build failed ({:?}): {}", run.status, String::from_utf8_lossy(&run.stderr));
    let netlist = out.join("spice").join(format!("{cell}.spice"));
    assert!(netlist.is_file(), "kedcol build wrote no netlist {}", netlist.display());
    netlist
}
