# --------------------------------------------------------------------------------------------------
# floorplan.toml: three arrays about a two-track channel
# --------------------------------------------------------------------------------------------------

[floorplan]
left     = ["alpha", "gamma"]
right    = ["beta"]
mirrored = ["alpha", "gamma"]
tracks   = ["n", "m"]
wide     = ["m"]
