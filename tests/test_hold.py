# ---------------------------------------------------------------------------
# test_hold.py : turn-off order and held-sample drift of a channel
# ---------------------------------------------------------------------------
# The order is read from the switching sequence of conftest.py at the fastest
# and the slowest corner, at every turn-off of channel 0 there. The drift is
# one more ngspice run of the extracted mux4 at ff_hot, channel 0 held at
# 1.1 V for a microsecond.

from pathlib import Path

import numpy as np
import pytest

from hydrant.corners import find_corner, load_corners
from hydrant.dummy_study import drift_deck, header_text, read_drifts
from hydrant.benches import PED_AFTER_S
from hydrant.hold import (DRIFT_BOUND_MV, DRIFT_FROM_S, HoldError, check_drift, check_order, check_reading,
                          crossing, drift_mv, edge_delay, enable_falls, lift_end)
from hydrant.kit import load_kit
from hydrant.lut import Table
from hydrant.sizing import load_sizing
from hydrant.soa import read_waveforms
from hydrant.spice import run_ngspice

REPO    = Path(__file__).resolve().parents[1]
CORNERS = load_corners(REPO / "signoff" / "mux4.limits.toml")


# ---------------------------------------------------------------------------
# measurements on made-up waveforms
# ---------------------------------------------------------------------------

TIMES = np.linspace(0.0, 40e-9, 4001)


def ramp(start, stop, low, high):
    return np.interp(TIMES, [start, stop], [low, high])


def made_up(gate_fall, dummy_rise):
    """g falls from 2 V to 0 from gate_fall, d rises from 0 to 2 V from dummy_rise, both over 2 ns."""
    gate = ramp(gate_fall, gate_fall + 2e-9, 2.0, 0.0)
    dummy = ramp(dummy_rise, dummy_rise + 2e-9, 0.0, 2.0)
    flat = np.full_like(TIMES, 0.6)
    return TIMES, gate, flat, dummy, flat


def test_delay_of_dn_after_mn():
    delay = edge_delay(*made_up(10e-9, 15e-9), fall=5e-9, mn_threshold=0.4, dn_threshold=0.4)
    # g - in falls through 0.4 V at 11 ns and d - out rises through it at 16 ns
    assert delay == pytest.approx(5e-9, abs=2e-11)
    assert check_order(delay) == delay


def test_swapped_order_fails():
    delay = edge_delay(*made_up(15e-9, 10e-9), fall=5e-9, mn_threshold=0.4, dn_threshold=0.4)
    assert delay < 0
    with pytest.raises(HoldError, match="before MN has closed"):
        check_order(delay)


def test_order_of_equal_edges_fails():
    with pytest.raises(HoldError):
        check_order(0.0)
    with pytest.raises(HoldError, match="undecided"):
        check_order(float("nan"))


def test_a_gate_that_never_falls_fails():
    times, gate, source, dummy, out = made_up(10e-9, 15e-9)
    with pytest.raises(HoldError, match="does not fall"):
        edge_delay(times, np.full_like(times, 2.0), source, dummy, out, 5e-9, 0.4, 0.4)


def test_crossing_of_garbled_waveforms_fails():
    with pytest.raises(HoldError, match="differ in length"):
        crossing(TIMES, TIMES[:-1], 0.1, 0.0, rising=True)


def test_drift_reads_the_move_over_the_span():
    times = np.linspace(0.0, 2e-6, 2001)
    out = 0.6 + 1e-4 * times / 1e-6
    assert drift_mv(times, out, fall=0.1e-6) == pytest.approx(0.1, abs=1e-6)


def test_drift_outside_the_run_fails():
    times = np.linspace(0.0, 0.5e-6, 501)
    with pytest.raises(HoldError, match="does not cover"):
        drift_mv(times, np.zeros_like(times), fall=0.1e-6)


def test_drift_just_past_the_bound_fails():
    assert check_drift(DRIFT_BOUND_MV - 0.001) == pytest.approx(DRIFT_BOUND_MV - 0.001)
    assert check_drift(-(DRIFT_BOUND_MV - 0.001)) == pytest.approx(-(DRIFT_BOUND_MV - 0.001))
    with pytest.raises(HoldError, match="beyond"):
        check_drift(DRIFT_BOUND_MV + 0.001)
    with pytest.raises(HoldError, match="beyond"):
        check_drift(-(DRIFT_BOUND_MV + 0.001))
    with pytest.raises(HoldError, match="not a number"):
        check_drift(float("nan"))


def test_enable_falls_are_found_in_order():
    enable = ramp(10e-9, 10.2e-9, 1.2, 0.0) + ramp(20e-9, 20.2e-9, 0.0, 1.2) - ramp(30e-9, 30.2e-9, 0.0, 1.2)
    falls = enable_falls(TIMES, enable, 1.2)
    assert falls == pytest.approx([10.1e-9, 30.1e-9], abs=2e-11)


def test_lift_end_of_a_made_up_pulse():
    lift = ramp(12e-9, 12.5e-9, 0.0, 1.2) - ramp(22e-9, 23e-9, 0.0, 1.2)
    # under 5 % of 1.2 V at 22 ns plus 0.95 of the 1 ns fall, 12.95 ns after a fall at 10 ns
    assert lift_end(TIMES, lift, 10e-9, 1.2) == pytest.approx(12.95e-9, abs=2e-11)


def test_lift_ending_just_past_the_reading_fails():
    assert check_reading(PED_AFTER_S - 0.01e-9) == PED_AFTER_S - 0.01e-9
    with pytest.raises(HoldError, match="not before the pedestal is read"):
        check_reading(PED_AFTER_S + 0.01e-9)
    with pytest.raises(HoldError, match="undecided"):
        check_reading(float("nan"))


def test_a_lift_that_never_ends_fails():
    with pytest.raises(HoldError, match="fall below"):
        lift_end(TIMES, ramp(12e-9, 12.5e-9, 0.0, 1.2), 10e-9, 1.2)
    with pytest.raises(HoldError, match="rise above"):
        lift_end(TIMES, np.zeros_like(TIMES), 10e-9, 1.2)
    with pytest.raises(HoldError, match="differ in length"):
        lift_end(TIMES[:-1], ramp(12e-9, 12.5e-9, 0.0, 1.2), 10e-9, 1.2)


# ---------------------------------------------------------------------------
# order in the extracted mux4, fastest and slowest corner
# ---------------------------------------------------------------------------

ORDER_CORNERS = ("ff_hot", "ss_cold")


def thresholds(corner, vin):
    table = Table(REPO / "build" / "lut" / f"{corner}.npz")
    switch = load_sizing(REPO / "design" / "mux4.sizing.toml").switch
    dn = switch.dummy_half(switch.mn)
    return (float(table.threshold(switch.mn.device.name, switch.mn.l, switch.mn.finger_w, vin)),
            float(table.threshold(dn.device.name, dn.l, dn.finger_w, vin)))


def channel_falls(mux4_sequence, corner):
    """The switching sequence's waveforms at a corner, with the times at which en0 falls."""
    waves = read_waveforms(mux4_sequence.raw(corner))
    falls = enable_falls(waves.time, waves.voltages["en0"], 1.2)
    assert falls, "channel 0 never turns off in the sequence"
    return waves.voltages, waves.time, falls


@pytest.mark.parametrize("corner", ORDER_CORNERS)
def test_dn_turns_on_after_mn_has_closed(mux4_sequence, corner):
    volts, times, falls = channel_falls(mux4_sequence, corner)
    for fall in falls:
        vin = float(np.interp(fall, times, volts["in0"]))
        mn_threshold, dn_threshold = thresholds(corner, vin)
        delay = edge_delay(times, volts["xdut.xch0_g"], volts["in0"], volts["xdut.xch0_d"], volts["out"],
                           fall, mn_threshold, dn_threshold)
        print(f"{corner}, in0 {vin:.2f} V, fall at {fall * 1e9:.1f} ns: DN on {delay * 1e9:.2f} ns after MN closed")
        check_order(delay)


# ---------------------------------------------------------------------------
# drift of the extracted mux4 at ff_hot
# ---------------------------------------------------------------------------

def test_held_sample_drift_at_ff_hot(mux4_sequence):
    corner = find_corner(CORNERS, "ff_hot")
    folder = mux4_sequence.folder.parent / "drift"
    header = header_text(corner, load_kit("sky130").spice_lib)
    output = run_ngspice(drift_deck(corner.vdd, header, mux4_sequence.netlist, levels=(1.1,)), folder, "drift")
    drift = read_drifts(output, levels=(1.1,))[1.1]
    print(f"ff_hot, channel 0 held at 1.1 V: {drift:+.4f} mV over 1 us from {DRIFT_FROM_S * 1e9:g} ns")
    check_drift(drift)


# ---------------------------------------------------------------------------
# the pedestal bench reads out after the dummy's lift, at every corner
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_lift_ends_before_the_pedestal_reading(mux4_sequence, corner):
    volts, times, falls = channel_falls(mux4_sequence, corner)
    for fall in falls:
        ended = lift_end(times, volts["xdut.xch0_lift"], fall, 1.2)
        print(f"{corner}, fall at {fall * 1e9:.1f} ns: lift ended {ended * 1e9:.2f} ns after it")
        check_reading(ended)
