# --------------------------------------------------------------------------------------------------
# m1234_headers.toml: m1234 written with header tables
# --------------------------------------------------------------------------------------------------

name = "m1234"
device = "nfet_g5v0d10v5"
devices = ["MA", "MB", "MC", "MD"]
counts = "1:2:3:4"
stack = 1
dummy = "ring"
guard = "ptap"
bulk = "vss"

[unit]
w = 2.5
l = 20.0

[nets.MA]
d = "g"
g = "g"
s = "vss"

[nets.MB]
d = "o2"
g = "g"
s = "vss"

[nets.MC]
d = "o3"
g = "g"
s = "vss"

[nets.MD]
d = "o4"
g = "g"
s = "vss"
