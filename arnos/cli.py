"""Command line of arnos."""

import argparse
import sys

from . import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arnos")
    commands = parser.add_subparsers(dest="command", required=True)
    render_cells = commands.add_parser("cells", help="netlists and layout parameters of the first cells")
    render_cells.add_argument("sizes", help="sizes file, such as spec/comparator16_cells.toml")
    render_cells.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    if arguments.command == "cells":
        try:
            written = cells.render(arguments.sizes, arguments.build)
        except cells.SizeError as error:
            print(f"arnos: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
