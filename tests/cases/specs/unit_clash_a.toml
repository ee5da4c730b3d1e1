# --------------------------------------------------------------------------------------------------
# unit_clash_a.toml: unit cell uc___MA from cell uc and device _MA
# --------------------------------------------------------------------------------------------------

name = "uc"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["_MA", "MB"]
counts = "2:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
_MA = { d = "g", g = "g", s = "vss" }
MB = { d = "out", g = "g", s = "vss" }
