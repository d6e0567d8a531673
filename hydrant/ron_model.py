# ---------------------------------------------------------------------------
# ron_model.py : Ron bench of mux4 against the tool's prediction
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hydrant import HydrantError
from hydrant.benches import DIRECTIONS, run_ron_mux4
from hydrant.booster import booster_vgs, extracted_parasitics
from hydrant.characterise import agreement, worst_error
from hydrant.corners import LIMITS, find_corner, load_corners
from hydrant.lut import Table
from hydrant.model import BENCH_LOAD_OHM, LUT_DIR, extracted_network, ron_points
from hydrant.sizing import load_sizing

SIZING = "design/mux4.sizing.toml"

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class RonModelError(HydrantError):
    pass


def predict_mux4_ron(corner, vins, netlist, lut_dir=LUT_DIR, sizing_path=SIZING, channel=0):
    """Ron of one channel of the extracted mux4, with its own booster's gate drive."""
    table = Table(Path(lut_dir) / f"{corner.name}.npz")
    sizing = load_sizing(sizing_path)
    parasitics = extracted_parasitics(netlist, prefix=f"xch{channel}_")
    network = extracted_network(netlist, (f"in{channel}", "out"), block=True)
    boosts = [booster_vgs(table, sizing, float(vin), corner.vdd, parasitics) for vin in np.atleast_1d(vins)]
    return ron_points(table, network, vins, corner.vdd, "boosted", boosts, load=BENCH_LOAD_OHM)


def compare(corner, points, predict):
    """Agreement rows of the bench points with predict(corner, vins), each ramp direction on its own."""
    for direction in DIRECTIONS:
        if not any(point.direction == direction for point in points):
            raise RonModelError(f"the bench gave no points on the {direction} ramp")
    return agreement([corner], {corner.name: (None, points)}, predict)


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise RonModelError(f"{', '.join(missing)} not set; this command runs under signoff")
    return {name: os.environ[name] for name in ENVIRONMENT}


def run(limits=LIMITS):
    settings = environment()
    corner = find_corner(load_corners(limits), settings["SIGNOFF_CORNER"])
    netlist = Path(settings["SIGNOFF_NETLIST"])
    _, points = run_ron_mux4(corner, settings["SIGNOFF_HEADER"], netlist, settings["SIGNOFF_DIR"])

    rows = compare(corner, points, lambda corner, vins: predict_mux4_ron(corner, vins, netlist))
    for row in rows:
        print(f"{corner.name} {row.direction} {row.vin:.3f} V: bench {row.ron_bench_ohm:.2f} ohm, "
              f"model {row.ron_predicted_ohm:.2f} ohm, {row.error_pct:+.2f} %")
    worst = worst_error(rows)
    print(f"worst at {worst.direction} {worst.vin:g} V")
    print(f"ron_error_pct = {abs(worst.error_pct):.4f}")


def command_main(name, description, run, argv=None):
    """The entry of a command bench: reads --limits, runs, and exits 1 with the error on a failure."""
    parser = argparse.ArgumentParser(prog=f"python -m hydrant.{name}", description=description)
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    try:
        run(args.limits)
    except HydrantError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command_main("ron_model", "Ron bench of mux4 on the signed-off netlist against the model", run, argv)


if __name__ == "__main__":
    sys.exit(main())
