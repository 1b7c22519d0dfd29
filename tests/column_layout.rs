//! The column's layout: the core at its foot, the section above it, and what the comparator places beside it.

use kedcol::describe::{self, Cell, Placement};
use kedcol::layout::router::Routed;
use kedcol::layout::{column, floorplan, mim};
use kedcol::{config, fit, tech};

fn cells() -> Vec<Cell> {
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
    kedcol::build::cells(&design, &fit::embedded().expect("the committed fit reads")).expect("the default design sizes")
}

fn column_of(all: &[Cell]) -> Routed {
    let cell = describe::find(all, "kedcol_col").expect("the column is described");
    let Placement::Column { rows, lines } = &cell.placement else { panic!("the column has no column floorplan") };
    column::column(&tech::sky130(), cell, all, rows, lines).expect("the column draws")
}

#[test]
fn inn_keeps_one_track_between_vss_and_vdd() {
    let col = column_of(&cells());
    assert_eq!(col.tracks["INN"].len(), 1, "INN runs in more than one channel");
    let mut all: Vec<(i64, &str)> = col.tracks.iter().flat_map(|(net, rects)| rects.iter().map(move |t| (t.y0, net.as_str()))).collect();
    all.sort();
    let at = all.iter().position(|(_, net)| *net == "INN").unwrap();
    assert_eq!((all[at - 1].1, all[at + 1].1), ("VSS", "VDD"), "INN's neighbours");
}

#[test]
fn the_lines_span_the_column_and_the_core_s_come_first() {
    let col = column_of(&cells());
    let nets: Vec<&str> = col.lines.iter().map(|l| l.net.as_str()).collect();
    assert_eq!(nets, ["VSS", "VDD", "NBIAS", "ZBIAS", "PD", "PDB", "VSS", "VDD", "PD", "AZ", "AZB", "VREF"]);
    for line in &col.lines {
        assert_eq!((line.rect.x0, line.rect.x1), (0, col.extent.x1), "line {} does not span the column", line.net);
    }
}

#[test]
fn nets_the_logic_rows_join_alone_have_no_track() {
    let all = cells();
    let col = column_of(&all);
    let cell = describe::find(&all, "kedcol_col").unwrap();
    let nets = cell.nets();
    assert!(nets.iter().any(|n| n.ends_with("_mid")), "the logic has no inner net of a gate");
    for net in nets {
        let tracked = col.tracks.contains_key(&net);
        assert_eq!(tracked, !net.ends_with("_mid") && net != "PDB" && net != "NBIAS" && net != "ZBIAS", "{net}: tracked {tracked}");
    }
}

#[test]
fn cs_stands_two_units_wide() {
    let col = column_of(&cells());
    assert!(col.cells.contains_key("kedcol_mim_array_2x5"), "no 2 x 5 array: {:?}", col.cells.keys().filter(|k| k.contains("mim")).collect::<Vec<_>>());
    let r = tech::sky130();
    let error = mim::mim_columns(&r, (7_000, 7_000), 10, 3).err().expect("10 units in 3 columns drew");
    assert!(error.contains("10 MiM units do not fill 3 columns"), "{error}");
    assert!(mim::mim_columns(&r, (7_000, 7_000), 10, 0).is_err(), "no column drew");
}

#[test]
fn every_port_of_both_cells_is_labelled_on_metal_in_the_top_cell() {
    let all = cells();
    for name in ["kedcol_col", "kedcol_cmp"] {
        let cell = describe::find(&all, name).unwrap();
        let layout = floorplan::draw_in(&tech::sky130(), cell, &all).expect("the cell draws");
        let top = &layout.cells[&layout.top];
        for port in &cell.ports {
            let label = top.labels.iter().find(|l| &l.text == port).unwrap_or_else(|| panic!("{name}: port {port} is not labelled"));
            let on_metal = top.shapes.iter().any(|(layer, s)| *layer == label.layer && s.x0 <= label.x && label.x <= s.x1 && s.y0 <= label.y && label.y <= s.y1);
            assert!(on_metal, "{name}: the label of {port} lies on no {} of the top cell", label.layer.name);
        }
    }
}

#[test]
fn a_narrow_core_moves_right_of_the_section_s_spines() {
    let mut all = cells();
    let core = all.iter_mut().find(|c| c.name == "kedcol_core").unwrap();
    let cc = core.devices.iter_mut().find(|d| d.name == "CC").unwrap();
    cc.parallel /= 4;
    let col = column_of(&all);
    let top = &col.cells["kedcol_col"];
    let placed = top.placed.iter().find(|p| p.cell == "kedcol_core").expect("the core is placed");
    assert!(placed.dx > 0, "the narrower core stays at the left edge");
    let wide = column_of(&cells());
    let at = wide.cells["kedcol_col"].placed.iter().find(|p| p.cell == "kedcol_core").unwrap();
    assert_eq!(at.dx, 0, "the default core moved");
}
