"""Corner table of the tools"""

from collections import namedtuple

Corner = namedtuple("Corner", "process vdd temp passive")

# name: process, VDD, temperature, resistor and capacitor corner
CORNERS = {
    "tt": Corner("tt", 1.80, 27, "nom"),
    "ss_cold": Corner("ss", 1.71, -40, "high"),
    "ss_hot": Corner("ss", 1.71, 85, "high"),
    "ff_cold": Corner("ff", 1.89, -40, "low"),
    "ff_hot": Corner("ff", 1.89, 85, "low"),

    # crossings inside the specification's supply and temperature ranges, run outside CI
    "sf_cold": Corner("sf", 1.80, -40, "nom"),
    "sf_hot": Corner("sf", 1.80, 85, "nom"),
    "fs_cold": Corner("fs", 1.80, -40, "nom"),
    "fs_hot": Corner("fs", 1.80, 85, "nom"),
    "ss_1v89_cold": Corner("ss", 1.89, -40, "high"),
    "ss_1v89_hot": Corner("ss", 1.89, 85, "high"),
    "ff_1v71_cold": Corner("ff", 1.71, -40, "low"),
    "ff_1v71_hot": Corner("ff", 1.71, 85, "low"),
    "ff_rchigh_cold": Corner("ff", 1.89, -40, "high"),
    "ff_rchigh_hot": Corner("ff", 1.89, 85, "high"),
    "ss_rclow_cold": Corner("ss", 1.71, -40, "low"),
    "ss_rclow_hot": Corner("ss", 1.71, 85, "low"),

    # crossings at room temperature (the qualifier sweep reads no resistor or capacitor corner)
    "sf": Corner("sf", 1.80, 27, "nom"),
    "fs": Corner("fs", 1.80, 27, "nom"),
    "ss_1v89": Corner("ss", 1.89, 27, "high"),
    "ff_1v71": Corner("ff", 1.71, 27, "low"),
}

# the corners CI runs
LOCKED = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# the crossings of the rings and the block benches (tools/ring_trim.py, tools/crossed.py)
CROSSED = ("sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_1v89_cold", "ss_1v89_hot", "ff_1v71_cold", "ff_1v71_hot",
           "ff_rchigh_cold", "ff_rchigh_hot", "ss_rclow_cold", "ss_rclow_hot")
# the crossings of the qualifier sweep
ROOM = ("sf", "fs", "ss_1v89", "ff_1v71")


def table(names):
    """The corners of the names, in their order."""
    return {name: CORNERS[name] for name in names}
