"""Deliberate test bug: a met1 bar shorts PD to VRST in the built GDS.

LVS must fail on it.  Run from the project's root after the GDS is built.
"""

import sys

import gdstk

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_frontend.gds"
library = gdstk.read_gds(path)
cell = library.top_level()[0]
places = {label.text: label.origin for label in cell.labels if label.layer == 68}
for net in ("PD", "VRST"):
    if net not in places:
        sys.exit(f"short_pd_vrst: no met1 label {net} in {path}")
(x_pd, y_pd), (x_vrst, y_vrst) = places["PD"], places["VRST"]
half = 0.115
cell.add(gdstk.rectangle((x_vrst - half, min(y_vrst, y_pd)), (x_vrst + half, max(y_vrst, y_pd)),
                         layer=68, datatype=20))
cell.add(gdstk.rectangle((min(x_vrst, x_pd) - half, y_pd - half), (max(x_vrst, x_pd) + half, y_pd + half),
                         layer=68, datatype=20))
library.write_gds(path)
