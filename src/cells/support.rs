// Static support cells

use super::devices::Kind;
use super::{CellSpec, Group};
use crate::error::Result;
use crate::geometry::{Cell, CellClass};
use crate::sizes::Sizes;
use crate::template::frame;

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

pub const NAMES: [&str; 5] = ["gecas16__inv_1", "gecas16__inv_4", "gecas16__buf_8", "gecas16__clkinv_16", "gecas16__tie_1"];

pub fn spec(name: &'static str) -> CellSpec {
    let (ports, groups) = match name {
        "gecas16__buf_8" => (BUFFER_PORTS, BUFFER_GROUPS),
        "gecas16__tie_1" => (TIE_PORTS, INVERTER_GROUPS),
        _ => (INVERTER_PORTS, INVERTER_GROUPS),
    };
    CellSpec { name, ports, groups, draw }
}

/// Placeholder outline until the layouts are drawn
fn draw(spec: &CellSpec, _sizes: &Sizes) -> Result<Cell> {
    let sites = match spec.name {
        "gecas16__inv_1" | "gecas16__tie_1" => 3,
        "gecas16__inv_4" => 4,
        "gecas16__buf_8" => 8,
        _ => 10,
    };
    Ok(frame(spec.name, sites, CellClass::Core, true))
}
