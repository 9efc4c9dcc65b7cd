import dataclasses
import math
import statistics
import tomllib

import pytest
import sympy

from catpix import params
from catpix.model import pelgrom
from catpix.model.pelgrom import FitError, KitMismatch, Sample, Size, SizeFit
from catpix.spice import runner
from catpix.spice.netlist import save

from conftest import ROOT

# the kit's constants and the nfet geometry factor, as the plan writes them
NFET_MV_UM = 3.356
PFET_MV_UM = 5.856


def nfet_factor(w: float, l: float) -> float:
    return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)


# the kit's expression

def test_kit_constants_are_the_hand_figures():
    assert pelgrom.kit_mismatch("nfet").constant_v_um * 1e3 == pytest.approx(NFET_MV_UM)
    assert pelgrom.kit_mismatch("pfet").constant_v_um * 1e3 == pytest.approx(PFET_MV_UM)
    # pair constants: sqrt(2) times the device's
    assert math.sqrt(2) * pelgrom.kit_mismatch("nfet").constant_v_um * 1e3 == pytest.approx(
        4.746, rel=1e-3)
    assert pelgrom.kit_mismatch("pfet").pair_mv_um(1, 1) == pytest.approx(8.282, rel=1e-3)


@pytest.mark.parametrize("w, l", [(1.0, 8.0), (0.42, 20.0), (7.0, 1.0), (10.0, 0.15), (2.0, 8.0)])
def test_nfet_geometry_factor_is_the_hand_expression(w, l):
    kit = pelgrom.kit_mismatch("nfet")
    assert kit.pair_mv_um(w, l) == pytest.approx(math.sqrt(2) * NFET_MV_UM * nfet_factor(w, l),
                                                 rel=1e-9)
    assert kit.device_sigma_v(w, l, 2) == pytest.approx(
        NFET_MV_UM * 1e-3 * nfet_factor(w, l) / math.sqrt(2 * w * l), rel=1e-9)


def test_nfet_geometry_factor_at_the_plans_sizes():
    kit = pelgrom.kit_mismatch("nfet")
    assert kit.factor(1, 8) == pytest.approx(1.22, abs=0.005)
    assert kit.factor(0.42, 20) == pytest.approx(1.55, abs=0.005)


@pytest.mark.parametrize("w, l", [(0.42, 4.0), (10.0, 0.15), (3.0, 3.0)])
def test_pfet_has_no_geometry_factor(w, l):
    assert pelgrom.kit_mismatch("pfet").pair_mv_um(w, l) == pytest.approx(
        math.sqrt(2) * PFET_MV_UM)


def test_wrong_kit_is_named():
    with pytest.raises(FitError, match=r"kit nokit is not installed: .*nokit does not exist"):
        pelgrom.kit_mismatch("nfet", kit="nokit")


def test_fit_on_a_wrong_kit_runs_nothing():
    with pytest.raises(FitError, match="kit nokit"):
        pelgrom.fit([Size("nfet", 1.0, 1.0)], kit="nokit", samples=2)


def test_unknown_device_is_refused():
    with pytest.raises(FitError, match="device must be one of nfet, pfet, got 'nokit'"):
        pelgrom.kit_mismatch("nokit")


# kit files read from a copy under a temporary PDK_ROOT

GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 4.000e-03 ;  Pmos VT
"""
FET = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nrd = {0.14/w} nrs = {0.14/w}
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mn d g s b nmodel l = {l} w = {w}
+ delvto = {swx_vth*(0.1/l+0.9)}
.model nmodel.1 nmos
.ends
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Mp d g s b pmodel l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8*(0.5/w+1)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends
"""


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(GLOBAL)
    (folder / "models_fet.spice").write_text(FET)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_the_expression_is_read_from_the_kit(kit_copy):
    nfet = pelgrom.kit_mismatch("nfet")
    assert nfet.constant_v_um == pytest.approx(2e-3)
    assert nfet.pair_mv_um(1.0, 0.5) == pytest.approx(math.sqrt(2) * 2.0 * (0.1 / 0.5 + 0.9))
    # the corner shift's own factor is not the mismatch term's
    assert pelgrom.kit_mismatch("pfet").pair_mv_um(0.5, 1.0) == pytest.approx(math.sqrt(2) * 4.0)


@pytest.mark.parametrize("file, old, new, message", [
    ("models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2.000e-03", "",
     "does not set sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("models_fet.spice", ".subckt  sky130_fd_pr__nfet_01v8", ".subckt  nokit_nfet",
     "has no subcircuit sky130_fd_pr__nfet_01v8"),
    ("models_fet.spice", "+ delvto = {swx_vth*(0.1/l+0.9)}", "", "sets no delvto"),
    ("models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "1.0/sqrt(l*w*mult)}",
     "is not sw_mm_vth0 times a function of w and l"),
    ("models_fet.spice", "{swx_vth*(0.1/l+0.9)}", "{swx_vth*(0.1/l+0.9))}", "cannot read"),
    ("models_fet.spice", "{swx_vth*(0.1/l+0.9)}", "{swx_vth*(0.1/l+0.9)*nf}",
     "is not sw_mm_vth0 times a function of w and l"),
])
def test_garbled_kit_files_are_refused(kit_copy, file, old, new, message):
    path = kit_copy / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(FitError, match=message):
        pelgrom.kit_mismatch("nfet")


def test_missing_kit_file_is_named(kit_copy):
    (kit_copy / "models_fet.spice").unlink()
    with pytest.raises(FitError, match=r"kit sky130A has no .*models_fet\.spice"):
        pelgrom.kit_mismatch("nfet")


# sizes and decks

@pytest.mark.parametrize("arguments, message", [
    (("nokit", 1.0, 1.0), "device must be one of nfet, pfet, got 'nokit'"),
    (("nfet", 0.41, 1.0), "outside the kit's bins"),
    (("nfet", 1.0, 0.149), "outside the kit's bins"),
    (("pfet", 1.0, 20.01), "outside the kit's bins"),
    (("pfet", math.nan, 1.0), "w must be a finite number"),
    (("pfet", 1.0, "3"), "l must be a finite number"),
    (("pfet", 1.0, 1.0, 0), "units must be a whole number from 1"),
    (("pfet", 1.0, 1.0, True), "units must be a whole number from 1"),
])
def test_bad_sizes_are_refused(arguments, message):
    with pytest.raises(FitError, match=message):
        Size(*arguments)


@pytest.mark.parametrize("arguments", [("nfet", 0.42, 0.15), ("pfet", 1.0, 20.0, 2)])
def test_sizes_at_the_bins_pass(arguments):
    assert Size(*arguments).area_um2 > 0


@pytest.mark.parametrize("device, rail", [("nfet", "vss"), ("pfet", "vdd")])
def test_deck_repeats_each_unit_and_feeds_each_side(device, rail):
    deck = pelgrom.deck(Size(device, 3.0, 3.0, 2))
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert len(instances) == 4
    assert all(f"{rail} {rail} {pelgrom.MODELS[device]} w=3 l=3" in line for line in instances)
    assert not any(" m=" in line or "mult" in line for line in instances)
    # each side takes two units of 10 nA a square, and 10 uA a square at the strong level
    assert deck.count("{2*unit_low}") == 2
    assert ".param unit_low=1e-08 unit_high=1e-05" in deck


def test_fit_plans_forty_seeds_a_size():
    runs = pelgrom.plan([Size("pfet", 6.0, 3.0)])
    assert [run.seed for run in runs] == list(range(1, 41))
    assert all(run.netlist is None and run.corner.name == "tt" for run in runs)


def test_short_form_keeps_sizes_of_the_full_one():
    full = set(pelgrom.sizes())
    short = pelgrom.sizes(short=True)
    assert set(short) < full
    assert len([size for size in full if size.device == "nfet" and pelgrom.in_law(size)]) == 5
    assert len([size for size in full if size.device == "pfet" and pelgrom.in_law(size)]) == 5
    assert min(size.w for size in full) == 0.42 and max(size.w for size in full) == 10.0


# one sample from the gate differences at two currents

def figures(**changes) -> dict:
    # threshold difference 2 mV, current factor 0.5 %, I/gm 40 mV and 150 mV
    values = {"gate_low_mv": 2.0 - 40 * 0.005, "drive_low_mv": 40.0, "shift_mv": 2.1,
              "gate_high_mv": 2.0 - 150 * 0.005, "drive_high_mv": 150.0}
    return values | changes


def test_sample_separates_threshold_and_current_factor():
    found = pelgrom.sample(figures())
    assert found.threshold_mv == pytest.approx(2.0)
    assert found.beta == pytest.approx(0.005)
    assert found.shift_mv == 2.1


@pytest.mark.parametrize("name", pelgrom.FIGURES)
def test_sample_without_a_figure_is_refused(name):
    values = figures()
    del values[name]
    with pytest.raises(FitError, match=f"fit-x: figure\\(s\\) {name} missing"):
        pelgrom.sample(values, "fit-x")


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.0", None, True])
def test_sample_with_a_garbled_figure_is_refused(value):
    with pytest.raises(FitError, match="figure gate_high_mv is .*not a finite number"):
        pelgrom.sample(figures(gate_high_mv=value))


@pytest.mark.parametrize("low, high", [(40.0, 40.0), (150.0, 40.0), (0.0, 40.0), (-1.0, 40.0)])
def test_sample_needs_a_rising_drive(low, high):
    with pytest.raises(FitError, match="I/gm must rise"):
        pelgrom.sample(figures(drive_low_mv=low, drive_high_mv=high))


# a size from its samples

PFET = KitMismatch("pfet", 5.856e-3, sympy.Integer(1))


def test_summary_against_a_hand_calculation():
    shifts = [1.0, -1.0, 2.0, -2.0]
    found = [Sample(0.99 * shift, 0.001 * shift, shift) for shift in shifts]
    size = Size("pfet", 2.0, 2.0)
    fit = pelgrom.summarise(size, found, PFET)
    sigma = math.sqrt(sum((0.99 * shift) ** 2 for shift in shifts) / 3)
    kit_sigma = math.sqrt(2) * 5.856 / 2.0
    assert fit.sigma_mv == pytest.approx(sigma)
    assert fit.sample_mv_um == pytest.approx(sigma * 2.0)
    assert fit.kit_mv_um == pytest.approx(kit_sigma * 2.0)
    assert fit.reach == pytest.approx(0.99)
    assert fit.fitted_mv_um == pytest.approx(0.99 * math.sqrt(2) * 5.856)
    assert fit.beta_own_pct == pytest.approx(0.0, abs=1e-12)
    assert fit.beta_sigma_pct == pytest.approx(0.1 * math.sqrt(10 / 3))
    assert fit.worst_residual == pytest.approx(0.0, abs=1e-12)


def test_summary_refuses_too_few_samples_and_no_mismatch():
    size = Size("pfet", 2.0, 2.0)
    with pytest.raises(FitError, match="at least two samples"):
        pelgrom.summarise(size, [Sample(1.0, 0.0, 1.0)], PFET)
    with pytest.raises(FitError, match="shifts are all zero"):
        pelgrom.summarise(size, [Sample(1.0, 0.0, 0.0), Sample(-1.0, 0.0, 0.0)], PFET)
    with pytest.raises(FitError, match="kit expression is for pfet"):
        pelgrom.summarise(Size("nfet", 2.0, 2.0), [Sample(1.0, 0.0, 1.0)] * 2, PFET)


@pytest.mark.parametrize("residuals", [[0.3, -0.01, 0.1], [0.01, 0.1, -0.3], [-0.3, 0.3, 0.0]])
def test_worst_residual_in_any_order(residuals):
    assert pelgrom.worst_residual(residuals, 2.0) == pytest.approx(0.15)


@pytest.mark.parametrize("residuals", [[], [0.1, math.nan]])
def test_worst_residual_of_nothing_or_garbage_fails(residuals):
    with pytest.raises(FitError):
        pelgrom.worst_residual(residuals, 2.0)


@pytest.mark.parametrize("values", [[1.0, 1.2, 1.1], [1.2, 1.0, 1.1]])
def test_spread_in_either_order(values):
    assert pelgrom.spread(values) == pytest.approx(0.2)


@pytest.mark.parametrize("values", [[], [0.0, 1.0], [-1.0, 1.0]])
def test_spread_needs_positive_values(values):
    with pytest.raises(FitError, match="spread needs positive values"):
        pelgrom.spread(values)


def test_sample_band_against_wilson_hilferty():
    # chi-square quantile k (1 - 2/(9k) + z sqrt(2/(9k)))^3 with z = 3.2905 for 99.9 %
    degrees = 39
    low, high = (
        math.sqrt((1 - 2 / (9 * degrees) + z * math.sqrt(2 / (9 * degrees))) ** 3)
        for z in (-3.2905, 3.2905))
    band = pelgrom.sample_band(40)
    assert band[0] == pytest.approx(low, rel=0.01)
    assert band[1] == pytest.approx(high, rel=0.01)


def test_sample_band_of_three_samples_in_closed_form():
    # chi-square with 2 degrees of freedom is exponential with mean 2, so the quantile of
    # p is -2 ln(1 - p), and each bound is the root of that over 2
    low, high = pelgrom.sample_band(3)
    assert low == pytest.approx(math.sqrt(-math.log(1 - 0.0005)), rel=1e-9)
    assert high == pytest.approx(math.sqrt(-math.log(0.0005)), rel=1e-9)


def test_sample_band_of_two_samples_from_the_normal_quantile():
    # chi-square with 1 degree of freedom is a squared normal draw
    low, high = pelgrom.sample_band(2)
    normal = statistics.NormalDist()
    assert low == pytest.approx(normal.inv_cdf(0.5 + 0.0005 / 2), rel=1e-6)
    assert high == pytest.approx(normal.inv_cdf(1 - 0.0005 / 2), rel=1e-6)


@pytest.mark.parametrize("samples", [1, 0, 2.5, True, "40"])
def test_sample_band_needs_two_samples(samples):
    with pytest.raises(FitError, match="samples must be a whole number from 2"):
        pelgrom.sample_band(samples)


# the fit's own checks, a case just past each limit and one just inside

def size_fit(device="pfet", w=3.0, l=3.0, units=1, ratio=1.0, reach=1.0, residual=0.0,
             beta_own=0.0) -> SizeFit:
    size = Size(device, w, l, units)
    kit = math.sqrt(2) * 5.856
    sigma = ratio * kit / math.sqrt(size.area_um2)
    return SizeFit(size=size, samples=40, sigma_mv=sigma, sample_mv_um=ratio * kit,
                   kit_mv_um=kit, reach=reach, fitted_mv_um=reach * kit, beta_sigma_pct=0.1,
                   beta_own_pct=beta_own, worst_residual=residual)


def test_a_clean_fit_has_no_problems():
    assert pelgrom.problems([size_fit(), size_fit(w=6.0), size_fit(units=2)]) == []


@pytest.mark.parametrize("changes, message", [
    ({"reach": 1.051}, "reaches the gate"),
    ({"reach": 0.949}, "reaches the gate"),
    ({"residual": 0.051}, "leaves the reach line"),
    ({"beta_own": 0.051}, "current-factor mismatch of its own"),
])
def test_just_past_each_limit_fails(changes, message):
    found = pelgrom.problems([size_fit(**changes)])
    assert len(found) == 1 and message in found[0], found


@pytest.mark.parametrize("changes", [{"reach": 1.049}, {"reach": 0.951}, {"residual": 0.049},
                                     {"beta_own": 0.049}])
def test_just_inside_each_limit_passes(changes):
    assert pelgrom.problems([size_fit(**changes)]) == []


def test_short_channel_and_split_pair_are_outside_the_reach_and_residual_limits():
    assert pelgrom.problems([size_fit(w=10.0, l=0.15, reach=0.93)]) == []
    assert pelgrom.problems([size_fit(units=2, residual=0.057)]) == []


def test_sample_ratio_just_past_and_inside_the_band():
    low, high = pelgrom.sample_band(40)
    for ratio, failing in ((low * 0.999, True), (low * 1.001, False), (high * 1.001, True),
                           (high * 0.999, False)):
        found = pelgrom.problems([size_fit(ratio=ratio)])
        assert bool(found) == failing, (ratio, found)


@pytest.mark.parametrize("first, second", [(1.0, 1.031), (1.031, 1.0)])
def test_ratios_that_spread_over_sizes_fail_in_either_order(first, second):
    found = pelgrom.problems([size_fit(w=0.42, l=4.0, ratio=first), size_fit(w=10.0, l=20.0,
                                                                            ratio=second)])
    assert len(found) == 1 and "spreads by 3.1%" in found[0], found


@pytest.mark.parametrize("first, second", [(1.0, 1.029), (1.029, 1.0)])
def test_ratios_that_spread_less_pass_in_either_order(first, second):
    assert pelgrom.problems([size_fit(w=0.42, l=4.0, ratio=first),
                             size_fit(w=10.0, l=20.0, ratio=second)]) == []


@pytest.mark.parametrize("scale, failing", [(1.031, True), (1.029, False), (0.969, True),
                                            (0.971, False)])
def test_unit_against_whole_is_the_root_of_the_areas(scale, failing):
    whole = size_fit(w=6.0)
    # a 3 / 3 unit whose sigma is off the root of the areas by `scale`
    unit = dataclasses.replace(size_fit(), sigma_mv=whole.sigma_mv * math.sqrt(2) * scale)
    found = [item for item in pelgrom.problems([whole, unit]) if "root of the areas" in item]
    assert bool(found) == failing, found


@pytest.mark.parametrize("reach, failing", [(1.031, True), (1.029, False), (0.969, True),
                                            (0.971, False)])
def test_split_pair_against_whole_at_equal_areas(reach, failing):
    found = pelgrom.problems([size_fit(w=6.0), size_fit(units=2, reach=reach)])
    found = [item for item in found if "equal areas" in item]
    assert bool(found) == failing, found


# the law and the table

def test_table_round_trip_and_law(tmp_path):
    fits = [size_fit(device="nfet", w=1.0, l=8.0, reach=0.99),
            size_fit(device="nfet", w=7.0, l=1.0, reach=0.98),
            size_fit(device="nfet", w=10.0, l=0.15, reach=0.5),
            size_fit(device="pfet", w=3.0, l=3.0, reach=0.97),
            size_fit(device="pfet", w=6.0, l=3.0, reach=0.99)]
    path = tmp_path / "table.toml"
    save(pelgrom.table_text(fits, runner.KIT, "python -m catpix fit"), path)
    table = pelgrom.load_table(path)
    assert path.read_text().startswith("# generated by `python -m catpix fit`")
    # the short channel stays out of the law
    assert table["law"]["nfet"]["reach"] == pytest.approx(0.985)
    assert table["law"]["nfet"]["l_um"] == [1, 8]
    assert table["law"]["pfet"]["a_vt_mv_um"] == pytest.approx(0.98 * math.sqrt(2) * PFET_MV_UM)
    assert pelgrom.a_vt("nfet", 2.0, 4.0, table) == pytest.approx(
        0.985 * math.sqrt(2) * NFET_MV_UM * nfet_factor(2.0, 4.0), rel=1e-5)
    assert pelgrom.a_vt("pfet", 4.0, 3.0, table) == pytest.approx(0.98 * math.sqrt(2) * PFET_MV_UM,
                                                                  rel=1e-5)


@pytest.mark.parametrize("reaches", [(0.97, 0.98, 1.02), (1.02, 0.97, 0.98)])
def test_law_is_the_mean_reach_of_the_laws_sizes(reaches):
    # the mean of 0.97, 0.98 and 1.02 is 0.99, their median 0.98
    sizes = ((1.0, 8.0), (7.0, 1.0), (2.0, 8.0))
    fits = [size_fit(device="pfet", w=w, l=l, reach=reach) for (w, l), reach in zip(sizes, reaches)]
    fits.append(size_fit(device="pfet", w=10.0, l=0.15, reach=0.5))
    assert pelgrom.law(fits) == {"pfet": pytest.approx(0.99, rel=1e-12)}


@pytest.mark.parametrize("device, w, l", [("nfet", 7.01, 2.0), ("nfet", 1.0, 0.99),
                                          ("nfet", 1.0, 8.01), ("pfet", 0.41, 3.0)])
def test_law_refuses_sizes_outside_its_range(tmp_path, device, w, l):
    fits = [size_fit(device="nfet", w=1.0, l=8.0), size_fit(device="nfet", w=7.0, l=1.0),
            size_fit(device="pfet", w=3.0, l=3.0), size_fit(device="pfet", w=6.0, l=3.0)]
    path = tmp_path / "table.toml"
    save(pelgrom.table_text(fits, runner.KIT, "python -m catpix fit"), path)
    with pytest.raises(FitError, match="outside the fitted range"):
        pelgrom.a_vt(device, w, l, pelgrom.load_table(path))


def test_law_on_another_kit_is_refused():
    with pytest.raises(FitError, match="fitted on kit sky130A, not nokit"):
        pelgrom.a_vt("pfet", 3.0, 3.0, kit="nokit")


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("kit = ", "is not valid TOML"),
    ('kit = "sky130A"\nsamples = 40\nsize = []\n', "lacks law"),
    ('kit = "sky130A"\nsamples = 40\nsize = []\n[law.nfet]\nreach = 1.0\n',
     "law.nfet lacks a_vt_mv_um"),
    ('kit = "sky130A"\nsamples = 40\nsize = []\n[law.nfet]\nreach = 1.0\na_vt_mv_um = 4.7\n'
     'w_um = [1, 2]\nl_um = [1, 2]\n', "has no law for pfet"),
])
def test_garbled_tables_are_refused(tmp_path, text, message):
    path = tmp_path / "table.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FitError, match=message):
        pelgrom.load_table(path)


def test_table_with_a_bad_constant_is_refused(tmp_path):
    text = pelgrom.TABLE.read_text().replace("a_vt_mv_um = ", "a_vt_mv_um = -", 1)
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(FitError, match=r"law.nfet.a_vt_mv_um is -"):
        pelgrom.load_table(path)


# the committed table

def committed_fits() -> list[SizeFit]:
    table = pelgrom.load_table()
    fits = []
    for row in table["size"]:
        size = Size(row["device"], float(row["w_um"]), float(row["l_um"]), row["units"])
        fits.append(SizeFit(size, row["samples"], row["sigma_mv"], row["sample_mv_um"],
                            row["kit_mv_um"], row["reach"], row["fitted_mv_um"],
                            row["beta_sigma_pct"], row["beta_own_pct"], row["worst_residual"]))
    return fits


def test_committed_table_is_the_full_fit():
    table = pelgrom.load_table()
    assert table["command"] == "python -m catpix fit"
    assert table["samples"] == pelgrom.SAMPLES
    assert {fit.size for fit in committed_fits()} == set(pelgrom.sizes())
    assert pelgrom.problems(committed_fits()) == []


def test_committed_kit_expression_is_todays_kit():
    for fit in committed_fits():
        kit = pelgrom.kit_mismatch(fit.size.device)
        assert fit.kit_mv_um == pytest.approx(kit.pair_mv_um(fit.size.w, fit.size.l), rel=1e-5)


def test_committed_law_at_the_products_pair_and_load():
    # the input pair's finger and the load, each against the law's hand form
    table = pelgrom.load_table()
    comparator = params.load(ROOT / "params" / "frontend.toml").comparator
    pair, load = comparator.input_pair, comparator.load
    assert pelgrom.a_vt("pfet", pair.finger_w, pair.l) == pytest.approx(
        table["law"]["pfet"]["reach"] * math.sqrt(2) * PFET_MV_UM, rel=1e-5)
    assert pelgrom.a_vt("nfet", load.finger_w, load.l) == pytest.approx(
        table["law"]["nfet"]["reach"] * math.sqrt(2) * NFET_MV_UM
        * nfet_factor(load.finger_w, load.l), rel=1e-5)


# the short form that CI runs: fewer sizes, the same seeds, so the same figures

@pytest.fixture(scope="module")
def short_fit():
    return pelgrom.fit(pelgrom.sizes(short=True))


def test_short_fit_has_no_problems(short_fit):
    assert pelgrom.problems(short_fit) == []


def test_short_fit_reproduces_the_committed_table(short_fit):
    committed = {fit.size: fit for fit in committed_fits()}
    for fit in short_fit:
        row = committed[fit.size]
        for name in ("sigma_mv", "sample_mv_um", "kit_mv_um", "reach", "fitted_mv_um"):
            assert getattr(fit, name) == pytest.approx(getattr(row, name), rel=1e-5), (
                fit.size.label, name)


def test_short_fit_holds_the_geometry_factor_and_the_areas(short_fit):
    by_label = {fit.size.label: fit for fit in short_fit}
    # 0.42 / 20 and 7 / 1 see the same draws, so their ratio is the factors' ratio
    narrow, wide = by_label["nfet-0.42x20-u1"], by_label["nfet-7x1-u1"]
    ratio = (narrow.sample_mv_um / wide.sample_mv_um)
    assert ratio == pytest.approx(nfet_factor(0.42, 20.0) / nfet_factor(7.0, 1.0), rel=0.03)
    areas = pelgrom.area_ratios(short_fit)
    assert areas["unit_over_whole"] == pytest.approx(math.sqrt(2), rel=0.03)
    assert areas["split_over_whole_fitted"] == pytest.approx(1.0, rel=0.03)


def test_table_text_is_valid_toml(short_fit):
    text = pelgrom.table_text(short_fit, runner.KIT, "python -m catpix fit --short")
    assert tomllib.loads(text)["command"] == "python -m catpix fit --short"


def test_datasheet_table_is_the_committed_fit():
    committed = (runner.ROOT / "doc" / "avt_fit.rst").read_text()
    assert committed == pelgrom.rst_table(pelgrom.load_table())
