# ---------------------------------------------------------------------------
# power_up.py : recovery after power-up and the shortest on-time
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hydrant import HydrantError
from hydrant.benches import OFF_S, PED_LEVELS, PED_MID, POWER_LEVELS, pedestal_rows, run_pedestal_on_time, \
    run_power_up_mux4
from hydrant.corners import LIMITS, find_corner, load_corners, read_limits
from hydrant.dummy_study import header_text
from hydrant.kit import load_kit

NETLIST = "build/pex/mux4.spice"
KIT     = "sky130"

# A settled use leaves out within a few microvolts of in0. The bound is a
# tenth of ped_spread's 1 mV, so that a sample still moving when the enable
# falls cannot take more than a tenth of the spread row.
TRACK_BOUND_MV = 0.1

SHORT_RECOVERY_S = 5e-9
ON_TIMES_S       = (20e-9, 30e-9, 50e-9, 70e-9, 100e-9)
STUDY_CORNERS    = ("tt", "ss_cold", "sf_cold", "ff_hot", "fs_hot")


class PowerUpError(HydrantError):
    pass


def row_max(limits, name):
    """The max of one spec row of the limits file."""
    path = Path(limits)
    data = read_limits(path, PowerUpError)
    for row in data.get("spec", []):
        if row.get("name") == name:
            if not isinstance(row.get("max"), (int, float)):
                raise PowerUpError(f"{path}: the row {name} has no numeric max")
            return float(row["max"])
    raise PowerUpError(f"{path}: no spec row {name}")


def misses(pedestals, tracks, mid_max, spread_max, mid=PED_MID, bound=TRACK_BOUND_MV):
    """Each unmet item of one run, as text: ped_mid, ped_spread and every use that has not settled."""
    if not pedestals or set(pedestals) != set(tracks):
        raise PowerUpError("the pedestals and the tracking errors are not of the same levels")
    ped_mid, ped_spread = pedestal_rows(pedestals, mid)
    found = []
    if not ped_mid <= mid_max:
        found.append(f"ped_mid {ped_mid:.4f} mV over {mid_max:g} mV")
    if not ped_spread <= spread_max:
        found.append(f"ped_spread {ped_spread:.4f} mV over {spread_max:g} mV")
    for level in sorted(tracks):
        if not abs(tracks[level]) <= bound:
            found.append(f"tracking error {tracks[level]:+.4f} mV at {level:g} V over {bound:g} mV")
    return found


def shortest_on_time(results, on_times, corners):
    """The shortest on-time from which every longer one meets every item at every corner; None if none does."""
    shortest = None
    for on_s in sorted(on_times, reverse=True):
        if any((corner, on_s) not in results for corner in corners):
            raise PowerUpError(f"no run of {on_s * 1e9:g} ns at every corner")
        if any(results[corner, on_s] for corner in corners):
            break
        shortest = on_s
    return shortest


# ---------------------------------------------------------------------------
# study
# ---------------------------------------------------------------------------

def run_job(job):
    kind, corner, value, netlist, lib, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner, lib))
    if kind == "on_time":
        return job, run_pedestal_on_time(corner, header, netlist, folder / "run", value)
    return job, run_power_up_mux4(corner, header, netlist, folder / "run", recovery_s=value,
                                  enabled=kind == "power_up")


def ns(seconds):
    return f"{seconds * 1e9:g} ns"


def power_up_lines(results, corners, recoveries, mid_max, spread_max):
    lines = [f"{'corner':8s} {'en0':4s} {'off':>6s} {'powered':>9s} {'worst track':>11s} "
             + " ".join(f"{level:>7g}" for level in POWER_LEVELS) + f" {'mid':>7s} {'spread':>7s}  unmet"]
    cases = [("power_up", recovery) for recovery in recoveries] + [("rule", OFF_S)]
    for corner in corners:
        for kind, recovery in cases:
            run = results[kind, corner, recovery]
            values = [run.pedestals[level] for level in POWER_LEVELS]
            mid, spread = pedestal_rows(run.pedestals, PED_MID)
            unmet = misses(run.pedestals, run.tracks, mid_max, spread_max)
            worst = max(run.tracks.values(), key=abs)
            lines.append(f"{corner:8s} {'high' if kind == 'power_up' else 'low':4s} {ns(recovery):>6s} "
                         f"{run.power_up_error_mv:+9.2f} {worst:+11.4f} "
                         + " ".join(f"{value:+7.3f}" for value in values)
                         + f" {mid:7.3f} {spread:7.3f}  {'; '.join(unmet) or 'none'}")
    return lines


def on_time_lines(results, corners, on_times, mid_max, spread_max):
    lines = [f"{'corner':8s} {'on':>6s} {'worst track':>11s} "
             + " ".join(f"{level:>7g}" for level in PED_LEVELS) + f" {'mid':>7s} {'spread':>7s}  unmet"]
    unmet = {}
    for corner in corners:
        for on_s in on_times:
            pedestals, tracks = results["on_time", corner, on_s]
            mid, spread = pedestal_rows(pedestals, PED_MID)
            unmet[corner, on_s] = misses(pedestals, tracks, mid_max, spread_max)
            worst = max(tracks.values(), key=abs)
            lines.append(f"{corner:8s} {ns(on_s):>6s} {worst:+11.4f} "
                         + " ".join(f"{pedestals[level]:+7.3f}" for level in PED_LEVELS)
                         + f" {mid:7.3f} {spread:7.3f}  {'; '.join(unmet[corner, on_s]) or 'none'}")
    return lines, shortest_on_time(unmet, on_times, corners)


def run_study(netlist, runs, corner_names, on_times, recoveries, limits=LIMITS, workers=2):
    corners = [find_corner(load_corners(limits), name) for name in corner_names]
    mid_max, spread_max = row_max(limits, "ped_mid"), row_max(limits, "ped_spread")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise PowerUpError(f"{netlist}: no such netlist of mux4")
    lib = load_kit(KIT).spice_lib
    runs = Path(runs)
    jobs = [("power_up", corner, recovery, netlist, lib, runs / f"power_up_{corner.name}_{ns(recovery)[:-3]}ns")
            for corner in corners for recovery in recoveries]
    jobs += [("rule", corner, OFF_S, netlist, lib, runs / f"rule_{corner.name}") for corner in corners]
    jobs += [("on_time", corner, on_s, netlist, lib, runs / f"on_time_{corner.name}_{ns(on_s)[:-3]}ns")
             for corner in corners for on_s in on_times]
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, values in pool.map(run_job, jobs):
            results[job[0], job[1].name, job[2]] = values
    names = [corner.name for corner in corners]
    power = power_up_lines(results, names, recoveries, mid_max, spread_max)
    on_time, shortest = on_time_lines(results, names, on_times, mid_max, spread_max)
    return power, on_time, shortest


def seconds_list(text):
    """Times in ns, comma-separated, in seconds; an empty text for none."""
    try:
        return [float(value) * 1e-9 for value in text.split(",") if value.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times in ns: '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hydrant.power_up",
                                     description="Recovery of mux4 after power-up, and its shortest on-time")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--runs", default="build/power_up")
    parser.add_argument("--out", default="runs/power-up.txt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", default=",".join(STUDY_CORNERS))
    parser.add_argument("--on-times", type=seconds_list, default=list(ON_TIMES_S), help="in ns, comma-separated")
    parser.add_argument("--recoveries", type=seconds_list, default=[OFF_S, SHORT_RECOVERY_S],
                        help="off times after power-up in ns, comma-separated")
    args = parser.parse_args(argv)
    try:
        power, on_time, shortest = run_study(args.netlist, args.runs, args.corners.split(","), args.on_times,
                                             args.recoveries, workers=args.workers)
    except HydrantError as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 2
    lines = [f"# written by python3 -m hydrant.power_up from {args.netlist}",
             "", "# power-up: en0 high while vdd rises and for 100 ns after, then low for the off time given, or",
             "# low while vdd rises and for 50 ns after (the datasheet's rule); powered is out minus in0 as that",
             "# off time begins, track the worst tracking error of the five uses that follow (mV)",
             *power]
    if args.on_times:
        verdict = "none of the on-times" if shortest is None else ns(shortest)
        lines += ["", "# pedestal bench with measured uses of the on-time given (mV)", *on_time,
                  "", f"# shortest on-time that meets ped_mid, ped_spread and a tracking error of "
                  f"{TRACK_BOUND_MV:g} mV at every corner: {verdict}"]
    text = "\n".join(lines + [""])
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
