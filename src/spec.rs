// -------------------------------------------------------------------------------------------------
// spec.rs: array specs, read and refused
// -------------------------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::ops::Range;
use std::path::Path;

use toml::Spanned;
use toml_edit::{ImDocument, InlineTable, Item, Key, Table, Value};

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
    /// strips each stack unit is drawn in, side by side; divides `stack`
    pub fold: u32,
    pub dummy: Dummy,
    pub guard: Guard,
    pub bulk: String,
    pub outer: Option<String>,
    pub nets: BTreeMap<String, Terminals>,
    pub lines: Lines,
}

/// Lines of the keys that the drawing's and the placement's refusals name
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Lines {
    pub unit: usize,
    pub counts: usize,
    pub nets: usize,
    /// line of `fold`, or of `stack` where the spec takes the default
    pub fold: usize,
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
    /// further refusals of the same spec, each with its line, in line order
    pub also: Vec<(usize, String)>,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.reason)?;
        for (line, reason) in &self.also {
            write!(f, "\n{}:{line}: {reason}", self.file)?;
        }
        Ok(())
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
        also: Vec::new(),
    })?;
    parse(&text, &file)
}

/// Checks the spec `text`; `file` names it in refusals
pub fn parse(text: &str, file: &str) -> Result<Spec, SpecError> {
    let cx = Cx { text, file };
    let entries = &read_tree(&cx, text)?;

    // Top-level keys
    let top = Tab { entries, line: 1, label: String::new() };
    top.only(&cx, &TOP_KEYS)?;
    missing_keys(&cx, entries)?;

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
    let unit = cx.table(unit_v, "unit", "unit", "it takes keys w and l")?;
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
            format!("counts '{counts_s}' gives {} counts; devices has {}", fields.len(), devices.len()),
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

    // Fold
    let (fold, fold_line) = match top.get("fold") {
        None => (1, cx.line_of(stack_v)),
        Some((_, v)) => {
            let fold = match v.get_ref() {
                Node::Int(n) => *n,
                _ => return Err(cx.err(v, "fold is not an integer")),
            };
            if fold < 1 {
                return Err(cx.err(v, format!("fold = {fold}; at least 1")));
            }
            if fold > stack as i64 || stack as i64 % fold != 0 {
                return Err(cx.err(v, format!("fold = {fold} does not divide stack = {stack}; each strip takes stack / fold gates")));
            }
            (fold as u32, cx.line_of(v))
        }
    };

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
            if o == bulk {
                return Err(cx.err(v, format!("outer '{o}' is the bulk net; the outer ring takes a net of its own")));
            }
            Some(o)
        }
        (None, _) => None,
    };

    // Terminal nets
    let nets_v = top.need(&cx, "nets")?;
    let nets_wanted = format!("it takes a key for each device: {}", devices.join(", "));
    let nets_t = cx.table(nets_v, "nets", "[nets]", &nets_wanted)?;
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
        let t = cx.table(v, &label, &label, "it takes keys d, g and s")?;
        t.only(&cx, &["d", "g", "s"])?;
        let mut term = |key: &str| -> Result<String, SpecError> {
            let tv = t.need(&cx, key)?;
            let what = format!("{dev}.{key}");
            let n = cx.string(tv, &what)?;
            cx.net(tv, &what, &n)?;
            if outer.as_ref() == Some(&n) {
                return Err(cx.err(tv, format!("net '{n}' of {what} is the outer ring's net, which no unit reaches")));
            }
            named.push((n.clone(), tv));
            Ok(n)
        };
        let (d, g, s) = (term("d")?, term("g")?, term("s")?);
        nets.insert(dev.clone(), Terminals { d, g, s });
    }
    for dev in &devices {
        if !nets.contains_key(dev) {
            let reason = format!("missing key '{dev}' in [nets], the nets of that device");
            return Err(cx.at(cx.line_of(nets_v), reason));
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

    let lines =
        Lines { unit: cx.line_of(unit_v), counts: cx.line_of(counts_v), nets: cx.line_of(nets_v), fold: fold_line };
    Ok(Spec { name, device, w, l, devices, counts, stack, fold, dummy, guard, bulk, outer, nets, lines })
}

const TOP_KEYS: [&str; 12] =
    ["name", "device", "unit", "devices", "counts", "stack", "fold", "dummy", "guard", "bulk", "outer", "nets"];
const UNIT_KEYS: [&str; 2] = ["w", "l"];
const TERMINAL_KEYS: [&str; 3] = ["d", "g", "s"];

// -- Missing keys ---------------------------------------------------------------------------------

type Entries = [Entry];

fn entry<'n>(entries: &'n Entries, key: &str) -> Option<&'n Spanned<Node>> {
    entries.iter().find(|(k, _)| k.get_ref() == key).map(|(_, v)| v)
}

/// "missing key 'a'", "missing keys 'a' and 'b'", "missing keys 'a', 'b' and 'c'", then `place`
fn missing_reason(keys: &[String], place: &str) -> String {
    let quoted: Vec<String> = keys.iter().map(|k| format!("'{k}'")).collect();
    let list = match quoted.split_last() {
        Some((last, [])) => return format!("missing key {last}{place}"),
        Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
        None => String::new(),
    };
    format!("missing keys {list}{place}")
}

/// Refuses every missing key of the spec at once, each table's keys at that table's line. A top-level key
/// belongs at the end of the top-level table.
fn missing_keys(cx: &Cx, entries: &Entries) -> Result<(), SpecError> {
    let mut found: Vec<(usize, String)> = Vec::new();
    let absent = |table: &Entries, keys: &[&str]| -> Vec<String> {
        keys.iter().filter(|k| entry(table, k).is_none()).map(|k| k.to_string()).collect()
    };

    // Top-level table; outer only with the double guard
    let double = matches!(entry(entries, "guard").map(|v| v.get_ref()), Some(Node::Str(g)) if g == "double");
    let wanted: Vec<&str> = TOP_KEYS.iter().copied().filter(|k| *k != "fold" && (*k != "outer" || double)).collect();
    let top = absent(entries, &wanted);
    if !top.is_empty() {
        let outer = top.iter().any(|k| k == "outer");
        let place = if outer { "; guard 'double' takes outer, the outer ring's net" } else { "" };
        found.push((cx.top_end(entries), missing_reason(&top, place)));
    }

    // Unit
    if let Some(unit) = entry(entries, "unit") {
        if let Node::Table(table) = unit.get_ref() {
            let keys = absent(table, &UNIT_KEYS);
            if !keys.is_empty() {
                found.push((cx.line_of(unit), missing_reason(&keys, " in unit")));
            }
        }
    }

    // Terminal nets of each entry, and an entry for each device. A device name that a later rule refuses
    // (reserved, repeated or not an identifier) is left to that rule.
    if let Some(nets) = entry(entries, "nets") {
        if let Node::Table(table) = nets.get_ref() {
            for (device, terminals) in table.iter() {
                if let Node::Table(keys_given) = terminals.get_ref() {
                    let keys = absent(keys_given, &TERMINAL_KEYS);
                    if !keys.is_empty() {
                        let place = format!(" in [nets] {}", device.get_ref());
                        found.push((cx.line_of(terminals), missing_reason(&keys, &place)));
                    }
                }
            }
            let mut declared: Vec<String> = Vec::new();
            if let Some(Node::Array(items)) = entry(entries, "devices").map(|v| v.get_ref()) {
                for item in items {
                    if let Node::Str(name) = item.get_ref() {
                        let taken = declared.iter().any(|d| d.eq_ignore_ascii_case(name));
                        if is_ident(name) && !name.eq_ignore_ascii_case("dummy") && !taken {
                            declared.push(name.clone());
                        }
                    }
                }
            }
            let keys: Vec<String> = declared.into_iter().filter(|d| entry(table, d).is_none()).collect();
            if !keys.is_empty() {
                let place = match keys.len() {
                    1 => " in [nets], the nets of that device",
                    _ => " in [nets], the nets of those devices",
                };
                found.push((cx.line_of(nets), missing_reason(&keys, place)));
            }
        }
    }

    found.sort_by_key(|(line, _)| *line);
    let mut found = found.into_iter();
    match found.next() {
        None => Ok(()),
        Some((line, reason)) => {
            let mut e = cx.at(line, reason);
            e.also = found.collect();
            Err(e)
        }
    }
}

// -- TOML tree with spans -------------------------------------------------------------------------

/// TOML value with the byte span of every key and value in it
enum Node {
    Str(String),
    Int(i64),
    Float(f64),
    Bool,
    Array(Vec<Spanned<Node>>),
    Table(Vec<Entry>),
}

/// Key and value of a table, each with its span
type Entry = (Spanned<String>, Spanned<Node>);

/// Reads a document into the entries of its top-level table
fn read_tree(cx: &Cx, text: &str) -> Result<Vec<Entry>, SpecError> {
    let document = ImDocument::parse(text).map_err(|e| {
        let line = e.span().map_or(1, |s| cx.line(s.start));
        let msg: Vec<&str> = e.message().lines().map(str::trim).filter(|l| !l.is_empty()).collect();
        cx.at(line, format!("not TOML: {}", msg.join("; ")))
    })?;
    table_entries(cx, document.as_table())
}

fn table_entries(cx: &Cx, table: &Table) -> Result<Vec<Entry>, SpecError> {
    table.iter().map(|(name, item)| Ok(keyed(name, table.key(name), item_node(cx, item)?))).collect()
}

fn inline_entries(cx: &Cx, table: &InlineTable) -> Result<Vec<Entry>, SpecError> {
    table.iter().map(|(name, value)| Ok(keyed(name, table.key(name), value_node(cx, value)?))).collect()
}

// A key without a span, such as nets in [nets.MA], takes its value's
fn keyed(name: &str, key: Option<&Key>, value: Spanned<Node>) -> Entry {
    let span = key.and_then(Key::span).unwrap_or_else(|| value.span());
    (Spanned::new(span, name.to_string()), value)
}

fn item_node(cx: &Cx, item: &Item) -> Result<Spanned<Node>, SpecError> {
    match item {
        Item::Value(value) => value_node(cx, value),
        Item::Table(table) => Ok(spanned_table(table.span(), table_entries(cx, table)?)),
        Item::ArrayOfTables(tables) => {
            let items = tables.iter().map(|table| Ok(spanned_table(table.span(), table_entries(cx, table)?)));
            let items: Vec<Spanned<Node>> = items.collect::<Result<_, SpecError>>()?;
            let span = tables.span().or_else(|| hull(items.iter().map(Spanned::span)));
            Ok(Spanned::new(span.unwrap_or(0..0), Node::Array(items)))
        }
        Item::None => Err(cx.at(1, "not TOML: a key without a value")),
    }
}

fn value_node(cx: &Cx, value: &Value) -> Result<Spanned<Node>, SpecError> {
    let span = value.span().unwrap_or(0..0);
    let node = match value {
        Value::String(s) => Node::Str(s.value().clone()),
        Value::Integer(n) => Node::Int(*n.value()),
        Value::Float(x) => Node::Float(*x.value()),
        Value::Boolean(_) => Node::Bool,
        Value::Datetime(_) => return Err(cx.at(cx.line(span.start), "a date-time value; no key of the spec takes one")),
        Value::Array(items) => Node::Array(items.iter().map(|item| value_node(cx, item)).collect::<Result<_, _>>()?),
        Value::InlineTable(table) => Node::Table(inline_entries(cx, table)?),
    };
    Ok(Spanned::new(span, node))
}

// A table opened only by a dotted header or key has no span of its own and takes the hull of its entries
fn spanned_table(span: Option<Range<usize>>, entries: Vec<Entry>) -> Spanned<Node> {
    let hull = hull(entries.iter().flat_map(|(k, v)| [k.span(), v.span()]));
    Spanned::new(span.or(hull).unwrap_or(0..0), Node::Table(entries))
}

fn hull(spans: impl Iterator<Item = Range<usize>>) -> Option<Range<usize>> {
    spans.reduce(|a, b| a.start.min(b.start)..a.end.max(b.end))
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
    /// Last line of the top-level table: its last entry's, or else the line above the first table header, or
    /// else the file's last line
    fn top_end(&self, entries: &Entries) -> usize {
        let header = |v: &Spanned<Node>| {
            let opens = self.text.get(v.span().start..).is_some_and(|t| t.starts_with('['));
            matches!(v.get_ref(), Node::Table(_)) && opens
        };
        let (headers, own): (Vec<_>, Vec<_>) = entries.iter().map(|(_, v)| v).partition(|v| header(v));
        let last_entry = own.iter().map(|v| self.line(v.span().end.saturating_sub(1))).max();
        let first_header = headers.iter().map(|v| self.line_of(v)).min();
        match (last_entry, first_header) {
            (Some(line), _) => line,
            (None, Some(line)) => (line - 1).max(1),
            (None, None) => self.line(self.text.trim_end().len()),
        }
    }
    fn line_of<T>(&self, v: &Spanned<T>) -> usize {
        self.span_line(v.span())
    }
    fn at(&self, line: usize, reason: impl Into<String>) -> SpecError {
        SpecError { file: self.file.to_string(), line, reason: reason.into(), also: Vec::new() }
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
    fn table<'n>(&self, v: &'n Spanned<Node>, what: &str, label: &str, wanted: &str)
        -> Result<Tab<'n>, SpecError> {
        match v.get_ref() {
            Node::Table(entries) => Ok(Tab { entries, line: self.line_of(v), label: label.to_string() }),
            _ => Err(self.err(v, format!("{what} is not a table; {wanted}"))),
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
            None if self.label.is_empty() => Err(cx.at(self.line, format!("missing key '{key}'"))),
            None => Err(cx.at(self.line, format!("missing key '{key}' in {}", self.label))),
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
