import math
import tomllib

import pytest

from catpix.spice import runner
from catpix.spice.runner import Run

CASES = runner.ROOT / "tests" / "cases" / "benches"
WORKERS = 3
BOLTZMANN = 1.380649e-23
SLOPE_MV_US = 0.3 / 95 * 1e3

# agreement bands of the project's own checks
MIRROR_TOLERANCE = 0.10
SYSTEMATIC_OFFSET_MV = 0.3
KTC_TOLERANCE = 0.20
CPD_TOLERANCE = 0.05
TINT_TOLERANCE = 0.20

CORNERS = list(runner.corners())
NETLISTS = {"schematic": runner.SCHEMATIC, "extracted": runner.EXTRACTED}


def limit(row: str) -> float:
    table = tomllib.loads(runner.LIMITS.read_text())
    rows = [spec for spec in table["spec"] if spec["name"] == row]
    if len(rows) != 1:
        raise KeyError(f"no single spec row {row!r} in {runner.LIMITS}")
    return float(rows[0]["max"])


def case(name: str) -> tuple[str, ...]:
    return tuple((CASES / name).read_text().splitlines())


def run(name, bench, corner, netlist="schematic", **options) -> Run:
    deck = runner.bench(bench) if not bench.endswith(".sp") else (CASES / bench).read_text()
    return Run(name, deck, runner.corner(corner), netlist=NETLISTS[netlist], **options)


# project checks

def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def relative_error(measured, expected, what: str) -> float:
    measured = number(measured, what)
    expected = number(expected, f"reference for {what}")
    if expected == 0:
        raise ValueError(f"reference for {what} is zero")
    return abs(measured - expected) / abs(expected)


def mirror_holds(ratio, units: float) -> bool:
    return relative_error(ratio, units, "mirror ratio") <= MIRROR_TOLERANCE


def trips_at_vref(vos_mv) -> bool:
    return abs(number(vos_mv, "vos_mv")) <= SYSTEMATIC_OFFSET_MV


def delay_positive(delay_us) -> bool:
    return number(delay_us, "delay_us") > 0


def ktc_mv(cpd_ff, temp_c) -> float:
    capacitance = number(cpd_ff, "cpd_reset_ff") * 1e-15
    kelvin = number(temp_c, "temperature") + 273.15
    if capacitance <= 0 or kelvin <= 0:
        raise ValueError(f"kT/C needs a positive C_PD and temperature, got {cpd_ff} fF, {temp_c} C")
    return math.sqrt(BOLTZMANN * kelvin / capacitance) * 1e3


def ktc_agrees(noise_mv, cpd_ff, temp_c) -> bool:
    return relative_error(noise_mv, ktc_mv(cpd_ff, temp_c), "noise_mv") <= KTC_TOLERANCE


def noise_capacitance_ff(noise_mv, temp_c) -> float:
    noise = number(noise_mv, "noise_mv") * 1e-3
    kelvin = number(temp_c, "temperature") + 273.15
    if noise <= 0 or kelvin <= 0:
        raise ValueError(f"C from kT/C needs positive noise and temperature, got {noise_mv} mV")
    return BOLTZMANN * kelvin / noise**2 * 1e15


def cpd_agrees(cpd_ff, noise_mv, temp_c) -> bool:
    return relative_error(cpd_ff, noise_capacitance_ff(noise_mv, temp_c),
                          "cpd_reset_ff") <= CPD_TOLERANCE


def tint_agrees(tint_us, charge_fc, iph_pa) -> bool:
    current = number(iph_pa, "iph_pa")
    if current <= 0:
        raise ValueError(f"iph_pa must be positive, got {iph_pa}")
    expected_us = number(charge_fc, "window_charge_fc") * 1e-15 / (current * 1e-12) * 1e6
    return relative_error(tint_us, expected_us, "tint_us") <= TINT_TOLERANCE


class TestChecks:
    @pytest.mark.parametrize("ratio, holds", [(5.49, True), (5.51, False), (4.51, True),
                                              (4.49, False)])
    def test_mirror_band(self, ratio, holds):
        assert mirror_holds(ratio, 5) is holds

    @pytest.mark.parametrize("vos_mv, holds", [(0.299, True), (0.301, False), (-0.301, False)])
    def test_systematic_offset_band(self, vos_mv, holds):
        assert trips_at_vref(vos_mv) is holds

    @pytest.mark.parametrize("delay_us, holds", [(1e-4, True), (0.0, False), (-1e-4, False)])
    def test_delay_sign(self, delay_us, holds):
        assert delay_positive(delay_us) is holds

    def test_ktc_of_a_known_capacitor(self):
        assert ktc_mv(80, 27) == pytest.approx(0.227597, rel=1e-5)

    @pytest.mark.parametrize("factor, holds", [(1.199, True), (1.201, False), (0.801, True),
                                               (0.799, False)])
    def test_ktc_band(self, factor, holds):
        assert ktc_agrees(ktc_mv(80, 27) * factor, 80, 27) is holds

    @pytest.mark.parametrize("factor, holds", [(1.049, True), (1.051, False), (0.951, True),
                                               (0.949, False)])
    def test_cpd_band(self, factor, holds):
        noise_mv = ktc_mv(80, 27)
        assert noise_capacitance_ff(noise_mv, 27) == pytest.approx(80)
        assert cpd_agrees(80 * factor, noise_mv, 27) is holds

    @pytest.mark.parametrize("factor, holds", [(1.199, True), (1.201, False), (0.801, True),
                                               (0.799, False)])
    def test_tint_band(self, factor, holds):
        assert tint_agrees(100 * factor, 28, 280) is holds

    @pytest.mark.parametrize("check, arguments", [
        (mirror_holds, (None, 5)),
        (trips_at_vref, ("0.1",)),
        (delay_positive, (math.nan,)),
        (ktc_agrees, (0.23, math.nan, 27)),
        (ktc_agrees, (0.23, -80, 27)),
        (cpd_agrees, (80, 0, 27)),
        (cpd_agrees, (None, 0.23, 27)),
        (tint_agrees, (96, "garbled", 280)),
        (tint_agrees, (96, 28, 0)),
    ])
    def test_bad_input_is_refused(self, check, arguments):
        with pytest.raises(ValueError):
            check(*arguments)


# benches on the netlist at every locked corner

NETLIST_PARAMS = ["schematic", pytest.param("extracted", marks=pytest.mark.extracted)]


@pytest.fixture(scope="module", params=NETLIST_PARAMS)
def nominal(request):
    netlist = request.param
    runs = []
    for corner in CORNERS:
        runs.append(run(f"test-offset-{corner}-{netlist}", "offset", corner, netlist,
                        expect=("vos_mv",)))
        runs.append(run(f"test-ramp-{corner}-{netlist}", "ramp", corner, netlist,
                        expect=("delay_us", "slope_mv_us")))
    results = runner.simulate_all(runs, workers=WORKERS)
    return {result.run.name.rsplit("-", 1)[0]: result for result in results}


@pytest.fixture(scope="module")
def mirrors():
    runs = [run(f"test-mirror-{corner}", "mirror.sp", corner,
                expect=("tail_ratio", "second_ratio", "stage2_v", "bias_na"))
            for corner in CORNERS]
    return {result.run.corner.name: result for result in runner.simulate_all(runs, WORKERS)}


@pytest.mark.parametrize("corner", CORNERS)
def test_mirrors_count_units(mirrors, corner):
    result = mirrors[corner]
    vdd = result.run.corner.vdd
    assert 0.3 < result["stage2_v"] < vdd - 0.3, "comparator not at its balanced point"
    assert result["bias_na"] == pytest.approx(80, rel=0.01)
    assert mirror_holds(result["tail_ratio"], 10 / 2), result["tail_ratio"]
    assert mirror_holds(result["second_ratio"], 5 / 2), result["second_ratio"]


@pytest.mark.parametrize("corner", CORNERS)
def test_offset_without_mismatch_trips_at_vref(nominal, corner):
    result = nominal[f"test-offset-{corner}"]
    assert trips_at_vref(result["vos_mv"]), result["vos_mv"]


@pytest.mark.parametrize("corner", CORNERS)
def test_ramp_delay_is_positive_at_the_wanted_slope(nominal, corner):
    result = nominal[f"test-ramp-{corner}"]
    assert result["slope_mv_us"] == pytest.approx(SLOPE_MV_US, rel=0.01)
    assert delay_positive(result["delay_us"]), result["delay_us"]


# reset, kT/C and integration

PWM_FIGURES = ("reset_error_mv", "pd_end", "tint_us", "iph_pa", "cpd_reset_ff",
               "window_charge_fc", "dark_pa", "pedestal_mv")


@pytest.fixture(scope="module", params=NETLIST_PARAMS)
def levels(request):
    netlist = request.param
    runs = []
    for corner in ("tt", "ss"):
        runs.append(run(f"test-pwm-{corner}-{netlist}", "pwm", corner, netlist,
                        expect=PWM_FIGURES))
        runs.append(run(f"test-ktc-{corner}-{netlist}", "ktc", corner, netlist,
                        expect=("noise_mv",)))
    return {result.run.name.removeprefix("test-").rsplit("-", 1)[0]: result
            for result in runner.simulate_all(runs, workers=WORKERS)}


@pytest.fixture(scope="module")
def resets():
    variants = ("pwm_reset_short_low", "pwm_reset_short_high", "pwm_reset_from_vdd")
    runs = [run(f"test-{name}", "pwm", "tt", extra=case(f"{name}.sp"), expect=PWM_FIGURES)
            for name in variants]
    return {result.run.name.removeprefix("test-pwm_reset_"): result
            for result in runner.simulate_all(runs, workers=WORKERS)}


@pytest.mark.parametrize("variant, side", [
    ("from_vdd", None), ("short_low", -1), ("short_high", 1)])
def test_reset_error_is_a_magnitude(resets, variant, side):
    check_reset(resets[variant], side)


def test_reset_error_of_the_bench(levels):
    check_reset(levels["pwm-tt"], None)


def check_reset(result, side):
    vrst = 0.5
    difference_mv = (result["pd_end"] - vrst) * 1e3
    assert result["reset_error_mv"] >= 0
    assert result["reset_error_mv"] == pytest.approx(abs(difference_mv), abs=2e-3)
    if side is None:
        assert result["reset_error_mv"] <= limit("reset_settling")
    else:
        assert math.copysign(1, difference_mv) == side
        assert result["reset_error_mv"] > limit("reset_settling")


def test_ktc_against_reset_capacitance(levels):
    pwm, ktc = levels["pwm-tt"], levels["ktc-tt"]
    temperature = ktc.run.corner.temp
    assert ktc_agrees(ktc["noise_mv"], pwm["cpd_reset_ff"], temperature), (
        ktc["noise_mv"], ktc_mv(pwm["cpd_reset_ff"], temperature))


# listed as catpix:miss:dr4_cpd_against_noise in signoff/pending
@pytest.mark.xfail(strict=True, reason="two-slope C_PD sits 5 % to 7 % below kT/noise^2; "
                   "catpix:miss:dr4_cpd_against_noise")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_two_slope_cpd_against_noise_capacitance(levels, corner):
    pwm, ktc = levels[f"pwm-{corner}"], levels[f"ktc-{corner}"]
    temperature = ktc.run.corner.temp
    assert cpd_agrees(pwm["cpd_reset_ff"], ktc["noise_mv"], temperature), (
        pwm["cpd_reset_ff"], noise_capacitance_ff(ktc["noise_mv"], temperature))


def test_tint_against_window_charge(levels):
    pwm = levels["pwm-tt"]
    assert tint_agrees(pwm["tint_us"], pwm["window_charge_fc"], pwm["iph_pa"]), (
        pwm["tint_us"], pwm["window_charge_fc"] / pwm["iph_pa"] * 1e3)


# supply current: the bench picks the largest of three unequal currents, whichever it is

LOADS = {
    "above": ("Gload vdd vss pd vss 40u",),
    "below": ("Iload vdd vss 20u", "Gload vdd vss vss pd 40u"),
    "crossing": ("Bload vdd vss I=10u*exp(-((v(pd)-0.2)/20m)**2)",),
}


@pytest.fixture(scope="module")
def supplies():
    runs = [run(f"test-supply-{state}", "supply", "tt", extra=lines,
                expect=("idd_ua", "idd_above_ua", "idd_below_ua", "idd_crossing_ua"))
            for state, lines in LOADS.items()]
    runs.append(run("test-supply-plain", "supply", "tt", expect=("idd_ua",)))
    return {result.run.name.removeprefix("test-supply-"): result
            for result in runner.simulate_all(runs, workers=WORKERS)}


@pytest.mark.parametrize("state", list(LOADS))
def test_supply_takes_the_largest(supplies, state):
    result = supplies[state]
    currents = {name: result[f"idd_{name}_ua"] for name in LOADS}
    assert len(set(currents.values())) == 3
    assert max(currents, key=currents.get) == state
    assert result["idd_ua"] == currents[state]


def test_supply_excludes_the_bias_branch(supplies):
    result = supplies["plain"]
    assert result["idd_above_ua"] == pytest.approx(0.4, rel=0.1)
    assert result["idd_below_ua"] == pytest.approx(0.6, rel=0.1)
