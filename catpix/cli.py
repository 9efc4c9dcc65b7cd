"""Command line: python -m catpix build, python -m catpix study."""

from __future__ import annotations

import argparse
import shlex
import sys
from pathlib import Path

from catpix import params as parameters
from catpix import study as studies
from catpix.layout import frontend
from catpix.layout.primitives import LayoutError
from catpix.params import ParameterError
from catpix.spice import benches, netlist
from catpix.spice.runner import BenchError, SimulationError
from catpix.study import StudyError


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
                         help="ngspice runs at a time; all cores when left out")
    command.set_defaults(run=study)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ParameterError, LayoutError) as error:
        print(f"catpix: {error}", file=sys.stderr)
        return 2
    except (SimulationError, BenchError, StudyError) as error:
        print(f"catpix: {error}", file=sys.stderr)
        return 1
    return 0
