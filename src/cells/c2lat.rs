// C2MOS inverting latch

use super::devices::*;
use super::{CellSpec, Group};
use crate::error::Result;
use crate::geometry::{Cell, CellClass, Coord, Direction, PinUse, Rect};
use crate::layers::Layer;
use crate::sizes::Sizes;
use crate::template::{frame, met1_track, site_centre};

const PORTS: &[&str] = &["D", "C", "CB", "VGND", "VNB", "VPB", "VPWR", "Y"];

const GROUPS: &[Group] = &[
    Group { name: "data_p", kind: Kind::P },
    Group { name: "clock_p", kind: Kind::P },
    Group { name: "clock_n", kind: Kind::N },
    Group { name: "data_n", kind: Kind::N },
];

/// Gate pitch across an uncontacted node. With 0.25 um of diffusion past
/// each gate, a wider neighbour still clears the narrower gate's poly by
/// 0.075 um (poly.4), so the two devices of a stack may differ in width.
const STACK_PITCH: Coord = 480;

/// Clock gate to output contact, so the clock pad's li1 clears the output's.
const CLOCK_TO_OUTPUT: Coord = 340;

/// Data gate to supply contact (licon.11).
const DATA_TO_SUPPLY: Coord = HALF_GATE + 55 + LICON / 2;

/// Offset of the data gate's licon from its gate, so its pad clears the
/// clock gate's pads.
const DATA_PAD_OFFSET: Coord = 60;

pub fn spec(drive: u32) -> CellSpec {
    let name = if drive == 1 { "gecas16__c2lat_1" } else { "gecas16__c2lat_2" };
    CellSpec { name, ports: PORTS, groups: GROUPS, draw }
}

fn draw(spec: &CellSpec, sizes: &Sizes) -> Result<Cell> {
    let drive2 = spec.name.ends_with("_2");
    let sites = if drive2 { 7 } else { 4 };
    let mut cell = frame(spec.name, sites, CellClass::Core, true);
    let w_data_p = sizes.width("data_p");
    let w_clock_p = sizes.width("clock_p");
    let w_clock_n = sizes.width("clock_n");
    let w_data_n = sizes.width("data_n");

    // Gate columns
    let clock = site_centre(2);
    let data = clock - STACK_PITCH;
    let supply = data - DATA_TO_SUPPLY;
    let output = if drive2 { site_centre(3) } else { clock + CLOCK_TO_OUTPUT };
    let clock_right = site_centre(4);
    let data_right = clock_right + STACK_PITCH;
    let supply_right = data_right + DATA_TO_SUPPLY;

    // Diffusion
    for (kind, w_data, w_clock) in [(Kind::P, w_data_p, w_clock_p), (Kind::N, w_data_n, w_clock_n)] {
        device_diffusion(&mut cell, kind, data, supply, w_data);
        if drive2 {
            diffusion(
                &mut cell,
                kind,
                clock - HALF_GATE - SD_EXTENSION,
                clock_right + HALF_GATE + SD_EXTENSION,
                w_clock,
            );
            device_diffusion(&mut cell, kind, data_right, supply_right, w_data);
        } else {
            device_diffusion(&mut cell, kind, clock, output, w_clock);
        }
        supply_contact(&mut cell, kind, supply, w_data);
        if drive2 {
            supply_contact(&mut cell, kind, supply_right, w_data);
        }
    }
    let y_n = contact_column(&mut cell, Kind::N, output, w_clock_n, "Y");
    let y_p = contact_column(&mut cell, Kind::P, output, w_clock_p, "Y");

    // Data gates, shared by both rows
    let full = (Kind::N.endcap(), Kind::P.endcap());
    gate(&mut cell, data, full.0, full.1);
    let d_li = poly_contact(
        &mut cell,
        data - DATA_PAD_OFFSET,
        ROW_MID,
        data - DATA_PAD_OFFSET - LICON / 2 - PAD_SIDE,
        data + HALF_GATE,
        "D",
    );

    // Clock gates, split between the rows
    let pad = LICON / 2 + PAD_SIDE;
    let c_li;
    let cb_li;
    if drive2 {
        gate(&mut cell, data_right, full.0, full.1);
        poly_bar(&mut cell, data, data_right, ROW_MID);
        for x in [clock, clock_right] {
            gate(&mut cell, x, ROW_HIGH - HALF_GATE, Kind::P.endcap());
            gate(&mut cell, x, Kind::N.endcap(), ROW_LOW + HALF_GATE);
        }
        poly_bar(&mut cell, clock, clock_right, ROW_HIGH);
        poly_bar(&mut cell, clock, clock_right, ROW_LOW);
        c_li = poly_contact(&mut cell, clock, ROW_HIGH, clock - pad, clock + pad, "C");
        cb_li = poly_contact(&mut cell, clock_right, ROW_LOW, clock_right - pad, clock_right + pad, "CB");
    } else {
        gate(&mut cell, clock, ROW_HIGH, Kind::P.endcap());
        gate(&mut cell, clock, Kind::N.endcap(), ROW_LOW);
        c_li = poly_contact(&mut cell, clock, ROW_HIGH, clock - pad, clock + pad, "C");
        cb_li = poly_contact(&mut cell, clock, ROW_LOW, clock - pad, clock + pad, "CB");
    }
    npc_band(&mut cell);

    // Pins, each reaching two met1 tracks
    debug_assert!(d_li.y0 >= met1_track(6) - LICON / 2 && d_li.y1 <= met1_track(7) + LICON / 2);
    pin_stripe(&mut cell, site_centre(1), met1_track(6) - LICON / 2, met1_track(7) + LICON / 2, "D");
    pin_stripe(&mut cell, c_li.centre().x, c_li.y0, met1_track(9) + LICON / 2, "C");
    pin_stripe(&mut cell, cb_li.centre().x, met1_track(4) - LICON / 2, cb_li.y1, "CB");
    let y_pin = site_centre(3);
    pin_stripe(&mut cell, y_pin, y_n.y0, y_p.y1, "Y");
    cell.add_net(Layer::Li1, Rect::new(y_n.x0.min(y_pin - LICON / 2), y_n.y0, y_n.x1, y_p.y1), "Y");

    // Hvt pull-up
    hvt_implant(&mut cell, sizes.all_hvt());

    for (name, direction) in [("D", Direction::Input), ("C", Direction::Input), ("CB", Direction::Input), ("Y", Direction::Output)] {
        cell.add_pin(name, direction, PinUse::Signal);
    }
    Ok(cell)
}
