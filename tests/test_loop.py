import math

import pytest

from catpix.model import loop
from catpix.model.loop import LoopError

GM = 3.4e-6
C1 = 8e-15
C_PD = 200e-15
SLOPE = 0.3 / 95e-6
SWING = 0.5


def test_without_coupling_the_loop_is_the_slewing_lag():
    expected = math.sqrt(2 * C1 * SWING / (GM * SLOPE))
    assert loop.fire_time(GM, C1, 0.0, C_PD, SLOPE, SWING) == pytest.approx(expected, rel=1e-9)
    assert loop.slewing_lag(GM, C1, SLOPE, SWING) == pytest.approx(expected, rel=1e-12)


def test_with_strong_coupling_the_loop_is_the_stall_plus_tau():
    cc = 20e-15
    tau = C1 * C_PD / (GM * cc)
    expected = SWING * cc / (SLOPE * C_PD) + tau
    assert loop.stall(cc, C_PD, SLOPE, SWING) + tau == pytest.approx(expected)
    assert loop.fire_time(GM, C1, cc, C_PD, SLOPE, SWING) == pytest.approx(expected, rel=1e-3)


def test_the_two_limits_do_not_add():
    cc = 0.5e-15
    both = loop.slewing_lag(GM, C1, SLOPE, SWING) + loop.stall(cc, C_PD, SLOPE, SWING)
    assert loop.fire_time(GM, C1, cc, C_PD, SLOPE, SWING) < both


@pytest.mark.parametrize("low, high", [(0.2e-15, 0.6e-15), (0.6e-15, 0.2e-15)])
def test_more_coupling_fires_later(low, high):
    times = {cc: loop.fire_time(GM, C1, cc, C_PD, SLOPE, SWING) for cc in (low, high)}
    assert times[max(low, high)] > times[min(low, high)]


def test_more_transconductance_fires_sooner():
    assert loop.fire_time(2 * GM, C1, 0.5e-15, C_PD, SLOPE, SWING) < \
        loop.fire_time(GM, C1, 0.5e-15, C_PD, SLOPE, SWING)


@pytest.mark.parametrize("arguments, name", [
    ((0.0, C1, 0.0, C_PD, SLOPE, SWING), "Gm"),
    ((GM, -C1, 0.0, C_PD, SLOPE, SWING), "C1"),
    ((GM, C1, -1e-16, C_PD, SLOPE, SWING), "Cc"),
    ((GM, C1, 0.0, math.nan, SLOPE, SWING), "C_PD"),
    ((GM, C1, 0.0, C_PD, "3158", SWING), "slope"),
    ((GM, C1, 0.0, C_PD, SLOPE, None), "swing"),
])
def test_bad_loop_inputs_are_refused(arguments, name):
    with pytest.raises(LoopError, match=name):
        loop.fire_time(*arguments)


def test_supply_gain_of_wiring_and_well_alone():
    gain = loop.supply_gain(3e-15, 10e-15, 0.0, GM, GM, 1e-6, 0.111, 200e-15)
    assert gain == pytest.approx(13 / 200)


def test_supply_gain_through_the_common_source():
    # equal sides and no body effect: the common source follows half of VREF's share
    gain = loop.supply_gain(0.0, 0.0, 60e-15, GM, GM, 0.0, 0.1, 200e-15)
    assert gain == pytest.approx(60 * 0.05 / 200)


# unequal sides with body effect: VREF's side carries gm1 times VREF's gain of 0.25 and both
# sides' gmb of 1 uS into a common source loaded by gm1 + gm2 + gmb
@pytest.mark.parametrize("gm1, gm2, source", [(4e-6, 2e-6, (1 + 1) / 7), (2e-6, 4e-6, (0.5 + 1) / 7)])
def test_supply_gain_of_unequal_sides_with_body_effect(gm1, gm2, source):
    gain = loop.supply_gain(0.0, 0.0, 70e-15, gm1, gm2, 1e-6, 0.25, 200e-15)
    assert gain == pytest.approx(70 * source / 200, rel=1e-12)


def test_supply_gain_of_body_effect_alone():
    # VREF held, so the common source rises by gmb / (gm1 + gm2 + gmb) = 1/8
    gain = loop.supply_gain(0.0, 0.0, 80e-15, 3e-6, 4e-6, 1e-6, 0.0, 200e-15)
    assert gain == pytest.approx(80 / 8 / 200, rel=1e-12)


@pytest.mark.parametrize("gain, sign", [(0.15, 1), (0.08, -1)])
def test_supply_shift_takes_the_sign_of_pd_against_vref(gain, sign):
    shift = loop.supply_shift(gain, 0.111, 0.01, SLOPE)
    assert math.copysign(1, shift) == sign
    assert shift == pytest.approx(0.01 * (gain - 0.111) / SLOPE)


@pytest.mark.parametrize("arguments", [
    (3e-15, -1e-15, 0.0, GM, GM, 0.0, 0.1, 2e-13),
    (3e-15, 1e-15, 0.0, GM, 0.0, 0.0, 0.1, 2e-13),
    (3e-15, 1e-15, 0.0, GM, GM, 0.0, 0.1, 0.0),
    (math.inf, 1e-15, 0.0, GM, GM, 0.0, 0.1, 2e-13),
])
def test_bad_supply_inputs_are_refused(arguments):
    with pytest.raises(LoopError):
        loop.supply_gain(*arguments)


# a weak coupling leaves tau far above the fire time, where the closed form cancels
@pytest.mark.parametrize("cc", [1e-36, 1e-33, 1e-30, 1e-21, 1e-19])
def test_weak_coupling_meets_the_coupling_free_limit(cc):
    free = loop.fire_time(3e-6, 6e-15, 0.0, 2e-13, 3158.0, 0.45)
    assert loop.fire_time(3e-6, 6e-15, cc, 2e-13, 3158.0, 0.45) == pytest.approx(free, rel=1e-4)
