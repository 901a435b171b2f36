// Filler

use super::CellSpec;
use crate::error::Result;
use crate::geometry::{Cell, CellClass};
use crate::sizes::Sizes;
use crate::template::frame;

pub const SIZES: [i64; 4] = [1, 2, 4, 8];

const PORTS: &[&str] = &["VGND", "VNB", "VPB", "VPWR"];

pub fn spec(sites: i64) -> CellSpec {
    let name: &'static str = match sites {
        1 => "gecas16__fill_1",
        2 => "gecas16__fill_2",
        4 => "gecas16__fill_4",
        _ => "gecas16__fill_8",
    };
    CellSpec { name, ports: PORTS, groups: &[], draw }
}

fn draw(spec: &CellSpec, _sizes: &Sizes) -> Result<Cell> {
    let sites: i64 = spec.name.rsplit('_').next().unwrap().parse().unwrap();
    Ok(frame(spec.name, sites, CellClass::Spacer, true))
}
