# --------------------------------------------------------------------------------------------------
# shared_group.toml: MA and MC on one drain and gate, MB a diode
# --------------------------------------------------------------------------------------------------

name = "shared_group"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB", "MC"]
counts = "1:1:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "out", g = "g", s = "vss" }
MB = { d = "g", g = "g", s = "vss" }
MC = { d = "out", g = "g", s = "vss" }
