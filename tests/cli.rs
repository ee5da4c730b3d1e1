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
