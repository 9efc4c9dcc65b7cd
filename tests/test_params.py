import dataclasses
from operator import attrgetter

import pytest

from catpix import params
from catpix.cli import main
from catpix.params import Capacitor, ComparatorParams, DeviceSize, FrontEndParams, ParameterError

from conftest import CASES, ROOT

PARAMS = CASES / "params"


# the defaults are the design before the sizer, which starts from them
def test_defaults_are_the_sizers_reference():
    assert params.load(ROOT / "params" / "size" / "reference.toml") == FrontEndParams()


def test_dump_reads_back():
    changed = dataclasses.replace(FrontEndParams(), photodiode_side=7.5)
    path = ROOT / "build" / "test_params" / "dump.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(params.dump(changed))
    assert params.load(path) == changed


def test_dump_without_cascode_and_capacitor_reads_back(tmp_path):
    comparator = dataclasses.replace(ComparatorParams(), cascode=None)
    bare = dataclasses.replace(FrontEndParams(), capacitor=None, comparator=comparator)
    path = tmp_path / "bare.toml"
    path.write_text(params.dump(bare))
    assert params.load(path) == bare


def test_file_without_cascode_and_capacitor_tables_leaves_both_out():
    loaded = params.load(PARAMS / "no_cascode_no_capacitor.toml")
    assert loaded.comparator.cascode is None
    assert loaded.capacitor is None
    assert loaded.comparator.input_pair == FrontEndParams().comparator.input_pair


def test_narrowest_bin_is_accepted():
    assert DeviceSize(w=0.42, l=4.0).w == 0.42


def test_width_below_bin_is_refused():
    with pytest.raises(ParameterError, match=r"frontend\.comparator\.tail\.w = 0\.41 um .* 0\.42 um"):
        params.load(PARAMS / "tail_w_0.41.toml")


def test_longest_bin_is_accepted():
    assert params.load(PARAMS / "reset_l_20.toml").reset.l == 20.0


def test_length_above_bin_is_refused():
    with pytest.raises(ParameterError, match=r"frontend\.reset\.l = 20\.01 um .* 20\.0 um"):
        params.load(PARAMS / "reset_l_20.01.toml")


def test_length_below_bin_is_refused():
    with pytest.raises(ParameterError, match=r"frontend\.reset\.l = 0\.149 um .* 0\.15 um"):
        params.load(PARAMS / "reset_l_0.149.toml")


def test_tail_unit_of_a_fifth_micron_is_refused():
    # the first tail_tenth patch divided a 2 um device by ten
    with pytest.raises(ParameterError, match=r"device\.w = 0\.2 um .* 0\.42 um"):
        DeviceSize(w=0.2, l=4.0)


@pytest.mark.parametrize("case, message", [
    ("load_l_missing.toml", r"frontend\.comparator\.load\.l is missing"),
    ("window_vrst_missing.toml", r"frontend\.window\.vrst is missing"),
    ("load_w_text.toml", r"frontend\.comparator\.load\.w must be a number"),
    ("load_w_negative.toml", r"frontend\.comparator\.load\.w must be positive"),
    ("tail_units_bool.toml", r"frontend\.comparator\.tail\.units must be a whole number"),
    ("pair_fingers_odd.toml", r"frontend\.comparator\.input_pair\.fingers must be even"),
    ("unknown_key.toml", r"frontend has unknown parameter\(s\): photodiode_depth"),
    ("capacitor_unknown_key.toml", r"frontend\.capacitor has unknown parameter\(s\): fingers"),
    ("capacitor_kind_nokit.toml", r"frontend\.capacitor\.kind must be one of mim, pfet, got 'nokit'"),
    ("capacitor_w_text.toml", r"frontend\.capacitor\.w must be a number, got '7\.0'"),
    ("garbled.toml", r"garbled\.toml is not valid TOML"),
])
def test_bad_parameter_file_is_refused(case, message):
    with pytest.raises(ParameterError, match=message):
        params.load(PARAMS / case)


@pytest.mark.parametrize("case", ["cascode_units_1.toml", "cascode_units_3.toml"])
def test_cascode_count_other_than_the_pair_is_refused(case):
    with pytest.raises(ParameterError, match=r"frontend\.comparator\.cascode\.units must equal "
                                             r".*input_pair\.units, .* got [13] and 2"):
        params.load(PARAMS / case)


def test_cascode_count_refusal_names_the_pair_in_full():
    with pytest.raises(ParameterError, match=r"must equal frontend\.comparator\.input_pair\.units"):
        params.load(PARAMS / "cascode_units_3.toml")


def test_cascode_for_each_pair_unit_is_accepted():
    comparator = ComparatorParams(input_pair=DeviceSize(w=3.0, l=3.0, units=4, fingers=2),
                                  cascode=DeviceSize(w=1.5, l=0.5, units=4))
    assert comparator.cascode.units == comparator.input_pair.units == 4


@pytest.mark.parametrize("case, message", [
    ("window_vref_0.toml", r"frontend\.window\.vref must be above 0 V, got 0\.0 V"),
    ("window_vrst_0.2.toml",
     r"frontend\.window\.vrst \(0\.2 V\) must be above frontend\.window\.vref \(0\.2 V\)"),
    ("photodiode_side_0.99.toml", r"frontend\.photodiode_side = 0\.99 um is below 1 um"),
    ("tail_units_0.toml", r"frontend\.comparator\.tail\.units must be at least 1, got 0"),
    ("reset_fingers_0.toml", r"frontend\.reset\.fingers must be at least 1, got 0"),
    ("pair_units_3.toml", r"frontend\.comparator\.input_pair\.units must be even .*, got 3"),
    ("bias_current_na_0.toml", r"frontend\.comparator\.bias_current_na must be positive, got 0\.0 nA"),
])
def test_parameter_past_its_limit_is_refused(case, message):
    with pytest.raises(ParameterError, match=message):
        params.load(PARAMS / case)


@pytest.mark.parametrize("case, name, value", [
    ("window_vref_0.001.toml", "window.vref", 0.001),
    ("window_vrst_0.201.toml", "window.vrst", 0.201),
    ("photodiode_side_1.toml", "photodiode_side", 1.0),
    ("tail_units_1.toml", "comparator.tail.units", 1),
    ("pair_units_4.toml", "comparator.input_pair.units", 4),
    ("bias_current_na_0.001.toml", "comparator.bias_current_na", 0.001),
    ("mirrors_w_0.84.toml", "comparator.second_load.w", 0.84),
    ("mirrors_l_8.toml", "comparator.tail.l", 8.0),
    ("mirrors_fingers_2.toml", "comparator.second_load.fingers", 2),
])
def test_parameter_just_inside_its_limit_is_accepted(case, name, value):
    assert attrgetter(name)(params.load(PARAMS / case)) == value


@pytest.mark.parametrize("case, mirror", [
    ("tail_w_0.84.toml", "tail"),
    ("tail_l_8.toml", "tail"),
    ("tail_fingers_2.toml", "tail"),
    ("second_load_w_0.84.toml", "second_load"),
    ("second_load_l_8.toml", "second_load"),
    ("second_load_fingers_2.toml", "second_load"),
])
def test_mirror_file_that_does_not_count_bias_units_is_refused(case, mirror):
    with pytest.raises(ParameterError, match=rf"frontend\.comparator\.{mirror} must count units "
                                             r"of frontend\.comparator\.bias"):
        params.load(PARAMS / case)


@pytest.mark.parametrize("case, message", [
    ("photodiode_side_inf.toml", r"frontend\.photodiode_side must be finite, got inf"),
    ("window_vrst_nan.toml", r"frontend\.window\.vrst must be finite, got nan"),
    ("bias_current_na_negative_inf.toml",
     r"frontend\.comparator\.bias_current_na must be finite, got -inf"),
    ("load_w_inf.toml", r"frontend\.comparator\.load\.w must be finite, got inf"),
    ("capacitor_w_inf.toml", r"frontend\.capacitor\.w must be finite, got inf"),
])
def test_number_that_is_not_finite_is_refused(case, message):
    with pytest.raises(ParameterError, match=message):
        params.load(PARAMS / case)


@pytest.mark.parametrize("case, message", [
    ("capacitor_w_0.99.toml", r"frontend\.capacitor\.w = 0\.99 um .* MiM plate, 1\.0 um"),
    ("capacitor_l_0.99.toml", r"frontend\.capacitor\.l = 0\.99 um .* MiM plate, 1\.0 um"),
    ("capacitor_pfet_w_0.41.toml", r"frontend\.capacitor\.w = 0\.41 um .* 0\.42 um"),
    ("capacitor_pfet_l_20.01.toml", r"frontend\.capacitor\.l = 20\.01 um .* 20\.0 um"),
    ("capacitor_units_0.toml", r"frontend\.capacitor\.units must be at least 1, got 0"),
])
def test_capacitor_past_its_limit_is_refused(case, message):
    with pytest.raises(ParameterError, match=message):
        params.load(PARAMS / case)


@pytest.mark.parametrize("case, kind, w, l", [
    ("capacitor_w_1.toml", "mim", 1.0, 7.0),
    ("capacitor_l_1.toml", "mim", 7.0, 1.0),
    ("capacitor_pfet_w_0.42.toml", "pfet", 0.42, 7.0),
    ("capacitor_pfet_l_20.toml", "pfet", 7.0, 20.0),
])
def test_capacitor_at_its_limit_is_accepted(case, kind, w, l):
    capacitor = params.load(PARAMS / case).capacitor
    assert (capacitor.kind, capacitor.w, capacitor.l) == (kind, w, l)


def test_single_capacitor_unit_is_accepted():
    assert Capacitor(units=1).units == 1


def test_missing_parameter_file_is_refused():
    with pytest.raises(ParameterError, match=r"parameter file .*absent\.toml does not exist"):
        params.load(PARAMS / "absent.toml")


def test_mirror_that_does_not_count_bias_units_is_refused():
    with pytest.raises(ParameterError, match=r"comparator\.tail must count units of comparator\.bias"):
        ComparatorParams(tail=DeviceSize(w=1.0, l=4.0, units=4))


def test_bad_build_leaves_earlier_views_alone(tmp_path, capsys):
    out = tmp_path / "build"
    (out / "netlist").mkdir(parents=True)
    earlier = out / "netlist" / "pixel_frontend.spice"
    earlier.write_text("earlier view\n")
    status = main(["build", "--params", str(PARAMS / "tail_w_0.41.toml"), "--out", str(out)])
    assert status == 2
    assert "frontend.comparator.tail.w" in capsys.readouterr().err
    assert earlier.read_text() == "earlier view\n"
    assert not (out / "gds").exists()


def test_layout_failure_leaves_both_earlier_views_alone(tmp_path, capsys):
    out = tmp_path / "build"
    views = [out / "netlist" / "pixel_frontend.spice", out / "gds" / "pixel_frontend.gds"]
    for view in views:
        view.parent.mkdir(parents=True)
        view.write_text("earlier view\n")
    status = main(["build", "--params", str(PARAMS / "pair_fingers_narrow.toml"), "--out", str(out)])
    assert status == 2
    assert "input-pair fingers of 0.42 um" in capsys.readouterr().err
    for view in views:
        assert view.read_text() == "earlier view\n"
