import math
import os
import re
import shutil
import statistics
from pathlib import Path

import pytest
from scipy.stats import norm

from catpix import cli
from catpix import offset_estimate as estimates
from catpix.offset_estimate import Estimate, EstimateError
from catpix.spice import runner

from conftest import CASES, ROOT

CASE = CASES / "offset_estimate"
THREE = CASE / "three"
THREE_VALUES = (-0.2345, 1.2635, -3.2565)
THREE_SIGMA = 2.302422202811639
LOCKED = ("tt", "ss", "ss_cold", "sf_cold", "ff")


# the interval

# chi-squared quantiles from a printed table, chi2_p(degrees of freedom)
CHI2 = {39: (23.654, 58.120), 199: (161.826, 239.960), 3: (0.2158, 9.348)}


@pytest.mark.parametrize("samples", [200, 40, 4])
def test_interval_against_a_table_of_chi_squared(samples):
    low_quantile, high_quantile = CHI2[samples - 1]
    sigma = 2.24
    low, high = estimates.interval(sigma, samples)
    tolerance = 1e-5 if samples > 4 else 2e-4
    assert low == pytest.approx(sigma * math.sqrt((samples - 1) / high_quantile), rel=tolerance)
    assert high == pytest.approx(sigma * math.sqrt((samples - 1) / low_quantile), rel=tolerance)


def test_interval_with_n_in_place_of_n_less_one_would_be_caught():
    # the typed table tells the two apart by far more than its own rounding
    low, _ = estimates.interval(1.0, 200)
    assert abs(math.sqrt(200 / 241.058) / low - 1) > 1e-4


def wilson_hilferty(probability: float, freedom: int) -> float:
    z = norm.ppf(probability)
    return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3


@pytest.mark.parametrize("samples, tolerance", [(200, 3e-5), (40, 4e-4)])
def test_interval_against_wilson_hilferty(samples, tolerance):
    freedom = samples - 1
    low, high = estimates.interval(1.0, samples)
    assert low == pytest.approx(math.sqrt(freedom / wilson_hilferty(0.975, freedom)),
                                rel=tolerance)
    assert high == pytest.approx(math.sqrt(freedom / wilson_hilferty(0.025, freedom)),
                                 rel=tolerance)
    assert low < 1 < high


def test_interval_scales_with_sigma():
    assert estimates.interval(3.0, 40) == pytest.approx(
        tuple(3 * bound for bound in estimates.interval(1.0, 40)), rel=1e-12)


def test_interval_of_two_samples_is_the_least_that_is_given():
    low, high = estimates.interval(1.0, 2)
    assert 0 < low < 1 < high
    with pytest.raises(ValueError, match="at least 2 samples, got 1"):
        estimates.interval(1.0, 1)


@pytest.mark.parametrize("sigma", [-0.1, math.nan, math.inf, "2.2", True])
def test_interval_refuses_an_unusable_sigma(sigma):
    with pytest.raises(ValueError, match="sigma must be a finite number from 0"):
        estimates.interval(sigma, 40)


# reading signoff's output

def copy_three(tmp_path: Path) -> Path:
    """The three-sample case as signoff lays it out; its logs are kept as .txt, since the
    repository holds no .log file."""
    folder = tmp_path / "tt"
    shutil.copytree(THREE, folder)
    for text in folder.glob("spec/offset/*/run.txt"):
        text.rename(text.with_name("run.log"))
    return folder


def sample(folder: Path, seed: int) -> Path:
    return folder / "spec" / "offset" / f"tt_sample_{seed}"


def test_three_samples_are_read_in_seed_order(tmp_path):
    estimate = estimates.read(copy_three(tmp_path), "tt", 3)
    assert estimate.seeds == (1, 2, 3)
    assert estimate.values == THREE_VALUES
    assert estimate.sigma == pytest.approx(statistics.stdev(THREE_VALUES), rel=1e-15)
    assert estimate.sigma == pytest.approx(THREE_SIGMA, rel=1e-12)
    assert estimate.mean == pytest.approx(sum(THREE_VALUES) / 3, rel=1e-15)
    assert not estimate.schematic


def test_seeds_are_ordered_as_numbers_not_as_names(tmp_path):
    folder = copy_three(tmp_path)
    sample(folder, 3).rename(sample(folder, 10))
    text = (sample(folder, 10) / "run.sp").read_text()
    (sample(folder, 10) / "run.sp").write_text(text.replace("seed=3", "seed=10"))
    estimate = estimates.read(folder, "tt", 3)
    assert estimate.seeds == (1, 2, 10)
    assert estimate.first_sigma(2) == pytest.approx(statistics.stdev(THREE_VALUES[:2]))


def test_first_sigma_takes_the_lowest_seeds_in_both_orders():
    forward = Estimate("tt", (1, 2, 3), (0.0, 1.0, 5.0))
    backward = Estimate("tt", (1, 2, 3), (5.0, 1.0, 0.0))
    assert forward.first_sigma(2) == pytest.approx(statistics.stdev([0.0, 1.0]))
    assert backward.first_sigma(2) == pytest.approx(statistics.stdev([5.0, 1.0]))


@pytest.mark.parametrize("case, message", [
    ("garbled", r"figure vos_mv is not a number: '-0\.23\.45'"),
    ("with_unit", r"figure vos_mv is not a number: '-0\.2345mV'"),
    ("empty", r"figure vos_mv is not a number: ''"),
    ("nan", r"figure vos_mv is not a number: 'nan'"),
    ("inf", r"figure vos_mv is not a number: '-inf'"),
    ("missing", r"ngspice reported: Error: no such vector out"),
    ("absent", r"expected figure\(s\) vos_mv not printed"),
    ("twice", r"figure vos_mv is printed twice"),
])
def test_unusable_run_log_names_corner_file_and_cause(tmp_path, case, message):
    folder = copy_three(tmp_path)
    shutil.copy(CASE / "run_log" / f"{case}.txt", sample(folder, 2) / "run.log")
    path = re.escape(str(sample(folder, 2) / "run.log"))
    with pytest.raises(EstimateError, match=rf"^corner tt: {path}: run tt_sample_2: {message}"):
        estimates.read(folder, "tt", 3)


def test_missing_run_log_is_named(tmp_path):
    folder = copy_three(tmp_path)
    (sample(folder, 3) / "run.log").unlink()
    with pytest.raises(EstimateError, match=rf"corner tt: sample folder .*tt_sample_3 holds no "
                                            rf"run\.log"):
        estimates.read(folder, "tt", 3)


@pytest.mark.parametrize("case, message", [
    ("other_seed", "sets seed 7, not the 2 of its folder's name"),
    ("no_seed", "sets seed none, not the 2 of its folder's name"),
])
def test_seed_of_the_deck_must_be_its_folders(tmp_path, case, message):
    folder = copy_three(tmp_path)
    shutil.copy(CASE / "run_sp" / f"{case}.sp", sample(folder, 2) / "run.sp")
    with pytest.raises(EstimateError, match=rf"corner tt: .*tt_sample_2/run\.sp {message}"):
        estimates.read(folder, "tt", 3)


def test_fewer_sample_folders_than_asked(tmp_path):
    folder = copy_three(tmp_path)
    shutil.rmtree(sample(folder, 3))
    with pytest.raises(EstimateError, match=r"corner tt: 2 sample folders under .*spec/offset, "
                                            r"not the 3 asked"):
        estimates.read(folder, "tt", 3)


def test_more_samples_asked_than_drawn(tmp_path):
    with pytest.raises(EstimateError, match=r"corner tt: signoff drew 3 samples, not the 4 "
                                            r"asked"):
        estimates.read(copy_three(tmp_path), "tt", 4)


def test_other_corner_has_no_row(tmp_path):
    with pytest.raises(EstimateError, match=r"corner ss: values file .* holds 0 rows "
                                            r"offset_sigma at ss"):
        estimates.read(copy_three(tmp_path), "ss", 3)


def test_missing_values_file(tmp_path):
    folder = copy_three(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(EstimateError, match=r"corner tt: signoff wrote no values file "
                                            r".*spec/values\.csv"):
        estimates.read(folder, "tt", 3)


@pytest.mark.parametrize("case, message", [
    ("empty", "does not begin with row,where,value,unit,netlist"),
    ("wrong_header", "does not begin with row,where,value,unit,netlist"),
    ("short_row", "line 2 has 4 fields, not 5"),
    ("garbled_value", "gives offset_sigma as '2.30.24', not a number"),
    ("nan_value", "gives offset_sigma as nan, not a finite number"),
    ("two_samples", "signoff drew 2 samples, not the 3 asked"),
    ("mean", "says 'tt, mean of 3 samples', not a sigma of samples at tt"),
    ("schematic", "signoff simulated the schematic, not the extracted netlist asked"),
    ("other_corner", "holds 0 rows offset_sigma at tt, not one"),
    ("two_rows", "holds 2 rows offset_sigma at tt, not one"),
    ("unit_v", "gives offset_sigma in 'V', not mV"),
    ("sigma_just_past", "the run logs under .* give a sigma of 2.30242 mV, signoff's values "
                        "file 2.30242 mV"),
])
def test_unusable_values_file_names_corner_and_cause(tmp_path, case, message):
    folder = copy_three(tmp_path)
    shutil.copy(CASE / "values" / f"{case}.csv", folder / "spec" / "values.csv")
    with pytest.raises(EstimateError, match=rf"^corner tt: .*{message}"):
        estimates.read(folder, "tt", 3)


def test_sigma_just_inside_agrees(tmp_path):
    folder = copy_three(tmp_path)
    shutil.copy(CASE / "values" / "sigma_just_inside.csv", folder / "spec" / "values.csv")
    assert estimates.read(folder, "tt", 3).values == THREE_VALUES


def test_schematic_asked_but_layout_simulated(tmp_path):
    with pytest.raises(EstimateError, match="simulated the extracted netlist, not the schematic asked"):
        estimates.read(copy_three(tmp_path), "tt", 3, schematic=True)


# signoff's exit

def test_exit_zero_and_a_missed_row_are_readings(tmp_path):
    log = tmp_path / "tt.log"
    estimates.check_exit("tt", 0, "row offset_sigma, met: 2.3 mV (at most 3) at tt\n", log)
    estimates.check_exit("tt", 1, "row offset_sigma, missed: 3.1 mV (at most 3) at tt\n", log)
    estimates.check_exit("tt", 1, "row offset_sigma, missed on the schematic: 3.1 mV\n", log)


@pytest.mark.parametrize("code, output, cause", [
    (1, "offset tt mismatch: 1 of 200 runs failed: ngspice: x; see a.log\n"
        "row offset_sigma, not measured: 1 of 200 runs gave no value\n",
     r"exited with 1 \(offset tt mismatch: 1 of 200 runs failed: ngspice: x; see a\.log\)"),
    (1, "row offset_sigma, not measured: the row is missing\n",
     r"exited with 1 \(row offset_sigma, not measured: the row is missing\)"),
    (2, "SIGNOFF ERROR: no bench offset\n", r"failed \(SIGNOFF ERROR: no bench offset\)"),
    (0, "SIGNOFF ERROR: no bench offset\n", r"failed \(SIGNOFF ERROR: no bench offset\)"),
    (3, "", r"exited with 3 \(it printed nothing\)"),
    (2, "row offset_sigma, missed: 3.1 mV\n", r"exited with 2 \(row offset_sigma, missed"),
])
def test_failed_signoff_is_named(tmp_path, code, output, cause):
    log = tmp_path / "ss.log"
    with pytest.raises(EstimateError, match=rf"^corner ss: signoff sim {cause}.*; see {log}"):
        estimates.check_exit("ss", code, output, log)


# the gate's samples

def test_gate_samples_of_the_locked_limits():
    assert estimates.gate_samples() == 40


def test_gate_samples_of_two_is_the_least():
    assert estimates.gate_samples(CASE / "limits" / "samples_2.toml") == 2


@pytest.mark.parametrize("case, message", [
    ("samples_1", "row offset_sigma must take 2 or more samples, got 1"),
    ("samples_text", "row offset_sigma must take 2 or more samples, got '40'"),
    ("no_row", r"must hold exactly one \[\[spec\]\] row offset_sigma, it holds 0"),
    ("two_rows", r"must hold exactly one \[\[spec\]\] row offset_sigma, it holds 2"),
    ("garbled", "is not valid TOML"),
])
def test_unusable_limits_are_named(case, message):
    path = CASE / "limits" / f"{case}.toml"
    with pytest.raises(EstimateError, match=rf"{re.escape(str(path))}.*{message}"):
        estimates.gate_samples(path)


# the table

TABLE = """\
.. generated by `python -m catpix offset --samples 4`, which runs signoff sim of the offset \
bench on the extracted netlist at every locked corner; do not edit

======  =======  ======  =========  ==========  =========================  =========================
Corner  Samples  Seeds   Mean (mV)  Sigma (mV)  Sigma, 95 % interval (mV)  Sigma of the first 3 (mV)
======  =======  ======  =========  ==========  =========================  =========================
tt      4        1 to 4  +2.500     1.291       0.731 to 4.814             1.000
ss      4        1 to 4  -0.500     1.915       1.085 to 7.140             2.000
======  =======  ======  =========  ==========  =========================  =========================
"""


def four() -> list[Estimate]:
    # tt: mean 2.5, sigma sqrt(5/3); ss: mean -0.5, sigma sqrt(11/3), and 2 over -2, 0, 2
    return [Estimate("tt", (1, 2, 3, 4), (1.0, 2.0, 3.0, 4.0)),
            Estimate("ss", (1, 2, 3, 4), (-2.0, 0.0, 2.0, -2.0))]


def test_table_text():
    assert estimates.table_text(four(), "python -m catpix offset --samples 4", 3) == TABLE


def test_table_leaves_out_the_first_column_when_the_draw_is_shorter():
    text = estimates.table_text(four(), "python -m catpix offset --samples 4", 5)
    assert "first" not in text
    assert "tt      4        1 to 4  +2.500     1.291       0.731 to 4.814" in text


def test_table_of_the_schematic_says_so():
    schematic = [Estimate("tt", (1, 2), (0.0, 1.0), schematic=True)]
    assert "on the schematic at every locked corner" in estimates.table_text(
        schematic, "python -m catpix offset --samples 2 --schematic", 40)


def test_command_names_what_changes_the_figures():
    assert estimates.command(200, 0, False) == "python -m catpix offset --samples 200"
    assert estimates.command(40, 7, True) == \
        "python -m catpix offset --samples 40 --seed 7 --schematic"


def test_committed_table_is_generated_and_holds_the_locked_corners():
    text = (ROOT / "doc" / "offset_estimate.rst").read_text()
    assert text.startswith(".. generated by `python -m catpix offset --samples 200`, which runs "
                           "signoff sim of the offset bench on the extracted netlist")
    rows = [line.split() for line in text.splitlines()[5:-1]]
    assert [row[0] for row in rows] == list(runner.corners())
    for row in rows:
        samples, sigma, low, high = int(row[1]), float(row[6]), float(row[7]), float(row[9])
        assert samples == 200 and row[2:5] == ["1", "to", "200"]
        expected = estimates.interval(sigma, samples)
        assert low == pytest.approx(expected[0], abs=1.5e-3)
        assert high == pytest.approx(expected[1], abs=1.5e-3)


def test_datasheet_includes_the_table():
    assert ".. include:: offset_estimate.rst" in (ROOT / "doc" / "frontend.rst").read_text()


# the command, with a stand-in for signoff

@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASE / "fake_signoff.py", tools / "signoff")
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_SIGNOFF_CALLS", str(tmp_path / "calls"))
    monkeypatch.delenv("FAKE_SIGNOFF_MODE", raising=False)
    return tmp_path


def offset(fake: Path, *words: str) -> int:
    return cli.main(["offset", "--out", str(fake / "runs"), "--table", str(fake / "table.rst"),
                     *words])


def calls(fake: Path) -> list[list[str]]:
    return [line.split() for line in (fake / "calls").read_text().splitlines()]


def test_every_locked_corner_is_drawn(fake, capsys):
    assert offset(fake, "--samples", "41", "--workers", "2") == 0
    out = capsys.readouterr().out
    made = calls(fake)
    assert [call[call.index("--corner") + 1] for call in made] == list(LOCKED)
    for call, corner in zip(made, LOCKED):
        assert call[:3] == ["sim", "signoff/frontend.toml", "offset"]
        assert call[call.index("--samples") + 1] == "41"
        assert call[call.index("--seed") + 1] == "0"
        assert call[call.index("-j") + 1] == str(min(2, runner.usable_cpus()))
        assert call[call.index("--out") + 1] == str(fake / "runs" / corner)
        assert "--schematic" not in call

    text = (fake / "table.rst").read_text()
    assert text.startswith(".. generated by `python -m catpix offset --samples 41`")
    rows = [line.split() for line in text.splitlines()[5:-1]]
    assert [row[0] for row in rows] == list(LOCKED)
    values = [((seed * 37) % 101 - 50) / 20 for seed in range(1, 42)]
    assert rows[0][1:7] == ["41", "1", "to", "41", f"{statistics.fmean(values):+.3f}",
                            f"{statistics.stdev(values):.3f}"]
    assert rows[0][-1] == f"{statistics.stdev(values[:40]):.3f}"
    assert "Sigma of the first 40 (mV)" in text
    assert f"written {fake / 'table.rst'}" in out
    assert (fake / "runs" / "vos_mv.csv").read_text().splitlines()[1] == f"tt,1,{values[0]!r}"


def test_workers_default_to_the_usable_cpus(fake):
    assert offset(fake, "--samples", "500") == 0
    cores = {call[call.index("-j") + 1] for call in calls(fake)}
    assert cores == {str(min(runner.usable_cpus(), 500))}


def test_seed_and_schematic_pass_through(fake):
    assert offset(fake, "--samples", "3", "--seed", "7", "--schematic") == 0
    call = calls(fake)[0]
    assert call[call.index("--seed") + 1] == "7"
    assert "--schematic" in call
    text = (fake / "table.rst").read_text()
    assert "70001 to 70003" in text and "on the schematic" in text


def test_a_row_past_its_limit_is_still_a_reading(fake, monkeypatch):
    monkeypatch.setenv("FAKE_SIGNOFF_MODE", "sf_cold:missed")
    assert offset(fake, "--samples", "40") == 0
    rows = [line.split() for line in (fake / "table.rst").read_text().splitlines()[5:-1]]
    assert float(rows[3][6]) > 3 > float(rows[0][6])


@pytest.mark.parametrize("mode, cause", [
    ("error", r"signoff sim failed \(SIGNOFF ERROR: there is no corner ssx"),
    ("crash", r"signoff sim exited with 3 \(KeyError: 'offset'\)"),
    ("failed", r"signoff sim exited with 1 \(offset ss mismatch: 1 of 3 runs failed"),
    ("fewer", r"signoff drew 2 samples, not the 3 asked"),
    ("no_values", r"signoff wrote no values file"),
])
def test_failed_corner_writes_no_table(fake, monkeypatch, capsys, mode, cause):
    (fake / "table.rst").write_text("the last table\n")
    monkeypatch.setenv("FAKE_SIGNOFF_MODE", f"ss:{mode}")
    assert offset(fake, "--samples", "3") == 1
    captured = capsys.readouterr()
    assert re.search(rf"^catpix: corner ss: {cause}", captured.err), captured.err
    assert (fake / "table.rst").read_text() == "the last table\n"
    assert not (fake / "table.rst.partial").exists()
    assert not (fake / "runs" / "vos_mv.csv").exists()
    assert len(calls(fake)) == 2


@pytest.mark.parametrize("seed, refused", [(99_999, False), (100_000, True)])
def test_seed_past_signoffs_draws_is_refused(fake, capsys, seed, refused):
    assert offset(fake, "--samples", "2", "--seed", str(seed)) == int(refused)
    if refused:
        assert "the seed must be a whole number from 0 to 99999, got 100000" in \
            capsys.readouterr().err
        assert not (fake / "calls").exists()
    else:
        assert "999990001 to 999990002" in (fake / "table.rst").read_text()


def test_missing_signoff_is_named(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    (tmp_path / "table.rst").write_text("the last table\n")
    assert cli.main(["offset", "--out", str(tmp_path / "runs"),
                     "--table", str(tmp_path / "table.rst")]) == 1
    assert "corner tt: signoff is not on PATH" in capsys.readouterr().err
    assert (tmp_path / "table.rst").read_text() == "the last table\n"


@pytest.mark.parametrize("words, message", [
    (["--samples", "1"], "must be at least 2, got 1"),
    (["--samples", "many"], "must be a whole number, got 'many'"),
    (["--seed", "-1"], "must be at least 0, got -1"),
    (["--workers", "0"], "must be at least 1, got 0"),
])
def test_bad_options_are_refused(words, message, capsys):
    with pytest.raises(SystemExit):
        cli.main(["offset", *words])
    assert message in capsys.readouterr().err


# one small real draw

def test_a_shorter_draw_is_the_start_of_a_longer_one(tmp_path):
    corner = "tt"
    for samples in (2, 3):
        estimates.simulate(corner, samples, 0, tmp_path / f"draw{samples}", schematic=True,
                           cores=min(runner.usable_cpus(), 3))
    shorter = estimates.read(tmp_path / "draw2", corner, 2, schematic=True)
    longer = estimates.read(tmp_path / "draw3", corner, 3, schematic=True)
    assert shorter.seeds == (1, 2) and longer.seeds == (1, 2, 3)
    assert longer.values[:2] == shorter.values
    assert len(set(longer.values)) == 3
