// Gecas library

pub mod cells;
pub mod error;
pub mod gds;
pub mod geometry;
pub mod layers;
pub mod lef;
pub mod liberty;
pub mod mag;
pub mod schematic;
pub mod size;
pub mod sizes;
pub mod template;
pub mod verilog;
pub mod views;
