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

# KIT RULES
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
POLY_CONT_TO_ACTIV = 0.14
POLY_TO_ACTIV = 0.07
POLY_SPACE = 0.18
ACTIV_SPACE = 0.21
PSD_SPACE = 0.31
PSD_OVER_PACTIV = 0.18
PSD_OVER_PGATE = 0.30
PSD_TO_NGATE = 0.30
PSD_TO_NTIE = 0.03
NWELL_OVER_PACTIV = 0.31
NWELL_OVER_TIE = 0.24
NWELL_TO_PTIE = 0.24
NWELL_TO_NACTIV = 0.31
METAL1_SPACE = 0.18
METAL1_WIDE_SPACE = 0.22
METAL_SPACE = 0.21
METAL_AREA = 0.144
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
VIA_IN_METAL = 0.005
TOPVIA1 = 0.42
TOPVIA1_IN_METAL5 = 0.10
TOPVIA1_IN_TOPMETAL1 = 0.42
TOPMETAL1_WIDTH = 1.64
TOPMETAL1_SPACE = 1.64
METAL5_OVER_MIM = 0.6
TOPMETAL1_TO_MIM = 0.6
EXTBLOCK_TO_PSD = 0.31
# Latch-up rule LU.a, from any pmos active to a well tie.
WELL_TIE_REACH = 20.0

# Finger pitch of the kit's MOS PCell is the length plus FINGER_EXTRA, and its active is
# ACTIV_EXTRA wider than the fingers, with each source or drain strip STRIP_OFFSET in.
FINGER_EXTRA = 0.38
ACTIV_EXTRA = 0.30
STRIP_OFFSET = 0.07
STRIP_WIDTH = 0.16
# The kit's note puts via stacks about 0.8 um from a MIM's edge.
STACK_TO_PLATE = 0.8
# The rhigh and rppd PCells reach past each end of the body by the contact, the poly around it,
# the contact's space to SalBlock (Rhi_d, Sal_e) and the pSD over that (Rhi_c, Rppd_b). Past
# each side they reach by SalBlock's enclosure (Sal_c).
CONT_TO_SALBLOCK = 0.20
PSD_OVER_RESISTOR = 0.18
SALBLOCK_OVER_RESISTOR = 0.20
RESISTOR_HEAD = CONT + CONT_IN_POLY + CONT_TO_SALBLOCK + PSD_OVER_RESISTOR
RESISTOR_SIDE = SALBLOCK_OVER_RESISTOR

# DRAWING CHOICES
STRAP = 0.30
STRAP_GAP = 0.25
BAR = 0.30
BAR_GAP = 0.12
GATE_PAD = 0.31
GATE_PAD_GAP = 0.14
TIE = 0.50
TIE_CONT_PITCH = 0.50
TIE_CONT_END = 0.17
RAIL = 0.80
RAIL_TO_STRAP = 0.22
WIRE = 0.26
WIRE_PITCH = 0.52
SHORTEST_WIRE = 0.60
LANDING = 0.20
TRUNK = 0.30
TRUNK_PITCH = 0.66
EDGE_STRAP = 0.80
EDGE_STRAP_GAP = 0.60
DEVICE_GAP = 0.50
CHANNEL_MARGIN = 0.50
RING_CLEARANCE = 0.30
PSD_OVER_TIE = 0.10
RESISTOR_CLEARANCE = 1.0
CAP_SPACE = 2.0

# A transistor's active starts this far from its row's rail centre line.
TRANSISTOR_BASE = RAIL / 2 + RAIL_TO_STRAP + STRAP + STRAP_GAP

# PART REACHES
# How far a drawn part reaches past its device, read by the layout and the area model alike
GATE_REACH = GATE_PAD_GAP + GATE_PAD
STRAP_REACH = STRAP_GAP + STRAP
STACK_ISLAND = TOPVIA1 + 2 * TOPVIA1_IN_METAL5
# A capacitor's via stacks sit this far below its MIM, and its part reaches REACH_BELOW_MIM below it.
STACK_BELOW_MIM = METAL5_OVER_MIM + STACK_TO_PLATE + STACK_ISLAND / 2
REACH_BELOW_MIM = STACK_BELOW_MIM + TOPVIA1 / 2 + TOPVIA1_IN_TOPMETAL1

# Each drawing choice against the kit rule it has to meet, as (what, drawn, least allowed).
MARGINS = [
    ("gate contact to active", GATE_PAD_GAP + (GATE_PAD - CONT) / 2, POLY_CONT_TO_ACTIV),
    ("poly around a gate contact", (BAR - CONT) / 2, CONT_IN_POLY),
    ("gate bar to active", BAR_GAP, POLY_TO_ACTIV),
    ("gate pad to end strip", GATE_PAD_GAP + STRIP_OFFSET, METAL1_SPACE),
    ("strap to strip end", STRAP_GAP, METAL1_WIDE_SPACE),
    ("rail to source strap", RAIL_TO_STRAP, METAL1_WIDE_SPACE),
    ("neighbouring gate bars", DEVICE_GAP, POLY_SPACE),
    ("neighbouring source straps", DEVICE_GAP, METAL1_WIDE_SPACE),
    ("neighbouring actives", DEVICE_GAP + 2 * (GATE_PAD_GAP + GATE_PAD), ACTIV_SPACE),
    ("neighbouring pSD", DEVICE_GAP + 2 * (GATE_PAD_GAP + GATE_PAD - PSD_OVER_PACTIV), PSD_SPACE),
    ("active around a tie contact", (TIE - CONT) / 2, CONT_IN_ACTIV),
    ("tie contact from the strip end", TIE_CONT_END, CONT_IN_ACTIV),
    ("tie contact space", TIE_CONT_PITCH - CONT, CONT_SPACE),
    ("substrate tie to nmos gate", TRANSISTOR_BASE - TIE / 2 - PSD_OVER_TIE, PSD_TO_NGATE),
    ("well tie to pmos pSD", TRANSISTOR_BASE - PSD_OVER_PGATE - TIE / 2, PSD_TO_NTIE),
    ("ring to gate pad", RING_CLEARANCE, METAL1_WIDE_SPACE),
    ("wire space", WIRE_PITCH - WIRE, METAL_SPACE),
    ("via in a wire", (WIRE - VIA) / 2, VIA_IN_METAL),
    ("via end in a wire", LANDING - VIA / 2, VIA_END),
    ("shortest wire area", WIRE * SHORTEST_WIRE, METAL_AREA),
    ("trunk space", TRUNK_PITCH - TRUNK, METAL_SPACE),
    ("well to nmos across a channel", 2 * CHANNEL_MARGIN, NWELL_TO_NACTIV),
    ("rail via array", (RAIL - 2 * VIA - VIA_SPACE) / 2, VIA_END),
    ("capacitor TopMetal1 space", CAP_SPACE + 2 * METAL5_OVER_MIM, TOPMETAL1_SPACE),
    ("resistor to substrate tie", RESISTOR_CLEARANCE, EXTBLOCK_TO_PSD),
]


def broken():
    """The drawing choices that break a kit rule, as text."""
    return [f"{what}: {drawn:.3f} um is under {least} um" for what, drawn, least in MARGINS if drawn < least - 1e-9]


def snap(value):
    return round(round(value / GRID) * GRID, 6)
