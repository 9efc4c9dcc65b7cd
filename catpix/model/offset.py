"""Comparator offset and its time error after Noise in a CMOS digital pixel sensor, section 3.2.

Voltages are in V, capacitance in F, current in A and time in s.  Only the Pelgrom
sigma is in the kit's own units, mV and um.
"""

from __future__ import annotations

import sympy

from catpix.model.noise import (
    C_PD, I_ph, ModelError, Vref, Vrst, _not_negative, _number, _positive, _reachable, _window,
)

Vos = sympy.Symbol("Vos", real=True)
A_VTH, W, L = sympy.symbols("A_VTH W L", positive=True)
Vov12, Vov34 = sympy.symbols("Vov12 Vov34", real=True)
WL12, WL34 = sympy.symbols("WL12 WL34", positive=True)
dWL1, dWL2, dWL3, dWL4 = sympy.symbols("dWL1 dWL2 dWL3 dWL4", real=True)
dVTH1, dVTH2, dVTH3, dVTH4 = sympy.symbols("dVTH1 dVTH2 dVTH3 dVTH4", real=True)
# gm3,4 / gm1,2
G = sympy.Symbol("G", nonnegative=True)

EQUATIONS = {
    14: (Vrst + Vos - Vref) * C_PD / I_ph,
    15: Vos * C_PD / I_ph,
    18: A_VTH / sympy.sqrt(W * L),
    19: Vov12 * (dWL2 - dWL1) / (2 * WL12) + (dVTH1 - dVTH2)
        + G * (Vov34 * (dWL4 - dWL3) / (2 * WL34) + (dVTH3 - dVTH4)),
}

# (19) in the differences of each pair, with the W/L terms as relative beta mismatch
vth_pair, vth_load, beta_pair, beta_load = sympy.symbols("vth_pair vth_load beta_pair beta_load",
                                                          real=True)
DIFFERENCES = (vth_pair, vth_load, beta_pair, beta_load)


def _in_pair_differences(equation: sympy.Expr) -> sympy.Expr:
    form = sympy.expand(equation.subs({
        dVTH1: dVTH2 + vth_pair, dVTH3: dVTH4 + vth_load,
        dWL2: dWL1 + beta_pair * WL12, dWL4: dWL3 + beta_load * WL34,
    }))
    if not form.free_symbols <= {Vov12, Vov34, G, *DIFFERENCES} or any(
            sympy.diff(form, first, second) != 0 for first in DIFFERENCES for second in DIFFERENCES):
        raise RuntimeError(f"equation (19) is not linear in the pair differences alone: {form}")
    return form


PAIR_FORM = _in_pair_differences(EQUATIONS[19])

# independent differences add in power, each with its weight in (19)
SIGMAS = sympy.symbols("sigma_vth_pair sigma_vth_load sigma_beta_pair sigma_beta_load",
                       nonnegative=True)
SIGMA = sympy.sqrt(sum(sympy.diff(PAIR_FORM, difference)**2 * sigma**2
                       for difference, sigma in zip(DIFFERENCES, SIGMAS)))

_with_offset = sympy.lambdify((C_PD, Vrst, Vref, I_ph, Vos), EQUATIONS[14], "math")
_time_error = sympy.lambdify((Vos, C_PD, I_ph), EQUATIONS[15], "math")
_threshold_sigma = sympy.lambdify((A_VTH, W, L), EQUATIONS[18], "math")
_offset = sympy.lambdify((Vov12, Vov34, WL12, WL34, dWL1, dWL2, dWL3, dWL4,
                          dVTH1, dVTH2, dVTH3, dVTH4, G), EQUATIONS[19], "math")
_offset_sigma = sympy.lambdify((*SIGMAS, G, Vov12, Vov34), SIGMA, "math")


def threshold_sigma_mv(a_vt_mv_um, w_um, l_um, instances=1) -> float:
    """Sigma of the threshold difference of a pair in mV, equation (18).

    a_vt_mv_um is the pair constant in mV um, sqrt(2) times the kit's per-device constant.
    w_um and l_um are the size of one instance, and each side has `instances` of them.
    """
    a_vt = _positive("A_VT", a_vt_mv_um)
    w = _positive("W", w_um)
    l = _positive("L", l_um)
    if isinstance(instances, bool) or not isinstance(instances, int) or instances < 1:
        raise ModelError(f"instances must be a whole number of at least 1, got {instances!r}")
    return _threshold_sigma(a_vt, w * instances, l)


def offset(*, gm_ratio, wl_pair, wl_load, vov_pair=0.0, vov_load=0.0,
           delta_wl_1=0.0, delta_wl_2=0.0, delta_wl_3=0.0, delta_wl_4=0.0,
           delta_vth_1=0.0, delta_vth_2=0.0, delta_vth_3=0.0, delta_vth_4=0.0) -> float:
    """Input offset in V of one comparator, equation (19).

    M1 and M2 are the input pair, M3 and M4 the loads, and gm_ratio is gm3 / gm1.
    vov_pair and vov_load are the overdrives and delta_vth_* the threshold deviations, in V.
    wl_pair and wl_load are the nominal W/L, and delta_wl_* the deviation of each device's W/L.
    """
    gm_ratio = _not_negative("gm_ratio", gm_ratio)
    wl_pair = _positive("wl_pair", wl_pair)
    wl_load = _positive("wl_load", wl_load)
    vov_pair = _number("vov_pair", vov_pair)
    vov_load = _number("vov_load", vov_load)
    deviations = []
    for index, (deviation, nominal) in enumerate(
            ((delta_wl_1, wl_pair), (delta_wl_2, wl_pair), (delta_wl_3, wl_load), (delta_wl_4, wl_load)),
            start=1):
        deviation = _number(f"delta_wl_{index}", deviation)
        if nominal + deviation <= 0:
            raise ModelError(f"delta_wl_{index} must leave a positive W/L of {nominal!r}, "
                             f"got {deviation!r}")
        deviations.append(deviation)
    thresholds = [_number(f"delta_vth_{index}", value) for index, value in
                  enumerate((delta_vth_1, delta_vth_2, delta_vth_3, delta_vth_4), start=1)]
    return _offset(vov_pair, vov_load, wl_pair, wl_load, *deviations, *thresholds, gm_ratio)


def offset_sigma(sigma_vth_pair, sigma_vth_load, gm_ratio, vov_pair=0.0, vov_load=0.0,
                 sigma_beta_pair=0.0, sigma_beta_load=0.0) -> float:
    """Sigma of the input offset in V, equation (19) for independent pair differences.

    sigma_vth_* are the sigmas of the threshold difference of each pair in V, and
    sigma_beta_* those of its relative W/L difference, (dWL2 - dWL1) / WL12 for the input pair.
    """
    sigmas = (_not_negative("sigma_vth_pair", sigma_vth_pair),
              _not_negative("sigma_vth_load", sigma_vth_load),
              _not_negative("sigma_beta_pair", sigma_beta_pair),
              _not_negative("sigma_beta_load", sigma_beta_load))
    gm_ratio = _not_negative("gm_ratio", gm_ratio)
    vov_pair = _number("vov_pair", vov_pair)
    vov_load = _number("vov_load", vov_load)
    return _offset_sigma(*sigmas, gm_ratio, vov_pair, vov_load)


def integration_time_with_offset(c_pd, vrst, vref, i_ph, vos) -> float:
    """Seconds until OUT rises for a comparator with input offset vos in V, equation (14)."""
    c_pd = _positive("C_PD", c_pd)
    vrst, vref = _window(vrst, vref)
    i_ph = _positive("I_ph", i_ph)
    vos = _reachable(vrst, vref, vos)
    return _with_offset(c_pd, vrst, vref, i_ph, vos)


def time_error(vos, c_pd, i_ph) -> float:
    """Seconds that an offset vos in V adds to t_int, equation (15); negative is earlier."""
    vos = _number("Vos", vos)
    c_pd = _positive("C_PD", c_pd)
    i_ph = _positive("I_ph", i_ph)
    return _time_error(vos, c_pd, i_ph)
