from __future__ import annotations

import hashlib
import json
import math
import re
import statistics
from collections.abc import Mapping, Sequence
from pathlib import Path
from typing import Any

from catpix import params as parameters
from catpix.layout import rules
from catpix.params import Corner, ParameterError
from catpix.spice import benches, netlist, runner
from catpix.spice.runner import Result, Run

BENCHES = ("ramp", "offset", "ktc", "supply")
RAMP_FIGURES = ("delay_us", "delay_cross_us", "delay_extrapolated_us", "slope_mv_us", "iph_pa",
                "vdd_step_shift_us")

TYPICAL = "tt"

# the supply row is held at 1.8 V, which the tt corner gives
SUPPLY_CORNER = "tt"
SUPPLY_VDD = 1.8

# a delay measured at another slope than the ramp bench's aim is not comparable
SLOPE_MV_US = benches.RAMP_SLOPE_MV_US
SLOPE_TOLERANCE = 0.01

FIELDS = ("name", "command", "params", "netlist", "samples", "corners", "sources", "delay_us",
          "delay_cross_us", "delay_extrapolated_us", "slope_mv_us", "iph_pa", "offset_sigma_mv",
          "offset_sigma_tt_mv", "offset_sigma_worst", "offset_samples_mv", "supply_ua",
          "supply_vdd", "systematic_offset_mv", "systematic_offset_worst", "ktc_noise_mv",
          "ktc_noise_worst", "vdd_step_shift_us", "vdd_step_shift_worst", "area_um2",
          "area_error")


class StudyError(RuntimeError):
    """A figure of the study is missing, unusable or off its bench's operating point."""


# pickers

def _number(value: Any, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def _by_corner(values: Any, what: str) -> list[tuple[str, float]]:
    if not isinstance(values, Mapping) or not values:
        raise ValueError(f"{what} needs at least one value by corner, got {values!r}")
    pairs = []
    for corner, value in values.items():
        if not isinstance(corner, str) or not corner:
            raise ValueError(f"{what}: corner names must be text, got {corner!r}")
        pairs.append((corner, _number(value, f"{what} at {corner}")))
    return pairs


def _largest(values: Any, what: str) -> tuple[str, float]:
    pairs = _by_corner(values, what)
    for corner, value in pairs:
        if value < 0:
            raise ValueError(f"{what} at {corner} must not be negative, got {value!r}")
    # max keeps the first of equal values, so a tie goes to the earlier corner
    return max(pairs, key=lambda pair: pair[1])


def _largest_magnitude(values: Any, what: str) -> tuple[str, float]:
    return max(_by_corner(values, what), key=lambda pair: abs(pair[1]))


def worst_sigma(sigmas: Mapping[str, float]) -> tuple[str, float]:
    """The corner with the largest offset sigma, and that sigma."""
    return _largest(sigmas, "offset sigma")


def worst_offset(offsets: Mapping[str, float]) -> tuple[str, float]:
    """The corner with the largest systematic offset by magnitude, and the signed offset."""
    return _largest_magnitude(offsets, "systematic offset")


def worst_noise(noises: Mapping[str, float]) -> tuple[str, float]:
    """The corner with the largest kT/C noise, and that noise."""
    return _largest(noises, "kT/C noise")


def worst_shift(shifts: Mapping[str, float]) -> tuple[str, float]:
    """The corner with the largest VDD-step shift by magnitude, and the signed shift."""
    return _largest_magnitude(shifts, "VDD-step shift")


def sigma(samples: Sequence[float], what: str = "vos_mv") -> float:
    """Sample standard deviation, over at least two finite samples."""
    if isinstance(samples, (str, bytes)) or not isinstance(samples, Sequence):
        raise ValueError(f"{what} samples must be a list of numbers, got {samples!r}")
    values = [_number(value, f"{what} sample {index}") for index, value in enumerate(samples)]
    if len(values) < 2:
        raise ValueError(f"a standard deviation of {what} needs at least 2 samples, "
                         f"got {len(values)}")
    return statistics.stdev(values)


# runs

def plan(name: str, schematic: Path, corners: Mapping[str, Corner], samples: int,
         decks: Mapping[str, str]) -> dict[tuple[str, str, int | None], Run]:
    """Every run of the study, keyed by bench, corner and sample; long runs first."""
    missing = [bench for bench in BENCHES if bench not in decks]
    if missing:
        raise StudyError(f"study {name}: no deck for bench(es) {', '.join(missing)}")

    def run(key: tuple[str, str, int | None], label: str, expect: tuple[str, ...]) -> Run:
        bench, corner, sample = key
        return Run(f"study-{name}-{label}", decks[bench], corners[corner], netlist=schematic,
                   sample=sample, expect=expect,
                   normal_s=benches.NORMAL_S[bench]["schematic"])

    keys: list[tuple[tuple[str, str, int | None], str, tuple[str, ...]]] = []
    for corner in corners:
        keys.append((("ramp", corner, None), f"ramp-{corner}", RAMP_FIGURES))
    for corner in corners:
        keys.append((("ktc", corner, None), f"ktc-{corner}", ("noise_mv",)))
    keys.append((("supply", SUPPLY_CORNER, None), f"supply-{SUPPLY_CORNER}", ("idd_ua",)))
    for corner in corners:
        keys.append((("offset", corner, None), f"offset-{corner}", ("vos_mv",)))
        for sample in range(samples):
            keys.append((("offset", corner, sample), f"mismatch-{corner}-{sample}", ("vos_mv",)))
    return {key: run(key, label, expect) for key, label, expect in keys}


def _area(params: parameters.FrontEndParams) -> tuple[float | None, str | None]:
    # an estimate that fails for a variant is kept as its error text, never as a number
    try:
        area = rules.estimate_area_um2(params)
    except Exception as error:
        return None, " ".join(f"{type(error).__name__}: {error}".split())
    try:
        area = _number(area, "area estimate")
    except ValueError as error:
        return None, str(error)
    if area <= 0:
        return None, f"area estimate must be positive, got {area!r}"
    return area, None


def _digest(text: str | bytes) -> str:
    data = text.encode() if isinstance(text, str) else text
    return hashlib.sha256(data).hexdigest()[:16]


def _save_json(result: dict[str, Any], path: Path) -> None:
    text = json.dumps(result, indent=2) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def run(path: str | Path, samples: int, out: str | Path, command: str,
        workers: int | None = None) -> dict[str, Any]:
    """Simulate one parameter file at every locked corner and write OUT/NAME.json."""
    path, out = Path(path), Path(out)
    params = parameters.load(path)
    name = path.stem
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise ParameterError(f"parameter file {path}: its name {name!r} must be letters, digits, "
                             f"'.', '_' or '-', since the run folders are named after it")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise StudyError(f"study {name}: the offset sigma needs at least 2 samples, "
                         f"got {samples!r}")

    corners = runner.corners()
    if TYPICAL not in corners:
        raise StudyError(f"study {name}: no corner {TYPICAL} in {runner.LIMITS}")
    if SUPPLY_CORNER not in corners or corners[SUPPLY_CORNER].vdd != SUPPLY_VDD:
        raise StudyError(f"study {name}: the supply row needs corner {SUPPLY_CORNER} at "
                         f"{SUPPLY_VDD} V in {runner.LIMITS}")

    # the sources can change while a study runs, so each digest is taken from exactly
    # what this study reads
    area, area_error = _area(params)
    sources = {"catpix/layout/rules.py": _digest(Path(rules.__file__).read_bytes())}

    # schematic
    text = netlist.render(params, str(path))
    schematic = out / name / "pixel_frontend.spice"
    netlist.save(text, schematic)
    sources["netlist"] = _digest(text)

    # the benches carry the window and the bias of this file, not of the product
    planned = plan(name, schematic, corners, samples, benches.render(params, str(path)))
    for (bench, _, _), planned_run in planned.items():
        sources[f"benches/{bench}.sp"] = _digest(planned_run.deck)
    results = dict(zip(planned, runner.simulate_all(list(planned.values()), workers)))
    try:
        summary = summarise(results, list(corners), samples)
    except (ValueError, StudyError) as error:
        raise StudyError(f"study {name}: {error}") from None

    result = {
        "name": name,
        "command": command,
        "params": str(path),
        "netlist": str(schematic),
        "samples": samples,
        "corners": {corner.name: {"process": corner.process, "vdd": corner.vdd,
                                  "temp": corner.temp, "res": corner.res, "cap": corner.cap}
                    for corner in corners.values()},
        "sources": sources,
        **summary,
        "area_um2": area,
        "area_error": area_error,
    }
    missing = [key for key in FIELDS if key not in result]
    if missing:
        raise StudyError(f"study {name}: the result lacks {', '.join(missing)}")
    _save_json(result, out / f"{name}.json")
    return result


def summarise(results: Mapping[tuple[str, str, int | None], Result], corners: list[str],
              samples: int) -> dict[str, Any]:
    """The row's figures from the study's results; a missing figure raises SimulationError."""
    def figure(bench: str, corner: str, name: str, sample: int | None = None) -> float:
        key = (bench, corner, sample)
        if key not in results:
            raise StudyError(f"no {bench} result at {corner}"
                             + ("" if sample is None else f", sample {sample}"))
        return results[key][name]

    if TYPICAL not in corners:
        raise StudyError(f"the study needs corner {TYPICAL}, got {', '.join(corners)}")
    ramp = {name: {corner: figure("ramp", corner, name) for corner in corners}
            for name in RAMP_FIGURES}
    for corner, slope in ramp["slope_mv_us"].items():
        if abs(slope - SLOPE_MV_US) > SLOPE_TOLERANCE * SLOPE_MV_US:
            raise StudyError(f"ramp at {corner}: PD fell at {slope:g} mV/us, not the bench's "
                             f"{SLOPE_MV_US:.5g} mV/us, so its delay is not comparable")

    mismatch = {corner: [figure("offset", corner, "vos_mv", sample) for sample in range(samples)]
                for corner in corners}
    sigmas = {corner: sigma(values, f"vos_mv at {corner}") for corner, values in mismatch.items()}
    offsets = {corner: figure("offset", corner, "vos_mv") for corner in corners}
    noises = {corner: figure("ktc", corner, "noise_mv") for corner in corners}
    shifts = ramp["vdd_step_shift_us"]

    sigma_corner, sigma_mv = worst_sigma(sigmas)
    offset_corner, offset_mv = worst_offset(offsets)
    noise_corner, noise_mv = worst_noise(noises)
    shift_corner, shift_us = worst_shift(shifts)
    return {
        "delay_us": ramp["delay_us"],
        "delay_cross_us": ramp["delay_cross_us"],
        "delay_extrapolated_us": ramp["delay_extrapolated_us"],
        "slope_mv_us": ramp["slope_mv_us"],
        "iph_pa": ramp["iph_pa"],
        "offset_sigma_mv": sigmas,
        "offset_sigma_tt_mv": sigmas[TYPICAL],
        "offset_sigma_worst": {"corner": sigma_corner, "mv": sigma_mv},
        "offset_samples_mv": mismatch,
        "supply_ua": figure("supply", SUPPLY_CORNER, "idd_ua"),
        "supply_vdd": SUPPLY_VDD,
        "systematic_offset_mv": offsets,
        "systematic_offset_worst": {"corner": offset_corner, "mv": offset_mv},
        "ktc_noise_mv": noises,
        "ktc_noise_worst": {"corner": noise_corner, "mv": noise_mv},
        "vdd_step_shift_us": shifts,
        "vdd_step_shift_worst": {"corner": shift_corner, "us": shift_us},
    }


# report

def _area_text(result: Mapping[str, Any], unit: str = "") -> str:
    if result["area_um2"] is None:
        return f"not estimated: {result['area_error']}"
    return f"{result['area_um2']:.1f}{unit}"


def describe(result: Mapping[str, Any]) -> str:
    """The result as lines for the terminal."""
    corners = list(result["delay_us"])

    def by_corner(values: Mapping[str, float], digits: int, signed: bool = False) -> str:
        form = f"{{:+.{digits}f}}" if signed else f"{{:.{digits}f}}"
        return "  ".join(f"{corner} {form.format(values[corner])}" for corner in corners)

    worst = result["offset_sigma_worst"]
    offset = result["systematic_offset_worst"]
    noise = result["ktc_noise_worst"]
    shift = result["vdd_step_shift_worst"]
    area = _area_text(result, " um2")
    return "\n".join([
        f"study {result['name']}: {result['params']}, schematic {result['netlist']}, "
        f"{result['samples']} mismatch samples per corner",
        f"delay (us)           {by_corner(result['delay_us'], 3)}",
        f"offset sigma (mV)    tt {result['offset_sigma_tt_mv']:.2f}, "
        f"worst {worst['mv']:.2f} at {worst['corner']}",
        f"supply current       {result['supply_ua']:.3f} uA at {SUPPLY_CORNER}, "
        f"{result['supply_vdd']:g} V",
        f"area                 {area}",
        f"systematic offset    worst {offset['mv']:+.2f} mV at {offset['corner']}",
        f"kT/C noise           worst {noise['mv']:.3f} mV at {noise['corner']}",
        f"VDD-step shift (us)  {by_corner(result['vdd_step_shift_us'], 3, signed=True)}",
        f"                     worst {shift['us']:+.3f} us at {shift['corner']}",
    ])


def header(corners: Sequence[str]) -> list[str]:
    return (["Variant"] + [f"Delay {corner} (us)" for corner in corners]
            + ["Offset sigma tt (mV)", "Offset sigma, worst (mV)",
               f"Supply at {SUPPLY_VDD:g} V (uA)",
               "Area estimate (um2)", "Systematic offset, worst (mV)", "kT/C noise, worst (mV)",
               "VDD-step shift, worst (us)", "Command"])


def cells(result: Mapping[str, Any]) -> list[str]:
    worst = result["offset_sigma_worst"]
    offset = result["systematic_offset_worst"]
    noise = result["ktc_noise_worst"]
    shift = result["vdd_step_shift_worst"]
    area = _area_text(result)
    return ([result["name"]]
            + [f"{value:.3f}" for value in result["delay_us"].values()]
            + [f"{result['offset_sigma_tt_mv']:.2f}",
               f"{worst['mv']:.2f} ({worst['corner']})",
               f"{result['supply_ua']:.3f}",
               area,
               f"{offset['mv']:+.2f} ({offset['corner']})",
               f"{noise['mv']:.3f} ({noise['corner']})",
               f"{shift['us']:+.3f} ({shift['corner']})",
               f"``{result['command']}``"])


def _list_row(values: Sequence[str]) -> str:
    lines = [f"   * - {values[0]}"] + [f"     - {value}" for value in values[1:]]
    return "\n".join(lines)


def row(result: Mapping[str, Any]) -> str:
    """The result as one row of an RST list-table, in the columns of `header`."""
    return _list_row(cells(result))


def table(results: Sequence[Mapping[str, Any]], title: str = "Front-end study") -> str:
    if not results:
        raise StudyError("a study table needs at least one result")
    for index, result in enumerate(results):
        missing = [key for key in FIELDS if key not in result]
        if missing:
            raise StudyError(f"study result {result.get('name', index + 1)!s} lacks "
                             f"{', '.join(missing)}")
    corners = list(results[0]["delay_us"])
    for result in results:
        if list(result["delay_us"]) != corners:
            raise StudyError(f"result {result['name']} has corners {', '.join(result['delay_us'])}, "
                             f"the table has {', '.join(corners)}")
    samples = sorted({result["samples"] for result in results})
    lines = [
        title,
        "=" * len(title),
        "",
        "Each row is the schematic netlist of one parameter file at the locked corners. The "
        "delay and the VDD-step shift come from the ramp bench with PD floating, the sigma from "
        f"{' or '.join(str(count) for count in samples)} fixed-seed mismatch samples of the "
        "offset bench at each corner, and the systematic offset from the same bench without "
        "mismatch. A worst figure names its corner in parentheses.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        _list_row(header(corners)),
    ]
    lines += [row(result) for result in results]
    return "\n".join(lines) + "\n"


def write_table(paths: Sequence[str | Path], destination: str | Path) -> None:
    results = []
    for path in map(Path, paths):
        if not path.is_file():
            raise StudyError(f"study result {path} does not exist")
        try:
            results.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise StudyError(f"study result {path} is not valid JSON: {error}") from None
    text = table(results)
    destination = Path(destination)
    partial = destination.with_name(destination.name + ".partial")
    partial.write_text(text)
    partial.replace(destination)
