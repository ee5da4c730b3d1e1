# --------------------------------------------------------------------------------------------------
# no_nets.toml: an array spec without its [nets] table
# --------------------------------------------------------------------------------------------------

name = "no_nets"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB"]
counts = "2:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
