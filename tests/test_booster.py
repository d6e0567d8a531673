# ---------------------------------------------------------------------------
# test_booster.py : boosted gate voltage model of the channel
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from hydrant.booster import BoosterError, Parasitics, booster_vgs, extracted_parasitics

REPO  = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "booster"
VDD   = 1.2


def with_booster(sizing, role, **changes):
    booster = dict(sizing.booster)
    booster[role] = dataclasses.replace(booster[role], **changes)
    return dataclasses.replace(sizing, booster=booster)


# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------
# At a 0 V input CB (Cox times its gate area) shares its charge with every
# capacitance that the boosted node must raise from 0 V, all referred to
# ground there: Vgs = vdd * CB / (CB + Cnode). Cox is that of tests/hand_ron.py
# (8.325 fF/um2), overlaps 0.25 fF/um of width on each side.
#   CB      48 um2 (3 x 4 um x 4 um)                    399.6 fF
#   MN      1.35 um2 gate, 9 um of width on two sides     15.7 fF
#   bottom switch and gate keep, 0.45 um2, 3 um x 2        5.2 fF
#   top switch, channel 0.175 um2                          1.5 fF
#   cascode overlap and drain junction                     2.0 fF
#   Vgs = 1.2 * 399.6 / 424.0 = 1.131 V

HAND_VGS = 1.2 * 399.6 / (399.6 + 15.7 + 5.2 + 1.5 + 2.0)


def test_hand_calculation_is_as_written():
    assert HAND_VGS == pytest.approx(1.131, abs=0.001)


def test_vgs_at_zero_input_matches_hand_calculation(tt, sizing):
    vgs = booster_vgs(tt, sizing, 0.0, VDD, Parasitics(0.0, 0.0))
    print(f"tt, vin 0 V: model {vgs:.4f} V, hand {HAND_VGS:.4f} V")
    assert vgs == pytest.approx(HAND_VGS, rel=0.03)


# ---------------------------------------------------------------------------
# senses
# ---------------------------------------------------------------------------

def test_vgs_falls_as_the_input_rises(tt, sizing):
    low, high = (booster_vgs(tt, sizing, vin, VDD, Parasitics(0.0, 0.0)) for vin in (0.0, 1.2))
    assert VDD > low > high > 0.9 * low


@pytest.mark.parametrize("vin", [0.0, 1.2])
def test_ground_capacitance_lowers_vgs(tt, sizing, vin):
    bare = booster_vgs(tt, sizing, vin, VDD, Parasitics(0.0, 0.0))
    loaded = booster_vgs(tt, sizing, vin, VDD, Parasitics(10e-15, 10e-15))
    assert loaded < bare - 0.01


def test_larger_capacitor_raises_vgs(tt, sizing):
    bigger = with_booster(sizing, "cb", w=36.0, fingers=9)
    assert booster_vgs(tt, bigger, 0.0, VDD, Parasitics(0.0, 0.0)) > booster_vgs(
        tt, sizing, 0.0, VDD, Parasitics(0.0, 0.0)) + 0.02


# ---------------------------------------------------------------------------
# extracted parasitics
# ---------------------------------------------------------------------------

def test_parasitics_are_summed_per_net():
    found = extracted_parasitics(CASES / "parasitics.spice", prefix="xch0_")
    # t: 2.5 + 1.5 fF; g: 4 fF; the 7 fF between g and t joins them and is left out
    assert found.top == pytest.approx(4.0e-15, rel=1e-6, abs=0)
    assert found.gate == pytest.approx(4.0e-15, rel=1e-6, abs=0)


def test_parasitics_of_another_channel():
    with pytest.raises(BoosterError, match="no capacitance on xch1_xbst_t"):
        extracted_parasitics(CASES / "parasitics.spice", prefix="xch1_")


def test_garbled_capacitor_fails():
    with pytest.raises(BoosterError, match="capacitor line not understood"):
        extracted_parasitics(CASES / "garbled.spice", prefix="xch0_")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BoosterError, match="no extracted netlist"):
        extracted_parasitics(tmp_path / "mux4.spice", prefix="xch0_")
