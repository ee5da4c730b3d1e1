// -------------------------------------------------------------------------------------------------
// lib.rs: spotmatch, matched transistor arrays on SKY130
// -------------------------------------------------------------------------------------------------

pub mod spec;
pub mod place;
pub mod netlist;
pub mod kit;
pub mod draw;
pub mod gds;
pub mod lef;
pub mod report;
