// -------------------------------------------------------------------------------------------------
// spec.rs: spec refusals with file and line, model ranges
// -------------------------------------------------------------------------------------------------

use spotmatch::spec::{self, Device, Guard, SpecError};
use std::path::Path;

mod common;
use common::base;

const FILE: &str = "arrays/x.toml";

// Lines of specs/m1234.toml: 1-3 banner, 4 blank, 5 name, 6 device, 7 unit, 8 devices, 9 counts,
// 10 stack, 11 dummy, 12 guard, 13 bulk, 14 [nets], 15 MA, 16 MB, 17 MC, 18 MD

/// Base spec with line `n` (1-based) replaced by `text`; an empty `text` removes the line
fn with(n: usize, text: &str) -> String {
    let base = base();
    let mut lines: Vec<&str> = base.lines().collect();
    if text.is_empty() {
        lines.remove(n - 1);
    } else {
        lines[n - 1] = text;
    }
    lines.join("\n") + "\n"
}

/// Base spec with `text` inserted as line `n`
fn inserted(n: usize, text: &str) -> String {
    let base = base();
    let mut lines: Vec<&str> = base.lines().collect();
    lines.insert(n - 1, text);
    lines.join("\n") + "\n"
}

/// Refusal of `text`, checked to name FILE, `line` and a reason containing `part`
fn refused(text: &str, line: usize, part: &str) -> SpecError {
    let e = spec::parse(text, FILE).expect_err("refused");
    assert_eq!(e.file, FILE);
    assert_eq!(e.line, line, "{e}");
    assert!(e.reason.contains(part), "{e}");
    assert!(e.to_string().starts_with(&format!("{FILE}:{line}: ")), "{e}");
    e
}

// -- Case files -----------------------------------------------------------------------------------

#[test]
#[should_panic(expected = "tests/cases/specs/no_such_case.toml: No such file or directory")]
fn missing_case_file_panics_naming_path_and_os_error() {
    common::case("specs/no_such_case.toml");
}

// -- Refusals -------------------------------------------------------------------------------------

#[test]
fn base_parses() {
    let s = spec::parse(&base(), FILE).unwrap();
    assert_eq!(s.counts, vec![1, 2, 3, 4]);
    assert_eq!((s.w, s.l, s.stack), (2.5, 20.0, 1));
}

#[test]
fn garbled_toml_refused_at_its_line() {
    refused(&with(9, r#"counts = "1:2:3:4"#), 9, "not TOML");
}

#[test]
fn missing_top_key_refused_at_the_top_table_end() {
    // stack removed, so bulk on line 12 ends the top-level table
    let e = refused(&with(10, ""), 12, "missing key 'stack'");
    assert_eq!(e.reason, "missing key 'stack'");
}

#[test]
fn missing_unit_key_refused_at_unit_line() {
    refused(&with(7, "unit = { w = 2.5 }"), 7, "missing key 'l' in unit");
}

#[test]
fn missing_nets_key_refused_at_entry_line() {
    refused(&with(16, r#"MB = { d = "o2", g = "g" }"#), 16, "missing key 's' in [nets] MB");
}

#[test]
fn two_missing_top_keys_both_named() {
    let text = base().replace("stack = 1\n", "").replace("bulk = \"vss\"\n", "");
    let e = refused(&text, 11, "");
    assert_eq!(e.reason, "missing keys 'stack' and 'bulk'");
    assert!(e.also.is_empty(), "{e}");
}

#[test]
fn missing_keys_of_three_tables_each_at_its_table_in_line_order() {
    let text = base()
        .replace(r#"MC = { d = "o3", g = "g", s = "vss" }"#, r#"MC = { g = "g" }"#)
        .replace("unit = { w = 2.5, l = 20.0 }", "unit = {}")
        .replace("dummy = \"ring\"\n", "");
    let e = refused(&text, 7, "");
    assert_eq!(e.reason, "missing keys 'w' and 'l' in unit");
    let also = [(12, "missing key 'dummy'".to_string()), (16, "missing keys 'd' and 's' in [nets] MC".to_string())];
    assert_eq!(e.also, also);
    let shown = e.to_string();
    assert_eq!(shown.lines().nth(2), Some(format!("{FILE}:16: missing keys 'd' and 's' in [nets] MC").as_str()));
}

#[test]
fn missing_top_keys_of_a_file_without_headers_refused_at_its_last_entry() {
    let text = base().replace("[nets]\n", "nets = { ").replace(" }\nM", " }, M").replace("stack = 1\n", "");
    let text = text.trim_end().to_string() + " }\n";
    let last = text.lines().count();
    refused(&text, last, "missing key 'stack'");
}

#[test]
fn missing_keys_of_header_tables_refused_at_their_headers() {
    let text = base()
        .replace("unit = { w = 2.5, l = 20.0 }\n", "")
        .replace("[nets]\n", "[unit]\nw = 2.5\n\n[nets]\n")
        .replace(r#"MD = { d = "o4", g = "g", s = "vss" }"#, "[nets.MD]\nd = \"o4\"\n");
    // 13 [unit], 16 [nets], 20 [nets.MD]
    let e = refused(&text, 13, "missing key 'l' in unit");
    assert_eq!(e.also, [(20, "missing keys 'g' and 's' in [nets] MD".to_string())]);
}

#[test]
fn an_empty_spec_names_every_key() {
    let e = refused("", 1, "");
    let all = "missing keys 'name', 'device', 'unit', 'devices', 'counts', 'stack', 'dummy', 'guard', 'bulk' and 'nets'";
    assert_eq!(e.reason, all);
}

#[test]
fn header_tables_read_as_inline_ones() {
    let inline = spec::parse(&base(), FILE).unwrap();
    let headers = spec::parse(&common::case("specs/m1234_headers.toml"), FILE).unwrap();
    assert_eq!(headers.lines, spec::Lines { unit: 14, counts: 8, nets: 18, fold: 9 });
    assert_eq!(spec::Spec { lines: inline.lines, ..headers }, inline);
}

#[test]
fn wrong_shaped_tables_name_the_keys_they_take() {
    refused(&with(7, "unit = 2.5"), 7, "unit is not a table; it takes keys w and l");
    refused(&with(15, r#"MA = "g""#), 15, "[nets] MA is not a table; it takes keys d, g and s");
    let text = base().replace("[nets]\n", "nets = 3\n").lines().filter(|l| !l.starts_with('M')).collect::<Vec<_>>().join("\n");
    refused(&text, 14, "nets is not a table; it takes a key for each device: MA, MB, MC, MD");
}

// A TOML date-time reaches no key, inline or in an array
#[test]
fn a_date_time_is_refused_as_one() {
    refused(&with(9, "counts = 1979-05-27T07:32:00Z"), 9, "a date-time value; no key of the spec takes one");
    refused(&with(7, "unit = { w = 2.5, l = 07:32:00 }"), 7, "a date-time value");
    refused(&with(8, "devices = [1979-05-27]"), 8, "a date-time value");
}

#[test]
fn no_refusal_says_field() {
    let cases = [
        with(10, ""),
        with(7, "unit = { w = 2.5 }"),
        with(16, r#"MB = { d = "o2" }"#),
        with(9, r#"counts = "1:2:3""#),
        with(9, "counts = 1979-05-27T07:32:00Z"),
        with(18, ""),
        String::new(),
    ];
    for text in cases {
        let e = spec::parse(&text, FILE).expect_err("refused");
        assert!(!e.to_string().contains("field"), "{e}");
    }
}

#[test]
fn unknown_device_refused() {
    let e = refused(&with(6, r#"device = "nokit_nfet""#), 6, "");
    assert_eq!(e.reason, "unknown device 'nokit_nfet'; one of nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt");
}

#[test]
fn counts_with_fewer_fields_than_devices_refused() {
    refused(&with(9, r#"counts = "1:2:3""#), 9, "gives 3 counts; devices has 4");
}

#[test]
fn counts_with_more_fields_than_devices_refused() {
    refused(&with(9, r#"counts = "1:2:3:4:5""#), 9, "gives 5 counts; devices has 4");
}

#[test]
fn zero_negative_and_fractional_counts_refused() {
    for c in ["1:0:3:4", "1:-2:3:4", "1:2.5:3:4", "1::3:4", "1: 2:3:4"] {
        refused(&with(9, &format!(r#"counts = "{c}""#)), 9, "is not a positive integer");
    }
}

#[test]
fn unknown_top_key_refused_at_its_line() {
    refused(&inserted(11, r#"colour = "red""#), 11, "unknown key 'colour'");
}

#[test]
fn unknown_unit_key_refused() {
    refused(&with(7, "unit = { w = 2.5, l = 20.0, nf = 2 }"), 7, "unknown key 'nf' in unit");
}

#[test]
fn unknown_nets_key_refused() {
    refused(&with(15, r#"MA = { d = "g", g = "g", s = "vss", b = "vss" }"#), 15, "unknown key 'b' in [nets] MA");
}

#[test]
fn duplicate_device_refused() {
    refused(&with(8, r#"devices = ["MA", "MB", "MC", "MA"]"#), 8, "duplicate device 'MA'");
}

#[test]
fn nets_entry_for_undeclared_device_refused() {
    refused(&inserted(19, r#"ME = { d = "o5", g = "g", s = "vss" }"#), 19, "'ME' is not a declared device");
}

#[test]
fn declared_device_without_nets_entry_refused() {
    refused(&with(18, ""), 14, "missing key 'MD' in [nets], the nets of that device");
}

#[test]
fn stack_zero_refused() {
    refused(&with(10, "stack = 0"), 10, "at least 1");
}

#[test]
fn stack_past_its_most_refused_and_at_it_accepted() {
    refused(&with(10, "stack = 65"), 10, "at most 64");
    assert!(spec::parse(&with(10, "stack = 64"), FILE).is_ok());
}

#[test]
fn units_past_their_most_refused_and_at_it_accepted() {
    refused(&with(9, r#"counts = "1:2:3:4091""#), 9, "at most 4096");
    assert!(spec::parse(&with(9, r#"counts = "1:2:3:4090""#), FILE).is_ok());
    refused(&with(9, r#"counts = "1:2:3:4000000000""#), 9, "at most 4096");
}

#[test]
fn unknown_dummy_refused() {
    refused(&with(11, r#"dummy = "ring3""#), 11, "unknown dummy 'ring3'");
}

#[test]
fn unknown_guard_refused() {
    refused(&with(12, r#"guard = "nwell""#), 12, "unknown guard 'nwell'");
}

#[test]
fn double_guard_without_outer_refused() {
    refused(&with(12, r#"guard = "double""#), 13, "missing key 'outer'; guard 'double' takes outer, the outer ring's net");
}

#[test]
fn outer_without_double_guard_refused() {
    refused(&inserted(14, r#"outer = "vdd""#), 14, "outer is refused with guard 'ptap'");
}

#[test]
fn double_guard_with_outer_accepted_and_outer_is_a_port() {
    let s = spec::parse(&guarded("nfet_g5v0d10v5", "double", Some("vdd")), FILE).unwrap();
    assert_eq!(s.guard, Guard::Double);
    assert_eq!(s.outer.as_deref(), Some("vdd"));
    assert_eq!(s.ports(), ["g", "o2", "o3", "o4", "vdd", "vss"]);
}

#[test]
fn outer_on_the_bulk_net_refused() {
    let text = guarded("nfet_g5v0d10v5", "double", Some("vss"));
    refused(&text, 14, "outer 'vss' is the bulk net");
}

#[test]
fn a_terminal_on_the_outer_net_refused() {
    let text = guarded("nfet_g5v0d10v5", "double", Some("o4"));
    refused(&text, 19, "net 'o4' of MD.d is the outer ring's net, which no unit reaches");
}

#[test]
fn empty_net_name_refused() {
    refused(&with(16, r#"MB = { d = "", g = "g", s = "vss" }"#), 16, "empty");
}

#[test]
fn net_name_outside_identifier_pattern_refused() {
    refused(&with(16, r#"MB = { d = "o-2", g = "g", s = "vss" }"#), 16, "is not [A-Za-z_][A-Za-z0-9_]*");
}

#[test]
fn cell_name_outside_identifier_pattern_refused() {
    refused(&with(5, r#"name = "1x""#), 5, "cell name '1x'");
}

#[test]
fn nets_differing_only_in_case_refused() {
    refused(&with(17, r#"MC = { d = "o3", g = "g", s = "VSS" }"#), 17, "differ only in case");
}

#[test]
fn device_named_dummy_refused() {
    refused(&with(8, r#"devices = ["MA", "MB", "MC", "dummy"]"#), 8, "reserved");
}

#[test]
fn net_named_like_a_stack_inner_net_refused() {
    let text = with(10, "stack = 2");
    refused(&text.replace(r#"d = "o2""#, r#"d = "MA_0_1""#), 16, "inner net");
    refused(&text.replace(r#"d = "o2""#, r#"d = "Dummy_3_1""#), 16, "inner net");
}

#[test]
fn net_named_like_an_inner_net_accepted_without_a_stack() {
    let s = spec::parse(&base().replace(r#"d = "o2""#, r#"d = "dummy_0_1""#), FILE);
    assert!(s.is_ok(), "{s:?}");
}

#[test]
fn off_grid_unit_w_refused() {
    refused(&with(7, "unit = { w = 2.5025, l = 20.0 }"), 7, "off the 0.005 um grid");
}

// -- Model ranges ---------------------------------------------------------------------------------

/// Base spec with `device`, a guard that suits it, and unit `w`, `l`
fn sized(device: &str, w: f64, l: f64) -> String {
    let guard = if device == "pfet_g5v0d10v5" { "ntap" } else { "ptap" };
    let t = guarded(device, guard, None);
    t.replace("unit = { w = 2.5, l = 20.0 }", &format!("unit = {{ w = {w:?}, l = {l:?} }}"))
}

#[test]
fn w_and_l_at_each_model_limit_accepted() {
    for d in spec::DEVICES {
        let (wlo, whi) = d.w_range_um();
        let (llo, lhi) = d.l_range_um();
        for (w, l) in [(wlo, 20.0), (whi, 20.0), (2.5, llo), (2.5, lhi)] {
            let s = spec::parse(&sized(d.key(), w, l), FILE).unwrap_or_else(|e| panic!("{} {w} {l}: {e}", d.key()));
            assert_eq!((s.device, s.w, s.l), (d, w, l));
        }
    }
}

#[test]
fn w_and_l_one_grid_step_past_each_model_limit_refused() {
    for d in spec::DEVICES {
        let (wlo, whi) = d.w_range_um();
        let (llo, lhi) = d.l_range_um();
        for (w, l) in [(wlo - 0.005, 20.0), (whi + 0.005, 20.0), (2.5, llo - 0.005), (2.5, lhi + 0.005)] {
            let w = (w * 1000.0_f64).round() / 1000.0;
            let l = (l * 1000.0_f64).round() / 1000.0;
            refused(&sized(d.key(), w, l), 7, "model range");
        }
    }
}

#[test]
fn model_ranges_are_the_bins_read_from_the_kit() {
    assert_eq!(Device::NfetG5v0d10v5.l_range_um(), (0.5, 20.2));
    assert_eq!(Device::NfetG5v0d10v5.w_range_um(), (0.42, 1010.0));
    assert_eq!(Device::PfetG5v0d10v5.l_range_um(), (0.5, 20.2));
    assert_eq!(Device::PfetG5v0d10v5.w_range_um(), (0.42, 1010.0));
    assert_eq!(Device::Nfet05v0Nvt.l_range_um(), (0.9, 24.95));
    assert_eq!(Device::Nfet05v0Nvt.w_range_um(), (0.42, 101.0));
}

#[test]
fn native_nfet_refuses_the_5v_minimum_l() {
    refused(&sized("nfet_05v0_nvt", 2.5, 0.5), 7, "nfet_05v0_nvt's model range 0.9..24.95 um");
}

// -- Device and guard -----------------------------------------------------------------------------

/// Base spec with `device` and `guard`, and an `outer` line before [nets] when given
fn guarded(device: &str, guard: &str, outer: Option<&str>) -> String {
    let t = with(6, &format!(r#"device = "{device}""#));
    let t = t.replace(r#"guard = "ptap""#, &format!(r#"guard = "{guard}""#));
    match outer {
        Some(o) => t.replace("[nets]", &format!("outer = \"{o}\"\n[nets]")),
        None => t,
    }
}

#[test]
fn pfet_with_ptap_refused_at_guard_line() {
    let e = refused(&guarded("pfet_g5v0d10v5", "ptap", None), 12, "");
    assert_eq!(e.reason, "guard 'ptap' does not suit pfet_g5v0d10v5; it takes ntap");
}

#[test]
fn pfet_with_double_refused() {
    let e = refused(&guarded("pfet_g5v0d10v5", "double", Some("vdd")), 12, "");
    assert_eq!(e.reason, "guard 'double' does not suit pfet_g5v0d10v5; it takes ntap");
}

#[test]
fn nfet_with_ntap_refused() {
    let e = refused(&guarded("nfet_g5v0d10v5", "ntap", None), 12, "");
    assert_eq!(e.reason, "guard 'ntap' does not suit nfet_g5v0d10v5; it takes ptap or double");
}

#[test]
fn native_nfet_with_ntap_refused() {
    let e = refused(&guarded("nfet_05v0_nvt", "ntap", None), 12, "");
    assert_eq!(e.reason, "guard 'ntap' does not suit nfet_05v0_nvt; it takes ptap or double");
}

#[test]
fn pfet_with_ntap_accepted() {
    let s = spec::parse(&guarded("pfet_g5v0d10v5", "ntap", None), FILE).unwrap();
    assert_eq!((s.device, s.guard, s.outer), (Device::PfetG5v0d10v5, Guard::Ntap, None));
}

#[test]
fn nfet_with_double_and_outer_accepted() {
    for device in ["nfet_g5v0d10v5", "nfet_05v0_nvt"] {
        let s = spec::parse(&guarded(device, "double", Some("vdd")), FILE).unwrap_or_else(|e| panic!("{e}"));
        assert_eq!((s.device.key(), s.guard, s.outer.as_deref()), (device, Guard::Double, Some("vdd")));
    }
}

#[test]
fn nfets_with_ptap_accepted() {
    for device in ["nfet_g5v0d10v5", "nfet_05v0_nvt"] {
        let s = spec::parse(&guarded(device, "ptap", None), FILE).unwrap_or_else(|e| panic!("{e}"));
        assert_eq!(s.guard, Guard::Ptap);
    }
}

// -- Files ----------------------------------------------------------------------------------------

#[test]
fn nmirror1234_parses() {
    let s = spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/arrays/nmirror1234.toml"))).unwrap();
    assert_eq!(s.name, "nmirror1234");
    assert_eq!(s.devices, ["MA", "MB", "MC", "MD"]);
    assert_eq!(s.counts, [1, 2, 3, 4]);
    assert_eq!(s.ports(), ["g", "o2", "o3", "o4", "vss"]);
    assert_eq!(s.outer, None);
}

#[test]
fn missing_file_refused_at_line_0() {
    let e = spec::load(Path::new("arrays/no_such_array.toml")).unwrap_err();
    assert_eq!((e.file.as_str(), e.line), ("arrays/no_such_array.toml", 0));
}

#[test]
fn load_writes_nothing() {
    let dir = std::env::temp_dir().join(format!("spotmatch_spec_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let good = dir.join("good.toml");
    let bad = dir.join("bad.toml");
    std::fs::write(&good, base()).unwrap();
    std::fs::write(&bad, with(6, r#"device = "nokit_nfet""#)).unwrap();
    let list = || {
        let mut v: Vec<_> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).collect();
        v.sort();
        v
    };
    let before = list();
    spec::load(&good).unwrap();
    spec::load(&bad).unwrap_err();
    assert_eq!(list(), before);
    assert_eq!(std::fs::read_to_string(&good).unwrap(), base());
    std::fs::remove_dir_all(&dir).unwrap();
}

// -- Fold -----------------------------------------------------------------------------------------

/// Base spec stacked `stack` deep, with `fold` inserted as line 11 when given
fn stacked(stack: u32, fold: Option<&str>) -> String {
    let text = with(10, &format!("stack = {stack}"));
    match fold {
        Some(line) => {
            let mut lines: Vec<&str> = text.lines().collect();
            lines.insert(10, line);
            lines.join("\n") + "\n"
        }
        None => text,
    }
}

#[test]
fn fold_defaults_to_one_and_reads_a_divisor_of_the_stack() {
    assert_eq!(spec::parse(&stacked(4, None), FILE).unwrap().fold, 1);
    for fold in [1, 2, 4] {
        let s = spec::parse(&stacked(4, Some(&format!("fold = {fold}"))), FILE).unwrap();
        assert_eq!((s.stack, s.fold, s.lines.fold), (4, fold, 11));
    }
}

#[test]
fn a_fold_that_does_not_divide_the_stack_is_refused_at_its_line() {
    refused(&stacked(1, Some("fold = 2")), 11, "fold = 2 does not divide stack = 1");
    refused(&stacked(4, Some("fold = 3")), 11, "fold = 3 does not divide stack = 4");
    refused(&stacked(4, Some("fold = 8")), 11, "fold = 8 does not divide stack = 4");
}

#[test]
fn a_fold_of_zero_or_of_no_integer_is_refused_at_its_line() {
    refused(&stacked(4, Some("fold = 0")), 11, "fold = 0; at least 1");
    refused(&stacked(4, Some("fold = -2")), 11, "fold = -2; at least 1");
    refused(&stacked(4, Some("fold = 2.0")), 11, "fold is not an integer");
    refused(&stacked(4, Some("fold = \"2\"")), 11, "fold is not an integer");
}
