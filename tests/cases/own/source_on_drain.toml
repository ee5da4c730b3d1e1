# --------------------------------------------------------------------------------------------------
# source_on_drain.toml: cascode whose source is MA's drain
# --------------------------------------------------------------------------------------------------

name = "source_on_drain"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB"]
counts = "1:1"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "a", g = "g", s = "vss" }
MB = { d = "out", g = "c", s = "a" }
