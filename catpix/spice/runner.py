"""Batch ngspice runs of the project's benches, one process and one folder per run."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from catpix.params import Corner

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "netlist" / "pixel_frontend.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pixel_frontend.spice"
RUNS = ROOT / "build" / "runs"

LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
SECTIONS = ("tt", "ss", "sf", "ff", "fs")
SEED_BASE = 1

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's own meas lines may end in "at= t", "from= t1 to= t2" or "targ= t2 trig= t1"
MEAS_TAIL = re.compile(
    rf"^\s*({NUMBER})(?:\s+(?:at|from|to|targ|trig)=\s*{NUMBER})*\s*$")

ERRORS = re.compile(
    r"^\s*error|^\s*fatal|failed!|could not find|unknown subckt|unknown model|no such vector"
    r"|not available or has zero length|aborted|timestep too small|there aren't any circuits"
    r"|cannot recover|singular matrix.*failed|unable to find definition|no such command",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run failed, or printed a figure that cannot be used."""


class BenchError(ValueError):
    """A deck, netlist, corner or option given to the runner is unusable."""


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    """The locked corners, by name, read from the limits file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"limits file {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"limits file {path} is not valid TOML: {error}") from None
    found: dict[str, Corner] = {}
    for index, row in enumerate(table.get("corner", [])):
        try:
            corner = Corner(name=row["name"], process=row["process"],
                            vdd=float(row["vdd"]), temp=float(row["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: corner {index + 1} is incomplete: {error!r}") from None
        if corner.process not in SECTIONS:
            raise BenchError(f"{path}: corner {corner.name} has unknown process "
                             f"{corner.process!r}; the kit has {', '.join(SECTIONS)}")
        if corner.name in found:
            raise BenchError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise BenchError(f"limits file {path} has no [[corner]] rows")
    return found


def corner(name: str, path: Path = LIMITS) -> Corner:
    known = corners(path)
    if name not in known:
        raise BenchError(f"no corner {name!r} in {path}; known: {', '.join(known)}")
    return known[name]


def bench(name: str) -> str:
    """Text of benches/NAME.sp."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"bench {name!r} has no deck at {path}")
    return path.read_text()


def library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise BenchError(f"the kit's model library {path} does not exist (PDK_ROOT={root})")
    return path


@dataclass(frozen=True)
class Run:
    """One ngspice run: a deck at a corner on one netlist, optionally one mismatch sample."""

    name: str
    deck: str
    corner: Corner
    netlist: Path = SCHEMATIC
    sample: int | None = None
    expect: tuple[str, ...] = ()
    params: dict[str, str] = field(default_factory=dict)
    extra: tuple[str, ...] = ()

    @property
    def seed(self) -> int | None:
        return None if self.sample is None else SEED_BASE + self.sample


@dataclass(frozen=True)
class Result:
    run: Run
    figures: dict[str, float]
    folder: Path
    log: str

    def __getitem__(self, name: str) -> float:
        if name not in self.figures:
            raise SimulationError(f"run {self.run.name}: no figure {name!r} in {self.folder}")
        return self.figures[name]


def _check_deck(run: Run) -> list[str]:
    lines = run.deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"run {run.name}: the deck must begin with a title line")
    for number, line in enumerate(lines, start=1):
        card = line.strip().lower()
        if card.startswith((".lib", ".include", ".inc ", ".model", ".temp")):
            raise BenchError(f"run {run.name}: deck line {number} ({line.strip()}) supplies its "
                             f"own models or temperature; the runner adds them")
    return lines


def compose(run: Run) -> str:
    """The deck as ngspice reads it: title, kit models, corner, netlist, bench."""
    lines = _check_deck(run)
    if run.sample is not None and (isinstance(run.sample, bool) or run.sample < 0):
        raise BenchError(f"run {run.name}: sample must be a whole number from 0, got {run.sample!r}")
    netlist = Path(run.netlist)
    if not netlist.is_file():
        raise BenchError(f"run {run.name}: netlist {netlist} does not exist")
    section = run.corner.process + ("_mm" if run.sample is not None else "")
    header = []
    if run.seed is not None:
        header.append(f".option seed={run.seed}")
    header += [
        f".lib {library()} {section}",
        f".temp {run.corner.temp:g}",
        f".param vdd={run.corner.vdd:g}",
        f".include {netlist.resolve()}",
    ]
    body = lines[1:]
    # overrides go after the deck's own .param lines, since the last definition wins
    overrides = [f".param {name}={value}" for name, value in run.params.items()]
    overrides += list(run.extra)
    end = next((index for index in range(len(body) - 1, -1, -1)
                if body[index].strip().lower() == ".end"), len(body))
    body = body[:end] + overrides + body[end:]
    return "\n".join([lines[0]] + header + body) + "\n"


def parse(text: str, name: str, expect: tuple[str, ...] = ()) -> dict[str, float]:
    """Every `name = value` line of an ngspice log, as floats; anything doubtful raises."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        if ERRORS.search(line) and not FIGURE.match(line):
            raise SimulationError(f"run {name}: ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        figure, rest = match.group(1), match.group(2)
        value = MEAS_TAIL.match(rest)
        if not value:
            raise SimulationError(f"run {name}: figure {figure} is not a number: {rest.strip()!r}")
        number = float(value.group(1))
        if not math.isfinite(number):
            raise SimulationError(f"run {name}: figure {figure} is {rest.strip()}")
        if figure in figures:
            raise SimulationError(f"run {name}: figure {figure} is printed twice")
        figures[figure] = number
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SimulationError(f"run {name}: expected figure(s) {', '.join(missing)} not printed")
    return figures


def folder(run: Run) -> Path:
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", run.name):
        raise BenchError(f"run name {run.name!r} must be letters, digits, '.', '_' or '-'")
    return RUNS / run.name


def simulate(run: Run) -> Result:
    deck = compose(run)
    where = folder(run)
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    (where / ".spiceinit").write_text(SPICEINIT)
    (where / "deck.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, env=environment,
                             capture_output=True, text=True, errors="replace")
    log = process.stdout + process.stderr
    (where / "run.log").write_text(log)
    if process.returncode != 0:
        reported = next((line.strip() for line in log.splitlines() if ERRORS.search(line)),
                        "no error line")
        raise SimulationError(f"run {run.name}: ngspice exited with {process.returncode} "
                              f"({reported}); see {where / 'run.log'}")
    figures = parse(log, run.name, run.expect)
    return Result(run, figures, where, log)


def simulate_all(runs: list[Run], workers: int | None = None) -> list[Result]:
    """Results in the order of `runs`; the first failure is raised once every run has ended."""
    names = [run.name for run in runs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"run names must be distinct: {', '.join(repeated)}")
    limit = os.cpu_count() or 1
    workers = min(workers or limit, limit, max(len(runs), 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, run) for run in runs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]
