// -------------------------------------------------------------------------------------------------
// build.rs: spotmatch build, all or nothing, and its GDS
// -------------------------------------------------------------------------------------------------

use gds21::{GdsElement, GdsLibrary};
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{base, case_path};

fn tmp(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("spotmatch-test-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Runs `spotmatch build SPEC... -o DIR/out`; returns (exit code, stderr, out dir)
fn build_files(tag: &str, specs: &[&Path]) -> (Option<i32>, String, PathBuf) {
    let out = tmp(tag).join("out");
    let o = Command::new(env!("CARGO_BIN_EXE_spotmatch")).arg("build").args(specs).arg("-o").arg(&out).output().unwrap();
    (o.status.code(), String::from_utf8_lossy(&o.stderr).into_owned(), out)
}

/// Runs `spotmatch build` on `text` written to DIR/spec.toml; returns (success, stderr, out dir)
fn build(tag: &str, text: &str) -> (bool, String, PathBuf) {
    let spec = tmp(&format!("{tag}-spec")).join("spec.toml");
    std::fs::write(&spec, text).unwrap();
    let (code, err, out) = build_files(tag, &[&spec]);
    (code == Some(0), err, out)
}

fn nothing_written(out: &Path) -> bool {
    !out.exists() || std::fs::read_dir(out).unwrap().next().is_none()
}

// -- Refusals -------------------------------------------------------------------------------------

#[test]
fn refused_specs_name_file_and_line_and_write_nothing() {
    let good = base();
    let cases = [
        ("garbled", good.replace("stack = 1", "stack = = 1"), ":10:"),
        ("missing", good.replace("guard = \"ptap\"\n", ""), ":12:"),
        ("device", good.replace("nfet_g5v0d10v5", "nokit_nfet"), ":6:"),
        ("counts", good.replace("1:2:3:4", "1:2:3"), ":9:"),
    ];
    for (tag, text, line) in cases {
        let (ok, err, out) = build(tag, &text);
        assert!(!ok, "{tag}: accepted");
        assert!(err.contains("spec.toml") && err.contains(line), "{tag}: {err}");
        assert!(nothing_written(&out), "{tag}: wrote files");
    }
}

#[test]
fn a_spec_the_tiler_cannot_draw_writes_nothing() {
    let good = base();
    let short = good.replace("l = 20.0", "l = 1.75");
    let (ok, err, out) = build("short", &short);
    assert!(!ok && err.contains("1.760 um or more"), "{err}");
    assert!(nothing_written(&out));
    let (ok, _, out) = build("justlong", &good.replace("l = 20.0", "l = 1.76"));
    assert!(ok && !nothing_written(&out));
}

#[test]
fn a_placement_off_centroid_is_refused() {
    let (code, err, out) = build_files("five", &[&case_path("specs/t5.toml")]);
    assert!(code != Some(0) && err.contains("t5.toml:9: no placement holds"), "{err}");
    assert!(nothing_written(&out));
}

// -- All or nothing -------------------------------------------------------------------------------

#[test]
fn every_failure_is_printed_and_nothing_written() {
    let dir = tmp("failures-specs");
    let good = case_path("specs/m1234.toml");
    let unknown = dir.join("unknown_device.toml");
    std::fs::write(&unknown, base().replace("nfet_g5v0d10v5", "nokit_nfet")).unwrap();
    let undrawn = dir.join("undrawn.toml");
    std::fs::write(&undrawn, base().replace("l = 20.0", "l = 1.75")).unwrap();
    let absent = dir.join("absent.toml");
    let (code, err, out) = build_files("failures", &[&good, &unknown, &undrawn, &absent]);
    assert_eq!(code, Some(1), "{err}");
    assert!(err.contains(&format!("{}:6: unknown device", unknown.display())), "{err}");
    assert!(err.contains(&format!("{}:7: the unit's gates span 1.750 um", undrawn.display())), "{err}");
    assert!(err.contains(&format!("{}: cannot read", absent.display())), "{err}");
    assert!(!err.contains(&good.display().to_string()), "{err}");
    assert!(nothing_written(&out), "wrote files");
}

#[test]
fn good_specs_are_all_written() {
    let (code, err, out) = build_files("all", &[&case_path("specs/m1234.toml"), &case_path("specs/st2.toml")]);
    assert_eq!(code, Some(0), "{err}");
    for f in ["m1234.spice", "m1234.gds", "st2.spice", "st2.gds"] {
        assert!(out.join(f).is_file(), "no {f}");
    }
}

#[test]
fn a_spec_in_header_tables_builds_the_same_views() {
    let (code, err, inline) = build_files("inline", &[&case_path("specs/m1234.toml")]);
    assert_eq!(code, Some(0), "{err}");
    let (code, err, headers) = build_files("headers", &[&case_path("specs/m1234_headers.toml")]);
    assert_eq!(code, Some(0), "{err}");
    for f in ["m1234.spice", "m1234.gds", "m1234.lef"] {
        assert_eq!(std::fs::read(inline.join(f)).unwrap(), std::fs::read(headers.join(f)).unwrap(), "{f}");
    }
    // The report names its spec file
    let report = |dir: &Path, file: &str| std::fs::read_to_string(dir.join("m1234.report.md")).unwrap().replace(file, "SPEC");
    assert_eq!(report(&inline, "m1234.toml"), report(&headers, "m1234_headers.toml"));
}

// -- Cell names -----------------------------------------------------------------------------------

/// Checks that `a` and `b` each build alone, and that together, in both orders, they are refused
/// naming both files and both cell names, with nothing written
fn clash(tag: &str, a: &str, b: &str, names: [&str; 2], how: &str) {
    let (a, b) = (case_path(a), case_path(b));
    for (k, file) in [&a, &b].into_iter().enumerate() {
        let (code, err, _) = build_files(&format!("{tag}-alone-{k}"), &[file]);
        assert_eq!(code, Some(0), "{err}");
    }
    for (k, (first, later)) in [(&a, &b), (&b, &a)].into_iter().enumerate() {
        let (code, err, out) = build_files(&format!("{tag}-{k}"), &[first, later]);
        assert!(code.is_some_and(|c| c != 0), "accepted: {err}");
        assert!(err.contains(&first.display().to_string()) && err.contains(&later.display().to_string()), "{err}");
        assert!(err.contains(how), "{err}");
        for n in names {
            assert!(err.contains(&format!("'{n}'")), "{err}");
        }
        assert!(nothing_written(&out), "wrote files");
    }
}

#[test]
fn equal_cell_names_refused_in_either_order() {
    clash("same-name", "specs/m1234.toml", "specs/m1234_twin.toml", ["m1234", "m1234"], "equals");
}

#[test]
fn cell_names_differing_only_in_case_refused_in_either_order() {
    clash("case-name", "specs/m1234.toml", "specs/m1234_caps.toml", ["m1234", "M1234"], "differs only in case");
}

#[test]
fn unit_cell_names_clashing_across_specs_refused_in_either_order() {
    clash("unit-name", "specs/unit_clash_a.toml", "specs/unit_clash_b.toml", ["uc___MA", "uc___MA"], "equals");
}

// -- GDS read back --------------------------------------------------------------------------------

struct Read {
    lib: GdsLibrary,
}

impl Read {
    fn cell(&self, name: &str) -> &gds21::GdsStruct {
        self.lib.structs.iter().find(|s| s.name == name).unwrap_or_else(|| panic!("no cell {name}"))
    }
    /// (layer, datatype, x0, y0, x1, y1) of every boundary of a cell
    fn rects(&self, name: &str) -> Vec<(i16, i16, i32, i32, i32, i32)> {
        self.cell(name)
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) => {
                    let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                    let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                    Some((
                        b.layer,
                        b.datatype,
                        *xs.iter().min().unwrap(),
                        *ys.iter().min().unwrap(),
                        *xs.iter().max().unwrap(),
                        *ys.iter().max().unwrap(),
                    ))
                }
                _ => None,
            })
            .collect()
    }
}

fn built(tag: &str, text: &str) -> (Read, PathBuf) {
    let (ok, err, out) = build(tag, text);
    assert!(ok, "{err}");
    let name = spotmatch::spec::parse(text, "spec.toml").unwrap().name;
    let lib = GdsLibrary::open(out.join(format!("{name}.gds"))).unwrap();
    (Read { lib }, out)
}

#[test]
fn one_instance_per_slot_of_a_cell_per_device_and_ports_labelled_on_met1() {
    let (r, out) = built("good", &base());
    for view in ["m1234.spice", "m1234.lef", "m1234.report.md"] {
        assert!(out.join(view).exists(), "no {view}");
    }
    let names: Vec<&str> = r.lib.structs.iter().map(|s| s.name.as_str()).collect();
    for n in ["m1234", "m1234__MA", "m1234__MB", "m1234__MC", "m1234__MD", "m1234__dummy"] {
        assert!(names.contains(&n), "no cell {n} in {names:?}");
    }
    let top = r.cell("m1234");
    let count = |c: &str| {
        top.elems.iter().filter(|e| matches!(e, GdsElement::GdsStructRef(s) if s.name == c)).count()
    };
    assert_eq!([count("m1234__MA"), count("m1234__MB"), count("m1234__MC"), count("m1234__MD")], [1, 2, 3, 4]);
    // 10 units in a 5 x 2 block, ring of depth 1: 7 x 4 slots
    assert_eq!(count("m1234__dummy"), 28 - 10);
    let labels: Vec<(String, i16, i16)> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer, t.texttype)),
            _ => None,
        })
        .collect();
    for p in ["g", "o2", "o3", "o4", "vss"] {
        assert!(labels.contains(&(p.to_string(), 68, 5)), "port {p} has no met1 label: {labels:?}");
    }
}

#[test]
fn every_vertex_is_on_the_5_nm_grid() {
    let (r, _) = built("grid", &base());
    for s in &r.lib.structs {
        for (l, d, x0, y0, x1, y1) in r.rects(&s.name) {
            for v in [x0, y0, x1, y1] {
                assert_eq!(v % 5, 0, "{}: {l}/{d} vertex {v} nm off the grid", s.name);
            }
        }
    }
}

/// Gate area of a unit cell, poly (66/20) over diffusion (65/20), nm²
fn gate_area(r: &Read, cell: &str) -> i64 {
    let rects = r.rects(cell);
    let diffs: Vec<_> = rects.iter().filter(|x| (x.0, x.1) == (65, 20)).collect();
    let polys: Vec<_> = rects.iter().filter(|x| (x.0, x.1) == (66, 20)).collect();
    let mut a = 0i64;
    for d in &diffs {
        for p in &polys {
            let w = (d.4.min(p.4) - d.2.max(p.2)).max(0) as i64;
            let h = (d.5.min(p.5) - d.3.max(p.3)).max(0) as i64;
            a += w * h;
        }
    }
    a
}

#[test]
fn a_unit_is_one_diffusion_with_gates_of_the_spec_w_and_l() {
    let (r, _) = built("unit", &base());
    assert_eq!(gate_area(&r, "m1234__MA"), 2500 * 20000);
    let diffs = r.rects("m1234__MA").into_iter().filter(|x| (x.0, x.1) == (65, 20)).count();
    assert_eq!(diffs, 1);
    let stack = base().replace("m1234", "s2").replace("stack = 1", "stack = 2").replace("l = 20.0", "l = 10.0");
    let (r, _) = built("stack", &stack);
    assert_eq!(gate_area(&r, "s2__MD"), 2 * 2500 * 10000);
}

#[test]
fn a_folded_unit_is_its_fold_of_diffusions_each_with_its_share_of_the_gates() {
    let stack = |fold: u32| {
        base().replace("m1234", "s4").replace("stack = 1", &format!("stack = 4\nfold = {fold}"))
    };
    for fold in [1u32, 2, 4] {
        let (r, _) = built(&format!("fold{fold}"), &stack(fold));
        for cell in ["s4__MD", "s4__dummy"] {
            assert_eq!(gate_area(&r, cell), 4 * 2500 * 20000, "{cell}, fold {fold}");
            let rects = r.rects(cell);
            let diffs: Vec<_> = rects.iter().filter(|x| (x.0, x.1) == (65, 20)).collect();
            assert_eq!(diffs.len(), fold as usize, "{cell}, fold {fold}");
            for d in &diffs {
                let gates = rects.iter().filter(|p| (p.0, p.1) == (66, 20) && p.2 > d.2 && p.4 < d.4 && p.3 < d.3 && p.5 > d.5).count();
                assert_eq!(gates as u32, 4 / fold, "{cell}, fold {fold}: gates across a strip");
            }
        }
    }
}

#[test]
fn two_builds_of_one_spec_give_equal_files() {
    let (_, _, a) = build("eq_a", &base());
    let (_, _, b) = build("eq_b", &base());
    for f in ["m1234.gds", "m1234.spice", "m1234.lef"] {
        assert_eq!(std::fs::read(a.join(f)).unwrap(), std::fs::read(b.join(f)).unwrap(), "{f} differs");
    }

    // The reports name their spec files, which lie in two folders here
    let report = |dir: &Path| {
        let text = std::fs::read_to_string(dir.join("m1234.report.md")).unwrap();
        text.lines().filter(|l| !l.starts_with("Written by spotmatch from ")).collect::<Vec<_>>().join("\n")
    };
    assert_eq!(report(&a), report(&b));
}

// -- Devices and guards ---------------------------------------------------------------------------

const NWELL: (i16, i16) = (64, 20);
const DIFF: (i16, i16) = (65, 20);
const TAP: (i16, i16) = (65, 44);
const POLY: (i16, i16) = (66, 20);
const NSDM: (i16, i16) = (93, 44);
const PSDM: (i16, i16) = (94, 20);
const LVTN: (i16, i16) = (125, 44);

type Box4 = (i32, i32, i32, i32);

fn on(r: &Read, cell: &str, layer: (i16, i16)) -> Vec<Box4> {
    r.rects(cell).into_iter().filter(|x| (x.0, x.1) == layer).map(|x| (x.2, x.3, x.4, x.5)).collect()
}

fn inside(a: Box4, b: Box4, margin: i32) -> bool {
    a.0 - margin >= b.0 && a.1 - margin >= b.1 && a.2 + margin <= b.2 && a.3 + margin <= b.3
}

/// Centre of `a` lies in one of `v`
fn centre_in(a: Box4, v: &[Box4]) -> bool {
    let (x, y) = ((a.0 + a.2) / 2, (a.1 + a.3) / 2);
    v.iter().any(|b| b.0 <= x && x <= b.2 && b.1 <= y && y <= b.3)
}

fn pfet_spec() -> String {
    base().replace("nfet_g5v0d10v5", "pfet_g5v0d10v5").replace("\"ptap\"", "\"ntap\"").replace("\"vss\"", "\"vdd\"")
}

fn native_spec() -> String {
    base().replace("nfet_g5v0d10v5", "nfet_05v0_nvt")
}

fn double_spec() -> String {
    base().replace("guard = \"ptap\"", "guard = \"double\"").replace("[nets]", "outer = \"vdd\"\n[nets]")
}

#[test]
fn a_pfet_array_lies_in_one_n_well_that_holds_its_ring() {
    let (r, _) = built("pfet", &pfet_spec());
    let wells = on(&r, "m1234", NWELL);
    assert_eq!(wells.len(), 1, "{wells:?}");
    for tap in on(&r, "m1234", TAP) {
        assert!(inside(tap, wells[0], 330), "ring tap {tap:?} less than 0.33 um inside the n-well {:?}", wells[0]);
    }
    for tap in on(&r, "m1234", TAP) {
        assert!(centre_in(tap, &on(&r, "m1234", NSDM)), "ring tap {tap:?} not in nsdm");
        assert!(!centre_in(tap, &on(&r, "m1234", PSDM)), "ring tap {tap:?} in psdm");
    }
    let unit_tap = on(&r, "m1234__MA", TAP)[0];
    assert!(on(&r, "m1234__MA", NSDM).iter().any(|n| inside(unit_tap, *n, 125)), "body tap not in nsdm");
    let diff = on(&r, "m1234__MA", DIFF)[0];
    assert!(on(&r, "m1234__MA", PSDM).iter().any(|p| inside(diff, *p, 125)), "diffusion not in psdm");
}

#[test]
fn an_nfet_array_draws_no_n_well() {
    let (r, _) = built("nwell-none", &base());
    for s in &r.lib.structs {
        assert!(on(&r, &s.name, NWELL).is_empty(), "{} draws an n-well", s.name);
    }
}

#[test]
fn a_native_unit_lies_under_lvtn_and_a_5_v_nfet_unit_does_not() {
    let (r, _) = built("native", &native_spec());
    let diff = on(&r, "m1234__MA", DIFF)[0];
    let gate = on(&r, "m1234__MA", POLY).into_iter().filter(|p| p.1 < diff.1).collect::<Vec<_>>();
    assert!(!gate.is_empty());
    assert!(on(&r, "m1234__MA", LVTN).iter().any(|l| inside(diff, *l, 0)), "no lvtn over the native's diffusion");
    let (r, _) = built("native-none", &base());
    for s in &r.lib.structs {
        assert!(on(&r, &s.name, LVTN).is_empty(), "{} draws lvtn", s.name);
    }
}

#[test]
fn a_double_guard_draws_an_n_tap_ring_in_an_n_well_ring_around_the_p_tap_ring() {
    let (r, out) = built("double", &double_spec());
    let taps = on(&r, "m1234", TAP);
    let extent = |v: &[Box4]| -> Box4 {
        (v.iter().map(|b| b.0).min().unwrap(), v.iter().map(|b| b.1).min().unwrap(), v.iter().map(|b| b.2).max().unwrap(), v.iter().map(|b| b.3).max().unwrap())
    };
    let psdm_taps: Vec<Box4> = taps.iter().copied().filter(|t| centre_in(*t, &on(&r, "m1234", PSDM))).collect();
    let nsdm_taps: Vec<Box4> = taps.iter().copied().filter(|t| centre_in(*t, &on(&r, "m1234", NSDM))).collect();
    assert_eq!((psdm_taps.len(), nsdm_taps.len()), (4, 4), "{taps:?}");
    let (inner, outer) = (extent(&psdm_taps), extent(&nsdm_taps));
    assert!(inside(inner, outer, 760 + 410), "p-tap ring {inner:?} not 0.76 um inside the n-tap ring {outer:?}");
    let well = extent(&on(&r, "m1234", NWELL));
    assert!(inside(outer, well, 330), "n-tap ring {outer:?} not 0.33 um inside its well {well:?}");
    let lef = std::fs::read_to_string(out.join("m1234.lef")).unwrap();
    let vdd = &lef[lef.find("PIN vdd").expect("a vdd pin")..];
    assert!(vdd[..vdd.find("END vdd").unwrap()].contains("USE POWER"), "{lef}");
    let spice = std::fs::read_to_string(out.join("m1234.spice")).unwrap();
    assert!(spice.contains(".subckt m1234 g o2 o3 o4 vdd vss"), "{spice}");
    assert!(!spice.lines().any(|l| l.starts_with('X') && l.split(' ').any(|w| w == "vdd")), "a unit reaches vdd");
}

#[test]
fn no_array_draws_deep_n_well() {
    for (tag, text) in [("dnw-nfet", base()), ("dnw-pfet", pfet_spec()), ("dnw-native", native_spec()), ("dnw-double", double_spec())] {
        let (r, _) = built(tag, &text);
        for s in &r.lib.structs {
            assert!(on(&r, &s.name, (64, 18)).is_empty(), "{tag}: {} draws deep n-well", s.name);
        }
    }
}
