# Command line

import argparse
import sys

from . import build, study
from .errors import UnfoldError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unfold-pass", description="SKY130 pass-transistor cell generator")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="build cells into build/")
    build_parser.add_argument("names", nargs="+", metavar="NAME")
    build_parser.add_argument("--build", default="build", help="build folder")
    build_parser.add_argument("--cells", default="cells", help="folder of cell schematics and recipes")
    place_parser = commands.add_parser("place", help="place a schematic with the Euler and the exact placer")
    place_parser.add_argument("file", metavar="FILE.cdl")
    arguments = parser.parse_args(argv)

    if arguments.command == "place":
        try:
            study.report(arguments.file)
        except UnfoldError as exc:
            sys.stdout.flush()
            print(f"unfold-pass: {exc}", file=sys.stderr)
            return 1
        return 0

    if arguments.command == "build":
        for name in arguments.names:
            try:
                count = build.build(name, arguments.build, arguments.cells)
            except UnfoldError as exc:
                print(f"unfold-pass: {exc}", file=sys.stderr)
                return 1
            print(f"{name}: drc(full) count {count}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
