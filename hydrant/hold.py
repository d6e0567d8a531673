# ---------------------------------------------------------------------------
# hold.py : turn-off order and held-sample drift of a channel
# ---------------------------------------------------------------------------

import numpy as np

from hydrant import HydrantError
from hydrant.benches import PED_AFTER_S

# The specification's ped_spread row is 1 mV, and the plan's design target
# for the spread at the pedestal bench's reading is 0.7 mV. The rest, 0.3 mV,
# is what the held sample may move over the next microsecond, the longest
# hold that the datasheet will allow before the sample is read.
DRIFT_BOUND_MV = 0.3
DRIFT_FROM_S   = PED_AFTER_S
DRIFT_SPAN_S   = 1e-6


class HoldError(HydrantError):
    pass


def crossing(times, values, level, after, rising):
    """First time after `after` at which values pass level in the given sense, interpolated."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 2:
        raise HoldError("a waveform and its time axis differ in length, or hold under two points")
    above = values > level if rising else values < level
    start = np.searchsorted(times, after)
    for index in range(max(start, 1), len(times)):
        if above[index] and not above[index - 1]:
            v0, v1 = values[index - 1], values[index]
            return float(times[index - 1] + (level - v0) / (v1 - v0) * (times[index] - times[index - 1]))
    sense = "rise above" if rising else "fall below"
    raise HoldError(f"the waveform does not {sense} {level:.4g} V after {after * 1e9:.2f} ns")


def edge_delay(times, gate, source, dummy_gate, out, fall, mn_threshold, dn_threshold):
    """Time from MN's gate falling through its source plus MN's threshold to DN's gate rising
    through out plus DN's threshold, both after the enable's fall; positive when MN closes first."""
    times = np.asarray(times, dtype=float)
    closed = crossing(times, np.asarray(gate) - np.asarray(source), mn_threshold, fall, rising=False)
    opened = crossing(times, np.asarray(dummy_gate) - np.asarray(out), dn_threshold, fall, rising=True)
    return opened - closed


def check_order(delay):
    if not np.isfinite(delay):
        raise HoldError(f"the turn-off order is undecided (delay {delay})")
    if delay <= 0:
        raise HoldError(f"DN turns on {-delay * 1e9:.3f} ns before MN has closed")
    return delay


def drift_mv(times, out, fall, start=DRIFT_FROM_S, span=DRIFT_SPAN_S):
    """Move of the held output from start to start + span after the enable's fall, in mV."""
    times, out = np.asarray(times, dtype=float), np.asarray(out, dtype=float)
    first, last = fall + start, fall + start + span
    if len(times) < 2 or times[0] > first or times[-1] < last:
        raise HoldError(f"the run does not cover {first * 1e9:.1f} to {last * 1e9:.1f} ns")
    return float(np.interp(last, times, out) - np.interp(first, times, out)) * 1e3


def check_drift(drift, bound=DRIFT_BOUND_MV):
    if not np.isfinite(drift):
        raise HoldError(f"the drift is not a number ({drift})")
    if abs(drift) > bound:
        raise HoldError(f"the held sample moves {drift:+.3f} mV, beyond {bound} mV")
    return drift


def enable_falls(times, enable, vdd):
    """Times at which an enable falls through half the supply."""
    times, enable = np.asarray(times, dtype=float), np.asarray(enable, dtype=float)
    high = enable > vdd / 2
    edges = np.nonzero(high[:-1] & ~high[1:])[0]
    return [float(times[index] + (vdd / 2 - enable[index]) / (enable[index + 1] - enable[index])
                  * (times[index + 1] - times[index])) for index in edges]


# ---------------------------------------------------------------------------
# end of the dummy's lift against the pedestal reading
# ---------------------------------------------------------------------------

LIFT_LOW = 0.05        # the lift has ended once it is under this share of vdd again


def lift_end(times, lift, fall, vdd, low=LIFT_LOW):
    """Time after the enable's fall at which the dummy's lift pulse has risen and fallen under low x vdd."""
    risen = crossing(times, lift, vdd / 2, fall, rising=True)
    return crossing(times, lift, low * vdd, risen, rising=False) - fall


def check_reading(ended, reading=PED_AFTER_S):
    """The pedestal is read only after the lift has ended."""
    if not np.isfinite(ended):
        raise HoldError(f"the end of the lift is undecided ({ended})")
    if ended >= reading:
        raise HoldError(f"the lift ends {ended * 1e9:.2f} ns after the enable falls, "
                        f"not before the pedestal is read at {reading * 1e9:g} ns")
    return ended
