# ---------------------------------------------------------------------------
# dummy_booster.py : boosted gate of the dummy DN (form S) from charge conservation
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from hydrant import HydrantError
from hydrant.booster import (CASCODE_SOURCE, Parasitics, booster_vgs, channel_charge, gate_charge,
                             junction_charge, overlap, rising_root)
from hydrant.extracted import ExtractedError, capacitors
from hydrant.injection import left_on_node, per_finger
from hydrant.schematic import RELEASES, dummy_booster_devices, switch_devices
from hydrant.transient import channel_turn_off

STEP_S            = 2e-12      # the time step of d's waveform
ALPHA             = 0.5        # the bottom switch's share of its released channel charge that goes to b
RELAX_STEPS       = 400
DRIFT_MARKS       = 20
EDGE_LEAD_S       = 1e-9       # the kick's integration starts this long before the lift's fall
BOLTZMANN_V_PER_K = 8.617333e-5

# The dummy booster's floating nodes. T is CB2's top plate t joined to d, B its
# bottom plate b with the join's gate y, which the gate release and gate keep
# hold on b once the channel is off. c is the node between the cascode and the
# pull-down, charged from d through the cascode.
TOP    = ("t", "d")
BOTTOM = ("b", "y")

# the dummy booster's inner nets, as the channel's transient and extracted netlist name them
INNER = {"t": "xdb_t", "b": "xdb_b", "y": "xdb_y", "c": "xdb_c", "r": "xdb_r", "s": "xdb_s"}


class DummyBoosterError(HydrantError):
    pass


# ---------------------------------------------------------------------------
# Charges of one transistor
# ---------------------------------------------------------------------------

def terminal_charges(table, transistor, polarity, vd, vg, vs, vb):
    """Charge on each terminal of a transistor, in C, as {"d", "g", "s", "b"}.

    The tables hold each device at a drain-source voltage of 5 mV, so the
    lower diffusion (the higher for a PMOS) is taken as the source and the
    channel charge is split evenly between the diffusions. A PMOS is read
    with its voltages mirrored and its charges negated. The charges hold the
    intrinsic device, the overlaps and the two diffusions' junctions.
    """
    if polarity == "p":
        mirrored = terminal_charges(table, transistor, "n", -vd, -vg, -vs, -vb)
        return {terminal: -charge for terminal, charge in mirrored.items()}
    source = min(vd, vs)
    vgs = vg - source
    vsb = min(max(source - vb, 0.0), float(table.vsb[-1]))
    top = float(table.vgs[-1])
    q_gate = gate_charge(table, transistor, min(vgs, top), vsb)
    q_channel = channel_charge(table, transistor, min(vgs, top), vsb)
    c_s, c_d = overlap(table, transistor, "s"), overlap(table, transistor, "d")
    j_s, j_d = junction_charge(table, transistor, vs - vb), junction_charge(table, transistor, vd - vb)
    return {
        "g": q_gate + c_s * (vg - vs) + c_d * (vg - vd),
        "d": q_channel / 2 - c_d * (vg - vd) + j_d,
        "s": q_channel / 2 - c_s * (vg - vs) + j_s,
        "b": -q_gate - q_channel - j_s - j_d,
    }


# ---------------------------------------------------------------------------
# Wiring of the floating nodes from an extracted netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Wiring:
    """Capacitors that touch the dummy booster's nets, as (net, net, F) with channel-level net names.

    A net outside the channel (another channel's, or one the model does not
    name) is given as None and held still through the turn-off.
    """
    capacitors: tuple = ()
    source: str = "none"


NO_WIRING = Wiring((), "schematic, no wiring")


def node_net(name):
    """The charge model's name of a channel's net (t for xdb_t), or the name itself."""
    for net, extracted in INNER.items():
        if name == extracted:
            return net
    return name


# the nets whose charge the model keeps
FLOATING = TOP + BOTTOM + ("c",)


def extracted_wiring(path, prefix="", ports=None):
    """The capacitors of an extracted netlist that touch a channel's T, B or c, as Wiring.

    The channel's nets are prefix followed by their name in the channel, and
    ports maps the nets outside it that the channel's ports are (in0 for in)
    to their names in the channel.
    """
    outside = {"out": "out", "vdd": "vdd", "vss": "vss", **(ports or {})}

    def name(net):
        if net in outside:
            return outside[net]
        if net.startswith(prefix):
            return node_net(net[len(prefix):])
        return None

    try:
        found = capacitors(path)
    except ExtractedError as error:
        raise DummyBoosterError(str(error)) from None
    touching, seen = [], set()
    for first, second, farad in found:
        a, b = name(first), name(second)
        if a == b:
            continue
        if a in FLOATING or b in FLOATING:
            touching.append((a, b, farad))
            seen.update({a, b} & set(FLOATING))
    missing = [net for net in ("d", "t", "b") if net not in seen]
    if missing:
        raise DummyBoosterError(f"{path}: no capacitance on "
                                f"{', '.join(prefix + INNER.get(net, net) for net in missing)}; "
                                f"is the prefix '{prefix}' right?")
    return Wiring(tuple(touching), f"extracted in {path}")


# ---------------------------------------------------------------------------
# Charges of the floating nodes
# ---------------------------------------------------------------------------

def devices_on(sizing):
    """(name, transistor, polarity, drain, gate, source, bulk) of every device with a terminal on T, B or c."""
    rows = [row for group in dummy_booster_devices(sizing.dummy_booster) for row in group]
    rows += [row for group in switch_devices(sizing.switch) for row in group if row[3] == "d"]
    return [(name, transistor, transistor.device.polarity, *nets) for name, transistor, *nets in rows]


def node_charge(table, sizing, state, nets, wiring=NO_WIRING):
    """Charge held on a set of nets of the dummy booster, in C, at the voltages of state.

    state gives the voltage of every net of the channel that a device of the
    dummy booster or DN touches; a net missing from state is an error.
    """
    total = 0.0
    for _, transistor, polarity, *terminals in devices_on(sizing):
        if not any(net in nets for net in terminals):
            continue
        try:
            voltages = [state[net] if net != "vss" else 0.0 for net in terminals]
        except KeyError as error:
            raise DummyBoosterError(f"no voltage of net {error} in the state") from None
        charges = terminal_charges(table, transistor, polarity, *voltages)
        total += sum(charges[terminal] for terminal, net in zip("dgsb", terminals) if net in nets)
    for first, second, farad in wiring.capacitors:
        for net, other in ((first, second), (second, first)):
            if net in nets and other not in nets:
                held = 0.0 if other is None else state.get(other, 0.0)
                total += farad * (state[net] - held)
    return total


# no other channel drives out through the turn-off
RELEASED_LOW = {net: 0.0 for net in RELEASES}


def off_state(vin, vdd, others=None):
    """The channel tracking: CB2 full (t at vdd, b at 0), d and c pulled to 0, the join off with y at vdd.

    others gives the voltages of the channel's other nets, which only the
    wiring reads.
    """
    return {**(others or {}), "t": vdd, "d": 0.0, "b": 0.0, "y": vdd, "c": 0.0, "in": vin, "out": vin,
            "vdd": vdd, "phid": vdd, "phidb": 0.0, "lift": 0.0, "liftb": vdd, "guard": vdd, "r": 0.0, "s": 0.0,
            **RELEASED_LOW}


def held_state(vin, vdd, top, bottom=None, lift=True, cascode=None, others=None):
    """The channel held: t joined to d at top, b and y at bottom (in while lifted), c at cascode.

    c is where the cascode leaves it (CASCODE_SOURCE of vdd) unless given.
    """
    bottom = vin if bottom is None else bottom
    cascode = CASCODE_SOURCE * vdd if cascode is None else cascode
    return {**(others or {}), "t": top, "d": top, "b": bottom, "y": bottom, "c": cascode, "in": vin, "out": vin,
            "vdd": vdd, "phid": 0.0, "phidb": vdd, "lift": vdd if lift else 0.0, "liftb": 0.0 if lift else vdd,
            "guard": 0.0 if lift else vdd, "r": bottom, "s": 0.0, **RELEASED_LOW}


# T and c: the cascode charges c from d once d rises, so their charge together is kept
CONSERVED = TOP + ("c",)


def lift_level(table, sizing, vin, vdd, wiring=NO_WIRING, lost=0.0, cascode=None, before=None, after=None):
    """Voltage of d while the lift holds b on the input, from the charge of T and c.

    lost is charge (C) that leaves T through the pull-down before phid has
    fallen; the rest of CB2's charge is shared with every capacitance on T.
    before and after give the channel's other nets for the wiring.
    """
    held = node_charge(table, sizing, off_state(vin, vdd, before), CONSERVED, wiring) - lost
    return top_level(table, sizing, vin, vdd, held, vin, True, wiring, cascode, after)


def top_level(table, sizing, vin, vdd, held, bottom, lift=False, wiring=NO_WIRING, cascode=None, others=None):
    """d where T and c hold the charge held with b at bottom."""
    def excess(level):
        state = held_state(vin, vdd, level, bottom, lift, cascode, others)
        return node_charge(table, sizing, state, CONSERVED, wiring) - held

    return _bisect(excess, bottom, bottom + 2 * vdd, f"d with b at {bottom:g} V")


def _bisect(excess, low, high, what):
    return rising_root(excess, low, high,
                       lambda: DummyBoosterError(f"no level of {what} between {low:g} and {high:g} V"))


def bottom_capacitance(table, sizing, vin, vdd, held, wiring=NO_WIRING, cascode=None, others=None, step=0.01):
    """Capacitance of B with T floating at charge held, in F, and the share of a move of b that d follows.

    Both are taken about b at the input with the lift released.
    """
    tops, charges = [], []
    for bottom in (vin - step, vin + step):
        level = top_level(table, sizing, vin, vdd, held, bottom, False, wiring, cascode, others)
        tops.append(level)
        state = held_state(vin, vdd, level, bottom, False, cascode, others)
        charges.append(node_charge(table, sizing, state, BOTTOM, wiring))
    return (charges[1] - charges[0]) / (2 * step), (tops[1] - tops[0]) / (2 * step)


# ---------------------------------------------------------------------------
# Release of the lift, and b's drift back to the input
# ---------------------------------------------------------------------------

def bottom_switch(table, sizing, vin, vdd, lift, liftb):
    """Channel charge (as an NMOS reads it) and conductance of the pass gate's two devices along lift and liftb."""
    dummy = sizing.dummy_booster
    low, high = dummy["bottom_n"], dummy["bottom_p"]
    return {
        "n": (per_finger(table, "q_ch", low, lift - vin, vin), per_finger(table, "g_ch", low, lift - vin, vin)),
        "p": (per_finger(table, "q_ch", high, vin - liftb, vdd - vin),
              per_finger(table, "g_ch", high, vin - liftb, vdd - vin)),
    }


def release_charge(table, sizing, vin, vdd, times, lift, liftb, capacitance, alpha=ALPHA):
    """Charge that the bottom pass gate leaves on B as lift falls and liftb rises, in C.

    Each device puts a share alpha of its channel charge and the charge of
    its overlap onto b, and b relaxes to the input through the pass gate's
    conductance at no drain voltage while it still conducts. times should
    end once the edges have ended, as the drift of b after them is not
    linear in its distance from the input (see drift).
    """
    dummy = sizing.dummy_booster
    switch = bottom_switch(table, sizing, vin, vdd, lift, liftb)
    (q_n, g_n), (q_p, g_p) = switch["n"], switch["p"]
    current = (-alpha * np.gradient(q_n, times) + alpha * np.gradient(q_p, times)
               + overlap(table, dummy["bottom_n"], "d") * np.gradient(lift, times)
               + overlap(table, dummy["bottom_p"], "d") * np.gradient(liftb, times))
    return left_on_node(times, current, g_n + g_p, capacitance)


def subthreshold_conductance(table, transistor, vgs, vsb):
    """Channel conductance at no drain voltage, carried on exponentially below the swept gate voltage."""
    lowest, step = float(table.vgs[0]), float(table.vgs[1] - table.vgs[0])
    if vgs >= lowest:
        return float(per_finger(table, "g_ch", transistor, vgs, vsb))
    edge = float(per_finger(table, "g_ch", transistor, lowest, vsb))
    above = float(per_finger(table, "g_ch", transistor, lowest + step, vsb))
    if edge <= 0 or above <= edge:
        return max(edge, 0.0)
    return edge * (above / edge) ** ((vgs - lowest) / step)


def leakage(table, sizing, vin, vdd, bottom):
    """Current from b to the input through the off pass gate (lift at 0, liftb at vdd), in A.

    Each device is in subthreshold, where the current is its conductance at
    no drain voltage times the thermal voltage times 1 - exp(-vds/vT), with
    the source at the lower diffusion of the NMOS and the higher of the PMOS.
    """
    dummy = sizing.dummy_booster
    thermal = BOLTZMANN_V_PER_K * (table.temp + 273.15)
    low, high = min(bottom, vin), max(bottom, vin)
    n = subthreshold_conductance(table, dummy["bottom_n"], -low, low)
    p = subthreshold_conductance(table, dummy["bottom_p"], high - vdd, vdd - high)
    magnitude = (n + p) * thermal * (1 - np.exp(-(high - low) / thermal))
    return magnitude if bottom > vin else -magnitude


def drift(table, sizing, vin, vdd, bottom, capacitance, duration, steps=RELAX_STEPS):
    """b after it has leaked towards the input for duration seconds through the off pass gate."""
    if duration <= 0:
        return bottom
    step = duration / steps
    for _ in range(steps):
        # the current falls as b nears the input, so a step never crosses it
        change = -leakage(table, sizing, vin, vdd, bottom) * step / capacitance
        if abs(change) > abs(bottom - vin):
            return vin
        bottom += change
    return bottom


# ---------------------------------------------------------------------------
# DN's gate through the turn-off
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DummyGate:
    """DN's gate d through the turn-off, and the levels that set it."""
    times: np.ndarray
    d: np.ndarray
    b: np.ndarray
    lift_v: float          # d while the lift holds b on the input
    released_v: float      # d once the pass gate has let b go, with its kick
    held_v: float          # d at the end of times, after b's drift
    bottom_v: float        # b at the end of times
    lost_c: float          # charge that the pull-down took from T, C
    kick_v: float          # b's kick at the release
    joined_s: float
    released_s: float


def dummy_gate(table, sizing, vin, vdd, edges, wiring=NO_WIRING):
    """DN's gate through the turn-off at input vin, on the time axis of edges (hydrant.transient).

    d is the channel's transient until the lift rises, then the level that
    CB2's charge less the pull-down's loss gives with b on the input, then,
    from the lift's release, that level moved by the pass gate's kick on b
    and by b's drift back towards the input.
    """
    times = edges.times
    cascode = float(edges["xdb_c"][-1])
    before = {net: float(wave[0]) for net, wave in edges.voltages.items()}
    after = {net: float(wave[-1]) for net, wave in edges.voltages.items()}
    before["en"], after["en"] = vdd, 0.0
    lifted = lift_level(table, sizing, vin, vdd, wiring, edges.lost, cascode, before, after)
    held = node_charge(table, sizing, held_state(vin, vdd, lifted, cascode=cascode, others=after), CONSERVED,
                       wiring)
    capacitance, share = bottom_capacitance(table, sizing, vin, vdd, held, wiring, cascode, after)

    d = np.where(times < edges.lifted_s, edges["d"], lifted)
    b = np.where(times < edges.lifted_s, edges["xdb_b"], vin)
    if edges.ended_s >= times[-1]:
        # the pass gate still holds b on the input, or is letting it go, at the end of times
        return DummyGate(times, d, b, lifted, lifted, lifted, vin, edges.lost, 0.0, edges.joined_s,
                         edges.released_s)

    # the kick, from the lift's fall until both edges have ended
    ended = edges.ended_s
    edge = (times >= edges.released_s - EDGE_LEAD_S) & (times <= ended)
    kick = release_charge(table, sizing, vin, vdd, times[edge], edges["lift"][edge], edges["liftb"][edge],
                          capacitance) / capacitance
    released = top_level(table, sizing, vin, vdd, held, vin + kick, False, wiring, cascode, after)

    # the drift, on a coarse grid of its own
    later = times > ended
    marks = np.linspace(ended, times[-1], DRIFT_MARKS)
    bottoms = [vin + kick]
    for start, stop in zip(marks, marks[1:]):
        bottoms.append(drift(table, sizing, vin, vdd, bottoms[-1], capacitance, stop - start,
                             RELAX_STEPS // DRIFT_MARKS + 1))
    bottom = np.interp(times[later], marks, bottoms)
    b[later] = bottom
    d[later] = released + share * (bottom - vin - kick)
    d[(times >= edges.released_s) & ~later] = released
    return DummyGate(times, d, b, lifted, released, float(d[-1]), float(bottoms[-1]), edges.lost, kick,
                     edges.joined_s, edges.released_s)


def d_hold(table, sizing, vin, vdd, window_s, edge_s, parasitics=None, net_wiring=None, wiring=NO_WIRING):
    """DN's gate window_s after the enable starts to fall over edge_s, at input vin.

    The booster's Vgs (hydrant.booster) sets the channel's state before the
    turn-off. parasitics is the wiring of the booster's nodes (none if
    None), net_wiring that of every net of the channel for its transient and
    wiring that of the dummy booster's nodes. Returns the DummyGate.
    """
    parasitics = parasitics or Parasitics(0.0, 0.0)
    boost = booster_vgs(table, sizing, vin, vdd, parasitics)
    times = np.arange(0.0, window_s + STEP_S / 2, STEP_S)
    edges = channel_turn_off(table, sizing, vin, vdd, boost, times, edge_s, CASCODE_SOURCE * vdd, net_wiring)
    return dummy_gate(table, sizing, vin, vdd, edges, wiring)

