// -------------------------------------------------------------------------------------------------
// netlist.rs: unit lines, stack chains, ports and numbers
// -------------------------------------------------------------------------------------------------

use spotmatch::netlist::netlist;
use spotmatch::place::{self, dummy_count};
use spotmatch::spec::{self, Spec};
use std::path::Path;

mod common;
use common::case_path;

fn nmirror() -> Spec {
    spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/arrays/nmirror1234.toml"))).unwrap()
}

/// Two-gate stacks, counts 1:2
fn stack2() -> Spec {
    spec::load(&case_path("specs/st2.toml")).unwrap()
}

fn lines_of<'a>(text: &'a str, prefix: &str) -> Vec<&'a str> {
    text.lines().filter(|l| l.starts_with(prefix)).collect()
}

#[test]
fn a_4_unit_device_gives_4_lines_of_m_1() {
    let n = netlist(&nmirror());
    let md = lines_of(&n, "XMD_");
    assert_eq!(md.len(), 4);
    assert!(md.iter().all(|l| l.ends_with(" mult=1 m=1")));
}

#[test]
fn unit_lines_are_d_g_s_b_model_w_l() {
    let n = netlist(&nmirror());
    assert!(n.lines().any(|l| l == "XMA_0 g g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 mult=1 m=1"));
    assert!(n.lines().any(|l| l == "XMB_1 o2 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 mult=1 m=1"));
}

#[test]
fn subckt_line_lists_ports_sorted() {
    let n = netlist(&nmirror());
    let mut it = n.lines();
    assert_eq!(it.next(), Some("* nmirror1234: subcircuit written by spotmatch from its array spec; do not edit"));
    assert_eq!(it.next(), Some(".subckt nmirror1234 g o2 o3 o4 vss"));
    assert_eq!(n.lines().last(), Some(".ends"));
}

#[test]
fn stack_units_are_chains_with_inner_nets() {
    let n = netlist(&stack2());
    let m = "sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=10 mult=1 m=1";
    let want = [
        format!("XMA_0_0 g g MA_0_1 vss {m}"),
        format!("XMA_0_1 MA_0_1 g vss vss {m}"),
        format!("XMB_0_0 out g MB_0_1 vss {m}"),
        format!("XMB_0_1 MB_0_1 g vss vss {m}"),
        format!("XMB_1_0 out g MB_1_1 vss {m}"),
        format!("XMB_1_1 MB_1_1 g vss vss {m}"),
    ];
    let got: Vec<&str> = n.lines().filter(|l| l.starts_with("XM")).collect();
    assert_eq!(got, want);
}

#[test]
fn stack_inner_nets_are_not_ports() {
    let s = stack2();
    assert_eq!(s.ports(), ["g", "out", "vss"]);
    assert!(netlist(&s).lines().any(|l| l == ".subckt st2 g out vss"));
}

#[test]
fn dummies_have_every_outer_terminal_on_bulk() {
    let n = netlist(&nmirror());
    let d = lines_of(&n, "Xdummy_");
    assert_eq!(d.len(), dummy_count(&nmirror()));
    for l in d {
        let f: Vec<&str> = l.split(' ').collect();
        assert_eq!(&f[1..5], ["vss"; 4], "{l}");
    }
}

#[test]
fn stacked_dummies_have_every_terminal_of_every_gate_on_bulk() {
    let s = stack2();
    let n = netlist(&s);
    let d = lines_of(&n, "Xdummy_");
    assert_eq!(d.len(), dummy_count(&s) * 2);
    let m = "sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=10 mult=1 m=1";
    assert_eq!(d[0], format!("Xdummy_0_0 vss vss vss vss {m}"));
    assert_eq!(d[1], format!("Xdummy_0_1 vss vss vss vss {m}"));
    assert!(!n.contains(" dummy_"), "a dummy's inner net is left in:\n{n}");
}

/// st2 with a fold line after its stack
fn folded(text: &str, fold: u32) -> Spec {
    let text = text.replacen("stack = 2\n", &format!("stack = 2\nfold = {fold}\n"), 1);
    spec::parse(&text, "st2.toml").unwrap()
}

#[test]
fn a_folded_stack_writes_the_unfolded_netlist_line_for_line() {
    let text = common::case("specs/st2.toml");
    let (plain, halves) = (stack2(), folded(&text, 2));
    assert_eq!(halves.fold, 2);
    assert_eq!(place::place(&plain), place::place(&halves), "the fold moved the slot grid");
    assert_eq!(netlist(&halves), netlist(&plain));
}

#[test]
fn every_fold_of_a_six_gate_stack_writes_the_same_unit_lines() {
    let text = common::case("specs/st2.toml").replace("unit = { w = 2.5, l = 10.0 }", "unit = { w = 2.5, l = 4.0 }");
    let six = |fold: u32| {
        let text = text.replacen("stack = 2\n", &format!("stack = 6\nfold = {fold}\n"), 1);
        netlist(&spec::parse(&text, "st6.toml").unwrap())
    };
    let plain = six(1);
    assert_eq!(lines_of(&plain, "XM").len(), 18);
    for fold in [2, 3, 6] {
        assert_eq!(lines_of(&six(fold), "XM"), lines_of(&plain, "XM"), "fold {fold}");
    }
}

#[test]
fn numbers_are_shortest_decimals() {
    let mut s = nmirror();
    s.w = 0.5;
    s.l = 20.0;
    assert!(netlist(&s).contains(" w=0.5 l=20 "));
}

#[test]
fn the_committed_stack_array_writes_a_chain_per_unit() {
    // The committed array is the test stack at L = 20 um, so it must write the same lines
    let s = spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/arrays/nstack12.toml"))).unwrap();
    let mut twin = stack2();
    twin.l = 20.0;
    let (n, t) = (netlist(&s), netlist(&twin));
    assert_eq!(lines_of(&n, "XM"), lines_of(&t, "XM"));
    assert_eq!(lines_of(&n, "Xdummy_"), lines_of(&t, "Xdummy_"));
    assert_eq!(lines_of(&n, ".subckt"), [".subckt nstack12 g out vss"]);
}

#[test]
fn every_dummy_of_every_committed_array_has_all_four_terminals_on_the_bulk() {
    let specs = common::committed_specs();
    assert!(specs.len() >= 15, "{} specs in arrays/", specs.len());
    for (path, s) in specs {
        let n = netlist(&s);
        let d = lines_of(&n, "Xdummy_");
        assert_eq!(d.len(), dummy_count(&s) * s.stack as usize, "{}", path.display());
        for l in d {
            let f: Vec<&str> = l.split(' ').collect();
            assert_eq!(f[1..5], [s.bulk.as_str(); 4], "{}: {l}", path.display());
        }
    }
}
