# --------------------------------------------------------------------------------------------------
# startup.py: the start-up's devices and their groups
# --------------------------------------------------------------------------------------------------

from analysis.model import Group

# -- Groups ----------------------------------------------------------------------------------------

# MS1 senses the loop on vp and MS3 injects into a while sense is low
SENSE = Group("pfet_g5v0d10v5", 0.42, 8, {"MS1": 1, "MS3": 1})

# MS2 pulls sense down at VGS = 0, MS4 is sense's capacitance to vss
LEAK = Group("nfet_05v0_nvt", 0.42, 20, {"MS2": 1, "MS4": 1}, 6)

GROUPS = [
    ("startup", SENSE, "start-up pfets: MS1 senses the loop on vp, MS3 injects into a while sense is low"),
    ("leak", LEAK, "start-up natives: MS2 leaks sense to vss at VGS = 0, MS4 holds sense low on the supply ramp"),
]


# gate area of the start-up on vp, um²
def gate_on_vp():
    return SENSE.w * SENSE.l * SENSE.counts["MS1"]
