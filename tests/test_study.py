import json
import math
import shutil
from pathlib import Path

import pytest

from catpix import study
from catpix.cli import main
from catpix.spice import runner
from catpix.spice.runner import Result

from conftest import ROOT

LANDED = ROOT / "params" / "study" / "landed.toml"
CORNERS = list(runner.corners())
FIELDS = ("name", "command", "params", "netlist", "samples", "corners", "sources", "delay_us",
          "delay_cross_us", "delay_extrapolated_us", "slope_mv_us", "iph_pa", "offset_sigma_mv",
          "offset_sigma_tt_mv", "offset_sigma_worst", "offset_samples_mv", "supply_ua",
          "supply_vdd", "systematic_offset_mv", "systematic_offset_worst", "ktc_noise_mv",
          "ktc_noise_worst", "vdd_step_shift_us", "vdd_step_shift_worst", "area_um2",
          "area_error")
GARBLED = [None, [], {}, "tt", {"tt": None}, {"tt": math.nan}, {"tt": "0.5"},
           {"tt": 0.5, "ss": math.inf}, {"tt": True}, {1: 0.5}]


# pickers

class TestLargest:
    @pytest.mark.parametrize("picker", [study.worst_sigma, study.worst_noise])
    def test_worst_first(self, picker):
        assert picker({"tt": 3.0, "ss": 1.0, "ff": 2.0}) == ("tt", 3.0)

    @pytest.mark.parametrize("picker", [study.worst_sigma, study.worst_noise])
    def test_worst_last(self, picker):
        assert picker({"tt": 1.0, "ss": 2.0, "ff": 3.0}) == ("ff", 3.0)

    @pytest.mark.parametrize("picker", [study.worst_sigma, study.worst_noise])
    def test_tie_goes_to_the_earlier_corner(self, picker):
        assert picker({"tt": 1.0, "ss": 2.5, "ff": 2.5}) == ("ss", 2.5)

    @pytest.mark.parametrize("picker", [study.worst_sigma, study.worst_noise])
    def test_negative_is_refused(self, picker):
        with pytest.raises(ValueError, match="ss"):
            picker({"tt": 1.0, "ss": -2.0})

    @pytest.mark.parametrize("picker", [study.worst_sigma, study.worst_noise])
    @pytest.mark.parametrize("values", GARBLED)
    def test_garbled_is_refused(self, picker, values):
        with pytest.raises(ValueError):
            picker(values)


class TestLargestMagnitude:
    @pytest.mark.parametrize("picker", [study.worst_offset, study.worst_shift])
    def test_worst_first_keeps_its_sign(self, picker):
        assert picker({"tt": -3.0, "ss": 1.0, "ff": 2.0}) == ("tt", -3.0)

    @pytest.mark.parametrize("picker", [study.worst_offset, study.worst_shift])
    def test_worst_last(self, picker):
        assert picker({"tt": 1.0, "ss": -2.0, "ff": 3.0}) == ("ff", 3.0)

    @pytest.mark.parametrize("picker", [study.worst_offset, study.worst_shift])
    def test_negative_beats_a_smaller_positive(self, picker):
        assert picker({"tt": 2.9, "ss": -3.0}) == ("ss", -3.0)

    @pytest.mark.parametrize("picker", [study.worst_offset, study.worst_shift])
    def test_tie_of_opposite_signs_goes_to_the_earlier_corner(self, picker):
        assert picker({"tt": 0.5, "ss": -2.0, "ff": 2.0}) == ("ss", -2.0)

    @pytest.mark.parametrize("picker", [study.worst_offset, study.worst_shift])
    @pytest.mark.parametrize("values", GARBLED)
    def test_garbled_is_refused(self, picker, values):
        with pytest.raises(ValueError):
            picker(values)


class TestSigma:
    def test_sample_standard_deviation(self):
        assert study.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))

    def test_two_samples_are_enough(self):
        assert study.sigma([-1.0, 1.0]) == pytest.approx(math.sqrt(2))

    @pytest.mark.parametrize("samples", [[], [2.4]])
    def test_fewer_than_two_samples_are_refused(self, samples):
        with pytest.raises(ValueError, match="at least 2"):
            study.sigma(samples)

    @pytest.mark.parametrize("samples", [None, "12", [1.0, None], [1.0, math.nan],
                                         [1.0, "2.0"], [1.0, False]])
    def test_garbled_is_refused(self, samples):
        with pytest.raises(ValueError):
            study.sigma(samples)


# the command on synthetic results, no simulator

def synthetic(run):
    corner = CORNERS.index(run.corner.name)
    if "-ramp-" in run.name:
        return {"delay_us": 0.5 + 0.1 * corner, "delay_cross_us": 0.5 + 0.1 * corner,
                "delay_extrapolated_us": 0.4, "slope_mv_us": study.SLOPE_MV_US, "iph_pa": 450.0,
                "vdd_step_shift_us": [0.1, -0.3, 0.2, 0.3, 0.0][corner]}
    if "-ktc-" in run.name:
        return {"noise_mv": [0.18, 0.2, 0.17, 0.17, 0.16][corner]}
    if "-supply-" in run.name:
        return {"idd_ua": 0.6}
    if run.sample is None:
        return {"vos_mv": [0.0, 0.1, -0.2, 0.2, 0.0][corner]}
    return {"vos_mv": (corner + 1) * (1.0 if run.sample % 2 else -1.0)}


@pytest.fixture
def fake_runs(monkeypatch):
    made = []

    def simulate_all(runs, workers=None):
        made.extend(runs)
        return [Result(run, synthetic(run), Path("."), "") for run in runs]

    monkeypatch.setattr(runner, "simulate_all", simulate_all)
    return made


def copy(tmp_path, name):
    path = tmp_path / f"{name}.toml"
    shutil.copyfile(LANDED, path)
    return path


def test_synthetic_study_picks_each_worst(tmp_path, fake_runs, capsys):
    params = copy(tmp_path, "pytest_synthetic")
    out = tmp_path / "study"
    assert main(["study", str(params), "--samples", "4", "--out", str(out)]) == 0

    result = json.loads((out / "pytest_synthetic.json").read_text())
    assert len(fake_runs) == 5 * (3 + 4) + 1
    assert all(run.name.startswith("study-pytest_synthetic-") for run in fake_runs)
    assert result["offset_sigma_worst"] == {"corner": "ff",
                                            "mv": pytest.approx(study.sigma([-5, 5, -5, 5]))}
    assert result["systematic_offset_worst"] == {"corner": "ss_cold", "mv": -0.2}
    assert result["ktc_noise_worst"] == {"corner": "ss", "mv": 0.2}
    assert result["vdd_step_shift_worst"] == {"corner": "ss", "us": -0.3}
    assert result["delay_us"] == pytest.approx(dict(zip(CORNERS, [0.5, 0.6, 0.7, 0.8, 0.9])))
    assert "``python -m catpix study" in capsys.readouterr().out
    assert not list(out.glob("*.partial"))


def test_missing_figure_fails_and_keeps_the_earlier_result(tmp_path, monkeypatch, capsys):
    params = copy(tmp_path, "pytest_missing")
    out = tmp_path / "study"
    out.mkdir()
    earlier = out / "pytest_missing.json"
    earlier.write_text("{}\n")

    def simulate_all(runs, workers=None):
        results = []
        for run in runs:
            figures = synthetic(run)
            if "-ktc-sf_cold" in run.name:
                figures = {}
            results.append(Result(run, figures, Path("."), ""))
        return results

    monkeypatch.setattr(runner, "simulate_all", simulate_all)
    assert main(["study", str(params), "--samples", "2", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "ktc-sf_cold" in error and "noise_mv" in error
    assert earlier.read_text() == "{}\n"
    assert not list(out.glob("*.partial"))


def changed(**figures_at):
    """simulate_all with the synthetic figures, some of them changed at one corner.

    Each keyword names a figure and gives its corner and a function of the synthetic figures.
    """
    def simulate_all(runs, workers=None):
        results = []
        for run in runs:
            figures = synthetic(run)
            for name, (corner, change) in figures_at.items():
                if name in figures and run.corner.name == corner:
                    figures[name] = change(figures)
            results.append(Result(run, figures, Path("."), ""))
        return results

    return simulate_all


def test_slope_off_its_target_fails(tmp_path, monkeypatch, capsys):
    params = copy(tmp_path, "pytest_slope")
    monkeypatch.setattr(runner, "simulate_all", changed(
        slope_mv_us=("ss", lambda figures: figures["slope_mv_us"] * 1.05)))
    out = tmp_path / "study"
    assert main(["study", str(params), "--samples", "2", "--out", str(out)]) == 1
    assert "ramp at ss" in capsys.readouterr().err
    assert not (out / "pytest_slope.json").exists()


# the guard's band is 1 % of the bench's slope on either side
@pytest.mark.parametrize("factor, holds", [(1.011, False), (0.989, False), (1.009, True),
                                           (0.991, True)])
def test_slope_at_each_edge_of_its_band(tmp_path, monkeypatch, capsys, factor, holds):
    params = copy(tmp_path, "pytest_slope_edge")
    monkeypatch.setattr(runner, "simulate_all", changed(
        slope_mv_us=("ss_cold", lambda figures: figures["slope_mv_us"] * factor)))
    out = tmp_path / "study"
    code = main(["study", str(params), "--samples", "2", "--out", str(out)])
    if not holds:
        assert code == 1
        assert "ramp at ss_cold" in capsys.readouterr().err
        assert not (out / "pytest_slope_edge.json").exists()
        return
    assert code == 0
    result = json.loads((out / "pytest_slope_edge.json").read_text())
    assert result["slope_mv_us"]["ss_cold"] == pytest.approx(study.SLOPE_MV_US * factor)


def test_delay_is_the_benchs_larger_reading_not_the_crossing(tmp_path, monkeypatch):
    # at ss the extrapolated reading, 0.75 us, is the larger, and the bench's delay_us is it
    params = copy(tmp_path, "pytest_readings")
    monkeypatch.setattr(runner, "simulate_all", changed(
        delay_extrapolated_us=("ss", lambda figures: 0.75),
        delay_us=("ss", lambda figures: 0.75)))
    out = tmp_path / "study"
    assert main(["study", str(params), "--samples", "2", "--out", str(out)]) == 0

    result = json.loads((out / "pytest_readings.json").read_text())
    assert result["delay_cross_us"]["ss"] == pytest.approx(0.6)
    assert result["delay_us"] == pytest.approx(dict(zip(CORNERS, [0.5, 0.75, 0.7, 0.8, 0.9])))
    assert "ss 0.750" in study.describe(result)
    assert study.cells(result)[1:6] == ["0.500", "0.750", "0.700", "0.800", "0.900"]


def test_tt_column_is_tt_wherever_it_stands(tmp_path, fake_runs, monkeypatch):
    # tt third of five, so neither the first, the last nor the worst corner; the synthetic
    # samples at tt are -1, 1, -1, 1 mV
    locked = runner.corners()
    order = ["ss", "ss_cold", "tt", "sf_cold", "ff"]
    assert sorted(order) == sorted(locked)
    monkeypatch.setattr(runner, "corners", lambda: {name: locked[name] for name in order})
    params = copy(tmp_path, "pytest_tt")
    out = tmp_path / "study"
    assert main(["study", str(params), "--samples", "4", "--out", str(out)]) == 0

    result = json.loads((out / "pytest_tt.json").read_text())
    tt = math.sqrt(4 / 3)
    assert list(result["delay_us"]) == order
    assert result["offset_sigma_tt_mv"] == pytest.approx(tt)
    assert result["offset_sigma_worst"] == {"corner": "ff", "mv": pytest.approx(5 * tt)}
    assert f"offset sigma (mV)    tt {tt:.2f}, worst {5 * tt:.2f} at ff" in study.describe(result)
    column = study.header(order).index("Offset sigma tt (mV)")
    assert study.cells(result)[column] == f"{tt:.2f}"


def test_summary_without_tt_is_refused():
    with pytest.raises(study.StudyError, match="needs corner tt, got ss, ff"):
        study.summarise({}, ["ss", "ff"], 2)


def test_table_has_a_row_per_result(tmp_path, fake_runs, capsys):
    out = tmp_path / "study"
    for name in ("pytest_first", "pytest_second"):
        assert main(["study", str(copy(tmp_path, name)), "--samples", "2",
                     "--out", str(out)]) == 0
    destination = out / "table.rst"
    study.write_table([out / "pytest_first.json", out / "pytest_second.json"], destination)
    text = destination.read_text()
    assert text.count("   * - ") == 3
    assert "   * - pytest_second" in text
    assert not list(out.glob("*.partial"))


def test_table_refuses_a_result_without_its_fields(tmp_path):
    path = tmp_path / "pytest_bare.json"
    path.write_text('{"name": "pytest_bare"}\n')
    with pytest.raises(study.StudyError, match="pytest_bare lacks"):
        study.write_table([path], tmp_path / "table.rst")
    assert not (tmp_path / "table.rst").exists()


# bad parameter files

def test_missing_parameter_file_is_refused(tmp_path, capsys):
    missing = tmp_path / "nokit.toml"
    assert main(["study", str(missing), "--samples", "2", "--out", str(tmp_path)]) == 2
    assert str(missing) in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_garbled_parameter_file_is_refused(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(LANDED.read_text().replace("[frontend.comparator.load]",
                                                  "[frontend.comparator.load"))
    out = tmp_path / "study"
    assert main(["study", str(garbled), "--samples", "2", "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert str(garbled) in error and "not valid TOML" in error
    assert not out.exists()


def test_one_sample_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["study", str(LANDED), "--samples", "1", "--out", str(tmp_path)])
    assert stop.value.code == 2


# one short run with ngspice, shared with the ramp's readings; the parameter file is copied
# under its own name, so that its run folders never meet those of the real study

def test_short_study_of_the_landed_design(landed_study):
    assert landed_study["status"] == 0
    out = landed_study["out"]
    result = json.loads((out / "pytest_landed.json").read_text())
    assert set(FIELDS) <= set(result)
    assert (out / "pytest_landed" / "pixel_frontend.spice").is_file()
    assert result["samples"] == 2
    for corner in CORNERS:
        assert result["delay_us"][corner] > 0, corner
        assert result["offset_sigma_mv"][corner] > 0, corner
        assert len(result["offset_samples_mv"][corner]) == 2
    assert result["offset_sigma_tt_mv"] > 0
    assert result["supply_ua"] > 0
    assert result["area_um2"] is not None or result["area_error"]
    assert result["command"].startswith("python -m catpix study ")
    assert result["command"] in landed_study["printed"]
    assert not list(out.glob("*.partial"))
