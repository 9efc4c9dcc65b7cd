import json

import pytest

from catpix import size
from catpix.spice import netlist, runner

from conftest import CASES, ROOT, signed_off, signed_off_sigma

SIZING = ROOT / "build" / "size" / "sizing.json"
# the plan's agreement of the sizer with the benches
MC_TOLERANCE = 0.30
DELAY_TOLERANCE = 0.20
MC_SAMPLES = 40


def relative_error(measured: float, predicted: float) -> float:
    return abs(measured - predicted) / abs(predicted)


@pytest.fixture(scope="session")
def simulator(tmp_path_factory):
    return size.Simulator(tmp_path_factory.mktemp("size"))


@pytest.fixture(scope="session")
def product_sizing(simulator):
    sizing = size.size(size.load_targets(), simulator, size.load_fit())
    # the extracted tests, which follow signoff, read the estimates from here
    netlist.save(json.dumps(size.result_json(sizing), indent=2) + "\n", SIZING)
    return sizing


# the block that make builds and signoff judges is the sizer's

def test_product_is_the_sizers_choice(product_sizing):
    assert size.params_text(product_sizing) == size.PRODUCT.read_text()


def test_product_budgets(product_sizing):
    unmet = [item for item in product_sizing.budgets if not item.met]
    assert all(item.name == "delay" and item.out_of_reach for item in unmet), \
        [item.text() for item in unmet]


# each choice seen from the side that binds it: the choice meets its budget and the one
# before it in the target file misses it

BINDS = {
    "binds_offset": {"pair": "pair_sigma", "load": "narrowest choice", "bias": "lowest choice"},
    "binds_delay": {"pair": "narrowest choice", "load": "narrowest choice", "bias": "delay"},
}


@pytest.mark.parametrize("case", sorted(BINDS))
def test_choice_binds(simulator, case):
    targets = size.load_targets(CASES / "size" / f"{case}.toml")
    fit = size.load_fit()
    sizing = size.size(targets, simulator, fit)
    assert sizing.binding == BINDS[case]
    assert all(item.met for item in sizing.budgets)
    comparator = sizing.params.comparator
    start = size.candidate(sizing.params, comparator.input_pair.finger_w, comparator.load.w,
                           comparator.bias_current_na)
    assert start == sizing.params
    if BINDS[case]["pair"] == "pair_sigma":
        fingers = targets.pair_finger_w_um
        before = fingers[fingers.index(comparator.input_pair.finger_w) - 1]
        narrower = size.candidate(sizing.params, before, comparator.load.w,
                                  comparator.bias_current_na)
        assert size.pair_sigma_mv(narrower) > targets.pair_sigma_mv >= \
            size.pair_sigma_mv(sizing.params)
    if BINDS[case]["bias"] == "delay":
        biases = targets.bias_current_na
        before = biases[biases.index(comparator.bias_current_na) - 1]
        weaker = size.candidate(sizing.params, comparator.input_pair.finger_w,
                                comparator.load.w, before)
        missed = size.delay_budgets(simulator.evaluate(weaker), targets, fit["corner"])
        assert not all(item.met for item in missed)


# the prediction against fixed-seed Monte Carlo on the schematic, at tt and the worst corner

def mc_corners(sizing) -> list[str]:
    return size.mc_corners({corner: values["offset_sigma_mv"]
                            for corner, values in sizing.estimates.items()})


@pytest.fixture(scope="session")
def schematic_mc(product_sizing):
    return size.schematic_mc(mc_corners(product_sizing), MC_SAMPLES)


def test_mc_agreement_on_the_schematic(product_sizing, schematic_mc):
    for corner, sigma in schematic_mc.items():
        predicted = product_sizing.estimates[corner]["offset_sigma_mv"]
        assert relative_error(sigma, predicted) <= MC_TOLERANCE, (corner, sigma, predicted)


# after extraction, against signoff's own runs

@pytest.fixture(scope="module")
def recorded():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; the schematic tests write it before signoff")
    found = json.loads(SIZING.read_text())
    if found["params"] + "\n" not in size.PRODUCT.read_text():
        pytest.fail(f"{SIZING} sized another block than {size.PRODUCT}")
    return found


@pytest.mark.extracted
@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_delay_estimate_against_extracted_ramp(recorded, corner):
    measured = signed_off("ramp", corner)["delay_us"]
    predicted = recorded["estimates"][corner]["delay_us"]
    assert relative_error(measured, predicted) <= DELAY_TOLERANCE, (measured, predicted)


@pytest.mark.extracted
def test_mc_agreement_on_the_extracted_netlist(recorded):
    predicted = {corner: values["offset_sigma_mv"]
                 for corner, values in recorded["estimates"].items()}
    for corner in size.mc_corners(predicted):
        sigma = signed_off_sigma(corner, MC_SAMPLES)
        assert relative_error(sigma, predicted[corner]) <= MC_TOLERANCE, (corner, sigma,
                                                                           predicted[corner])


# the sizer's own margin on the delay, which the block misses where the bias is capped by
# the second edge; listed as catpix:miss:delay_margin_second_edge in signoff/pending
DELAY_MARGIN_MISSES = {"tt", "ss"}


@pytest.mark.extracted
@pytest.mark.parametrize("corner", list(runner.corners()))
def test_delay_meets_the_sizers_margin(corner, request):
    if corner in DELAY_MARGIN_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=(
            "OUT falls again after its edge before the delay reaches 0.7 us; "
            "catpix:miss:delay_margin_second_edge")))
    margin = size.load_targets().delay_us
    assert signed_off("ramp", corner)["delay_us"] <= margin


# a load's weight against equation (19)'s gm4 / gm2 from the same netlist's balance
WEIGHT_TOLERANCE = 0.10


def test_load_weight_against_transconductance_ratio(simulator, product_sizing):
    evaluation = simulator.evaluate(product_sizing.params)
    for corner, found in evaluation.balance.items():
        weights = evaluation.weights[corner]
        # a source on M1's gate is one on VREF, and on M2's one on PD
        assert weights["M1"] == pytest.approx(1.0, abs=1e-3)
        assert weights["M2"] == pytest.approx(-1.0, abs=1e-3)
        assert weights["M3"] > 0 > weights["M4"]
        ratio = found.gm4 / found.gm2
        for name in ("M3", "M4"):
            weight = abs(evaluation.weights[corner][name])
            assert relative_error(weight, ratio) <= WEIGHT_TOLERANCE, (corner, name, weight, ratio)
