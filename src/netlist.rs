// -------------------------------------------------------------------------------------------------
// netlist.rs: the array's SPICE subcircuit, from the spec
// -------------------------------------------------------------------------------------------------

use std::fmt::Write;

use crate::place::dummy_count;
use crate::spec::{inner_net, Spec};

/// Subcircuit text, ending in a newline
pub fn netlist(spec: &Spec) -> String {
    let mut out = String::new();
    let model = spec.device.model();

    // One line a unit with m = 1: the kit scales mismatch by 1/sqrt(W L mult), and ngspice's m alone
    // does not average it
    let size = format!("w={} l={} mult=1 m=1", num(spec.w), num(spec.l));

    // Title and ports
    writeln!(out, "* {}: subcircuit written by spotmatch from its array spec; do not edit", spec.name).unwrap();
    writeln!(out, ".subckt {} {}", spec.name, spec.ports().join(" ")).unwrap();

    // Device units in spec order
    for (dev, count) in spec.devices.iter().zip(&spec.counts) {
        let t = &spec.nets[dev];
        for u in 0..*count {
            chain(&mut out, dev, u, spec.stack, [&t.d, &t.g, &t.s, &spec.bulk], &model, &size, |k| inner_net(dev, u, k));
        }
    }

    // Dummies, every terminal of every gate on bulk, as the drawn dummy straps its inner diffusions
    let b = &spec.bulk;
    for u in 0..dummy_count(spec) as u32 {
        chain(&mut out, "dummy", u, spec.stack, [b, b, b, b], &model, &size, |_| b.clone());
    }

    out.push_str(".ends\n");
    out
}

/// One unit: one line, or a chain of `stack` lines joined by the inner nets `inner(k)`, k = 1..stack-1
#[allow(clippy::too_many_arguments)]
fn chain(
    out: &mut String,
    dev: &str,
    unit: u32,
    stack: u32,
    [d, g, s, b]: [&String; 4],
    model: &str,
    size: &str,
    inner: impl Fn(u32) -> String,
) {
    if stack == 1 {
        writeln!(out, "X{dev}_{unit} {d} {g} {s} {b} {model} {size}").unwrap();
        return;
    }
    for k in 0..stack {
        let dk = if k == 0 { d.clone() } else { inner(k) };
        let sk = if k == stack - 1 { s.clone() } else { inner(k + 1) };
        writeln!(out, "X{dev}_{unit}_{k} {dk} {g} {sk} {b} {model} {size}").unwrap();
    }
}

/// Shortest decimal that reads back as `x`: 2.5, 20, 0.5
pub fn num(x: f64) -> String {
    format!("{x}")
}
