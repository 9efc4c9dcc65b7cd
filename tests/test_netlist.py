import re

from catpix.params import FrontEndParams
from catpix.spice import netlist
from catpix.spice.netlist import LOAD, PORTS, STAGE1, TAIL

from conftest import ROOT


def _instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "x")]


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


def test_pd_is_a_gate_on_the_output_side():
    devices = {device.name: device for device in netlist.devices(FrontEndParams())}
    pd_gates = [device for device in devices.values() if device.gate == "PD"]
    vref_gates = [device for device in devices.values() if device.gate == "VREF"]
    assert pd_gates and vref_gates
    # the diode side is the drain of the diode-connected load M3
    assert devices["M3"].drain == devices["M3"].gate == LOAD
    assert devices["M4"].drain == STAGE1 and devices["M6"].gate == STAGE1
    assert {device.drain for device in vref_gates} == {LOAD}
    assert {device.drain for device in pd_gates} == {STAGE1}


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
