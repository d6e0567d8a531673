# ---------------------------------------------------------------------------
# ped_model.py : pedestal bench of mux4 against the tool's prediction
# ---------------------------------------------------------------------------

import sys
from pathlib import Path
from typing import NamedTuple

from hydrant import HydrantError
from hydrant.benches import PED_LEVELS, run_pedestal_mux4
from hydrant.corners import LIMITS, find_corner, load_corners
from hydrant.pedestal import predict_mux4_pedestal
from hydrant.ron_model import command_main, environment


class PedModelError(HydrantError):
    pass


class LevelError(NamedTuple):
    vin: float
    bench_mv: float
    predicted_mv: float

    @property
    def error_mv(self):
        return self.predicted_mv - self.bench_mv


def compare(bench, predicted):
    """Rows of bench and prediction by input level; both must hold the same levels."""
    if not bench:
        raise PedModelError("the bench gave no pedestal")
    if set(bench) != set(predicted):
        raise PedModelError(f"bench levels {sorted(bench)} and predicted levels {sorted(predicted)} differ")
    return [LevelError(vin, bench[vin], predicted[vin]) for vin in sorted(bench)]


def worst_level(rows):
    """The row of the largest error magnitude."""
    if not rows:
        raise PedModelError("no levels to compare")
    return max(rows, key=lambda row: abs(row.error_mv))


def run(limits=LIMITS, levels=PED_LEVELS):
    settings = environment()
    corner = find_corner(load_corners(limits), settings["SIGNOFF_CORNER"])
    netlist = Path(settings["SIGNOFF_NETLIST"])
    bench = run_pedestal_mux4(corner, settings["SIGNOFF_HEADER"], netlist, settings["SIGNOFF_DIR"], levels)
    predictions = predict_mux4_pedestal(corner, levels, netlist)

    predicted = dict(zip(levels, predictions))
    rows = compare(bench, {level: prediction.pedestal_mv for level, prediction in predicted.items()})
    for row in rows:
        print(f"{corner.name} {row.vin:.2f} V: bench {row.bench_mv:+.4f} mV, model {row.predicted_mv:+.4f} mV, "
              f"{row.error_mv:+.4f} mV")
        print(predicted[row.vin].breakdown())
    worst = worst_level(rows)
    print(f"worst at {worst.vin:g} V")
    print(f"ped_error_mv = {abs(worst.error_mv):.4f}")


def main(argv=None):
    return command_main("ped_model", "Pedestal bench of mux4 on the signed-off netlist against the model", run, argv)


if __name__ == "__main__":
    sys.exit(main())
