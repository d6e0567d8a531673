# ---------------------------------------------------------------------------
# model.py : Ron prediction of the switch core from the tables
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hydrant import HydrantError
from hydrant.extracted import net_name
from hydrant.layout import tech

# per licon on diffusion, from the kit's Magic extraction rules
CONTACT_OHM = {"n": 185.0, "p": 585.0}
DRIVES = ("plain", "boosted")
PORTS = ("in", "out")


class ModelError(HydrantError):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    polarity: str
    l: float
    finger_w: float
    gate: str
    a: str
    b: str


@dataclass
class Network:
    """Fingers and wiring between the ports in and out."""
    source: str
    fingers: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Networks
# ---------------------------------------------------------------------------

def strip_contacts(finger_w):
    """Licons in one source or drain strip of the fet primitive."""
    return len(tech.cut_array(0, tech.nm(finger_w), tech.LICON, tech.LICON_SPACE, tech.LICON_DIFF_ENC))


def drawn_network(switch):
    """The switch core as drawn by the fet primitive, before extraction.

    Even strips join in and odd strips join out, each through its contacts in
    parallel. Dummies join out to out and carry no current between the ports.
    """
    network = Network("drawn from the sizing")
    for main, gate in ((switch.mn, "g"), (switch.mp, "phib")):
        polarity = main.device.polarity
        strip_ohm = CONTACT_OHM[polarity] / strip_contacts(main.finger_w)
        for strip in range(main.fingers + 1):
            node = f"{main.role}.{strip}"
            network.resistors.append((node, "in" if strip % 2 == 0 else "out", strip_ohm))
        for finger in range(main.fingers):
            network.fingers.append(Finger(f"{main.role}.f{finger}", main.device.name, polarity, main.l,
                                          main.finger_w, gate, f"{main.role}.{finger}", f"{main.role}.{finger + 1}"))
    return network


DEVICE_LINE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.IGNORECASE)
RESISTOR_LINE = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def extracted_network(path, ports=PORTS, block=False):
    """The fingers between two ports as extracted, with Magic's wire resistance to them.

    ports names the input and output nets. For the switch core every device
    must join them or be a dummy on one of them; in a block (block=True) the
    devices of the other channels and circuits are passed over.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ModelError(f"{path}: no extracted netlist (run signoff extract)") from None
    network = Network(f"extracted in {path}")
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped[0] in "*.":
            continue
        device = DEVICE_LINE.match(stripped)
        resistor = RESISTOR_LINE.match(stripped)
        if device:
            drain, gate, source, _, model, rest = device.groups()
            params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", rest))
            if "w" not in params or "l" not in params:
                raise ModelError(f"{path}: device without w or l: {stripped}")
            nets = {net_name(drain), net_name(source)}
            if nets != set(ports):
                if block or len(nets) == 1 and nets <= set(ports):
                    continue
                raise ModelError(f"{path}: device between {sorted(nets)} is not part of the switch core")
            polarity = "n" if model.startswith("nfet") else "p"
            network.fingers.append(Finger(stripped.split()[0], model, polarity, float(params["l"]),
                                          float(params["w"]), net_name(gate), drain, source))
        elif resistor:
            a, b, ohm = resistor.groups()
            if net_name(a) in ports:
                network.resistors.append((_port_node(a, ports), _port_node(b, ports), float(ohm)))
        elif stripped.upper().startswith(("X", "R", "C")):
            if not stripped.upper().startswith("C"):
                raise ModelError(f"{path}: line not understood: {stripped}")
        else:
            raise ModelError(f"{path}: line not understood: {stripped}")
    if not network.fingers:
        raise ModelError(f"{path}: no device joins {ports[0]} to {ports[1]}")
    network.fingers = [Finger(f.name, f.device, f.polarity, f.l, f.finger_w, f.gate,
                              _port_node(f.a, ports), _port_node(f.b, ports)) for f in network.fingers]
    return network


def _port_node(node, ports):
    """A port's own net renamed to in or out, so that the solution always runs from in to out."""
    if node == ports[0]:
        return "in"
    if node == ports[1]:
        return "out"
    return node


# ---------------------------------------------------------------------------
# Bias and solution
# ---------------------------------------------------------------------------

def gate_voltage(gate, vin, vdd, drive, boost=None):
    """Gate voltages with the channel on: g from the drive, phib low.

    boost, where given, is the booster's gate-source voltage in place of an
    ideal vdd. A gate net of a block (xch0_g) is read by its last part.
    """
    if drive not in DRIVES:
        raise ModelError(f"unknown drive '{drive}' (known: {', '.join(DRIVES)})")
    role = gate.rsplit("_", 1)[-1]
    if role == "g":
        if drive == "plain":
            return vdd
        return vin + (vdd if boost is None else boost)
    if role == "phib":
        return 0.0
    raise ModelError(f"a finger between in and out has its gate on '{gate}', not g or phib")


def finger_conductance(table, finger, vin, vdd, drive, boost=None, channel=None):
    """Channel conductance of one finger with its channel at vin (or at channel), bulk on its rail.

    The gate follows vin, so a channel taken off vin by a drop across the
    switch changes the gate drive.
    """
    vg = gate_voltage(finger.gate, vin, vdd, drive, boost)
    level = vin if channel is None else channel
    if finger.polarity == "n":
        vgs, vsb = vg - level, level
    else:
        vgs, vsb = level - vg, vdd - level
    return float(table.value("g_ch", finger.device, finger.l, finger.finger_w, vsb=vsb, vgs=vgs))


def resistance(branches, a="in", b="out"):
    """Resistance between two nodes of a network of (node, node, ohm) branches."""
    for x, y, ohm in branches:
        if not ohm > 0 or not np.isfinite(ohm):
            raise ModelError(f"branch {x} to {y} has {ohm} ohm")
    nodes = {node for x, y, _ in branches for node in (x, y)}
    if a not in nodes or b not in nodes:
        raise ModelError(f"the network does not reach both {a} and {b}")

    # keep the part joined to a, so that the matrix is not singular
    joined, frontier = {a}, [a]
    while frontier:
        node = frontier.pop()
        for x, y, _ in branches:
            far = y if x == node else x if y == node else None
            if far is not None and far not in joined:
                joined.add(far)
                frontier.append(far)
    if b not in joined:
        raise ModelError(f"{a} and {b} are not joined by the network")

    index = {node: row for row, node in enumerate(sorted(joined - {b}))}
    matrix = np.zeros((len(index), len(index)))
    for x, y, ohm in branches:
        if x not in joined:
            continue
        for near, far in ((x, y), (y, x)):
            if near in index:
                matrix[index[near], index[near]] += 1.0 / ohm
                if far in index:
                    matrix[index[near], index[far]] -= 1.0 / ohm
    current = np.zeros(len(index))
    current[index[a]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[a]])


def ron_points(table, network, vins, vdd, drive="boosted", boosts=None, load=None):
    """Ron between in and out at each input level, with the booster's gate-source voltage if given.

    With load (ohm) the Ron is that of the load-resistor bench: a load to vss
    from half the supply up and to vdd below it, and the channel taken halfway
    along the drop that the load current makes across the switch.
    """
    vins = np.atleast_1d(np.asarray(vins, dtype=float))
    if boosts is not None and len(boosts) != len(vins):
        raise ModelError(f"{len(boosts)} boosted gate voltages for {len(vins)} input levels")
    if load is not None and not load > 0:
        raise ModelError(f"a bench load of {load} ohm")
    values = []
    for index, vin in enumerate(vins):
        boost = None if boosts is None else boosts[index]
        ron = _ron_at(table, network, vin, vdd, drive, boost, vin)
        if load is not None:
            for _ in range(LOAD_STEPS):
                if vin >= vdd / 2:
                    channel = vin - vin * ron / (load + ron) / 2
                else:
                    channel = vin + (vdd - vin) * ron / (load + ron) / 2
                ron = _ron_at(table, network, vin, vdd, drive, boost, channel)
        values.append(ron)
    return np.array(values)


LOAD_STEPS = 4


def _ron_at(table, network, vin, vdd, drive, boost, channel):
    branches = list(network.resistors)
    for finger in network.fingers:
        conductance = finger_conductance(table, finger, vin, vdd, drive, boost, channel)
        branches.append((finger.a, finger.b, 1.0 / conductance))
    return resistance(branches)


def ron_summary(vins, rons):
    """Worst Ron, its input level, and the peak over the lower end value."""
    vins, rons = np.asarray(vins, dtype=float), np.asarray(rons, dtype=float)
    if len(vins) != len(rons) or len(vins) < 2:
        raise ModelError("a Ron curve needs matching input levels, at least two")
    order = np.argsort(vins)
    vins, rons = vins[order], rons[order]
    peak = int(np.argmax(rons))
    return {"ron_max_ohm": float(rons[peak]), "vin_at_max": float(vins[peak]),
            "ron_ratio": float(rons[peak] / min(rons[0], rons[-1]))}


def worst_corner(figures, greater_is_worse=True):
    """The corner of the worst figure, from a dict of corner to figure."""
    if not figures:
        raise ModelError("no corners to choose the worst from")
    pick = max if greater_is_worse else min
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]


# ---------------------------------------------------------------------------
# Entry for characterisation
# ---------------------------------------------------------------------------

LUT_DIR = "build/lut"
BENCH_LOAD_OHM = 10e3
EXTRACTED = "build/extracted/switch.spice"


def predict_switch_ron(corner, vins, lut_dir=LUT_DIR, netlist=EXTRACTED):
    """Boosted-drive Ron of the extracted switch core at a corner of the specification."""
    from hydrant.lut import Table
    table = Table(Path(lut_dir) / f"{corner.name}.npz")
    return ron_points(table, extracted_network(netlist), vins, corner.vdd, "boosted", load=BENCH_LOAD_OHM)
