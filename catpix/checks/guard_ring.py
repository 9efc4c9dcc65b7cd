"""Tap rings of a GDS: every device region lies in the hole of a closed tap ring of its
own kind, and the ring is tied to the supply that the kind asks for."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from catpix.layout import rules as r

# a GDSII stream opens with its HEADER record: six bytes long, type 0x00, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"

CONDUCTORS = ("tap", "poly", "li1", "met1", "met2", "met3", "capm", "met4")
CUTS = {
    "licon": ("li1",),
    "mcon": ("li1", "met1"),
    "via": ("met1", "met2"),
    "via2": ("met2", "met3"),
}
# texts on each label or pin layer name the metal under them
TEXTS = {"met1.label": "met1", "met1.pin": "met1", "met2.label": "met2", "met2.pin": "met2"}

Box = tuple[float, float, float, float]


class RingError(ValueError):
    """The GDS cannot be read, or it holds nothing that the ring rule can judge."""


@dataclass(frozen=True)
class Kind:
    name: str
    implant: str
    net: str


PFETS = Kind("pfets", "nsdm", "VDD")
CAPACITOR = Kind("capacitor pfets", "nsdm", "VSS")
NFETS = Kind("nfets", "psdm", "VSS")
PHOTODIODE = Kind("photodiode", "psdm", "VSS")
ORDER = {"pfets": 0, "capacitor pfets": 1, "nfets": 2, "photodiode": 3}


@dataclass(frozen=True)
class Region:
    """One line of the rule: devices of one kind that share a ring, or share the lack of one."""

    kind: str
    box: Box
    ring: Box | str
    net: str
    problem: str | None

    @property
    def passed(self) -> bool:
        return self.problem is None

    def line(self) -> str:
        ring = self.ring if isinstance(self.ring, str) else _text(self.ring)
        verdict = "pass" if self.passed else f"FAIL: {self.problem}"
        return (f"{self.kind:<16} {_text(self.box):<32} ring {ring:<34} net {self.net:<8} "
                f"{verdict}")


def _text(box: Box) -> str:
    x0, y0, x1, y1 = (f"{round(value, 3):g}" for value in box)
    return f"({x0}, {y0})-({x1}, {y1})"


def summary(regions: list[Region]) -> str:
    failed = sum(not region.passed for region in regions)
    failures = "failure" if failed == 1 else "failures"
    total = "region" if len(regions) == 1 else "regions"
    return f"{failed} {failures} in {len(regions)} {total}"


def _holes(polygon: kdb.Polygon) -> list[kdb.Polygon]:
    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def _inside(region: kdb.Region, outline: kdb.Polygon) -> bool:
    # a region that touches the outline from within is inside it
    return (region - kdb.Region(outline)).is_empty()


def _innermost(region: kdb.Region, rings: list[kdb.Polygon]) -> tuple[int, int] | None:
    """The ring and hole, the smallest hole that holds the whole region, if any."""
    best = None
    for index, ring in enumerate(rings):
        for number, hole in enumerate(_holes(ring)):
            if _inside(region, hole) and (best is None or hole.area() < best[0]):
                best = (hole.area(), index, number)
    return None if best is None else best[1:]


def _closed(region: kdb.Region) -> list[kdb.Polygon]:
    # shapes that meet at a corner only stay apart, so that no ring is closed by a point
    return list(region.merged(True, 0).each())


def _encloses(region: kdb.Region, rings: list[kdb.Polygon]) -> bool:
    return _innermost(region, rings) is not None


def _overlaps(region: kdb.Region, rings: list[kdb.Polygon]) -> bool:
    return not (region & kdb.Region(rings)).is_empty()


def _around(region: kdb.Region, rings: list[kdb.Polygon]) -> bool:
    """Whether a ring without a hole for the region still spans it, as an opened ring does."""
    box = region.bbox()
    return any(ring.bbox().contains(box.p1) and ring.bbox().contains(box.p2) for ring in rings)


class _Layout:
    """The cell's shapes flattened, merged layer by layer, and its nets."""

    def __init__(self, path: Path, cell_name: str):
        if not path.is_file():
            raise RingError(f"GDS {path} does not exist")
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise RingError(f"{path} is not a GDS file: it does not open with a GDSII header")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RingError(f"GDS {path} cannot be read: {error}") from None
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise RingError(f"GDS {path} has no cell {cell_name}")
        # nets are probed in the top cell only, so the copy in memory is made flat
        cell.flatten(True)
        self.cell = cell
        self.dbu = self.layout.dbu
        self.shapes = {name: self._flat(name).merged() for name in r.LAYERS
                       if not name.endswith((".label", ".pin"))}
        self._connect()

    def _index(self, name: str) -> int | None:
        return self.layout.find_layer(*r.LAYERS[name])

    def _flat(self, name: str) -> kdb.Region:
        index = self._index(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index))

    def _connect(self) -> None:
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.cell, []))
        names = (*CONDUCTORS, *CUTS, "diff", "via3", "nsdm", "psdm")
        layers = {}
        for name in names:
            index = self._index(name)
            layers[name] = (l2n.make_layer(index, name) if index is not None
                            else l2n.make_layer(name))

        # devices, so that no channel joins a source to its drain
        diff, poly = layers["diff"], layers["poly"]
        for implant, model in (("psdm", "PMOS"), ("nsdm", "NMOS")):
            sides = (diff - poly) & layers[implant]
            gates = diff & poly & layers[implant]
            l2n.register(sides, f"{model.lower()}_sides")
            l2n.register(gates, f"{model.lower()}_gates")
            l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(model),
                                {"SD": sides, "G": gates, "P": poly})
            layers[f"{implant}_sides"] = sides

        # contacts and vias
        for name in CONDUCTORS:
            l2n.connect(layers[name])
        for lower in ("psdm_sides", "nsdm_sides", "tap", "poly"):
            l2n.connect(layers[lower])
            l2n.connect(layers[lower], layers["licon"])
        for cut, joined in CUTS.items():
            l2n.connect(layers[cut])
            for name in joined:
                l2n.connect(layers[cut], layers[name])
        # a via3 on a MiM capacitor's capm reaches its top plate, not the met3 under it
        via3 = layers["via3"]
        on_plate = via3 & layers["capm"]
        on_met3 = via3 - layers["capm"]
        l2n.register(on_plate, "via3_capm")
        l2n.register(on_met3, "via3_met3")
        for cut, lower in ((on_plate, "capm"), (on_met3, "met3")):
            l2n.connect(cut)
            l2n.connect(cut, layers[lower])
            l2n.connect(cut, layers["met4"])
        l2n.extract_netlist()
        self.l2n = l2n
        self.layers = layers
        self.circuit = l2n.netlist().circuit_by_name(self.cell.name)
        if self.circuit is None:
            raise RingError(f"the nets of cell {self.cell.name} could not be extracted")

        # names from the texts on metal
        self.labels: dict[int, set[str]] = {}
        for text_layer, metal in TEXTS.items():
            index = self._index(text_layer)
            if index is None:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    at = (shapes.trans() * shape.text.trans).disp.to_p()
                    net = l2n.probe_net(layers[metal], at)
                    if net is not None:
                        self.labels.setdefault(net.cluster_id, set()).add(shape.text.string)
                shapes.next()

    def ring_net(self, ring: kdb.Polygon) -> tuple[str, str | None]:
        """The net that a ring reaches, and what is wrong with it as a net."""
        piece = ring.decompose_convex()[0]
        points = list(piece.each_point())
        x = round(sum(point.x for point in points) / len(points))
        y = round(sum(point.y for point in points) / len(points))
        net = self.l2n.probe_net(self.layers["tap"], kdb.Point(x, y))
        labels = sorted(self.labels.get(net.cluster_id, ())) if net is not None else []
        if not labels:
            return "none", "ring reaches no labelled net"
        if len(labels) > 1:
            return ("+".join(labels),
                    f"ring's net carries the labels {' and '.join(labels)} (a short)")
        return labels[0], None

    def box(self, box: kdb.Box) -> Box:
        return (box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu,
                box.top * self.dbu)

    def capacitor_wells(self, wells: list[kdb.Polygon]) -> set[int]:
        """Wells whose every pfet is a MOS capacitor with source and drain on VSS.

        A well of decoupling capacitors on VDD is an ordinary pfet well.
        """
        found: dict[int, list[bool]] = {}
        for device in self.circuit.each_device():
            if device.device_class().name != "PMOS":
                continue
            place = device.trans.disp
            point = kdb.Point(round(place.x / self.dbu), round(place.y / self.dbu))
            for index, well in enumerate(wells):
                if well.inside(point):
                    source = device.net_for_terminal("S")
                    drain = device.net_for_terminal("D")
                    found.setdefault(index, []).append(
                        source is not None and drain is not None
                        and source.cluster_id == drain.cluster_id
                        and self.labels.get(source.cluster_id) == {"VSS"})
                    break
        return {index for index, capacitors in found.items() if all(capacitors)}


def check(path: str | Path, cell_name: str = "pixel_frontend") -> list[Region]:
    """One region for each group of devices that share a ring, or each that has none."""
    path = Path(path)
    layout = _Layout(path, cell_name)
    shapes = layout.shapes
    wells = list(shapes["nwell"].each())
    diodes = list(shapes["diode"].each())
    tap = shapes["tap"]
    n_tap = tap & shapes["nsdm"]
    p_tap = tap & shapes["psdm"]
    p_rings = _closed(p_tap - shapes["nwell"])
    n_rings = [_closed(n_tap & kdb.Region(well)) for well in wells]
    n_tap, p_tap = _closed(n_tap), _closed(p_tap)
    capacitors = layout.capacitor_wells(wells)

    # device regions: (kind, well, region), and those that no kind fits
    devices: list[tuple[Kind, int | None, kdb.Region]] = []
    odd: list[tuple[str, kdb.Region, str]] = []
    for diode in diodes:
        devices.append((PHOTODIODE, None, kdb.Region(diode)))
    outside_diodes = shapes["diff"] - shapes["diode"]
    for piece in outside_diodes.merged().each():
        region = kdb.Region(piece)
        p_type = (region - shapes["psdm"]).is_empty()
        n_type = (region - shapes["nsdm"]).is_empty()
        if p_type == n_type:
            odd.append(("diffusion", region, "diffusion is not under exactly one of nsdm and psdm"))
        elif p_type:
            well = next((index for index, outline in enumerate(wells) if _inside(region, outline)),
                        None)
            if well is None:
                odd.append(("pfets", region, "pfet diffusion is not inside an n-well"))
            else:
                devices.append((CAPACITOR if well in capacitors else PFETS, well, region))
        elif not region.interacting(shapes["nwell"]).is_empty():
            odd.append(("nfets", region, "nfet diffusion lies in an n-well"))
        else:
            devices.append((NFETS, None, region))
    if not devices and not odd:
        raise RingError(f"GDS {path}: cell {cell_name} has no device region (no diffusion "
                        f"and no photodiode marker)")

    # each device to the innermost closed ring of its kind
    groups: dict[tuple, list[kdb.Region]] = {}
    for number, (kind, well, region) in enumerate(devices):
        rings = n_rings[well] if kind.implant == "nsdm" else p_rings
        hole = _innermost(region, rings)
        if hole is not None:
            key = (kind, well, *hole)
        elif kind in (PFETS, CAPACITOR):
            key = (kind, well, None, None)
        else:
            key = (kind, None, None, number)
        groups.setdefault(key, []).append(region)

    found = []
    for key, regions in groups.items():
        kind, well, ring = key[:3]
        joined = kdb.Region()
        for region in regions:
            joined += region
        box = layout.box(joined.bbox())
        if ring is not None:
            outline = (n_rings[well] if kind.implant == "nsdm" else p_rings)[ring]
            net, problem = layout.ring_net(outline)
            if problem is None and net != kind.net:
                problem = f"ring on {net}, must be on {kind.net}"
            found.append(Region(kind.name, box, layout.box(outline.bbox()), net, problem))
            continue
        ring_text, problem = _missing(kind, joined, well, n_tap, p_tap, p_rings, n_rings)
        found.append(Region(kind.name, box, ring_text, "-", problem))
    for name, region, problem in odd:
        found.append(Region(name, layout.box(region.bbox()), "-", "-", problem))
    found.sort(key=lambda region: (ORDER.get(region.kind, len(ORDER)), region.box))
    return found


def _missing(kind: Kind, region: kdb.Region, well: int | None, n_tap: list[kdb.Polygon],
             p_tap: list[kdb.Polygon], p_rings: list[kdb.Polygon],
             n_rings: list[list[kdb.Polygon]]) -> tuple[str, str]:
    """The ring column and the fault of a region that no closed ring of its kind holds."""
    if kind.implant == "nsdm":
        if _encloses(region, n_tap):
            return "none", "the n+ tap ring around it is not inside its own n-well"
        if _overlaps(region, n_rings[well]):
            return "none", "lies over its n+ tap ring"
        if _around(region, n_rings[well]):
            return "open", "n+ tap ring open"
        if _encloses(region, p_tap):
            return "none", "no n+ tap ring, only a p+ one"
        return "none", "no n+ tap ring"
    if _encloses(region, p_tap):
        return "none", "the p+ tap ring around it runs into an n-well"
    if _overlaps(region, p_rings):
        return "none", "lies over its p+ tap ring"
    if _around(region, p_rings):
        return "open", "p+ tap ring open"
    if _encloses(region, n_tap):
        return "none", "no p+ tap ring, only an n+ one"
    return "none", "no p+ tap ring"
