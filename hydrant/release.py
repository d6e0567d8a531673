# ---------------------------------------------------------------------------
# release.py : release of a held channel's dummy, measured
# ---------------------------------------------------------------------------

import numpy as np

from hydrant import HydrantError
from hydrant.benches import PED_AFTER_S, PED_BEFORE_S
from hydrant.hold import HoldError, crossing
from hydrant.soa import OXIDE_V

# The specification's ped_spread row is 1 mV, and the pedestal bench's worst
# spread after extraction with the release and the rebuilt timer is 0.834 mV
# (fs_hot, the CI run of commit 427a23c, doc/study.rst section 10.11). A level
# sampled right after another channel has held out at the opposite rail moves
# the spread by its own shift, so the shift may take what is left of the row,
# 0.166 mV, rounded down.
SHIFT_BOUND_MV = 0.16


class ReleaseError(HydrantError):
    pass


def oxide_v(times, gate, out, start, stop):
    """Largest magnitude of DN's gate less out from start to stop, and its time.

    DN's source and drain are both out, so this is its gate-source and its
    gate-drain voltage.
    """
    times, gate, out = (np.asarray(values, dtype=float) for values in (times, gate, out))
    if not (times.shape == gate.shape == out.shape) or len(times) < 2:
        raise ReleaseError("DN's gate, out and the time axis differ in length, or hold under two points")
    if start >= stop or times[0] > start or times[-1] < stop:
        raise ReleaseError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (times >= start) & (times <= stop)
    stress = np.abs(gate - out)
    index = np.flatnonzero(inside)[np.argmax(stress[inside])]
    return float(stress[index]), float(times[index])


def check_oxide(value):
    if not np.isfinite(value):
        raise ReleaseError(f"DN's oxide voltage is not a number ({value})")
    if value > OXIDE_V:
        raise ReleaseError(f"DN's oxide sees {value:.3f} V, over {OXIDE_V} V")
    return value


def pedestal_mv(times, out, fall):
    """out PED_AFTER_S after an enable's fall less out PED_BEFORE_S before it, in mV, as the bench reads it."""
    times, out = np.asarray(times, dtype=float), np.asarray(out, dtype=float)
    if times.shape != out.shape or len(times) < 2:
        raise ReleaseError("out and the time axis differ in length, or hold under two points")
    before, after = fall - PED_BEFORE_S, fall + PED_AFTER_S
    if times[0] > before or times[-1] < after:
        raise ReleaseError(f"the run does not cover {before * 1e9:.1f} to {after * 1e9:.1f} ns")
    return float(np.interp(after, times, out) - np.interp(before, times, out)) * 1e3


def check_shift(shift_mv, bound_mv=SHIFT_BOUND_MV):
    """A pedestal after a release less the same channel's pedestal without the preceding hold."""
    if not np.isfinite(shift_mv):
        raise ReleaseError(f"the pedestal shift is not a number ({shift_mv})")
    if abs(shift_mv) >= bound_mv:
        raise ReleaseError(f"the pedestal moves by {shift_mv:+.3f} mV after a release, "
                           f"beyond {bound_mv} mV")
    return shift_mv


def reset_start(times, bottom, fall, level):
    """First time after an enable's fall at which CB2's bottom plate falls below level."""
    try:
        return crossing(times, bottom, level, fall, rising=False)
    except HoldError as error:
        raise ReleaseError(f"b is not reset: {error}") from None


def check_wait(reset_s, lift_end_s):
    """The release of b must start after the channel's own lift has ended."""
    if not (np.isfinite(reset_s) and np.isfinite(lift_end_s)):
        raise ReleaseError(f"the order of the lift's end and b's reset is undecided ({lift_end_s}, {reset_s})")
    if reset_s <= lift_end_s:
        raise ReleaseError(f"b is reset {(lift_end_s - reset_s) * 1e9:.2f} ns before the lift has ended")
    return reset_s - lift_end_s
