#[test]
fn probe() {
    let design = kedcol::config::parse(kedcol::config::DEFAULT, "d").unwrap();
    let cells = kedcol::build::cells(&design, &kedcol::fit::embedded().unwrap()).unwrap();
    let r = kedcol::tech::sky130();
    let cell = kedcol::describe::find(&cells, "kedcol_bank8").unwrap();
    let kedcol::describe::Placement::Bank { pitch_nm, lines } = &cell.placement else { panic!() };
    let b = kedcol::layout::bank::bank(&r, cell, &cells, *pitch_nm, lines).unwrap();
    let flat = b.layout.flat().unwrap();
    for net in ["VDD", "VSS"] {
        for l in b.lines.iter().filter(|l| l.net == net && l.rect.x0 < 100000) { println!("{net} line {:?}", l.rect); }
    }
    for (layer, rect) in flat.iter().filter(|(l, _)| *l == kedcol::tech::VIA3) {
        if rect.y1 < 10000 && rect.x0 < 130000 { println!("via3 {:?} {:?}", layer.name, rect); }
    }
    println!("bias {:?} col0 {:?} col1 {:?}", b.bias, b.columns[0], b.columns[1]);
}
