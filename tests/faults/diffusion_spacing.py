"""Deliberate test bug: one diffusion shape is moved 0.1 um toward its nearest
neighbour in the built GDS, which puts the pair under the 0.27 um spacing rule.

DRC must fail on it.  Run from the project's root after the GDS is built.
"""

import sys

import gdstk

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_frontend.gds"
library = gdstk.read_gds(path)
cell = library.top_level()[0]
shapes = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (65, 20)]
if len(shapes) < 2:
    sys.exit(f"diffusion_spacing: fewer than two diffusion shapes in {path}")


def gap(first, second):
    (ax0, ay0), (ax1, ay1) = first.bounding_box()
    (bx0, by0), (bx1, by1) = second.bounding_box()
    if ay0 < by1 and by0 < ay1:
        return max(bx0 - ax1, ax0 - bx1), "x"
    if ax0 < bx1 and bx0 < ax1:
        return max(by0 - ay1, ay0 - by1), "y"
    return None, None


best = None
for i, first in enumerate(shapes):
    for second in shapes[i + 1:]:
        distance, axis = gap(first, second)
        if distance is not None and distance > 0 and (best is None or distance < best[0] - 1e-9):
            best = (distance, axis, first, second)
if best is None:
    sys.exit(f"diffusion_spacing: no two diffusion shapes face each other in {path}")
distance, axis, first, second = best
small, large = sorted((first, second), key=lambda shape: shape.area())
(sx0, sy0), _ = small.bounding_box()
(lx0, ly0), _ = large.bounding_box()
step = 0.1
if axis == "x":
    small.translate(step if lx0 > sx0 else -step, 0)
else:
    small.translate(0, step if ly0 > sy0 else -step)
library.write_gds(path)
print(f"diffusion_spacing: moved a diffusion {step} um along {axis}, gap {distance:.3f} -> {distance - step:.3f} um")
