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



def snap(value: float) -> int:
    """Round a length in nanometres up to the manufacturing grid."""
    return int(-(-round(value) // GRID) * GRID)


# a contacted tap strip, and contacted source or drain strips at a row's end and inside it
TAP_WIDTH = CONTACT + 2 * 60
END_STRIP = snap(max(GATE_TO_CONTACT + CONTACT + DIFF_ENCLOSE_CONTACT_END, DIFF_PAST_GATE))
INNER_STRIP = GATE_TO_CONTACT + CONTACT + GATE_TO_CONTACT


def estimate_area_um2(params) -> float:
    """Bounding-box area of the front end before routing, from the sizes alone.

    The cell is two bands.  The upper one is the input-pair row in its n-well
    ring.  The lower one is the photodiode with the reset switch and the nfets
    in one p+ ring, beside the tail stack and the inverter pfet in the n-well.
    Rings, well and implant enclosures, contact strips and gate contacts are
    counted, and so is the length of the long-L loads.
    """
    c = params.comparator
    tap = TAP_WIDTH
    ring_n = NWELL_ENCLOSE_NTAP + tap
    ring_p = IMPLANT_ENCLOSE + tap
    end = END_STRIP
    inner = INNER_STRIP
    head_p = POLY_CONTACT_TO_PDIFF + CONTACT
    head_n = POLY_CONTACT_TO_DIFF + CONTACT
    clear = max(LI_SPACE, POLY_CONTACT_TO_DIFF)

    def um(value: float) -> int:
        return round(value * 1000)

    def row_length(lengths: list[float]) -> int:
        return 2 * end + sum(um(length) for length in lengths) + (len(lengths) - 1) * inner

    pair = c.input_pair
    gates = pair.instances * 2 + 2
    pair_length = row_length([pair.l] * gates)
    upper_width = 2 * (ring_n + DIFF_SPACE) + pair_length
    upper_height = 2 * (ring_n + clear + head_p) + um(pair.finger_w)

    side = um(params.photodiode_side)
    reset = params.reset
    reset_width = um(reset.finger_w) + POLY_CONTACT_TO_DIFF + CONTACT + POLY_CONTACT_TO_DIFF
    load_length = row_length([c.load.l])
    p_width = 2 * (ring_p + DIFF_SPACE) + side + DIFF_SPACE + reset_width + load_length
    nfet_height = (2 * um(c.load.finger_w) + 2 * POLY_CONTACT_TO_DIFF + CONTACT
                   + um(c.second_stage.finger_w) + um(c.inverter_n.finger_w)
                   + 2 * (POLY_ENDCAP + POLY_SPACE + POLY_ENCLOSE_CONTACT + head_n))
    p_height = 2 * (ring_p + DIFF_SPACE) + max(side, nfet_height)

    units = c.tail.instances + c.second_load.instances
    stack_width = units * um(c.tail.finger_w) + (units - 1) * DIFF_SPACE
    stack_width += head_p + POLY_ENCLOSE_CONTACT
    inverter_length = row_length([c.inverter_p.l])
    n_width = PTAP_TO_NWELL - IMPLANT_ENCLOSE + 2 * (ring_n + DIFF_SPACE) + inverter_length \
        + DIFF_SPACE + stack_width
    stack_height = 2 * (ring_n + DIFF_SPACE) + 2 * end + um(c.tail.l)

    width = max(upper_width, p_width + n_width)
    height = upper_height + PTAP_TO_NWELL - IMPLANT_ENCLOSE + max(p_height, stack_height)
    return width * height / 1e6
