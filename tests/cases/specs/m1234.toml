# --------------------------------------------------------------------------------------------------
# m1234.toml: four-device mirror shared by the spec and build tests
# --------------------------------------------------------------------------------------------------

name = "m1234"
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
