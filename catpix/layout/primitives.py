"""Drawn primitives on sky130A: transistors, photodiode, contacts, vias and tap rings.

Every length is in nanometres on the 5 nm grid.  A primitive draws into a Canvas
and returns the places that the router needs, such as the local-interconnect
strip of each source or drain.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from catpix.layout import rules as r

Box = tuple[int, int, int, int]


class LayoutError(ValueError):
    """A layout cannot be drawn from the given sizes."""


@dataclass
class Canvas:
    boxes: list[tuple[str, Box]] = field(default_factory=list)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Box:
        if layer not in r.LAYERS:
            raise LayoutError(f"unknown layer {layer}")
        for value in (x0, y0, x1, y1):
            if value % r.GRID:
                raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) is off the {r.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) is empty")
        self.boxes.append((layer, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def pin(self, layer: str, net: str, x0: int, y0: int, x1: int, y1: int) -> None:
        self.box(layer, x0, y0, x1, y1)
        self.box(f"{layer}.pin", x0, y0, x1, y1)
        self.labels.append((f"{layer}.label", net, (x0 + x1) // 2, (y0 + y1) // 2))

    def transpose_into(self, target: "Canvas", dx: int, dy: int) -> None:
        """Copy every box mirrored about the diagonal (x and y swapped), then moved."""
        for layer, box in self.boxes:
            target.box(layer, *transposed(box, dx, dy))

    def on(self, layer: str) -> list[Box]:
        return [box for name, box in self.boxes if name == layer]

    def bounds(self) -> Box:
        xs0, ys0, xs1, ys1 = zip(*(box for _, box in self.boxes))
        return min(xs0), min(ys0), max(xs1), max(ys1)

    def cell(self, name: str) -> gdstk.Cell:
        cell = gdstk.Cell(name)
        for layer, (number, datatype) in r.LAYERS.items():
            if layer.endswith(".label"):
                continue
            rectangles = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
                          for x0, y0, x1, y1 in self.on(layer)]
            if not rectangles:
                continue
            # cuts stay single rectangles; other layers are merged
            if layer in ("licon", "mcon", "via"):
                shapes = rectangles
            else:
                shapes = gdstk.boolean(rectangles, [], "or", precision=1e-4)
            for shape in shapes:
                shape.layer = number
                shape.datatype = datatype
                cell.add(shape)
        for layer, text, x, y in self.labels:
            number, datatype = r.LAYERS[layer]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell


def transposed(box: Box, dx: int = 0, dy: int = 0) -> Box:
    x0, y0, x1, y1 = box
    return (dx + y0, dy + x0, dx + y1, dy + x1)


def _starts(layer: str, low: int, high: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of `size` as fit in [low, high], centred."""
    count = max(0, (high - low + space) // (size + space))
    if count < 1:
        raise LayoutError(f"no room for a {layer} cut between {low} and {high}")
    used = count * size + (count - 1) * space
    start = low + ((high - low - used) // 2 // r.GRID) * r.GRID
    return [start + index * (size + space) for index in range(count)]


def cut_column(canvas: Canvas, layer: str, x0: int, y0: int, y1: int, size: int,
               space: int) -> list[Box]:
    """A column of square cuts of `size`, centred in [y0, y1], left edge at x0."""
    return [canvas.box(layer, x0, y, x0 + size, y + size)
            for y in _starts(layer, y0, y1, size, space)]


def cut_row(canvas: Canvas, layer: str, x0: int, x1: int, y0: int, size: int,
            space: int) -> list[Box]:
    """A row of square cuts of `size`, centred in [x0, x1], bottom edge at y0."""
    return [canvas.box(layer, x, y0, x + size, y0 + size)
            for x in _starts(layer, x0, x1, size, space)]


def _row(x: int, y: int, size: int, space: int, count: int, along_x: bool) -> list[tuple[int, int]]:
    """Lower left corners of `count` square cuts in a row centred at (x, y)."""
    if count < 1:
        raise LayoutError(f"a row of cuts needs at least one cut, got {count}")
    half = (size + (count - 1) * (size + space)) // 2
    half -= half % r.GRID
    low = (x if along_x else y) - half
    across = (y if along_x else x) - size // 2 + (size // 2) % r.GRID
    corners = [low + index * (size + space) for index in range(count)]
    return [(corner, across) if along_x else (across, corner) for corner in corners]


def _span(corners: list[tuple[int, int]], size: int) -> Box:
    return (min(x for x, _ in corners), min(y for _, y in corners),
            max(x for x, _ in corners) + size, max(y for _, y in corners) + size)


def _pad(canvas: Canvas, layer: str, span: Box, along_x: bool, end: int, side: int) -> Box:
    x0, y0, x1, y1 = span
    if along_x:
        return canvas.box(layer, x0 - end, y0 - side, x1 + end, y1 + side)
    return canvas.box(layer, x0 - side, y0 - end, x1 + side, y1 + end)


def mcon(canvas: Canvas, x: int, y: int, horizontal: bool = True, count: int = 1) -> Box:
    """li1 to met1 contacts centred at (x, y) on existing li1, with their met1 pad.

    `count` cuts stand in a row along the pad, which is long in x when `horizontal`.
    Returns the box around the cuts.
    """
    corners = _row(x, y, r.MCON, r.MCON_SPACE, count, horizontal)
    for x0, y0 in corners:
        canvas.box("mcon", x0, y0, x0 + r.MCON, y0 + r.MCON)
        canvas.box("li1", x0, y0, x0 + r.MCON, y0 + r.MCON)
    span = _span(corners, r.MCON)
    _pad(canvas, "met1", span, horizontal, r.MET1_ENCLOSE_MCON_END, r.MET1_ENCLOSE_MCON)
    return span


def via(canvas: Canvas, x: int, y: int, horizontal: bool = True,
        met2_horizontal: bool | None = None, count: int = 1) -> Box:
    """met1 to met2 vias centred at (x, y), with their met1 and met2 pads.

    Each pad is long in the direction of its wire: `horizontal` for met1 and
    `met2_horizontal` (the same unless given) for met2.  `count` cuts stand in a
    row along the met1 pad.  Returns the box around the cuts.
    """
    if met2_horizontal is None:
        met2_horizontal = horizontal
    corners = _row(x, y, r.VIA, r.VIA_SPACE, count, horizontal)
    for x0, y0 in corners:
        canvas.box("via", x0, y0, x0 + r.VIA, y0 + r.VIA)
    span = _span(corners, r.VIA)
    _pad(canvas, "met1", span, horizontal, r.MET1_ENCLOSE_VIA_END, r.MET1_ENCLOSE_VIA)
    _pad(canvas, "met2", span, met2_horizontal, r.MET2_ENCLOSE_VIA_END, r.MET2_ENCLOSE_VIA)
    return span


def via2(canvas: Canvas, x: int, y: int, met2_horizontal: bool = True, count: int = 1) -> Box:
    """met2 to met3 vias centred at (x, y) in a row along x, with a met2 pad and a met3
    pad of at least the least area that met3 allows.  Returns the box around the cuts."""
    corners = _row(x, y, r.VIA2, r.VIA2_SPACE, count, True)
    for x0, y0 in corners:
        canvas.box("via2", x0, y0, x0 + r.VIA2, y0 + r.VIA2)
    span = _span(corners, r.VIA2)
    _pad(canvas, "met2", span, met2_horizontal, r.MET2_ENCLOSE_VIA2_END, r.MET2_ENCLOSE_VIA2)
    _island(canvas, "met3", span)
    return span


def via3(canvas: Canvas, x: int, y: int, count: int = 1) -> Box:
    """met3 to met4 vias centred at (x, y) in a row along x, with met3 and met4 pads of
    at least the least area.  Returns the box around the cuts."""
    corners = _row(x, y, r.VIA3, r.VIA3_SPACE, count, True)
    for x0, y0 in corners:
        canvas.box("via3", x0, y0, x0 + r.VIA3, y0 + r.VIA3)
    span = _span(corners, r.VIA3)
    _island(canvas, "met3", span)
    _island(canvas, "met4", span)
    return span


def _island(canvas: Canvas, layer: str, span: Box) -> Box:
    """A pad around a row of cuts, ISLAND wide across it and reaching as far past its
    ends as a single cut's square island does."""
    x0, y0, x1, y1 = span
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    reach = (ISLAND - (y1 - y0)) // 2
    pad = ISLAND // 2
    return canvas.box(layer, x0 - reach, cy - pad, x1 + reach, cy + pad)


# square met3 or met4 pad of at least the least area of either layer
ISLAND = 500


def mim(canvas: Canvas, x0: int, y0: int, w: int, l: int) -> tuple[Box, Box]:
    """A MiM capacitor of w x l (capm, the top plate) at (x0, y0), contacted by a row of
    via3 cuts to met4 along its middle.  Returns the capm box and the met4 strap.
    The met3 bottom plate under it is the caller's, because units share one plate."""
    top = canvas.box("capm", x0, y0, x0 + w, y0 + l)
    margin = r.CAPM_ENCLOSE_VIA3
    cy = y0 + (l - r.VIA3) // 2
    cy -= cy % r.GRID
    cuts = cut_row(canvas, "via3", x0 + margin, x0 + w - margin, cy, r.VIA3, r.VIA3_SPACE)
    enclose = r.MET4_ENCLOSE_VIA3
    strap = canvas.box("met4", cuts[0][0] - enclose, cy - enclose,
                       cuts[-1][2] + enclose, cy + r.VIA3 + enclose)
    return top, strap


@dataclass
class Row:
    """A row of gates on one diffusion, sources and drains shared between fingers."""

    polarity: str
    x0: int
    y0: int
    x1: int
    y1: int
    strips: list[Box]
    gates: list[Box]
    contacts: list[list[Box]]


def _implant(polarity: str) -> str:
    return "psdm" if polarity == "p" else "nsdm"


def mos_row(canvas: Canvas, polarity: str, x0: int, y0: int, width: int,
            lengths: list[int]) -> Row:
    """Gates side by side along x on one diffusion of height `width`.

    Each source or drain strip gets a column of contacts and a li1 strip.  The
    gates are drawn with their end caps only; poly_contact adds the heads.
    """
    if polarity not in ("n", "p"):
        raise LayoutError(f"polarity must be n or p, got {polarity}")
    if width < 420:
        raise LayoutError(f"diffusion width {width} nm is below 420 nm")
    inner = r.INNER_STRIP
    end = r.END_STRIP
    strips_x: list[tuple[int, int]] = []
    gates: list[Box] = []
    x = x0
    strips_x.append((x, x + end))
    x += end
    for index, length in enumerate(lengths):
        gates.append((x, y0 - r.POLY_ENDCAP, x + length, y0 + width + r.POLY_ENDCAP))
        x += length
        step = end if index == len(lengths) - 1 else inner
        strips_x.append((x, x + step))
        x += step
    x1 = x
    y1 = y0 + width
    canvas.box("diff", x0, y0, x1, y1)
    canvas.box(_implant(polarity), x0 - r.IMPLANT_ENCLOSE, y0 - r.IMPLANT_ENCLOSE,
               x1 + r.IMPLANT_ENCLOSE, y1 + r.IMPLANT_ENCLOSE)
    for gate in gates:
        canvas.box("poly", *gate)
    strips: list[Box] = []
    contacts: list[list[Box]] = []
    margin = r.DIFF_ENCLOSE_CONTACT_END
    for index, (left, right) in enumerate(strips_x):
        if index == 0:
            cx = right - r.GATE_TO_CONTACT - r.CONTACT
        elif index == len(strips_x) - 1:
            cx = left + r.GATE_TO_CONTACT
        else:
            cx = left + r.GATE_TO_CONTACT
        cuts = cut_column(canvas, "licon", cx, y0 + margin, y1 - margin, r.CONTACT, r.CONTACT_SPACE)
        li = canvas.box("li1", cx, cuts[0][1] - r.LI_ENCLOSE_CONTACT_END, cx + r.CONTACT,
                        cuts[-1][3] + r.LI_ENCLOSE_CONTACT_END)
        strips.append(li)
        contacts.append(cuts)
    return Row(polarity, x0, y0, x1, y1, strips, gates, contacts)


def poly_contact(canvas: Canvas, gate: Box, diff_edge: int, up: bool, polarity: str,
                 x_centre: int | None = None, cuts: int = 1) -> Box:
    """Extend a vertical gate past its diffusion edge to a contacted head.

    Returns the li1 pad over the head's contacts, `cuts` of them side by side.  The
    head is widened where the gate is narrower than the contacts and their enclosure.
    """
    gx0, _, gx1, _ = gate
    away = r.POLY_CONTACT_TO_PDIFF if polarity == "p" else r.POLY_CONTACT_TO_DIFF
    if x_centre is None:
        x_centre = (gx0 + gx1) // 2
    pitch = r.CONTACT + r.CONTACT_SPACE
    cx0 = x_centre - (r.CONTACT + (cuts - 1) * pitch) // 2
    cx0 -= cx0 % r.GRID
    cx1 = cx0 + (cuts - 1) * pitch + r.CONTACT
    if up:
        cy0 = diff_edge + away
        cy1 = cy0 + r.CONTACT
        canvas.box("poly", gx0, diff_edge, gx1, cy1 + r.POLY_ENCLOSE_CONTACT)
    else:
        cy1 = diff_edge - away
        cy0 = cy1 - r.CONTACT
        canvas.box("poly", gx0, cy0 - r.POLY_ENCLOSE_CONTACT, gx1, diff_edge)
    head = (min(gx0, cx0 - r.POLY_ENCLOSE_CONTACT_END), cy0 - r.POLY_ENCLOSE_CONTACT,
            max(gx1, cx1 + r.POLY_ENCLOSE_CONTACT_END), cy1 + r.POLY_ENCLOSE_CONTACT)
    canvas.box("poly", *head)
    for index in range(cuts):
        canvas.box("licon", cx0 + index * pitch, cy0, cx0 + index * pitch + r.CONTACT, cy1)
    npc = r.NPC_ENCLOSE_CONTACT
    canvas.box("npc", cx0 - npc, cy0 - npc, cx1 + npc, cy1 + npc)
    end = r.LI_ENCLOSE_CONTACT_END
    return canvas.box("li1", cx0 - end, cy0, cx1 + end, cy1)


@dataclass
class Stack:
    """Devices of one size side by side in x, each on its own vertical diffusion,
    all under one horizontal gate."""

    x0: int
    y0: int
    x1: int
    y1: int
    gate: Box
    top: list[Box]
    bottom: list[Box]


def mos_stack(canvas: Canvas, polarity: str, x0: int, y0: int, width: int | list[int],
              length: int, count: int) -> Stack:
    """`count` devices of width `width` (along x) and length `length` (along y); a list
    gives each device its own width.  A device's contacts at either end are returned as
    one box around them."""
    widths = list(width) if isinstance(width, list) else [width] * count
    if len(widths) != count:
        raise LayoutError(f"{count} devices in the stack but {len(widths)} widths")
    if min(widths) < 420:
        raise LayoutError(f"diffusion width {min(widths)} nm is below 420 nm")
    end = r.END_STRIP
    height = end + length + end
    top: list[Box] = []
    bottom: list[Box] = []
    dx = x0
    for unit in widths:
        canvas.box("diff", dx, y0, dx + unit, y0 + height)
        ends = []
        for cy in (y0 + end - r.GATE_TO_CONTACT - r.CONTACT, y0 + end + length + r.GATE_TO_CONTACT):
            cuts = cut_row(canvas, "licon", dx + r.DIFF_ENCLOSE_CONTACT, dx + unit - r.DIFF_ENCLOSE_CONTACT,
                           cy, r.CONTACT, r.CONTACT_SPACE)
            ends.append((cuts[0][0], cuts[0][1], cuts[-1][2], cuts[-1][3]))
        bottom.append(ends[0])
        top.append(ends[1])
        dx += unit + r.DIFF_SPACE
    x1 = dx - r.DIFF_SPACE
    y1 = y0 + height
    canvas.box(_implant(polarity), x0 - r.IMPLANT_ENCLOSE, y0 - r.IMPLANT_ENCLOSE,
               x1 + r.IMPLANT_ENCLOSE, y1 + r.IMPLANT_ENCLOSE)
    gate = canvas.box("poly", x0 - r.POLY_ENDCAP, y0 + end, x1 + r.POLY_ENDCAP, y0 + end + length)
    return Stack(x0, y0, x1, y1, gate, top, bottom)


def li_bar(canvas: Canvas, cuts: list[Box], extra: int = 0) -> Box:
    """A horizontal li1 bar over a row of cuts, ending 80 nm past the outer ones."""
    end = r.LI_ENCLOSE_CONTACT_END
    x0 = min(cut[0] for cut in cuts) - end
    x1 = max(cut[2] for cut in cuts) + end
    y0 = min(cut[1] for cut in cuts)
    y1 = max(cut[3] for cut in cuts)
    return canvas.box("li1", x0, y0 - extra, x1, y1 + extra)


def tap_ring(canvas: Canvas, kind: str, outline: list[Box]) -> list[Box]:
    """A contacted tap ring along the given straight sides (each a tap box).

    `kind` is "p" for a p+ ring on the substrate or "n" for an n+ ring inside an
    n-well.  Sides overlap at the corners so that the ring is closed.  A long
    side takes its contacts along its whole length; a short side only between
    the long sides it meets.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    along_x = [side for side in outline if side[2] - side[0] >= side[3] - side[1]]
    for x0, y0, x1, y1 in outline:
        canvas.box("tap", x0, y0, x1, y1)
        e = r.IMPLANT_ENCLOSE
        canvas.box(implant, x0 - e, y0 - e, x1 + e, y1 + e)
        canvas.box("li1", x0, y0, x1, y1)
        margin = r.TAP_ENCLOSE_CONTACT_END
        if x1 - x0 >= y1 - y0:
            cy = y0 + (y1 - y0 - r.CONTACT) // 2
            cy -= cy % r.GRID
            cut_row(canvas, "licon", x0 + margin, x1 - margin, cy, r.CONTACT, r.CONTACT_SPACE)
            continue
        low, high = y0 + margin, y1 - margin
        for side in along_x:
            if side[0] < x1 and side[2] > x0:
                if side[1] <= y0 < side[3]:
                    low = max(low, side[3] + r.CONTACT_SPACE)
                if side[1] < y1 <= side[3]:
                    high = min(high, side[1] - r.CONTACT_SPACE)
        cx = x0 + (x1 - x0 - r.CONTACT) // 2
        cx -= cx % r.GRID
        cut_column(canvas, "licon", cx, low, high, r.CONTACT, r.CONTACT_SPACE)
    return outline


def photodiode(canvas: Canvas, x0: int, y0: int, side: int) -> list[Box]:
    """N+ diffusion in the substrate, marked as a diode, contacted along its right edge.

    Returns the contacts, whose li1 strip the router extends.
    """
    x1, y1 = x0 + side, y0 + side
    canvas.box("diff", x0, y0, x1, y1)
    canvas.box("diode", x0, y0, x1, y1)
    e = r.IMPLANT_ENCLOSE
    canvas.box("nsdm", x0 - e, y0 - e, x1 + e, y1 + e)
    cx = x1 - r.DIFF_ENCLOSE_CONTACT_END - r.CONTACT
    margin = r.DIFF_ENCLOSE_CONTACT_END
    cuts = cut_column(canvas, "licon", cx, y0 + margin, y1 - margin, r.CONTACT, r.CONTACT_SPACE)
    canvas.box("li1", cx, cuts[0][1] - r.LI_ENCLOSE_CONTACT_END, cx + r.CONTACT,
               cuts[-1][3] + r.LI_ENCLOSE_CONTACT_END)
    return cuts
