# ---------------------------------------------------------------------------
# pedestal.py : hold pedestal of a channel from the tables
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hydrant import HydrantError
from hydrant.booster import booster_vgs, extracted_parasitics, overlap
from hydrant.extracted import ExtractedError, capacitors
from hydrant.lut import Table
from hydrant.sizing import load_sizing

CHOLD_F = 2e-12
ALPHA   = 0.5          # MN's and MP's share of their channel charge that leaves by out

# Turn-off sequence. The driver's phases switch first, and phib starts the
# booster's pull-down, which takes g down through the cascode. The step and
# the window are counts, so the integration is the same at every corner.
STEP_S   = 2e-12
WINDOW_S = 20e-9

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


def net_capacitance(path, net):
    """Wiring capacitance of one net of an extracted netlist to every other net, in F."""
    total, seen = 0.0, False
    for a, b, farad in _capacitors(path):
        if net in (a, b) and (a, b) != (net, net):
            total += farad
            seen = True
    if not seen:
        raise PedestalError(f"{path}: no capacitor on {net}")
    return total


# ---------------------------------------------------------------------------
# Net voltages through the turn-off
# ---------------------------------------------------------------------------

def net_swings(vin, vdd, boost):
    """Each moving net's voltage while the channel is on and once it holds."""
    on = vin + boost
    return {
        "g":         (on, 0.0),
        "xbst_t":    (on, vdd),
        "xbst_b":    (vin, 0.0),
        "xbst_x":    (vin, vdd),
        "xbst_c":    (2 / 3 * vdd, 0.0),
        "phi":       (vdd, 0.0),
        "phib":      (0.0, vdd),
        "xdrv_enb":  (0.0, vdd),
        "en":        (vdd, 0.0),
    }


def pulldown_current(table, sizing, vdd, phib=None):
    """Saturation current of the booster's pull-down with its gate at phib (vdd if None), square law.

    The table's conductance at 5 mV is beta times the overdrive, so the
    current is half of beta times the overdrive squared.
    """
    pulldown = sizing.booster["pulldown"]
    width = max(pulldown.finger_w, float(table.finger_w[0]))
    vth = float(table.threshold(pulldown.device.name, pulldown.l, width, 0.0))
    overdrive = vdd - vth
    if overdrive <= 0:
        raise PedestalError(f"the pull-down's threshold {vth:.3f} V is above vdd")
    beta = float(_per_finger(table, "g_ch", pulldown, vdd, 0.0)) / overdrive
    gate = vdd if phib is None else np.asarray(phib, dtype=float)
    return beta * np.maximum(gate - vth, 0.0) ** 2 / 2


def phase_time_constant(table, sizing, vin, vdd, wiring=0.0):
    """RC of the driver's phib edge: the pull-up and the always-on pass gate into the gates on phib.

    Each conductance is the table's at full drive, as the pass gate's two
    devices are when the edge starts, and the load is the gate capacitance
    of MP, DN, the pull-down and the bottom charge switch with their
    channels off, and the wiring capacitance of phib.
    """
    driver, booster, switch = sizing.driver, sizing.booster, sizing.switch

    def conductance(transistor, vgs, vsb):
        return float(_per_finger(table, "g_ch", transistor, vgs, vsb))

    def gate(transistor, vgs, vsb):
        return float(_per_finger(table, "cgg", transistor, vgs, vsb))

    resistance = 1 / conductance(driver["inv_p"], vdd, 0.0)
    resistance += 1 / (conductance(driver["pass_n"], vdd, 0.0) + conductance(driver["pass_p"], vdd, 0.0))
    load = gate(switch.mp, vin, vdd - vin) + gate(booster["pulldown"], 0.0, 0.0) + gate(booster["bottom_charge"], 0.0, 0.0)
    if switch.dummies:
        load += HALVES * gate(switch.dummy_half(switch.mn), -min(vin, 0.4), vin)
    return resistance * (load + wiring)


def gate_node_capacitance(table, sizing, vin, boost, parasitics):
    """Capacitance of g alone once the top switch has let go, in F.

    MN's gate at its on bias, the gates of the bottom switch and gate keep,
    the small PMOS gates on g, the cascode's drain junction and the wiring.
    """
    mn, booster = sizing.switch.mn, sizing.booster

    def cgg(transistor, vgs, vsb):
        return float(_per_finger(table, "cgg", transistor, vgs, vsb))

    total = cgg(mn, boost, vin)
    for role in ("bottom_switch", "gate_keep"):
        total += cgg(booster[role], boost, vin)
    for role in ("top_charge", "gate_hold"):
        total += cgg(booster[role], 0.0, 0.0)
    total += float(_per_finger(table, "c_j", booster["cascode"], 0.0, vin + boost))
    return total + parasitics.gate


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

    @property
    def pedestal_mv(self):
        return sum(part.total_c for part in self.parts) / self.c_out * 1e3

    def breakdown(self):
        lines = [f"vin {self.vin:.3f} V, boosted Vgs {self.boost:.4f} V, out {self.c_out * 1e15:.1f} fF, "
                 f"MN cut off {self.cutoff_s * 1e9:.2f} ns after the phases",
                 f"{'device':8s} {'channel fC':>11s} {'overlap fC':>11s} {'total fC':>9s} {'mV':>8s}"]
        for part in self.parts:
            lines.append(f"{part.device:8s} {part.channel_c * 1e15:11.3f} {part.overlap_c * 1e15:11.3f} "
                         f"{part.total_c * 1e15:9.3f} {part.total_c / self.c_out * 1e3:8.3f}")
        lines.append(f"{'pedestal':8s} {'':11s} {'':11s} {'':9s} {self.pedestal_mv:8.3f}")
        return "\n".join(lines)


def _per_finger(table, quantity, transistor, vgs, vsb):
    """A quantity of every finger of a transistor at vgs and vsb, scalars or arrays, clamped to the swept grid.

    A finger narrower than the tables is scaled from the narrowest one by width.
    """
    lowest, highest = float(table.vgs[0]), float(table.vgs[-1])
    vgs = np.clip(np.asarray(vgs, dtype=float), lowest, highest)
    vsb = np.clip(np.broadcast_to(np.asarray(vsb, dtype=float), vgs.shape), float(table.vsb[0]), float(table.vsb[-1]))
    width = max(transistor.finger_w, float(table.finger_w[0]))
    value = table.value(quantity, transistor.device.name, transistor.l, width, vsb=vsb, vgs=vgs)
    return np.asarray(value) * transistor.finger_w / width * transistor.fingers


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


def booster_turn_off(table, sizing, vin, vdd, boost, parasitics, phase_wiring=0.0):
    """The turn-off as the driver and booster make it.

    The phases switch first, each an exponential edge with the driver's RC,
    and DN's gate is phib. g then falls from vin + boost at the pull-down's
    current into the gate node, a current that grows with phib.
    """
    mn = sizing.switch.mn
    times = np.arange(0.0, WINDOW_S + STEP_S / 2, STEP_S)
    phib = vdd * (1 - np.exp(-times / phase_time_constant(table, sizing, vin, vdd, phase_wiring)))
    c_gate = gate_node_capacitance(table, sizing, vin, boost, parasitics)
    discharge = np.concatenate(([0.0], np.cumsum(pulldown_current(table, sizing, vdd, phib)[1:] * np.diff(times))))
    gate = np.maximum(vin + boost - discharge / c_gate, 0.0)
    vth = float(table.threshold(mn.device.name, mn.l, mn.finger_w, vin))
    below = np.nonzero(gate <= vin + vth)[0]
    if len(below) == 0:
        raise PedestalError(f"g does not fall to MN's threshold within {WINDOW_S * 1e9:g} ns")
    return TurnOff(times, gate, phib, phib, vdd - phib, boost, float(times[below[0]]))


def predict_pedestal(table, sizing, vin, vdd, turn_off, couplings, chold=CHOLD_F, alpha=ALPHA, channels=4):
    """The pedestal of one channel at input vin, device by device.

    While MN conducts, charge put on out flows back to the input through it,
    so the out node is integrated through the turn-off: C_out dv/dt =
    injected current - G (v - vin), with G the conductance of MN and MP from
    the tables. Each device's injected charge is kept apart, so the
    breakdown shows what each leaves on out. MN and MP put a share alpha of
    their released channel charge on out, and the dummies take all of their
    channel charge from out.
    """
    switch = sizing.switch
    mn, mp = switch.mn, switch.mp
    times, gate, phib, phi = turn_off.times, turn_off.g, turn_off.phib, turn_off.phi

    # charges of each device along the turn-off, as an NMOS reads them
    q_mn = _per_finger(table, "q_ch", mn, gate - vin, vin)
    g_mn = _per_finger(table, "g_ch", mn, gate - vin, vin)
    q_mp = _per_finger(table, "q_ch", mp, vin - phib, vdd - vin)
    g_mp = _per_finger(table, "g_ch", mp, vin - phib, vdd - vin)
    injected = {
        "MN": (-alpha * np.gradient(q_mn, times), overlap(table, mn, "d") * np.gradient(gate, times)),
        "MP": (alpha * np.gradient(q_mp, times), overlap(table, mp, "d") * np.gradient(phib, times)),
    }
    if switch.dummies:
        dn, dp = switch.dummy_half(mn), switch.dummy_half(mp)
        q_dn = _per_finger(table, "q_ch", dn, turn_off.d - vin, vin) * HALVES
        c_dn = (overlap(table, dn, "s") + overlap(table, dn, "d")) * HALVES
        q_dp = _per_finger(table, "q_ch", dp, vin - phi, vdd - vin) * HALVES
        c_dp = (overlap(table, dp, "s") + overlap(table, dp, "d")) * HALVES
        injected["DN"] = (-np.gradient(q_dn, times), c_dn * np.gradient(turn_off.d, times))
        injected["DP"] = (np.gradient(q_dp, times), c_dp * np.gradient(phi, times))
    else:
        injected["DN"] = injected["DP"] = (np.zeros_like(times), np.zeros_like(times))

    # wiring to the channel's moving nets: the booster's follow g, the rest the phases
    swings = net_swings(vin, vdd, turn_off.boost)
    fallen = 1 - gate / (vin + turn_off.boost)
    switched = phib / vdd
    wiring = np.zeros_like(times)
    for role, farad in couplings.moving.items():
        if role not in swings:
            raise PedestalError(f"out couples to the channel's net {role}, whose swing the model does not know")
        before, after = swings[role]
        progress = fallen if role in ("g", "xbst_t", "xbst_b", "xbst_x", "xbst_c") else switched
        wiring += farad * np.gradient(before + (after - before) * progress, times)
    injected["wiring"] = (np.zeros_like(times), wiring)

    c_out = chold + couplings.still + sum(couplings.moving.values())
    c_out += out_node_devices(table, sizing, vin, vdd, channels)
    conductance = g_mn + g_mp
    parts = []
    for device in DEVICES:
        channel, coupled = injected[device]
        parts.append(Part(device, _left_on_out(times, channel, conductance, c_out),
                          _left_on_out(times, coupled, conductance, c_out)))
    return Prediction(vin, turn_off.boost, c_out, tuple(parts), turn_off.cutoff_s)


def _left_on_out(times, current, conductance, c_out):
    """Charge that an injected current leaves on out once the channel has closed, in C.

    The out node relaxes to the input through the channel's conductance,
    integrated step by step with the exact exponential of each step.
    """
    steps = np.diff(times)
    decay = np.exp(-conductance[1:] * steps / c_out)

    # what each step injects, times the decay of every later step
    later = np.concatenate((np.cumsum(np.log(decay)[::-1])[::-1][1:], [0.0]))
    return float(np.sum(current[1:] * steps * np.exp(later)))


def out_node_devices(table, sizing, vin, vdd, channels=4):
    """Junction and overlap capacitance that the devices of every channel put on out, in F."""
    switch = sizing.switch
    total = 0.0
    for main, reverse in ((switch.mn, vin), (switch.mp, vdd - vin)):
        total += float(_per_finger(table, "c_j", main, 0.0, reverse)) + overlap(table, main, "d")
        if switch.dummies:
            half = switch.dummy_half(main)
            total += (overlap(table, half, "s") + overlap(table, half, "d")) * HALVES
    return total * channels


# ---------------------------------------------------------------------------
# A channel of the extracted mux4
# ---------------------------------------------------------------------------

LUT_DIR = "build/lut"
SIZING = "design/mux4.sizing.toml"


def predict_mux4_pedestal(corner, vins, netlist, lut_dir=LUT_DIR, sizing_path=SIZING, channel=0):
    """The pedestal of one channel of the extracted mux4 at each input, with its own booster's Vgs."""
    table = Table(Path(lut_dir) / f"{corner.name}.npz")
    sizing = load_sizing(sizing_path)
    parasitics = extracted_parasitics(netlist, prefix=f"xch{channel}_")
    couplings = out_couplings(netlist, channel)
    phase_wiring = net_capacitance(netlist, f"xch{channel}_phib")
    predictions = []
    for vin in vins:
        boost = booster_vgs(table, sizing, float(vin), corner.vdd, parasitics)
        turn_off = booster_turn_off(table, sizing, float(vin), corner.vdd, boost, parasitics, phase_wiring)
        predictions.append(predict_pedestal(table, sizing, float(vin), corner.vdd, turn_off, couplings))
    return predictions
