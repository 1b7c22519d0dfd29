//! The ring check on GDS written at test time: the real cells, hand-made rings with faults, references,
//! unreadable files and the command line's exit codes.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsUnits};
use kedcol::check::{self, Mos};
use kedcol::describe;
use kedcol::layout::geometry::{ring, Drawing, Placed, Rect};
use kedcol::layout::floorplan;
use kedcol::views::gds;
use kedcol::tech::{self, Layer};

mod common;
use common::Scratch;

fn unit() -> kedcol::config::Unit {
    kedcol::config::parse(kedcol::config::DEFAULT, kedcol::config::DEFAULT_NAME).expect("the default design").unit
}

/// Every real cell's layout, by cell name.
fn real_layouts() -> Vec<floorplan::Layout> {
    let rules = tech::sky130();
    describe::unit_cells(unit()).iter().map(|cell| floorplan::draw(&rules, cell).expect("the cell draws")).collect()
}

fn write_layout(layout: &floorplan::Layout, path: &Path) {
    gds::write(&layout.top, &layout.cells, path).expect("the GDS is written");
}

fn write_one(drawing: Drawing, path: &Path) {
    let top = drawing.name.clone();
    let cells = BTreeMap::from([(top.clone(), drawing)]);
    gds::write(&top, &cells, path).expect("the GDS is written");
}

/// An NMOS: diffusion crossed by one poly gate, in its n+ implant.
fn nmos(d: &mut Drawing, diff: Rect) {
    d.rect(tech::DIFF, diff);
    d.rect(tech::POLY, Rect::new(diff.center().0 - 250, diff.y0 - 130, diff.center().0 + 250, diff.y1 + 130));
    d.rect(tech::NSDM, diff.grow(125));
}

/// A PMOS: diffusion crossed by one poly gate, in its p+ implant and its own n-well.
fn pmos(d: &mut Drawing, diff: Rect) {
    d.rect(tech::DIFF, diff);
    d.rect(tech::POLY, Rect::new(diff.center().0 - 250, diff.y0 - 130, diff.center().0 + 250, diff.y1 + 130));
    d.rect(tech::PSDM, diff.grow(125));
    d.rect(tech::NWELL, diff.grow(330));
}

const TAP_W: i64 = 410;

/// The tap's four sides and the implant's ring; `tap_sides` lets a test cut a side.
fn tap_ring(d: &mut Drawing, outer: Rect, implant: Layer, tap_sides: impl Fn([Rect; 4]) -> Vec<Rect>) {
    for side in tap_sides(ring(outer, TAP_W)) {
        d.rect(tech::TAP, side);
    }
    for side in ring(outer.grow(125), TAP_W + 250) {
        d.rect(implant, side);
    }
}

fn p_ring(d: &mut Drawing, outer: Rect) {
    tap_ring(d, outer, tech::PSDM, |sides| sides.to_vec());
}

/// An n+ ring in a ring of n-well, so that the well does not reach the ringed diffusion.
fn n_ring(d: &mut Drawing, outer: Rect) {
    tap_ring(d, outer, tech::NSDM, |sides| sides.to_vec());
    for side in ring(outer.grow(330), TAP_W + 660) {
        d.rect(tech::NWELL, side);
    }
}

const DIFF_BOX: Rect = Rect { x0: 0, y0: 0, x1: 2000, y1: 1000 };
const RING_BOX: Rect = Rect { x0: -1500, y0: -1500, x1: 3500, y1: 2500 };

/// Splits one side of a ring with a gap of `gap` across it, at the side's middle.
fn cut(side: Rect, gap: i64) -> [Rect; 2] {
    if side.width() >= side.height() {
        let mid = side.center().0;
        [Rect::new(side.x0, side.y0, mid, side.y1), Rect::new(mid + gap, side.y0, side.x1, side.y1)]
    } else {
        let mid = side.center().1;
        [Rect::new(side.x0, side.y0, side.x1, mid), Rect::new(side.x0, mid + gap, side.x1, side.y1)]
    }
}

fn findings(path: &Path) -> Vec<String> {
    let report = check::check_file(path).expect("the file is checked");
    assert!(!report.transistors.is_empty(), "a transistor is found in {}", path.display());
    report.findings.iter().map(|f| f.to_string()).collect()
}

#[test]
fn real_cells_are_inside_closed_rings_of_their_type() {
    let tmp = Scratch::new("real");
    for layout in real_layouts() {
        let path = tmp.file(&format!("{}.gds", layout.top));
        write_layout(&layout, &path);
        let report = check::check_file(&path).expect("the file is checked");
        assert!(report.passed(), "{:?}", report.findings);
        assert_eq!(report.cells, vec![layout.top.clone()]);
        let want = if layout.top.ends_with("_n") { Mos::Nmos } else { Mos::Pmos };
        // Each cell holds two devices, each one diffusion.
        assert_eq!(report.transistors.len(), 2, "{}", layout.top);
        assert!(report.transistors.iter().all(|t| t.mos == want && t.enclosed && t.cell == layout.top));
    }
}

#[test]
fn real_ring_with_a_one_step_gap_in_any_side_fails() {
    let tmp = Scratch::new("real-gap");
    let grid = tech::sky130().grid;
    for layout in real_layouts() {
        let ring_name = layout.cells.keys().find(|n| n.starts_with("kedcol_ring_")).expect("a ring cell").clone();
        let want = if layout.top.ends_with("_n") { "p+ tap ring" } else { "n+ tap ring" };
        for side in 0..4 {
            let mut cut_layout = floorplan::Layout { top: layout.top.clone(), cells: layout.cells.clone() };
            let ring_cell = cut_layout.cells.get_mut(&ring_name).expect("the ring cell");
            let taps: Vec<usize> = (0..ring_cell.shapes.len()).filter(|&k| ring_cell.shapes[k].0 == tech::TAP).collect();
            assert_eq!(taps.len(), 4, "the ring's tap is four sides");
            let (_, whole) = ring_cell.shapes.remove(taps[side]);
            for part in cut(whole, grid) {
                ring_cell.rect(tech::TAP, part);
            }
            let path = tmp.file(&format!("{}-{side}.gds", layout.top));
            write_layout(&cut_layout, &path);
            let found = findings(&path);
            assert_eq!(found.len(), 2, "both devices open through side {side} of {}: {found:?}", layout.top);
            for line in &found {
                assert!(line.starts_with(&format!("{}: ", layout.top)), "{line}");
                assert!(line.contains(" um is not inside a closed ") && line.contains(want), "{line}");
            }
        }
    }
}

#[test]
fn hand_made_closed_ring_passes() {
    let tmp = Scratch::new("closed");
    let mut d = Drawing::new("ringed_n");
    nmos(&mut d, DIFF_BOX);
    p_ring(&mut d, RING_BOX);
    let path = tmp.file("ringed_n.gds");
    write_one(d, &path);
    assert_eq!(findings(&path), Vec::<String>::new());

    // One n-well under the ring and the PMOS, so that the ring ties the PMOS's own well.
    let mut d = Drawing::new("ringed_p");
    pmos(&mut d, DIFF_BOX);
    tap_ring(&mut d, RING_BOX, tech::NSDM, |sides| sides.to_vec());
    d.rect(tech::NWELL, RING_BOX.grow(330));
    let path = tmp.file("ringed_p.gds");
    write_one(d, &path);
    let report = check::check_file(&path).expect("the file is checked");
    assert!(report.passed(), "{:?}", report.findings);
    assert_eq!(report.transistors[0].mos, Mos::Pmos);

    // The ring's n-well is not the PMOS's own, which that ring leaves untied.
    let mut d = Drawing::new("apart_p");
    pmos(&mut d, DIFF_BOX);
    n_ring(&mut d, RING_BOX);
    let path = tmp.file("apart_p.gds");
    write_one(d, &path);
    assert_eq!(
        findings(&path),
        vec!["apart_p: PMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed n+ tap ring; an n+ tap ring in another n-well surrounds it".to_string()]
    );
}

#[test]
fn pmos_well_joined_to_the_ring_well_passes() {
    let tmp = Scratch::new("bridge");
    let mut d = Drawing::new("bridged_p");
    pmos(&mut d, DIFF_BOX);
    n_ring(&mut d, RING_BOX);
    // The PMOS's well runs to -330 and the ring's well from -760 inward: a strip of n-well joins them.
    d.rect(tech::NWELL, Rect::new(-800, 400, -300, 600));
    let path = tmp.file("bridged_p.gds");
    write_one(d, &path);
    assert_eq!(findings(&path), Vec::<String>::new());
}

#[test]
fn pmos_partly_outside_n_well_fails() {
    let tmp = Scratch::new("half-well");
    let mut d = Drawing::new("half_p");
    d.rect(tech::DIFF, DIFF_BOX);
    d.rect(tech::POLY, Rect::new(750, -130, 1250, 1130));
    d.rect(tech::PSDM, DIFF_BOX.grow(125));
    n_ring(&mut d, RING_BOX);
    // One well with the ring's, over the left half of the diffusion only.
    d.rect(tech::NWELL, Rect::new(-800, -330, 1000, 1330));
    let path = tmp.file("half_p.gds");
    write_one(d, &path);
    assert_eq!(
        findings(&path),
        vec!["half_p: PMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed n+ tap ring; it does not lie in one n-well".to_string()]
    );
}

#[test]
fn ring_tap_over_the_diffusion_under_both_implants_fails() {
    let tmp = Scratch::new("overlap");
    let mut d = Drawing::new("overlap_n");
    nmos(&mut d, DIFF_BOX);
    // The left side of the tap reaches 110 nm into the diffusion, where the diffusion's n+ implant meets the
    // tap's p+ implant; the tap's outer 175 nm stays p+ and keeps the ring closed.
    p_ring(&mut d, Rect::new(-300, RING_BOX.y0, RING_BOX.x1, RING_BOX.y1));
    let path = tmp.file("overlap_n.gds");
    write_one(d, &path);
    assert_eq!(
        findings(&path),
        vec!["overlap_n: NMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed p+ tap ring; it overlaps tap of neither type".to_string()]
    );
}

#[test]
fn one_grid_step_gap_fails_with_place_and_ring_type() {
    let tmp = Scratch::new("gap");
    let grid = tech::sky130().grid;
    let mut d = Drawing::new("gap_n");
    nmos(&mut d, DIFF_BOX);
    tap_ring(&mut d, RING_BOX, tech::PSDM, |[b, t, l, r]| {
        let [b0, b1] = cut(b, grid);
        vec![b0, b1, t, l, r]
    });
    let path = tmp.file("gap_n.gds");
    write_one(d, &path);
    assert_eq!(findings(&path), vec!["gap_n: NMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed p+ tap ring".to_string()]);
}

#[test]
fn a_gap_in_the_tap_implant_opens_the_ring() {
    let tmp = Scratch::new("implant-gap");
    let mut d = Drawing::new("implant_gap_n");
    nmos(&mut d, DIFF_BOX);
    for side in ring(RING_BOX, TAP_W) {
        d.rect(tech::TAP, side);
    }
    let [b, t, l, r] = ring(RING_BOX.grow(125), TAP_W + 250);
    for side in cut(l, tech::sky130().grid).into_iter().chain([b, t, r]) {
        d.rect(tech::PSDM, side);
    }
    let path = tmp.file("implant_gap_n.gds");
    write_one(d, &path);
    let found = findings(&path);
    assert_eq!(found.len(), 1);
    assert!(found[0].contains("is not inside a closed p+ tap ring"), "{}", found[0]);
}

#[test]
fn ring_of_the_wrong_type_fails_and_says_so() {
    let tmp = Scratch::new("wrong");
    let mut d = Drawing::new("wrong_n");
    nmos(&mut d, DIFF_BOX);
    n_ring(&mut d, RING_BOX);
    let path = tmp.file("wrong_n.gds");
    write_one(d, &path);
    assert_eq!(
        findings(&path),
        vec!["wrong_n: NMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed p+ tap ring; an n+ tap ring surrounds it".to_string()]
    );

    let mut d = Drawing::new("wrong_p");
    pmos(&mut d, DIFF_BOX);
    p_ring(&mut d, RING_BOX);
    let path = tmp.file("wrong_p.gds");
    write_one(d, &path);
    assert_eq!(
        findings(&path),
        vec!["wrong_p: PMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed n+ tap ring; a p+ tap ring surrounds it".to_string()]
    );
}

#[test]
fn transistor_with_no_ring_fails() {
    let tmp = Scratch::new("bare");
    let mut d = Drawing::new("bare_n");
    nmos(&mut d, DIFF_BOX);
    let path = tmp.file("bare_n.gds");
    write_one(d, &path);
    assert_eq!(findings(&path), vec!["bare_n: NMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed p+ tap ring".to_string()]);
}

/// A top placing a ring cell and a transistor cell, each by its own offset.
fn placed_pair(dir: &Scratch, file: &str, ring_at: (i64, i64), fet_at: (i64, i64)) -> PathBuf {
    let mut ring_cell = Drawing::new("ring_p");
    p_ring(&mut ring_cell, RING_BOX);
    let mut fet = Drawing::new("fet_n");
    nmos(&mut fet, DIFF_BOX);
    let mut top = Drawing::new("pair");
    top.placed.push(Placed { cell: "ring_p".into(), dx: ring_at.0, dy: ring_at.1 });
    top.placed.push(Placed { cell: "fet_n".into(), dx: fet_at.0, dy: fet_at.1 });
    let cells = BTreeMap::from([("ring_p".to_string(), ring_cell), ("fet_n".to_string(), fet), ("pair".to_string(), top)]);
    let path = dir.file(file);
    gds::write("pair", &cells, &path).expect("the GDS is written");
    path
}

#[test]
fn ring_through_a_translated_subcell_passes() {
    let tmp = Scratch::new("translated");
    let path = placed_pair(&tmp, "moved.gds", (10_000, -7_000), (10_000, -7_000));
    let report = check::check_file(&path).expect("the file is checked");
    assert!(report.passed(), "{:?}", report.findings);
    assert_eq!(report.cells, vec!["pair".to_string()]);
    assert_eq!(report.transistors[0].place_um, "(10.000, -7.000)-(12.000, -6.000)");
    // Moved apart, the same two cells fail: the offsets are applied, not ignored.
    let path = placed_pair(&tmp, "apart.gds", (10_000, -7_000), (0, 0));
    assert_eq!(findings(&path), vec!["pair: NMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed p+ tap ring".to_string()]);
}

fn library(structs: Vec<GdsStruct>) -> GdsLibrary {
    let mut lib = GdsLibrary::new("lib");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = structs;
    lib
}

/// A wide ring cell, and an NMOS placed where the ring stands only once the ring is rotated a quarter turn.
fn rotated_ring_library(strans: Option<GdsStrans>, origin: (i32, i32)) -> GdsLibrary {
    let mut ring_cell = Drawing::new("ring_wide");
    p_ring(&mut ring_cell, Rect::new(0, 0, 10_000, 4_000));
    let mut fet = Drawing::new("fet_n");
    nmos(&mut fet, Rect::new(-2_500, 4_000, -1_500, 6_000));
    let mut top = gds::structure(&fet);
    top.name = "rotated".into();
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "ring_wide".into(), xy: GdsPoint::new(origin.0, origin.1), strans, ..Default::default() }));
    library(vec![gds::structure(&ring_cell), top])
}

fn save(lib: &GdsLibrary, path: &Path) -> PathBuf {
    lib.save(path).expect("the GDS is written");
    path.to_path_buf()
}

#[test]
fn rotated_and_reflected_references_are_followed() {
    let tmp = Scratch::new("rotated");
    let quarter = GdsStrans { angle: Some(90.0), ..Default::default() };
    let path = save(&rotated_ring_library(Some(quarter), (0, 0)), &tmp.file("r90.gds"));
    assert_eq!(findings(&path), Vec::<String>::new());
    // Reflected about x, turned 90 degrees and moved 4 um left, the symmetric ring lands in the same place.
    let mirrored = GdsStrans { reflected: true, angle: Some(90.0), ..Default::default() };
    let path = save(&rotated_ring_library(Some(mirrored.clone()), (-4_000, 0)), &tmp.file("m90.gds"));
    assert_eq!(findings(&path), Vec::<String>::new());
    // Not moved, the reflected ring lies beside the transistor: the reflection is applied, not ignored.
    let path = save(&rotated_ring_library(Some(mirrored), (0, 0)), &tmp.file("m90_unmoved.gds"));
    assert_eq!(findings(&path).len(), 1);
    // Unturned, the ring lies beside the transistor.
    let path = save(&rotated_ring_library(None, (0, 0)), &tmp.file("r0.gds"));
    assert_eq!(findings(&path).len(), 1);
}

#[test]
fn array_references_are_followed() {
    let tmp = Scratch::new("array");
    let mut cell = Drawing::new("ringed_n");
    nmos(&mut cell, DIFF_BOX);
    p_ring(&mut cell, RING_BOX);
    let mut top = GdsStruct::new("bank");
    let p = GdsPoint::new;
    top.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
        name: "ringed_n".into(),
        xy: [p(0, 0), p(3 * 6_000, 0), p(0, 2 * 5_000)],
        cols: 3,
        rows: 2,
        ..Default::default()
    }));
    let path = save(&library(vec![gds::structure(&cell), top]), &tmp.file("bank.gds"));
    let report = check::check_file(&path).expect("the file is checked");
    assert!(report.passed(), "{:?}", report.findings);
    assert_eq!(report.transistors.len(), 6);
    assert!(report.transistors.iter().any(|t| t.place_um == "(12.000, 5.000)-(14.000, 6.000)"));
}

fn expect_refused(lib: GdsLibrary, dir: &Scratch, file: &str, words: &str) {
    let path = save(&lib, &dir.file(file));
    match check::check_file(&path) {
        Ok(report) => panic!("{file} was checked: {report:?}"),
        Err(e) => assert!(e.contains(words), "{file}: {e}"),
    }
}

#[test]
fn what_the_check_cannot_read_is_an_error() {
    let tmp = Scratch::new("refused");
    let turn = |angle: f64, mag: Option<f64>| Some(GdsStrans { angle: Some(angle), mag, ..Default::default() });
    expect_refused(rotated_ring_library(turn(45.0, None), (0, 0)), &tmp, "r45.gds", "quarter turns only");
    expect_refused(rotated_ring_library(turn(90.0, Some(2.0)), (0, 0)), &tmp, "mag2.gds", "magnification 1 only");

    let mut lib = rotated_ring_library(None, (0, 0));
    lib.structs[1].elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "elsewhere".into(), ..Default::default() }));
    expect_refused(lib, &tmp, "missing_ref.gds", "not in the file");

    let mut lib = rotated_ring_library(None, (0, 0));
    lib.structs[1].elems.push(GdsElement::GdsPath(GdsPath {
        layer: tech::DIFF.gds.0,
        datatype: tech::DIFF.gds.1,
        xy: GdsPoint::vec(&[(0, 0), (1000, 0)]),
        width: Some(200),
        ..Default::default()
    }));
    expect_refused(lib, &tmp, "path_on_diff.gds", "a path on diff");

    let mut lib = rotated_ring_library(None, (0, 0));
    lib.structs[1].elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: tech::TAP.gds.0,
        datatype: tech::TAP.gds.1,
        xy: GdsPoint::vec(&[(0, 0), (1000, 0), (1000, 1000), (500, 1000), (0, 0)]),
        ..Default::default()
    }));
    expect_refused(lib, &tmp, "slanted_tap.gds", "neither horizontal nor vertical");

    let mut lib = rotated_ring_library(None, (0, 0));
    let top = lib.structs[1].name.clone();
    lib.structs[0].elems.push(GdsElement::GdsStructRef(GdsStructRef { name: top.clone(), ..Default::default() }));
    let mut outer = GdsStruct::new("outer");
    outer.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: top, ..Default::default() }));
    expect_refused(lib.clone(), &tmp, "cycle.gds", "in a reference cycle");
    lib.structs.push(outer);
    expect_refused(lib, &tmp, "cycle_under_top.gds", "places itself");

    // A path on a layer the check does not read is passed over.
    let mut lib = rotated_ring_library(Some(GdsStrans { angle: Some(90.0), ..Default::default() }), (0, 0));
    lib.structs[1].elems.push(GdsElement::GdsPath(GdsPath {
        layer: tech::MET1.gds.0,
        datatype: tech::MET1.gds.1,
        xy: GdsPoint::vec(&[(0, 0), (1000, 0)]),
        width: Some(200),
        ..Default::default()
    }));
    let path = save(&lib, &tmp.file("path_on_met1.gds"));
    assert_eq!(findings(&path), Vec::<String>::new());
}

#[test]
fn missing_file_fails() {
    let tmp = Scratch::new("missing");
    let e = check::check_file(&tmp.file("nothing_here.gds")).expect_err("a missing file is not a pass");
    assert!(e.contains("nothing_here.gds") && e.contains("cannot read"), "{e}");
}

#[test]
fn garbled_files_fail() {
    let tmp = Scratch::new("garbled");
    let garbage = tmp.file("garbage.gds");
    std::fs::write(&garbage, [0x13u8, 0x37, 0xde, 0xad, 0xbe, 0xef, 0x00]).expect("written");
    check::check_file(&garbage).expect_err("garbage is not a pass");

    let empty = tmp.file("empty.gds");
    std::fs::write(&empty, []).expect("written");
    check::check_file(&empty).expect_err("an empty file is not a pass");

    let layouts = real_layouts();
    let whole = tmp.file("whole.gds");
    write_layout(&layouts[0], &whole);
    let bytes = std::fs::read(&whole).expect("read back");
    for keep in [bytes.len() / 2, bytes.len() - 4] {
        let cut_file = tmp.file(&format!("truncated_{keep}.gds"));
        std::fs::write(&cut_file, &bytes[..keep]).expect("written");
        check::check_file(&cut_file).expect_err("a truncated file is not a pass");
    }
    // Month 13 in the library's date: gds21 panics on it, and the check must turn that into an error.
    let mut bad_date = bytes.clone();
    bad_date[12..14].copy_from_slice(&13i16.to_be_bytes());
    let bad_date_file = tmp.file("bad_date.gds");
    std::fs::write(&bad_date_file, &bad_date).expect("written");
    check::check_file(&bad_date_file).expect_err("a garbled date is not a pass");
}

fn run(args: &[&Path]) -> (i32, String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_kedcol")).arg("check").args(args).output().expect("kedcol runs");
    (out.status.code().unwrap_or(-1), String::from_utf8_lossy(&out.stdout).into_owned(), String::from_utf8_lossy(&out.stderr).into_owned())
}

#[test]
fn command_line_exit_codes() {
    let tmp = Scratch::new("cli");
    let mut good = Vec::new();
    for layout in real_layouts() {
        let path = tmp.file(&format!("{}.gds", layout.top));
        write_layout(&layout, &path);
        good.push(path);
    }
    let good_refs: Vec<&Path> = good.iter().map(PathBuf::as_path).collect();
    let (code, stdout, _) = run(&good_refs);
    assert_eq!(code, 0, "{stdout}");
    assert_eq!(stdout.lines().collect::<Vec<_>>(), ["kedcol check: 2 files, 4 transistors, each inside a closed tap ring of its type", "kedcol check: 2 files, no matched row"]);

    let mut d = Drawing::new("bare_n");
    nmos(&mut d, DIFF_BOX);
    let bare = tmp.file("bare_n.gds");
    write_one(d, &bare);
    let (code, stdout, _) = run(&[&good[0], &bare]);
    assert_eq!(code, 1, "{stdout}");
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines[0], "bare_n: NMOS diffusion at (0.000, 0.000)-(2.000, 1.000) um is not inside a closed p+ tap ring");
    assert_eq!(lines.len(), 3, "{stdout}");

    let missing = tmp.file("missing.gds");
    let (code, _, stderr) = run(&[&good[0], &missing]);
    assert_eq!(code, 2);
    assert!(stderr.contains("missing.gds"), "{stderr}");

    let garbled = tmp.file("garbled.gds");
    std::fs::write(&garbled, b"not a gds file").expect("written");
    let (code, _, stderr) = run(&[&garbled]);
    assert_eq!(code, 2);
    assert!(stderr.contains("garbled.gds"), "{stderr}");

    // A ring with nothing in it: nothing was checked, so it does not pass.
    let mut d = Drawing::new("ring_only");
    p_ring(&mut d, RING_BOX);
    let empty = tmp.file("ring_only.gds");
    write_one(d, &empty);
    let (code, _, stderr) = run(&[&empty]);
    assert_eq!(code, 2);
    assert!(stderr.contains("no transistor"), "{stderr}");

    // A cell whose description holds transistors, drawn with none, fails in the same way.
    let mut d = Drawing::new("kedcol_unit_n");
    p_ring(&mut d, RING_BOX);
    let bare = tmp.file("kedcol_unit_n.gds");
    write_one(d, &bare);
    let (code, _, stderr) = run(&[&bare]);
    assert_eq!(code, 2);
    assert!(stderr.contains("no transistor"), "{stderr}");

    // The MiM cells' description holds no transistor, so their files pass with none.
    let mut d = Drawing::new("kedcol_mim_cc");
    d.rect(tech::MET3, Rect::new(0, 0, 8000, 8000));
    let capacitor = tmp.file("kedcol_mim_cc.gds");
    write_one(d, &capacitor);
    let (code, stdout, stderr) = run(&[&capacitor]);
    assert_eq!(code, 0, "{stdout}{stderr}");
    assert!(stdout.contains("no transistor, as the description of kedcol_mim_cc holds none"), "{stdout}");

    let (code, _, _) = run(&[]);
    assert_ne!(code, 0, "no file is not a pass");
}
