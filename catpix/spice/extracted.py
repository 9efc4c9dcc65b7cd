"""Devices, nets and coupling capacitance of a netlist that Magic extracted."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fapn]?)$")


class ExtractionError(ValueError):
    """An extracted netlist cannot be read, or lacks a net that is asked for."""


def net(node: str) -> str:
    """The net that a node of Magic's resistance network belongs to (PD__label2xt1 is PD)."""
    return node.split("__", 1)[0]


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple[str, ...]
    model: str


def _femtofarads(text: str, where: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise ExtractionError(f"{where}: capacitance {text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2)] * 1e15
    if not math.isfinite(value) or value < 0:
        raise ExtractionError(f"{where}: capacitance {text!r} is not finite and positive")
    return value


class Extraction:
    """An extracted netlist, with capacitance summed over the pieces of each net, in fF."""

    def __init__(self, path: str | Path) -> None:
        path = Path(path)
        if not path.is_file():
            raise ExtractionError(f"extracted netlist {path} does not exist")
        self.path = path
        self.totals: dict[frozenset[str], float] = {}
        self.nets: set[str] = set()
        self.devices: list[Device] = []
        inside = False
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.split()
            where = f"{path}:{number}"
            if not words or words[0].startswith("*"):
                continue
            card = words[0].lower()
            if card == ".subckt":
                inside = True
                self.nets.update(net(word) for word in words[2:])
            elif card == ".ends":
                inside = False
            elif not inside:
                raise ExtractionError(f"{where}: line outside the subcircuit: {line.strip()}")
            elif card[0] == "c" and len(words) == 4:
                first, second = net(words[1]), net(words[2])
                self.nets.update((first, second))
                value = _femtofarads(words[3], where)
                if first != second:
                    pair = frozenset((first, second))
                    self.totals[pair] = self.totals.get(pair, 0.0) + value
            elif card[0] == "r" and len(words) == 4:
                self.nets.update((net(words[1]), net(words[2])))
            elif card[0] == "x" and len(words) >= 3:
                positional = [word for word in words[1:] if "=" not in word]
                nets = tuple(net(word) for word in positional[:-1])
                self.nets.update(nets)
                self.devices.append(Device(words[0], nets, positional[-1]))
            else:
                raise ExtractionError(f"{where}: unparsed line: {line.strip()}")
        if not self.nets:
            raise ExtractionError(f"{path} holds no subcircuit")

    def _known(self, *names: str) -> None:
        for name in names:
            if name not in self.nets:
                raise ExtractionError(f"net {name} is not in {self.path}")

    def coupling(self, first: str, second: str) -> float:
        """Capacitance between two nets, in fF."""
        self._known(first, second)
        if first == second:
            raise ExtractionError(f"the coupling of net {first} to itself was asked for")
        # a sum of pieces is rounded to 1e-9 fF, far below any extracted value, so that a
        # total exactly at a bound is not pushed past it by rounding
        return round(self.totals.get(frozenset((first, second)), 0.0), 9)

    def wiring(self, name: str) -> float:
        """Capacitance between a net and every other net, in fF."""
        self._known(name)
        return round(sum(value for pair, value in self.totals.items() if name in pair), 9)
