// Static support cells

use super::devices::*;
use super::{CellSpec, Group};
use crate::error::Result;
use crate::geometry::{Cell, CellClass, Coord, Direction, PinUse, Rect};
use crate::layers::Layer;
use crate::sizes::Sizes;
use crate::template::{frame, met1_track, site_centre};

const INVERTER_PORTS: &[&str] = &["A", "VGND", "VNB", "VPB", "VPWR", "Y"];
const BUFFER_PORTS: &[&str] = &["A", "VGND", "VNB", "VPB", "VPWR", "X"];
const TIE_PORTS: &[&str] = &["HI", "LO", "VGND", "VNB", "VPB", "VPWR"];

const INVERTER_GROUPS: &[Group] = &[Group { name: "pull_p", kind: Kind::P }, Group { name: "pull_n", kind: Kind::N }];

const BUFFER_GROUPS: &[Group] = &[
    Group { name: "input_p", kind: Kind::P },
    Group { name: "input_n", kind: Kind::N },
    Group { name: "output_p", kind: Kind::P },
    Group { name: "output_n", kind: Kind::N },
];

pub const NAMES: [&str; 5] =
    ["gecas16__inv_1", "gecas16__inv_4", "gecas16__buf_8", "gecas16__clkinv_16", "gecas16__tie_1"];

/// Pin stripes between the rows reach met1 tracks 5 to 8. Supply contacts
/// below and above them stop short by the li1 spacing, which costs no licon
/// at the widest fingers.
const GAP_STRIPE: (Coord, Coord) = (met1_track(5) - LICON / 2, met1_track(8) + LICON / 2);
const SUPPLY_CEILING: Coord = GAP_STRIPE.0 - LI_SPACING;
const SUPPLY_FLOOR: Coord = GAP_STRIPE.1 + LI_SPACING;

/// Full-height pin stripes reach the outermost routing tracks.
const FULL_STRIPE: (Coord, Coord) = (met1_track(2) - LICON / 2, met1_track(13) + LICON / 2);

/// Output straps over the nfets and over the pfets, on the routing tracks
/// next to the rails.
const STRAP_TRACKS: [i64; 2] = [2, 13];

/// Met1 track of the clock inverter's input strap.
const CLKINV_INPUT_TRACK: i64 = 8;

/// Met1 track that carries the buffer's inner node over the pfets, clear of
/// A's tracks 5 to 8.
const BUFFER_NODE_TRACK: i64 = 9;

/// Poly keeps half its spacing from the cell's sides, and a pad beside a
/// side has its licon this far in.
const POLY_KEEPOUT: Coord = POLY_SPACING / 2;
const PAD_HALF: Coord = LICON / 2 + PAD_SIDE;
const EDGE_PAD: Coord = POLY_KEEPOUT + PAD_HALF;

pub fn spec(name: &'static str) -> CellSpec {
    let (ports, groups) = match name {
        "gecas16__buf_8" => (BUFFER_PORTS, BUFFER_GROUPS),
        "gecas16__tie_1" => (TIE_PORTS, INVERTER_GROUPS),
        _ => (INVERTER_PORTS, INVERTER_GROUPS),
    };
    CellSpec { name, ports, groups, draw }
}

/// Sites of each support cell: the least that hold its strip at the widest
/// fingers inside the edge keep-outs.
fn sites(name: &str) -> i64 {
    match name {
        "gecas16__buf_8" => 6,
        "gecas16__clkinv_16" => 9,
        _ => 3,
    }
}

fn draw(spec: &CellSpec, sizes: &Sizes) -> Result<Cell> {
    let mut cell = frame(spec.name, sites(spec.name), CellClass::Core, true);
    let pins: &[(&str, Direction)] = match spec.name {
        "gecas16__inv_1" => {
            inverter_1(&mut cell, sizes);
            &[("A", Direction::Input), ("Y", Direction::Output)]
        }
        "gecas16__inv_4" => {
            inverter_4(&mut cell, sizes);
            &[("A", Direction::Input), ("Y", Direction::Output)]
        }
        "gecas16__clkinv_16" => {
            clock_inverter(&mut cell, sizes);
            &[("A", Direction::Input), ("Y", Direction::Output)]
        }
        "gecas16__buf_8" => {
            buffer(&mut cell, sizes);
            &[("A", Direction::Input), ("X", Direction::Output)]
        }
        _ => {
            tie(&mut cell, sizes);
            &[("HI", Direction::Output), ("LO", Direction::Output)]
        }
    };
    npc_band(&mut cell);
    hvt_implant(&mut cell, sizes.all_hvt());
    for (name, direction) in pins {
        cell.add_pin(name, *direction, PinUse::Signal);
    }
    Ok(cell)
}

/// One column of a diffusion strip, read from left to right.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Column {
    /// A source contact strapped to the row's rail.
    Supply(Coord),
    /// A drain contact of the named net.
    Drain(Coord, &'static str),
    /// A gate of the named stage, whose group is the stage and the row
    /// (`pull_p`, `output_n`).
    Gate(Coord, &'static str),
}

impl Column {
    fn x(&self) -> Coord {
        match *self {
            Column::Supply(x) | Column::Drain(x, _) | Column::Gate(x, _) => x,
        }
    }
}

/// A drain contact's li1 in one row.
struct Drain {
    x: Coord,
    kind: Kind,
    li: Rect,
}

fn group(stage: &str, kind: Kind) -> String {
    match kind {
        Kind::N => format!("{stage}_n"),
        Kind::P => format!("{stage}_p"),
    }
}

/// Supply contacts keep clear of the pin stripes between the rows.
fn gap_limits(kind: Kind, _x: Coord) -> (Coord, Coord) {
    match kind {
        Kind::N => (Coord::MIN, SUPPLY_CEILING),
        Kind::P => (SUPPLY_FLOOR, Coord::MAX),
    }
}

/// Draws one row's strip with its contacts. A contact takes the narrower of
/// its two devices, and `limits` gives each supply contact's floor and
/// ceiling. Returns the drain contacts.
fn row(
    cell: &mut Cell,
    kind: Kind,
    columns: &[Column],
    sizes: &Sizes,
    limits: &dyn Fn(Kind, Coord) -> (Coord, Coord),
) -> Vec<Drain> {
    let widths: Vec<Option<Coord>> = columns
        .iter()
        .map(|c| match c {
            Column::Gate(_, stage) => Some(sizes.width(&group(stage, kind))),
            _ => None,
        })
        .collect();
    let stops: Vec<Stop> = columns
        .iter()
        .zip(&widths)
        .map(|(c, w)| match w {
            Some(w) => Stop::Gate(c.x(), *w),
            None => Stop::Contact(c.x()),
        })
        .collect();
    strip(cell, kind, &stops);

    // Contact each column at the narrower of its devices
    let mut drains = Vec::new();
    for (i, column) in columns.iter().enumerate() {
        let before = i.checked_sub(1).and_then(|j| widths[j]);
        let after = widths.get(i + 1).copied().flatten();
        let Some(width) = before.into_iter().chain(after).min() else { continue };
        match *column {
            Column::Supply(x) => {
                let (floor, ceiling) = limits(kind, x);
                supply_contact_within(cell, kind, x, width, floor, ceiling);
            }
            Column::Drain(x, net) => {
                let li = contact_column(cell, kind, x, width, net);
                drains.push(Drain { x, kind, li });
            }
            Column::Gate(..) => {}
        }
    }
    drains
}

/// Draws both rows on the same columns and returns the drains of both.
fn rows(
    cell: &mut Cell,
    columns: &[Column],
    sizes: &Sizes,
    limits: &dyn Fn(Kind, Coord) -> (Coord, Coord),
) -> Vec<Drain> {
    let mut drains = row(cell, Kind::N, columns, sizes, limits);
    drains.extend(row(cell, Kind::P, columns, sizes, limits));
    drains
}

/// The li1 of the nfet and the pfet drain at x.
fn drain_pair(drains: &[Drain], x: Coord) -> (Rect, Rect) {
    let at =
        |kind: Kind| drains.iter().find(|d| d.x == x && d.kind == kind).map(|d| d.li).expect("a drain in both rows");
    (at(Kind::N), at(Kind::P))
}

/// Joins the nfet and pfet drains at x in li1 straight across the rows and
/// returns the extent of the run. The run widens to the li1 spacing from the
/// columns at `left` and `right` (licon centres), over the gates beside it,
/// because li1 is resistive and the run carries the whole output current.
fn output_run(cell: &mut Cell, drains: &[Drain], x: Coord, (left, right): (Coord, Coord), net: &str) -> (Coord, Coord) {
    let (n, p) = drain_pair(drains, x);
    let reach = LICON / 2 + LI_SPACING;
    let (x0, x1) = ((left + reach).min(x - LICON / 2), (right - reach).max(x + LICON / 2));
    cell.add_net(Layer::Li1, Rect::new(x0, n.y0, x1, p.y1), net);
    (n.y0, p.y1)
}

/// The contact columns next to x on either side.
fn contacts_beside(columns: &[Column], x: Coord) -> (Coord, Coord) {
    let contacts: Vec<Coord> = columns
        .iter()
        .filter_map(|c| match c {
            Column::Supply(at) | Column::Drain(at, _) => Some(*at),
            Column::Gate(..) => None,
        })
        .collect();
    let left = contacts.iter().copied().filter(|&at| at < x).max().unwrap_or(Coord::MIN / 2);
    let right = contacts.iter().copied().filter(|&at| at > x).min().unwrap_or(Coord::MAX / 2);
    (left, right)
}

/// Strap output columns together over met1 on both strap tracks.
fn output_straps(cell: &mut Cell, columns: &[Coord], net: &str) {
    for track in STRAP_TRACKS {
        let y = met1_track(track);
        for &x in columns {
            mcon(cell, x, y);
        }
        track_wire(cell, columns, y, net);
    }
}

fn full_gate(cell: &mut Cell, x: Coord) {
    gate(cell, x, Kind::N.endcap(), Kind::P.endcap());
}

/// Drive 1 on three sites: Y contact, gate and supply contact from the
/// second site column, so that A has the first column to itself from track 2
/// to track 13. The poly bar to A's pad passes under the Y run.
fn inverter_1(cell: &mut Cell, sizes: &Sizes) {
    let output = site_centre(1);
    let input = output + GATE_TO_CONTACT;
    let columns = [Column::Drain(output, "Y"), Column::Gate(input, "pull"), Column::Supply(input + GATE_TO_CONTACT)];
    let drains = rows(cell, &columns, sizes, &gap_limits);

    // Join the drains, which are the Y pin
    let (y0, y1) = output_run(cell, &drains, output, (EDGE_PAD, input + GATE_TO_CONTACT), "Y");
    pin_stripe(cell, output, y0, y1, "Y");

    // Pad A at the cell's side
    full_gate(cell, input);
    poly_bar(cell, EDGE_PAD, input, ROW_MID);
    poly_contact(cell, EDGE_PAD, ROW_MID, POLY_KEEPOUT, EDGE_PAD + PAD_HALF, "A");
    pin_stripe(cell, site_centre(0), FULL_STRIPE.0, FULL_STRIPE.1, "A");
}

/// Drive 4 on three sites: two fingers about one Y contact on the middle
/// site column, and A padded between the rows on the first.
fn inverter_4(cell: &mut Cell, sizes: &Sizes) {
    let output = site_centre(1);
    let gates = [output - GATE_TO_CONTACT, output + GATE_TO_CONTACT];
    let columns = [
        Column::Supply(output - CONTACTED_PITCH),
        Column::Gate(gates[0], "pull"),
        Column::Drain(output, "Y"),
        Column::Gate(gates[1], "pull"),
        Column::Supply(output + CONTACTED_PITCH),
    ];
    let drains = rows(cell, &columns, sizes, &gap_limits);

    // Join the drains, which are the Y pin
    let (y0, y1) = output_run(cell, &drains, output, (output - CONTACTED_PITCH, output + CONTACTED_PITCH), "Y");
    pin_stripe(cell, output, y0, y1, "Y");

    // Join the gates and pad A at the cell's side
    for x in gates {
        full_gate(cell, x);
    }
    poly_bar(cell, gates[0], gates[1], ROW_MID);
    poly_contact(cell, EDGE_PAD, ROW_MID, POLY_KEEPOUT, gates[0] + HALF_GATE, "A");
    pin_stripe(cell, site_centre(0), GAP_STRIPE.0, GAP_STRIPE.1, "A");
}

/// Eight fingers on nine sites. The Y contacts lie on the odd site columns,
/// two sites apart, so each supply contact between them sits 0.25 um from
/// its gates rather than 0.21 um. Each Y run is a pin, and the runs are
/// strapped over met1 above the nfets and below the pfets. A is padded on
/// the three inner supply columns, each pad spanning the gates on both of
/// its sides, and the pads are strapped over met1 between the rows. Only the
/// two outer gates are fed along the poly bar, over one contacted pitch.
fn clock_inverter(cell: &mut Cell, sizes: &Sizes) {
    let outputs: Vec<Coord> = (0..4).map(|k| site_centre(1 + 2 * k)).collect();
    let inner: Vec<Coord> = outputs.windows(2).map(|pair| (pair[0] + pair[1]) / 2).collect();
    let mut columns = vec![Column::Supply(outputs[0] - CONTACTED_PITCH)];
    for (k, &output) in outputs.iter().enumerate() {
        columns.push(Column::Gate(output - GATE_TO_CONTACT, "pull"));
        columns.push(Column::Drain(output, "Y"));
        columns.push(Column::Gate(output + GATE_TO_CONTACT, "pull"));
        columns.push(Column::Supply(inner.get(k).copied().unwrap_or(output + CONTACTED_PITCH)));
    }
    let drains = rows(cell, &columns, sizes, &gap_limits);

    // Join the drains of each Y column and strap the columns
    for &x in &outputs {
        let (y0, y1) = output_run(cell, &drains, x, contacts_beside(&columns, x), "Y");
        pin_stripe(cell, x, y0, y1, "Y");
    }
    output_straps(cell, &outputs, "Y");

    // Join the gates, pad A between each pair and strap the pads
    let gates: Vec<Coord> = columns
        .iter()
        .filter_map(|c| match c {
            Column::Gate(x, _) => Some(*x),
            _ => None,
        })
        .collect();
    for &x in &gates {
        full_gate(cell, x);
    }
    poly_bar(cell, gates[0], gates[gates.len() - 1], ROW_MID);
    let track = met1_track(CLKINV_INPUT_TRACK);
    for (k, &x) in inner.iter().enumerate() {
        let (left, right) = (outputs[k] + GATE_TO_CONTACT, outputs[k + 1] - GATE_TO_CONTACT);
        poly_contact(cell, x, ROW_MID, left - HALF_GATE, right + HALF_GATE, "A");
        pin_stripe(cell, x, GAP_STRIPE.0, GAP_STRIPE.1, "A");
        mcon(cell, x, track);
    }
    track_wire(cell, &inner, track, "A");
}

/// Input inverter and four output fingers on six sites, in one strip:
/// a_n | A | supply | out X out | supply | out X out | supply. The input and
/// output stages may differ in width, so their gates are a width step apart
/// across the shared supply contact. The second X contact lies on the fifth
/// site column and the first 0.08 um right of the third, where its pin
/// stripe lies. The a_n run crosses the rows left of A's pad, and a_n
/// reaches the pad on the output gates' poly bar over met1 above the pfets.
fn buffer(cell: &mut Cell, sizes: &Sizes) {
    let outputs = [site_centre(4) - 2 * CONTACTED_PITCH, site_centre(4)];
    let gates = [
        outputs[0] - GATE_TO_CONTACT,
        outputs[0] + GATE_TO_CONTACT,
        outputs[1] - GATE_TO_CONTACT,
        outputs[1] + GATE_TO_CONTACT,
    ];
    let node_pad = (outputs[0] + outputs[1]) / 2;
    let input = gates[0] - STEP_PITCH;
    let inner = input - GATE_TO_CONTACT;
    let columns = [
        Column::Drain(inner, "a_n"),
        Column::Gate(input, "input"),
        Column::Supply(input + GATE_TO_CONTACT),
        Column::Gate(gates[0], "output"),
        Column::Drain(outputs[0], "X"),
        Column::Gate(gates[1], "output"),
        Column::Supply(node_pad),
        Column::Gate(gates[2], "output"),
        Column::Drain(outputs[1], "X"),
        Column::Gate(gates[3], "output"),
        Column::Supply(outputs[1] + CONTACTED_PITCH),
    ];

    // Start the supply contact under a_n's landing above it
    let track = met1_track(BUFFER_NODE_TRACK);
    let landing_top = track + LICON / 2;
    let limits = move |kind: Kind, x: Coord| match kind {
        Kind::P if x == node_pad => (landing_top + LI_SPACING, Coord::MAX),
        _ => gap_limits(kind, x),
    };
    let drains = rows(cell, &columns, sizes, &limits);

    // Join the drains of each X column and strap the columns
    let pins = [site_centre(2), site_centre(4)];
    for (&x, pin) in outputs.iter().zip(pins) {
        let (y0, y1) = output_run(cell, &drains, x, contacts_beside(&columns, x), "X");
        pin_stripe(cell, pin, y0, y1, "X");
    }
    output_straps(cell, &outputs, "X");

    // Pad A right of its gate, as far as the first output gate allows
    full_gate(cell, input);
    let a_pad = gates[0] - HALF_GATE - POLY_SPACING - PAD_HALF;
    let a_li = poly_contact(cell, a_pad, ROW_MID, (a_pad - PAD_HALF).min(input - HALF_GATE), a_pad + PAD_HALF, "A");
    pin_stripe(cell, site_centre(1), GAP_STRIPE.0, GAP_STRIPE.1, "A");

    // Cross the rows with a_n clear of A's pad
    let run = a_li.x0 - LI_SPACING - LICON;
    let (n, p) = drain_pair(&drains, inner);
    cell.add_net(Layer::Li1, Rect::new(run, n.y0, run + LICON, p.y1), "a_n");
    let run_centre = run + LICON / 2;
    mcon(cell, run_centre, track);

    // Join the output gates and pad a_n between the X runs
    for x in gates {
        full_gate(cell, x);
    }
    poly_bar(cell, gates[0], gates[3], ROW_HIGH);
    let node_li = poly_contact(cell, node_pad, ROW_HIGH, gates[1] - HALF_GATE, gates[2] + HALF_GATE, "a_n");
    mcon_landing(cell, node_li, node_pad, track, "a_n");
    track_wire(cell, &[run_centre, node_pad], track, "a_n");
}

/// Three sites. The pfet (VPWR to HI, gate LO) takes the left of its row and
/// the nfet (LO to VGND, gate HI) the right of its own, so HI runs down the
/// first site column and LO up the third. Each gate crosses one row only,
/// and its pad lies in the contact row on that side, joined across to the
/// other output's column.
fn tie(cell: &mut Cell, sizes: &Sizes) {
    let supply = site_centre(1);
    let p_gate = supply - GATE_TO_CONTACT;
    let n_gate = supply + GATE_TO_CONTACT;
    let p_columns =
        [Column::Drain(p_gate - GATE_TO_CONTACT, "HI"), Column::Gate(p_gate, "pull"), Column::Supply(supply)];
    let n_columns =
        [Column::Supply(supply), Column::Gate(n_gate, "pull"), Column::Drain(n_gate + GATE_TO_CONTACT, "LO")];
    let mut drains = row(cell, Kind::P, &p_columns, sizes, &gap_limits);
    drains.extend(row(cell, Kind::N, &n_columns, sizes, &gap_limits));
    let hi = drains.iter().find(|d| d.kind == Kind::P).map(|d| d.li).expect("HI drain");
    let lo = drains.iter().find(|d| d.kind == Kind::N).map(|d| d.li).expect("LO drain");

    // Run HI and LO past the other row's free end
    let (hi_pin, lo_pin) = (site_centre(0), site_centre(2));
    pin_stripe(cell, hi_pin, FULL_STRIPE.0, hi.y1, "HI");
    pin_stripe(cell, lo_pin, lo.y0, FULL_STRIPE.1, "LO");

    // Pad the nfet's gate in the lower row and band it to HI
    let hi_pad = lo_pin - LICON / 2 - LI_SPACING + LI_WIDE.x0;
    gate(cell, n_gate, Kind::N.endcap(), ROW_LOW);
    let poly = Rect { x1: n_gate + HALF_GATE - hi_pad, ..POLY_WIDE };
    pad(cell, hi_pad, ROW_LOW, poly, LI_WIDE, "HI");
    cell.add_net(Layer::Li1, Rect::new(hi_pin - LICON / 2, ROW_LOW - LICON / 2, hi_pad, ROW_LOW + LICON / 2), "HI");

    // Pad the pfet's gate in the upper row and band it to LO
    let lo_pad = hi_pin + LICON / 2 + LI_SPACING - LI_WIDE.x0;
    gate(cell, p_gate, ROW_HIGH, Kind::P.endcap());
    let poly = Rect { x0: p_gate - HALF_GATE - lo_pad, ..POLY_WIDE };
    pad(cell, lo_pad, ROW_HIGH, poly, LI_WIDE, "LO");
    cell.add_net(Layer::Li1, Rect::new(lo_pad, ROW_HIGH - LICON / 2, lo_pin + LICON / 2, ROW_HIGH + LICON / 2), "LO");
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{access, find};
    use crate::geometry::Region;
    use crate::template::{EDGE_KEEPOUT, NWELL_EDGE, SITE_WIDTH};
    use std::path::Path;

    fn load(name: &str, set: &str) -> (CellSpec, Sizes) {
        let spec = find(name).unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let path = match set {
            "committed" => root.join(format!("sizes/{name}.toml")),
            _ => root.join(format!("tests/cases/sizes_{set}/{name}.toml")),
        };
        let sizes = Sizes::load(&spec, &path).unwrap();
        (spec, sizes)
    }

    fn drawn(name: &str, set: &str) -> Cell {
        let (spec, sizes) = load(name, set);
        (spec.draw)(&spec, &sizes).unwrap()
    }

    /// Transistors of the layout by row: every gate that crosses a diffusion.
    fn devices(cell: &Cell) -> (usize, usize) {
        let diffusion = cell.rects(Layer::Diff);
        let mut counts = (0, 0);
        for poly in cell.rects(Layer::Poly) {
            for diff in diffusion.iter().filter(|d| d.intersection(&poly).is_some()) {
                if diff.y0 >= NWELL_EDGE {
                    counts.1 += 1;
                } else {
                    counts.0 += 1;
                }
            }
        }
        counts
    }

    /// Transistors of the schematic by type.
    fn schematic_devices(name: &str) -> (usize, usize) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("cells/{name}.sp.in"));
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with("XM")).collect();
        let nfets = lines.iter().filter(|l| l.contains("nfet_01v8")).count();
        let pfets = lines.iter().filter(|l| l.contains("{pfet_")).count();
        assert_eq!(nfets + pfets, lines.len(), "{}: a device of neither type", path.display());
        (nfets, pfets)
    }

    #[test]
    fn every_schematic_device_is_drawn_at_every_vector() {
        for name in NAMES {
            let expected = schematic_devices(name);
            for set in ["committed", "uniform", "widest", "step_data_wide", "step_clock_wide"] {
                println!("{name} at {set}: {expected:?} nfets and pfets");
                assert_eq!(devices(&drawn(name, set)), expected, "{name} at {set}");
            }
        }
    }

    #[test]
    fn footprints_are_the_least_sites_at_the_widest_fingers() {
        // Least strip from the pitches: an end contact and its gate on each
        // side, and 0.42 um between gates across a contact, 0.475 um where
        // the buffer's stages meet
        let end = 2 * (GATE_TO_CONTACT + CONTACT_END);
        let least = [
            ("gecas16__inv_1", end),
            ("gecas16__inv_4", end + CONTACTED_PITCH),
            ("gecas16__buf_8", end + STEP_PITCH + 3 * CONTACTED_PITCH),
            ("gecas16__clkinv_16", end + 7 * CONTACTED_PITCH),
            ("gecas16__tie_1", end),
        ];
        for (name, strip) in least {
            let cell = drawn(name, "widest");
            let sites = cell.width / SITE_WIDTH;
            println!("{name}: {sites} sites for a strip of {strip} nm");
            assert!(strip + 2 * EDGE_KEEPOUT > (sites - 1) * SITE_WIDTH, "{name} fits one site fewer");
            let diffusion = Region::new(&cell.rects(Layer::Diff));
            for r in diffusion.rects() {
                assert!(r.x0 >= EDGE_KEEPOUT && r.x1 <= cell.width - EDGE_KEEPOUT, "{name}: diffusion {r:?}");
            }
        }
    }

    #[test]
    fn pins_reach_their_tracks_at_the_committed_vectors() {
        let expected: [(&str, &str, &[i64]); 10] = [
            ("gecas16__inv_1", "A", &[2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13]),
            ("gecas16__inv_1", "Y", &[2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13]),
            ("gecas16__inv_4", "A", &[5, 6, 7, 8]),
            ("gecas16__inv_4", "Y", &[2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13]),
            ("gecas16__buf_8", "A", &[5, 6, 7, 8]),
            ("gecas16__buf_8", "X", &[2, 4, 5, 6, 7, 8, 9, 10, 11, 13]),
            ("gecas16__clkinv_16", "A", &[5, 6, 8]),
            ("gecas16__clkinv_16", "Y", &[2, 4, 5, 6, 7, 8, 9, 10, 11, 13]),
            ("gecas16__tie_1", "HI", &[2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13]),
            ("gecas16__tie_1", "LO", &[2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13]),
        ];
        for (name, pin, tracks) in expected {
            let free = access::free_tracks(&drawn(name, "committed"), pin);
            println!("{name} {pin}: tracks {free:?}");
            assert_eq!(free.into_iter().collect::<Vec<_>>(), tracks, "{name} {pin}");
        }
    }

    #[test]
    fn output_straps_land_on_every_output_run() {
        for (name, net, runs) in [("gecas16__clkinv_16", "Y", 4), ("gecas16__buf_8", "X", 2)] {
            let cell = drawn(name, "committed");
            let mcons = cell.rects(Layer::Mcon);
            for track in STRAP_TRACKS {
                let y = met1_track(track);
                let strap = cell.shapes.iter().filter(|s| s.layer == Layer::Met1 && s.net.as_deref() == Some(net));
                let strap: Vec<Rect> = strap.map(|s| s.rect).filter(|r| r.y0 < y && r.y1 > y).collect();
                let landed =
                    mcons.iter().filter(|m| m.centre().y == y && strap.iter().any(|r| r.intersection(m) == Some(**m)));
                println!("{name} {net}: {} landings on track {track}", landed.clone().count());
                assert_eq!(landed.count(), runs, "{name} {net} track {track}");
            }
        }
    }

    #[test]
    fn a_contact_between_two_widths_takes_the_narrower() {
        // The buffer's stages meet at the supply contact right of A, in both orders
        let cell = drawn("gecas16__buf_8", "uniform");
        let x = {
            let input = site_centre(4) - 2 * CONTACTED_PITCH - GATE_TO_CONTACT - STEP_PITCH;
            input + GATE_TO_CONTACT
        };
        let count = |cell: &Cell| cell.rects(Layer::Licon).iter().filter(|l| l.centre().x == x).count();
        let narrow = count(&cell);
        for set in ["step_data_wide", "step_clock_wide"] {
            let stepped = drawn("gecas16__buf_8", set);
            println!("buf_8 at {set}: {} licons at x = {x}", count(&stepped));
            assert_eq!(count(&stepped), narrow, "{set}");
        }
        assert!(count(&drawn("gecas16__buf_8", "widest")) > narrow);
    }

    #[test]
    fn contacts_beside_takes_the_nearest_on_each_side() {
        let columns = [
            Column::Supply(100),
            Column::Gate(310, "pull"),
            Column::Drain(520, "Y"),
            Column::Gate(730, "pull"),
            Column::Supply(940),
        ];
        assert_eq!(contacts_beside(&columns, 520), (100, 940));
        let mut reversed = columns;
        reversed.reverse();
        assert_eq!(contacts_beside(&reversed, 520), (100, 940));
        let (left, right) = contacts_beside(&columns, 100);
        assert!(left < 0 && right == 520);
        let (left, right) = contacts_beside(&columns, 940);
        assert!(left == 520 && right > 940);
    }
}
