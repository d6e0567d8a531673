# ---------------------------------------------------------------------------
# injection.py : table quantities along a waveform, and the charge that a switch leaves on its node
# ---------------------------------------------------------------------------

import numpy as np


def per_finger(table, quantity, transistor, vgs, vsb):
    """A quantity of every finger of a transistor at vgs and vsb, scalars or arrays, clamped to the swept grid.

    A finger narrower than the tables is scaled from the narrowest one by width.
    """
    lowest, highest = float(table.vgs[0]), float(table.vgs[-1])
    vgs = np.clip(np.asarray(vgs, dtype=float), lowest, highest)
    vsb = np.clip(np.broadcast_to(np.asarray(vsb, dtype=float), vgs.shape), float(table.vsb[0]), float(table.vsb[-1]))
    width = max(transistor.finger_w, float(table.finger_w[0]))
    value = table.value(quantity, transistor.device.name, transistor.l, width, vsb=vsb, vgs=vgs)
    return np.asarray(value) * transistor.finger_w / width * transistor.fingers


def left_on_node(times, current, conductance, capacitance):
    """Charge that an injected current leaves on a node once its switch has closed, in C.

    The node relaxes to the switch's other side through the switch's
    conductance, integrated step by step with the exact exponential of each step.
    """
    steps = np.diff(times)
    decay = np.exp(-conductance[1:] * steps / capacitance)

    # what each step injects, times the decay of every later step
    later = np.concatenate((np.cumsum(np.log(decay)[::-1])[::-1][1:], [0.0]))
    return float(np.sum(current[1:] * steps * np.exp(later)))
