// -------------------------------------------------------------------------------------------------
// common/mod.rs: case files shared by the test binaries
// -------------------------------------------------------------------------------------------------

use std::path::PathBuf;

use spotmatch::spec::{self, Spec};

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

/// Every spec of arrays/, read, in file name order; panics on a spec that does not read
#[allow(dead_code)]
pub fn committed_specs() -> Vec<(PathBuf, Spec)> {
    let folder = PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/arrays"));
    let mut paths: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap_or_else(|e| panic!("cannot read {}: {e}", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().and_then(|e| e.to_str()) == Some("toml"))
        .collect();
    paths.sort();
    paths
        .into_iter()
        .map(|path| {
            let read = spec::load(&path).unwrap_or_else(|e| panic!("{e}"));
            (path, read)
        })
        .collect()
}
