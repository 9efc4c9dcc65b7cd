"""Batch ngspice runs of the project's benches, one process and one folder per run."""

from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from catpix.params import Corner, ParameterError
from catpix.spice import benches

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "netlist" / "pixel_frontend.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pixel_frontend.spice"
RUNS = ROOT / "build" / "runs"

KIT = "sky130A"
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
KIT_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")
SECTIONS = ("tt", "ss", "sf", "ff", "fs")
SEED_BASE = 1
RUN_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")
PARAMETER_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# a run of no known bench is allowed the longest bench's time
NORMAL_S = max(time for times in benches.NORMAL_S.values() for time in times.values())
GUARD_FACTOR = 10

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's own meas lines may end in "at= t", "from= t1 to= t2" or "targ= t2 trig= t1"
MEAS_TAIL = re.compile(
    rf"^\s*({NUMBER})(?:\s+(?:at|from|to|targ|trig)=\s*{NUMBER})*\s*$")

# cards that set the kit's models, the temperature or the supply
OWN_MODELS = (".lib", ".inc", ".model", ".temp")
SETS_VDD = re.compile(r"(?<![\w.])vdd\s*=(?!=)", re.IGNORECASE)
SETS_TEMP = re.compile(r"(?<![\w.])temp\s*=(?!=)", re.IGNORECASE)
EXPRESSION = re.compile(r"\{[^{}]*\}|'[^']*'|\"[^\"]*\"")

ERRORS = re.compile(
    r"^\s*error|^\s*fatal|failed!|could not find|unknown subckt|unknown model|no such vector"
    r"|not available or has zero length|aborted|timestep too small|there aren't any circuits"
    r"|cannot recover|singular matrix.*failed|unable to find definition|no such command"
    r"|undefined parameter",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run failed, or printed a figure that cannot be used."""


class BenchError(ValueError):
    """A deck, netlist, corner or option given to the runner is unusable."""


def _number(value: object) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    """The locked corners, by name, read from the limits file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"limits file {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"limits file {path} is not valid TOML: {error}") from None
    rows = table.get("corner", [])
    if not isinstance(rows, list):
        raise BenchError(f"{path}: key corner must be an array of [[corner]] tables, got {rows!r}")

    found: dict[str, Corner] = {}
    for index, row in enumerate(rows, start=1):
        if not isinstance(row, dict):
            raise BenchError(f"{path}: corner {index} must be a table, got {row!r}")
        label = row.get("name", index)
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in row]
        if missing:
            raise BenchError(f"{path}: corner {label} is incomplete, it lacks key "
                             f"{', '.join(missing)}")
        name, process = row["name"], row["process"]
        if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
            raise BenchError(f"{path}: corner {index} has name = {name!r}; "
                             f"it must be letters, digits or '_'")
        if process not in SECTIONS:
            raise BenchError(f"{path}: corner {name} has unknown process "
                             f"{process!r}; the kit has {', '.join(SECTIONS)}")
        try:
            corner = Corner(name=name, process=process, vdd=row["vdd"], temp=row["temp"],
                            res=row.get("res", "typical"), cap=row.get("cap", "typical"))
        except ParameterError as error:
            raise BenchError(f"{path}: {error}") from None
        if name in found:
            raise BenchError(f"{path}: corner {name} is given twice")
        found[name] = corner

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


def kit_folder(kit: str = KIT) -> Path:
    """The kit's folder under PDK_ROOT."""
    if not isinstance(kit, str) or not KIT_NAME.fullmatch(kit):
        raise BenchError(f"kit name {kit!r} must be a folder name under PDK_ROOT")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError(f"PDK_ROOT is not set, so the {kit} models cannot be found")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise BenchError(f"kit {kit} is not installed: {folder} does not exist (PDK_ROOT={root})")
    return folder


def library(kit: str = KIT) -> Path:
    path = kit_folder(kit) / LIBRARY
    if not path.is_file():
        raise BenchError(f"the kit's model library {path} does not exist "
                         f"(PDK_ROOT={os.environ['PDK_ROOT']})")
    return path


def _section(path: Path, section: str) -> list[str]:
    """The cards of one section of the kit's library, with each .include made absolute.

    ngspice reads every section of the library for a `.lib FILE SECTION` card, about 4 s a
    run, so the runner gives it the section's own cards instead.
    """
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"the kit's model library {path} cannot be read: {error}") from None
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".lib", section]]
    ends = [index for index, line in enumerate(lines)
            if line.split()[:2] == [".endl", section]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"the kit's model library {path} has no single section {section} "
                         f"(.lib {section} ... .endl {section})")
    cards = []
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            cards.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            included = path.parent / words[1].strip("'\"")
            if not included.is_file():
                raise BenchError(f"section {section} of {path} includes {included}, "
                                 f"which does not exist")
            cards.append(f".include {included}")
        else:
            raise BenchError(f"section {section} of {path} holds a card the runner cannot "
                             f"resolve: {line.strip()}")
    return cards


# the kit's files for a corner's resistors and capacitors
PARAMETER_FILE = {"typical": "nom", "high": "high", "low": "low"}


def models(corner: Corner, mismatch: bool, kit: str = KIT) -> list[str]:
    """The kit's cards for a corner: its process section, with the corner's resistor and
    capacitor sections in place of the typical ones, as the limits file names them."""
    path = library(kit)
    section = corner.process + ("_mm" if mismatch else "")
    cards = _section(path, section)
    if (corner.res, corner.cap) == ("typical", "typical"):
        return cards
    swaps = {
        "parameters_res_nom.spice": f"parameters_res_{PARAMETER_FILE[corner.res]}.spice",
        "parameters_cap_nom.spice": f"parameters_cap_{PARAMETER_FILE[corner.cap]}.spice",
        "res_typical__cap_typical.spice": f"res_{corner.res}__cap_{corner.cap}.spice",
        "res_typical__cap_typical__lin.spice": f"res_{corner.res}__cap_{corner.cap}__lin.spice",
    }
    swapped = []
    for card in cards:
        name = Path(card.split()[-1]).name if card.startswith(".include") else None
        if name in swaps:
            replacement = Path(card.split()[-1]).with_name(swaps.pop(name))
            if not replacement.is_file():
                raise BenchError(f"corner {corner.name} (res {corner.res}, cap {corner.cap}) "
                                 f"needs {replacement}, which the kit does not have")
            card = f".include {replacement}"
        swapped.append(card)
    if swaps:
        raise BenchError(f"section {section} of {path} lacks {', '.join(sorted(swaps))}, so "
                         f"corner {corner.name} cannot take res {corner.res} and cap {corner.cap}")
    return swapped


@dataclass(frozen=True)
class Run:
    """One ngspice run: a deck at a corner on one netlist, optionally one mismatch sample.

    A deck that holds all its devices itself, such as a pair of single transistors, runs
    with netlist None.
    """

    name: str
    deck: str
    corner: Corner
    netlist: Path | None = SCHEMATIC
    sample: int | None = None
    expect: tuple[str, ...] = ()
    params: dict[str, str] = field(default_factory=dict)
    extra: tuple[str, ...] = ()
    normal_s: float = NORMAL_S
    kit: str = KIT

    @property
    def seed(self) -> int | None:
        return None if self.sample is None else SEED_BASE + self.sample

    @property
    def guard_s(self) -> float:
        return GUARD_FACTOR * self.normal_s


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


def _cards(lines: list[str], start: int) -> list[tuple[int, str]]:
    """Cards with their '+' continuation lines joined, by the number of their first line."""
    cards: list[tuple[int, str]] = []
    for number, line in enumerate(lines, start=start):
        text = line.strip()
        if text.startswith("+") and cards:
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {text[1:].strip()}")
        else:
            cards.append((number, text))
    return cards


def _check_cards(run: Run, lines: list[str], where: str, start: int = 1) -> None:
    for number, card in _cards(lines, start):
        keyword = card.lower()
        bare = card
        while EXPRESSION.search(bare):
            bare = EXPRESSION.sub(" ", bare)
        if keyword.startswith(OWN_MODELS) or (
                keyword.startswith(".option") and SETS_TEMP.search(bare)):
            raise BenchError(f"run {run.name}: {where} {number} ({card}) supplies its "
                             f"own models or temperature; the runner adds them")
        if keyword.startswith((".param", ".csparam")) and SETS_VDD.search(bare):
            raise BenchError(f"run {run.name}: {where} {number} ({card}) sets vdd; the "
                             f"runner sets it from corner {run.corner.name}")


def _check_deck(run: Run) -> list[str]:
    lines = run.deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"run {run.name}: the deck must begin with a title line")
    _check_cards(run, lines[1:], "deck line", start=2)
    return lines


def _overrides(run: Run) -> list[str]:
    overrides = []
    for name, value in run.params.items():
        if not isinstance(name, str) or not PARAMETER_NAME.fullmatch(name):
            raise BenchError(f"run {run.name}: params key {name!r} is not a parameter name")
        if name.lower() == "vdd":
            raise BenchError(f"run {run.name}: params key {name} sets vdd; the runner sets "
                             f"it from corner {run.corner.name}")
        overrides.append(f".param {name}={value}")
    lines = "\n".join(overrides).splitlines()
    _check_cards(run, lines, "params line")
    extra = "\n".join(run.extra).splitlines()
    _check_cards(run, extra, "extra line")
    return lines + extra


def _check_run(run: Run) -> None:
    if run.sample is not None and (not isinstance(run.sample, int) or isinstance(run.sample, bool)
                                   or run.sample < 0):
        raise BenchError(f"run {run.name}: sample must be a whole number from 0, got {run.sample!r}")
    if not _number(run.normal_s) or run.normal_s <= 0:
        raise BenchError(f"run {run.name}: normal_s must be a finite number of seconds above 0, "
                         f"got {run.normal_s!r}")


def compose(run: Run) -> str:
    """The deck as ngspice reads it: title, kit models, corner, netlist, bench."""
    lines = _check_deck(run)
    _check_run(run)
    if run.netlist is not None and not Path(run.netlist).is_file():
        raise BenchError(f"run {run.name}: netlist {run.netlist} does not exist")
    header = []
    if run.seed is not None:
        header.append(f".option seed={run.seed}")
    header += models(run.corner, run.sample is not None, run.kit)
    header += [
        f".temp {run.corner.temp:g}",
        f".param vdd={run.corner.vdd:g}",
    ]
    if run.netlist is not None:
        header.append(f".include {Path(run.netlist).resolve()}")
    body = lines[1:]
    # overrides go after the deck's own .param lines, since the last definition wins
    overrides = _overrides(run)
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
    if not isinstance(run.name, str) or not RUN_NAME.fullmatch(run.name):
        raise BenchError(f"run name {run.name!r} must begin with a letter or digit and hold "
                         f"only letters, digits, '.', '_' or '-'")
    return RUNS / run.name


def end_group(process: subprocess.Popen) -> None:
    """Kill the process group that `process` leads."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def simulate(run: Run) -> Result:
    deck = compose(run)
    where = folder(run)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", "deck.sp"]
    if shutil.which(command[0], path=environment.get("PATH", os.defpath)) is None:
        raise SimulationError(f"run {run.name}: ngspice is not on PATH, so {where / 'deck.sp'} "
                              f"cannot be simulated")

    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    (where / ".spiceinit").write_text(SPICEINIT)
    (where / "deck.sp").write_text(deck)

    # ngspice leads its own session, so the guard can end it and anything it started as one group
    try:
        process = subprocess.Popen(command, cwd=where, env=environment, start_new_session=True,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, errors="replace")
    except OSError as error:
        raise SimulationError(f"run {run.name}: ngspice could not be started for "
                              f"{where / 'deck.sp'}: {error}") from None
    try:
        stdout, stderr = process.communicate(timeout=run.guard_s)
    except subprocess.TimeoutExpired:
        end_group(process)
        stdout, stderr = process.communicate()
        (where / "run.log").write_text(stdout + stderr)
        raise SimulationError(f"run {run.name}: ngspice on {where / 'deck.sp'} was still running "
                              f"after its hang guard of {run.guard_s:g} s "
                              f"({GUARD_FACTOR} x normal_s {run.normal_s:g} s) and was ended; "
                              f"see {where / 'run.log'}") from None
    except BaseException:
        end_group(process)
        process.wait()
        raise

    log = stdout + stderr
    (where / "run.log").write_text(log)
    if process.returncode != 0:
        reported = next((line.strip() for line in log.splitlines() if ERRORS.search(line)),
                        "no error line")
        raise SimulationError(f"run {run.name}: ngspice exited with {process.returncode} "
                              f"({reported}); see {where / 'run.log'}")
    figures = parse(log, run.name, run.expect)
    return Result(run, figures, where, log)


def usable_cpus() -> int:
    """The CPUs that this process may run on, which taskset or a cpuset can narrow."""
    return max(len(os.sched_getaffinity(0)), 1)


def pool_size(runs: int, workers: int | None = None) -> int:
    """Workers for `runs` runs: as asked, but no more than the usable CPUs or the runs."""
    limit = usable_cpus()
    return min(workers or limit, limit, max(runs, 1))


def simulate_all(runs: list[Run], workers: int | None = None) -> list[Result]:
    """Results in the order of `runs`; the first failure is raised once every run has ended."""
    names = [run.name for run in runs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"run names must be distinct: {', '.join(repeated)}")
    with ThreadPoolExecutor(max_workers=pool_size(len(runs), workers)) as pool:
        futures = [pool.submit(simulate, run) for run in runs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]
