# --------------------------------------------------------------------------------------------------
# native_pair.toml: native nfet pair, two units each, ptap ring
# --------------------------------------------------------------------------------------------------

name = "native_pair"
device = "nfet_05v0_nvt"
unit = { w = 5.0, l = 4.0 }
devices = ["MN1", "MN2"]
counts = "2:2"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"
[nets]
MN1 = { d = "outn", g = "inp", s = "tail" }
MN2 = { d = "outp", g = "inn", s = "tail" }
