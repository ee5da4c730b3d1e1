//! Placement: units to slots, common centroid, dummy ring. (Interface; body to be written.)
use crate::spec::Spec;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Slot {
    /// unit `index` (0-based) of device `name`
    Device { name: String, index: u32 },
    Dummy,
}

/// slots[row][col]; row 0 is the bottom row, col 0 the left column.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Grid {
    pub rows: usize,
    pub cols: usize,
    pub slots: Vec<Vec<Slot>>,
}
