# ---------------------------------------------------------------------------
# booster.py : boosted gate voltage from charge conservation
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from hydrant import HydrantError
from hydrant.extracted import ExtractedError, capacitors

SOLVE_STEPS = 60

# The cascode's source settles where its subthreshold current meets the
# pull-down's leakage, about two thirds of vdd; only its junction and overlap
# charge depend on it.
CASCODE_SOURCE = 2 / 3


class BoosterError(HydrantError):
    pass


@dataclass(frozen=True)
class Parasitics:
    """Ground-referred capacitance of the top plate t and of the gate g, in F."""
    top: float
    gate: float
    source: str = "none"


# ---------------------------------------------------------------------------
# Charges from the tables
# ---------------------------------------------------------------------------

def _lookup(table, quantity, transistor, vgs, vsb):
    """A quantity of every finger, with gate voltage and finger width brought into the tables.

    Below the swept gate voltage the value is carried on linearly with the
    gate capacitance at the edge of the sweep, because an off MN sees its
    source up to 1.2 V above its gate and the tables stop at -0.4 V. A finger
    narrower than the tables is scaled from the narrowest one by width.
    """
    lowest, narrowest = float(table.vgs[0]), float(table.finger_w[0])
    device, l = transistor.device.name, transistor.l
    width = max(transistor.finger_w, narrowest)
    value = float(table.value(quantity, device, l, width, vsb=vsb, vgs=max(vgs, lowest)))
    if vgs < lowest and quantity == "q_g":
        value += float(table.value("cgg", device, l, width, vsb=vsb, vgs=lowest)) * (vgs - lowest)
    return value * transistor.finger_w / width * transistor.fingers


def gate_charge(table, transistor, vgs, vsb):
    """Gate charge of a transistor, in C, read as an NMOS would read it."""
    return _lookup(table, "q_g", transistor, vgs, vsb)


def channel_charge(table, transistor, vgs, vsb):
    """Charge of the source and drain terminals together, in C, read as an NMOS would read it."""
    return _lookup(table, "q_ch", transistor, vgs, vsb)


# ---------------------------------------------------------------------------
# Charge conservation
# ---------------------------------------------------------------------------

def overlap(table, transistor, side):
    """Gate overlap capacitance of one side ("s" or "d") of every finger, in F."""
    return _lookup(table, f"c_ov_{side}", transistor, 0.0, 0.0)


def junction_charge(table, transistor, reverse):
    """Charge of one diffusion's junction at a reverse bias, in C, from its capacitance halfway there."""
    reverse = max(reverse, 0.0)
    middle = min(reverse / 2, float(table.vsb[-1]))
    return _lookup(table, "c_j", transistor, 0.0, middle) * reverse


def node_charge(table, sizing, state, parasitics):
    """Charge held on the boosted node (t and g) and on the cascode's source node c.

    state gives the voltages of t, g, b, x, c, the input, vdd and phib. The
    tables hold a PMOS as an NMOS would read, so a PMOS channel adds its
    mirrored gate charge to the node of its source, drain and well.
    """
    booster, mn = sizing.booster, sizing.switch.mn
    t, g, b, x, c, vin = (state[name] for name in ("t", "g", "b", "x", "c", "in"))
    vdd, phib = state["vdd"], state["phib"]
    cb, bottom = booster["cb"], booster["bottom_switch"]
    top, cascode, pulldown = booster["top_switch"], booster["cascode"], booster["pulldown"]

    # gates on the node, with their overlaps onto diffusion off the node
    charge = gate_charge(table, cb, t - b, b)
    charge += gate_charge(table, mn, g - vin, vin) + (overlap(table, mn, "s") + overlap(table, mn, "d")) * (g - vin)
    low = min(b, vin)
    charge += gate_charge(table, bottom, g - low, low)
    charge += overlap(table, bottom, "s") * (g - vin) + overlap(table, bottom, "d") * (g - b)
    keep = booster["gate_keep"]
    low = min(b, x)
    charge += gate_charge(table, keep, g - low, low)
    charge += overlap(table, keep, "s") * (g - b) + overlap(table, keep, "d") * (g - x)

    # top switch: channel, well and both diffusions on the node, gate on x
    vsg = min(max(t - x, 0.0), float(table.vgs[-1]))
    charge += gate_charge(table, top, vsg, 0.0) + (overlap(table, top, "s") + overlap(table, top, "d")) * (t - x)

    # small PMOS gates on g, channels shared with their other diffusion,
    # whose junction to the t well is on the node too
    for role, other in (("top_charge", vdd), ("gate_hold", x)):
        device = booster[role]
        drive = min(max(t - g, 0.0), float(table.vgs[-1]))
        charge -= gate_charge(table, device, drive, 0.0) / 2
        charge += overlap(table, device, "d") * (g - other)
        charge += junction_charge(table, device, t - other)

    # cascode and pull-down: channels, overlaps and junctions on g and c
    if g - c < 0.05:
        charge += channel_charge(table, cascode, vdd - c, c)
    charge += overlap(table, cascode, "d") * (g - vdd) + overlap(table, cascode, "s") * (c - vdd)
    charge += junction_charge(table, cascode, g) + junction_charge(table, cascode, c)
    if c < 0.05 and phib > 0:
        charge += channel_charge(table, pulldown, phib, 0.0) / 2
    charge += overlap(table, pulldown, "d") * (c - phib) + junction_charge(table, pulldown, c)

    # wiring
    charge += parasitics.top * t + parasitics.gate * g
    return charge


def booster_vgs(table, sizing, vin, vdd, parasitics):
    """MN's gate-source voltage once the booster has turned the channel on at input vin.

    While the channel is off CB holds vdd (t at vdd, b at 0), g and c are at 0
    and x at vdd. At turn-on t joins g, b joins the input, the gate keep holds
    x on the bottom plate, and c rises to where the cascode leaves it
    (CASCODE_SOURCE). Charge that flows while the switches change over is not
    counted.
    """
    before = {"t": vdd, "g": 0.0, "b": 0.0, "x": vdd, "c": 0.0, "in": vin, "vdd": vdd, "phib": vdd}
    held = node_charge(table, sizing, before, parasitics)

    def excess(vgs):
        node = vin + vgs
        after = {"t": node, "g": node, "b": vin, "x": vin, "c": CASCODE_SOURCE * vdd, "in": vin, "vdd": vdd,
                 "phib": 0.0}
        return node_charge(table, sizing, after, parasitics) - held

    # the node's charge rises with its voltage, so bisection finds the one root
    low, high = 0.2, vdd
    return rising_root(excess, low, high, lambda: BoosterError(
        f"no boosted gate voltage between {low:g} and {high:g} V at input {vin:g} V"))


def rising_root(excess, low, high, failure):
    """The root of a function that rises with its argument, by bisection.

    failure() gives the error to raise when the root is not between low and high.
    """
    if excess(low) > 0 or excess(high) < 0:
        raise failure()
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ---------------------------------------------------------------------------
# Parasitics from an extracted netlist
# ---------------------------------------------------------------------------

def extracted_parasitics(path, prefix=""):
    """Wiring capacitance of the nets prefix+'xbst_t' and prefix+'g' of an extracted netlist.

    A capacitor between the two nets joins them after turn-on and is left out.
    """
    try:
        found = capacitors(path)
    except ExtractedError as error:
        raise BoosterError(str(error)) from None
    top, gate = f"{prefix}xbst_t", f"{prefix}g"
    totals = {top: 0.0, gate: 0.0}
    seen = set()
    for a, b, farad in found:
        for net, other in ((a, b), (b, a)):
            if net in totals and other not in totals:
                totals[net] += farad
                seen.add(net)
    missing = sorted(set(totals) - seen)
    if missing:
        raise BoosterError(f"{path}: no capacitance on {', '.join(missing)}; is the prefix '{prefix}' right?")
    return Parasitics(totals[top], totals[gate], f"extracted in {path}")
