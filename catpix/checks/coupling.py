"""PD's coupling to the comparator's moving nets in an extracted netlist."""

from __future__ import annotations

import math
from pathlib import Path

from catpix.spice.extracted import Extraction, ExtractionError

# bound on the coupling from PD to each net that moves while the comparator decides
PD_COUPLING_LIMIT_FF = 0.05
SHIELDED_NETS = ("stage1", "stage2", "OUT")


def pd_couplings(path: str | Path) -> dict[str, float]:
    """Coupling from PD to each net that must not see it, in fF."""
    found = Extraction(path)
    return {name: found.coupling("PD", name) for name in SHIELDED_NETS}


def over_limit(values: dict[str, float], limit: float = PD_COUPLING_LIMIT_FF) -> list[str]:
    """The nets whose coupling to PD is above the limit; empty when PD is shielded."""
    if not values:
        raise ExtractionError("no coupling was measured")
    over = []
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise ExtractionError(f"coupling to {name} is not a positive number: {value!r}")
        if value > limit:
            over.append(name)
    return over
