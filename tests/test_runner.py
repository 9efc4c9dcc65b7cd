from pathlib import Path

import pytest

from catpix.spice import runner
from catpix.spice.runner import BenchError, Run, SimulationError

DIVIDER = """resistor divider
V1 top 0 {vdd}
R1 top mid 1k
R2 mid 0 1k
.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
"""

PAIR = """threshold mismatch of two equal nfet units
V1 gate 0 0.9
X1 gate gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
X2 gate gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.control
op
let difference_na = (@m.x1.msky130_fd_pr__nfet_01v8[id]-@m.x2.msky130_fd_pr__nfet_01v8[id])*1e9
echo "difference_na = $&difference_na"
.endc
.end
"""


def tt():
    return runner.corner("tt")


def test_corners_come_from_the_limits_file():
    corners = runner.corners()
    assert list(corners) == ["tt", "ss", "ss_cold", "sf_cold", "ff"]
    assert corners["sf_cold"].process == "sf"
    assert corners["ss_cold"].temp == -40
    assert corners["ff"].vdd == 1.98


def test_unknown_corner_is_refused():
    with pytest.raises(BenchError, match="nokit_hot"):
        runner.corner("nokit_hot")


def test_limits_with_an_unknown_process_are_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(BenchError, match="nokit"):
        runner.corners(limits)


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        runner.corners(tmp_path / "absent.toml")


def test_header_names_section_temperature_supply_and_netlist():
    text = runner.compose(Run("header", DIVIDER, runner.corner("sf_cold")))
    lines = text.splitlines()
    assert lines[0] == "resistor divider"
    assert lines[1].startswith(".lib ") and lines[1].endswith("sky130.lib.spice sf")
    assert ".temp -40" in lines
    assert ".param vdd=1.62" in lines
    assert f".include {runner.SCHEMATIC}" in lines


def test_mismatch_uses_the_mm_section_and_a_seed_by_sample():
    text = runner.compose(Run("header", DIVIDER, tt(), sample=4))
    assert f".option seed={runner.SEED_BASE + 4}" in text
    assert "sky130.lib.spice tt_mm" in text


def test_overrides_follow_the_deck_before_end():
    text = runner.compose(Run("header", DIVIDER, tt(), params={"treset": "1n"},
                              extra=("Cload mid 0 1p",)))
    lines = text.splitlines()
    assert lines[-3:] == [".param treset=1n", "Cload mid 0 1p", ".end"]


def test_deck_with_its_own_models_is_refused():
    deck = DIVIDER.replace("V1 top", ".lib nokit.lib tt\nV1 top")
    with pytest.raises(BenchError, match="own models"):
        runner.compose(Run("own-models", deck, tt()))


def test_deck_without_title_is_refused():
    with pytest.raises(BenchError, match="title"):
        runner.compose(Run("no-title", ".param a=1\n" + DIVIDER, tt()))


def test_missing_netlist_is_refused():
    missing = Path("build/nokit/pixel_frontend.spice")
    with pytest.raises(BenchError, match="nokit/pixel_frontend.spice"):
        runner.simulate(Run("missing-netlist", DIVIDER, tt(), netlist=missing))


def test_missing_bench_is_refused():
    with pytest.raises(BenchError, match="nokit"):
        runner.bench("nokit")


def test_repeated_run_names_are_refused():
    run = Run("twice", DIVIDER, tt())
    with pytest.raises(BenchError, match="twice"):
        runner.simulate_all([run, run])


@pytest.mark.parametrize("line, message", [
    ("gain_db = 1.2.3", "gain_db"),
    ("gain_db = nan", "gain_db"),
    ("gain_db = -inf", "gain_db"),
    ("gain_db = ", "gain_db"),
    ("gain_db = 40 dB", "gain_db"),
    ("gain_db = $&gain_db", "gain_db"),
])
def test_garbled_figures_are_refused(line, message):
    with pytest.raises(SimulationError, match=message):
        runner.parse(f"Note: start\n{line}\n", "garbled")


def test_meas_lines_and_plain_figures_parse():
    text = ("tcross              =  1.000000e-04\n"
            "iavg                =  -4.889076e-07 from=  1.150040e-05 to=  1.205500e-05\n"
            "delay_us = 0.5402\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(out) = 1.8\n")
    assert runner.parse(text, "meas") == {
        "tcross": 1e-4, "iavg": -4.889076e-07, "delay_us": 0.5402}


def test_figure_printed_twice_is_refused():
    with pytest.raises(SimulationError, match="delay_us"):
        runner.parse("delay_us = 1\ndelay_us = 2\n", "twice")


def test_failed_measurement_is_refused():
    text = " meas tran tout when v(out)=0.9 rise=1 failed!\ndelay_us = 1\n"
    with pytest.raises(SimulationError, match="tout"):
        runner.parse(text, "failed-meas")


def test_good_deck_parses():
    result = runner.simulate(Run("runner-divider", DIVIDER, tt(), expect=("mid_v",)))
    assert result["mid_v"] == pytest.approx(0.9, rel=1e-6)
    assert (result.folder / "deck.sp").is_file()
    assert (result.folder / ".spiceinit").read_text().count("num_threads=1") == 1


def test_missing_figure_names_run_and_figure():
    with pytest.raises(SimulationError, match=r"runner-missing.*gain_db"):
        runner.simulate(Run("runner-missing", DIVIDER, tt(), expect=("mid_v", "gain_db")))


def test_garbled_figure_from_ngspice_is_refused():
    deck = DIVIDER.replace('echo "mid_v = $&mid_v"', 'echo "mid_v = $&mid_v volts"')
    with pytest.raises(SimulationError, match=r"runner-garbled.*mid_v"):
        runner.simulate(Run("runner-garbled", deck, tt(), expect=("mid_v",)))


def test_unknown_model_is_an_error():
    deck = DIVIDER.replace("R2 mid 0 1k", "X2 mid mid 0 0 nokit_nfet w=1 l=1")
    with pytest.raises(SimulationError, match=r"runner-unknown-model.*nokit_nfet"):
        runner.simulate(Run("runner-unknown-model", deck, tt(), expect=("mid_v",)))


def test_syntax_error_is_an_error():
    deck = DIVIDER.replace("R2 mid 0 1k", "R2 mid 0 {1k*}")
    with pytest.raises(SimulationError, match=r"runner-syntax.*(error|exited)"):
        runner.simulate(Run("runner-syntax", deck, tt(), expect=("mid_v",)))


def test_unknown_control_command_is_an_error():
    deck = DIVIDER.replace("op\n", "op\nnokit_command\n")
    with pytest.raises(SimulationError, match=r"runner-command.*nokit_command"):
        runner.simulate(Run("runner-command", deck, tt(), expect=("mid_v",)))


def test_seeds_are_fixed_by_sample():
    runs = [Run(f"runner-seed-{index}", PAIR, tt(), sample=sample, expect=("difference_na",))
            for index, sample in enumerate((3, 3, 4))]
    first, again, other = runner.simulate_all(runs, workers=3)
    assert first["difference_na"] == again["difference_na"]
    assert first["difference_na"] != other["difference_na"]
    assert first["difference_na"] != 0
