"""SG13G2 layers, the row template and the rule values the generators draw to."""

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# row template, um
SITE = 0.48
HEIGHT = 3.78
RAIL_WIDTH = 0.44
TAP_HEIGHT = 0.30
NWELL_BOTTOM = 1.75
NWELL_OVERHANG = 0.24
NWELL_TOP = HEIGHT + 0.39
PSD_BOTTOM = 1.76
PSD_TOP = 3.60
PSD_OVERHANG = 0.07
TAP_PSD_HALF = 0.18
TAP_CONTACT_X = 0.16

# gate windows (Activ under a gate), um
WINDOW = {"n": (0.48, 1.44), "p": (2.06, 3.30)}

# kit rule values, um
ACTIV_SPACE = 0.21
GATE_LENGTH = 0.13
POLY_SPACE = 0.18
END_CAP = 0.18
POLY_TO_ACTIV = 0.07
CONT_SIZE = 0.16
CONT_SPACE = 0.18
ACTIV_ENCLOSE_CONT = 0.07
POLY_ENCLOSE_CONT = 0.07
POLY_CONT_TO_ACTIV = 0.14
CONT_TO_GATE = 0.11
SOURCE_DRAIN_EXTENSION = 0.23
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_END = 0.05
VIA1_SIZE = 0.19
METAL2_WIDTH = 0.20
METAL2_SPACE = 0.21
METAL2_END = 0.05


def dbu(value):
    """Microns to database units (1 nm)."""
    return int(round(value * 1000))
