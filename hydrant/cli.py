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


def _lut(args):
    from hydrant.corners import find_corner, load_corners
    from hydrant.lut import build_tables
    corners = load_corners(args.limits)
    if args.corner:
        corners = [find_corner(corners, name) for name in args.corner]
    build_tables(corners, args.out, kit=_limits_kit(args.limits), jobs=args.jobs)


def _study(args):
    from hydrant.sizing import load_sizing
    from hydrant.study import write_study
    write_study(load_sizing(args.sizing), args.lut, args.limits, args.out)
    print(f"wrote {args.out}")


def _bench(args):
    from pathlib import Path
    from hydrant.benches import pedestal_deck, ron_mux4_deck
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, deck in (("ron.sp", ron_mux4_deck()), ("pedestal.sp", pedestal_deck())):
        path = out / name
        path.write_text(deck)
        print(f"wrote {path}")


def _pedestal(args):
    from hydrant.corners import find_corner, load_corners
    from hydrant.pedestal import predict_mux4_pedestal
    corner = find_corner(load_corners(args.limits), args.corner)
    for prediction in predict_mux4_pedestal(corner, args.vin, args.netlist, args.lut, args.sizing):
        print(f"{corner.name}, predicted pedestal of channel 0 of {args.netlist}")
        print(prediction.breakdown())


def _limits_kit(path):
    import tomllib
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("kit", "")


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

    lut = commands.add_parser("lut", help="build the per-corner device tables with ngspice")
    lut.add_argument("--limits", default="signoff/mux4.limits.toml")
    lut.add_argument("--out", default="build/lut")
    lut.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per core)")
    lut.add_argument("--corner", action="append", help="build only this corner (repeatable)")
    lut.set_defaults(run=_lut)

    study = commands.add_parser("study", help="write the candidate study tables from the lookup tables")
    study.add_argument("--sizing", default=SIZING)
    study.add_argument("--lut", default="build/lut")
    study.add_argument("--limits", default="signoff/mux4.limits.toml")
    study.add_argument("--out", default="build/study/tables.rst")
    study.set_defaults(run=_study)

    bench = commands.add_parser("bench", help="write the sign-off benches of mux4 from their templates")
    bench.add_argument("--out", default="build/benches")
    bench.set_defaults(run=_bench)

    pedestal = commands.add_parser("pedestal", help="print the predicted pedestal of the extracted mux4, device by device")
    pedestal.add_argument("--corner", default="tt")
    pedestal.add_argument("--vin", type=float, action="append", required=True, help="input level in V (repeatable)")
    pedestal.add_argument("--netlist", default="build/extracted/mux4.spice")
    pedestal.add_argument("--lut", default="build/lut")
    pedestal.add_argument("--sizing", default=SIZING)
    pedestal.add_argument("--limits", default="signoff/mux4.limits.toml")
    pedestal.set_defaults(run=_pedestal)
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
