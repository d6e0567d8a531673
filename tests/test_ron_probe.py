# ---------------------------------------------------------------------------
# test_ron_probe.py : Ron of the extracted switch against a hand calculation
# ---------------------------------------------------------------------------
# One corner (tt, 27 C), one ngspice run, one thread. The switch is extracted
# by `signoff extract`, and its gate is an ideal boosted drive from the bench.

from pathlib import Path

import pytest

from hydrant.kit import load_kit
from hydrant.spice import SpiceError, read_values, run_ngspice
from tests.extraction import extracted_copy
from tests.hand_ron import RON_CHANNEL, RON_HAND, within_bound

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "tests" / "cases" / "ron_probe.cir"

# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------

def test_hand_calculation_is_as_written():
    assert RON_CHANNEL == pytest.approx(152.6, abs=0.5)
    assert RON_HAND == pytest.approx(175.7, abs=0.5)


@pytest.mark.parametrize("factor, inside", [(1.0, True), (0.69, False), (1.41, False), (2.0, False), (0.5, False)])
def test_bound_catches_a_factor_of_two(factor, inside):
    assert within_bound(RON_HAND * factor, RON_HAND) is inside


# ---------------------------------------------------------------------------
# the probe
# ---------------------------------------------------------------------------


def probe(netlist, folder):
    deck = DECK.read_text().format(lib=load_kit("sky130").spice_lib, corner="tt", temp=27,
                                   netlist=netlist, vin=0, vtest=0.01)
    values = read_values(run_ngspice(deck, folder, "ron_probe"), ["i_out", "ron_ohm"])
    assert values["i_out"] > 0, "current flows the wrong way"
    return values["ron_ohm"]


@pytest.fixture(scope="module")
def extracted_ron(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    return probe(extracted_copy("switch", folder), folder)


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
