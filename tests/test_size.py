import dataclasses
import math

import pytest

from catpix import params as parameters
from catpix import size
from catpix.cli import main
from catpix.model import loop
from catpix.params import DeviceSize
from catpix.size import Balance, Budget, Edges, Evaluation, FitPoint, SizingError
from catpix.spice import extracted, netlist, runner

from conftest import CASES, ROOT

HERE = CASES / "size"
REFERENCE = ROOT / "params" / "size" / "reference.toml"
CORNERS = runner.corners()
START = parameters.load(REFERENCE)
REFERENCE_BIAS_NA = START.comparator.bias_current_na
# the fake's front-end current for each nA of bias
SUPPLY_PER_BIAS = 5.0


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("the sizer's unit tests must not start ngspice")

    monkeypatch.setattr(runner, "simulate", refuse)
    monkeypatch.setattr(runner, "simulate_all", refuse)


@pytest.fixture(scope="module")
def fit():
    return size.load_fit()


@pytest.fixture
def targets():
    return dataclasses.replace(
        size.load_targets(), offset_sigma_mv=2.4, pair_sigma_mv=2.4, delay_us=0.95,
        supply_ua=1.0, cpd_ff=30.0, area_um2=400.0, headroom_mv=50.0, supply_corner="tt",
        headroom_corner="sf_cold", start=REFERENCE,
        pair_finger_w_um=(1.25, 1.5, 1.75, 2.0, 2.25, 2.5), load_w_um=(1.5, 2.0, 2.5, 3.0),
        bias_current_na=(80.0, 90.0, 100.0, 110.0, 120.0, 130.0, 140.0, 150.0, 160.0),
        out_of_reach={})


def budget(name, value, limit, sense="max"):
    return Budget(name, None, value, limit, "mV", sense)


def schematic_balance(row, bias_ratio=1.0):
    return Balance(gm2=row["gm2_schematic_us"] * 1e-6 * bias_ratio,
                   c1=row["c1_balance_schematic_ff"] * 1e-15,
                   cgs2=row["cgs2_schematic_ff"] * 1e-15,
                   cgg2=row["cgg2_schematic_ff"] * 1e-15,
                   idd=0.5e-6, tail_margin=0.2, pair_margin=0.2,
                   gm4=row["gm2_schematic_us"] * 1e-6 * bias_ratio)


# target file

def test_the_committed_targets_load():
    targets = size.load_targets()
    assert targets.path == size.TARGETS
    assert targets.start.is_file()
    assert CORNERS[targets.supply_corner].vdd == 1.8


@pytest.mark.parametrize("name, key, value", [
    ("delay_us_0.95", "delay_us", 0.95),
    ("offset_sigma_mv_3", "offset_sigma_mv", 3.0),
    ("supply_ua_2", "supply_ua", 2.0),
    ("area_um2_400", "area_um2", 400.0),
])
def test_a_target_exactly_at_its_locked_row_passes(name, key, value):
    assert getattr(size.load_targets(HERE / f"{name}.toml"), key) == value


@pytest.mark.parametrize("name, named", [
    ("delay_us_0.951", "targets.delay_us"),
    ("offset_sigma_mv_3.001", "targets.offset_sigma_mv"),
    ("supply_ua_2.001", "targets.supply_ua"),
    ("area_um2_400.001", "targets.area_um2"),
    ("garbled", "TOML"),
    ("lacks_delay_us", "delay_us"),
    ("unknown_gain_db", "gain_db"),
    ("delay_us_text", "targets.delay_us"),
    ("delay_us_nan", "targets.delay_us"),
    ("supply_ua_inf", "targets.supply_ua"),
    ("headroom_mv_0", "targets.headroom_mv"),
    ("cpd_ff_negative", "targets.cpd_ff"),
    ("pair_sigma_mv_2.5", "pair's budget"),
    ("supply_corner_unknown", "corners.supply"),
    ("headroom_corner_unknown", "corners.headroom"),
    ("supply_corner_ss", "1.62 V"),
    ("load_w_um_empty", "choices.load_w_um"),
    ("bias_current_na_falling", "choices.bias_current_na"),
    ("pair_finger_w_um_repeated", "choices.pair_finger_w_um"),
    ("load_w_um_negative", "choices.load_w_um"),
    ("out_of_reach_offset_sigma", "[out_of_reach]"),
    ("out_of_reach_empty_reason", "[out_of_reach]"),
    ("start_missing", "params/size/absent.toml"),
])
def test_a_broken_target_file_is_refused(name, named):
    refused_naming(size.load_targets, HERE / f"{name}.toml", named)


def refused_naming(load, path, named):
    # the file's own name often holds the key, so the key is looked for without the path
    with pytest.raises(SizingError) as error:
        load(path)
    assert str(path) in str(error.value)
    assert named in str(error.value).replace(str(path), "")


def test_a_missing_target_file_is_refused(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SizingError, match="absent.toml"):
        size.load_targets(path)


# budgets

@pytest.mark.parametrize("sense, worse, better", [
    # 20 % past against 10 % past, though the second is further in mV
    ("max", (1.2, 1.0), (3.3, 3.0)),
    ("min", (0.8, 1.0), (2.7, 3.0)),
    # both within their limits
    ("max", (0.9, 1.0), (2.0, 3.0)),
])
@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_is_furthest_past_its_limit(sense, worse, better, worse_first):
    budgets = [budget("worse", *worse, sense), budget("better", *better, sense)]
    if not worse_first:
        budgets.reverse()
    assert size.worst(budgets).name == "worse"


@pytest.mark.parametrize("sense, first, second", [
    ("max", (1.5, 1.0), (3.0, 2.0)),
    ("min", (0.5, 1.0), (1.0, 2.0)),
])
def test_worst_of_equals_is_the_first(sense, first, second):
    budgets = [budget("first", *first, sense), budget("second", *second, sense)]
    assert size.worst(budgets).name == "first"
    assert size.worst(budgets[::-1]).name == "second"


@pytest.mark.parametrize("sense, value, met", [
    ("max", 2.4, True),
    ("max", math.nextafter(2.4, math.inf), False),
    ("min", 2.4, True),
    ("min", math.nextafter(2.4, -math.inf), False),
])
def test_a_budget_at_its_limit_is_met(sense, value, met):
    assert budget("offset_sigma", value, 2.4, sense).met is met


def test_sigma_share_adds_in_power():
    weights = {"M1": 1.0, "M2": -1.0, "M3": 0.5}
    sigmas = {"M1": 0.6, "M2": 0.8, "M3": 2.0}
    assert size.sigma_share(weights, sigmas) == pytest.approx(math.sqrt(0.36 + 0.64 + 1.0))
    assert size.sigma_share(weights, sigmas, ["M2", "M3"]) == pytest.approx(math.sqrt(1.64))


@pytest.mark.parametrize("weight", [0.0, 0.9 * size.NEGLIGIBLE_WEIGHT,
                                    -0.9 * size.NEGLIGIBLE_WEIGHT])
def test_a_device_outside_the_law_with_a_negligible_weight_is_left_out(weight):
    found = size.sigma_share({"M1": 1.0, "M8": weight}, {"M1": 0.6, "M8": None})
    assert found == pytest.approx(0.6)


@pytest.mark.parametrize("weight", [size.NEGLIGIBLE_WEIGHT, -size.NEGLIGIBLE_WEIGHT, 0.5])
def test_a_device_outside_the_law_with_a_weight_is_refused(weight):
    with pytest.raises(SizingError, match="M8"):
        size.sigma_share({"M1": 1.0, "M8": weight}, {"M1": 0.6, "M8": None})


def test_a_device_without_weight_is_refused():
    with pytest.raises(SizingError, match="M5"):
        size.sigma_share({"M1": 1.0}, {"M1": 0.6, "M5": 1.4}, ["M1", "M5"])


# candidates and their netlists

@pytest.mark.parametrize("load, length", [
    ((2.0, 8.0), 1.68),
    ((1.5, 8.0), 2.24),
    # 1.344 um rounds onto the grid
    ((2.5, 8.0), 1.345),
])
def test_the_second_stage_takes_the_ratio_of_the_load(load, length):
    found = size.second_stage_for(DeviceSize(*load))
    assert found.w == 0.42
    assert found.l == pytest.approx(length, abs=1e-9)
    assert found.l / 0.005 == pytest.approx(round(found.l / 0.005), abs=1e-6)


def test_the_weighted_netlist_puts_a_source_on_each_gate():
    plain = netlist.render(START, "the sizer's test").splitlines()
    weighted = size.weighted_netlist(START, "the sizer's test").splitlines()
    groups = size.groups(START)
    end = next(number for number, line in enumerate(weighted) if line.startswith(".ends"))
    for name, members in groups.items():
        for member in members:
            line = next(line for line in weighted if line.startswith(f"X{member.name} "))
            assert line.split()[2] == f"wg_{name}"
        sources = [number for number, line in enumerate(weighted)
                   if line.startswith(f"VW_{name} ")]
        assert [weighted[number] for number in sources] == [
            f"VW_{name} wg_{name} {members[0].gate} 0"]
        assert sources[0] < end
    assert len([line for line in weighted if line.startswith("VW_")]) == len(groups)

    untouched = [line for line in plain if line.startswith(("XMD_", "XMDC ", "XMR "))]
    assert len(untouched) == 4
    assert all(line in weighted for line in untouched)


def test_with_coupling_adds_one_capacitor_before_the_end():
    text = netlist.render(START, "the sizer's test")
    lines = size.with_coupling(text, 0.1).splitlines()
    added = [number for number, line in enumerate(lines) if line.startswith("Cfit")]
    assert [lines[number] for number in added] == ["Cfit PD stage1 0.1f"]
    assert lines[added[0] + 1].startswith(".ends")
    assert lines[:added[0]] + lines[added[0] + 1:] == text.splitlines()


def test_with_no_coupling_the_text_is_unchanged():
    text = netlist.render(START, "the sizer's test")
    assert size.with_coupling(text, 0) == text


@pytest.mark.parametrize("added", [0, 0.1])
@pytest.mark.parametrize("ends", [0, 2])
def test_with_coupling_needs_exactly_one_subcircuit(ends, added):
    lines = [line for line in netlist.render(START, "the sizer's test").splitlines()
             if not line.startswith(".ends")]
    text = "\n".join(lines + [".ends pixel_frontend"] * ends) + "\n"
    with pytest.raises(SizingError, match="subcircuit"):
        size.with_coupling(text, added)


# loop fit

GM = 3.4e-6
C_PD = 220e-15
SLOPE = 3158.0
VOS = 0.1e-3
SWINGS = [0.458, 0.460, 0.462]
SECOND_STAGE = 200e-9


def fit_points(c1, cc, q2, couplings=size.ADDED_COUPLINGS_FF, doubled=True):
    """Three couplings at one bias and one run at twice it, with delays from the model."""
    points = [FitPoint(GM, 1.0, SECOND_STAGE, VOS, swing, added * 1e-15, 1.0)
              for added, swing in zip(couplings, SWINGS)]
    if doubled:
        points.append(FitPoint(1.6 * GM, 1.02, 2 * SECOND_STAGE, 0.8 * VOS, SWINGS[0], 0.0, 1.0))
    return [dataclasses.replace(point, delay=size.point_delay(point, c1, cc, q2, C_PD, SLOPE))
            for point in points]


def test_the_fit_recovers_c1_cc_and_q2():
    points = fit_points(6e-15, 0.3e-15, 40e-15)
    c1, cc, q2, model = size.fit_corner(points, C_PD, SLOPE)
    assert c1 == pytest.approx(6e-15, rel=0.01)
    assert cc == pytest.approx(0.3e-15, rel=0.01)
    assert q2 == pytest.approx(40e-15, rel=0.01)
    assert model == pytest.approx([point.delay for point in points], rel=1e-3)


def test_the_model_of_a_point_by_hand():
    point = fit_points(6e-15, 0.3e-15, 40e-15)[3]
    expected = (loop.fire_time(1.6 * GM, 1.02 * 6e-15, 0.3e-15, C_PD, SLOPE, SWINGS[0])
                + 40e-15 / (2 * SECOND_STAGE) - 0.8 * VOS / SLOPE)
    assert point.delay == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("couplings, doubled", [
    (size.ADDED_COUPLINGS_FF[:2], True),
    (size.ADDED_COUPLINGS_FF, False),
])
def test_the_fit_needs_three_couplings_and_two_biases(couplings, doubled):
    points = fit_points(6e-15, 0.3e-15, 40e-15, couplings, doubled)
    with pytest.raises(SizingError, match="three couplings and two bias currents"):
        size.fit_corner(points, C_PD, SLOPE)


@pytest.mark.parametrize("delay", [0.0, -0.7e-6])
def test_the_fit_refuses_a_delay_not_above_zero(delay):
    points = fit_points(6e-15, 0.3e-15, 40e-15)
    points[1] = dataclasses.replace(points[1], delay=delay)
    with pytest.raises(SizingError, match="delay"):
        size.fit_corner(points, C_PD, SLOPE)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_the_delay_of_the_reference_is_its_fitted_loop(fit, corner):
    row = fit["corner"][corner]
    reference = schematic_balance(row)
    vos = row["vos_mv"] * 1e-3
    slope = row["slope_mv_us"] * 1e3
    second_stage = START.comparator.second_stage_current_na * 1e-9
    expected = loop.fire_time(row["gm2_extracted_us"] * 1e-6, row["c1_ff"] * 1e-15,
                              row["cc_ff"] * 1e-15, row["cpd_ff"] * 1e-15, slope,
                              row["swing_v"]) + row["q2_fc"] * 1e-15 / second_stage - vos / slope
    found = size.delay_estimate(row, reference, vos, second_stage)
    assert found == pytest.approx(expected, rel=1e-9)
    heavier = dataclasses.replace(reference, c1=2 * reference.c1)
    stronger = dataclasses.replace(reference, gm2=2 * reference.gm2)
    assert size.delay_estimate(row, heavier, vos, second_stage) > found
    assert size.delay_estimate(row, stronger, vos, second_stage) < found
    assert size.delay_estimate(row, reference, vos, 2 * second_stage) < found


def test_the_committed_fit_loads():
    assert set(CORNERS) <= set(size.load_fit()["corner"])


@pytest.mark.parametrize("name, named", [
    ("fit_garbled", "TOML"),
    ("fit_lacks_ss", "corner ss"),
    ("fit_lacks_c1_ff", "c1_ff"),
    ("fit_cc_ff_negative", "cc_ff"),
    ("fit_q2_fc_negative", "q2_fc"),
])
def test_a_broken_fit_is_refused(name, named):
    refused_naming(size.load_fit, HERE / f"{name}.toml", named)


def test_a_missing_fit_is_refused(tmp_path):
    with pytest.raises(SizingError, match="absent.toml"):
        size.load_fit(tmp_path / "absent.toml")


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("above, second", [(False, True), (True, False)])
def test_out_at_half_the_supply_is_a_second_edge(corner, above, second):
    half = CORNERS[corner].vdd / 2
    level = math.nextafter(half, math.inf) if above else half
    out_after = {name: CORNERS[name].vdd for name in CORNERS} | {corner: level}
    found = Edges(START, out_after, {name: 0.6 for name in CORNERS},
                  {name: CORNERS[name].vdd for name in CORNERS})
    assert found.second() == ([corner] if second else [])


# the sizer with a fake simulator

class Fake:
    """Balance at each corner from the fit's schematic row, with gm2 following the bias."""

    def __init__(self, fit, load_weight=lambda width: 0.1, second_edge_na=None):
        self.rows = fit["corner"]
        self.load_weight = load_weight
        self.second_edge_na = second_edge_na
        self.runs = 0

    def evaluate(self, params):
        self.runs += 2 * len(CORNERS)
        comparator = params.comparator
        bias = comparator.bias_current_na
        balance = {corner: dataclasses.replace(
            schematic_balance(self.rows[corner], bias / REFERENCE_BIAS_NA),
            idd=SUPPLY_PER_BIAS * bias * 1e-9) for corner in CORNERS}
        load = self.load_weight(comparator.load.w)
        weights = {name: 0.0 for name in size.groups(params)} | {
            "M1": 1.0, "M2": -1.0, "M3": load, "M4": -load}
        return Evaluation(params, balance, {corner: dict(weights) for corner in CORNERS},
                          {corner: 0.0 for corner in CORNERS})

    def edges(self, params):
        self.runs += len(CORNERS)
        bias = params.comparator.bias_current_na
        second = self.second_edge_na is not None and bias >= self.second_edge_na
        vdd = {name: corner.vdd for name, corner in CORNERS.items()}
        return Edges(params, {name: 0.1 if second else value for name, value in vdd.items()},
                     {name: 0.6 for name in CORNERS}, vdd)


def area(params):
    return 100.0 * params.comparator.input_pair.finger_w


def delays_us(fit, bias):
    """The loop's delay at each corner by hand, vos taken as zero."""
    comparator = START.comparator
    second_stage = bias * 1e-9 * comparator.second_load.units / comparator.bias.units
    return [(loop.fire_time(row["gm2_extracted_us"] * 1e-6 * bias / REFERENCE_BIAS_NA,
                            row["c1_ff"] * 1e-15, row["cc_ff"] * 1e-15, row["cpd_ff"] * 1e-15,
                            row["slope_mv_us"] * 1e3, row["swing_v"])
             + row["q2_fc"] * 1e-15 / second_stage) * 1e6
            for row in (fit["corner"][name] for name in CORNERS)]


def pair_between(lower, upper):
    """A pair budget that the finger `upper` meets and `lower` misses."""
    sigmas = [size.pair_sigma_mv(size.candidate(START, finger, 1.5, REFERENCE_BIAS_NA))
              for finger in (lower, upper)]
    assert sigmas[0] > sigmas[1]
    return sum(sigmas) / 2


def test_the_offset_binds_the_pair(targets, fit):
    assert max(delays_us(fit, 80)) < 0.95
    chosen = dataclasses.replace(targets, pair_sigma_mv=pair_between(1.75, 2.0), delay_us=0.95)
    fake = Fake(fit)
    found = size.size(chosen, fake, fit, area=area)
    comparator = found.params.comparator
    assert comparator.input_pair.finger_w == pytest.approx(2.0)
    assert found.binding["pair"] == "pair_sigma"
    assert comparator.load.w == 1.5
    assert found.binding["load"] == "narrowest choice"
    assert comparator.bias_current_na == 80
    assert found.binding["bias"] == "lowest choice"
    assert comparator.second_stage == size.second_stage_for(comparator.load)
    assert all(item.met for item in found.budgets)
    assert found.runs == fake.runs


def test_the_delay_binds_the_bias(targets, fit):
    delay = (max(delays_us(fit, 110)) + max(delays_us(fit, 120))) / 2
    chosen = dataclasses.replace(targets, pair_sigma_mv=2.4, delay_us=delay)
    found = size.size(chosen, Fake(fit), fit, area=area)
    comparator = found.params.comparator
    assert comparator.input_pair.finger_w == pytest.approx(1.25)
    assert found.binding["pair"] == "narrowest choice"
    assert comparator.bias_current_na == 120
    assert found.binding["bias"] == "delay"
    assert all(item.met for item in found.budgets)


def test_a_pair_too_large_for_the_area_is_refused(targets, fit):
    chosen = dataclasses.replace(targets, pair_sigma_mv=pair_between(1.75, 2.0),
                                 area_um2=190.0)
    fake = Fake(fit)
    with pytest.raises(SizingError, match="^area"):
        size.size(chosen, fake, fit, area=area)
    assert fake.runs == 0


def test_a_second_edge_at_the_lowest_bias_is_refused(targets, fit):
    with pytest.raises(SizingError, match="^second_edge"):
        size.size(targets, Fake(fit, second_edge_na=80), fit, area=area)


def test_a_delay_not_met_before_the_second_edge_is_refused(targets, fit):
    chosen = dataclasses.replace(targets, delay_us=0.5)
    with pytest.raises(SizingError, match="^delay"):
        size.size(chosen, Fake(fit, second_edge_na=120), fit, area=area)


def test_a_delay_out_of_reach_takes_the_fastest_bias_without_a_second_edge(targets, fit):
    assert min(delays_us(fit, 110)) > 0.5
    reason = "OUT falls again after its edge"
    chosen = dataclasses.replace(targets, delay_us=0.5, out_of_reach={"delay": reason})
    found = size.size(chosen, Fake(fit, second_edge_na=120), fit, area=area)
    assert found.params.comparator.bias_current_na == 110
    assert found.binding["bias"].endswith("delay out of reach")
    delays = [item for item in found.budgets if item.name == "delay"]
    assert len(delays) == len(CORNERS)
    assert all(not item.met and item.out_of_reach == reason for item in delays)
    assert all(item.met for item in found.budgets if item.name != "delay")


def test_a_load_that_fails_the_offset_moves_to_the_next_width(targets, fit):
    fake = Fake(fit, load_weight=lambda width: 2.0 if width < 2.0 else 0.1)
    found = size.size(targets, fake, fit, area=area)
    comparator = found.params.comparator
    assert comparator.load.w == 2.0
    assert found.binding["load"] == "offset_sigma"
    assert comparator.second_stage == size.second_stage_for(comparator.load)


# command

def test_the_command_refuses_a_missing_target_file(tmp_path, capsys):
    params_out = tmp_path / "frontend.toml"
    text = REFERENCE.read_text()
    params_out.write_text(text)
    missing = tmp_path / "absent.toml"
    status = main(["size", "--targets", str(missing), "--params-out", str(params_out),
                   "--out", str(tmp_path / "size")])
    assert status == 1
    assert str(missing) in capsys.readouterr().err
    assert params_out.read_text() == text


# a netlist without the second stage has no C1 and no balance
def test_a_netlist_without_the_second_stage_is_refused():
    found = extracted.Extraction(CASES / "extracted" / "no_stage2.spice")
    fets = [device for device in found.devices if "fet" in device.model]
    with pytest.raises(SizingError, match="stage1"):
        size.stage1_capacitance(found, fets, lambda device, parameter: 1e-15)
    with pytest.raises(SizingError, match="missing"):
        size.balance(found, {}, "the case without a second stage")


# signoff's values file as the comparison reads it

def test_signoff_values_by_row_and_corner():
    found = size._signoff_values(HERE / "values_good.csv")
    assert found == {("offset_sigma", "tt"): 1.98, ("area", None): 383.8}


@pytest.mark.parametrize("name, named", [
    ("values_header", "does not begin"),
    ("values_text", "not a number"),
    ("values_short_line", "fields"),
])
def test_a_broken_values_file_is_refused(name, named):
    with pytest.raises(SizingError, match=named):
        size._signoff_values(HERE / f"{name}.csv")


def test_a_missing_values_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="make signoff"):
        size._signoff_values(tmp_path / "values.csv")


@pytest.mark.parametrize("predicted, corners", [
    ({"tt": 2.0, "ss": 2.3, "ff": 2.1}, ["tt", "ss"]),
    ({"tt": 2.0, "ff": 2.1, "ss": 2.3}, ["tt", "ss"]),
    ({"tt": 2.4, "ss": 2.3}, ["tt"]),
    ({"tt": 2.0, "ss": 2.3, "ff": 2.3}, ["tt", "ss"]),
])
def test_mc_corners_are_tt_and_the_worst(predicted, corners):
    assert size.mc_corners(predicted) == corners


def test_mc_corners_need_tt():
    with pytest.raises(SizingError, match="tt"):
        size.mc_corners({"ss": 2.3})


def test_the_comparison_refuses_a_garbled_sizing(tmp_path, capsys):
    (tmp_path / "sizing.json").write_text("{ not json")
    assert main(["size", "--compare", "--out", str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_the_comparison_needs_a_sizing(tmp_path, capsys):
    assert main(["size", "--compare", "--out", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_a_balance_without_the_mirror_output_is_refused(tmp_path):
    text = netlist.render(START, "the sizer's test")
    lines = [line for line in text.splitlines() if not line.startswith("XM4 ")]
    path = tmp_path / "no_m4.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match="M4"):
        size.balance(extracted.Extraction(path), {}, "the case without M4")
