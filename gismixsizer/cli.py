"""Command line"""

import argparse
import sys

from .design import ROOT, DesignError


def build(arguments):
    from . import netlist

    for path in netlist.write_all(arguments.sizing, arguments.build):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gismixsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="render the cell netlists and bench parameters")
    command.add_argument("--sizing", default=str(ROOT / "sizing" / "vband.toml"))
    command.add_argument("--build", default=str(ROOT / "build"))
    command.set_defaults(run=build)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except DesignError as error:
        print(f"gismixsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
