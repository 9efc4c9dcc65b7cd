"""Noise budget of the built front end at a corner, from what its pwm bench measures."""

from __future__ import annotations

import math
from dataclasses import dataclass

from catpix import params as parameters
from catpix.model import noise
from catpix.params import ABSOLUTE_ZERO_C, Corner, FrontEndParams
from catpix.spice import benches, runner
from catpix.spice.runner import Run

KELVIN = -ABSOLUTE_ZERO_C
# one frame at 30 frames/s
T_INT_MAX_S = 1 / 30
PHOTOCURRENTS_A = (1e-12, 10e-12, 100e-12, 1e-9, 10e-9)
DARK_SHARE = 0.1
FIGURES = ("pedestal_mv", "cpd_reset_ff", "window_charge_fc", "dark_pa")
PARAMS = runner.ROOT / "params" / "frontend.toml"
NETLISTS = {"schematic": runner.SCHEMATIC, "extracted": runner.EXTRACTED}


class BudgetError(ValueError):
    """A figure behind the noise budget is missing or cannot be used."""


@dataclass(frozen=True)
class Window:
    """What the pwm bench gives the model at one corner, in SI units.

    c_reset is C_PD just below the reset level, which sets the kT/C noise. c_window is the
    charge from the effective reset level down to VREF over that swing, which sets t_int and
    the shot noise.
    """

    corner: Corner
    c_reset: float
    c_window: float
    vrst: float
    vref: float
    dark: float

    @property
    def temperature(self) -> float:
        return self.corner.temp + KELVIN


@dataclass(frozen=True)
class Line:
    photocurrent: float
    t_int: float
    capped: bool
    reset: float
    photon: float
    dark: float
    total: float


def _figure(figures: dict, name: str, where: str) -> float:
    if name not in figures:
        raise BudgetError(f"{where}: figure {name} is missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where}: figure {name} is {value!r}, not a finite number")
    return float(value)


def window(figures: dict, corner: Corner, params: FrontEndParams, where: str = "pwm") -> Window:
    pedestal = _figure(figures, "pedestal_mv", where) * 1e-3
    c_reset = _figure(figures, "cpd_reset_ff", where) * 1e-15
    charge = _figure(figures, "window_charge_fc", where) * 1e-15
    dark = _figure(figures, "dark_pa", where) * 1e-12
    vrst = params.window.vrst - pedestal
    vref = params.window.vref
    if vrst <= vref:
        raise BudgetError(f"{where}: the effective reset level {vrst:g} V (pedestal "
                          f"{pedestal * 1e3:g} mV) is not above VREF {vref:g} V")
    if c_reset <= 0:
        raise BudgetError(f"{where}: figure cpd_reset_ff must be above 0, got {c_reset * 1e15:g}")
    if charge <= 0:
        raise BudgetError(f"{where}: figure window_charge_fc must be above 0, "
                          f"got {charge * 1e15:g}")
    if dark < 0:
        raise BudgetError(f"{where}: figure dark_pa must not be negative, got {dark * 1e12:g}")
    return Window(corner, c_reset, charge / (vrst - vref), vrst, vref, dark)


def point_window(point: noise.Point) -> Window:
    """A model point as a window, with its one C_PD for both."""
    corner = Corner("point", "tt", 1.8, point.temperature - KELVIN)
    return Window(corner, point.c_pd, point.c_pd, point.vrst, point.vref, point.i_dk)


def measure(netlist: str = "extracted", workers: int | None = None,
            kit: str = runner.KIT) -> list[Window]:
    """The pwm bench of the built front end at every locked corner."""
    if netlist not in NETLISTS:
        raise BudgetError(f"netlist must be one of {', '.join(NETLISTS)}, got {netlist!r}")
    path = NETLISTS[netlist]
    if not path.is_file():
        raise BudgetError(f"the {netlist} netlist {path} does not exist; `make extract` writes "
                          f"the extracted one")
    design = parameters.load(PARAMS)
    deck = runner.bench("pwm")
    corners = runner.corners()
    runs = [Run(f"model-pwm-{netlist}-{name}", deck, corner, netlist=path, expect=FIGURES,
                normal_s=benches.NORMAL_S["pwm"][netlist], kit=kit)
            for name, corner in corners.items()]
    results = runner.simulate_all(runs, workers=workers)
    return [window(result.figures, result.run.corner, design, result.run.name)
            for result in results]


def lines(item: Window, photocurrents=PHOTOCURRENTS_A, t_int_max: float | None = T_INT_MAX_S,
          fpn: float = 0.0) -> list[Line]:
    found = []
    reset = noise.reset_noise(item.c_reset, item.temperature)
    for current in photocurrents:
        t_int = noise.integration_time(item.c_window, item.vrst, item.vref, current)
        photon = noise.photocurrent_noise(item.c_window, item.vrst, item.vref, current, t_int_max)
        dark = noise.dark_noise(item.c_window, item.vrst, item.vref, current, item.dark, t_int_max)
        total = noise.combined(photon, dark, reset, fpn)
        found.append(Line(current, t_int,
                          noise.capped(item.c_window, item.vrst, item.vref, current, t_int_max),
                          reset, photon, dark, total))
    return found


def _current(value: float) -> str:
    for scale, unit in ((1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} A"


def describe(windows: list[Window], photocurrents=PHOTOCURRENTS_A,
             t_int_max: float | None = T_INT_MAX_S, fpn: float = 0.0) -> str:
    cap = "no cap" if t_int_max is None else f"t_int,max {t_int_max * 1e3:.4g} ms"
    text = [f"{'corner':<8} {'T/C':>5} {'C_reset/fF':>10} {'C_window/fF':>11} {'window/mV':>9} "
            f"{'I_dk/pA':>9} {'v_rst/mV':>8} {'v_ph/mV':>8}"]
    for item in windows:
        photon = noise.photocurrent_noise(item.c_window, item.vrst, item.vref, 1.0)
        text.append(
            f"{item.corner.name:<8} {item.corner.temp:>5g} {item.c_reset * 1e15:>10.2f} "
            f"{item.c_window * 1e15:>11.2f} {(item.vrst - item.vref) * 1e3:>9.2f} "
            f"{item.dark * 1e12:>9.4g} {noise.reset_noise(item.c_reset, item.temperature) * 1e3:>8.4f} "
            f"{photon * 1e3:>8.4f}")
    text += ["", f"v_tot/mV of equation (20) at I_ph ({cap}, FPN {fpn * 1e3:g} mV); "
             f"the dark-current share v_dk/mV below each, and * where t_int passes the cap"]
    text.append(f"{'corner':<8} " + " ".join(f"{_current(current):>10}" for current in photocurrents))
    for item in windows:
        found = lines(item, photocurrents, t_int_max, fpn)
        text.append(f"{item.corner.name:<8} " + " ".join(
            f"{line.total * 1e3:>9.4f}{'*' if line.capped else ' '}" for line in found))
        text.append(f"{'  v_dk':<8} " + " ".join(f"{line.dark * 1e3:>9.4f} " for line in found))
    # equation (2) counts the photocurrent alone as the current that discharges PD
    heavy = [f"{item.corner.name} at {_current(current)}" for item in windows
             for current in photocurrents if item.dark > DARK_SHARE * current]
    if heavy:
        text += ["", f"The dark current is above {DARK_SHARE:.0%} of I_ph at "
                 f"{', '.join(heavy)}. There PD reaches VREF sooner than equation (2) says, "
                 f"and v_dk is overstated."]
    return "\n".join(text)
