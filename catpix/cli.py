"""Command line: python -m catpix build."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from catpix import params as parameters
from catpix.layout import frontend
from catpix.layout.primitives import LayoutError
from catpix.params import ParameterError
from catpix.spice import netlist


def build(arguments: argparse.Namespace) -> None:
    params = parameters.load(arguments.params)
    out = Path(arguments.out)
    # both views are made in memory first, so a failure leaves the earlier pair alone
    text = netlist.render(params, str(arguments.params))
    library = None if arguments.netlist_only else frontend.library(params)
    netlist.save(text, out / "netlist" / "pixel_frontend.spice")
    if library is not None:
        frontend.save(library, out / "gds" / "pixel_frontend.gds")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m catpix")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the schematic netlist and the GDS")
    command.add_argument("--params", default="params/frontend.toml")
    command.add_argument("--out", default="build")
    command.add_argument("--netlist-only", action="store_true")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ParameterError, LayoutError) as error:
        print(f"catpix: {error}", file=sys.stderr)
        return 2
    return 0
