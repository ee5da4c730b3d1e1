# --------------------------------------------------------------------------------------------------
# s4f4p.toml: pfet four-gate stacks, one gate a strip
# --------------------------------------------------------------------------------------------------

name = "s4f4p"
device = "pfet_g5v0d10v5"
unit = { w = 1.0, l = 2.0 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 4
fold = 4
dummy = "ring"
guard = "ntap"
bulk = "vdd"
[nets]
MA = { d = "g", g = "g", s = "vdd" }
MB = { d = "out", g = "g", s = "vdd" }
