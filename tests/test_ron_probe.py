# ---------------------------------------------------------------------------
# test_ron_probe.py : Ron of the extracted switch against a hand calculation
# ---------------------------------------------------------------------------
# One corner (tt, 27 C), one ngspice run, one thread. The switch is extracted
# by `signoff extract`, and its gate is an ideal boosted drive from the bench.

import os
import subprocess
from pathlib import Path

import pytest

from hydrant.kit import load_kit
from hydrant.spice import SpiceError, read_values, run_ngspice

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "tests" / "cases" / "ron_probe.cir"
EXTRACTED = REPO / "build" / "extracted" / "switch.spice"

# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------
# Fundamentals of Electronic Circuits, section 3.5, equation 3.5.1:
#   Ron = 1 / (kp * (W/L) * (Vgs - Vth))
# At vin = 0 V the source and bulk are both at 0 V, so there is no body effect,
# and the boosted gate gives Vgs = 1.2 V. MP sees Vsg = 0 there and is off.
#
# kp and Vth are read off the kit's model card for nfet_01v8_lvt in the bin
# that holds one 2 um finger at L = 0.15 um (continuous models, bin 32, tt),
# with the bin's length and width terms applied (binunit 2, lengths in m):
#   Leff = 0.15 um - 2 * lint (12.025 nm) = 0.12595 um
#   Weff = 2 um - 2 * wint (26 nm)        = 1.948 um
#   Vth  = vth0 + lvth0/Leff + wvth0/Weff + pvth0/(Leff*Weff)
#        = 0.47843 - 0.25801 - 0.18077 + 0.20482 = 0.2445 V
#   u0   = 0.039556 - 0.027583 - 0.017793 + 0.020267 = 0.014448 m2/Vs
#   Cox  = 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m2
#   kp   = u0 * Cox = 1.2027e-4 A/V2
# This is a long-channel reading of the card: mobility degradation, velocity
# saturation and short-channel terms are left out, which makes it a check
# against a factor of two, not a prediction.
KP = 1.2027e-4
VTH = 0.2445
W, L = 6.0, 0.15
VGS = 1.2
RON_CHANNEL = 1 / (KP * W / L * (VGS - VTH))            # 217.5 ohm

# Contacts in series: each 2 um finger strip holds 6 licons (0.17 um cuts at
# 0.34 um pitch, 0.06 um from the ends). The kit's Magic extraction rules give
# an n-diffusion contact 185 ohm. MN's 3 fingers have 2 source and 2 drain
# strips: 185 / 12 on each side.
R_CONTACT = 2 * 185 / 12                                 # 30.8 ohm
RON_HAND = RON_CHANNEL + R_CONTACT                       # 248.4 ohm

# a factor of two either way, or a swapped sense, falls outside
BOUND = (0.7, 1.4)


def within_bound(measured, hand):
    return BOUND[0] <= measured / hand <= BOUND[1]


def test_hand_calculation_is_as_written():
    assert RON_CHANNEL == pytest.approx(217.5, abs=0.5)
    assert RON_HAND == pytest.approx(248.4, abs=0.5)


@pytest.mark.parametrize("factor, inside", [(1.0, True), (0.69, False), (1.41, False), (2.0, False), (0.5, False)])
def test_bound_catches_a_factor_of_two(factor, inside):
    assert within_bound(RON_HAND * factor, RON_HAND) is inside


# ---------------------------------------------------------------------------
# the probe
# ---------------------------------------------------------------------------

def extract_switch():
    result = subprocess.run(["signoff", "extract", "signoff/mux4.toml", "switch"], cwd=REPO,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"


def probe(netlist, folder):
    deck = DECK.read_text().format(lib=load_kit("sky130").spice_lib, corner="tt", temp=27,
                                   netlist=netlist, vin=0, vtest=0.01)
    values = read_values(run_ngspice(deck, folder, "ron_probe"), ["i_out", "ron_ohm"])
    assert values["i_out"] > 0, "current flows the wrong way"
    return values["ron_ohm"]


@pytest.fixture(scope="module")
def extracted_ron(tmp_path_factory):
    extract_switch()
    return probe(EXTRACTED, tmp_path_factory.mktemp("extracted"))


def test_extracted_switch_ron_matches_hand_calculation(extracted_ron):
    print(f"extracted switch at tt, vin 0 V: Ron {extracted_ron:.1f} ohm, hand calculation {RON_HAND:.1f} ohm")
    assert within_bound(extracted_ron, RON_HAND), f"Ron {extracted_ron:.1f} ohm against {RON_HAND:.1f} ohm by hand"


def test_extraction_adds_resistance(extracted_ron, tmp_path):
    # the schematic netlist has no wiring, so its Ron is the lower one
    schematic_ron = probe(REPO / "netlist" / "switch.spice", tmp_path)
    print(f"schematic switch at tt, vin 0 V: Ron {schematic_ron:.1f} ohm")
    assert schematic_ron < extracted_ron


# ---------------------------------------------------------------------------
# the runner and reader fail on what they cannot use
# ---------------------------------------------------------------------------

def test_missing_value_fails():
    with pytest.raises(SpiceError, match="no value for ron_ohm"):
        read_values("i_out = 1e-05\n", ["i_out", "ron_ohm"])


def test_garbled_value_fails():
    with pytest.raises(SpiceError, match="not a number"):
        read_values("ron_ohm = 2.5e+0x2\n", ["ron_ohm"])


def test_values_are_read():
    assert read_values("note\nron_ohm = 2.576022e+02\n", ["ron_ohm"]) == {"ron_ohm": pytest.approx(257.6022)}


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run_ngspice("* empty\n.end\n", tmp_path)


def test_deck_with_unknown_model_fails(tmp_path):
    deck = "* unknown model\nX1 a 0 nokit_fet\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        run_ngspice(deck, tmp_path, "bad")
