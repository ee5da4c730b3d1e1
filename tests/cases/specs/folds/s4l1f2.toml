# --------------------------------------------------------------------------------------------------
# s4l1f2.toml: pfet four-gate stacks of 1 um gates in two strips
# --------------------------------------------------------------------------------------------------

name = "s4l1f2"
device = "pfet_g5v0d10v5"
unit = { w = 0.42, l = 1.0 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 4
fold = 2
dummy = "ring"
guard = "ntap"
bulk = "vdd"
[nets]
MA = { d = "g", g = "g", s = "vdd" }
MB = { d = "out", g = "g", s = "vdd" }
