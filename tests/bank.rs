//! The tiler's banks through the binary: their columns in both views, several designs in one build, and the files
//! that `make check` names.

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};

mod common;
use common::{case, Scratch};

const KEDCOL: &str = env!("CARGO_BIN_EXE_kedcol");

fn build(cwd: &Path, designs: &[PathBuf], out: &Path) -> Output {
    Command::new(KEDCOL).current_dir(cwd).arg("build").args(designs).arg("--out").arg(out).output().unwrap_or_else(|e| panic!("cannot run {KEDCOL}: {e}"))
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// The default design with another count of columns, in `scratch`.
fn design_with(scratch: &Scratch, line: &str, by: &str) -> PathBuf {
    let text = kedcol::config::DEFAULT.replace(line, by);
    assert_ne!(text, kedcol::config::DEFAULT, "the default design has no line {line:?}");
    let path = scratch.file(&format!("{}.toml", by.replace([' ', '=', '.'], "_")));
    fs::write(&path, text).expect("a scratch design");
    path
}

/// The instances of kedcol_col in the bank's subcircuit.
fn netlist_columns(path: &Path, cell: &str) -> usize {
    let text = common::read(path);
    let body = text.split(&format!(".subckt {cell} ")).nth(1).unwrap_or_else(|| panic!("{} has no subcircuit {cell}", path.display()));
    let body = body.split(".ends").next().expect("a subcircuit body");
    body.lines().filter(|l| l.starts_with('X') && l.split_whitespace().last() == Some("kedcol_col")).count()
}

/// The x of each placement of kedcol_col in the bank's top structure, and its labels with their x.
fn layout_columns(path: &Path, cell: &str) -> (Vec<i64>, Vec<(String, i64)>) {
    let lib = GdsLibrary::load(path).unwrap_or_else(|e| panic!("cannot read {}: {e:?}", path.display()));
    let top = lib.structs.iter().find(|s| s.name == cell).unwrap_or_else(|| panic!("{} has no structure {cell}", path.display()));
    let (mut columns, mut labels) = (Vec::new(), Vec::new());
    for elem in &top.elems {
        match elem {
            GdsElement::GdsStructRef(r) if r.name == "kedcol_col" => columns.push(r.xy.x as i64),
            GdsElement::GdsTextElem(t) => labels.push((t.string.clone(), t.xy.x as i64)),
            _ => {}
        }
    }
    columns.sort_unstable();
    (columns, labels)
}

#[test]
fn five_and_sixteen_columns_stand_at_the_pitch_in_both_views() {
    let scratch = Scratch::new("five_and_sixteen");
    let five = design_with(&scratch, "columns = 8", "columns = 5");
    let out = scratch.file("build");
    let run = build(&scratch.0, &[five, case("pass_columns_16.toml")], &out);
    assert!(run.status.success(), "exit {:?}: {}", run.status, text(&run.stderr));
    for count in [5usize, 16] {
        let cell = format!("kedcol_bank{count}");
        assert_eq!(netlist_columns(&out.join(format!("spice/{cell}.spice")), &cell), count, "{cell}'s netlist");
        let (columns, labels) = layout_columns(&out.join(format!("gds/{cell}.gds")), &cell);
        assert_eq!(columns.len(), count, "{cell}'s layout");
        assert!(columns.windows(2).all(|w| w[1] - w[0] == 50_000), "{cell}: columns at {columns:?}, not 50 um apart");

        // Each column's ports, and the rails at both ends
        let named = |name: &str| labels.iter().filter(|(t, _)| t == name).map(|(_, x)| *x).collect::<Vec<_>>();
        for k in 0..count {
            for port in [format!("VIN{k}"), format!("OUT{k}")] {
                let at = named(&port);
                assert_eq!(at.len(), 1, "{cell}: {port} labelled {} times", at.len());
                assert!(at[0] > columns[k] && at[0] < columns[k] + 50_000, "{cell}: {port} at x = {} outside its column", at[0]);
            }
        }
        for rail in ["VDD", "VSS"] {
            let at = named(rail);
            assert_eq!(at.len(), 2, "{cell}: {rail} labelled at {at:?}");
            assert!(at.iter().min().unwrap() < &columns[0] && at.iter().max().unwrap() > columns.last().unwrap(), "{cell}: {rail} at {at:?}, not at both ends");
        }
    }
}

#[test]
fn one_build_keeps_every_designs_bank() {
    let scratch = Scratch::new("one_build");
    let out = scratch.file("build");
    let designs = [case("../../designs/default.toml"), case("pass_columns_4.toml"), case("pass_columns_16.toml")];
    let run = build(&scratch.0, &designs, &out);
    assert!(run.status.success(), "exit {:?}: {}", run.status, text(&run.stderr));
    for count in [4usize, 8, 16] {
        let cell = format!("kedcol_bank{count}");
        for view in [format!("spice/{cell}.spice"), format!("gds/{cell}.gds"), format!("tiler/{cell}.md")] {
            assert!(out.join(&view).is_file(), "{view} is missing after one build of three designs");
        }
        assert_eq!(netlist_columns(&out.join(format!("spice/{cell}.spice")), &cell), count);
    }

    // A missing bank fails the layout check when it is named
    let missing = out.join("gds/kedcol_bank4.gds");
    fs::remove_file(&missing).expect("the bank's GDS");
    let check = Command::new(KEDCOL).arg("check").arg(&missing).arg(out.join("gds/kedcol_bank8.gds")).output().expect("kedcol check runs");
    assert!(!check.status.success(), "kedcol check passed with {} missing", missing.display());
    assert!(text(&check.stderr).contains("kedcol_bank4.gds"), "{}", text(&check.stderr));
}

#[test]
fn designs_that_build_one_cell_differently_are_refused() {
    let scratch = Scratch::new("differently");
    let heavier = scratch.file("heavier.toml");
    let text_of = kedcol::config::DEFAULT.replace("cload_pf = 2.0", "cload_pf = 3.0").replace("pitch_um = 50.0", "pitch_um = 130.0");
    fs::write(&heavier, text_of).expect("a scratch design");
    let out = scratch.file("build");
    let run = build(&scratch.0, &[case("../../designs/default.toml"), heavier.clone()], &out);
    let stderr = text(&run.stderr);
    assert_eq!(run.status.code(), Some(1), "exit {:?}: {stderr}", run.status);
    assert!(stderr.contains("both build it, and differently") && stderr.contains(&heavier.display().to_string()), "{stderr}");
    assert!(!out.exists(), "a refused build wrote {}", out.display());
}

/// The Makefile's list of cells for `make check` is every cell that `make` builds.
#[test]
fn make_check_names_every_built_cell() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let makefile = common::read(&root.join("Makefile"));
    let named: BTreeSet<String> = kedcol::build::makefile_list(&makefile, "Makefile", "CELLS").expect("the Makefile has a CELLS list").into_iter().collect();
    let designs = kedcol::build::makefile_designs(&makefile, "Makefile").expect("the Makefile has a DESIGNS list");
    let fit = kedcol::fit::embedded().expect("the committed fit");
    let mut built = BTreeSet::new();
    for design in &designs {
        let design = kedcol::config::load(&root.join(design)).unwrap_or_else(|e| panic!("{}: {e}", design.display()));
        built.extend(kedcol::build::cells(&design, &fit).expect("the cells").into_iter().filter(|c| c.placement != kedcol::describe::Placement::Unplaced).map(|c| c.name));
    }
    assert_eq!(named, built, "the Makefile's CELLS and the cells with a layout differ");
}

#[test]
fn every_count_from_four_to_sixteen_tiles_within_the_drop() {
    let fit = kedcol::fit::embedded().expect("the committed fit");
    let spec = kedcol::spec::embedded().expect("the specification");
    for columns in 4..=16 {
        let mut design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).expect("the default design");
        design.columns = columns;
        let sizing = kedcol::sizing::size(&design, &fit, &spec).expect("the sizing");
        let cells = kedcol::build::described(&design, &sizing);
        let (_, report) = kedcol::build::tile(&design, "a test", &cells, &sizing, &spec).unwrap_or_else(|e| panic!("{columns} columns: {e}"));
        assert_eq!(report.cell, format!("kedcol_bank{columns}"));
        let worst = report.worst().expect("a worst rail");
        assert!(worst.drop_mv > 0.0 && worst.drop_mv < kedcol::rails::DROP_MAX_MV, "{columns} columns: {worst:?}");
        assert!(report.width_nm > columns as i64 * design.pitch_nm, "{columns} columns: {} nm wide", report.width_nm);
    }
}
