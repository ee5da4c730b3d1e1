# --------------------------------------------------------------------------------------------------
# diode_first.toml: a diode and a device on one drain, the diode first
# --------------------------------------------------------------------------------------------------

name = "diode_first"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MB", "MA"]
counts = "2:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"

[nets]
MA = { d = "out", g = "ga", s = "vss" }
MB = { d = "out", g = "out", s = "vss" }
