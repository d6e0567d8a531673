# ---------------------------------------------------------------------------
# test_model.py : Ron prediction of the switch core
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from hydrant.lut import Table
from hydrant.model import (ModelError, drawn_network, extracted_network, gate_voltage, resistance,
                           ron_points, ron_summary, strip_contacts, worst_corner)
from hydrant.sizing import load_sizing
from tests.hand_ron import RON_HAND, within_bound

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


@pytest.fixture(scope="module")
def table():
    return Table(CASES / "lut_small" / "tt.npz")


@pytest.fixture(scope="module")
def switch():
    return load_sizing(REPO / "design" / "mux4.sizing.toml").switch


# ---------------------------------------------------------------------------
# against the textbook
# ---------------------------------------------------------------------------

def test_boosted_ron_at_zero_input_matches_textbook(table, switch):
    ron = ron_points(table, drawn_network(switch), [0.0], 1.2, "boosted")[0]
    assert within_bound(ron, RON_HAND), f"model {ron:.1f} ohm against {RON_HAND:.1f} ohm by hand"


def test_plain_drive_loses_the_middle(table, switch):
    plain, boosted = (ron_points(table, drawn_network(switch), [0.6], 1.2, drive)[0] for drive in ("plain", "boosted"))
    assert plain > 10 * boosted


def test_drives_agree_at_zero_input(table, switch):
    plain, boosted = (ron_points(table, drawn_network(switch), [0.0], 1.2, drive)[0] for drive in ("plain", "boosted"))
    assert plain == pytest.approx(boosted)


def test_strip_contacts_by_hand():
    # (2.0 - 2 * 0.06 + 0.17) / 0.34 = 6.03, so 6 cuts; (1.0 - 0.12 + 0.17) / 0.34 = 3.09, so 3
    assert strip_contacts(2.0) == 6
    assert strip_contacts(1.0) == 3


def test_drawn_network_strips(switch):
    network = drawn_network(switch)
    assert len(network.fingers) == switch.mn.fingers + switch.mp.fingers
    to_in = [ohm for node, port, ohm in network.resistors if node.startswith("mn.") and port == "in"]
    assert len(to_in) == 2 and to_in[0] == pytest.approx(185 / 8)


# ---------------------------------------------------------------------------
# network solution
# ---------------------------------------------------------------------------

def test_resistance_of_series_and_parallel():
    branches = [("in", "a", 100.0), ("in", "a", 100.0), ("a", "out", 50.0)]
    assert resistance(branches) == pytest.approx(100.0)


def test_resistance_of_bridge_balanced():
    # a balanced bridge carries no current in its middle branch
    branches = [("in", "a", 100.0), ("in", "b", 200.0), ("a", "out", 100.0), ("b", "out", 200.0),
                ("a", "b", 7.0)]
    assert resistance(branches) == pytest.approx(1 / (1 / 200 + 1 / 400))


def test_open_network_fails():
    with pytest.raises(ModelError, match="not joined"):
        resistance([("in", "a", 100.0), ("b", "out", 100.0), ("a", "c", 1.0), ("b", "c2", 1.0)])
    with pytest.raises(ModelError, match="does not reach"):
        resistance([("in", "a", 100.0)])


def test_non_positive_branch_fails():
    with pytest.raises(ModelError, match="has 0.0 ohm"):
        resistance([("in", "out", 0.0)])


# ---------------------------------------------------------------------------
# extracted netlist
# ---------------------------------------------------------------------------

def test_extracted_network_reads_fingers_and_wires():
    network = extracted_network(CASES / "extracted" / "two_fingers.spice")
    assert [finger.name for finger in network.fingers] == ["X0", "X1"]
    assert {finger.gate for finger in network.fingers} == {"g"}
    assert len(network.resistors) == 4


def test_extracted_network_ron_by_hand(table):
    # two 2 um fingers, each with 50 + 25 ohm of wiring, in parallel
    network = extracted_network(CASES / "extracted" / "two_fingers.spice")
    channel = 1 / float(table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.0, vgs=1.2))
    ron = ron_points(table, network, [0.0], 1.2, "boosted")[0]
    assert ron == pytest.approx((channel + 75.0) / 2)


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "line not understood"),
    ("stray_device.spice", "not part of the switch core"),
    ("absent.spice", "no extracted netlist"),
])
def test_bad_extracted_netlist_fails(case, words):
    with pytest.raises(ModelError, match=words):
        extracted_network(CASES / "extracted" / case)


def test_unknown_drive_and_gate_fail():
    with pytest.raises(ModelError, match="unknown drive"):
        gate_voltage("g", 0.0, 1.2, "nokick")
    with pytest.raises(ModelError, match="not g or phib"):
        gate_voltage("phi", 0.0, 1.2, "boosted")


def test_reading_outside_the_table_fails(table, switch):
    # a boosted gate at 1.3 V of supply puts Vgs past the sweep
    from hydrant.lut import LutError
    with pytest.raises(LutError, match="outside the swept"):
        ron_points(table, drawn_network(switch), [0.0], 1.45, "boosted")


# ---------------------------------------------------------------------------
# worst points and corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rons, peak, vin, ratio", [
    ([200.0, 300.0, 250.0], 300.0, 0.6, 300 / 200),
    ([250.0, 300.0, 200.0], 300.0, 0.6, 300 / 200),
    ([400.0, 300.0, 200.0], 400.0, 0.0, 400 / 200),
    ([200.0, 300.0, 400.0], 400.0, 1.2, 400 / 200),
])
def test_ron_summary_picks_peak_and_lower_end(rons, peak, vin, ratio):
    summary = ron_summary([0.0, 0.6, 1.2], rons)
    assert summary["ron_max_ohm"] == peak
    assert summary["vin_at_max"] == vin
    assert summary["ron_ratio"] == pytest.approx(ratio)


def test_ron_summary_sorts_input_levels():
    assert ron_summary([1.2, 0.0, 0.6], [200.0, 400.0, 300.0])["ron_ratio"] == pytest.approx(2.0)


def test_ron_summary_needs_a_curve():
    with pytest.raises(ModelError):
        ron_summary([0.0], [200.0])
    with pytest.raises(ModelError):
        ron_summary([0.0, 1.2], [200.0])


@pytest.mark.parametrize("figures, corner, value", [
    ({"tt": 250.0, "ss_cold": 410.0}, "ss_cold", 410.0),
    ({"ss_cold": 410.0, "tt": 250.0}, "ss_cold", 410.0),
])
def test_worst_corner_greatest(figures, corner, value):
    assert worst_corner(figures) == (corner, value)


@pytest.mark.parametrize("figures, corner, value", [
    ({"ff_hot": 22.7, "fs_hot": 15.1}, "fs_hot", 15.1),
    ({"fs_hot": 15.1, "ff_hot": 22.7}, "fs_hot", 15.1),
])
def test_worst_corner_least(figures, corner, value):
    assert worst_corner(figures, greater_is_worse=False) == (corner, value)


def test_worst_corner_of_nothing_fails():
    with pytest.raises(ModelError):
        worst_corner({})


def test_prediction_is_finite_over_the_range(table, switch):
    rons = ron_points(table, drawn_network(switch), np.linspace(0, 1.2, 25), 1.2, "boosted")
    assert np.all(np.isfinite(rons)) and np.all(rons > 0)
