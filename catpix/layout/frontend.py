"""Placement and routing of the pixel front end."""

from __future__ import annotations

from pathlib import Path

import gdstk

from catpix.layout import rules as r
from catpix.layout.primitives import (Canvas, LayoutError, li_bar, mcon, mos_row, mos_stack,
                                      photodiode, poly_contact, tap_ring, via)
from catpix.params import FrontEndParams
from catpix.spice.netlist import pair_row, pair_strips

CELL = "pixel_frontend"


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
    the tail and second-load units and the inverter pfet.  No metal crosses the photodiode.
    """
    comparator = params.comparator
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
    mr_x0 = diode_x1 + space
    mr_x1 = mr_x0 + reset_w
    mr_y1 = diode_y1
    mr_y0 = mr_y1 - (end + reset_l + end)
    canvas.box("diff", mr_x0, mr_y0, mr_x1, mr_y1)
    canvas.box("nsdm", mr_x0 - e, mr_y0 - e, mr_x1 + e, mr_y1 + e)
    gate_y0 = mr_y0 + end
    gate_y1 = gate_y0 + reset_l
    cut_x = mr_x0 + (reset_w - r.CONTACT) // 2
    cut_x -= cut_x % r.GRID
    vrst_cut = canvas.box("licon", cut_x, gate_y0 - r.GATE_TO_CONTACT - r.CONTACT,
                          cut_x + r.CONTACT, gate_y0 - r.GATE_TO_CONTACT)
    pd_cut = canvas.box("licon", cut_x, gate_y1 + r.GATE_TO_CONTACT,
                        cut_x + r.CONTACT, gate_y1 + r.GATE_TO_CONTACT + r.CONTACT)
    li_end = r.LI_ENCLOSE_CONTACT_END
    canvas.box("li1", cut_x - li_end, vrst_cut[1], cut_x + r.CONTACT + li_end, vrst_cut[3])
    canvas.box("li1", diode_cuts[0][0], pd_cut[1], cut_x + r.CONTACT + li_end, pd_cut[3])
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

    # lower band, p region: mirror load M4 (bottom) and M3 sharing one gate
    load = comparator.load
    if load.instances != 1:
        raise LayoutError("each mirror load is drawn as one device")
    load_w, load_l = nm(load.finger_w), nm(load.l)
    nfet_x0 = max(rst_cx0 + r.CONTACT + r.POLY_CONTACT_TO_DIFF,
                  rst_cx0 + r.CONTACT + r.POLY_ENCLOSE_CONTACT + r.POLY_TO_DIFF)
    m4 = mos_row(canvas, "n", nfet_x0, diode_y0, load_w, [load_l])
    gap = 2 * r.POLY_CONTACT_TO_DIFF + r.CONTACT
    m3 = mos_row(canvas, "n", nfet_x0, m4.y1 + gap, load_w, [load_l])
    gate_x0, gate_x1 = m4.gates[0][0], m4.gates[0][2]
    canvas.box("poly", gate_x0, m4.y1, gate_x1, m3.y0)
    mirror_cx = m3.contacts[0][0][2] + r.NPC_ENCLOSE_CONTACT + 90
    mirror_cx += (-mirror_cx) % r.GRID
    mirror_cy = m4.y1 + r.POLY_CONTACT_TO_DIFF
    canvas.box("licon", mirror_cx, mirror_cy, mirror_cx + r.CONTACT, mirror_cy + r.CONTACT)
    canvas.box("npc", mirror_cx - npc, mirror_cy - npc, mirror_cx + r.CONTACT + npc,
               mirror_cy + r.CONTACT + npc)
    # li from the shared gate to M3's drain, which makes M3 the diode
    m3_drain = m3.strips[0]
    canvas.box("li1", m3_drain[0], mirror_cy, mirror_cx + r.CONTACT + li_end, mirror_cy + r.CONTACT)
    canvas.box("li1", m3_drain[0], mirror_cy, m3_drain[2], m3_drain[1] + 1 * r.GRID)
    nfet_x1 = m4.x1

    # second stage M6, its gate contact below, drain on the left
    second = comparator.second_stage
    if second.instances != 1:
        raise LayoutError("the second stage is drawn as one device")
    m6_w, m6_l = nm(second.finger_w), nm(second.l)
    m6_x0 = nfet_x1 - (end + m6_l + end)
    m6_y0 = m3.y1 + r.POLY_ENDCAP + r.POLY_SPACE + r.POLY_ENCLOSE_CONTACT + r.CONTACT \
        + r.POLY_CONTACT_TO_DIFF
    m6 = mos_row(canvas, "n", m6_x0, m6_y0, m6_w, [m6_l])
    stage1_x = r.snap((m6.gates[0][0] + m6.gates[0][2]) // 2)
    m6_head = poly_contact(canvas, m6.gates[0], m6.y0, False, "n", x_centre=stage1_x)
    m6_head_li = canvas.box("li1", m6_head[0] + li_end, m6_head[1] - li_end,
                            m6_head[2] - li_end, m6_head[3] + li_end)

    # inverter nfet M8 above M6 at the right, gate contact below, output on the left
    inv_n = comparator.inverter_n
    m8_w, m8_l = nm(inv_n.finger_w), nm(inv_n.l)
    m8_x0 = nfet_x1 - (end + m8_l + end)
    m8_y0 = m6.y1 + r.POLY_ENDCAP + r.POLY_SPACE + r.POLY_ENCLOSE_CONTACT + r.CONTACT \
        + r.POLY_CONTACT_TO_DIFF
    m8 = mos_row(canvas, "n", m8_x0, m8_y0, m8_w, [m8_l])
    m8_head = poly_contact(canvas, m8.gates[0], m8.y0, False, "n")
    stage2_y = (m8_head[1] + m8_head[3]) // 2
    stage2_y -= stage2_y % r.GRID

    # p ring around photodiode, reset switch and nfets
    ring_p_x1 = nfet_x1 + space + tap
    ring_p_y1 = diode_y1 + space + tap
    p_sides = [
        (ring_p0, ring_p0, ring_p_x1, ring_p0 + tap),
        (ring_p0, ring_p_y1 - tap, ring_p_x1, ring_p_y1),
        (ring_p0, ring_p0, ring_p0 + tap, ring_p_y1),
        (ring_p_x1 - tap, ring_p0, ring_p_x1, ring_p_y1),
    ]
    tap_ring(canvas, "p", p_sides)
    canvas.box("nsdm", ring_p0 + tap + e, ring_p0 + tap + e, ring_p_x1 - tap - e,
               ring_p_y1 - tap - e)
    # nfet sources to the ring's right side
    for row in (m4, m3, m6, m8):
        source = row.strips[-1]
        canvas.box("li1", source[0], source[1], ring_p_x1 - tap, source[3])

    # n-well: upper band over everything, lower right part beside the p ring
    well_x0 = ring_p_x1 + r.PTAP_TO_NWELL
    well_y0 = ring_p_y1 + r.PTAP_TO_NWELL
    ntap_in = r.NWELL_ENCLOSE_NTAP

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

    # lower right: inverter pfet M9 and the stack of tail and second-load units
    well_tap_x = well_x0 + ntap_in
    inv_p = comparator.inverter_p
    m9_w, m9_l = nm(inv_p.finger_w), nm(inv_p.l)
    m9_y0 = stage2_y + r.CONTACT // 2 + r.POLY_CONTACT_TO_PDIFF
    m9_y0 += (-m9_y0) % r.GRID
    m9 = mos_row(canvas, "p", well_tap_x + tap + space, m9_y0, m9_w, [m9_l])
    m9_head = poly_contact(canvas, m9.gates[0], m9.y0, False, "p")

    tail = comparator.tail
    second_load = comparator.second_load
    unit_w, unit_l = nm(tail.finger_w), nm(tail.l)
    stack_x0 = m9.x1 + space
    stack_y0 = ntap_in + tap + space
    units = tail.instances + second_load.instances
    stack = mos_stack(canvas, "p", stack_x0, stack_y0, unit_w, unit_l, units)
    vdd_bar = li_bar(canvas, stack.bottom)
    canvas.box("li1", vdd_bar[0], ntap_in, vdd_bar[2], vdd_bar[3])
    tail_bar = li_bar(canvas, stack.top[:tail.instances])
    load2_bar = li_bar(canvas, stack.top[tail.instances:])
    # bias gate contact at the right end of the stack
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
    width = max(row.x1 + space, vbp_li[2] + r.LI_SPACE, vbp_cx0 + r.CONTACT + r.POLY_CONTACT_TO_DIFF)
    width += tap + ntap_in

    # n ring, L-shaped
    right_x0 = width - ntap_in - tap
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

    # M9 source to the ring's inner side
    m9_source = m9.strips[0]
    canvas.box("li1", well_tap_x + tap - r.GRID, m9_source[1], m9_source[2], m9_source[3])

    # pair row: gate contacts, A (VREF) on top, B (PD) and nothing else below
    a_heads, b_heads = [], []
    for gate, device in zip(row.gates, devices):
        if device.gate == "PD":
            b_heads.append(poly_contact(canvas, gate, row.y0, False, "p"))
        else:
            head = poly_contact(canvas, gate, row_y1, True, "p")
            if device.gate == "VDD":
                canvas.box("li1", head[0] + li_end, head[1], head[2] - li_end, top_tap_y0 + r.GRID)
            else:
                a_heads.append(head)
    vref_bar = canvas.box("li1", a_heads[0][0], a_heads[0][1], a_heads[-1][2], a_heads[0][3])
    pd_bar = canvas.box("li1", b_heads[0][0], b_heads[0][1], b_heads[-1][2], b_heads[0][3])

    # pair row: tail and stage1 buses on met1 over the diffusion; the load strips
    # rise on met2 to a bus above the row, so two met1 levels suffice
    nets = pair_strips(params)
    half = r.MCON // 2 + r.MET1_ENCLOSE_MCON
    via_half = r.VIA // 2 + r.MET1_ENCLOSE_VIA
    centre = (row.y0 + row.y1) // 2
    centre -= centre % r.GRID
    step = r.snap((half + via_half + r.MET1_SPACE) / 2)
    bus_y = {"tail": centre - step, "stage1": centre + step, "load": centre + step}
    spans: dict[str, list[int]] = {}
    for strip, net in zip(row.strips, nets, strict=True):
        x = (strip[0] + strip[2]) // 2
        x -= x % r.GRID
        if not strip[1] <= bus_y[net] - r.MCON // 2 - r.GRID and \
                bus_y[net] + r.MCON // 2 + r.GRID <= strip[3]:
            raise LayoutError(
                f"input-pair fingers of {pair.finger_w:g} um leave no room for the row's two buses")
        mcon(canvas, x, bus_y[net])
        spans.setdefault(net, []).append(x)
    # each bus reaches the drop that serves it
    met2_half = r.VIA // 2 + r.MET2_ENCLOSE_VIA
    tail_x = (tail_bar[0] + tail_bar[2]) // 2 // r.GRID * r.GRID
    for net, drop_x in (("tail", tail_x), ("stage1", stage1_x)):
        xs = spans[net] + [drop_x]
        canvas.box("met1", min(xs) - r.MCON, bus_y[net] - half, max(xs) + r.MCON, bus_y[net] + half)
    load_bus_y = (vref_bar[1] + vref_bar[3]) // 2 // r.GRID * r.GRID
    for x in spans["load"]:
        via(canvas, x, bus_y["load"], horizontal=True, met2_horizontal=False)
        canvas.box("met2", x - met2_half, bus_y["load"], x + met2_half, load_bus_y + met2_half)

    # pins of the upper band
    vref_x = (a_heads[0][0] + a_heads[0][2]) // 2
    vref_x -= vref_x % r.GRID
    mcon(canvas, vref_x, (vref_bar[1] + vref_bar[3]) // 2 // r.GRID * r.GRID)
    pin_half = 200
    vref_y = (vref_bar[1] + vref_bar[3]) // 2 // r.GRID * r.GRID
    canvas.pin("met1", "VREF", vref_x - pin_half, vref_y - 115, vref_x + pin_half, vref_y + 115)

    # PD: from the B bar along met1 to the reset switch
    pd_x = (b_heads[0][0] + b_heads[0][2]) // 2
    pd_x -= pd_x % r.GRID
    pd_y = (pd_bar[1] + pd_bar[3]) // 2 // r.GRID * r.GRID
    mcon(canvas, pd_x, pd_y)
    pd_drop_x = (pd_cut[0] + pd_cut[2]) // 2 // r.GRID * r.GRID
    pd_drop_y = (pd_cut[1] + pd_cut[3]) // 2 // r.GRID * r.GRID
    mcon(canvas, pd_drop_x, pd_drop_y, horizontal=False)
    canvas.box("met1", pd_drop_x - half, pd_y - half, pd_x + half, pd_y + half)
    canvas.box("met1", pd_drop_x - half, pd_drop_y - half, pd_drop_x + half, pd_y + half)
    canvas.pin("met1", "PD", pd_drop_x - half, pd_y - half, pd_drop_x + half + 400, pd_y + half)

    # VRST and RST pins at the reset switch
    vrst_y = (vrst_cut[1] + vrst_cut[3]) // 2 // r.GRID * r.GRID
    mcon(canvas, pd_drop_x, vrst_y, horizontal=False)
    canvas.pin("met1", "VRST", pd_drop_x - half, vrst_y - 600, pd_drop_x + half, vrst_y + half)
    rst_x = rst_cx0 + r.CONTACT // 2 - (r.CONTACT // 2) % r.GRID
    rst_y = rst_cy0 + r.CONTACT // 2 - (r.CONTACT // 2) % r.GRID
    mcon(canvas, rst_x, rst_y, horizontal=False)
    canvas.pin("met1", "RST", rst_x - half, vrst_y - 600, rst_x + half, rst_y + half)

    # load: from its bus down to M3's drain
    load_x = (m3_drain[0] + m3_drain[2]) // 2 // r.GRID * r.GRID
    load_y = (m3_drain[1] + m3_drain[3]) // 2 // r.GRID * r.GRID
    canvas.box("met2", min(spans["load"] + [load_x]) - met2_half, load_bus_y - met2_half,
               max(spans["load"] + [load_x]) + met2_half, load_bus_y + met2_half)
    _drop(canvas, load_x, load_bus_y, load_y, start=False)

    # stage1: from its bus down to M6's gate, then left to M4's drain
    m4_drain = m4.strips[0]
    m4_x = (m4_drain[0] + m4_drain[2]) // 2 // r.GRID * r.GRID
    m4_y = (m4_drain[1] + m4_drain[3]) // 2 // r.GRID * r.GRID
    head_y = (m6_head_li[1] + m6_head_li[3]) // 2 // r.GRID * r.GRID
    _drop(canvas, stage1_x, bus_y["stage1"], m4_y, stop=False)
    mcon(canvas, stage1_x, head_y)
    via(canvas, stage1_x, head_y)
    mcon(canvas, m4_x, m4_y)
    via(canvas, m4_x, m4_y)
    canvas.box("met2", m4_x - half, m4_y - half, stage1_x + half, m4_y + half)

    # stage2: M6 drain, M8 and M9 gates and the second-load drains on one met1 line
    m6_drain = m6.strips[0]
    m6_drain_x = (m6_drain[0] + m6_drain[2]) // 2 // r.GRID * r.GRID
    canvas.box("li1", m6_drain[0], m6_drain[1], m6_drain[2], stage2_y + r.MCON // 2 + li_end)
    mcon(canvas, m6_drain_x, stage2_y)
    m8_gate_x = (m8_head[0] + m8_head[2]) // 2 // r.GRID * r.GRID
    mcon(canvas, m8_gate_x, stage2_y)
    m9_gate_x = (m9_head[0] + m9_head[2]) // 2 // r.GRID * r.GRID
    mcon(canvas, m9_gate_x, stage2_y)
    load2_x = (load2_bar[0] + load2_bar[2]) // 2 // r.GRID * r.GRID
    load2_y = (load2_bar[1] + load2_bar[3]) // 2 // r.GRID * r.GRID
    mcon(canvas, load2_x, load2_y)
    canvas.box("met1", m6_drain_x - half, stage2_y - half, load2_x + half, stage2_y + half)
    pad = r.MCON // 2 + r.MET1_ENCLOSE_MCON_END
    canvas.box("met1", load2_x - pad, stage2_y - half, load2_x + pad, load2_y + half)

    # OUT: M8 and M9 drains on one met1 line above
    out_y = m8.y1 + r.POLY_ENDCAP + r.MET1_SPACE + half + 60
    out_y -= out_y % r.GRID
    for drain in (m8.strips[0], m9.strips[-1]):
        x = (drain[0] + drain[2]) // 2 // r.GRID * r.GRID
        canvas.box("li1", drain[0], drain[1], drain[2], out_y + r.MCON // 2 + li_end)
        mcon(canvas, x, out_y)
    out_x0 = (m8.strips[0][0] + m8.strips[0][2]) // 2 // r.GRID * r.GRID
    out_x1 = (m9.strips[-1][0] + m9.strips[-1][2]) // 2 // r.GRID * r.GRID
    canvas.pin("met1", "OUT", out_x0 - half, out_y - half, out_x1 + half, out_y + half)

    # tail: from the stack's drains up to the bus
    tail_y = stage2_y + 2 * half + r.MET1_SPACE + 200
    canvas.box("li1", tail_x - r.MCON // 2, tail_bar[1], tail_x + r.MCON // 2 + r.GRID,
               tail_y + r.MCON // 2 + li_end)
    mcon(canvas, tail_x, tail_y)
    _drop(canvas, tail_x, bus_y["tail"], tail_y)

    # supply and bias pins
    vbp_x = (vbp_li[0] + vbp_li[2]) // 2 // r.GRID * r.GRID
    vbp_y = (vbp_li[1] + vbp_li[3]) // 2 // r.GRID * r.GRID
    mcon(canvas, vbp_x, vbp_y)
    canvas.pin("met1", "VBP", vbp_x - half, vbp_y - 400, vbp_x + half, vbp_y + 400)
    vdd_x = (right_x0 + width - ntap_in) // 2 // r.GRID * r.GRID
    vdd_y = vbp_y
    mcon(canvas, vdd_x, vdd_y, horizontal=False)
    canvas.pin("met1", "VDD", vdd_x - half, vdd_y - 400, vdd_x + half, vdd_y + 400)
    vss_x = (ring_p0 + ring_p0 + tap) // 2 // r.GRID * r.GRID
    vss_y = (diode_y0 + diode_y1) // 2 // r.GRID * r.GRID
    mcon(canvas, vss_x, vss_y, horizontal=False)
    canvas.pin("met1", "VSS", vss_x - half, vss_y - 400, vss_x + half, vss_y + 400)

    return canvas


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
