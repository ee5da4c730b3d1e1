# --------------------------------------------------------------------------------------------------
# six_singles.toml: six one-unit devices of a mirror, which no block shape centres
# --------------------------------------------------------------------------------------------------

name = "six_singles"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["M11", "M12", "M13", "M14", "M15", "M16"]
counts = "1:1:1:1:1:1"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
M11 = { d = "g", g = "g", s = "vss" }
M12 = { d = "o2", g = "g", s = "vss" }
M13 = { d = "o3", g = "g", s = "vss" }
M14 = { d = "o4", g = "g", s = "vss" }
M15 = { d = "o5", g = "g", s = "vss" }
M16 = { d = "o6", g = "g", s = "vss" }
