import dataclasses

import gdstk
import pytest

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


def test_nothing_over_the_photodiode_but_its_contacts():
    canvas = frontend.draw(FrontEndParams())
    (diode,) = canvas.on("diode")
    x0, y0, x1, y1 = diode
    contacts = [box for box in canvas.on("licon") if x0 <= box[0] and box[2] <= x1
                and y0 <= box[1] and box[3] <= y1]
    column = min(box[0] for box in contacts)
    for layer in ("met1", "met2", "poly"):
        for bx0, by0, bx1, by1 in canvas.on(layer):
            overlap = min(bx1, x1) > max(bx0, x0) and min(by1, y1) > max(by0, y0)
            assert not overlap, (layer, (bx0, by0, bx1, by1))
    for bx0, by0, bx1, by1 in canvas.on("li1"):
        if min(bx1, x1) > max(bx0, x0) and min(by1, y1) > max(by0, y0):
            assert bx0 >= column, ("li1", (bx0, by0, bx1, by1))


def test_box_off_grid_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Canvas().box("met1", 0, 0, 142, 140)


def test_unknown_layer_is_refused():
    with pytest.raises(LayoutError, match="unknown layer"):
        Canvas().box("met9", 0, 0, 140, 140)


def test_built_view_is_the_one_make_wrote():
    built = ROOT / "build" / "gds" / "pixel_frontend.gds"
    if not built.exists():
        pytest.fail("build/gds/pixel_frontend.gds is missing; run make first")
    cell = gdstk.read_gds(str(built)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0) * (y1 - y0) <= 400
