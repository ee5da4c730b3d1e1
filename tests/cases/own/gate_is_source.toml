# --------------------------------------------------------------------------------------------------
# gate_is_source.toml: MB's gate and source on one net
# --------------------------------------------------------------------------------------------------

name = "gate_is_source"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "o", g = "x", s = "x" }
