// C2MOS-clocked DCVS XOR2/XNOR2

use super::devices::*;
use super::{CellSpec, Group};
use crate::error::Result;
use crate::geometry::{Cell, CellClass, Coord, Direction, PinUse, Rect};
use crate::layers::Layer;
use crate::sizes::Sizes;
use crate::template::{frame, met1_track, site_centre};

const PORTS: &[&str] = &["A", "A_N", "B", "B_N", "C", "CB", "VGND", "VNB", "VPB", "VPWR", "X", "X_N"];

const GROUPS: &[Group] = &[
    Group { name: "clock_p", kind: Kind::P },
    Group { name: "cross_p", kind: Kind::P },
    Group { name: "clock_n", kind: Kind::N },
    Group { name: "data_n", kind: Kind::N },
];

pub const NAMES: [&str; 2] = ["gecas16__c2xor2_1", "gecas16__c2xor2_2"];

/// Columns of one core, counted from its X run. The X tree's strip runs
/// from the X contact to a second tx contact, the X_N tree's strip from a
/// txn contact to the X_N contact beside the far run. Gates are 0.48 um
/// apart so that every nfet has its pad in the lower row.
mod at {
    use crate::geometry::Coord;

    pub const X_CONTACT: Coord = 125;
    pub const CB_X: Coord = 340;
    pub const TX: Coord = 580;
    pub const A_X: Coord = 820;
    pub const B_X: Coord = 1300;
    pub const GND_X: Coord = 1540;
    pub const BN_X: Coord = 1780;
    pub const AN_X: Coord = 2260;
    pub const TX_END: Coord = 2475;
    pub const TXN: Coord = 2995;
    pub const AN_XN: Coord = 3210;
    pub const B_XN: Coord = 3690;
    pub const GND_XN: Coord = 3930;
    pub const BN_XN: Coord = 4170;
    pub const A_XN: Coord = 4650;
    pub const TXN_END: Coord = 4890;
    pub const CB_XN: Coord = 5130;
    pub const XN_CONTACT: Coord = 5345;
    pub const XN_RUN: Coord = 5520;

    // Pfets: the X_N-gated load beside X, then the X-gated load and the
    // clocked pfet in a second strip, whose source ties to the first over met1
    pub const GATE_XN: Coord = 340;
    pub const S: Coord = 555;
    pub const XN_P: Coord = 1085;
    pub const GATE_X: Coord = 1300;
    pub const GATE_X_PAD: Coord = 1425;
    pub const S2: Coord = 1605;
    pub const CLOCK: Coord = 1910;
    pub const VPWR: Coord = 2125;

    // Pins, on site centres
    pub const CB_PIN: Coord = 460;
    pub const A_PIN: Coord = 920;
    pub const B_PIN: Coord = 1380;
    pub const BN_PIN: Coord = 1840;
    pub const AN_PIN: Coord = 2300;
    pub const C_PIN: Coord = 1840;
}

/// Met1 tracks: tree ties, then the inputs, the X feedback, C (drive 2),
/// the X_N net and the pfet source tie.
const TIE_TRACK: i64 = 2;
const BN_TRACK: i64 = 3;
const AN_TRACK: i64 = 4;
const B_TRACK: i64 = 5;
const A_TRACK: i64 = 6;
const X_TRACK: i64 = 7;
const C_TRACK: i64 = 8;
const XN_TRACK: i64 = 10;
const S_TRACK: i64 = 12;

/// Li1 of the contacts beside a pad's leg keeps clear of it.
const BELOW_TRACK_3: Coord = met1_track(3) - LICON / 2 - LI_SPACING;
const BELOW_TRACK_4: Coord = met1_track(4) - LICON / 2 - LI_SPACING;

pub fn spec(name: &'static str) -> CellSpec {
    CellSpec { name, ports: PORTS, groups: GROUPS, draw }
}

/// One XOR core, placed by its X run and the direction it grows in.
struct Core {
    run: Coord,
    dir: Coord,
}

impl Core {
    fn x(&self, offset: Coord) -> Coord {
        self.run + self.dir * offset
    }

    /// A strip given by offsets from the run, with a width at each gate.
    fn strip(&self, cell: &mut Cell, kind: Kind, stops: &[(Coord, Option<Coord>)]) {
        let stops = stops
            .iter()
            .map(|&(offset, width)| match width {
                Some(w) => Stop::Gate(self.x(offset), w),
                None => Stop::Contact(self.x(offset)),
            })
            .collect();
        strip_outward(cell, kind, self.dir, stops);
    }
}

struct Widths {
    clock_p: Coord,
    cross_p: Coord,
    clock_n: Coord,
    data_n: Coord,
}

fn draw(spec: &CellSpec, sizes: &Sizes) -> Result<Cell> {
    let drive2 = spec.name.ends_with("_2");
    let sites = if drive2 { 25 } else { 13 };
    let mut cell = frame(spec.name, sites, CellClass::Core, true);
    let widths = Widths {
        clock_p: sizes.width("clock_p"),
        cross_p: sizes.width("cross_p"),
        clock_n: sizes.width("clock_n"),
        data_n: sizes.width("data_n"),
    };

    // Drive 2 mirrors a second core about the shared X run
    let run = if drive2 { site_centre(12) } else { site_centre(0) };
    let cores: Vec<Core> =
        if drive2 { vec![Core { run, dir: -1 }, Core { run, dir: 1 }] } else { vec![Core { run, dir: 1 }] };
    let x_contact = if drive2 { run } else { run + at::X_CONTACT };
    for core in &cores {
        draw_core(&mut cell, core, x_contact, &widths);
    }

    // X contacts and run, which is the X pin
    let x_n = contact_column_within(&mut cell, Kind::N, x_contact, widths.clock_n, "X", Coord::MIN, N_CONTACT_TOP);
    let x_p = contact_column_within(&mut cell, Kind::P, x_contact, widths.cross_p, "X", P_CONTACT_BOTTOM, Coord::MAX);
    if x_contact != run {
        for li in [x_n, x_p] {
            cell.add_net(Layer::Li1, Rect::new(run - LICON / 2, li.y0, li.x1, li.y1), "X");
        }
    }
    pin_stripe(&mut cell, run, x_n.y0, x_p.y1, "X");

    // CB: one poly bar in the middle row joins every CB gate
    let cb_gates: Vec<Coord> = cores.iter().flat_map(|c| [c.x(at::CB_X), c.x(at::CB_XN)]).collect();
    let (cb_left, cb_right) = (*cb_gates.iter().min().unwrap(), *cb_gates.iter().max().unwrap());
    poly_bar(&mut cell, cb_left, cb_right, ROW_MID);

    // Inputs over met1, each wire widened at its mcons
    let inputs = [
        ("A", [at::A_X, at::A_XN], A_TRACK),
        ("B", [at::B_X, at::B_XN], B_TRACK),
        ("A_N", [at::AN_X, at::AN_XN], AN_TRACK),
        ("B_N", [at::BN_X, at::BN_XN], BN_TRACK),
    ];
    for (net, offsets, track) in inputs {
        let xs: Vec<Coord> = cores.iter().flat_map(|c| offsets.map(|o| c.x(o))).collect();
        track_wire(&mut cell, &xs, met1_track(track), net);
    }

    // X feedback to the X-gated loads, X_N to its runs, C across drive 2
    let mut x_ends: Vec<Coord> = cores.iter().map(|c| c.x(at::GATE_X_PAD)).collect();
    x_ends.push(run);
    mcon(&mut cell, run, met1_track(X_TRACK));
    track_wire(&mut cell, &x_ends, met1_track(X_TRACK), "X");
    let xn_ends: Vec<Coord> = cores.iter().flat_map(|c| [c.x(at::XN_P), c.x(at::XN_RUN)]).collect();
    track_wire(&mut cell, &xn_ends, met1_track(XN_TRACK), "X_N");
    if drive2 {
        let c_pads: Vec<Coord> = cores.iter().map(|c| c.x(at::CLOCK)).collect();
        for &x in &c_pads {
            cell.add_net(
                Layer::Li1,
                Rect::new(x - LICON / 2, ROW_HIGH, x + LICON / 2, met1_track(C_TRACK) + LICON / 2),
                "C",
            );
            mcon(&mut cell, x, met1_track(C_TRACK));
        }
        track_wire(&mut cell, &c_pads, met1_track(C_TRACK), "C");
    }

    // Pins of the last core
    let last = cores.last().unwrap();
    pin_stripe(&mut cell, last.x(at::CB_PIN), met1_track(5) - LICON / 2, met1_track(6) + LICON / 2, "CB");
    pin_stripe(&mut cell, last.x(at::A_PIN), met1_track(5) - LICON / 2, met1_track(6) + LICON / 2, "A");
    pin_stripe(&mut cell, last.x(at::B_PIN), met1_track(5) - LICON / 2, met1_track(6) + LICON / 2, "B");
    pin_stripe(&mut cell, last.x(at::BN_PIN), met1_track(4) - LICON / 2, met1_track(5) + LICON / 2, "B_N");
    pin_stripe(&mut cell, last.x(at::AN_PIN), met1_track(4) - LICON / 2, met1_track(5) + LICON / 2, "A_N");
    pin_stripe(&mut cell, last.x(at::C_PIN), met1_track(7) - LICON / 2, met1_track(8) + LICON / 2, "C");
    npc_band(&mut cell);

    // Hvt loads and clocked pfet
    hvt_implant(&mut cell, sizes.all_hvt());

    for (name, direction) in [
        ("A", Direction::Input),
        ("A_N", Direction::Input),
        ("B", Direction::Input),
        ("B_N", Direction::Input),
        ("C", Direction::Input),
        ("CB", Direction::Input),
        ("X", Direction::Output),
        ("X_N", Direction::Output),
    ] {
        cell.add_pin(name, direction, PinUse::Signal);
    }
    Ok(cell)
}

fn draw_core(cell: &mut Cell, core: &Core, x_contact: Coord, w: &Widths) {
    let (clock_n, data_n) = (Some(w.clock_n), Some(w.data_n));

    // Nfet strips: the X tree and the X_N tree
    let x_offset = (x_contact - core.run) * core.dir;
    core.strip(
        cell,
        Kind::N,
        &[
            (x_offset, None),
            (at::CB_X, clock_n),
            (at::TX, None),
            (at::A_X, data_n),
            (at::B_X, data_n),
            (at::GND_X, None),
            (at::BN_X, data_n),
            (at::AN_X, data_n),
            (at::TX_END, None),
        ],
    );
    core.strip(
        cell,
        Kind::N,
        &[
            (at::TXN, None),
            (at::AN_XN, data_n),
            (at::B_XN, data_n),
            (at::GND_XN, None),
            (at::BN_XN, data_n),
            (at::A_XN, data_n),
            (at::TXN_END, None),
            (at::CB_XN, clock_n),
            (at::XN_CONTACT, None),
        ],
    );

    // Nfet contacts, kept clear of the pads and legs beside them
    let narrow = w.clock_n.min(w.data_n);
    let tie = met1_track(TIE_TRACK);
    for (offset, net, width, ceiling) in [
        (at::TX, "tx", narrow, N_CONTACT_TOP),
        (at::TX_END, "tx", w.data_n, BELOW_TRACK_4),
        (at::TXN, "txn", w.data_n, BELOW_TRACK_4),
        (at::TXN_END, "txn", narrow, N_CONTACT_TOP),
    ] {
        let x = core.x(offset);
        let li = contact_column_within(cell, Kind::N, x, width, net, Coord::MIN, ceiling);
        mcon_landing(cell, li, x, tie, net);
    }
    track_wire(cell, &[core.x(at::TX), core.x(at::TX_END)], tie, "tx");
    track_wire(cell, &[core.x(at::TXN), core.x(at::TXN_END)], tie, "txn");
    for offset in [at::GND_X, at::GND_XN] {
        supply_contact_within(cell, Kind::N, core.x(offset), w.data_n, Coord::MIN, BELOW_TRACK_3);
    }
    let xn = core.x(at::XN_CONTACT);
    let run = core.x(at::XN_RUN);
    let li = contact_column_within(cell, Kind::N, xn, w.clock_n, "X_N", Coord::MIN, N_CONTACT_TOP);
    cell.add_net(Layer::Li1, li.bounding(&Rect::new(run - LICON / 2, li.y0, run + LICON / 2, li.y1)), "X_N");
    pin_stripe(cell, run, li.y0, met1_track(13) + LICON / 2, "X_N");
    mcon(cell, run, met1_track(XN_TRACK));

    // Pfet strips: X_N-gated load, then X-gated load and clocked pfet
    let (clock_p, cross_p) = (Some(w.clock_p), Some(w.cross_p));
    core.strip(cell, Kind::P, &[(x_offset, None), (at::GATE_XN, cross_p), (at::S, None)]);
    core.strip(
        cell,
        Kind::P,
        &[(at::XN_P, None), (at::GATE_X, cross_p), (at::S2, None), (at::CLOCK, clock_p), (at::VPWR, None)],
    );
    supply_contact_within(cell, Kind::P, core.x(at::VPWR), w.clock_p, P_CONTACT_BOTTOM, Coord::MAX);
    let s_track = met1_track(S_TRACK);
    for (offset, width) in [(at::S, w.cross_p), (at::S2, w.cross_p.min(w.clock_p))] {
        let x = core.x(offset);
        let li = contact_column_within(cell, Kind::P, x, width, "s", P_CONTACT_BOTTOM, Coord::MAX);
        mcon_landing(cell, li, x, s_track, "s");
    }
    track_wire(cell, &[core.x(at::S), core.x(at::S2)], s_track, "s");

    // X_N-gated load: pad, and li1 in the upper row to the X_N pfet contact
    let pad = LICON / 2 + PAD_SIDE;
    let gate_xn = core.x(at::GATE_XN);
    let xn_p = core.x(at::XN_P);
    let li = contact_column(cell, Kind::P, xn_p, w.cross_p, "X_N");
    let row_high = Rect::centred(0, ROW_HIGH, 0, LICON);
    cell.add_net(Layer::Li1, Rect::new(xn_p - LICON / 2, row_high.y0, xn_p + LICON / 2, li.y1), "X_N");
    cell.add_net(Layer::Li1, Rect::new(gate_xn, row_high.y0, xn_p, row_high.y1).grow_xy(LICON / 2, 0), "X_N");
    poly_contact(cell, gate_xn, ROW_HIGH, gate_xn - pad, gate_xn + pad, "X_N");
    mcon(cell, xn_p, met1_track(XN_TRACK));

    // X-gated load: pad outward of its gate, li1 down to its met1 track
    let x_pad = core.x(at::GATE_X_PAD);
    let li = poly_contact(cell, x_pad, ROW_HIGH, x_pad - pad, x_pad + pad, "X");
    mcon_landing(cell, li, x_pad, met1_track(X_TRACK), "X");

    // Clocked pfet pad
    let clock = core.x(at::CLOCK);
    poly_contact(cell, clock, ROW_HIGH, clock - pad, clock + pad, "C");

    // Gates: pfet-only from the upper row, nfet-only to the lower row, and
    // the CB gates up to the middle-row bar
    let (bottom, top) = (Kind::N.endcap(), Kind::P.endcap());
    for offset in [at::GATE_XN, at::GATE_X, at::CLOCK] {
        gate(cell, core.x(offset), ROW_HIGH - HALF_GATE, top);
    }
    for offset in [at::CB_X, at::CB_XN] {
        gate(cell, core.x(offset), bottom, ROW_MID + HALF_GATE);
    }

    // Nfet pads in the lower row, with legs to the input tracks
    let cb = core.x(at::CB_X);
    poly_contact(cell, cb, ROW_LOW, cb - pad, cb + pad, "CB");
    for (offset, net, track) in [
        (at::A_X, "A", A_TRACK),
        (at::A_XN, "A", A_TRACK),
        (at::B_X, "B", B_TRACK),
        (at::B_XN, "B", B_TRACK),
        (at::BN_X, "B_N", BN_TRACK),
        (at::BN_XN, "B_N", BN_TRACK),
        (at::AN_X, "A_N", AN_TRACK),
        (at::AN_XN, "A_N", AN_TRACK),
    ] {
        let x = core.x(offset);
        gate(cell, x, bottom, ROW_LOW);
        let li = poly_contact(cell, x, ROW_LOW, x - pad, x + pad, net);
        mcon_landing(cell, li, x, met1_track(track), net);
    }
}
