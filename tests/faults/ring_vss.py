"""Deliberate test bug: the n-well's n+ tap ring is tied to VSS in place of VDD in a copy of
the built GDS.

In the drawn layout the ring's li1 covers the whole ring, joins the pfets' sources and holds
the VDD pin's contacts, and licon ties the tap to that li1 all along it.  The script picks
the n ring's side that faces the top of the p+ ring, keeps two licons on it, the second and
third from the left, and deletes every other licon on the n+ tap.  It cuts the ring's li1
on either side of the two kept licons with a 0.17 um gap, which leaves them on an island of
li1 of their own, and draws a li1 strap from that island down across the gap between the
rings to the p+ ring's li1, which is on VSS.  The pfets' sources stay on VDD, and the
well's tap reaches VSS only.

The guard-ring rule must report the n ring on VSS.  Run from the project's root after the
GDS is built; the copy's path may be given as the argument.
"""

import sys

import gdstk

LI_SPACE = 0.17
LI_ENCLOSE = 0.08


def shapes(layer):
    return [shape for shape in cell.polygons if (shape.layer, shape.datatype) == layer]


def overlaps(first, second):
    return sum(piece.area() for piece in gdstk.boolean(first, second, "and")) > 1e-6


path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_frontend.gds"
library = gdstk.read_gds(path)
cell = library.top_level()[0]
wells = shapes((64, 20))
taps = shapes((65, 44))
n_ring = [shape for shape in taps if overlaps(shape, wells)]
p_ring = [shape for shape in taps if not overlaps(shape, wells)]
if len(n_ring) != 1 or len(p_ring) != 1:
    sys.exit(f"ring_vss: {path} has {len(n_ring)} tap shapes in the n-well and {len(p_ring)} "
             f"outside it, not one each")
n_ring, p_ring = n_ring[0], p_ring[0]

# the n ring's side above the p ring's top
(p_x0, _), (p_x1, p_top) = p_ring.bounding_box()
levels = sorted({round(y, 3) for _, y in n_ring.points if y > p_top + 1e-6})
side_y0, side_y1 = levels[0], levels[1]
contacts = shapes((66, 44))
on_ring = [cut for cut in contacts if overlaps(cut, n_ring)]
row = sorted((cut for cut in on_ring
              if side_y0 <= cut.bounding_box()[0][1] and cut.bounding_box()[1][1] <= side_y1
              and p_x0 < cut.bounding_box()[0][0] and cut.bounding_box()[1][0] < p_x1),
             key=lambda cut: cut.bounding_box()[0][0])
if len(row) < 4:
    sys.exit(f"ring_vss: fewer than four licons on the n ring's side above the p ring in {path}")
kept = row[1:3]
island_x0 = round(kept[0].bounding_box()[0][0] - LI_ENCLOSE, 3)
island_x1 = round(kept[1].bounding_box()[1][0] + LI_ENCLOSE, 3)

# no met1 contact may sit on the island, or it would stay on VDD
island = gdstk.rectangle((island_x0, side_y0), (island_x1, side_y1))
if any(overlaps(cut, island) for cut in shapes((67, 44))):
    sys.exit(f"ring_vss: an mcon lies on the chosen part of the n ring in {path}")

# contacts off the island
for cut in on_ring:
    if not any(cut is keep for keep in kept):
        cell.remove(cut)

# li1 gaps either side of the island
gaps = [gdstk.rectangle((island_x0 - LI_SPACE, side_y0 - 0.01), (island_x0, side_y1 + 0.01)),
        gdstk.rectangle((island_x1, side_y0 - 0.01), (island_x1 + LI_SPACE, side_y1 + 0.01))]
for shape in shapes((67, 20)):
    if any(overlaps(shape, gap) for gap in gaps):
        cell.remove(shape)
        for piece in gdstk.boolean(shape, gaps, "not", layer=67, datatype=20):
            cell.add(piece)

# li1 strap down to the p ring, clear of every other li1 between the rings
strap = gdstk.rectangle((island_x0, p_top - LI_SPACE), (island_x1, side_y0 + LI_SPACE))
between = gdstk.rectangle((island_x0 - LI_SPACE, p_top), (island_x1 + LI_SPACE, side_y0))
if any(overlaps(shape, between) for shape in shapes((67, 20))):
    sys.exit(f"ring_vss: li1 lies between the rings where the strap would run in {path}")
strap.layer, strap.datatype = 67, 20
cell.add(strap)
library.write_gds(path)
print(f"ring_vss: n ring tied to the p ring by li1 from x = {island_x0:.3f} to {island_x1:.3f} um "
      f"in {path}")
