//! The results generator: the worst corner and its margin, signoff's report and values read against each other, and
//! every bad input refused with one line, exit 1 and nothing written. The fixtures are signoff's report of 9cb252e,
//! where every amplifier row is held on the schematic, and of a toy project whose rows are held after extraction.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use kedcol::coupling;
use kedcol::density::{Density, Share};
use kedcol::describe::{self, Cell};
use kedcol::outline::{self, Outline};
use kedcol::build::BankReport;
use kedcol::rails::RailDrop;
use kedcol::results::{self, margin, worst, BankLayout, Caught, ColumnLayout, Judged, Measured, Signoff, Value};
use kedcol::spec::{self, Spec};
use kedcol::tech;

mod common;
use common::{read, Scratch};

const KEDCOL: &str = env!("CARGO_BIN_EXE_kedcol");

fn fixture(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join("fixtures").join(name)
}

/// The specification with the project's own rows as they stood when the fixtures were made, as `kedcol results`
/// reads it.
fn spec() -> Spec {
    let mut spec = spec::embedded().expect("the specification reads");
    spec.rows.extend(spec::project_rows(&read(&fixture("kedcol.toml")), "tests/fixtures/kedcol.toml").expect("the project's rows read"));
    spec
}

/// Every cell of the default design.
fn default_cells() -> Vec<Cell> {
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    kedcol::build::cells(&design, &kedcol::fit::embedded().unwrap()).expect("the default design describes")
}

/// INN's coupling in the hand-written extraction of kedcol_cmp, `change` made to its text.
fn coupling_of(change: impl FnOnce(&mut String)) -> Result<coupling::Coupling, String> {
    let cells = default_cells();
    let mut text = read(&common::case("kedcol_cmp_extracted.spice"));
    change(&mut text);
    coupling::of(&text, "kedcol_cmp_extracted.spice", describe::find(&cells, "kedcol_cmp")?, describe::find(&cells, "kedcol_col")?, &cells)
}

/// A cell's cover of each metal, in the order of the kit's density rules, of a box of 10^6 nm^2.
fn density_of(cell: &str, covered_nm2: [i128; 6]) -> Density {
    let shares = tech::DENSITY_MAX_PERCENT.iter().zip(covered_nm2).map(|(&(layer, max_percent), covered_nm2)| Share { layer, covered_nm2, box_nm2: 1_000_000, max_percent });
    Density { cell: cell.into(), shares: shares.collect() }
}

/// The comparator's layout from the hand-written extraction, outlines and metal covers given here.
fn column_layout() -> ColumnLayout {
    ColumnLayout {
        coupling: coupling_of(|_| {}).expect("the hand-written extraction reads"),
        column: Outline { cell: "kedcol_col".into(), width_um: 48.5, height_um: 310.25 },
        comparator: Outline { cell: "kedcol_cmp".into(), width_um: 61.0, height_um: 402.125 },
        column_density: density_of("kedcol_col", [44_163, 127_464, 95_738, 171_419, 160_418, 0]),
        comparator_density: density_of("kedcol_cmp", [52_000, 150_000, 110_000, 140_000, 150_000, 3]),
        pitch_um: 50.0,
    }
}

fn rail_drop(net: &str, corner: &str, column: usize, drop_mv: f64, one_end_mv: f64) -> RailDrop {
    RailDrop { net: net.into(), corner: corner.into(), column, drop_mv, one_end_mv }
}

/// A bank of `columns` at a pitch of 50 um, 168.93 um tall, its drops and metal covers given here.
fn bank_layout(columns: u32, width_nm: i64, drops: Vec<RailDrop>, covered_nm2: [i128; 6]) -> BankLayout {
    let cell = format!("kedcol_bank{columns}");
    let tiler = BankReport {
        cell: cell.clone(),
        source: if columns == 8 { "designs/default.toml".into() } else { format!("tests/cases/pass_columns_{columns}.toml") },
        columns,
        pitch_nm: 50_000,
        smallest_pitch_nm: 46_990,
        width_nm,
        height_nm: 168_930,
        shares: Vec::new(),
        drops,
    };
    let outline = Outline { cell: cell.clone(), width_um: width_nm as f64 / 1e3, height_um: 168.93 };
    BankLayout { tiler, outline, density: density_of(&cell, covered_nm2) }
}

/// The three banks that make builds, with VSS below VDD at every corner but ss_85 of kedcol_bank16.
fn bank_layouts() -> Vec<BankLayout> {
    let covers = [41_000, 116_000, 86_000, 155_000, 145_000, 0];
    vec![
        bank_layout(4, 223_065, vec![rail_drop("VDD", "tt", 1, 0.19, 0.71), rail_drop("VSS", "tt", 1, 0.18, 0.70), rail_drop("VDD", "ss_85", 1, 0.20, 0.74), rail_drop("VSS", "ss_85", 1, 0.19, 0.72)], covers),
        bank_layout(8, 423_065, vec![rail_drop("VDD", "tt", 3, 0.67, 2.67), rail_drop("VSS", "tt", 3, 0.66, 2.65), rail_drop("VDD", "ss_85", 3, 0.70, 2.80), rail_drop("VSS", "ss_85", 3, 0.69, 2.78)], covers),
        bank_layout(16, 823_065, vec![rail_drop("VDD", "tt", 7, 2.52, 10.10), rail_drop("VSS", "tt", 7, 2.51, 10.05), rail_drop("VDD", "ss_85", 7, 2.61, 10.50), rail_drop("VSS", "ss_85", 6, 2.64, 10.57)], covers),
    ]
}

fn value(row: &str, at: &str, value: f64) -> Value {
    Value { row: row.into(), at: at.into(), value, unit: spec().row(row).unwrap().unit.clone(), netlist: "schematic".into() }
}

/// The worst of two values given in `first, second` order and in the other.
fn worst_both_orders(row: &str, first: f64, second: f64) -> [f64; 2] {
    let spec = spec();
    let row = spec.row(row).expect("a row of the specification");
    let (a, b) = (value(&row.name, "tt cload=2p", first), value(&row.name, "ff_85 cload=2p", second));
    [worst(row, &[&a, &b]), worst(row, &[&b, &a])].map(|w| w.expect("two values give a worst").value)
}

#[test]
fn worst_of_a_min_row_is_the_least_in_either_order() {
    assert_eq!(worst_both_orders("dc_gain", 75.0, 76.0), [75.0, 75.0]);
    assert_eq!(worst_both_orders("dc_gain", 76.0, 75.0), [75.0, 75.0]);
}

#[test]
fn worst_of_a_max_row_is_the_greatest_in_either_order() {
    assert_eq!(worst_both_orders("supply_current", 91.0, 80.0), [91.0, 91.0]);
    assert_eq!(worst_both_orders("supply_current", 80.0, 91.0), [91.0, 91.0]);
}

#[test]
fn worst_of_a_row_with_both_limits_is_nearest_a_limit() {
    assert_eq!(worst_both_orders("offset_ios", -9.0, 5.0), [-9.0, -9.0]);
    assert_eq!(worst_both_orders("offset_ios", 9.5, -9.0), [9.5, 9.5]);
}

#[test]
fn margin_just_past_a_limit_is_negative() {
    let spec = spec();
    let (gain, current) = (spec.row("dc_gain").unwrap(), spec.row("supply_current").unwrap());
    assert!(margin(gain, 67.999) < 0.0 && margin(gain, 68.001) > 0.0);
    assert!(margin(current, 100.001) < 0.0 && margin(current, 99.999) > 0.0);
    assert!(margin(spec.row("offset_ios").unwrap(), 10.001) < 0.0);
}

#[test]
fn fixture_gives_every_row_and_fault() {
    let signoff = Signoff::read(&fixture("report.json"), None, &spec()).expect("the fixture reads");
    let measured = |name: &str| &signoff.rows.iter().find(|(r, _)| r.name == name).expect("the row is listed").1;
    let Measured::Worst(gain) = measured("dc_gain") else { panic!("dc_gain not measured") };
    assert_eq!(gain["schematic"].value.at, "ff_85 cload=2p");
    assert!((gain["schematic"].margin - 7.58835976).abs() < 1e-9);
    let Measured::Worst(wake) = measured("wake_time") else { panic!("wake_time not measured") };
    assert_eq!(wake["schematic"].value.at, "ss_m40 cload=2p");
    assert_eq!(measured("offset_ios"), &Measured::Not("there is no [[bench]] named ios yet".into()));
    assert_eq!(measured("slew"), &Measured::Not("there is no [[bench]] named step yet".into()));

    let caught = |name: &str| &signoff.faults.iter().find(|f| f.name == name).expect("the fault is listed").caught;
    assert_eq!(
        caught("mz_short"),
        &Caught::Spec(Judged { row: "phase_margin".into(), netlist: "schematic".into(), value: 29.48699, unit: "deg".into(), at: "ff_m40 cload=2p".into() })
    );
    assert_eq!(caught("spacing_cut"), &Caught::Drc { cell: "kedcol_unit_n".into(), rule: "m1.2".into() });
    assert_eq!(caught("ring_gap"), &Caught::Command { exit: 2, printed: "is not inside a closed".into() });
    assert!(matches!(caught("tail_half"), Caught::Not { pending: Some(reason), .. } if reason.starts_with("not caught: a halved tail")));
}

#[test]
fn a_fault_caught_by_lvs_is_read_and_a_garbled_one_is_refused() {
    let item = |text: &str| kedcol::results::Item { name: "out_short".into(), status: "pass".into(), text: text.into(), pending: None };
    let caught = kedcol::results::parse_fault(&item("caught by lvs:kedcol_bank16: the ports OUT0 and OUT1 are shorted"), &spec(), None).expect("the lvs fault reads");
    assert_eq!(caught.caught, Caught::Lvs { cell: "kedcol_bank16".into(), finding: "the ports OUT0 and OUT1 are shorted".into() });
    for garbled in ["caught by lvs:", "caught by lvs:kedcol_bank16", "caught by lvs:kedcol_bank16:  ", "caught by lvs:: shorted"] {
        let error = kedcol::results::parse_fault(&item(garbled), &spec(), None).expect_err("a garbled lvs fault reads");
        assert!(error.contains("cannot read the figure"), "{garbled:?}: {error}");
    }
}

#[test]
fn fixture_renders_the_tables() {
    let spec = spec();
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    let sizing = kedcol::sizing::size(&design, &kedcol::fit::embedded().unwrap(), &spec).expect("the default design sizes");
    let crossings = kedcol::crossings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("data/crossings.toml")).expect("the crossings study reads");
    let text = Signoff::read(&fixture("report.json"), None, &spec).unwrap().render("9cb252e", &spec, &sizing.corners, &crossings, &[], &column_layout(), &bank_layouts(), None).expect("the results render");
    assert!(text.starts_with("Generated by `make results` (`kedcol results`) from signoff's report of commit 9cb252e."));
    for part in [
        "| dc_gain | `ac.gain_db` | 68 |  | no | ff_85 cload=2p | 75.588 | 7.5884 | not extracted: kedcol_amp has no layout yet |  |  |",
        "| ugbw | `ac.ugbw_mhz` | 3 |  | yes | ss_85 cload=2p | 21.541 | 18.541 | not extracted: kedcol_amp has no layout yet |",
        "| offset_ios | `ios.vos_mv` | -10 | 10 | no | not measured: there is no [[bench]] named ios yet |  |  | not measured |  |  | not predicted |  | mV |",
        "| mz_short | pass | schematic | spec:phase_margin | 29.487 deg | ff_m40 cload=2p |",
        "| spacing_cut | pass |  | drc | rule m1.2 in kedcol_unit_n |",
        "| tail_half | open |  | not caught |  | ff_85 cload=2p, the worst of dc_gain |",
        "The worst dc_gain without the fault is 75.588 dB at ff_85 cload=2p on the schematic, and signoff's run of the fault gives no figure.",
        "| kedcol_unit_p | 45.742 | 12.232 | 9cb252e |",
        "Signoff's run of commit 9cb252e found no layout of kedcol_bias, kedcol_core and kedcol_amp.",
        "The floorplan is not described here, since doc/floorplan.md is missing.",
        "build/picture/kedcol_amp.png",
        "build/picture/kedcol_col.png",
        "## Extracted column",
        "| zero | xcol_zero | 0.175 |",
        "| kedcol_col | 48.500 | 50.000 | 310.250 |\n| kedcol_cmp | 61.000 |  | 402.125 |",
        "| layer | kedcol_col share % | kedcol_cmp share % | bound % |\n|---|---|---|---|\n| li1 | 4.4163 | 5.2000 | 60 |",
        "| met3 | 17.142 | 14.000 | 60 |\n| met4 | 16.042 | 15.000 | 60 |\n| met5 | 0 | 0.00030000 | 76 |\n",
        "No metal of either cell is over its bound.",
        "`SIGNOFF OPEN`",
        "## Crossings",
        "| ff_85_3v0 | ff | 85 | 3 | low, low |",
    ] {
        assert!(text.contains(part), "no {part:?} in\n{text}");
    }
    assert!(text.contains("| pz_dominant_pole | `pz.p1_hz` | schematic | 1645.2 | ss_m40 cload=2p | 4511.7 | ff_85 cload=2p | Hz |"), "{text}");
}

/// The dominant pole's lines of the fixture in their order and reversed: the least at ss_m40, the greatest at ff_85.
#[test]
fn a_study_row_gives_its_range_whatever_the_order() {
    let reverse = |values: &mut String| {
        let (pz, rest): (Vec<&str>, Vec<&str>) = values.lines().partition(|l| l.starts_with("pz_dominant_pole,"));
        *values = rest.into_iter().chain(pz.into_iter().rev()).map(|l| format!("{l}\n")).collect();
    };
    for (name, order) in [("study", Box::new(|_: &mut String| {}) as Box<dyn FnOnce(&mut String)>), ("study-reversed", Box::new(reverse))] {
        let scratch = Scratch::new(name);
        let report = planted(&scratch, |_| {}, order);
        let signoff = Signoff::read(&report, None, &spec()).expect("a study row reads");
        let measured = &signoff.rows.iter().find(|(r, _)| r.name == "pz_dominant_pole").expect("the study is listed").1;
        let Measured::Study { least, greatest, .. } = measured else { panic!("{measured:?}") };
        assert_eq!((least.value, least.corner(), greatest.value, greatest.corner()), (1645.17, "ss_m40", 4511.733, "ff_85"), "{name}");
    }
}

#[test]
fn a_study_figure_among_none_of_its_values_fails() {
    let scratch = Scratch::new("study-figure");
    let report = planted(&scratch, |r| r["figures"]["spec.pz_dominant_pole.schematic"] = 2600.0.into(), |_| {});
    let e = Signoff::read(&report, None, &spec()).unwrap_err();
    assert!(e.contains("is none of the values of pz_dominant_pole"), "{e}");
}

#[test]
fn git_commit_is_refused_with_other_changes() {
    let scratch = Scratch::new("git");
    let git = |args: &[&str]| {
        let run = Command::new("git").current_dir(&scratch.0).args(["-c", "user.name=kedcol", "-c", "user.email=kedcol@localhost"]).args(args).output().unwrap();
        assert!(run.status.success(), "git {args:?}: {}", String::from_utf8_lossy(&run.stderr));
    };
    fs::create_dir_all(scratch.file("doc")).unwrap();
    fs::write(scratch.file("doc/results.md"), "old\n").unwrap();
    git(&["init", "-q"]);
    git(&["add", "."]);
    git(&["commit", "-q", "-m", "results"]);
    let out = Path::new("doc/results.md");
    assert_eq!(results::commit(&scratch.0, out).map(|c| c.len() >= 7), Ok(true));
    fs::write(scratch.file("doc/results.md"), "new\n").unwrap();
    assert!(results::commit(&scratch.0, out).is_ok(), "a change of the results file alone was refused");
    fs::write(scratch.file("notes.txt"), "x\n").unwrap();
    assert!(results::commit(&scratch.0, out).unwrap_err().contains("notes.txt"));
}

#[test]
fn signoff_must_have_run_on_this_commit_unchanged() {
    assert_eq!(results::ran_on("b8a1133\n", "b8a1133"), Ok(()));
    assert!(results::ran_on("b8a1133\n", "4c6d715").unwrap_err().contains("signoff ran on b8a1133, and the tree is at 4c6d715"));
    assert!(results::ran_on("b8a1133\n M src/bench.rs\n", "b8a1133").unwrap_err().contains("with changes (M src/bench.rs)"));
    assert!(results::ran_on("", "b8a1133").unwrap_err().contains("names no commit"));
}

/// The fixture copied into `scratch/signoff/`, with its report and values changed as given; returns the report's path.
fn planted(scratch: &Scratch, report: impl FnOnce(&mut serde_json::Value), values: impl FnOnce(&mut String)) -> PathBuf {
    let dir = scratch.file("signoff");
    fs::create_dir_all(dir.join("spec")).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&read(&fixture("report.json"))).unwrap();
    report(&mut json);
    fs::write(dir.join("report.json"), serde_json::to_string_pretty(&json).unwrap()).unwrap();
    let mut csv = read(&fixture("spec/values.csv"));
    values(&mut csv);
    fs::write(dir.join("spec").join("values.csv"), csv).unwrap();
    dir.join("report.json")
}

fn kedcol_results(scratch: &Scratch, report: &Path) -> Output {
    kedcol_results_with(scratch, report, None)
}

fn kedcol_results_with(scratch: &Scratch, report: &Path, schematic: Option<&Path>) -> Output {
    let mut more: Vec<&std::ffi::OsStr> = vec!["--runs".as_ref(), "build/results/op".as_ref()];
    if let Some(path) = schematic {
        more.extend(["--schematic".as_ref(), path.as_os_str()]);
    }
    kedcol_results_args(scratch, report, &more)
}

/// `kedcol results` on the fixture's crossings, configuration and extracted comparator, with `more` arguments.
fn kedcol_results_args(scratch: &Scratch, report: &Path, more: &[&std::ffi::OsStr]) -> Output {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    Command::new(KEDCOL)
        .current_dir(&scratch.0)
        .args(["results", "--report"])
        .arg(report)
        .arg("--crossings")
        .arg(root.join("data/crossings.toml"))
        .arg("--config")
        .arg(fixture("kedcol.toml"))
        .arg("--extracted")
        .arg(common::case("kedcol_cmp_extracted.spice"))
        .args(["--out", "doc/results.md"])
        .args(more)
        .output()
        .unwrap_or_else(|e| panic!("cannot run {KEDCOL}: {e}"))
}

/// One line on stderr holding `says`, exit 1, and the results file as it was, with no temporary file beside it.
fn assert_refused(scratch: &Scratch, report: &Path, says: &str) {
    fs::create_dir_all(scratch.file("doc")).unwrap();
    fs::write(scratch.file("doc/results.md"), "kept\n").unwrap();
    let run = kedcol_results(scratch, report);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(1), "exit status {:?}, stderr: {stderr}", run.status);
    assert_eq!(stderr.lines().count(), 1, "stderr must be one line: {stderr:?}");
    assert!(stderr.starts_with("kedcol results: ") && stderr.contains(says), "stderr {stderr:?} does not say {says:?}");
    assert_eq!(read(&scratch.file("doc/results.md")), "kept\n", "a refused run changed the results");
    assert!(!scratch.file("doc/results.md.part").exists(), "a refused run left its temporary file");
}

fn refused(name: &str, report: impl FnOnce(&mut serde_json::Value), values: impl FnOnce(&mut String), says: &str) {
    let scratch = Scratch::new(name);
    let path = planted(&scratch, report, values);
    assert_refused(&scratch, &path, says);
}

fn replace(from: &'static str, to: &'static str) -> impl FnOnce(&mut String) {
    move |text: &mut String| {
        assert!(text.contains(from), "the fixture has no {from:?}");
        *text = text.replacen(from, to, 1);
    }
}

#[test]
fn missing_report_fails() {
    let scratch = Scratch::new("missing-report");
    assert_refused(&scratch, &scratch.file("signoff/report.json"), "cannot read ");
}

#[test]
fn garbled_report_fails() {
    let scratch = Scratch::new("garbled-report");
    let path = planted(&scratch, |_| {}, |_| {});
    let text = read(&path);
    fs::write(&path, &text[..text.len() / 2]).unwrap();
    assert_refused(&scratch, &path, "not signoff's report");
}

#[test]
fn missing_sections_fail() {
    refused("no-checks", |r| drop(r.as_object_mut().unwrap().remove("checks")), |_| {}, "missing field `checks`");
    refused("no-spec", |r| drop(r["checks"].as_object_mut().unwrap().remove("spec")), |_| {}, "the report has no spec check");
    refused("no-faults", |r| drop(r["checks"].as_object_mut().unwrap().remove("faults")), |_| {}, "the report has no faults check");
}

#[test]
fn missing_values_fail() {
    let scratch = Scratch::new("missing-values");
    let path = planted(&scratch, |_| {}, |_| {});
    fs::remove_file(scratch.file("signoff/spec/values.csv")).unwrap();
    assert_refused(&scratch, &path, "values.csv");
}

#[test]
fn unparsed_value_lines_fail() {
    refused("columns", |_| {}, replace("dc_gain,tt_85 cload=2p,76.697235234,dB,schematic", "dc_gain,tt_85 cload=2p,76.697235234,dB"), "line 4: 4 columns, not 5");
    refused("number", |_| {}, replace("76.697235234", "76.69x"), "line 4: value \"76.69x\" is not a number");
    refused("row", |_| {}, replace("dc_gain,tt_85", "dc_gian,tt_85"), "line 4: the specification has no row dc_gian");
    refused("unit", |_| {}, replace("76.697235234,dB", "76.697235234,V/V"), "line 4: dc_gain in \"V/V\", the specification's in \"dB\"");
}

#[test]
fn unparsable_fault_text_fails() {
    let garble = |r: &mut serde_json::Value| {
        let item = r["checks"]["faults"]["items"].as_array_mut().unwrap().iter_mut().find(|i| i["name"] == "cc_quarter").unwrap();
        item["text"] = "caught by spec:phase_margin/schematic: 28.8x deg (at least 45) at ff_m40 cload=2p".into();
    };
    refused("fault-text", garble, |_| {}, "fault cc_quarter: cannot read the figure");
}

#[test]
fn worst_disagreeing_with_the_report_fails() {
    refused("disagree", |_| {}, replace("dc_gain,ff_85 cload=2p,75.58835976", "dc_gain,ff_85 cload=2p,75.0"), "is not the report's spec.dc_gain.schematic");
    let nudge = |r: &mut serde_json::Value| r["figures"]["spec.ugbw.schematic"] = 21.5407.into();
    refused("disagree-figure", nudge, |_| {}, "the worst ugbw on the schematic");
}

/// A bench written in `scratch` as the report's one input, with its sha256.
fn one_input(scratch: &Scratch) -> serde_json::Value {
    let bench = scratch.file("benches/ac.sp");
    fs::create_dir_all(bench.parent().unwrap()).unwrap();
    fs::write(&bench, "* ac bench\n.end\n").unwrap();
    let sum = String::from_utf8(Command::new("sha256sum").arg(&bench).output().unwrap().stdout).unwrap();
    serde_json::json!({ "benches/ac.sp": sum.split_whitespace().next().unwrap() })
}

#[test]
fn a_changed_or_missing_input_fails() {
    let scratch = Scratch::new("inputs");
    let bench = scratch.file("benches/ac.sp");
    let inputs = one_input(&scratch);
    let path = planted(&scratch, |r| r["inputs"] = inputs, |_| {});
    let signoff = Signoff::read(&path, None, &spec()).unwrap();
    assert_eq!(signoff.check_inputs(&scratch.0), Ok(()));

    fs::write(&bench, "* ac bench, changed\n.end\n").unwrap();
    assert_refused(&scratch, &path, "the report was made from another benches/ac.sp: run make signoff");
    fs::remove_file(&bench).unwrap();
    assert_refused(&scratch, &path, "the report was made from a benches/ac.sp that is gone");
}

#[test]
fn bad_arguments_exit_2() {
    let run = Command::new(KEDCOL).args(["results", "--report", "report.json"]).output().unwrap();
    assert_eq!(run.status.code(), Some(2));
}

#[test]
fn the_pex_netlist_is_the_one_its_item_names_and_a_cell_without_one_fails() {
    let signoff = Signoff::read(&fixture("report.json"), None, &spec()).unwrap();
    assert_eq!(signoff.pex_netlist("kedcol_unit_n"), Ok(std::path::PathBuf::from("build/signoff/kedcol/netlists/kedcol_unit_n.spice")));
    assert!(signoff.pex_netlist("kedcol_pair_n").unwrap_err().contains("no item kedcol_pair_n"));
}

#[test]
fn the_pair_study_renders_each_drain_with_its_shares() {
    let spec = spec();
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    let sizing = kedcol::sizing::size(&design, &kedcol::fit::embedded().unwrap(), &spec).expect("the default design sizes");
    let crossings = kedcol::crossings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("data/crossings.toml")).expect("the crossings study reads");
    let cell = kedcol::describe::prims::pair_n(design.unit, &sizing.counts);
    let netlist = "* kedcol_pair_n\n.subckt kedcol_pair_n VSS TAIL INN INP LOAD STAGE1\nCw0 INN LOAD 2e-15\nCw1 LOAD VSS 1e-15\n\
                   Cw2 STAGE1 INP 3e-15\nCw3 TAIL VSS 1e-15\n.ends kedcol_pair_n\n";
    let wiring = kedcol::parasitics::Wiring::parse(netlist, "kedcol_pair_n", "pair.spice").unwrap();
    let table = kedcol::parasitics::drain_table(&cell, &wiring).unwrap();
    let extracted = [("kedcol_pair_n".to_string(), table)];
    let text = Signoff::read(&fixture("report.json"), None, &spec).unwrap().render("9cb252e", &spec, &sizing.corners, &crossings, &extracted, &column_layout(), &bank_layouts(), None).unwrap();
    assert!(text.contains("## Extracted pair"), "{text}");
    assert!(text.contains("| M1 | LOAD | 3.000 | 1.000 | 0.000 | 2.000 | 0.000 |  | 0.000 |"), "{text}");
    assert!(text.contains("| M2 | STAGE1 | 3.000 | 0.000 | 0.000 | 0.000 | 3.000 | 0.000 |  |"), "{text}");
    assert!(text.contains("M1's drain carries 0.0% more than M2's.") || text.contains("M2's drain carries 0.0% more than M1's."), "{text}");
}

#[test]
fn a_pair_study_missing_a_port_fails() {
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    let sizing = kedcol::sizing::size(&design, &kedcol::fit::embedded().unwrap(), &spec()).expect("the default design sizes");
    let cell = kedcol::describe::prims::pair_n(design.unit, &sizing.counts);
    let netlist = "* kedcol_pair_n\n.subckt kedcol_pair_n VSS TAIL INN INP LOAD STAGE1\nCw0 INN LOAD 2e-15\n.ends kedcol_pair_n\n";
    let wiring = kedcol::parasitics::Wiring::parse(netlist, "kedcol_pair_n", "pair.spice").unwrap();
    assert!(kedcol::parasitics::drain_table(&cell, &wiring).unwrap_err().contains("has no capacitance"));
}

/// The fixture copied as `planted` does, and a schematic's values.csv of `signoff sim --schematic` beside it made
/// by `schematic` from the fixture's values; returns the report's path and the schematic's.
fn planted_with_schematic(
    scratch: &Scratch,
    report: impl FnOnce(&mut serde_json::Value),
    values: impl FnOnce(&mut String),
    schematic: impl FnOnce(&mut String),
) -> (PathBuf, PathBuf) {
    let path = planted(scratch, report, values);
    let dir = scratch.file("signoff-schematic/spec");
    fs::create_dir_all(&dir).unwrap();
    let mut csv = read(&fixture("spec/values.csv"));
    schematic(&mut csv);
    fs::write(dir.join("values.csv"), csv).unwrap();
    (path, dir.join("values.csv"))
}

/// A row's lines of values.csv moved to the extracted netlist, each value shifted by `shift`.
fn extract_row(values: &mut String, row: &str, shift: f64) {
    let prefix = format!("{row},");
    *values = values
        .lines()
        .map(|line| match line.strip_prefix(&prefix) {
            Some(rest) => {
                let fields: Vec<&str> = rest.split(',').collect();
                let value: f64 = fields[1].parse().unwrap();
                format!("{row},{},{},{},layout\n", fields[0], value + shift, fields[2])
            }
            None => format!("{line}\n"),
        })
        .collect();
}

/// The report as signoff writes it for a row held after extraction: the figure spec.ROW, one item ROW.
fn held_after_extraction(report: &mut serde_json::Value, row: &str, worst: f64) {
    let figures = report["figures"].as_object_mut().unwrap();
    figures.remove(&format!("spec.{row}.schematic")).expect("the row has a schematic figure");
    figures.insert(format!("spec.{row}"), worst.into());
    let items = report["checks"]["spec"]["items"].as_array_mut().unwrap();
    items.retain(|i| i["name"] != format!("{row}/schematic"));
    let item = items.iter_mut().find(|i| i["name"] == row).unwrap();
    item["status"] = "pass".into();
    item["text"] = format!("{worst} (at least) at ff_85 cload=2p").into();
}

fn rendered(signoff: &Signoff, floorplan: Option<&str>) -> String {
    let spec = spec();
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    let sizing = kedcol::sizing::size(&design, &kedcol::fit::embedded().unwrap(), &spec).expect("the default design sizes");
    let crossings = kedcol::crossings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("data/crossings.toml")).expect("the crossings study reads");
    signoff.render("9cb252e", &spec, &sizing.corners, &crossings, &[], &column_layout(), &bank_layouts(), floorplan).expect("the results render")
}

#[test]
fn a_row_on_both_netlists_shows_each_worst_side_by_side() {
    let scratch = Scratch::new("both");
    let (report, schematic) = planted_with_schematic(
        &scratch,
        |r| held_after_extraction(r, "dc_gain", 75.58835976 - 1.0),
        |v| extract_row(v, "dc_gain", -1.0),
        |_| {},
    );
    let signoff = Signoff::read(&report, Some(&schematic), &spec()).expect("a row held after extraction reads");
    let measured = &signoff.rows.iter().find(|(r, _)| r.name == "dc_gain").unwrap().1;
    let (on_schematic, extracted) = (measured.worst_on("schematic").unwrap(), measured.worst_on("layout").unwrap());
    assert_eq!((on_schematic.value.value, on_schematic.value.corner()), (75.58835976, "ff_85"));
    assert_eq!((extracted.value.value, extracted.value.corner()), (75.58835976 - 1.0, "ff_85"));
    assert!((extracted.margin - 6.58835976).abs() < 1e-9);

    let text = rendered(&signoff, None);
    let line = text.lines().find(|l| l.starts_with("| dc_gain |")).unwrap();
    assert!(line.starts_with("| dc_gain | `ac.gain_db` | 68 |  | no | ff_85 cload=2p | 75.588 | 7.5884 | ff_85 cload=2p | 74.588 | 6.5884 | "), "{line}");
    assert!(line.ends_with(" | 78.038 | dB |"), "the extracted value at tt is not beside the sizing: {line}");
    let line = text.lines().find(|l| l.starts_with("| phase_margin |")).unwrap();
    assert!(line.contains("| ff_m40 cload=2p | 77.107 | 32.107 | not extracted: kedcol_amp has no layout yet |  |  |"), "{line}");
}

#[test]
fn a_row_held_after_extraction_without_the_schematic_says_so() {
    let scratch = Scratch::new("extracted-only");
    let report = planted(&scratch, |r| held_after_extraction(r, "dc_gain", 75.58835976), |v| extract_row(v, "dc_gain", 0.0));
    let text = rendered(&Signoff::read(&report, None, &spec()).unwrap(), None);
    let line = text.lines().find(|l| l.starts_with("| dc_gain |")).unwrap();
    assert!(line.contains("| no | not simulated: the schematic was not simulated in this run |  |  | ff_85 cload=2p | 75.588 | 7.5884 |"), "{line}");
}

/// Two values of supply_current after extraction, in one order and the other: the worst is the greater, at ff_85.
#[test]
fn the_worst_after_extraction_is_the_same_in_either_order() {
    for (name, lines) in [
        ("order", "supply_current,tt cload=2p,80.5,uA,layout\nsupply_current,ff_85 cload=2p,93.25,uA,layout\n"),
        ("reversed", "supply_current,ff_85 cload=2p,93.25,uA,layout\nsupply_current,tt cload=2p,80.5,uA,layout\n"),
    ] {
        let scratch = Scratch::new(name);
        let report = planted(
            &scratch,
            |r| held_after_extraction(r, "supply_current", 93.25),
            |v| {
                *v = v.lines().filter(|l| !l.starts_with("supply_current,")).map(|l| format!("{l}\n")).collect::<String>() + lines;
            },
        );
        let signoff = Signoff::read(&report, None, &spec()).unwrap_or_else(|e| panic!("{name}: {e}"));
        let worst = signoff.rows.iter().find(|(r, _)| r.name == "supply_current").unwrap().1.worst_on("layout").cloned().unwrap();
        assert_eq!((worst.value.value, worst.value.corner(), worst.margin), (93.25, "ff_85", 6.75), "{name}");
    }
}

/// The toy project's own configuration, whose rows are held after extraction.
fn toy_spec() -> Spec {
    spec::parse(&read(&fixture("toy/toy.toml")), "tests/fixtures/toy/toy.toml").expect("the toy's specification reads")
}

#[test]
fn signoff_report_of_rows_held_after_extraction_reads() {
    let spec = toy_spec();
    let signoff = Signoff::read(&fixture("toy/report.json"), None, &spec).expect("the toy's report reads");
    let measured = &signoff.rows.iter().find(|(r, _)| r.name == "drain_current").unwrap().1;
    assert!(measured.worst_on("schematic").is_none());
    let worst = measured.worst_on("layout").unwrap();
    assert_eq!((worst.value.value, worst.value.corner()), (120.99134456, "ss"));
    let Measured::Study { least, greatest, .. } = &signoff.rows.iter().find(|(r, _)| r.name == "mb_current").unwrap().1 else { panic!("mb_current is a study") };
    assert_eq!((least.netlist.as_str(), least.corner(), greatest.corner()), ("layout", "ss", "ff"));

    let caught = |name: &str| &signoff.faults.iter().find(|f| f.name == name).expect("the fault is listed").caught;
    assert_eq!(caught("bias_low"), &Caught::Spec(Judged { row: "drain_current".into(), netlist: "layout".into(), value: 0.003452054, unit: "uA".into(), at: "ff".into() }));
    let Caught::Not { under, pending, .. } = caught("bias_nudge") else { panic!("bias_nudge was not caught") };
    assert_eq!(under, &[Judged { row: "drain_current".into(), netlist: "layout".into(), value: 106.7196, unit: "uA".into(), at: "ss".into() }]);
    assert!(pending.is_some());
    assert!(matches!(caught("schematic_narrow"), Caught::Not { under, pending: None, .. } if under.is_empty()));
}

#[test]
fn faults_say_the_netlist_they_were_judged_on() {
    let spec = toy_spec();
    let signoff = Signoff::read(&fixture("toy/report.json"), None, &spec).unwrap();
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    let sizing = kedcol::sizing::size(&design, &kedcol::fit::embedded().unwrap(), &self::spec()).unwrap();
    let crossings = kedcol::crossings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("data/crossings.toml")).unwrap();
    let text = signoff.render("4500475", &spec, &sizing.corners, &crossings, &[], &column_layout(), &bank_layouts(), Some("The toy has one cell.\n")).unwrap();
    for part in [
        "| drain_current | `id.ida_ua` | 20 |  | no | not simulated: the schematic was not simulated in this run |  |  | ss | 120.99 | 100.99 | not predicted | 148.07 | uA |",
        "| bias_low | pass | extracted | spec:drain_current | 0.0034521 uA | ff |  |",
        "| bias_nudge | open | extracted | not caught | 106.72 uA under the fault | ss |  |",
        "The worst drain_current without the fault is 120.99 uA at ss after extraction, and with it, 106.72 uA at ss after extraction.",
        "| mb_current | `id.idb_ua` | extracted | 15.645 | ss | 21.214 | ff | uA |",
        "## Layout\n\nThe toy has one cell.\n",
        "| kedcol_unit_n | 35.526 | 4.5770 | 4500475 |",
    ] {
        assert!(text.contains(part), "no {part:?} in\n{text}");
    }
}

#[test]
fn the_floorplan_is_shown_as_written_or_said_to_be_missing() {
    let scratch = Scratch::new("floorplan");
    let path = scratch.file("floorplan.md");
    assert_eq!(results::floorplan(&path), Ok(None));
    fs::write(&path, "The bias sits left of the core.\n\n| block | place |\n|---|---|\n| bias | left |\n").unwrap();
    let text = results::floorplan(&path).unwrap().unwrap();
    let rendered = rendered(&Signoff::read(&fixture("report.json"), None, &spec()).unwrap(), Some(&text));
    assert!(rendered.contains("## Layout\n\nThe bias sits left of the core.\n\n| block | place |\n|---|---|\n| bias | left |\n"), "{rendered}");
    fs::write(&path, "\n \n").unwrap();
    assert!(results::floorplan(&path).unwrap_err().contains("is empty"));
}

fn assert_refused_with(scratch: &Scratch, report: &Path, schematic: &Path, says: &str) {
    fs::create_dir_all(scratch.file("doc")).unwrap();
    fs::write(scratch.file("doc/results.md"), "kept\n").unwrap();
    let run = kedcol_results_with(scratch, report, Some(schematic));
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(1), "exit status {:?}, stderr: {stderr}", run.status);
    assert_eq!(stderr.lines().count(), 1, "stderr must be one line: {stderr:?}");
    assert!(stderr.starts_with("kedcol results: ") && stderr.contains(says), "stderr {stderr:?} does not say {says:?}");
    assert_eq!(read(&scratch.file("doc/results.md")), "kept\n", "a refused run changed the results");
}

#[test]
fn a_missing_or_garbled_schematic_simulation_fails() {
    let scratch = Scratch::new("schematic-missing");
    let report = planted(&scratch, |_| {}, |_| {});
    assert_refused_with(&scratch, &report, &scratch.file("signoff-schematic/spec/values.csv"), "cannot read ");

    let scratch = Scratch::new("schematic-layout");
    let (report, schematic) = planted_with_schematic(&scratch, |_| {}, |_| {}, |v| extract_row(v, "dc_gain", 0.0));
    assert_refused_with(&scratch, &report, &schematic, "is on the layout, not the schematic: run signoff sim with --schematic");

    let scratch = Scratch::new("schematic-garbled");
    let (report, schematic) = planted_with_schematic(&scratch, |_| {}, |_| {}, replace("79.037611697", "79.03x"));
    assert_refused_with(&scratch, &report, &schematic, "value \"79.03x\" is not a number");
}

#[test]
fn values_and_figures_after_extraction_must_agree() {
    refused("extracted-word", |_| {}, replace("dc_gain,tt cload=2p,79.037611697,dB,schematic", "dc_gain,tt cload=2p,79.037611697,dB,extracted"), "netlist \"extracted\" is neither schematic nor layout");
    refused("no-extracted-figure", |_| {}, |v| v.push_str("ugbw,tt cload=2p,30.5,MHz,layout\n"), "no figure spec.ugbw for the values of ugbw");
    let nudge = |r: &mut serde_json::Value| held_after_extraction(r, "dc_gain", 75.0);
    refused("disagree-extracted", nudge, |v| extract_row(v, "dc_gain", 0.0), "the worst dc_gain after extraction in values.csv");
}

#[test]
fn a_garbled_fault_after_extraction_fails() {
    let garble = |r: &mut serde_json::Value| {
        let item = r["checks"]["faults"]["items"].as_array_mut().unwrap().iter_mut().find(|i| i["name"] == "cc_quarter").unwrap();
        item["text"] = "caught by spec:phase_margin/extracted: 28.8 deg (at least 45) at ff_m40 cload=2p".into();
    };
    refused("fault-netlist", garble, |_| {}, "fault cc_quarter: cannot read the figure");

    let scratch = Scratch::new("fault-run");
    let report = planted(&scratch, |_| {}, |_| {});
    let run = scratch.file("signoff/faults/tail_half/run");
    fs::create_dir_all(&run).unwrap();
    fs::write(run.join("report.json"), "{\"checks\": {\"spec\": ").unwrap();
    assert_refused(&scratch, &report, "not signoff's report of a fault's run");
    fs::write(run.join("report.json"), r#"{"checks": {"spec": {"status": "pass", "notes": [], "items": [{"name": "dc_gain/schematic", "status": "pass", "text": "76.9x dB (at least 68) at ff_85 cload=2p"}]}}}"#).unwrap();
    assert_refused(&scratch, &report, "cannot read the figure of dc_gain/schematic");

    // A failed item with signoff's reason in place of a figure gives no figure
    fs::write(run.join("report.json"), r#"{"checks": {"spec": {"status": "fail", "notes": [], "items": [{"name": "dc_gain/schematic", "status": "fail", "text": "bench ac: ngspice failed"}]}}}"#).unwrap();
    let signoff = Signoff::read(&report, None, &spec()).expect("a fault's run with no figure reads");
    assert!(matches!(&signoff.faults.iter().find(|f| f.name == "tail_half").unwrap().caught, Caught::Not { under, .. } if under.is_empty()));
}

#[test]
fn a_negative_area_fails() {
    let scratch = Scratch::new("area");
    let report = planted(&scratch, |r| r["figures"]["kedcol_unit_n.area_um2"] = (-35.5).into(), |_| {});
    let signoff = Signoff::read(&report, None, &spec()).unwrap();
    let spec = spec();
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).unwrap();
    let sizing = kedcol::sizing::size(&design, &kedcol::fit::embedded().unwrap(), &spec).unwrap();
    let crossings = kedcol::crossings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("data/crossings.toml")).unwrap();
    let e = signoff.render("9cb252e", &spec, &sizing.corners, &crossings, &[], &column_layout(), &bank_layouts(), None).unwrap_err();
    assert!(e.contains("figure kedcol_unit_n.area_um2 = -35.5 is not a cell's area"), "{e}");
}

#[test]
fn a_study_with_no_value_after_extraction_is_shown_on_the_schematic_with_signoffs_reason() {
    let report = fixture("laid_out/report.json");
    let signoff = Signoff::read(&report, Some(&fixture("laid_out/schematic_values.csv")), &spec()).expect("the laid-out amplifier's report reads");
    let Measured::Study { least, unextracted, .. } = &signoff.rows.iter().find(|(r, _)| r.name == "pz_dominant_pole").unwrap().1 else { panic!("pz_dominant_pole is a study") };
    assert_eq!(least.netlist, "schematic");
    assert!(unextracted.as_deref().is_some_and(|r| r.contains("right-half-plane pole")), "{unextracted:?}");

    let gain = &signoff.rows.iter().find(|(r, _)| r.name == "dc_gain").unwrap().1;
    assert_eq!(gain.worst_on("layout").map(|w| w.value.corner()), Some("ff_85"));
    assert_eq!(gain.worst_on("schematic").map(|w| w.value.corner()), Some("ff_85"));

    let without = Signoff::read(&report, None, &spec()).expect("the report reads without the schematic's simulation");
    assert!(matches!(&without.rows.iter().find(|(r, _)| r.name == "pz_dominant_pole").unwrap().1, Measured::Not(reason) if reason.contains("right-half-plane pole")));
}

#[test]
fn inn_couples_to_each_phase_line_in_either_order_and_any_case() {
    let coupling = coupling_of(|_| {}).expect("the hand-written extraction reads");
    assert_eq!(coupling.inn, "xcol_inn");
    let got: Vec<(&str, &str, f64)> = coupling.lines.iter().map(|l| (l.name.as_str(), l.net.as_str(), l.farads * 1e15)).collect();
    let expected = [
        ("zero", "xcol_zero", 0.175),
        ("zero_b", "xcol_zero_b", 0.02),
        ("zero_late", "xcol_zero_late", 0.003),
        ("zero_late_b", "xcol_zero_late_b", 0.004),
        ("track", "xcol_track", 0.006),
        ("track_b", "xcol_track_b", 0.0),
        ("AZ", "AZ", 0.01),
        ("AZB", "AZB", 0.02),
    ];
    assert_eq!(got.len(), expected.len(), "{got:?}");
    for ((name, net, ff), (want_name, want_net, want_ff)) in got.iter().zip(expected) {
        assert!(*name == want_name && *net == want_net && (ff - want_ff).abs() < 1e-9, "{got:?}");
    }
    assert!((coupling.inn_farads * 1e15 - 2.338).abs() < 1e-9, "{}", coupling.inn_farads);
    let table = coupling::markdown(&coupling);
    assert!(table.contains("| track_b | xcol_track_b | 0.000 |\n| AZ | AZ | 0.010 |"), "{table}");
    assert!(!table.contains("-0.000"), "{table}");
    assert!(table.contains("INN (xcol_inn) carries 2.338 fF"), "{table}");
}

#[test]
fn a_phase_line_on_one_device_reads_zero_and_one_on_none_fails() {
    let keep = |gone: &'static [&'static str]| move |text: &mut String| *text = text.lines().filter(|l| !gone.iter().any(|g| l.starts_with(g))).map(|l| format!("{l}\n")).collect();
    let once = coupling_of(keep(&["X5 ", "Cw10 "])).expect("track_b on X4 alone reads");
    assert_eq!(once.lines.iter().find(|l| l.name == "track_b").map(|l| l.farads), Some(0.0));
    let e = coupling_of(keep(&["X4 ", "X5 ", "Cw10 "])).unwrap_err();
    assert!(e.contains("kedcol_cmp has no net xcol_track_b, the column's track_b"), "{e}");
}

#[test]
fn a_missing_netlist_no_inn_or_a_garbled_capacitor_fails() {
    let cells = default_cells();
    let (cmp, col) = (describe::find(&cells, "kedcol_cmp").unwrap(), describe::find(&cells, "kedcol_col").unwrap());
    let scratch = Scratch::new("coupling-missing");
    let e = coupling::load(&scratch.file("kedcol_cmp.spice"), cmp, col, &cells).unwrap_err();
    assert!(e.starts_with("cannot read ") && e.contains("kedcol_cmp.spice"), "{e}");

    let e = coupling_of(|text| *text = text.replace("xcol_inn", "xcol_in")).unwrap_err();
    assert!(e.contains("has no net xcol_inn, the column's INN"), "{e}");
    let e = coupling_of(|text| *text = text.replace("xcol_zero_late 3e-18", "xcol_zero_late 3e-18x")).unwrap_err();
    assert!(e.contains(":14: a capacitor that does not read"), "{e}");
    let e = coupling_of(|text| *text = text.replace("+ xcol_zero_late_b 4e-18", "+ xcol_zero_late_b")).unwrap_err();
    assert!(e.contains(":15: a capacitor that does not read: Cw4 xcol_inn  xcol_zero_late_b"), "{e}");
}

/// A top cell and a leaf it places, each one rectangle, written by kedcol's GDS writer as `top`.gds in `scratch`.
fn write_gds(scratch: &Scratch, top: &str, leaf_at: (i64, i64)) {
    use kedcol::layout::geometry::{Drawing, Placed, Rect};
    let mut leaf = Drawing::new("leaf");
    leaf.rect(kedcol::tech::MET1, Rect::new(0, 0, 1_000, 2_000));
    let mut cell = Drawing::new(top);
    cell.rect(kedcol::tech::MET1, Rect::new(0, 0, 5_000, 3_000));
    cell.placed.push(Placed { cell: "leaf".into(), dx: leaf_at.0, dy: leaf_at.1 });
    let cells = [leaf, cell].into_iter().map(|d| (d.name.clone(), d)).collect();
    kedcol::views::gds::write(top, &cells, &scratch.file(&format!("{top}.gds"))).expect("the GDS writes");
}

#[test]
fn the_outline_holds_the_top_and_what_it_places() {
    let scratch = Scratch::new("outline");
    write_gds(&scratch, "kedcol_col", (-500, 2_500));
    assert_eq!(outline::load(&scratch.0, "kedcol_col"), Ok(Outline { cell: "kedcol_col".into(), width_um: 5.5, height_um: 4.5 }));
    write_gds(&scratch, "kedcol_col", (1_000, 500));
    assert_eq!(outline::load(&scratch.0, "kedcol_col"), Ok(Outline { cell: "kedcol_col".into(), width_um: 5.0, height_um: 3.0 }));
}

#[test]
fn a_missing_gds_or_one_of_another_cell_fails() {
    let scratch = Scratch::new("outline-missing");
    let e = outline::load(&scratch.0, "kedcol_col").unwrap_err();
    assert!(e.starts_with("no GDS of kedcol_col at ") && e.ends_with("kedcol_col.gds: run make"), "{e}");
    write_gds(&scratch, "kedcol_cmp", (0, 0));
    std::fs::rename(scratch.file("kedcol_cmp.gds"), scratch.file("kedcol_col.gds")).unwrap();
    assert!(outline::load(&scratch.0, "kedcol_col").unwrap_err().contains("kedcol_col is not a top cell of the file"));
}

fn on(row: &str, corner: &str, value: f64, unit: &str, netlist: &str) -> Value {
    Value { row: row.into(), at: format!("{corner} cload=2p"), value, unit: unit.into(), netlist: netlist.into() }
}

#[test]
fn the_comparators_rows_stand_on_both_netlists_or_say_not_run() {
    let values = [
        on("offset_ios", "tt", -3.0, "mV", "schematic"),
        on("offset_ios", "tt", -2.0, "mV", "schematic"),
        on("offset_ios", "tt", -3.5, "mV", "layout"),
        on("offset_ios", "tt", -2.5, "mV", "layout"),
        on("offset_ios", "ff_85", -1.0, "mV", "schematic"),
        on("offset_ios", "ff_85", 1.0, "mV", "schematic"),
        on("az_phase_margin", "tt", 69.5, "deg", "schematic"),
        on("az_phase_margin", "tt", 66.0, "deg", "layout"),
        on("phase_margin", "tt", 84.5, "deg", "schematic"),
        on("phase_margin", "tt", 80.0, "deg", "layout"),
        on("pd_inn_min", "tt", -0.0396, "V", "schematic"),
        on("wake_decision_compare_below", "tt", 1.0, "-", "schematic"),
        on("wake_decision_compare_below", "tt", 1.0, "-", "layout"),
    ];
    let text = results::comparator(&values, &[]).unwrap();
    for part in [
        "| tt | -2.5000 | -3.0000 | 0.16667 | 0.16667 | -3.0000 | -3.5000 | -2.0000 | -2.5000 |",
        "| ff_85 | 0 | not run | 0.33333 | not run | -1.0000 | not run | 1.0000 | not run |",
        "| tt | 69.500 | 66.000 | 84.500 | 80.000 | 15.000 | 14.000 | not predicted |",
        "| corner | pd_inn_min V schematic | extracted | compare_below schematic | extracted | compare_above schematic | extracted |",
        "| tt | -0.039600 | not run | 1.0000 | 1.0000 | not run | not run | not run | not run | not run | not run |",
    ] {
        assert!(text.contains(part), "no {part:?} in\n{text}");
    }
}

#[test]
fn a_metal_just_past_its_bound_is_named_and_one_at_it_is_not() {
    let at = |col: [i128; 6], cmp: [i128; 6]| results::density_table(&density_of("kedcol_col", col), &density_of("kedcol_cmp", cmp));
    let under = [1, 599_999, 0, 600_000, 0, 760_000];
    let text = at(under, under);
    assert!(text.contains("| li1 | 0.00010000 | 0.00010000 | 60 |\n| met1 | 60.000 | 60.000 | 60 |\n| met2 | 0 | 0 | 60 |"), "{text}");
    assert!(text.contains("\nNo metal of either cell is over its bound.\n"), "{text}");
    let text = at([1, 599_999, 0, 600_001, 0, 0], under);
    assert!(text.contains("| met3 | 60.000 | 60.000 | 60 |") && text.contains("\nmet3 of kedcol_col is over its bound.\n"), "{text}");
    let text = at([1, 600_001, 0, 600_001, 0, 0], [0, 0, 0, 0, 0, 760_001]);
    assert!(text.contains("\nmet1 of kedcol_col, met3 of kedcol_col and met5 of kedcol_cmp are over their bounds.\n"), "{text}");
}

/// The laid-out amplifier's report with an area of kedcol_bank8 from signoff's lvs, in memory.
fn laid_out_with_bank8() -> Signoff {
    let mut signoff = Signoff::read(&fixture("laid_out/report.json"), Some(&fixture("laid_out/schematic_values.csv")), &spec()).expect("the laid-out report reads");
    signoff.report.figures.insert("kedcol_bank8.area_um2".into(), 71_468.42);
    signoff
}

#[test]
fn the_bank_section_shows_the_three_banks_under_layout() {
    let text = rendered(&laid_out_with_bank8(), None);
    let layout = text.split("\n## Layout\n").nth(1).expect("a Layout section");
    let banks = layout.split("\n### Banks\n").nth(1).expect("a bank section under Layout");
    assert!(layout.find("| kedcol_col | 48.500 |").is_some_and(|at| at < layout.find("### Banks").unwrap()), "{layout}");
    for part in [
        "| kedcol_bank4 | tests/cases/pass_columns_4.toml | 223.065 | 168.930 | 37682 | not in the run | 50.000 | 46.990 | 9cb252e |",
        "| kedcol_bank8 | designs/default.toml | 423.065 | 168.930 | 71468 | 71468 | 50.000 | 46.990 | 9cb252e |",
        "| kedcol_bank16 | tests/cases/pass_columns_16.toml | 823.065 | 168.930 | 139040 | not in the run | 50.000 | 46.990 | 9cb252e |",
        "| kedcol_bank4 | VDD | ss_85 | 1 | 0.20 | 0.74 | 9cb252e |\n| kedcol_bank4 | VSS | ss_85 | 1 | 0.19 | 0.72 | 9cb252e |",
        "| kedcol_bank16 | VDD | ss_85 | 7 | 2.61 | 10.50 | 9cb252e |\n| kedcol_bank16 | VSS | ss_85 | 6 | 2.64 | 10.57 | 9cb252e |",
        "VSS drops most in kedcol_bank16, 2.64 mV at column 6 at ss_85, against the tiler's bound of 5 mV.",
        "| layer | kedcol_bank4 share % | kedcol_bank8 share % | kedcol_bank16 share % | bound % |",
        "| met3 | 15.500 | 15.500 | 15.500 | 60 |",
        "No metal of any bank is over its bound.",
        "build/picture/kedcol_bank8.png",
        "the commit that signoff ran on",
    ] {
        assert!(banks.contains(part), "no {part:?} in\n{banks}");
    }
}

#[test]
fn each_rail_is_shown_at_its_worst_corner_in_either_order() {
    let drops = [rail_drop("VDD", "tt", 3, 0.5, 2.0), rail_drop("VDD", "ss_85", 3, 0.7, 2.8), rail_drop("VSS", "tt", 2, 0.9, 3.6), rail_drop("VSS", "ss_85", 3, 0.6, 2.4)];
    let mut reversed = drops.clone();
    reversed.reverse();
    for order in [&drops, &reversed] {
        let mut picked: Vec<(&str, &str, usize)> = results::worst_by_rail(order).iter().map(|d| (d.net.as_str(), d.corner.as_str(), d.column)).collect();
        picked.sort();
        assert_eq!(picked, [("VDD", "ss_85", 3), ("VSS", "tt", 2)], "{order:?}");
        assert_eq!(kedcol::rails::worst(order).map(|d| (d.net.as_str(), d.corner.as_str())), Some(("VSS", "tt")), "{order:?}");
    }
}

/// The worst rail over the banks: VDD of kedcol_bank4 or VSS of kedcol_bank16, each drop's rails in both orders.
#[test]
fn the_rail_that_drops_most_is_named_in_either_order() {
    for (four_mv, sixteen_mv, named) in [(0.31, 0.30, "VDD drops most in kedcol_bank4, 0.31 mV"), (0.30, 0.31, "VSS drops most in kedcol_bank16, 0.31 mV")] {
        for reversed in [false, true] {
            let order = |mut drops: Vec<RailDrop>| {
                if reversed {
                    drops.reverse();
                }
                drops
            };
            let banks = [
                bank_layout(4, 223_065, order(vec![rail_drop("VDD", "tt", 1, four_mv, 1.0), rail_drop("VSS", "tt", 1, 0.1, 1.0)]), [0; 6]),
                bank_layout(16, 823_065, order(vec![rail_drop("VDD", "tt", 7, 0.2, 1.0), rail_drop("VSS", "tt", 7, sixteen_mv, 1.0)]), [0; 6]),
            ];
            let text = results::bank_section(&banks, &Default::default(), "9cb252e").unwrap();
            assert!(text.contains(named), "reversed {reversed}: no {named:?} in\n{text}");
        }
    }
    let equal = [bank_layout(8, 423_065, vec![rail_drop("VDD", "ss_85", 3, 0.7, 2.8), rail_drop("VSS", "ss_85", 3, 0.7, 2.8)], [0; 6])];
    let text = results::bank_section(&equal, &Default::default(), "9cb252e").unwrap();
    assert!(text.contains("VDD and VSS drop most in kedcol_bank8, 0.70 mV at column 3 at ss_85"), "{text}");
}

#[test]
fn no_bank_a_bank_without_drops_or_a_bad_area_fails() {
    let figures = |area: f64| [("kedcol_bank8.area_um2".to_string(), area)].into_iter().collect();
    assert!(results::bank_section(&[], &Default::default(), "9cb252e").unwrap_err().contains("no bank to show"));
    let without = [bank_layout(8, 423_065, Vec::new(), [0; 6])];
    assert!(results::bank_section(&without, &Default::default(), "9cb252e").unwrap_err().contains("the tiler gives no drop of kedcol_bank8"));
    let banks = bank_layouts();
    assert!(results::bank_section(&banks, &figures(0.0), "9cb252e").unwrap_err().contains("kedcol_bank8.area_um2 = 0 is not a cell's area"));
    assert!(results::bank_section(&banks, &figures(1e-9), "9cb252e").is_ok());
}

#[test]
fn a_bank_metal_just_past_its_bound_is_named() {
    let bank = |met3: i128| bank_layout(16, 823_065, vec![rail_drop("VDD", "tt", 7, 2.5, 10.0)], [0, 0, 0, met3, 0, 0]);
    let text = results::bank_section(&[bank(600_000)], &Default::default(), "9cb252e").unwrap();
    assert!(text.contains("No metal of any bank is over its bound."), "{text}");
    let text = results::bank_section(&[bank(600_001)], &Default::default(), "9cb252e").unwrap();
    assert!(text.contains("met3 of kedcol_bank16 is over its bound."), "{text}");
}

/// The tiler's report of a bank whose GDS `write_gds` writes: 5.5 x 4.5 um.
fn tiled(columns: u32, source: &str) -> BankReport {
    let mut tiler = bank_layout(columns, 5_500, vec![rail_drop("VDD", "tt", 0, 0.1, 0.2)], [0; 6]).tiler;
    tiler.height_nm = 4_500;
    tiler.source = source.into();
    tiler
}

#[test]
fn a_banks_gds_must_be_there_and_have_the_tilers_outline() {
    let scratch = Scratch::new("bank-gds");
    let e = results::banks(&scratch.0, &[tiled(8, "designs/default.toml")]).unwrap_err();
    assert!(e.starts_with("no GDS of kedcol_bank8 at ") && e.ends_with("kedcol_bank8.gds: run make"), "{e}");

    write_gds(&scratch, "kedcol_bank8", (-500, 2_500));
    let banks = results::banks(&scratch.0, &[tiled(8, "designs/default.toml"), tiled(8, "again.toml")]).expect("the bank's GDS reads");
    assert_eq!(banks.len(), 1, "a bank that two designs build alike is shown once");
    assert_eq!((banks[0].outline.width_um, banks[0].outline.height_um), (5.5, 4.5));
    assert_eq!(banks[0].density.shares[1].covered_nm2, 5_000 * 3_000 + 1_000 * 2_000 - 500 * 500);

    let mut wider = tiled(8, "wider.toml");
    wider.width_nm = 5_510;
    let e = results::banks(&scratch.0, &[wider.clone()]).unwrap_err();
    assert!(e.contains("kedcol_bank8 is 5.5 x 4.5 um, and the tiler draws it 5.51 x 4.5 um at this commit: run make"), "{e}");
    let e = results::banks(&scratch.0, &[tiled(8, "designs/default.toml"), wider]).unwrap_err();
    assert!(e.contains("kedcol_bank8: designs/default.toml and wider.toml both build it, and differently"), "{e}");

    fs::write(scratch.file("kedcol_bank8.gds"), b"not a GDS").unwrap();
    let e = results::banks(&scratch.0, &[tiled(8, "designs/default.toml")]).unwrap_err();
    assert!(e.contains("kedcol_bank8.gds"), "{e}");
}

/// `kedcol results` on the fixture with `designs` and the built GDS in scratch/gds.
fn kedcol_results_on(scratch: &Scratch, report: &Path, designs: &[PathBuf]) -> Output {
    let gds = scratch.file("gds");
    let mut more: Vec<&std::ffi::OsStr> = vec!["--gds".as_ref(), gds.as_os_str()];
    more.extend(designs.iter().map(|d| d.as_os_str()));
    kedcol_results_args(scratch, report, &more)
}

#[test]
fn a_bank_whose_gds_is_missing_stops_kedcol_results_with_its_name() {
    let scratch = Scratch::new("bank-missing");
    let inputs = one_input(&scratch);
    let report = planted(&scratch, |r| r["inputs"] = inputs, |_| {});
    write_gds(&scratch, "kedcol_bank8", (0, 0));
    fs::create_dir_all(scratch.file("gds")).unwrap();
    fs::rename(scratch.file("kedcol_bank8.gds"), scratch.file("gds/kedcol_bank8.gds")).unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let run = kedcol_results_on(&scratch, &report, &[root.join("designs/default.toml"), common::case("pass_columns_4.toml")]);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(1), "exit status {:?}, stderr: {stderr}", run.status);
    assert_eq!(stderr.lines().count(), 1, "stderr must be one line: {stderr:?}");
    assert!(stderr.starts_with("kedcol results: no GDS of kedcol_bank4 at ") && stderr.contains("gds/kedcol_bank4.gds"), "{stderr}");
    assert!(!scratch.file("doc/results.md").exists(), "a refused run wrote the results");

    // With no design given, the Makefile's DESIGNS
    let run = kedcol_results_on(&scratch, &report, &[]);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(1), "exit status {:?}, stderr: {stderr}", run.status);
    assert!(stderr.contains("cannot read Makefile") && stderr.contains("give the design files"), "{stderr}");
}

#[test]
fn the_makefiles_designs_are_read_once_and_a_garbled_list_fails() {
    let makefile = read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("Makefile"));
    let designs = kedcol::build::makefile_designs(&makefile, "Makefile").expect("the Makefile's DESIGNS");
    assert_eq!(designs, ["designs/default.toml", "tests/cases/pass_columns_4.toml", "tests/cases/pass_columns_16.toml"].map(PathBuf::from));

    let list = |text: &str| kedcol::build::makefile_designs(text, "Makefile");
    assert_eq!(list("all: views\nDESIGNS := a.toml \\\n\tb.toml\nCELLS := x\n"), Ok(["a.toml", "b.toml"].map(PathBuf::from).to_vec()));
    assert!(list("all: views\n").unwrap_err().contains("has no line DESIGNS :="));
    assert!(list("DESIGNS := \n").unwrap_err().contains("the DESIGNS list is empty"));
    assert!(list("DESIGNS := a.toml \\").unwrap_err().contains("ends in a continued line"));
    assert!(list("DESIGNS := $(wildcard designs/*.toml)\n").unwrap_err().contains("which only make can expand"));
    assert!(list("DESIGNS := a.toml\nDESIGNS += b.toml\n").unwrap_err().contains("sets DESIGNS 2 times"));
}
