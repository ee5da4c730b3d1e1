# --------------------------------------------------------------------------------------------------
# shared_drain.toml: two devices of unlike gates on one drain
# --------------------------------------------------------------------------------------------------

name = "shared_drain"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB"]
counts = "2:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "out", g = "ga", s = "vss" }
MB = { d = "out", g = "gb", s = "vss" }
