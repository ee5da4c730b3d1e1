# --------------------------------------------------------------------------------------------------
# st2.toml: two-gate stacks, counts one and two
# --------------------------------------------------------------------------------------------------

name = "st2"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 10.0 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 2
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "out", g = "g", s = "vss" }
