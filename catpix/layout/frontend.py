"""Placement and routing of the pixel front end."""

from __future__ import annotations

import itertools
from pathlib import Path

import gdstk

from catpix.layout import rules as r
from catpix.layout.primitives import (ISLAND, Box, Canvas, LayoutError, li_bar, mcon, mim,
                                      mos_row, mos_stack, photodiode, poly_contact, tap_ring,
                                      transposed, via, via2, via3)
from catpix.params import FrontEndParams
from catpix.spice.netlist import CASC1, CASC2, LOAD, STAGE1, TAIL, pair_row, pair_strips, unit_order

CELL = "pixel_frontend"

# how far the shield under PD's bar reaches past either end of the bar
SHIELD_OVERHANG = 1000


def nm(um: float) -> int:
    value = round(um * 1000)
    if value % r.GRID:
        raise LayoutError(f"{um} um is off the {r.GRID} nm grid")
    return value


def _head(polarity: str) -> int:
    """Distance from a diffusion edge to the far edge of a gate's contact."""
    away = r.POLY_CONTACT_TO_PDIFF if polarity == "p" else r.POLY_CONTACT_TO_DIFF
    return away + r.CONTACT


def draw(params: FrontEndParams) -> Canvas:
    """Two bands: the input-pair row in an n-well above; below, the photodiode, reset
    switch and nfets in one p+ ring beside an L-shaped extension of the well that holds
    the tail and second-load units, the inverter pfet and the cascodes.  The MiM
    capacitor lies over the lower part of the well.  No metal crosses the photodiode.
    """
    comparator = params.comparator
    if comparator.cascode is None:
        raise LayoutError("the layout draws the cascoded input pair only")
    capacitor = params.capacitor
    if capacitor is not None and capacitor.kind != "mim":
        raise LayoutError(f"the layout draws a MiM capacitor only, not a {capacitor.kind} one")
    decoupling = comparator.decoupling
    if decoupling is not None:
        if decoupling.instances != 1:
            raise LayoutError(
                f"comparator.decoupling is drawn as one device, got {decoupling.units} unit(s) "
                f"of {decoupling.fingers} finger(s)")
        if nm(decoupling.l) != nm(comparator.tail.l):
            raise LayoutError(
                f"comparator.decoupling.l = {decoupling.l:g} um must equal comparator.tail.l = "
                f"{comparator.tail.l:g} um, because the decoupling pfet is drawn under the "
                "bias gate of the tail and second-load units")
    canvas = Canvas()
    e = r.IMPLANT_ENCLOSE
    tap = r.TAP_WIDTH
    space = r.DIFF_SPACE
    end = r.END_STRIP

    # lower band, p region: photodiode and reset switch
    ring_p0 = e
    side = nm(params.photodiode_side)
    diode_x0 = ring_p0 + tap + space
    diode_y0 = ring_p0 + tap + space
    diode_cuts = photodiode(canvas, diode_x0, diode_y0, side)
    diode_x1 = diode_x0 + side
    diode_y1 = diode_y0 + side

    reset = params.reset
    reset_w = nm(reset.finger_w)
    reset_l = nm(reset.l)
    if reset.instances != 1:
        raise LayoutError("the reset switch is drawn as one device")
    # the diffusion is too narrow for two contacts across it, so each side takes its
    # second contact behind the first and the diffusion reaches that much farther
    mr_x0 = diode_x1 + space
    mr_x1 = mr_x0 + reset_w
    mr_y1 = diode_y1
    licon_pitch = r.CONTACT + r.CONTACT_SPACE
    reset_end = r.snap(max(end, r.GATE_TO_CONTACT + licon_pitch + r.CONTACT
                           + r.DIFF_ENCLOSE_CONTACT_END))
    mr_y0 = mr_y1 - (reset_end + reset_l + reset_end)
    canvas.box("diff", mr_x0, mr_y0, mr_x1, mr_y1)
    canvas.box("nsdm", mr_x0 - e, mr_y0 - e, mr_x1 + e, mr_y1 + e)
    gate_y0 = mr_y0 + reset_end
    gate_y1 = gate_y0 + reset_l
    cut_x = mr_x0 + (reset_w - r.CONTACT) // 2
    cut_x -= cut_x % r.GRID
    vrst_cuts = [canvas.box("licon", cut_x, y - r.CONTACT, cut_x + r.CONTACT, y)
                 for y in (gate_y0 - r.GATE_TO_CONTACT, gate_y0 - r.GATE_TO_CONTACT - licon_pitch)]
    pd_cuts = [canvas.box("licon", cut_x, y, cut_x + r.CONTACT, y + r.CONTACT)
               for y in (gate_y1 + r.GATE_TO_CONTACT, gate_y1 + r.GATE_TO_CONTACT + licon_pitch)]
    vrst_cut, pd_cut = vrst_cuts[0], pd_cuts[0]
    li_end = r.LI_ENCLOSE_CONTACT_END
    canvas.box("li1", cut_x - li_end, vrst_cuts[1][1], cut_x + r.CONTACT + li_end, vrst_cut[3])
    canvas.box("li1", diode_cuts[0][0], pd_cut[1], cut_x + r.CONTACT + li_end, pd_cuts[1][3])
    # reset gate: horizontal poly with its head to the right
    rst_cx0 = mr_x1 + r.POLY_CONTACT_TO_DIFF
    rst_cy0 = (gate_y0 + gate_y1) // 2 - r.CONTACT // 2
    rst_cy0 -= rst_cy0 % r.GRID
    canvas.box("poly", mr_x0 - r.POLY_ENDCAP, gate_y0, rst_cx0 + r.CONTACT, gate_y1)
    canvas.box("poly", rst_cx0 - r.POLY_ENCLOSE_CONTACT, rst_cy0 - r.POLY_ENCLOSE_CONTACT_END,
               rst_cx0 + r.CONTACT + r.POLY_ENCLOSE_CONTACT,
               rst_cy0 + r.CONTACT + r.POLY_ENCLOSE_CONTACT_END)
    canvas.box("licon", rst_cx0, rst_cy0, rst_cx0 + r.CONTACT, rst_cy0 + r.CONTACT)
    npc = r.NPC_ENCLOSE_CONTACT
    canvas.box("npc", rst_cx0 - npc, rst_cy0 - npc, rst_cx0 + r.CONTACT + npc,
               rst_cy0 + r.CONTACT + npc)
    canvas.box("li1", rst_cx0, rst_cy0 - li_end, rst_cx0 + r.CONTACT, rst_cy0 + r.CONTACT + li_end)

    # lower band, p region: mirror loads M3 (bottom) and M4 under one gate, drains on the
    # right, so that M4's drain lies next to the second stage's gate above it
    load = comparator.load
    if load.instances != 1:
        raise LayoutError("each mirror load is drawn as one device")
    load_w, load_l = nm(load.finger_w), nm(load.l)
    nfet_x0 = max(rst_cx0 + r.CONTACT + r.POLY_CONTACT_TO_DIFF,
                  rst_cx0 + r.CONTACT + r.POLY_ENCLOSE_CONTACT + r.POLY_TO_DIFF)
    m3 = mos_row(canvas, "n", nfet_x0, diode_y0, load_w, [load_l])
    gap = 2 * r.POLY_CONTACT_TO_DIFF + r.CONTACT
    m4 = mos_row(canvas, "n", nfet_x0, m3.y1 + gap, load_w, [load_l])
    canvas.box("poly", m3.gates[0][0], m3.y1, m3.gates[0][2], m4.y0)
    m3_drain, m4_drain = m3.strips[-1], m4.strips[-1]
    # the shared gate is contacted in the middle of the gap, away from M4's drain, and
    # reaches M3's drain on met1 through the load wire below
    mirror_cx = (m3.gates[0][0] + m3.gates[0][2]) // 2 - r.CONTACT // 2
    mirror_cx -= mirror_cx % r.GRID
    mirror_cy = m3.y1 + r.POLY_CONTACT_TO_DIFF
    canvas.box("licon", mirror_cx, mirror_cy, mirror_cx + r.CONTACT, mirror_cy + r.CONTACT)
    canvas.box("npc", mirror_cx - npc, mirror_cy - npc, mirror_cx + r.CONTACT + npc,
               mirror_cy + r.CONTACT + npc)
    canvas.box("li1", mirror_cx - li_end, mirror_cy, mirror_cx + r.CONTACT + li_end,
               mirror_cy + r.CONTACT)
    mirror_x = mirror_cx + r.CONTACT // 2 - (r.CONTACT // 2) % r.GRID
    mirror_y = mirror_cy + r.CONTACT // 2 - (r.CONTACT // 2) % r.GRID
    mcon(canvas, mirror_x, mirror_y)
    # both sources in one li column down to the ring
    m3_source = m3.strips[0]
    canvas.box("li1", m3_source[0], ring_p0 + tap - r.GRID, m3_source[2], m4.strips[0][3])
    nfet_x1 = m4.x1

    # second stage M6 at the right and inverter nfet M8 beside it, above M4, heads below
    second = comparator.second_stage
    inv_n = comparator.inverter_n
    if second.instances != 1 or inv_n.instances != 1:
        raise LayoutError("the second stage and the inverter nfet are drawn as one device each")
    top_y0 = m4.y1 + r.POLY_ENDCAP + r.POLY_SPACE + r.POLY_ENCLOSE_CONTACT + r.CONTACT \
        + r.POLY_CONTACT_TO_DIFF
    m6_l = nm(second.l)
    m6 = mos_row(canvas, "n", nfet_x1 - (2 * end + m6_l), top_y0, nm(second.finger_w), [m6_l])
    m8_l = nm(inv_n.l)
    m8_x1 = m6.x0 - space
    m8 = mos_row(canvas, "n", m8_x1 - (2 * end + m8_l), top_y0, nm(inv_n.finger_w), [m8_l])
    m6_head = poly_contact(canvas, m6.gates[0], m6.y0, False, "n")
    m8_head = poly_contact(canvas, m8.gates[0], m8.y0, False, "n")
    stage2_strip = m6.strips[0]
    # M8's gate reaches M6's drain under the two devices
    canvas.box("li1", m8_head[0], m8_head[1], stage2_strip[2], m8_head[3])
    canvas.box("li1", stage2_strip[0], m8_head[1], stage2_strip[2], stage2_strip[1] + r.GRID)

    # the stage2 line runs at M6's drain, or higher where a long stack brings the tail's via
    # on its top drains near, because the line passes over that via to the second loads
    half = r.MCON // 2 + r.MET1_ENCLOSE_MCON
    ntap_in = r.NWELL_ENCLOSE_NTAP
    stack_y0 = ntap_in + tap + space
    unit_l = nm(comparator.tail.l)
    stack_drain_y = stack_y0 + end + unit_l + r.GATE_TO_CONTACT + r.CONTACT // 2
    tail_pad = r.VIA // 2 + r.MET1_ENCLOSE_VIA
    m6_drain_y = r.centre(stage2_strip[1], stage2_strip[3])
    stage2_y = max(m6_drain_y, stack_drain_y + tail_pad + r.MET1_SPACE + half)

    # inverter pfet M9 in the well beside the p ring, its gate head on the stage2 line
    ring_p_x1 = nfet_x1 + space + tap
    well_x0 = ring_p_x1 + r.PTAP_TO_NWELL
    well_tap_x = well_x0 + ntap_in
    inv_p = comparator.inverter_p
    m9_w, m9_l = nm(inv_p.finger_w), nm(inv_p.l)
    m9_y0 = stage2_y + r.CONTACT // 2 + r.POLY_CONTACT_TO_PDIFF
    m9_y0 += (-m9_y0) % r.GRID
    m9 = mos_row(canvas, "p", well_tap_x + tap + space, m9_y0, m9_w, [m9_l])
    m9_head = poly_contact(canvas, m9.gates[0], m9.y0, False, "p")
    m9_source = m9.strips[0]
    canvas.box("li1", well_tap_x + tap - r.GRID, m9_source[1], m9_source[2], m9_source[3])
    m9_drain = m9.strips[-1]
    out_y = r.centre(m9_drain[1], m9_drain[3])

    # p ring around photodiode, reset switch and nfets, as tall as the taller of the
    # photodiode and the nfet column, and with OUT clear of the shield along its top side
    ring_p_y1 = max(diode_y1, m6.y1, m8.y1) + space + tap
    ring_p_y1 = max(ring_p_y1, r.snap(out_y + 2 * half + r.MET1_SPACE + tap / 2))
    p_sides = [
        (ring_p0, ring_p0, ring_p_x1, ring_p0 + tap),
        (ring_p0, ring_p_y1 - tap, ring_p_x1, ring_p_y1),
        (ring_p0, ring_p0, ring_p0 + tap, ring_p_y1),
        (ring_p_x1 - tap, ring_p0, ring_p_x1, ring_p_y1),
    ]
    tap_ring(canvas, "p", p_sides)
    canvas.box("nsdm", ring_p0 + tap + e, ring_p0 + tap + e, ring_p_x1 - tap - e,
               ring_p_y1 - tap - e)
    # nfet sources: M6 to the ring's right side, M8 up to its top side
    m6_source = m6.strips[-1]
    canvas.box("li1", m6_source[0], m6_source[1], ring_p_x1 - tap, m6_source[3])
    m8_source = m8.strips[-1]
    canvas.box("li1", m8_source[0], m8_source[1], m8_source[2], ring_p_y1 - tap + r.GRID)

    # n-well: upper band over everything, lower right part beside the p ring
    well_y0 = ring_p_y1 + r.PTAP_TO_NWELL

    # upper band: the input-pair row
    pair = comparator.input_pair
    pair_w, pair_l = nm(pair.finger_w), nm(pair.l)
    devices = pair_row(params)
    head_p = _head("p")
    clear = max(r.LI_SPACE, r.POLY_CONTACT_TO_DIFF)
    row_y0 = well_y0 + ntap_in + tap + clear + head_p
    row_x0 = ntap_in + tap + space
    row = mos_row(canvas, "p", row_x0, row_y0, pair_w, [pair_l] * len(devices))
    row_y1 = row.y1
    top_tap_y0 = row_y1 + head_p + clear
    height = top_tap_y0 + tap + ntap_in

    # lower right: the cascodes next to the p ring, A B B A as in the pair row, drawn
    # along x and turned so that the row runs up the well with every gate head on its left
    cascode = comparator.cascode
    if cascode.fingers != 1:
        raise LayoutError("each cascode is drawn as one finger")
    casc_w, casc_l = nm(cascode.finger_w), nm(cascode.l)
    turned = Canvas()
    islands: list[tuple[list[str], list[Box]]] = []
    heads: list[Box] = []
    x = 0
    two_heads = 2 * r.CONTACT + r.CONTACT_SPACE + 2 * r.POLY_ENCLOSE_CONTACT_END + r.POLY_SPACE
    for letter, group in itertools.groupby(unit_order(params)):
        count = len(list(group))
        drain = LOAD if letter == "A" else STAGE1
        source = CASC1 if letter == "A" else CASC2
        nets = [source, drain, source] if count == 2 else (
            [drain, source] if not islands else [source, drain])
        island = mos_row(turned, "p", x, 0, casc_w, [casc_l] * count)
        # two contacts on a head where the gates beside it leave room for them
        cuts = 2 if count == 1 or casc_l + r.INNER_STRIP >= two_heads else 1
        heads += [poly_contact(turned, gate, 0, False, "p", cuts=cuts) for gate in island.gates]
        islands.append((nets, island.strips))
        x = island.x1 + space
    if [len(nets) for nets, _ in islands] != [2, 3, 2]:
        raise LayoutError("the cascode row is drawn for two units a side, A B B A")
    licon_x0 = min(box[1] for name, box in turned.boxes if name == "licon")
    casc_x0 = r.snap(well_tap_x + tap + r.POLY_CONTACT_TO_DIFF - licon_x0)
    # the row sits where its stage1 strip meets M4's drain and its first load strip M3's
    stage1_strip = next(box for nets, boxes in islands for net, box in zip(nets, boxes)
                        if net == STAGE1)
    stage1_y = m4_drain[1] + r.MCON // 2 + li_end + r.GRID
    stage1_y += (-stage1_y) % r.GRID
    casc_y0 = r.snap(max(stage1_y - (stage1_strip[0] + stage1_strip[2]) // 2, stack_y0))
    turned.transpose_into(canvas, casc_x0, casc_y0)
    heads = [transposed(box, casc_x0, casc_y0) for box in heads]
    vss_bar = canvas.box("li1", heads[0][0], min(b[1] for b in heads), heads[0][2],
                         max(b[3] for b in heads))
    strips: dict[str, list[Box]] = {}
    for nets, boxes in islands:
        for net, box in zip(nets, boxes, strict=True):
            strips.setdefault(net, []).append(transposed(box, casc_x0, casc_y0))
    casc_x1 = casc_x0 + casc_w
    casc_y1 = casc_y0 + x - space
    load_low = min(strips[LOAD], key=lambda box: box[1])
    if not m3_drain[1] + li_end < (load_low[1] + load_low[3]) // 2 < m3_drain[3] - li_end:
        raise LayoutError("the cascodes' first load strip does not meet M3's drain")

    # lower right: tail and second-load units under one bias gate, beside the cascodes'
    # two wires
    via_pad = r.VIA // 2 + r.MET1_ENCLOSE_VIA_END
    # casc2 leaves the pair row at its last B strip and runs along the row on met2 to its
    # drop, so casc1's drop stands right of both and crosses nothing
    met2_half = r.VIA // 2 + r.MET2_ENCLOSE_VIA
    last_b = max((strip[0] + strip[2]) // 2 for strip, net in zip(row.strips, pair_strips(params))
                 if net == CASC2)
    last_b -= last_b % r.GRID
    x_casc = {CASC2: r.snap(casc_x1 + space + via_pad), CASC1: 0}
    # casc2's second contact on each of its strips reaches toward casc1's line
    mcon_pitch = r.MCON + r.MCON_SPACE
    casc2_reach = mcon_pitch + r.MCON // 2 + r.MET1_ENCLOSE_MCON_END
    x_casc[CASC1] = r.snap(max(x_casc[CASC2] + 2 * via_pad + r.MET1_SPACE,
                               x_casc[CASC2] + casc2_reach + r.MET1_SPACE + half,
                               max(last_b, x_casc[CASC2]) + 2 * met2_half + r.MET2_SPACE))
    tail = comparator.tail
    second_load = comparator.second_load
    unit_w = nm(tail.finger_w)
    stack_x0 = r.snap(x_casc[CASC1] + r.MCON // 2 + li_end + space)
    units = tail.instances + second_load.instances
    widths = [unit_w] * units
    if decoupling is not None:
        # the decoupling pfet is one more device under the bias gate, its channel on VDD
        widths.append(nm(decoupling.w))
    stack = mos_stack(canvas, "p", stack_x0, stack_y0, widths, unit_l, len(widths))
    vdd_bar = li_bar(canvas, stack.bottom)
    canvas.box("li1", vdd_bar[0], ntap_in, vdd_bar[2], vdd_bar[3])
    tail_bar = li_bar(canvas, stack.top[:tail.instances])
    load2_bar = li_bar(canvas, stack.top[tail.instances:units])
    decoupling_top = li_bar(canvas, stack.top[units:]) if decoupling is not None else None
    vbp_cx0 = stack.x1 + r.POLY_CONTACT_TO_PDIFF
    vbp_cy0 = (stack.gate[1] + stack.gate[3]) // 2 - r.CONTACT // 2
    vbp_cy0 -= vbp_cy0 % r.GRID
    canvas.box("poly", stack.gate[2] - r.GRID, stack.gate[1],
               vbp_cx0 + r.CONTACT + r.POLY_ENCLOSE_CONTACT, stack.gate[3])
    canvas.box("licon", vbp_cx0, vbp_cy0, vbp_cx0 + r.CONTACT, vbp_cy0 + r.CONTACT)
    canvas.box("npc", vbp_cx0 - npc, vbp_cy0 - npc, vbp_cx0 + r.CONTACT + npc,
               vbp_cy0 + r.CONTACT + npc)
    vbp_li = canvas.box("li1", vbp_cx0 - li_end, vbp_cy0, vbp_cx0 + r.CONTACT + li_end,
                        vbp_cy0 + r.CONTACT)
    width = max(row.x1 + space, vbp_li[2] + r.LI_SPACE) + tap + ntap_in
    right_x0 = width - ntap_in - tap
    if decoupling_top is not None:
        canvas.box("li1", decoupling_top[0], decoupling_top[1], right_x0 + r.GRID,
                   decoupling_top[3])

    # n ring, L-shaped
    n_sides = [
        (ntap_in, height - ntap_in - tap, width - ntap_in, height - ntap_in),
        (ntap_in, well_y0 + ntap_in, well_tap_x + tap, well_y0 + ntap_in + tap),
        (ntap_in, well_y0 + ntap_in, ntap_in + tap, height - ntap_in),
        (right_x0, ntap_in, width - ntap_in, height - ntap_in),
        (well_tap_x, ntap_in, width - ntap_in, ntap_in + tap),
        (well_tap_x, ntap_in, well_tap_x + tap, well_y0 + ntap_in + tap),
    ]
    tap_ring(canvas, "n", n_sides)
    canvas.box("nwell", 0, well_y0, width, height)
    canvas.box("nwell", well_x0, 0, width, well_y0)
    inside_top = well_y0 + ntap_in + tap + e
    canvas.box("psdm", ntap_in + tap + e, inside_top, right_x0 - e, height - ntap_in - tap - e)
    canvas.box("psdm", well_tap_x + tap + e, ntap_in + tap + e, right_x0 - e, inside_top)

    # inverter pfet M9 over the cascodes
    if casc_y1 + r.POLY_TO_DIFF > m9_y0 - r.POLY_CONTACT_TO_PDIFF - r.CONTACT \
            - r.POLY_ENCLOSE_CONTACT:
        raise LayoutError("the second stage sits too low for the inverter pfet above it to "
                          "clear the cascodes")

    # pair row: gate contacts, A (VREF) on top, B (PD) and nothing else below
    a_heads, b_heads = [], []
    for gate, device in zip(row.gates, devices):
        if device.gate == "PD":
            b_heads.append(poly_contact(canvas, gate, row.y0, False, "p", cuts=2))
        else:
            head = poly_contact(canvas, gate, row_y1, True, "p", cuts=2)
            if device.gate == "VDD":
                canvas.box("li1", head[0] + li_end, head[1], head[2] - li_end, top_tap_y0 + r.GRID)
            else:
                a_heads.append(head)
    vref_bar = canvas.box("li1", a_heads[0][0], a_heads[0][1], a_heads[-1][2], a_heads[0][3])
    pd_bar = canvas.box("li1", b_heads[0][0], b_heads[0][1], b_heads[-1][2], b_heads[0][3])

    # pair row: tail and casc2 buses on met1 over the diffusion; the casc1 strips rise on
    # met2 to a bus above the row, so two met1 levels suffice
    nets = pair_strips(params)
    via_half = r.VIA // 2 + r.MET1_ENCLOSE_VIA
    centre = (row.y0 + row.y1) // 2
    centre -= centre % r.GRID
    step = r.snap((half + via_half + r.MET1_SPACE) / 2)
    bus_y = {TAIL: centre - step, CASC2: centre + step, CASC1: centre + step}
    spans: dict[str, list[int]] = {}
    second_y = {TAIL: bus_y[TAIL] - mcon_pitch, CASC2: bus_y[CASC2] + mcon_pitch,
                CASC1: bus_y[CASC1] + mcon_pitch}
    seconds: dict[int, int] = {}
    pad_x = r.MCON // 2 + r.MET1_ENCLOSE_MCON_END
    via_x = r.VIA // 2 + r.MET1_ENCLOSE_VIA_END
    for strip, net in zip(row.strips, nets, strict=True):
        x = (strip[0] + strip[2]) // 2
        x -= x % r.GRID
        if not strip[1] <= bus_y[net] - r.MCON // 2 - r.GRID and \
                bus_y[net] + r.MCON // 2 + r.GRID <= strip[3]:
            raise LayoutError(
                f"input-pair fingers of {pair.finger_w:g} um leave no room for the row's two buses")
        mcon(canvas, x, bus_y[net])
        spans.setdefault(net, []).append(x)
        # a second contact on the strip, on the side away from the other bus
        y = second_y[net]
        if strip[1] <= y - r.MCON // 2 - r.GRID and y + r.MCON // 2 + r.GRID <= strip[3]:
            mcon(canvas, x, y)
            seconds[x] = y
            if net == TAIL:
                canvas.box("met1", x - pad_x, y, x + pad_x, bus_y[net])
            else:
                canvas.box("met1", x - via_x, bus_y[net], x + via_x, y + via_half)
    casc1_bus_y = r.centre(vref_bar[1], vref_bar[3])
    for x in spans[CASC1]:
        via(canvas, x, bus_y[CASC1], horizontal=True, met2_horizontal=False)
        if x in seconds:
            via(canvas, x, seconds[x], horizontal=True, met2_horizontal=False)
        canvas.box("met2", x - met2_half, bus_y[CASC1], x + met2_half, casc1_bus_y + met2_half)

    # cascode strips: stage1 leaves on the row's left part and load is joined on its
    # right part, both along met1 to the loads' drains; casc1 and casc2 are reached from
    # the right by li stubs and drop from the pair row on met2
    x_stage1 = casc_x0 + r.DIFF_ENCLOSE_CONTACT_END + r.CONTACT // 2
    x_stage1 += (-x_stage1) % r.GRID
    x_load = casc_x1 - r.DIFF_ENCLOSE_CONTACT_END - r.CONTACT // 2
    x_load -= x_load % r.GRID

    def centre_y(box: Box) -> int:
        return r.centre(box[1], box[3])

    # two contacts on each strip, casc2's second one out along its stub to the right,
    # because the load line stands to its left
    load_ys = [centre_y(box) for box in strips[LOAD]]
    for y in load_ys:
        mcon(canvas, x_load - mcon_pitch // 2, y, count=2)
    canvas.box("met1", x_load - half, min(load_ys) - half, x_load + half, max(load_ys) + half)
    for net, side in ((CASC1, -1), (CASC2, 1)):
        ys = []
        for box in strips[net]:
            y = centre_y(box)
            reach = x_casc[net] + max(side, 0) * mcon_pitch + r.MCON // 2 + li_end
            canvas.box("li1", box[0], box[1], reach, box[3])
            mcon(canvas, x_casc[net] + side * mcon_pitch // 2, y, count=2)
            ys.append(y)
        canvas.box("met1", x_casc[net] - half, min(ys) - half, x_casc[net] + half, max(ys) + half)
        via(canvas, x_casc[net], max(ys), horizontal=True, met2_horizontal=False)
    top = max(centre_y(box) for box in strips[CASC1])
    canvas.box("met2", x_casc[CASC1] - met2_half, top, x_casc[CASC1] + met2_half,
               casc1_bus_y + met2_half)
    canvas.box("met2", min(spans[CASC1] + [x_casc[CASC1]]) - met2_half, casc1_bus_y - met2_half,
               max(spans[CASC1] + [x_casc[CASC1]]) + met2_half, casc1_bus_y + met2_half)
    top = max(centre_y(box) for box in strips[CASC2])
    canvas.box("met1", min(spans[CASC2]) - r.MCON, bus_y[CASC2] - half,
               max(spans[CASC2]) + r.MCON, bus_y[CASC2] + half)
    # down from the bus at the last B strip to the tail's level, along it over the tail
    # bus, which casc1's risers above never reach, and down to the cascodes
    via(canvas, last_b, bus_y[CASC2], horizontal=True, met2_horizontal=False)
    drop_top = bus_y[CASC2]
    if last_b in seconds:
        drop_top = seconds[last_b]
        via(canvas, last_b, drop_top, horizontal=True, met2_horizontal=False)
    thin = r.MET2_WIDTH // 2
    canvas.box("met2", last_b - met2_half, bus_y[TAIL] - thin, last_b + met2_half, drop_top)
    canvas.box("met2", min(last_b, x_casc[CASC2]) - met2_half, bus_y[TAIL] - thin,
               max(last_b, x_casc[CASC2]) + met2_half, bus_y[TAIL] + thin)
    canvas.box("met2", x_casc[CASC2] - met2_half, top, x_casc[CASC2] + met2_half,
               bus_y[TAIL] + thin)
    casc2_x = min(x_casc.values())

    # cascode gates: the head bar reaches the p ring on met1 below the load wire
    ring_x = r.centre(ring_p_x1 - tap, ring_p_x1)
    vss_x = r.centre(vss_bar[0], vss_bar[2])
    vss_y = r.snap(ntap_in + tap + r.LI_SPACE + li_end + r.MCON // 2)
    if vss_y + half + r.MET1_SPACE > min(load_ys) - half:
        raise LayoutError("no room for the cascodes' VSS wire under their first load strip")
    canvas.box("li1", vss_bar[0], vss_y - r.MCON // 2 - li_end, vss_bar[2], vss_bar[3])
    mcon(canvas, vss_x, vss_y)
    mcon(canvas, ring_x, vss_y)
    canvas.box("met1", ring_x - r.MCON, vss_y - half, vss_x + r.MCON, vss_y + half)
    vss_line_y = r.centre(ring_p0, ring_p0 + tap)

    # load: from the cascodes to M3's drain on met1
    drain_x = r.centre(m3_drain[0], m3_drain[2])
    load_y = min(load_ys)
    mcon(canvas, drain_x, load_y)
    canvas.box("met1", mirror_x - half, load_y - half, x_load + half, load_y + half)
    canvas.box("met1", mirror_x - half, load_y - half, mirror_x + half, mirror_y + half)

    # stage1: from the cascodes to M4's drain on met1, then up to M6's gate
    stage1_y = centre_y(strips[STAGE1][0])
    mcon(canvas, x_stage1, stage1_y)
    mcon(canvas, drain_x, stage1_y)
    canvas.box("met1", drain_x - r.MCON, stage1_y - half, x_stage1 + r.MCON, stage1_y + half)
    m6_head_x = r.centre(m6_head[0], m6_head[2])
    m6_head_y = r.centre(m6_head[1], m6_head[3])
    mcon(canvas, m6_head_x, m6_head_y)
    canvas.box("met1", drain_x - half, stage1_y, drain_x + half, m6_head_y + half)
    canvas.box("met1", m6_head_x - r.MCON, m6_head_y - half, drain_x + half, m6_head_y + half)

    # stage2: M6 drain, M9 gate and the second-load drains on one met1 line
    stage2_x = r.centre(stage2_strip[0], stage2_strip[2])
    mcon(canvas, stage2_x, m6_drain_y)
    if stage2_y > m6_drain_y:
        canvas.box("met1", stage2_x - half, m6_drain_y, stage2_x + half, stage2_y)
    m9_gate_x = r.centre(m9_head[0], m9_head[2])
    mcon(canvas, m9_gate_x, stage2_y)
    load2_x = r.centre(load2_bar[0], load2_bar[2])
    load2_y = r.centre(load2_bar[1], load2_bar[3])
    mcon(canvas, load2_x, load2_y)
    canvas.box("met1", stage2_x - half, stage2_y - half, load2_x + half, stage2_y + half)
    pad = r.MCON // 2 + r.MET1_ENCLOSE_MCON_END
    canvas.box("met1", load2_x - pad, load2_y - half, load2_x + pad, stage2_y + half)

    # OUT: M8 and M9 drains on one met1 line above
    m8_drain = m8.strips[0]
    m8_drain_y = r.centre(m8_drain[1], m8_drain[3])
    out_x0 = r.centre(m8_drain[0], m8_drain[2])
    out_x1 = r.centre(m9_drain[0], m9_drain[2])
    mcon(canvas, out_x0, m8_drain_y, horizontal=False)
    mcon(canvas, out_x1, out_y)
    canvas.box("met1", out_x0 - half, m8_drain_y - half, out_x0 + half, out_y + half)
    canvas.pin("met1", "OUT", out_x0 - half, out_y - half, out_x1 + half, out_y + half)

    # tail: from the stack's drains straight up to the bus
    tail_x = r.centre(tail_bar[0], tail_bar[2])
    tail_y = r.centre(tail_bar[1], tail_bar[3])
    mcon(canvas, tail_x, tail_y)
    _drop(canvas, tail_x, bus_y[TAIL], tail_y)
    canvas.box("met1", min(spans[TAIL] + [tail_x]) - r.MCON, bus_y[TAIL] - half,
               max(spans[TAIL] + [tail_x]) + r.MCON, bus_y[TAIL] + half)

    # VSS shield under PD's bar, on met1 and met2 along the gap between the p ring and
    # the well's ring, so that stage1, stage2 and OUT below do not see the bar
    shield_y = r.centre(ring_p_y1 - tap, ring_p_y1)
    pd_x = (b_heads[0][0] + b_heads[0][2]) // 2
    pd_x -= pd_x % r.GRID
    pd_y = r.centre(pd_bar[1], pd_bar[3])
    # the shield starts right of PD's own drop to the reset switch
    pd_drop_x = r.centre(pd_cut[0], pd_cut[2])
    shield_x0 = max(min(pd_bar[0] - SHIELD_OVERHANG, ring_x - r.MCON),
                    pd_drop_x + 2 * half + r.MET1_SPACE)
    shield_x1 = r.snap(max(pd_bar[2] + SHIELD_OVERHANG, ring_x + r.MCON))
    # each tie of the shield takes two cuts, the contacts left of the ring's corner
    mcon(canvas, ring_x - (r.MCON + r.MCON_SPACE) // 2, shield_y, count=2)
    canvas.box("met1", shield_x0, shield_y - half, shield_x1, shield_y + half)
    met2_x1 = casc2_x - met2_half - r.MET2_SPACE
    # the vias that tie the met2 shield down are kept off the OUT line below
    via_reach = r.VIA // 2 + r.MET1_ENCLOSE_VIA_END + (r.VIA + r.VIA_SPACE) // 2
    out_left = out_x0 - half - r.MET1_SPACE - via_reach
    out_right = r.snap(out_x1 + half + r.MET1_SPACE + via_reach)
    shield_via_x = r.snap(shield_x0 + via_reach)
    if shield_via_x > out_left:
        shield_via_x = out_right
    if shield_via_x + via_reach > met2_x1:
        raise LayoutError("no room to tie the met2 shield to VSS beside the OUT line")
    via(canvas, shield_via_x, shield_y, count=2)
    canvas.box("met2", shield_x0, shield_y - r.VIA // 2 - r.MET2_ENCLOSE_VIA_END, met2_x1,
               shield_y + r.VIA // 2 + r.MET2_ENCLOSE_VIA_END)

    # PD's stack to the MiM capacitor rises at the B head farthest from the wires that
    # drop past PD's bar
    drops = [x_casc[CASC1], x_casc[CASC2], tail_x, last_b]
    heads_x = [r.centre(head[0], head[2]) for head in b_heads]
    stack_x = max(heads_x, key=lambda x: min(abs(x - drop) for drop in drops))
    # the stack is two cuts wide, one cut pitch of via2 wider than a single island
    if min(abs(stack_x - drop) for drop in drops) < \
            ISLAND + (r.VIA2 + r.VIA2_SPACE) // 2 + r.MET2_SPACE:
        raise LayoutError("PD's stack to the MiM capacitor has no room beside the wires that "
                          "drop past PD's bar")

    # pins of the upper band
    vref_x = (a_heads[0][0] + a_heads[0][2]) // 2
    vref_x -= vref_x % r.GRID
    vref_y = r.centre(vref_bar[1], vref_bar[3])
    mcon(canvas, vref_x, vref_y)
    pin_half = 200
    canvas.pin("met1", "VREF", vref_x - pin_half, vref_y - 115, vref_x + pin_half, vref_y + 115)

    # PD: from the B bar along met1 to the reset switch
    if capacitor is None or stack_x != pd_x:
        mcon(canvas, pd_x, pd_y, count=2)
    # two contacts at each side of the reset switch, the inner one over the inner cut
    # and the outer one a contact pitch beyond it
    pd_drop_y = r.centre(pd_cut[1], pd_cut[3])
    mcon(canvas, pd_drop_x, pd_drop_y + mcon_pitch // 2, horizontal=False, count=2)
    canvas.box("met1", pd_drop_x - half, pd_y - half, pd_x + half, pd_y + half)
    canvas.box("met1", pd_drop_x - half, pd_drop_y - half, pd_drop_x + half, pd_y + half)
    canvas.pin("met1", "PD", pd_drop_x - half, pd_y - half, pd_drop_x + half + 400, pd_y + half)

    # VRST and RST pins at the reset switch
    vrst_y = r.centre(vrst_cut[1], vrst_cut[3])
    mcon(canvas, pd_drop_x, vrst_y - mcon_pitch // 2, horizontal=False, count=2)
    canvas.pin("met1", "VRST", pd_drop_x - half, vrst_y - 600, pd_drop_x + half, vrst_y + half)
    rst_x = rst_cx0 + r.CONTACT // 2 - (r.CONTACT // 2) % r.GRID
    rst_y = rst_cy0 + r.CONTACT // 2 - (r.CONTACT // 2) % r.GRID
    mcon(canvas, rst_x, rst_y, horizontal=False)
    canvas.pin("met1", "RST", rst_x - half, vrst_y - 600, rst_x + half, rst_y + half)

    # supply and bias pins
    vbp_x = r.centre(vbp_li[0], vbp_li[2])
    vbp_y = r.centre(vbp_li[1], vbp_li[3])
    mcon(canvas, vbp_x, vbp_y, horizontal=False)
    canvas.pin("met1", "VBP", vbp_x - half, vbp_y - 400, vbp_x + half, vbp_y + 400)
    vdd_x = r.centre(right_x0, width - ntap_in)
    vdd_y = vbp_y
    mcon(canvas, vdd_x, vdd_y, horizontal=False, count=2)
    canvas.pin("met1", "VDD", vdd_x - half, vdd_y - 400, vdd_x + half, vdd_y + 400)
    vss_pin_x = r.centre(ring_p0, ring_p0 + tap)
    vss_pin_y = r.centre(diode_y0, diode_y1)
    mcon(canvas, vss_pin_x, vss_pin_y, horizontal=False, count=2)
    canvas.pin("met1", "VSS", vss_pin_x - half, vss_pin_y - 400, vss_pin_x + half, vss_pin_y + 400)

    # MiM capacitor over the lower right of the well: met3 bottom plate on VSS, the top
    # plates reached on met4 from a via stack on PD's bar, kept clear of the plate
    if capacitor is not None:
        _capacitor(canvas, capacitor, (stack_x, pd_y), (well_x0, ntap_in, right_x0, shield_y),
                   (ring_x, vss_line_y), nfet_x0)
    return canvas


def _capacitor(canvas: Canvas, capacitor, stack: tuple[int, int], region: Box,
               vss: tuple[int, int], plate_left: int) -> None:
    """Units side by side over `region`, their shared bottom plate tied to the VSS met1
    line at `vss`, their top plates tied to PD by a stack from PD's li bar at `stack`.
    The plate reaches left to `plate_left` and up to the stack, so that it shields the
    comparator's wires from the met4 above."""
    w, l = nm(capacitor.w), nm(capacitor.l)
    x0, y0, x1, y1 = region
    stack_x, stack_y = stack
    top_limit = stack_y - ISLAND // 2 - r.CAPM_TO_MET3
    plate_x0 = x0 + r.MET3_SPACE
    capm_x0 = plate_x0 + r.MET3_ENCLOSE_CAPM
    capm_y0 = max(y0, vss[1] + ISLAND // 2 + r.CAPM_TO_VIA2 + r.GRID)
    capm_y0 += (-capm_y0) % r.GRID
    total = capacitor.units * w + (capacitor.units - 1) * r.CAPM_SPACE
    if capm_x0 + total + r.MET3_ENCLOSE_CAPM > x1 or capm_y0 + l > top_limit:
        raise LayoutError(
            f"{capacitor.units} MiM unit(s) of {capacitor.w:g} x {capacitor.l:g} um do not fit "
            f"over the well ({(x1 - capm_x0) / 1000:g} x {(top_limit - capm_y0) / 1000:g} um)")
    straps = []
    for index in range(capacitor.units):
        unit_x0 = capm_x0 + index * (w + r.CAPM_SPACE)
        _, strap = mim(canvas, unit_x0, capm_y0, w, l)
        straps.append(strap)
    canvas.box("met3", plate_x0, capm_y0 - r.MET3_ENCLOSE_CAPM,
               capm_x0 + total + r.MET3_ENCLOSE_CAPM, capm_y0 + l + r.MET3_ENCLOSE_CAPM)
    # the plate reaches down to its via stack on the VSS line
    vss_x, vss_y = vss[0] + 2 * r.MCON + ISLAND, vss[1]
    vss_x = r.snap(max(vss_x, plate_x0 + ISLAND // 2))
    # two cuts at every level, the contacts left of the ring's corner so as to stay on it
    mcon(canvas, vss[0] - (r.MCON + r.MCON_SPACE) // 2, vss_y, count=2)
    via(canvas, vss_x, vss_y, count=2)
    cuts = via2(canvas, vss_x, vss_y, count=2)
    reach = (ISLAND - (cuts[3] - cuts[1])) // 2
    canvas.box("met3", plate_x0, vss_y - ISLAND // 2, cuts[2] + reach,
               capm_y0 - r.MET3_ENCLOSE_CAPM)
    canvas.box("met1", vss[0] - r.MCON, vss_y - r.MCON // 2 - r.MET1_ENCLOSE_MCON,
               vss_x + r.MCON, vss_y + r.MCON // 2 + r.MET1_ENCLOSE_MCON)
    canvas.box("met3", plate_left, capm_y0 - r.MET3_ENCLOSE_CAPM, x1,
               stack_y - ISLAND // 2 - r.MET3_SPACE_WIDE)
    # PD's stack up to met4 and across to every strap
    mcon(canvas, stack_x, stack_y, count=2)
    via(canvas, stack_x, stack_y, count=2)
    via2(canvas, stack_x, stack_y, count=2)
    top = via3(canvas, stack_x, stack_y, count=2)
    strap_y0 = min(strap[1] for strap in straps)
    strap_y1 = max(strap[3] for strap in straps)
    reach = (ISLAND - (top[3] - top[1])) // 2
    canvas.box("met4", min(min(strap[0] for strap in straps), top[0] - r.MET4_ENCLOSE_VIA3),
               strap_y0, max(max(strap[2] for strap in straps), top[2] + r.MET4_ENCLOSE_VIA3),
               strap_y1)
    canvas.box("met4", top[0] - reach, strap_y0, top[2] + reach, stack_y + ISLAND // 2)


def _drop(canvas: Canvas, x: int, y_top: int, y_bottom: int, start: bool = True,
          stop: bool = True) -> None:
    """A met2 line from a via at (x, y_top) down to a via and mcon at (x, y_bottom)."""
    half = r.VIA // 2 + r.MET2_ENCLOSE_VIA
    if start:
        via(canvas, x, y_top, horizontal=True, met2_horizontal=False)
    canvas.box("met2", x - half, y_bottom - half, x + half, y_top + half)
    if stop:
        via(canvas, x, y_bottom, horizontal=True, met2_horizontal=False)
        mcon(canvas, x, y_bottom)


def library(params: FrontEndParams) -> gdstk.Library:
    canvas = draw(params)
    result = gdstk.Library(unit=1e-6, precision=1e-9)
    result.add(canvas.cell(CELL))
    return result


def save(result: gdstk.Library, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    result.write_gds(str(partial))
    partial.replace(path)


def write(params: FrontEndParams, path: Path) -> None:
    save(library(params), path)
