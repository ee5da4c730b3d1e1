//! The array spec: reading and validation. (Interface; body to be written.)
use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

/// The three devices of the specification.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    NfetG5v0d10v5,
    PfetG5v0d10v5,
    Nfet05v0Nvt,
}

impl Device {
    /// The spec's name, e.g. "nfet_g5v0d10v5".
    pub fn key(&self) -> &'static str {
        match self {
            Device::NfetG5v0d10v5 => "nfet_g5v0d10v5",
            Device::PfetG5v0d10v5 => "pfet_g5v0d10v5",
            Device::Nfet05v0Nvt => "nfet_05v0_nvt",
        }
    }
    /// The kit's subcircuit name, e.g. "sky130_fd_pr__nfet_g5v0d10v5".
    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}", self.key())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Dummy {
    /// one slot deep
    Ring,
    /// two slots deep
    Ring2,
}

impl Dummy {
    pub fn depth(&self) -> usize {
        match self {
            Dummy::Ring => 1,
            Dummy::Ring2 => 2,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Guard {
    Ptap,
    Ntap,
    Double,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Terminals {
    pub d: String,
    pub g: String,
    pub s: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub name: String,
    pub device: Device,
    /// unit width, um
    pub w: f64,
    /// unit length of one gate, um
    pub l: f64,
    pub devices: Vec<String>,
    /// units of each device, in the order of `devices`
    pub counts: Vec<u32>,
    /// gates in series in each unit
    pub stack: u32,
    pub dummy: Dummy,
    pub guard: Guard,
    pub bulk: String,
    pub outer: Option<String>,
    pub nets: BTreeMap<String, Terminals>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SpecError {
    pub file: String,
    pub line: usize,
    pub reason: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.reason)
    }
}

impl std::error::Error for SpecError {}
