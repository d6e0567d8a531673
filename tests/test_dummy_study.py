# ---------------------------------------------------------------------------
# test_dummy_study.py : variants and decks of the dummy-form study
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from hydrant.dummy_study import (DRIFT_HOLD_S, DRIFT_LEVELS, StudyError, drift_deck, read_drifts,
                                 variant_netlist)
from hydrant.spice import SpiceError

REPO    = Path(__file__).resolve().parents[1]
NETLIST = (REPO / "netlist" / "mux4.spice").read_text()


def test_form_s_with_the_pmos_pair_is_the_design():
    assert variant_netlist(NETLIST, "S", True) == NETLIST


def test_plain_phase_drops_the_dummy_booster_and_its_timer():
    text = variant_netlist(NETLIST, "plain", True)
    assert "xsw in out g phib phi phib vdd vss switch" in text
    channel = text.split(".subckt channel")[1].split(".ends")[0]
    assert "xdb " not in channel and "xtim " not in channel


def test_without_the_pmos_pair_mp_and_dp_are_gone():
    text = variant_netlist(NETLIST, "S", False)
    assert not any(line.startswith(("XMP ", "XDP1 ", "XDP2 ")) for line in text.splitlines())
    assert "XMN " in text and "XDN1 " in text


def test_unknown_form_fails():
    with pytest.raises(StudyError, match="unknown dummy form"):
        variant_netlist(NETLIST, "H", True)


def test_a_netlist_without_the_expected_lines_fails():
    with pytest.raises(StudyError, match="not once"):
        variant_netlist(NETLIST.replace("xdb in d", "xdb2 in d"), "plain", True)
    with pytest.raises(StudyError, match="exactly one MP"):
        variant_netlist(NETLIST.replace("XDP2 ", "YDP2 "), "S", False)


def pwl(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source))
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_drift_deck_holds_each_level_with_the_channel_off():
    deck = drift_deck(1.2, "* header", Path("mux4.spice"))
    times, enable = pwl(deck, "Ven0")
    in_times, levels = pwl(deck, "Vin0")
    assert np.all(np.diff(times) > 0) and np.all(np.diff(in_times) > 0)
    measures = [line for line in deck.splitlines() if line.startswith("meas tran")]
    held = [float(line.split("at=")[1]) for line in measures if " held_" in line]
    late = [float(line.split("at=")[1]) for line in measures if " late_" in line]
    assert len(held) == len(late) == len(DRIFT_LEVELS)
    for index, (first, last) in enumerate(zip(held, late)):
        assert last - first == pytest.approx(DRIFT_HOLD_S)
        span = np.linspace(first - 19e-9, last, 200)
        assert np.interp(span, times, enable) == pytest.approx(np.zeros_like(span))
        assert np.interp(span, in_times, levels) == pytest.approx(np.full_like(span, DRIFT_LEVELS[index]))


def test_drift_reader_takes_every_level():
    output = "drift_0_mv = 1.0e-02\ndrift_1_mv = -2.0e-02\ndrift_2_mv = 3.0e-01\n"
    assert read_drifts(output) == pytest.approx({0.1: 0.01, 0.6: -0.02, 1.1: 0.3})


def test_drift_reader_of_a_missing_or_garbled_value_fails():
    with pytest.raises(SpiceError, match="no value"):
        read_drifts("drift_0_mv = 1.0e-02\n")
    with pytest.raises(SpiceError, match="not a number"):
        read_drifts("drift_0_mv = 1.0e-02\ndrift_1_mv = nan?\ndrift_2_mv = 0\n")
