# --------------------------------------------------------------------------------------------------
# unit_clash_b.toml: unit cell uc___MA from cell uc_ and device MA
# --------------------------------------------------------------------------------------------------

name = "uc_"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB"]
counts = "2:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "out", g = "g", s = "vss" }
