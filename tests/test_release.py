# ---------------------------------------------------------------------------
# test_release.py : release of a held channel's dummy in mux4
# ---------------------------------------------------------------------------
# Three ngspice runs of the extracted mux4, one a corner at tt, ss_cold and
# ff_hot, one thread each, of tests/cases/release/mux4_release.cir (1.19 us,
# 42 CPU-s a run at tt on the shared host, where the SOA sequence took 52).

from pathlib import Path

import numpy as np
import pytest

from hydrant.benches import PED_AFTER_S, PED_BEFORE_S
from hydrant.corners import find_corner, load_corners
from hydrant.hold import lift_end
from hydrant.kit import load_kit
from hydrant.release import (SHIFT_BOUND_MV, ReleaseError, check_oxide, check_shift, check_wait, oxide_v,
                             pedestal_mv, reset_start)
from hydrant.soa import OXIDE_V, read_waveforms, spice_number
from hydrant.spice import run_ngspice
from tests.extraction import extracted_copy

REPO    = Path(__file__).resolve().parents[1]
CASES   = REPO / "tests" / "cases" / "release"
CORNERS = load_corners(REPO / "signoff" / "mux4.limits.toml")
NS      = 1e-9


# ---------------------------------------------------------------------------
# measurements on made-up waveforms
# ---------------------------------------------------------------------------

TIMES = np.linspace(0.0, 100e-9, 10001)


def pulse(start, stop, height):
    return np.where((TIMES >= start) & (TIMES <= stop), height, 0.0)


def test_oxide_is_the_largest_gate_to_out_in_the_window():
    out = np.full_like(TIMES, 0.1)
    gate = 1.2 + pulse(20e-9, 30e-9, 0.5) + pulse(60e-9, 70e-9, 0.7) + pulse(90e-9, 95e-9, 2.0)
    value, when = oxide_v(TIMES, gate, out, 10e-9, 80e-9)
    assert value == pytest.approx(1.8) and 60e-9 <= when <= 70e-9


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_oxide_takes_the_greater_of_unequal_peaks_in_both_orders(first, second):
    gate = 1.0 + pulse(20e-9, 30e-9, first) + pulse(60e-9, 70e-9, second)
    value, _ = oxide_v(TIMES, gate, np.zeros_like(TIMES), 0.0, 100e-9)
    assert value == pytest.approx(1.7)


def test_oxide_counts_a_gate_under_out():
    value, _ = oxide_v(TIMES, np.zeros_like(TIMES), np.full_like(TIMES, 1.2) + pulse(40e-9, 50e-9, 0.1),
                       0.0, 100e-9)
    assert value == pytest.approx(1.3)


def test_oxide_just_past_the_limit_fails():
    assert check_oxide(OXIDE_V - 0.001) == OXIDE_V - 0.001
    with pytest.raises(ReleaseError, match="over 1.95 V"):
        check_oxide(OXIDE_V + 0.001)
    with pytest.raises(ReleaseError, match="not a number"):
        check_oxide(float("nan"))


def test_oxide_of_garbled_or_short_waveforms_fails():
    with pytest.raises(ReleaseError, match="differ in length"):
        oxide_v(TIMES, TIMES[:-1], TIMES, 0.0, 50e-9)
    with pytest.raises(ReleaseError, match="does not cover"):
        oxide_v(TIMES, TIMES, TIMES, 50e-9, 200e-9)


def test_pedestal_is_read_as_the_bench_reads_it():
    fall = 20e-9
    out = 0.1 + 0.5e-3 * (TIMES > fall + 1e-9) + 0.2e-3 * (TIMES > fall + PED_AFTER_S + 1e-9)
    assert pedestal_mv(TIMES, out, fall) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ReleaseError, match="does not cover"):
        pedestal_mv(TIMES, out, TIMES[-1] - PED_AFTER_S / 2)
    with pytest.raises(ReleaseError, match="does not cover"):
        pedestal_mv(TIMES, out, PED_BEFORE_S / 2)
    with pytest.raises(ReleaseError, match="differ in length"):
        pedestal_mv(TIMES, out[:-1], fall)


def test_shift_just_past_the_bound_fails():
    for shift in (SHIFT_BOUND_MV - 0.001, -(SHIFT_BOUND_MV - 0.001)):
        assert check_shift(shift) == shift
    for shift in (SHIFT_BOUND_MV + 0.001, -(SHIFT_BOUND_MV + 0.001)):
        with pytest.raises(ReleaseError, match="beyond"):
            check_shift(shift)
    with pytest.raises(ReleaseError, match="not a number"):
        check_shift(float("nan"))


def test_reset_of_a_made_up_bottom_plate():
    bottom = np.interp(TIMES, [0, 40e-9, 41e-9, 100e-9], [1.1, 1.1, 0.0, 0.0])
    assert reset_start(TIMES, bottom, 10e-9, 0.55) == pytest.approx(40.5e-9, abs=2e-11)
    with pytest.raises(ReleaseError, match="not reset"):
        reset_start(TIMES, np.full_like(TIMES, 1.1), 10e-9, 0.55)


def test_reset_just_before_the_lift_end_fails():
    assert check_wait(30.01e-9, 30e-9) == pytest.approx(0.01e-9)
    with pytest.raises(ReleaseError, match="before the lift has ended"):
        check_wait(29.99e-9, 30e-9)
    with pytest.raises(ReleaseError, match="undecided"):
        check_wait(float("nan"), 30e-9)


# ---------------------------------------------------------------------------
# the extracted mux4 at tt, one slow and one fast corner
# ---------------------------------------------------------------------------

RELEASE_CORNERS = ("tt", "ss_cold", "ff_hot")
REFERENCE_FALL  = 350 * NS     # channel 1 after a hold of its own
ENABLE_FALL     = 650 * NS     # after channel 0 held 1.1 V, released by channel 1's enable
REL_FALL        = 970 * NS     # after channel 0 held 1.1 V, released by rel
STRESS_WINDOW   = (550 * NS, 1010 * NS)
QUICK_FALL      = 1120 * NS    # channel 0's fall, with channel 1 enabled 5 ns later
QUICK_RISE      = 1125 * NS
HELD_V          = 1.1


def deck(corner, netlist):
    return (CASES / "mux4_release.cir").read_text().format(
        lib=load_kit("sky130").spice_lib, process=corner.process, temp=spice_number(corner.temp),
        vdd=spice_number(corner.vdd), netlist=netlist, raw="release.raw")


@pytest.fixture(scope="module")
def release_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("release")
    netlist = extracted_copy("mux4", folder)
    waves = {}
    for name in RELEASE_CORNERS:
        run = folder / name
        run_ngspice(deck(find_corner(CORNERS, name), netlist), run, "release")
        waves[name] = read_waveforms(run / "release.raw")
    assert len(waves) == len(RELEASE_CORNERS)
    return waves


@pytest.mark.parametrize("corner", RELEASE_CORNERS)
def test_dn_oxide_while_channel_1_drives_out_after_a_held_1_1_v(release_runs, corner):
    waves = release_runs[corner]
    volts = waves.voltages
    value, when = oxide_v(waves.time, volts["xdut.xch0_d"], volts["out"], *STRESS_WINDOW)
    print(f"{corner}: DN of channel 0 sees at most {value:.3f} V at {when / NS:.1f} ns")
    check_oxide(value)


@pytest.mark.parametrize("corner", RELEASE_CORNERS)
@pytest.mark.parametrize("fall, released, by", [(ENABLE_FALL, 560 * NS, "en1"), (REL_FALL, 865 * NS, "rel")])
def test_pedestal_after_a_release(release_runs, corner, fall, released, by):
    waves = release_runs[corner]
    volts, times = waves.voltages, waves.time
    bottom = float(np.interp(released, times, volts["xdut.xch0_xdb_b"]))
    reference = pedestal_mv(times, volts["out"], REFERENCE_FALL)
    after = pedestal_mv(times, volts["out"], fall)
    print(f"{corner}, released by {by}: b of channel 0 at {bottom * 1e3:.1f} mV, channel 1's pedestal "
          f"{after:+.3f} mV against {reference:+.3f} mV without the preceding hold")
    assert bottom < 0.05, f"{by} left b of channel 0 at {bottom:.3f} V"
    check_shift(after - reference)


@pytest.mark.parametrize("corner", RELEASE_CORNERS)
def test_release_waits_for_the_lift(release_runs, corner):
    waves = release_runs[corner]
    volts, times = waves.voltages, waves.time
    vdd = find_corner(CORNERS, corner).vdd
    ended = QUICK_FALL + lift_end(times, volts["xdut.xch0_lift"], QUICK_FALL, vdd)
    assert QUICK_RISE < ended, "channel 1 is not enabled inside channel 0's lift, so the case tests nothing"
    reset = reset_start(times, volts["xdut.xch0_xdb_b"], QUICK_FALL, HELD_V / 2)
    print(f"{corner}: lift ended {(ended - QUICK_FALL) / NS:.2f} ns after the fall, "
          f"b reset {(reset - ended) / NS:.2f} ns after that")
    check_wait(reset, ended)
