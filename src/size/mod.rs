// Sizing loop

pub mod pipeline;
