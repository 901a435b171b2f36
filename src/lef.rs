// LEF writer

use std::collections::BTreeMap;

use crate::geometry::{to_um, Cell, PinUse, Rect, Region};
use crate::layers::Layer;
use crate::template::{CELL_HEIGHT, SITE_NAME, SITE_WIDTH};

const HEADER: &str = "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\n";

fn rect(r: &Rect) -> String {
    format!("RECT {:.3} {:.3} {:.3} {:.3} ;", to_um(r.x0), to_um(r.y0), to_um(r.x1), to_um(r.y1))
}

/// The site that every row cell is drawn on.
pub fn write_site() -> String {
    let mut out = String::from("# Written by gecas site\n");
    out.push_str(HEADER);
    out.push_str(&format!(
        "SITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {:.3} BY {:.3} ;\nEND {SITE_NAME}\n\nEND LIBRARY\n",
        to_um(SITE_WIDTH),
        to_um(CELL_HEIGHT)
    ));
    out
}

/// Shapes of one net on the layers that its LEF pin may use.
fn pin_shapes(cell: &Cell, name: &str) -> Vec<(&'static str, Region)> {
    let pick = |layer: Layer, net: Option<&str>| -> Region {
        let rects: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == layer && (net.is_none() || s.net.as_deref() == net))
            .map(|s| s.rect)
            .collect();
        Region::new(&rects)
    };
    match name {
        "VPB" => vec![("nwell", pick(Layer::Nwell, Some("VPB")))],
        "VNB" => vec![("pwell", pick(Layer::PwellPin, None))],
        _ => vec![("li1", pick(Layer::Li1, Some(name))), ("met1", pick(Layer::Met1, Some(name)))],
    }
}

/// Writes a cell's abstract: its pins in the schematic's order and every
/// other li1 and met1 shape as an obstruction.
pub fn write_macro(cell: &Cell, ports: &[&str]) -> String {
    let mut out = String::from("# Written by gecas draw\n");
    out.push_str(HEADER);
    let name = &cell.name;
    out.push_str(&format!("MACRO {name}\n"));
    out.push_str(&format!("  CLASS {} ;\n", cell.class.lef()));
    out.push_str(&format!("  FOREIGN {name} ;\n"));
    out.push_str("  ORIGIN 0.000 0.000 ;\n");
    out.push_str(&format!("  SIZE {:.3} BY {:.3} ;\n", to_um(cell.width), to_um(cell.height)));
    out.push_str("  SYMMETRY X Y ;\n");
    out.push_str(&format!("  SITE {SITE_NAME} ;\n"));
    for port in ports {
        let Some(pin) = cell.pin(port) else { continue };
        out.push_str(&format!("  PIN {port}\n"));
        out.push_str(&format!("    DIRECTION {} ;\n", pin.direction.lef()));
        out.push_str(&format!("    USE {} ;\n", pin.pin_use.lef()));
        if matches!(pin.pin_use, PinUse::Power | PinUse::Ground) && (*port == "VPWR" || *port == "VGND") {
            out.push_str("    SHAPE ABUTMENT ;\n");
        }
        out.push_str("    PORT\n");
        for (layer, region) in pin_shapes(cell, port) {
            if region.is_empty() {
                continue;
            }
            out.push_str(&format!("      LAYER {layer} ;\n"));
            for r in region.rects() {
                out.push_str(&format!("        {}\n", rect(r)));
            }
        }
        out.push_str("    END\n");
        out.push_str(&format!("  END {port}\n"));
    }

    // Obstructions: metal of nets that are not pins
    let mut obstructions: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    for shape in &cell.shapes {
        let Some(layer) = shape.layer.lef_name() else { continue };
        if layer == "nwell" {
            continue;
        }
        let is_pin = shape.net.as_deref().map(|n| cell.pin(n).is_some()).unwrap_or(false);
        if !is_pin {
            obstructions.entry(layer).or_default().push(shape.rect);
        }
    }
    if !obstructions.is_empty() {
        out.push_str("  OBS\n");
        for (layer, rects) in &obstructions {
            out.push_str(&format!("    LAYER {layer} ;\n"));
            for r in Region::new(rects).rects() {
                out.push_str(&format!("      {}\n", rect(r)));
            }
        }
        out.push_str("  END\n");
    }
    out.push_str(&format!("END {name}\n\nEND LIBRARY\n"));
    out
}
