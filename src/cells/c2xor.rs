// C2MOS-clocked DCVS XOR2/XNOR2

use super::devices::*;
use super::{CellSpec, Group};
use crate::error::Result;
use crate::geometry::{Cell, CellClass, Coord, Direction, PinUse, Rect};
use crate::layers::Layer;
use crate::sizes::Sizes;
use crate::template::{frame, met1_track};

const PORTS: &[&str] = &["A", "A_N", "B", "B_N", "C", "CB", "VGND", "VNB", "VPB", "VPWR", "X", "X_N"];

const GROUPS: &[Group] = &[
    Group { name: "clock_p", kind: Kind::P },
    Group { name: "cross_p", kind: Kind::P },
    Group { name: "clock_n", kind: Kind::N },
    Group { name: "data_n", kind: Kind::N },
];

pub const NAMES: [&str; 2] = ["gecas16__c2xor2_1", "gecas16__c2xor2_2"];

/// Gate centre to diffusion licon centre inside areaid.sc (licon.11a).
pub const CONTACT_PITCH: Coord = HALF_GATE + 50 + LICON / 2;

/// Gate pitches along a strip: no contact between equal widths (poly.2),
/// a contact between equal widths, and a width step (poly.7, then poly.4).
pub const OPEN_PITCH: Coord = GATE_LENGTH + POLY_SPACING;
pub const CONTACTED_PITCH: Coord = 2 * CONTACT_PITCH;
pub const STEP_PITCH: Coord = GATE_LENGTH + SD_EXTENSION + POLY_TO_DIFF;

/// Diffusion break between two strips (difftap.3), and poly spacing (poly.2).
pub const BREAK: Coord = 270;
const POLY_SPACING: Coord = 210;

/// Pad rows of the nfet inputs, one met1 track apart: the B and B_N bridges,
/// then A, then A_N.
const LEVEL_1: Coord = met1_track(5);
const LEVEL_2: Coord = met1_track(6);
const LEVEL_3: Coord = met1_track(7);

/// Poly of the B and B_N bridges and the CB bar, just clear of the widest nfets.
const BAR: (Coord, Coord) = (NDIFF_BOTTOM + NFET_MAX + POLY_TO_DIFF, NDIFF_BOTTOM + NFET_MAX + POLY_TO_DIFF + GATE_LENGTH);

/// Met1 tracks of the tree ties and of the pfet source tie.
const TXN_TRACK: i64 = 2;
const TX_TRACK: i64 = 3;
const S_TRACK: i64 = 12;

pub fn spec(name: &'static str) -> CellSpec {
    CellSpec { name, ports: PORTS, groups: GROUPS, draw }
}

struct Widths {
    clock_p: Coord,
    cross_p: Coord,
    clock_n: Coord,
    data_n: Coord,
}

fn draw(spec: &CellSpec, sizes: &Sizes) -> Result<Cell> {
    let widths = Widths {
        clock_p: sizes.width("clock_p"),
        cross_p: sizes.width("cross_p"),
        clock_n: sizes.width("clock_n"),
        data_n: sizes.width("data_n"),
    };
    let mut cell = if spec.name.ends_with("_2") { drive_two(spec.name, &widths) } else { drive_one(spec.name, &widths) };
    npc_band(&mut cell);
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

/// A poly pad around the licon at (x, y), with li1 over the licon. `poly`
/// and `li` give the pad's and the li1's reach past the licon's centre.
fn pad(cell: &mut Cell, x: Coord, y: Coord, poly: Rect, li: Rect, net: &str) {
    cell.add(Layer::Poly, Rect::new(x + poly.x0, y + poly.y0, x + poly.x1, y + poly.y1));
    cell.add(Layer::Licon, Rect::centred(x, y, LICON, LICON));
    cell.add_net(Layer::Li1, Rect::new(x + li.x0, y + li.y0, x + li.x1, y + li.y1), net);
}

/// Pad shapes: 0.08 um of enclosure across (wide) or along (tall) the row.
const HALF: Coord = LICON / 2;
const POLY_WIDE: Rect = Rect { x0: -HALF - PAD_END, y0: -HALF - PAD_SIDE, x1: HALF + PAD_END, y1: HALF + PAD_SIDE };
const POLY_TALL: Rect = Rect { x0: -HALF - PAD_SIDE, y0: -HALF - PAD_END, x1: HALF + PAD_SIDE, y1: HALF + PAD_END };
const LI_WIDE: Rect = Rect { x0: -HALF - LI_ENCLOSURE, y0: -HALF, x1: HALF + LI_ENCLOSURE, y1: HALF };
const LI_TALL: Rect = Rect { x0: -HALF, y0: -HALF - LI_ENCLOSURE, x1: HALF, y1: HALF + LI_ENCLOSURE };

fn poly(cell: &mut Cell, x0: Coord, y0: Coord, x1: Coord, y1: Coord) {
    cell.add(Layer::Poly, Rect::new(x0, y0, x1, y1));
}

fn li1(cell: &mut Cell, x0: Coord, y0: Coord, x1: Coord, y1: Coord, net: &str) {
    cell.add_net(Layer::Li1, Rect::new(x0, y0, x1, y1), net);
}

/// A horizontal li1 band at a pad level, from x0 to x1.
fn band(cell: &mut Cell, x0: Coord, x1: Coord, level: Coord, net: &str) {
    li1(cell, x0, level - HALF, x1, level + HALF, net);
}

/// A bridge joining two nfet gates above the diffusion, with its pad on the
/// contact between them.
fn bridge(cell: &mut Cell, left: Coord, right: Coord, net: &str) -> Coord {
    for x in [left, right] {
        gate(cell, x, Kind::N.endcap(), BAR.1);
    }
    poly(cell, left - HALF_GATE, BAR.0, right + HALF_GATE, BAR.1);
    let centre = (left + right) / 2;
    pad(cell, centre, LEVEL_1, POLY_WIDE, LI_WIDE, net);
    centre
}

/// An nfet gate rising to its pad at `level`, the pad's licon at `pad_x`.
fn data_gate(cell: &mut Cell, x: Coord, pad_x: Coord, level: Coord, net: &str) {
    let top = level - HALF - PAD_END;
    gate(cell, x, Kind::N.endcap(), top);
    let poly_shape = Rect { x0: (x - HALF_GATE - pad_x).min(POLY_TALL.x0), x1: (x + HALF_GATE - pad_x).max(POLY_TALL.x1), ..POLY_TALL };
    pad(cell, pad_x, level, poly_shape, LI_WIDE, net);
}

/// A contact column of a tree node with an mcon on its tie track.
fn tie_contact(cell: &mut Cell, x: Coord, width: Coord, track: i64, net: &str) {
    let li = contact_column_within(cell, Kind::N, x, width, net, Coord::MIN, N_CONTACT_TOP);
    mcon_landing(cell, li, x, met1_track(track), net);
}

fn stops(list: &[(Coord, Option<Coord>)]) -> Vec<Stop> {
    list.iter()
        .map(|&(x, width)| match width {
            Some(w) => Stop::Gate(x, w),
            None => Stop::Contact(x),
        })
        .collect()
}

/// Drive 1 on 11 sites. The nfets take two strips, the least for a network
/// with four nodes of odd degree: X_N | CB | txn, then X | CB | tx | A B B
/// A_N | txn | A B_N B_N A_N | tx. Only the tx contact after the second CB
/// joins two widths, so the strips hold 4.515 um of diffusion and fill the
/// 4.79 um between the edge keep-outs with the break, to 5 nm. Offsets are
/// from the X_N contact.
mod at {
    use crate::geometry::Coord;

    // Short strip
    pub const CB_S: Coord = 210;
    pub const TXN_S: Coord = 420;

    // Long strip
    pub const X: Coord = 940;
    pub const CB_L: Coord = 1150;
    pub const TX: Coord = 1385;
    pub const A1: Coord = 1625;
    pub const B1: Coord = 1985;
    pub const GND1: Coord = 2195;
    pub const B2: Coord = 2405;
    pub const AN1: Coord = 2765;
    pub const TXN: Coord = 2975;
    pub const A2: Coord = 3185;
    pub const BN1: Coord = 3545;
    pub const GND2: Coord = 3755;
    pub const BN2: Coord = 3965;
    pub const AN2: Coord = 4325;
    pub const TX_END: Coord = 4535;

    // Pfets: the X-gated load beside X_N, then the X_N-gated load and the
    // clocked pfet in a strip that starts at X
    pub const GATE_X: Coord = 210;
    pub const S1: Coord = 420;
    pub const GATE_XN: Coord = 1150;
    pub const S2: Coord = 1385;
    pub const CLOCK: Coord = 1625;
    pub const VPWR: Coord = 1835;

    // Pins and runs, on site centres
    pub const XN_PIN: Coord = -30;
    pub const CB_PIN: Coord = 430;
    pub const X_PIN: Coord = 890;
    pub const B_PIN: Coord = 1810;
    pub const C_PIN: Coord = 1810;
    pub const A_PIN: Coord = 2270;
    pub const AN_PIN: Coord = 3650;
    pub const BN_PIN: Coord = 4110;
}

/// One drive 1 core, placed by its X_N contact and the direction it grows in.
struct Core {
    origin: Coord,
    dir: Coord,
    /// Nets of this core's internal nodes end in this suffix.
    suffix: &'static str,
    /// The core that draws the X_N contacts and run, the pad of the X_N-gated
    /// load and the pins; a mirrored second core shares them.
    first: bool,
    /// Offsets of the X-gated load's pad and of the X_N run's pad.
    gate_x_pad: Coord,
    runner_pad: Coord,
    /// Tops of the A and A_N stripes.
    a_top: Coord,
    an_top: Coord,
}

impl Core {
    fn x(&self, offset: Coord) -> Coord {
        self.origin + self.dir * offset
    }

    /// The span between two offsets, left to right.
    fn span(&self, a: Coord, b: Coord) -> (Coord, Coord) {
        let (x0, x1) = (self.x(a), self.x(b));
        (x0.min(x1), x0.max(x1))
    }

    fn li1(&self, cell: &mut Cell, a: Coord, y0: Coord, b: Coord, y1: Coord, net: &str) {
        let (x0, x1) = self.span(a, b);
        li1(cell, x0, y0, x1, y1, net);
    }

    fn poly(&self, cell: &mut Cell, a: Coord, y0: Coord, b: Coord, y1: Coord) {
        let (x0, x1) = self.span(a, b);
        poly(cell, x0, y0, x1, y1);
    }

    /// A pad shape given along the core's direction.
    fn shape(&self, r: Rect) -> Rect {
        if self.dir > 0 {
            r
        } else {
            Rect { x0: -r.x1, x1: -r.x0, ..r }
        }
    }

    /// A strip from offsets, with a width at each gate.
    fn strip(&self, cell: &mut Cell, kind: Kind, list: &[(Coord, Option<Coord>)]) {
        let moved: Vec<(Coord, Option<Coord>)> = list.iter().map(|&(o, w)| (self.x(o), w)).collect();
        strip_outward(cell, kind, self.dir, stops(&moved));
    }

    fn net(&self, name: &str) -> String {
        format!("{name}{}", self.suffix)
    }

    /// A pin where this core has the pins, plain li1 otherwise.
    fn stripe(&self, cell: &mut Cell, offset: Coord, y0: Coord, y1: Coord, net: &str) {
        let x = self.x(offset);
        if self.first {
            pin_stripe(cell, x, y0, y1, net);
        } else {
            li1(cell, x - HALF, y0, x + HALF, y1, net);
        }
    }
}

fn draw_core(c: &mut Cell, k: &Core, w: &Widths) {
    use at::*;
    let (clock, data) = (Some(w.clock_n), Some(w.data_n));
    let (txn, tx, s) = (k.net("txn"), k.net("tx"), k.net("s"));

    // Nfet strips
    k.strip(c, Kind::N, &[(0, None), (CB_S, clock), (TXN_S, None)]);
    k.strip(
        c,
        Kind::N,
        &[
            (X, None),
            (CB_L, clock),
            (TX, None),
            (A1, data),
            (B1, data),
            (GND1, None),
            (B2, data),
            (AN1, data),
            (TXN, None),
            (A2, data),
            (BN1, data),
            (GND2, None),
            (BN2, data),
            (AN2, data),
            (TX_END, None),
        ],
    );

    // Nfet contacts and the tree ties over met1
    let x_n = contact_column_within(c, Kind::N, k.x(X), w.clock_n, "X", Coord::MIN, N_CONTACT_TOP);
    tie_contact(c, k.x(TXN_S), w.clock_n, TXN_TRACK, &txn);
    tie_contact(c, k.x(TXN), w.data_n, TXN_TRACK, &txn);
    tie_contact(c, k.x(TX), w.clock_n.min(w.data_n), TX_TRACK, &tx);
    tie_contact(c, k.x(TX_END), w.data_n, TX_TRACK, &tx);
    track_wire(c, &[k.x(TXN_S), k.x(TXN)], met1_track(TXN_TRACK), &txn);
    track_wire(c, &[k.x(TX), k.x(TX_END)], met1_track(TX_TRACK), &tx);
    for offset in [GND1, GND2] {
        supply_contact_within(c, Kind::N, k.x(offset), w.data_n, Coord::MIN, N_CONTACT_TOP);
    }

    // Pfet strips
    let (clock_p, cross_p) = (Some(w.clock_p), Some(w.cross_p));
    k.strip(c, Kind::P, &[(0, None), (GATE_X, cross_p), (S1, None)]);
    k.strip(c, Kind::P, &[(X, None), (GATE_XN, cross_p), (S2, None), (CLOCK, clock_p), (VPWR, None)]);
    let x_p = contact_column_within(c, Kind::P, k.x(X), w.cross_p, "X", P_CONTACT_BOTTOM, Coord::MAX);
    supply_contact_within(c, Kind::P, k.x(VPWR), w.clock_p, P_CONTACT_BOTTOM, Coord::MAX);
    let s_track = met1_track(S_TRACK);
    for (offset, width) in [(S1, w.cross_p), (S2, w.cross_p.min(w.clock_p))] {
        let x = k.x(offset);
        let li = contact_column_within(c, Kind::P, x, width, &s, P_CONTACT_BOTTOM, Coord::MAX);
        mcon_landing(c, li, x, s_track, &s);
    }
    track_wire(c, &[k.x(S1), k.x(S2)], s_track, &s);

    // X run
    k.stripe(c, X_PIN, x_n.y0, x_p.y1, "X");

    // CB: both gates join a bar above the diffusion, with the pad between the runs
    let endcap_p = Kind::P.endcap();
    for offset in [CB_S, CB_L] {
        gate(c, k.x(offset), Kind::N.endcap(), BAR.1);
    }
    k.poly(c, 0, BAR.0, CB_L + HALF_GATE, BAR.1);
    if k.first {
        let cb_pad = k.x(X_PIN - LICON - LI_SPACING);
        pad(c, cb_pad, LEVEL_1, POLY_WIDE, LI_TALL, "CB");
        k.li1(c, CB_PIN - HALF, LEVEL_1 - HALF, X_PIN - LICON - LI_SPACING + HALF, LEVEL_1 + HALF, "CB");
        pin_stripe(c, k.x(CB_PIN), LEVEL_1 - HALF, LEVEL_2 + HALF, "CB");
    }

    // X-gated load: pad in the upper row, li1 across to the X run
    let high = ROW_HIGH;
    gate(c, k.x(GATE_X), high - HALF - PAD_SIDE, endcap_p);
    let shape = k.shape(Rect { x0: GATE_X - HALF_GATE - k.gate_x_pad, ..POLY_WIDE });
    pad(c, k.x(k.gate_x_pad), high, shape, LI_TALL, "X");
    k.li1(c, k.gate_x_pad - HALF, high - HALF, X_PIN + HALF, high + HALF, "X");

    // X_N-gated load: a poly runner under the X run to a pad on the X_N run,
    // between the CB pad below and the X-gated pad above
    let lowest = LEVEL_1 + POLY_WIDE.y1 + POLY_SPACING + HALF_GATE;
    let highest = high + POLY_WIDE.y0 - POLY_SPACING - POLY_WIDE.y1;
    let runner = (lowest + highest) / 2;
    gate(c, k.x(GATE_XN), runner - HALF_GATE, endcap_p);
    k.poly(c, k.runner_pad, runner - HALF_GATE, GATE_XN + HALF_GATE, runner + HALF_GATE);
    if k.first {
        pad(c, k.x(k.runner_pad), runner, POLY_WIDE, LI_WIDE, "X_N");
    }

    // Clocked pfet pad, joined to the C stripe
    gate(c, k.x(CLOCK), high, endcap_p);
    pad(c, k.x(CLOCK), high, POLY_TALL, LI_TALL, "C");
    k.li1(c, CLOCK - HALF, high + LI_TALL.y0, C_PIN + HALF, high + LI_TALL.y1, "C");
    k.stripe(c, C_PIN, LEVEL_3 - HALF, met1_track(8) + HALF, "C");

    // B and B_N: bridges with pads on the ground contacts, and stripes below
    for (left, right, pin, net) in [(B1, B2, B_PIN, "B"), (BN1, BN2, BN_PIN, "B_N")] {
        let centre = bridge(c, k.x(left), k.x(right), net);
        let (x0, x1) = k.span(pin, (left + right) / 2);
        band(c, x0.min(centre) - HALF, x1.max(centre) + HALF, LEVEL_1, net);
        k.stripe(c, pin, met1_track(4) - HALF, LEVEL_1 + HALF, net);
    }

    // A and A_N: pads in two rows joined by li1 bands. A2 shifts its pad
    // away from A_N1, 0.42 um before it, so the two rows keep 0.21 um.
    let a2_pad = A2 + 60;
    data_gate(c, k.x(A1), k.x(A1), LEVEL_2, "A");
    data_gate(c, k.x(A2), k.x(a2_pad), LEVEL_2, "A");
    data_gate(c, k.x(AN1), k.x(AN1), LEVEL_3, "A_N");
    data_gate(c, k.x(AN2), k.x(AN2), LEVEL_3, "A_N");
    let (a0, a1) = k.span(A1, a2_pad);
    band(c, a0 + LI_WIDE.x0, a1 + LI_WIDE.x1, LEVEL_2, "A");
    let (n0, n1) = k.span(AN1, AN2);
    band(c, n0 + LI_WIDE.x0, n1 + LI_WIDE.x1, LEVEL_3, "A_N");
    k.stripe(c, A_PIN, LEVEL_2 - HALF, k.a_top, "A");
    k.stripe(c, AN_PIN, LEVEL_3 - HALF, k.an_top, "A_N");
}

/// The X_N contacts, shared by the cores that grow from them.
fn draw_xn(c: &mut Cell, x: Coord, w: &Widths) -> (Rect, Rect) {
    let n = contact_column_within(c, Kind::N, x, w.clock_n, "X_N", Coord::MIN, N_CONTACT_TOP);
    let p = contact_column_within(c, Kind::P, x, w.cross_p, "X_N", P_CONTACT_BOTTOM, Coord::MAX);
    (n, p)
}

fn drive_one(name: &str, w: &Widths) -> Cell {
    let mut cell = frame(name, 11, CellClass::Core, true);
    let origin = 260;
    let core = Core {
        origin,
        dir: 1,
        suffix: "",
        first: true,
        gate_x_pad: at::XN_PIN + HALF + LI_SPACING + HALF,
        runner_pad: 10,
        a_top: LEVEL_3 + HALF,
        an_top: met1_track(8) + HALF,
    };
    draw_core(&mut cell, &core, w);
    let (n, p) = draw_xn(&mut cell, origin, w);
    pin_stripe(&mut cell, core.x(at::XN_PIN), n.y0, p.y1, "X_N");
    cell
}

/// Met1 tracks of the A and A_N joins of drive 2.
const A_TRACK: i64 = 10;
const AN_TRACK: i64 = 11;

/// Drive 2 on 21 sites: a second core mirrored about the shared X_N contacts.
fn drive_two(name: &str, w: &Widths) -> Cell {
    let mut cell = frame(name, 21, CellClass::Core, true);
    let c = &mut cell;
    let origin = 4860;
    let right = Core {
        origin,
        dir: 1,
        suffix: "1",
        first: true,
        gate_x_pad: HALF + LI_SPACING + HALF,
        runner_pad: 0,
        a_top: met1_track(A_TRACK) + HALF,
        an_top: met1_track(AN_TRACK) + HALF,
    };
    let left = Core { dir: -1, suffix: "0", first: false, ..right };
    draw_core(c, &right, w);
    draw_core(c, &left, w);

    // Shared X_N contacts, run and pin; the pin sits in the tie tracks
    let (n, p) = draw_xn(c, origin, w);
    li1(c, origin - HALF, n.y0, origin + HALF, p.y1, "X_N");
    pin_stripe(c, right.x(at::XN_PIN), met1_track(2) - HALF, met1_track(3) + HALF, "X_N");

    // Join the cores over met1: B_N on its stripes, B on its pads, C on its
    // stripes, X on its runs, and A and A_N on stripes that rise past the
    // pfets, which leaves track 6 free across the CB pin
    for (offset, track, net) in [
        (at::BN_PIN, 4, "B_N"),
        (at::GND1, 5, "B"),
        (at::C_PIN, 8, "C"),
        (at::X_PIN, 9, "X"),
        (at::A_PIN, A_TRACK, "A"),
        (at::AN_PIN, AN_TRACK, "A_N"),
    ] {
        let xs = [left.x(offset), right.x(offset)];
        for x in xs {
            mcon(c, x, met1_track(track));
        }
        track_wire(c, &xs, met1_track(track), net);
    }
    cell
}
