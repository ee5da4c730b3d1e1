# --------------------------------------------------------------------------------------------------
# s2n09.toml: native two-gate stacks at the native's least length
# --------------------------------------------------------------------------------------------------

name = "s2n09"
device = "nfet_05v0_nvt"
unit = { w = 1.0, l = 0.9 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 2
fold = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "out", g = "g", s = "vss" }
