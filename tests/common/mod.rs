// -------------------------------------------------------------------------------------------------
// common/mod.rs: case files shared by the test binaries
// -------------------------------------------------------------------------------------------------

use std::path::PathBuf;

pub const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/");

/// Full path of case `name`, e.g. "specs/m1234.toml"
pub fn case_path(name: &str) -> PathBuf {
    PathBuf::from(CASES).join(name)
}

/// Text of case `name`; panics naming the full path and the OS error
#[allow(dead_code)]
pub fn case(name: &str) -> String {
    let path = case_path(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read test case {}: {e}", path.display()))
}

/// The shared base spec, m1234
#[allow(dead_code)]
pub fn base() -> String {
    case("specs/m1234.toml")
}
