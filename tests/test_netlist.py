import dataclasses
import re

import pytest

from catpix.params import MIM, PFET, Capacitor, ComparatorParams, DeviceSize, FrontEndParams
from catpix.spice import netlist
from catpix.spice.netlist import CASC1, CASC2, LOAD, PORTS, STAGE1, TAIL

from conftest import ROOT


def _instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "x")]


def _with(capacitor: Capacitor | None = None, **comparator) -> FrontEndParams:
    return dataclasses.replace(
        FrontEndParams(), capacitor=capacitor,
        comparator=dataclasses.replace(ComparatorParams(), **comparator))


def _units(row: list, fingers: int) -> list[list]:
    return [row[index:index + fingers] for index in range(0, len(row), fingers)]


def _past_cascode(devices: list, net: str) -> str:
    drains = {device.drain for device in devices if device.source == net and device.gate == "VSS"}
    assert len(drains) <= 1, net
    return drains.pop() if drains else net


NO_CASCODE = _with(cascode=None)
FOUR_UNITS = _with(input_pair=DeviceSize(w=3.0, l=3.0, units=4, fingers=2),
                   cascode=DeviceSize(w=3.0, l=0.5, units=4, fingers=2))


def test_ports_in_the_plan_order():
    text = netlist.render(FrontEndParams())
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(PORTS)


def test_no_multiplier_on_any_instance():
    texts = [netlist.render(FrontEndParams())]
    texts += [path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))]
    for text in texts:
        for words in _instances(text):
            assert not any(re.match(r"(?i)m=", word) for word in words), " ".join(words)


def test_every_unit_is_its_own_line():
    devices = netlist.devices(FrontEndParams())
    names = [device.name for device in devices]
    assert len(names) == len(set(names))
    assert sum(name.startswith("M5_") for name in names) == 10
    assert sum(name.startswith("M7_") for name in names) == 5
    assert sum(name.startswith("M1_") for name in names) == 4
    assert sum(name.startswith("M2_") for name in names) == 4
    assert sum(name.startswith("M1C_") for name in names) == 2
    assert sum(name.startswith("M2C_") for name in names) == 2


def test_every_cascode_is_its_own_line():
    lines = [words for words in _instances(netlist.render(FOUR_UNITS))
             if re.match(r"XM[12]C_", words[0])]
    names = [words[0] for words in lines]
    # two sides, four units a side, two fingers a unit
    assert len(names) == len(set(names)) == 16
    for words in lines:
        assert len(words) == 8, " ".join(words)
        assert not any(re.match(r"(?i)m=", word) for word in words), " ".join(words)


@pytest.mark.parametrize("params", [FrontEndParams(), NO_CASCODE], ids=["cascode", "no_cascode"])
def test_pd_is_a_gate_on_the_output_side(params):
    devices = {device.name: device for device in netlist.devices(params)}
    pd_gates = [device for device in devices.values() if device.gate == "PD"]
    vref_gates = [device for device in devices.values() if device.gate == "VREF"]
    assert pd_gates and vref_gates
    # the diode side is the drain of the diode-connected load M3
    assert devices["M3"].drain == devices["M3"].gate == LOAD
    assert devices["M4"].drain == STAGE1 and devices["M6"].gate == STAGE1
    # through M1C and M2C when there are cascodes
    listed = list(devices.values())
    assert {_past_cascode(listed, device.drain) for device in vref_gates} == {LOAD}
    assert {_past_cascode(listed, device.drain) for device in pd_gates} == {STAGE1}


@pytest.mark.parametrize("params, drain1, drain2", [
    (FrontEndParams(), CASC1, CASC2),
    (NO_CASCODE, LOAD, STAGE1),
], ids=["cascode", "no_cascode"])
def test_pair_drains(params, drain1, drain2):
    row = netlist.pair_row(params)[1:-1]
    assert {device.drain for device in row if device.name.startswith("M1_")} == {drain1}
    assert {device.drain for device in row if device.name.startswith("M2_")} == {drain2}


def test_no_cascode_lines_without_a_cascode():
    assert netlist.cascode_row(NO_CASCODE) == []
    assert not any(re.match(r"XM[12]C", words[0])
                   for words in _instances(netlist.render(NO_CASCODE)))


def test_first_cascode_order():
    names = [device.name for device in netlist.cascode_row(FrontEndParams())]
    assert names == ["M1C_1", "M2C_1", "M2C_2", "M1C_2"]


@pytest.mark.parametrize("params", [FrontEndParams(), FOUR_UNITS], ids=["two_units", "four_units"])
def test_cascodes_follow_the_pair_units(params):
    comparator = params.comparator
    pair = _units(netlist.pair_row(params)[1:-1], comparator.input_pair.fingers)
    cascodes = _units(netlist.cascode_row(params), comparator.cascode.fingers)
    assert len(pair) == len(cascodes) == 2 * comparator.input_pair.units
    for unit, above in zip(pair, cascodes):
        side = {device.gate for device in unit}
        assert len(side) == 1
        if side == {"VREF"}:
            prefix, source, drain = "M1C_", CASC1, LOAD
        else:
            prefix, source, drain = "M2C_", CASC2, STAGE1
        assert {device.drain for device in unit} == {source}
        for cascode in above:
            assert cascode.name.startswith(prefix)
            assert (cascode.drain, cascode.gate, cascode.source) == (drain, "VSS", source)
            assert cascode.model == PFET
            assert (cascode.w, cascode.l) == (comparator.cascode.finger_w, comparator.cascode.l)


def test_mim_capacitor_has_its_top_plate_on_pd():
    params = _with(Capacitor(kind="mim", w=7.0, l=7.0, units=1))
    lines = [words for words in _instances(netlist.render(params)) if words[0].startswith("XC")]
    assert lines == [["XC", "PD", "VSS", MIM, "w=7", "l=7"]]


def test_every_capacitor_unit_is_its_own_line():
    params = _with(Capacitor(kind="mim", w=5.5, l=4.0, units=3))
    lines = [words for words in _instances(netlist.render(params)) if words[0].startswith("XC")]
    assert lines == [[f"XC_{index}", "PD", "VSS", MIM, "w=5.5", "l=4"] for index in (1, 2, 3)]


def test_pfet_capacitor_has_its_gate_on_pd():
    params = _with(Capacitor(kind="pfet", w=2.0, l=5.0, units=2))
    lines = [words for words in _instances(netlist.render(params)) if words[0].startswith("XC")]
    assert lines == [[f"XC_{index}", "VSS", "PD", "VSS", "VSS", PFET, "w=2", "l=5"]
                     for index in (1, 2)]


def test_no_capacitor_lines_without_a_capacitor():
    text = netlist.render(_with(None))
    assert not any(words[0].startswith("XC") for words in _instances(text))
    assert MIM not in text


def test_dummies_share_diffusion_only_with_their_own_tie():
    params = FrontEndParams()
    row = netlist.pair_row(params)
    strips = netlist.pair_strips(params)
    assert len(strips) == len(row) + 1
    for index, device in enumerate(row):
        left, right = strips[index], strips[index + 1]
        assert {left, right} == {device.drain, device.source}, device.name
        if device.gate == "VDD":
            assert device.drain == device.source == TAIL
            assert left == right == TAIL
    assert strips[0] == strips[-1] == TAIL


def test_row_is_common_centroid():
    row = netlist.pair_row(FrontEndParams())
    positions = {"VREF": [], "PD": []}
    for index, device in enumerate(row):
        if device.gate in positions:
            positions[device.gate].append(index)
    centre = (len(row) - 1) / 2
    for places in positions.values():
        assert sum(places) / len(places) == centre
