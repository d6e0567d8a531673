# ---------------------------------------------------------------------------
# study.py : candidate study tables from the lookup tables
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from hydrant import HydrantError
from hydrant.corners import load_corners
from hydrant.devices import Device
from hydrant.lut import FINGER_WIDTHS, Table
from hydrant.model import drawn_network, ron_points, ron_summary, worst_corner

VINS = np.round(np.linspace(0.0, 1.2, 25), 3)
RON_TARGET = 400.0           # the tool's design target, under the specification's 500 ohm
RON_LIMIT = 500.0
RATIO_LIMIT = 2.0
ISOLATION_LIMIT = 60.0
HOLD_CAP = 2e-12
ISOLATION_HZ = 10e6
MAX_FINGERS = 15
OFF_DEVICES = (("nfet_01v8_lvt", 0.15), ("nfet_01v8", 0.15), ("nfet_03v3_nvt", 0.5),
               ("pfet_01v8_lvt", 0.35), ("pfet_01v8", 0.15), ("pfet_01v8", 0.35))
OFF_FINGER_W = 2.0

NATIVE = Device("nfet_03v3_nvt", "n", False, 0.5, 0.42)


class StudyError(HydrantError):
    pass


@dataclass(frozen=True)
class Candidate:
    letter: str
    device: Device
    drive: str
    high_side: Device = None


def candidates():
    from hydrant.devices import DEVICES
    return (Candidate("A", DEVICES["nfet_01v8_lvt"], "plain"),
            Candidate("A2", DEVICES["nfet_01v8_lvt"], "plain", DEVICES["pfet_01v8_lvt"]),
            Candidate("B", NATIVE, "plain"),
            Candidate("C", DEVICES["nfet_01v8_lvt"], "boosted"),
            Candidate("D", DEVICES["nfet_01v8"], "boosted"))


def variant(switch, candidate, fingers=None, finger_w=None):
    """The sized switch core with the candidate's low-side device, optionally rescaled."""
    mn, mp = switch.mn, switch.mp
    fingers = fingers or mn.fingers
    finger_w = finger_w or mn.finger_w
    scale = fingers * finger_w / mn.w
    mn = replace(mn, device=candidate.device, l=max(mn.l, candidate.device.min_l), w=fingers * finger_w,
                 fingers=fingers)
    mp = replace(mp, w=round(mp.w * scale, 4), fingers=fingers)
    if candidate.high_side:
        mp = replace(mp, device=candidate.high_side, l=max(mp.l, candidate.high_side.min_l))
    return replace(switch, mn=mn, mp=mp)


def curve(table, switch, candidate):
    return ron_points(table, drawn_network(switch), VINS, table.vdd, candidate.drive)


# ---------------------------------------------------------------------------
# Ron at every corner
# ---------------------------------------------------------------------------

def ron_by_corner(tables, switch, candidate):
    return {name: ron_summary(VINS, curve(table, switch, candidate)) for name, table in tables.items()}


def width_configurations(switch):
    """Odd finger counts and tabulated finger widths, the MP kept in the sizing's ratio."""
    ratio = switch.mp.w / switch.mn.w
    configurations = []
    for fingers in range(1, MAX_FINGERS + 1, 2):
        for finger_w in FINGER_WIDTHS:
            if any(abs(finger_w * ratio - width) < 1e-6 for width in FINGER_WIDTHS):
                configurations.append((fingers * finger_w, fingers, finger_w))
    return sorted(configurations)


def needed_width(tables, switch, candidate, target=RON_TARGET):
    """The narrowest MN that keeps the worst Ron at or under target, or the best reached."""
    configurations = width_configurations(switch)
    if not configurations:
        raise StudyError(f"no finger width keeps MP at {switch.mp.w / switch.mn.w:.3g} of MN on the tabulated widths")
    for total, fingers, finger_w in configurations:
        sized = variant(switch, candidate, fingers, finger_w)
        if all(ron_summary(VINS, curve(table, sized, candidate))["ron_max_ohm"] <= target
               for table in tables.values()):
            break
    by_corner = ron_by_corner(tables, sized, candidate)
    corner, ron = worst_corner({name: summary["ron_max_ohm"] for name, summary in by_corner.items()})
    return {"met": ron <= target, "w": total, "fingers": fingers, "finger_w": finger_w, "wp": sized.mp.w,
            "corner": corner, "ron": ron, "by_corner": by_corner}


# ---------------------------------------------------------------------------
# Leakage and the conductance bound on isolation
# ---------------------------------------------------------------------------

def off_current_per_um(table, device, l):
    return float(table.off_current(device, l, OFF_FINGER_W, 0.0)) / OFF_FINGER_W


def off_state(table, switch):
    """Off conductance near the worst rail and off current at 1.2 V across, of one off channel.

    The NMOS is worst with a terminal at 0 V and its gate at 0 V, the PMOS with
    a terminal at vdd and its gate at vdd. Coupling capacitance is left out, so
    the isolation figure is an upper bound.
    """
    conductance, current = 0.0, 0.0
    for main in (switch.mn, switch.mp):
        name, l = main.device.name, main.l
        conductance += main.fingers * float(table.value("g_ch", name, l, main.finger_w, vsb=0.0, vgs=0.0))
        current += main.fingers * float(table.off_current(name, l, main.finger_w, 0.0))
    admittance = 2 * math.pi * ISOLATION_HZ * HOLD_CAP
    return {"g_off_s": conductance, "iso_bound_db": 20 * math.log10(admittance / conductance),
            "droop_mv_per_us": current / HOLD_CAP * 1e-3}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _ohm(value):
    return f"{value:,.0f}" if value < 1e5 else f"{value:.2e}"


def _ratio(value):
    return f"{value:.2f}" if value < 100 else f"{value:.3g}"


def run_study(switch, lut_dir, limits):
    corners = load_corners(limits)
    tables = {corner.name: Table(Path(lut_dir) / f"{corner.name}.npz") for corner in corners}
    hot = [corner.name for corner in corners if corner.temp > 27]
    result = {"corners": [corner.name for corner in corners], "hot": hot, "candidates": {}}
    for candidate in candidates():
        sized = variant(switch, candidate)
        result["candidates"][candidate.letter] = {
            "candidate": candidate,
            "sized": sized,
            "ron": ron_by_corner(tables, sized, candidate),
            "needed": needed_width(tables, switch, candidate),
            "off": {name: off_state(tables[name], sized) for name in hot},
        }
    result["leakage"] = {(device, l): {name: off_current_per_um(tables[name], device, l) for name in hot}
                         for device, l in OFF_DEVICES}
    return result


def render(result, sizing_path):
    letters = list(result["candidates"])
    parts = [f".. generated by hydrant study from the lookup tables and {sizing_path}; do not edit", ""]

    # Ron at the sizing
    first = result["candidates"][letters[0]]["sized"]
    header = ["Corner"] + [f"{letter} {label}" for letter in letters for label in ("Ron max", "ratio")]
    rows = []
    for corner in result["corners"]:
        row = [corner]
        for letter in letters:
            summary = result["candidates"][letter]["ron"][corner]
            row += [_ohm(summary["ron_max_ohm"]), _ratio(summary["ron_ratio"])]
        rows.append(row)
    parts.append(_table(f"Predicted worst Ron (ohm) and peak-to-end ratio at Wn = {first.mn.w:g} um, "
                        f"Wp = {first.mp.w:g} um", header, rows))

    # widths for the design target
    rows = []
    for letter in letters:
        needed = result["candidates"][letter]["needed"]
        shape = f"{needed['fingers']} x {needed['finger_w']:g}"
        worst_ratio = max(summary["ron_ratio"] for summary in needed["by_corner"].values())
        width = f"{needed['w']:g} ({shape})" if needed["met"] else f"none up to {needed['w']:g} ({shape})"
        rows.append([letter, width, f"{needed['wp']:g}", _ohm(needed["ron"]), needed["corner"],
                     _ratio(worst_ratio)])
    parts.append(_table(f"Narrowest MN for a worst Ron of {RON_TARGET:g} ohm at every corner",
                        ["Candidate", "Wn (um)", "Wp (um)", "Worst Ron (ohm)", "At", "Worst ratio"], rows))

    # off state of one channel at the hot corners
    header = ["Corner"] + [f"{letter} {label}" for letter in letters for label in ("bound (dB)", "droop (mV/us)")]
    rows = []
    for corner in result["hot"]:
        row = [corner]
        for letter in letters:
            off = result["candidates"][letter]["off"][corner]
            row += [f"{off['iso_bound_db']:.1f}", f"{off['droop_mv_per_us']:.3g}"]
        rows.append(row)
    parts.append(_table("Conductance bound on isolation at 10 MHz into 2 pF and hold droop of one off channel",
                        header, rows))

    # leakage per device
    header = ["Device"] + result["hot"]
    rows = [[f"{device} L = {l:g}"] + [f"{result['leakage'][(device, l)][name] * 1e9:.3g}" for name in result["hot"]]
            for device, l in OFF_DEVICES]
    parts.append(_table("Off current in nA/um at Vgs = 0 and 1.2 V across", header, rows))
    return "\n".join(parts)


def write_study(sizing, lut_dir, limits, out):
    result = run_study(sizing.switch, lut_dir, limits)
    Path(out).write_text(render(result, sizing.path.as_posix()))
    return result
