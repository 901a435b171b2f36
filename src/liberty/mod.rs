// Characterisation and Liberty

pub mod logic;
pub mod model;
pub mod read;
pub mod spice;
pub mod wave;
pub mod write;
