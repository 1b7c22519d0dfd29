//! The integer-ratio test on the default design, and on descriptions and `.op` outputs broken one way at a time.

use std::process::Command;

use kedcol::describe::{self, Cell};
use kedcol::describe::Counts;
use kedcol::sizing;
use kedcol::{config, fit, ratio, spec};

mod common;
use common::Scratch;

const KEDCOL: &str = env!("CARGO_BIN_EXE_kedcol");

fn sized() -> (Vec<Cell>, Counts) {
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    let sizing = sizing::size(&design, &fit::embedded().expect("the committed fit reads"), &spec::embedded().expect("the specification reads"))
        .expect("the default design sizes");
    (describe::sized_cells(design.unit, &sizing.counts), sizing.counts)
}

/// The cells with one device's parallel count changed.
fn with_count(cells: &[Cell], cell: &str, device: &str, count: u32) -> Vec<Cell> {
    let mut changed = cells.to_vec();
    let target = changed.iter_mut().find(|c| c.name == cell).expect("the cell");
    target.devices.iter_mut().find(|d| d.name == device).expect("the device").parallel = count;
    changed
}

fn findings(cells: &[Cell], counts: &Counts) -> Vec<String> {
    ratio::check_description(cells, counts).expect("the description reads")
}

#[test]
fn default_description_holds_every_ratio() {
    let (cells, counts) = sized();
    assert_eq!(findings(&cells, &counts), Vec::<String>::new());
    // The balance holds in the sizing's own counts.
    assert_eq!(counts.second * counts.tail, 2 * counts.sink * counts.load);
}

#[test]
fn tail_one_unit_off_fails_both_ways() {
    let (cells, counts) = sized();
    for tail in [counts.tail - 1, counts.tail + 1] {
        let found = findings(&with_count(&cells, "kedcol_core", "M5", tail), &counts);
        let named = format!("M5 against MB2: {tail}:{} in the description, {}:{} in the sizing", counts.reference, counts.tail, counts.reference);
        assert!(found.iter().any(|f| f == &named), "M5 = {tail}: {found:?} lacks {named:?}");
        assert!(found.iter().any(|f| f.contains("not balanced")), "M5 = {tail}: the balance was not questioned: {found:?}");
    }
}

#[test]
fn sink_and_stack_one_unit_off_fail_both_ways() {
    let (cells, counts) = sized();
    for (cell, device, sized, against) in [
        ("kedcol_core", "M7", counts.sink, "MB2"),
        ("kedcol_bias", "MB5", counts.zsink, "MB2"),
        ("kedcol_bias", "MB3", counts.replica, "M6"),
        ("kedcol_core", "MZ", counts.nulling, "MB4"),
    ] {
        for count in [sized - 1, sized + 1] {
            let found = findings(&with_count(&cells, cell, device, count), &counts);
            assert!(found.iter().any(|f| f.starts_with(&format!("{device} against {against}: {count}:"))), "{device} = {count}: {found:?}");
        }
    }
}

#[test]
fn pair_of_two_or_three_fails() {
    let (cells, counts) = sized();
    for count in [2, 3] {
        let both = with_count(&with_count(&cells, "kedcol_core", "M1", count), "kedcol_core", "M2", count);
        let found = findings(&both, &counts);
        assert!(found.iter().any(|f| f.starts_with(&format!("M1: {count} units"))), "M1/M2 = {count}: {found:?}");
        assert!(found.iter().any(|f| f.starts_with(&format!("M2: {count} units"))), "M1/M2 = {count}: {found:?}");
        let loads = with_count(&with_count(&cells, "kedcol_core", "M3", count), "kedcol_core", "M4", count);
        let found = findings(&loads, &counts);
        assert!(found.iter().any(|f| f.starts_with(&format!("M3: {count} units"))), "M3/M4 = {count}: {found:?}");
    }
}

#[test]
fn unequal_halves_fail() {
    let (cells, counts) = sized();
    let found = findings(&with_count(&cells, "kedcol_core", "M2", counts.pair + 2), &counts);
    assert!(found.iter().any(|f| f.contains("M1/M2") && f.contains("differ")), "{found:?}");
}

#[test]
fn missing_or_garbled_description_fails() {
    let (cells, counts) = sized();
    let without_core: Vec<Cell> = cells.iter().filter(|c| c.name != "kedcol_core").cloned().collect();
    let err = ratio::check_description(&without_core, &counts).expect_err("a missing core was read");
    assert!(err.contains("kedcol_core"), "{err}");

    let mut no_tail = cells.clone();
    no_tail.iter_mut().find(|c| c.name == "kedcol_core").unwrap().devices.retain(|d| d.name != "M5");
    let err = ratio::check_description(&no_tail, &counts).expect_err("a missing M5 was read");
    assert!(err.contains("M5"), "{err}");

    let mut series = cells.clone();
    series.iter_mut().find(|c| c.name == "kedcol_bias").unwrap().devices.iter_mut().find(|d| d.name == "MB2").unwrap().series = 2;
    let err = ratio::check_description(&series, &counts).expect_err("MB2 in series was read as a mirror");
    assert!(err.contains("MB2"), "{err}");

    let mut wrong_kind = cells.clone();
    wrong_kind.iter_mut().find(|c| c.name == "kedcol_core").unwrap().devices.iter_mut().find(|d| d.name == "M6").unwrap().kind = describe::Kind::Nfet;
    let err = ratio::check_description(&wrong_kind, &counts).expect_err("an NMOS M6 was read");
    assert!(err.contains("M6"), "{err}");
}

/// A `.op` output whose currents follow the counts exactly.
fn exact_op(cells: &[Cell]) -> String {
    let count = |cell: &str, device: &str| describe::find(cells, cell).unwrap().device(device).unwrap().parallel as f64;
    let unit = 2.5e-6;
    let mb2 = count("kedcol_bias", "MB2") * unit;
    let m7 = count("kedcol_core", "M7") * unit;
    let m5 = count("kedcol_core", "M5") * unit;
    let m6_density = m7 / count("kedcol_core", "M6");
    [
        ("m5_id", m5),
        ("mb2_id", mb2),
        ("m7_id", m7),
        ("mb5_id", count("kedcol_bias", "MB5") * unit),
        ("mb3_id", count("kedcol_bias", "MB3") * m6_density),
        ("m6_id", -m7),
        ("m4_id", -count("kedcol_core", "M4") * m6_density),
    ]
    .iter()
    .map(|(name, value)| format!("{name} = {value:e}\n"))
    .collect()
}

#[test]
fn op_at_count_ratios_passes_and_past_ten_percent_fails() {
    let (cells, _) = sized();
    let exact = exact_op(&cells);
    assert_eq!(ratio::check_op(&cells, &exact).expect("the output reads"), Vec::<String>::new());
    let m5 = |text: &str, factor: f64| {
        text.lines()
            .map(|l| match l.strip_prefix("m5_id = ") {
                Some(v) => format!("m5_id = {:e}\n", v.parse::<f64>().unwrap() * factor),
                None => format!("{l}\n"),
            })
            .collect::<String>()
    };
    for factor in [1.09, 0.91] {
        assert_eq!(ratio::check_op(&cells, &m5(&exact, factor)).expect("the output reads"), Vec::<String>::new(), "M5 x {factor}");
    }
    for factor in [1.11, 0.89] {
        let found = ratio::check_op(&cells, &m5(&exact, factor)).expect("the output reads");
        assert!(found.iter().any(|f| f.starts_with("M5 against MB2: current ratio")), "M5 x {factor}: {found:?}");
    }
}

#[test]
fn missing_or_garbled_op_fails() {
    let (cells, _) = sized();
    let exact = exact_op(&cells);
    let missing: String = exact.lines().filter(|l| !l.starts_with("mb3_id")).map(|l| format!("{l}\n")).collect();
    let err = ratio::check_op(&cells, &missing).expect_err("a missing current was read");
    assert!(err.contains("mb3_id"), "{err}");
    for garbled in ["mb3_id = 2.5x-06", "mb3_id = nan", "mb3_id ="] {
        let text: String = exact.lines().map(|l| if l.starts_with("mb3_id") { format!("{garbled}\n") } else { format!("{l}\n") }).collect();
        let err = ratio::check_op(&cells, &text).expect_err(&format!("{garbled:?} was read"));
        assert!(err.contains("garbled"), "{err}");
    }
    assert!(ratio::check_op(&cells, "").is_err(), "an empty output was read");
}

#[test]
fn ratios_command_passes_on_the_default_design() {
    let scratch = Scratch::new("ratios");
    let run = Command::new(KEDCOL).current_dir(&scratch.0).args(["ratios", "--run", "op"]).output().expect("kedcol runs");
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "kedcol ratios failed ({:?}): {stdout}{}", run.status, String::from_utf8_lossy(&run.stderr));
    assert!(stdout.contains("every mirror at the sizing's count ratio"), "{stdout}");
}
