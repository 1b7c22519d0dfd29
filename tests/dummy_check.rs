//! The dummy check on the real matched rows, on copies with an end dummy removed or cut from its rail, and on
//! hand-made rows and files it must refuse.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsStrans, GdsStruct, GdsStructRef};
use kedcol::describe::{self, Cell, Kind, Placement};
use kedcol::dummy_check;
use kedcol::layout::geometry::{Drawing, Placed, Rect};
use kedcol::layout::{floorplan, row};
use kedcol::views::gds;
use kedcol::tech;

mod common;
use common::Scratch;

fn matched_cells() -> Vec<Cell> {
    let design = kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).expect("the default design");
    let table = kedcol::fit::embedded().expect("the committed fit");
    let cells = kedcol::build::cells(&design, &table).expect("the design sizes");
    cells.into_iter().filter(|c| matches!(c.placement, Placement::MatchedRow { .. })).collect()
}

fn layout_of(name: &str) -> floorplan::Layout {
    let cell = matched_cells().into_iter().find(|c| c.name == name).expect("a matched cell of that name");
    floorplan::draw(&tech::sky130(), &cell).expect("the cell draws")
}

fn row_name(layout: &floorplan::Layout) -> String {
    layout.cells.keys().find(|n| n.starts_with(row::MATCHED_PREFIX)).expect("a matched row").clone()
}

/// The poly stripes of the row, left to right.
fn gates(layout: &floorplan::Layout) -> Vec<Rect> {
    let mut polys: Vec<Rect> = layout.cells[&row_name(layout)].shapes.iter().filter(|(l, _)| *l == tech::POLY).map(|(_, r)| *r).collect();
    polys.sort_by_key(|r| r.x0);
    polys
}

fn within(r: &Rect, span: &Rect) -> bool {
    r.x0 >= span.x0 && r.x1 <= span.x1
}

/// Removes a finger: its poly and the contacts, li1 and met1 on it, and its stripe to the ring's strap.
fn drop_finger(layout: &mut floorplan::Layout, k: usize) {
    let gate = gates(layout)[k];
    let name = row_name(layout);
    layout.cells.get_mut(&name).unwrap().shapes.retain(|(_, r)| !within(r, &gate));
    let top = layout.top.clone();
    layout.cells.get_mut(&top).unwrap().shapes.retain(|(_, r)| !within(r, &gate));
}

/// Cuts a finger's gate from the ring's strap: its met1 stripe in the top cell goes.
fn cut_gate(layout: &mut floorplan::Layout, k: usize) {
    let gate = gates(layout)[k];
    let top = layout.top.clone();
    let shapes = &mut layout.cells.get_mut(&top).unwrap().shapes;
    let before = shapes.len();
    shapes.retain(|(l, r)| !(*l == tech::MET1 && within(r, &gate)));
    assert_eq!(shapes.len(), before - 1, "one stripe joins the gate to the strap");
}

/// Cuts the column beside a finger, on its left or right, from the ring's strap.
fn cut_side(layout: &mut floorplan::Layout, k: usize, right: bool) {
    let gate = gates(layout)[k];
    let top = layout.top.clone();
    let shapes = &mut layout.cells.get_mut(&top).unwrap().shapes;
    let beside = (0..shapes.len())
        .filter(|&n| shapes[n].0 == tech::MET1 && if right { shapes[n].1.x0 >= gate.x1 } else { shapes[n].1.x1 <= gate.x0 })
        .min_by_key(|&n| if right { shapes[n].1.x0 - gate.x1 } else { gate.x0 - shapes[n].1.x1 })
        .expect("a column stripe beside the finger");
    shapes.remove(beside);
}

fn write(layout: &floorplan::Layout, dir: &Scratch) -> PathBuf {
    let path = dir.file(&format!("{}.gds", layout.top));
    gds::write(&layout.top, &layout.cells, &path).expect("the GDS is written");
    path
}

fn findings(path: &Path) -> Vec<String> {
    let report = dummy_check::check_file(path).expect("the file is checked");
    assert_eq!(report.rows.len(), 1, "one matched row in {}", path.display());
    report.findings.iter().map(|f| f.to_string()).collect()
}

const REAL: [(&str, &str); 4] = [("kedcol_pair_n", "pair"), ("kedcol_pair_p", "load"), ("kedcol_mirror", "mirror"), ("kedcol_bias_row", "bias")];

#[test]
fn real_rows_have_a_dummy_at_both_ends() {
    let tmp = Scratch::new("real");
    for (cell, row) in REAL {
        let layout = layout_of(cell);
        let report = dummy_check::check_file(&write(&layout, &tmp)).expect("the file is checked");
        assert_eq!(report.findings, vec![], "{cell}");
        assert_eq!(report.rows.len(), 1);
        assert_eq!((report.rows[0].cell.as_str(), report.rows[0].row.as_str()), (cell, row));
        assert_eq!(report.rows[0].fingers, gates(&layout).len());
    }
    // The unit cells hold no matched row.
    for cell in describe::unit_cells(matched_cells()[0].unit) {
        let layout = floorplan::draw(&tech::sky130(), &cell).expect("the cell draws");
        assert_eq!(dummy_check::check_file(&write(&layout, &tmp)).expect("the file is checked").rows, vec![]);
    }
}

#[test]
fn a_missing_dummy_at_either_end_fails() {
    let tmp = Scratch::new("missing");
    for (cell, row) in REAL {
        for (end, right) in [("left", false), ("right", true)] {
            let mut layout = layout_of(cell);
            let last = gates(&layout).len() - 1;
            drop_finger(&mut layout, if right { last } else { 0 });
            let found = findings(&write(&layout, &tmp));
            assert_eq!(found.len(), 1, "{cell} {end}: {found:?}");
            let head = format!("{cell}: matched row {row} lacks a dummy at its {end} end (finger at (");
            assert!(found[0].starts_with(&head) && found[0].contains("its gate") && found[0].contains("not on the rail)"), "{}", found[0]);
        }
    }
}

#[test]
fn a_dummy_gate_off_the_rail_is_no_dummy() {
    let tmp = Scratch::new("gate");
    let mut layout = layout_of("kedcol_pair_n");
    cut_gate(&mut layout, 0);
    let found = findings(&write(&layout, &tmp));
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with("kedcol_pair_n: matched row pair lacks a dummy at its left end (") && found[0].ends_with(": its gate is not on the rail)"), "{}", found[0]);

    // Cut from the strap and joined on met1 to the stripes of the next column and gate, its gate is on their nets.
    let [_, next] = [gates(&layout)[0], gates(&layout)[1]];
    let name = row_name(&layout);
    let pad = layout.cells[&name].shapes.iter().find(|(l, r)| *l == tech::MET1 && within(r, &gates(&layout)[0])).expect("the gate's pad").1;
    layout.cells.get_mut(&name).unwrap().rect(tech::MET1, Rect::new(pad.x0, pad.y0, next.x1, pad.y1));
    let found = findings(&write(&layout, &tmp));
    assert!(found.len() == 1 && found[0].ends_with(": its gate is not on the rail)"), "{found:?}");
}

#[test]
fn a_dummy_side_off_the_rail_is_no_dummy() {
    let tmp = Scratch::new("side");
    let mut layout = layout_of("kedcol_pair_n");
    cut_side(&mut layout, 0, false);
    assert_eq!(findings(&write(&layout, &tmp)).len(), 1);
    assert!(findings(&write(&layout, &tmp))[0].ends_with(": its left side is not on the rail)"));

    let mut layout = layout_of("kedcol_mirror");
    let last = gates(&layout).len() - 1;
    cut_side(&mut layout, last, true);
    let found = findings(&write(&layout, &tmp));
    assert!(found.len() == 1 && found[0].contains(" at its right end (") && found[0].ends_with(": its right side is not on the rail)"), "{found:?}");
}


#[test]
fn a_row_without_its_ring_has_no_rail() {
    let tmp = Scratch::new("no-ring");
    let mut layout = layout_of("kedcol_bias_row");
    let top = layout.top.clone();
    layout.cells.get_mut(&top).unwrap().placed.retain(|p| !p.cell.starts_with("kedcol_ring_"));
    let found = findings(&write(&layout, &tmp));
    assert_eq!(found.len(), 2, "{found:?}");
    assert!(found.iter().all(|f| f.ends_with(" are not on the rail; no p+ tap lies within 2.000 um of the row)")), "{found:?}");
}

#[test]
fn a_row_of_one_finger_lacks_its_other_dummy() {
    let tmp = Scratch::new("one");
    let mut layout = layout_of("kedcol_pair_n");
    for k in (1..gates(&layout).len()).rev() {
        drop_finger(&mut layout, k);
    }
    assert_eq!(findings(&write(&layout, &tmp)), vec!["kedcol_pair_n: matched row pair lacks a dummy at its right end (the row has one finger only, at its other end)".to_string()]);
}

#[test]
fn a_rail_reached_only_beyond_the_window_is_no_rail() {
    let tmp = Scratch::new("window");
    let rules = tech::sky130();
    let cell = matched_cells().into_iter().find(|c| c.name == "kedcol_pair_n").expect("the pair");
    let Placement::MatchedRow { row: name, ring_net, order } = &cell.placement else { unreachable!() };
    let fingers = row::matched_fingers(&cell.devices, *order, ring_net).expect("the fingers");
    let drawn = row::bused_row(&rules, Kind::Nfet, cell.unit, &format!("{}{name}", row::MATCHED_PREFIX), &fingers, ring_net, &[]).expect("the row");
    let row_box = drawn.drawing.extent(&tech::LAYERS).expect("the row's box");
    // A diffusion `grow` beyond the row's box, seen by the ring only, sets the tap's inner edge 370 nm beyond it and
    // the inner edge of the tap's contacts 490 nm beyond it; the strap still reaches in to the row's met1. The
    // window's edge then cuts the contacts 5 nm from their edge, or meets their edge.
    for (grow, passes) in [(dummy_check::MARGIN_NM - 495, true), (dummy_check::MARGIN_NM - 490, false)] {
        let phantom = (tech::DIFF, row_box.grow(grow));
        let mut pushed = drawn.clone();
        pushed.drawing.shapes.push(phantom);
        let mut top = Drawing::new("far_ring");
        let mut cells = BTreeMap::new();
        floorplan::ring_row(&rules, Kind::Nfet, &pushed, &mut top, &mut cells);
        cells.get_mut(&drawn.drawing.name).expect("the row").shapes.retain(|s| *s != phantom);
        cells.insert(top.name.clone(), top);
        let layout = floorplan::Layout { top: "far_ring".into(), cells };
        let found = findings(&write(&layout, &tmp));
        if passes {
            assert_eq!(found, Vec::<String>::new());
        } else {
            assert_eq!(found.len(), 2, "{found:?}");
            assert!(found.iter().all(|f| f.ends_with(": its gate, its left side and its right side are not on the rail)")), "{found:?}");
        }
    }
}

#[test]
fn a_turned_row_is_judged_along_its_long_side() {
    let tmp = Scratch::new("turned");
    let mut layout = layout_of("kedcol_pair_n");
    drop_finger(&mut layout, 0);
    let mut lib = gds::library(&layout.top, &layout.cells).expect("the library");
    let mut turned = GdsStruct::new("turned");
    let quarter = GdsStrans { angle: Some(90.0), ..Default::default() };
    turned.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: layout.top.clone(), strans: Some(quarter), ..Default::default() }));
    lib.structs.push(turned);
    let path = tmp.file("turned.gds");
    lib.save(&path).expect("the GDS is written");
    assert_eq!(
        findings(&path),
        vec!["turned: matched row pair lacks a dummy at its bottom end (finger at (-2.000, 2.155)-(0.000, 3.155) um: its gate, its bottom side and its top side are not on the rail)".to_string()]
    );
}

fn refused(path: &Path, words: &str) {
    match dummy_check::check_file(path) {
        Ok(report) => panic!("{} was checked: {report:?}", path.display()),
        Err(e) => assert!(e.contains(words), "{}: {e}", path.display()),
    }
}

#[test]
fn what_the_check_cannot_decide_is_an_error() {
    let tmp = Scratch::new("refused");
    refused(&tmp.file("nothing_here.gds"), "cannot read");
    let garbled = tmp.file("garbled.gds");
    std::fs::write(&garbled, b"not a gds file").expect("written");
    refused(&garbled, "not a readable GDS file");
    let whole = std::fs::read(write(&layout_of("kedcol_mirror"), &tmp)).expect("read back");
    let truncated = tmp.file("truncated.gds");
    std::fs::write(&truncated, &whole[..whole.len() / 2]).expect("written");
    refused(&truncated, "not a readable GDS file");

    // A matched row with diffusion and metal but no poly over the diffusion
    let mut bare = Drawing::new(format!("{}bare", row::MATCHED_PREFIX));
    bare.rect(tech::DIFF, Rect::new(0, 0, 4000, 2000));
    bare.rect(tech::MET1, Rect::new(0, 0, 4000, 500));
    let mut top = Drawing::new("bare_top");
    top.placed.push(Placed { cell: bare.name.clone(), dx: 0, dy: 0 });
    let cells = BTreeMap::from([(bare.name.clone(), bare), (top.name.clone(), top)]);
    refused(&write(&floorplan::Layout { top: "bare_top".into(), cells }, &tmp), "matched row bare at (0.000, 0.000)-(4.000, 2.000) um has no finger");

    // Two copies of the pair's row in one matched row, one above the other: its end fingers stand side by side.
    let mut layout = layout_of("kedcol_pair_n");
    let mut stack = Drawing::new(format!("{}stack", row::MATCHED_PREFIX));
    for dy in [0, 6_000] {
        stack.placed.push(Placed { cell: row_name(&layout), dx: 0, dy });
    }
    let mut top = Drawing::new("stacked");
    top.placed.push(Placed { cell: stack.name.clone(), dx: 0, dy: 0 });
    layout.cells.insert(stack.name.clone(), stack);
    layout.cells.insert(top.name.clone(), top);
    layout.top = "stacked".into();
    refused(&write(&layout, &tmp), "stand side by side at its left end");
}

fn run(args: &[&Path]) -> (i32, Vec<String>, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_kedcol")).arg("check").args(args).output().expect("kedcol runs");
    let stdout = String::from_utf8_lossy(&out.stdout).lines().map(String::from).collect();
    (out.status.code().unwrap_or(-1), stdout, String::from_utf8_lossy(&out.stderr).into_owned())
}

#[test]
fn command_line_prints_both_checks() {
    let tmp = Scratch::new("cli");
    let files: Vec<PathBuf> = REAL.iter().map(|(cell, _)| write(&layout_of(cell), &tmp)).collect();
    let refs: Vec<&Path> = files.iter().map(PathBuf::as_path).collect();
    let (code, stdout, stderr) = run(&refs);
    assert_eq!(code, 0, "{stdout:?} {stderr}");
    assert_eq!(stdout[1..], ["kedcol check: 4 files, 4 matched rows, each with a dummy at both ends".to_string()]);

    let mut layout = layout_of("kedcol_mirror");
    drop_finger(&mut layout, 0);
    let gone = Scratch::new("cli-gone");
    let (code, stdout, _) = run(&[refs[0], &write(&layout, &gone)]);
    assert_eq!(code, 1, "{stdout:?}");
    assert!(stdout[0].starts_with("kedcol_mirror: matched row mirror lacks a dummy at its left end"), "{stdout:?}");
    assert_eq!(stdout.last().map(String::as_str), Some("kedcol check: 2 files, 1 of 2 matched rows without a dummy at both ends"));
}
