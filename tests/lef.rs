//! The LEF of the amplifier and the comparator read back with lef21 and with KLayout, and the writer's refusals.

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use kedcol::config::Unit;
use kedcol::describe::{amp, cmp, Cell, Placement};
use kedcol::layout::floorplan::Layout;
use kedcol::layout::geometry::{Drawing, Label, Rect};
use kedcol::tech;
use kedcol::views::lef;
use lef21::{LefDecimal, LefGeometry, LefLibrary, LefMacro, LefPoint, LefShape};

mod common;
use common::Scratch;

fn nm(value: &LefDecimal) -> i64 {
    i64::try_from(*value * LefDecimal::from(1000)).expect("a length in whole nanometres")
}

fn rect(geometry: &LefGeometry) -> Rect {
    match geometry {
        LefGeometry::Shape(LefShape::Rect(LefPoint { x: x0, y: y0 }, LefPoint { x: x1, y: y1 })) => Rect::new(nm(x0), nm(y0), nm(x1), nm(y1)),
        other => panic!("a pin shape that is no rectangle: {other:?}"),
    }
}

/// Every shape of the pin `name`, with its layer's name.
fn pin_shapes(lef_macro: &LefMacro, name: &str) -> Vec<(String, Rect)> {
    let pin = lef_macro.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no PIN {name}"));
    pin.ports.iter().flat_map(|port| &port.layers).flat_map(|layer| layer.geometries.iter().map(|g| (layer.layer_name.clone(), rect(g)))).collect()
}

fn only_macro(path: &Path, cell: &str) -> LefMacro {
    let lib = LefLibrary::open(path).unwrap_or_else(|e| panic!("lef21 cannot read {}: {e:?}", path.display()));
    assert_eq!(lib.macros.len(), 1, "{}", path.display());
    assert_eq!(lib.macros[0].name, cell);
    lib.macros[0].clone()
}

#[test]
fn built_lefs_read_back_with_their_box_and_a_pin_per_port_on_metal() {
    let scratch = Scratch::new("lef-built");
    common::built_netlist(&scratch, "kedcol_amp");
    let build = scratch.0.join("build");
    let metals: Vec<&str> = tech::METALS.iter().map(|m| m.name).collect();
    let bank = kedcol::describe::bank::ports(8);
    for (cell, ports) in [("kedcol_amp", &amp::AMP_PORTS[..]), ("kedcol_cmp", &cmp::CMP_PORTS[..]), ("kedcol_bank8", &bank.iter().map(String::as_str).collect::<Vec<_>>()[..])] {
        let lef_macro = only_macro(&build.join("lef").join(format!("{cell}.lef")), cell);
        let outline = kedcol::outline::load(&build.join("gds"), cell).unwrap();
        let (width, height) = lef_macro.size.as_ref().map(|(w, h)| (nm(w), nm(h))).expect("a SIZE");
        assert_eq!((width, height), ((outline.width_um * 1000.0).round() as i64, (outline.height_um * 1000.0).round() as i64), "{cell}: SIZE against the GDS");
        let origin = lef_macro.origin.as_ref().expect("an ORIGIN");
        let (x0, y0) = (-nm(&origin.x), -nm(&origin.y));
        let outline = Rect::new(x0, y0, x0 + width, y0 + height);

        let names: Vec<&str> = lef_macro.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ports, "{cell}: pins in port order");
        for port in ports {
            let shapes = pin_shapes(&lef_macro, port);
            assert!(!shapes.is_empty(), "{cell}: PIN {port} has no shape");
            for (layer, shape) in shapes {
                assert!(metals.contains(&layer.as_str()), "{cell}: PIN {port} on {layer}");
                assert!(outline.contains(&shape), "{cell}: PIN {port} at {shape:?} outside {outline:?}");
            }
            if cell == "kedcol_bank8" && ["VDD", "VSS"].contains(port) {
                let xs: Vec<i64> = pin_shapes(&lef_macro, port).iter().map(|(_, s)| s.x0).collect();
                assert_eq!(xs.len(), 2, "{cell}: {port} has shapes at {xs:?}, not one at each end");
            }
        }
    }
}

/// A cell of two met4 rails and a met1 input, VDD labelled at both ends of its rail.
fn toy(label_input: bool) -> (Cell, Layout) {
    let cell = Cell {
        name: "toy".into(),
        ports: ["VDD", "VSS", "IN"].map(String::from).to_vec(),
        devices: Vec::new(),
        instances: Vec::new(),
        placement: Placement::Unplaced,
        unit: Unit { w_nm: 1_000, l_nm: 1_000 },
    };
    let mut top = Drawing::new("toy");
    top.rect(tech::MET4, Rect::new(0, 0, 20_000, 1_000));
    top.rect(tech::MET4, Rect::new(0, 2_000, 20_000, 3_000));
    top.rect(tech::MET1, Rect::new(9_000, 5_000, 11_000, 6_000));
    let mut label = |layer, text: &str, x, y| top.labels.push(Label { layer, text: text.into(), x, y });
    label(tech::MET4, "VSS", 500, 500);
    label(tech::MET4, "VDD", 500, 2_500);
    label(tech::MET4, "VDD", 19_500, 2_500);
    if label_input {
        label(tech::MET1, "IN", 10_000, 5_500);
    }
    let patches = [Rect::new(0, 2_000, 1_000, 3_000), Rect::new(19_000, 2_000, 20_000, 3_000)];
    for patch in patches {
        top.rect(tech::MET4, patch);
    }
    (cell, Layout { top: "toy".into(), cells: BTreeMap::from([("toy".to_string(), top)]) })
}

#[test]
fn a_port_labelled_twice_gets_both_patches() {
    let (cell, layout) = toy(true);
    let lib = lef::library(&tech::sky130(), &cell, &layout).unwrap();
    let vdd = pin_shapes(&lib.macros[0], "VDD");
    assert_eq!(vdd, [("met4".to_string(), Rect::new(0, 2_000, 1_000, 3_000)), ("met4".to_string(), Rect::new(19_000, 2_000, 20_000, 3_000))]);
    assert_eq!(pin_shapes(&lib.macros[0], "IN"), [("met1".to_string(), Rect::new(9_000, 5_000, 11_000, 6_000))]);
}

#[test]
fn a_port_without_a_label_is_refused() {
    let (cell, layout) = toy(false);
    let e = lef::library(&tech::sky130(), &cell, &layout).unwrap_err();
    assert_eq!(e, "toy: port IN has no label in the top cell, so its LEF pin would have no shape");
}

#[test]
fn a_label_on_no_rectangle_is_refused() {
    let (cell, mut layout) = toy(true);
    layout.cells.get_mut("toy").unwrap().labels[0].y = 1_500;
    let e = lef::library(&tech::sky130(), &cell, &layout).unwrap_err();
    assert_eq!(e, "toy: the label of port VSS at (0.5, 1.5) um is on no met4 rectangle of the top cell");
}

/// KLayout's reading of a LEF and a GDS of `cell`: the GDS's box and the LEF's outline, then for each label of the GDS's
/// top cell the smallest top-cell rectangle on its metal's drawing layer that holds it, and for each LEF pin shape its label.
const KLAYOUT_PINS: &str = "\
import sys
import klayout.db as db
lef, gds, name = sys.argv[1:4]
metals = dict(pair.split('=') for pair in sys.argv[4:])
layout = db.Layout()
layout.read(gds)
cell = layout.cell(name)
print('gds box', cell.bbox())
boxes, texts = {}, []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    metal = metals.get(str(info.layer))
    if metal is None:
        continue
    for shape in cell.shapes(index).each():
        if shape.is_text():
            texts.append((metal, shape.text))
        elif f'{info.layer}/{info.datatype}' == metals.get(metal):
            boxes.setdefault(metal, []).append(shape.bbox())
for metal, text in texts:
    under = [b for b in boxes.get(metal, []) if b.contains(text.trans.disp.to_p())]
    print('gds', text.string, metal, min(under, key=lambda b: b.area()) if under else None)
abstract = db.Layout()
abstract.read(lef)
cell = abstract.cell(name)
for index in abstract.layer_indexes():
    info = abstract.get_info(index)
    if info.name == 'OUTLINE':
        print('lef box', next(cell.shapes(index).each()).box)
    if not info.name.endswith('.PIN'):
        continue
    metal = info.name[:-len('.PIN')]
    texts = abstract.find_layer(metal + '.LABEL')
    labels = [s.text for s in cell.shapes(texts).each()] if texts is not None else []
    for box in (s.box for s in cell.shapes(index).each() if s.is_box()):
        names = [t.string for t in labels if box.contains(t.trans.disp.to_p())]
        print('lef', names[0] if names else '?', metal, box)
";

#[test]
fn klayout_reads_each_pin_on_its_labelled_patch_in_the_gds() {
    let scratch = Scratch::new("lef-klayout");
    common::built_netlist(&scratch, "kedcol_cmp");
    let build = scratch.0.join("build");
    let python = std::env::var("PYTHON_EXE").expect("PYTHON_EXE must name the Python that has KLayout's module");
    let metals = tech::METALS.iter().flat_map(|m| [format!("{}={}", m.gds.0, m.name), format!("{}={}/{}", m.name, m.gds.0, m.gds.1)]);
    let run = Command::new(&python)
        .arg("-c")
        .arg(KLAYOUT_PINS)
        .arg(build.join("lef/kedcol_cmp.lef"))
        .arg(build.join("gds/kedcol_cmp.gds"))
        .arg("kedcol_cmp")
        .args(metals)
        .output()
        .unwrap_or_else(|e| panic!("cannot run {python}: {e}"));
    assert!(run.status.success(), "KLayout's pins of kedcol_cmp failed: {}", String::from_utf8_lossy(&run.stderr));
    let out = String::from_utf8_lossy(&run.stdout);
    let mut gds: Vec<&str> = out.lines().filter_map(|l| l.strip_prefix("gds ")).collect();
    let mut lef: Vec<&str> = out.lines().filter_map(|l| l.strip_prefix("lef ")).collect();
    let (gds_box, lef_box) = (gds.remove(0), lef.remove(0));
    assert_eq!(lef_box.strip_prefix("box "), gds_box.strip_prefix("box "), "{out}");
    gds.sort();
    lef.sort();
    assert_eq!(gds.len(), cmp::CMP_PORTS.len(), "{out}");
    assert_eq!(lef, gds, "{out}");
}
