"""Command line"""

import argparse
import sys

from .build import BuildError, build
from .devices import DeviceError
from .layout import LayoutError
from .netlist import NetlistError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gosmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="build cells (all when none is named)")
    make.add_argument("cells", nargs="*", metavar="CELL")
    make.add_argument("--root", default="build", help="build folder (default: build)")
    args = parser.parse_args(argv)

    try:
        build(args.cells, root=args.root)
    except (BuildError, DeviceError, LayoutError, NetlistError) as error:
        print(f"gosmatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
