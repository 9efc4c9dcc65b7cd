import math

import pytest

from catpix.spice import benches, runner
from catpix.spice.runner import Run

NOMINAL_SLOPE = "{0.3/95u}"
STEEP_SLOPE = "{0.9/95u}"

# the final transient runs on for the 20 us in which OUT must stay high and stops at its
# first step past them, which is far shorter than 1 us
SETTLE_US = 20.0
OVERRUN_US = 1.0


def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def ends_after_settling(end_after_out_us) -> bool:
    end = number(end_after_out_us, "end_after_out_us")
    return SETTLE_US <= end <= SETTLE_US + OVERRUN_US


def stays_above_vss(pd_end_v) -> bool:
    return number(pd_end_v, "pd_end_v") >= 0


def ramp(name: str, slope: str, expect=("delay_us",), **params) -> Run:
    return Run(name, runner.bench("ramp"), runner.corner("tt"), params={"slope": slope} | params,
               expect=expect, normal_s=benches.NORMAL_S["ramp"]["schematic"])


class TestChecks:
    @pytest.mark.parametrize("end_us, holds", [(19.999, False), (20.0, True), (21.0, True),
                                               (21.001, False)])
    def test_end_band(self, end_us, holds):
        assert ends_after_settling(end_us) is holds

    @pytest.mark.parametrize("pd_v, holds", [(0.0, True), (-1e-6, False)])
    def test_vss_bound(self, pd_v, holds):
        assert stays_above_vss(pd_v) is holds

    @pytest.mark.parametrize("check, value", [
        (ends_after_settling, math.nan), (ends_after_settling, "20"),
        (stays_above_vss, None), (stays_above_vss, math.inf)])
    def test_bad_input_is_refused(self, check, value):
        with pytest.raises(ValueError):
            check(value)


def test_slope_overrides_the_deck_default():
    text = runner.compose(ramp("slope-compose", STEEP_SLOPE))
    lines = text.splitlines()
    default = next(index for index, line in enumerate(lines)
                   if line.startswith(".param") and f"slope={NOMINAL_SLOPE}" in line)
    override = lines.index(f".param slope={STEEP_SLOPE}")
    assert default < override < lines.index(".end")
    assert ".csparam slope_wanted={slope}" in lines


def test_steep_ramp_ends_after_settling():
    result = runner.simulate(ramp("test-ramp-steep", STEEP_SLOPE,
                                  expect=("slope_mv_us", "delay_us", "out_after_v",
                                          "end_after_out_us", "pd_end_v")))
    assert result["slope_mv_us"] == pytest.approx(3 * benches.RAMP_SLOPE_MV_US, rel=0.01)
    assert result["delay_us"] > 0
    assert result["out_after_v"] > result.run.corner.vdd / 2
    assert ends_after_settling(result["end_after_out_us"]), result["end_after_out_us"]
    assert stays_above_vss(result["pd_end_v"]), result["pd_end_v"]


@pytest.mark.parametrize("case, params, message", [
    ("zero", {"slope": "0"}, "slope = 0 V/s"),
    ("negative", {"slope": "-1k"}, "slope = -1000 V/s"),
    ("text", {"slope": "abc"}, "undefined parameter [abc]"),
    ("zero-step", {"slope": NOMINAL_SLOPE, "step_fall": "0"}, "step_fall = 0 V")])
def test_garbled_input_is_named(case, params, message):
    with pytest.raises(runner.SimulationError) as error:
        runner.simulate(ramp(f"test-ramp-garbled-{case}", **params))
    assert message.lower() in str(error.value).lower()
