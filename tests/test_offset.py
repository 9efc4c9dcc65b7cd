import math
import random

import pytest
import sympy

from catpix.model import noise, offset
from catpix.model.noise import ModelError

from conftest import CASES

REFERENCE = noise.load_point(CASES / "model" / "reference.toml")
WINDOW = (REFERENCE.c_pd, REFERENCE.vrst, REFERENCE.vref)

# the kit's pfet_01v8 constant is 5.856 mV um per device, and the pair constant sqrt(2) times it
PFET_PAIR = math.sqrt(2) * 5.856


# equation (18)
def test_pfet_pair_of_the_first_sizes():
    # 6 / 3 input devices, as in the first schematic run
    assert offset.threshold_sigma_mv(PFET_PAIR, 6.0, 3.0) == pytest.approx(
        8.2816 / math.sqrt(18.0), rel=1e-4)
    assert offset.threshold_sigma_mv(PFET_PAIR, 6.0, 3.0) == pytest.approx(1.952, rel=1e-3)


def test_units_count_as_area():
    one = offset.threshold_sigma_mv(PFET_PAIR, 6.0, 3.0)
    assert offset.threshold_sigma_mv(PFET_PAIR, 3.0, 3.0, instances=2) == pytest.approx(one, rel=1e-12)
    assert offset.threshold_sigma_mv(PFET_PAIR, 3.0, 3.0) == pytest.approx(one * math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("arguments, name", [
    ((0.0, 6.0, 3.0), "A_VT"),
    ((-PFET_PAIR, 6.0, 3.0), "A_VT"),
    ((PFET_PAIR, 0.0, 3.0), "W"),
    ((PFET_PAIR, 6.0, 0.0), "L"),
    ((PFET_PAIR, 6.0, -3.0), "L"),
    (("8.28", 6.0, 3.0), "A_VT"),
    ((PFET_PAIR, None, 3.0), "W"),
    ((PFET_PAIR, 6.0, math.nan), "L"),
    ((PFET_PAIR, math.inf, 3.0), "W"),
    ((True, 6.0, 3.0), "A_VT"),
    ((PFET_PAIR, 6.0, 3.0, 0), "instances"),
    ((PFET_PAIR, 6.0, 3.0, 1.5), "instances"),
    ((PFET_PAIR, 6.0, 3.0, True), "instances"),
    ((PFET_PAIR, 6.0, 3.0, "2"), "instances"),
])
def test_bad_pelgrom_inputs_are_refused(arguments, name):
    with pytest.raises(ModelError, match=rf"^{name}\b"):
        offset.threshold_sigma_mv(*arguments)


@pytest.mark.parametrize("arguments", [(1e-9, 6.0, 3.0), (PFET_PAIR, 1e-9, 3.0),
                                       (PFET_PAIR, 6.0, 1e-9), (PFET_PAIR, 6.0, 3.0, 1)])
def test_pelgrom_inputs_just_inside_pass(arguments):
    assert math.isfinite(offset.threshold_sigma_mv(*arguments))


# equation (19)
NOMINAL = {"gm_ratio": 0.87, "wl_pair": 2.0, "wl_load": 0.125}


@pytest.mark.parametrize("changes, expected", [
    ({"delta_vth_1": 1e-3}, 1e-3),
    ({"delta_vth_2": 1e-3}, -1e-3),
    ({"delta_vth_3": 1e-3}, 0.87e-3),
    ({"delta_vth_4": 1e-3}, -0.87e-3),
    # overdrive times the relative W/L difference, halved
    ({"vov_pair": 0.2, "delta_wl_2": 0.02}, 0.2 * 0.02 / (2 * 2.0)),
    ({"vov_pair": 0.2, "delta_wl_1": 0.02}, -0.2 * 0.02 / (2 * 2.0)),
    ({"vov_load": 0.3, "delta_wl_4": 0.00125}, 0.87 * 0.3 * 0.00125 / (2 * 0.125)),
    ({"vov_load": 0.3, "delta_wl_3": 0.00125}, -0.87 * 0.3 * 0.00125 / (2 * 0.125)),
    ({"delta_wl_2": 0.02}, 0.0),
    ({"vov_pair": 0.1, "vov_load": 0.25, "delta_wl_1": -0.01, "delta_wl_2": 0.03,
      "delta_wl_3": 0.002, "delta_wl_4": -0.001, "delta_vth_1": 2e-3, "delta_vth_2": -0.5e-3,
      "delta_vth_3": 1e-3, "delta_vth_4": 3e-3},
     0.1 * 0.04 / 4.0 + 2.5e-3 + 0.87 * (0.25 * -0.003 / 0.25 - 2e-3)),
])
def test_offset_of_one_comparator(changes, expected):
    assert offset.offset(**NOMINAL, **changes) == pytest.approx(expected, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("changes, name", [
    ({"gm_ratio": -1e-9}, "gm_ratio"),
    ({"wl_pair": 0.0}, "wl_pair"),
    ({"wl_load": -0.125}, "wl_load"),
    ({"delta_wl_1": -2.0}, "delta_wl_1"),
    ({"delta_wl_2": -2.5}, "delta_wl_2"),
    ({"delta_wl_3": -0.125}, "delta_wl_3"),
    ({"delta_wl_4": -0.2}, "delta_wl_4"),
    ({"delta_vth_1": "1e-3"}, "delta_vth_1"),
    ({"delta_vth_2": None}, "delta_vth_2"),
    ({"delta_vth_3": math.nan}, "delta_vth_3"),
    ({"delta_vth_4": math.inf}, "delta_vth_4"),
    ({"vov_pair": True}, "vov_pair"),
    ({"vov_load": -math.inf}, "vov_load"),
    ({"gm_ratio": None}, "gm_ratio"),
])
def test_bad_offset_inputs_are_refused(changes, name):
    with pytest.raises(ModelError, match=rf"^{name}\b"):
        offset.offset(**{**NOMINAL, **changes})


@pytest.mark.parametrize("changes", [{"gm_ratio": 0.0}, {"delta_wl_1": -2.0 + 1e-9},
                                     {"delta_wl_3": -0.125 + 1e-9}, {"wl_pair": 1e-9}])
def test_offset_inputs_just_inside_pass(changes):
    assert math.isfinite(offset.offset(**{**NOMINAL, **changes}))


# statistical form of (19)
def test_offset_sigma_of_the_first_schematic_run():
    # 1.95 mV from the pair and 1.78 mV from the loads after gm3/gm1 = 0.87
    sigma = offset.offset_sigma(1.95e-3, 1.78e-3 / 0.87, 0.87)
    assert sigma == pytest.approx(math.sqrt(1.95**2 + 1.78**2) * 1e-3, rel=1e-9)
    assert sigma == pytest.approx(2.64e-3, rel=1e-3)


@pytest.mark.parametrize("arguments, expected", [
    ({"vov_pair": 0.2, "sigma_beta_pair": 0.01}, 0.2 * 0.01 / 2),
    ({"vov_load": 0.3, "sigma_beta_load": 0.01}, 0.5 * 0.3 * 0.01 / 2),
    ({"vov_pair": -0.2, "sigma_beta_pair": 0.01}, 0.2 * 0.01 / 2),
    ({"sigma_beta_pair": 0.01}, 0.0),
])
def test_offset_sigma_of_the_beta_terms(arguments, expected):
    assert offset.offset_sigma(0.0, 0.0, 0.5, **arguments) == pytest.approx(expected, rel=1e-12)


def test_offset_sigma_is_the_spread_of_equation_19():
    generator = random.Random(19)
    spreads = {"vth_pair": 2e-3, "vth_load": 1.5e-3, "beta_pair": 0.01, "beta_load": 0.02}
    wl_pair, wl_load, vov_pair, vov_load, gm_ratio = 2.0, 0.125, 0.15, 0.3, 0.6
    samples = []
    for _ in range(20000):
        # the first device of each pair carries the whole difference
        samples.append(offset.offset(
            gm_ratio=gm_ratio, wl_pair=wl_pair, wl_load=wl_load, vov_pair=vov_pair,
            vov_load=vov_load,
            delta_wl_1=-generator.gauss(0.0, spreads["beta_pair"]) * wl_pair,
            delta_wl_3=-generator.gauss(0.0, spreads["beta_load"]) * wl_load,
            delta_vth_1=generator.gauss(0.0, spreads["vth_pair"]),
            delta_vth_3=generator.gauss(0.0, spreads["vth_load"])))
    mean = sum(samples) / len(samples)
    spread = math.sqrt(sum((sample - mean)**2 for sample in samples) / (len(samples) - 1))
    predicted = offset.offset_sigma(spreads["vth_pair"], spreads["vth_load"], gm_ratio,
                                    vov_pair, vov_load, spreads["beta_pair"], spreads["beta_load"])
    # 20000 samples estimate a sigma within about 0.5 %
    assert spread == pytest.approx(predicted, rel=0.02)


def test_the_statistical_form_comes_from_equation_19():
    symbols = dict(zip(("vth_pair", "vth_load", "beta_pair", "beta_load"), offset.DIFFERENCES))
    written = (symbols["vth_pair"] + offset.Vov12 * symbols["beta_pair"] / 2
               + offset.G * (symbols["vth_load"] + offset.Vov34 * symbols["beta_load"] / 2))
    assert sympy.simplify(offset.PAIR_FORM - written) == 0


@pytest.mark.parametrize("changes", [
    {offset.dVTH1: offset.dVTH1**2},
    {offset.dWL1: -offset.dWL1},
])
def test_the_import_check_refuses_a_form_that_is_not_in_the_differences(changes):
    with pytest.raises(RuntimeError, match=r"equation \(19\)"):
        offset._in_pair_differences(offset.EQUATIONS[19].subs(changes))


@pytest.mark.parametrize("changes, name", [
    ({"sigma_vth_pair": -1e-12}, "sigma_vth_pair"),
    ({"sigma_vth_load": -1e-12}, "sigma_vth_load"),
    ({"gm_ratio": -1e-12}, "gm_ratio"),
    ({"sigma_beta_pair": -1e-12}, "sigma_beta_pair"),
    ({"sigma_beta_load": -1e-12}, "sigma_beta_load"),
    ({"sigma_vth_pair": "2e-3"}, "sigma_vth_pair"),
    ({"sigma_vth_load": None}, "sigma_vth_load"),
    ({"gm_ratio": math.nan}, "gm_ratio"),
    ({"vov_pair": math.inf}, "vov_pair"),
    ({"vov_load": False}, "vov_load"),
])
def test_bad_offset_sigma_inputs_are_refused(changes, name):
    arguments = {"sigma_vth_pair": 2e-3, "sigma_vth_load": 1e-3, "gm_ratio": 0.5, **changes}
    with pytest.raises(ModelError, match=rf"^{name}\b"):
        offset.offset_sigma(**arguments)


@pytest.mark.parametrize("keyword", ["sigma_vth_pair", "sigma_vth_load", "gm_ratio",
                                     "sigma_beta_pair", "sigma_beta_load"])
def test_offset_sigma_inputs_at_zero_pass(keyword):
    arguments = {"sigma_vth_pair": 2e-3, "sigma_vth_load": 1e-3, "gm_ratio": 0.5, keyword: 0.0}
    assert offset.offset_sigma(**arguments) >= 0.0


# equations (14) and (15), Table 1
def test_time_error_is_equation_14_less_equation_2():
    difference = offset.EQUATIONS[14] - noise.EQUATIONS[2] - offset.EQUATIONS[15]
    assert sympy.simplify(difference) == 0
    i_ph = 9.4e-12
    with_offset = offset.integration_time_with_offset(*WINDOW, i_ph, REFERENCE.vos)
    assert with_offset - noise.integration_time(*WINDOW, i_ph) == pytest.approx(
        offset.time_error(REFERENCE.vos, REFERENCE.c_pd, i_ph), rel=1e-9)


@pytest.mark.parametrize("lux, t_int, delta", [(1e0, 949654.4e-6, 9496.5e-6),
                                               (1e4, 94.9654e-6, 0.9497e-6)])
def test_table_1(lux, t_int, delta):
    i_ph = (1.2 - 0.9) * 29.8e-15 / t_int
    assert noise.integration_time(*WINDOW, i_ph) == pytest.approx(t_int, rel=1e-12)
    error = offset.time_error(REFERENCE.vos, REFERENCE.c_pd, i_ph)
    print(f"\nTable 1 at {lux:g} lux: I_ph {i_ph:.4e} A, delta t_int {error * 1e6:.4f} us, "
          f"reference {delta * 1e6:.4f} us ({error / delta - 1:+.3%})")
    assert error / t_int == pytest.approx(0.01, rel=1e-3)
    assert error == pytest.approx(3e-3 * 29.8e-15 / i_ph, rel=1e-3)


@pytest.mark.parametrize("vos", [-3e-3, 0.0, 3e-3, -0.3 + 1e-9])
def test_offset_of_either_sign_is_accepted(vos):
    i_ph = 9.4e-12
    expected = (0.3 + vos) * 29.8e-15 / i_ph
    assert offset.integration_time_with_offset(*WINDOW, i_ph, vos) == pytest.approx(expected, rel=1e-9)
    assert offset.time_error(vos, REFERENCE.c_pd, i_ph) == pytest.approx(vos * 29.8e-15 / i_ph,
                                                                       rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("arguments, name", [
    ((29.8e-15, 1.2, 0.9, 9.4e-12, -0.3), "Vos"),
    ((29.8e-15, 1.2, 0.9, 9.4e-12, -0.3 - 1e-9), "Vos"),
    ((29.8e-15, 1.2, 0.9, 9.4e-12, "3e-3"), "Vos"),
    ((29.8e-15, 1.2, 0.9, 9.4e-12, None), "Vos"),
    ((29.8e-15, 1.2, 0.9, 9.4e-12, math.nan), "Vos"),
    ((0.0, 1.2, 0.9, 9.4e-12, 3e-3), "C_PD"),
    ((29.8e-15, 0.9, 0.9, 9.4e-12, 3e-3), "Vrst"),
    ((29.8e-15, 1.2, True, 9.4e-12, 3e-3), "Vref"),
    ((29.8e-15, 1.2, 0.9, 0.0, 3e-3), "I_ph"),
])
def test_bad_integration_time_inputs_are_refused(arguments, name):
    with pytest.raises(ModelError, match=rf"^{name}\b"):
        offset.integration_time_with_offset(*arguments)


@pytest.mark.parametrize("arguments, name", [
    ((math.inf, 29.8e-15, 9.4e-12), "Vos"),
    ((True, 29.8e-15, 9.4e-12), "Vos"),
    ((3e-3, -29.8e-15, 9.4e-12), "C_PD"),
    ((3e-3, 0.0, 9.4e-12), "C_PD"),
    ((3e-3, 29.8e-15, 0.0), "I_ph"),
    ((3e-3, 29.8e-15, "9.4e-12"), "I_ph"),
])
def test_bad_time_error_inputs_are_refused(arguments, name):
    with pytest.raises(ModelError, match=rf"^{name}\b"):
        offset.time_error(*arguments)
