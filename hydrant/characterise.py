# ---------------------------------------------------------------------------
# characterise.py : Ron bench at every corner against the model
# ---------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

from hydrant import HydrantError
from hydrant.benches import DIRECTIONS, format_figures, run_ron_core
from hydrant.corners import LIMITS, load_corners

NETLIST = "build/extracted/switch.spice"
RUNS    = "build/characterise"
REPORT  = "runs/ron_agreement.csv"
COMMAND = "make characterise"
FIELDS  = ("corner", "direction", "vin", "ron_bench_ohm", "ron_predicted_ohm", "error_pct")


class CharacteriseError(HydrantError):
    pass


class Agreement(NamedTuple):
    corner: str
    direction: str
    vin: float
    ron_bench_ohm: float
    ron_predicted_ohm: float
    error_pct: float


# ---------------------------------------------------------------------------
# bench runs
# ---------------------------------------------------------------------------

def worker_count(corners):
    return max(1, min(len(corners), len(os.sched_getaffinity(0))))


def run_corners(corners, netlist, run_root, workers, bench=run_ron_core):
    """Bench results by corner name, in the order of the corners.

    A failed run ends the command only after the other runs have finished.
    """
    results, failures = {}, {}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(bench, corner, netlist, Path(run_root) / corner.name): corner
                   for corner in corners}
        for done, future in enumerate(as_completed(futures), start=1):
            corner = futures[future]
            elapsed = time.monotonic() - started
            try:
                results[corner.name] = future.result()
            except Exception as error:
                failures[corner.name] = f"{type(error).__name__}: {error}"
                print(f"[{done}/{len(corners)}] {corner.name:<8} failed after {elapsed:.1f} s: {error}", flush=True)
            else:
                figures = results[corner.name][0]
                print(f"[{done}/{len(corners)}] {corner.name:<8} done after {elapsed:.1f} s, "
                      f"ron_max_ohm {figures['ron_max_ohm']:.1f}", flush=True)

    if failures:
        listed = "; ".join(f"{name} ({reason})" for name, reason in failures.items())
        raise CharacteriseError(f"{len(failures)} of {len(corners)} corner runs failed: {listed}")
    return {corner.name: results[corner.name] for corner in corners}


# ---------------------------------------------------------------------------
# agreement with the model
# ---------------------------------------------------------------------------

def error_pct(predicted, bench):
    return (predicted - bench) / bench * 100


def predicted(predict, corner, vins):
    try:
        values = [float(value) for value in predict(corner, vins)]
    except HydrantError:
        raise
    except Exception as error:
        raise CharacteriseError(f"{corner.name}: the model failed ({type(error).__name__}: {error})") from error
    if len(values) != len(vins):
        raise CharacteriseError(f"{corner.name}: the model gave {len(values)} values for {len(vins)} input levels")
    for vin, ohm in zip(vins, values):
        if not (math.isfinite(ohm) and ohm > 0):
            raise CharacteriseError(f"{corner.name}: the model gave Ron {ohm} at {vin:g} V")
    return values


def try_model(corners, predict):
    # A missing table or model fails here in seconds, not after the benches.
    for corner in corners:
        predicted(predict, corner, [0.0, corner.vdd])


def agreement(corners, results, predict):
    rows = []
    for corner in corners:
        points = results[corner.name][1]
        for direction in DIRECTIONS:
            ramp = [point for point in points if point.direction == direction]
            values = predicted(predict, corner, [point.vin for point in ramp])
            for point, ohm in zip(ramp, values):
                rows.append(Agreement(corner.name, direction, point.vin, point.ron_bench_ohm, ohm,
                                      error_pct(ohm, point.ron_bench_ohm)))
    return rows


def worst_error(rows):
    """The row of largest |error_pct|; the first one wins a tie."""
    if not rows:
        raise CharacteriseError("no points to compare")
    worst = rows[0]
    for row in rows[1:]:
        if abs(row.error_pct) > abs(worst.error_pct):
            worst = row
    return worst


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def git_output(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacteriseError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def commit_name(report):
    # the report itself is left out, since a run rewrites it
    commit = git_output("rev-parse", "--short", "HEAD").strip()
    if git_output("status", "--porcelain", "--", ".", f":!{report}").strip():
        commit += "-dirty"
    return commit


def write_report(path, rows, commit):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {COMMAND} (python -m hydrant.characterise) at commit {commit}",
             ",".join(FIELDS)]
    for row in rows:
        lines.append(f"{row.corner},{row.direction},{row.vin:.3f},{row.ron_bench_ohm:.2f},"
                     f"{row.ron_predicted_ohm:.2f},{row.error_pct:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def print_figures(corners, results):
    print("bench figures")
    for corner in corners:
        figures = results[corner.name][0]
        print(f"{corner.name}")
        for line in format_figures(figures).splitlines():
            print(f"  {line}")


# ---------------------------------------------------------------------------
# command
# ---------------------------------------------------------------------------

def characterise(corners, netlist, run_root, report, predict, workers=None):
    """Runs the bench at every corner, compares it with predict and writes the report."""
    if not Path(netlist).is_file():
        raise CharacteriseError(f"{netlist}: no such netlist, run 'signoff extract signoff/mux4.toml switch' first")

    # taken before the report is written, which would itself dirty the tree
    commit = commit_name(report)

    try_model(corners, predict)

    # All corners read one copy of the netlist, because signoff extract
    # rewrites the shared one in place and may do so during the runs.
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    snapshot = shutil.copyfile(netlist, run_root / Path(netlist).name)

    workers = workers or worker_count(corners)
    print(f"Ron bench of {netlist} at {len(corners)} corners, {workers} at a time")
    results = run_corners(corners, snapshot, run_root, workers)
    print_figures(corners, results)

    rows = agreement(corners, results, predict)
    written = write_report(report, rows, commit)
    worst = worst_error(rows)
    print(f"wrote {written}")
    print(f"worst model error {worst.error_pct:+.2f} % at {worst.corner}, {worst.direction} ramp, "
          f"vin {worst.vin:g} V (bench {worst.ron_bench_ohm:.1f} ohm, "
          f"model {worst.ron_predicted_ohm:.1f} ohm)")
    return results, rows


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m hydrant.characterise",
                                     description="Ron bench of the extracted switch core at every corner")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--runs", default=RUNS, help="folder of the per-corner run folders")
    parser.add_argument("--report", default=REPORT)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        try:
            from hydrant.model import predict_switch_ron
        except ImportError as error:
            raise CharacteriseError(f"no model to compare with: {error}") from None
        corners = load_corners(args.limits)
        characterise(corners, args.netlist, args.runs, args.report, predict_switch_ron)
    except HydrantError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
