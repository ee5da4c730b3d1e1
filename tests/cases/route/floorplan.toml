# --------------------------------------------------------------------------------------------------
# floorplan.toml: three arrays about a two-track channel
# --------------------------------------------------------------------------------------------------

[floorplan]
left   = ["alpha", "gamma"]
right  = ["beta"]
tracks = ["n", "m"]
wide   = ["m"]
