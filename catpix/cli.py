"""Command line: python -m catpix build, study, model, fit, plot, offset, size, rings and
trnoise."""

from __future__ import annotations

import argparse
import json
import shlex
import sys
from pathlib import Path

from catpix import offset_estimate, size as sizer
from catpix import params as parameters
from catpix import study as studies
from catpix import trnoise
from catpix.checks import guard_ring
from catpix.checks.guard_ring import RingError
from catpix.layout import frontend
from catpix.layout.primitives import LayoutError
from catpix.model import budget, figures, noise, pelgrom
from catpix.model.budget import BudgetError
from catpix.model.figures import FigureError
from catpix.model.noise import ModelError
from catpix.model.pelgrom import FitError
from catpix.offset_estimate import EstimateError
from catpix.size import SizingError
from catpix.params import ParameterError
from catpix.spice import benches, netlist, runner
from catpix.spice.extracted import ExtractionError
from catpix.spice.runner import BenchError, SimulationError
from catpix.study import StudyError
from catpix.trnoise import NoiseError


def build(arguments: argparse.Namespace) -> None:
    params = parameters.load(arguments.params)
    out = Path(arguments.out)
    # every view is made in memory first, so a failure leaves the earlier ones alone
    text = netlist.render(params, str(arguments.params))
    decks = benches.render(params, str(arguments.params))
    library = None if arguments.netlist_only else frontend.library(params)
    netlist.save(text, out / "netlist" / "pixel_frontend.spice")
    benches.write(decks, out / "benches")
    if library is not None:
        frontend.save(library, out / "gds" / "pixel_frontend.gds")


def count(text: str, least: int) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, got {text!r}") from None
    if value < least:
        raise argparse.ArgumentTypeError(f"must be at least {least}, got {value}")
    return value


def study(arguments: argparse.Namespace) -> None:
    words = ["python", "-m", "catpix", "study", arguments.params,
             "--samples", str(arguments.samples), "--out", arguments.out]
    if arguments.workers is not None:
        words += ["--workers", str(arguments.workers)]
    result = studies.run(arguments.params, arguments.samples, arguments.out,
                         command=shlex.join(words), workers=arguments.workers)
    print(studies.describe(result))
    print(f"written {Path(arguments.out) / (result['name'] + '.json')}")
    print()
    print(studies.row(result))


def fit(arguments: argparse.Namespace) -> None:
    chosen = pelgrom.sizes(short=arguments.short)
    words = ["python", "-m", "catpix", "fit"] + (["--short"] if arguments.short else [])
    if arguments.kit != pelgrom.runner.KIT:
        words += ["--kit", arguments.kit]
    fits = pelgrom.fit(chosen, kit=arguments.kit, workers=arguments.workers)
    print(pelgrom.describe(fits, arguments.kit))
    found = pelgrom.problems(fits)
    # a fit that fails its own checks leaves the last table in place
    if found:
        raise FitError("the fit disagrees with the kit's expression, so no table is written:"
                       "\n  " + "\n  ".join(found))
    out = Path(arguments.out) if arguments.out else (
        pelgrom.SHORT_TABLE if arguments.short else pelgrom.TABLE)
    netlist.save(pelgrom.table_text(fits, arguments.kit, shlex.join(words)), out)
    print(f"written {out}")


def model(arguments: argparse.Namespace) -> None:
    photocurrents = [current * 1e-12 for current in arguments.photocurrents_pa]
    if arguments.point:
        point = noise.load_point(arguments.point)
        print(f"noise budget of {arguments.point}, equation (20) without FPN")
        print(budget.describe([budget.point_window(point)], photocurrents,
                              cap(arguments, point.t_int_max)))
        return
    windows = budget.measure(arguments.netlist, workers=arguments.workers, kit=arguments.kit)
    print(f"noise budget of {budget.PARAMS.relative_to(budget.runner.ROOT)} on the "
          f"{arguments.netlist} netlist, from the pwm bench at each locked corner")
    print(budget.describe(windows, photocurrents, cap(arguments, budget.T_INT_MAX_S)))


def plot(arguments: argparse.Namespace) -> None:
    out = Path(arguments.out)
    for name, draw in (("noise_illumination.png", figures.noise_against_illumination),
                       ("noise_cpd.png", figures.noise_against_cpd),
                       ("avt_width.png", figures.avt_against_width)):
        print(f"written {draw(out / name)}")
    table = Path(arguments.table)
    netlist.save(pelgrom.rst_table(pelgrom.load_table()), table)
    print(f"written {table}")


def offset(arguments: argparse.Namespace) -> None:
    gate = offset_estimate.gate_samples()
    table = Path(arguments.table) if arguments.table else (
        offset_estimate.SCHEMATIC_TABLE if arguments.schematic else offset_estimate.TABLE)
    words = offset_estimate.command(arguments.samples, arguments.seed, arguments.schematic)
    estimates = offset_estimate.run(arguments.samples, arguments.seed, arguments.schematic,
                                    arguments.out, arguments.workers)
    print(offset_estimate.describe(estimates, gate))
    samples = Path(arguments.out) / "vos_mv.csv"
    offset_estimate.write_samples(estimates, samples)
    print(f"written {samples}")
    netlist.save(offset_estimate.table_text(estimates, words, gate), table)
    print(f"written {table}")


def size(arguments: argparse.Namespace) -> int | None:
    if arguments.fit:
        table = sizer.fit(Path(arguments.reference), workers=arguments.workers, kit=arguments.kit)
        text = sizer.fit_text(table)
        print(text, end="")
        netlist.save(text, Path(arguments.fit_out))
        print(f"written {arguments.fit_out}")
        return None
    if arguments.compare:
        if not Path(arguments.out, "sizing.json").is_file():
            raise SizingError(f"{Path(arguments.out, 'sizing.json')} does not exist; run "
                              f"`python -m catpix size` first")
        try:
            recorded = json.loads(Path(arguments.out, "sizing.json").read_text())
        except json.JSONDecodeError as error:
            raise SizingError(f"{Path(arguments.out, 'sizing.json')} is not valid JSON: "
                              f"{error}") from None
        rows = sizer.compare(recorded, workers=arguments.workers)
        text = sizer.comparison_text(rows, sizer.held_out(arguments.workers))
        print(text, end="")
        netlist.save(text, sizer.COMPARISON)
        print(f"written {sizer.COMPARISON.relative_to(runner.ROOT)}")
        return None
    targets = sizer.load_targets(arguments.targets)
    simulator = sizer.Simulator(Path(arguments.out), workers=arguments.workers, kit=arguments.kit)
    sizing = sizer.size(targets, simulator, sizer.load_fit(arguments.fit_table), kit=arguments.kit)
    print(sizer.describe(sizing))
    print(f"{simulator.runs} ngspice runs")
    params_path = Path(arguments.params_out)
    if arguments.check:
        text = sizer.params_text(sizing)
        if not params_path.is_file() or params_path.read_text() != text:
            print(f"catpix: {params_path} is not the sizer's choice for {arguments.targets}; "
                  f"run `python -m catpix size` to write it", file=sys.stderr)
            return 1
        print(f"{params_path} is the sizer's choice")
        return None
    views = None if arguments.no_views else Path(arguments.views)
    for path in sizer.write(sizing, params_path, views, Path(arguments.out)):
        print(f"written {path}")
    return None


def rings(arguments: argparse.Namespace) -> int | None:
    regions = guard_ring.check(arguments.gds, arguments.cell)
    for region in regions:
        print(region.line())
    print(guard_ring.summary(regions))
    return 1 if any(not region.passed for region in regions) else None


def transient_noise(arguments: argparse.Namespace) -> int | None:
    netlist = Path(budget.NETLISTS.get(arguments.netlist, arguments.netlist))
    params = parameters.load(arguments.params)
    corner = runner.corner(arguments.corner)
    sizing = trnoise.size(params, corner, netlist, arguments.params, workers=arguments.workers)
    cases = trnoise.check(trnoise.static_cases(sizing, arguments.accuracy), sizing,
                          tuple(arguments.cases), workers=arguments.workers)
    spreads = []
    if not arguments.no_spread:
        window = trnoise.measure_window(params, corner, netlist, workers=arguments.workers)
        seeds = trnoise.SHORT_SEEDS if arguments.short else tuple(range(1, arguments.seeds + 1))
        spreads = trnoise.spread(sizing, window, seeds=seeds, level_seeds=trnoise.SEEDS,
                                 workers=arguments.workers)
    print(trnoise.describe(sizing, cases, spreads))
    words = ["python", "-m", "catpix", "trnoise"] + arguments.words
    path = trnoise.write_record(trnoise.record(sizing, cases, spreads, shlex.join(words)),
                                Path(arguments.record))
    print(f"written {path}")
    found = trnoise.failures(cases, spreads)
    for line in found:
        print(f"catpix: {line}", file=sys.stderr)
    return 1 if found else None


def positive(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a number, got {text!r}") from None
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError(f"must be a finite number above 0, got {text}")
    return value


def cap_ms(text: str) -> float:
    """A longest integration time in ms; 0 for none."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a number, got {text!r}") from None
    if not 0 <= value < float("inf"):
        raise argparse.ArgumentTypeError(f"must be a finite number from 0, got {text}")
    return value


def cap(arguments: argparse.Namespace, default: float | None) -> float | None:
    """The cap in seconds: the default when none was given, none for 0."""
    if arguments.t_int_max_ms is None:
        return default
    return arguments.t_int_max_ms * 1e-3 if arguments.t_int_max_ms > 0 else None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m catpix")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the schematic netlist, the benches and the GDS")
    command.add_argument("--params", default="params/frontend.toml")
    command.add_argument("--out", default="build")
    command.add_argument("--netlist-only", action="store_true")
    command.set_defaults(run=build)
    command = commands.add_parser(
        "study", help="simulate one parameter file at every locked corner and write its row")
    command.add_argument("params")
    command.add_argument("--samples", type=lambda text: count(text, 2), default=40,
                         help="mismatch samples of the offset bench per corner")
    command.add_argument("--out", default="build/study")
    command.add_argument("--workers", type=lambda text: count(text, 1), default=None,
                         help="ngspice runs at a time; all usable CPUs when left out")
    command.set_defaults(run=study)
    command = commands.add_parser(
        "fit", help="fit A_VT of nfet_01v8 and pfet_01v8 from ngspice mismatch runs")
    command.add_argument("--short", action="store_true",
                         help="two sizes a device type and the split pair, with the same seeds")
    command.add_argument("--kit", default=pelgrom.runner.KIT, help="kit folder under PDK_ROOT")
    command.add_argument("--out", default=None,
                         help=f"table to write; {pelgrom.TABLE.relative_to(pelgrom.runner.ROOT)} "
                              f"for the full fit")
    command.add_argument("--workers", type=lambda text: count(text, 1), default=None,
                         help="ngspice runs at a time; all usable CPUs when left out")
    command.set_defaults(run=fit)
    command = commands.add_parser(
        "model", help="print the noise budget of the front end at each locked corner")
    command.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted")
    command.add_argument("--point", default=None,
                         help="a [point] TOML file of the model's own inputs instead of the block")
    command.add_argument("--photocurrents-pa", type=positive, nargs="+",
                         default=[current * 1e12 for current in budget.PHOTOCURRENTS_A])
    command.add_argument("--t-int-max-ms", type=cap_ms, default=None,
                         help="longest integration time; 0 for none (default: one frame at "
                              "30 frames/s, or the point file's own)")
    command.add_argument("--kit", default=pelgrom.runner.KIT, help="kit folder under PDK_ROOT")
    command.add_argument("--workers", type=lambda text: count(text, 1), default=None,
                         help="ngspice runs at a time; all usable CPUs when left out")
    command.set_defaults(run=model)
    command = commands.add_parser("plot", help="draw the model's figures for doc/model.rst")
    command.add_argument("--out", default="doc/figures")
    command.add_argument("--table", default="doc/avt_fit.rst",
                         help="the A_VT table of the fit, as reStructuredText")
    command.set_defaults(run=plot)
    command = commands.add_parser(
        "offset", help="the offset's sigma over many mismatch samples at each locked corner, "
                       "with its 95 % interval, from signoff sim")
    command.add_argument("--samples", type=lambda text: count(text, 2),
                         default=offset_estimate.SAMPLES, help="mismatch samples per corner")
    command.add_argument("--seed", type=lambda text: count(text, 0), default=0,
                         help="signoff's draw; 0, the default, is the draw of signoff run")
    command.add_argument("--schematic", action="store_true",
                         help="simulate the schematic in place of the extracted netlist")
    command.add_argument("--out", default=offset_estimate.OUT,
                         help=f"folder for signoff's runs, one folder a corner "
                              f"(default {offset_estimate.OUT.relative_to(runner.ROOT)})")
    command.add_argument("--table", default=None,
                         help=f"the table to write; "
                              f"{offset_estimate.TABLE.relative_to(runner.ROOT)} for the "
                              f"extracted netlist")
    command.add_argument("--workers", type=lambda text: count(text, 1), default=None,
                         help="cores for signoff sim; all usable CPUs when left out")
    command.set_defaults(run=offset)
    command = commands.add_parser(
        "size", help="size the comparator for the target file, print every budget and write "
                     "params/frontend.toml, the netlist and the benches")
    command.add_argument("--targets", default=str(sizer.TARGETS.relative_to(runner.ROOT)))
    command.add_argument("--params-out", default="params/frontend.toml",
                         help="the parameter file to write")
    command.add_argument("--views", default=".",
                         help="folder whose netlist/ and benches/ take the generated views")
    command.add_argument("--no-views", action="store_true", help="write no netlist or benches")
    command.add_argument("--check", action="store_true",
                         help="write nothing; fail unless --params-out holds the sizer's choice")
    command.add_argument("--out", default=str(sizer.OUT.relative_to(runner.ROOT)),
                         help="folder for the candidates' runs and sizing.json")
    command.add_argument("--fit-table", default=str(sizer.FIT_TABLE.relative_to(runner.ROOT)),
                         help="the loop's fit that the delay budget reads")
    command.add_argument("--fit", action="store_true",
                         help="fit the decision loop on the ramp bench of the reference's "
                              "extracted netlist, in place of sizing")
    command.add_argument("--compare", action="store_true",
                         help="write doc/sizing.rst: the recorded sizing against signoff's "
                              "runs and a schematic Monte Carlo, in place of sizing")
    command.add_argument("--reference", default=str(sizer.REFERENCE_DEFAULT),
                         help="the parameter file that build/extracted was made from (--fit)")
    command.add_argument("--fit-out", default=str(sizer.FIT_TABLE.relative_to(runner.ROOT)),
                         help="where --fit writes its table")
    command.add_argument("--kit", default=runner.KIT, help="kit folder under PDK_ROOT")
    command.add_argument("--workers", type=lambda text: count(text, 1), default=None,
                         help="ngspice runs at a time; all usable CPUs when left out")
    command.set_defaults(run=size)
    command = commands.add_parser(
        "rings", help="hold every device region of a GDS to a closed tap ring on its supply")
    command.add_argument("gds", nargs="?", default="build/gds/pixel_frontend.gds")
    command.add_argument("--cell", default=frontend.CELL)
    command.set_defaults(run=rings)
    command = commands.add_parser(
        "trnoise", help="size the transient-noise sources from .noise, check each on its static "
                        "case and take the spread of t_int over seeds")
    command.add_argument("--netlist", default="extracted",
                         help="extracted, schematic or the path of a netlist")
    command.add_argument("--params", default="params/frontend.toml")
    command.add_argument("--corner", default=trnoise.CORNER, help="a locked corner")
    command.add_argument("--cases", nargs="+", choices=trnoise.SOURCES, default=trnoise.SOURCES,
                         help="the static cases to run")
    command.add_argument("--accuracy", type=positive, default=trnoise.RECORD_ACCURACY,
                         help="the static records' rms is known to this fraction, one sigma")
    command.add_argument("--seeds", type=lambda text: count(text, 2), default=len(trnoise.SEEDS),
                         help="seeds of the spread, 1 to N")
    command.add_argument("--short", action="store_true",
                         help=f"the spread over the {len(trnoise.SHORT_SEEDS)} seeds of CI's form")
    command.add_argument("--no-spread", action="store_true", help="the static cases alone")
    command.add_argument("--record", default=str(trnoise.RECORD.relative_to(runner.ROOT)))
    command.add_argument("--workers", type=lambda text: count(text, 1), default=None,
                         help="ngspice runs at a time; all usable CPUs when left out")
    command.set_defaults(run=transient_noise)
    arguments = parser.parse_args(argv)
    arguments.words = list(argv if argv is not None else sys.argv[1:])[1:]
    try:
        status = arguments.run(arguments)
    except (ParameterError, LayoutError, ModelError, FigureError, RingError,
            ExtractionError) as error:
        print(f"catpix: {error}", file=sys.stderr)
        return 2
    except (SimulationError, BenchError, StudyError, FitError, BudgetError,
            EstimateError, SizingError, NoiseError) as error:
        print(f"catpix: {error}", file=sys.stderr)
        return 1
    return status or 0
