"""The comparator's decision as one loop with the floating PD, and PD's share of a supply step.

While PD ramps down at slope s, the first stage drives its output Vo with the
transconductance Gm into C1, and what Vo moves pushes back onto PD through an
effective capacitance Cc.  With t counted from the undisturbed crossing,

    C1 dVo/dt = Gm (s t - Vo Cc / C_PD)

so Vo = (s C_PD / Cc) (t - tau (1 - exp(-t / tau))) with tau = C1 C_PD / (Gm Cc).
The comparator fires when Vo has risen by the swing to the second stage's trip level.
"""

from __future__ import annotations

import math

from scipy.optimize import brentq


class LoopError(ValueError):
    """An input of the decision loop or of the supply step is missing or out of range."""


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise LoopError(f"{name} must be positive, got {value}")
    return float(value)


def _finite(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def output(t: float, gm: float, c1: float, cc: float, c_pd: float, slope: float) -> float:
    """The first stage's rise Vo at time t after the undisturbed crossing, in volts."""
    if cc == 0:
        return gm * slope * t * t / (2 * c1)
    tau = c1 * c_pd / (gm * cc)
    x = t / tau
    # t - tau (1 - exp(-x)) is tau (x - 1 + exp(-x)); for a weak coupling x is small and
    # the difference cancels, so its series stands in
    if x < 1e-3:
        rest = tau * x * x / 2 * (1 - x / 3 + x * x / 12)
    else:
        rest = t + tau * math.expm1(-x)
    return slope * c_pd / cc * rest


def fire_time(gm: float, c1: float, cc: float, c_pd: float, slope: float, swing: float) -> float:
    """Seconds from the undisturbed crossing until Vo has risen by `swing`.

    gm in A/V, capacitances in F, slope in V/s, swing in V; cc may be zero.
    """
    gm = _positive("Gm", gm)
    c1 = _positive("C1", c1)
    c_pd = _positive("C_PD", c_pd)
    slope = _positive("slope", slope)
    swing = _positive("swing", swing)
    cc = _finite("Cc", cc)
    if cc < 0:
        raise LoopError(f"Cc must not be negative, got {cc}")
    # Vo grows at least as fast as the stall limit's line, so the root is bracketed
    high = slewing_lag(gm, c1, slope, swing) + stall(cc, c_pd, slope, swing) \
        + (c1 * c_pd / (gm * cc) if cc > 0 else 0.0)
    return brentq(lambda t: output(t, gm, c1, cc, c_pd, slope) - swing, 0.0, 2 * high,
                  xtol=1e-15, rtol=1e-12)


def slewing_lag(gm: float, c1: float, slope: float, swing: float) -> float:
    """The coupling-free limit, sqrt(2 C1 swing / (Gm s))."""
    return math.sqrt(2 * c1 * swing / (gm * slope))


def stall(cc: float, c_pd: float, slope: float, swing: float) -> float:
    """The strong-coupling limit without its lag tau: swing Cc / (s C_PD)."""
    return swing * cc / (slope * c_pd)


def supply_gain(c_wire: float, c_gb: float, c_gs: float, gm1: float, gm2: float, gmb: float,
                vref_gain: float, c_ramp: float) -> float:
    """How far PD moves for 1 V on VDD while it floats near VREF.

    PD sees VDD through the wiring c_wire and the pfet input device's gate-to-well
    capacitance c_gb.  It also sees the pair's common source through the device's
    gate-to-source capacitance c_gs, and that node rises with VDD through the pair's
    body effect (gmb, both sides) and with VREF, which follows VDD by vref_gain.
    c_ramp is the capacitance that PD shows on the ramp, which holds the share of c_gs
    that the common source does not follow.
    """
    for name, value in (("wiring capacitance", c_wire), ("gate-to-well capacitance", c_gb),
                        ("gate-to-source capacitance", c_gs), ("gmb", gmb),
                        ("VREF's gain", vref_gain)):
        if _finite(name, value) < 0:
            raise LoopError(f"{name} must not be negative, got {value}")
    gm1 = _positive("gm of the VREF side", gm1)
    gm2 = _positive("gm of the PD side", gm2)
    c_ramp = _positive("C_PD on the ramp", c_ramp)
    source = (gm1 * vref_gain + gmb) / (gm1 + gm2 + gmb)
    return (c_wire + c_gb + c_gs * source) / c_ramp


def supply_shift(gain: float, vref_gain: float, step: float, slope: float) -> float:
    """Seconds by which a VDD step of `step` volts delays the crossing; negative is earlier."""
    gain = _finite("PD's gain", gain)
    vref_gain = _finite("VREF's gain", vref_gain)
    step = _finite("step", step)
    slope = _positive("slope", slope)
    return step * (gain - vref_gain) / slope
