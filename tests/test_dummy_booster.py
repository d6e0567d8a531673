# ---------------------------------------------------------------------------
# test_dummy_booster.py : DN's boosted gate (form S) and its parts
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from hydrant.benches import EDGE_S, PED_AFTER_S
from hydrant.booster import extracted_parasitics
from hydrant.dummy_booster import (NO_WIRING, DummyBoosterError, Wiring, d_hold, drift, dummy_gate,
                                   extracted_wiring, leakage, lift_level, node_charge, off_state, release_charge,
                                   terminal_charges)
from hydrant.extracted import capacitors
from hydrant.kit import load_kit
from hydrant.lut import Table
from hydrant.pedestal import channel_wiring
from hydrant.sizing import load_sizing
from hydrant.spice import read_values, run_ngspice
from hydrant.transient import Edges
from tests.extraction import extracted_copy

REPO   = Path(__file__).resolve().parents[1]
CASES  = REPO / "tests" / "cases" / "dummy_booster"
LUT    = REPO / "build" / "lut"
VDD    = 1.2
LEVELS = (0.1, 1.1)

# about 2 % of the step of d above the input; a boost off by a factor of two is 0.5 V out
STEP_TOLERANCE_V = 0.02


# ---------------------------------------------------------------------------
# against a transient of the channel
# ---------------------------------------------------------------------------
# Two ngspice runs, one thread each, on the channel with 2 pF on out and ideal
# sources, for the schematic and for the extracted channel.

NETLISTS = ["schematic", "extracted"]


@pytest.fixture(scope="module", params=NETLISTS)
def channel(request, tmp_path_factory):
    if request.param == "schematic":
        return REPO / "netlist" / "channel.spice"
    return extracted_copy("channel", tmp_path_factory.mktemp("extracted_channel"))


@pytest.fixture(scope="module")
def held(channel, tmp_path_factory):
    """The step of d above the input at the pedestal reading after the third enable falls, by input level, at tt."""
    template = (CASES / "channel_hold.cir").read_text()
    steps = {}
    for vin in LEVELS:
        deck = template.format(lib=load_kit("sky130").spice_lib, corner="tt", temp="27",
                               netlist=Path(channel).resolve(), vin=vin)
        output = run_ngspice(deck, tmp_path_factory.mktemp(f"hold_{vin}"), "channel_hold")
        steps[vin] = read_values(output, ["step_v"])["step_v"]
    return steps


def model_step(table, sizing, netlist, vin):
    """The model's step of d above the input at the bench's reading, with the netlist's wiring if it has any."""
    if capacitors(netlist):
        gate = d_hold(table, sizing, vin, VDD, PED_AFTER_S, EDGE_S, extracted_parasitics(netlist),
                      channel_wiring(netlist), extracted_wiring(netlist))
    else:
        gate = d_hold(table, sizing, vin, VDD, PED_AFTER_S, EDGE_S)
    return gate.held_v - vin


@pytest.mark.parametrize("vin", LEVELS)
def test_boosted_level_against_the_transient(tt, sizing, channel, held, vin):
    model = model_step(tt, sizing, channel, vin)
    print(f"tt, vin {vin} V: d - vin transient {held[vin]:.4f} V, model {model:.4f} V")
    assert model == pytest.approx(held[vin], abs=STEP_TOLERANCE_V)


def test_a_boost_off_by_a_factor_of_two_is_caught(held):
    for vin in LEVELS:
        assert abs(held[vin] / 2 - held[vin]) > STEP_TOLERANCE_V
        assert abs(held[vin] * 2 - held[vin]) > STEP_TOLERANCE_V


# ---------------------------------------------------------------------------
# charge conservation
# ---------------------------------------------------------------------------
# At a 0 V input CB2 (Cox times its gate area, 9 by 4 um at 8.325 fF/um2) shares
# its charge with the devices that d raises from 0 V. DN, the gate keep and the
# join take their oxide charge above their threshold (0.45, 0.6 and 0.45 V),
# the top charge switch gives back half its channel (1.2 V less 0.8 V) as it
# turns off, and the overlaps and the cascode's drain take about 4.8 fF:
#   (1.2 * 299.7 + 0.45 * 5.62 + 0.6 * 1.25 + 0.45 * 2.91 - 0.5 * 2.91 * 0.4)
#   / (299.7 + 5.62 + 1.25 + 2.91 + 4.8) = 1.157 V

HAND_LIFT_V = ((1.2 * 299.7 + 0.45 * 5.62 + 0.6 * 1.25 + 0.45 * 2.91 - 0.5 * 2.91 * 0.4)
               / (299.7 + 5.62 + 1.25 + 2.91 + 4.8))


def test_hand_calculation_is_as_written():
    assert HAND_LIFT_V == pytest.approx(1.157, abs=0.001)


def test_lift_level_at_zero_input_matches_hand_calculation(tt, sizing):
    level = lift_level(tt, sizing, 0.0, VDD)
    print(f"tt, vin 0 V: d while lifted {level:.4f} V, hand {HAND_LIFT_V:.4f} V")
    assert level == pytest.approx(HAND_LIFT_V, rel=0.03)


def test_lost_charge_lowers_d_by_its_share_of_t(tt, sizing):
    lost = 5e-15
    drop = lift_level(tt, sizing, 0.6, VDD) - lift_level(tt, sizing, 0.6, VDD, lost=lost)
    # T holds CB2, 0.85 to 1 of its 299.7 fF of oxide in inversion, and about 15 fF more
    assert lost / 320e-15 < drop < lost / 270e-15


def test_larger_cb2_raises_d(tt, sizing):
    dummy = dict(sizing.dummy_booster)
    dummy["cb"] = dataclasses.replace(dummy["cb"], w=12.0, fingers=3)
    bigger = dataclasses.replace(sizing, dummy_booster=dummy)
    # by hand 1.2 V times the rise of CB2's share of T, 300 / 315 to 400 / 415, is 14 mV
    assert lift_level(tt, bigger, 0.6, VDD) > lift_level(tt, sizing, 0.6, VDD) + 0.007


def test_an_on_pmos_gate_holds_negative_charge(tt, sizing):
    join = sizing.dummy_booster["join"]
    charges = terminal_charges(tt, join, "p", 1.7, 0.6, 1.7, 1.7)
    assert charges["g"] < 0 < charges["d"] + charges["s"] + charges["b"]


def test_state_without_a_net_fails(tt, sizing):
    state = off_state(0.6, VDD)
    del state["phid"]
    with pytest.raises(DummyBoosterError, match="phid"):
        node_charge(tt, sizing, state, ("b", "y"))


# ---------------------------------------------------------------------------
# release and drift of b
# ---------------------------------------------------------------------------

def release_edges(times):
    """lift falls over 0.5 ns from 1 ns, then liftb rises over 0.5 ns."""
    lift = VDD * np.clip(1 - (times - 1e-9) / 0.5e-9, 0.0, 1.0)
    liftb = VDD * np.clip((times - 1.5e-9) / 0.5e-9, 0.0, 1.0)
    return lift, liftb


@pytest.mark.parametrize("vin, sign", [(0.1, -1), (1.1, 1)])
def test_release_kicks_b_by_the_stronger_device(tt, sizing, vin, sign):
    # the NMOS leaves electrons on b at a low input, the PMOS holes at a high one
    times = np.arange(0.0, 4e-9, 2e-12)
    lift, liftb = release_edges(times)
    kick = release_charge(tt, sizing, vin, VDD, times, lift, liftb, 40e-15) / 40e-15
    print(f"tt, vin {vin} V: kick on b {kick * 1e3:+.1f} mV")
    assert sign * kick > 0.005


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_leakage_takes_b_back_to_the_input(offset):
    hot = Table(LUT / "ff_hot.npz")
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    assert np.sign(leakage(hot, sizing, 1.1, VDD, 1.1 + offset)) == np.sign(offset)
    assert leakage(hot, sizing, 1.1, VDD, 1.1) == 0.0
    later = drift(hot, sizing, 1.1, VDD, 1.1 + offset, 33e-15, 20e-9)
    assert 0 <= (later - 1.1) / offset < 1


def test_b_held_until_past_the_window_keeps_d_at_the_lift_level(tt, sizing):
    times = np.arange(0.0, 20e-9 + 1e-12, 2e-12)
    voltages = {"d": np.zeros_like(times), "xdb_b": np.zeros_like(times), "xdb_c": np.full_like(times, 0.8),
                "lift": np.zeros_like(times), "liftb": np.full_like(times, VDD)}
    edges = Edges(times, voltages, 4e-15, 3e-9, 10e-9, np.inf, np.inf)
    gate = dummy_gate(tt, sizing, 0.6, VDD, edges)
    assert gate.held_v == gate.lift_v == pytest.approx(gate.d[-1])
    assert gate.d[0] == 0.0


# ---------------------------------------------------------------------------
# wiring from an extracted netlist
# ---------------------------------------------------------------------------

def test_wiring_names_the_channel_nets(tmp_path):
    netlist = tmp_path / "mux4.spice"
    netlist.write_text("* dummy booster wiring\n"
                       "C1 xch0_d vss 2f\n"
                       "C2 xch0_xdb_t__1 xch0_phid 1f\n"
                       "C3 xch0_xdb_b in0 0.5f\n"
                       "C4 xch0_d xch1_d 0.3f\n"
                       "C5 xch0_d__2 xch0_d 9f\n"
                       "C6 xch0_g xch0_phi 4f\n")
    wiring = extracted_wiring(netlist, "xch0_", {"in0": "in"})
    expected = [("d", "vss", 2e-15), ("t", "phid", 1e-15), ("b", "in", 0.5e-15), ("d", None, 0.3e-15)]
    assert [(a, b) for a, b, _ in wiring.capacitors] == [(a, b) for a, b, _ in expected]
    assert [farad for *_, farad in wiring.capacitors] == pytest.approx([farad for *_, farad in expected], rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    ("C1 xch0_d vss 2x\n", "not understood"),
    ("C1 xch0_d vss 2f\nC2 xch0_xdb_t vss 1f\n", "no capacitance on xch0_xdb_b"),
])
def test_garbled_or_partial_wiring_fails(tmp_path, text, message):
    netlist = tmp_path / "mux4.spice"
    netlist.write_text(text)
    with pytest.raises(DummyBoosterError, match=message):
        extracted_wiring(netlist, "xch0_")


def test_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(DummyBoosterError, match="no extracted netlist"):
        extracted_wiring(tmp_path / "none.spice", "xch0_")


def test_wiring_to_a_moving_net_counts_its_swing(tt, sizing):
    coupled = Wiring((("d", "phid", 1e-15),))
    before, after = off_state(0.6, VDD), off_state(0.6, VDD)
    after["phid"] = 0.0
    change = node_charge(tt, sizing, after, ("t", "d"), coupled) - node_charge(tt, sizing, before, ("t", "d"), coupled)
    assert change == pytest.approx(1e-15 * VDD, rel=1e-6, abs=0)
    assert node_charge(tt, sizing, after, ("t", "d"), NO_WIRING) == node_charge(tt, sizing, before, ("t", "d"))
