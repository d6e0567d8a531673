# ---------------------------------------------------------------------------
# cli.py : hydrant command line
# ---------------------------------------------------------------------------

import argparse
import sys

from hydrant import HydrantError

SIZING = "design/mux4.sizing.toml"


def _schematic(args):
    from hydrant.schematic import write_schematics
    from hydrant.sizing import load_sizing
    for path in write_schematics(load_sizing(args.sizing), args.out):
        print(f"wrote {path}")


def _layout(args):
    from hydrant.layout.cells import write_layouts
    from hydrant.sizing import load_sizing
    for path in write_layouts(load_sizing(args.sizing), args.out):
        print(f"wrote {path}")


def build_parser():
    parser = argparse.ArgumentParser(prog="hydrant", description="analog multiplexer switch sizing on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    schematic = commands.add_parser("schematic", help="write xschem schematics and symbols from the sizing")
    schematic.add_argument("--sizing", default=SIZING)
    schematic.add_argument("--out", default="build/xschem")
    schematic.set_defaults(run=_schematic)

    layout = commands.add_parser("layout", help="draw the GDS of every cell from the sizing")
    layout.add_argument("--sizing", default=SIZING)
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        args.run(args)
    except HydrantError as error:
        print(f"hydrant {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
