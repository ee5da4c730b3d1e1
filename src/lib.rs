//! spotmatch: array compiler for matched structures of nanowatt analog design on SKY130.
//!
//! One array spec (TOML) gives a SPICE subcircuit, a GDS layout and a placement report.
//! The tiler (`place`, `draw`, `gds`) and the netlister (`netlist`) both work from the spec;
//! neither reads the other's output.

pub mod spec;
pub mod place;
pub mod netlist;
pub mod kit;
pub mod draw;
pub mod gds;
