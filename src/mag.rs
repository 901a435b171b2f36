// Magic layout writer

use std::collections::BTreeMap;

use crate::geometry::{Cell, Coord, Direction, PinUse, Rect, Region};
use crate::layers::Layer;
use crate::template::SITE_NAME;

/// Magic's sky130A database unit at magscale 1 2 is 5 nm.
const MAG_UNIT: Coord = 5;

/// Fixed modification time, the same as the GDS writer's (2000-01-01), so
/// rebuilt files are identical. Magic asks for a rewrite of a zero one.
const TIMESTAMP: u64 = 946_684_800;

fn region(cell: &Cell, layer: Layer) -> Region {
    Region::new(&cell.rects(layer))
}

/// Magic's device and contact types, worked out from the drawn layers.
/// Implants, npc and markers are not Magic paint: Magic derives them again
/// when it writes GDS.
pub fn paint(cell: &Cell) -> Vec<(&'static str, Region)> {
    let diff = region(cell, Layer::Diff);
    let tap = region(cell, Layer::Tap);
    let poly = region(cell, Layer::Poly);
    let licon = region(cell, Layer::Licon);
    let nsdm = region(cell, Layer::Nsdm);
    let psdm = region(cell, Layer::Psdm);
    let hvtp = region(cell, Layer::Hvtp);
    let li = region(cell, Layer::Li1);
    let mcon = region(cell, Layer::Mcon);
    let met1 = region(cell, Layer::Met1);

    let ndiff = diff.and(&nsdm);
    let pdiff = diff.and(&psdm);
    let pgate = pdiff.and(&poly);
    let ptap = tap.and(&psdm);
    let ntap = tap.and(&nsdm);
    let active = diff.or(&tap);

    vec![
        ("nwell", region(cell, Layer::Nwell)),
        ("nmos", ndiff.and(&poly)),
        ("pmos", pgate.not(&hvtp)),
        ("pmoshvt", pgate.and(&hvtp)),
        ("ndiff", ndiff.not(&poly).not(&licon)),
        ("pdiff", pdiff.not(&poly).not(&licon)),
        ("ndiffc", ndiff.and(&licon)),
        ("pdiffc", pdiff.and(&licon)),
        ("psubdiff", ptap.not(&licon)),
        ("nsubdiff", ntap.not(&licon)),
        ("psubdiffcont", ptap.and(&licon)),
        ("nsubdiffcont", ntap.and(&licon)),
        ("poly", poly.not(&active).not(&licon)),
        ("polycont", poly.and(&licon).not(&active)),
        ("locali", li.not(&mcon)),
        ("viali", mcon.clone()),
        ("metal1", met1.not(&mcon)),
    ]
}

fn scaled(r: &Rect) -> String {
    format!("{} {} {} {}", r.x0 / MAG_UNIT, r.y0 / MAG_UNIT, r.x1 / MAG_UNIT, r.y1 / MAG_UNIT)
}

fn port_class(direction: Direction, pin_use: PinUse) -> &'static str {
    match (pin_use, direction) {
        (PinUse::Power, _) => "power bidirectional",
        (PinUse::Ground, _) => "ground bidirectional",
        (PinUse::Signal, Direction::Input) => "signal input",
        (PinUse::Signal, Direction::Output) => "signal output",
        (PinUse::Signal, Direction::Inout) => "signal bidirectional",
    }
}

/// Writes the cell as a Magic layout for the sky130A technology.
pub fn write(cell: &Cell, ports: &[&str]) -> String {
    let mut out = String::new();
    out.push_str(&format!("magic\ntech sky130A\nmagscale 1 2\ntimestamp {TIMESTAMP}\n"));
    let mut paint_layers = paint(cell);

    // A pwell patch carries the body label, as in the kit's cells
    let pwell_labels: Vec<Rect> = cell.labels.iter().filter(|l| l.layer == Layer::PwellLabel).map(|l| l.rect).collect();
    if !pwell_labels.is_empty() {
        paint_layers.insert(1, ("pwell", Region::new(&pwell_labels)));
    }
    for (name, region) in &paint_layers {
        if region.is_empty() {
            continue;
        }
        out.push_str(&format!("<< {name} >>\n"));
        for r in region.rects() {
            out.push_str(&format!("rect {}\n", scaled(r)));
        }
    }

    // Labels, each a port in the schematic's order
    out.push_str("<< labels >>\n");
    let mut by_text: BTreeMap<&str, Vec<(&'static str, Rect)>> = BTreeMap::new();
    for label in &cell.labels {
        let layer = match label.layer {
            Layer::Li1Label => "locali",
            Layer::Met1Label => "metal1",
            Layer::NwellLabel => "nwell",
            Layer::PwellLabel => "pwell",
            _ => continue,
        };
        by_text.entry(label.text.as_str()).or_default().push((layer, label.rect));
    }
    for (index, name) in ports.iter().enumerate() {
        let Some(pin) = cell.pin(name) else { continue };
        let Some(labels) = by_text.get(name) else { continue };
        let mut class = port_class(pin.direction, pin.pin_use).to_string();
        if matches!(*name, "VPWR" | "VGND") {
            class.push_str(" abutment");
        }
        for (layer, rect) in labels {
            out.push_str(&format!("flabel {layer} s {} 0 FreeSans 200 0 0 0 {name}\n", scaled(rect)));
            out.push_str(&format!("port {} nsew {class}\n", index + 1));
        }
    }
    out.push_str("<< properties >>\n");
    out.push_str(&format!("string FIXED_BBOX 0 0 {} {}\n", cell.width / MAG_UNIT, cell.height / MAG_UNIT));
    out.push_str(&format!("string LEFclass {}\n", cell.class.lef()));
    out.push_str(&format!("string LEFsite {SITE_NAME}\n"));
    out.push_str("string LEFsymmetry X Y\n");
    out.push_str("<< end >>\n");
    out
}
