// -------------------------------------------------------------------------------------------------
// cli.rs: command line, usage and refusals
// -------------------------------------------------------------------------------------------------

use std::path::Path;
use std::process::{Command, Output};

mod common;
use common::case_path;

fn spotmatch(args: &[&str], dir: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_spotmatch"));
    command.args(args);
    if let Some(d) = dir {
        command.current_dir(d);
    }
    command.output().unwrap()
}

fn stdout(o: &Output) -> String {
    String::from_utf8_lossy(&o.stdout).into_owned()
}

fn stderr(o: &Output) -> String {
    String::from_utf8_lossy(&o.stderr).into_owned()
}

/// Scratch folder of one test, emptied first
fn scratch(tag: &str) -> std::path::PathBuf {
    let d = std::env::temp_dir().join(format!("spotmatch-cli-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Checks that clap refused the call: exit 2, usage on stderr, nothing on stdout
fn usage_refusal(o: &Output) {
    assert_eq!(o.status.code(), Some(2), "{}", stderr(o));
    assert!(stderr(o).contains("Usage: spotmatch"), "{}", stderr(o));
    assert!(stdout(o).is_empty(), "{}", stdout(o));
}

// -- Refusals -------------------------------------------------------------------------------------

#[test]
fn unknown_flag_refused_with_usage() {
    let spec = case_path("specs/m1234.toml");
    let dir = scratch("flag");
    let o = spotmatch(&["build", "--nope", spec.to_str().unwrap()], Some(&dir));
    usage_refusal(&o);
    assert!(stderr(&o).contains("--nope"), "{}", stderr(&o));
    assert!(!dir.join("build").exists());
}

#[test]
fn unknown_subcommand_refused_with_usage() {
    let o = spotmatch(&["draw", "x.toml"], None);
    usage_refusal(&o);
    assert!(stderr(&o).contains("'draw'"), "{}", stderr(&o));
}

#[test]
fn no_subcommand_refused_with_usage() {
    usage_refusal(&spotmatch(&[], None));
}

#[test]
fn build_without_a_spec_refused_with_usage() {
    let dir = scratch("nospec");
    usage_refusal(&spotmatch(&["build"], Some(&dir)));
    usage_refusal(&spotmatch(&["build", "-o", "out"], Some(&dir)));
    assert!(!dir.join("out").exists() && !dir.join("build").exists());
}

#[test]
fn out_flag_without_a_folder_refused() {
    let spec = case_path("specs/m1234.toml");
    let o = spotmatch(&["build", spec.to_str().unwrap(), "-o"], None);
    assert_eq!(o.status.code(), Some(2), "{}", stderr(&o));
    assert!(stderr(&o).contains("'--out <DIR>'"), "{}", stderr(&o));
}

// -- Help and version -----------------------------------------------------------------------------

#[test]
fn help_prints_usage_and_exits_0() {
    let o = spotmatch(&["--help"], None);
    assert_eq!(o.status.code(), Some(0));
    assert!(stdout(&o).contains("Usage: spotmatch <COMMAND>"), "{}", stdout(&o));
    assert!(stdout(&o).contains("build"), "{}", stdout(&o));
}

#[test]
fn build_help_prints_usage_and_exits_0() {
    let o = spotmatch(&["build", "--help"], None);
    assert_eq!(o.status.code(), Some(0));
    assert!(stdout(&o).contains("Usage: spotmatch build [OPTIONS] <SPEC.toml>..."), "{}", stdout(&o));
    assert!(stdout(&o).contains("[default: build/arrays]"), "{}", stdout(&o));
}

#[test]
fn version_prints_name_and_cargo_version() {
    let o = spotmatch(&["--version"], None);
    assert_eq!(o.status.code(), Some(0));
    assert_eq!(stdout(&o), "spotmatch 0.1.0\n");
    assert_eq!(env!("CARGO_PKG_VERSION"), "0.1.0");
}

// -- Output folder --------------------------------------------------------------------------------

#[test]
fn output_folder_defaults_to_build_arrays() {
    let dir = scratch("default-out");
    let spec = case_path("specs/m1234.toml");
    let o = spotmatch(&["build", spec.to_str().unwrap()], Some(&dir));
    assert_eq!(o.status.code(), Some(0), "{}", stderr(&o));
    for f in ["m1234.spice", "m1234.gds"] {
        assert!(dir.join("build/arrays").join(f).is_file(), "no build/arrays/{f}");
    }
}

// -- Placing only ---------------------------------------------------------------------------------

/// Runs `spotmatch place` on the named cases in `dir`
fn place(cases: &[&str], dir: &Path) -> Output {
    let specs: Vec<String> = cases.iter().map(|c| case_path(c).display().to_string()).collect();
    let mut args = vec!["place"];
    args.extend(specs.iter().map(String::as_str));
    spotmatch(&args, Some(dir))
}

/// Sections 1 and 2 of a report: from the slot grid up to the counts
fn grid_and_centroids(report: &str) -> &str {
    let start = report.find("## 1. Slot grid").expect("a slot grid section");
    let end = report.find("## 3. Counts and outline").expect("a counts section");
    &report[start..end]
}

#[test]
fn place_prints_the_summary_and_sections_of_the_built_report() {
    let dir = scratch("place-m1234");
    let o = place(&["specs/m1234.toml"], &dir);
    assert_eq!(o.status.code(), Some(0), "{}", stderr(&o));
    assert!(stderr(&o).is_empty(), "{}", stderr(&o));
    let text = stdout(&o);
    assert!(text.starts_with("m1234: 7 x 4 slots, pitch 20.880 x 6.300 um, outline 89.385 x 46.720 um\n\n## 1. Slot grid\n"), "{text}");
    assert!(text.contains("```\n....\n.DC.\n.BD.\n.AC.\n.DB.\n.CD.\n....\n```\n"), "{text}");
    assert!(text.contains("| MC | C | 3 | 3.480 | 0.000 | 0.1667 | 0.0000 |\n"), "{text}");

    // Same summary and sections as build's
    let spec = case_path("specs/m1234.toml");
    let b = spotmatch(&["build", spec.to_str().unwrap(), "-o", "out"], Some(&dir));
    assert_eq!(b.status.code(), Some(0), "{}", stderr(&b));
    let built = stdout(&b);
    let (summary, _) = built.split_once(" -> ").expect("build's arrow");
    let report = std::fs::read_to_string(dir.join("out/m1234.report.md")).unwrap();
    assert_eq!(text, format!("{summary}\n\n{}", grid_and_centroids(&report)));
}

#[test]
fn place_refuses_six_single_units() {
    let o = place(&["specs/six_singles.toml"], &scratch("place-six"));
    assert_eq!(o.status.code(), Some(1), "{}", stderr(&o));
    assert!(stdout(&o).is_empty(), "{}", stdout(&o));
    let err = stderr(&o);
    // At the line of the counts
    assert!(err.starts_with("spotmatch: ") && err.contains("six_singles.toml:9: "), "{err}");
    let refusal = "no placement holds M15's centroid within half a pitch: off by -10.440 um in x, -10.950 um in y";
    assert!(err.contains(refusal), "{err}");
    assert!(!err.contains("nothing written"), "{err}");
}

#[test]
fn place_places_a_pfet_and_a_native_group() {
    let dir = scratch("place-devices");
    for (case, first, row) in [
        ("specs/pfet_mirror.toml", "pfet_mirror: 4 x 4 slots", "| MP2 | B | 3 |"),
        ("specs/native_pair.toml", "native_pair: 3 x 6 slots", "| MN1 | A | 2 | 0.000 | 0.000 |"),
    ] {
        let o = place(&[case], &dir);
        assert_eq!(o.status.code(), Some(0), "{case}: {}", stderr(&o));
        let text = stdout(&o);
        assert!(text.starts_with(first) && text.contains("## 2. Centroids") && text.contains(row), "{case}: {text}");
    }
}

#[test]
fn place_prints_what_places_and_fails_on_a_refusal() {
    let o = place(&["specs/six_singles.toml", "specs/m1234.toml"], &scratch("place-mixed"));
    assert_eq!(o.status.code(), Some(1), "{}", stderr(&o));
    assert!(stdout(&o).starts_with("m1234: 7 x 4 slots"), "{}", stdout(&o));
    assert!(!stdout(&o).contains("six_singles"), "{}", stdout(&o));
    assert!(stderr(&o).contains("M15's centroid"), "{}", stderr(&o));
}

#[test]
fn place_of_a_missing_or_garbled_spec_fails() {
    let dir = scratch("place-bad");
    let o = spotmatch(&["place", "no_such_spec.toml"], Some(&dir));
    assert_eq!(o.status.code(), Some(1));
    assert!(stderr(&o).contains("spotmatch: no_such_spec.toml: cannot read"), "{}", stderr(&o));

    let garbled = common::base().replace("stack = 1", "stack = = 1");
    std::fs::write(dir.join("garbled.toml"), garbled).unwrap();
    let o = spotmatch(&["place", "garbled.toml"], Some(&dir));
    assert_eq!(o.status.code(), Some(1));
    assert!(stderr(&o).contains("spotmatch: garbled.toml:10: not TOML"), "{}", stderr(&o));
    assert!(stdout(&o).is_empty(), "{}", stdout(&o));
}

#[test]
fn place_without_a_spec_refused_with_usage() {
    let o = spotmatch(&["place"], None);
    usage_refusal(&o);
    assert!(stderr(&o).contains("Usage: spotmatch place <SPEC.toml>..."), "{}", stderr(&o));
}

#[test]
fn place_writes_nothing() {
    let dir = scratch("place-nothing");
    place(&["specs/m1234.toml", "specs/six_singles.toml"], &dir);
    assert!(std::fs::read_dir(&dir).unwrap().next().is_none(), "place wrote into {}", dir.display());
}

#[test]
fn help_lists_place() {
    let o = spotmatch(&["--help"], None);
    let line = "place  Place each spec and print its outline, slot grid and centroids; writes nothing";
    assert!(stdout(&o).contains(line), "{}", stdout(&o));
}

#[test]
fn place_refuses_a_unit_the_tiler_cannot_draw() {
    let dir = scratch("place-short");
    let good = common::base();
    std::fs::write(dir.join("short.toml"), good.replace("l = 20.0", "l = 1.75")).unwrap();
    std::fs::write(dir.join("justlong.toml"), good.replace("l = 20.0", "l = 1.76")).unwrap();
    let o = spotmatch(&["place", "short.toml"], Some(&dir));
    assert_eq!(o.status.code(), Some(1));
    assert!(stderr(&o).contains("spotmatch: short.toml:7: the unit's gates span 1.750 um"), "{}", stderr(&o));
    let o = spotmatch(&["place", "justlong.toml"], Some(&dir));
    assert_eq!(o.status.code(), Some(0), "{}", stderr(&o));
}

#[test]
fn every_missing_key_is_printed_on_a_line_of_its_own() {
    let dir = scratch("place-missing");
    let text = common::base()
        .replace("stack = 1\n", "")
        .replace("unit = { w = 2.5, l = 20.0 }", "unit = { w = 2.5 }")
        .replace(r#"MB = { d = "o2", g = "g", s = "vss" }"#, r#"MB = { d = "o2" }"#);
    std::fs::write(dir.join("missing.toml"), text).unwrap();
    let o = spotmatch(&["place", "missing.toml"], Some(&dir));
    assert_eq!(o.status.code(), Some(1));
    let lines: Vec<String> = stderr(&o).lines().map(String::from).collect();
    assert_eq!(
        lines,
        [
            "spotmatch: missing.toml:7: missing key 'l' in unit",
            "spotmatch: missing.toml:12: missing key 'stack'",
            "spotmatch: missing.toml:15: missing keys 'g' and 's' in [nets] MB",
        ]
    );
}

// -- Folded stacks --------------------------------------------------------------------------------

/// st2 at L = 20 um, stacked four deep and drawn in `fold` strips
fn four_deep(fold: u32) -> String {
    common::case("specs/st2.toml")
        .replace("l = 10.0", "l = 20.0")
        .replacen("stack = 2\n", &format!("stack = 4\nfold = {fold}\n"), 1)
}

/// The outline of `spotmatch place`'s summary line, um
fn placed_outline(o: &Output) -> (f64, f64) {
    let text = stdout(o);
    let first = text.lines().next().unwrap_or("");
    let (_, outline) = first.split_once(", outline ").unwrap_or_else(|| panic!("no outline in '{first}'"));
    let (w, h) = outline.trim_end_matches(" um").split_once(" x ").unwrap();
    (w.parse().unwrap(), h.parse().unwrap())
}

#[test]
fn place_gives_the_folded_outline_that_the_lef_and_the_report_give() {
    let dir = scratch("place-folded");
    for fold in [1, 2, 4] {
        std::fs::write(dir.join(format!("st4_{fold}.toml")), four_deep(fold)).unwrap();
    }
    let mut outlines = Vec::new();
    for fold in [1, 2, 4] {
        let spec = format!("st4_{fold}.toml");
        let o = spotmatch(&["place", &spec], Some(&dir));
        assert_eq!(o.status.code(), Some(0), "{}", stderr(&o));
        let (w, h) = placed_outline(&o);
        let b = spotmatch(&["build", &spec, "-o", &format!("out{fold}")], Some(&dir));
        assert_eq!(b.status.code(), Some(0), "{}", stderr(&b));
        let lef = std::fs::read_to_string(dir.join(format!("out{fold}/st2.lef"))).unwrap();
        assert!(lef.contains(&format!("SIZE {w:.3} BY {h:.3} ;")), "fold {fold}: {w} x {h} against\n{lef}");
        let report = std::fs::read_to_string(dir.join(format!("out{fold}/st2.report.md"))).unwrap();
        assert!(report.contains(&format!("| outline | {w:.3} um x {h:.3} um |")), "fold {fold}:\n{report}");
        outlines.push((w, h));
    }

    // Each fold halves the strips' length and doubles their number
    assert!(outlines[0].0 > 1.8 * outlines[1].0 && outlines[1].0 > 1.8 * outlines[2].0, "{outlines:?}");
    assert!(outlines[0].1 < outlines[1].1 && outlines[1].1 < outlines[2].1, "{outlines:?}");
}

#[test]
fn place_refuses_a_fold_whose_strips_are_too_short_at_the_fold_line() {
    let dir = scratch("place-fold-short");
    let text = common::case("specs/st2.toml").replace("l = 10.0", "l = 1.0").replacen("stack = 2\n", "stack = 2\nfold = 2\n", 1);
    std::fs::write(dir.join("short.toml"), &text).unwrap();
    let o = spotmatch(&["place", "short.toml"], Some(&dir));
    assert_eq!(o.status.code(), Some(1));
    assert!(stderr(&o).contains("spotmatch: short.toml:11: each strip's gates span 1.000 um"), "{}", stderr(&o));

    // Unfolded, the two gates span 2.5 um and place
    std::fs::write(dir.join("whole.toml"), text.replace("fold = 2\n", "")).unwrap();
    let o = spotmatch(&["place", "whole.toml"], Some(&dir));
    assert_eq!(o.status.code(), Some(0), "{}", stderr(&o));
}
