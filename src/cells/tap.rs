// Well tap

use super::CellSpec;
use crate::error::Result;
use crate::geometry::{Cell, CellClass, Rect};
use crate::layers::Layer;
use crate::sizes::Sizes;
use crate::template::{frame, CELL_HEIGHT, IMPLANT_OVERHANG, NWELL_EDGE, RAIL_MCON_INSET};

use super::devices::{LICON, LI_ENCLOSURE};

const PORTS: &[&str] = &["VGND", "VPWR"];

/// Tap enclosure of its licon in the long direction (licon.7).
const TAP_END: i64 = 120;

/// Implant beyond a tap (psd.5a, nsd.5a).
const IMPLANT_ENCLOSURE: i64 = 125;

/// Taps keep 0.135 um from the cell's sides, half the diffusion spacing.
const TAP_WIDTH: i64 = 190;

pub fn spec() -> CellSpec {
    CellSpec { name: "gecas16__tap_1", ports: PORTS, groups: &[], draw }
}

/// The taps sit inside the implant bands that every cell shares at the row
/// edges: nsdm along VGND, psdm along VPWR. Each tap has the opposite
/// implant around it, clear of the band by its enclosure.
fn draw(spec: &CellSpec, _sizes: &Sizes) -> Result<Cell> {
    let mut cell = frame(spec.name, 1, CellClass::WellTap, false);
    let width = cell.width;
    let x = width / 2;
    let half = TAP_WIDTH / 2;
    let tap_height = LICON + 2 * TAP_END;

    // Ptap to VGND
    let bottom_band = IMPLANT_OVERHANG;
    let ptap = Rect::new(x - half, bottom_band + IMPLANT_ENCLOSURE, x + half, bottom_band + IMPLANT_ENCLOSURE + tap_height);
    tie(&mut cell, ptap, x, "VGND", RAIL_MCON_INSET);
    cell.add(Layer::Nsdm, Rect::new(0, -IMPLANT_OVERHANG, width, bottom_band));
    cell.add(Layer::Psdm, Rect::new(0, bottom_band, width, ptap.y1 + IMPLANT_ENCLOSURE));

    // Ntap to VPWR
    let top_band = CELL_HEIGHT - IMPLANT_OVERHANG;
    let ntap = Rect::new(x - half, top_band - IMPLANT_ENCLOSURE - tap_height, x + half, top_band - IMPLANT_ENCLOSURE);
    tie(&mut cell, ntap, x, "VPWR", CELL_HEIGHT - RAIL_MCON_INSET - LICON);
    cell.add(Layer::Nsdm, Rect::new(0, ntap.y0 - IMPLANT_ENCLOSURE, width, top_band));
    cell.add(Layer::Psdm, Rect::new(0, top_band, width, CELL_HEIGHT + IMPLANT_OVERHANG));
    debug_assert!(ntap.y0 - NWELL_EDGE > 180);
    Ok(cell)
}

/// A tap with its licon, li1 and the mcon to its rail.
fn tie(cell: &mut Cell, tap: Rect, x: i64, net: &str, mcon_y: i64) {
    cell.add(Layer::Tap, tap);
    let licon = Rect::new(x - LICON / 2, tap.y0 + TAP_END, x + LICON / 2, tap.y1 - TAP_END);
    cell.add(Layer::Licon, licon);
    let mcon = Rect::new(x - LICON / 2, mcon_y, x + LICON / 2, mcon_y + LICON);
    cell.add(Layer::Mcon, mcon);
    let li = Rect::new(licon.x0, licon.y0 - LI_ENCLOSURE, licon.x1, licon.y1 + LI_ENCLOSURE).bounding(&mcon);
    cell.add_net(Layer::Li1, li, net);
}
