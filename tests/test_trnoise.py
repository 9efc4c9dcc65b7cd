import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from catpix import params as parameters
from catpix import trnoise
from catpix.model import noise as model
from catpix.model.budget import Window, window as pwm_window
from catpix.params import Corner
from catpix.spice import runner
from catpix.spice.extracted import Extraction
from catpix.trnoise import Case, Draws, NoiseError, Source, Spectrum, Spread

from conftest import CASES, ROOT, signed_off

NETLISTS = CASES / "trnoise"
TT = Corner("tt", "tt", 1.8, 27.0)


def lorentzian(corner: float = 1e6, level: float = 1e-12, points: int = 50) -> Spectrum:
    frequency = np.geomspace(trnoise.LOW_HZ, trnoise.HIGH_HZ, 12 * points + 1)
    density = level / (1 + (frequency / corner) ** 2)
    return Spectrum(frequency, density, 2 * density)


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# conversions

def test_amplitude_of_a_held_value_by_hand():
    # S = 2 sigma^2 ts, so 2e-16 V^2/Hz held for 0.1 ns is 1 mV rms
    assert trnoise.amplitude(2e-16, 1e-10) == pytest.approx(1e-3, rel=1e-12)


def test_a_held_value_carries_its_rms_over_the_whole_band():
    # the density of the held value, weighted by sinc^2, integrates back to sigma^2
    step, density = 2e-8, 3e-14
    frequency = np.geomspace(1.0, 1e13, 20001)
    held = trnoise.band(frequency, np.full(frequency.size, density), step, 1.0, 1e13)
    assert held == pytest.approx(trnoise.amplitude(density, step) ** 2, rel=2e-3)


@pytest.mark.parametrize("density, step", [(0.0, 1e-9), (-1e-16, 1e-9), (1e-16, 0.0),
                                           (math.nan, 1e-9), (1e-16, math.inf), (True, 1e-9)])
def test_amplitude_refuses_a_density_or_step_that_is_not_positive(density, step):
    with pytest.raises(NoiseError, match="must be a finite number above 0"):
        trnoise.amplitude(density, step)


def test_shot_density_is_two_q_i():
    assert trnoise.shot_density(1e-9) == pytest.approx(2 * 1.602176634e-19 * 1e-9, rel=1e-12)


@pytest.mark.parametrize("current", [0.0, -1e-12, math.nan])
def test_shot_density_refuses_a_current_that_is_not_positive(current):
    with pytest.raises(NoiseError, match="shot current"):
        trnoise.shot_density(current)


def test_counterpart_resistor_has_the_shot_noise_as_its_thermal_noise():
    current, kelvin = 1e-9, 300.15
    ohms = trnoise.counterpart_ohms(current, kelvin)
    assert 4 * model.BOLTZMANN * kelvin / ohms == pytest.approx(trnoise.shot_density(current),
                                                                rel=1e-12)
    # 2kT/q is 51.7 mV at 300.15 K, so 1 nA takes 51.7 Mohm
    assert ohms == pytest.approx(51.73e6, rel=1e-3)


# bands and spectra

def test_band_of_a_lorentzian_by_hand():
    corner, level = 1e6, 1e-12
    spectrum = lorentzian(corner, level)
    expected = level * corner * (math.atan(1e9 / corner) - math.atan(1e3 / corner))
    assert spectrum.band(None, 1e3, 1e9) == pytest.approx(expected, rel=2e-3)


def test_the_held_step_takes_some_of_the_band_away():
    spectrum = lorentzian(1e6)
    whole = spectrum.band(None, 1.0)
    assert spectrum.band(1e-7, 1.0) < whole
    assert spectrum.band(1e-9, 1.0) == pytest.approx(whole, rel=1e-2)


@pytest.mark.parametrize("low, high, words", [
    (1e6, 1e3, "is empty"), (0.0, 1e3, "is empty"),
    (0.01, 1e3, "outside the analysis"), (1.0, 1e12, "outside the analysis")])
def test_band_refuses_an_empty_band_or_one_past_the_analysis(low, high, words):
    with pytest.raises(NoiseError, match=words):
        lorentzian().band(None, low, high)


def test_record_of_a_lorentzian_is_its_time_constant_over_twice_the_accuracy_squared():
    corner = 1e6
    tau = 1 / (2 * math.pi * corner)
    found = trnoise.record_length(lorentzian(corner), 1e-12, 1.0, accuracy=0.03)
    assert found == pytest.approx(tau / (2 * 0.03 ** 2), rel=0.02)


def test_corner_of_a_lorentzian_is_its_pole():
    assert trnoise.corner_frequency(lorentzian(1e6)) == pytest.approx(1e6, rel=0.05)


def test_corner_takes_the_first_fall_to_half():
    spectrum = lorentzian(1e6)
    density = spectrum.counterpart.copy()
    density[(spectrum.frequency > 1e3) & (spectrum.frequency < 2e3)] *= 0.4
    found = trnoise.corner_frequency(Spectrum(spectrum.frequency, density, 2 * density))
    assert 1e3 < found < 2e3


def test_a_spectrum_that_never_falls_to_half_has_no_corner():
    frequency = np.geomspace(1.0, 1e9, 100)
    flat = np.full(100, 1e-12)
    with pytest.raises(NoiseError, match="does not fall to half"):
        trnoise.corner_frequency(Spectrum(frequency, flat, flat))


def test_step_is_the_longest_of_the_series_within_a_quarter_time_constant():
    # 182.6 MHz has a time constant of 0.87 ns, whose quarter takes the 0.2 ns step
    assert trnoise.step_for(182.6e6) == 2e-10
    exact = 1 / (2 * math.pi * 4 * 2e-10)
    assert trnoise.step_for(exact) == 2e-10
    assert trnoise.step_for(exact * 1.001) == 1e-10


def test_a_pole_too_fast_for_the_series_is_refused():
    with pytest.raises(NoiseError, match="needs a step below"):
        trnoise.step_for(1e12)


def test_plateau_is_the_median_of_the_input_density():
    spectrum = lorentzian(1e6, 4e-12)
    gain = np.full(spectrum.frequency.size, 2.0)
    assert trnoise.plateau(spectrum, gain, 1.0, 1e3) == pytest.approx(1e-12, rel=1e-5)


def test_plateau_refuses_a_zero_transfer_or_too_few_points():
    spectrum = lorentzian()
    with pytest.raises(NoiseError, match="transfer to the output is zero"):
        trnoise.plateau(spectrum, np.zeros(spectrum.frequency.size), 1.0, 1e3)
    with pytest.raises(NoiseError, match="fewer than three"):
        trnoise.plateau(spectrum, np.ones(spectrum.frequency.size), 1.0, 1.01)


# reading ngspice's files

def test_a_missing_file_is_named(tmp_path):
    with pytest.raises(NoiseError, match="spectrum.txt was not written"):
        trnoise.read_spectrum(tmp_path / "spectrum.txt")


def test_a_garbled_file_is_named(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1.0 2.0 1.0 nonsense\n2.0 3.0 2.0 4.0\n")
    with pytest.raises(NoiseError, match="is not a table of numbers"):
        trnoise.read_spectrum(path)


def test_a_file_of_the_wrong_width_is_refused(tmp_path):
    path = write_table(tmp_path / "spectrum.txt", [(1.0, 1e-8), (2.0, 1e-8)])
    with pytest.raises(NoiseError, match="not two rows or more of 4"):
        trnoise.read_spectrum(path)


def test_vectors_on_different_axes_are_refused(tmp_path):
    path = write_table(tmp_path / "spectrum.txt", [(1.0, 1e-9, 1.0, 2e-9), (2.0, 1e-9, 3.0, 2e-9)])
    with pytest.raises(NoiseError, match="do not share one axis"):
        trnoise.read_spectrum(path)


def test_a_value_that_is_not_finite_is_refused(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1.0 1e-9 1.0 nan\n2.0 1e-9 2.0 2e-9\n")
    with pytest.raises(NoiseError, match="not finite"):
        trnoise.read_spectrum(path)


def test_a_counterpart_above_the_total_is_refused_and_one_equal_to_it_passes(tmp_path):
    equal = write_table(tmp_path / "equal.txt", [(1.0, 2e-9, 1.0, 2e-9), (2.0, 1e-9, 2.0, 1e-9)])
    assert trnoise.read_spectrum(equal).counterpart[0] == pytest.approx(4e-18)
    above = write_table(tmp_path / "above.txt", [(1.0, 2.01e-9, 1.0, 2e-9), (2.0, 1e-9, 2.0, 1e-9)])
    with pytest.raises(NoiseError, match="exceeds the total"):
        trnoise.read_spectrum(above)


def test_frequencies_that_do_not_rise_are_refused(tmp_path):
    path = write_table(tmp_path / "spectrum.txt", [(2.0, 1e-9, 2.0, 2e-9), (1.0, 1e-9, 1.0, 2e-9)])
    with pytest.raises(NoiseError, match="do not rise"):
        trnoise.read_spectrum(path)


def test_a_waveform_is_resampled_on_its_steps(tmp_path):
    time = np.linspace(0.0, 1e-6, 1001)
    path = write_table(tmp_path / "waveform.txt", zip(time, 2 * time))
    values = trnoise.read_waveform(path, 1e-9, 1e-7)
    assert values[0] == pytest.approx(2e-7)
    assert values.size == 900


def test_a_waveform_of_a_hundred_steps_passes_and_one_of_fewer_is_refused(tmp_path):
    time = np.linspace(0.0, 1.005e-7, 11)
    path = write_table(tmp_path / "waveform.txt", zip(time, time))
    assert trnoise.read_waveform(path, 1e-9, 0.0).size == 101
    assert trnoise.read_waveform(path, 1e-9, 0.5e-9).size == 100
    with pytest.raises(NoiseError, match="holds 99 steps after 1.5e-09 s, fewer than 100"):
        trnoise.read_waveform(path, 1e-9, 1.5e-9)


# decks and sources

def test_an_off_source_has_no_card_and_a_bad_one_is_refused():
    assert trnoise.held(0, 1e-9) == ""
    assert trnoise.held(1e-3, 2e-10, 1e-6) == "trrandom(2 2e-10 1e-06 0.001 0)"
    with pytest.raises(NoiseError, match="sigma"):
        trnoise.held(-1e-3, 1e-9)
    with pytest.raises(NoiseError, match="delay must be 0 s or more"):
        trnoise.held(1e-3, 1e-9, -1e-9)


def test_a_current_source_is_a_voltage_through_the_transconductance():
    source = Source("photocurrent", trnoise.shot_density(1e-9), 2e-7)
    sigma = math.sqrt(model.CHARGE * 1e-9 / 2e-7)
    assert source.sigma == pytest.approx(sigma, rel=1e-12)
    assert source.card == trnoise.held(sigma / trnoise.SHOT_SIEMENS, 2e-7)
    voltage = Source("comparator", 2.5e-14, 2e-7)
    assert voltage.card == trnoise.held(voltage.sigma, 2e-7)


def test_an_unknown_source_is_refused():
    with pytest.raises(NoiseError, match="no source 'flicker'"):
        Source("flicker", 1e-14, 1e-7)


def test_the_reset_switch_is_the_nfet_on_rst():
    found = Extraction(NETLISTS / "one_switch.spice")
    assert trnoise.reset_switch(found) == "onoise.m.xdut.xmr.msky130_fd_pr__nfet_01v8"
    assert trnoise.comparator_devices(found) == [
        "onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8",
        "onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8"]


@pytest.mark.parametrize("name, count", [("no_switch.spice", 0), ("two_switches.spice", 2)])
def test_a_netlist_without_one_reset_switch_is_refused(name, count):
    with pytest.raises(NoiseError, match=f"holds {count} nfets with their gate on RST"):
        trnoise.reset_switch(Extraction(NETLISTS / name))


def test_a_netlist_without_a_comparator_is_refused():
    with pytest.raises(NoiseError, match="no device of the comparator"):
        trnoise.comparator_devices(Extraction(NETLISTS / "switch_only.spice"))


def test_a_missing_netlist_is_named_before_any_run(tmp_path):
    with pytest.raises(NoiseError, match="netlist .*missing.spice does not exist"):
        trnoise.size(None, TT, tmp_path / "missing.spice")


def test_the_command_names_a_missing_or_garbled_netlist(tmp_path, capsys, monkeypatch):
    from catpix.cli import main

    monkeypatch.chdir(ROOT)
    assert main(["trnoise", "--netlist", str(tmp_path / "missing.spice")]) == 1
    assert "missing.spice does not exist" in capsys.readouterr().err
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt pixel_frontend PD\nthis is no card\n.ends\n")
    assert main(["trnoise", "--netlist", str(garbled)]) == 2
    assert "unparsed line" in capsys.readouterr().err


# the verdicts

@pytest.mark.parametrize("ratio, verdict", [(1.0999, True), (1.1001, False), (0.9001, True),
                                            (0.8999, False), (1.0, True)])
def test_a_case_agrees_within_ten_percent_either_side(ratio, verdict):
    assert trnoise.agrees(ratio) is verdict


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf, None])
def test_a_ratio_that_is_not_a_positive_number_is_refused(ratio):
    with pytest.raises(NoiseError, match="rms ratio"):
        trnoise.agrees(ratio)


def test_case_ratio_is_transient_over_noise():
    spectrum = lorentzian(1e6, 1e-12)
    source = Source("comparator", 1e-12, 1e-8)
    case = Case("comparator", source, spectrum, 1.1e-3, 1e-4)
    assert case.low == pytest.approx(1e3)
    noise = case.noise_rms
    assert Case("comparator", source, spectrum, 1.1e-3, 1e-4, 1.05 * noise).ratio == \
        pytest.approx(1.05)
    assert case.share == pytest.approx(0.5)
    with pytest.raises(NoiseError, match="has not been run"):
        case.ratio


def test_seed_band_by_the_chi_squared_table():
    # chi-squared with 39 degrees of freedom: 19.996 at 0.5 % and 65.476 at 99.5 %
    low, high = trnoise.seed_band(40)
    assert low == pytest.approx(math.sqrt(19.996 / 39), rel=1e-4)
    assert high == pytest.approx(math.sqrt(65.476 / 39), rel=1e-4)


@pytest.mark.parametrize("count", [1, 0, True, 2.5])
def test_seed_band_needs_two_runs_or_more(count):
    with pytest.raises(NoiseError, match="two runs or more"):
        trnoise.seed_band(count)


def spread_with(ratio: float, count: int = 10, reset_ratio: float = 1.0) -> Spread:
    # times whose sample sigma is exactly ratio times the model's 1 ns, and reset levels whose
    # sigma is reset_ratio times the model's 0.1 mV
    base = np.arange(count, dtype=float)
    base = (base - base.mean()) / np.std(base, ddof=1)
    seeds = tuple(range(1, count + 1))
    levels = Draws(1e-9, seeds, tuple(-2e-3 + reset_ratio * 1e-4 * base), 1e-4)
    return Spread(1e-9, seeds, tuple(1e-5 + ratio * 1e-9 * base), 1e-9, levels)


def test_a_spread_agrees_inside_its_band_and_not_past_either_end():
    low, high = trnoise.seed_band(10)
    assert spread_with(high * 0.999).agrees
    assert not spread_with(high * 1.001).agrees
    assert spread_with(low * 1.001).agrees
    assert not spread_with(low * 0.999).agrees


def test_draws_of_one_value_have_no_sigma():
    with pytest.raises(NoiseError, match="hold 1 value"):
        Draws(1e-9, (1,), (1e-5,), 1e-9).sigma


def test_model_sigma_by_hand():
    window = Window(TT, 197e-15, 209e-15, 0.498, 0.2, 0.083e-12)
    current = 1e-9
    kelvin = 300.15
    swing = 0.298
    t_int = 209e-15 * swing / current
    charges = (model.BOLTZMANN * kelvin * 197e-15 + model.CHARGE * 209e-15 * swing
               + model.CHARGE * 0.083e-12 * t_int)
    assert trnoise.model_sigma(window, current) == pytest.approx(math.sqrt(charges) / current,
                                                                 rel=1e-6)


def test_edge_window_steps_a_tenth_of_the_spread_over_six_either_side():
    edge = trnoise.edge_window(60e-6, 100e-9, 2e-7)
    assert edge.tick == 1e-8
    assert trnoise.edge_window(60e-6, 99e-9, 2e-7).tick == 5e-9
    assert edge.start == pytest.approx(60e-6 - 0.8e-6)
    assert edge.stop == pytest.approx(60e-6 + 0.8e-6)
    assert trnoise.edge_window(0.5e-6, 100e-9, 2e-7).start == 0.0


@pytest.mark.parametrize("seeds", [(1,), (1, 1), (0, 1), (1, True), (1, 1000), (1, 2.0)])
def test_seeds_must_be_distinct_whole_numbers(seeds):
    with pytest.raises(NoiseError, match="two distinct whole seeds"):
        trnoise._seeds(seeds)


@pytest.mark.parametrize("accuracy", [0.0, 0.1, -0.01, True])
def test_record_accuracy_must_lie_below_the_agreement(accuracy):
    with pytest.raises(NoiseError, match="accuracy must lie above 0 and below 0.1"):
        trnoise.static_cases(None, accuracy)


def sizing_of(level: float):
    spectrum = lorentzian(1e6, level)
    sources = {name: Source(name, 1e-14, 1e-8) for name in trnoise.SOURCES}
    return trnoise.Sizing(TT, NETLISTS / "one_switch.spice", None, "params", sources,
                          dict.fromkeys(trnoise.SOURCES, spectrum), 1e8, 2e-13, 1e-13, 0.2,
                          1e-9, {}, np.zeros(1))


def test_stage1_held_six_sigma_from_its_trip_passes_and_closer_is_refused():
    # the comparator's rms is sqrt(level * corner * pi / 2) to within the held step's weight
    edge = (trnoise.STAGE1_MARGIN_V / trnoise.MARGIN_SIGMAS) ** 2 / (1e6 * math.pi / 2)
    trnoise.static_cases(sizing_of(edge * 0.98))
    with pytest.raises(NoiseError, match="times its rms noise .* and not 6"):
        trnoise.static_cases(sizing_of(edge * 1.05))


def test_static_seeds_differ_by_case():
    seeds = [trnoise.static_seed(name) for name in trnoise.SOURCES]
    assert len(set(seeds)) == len(seeds)
    with pytest.raises(NoiseError, match="no static case 'ramp'"):
        trnoise.static_seed("ramp")


def test_failures_name_each_case_and_spread_that_misses():
    spectrum = lorentzian(1e6, 1e-12)
    source = Source("comparator", 1e-12, 1e-8)
    noise = Case("comparator", source, spectrum, 1.1e-3, 1e-4).noise_rms
    cases = {"comparator": Case("comparator", source, spectrum, 1.1e-3, 1e-4, 1.2 * noise),
             "reset": Case("reset", source, spectrum, 1.1e-3, 1e-4, noise)}
    found = trnoise.failures(cases, [spread_with(3.0), spread_with(1.0, reset_ratio=0.4)])
    assert len(found) == 3
    assert found[0].startswith("static case comparator: the transient's rms is 1.200")
    assert found[1].startswith("t_int at 1 nA: the rms is 3.000")
    assert found[2].startswith("reset level at 1 nA: the rms is 0.400 of sqrt(kT/C_reset)")


def test_reset_levels_agree_inside_their_band_and_not_past_either_end():
    low, high = trnoise.seed_band(10)
    assert spread_with(1.0, reset_ratio=high * 0.999).reset.agrees
    assert not spread_with(1.0, reset_ratio=high * 1.001).reset.agrees
    assert spread_with(1.0, reset_ratio=low * 1.001).reset.agrees
    assert not spread_with(1.0, reset_ratio=low * 0.999).reset.agrees


def test_record_is_written_whole(tmp_path):
    path = trnoise.write_record({"command": "python -m catpix trnoise"}, tmp_path / "a" / "r.json")
    assert path.read_text().startswith("{\n  \"command\"")
    assert not (tmp_path / "a" / "r.json.tmp").exists()


# on the extracted netlist at tt

@pytest.fixture(scope="module")
def sized():
    design = parameters.load(ROOT / "params" / "frontend.toml")
    return trnoise.size(design, runner.corner(trnoise.CORNER), runner.EXTRACTED,
                        "params/frontend.toml")


@pytest.fixture(scope="module")
def checked(sized):
    return trnoise.check(trnoise.static_cases(sized), sized)


@pytest.mark.extracted
@pytest.mark.parametrize("name", trnoise.SOURCES)
def test_each_source_agrees_with_noise_on_its_static_case(sized, checked, name):
    case = checked[name]
    print(f"{name}: transient {case.transient_rms:.4g} V against .noise {case.noise_rms:.4g} V, "
          f"ratio {case.ratio:.3f}, {case.source.step:g} s steps, share {case.share:.1%}")
    assert case.agrees, f"{name}: the transient's rms is {case.ratio:.3f} of .noise's"


@pytest.mark.extracted
def test_reset_capacitance_and_dark_current_against_the_pwm_bench(sized):
    pwm = signed_off("pwm", trnoise.CORNER)
    # C_PD from kT over PD's reset noise and the hold's leakage, against the pwm bench's
    # two-slope C_PD and dark run
    assert sized.capacitance * 1e15 == pytest.approx(pwm["cpd_reset_ff"], rel=0.10)
    assert sized.dark * 1e12 == pytest.approx(pwm["dark_pa"], rel=0.10)


@pytest.mark.extracted
def test_doubled_photocurrent_density_fails_its_static_case(tmp_path):
    copy = tmp_path / "copy"
    for name in ("catpix", "params", "signoff"):
        shutil.copytree(ROOT / name, copy / name,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    patch = ROOT / "tests" / "faults" / "trnoise_photocurrent_doubled.patch"
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, PYTHONPATH=str(copy))
    found = subprocess.run(
        [sys.executable, "-m", "catpix", "trnoise", "--cases", "photocurrent", "--no-spread",
         "--netlist", str(runner.EXTRACTED), "--record", str(tmp_path / "record.json"),
         "--accuracy", "0.05"],
        cwd=copy, env=environment, capture_output=True, text=True)
    print(found.stdout)
    assert found.returncode == 1, found.stdout + found.stderr
    assert "catpix: static case photocurrent: the transient's rms is" in found.stderr
    case = json.loads((tmp_path / "record.json").read_text())["cases"]["photocurrent"]
    # twice the density is the square root of 2 in rms, read here to 5 %
    assert case["ratio"] > 1 + trnoise.AGREEMENT and case["agrees"] is False


@pytest.fixture(scope="module")
def short_spread(sized):
    pwm = signed_off("pwm", trnoise.CORNER)
    window = pwm_window(pwm.figures, runner.corner(trnoise.CORNER), sized.params)
    spreads = trnoise.spread(sized, window, seeds=trnoise.SHORT_SEEDS, level_seeds=trnoise.SEEDS)
    print(trnoise.describe(sized, {}, spreads))
    return window, spreads


@pytest.mark.extracted
def test_spread_of_t_int_over_the_short_seeds_against_the_model(short_spread):
    window, spreads = short_spread
    for item in spreads:
        low, high = item.limits
        # the mean is the window's charge over I_ph and the comparator's delay, which the
        # crossing_delay row keeps under 0.95 us at a slower slope
        charge = window.c_window * (window.vrst - window.vref)
        assert charge / item.photocurrent < item.mean < charge / item.photocurrent + 0.95e-6
        assert item.agrees, (f"at {item.photocurrent:g} A the rms of t_int is {item.ratio:.3f} of "
                             f"the model's, outside {low:.3f} to {high:.3f}")


@pytest.mark.extracted
def test_reset_source_leaves_kt_over_c_on_pd(short_spread):
    levels = short_spread[1][0].reset
    low, high = levels.limits
    print(f"reset level over {len(levels.seeds)} seeds: {levels.sigma * 1e6:.1f} uV against "
          f"sqrt(kT/C_reset) {levels.model_sigma * 1e6:.1f} uV, ratio {levels.ratio:.3f}, band "
          f"{low:.3f} to {high:.3f}")
    assert len(levels.seeds) == len(trnoise.SEEDS)
    assert levels.agrees
