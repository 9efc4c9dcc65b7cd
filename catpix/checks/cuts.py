"""Cuts of each connection between two layers of a GDS, found from the drawn shapes."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from catpix.layout import rules as r

# each cut layer with the layers it may join, below and above
CUTS = {
    "licon": (("diff", "tap", "poly"), "li1"),
    "mcon": (("li1",), "met1"),
    "via": (("met1",), "met2"),
    "via2": (("met2",), "met3"),
    # a via3 on a MiM capacitor's capm reaches its top plate, not the met3 under it
    "via3": (("capm", "met3"), "met4"),
}
CONDUCTORS = ("diff", "tap", "poly", "li1", "met1", "met2", "met3", "capm", "met4")
METALS = ("li1", "met1", "met2", "met3", "met4")


class CutError(ValueError):
    """The GDS cannot be read, or a cut joins no two shapes."""


@dataclass(frozen=True)
class Connection:
    """Every cut of one layer that joins one shape below to one shape above.  Diffusion
    is split by poly, so each side of a transistor is a shape of its own."""

    cut: str
    lower: str
    upper: str
    net: str | None
    cuts: tuple[tuple[float, float, float, float], ...]
    lower_index: int
    upper_index: int

    @property
    def count(self) -> int:
        return len(self.cuts)

    @property
    def place(self) -> tuple[float, float]:
        """Centre of the cuts' bounding box, in um."""
        x0 = min(cut[0] for cut in self.cuts)
        y0 = min(cut[1] for cut in self.cuts)
        x1 = max(cut[2] for cut in self.cuts)
        y1 = max(cut[3] for cut in self.cuts)
        return (round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))

    def describe(self) -> str:
        x, y = self.place
        return (f"{self.net or 'unnamed'}: {self.count} {self.cut} from {self.lower} to "
                f"{self.upper} at ({x:g}, {y:g}) um")


@dataclass
class Layout:
    """The connections of one cell, and its shapes merged layer by layer."""

    connections: list[Connection]
    shapes: dict[str, list[kdb.Polygon]]


def _region(cell: kdb.Cell, layout: kdb.Layout, name: str) -> kdb.Region:
    number, datatype = r.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _touching(shapes: list[kdb.Polygon], cut: kdb.Polygon) -> list[int]:
    """Indices of the shapes that overlap the cut with some area."""
    box = cut.bbox()
    found = []
    for index, shape in enumerate(shapes):
        if not shape.bbox().overlaps(box):
            continue
        if not (kdb.Region(shape) & kdb.Region(cut)).is_empty():
            found.append(index)
    return found


def read(path: str | Path, cell_name: str = "pixel_frontend") -> Layout:
    """Every connection of the cell at `path`, with the net that each one is on."""
    path = Path(path)
    if not path.is_file():
        raise CutError(f"GDS {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CutError(f"GDS {path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CutError(f"GDS {path} has no cell {cell_name}")
    dbu = layout.dbu

    regions = {name: _region(cell, layout, name) for name in (*CONDUCTORS, *CUTS)}
    # sources, drains and the photodiode are the diffusion outside the gates
    regions["diff"] = regions["diff"] - regions["poly"]
    # a cut drawn twice on one place is one cut
    for name in CUTS:
        regions[name] = regions[name].merged()
    shapes = {name: list(regions[name].merged().each()) for name in CONDUCTORS}
    if not any(shapes[name] for name in METALS):
        raise CutError(f"GDS {path}: cell {cell_name} has no metal or li1")

    # a union of shapes through the cuts
    parent: dict[tuple[str, int], tuple[str, int]] = {}

    def root(node: tuple[str, int]) -> tuple[str, int]:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    groups: dict[tuple[str, str, int, str, int], list[tuple[float, ...]]] = {}
    for cut_layer, (lowers, upper) in CUTS.items():
        for cut in regions[cut_layer].each():
            box = cut.bbox()
            where = (f"{cut_layer} cut at ({box.left * dbu:g}, {box.bottom * dbu:g}) um "
                     f"in {path}")
            above = _touching(shapes[upper], cut)
            if len(above) != 1:
                raise CutError(f"{where} lies on {len(above)} {upper} shapes")
            below = None
            for lower in lowers:
                found = _touching(shapes[lower], cut)
                if len(found) > 1:
                    raise CutError(f"{where} lies on {len(found)} {lower} shapes")
                if found:
                    below = (lower, found[0])
                    break
            if below is None:
                raise CutError(f"{where} lies on no {' or '.join(lowers)}")
            key = (cut_layer, below[0], below[1], upper, above[0])
            groups.setdefault(key, []).append(
                (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
            first, second = root(below), root((upper, above[0]))
            parent[first] = second

    # names from the labels on metal
    names: dict[tuple[str, int], str] = {}
    for name in METALS:
        label = f"{name}.label"
        if label not in r.LAYERS:
            continue
        index = layout.find_layer(*r.LAYERS[label])
        if index is None:
            continue
        for text in cell.begin_shapes_rec(index).each():
            if not text.shape().is_text():
                continue
            at = text.shape().text.trans.disp.to_p()
            at = text.trans() * at
            points = kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
            for shape_index, shape in enumerate(shapes[name]):
                if not (kdb.Region(shape) & points).is_empty():
                    node = root((name, shape_index))
                    net = text.shape().text.string
                    if names.get(node, net) != net:
                        raise CutError(f"GDS {path}: labels {names[node]} and {net} name one net")
                    names[node] = net
    nets = {node: names.get(root(node)) for node in parent}

    connections = [Connection(cut, lower, upper, nets[(lower, below)], tuple(sorted(boxes)),
                              below, above)
                   for (cut, lower, below, upper, above), boxes in sorted(groups.items())]
    return Layout(connections, shapes)


def plate_tie(layout: Layout) -> list[Connection]:
    """The connections down from each capacitor's bottom plate to the first li1.

    The bottom plate is every met3 shape under a capm shape; the connections are
    followed down through met2 and met1 to li1.
    """
    plates = {index for index, shape in enumerate(layout.shapes["met3"])
              if any(not (kdb.Region(shape) & kdb.Region(top)).is_empty()
                     for top in layout.shapes["capm"])}
    reached = {("met3", index) for index in plates}
    found: list[Connection] = []
    for cut, upper in (("via2", "met3"), ("via", "met2"), ("mcon", "met1")):
        for connection in layout.connections:
            if connection.cut == cut and (upper, connection.upper_index) in reached:
                found.append(connection)
                reached.add((connection.lower, connection.lower_index))
    return found


def guarded(layout: Layout, nets: tuple[str, ...] = ("PD", "VRST")) -> list[Connection]:
    """The connections that must hold at least two cuts: every one on the given nets,
    and the bottom plate's tie down to li1.

    A net without a connection, or a plate whose tie does not reach li1, is an error, since
    a count over connections that are not there would pass.
    """
    chosen = [connection for connection in layout.connections if connection.net in nets]
    for net in nets:
        if not any(connection.net == net for connection in chosen):
            raise CutError(f"no connection is on net {net}: its label is missing or the net "
                           f"has no cut")
    tie = plate_tie(layout)
    if layout.shapes["capm"] and not any(connection.cut == "mcon" for connection in tie):
        raise CutError("the capacitor's bottom plate has no tie down to li1")
    for connection in tie:
        if connection not in chosen:
            chosen.append(connection)
    return chosen


def too_few(connections: list[Connection], least: int = 2) -> list[Connection]:
    return [connection for connection in connections if connection.count < least]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m catpix.checks.cuts",
        description="Count the cuts of each connection in a GDS.")
    parser.add_argument("gds", help="the GDS, such as build/gds/pixel_frontend.gds")
    parser.add_argument("--cell", default="pixel_frontend")
    arguments = parser.parse_args(argv)
    try:
        layout = read(arguments.gds, arguments.cell)
        chosen = guarded(layout)
    except CutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{len(layout.connections)} connections, {len(chosen)} on PD, VRST and the plate's tie")
    for connection in chosen:
        flag = "" if connection.count >= 2 else "  too few"
        print(f"  {connection.describe()}{flag}")
    others = [connection for connection in too_few(layout.connections) if connection not in chosen]
    print(f"{len(others)} other connections of one cut")
    for connection in others:
        print(f"  {connection.describe()}")
    return 1 if too_few(chosen) else 0


if __name__ == "__main__":
    sys.exit(main())
