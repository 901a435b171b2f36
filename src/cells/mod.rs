// Cell library

pub mod access;
pub mod c2gate;
pub mod c2lat;
pub mod c2xor;
pub mod devices;
pub mod fill;
pub mod support;
pub mod tap;

use crate::error::{Error, Result};
use crate::geometry::Cell;
use crate::sizes::Sizes;
use devices::Kind;

/// A device group: the devices that share one entry of the width vector.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Group {
    pub name: &'static str,
    pub kind: Kind,
}

pub const LIBRARY: &str = "gecas16";

pub struct CellSpec {
    pub name: &'static str,
    /// Port order of the schematic, the LEF and the Verilog model.
    pub ports: &'static [&'static str],
    /// Device groups in the loop's fixed order; empty for cells with no sizes.
    pub groups: &'static [Group],
    pub draw: fn(&CellSpec, &Sizes) -> Result<Cell>,
}

impl CellSpec {
    pub fn sized(&self) -> bool {
        !self.groups.is_empty()
    }
}

/// Whether a port is a supply or body pin rather than a signal
pub fn is_supply(port: &str) -> bool {
    matches!(port, "VGND" | "VNB" | "VPB" | "VPWR")
}

pub fn library() -> Vec<CellSpec> {
    let mut cells = vec![c2lat::spec(1), c2lat::spec(2)];
    cells.extend(c2gate::NAMES.map(c2gate::spec));
    cells.extend(c2xor::NAMES.map(c2xor::spec));
    cells.extend(support::NAMES.map(support::spec));
    cells.push(tap::spec());
    for sites in fill::SIZES {
        cells.push(fill::spec(sites));
    }
    cells
}

pub fn find(name: &str) -> Result<CellSpec> {
    library().into_iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<&str> = library().iter().map(|c| c.name).collect();
        Error::new(format!("unknown cell '{name}'; the library has {}", names.join(", ")))
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layers::Layer;
    use crate::template::{site_centre, SITE_WIDTH};
    use std::path::Path;

    fn drawn(spec: &CellSpec) -> Cell {
        let sizes = if spec.sized() { Sizes::uniform(spec) } else { Sizes::default() };
        (spec.draw)(spec, &sizes).unwrap()
    }

    #[test]
    fn signal_pins_sit_on_site_centres() {
        for spec in library() {
            let cell = drawn(&spec);
            for pin in cell.shapes.iter().filter(|s| s.layer == Layer::Li1Pin) {
                let centre = pin.rect.centre().x;
                let off = (centre - site_centre(0)).rem_euclid(SITE_WIDTH);
                assert_eq!(off, 0, "{} {:?} at x = {centre}", spec.name, pin.net);
            }
        }
    }

    #[test]
    fn signal_pins_reach_two_free_tracks_at_every_vector() {
        let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
        for set in ["uniform", "widest", "step_data_wide", "step_clock_wide"] {
            println!("pin access: sizes_{set}");
            for spec in library().into_iter().filter(|s| s.sized()) {
                let sizes = Sizes::load(&spec, &cases.join(format!("sizes_{set}/{}.toml", spec.name))).unwrap();
                let cell = (spec.draw)(&spec, &sizes).unwrap();
                for port in spec.ports.iter().filter(|p| !is_supply(p)) {
                    let tracks = access::free_tracks(&cell, port);
                    assert!(tracks.len() >= 2, "sizes_{set}: {} {port} reaches free met1 tracks {tracks:?}", spec.name);
                }
            }
        }
    }

    #[test]
    fn every_port_but_the_supplies_has_a_pin_shape() {
        for spec in library() {
            let cell = drawn(&spec);
            for port in spec.ports.iter().filter(|p| !is_supply(p)) {
                let found = cell.shapes.iter().any(|s| s.layer == Layer::Li1Pin && s.net.as_deref() == Some(port));
                assert!(found, "{} has no pin shape for {port}", spec.name);
            }
        }
    }
}
