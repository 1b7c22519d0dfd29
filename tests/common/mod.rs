//! Helpers shared by the integration tests: a scratch folder per case and the committed cases.
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::fs::File;
use std::io::ErrorKind;
use std::process::{Command, ExitStatus};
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

/// The views built into `scratch`, and signoff's extraction of `cell` from them with the project's configuration.
pub fn extracted(scratch: &Scratch, cell: &str) -> PathBuf {
    built_netlist(scratch, cell);
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    fs::create_dir_all(scratch.0.join("signoff")).expect("a scratch signoff folder");
    for file in ["signoff/kedcol.toml", "signoff/kedcol.limits.toml"] {
        fs::copy(root.join(file), scratch.0.join(file)).unwrap_or_else(|e| panic!("cannot copy {file}: {e}"));
    }
    let run = Command::new("signoff")
        .current_dir(&scratch.0)
        .args(["extract", "signoff/kedcol.toml", cell])
        .output()
        .unwrap_or_else(|e| panic!("cannot run signoff extract: {e}"));
    assert!(run.status.success(), "signoff extract {cell} failed ({:?}): {}", run.status, String::from_utf8_lossy(&run.stderr));
    let netlist = scratch.0.join("build/extracted").join(format!("{cell}.spice"));
    assert!(netlist.is_file(), "signoff extract wrote no {}", netlist.display());
    netlist
}

/// Runs ngspice on the deck `deck_name` already written in `run`, as kedcol's runner does, with its output in files
/// there; returns the exit status, stdout and stderr. Panics, naming the cause, when ngspice cannot be started.
pub fn ngspice(run: &Path, deck_name: &str) -> (ExitStatus, String, String) {
    let (out_path, err_path) = (run.join("ngspice.out"), run.join("ngspice.err"));
    let file = |p: &Path| File::create(p).unwrap_or_else(|e| panic!("cannot make {}: {e}", p.display()));
    let mut command = kedcol::ngspice::command(run, deck_name).unwrap_or_else(|e| panic!("{e}"));
    let status = command.stdout(file(&out_path)).stderr(file(&err_path)).status().unwrap_or_else(|e| match e.kind() {
        ErrorKind::NotFound => panic!("ngspice is not on PATH: {deck_name} cannot run"),
        _ => panic!("cannot start ngspice: {e}"),
    });
    (status, read(&out_path), read(&err_path))
}

/// Every vertex, reference and label of `lib` on the manufacturing grid; any other element fails.
pub fn assert_on_grid(lib: &gds21::GdsLibrary, grid: i32) {
    for s in &lib.structs {
        for e in &s.elems {
            let points = match e {
                gds21::GdsElement::GdsBoundary(b) => b.xy.clone(),
                gds21::GdsElement::GdsStructRef(r) => vec![r.xy.clone()],
                gds21::GdsElement::GdsTextElem(t) => vec![t.xy.clone()],
                other => panic!("{}: unexpected element {other:?}", s.name),
            };
            for p in points {
                assert!(p.x % grid == 0 && p.y % grid == 0, "{}: vertex ({}, {}) off the grid", s.name, p.x, p.y);
            }
        }
    }
}
