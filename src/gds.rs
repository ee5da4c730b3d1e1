//! gds (to be written)
