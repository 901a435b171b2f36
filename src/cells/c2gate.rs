// C2MOS NAND2 and NOR2

use super::devices::*;
use super::{CellSpec, Group};
use crate::error::Result;
use crate::geometry::{Cell, CellClass, Coord, Direction, PinUse, Rect};
use crate::layers::Layer;
use crate::sizes::Sizes;
use crate::template::{frame, met1_track, site_centre, CELL_HEIGHT};

const PORTS: &[&str] = &["A", "B", "C", "CB", "VGND", "VNB", "VPB", "VPWR", "Y"];

const GROUPS: &[Group] = &[
    Group { name: "data_p", kind: Kind::P },
    Group { name: "clock_p", kind: Kind::P },
    Group { name: "clock_n", kind: Kind::N },
    Group { name: "data_n", kind: Kind::N },
];

pub const NAMES: [&str; 4] = ["gecas16__c2nand2_1", "gecas16__c2nand2_2", "gecas16__c2nor2_1", "gecas16__c2nor2_2"];

/// Output run to clock gate, so the clock pads clear the run's li1.
const RUN_TO_CLOCK: Coord = 340;

/// Gate pitch over an open node or a contact. Pads of neighbouring gates in
/// the same or adjacent rows keep the 0.21 um poly spacing at this pitch.
const PITCH: Coord = 480;

/// The B pad sits outward of its gate, on a site centre.
const B_PAD_OFFSET: Coord = 80;

/// Pins sit on the site centre beside their pad.
const CLOCK_PIN_OFFSET: Coord = 120;
const A_PIN_OFFSET: Coord = 100;

pub fn spec(name: &'static str) -> CellSpec {
    CellSpec { name, ports: PORTS, groups: GROUPS, draw }
}

/// Gate columns of one half, counted outward from the output, and the
/// input on its inner data gate.
struct Half {
    dir: Coord,
    clock: Coord,
    inner: Coord,
    outer: Coord,
    end: Coord,
    inner_net: &'static str,
}

impl Half {
    fn new(run: Coord, dir: Coord, inner_net: &'static str) -> Half {
        let clock = run + dir * RUN_TO_CLOCK;
        let inner = clock + dir * PITCH;
        let outer = inner + dir * PITCH;
        Half { dir, clock, inner, outer, end: outer + dir * GATE_TO_CONTACT, inner_net }
    }

    /// The inner or outer gate of a net.
    fn gate_of(&self, net: &str) -> Coord {
        if net == self.inner_net {
            self.inner
        } else {
            self.outer
        }
    }
}

/// Met1 tracks of the drive-2 inputs, over the series row: A, then B.
fn input_tracks(nand: bool) -> [Coord; 2] {
    if nand {
        [met1_track(3), met1_track(4)]
    } else {
        [met1_track(12), met1_track(11)]
    }
}

/// Supply contacts at the ends of a drive-2 series row keep clear of the
/// input legs beside them.
const SERIES_END_LIMIT: Coord = met1_track(3) - LICON / 2 - LI_SPACING;

fn draw(spec: &CellSpec, sizes: &Sizes) -> Result<Cell> {
    let nand = spec.name.contains("nand");
    let drive2 = spec.name.ends_with("_2");
    let sites = if drive2 { 9 } else { 5 };
    let mut cell = frame(spec.name, sites, CellClass::Core, true);

    // Output run and contacts: drive 2 shares one output column between
    // mirrored halves; drive 1 moves its contacts off the run, which sits on
    // the first site centre. The halves of drive 2 take A and B in opposite
    // order, so an input that turns off while the cell holds disturbs the
    // stack of one half only.
    let run = if drive2 { site_centre(4) } else { site_centre(0) };
    let output = if drive2 { run } else { run + RUN_TO_CLOCK - GATE_TO_CONTACT };
    let halves: Vec<Half> =
        if drive2 { vec![Half::new(run, -1, "A"), Half::new(run, 1, "B")] } else { vec![Half::new(run, 1, "A")] };

    let w = |group: &str| sizes.width(group);
    let (w_data_p, w_clock_p, w_clock_n, w_data_n) = (w("data_p"), w("clock_p"), w("clock_n"), w("data_n"));

    // Diffusion, contacts and ties of each row
    for (kind, w_clock, w_data) in [(Kind::P, w_clock_p, w_data_p), (Kind::N, w_clock_n, w_data_n)] {
        let series = (kind == Kind::N) == nand;
        let (mut floor, mut ceiling) = match kind {
            Kind::N => (Coord::MIN, N_CONTACT_TOP),
            Kind::P => (P_CONTACT_BOTTOM, Coord::MAX),
        };
        if drive2 && series {
            match kind {
                Kind::N => ceiling = SERIES_END_LIMIT,
                Kind::P => floor = CELL_HEIGHT - SERIES_END_LIMIT,
            }
        }
        for half in &halves {
            if series {
                let stops = vec![
                    Stop::Contact(output),
                    Stop::Gate(half.clock, w_clock),
                    Stop::Gate(half.inner, w_data),
                    Stop::Gate(half.outer, w_data),
                    Stop::Contact(half.end),
                ];
                strip_outward(&mut cell, kind, half.dir, stops);
                supply_contact_within(&mut cell, kind, half.end, w_data, floor, ceiling);
            } else {
                parallel_row(&mut cell, kind, half, output, w_clock, w_data);
            }
        }
    }

    // Output contacts and the run, which is the Y pin
    let y_n = contact_column_within(&mut cell, Kind::N, output, w_clock_n, "Y", Coord::MIN, N_CONTACT_TOP);
    let y_p = contact_column_within(&mut cell, Kind::P, output, w_clock_p, "Y", P_CONTACT_BOTTOM, Coord::MAX);
    if output != run {
        for li in [y_n, y_p] {
            cell.add_net(Layer::Li1, Rect::new(run - LICON / 2, li.y0, li.x1, li.y1), "Y");
        }
    }
    pin_stripe(&mut cell, run, y_n.y0, y_p.y1, "Y");

    // Gates: the clock column is split, C over the pfets and CB under them
    let full = (Kind::N.endcap(), Kind::P.endcap());
    for half in &halves {
        gate(&mut cell, half.clock, ROW_HIGH - HALF_GATE, full.1);
        gate(&mut cell, half.clock, full.0, ROW_LOW + HALF_GATE);
        gate(&mut cell, half.inner, full.0, full.1);
        gate(&mut cell, half.outer, full.0, full.1);
    }

    // Clock pads and pins on the last half
    let pad = LICON / 2 + PAD_SIDE;
    let last = halves.last().unwrap();
    let clock_pin = last.clock + last.dir * CLOCK_PIN_OFFSET;
    poly_contact(&mut cell, last.clock, ROW_HIGH, last.clock - pad, last.clock + pad, "C");
    poly_contact(&mut cell, last.clock, ROW_LOW, last.clock - pad, last.clock + pad, "CB");
    pin_stripe(&mut cell, clock_pin, met1_track(7) - LICON / 2, met1_track(8) + LICON / 2, "C");
    pin_stripe(&mut cell, clock_pin, met1_track(5) - LICON / 2, met1_track(6) + LICON / 2, "CB");

    // Data pads and pins
    if drive2 {
        let (left, right) = (&halves[0], &halves[1]);
        poly_bar(&mut cell, left.clock, right.clock, ROW_HIGH);
        poly_bar(&mut cell, left.clock, right.clock, ROW_LOW);
        inputs_drive2(&mut cell, nand, &halves);
    } else {
        poly_contact(&mut cell, last.inner, ROW_MID, last.inner - pad, last.inner + pad, "A");
        pin_stripe(&mut cell, last.inner + A_PIN_OFFSET, met1_track(6) - LICON / 2, met1_track(7) + LICON / 2, "A");
        let b_pad = last.outer + B_PAD_OFFSET;
        poly_contact(&mut cell, b_pad, ROW_HIGH, b_pad - pad, b_pad + pad, "B");
        pin_stripe(&mut cell, b_pad, met1_track(7) - LICON / 2, met1_track(8) + LICON / 2, "B");
    }
    npc_band(&mut cell);

    // Hvt pull-up
    hvt_implant(&mut cell, sizes.all_hvt());

    for (name, direction) in [
        ("A", Direction::Input),
        ("B", Direction::Input),
        ("C", Direction::Input),
        ("CB", Direction::Input),
        ("Y", Direction::Output),
    ] {
        cell.add_pin(name, direction, PinUse::Signal);
    }
    Ok(cell)
}

/// Drive 2 joins each input's inner gate in one half to its outer gate in
/// the other over met1, above the series row, which has no contact between
/// the clock gate and the supply. Inner gates take their pads in the middle
/// row and outer gates on the series side, and li1 legs run from the pads
/// to the tracks. Each input's pin is its inner pad's site column.
fn inputs_drive2(cell: &mut Cell, nand: bool, halves: &[Half]) {
    let pad = LICON / 2 + PAD_SIDE;
    let outer_row = if nand { ROW_LOW } else { ROW_HIGH };
    for (net, track) in ["A", "B"].into_iter().zip(input_tracks(nand)) {
        let mut ends = Vec::new();
        for half in halves {
            let x = half.gate_of(net);
            let row = if x == half.inner { ROW_MID } else { outer_row };
            let li = poly_contact(cell, x, row, x - pad, x + pad, net);
            mcon_landing(cell, li, x, track, net);
            ends.push(x);
            if x == half.inner {
                let pin = x + half.dir * A_PIN_OFFSET;
                pin_stripe(cell, pin, met1_track(6) - LICON / 2, met1_track(7) + LICON / 2, net);
            }
        }
        track_wire(cell, &ends, track, net);
    }
}

/// The parallel network: the clock device and the two data devices share
/// the node between clock and data (contacted twice, tied past the supply
/// contact) and the supply contact between A and B.
fn parallel_row(cell: &mut Cell, kind: Kind, half: &Half, output: Coord, w_clock: Coord, w_data: Coord) {
    let node = (half.clock + half.inner) / 2;
    let supply = (half.inner + half.outer) / 2;
    let stops = vec![
        Stop::Contact(output),
        Stop::Gate(half.clock, w_clock),
        Stop::Contact(node),
        Stop::Gate(half.inner, w_data),
        Stop::Contact(supply),
        Stop::Gate(half.outer, w_data),
        Stop::Contact(half.end),
    ];
    strip_outward(cell, kind, half.dir, stops);

    // Tie band, and the supply contact kept off it
    let (net, tie) = match kind {
        Kind::N => ("n_mid", N_TIE),
        Kind::P => ("p_mid", P_TIE),
    };
    let (floor, ceiling) = match kind {
        Kind::N => (Coord::MIN, tie.0 - LI_SPACING),
        Kind::P => (tie.1 + LI_SPACING, Coord::MAX),
    };
    supply_contact_within(cell, kind, supply, w_data, floor, ceiling);
    let (floor, ceiling) = match kind {
        Kind::N => (Coord::MIN, N_CONTACT_TOP),
        Kind::P => (P_CONTACT_BOTTOM, Coord::MAX),
    };
    for (x, width) in [(node, w_clock.min(w_data)), (half.end, w_data)] {
        let li = contact_column_within(cell, kind, x, width, net, floor, ceiling);
        cell.add_net(Layer::Li1, li.bounding(&Rect::new(x - LICON / 2, tie.0, x + LICON / 2, tie.1)), net);
    }
    let (x0, x1) = (node.min(half.end), node.max(half.end));
    cell.add_net(Layer::Li1, Rect::new(x0 - LICON / 2, tie.0, x1 + LICON / 2, tie.1), net);
}
