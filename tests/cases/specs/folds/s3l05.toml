# --------------------------------------------------------------------------------------------------
# s3l05.toml: three-gate stacks at the 5 V nfet's least length
# --------------------------------------------------------------------------------------------------

name = "s3l05"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 0.5 }
devices = ["MA", "MB"]
counts = "1:2"
stack = 3
fold = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MA = { d = "g", g = "g", s = "vss" }
MB = { d = "out", g = "g", s = "vss" }
