# ---------------------------------------------------------------------------
# benches.py : ngspice benches of the switch core
# ---------------------------------------------------------------------------

import math
from pathlib import Path
from typing import NamedTuple

from hydrant import HydrantError
from hydrant.kit import load_kit
from hydrant.spice import SpiceError, read_values, run_ngspice

TEMPLATES = Path(__file__).resolve().parent / "templates"
KIT = "sky130"


class BenchError(HydrantError):
    pass


# ---------------------------------------------------------------------------
# load-resistor Ron bench
# ---------------------------------------------------------------------------

RON_TEMPLATE = TEMPLATES / "ron_core.sp"
RON_DATA     = "ron_core.dat"
RON_FIGURES  = ("ron_max_ohm", "ron_ratio", "ron_method_pct")
DIRECTIONS   = ("up", "down")
SWEEPS       = {1.0: "up", -1.0: "down", 0.0: None}

LEVELS       = 25          # input levels per ramp direction, 0 to vdd
RLOAD_OHM    = 10e3
CHOLD_F      = 2e-12
MAX_STEP_S   = 0.5e-6       # the ramp's longest step; the switching sets the short ones
LEVEL_TOL_V  = 1e-3

# One input level every 2 us makes a 48 us ramp, 25 V/ms at 1.2 V. The 2 pF
# hold capacitor then draws 50 nA, under 0.2 % of the 30 uA that the load
# takes with the output 0.3 V from its reference.
SAMPLE_S     = 2e-6

COLUMNS = ("time", "sweep", "vin", "vout_lo", "sense_lo", "vin_hi", "vout_hi", "sense_hi")


class Sample(NamedTuple):
    direction: str
    level: float
    vin: float
    vout_lo: float
    sense_lo: float
    vin_hi: float
    vout_hi: float
    sense_hi: float


class RonPoint(NamedTuple):
    direction: str
    vin: float
    ron_bench_ohm: float
    ron_direct_ohm: float


def input_levels(vdd):
    return [round(vdd * index / (LEVELS - 1), 6) for index in range(LEVELS)]


def spice_number(value):
    return f"{value:.9g}"


def ramp_times(rise_start, max_step=MAX_STEP_S):
    """Deck times of a ramp up and back down from rise_start, one level a sample, as text."""
    rise_end   = rise_start + (LEVELS - 1) * SAMPLE_S
    fall_start = rise_end + SAMPLE_S
    fall_end   = fall_start + (LEVELS - 1) * SAMPLE_S
    stop       = fall_end + SAMPLE_S
    times = {"rise_start": rise_start, "rise_end": rise_end, "fall_start": fall_start,
             "fall_end": fall_end, "stop": stop, "step": SAMPLE_S, "max_step": max_step}
    return {name: spice_number(value) for name, value in times.items()}


def ron_core_deck(corner, netlist, lib, data_name=RON_DATA):
    return RON_TEMPLATE.read_text().format(
        lib=lib, process=corner.process, temp=spice_number(corner.temp), vdd=spice_number(corner.vdd),
        netlist=netlist, data=data_name, rload=spice_number(RLOAD_OHM), chold=spice_number(CHOLD_F),
        **ramp_times(SAMPLE_S))


# ---------------------------------------------------------------------------
# data file
# ---------------------------------------------------------------------------

def parse_row(path, number, line):
    fields = line.split()
    if len(fields) != len(COLUMNS):
        raise BenchError(f"{path}, line {number}: {len(fields)} columns where {len(COLUMNS)} are expected")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{path}, line {number}: not a row of numbers: '{line.strip()}'") from None
    return dict(zip(COLUMNS, values))


def find_level(levels, vin):
    for level in levels:
        if abs(vin - level) <= LEVEL_TOL_V:
            return level
    return None


def read_ron_samples(path, vdd):
    """Samples of the Ron bench keyed by (direction, level), every level of both ramps."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such data file, so the bench wrote no samples") from None
    if not lines or lines[0].split() != list(COLUMNS):
        raise BenchError(f"{path}: the first line does not name the columns {' '.join(COLUMNS)}")

    levels = input_levels(vdd)
    samples = {}
    for number, line in enumerate(lines[1:], start=2):
        row = parse_row(path, number, line)
        if row["sweep"] not in SWEEPS:
            raise BenchError(f"{path}, line {number}: sweep {row['sweep']:g} is none of 1, -1 and 0")
        direction = SWEEPS[row["sweep"]]
        if direction is None:
            continue
        level = find_level(levels, row["vin"])
        if level is None:
            raise BenchError(f"{path}, line {number}: input {row['vin']:.6f} V is on no input level")
        if (direction, level) in samples:
            raise BenchError(f"{path}, line {number}: a second {direction} sample at {level:g} V")
        samples[direction, level] = Sample(direction, level, *(row[name] for name in COLUMNS[2:]))

    for direction in DIRECTIONS:
        if not any(key[0] == direction for key in samples):
            raise BenchError(f"{path}: no samples of the {direction} ramp")
        missing = [f"{level:g}" for level in levels if (direction, level) not in samples]
        if missing:
            raise BenchError(f"{path}: the {direction} ramp has no sample at {', '.join(missing)} V")
    return samples


def ron_point(sample, vdd, rload=RLOAD_OHM):
    # The pass is chosen by the input level and not by comparing the two
    # outputs, so that both ramps take the same pass at mid-rail. The two passes
    # differ by a few per cent, because the boosted gate follows the input: the
    # drop across the switch adds to MN's gate drive in the pass to vss and
    # takes from it in the pass to vdd.
    if sample.level >= vdd / 2:
        reference = "vss"
        drop = sample.vin - sample.vout_lo
        load = sample.vout_lo / rload
        sense = sample.sense_lo
    else:
        reference = "vdd"
        drop = sample.vout_hi - sample.vin_hi
        load = (vdd - sample.vout_hi) / rload
        sense = sample.sense_hi
    where = f"{sample.direction} ramp at {sample.level:g} V, load to {reference}"
    for name, value in (("voltage across the switch", drop), ("load current", load), ("sense current", sense)):
        if not value > 0:
            raise BenchError(f"{where}: {name} is {value:.4g}, not positive")
    return RonPoint(sample.direction, sample.level, drop / load, drop / sense)


def ron_points(samples, vdd, rload=RLOAD_OHM):
    """Ron of each sample, up ramp first, each ramp in the order of its input."""
    points = []
    for direction in DIRECTIONS:
        ramp = sorted((sample for sample in samples.values() if sample.direction == direction),
                      key=lambda sample: sample.level, reverse=direction == "down")
        points.extend(ron_point(sample, vdd, rload) for sample in ramp)
    return points


def read_ron_data(path, vdd, rload=RLOAD_OHM):
    return ron_points(read_ron_samples(path, vdd), vdd, rload)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def ron_max(points):
    if not points:
        raise BenchError("no Ron points")
    return max(point.ron_bench_ohm for point in points)


def ron_ratio(points):
    """Peak Ron over the lower of the Ron values at the lowest and highest input."""
    if not points:
        raise BenchError("no Ron points")
    low = min(point.vin for point in points)
    high = max(point.vin for point in points)
    ends = [point.ron_bench_ohm for point in points if point.vin in (low, high)]
    return ron_max(points) / min(ends)


def method_error_pct(point):
    return abs(point.ron_bench_ohm - point.ron_direct_ohm) / point.ron_direct_ohm * 100


def ron_method_pct(points):
    if not points:
        raise BenchError("no Ron points")
    return max(method_error_pct(point) for point in points)


def ron_figures(points):
    return {"ron_max_ohm": ron_max(points), "ron_ratio": ron_ratio(points), "ron_method_pct": ron_method_pct(points)}


def format_figures(figures):
    return "".join(f"{name} = {figures[name]:.6g}\n" for name in RON_FIGURES)


# ---------------------------------------------------------------------------
# one run
# ---------------------------------------------------------------------------

def run_ron_core(corner, netlist, folder, lib=None):
    """Runs the Ron bench at one corner in its own folder; returns (figures, points)."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist of the switch core")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lib = lib or load_kit(KIT).spice_lib

    # a data file left by an earlier run would pass for this one's
    data = folder / RON_DATA
    data.unlink(missing_ok=True)

    run_ngspice(ron_core_deck(corner, netlist, lib, RON_DATA), folder, "ron_core")
    points = read_ron_data(data, corner.vdd)
    figures = ron_figures(points)
    (folder / "ron_core.figures").write_text(f"* written by hydrant.benches from {RON_DATA}\n"
                                             + format_figures(figures))
    return figures, points


# ---------------------------------------------------------------------------
# Ron bench of mux4
# ---------------------------------------------------------------------------

RON_MUX4_TEMPLATE = TEMPLATES / "ron_mux4.sp"
RON_MUX4_DATA     = "ron_mux4.dat"
PRECHARGE_S       = 100e-9
USE_S             = 100e-9
OFF_S             = 50e-9
EARLY_USES        = 4
EDGE_S            = 0.2e-9
RAMP_DELAY_S      = 1e-6

# The mux4 ramp is sampled every 2 us like the core's, but stepped at up to
# 1 us. The longer step moved Ron by under 0.01 % at ss_cold.
MUX4_MAX_STEP_S   = 1e-6


def enable_points(vdd_text):
    """en0: all enables low for the precharge, four uses, then on through the ramp."""
    points = [(0.0, "0"), (PRECHARGE_S, "0")]
    time = PRECHARGE_S
    for _ in range(EARLY_USES):
        points += [(time + EDGE_S, vdd_text), (time + USE_S, vdd_text),
                   (time + USE_S + EDGE_S, "0"), (time + USE_S + OFF_S, "0")]
        time += USE_S + OFF_S
    points.append((time + EDGE_S, vdd_text))
    return " ".join(f"{spice_number(when)} {level}" for when, level in points), time


def ron_mux4_deck(vdd=None, header="", data_name=RON_MUX4_DATA):
    """The mux4 Ron bench; with vdd None the supply is left as {vdd} for sign-off to fill."""
    vdd_text = "{vdd}" if vdd is None else spice_number(vdd)
    enable, fifth_use = enable_points(vdd_text)

    # the ramp starts on the sample grid, so that every sample falls on a level
    rise_start = math.ceil((fifth_use + RAMP_DELAY_S) / SAMPLE_S - 1e-9) * SAMPLE_S
    return RON_MUX4_TEMPLATE.read_text().format(
        header=header, vdd=vdd_text, enable=enable, data=data_name,
        rload=spice_number(RLOAD_OHM), chold=spice_number(CHOLD_F),
        **ramp_times(rise_start, MUX4_MAX_STEP_S))


def run_ron_mux4(corner, header, netlist, folder):
    """Runs the mux4 Ron bench on a netlist in its own folder; returns (figures, points)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / RON_MUX4_DATA
    data.unlink(missing_ok=True)
    includes = f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    run_ngspice(ron_mux4_deck(corner.vdd, includes), folder, "ron_mux4")
    points = read_ron_data(data, corner.vdd)
    return ron_figures(points), points


# ---------------------------------------------------------------------------
# pedestal bench of mux4
# ---------------------------------------------------------------------------

PEDESTAL_TEMPLATE = TEMPLATES / "pedestal_mux4.sp"
PED_LEVELS        = (0.1, 0.35, 0.6, 0.85, 1.1)
PED_MID           = 0.6
PED_BEFORE_S      = 1e-9
PED_AFTER_S       = 40e-9       # after the dummy's lift has ended at every corner
PED_MOVE_S        = 42e-9       # in0 leaves for the next level after the hold is read
PED_SLEW_S        = 5e-9
PED_MAX_STEP_S    = 1e-9
PED_FIGURES       = ("ped_mid_mv", "ped_spread_mv")
TRACK_FIGURES     = ("track_worst_mv",)


def level_figure(level):
    """The figure name of one level's pedestal: ped_0v35_mv at 0.35 V."""
    return "ped_" + f"{level:g}".replace(".", "v") + "_mv"


def pedestal_figure_names(levels=PED_LEVELS):
    return tuple(level_figure(level) for level in levels) + PED_FIGURES


def track_figure(level):
    """The figure name of one use's tracking error: track_0v35_mv at 0.35 V."""
    return "track_" + f"{level:g}".replace(".", "v") + "_mv"


def tracking_figure_names(levels=PED_LEVELS):
    return tuple(track_figure(level) for level in levels) + TRACK_FIGURES


def pedestal_uses(levels=PED_LEVELS, on_s=USE_S):
    """Enable rise times of every use, and the enable fall of each measured one; each measured use lasts on_s."""
    rises = [PRECHARGE_S + use * (USE_S + OFF_S) for use in range(EARLY_USES)]
    first = PRECHARGE_S + EARLY_USES * (USE_S + OFF_S)
    measured = [first + use * (on_s + OFF_S) for use in range(len(levels))]
    return rises + measured, [rise + on_s for rise in measured]


def pwl_text(pairs):
    return " ".join(f"{spice_number(when)} {value if isinstance(value, str) else spice_number(value)}"
                    for when, value in pairs)


def level_lines(falls, levels, tracking=False):
    """The meas, let and print lines of each measured use, in three lists.

    Each pedestal is out 40 ns after its enable falls minus out 1 ns before the
    fall. With tracking, each use's tracking error, out minus in0 1 ns before
    the fall, is printed too, with the largest magnitude as track_worst_mv.
    """
    measures, collect, prints = [], [], []
    if tracking:
        collect.append(f"let tracks = vector({len(levels)})")
    for index, (fall, level) in enumerate(zip(falls, levels)):
        name = level_figure(level)
        measures += [f"meas tran out_before_{index} find v(out) at={spice_number(fall - PED_BEFORE_S)}",
                     f"meas tran out_after_{index} find v(out) at={spice_number(fall + PED_AFTER_S)}"]
        collect += [f"let {name} = (out_after_{index} - out_before_{index}) * 1e3",
                    f"let peds[{index}] = {name}"]
        prints.append(f"print {name}")
        if tracking:
            track = track_figure(level)
            measures.append(f"meas tran in_before_{index} find v(in0) at={spice_number(fall - PED_BEFORE_S)}")
            collect += [f"let {track} = (out_before_{index} - in_before_{index}) * 1e3",
                        f"let tracks[{index}] = {track}"]
            prints.append(f"print {track}")
    if tracking:
        collect.append("let track_worst_mv = vecmax(abs(tracks))")
        prints.append("print track_worst_mv")
    return measures, collect, prints


def pedestal_deck(vdd=None, header="", levels=PED_LEVELS, mid=PED_MID, on_s=USE_S, tracking=False):
    """The mux4 pedestal bench; with vdd None the supply is left as {vdd} for sign-off to fill.

    on_s sets the on-time of the measured uses, and tracking adds each use's
    tracking error, for the study of the shortest on-time.
    """
    if mid not in levels:
        raise BenchError(f"the mid-rail level {mid:g} V is not one of the levels")
    if not 2 * EDGE_S < on_s:
        raise BenchError(f"an on-time of {on_s * 1e9:g} ns is shorter than two enable edges")
    vdd_text = "{vdd}" if vdd is None else spice_number(vdd)
    rises, measured = pedestal_uses(levels, on_s)

    enable = [(0.0, "0")]
    for index, rise in enumerate(rises):
        on = USE_S if index < EARLY_USES else on_s
        enable += [(rise, "0"), (rise + EDGE_S, vdd_text), (rise + on, vdd_text), (rise + on + EDGE_S, "0")]
    source = [(0.0, levels[0])]
    for fall, (level, following) in zip(measured, zip(levels, levels[1:])):
        source += [(fall + PED_MOVE_S, level), (fall + PED_MOVE_S + PED_SLEW_S, following)]
    measures, collect, prints = level_lines(measured, levels, tracking)

    return PEDESTAL_TEMPLATE.read_text().format(
        header=header, vdd=vdd_text, input=pwl_text(source), enable=pwl_text(enable),
        chold=spice_number(CHOLD_F), max_step=spice_number(PED_MAX_STEP_S),
        stop=spice_number(measured[-1] + PED_MOVE_S), count=len(levels),
        measures="\n".join(measures), collect="\n".join(collect), prints="\n".join(prints),
        mid=level_figure(mid))


def pedestal_rows(pedestals, mid):
    """ped_mid and ped_spread in mV from each level's pedestal."""
    if mid not in pedestals:
        raise BenchError(f"no pedestal at the mid-rail level {mid:g} V")
    return abs(pedestals[mid]), max(pedestals.values()) - min(pedestals.values())


def check_summaries(values, expected, bench):
    for name, value in expected.items():
        if abs(values[name] - value) > 1e-6 + 1e-4 * abs(value):
            raise BenchError(f"{bench}: {name} = {values[name]:.6g} disagrees with its levels ({value:.6g})")


def read_pedestals(output, levels=PED_LEVELS, mid=PED_MID, bench="pedestal bench"):
    """Each level's pedestal in mV, from the figures that the bench printed; checks the two summaries."""
    names = pedestal_figure_names(levels)
    try:
        values = read_values(output, names)
    except SpiceError as error:
        raise BenchError(f"{bench}: {error}") from None
    pedestals = {level: values[level_figure(level)] for level in levels}
    check_summaries(values, dict(zip(PED_FIGURES, pedestal_rows(pedestals, mid))), bench)
    return pedestals


def read_tracking(output, levels=PED_LEVELS, bench="pedestal bench"):
    """Each use's tracking error in mV by level; checks track_worst_mv against them."""
    try:
        values = read_values(output, tracking_figure_names(levels))
    except SpiceError as error:
        raise BenchError(f"{bench}: {error}") from None
    tracks = {level: values[track_figure(level)] for level in levels}
    check_summaries(values, {"track_worst_mv": max(abs(value) for value in tracks.values())}, bench)
    return tracks


def run_pedestal_mux4(corner, header, netlist, folder, levels=PED_LEVELS):
    """Runs the mux4 pedestal bench on a netlist in its own folder; returns the pedestal in mV by level."""
    includes = f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    output = run_ngspice(pedestal_deck(corner.vdd, includes, levels), folder, "pedestal_mux4")
    return read_pedestals(output, levels)


def run_pedestal_on_time(corner, header, netlist, folder, on_s, levels=PED_LEVELS):
    """The pedestal bench with measured uses of on_s; returns (pedestals, tracking errors) in mV by level."""
    includes = f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    output = run_ngspice(pedestal_deck(corner.vdd, includes, levels, on_s=on_s, tracking=True), folder,
                         "pedestal_mux4")
    return read_pedestals(output, levels), read_tracking(output, levels)


# ---------------------------------------------------------------------------
# power-up bench of mux4
# ---------------------------------------------------------------------------

POWER_UP_TEMPLATE = TEMPLATES / "power_up_mux4.sp"
POWER_LEVELS      = (0.6, 0.1, 0.35, 0.85, 1.1)   # first at mid-rail, the level of finding V5
POWER_RAMP_S      = 1e-6
POWER_HELD_S      = USE_S
POWER_FIGURES     = ("power_up_error_mv",)


class PowerUp(NamedTuple):
    power_up_error_mv: float
    tracks: dict
    pedestals: dict


def power_up_uses(levels=POWER_LEVELS, recovery_s=OFF_S, enabled=True):
    """The start of the off time after power-up, and the enable rise and fall of each measured use."""
    powered = POWER_RAMP_S + (POWER_HELD_S if enabled else 0.0)
    rises = [powered + recovery_s + use * (USE_S + OFF_S) for use in range(len(levels))]
    return powered, rises, [rise + USE_S for rise in rises]


def power_up_deck(vdd, header="", levels=POWER_LEVELS, mid=PED_MID, recovery_s=OFF_S, enabled=True):
    """The power-up bench, whose first off time after the supply is valid lasts recovery_s (0 for none).

    With enabled en0 follows vdd up and stays high for 100 ns, as in finding
    V5. Without it en0 stays low while vdd rises, as the datasheet asks.
    """
    if mid not in levels:
        raise BenchError(f"the mid-rail level {mid:g} V is not one of the levels")
    if recovery_s != 0 and not 2 * EDGE_S < recovery_s or not enabled and recovery_s == 0:
        raise BenchError(f"a recovery off time of {recovery_s * 1e9:g} ns is neither 0 with en0 high in the ramp "
                         "nor longer than two edges")
    if not 0 < min(levels) <= max(levels) < vdd:
        raise BenchError("every level must lie between 0 V and vdd")
    powered, rises, falls = power_up_uses(levels, recovery_s, enabled)

    # with no recovery off time en0 stays high from the ramp into the first use
    spans = list(zip(rises, falls))
    if enabled:
        spans = [(POWER_RAMP_S, powered)] + spans
    if recovery_s == 0:
        spans = [(POWER_RAMP_S, falls[0])] + spans[2:]
    if recovery_s == 0:
        sequence = ("vdd rises from 0 V with en0 following it, so MN's booster sees no enable\n"
                    "* edge, and en0 stays high from the ramp to the end of the first use. The\n"
                    "* uses that follow each take one level.")
    elif enabled:
        sequence = (f"vdd rises from 0 V with en0 following it, so MN's booster sees no enable\n"
                    f"* edge. en0 stays high until {POWER_HELD_S * 1e9:g} ns after vdd is valid, then falls for\n"
                    f"* {recovery_s * 1e9:g} ns, and the uses that follow each take one level.")
    else:
        sequence = (f"vdd rises from 0 V with every enable low, as the datasheet asks, and\n"
                    f"* channel 0 is first used {recovery_s * 1e9:g} ns after vdd is valid. The uses each take\n"
                    f"* one level.")
    enable = [(0.0, 0.0)]
    for index, (start, end) in enumerate(spans):
        enable += [(start, vdd)] if index == 0 and enabled else [(start, 0.0), (start + EDGE_S, vdd)]
        enable += [(end, vdd), (end + EDGE_S, 0.0)]

    source = [(0.0, 0.0), (POWER_RAMP_S, levels[0])]
    for fall, (level, following) in zip(falls, zip(levels, levels[1:])):
        source += [(fall + PED_MOVE_S, level), (fall + PED_MOVE_S + PED_SLEW_S, following)]
    measures, collect, prints = level_lines(falls, levels, tracking=True)

    return POWER_UP_TEMPLATE.read_text().format(
        header=header, sequence=sequence,
        supply=pwl_text([(0.0, 0.0), (POWER_RAMP_S, vdd)]), input=pwl_text(source),
        mid_rail=pwl_text([(0.0, 0.0), (POWER_RAMP_S, mid)]), enable=pwl_text(enable),
        chold=spice_number(CHOLD_F), max_step=spice_number(PED_MAX_STEP_S),
        stop=spice_number(falls[-1] + PED_MOVE_S), powered=spice_number(powered - PED_BEFORE_S),
        count=len(levels), measures="\n".join(measures), collect="\n".join(collect),
        prints="\n".join(prints), mid=level_figure(mid))


def read_power_up(output, levels=POWER_LEVELS, mid=PED_MID):
    """The power-up bench's figures in mV; checks every summary against its levels."""
    bench = "power-up bench"
    try:
        error = read_values(output, POWER_FIGURES)["power_up_error_mv"]
    except SpiceError as problem:
        raise BenchError(f"{bench}: {problem}") from None
    return PowerUp(error, read_tracking(output, levels, bench), read_pedestals(output, levels, mid, bench))


def run_power_up_mux4(corner, header, netlist, folder, recovery_s=OFF_S, levels=POWER_LEVELS, enabled=True):
    """Runs the power-up bench on a netlist in its own folder; returns its PowerUp figures."""
    includes = f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    deck = power_up_deck(corner.vdd, includes, levels, recovery_s=recovery_s, enabled=enabled)
    output = run_ngspice(deck, folder, "power_up_mux4")
    return read_power_up(output, levels)
