import math
import shutil
import subprocess
import sys

import gdstk
import pytest

from catpix.checks import coupling, photodiode
from catpix.spice.extracted import Extraction, ExtractionError
from catpix.checks.photodiode import PhotodiodeError

from conftest import CASES, ROOT

EXTRACTED = CASES / "extracted"
BUILT_GDS = ROOT / "build" / "gds" / "pixel_frontend.gds"
BUILT_EXTRACTION = ROOT / "build" / "extracted" / "pixel_frontend.spice"


# coupling from PD in an extracted netlist

def test_pieces_add_up_in_either_order():
    found = Extraction(EXTRACTED / "at_limit.spice")
    assert found.coupling("PD", "stage1") == pytest.approx(0.05)
    assert found.coupling("stage1", "PD") == found.coupling("PD", "stage1")
    assert found.coupling("PD", "OUT") == pytest.approx(0.01)


def test_coupling_at_the_limit_passes():
    values = coupling.pd_couplings(EXTRACTED / "at_limit.spice")
    assert values["stage1"] == 0.05
    assert coupling.over_limit(values) == []


def test_coupling_just_past_the_limit_fails():
    values = coupling.pd_couplings(EXTRACTED / "past_limit.spice")
    assert coupling.over_limit(values) == ["stage1"]


@pytest.mark.parametrize("values, over", [
    ({"stage1": 0.06, "stage2": 0.01, "OUT": 0.0}, ["stage1"]),
    ({"stage1": 0.01, "stage2": 0.0, "OUT": 0.06}, ["OUT"]),
])
def test_the_net_past_the_limit_is_named_wherever_it_stands(values, over):
    assert coupling.over_limit(values) == over


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "not a number"),
    ("unparsed_line.spice", "unparsed line"),
    ("no_stage2.spice", "net stage2 is not in"),
    ("absent.spice", "does not exist"),
])
def test_bad_extraction_is_refused(case, message):
    with pytest.raises(ExtractionError, match=message):
        coupling.pd_couplings(EXTRACTED / case)


@pytest.mark.parametrize("values", [{}, {"stage1": math.nan}, {"stage1": "0.01"},
                                    {"stage1": None}, {"stage1": -0.01}])
def test_bad_coupling_values_are_refused(values):
    with pytest.raises(ExtractionError):
        coupling.over_limit(values)


@pytest.mark.extracted
def test_pd_is_shielded_from_the_comparator_after_extraction():
    values = coupling.pd_couplings(BUILT_EXTRACTION)
    assert coupling.over_limit(values) == [], values


# metal over the photodiode

def test_built_layout_keeps_metal_off_the_photodiode():
    if not BUILT_GDS.exists():
        pytest.fail(f"{BUILT_GDS} is missing; run make first")
    assert photodiode.shading(BUILT_GDS) == []


def test_met1_strip_across_the_photodiode_is_found(tmp_path):
    copy = tmp_path / "pixel_frontend.gds"
    shutil.copy(BUILT_GDS, copy)
    subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "met1_over_photodiode.py"),
                    str(copy)], check=True)
    found = photodiode.shading(copy)
    assert [layer for layer, _ in found] == ["met1"], found


def test_li_off_the_contact_band_is_found(tmp_path):
    library = gdstk.read_gds(str(BUILT_GDS))
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = next(shape for shape in cell.polygons
                              if (shape.layer, shape.datatype) == (81, 23)).bounding_box()
    cell.add(gdstk.rectangle((x0 + 1, y0 + 1), (x0 + 1.5, y0 + 1.5), layer=67, datatype=20))
    copy = tmp_path / "li.gds"
    library.write_gds(str(copy))
    assert [layer for layer, _ in photodiode.shading(copy)] == ["li1"]


def test_layout_without_a_photodiode_is_refused(tmp_path):
    library = gdstk.Library()
    library.new_cell("pixel_frontend").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    path = tmp_path / "bare.gds"
    library.write_gds(str(path))
    with pytest.raises(PhotodiodeError, match="no photodiode"):
        photodiode.shading(path)


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(PhotodiodeError, match="does not exist"):
        photodiode.shading(tmp_path / "absent.gds")
