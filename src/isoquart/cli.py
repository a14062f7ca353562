"""The isoquart command."""

import argparse
import sys
from pathlib import Path

from . import schematic, sizes
from .sizes import SizesError


def _schematic(args):
    stale = schematic.write(sizes.load(args.sizes), args.folder, check=args.check)
    for path in stale:
        print(f"{'stale' if args.check else 'wrote'} {path}")
    return 1 if args.check and stale else 0


def _export_sizes(args):
    text = sizes.tcl(sizes.load(args.sizes))
    Path(args.tcl).parent.mkdir(parents=True, exist_ok=True)
    Path(args.tcl).write_text(text)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isoquart")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write design/sizes.toml into the xschem schematics")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--folder", default="xschem")
    command.add_argument("--check", action="store_true", help="change nothing, fail if a schematic is stale")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("export-sizes", help="write the sizes as a Tcl dict for the layout")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--tcl", required=True)
    command.set_defaults(run=_export_sizes)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except SizesError as error:
        print(f"isoquart: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
