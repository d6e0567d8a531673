# ---------------------------------------------------------------------------
# transient.py : a channel's turn-off transient from the tables
# ---------------------------------------------------------------------------
# The driver, booster, timer and dummy booster of one channel after its
# enable falls, with in and out held at the input. Each device's current is
# the tables' channel conductance at 5 mV integrated along the channel and
# scaled to the tables' current at vds_off, and each node's capacitance is
# the gates (Meyer's division of the oxide), overlaps and junctions on it.

import math
from dataclasses import dataclass

import numpy as np

from hydrant import HydrantError
from hydrant.injection import per_finger
from hydrant.schematic import PORTS, RELEASES, blocks, devices

STEP_S   = 1e-12      # within 0.001 mV of 0.5 ps in the pedestal; at 2 ps g and the cascode's node ring at ff_cold
VDS_STEP = 0.02
VSB_AXIS = (0.0, 0.3, 0.6, 0.9, 1.2)
HELD     = ("en", *RELEASES, "vdd", "vss", "in", "out")


class TransientError(HydrantError):
    pass


# ---------------------------------------------------------------------------
# Devices of the channel
# ---------------------------------------------------------------------------

def channel_rows(sizing):
    """(name, transistor, drain, gate, source, bulk) of every device of the channel, flattened.

    A subcell's inner net is named as the extracted netlist names it, with
    the instance's name in front (xbst_t for t of the booster xbst).
    """
    rows = []
    for instance, cell, nets in blocks("channel", sizing):
        ports = dict(zip((port for port, _ in PORTS[cell]), nets))
        for group in devices(sizing, cell):
            for name, transistor, *terminals in group:
                flat = [ports.get(net, f"{instance}_{net}") for net in terminals]
                rows.append((f"{instance}.{name}", transistor, *flat))
    return rows


def channel_nodes(rows):
    """Every net of the rows that the transient moves, in a fixed order."""
    found = []
    for row in rows:
        for net in row[2:]:
            if net not in HELD and net not in found:
                found.append(net)
    return tuple(found)


# ---------------------------------------------------------------------------
# Drain current from the tables
# ---------------------------------------------------------------------------

def current_grid(table, transistor, vds_axis, vsb_axis=VSB_AXIS):
    """Drain current of a transistor as an NMOS reads it, over vsb_axis, the tables' vgs and vds_axis, in A.

    The channel conductance g(vgs - u) at 5 mV, integrated over the channel's
    potential u from 0 to vds (gradual channel, with the source's body bias
    along the whole channel), gives the current of a long channel. The
    tables' current at vds_off (at vsb 0, read at the same overdrive) then
    scales it by a factor that grows geometrically with vds, from 1 at 0 V to
    the ratio of the two at vds_off: the drain lowers the threshold of a
    short channel by an amount that grows with vds, and the carriers'
    velocity saturates.
    """
    vgs = np.asarray(table.vgs, dtype=float)
    potential = np.asarray(vds_axis, dtype=float)
    width = max(transistor.finger_w, float(table.finger_w[0]))
    name, length = transistor.device.name, transistor.l
    measured = table.saturation_current(name, length, width, vgs) * transistor.finger_w / width * transistor.fingers
    long_channel = _integral(table, transistor, vgs, potential, 0.0)
    at_vds_off = np.array([np.interp(table.vds_off, potential, row) for row in long_channel])
    unbiased = _threshold(table, name, length, width, 0.0)

    grids = []
    for vsb in vsb_axis:
        integral = _integral(table, transistor, vgs, potential, vsb)
        shifted = vgs - (_threshold(table, name, length, width, vsb) - unbiased)
        reference = np.interp(shifted, vgs, at_vds_off)
        ratio = np.where(reference > 0, np.interp(shifted, vgs, measured) / np.maximum(reference, 1e-30), 1.0)
        grids.append(integral * ratio[:, None] ** (potential[None, :] / table.vds_off))
    return np.stack(grids)


def _integral(table, transistor, vgs, potential, vsb):
    """The channel conductance at vsb integrated from 0 to each potential, over vgs."""
    local = vgs[:, None] - potential[None, :]
    conductance = per_finger(table, "g_ch", transistor, local, vsb)
    conductance = np.where(local < vgs[0], 0.0, conductance)
    slices = (conductance[:, 1:] + conductance[:, :-1]) / 2 * np.diff(potential)[None, :]
    return np.concatenate((np.zeros((len(vgs), 1)), np.cumsum(slices, axis=1)), axis=1)


def _threshold(table, name, length, width, vsb):
    """The tables' threshold, carried on from the last swept body bias where it lies above the sweep."""
    values = table.thresholds(name, length, width)
    known = np.isfinite(values)
    if not np.any(known):
        raise TransientError(f"{table.path}: {name} at L = {length:g} um has no threshold")
    return float(np.interp(vsb, table.vsb[known], values[known]))


class Currents:
    """Drain currents of a set of devices at once, interpolated in their tables of vsb, vgs and vds."""

    def __init__(self, table, transistors, vdd):
        self.vsb = np.asarray(VSB_AXIS, dtype=float)
        self.vgs = np.asarray(table.vgs, dtype=float)
        self.vds = np.arange(0.0, vdd + 0.3 + VDS_STEP / 2, VDS_STEP)
        self.grids = np.stack([current_grid(table, transistor, self.vds) for transistor in transistors])
        self.sign = np.array([1.0 if transistor.device.polarity == "n" else -1.0 for transistor in transistors])
        self.index = np.arange(len(transistors))

    def __call__(self, vd, vg, vs, vb):
        """Current from drain to source of every device, in A."""
        vd, vg, vs, vb = vd * self.sign, vg * self.sign, vs * self.sign, vb * self.sign
        forward = vd >= vs
        low = np.where(forward, vs, vd)
        vsb = np.clip(low - vb, self.vsb[0], self.vsb[-1])
        vgs = np.clip(vg - low, self.vgs[0], self.vgs[-1])
        vds = np.clip(np.abs(vd - vs), 0.0, self.vds[-1])
        k = np.clip(np.searchsorted(self.vsb, vsb, side="right") - 1, 0, len(self.vsb) - 2)
        i = np.clip(((vgs - self.vgs[0]) / (self.vgs[1] - self.vgs[0])).astype(int), 0, len(self.vgs) - 2)
        j = np.clip((vds / VDS_STEP).astype(int), 0, len(self.vds) - 2)
        tz = (vsb - self.vsb[k]) / (self.vsb[k + 1] - self.vsb[k])
        tx = (vgs - self.vgs[i]) / (self.vgs[1] - self.vgs[0])
        ty = (vds - self.vds[j]) / VDS_STEP
        grid, n = self.grids, self.index
        value = 0.0
        for dz, weight in ((0, 1 - tz), (1, tz)):
            value = value + weight * ((1 - tx) * (1 - ty) * grid[n, k + dz, i, j]
                                      + tx * (1 - ty) * grid[n, k + dz, i + 1, j]
                                      + (1 - tx) * ty * grid[n, k + dz, i, j + 1]
                                      + tx * ty * grid[n, k + dz, i + 1, j + 1])
        return np.where(forward, value, -value) * self.sign


# ---------------------------------------------------------------------------
# Capacitances
# ---------------------------------------------------------------------------

def static_couplings(table, transistor, drain, gate, source, bulk, vdd):
    """(net, net, F) of one device that do not depend on its bias: overlaps, and junctions at half vdd."""
    def value(quantity, vgs, vsb):
        return float(per_finger(table, quantity, transistor, vgs, vsb))

    junction = value("c_j", 0.0, vdd / 2)
    return [(gate, source, value("c_ov_s", 0.0, 0.0)), (gate, drain, value("c_ov_d", 0.0, 0.0)),
            (drain, bulk, junction), (source, bulk, junction)]


def meyer(vov, vds, oxide, depleted):
    """Gate capacitance to the lower diffusion, the upper diffusion and the bulk (Meyer), in F.

    Off, the gate sees the bulk through the depletion layer; in saturation
    two thirds of the oxide to the source; in the linear region the oxide
    shared between source and drain, half each at no drain voltage.
    """
    on = vov > 0
    linear = on & (vds < vov)
    span = np.where(linear, 2 * vov - vds, 1.0)
    to_source = np.where(linear, 2 / 3 * oxide * (1 - ((vov - vds) / span) ** 2), 2 / 3 * oxide)
    to_drain = np.where(linear, 2 / 3 * oxide * (1 - (vov / span) ** 2), 0.0)
    return np.where(on, to_source, 0.0), np.where(on, to_drain, 0.0), np.where(on, 0.0, depleted)


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Transient:
    """Node voltages on a time axis, and the charge that chosen devices carried from drain to source."""
    times: np.ndarray
    voltages: dict
    carried: dict

    def __getitem__(self, net):
        return self.voltages[net]


def simulate(table, rows, times, initial, held, vdd, wiring=None, carried=()):
    """Explicit steps of STEP_S through times, from the voltages initial.

    held maps each net that the transient does not move to its voltage, a
    number or an array on times. wiring maps a net to its wiring capacitance
    to ground (F). carried names devices whose drain-to-source charge is
    summed.
    """
    nodes = channel_nodes(rows)
    missing = [node for node in nodes if node not in initial]
    if missing:
        raise TransientError(f"no initial voltage of {', '.join(missing)}")
    outside = tuple(held)
    nets = nodes + outside
    where = {net: k for k, net in enumerate(nets)}
    unknown = sorted({net for row in rows for net in row[2:] if net not in where})
    if unknown:
        raise TransientError(f"no voltage of {', '.join(unknown)}")
    count = len(nodes)
    transistors = [row[1] for row in rows]
    drain, gate, source, bulk = (np.array([where[row[column]] for row in rows]) for column in (2, 3, 4, 5))
    sign = np.array([1.0 if transistor.device.polarity == "n" else -1.0 for transistor in transistors])

    def per_device(quantity, vgs):
        return np.array([float(per_finger(table, quantity, transistor, vgs, 0.0)) for transistor in transistors])

    oxide, depleted = per_device("cgg", vdd), per_device("cgg", 0.0)
    thresholds = np.array([[_threshold(table, t.device.name, t.l, max(t.finger_w, float(table.finger_w[0])), vsb)
                            for vsb in VSB_AXIS] for t in transistors])

    # the capacitances that do not move, over every net
    fixed = np.zeros((len(nets), len(nets)))
    couplings = [pair for row in rows for pair in static_couplings(table, *row[1:], vdd)]
    couplings += [(net, "vss", farad) for net, farad in (wiring or {}).items() if net in where]
    for first, second, farad in couplings:
        a, b = where[first], where[second]
        fixed[a, a] += farad
        fixed[b, b] += farad
        fixed[a, b] -= farad
        fixed[b, a] -= farad

    currents = Currents(table, transistors, vdd)
    kirchhoff = np.zeros((count, len(rows)))
    for k in range(len(rows)):
        if drain[k] < count:
            kirchhoff[drain[k], k] -= 1.0
        if source[k] < count:
            kirchhoff[source[k], k] += 1.0
    tracked = {name: next(k for k, row in enumerate(rows) if row[0] == name) for name in carried}

    steps = np.arange(0.0, times[-1] + STEP_S / 2, STEP_S)
    driven = np.array([np.interp(steps, times, np.broadcast_to(held[net], np.shape(times)))
                       if np.ndim(held[net]) else np.full(len(steps), float(held[net])) for net in outside])
    record = np.zeros((len(steps), count))
    flows = np.zeros((len(steps), len(rows)))
    volts = np.concatenate((np.array([initial[node] for node in nodes], dtype=float), driven[:, 0]))
    vsb_axis, index = np.asarray(VSB_AXIS), np.arange(len(rows))
    for step in range(len(steps)):
        record[step] = volts[:count]
        if step == len(steps) - 1:
            break
        volts[count:] = driven[:, step]
        vd, vg, vs, vb = volts[drain], volts[gate], volts[source], volts[bulk]
        flow = currents(vd, vg, vs, vb)
        flows[step] = flow

        # the gates' own capacitance at this step's bias
        forward = sign * vd >= sign * vs
        lower, upper = np.where(forward, source, drain), np.where(forward, drain, source)
        low = sign * np.where(forward, vs, vd)
        vsb = np.clip(low - sign * vb, vsb_axis[0], vsb_axis[-1])
        k = np.clip(np.searchsorted(vsb_axis, vsb, side="right") - 1, 0, len(vsb_axis) - 2)
        share = (vsb - vsb_axis[k]) / (vsb_axis[k + 1] - vsb_axis[k])
        vth = thresholds[index, k] * (1 - share) + thresholds[index, k + 1] * share
        to_lower, to_upper, to_bulk = meyer(sign * vg - low - vth, np.abs(vd - vs), oxide, depleted)
        matrix = fixed.copy()
        for other, farad in ((lower, to_lower), (upper, to_upper), (bulk, to_bulk)):
            np.add.at(matrix, (gate, gate), farad)
            np.add.at(matrix, (other, other), farad)
            np.add.at(matrix, (gate, other), -farad)
            np.add.at(matrix, (other, gate), -farad)

        # the nodes' charge balance, with the held nets' edges coupling in
        rates = (driven[:, step + 1] - driven[:, step]) / STEP_S
        drive = kirchhoff @ flow - matrix[:count, count:] @ rates
        volts[:count] += STEP_S * np.linalg.solve(matrix[:count, :count], drive)

    runaway = np.nonzero((record < -vdd) | (record > 3 * vdd))
    if len(runaway[0]):
        raise TransientError(f"{nodes[runaway[1][0]]} ran away at {steps[runaway[0][0]] * 1e9:.3f} ns; "
                             f"the step of {STEP_S * 1e12:g} ps is too long for its node")
    voltages = {node: np.interp(times, steps, record[:, k]) for k, node in enumerate(nodes)}
    charge = {name: float(np.sum(flows[:, k]) * STEP_S) for name, k in tracked.items()}
    return Transient(np.asarray(times), voltages, charge)


# ---------------------------------------------------------------------------
# The channel's turn-off
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Edges:
    """The channel's nets after its enable falls, and the events of the timer and dummy booster."""
    times: np.ndarray
    voltages: dict
    lost: float            # charge that the dummy booster's pull-down took from T and c, C
    joined_s: float        # the join conducts: y under t by the join's threshold
    lifted_s: float        # lift up through half vdd
    released_s: float      # lift down through half vdd
    ended_s: float         # lift under and liftb over 5 % of vdd from their rails once more

    def __getitem__(self, net):
        return self.voltages[net]


PULLDOWN = "xdb.pulldown"


def tracking_state(vin, vdd, boost, cascode):
    """Every net of the channel while it tracks, with CB and CB2 full."""
    on = vin + boost
    return {"xdrv_enb": 0.0, "phi": vdd, "phib": 0.0,
            "g": on, "xbst_t": on, "xbst_x": vin, "xbst_b": vin, "xbst_c": cascode,
            "xtim_early": 0.0, "xtim_slow": vdd, "phidb": 0.0, "phid": vdd, "xtim_ends": vdd,
            "xtim_tail": 0.0, "xtim_nand": 0.0,
            "lift": 0.0, "liftb": vdd,
            "d": 0.0, "xdb_t": vdd, "xdb_y": vdd, "xdb_b": 0.0, "xdb_c": 0.0, "xdb_r": 0.0, "xdb_s": 0.0}


def channel_turn_off(table, sizing, vin, vdd, boost, times, edge_s, cascode, wiring=None):
    """The channel's transient from its enable's fall over edge_s at time 0, with in and out at vin.

    The release inputs stay low, as no other channel drives out.
    """
    rows = channel_rows(sizing)
    enable = vdd * np.clip(1 - np.asarray(times) / edge_s, 0.0, 1.0)
    held = {"en": enable, **{net: 0.0 for net in RELEASES}, "vdd": vdd, "vss": 0.0, "in": vin, "out": vin}
    dummies = sizing.switch.dummies
    run = simulate(table, rows, times, tracking_state(vin, vdd, boost, cascode), held, vdd, wiring,
                   (PULLDOWN,) if dummies else ())
    if not dummies:
        return Edges(run.times, run.voltages, 0.0, math.inf, math.inf, math.inf, math.inf)
    return Edges(run.times, run.voltages, run.carried[PULLDOWN], *_events(run, table, sizing, vdd))


def _join_threshold(table, sizing):
    join = sizing.dummy_booster["join"]
    return _threshold(table, join.device.name, join.l, max(join.finger_w, float(table.finger_w[0])), 0.0)


def _events(run, table, sizing, vdd):
    times = run.times

    def first(mask, what):
        found = np.nonzero(mask)[0]
        if len(found) == 0:
            raise TransientError(f"{what} does not happen within {times[-1] * 1e9:g} ns")
        return found[0]

    joined = first(run["xdb_y"] < run["xdb_t"] - _join_threshold(table, sizing), "the join")
    lifted = first(run["lift"] > vdd / 2, "the lift")

    # the lift may last past the end of times, and the release then comes after it
    falling = np.nonzero(run["lift"][lifted:] < vdd / 2)[0]
    if len(falling) == 0:
        return float(times[joined]), float(times[lifted]), math.inf, math.inf
    released = lifted + falling[0]
    settled = np.nonzero((run["lift"][released:] < 0.05 * vdd) & (run["liftb"][released:] > 0.95 * vdd))[0]
    ended = float(times[released + settled[0]]) if len(settled) else math.inf
    return float(times[joined]), float(times[lifted]), float(times[released]), ended
