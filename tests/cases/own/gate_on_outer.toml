# --------------------------------------------------------------------------------------------------
# gate_on_outer.toml: MB's gate on the double guard's outer net
# --------------------------------------------------------------------------------------------------

name = "gate_on_outer"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 1
dummy = "ring2"
guard = "double"
bulk = "vss"
outer = "vdd"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "o", g = "vdd", s = "vss" }
