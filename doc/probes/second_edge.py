"""Ramp bench on variants of the product's schematic, for the second OUT edge.

Run from the project's root as `.venv/bin/python doc/probes/second_edge.py`. It prints,
for each variant and bias current, the delay and OUT's lowest level after its edge at
every locked corner, and the area estimate where the variant has sizes of its own.
"""

from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from catpix import params as parameters
from catpix.layout import rules
from catpix.params import DeviceSize
from catpix.size import second_stage_for
from catpix.spice import benches, netlist, runner
from catpix.spice.runner import Run, SimulationError

OUT = runner.ROOT / "build" / "probes" / "second_edge"
BIASES_NA = (80.0, 90.0, 100.0, 130.0, 160.0)
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def sized(product, **changes):
    return dataclasses.replace(product, comparator=dataclasses.replace(product.comparator,
                                                                       **changes))


def isolated(text: str, line: str) -> str:
    """M7's and MDC's gates on vbpf, with `line` joining vbpf to VBP."""
    lines = []
    for card in text.splitlines():
        words = card.split()
        if words and (words[0].startswith("XM7") or words[0] == "XMDC"):
            words[2] = "vbpf"
            card = " ".join(words)
        if words and words[0] == ".ends":
            lines.append(line)
        lines.append(card)
    return "\n".join(lines) + "\n"


def variants(product):
    load = product.comparator.load
    yield "product", product, None
    for w, l in ((4.0, 4.0), (2.0, 8.0), (4.0, 8.0), (8.0, 8.0)):
        yield f"VBP decoupling {w:g} / {l:g}", sized(product, decoupling=DeviceSize(w=w, l=l)), None
    for width in (2.5, 3.0):
        wider = dataclasses.replace(load, w=width)
        yield (f"loads {width:g} / {load.l:g}, M6 0.42 / {second_stage_for(wider).l:g}",
               sized(product, load=wider, second_stage=second_stage_for(wider)), None)
    yield "M7 isolated, pfet 0.42 / 4 gate VSS", product, f"XMF vbpf VSS VBP VDD {PFET} w=0.42 l=4"
    for length in (4, 20):
        yield (f"M7 isolated, nfet 0.42 / {length} gate VDD", product,
               f"XMF vbpf VDD VBP VSS {NFET} w=0.42 l={length}")


def main() -> None:
    product = parameters.load(runner.ROOT / "params" / "frontend.toml")
    corners = runner.corners()
    runs, labels = [], {}
    for index, (name, design, line) in enumerate(variants(product)):
        for bias in BIASES_NA:
            biased = sized(design, bias_current_na=bias)
            text = netlist.render(biased, "a probe of the second edge")
            if line is not None:
                text = isolated(text, line)
            path = OUT / f"variant_{index}_{bias:g}.spice"
            netlist.save(text, path)
            deck = benches.render(biased, "a probe of the second edge")["ramp"]
            area = None if line is not None or design is product else rules.estimate_area_um2(design)
            labels[(index, bias)] = (name, area)
            for corner_name, corner in corners.items():
                runs.append(((index, bias, corner_name),
                             Run(f"probe-edge-{index}-{bias:g}-{corner_name}", deck, corner,
                                 netlist=path, expect=("delay_us", "out_after_v"),
                                 normal_s=benches.NORMAL_S["ramp"]["schematic"])))

    def simulate(item):
        key, run = item
        try:
            return key, runner.simulate(run)
        except SimulationError as error:
            return key, error

    with ThreadPoolExecutor(runner.pool_size(len(runs))) as pool:
        found = dict(pool.map(simulate, runs))
    for (index, bias), (name, area) in labels.items():
        cells = []
        for corner_name, corner in corners.items():
            result = found[(index, bias, corner_name)]
            if isinstance(result, SimulationError):
                cells.append(f"{corner_name} no figure")
                continue
            edge = "" if result["out_after_v"] > corner.vdd / 2 else " second edge"
            cells.append(f"{corner_name} {result['delay_us']:.3f}{edge}")
        where = f", area {area:.1f} um2" if area is not None else ""
        print(f"{name}, {bias:g} nA{where}: " + ", ".join(cells))


if __name__ == "__main__":
    main()
