from __future__ import annotations

import csv
import math
import re
import shlex
import shutil
import statistics
import subprocess
import tomllib
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import chi2

from catpix.spice import netlist, runner

COMMAND = "python -m catpix offset"
CONFIG = "signoff/frontend.toml"
BENCH = "offset"
FIGURE = "vos_mv"
ROW = "offset_sigma"
UNIT = "mV"
SAMPLES = 200
SEEDS = 100_000
CONFIDENCE = 0.95

OUT = runner.ROOT / "build" / "offset_estimate"
TABLE = runner.ROOT / "doc" / "offset_estimate.rst"
SCHEMATIC_TABLE = OUT / "offset_estimate_schematic.rst"

# the form of spec/values.csv and of the run folders that signoff sim leaves
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {False: "layout", True: "schematic"}
NETLIST_WORDS = {"layout": "extracted netlist", "schematic": "schematic"}
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(runner.NUMBER)
NON_FINITE = ("nan", "inf", "infinity")

# signoff sim exits 1 when the row misses its limit. Every sample then holds a value, so the
# reading is kept and shown.
MISSED = re.compile(rf"^row {ROW}, missed(?: on the schematic)?: ", re.MULTILINE)


class EstimateError(RuntimeError):
    """The samples of a corner could not be simulated or read."""


# statistics

def interval(sigma: float, samples: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """The confidence interval of a normal population's sigma from the sigma of `samples` values."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"an interval of sigma needs at least 2 samples, got {samples!r}")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not 0 <= sigma < math.inf:
        raise ValueError(f"sigma must be a finite number from 0, got {sigma!r}")
    if not 0 < confidence < 1:
        raise ValueError(f"the confidence must lie between 0 and 1, got {confidence!r}")
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(tail, freedom)))


@dataclass(frozen=True)
class Estimate:
    """The offsets of one corner's samples, in the order of their seeds."""

    corner: str
    seeds: tuple[int, ...]
    values: tuple[float, ...]
    schematic: bool = False

    @property
    def samples(self) -> int:
        return len(self.values)

    @property
    def mean(self) -> float:
        return statistics.fmean(self.values)

    @property
    def sigma(self) -> float:
        return statistics.stdev(self.values)

    @property
    def interval(self) -> tuple[float, float]:
        return interval(self.sigma, self.samples)

    def first_sigma(self, count: int) -> float:
        """The sigma of the samples with the `count` lowest seeds."""
        if not 2 <= count <= self.samples:
            raise ValueError(f"corner {self.corner}: a sigma of the first {count} needs 2 to "
                             f"{self.samples} samples")
        return statistics.stdev(self.values[:count])


def gate_samples(path: Path = runner.LIMITS) -> int:
    """The samples of the locked offset row, which sign-off's sigma is taken over."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise EstimateError(f"limits file {path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EstimateError(f"limits file {path} is not valid TOML: {error}") from None
    rows = table.get("spec", [])
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == ROW] \
        if isinstance(rows, list) else []
    if len(found) != 1:
        raise EstimateError(f"{path} must hold exactly one [[spec]] row {ROW}, "
                            f"it holds {len(found)}")
    samples = found[0].get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise EstimateError(f"{path}: row {ROW} must take 2 or more samples, got {samples!r}")
    return samples


# signoff

def arguments(corner: str, samples: int, seed: int, folder: Path, schematic: bool,
              cores: int) -> list[str]:
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
             "--seed", str(seed), "--out", str(folder), "-j", str(cores)]
    return words + (["--schematic"] if schematic else [])


def _cause(output: str) -> str:
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    row = next((line for line in lines if line.startswith(f"row {ROW},")), None)
    failed = next((line for line in lines if "runs failed" in line), None)
    return failed or row or (lines[-1] if lines else "it printed nothing")


def check_exit(corner: str, code: int, output: str, log: Path) -> None:
    """Raise unless signoff sim gave every sample a value."""
    error = next((line.strip() for line in output.splitlines()
                  if line.startswith("SIGNOFF ERROR")), None)
    if error:
        raise EstimateError(f"corner {corner}: signoff sim failed ({error}); see {log}")
    if code == 0 or code == 1 and MISSED.search(output):
        return
    raise EstimateError(f"corner {corner}: signoff sim exited with {code} ({_cause(output)}); "
                        f"see {log}")


def simulate(corner: str, samples: int, seed: int, folder: Path, schematic: bool = False,
             cores: int = 1) -> None:
    """Run the offset bench's samples at one corner into FOLDER, and its output into FOLDER.log."""
    words = arguments(corner, samples, seed, folder, schematic, cores)
    if shutil.which(words[0]) is None:
        raise EstimateError(f"corner {corner}: signoff is not on PATH, so the offset bench "
                            f"cannot be run")
    log = folder.with_name(folder.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)

    # signoff leads its own session, so that an interrupt ends it and every ngspice it started
    try:
        process = subprocess.Popen(words, cwd=runner.ROOT, start_new_session=True,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise EstimateError(f"corner {corner}: signoff could not be started: {error}") from None
    try:
        output, _ = process.communicate()
    except BaseException:
        runner.end_group(process)
        process.wait()
        raise
    log.write_text(f"$ {shlex.join(words)}\n{output}")
    check_exit(corner, process.returncode, output, log)


# signoff's output

def _number(text: str, corner: str, what: str) -> float:
    text = text.strip()
    if not NUMBER.fullmatch(text) and text.lower().lstrip("+-") not in NON_FINITE:
        raise EstimateError(f"corner {corner}: {what} {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise EstimateError(f"corner {corner}: {what} {text}, not a finite number")
    return value


def values_sigma(path: Path, corner: str, samples: int, schematic: bool) -> float:
    """The sigma that signoff wrote for this corner into spec/values.csv."""
    if not path.is_file():
        raise EstimateError(f"corner {corner}: signoff wrote no values file {path}")
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except (UnicodeDecodeError, csv.Error) as error:
        raise EstimateError(f"corner {corner}: values file {path} is unreadable: {error}") from None
    if not rows or rows[0] != VALUES_HEADER:
        raise EstimateError(f"corner {corner}: values file {path} does not begin with "
                            f"{','.join(VALUES_HEADER)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise EstimateError(f"corner {corner}: values file {path} line {number} has "
                                f"{len(row)} fields, not {len(VALUES_HEADER)}")
    found = [row for row in rows[1:] if row[0] == ROW and row[1].split(",")[0] == corner]
    if len(found) != 1:
        raise EstimateError(f"corner {corner}: values file {path} holds {len(found)} rows "
                            f"{ROW} at {corner}, not one")
    _, where, value, unit, simulated = found[0]

    drawn = re.fullmatch(rf"{re.escape(corner)}, sigma of (\d+) samples", where)
    if not drawn:
        raise EstimateError(f"corner {corner}: values file {path} says {where!r}, not a sigma "
                            f"of samples at {corner}")
    if int(drawn[1]) != samples:
        raise EstimateError(f"corner {corner}: signoff drew {drawn[1]} samples, not the "
                            f"{samples} asked ({path})")
    if unit != UNIT:
        raise EstimateError(f"corner {corner}: values file {path} gives {ROW} in {unit!r}, "
                            f"not {UNIT}")
    if simulated != NETLISTS[schematic]:
        raise EstimateError(f"corner {corner}: signoff simulated the "
                            f"{NETLIST_WORDS.get(simulated, repr(simulated))}, not the "
                            f"{NETLIST_WORDS[NETLISTS[schematic]]} asked ({path})")
    return _number(value, corner, f"values file {path} gives {ROW} as")


def _seed(folder: Path, corner: str, named: int) -> None:
    path = folder / "run.sp"
    if not path.is_file():
        raise EstimateError(f"corner {corner}: sample folder {folder} holds no run.sp")
    seeds = SEED_LINE.findall(path.read_text(errors="replace"))
    if seeds != [str(named)]:
        raise EstimateError(f"corner {corner}: {path} sets seed {', '.join(seeds) or 'none'}, "
                            f"not the {named} of its folder's name")


def _offset(folder: Path, corner: str) -> float:
    path = folder / "run.log"
    if not path.is_file():
        raise EstimateError(f"corner {corner}: sample folder {folder} holds no run.log")
    try:
        figures = runner.parse(path.read_text(errors="replace"), folder.name, (FIGURE,))
    except runner.SimulationError as error:
        raise EstimateError(f"corner {corner}: {path}: {error}") from None
    return figures[FIGURE]


def read(folder: str | Path, corner: str, samples: int, schematic: bool = False) -> Estimate:
    """One corner's offsets from what signoff sim left in FOLDER, checked against its sigma."""
    spec = Path(folder) / "spec"
    sigma = values_sigma(spec / "values.csv", corner, samples, schematic)

    runs = spec / BENCH
    name = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = sorted((int(match[1]), path) for path in (runs.iterdir() if runs.is_dir() else [])
                   if (match := name.fullmatch(path.name)) and path.is_dir())
    if len(found) != samples:
        raise EstimateError(f"corner {corner}: {len(found)} sample folders under {runs}, not "
                            f"the {samples} asked")
    for seed, path in found:
        _seed(path, corner, seed)
    estimate = Estimate(corner, tuple(seed for seed, _ in found),
                        tuple(_offset(path, corner) for _, path in found), schematic)

    if not math.isclose(estimate.sigma, sigma, rel_tol=1e-9, abs_tol=1e-12):
        raise EstimateError(f"corner {corner}: the run logs under {runs} give a sigma of "
                            f"{estimate.sigma:.6g} {UNIT}, signoff's values file "
                            f"{sigma:.6g} {UNIT}")
    return estimate


# the whole draw

def run(samples: int = SAMPLES, seed: int = 0, schematic: bool = False,
        out: str | Path = OUT, workers: int | None = None) -> list[Estimate]:
    """The offsets of `samples` mismatch samples at every locked corner, one signoff sim each."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise EstimateError(f"the offset's sigma needs at least 2 samples, got {samples!r}")
    # signoff draws seed S as S * 10000 + 1 onwards, and takes S modulo 100000
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < SEEDS:
        raise EstimateError(f"the seed must be a whole number from 0 to {SEEDS - 1}, "
                            f"got {seed!r}")
    corners = runner.corners()
    cores = runner.pool_size(samples, workers)
    estimates = []
    for corner in corners:
        folder = Path(out).resolve() / corner
        simulate(corner, samples, seed, folder, schematic, cores)
        estimates.append(read(folder, corner, samples, schematic))
    return estimates


def command(samples: int, seed: int, schematic: bool) -> str:
    words = shlex.split(COMMAND) + ["--samples", str(samples)]
    words += ["--seed", str(seed)] if seed else []
    return shlex.join(words + (["--schematic"] if schematic else []))


def _seeds(estimate: Estimate) -> str:
    return f"{estimate.seeds[0]} to {estimate.seeds[-1]}"


def _columns(estimates: Sequence[Estimate], gate: int) -> tuple[list[str], list[list[str]]]:
    first = all(estimate.samples >= gate for estimate in estimates)
    header = ["Corner", "Samples", "Seeds", f"Mean ({UNIT})", f"Sigma ({UNIT})",
              f"Sigma, {CONFIDENCE * 100:g} % interval ({UNIT})"]
    header += [f"Sigma of the first {gate} ({UNIT})"] if first else []
    rows = []
    for estimate in estimates:
        low, high = estimate.interval
        cells = [estimate.corner, str(estimate.samples), _seeds(estimate),
                 f"{estimate.mean:+.3f}", f"{estimate.sigma:.3f}", f"{low:.3f} to {high:.3f}"]
        rows.append(cells + ([f"{estimate.first_sigma(gate):.3f}"] if first else []))
    return header, rows


def _check(estimates: Sequence[Estimate]) -> None:
    if not estimates:
        raise EstimateError("an offset table needs at least one corner")
    kinds = {estimate.schematic for estimate in estimates}
    if len(kinds) != 1:
        raise EstimateError("the corners of one offset table must share their netlist")


def table_text(estimates: Sequence[Estimate], words: str, gate: int) -> str:
    """The estimates as a reStructuredText table for the datasheet."""
    _check(estimates)
    header, rows = _columns(estimates, gate)
    widths = [max(len(cells[index]) for cells in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells: Sequence[str]) -> str:
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    netlist_words = NETLIST_WORDS[NETLISTS[estimates[0].schematic]]
    return "\n".join([
        f".. generated by `{words}`, which runs signoff sim of the {BENCH} bench on the "
        f"{netlist_words} at every locked corner; do not edit",
        "", rule, line(header), rule, *(line(cells) for cells in rows), rule, ""])


def describe(estimates: Sequence[Estimate], gate: int) -> str:
    """The estimates as lines for the terminal."""
    _check(estimates)
    header, rows = _columns(estimates, gate)
    netlist_words = NETLIST_WORDS[NETLISTS[estimates[0].schematic]]
    widths = [max(len(cells[index]) for cells in rows + [header]) for index in range(len(header))]
    lines = [f"sigma of {FIGURE} from signoff sim of the {BENCH} bench on the {netlist_words}, "
             f"with its {CONFIDENCE * 100:g} % interval from chi-squared with n - 1 degrees of "
             f"freedom"]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
              for cells in [header] + rows]
    return "\n".join(lines)


def write_samples(estimates: Sequence[Estimate], path: Path) -> None:
    """Every sample's offset as corner,seed,vos_mv."""
    lines = ["corner,seed,vos_mv"] + [f"{estimate.corner},{seed},{value!r}"
                                      for estimate in estimates
                                      for seed, value in zip(estimate.seeds, estimate.values)]
    netlist.save("\n".join(lines) + "\n", Path(path))
