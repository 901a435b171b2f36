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

/// Clock gate to output contact, so the clock pad's li1 clears the output's.
const CLOCK_TO_OUTPUT: Coord = 340;

/// Offset of the data gate's licon from its gate, so its pad clears the
/// clock gate's pads.
const DATA_PAD_OFFSET: Coord = 60;

pub fn spec(drive: u32) -> CellSpec {
    let name = if drive == 1 { "gecas16__c2lat_1" } else { "gecas16__c2lat_2" };
    CellSpec { name, ports: PORTS, groups: GROUPS, draw }
}

fn draw(spec: &CellSpec, sizes: &Sizes) -> Result<Cell> {
    if spec.name.ends_with("_2") {
        return draw_drive2(spec, sizes);
    }
    let mut cell = frame(spec.name, 4, CellClass::Core, true);
    let w_data_p = sizes.width("data_p");
    let w_clock_p = sizes.width("clock_p");
    let w_clock_n = sizes.width("clock_n");
    let w_data_n = sizes.width("data_n");

    // Gate columns
    let clock = site_centre(2);
    let data = clock - STEP_PITCH;
    let supply = data - GATE_TO_CONTACT;
    let output = clock + CLOCK_TO_OUTPUT;

    // Diffusion
    for (kind, w_data, w_clock) in [(Kind::P, w_data_p, w_clock_p), (Kind::N, w_data_n, w_clock_n)] {
        device_diffusion(&mut cell, kind, data, supply, w_data);
        device_diffusion(&mut cell, kind, clock, output, w_clock);
        supply_contact(&mut cell, kind, supply, w_data);
    }
    let y_n = contact_column(&mut cell, Kind::N, output, w_clock_n, "Y");
    let y_p = contact_column(&mut cell, Kind::P, output, w_clock_p, "Y");

    // Data gate, shared by both rows
    gate(&mut cell, data, Kind::N.endcap(), Kind::P.endcap());
    let d_li = poly_contact(
        &mut cell,
        data - DATA_PAD_OFFSET,
        ROW_MID,
        data - DATA_PAD_OFFSET - LICON / 2 - PAD_SIDE,
        data + HALF_GATE,
        "D",
    );

    // Clock gate, split between the rows
    let pad = LICON / 2 + PAD_SIDE;
    gate(&mut cell, clock, ROW_HIGH, Kind::P.endcap());
    gate(&mut cell, clock, Kind::N.endcap(), ROW_LOW);
    let c_li = poly_contact(&mut cell, clock, ROW_HIGH, clock - pad, clock + pad, "C");
    let cb_li = poly_contact(&mut cell, clock, ROW_LOW, clock - pad, clock + pad, "CB");
    npc_band(&mut cell);

    // Pins, each reaching two met1 tracks
    debug_assert!(d_li.y0 >= met1_track(6) - LICON / 2 && d_li.y1 <= met1_track(7) + LICON / 2);
    pin_stripe(&mut cell, site_centre(1), met1_track(6) - LICON / 2, met1_track(7) + LICON / 2, "D");
    pin_stripe(&mut cell, c_li.centre().x, c_li.y0, met1_track(9) + LICON / 2, "C");
    pin_stripe(&mut cell, cb_li.centre().x, met1_track(4) - LICON / 2, cb_li.y1, "CB");
    let y_pin = site_centre(3);
    pin_stripe(&mut cell, y_pin, y_n.y0, y_p.y1, "Y");
    cell.add_net(Layer::Li1, Rect::new(y_n.x0.min(y_pin - LICON / 2), y_n.y0, y_n.x1, y_p.y1), "Y");

    finish(&mut cell, sizes);
    Ok(cell)
}

/// Drive 2 mirrors drive 1 about a shared output contact on the middle site
/// boundary. The clock pads sit on the right clock column only, which frees
/// the left one for the D pad and the Y pin beside the output run.
fn draw_drive2(spec: &CellSpec, sizes: &Sizes) -> Result<Cell> {
    let mut cell = frame(spec.name, 6, CellClass::Core, true);
    let w_data_p = sizes.width("data_p");
    let w_clock_p = sizes.width("clock_p");
    let w_clock_n = sizes.width("clock_n");
    let w_data_n = sizes.width("data_n");

    // Gate columns, symmetric about the output
    let output = cell.width / 2;
    let clocks = [output - CLOCK_TO_OUTPUT, output + CLOCK_TO_OUTPUT];
    let datas = [clocks[0] - STEP_PITCH, clocks[1] + STEP_PITCH];
    let supplies = [datas[0] - GATE_TO_CONTACT, datas[1] + GATE_TO_CONTACT];

    // Diffusion, one strip a row
    for (kind, w_data, w_clock) in [(Kind::P, w_data_p, w_clock_p), (Kind::N, w_data_n, w_clock_n)] {
        let stops = [
            Stop::Contact(supplies[0]),
            Stop::Gate(datas[0], w_data),
            Stop::Gate(clocks[0], w_clock),
            Stop::Contact(output),
            Stop::Gate(clocks[1], w_clock),
            Stop::Gate(datas[1], w_data),
            Stop::Contact(supplies[1]),
        ];
        strip(&mut cell, kind, &stops);
        for x in supplies {
            supply_contact(&mut cell, kind, x, w_data);
        }
    }
    let y_n = contact_column_within(&mut cell, Kind::N, output, w_clock_n, "Y", Coord::MIN, N_CONTACT_TOP);
    let y_p = contact_column_within(&mut cell, Kind::P, output, w_clock_p, "Y", P_CONTACT_BOTTOM, Coord::MAX);

    // Data gates, joined under the clock columns' gap
    for x in datas {
        gate(&mut cell, x, Kind::N.endcap(), Kind::P.endcap());
    }
    poly_bar(&mut cell, datas[0], datas[1], ROW_MID);
    let d_x = site_centre(1);
    let pad = LICON / 2 + PAD_SIDE;
    poly_contact(&mut cell, d_x, ROW_MID, d_x - pad, d_x + pad, "D");

    // Clock gates, split between the rows and joined by bars
    for x in clocks {
        gate(&mut cell, x, ROW_HIGH - HALF_GATE, Kind::P.endcap());
        gate(&mut cell, x, Kind::N.endcap(), ROW_LOW + HALF_GATE);
    }
    poly_bar(&mut cell, clocks[0], clocks[1], ROW_HIGH);
    poly_bar(&mut cell, clocks[0], clocks[1], ROW_LOW);
    let clock_pin = site_centre(4);
    let c_li = poly_contact(&mut cell, clocks[1], ROW_HIGH, clocks[1] - pad, clocks[1] + pad, "C");
    let cb_li = poly_contact(&mut cell, clocks[1], ROW_LOW, clocks[1] - pad, clocks[1] + pad, "CB");
    for (li, net) in [(c_li, "C"), (cb_li, "CB")] {
        cell.add_net(Layer::Li1, Rect::new(li.x0, li.y0, clock_pin + LICON / 2, li.y1), net);
    }
    npc_band(&mut cell);

    // Pins, each reaching two met1 tracks
    pin_stripe(&mut cell, d_x, met1_track(6) - LICON / 2, met1_track(7) + LICON / 2, "D");
    pin_stripe(&mut cell, clock_pin, met1_track(7) - LICON / 2, met1_track(8) + LICON / 2, "C");
    pin_stripe(&mut cell, clock_pin, met1_track(5) - LICON / 2, met1_track(6) + LICON / 2, "CB");
    let y_pin = site_centre(2);
    pin_stripe(&mut cell, y_pin, y_n.y0, y_p.y1, "Y");
    cell.add_net(Layer::Li1, Rect::new(y_pin - LICON / 2, y_n.y0, y_n.x1, y_p.y1), "Y");

    finish(&mut cell, sizes);
    Ok(cell)
}

/// Hvt pull-up and the signal pins.
fn finish(cell: &mut Cell, sizes: &Sizes) {
    hvt_implant(cell, sizes.all_hvt());
    for (name, direction) in [("D", Direction::Input), ("C", Direction::Input), ("CB", Direction::Input), ("Y", Direction::Output)] {
        cell.add_pin(name, direction, PinUse::Signal);
    }
}
