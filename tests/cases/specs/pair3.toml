# --------------------------------------------------------------------------------------------------
# pair3.toml: native pair of folded three-gate stacks, double guard
# --------------------------------------------------------------------------------------------------

name = "pair3"
device = "nfet_05v0_nvt"
unit = { w = 1.0, l = 8.0 }
devices = ["MA", "MB"]
counts = "2:2"
stack = 3
fold = 3
dummy = "ring"
guard = "double"
bulk = "vss"
outer = "vdd"

[nets]
MA = { d = "da", g = "ga", s = "tail" }
MB = { d = "db", g = "gb", s = "tail" }
