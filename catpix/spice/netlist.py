"""Schematic netlist of the pixel front end."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2

from catpix.params import MIM, NFET, PFET, PHOTODIODE, DeviceSize, FrontEndParams

PORTS = ("VDD", "VSS", "VRST", "RST", "VREF", "VBP", "PD", "OUT")

# inner nets: load is the diode side of the mirror, stage1 the first-stage output,
# casc1 and casc2 the drains of M1 and M2 under their cascodes
TAIL = "tail"
LOAD = "load"
STAGE1 = "stage1"
STAGE2 = "stage2"
CASC1 = "casc1"
CASC2 = "casc2"


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float

    @property
    def line(self) -> str:
        return f"X{self.name} {self.top} {self.bottom} {MIM} w={self.w:g} l={self.l:g}"


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    @property
    def line(self) -> str:
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.w:g} l={self.l:g}")


def _repeat(prefix: str, size: DeviceSize, drain: str, gate: str, source: str, body: str,
            model: str) -> list[Instance]:
    count = size.instances
    if count == 1:
        return [Instance(prefix, drain, gate, source, body, model, size.finger_w, size.l)]
    return [Instance(f"{prefix}_{index}", drain, gate, source, body, model, size.finger_w, size.l)
            for index in range(1, count + 1)]


def pair_row(params: FrontEndParams) -> list[Instance]:
    """The input-pair row from left to right: dummy, A, B, B, A, dummy.

    A is M1 (gate VREF, drain on the diode side) and B is M2 (gate PD).  The
    fingers of a unit sit around their own drain, so every unit begins and ends
    on the tail, and so does the row.  More units repeat the pattern (ABBAABBA).
    """
    pair = params.comparator.input_pair
    fingers = pair.fingers
    drain1, drain2 = (CASC1, CASC2) if params.comparator.cascode else (LOAD, STAGE1)
    m1 = [Instance(f"M1_{index}", drain1, "VREF", TAIL, "VDD", PFET, pair.finger_w, pair.l)
          for index in range(1, pair.instances + 1)]
    m2 = [Instance(f"M2_{index}", drain2, "PD", TAIL, "VDD", PFET, pair.finger_w, pair.l)
          for index in range(1, pair.instances + 1)]
    units = {"A": iter([m1[i:i + fingers] for i in range(0, len(m1), fingers)]),
             "B": iter([m2[i:i + fingers] for i in range(0, len(m2), fingers)])}
    order: list[Instance] = []
    for letter in unit_order(params):
        order += next(units[letter])
    dummies = [Instance(f"MD_{index}", TAIL, "VDD", TAIL, "VDD", PFET, pair.finger_w, pair.l)
               for index in (1, 2)]
    return [dummies[0]] + order + [dummies[1]]


def unit_order(params: FrontEndParams) -> list[str]:
    """Units of the input pair from left to right, A for M1 and B for M2 (ABBA...)."""
    return [letter for index in range(params.comparator.input_pair.units)
            for letter in ("AB" if index % 2 == 0 else "BA")]


def cascode_row(params: FrontEndParams) -> list[Instance]:
    """The cascodes in the order of the input-pair units: M1C on M1's units, M2C on M2's."""
    cascode = params.comparator.cascode
    if cascode is None:
        return []
    count = {"A": 0, "B": 0}
    row: list[Instance] = []
    for letter in unit_order(params):
        count[letter] += 1
        for finger in range(cascode.fingers):
            index = (count[letter] - 1) * cascode.fingers + finger + 1
            if letter == "A":
                row.append(Instance(f"M1C_{index}", LOAD, "VSS", CASC1, "VDD", PFET,
                                    cascode.finger_w, cascode.l))
            else:
                row.append(Instance(f"M2C_{index}", STAGE1, "VSS", CASC2, "VDD", PFET,
                                    cascode.finger_w, cascode.l))
    return row


def capacitors(params: FrontEndParams) -> list[Capacitor | Instance]:
    capacitor = params.capacitor
    if capacitor is None:
        return []
    names = [f"C_{index}" if capacitor.units > 1 else "C" for index in range(1, capacitor.units + 1)]
    if capacitor.kind == "mim":
        return [Capacitor(name, "PD", "VSS", capacitor.w, capacitor.l) for name in names]
    return [Instance(name, "VSS", "PD", "VSS", "VSS", PFET, capacitor.w, capacitor.l)
            for name in names]


def pair_strips(params: FrontEndParams) -> list[str]:
    """The net of each source or drain strip of the input-pair row, left to right."""
    fingers = params.comparator.input_pair.fingers
    strips = [TAIL, TAIL]
    for position, device in enumerate(pair_row(params)[1:-1]):
        strips.append(device.drain if position % fingers % 2 == 0 else TAIL)
    strips.append(TAIL)
    return strips


def device_groups(params: FrontEndParams) -> dict[str, list[Instance]]:
    comparator = params.comparator
    return {
        "reset": _repeat("MR", params.reset, "VRST", "RST", "PD", "VSS", NFET),
        "pair": pair_row(params),
        "cascode": cascode_row(params),
        "capacitor": capacitors(params),
        "load": (_repeat("M3", comparator.load, LOAD, LOAD, "VSS", "VSS", NFET)
                 + _repeat("M4", comparator.load, STAGE1, LOAD, "VSS", "VSS", NFET)),
        "tail": _repeat("M5", comparator.tail, TAIL, "VBP", "VDD", "VDD", PFET),
        "decoupling": (_repeat("MDC", comparator.decoupling, "VDD", "VBP", "VDD", "VDD", PFET)
                       if comparator.decoupling else []),
        "second": (_repeat("M6", comparator.second_stage, STAGE2, STAGE1, "VSS", "VSS", NFET)
                   + _repeat("M7", comparator.second_load, STAGE2, "VBP", "VDD", "VDD", PFET)),
        "inverter": (_repeat("M8", comparator.inverter_n, "OUT", STAGE2, "VSS", "VSS", NFET)
                     + _repeat("M9", comparator.inverter_p, "OUT", STAGE2, "VDD", "VDD", PFET)),
    }


def devices(params: FrontEndParams) -> list[Instance]:
    """The transistor instances of the block; a MiM capacitor is not one."""
    return [device for group in device_groups(params).values() for device in group
            if isinstance(device, Instance)]


def render(params: FrontEndParams, source: str = "the default parameters") -> str:
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("catpix", "spice/templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("pixel_frontend.spice.j2")
    side = params.photodiode_side
    return template.render(
        source=source,
        photodiode=PHOTODIODE,
        diode_area=side * side,
        diode_perim=4 * side,
        groups=device_groups(params),
    )


def save(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def write(params: FrontEndParams, path: Path, source: str) -> None:
    save(render(params, source), path)
