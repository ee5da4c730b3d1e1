//! draw (to be written)
