LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001
GRID = 0.005

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Port labels go on the metal's text datatype.
TEXT = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
}

# FRONT END
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
POLY_CONT_TO_ACTIV = 0.14
POLY_TO_ACTIV = 0.07
POLY_SPACE = 0.18
ACTIV_SPACE = 0.21
PSD_OVER_TIE = 0.1
NWELL_OVER_PACTIV = 0.31
NWELL_OVER_TIE = 0.24
NWELL_TO_PTIE = 0.24
NWELL_TO_NACTIV = 0.31
NWELL_SPACE_OTHER_NET = 1.8
LATCHUP_REACH = 20.0

# Finger pitch of the kit's MOS PCell is the length plus this, and the
# active is this much wider than the fingers.
FINGER_EXTRA = 0.38
ACTIV_EXTRA = 0.30
STRIP_OFFSET = 0.07
STRIP_WIDTH = 0.16
GATE_OFFSET = 0.34

# METALS
METAL1_SPACE = 0.18
METAL1_WIDE_SPACE = 0.22
METAL_SPACE = 0.21
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
TOPVIA1 = 0.42
TOPVIA1_IN_METAL5 = 0.10
TOPVIA1_IN_TOPMETAL1 = 0.42
TOPMETAL1_WIDTH = 1.64
TOPMETAL1_SPACE = 1.64

# MIM
MIM_SPACE = 0.6
METAL5_OVER_MIM = 0.6
TOPMETAL1_TO_MIM = 0.6
# Via stacks keep this far from a plate's Metal5, which the kit's note
# gives as about 0.8 um from the MIM edge.
STACK_TO_PLATE = 0.8

# DRAWING CHOICES
STRAP = 0.30
STRAP_GAP = 0.25
BAR = 0.30
BAR_GAP = 0.12
GATE_PAD = 0.31
GATE_PAD_GAP = 0.12
TIE = 0.50
TIE_CONT_PITCH = 0.50
RAIL = 0.80
RAIL_TO_STRAP = 0.22
WIRE = 0.26
WIRE_PITCH = 0.52
TRUNK = 0.30
TRUNK_PITCH = 0.66
EDGE_STRAP = 0.80
EDGE_STRAP_GAP = 0.60
DEVICE_GAP = 0.50
CHANNEL_MARGIN = 0.50
RESISTOR_CLEARANCE = 1.0
CAP_SPACE = 2.0
RING_CLEARANCE = 0.30


def snap(value):
    return round(round(value / GRID) * GRID, 6)
