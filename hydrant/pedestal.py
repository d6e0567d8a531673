# ---------------------------------------------------------------------------
# pedestal.py : hold pedestal of a channel from the tables
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hydrant import HydrantError
from hydrant.benches import EDGE_S, PED_AFTER_S
from hydrant.booster import CASCODE_SOURCE, Parasitics, booster_vgs, extracted_parasitics, overlap
from hydrant.dummy_booster import NO_WIRING, dummy_gate, extracted_wiring
from hydrant.extracted import ExtractedError, capacitors
from hydrant.injection import left_on_node, per_finger
from hydrant.lut import Table
from hydrant.sizing import load_sizing
from hydrant.transient import channel_turn_off

CHOLD_F = 2e-12
ALPHA   = 0.5          # MN's and MP's share of their channel charge that leaves by out

# Turn-off from the enable's fall to the bench's reading of out. The step
# and the window are counts, so the integration is the same at every corner.
STEP_S   = 2e-12
WINDOW_S = PED_AFTER_S

DEVICES = ("MN", "MP", "DN", "DP", "wiring")
HALVES  = 2            # each dummy is drawn as two halves, one on each side of its main device


class PedestalError(HydrantError):
    pass


# ---------------------------------------------------------------------------
# Couplings of out from an extracted netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Couplings:
    """Capacitance of out, in F: to the moving nets of the channel by role, and to everything else."""
    moving: dict
    still: float
    source: str = "none"


def out_couplings(path, channel=0):
    """Wiring capacitance from out to the channel's own nets (by role) and to the rest.

    A net of the channel is xchK_ROLE, or its enable enK. Every other net is
    held through the hold and counts as a capacitance to ground.
    """
    prefix, enable = f"xch{channel}_", f"en{channel}"
    moving, still, seen = {}, 0.0, False
    for a, b, farad in _capacitors(path):
        if "out" not in (a, b) or (a, b) == ("out", "out"):
            continue
        seen = True
        other = b if a == "out" else a
        if other.startswith(prefix):
            role = other[len(prefix):]
        elif other == enable:
            role = "en"
        else:
            still += farad
            continue
        moving[role] = moving.get(role, 0.0) + farad
    if not seen:
        raise PedestalError(f"{path}: no capacitor on out")
    return Couplings(moving, still, f"extracted in {path}")


def _capacitors(path):
    try:
        return capacitors(path)
    except ExtractedError as error:
        raise PedestalError(str(error)) from None


# ---------------------------------------------------------------------------
# Net voltages through the turn-off
# ---------------------------------------------------------------------------

def net_waveforms(turn_off):
    """Each moving net's voltage through the turn-off, by its name in the channel.

    Every net follows the channel's transient, but for d and the plates of
    CB2 once the lift has risen, which follow DN's gate model (t joined to
    d, y held on b). A turn-off without a transient has only the gates of
    the devices on out.
    """
    edges = turn_off.edges
    if edges is None:
        return {"g": turn_off.g, "phib": turn_off.phib, "d": turn_off.d, "phi": turn_off.phi}
    waves = dict(edges.voltages)
    waves["en"] = turn_off.enable
    if turn_off.dummy is not None:
        lifted = turn_off.times >= edges.lifted_s
        waves["d"] = turn_off.dummy.d
        waves["xdb_b"] = turn_off.dummy.b
        waves["xdb_t"] = np.where(lifted, turn_off.dummy.d, edges["xdb_t"])
        waves["xdb_y"] = np.where(lifted, turn_off.dummy.b, edges["xdb_y"])
    return waves


# ---------------------------------------------------------------------------
# Devices on out
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    device: str
    channel_c: float      # charge into out from the channel, C
    overlap_c: float      # charge into out through the overlaps and wiring, C

    @property
    def total_c(self):
        return self.channel_c + self.overlap_c


@dataclass(frozen=True)
class Prediction:
    vin: float
    boost: float
    c_out: float
    parts: tuple
    cutoff_s: float
    dummy: object = None     # DN's gate (hydrant.dummy_booster.DummyGate), with dummies

    @property
    def pedestal_mv(self):
        return sum(part.total_c for part in self.parts) / self.c_out * 1e3

    def breakdown(self):
        lines = [f"vin {self.vin:.3f} V, boosted Vgs {self.boost:.4f} V, out {self.c_out * 1e15:.1f} fF, "
                 f"MN cut off {self.cutoff_s * 1e9:.2f} ns after the enable falls"]
        if self.dummy is not None:
            gate = self.dummy
            lines.append(f"d joined at {gate.joined_s * 1e9:.2f} ns, released at {gate.released_s * 1e9:.2f} ns; "
                         f"d - vin {gate.lift_v - self.vin:.4f} V lifted ({gate.lost_c * 1e15:.2f} fC lost), "
                         f"kick on b {gate.kick_v * 1e3:+.1f} mV, held {gate.held_v - self.vin:.4f} V")
        lines.append(f"{'device':8s} {'channel fC':>11s} {'overlap fC':>11s} {'total fC':>9s} {'mV':>8s}")
        for part in self.parts:
            lines.append(f"{part.device:8s} {part.channel_c * 1e15:11.3f} {part.overlap_c * 1e15:11.3f} "
                         f"{part.total_c * 1e15:9.3f} {part.total_c / self.c_out * 1e3:8.3f}")
        lines.append(f"{'pedestal':8s} {'':11s} {'':11s} {'':9s} {self.pedestal_mv:8.3f}")
        return "\n".join(lines)


@dataclass(frozen=True)
class TurnOff:
    """Gate voltages of the devices on out through the turn-off, on a common time axis."""
    times: np.ndarray
    g: np.ndarray            # MN
    phib: np.ndarray         # MP
    d: np.ndarray            # DN
    phi: np.ndarray          # DP
    boost: float
    cutoff_s: float
    dummy: object = None     # DN's gate model (hydrant.dummy_booster.DummyGate), with dummies
    edges: object = None     # the channel's transient (hydrant.transient.Edges)
    enable: object = None    # en


def turn_off_edges(table, sizing, vin, vdd, boost, wiring=None, dummy_wiring=NO_WIRING):
    """The turn-off as the driver, booster, timer and dummy booster make it.

    The enable falls over the bench's edge at time 0, and the channel's
    transient (hydrant.transient) gives the phases, g and the timer's
    edges. DN's gate d follows hydrant.dummy_booster.dummy_gate: at 0 until
    the join, then CB2's charge less the pull-down's loss, then the pass
    gate's kick on b and b's drift.
    """
    mn = sizing.switch.mn
    times = np.arange(0.0, WINDOW_S + STEP_S / 2, STEP_S)
    edges = channel_turn_off(table, sizing, vin, vdd, boost, times, EDGE_S, CASCODE_SOURCE * vdd, wiring)
    gate = edges["g"]
    vth = float(table.threshold(mn.device.name, mn.l, mn.finger_w, vin))
    below = np.nonzero(gate <= vin + vth)[0]
    if len(below) == 0:
        raise PedestalError(f"g does not fall to MN's threshold within {WINDOW_S * 1e9:g} ns")
    enable = vdd * np.clip(1 - times / EDGE_S, 0.0, 1.0)
    if not sizing.switch.dummies:
        return TurnOff(times, gate, edges["phib"], np.zeros_like(times), edges["phi"], boost,
                       float(times[below[0]]), None, edges, enable)
    dummy = dummy_gate(table, sizing, vin, vdd, edges, dummy_wiring)
    return TurnOff(times, gate, edges["phib"], dummy.d, edges["phi"], boost, float(times[below[0]]), dummy,
                   edges, enable)


def predict_pedestal(table, sizing, vin, vdd, turn_off, couplings, chold=CHOLD_F, alpha=ALPHA, channels=4):
    """The pedestal of one channel at input vin, device by device.

    While MN conducts, charge put on out flows back to the input through it,
    so the out node is integrated through the turn-off: C_out dv/dt =
    injected current - G (v - vin), with G the conductance of MN and MP from
    the tables. Each device's injected charge is kept apart, so the
    breakdown shows what each leaves on out. MN and MP put a share alpha of
    their released channel charge on out, and the dummies take all of their
    channel charge from out. DN's gate rises once MN has closed, so none of
    its charge returns to the input.
    """
    switch = sizing.switch
    mn, mp = switch.mn, switch.mp
    times, gate, phib, phi = turn_off.times, turn_off.g, turn_off.phib, turn_off.phi

    # charges of each device along the turn-off, as an NMOS reads them
    q_mn = per_finger(table, "q_ch", mn, gate - vin, vin)
    g_mn = per_finger(table, "g_ch", mn, gate - vin, vin)
    q_mp = per_finger(table, "q_ch", mp, vin - phib, vdd - vin)
    g_mp = per_finger(table, "g_ch", mp, vin - phib, vdd - vin)
    injected = {
        "MN": (-alpha * np.gradient(q_mn, times), overlap(table, mn, "d") * np.gradient(gate, times)),
        "MP": (alpha * np.gradient(q_mp, times), overlap(table, mp, "d") * np.gradient(phib, times)),
    }
    if switch.dummies:
        dn, dp = switch.dummy_half(mn), switch.dummy_half(mp)
        q_dn = per_finger(table, "q_ch", dn, turn_off.d - vin, vin) * HALVES
        c_dn = (overlap(table, dn, "s") + overlap(table, dn, "d")) * HALVES
        q_dp = per_finger(table, "q_ch", dp, vin - phi, vdd - vin) * HALVES
        c_dp = (overlap(table, dp, "s") + overlap(table, dp, "d")) * HALVES
        injected["DN"] = (-np.gradient(q_dn, times), c_dn * np.gradient(turn_off.d, times))
        injected["DP"] = (np.gradient(q_dp, times), c_dp * np.gradient(phi, times))
    else:
        injected["DN"] = injected["DP"] = (np.zeros_like(times), np.zeros_like(times))

    # wiring to the channel's moving nets
    waves = net_waveforms(turn_off) if couplings.moving else {}
    wiring = np.zeros_like(times)
    for role, farad in couplings.moving.items():
        if role not in waves:
            raise PedestalError(f"out couples to the channel's net {role}, whose swing the model does not know")
        wiring += farad * np.gradient(waves[role], times)
    injected["wiring"] = (np.zeros_like(times), wiring)

    c_out = chold + couplings.still + sum(couplings.moving.values())
    c_out += out_node_devices(table, sizing, vin, vdd, channels)
    conductance = g_mn + g_mp
    parts = []
    for device in DEVICES:
        channel, coupled = injected[device]
        parts.append(Part(device, left_on_node(times, channel, conductance, c_out),
                          left_on_node(times, coupled, conductance, c_out)))
    return Prediction(vin, turn_off.boost, c_out, tuple(parts), turn_off.cutoff_s, turn_off.dummy)


def out_node_devices(table, sizing, vin, vdd, channels=4):
    """Junction and overlap capacitance that the devices of every channel put on out, in F."""
    switch = sizing.switch
    total = 0.0
    for main, reverse in ((switch.mn, vin), (switch.mp, vdd - vin)):
        total += float(per_finger(table, "c_j", main, 0.0, reverse)) + overlap(table, main, "d")
        if switch.dummies:
            half = switch.dummy_half(main)
            total += (overlap(table, half, "s") + overlap(table, half, "d")) * HALVES
    return total * channels


# ---------------------------------------------------------------------------
# A channel of the extracted mux4
# ---------------------------------------------------------------------------

LUT_DIR = "build/lut"
SIZING = "design/mux4.sizing.toml"


def channel_wiring(path, prefix=""):
    """Wiring capacitance of each net of a channel of an extracted netlist to everything else, in F.

    The channel's nets are prefix followed by their name in the channel,
    and are returned by that name (xbst_t for xch0_xbst_t). A capacitor
    between two pieces of one net is left out.
    """
    totals = {}
    for a, b, farad in _capacitors(path):
        if a == b:
            continue
        for net in (a, b):
            if net.startswith(prefix):
                name = net[len(prefix):]
                totals[name] = totals.get(name, 0.0) + farad
    return totals


def predict_mux4_pedestal(corner, vins, netlist, lut_dir=LUT_DIR, sizing_path=SIZING, channel=0):
    """The pedestal of one channel of mux4 at each input, with its own booster's Vgs and DN's gate.

    An extracted netlist gives the wiring of the channel's nets; a netlist
    without capacitors (the schematic's) has none.
    """
    table = Table(Path(lut_dir) / f"{corner.name}.npz")
    sizing = load_sizing(sizing_path)
    if _capacitors(netlist):
        parasitics = extracted_parasitics(netlist, prefix=f"xch{channel}_")
        couplings = out_couplings(netlist, channel)
        prefix = f"xch{channel}_"
        wiring = channel_wiring(netlist, prefix)
        ports = {f"in{channel}": "in", f"en{channel}": "en"}
        dummy_wiring = extracted_wiring(netlist, prefix, ports) if sizing.switch.dummies else NO_WIRING
    else:
        parasitics = Parasitics(0.0, 0.0, f"schematic {netlist}, no wiring")
        couplings = Couplings({}, 0.0, f"schematic {netlist}, no wiring")
        wiring, dummy_wiring = {}, NO_WIRING
    predictions = []
    for vin in vins:
        boost = booster_vgs(table, sizing, float(vin), corner.vdd, parasitics)
        turn_off = turn_off_edges(table, sizing, float(vin), corner.vdd, boost, wiring, dummy_wiring)
        predictions.append(predict_pedestal(table, sizing, float(vin), corner.vdd, turn_off, couplings))
    return predictions
