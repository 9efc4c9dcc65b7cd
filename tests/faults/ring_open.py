"""Deliberate test bug: the p+ tap ring is cut open across the middle of its bottom side in
a copy of the built GDS.  The cut is 0.29 um wide, one tap width, and every tap shape under
it is cut.  The contacts and li1 over the ring are left as drawn.

The guard-ring rule must report the ring open.  Run from the project's root after the GDS
is built; the copy's path may be given as the argument.
"""

import sys

import gdstk

WIDTH = 0.29

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_frontend.gds"
library = gdstk.read_gds(path)
cell = library.top_level()[0]
wells = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (64, 20)]
implant = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (94, 20)]
taps = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (65, 44)]
rings = [shape for shape in taps
         if not gdstk.boolean(shape, wells, "and")
         and sum(piece.area() for piece in gdstk.boolean(shape, implant, "and"))
         > 0.999 * shape.area()]
if len(rings) != 1:
    sys.exit(f"ring_open: {path} has {len(rings)} p+ tap shapes outside the n-well, not one")
(x0, y0), (x1, _) = rings[0].bounding_box()
# the bottom side's inner edge is the lowest vertex above its outer one
inner = min(y for _, y in rings[0].points if y > y0 + 1e-6)
middle = round((x0 + x1) / 2 / 0.005) * 0.005
cut = gdstk.rectangle((middle - WIDTH / 2, y0 - 0.01), (middle + WIDTH / 2, inner + 0.01))
for shape in taps:
    if gdstk.boolean(shape, cut, "and"):
        cell.remove(shape)
        for piece in gdstk.boolean(shape, cut, "not", layer=65, datatype=44):
            cell.add(piece)
library.write_gds(path)
print(f"ring_open: cut the p+ ring from x = {middle - WIDTH / 2:.3f} to "
      f"{middle + WIDTH / 2:.3f} um in {path}")
