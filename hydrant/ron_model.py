# ---------------------------------------------------------------------------
# ron_model.py : Ron bench of mux4 against the tool's prediction
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

from hydrant import HydrantError
from hydrant.benches import DIRECTIONS, run_ron_mux4
from hydrant.corners import LIMITS, find_corner, load_corners

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class RonModelError(HydrantError):
    pass


def compare(points, predict):
    """Signed error of the prediction at every bench point, each ramp direction on its own."""
    rows = []
    for direction in DIRECTIONS:
        ramp = [point for point in points if point.direction == direction]
        if not ramp:
            raise RonModelError(f"the bench gave no points on the {direction} ramp")
        values = [float(value) for value in predict([point.vin for point in ramp])]
        if len(values) != len(ramp):
            raise RonModelError(f"the model gave {len(values)} values for {len(ramp)} input levels")
        for point, ohm in zip(ramp, values):
            if not (math.isfinite(ohm) and ohm > 0):
                raise RonModelError(f"the model gave Ron {ohm} at {point.vin:g} V")
            rows.append((direction, point.vin, point.ron_bench_ohm, ohm,
                         (ohm - point.ron_bench_ohm) / point.ron_bench_ohm * 100))
    return rows


def worst(rows):
    """The row of largest |error|; the first one wins a tie."""
    if not rows:
        raise RonModelError("no points to compare")
    found = rows[0]
    for row in rows[1:]:
        if abs(row[4]) > abs(found[4]):
            found = row
    return found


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

    from hydrant.model import predict_mux4_ron
    rows = compare(points, lambda vins: predict_mux4_ron(corner, vins, netlist))
    for direction, vin, bench, model, error in rows:
        print(f"{corner.name} {direction} {vin:.3f} V: bench {bench:.2f} ohm, model {model:.2f} ohm, {error:+.2f} %")
    direction, vin, bench, model, error = worst(rows)
    print(f"worst at {direction} {vin:g} V")
    print(f"ron_error_pct = {abs(error):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hydrant.ron_model",
                                     description="Ron bench of mux4 on the signed-off netlist against the model")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    try:
        run(args.limits)
    except HydrantError as error:
        print(f"ron_model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
