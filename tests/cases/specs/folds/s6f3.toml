# --------------------------------------------------------------------------------------------------
# s6f3.toml: six-gate stacks in three strips
# --------------------------------------------------------------------------------------------------

name = "s6f3"
device = "nfet_g5v0d10v5"
unit = { w = 0.42, l = 4.0 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 6
fold = 3
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "out", g = "g", s = "vss" }
