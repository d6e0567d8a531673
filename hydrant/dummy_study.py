# ---------------------------------------------------------------------------
# dummy_study.py : pedestal and drift of the dummy-drive forms
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hydrant import HydrantError
from hydrant.benches import (CHOLD_F, EARLY_USES, EDGE_S, OFF_S, PED_LEVELS, PRECHARGE_S, USE_S,
                             run_pedestal_mux4, spice_number)
from hydrant.corners import LIMITS, load_corners
from hydrant.kit import load_kit
from hydrant.hold import DRIFT_FROM_S
from hydrant.spice import read_values, run_ngspice

NETLIST      = "netlist/mux4.spice"
KIT          = "sky130"
FORMS        = ("plain", "S")
DRIFT_LEVELS = (0.1, 0.6, 1.1)
DRIFT_HOLD_S = 1e-6
MAX_STEP_S   = 1e-9

# lines of the channel that each form changes, as xschem writes them
DUMMY_LINES = ("xtim phi phid phidb lift liftb vdd vss timer",
               "xdb in d phid phidb lift liftb liftb other0 other1 other2 rel vdd vss dummy_booster")
SWITCH_LINE = "xsw in out g d phi phib vdd vss switch"
PLAIN_LINE  = "xsw in out g phib phi phib vdd vss switch"
PMOS_PAIR   = ("XMP ", "XDP1 ", "XDP2 ")


class StudyError(HydrantError):
    pass


# ---------------------------------------------------------------------------
# netlist of each variant
# ---------------------------------------------------------------------------

def _replace_once(text, old, new, what):
    count = text.count(old)
    if count != 1:
        raise StudyError(f"the netlist holds '{old}' {count} times, not once, so the {what} cannot be made")
    return text.replace(old, new)


def variant_netlist(text, form, pmos):
    """The mux4 netlist with DN on the plain phase or on form S, with or without MP and DP."""
    if form not in FORMS:
        raise StudyError(f"unknown dummy form '{form}' (known: {', '.join(FORMS)})")
    if form == "plain":
        for line in DUMMY_LINES:
            text = _replace_once(text, line + "\n", "", "plain-phase variant")
        text = _replace_once(text, SWITCH_LINE, PLAIN_LINE, "plain-phase variant")
    if not pmos:
        kept = [line for line in text.splitlines() if not line.startswith(PMOS_PAIR)]
        if len(text.splitlines()) - len(kept) != len(PMOS_PAIR):
            raise StudyError("the switch does not hold exactly one MP, DP1 and DP2")
        text = "\n".join(kept) + "\n"
    return text


def header_text(corner, lib):
    return f".lib {lib} {corner.process}\n.option temp={spice_number(corner.temp)}\n"


# ---------------------------------------------------------------------------
# held-sample drift
# ---------------------------------------------------------------------------

def drift_deck(vdd, header, netlist, levels=DRIFT_LEVELS):
    """Channel 0 used five times at each level, then held for a microsecond; prints each drift in mV."""
    enable = [(0.0, 0.0)]
    source = [(0.0, levels[0])]
    time, measures = PRECHARGE_S, []
    for index, level in enumerate(levels):
        for use in range(EARLY_USES + 1):
            enable += [(time, 0.0), (time + EDGE_S, vdd), (time + USE_S, vdd), (time + USE_S + EDGE_S, 0.0)]
            time += USE_S + (OFF_S if use < EARLY_USES else DRIFT_HOLD_S + DRIFT_FROM_S + OFF_S)
        fall = time - DRIFT_HOLD_S - DRIFT_FROM_S - OFF_S
        measures += [f"meas tran held_{index} find v(out) at={spice_number(fall + DRIFT_FROM_S)}",
                     f"meas tran late_{index} find v(out) at={spice_number(fall + DRIFT_FROM_S + DRIFT_HOLD_S)}",
                     f"let drift_{index}_mv = (late_{index} - held_{index}) * 1e3",
                     f"print drift_{index}_mv"]
        if index + 1 < len(levels):
            move = fall + DRIFT_FROM_S + DRIFT_HOLD_S + 5e-9
            source += [(move, level), (move + 5e-9, levels[index + 1])]

    def points(pairs):
        return " ".join(f"{spice_number(when)} {spice_number(value)}" for when, value in pairs)

    return "\n".join([
        "Held-sample drift of mux4 channel 0, written by hydrant.dummy_study",
        header.rstrip(),
        f".include {netlist}",
        ".option reltol=1e-4 trtol=1",
        f"Vvdd vdd 0 {spice_number(vdd)}",
        f"Vin0 in0 0 PWL({points(source)})",
        "Vin1 in1 0 0.6", "Vin2 in2 0 0.6", "Vin3 in3 0 0.6",
        f"Ven0 en0 0 PWL({points(enable)})",
        "Ven1 en1 0 0", "Ven2 en2 0 0", "Ven3 en3 0 0", "Vrel rel 0 0",
        "Xdut in0 in1 in2 in3 out en0 en1 en2 en3 rel vdd 0 mux4",
        f"Chold out 0 {spice_number(CHOLD_F)}",
        ".control", "set num_threads=1",
        f"tran {spice_number(MAX_STEP_S)} {spice_number(time)} 0 {spice_number(MAX_STEP_S)}",
        *measures, ".endc", ".end", ""])


def read_drifts(output, levels=DRIFT_LEVELS):
    values = read_values(output, [f"drift_{index}_mv" for index in range(len(levels))])
    return {level: values[f"drift_{index}_mv"] for index, level in enumerate(levels)}


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

def run_case(job):
    kind, corner, form, pmos, text, lib, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "mux4.spice"
    netlist.write_text(variant_netlist(text, form, pmos))
    header = folder / "header.spice"
    header.write_text(header_text(corner, lib))
    if kind == "pedestal":
        return job, run_pedestal_mux4(corner, header, netlist, folder / "run")
    output = run_ngspice(drift_deck(corner.vdd, header.read_text(), netlist.resolve()), folder / "run", "drift")
    return job, read_drifts(output)


def pedestal_table(results, corners):
    lines = [f"{'corner':8s} {'form':5s} {'pmos':4s} " + " ".join(f"{level:>7g}" for level in PED_LEVELS)
             + f" {'mid':>7s} {'spread':>7s}"]
    for corner in corners:
        for form in FORMS:
            for pmos in (True, False):
                peds = results[("pedestal", corner.name, form, pmos)]
                values = [peds[level] for level in PED_LEVELS]
                lines.append(f"{corner.name:8s} {form:5s} {'yes' if pmos else 'no':4s} "
                             + " ".join(f"{value:+7.3f}" for value in values)
                             + f" {abs(peds[0.6]):7.3f} {max(values) - min(values):7.3f}")
    return lines


def drift_table(results, corners):
    lines = [f"{'corner':8s} {'form':5s} " + " ".join(f"{level:>7g}" for level in DRIFT_LEVELS)]
    for corner in corners:
        for form in FORMS:
            drifts = results[("drift", corner.name, form, True)]
            lines.append(f"{corner.name:8s} {form:5s} " + " ".join(f"{drifts[level]:+7.3f}" for level in DRIFT_LEVELS))
    return lines


def run_study(netlist, runs, limits=LIMITS, workers=2, corner_names=None):
    corners = load_corners(limits)
    if corner_names:
        corners = [corner for corner in corners if corner.name in corner_names]
        if len(corners) != len(corner_names):
            raise StudyError(f"unknown corner among {', '.join(corner_names)}")
    text = Path(netlist).read_text()
    lib = load_kit(KIT).spice_lib
    runs = Path(runs)
    jobs = []
    for corner in corners:
        for form in FORMS:
            for pmos in (True, False):
                jobs.append(("pedestal", corner, form, pmos, text, lib,
                             runs / f"pedestal_{corner.name}_{form}_{'pmos' if pmos else 'nmos'}"))
            if corner.temp != 27:
                jobs.append(("drift", corner, form, True, text, lib, runs / f"drift_{corner.name}_{form}"))
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, values in pool.map(run_case, jobs):
            kind, corner, form, pmos = job[:4]
            results[(kind, corner.name, form, pmos)] = values
    drift_corners = [corner for corner in corners if corner.temp != 27]
    return pedestal_table(results, corners), drift_table(results, drift_corners)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hydrant.dummy_study",
                                     description="Pedestal and held-sample drift of the dummy-drive forms")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--runs", default="build/dummy_study")
    parser.add_argument("--out", default="runs/dummy-study.txt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", help="comma-separated corner names (default: all)")
    args = parser.parse_args(argv)
    names = args.corners.split(",") if args.corners else None
    try:
        pedestals, drifts = run_study(args.netlist, args.runs, workers=args.workers, corner_names=names)
    except HydrantError as error:
        print(f"dummy_study: {error}", file=sys.stderr)
        return 2
    text = "\n".join([f"# written by python3 -m hydrant.dummy_study from {args.netlist}",
                      "", f"# pedestal in mV, {DRIFT_FROM_S * 1e9:g} ns after the enable falls", *pedestals,
                      "", f"# held-sample drift in mV from {DRIFT_FROM_S * 1e9:g} ns to "
                      f"{(DRIFT_FROM_S + DRIFT_HOLD_S) * 1e9:g} ns after the enable falls", *drifts, ""])
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
