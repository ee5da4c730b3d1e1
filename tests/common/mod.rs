//! The spec fixture that the spec and build tests share: nmirror1234 of the architecture, named m1234.

// Line numbers: 1 name, 2 device, 3 unit, 4 devices, 5 counts, 6 stack, 7 dummy, 8 guard, 9 bulk,
// 10 [nets], 11 MA, 12 MB, 13 MC, 14 MD.
pub const BASE: &str = r#"name = "m1234"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB", "MC", "MD"]
counts = "1:2:3:4"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "o2", g = "g", s = "vss" }
MC = { d = "o3", g = "g", s = "vss" }
MD = { d = "o4", g = "g", s = "vss" }
"#;
