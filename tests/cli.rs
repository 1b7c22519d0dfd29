//! The design input, through the binary. A bad input prints one line on stderr naming the key, the value and what
//! is allowed, exits 2 and writes nothing; a good one builds every view of both cells. Cases are tests/cases/*.toml.

use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{case, Scratch};

const KEDCOL: &str = env!("CARGO_BIN_EXE_kedcol");
const CELLS: [&str; 2] = ["kedcol_unit_n", "kedcol_unit_p"];


fn kedcol<S: AsRef<OsStr>>(cwd: &Path, args: &[S]) -> Output {
    Command::new(KEDCOL).current_dir(cwd).args(args).output().unwrap_or_else(|e| panic!("cannot run {KEDCOL}: {e}"))
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Every file under `dir` with its bytes, to show that a refused run left a folder exactly as it was.
fn snapshot(dir: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let mut stack = vec![dir.to_path_buf()];
    while let Some(folder) = stack.pop() {
        for entry in fs::read_dir(&folder).unwrap_or_else(|e| panic!("cannot list {}: {e}", folder.display())) {
            let path = entry.expect("a readable folder entry").path();
            if path.is_dir() {
                stack.push(path);
            } else {
                let bytes = fs::read(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
                files.insert(path.strip_prefix(dir).expect("under the folder").to_path_buf(), bytes);
            }
        }
    }
    files
}

/// Both cells' views are in `out`: a netlist and a GDS each, none empty.
fn assert_views(out: &Path) {
    for cell in CELLS {
        for view in [out.join("spice").join(format!("{cell}.spice")), out.join("gds").join(format!("{cell}.gds"))] {
            let size = fs::metadata(&view).unwrap_or_else(|e| panic!("view {} missing: {e}", view.display())).len();
            assert!(size > 0, "view {} is empty", view.display());
        }
    }
}

/// One line on stderr, `kedcol: KEY = VALUE: allowed ...` naming what is allowed, exit 2, nothing on stdout.
fn assert_refused(run: &Output, key: &str, value: &str, allowed: &str) -> String {
    let stderr = text(&run.stderr);
    assert_eq!(run.status.code(), Some(2), "exit status {:?}, stderr: {stderr}", run.status);
    let lines: Vec<&str> = stderr.lines().collect();
    assert_eq!(lines.len(), 1, "stderr must be one line, got {}: {stderr:?}", lines.len());
    let head = format!("kedcol: {key} = {value}: allowed ");
    assert!(lines[0].starts_with(&head), "stderr line {:?} does not start with {head:?}", lines[0]);
    assert!(lines[0][head.len()..].contains(allowed), "stderr line {:?} does not state {allowed:?} as allowed", lines[0]);
    assert!(run.stdout.is_empty(), "a refused run printed on stdout: {}", text(&run.stdout));
    stderr
}

/// A bad design: refused into a folder that does not exist (which stays absent) and into one that holds views
/// (which keeps them byte for byte).
fn refused(name: &str, design: &Path, key: &str, value: &str, allowed: &str) {
    let scratch = Scratch::new(name);
    let fresh = scratch.0.join("fresh");
    let run = kedcol(&scratch.0, &[OsStr::new("build"), design.as_os_str(), OsStr::new("--out"), fresh.as_os_str()]);
    let first = assert_refused(&run, key, value, allowed);
    assert!(!fresh.exists(), "a refused run made the output folder {}", fresh.display());

    let kept = scratch.0.join("kept");
    let good = kedcol(&scratch.0, &[OsStr::new("build"), OsStr::new("--out"), kept.as_os_str()]);
    assert!(good.status.success(), "the default design did not build: {}", text(&good.stderr));
    assert_views(&kept);
    let before = snapshot(&kept);
    let run = kedcol(&scratch.0, &[OsStr::new("build"), design.as_os_str(), OsStr::new("--out"), kept.as_os_str()]);
    assert_eq!(assert_refused(&run, key, value, allowed), first, "the message changed with the output folder");
    assert!(snapshot(&kept) == before, "a refused run changed the views in {}", kept.display());
}

/// A good design: exit 0, nothing on stderr, both cells' views written, and the unit's W and L in both netlists.
fn built(name: &str, design: &Path, unit: &str) {
    let scratch = Scratch::new(name);
    let out = scratch.0.join("out");
    let run = kedcol(&scratch.0, &[OsStr::new("build"), design.as_os_str(), OsStr::new("--out"), out.as_os_str()]);
    assert!(run.status.success(), "exit status {:?}, stderr: {}", run.status, text(&run.stderr));
    assert!(run.stderr.is_empty(), "a good run printed on stderr: {}", text(&run.stderr));
    assert!(text(&run.stdout).contains(&CELLS.join(", ")), "stdout does not name both cells: {}", text(&run.stdout));
    assert_views(&out);
    for cell in CELLS {
        let spice = fs::read_to_string(out.join("spice").join(format!("{cell}.spice"))).expect("the netlist just checked");
        let devices: Vec<&str> = spice.lines().filter(|l| l.starts_with('X')).collect();
        assert!(!devices.is_empty(), "{cell}: no device in the netlist");
        for device in devices {
            assert!(device.contains(&format!(" {unit} ")), "{cell}: device line {device:?} lacks {unit:?}");
        }
    }
}

macro_rules! refused {
    ($($test:ident: $file:literal, $key:literal, $value:literal, $allowed:literal;)*) => {$(
        #[test]
        fn $test() {
            refused(stringify!($test), &case($file), $key, $value, $allowed);
        }
    )*};
}

macro_rules! built {
    ($($test:ident: $file:literal, $unit:literal;)*) => {$(
        #[test]
        fn $test() {
            built(stringify!($test), &case($file), $unit);
        }
    )*};
}

refused! {
    columns_3_refused: "fail_columns_3.toml", "columns", "3", "4 to 16";
    columns_17_refused: "fail_columns_17.toml", "columns", "17", "4 to 16";
    columns_as_word_refused: "fail_columns_string.toml", "columns", "\"eight\"", "a whole number";
    columns_multiline_refused_in_one_line: "fail_columns_multiline.toml", "columns", r#""""\neight\n""""#, "a whole number";
    w_0_415_refused: "fail_w_0.415.toml", "unit.w_um", "0.415", "0.42 to 100 um";
    w_100_005_refused: "fail_w_100.005.toml", "unit.w_um", "100.005", "0.42 to 100 um";
    w_off_grid_refused: "fail_w_0.4225.toml", "unit.w_um", "0.4225", "5 nm grid";
    l_0_495_refused: "fail_l_0.495.toml", "unit.l_um", "0.495", "0.5 to 100 um";
    l_100_005_refused: "fail_l_100.005.toml", "unit.l_um", "100.005", "0.5 to 100 um";
    pitch_0_refused: "fail_pitch_0.toml", "pitch_um", "0", "above 0 um";
    pitch_negative_refused: "fail_pitch_-1.toml", "pitch_um", "-1", "above 0 um";
    pitch_0_005_refused: "fail_pitch_0.005.toml", "pitch_um", "0.005", "um or more, the smallest pitch that fits the column";
    cload_0_refused: "fail_cload_0.toml", "cload_pf", "0", "above 0 pF";
    cload_negative_refused: "fail_cload_-2.toml", "cload_pf", "-2", "above 0 pF";
    cload_0_001_refused_at_the_default_pitch: "fail_cload_0.001_pitch_50.toml", "pitch_um", "50", "63.47 um or more";
    missing_columns_refused: "fail_missing_columns.toml", "columns", "(missing)", "4 to 16";
    missing_pitch_refused: "fail_missing_pitch_um.toml", "pitch_um", "(missing)", "a number";
    missing_cload_refused: "fail_missing_cload_pf.toml", "cload_pf", "(missing)", "a number";
    missing_unit_refused: "fail_missing_unit.toml", "unit", "(missing)", "w_um and l_um";
    missing_w_refused: "fail_missing_unit.w_um.toml", "unit.w_um", "(missing)", "a number";
    missing_l_refused: "fail_missing_unit.l_um.toml", "unit.l_um", "(missing)", "a number";
    unknown_top_key_refused: "fail_unknown_top.toml", "rows", "2", "only the keys columns, pitch_um, cload_pf, unit, kit";
    unknown_key_with_newline_refused_in_one_line: "fail_unknown_key_newline.toml", r"row\ncount", "2", "only the keys";
    unknown_unit_key_refused: "fail_unknown_unit.toml", "unit.nf", "2", "only the keys w_um, l_um";
    kit_nokit_refused: "fail_kit_nokit.toml", "kit", "\"nokit\"", "\"sky130\"";
    // Units inside the kit's range that the committed square-law table was not fitted for: the amplifier cannot be sized.
    w_0_42_refused_without_its_fit: "pass_w_0.42.toml", "unit.w_um", "0.42", "2 um, the unit of the square-law fit";
    w_100_refused_without_its_fit: "pass_w_100.toml", "unit.w_um", "100", "2 um, the unit of the square-law fit";
    l_0_5_refused_without_its_fit: "pass_l_0.5.toml", "unit.l_um", "0.5", "1 um, the unit of the square-law fit";
    l_100_refused_without_its_fit: "pass_l_100.toml", "unit.l_um", "100", "1 um, the unit of the square-law fit";
}

built! {
    columns_4_builds: "pass_columns_4.toml", "w=2 l=1";
    columns_16_builds: "pass_columns_16.toml", "w=2 l=1";
    cload_0_001_builds: "pass_cload_0.001.toml", "w=2 l=1";
    kit_sky130_builds: "pass_kit_sky130.toml", "w=2 l=1";
}

/// The column's own width: a pitch one grid step narrower is refused and names it, the width itself builds.
#[test]
fn pitch_at_the_column_width() {
    let default = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).expect("the default design");
    let cells = kedcol::build::cells(&default, &kedcol::fit::embedded().expect("the table")).expect("the cells");
    let smallest = kedcol::build::smallest_pitch_nm(&cells).expect("the column's width");
    assert!(smallest > 40_000 && smallest < default.pitch_nm, "the column is {smallest} nm wide");
    let um = |nm: i64| format!("{}", nm as f64 / 1000.0);
    let scratch = Scratch::new("pitch_at_the_column_width");
    let design = |nm: i64| {
        let text = kedcol::config::DEFAULT.replace("pitch_um = 50.0", &format!("pitch_um = {}", um(nm)));
        assert_ne!(text, kedcol::config::DEFAULT, "the default design's pitch line moved");
        let path = scratch.file(&format!("pitch_{nm}.toml"));
        fs::write(&path, text).expect("a scratch design");
        path
    };
    let narrow = design(smallest - 5);
    refused("pitch_below_the_column", &narrow, "pitch_um", &um(smallest - 5), &format!("{} um or more", um(smallest)));
    built("pitch_of_the_column", &design(smallest), "w=2 l=1");
}

#[test]
fn garbled_toml_refused() {
    let design = case("fail_garbled.toml");
    refused("garbled_toml_refused", &design, "design file", &design.display().to_string(), "TOML (");
}

#[test]
fn missing_file_refused() {
    let scratch = Scratch::new("missing_file_refused");
    let design = scratch.0.join("no_such_design.toml");
    refused("missing_file_refused", &design, "design file", &design.display().to_string(), "a readable TOML file");
}

#[test]
fn default_design_builds_both_cells() {
    let scratch = Scratch::new("default_design_builds_both_cells");
    let run = kedcol(&scratch.0, &["build"]);
    assert!(run.status.success(), "exit status {:?}, stderr: {}", run.status, text(&run.stderr));
    assert!(run.stderr.is_empty(), "a good run printed on stderr: {}", text(&run.stderr));
    assert!(text(&run.stdout).contains(&CELLS.join(", ")), "stdout does not name both cells: {}", text(&run.stdout));
    // With no --out the views go to build/ under the working folder.
    assert_views(&scratch.0.join("build"));
}

/// The kit's unit range still parses at both ends; only the sizing needs a fit of the unit.
#[test]
fn kit_unit_range_parses() {
    for (file, w_nm, l_nm) in [("pass_w_0.42.toml", 420, 1000), ("pass_w_100.toml", 100_000, 1000), ("pass_l_0.5.toml", 2000, 500), ("pass_l_100.toml", 2000, 100_000)] {
        let path = case(file);
        let design = kedcol::config::load(&path).unwrap_or_else(|e| panic!("{file}: {e}"));
        assert_eq!((design.unit.w_nm, design.unit.l_nm), (w_nm, l_nm), "{file}");
    }
}

/// `kedcol size` on another table: a missing or garbled one stops with one line, exit 2, and writes nothing.
#[test]
fn size_refuses_a_missing_or_garbled_table() {
    let scratch = Scratch::new("size_refuses");
    let good = kedcol::fit::TABLE;
    let garbled = scratch.file("garbled.toml");
    fs::write(&garbled, good.replacen("kprime_ua_v2 = ", "kprime_ua_v2 = x", 1)).expect("a scratch file");
    let negative = scratch.file("negative.toml");
    fs::write(&negative, good.replacen("kprime_ua_v2 = ", "kprime_ua_v2 = -", 1)).expect("a scratch file");
    let cut = scratch.file("cut.toml");
    fs::write(&cut, &good[..good.len() / 2]).expect("a scratch file");
    for (table, names) in [(scratch.file("absent.toml"), "absent.toml"), (garbled, "garbled.toml"), (negative, "kprime_ua_v2"), (cut, "cut.toml")] {
        let out = scratch.0.join("out");
        let run = kedcol(&scratch.0, &[OsStr::new("size"), OsStr::new("--fit"), table.as_os_str(), OsStr::new("--out"), out.as_os_str()]);
        let stderr = text(&run.stderr);
        assert_eq!(run.status.code(), Some(2), "{}: exit {:?}, stderr {stderr}", table.display(), run.status);
        assert_eq!(stderr.lines().count(), 1, "{}: stderr is not one line: {stderr:?}", table.display());
        assert!(stderr.contains(names), "{}: stderr {stderr:?} does not name {names}", table.display());
        assert!(run.stdout.is_empty() && !out.exists(), "{}: a refused sizing wrote something", table.display());
    }
}

/// `kedcol size` prints its report and writes it; every corner is in it and no row is unmet on the default design.
#[test]
fn size_prints_and_writes_its_report() {
    let scratch = Scratch::new("size_report");
    let run = kedcol(&scratch.0, &["size", "--out", "out"]);
    let stdout = text(&run.stdout);
    assert!(run.status.success(), "exit {:?}, stderr {}", run.status, text(&run.stderr));
    let written = fs::read_to_string(scratch.0.join("out/sizing/kedcol_amp.md")).expect("the report is written");
    assert_eq!(stdout, written, "the printed report differs from the written one");
    for corner in ["tt", "tt_m40", "tt_85", "ss_m40", "ss_85", "ff_m40", "ff_85"] {
        assert!(written.contains(&format!("| {corner} |")), "no row for {corner}");
    }
    assert!(written.contains("Every predicted row meets the specification at every corner."), "{written}");
}
