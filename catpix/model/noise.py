"""Temporal noise of the PWM pixel after Noise in a CMOS digital pixel sensor, sections 3.1 and 4.

The equations are held as sympy expressions keyed by the reference's equation numbers, and every
numeric function is generated from them with lambdify.  All values are in SI units.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import sympy

# CODATA 2018, exact
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class ModelError(ValueError):
    """An input of the noise or offset model is missing, garbled or out of range."""


q, k, T = sympy.symbols("q k T", positive=True)
C_PD = sympy.Symbol("C_PD", positive=True)
Vrst, Vref = sympy.symbols("Vrst Vref", real=True)
I_ph = sympy.Symbol("I_ph", positive=True)
I_dk = sympy.Symbol("I_dk", nonnegative=True)
t_int, t_int_max = sympy.symbols("t_int t_int_max", positive=True)
v_ph, v_dk, v_rst, v_FPN = sympy.symbols("v_ph v_dk v_rst v_FPN", nonnegative=True)

# as written in the reference
EQUATIONS = {
    2: (Vrst - Vref) * C_PD / I_ph,
    4: sympy.sqrt(q * I_ph * t_int) / C_PD,
    5: sympy.sqrt(q * I_dk * t_int) / C_PD,
    6: sympy.sqrt(q * (I_ph + I_dk) * t_int) / C_PD,
    13: sympy.sqrt(k * T / C_PD),
    20: sympy.sqrt(v_ph**2 + v_dk**2 + v_rst**2 + v_FPN**2),
}

# derived from them
for number, source in ((8, 4), (9, 5), (10, 6)):
    EQUATIONS[number] = EQUATIONS[source].subs(t_int, EQUATIONS[2])
for number, source in ((11, 4), (12, 5)):
    EQUATIONS[number] = EQUATIONS[source].subs(t_int, t_int_max)
EQUATIONS = dict(sorted(EQUATIONS.items()))


def _check_equation_10(derived: sympy.Expr) -> None:
    written = sympy.sqrt(q * (Vrst - Vref) / C_PD * (1 + I_dk / I_ph))
    if sympy.simplify(derived**2 - written**2) != 0:
        raise RuntimeError(f"equation (10) derived as {derived} differs from the reference's {written}")


_check_equation_10(EQUATIONS[10])

_integration_time = sympy.lambdify((C_PD, Vrst, Vref, I_ph), EQUATIONS[2], "math")
_photocurrent = sympy.lambdify((q, C_PD, Vrst, Vref), EQUATIONS[8], "math")
_photocurrent_capped = sympy.lambdify((q, C_PD, I_ph, t_int_max), EQUATIONS[11], "math")
_dark = sympy.lambdify((q, C_PD, Vrst, Vref, I_ph, I_dk), EQUATIONS[9], "math")
_dark_capped = sympy.lambdify((q, C_PD, I_dk, t_int_max), EQUATIONS[12], "math")
_shot = sympy.lambdify((q, C_PD, Vrst, Vref, I_ph, I_dk), EQUATIONS[10], "math")
_reset = sympy.lambdify((k, T, C_PD), EQUATIONS[13], "math")
_total = sympy.lambdify((v_ph, v_dk, v_rst, v_FPN), EQUATIONS[20], "math")


# input checks
def _number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name: str, value) -> float:
    value = _number(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, got {value!r}")
    return value


def _not_negative(name: str, value) -> float:
    value = _number(name, value)
    if value < 0:
        raise ModelError(f"{name} must not be negative, got {value!r}")
    return value


def _window(vrst, vref) -> tuple[float, float]:
    vrst = _number("Vrst", vrst)
    vref = _number("Vref", vref)
    if vrst <= vref:
        raise ModelError(f"Vrst must be above Vref ({vref!r} V), got {vrst!r} V")
    return vrst, vref


def _reachable(vrst: float, vref: float, vos) -> float:
    vos = _number("Vos", vos)
    if vrst + vos <= vref:
        raise ModelError(f"Vos must keep Vrst + Vos above Vref ({vref!r} V), "
                         f"got {vos!r} V with Vrst {vrst!r} V")
    return vos


def _cap(t_int_max) -> float | None:
    return None if t_int_max is None else _positive("t_int_max", t_int_max)


def _capped(c_pd: float, vrst: float, vref: float, i_ph: float, t_int_max: float | None) -> bool:
    return t_int_max is not None and _integration_time(c_pd, vrst, vref, i_ph) > t_int_max


def capped(c_pd, vrst, vref, i_ph, t_int_max=None) -> bool:
    """Whether t_int passes t_int_max, so that (11) and (12) hold in place of (8) and (9)."""
    return _capped(*_shot_inputs(c_pd, vrst, vref, i_ph, t_int_max))


def _shot_inputs(c_pd, vrst, vref, i_ph, t_int_max) -> tuple:
    c_pd = _positive("C_PD", c_pd)
    vrst, vref = _window(vrst, vref)
    i_ph = _positive("I_ph", i_ph)
    return c_pd, vrst, vref, i_ph, _cap(t_int_max)


# noise terms
def integration_time(c_pd, vrst, vref, i_ph) -> float:
    """Seconds from the end of reset until PD reaches Vref, equation (2)."""
    c_pd = _positive("C_PD", c_pd)
    vrst, vref = _window(vrst, vref)
    i_ph = _positive("I_ph", i_ph)
    return _integration_time(c_pd, vrst, vref, i_ph)


def photocurrent_noise(c_pd, vrst, vref, i_ph, t_int_max=None) -> float:
    """Photocurrent shot noise in V rms, equation (8), or (11) once t_int passes t_int_max."""
    c_pd, vrst, vref, i_ph, t_int_max = _shot_inputs(c_pd, vrst, vref, i_ph, t_int_max)
    if _capped(c_pd, vrst, vref, i_ph, t_int_max):
        return _photocurrent_capped(CHARGE, c_pd, i_ph, t_int_max)
    return _photocurrent(CHARGE, c_pd, vrst, vref)


def dark_noise(c_pd, vrst, vref, i_ph, i_dk, t_int_max=None) -> float:
    """Dark-current shot noise in V rms, equation (9), or (12) once t_int passes t_int_max."""
    c_pd, vrst, vref, i_ph, t_int_max = _shot_inputs(c_pd, vrst, vref, i_ph, t_int_max)
    i_dk = _not_negative("I_dk", i_dk)
    if _capped(c_pd, vrst, vref, i_ph, t_int_max):
        return _dark_capped(CHARGE, c_pd, i_dk, t_int_max)
    return _dark(CHARGE, c_pd, vrst, vref, i_ph, i_dk)


def shot_noise(c_pd, vrst, vref, i_ph, i_dk, t_int_max=None) -> float:
    """Total shot noise in V rms, equation (10), or (11) and (12) added in power past t_int_max."""
    c_pd, vrst, vref, i_ph, t_int_max = _shot_inputs(c_pd, vrst, vref, i_ph, t_int_max)
    i_dk = _not_negative("I_dk", i_dk)
    if _capped(c_pd, vrst, vref, i_ph, t_int_max):
        return math.hypot(_photocurrent_capped(CHARGE, c_pd, i_ph, t_int_max),
                          _dark_capped(CHARGE, c_pd, i_dk, t_int_max))
    return _shot(CHARGE, c_pd, vrst, vref, i_ph, i_dk)


def reset_noise(c_pd, temperature) -> float:
    """kT/C noise in V rms, equation (13); temperature in K."""
    c_pd = _positive("C_PD", c_pd)
    temperature = _positive("T", temperature)
    return _reset(BOLTZMANN, temperature, c_pd)


def combined(photocurrent, dark, reset, fpn=0.0) -> float:
    """Terms of equation (20), each in V rms, added in power."""
    return _total(_not_negative("v_ph", photocurrent), _not_negative("v_dk", dark),
                  _not_negative("v_rst", reset), _not_negative("FPN", fpn))


def total_noise(c_pd, vrst, vref, i_ph, i_dk, temperature, t_int_max=None, fpn=0.0) -> float:
    """Total noise in V rms, equation (20); fpn is the fixed-pattern term in V rms."""
    photocurrent = photocurrent_noise(c_pd, vrst, vref, i_ph, t_int_max)
    dark = dark_noise(c_pd, vrst, vref, i_ph, i_dk, t_int_max)
    reset = reset_noise(c_pd, temperature)
    fpn = _not_negative("FPN", fpn)
    return _total(photocurrent, dark, reset, fpn)


@dataclass(frozen=True)
class Point:
    """An operating point of the model in SI units: F, V, A, K and s."""

    c_pd: float
    vrst: float
    vref: float
    i_dk: float
    temperature: float
    t_int_max: float | None = None
    vos: float = 0.0

    def __post_init__(self):
        _positive("C_PD", self.c_pd)
        _window(self.vrst, self.vref)
        _not_negative("I_dk", self.i_dk)
        _positive("T", self.temperature)
        _cap(self.t_int_max)
        _reachable(self.vrst, self.vref, self.vos)


_REQUIRED = ("c_pd_ff", "vrst", "vref", "temperature_k")
_OPTIONAL = ("t_int_max_ms", "vos_mv")
_DARK = ("dark_current_fa", "dark_current_na_cm2", "photodiode_area_um2")


def load_point(path) -> Point:
    """Read a Point from the [point] table of a TOML file, in the units its keys name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"point file {path} does not exist")
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"point file {path} is not valid TOML: {error}") from None
    if "point" not in document or not isinstance(document["point"], dict):
        raise ModelError(f"{path}: the table [point] is missing")
    if set(document) != {"point"}:
        raise ModelError(f"{path}: unknown key(s) beside [point]: "
                         f"{', '.join(sorted(set(document) - {'point'}))}")
    table = document["point"]

    # keys
    unknown = sorted(set(table) - set(_REQUIRED + _OPTIONAL + _DARK))
    if unknown:
        raise ModelError(f"{path}: point has unknown key(s): {', '.join(unknown)}")
    for key in _REQUIRED:
        if key not in table:
            raise ModelError(f"{path}: point.{key} is missing")
    density = "dark_current_na_cm2" in table or "photodiode_area_um2" in table
    if "dark_current_fa" in table and density:
        raise ModelError(f"{path}: point gives the dark current twice, as dark_current_fa and as "
                         "dark_current_na_cm2 with photodiode_area_um2; keep one")
    if "dark_current_fa" not in table and not density:
        raise ModelError(f"{path}: point.dark_current_fa is missing "
                         "(or dark_current_na_cm2 with photodiode_area_um2)")
    for key in ("dark_current_na_cm2", "photodiode_area_um2"):
        if density and key not in table:
            raise ModelError(f"{path}: point.{key} is missing")

    # values
    def value(key: str, least: float | None = None, inclusive: bool = False) -> float:
        number = table[key]
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ModelError(f"{path}: point.{key} must be a finite number, got {number!r}")
        if least is not None and (number < least or (number == least and not inclusive)):
            bound = "at least" if inclusive else "above"
            raise ModelError(f"{path}: point.{key} must be {bound} {least}, got {number!r}")
        return float(number)

    c_pd = value("c_pd_ff", 0.0) * 1e-15
    vrst = value("vrst")
    vref = value("vref")
    if vrst <= vref:
        raise ModelError(f"{path}: point.vrst must be above point.vref ({vref!r} V), got {vrst!r}")
    temperature = value("temperature_k", 0.0)
    t_int_max = value("t_int_max_ms", 0.0) * 1e-3 if "t_int_max_ms" in table else None
    vos = value("vos_mv") * 1e-3 if "vos_mv" in table else 0.0
    if vrst + vos <= vref:
        raise ModelError(f"{path}: point.vos_mv must keep vrst + vos above vref, "
                         f"got {table['vos_mv']!r}")
    if density:
        # nA/cm2 times um2, with 1 um2 = 1e-8 cm2
        i_dk = value("dark_current_na_cm2", 0.0, inclusive=True) * 1e-9 \
            * value("photodiode_area_um2", 0.0) * 1e-8
    else:
        i_dk = value("dark_current_fa", 0.0, inclusive=True) * 1e-15
    try:
        return Point(c_pd=c_pd, vrst=vrst, vref=vref, i_dk=i_dk, temperature=temperature,
                     t_int_max=t_int_max, vos=vos)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
