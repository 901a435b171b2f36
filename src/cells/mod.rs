// Cell library

pub mod c2gate;
pub mod c2lat;
pub mod c2xor;
pub mod devices;
pub mod fill;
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

pub fn library() -> Vec<CellSpec> {
    let mut cells = vec![c2lat::spec(1), c2lat::spec(2)];
    cells.extend(c2gate::NAMES.map(c2gate::spec));
    cells.extend(c2xor::NAMES.map(c2xor::spec));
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
