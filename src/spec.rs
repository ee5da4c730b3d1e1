// -------------------------------------------------------------------------------------------------
// spec.rs: array specs, read and refused
// -------------------------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::ops::Range;
use std::path::Path;

use serde::de::{self, Deserialize, Deserializer, MapAccess, SeqAccess, Visitor};
use toml::Spanned;

// -- Model ranges ---------------------------------------------------------------------------------

// Bin limits, um, of each device's `.model` lines in sky130A/libs.tech/combined/continuous/models_fet.spice
// (under $PDK_ROOT). The bins tile each range without a gap and ngspice 45 runs both ends; one grid step
// out, e.g. nfet_g5v0d10v5 at L = 20.205 or 0.495 um, stops with "could not find a valid modelname".
pub const NFET_G5V0D10V5_LMIN_UM: f64 = 0.5;
pub const NFET_G5V0D10V5_LMAX_UM: f64 = 20.2;
pub const NFET_G5V0D10V5_WMIN_UM: f64 = 0.42;
pub const NFET_G5V0D10V5_WMAX_UM: f64 = 1010.0;

pub const PFET_G5V0D10V5_LMIN_UM: f64 = 0.5;
pub const PFET_G5V0D10V5_LMAX_UM: f64 = 20.2;
pub const PFET_G5V0D10V5_WMIN_UM: f64 = 0.42;
pub const PFET_G5V0D10V5_WMAX_UM: f64 = 1010.0;

// Native nfet bins start at L = 0.9 um, not 0.5 um
pub const NFET_05V0_NVT_LMIN_UM: f64 = 0.9;
/// End of the native nfet's last L bin (nhvnative_model.1, .6, .11)
pub const NFET_05V0_NVT_LMAX_BIN_UM: f64 = 25.25;
// Native L stops at 24.95 um, short of its bins: BSIM4 halts on a negative pdits, and these bins give
// pdits = -2.630332e-3 + 6.539373e-8 / Leff (binunit 2, Leff in m) < 0 for Leff above 24.8614 um.
// With Leff = L - 2 lint and lint = 69.3 nm - sw_polycd, the last L that runs is 24.989 um at ss, 25.000 at tt
// and 25.011 at ff (ngspice 45 at ss: 24.98 runs, 24.99 stops). 24.95 um keeps 39 nm in hand at ss,
// 13 sigma of the Monte Carlo sw_polycd (1.5 nm).
pub const NFET_05V0_NVT_LMAX_UM: f64 = 24.95;
pub const NFET_05V0_NVT_WMIN_UM: f64 = 0.42;
pub const NFET_05V0_NVT_WMAX_UM: f64 = 101.0;

// -- Limits ---------------------------------------------------------------------------------------

/// Manufacturing grid, um; the netlist's W and L must lie on it, as the drawing's do
pub const GRID_UM: f64 = 0.005;

// 4096 units of 2.5/20 take about 0.5 mm² of slots, ten times the reference's whole area budget
pub const MAX_UNITS: u32 = 4096;
// 64 gates of 20 um make a 1.3 mm unit
pub const MAX_STACK: u32 = 64;

// -- Devices, dummies, guards ---------------------------------------------------------------------

/// Transistors the array draws
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    NfetG5v0d10v5,
    PfetG5v0d10v5,
    Nfet05v0Nvt,
}

/// Every device, in the order of messages
pub const DEVICES: [Device; 3] = [Device::NfetG5v0d10v5, Device::PfetG5v0d10v5, Device::Nfet05v0Nvt];

impl Device {
    /// Spec name, e.g. "nfet_g5v0d10v5"
    pub fn key(&self) -> &'static str {
        match self {
            Device::NfetG5v0d10v5 => "nfet_g5v0d10v5",
            Device::PfetG5v0d10v5 => "pfet_g5v0d10v5",
            Device::Nfet05v0Nvt => "nfet_05v0_nvt",
        }
    }
    /// Kit subcircuit, e.g. "sky130_fd_pr__nfet_g5v0d10v5"
    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}", self.key())
    }
    pub fn from_key(key: &str) -> Option<Device> {
        DEVICES.iter().copied().find(|d| d.key() == key)
    }
    /// Unit W, um, both ends accepted
    pub fn w_range_um(&self) -> (f64, f64) {
        match self {
            Device::NfetG5v0d10v5 => (NFET_G5V0D10V5_WMIN_UM, NFET_G5V0D10V5_WMAX_UM),
            Device::PfetG5v0d10v5 => (PFET_G5V0D10V5_WMIN_UM, PFET_G5V0D10V5_WMAX_UM),
            Device::Nfet05v0Nvt => (NFET_05V0_NVT_WMIN_UM, NFET_05V0_NVT_WMAX_UM),
        }
    }
    /// Unit L of one gate, um, both ends accepted
    pub fn l_range_um(&self) -> (f64, f64) {
        match self {
            Device::NfetG5v0d10v5 => (NFET_G5V0D10V5_LMIN_UM, NFET_G5V0D10V5_LMAX_UM),
            Device::PfetG5v0d10v5 => (PFET_G5V0D10V5_LMIN_UM, PFET_G5V0D10V5_LMAX_UM),
            Device::Nfet05v0Nvt => (NFET_05V0_NVT_LMIN_UM, NFET_05V0_NVT_LMAX_UM),
        }
    }
    /// Guard rings that suit the body: a p-tap for the nfets, the n-well's n-tap for the pfet
    pub fn guards(&self) -> &'static [Guard] {
        match self {
            Device::NfetG5v0d10v5 | Device::Nfet05v0Nvt => &[Guard::Ptap, Guard::Double],
            Device::PfetG5v0d10v5 => &[Guard::Ntap],
        }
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
    /// p-tap inside an n-tap ring
    Double,
}

impl Guard {
    /// Spec name, e.g. "ptap"
    pub fn key(&self) -> &'static str {
        match self {
            Guard::Ptap => "ptap",
            Guard::Ntap => "ntap",
            Guard::Double => "double",
        }
    }
}

// -- Spec -----------------------------------------------------------------------------------------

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

impl Spec {
    /// Subcircuit ports: every terminal net, `bulk` and `outer`, sorted, once each
    pub fn ports(&self) -> Vec<String> {
        let mut set: BTreeSet<&str> = BTreeSet::new();
        for t in self.nets.values() {
            set.insert(&t.d);
            set.insert(&t.g);
            set.insert(&t.s);
        }
        set.insert(&self.bulk);
        if let Some(o) = &self.outer {
            set.insert(o);
        }
        set.into_iter().map(String::from).collect()
    }
}

/// Net between gates `k - 1` and `k` of a stack unit, `DEVICE_UNIT_K`; never a port
pub fn inner_net(device: &str, unit: u32, k: u32) -> String {
    format!("{device}_{unit}_{k}")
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

// -- Reading --------------------------------------------------------------------------------------

/// Reads and checks the spec at `path`; an unreadable file is refused at line 0
pub fn load(path: &Path) -> Result<Spec, SpecError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| SpecError {
        file: file.clone(),
        line: 0,
        reason: format!("cannot read: {e}"),
    })?;
    parse(&text, &file)
}

/// Checks the spec `text`; `file` names it in refusals
pub fn parse(text: &str, file: &str) -> Result<Spec, SpecError> {
    let cx = Cx { text, file };
    let root: Node = toml::from_str(text).map_err(|e| {
        let line = e.span().map_or(1, |s| cx.line(s.start));
        if e.message().contains("$__toml_private_datetime") {
            // serde names a TOML date-time by this private key
            return cx.at(line, "a date-time value; no field of the spec takes one");
        }
        let msg: Vec<&str> = e.message().lines().map(str::trim).filter(|l| !l.is_empty()).collect();
        cx.at(line, format!("not TOML: {}", msg.join("; ")))
    })?;
    let entries = match &root {
        Node::Table(t) => t,
        _ => return Err(cx.at(1, "not TOML: the document is not a table")),
    };

    // Top-level keys
    let top = Tab { entries, line: 1, label: String::new() };
    top.only(&cx, &TOP_KEYS)?;
    for key in TOP_KEYS.iter().filter(|k| **k != "outer") {
        top.need(&cx, key)?;
    }

    // Cell name and device
    let name_v = top.need(&cx, "name")?;
    let name = cx.string(name_v, "name")?;
    cx.ident(name_v, "cell name", &name)?;

    let device_v = top.need(&cx, "device")?;
    let device_key = cx.string(device_v, "device")?;
    let device = Device::from_key(&device_key).ok_or_else(|| {
        let all: Vec<&str> = DEVICES.iter().map(|d| d.key()).collect();
        cx.err(device_v, format!("unknown device '{device_key}'; one of {}", all.join(", ")))
    })?;

    // Unit size
    let unit_v = top.need(&cx, "unit")?;
    let unit = cx.table(unit_v, "unit", "unit")?;
    unit.only(&cx, &["w", "l"])?;
    let w_v = unit.need(&cx, "w")?;
    let l_v = unit.need(&cx, "l")?;
    let w = cx.number(w_v, "unit w")?;
    let l = cx.number(l_v, "unit l")?;
    cx.in_range(w_v, device, "w", w, device.w_range_um())?;
    cx.in_range(l_v, device, "l", l, device.l_range_um())?;

    // Device names
    let devices_v = top.need(&cx, "devices")?;
    let devices_items = match &devices_v.get_ref() {
        Node::Array(a) => a,
        _ => return Err(cx.err(devices_v, "devices is not an array of names")),
    };
    if devices_items.is_empty() {
        return Err(cx.err(devices_v, "devices is empty"));
    }
    let mut devices: Vec<String> = Vec::new();
    for item in devices_items {
        let d = cx.string(item, "a value in devices")?;
        cx.ident(item, "device name", &d)?;
        if d.eq_ignore_ascii_case("dummy") {
            return Err(cx.err(item, format!("device name '{d}' is reserved for the dummy units")));
        }
        if let Some(prev) = devices.iter().find(|p| p.eq_ignore_ascii_case(&d)) {
            let reason = if *prev == d {
                format!("duplicate device '{d}'")
            } else {
                format!("device '{d}' and device '{prev}' differ only in case; SPICE reads them as one name")
            };
            return Err(cx.err(item, reason));
        }
        devices.push(d);
    }

    // Unit counts
    let counts_v = top.need(&cx, "counts")?;
    let counts_s = cx.string(counts_v, "counts")?;
    let fields: Vec<&str> = counts_s.split(':').collect();
    if fields.len() != devices.len() {
        return Err(cx.err(
            counts_v,
            format!("counts '{counts_s}' has {} fields; devices has {}", fields.len(), devices.len()),
        ));
    }
    let mut counts = Vec::new();
    for f in &fields {
        let n = if !f.is_empty() && f.bytes().all(|b| b.is_ascii_digit()) { f.parse::<u32>().ok() } else { None };
        match n {
            Some(n) if n >= 1 => counts.push(n),
            _ => {
                return Err(cx.err(counts_v, format!("count '{f}' in counts '{counts_s}' is not a positive integer")))
            }
        }
    }

    let units: u64 = counts.iter().map(|c| *c as u64).sum();
    if units > MAX_UNITS as u64 {
        return Err(cx.err(counts_v, format!("counts '{counts_s}' make {units} units; at most {MAX_UNITS}")));
    }

    // Stack depth
    let stack_v = top.need(&cx, "stack")?;
    let stack = match stack_v.get_ref() {
        Node::Int(n) => *n,
        _ => return Err(cx.err(stack_v, "stack is not an integer")),
    };
    if stack < 1 {
        return Err(cx.err(stack_v, format!("stack = {stack}; at least 1")));
    }
    if stack > MAX_STACK as i64 {
        return Err(cx.err(stack_v, format!("stack = {stack}; at most {MAX_STACK}")));
    }
    let stack = stack as u32;

    // Dummy ring
    let dummy_v = top.need(&cx, "dummy")?;
    let dummy = match cx.string(dummy_v, "dummy")?.as_str() {
        "ring" => Dummy::Ring,
        "ring2" => Dummy::Ring2,
        other => return Err(cx.err(dummy_v, format!("unknown dummy '{other}'; one of ring, ring2"))),
    };

    // Guard ring
    let guard_v = top.need(&cx, "guard")?;
    let guard_s = cx.string(guard_v, "guard")?;
    let guard = match guard_s.as_str() {
        "ptap" => Guard::Ptap,
        "ntap" => Guard::Ntap,
        "double" => Guard::Double,
        other => return Err(cx.err(guard_v, format!("unknown guard '{other}'; one of ptap, ntap, double"))),
    };
    if !device.guards().contains(&guard) {
        let takes: Vec<&str> = device.guards().iter().map(|g| g.key()).collect();
        return Err(cx.err(
            guard_v,
            format!("guard '{guard_s}' does not suit {}; it takes {}", device.key(), takes.join(" or ")),
        ));
    }

    // Ring nets
    let bulk_v = top.need(&cx, "bulk")?;
    let bulk = cx.string(bulk_v, "bulk")?;
    cx.net(bulk_v, "bulk", &bulk)?;

    // Outer net with the double ring only
    let outer = match (top.get("outer"), guard) {
        (None, Guard::Double) => {
            return Err(cx.err(guard_v, "guard 'double' requires outer, the outer ring's net"));
        }
        (Some((k, _)), g) if g != Guard::Double => {
            return Err(cx.err(k, format!("outer is refused with guard '{guard_s}'; only guard 'double' has an outer ring")));
        }
        (Some((_, v)), _) => {
            let o = cx.string(v, "outer")?;
            cx.net(v, "outer", &o)?;
            Some(o)
        }
        (None, _) => None,
    };

    // Terminal nets
    let nets_v = top.need(&cx, "nets")?;
    let nets_t = cx.table(nets_v, "nets", "[nets]")?;
    let mut nets = BTreeMap::new();
    // Named nets with their spans, in document order
    let mut named: Vec<(String, &Spanned<Node>)> = vec![(bulk.clone(), bulk_v)];
    if let (Some(o), Some((_, v))) = (&outer, top.get("outer")) {
        named.push((o.clone(), v));
    }
    for (k, v) in nets_t.entries {
        let dev = k.get_ref();
        if !devices.contains(dev) {
            return Err(cx.err(k, format!("[nets] entry '{dev}' is not a declared device")));
        }
        let label = format!("[nets] {dev}");
        let t = cx.table(v, &label, &label)?;
        t.only(&cx, &["d", "g", "s"])?;
        let mut term = |key: &str| -> Result<String, SpecError> {
            let tv = t.need(&cx, key)?;
            let what = format!("{dev}.{key}");
            let n = cx.string(tv, &what)?;
            cx.net(tv, &what, &n)?;
            named.push((n.clone(), tv));
            Ok(n)
        };
        let (d, g, s) = (term("d")?, term("g")?, term("s")?);
        nets.insert(dev.clone(), Terminals { d, g, s });
    }
    for dev in &devices {
        if !nets.contains_key(dev) {
            return Err(cx.at(cx.line_of(nets_v), format!("device '{dev}' has no [nets] entry")));
        }
    }

    // Nets equal but for case
    let mut seen: BTreeMap<String, &str> = BTreeMap::new();
    for (n, v) in &named {
        let lower = n.to_ascii_lowercase();
        match seen.get(&lower) {
            Some(prev) if *prev != n.as_str() => {
                return Err(cx.err(
                    v,
                    format!("net '{n}' and net '{prev}' differ only in case; SPICE reads them as one net"),
                ));
            }
            _ => {
                seen.insert(lower, n.as_str());
            }
        }
    }
    // Nets named like a stack's inner net, of a device or of a dummy
    if stack > 1 {
        for (n, v) in &named {
            let taken = match n.rsplitn(3, '_').collect::<Vec<_>>().as_slice() {
                [k, u, dev] => {
                    let number = |s: &str| !s.is_empty() && s.bytes().all(|b| b.is_ascii_digit());
                    number(k) && number(u) && (dev.eq_ignore_ascii_case("dummy") || devices.iter().any(|d| d.eq_ignore_ascii_case(dev)))
                }
                _ => false,
            };
            if taken {
                return Err(cx.err(v, format!("net '{n}' has the form DEVICE_UNIT_K of a stack's inner nets")));
            }
        }
    }

    Ok(Spec { name, device, w, l, devices, counts, stack, dummy, guard, bulk, outer, nets })
}

const TOP_KEYS: [&str; 11] =
    ["name", "device", "unit", "devices", "counts", "stack", "dummy", "guard", "bulk", "outer", "nets"];

// -- TOML tree with spans -------------------------------------------------------------------------

/// TOML value with the byte span of every key and value in it
enum Node {
    Str(String),
    Int(i64),
    Float(f64),
    Bool,
    Array(Vec<Spanned<Node>>),
    Table(Vec<(Spanned<String>, Spanned<Node>)>),
}

impl<'de> Deserialize<'de> for Node {
    fn deserialize<D: Deserializer<'de>>(d: D) -> Result<Node, D::Error> {
        d.deserialize_any(NodeVisitor)
    }
}

struct NodeVisitor;

impl<'de> Visitor<'de> for NodeVisitor {
    type Value = Node;
    fn expecting(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str("a TOML value")
    }
    fn visit_bool<E: de::Error>(self, _: bool) -> Result<Node, E> {
        Ok(Node::Bool)
    }
    fn visit_i64<E: de::Error>(self, v: i64) -> Result<Node, E> {
        Ok(Node::Int(v))
    }
    fn visit_u64<E: de::Error>(self, v: u64) -> Result<Node, E> {
        i64::try_from(v).map(Node::Int).map_err(|_| E::custom("integer out of range"))
    }
    fn visit_f64<E: de::Error>(self, v: f64) -> Result<Node, E> {
        Ok(Node::Float(v))
    }
    fn visit_str<E: de::Error>(self, v: &str) -> Result<Node, E> {
        Ok(Node::Str(v.to_string()))
    }
    fn visit_string<E: de::Error>(self, v: String) -> Result<Node, E> {
        Ok(Node::Str(v))
    }
    fn visit_seq<A: SeqAccess<'de>>(self, mut seq: A) -> Result<Node, A::Error> {
        let mut items = Vec::new();
        while let Some(item) = seq.next_element::<Spanned<Node>>()? {
            items.push(item);
        }
        Ok(Node::Array(items))
    }
    fn visit_map<A: MapAccess<'de>>(self, mut map: A) -> Result<Node, A::Error> {
        let mut entries = Vec::new();
        while let Some(k) = map.next_key::<Spanned<String>>()? {
            let v = map.next_value::<Spanned<Node>>()?;
            entries.push((k, v));
        }
        Ok(Node::Table(entries))
    }
}

// -- Checks with line numbers ---------------------------------------------------------------------

/// Text being read and its file name
struct Cx<'a> {
    text: &'a str,
    file: &'a str,
}

impl Cx<'_> {
    fn line(&self, byte: usize) -> usize {
        let end = byte.min(self.text.len());
        self.text.as_bytes()[..end].iter().filter(|b| **b == b'\n').count() + 1
    }
    fn span_line(&self, span: Range<usize>) -> usize {
        self.line(span.start)
    }
    fn line_of<T>(&self, v: &Spanned<T>) -> usize {
        self.span_line(v.span())
    }
    fn at(&self, line: usize, reason: impl Into<String>) -> SpecError {
        SpecError { file: self.file.to_string(), line, reason: reason.into() }
    }
    fn err<T>(&self, v: &Spanned<T>, reason: impl Into<String>) -> SpecError {
        self.at(self.line_of(v), reason)
    }
    fn string(&self, v: &Spanned<Node>, what: &str) -> Result<String, SpecError> {
        match v.get_ref() {
            Node::Str(s) => Ok(s.clone()),
            _ => Err(self.err(v, format!("{what} is not a string"))),
        }
    }
    fn number(&self, v: &Spanned<Node>, what: &str) -> Result<f64, SpecError> {
        match v.get_ref() {
            Node::Int(n) => Ok(*n as f64),
            Node::Float(x) => Ok(*x),
            _ => Err(self.err(v, format!("{what} is not a number"))),
        }
    }
    fn table<'n>(&self, v: &'n Spanned<Node>, what: &str, label: &str) -> Result<Tab<'n>, SpecError> {
        match v.get_ref() {
            Node::Table(entries) => Ok(Tab { entries, line: self.line_of(v), label: label.to_string() }),
            _ => Err(self.err(v, format!("{what} is not a table"))),
        }
    }
    fn ident(&self, v: &Spanned<Node>, what: &str, s: &str) -> Result<(), SpecError> {
        if s.is_empty() {
            return Err(self.err(v, format!("{what} is empty")));
        }
        if !is_ident(s) {
            return Err(self.err(v, format!("{what} '{s}' is not [A-Za-z_][A-Za-z0-9_]*")));
        }
        Ok(())
    }
    fn net(&self, v: &Spanned<Node>, what: &str, s: &str) -> Result<(), SpecError> {
        if s.is_empty() {
            return Err(self.err(v, format!("net name of {what} is empty")));
        }
        self.ident(v, &format!("net name of {what}"), s)
    }
    fn in_range(&self, v: &Spanned<Node>, dev: Device, what: &str, x: f64, (lo, hi): (f64, f64)) -> Result<(), SpecError> {
        if !(x >= lo && x <= hi) {
            return Err(self.err(
                v,
                format!("unit {what} = {x} um is outside {}'s model range {lo}..{hi} um", dev.key()),
            ));
        }
        let steps = x / GRID_UM;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err(self.err(v, format!("unit {what} = {x} um is off the {GRID_UM} um grid")));
        }
        Ok(())
    }
}

/// One table of the spec; `label` is "" at the top level
struct Tab<'n> {
    entries: &'n [(Spanned<String>, Spanned<Node>)],
    line: usize,
    label: String,
}

impl<'n> Tab<'n> {
    fn get(&self, key: &str) -> Option<(&'n Spanned<String>, &'n Spanned<Node>)> {
        self.entries.iter().find(|(k, _)| k.get_ref() == key).map(|(k, v)| (k, v))
    }
    fn need(&self, cx: &Cx, key: &str) -> Result<&'n Spanned<Node>, SpecError> {
        match self.get(key) {
            Some((_, v)) => Ok(v),
            None if self.label.is_empty() => Err(cx.at(self.line, format!("missing field '{key}'"))),
            None => Err(cx.at(self.line, format!("missing field '{key}' in {}", self.label))),
        }
    }
    fn only(&self, cx: &Cx, allowed: &[&str]) -> Result<(), SpecError> {
        for (k, _) in self.entries {
            if !allowed.contains(&k.get_ref().as_str()) {
                let place = if self.label.is_empty() { String::new() } else { format!(" in {}", self.label) };
                return Err(cx.err(k, format!("unknown key '{}'{place}; one of {}", k.get_ref(), allowed.join(", "))));
            }
        }
        Ok(())
    }
}

fn is_ident(s: &str) -> bool {
    let mut b = s.bytes();
    match b.next() {
        Some(c) if c.is_ascii_alphabetic() || c == b'_' => b.all(|c| c.is_ascii_alphanumeric() || c == b'_'),
        _ => false,
    }
}
