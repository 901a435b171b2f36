// Template gecas16

use crate::geometry::{Cell, CellClass, Coord, Direction, PinUse, Rect};
use crate::layers::Layer;

pub const SITE_NAME: &str = "gecas16";
pub const SITE_WIDTH: Coord = 460;
pub const TRACK_PITCH: Coord = 340;
pub const CELL_HEIGHT: Coord = 16 * TRACK_PITCH;
pub const RAIL_WIDTH: Coord = 960;
pub const NWELL_EDGE: Coord = 2450;

/// The nwell reaches past the top, left and right edges, so flipped rows and
/// neighbours merge with it and a lone one-site cell keeps the 0.84 um width.
pub const NWELL_OVERHANG: Coord = 190;

/// Diffusion and taps keep half the 0.27 um spacing from every cell edge.
pub const EDGE_KEEPOUT: Coord = 135;

/// Implants reach past the top and bottom edges, so the bands of flipped rows
/// overlap into one and no implant corner meets another at a row boundary.
pub const IMPLANT_OVERHANG: Coord = 190;

/// Supply contacts stay inside the cell, clear of the mirrored row's.
pub const RAIL_MCON_INSET: Coord = 100;

/// Centre of site column k, where li1 pins and routing tracks lie.
pub const fn site_centre(k: i64) -> Coord {
    SITE_WIDTH / 2 + SITE_WIDTH * k
}

/// Horizontal met1 routing tracks.
pub const fn met1_track(j: i64) -> Coord {
    TRACK_PITCH / 2 + TRACK_PITCH * j
}

/// Starts a cell of `sites` sites with its rails, nwell, implants and markers.
/// Logic cells and spacers have the implant split at the nwell edge; the tap
/// draws its own.
pub fn frame(name: &str, sites: i64, class: CellClass, body_pins: bool) -> Cell {
    let width = sites * SITE_WIDTH;
    let mut cell = Cell::new(name, width, CELL_HEIGHT, class);

    // Rails and their pins
    let vgnd = Rect::new(0, -RAIL_WIDTH / 2, width, RAIL_WIDTH / 2);
    let vpwr = Rect::new(0, CELL_HEIGHT - RAIL_WIDTH / 2, width, CELL_HEIGHT + RAIL_WIDTH / 2);
    cell.add_net(Layer::Met1, vgnd, "VGND");
    cell.add_net(Layer::Met1, vpwr, "VPWR");
    cell.add_net(Layer::Met1Pin, vgnd, "VGND");
    cell.add_net(Layer::Met1Pin, vpwr, "VPWR");
    let label_x = site_centre(0);
    cell.add_label(Layer::Met1Label, Rect::centred(label_x, 0, 170, 170), "VGND");
    cell.add_label(Layer::Met1Label, Rect::centred(label_x, CELL_HEIGHT, 170, 170), "VPWR");

    // Well
    cell.add_net(
        Layer::Nwell,
        Rect::new(-NWELL_OVERHANG, NWELL_EDGE, width + NWELL_OVERHANG, CELL_HEIGHT + NWELL_OVERHANG),
        if body_pins { "VPB" } else { "VPWR" },
    );
    if body_pins {
        cell.add_net(Layer::NwellPin, Rect::centred(label_x, CELL_HEIGHT, 170, 170), "VPB");
        cell.add_label(Layer::NwellLabel, Rect::centred(label_x, CELL_HEIGHT, 170, 170), "VPB");
        cell.add_net(Layer::PwellPin, Rect::centred(label_x, 0, 170, 170), "VNB");
        cell.add_label(Layer::PwellLabel, Rect::centred(label_x, 0, 170, 170), "VNB");
    }

    // Implants and markers
    if class != CellClass::WellTap {
        cell.add(Layer::Nsdm, Rect::new(0, -IMPLANT_OVERHANG, width, NWELL_EDGE));
        cell.add(Layer::Psdm, Rect::new(0, NWELL_EDGE, width, CELL_HEIGHT + IMPLANT_OVERHANG));
    }
    cell.add(Layer::AreaidSc, cell.boundary());
    cell.add(Layer::PrBoundary, cell.boundary());

    // Supply pins in the kit's order
    if body_pins {
        cell.add_pin("VGND", Direction::Inout, PinUse::Ground);
        cell.add_pin("VNB", Direction::Inout, PinUse::Ground);
        cell.add_pin("VPB", Direction::Inout, PinUse::Power);
        cell.add_pin("VPWR", Direction::Inout, PinUse::Power);
    } else {
        cell.add_pin("VGND", Direction::Inout, PinUse::Ground);
        cell.add_pin("VPWR", Direction::Inout, PinUse::Power);
    }
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn template_matches_the_site() {
        assert_eq!(CELL_HEIGHT, 5440);
        assert_eq!(site_centre(0), 230);
        assert_eq!(site_centre(3), 1610);
        assert_eq!(met1_track(0), 170);
    }

    #[test]
    fn frame_rails_are_centred_on_the_edges() {
        let cell = frame("x", 2, CellClass::Spacer, true);
        let rails = cell.rects(Layer::Met1);
        assert_eq!(rails[0], Rect::new(0, -480, 920, 480));
        assert_eq!(rails[1], Rect::new(0, 4960, 920, 5920));
        assert!(frame("t", 1, CellClass::WellTap, false).rects(Layer::Nsdm).is_empty());
    }

    #[test]
    fn logic_frame_implants_end_on_the_cell_edges() {
        let cell = frame("x", 3, CellClass::Core, true);
        assert_eq!(cell.rects(Layer::Nsdm), vec![Rect::new(0, -190, 1380, 2450)]);
        assert_eq!(cell.rects(Layer::Psdm), vec![Rect::new(0, 2450, 1380, 5630)]);
        let nwell = cell.rects(Layer::Nwell)[0];
        assert_eq!(nwell.y0, NWELL_EDGE);
        assert!(nwell.width() >= 840);
    }
}
