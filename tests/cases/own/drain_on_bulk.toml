# --------------------------------------------------------------------------------------------------
# drain_on_bulk.toml: MB's drain on the bulk net
# --------------------------------------------------------------------------------------------------

name = "drain_on_bulk"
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
MB = { d = "vss", g = "g", s = "vss" }
