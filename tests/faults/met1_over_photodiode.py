"""Deliberate test bug: a met1 strip across the photodiode in a copy of the built GDS.

The photodiode check must report it.  Give the copy's path as the argument.
"""

import sys

import gdstk

path = sys.argv[1]
library = gdstk.read_gds(path)
cell = library.top_level()[0]
diodes = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (81, 23)]
if len(diodes) != 1:
    sys.exit(f"met1_over_photodiode: {path} has {len(diodes)} photodiode markers, not one")
(x0, y0), (x1, y1) = diodes[0].bounding_box()
middle = round((y0 + y1) / 2, 3)
cell.add(gdstk.rectangle((x0 - 0.2, middle - 0.1), (x1 + 0.2, middle + 0.1), layer=68, datatype=20))
library.write_gds(path)
