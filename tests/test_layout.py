import dataclasses

import gdstk
import pytest

from catpix import params
from catpix.layout import frontend, rules
from catpix.layout.primitives import Canvas, LayoutError
from catpix.params import ComparatorParams, DeviceSize, FrontEndParams
from catpix.spice.netlist import PORTS

from conftest import ROOT

VARIANTS = {
    "first sizes": FrontEndParams(),
    "quarter pair": FrontEndParams(comparator=ComparatorParams(
        input_pair=DeviceSize(w=1.5, l=1.5, units=2, fingers=2))),
    "one tail unit": FrontEndParams(comparator=ComparatorParams(
        tail=DeviceSize(w=0.42, l=4.0, units=1))),
    "larger photodiode": dataclasses.replace(FrontEndParams(), photodiode_side=8.0),
    "shorter loads": FrontEndParams(comparator=ComparatorParams(load=DeviceSize(w=2.0, l=6.0))),
}


@pytest.mark.parametrize("name", VARIANTS)
def test_area_estimate_within_ten_percent_of_the_drawn_box(name):
    params = VARIANTS[name]
    canvas = frontend.draw(params)
    x0, y0, x1, y1 = canvas.bounds()
    drawn = (x1 - x0) * (y1 - y0) / 1e6
    estimate = rules.estimate_area_um2(params)
    assert abs(estimate - drawn) <= 0.10 * drawn, (estimate, drawn)


def test_built_gds_labels_every_port_on_metal(tmp_path):
    path = tmp_path / "pixel_frontend.gds"
    frontend.write(FrontEndParams(), path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    assert cell.name == "pixel_frontend"
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) == (68, 5)}
    assert labels == set(PORTS)
    pins = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (68, 16)]
    for label in cell.labels:
        assert any(shape.contain(label.origin) for shape in pins), label.text


def test_box_off_grid_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Canvas().box("met1", 0, 0, 142, 140)


def test_unknown_layer_is_refused():
    with pytest.raises(LayoutError, match="unknown layer"):
        Canvas().box("met9", 0, 0, 140, 140)


def _shapes(cell: gdstk.Cell) -> list[tuple]:
    return sorted((shape.layer, shape.datatype, *(round(value, 4) for corner in
                   shape.bounding_box() for value in corner)) for shape in cell.polygons)


def test_built_view_is_the_one_make_wrote(tmp_path):
    built = ROOT / "build" / "gds" / "pixel_frontend.gds"
    if not built.exists():
        pytest.fail("build/gds/pixel_frontend.gds is missing; run make first")
    fresh = tmp_path / "pixel_frontend.gds"
    frontend.write(params.load(ROOT / "params" / "frontend.toml"), fresh)
    assert _shapes(gdstk.read_gds(str(built)).top_level()[0]) == \
        _shapes(gdstk.read_gds(str(fresh)).top_level()[0])
