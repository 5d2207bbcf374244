"""kelmo command line."""

import argparse
import sys

from . import design, emit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelmo")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("emit", help="write the netlist and the layout parameters of a design point")
    writer.add_argument("design")
    writer.add_argument("--netlist", required=True)
    writer.add_argument("--layout-parameters", required=True)
    arguments = parser.parse_args(argv)

    try:
        point = design.load(arguments.design)
        emit.write(point, arguments.netlist, arguments.layout_parameters)
    except design.DesignError as error:
        print(f"kelmo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
