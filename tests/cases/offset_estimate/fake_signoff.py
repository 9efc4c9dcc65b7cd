#!/usr/bin/env python3
# A stand-in for `signoff sim` that writes the offset bench's output in signoff's form, with
# made-up offsets. FAKE_SIGNOFF_MODE holds CORNER:MODE pairs (ok, missed, failed, error, crash,
# fewer, no_values); FAKE_SIGNOFF_CALLS names a file that each call's arguments are added to.
import argparse
import os
import shutil
import statistics
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("command")
parser.add_argument("config")
parser.add_argument("bench")
parser.add_argument("--corner")
parser.add_argument("--samples", type=int)
parser.add_argument("--seed", type=int, default=0)
parser.add_argument("--out")
parser.add_argument("-j", dest="cores")
parser.add_argument("--schematic", action="store_true")
arguments = parser.parse_args()

if os.environ.get("FAKE_SIGNOFF_CALLS"):
    with open(os.environ["FAKE_SIGNOFF_CALLS"], "a") as calls:
        calls.write(" ".join(sys.argv[1:]) + "\n")

modes = dict(pair.split(":") for pair in os.environ.get("FAKE_SIGNOFF_MODE", "").split(",") if pair)
mode = modes.get(arguments.corner, "ok")
corner, samples = arguments.corner, arguments.samples

if mode == "error":
    print(f"SIGNOFF ERROR: there is no corner {corner}x; there are tt, ss")
    sys.exit(2)
if mode == "crash":
    print("Traceback (most recent call last):\nKeyError: 'offset'")
    sys.exit(3)

out = Path(arguments.out)
if out.exists():
    shutil.rmtree(out)
spec = out / "spec"
spec.mkdir(parents=True)

scale = 2.5 if mode == "missed" else 1.0
drawn = samples - 1 if mode == "fewer" else samples
seeds = [arguments.seed % 100_000 * 10_000 + sample + 1 for sample in range(drawn)]
values = [float(f"{scale * ((seed * 37) % 101 - 50) / 20:.4f}") for seed in seeds]
for seed, value in zip(seeds, values):
    folder = spec / arguments.bench / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.option seed={seed} \n.end\n")
    line = "Error: no such vector out" if mode == "failed" and seed == seeds[0] else \
        f"vos_mv = {value:.4f}"
    (folder / "run.log").write_text(f"\nCircuit: * run at {corner}\n\n{line}\n")

netlist = "schematic" if arguments.schematic else "layout"
sigma = statistics.stdev(values)
rows = ["row,where,value,unit,netlist"]
if mode not in ("failed",):
    rows.append(f'offset_sigma,"{corner}, sigma of {drawn} samples",{sigma!r},mV,{netlist}')
if mode != "no_values":
    (spec / "values.csv").write_text("\n".join(rows) + "\n")

if mode == "failed":
    print(f"offset {corner} mismatch: 1 of {samples} runs failed: ngspice: no such vector out")
    print(f"row offset_sigma, not measured: 1 of {samples} runs gave no value")
    sys.exit(1)
status = "missed" if sigma > 3 else "met"
print(f"row offset_sigma, {status}: {sigma:.7g} mV (at most 3) at {corner}, sigma of {drawn} samples")
print(f"Not a sign-off. Extracted netlists; runs in {spec}")
sys.exit(1 if status == "missed" else 0)
