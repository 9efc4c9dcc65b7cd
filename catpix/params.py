"""Typed parameters of the pixel front end, with the kit's model bins enforced."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, fields, is_dataclass
from pathlib import Path
from typing import Any

# sky130 1.8 V devices: narrowest bin and channel-length range, in um
MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.15
MAX_LENGTH_UM = 20.0

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PHOTODIODE = "sky130_fd_pr__diode_pw2nd_05v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# capm.1: narrowest MiM capacitor plate, in um
MIM_MIN_SIDE_UM = 1.0
CAPACITOR_KINDS = ("mim", "pfet")


class ParameterError(ValueError):
    """A parameter is missing, mistyped or outside its allowed range."""


def _number(path: str, value: Any) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{path} must be finite, got {value!r}")
    return float(value)


def _count(path: str, value: Any) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{path} must be a whole number, got {value!r}")
    if value < 1:
        raise ParameterError(f"{path} must be at least 1, got {value}")
    return value


def _in_bins(path: str, w: Any, l: Any, fingers: int = 1) -> None:
    w = _number(f"{path}.w", w)
    l = _number(f"{path}.l", l)
    if w <= 0:
        raise ParameterError(f"{path}.w must be positive, got {w} um")
    if l <= 0:
        raise ParameterError(f"{path}.l must be positive, got {l} um")
    finger_w = w / fingers
    if finger_w < MIN_WIDTH_UM - 1e-9:
        what = f"{path}.w" if fingers == 1 else f"{path}.w / {path}.fingers"
        raise ParameterError(
            f"{what} = {finger_w:g} um is below the kit's narrowest bin, {MIN_WIDTH_UM} um")
    if l < MIN_LENGTH_UM - 1e-9:
        raise ParameterError(
            f"{path}.l = {l:g} um is below the kit's shortest bin, {MIN_LENGTH_UM} um")
    if l > MAX_LENGTH_UM + 1e-9:
        raise ParameterError(
            f"{path}.l = {l:g} um is above the kit's longest bin, {MAX_LENGTH_UM} um")


@dataclass(frozen=True)
class DeviceSize:
    """One unit of a device, repeated `units` times; each unit drawn as `fingers` fingers."""

    w: float
    l: float
    units: int = 1
    fingers: int = 1

    def __post_init__(self) -> None:
        self.check("device")

    def check(self, path: str) -> None:
        _count(f"{path}.units", self.units)
        fingers = _count(f"{path}.fingers", self.fingers)
        _in_bins(path, self.w, self.l, fingers)

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers

    @property
    def instances(self) -> int:
        return self.units * self.fingers

    @property
    def gate_area_um2(self) -> float:
        return self.w * self.l * self.units


@dataclass(frozen=True)
class Window:
    """Reset level and comparator threshold, in volts."""

    vrst: float = 0.5
    vref: float = 0.2

    def __post_init__(self) -> None:
        self.check("window")

    def check(self, path: str) -> None:
        vrst = _number(f"{path}.vrst", self.vrst)
        vref = _number(f"{path}.vref", self.vref)
        if vref <= 0:
            raise ParameterError(f"{path}.vref must be above 0 V, got {vref} V")
        if vrst <= vref:
            raise ParameterError(f"{path}.vrst ({vrst} V) must be above {path}.vref ({vref} V)")


@dataclass(frozen=True)
class ComparatorParams:
    """Two-stage comparator with a pfet input pair; mirrors count units of `bias`.

    `cascode` is one pfet per input-pair unit between the unit and its load, gate on
    VSS, or None for a pair that drives its loads directly.  `decoupling` is a pfet
    with its gate on VBP and its channel on VDD, or None.
    """

    input_pair: DeviceSize = DeviceSize(w=3.5, l=3.0, units=2, fingers=2)
    cascode: DeviceSize | None = DeviceSize(w=1.0, l=0.5, units=2)
    load: DeviceSize = DeviceSize(w=2.0, l=8.0)
    tail: DeviceSize = DeviceSize(w=0.42, l=4.0, units=10)
    second_stage: DeviceSize = DeviceSize(w=0.42, l=1.68)
    second_load: DeviceSize = DeviceSize(w=0.42, l=4.0, units=5)
    inverter_n: DeviceSize = DeviceSize(w=0.42, l=0.15)
    inverter_p: DeviceSize = DeviceSize(w=0.42, l=0.15)
    bias: DeviceSize = DeviceSize(w=0.42, l=4.0, units=2)
    decoupling: DeviceSize | None = DeviceSize(w=2.0, l=4.0)
    bias_current_na: float = 80.0

    def __post_init__(self) -> None:
        self.check("comparator")

    def check(self, path: str) -> None:
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, DeviceSize):
                value.check(f"{path}.{item.name}")
        pair = self.input_pair
        if self.cascode is not None:
            if not isinstance(self.cascode, DeviceSize):
                raise ParameterError(f"{path}.cascode must be a device size, got {self.cascode!r}")
            if self.cascode.units != pair.units:
                raise ParameterError(
                    f"{path}.cascode.units must equal {path}.input_pair.units, one cascode "
                    f"for each input unit, got {self.cascode.units} and {pair.units}")
        if pair.units % 2:
            raise ParameterError(
                f"{path}.input_pair.units must be even for a common-centroid row, got {pair.units}")
        if pair.fingers % 2:
            raise ParameterError(
                f"{path}.input_pair.fingers must be even so that each unit starts and ends "
                f"on the tail, got {pair.fingers}")
        current = _number(f"{path}.bias_current_na", self.bias_current_na)
        if current <= 0:
            raise ParameterError(f"{path}.bias_current_na must be positive, got {current} nA")
        unit = (self.bias.w, self.bias.l, self.bias.fingers)
        for name in ("tail", "second_load"):
            size = getattr(self, name)
            if (size.w, size.l, size.fingers) != unit:
                raise ParameterError(
                    f"{path}.{name} must count units of {path}.bias ({self.bias.w:g} / "
                    f"{self.bias.l:g} um in {self.bias.fingers} finger(s)), got {size.w:g} / "
                    f"{size.l:g} um in {size.fingers}")

    @property
    def tail_current_na(self) -> float:
        return self.bias_current_na * self.tail.units / self.bias.units

    @property
    def second_stage_current_na(self) -> float:
        return self.bias_current_na * self.second_load.units / self.bias.units


@dataclass(frozen=True)
class Capacitor:
    """Capacitor from PD to VSS, in `units` equal instances of w x l um.

    kind "mim" is a MiM capacitor stacked over the comparator, top plate on PD.  kind
    "pfet" is a pfet_01v8 in an n-well of its own, with gate on PD and source, drain and
    well on VSS, so that the gate sits in accumulation.
    """

    kind: str = "mim"
    w: float = 5.0
    l: float = 5.0
    units: int = 2

    def __post_init__(self) -> None:
        self.check("capacitor")

    def check(self, path: str) -> None:
        if self.kind not in CAPACITOR_KINDS:
            raise ParameterError(
                f"{path}.kind must be one of {', '.join(CAPACITOR_KINDS)}, got {self.kind!r}")
        _count(f"{path}.units", self.units)
        if self.kind == "pfet":
            _in_bins(path, self.w, self.l)
            return
        for name in ("w", "l"):
            side = _number(f"{path}.{name}", getattr(self, name))
            if side < MIM_MIN_SIDE_UM - 1e-9:
                raise ParameterError(
                    f"{path}.{name} = {side:g} um is below the narrowest MiM plate, "
                    f"{MIM_MIN_SIDE_UM} um")


@dataclass(frozen=True)
class FrontEndParams:
    """Photodiode, reset switch, optional PD capacitor and comparator of one pixel."""

    photodiode_side: float = 6.0
    reset: DeviceSize = DeviceSize(w=0.42, l=0.15)
    window: Window = field(default_factory=Window)
    capacitor: Capacitor | None = Capacitor()
    comparator: ComparatorParams = field(default_factory=ComparatorParams)

    def __post_init__(self) -> None:
        self.check("frontend")

    def check(self, path: str) -> None:
        side = _number(f"{path}.photodiode_side", self.photodiode_side)
        if side < 1.0:
            raise ParameterError(f"{path}.photodiode_side = {side:g} um is below 1 um")
        self.reset.check(f"{path}.reset")
        self.window.check(f"{path}.window")
        if self.capacitor is not None:
            if not isinstance(self.capacitor, Capacitor):
                raise ParameterError(f"{path}.capacitor must be a capacitor, got {self.capacitor!r}")
            self.capacitor.check(f"{path}.capacitor")
        self.comparator.check(f"{path}.comparator")


ABSOLUTE_ZERO_C = -273.15
# resistor and capacitor sections of a corner, as the kit names them in its combined library
PASSIVE_SECTIONS = ("typical", "high", "low")


@dataclass(frozen=True)
class Corner:
    """A process section with its supply in volts, its temperature in degrees C and the
    section of its resistors and capacitors (typical, high or low)."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def __post_init__(self) -> None:
        for key in ("res", "cap"):
            value = getattr(self, key)
            if value not in PASSIVE_SECTIONS:
                raise ParameterError(f"corner {self.name} has {key} = {value!r}; it must be "
                                     f"one of {', '.join(PASSIVE_SECTIONS)}")
        if not _finite(self.vdd) or self.vdd <= 0:
            raise ParameterError(f"corner {self.name} has vdd = {self.vdd!r}; "
                                 f"it must be a finite number of volts above 0")
        if not _finite(self.temp) or self.temp <= ABSOLUTE_ZERO_C:
            raise ParameterError(f"corner {self.name} has temp = {self.temp!r}; it must be a "
                                 f"finite number of degrees C above {ABSOLUTE_ZERO_C:g}")
        object.__setattr__(self, "vdd", float(self.vdd))
        object.__setattr__(self, "temp", float(self.temp))


def _finite(value: Any) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _build(cls: type, table: Any, path: str) -> Any:
    """Build dataclass `cls` from a TOML table in which every field is given."""
    if not isinstance(table, dict):
        raise ParameterError(f"{path} must be a table, got {table!r}")
    known = {item.name: item for item in fields(cls)}
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise ParameterError(f"{path} has unknown parameter(s): {', '.join(unknown)}")
    values: dict[str, Any] = {}
    for name in known:
        if name not in table:
            # an optional part is left out by leaving out its table
            if (cls, name) in _OPTIONAL:
                values[name] = None
                continue
            raise ParameterError(f"{path}.{name} is missing")
        nested = _NESTED.get((cls, name))
        values[name] = _build(nested, table[name], f"{path}.{name}") if nested else table[name]
    try:
        return cls(**values)
    except ParameterError:
        # the constructor names its parts generically; check again with the full path
        probe = object.__new__(cls)
        for name, value in values.items():
            object.__setattr__(probe, name, value)
        probe.check(path)
        raise


_NESTED = {
    (ComparatorParams, "input_pair"): DeviceSize,
    (ComparatorParams, "cascode"): DeviceSize,
    (ComparatorParams, "load"): DeviceSize,
    (ComparatorParams, "tail"): DeviceSize,
    (ComparatorParams, "second_stage"): DeviceSize,
    (ComparatorParams, "second_load"): DeviceSize,
    (ComparatorParams, "inverter_n"): DeviceSize,
    (ComparatorParams, "inverter_p"): DeviceSize,
    (ComparatorParams, "bias"): DeviceSize,
    (ComparatorParams, "decoupling"): DeviceSize,
    (FrontEndParams, "reset"): DeviceSize,
    (FrontEndParams, "window"): Window,
    (FrontEndParams, "capacitor"): Capacitor,
    (FrontEndParams, "comparator"): ComparatorParams,
}

_OPTIONAL = {(ComparatorParams, "cascode"), (ComparatorParams, "decoupling"),
             (FrontEndParams, "capacitor")}


def load(path: str | Path) -> FrontEndParams:
    """Read a complete FrontEndParams from a TOML file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"parameter file {path} is not valid TOML: {error}") from None
    if set(table) != {"frontend"}:
        raise ParameterError(f"parameter file {path} must hold exactly one table, [frontend]")
    return _build(FrontEndParams, table["frontend"], "frontend")


def dump(params: Any, path: str = "frontend") -> str:
    """TOML text that `load` reads back into `params`."""
    lines: list[str] = []
    scalars = [item for item in fields(params) if not is_dataclass(getattr(params, item.name))
               and getattr(params, item.name) is not None]
    tables = [item for item in fields(params) if is_dataclass(getattr(params, item.name))]
    lines.append(f"[{path}]")
    for item in scalars:
        lines.append(f"{item.name} = {getattr(params, item.name)!r}")
    for item in tables:
        lines.append("")
        lines.append(dump(getattr(params, item.name), f"{path}.{item.name}"))
    return "\n".join(lines)
