"""Layers and design rules of sky130A used by the generator, in nanometres."""

from __future__ import annotations

# GDS layer and datatype, as in the kit's KLayout technology
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "diode": (81, 23),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
}

GRID = 5

# diffusion and tap
DIFF_WIDTH = 150
DIFF_SPACE = 270
GATE_TO_CONTACT = 55
DIFF_ENCLOSE_CONTACT = 40
DIFF_ENCLOSE_CONTACT_END = 60
TAP_ENCLOSE_CONTACT_END = 120
DIFF_PAST_GATE = 250

# wells and implants
NWELL_WIDTH = 840
NWELL_SPACE = 1270
NWELL_ENCLOSE_PDIFF = 180
NWELL_ENCLOSE_NTAP = 180
NDIFF_TO_NWELL = 340
PTAP_TO_NWELL = 130
IMPLANT_ENCLOSE = 125
IMPLANT_WIDTH = 380
IMPLANT_SPACE = 380

# poly
POLY_WIDTH = 150
POLY_SPACE = 210
POLY_ENDCAP = 130
POLY_TO_DIFF = 75
POLY_TO_TAP = 55
POLY_ENCLOSE_CONTACT = 50
POLY_ENCLOSE_CONTACT_END = 80
POLY_CONTACT_TO_DIFF = 190
POLY_CONTACT_TO_PDIFF = 235
NPC_ENCLOSE_CONTACT = 100
NPC_SPACE = 270

# contacts and local interconnect
CONTACT = 170
CONTACT_SPACE = 170
LI_WIDTH = 170
LI_SPACE = 170
LI_ENCLOSE_CONTACT_END = 80
LI_AREA = 56100  # nm2 / 1000, kept as 0.0561 um2 below
LI_MIN_AREA_UM2 = 0.0561

# mcon, met1, via, met2
MCON = 170
MCON_SPACE = 190
MET1_WIDTH = 140
MET1_SPACE = 140
MET1_ENCLOSE_MCON = 30
MET1_ENCLOSE_MCON_END = 60
MET1_MIN_AREA_UM2 = 0.083
VIA = 150
VIA_SPACE = 170
MET1_ENCLOSE_VIA = 55
MET1_ENCLOSE_VIA_END = 85
MET2_ENCLOSE_VIA = 55
MET2_ENCLOSE_VIA_END = 85
MET2_WIDTH = 140
MET2_SPACE = 140
MET2_MIN_AREA_UM2 = 0.0676

# a contacted tap strip
TAP_WIDTH = CONTACT + 2 * 60


def snap(value: float) -> int:
    """Round a length in nanometres up to the manufacturing grid."""
    return int(-(-round(value) // GRID) * GRID)
