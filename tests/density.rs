//! Each metal's share of a cell: the union of rectangles against hand answers, the kit's bound at its edge, the
//! placements and shapes that are refused, and the built column against KLayout's merged area.

use std::path::Path;
use std::process::Command;

use gds21::{GdsArrayRef, GdsElement, GdsLibrary, GdsPoint, GdsStrans};
use kedcol::density::{self, union_area, Density, Share};
use kedcol::layout::geometry::{Drawing, Label, Placed, Rect};
use kedcol::tech::{self, Layer};

mod common;
use common::Scratch;

/// `rects` in every order.
fn permutations(rects: &[Rect]) -> Vec<Vec<Rect>> {
    if rects.len() <= 1 {
        return vec![rects.to_vec()];
    }
    let mut all = Vec::new();
    for first in 0..rects.len() {
        let mut rest = rects.to_vec();
        let head = rest.remove(first);
        for mut order in permutations(&rest) {
            order.insert(0, head);
            all.push(order);
        }
    }
    all
}

fn assert_union(rects: &[Rect], area: i128) {
    for order in permutations(rects) {
        assert_eq!(union_area(&order), area, "{order:?}");
    }
}

#[test]
fn two_overlapping_rectangles_count_the_overlap_once() {
    assert_union(&[Rect::new(0, 0, 10, 10), Rect::new(5, 5, 15, 15)], 175);
}

#[test]
fn a_rectangle_inside_another_adds_nothing() {
    assert_union(&[Rect::new(0, 0, 10, 10), Rect::new(2, 2, 4, 4)], 100);
    assert_union(&[Rect::new(0, 0, 10, 10), Rect::new(0, 0, 10, 10)], 100);
}

#[test]
fn rectangles_touching_at_an_edge_or_a_corner_add_up() {
    assert_union(&[Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10), Rect::new(20, 10, 30, 20)], 300);
    assert_union(&[Rect::new(0, 0, 10, 10), Rect::new(0, 10, 10, 25)], 250);
}

#[test]
fn disjoint_rectangles_add_up() {
    assert_union(&[Rect::new(0, 0, 10, 10), Rect::new(20, 20, 25, 30)], 150);
    assert_union(&[], 0);
    assert_union(&[Rect::new(0, 0, 0, 10), Rect::new(5, 5, 9, 5)], 0);
}

#[test]
fn unequal_overlaps_count_once_in_every_order() {
    // 100 + 120 + 90, less 20, 10 and 12 counted twice, and 2 where all three meet
    assert_union(&[Rect::new(0, 0, 10, 10), Rect::new(8, 0, 20, 10), Rect::new(0, 9, 30, 12)], 270);
    // 100 + 60 + 80 + 16, less 15, 10, 4 and 6 counted twice, and 3 where the first three meet
    assert_union(&[Rect::new(-5, -5, 5, 5), Rect::new(0, 0, 20, 3), Rect::new(4, -20, 6, 20), Rect::new(-3, 4, 1, 8)], 224);
}

#[test]
fn the_union_is_the_count_of_covered_unit_squares() {
    // Fixed pseudo-random rectangles in a 60 nm square
    let mut seed: u64 = 12_345;
    let mut next = |n: u64| {
        seed = seed.wrapping_mul(6_364_136_223_846_793_005).wrapping_add(1_442_695_040_888_963_407);
        ((seed >> 33) % n) as i64
    };
    for _ in 0..50 {
        let rects: Vec<Rect> = (0..12)
            .map(|_| {
                let (x, y) = (next(40), next(40));
                Rect::new(x, y, x + 1 + next(15), y + 1 + next(15))
            })
            .collect();
        let counted = (0..60)
            .flat_map(|x| (0..60).map(move |y| (x, y)))
            .filter(|&(x, y)| rects.iter().any(|r| r.x0 <= x && x < r.x1 && r.y0 <= y && y < r.y1))
            .count();
        assert_eq!(union_area(&rects), counted as i128, "{rects:?}");
    }
}

/// Writes `cells` with kedcol's writer as TOP.gds in `scratch`.
fn write(scratch: &Scratch, top: &str, cells: Vec<Drawing>) {
    let cells = cells.into_iter().map(|d| (d.name.clone(), d)).collect();
    kedcol::views::gds::write(top, &cells, &scratch.file(&format!("{top}.gds"))).expect("the GDS writes");
}

fn share(density: &Density, layer: Layer) -> &Share {
    density.shares.iter().find(|s| s.layer == layer).unwrap_or_else(|| panic!("no share of {}", layer.name))
}

/// A 1 um square cell whose box is its n-well. Its met1 is its own strip over y = 0..350 nm, a leaf's strip placed
/// over 250..450 and 399..599, and `extra`.
fn strip_cell(extra: &[Rect], reversed: bool) -> Vec<Drawing> {
    let mut leaf = Drawing::new("strip");
    leaf.rect(tech::MET1, Rect::new(0, 0, 1_000, 200));
    let mut top = Drawing::new("kedcol_col");
    top.rect(tech::NWELL, Rect::new(0, 0, 1_000, 1_000));
    top.rect(tech::MET1, Rect::new(0, 0, 1_000, 350));
    for r in extra {
        top.rect(tech::MET1, *r);
    }
    top.placed.push(Placed { cell: "strip".into(), dx: 0, dy: 250 });
    top.placed.push(Placed { cell: "strip".into(), dx: 0, dy: 399 });
    if reversed {
        top.shapes.reverse();
        top.placed.reverse();
    }
    vec![leaf, top]
}

#[test]
fn met1_just_past_sixty_percent_is_over_and_just_under_is_not() {
    let scratch = Scratch::new("density-bound");
    let cases = [
        ("just under", vec![Rect::new(0, 599, 999, 600)], 599_999, false),
        ("at the bound", vec![Rect::new(0, 599, 1_000, 600)], 600_000, false),
        ("just past", vec![Rect::new(0, 599, 1_000, 600), Rect::new(0, 600, 1, 601)], 600_001, true),
    ];
    for (case, extra, covered, over) in cases {
        for reversed in [false, true] {
            write(&scratch, "kedcol_col", strip_cell(&extra, reversed));
            let density = density::load(&scratch.0, "kedcol_col").unwrap();
            let met1 = share(&density, tech::MET1);
            assert_eq!((met1.covered_nm2, met1.box_nm2, met1.max_percent), (covered, 1_000_000, 60), "{case}");
            assert_eq!(met1.over(), over, "{case}: {met1:?}");
            assert!((met1.percent() - covered as f64 / 10_000.0).abs() < 1e-12, "{case}");
        }
    }
}

#[test]
fn a_metal_reads_zero_only_when_the_cell_has_no_shape_on_it() {
    let scratch = Scratch::new("density-zero");
    let mut cells = strip_cell(&[], false);
    cells[1].labels.push(Label { layer: tech::MET5, text: "VDD".into(), x: 10, y: 10 });
    write(&scratch, "kedcol_col", cells.clone());
    let density = density::load(&scratch.0, "kedcol_col").unwrap();
    let names: Vec<&str> = density.shares.iter().map(|s| s.layer.name).collect();
    assert_eq!(names, ["li1", "met1", "met2", "met3", "met4", "met5"]);
    for layer in [tech::LI, tech::MET2, tech::MET3, tech::MET4, tech::MET5] {
        assert_eq!(share(&density, layer).covered_nm2, 0, "{}", layer.name);
        assert_eq!(share(&density, layer).percent(), 0.0);
    }

    // A speck of met5 in the placed leaf
    cells[0].rect(tech::MET5, Rect::new(0, 0, 5, 5));
    write(&scratch, "kedcol_col", cells);
    let density = density::load(&scratch.0, "kedcol_col").unwrap();
    assert_eq!(share(&density, tech::MET5).covered_nm2, 50);
    assert!(share(&density, tech::MET5).percent() > 0.0);
    assert_eq!((share(&density, tech::MET5).max_percent, share(&density, tech::MET5).over()), (76, false));
}

/// A cell that places a leaf of one met1 rectangle, as a library that the case may change before it is saved.
fn placing(scratch: &Scratch, change: impl FnOnce(&mut GdsLibrary)) -> Result<Density, String> {
    let mut leaf = Drawing::new("leaf");
    leaf.rect(tech::MET1, Rect::new(0, 0, 100, 200));
    let mut top = Drawing::new("kedcol_col");
    top.rect(tech::MET1, Rect::new(0, 0, 1_000, 1_000));
    top.placed.push(Placed { cell: "leaf".into(), dx: 950, dy: 0 });
    let cells = [leaf, top].into_iter().map(|d| (d.name.clone(), d)).collect();
    let mut lib = kedcol::views::gds::library("kedcol_col", &cells).expect("the library is whole");
    change(&mut lib);
    lib.save(scratch.file("kedcol_col.gds")).expect("the GDS writes");
    density::load(&scratch.0, "kedcol_col")
}

fn structure<'a>(lib: &'a mut GdsLibrary, name: &str) -> &'a mut Vec<GdsElement> {
    &mut lib.structs.iter_mut().find(|s| s.name == name).expect("the structure").elems
}

fn points(xy: &[(i32, i32)]) -> Vec<GdsPoint> {
    xy.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect()
}

#[test]
fn a_placement_that_only_moves_its_cell_is_flattened() {
    let scratch = Scratch::new("density-moved");
    let density = placing(&scratch, |_| {}).unwrap();
    assert_eq!(share(&density, tech::MET1).covered_nm2, 1_000_000 + 50 * 200);
    assert_eq!(share(&density, tech::MET1).box_nm2, 1_050 * 1_000);
}

#[test]
fn an_array_of_placements_is_flattened() {
    let scratch = Scratch::new("density-array");
    let density = placing(&scratch, |lib| {
        // Three columns at a 150 nm pitch and two rows at 300 nm from (950, 0)
        let aref = GdsArrayRef {
            name: "leaf".into(),
            xy: [GdsPoint::new(950, 0), GdsPoint::new(1_400, 0), GdsPoint::new(950, 600)],
            cols: 3,
            rows: 2,
            ..Default::default()
        };
        structure(lib, "kedcol_col").push(GdsElement::GdsArrayRef(aref));
    })
    .unwrap();
    // Each row of the array beyond the top's edge: 50, 100 and 100 nm wide, the first over the single placement
    assert_eq!(share(&density, tech::MET1).covered_nm2, 1_000_000 + 2 * (50 + 100 + 100) * 200);
}

#[test]
fn a_rotated_reflected_or_magnified_placement_fails() {
    let scratch = Scratch::new("density-rotated");
    let cases = [
        (GdsStrans { angle: Some(90.0), ..Default::default() }, "a rotation by 90 degrees"),
        (GdsStrans { angle: Some(180.0), ..Default::default() }, "a rotation by 180 degrees"),
        (GdsStrans { reflected: true, ..Default::default() }, "a reflection"),
        (GdsStrans { mag: Some(2.0), ..Default::default() }, "a magnification of 2"),
    ];
    for (strans, says) in cases {
        let turned = strans.clone();
        let e = placing(&scratch, move |lib| {
            for elem in structure(lib, "kedcol_col") {
                if let GdsElement::GdsStructRef(r) = elem {
                    r.strans = Some(turned.clone());
                }
            }
        })
        .unwrap_err();
        assert!(e.contains("kedcol_col: reference to leaf: ") && e.contains(says), "{e}");

        let e = placing(&scratch, move |lib| {
            let aref = GdsArrayRef {
                name: "leaf".into(),
                xy: [GdsPoint::new(0, 0), GdsPoint::new(200, 0), GdsPoint::new(0, 400)],
                cols: 2,
                rows: 2,
                strans: Some(strans),
                ..Default::default()
            };
            structure(lib, "kedcol_col").push(GdsElement::GdsArrayRef(aref));
        })
        .unwrap_err();
        assert!(e.contains("kedcol_col: array of leaf: ") && e.contains(says), "{e}");
    }
    let unturned = placing(&scratch, |lib| {
        for elem in structure(lib, "kedcol_col") {
            if let GdsElement::GdsStructRef(r) = elem {
                r.strans = Some(GdsStrans { angle: Some(0.0), mag: Some(1.0), ..Default::default() });
            }
        }
    });
    assert_eq!(unturned.map(|d| share(&d, tech::MET1).covered_nm2), Ok(1_010_000));
}

#[test]
fn a_boundary_that_is_not_a_rectangle_fails() {
    let scratch = Scratch::new("density-polygon");
    let shapes = [
        ("an L", vec![(0, 0), (100, 0), (100, 50), (50, 50), (50, 200), (0, 200), (0, 0)]),
        ("a slanted side", vec![(0, 0), (100, 0), (100, 200), (50, 200), (0, 0)]),
        ("a spike", vec![(0, 0), (100, 0), (100, 200), (100, 0), (0, 0)]),
        ("an open ring", vec![(0, 0), (100, 0), (100, 200), (0, 200), (0, 10)]),
        ("a diagonal", vec![(0, 0), (100, 200), (100, 0), (0, 200), (0, 0)]),
    ];
    for (cell, layer) in [("leaf", tech::MET1), ("leaf", tech::NWELL), ("kedcol_col", tech::MET3)] {
        for (shape, xy) in &shapes {
            let e = placing(&scratch, |lib| {
                let boundary = gds21::GdsBoundary { layer: layer.gds.0, datatype: layer.gds.1, xy: points(xy), ..Default::default() };
                structure(lib, cell).push(GdsElement::GdsBoundary(boundary));
            })
            .unwrap_err();
            let head = format!("{cell}: boundary on {}/{}: not a rectangle: ", layer.gds.0, layer.gds.1);
            assert!(e.contains(&head), "{shape} on {}: {e}", layer.name);
        }
    }
    let upright = placing(&scratch, |lib| {
        let boundary = gds21::GdsBoundary {
            layer: tech::MET1.gds.0,
            datatype: tech::MET1.gds.1,
            xy: points(&[(0, 0), (0, 2_000), (10, 2_000), (10, 0), (0, 0)]),
            ..Default::default()
        };
        structure(lib, "leaf").push(GdsElement::GdsBoundary(boundary));
    });
    assert_eq!(upright.map(|d| share(&d, tech::MET1).covered_nm2), Ok(1_000_000 + 50 * 200 + 10 * 1_000));
}

#[test]
fn a_missing_gds_or_one_of_another_cell_fails() {
    let scratch = Scratch::new("density-missing");
    let e = density::load(&scratch.0, "kedcol_col").unwrap_err();
    assert!(e.starts_with("no GDS of kedcol_col at ") && e.ends_with("kedcol_col.gds: run make"), "{e}");
    let mut other = Drawing::new("kedcol_cmp");
    other.rect(tech::MET1, Rect::new(0, 0, 1_000, 1_000));
    write(&scratch, "kedcol_cmp", vec![other]);
    std::fs::rename(scratch.file("kedcol_cmp.gds"), scratch.file("kedcol_col.gds")).unwrap();
    assert!(density::load(&scratch.0, "kedcol_col").unwrap_err().contains("kedcol_col is not a top cell of the file"));
}

/// KLayout's merged area of each `layers` of `cell` in `gds`, and its cell box, by name L/D.
const KLAYOUT_AREAS: &str = "\
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
box = cell.bbox()
for name in sys.argv[3:]:
    layer, datatype = map(int, name.split('/'))
    index = layout.find_layer(layer, datatype)
    area = 0 if index is None else db.Region(cell.begin_shapes_rec(index)).merged().area()
    print(name, area, box.width() * box.height())
print('box', box.width(), box.height())
";

fn klayout_areas(gds: &Path, cell: &str, layers: &[String]) -> Vec<(String, i128, i128)> {
    let python = std::env::var("PYTHON_EXE").expect("PYTHON_EXE must name the Python that has KLayout's module");
    let run = Command::new(&python)
        .arg("-c")
        .arg(KLAYOUT_AREAS)
        .arg(gds)
        .arg(cell)
        .args(layers)
        .output()
        .unwrap_or_else(|e| panic!("cannot run {python}: {e}"));
    assert!(run.status.success(), "KLayout's areas of {cell} failed: {}", String::from_utf8_lossy(&run.stderr));
    String::from_utf8_lossy(&run.stdout)
        .lines()
        .map(|line| match line.split_whitespace().collect::<Vec<_>>()[..] {
            [name, area, box_area] => (name.to_string(), area.parse().expect("an area"), box_area.parse().expect("a box")),
            ["box", width, height] => ("box".to_string(), width.parse().expect("a width"), height.parse().expect("a height")),
            _ => panic!("KLayout printed {line:?}"),
        })
        .collect()
}

#[test]
fn the_built_columns_shares_agree_with_klayouts_merged_area() {
    let scratch = Scratch::new("density-klayout");
    common::built_netlist(&scratch, "kedcol_col");
    let gds = scratch.0.join("build").join("gds");
    for cell in ["kedcol_col", "kedcol_cmp"] {
        let ours = density::load(&gds, cell).unwrap();
        let layers: Vec<String> = ours.shares.iter().map(|s| format!("{}/{}", s.layer.gds.0, s.layer.gds.1)).collect();
        let mut theirs = klayout_areas(&gds.join(format!("{cell}.gds")), cell, &layers);
        let (_, width_nm, height_nm) = theirs.pop().expect("KLayout's box");
        let outline = kedcol::outline::load(&gds, cell).unwrap();
        assert_eq!(((outline.width_um * 1000.0).round() as i128, (outline.height_um * 1000.0).round() as i128), (width_nm, height_nm), "{cell}: the outline against KLayout's box");
        assert_eq!(theirs.len(), ours.shares.len(), "{theirs:?}");
        for (share, (name, area, box_area)) in ours.shares.iter().zip(&theirs) {
            let (mine, klayout) = (share.percent(), *area as f64 * 100.0 / *box_area as f64);
            assert!((mine - klayout).abs() <= 1e-3 * klayout, "{cell} {} ({name}): {mine}% here, {klayout}% in KLayout", share.layer.name);
        }
        assert!(ours.shares.iter().filter(|s| s.covered_nm2 > 0).count() >= 5, "{ours:?}");
    }
}
