# --------------------------------------------------------------------------------------------------
# s8l05f2.toml: eight-gate stacks of 0.5 um gates in two strips
# --------------------------------------------------------------------------------------------------

name = "s8l05f2"
device = "nfet_g5v0d10v5"
unit = { w = 0.5, l = 0.5 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 8
fold = 2
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "out", g = "g", s = "vss" }
