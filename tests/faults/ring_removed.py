"""Deliberate test bug: the n+ tap ring of the n-well is deleted from a copy of the built
GDS.  Only its tap shapes go; the contacts, li1 and nsdm drawn over it stay.

The guard-ring rule must report the pfets without a ring.  Run from the project's root
after the GDS is built; the copy's path may be given as the argument.
"""

import sys

import gdstk

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_frontend.gds"
library = gdstk.read_gds(path)
cell = library.top_level()[0]
wells = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (64, 20)]
implant = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (93, 44)]
taps = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (65, 44)]


def covered(shape, others):
    return sum(piece.area() for piece in gdstk.boolean(shape, others, "and")) > 0.999 * shape.area()


rings = [shape for shape in taps if covered(shape, wells) and covered(shape, implant)]
if not rings:
    sys.exit(f"ring_removed: no n+ tap inside an n-well in {path}")
for shape in rings:
    cell.remove(shape)
library.write_gds(path)
print(f"ring_removed: deleted {len(rings)} n+ tap shape(s) from {path}")
