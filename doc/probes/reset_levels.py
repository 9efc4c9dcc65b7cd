"""PD's level after the reset run of the transient-noise bench, over many seeds.

Run from the project's root, after `make extract` and `make signoff`, as
`.venv/bin/python doc/probes/reset_levels.py [SEEDS]` (200 seeds when left out). It sizes the
sources as `python -m catpix trnoise` does, runs the reset alone for seeds 1 to SEEDS at the
first photocurrent, and prints the rms of the sampled level against sqrt(kT/C_reset) of the
pwm bench's run in sign-off, over every seed and over blocks of 40.
"""

from __future__ import annotations

import sys

import numpy as np

from catpix import params as parameters
from catpix import trnoise
from catpix.model import budget
from catpix.model import noise as model
from catpix.spice import runner

BLOCK = 40


def main(count: int) -> None:
    design = parameters.load(runner.ROOT / "params" / "frontend.toml")
    corner = runner.corner(trnoise.CORNER)
    log = runner.ROOT / "build" / "signoff" / "frontend" / "spec" / "pwm" / corner.name / "run.log"
    window = budget.window(runner.parse(log.read_text(), "pwm"), corner, design)
    sizing = trnoise.size(design, corner, runner.EXTRACTED, "params/frontend.toml")
    current = trnoise.PHOTOCURRENTS_A[0]
    results = runner.simulate_all([trnoise.reset_run(sizing, current, seed)
                                   for seed in range(1, count + 1)])
    levels = np.array([result["sampled_uv"] * 1e-6 for result in results])
    expected = model.reset_noise(window.c_reset, window.temperature)
    sigma = float(np.std(levels, ddof=1))
    print(f"reset runs at {current * 1e9:g} nA, seeds 1 to {count}: PD's level "
          f"{np.mean(levels) * 1e3:.4f} mV from VRST, rms {sigma * 1e6:.1f} uV against "
          f"sqrt(kT/C_reset) {expected * 1e6:.1f} uV (C_reset {window.c_reset * 1e15:.1f} fF)")
    for confidence in (0.95, trnoise.CONFIDENCE):
        low, high = trnoise.seed_band(count, confidence)
        print(f"ratio {sigma / expected:.3f}, {confidence:.0%} band of {count} seeds "
              f"{low:.3f} to {high:.3f}")
    for start in range(0, count - BLOCK + 1, BLOCK):
        block = levels[start:start + BLOCK]
        print(f"seeds {start + 1} to {start + BLOCK}: ratio "
              f"{np.std(block, ddof=1) / expected:.3f}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 200)
