# --------------------------------------------------------------------------------------------------
# t5.toml: five single units, which no block shape centres
# --------------------------------------------------------------------------------------------------

name = "t5"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB", "MC", "MD", "ME"]
counts = "1:1:1:1:1"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "a", g = "g", s = "vss" }
MB = { d = "b", g = "g", s = "vss" }
MC = { d = "c", g = "g", s = "vss" }
MD = { d = "d", g = "g", s = "vss" }
ME = { d = "e", g = "g", s = "vss" }
