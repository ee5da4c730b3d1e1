//! The subcircuit. (to be written)
