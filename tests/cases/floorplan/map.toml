# --------------------------------------------------------------------------------------------------
# map.toml: three stand-in arrays about a three-track channel
# --------------------------------------------------------------------------------------------------

devices = [
    { schematic = "MA", array = "alpha" },
    { schematic = "MB", array = "beta"  },
    { schematic = "MG", array = "gamma" },
]

[floorplan]
left     = ["alpha", "beta"]
right    = ["gamma"]
mirrored = ["alpha", "beta"]
tracks   = ["vdd", "vss", "vref"]
wide     = []
