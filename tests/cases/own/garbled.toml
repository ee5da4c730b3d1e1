# --------------------------------------------------------------------------------------------------
# garbled.toml: an array spec cut off inside its device list
# --------------------------------------------------------------------------------------------------

name = "garbled"
device = "nfet_g5v0d10v5"
unit = { w = 2.5, l = 20.0 }
devices = ["MA", "MB"
