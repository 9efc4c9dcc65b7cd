import dataclasses
import math

import pytest

from catpix import params, size
from catpix.model import loop
from catpix.spice import benches, extracted, netlist, runner
from catpix.spice.runner import Run

from conftest import signed_off

CASES = runner.ROOT / "tests" / "cases" / "benches"
PRODUCT = params.load(runner.ROOT / "params" / "frontend.toml")
BOLTZMANN = 1.380649e-23
SLOPE_MV_US = benches.RAMP_SLOPE_MV_US

# agreement bands of the project's own checks
MIRROR_TOLERANCE = 0.10
SYSTEMATIC_OFFSET_MV = 0.3
KTC_TOLERANCE = 0.20
CPD_TOLERANCE = 0.05
TINT_TOLERANCE = 0.20
HAND_TOLERANCE = 0.30
# a settled reset leaves microvolts and a cut one tens of millivolts; the row's own
# bound is signoff's to judge
SETTLED_RESET_MV = 0.1
CUT_RESET_MV = 10.0

CORNERS = list(runner.corners())
NETLISTS = {"schematic": runner.SCHEMATIC, "extracted": runner.EXTRACTED}


def case(name: str) -> tuple[str, ...]:
    return tuple((CASES / name).read_text().splitlines())


def template(name: str, design=PRODUCT, **names) -> str:
    """A test's own deck from tests/cases/benches, with the window and bias of `design`."""
    return benches.render_text((CASES / name).read_text(), design, **names)


def run(name, bench, corner, netlist="schematic", **options) -> Run:
    if bench.endswith(".sp.j2"):
        deck = template(bench)
    else:
        deck = runner.bench(bench)
        options.setdefault("normal_s", benches.NORMAL_S[bench][netlist])
    return Run(name, deck, runner.corner(corner), netlist=NETLISTS[netlist], **options)


def probe_names(design, prefix: str) -> list[str]:
    """Instance names of the block's devices whose name starts with `prefix`, as ngspice has them."""
    return [f"x{device.name.lower()}" for device in netlist.devices(design)
            if device.name.split("_")[0] == prefix]


def mirror_deck(design) -> str:
    bias = [f"xb{index}" for index in range(1, design.comparator.bias.instances + 1)]
    return template("mirror.sp.j2", design, bias_names=bias, tail_names=probe_names(design, "M5"),
                    second_names=probe_names(design, "M7"))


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


@pytest.fixture(scope="module")
def schematic_runs():
    """Every run of this module on the schematic that needs no other run's figure, each deck
    once at each corner, in one pool."""
    runs: dict[tuple[str, str], Run] = {}
    for corner in CORNERS:
        runs["offset", corner] = run(f"test-offset-{corner}-schematic", "offset", corner,
                                     expect=("vos_mv",))
        runs["ramp", corner] = run(f"test-ramp-{corner}-schematic", "ramp", corner,
                                   expect=RAMP_FIGURES)
        runs["mirror", corner] = Run(f"test-mirror-{corner}", mirror_deck(PRODUCT),
                                     runner.corner(corner), expect=MIRROR_FIGURES)
    for corner in ("tt", "ss"):
        runs["pwm", corner] = run(f"test-pwm-{corner}-schematic", "pwm", corner,
                                  expect=PWM_FIGURES + ("pd_dark",))
        runs["ktc", corner] = run(f"test-ktc-{corner}-schematic", "ktc", corner,
                                  expect=("noise_mv",))
    runs["supply", "tt"] = run("test-supply-tt-schematic", "supply", "tt",
                               expect=SUPPLY_FIGURES + ("tail_above_v",))
    for variant in RESET_VARIANTS:
        runs["reset", variant] = run(f"test-pwm_reset_{variant}", "pwm", "tt",
                                     extra=case(f"pwm_reset_{variant}.sp"), expect=PWM_FIGURES)
    for state, lines in LOADS.items():
        runs["load", state] = run(f"test-supply-{state}", "supply", "tt", extra=lines,
                                  expect=SUPPLY_FIGURES)
    runs["op", "tt"] = run("test-second-op-tt", "reset_and_tail_op.sp.j2", "tt",
                           expect=("reset_vth", "reset_cgso", "reset_pd", "tail_vds", "supply_v"))

    other = runner.RUNS.parent / "test_benches" / "other_window.spice"
    netlist.write(OTHER_WINDOW, other, "a test's parameters")
    runs["other mirror", "tt"] = Run("test-other-mirror-tt", mirror_deck(OTHER_WINDOW),
                                     runner.corner("tt"), netlist=other, expect=MIRROR_FIGURES)
    runs["other offset", "tt"] = Run("test-other-offset-tt", benches.render(OTHER_WINDOW)["offset"],
                                     runner.corner("tt"), netlist=other, expect=("vos_mv",))
    return dict(zip(runs, runner.simulate_all(list(runs.values()))))


@pytest.fixture(scope="module")
def extracted_runs():
    """The product's benches on the extracted netlist: the runs that signoff made for its
    rows, and the offset without mismatch, which signoff does not simulate."""
    runs = [run(f"test-offset-{corner}-extracted", "offset", corner, "extracted",
                expect=("vos_mv",)) for corner in CORNERS]
    found = {("offset", result.run.corner.name): result
             for result in runner.simulate_all(runs)}
    for corner in CORNERS:
        found["ramp", corner] = signed_off("ramp", corner)
    for corner in ("tt", "ss"):
        found["pwm", corner] = signed_off("pwm", corner)
        found["ktc", corner] = signed_off("ktc", corner)
    return found


@pytest.fixture(scope="module", params=NETLIST_PARAMS)
def product(request):
    """The netlist's name and its runs by bench and corner."""
    return request.param, request.getfixturevalue(f"{request.param}_runs")


RAMP_FIGURES = ("delay_us", "delay_cross_us", "delay_extrapolated_us", "slope_mv_us",
                "approach_mv_us", "out_after_v")
MIRROR_FIGURES = ("tail_ratio", "second_ratio", "stage2_v", "bias_na")


def check_mirrors(result, design) -> None:
    comparator = design.comparator
    vdd = result.run.corner.vdd
    assert 0.3 < result["stage2_v"] < vdd - 0.3, "comparator not at its balanced point"
    assert result["bias_na"] == pytest.approx(comparator.bias_current_na, rel=0.01)
    tail_units = comparator.tail.units / comparator.bias.units
    second_units = comparator.second_load.units / comparator.bias.units
    assert mirror_holds(result["tail_ratio"], tail_units), result["tail_ratio"]
    assert mirror_holds(result["second_ratio"], second_units), result["second_ratio"]


@pytest.mark.parametrize("corner", CORNERS)
def test_mirrors_count_units(schematic_runs, corner):
    check_mirrors(schematic_runs["mirror", corner], PRODUCT)


@pytest.mark.parametrize("corner", CORNERS)
def test_offset_without_mismatch_trips_at_vref(product, corner):
    result = product[1]["offset", corner]
    assert trips_at_vref(result["vos_mv"]), result["vos_mv"]


@pytest.mark.parametrize("corner", CORNERS)
def test_ramp_delay_is_positive_at_the_wanted_slope(product, corner):
    result = product[1]["ramp", corner]
    assert result["slope_mv_us"] == pytest.approx(SLOPE_MV_US, rel=0.01)
    assert delay_positive(result["delay_us"]), result["delay_us"]


# the ramp's two readings of the delay: the cascoded block speeds PD up before the
# crossing, the landed one stalled it, so each reading is the larger in one of them

@pytest.fixture(scope="module")
def readings(schematic_runs, landed_study):
    # the study renders the landed design's own benches, whose window and bias are the
    # product's, so its ramp at tt is this deck on the landed netlist
    landed = landed_study["results"]["study-pytest_landed-ramp-tt"]
    assert landed.run.deck.splitlines()[2:] == runner.bench("ramp").splitlines()[2:]
    return {"product": schematic_runs["ramp", "tt"], "landed": landed}


@pytest.mark.parametrize("design, larger", [("product", "delay_cross_us"),
                                            ("landed", "delay_extrapolated_us")])
def test_ramp_delay_is_the_larger_reading(readings, design, larger):
    result = readings[design]
    other = ({"delay_cross_us", "delay_extrapolated_us"} - {larger}).pop()
    assert result[larger] > result[other] + 0.01, (result[larger], result[other])
    assert result["delay_us"] == result[larger]


# the approach slope from 20 mV above VREF to the crossing puts the crossing where the
# two readings of the delay say it is

def test_approach_slope_places_the_crossing(readings):
    for design, result in readings.items():
        from_slopes = 20 / result["approach_mv_us"] - 20 / result["slope_mv_us"]
        from_readings = result["delay_extrapolated_us"] - result["delay_cross_us"]
        assert from_slopes == pytest.approx(from_readings, abs=2e-3), (design, from_slopes,
                                                                      from_readings)


# OUT rises once: a second edge would count twice in the pixel's counter

@pytest.mark.parametrize("corner", CORNERS)
def test_out_stays_high_after_its_edge(product, corner):
    _, results = product
    result = results["ramp", corner]
    assert result["out_after_v"] > result.run.corner.vdd / 2, result["out_after_v"]


# hand calculations against the ramp bench at tt, from the extracted netlist and an
# operating point of its devices at balance

OP_PARAMETERS = ("gm", "gmbs", "cgs", "cgd", "cgb", "cgg", "capbd", "capbs", "cgdo", "cgso")


def device_probes(devices) -> str:
    return size.probes(devices, OP_PARAMETERS)


@pytest.fixture(scope="module")
def extracted_ramp():
    return signed_off("ramp", "tt")


@pytest.fixture(scope="module")
def balance():
    found = extracted.Extraction(runner.EXTRACTED)
    fets = [device for device in found.devices if "fet" in device.model]
    deck = template("balance_op.sp.j2").replace("* probes", device_probes(fets))
    result = runner.simulate(Run("test-balance-tt", deck, runner.corner("tt"),
                                 netlist=runner.EXTRACTED))

    def value(device, parameter):
        return result[f"{device.name.lower()}_{parameter}"]

    return found, fets, value


def pair(fets, gate):
    devices = [device for device in fets if device.nets[1] == gate and "pfet" in device.model]
    if not devices:
        raise ValueError(f"no pfet with its gate on {gate} in the extracted netlist")
    return devices


def ramp_slope(ramp) -> tuple[float, float]:
    """PD's slope on the ramp in V/s, and the capacitance that the photocurrent sees there."""
    slope = ramp["slope_mv_us"] * 1e3
    return slope, ramp["iph_pa"] * 1e-12 / slope


def pair_values(fets, value) -> dict[str, float]:
    """The input pair's small-signal values at balance, summed over the fingers of a side."""
    m1, m2 = pair(fets, "VREF"), pair(fets, "PD")
    return {"gm1": sum(value(device, "gm") for device in m1),
            "gm2": sum(value(device, "gm") for device in m2),
            "gmb": sum(value(device, "gmbs") for device in m1 + m2),
            "cgs2": -sum(value(device, "cgs") for device in m2),
            "cgb2": -sum(value(device, "cgb") for device in m2)}


@pytest.mark.extracted
def test_vdd_step_against_hand_calculation(extracted_ramp, balance):
    found, fets, value = balance
    ramp = extracted_ramp
    slope, c_ramp = ramp_slope(ramp)
    values = pair_values(fets, value)
    vref_gain = ramp["vdd_step_vref_mv"] / 10
    gain = loop.supply_gain(found.coupling("PD", "VDD") * 1e-15, values["cgb2"], values["cgs2"],
                            values["gm1"], values["gm2"], values["gmb"], vref_gain, c_ramp)
    step_mv = gain * 10
    assert relative_error(ramp["vdd_step_pd_mv"], step_mv, "PD's step") <= HAND_TOLERANCE, (
        ramp["vdd_step_pd_mv"], step_mv)
    # the shift is PD's step less VREF's over the slope; the two nearly cancel, so it is
    # held to the same share of PD's own step
    shift_us = loop.supply_shift(gain, vref_gain, 0.01, slope) * 1e6
    pd_us = ramp["vdd_step_pd_mv"] / ramp["slope_mv_us"]
    assert abs(ramp["vdd_step_shift_us"] - shift_us) <= HAND_TOLERANCE * pd_us, (
        ramp["vdd_step_shift_us"], shift_us)


# listed as catpix:miss:dr19_loop_against_ramp in signoff/pending
@pytest.mark.xfail(strict=True, reason="the tail moves mostly near the trip, so a Cc taken at "
                   "the OUT edge overstates the loop; catpix:miss:dr19_loop_against_ramp")
@pytest.mark.extracted
def test_decision_loop_against_ramp(extracted_ramp, balance):
    found, fets, value = balance
    ramp = extracted_ramp
    slope, c_pd = ramp_slope(ramp)
    values = pair_values(fets, value)
    gm1, gm2, gmb = values["gm1"], values["gm2"], values["gmb"]

    c1 = size.stage1_capacitance(found, fets, value)

    # Cc: the charge pushed onto PD by the nodes that move up to the OUT edge, less the
    # common source's share of PD's own movement, over the first stage's rise. M2's drain
    # under its cascode moves about 10 mV on 1 fF, a hundredth of the tail's share, and is
    # left out, because the ramp bench also serves designs without that node.
    c_tail = values["cgs2"] + found.coupling("PD", "tail") * 1e-15
    pd_rise = -ramp["pd_fall_mv"] * 1e-3
    tail_kick = ramp["tail_rise_mv"] * 1e-3 - gm2 / (gm1 + gm2 + gmb) * pd_rise
    swing = ramp["stage1_rise_v"]
    charge = c_tail * tail_kick + found.coupling("PD", "stage1") * 1e-15 * swing
    cc = max(charge / swing, 0.0)
    hand_us = loop.fire_time(gm2, c1, cc, c_pd, slope, swing) * 1e6
    assert relative_error(ramp["delay_extrapolated_us"], hand_us, "delay") <= HAND_TOLERANCE, (
        ramp["delay_extrapolated_us"], hand_us, c1, cc)


# with PD held through the closed switch nothing couples back, so the delay is the loop's
# coupling-free lag at the ramp's slope

@pytest.mark.extracted
def test_held_delay_against_coupling_free_loop(balance):
    found, fets, value = balance
    held = runner.simulate(run("test-held-ramp-tt", "ramp_through_switch.sp.j2", "tt",
                               "extracted", expect=("delay_us", "stage1_rise_v")))
    gm2 = pair_values(fets, value)["gm2"]
    slope = SLOPE_MV_US * 1e3
    hand_us = loop.fire_time(gm2, size.stage1_capacitance(found, fets, value), 0.0, 1e-13, slope,
                             held["stage1_rise_v"]) * 1e6
    assert relative_error(held["delay_us"], hand_us, "held delay") <= HAND_TOLERANCE, (
        held["delay_us"], hand_us)


# reset, kT/C and integration

PWM_FIGURES = ("reset_error_mv", "pd_end", "tint_us", "iph_pa", "cpd_reset_ff",
               "window_charge_fc", "dark_pa", "pedestal_mv")


RESET_VARIANTS = ("short_low", "short_high", "from_vdd")


@pytest.mark.parametrize("variant, side", [
    ("from_vdd", None), ("short_low", -1), ("short_high", 1)])
def test_reset_error_is_a_magnitude(schematic_runs, variant, side):
    check_reset(schematic_runs["reset", variant], side)


def test_reset_error_of_the_bench(product):
    check_reset(product[1]["pwm", "tt"], None)


def check_reset(result, side):
    vrst = PRODUCT.window.vrst
    difference_mv = (result["pd_end"] - vrst) * 1e3
    assert result["reset_error_mv"] >= 0
    assert result["reset_error_mv"] == pytest.approx(abs(difference_mv), abs=2e-3)
    if side is None:
        assert result["reset_error_mv"] < SETTLED_RESET_MV
    else:
        assert math.copysign(1, difference_mv) == side
        assert result["reset_error_mv"] > CUT_RESET_MV


def test_ktc_against_reset_capacitance(product):
    pwm, ktc = product[1]["pwm", "tt"], product[1]["ktc", "tt"]
    temperature = ktc.run.corner.temp
    assert ktc_agrees(ktc["noise_mv"], pwm["cpd_reset_ff"], temperature), (
        ktc["noise_mv"], ktc_mv(pwm["cpd_reset_ff"], temperature))


# listed as catpix:miss:dr4_cpd_against_noise in signoff/pending; extracted at tt passes
DR4_MISSES = {("schematic", "tt"), ("schematic", "ss"), ("extracted", "ss")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_two_slope_cpd_against_noise_capacitance(product, corner, request):
    netlist_name, results = product
    pwm, ktc = results["pwm", corner], results["ktc", corner]
    if (netlist_name, corner) in DR4_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=(
            "two-slope C_PD sits 7 % to 17 % from kT/noise^2; catpix:miss:dr4_cpd_against_noise")))
    temperature = ktc.run.corner.temp
    assert cpd_agrees(pwm["cpd_reset_ff"], ktc["noise_mv"], temperature), (
        pwm["cpd_reset_ff"], noise_capacitance_ff(ktc["noise_mv"], temperature))


def test_tint_against_window_charge(product):
    pwm = product[1]["pwm", "tt"]
    assert tint_agrees(pwm["tint_us"], pwm["window_charge_fc"], pwm["iph_pa"]), (
        pwm["tint_us"], pwm["window_charge_fc"] / pwm["iph_pa"] * 1e3)


# supply current: the bench picks the largest of three unequal currents, whichever it is

LOADS = {
    "above": ("Gload vdd vss pd vss 40u",),
    "below": ("Iload vdd vss 20u", "Gload vdd vss vss pd 40u"),
    "crossing": (f"Bload vdd vss I=10u*exp(-((v(pd)-{PRODUCT.window.vref:g})/20m)**2)",),
}


SUPPLY_FIGURES = ("idd_ua", "idd_above_ua", "idd_below_ua", "idd_crossing_ua")


@pytest.mark.parametrize("state", list(LOADS))
def test_supply_takes_the_largest(schematic_runs, state):
    result = schematic_runs["load", state]
    currents = {name: result[f"idd_{name}_ua"] for name in LOADS}
    assert len(set(currents.values())) == 3
    assert max(currents, key=currents.get) == state
    assert result["idd_ua"] == currents[state]


def test_supply_excludes_the_bias_branch(schematic_runs):
    result = schematic_runs["supply", "tt"]
    comparator = PRODUCT.comparator
    tail_ua = comparator.tail_current_na * 1e-3
    assert result["idd_above_ua"] == pytest.approx(tail_ua, rel=0.1)
    assert result["idd_below_ua"] == pytest.approx(
        tail_ua + comparator.second_stage_current_na * 1e-3, rel=0.1)


# second sources at tt for the datasheet's dark current, pedestal and tail node

# the kit's electrical oxide thickness of nfet_01v8, and the oxide's permittivity
NFET_TOX_M = 4.148e-9
OXIDE_PERMITTIVITY = 3.9 * 8.8541878128e-12
OP_TOLERANCE = 0.02
# PD is held 2 mV below the effective reset level, in the middle of the dark run's band
DARK_HOLD_MV = 2.0


def pedestal_mv(vdd, vrst, vth, cgso, w_um, l_um, cpd_ff) -> float:
    """The step that RST's fall leaves on PD, positive when PD ends below VRST.

    The overlap couples the whole fall of the gate, and half of the channel's charge
    goes to PD, because the edge is fast against the switch's own time constant.
    """
    values = [number(value, what) for value, what in ((vdd, "VDD"), (vrst, "VRST"), (vth, "Vth"),
                                                     (cgso, "Cgso"), (w_um, "W"), (l_um, "L"),
                                                     (cpd_ff, "C_PD"))]
    vdd, vrst, vth, cgso, w_um, l_um, cpd_ff = values
    if cpd_ff <= 0 or w_um <= 0 or l_um <= 0 or cgso < 0:
        raise ValueError("the pedestal needs a positive C_PD, W and L and no negative overlap")
    overdrive = max(vdd - vrst - vth, 0.0)
    channel = OXIDE_PERMITTIVITY / NFET_TOX_M * w_um * l_um * 1e-12 * overdrive
    return (cgso * vdd + channel / 2) / (cpd_ff * 1e-15) * 1e3


class TestPedestal:
    def test_hand_figure(self):
        # 0.19 fC of overlap and 0.114 fC of channel on 189 fF
        assert pedestal_mv(1.8, 0.5, 0.866, 1.0345e-16, 0.42, 0.15, 188.8) == \
            pytest.approx(1.589, rel=1e-3)

    def test_switch_that_stays_off_injects_its_overlap_only(self):
        assert pedestal_mv(1.8, 0.5, 1.5, 1e-16, 0.42, 0.15, 100) == pytest.approx(1.8)

    @pytest.mark.parametrize("arguments", [
        (1.8, 0.5, 0.866, 1e-16, 0.42, 0.15, 0),
        (1.8, 0.5, 0.866, -1e-16, 0.42, 0.15, 189),
        (1.8, 0.5, math.nan, 1e-16, 0.42, 0.15, 189),
        (1.8, "0.5", 0.866, 1e-16, 0.42, 0.15, 189),
    ])
    def test_bad_input_is_refused(self, arguments):
        with pytest.raises(ValueError):
            pedestal_mv(*arguments)


@pytest.fixture(scope="module")
def second_sources(schematic_runs):
    pwm = schematic_runs["pwm", "tt"]
    hold = pwm["pd_dark"] - DARK_HOLD_MV * 1e-3
    dark = runner.simulate(run("test-second-dark-tt", "dark_op.sp.j2", "tt",
                               params={"hold": f"{hold:.7g}"}, expect=("dark_pa",)))
    return {"pwm": pwm, "supply": schematic_runs["supply", "tt"], "op": schematic_runs["op", "tt"],
            "dark": dark}


def test_dark_current_against_held_pd(second_sources):
    bench, held = second_sources["pwm"]["dark_pa"], second_sources["dark"]["dark_pa"]
    assert held > 0, held
    assert relative_error(bench, held, "dark_pa") <= TINT_TOLERANCE, (bench, held)


def test_pedestal_against_charge_injection(second_sources):
    pwm, operating = second_sources["pwm"], second_sources["op"]
    reset = PRODUCT.reset
    assert operating["reset_pd"] == pytest.approx(PRODUCT.window.vrst, abs=1e-4)
    hand = pedestal_mv(pwm.run.corner.vdd, PRODUCT.window.vrst, operating["reset_vth"],
                       operating["reset_cgso"] * reset.units, reset.w, reset.l,
                       pwm["cpd_reset_ff"])
    assert pwm["pedestal_mv"] > 0, "RST's fall must leave PD below VRST"
    assert relative_error(pwm["pedestal_mv"], hand, "pedestal_mv") <= HAND_TOLERANCE, (
        pwm["pedestal_mv"], hand)


def test_tail_node_against_supply_less_tail_drop(second_sources):
    supply, operating = second_sources["supply"], second_sources["op"]
    assert operating["supply_v"] == pytest.approx(supply.run.corner.vdd)
    # ngspice gives a pfet's vds with the type's sign, as the source's height above the drain
    expected = operating["supply_v"] - operating["tail_vds"]
    assert 0 < expected < operating["supply_v"]
    assert relative_error(supply["tail_above_v"], expected, "tail_above_v") <= OP_TOLERANCE, (
        supply["tail_above_v"], expected)


# the window and the bias reach the benches

OTHER_WINDOW = dataclasses.replace(
    PRODUCT, window=params.Window(vrst=0.6, vref=0.3),
    comparator=dataclasses.replace(PRODUCT.comparator, bias_current_na=100.0,
                                   tail=dataclasses.replace(PRODUCT.comparator.tail, units=12)))


@pytest.mark.parametrize("name", benches.NAMES)
def test_bench_takes_window_and_bias_from_the_parameters(name):
    deck = benches.render(OTHER_WINDOW, "a test's parameters")[name]
    lines = deck.splitlines()
    assert ".param vrst=0.6 vref=0.3" in " ".join(lines[:4])
    assert "Ibias vbp vss 100n" in lines
    diodes = [line for line in lines if line.startswith("XB")]
    assert len(diodes) == OTHER_WINDOW.comparator.bias.instances
    assert all("w=0.42 l=4 " in line + " " for line in diodes)
    assert "a test's parameters" in lines[1]


def test_mirrors_and_window_of_other_parameters(schematic_runs):
    mirror, offset = schematic_runs["other mirror", "tt"], schematic_runs["other offset", "tt"]
    check_mirrors(mirror, OTHER_WINDOW)
    assert trips_at_vref(offset["vos_mv"]), offset["vos_mv"]
