# --------------------------------------------------------------------------------------------------
# pfet_mirror.toml: 1:3 pfet mirror in its n-well, n-tap ring
# --------------------------------------------------------------------------------------------------

name = "pfet_mirror"
device = "pfet_g5v0d10v5"
unit = { w = 4.0, l = 10.0 }
devices = ["MP1", "MP2"]
counts = "1:3"
stack = 1
dummy = "ring"
guard = "ntap"
bulk = "vdd"
[nets]
MP1 = { d = "bias", g = "bias", s = "vdd" }
MP2 = { d = "out", g = "bias", s = "vdd" }
