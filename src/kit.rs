//! kit (to be written)
